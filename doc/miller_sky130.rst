SKY130 Miller amplifier
=======================

The SKY130 amplifier is the first block of the project. It is sized by hand (``designs/miller_opamp/sizing_sky130.md``), drawn as an xschem schematic typed out from the sizes file by ``bin/gyre schematic``, and laid out by ``layout/miller_opamp.tcl`` in Magic with the kit's own device generators. The layout is 94.55 x 53.67 um (``make layout``, which prints the bounding box).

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

Every design gets its own bench decks, ``build/benches/NAME/``, netlisted by ``bin/gyre deck`` from the xschem benches with the reference current of its sizes file in place of the benches' ``{ibias}``, so the block runs at 0.5 uA and the migrated design at 0.5888 uA in our runner and in ``signoff`` alike. Each bench starts the output at the level the follower must reach (``.nodeset v(out)=1.65``, 1.15 V in the slew bench) and solves its operating point at ``reltol=1e-4``. Without the nodeset, about half of the mismatch samples fell back to gmin stepping, and in two of them (the probe's migrated design, sample 19 at tt_27 at 0.5 uA and sample 141 at ss_125 at 0.5888 uA) the kit resistor's body source overflowed there and ngspice printed an error that voids the run (test ``bench_offset_samples_converge``). ``out`` is the one level that is the same in both kits and keeps its name after extraction. The tighter reltol is needed because a solve started from the nodeset can otherwise stop up to 0.4 % off in phase margin. With both, every figure of the block and of the IHP source at the seven corners moved by under 0.04 % against the benches without them (``bin/gyre figures`` at each corner with the benches of commit 5340f1f and with the nodeset added, the largest move being the offset at tt_m40, -1.4467 to -1.4472 mV).

``make`` prints the figures of the eight benches at tt_27 from our runner, on the schematic netlist. The test ``runner_matches_signoff_tt_27`` runs the decks of the five benches that sign-off runs through ``signoff sim --schematic`` and holds all ten of their figures to 0.2 %. The test ``corner_ff_125_matches_signoff`` runs Cc, Rz and a bias PMOS under our ff_125 header and under the header of signoff's own ff_125 deck and finds them equal to 0.1 % (Cc is 1.34 pF there, against 1.52 pF at tt_27).
