Evolutionary sizer
==================

Release 3 sizes the SKY130 design by a small evolutionary search, ``bin/gyre search sky130 SIZES -start migrated|random -seed N``. It keeps every L and model of the sizes file it starts from, because L must stay as the source has it, and it keeps the topology's matched groups: one W moves each matched pair (M1 with M2, M3 with M4) on an even finger count, one unit width moves the whole bias family (MB, MT, M7), whose ratios are the copy counts of MT and M7, and M6's W, Cc, Rz and the reference current move on their own. The sizer starts either from the migrated design or at random, and the study below counts how many simulated candidates each start needs to meet the specification's table and the design targets (``designs/miller_opamp/targets.tcl``).

The search
----------

Both starts search the same box, which the kit description holds (``search_box`` in ``kits/sky130.tcl``) and which nothing derives from the migrated design. Every variable but the counts moves on a log scale between the ends of the box.

.. list-table::
   :header-rows: 1

   * - variable
     - from
     - to
   * - W of each matched pair and of M6
     - the kit's smallest legal finger (0.42 um)
     - W/L = 1000
   * - unit width of the bias family
     - 0.42 um
     - W/L = 1000 at 16 copies (250 um at L = 4 um)
   * - copies of MT and of M7
     - 1
     - 16, on a linear scale, rounded to a whole number
   * - Cc
     - 0.3 pF
     - 5 pF
   * - Rz
     - 5 kOhm
     - 500 kOhm
   * - reference current
     - 0.2 uA
     - 2 uA

A width goes onto fingers near the start's finger width through the kit's legaliser, and then the group legaliser (``::gyre::groups::legalise``) gives a pair with an odd finger count one finger more and copies the first device's sizes onto the second, so every candidate is a file that ``gyre sizes`` accepts and the layout generator can draw. Cc and Rz are drawn from two simulated sizes each, once a run, as the migration draws them (a square of cap_mim_m3_1, split into copies past the kit's largest, and a res_xhigh_po at the start's width).

It is a (mu + lambda) strategy with 4 parents and 16 children a generation, at most 40 generations, so a full run simulates 644 candidates. Each individual carries its own step, which is mutated log-normally before its coordinates, and a coordinate stepped past the box is clipped to its end. Tcl's generator is seeded once a run, so one seed gives one history on every machine. The migrated start's first parents are the migrated design and three one-step mutations of it, and the random start's are four draws from the box.

Candidates are ranked in tiers:

1. a candidate whose offset was estimated before one whose was not, which is a candidate whose run failed, did not converge, printed an ngspice error or gave no figure, and which carries the largest violation;
2. the summed violation of every row except offset, each row's shortfall at its worst corner divided by its limit;
3. the offset's violation in the same way;
4. among candidates that meet every limit, the summed distance to the design targets (80 dB, 63.5 degrees, 650 kHz, 6 uA and 8 mV, each shortfall divided by its target). Phase margin is held to 63.5 degrees on the schematic because extraction took 2.5 degrees off the hand-sized block at ff_125, and a block must keep 60.5 degrees, 10 % inside the limit, after it;
5. the worst Iq.

A candidate is scored by ``::gyre::figures::score`` on the gain, phase margin, UGB and Iq rows at all seven corners of the schematic, with its own reference current, through one ngspice session a process corner that steps the temperature inside it. Offset is estimated at each corner as the simulated systematic offset plus three times the Pelgrom sigma of the pair and the mirror, which ``tests/score.test`` holds to 40 mismatch samples at one point within 25 %. A candidate costs about 0.8 s of one core (user and system time of three scorings of the block at seven corners on commit 8b17c7f). The 40 samples at seven corners run only for the candidate that is handed over: the best one that meets every design target goes through them, a miss sends the next-ranked one through, and the one that keeps its offset within 8 mV is written as ``designs/miller_opamp/sky130.searched.sizes``. A run asked for ``-out`` with ``-stop limits`` or ``-stop targets`` stops only on a candidate that passed its samples: after each generation, every untried candidate that meets every design target goes through them, best ranked first, and a failed one is logged (``# hand-over check of candidate N: offset X mV at C over its samples, estimated Y mV; over the 8 mV target, not handed over``) while the run goes on. When the generations end with nothing handed over, the command writes nothing and exits 1. Before this rule (commit 7da8b72 and earlier) a ``-stop targets`` run stopped at the first candidate that met the targets by the estimate, even when its samples then failed.

Every run logs one line a candidate under ``runs/search/``: its count, generation, variables, worst figures and tiers. ``-log PATH`` writes a short copy with the count, generation, tiers, whether the candidate meets every limit and every target, and its worst Iq.

The study
---------

The study runs both starts at seeds 1 to 6 from the migrated sizes (``make -j 6 study``), each run with one ngspice thread. Each run stops at the end of the generation in which a candidate first met every design target, except the migrated start at seed 1, which goes on for 40 generations and hands its best candidate over. Eleven runs came from ``make -j 6 study`` on commit 855d69e in 14 min on six cores. The migrated start at seed 1 was run again alone on a clean checkout of the same commit, with ``-j 3``, because a test run alongside the study had emptied its run folder; it took 12 min. The other short logs name ``855d69e-dirty``, because the checkout then held edits outside gyre/ and designs/ (README, layout). Random seed 5, run again on the clean checkout, gave the same log line for line. The short logs are committed under ``doc/search/``, one a run, and tests ``search_study_counts_the_study`` and ``search_study_counts_the_first_study`` hold the first columns of both tables to their logs.

.. list-table:: The study
   :header-rows: 1

   * - start
     - seed
     - candidates simulated
     - first meeting every limit
     - first meeting every target
     - lowest Iq meeting every target (uA)
     - best distance to the targets
   * - migrated
     - 1
     - 644
     - 4
     - 164
     - 3.775
     - 0
   * - migrated
     - 2
     - 116
     - 17
     - 101
     - 5.965
     - 0
   * - migrated
     - 3
     - 164
     - 3
     - 149
     - 4.430
     - 0
   * - migrated
     - 4
     - 292
     - 14
     - 285
     - 5.987
     - 0
   * - migrated
     - 5
     - 180
     - 62
     - 177
     - 5.794
     - 0
   * - migrated
     - 6
     - 212
     - 12
     - 201
     - 5.142
     - 0
   * - random
     - 1
     - 500
     - 235
     - 485
     - 5.938
     - 0
   * - random
     - 2
     - 164
     - 37
     - 155
     - 5.740
     - 0
   * - random
     - 3
     - 644
     - none
     - none
     - none
     - 2.065
   * - random
     - 4
     - 644
     - 249
     - none
     - none
     - 0.163
   * - random
     - 5
     - 52
     - 47
     - 47
     - 4.916
     - 0
   * - random
     - 6
     - 644
     - 118
     - none
     - none
     - 0.117

Averaged over six seeds, the migrated start met every limit after 18.7 candidates and every design target after 179.5. The random start met every limit in five runs of six and every target in three; counting each run that met none in 644 candidates as 645, it needed at least 221.8 candidates for the limits and at least 437.0 for the targets. The ratios between the starts are then at least 11.9 for the limits and at least 2.4 for the targets. Random seed 3 never met a limit: its best candidate (643) meets every row but offset, which the estimate puts at 40 mV on a pair of 0.44 um. The lowest Iq at 40 generations was 3.78 uA (migrated, seed 1); the other Iq figures are those of each run up to its stop.

The first study
---------------

The first study (``make -j 6 study`` on commit 8feea25, seeds 1 to 3, short logs under ``doc/search/first/``) searched free widths for every transistor and held phase margin to 60 degrees on the schematic. Its counts changed in the second study because the variables changed (one W a matched pair, one unit and two copy counts for the bias family, every candidate put on the group rules) the phase margin target rose to 63.5 degrees, and the migrated start itself was carried again from the re-sized IHP source.

.. list-table:: The first study
   :header-rows: 1

   * - start
     - seed
     - candidates simulated
     - first meeting every limit
     - first meeting every target
     - lowest Iq meeting every target (uA)
     - best distance to the targets
   * - migrated
     - 1
     - 644
     - 38
     - 269
     - 4.378
     - 0
   * - migrated
     - 2
     - 212
     - 43
     - 203
     - 5.102
     - 0
   * - migrated
     - 3
     - 148
     - 7
     - 142
     - 5.074
     - 0
   * - random
     - 1
     - 644
     - 143
     - none
     - none
     - 0.180
   * - random
     - 2
     - 644
     - 358
     - none
     - none
     - 0.206
   * - random
     - 3
     - 420
     - 214
     - 405
     - 4.228
     - 0

Over its three seeds the migrated start met every limit after 29.3 candidates and every target after 204.7, against at least 238.3 and at least 565 for the random start (two random runs met no target), ratios of 8.1 and at least 2.8.

The reference paper's Table II reports a different measure: iterations of a neural-network-assisted search until it converged, 23 from a random start and 8 from transformed sizes in strong inversion (a ratio of 2.9), and 31 and 16 in weak inversion (1.9). Our counts are candidates of an evolutionary search, each one simulated at seven corners, so only the direction of the two comparisons carries over. The ratios gate nothing.

The handed-over design
----------------------

The migrated start at seed 1 went through its 40 generations and handed over candidate 636, the one ranked first among those that met every design target. Its 40 mismatch samples at each of the seven corners gave at worst 5.58 mV of abs(mean) plus 3 sigma (ss_125) against 5.19 mV by the estimate, inside the 8 mV target, so it was written as ``designs/miller_opamp/sky130.searched.sizes`` and no other candidate was tried. It keeps every group rule, so ``gyre sizes`` accepts it and the layout generator can draw it.

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - W (um)
     - L (um)
     - fingers
     - count
   * - MB
     - pfet
     - 2.9
     - 4
     - 1
     - 1
   * - MT
     - pfet
     - 2.9
     - 4
     - 1
     - 2
   * - M1, M2
     - pfet
     - 308.48
     - 2
     - 32
     - 1
   * - M3, M4
     - nfet
     - 7.75
     - 10
     - 10
     - 1
   * - M6
     - nfet
     - 62.01
     - 1
     - 6
     - 1
   * - M7
     - pfet
     - 2.9
     - 4
     - 1
     - 5
   * - Cc
     - mim
     - 22.715 (two squares, 2.09 pF)
     - 22.715
     -
     - 2
   * - Rz
     - xhigh
     - 0.35
     - 16.29 (120 kOhm)
     -
     - 1

.. image:: layout_sky130.searched.png
   :alt: Layout of the searched design

The layout generator of release 4 draws it in 10359 um2 (``make doc/layout_sky130.searched.png`` on commit aaf8b30, area from ``signoff run signoff/miller_sky130.toml -D design=sky130.searched --only drc,lvs``, clean in both): the bias row on top, the pair of 16 fingers a side in two rows under it, the mirror folded into two rows along the bottom, M6 at the lower right, and Cc as two squares with Rz beside it on the right.

The reference current is 0.465 uA. Against the migrated design the search made the pair 2.6 times wider (32 fingers a side), the mirror 4.9 times wider at the same L, so that it runs at +109 mV instead of +295 mV, and M6 11 times narrower. The bias unit grew from 2.105 to 2.9 um and M7 went from 8 copies to 5, so the second stage carries 2.35 uA instead of 4.75 uA (op-points of ``bin/gyre regions`` on both designs, same commit). Rz grew 2.8 times in length, to 120 kOhm by the search's fit (candidate 636 of its log, which also gives Cc as 2.09 pF). The narrower M6 and the larger Rz are again the two changes that "Migration of the IHP source to SKY130", section Table I, found to recover the phase margin.

Its figures on the schematic at all seven corners, with 40 offset samples at each, are from ``tclsh scripts/table-one.tcl`` on commit 871b823, which runs the searched design beside the other three.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - design target
     - tt_27
     - worst
     - corner
   * - DC gain
     - at least 60 dB
     - 80 dB
     - 92.4 dB
     - 87.1 dB
     - ss_125
   * - phase margin
     - at least 55 deg
     - 63.5 deg
     - 79.3 deg
     - 64.9 deg
     - ff_125
   * - UGB
     - at least 500 kHz
     - 650 kHz
     - 999 kHz
     - 654 kHz
     - tt_125
   * - total quiescent current
     - at most 8 uA
     - 6 uA
     - 3.73 uA
     - 3.78 uA
     - ss_125
   * - offset, abs(mean) plus 3 sigma of 40 samples
     - within 12 mV
     - 8 mV
     - 4.65 mV
     - 5.58 mV
     - ss_125
   * - slew rate rising (no limit)
     -
     -
     - 0.291 V/us
     - 0.275 V/us
     - ss_m40
   * - slew rate falling (no limit)
     -
     -
     - 0.346 V/us
     - 0.318 V/us
     - ss_125

Every row of the specification and every design target is met on the schematic, with 1.4 degrees of phase margin and 4 kHz of UGB over their targets. The lower current costs slew rate: 0.275 V/us rising at worst against 0.50 V/us for the hand-sized block, which is the price of 1.8 uA less supply current.

``bin/gyre regions sky130 designs/miller_opamp/sky130.searched.sizes`` (same commit) holds every device in the region of its IHP source, which the file records as its source. M6 sits short of the 100 mV margin by lookup, at -55 mV, because the search scores figures and not regions.

.. list-table::
   :header-rows: 1

   * - device
     - region
     - IHP source VGS-VTH (mV)
     - searched VGS-VTH (mV)
   * - MB, MT, M7 (units)
     - strong
     - +201 to +202
     - +138 to +140
   * - M1, M2
     - weak
     - -120
     - -181
   * - M3, M4
     - strong
     - +284 to +286
     - +109
   * - M6
     - weak
     - -102
     - -55

It became the block once ``signoff run`` passed on its layout with every binding row 10 % inside its limit after extraction ("SKY130 Miller amplifier").
