Evolutionary sizer
==================

Release 3 sizes the SKY130 design by a small evolutionary search, ``bin/gyre search sky130 SIZES -start migrated|random -seed N``. It moves every transistor's W, Cc, Rz and the reference current, and keeps every L, finger pitch, copy count and model of the sizes file it starts from, because L must stay as the source has it. The matched devices move together (M2 with M1, M4 with M3). The sizer starts either from the migrated design or at random, and the study below counts how many simulated candidates each start needs to meet the specification's table and the design targets.

The search
----------

Both starts search the same box, which the kit description holds (``search_box`` in ``kits/sky130.tcl``) and which nothing derives from the migrated design. Every variable moves on a log scale between the ends of the box.

.. list-table::
   :header-rows: 1

   * - variable
     - from
     - to
   * - W of each transistor
     - the kit's smallest legal finger (0.42 um)
     - W/L = 1000
   * - Cc
     - 0.3 pF
     - 5 pF
   * - Rz
     - 5 kOhm
     - 500 kOhm
   * - reference current
     - 0.2 uA
     - 2 uA

A width goes onto fingers near the start's finger width through the kit's legaliser. Cc and Rz are drawn from two simulated sizes each, once a run, as the migration draws them (a square of cap_mim_m3_1, split into copies past the kit's largest, and a res_xhigh_po at the start's width).

It is a (mu + lambda) strategy with 4 parents and 16 children a generation, at most 40 generations, so a full run simulates 644 candidates. Each individual carries its own step, which is mutated log-normally before its coordinates, and a coordinate stepped past the box is clipped to its end. Tcl's generator is seeded once a run, so one seed gives one history on every machine. The migrated start's first parents are the migrated design and three one-step mutations of it, and the random start's are four draws from the box.

Candidates are ranked in tiers:

1. a candidate whose offset was estimated before one whose was not, which is a candidate whose run failed, did not converge, printed an ngspice error or gave no figure, and which carries the largest violation;
2. the summed violation of every row except offset, each row's shortfall at its worst corner divided by its limit;
3. the offset's violation in the same way;
4. among candidates that meet every limit, the summed distance to the design targets (80 dB, 60 degrees, 650 kHz, 6 uA and 8 mV, each shortfall divided by its target);
5. the worst Iq.

A candidate is scored by ``::gyre::figures::score`` on the gain, phase margin, UGB and Iq rows at all seven corners of the schematic, with its own reference current, through one ngspice session a process corner that steps the temperature inside it. Offset is estimated at each corner as the simulated systematic offset plus three times the Pelgrom sigma of the pair and the mirror, which ``tests/score.test`` holds to 40 mismatch samples at one point within 25 %. A candidate costs about 0.8 s of one core. The 40 samples at seven corners run only for the candidate that is handed over: the best one that meets every design target goes through them, a miss sends the next-ranked one through, and the one that keeps its offset within 8 mV is written as ``designs/miller_opamp/sky130.searched.sizes``.

Every run logs one line a candidate under ``runs/search/``: its count, generation, variables, worst figures and tiers. ``-log PATH`` writes a short copy with the count, generation, tiers, whether the candidate meets every limit and every target, and its worst Iq.

The study
---------

``make -j 6 study`` ran both starts at seeds 1, 2 and 3 from the migrated sizes on commit 8feea25, each run with one ngspice thread, in 9 min 7 s on five cores. Each run stopped at the end of the generation in which a candidate first met every design target, except the migrated start at seed 1, which went on for 40 generations and handed its best candidate over. The short logs are committed under ``doc/search/``, one a run, and test ``search_study_counts`` holds the first three columns of the table to them.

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

The migrated design itself misses one limit (phase margin at ff_125, "Migration of the IHP source to SKY130", section Table I), so neither start begins feasible. Averaged over the three seeds, the migrated start met every limit after 29.3 candidates and the random start after 238.3, a ratio of 8.1. The migrated start met every design target after 204.7 candidates. The random start met them once in three runs, at candidate 405, and two of its runs met none in 644 candidates, where their best was still 0.18 and 0.21 from the targets in summed relative shortfall. Counting those two as 645, the random start's mean is at least 565 and the ratio at least 2.8. The lowest Iq at 40 generations was 4.38 uA (migrated, seed 1); the other Iq figures are those of each run's first candidate to meet every target, because those runs stopped there.

The reference paper's Table II reports a different measure: iterations of a neural-network-assisted search until it converged, 23 from a random start and 8 from transformed sizes in strong inversion (a ratio of 2.9), and 31 and 16 in weak inversion (1.9). Our counts are candidates of an evolutionary search, each one simulated at seven corners, so only the direction of the two comparisons carries over. The ratios gate nothing.
