CI budget
=========

CI must end within 60 minutes on a two-core machine. Every issue times ``make test`` with ``taskset -c 0,1`` on a fresh clone with an empty HOME, and corrects this table.

The two-core column is one run of ``bash .ci/run`` under ``taskset -c 0,1`` on a fresh clone of commit ef65979, with HOME empty: 2 min 12 s in all, ending ``SIGNOFF PASS`` for the SKY130 block with its three faults caught, ``SIGNOFF OPEN`` for the IHP source (no layout yet) and "134 passed, 0 failed". The sign-off rows are the times that ``signoff run`` printed, and the test rows are sums of the times that the test runner printed a case. Sign-off's own rows add up to a little more than its share of the total, so some of its items overlap. The eight-core column is one ``make test`` on the full machine, on the tree of commit b223ceb (40 s in all, 84 cases), before the IHP source and the migration existed. Nothing in the run waits on a clock, so the figures scale with the number of decks.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 8 cores
   * - install (Debian packages already present)
     - under 1 s
     - under 1 s
   * - schematics and netlists of both kits and of the migrated design, the SKY130 layout, figures and regions at tt_27 (``make all`` under ``taskset -c 0,1`` in a fresh clone of commit ef65979)
     - 5.8 s
     - 1.9 s (SKY130 only, commit d465f06)
   * - signoff: DRC (Magic and KLayout), LVS, extraction
     - 8 s
     - 8 s
   * - signoff: five benches at seven corners and 280 offset samples on the RC-extracted netlist
     - 69 s
     - 22 s
   * - signoff: the faults kp_inverted, gmid_swapped and wi_source_dropped (each a test in a copy, clean and planted)
     - 12 s
     - 11 s (kp_inverted only)
   * - signoff of the IHP source on its schematic: five benches at seven corners and 280 offset samples
     - 31 s
     - not run
   * - Tcl tests without the five below (129 cases on two cores, with their own ngspice and ``signoff sim`` runs)
     - 6.2 s
     - 3.8 s (82 cases)
   * - the IHP sizing script's hand figures against simulation, with 40 offset samples (test ``ihp_sizing_hand_against_simulation``)
     - 1.9 s
     - not run
   * - the migration against its committed output and the region proof (tests ``migrated_sizes_from_tool``, ``region_proof_migrated``)
     - 0.9 s
     - not run
   * - fresh sweeps of the 20 unit tables against the committed ones (test ``tables_match_committed``)
     - 1.2 s
     - 0.6 s
   * - width proof, 74 devices (test ``width_proof``)
     - 3.3 s
     - 1.5 s
   * - total
     - 2 min 12 s
     - 40 s

The plan's table allowed about 21 minutes on two cores once the sizer, the layout faults and CACE are in. Those parts are not built yet, so their rows are left out here. The offset row still dominates sign-off, with about three quarters of the spec time. A sweep of one unit device takes about 0.1 s, so the tables and the proof are small beside it.
