CI budget
=========

CI must end within 60 minutes on a two-core machine. Every issue times ``make test`` with ``taskset -c 0,1`` on a fresh clone with an empty HOME, and corrects this table.

The two-core column is one run of ``bash .ci/run`` under ``taskset -c 0,1`` on a fresh clone of commit 1a05e6a, with HOME empty: 2 min 16 s in all, ending ``SIGNOFF PASS`` for the SKY130 block with its three faults caught, ``SIGNOFF OPEN`` for the IHP source (no layout yet) and "163 passed, 0 failed" with one listed miss. The sign-off rows are the times that ``signoff run`` printed, and the test rows are sums of the times that the test runner printed a case. The build row is ``make clean`` and ``make all`` in that clone under the same taskset, with HOME set to an empty folder as ``.ci/run`` sets it (Magic stops with a segmentation fault when HOME is not set at all). Sign-off's own rows add up to a little more than its share of the total, so some of its items overlap. The eight-core column is one ``make test`` on the full machine, on the tree of commit b223ceb (40 s in all, 84 cases), before the IHP source and the migration existed. Nothing in the run waits on a clock, so the figures scale with the number of decks.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 8 cores
   * - install (Debian packages already present)
     - under 1 s
     - under 1 s
   * - schematics, netlists and the six bench decks of the block, the IHP source and the migrated design, the SKY130 layout, figures and regions at tt_27 (``make all``)
     - 6.4 s
     - 1.9 s (SKY130 only, commit d465f06)
   * - signoff: DRC (Magic and KLayout), LVS, extraction
     - 8 s
     - 8 s
   * - signoff: five benches at seven corners and 280 offset samples on the RC-extracted netlist
     - 58 s
     - 22 s
   * - signoff: the faults kp_inverted, gmid_swapped and wi_source_dropped (each a test in a copy, clean and planted)
     - 10 s
     - 11 s (kp_inverted only)
   * - signoff of the IHP source on its schematic: five benches at seven corners and 280 offset samples
     - 32 s
     - not run
   * - Tcl tests without the twenty below (144 cases, with their own ngspice and ``signoff sim`` runs)
     - 7.7 s
     - 3.8 s (82 cases)
   * - cases that build a design of their own with ``make design`` or run the migration (fifteen cases, among them ``design_decks_own_ibias`` with its ``signoff sim``, ``region_proof_source_pair``, ``bench_offset_samples_converge``, ``migrate_refuses_off_aim`` and the two ``migrate_boundary_line_*`` cases)
     - 12.7 s
     - not run
   * - the IHP sizing script's hand figures, the migration against its committed output, the region proof, fresh sweeps of the 20 unit tables and the width proof (tests ``ihp_sizing_hand_against_simulation``, ``migrated_sizes_from_tool``, ``region_proof_migrated``, ``tables_match_committed``, ``width_proof``)
     - 8.5 s
     - 2.1 s (the last two only)
   * - total
     - 2 min 16 s
     - 40 s

The plan's table allowed about 21 minutes on two cores once the sizer, the layout faults and CACE are in. Those parts are not built yet, so their rows are left out here. The offset row still dominates sign-off, with about three quarters of the spec time. A sweep of one unit device takes about 0.1 s, so the tables and the proof are small beside it.
