SKY130 Miller amplifier
=======================

The SKY130 amplifier is the first block of the project. It is sized by hand (``designs/miller_opamp/sizing_sky130.md``), drawn as an xschem schematic typed out from the sizes file by ``bin/gyre schematic``, and laid out by ``layout/miller_opamp.tcl`` in Magic with the kit's own device generators. The layout is 94.67 x 51.00 um, 4828 um2 (``make layout`` on commit aaf8b30, which prints the bounding box with each device's arrangement).

Layout
------

The input pair is a common-centroid array of two rows, ABBA over BAAB, four instances of 25/2 um (two fingers) a side, with a shorted dummy at each row end. It sits in its own n-well tied to vdd, inside a closed p+ guard ring tied to vss. The mirror M3/M4 is interdigitated (ABBA) between two dummies tied to vss, and M6 is placed beside it. MB, MT and the eight units of M7 share one row in their own n-well. Cc is a single 27.4 um square of cap_mim_m3_1 with its bottom plate on ``out``, and Rz is a 0.35 x 10 um res_xhigh_po in its own p+ ring. Local wiring is on metal 1 and 2. Every port is labelled on metal in the top cell.

Sign-off
--------

The figures below come from ``signoff run signoff/miller_sky130.toml`` on commit 01012d0 (``build/signoff/miller_sky130/report.json`` and ``spec/values.csv``), on the netlist extracted with resistance and capacitance (461.5 fF of wiring). The run ended ``SIGNOFF PASS``: Magic and KLayout DRC with no error, LVS with 26 devices and 6 ports matched, and every row met at every corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - design target
     - worst after extraction
     - corner
   * - DC gain
     - at least 60 dB
     - 80 dB
     - 86.2 dB
     - ss_125
   * - phase margin
     - at least 55 deg
     - 60 deg
     - 61.7 deg
     - ff_125
   * - unity-gain bandwidth
     - at least 500 kHz
     - 650 kHz
     - 772 kHz
     - ss_125
   * - total quiescent current
     - at most 8 uA
     - 6 uA
     - 5.57 uA
     - ss_125
   * - input offset, mean minus 3 sigma of 40 samples
     - within 12 mV
     - 8 mV
     - -7.22 mV
     - ss_125
   * - PSRR at 1 kHz (stretch)
     - at least 50 dB
     -
     - 74.5 dB
     - ss_125
   * - input noise at 1 kHz (stretch)
     - none
     -
     - 106 to 129 nV/rtHz
     - ss_m40 to tt_125
   * - area (stretch)
     - none
     -
     - 5066 um2
     -

Phase margin and unity-gain bandwidth at every corner, from the same run:

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - UGB (kHz)
     - PM (deg)
     - offset, mean -3 sigma / +3 sigma (mV)
   * - tt_27
     - 92.1
     - 1040
     - 75.7
     - -5.50 / 2.07
   * - tt_m40
     - 93.5
     - 1335
     - 81.9
     - -5.27 / 2.55
   * - tt_125
     - 88.8
     - 781
     - 69.3
     - -6.22 / 1.26
   * - ss_m40
     - 91.0
     - 1498
     - 87.0
     - -5.68 / 2.03
   * - ss_125
     - 86.2
     - 772
     - 76.4
     - -7.22 / 0.20
   * - ff_m40
     - 93.0
     - 1326
     - 74.0
     - -5.38 / 2.49
   * - ff_125
     - 88.1
     - 826
     - 61.7
     - -6.37 / 1.15

Note that the gain row is read at 10 mHz, which is the DC gain that the specification asks for. The gain at 10 Hz (printed as ``gain_10hz_db``) is 0.7 dB lower, 91.4 dB against 92.1 dB at tt_27 on the schematic (``signoff sim`` of the ac bench), which puts the dominant pole near 27 Hz. The limits file describes the row as the gain at 10 Hz, and both readings are far above 60 dB.

Regions
-------

``bin/gyre regions sky130`` prints the op-point of every transistor at tt_27 in a unit-gain follower at 1.65 V. A device's region is decided by its VGS-VTH by lookup, which is the VGS-VTH at which the unit-transistor table of its own kit, model and L carries the device's ID L/W ("Unit-transistor characterisation"). Below 0 the device is in weak inversion, at 0 and above in strong inversion, and the report marks a device as short when it sits less than 100 mV inside its planned region. The report also prints VGS minus the model's own vth at the device's bias, for comparison only.

The tables are swept at VSB = 0, and the lookup still holds for the input pair, whose well sits at vdd, because it compares current densities and not terminal voltages. The body effect adds 0.17 V to the pair's model threshold (1.195 V against 1.025 V with the well on the source, test ``regions_pair_body_effect``). Held against the table's own threshold of 0.997 V, the pair's VGS of 1.082 to 1.084 V (magnitudes) would read 85 to 87 mV above threshold, while its current density puts it 124 mV below (test ``regions_pair_lookup_against_terminal``).

The figures below were printed by ``bin/gyre regions sky130`` at tt_27 on commit 5444123.

.. list-table::
   :header-rows: 1

   * - device
     - ID (uA)
     - VGS-VTH by the model's vth (mV)
     - VGS-VTH by lookup (mV)
     - gm/ID (1/V)
     - region by lookup
     - 100 mV margin
   * - MB, MT, M7 (each unit)
     - 0.49 to 0.50
     - +239
     - +186 to +189
     - 8.1
     - strong
     - ok
   * - M1, M2 (each instance)
     - 0.123
     - -112 to -113
     - -124
     - 21.1
     - weak
     - ok
   * - M3, M4 (each instance)
     - 0.245 to 0.246
     - +176
     - +195 to +196
     - 9.3
     - strong
     - ok
   * - M6
     - 4.03
     - -111
     - -67
     - 18.4
     - weak
     - short by 33 mV

M6 is the one device short of 100 mV. It is in weak inversion as planned, but only 67 mV below threshold by lookup, where the model's vth put it at -111 mV. We keep it at 132/1 um because the block is signed off with this size, and its phase margin and the layout were built around it. The report names it below its table, ``short of 100 mV: xm6 (-0.067 V)``, and still returns 0, since the report informs and ``make all`` runs it. Note that M6 has fingers of 11 um at L = 1 um, where the width proof finds wide devices 6 to 9 % off the unit table at -100 mV ("Unit-transistor characterisation", section Width proof). That moves its lookup by about 5 mV, far less than its 33 mV shortfall. Every other device is on its planned side by at least 124 mV.

Our own runner
--------------

Every design gets its own bench decks, ``build/benches/NAME/``, netlisted by ``bin/gyre deck`` from the xschem benches with the reference current of its sizes file in place of the benches' ``{ibias}``, so the block runs at 0.5 uA and the migrated design at 0.5888 uA in our runner and in ``signoff`` alike. Each bench starts the output at the level the follower must reach (``.nodeset v(out)=1.65``, 1.15 V in the slew bench) and solves its operating point at ``reltol=1e-4``. The swing bench, whose output level moves, sets inn to 1.65 V instead, which fixes out through its level source. Without the nodeset, about half of the mismatch samples fell back to gmin stepping, and in two of them (the probe's migrated design, sample 19 at tt_27 at 0.5 uA and sample 141 at ss_125 at 0.5888 uA) the kit resistor's body source overflowed there and ngspice printed an error that voids the run (test ``bench_offset_samples_converge``). ``out`` is the one level that is the same in both kits and keeps its name after extraction. The tighter reltol is needed because a solve started from the nodeset can otherwise stop up to 0.4 % off in phase margin. With both, every figure of the block and of the IHP source at the seven corners moved by under 0.04 % against the benches without them (``bin/gyre figures`` at each corner with the benches of commit 5340f1f and with the nodeset added, the largest move being the offset at tt_m40, -1.4467 to -1.4472 mV).

``make`` prints the figures of the eight benches at tt_27 from our runner, on the schematic netlist. The test ``runner_matches_signoff_tt_27`` runs the decks of the five benches that sign-off runs through ``signoff sim --schematic`` and holds all ten of their figures to 0.2 %. The test ``corner_ff_125_matches_signoff`` runs Cc, Rz and a bias PMOS under our ff_125 header and under the header of signoff's own ff_125 deck and finds them equal to 0.1 % (Cc is 1.34 pF there, against 1.52 pF at tt_27).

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

The swing bench puts a DC source, Vlevel, in series with the 1 GH inductor, so the loop holds inn at 1.65 V while out sits at 1.65 V plus the level (less the offset). A control loop steps the level outward from 0, first by 50 mV and then by 5 mV from the last good level, and at each step runs an op for the output level and an ac run at 10 mHz for the gain. It stops at the first level whose gain is more than 6 dB under the gain at level 0, and reports the last output level within 6 dB, which lies at most 5 mV inside the crossing. An end that is not crossed within 40 steps is printed as failed, which the runner takes as a failed measure. A few steps still go through gmin stepping and converge (on the block once, at ss_125 and 2.40 V), and no run printed an error.

Note that the ac bench now fails when the phase never falls through -180 degrees. Sign-off runs the same bench, so such a design would also fail its gain, phase margin and UGB rows. Every design and corner so far crosses, the lowest at 2.46 MHz (the migrated design at ff_125).

The block's figures below were printed by ``bin/gyre figures sky130 -corner C`` on commit 7eb0b49, on the schematic netlist.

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

Each figure is checked on the block at tt_27 against a hand figure or a second simulation, by the tests named below (``tclsh tests/run.tcl benches`` on commit 7eb0b49). The figures are the ones the tests' own procedures compute, printed by calling them outside the test runner on the same commit. Each check also has a case just past its bar, which must fail.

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

For the output swing, the output stage's gain, gm6 over gds6 + gds7, is 48.66 dB at mid-supply, where gds6 is 0.202 uS and gds7 0.072 uS. At the top end, 2.953 V, M7 is leaving saturation: its VDS is 0.347 V against a vdsat of 0.217 V, gds7 has risen to 0.356 uS, and the stage gain is 5.70 dB down. The end lies 130 mV under VDD less vdsat7 (3.083 V), because the model's conductance rises before VDS reaches vdsat. At the bottom end, 0.483 V, M6 is still saturated by its own vdsat of 46 mV (weak inversion), but at L = 1 um its conductance has risen to 0.494 uS, 2.4 times its mid-supply value, and the stage gain is 5.92 dB down. So the low end of the block is set by M6's output conductance, not by its saturation voltage, and a hand estimate from vdsat6 alone would put it near 0.05 V.

At 10 kHz thermal noise rules. The noise analysis's own split by generator (the noise deck with a summary at each point, in the test) gives 55.2 nV/rtHz of channel thermal noise from M1 to M4 against 36.0 nV/rtHz of flicker noise, where at 1 kHz the flicker noise is about 100 nV/rtHz, mostly the mirror's. The hand floor uses the kit's own thermal noise equation (BSIM4 tnoimod 1, with the cards' rnoia and rnoib) on the op-point of each device, referred to the input through the pair's gm of 10.36 uS. It gives 56.0 nV/rtHz, 1.5 % over the analysis, because it takes vdsat for the smoothed Vdseff. The flicker noise at 1 kHz, the 1 kHz figure's excess over that floor, scaled by f^-0.89 (the nfet cards' exponent), adds up with the floor to 66.46 nV/rtHz at 10 kHz. Note that the kit's equation gives each pair device in weak inversion 0.36 of the shot noise 2qID that the textbook expects, so a textbook floor (2qID for the pair, 8/3 kT gm for the mirror) reads 62.3 nV/rtHz, and a silicon measurement may come out above the simulated figure.

Nothing else moved. ``bin/gyre figures`` of the block and of the IHP source at all seven corners printed the same value for each of the 126 figures that existed before, to every digit ngspice prints, on commit d19aae0 and on commit 7eb0b49. ``signoff run signoff/miller_sky130.toml`` ended ``SIGNOFF PASS`` and ``signoff run signoff/miller_ihp.toml`` ``SIGNOFF OPEN`` on both, with the same ``spec/values.csv``, and ``tclsh tests/run.tcl`` ended "174 passed, 0 failed" with the one listed miss.
