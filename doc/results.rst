Results
=======

The library holds sg13g2_nand3_1 and sg13g2_a21oi_2 at tt. Every figure below names the run that made it. Both runs are ``.ci/run`` of commit 0869e63 on a clean clone with an empty HOME and the locked limits beside it, on 2026-12-19:

- run A used all 8 cores of the machine
- run B was held to 2 cores with ``taskset -c 0,1``, so the build ran 2 ngspice workers

Both runs ended with ``SIGNOFF PASS``, and every figure that the two runs share came out the same.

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
     - 72 of 72 within bound
     - 5 % or 2 ps
     - A and B
   * - worst delay or slew error
     - −3.38 % (0.68 of the bound)
     - 5 % or 2 ps
     - A and B, sg13g2_nand3_1 B to Y rising slew between grid points (550 ps, 2.5 fF)
   * - median error against the kit's tables
     - 4.63 %
     - 25 %
     - A and B, signoff reference at tt, plain netlists
   * - internal energy at unseen points, worst ratio
     - 0.328
     - 1
     - A and B, energy bench over 176 points
   * - worst internal energy point
     - −3.04 fJ in the table, −3.69 fJ in ngspice
     - 5 % or 2 fJ
     - A and B, sg13g2_a21oi_2 A1 rising (A2=1, B1=0) at 2.239 ns and 1.697 pF
   * - internal energy ratio with the hidden_rise_fall_swap fault planted
     - 4.90
     - must exceed 1
     - A and B, signoff faults

Cost
----

The characterise step prints the CPU time of its ngspice runs and of its own process. The budget for the two cells at one corner is 3 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - item
     - run A (8 cores)
     - run B (2 cores)
   * - characterisation CPU, two cells at tt
     - 135.1 s (ngspice 127.2 s)
     - 140.0 s (ngspice 132.5 s)
   * - characterisation wall time
     - 25.6 s
     - 72.1 s
   * - pytest (299 tests)
     - 7.0 s
     - 6.1 s
   * - whole ``.ci/run``
     - 114 s
     - 183 s

Open
----

The ss and ff corners, the other six cells, the PWL library and the path study are not built, so none of their figures exists yet. They stand in signoff/pending, together with a listed miss of the settling rule on a subthreshold creep of sg13g2_nor4_2 at ss.
