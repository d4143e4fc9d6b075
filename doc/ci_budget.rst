CI budget
=========

CI must end within 60 minutes on a two-core machine. Every issue times ``make test`` with ``taskset -c 0,1`` on a fresh clone with an empty HOME, and corrects this table.

The two-core column is one run of ``bash .ci/run`` under ``taskset -c 0,1`` on a fresh clone of commit d465f06, with HOME empty: 1 min 34 s in all, ending ``SIGNOFF PASS`` and "85 passed, 0 failed". The sign-off rows are the times that ``signoff run`` printed, and the test rows are sums of the times that the test runner printed a case. The eight-core column is one ``make test`` on the full machine, on the tree of commit b223ceb (40 s in all, 84 cases). Nothing in the run waits on a clock, so the figures scale with the number of decks.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 8 cores
   * - install (Debian packages already present)
     - under 1 s
     - under 1 s
   * - schematic, netlists and layout from source, figures and regions at tt_27 (``make all`` in a fresh clone of commit d465f06)
     - 2.0 s
     - 1.9 s
   * - signoff: DRC (Magic and KLayout), LVS, extraction
     - 9 s
     - 8 s
   * - signoff: five benches at seven corners and 280 offset samples on the RC-extracted netlist
     - 71 s
     - 22 s
   * - signoff: the kp_inverted fault (the width proof in a copy, clean and planted)
     - 12 s
     - 11 s
   * - Tcl tests without the two below (83 cases on two cores, with their own ngspice and ``signoff sim`` runs)
     - 4.5 s
     - 3.8 s
   * - fresh sweeps of the 20 unit tables against the committed ones (test ``tables_match_committed``)
     - 1.1 s
     - 0.6 s
   * - width proof, 74 devices (test ``width_proof``)
     - 3.2 s
     - 1.5 s
   * - total
     - 1 min 34 s
     - 40 s

The plan's table allowed about 21 minutes on two cores once the sizer, the other faults and CACE are in. Those parts are not built yet, so their rows are left out here. The offset row still dominates sign-off, with about three quarters of the spec time. A sweep of one unit device takes about 0.1 s, so the tables and the proof are small beside it.
