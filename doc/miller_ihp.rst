IHP source amplifier
====================

The IHP amplifier is the client's design as the migration starts from it: the two-stage Miller amplifier of the SKY130 block, with the same topology and instance names (``designs/miller_opamp/topology.tcl``), on sg13_hv_nmos and sg13_hv_pmos at a 3.3 V supply. We size it ourselves by gm/ID on the IHP unit-transistor tables, in ``designs/miller_opamp/size_ihp.tcl``, which writes ``designs/miller_opamp/ihp.sizes`` (``make sizing``). The schematic is typed out from the sizes by ``bin/gyre schematic ihp-sg13g2 designs/miller_opamp/ihp.sizes`` with the kit's own symbols, and the benches are netlisted for the kit into ``build/benches/ihp/``, each fed the 0.5 uA reference current of ``ihp.sizes``. Every L is 0.5 um or more, because L carries over to SKY130 unchanged.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - W (um)
     - L (um)
     - fingers
     - count
     - aimed region
   * - MB
     - sg13_hv_pmos
     - 2.265
     - 4
     - 1
     - 1
     - strong
   * - MT
     - sg13_hv_pmos
     - 2.265
     - 4
     - 1
     - 2
     - strong
   * - M1, M2
     - sg13_hv_pmos
     - 115.5
     - 2
     - 12
     - 1
     - weak
   * - M3, M4
     - sg13_hv_nmos
     - 3.07
     - 10
     - 1
     - 1
     - strong
   * - M6
     - sg13_hv_nmos
     - 430
     - 0.5
     - 43
     - 1
     - weak
   * - M7
     - sg13_hv_pmos
     - 2.265
     - 4
     - 1
     - 8
     - strong
   * - Cc
     - cap_cmim
     - 33.935
     - 33.935
     - 
     - 1
     - 
   * - Rz
     - rhigh
     - 0.5
     - 13.37
     - 
     - 1
     - 

As on SKY130, every PMOS current source is a copy of one unit (MB), so the tail carries 1.0 uA and the second stage 4.0 uA from the 0.5 uA reference, 5.5 uA in all.

Sizing
------

The script starts from the design targets of the plan's budget table (80 dB, 60 degrees at ff_125 with low C, 650 kHz at ss_125 with high C, 6 uA, and 8 mV of abs(mean) plus 3 sigma of offset). Each transistor is set by its VGS-VTH or its gm/ID, read on the unit table of its own L, and its width follows as W = ID L / ID_unit(VGS-VTH). The weak-inversion devices are set by VGS-VTH, because their gm/ID is nearly flat there and says little about the bias. The script refuses a choice that leaves a device within 100 mV of VGS-VTH = 0 or on the wrong side, a gm/ID above a table's largest, and a width that needs a finger under the kit's 0.3 um, and it writes nothing then. The steps below are its output on commit 5444123 (``tclsh designs/miller_opamp/size_ihp.tcl``).

.. list-table::
   :header-rows: 1

   * - device
     - set by
     - VGS-VTH (mV)
     - gm/ID (1/V)
     - ID (uA)
     - ID L/W (A)
     - W/L
   * - MB (unit)
     - gm/ID 7.3
     - +202
     - 7.30
     - 0.5
     - 8.84e-7
     - 0.57
   * - M1, M2
     - VGS-VTH
     - -120
     - 23.75
     - 0.5
     - 8.66e-9
     - 57.7
   * - M3, M4
     - gm/ID 9.0
     - +201
     - 9.00
     - 0.5
     - 1.63e-6
     - 0.31
   * - M6
     - VGS-VTH
     - -110
     - 28.67
     - 4.0
     - 4.65e-9
     - 860

The widths are put on fingers of at most 10 um on the 5 nm grid, which moves each by under 0.1 %. M6 is the large one: at 110 mV below threshold the IHP nmos carries only 4.65 nA a square at L = 0.5 um, so 4 uA takes 430 um in 43 fingers.

Cc comes from the UGB target at ss_125 with high C. In weak inversion gm/ID scales as 1/T, so gm1 falls from 11.9 uS at 27 C to 9.0 uS at 125 C, and Cc = gm1/(2 pi 650 kHz 1.1 1.15) is 1.73 pF, drawn as a 33.935 um square of cap_cmim (1.5 fF/um2 over the area and 0.04 fF/um of edge). That gives a hand UGB of 1091 kHz at tt_27 and 748 kHz at ss_125.

The second pole is gm6 Cc/(2 pi (C1 CL + Cc (C1 + CL))), with C1 the gate of M6 taken as Cox W L (1 - 1/n). The model card's 7.43 nm oxide gives Cox = 4.65 fF/um2, so C1 is 262 fF and the hand p2 is 3.03 MHz, 2.8 times the hand UGB. Rz is 5/gm6 = 43.6 kOhm at tt_27 (rhigh, 0.5 x 13.37 um). We took 5/gm6, the top of the plan's range, because the mirror M3/M4 at L = 10 um puts a pole-zero pair near 4 MHz that costs a few degrees at ff_125 (4.5/gm6 gave 61.7 degrees there, 5/gm6 gives 62.8). A mirror at L = 4 um moves that pair up and gave 67 degrees, but its lower output resistance took the gain at ff_125 to 76.9 dB, under the 80 dB target, and its smaller gate area nearly doubled the noise. Both were runs of our runner on the schematic at all seven corners while iterating the script on the tree of commit 5823382 (``size_ihp.tcl rz_gm6=4.5``, and ``size_ihp.tcl M3.l=4 rz_gm6=4.5``, each netlisted and run by ``bin/gyre figures ihp-sg13g2 -corner C``). Their sizes are not kept.

The hand gain from the tables' gds is 65.4 dB for the first stage and 34.6 dB for the second, 99.9 dB in all. The tables are swept at \|VDS\| = 1.65 V, while M4 sits at about 0.49 V, so this reads about 6 dB high against the 94.3 dB simulated at tt_27.

The offset is budgeted from the kit's matching coefficients, read by the script from the kit's mismatch file: 4.5 mV um of threshold and 0.4 % um of mobility for sg13_hv_pmos, 7 mV um and 0.5 % um for sg13_hv_nmos. The pair (231 um2 a device) gives 0.30 mV of threshold sigma, and the mirror (30.7 um2) 0.48 mV referred to the input through gm3/gm1. Over both sides that is a sigma of 0.80 mV, and with the systematic term (VGS3 - VGS6) gds4/gm1 of 0.08 mV the budget is 2.5 mV.

Hand figures against simulation
-------------------------------

Test ``ihp_sizing_hand_against_simulation`` holds four of the script's hand figures to simulation at tt_27, each close enough to catch a factor of 2. The figures below are from its run on commit 5444123.

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - simulated
     - how
     - bar
   * - UGB
     - 1091 kHz
     - 1091 kHz
     - the ac bench
     - 15 %
   * - I6
     - 4.0 uA
     - 4.009 uA
     - op-point of M6
     - 5 %
   * - offset sigma
     - 0.80 mV
     - 0.79 mV
     - 40 mismatch samples of the offset bench (mean -0.43 mV)
     - 40 %
   * - second pole
     - 3.03 MHz
     - 3.73 MHz
     - the second stage alone, Rz = 1/gm6, driven at n1
     - 30 %

The second pole is read from the second stage on its own (M6, the M7 units with their bias diode, Cc, and Rz set to 1/gm6 so that no zero is left), driven by a current into n1 with n1 held at its op-point through 10 MOhm. The open-loop phase of the whole amplifier can't give p2: with Rz = 1/gm6 it passed -135 degrees at 1.6 MHz in a scratch run, because the mirror's pole-zero pair adds its own lag there (by hand about 11 degrees, with the pole near 4 MHz and the zero at twice that). The real pole lies 23 % above the hand figure, so the gate capacitance of M6 is a little under Cox W L (1 - 1/n). The test also checks that the committed sizes file is exactly what the script writes (``ihp_sizes_from_script``).

Results on the schematic
------------------------

The IHP source has no layout yet, so ``signoff run signoff/miller_ihp.toml`` holds its schematic to the locked IHP table and fails each binding row only for the missing layout. Every row reads "met on the schematic" at all seven corners. The figures are from that run on commit 5444123 (``build/signoff/miller_ihp/spec/values.csv``), and our own runner (``bin/gyre figures ihp-sg13g2 -corner C``) gives the same values.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - design target
     - worst on the schematic
     - corner
   * - DC gain
     - at least 60 dB
     - 80 dB
     - 82.0 dB
     - ff_125
   * - phase margin
     - at least 55 deg
     - 60 deg
     - 62.8 deg
     - ff_125
   * - UGB
     - at least 500 kHz
     - 650 kHz
     - 728 kHz
     - ss_125
   * - total quiescent current
     - at most 8 uA
     - 6 uA
     - 5.51 uA
     - ff_125
   * - offset, mean minus 3 sigma of 40 samples
     - within 12 mV
     - 8 mV
     - -3.26 mV
     - ff_125
   * - PSRR at 1 kHz (stretch)
     - at least 50 dB
     - 
     - 97.1 dB
     - ff_m40
   * - noise at 1 kHz (stretch)
     - 
     - 
     - 67 to 117 nV/rtHz
     - ff_m40 to ss_125

.. list-table:: Per corner, same run
   :header-rows: 1

   * - corner
     - gain (dB)
     - PM (deg)
     - UGB (kHz)
     - Iq (uA)
     - offset, mean -/+ 3 sigma (mV)
     - PSRR (dB)
     - noise (nV/rtHz)
   * - tt_27
     - 94.3
     - 78.7
     - 1091
     - 5.508
     - -2.80 / +1.95
     - 99.2
     - 88.2
   * - tt_m40
     - 96.1
     - 86.2
     - 1561
     - 5.507
     - -2.58 / +1.88
     - 97.7
     - 69.2
   * - tt_125
     - 88.3
     - 69.7
     - 781
     - 5.512
     - -3.11 / +1.88
     - 107.9
     - 114.0
   * - ss_m40
     - 96.8
     - 94.0
     - 1722
     - 5.506
     - -2.55 / +1.89
     - 98.3
     - 71.1
   * - ss_125
     - 91.3
     - 76.2
     - 728
     - 5.511
     - -3.03 / +1.94
     - 106.4
     - 116.9
   * - ff_m40
     - 95.3
     - 76.0
     - 1532
     - 5.508
     - -2.62 / +1.86
     - 97.1
     - 67.4
   * - ff_125
     - 82.0
     - 62.8
     - 843
     - 5.514
     - -3.26 / +1.74
     - 115.3
     - 111.0

Phase margin at ff_125 is again the binding figure, with 2.8 degrees over the target before any parasitic. The layout (release 8 of the plan) must keep the wiring at n1 and out small to hold it.

Regions
-------

``bin/gyre regions ihp-sg13g2`` reads each device's VGS-VTH by looking its ID L/W up in the IHP table of its L, as on SKY130. At tt_27 on commit 5444123 every device is on its planned side by at least 110 mV, and the report ends ``short of 100 mV: none``.

.. list-table::
   :header-rows: 1

   * - device
     - ID (uA)
     - VGS-VTH by the model's vth (mV)
     - VGS-VTH by lookup (mV)
     - gm/ID (1/V)
     - region by lookup
     - margin over 100 mV
   * - MB, MT, M7 (each unit)
     - 0.500 to 0.501
     - +207
     - +201 to +202
     - 7.34
     - strong
     - 101 mV
   * - M1, M2
     - 0.499 to 0.501
     - -84
     - -120
     - 25.6
     - weak
     - 20 mV
   * - M3, M4
     - 0.499 to 0.501
     - +198
     - +201 to +202
     - 8.84
     - strong
     - 101 mV
   * - M6
     - 4.009
     - -134
     - -110
     - 28.5
     - weak
     - 10 mV

The lookups land on the script's choices within 2 mV, which also checks the unit-transistor method on this circuit. The pair shows the body effect of its well at vdd: the model's vth puts it only 84 mV below threshold, while its current density puts it 120 mV below. M6 has the least room, 10 mV over the margin. Its fingers of 10 um at L = 0.5 um lie where the width proof finds the IHP nmos 11 % above the unit table at -100 mV, which moves the lookup by about 4 mV (n VT ln 1.11), still inside the margin.
