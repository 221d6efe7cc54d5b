Results
=======

The library holds all eight cells at tt, ss and ff, in Liberty and as a PWL library of Ipower waveforms, and the path study maps and times its design at each corner. Every figure below names the run that made it. The runs are ``.ci/run`` on a clean clone with an empty HOME, on 2026-12-20 and 21, with the shared folder beside the clone, so signoff compared the lock, unless the list says otherwise:

- run AF: ``make``, ``pytest -s tests/built`` and ``signoff run signoff/halo-rail.toml`` on the working tree that became commit 9977d54 (the transition and delay of an output's own edge), before its docstring of edge_times and two unit tests of last_crossing were written, with 8 workers. It gave every signoff figure of run P but the counts of delay and slew items at tt and ss and of ngspice processes of the unseen-point bench at ss, and the characterisation counts of run P at every corner
- run AD: commit d9b2950 (the supply term, the reference network, the element check and the replay cases) on all 8 cores, alone on the machine
- run AB: commit cba53f9 (the same without the replay cases) on all 8 cores, while the replay cases were written beside it with up to 4 ngspice workers. It built and tested everything, and signoff ended ``SIGNOFF FAIL`` because the fault builds of alpha_swap and nor4_length, which characterise one cell, stopped in the supply step: it refused the pending row of sg13g2_nand3_1 as naming an edge that it had not run. Commit d9b2950 keeps such a row for the run of its own cell
- run AC: ``pytest -s`` of tests/built/test_supply.py, test_element.py, test_replay.py and test_library.py, and ``python -m halo_rail.macro``, with the code of commit d9b2950 on the build of run AB, 8 workers, alone on the machine
- run AA: commit 3ead906 (the rail step) on all 8 cores, alone on the machine
- run X: commit 394baaf (the 2 nH package reruns, the package-network row and the µH fault) on all 8 cores, alone on the machine
- run Y: commit 394baaf held to 2 cores with ``taskset -c 0,1``, so the build ran 2 ngspice workers, while run Z ran on the other six
- run Z: ``make study CORNERS="tt ss ff"`` and ``pytest -s`` of the package tests of tests/built/test_paths.py on the build of run X, on six cores beside run Y
- run W: commit 6f439ae (the path study on a user's design, final) on all 8 cores, alone on the machine
- run U: commit aee3a2b (the path study on a user's design, after its review) on all 8 cores, while the working tree beside it ran the study of designs/csp.v and the reviewer's designs
- run V: ``pytest -s tests/built/test_user_design.py`` on the build of run U, whose path decks of tests/cases/cmp8.v it took from the cache
- run T: commit f4a5692 (the path study on a user's design, before its review) on all 8 cores, while the reviewer ran its designs on two of them
- run P: commit 62ce841 (the repair of the unseen points: the monotone peak, the lost input corner with a time axis of 16 digits, the slew point of sg13g2_buf_8 at 60 ps and the 10 fF points of sg13g2_inv_1 and sg13g2_nor4_2) on all 8 cores
- run R: commit 62ce841 held to 2 cores with ``taskset -c 0,1``, so the build ran 2 ngspice workers
- run O: commit ff44703 (P before the time axis of 16 digits) on all 8 cores. It gave every signoff figure of run P to the digits printed, and total counts within 0.012 % of them
- run N: commit d8d3445 (the repair before the 10 fF points) on all 8 cores
- run M: ``python -m halo_rail.bench_unseen --every-cell`` at tt, ss and ff on the build of the working tree that became commit 1903f1e (the repair before the 10 fF points), 8 workers
- run Q: the same review on the build of run P, 6 workers beside run R
- run S: the random draw of the reviewer of the repair (seed 7919, 468 points a corner), rerun by its script outside the repository on the build of run O, and the cases of tests/built/test_ipower_peaks.py run with ``pytest -s`` on the same build
- run H: commit 07ae825 (the unseen set in every interval and the grid of 15 slews) on all 8 cores, while a review ran up to four ngspice processes beside it
- run I: commit a6f0ffa (H with the path study and the review cases) on all 8 cores
- run J: commit a6f0ffa held to 2 cores with ``taskset -c 0,1``
- run F: ``pytest -s`` of the tests that print figures, in a clone of commit cc7b42f, whose characterisation code these tests exercise unchanged
- run K: commit bbe84b4 (the deck rewrite, the ideal reruns and the path delay row) on all 8 cores
- run L: commit c3f0ed9 held to 2 cores with ``taskset -c 0,1``. Between K and L only the sum of the path energy changed, and the refactors of commit a561520, so K's path energies are not quoted

Runs N, O, P, R, T, U, W, X, Y, AA, AD and AF ended with ``SIGNOFF OPEN``, as runs H to L did: everything passed except one energy item of signoff arcs at ss, which stands open as a 'tool:' row (below). The lock check passed, against the lock that now holds the path_delay row. Runs P and R built the same library, and the tables below come from run P unless they say otherwise. Figures of runs H to L that the repair changed are replaced here, and those that it did not change keep their runs.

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
     - 280 of 280
     - 280 of 280
     - 280 of 280
   * - worst delay or slew item with one ngspice value, and its share of the bound
     - sg13g2_nand2_1 A to Y rising delay (B=1) between grid points (950 ps, 25 fF): 343.5 against 354.5 ps (0.62)
     - sg13g2_nand2_1 A to Y rising delay (B=1) between grid points (1600 ps, 3.5 fF): 255.1 against 260.2 ps (0.39)
     - sg13g2_nand2_1 A to Y rising delay (B=1) between grid points (1600 ps, 110 fF): 668.5 against 688.9 ps (0.59)
   * - capacitance, leakage and energy items of signoff arcs (factor 1.35)
     - 71 of 71
     - 69 of 70, one open as a 'tool:' row
     - 68 of 68
   * - median error against the kit's tables, plain netlists (25 %)
     - 3.11 %
     - 2.74 %
     - 3.34 %
   * - internal energy at unseen points, worst ratio (1)
     - 0.143, sg13g2_mux2_1 S falling (A0=A1=0), a hidden edge, at 12.2 ps: 7.064 fJ in the table, 7.350 fJ in ngspice
     - 0.114, sg13g2_a21oi_2 A2 falling (A1=B1=0), a hidden edge, at 24.5 ps: 3.470 against 3.243 fJ
     - 0.501, sg13g2_xor2_1 B rising (A=0) at 2.24 ns and 1.70 pF: 22.52 against 23.52 fJ
   * - Ipower at unseen points, worst ratio (1)
     - 0.391
     - 0.297
     - 0.472
   * - worst Ipower peak (5 % or 20 µA)
     - sg13g2_mux2_1 S rising (A0=A1=1), a hidden edge, at 70.7 ps: 55.77 µA from the library, 47.95 µA in ngspice
     - sg13g2_a21oi_2 B1 rising (A1=1, A2=0) at 70.7 ps and 3.16 fF: 60.00 against 54.07 µA
     - sg13g2_xor2_1 A falling (B=0) at 70.7 ps and 8.66 fF: 222.2 against 212.7 µA
   * - worst Ipower charge (5 % or 2 fC), as a ratio
     - 0.141, sg13g2_mux2_1 S rising (A0=0, A1=1) at 0.118 ns and 0.10 pF
     - 0.162, sg13g2_xor2_1 B rising (A=0) at 0.167 ns and 0.10 pF
     - 0.159, sg13g2_nor4_2 B rising (A=C=D=0) at 44.7 ps and 49.5 fF
   * - direct runs of the unseen-point bench (energy and Ipower rows), and ngspice processes
     - 2,478 in 177
     - 2,480 in 175
     - 2,474 in 176
   * - path delay, worst ratio (1)
     - 0.830
     - 0.848
     - 0.663

Every row above comes from run P, except the counts of delay and slew items and of ngspice processes, which come from run AF. The bench compared every arc edge at its walk, which visits every slew and load interval (17 points on most edges), every hidden edge at every slew interval, and the grid cells of the path stages (32, 34 and 28 cells off the walk). No edge is left out of a PWL library. Worst delay or slew items are taken over the items where ngspice gave one value; where signoff ran several side states it gives a range, and the table must lie at the slowest one. The 38 peak cases of the draws and reviews hold (below).

The open item is ``sg13g2_a21oi_2/ss/energy/B1``. Signoff starts each hidden edge from the operating point of its old vector, and gives 0.85 fJ for B1 rising plus falling with A1=A2=1, against a table of 0.005 fJ. The cycle test, which stands in for it, in run F gives −0.005 fJ at a 10 ns period and 0.413 fJ at 1 µs (method notes, Opposite edge first).

Reviews of the unseen points
----------------------------

The walk does not visit every grid cell, so the unseen-point bench was also run with ``--every-cell`` at the midpoint of every grid cell of every arc edge and every slew interval of every hidden edge. No point passes 1 in run Q, and the review of the build of run O gave every figure of run Q as well. Run M, before the 10 fF points, held every midpoint too, and a reviewer's probes then found misses of sg13g2_inv_1 and sg13g2_nor4_2 between the midpoints (design review rows V-1 and V-2).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - figure
     - tt
     - ss
     - ff
   * - points, run Q (run M)
     - 9,714 (9,564)
     - 8,932 (8,782)
     - 10,346 (10,196)
   * - worst Ipower peak, run Q
     - 0.572, sg13g2_a21oi_2 B1 rising (A1=1, A2=0) at 0.283 ns and 59.2 fF: 232.2 against 220.7 µA
     - 0.652, sg13g2_buf_8 A falling at 0.167 ns and 3.16 fF: 332.3 against 345.4 µA
     - 0.716, sg13g2_nor4_2 A rising (B=C=D=0) at 70.7 ps and 22.9 fF: 356.8 against 371.1 µA
   * - worst Ipower peak, run M
     - 0.572, the same point
     - 0.652, the same point
     - 0.751, sg13g2_inv_1 A rising at 44.7 ps and 8.66 fF: 203.5 against 218.5 µA
   * - worst Ipower charge, run Q
     - 0.190, sg13g2_nor4_2 A rising at 1.55 ns and 0.10 pF
     - 0.162, sg13g2_xor2_1 B rising (A=0) at 0.167 ns and 0.10 pF
     - 0.258, sg13g2_nor4_2 A falling at 0.92 ns and 22.9 fF
   * - worst internal energy, run Q
     - 0.218, sg13g2_nor4_2 A rising at 2.24 ns and 0.10 pF: 7.21 against 6.77 fJ
     - 0.116, sg13g2_mux2_1 S falling (A0=1, A1=0) at 0.92 ns and 0.42 pF: 12.45 against 12.22 fJ
     - 0.524, sg13g2_mux2_1 A0 rising (A1=1, S=0) at 0.92 ns and 1.70 pF: 11.78 against 12.82 fJ
   * - points rerun for a lost input corner, run Q
     - 9
     - 4
     - 4
   * - ngspice CPU of the review, run Q
     - 526 s
     - 408 s
     - 534 s

Before the repair, on the library of b38fee7, the same review missed at 17 midpoints at ff (worst 1.39) and held at tt and ss (0.88 and 0.75), as the method notes (Peak between grid points) record with the rules that were tried. The random draw of run S found no miss: worst internal energy 0.095, 0.082 and 0.145, Ipower charge 0.124, 0.126 and 0.177 and Ipower peak 0.188, 0.141 and 0.388 at tt, ss and ff (the last sg13g2_a21oi_2 B1 rising with A1=1, A2=0 at 24.5 ps and 7.3 fF, 339.7 against 347.5 µA), with 4, 1 and 1 points rerun for a lost input corner. The worst figures are those that the reviewer had on commit 1903f1e, because none of them lies on the two cells that gained a load point.

The 38 cases of tests/cases/ipower_peaks.toml, which hold every point that missed in a draw or a review, all hold in tests/built/test_ipower_peaks.py in run P, and in run S, which printed their figures. The worst are the two points of sg13g2_nor4_2 D rising of row V-2 (0.74 and 0.73), and the points of sg13g2_inv_1 A rising near 8.66 fF now give 0.08 to 0.36, where they gave up to 1.59 before the repair.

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
     - P
   * - alpha_swap
     - Ipower ratio 10.27 to 10.38 over the three corners
     - P
   * - a21oi_rise_fall_swap
     - Ipower ratio 17.96 to 36.22 over the three corners
     - P
   * - nor4_length
     - caught by signoff arcs at tt, first by the capacitance of sg13g2_nor4_2 A (9.35 fF against 5.0 to 6.6 fF in ngspice)
     - P
   * - no_precondition
     - the cycle test fails
     - P

The five fault builds took 193 s in run P.

PWL library
-----------

The compress step keeps each waveform within 1 % of its peak current, 0.5 % of its charge and 0.5 % of VDD in its output voltage. In run P:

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
     - 11,194
     - 9, 34, 295
     - 441,131 of 2,669,480
     - 6.1
     - 18,357,205
     - 6
   * - ss
     - 10,360
     - 10, 33, 305
     - 389,011 of 2,337,400
     - 6.0
     - 16,345,834
     - 8
   * - ff
     - 11,868
     - 10, 34, 302
     - 465,501 of 2,944,755
     - 6.3
     - 19,430,529
     - 3

A waveform is written at full precision where rounding to six digits alone breaks its charge bound, because its charge nearly cancels. No waveform keeps every sample.

The slopes of the current at the unseen points carry no bound at this step, because the plan bounds them on the current through the package. The bench of run P printed them as below (median error of the library against ngspice, each side taken between 20 and 80 % of the peak, and the points past 5 %). Hidden currents are small and often of both signs, and at 210 to 255 hidden points a corner no slope was measured, because the current has no positive peak or a side of its pulse stays above 20 % of the peak. Against run H the rising side of the arcs moved from 3.6, 4.8 and 2.5 % to 3.2, 4.5 and 2.4 %, and the falling side from 20.5, 21.3 and 19.6 % to 19.6, 19.8 and 18.8 %.

.. list-table::
   :header-rows: 1

   * - corner
     - arcs, rising side
     - arcs, falling side
     - hidden, rising side
     - hidden, falling side
   * - tt
     - 3.2 %, 389 of 918
     - 19.6 %, 725 of 918
     - 25.7 %, 1057 of 1315
     - 14.1 %, 1075 of 1315
   * - ss
     - 4.5 %, 437 of 920
     - 19.8 %, 716 of 920
     - 26.0 %, 1061 of 1305
     - 13.3 %, 1056 of 1305
   * - ff
     - 2.4 %, 322 of 914
     - 18.8 %, 723 of 914
     - 25.0 %, 1078 of 1350
     - 14.5 %, 1122 of 1350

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
     - rising side 23.18 against 23.61 mA/ns (−1.8 %), falling side 14.52 against 14.88 mA/ns (−2.4 %), with the monotone peak; the blend's own peak gave −12.2 % and −4.3 % in run F; the library itself has a slew point at 0.14 ns
     - ``pytest -s`` in the working tree of commit 1903f1e
   * - settled transitions of eight slow-ramp points against 16 times the breakpoints
     - 0.12 to 0.28 of the arcs bound, at most 58.25 against 57.46 ps (sg13g2_xor2_1 A rising, B=0, ff, 2.0 ns, 2 fF); listed misses, every point by name in signoff/pending
     - F
   * - sg13g2_xor2_1 B falling (A=0), fall_transition against a direct run at 5 ps into no load and at 6 ps and 1 fF
     - 18.75 against 18.76 ps and 21.91 against 21.98 ps at tt, 29.97 against 30.01 ps and 35.05 against 35.15 ps at ss, at most 0.05 of the bound
     - AF
   * - sg13g2_xor2_1 B falling (A=0), output movement before B reaches its DC level
     - 2.32 % of the supply at ss (0.1 ns, 0 fF) and 2.19 % at ff (0.05 ns), against 2 %; listed miss
     - F
   * - sg13g2_nor4_2 A rising (B=C=D=0) at tt, 12.25 ps and 3.16 fF, supply peak of the creeping run against the same point run to two doublings
     - the first deck lost the end of its input ramp by 2.81 fs: 179.5 against 160.7 µA, 0.94 of the Ipower peak bound; the point as the sweep settles it, rerun with a lower step limit: 160.7 µA, under 0.01 of the bound; sg13g2_mux2_1 A0 falling (A1=1, S=0) at 20 ps into no load lost a corner by 4.3 fs and keeps both after its rerun
     - ``pytest -s`` in the working tree of commit 1903f1e
   * - points that the sweep ran again for a longer tail, a finer output edge, dense breakpoints over the whole ramp or a lost input corner
     - 78 points in 23 processes (tt), 74 in 12 (ss), 138 in 32 (ff), of which 10, 3 and 24 had lost a corner of their input ramp
     - P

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

Package reruns
--------------

In run X the ten paths of designs/csp.v ran again at tt with 2 nH between each supply source and its local rail. Every path pin made its edge against its local rails. The VSS current figures come from the ideal runs of the same build, where the rails do not move. The peak is the largest excursion over the half cycle of the edge, and the RMS is taken over the window of the method notes.

.. list-table:: Supply figures at tt, run X
   :header-rows: 1
   :widths: 10 10 16 16 16 16 16

   * - end
     - start edge
     - peak ground bounce, 2 nH (mV)
     - RMS ground bounce, 2 nH (mV)
     - peak VSS current, 0 nH (mA)
     - RMS VSS current, 0 nH (mA)
     - transient iterations, package run
   * - gt
     - rise
     - -62.8
     - 16.46
     - +1.251
     - 0.312
     - 2,839
   * -
     - fall
     - -74.3
     - 17.59
     - +1.488
     - 0.305
     -
   * - eq
     - rise
     - -62.9
     - 17.12
     - +1.251
     - 0.322
     - 2,586
   * -
     - fall
     - -74.5
     - 18.17
     - +1.488
     - 0.312
     -
   * - py
     - rise
     - -63.6
     - 17.03
     - +1.288
     - 0.318
     - 2,246
   * -
     - fall
     - -78.4
     - 19.86
     - +1.528
     - 0.334
     -
   * - zero
     - rise
     - -63.2
     - 17.66
     - +1.288
     - 0.329
     - 2,287
   * -
     - fall
     - -79.4
     - 19.83
     - +1.528
     - 0.338
     -
   * - pz
     - rise
     - -63.7
     - 16.93
     - +1.287
     - 0.322
     - 2,171
   * -
     - fall
     - -80.2
     - 20.15
     - +1.528
     - 0.334
     -
   * - y[6]
     - rise
     - -64.6
     - 20.14
     - +1.288
     - 0.377
     - 1,486
   * -
     - fall
     - -81.5
     - 23.88
     - +1.528
     - 0.403
     -
   * - y[5]
     - rise
     - -64.5
     - 20.08
     - +1.288
     - 0.379
     - 1,401
   * -
     - fall
     - -81.7
     - 23.88
     - +1.528
     - 0.405
     -
   * - y[2]
     - rise
     - -64.6
     - 20.04
     - +1.288
     - 0.381
     - 1,403
   * -
     - fall
     - -82.5
     - 23.95
     - +1.528
     - 0.405
     -
   * - y[7]
     - rise
     - -64.6
     - 20.04
     - +1.288
     - 0.381
     - 1,403
   * -
     - fall
     - -82.5
     - 23.95
     - +1.528
     - 0.405
     -
   * - y[0]
     - rise
     - -64.4
     - 19.99
     - +1.287
     - 0.381
     - 1,402
   * -
     - fall
     - -82.5
     - 24.01
     - +1.528
     - 0.405
     -

The largest excursion of the ground bounce is negative on every path and edge, where the current through the package falls after its peak, and the falling start gives the larger one on every path. The worst is 82.5 mV (6.9 % of VDD) on the falling start to y[0], and y[2] and y[7] round to the same. The supply droop equals the ground bounce within 10 nV on every path and edge, because every current of the deck returns through the two inductors. Against the slope of each run's own VSS current, 2 nH × dI/dt gives −63.63 and −80.09 mV on the path to y[6] where the run records −64.57 and −81.45 mV (run Z). The path delays behind the package are 0.3 to 3.9 % shorter than at ideal supplies. Where v(vss_i) swings below 0 V, v(vdd_i) rises by as much, so the local supply then exceeds VDD by twice the bounce. Which swing speeds which stage was not traced.

The ten package runs took 19,224 transient iterations and 75.2 CPU-s, beside 18,780 and 73.5 CPU-s for the ideal runs of the same corner, so the two variants took 38,004 of the budget of 60,000. In run Z, ``make study CORNERS="tt ss ff"`` on the build of run X ran the package variant at ss and ff as well. At ss the ten package runs took 25,393 transient iterations (88.4 CPU-s on 6 workers beside run Y), with peaks of −32.6 to −44.2 mV and RMS of 7.50 to 11.59 mV, and at ff 17,086 (58.6 CPU-s), with peaks of −107.8 to −121.7 mV and RMS of 31.94 to 43.18 mV. With the ideal runs, ss takes the most, 50,089, and the budget is that count with a fifth added.

The package-network row gave 0.0000 in run X: every sample over the middle of both ramps of the triangle lies on +40 and −40 mV to the digits printed, in 858 transient iterations. With the inductance written in µH, the fault build gave 99,900, so signoff counted the fault caught.

Rail element
------------

In run AA the rail step fitted the element between the rails of all 52 input vectors of the eight cells at each corner. Every fit holds the bound of 2 % of the admittance from 1 to 10 GHz, one branch where it can and two where one misses. The branch capacitances add up to the capacitance at 0.1 GHz within 1 % on every vector.

.. list-table:: Rail element at each corner in run AA: vectors with two branches, worst error of the fit (worst of one branch)
   :header-rows: 1

   * - cell
     - tt
     - ss
     - ff
   * - sg13g2_nand3_1
     - 1 of 8, 1.80 % (9.5 %)
     - 3 of 8, 1.81 % (19.6 %)
     - 1 of 8, 0.97 % (5.9 %)
   * - sg13g2_a21oi_2
     - 3 of 8, 1.48 % (7.0 %)
     - 5 of 8, 0.84 % (12.5 %)
     - 2 of 8, 1.31 % (3.4 %)
   * - sg13g2_xor2_1
     - 3 of 4, 1.08 % (15.2 %)
     - 4 of 4, 0.24 % (20.7 %)
     - 3 of 4, 0.67 % (9.4 %)
   * - sg13g2_mux2_1
     - 8 of 8, 0.91 % (23.5 %)
     - 8 of 8, 1.94 % (26.5 %)
     - 8 of 8, 0.32 % (17.9 %)
   * - sg13g2_nor4_2
     - 4 of 16, 0.38 % (36.0 %)
     - 4 of 16, 0.79 % (44.9 %)
     - 2 of 16, 1.96 % (23.6 %)
   * - sg13g2_buf_8
     - 2 of 2, 0.00 % (9.2 %)
     - 2 of 2, 0.01 % (15.9 %)
     - 2 of 2, 0.00 % (4.8 %)
   * - sg13g2_inv_1
     - 0 of 2, 0.78 % (0.8 %)
     - 0 of 2, 1.74 % (1.7 %)
     - 0 of 2, 0.34 % (0.3 %)
   * - sg13g2_nand2_1
     - 1 of 4, 1.08 % (2.3 %)
     - 3 of 4, 1.19 % (5.7 %)
     - 0 of 4, 1.35 % (1.4 %)

The holding resistance of the output runs from 121 Ω (sg13g2_buf_8 with A low) to 3.43 kΩ (sg13g2_xor2_1 with A high and B low) at tt, from 187 Ω to 5.00 kΩ at ss and from 95 Ω to 2.28 kΩ at ff. The step took 260 AC runs a corner, with ngspice CPU of 51.2, 47.5 and 37.1 s and process CPU of 5.8, 5.6 and 4.7 s at tt, ss and ff on 8 workers. AC runs take no transient iterations, so the step is counted in runs.

Run AB repeated the fits of run AA on every vector at every corner, with the same worst errors and branch counts, in 260 AC runs a corner and 64.2, 69.0 and 67.8 s of ngspice CPU at tt, ss and ff.

Supply term
-----------

In run AB the supply step reran every arc and hidden edge of the eight cells at its middle grid point at 0.94·VDD. At tt 136 edges took an exponent and 20 stayed unscaled: 19 whose peak at VDD lies under 0.1 µA, and sg13g2_nand3_1 B rising with A=1 and C=0, whose exponent is left out while its row stands (below). At ss 138 took one and 18 stayed unscaled, at ff 137 and 19.

.. list-table:: Exponent k of the supply term in run AB: arcs with a rising output, arcs with a falling output, hidden edges (with the count left unscaled)
   :header-rows: 1

   * - cell
     - tt
     - ss
     - ff
   * - sg13g2_nand3_1
     - 2.61 to 2.64; 3.28 to 3.35; 0.98 to 1.38 (9)
     - 2.73 to 2.81; 3.29 to 3.53; 0.96 to 6.35 (7)
     - 2.41 to 2.43; 2.91 to 2.95; -0.41 to 1.29 (8)
   * - sg13g2_a21oi_2
     - 2.44 to 2.79; 2.74 to 3.18; 0.60 to 1.00 (3)
     - 1.56 to 2.94; 3.02 to 3.45; 0.14 to 1.05 (3)
     - 2.33 to 2.59; 2.35 to 2.83; 0.69 to 1.29 (3)
   * - sg13g2_xor2_1
     - 1.18 to 2.35; 2.90 to 3.22
     - 1.14 to 3.16; 3.17 to 3.43
     - 2.17 to 2.70; 2.63 to 2.88
   * - sg13g2_mux2_1
     - 2.88 to 3.16; 2.93 to 2.95; 0.97 to 2.11 (2)
     - 2.04 to 3.22; 2.16 to 3.20; 0.98 to 2.12 (2)
     - 2.62 to 2.68; 2.67 to 2.70; 0.93 to 1.97 (2)
   * - sg13g2_nor4_2
     - 1.58 to 2.96; 2.81 to 2.84; 0.50 to 1.89 (4)
     - 1.60 to 3.01; 2.98 to 3.04; 0.58 to 1.84 (4)
     - 1.66 to 2.75; 2.41 to 2.45; 0.51 to 3.02 (4)
   * - sg13g2_buf_8
     - 3.01; 2.96
     - 3.22; 3.17
     - 2.66; 2.64
   * - sg13g2_inv_1
     - 2.53; 2.79
     - 2.72; 3.04
     - 2.40; 2.55
   * - sg13g2_nand2_1
     - 2.61 to 2.62; 3.21; 0.98 to 0.99 (2)
     - 2.73 to 2.76; 3.44 to 3.45; 0.97 to 0.98 (2)
     - 2.41; 2.86 to 2.87; 0.99 to 1.00 (2)

Most arcs take 2.4 to 3.5. A few arcs with a rising output take less (sg13g2_xor2_1 A rising with B=0 at tt, 1.18, and sg13g2_nor4_2 B falling with A=C=D=0, 1.58). Hidden edges take 0.5 to 2.1 at tt, most of them near 1. The outliers are hidden edges of a few tenths of a µA (sg13g2_nand3_1 B rising with A=C=0 at ss, 6.35, and B rising with A=1, C=0 at ff, −0.41).

The step took 16 runs a corner (a leakage run and an edge deck of each cell): 111,053 transient iterations at tt, 110,632 at ss and 113,612 at ff, against the budget of 136,000, with ngspice CPU of 17.0, 17.0 and 17.2 s and process CPU of 3.3, 4.0 and 4.2 s on 8 workers.

In run AC the check at 0.97·VDD reran all 156 edges at tt (111,388 transient iterations, 17.4 s of ngspice CPU). Of the 137 edges with an exponent, the peak that k predicts misses the direct run by 1.03 % at most (sg13g2_mux2_1 S falling with A0=0, A1=1, and sg13g2_nor4_2 B falling with the others low). As a share of the change that the direct run shows, one edge misses past 40 %: sg13g2_nand3_1 B rising with A=1 and C=0, a hidden edge of 0.19 µA, whose k is 0.694 at 0.94·VDD and 0.468 at 0.97·VDD, 47.9 % of the change. It stands as ``study:supply:tt/sg13g2_nand3_1/B.A1.C0.rise``. The next are 26.9 % (sg13g2_nor4_2 B falling, A=C=D=0) and 24.7 % (sg13g2_a21oi_2 A1 rising, A2=0, B1=1). Every edge left unscaled at tt stays under 0.1 µA at 0.97·VDD too.

Pin charge in held states
-------------------------

At 0.1 ns and 5 fF the largest pin charge over the arc states gives the Liberty capacitance of every input pin at tt in run AC. The least over all states of a pin is much lower on the cells with stacks:

.. list-table:: Pin capacitance in Liberty and the least charge over the swing of any state, divided by VDD, at tt in run AC
   :header-rows: 1

   * - pin
     - Liberty
     - least state
   * - sg13g2_nand3_1 A, B, C
     - 3.745, 3.684, 3.674 fF
     - 2.366, 2.244, 2.782 fF
   * - sg13g2_a21oi_2 A1, A2, B1
     - 6.582, 6.344, 6.718 fF
     - 4.258, 5.061, 3.979 fF
   * - sg13g2_xor2_1 A, B
     - 5.898, 5.345 fF
     - 5.786, 4.908 fF
   * - sg13g2_mux2_1 A0, A1, S
     - 3.521, 3.521, 6.109 fF
     - 2.024, 2.024, 5.398 fF
   * - sg13g2_nor4_2 A, B, C, D
     - 6.570, 6.579, 6.595, 6.716 fF
     - 5.027, 3.671, 3.662, 3.883 fF
   * - sg13g2_buf_8 A
     - 9.687 fF
     - 9.687 fF
   * - sg13g2_inv_1 A
     - 3.748 fF
     - 3.746 fF
   * - sg13g2_nand2_1 A, B
     - 3.747, 3.687 fF
     - 2.368, 2.782 fF

The S pins of the sixteen sg13g2_mux2_1 of the first stage sit in the states that draw 5.40 fF, against 6.11 fF in Liberty.

Reference network
-----------------

In run AB the smallest qualifying path at tt was path6 (y[5], 21 instances, tied with path7 to path9 and the first of them by name). Its AC run with the start pin low gave 52.2 Ω and 222.8 fF, which one series branch fits within 21.4 % of the admittance from 1 to 10 GHz, because the path's capacitance falls from 248 fF at 0.1 GHz to 180 fF at 10 GHz in the same AC run. With the start pin high it gave 54.3 Ω and 212.7 fF (22.1 %). The reference network is that branch across the rails with 2 nH on each supply pin, whose loop of 4 nH and 222.8 fF rings near 5.3 GHz. The plan's figure was about 55 Ω and 220 fF, the series equivalent of the y[6] deck at one frequency near 4.5 GHz, where the same kind of AC run gives 55.3 Ω and 224.6 fF at 4.47 GHz.

Element check in the time domain
--------------------------------

In run AC every cell at tt ran its first arc, both edges, at the middle slew (0.1 ns, 0.06 ns for sg13g2_buf_8) and at 0, 15 and 150 fF, transistor deck against macro deck behind the reference network. Every one of the 48 cases holds within 3 mV or 10 % on both lobes. The table gives the worst ratio of each cell over its six cases for the model and for the variants beside it.

.. list-table:: Worst lobe ratio of each cell over its six cases in run AC (bound 1)
   :header-rows: 1

   * - cell
     - element and supply term
     - bare source
     - element alone
     - element before the edge, with supply term
   * - sg13g2_nand3_1
     - 0.437
     - 0.455
     - 0.450
     - 0.424
   * - sg13g2_a21oi_2
     - 0.437
     - 0.319
     - 0.304
     - 0.356
   * - sg13g2_xor2_1
     - 0.149
     - 0.113
     - 0.143
     - 0.223
   * - sg13g2_mux2_1
     - 0.164
     - 0.082
     - 0.124
     - 0.198
   * - sg13g2_nor4_2
     - 0.629
     - 0.101
     - 0.272
     - 0.481
   * - sg13g2_buf_8
     - 0.873
     - 2.621
     - 2.092
     - 1.151
   * - sg13g2_inv_1
     - 0.373
     - 0.056
     - 0.262
     - 0.303
   * - sg13g2_nand2_1
     - 0.233
     - 0.234
     - 0.232
     - 0.231

Only sg13g2_buf_8 moves the rails far enough for the element and the supply term to matter. Its bare source misses by up to 2.62 (A falling into 150 fF, −65.76 against −54.98 mV), the element alone by up to 2.09, and with the supply term it holds at 0.87 (A rising into 150 fF, lobes +30.89 and −31.48 mV against +33.84 and −32.38 mV). On the small cells the bounce stays within a few millivolts and every variant holds, but at 150 fF the element with its port branch and the supply term together take the low lobe in by up to 1.9 mV (sg13g2_nor4_2 A rising, −5.66 against −7.55 mV, 0.63), where the bare source is nearer. With the element of the vector before the edge, sg13g2_buf_8 A rising into 150 fF misses at 1.15, which is why the model takes the vector after it. The check took 240 runs, 402,557 transient iterations and 28.4 s of ngspice CPU on 8 workers (``python -m halo_rail.macro`` on the build of run AB).

Replay cases
------------

In run AC each case replayed the cells' own currents from their metered ideal-supply run behind 2 nH per supply pin. The table gives the lobes of v(vss_i) in mV and the lobe ratio against 3 mV or 10 %.

.. list-table:: Replay cases at tt in run AC
   :header-rows: 1

   * - case
     - transistor
     - bare sources
     - elements
     - elements and supply term
   * - probe 1, rising start
     - +2.58, −4.34
     - 62.3
     - 0.207
     - +1.96, −3.73 (0.207)
   * - probe 1, falling start
     - +2.89, −6.19
     - 62.7
     - 0.710
     - +3.84, −8.01 (0.607)
   * - probe 2, rising start
     - +31.92, −19.41
     - 58.2
     - 2.038
     - +26.27, −18.78 (1.771)
   * - probe 2, falling start
     - +55.02, −43.55
     - 33.8
     - 3.650
     - +41.60, −52.44 (2.439)
   * - sg13g2_mux2_1 S rising, alone
     - +5.82, −7.98
     - 93.0
     - 0.583
     - +3.98, −8.11 (0.614)
   * - sg13g2_mux2_1 S falling, alone
     - +4.48, −12.33
     - 93.3
     - 0.337
     - +3.53, −11.89 (0.318)
   * - y[6], rising half
     - +43.94, −64.57
     - 45.1
     - 3.843
     - +44.22, −72.99 (1.304)
   * - y[6], falling half
     - +46.72, −81.45
     - 32.2
     - 4.485
     - +55.69, −90.75 (1.921)

Probe 1 holds on both edges. The bare sources have nothing across the rails, so every step of the sampled current reaches the inductors as L·dI/dt (140 to 290 mV). Probe 2 and y[6] miss, and stand as listed misses. On both, the elements alone ring back deeper than the transistors (probe 2 falling, −59.45 against −43.55 mV), and the supply term takes most of that off but also takes the high lobe of probe 2 down by 5.8 and 13.7 mV. In a run of the probe 2 decks outside the step, the element ratio went from 2.04 and 3.65 to 3.13 and 5.50 without the port branch and to 0.83 and 3.35 with the whole 150 fF in it, so the branch of a large port load carries much of the error. The cause on y[6] is not traced. The sg13g2_mux2_1 case alone on 2 nH holds on its lobes, but the slopes of the current through LVDD miss 4 % on the rising side by 6.2 and 6.4 %. The metered y[6] run behind 2 nH gave the package run's peaks to the digit (−64.572 and −81.451 mV). The cases took 38 runs, 426,412 transient iterations and 37.7 s of ngspice CPU on 8 workers. The three replays of a probe edge take about 56,000 of them, because every sample of the metered run becomes a breakpoint of its source.

A user's design
---------------

tests/cases/cmp8.v is an eight-bit compare with a conditional complement, written as two levels of modules (a bit cell, a nibble and the top) with two cells named inside the nibble. It has four outputs, and its start port ``inv`` drives an XOR in every bit. At tt it maps to 68 cells (19 sg13g2_inv_1, 25 sg13g2_nand2_1, 5 sg13g2_nand3_1, 2 sg13g2_nor4_2 and 17 sg13g2_xor2_1) with the SDC of designs/csp.v. Its four outputs give ten paths: par gives seven and gt, ne and ne_low one each. Every path from ``inv`` gains, in its deck, the cells of the start net that write_path_spice leaves out. Run V gave the delays below, and no path misses 10 % of ngspice.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 8 14 14 8

   * - start
     - end
     - OpenSTA rising (ps)
     - ngspice rising (ps)
     - ratio
     - OpenSTA falling (ps)
     - ngspice falling (ps)
     - ratio
   * - inv
     - par
     - 690.2
     - 642.8
     - 0.738
     - 794.1
     - 789.7
     - 0.056
   * - inv
     - gt
     - 577.9
     - 548.8
     - 0.531
     - 685.3
     - 655.0
     - 0.462
   * - inv
     - ne
     - 555.8
     - 534.3
     - 0.404
     - 664.9
     - 649.3
     - 0.240
   * - inv
     - ne_low
     - 451.3
     - 426.3
     - 0.586
     - 537.4
     - 516.4
     - 0.407
   * - inv
     - par
     - 677.5
     - 630.4
     - 0.748
     - 788.0
     - 786.9
     - 0.013
   * - b[0]
     - par
     - 729.9
     - 728.8
     - 0.015
     - 627.3
     - 575.1
     - 0.909
   * - b[4]
     - par
     - 723.7
     - 726.2
     - 0.033
     - 614.6
     - 564.6
     - 0.885
   * - b[1]
     - par
     - 696.0
     - 679.2
     - 0.247
     - 618.9
     - 589.6
     - 0.498
   * - b[2]
     - par
     - 704.0
     - 691.2
     - 0.186
     - 612.7
     - 580.8
     - 0.549
   * - inv
     - par
     - 695.4
     - 676.1
     - 0.285
     - 629.2
     - 598.0
     - 0.521

The worst ratio is 0.909, on the falling start from b[0]. OpenSTA is slower than ngspice on 19 of the 20 edges. Stage delays are a median 5.0 % long and at worst 32.8 % (sg13g2_inv_1 on the path from inv, 44.3 against 33.3 ps). Path energy from report_power is a median 3.2 % below ngspice and at worst 7.4 % (264.7 against 285.9 fJ), where designs/csp.v gives 3 % above. Five paths qualify for the bounce bound. The other five hold a load cell of the start net at 40.2 ps, within 1 % of the grid slew of 40 ps. The ten runs took 21,722 transient iterations. The design is not a signoff bench.

The review of the change (design review rows W-7 to W-13) ran 14 designs of its own, and two adders among them miss the path delay bound on falling starts (worst ratio 1.577). The cause is in OpenSTA's slew propagation across the ``when`` states of a pin pair, as row W-12 gives, and it stays open.

Cost
----

The characterisation budget is held on ngspice's own count of transient iterations, which every run prints with rusage and which a cached result carries with it. The eight cells took the counts below in runs P and R alike, and the count does not move with the load of the machine, while the CPU time of the same work does. The budget is 8.0 M a corner, so tt and ff are over it, and ``study:budget:characterise`` stays open with where the iterations go. The characterise step now prints that split itself.

.. list-table::
   :header-rows: 1

   * - corner
     - transient iterations
     - load axes
     - first runs, plain arcs
     - first runs, creeping arcs
     - first runs, hidden (plain and creeping)
     - reruns
     - CPU, run P (8 cores)
     - CPU, run R (2 cores)
   * - tt
     - 8.883 M
     - 0.189 M
     - 3.618 M
     - 3.790 M
     - 0.662 and 0.528 M
     - 0.097 M
     - 883.6 s
     - 585.7 s
   * - ss
     - 7.756 M
     - 0.129 M
     - 3.113 M
     - 3.250 M
     - 0.665 and 0.522 M
     - 0.076 M
     - 690.8 s
     - 588.3 s
   * - ff
     - 10.059 M
     - 0.240 M
     - 4.096 M
     - 4.291 M
     - 0.664 and 0.543 M
     - 0.225 M
     - 601.4 s
     - 647.5 s

The repair added 0.175, 0.148 and 0.231 M to the counts of commit b38fee7 (8.708, 7.608 and 9.828 M, which the move of the breakpoints into their own module left the same to the last digit at every corner and in every cell). Of that, the 10 fF points took 0.121, 0.107 and 0.138 M in sg13g2_nor4_2 and 0.029, 0.025 and 0.032 M in sg13g2_inv_1, the 60 ps slew point 0.017, 0.014 and 0.019 M in sg13g2_buf_8, and the points rerun for a lost input corner the rest. sg13g2_a21oi_2 takes the most at every corner (2.070, 1.801 and 2.346 M).

.. list-table::
   :header-rows: 1

   * - item
     - run P (8 cores)
     - run R (2 cores)
     - run W (8 cores)
     - run X (8 cores)
     - run Y (2 cores)
     - run AA (8 cores)
     - run AD (8 cores)
   * - characterise step CPU, tt, ss, ff, at the same counts
     - 883.6, 690.8, 601.4 s
     - 585.7, 588.3, 647.5 s
     - 1057.8, 840.4, 1280.9 s
     - 1108.2, 893.5, 1249.8 s
     - 1052.7, 914.4, 1239.2 s
     - 978.2, 740.2, 851.2 s
     - 1160.0, 1073.3, 1307.1 s
   * - compress step CPU, three corners
     - 64.0 s
     - 49.1 s
     - 114.6 s
     - 109.5 s
     - 104.5 s
     - 78.6 s
     - 119.2 s
   * - unseen-point bench CPU (ngspice and its own process), tt, ss, ff; about 2,480 direct runs and 1.7 to 1.8 M transient iterations a corner
     - 177.1, 174.3, 187.7 s
     - 157.6, 167.2, 184.1 s
     - 330.5, 337.5, 328.6 s
     - 311.1, 304.7, 309.4 s
     - 256.5, 260.4, 244.9 s
     - 189.5, 186.2, 193.9 s
     - 348.1, 359.4, 349.2 s
   * - map and time steps, three corners (budget one CPU-minute)
     - 2.6 s and 8.7 s
     - 1.7 s and 7.2 s
     - 3.2 s and 13.0 s
     - 3.2 s and 12.4 s
     - 2.9 s and 11.8 s
     - 2.6 s and 8.6 s
     - 3.5 s and 13.9 s
   * - ideal and package runs at tt, rerun step ngspice CPU at 38,004 transient iterations
     -
     -
     -
     - 148.7 s
     - 137.0 s
     - 81.3 s
     - 131.2 s
   * - rail step, ngspice and process CPU, tt, ss, ff (260 AC runs a corner)
     -
     -
     -
     -
     -
     - 57.0, 53.1, 41.8 s
     - 81.7, 79.7, 72.4 s
   * - supply step, ngspice and process CPU, tt, ss, ff (16 runs and about 111,000 transient iterations a corner)
     -
     -
     -
     -
     -
     -
     - 17.9 and 4.1, 17.7 and 3.9, 16.8 and 3.6 s
   * - signoff faults
     - 193 s
     - 292 s
     - 391 s
     - 343 s
     - 504 s
     - 258 s
     - 501 s
   * - pytest
     - 74.4 s (886 tests)
     - 83.3 s (886 tests)
     - 112.0 s (935 tests)
     - 121.8 s (995 tests)
     - 124.0 s (995 tests)
     - 112.3 s (1023 tests)
     - 132.3 s (1198 tests)
   * - tests/built
     - 47.2 s (94 tests)
     - 35.1 s (94 tests)
     - 100.8 s (113 tests)
     - 120.3 s (118 tests)
     - 109.3 s (118 tests)
     - 70.3 s (142 tests)
     - 149.5 s (207 tests)
   * - whole ``.ci/run``
     - 911 s
     - 1875 s
     - 1542 s
     - 1538 s
     - 3235 s
     - 1155 s
     - 1897 s

Run AD adds the supply step at every corner (16 runs, about 111,000 transient iterations and 21 CPU-s a corner), the reference network (2 AC runs), 175 unit tests and 65 tests in tests/built, among them the check of k at 0.97·VDD (111,388 transient iterations), the element check (240 runs, 402,557 transient iterations) and the replay cases (38 runs, 426,412 transient iterations). The fault builds that characterise one cell now run its rail and supply steps too. It ran the same counts of the characterise step as run AA and took 1.19, 1.45 and 1.54 times its CPU for them, so most of the rise to 1897 s is the machine's. The unit tests took 132.3 s in run AD, past the plan's two minutes, and 117.5 s alone on the machine on the same code.

Run AA adds the rail step, 260 AC runs a corner (about 50 s of ngspice CPU), and 28 unit tests and 24 tests in tests/built. It ran the same counts as run P and took 1155 s on 8 cores, because the machine ran faster again that hour: its characterise step took 0.88, 0.83 and 0.68 times the CPU of run X for the same counts. Runs X and Y ran the same counts of transient iterations as run P at every corner. Of its own work the change adds the ten package runs at tt (19,224 transient iterations, 75.2 CPU-s in run X), the package-network bench (858 iterations, 0.02 CPU-s) with its fault, 60 unit tests and 5 tests in tests/built. Run Y took 3235 s on 2 cores, 1.7 times run R, while its characterise step took 1.55 to 1.91 times run R's CPU for the same counts. On 8 cores the same step took 1.25 to 2.08 times run P's CPU in run X.

Run W ran the same counts of transient iterations as run P at every corner, alone on the machine, and took 1.2 to 2.1 times its CPU for them, so the machine ran slower that day, and every step's CPU rose with it. Of its own work the change adds the OpenSTA sessions of the path choice to the time step (4 s at three corners) and 19 tests to tests/built, which time six small designs at tt, map four of them and rerun five. Runs T (1478 s) and U (1502 s) shared the machine with the review and with the runs of the working tree. No run on 2 cores was made for this change. Run O took 924 s and run N 847 s on 8 cores. The CPU time of the characterise step moved by up to 27 % between runs O and P at one corner for the same count of iterations. The reviews with ``--every-cell`` cost 5.8 to 7.5 M transient iterations a corner in run M (413 to 479 ngspice CPU-s), which is why CI does not run them.

The ten ideal runs of a corner, with the ten package runs where they run, are held to 60,000 transient iterations (method notes, Package reruns). The ideal runs took the counts below in runs K and L, and the same again in the signoff bench and in runs N, P, R and X. The decks of run X write the rail voltages as well, take a pivot threshold of 1e-1 and start at gmin stepping, and kept the counts of every corner.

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

CI must end within 60 minutes, and it did in every run. The plan budgets 15 minutes on 8 cores and 50 on 2. Runs O and P took just over 15 minutes (924 and 911 s), runs T to X about 25 minutes (1478 to 1542 s), run AA 19 minutes and run Y 54 minutes on 2 cores, so the budget of CI time stands open (``study:budget:ci_time``). Run H shared the machine with a review that ran up to four ngspice processes beside it, and its times are low only against run I, which ran alone. Run R shared the machine with the review of run Q, which was held to the other six cores.

Open
----

The 2 nH package reruns are built at tt and give the transistor-level bounce, and the rail step fits the element between the rails of every cell, but the rest of the macro model and the report are not built, so no macro-model figure exists yet. The plan's budget of CI time is not met on this machine (``study:budget:ci_time``). On a user's design the path delays can miss 10 % of ngspice where OpenSTA takes a stage's output slew from the slowest ``when`` state of its pin pair (design review row W-12), and signoff judges the bound on designs/csp.v alone. They stand in signoff/pending, together with the characterisation budget, the 'tool:' row of signoff's energy item at ss, the later release, and the listed misses: the settling rule on the creeping net3 of sg13g2_mux2_1 at tt, the settled transitions of the slow-ramp points, the sg13g2_xor2_1 output that moves ahead of its DC level, and the first path stage alone at OpenSTA's lumped load. The repair took off the list the two edges left out of the PWL libraries, the about words of the locked rows, the rising slope of the sg13g2_buf_8 case, the lost ramp end of a creeping run and the 23 points of the review at ff.
