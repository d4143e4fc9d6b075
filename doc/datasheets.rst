CACE datasheets
===============

Each amplifier has a CACE datasheet, as the client's flow expects: ``cace/miller_sky130.yaml`` for the signed-off SKY130 block, ``cace/miller_ihp.yaml`` for the IHP source and ``cace/miller_sky130_migrated.yaml`` for the migrated design. ``make datasheets`` runs all three on their schematics, and the block and the IHP source also on the netlist that CACE extracts from the layout that ``make`` builds (``-source rcx``, the datasheets listed in the Makefile's ``RCX``). ``make test`` runs them whole, so a row that fails fails CI unless ``signoff/pending`` lists it. CACE 2.13.0 comes from PyPI into ``build/venv/`` (``make cace``).

How they are made
-----------------

The datasheets and their templates are typed out by ``tclsh cace/generate.tcl`` (``make templates``) and committed beside it, so a bench is written once. Each template is the bench of the same name under ``benches/`` with CACE's placeholders for the reference current and the load, a setup block that loads the corner and the amplifier's netlist, and its figures written to CACE's data file in SI units. The limits come from the locked limits of each kit (``signoff/miller_sky130.limits.toml``, ``signoff/miller_ihp.limits.toml``) and the reference current from the design's sizes file. ``tclsh cace/generate.tcl -sizes PATH`` writes a datasheet for any other sizes file, named after its design and held to its kit's limits.

``bin/gyre datasheet DATASHEET`` copies the design's schematic and the amplifier symbol side by side where CACE wants them, writes the kit's corner library and init file under ``build/cace/PDK/``, runs CACE, and then judges what CACE printed by our own rules (below). It writes every figure of every run, with its corner, temperature and sample, to ``build/cace/NAME/SOURCE.tsv``. With ``-doc doc/datasheets`` it also copies CACE's markdown datasheet and its plots there.

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - supply
     - 3.3 V
   * - load
     - 5 pF
   * - reference current
     - the design's own (0.5 uA for the block and the IHP source, 0.5888 uA for the migrated design)
   * - MOS corner
     - tt, ss and ff, with the passives paired as signoff pairs them: nominal at tt, high R and C at ss, low R and C at ff
   * - temperature
     - -40, 27 and 125 C, crossed with the corner: nine sets, which include signoff's seven
   * - offset samples
     - 40 at each set, seeds 1 to 40

The rows are the five of the specification with its limits, the three stretch rows, and the rows an op-amp datasheet carries beside them, measured with no limit. The benches and their hand checks are described in "SKY130 Miller amplifier", section Rows outside sign-off.

.. list-table::
   :header-rows: 1

   * - bench
     - results
     - limit
   * - op
     - Iq
     - at most 8 uA
   * - ac
     - DC gain, UGB, phase margin; gain margin and the phase crossing
     - at least 60 dB, 500 kHz and 55 degrees; none
   * - offset
     - the 40 samples, and abs(mean) plus 3 sigma of them
     - the latter within 12 mV
   * - psrr
     - PSRR at 1 kHz (stretch)
     - at least 50 dB
   * - noise
     - noise at 1 kHz (stretch) and at 10 kHz
     - none
   * - slew
     - slew rate rising and falling, 1 V step, 20 to 80 %
     - none
   * - cmrr
     - CMRR at 1 kHz and at 10 mHz
     - none
   * - swing
     - output swing, the range over which the open-loop gain stays within 6 dB of its value at mid-supply
     - none
   * - area (extracted runs only)
     - bounding box of the layout (stretch), by CACE's magic_area
     - none

The offset samples run with CACE's ``iterations`` condition as the seed (``.option seed=CACE[floor(CACE{iterations})]``), collated over the 40 runs of each set, and the user script ``cace/scripts/offset.py`` reduces them to abs(mean) plus 3 sigma. The script refuses a set with a sample missing, a sample that is not a finite number, or seeds other than 1 to 40.

The verdict
-----------

CACE runs with ``--nofail``, so that it always writes its markdown datasheet, and ``bin/gyre datasheet`` decides. Every result of the datasheet's spec must have a row in CACE's summary. A row passes on "Pass". A "Fail" passes only where ``signoff/pending`` lists it as ``gyre:miss:cace_NAME_SOURCE_RESULT``, and a listed row that passes fails, so that the row is dropped. Anything else ("Error", "Skip" on a parameter that ran, or no row) fails. Every data file must hold exactly as many numbers as the template writes, and CACE's netlist of the amplifier must keep the symbol's port order. Parameters left out of a source are named and must read "Skip": area on the schematic, and slew and swing on the extracted netlist, where one slew transient takes 110 s of a core on CACE's R-C netlist of about 15,000 lines (the tt_27 slew deck of a CACE run, rerun by ngspice on one core outside CI).

CACE behaviours we work round
-----------------------------

We patch nothing in the installed package. Each of these is handled in our own files.

- CACE's corner names alone don't pair the passives with the process. The kit's combined library at ss keeps nominal R and C. Our corner library (``build/cace/PDK/corners.lib``, written from the kit descriptions by the same code as our runner's decks) holds one section a MOS corner with its paired passives, and a ``_mm`` twin with mismatch for the offset samples. On SKY130 it also includes the kit's corner and rescap files that signoff includes, which define the fixed-width resistor (``sky130_fd_pr__res_xhigh_po_0p35``) that Magic extracts from our layout.
- CACE names a run folder by the second, so two runs that start in the same second share one. Each source of each datasheet runs in a folder of its own (``--run-path``), emptied first.
- ``CACE{random}`` follows the clock, so the seeds come from the iteration number. A ``step: linear`` condition gives floats ("4.0"), hence ``floor()``.
- CACE scales a limit by the prefix of its unit (500 kHz becomes 500000) and compares it with the raw result, so the templates write SI values. Its CSV summary keeps three decimals, which is 0.000 for a current in A, so ``bin/gyre datasheet`` reads the data files themselves.
- A histogram's axis takes the unit of its variable but the data are not scaled, so the offset script also returns the samples in mV for the histogram.
- A measure that fails leaves a short data file, and CACE then reads the next column into the missing one's place. CACE does report an error for the parameter, and our count of the values stops the run too (test ``datasheet_template_no_value``).
- The "typical" column is the median over every run, not the value at tt_27.
- CACE does not check the port order of the schematic netlist it writes against the symbol, which ``scripts/xschem-netlist`` does for our own netlists.
- CACE writes its markdown datasheet only when every row passes, unless ``--nofail`` is given.
- On IHP, CACE's extracted netlist has a node that carries only capacitors, which ngspice can't solve (below).

The extracted netlist of an IHP layout
--------------------------------------

Magic's IHP extraction rules give the poly of a rhigh bar capacitance, to the substrate and to the wires above it, but write the resistor as a device between its two heads. The bar itself is left as a node with only capacitors on it, and ngspice stops on every operating point with a singular matrix. On the IHP source that node is ``a_34722_3484#``, the lower corner of Rz's bar at (173.61, 17.42) um, with 1.97 fF to vss and 0.17 fF in all to n1, nz and out. The bar's bulk terminal is on vss in CACE's netlist as in signoff's (``X42 ... vss rhigh``), so the layout is right. SKY130's rules give a resistor body no capacitance, and the block's netlist has no such node.

For every ``-source rcx`` run, ``bin/gyre datasheet`` first runs CACE's own extraction (``regenerate_netlists`` of the installed package, the same Magic commands as in its run), then gives each node of the netlist that carries only capacitors 1e15 ohm to the datasheet's ground pin (``Rfloat0``, ``Rfloat1`` and so on, just before ``.ends``), and prints the nodes it mended. CACE's run then finds its netlist newer than the layout and simulates it as it stands. No DC current can flow into such a node, so the operating point is the one extracted, and every capacitor stays as Magic wrote it. Signoff does the same in its own extraction of the IHP source (``Rfloat0 net_173_61_17_42 0 1e15``). The bar's capacitance to its bulk is already in the rhigh model (1.36 fF for Rz at tt, by an ac run of the model alone with both ends driven), and the 1.97 fF hold the mended node close to vss at every bench frequency, so that capacitance is not counted twice.

The mend fails the run, and never mends in part, where the netlist holds a line that we don't read (any element but X, R and C, or a second ``.subckt``), where the datasheet has no single ground pin, and where CACE writes its netlist again during its run (test ``datasheet_mend_lost_must_fail``).

Note that the IHP MOS models read every instance as drawn in a schematic unless it is given ``pre_layout=0``, and then add their own estimate of the fringe and overlap capacitance of the layout. CACE's netlist does not give it, so that capacitance would be counted twice after extraction. The kit description names the parameters that each model takes in an extracted netlist (``extracted {pre_layout 0}`` on sg13_hv_nmos and sg13_hv_pmos), and ``bin/gyre datasheet`` adds them, after the mend, to every call of such a model that does not give them already (test ``datasheet_extracted_parameters``). Signoff gives the same parameter on every MOS of its own IHP netlist. Without it, the tt_27 ac deck of CACE's run reads a UGB of 914.7 kHz and a phase margin of 70.3 degrees, against 972.4 kHz and 72.7 degrees with it. SKY130's models need no such parameter, and the block's netlist is left as CACE writes it.

Results
-------

``make datasheets DOC=doc/datasheets`` on commit 8feea25 wrote the markdown datasheets under ``doc/datasheets/`` (``miller_sky130_schematic.md``, ``miller_sky130_rcx.md``, ``miller_ihp_schematic.md``, ``miller_sky130_migrated_schematic.md``), each with its plots of phase margin and UGB against corner and its offset histogram. Every row passed but the migrated design's phase margin, which is listed. The worst of each result over the nine sets, with its corner, is what ``bin/gyre datasheet`` printed in that run; the corners at 27 C outside signoff's seven (ss_27, ff_27) were never the worst.

.. list-table::
   :header-rows: 1

   * - result
     - block, schematic
     - block, extracted by CACE
     - IHP source
     - migrated design
   * - Iq, greatest
     - 5.565 uA (ss_125)
     - 5.565 uA (ss_125)
     - 5.514 uA (ff_125)
     - 6.551 uA (ss_125)
   * - DC gain, least
     - 86.19 dB (ss_125)
     - 86.19 dB (ss_125)
     - 83.78 dB (ff_125)
     - 80.96 dB (ff_125)
   * - UGB, least
     - 814 kHz (ss_125)
     - 769 kHz (ss_125)
     - 656 kHz (ss_125)
     - 644 kHz (ss_125)
   * - phase margin, least
     - 64.22 deg (ff_125)
     - 61.28 deg (ff_125)
     - 60.34 deg (ff_125)
     - 52.78 deg (ff_125), the listed miss
   * - offset, abs(mean) plus 3 sigma, greatest
     - 7.78 mV (ss_125)
     - 7.22 mV (ss_125)
     - 3.80 mV (ff_125)
     - 11.31 mV (ss_125)
   * - PSRR at 1 kHz, least
     - 74.5 dB (ss_125)
     - 74.5 dB (ss_125)
     - 95.3 dB (tt_m40)
     - 70.0 dB (ss_125)
   * - noise at 1 kHz, greatest
     - 128.7 nV/rtHz (tt_125)
     - 128.7 nV/rtHz (tt_125)
     - 121.1 nV/rtHz (ss_125)
     - 121.3 nV/rtHz (tt_125)
   * - noise at 10 kHz, greatest
     - 79.9 nV/rtHz (tt_125)
     - 79.9 nV/rtHz (tt_125)
     - 74.3 nV/rtHz (ss_125)
     - 69.1 nV/rtHz (tt_125)
   * - gain margin, least
     - 17.7 dB (ss_m40)
     - 16.9 dB (ss_m40)
     - 15.1 dB (ss_m40)
     - 15.7 dB (ss_m40)
   * - CMRR at 1 kHz, least
     - 68.4 dB (ff_125)
     - 68.4 dB (ff_125)
     - 89.7 dB (ss_125)
     - 64.0 dB (ff_125)
   * - slew rate rising, least
     - 0.505 V/us (ss_125)
     - not run
     - 0.410 V/us (ss_125)
     - 0.443 V/us (ss_125)
   * - slew rate falling, least
     - 0.568 V/us (ss_125)
     - not run
     - 0.439 V/us (ss_m40)
     - 0.504 V/us (ss_m40)
   * - output swing, low end, greatest
     - 0.501 V (ss_125)
     - not run
     - 0.209 V (ss_125)
     - 0.488 V (ss_125)
   * - output swing, high end, least
     - 2.881 V (ss_125)
     - not run
     - 2.994 V (ff_125)
     - 2.873 V (ss_125)
   * - area (stretch)
     - not run
     - 5045 um2
     - no layout
     - no layout

The IHP source after CACE's extraction is compared with its schematic in a table of its own, because both ran later than the table above, on the working tree after commit b78b8eb with the IHP layout (``bin/gyre datasheet cace/miller_ihp.yaml``), and on the working tree after commit 1397719 with ``pre_layout=0`` given (``bin/gyre datasheet cace/miller_ihp.yaml -source rcx``), four cores each. Every row passed on both.

.. list-table::
   :header-rows: 1

   * - result
     - IHP source, schematic
     - IHP source, extracted by CACE
   * - Iq, greatest
     - 5.514 uA (ff_125)
     - 5.514 uA (ff_125)
   * - DC gain, least
     - 82.74 dB (ff_125)
     - 82.75 dB (ff_125)
   * - UGB, least
     - 654 kHz (ss_125)
     - 646 kHz (ss_125)
   * - phase margin, least
     - 60.27 deg (ff_125)
     - 58.31 deg (ff_125)
   * - offset, abs(mean) plus 3 sigma, greatest
     - 3.80 mV (ff_125)
     - 3.42 mV (ff_125)
   * - PSRR at 1 kHz, least
     - 95.7 dB (ff_m40)
     - 95.5 dB (ff_125)
   * - noise at 1 kHz, greatest
     - 121.6 nV/rtHz (ss_125)
     - 121.6 nV/rtHz (ss_125)
   * - noise at 10 kHz, greatest
     - 74.2 nV/rtHz (ss_125)
     - 74.2 nV/rtHz (ss_125)
   * - gain margin, least
     - 15.3 dB (ss_m40)
     - 15.9 dB (ss_m40)
   * - CMRR at 1 kHz, least
     - 90.2 dB (ss_27)
     - 90.2 dB (ss_27)
   * - slew rate rising, least
     - 0.408 V/us (ss_125)
     - not run
   * - slew rate falling, least
     - 0.439 V/us (ss_m40)
     - not run
   * - output swing, low end, greatest
     - 0.209 V (ss_125)
     - not run
   * - output swing, high end, least
     - 2.999 V (ff_125)
     - not run
   * - area (stretch)
     - not run
     - 13691 um2

The extracted run took about a minute on four cores. Its phase margin sits 0.13 degrees under signoff's own extracted figure of 58.44 degrees at ff_125, its UGB 0.1 % under signoff's 646.2 kHz at ss_125, and its offset equals signoff's 3.416 mV at ff_125 (``signoff run signoff/miller_ihp.toml`` on the same tree).

At tt_27 CACE and ``bin/gyre figures`` agree on gain, UGB, phase margin and Iq to every digit both print, for all three schematics (tests ``datasheet_*_against_figures``). CACE's offset at ss_125 equals signoff's, 3.393 mV on the IHP schematic and 7.223 mV on the block's extracted netlists, against sample sigmas of 0.87 and 1.24 mV, because both run seeds 1 to 40 on the same composition of the corner. On the IHP source's extracted netlists the two agree as well, at 2.957 mV against a sigma of 0.81 mV (``tclsh tests/run.tcl datasheets``, working tree after commit b78b8eb). The phase margin after CACE's extraction, 61.3 degrees at ff_125, sits 0.4 degrees under signoff's own extracted figure of 61.7 degrees, and the UGB 0.4 % under.

In CI the datasheets take 10 min 35 s on two cores of the 13 min 25 s of ``bash .ci/run`` (commit f5c0e98, "CI budget"): the block's schematic 2 min 30 s, the IHP source 36 s, the migrated design 2 min 41 s and the block's extracted netlist 4 min 40 s.

Checks
------

Tests in ``tests/datasheets.test`` hold CACE to our own runs. ``datasheet_NAME_against_figures`` holds CACE's gain, UGB, phase margin and Iq at tt_27 on each design's schematic to ``bin/gyre figures`` within 0.5 %. ``datasheet_miller_ihp_offset_against_signoff`` holds CACE's offset at ss_125 on the IHP schematic to signoff's, ``datasheet_miller_ihp_rcx_offset_against_signoff`` the IHP source's on CACE's extracted netlist to signoff's on its own, and ``datasheet_miller_sky130_offset_against_signoff`` the block's likewise, each within the sigma of the 40 samples. ``datasheet_row_must_fail`` runs ``make datasheets`` on a copy of the IHP datasheet with its gain limit at 110 dB (``tests/cases/cace/ihp_gain_past.yaml``), which must fail, and ``datasheet_template_no_value`` a template whose UGB measure never triggers, which must be an error. The offset script and our reading of CACE's summary and data files have cases of their own. The mend of an extracted netlist is held by ``datasheet_floating_nodes`` (nodes with only capacitors, in both orders, past a continuation line, and a node whose one resistor is moved away), ``datasheet_mend`` (the lines it adds, and a netlist mended twice), ``datasheet_mend_solves`` (ngspice's singular matrix before and a solved operating point after), ``datasheet_floating_refuses`` (netlists we don't read whole), ``datasheet_ihp_rcx_mended`` (the IHP source's op row at tt_27 on CACE's extracted netlist, ``tests/cases/cace/ihp_rcx_op.yaml``) and ``datasheet_mend_lost_must_fail``, which plants ``tests/cases/cace/mend_lost.patch`` in a copy of ``gyre/datasheet.tcl`` so that CACE extracts again in its run, which must fail.
