Results
=======

The library holds all eight cells at tt. Every figure below names the run that made it. Both runs are ``.ci/run`` of commit 1454785 on a clean clone with an empty HOME, on 2026-12-19, without the locked limits beside the clone (so signoff's lock check had nothing to compare):

- run A used all 8 cores of the machine
- run B was held to 2 cores with ``taskset -c 0,1``, so the build ran 2 ngspice workers
- run C was ``pytest -s`` of the cycle and doubled-window tests in the clone of run A, to print their figures

Both runs ended with ``SIGNOFF PASS``, and every figure that the two runs share came out the same. After these runs the code changed in one docstring (with the context of the no_precondition patch that quotes it), in where the first run's tail is chosen (make_point now chooses it for the sweep and the energy bench alike), and in tests (one added for the mux2_1 select pin, one for that choice, and alike cases folded into parametrized ones). A later ``.ci/run`` of those changes on 8 cores also ended with ``SIGNOFF PASS`` and the same signoff figures; its characterisation took 657.4 s of CPU and the whole run 384 s.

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
     - 298 of 298 within bound
     - 5 % or 2 ps
     - A and B
   * - worst delay or slew error
     - −3.9 % (0.77 of the bound)
     - 5 % or 2 ps
     - A and B, sg13g2_xor2_1 B to X falling slew with A=1 between grid points (550 ps, 2.5 fF): table 114.8 ps, ngspice 119.4 ps
   * - capacitance, leakage and energy items of signoff arcs
     - 71 of 71 within signoff's rough bound
     - factor 1.35
     - A and B
   * - median error against the kit's tables
     - 2.88 %
     - 25 %
     - A and B, signoff reference at tt, plain netlists
   * - internal energy at unseen points, worst ratio
     - 0.274
     - 1
     - A and B, energy bench over 572 points (every arc edge at five points, every hidden edge at three slews)
   * - worst internal energy point
     - 16.13 fJ in the table, 15.58 fJ in ngspice
     - 5 % or 2 fJ
     - A and B, sg13g2_a21oi_2 A1 falling (A2=1, B1=0) at 2.239 ns and 1.697 pF
   * - internal energy ratio with hidden_rise_fall_swap planted
     - 5.28
     - must exceed 1
     - A and B, signoff faults
   * - signoff arcs with nor4_length planted
     - 17 items fail, among them every rising delay and slew of sg13g2_nor4_2 that signoff ran (up to +36.7 %, A falling at 400 ps into 5 fF) and the capacitance of A (9.35 fF against 5.0 to 6.6 fF)
     - must fail
     - A and B, signoff faults
   * - cycle test with no_precondition planted
     - fails at tt and ss
     - must fail
     - A and B, signoff faults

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
     - 35 points of 15 edges, for a longer tail or a finer output edge
     - A
   * - edges run with their full tail (a node held through a threshold drop)
     - 63 of 156
     - A
   * - hidden rise plus fall of sg13g2_nor4_2 D (A=1, B=C=0) against a direct cycle at 10 ns and 1 µs
     - 0.002 fJ against −0.010 and −0.015 fJ (tt), −0.011 and 0.533 fJ (ss)
     - C, pytest -s of the tests in the clone of run A
   * - sg13g2_mux2_1 A0 falling (A1=1, S=0) at tt and 5 fF, settled charge against twice the window
     - 13.849 against 13.889 fC (5 ps), 13.379 against 13.405 fC (0.1 ns), 17.788 against 17.820 fC (2 ns); listed miss
     - C

Cost
----

The characterise step prints the CPU time of its ngspice runs and of its own process, and the CPU time of the creeping edges apart. The budget for the eight cells at one corner is 12 CPU-minutes (720 s), and both runs stayed under it.

.. list-table::
   :header-rows: 1

   * - item
     - run A (8 cores)
     - run B (2 cores)
   * - characterisation CPU, eight cells at tt
     - 711.0 s (ngspice 678.1 s)
     - 674.8 s (ngspice 647.5 s)
   * - of which creeping edges with their full tail
     - 348.4 s on 63 edges
     - 332.5 s on 63 edges
   * - of which reruns
     - 13.4 s on 35 points
     - 11.1 s on 35 points
   * - characterisation wall time
     - 113.3 s
     - 344.5 s
   * - energy bench, ngspice CPU
     - 118.6 s
     - 91.6 s
   * - pytest (363 tests)
     - 15.4 s
     - 14.9 s
   * - whole ``.ci/run``
     - 414 s
     - 728 s

Open
----

The ss and ff corners, the PWL library and the path study are not built, so none of their figures exists yet. They stand in signoff/pending, together with a listed miss of the settling rule on the creeping net3 of sg13g2_mux2_1 at tt.
