IHP source amplifier
====================

The IHP amplifier is the client's design as the migration starts from it: the two-stage Miller amplifier of the SKY130 block, with the same topology and instance names (``designs/miller_opamp/topology.tcl``), on sg13_hv_nmos and sg13_hv_pmos at a 3.3 V supply. We size it ourselves by gm/ID on the IHP unit-transistor tables, in ``designs/miller_opamp/size_ihp.tcl``, which writes ``designs/miller_opamp/ihp.sizes`` (``make sizing``). The schematic is typed out from the sizes by ``bin/gyre schematic ihp-sg13g2 designs/miller_opamp/ihp.sizes`` with the kit's own symbols, and the benches are netlisted for the kit into ``build/benches/ihp/``, each fed the 0.5 uA reference current of ``ihp.sizes``. Every L is 1 um or more, because L carries over to SKY130 unchanged: MB, MT and M7 at 4 um, the pair at 2 um, the mirror at 10 um and M6 at 1 um, the L set of the signed-off SKY130 block. M6 was at 0.5 um until the fourth review (U1) found that the SKY130 nfet's output resistance there held the migrated design's gain at or below 69 dB at the worst corner in fourteen width-and-current variants, so a search that keeps L could not be expected to reach the 80 dB target.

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
     - 1.58
     - 10
     - 2
     - 1
     - strong
   * - M6
     - sg13_hv_nmos
     - 682.755
     - 1
     - 69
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
     - 25.1
     - 25.1
     - 
     - 2
     - 
   * - Rz
     - rhigh
     - 0.5
     - 13.23
     - 
     - 1
     - 

As on SKY130, every PMOS current source is a copy of one unit (MB), so the tail carries 1.0 uA and the second stage 4.0 uA from the 0.5 uA reference, 5.5 uA in all.

The topology names three matched groups, and the sizes must keep their rules for the amplifier to be laid out. The input pair and the first-stage mirror are placed in common centroid, so M1 and M2 take the same w, nf and l, as do M3 and M4, and nf times count must be even on each device. MB, MT and M7 form one row of equal units with the same finger width and L, and their ratios come from nf and count. The script meets these rules by construction. M1 and M2 are written from one entry on an even number of fingers, M3 and M4 from one entry on ``M3.nf`` fingers (2 unless chosen otherwise), and MT and M7 as counts of MB. Cc is larger than one square of cap_cmim can be, so it is drawn as two equal squares in parallel.

Sizing
------

The script starts from the design targets of the plan's budget table (80 dB, 60 degrees at ff_125 with low C, 650 kHz at ss_125 with high C, 6 uA, and 8 mV of abs(mean) plus 3 sigma of offset). Each transistor is set by its VGS-VTH or its gm/ID, read on the unit table of its own L, and its width follows as W = ID L / ID_unit(VGS-VTH). The weak-inversion devices are set by VGS-VTH, because their gm/ID is nearly flat there and says little about the bias. The script refuses a choice that leaves a device within 100 mV of VGS-VTH = 0 or on the wrong side, a gm/ID above a table's largest, a width that needs a finger under the kit's 0.3 um, and a mirror whose ``M3.nf`` times ``M3.count`` is odd or whose fingers fall outside the kit's range, and it writes nothing then. Finger range, grid and the largest cap_cmim square are read from the kit description (``kits/ihp-sg13g2.tcl``). The steps below are its output on the working tree after commit d67d019 (``make sizing``).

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
     - gm/ID 7.0
     - +285
     - 7.00
     - 0.5
     - 3.16e-6
     - 0.16
   * - M6
     - VGS-VTH
     - -102
     - 28.97
     - 4.0
     - 5.86e-9
     - 683

The widths are put on fingers of at most 10 um on the 5 nm grid, which moves each by under 0.1 % except the mirror. Its 1.584 um is split over two fingers of 0.79 um, 0.28 % under the wanted width. M6 is the large one: at 102 mV below threshold the IHP nmos carries only 5.86 nA a square at L = 1 um, so 4 uA takes 683 um in 69 fingers. M6 is set 2 mV past the 100 mV margin, the least that the script allows with room for the lookup, because its gate loads n1 and every millivolt further into weak inversion widens it by about 3 % (1/(n VT) at n = 1.34) for under 1 % more gm. The mirror M3/M4 is set at gm/ID 7 (+285 mV) rather than the 9 of the first sizing. Its gate area halves (15.8 um2 a device), which moves the mirror's pole-zero pair up and buys the phase margin at ff_125 that the wider M6 took away. The two fingers that the common centroid needs cost gain. In a scratch run on the working tree after commit d67d019 (the ff_125 ac deck of ``bin/gyre figures ihp-sg13g2 -corner ff_125``, rerun by ngspice with only the M3 and M4 lines of the netlist edited), M3 and M4 on two fingers of 0.79 um gave 82.7 dB against 83.7 dB on one finger of 1.58 um, with phase margin and UGB within 0.1 degree and 3 kHz.

Cc comes from the UGB target at ss_125 with high C. In weak inversion gm/ID scales as 1/T, so gm1 falls from 11.9 uS at 27 C to 9.0 uS at 125 C, and Cc = gm1/(2 pi 650 kHz 1.1 1.05) is 1.90 pF. The kit's Magic generator draws cap_cmim up to 30 um a side and cuts a larger side to 30 um with only a warning, so the kit description caps the square there. One 30 um square holds 1.35 pF (1.5 fF/um2 over the area and 0.04 fF/um of edge), so Cc is drawn as two squares of 25.1 um, 0.949 pF each and 1.898 pF together. That gives a hand UGB of 996 kHz at tt_27 and 683 kHz at ss_125. The 5 % over the target (15 % in the first sizing) is what is left once phase margin at ff_125 is held at 60 degrees: each step of Cc trades UGB at ss_125 against phase margin at ff_125 (table below).

The second pole is gm6 Cc/(2 pi (C1 CL + Cc (C1 + CL))), with C1 the gate of M6 taken as Cox W L (1 - 1/n). The model card's 7.43 nm oxide gives Cox = 4.65 fF/um2, and with n = 1.34 of the L = 1 um table C1 is 802 fF, three times the 262 fF of M6 at L = 0.5 um. The hand p2 is 2.33 MHz, 2.3 times the hand UGB. Rz is 5/gm6 = 43.2 kOhm at tt_27 (rhigh, 0.5 x 13.23 um), the top of the plan's range of 4 to 5/gm6, because every step down in Rz cost phase margin at ff_125.

The choices were found by runs of our runner on the schematic at all seven corners on commit 27cae3c: each sizes file was written by ``tclsh designs/miller_opamp/size_ihp.tcl -out=PATH`` with the choices named (``M6.l=1 M6.v=-0.10 cc_margin=1.05 M3.gm_id=7``, say), built by ``make design SIZES=PATH`` and run by ``bin/gyre figures ihp-sg13g2 PATH -corner C``. Their sizes are not kept, and each drew the mirror on one finger and Cc as one square. The worst corner of each figure is ss_125 for UGB and ff_125 for phase margin and gain.

.. list-table::
   :header-rows: 1

   * - choices (others as committed)
     - UGB at ss_125 (kHz)
     - PM at ff_125 (deg)
     - gain at ff_125 (dB)
   * - M6 at L = 1 um and -110 mV, first sizing's Cc and mirror
     - 683
     - 53.9
     - 91.3
   * - M6 at -100 mV, first sizing's Cc and mirror
     - 706
     - 56.2
     - 93.2
   * - M6 at -100 mV, Cc at 1.05, mirror at gm/ID 9
     - 659
     - 59.2
     - 93.2
   * - the same with Rz = 4.5/gm6
     - 652
     - 58.3
     - 93.2
   * - M6 at -100 mV, Cc at 1.05, mirror at gm/ID 8
     - 660
     - 60.0
     - 89.6
   * - M6 at -100 mV, Cc at 1.05, mirror at gm/ID 7
     - 660
     - 60.8
     - 84.3
   * - M6 at -100 mV, Cc at 1.05, mirror at gm/ID 6.5
     - 658
     - 61.2
     - 80.9
   * - M6 at -102 mV, Cc at 1.05, mirror at gm/ID 7 on one finger (the source until commit d67d019)
     - 656
     - 60.3
     - 83.8

M6 at -100 mV by the script read -99.99 mV by the region report's lookup, short of the margin by a rounding, so the committed choice is -102 mV. A mirror at higher overdrive buys phase margin and costs gain: M4's drain sits at M6's gate, about 0.49 V, which comes ever closer to M4's saturation voltage as its overdrive grows, so its output resistance falls. gm/ID 7 kept 3.8 dB over the 80 dB target at ff_125 with the mirror on one finger, and keeps 2.7 dB on the two fingers of the common centroid (Results on the schematic).

The hand gain from the tables' gds is 66.2 dB for the first stage and 44.3 dB for the second, 110.5 dB in all. The tables are swept at \|VDS\| = 1.65 V, while M4 sits at about 0.49 V, so this reads about 9 dB high against the 101.5 dB simulated at tt_27. The second stage gains 10 dB on the first sizing with M6 at L = 1 um.

The offset is budgeted from the kit's matching coefficients, read by the script from the kit's mismatch file: 4.5 mV um of threshold and 0.4 % um of mobility for sg13_hv_pmos, 7 mV um and 0.5 % um for sg13_hv_nmos. The pair (231 um2 a device) gives 0.30 mV of threshold sigma, and the mirror (15.8 um2) 0.52 mV referred to the input through gm3/gm1. Over both sides that is a sigma of 0.85 mV, and with the systematic term (VGS3 - VGS6) gds4/gm1 of 0.09 mV the budget is 2.6 mV.

Hand figures against simulation
-------------------------------

Test ``ihp_sizing_hand_against_simulation`` holds four of the script's hand figures to simulation at tt_27, each close enough to catch a factor of 2, and prints both. The figures below are from its run on the working tree after commit d67d019 (``tclsh tests/run.tcl ihp_source``).

.. list-table::
   :header-rows: 1

   * - figure
     - hand
     - simulated
     - how
     - bar
   * - UGB
     - 996 kHz
     - 989 kHz
     - the ac bench
     - 15 %
   * - I6
     - 4.0 uA
     - 4.009 uA
     - op-point of M6
     - 5 %
   * - offset sigma
     - 0.85 mV
     - 0.81 mV
     - 40 mismatch samples of the offset bench (mean -0.47 mV)
     - 40 %
   * - second pole
     - 2.33 MHz
     - 1.97 MHz
     - the second stage alone, Rz = 1/gm6, driven at n1
     - 30 %

The second pole is read from the second stage on its own (M6, the M7 units with their bias diode, both Cc squares, and Rz set to 1/gm6 so that no zero is left), driven by a current into n1 with n1 held at its op-point through 10 MOhm. The open-loop phase of the whole amplifier can't give p2: with Rz = 1/gm6 it passed -135 degrees at 1.6 MHz in a scratch run, because the mirror's pole-zero pair adds its own lag there (by hand about 11 degrees, with the pole near 4 MHz and the zero at twice that). The real pole lies 15 % under the hand figure, so the load at n1 is a little over Cox W L (1 - 1/n); the overlap of M6's 69 fingers adds to it. Until commit e87ce75 the test copied M6 into this bench with its body on a node of its own (one " vss " of two was replaced by ground), so the gate saw the bulk through the junctions only and the pole read high: 3.73 MHz against a hand 3.03 MHz on the first sizing, and 3.48 against 2.33 MHz on this one. With the body grounded the pole is 1.97 MHz. The test also checks that the committed sizes file is exactly what the script writes (``ihp_sizes_from_script``).

Results on the schematic
------------------------

Before the source had a layout, ``signoff run signoff/miller_ihp.toml`` held its schematic to the locked IHP table (section Layout gives the figures after extraction). Every row reads "met on the schematic" at all seven corners, with 40 offset samples at each. The figures are from that run on the working tree after commit d67d019 (``build/signoff/miller_ihp/spec/values.csv``), and our own runner (``bin/gyre figures ihp-sg13g2 -corner C`` at ss_125 and ff_125 on the same tree) gives the same values for every figure it shares. Commit 855d69e holds that source and script unchanged, and the sign-off of the CI run of commit 57c2a3a, on a fresh clone, gives the same worst figures.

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
     - 82.7 dB
     - ff_125
   * - phase margin
     - at least 55 deg
     - 60 deg
     - 60.3 deg
     - ff_125
   * - UGB
     - at least 500 kHz
     - 650 kHz
     - 654 kHz
     - ss_125
   * - total quiescent current
     - at most 8 uA
     - 6 uA
     - 5.51 uA
     - ff_125
   * - offset, mean minus 3 sigma of 40 samples
     - within 12 mV
     - 8 mV
     - -3.80 mV
     - ff_125
   * - PSRR at 1 kHz (stretch)
     - at least 50 dB
     - 
     - 95.7 dB
     - ff_m40
   * - noise at 1 kHz (stretch)
     - 
     - 
     - 70 to 122 nV/rtHz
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
     - 101.5
     - 75.1
     - 989
     - 5.508
     - -2.90 / +1.96
     - 98.1
     - 91.6
   * - tt_m40
     - 104.0
     - 81.1
     - 1452
     - 5.507
     - -2.62 / +1.90
     - 95.7
     - 71.5
   * - tt_125
     - 89.1
     - 66.7
     - 695
     - 5.512
     - -3.49 / +1.64
     - 103.7
     - 118.3
   * - ss_m40
     - 104.7
     - 85.7
     - 1674
     - 5.506
     - -2.60 / +1.90
     - 95.7
     - 73.4
   * - ss_125
     - 93.4
     - 73.0
     - 654
     - 5.511
     - -3.34 / +1.76
     - 112.4
     - 121.6
   * - ff_m40
     - 103.3
     - 72.1
     - 1396
     - 5.508
     - -2.65 / +1.90
     - 95.7
     - 69.6
   * - ff_125
     - 82.7
     - 60.3
     - 739
     - 5.514
     - -3.80 / +1.34
     - 96.2
     - 114.8

Phase margin at ff_125 and UGB at ss_125 are the binding figures, 0.3 degrees and 4 kHz over their targets before any parasitic. The two trade against each other through Cc, so the layout (release 8 of the plan) must keep the wiring at n1 and out small to hold both. Against the source of commit d67d019 (the mirror on one finger and Cc as one 35.52 um square) the gain at ff_125 fell from 83.8 to 82.7 dB, the UGB at ss_125 from 656 to 654 kHz, and the phase margin at ff_125 held at 60.3 degrees. Against the first sizing (M6 at L = 0.5 um, on commit 5444123) the gain at ff_125 rose from 82.0 to 82.7 dB and at tt_27 from 94.3 to 101.5 dB, and the phase margin at ff_125 fell from 62.8 to 60.3 degrees.

Regions
-------

``bin/gyre regions ihp-sg13g2`` reads each device's VGS-VTH by looking its ID L/W up in the IHP table of its L, as on SKY130. At tt_27 on the working tree after commit d67d019 every device is on its planned side by at least 102 mV, and the report ends ``short of 100 mV: none``.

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
     - 0.498 to 0.502
     - -84
     - -120
     - 25.6
     - weak
     - 20 mV
   * - M3, M4
     - 0.498 to 0.502
     - +294 to +295
     - +285 to +286
     - 6.65
     - strong
     - 185 mV
   * - M6
     - 4.009
     - -119
     - -102
     - 28.7
     - weak
     - 2 mV

The lookups land on the script's choices within 1 mV, which also checks the unit-transistor method on this circuit. The pair shows the body effect of its well at vdd: the model's vth puts it only 84 mV below threshold, while its current density puts it 120 mV below. M6 has the least room, 2 mV over the margin, by the choice explained under Sizing. Its fingers of 9.9 um at L = 1 um lie where the width proof finds a 20 um IHP nmos on two fingers 13.5 % above the unit table at -100 mV. A device that draws more than the unit table says reads closer to the boundary by lookup, here by about 4 mV (n VT ln 1.135), so against a table of its own finger width M6 would sit about 4 mV further from it. The boundary is 102 mV away either way, and the migration's refusal of a device off its aimed region ("Migration of the IHP source to SKY130", section The boundary) would stop a source whose M6 had crossed it.

Layout
------

The source is drawn by the same generator as the SKY130 designs (``layout/miller_opamp.tcl``), with ``layout/kits/ihp-sg13g2.tcl`` drawing sg13_hv_nmos, sg13_hv_pmos, cap_cmim and rhigh by the IHP kit's Magic generators. ``make layout`` writes it to ``build/layout/ihp/``. It is 175.79 by 78.04 um, 13715 um2 by signoff's area figure (``signoff run signoff/miller_ihp.toml`` on the working tree after commit b78b8eb, and the same in the CI run of commit 48bad55), against 10359 um2 for the SKY130 block.

.. list-table::
   :header-rows: 1

   * - device
     - drawn as
   * - M1, M2
     - 2 units of 6 fingers of 9.625 um each, over two rows (AB over BA), end dummies on vdd
   * - M3, M4
     - 2 units of one finger of 0.79 um in one row (ABBA), end dummies on vss
   * - M6
     - one device of 69 fingers of 9.895 um in one row
   * - MB, MT, M7
     - 1, 2 and 8 units of one 2.265 um finger in the bias row
   * - Cc
     - 2 squares of 25.1 um in one column, between Metal5 and TopMetal1
   * - Rz
     - one straight rhigh bar of 13.23 um, contacted at each end ('bar 0')

The IHP kit asks for a few things that SKY130 does not. Magic writes the rhigh bar without nSD and EXTBlock, so ``layout/kits/ihp-sg13g2-marks.py`` adds both to the GDS over the bar's own pSD, and the bar sits 0.8 um inside its ring so that its pSD stays apart from the ring's. The n-taps are 1 um wide, and every side of a tap ring is contacted on Metal1, because the deck's LU.d rule (6 um from a tap to its contact) fails a bare side, so the vdd straps cross the pair's substrate ring on Metal2. The p+ taps are 0.34 um wide to keep the thick-oxide layer that Magic generates at least 0.86 um wide (TGO.f). The kit description's cap_cmim minimum is the generator's 2.00 um (it was 1.14).

The middle of the layout is empty. The floorplan is the one of the SKY130 block, and M6's 69 fingers make a row of about 135 um under Cc's column of two squares, while the bias row, the pair and the mirror stack on the left. A floorplan that put the Cc squares side by side above M6 would save area, but the same floorplan draws the signed-off SKY130 block, so it was left as it is.

The ring and centroid check (``make layout-check``, here on the working tree after commit b78b8eb) reads the IHP layer numbers and finds a closed p+ ring of 42.36 by 27.89 um on vss around the 24 gates of M1 and M2, both centroid offsets at 0.0 nm (12 and 12 gates of the pair, 2 and 2 of the mirror), and a dummy gate 1.28 um out at each end of every pair and mirror row.

Results after extraction
------------------------

``signoff run signoff/miller_ihp.toml`` runs the kit's KLayout deck, LVS, extraction and every row at the seven corners on the extracted netlist, and ends with SIGNOFF PASS. The figures are from that run on the working tree after commit b78b8eb. The netlist carries the wiring capacitance only (``parasitics = "c"``): on Magic's R-C netlist of this layout, ngspice settled on operating points with nodes tens of volts above vdd at -40 C (14 of the 40 offset samples at ff_m40), and an Iq of 8.02 uA at tt_m40 once its 1e15 ohm resistors were dropped, against 5.51 uA through the transistors. Extraction adds 397 fF of wiring.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst after extraction
     - corner
     - on the schematic, same corner
   * - DC gain
     - at least 60 dB
     - 82.75 dB
     - ff_125
     - 82.74 dB
   * - phase margin
     - at least 55 deg
     - 58.44 deg
     - ff_125
     - 60.27 deg
   * - UGB
     - at least 500 kHz
     - 646.2 kHz
     - ss_125
     - 654.4 kHz
   * - Iq
     - at most 8 uA
     - 5.514 uA
     - ff_125
     - 5.514 uA
   * - offset, mean and 3 sigma of 40 samples
     - within 12 mV
     - -3.42 mV
     - ff_125
     - -3.80 mV
   * - PSRR at 1 kHz (stretch)
     - at least 50 dB
     - 95.50 dB
     - ff_125
     -
   * - noise at 1 kHz (stretch)
     - none
     - 121.6 nV/rtHz
     - ss_125
     -
   * - slew, rising and falling (stretch)
     - none
     - 0.403 and 0.437 V/us
     - ss_125, ss_125
     -
   * - swing (stretch)
     - none
     - 0.209 to 2.999 V
     - ss_125, ff_125
     -

Phase margin is the tightest row. Extraction takes 1.8 degrees off it at ff_125 and leaves 3.4 degrees over the limit, under the 60 degree target of the sizing, which had assumed no parasitic. The IHP CACE datasheet also runs on the netlist that CACE extracts (CACE datasheets, section The extracted netlist of an IHP layout).

Our own checks of LU.b and the wide-metal spacing
-------------------------------------------------

Two of the kit's rules are measured by KLayout scripts of our own as well as by the kit's deck, because the client names them. ``layout/checks/lu_b.py`` finds the largest distance from any part of an N+ area outside an NWell to the nearest substrate tie, and fails past 20 um. ``layout/checks/metal_space.py`` reports the closest space under each wide-metal rule with its place. Both read the rule values from the kit's own tech file (``sg13g2_tech_default.json`` of the KLayout deck) at run time and fail on a violation, a missing layer or an unreadable file. ``make ihp-rules`` runs both on the IHP layout, and ``make test`` fails when either does.

.. list-table::
   :header-rows: 1

   * - rule
     - space
     - beside a line wider than
     - over a run above
     - on the IHP layout
   * - LU.b
     - 20 um to a substrate tie
     -
     -
     - 5.569 um at (123.100, 6.740)
   * - M1.e
     - 0.22 um
     - 0.3 um
     - 1 um
     - 0.400 um at (1.400, 19.585)
   * - M1.f
     - 0.6 um
     - 10 um
     - 10 um
     - none under 2.4 um
   * - Mn.e, Metal2 to Metal5
     - 0.24 um
     - 0.39 um
     - 1 um
     - Metal2 0.250 um at (21.780, 9.410), Metal5 0.600 um at (151.105, 42.120), none under 0.96 um on Metal3 and Metal4
   * - Mn.f, Metal2 to Metal5
     - 0.6 um
     - 10 um
     - 10 um
     - Metal5 0.600 um at (157.930, 42.120), between the two Cc plates; none under 2.4 um on Metal2 to Metal4
   * - TM2.bR
     - 5 um
     - 5 um
     - 50 um
     - no TopMetal2 drawn

The figures are from ``make ihp-rules`` on the working tree after commit b78b8eb. The Metal2 space of 0.250 um is 10 nm over Mn.e, and the two Cc plates on Metal5 stand exactly at Mn.f.

The scripts measure as the deck does: a line is wide where it survives a shrink and regrow by half the width, the run is the projection of one facing edge on the other, and the space is euclidian. Their cases (``tests/ihp_rules.test``) are layouts written at test time by ``tests/cases/ihp_rules/write_cases.py``, 5 nm inside and 5 nm past each space, width and run of every rule, and the kit's deck reads each case a second time. The two readings agree on every other case and differ on nine, each a listed miss (``gyre:miss:ihp_rules_*``). The deck on this machine flags no pair of lines that are both wide, the fifth review's 12 um Metal1 pair among them, because its check of a metal against its own wide parts is shielded by the edges they share. It flags LU.b only on N+ that reaches no grown tie at all and grows ties by an octagon, so a strip whose far end lies 20.005 um out and a corner 21.2 um away at 22.5 degrees both pass it. It also passes a layout with no Metal1 and one with no N+ outside an NWell, which our scripts refuse as having nothing to judge.

