Results
=======

The library holds all eight cells at tt, in Liberty and as a PWL library of Ipower waveforms. Every figure below names the run that made it. Both runs are ``.ci/run`` of commit 2d277b0 on a clean clone with an empty HOME, on 2026-12-20, without the locked limits beside the clone (so signoff's lock check had nothing to compare):

- run A used all 8 cores of the machine
- run B was held to 2 cores with ``taskset -c 0,1``, so the build ran 2 ngspice workers
- run C was ``pytest -s`` of the cycle, doubled-window and sg13g2_buf_8 slope tests in the clone of run A, to print their figures

Both runs ended with ``SIGNOFF PASS``, and every signoff figure that the two runs share came out the same. After these runs the code changed in a docstring, in the bench's handling of the direct waves (it now refuses a repeated sample time instead of dropping it, and none of the 572 direct waves had one), and in where the kept wave is cut at the window end (the function that the charge already used now cuts the wave too, with the same samples). The pending row of the characterisation budget took the figure of run A.

Signoff
-------

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - figure
     - value
     - bound
     - run
   * - delay and slew items of signoff arcs
     - 286 of 286 within bound
     - 5 % or 2 ps
     - A and B
   * - worst delay or slew error
     - −3.6 % (0.72 of the bound)
     - 5 % or 2 ps
     - A and B, sg13g2_inv_1 A to Y falling slew between grid points (950 ps, 10 fF): table 181.3 ps, ngspice 188.1 ps
   * - capacitance, leakage and energy items of signoff arcs
     - 71 of 71 within signoff's rough bound
     - factor 1.35
     - A and B
   * - median error against the kit's tables
     - 3.14 %
     - 25 %
     - A and B, signoff reference at tt, plain netlists (8,532 entries)
   * - internal energy at unseen points, worst ratio
     - 0.491
     - 1
     - A and B, unseen-point bench over 572 points (every arc edge at five points, every hidden edge at three slews)
   * - worst internal energy point
     - 32.78 fJ in the table, 31.80 fJ in ngspice
     - 5 % or 2 fJ
     - A and B, sg13g2_buf_8 A rising at 5.9 ps and 6.788 pF
   * - Ipower at unseen points, worst ratio
     - 0.969
     - 1
     - A and B, the same 572 points and direct runs
   * - worst Ipower peak
     - 272.8 µA from the library, 292.1 µA in ngspice (ratio 0.969)
     - 5 % or 20 µA
     - A and B, sg13g2_a21oi_2 B1 rising (A1=1, A2=0) at 0.141 ns and 49.5 fF
   * - worst Ipower charge
     - 35.43 fC from the library, 35.14 fC in ngspice (ratio 0.141)
     - 5 % or 2 fC
     - A and B, sg13g2_a21oi_2 A2 rising (A1=1, B1=0) at 0.141 ns and 49.5 fF
   * - internal energy ratio with hidden_rise_fall_swap planted
     - 5.28
     - must exceed 1
     - A and B, signoff faults
   * - Ipower ratio with alpha_swap planted
     - 10.35 (sg13g2_buf_8 A rising at 5.9 ps and 6.788 pF: 4958 fC from the library, 3267 fC in ngspice)
     - must exceed 1
     - A and B, signoff faults; in run A the fault's bench took 172 of its 174 decks from the cache
   * - Ipower ratio with a21oi_rise_fall_swap planted
     - 25.13 (sg13g2_a21oi_2 A1 rising at 5.9 ps and 1 fF: 592.2 µA from the library, 89.5 µA in ngspice)
     - must exceed 1
     - A and B, signoff faults; in run A every deck of the fault's bench came from the cache
   * - signoff arcs with nor4_length planted
     - 18 items fail, 17 rising delays and slews of sg13g2_nor4_2 (up to +35.3 %, Y rising as A falls at 200 ps into 2 fF) and the capacitance of A (9.35 fF against 5.0 to 6.6 fF)
     - must fail
     - A and B, signoff faults
   * - cycle test with no_precondition planted
     - fails at tt and ss
     - must fail
     - A and B, signoff faults

PWL library
-----------

The compress step of run A kept these points of the simulated waveforms at tt, each within 1 % of its peak current, 0.5 % of its charge and 0.5 % of VDD in its output voltage. One waveform, whose charge nearly cancels, is written at full precision, because rounding to six digits alone breaks its charge bound. No waveform keeps every sample.

.. list-table::
   :header-rows: 1

   * - cell
     - waveforms
     - points per waveform (least, median, largest)
     - samples kept
     - ratio
     - file size (bytes)
   * - sg13g2_nand3_1
     - 936
     - 15, 33, 188
     - 37,826 of 242,822
     - 6.4
     - 1,543,768
   * - sg13g2_a21oi_2
     - 1,488
     - 13, 34, 229
     - 62,760 of 431,587
     - 6.9
     - 2,585,921
   * - sg13g2_xor2_1
     - 960
     - 21, 36.5, 263
     - 47,406 of 274,215
     - 5.8
     - 1,909,741
   * - sg13g2_mux2_1
     - 1,584
     - 13, 38, 105
     - 71,496 of 502,362
     - 7.0
     - 2,907,119
   * - sg13g2_nor4_2
     - 1,728
     - 9, 33, 245
     - 64,367 of 440,124
     - 6.8
     - 2,743,493
   * - sg13g2_buf_8
     - 312
     - 27, 40, 95
     - 13,439 of 110,174
     - 8.2
     - 552,257
   * - sg13g2_inv_1
     - 240
     - 20, 35, 139
     - 9,103 of 72,577
     - 8.0
     - 381,705
   * - sg13g2_nand2_1
     - 528
     - 14, 33, 315
     - 21,337 of 147,000
     - 6.9
     - 884,870
   * - all eight
     - 7,776
     - 9, 35, 315
     - 327,734 of 2,220,861
     - 6.8
     - 13,508,874

The slopes of the current at the unseen points carry no bound at this step. The bench of run A printed them as follows (error of the library against ngspice, each side taken between 20 and 80 % of the peak):

.. list-table::
   :header-rows: 1

   * - edges
     - rising side, median error
     - falling side, median error
     - points past 5 % (rising, falling)
   * - arcs
     - 2.6 %
     - 19.5 %
     - 101 and 200 of 260
   * - hidden
     - 42.0 %
     - 15.3 %
     - 229 and 217 of 271

At 41 hidden points a slope was not measured, because the current has no positive peak (9 points) or a side of its pulse stays above 20 % of the peak (32 points). Hidden currents are small and often of both signs, so their slopes say little before they pass the rail element of the macro model.

Characterisation
----------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - last load of the axis
     - 1.2 pF (single-stage cells, mux2_1, xor2_1), 2.4 pF (a21oi_2, nor4_2), 9.6 pF (buf_8)
     - A
   * - points that the sweep ran again
     - 49 points of 15 edges, for a longer tail or a finer output edge
     - A
   * - edges run with their full tail (a node held through a threshold drop)
     - 63 of 156
     - A
   * - hidden rise plus fall of sg13g2_nor4_2 D (A=1, B=C=0) against a direct cycle at 10 ns and 1 µs
     - 0.002 fJ against −0.010 and −0.015 fJ (tt), −0.011 and 0.533 fJ (ss)
     - C
   * - sg13g2_mux2_1 A0 falling (A1=1, S=0) at tt and 5 fF, settled charge against twice the window
     - 13.849 against 13.889 fC (5 ps), 13.379 against 13.405 fC (0.1 ns), 17.788 against 17.820 fC (2 ns); listed miss
     - C
   * - sg13g2_buf_8 A falling at 0.141 ns and 150 fF, slopes of the interpolated Ipower against ngspice
     - rising side 20.74 against 23.61 mA/ns (−12.2 %, listed miss), falling side 14.23 against 14.88 mA/ns (−4.3 %)
     - C

Cost
----

The characterise step prints the CPU time of its ngspice runs and of its own process, and the CPU time of the creeping edges apart. The budget for the eight cells at one corner is 12 CPU-minutes (720 s). Both runs are over it, since the grid gained a slew point and a load point for the Ipower row, and the row ``study:budget:characterise_tt`` stands on the pending list. The budget of the unseen-point bench at tt is 3 CPU-minutes, and both runs are within it.

.. list-table::
   :header-rows: 1

   * - item
     - run A (8 cores)
     - run B (2 cores)
   * - characterisation CPU, eight cells at tt
     - 771.1 s (ngspice 735.8 s)
     - 835.3 s (ngspice 802.0 s)
   * - of which creeping edges with their full tail
     - 386.7 s on 63 edges
     - 423.0 s on 63 edges
   * - of which reruns
     - 14.3 s on 49 points
     - 15.6 s on 49 points
   * - characterisation wall time
     - 120.3 s
     - 426.6 s
   * - compress step CPU
     - 28.1 s
     - 32.2 s
   * - unseen-point bench CPU (ngspice and its own process)
     - 113.1 s (97.7 s and 15.4 s)
     - 114.0 s (98.8 s and 15.2 s)
   * - signoff faults
     - 241 s
     - 222 s
   * - pytest (484 tests)
     - 16.7 s
     - 18.4 s
   * - whole ``.ci/run``
     - 486 s
     - 827 s

Open
----

The ss and ff corners and the path study are not built, so none of their figures exists yet. They stand in signoff/pending, together with the characterisation budget and two listed misses: the settling rule on the creeping net3 of sg13g2_mux2_1 at tt, and the rising slope of the sg13g2_buf_8 case above.
