SKY130 Miller amplifier
=======================

The SKY130 amplifier is the first block of the project. Since commit 4904bdb the block is the searched design, candidate 636 of the evolutionary sizer, which its migrated start at seed 1 handed over ("Evolutionary sizer", section The handed-over design). Its sizes are in ``designs/miller_opamp/sky130.searched.sizes`` and its reference current is 0.465336 uA. The xschem schematic is typed out from the sizes file by ``bin/gyre schematic``, and the release 4 generator (``layout/miller_opamp.tcl`` with ``layout/draw.tcl`` and ``layout/kits/sky130.tcl``) draws the layout in Magic with the kit's own device generators, placing each matched group of the topology (``designs/miller_opamp/topology.tcl``) as the topology arranges it. The hand-sized design, which was the block until then, is still signed off beside it and is compared row by row in the section Hand-sized design below.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - W (um)
     - L (um)
     - fingers
     - count
   * - MB
     - pfet
     - 2.9
     - 4
     - 1
     - 1
   * - MT
     - pfet
     - 2.9
     - 4
     - 1
     - 2
   * - M1, M2
     - pfet
     - 308.48
     - 2
     - 32
     - 1
   * - M3, M4
     - nfet
     - 7.75
     - 10
     - 10
     - 1
   * - M6
     - nfet
     - 62.01
     - 1
     - 6
     - 1
   * - M7
     - pfet
     - 2.9
     - 4
     - 1
     - 5
   * - Cc
     - mim
     - 22.715
     - 22.715
     -
     - 2
   * - Rz
     - xhigh
     - 0.35
     - 16.29
     -
     - 1

The transistors are the kit's 5 V devices (pfet_g5v0d10v5 and nfet_g5v0d10v5), Cc is cap_mim_m3_1 and Rz is res_xhigh_po. MB, MT and M7 are copies of one 2.9/4 um unit, so the tail mirrors the reference two to one and the second stage five to one. The search's fit gives Cc as 2.09 pF and Rz as 120 kOhm ("Evolutionary sizer", section The handed-over design).

Layout
------

The generator draws the block in 146.89 x 70.43 um (``make build/layout/sky130.searched/miller_opamp.gds`` on commit 4904bdb, which prints the bounding box and each device's arrangement). The bias row runs along the top left and the input pair sits under it. The mirror, folded into two rows, runs along the bottom. M6 is placed at the lower right, with Cc above it as two squares in one column and Rz as a straight bar on the right edge. The picture comes from ``make doc/layout_sky130.searched.png`` on commit aaf8b30, and commit 4904bdb changed neither the generator nor the sizes, so it shows the same layout.

.. image:: layout_sky130.searched.png
   :alt: Layout of the SKY130 block, the searched design

The folded mirror is 128.4 um long and sets the width, and the two stacked squares of Cc set the height. The bias row is placed above the top of Cc, which leaves a band 28.2 um high between the pair and the bias row that holds nothing but wiring (instance boxes in the GDS of the same ``make``).

The input pair is a common-centroid array over two rows. The generator splits each of M1 and M2 into two units of 16 fingers of 9.64 um, because one copy of 32 fingers can't otherwise be shared evenly between the rows. The upper row holds M1 and then M2, the lower row M2 and then M1, so both devices have their centroid at the middle of the array. Each row ends in a one-finger dummy on either side, with gate, source and drain shorted to the well ring. The pair sits in its own n-well, tied to vdd by an n+ ring, inside a p+ substrate ring tied to vss. Its fingers are wide enough to carry the drain and source tracks over the channel on metal 2. The n1 track leaves on the right towards M6 and Rz, and the gates, the tail and the mirror's diode net leave on the left, where nets shared between blocks run on metal 1 trunks along the edge.

The mirror follows the same plan. M3 and M4 each become two units of five fingers of 0.775 um at L = 10 um. In one row the four units and their dummies would run past 100 um, so the generator folds the mirror into two rows, M3 and then M4 over M4 and then M3, with the gate contacts of both rows facing each other under one metal 1 strap. Its dummies are tied to the mirror's p+ ring (vss). The bias family takes one row of eight equal one-finger units of 2.9/4 um, in the order MB, MT, MT and five of M7, with a dummy at each end, all in their own n-well ring tied to vdd. M6 is one device of six 10.335 um fingers in a p+ ring, its drains joined on one metal 2 track across the channel.

The bottom plates of Cc (metal 3) are on ``out``, and the generator joins the top plates in metal 4. Rz is a 0.35 x 16.29 um bar in its own p+ ring tied to vss, with its upper end on n1 and its lower end stacked up to metal 4 onto the top plate of Cc. The output runs from M6's drain to the bottom plate on metal 3, and M7's drain track drops onto the same plate from the bias row. Local wiring is on metal 1 and 2. The rings of the mirror, M6 and Rz share one vss rail along the bottom edge, and metal 1 straps join the pair's rings to the bias row above (vdd) and to the mirror below (vss). The six ports are labelled on metal in the top cell.

Sign-off
--------

``signoff run signoff/miller_sky130.toml`` signs off the block by default, with its report in ``build/signoff/miller_sky130-sky130.searched/``. On commit 4904bdb it ended ``SIGNOFF PASS``. DRC found no violation (density and antenna rules are not run on this cell), LVS matched 16 devices and 6 ports in the configured port order, and every bench ran on the netlist extracted with resistance and capacitance, which holds 834.1 fF of wiring in 3648 resistors. Every figure in this section comes from that run, and "after extraction" means on that netlist.

The extracted figures at every corner are listed below. The offset is the mean minus and plus three sigma of 40 mismatch samples, and PSRR and noise are stretch rows.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - UGB (kHz)
     - PM (deg)
     - Iq (uA)
     - offset, mean -3 sigma / +3 sigma (mV)
     - PSRR at 1 kHz (dB)
     - noise at 1 kHz (nV/rtHz)
   * - tt_27
     - 92.42
     - 936
     - 74.31
     - 3.733
     - -4.32 / +2.39
     - 91.6
     - 100.0
   * - tt_m40
     - 93.84
     - 1437
     - 71.57
     - 3.723
     - -4.16 / +2.73
     - 90.5
     - 89.9
   * - tt_125
     - 89.78
     - 616
     - 70.07
     - 3.746
     - -4.75 / +1.92
     - 90.4
     - 117.5
   * - ss_m40
     - 91.52
     - 1793
     - 62.38
     - 3.756
     - -4.39 / +2.46
     - 84.4
     - 90.8
   * - ss_125
     - 87.05
     - 661
     - 77.06
     - 3.775
     - -5.35 / +1.29
     - 80.8
     - 118.5
   * - ff_m40
     - 93.36
     - 1229
     - 71.29
     - 3.728
     - -4.22 / +2.68
     - 89.9
     - 87.7
   * - ff_125
     - 89.11
     - 620
     - 61.22
     - 3.751
     - -4.83 / +1.84
     - 90.1
     - 114.9

Each binding row must stay 10 % inside its limit after extraction ("Evolutionary sizer", section The handed-over design). The margin below is (worst - limit)/limit for a minimum and (limit - worst)/limit for a maximum. For the offset it is taken on the greater magnitude of the two three-sigma ends at the worst corner, against 12 mV.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst after extraction
     - corner
     - margin
     - 10 % bar
   * - DC gain (read at 10 mHz)
     - at least 60 dB
     - 87.05 dB
     - ss_125
     - 45.1 %
     - 66 dB, met
   * - phase margin
     - at least 55 deg
     - 61.22 deg
     - ff_125
     - 11.3 %
     - 60.5 deg, met
   * - unity-gain bandwidth
     - at least 500 kHz
     - 616.3 kHz
     - tt_125
     - 23.3 %
     - 550 kHz, met
   * - total quiescent current
     - at most 8 uA
     - 3.775 uA
     - ss_125
     - 52.8 %
     - 7.2 uA, met
   * - input offset, mean plus and minus 3 sigma of 40 samples
     - within 12 mV
     - -5.35 mV (ends -5.35 and +1.29 mV)
     - ss_125
     - 55.4 %
     - 10.8 mV, met

Phase margin is the closest row, 0.7 degrees over its bar at ff_125, and ss_m40 comes next at 62.38 degrees. On the schematic the block had 64.9 degrees at ff_125 and 654 kHz at tt_125 ("Evolutionary sizer", section The handed-over design, ``tclsh scripts/table-one.tcl`` on commit 871b823), so extraction took 3.7 degrees and about 38 kHz off. That is more than the 2.5 degrees that the search's 63.5 degree target keeps for extraction (``designs/miller_opamp/targets.tcl``). The supply current hardly moves with the corner, 3.723 to 3.775 uA, because it is eight copies of the reference current (8 x 0.465336 uA = 3.72 uA).

Of the stretch rows, PSRR at 1 kHz is 80.77 dB at worst (ss_125), 61.5 % over its 50 dB limit, and the input noise at 1 kHz runs from 87.7 nV/rtHz (ff_m40) to 118.5 nV/rtHz (ss_125). The area row reads 10359 um2. Sign-off measures the bounding box of the GDS, 146.89 x 70.525 um, which is 0.095 um taller than the box that the generator prints.

Sign-off plants four faults, each in a copy of the tree, and every one was caught. kp_inverted inverts the Kp ratio of the width proof, and gmid_swapped and wi_source_dropped break the two equations of the transform, so the proof and the transform tests must fail. cc_half draws each square of Cc at its side over the square root of two (16.06 um on the block) and rebuilds the layout, and the phase margin after extraction must then fall through its limit. On the block it fell to 31.83 degrees at ff_125, and all seven corners, from 31.83 to 47.05 degrees, were under 55.

Hand-sized design
-----------------

The hand-sized design (``designs/miller_opamp/sky130.sizes``, reference current 0.5 uA) was the block until commit 4904bdb. It was sized by gm/ID for the design targets after extraction ("Hand sizing of the SKY130 Miller amplifier"), and ``make test`` still signs it off on the block's configuration. ``signoff run signoff/miller_sky130.toml -D design=sky130`` on commit 4904bdb (report in ``build/signoff/miller_sky130-sky130/``) ended ``SIGNOFF PASS`` as well, with LVS on 26 devices and 6 ports and 469.0 fF of extracted wiring. cc_half took its phase margin to 34.68 degrees at ff_125, and six of its seven corners, from 34.68 to 55.76 degrees, fell under 55.

The same generator draws it in 94.67 x 51.00 um, 4836.7 um2 by sign-off. Its pair is four units of two 12.5 um fingers a side, ABBA over BAAB, and its mirror one interdigitated row (ABBA) of 1.5/10 um units. M6 has twelve fingers of 11 um, the bias row holds eleven 2/4 um units, and Cc is one square of 27.4 um (the generator's printout for ``designs/miller_opamp/sky130.sizes`` on commit 4904bdb).

The table below sets the two designs side by side, row by row, from the two runs on commit 4904bdb. Each cell gives the worst figure after extraction, its corner and its margin to the limit.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - block (searched design)
     - hand-sized design
   * - DC gain
     - at least 60 dB
     - 87.05 dB at ss_125 (45.1 %)
     - 86.19 dB at ss_125 (43.7 %)
   * - phase margin
     - at least 55 deg
     - 61.22 deg at ff_125 (11.3 %)
     - 61.67 deg at ff_125 (12.1 %)
   * - unity-gain bandwidth
     - at least 500 kHz
     - 616.3 kHz at tt_125 (23.3 %)
     - 772.5 kHz at ss_125 (54.5 %)
   * - total quiescent current
     - at most 8 uA
     - 3.775 uA at ss_125 (52.8 %)
     - 5.565 uA at ss_125 (30.4 %)
   * - input offset, mean plus and minus 3 sigma of 40 samples
     - within 12 mV
     - -5.35 mV at ss_125 (55.4 %)
     - -8.42 mV at ss_125 (29.8 %)
   * - PSRR at 1 kHz (stretch)
     - at least 50 dB
     - 80.77 dB at ss_125 (61.5 %)
     - 74.48 dB at ss_125 (49.0 %)
   * - input noise at 1 kHz (stretch)
     - none
     - 87.7 (ff_m40) to 118.5 (ss_125) nV/rtHz
     - 105.9 (ss_m40) to 128.7 (tt_125) nV/rtHz
   * - area (stretch)
     - none
     - 10359 um2
     - 4836.7 um2

Both clear every 10 % bar, and they are about even on gain and phase margin. The block draws 32 % less supply current, eight units of 0.465336 uA against eleven of 0.5 uA. Its pair is 3.1 times wider at the same L, and its offset at the worst corner is 5.35 mV against 8.42 mV. It gives up UGB, 616 kHz against 773 kHz at the worst corner, and area, 2.14 times the hand-sized design's. Its slew rate is lower as well, 0.275 V/us rising at worst on the schematic against 0.50 V/us ("Evolutionary sizer", section The handed-over design).

The hand-sized design's extracted figures at every corner come from ``signoff run signoff/miller_sky130.toml -D design=sky130`` on commit 4904bdb.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - UGB (kHz)
     - PM (deg)
     - Iq (uA)
     - offset, mean -3 sigma / +3 sigma (mV)
     - PSRR at 1 kHz (dB)
     - noise at 1 kHz (nV/rtHz)
   * - tt_27
     - 92.08
     - 1040
     - 75.70
     - 5.518
     - -6.75 / +2.96
     - 81.8
     - 114.4
   * - tt_m40
     - 93.47
     - 1335
     - 81.85
     - 5.506
     - -6.55 / +3.48
     - 81.1
     - 107.3
   * - tt_125
     - 88.84
     - 781
     - 69.26
     - 5.535
     - -7.45 / +2.13
     - 82.3
     - 128.7
   * - ss_m40
     - 90.95
     - 1498
     - 87.00
     - 5.540
     - -6.94 / +2.94
     - 76.2
     - 105.9
   * - ss_125
     - 86.19
     - 773
     - 76.41
     - 5.565
     - -8.42 / +1.05
     - 74.5
     - 127.3
   * - ff_m40
     - 93.04
     - 1327
     - 73.96
     - 5.512
     - -6.66 / +3.44
     - 80.7
     - 106.7
   * - ff_125
     - 88.09
     - 826
     - 61.67
     - 5.542
     - -7.60 / +2.03
     - 81.9
     - 127.8

Regions
-------

``bin/gyre regions`` prints the op-point of every transistor at tt_27 in a unit-gain follower at 1.65 V. A device's region is decided by its VGS-VTH by lookup, the VGS-VTH at which the unit-transistor table of its own kit, model and L carries the device's ID L/W ("Unit-transistor characterisation"). Below 0 the device is in weak inversion, and the report marks a device as short when it sits less than 100 mV inside its planned region. A device outside its planned region fails the report, while a short margin only warns. The tables are swept at VSB = 0, and the lookup still holds for the input pair, whose well sits at vdd, because it compares current densities and not terminal voltages (tests ``regions_pair_body_effect`` and ``regions_pair_lookup_against_terminal``).

The block's figures are from ``bin/gyre regions sky130 designs/miller_opamp/sky130.searched.sizes`` on commit 871b823 ("Evolutionary sizer", section The handed-over design), and the hand-sized design's from ``bin/gyre regions sky130`` on commit 5444123.

.. list-table::
   :header-rows: 1

   * - device
     - planned region
     - block, VGS-VTH by lookup (mV)
     - hand-sized design, VGS-VTH by lookup (mV)
   * - MB, MT, M7 (each unit)
     - strong
     - +138 to +140
     - +186 to +189
   * - M1, M2
     - weak
     - -181
     - -124
   * - M3, M4
     - strong
     - +109
     - +195 to +196
   * - M6
     - weak
     - -55
     - -67

M6 is the one device short of 100 mV in both designs. It is in weak inversion as planned, but only 55 mV (block) and 67 mV (hand-sized design) below threshold by lookup. The search scores figures and not regions, and both designs were signed off with these sizes. Note that M6 sits at L = 1 um with fingers of 10 to 11 um in both, where the width proof finds wide devices 6 to 9 % off the unit table at -100 mV ("Unit-transistor characterisation", section Width proof). That moves the lookup by about 5 mV, far less than either shortfall.

Our own runner
--------------

Every design gets its own bench decks, ``build/benches/NAME/``, netlisted by ``bin/gyre deck`` from the xschem benches with the reference current of its sizes file in place of the benches' ``{ibias}``, so the block runs at 0.465336 uA, the hand-sized design at 0.5 uA and the migrated design at 0.5888 uA in our runner and in ``signoff`` alike. Each bench starts the output at the level the follower must reach (``.nodeset v(out)=1.65``, 1.15 V in the slew bench) and solves its operating point at ``reltol=1e-4``. The swing bench, whose output level moves, sets inn to 1.65 V instead, which fixes out through its level source. Without the nodeset, about half of the mismatch samples fell back to gmin stepping, and in two of them (the probe's migrated design, sample 19 at tt_27 at 0.5 uA and sample 141 at ss_125 at 0.5888 uA) the kit resistor's body source overflowed there and ngspice printed an error that voids the run (test ``bench_offset_samples_converge``). ``out`` is the one level that is the same in both kits and keeps its name after extraction. The tighter reltol is needed because a solve started from the nodeset can otherwise stop up to 0.4 % off in phase margin. With both, every figure of the hand-sized design (then the block) and of the IHP source at the seven corners moved by under 0.04 % against the benches without them (``bin/gyre figures`` at each corner with the benches of commit 5340f1f and with the nodeset added, the largest move being the offset at tt_m40, -1.4467 to -1.4472 mV).

``make`` prints the figures of the eight benches at tt_27 from our runner, on the schematic netlist, for the hand-sized design, the IHP source and the migrated design. The test ``runner_matches_signoff_tt_27`` runs the hand-sized design's decks of the five benches that sign-off runs through ``signoff sim --schematic`` and holds all ten of their figures to 0.2 %. The test ``corner_ff_125_matches_signoff`` runs Cc, Rz and a bias PMOS under our ff_125 header and under the header of signoff's own ff_125 deck and finds them equal to 0.1 % (the hand-sized design's Cc of 27.4 um is 1.34 pF there, against 1.52 pF at tt_27).

Rows outside sign-off
---------------------

The client's datasheets list five rows that the specification does not hold: gain margin, noise at 10 kHz, common-mode rejection, output swing and slew rate. They are measured by our benches like every other figure, so ``bin/gyre figures`` and the datasheets read the same decks. Sign-off runs the ac and noise benches and prints their new figures in its logs, but no row of its limits holds them, and the cmrr and swing benches are not in its configuration.

.. list-table::
   :header-rows: 1

   * - bench
     - figures
     - measures
   * - ac
     - ``gain_margin_db``, ``f180_khz``
     - minus the open-loop gain where the phase first falls through -180 degrees, and that frequency
   * - noise
     - ``vn_10khz_nv``
     - input-referred noise density at 10 kHz, from the same noise run as ``vn_nv`` (one sweep at 1 and 10 kHz)
   * - cmrr
     - ``cmrr_db``, ``cmrr_dc_db``
     - differential over common-mode gain, at 1 kHz and at 10 mHz
   * - swing
     - ``swing_low_v``, ``swing_high_v``
     - ends of the output range over which the open-loop gain at 10 mHz stays within 6 dB of its value at mid-supply
   * - slew
     - ``sr_rise_v_us``, ``sr_fall_v_us``
     - follower slew rate, rising and falling (unchanged)

The cmrr bench opens the loop for AC as the ac bench does, with 1 GH from out to inn, but its 1 F goes from inn to the common-mode source instead of ground, and a second source, Vdiff, sits between the common-mode source and inp. The first ac run drives Vdiff alone and gives the differential gain. After an ``alter`` the second run drives the common-mode source alone, which moves both inputs together. At 10 mHz the differential gain is the ac bench's gain, 92.08 dB at tt_27.

The swing bench puts a DC source, Vlevel, in series with the 1 GH inductor, so the loop holds inn at 1.65 V while out sits at 1.65 V plus the level (less the offset). A control loop steps the level outward from 0, first by 50 mV and then by 5 mV from the last good level, and at each step runs an op for the output level and an ac run at 10 mHz for the gain. It stops at the first level whose gain is more than 6 dB under the gain at level 0, and reports the last output level within 6 dB, which lies at most 5 mV inside the crossing. An end that is not crossed within 40 steps is printed as failed, which the runner takes as a failed measure. A few steps still go through gmin stepping and converge (on the hand-sized design once, at ss_125 and 2.40 V), and no run printed an error.

Note that the ac bench now fails when the phase never falls through -180 degrees. Sign-off runs the same bench, so such a design would also fail its gain, phase margin and UGB rows. Every design and corner so far crosses, the lowest at 2.46 MHz (the migrated design at ff_125).

The figures below were printed for the hand-sized design, then the block, by ``bin/gyre figures sky130 -corner C`` on commit 7eb0b49, on the schematic netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - gain margin (dB)
     - at (kHz)
     - noise at 10 kHz (nV/rtHz)
     - CMRR at 1 kHz (dB)
     - CMRR at 10 mHz (dB)
     - swing low (V)
     - swing high (V)
   * - tt_27
     - 21.59
     - 7607
     - 65.89
     - 70.19
     - 70.20
     - 0.483
     - 2.953
   * - tt_m40
     - 19.17
     - 8498
     - 57.69
     - 70.66
     - 70.66
     - 0.464
     - 2.994
   * - tt_125
     - 24.54
     - 6592
     - 79.87
     - 68.79
     - 68.79
     - 0.497
     - 2.887
   * - ss_m40
     - 17.72
     - 8273
     - 56.31
     - 94.33
     - 94.41
     - 0.468
     - 2.988
   * - ss_125
     - 23.47
     - 6667
     - 78.07
     - 70.33
     - 70.32
     - 0.501
     - 2.881
   * - ff_m40
     - 20.58
     - 8802
     - 57.62
     - 70.19
     - 70.19
     - 0.459
     - 2.998
   * - ff_125
     - 25.19
     - 6370
     - 79.66
     - 68.43
     - 68.43
     - 0.492
     - 2.892

The common-mode gain changes sign across the corners: +12.4 at tt_27 (21.9 dB, in phase with the inputs), -6.2 at ss_125, and 0.67 at ss_m40, close to the null between them, which is why CMRR reads 94 dB there (a copy of the cmrr deck that also prints the common-mode phase, run by our runner on commit 7eb0b49 outside CI). Sign-off's own ac runs on the RC-extracted netlist (``signoff run signoff/miller_sky130.toml`` on commit 7eb0b49, ``build/signoff/miller_sky130/spec/ac/*/run.log``) print a gain margin of 20.6 dB at 6356 kHz at tt_27, from 16.7 dB at ss_m40 to 23.9 dB at ff_125. Noise at 10 kHz after extraction is the schematic's within 0.03 %.

Each figure is checked on the hand-sized design at tt_27 against a hand figure or a second simulation, by the tests named below (``tclsh tests/run.tcl benches`` on commit 7eb0b49). The figures are the ones the tests' own procedures compute, printed by calling them outside the test runner on the same commit. Each check also has a case just past its bar, which must fail.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - hand or second figure
     - bar
     - just past the bar
     - test
   * - slew, falling
     - 0.622 V/us
     - tail current over Cc, 0.983 uA / 1.518 pF = 0.648 V/us
     - under the limit, by at most 10 %
     - the rising figure held to this limit, 0.547 V/us (84 %)
     - ``slew_block_limits``
   * - slew, rising
     - 0.547 V/us
     - M7's current over CL + Cc, 4.034 uA / 6.518 pF = 0.619 V/us
     - under the limit, by at most 20 %
     -
     - ``slew_block_limits``
   * - gain margin
     - 21.59 dB at 7607 kHz
     - one ac point at 7607 kHz: 21.60 dB, phase 0.02 degrees off -180
     - 0.1 dB and 0.5 degrees
     - at 1.03 times the frequency, 22.07 dB
     - ``gain_margin_block_second_reading``
   * - CMRR at 10 mHz
     - 70.20 dB
     - offset of the follower at 1.60 and 1.70 V: 70.19 dB
     - 0.3 dB
     - the same step without the follower's gain error, 70.92 dB
     - ``cmrr_block_offset_step``
   * - swing, high
     - 2.953 V
     - output stage gain from the op-point 5.70 dB under mid-supply, gds7 above gds6, VDD less M7's vdsat 3.083 V
     - 6 dB within 0.5
     - 50 mV higher, 9.89 dB
     - ``swing_block_op``
   * - swing, low
     - 0.483 V
     - output stage gain from the op-point 5.92 dB under mid-supply, gds6 above gds7
     - 6 dB within 0.5
     - 50 mV lower, 6.78 dB
     - ``swing_block_op``
   * - noise at 10 kHz
     - 65.89 nV/rtHz
     - thermal floor of pair and mirror by hand, 56.0 nV/rtHz, with the flicker noise of the 1 kHz figure scaled to 10 kHz: 66.46 nV/rtHz
     - 2 %
     - the same scaled to 8 kHz, 68.54 nV/rtHz (4.0 %)
     - ``noise_block_10khz``

For the slew rate, falling, the pair steers the whole tail current into n1, which hardly moves, so the tail current charges Cc while M6 sinks whatever the load needs (8.2 uA at mid-swing). Rising, M6 turns off and M7's fixed current has to charge CL and Cc together. With 0.983 uA over 1.518 pF against 4.034 uA over 6.518 pF, the falling edge is held by the tail current and the rising edge by M7. The rising edge sits further under its limit, because M6 still carries 0.25 uA at mid-swing and n1 falls at 0.043 V/us, so Cc takes 0.90 uA of M7's current and the output node adds 0.2 pF of its own to CL (a transient of the slew deck with the device currents saved, run by our runner on commit 7eb0b49 outside CI). Held to each other's limits, both edges fail. The rising figure is 84 % of the falling limit, and the falling figure lies 0.4 % over the rising limit. The currents come from the op bench (two MT units, eight M7 units) and Cc from the kit's cap_mim_m3_1 of 27.4 um a side.

For the gain margin, one ac point at the frequency the bench found reads the same margin within 0.005 dB, with the phase 0.02 degrees off -180. At 1.03 times that frequency the margin reads 0.48 dB more and the phase is 1.4 degrees off.

For CMRR, the follower gives the second reading. With out = Ad (vp - vn) + Acm vcm and vn = out, the offset moves by (Acm - 1)/(1 + Ad) for each volt of input. The offset bench at 1.60 and 1.70 V, solved at reltol 1e-7, reads -1.82714 and -1.79869 mV, a slope of 2.845e-4. With Ad = 92.08 dB this gives Acm = +12.44 (21.89 dB against the bench's 21.89 dB) and a DC CMRR of 70.19 dB. The tighter reltol is needed because at 1e-4 the offset wandered by up to 11 uV between levels 10 mV apart, against a true step of 3 uV (the offset deck at five levels from 1.60 to 1.70 V, run by our runner on commit 7eb0b49 outside CI). Reading the slope as 1/CMRR, without the 1 that the follower's own gain error adds, gives 70.92 dB and misses the bar.

For the output swing, the output stage's gain, gm6 over gds6 + gds7, is 48.66 dB at mid-supply, where gds6 is 0.202 uS and gds7 0.072 uS. At the top end, 2.953 V, M7 is leaving saturation: its VDS is 0.347 V against a vdsat of 0.217 V, gds7 has risen to 0.356 uS, and the stage gain is 5.70 dB down. The end lies 130 mV under VDD less vdsat7 (3.083 V), because the model's conductance rises before VDS reaches vdsat. At the bottom end, 0.483 V, M6 is still saturated by its own vdsat of 46 mV (weak inversion), but at L = 1 um its conductance has risen to 0.494 uS, 2.4 times its mid-supply value, and the stage gain is 5.92 dB down. So the low end of the hand-sized design is set by M6's output conductance, not by its saturation voltage, and a hand estimate from vdsat6 alone would put it near 0.05 V.

At 10 kHz thermal noise rules. The noise analysis's own split by generator (the noise deck with a summary at each point, in the test) gives 55.2 nV/rtHz of channel thermal noise from M1 to M4 against 36.0 nV/rtHz of flicker noise, where at 1 kHz the flicker noise is about 100 nV/rtHz, mostly the mirror's. The hand floor uses the kit's own thermal noise equation (BSIM4 tnoimod 1, with the cards' rnoia and rnoib) on the op-point of each device, referred to the input through the pair's gm of 10.36 uS. It gives 56.0 nV/rtHz, 1.5 % over the analysis, because it takes vdsat for the smoothed Vdseff. The flicker noise at 1 kHz, the 1 kHz figure's excess over that floor, scaled by f^-0.89 (the nfet cards' exponent), adds up with the floor to 66.46 nV/rtHz at 10 kHz. Note that the kit's equation gives each pair device in weak inversion 0.36 of the shot noise 2qID that the textbook expects, so a textbook floor (2qID for the pair, 8/3 kT gm for the mirror) reads 62.3 nV/rtHz, and a silicon measurement may come out above the simulated figure.

Nothing else moved. ``bin/gyre figures`` of the hand-sized design and of the IHP source at all seven corners printed the same value for each of the 126 figures that existed before, to every digit ngspice prints, on commit d19aae0 and on commit 7eb0b49. ``signoff run signoff/miller_sky130.toml``, which then signed off the hand-sized design, ended ``SIGNOFF PASS`` and ``signoff run signoff/miller_ihp.toml`` ``SIGNOFF OPEN`` on both, with the same ``spec/values.csv``, and ``tclsh tests/run.tcl`` ended "174 passed, 0 failed" with the one listed miss.
