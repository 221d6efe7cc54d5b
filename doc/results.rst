Results
=======

The library holds all eight cells at tt, ss and ff, in Liberty and as a PWL library of Ipower waveforms. Every figure below names the run that made it. The runs are ``.ci/run`` on a clean clone with an empty HOME, on 2026-12-20, with the shared folder beside the clone, so signoff compared the lock, unless the list says otherwise:

- run A: commit cc7b42f on all 8 cores of the machine
- run B: commit cc7b42f held to 2 cores with ``taskset -c 0,1``, so the build ran 2 ngspice workers
- run C: commit cc7b42f on 8 cores again, started a few minutes after run A ended
- runs D and E: commit de7b5a3, which has the time-step change without the metered load charge, on 8 and on 2 cores
- run F: ``pytest -s`` of the tests that print figures, in the clone of run A
- run G: the transient iterations of the characterise step, counted with ngspice's rusage command added to a copy of the edge deck outside the repository, at tt and ff for commits 83e3efc and de7b5a3 and at tt for commit cc7b42f

Runs A to E ended with ``SIGNOFF OPEN``: everything passed except one energy item of signoff arcs at ss, which stands open as a 'tool:' row (below). The lock check passed. Every signoff figure came out the same in runs A, B and C, and in runs D and E.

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
   * - worst delay or slew item, error and share of the bound
     - sg13g2_inv_1 A to Y falling slew between grid points (550 ps, 10 fF): 127.2 against 132.2 ps, −3.8 % (0.76)
     - sg13g2_mux2_1 A1 to X rising slew (A0=1, S=1) between grid points (550 ps, 1 fF): 57.6 against 59.5 ps, −3.2 % (0.64)
     - sg13g2_a21oi_2 B1 to Y falling delay (A1=A2=0) between grid points (1600 ps, 10 fF): 130.2 against 134.1 ps, −2.9 % (0.59)
   * - capacitance, leakage and energy items of signoff arcs (factor 1.35)
     - 71 of 71
     - 69 of 70, one open as a 'tool:' row
     - 68 of 68
   * - median error against the kit's tables, plain netlists (25 %)
     - 3.06 %
     - 2.67 %
     - 3.27 %
   * - internal energy at unseen points, worst ratio (1)
     - 0.107, sg13g2_xor2_1 A rising (B=0) at 2.24 ns and 0.85 pF: 8.685 fJ in the table, 8.472 fJ in ngspice
     - 0.075, sg13g2_nor4_2 B rising (A=1, C=D=0), a hidden edge, at 0.118 ns: −0.931 against −1.080 fJ
     - 0.501, sg13g2_xor2_1 B rising (A=0) at 2.24 ns and 1.70 pF: 22.52 against 23.52 fJ
   * - Ipower at unseen points, worst ratio (1)
     - 0.657
     - 0.427
     - 0.916
   * - worst Ipower peak (5 % or 20 µA)
     - sg13g2_a21oi_2 B1 rising (A1=1, A2=0) at 0.118 ns and 49.5 fF: 288.3 µA from the library, 301.5 µA in ngspice
     - sg13g2_nor4_2 A falling (B=C=D=0) at 5.9 ps and 0.85 pF: 448.6 against 439.2 µA
     - sg13g2_a21oi_2 B1 rising (A1=A2=0) at 5.9 ps and 1 fF: 140.7 against 159.1 µA
   * - worst Ipower charge (5 % or 2 fC), as a ratio
     - 0.129, sg13g2_nand3_1 C rising (A=B=1) at 0.118 ns and 49.5 fF
     - 0.107, sg13g2_xor2_1 B rising (A=0) at 2.24 ns and 0.42 pF
     - 0.150, sg13g2_xor2_1 B rising (A=0) at 0.118 ns and 49.5 fF

Every row above comes from run A. Runs D and E, and the runs of commit 031106d in the previous version of this note, gave the same items, kit medians and Ipower ratios at every corner within 0.002, with the same worst points. The internal energy ratios were 0.491, 0.154 and 0.610 there, at sg13g2_buf_8 into 3.4 to 13.6 pF, because the load charge was then taken as Cn·VDD or Cp·VDD while the supply charge came from the run's samples, and the tables and the direct runs each carried their own share of that error (method notes, Measurements). The unseen-point bench compared 572 points at each corner, every arc edge at five points and every hidden edge at three slews. At ff the Ipower row left out the five points of sg13g2_nor4_2 D rising with A=B=C=0, which the PWL library leaves out (pending row ``study:pwl:ff/sg13g2_nor4_2/D.A0.B0.C0.rise``, ratio 1.149 measured before it was left out).

The open item is ``sg13g2_a21oi_2/ss/energy/B1``. Signoff starts each hidden edge from the operating point of its old vector, and gives 0.85 fJ for B1 rising plus falling with A1=A2=1, against a table of 0.005 fJ. The cycle test of run C, which stands in for it, gives −0.005 fJ at a 10 ns period and 0.413 fJ at 1 µs (method notes, Opposite edge first).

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
     - A and B
   * - alpha_swap
     - Ipower ratio 10.27 to 10.38 over the three corners; the fault's bench took all but 2 of its decks at each corner from the cache
     - A and B
   * - a21oi_rise_fall_swap
     - Ipower ratio 18.2 to 36.5 over the three corners; every deck of the fault's bench came from the cache
     - A and B
   * - nor4_length
     - 18 items of signoff arcs fail at tt, among them rising delays and slews of sg13g2_nor4_2 up to +34.6 % (Y rising as A falls at 140 ps into 2 fF) and the capacitance of A (9.35 fF against 5.0 to 6.6 fF)
     - A and B
   * - no_precondition
     - the cycle test fails
     - A and B

PWL library
-----------

The compress step keeps each waveform within 1 % of its peak current, 0.5 % of its charge and 0.5 % of VDD in its output voltage. In run A:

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
     - 8,424
     - 9, 34, 292
     - 334,964 of 2,130,600
     - 6.4
     - 13,921,397
     - 4
   * - ss
     - 7,748
     - 10, 34, 305
     - 295,434 of 1,863,638
     - 6.3
     - 12,376,949
     - 6
   * - ff
     - 8,814
     - 10, 35, 301
     - 347,129 of 2,307,054
     - 6.6
     - 14,470,627
     - 0

A waveform is written at full precision where rounding to six digits alone breaks its charge bound, because its charge nearly cancels. No waveform keeps every sample.

The slopes of the current at the unseen points carry no bound at this step, because the plan bounds them on the current through the package. The bench of run A printed them as below (median error of the library against ngspice, each side taken between 20 and 80 % of the peak, and the points past 5 %). Hidden currents are small and often of both signs, and at 30 to 43 hidden points a corner no slope was measured, because the current has no positive peak or a side of its pulse stays above 20 % of the peak.

.. list-table::
   :header-rows: 1

   * - corner
     - arcs, rising side
     - arcs, falling side
     - hidden, rising side
     - hidden, falling side
   * - tt
     - 2.3 %, 93 of 260
     - 19.1 %, 192 of 260
     - 17.4 %, 205 of 272
     - 10.2 %, 203 of 272
   * - ss
     - 2.6 %, 99 of 260
     - 19.6 %, 210 of 260
     - 16.8 %, 206 of 269
     - 7.8 %, 175 of 269
   * - ff
     - 2.5 %, 91 of 255
     - 16.9 %, 175 of 255
     - 19.8 %, 205 of 282
     - 9.5 %, 218 of 282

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
     - tests/built in the clone of run A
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
   * - points that the sweep ran again for a longer tail, a finer output edge or dense breakpoints over the whole ramp
     - 58 points in 16 processes (tt), 63 in 10 (ss), 103 in 26 (ff)
     - A
   * - tables against a build of commit 83e3efc, largest change as a share of the bound (delay and transition 5 % or 2 ps, energy 5 % or 2 fJ)
     - delay 0.05 (tt), 0.02 (ss), 0.04 (ff); transition 0.14, 0.07, 0.22 (sg13g2_mux2_1 A0 rising at ff, 2.5 ns and 2 fF, which the old code refined); energy 3.6, 2.1 and 6.2 at the heaviest loads of sg13g2_buf_8, where the metered load charge removed the step error, with medians of 0.004 to 0.006
     - A

Cost
----

The characterise step prints the CPU time of its ngspice runs and of its own process for each corner, and the CPU time of the creeping edges apart. The budget for the eight cells at one corner is 12 CPU-minutes (720 s). It is judged on the 8-core run, as CI runs it. Run A missed it at tt and ff, and run C at ff by 7 s, while run D met it at every corner by 106 s or more. The budget of the unseen-point bench is 3 CPU-minutes a corner, and it held at every corner. CI must end within 20 minutes on this machine and within 50 minutes on 2 cores, and it did in every run.

.. list-table::
   :header-rows: 1

   * - item
     - run A (8 cores)
     - run B (2 cores)
     - run C (8 cores)
     - run D (8 cores)
     - run E (2 cores)
   * - characterisation CPU, tt
     - 737.1 s (ngspice 701.2 s, creeping edges 366.9 s)
     - 578.0 s (552.5 s, 294.6 s)
     - 589.3 s (557.7 s, 281.6 s)
     - 538.9 s (515.3 s, 271.5 s)
     - 518.1 s (494.4 s, 258.5 s)
   * - characterisation CPU, ss
     - 650.3 s (612.8 s, 317.8 s)
     - 547.5 s (523.3 s, 276.8 s)
     - 528.1 s (497.1 s, 259.8 s)
     - 488.0 s (465.2 s, 242.8 s)
     - 452.2 s (432.2 s, 226.9 s)
   * - characterisation CPU, ff
     - 815.0 s (776.4 s, 403.9 s)
     - 695.5 s (664.8 s, 343.4 s)
     - 726.7 s (690.0 s, 361.6 s)
     - 613.3 s (586.8 s, 304.3 s)
     - 619.5 s (595.8 s, 307.4 s)
   * - characterisation wall time, three corners
     - 350.1 s
     - 931.1 s
     - 304.1 s
     - 257.9 s
     - 814.2 s
   * - compress step CPU, three corners
     - 74.5 s
     - 54.5 s
     - 65.1 s
     - 56.0 s
     - 58.8 s
   * - unseen-point bench CPU (ngspice and its own process), tt, ss, ff
     - 95.2, 96.0, 100.8 s
     - 85.4, 85.5, 99.0 s
     - 116.8, 113.1, 123.5 s
     - 83.4, 81.0, 85.0 s
     - 86.5, 85.1, 91.1 s
   * - signoff faults
     - 257 s
     - 308 s
     - 224 s
     - 195 s
     - 348 s
   * - pytest
     - 77.0 s (557 tests)
     - 79.0 s
     - 80.9 s
     - 20.2 s (539 tests)
     - 23.6 s
   * - whole ``.ci/run``
     - 856 s
     - 1593 s
     - 781 s
     - 614 s
     - 1462 s

The work of runs A and C is the same to within 1.3 % of D's by the iteration count of run G, and the compress step, whose work did not change at all, took 74.5 s in run A against 56.0 s in run D. The CPU time of the same work therefore moved by a third with the load of the machine over an afternoon. Builds of commit 83e3efc on this machine on the same day took 663.6 to 753.6 s at tt and 723.3 to 891.0 s at ff, and the review's clean-clone run of that commit took 740.8 s and 855.6 s.

Run G counts transient iterations instead, which do not depend on that load. Over the sweep and its reruns (the load-axis probe is left out) the step took 7.78 M iterations at tt and 8.78 M at ff with commit 83e3efc, and 6.81 M and 7.66 M with commit de7b5a3, 12.5 % and 12.8 % fewer. Of that, the tail of one breakpoint per doubling took 6.9 % at tt (7.24 M) and the sparse start of slow ramps the rest. The load meters of commit cc7b42f add 1.3 % (6.89 M at tt). The hidden edges that share processes save the loading of the models, about 0.13 s for each of about 90 processes a corner, which the iteration count does not show. Method notes, Time step, give the variants that were measured and not kept.

Open
----

The path study is not built, so none of its figures exists yet. It stands in signoff/pending, together with the characterisation budget, the 'tool:' row of signoff's energy item at ss, the sg13g2_nor4_2 edge left out of the ff PWL library, and four listed misses: the settling rule on the creeping net3 of sg13g2_mux2_1 at tt, the rising slope of the sg13g2_buf_8 case above, the settled transitions of the eight slow-ramp points, and the sg13g2_xor2_1 output that moves ahead of its DC level.
