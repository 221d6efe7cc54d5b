Results
=======

The library holds all eight cells at tt, ss and ff, in Liberty and as a PWL library of Ipower waveforms, and the path study maps and times its design at each corner. Every figure below names the run that made it. The runs are ``.ci/run`` on a clean clone with an empty HOME, on 2026-12-20, with the shared folder beside the clone, so signoff compared the lock, unless the list says otherwise:

- run H: commit 07ae825 (the unseen set in every interval and the grid of 15 slews) on all 8 cores, while a review ran up to four ngspice processes beside it
- run I: commit a6f0ffa (H with the path study and the review cases) on all 8 cores
- run J: commit a6f0ffa held to 2 cores with ``taskset -c 0,1``, so the build ran 2 ngspice workers
- run F: ``pytest -s`` of the tests that print figures, in a clone of commit cc7b42f, whose characterisation code these tests exercise unchanged
- run K: commit bbe84b4 (the deck rewrite, the ideal reruns and the path delay row) on all 8 cores
- run L: commit c3f0ed9 held to 2 cores with ``taskset -c 0,1``. Between K and L only the sum of the path energy changed, and the refactors of commit a561520, so K's path energies are not quoted

Runs H to L ended with ``SIGNOFF OPEN``: everything passed except one energy item of signoff arcs at ss, which stands open as a 'tool:' row (below). The lock check passed. The library is the same in runs H to L, so every signoff figure came out the same. Runs K and L add the path_delay row, and the unseen-point bench of those runs also ran the grid cells of the path stages (below).

Signoff per corner
------------------

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure (bound)
     - tt
     - ss
     - ff
   * - delay and slew items of signoff arcs (5 % or 2 ps)
     - 286 of 286
     - 286 of 286
     - 280 of 280
   * - worst delay or slew item with one ngspice value, and its share of the bound
     - sg13g2_inv_1 A to Y falling delay between grid points (1600 ps, 10 fF): 273.4 against 282.9 ps (0.67)
     - sg13g2_nor4_2 C to Y falling slew (A=B=D=0) between grid points (550 ps, 10 fF): 138.1 against 141.1 ps (0.43)
     - sg13g2_inv_1 A to Y falling slew between grid points (550 ps, 25 fF): 149.4 against 154.0 ps (0.60)
   * - capacitance, leakage and energy items of signoff arcs (factor 1.35)
     - 71 of 71
     - 69 of 70, one open as a 'tool:' row
     - 68 of 68
   * - median error against the kit's tables, plain netlists (25 %)
     - 3.03 %
     - 2.63 %
     - 3.28 %
   * - internal energy at unseen points, worst ratio (1)
     - 0.143, sg13g2_mux2_1 S falling (A0=A1=0), a hidden edge, at 12.2 ps: 7.064 fJ in the table, 7.350 fJ in ngspice
     - 0.114, sg13g2_a21oi_2 A2 falling (A1=B1=0), a hidden edge, at 24.5 ps: 3.470 against 3.243 fJ
     - 0.501, sg13g2_xor2_1 B rising (A=0) at 2.24 ns and 1.70 pF: 22.52 against 23.52 fJ
   * - Ipower at unseen points, worst ratio (1)
     - 0.676
     - 0.427
     - 0.916
   * - worst Ipower peak (5 % or 20 µA)
     - sg13g2_a21oi_2 A2 falling (A1=1, B1=0) at 70.7 ps and 59.2 fF: 155.5 µA from the library, 142.0 µA in ngspice
     - sg13g2_nor4_2 A falling (B=C=D=0) at 5.9 ps and 0.85 pF: 448.6 against 439.2 µA
     - sg13g2_a21oi_2 B1 rising (A1=A2=0) at 5.9 ps and 1 fF: 140.7 against 159.1 µA
   * - worst Ipower charge (5 % or 2 fC), as a ratio
     - 0.141, sg13g2_mux2_1 S rising (A0=0, A1=1) at 0.118 ns and 0.10 pF
     - 0.162, sg13g2_xor2_1 B rising (A=0) at 0.167 ns and 0.10 pF
     - 0.175, sg13g2_nor4_2 B rising (A=C=D=0) at 34.6 ps and 49.5 fF
   * - direct runs of the unseen-point bench (energy and Ipower rows), and ngspice processes
     - 2,444 in 175
     - 2,444 in 176
     - 2,444 in 176

Every row above comes from run H. The bench compared every arc edge at 17 points and every hidden edge at 15 slews. At tt it left out the 17 points of sg13g2_nor4_2 A rising (B=C=D=0), and at ff those of sg13g2_nor4_2 D rising (A=B=C=0), which the PWL libraries leave out with their pending rows. Worst delay or slew items are taken over the items where ngspice gave one value; where signoff ran several side states it gives a range, and the table must lie at the slowest one. The eleven peak cases of the random draws all hold now (tests/built/test_ipower_peaks.py in run I, largest ratio 0.760). The 23 points of the review at ff miss as listed.

The open item is ``sg13g2_a21oi_2/ss/energy/B1``. Signoff starts each hidden edge from the operating point of its old vector, and gives 0.85 fJ for B1 rising plus falling with A1=A2=1, against a table of 0.005 fJ. The cycle test, which stands in for it, in run F gives −0.005 fJ at a 10 ns period and 0.413 fJ at 1 µs (method notes, Opposite edge first).

Planted faults
--------------

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - fault
     - result
     - run
   * - hidden_rise_fall_swap
     - internal energy ratio 4.03 to 6.78 over the three corners (must exceed 1)
     - H
   * - alpha_swap
     - Ipower ratio 10.27 to 10.38 over the three corners
     - H
   * - a21oi_rise_fall_swap
     - Ipower ratio 18.2 to 36.5 over the three corners
     - H
   * - nor4_length
     - caught by signoff arcs at tt, first by the capacitance of sg13g2_nor4_2 A (9.35 fF against 5.0 to 6.6 fF in ngspice)
     - H
   * - no_precondition
     - the cycle test fails
     - H

The five fault builds took 221 s in run H.

PWL library
-----------

The compress step keeps each waveform within 1 % of its peak current, 0.5 % of its charge and 0.5 % of VDD in its output voltage. In run H:

.. list-table::
   :header-rows: 1

   * - corner
     - waveforms
     - points per waveform (least, median, largest)
     - samples kept
     - ratio
     - size of the eight files (bytes)
     - written at full precision
   * - tt
     - 10,832
     - 9, 33, 292
     - 422,408 of 2,564,829
     - 6.1
     - 17,550,748
     - 4
   * - ss
     - 10,176
     - 10, 33, 305
     - 381,289 of 2,289,597
     - 6.0
     - 15,972,684
     - 7
   * - ff
     - 11,488
     - 10, 34, 301
     - 448,830 of 2,829,873
     - 6.3
     - 18,698,389
     - 1

A waveform is written at full precision where rounding to six digits alone breaks its charge bound, because its charge nearly cancels. No waveform keeps every sample.

The slopes of the current at the unseen points carry no bound at this step, because the plan bounds them on the current through the package. The bench of run H printed them as below (median error of the library against ngspice, each side taken between 20 and 80 % of the peak, and the points past 5 %). Hidden currents are small and often of both signs, and at 210 to 255 hidden points a corner no slope was measured, because the current has no positive peak or a side of its pulse stays above 20 % of the peak.

.. list-table::
   :header-rows: 1

   * - corner
     - arcs, rising side
     - arcs, falling side
     - hidden, rising side
     - hidden, falling side
   * - tt
     - 3.6 %, 375 of 867
     - 20.5 %, 702 of 867
     - 29.6 %, 1139 of 1315
     - 11.7 %, 962 of 1315
   * - ss
     - 4.8 %, 435 of 884
     - 21.3 %, 718 of 884
     - 30.6 %, 1145 of 1305
     - 9.3 %, 899 of 1305
   * - ff
     - 2.5 %, 315 of 867
     - 19.6 %, 698 of 867
     - 32.3 %, 1156 of 1350
     - 15.0 %, 1042 of 1350

Characterisation
----------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - sg13g2_inv_1 at its largest load, supply charge against the split load's charge at each supply
     - A falling: 577.4 against Cn·VDD = 572.9 fC (tt, 1.2 pF), 261.5 against 257.8 fC (ss, 0.6 pF), 1266.1 against 1260.4 fC (ff, 2.4 pF); A rising: 867.2 against Cp·VDD = 867.1 fC, 390.0 against 390.2 fC, 1908.5 against 1907.6 fC
     - F
   * - sg13g2_inv_1 at its largest load, metered load charge against Cn·VDD and Cp·VDD
     - within 0.5 % at tt, ss and ff on both edges
     - F
   * - sg13g2_buf_8 A falling at 5 ps into the heaviest load, internal energy against a sixteenth of the step
     - 40.94 against 41.03 fJ at tt (9.6 pF) and 51.94 against 52.03 fJ at ff (19.2 pF), 0.04 of the bound; with the load charge taken as Cn·VDD or Cp·VDD it was 49.78 against 41.73 fJ and 72.07 against 53.64 fJ
     - F
   * - sg13g2_inv_1 into one sg13g2_inv_1 input at ff, least output transition over the slew axis
     - 11.4 ps falling, 14.4 ps rising, inside the axis that starts at 5 ps
     - tests/built on the build of run H's commit
   * - hidden rise plus fall against a direct cycle at 10 ns and 1 µs
     - sg13g2_nor4_2 D (A=1, B=C=0): 0.003 fJ against −0.010 and −0.015 fJ (tt), −0.011 and 0.533 fJ (ss); sg13g2_a21oi_2 B1 (A1=A2=1) at ss: 0.005 fJ against −0.005 and 0.413 fJ
     - F
   * - sg13g2_mux2_1 A0 falling (A1=1, S=0) at tt and 5 fF, settled charge against twice the window
     - 13.840 against 13.910 fC (5 ps), 13.289 against 13.316 fC (0.1 ns), 17.787 against 17.819 fC (2 ns); listed miss
     - F
   * - sg13g2_buf_8 A falling at 0.141 ns and 150 fF, interpolated from 0.1 and 0.2 ns, slopes against ngspice
     - rising side 20.74 against 23.61 mA/ns (−12.2 %, listed miss), falling side 14.23 against 14.88 mA/ns (−4.3 %); the library itself has a slew point at 0.14 ns
     - F
   * - settled transitions of eight slow-ramp points against 16 times the breakpoints
     - 0.12 to 0.28 of the arcs bound, at most 58.25 against 57.46 ps (sg13g2_xor2_1 A rising, B=0, ff, 2.0 ns, 2 fF); listed misses, every point by name in signoff/pending
     - F
   * - sg13g2_xor2_1 B falling (A=0), output movement before B reaches its DC level
     - 2.32 % of the supply at ss (0.1 ns, 0 fF) and 2.19 % at ff (0.05 ns), against 2 %; listed miss
     - F
   * - sg13g2_nor4_2 A rising (B=C=D=0) at tt, 12.25 ps and 3.16 fF, supply peak of the creeping run against the same point run to two doublings
     - 179.5 against 160.7 µA, 0.94 of the Ipower peak bound; listed miss
     - pytest of the working tree before commit 07ae825
   * - points that the sweep ran again for a longer tail, a finer output edge or dense breakpoints over the whole ramp
     - 68 points in 19 processes (tt), 71 in 10 (ss), 114 in 27 (ff)
     - H

Path reruns
-----------

The ten worst paths were rewritten and run in ngspice at ideal supplies at each corner, over a cycle that rises and then falls. OpenSTA is the held arrival at the end less that at the start, and ngspice is the 50 % crossing of the end pin less that of the start pin. The ratio is the error over 10 % of the ngspice delay, the figure that the path_delay row holds at 1. Every path starts at sel. Runs K and L gave the same delays to the last digit, and the signoff bench, which runs the same decks with signoff's header, gave the same worst ratios (0.8304 at tt, 0.8475 at ss, 0.6627 at ff).

.. list-table:: Path delay at tt, runs K and L
   :header-rows: 1

   * - end
     - OpenSTA rising (ps)
     - ngspice rising (ps)
     - ratio
     - OpenSTA falling (ps)
     - ngspice falling (ps)
     - ratio
   * - gt
     - 755.8
     - 727.7
     - 0.387
     - 999.6
     - 938.7
     - 0.649
   * - eq
     - 676.0
     - 643.1
     - 0.512
     - 908.8
     - 845.6
     - 0.748
   * - py
     - 665.4
     - 645.5
     - 0.309
     - 717.6
     - 692.8
     - 0.359
   * - zero
     - 589.1
     - 579.7
     - 0.162
     - 717.4
     - 667.5
     - 0.748
   * - pz
     - 618.9
     - 609.0
     - 0.163
     - 690.1
     - 678.8
     - 0.167
   * - y[6]
     - 295.3
     - 280.6
     - 0.522
     - 314.7
     - 290.6
     - 0.830
   * - y[5]
     - 286.1
     - 273.4
     - 0.465
     - 307.5
     - 287.0
     - 0.715
   * - y[2]
     - 278.6
     - 267.5
     - 0.418
     - 300.8
     - 283.0
     - 0.628
   * - y[7]
     - 278.6
     - 267.5
     - 0.418
     - 300.8
     - 283.0
     - 0.628
   * - y[0]
     - 278.5
     - 268.0
     - 0.392
     - 300.4
     - 284.5
     - 0.559

.. list-table:: Path delay at ss, runs K and L
   :header-rows: 1

   * - end
     - OpenSTA rising (ps)
     - ngspice rising (ps)
     - ratio
     - OpenSTA falling (ps)
     - ngspice falling (ps)
     - ratio
   * - gt
     - 1182.6
     - 1140.8
     - 0.366
     - 1571.2
     - 1483.2
     - 0.593
   * - eq
     - 1056.3
     - 1007.0
     - 0.489
     - 1422.7
     - 1329.1
     - 0.705
   * - py
     - 1037.7
     - 1008.5
     - 0.290
     - 1124.4
     - 1089.5
     - 0.320
   * - zero
     - 916.1
     - 905.2
     - 0.120
     - 1123.9
     - 1050.9
     - 0.694
   * - pz
     - 971.4
     - 956.1
     - 0.160
     - 1079.2
     - 1064.7
     - 0.137
   * - y[6]
     - 449.5
     - 428.1
     - 0.502
     - 485.1
     - 447.2
     - 0.847
   * - y[5]
     - 435.6
     - 417.2
     - 0.441
     - 473.3
     - 441.3
     - 0.726
   * - y[2]
     - 424.7
     - 408.4
     - 0.401
     - 463.0
     - 435.0
     - 0.643
   * - y[7]
     - 424.7
     - 408.4
     - 0.401
     - 463.0
     - 435.0
     - 0.643
   * - y[0]
     - 424.5
     - 408.9
     - 0.381
     - 462.4
     - 437.2
     - 0.578

.. list-table:: Path delay at ff, runs K and L
   :header-rows: 1

   * - end
     - OpenSTA rising (ps)
     - ngspice rising (ps)
     - ratio
     - OpenSTA falling (ps)
     - ngspice falling (ps)
     - ratio
   * - gt
     - 640.5
     - 614.6
     - 0.422
     - 486.3
     - 464.8
     - 0.463
   * - eq
     - 584.8
     - 557.8
     - 0.485
     - 435.2
     - 410.2
     - 0.608
   * - py
     - 492.9
     - 481.2
     - 0.244
     - 466.8
     - 448.9
     - 0.397
   * - zero
     - 492.6
     - 470.2
     - 0.478
     - 416.0
     - 407.3
     - 0.214
   * - pz
     - 474.3
     - 472.0
     - 0.049
     - 435.1
     - 421.7
     - 0.317
   * - y[6]
     - 233.8
     - 219.3
     - 0.663
     - 225.4
     - 212.9
     - 0.589
   * - y[5]
     - 229.0
     - 217.0
     - 0.553
     - 219.4
     - 208.0
     - 0.549
   * - y[2]
     - 224.1
     - 214.1
     - 0.466
     - 214.2
     - 204.0
     - 0.498
   * - y[7]
     - 224.1
     - 214.1
     - 0.466
     - 214.2
     - 204.0
     - 0.498
   * - y[0]
     - 223.9
     - 215.2
     - 0.402
     - 214.1
     - 204.5
     - 0.471

.. list-table:: Stage delay, path energy and qualifying paths, runs K and L (path energy run L)
   :header-rows: 1

   * - corner
     - worst path delay ratio
     - stage delay, median error
     - stage delay, worst error
     - path energy, median error
     - path energy, worst error
     - qualifying paths
   * - tt
     - 0.830 (y[6], falling start)
     - +5.4 %
     - +23.4 % (sg13g2_nor4_2 A on the path to zero, 134.8 against 109.3 ps)
     - +3.1 %
     - +3.6 % (to zero, 472.4 against 456.2 fJ)
     - 7
   * - ss
     - 0.847 (y[6], falling start)
     - +5.2 %
     - +22.1 % (sg13g2_nor4_2 A on the path to zero, 209.7 against 171.7 ps)
     - +2.9 %
     - +3.4 % (to y[6], 312.4 against 302.2 fJ)
     - 10
   * - ff
     - 0.663 (y[6], rising start)
     - +5.1 %
     - +23.0 % (sg13g2_nand3_1 C on the path to eq, 47.0 against 38.2 ps)
     - +3.0 %
     - +3.5 % (to y[6], 507.2 against 489.9 fJ)
     - 10

OpenSTA is slower than ngspice on every one of the 60 path edges, by 0.5 to 8.5 %. Its stage delays are a median 5 % long. The first stage shows one cause. sg13g2_buf_8 drives the S pins of 16 sg13g2_mux2_1, whose Liberty capacitance is the largest charge over the swing among the arc states of S (6.11 fF at tt), while the states that the deck holds draw 5.40 fF. Run alone in the characterisation deck at the SDC's 43.7 ps and OpenSTA's 97.7 fF, the stage takes 94.35 ps rising and 98.46 ps falling at tt, where the path run gives 85.17 and 90.66 ps, and a lumped 80 fF still gives 88.06 ps. The same stage in a small deck with its 16 receivers gives 85.06 and 90.71 ps. The first comparison stands as a listed miss (``study:miss:first_stage_lumped_tt_*``), and the second holds within 5 % or 2 ps (tests/built/test_paths.py in run L).

Path energy is the supply energy of the cycle less leakage, against report_power's internal power of the path and load cells and the switching power of the path cells over one clock period. The switching power of load cells, 4.1 to 51.5 fJ a cycle, is left out, because their outputs float in the deck. A hand sum for the path to gt at tt, with the Liberty energy of every switching input at its slew and load and C·VDD² of every path net, gives 558.5 fJ against 536.6 fJ in ngspice (+4.1 %) and 548.3 fJ from report_power.

At tt three paths do not qualify for the bounce bound, because sg13g2_nor4_2 A rising with B=C=D=0 is left out of the tt PWL library and lies on the paths to gt, eq and zero. Every path qualifies at ss and ff. No load cell keeps a path from qualifying.

The grid cells that the 48 stage points of each corner use added 30 unseen points at tt, 35 at ss and 27 at ff to the energy and Ipower rows, where the walk did not visit them. Each held, and the worst figures of both rows stayed as in run H.

Cost
----

The characterisation budget is held on ngspice's own count of transient iterations, which every run now prints with rusage and which a cached result carries with it. The eight cells took the counts below in every run, and the count does not move with the load of the machine, while the CPU time of the same work did (run I took up to 43 % more CPU at ss than run H). The budget is 8.0 M a corner, so tt and ff are over it, and ``study:budget:characterise`` stays open with where the iterations go.

.. list-table::
   :header-rows: 1

   * - corner
     - transient iterations
     - most in
     - CPU, run H (8 cores)
     - CPU, run I (8 cores)
     - CPU, run J (2 cores)
   * - tt
     - 8.708 M
     - sg13g2_a21oi_2, 2.068 M
     - 733.9 s
     - 807.4 s
     - 699.6 s
   * - ss
     - 7.608 M
     - sg13g2_a21oi_2, 1.801 M
     - 462.4 s
     - 663.4 s
     - 573.1 s
   * - ff
     - 9.828 M
     - sg13g2_a21oi_2, 2.334 M
     - 725.1 s
     - 792.3 s
     - 740.7 s

About half of the sweep's ngspice CPU goes to the 63 creeping edges with their full tail (403 of 772 s at tt in run I). The grid of 15 slews and the load points of sg13g2_a21oi_2 raised the count by about a quarter (method notes, Peaks between the grid slews).

.. list-table::
   :header-rows: 1

   * - item
     - run H (8 cores)
     - run I (8 cores)
     - run J (2 cores)
   * - compress step CPU, three corners
     - 47.8 s
     - 64.2 s
     - 63.6 s
   * - unseen-point bench CPU (ngspice and its own process), tt, ss, ff; 2,444 direct runs and about 1.7 M transient iterations a corner
     - 174.3, 168.7, 177.4 s
     - 217.1, 212.5, 220.9 s
     - 201.5, 196.9, 176.0 s
   * - map and time steps, three corners (budget one CPU-minute)
     -
     - 2.5 s and 8.6 s
     - 1.8 s and 8.0 s
   * - signoff faults
     - 221 s
     - 262 s
     - 332 s
   * - pytest
     - 70.6 s (610 tests)
     - 80.9 s (659 tests)
     - 89.7 s (659 tests)
   * - whole ``.ci/run``
     - 858 s
     - 930 s
     - 1913 s

The ten ideal runs of a corner are held to 50,000 transient iterations, about 2 CPU-minutes at the 1.5 to 2.5 ms an iteration that runs K and L took. They took the counts below in both runs, and the same again in the signoff bench.

.. list-table::
   :header-rows: 1

   * - corner
     - transient iterations, ten ideal runs
     - rerun step ngspice CPU, run K (8 cores)
     - path bench ngspice CPU, run K
     - rerun step ngspice CPU, run L (2 cores)
     - path bench ngspice CPU, run L
   * - tt
     - 18,780
     - 34.2 s
     - 40.6 s
     - 40.9 s
     - 37.6 s
   * - ss
     - 24,696
     - 41.0 s
     - 49.9 s
     - 37.7 s
     - 51.2 s
   * - ff
     - 15,815
     - 28.5 s
     - 35.2 s
     - 26.4 s
     - 39.4 s

.. list-table::
   :header-rows: 1

   * - item
     - run K (8 cores)
     - run L (2 cores)
   * - characterise step CPU, tt, ss, ff
     - 576.7, 569.2, 810.9 s
     - 689.0, 580.1, 782.9 s
   * - unseen-point bench ngspice CPU, tt, ss, ff
     - 168.4, 165.5, 171.6 s
     - 166.9, 169.3, 151.0 s
   * - signoff faults
     - 250 s
     - 282 s
   * - pytest
     - 67.9 s (828 tests)
     - 70.5 s (824 tests)
   * - tests/built
     - 35.5 s (89 tests)
     - 42.9 s (89 tests)
   * - whole ``.ci/run``
     - 882 s
     - 1986 s

CI must end within 20 minutes on 8 cores and within 50 minutes on 2 cores, and it did in every run. Run H shared the machine with a review that ran up to four ngspice processes, and its times are low only against run I, which ran alone.

Open
----

The 2 nH package reruns, the macro model and the report are not built, so no bounce figure exists yet. They stand in signoff/pending, together with the characterisation budget, the 'tool:' row of signoff's energy item at ss, the two edges left out of the PWL libraries, the about words of the locked rows, the later release, and the listed misses: the settling rule on the creeping net3 of sg13g2_mux2_1 at tt, the rising slope of the sg13g2_buf_8 case, the settled transitions of the slow-ramp points, the sg13g2_xor2_1 output that moves ahead of its DC level, the lost ramp-end breakpoint of a creeping run, the 23 points of the review at ff, and the first path stage alone at OpenSTA's lumped load.
