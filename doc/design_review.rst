Design review
=============

The first table keeps the findings of the plan's design review ("Design review of the plan"), in which readers who had no part in the plan and had only the statement of work and the plan worked concrete cases through it. Each finding comes with the case that fails, and the plan was fixed before the SKY130 block was built. No limit of the specification was eased. Where the part that a finding bears on is not built yet, the last column names the row of ``signoff/pending`` that stands for it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The first sketch used nominal passives. At ff_125 sign-off uses low C (Cc 12 % smaller) and low R, and 1/gm6 grows with temperature, so 56 degrees became about 53.5 before any parasitic.
     - high
     - Size for 60 degrees at ff_125 with low C after extraction. The second stage takes 4 uA (8 units of the bias PMOS) and Rz is about 5.4/gm6 at tt_27, so gm6 Rz stays above 3 at ff_125. Our runner composes every corner with its passive corner as signoff does.
     - ``signoff run signoff/miller_sky130.toml``, row phase_margin at all seven corners after extraction; runner test ``runner_mismatch_header`` for the ff_125 composition
   * - R2
     - Equation (4) evaluated with the target kit's n and I0 alone gives the target unit current, which equation (3) divides by itself, so every weak-inversion device comes back at W = L.
     - high
     - ID_target is ID_old times the ratio of the two kits' equation (4) currents at the same VGS-VTH, then W follows from equation (3).
     - tests ``transform_weak_fixture`` (exact exponentials give W/L = 20 back) and ``transform_weak_real_*`` (both polarities at every L of the designs, -200 to -100 mV, within 10 %); fault ``wi_source_dropped``, which takes every case back to W/L = 1
   * - R3
     - The CI budget left out the sizer. Two generations of 16 candidates at 7 corners are 448 decks, and one candidate reaching the offset row adds 280 more, which passes 60 minutes on two cores.
     - high
     - CI runs the sizer in a short form only. ``make test`` is timed on two cores in every issue.
     - "CI budget" (``make test`` under ``taskset -c 0,1``); the sizer is not built yet (``gyre:search:sizer``)
   * - R4
     - A 40/2 um pair at 0.5 uA sits at -40 to -70 mV, inside the warning band of the region check.
     - medium
     - The pair is 4 x 25/2 um a side (W/L = 50) and sits about 110 mV below threshold at tt_27. M6 was widened from 72 to 132 um for the same reason.
     - ``bin/gyre regions sky130`` (``make regions``), which marks any device short of 100 mV
   * - R5
     - Three times 2.7 mV is already 8.1 mV, the mean was left out, and the pair, not the mirror, is the larger share.
     - medium
     - The offset is budgeted from the kit's matching coefficients with the systematic term (``designs/miller_opamp/sizing_sky130.md``). Pair 200 um2 a device, mirror 30 um2 a device.
     - ``signoff run``, row input_offset with 40 samples at all seven corners
   * - R6
     - In strong inversion old and new gm/ID differ by 4 to 8 %, so a swap of the two in equation (2) moves W by under 16 % and no planned check notices.
     - medium
     - A transformation case on two small fixture tables whose gm/ID differ by a factor of 1.4 at the test point.
     - test ``transform_strong_fixture`` (ID_target 5.6 uA and W 11.2 um by hand); fault ``gmid_swapped``, which gives 2.86 uA there (planted by hand in a copy of commit 32c28ea)
   * - R7
     - The kit's spinit sets ``ngbehavior=hsa``, which bins a device by W/nf. Without it an 8 um, 4-finger pfet is binned as one 8 um device.
     - medium
     - Every run folder gets the kit's own init file as ``.spiceinit``, never the other kit's.
     - test ``runner_fingers_empty_home`` (an nf = 4 device against four nf = 1 devices within 1 %, HOME empty), test ``runner_fingers_without_hsa`` (without the init line the two differ by more than 5 %), test ``runner_folder_init``
   * - R8
     - A W/L = 0.5 proof device at L = 0.5 um is 0.25 um wide, under the 0.42 um minimum of both SKY130 5 V devices. IHP models a finger only up to 10 um.
     - medium
     - The kit description holds the finger range, L range and grid of every device, and the sizes parser refuses a line outside them with its line number.
     - tests ``sizes_refuses_finger_below_min``, ``sizes_refuses_finger_below_min_nf``, ``sizes_finger_at_limits`` and the other ``sizes_refuses_*`` cases; test ``proof_devices_legal`` (W/L = 0.5 at L = 0.5 um is skipped on both kits, W/L = 20 at L = 10 um on IHP takes 20 fingers of 10 um), and ``bin/gyre proof`` prints every device it skips with the reason
   * - R9
     - cap_cmim and rhigh come from cornerCAP.lib and cornerRES.lib, which the IHP kit description left out, so the source deck stops on an unknown subcircuit.
     - medium
     - The IHP kit description loads cornerMOShv.lib, cornerRES.lib and cornerCAP.lib with a section for every corner.
     - tests ``kit_ihp_corner_sections`` and ``kit_ihp_passives_at_corners`` (rhigh and cap_cmim held to hand values at tt_27, ss_125 and ff_m40); the whole source amplifier runs at all seven corners in ``signoff run signoff/miller_ihp.toml`` on its schematic
   * - R10
     - Scored against the bare limits at schematic level, a 55.5 degree candidate is accepted and then fails after extraction.
     - medium
     - The sizer hands over only a candidate that meets the design targets at all seven corners, and the committed sizes change only after ``signoff run`` passes on the rebuilt layout.
     - not built yet: ``gyre:search:sizer``

Second review
-------------

A second reading of the plan and the specification (the issue "Cases from a second review of the plan") found three more cases, none of them simulated when they were found. Each is answered below with what was run for it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - The tables are taken at VSB = 0, but the input pair's well is at vdd, which adds about 0.2 V to its threshold. A pair 100 mV below its true threshold reads about 100 mV above the table's, so it is classified as strong inversion and the weak branch refuses it. The case holds on the SKY130 block at tt_27: one pair instance has a threshold of 1.195 V with its well at vdd and 1.025 V with the well on its source, and its \|VGS\| of 1.084 V lies between the two, so a VSB = 0 threshold reads it 59 mV above threshold where it is 111 mV below.
     - high
     - Each device's effective VGS-VTH is found by looking its ID L/W up in the unit-transistor table of its kit and L, not from its terminal VGS. The region report (``bin/gyre regions``) and the IHP source's sizing script do so now, and classification, migration and the region proof are to do the same.
     - tests ``regions_pair_body_effect`` (the case) and ``regions_pair_lookup_against_terminal`` (the pair reads -124 mV by lookup where its terminal VGS reads 85 mV above the VSB = 0 threshold, ``bin/gyre regions sky130`` on commit 5444123); ``bin/gyre migrate`` looks every source device up the same way, and the region proof holds the migrated design to the source by lookup (tests ``region_proof_migrated``, ``region_proof_planted``)
   * - S2
     - The plan defines the Kp ratio as IHP to SKY130, while equation (2) needs SKY130 over IHP. With unit currents of 1.5 and 1.0 uA an inverted ratio gives W/L = 0.75 where 0.33 is right, and neither the characterisation proof nor the region proof notices.
     - high
     - Kp_ratio is the target kit's unit current over the source kit's, in both sections. The strong-inversion fixture tables get unequal unit currents, and W/L must come back as the source's times the gm/ID ratio.
     - characterisation half: test ``kp_ratio_direction`` (fixture tables of 1.5 and 1.0 uA give 0.667), and the ``kp_inverted`` fault, which the width proof's cross-kit points catch; transformation half: test ``transform_strong_fixture`` (W/L comes back as the source's times the gm/ID ratio of 1.4)
   * - S3
     - The lock has binding rows for the IHP amplifier, but the plan runs only the SKY130 configuration in CI, and both kits' layouts were to be written to the same path.
     - medium
     - Layouts, netlists and decks are written under a folder of their design, named after its sizes file (``build/layout/sky130/``, ``build/netlist/ihp/``), so two kits never share one. ``signoff/miller_ihp.toml`` runs whole in ``make test``, on the IHP schematic until the IHP layout exists.
     - ``signoff run signoff/miller_ihp.toml`` in ``make test``: every binding row met on the schematic at all seven corners; the rows stay open for the missing layout (``miller_ihp:spec:*``)

Third review
------------

A third reading of the plan ("Design review of the plan", third review) ran unit sweeps of the four devices and width checks, and found that the first definitions of VTH and n broke both the width proof and the weak-inversion branch. The plan now takes VTH at a constant current density and n from a fit. The rows below are those findings with what we built and ran for them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - A threshold taken from the unit and applied to every width moves with finger width on the binned SKY130 pfet (43 mV at 8 um against the 2 um unit, L = 2 um), so correct code failed the width proof at 45 of 152 points, and at +300 mV the inverted ratio happened to predict the miss.
     - high
     - VTH of every device, unit or not, is the \|VGS\| at ID L/W = 100 nA in its own sweep. The cross-kit points are taken only where the Kp ratio is at least 15 % from 1, and a point closer than that fails. The proof prints its error map over width and L.
     - ``bin/gyre proof`` (test ``width_proof``): 138 of 148 same-kit points within 10 % on commit 7ccecb5, every miss at L of 1 um or below and listed; tests ``table_threshold_synthetic``, ``proof_bar``, ``proof_ratio_spread``, ``proof_worst_both_orders``; fault ``kp_inverted``
   * - T2
     - n from the peak of gm/ID and I0 at VGS = VTH make the IHP nmos exponential give 15.2 nA at -100 mV where its table has 33.0 nA, so a W/L = 20 weak-inversion device came back at 42.6.
     - high
     - n and I0 come from a least-squares fit of ln ID over -250 to -50 mV, with VT = kT/q at the sweep temperature.
     - test ``table_fit_synthetic`` (a window whose outside is three times off must not move the fit); n of every table in "Unit-transistor characterisation"; the W/L = 20 cases ``transform_weak_fixture`` and ``transform_weak_real_*`` (within 10 % at -200, -150 and -100 mV over both polarities and L = 0.5 to 10 um); fault ``wi_source_dropped``
   * - T3
     - With the sqrt(ID) threshold VGS-VTH = 0 is not the same inversion level in the two kits, so the NMOS Kp ratio at -100 mV swung from 7.3 to 0.21 over L and an IHP device at L = 10 um could land at -3 mV on SKY130.
     - medium
     - The constant-current threshold of T1. At v = 0 every Kp ratio is exactly 1, and the NMOS ratio at -100 mV now runs from 2.0 to 3.3 over L (``bin/gyre kp ihp-sg13g2 sky130`` on commit 7ccecb5).
     - ``bin/gyre kp ihp-sg13g2 sky130``; the region proof of the migration (test ``region_proof_migrated``), in which every device keeps its region by 123 mV or more on commit 32c28ea
   * - T4
     - By the tool's own lookup the SKY130 block's pair and M6 sit closer to threshold than the model's vth says (M6 at -67 mV against -111 mV).
     - medium
     - Every region figure is quoted by the lookup of ID L/W in the unit table, and the report names each device short of 100 mV. On the SKY130 block that is M6 at -67 mV, which is kept as signed off and named in its results.
     - ``bin/gyre regions sky130`` and ``bin/gyre regions ihp-sg13g2``; tests ``regions_sky130_names_m6``, ``regions_lookup_hand``, ``table_lookup_inverse`` and the ``table_refuses_inverse_*`` cases; the region proof of the migration ("Migration of the IHP source to SKY130")
   * - T5
     - An IHP sketch with Rz = 2/gm6 gave 50 degrees of phase margin, and 61 degrees with 45 kOhm.
     - medium
     - Rz is sized at about 4 to 5/gm6 at tt_27 and held at the fast hot corner. The IHP source takes 5/gm6 (43.6 kOhm, ``size_ihp.tcl`` on commit 5444123), because its L = 10 um mirror adds a pole-zero pair near 4 MHz.
     - ``signoff run signoff/miller_ihp.toml`` on commit 5444123: 62.8 degrees at ff_125 on the schematic ("IHP source amplifier")

Probes of the built tool, and the fourth review's U5
----------------------------------------------------

The tool as built on commit 5340f1f was tried with a second IHP source amplifier, written as a sizes file as a new user would, and its tests were scored by a draw of 40 one-line mutants (the design review of the plan, "Probes of the built tool"). The fourth review added U5, which bears on the same files. Probe P3 belongs to the boundary work and is answered in the next section, with the fourth review's U1. Each test below was run on the repaired tree and, with the new cases copied in, on commit 5340f1f, where every one failed except ``sizes_ibias_at_limits``, which holds the two ends of the range that must still be accepted, and the two cases written to kill a mutant.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - P1
     - The region proof compared every migrated file with ``designs/miller_opamp/ihp.sizes``. A copy of the IHP source with M6 narrowed to 20/0.5 um sits at +0.1 mV by lookup (strong), and its migration puts M6 at -19.6 mV (weak, ``bin/gyre regions`` on commit 02ebd16). ``bin/gyre regions sky130 MIGRATED -against ihp-sg13g2`` held it against the project's source, where M6 is at -110 mV, printed "held by 20 mV" and exited 0.
     - high
     - ``gyre migrate`` writes a ``source`` line naming its source sizes file, and the proof reads the source from there or from ``-against SOURCE_SIZES``. A kit after ``-against`` is refused with a message that says what to give, and so is a migrated file whose recorded source is missing.
     - tests ``region_proof_source_pair`` (the pair fails and names M6 at +0.1 and -19.6 mV), ``region_proof_migrated``, ``region_proof_against_sizes``, ``region_proof_refuses_kit``, ``region_proof_refuses_missing_source``, ``region_proof_refuses_missing_file``, ``migrate_records_source``
   * - P2
     - Every bench fed a literal 0.5 uA. A signoff configuration pointed at the migrated design (0.5888 uA) ran it at 0.5 uA, giving Iq 5.57 instead of 6.56 uA and UGB 612 instead of 725 kHz at ss_125, and every row still read as met.
     - high
     - The benches feed ``{ibias}``, and ``bin/gyre deck`` writes each design's decks into ``build/benches/NAME/`` with the reference current of its sizes file. ``make design SIZES=path`` builds the schematic, netlist and decks of any sizes file. ``bin/gyre figures`` refuses a deck whose Ibias is not the sizes file's.
     - tests ``benches_ibias_from_design``, ``design_decks_own_ibias`` (a 0.6 uA design gets a deck of every bench at 0.6 uA, ``bin/gyre figures`` agrees with ``signoff sim`` on those decks within 0.1 %, and Iq is 1.2 times the block's), ``signoff_decks_feed_their_design``, ``figures_refuse_stale_deck``, ``deck_refusals``
   * - U5
     - A trial sign-off of another SKY130 design would have read ``build/benches/sky130/`` at the block's 0.5 uA, and ``bin/gyre schematic`` would have written its schematic over ``designs/miller_opamp/sky130/``.
     - medium
     - Netlists, decks and layouts are keyed by the design's name, which is its sizes file's name (``build/netlist/sky130.migrated/``). A design other than a kit's committed one gets its schematic under ``build/schematic/NAME/``. A sizes file elsewhere that takes the name of one under ``designs/`` is refused by ``gyre`` and by ``make``. Each signoff configuration names its design in ``[vars]``, so ``-D design=NAME`` signs off another.
     - tests ``design_names``, ``schematic_other_design_under_build``, ``signoff_decks_feed_their_design`` (every configuration as written, and the SKY130 one with ``design = sky130.migrated``)
   * - P4
     - Two mutants survived the draw: ``error`` replaced by ``return`` where ``::gyre::migrate::passive`` finds a resistor longer than the kit allows, and ``gyre regions KIT`` without ``-against`` exiting 1.
     - medium
     - One case each. Both mutants were planted by hand in a copy of the repaired tree, and each failed its case.
     - tests ``migrate_passive_out_of_range`` (1 GOhm of res_xhigh_po is refused, 100 kOhm is drawn within 0.2 %), ``regions_report_exit_status``
   * - P5
     - ``ibias 0.5`` was read as 0.5 A. A device at L = 3 um passed ``gyre sizes`` and stopped ``gyre migrate`` later with "no such table". ``gyre migrate sky130 ihp-sg13g2`` ran and wrote a file while ``signoff/pending`` called the reverse migration unbuilt.
     - medium
     - A reference current outside 10 nA to 100 uA is refused with its line number. ``gyre sizes``, ``gyre regions`` and ``gyre migrate`` name the lengths that have tables and the ``bin/gyre characterise`` command that adds one, and the migration loads every table before it runs anything. The pending row now names what is open of the reverse direction.
     - tests ``sizes_refuses_ibias_no_unit``, ``sizes_refuses_ibias_below_min``, ``sizes_refuses_ibias_above_max``, ``sizes_ibias_at_limits``, ``sizes_command_names_missing_table``, ``regions_missing_table``, ``migrate_refuses_missing_table``, ``migrate_reverse_runs``; row ``gyre:next:reverse_migration``
   * - P6
     - The migrated design at 0.5 uA, offset sample 19 at tt_27: ngspice fell back to dynamic gmin stepping, printed ``Error: 5.73158e+218, 2 out of range for ^`` in the body source of the kit's Rz, then converged by true gmin stepping, and the run counted as no value. At seeds 1 to 40 and seven corners, 660 of 1,120 offset runs of the four designs (the block, the IHP source, and the migrated design at 0.5 and 0.5888 uA) went through gmin stepping (a sweep of the offset bench by our runner on commit 5340f1f, outside CI, its script not kept), and a second overflow turned up at seed 141, ss_125, 0.5888 uA.
     - medium
     - Every bench starts ``out`` at its follower level (``.nodeset v(out)=1.65``, 1.15 V in the slew bench), the one node whose level is the same in both kits, and the operating point is solved at ``reltol=1e-4``, because a solve from the nodeset otherwise stopped up to 0.4 % off in phase margin. After the change the same sweep found no run of those 1,120, or of 4,480 more at seeds 41 to 200, that printed an error, and 91 of the 1,120 still stepped. Every figure of the SKY130 block and the IHP source moved by under 0.04 % at the seven corners (``bin/gyre figures`` at each corner, before and after).
     - test ``bench_offset_samples_converge`` (both samples, no error and no gmin stepping; it fails on the benches without the nodeset); ``signoff run signoff/miller_sky130.toml`` before and after, compared in "SKY130 Miller amplifier", section Our own runner

The fourth review's U1 and probe P3
-----------------------------------

U1 (the fourth review of the plan) and probe P3 (the design review of the plan, "Probes of the built tool") bear on the IHP source and the boundary between the two branches of the migration. Each test named below ran on commit e87ce75 in ``tclsh tests/run.tcl``. The P3 cases were also copied onto a worktree of commit 27cae3c, where ``migrate_refuses_off_aim`` failed (the migration wrote a file), ``migrate_boundary_line_minus49`` failed (no other-branch line), ``transform_off_aim`` and ``transform_other_width`` failed (no such procedures), ``migrate_boundary_line_minus51`` passed, as it must on a tool that prints no line at all, and ``transform_boundary_continuity`` failed on both trees with the same factor of 1.66.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - U1
     - The IHP source had M6 at L = 0.5 um, and L is kept across kits. Fourteen width-and-current variants of the migrated design stayed at or below 69 dB at the worst corner, so a search that keeps L could not reach the 80 dB target.
     - high
     - ``designs/miller_opamp/size_ihp.tcl`` sizes M6 at L = 1 um and -102 mV by lookup, the mirror at gm/ID 7, Cc at 1.05 times the UGB target and Rz at 5/gm6. The source meets every row and every design target on its schematic at all seven corners, with PM 60.3 degrees at ff_125 and UGB 656 kHz at ss_125 the closest. The migrated design's gain at ff_125 rose from 60.6 to 81.0 dB; its phase margin there fell to 52.8 degrees, under the 55 degree limit, which "Migration of the IHP source to SKY130" (section Table I) explains and the search of release 3 is to recover.
     - ``signoff run signoff/miller_ihp.toml`` on commit e87ce75 (every row "met on the schematic"); ``tclsh scripts/table-one.tcl`` on the same commit; tests ``ihp_sizes_from_script``, ``ihp_sizing_hand_against_simulation``, ``migrated_sizes_from_tool``, ``region_proof_migrated``
   * - P3
     - The branches jump at the boundary: an IHP nmos at L = 1 um of W/L 40 comes out at 34.0 at -1 mV and 56.4 at +1 mV. A source M6 at +0.1 mV went through the strong branch with a warning only, because the region by lookup was never held against the region that the topology aims the device at.
     - medium
     - ``gyre migrate`` refuses a device whose region by lookup is not its aimed region, naming it with its VGS-VTH and the aimed region, and writes nothing. Within 50 mV of 0 the report prints the other branch's width under the device's row. The jump itself is the method as written and stays: the continuity case is kept and listed as ``gyre:miss:transform_boundary_continuity`` (a factor of 1.66), and "Migration of the IHP source to SKY130" (section The boundary) says what it means for a device in moderate inversion.
     - tests ``migrate_refuses_off_aim`` (M6 at +0.1 mV, aimed weak, refused), ``migrate_boundary_line_minus49`` (the line at -49.0 mV), ``migrate_boundary_line_minus51`` (none at -51.0 mV), ``transform_off_aim``, ``transform_other_width``, ``transform_boundary_continuity`` (listed miss)

The fourth review's U2 to U4: the search
----------------------------------------

U2 to U4 (the fourth review of the plan) bear on the box, the count and the ranking of the evolutionary sizer of release 3 ("Evolutionary sizer"). Each test named below passed in the CI run of commit f5c0e98 ("CI budget").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - U2
     - The first box held W/L from 0.1 to 300, which left out the migrated M6 (W/L 860) and let a third of random draws ask for fingers under the kit's minimum.
     - medium
     - The box is the kit description's (``search_box``): each transistor's W from the kit's smallest legal finger to W/L = 1000, Cc 0.3 to 5 pF, Rz 5 to 500 kOhm and the reference 0.2 to 2 uA, on a log scale, the same for both starts. Widths are put on fingers near the start's finger width by the kit's legaliser, and a step past the box is clipped to its end.
     - tests ``search_box_holds_designs`` (the block and the migrated design lie inside), ``search_step_clipped``
   * - U3
     - The migrated design met every limit already, so "first generation that meets" was 0 and the ratio of the starts divided by zero. The paper counts iterations of a neural-network-assisted search.
     - medium
     - The study counts candidates simulated, the first population included, until the first that meets every limit and the first that meets every design target, and prints the paper's Table II beside them as a different measure. The ratios gate nothing.
     - the study's table in "Evolutionary sizer"; test ``search_study_counts`` holds the table to the committed logs
   * - U4
     - A child with no offset run outranked a parent with one, and 40 samples at seven corners for every feasible child would have cost about 100 core-hours a study.
     - medium
     - Ranking in tiers, and a candidate whose offset has not been estimated never outranks one whose has. During the search the offset is the simulated systematic offset plus three times the Pelgrom sigma of the pair and the mirror, held to 40 samples at one point; the 40 samples at seven corners run only for the candidate to be handed over, and a miss sends the next-ranked one through.
     - tests ``search_ranking_pairs`` (each pair in both orders, an unmeasured offset among them), ``search_gain_at_limit``, ``search_failed_deck``, ``score_offset_estimate_block`` and ``score_offset_estimate_ihp_mirror`` (the estimate against 40 samples, within 25 %)

The second probe with a held-out IHP source: Q2 to Q6 and Q8
------------------------------------------------------------

Q2 to Q6 and Q8 ("Probes of the built tool, second round" of the design review) came from carrying an IHP source that the project had never seen through ``gyre`` as a new user would, and from a draw of 40 one-line mutants (seed 27183). Each case of Q2 to Q5 and Q8 failed on commit 7da8b72, run with the new cases copied in, and passed in the CI run of commit d67d019 (``bash .ci/run`` on a fresh clone, two cores). Each case of Q6 fails with its mutant applied to the repaired tree.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test
   * - Q2
     - ``gyre search ... -j abc`` ran with every queued ngspice job at once: the runner compared the job limit as a string.
     - medium
     - Every ``-j`` (figures, tables, proof, datasheet, search) takes a whole number of at least 1 and names the option when it refuses; the runner refuses a limit that is not a whole number.
     - ``jobs_refused``
   * - Q3
     - ``gyre regions sky130 A.sizes -against A.sizes`` passed an empty proof, exit 0.
     - medium
     - The proof refuses a source sized for the design's own kit, before anything runs.
     - ``region_proof_refuses_own_kit``
   * - Q4
     - ``-seed 010`` seeded the generator with 8 and ``-seed 08`` was refused; a report with M6 strong where weak is aimed exited 0.
     - medium
     - Seeds, counts and job limits are read as decimal. A device outside its aimed region is named with its VGS-VTH by lookup on an ``off the aimed region`` line and the report exits 1; a margin short of 100 mV in the aimed region stays a warning.
     - ``search_seed_decimal``, ``regions_off_aim_exit``
   * - Q5
     - ``gyre migrate`` on a sizes file of the user's own stopped until ``make design`` had built its netlist, which the README did not say.
     - medium
     - The migration (and the region proof, for its source) builds a missing or stale schematic and netlist as ``make design`` does. Without ``-out``, a file other than the project's source is written beside itself, named for the target kit. The README's example starts from a file outside designs/.
     - ``migrate_bare_file`` (also that the project's root gains no folder)
   * - Q6
     - 11 of 40 mutants survived, five in the search's outputs that no test ran.
     - high
     - A case for each survivor: the reported first counts against the log, Cc and Rz at both ends of the box, the step's sense and spread, the short log column by column, a log without ``iq_ua``, an instance named ``1M``, a silent ngspice that exits 2, the datasheet table's columns, and the search's refusals at a population of one for one generation.
     - ``search_first_counts``, ``search_passives_follow_individual``, ``search_step_lognormal``, ``search_brief``, ``search_short_form_out``, ``sizes_refuses_instance_digit``, ``runner_silent_exit``, ``datasheet_table_columns``, ``migrate_bare_file``, ``search_refusals``
   * - Q8
     - ``-stop targets -out`` stopped at the first candidate that met the targets by the estimate; its samples failed (9.01 mV at ss_125), nothing was written, exit 0.
     - medium
     - With ``-out``, the stop rule counts only a candidate that passed its 40 samples at every corner; the run goes on past a failed hand-over, logs each sampled offset beside its estimate, and exits 1 when nothing was written.
     - ``search_hand_over_goes_on``, ``search_hand_over_none``, ``search_short_form_out``

Matched groups and one bias unit: Q1, V2 and V3
-----------------------------------------------

Q1 ("Probes of the built tool, second round") and V2 and V3 (the fifth review) bear on sizes files that can't be laid out and on a search that handed over too little phase margin. The tests named below passed in the CI run of commit 0587410 (``bash .ci/run`` on a fresh clone, two cores); the study's runs are those of "Evolutionary sizer", section The study.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q1
     - The searched design had a pair of 17 fingers a side, a mirror of 9 and a bias family of three unit widths (0.73, 0.805 and 0.47 um at L = 4 um), which no common-centroid placement takes.
     - high
     - The topology declares the pair, the mirror and the bias family. ``gyre sizes`` (and every command that reads a sizes file) refuses a file that breaks a group rule, naming the file, the line of the instance and the rule. ``gyre migrate`` and ``gyre search`` legalise every group, and the search moves one W for each pair, the family's unit width and the copy counts of MT and M7.
     - tests ``sizes_refuses_pair_odd_fingers``, ``sizes_refuses_pair_unequal_w``, ``sizes_refuses_bias_two_units``, ``sizes_groups_legal`` (the same files made legal, and every sizes file under designs/), ``groups_unequal_both_orders``, ``groups_legalise``, ``search_variables_from_groups``, ``search_count_clipped``, ``search_children_keep_groups`` (1,000 children of seed 4242, no ngspice); the layouts of the generator issue
   * - V2
     - The IHP source had a one-finger mirror and one 35.52 um Cc square, which the kit's Magic cap_cmim generator cuts to 30 um.
     - high
     - cap_cmim w_max and l_max are 30 um in the kit description. ``size_ihp.tcl`` puts the mirror on two fingers a side and Cc in two 25.1 um squares, and the source was migrated again (``make migrate``).
     - tests ``ihp_sizes_from_script``, ``ihp_cc_squares_within_generator``, ``migrated_sizes_from_tool``, ``region_proof_migrated``; the IHP source's seven corners by ``signoff run signoff/miller_ihp.toml`` ("IHP source amplifier")
   * - V3
     - The search handed over at 60 degrees on the schematic, and extraction took 2.5 degrees off the hand-sized block, so candidate 631 would keep about 58 degrees after it.
     - medium
     - The design targets live in ``designs/miller_opamp/targets.tcl``, with phase margin at 63.5 degrees on the schematic, and the study was run again on them. Sign-off of the handed-over design after extraction is the next issue's.
     - test ``search_targets_from_design`` (63.5 meets the target, 63.4 does not); the study's migrated run at seed 1

The block: V1 and V3
--------------------

V1 and V3 of the fifth review bear on the block's sign-off. The searched design became the block in commit 4904bdb, and both sign-offs below ran on that commit ("SKY130 Miller amplifier").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The block and the hand design shared one sign-off folder, which each run empties first, so every reader of the report read whichever design ran last.
     - high
     - ``name = "miller_sky130-$design"`` in the configuration, so each design has its own folder; the datasheet and the tests name the design whose report they read; ``make test`` signs off the block and then the hand design (``-D design=sky130``).
     - test ``signoff_two_designs_two_reports`` (two reports, each passed, each op deck fed its own design's reference current, 0.465336 and 0.5 uA)
   * - V3
     - The first search handed over at 60 degrees on the schematic, about 58 after extraction, under the 60.5 degrees that the block's 10 % bar asks.
     - medium
     - The search holds the schematic to 63.5 degrees ("Matched groups and one bias unit" above), and the handed-over candidate is signed off after extraction before it becomes the block.
     - ``signoff run signoff/miller_sky130.toml`` on commit 4904bdb: 61.22 degrees at ff_125 after extraction, SIGNOFF PASS, so no next-ranked candidate was needed

The tail at the crossings: Q7
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Q7
     - On the first searched design (candidate 631, schematic) the tail had 0.215 V of VDS against a VDSAT of 0.307 V at ss, -40 C and 3.0 V with the common mode at 1.65 V, out of saturation, while the four rows still passed.
     - medium
     - ``make crossings`` reports the tail's VDS and VDS minus VDSAT at every crossing and both common modes, and counts a tail out of saturation as a miss. The block of the second study (candidate 636, wider bias units at a lower current) keeps its tail in saturation everywhere.
     - ``tclsh scripts/crossings.tcl`` on commit cdf2c98 ("Crossings and mismatch"): the least spare is +0.054 V (sf, -40 C, 3.0 V, 1.65 V common mode), +0.084 V at the crossing of the finding


The views: V4
-------------

V4 (the fifth review) bears on the behavioural model's slew. The figures below are from ``tclsh scripts/model.tcl compare`` on the working tree after commit cc47785, on the block's report of ``signoff run signoff/miller_sky130.toml --only lvs,pex,spec`` on the same tree ("Views", section The model against the block).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V4
     - Slew parameters taken from the hand formula read 13 to 15 % high, so a right model could fail a 10 % bar, and on the hand design the falling edge exchanged for the rising one read within 10 %.
     - medium
     - The model's slew parameters are the slew bench's own tt_27 figures of the block, written by the generator from the sign-off report. The formulas stay as the bench's hand check ("Views", section Hand check of the slew bench): on the block after extraction they read 33 % high on the falling edge (0.9168 uA over 2.092 pF) and 18 % high on the rising edge (2.350 uA over 7.092 pF).
     - test ``planted_model_slew_exchanged``: the exchanged model misses by +17.4 % rising and -14.8 % falling against the 10 % bar; the committed model passes within 0.01 % on each edge (test ``model_comparison_passes``)

The IHP layout and the IHP rules: V2 and V5
-------------------------------------------

V2 and V5 (the fifth review) bear on the IHP source's layout and on our own scripts for two of the kit's rules. The tests named below ran in ``tclsh tests/run.tcl`` on the working tree after commit b78b8eb, where the IHP layout was drawn and signed off ("IHP source amplifier", section Layout).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V2
     - The IHP source had its mirror on one finger each and Cc as one 35.52 um square, which Magic's cap_cmim cuts to 30 um.
     - high
     - The source was sized again with a two-finger mirror and Cc in two squares of 25.1 um ("Matched groups and one bias unit" above). The kit description's cap_cmim minimum is now the generator's 2.00 um, where it was 1.14.
     - the IHP layout's LVS in ``signoff run signoff/miller_ihp.toml`` (both squares and both mirror fingers drawn and matched); test ``layout_ihp_cap_limits`` (the kit description's limits against the generator's, and a side of 1.995 um refused)
   * - V5
     - The plan first gave Metal1 0.22 um with no run condition and no 0.6 um rule. Lines 0.5 um wide and 0.21 um apart over a 0.8 um run pass the kit's deck but would fail such a script, and lines 12 um wide and 0.4 um apart over 12 um would pass it but fail M1.f.
     - medium
     - ``layout/checks/metal_space.py`` reads the space, width and run of M1.e, M1.f, Mn.e (Metal2 to Metal5), Mn.f and TM2.bR from the kit's rule values and measures them as the kit's deck does, with one exception. The deck on this machine misses every pair of two wide lines, the 12 um pair among them, so the script also checks the wide parts against each other, and those cases are listed misses of the deck's reading.
     - tests ``ihp_rules_v5_short_run`` (both readings pass), ``ihp_rules_v5_wide_pair`` (our script misses M1.f at 0.400 um, the deck flags nothing; listed), the ``ihp_rules_m1e_*``, ``m1f_*``, ``mne_*``, ``mnf_*`` and ``tm2br_*`` cases 5 nm inside and past each space, width and run, and ``ihp_rules_layout`` (``make ihp-rules`` on the IHP layout)
