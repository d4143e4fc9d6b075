Unit-transistor characterisation
================================

The migration reads every device of both kits through a unit-transistor table. A table is a sweep of one W = L device on one finger at \|VDS\| = 1.65 V and VSB = 0, \|VGS\| from 0 to 2.5 V in 5 mV steps, tt and 27 C, and it holds VGS, ID, gm, gds, gm/ID and VGS-VTH as magnitudes for both polarities. There is one table for each transistor of each kit and each L that a design uses (1, 2, 4 and 10 um today) plus 0.5 um at the short end of the range, 20 tables in all under ``tables/KIT/DEVICE_L.csv``. Each one is written by ``bin/gyre characterise KIT DEVICE -l L`` and says so in its first line. ``make tables`` writes them all, and ``make test`` sweeps them again and fails when a committed table is off a fresh one by more than 0.1 % (test ``tables_match_committed``).

VTH is found the same way for every device of both kits, unit or not: it is the \|VGS\| at which ID L/W reaches 100 nA in that device's own sweep, interpolated in ln ID. At this constant current density VGS-VTH = 0 is the same inversion level in both kits, which the models' own thresholds do not give us (BSIM4 on SKY130 and PSP on IHP define vth differently). The model's vth at the same bias is written into each table beside it and is not used.

Note that ngspice's default abstol of 1 pA leaves sweep points below a nanoamp up to 1 % off an operating point solved at the same bias (the IHP nmos table of commit be86af3 read 55.06 pA at \|VGS\| = 0.3 V where the operating point gives 55.57 pA, in test ``table_current_against_op``). The sweep deck therefore sets abstol to 1e-16 A, and the test ``table_current_against_op`` holds every table at L = 2 um of the SKY130 pfet and the IHP nmos to separate operating points within 0.1 %, every 25 mV from 0.3 to 1.5 V.

Figures
-------

The slope factor n and the current I0 of equation (4) in "Sizing Transformation Technique for Analog Design Migration Across Different Technologies" (section II.B) come from a least-squares fit of ln ID against VGS-VTH over -250 to -50 mV with VT = kT/q at 27 C, so 1/(n VT) is the slope of that fit. The figures below were printed by ``bin/gyre tables -check 1`` on commit 7ccecb5.

.. list-table::
   :header-rows: 1

   * - kit
     - device
     - L (um)
     - VTH (V)
     - model vth (V)
     - n
     - I0 (nA)
     - largest gm/ID (1/V)
     - at ID (A)
   * - ihp-sg13g2
     - sg13_hv_nmos
     - 0.5
     - 0.5854
     - 0.6243
     - 1.356
     - 107
     - 28.67
     - 4.6e-9
   * - 
     - 
     - 1
     - 0.5773
     - 0.6125
     - 1.338
     - 111
     - 29.01
     - 2.8e-9
   * - 
     - 
     - 2
     - 0.5723
     - 0.5850
     - 1.364
     - 125
     - 28.53
     - 1.5e-9
   * - 
     - 
     - 4
     - 0.5595
     - 0.5678
     - 1.379
     - 131
     - 28.28
     - 1.1e-9
   * - 
     - 
     - 10
     - 0.5489
     - 0.5568
     - 1.389
     - 133
     - 28.12
     - 1.1e-9
   * - ihp-sg13g2
     - sg13_hv_pmos
     - 0.5
     - 0.6176
     - 0.6117
     - 1.576
     - 148
     - 25.38
     - 6.2e-10
   * - 
     - 
     - 1
     - 0.6668
     - 0.6648
     - 1.601
     - 147
     - 25.00
     - 6.8e-10
   * - 
     - 
     - 2
     - 0.6867
     - 0.6802
     - 1.607
     - 150
     - 25.01
     - 6.2e-10
   * - 
     - 
     - 4
     - 0.6951
     - 0.6845
     - 1.612
     - 151
     - 25.06
     - 5.9e-10
   * - 
     - 
     - 10
     - 0.6992
     - 0.6854
     - 1.607
     - 156
     - 25.11
     - 6.1e-10
   * - sky130
     - nfet
     - 0.5
     - 0.6695
     - 0.8069
     - 2.400
     - 101
     - 16.13
     - 3.0e-9
   * - 
     - 
     - 1
     - 0.7696
     - 0.8195
     - 2.282
     - 94.2
     - 17.78
     - 8.4e-8
   * - 
     - 
     - 2
     - 0.7695
     - 0.8031
     - 2.215
     - 93.5
     - 18.34
     - 6.4e-8
   * - 
     - 
     - 4
     - 0.7702
     - 0.8024
     - 2.213
     - 94.1
     - 21.36
     - 1.3e-11
   * - 
     - 
     - 10
     - 0.7628
     - 0.7930
     - 2.178
     - 97.6
     - 26.44
     - 2.2e-11
   * - sky130
     - pfet
     - 0.5
     - 0.8316
     - 0.8138
     - 2.082
     - 112
     - 19.88
     - 1.7e-10
   * - 
     - 
     - 1
     - 0.9449
     - 0.8995
     - 1.912
     - 115
     - 21.55
     - 1.4e-10
   * - 
     - 
     - 2
     - 0.9966
     - 0.9754
     - 1.850
     - 127
     - 23.31
     - 1.2e-10
   * - 
     - 
     - 4
     - 1.0404
     - 0.9932
     - 1.983
     - 114
     - 20.90
     - 1.3e-10
   * - 
     - 
     - 10
     - 1.0602
     - 1.0146
     - 2.001
     - 115
     - 20.88
     - 1.4e-10

These reproduce the plan's scratch sweeps: \|VTH\| at L = 2 um of 0.77, 1.00, 0.57 and 0.69 V, and n of 2.2 to 2.4 (SKY130 nfet, 2.18 at L = 10 um), 1.85 to 2.1 (SKY130 pfet), 1.34 to 1.39 (IHP nmos) and 1.58 to 1.61 (IHP pmos). I0 lies near the 100 nA of the threshold's definition on every device, as it should when the exponential holds up to v = 0. The SKY130 nfet is the poorest in weak inversion, and its largest gm/ID at L = 4 and 10 um is a hump at 13 and 22 pA, far below any bias we use. This is why n comes from the fit and not from the peak of gm/ID. A first sweep with ngspice's default tolerances showed a step of about 1 % in the IHP gm/ID near -240 mV. It came from the sweep's convergence, not the model, and it is gone since the sweep converges to 1e-16 A (see above).

.. image:: gm_id_L2.svg
.. image:: id_L2.svg

Both pictures are drawn by ``make pictures`` (``gnuplot doc/pictures.gp``, Debian's gnuplot-nox) from the four tables at L = 2 um. CI does not draw them.

Kp ratio
--------

The Kp ratio of a device pair is the target kit's unit current over the source kit's at the same VGS-VTH, SKY130 over IHP for this migration. It is the factor that equation (2) multiplies by, and at v = 0 it is 1 by the definition of VTH. ``bin/gyre kp ihp-sg13g2 sky130`` tabulates it from -250 to +500 mV. The points the proof and the transformation use were printed by ``bin/gyre kp ihp-sg13g2 sky130 -from -0.1 -to 0.3 -step 0.1`` on commit 7ccecb5.

.. list-table::
   :header-rows: 1

   * - pair
     - L (um)
     - -100 mV
     - +200 mV
     - +300 mV
   * - nfet over sg13_hv_nmos
     - 0.5
     - 3.263
     - 0.652
     - 0.763
   * - 
     - 1
     - 2.780
     - 0.773
     - 0.811
   * - 
     - 2
     - 2.191
     - 1.007
     - 1.036
   * - 
     - 4
     - 2.035
     - 1.074
     - 1.106
   * - 
     - 10
     - 1.978
     - 1.064
     - 1.091
   * - pfet over sg13_hv_pmos
     - 0.5
     - 1.343
     - 1.315
     - 1.378
   * - 
     - 1
     - 1.137
     - 1.296
     - 1.315
   * - 
     - 2
     - 1.151
     - 1.182
     - 1.208
   * - 
     - 4
     - 1.154
     - 1.265
     - 1.296
   * - 
     - 10
     - 1.170
     - 1.259
     - 1.294

At L = 2 um this is 1.01 (NMOS) and 1.18 (PMOS) at +200 mV and 2.19 and 1.15 at -100 mV, as the scratch sweeps gave. In strong inversion the NMOS ratio crosses 1 between L = 1 and 2 um, so an NMOS point at +200 mV can't tell the ratio from its inverse there. The NMOS ratio in weak inversion is large because the SKY130 nfet's n is much larger than the IHP nmos's, so its current falls more slowly below threshold.

The inverse lookup (``::gyre::table::overdrive``) answers the VGS-VTH at which a table's unit current equals a device's ID L/W. The transformation reads every device's overdrive that way. A current outside the rising part of the table is an error, never a clamp.

Width proof
-----------

``bin/gyre proof`` simulates devices of other widths on their own, each with its own constant-current threshold, and compares each current with ID_unit(VGS-VTH) times W/L. The devices are W/L = 0.5, 4 and 20 on the fewest fingers that the kit allows, and W/L = 4 on four fingers of the unit's width, at every L of the tables. The bar is 10 % at -100 mV and +200 mV. W/L = 0.5 at L = 0.5 um is not run, because its 0.25 um finger is under both kits' minimum, and on IHP at L = 10 um W/L = 4 already takes four 10 um fingers, so the four-finger device is the same device and is run once. That makes 74 devices and 148 same-kit points.

A second prediction goes across kits: the SKY130 device's current from the IHP table through the Kp ratio. This is the prediction that an inverted ratio breaks, so its points are where the ratio is at least 15 % from 1: -100 mV for NMOS at every L, +200 mV for NMOS at L of 1 um and below, and +200 and +300 mV for PMOS at every L (64 points). A point whose ratio comes closer to 1 than 15 % fails. The ``kp_inverted`` fault of ``signoff/miller_sky130.toml`` inverts the ratio in a copy, and the proof must then fail and print "the cross-kit prediction missed". Planted by ``patch -p1`` in a clone of commit 7ccecb5, it took every one of the 64 cross-kit points outside 10 %, and the proof failed on the 58 that are not listed as misses.

The error over width and L, in percent, printed by ``bin/gyre proof`` on commit 7ccecb5 (a star marks a miss):

.. list-table::
   :header-rows: 1

   * - device
     - L (um)
     - WL0.5 -100
     - WL0.5 +200
     - WL4 -100
     - WL4 +200
     - WL20 -100
     - WL20 +200
     - WL4x4 -100
     - WL4x4 +200
   * - IHP nmos
     - 0.5
     - not run
     - not run
     - 3.2
     - -0.8
     - +11.3*
     - -17.3*
     - 0.0
     - 0.0
   * - 
     - 1
     - -4.2
     - 2.1
     - +11.3*
     - -18.6*
     - +13.5*
     - -20.7*
     - 0.0
     - 0.0
   * - 
     - 2
     - -4.9
     - 6.3
     - 2.5
     - -1.5
     - 2.6
     - -1.5
     - 0.0
     - 0.0
   * - 
     - 4
     - -0.5
     - -0.7
     - 0.0
     - 0.8
     - 0.0
     - 1.0
     - 0.0
     - 0.0
   * - 
     - 10
     - 0.4
     - -1.2
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - as WL4
     - as WL4
   * - IHP pmos
     - 0.5
     - not run
     - not run
     - 0.2
     - -1.8
     - 2.3
     - -4.8
     - 0.0
     - 0.0
   * - 
     - 1
     - -0.9
     - 2.2
     - 1.4
     - -2.6
     - 2.0
     - -3.6
     - 0.0
     - 0.0
   * - 
     - 2
     - -0.8
     - 1.5
     - 1.1
     - -1.8
     - 1.1
     - -1.9
     - 0.0
     - 0.0
   * - 
     - 4
     - -0.6
     - 1.0
     - 0.4
     - -0.6
     - 0.5
     - -0.8
     - 0.0
     - 0.0
   * - 
     - 10
     - -0.3
     - 0.5
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - as WL4
     - as WL4
   * - SKY130 nfet
     - 0.5
     - not run
     - not run
     - -8.3
     - +10.2*
     - -17.9*
     - +23.8*
     - 0.0
     - 0.0
   * - 
     - 1
     - 1.0
     - -0.2
     - -6.1
     - 3.9
     - -8.9
     - +11.5*
     - 0.0
     - 0.0
   * - 
     - 2
     - 4.4
     - -4.3
     - -3.3
     - 0.6
     - -3.3
     - 0.8
     - 0.0
     - 0.0
   * - 
     - 4
     - 1.4
     - -3.6
     - -0.8
     - 2.0
     - -0.8
     - 2.1
     - 0.0
     - 0.0
   * - 
     - 10
     - 1.3
     - 0.1
     - 0.0
     - 0.2
     - 0.0
     - 0.2
     - 0.0
     - 0.0
   * - SKY130 pfet
     - 0.5
     - not run
     - not run
     - -4.3
     - -9.3
     - -6.8
     - 3.5
     - 0.0
     - 0.0
   * - 
     - 1
     - 5.6
     - -1.7
     - -0.1
     - 4.6
     - -4.5
     - 9.5
     - 0.0
     - 0.0
   * - 
     - 2
     - -1.1
     - 8.5
     - 3.0
     - -0.2
     - 3.0
     - -0.1
     - 0.0
     - 0.0
   * - 
     - 4
     - 0.5
     - -2.0
     - -0.7
     - 1.5
     - -0.7
     - 1.6
     - 0.0
     - 0.0
   * - 
     - 10
     - 0.5
     - -1.6
     - 0.0
     - 0.1
     - 0.0
     - 0.1
     - 0.0
     - 0.0

Of the 148 same-kit points, 138 are within 10 %. The ten misses are all at L = 0.5 and 1 um, on the IHP nmos and the SKY130 nfet, and the worst is +23.8 % (SKY130 nfet, 10 um at L = 0.5 um, +200 mV). Of the 64 cross-kit points 58 are within 10 %. Four of the six misses are the same SKY130 nfet devices again, and two are SKY130 pfets at +300 mV (-11.2 % at 2/0.5 um, +11.2 % at 20/1 um). Each miss stays in the proof and is listed in ``signoff/pending`` as a ``gyre:miss:proof_...`` row, and the proof fails when a listed point passes or an unlisted one misses.

The worst error of each device, same kit and across kits:

.. list-table::
   :header-rows: 1

   * - device
     - worst in its own kit
     - worst across kits
   * - IHP sg13_hv_nmos
     - -20.7 % (20/1 um, +200 mV)
     - 
   * - IHP sg13_hv_pmos
     - -4.8 % (10/0.5 um, +200 mV)
     - 
   * - SKY130 nfet
     - +23.8 % (10/0.5 um, +200 mV)
     - +23.8 % (10/0.5 um, +200 mV)
   * - SKY130 pfet
     - +9.5 % (20/1 um, +200 mV)
     - -11.2 % (2/0.5 um, +300 mV)

So the unit-transistor method holds within 10 % at L of 2 um and longer, on both kits, at every width we tried. At L = 0.5 and 1 um it holds for devices near the unit's width and for devices built from fingers of the unit's width (every WL4x4 device is within 0.1 %), and it misses for single wide fingers. On SKY130 a wide device there lies in another width bin of the model than the unit, and on IHP the PSP model's width scaling at short L departs from the narrow unit. On the hand-sized SKY130 design only M6 sits in this corner of the map, at L = 1 um with fingers of 11 um, and so does the block's M6, with fingers of 10.335 um. It is in weak inversion, where the map gives -6 to -9 % at -100 mV, and there a 9 % current error moves the looked-up VGS-VTH by only n VT ln 1.09, about 5 mV.

The plan's scratch sweeps reported 17 misses of 222 same-kit points, worst 24 %, all at L of 1 um or below. The scratch width list was not kept, so the two counts can't be compared point for point. The pattern is the same: every miss lies at L of 1 um or below, and the worst is within a point of the scratch figure.
