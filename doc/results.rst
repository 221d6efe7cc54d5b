Results
=======

The library holds all eight cells at tt, ss and ff, in Liberty and as a PWL library of Ipower waveforms. Every figure below names the run that made it. Both runs are ``.ci/run`` of commit 031106d on a clean clone with an empty HOME, on 2026-12-20, without the locked limits beside the clone (so signoff's lock check had nothing to compare):

- run A used all 8 cores of the machine
- run B was held to 2 cores with ``taskset -c 0,1``, so the build ran 2 ngspice workers
- run C was ``pytest -s`` of the cycle, doubled-window, sg13g2_inv_1 charge and sg13g2_buf_8 slope tests in the clone of run A, to print their figures

Both runs ended with ``SIGNOFF OPEN``: everything passed except one energy item of signoff arcs at ss, which stands open as a 'tool:' row (below), and every signoff figure that the two runs share came out the same. After these runs the pending row of the characterisation budget took the figures of run A, and the design review row DR-8 the figures of the ff test in tests/built.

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
     - 0.491, sg13g2_buf_8 A rising at 5.9 ps and 6.79 pF: 32.78 fJ in the table, 31.80 fJ in ngspice
     - 0.152, sg13g2_buf_8 A rising at 2.24 ns and 3.39 pF: 30.74 against 31.04 fJ
     - 0.610, sg13g2_buf_8 A falling at 5.9 ps and 13.58 pF: 66.40 against 68.49 fJ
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
     - 0.149, sg13g2_xor2_1 B rising (A=0) at 0.118 ns and 49.5 fF

Every row above comes from run A and run B alike. The unseen-point bench compared 572 points at each corner, every arc edge at five points and every hidden edge at three slews. At ff the Ipower row left out the five points of sg13g2_nor4_2 D rising with A=B=C=0, which the PWL library leaves out (pending row ``study:pwl:ff/sg13g2_nor4_2/D.A0.B0.C0.rise``, ratio 1.149 measured before it was left out).

The open item is ``sg13g2_a21oi_2/ss/energy/B1``. Signoff starts each hidden edge from the operating point of its old vector, and gives 0.85 fJ for B1 rising plus falling with A1=A2=1, against a table of 0.003 fJ. The cycle test of run C, which stands in for it, gives −0.005 fJ at a 10 ns period and 0.413 fJ at 1 µs (method notes, Opposite edge first).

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
     - 17 items of signoff arcs fail at tt, among them rising delays and slews of sg13g2_nor4_2 up to +34.6 % (Y rising as A falls at 140 ps into 2 fF) and the capacitance of A (9.35 fF against 5.0 to 6.6 fF)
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
     - 9, 35, 315
     - 354,832 of 2,375,176
     - 6.7
     - 14,624,233
     - 2
   * - ss
     - 7,748
     - 10, 35, 361
     - 314,038 of 2,071,423
     - 6.6
     - 13,050,021
     - 5
   * - ff
     - 8,814
     - 10, 36, 334
     - 367,961 of 2,571,561
     - 7.0
     - 15,218,073
     - 2

A waveform is written at full precision where rounding to six digits alone breaks its charge bound, because its charge nearly cancels. No waveform keeps every sample.

The slopes of the current at the unseen points carry no bound at this step, because the plan bounds them on the current through the package. The bench of run A printed them as below (median error of the library against ngspice, each side taken between 20 and 80 % of the peak, and the points past 5 %). Hidden currents are small and often of both signs, and at 35 to 45 hidden points a corner no slope was measured, because the current has no positive peak or a side of its pulse stays above 20 % of the peak.

.. list-table::
   :header-rows: 1

   * - corner
     - arcs, rising side
     - arcs, falling side
     - hidden, rising side
     - hidden, falling side
   * - tt
     - 2.3 %, 93 of 260
     - 19.5 %, 196 of 260
     - 17.2 %, 204 of 271
     - 10.0 %, 201 of 271
   * - ss
     - 2.7 %, 98 of 260
     - 19.7 %, 206 of 260
     - 16.7 %, 203 of 267
     - 7.5 %, 174 of 267
   * - ff
     - 2.5 %, 91 of 255
     - 16.9 %, 178 of 255
     - 19.3 %, 199 of 277
     - 9.4 %, 213 of 277

Characterisation
----------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - sg13g2_inv_1 at its largest load, supply charge against the split load's charge at each supply
     - A falling: 577.5 against Cn·VDD = 572.9 fC (tt, 1.2 pF), 261.5 against 257.8 fC (ss, 0.6 pF), 1266.2 against 1260.4 fC (ff, 2.4 pF); A rising: 867.2 against Cp·VDD = 867.1 fC, 390.0 against 390.2 fC, 1908.5 against 1907.6 fC
     - C
   * - sg13g2_inv_1 into one sg13g2_inv_1 input at ff, least output transition over the slew axis
     - 11.4 ps falling, 14.4 ps rising, inside the axis that starts at 5 ps
     - tests/built in the clone of run A
   * - hidden rise plus fall against a direct cycle at 10 ns and 1 µs
     - sg13g2_nor4_2 D (A=1, B=C=0): 0.002 fJ against −0.010 and −0.015 fJ (tt), −0.011 and 0.533 fJ (ss); sg13g2_a21oi_2 B1 (A1=A2=1) at ss: 0.003 fJ against −0.005 and 0.413 fJ
     - C
   * - sg13g2_mux2_1 A0 falling (A1=1, S=0) at tt and 5 fF, settled charge against twice the window
     - 13.849 against 13.889 fC (5 ps), 13.379 against 13.405 fC (0.1 ns), 17.788 against 17.820 fC (2 ns); listed miss
     - C
   * - sg13g2_buf_8 A falling at 0.141 ns and 150 fF, interpolated from 0.1 and 0.2 ns, slopes against ngspice
     - rising side 20.74 against 23.61 mA/ns (−12.2 %, listed miss), falling side 14.23 against 14.88 mA/ns (−4.3 %); the library itself now has a slew point at 0.14 ns
     - C
   * - points that the sweep ran again for a longer tail or a finer output edge
     - 49 points of 15 edges (tt), 63 of 15 (ss), 95 of 27 (ff)
     - A

Cost
----

The characterise step prints the CPU time of its ngspice runs and of its own process for each corner, and the CPU time of the creeping edges apart. The budget for the eight cells at one corner is 12 CPU-minutes (720 s). tt and ff are over it in both runs, and ss in run A (pending row ``study:budget:characterise``). The CPU time of one corner differed by up to 12 % between the two runs. The budget of the unseen-point bench is 3 CPU-minutes a corner, and it held at every corner. CI must end within 20 minutes on this machine and within 50 minutes on 2 cores.

.. list-table::
   :header-rows: 1

   * - item
     - run A (8 cores)
     - run B (2 cores)
   * - characterisation CPU, tt
     - 838.1 s (ngspice 799.0 s, creeping edges 425.5 s)
     - 814.1 s (ngspice 784.7 s, creeping edges 431.5 s)
   * - characterisation CPU, ss
     - 758.1 s (ngspice 721.1 s, creeping edges 384.6 s)
     - 678.7 s (ngspice 651.3 s, creeping edges 342.3 s)
   * - characterisation CPU, ff
     - 984.5 s (ngspice 940.4 s, creeping edges 484.0 s)
     - 935.4 s (ngspice 901.4 s, creeping edges 475.6 s)
   * - characterisation wall time, three corners
     - 402.1 s
     - 1237.5 s
   * - compress step CPU, three corners
     - 84.5 s
     - 77.4 s
   * - unseen-point bench CPU (ngspice and its own process), per corner
     - 131.7 s (tt), 130.3 s (ss), 133.1 s (ff)
     - 116.1 s (tt), 119.3 s (ss), 112.0 s (ff)
   * - signoff faults
     - 317 s
     - 455 s
   * - pytest (509 tests)
     - 19.2 s
     - 18.2 s
   * - whole ``.ci/run``
     - 941 s
     - 2072 s

Open
----

The path study is not built, so none of its figures exists yet. It stands in signoff/pending, together with the characterisation budget, the 'tool:' row of signoff's energy item at ss, the sg13g2_nor4_2 edge left out of the ff PWL library, and two listed misses: the settling rule on the creeping net3 of sg13g2_mux2_1 at tt, and the rising slope of the sg13g2_buf_8 case above.
