Results
=======

The library holds sg13g2_nand3_1 and sg13g2_a21oi_2 at tt. Every figure below names the run that made it. Both runs are ``.ci/run`` of commit 99703dc on a clean clone with an empty HOME, on 2026-12-19:

- run A used all 8 cores of the machine
- run B was held to 2 cores with ``taskset -c 0,1``, so the build ran 2 ngspice workers

Signoff
-------

Both runs ended with ``SIGNOFF PASS``. Run B had the locked limits beside it, and its lock check passed. Run A had none, so its lock check was not applicable.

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
     - A
   * - worst delay or slew error
     - −3.38 % (0.68 of the bound)
     - 5 % or 2 ps
     - A, sg13g2_nand3_1 B to Y rising slew, between grid points
   * - median error against the kit's tables
     - 4.64 %
     - 25 %
     - A, signoff reference at tt, plain netlists
   * - internal energy at unseen points, worst ratio
     - 0.334
     - 1
     - A, energy bench over 176 points
   * - worst internal energy point
     - −3.03 fJ in the table, −3.70 fJ in ngspice
     - 5 % or 2 fJ
     - A, sg13g2_a21oi_2 A1 rising (A2=1, B1=0) at 2.239 ns and 1.697 pF

Cost
----

The characterise step prints the CPU time of its ngspice runs and of its own process. The budget for the two cells at one corner is 3 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - item
     - run A (8 cores)
     - run B (2 cores)
   * - characterisation CPU, two cells at tt
     - 141.3 s (ngspice 133.1 s)
     - 143.4 s (ngspice 135.7 s)
   * - characterisation wall time
     - 27.3 s
     - 74.7 s
   * - pytest (299 tests)
     - 6.8 s
     - 8.2 s
   * - whole ``.ci/run``
     - 94 s
     - 159 s

Open
----

The ss and ff corners, the other six cells, the PWL library and the path study are not built, so none of their figures exists yet. They stand in signoff/pending with a listed miss of the settling rule on a slow bleed of sg13g2_nor4_2 at ss.
