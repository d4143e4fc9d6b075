Migration of the IHP source to SKY130
=====================================

``bin/gyre migrate ihp-sg13g2 sky130 designs/miller_opamp/ihp.sizes`` carries every size of the IHP source amplifier to SKY130 5 V devices by the unit-transistor method of "Sizing Transformation Technique for Analog Design Migration Across Different Technologies" (section II), and writes ``designs/miller_opamp/sky130.migrated.sizes`` (``make migrate``). It simulates the source's op-point at tt_27 and finds each transistor's VGS-VTH by looking its ID L/W up in the IHP table of its L, never from its terminal VGS, so the body effect of the pair's well can't move a device across the boundary. L is kept.

A device with VGS-VTH of 0 or more goes through the strong-inversion branch, equations (1) to (3): Kp_ratio is the SKY130 unit current over the IHP one at that VGS-VTH, ID_target = ID_old Kp_ratio (gm/ID)old/(gm/ID)new with both gm/ID read from the tables there, and W = ID_target/ID_unit,new L. A device below 0 goes through the weak-inversion branch: n and I0 of each kit come from the characterisation's fit over -250 to -50 mV, ID_target is ID_old times the ratio of the two kits' equation (4) currents at that VGS-VTH, and W follows from equation (3) again. Each branch refuses a device of the other region. Before either runs, every device's region by lookup is held against the region that ``designs/miller_opamp/topology.tcl`` aims it at, and a device on the wrong side stops the migration with its name, its VGS-VTH and its aimed region, and nothing is written. A device within 50 mV of 0 gets a second line in the report with the width that the other branch would give (section The boundary). Widths go onto SKY130 fingers with the source's finger count where each finger is legal, and on the 5 nm grid. The topology's matched groups are then kept as in the source. M2 and M4 take the sizes of M1 and M3 on an even finger count, and MT and M7 take MB's finger width with their own fingers and copies, so the report's rounding column includes what the groups changed. Cc and Rz keep their simulated values and are redrawn in cap_mim_m3_1 and res_xhigh_po, with their geometry solved from two simulated sizes of each.

In a real circuit the currents come from the reference and the mirrors, not from each device's own equation. The tool therefore takes the reference device's ID_target (MB) as the new reference current and reports, for every other device, how far its own ID_target lies from the current its mirror will give it, by the topology's map of which device feeds which. Nothing is rescaled.

Per-device report
-----------------

Printed by ``bin/gyre migrate ihp-sg13g2 sky130 designs/miller_opamp/ihp.sizes`` (``make migrate``) on commit 871b823, and the file it wrote equals the committed ``sky130.migrated.sizes``. Currents are per instance, and "mirror" is the current that the migrated bias network gives each instance.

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
     - 0.5000
     - 0.5888
     - 0.57
     - 0.53
     - -0.09
     - 0.5888
     - +0.0
   * - MT
     - strong
     - +201.3
     - 1.266
     - 7.30
     - 7.85
     - 0.4997
     - 0.5883
     - 0.57
     - 0.53
     - -0.08
     - 0.5888
     - -0.1
   * - M1
     - weak
     - -119.9
     - 1.228
     - 23.75
     - 20.24
     - 0.5016
     - 0.6226
     - 57.75
     - 58.35
     - -0.00
     - 0.5888
     - +5.7
   * - M2
     - weak
     - -120.2
     - 1.230
     - 23.76
     - 20.24
     - 0.4977
     - 0.6184
     - 57.75
     - 58.35
     - +0.01
     - 0.5888
     - +5.0
   * - M3
     - strong
     - +285.6
     - 1.091
     - 6.98
     - 7.03
     - 0.5016
     - 0.5436
     - 0.16
     - 0.16
     - -0.00
     - 0.5888
     - -7.7
   * - M4
     - strong
     - +284.5
     - 1.091
     - 7.00
     - 7.05
     - 0.4977
     - 0.5390
     - 0.16
     - 0.16
     - +0.06
     - 0.5888
     - -8.5
   * - M6
     - weak
     - -101.9
     - 2.844
     - 28.97
     - 17.19
     - 4.0088
     - 11.4747
     - 682.75
     - 687.24
     - +0.02
     - 4.7103
     - +143.6
   * - M7
     - strong
     - +201.7
     - 1.266
     - 7.30
     - 7.84
     - 0.5011
     - 0.5903
     - 0.57
     - 0.53
     - -0.11
     - 0.5888
     - +0.3

The new reference current is 0.5888 uA. Cc is two 25.1 um squares of cap_cmim in the source, 1.898 pF together, and becomes two 21.635 um squares of cap_mim_m3_1, because one square of the whole value would pass the kit's largest (30 um a side). Rz (43.16 kOhm) becomes a 0.35 x 5.885 um res_xhigh_po. Both are within 0.01 % of their source values at tt_27. No device lies within 50 mV of the boundary, so the report has no other-branch line.

Against the run on commit e87ce75, whose source had the mirror on one finger of 1.585 um and Cc in one 35.52 um square, only the mirror's rows moved by more than a unit of their last digit. M3 and M4 now sit at +285.6 and +284.5 mV by lookup (+285.1 and +284.2 mV then), and they migrate to 1.57 um on two fingers where they had 1.575 um on one. Cc has the same value as before, so its drawing in SKY130 did not change.

The weak-inversion devices keep their W/L within 1.1 % (57.75 to 58.35 for the pair, 682.75 to 687.24 for M6), well inside the 10 % that the third review's W/L = 20 cases allow, and their current moves by the ratio of the two kits' exponentials at the same VGS-VTH. That ratio is 1.24 for the pair at -120 mV but 2.86 for M6 at -102 mV, because the SKY130 nfet's slope factor (2.28 at L = 1 um) is far larger than the IHP nmos's (1.34), so its current falls much more slowly below threshold. M6's own equation therefore asks for 11.5 uA where M7 gives it 4.7 uA, the worst mirror error of the migration (+144 %, against +214 % with M6 at L = 0.5 um and -110 mV). The strong-inversion devices shrink by (gm/ID)old/(gm/ID)new, 0.93 for the current sources and 0.99 for the mirror at +285 mV, and M3 and M4 ask for about 8 % less current than the pair hands them. In the migrated circuit both errors resolve the same way. The mirrors set the currents, and M6, M3 and M4 find the VGS-VTH that carries them.

The boundary
------------

The two branches do not meet at VGS-VTH = 0. The strong-inversion branch scales W/L by (gm/ID)old/(gm/ID)new, which near threshold is close to n_new/n_old, while the weak-inversion branch keeps W/L. Test ``transform_boundary_continuity`` carries one IHP nmos at L = 1 um of source W/L 40 to SKY130 on the committed tables: at -1 mV the weak branch gives W/L 34.0, at +1 mV the strong branch gives 56.4, a factor of 1.66, where the case asks for agreement within 10 %. The method as written in section II of the reference paper fails it, and it stays in as a listed miss (``gyre:miss:transform_boundary_continuity`` in ``signoff/pending``).

For a user whose devices sit in moderate inversion this means that the migrated width of a device within a few tens of mV of threshold is uncertain by up to n_new/n_old, 1.71 for the nmos and 1.19 for the pmos at L = 1 um. Which branch it takes depends on the sign of a VGS-VTH found by lookup, and a few mV of bias or of the width proof's error ("Unit-transistor characterisation", section Width proof) can flip it. The tool therefore does three things:

- ``gyre migrate`` refuses a device whose region by lookup is not the topology's aimed region, with its name, VGS-VTH and aimed region, and writes nothing. In test ``migrate_refuses_off_aim`` a copy of the IHP source with M6 narrowed to 20/0.5 um sits at +0.1 mV by lookup, and the migration stops with "M6 sits at VGS-VTH = +0.1 mV by lookup, in strong inversion, where the topology aims it at weak inversion; nothing written". Test ``transform_off_aim`` holds the check just past 0 on each side, and for a device that the topology aims nowhere.
- For every device within 50 mV of 0 the report prints, under its row, the width by its own branch and the width that the other branch would give, with their ratio. Tests ``migrate_boundary_line_minus49`` and ``migrate_boundary_line_minus51`` run copies of the IHP source with M6 narrowed to 149.6 and 158.32 um on 16 fingers, which sit at -49.0 and -51.0 mV by lookup. On commit 871b823 the first gets the line (145.3 um by the weak branch, 239.0 um by the strong, 1.65 times) and the second does not.
- The region proof of the migrated design (below) holds every device's region in the target kit.

A designer with a device in moderate inversion should move it at least 50 mV from threshold in the source where the circuit allows, or take the migrated width as a start for the search of release 3 and check the device's op-point and figures by simulation after migration. The project's source keeps every device 100 mV or more from 0 by lookup ("IHP source amplifier", section Regions).

Region proof
------------

``bin/gyre regions sky130 designs/miller_opamp/sky130.migrated.sizes`` (``make region-proof``, and test ``region_proof_migrated`` in ``make test``) simulates the migrated amplifier on SKY130 at tt_27, looks each device's VGS-VTH up in the SKY130 table of its L, and holds its region against its source's by the same lookup. The source is the sizes file that the migrated file names on its ``source`` line, which ``gyre migrate`` writes, or the file given as ``-against SOURCE_SIZES``. A kit name after ``-against`` is refused, and so is a migrated file whose recorded source is missing. A device holds when every copy of it stays in the source's region.

The first version of the proof compared every migrated file with ``designs/miller_opamp/ihp.sizes``, whatever it had been migrated from. Test ``region_proof_source_pair`` keeps the case that showed it: a copy of the IHP source with M6 narrowed to 20/0.5 um sits at +0.1 mV by lookup (strong), its migration puts M6 at -19.6 mV (weak), and the proof must fail and name M6 with both figures (``bin/gyre regions sky130 tests/cases/sizes/ihp_m6_boundary.migrated.sizes`` on commit 02ebd16, and the same two figures on commit 871b823). Against the project's own source that pair read as holding by 20 mV. That source would now be refused by ``gyre migrate`` itself (section The boundary), so the migrated case file was written by the tool of commit 27cae3c and is kept as an input. Its M3 and M4 have since been put on two fingers (2.89 um) for the matched-group rule, as the source case has the re-sized mirror and Cc. The proof also fails on a planted sizes file in which M6 is cut to 2/0.5 um and lands at +168 mV (test ``region_proof_planted``). On commit 871b823 every device of the project's migration held (``make region-proof``):

.. list-table::
   :header-rows: 1

   * - device
     - region
     - IHP VGS-VTH (mV)
     - SKY130 VGS-VTH (mV)
     - held by
   * - MB
     - strong
     - +201.4
     - +201.5
     - 202 mV
   * - MT
     - strong
     - +201.3
     - +199.4
     - 199 mV
   * - M1
     - weak
     - -119.9
     - -123.3
     - 123 mV
   * - M2
     - weak
     - -120.2
     - -123.6
     - 124 mV
   * - M3
     - strong
     - +285.6
     - +295.2
     - 295 mV
   * - M4
     - strong
     - +284.5
     - +294.4
     - 294 mV
   * - M6
     - weak
     - -101.9
     - -153.8
     - 154 mV
   * - M7
     - strong
     - +201.7
     - +202.6
     - 203 mV

M6 moves 52 mV deeper into weak inversion, which is its mirror error at work. It carries 4.75 uA, 41 % of its own ID_target, and n VT ln (11.47/4.75) is 52 mV on the SKY130 nfet at L = 1 um. M3 and M4 move about 10 mV up for the same reason in the other direction. They carry 0.58 uA, 7 % over their own ID_target, which at their gm/ID of 6.7 takes 10 mV more of gate drive. Against commit e87ce75 the re-sized mirror moved nothing here by more than 1 mV, and every margin is the same to the millivolt.

The searched design holds every device in its source region as well (``bin/gyre regions sky130 designs/miller_opamp/sky130.searched.sizes`` on commit 871b823), but its M6 sits at -54.8 mV by lookup, short of the 100 mV that the source keeps ("Evolutionary sizer", section The handed-over design).

Table I
-------

The designs in the shape of the reference paper's Table I, by our own runner on the schematic (``tclsh scripts/table-one.tcl`` on commit 871b823). The searched design is candidate 636, which the evolutionary sizer's migrated start at seed 1 handed over ("Evolutionary sizer", section The handed-over design). Each design runs its own reference current (0.5 uA for the IHP source and the hand-sized SKY130 block, 0.5888 uA for the migrated design, 0.465 uA for the searched one). The slew bench is a follower with a 1 V step from 1.15 to 2.15 V into 5 pF, read from 20 to 80 % of the swing. Offset is abs(mean) plus 3 sigma of 40 mismatch samples.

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
     - 101.5
     - 75.07
     - 5.508
     - 988.5
     - 0.4585
     - 0.4779
     - 2.898
   * - 
     - worst
     - 82.74 (ff_125)
     - 60.27 (ff_125)
     - 5.514 (ff_125)
     - 654.4 (ss_125)
     - 0.4078 (ss_125)
     - 0.4385 (ss_m40)
     - 3.8 (ff_125)
   * - SKY130 migrated
     - tt_27
     - 91.01
     - 62.8
     - 6.495
     - 859.6
     - 0.5078
     - 0.5453
     - 7.906
   * - 
     - worst
     - 80.96 (ff_125)
     - 52.87 (ff_125)
     - 6.551 (ss_125)
     - 645.5 (ss_125)
     - 0.4406 (ss_125)
     - 0.5044 (ss_m40)
     - 11.17 (ss_125)
   * - SKY130 by hand
     - tt_27
     - 92.08
     - 78.75
     - 5.518
     - 1102
     - 0.5472
     - 0.6216
     - 6.088
   * - 
     - worst
     - 86.19 (ss_125)
     - 64.22 (ff_125)
     - 5.565 (ss_125)
     - 814 (ss_125)
     - 0.5047 (ss_125)
     - 0.5683 (ss_125)
     - 7.776 (ss_125)
   * - SKY130 searched
     - tt_27
     - 92.43
     - 79.33
     - 3.733
     - 998.9
     - 0.2906
     - 0.3464
     - 4.648
   * - 
     - worst
     - 87.06 (ss_125)
     - 64.92 (ff_125)
     - 3.775 (ss_125)
     - 654.2 (tt_125)
     - 0.2745 (ss_m40)
     - 0.3175 (ss_125)
     - 5.584 (ss_125)

Against the migration of the first IHP source (M6 at L = 0.5 um, ``tclsh scripts/table-one.tcl`` on commit 32c28ea), the migrated design's worst figures on commit e87ce75 had moved as follows: gain 60.6 to 81.0 dB (ff_125 both), phase margin 61.4 to 52.8 degrees (ff_125 both), UGB 725 to 644 kHz (ss_125), supply current 6.56 to 6.55 uA (ss_125), offset 10.8 to 11.3 mV (ss_125), slew rise 0.490 to 0.443 V/us and fall 0.552 to 0.504 V/us.

The re-sized mirror and Cc moved the figures of the first two designs a little. The IHP source, with its mirror on two fingers and Cc at the same 1.898 pF in two squares, lost 1.7 dB of gain at tt_27 (103.2 dB on commit e87ce75, 101.5 dB now) and about 1 dB at ff_125 (83.8 to 82.74 dB), and its UGB at ss_125 went from 656 to 654.4 kHz. In the migrated design only the mirror changed (1.575 um on one finger to 1.57 um on two), and it moved less. Its phase margin at ff_125 is now 52.87 degrees (52.8 on commit e87ce75), its gain there 80.96 dB (81.0), its UGB at ss_125 645.5 kHz (644), its supply current 6.551 uA (6.55) and its offset at ss_125 11.17 mV (11.3).

M6 at L = 1 um lifts the gain at ff_125 by 20 dB, past the 80 dB target, as the fourth review (U1) expected. The migrated design misses one binding row of the specification on the schematic, phase margin, with 52.87 degrees at ff_125 against at least 55 (74.18 at best, at ss_m40 by ``bin/gyre figures sky130 designs/miller_opamp/sky130.migrated.sizes -corner ss_m40`` on commit 871b823). Gain (80.96 to 92.81 dB), UGB (645.5 to 1084 kHz), supply current (6.482 to 6.551 uA) and offset (mean -/+ 3 sigma from -11.169 to +1.859 mV) are met at all seven corners. It also misses the design targets of 650 kHz, 6 uA and 8 mV. The design is kept as the method writes it, as the start of the search of release 3 and not as a block for sign-off.

The phase margin falls because two things that the method keeps no longer fit the SKY130 devices. M6 keeps its W/L in weak inversion, so its gate area stays at 687 um2, while its gm falls by a quarter, from 115 uS (gm/ID 28.7 at 4.0 uA) to 85 uS (17.9 at 4.75 uA), because the SKY130 nfet's slope factor is 1.7 times the IHP nmos's. Both gm/ID are from region reports at tt_27 on commit 871b823, ``bin/gyre regions ihp-sg13g2 designs/miller_opamp/ihp.sizes`` for the source and the region proof above for the migrated design. Rz keeps its value, 43.2 kOhm, so gm6 Rz falls from 5.0 to 3.7 and the zero that cancels the second pole moves away. Two scratch runs on commit e87ce75, each a copy of the migrated sizes run at ff_125 by ``bin/gyre figures`` and not kept, show both: Rz drawn 8 um long (about 5/gm6 on SKY130) gives 56.0 degrees at ff_125, and M6 at half its width gives 58.6 degrees (with 85.6 dB of gain). The same two edits of the sizes of commit 871b823, run by ``bin/gyre figures sky130 COPY -corner ff_125`` and not kept either, give 56.05 and 58.71 degrees (85.72 dB). The method of section II carries currents and widths and does not look at the poles, so it can't keep this figure, which is what the search is for.

The offset grows because the SKY130 devices match worse (12 mV um of threshold on the pfet against 4.5 on the IHP pmos). The supply current grows with the reference, which the strong-inversion branch scales by Kp_ratio (gm/ID)old/(gm/ID)new = 1.18, from 5.508 to 6.495 uA at tt_27. The hand-sized SKY130 block, with M6 at 132/1 um and a mirror of nearly twice the migrated area (2 x 1.5/10 um a side, 30 um2 against 15.7 um2), meets every target. The migrated design's figures are the ones that the evolutionary sizer of release 3 starts from.

The searched design meets every binding row and every design target at all seven corners on the schematic, with 64.92 degrees of phase margin at ff_125, 654.2 kHz of UGB at tt_125 and 3.775 uA at worst. The search narrowed M6 to 62.01 um on 6 fingers and drew Rz at 0.35 x 16.29 um, the two changes that the scratch runs above point to. It also widened the pair to 308.48 um on 32 fingers a side and the mirror to 7.75 um on 10 fingers, set the bias unit to 2.9 um with MT at 2 and M7 at 5 copies, drew Cc as two 22.715 um squares and set the reference current to 0.465 uA. Its lower currents and larger Cc cost slew rate, 0.2745 V/us rising at worst against 0.4406 V/us for the migrated design.
