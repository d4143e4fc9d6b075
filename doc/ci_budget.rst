CI budget
=========

CI must end within 60 minutes on a two-core machine. Every issue times ``make test`` with ``taskset -c 0,1`` on a fresh clone with an empty HOME, and corrects this table.

The two-core times were taken on commit 01012d0 (``bash .ci/run`` under ``taskset -c 0,1``, whole run 1 min 46 s) and, for the build and the tests alone, on the commit that added this file. The eight-core column is one ``make test`` on that commit (32 s in all). A last two-core run of ``.ci/run`` on a fresh clone of commit 86d5fc0, with 45 test cases, took 1 min 50 s, of which sign-off's spec check took 101 s. Nothing in the run waits on a clock, so the figures scale with the number of decks.

.. list-table::
   :header-rows: 1

   * - step
     - 2 cores
     - 8 cores
   * - install (Debian packages already present)
     - under 1 s
     - under 1 s
   * - schematic, netlists and layout from source, figures and regions at tt_27
     - 2 s
     - 3 s
   * - signoff: DRC (Magic and KLayout), LVS, extraction
     - 10 s
     - 9 s
   * - signoff: five benches at seven corners and 280 offset samples on the RC-extracted netlist
     - 99 s
     - 26 s
   * - Tcl tests (38 cases then, 45 now, with their own ngspice and ``signoff sim`` runs)
     - 4 s
     - 3 s
   * - total
     - 1 min 46 s
     - 32 s

The plan's table allowed about 21 minutes on two cores once characterisation, the sizer, the faults and CACE are in. Those parts are not built yet, so their rows are left out here. The offset row dominates sign-off: its 280 runs take about three quarters of the spec time.
