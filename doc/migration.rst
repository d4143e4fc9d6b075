Migration of the IHP source to SKY130
=====================================

``bin/gyre migrate ihp-sg13g2 sky130 designs/miller_opamp/ihp.sizes`` carries every size of the IHP source amplifier to SKY130 5 V devices by the unit-transistor method of "Sizing Transformation Technique for Analog Design Migration Across Different Technologies" (section II), and writes ``designs/miller_opamp/sky130.migrated.sizes`` (``make migrate``). It simulates the source's op-point at tt_27 and finds each transistor's VGS-VTH by looking its ID L/W up in the IHP table of its L, never from its terminal VGS, so the body effect of the pair's well can't move a device across the boundary. L is kept.

A device with VGS-VTH of 0 or more goes through the strong-inversion branch, equations (1) to (3): Kp_ratio is the SKY130 unit current over the IHP one at that VGS-VTH, ID_target = ID_old Kp_ratio (gm/ID)old/(gm/ID)new with both gm/ID read from the tables there, and W = ID_target/ID_unit,new L. A device below 0 goes through the weak-inversion branch: n and I0 of each kit come from the characterisation's fit over -250 to -50 mV, ID_target is ID_old times the ratio of the two kits' equation (4) currents at that VGS-VTH, and W follows from equation (3) again. Each branch refuses a device of the other region, and a device within 50 mV of 0 gets a warning. Widths go onto SKY130 fingers with the source's finger count where each finger is legal, and on the 5 nm grid. Cc and Rz keep their simulated values and are redrawn in cap_mim_m3_1 and res_xhigh_po, with their geometry solved from two simulated sizes of each.

In a real circuit the currents come from the reference and the mirrors, not from each device's own equation. The tool therefore takes the reference device's ID_target (MB) as the new reference current and reports, for every other device, how far its own ID_target lies from the current its mirror will give it, by the topology's map of which device feeds which. Nothing is rescaled.

Per-device report
-----------------

Printed by ``bin/gyre migrate ihp-sg13g2 sky130 designs/miller_opamp/ihp.sizes`` on commit 32c28ea. Currents are per instance, and "mirror" is the current that the migrated bias network gives each instance.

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
     - 0.0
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
     - 0.00
     - 0.589
     - +5.6
   * - M2
     - weak
     - -120.1
     - 1.230
     - 23.76
     - 20.24
     - 0.499
     - 0.619
     - 57.75
     - 58.35
     - +0.01
     - 0.589
     - +5.2
   * - M3
     - strong
     - +201.5
     - 1.065
     - 9.00
     - 9.57
     - 0.501
     - 0.501
     - 0.31
     - 0.29
     - -0.02
     - 0.589
     - -14.8
   * - M4
     - strong
     - +201.0
     - 1.065
     - 9.01
     - 9.59
     - 0.499
     - 0.499
     - 0.31
     - 0.29
     - +0.02
     - 0.589
     - -15.3
   * - M6
     - weak
     - -109.9
     - 3.696
     - 28.67
     - 16.09
     - 4.009
     - 14.811
     - 860.0
     - 859.6
     - 0.00
     - 4.710
     - +214.4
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

The new reference current is 0.5888 uA. Cc (1.733 pF) becomes a 29.285 um square of cap_mim_m3_1 and Rz (43.61 kOhm) a 0.35 x 5.945 um res_xhigh_po, each within 0.01 % of its source value at tt_27.

The weak-inversion devices keep their W/L within 1 %, as the third review's W/L = 20 case expects, and their current moves by the ratio of the two kits' exponentials at the same VGS-VTH. That ratio is 1.24 for the pair at -120 mV but 3.70 for M6 at -110 mV, because the SKY130 nfet's slope factor (2.40 at L = 0.5 um) is far larger than the IHP nmos's (1.36), so its current falls much more slowly below threshold. M6's own equation therefore asks for 14.8 uA where M7 gives it 4.7 uA, the worst mirror error of the migration. The strong-inversion devices shrink by (gm/ID)old/(gm/ID)new, 0.93 to 0.94, and the mirror M3/M4 asks for 15 % less current than the pair hands it. In the migrated circuit both errors resolve the same way: the mirrors set the currents, and M6 and M3/M4 find the VGS-VTH that carries them.

Region proof
------------

``bin/gyre regions sky130 designs/miller_opamp/sky130.migrated.sizes`` (``make region-proof``, and test ``region_proof_migrated`` in ``make test``) simulates the migrated amplifier on SKY130 at tt_27, looks each device's VGS-VTH up in the SKY130 table of its L, and holds its region against its source's by the same lookup. The source is the sizes file that the migrated file names on its ``source`` line, which ``gyre migrate`` writes, or the file given as ``-against SOURCE_SIZES``. A kit name after ``-against`` is refused, and so is a migrated file whose recorded source is missing. A device holds when every copy of it stays in the source's region.

The first version of the proof compared every migrated file with ``designs/miller_opamp/ihp.sizes``, whatever it had been migrated from. Test ``region_proof_source_pair`` keeps the case that showed it: a copy of the IHP source with M6 narrowed to 20/0.5 um sits at +0.1 mV by lookup (strong), its migration puts M6 at -19.6 mV (weak), and the proof must fail and name M6 with both figures (``bin/gyre regions sky130 tests/cases/sizes/ihp_m6_boundary.migrated.sizes`` on commit 02ebd16). Against the project's own source that pair read as holding by 20 mV. The proof also fails on a planted sizes file in which M6 is cut to 2/0.5 um and lands at +168 mV (test ``region_proof_planted``). On commit 32c28ea every device of the project's migration held:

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
     - +202
     - +217
     - 217 mV
   * - M4
     - strong
     - +201
     - +217
     - 217 mV
   * - M6
     - weak
     - -110
     - -181
     - 181 mV
   * - M7
     - strong
     - +202
     - +203
     - 203 mV

M6 moves 71 mV deeper into weak inversion, which is its mirror error at work: it carries 4.75 uA, a third of its own ID_target, and n VT ln 3.1 is about 70 mV on the SKY130 nfet. M3 and M4 move 16 mV up for the same reason in the other direction.

Table I
-------

The three designs in the shape of the reference paper's Table I, by our own runner on the schematic (``tclsh scripts/table-one.tcl`` on commit 32c28ea). Each design runs its own reference current (0.5 uA for the IHP source and the hand-sized SKY130 block, 0.5888 uA for the migrated design). The slew bench is a follower with a 1 V step from 1.15 to 2.15 V into 5 pF, read from 20 to 80 % of the swing. Offset is abs(mean) plus 3 sigma of 40 mismatch samples.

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
     - 94.3
     - 78.7
     - 5.51
     - 1091
     - 0.504
     - 0.529
     - 2.80
   * - 
     - worst
     - 82.0 (ff_125)
     - 62.8 (ff_125)
     - 5.51 (ff_125)
     - 728 (ss_125)
     - 0.461 (ss_125)
     - 0.484 (ss_125)
     - 3.26 (ff_125)
   * - SKY130 migrated
     - tt_27
     - 73.9
     - 72.3
     - 6.50
     - 972
     - 0.559
     - 0.596
     - 7.84
   * - 
     - worst
     - 60.6 (ff_125)
     - 61.4 (ff_125)
     - 6.56 (ss_125)
     - 725 (ss_125)
     - 0.490 (ss_125)
     - 0.552 (ss_125)
     - 10.8 (ss_125)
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

Without search, the migrated design meets every binding row of the specification on the schematic at all seven corners: gain 60.6 to 76.2 dB, phase margin 61.4 to 84.6 degrees, UGB 725 to 1246 kHz, supply current 6.48 to 6.56 uA, and offset between -10.8 and +1.8 mV (mean -/+ 3 sigma). It misses three of the plan's design targets: 80 dB of gain, 6 uA and 8 mV of offset. The gain is the weak point, 0.6 dB over the limit at ff_125. M6 keeps the IHP source's L = 0.5 um, where the SKY130 nfet's output resistance is low, and it carries 18 % more current than in the source. The offset grows because the SKY130 devices match worse (12 mV um of threshold on the pfet against 4.5 on the IHP pmos). The current grows with the reference, which the strong-inversion branch scales by Kp_ratio (gm/ID)old/(gm/ID)new = 1.18. The hand-sized SKY130 block, with M6 at L = 1 um and a larger pair, meets every target. These are the figures that the evolutionary sizer of release 3 starts from.
