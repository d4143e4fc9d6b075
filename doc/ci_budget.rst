CI budget
=========

CI must end within 60 minutes on a two-core machine. Every issue times ``make test`` with ``taskset -c 0,1`` on a fresh clone with an empty HOME, and corrects this table.

The two-core column is one run of ``bash .ci/run`` under ``taskset -c 0,1`` on a fresh clone of commit f5c0e98, with HOME empty: 13 min 25 s in all, ending ``SIGNOFF PASS`` for the SKY130 block with its three faults caught, ``SIGNOFF OPEN`` for the IHP source (no layout yet), every CACE datasheet passing but its one listed row, and "216 passed, 0 failed" with one listed miss. The sign-off rows are the times that ``signoff run`` printed, the datasheet rows the first and last time stamps of CACE's log of each run, and the test rows sums of the times that the test runner printed a case. The build row is ``make clean`` and ``make all`` in that clone under the same taskset, with HOME set to an empty folder as ``.ci/run`` sets it (Magic stops with a segmentation fault when HOME is not set at all). The eight-core column is one ``make test`` on the full machine, on the tree of commit b223ceb (40 s in all, 84 cases), before the IHP source, the migration, the datasheets and the search existed. Nothing in the run waits on a clock, so the figures scale with the number of decks.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 8 cores
   * - install (Debian packages already present) and CACE 2.13.0 into ``build/venv`` from PyPI
     - 15 s
     - under 1 s (no CACE)
   * - schematics, netlists and the eight bench decks of the block, the IHP source, the migrated and the searched designs, the SKY130 layout, figures and regions at tt_27 (``make all``)
     - 6.1 s
     - 1.9 s (SKY130 only, commit d465f06)
   * - signoff: DRC (Magic and KLayout), LVS, extraction
     - 10 s
     - 8 s
   * - signoff: five benches at seven corners and 280 offset samples on the RC-extracted netlist
     - 54 s
     - 22 s
   * - signoff: the faults kp_inverted, gmid_swapped and wi_source_dropped (each a test in a copy, clean and planted)
     - 11 s
     - 11 s (kp_inverted only)
   * - signoff of the IHP source on its schematic: five benches at seven corners and 280 offset samples
     - 28 s
     - not run
   * - CACE datasheet of the block on its schematic: eight benches at nine sets, 360 offset samples
     - 2 min 30 s
     - not run
   * - CACE datasheet of the IHP source on its schematic
     - 36 s
     - not run
   * - CACE datasheet of the migrated design on its schematic
     - 2 min 41 s
     - not run
   * - CACE datasheet of the block on the netlist CACE extracts, without slew and swing, with the area
     - 4 min 40 s
     - not run
   * - Tcl tests without the sixty below (157 cases, with their own ngspice and ``signoff sim`` runs)
     - 9.0 s
     - 3.8 s (82 cases)
   * - cases that build a design of their own with ``make design`` or run the migration (fifteen cases)
     - 10.1 s
     - not run
   * - the IHP sizing script's hand figures, the migration against its committed output, the region proof, fresh sweeps of the 20 unit tables and the width proof (tests ``ihp_sizing_hand_against_simulation``, ``migrated_sizes_from_tool``, ``region_proof_migrated``, ``tables_match_committed``, ``width_proof``)
     - 5.4 s
     - 2.1 s (the last two only)
   * - the datasheet cases, two of them running CACE on one corner, and the offset script (17 cases)
     - 6.4 s
     - not run
   * - the scoring of the search against ``gyre figures`` and 40 samples (11 cases)
     - 6.8 s
     - not run
   * - the search (12 cases), among them its CI short form: both starts, four children a generation for two generations at tt_27 and ff_125, each run twice
     - 11.7 s (the short form 10.8 s)
     - not run
   * - total
     - 13 min 25 s
     - 40 s

The plan's table allowed about 21 minutes on two cores once the sizer, the layout faults and CACE are in; the layout faults are not built yet. The CACE datasheets take 10 min 35 s, four fifths of the run, and the datasheet on CACE's extracted netlist is the largest single step, because that netlist is about 15,000 lines of R and C. The search's short form costs about 11 s, since a candidate at two corners is two ngspice sessions of well under a second. A sweep of one unit device takes about 0.1 s, so the tables and the proof are small beside it.

Release 4
---------

Release 4 made the searched design the block, added the hand-sized design's sign-off and datasheet beside it, and drew every layout with the new generator. One run of ``bash .ci/run`` under ``taskset -c 6,7`` on a fresh clone of commit 733b25f, with HOME empty, took 27 min 12 s and ended "253 passed, 0 failed" with ``SIGNOFF PASS`` for both SKY130 designs. The earlier runs of the same day on two cores took 15 min 0 s (commit d67d019), 15 min 21 s (0587410) and 19 min 5 s (aaf8b30, the layout generator and its four layout cases).

.. list-table::
   :header-rows: 1

   * - step (commit 733b25f, 2 cores)
     - time
   * - signoff of the block: DRC, LVS and extraction; five benches at seven corners and 280 offset samples; four faults
     - 13 s; 107 s; 19 s
   * - signoff of the IHP source on its schematic
     - 33 s
   * - signoff of the hand-sized design, as for the block
     - 10 s; 62 s; 16 s
   * - CACE datasheets on the schematic: block, hand-sized design, IHP source, migrated design (first time stamps of each run)
     - 3 min 0 s, 3 min 25 s, 55 s, 3 min 6 s
   * - CACE datasheet of the block on the netlist CACE extracts (from its first time stamp to the end of the datasheets)
     - about 10 min
   * - the Tcl tests (sum of the times the runner printed a case), the four layout cases among them at 21.6 s
     - 1 min 48 s

The block's extracted datasheet is now the largest step, because its layout is twice the hand design's and CACE's R-C netlist grows with it. The next commit (cdf2c98) adds eight mismatch stretch rows to the block's configuration, 160 more ngspice runs in each SKY130 sign-off, and the layout check's cases; the closing run of each issue is timed again here. The hand design's datasheet stays in CI while the whole run stays under 40 minutes on two cores.


Views and the IHP layout
------------------------

The views of the block (symbol, LEF, the Verilog-A model and its comparison, the datasheet document) and the IHP layout with its sign-off, its CACE datasheet after extraction and our two IHP rule scripts came next. One run of ``bash .ci/run`` under ``taskset -c 4,5`` on a fresh clone of commit 1397719, with HOME empty, took 35 min 59 s and ended "382 passed, 0 failed" with eleven listed misses and ``SIGNOFF PASS`` for the SKY130 block, the hand-sized design and the IHP source. Another CI run and some test runs shared the machine's other cores meanwhile, so the figures below are a little high. The run of commit b78b8eb (views only, cores 6 and 7) took 32 min 9 s.

.. list-table::
   :header-rows: 1

   * - step (commit 1397719, 2 cores)
     - time
   * - signoff of the block: DRC, LVS and extraction; seven benches at seven corners with 280 offset and 160 other mismatch samples; five faults
     - 14 s; 360 s; 17 s
   * - signoff of the IHP source: DRC on the kit's KLayout deck, LVS and extraction; seven benches at seven corners and 280 offset samples
     - 11 s; 135 s
   * - signoff of the hand-sized design, as for the block
     - 9 s; 129 s; 21 s
   * - CACE datasheets on the schematic: block, hand-sized design, IHP source, migrated design (first time stamps of each run)
     - 2 min 55 s, 2 min 54 s, 51 s, 2 min 45 s
   * - CACE datasheet of the block on the netlist CACE extracts
     - 9 min 40 s
   * - CACE datasheet of the IHP source on the netlist CACE extracts, and the Tcl tests
     - 5 min 22 s
   * - the Tcl tests (sum of the times the runner printed a case): the model's comparison and its three planted cases 54 s, the layout cases 39 s, the IHP rule cases with the kit's deck 20 s
     - 3 min 36 s

The block's spec took 107 s in the run of commit 733b25f, before the eight mismatch stretch rows (commit cdf2c98) and the slew and swing rows were added, and 360 s here. The hand design's datasheet stays in CI while the whole run stays under 40 minutes on two cores.
