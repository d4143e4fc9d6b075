Migration of the IHP source to SKY130
=====================================

``bin/gyre migrate ihp-sg13g2 sky130 designs/miller_opamp/ihp.sizes`` carries every size of the IHP source amplifier to SKY130 5 V devices by the unit-transistor method of "Sizing Transformation Technique for Analog Design Migration Across Different Technologies" (section II), and writes ``designs/miller_opamp/sky130.migrated.sizes`` (``make migrate``). It simulates the source's op-point at tt_27 and finds each transistor's VGS-VTH by looking its ID L/W up in the IHP table of its L, never from its terminal VGS, so the body effect of the pair's well can't move a device across the boundary. L is kept.

A device with VGS-VTH of 0 or more goes through the strong-inversion branch, equations (1) to (3): Kp_ratio is the SKY130 unit current over the IHP one at that VGS-VTH, ID_target = ID_old Kp_ratio (gm/ID)old/(gm/ID)new with both gm/ID read from the tables there, and W = ID_target/ID_unit,new L. A device below 0 goes through the weak-inversion branch: n and I0 of each kit come from the characterisation's fit over -250 to -50 mV, ID_target is ID_old times the ratio of the two kits' equation (4) currents at that VGS-VTH, and W follows from equation (3) again. Each branch refuses a device of the other region. Before either runs, every device's region by lookup is held against the region that ``designs/miller_opamp/topology.tcl`` aims it at, and a device on the wrong side stops the migration with its name, its VGS-VTH and its aimed region, and nothing is written. A device within 50 mV of 0 gets a second line in the report with the width that the other branch would give (section The boundary). Widths go onto SKY130 fingers with the source's finger count where each finger is legal, and on the 5 nm grid. Cc and Rz keep their simulated values and are redrawn in cap_mim_m3_1 and res_xhigh_po, with their geometry solved from two simulated sizes of each.

In a real circuit the currents come from the reference and the mirrors, not from each device's own equation. The tool therefore takes the reference device's ID_target (MB) as the new reference current and reports, for every other device, how far its own ID_target lies from the current its mirror will give it, by the topology's map of which device feeds which. Nothing is rescaled.

Per-device report
-----------------

Printed by ``bin/gyre migrate ihp-sg13g2 sky130 designs/miller_opamp/ihp.sizes`` (``make migrate``) on commit e87ce75. Currents are per instance, and "mirror" is the current that the migrated bias network gives each instance.

.. list-table::
   :header-rows: 1

   * - device
     - region
     - VGS-VTH (mV)
     - Kp ratio
     - gm/ID old (1/V)
     - gm/ID new (1/V)
     - ID_old (uA)
     - ID_target (uA)
     - W/L old
     - W/L new
     - rounding (%)
     - mirror (uA)
     - mirror error (%)
   * - MB
     - strong
     - +201.4
     - 1.266
     - 7.30
     - 7.85
     - 0.500
     - 0.589
     - 0.57
     - 0.53
     - -0.09
     - 0.589
     - +0.0
   * - MT
     - strong
     - +201.3
     - 1.266
     - 7.30
     - 7.85
     - 0.500
     - 0.588
     - 0.57
     - 0.53
     - -0.08
     - 0.589
     - -0.1
   * - M1
     - weak
     - -119.9
     - 1.229
     - 23.75
     - 20.24
     - 0.501
     - 0.622
     - 57.75
     - 58.35
     - -0.00
     - 0.589
     - +5.7
   * - M2
     - weak
     - -120.2
     - 1.230
     - 23.76
     - 20.24
     - 0.498
     - 0.619
     - 57.75
     - 58.35
     - +0.01
     - 0.589
     - +5.1
   * - M3
     - strong
     - +285.1
     - 1.091
     - 6.99
     - 7.04
     - 0.501
     - 0.543
     - 0.16
     - 0.16
     - +0.03
     - 0.589
     - -7.8
   * - M4
     - strong
     - +284.2
     - 1.091
     - 7.01
     - 7.06
     - 0.498
     - 0.539
     - 0.16
     - 0.16
     - +0.08
     - 0.589
     - -8.4
   * - M6
     - weak
     - -101.9
     - 2.844
     - 28.97
     - 17.19
     - 4.009
     - 11.475
     - 682.75
     - 687.24
     - +0.02
     - 4.710
     - +143.6
   * - M7
     - strong
     - +201.7
     - 1.266
     - 7.30
     - 7.84
     - 0.501
     - 0.590
     - 0.57
     - 0.53
     - -0.11
     - 0.589
     - +0.3

The new reference current is 0.5888 uA. Cc (1.898 pF) becomes two 21.635 um squares of cap_mim_m3_1, because one square for the whole value would pass the kit's largest, and Rz (43.16 kOhm) a 0.35 x 5.885 um res_xhigh_po, each within 0.01 % of its source value at tt_27. No device lies within 50 mV of the boundary, so the report has no other-branch line.

The weak-inversion devices keep their W/L within 1 %, as the third review's W/L = 20 case expects, and their current moves by the ratio of the two kits' exponentials at the same VGS-VTH. That ratio is 1.24 for the pair at -120 mV but 2.86 for M6 at -102 mV, because the SKY130 nfet's slope factor (2.28 at L = 1 um) is far larger than the IHP nmos's (1.34), so its current falls much more slowly below threshold. M6's own equation therefore asks for 11.5 uA where M7 gives it 4.7 uA, the worst mirror error of the migration (+144 %, against +214 % with M6 at L = 0.5 um and -110 mV). The strong-inversion devices shrink by (gm/ID)old/(gm/ID)new, 0.93 for the current sources and 0.99 for the mirror at +285 mV, and M3/M4 ask for 8 % less current than the pair hands them. In the migrated circuit both errors resolve the same way: the mirrors set the currents, and M6 and M3/M4 find the VGS-VTH that carries them.

The boundary
------------

The two branches do not meet at VGS-VTH = 0. The strong-inversion branch scales W/L by (gm/ID)old/(gm/ID)new, which near threshold is close to n_new/n_old, while the weak-inversion branch keeps W/L. Test ``transform_boundary_continuity`` carries one IHP nmos at L = 1 um of source W/L 40 to SKY130 on the committed tables: at -1 mV the weak branch gives W/L 34.0, at +1 mV the strong branch gives 56.4, a factor of 1.66, where the case asks for agreement within 10 %. The method as written in section II of the reference paper fails it, and it stays in as a listed miss (``gyre:miss:transform_boundary_continuity`` in ``signoff/pending``).

For a user whose devices sit in moderate inversion this means that the migrated width of a device within a few tens of mV of threshold is uncertain by up to n_new/n_old, 1.71 for the nmos and 1.19 for the pmos at L = 1 um. Which branch it takes depends on the sign of a VGS-VTH found by lookup, and a few mV of bias or of the width proof's error (``doc/characterisation.rst``) can flip it. The tool therefore does three things:

- ``gyre migrate`` refuses a device whose region by lookup is not the topology's aimed region, with its name, VGS-VTH and aimed region, and writes nothing. Test ``migrate_refuses_off_aim``: a copy of the first IHP source with M6 narrowed to 20/0.5 um sits at +0.1 mV by lookup, and the migration stops with "M6 sits at VGS-VTH = +0.1 mV by lookup, in strong inversion, where the topology aims it at weak inversion; nothing written". Test ``transform_off_aim`` holds the check just past 0 on each side, and for a device that the topology aims nowhere.
- For every device within 50 mV of 0 the report prints, under its row, the width by its own branch and the width that the other branch would give, with their ratio. Tests ``migrate_boundary_line_minus49`` and ``migrate_boundary_line_minus51`` run copies of the IHP source with M6 narrowed to 149.6 and 158.32 um on 16 fingers, which sit at -49.0 and -51.0 mV by lookup. The first gets the line (145.3 um by the weak branch, 239.0 um by the strong, 1.65 times) and the second does not.
- The region proof of the migrated design (below) holds every device's region in the target kit.

A designer with a device in moderate inversion should move it at least 50 mV from threshold in the source where the circuit allows, or take the migrated width as a start for the search of release 3 and check the device's op-point and figures by simulation after migration. The project's source keeps every device 100 mV or more from 0 by lookup (``doc/miller_ihp.rst``, section Regions).

Region proof
------------

``bin/gyre regions sky130 designs/miller_opamp/sky130.migrated.sizes`` (``make region-proof``, and test ``region_proof_migrated`` in ``make test``) simulates the migrated amplifier on SKY130 at tt_27, looks each device's VGS-VTH up in the SKY130 table of its L, and holds its region against its source's by the same lookup. The source is the sizes file that the migrated file names on its ``source`` line, which ``gyre migrate`` writes, or the file given as ``-against SOURCE_SIZES``. A kit name after ``-against`` is refused, and so is a migrated file whose recorded source is missing. A device holds when every copy of it stays in the source's region.

The first version of the proof compared every migrated file with ``designs/miller_opamp/ihp.sizes``, whatever it had been migrated from. Test ``region_proof_source_pair`` keeps the case that showed it: a copy of the IHP source with M6 narrowed to 20/0.5 um sits at +0.1 mV by lookup (strong), its migration puts M6 at -19.6 mV (weak), and the proof must fail and name M6 with both figures (``bin/gyre regions sky130 tests/cases/sizes/ihp_m6_boundary.migrated.sizes`` on commit 02ebd16). Against the project's own source that pair read as holding by 20 mV. That source would now be refused by ``gyre migrate`` itself (section The boundary), so the migrated case file was written by the tool of commit 27cae3c and is kept as an input. The proof also fails on a planted sizes file in which M6 is cut to 2/0.5 um and lands at +168 mV (test ``region_proof_planted``). On commit e87ce75 every device of the project's migration held (``make region-proof``):

.. list-table::
   :header-rows: 1

   * - device
     - region
     - IHP VGS-VTH (mV)
     - SKY130 VGS-VTH (mV)
     - held by
   * - MB
     - strong
     - +201
     - +202
     - 202 mV
   * - MT
     - strong
     - +201
     - +199
     - 199 mV
   * - M1
     - weak
     - -120
     - -123
     - 123 mV
   * - M2
     - weak
     - -120
     - -124
     - 124 mV
   * - M3
     - strong
     - +285
     - +295
     - 295 mV
   * - M4
     - strong
     - +284
     - +294
     - 294 mV
   * - M6
     - weak
     - -102
     - -154
     - 154 mV
   * - M7
     - strong
     - +202
     - +203
     - 203 mV

M6 moves 52 mV deeper into weak inversion, which is its mirror error at work: it carries 4.75 uA, 41 % of its own ID_target, and n VT ln (11.47/4.75) is 52 mV on the SKY130 nfet at L = 1 um. M3 and M4 move 10 mV up for the same reason in the other direction.

Table I
-------

The designs in the shape of the reference paper's Table I, by our own runner on the schematic (``tclsh scripts/table-one.tcl`` on commit 27efbf2, which gives the first three designs the same figures as its run on commit e87ce75). The searched design is the evolutionary sizer's ("Evolutionary sizer", section The handed-over design). Each design runs its own reference current (0.5 uA for the IHP source and the hand-sized SKY130 block, 0.5888 uA for the migrated design, 0.492 uA for the searched one). The slew bench is a follower with a 1 V step from 1.15 to 2.15 V into 5 pF, read from 20 to 80 % of the swing. Offset is abs(mean) plus 3 sigma of 40 mismatch samples.

.. list-table::
   :header-rows: 1

   * - design
     - corner
     - gain (dB)
     - PM (deg)
     - Iq (uA)
     - UGB (kHz)
     - SR rise (V/us)
     - SR fall (V/us)
     - offset (mV)
   * - IHP source
     - tt_27
     - 103.2
     - 75.2
     - 5.51
     - 991
     - 0.459
     - 0.478
     - 2.98
   * - 
     - worst
     - 83.8 (ff_125)
     - 60.3 (ff_125)
     - 5.51 (ff_125)
     - 656 (ss_125)
     - 0.410 (ss_125)
     - 0.439 (ss_m40)
     - 3.80 (ff_125)
   * - SKY130 migrated
     - tt_27
     - 90.7
     - 62.7
     - 6.50
     - 858
     - 0.507
     - 0.545
     - 7.96
   * - 
     - worst
     - 81.0 (ff_125)
     - 52.8 (ff_125)
     - 6.55 (ss_125)
     - 644 (ss_125)
     - 0.443 (ss_125)
     - 0.504 (ss_m40)
     - 11.3 (ss_125)
   * - SKY130 by hand
     - tt_27
     - 92.1
     - 78.8
     - 5.52
     - 1102
     - 0.547
     - 0.622
     - 6.09
   * - 
     - worst
     - 86.2 (ss_125)
     - 64.2 (ff_125)
     - 5.57 (ss_125)
     - 814 (ss_125)
     - 0.505 (ss_125)
     - 0.568 (ss_125)
     - 7.78 (ss_125)
   * - SKY130 searched
     - tt_27
     - 91.6
     - 77.2
     - 4.26
     - 995
     - 0.328
     - 0.448
     - 5.02
   * - 
     - worst
     - 85.6 (ss_125)
     - 64.7 (ff_125)
     - 4.38 (ff_125)
     - 670 (tt_125)
     - 0.312 (ss_m40)
     - 0.410 (ss_125)
     - 6.06 (ss_125)

Against the migration of the first IHP source (M6 at L = 0.5 um, ``tclsh scripts/table-one.tcl`` on commit 32c28ea), the migrated design's worst figures moved as follows: gain 60.6 to 81.0 dB (ff_125 both), phase margin 61.4 to 52.8 degrees (ff_125 both), UGB 725 to 644 kHz (ss_125), supply current 6.56 to 6.55 uA (ss_125), offset 10.8 to 11.3 mV (ss_125), slew rise 0.490 to 0.443 V/us and fall 0.552 to 0.504 V/us.

M6 at L = 1 um lifts the gain at ff_125 by 20 dB, past the 80 dB target, as the fourth review (U1) expected. The migrated design now misses one binding row of the specification on the schematic: phase margin, 52.8 degrees at ff_125 against at least 55 (74.1 at best, ss_m40), while gain (81.0 to 92.5 dB), UGB (644 to 1083 kHz), supply current (6.48 to 6.55 uA) and offset (mean -/+ 3 sigma from -11.3 to +1.7 mV) are met at all seven corners. It also misses the design targets of 650 kHz, 6 uA and 8 mV. The design is kept as the method writes it; it is the start of the search of release 3, not a block for sign-off.

The phase margin falls because two things that the method keeps no longer fit the SKY130 devices. M6 keeps its W/L in weak inversion, so its gate area stays at 687 um2, while its gm falls by a quarter, from 115 uS (gm/ID 28.7 at 4.0 uA) to 85 uS (17.9 at 4.75 uA), because the SKY130 nfet's slope factor is 1.7 times the IHP nmos's. Rz keeps its value, 43.2 kOhm, so gm6 Rz falls from 5.0 to 3.7 and the zero that cancels the second pole moves away. Two scratch runs on commit e87ce75, each a copy of the migrated sizes run at ff_125 by ``bin/gyre figures`` and not kept, show both: Rz drawn 8 um long (about 5/gm6 on SKY130) gives 56.0 degrees at ff_125, and M6 at half its width gives 58.6 degrees (with 85.6 dB of gain). The method of section II carries currents and widths and does not look at the poles, so it can't keep this figure, which is what the search is for.

The offset grows because the SKY130 devices match worse (12 mV um of threshold on the pfet against 4.5 on the IHP pmos), and the current grows with the reference, which the strong-inversion branch scales by Kp_ratio (gm/ID)old/(gm/ID)new = 1.18. The hand-sized SKY130 block, with a larger pair and M6 at 132/1 um, meets every target. These are the figures that the evolutionary sizer of release 3 starts from.
