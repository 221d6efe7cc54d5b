Design review
=============

The plan went through a design review against the specification before design work started. Each row below is a case that breaks the plan as it was first written, with its severity, the fix that the plan now carries and the test or run that covers it.

Rows DR-1 to DR-11 are the findings of that review. Their figures come from the short ngspice and OpenSTA runs made for it. Two of them had also shown up in our earlier probe decks (the sg13g2_xor2_1 side input of DR-2 and the missing set_load capacitor of DR-3), and the others have not been rerun in the project unless a test is named. Rows C-1 to C-4 come from a second reading of the plan, and nothing was simulated for them.

Where a part is not built yet, the row names its open key in signoff/pending. A covering test that is marked as not written yet covers nothing today.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR-1
     - The geometric midpoint of the first load interval [0, 5 fF] is zero, which is a grid line. The unseen point at single fanout therefore never tested load interpolation.
     - medium
     - ``grid.midpoint`` takes the arithmetic midpoint in an interval that starts at zero (2.5 fF) and the geometric midpoint elsewhere. Built.
     - tests/test_grid.py asserts that every unseen point lies more than 1 % from every grid line in both axes, and ``grid.interval_midpoints`` refuses an unseen point closer than that.
   * - DR-2
     - write_path_spice ties side inputs to the first cube of the Boolean difference and ties don't-cares low, whatever state OpenSTA timed. An sg13g2_xor2_1 A stage with B low switches the wrong way, and an sg13g2_a21oi_2 B1 stage runs its fastest state (121 ps where 171 ps was timed).
     - high
     - The deck rewrite sets side inputs to the held state of each stage (P-1). The ideal run checks that each path pin makes the edge of the held OpenSTA query in each half of the cycle and fails the path with the pin named. Built (``python -m halo_rail.rewrite``, ``python -m halo_rail.rerun``).
     - tests/built/test_paths.py: the paths through sg13g2_xor2_1 in both senses, sg13g2_mux2_1 S and sg13g2_a21oi_2 B1 hold their held OpenSTA arrival against the ideal run within 10 % at tt, ss and ff, and the same decks with the side pins of an sg13g2_xor2_1 stage (each sense) or of the sg13g2_mux2_1 S stage set to the other sense fail the edge check with that stage's output named. tests/test_rewrite.py: a side pin that the deck ties the other way takes the held level. tests/test_rerun.py: a pin that goes the wrong way, stays at its rail, stops short of the rail or glitches fails with its name.
   * - DR-3
     - Without SPEF the written deck holds no capacitor for an SDC set_load. A stage timed at 257 ps into 43 fF ran in 55 ps, its path came out 51 % fast, and the macro model carried 31 fC that no transistor drew.
     - high
     - The rewrite adds each port load, as OpenSTA reports the SDC's pin and wire capacitance on it, split with the α of sg13g2_inv_1 and returned through vdd_i and vss_i. Built. The macro model will take its loads from the rewritten deck (``study:step:macro``).
     - tests/built/test_paths.py: in every tt deck each port holds the SDC's 12.3 fF with the α of sg13g2_inv_1 from the widths in tests/cases to vdd_i, and the last stage of the path to gt, whose whole load is its port, holds its report_dcalc delay within 10 % at tt, ss and ff (3.4 to 6.5 % in run K of the Results notes). tests/test_rewrite.py: the split follows the α given, including one that is not the inverter's.
   * - DR-4
     - The deck ramp starts at zero while OpenSTA's arrivals include the input delay, so with an input delay of 0.3 ns every macro source sat 192 ps late. The return edge of the cycle had no arrivals at all.
     - medium
     - Each source is placed at the deck input's 50 % crossing plus arrival(pin) − arrival(start). Arrivals of the return edge come from a second OpenSTA query with the opposite start edge through the same pins. Built: the rerun step writes this time for every instance input on a path net and both edges. The macro model that uses it is not built (``study:step:macro``).
     - tests/built/test_paths.py: with the SDC's input delay of 0.3 ns, the source time of the sg13g2_inv_1 stage of the path to gt equals the deck input's crossing plus its arrival less 0.3 ns within 0.01 ps on both edges, and lies within 10 % of the path delay of its ngspice crossing. tests/test_rerun.py: the same for a path stage and a load cell of the case in tests/cases.
   * - DR-5
     - The split load counts the charge of modelled input pins twice in the macro sum, because the load cell's own Ipower already returns its gate charge. sg13g2_inv_1 into four sg13g2_inv_1 inputs gave 24.3 fC against 12.9 fC on the falling edge, and a load cell's rail element repeated its input capacitance.
     - high
     - For the part of a driver's load that is modelled input pins, the driver's current is taken as if that part were tied to VSS (Ipower + α·C_pins·dv_out/dt, from the output waveform kept with each entry). Port loads keep the split, and the rail element of a load cell is not counted again. Not built (``study:step:macro``).
     - sg13g2_inv_1 into four sg13g2_inv_1 inputs, with the charge of each edge within 5 % of transistor level. Not written yet (``study:step:macro``).
   * - DR-6
     - The bounce bound failed on the plan's own probe. The AC-fitted series R and C gave 3.8 mV against 11.5 mV at transistor level, 1.5 times the 5 mV allowance, and no part of that allowance was assigned to any source of error.
     - high
     - The 5 mV allowance is split as 2 mV for the rail element, 2 mV for interpolation and PWL, and 1 mV of margin, restated by M-1 as 3 mV for the element with the supply term, 1.5 mV for interpolation and PWL and 0.5 mV of margin. The rail element is checked in the time domain against each cell's own transistor response through the reference network of M-4 (built), and on both probes. The AC fit stays the first candidate because a second probe with all four stages switching put it within 0.3 mV and 1.0 mV of 32.6 mV and 55.1 mV. The path study is not gated yet (``study:step:rerun``).
     - tests/built/test_element.py: every cell at tt within 3 mV or 10 % on each lobe. tests/built/test_replay.py: both probes replayed with bare sources, with the elements and with the supply term, their figures in the results document.
   * - DR-7
     - The worst bounce over a whole cycle hides the α swap. On sg13g2_buf_8 at 150 fF the swap moves charge between the rising and falling edges, while the worst dI/dt of the cycle moves by only 6 %.
     - medium
     - Peak bounce is bounded on each edge of the cycle on its own. Not built (``study:step:rerun``).
     - The bounce bench prints rising and falling edges apart. Not written yet (``study:step:rerun``).
   * - DR-8
     - The slew axis began at 20 ps, but sg13g2_inv_1 into one input gives 13.4 ps falling at tt and 11.1 ps at ff. Macro waveforms on the fastest stages of gated paths were therefore extrapolated.
     - high
     - The slew axis starts at 5 ps (``grid.SLEWS``). A path with an instance outside the grid in either axis does not qualify and is printed with the reason. Built (``rerun.qualify``).
     - tests/built/test_library.py reads the built ff library and checks that sg13g2_inv_1 into one sg13g2_inv_1 input lies inside the slew axis. tests/built/test_paths.py: every input and output slew of every stage of the ten paths at tt, ss and ff lies inside the slew axis (fastest 19.9 ps at ff). tests/test_rerun.py: a slew below or above the grid and a load above it each disqualify with the reason.
   * - DR-9
     - On hidden edges the supply current does not settle within 0.1 % of its peak. sg13g2_nor4_2 D rising with A=1 at ss peaks at 166 nA and ends at −0.73 nA (0.44 %), because the stack leakage differs between the two input vectors.
     - high
     - The Ipower baseline is the DC supply current of each input vector from the operating points of the leakage deck, that of the old vector before the edge and that of the new one after it (``measure.ipower``). The step between the two is booked as leakage. The window ends by the rule of R-3 as changed by S-1 to S-6 (``measure.settled``). Built.
     - tests/test_characterise.py runs sg13g2_nor4_2 D rising and falling with A=1 and B=C=0 at ss. tests/test_measure.py covers the baseline and the settling rule.
   * - DR-10
     - CI would take 70 to 80 min on 2 cores, with the path rows at three corners, the α and µH faults rerunning the paths, the sg13g2_nor4_2 fault at three corners, 12 loads for sg13g2_buf_8 and signoff run twice.
     - high
     - Package and macro path rows at tt only with the reason in the row (C-4 keeps the path delay row at three corners on the ideal-supply decks), faults moved off the path rows (DR-11), transistor path runs cached by deck text, the sg13g2_nor4_2 fault at tt, and one signoff run. The ideal reruns are cached by deck text. The package and macro parts are not built (``study:step:rerun``, ``study:step:macro``).
     - The characterise step prints its ngspice CPU time, which CI shows. Timed runs of the whole CI on 8 and on 2 cores are recorded in the results document.
   * - DR-11
     - The µH patch changes the transistor and macro runs alike, so comparing them cannot catch it, and both bounce faults leaned on a row that fails on a clean build. The Ipower row did not bound dI/dt, although the falling dI/dt of sg13g2_buf_8 interpolated 17.5 % low at 0.141 ns (about 7.5 mV at 2 nH).
     - high
     - The µH fault is caught by a package-network row (L·dI/dt of a triangular current of known slope). The α swap and the sg13g2_a21oi_2 rise and fall swap are caught by the Ipower row at unseen points, whose direct runs take α from widths kept in tests/cases and which bounds charge, peak current and the largest rising and falling dI/dt. The sg13g2_nor4_2 length fault is caught by signoff arcs. Built: the Ipower row (halo_rail/bench_unseen.py, spec row ipower at tt, ss and ff) with α from tests/cases/alpha_widths.toml, bounding charge and peak current. Its slopes are printed without a bound, because the bound moved to the current through the package (R-4), which comes with the macro model. The package-network row is not built (``study:fault:package_microhenry``, ``study:step:rerun``, ``study:step:macro``).
     - The ``[[fault]]`` entries alpha_swap, a21oi_rise_fall_swap and nor4_length under signoff faults; tests/test_bench_unseen.py for the row's ratios, worst pick and missing edges; tests/test_ipower_case.py for the sg13g2_buf_8 case at 0.141 ns, whose falling side now interpolates 4.3 % low and its rising side 12.2 % low (listed miss ``study:miss:buf8_fall_rise_slope``). The package-network row is not written yet.
   * - C-1
     - The rail element has no load axis. Fitted per cell and state with one split load, it cannot hold over load, since the split capacitance across the rails scales with it (sg13g2_buf_8 output low: Cp is 9 fF at 15 fF and 90 fF at 150 fF). Refitting at each path load would break the acceptance rule that qualifying paths saw no fitting at their loads.
     - high
     - The element is fitted at the grid loads of each state and interpolated to the path load. No fit is made at a path load, and the element's fit points count in the qualifying rule. Not built (``study:step:macro``).
     - None yet. The macro model and its tests are open (``study:step:macro``).
   * - C-2
     - With unseen points only on the grid diagonal, a slow input into a light load and a fast input into a heavy load are not checked.
     - medium
     - ``grid.unseen_points`` adds two off-diagonal points (the last slew interval with the first load interval, and the first slew interval with the last load interval), and the unseen-point bench uses them for internal energy and Ipower. The bench also adds the midpoint of the grid cell that each stage of the ten paths uses on either edge, where the walk does not visit it (``bench_unseen.stage_points``, ``grid.cell_midpoint``). Built.
     - The unseen-point bench under the signoff spec rows internal_energy and ipower, at tt, ss and ff. tests/built/test_unseen_set.py: the grid cell of each of the 48 stage points of every corner is among the points that the bench runs. tests/test_grid.py and tests/test_bench_unseen.py cover the cell midpoint and the stage points.
   * - C-3
     - Hidden power was never compared with a direct run at an unseen point, so an error between slew points on a hidden edge would pass.
     - medium
     - The unseen-point bench runs every hidden state and edge at the three unseen slews and judges each edge on its own, for internal energy and for Ipower. Built.
     - The unseen-point bench under the signoff spec rows internal_energy and ipower, at tt, ss and ff. The fault hidden_rise_fall_swap makes the Liberty writer swap rise and fall hidden power, and the internal_energy row must fail on it (signoff faults).
   * - C-4
     - The timed-path delay gate ran at tt only, so the path bound of the specification was not judged at ss and ff.
     - medium
     - The path delay row runs at tt, ss and ff on the ideal-supply decks. The package and macro rows will keep tt, with the reason in each row (``study:step:rerun``, ``study:step:macro``). The path delay row is built.
     - The signoff spec row path_delay (bench paths, ``python -m halo_rail.bench_paths``) at tt, ss and ff. tests/test_rerun.py and tests/test_bench_paths.py: a path just past 10 % misses and one just inside holds, the worst in either order, and a missing or garbled paths file, deck or ngspice output fails.

Review of the changes after the first landing
---------------------------------------------

The plan changed after the first two cells landed (five unseen points per arc edge, hidden edges at unseen slews, the slope bound moved to the current through the package, a load axis for the rail element, path delay at three corners, and a settling rule against a doubled window). One reviewer worked cases through the changed plan. Rows R-1 to R-5 are its findings. The fixes of R-1 and R-2 replace the load axis that C-1 brought in.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R-1
     - Load cells have floating outputs and so zero load, a grid load. With the rail element fitted at grid loads and its fit points counted in the qualifying rule, every load cell sat on a fit point and no path of the design qualified.
     - high
     - The rail element is fitted on the cell alone with no load axis. The port-load part of an instance enters as its own split capacitance behind the resistance of the device that holds the output, and the qualifying rule covers the waveforms only. The qualifying rule is built, and load cells are placed at zero load and the slew of their net. The rail element is built without a load axis, and the single-cell macro deck places a port load's part behind the holding resistance (``halo_rail.macro``).
     - tests/built/test_element.py: every cell at 0, 15 and 150 fF of port load against its transistor deck. tests/test_rerun.py: a load cell at zero load and an off-grid slew qualifies, on a hidden edge and on an arc edge. tests/built/test_paths.py: no load cell of the ten paths keeps its path from qualifying at any corner.
   * - R-2
     - Looking the element up at the full instance load counts modelled input pins twice. sg13g2_buf_8 into 150 fF of gate inputs holds 90 fF across the rails in its own element while each receiver's element holds its input capacitance again.
     - high
     - Only the port-load part enters the driver's element, and modelled pins are carried once, in the receivers' elements. The pin charge of every edge in its held state is in the PWL library. The path macro deck is not built (``study:step:macro``).
     - sg13g2_inv_1 into four sg13g2_inv_1, with the charge of each edge within 5 % and the peak bounce at 2 nH within the bound. Not written yet (``study:step:macro``).
   * - R-3
     - A window doubled at most three times cannot settle the D edge of sg13g2_nor4_2 at ss, whose creep falls about as 1/t, so each doubling adds about 0.36 fC against a 0.01 fC limit until near 100 ns.
     - high
     - Built as changed by S-1 to S-4 below: the window doubles, a node test holds it open, tails below the leakage current end it, and the step grows after the edge through breakpoints.
     - tests/test_characterise.py runs the edge at ss, settles it as the sweep does and compares the charge with a run of twice the window, to 0.1 % or 0.01 fC. It holds since S-6. tests/test_measure.py covers the rule.
   * - R-4
     - A slope floor of 0.5 mA/ns a cell does not hold the 2 mV interpolation share when several alike load cells on one net carry the same error, and at the 10 % bound that share is 4 %, not 5 %.
     - medium
     - The slope row is bounded at 4 % or 2 mV / (2 nH × N), with N the most instances on one net of a gated path. Not built (``study:step:slope``).
     - The slope row, with N computed from the design and printed. Not written yet.
   * - R-5
     - With 570 unseen points a corner, benches at three corners and fault builds that rerun them, CI reaches 63 to 66 min on 2 cores.
     - medium
     - The energy and Ipower rows share one set of direct runs, cached in build/cache/direct by the text of each deck and its includes. Built.
     - tests/test_spice.py (a changed include, also a nested one, misses the cache; a copy of the includes at another path hits). CPU time of each step printed by the build, and the timed runs in the results document.

Review of the settling rule as built
------------------------------------

The rule of R-3 was built and run on all eight cells at tt, and it failed in the ways below. Each row gives the case that we measured, and the plan now carries the fix. Rows S-6 and S-7 come from one reviewer who was given the specification, the plan and the change, and worked cases through the change with ngspice runs of its own. It also found that no point failed to settle at ss and ff over every hidden edge at three slews and every arc at two slews and two loads, that the step scheme agreed with runs at a 0.1 ps step and reltol 1e-5 within 0.28 ps of delay and 0.37 ps of transition on ten arcs, and that the leakage allowance left out at most 0.63 fC where no node floats.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - S-1
     - A floating node never reaches its operating point within any window that the rule allows. The stack nodes of sg13g2_nor4_2 after D rises with A=1 and B=C=0 sat at 0.34 V after 400 ns at tt against 0.99 V in the operating point, and reached it near 400 µs (also at ff).
     - high
     - Floating nodes, found by the switch-level evaluation (``arcs.drive``), are not watched. Their drift is leakage.
     - tests/test_arcs.py classifies the stack nodes of sg13g2_nor4_2 and sg13g2_mux2_1 and a case netlist. The full build at tt.
   * - S-2
     - A node held through a threshold drop creeps for microseconds, past ten doublings. net3 of sg13g2_mux2_1 after A0 falls with A1=1 and S=0 needed 15 doublings at tt, and the nor4_2 D edge of R-3 needed 12 (ss), 16 (tt) and 17 (ff). Where such a node's target is set by a floating neighbour it moves for longer: sg13g2_nor4_2 A rising with B=0, C=1, D=0 at tt was 6 mV from target after 19 doublings (62 µs), and the floating node of sg13g2_nand3_1 after B falls with A=1 and C=0 moved the charge by −0.02 to −0.15 fC a doubling between 14 and 110 µs.
     - high
     - Only nodes with a full-swing path to a rail are watched. The charge test also ends the window once the next doubling adds less than the new vector's DC supply current carries over it, and a window doubles at most 20 times inside 100 µs.
     - tests/test_measure.py (a tail just under and just over the leakage current, nodes just inside and outside 1 % of VDD, the slowest of two nodes in either order, the last doubling). tests/test_characterise.py measures what the allowance leaves out on the mux2_1 tail above, 0.03 to 0.07 fC against a run of twice the window, which stands on the pending list (``study:miss:weak_mux2_a0_fall_*``).
   * - S-3
     - A step bound by the tmax of ``tran`` makes long tails unaffordable: 91,000 time points for a 180 ns tail.
     - medium
     - The maximum step is lifted and breakpoint sources set the step: dense over the ramp and the output edge, geometric after it. On the mux2_1 tail of S-2, two, four and eight breakpoints to a doubling gave the same charge per doubling within 0.0001 fC, and 22 doublings took about 900 time points.
     - tests/test_characterise.py checks the breakpoint values. The build prints its CPU time.
   * - S-4
     - With the expected transition held at 5 % of the slew or more, a fast output under a slow input is sampled too coarsely. sg13g2_mux2_1 S falling with A0=1 and A1=0 at 2.5 ns and 0 pF gave 22.6 ps against 19.9 ps converged, more than the 2 ps allowance of signoff arcs.
     - high
     - A point whose largest step over its output edge exceeds a fifth of the transition is run again with a fine window over that edge.
     - tests/test_measure.py (``largest_step``) and tests/test_characterise.py (reruns with a fake runner). Signoff arcs.
   * - S-5
     - Input charge integrated over tails of microseconds adds gate leakage and the Miller charge of creeping nodes. The pin capacitance of sg13g2_xor2_1 A and B and of sg13g2_nor4_2 B and C came out 1.5 to 1.6 times the charge over swing of signoff arcs, which failed.
     - high
     - The input charge is taken over the first window, less the DC input current of each vector.
     - Signoff arcs, capacitance items.
   * - S-6
     - With floating nodes unwatched, a hidden edge is measured from the operating point of its old vector, where such nodes sit at a leakage balance that no cycle reaches. On sg13g2_nor4_2 with A=1 and B=C=0 at tt, the library gave −0.745 fJ for D rising and 3.353 fJ for D falling, 2.61 fJ a cycle, while a direct transient toggling D drew −0.013 fC a cycle beyond leakage at 10 ns and −0.025 fC at 1 µs. The error of 2.62 to 2.64 fJ is past the 2 fJ bound. At ss the errors were 2.96, 2.86 and 1.85 fJ at 1 ns, 100 ns and 1 µs. The same mismatch showed on 29 hidden edges at ss and 33 at ff.
     - high
     - A hidden edge whose old vector leaves a node floating runs the opposite edge first in the same run, one window ahead, so that the pair describes a cycle. Arcs keep the operating point, because the sign-off runs start from it and the opposite edge first moved an xor2_1 delay by 9 %.
     - tests/test_characterise.py holds rise plus fall of that state to a direct cycle at 10 ns and 1 µs, at tt and ss, within 5 % or 2 fJ. The table gives 0.003 fJ and the direct runs −0.015 to 0.533 fJ. The same test covers sg13g2_a21oi_2 B1 with A1=A2=1 at ss, where signoff's own comparison starts from the operating point and stands open as a 'tool:' row. The fault no_precondition must fail it (signoff faults).
   * - S-7
     - The unseen-point bench cannot see S-6, because it builds and settles its direct runs with the same functions as the characterisation and so starts from the same operating point.
     - medium
     - The cycle test of S-6 is a reference that does not use the window rule, and the fault no_precondition shows that it catches the method. A cycle row in the unseen-point bench over every such state is not built.
     - As for S-6.

Review of the time-step change
------------------------------

To bring characterisation within its budget, the tail after the output edge was given one breakpoint per doubling, the start of a slow arc ramp, while a DC sweep of the arc holds the output still, was given sparser breakpoints with a rerun where the output edge begins ahead of the dense ones, and hidden edges were made to share processes. One reviewer was given the specification, the plan and the change, and ran every arc point with a sparse start at tt, ss and ff against the same point with dense breakpoints throughout, each hidden edge in a shared process against its own run, and chosen points against 4 and 16 times the breakpoints. It found the rows below. Against the dense runs, delays moved by at most 0.05 of the arcs bound, energies by 0.08 of theirs, Ipower peaks by 0.07 and input charge by 0.25 %, and the shared processes gave the same results to the last bit. T-1 predates the change, because the change left the energy measure alone.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - T-1
     - At the heaviest loads the internal energy followed the time step. sg13g2_buf_8 A falling at 5 ps into 9.6 pF at tt gave 49.78 fJ, and 41.73 fJ at a sixteenth of the step, 3.9 times the bound; at ff into 19.2 pF it gave 72.07 against 53.64 fJ. The energy is the supply charge less Cn·VDD or Cp·VDD, and the trapezoid over the run's samples leaves an error in the load current's share of the supply charge that the hand value does not share. The unseen-point bench takes the same step in its direct runs, so it could not see this.
     - high
     - Each half of the load returns to its rail through a 0 V meter, and the energy subtracts the metered charge, taken on the same samples and over the same window as the supply charge. The two cases now give 40.94 against 41.03 fJ and 51.94 against 52.03 fJ.
     - tests/test_characterise.py: internal energy at the heaviest load of sg13g2_buf_8 at tt and ff against a sixteenth of the step, within a tenth of the bound; the metered load charge of sg13g2_inv_1 at its largest load against Cn·VDD and Cp·VDD at every corner, within 0.5 %.
   * - T-2
     - The sparse start changed which points the fine-window test sends back, and that test accepts a largest step of a fifth of the transition. Seven slow-ramp transitions of sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_8 beside the listed mux2_1 A0 case lay 0.12 to 0.28 of the arcs bound off a run with 16 times the breakpoints, for example sg13g2_xor2_1 A rising (B=0) at ff, 2.0 ns and 2 fF: 58.25 against 57.46 ps. Two of them miss with dense breakpoints throughout as well.
     - low
     - None in this change. The cases stand as listed misses (``study:miss:refine_*``). A tighter test on points with a sparse start, such as a tenth of the transition, would cost more reruns and is not measured yet.
     - tests/test_characterise.py: the eight points against 16 times the breakpoints, within a tenth of the arcs bound.
   * - T-3
     - The method notes said that the output cannot move before the input reaches its DC level. On sg13g2_xor2_1 B falling with A=0 the output moves 2.32 % of the supply ahead of it at ss (0.1 ns, 0 fF) and 2.19 % at ff (0.05 ns), in the direction of its edge. The guard tests the 50 % time less two transitions and lets it stand. Delay and transition match the dense run within 0.01 and 0.02 ps.
     - low
     - The notes were reworded. The guard stays on the 50 % time, because the figures hold.
     - tests/test_characterise.py: the output of both cases against the 2 % band up to the DC level, listed (``study:miss:still_xor2_b_fall_*``).
   * - T-4
     - The method notes said that the tail of one breakpoint per doubling gave the same delays and transitions to the last digit, and moved energies by at most 0.14 of their bound. In single-edge runs, where other points run ahead of a point in its process, delays and transitions moved by up to 0.007 and 0.022 of their bound, and sg13g2_mux2_1 S falling (A0=A1=0) moved 0.16 of the energy bound.
     - low
     - The notes give the full-build and single-edge figures apart.
     - The method notes, Time step.

Review of the path study before it is built
-------------------------------------------

Before mapping, timing and the ideal reruns were built, one reviewer worked a compare-select-parity design through the plan with Yosys, OpenSTA and ngspice on the tt library of the landed build. Rows P-1 to P-4 are its findings. It also found that temperature moved path delay by at most 3 % between 27 °C and the corner temperature, and that no stage slew of 123 SDC settings fell within 1 % of a grid slew. Its figures come from its own runs, which the project has not repeated unless a test is named.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - P-1
     - The group without ``when`` of a non-unate arc merges states of opposite sense, so OpenSTA times edge pairs that no side input gives. An sg13g2_xor2_1 stage was timed A rising to X falling from the B=0 table, and setting the slowest state made X fall the other way. The return edge through the same pins reported an edge that the held deck does not make.
     - high
     - Each stage gets the ``when`` state whose sense gives its edge pair and which is the slowest of that sense at the stage's slew and load, taken as the larger of its rise and fall delay. The path is timed again with every side pin held by ``set_case_analysis``, from both start edges through the same pins, and the step fails a path whose held stage makes another edge than its state gives. Built (``python -m halo_rail.time``), and the rerun decks hold every side pin at that state.
     - tests/test_time.py: an sg13g2_xor2_1 stage in each sense and each edge gets the side value of that sense, the P-1 case takes the slowest state of the right sense, the slowest of three sg13g2_a21oi_2 B1 states is picked in either order, and a state slower on the return edge wins. tests/built/test_study.py: report_dcalc of the held stages adds up to the held arrival within 1 ps at every corner, and the tt paths hold sg13g2_xor2_1 in both senses. tests/built/test_paths.py: the ideal runs of the held decks hold the held arrivals within 10 % through sg13g2_xor2_1 in both senses, sg13g2_mux2_1 S and sg13g2_a21oi_2 B1, and a side pin set to the other sense fails the edge check with the pin named.
   * - P-2
     - write_path_spice returns held inputs and the start ramp to node 0, so at 2 nH the transistor run carries gate currents around the package that no macro source carries (24.3 against 18.0 mV peak in the reviewer's probe).
     - high
     - The deck rewrite ties held inputs of path and load cells to vdd_i or vss_i and returns the start ramp to vss_i. Built for the ideal and package variants, which differ in their supply lines alone.
     - tests/test_rewrite.py: in a rewritten deck no source returns to node 0 except the ideal supplies, the ramp returns to vss_i, held pins of path and load cells sit on vdd_i or vss_i, and the package deck adds one inductor on each rail and changes nothing else. tests/built/test_paths.py: the probe at 2 nH, sg13g2_inv_1 into one sg13g2_nand2_1 with B high and two with B low, written both ways (run Z). With the held pins and the ramp on the local rails the peak ground bounce is −14.65 mV on the rising start and +11.17 mV on the falling one, and on node 0 −16.23 and +17.86 mV, so node 0 moves it by 1.58 and 6.69 mV. Only on the local rails does the supply droop equal the ground bounce, as it must where every current returns through the package, and every package run of designs/csp.v at tt holds this within 0.1 mV.
   * - P-3
     - The default ABC script runs scorr, which prints "ABC: Warning: The network is combinational" on every combinational design, so a strict scan fails every mapping. ABC also stops on a library of one cell.
     - medium
     - ``synth -noabc``, then ``abc -liberty`` with a combinational script (strash, fraig, dc2, dch and &nf). The scan stays strict. Each per-cell file is read by Yosys with ``read_liberty -lib``. Built (``python -m halo_rail.map``).
     - The map step at tt, ss and ff in CI. tests/test_map.py: one warning or error line fails the scan, a missing Liberty file and a garbled design fail. tests/built/test_study.py: a cell that no library holds fails the map.
   * - P-4
     - report_power weighs ``when`` groups and spreads activity with OpenSTA's default duty of 0.5 on side pins that the deck holds. A load sg13g2_nand2_1 with B held low gave about half the power of the path inverter at duty 0.5, against its hidden power alone at duty 0.
     - medium
     - Every input is still (activity 0, duty 0), the start port and every path pin switch twice a period, and every side pin that the deck holds, on path cells and load cells, has activity 0 and the duty of its level. Built (tcl/held.tcl). After ``set_power_activity -global -activity 0``, the activities that we then set on the start port and on pins changed nothing in our runs of OpenSTA 3.1, so the inputs are made still with ``-input`` instead.
     - tests/built/test_study.py: an sg13g2_inv_1 driving a port and an sg13g2_nand2_1 input gives internal and switching power within 1 % of the values computed from its Liberty entries, and the sg13g2_nand2_1 with B held low gives its hidden energy a period within 1 % and no switching power.

Review of the unseen set and the grid
-------------------------------------

The unseen points changed from five grid cells per arc edge and three slews per hidden edge to a walk that visits every interval of each axis, the slew axis gained 15, 30 and 40 ps, and sg13g2_a21oi_2 gained load points at 10, 25, 50 and 100 fF. One reviewer was given the specification, the plan and commit 07ae825 with its build. It ran the unseen-point bench at the midpoint of every grid cell of every arc edge that the walk does not visit (6,963 points at tt, 6,316 at ss and 7,578 at ff), a random draw of 936 points at tt and 924 at ff, and points on the grid lines around each miss. The energy bound held at every point (worst 0.52 at ff), and tt and ss held the Ipower peak at every midpoint (worst 0.88 and 0.84). It found the rows below. Its walk points were the bench's own, and its figures come from its runs with its own cache.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - U-1
     - The walk holds at ff, but 17 of the 7,578 midpoints that it does not visit miss the Ipower peak bound, and so does one random point. The worst is sg13g2_inv_1 A rising at 44.7 ps and 8.66 fF, 190.6 against 218.5 µA (ratio 1.39). On sg13g2_inv_1 at ff the walk enters the 5 to 15 fF load interval only at slews of 15 to 20 ps, and on sg13g2_buf_8 it enters the 50 to 100 ps slew interval only at 150 to 300 fF.
     - high
     - Fixed in the repair that followed. The peak of the interpolated current follows the monotone cubic of the grid peaks, along the load axis and then along the logarithm of the slew, and the blend is reshaped around its peak with its charge kept (method notes, Peak between grid points). sg13g2_buf_8 gains a slew point at 60 ps (U-3). The review runs in the repository as ``python -m halo_rail.bench_unseen --every-cell``, but not in CI, for the reason given here.
     - The review of every grid-cell midpoint at tt, ss and ff (run M in the Results notes): no point past 1, worst 0.57, 0.65 and 0.75. The 18 points stay as cases in tests/cases/ipower_peaks.toml, run by tests/built/test_ipower_peaks.py in CI, and all hold (worst 0.96, on the grid slew of 50 ps). tests/test_waveform.py tests the cubic and the reshape, and tests/built/test_unseen_set.py the review's point set.
   * - U-2
     - The load points of sg13g2_a21oi_2 alone do not hold the other rising outputs. At ff sg13g2_inv_1 A rising misses at 8.66 fF even at the grid slews (176.9 against 208.8 µA at 50 ps, ratio 1.59, and 1.15 at 40 ps) and holds at the grid loads, and so do sg13g2_nor4_2 B and C rising (1.30 at 40 ps and 8.66 fF).
     - high
     - Fixed by the monotone cubic of U-1, which takes the saturation in load from the neighbouring chords. No load point was added.
     - As U-1, with the points on the grid lines: sg13g2_inv_1 A rising at 50 ps and 8.66 fF gives 189.6 against 208.8 µA (0.96), at 40 ps 0.47, and sg13g2_nor4_2 C rising at 40 ps 0.44.
   * - U-3
     - The 50 to 100 ps slew interval is too wide for sg13g2_buf_8 A falling at ff: 911.0 against 978.7 µA at 70.7 ps and the grid load of 2 fF (1.38), holding at the grid slews. sg13g2_nor4_2 A rising at 70.7 ps and 22.9 fF misses (1.20) although it holds on the four grid lines around it.
     - high
     - sg13g2_buf_8 gains a slew point at 60 ps, because its peak at ff rises from 50 to about 62 ps and falls after it, which no interpolation between 50 and 100 ps can find (982, 1010, 983 and 850 µA at 2 fF and 50, 60, 70 and 100 ps). sg13g2_nor4_2 A rising at 70.7 ps and 22.9 fF holds with the cubic of U-1 (0.64).
     - As U-1: sg13g2_buf_8 A falling at 70.7 ps holds at 1, 2, 3.16, 5 and 8.66 fF (worst 0.63), and at 65.2 ps and 0.39 fF (0.12). tests/test_grid.py tests the cell's slew axis.
   * - U-4
     - sg13g2_nor4_2 A rising (B=C=D=0) is left out of the tt PWL library for a fault of the direct run. At 12.20, 12.23, 12.25 and 12.30 ps and 3.16 fF the direct runs give 160.8, 160.7, 160.6 and 160.3 µA against 158.6 µA from the library, and only at the walk's 12.247 ps does the lost ramp-end breakpoint give 179.5 µA. The arc then has no waveform at tt, the corner of the bounce row.
     - medium
     - Fixed in the repair that followed. ngspice takes a pending breakpoint as reached when a step lands within 10⁻¹⁰ of the step limit ahead of it. Every run is checked for a sample on each corner of its switching input, and a point without one runs again with its step limit lowered under the gap (method notes, Time step). The edge is back in the tt PWL library, and all ten paths qualify at tt.
     - tests/test_characterise.py: the nor4_2 point's first deck loses the ramp end and misses the peak by 0.94 of the bound, and the settled point gives the short run's peak; sg13g2_mux2_1 A0 falling at 20 ps into no load, a grid point of the tt sweep, keeps both corners after its rerun. tests/test_timestep.py tests the corner check and the lowered limit.
   * - U-5
     - Characterisation takes 8.708 M transient iterations at tt, 7.608 M at ss and 9.828 M at ff, against 8.0 M a corner, and the fixes that U-2 and U-3 suggest add more.
     - low
     - None. The characterise step prints the count of each corner with its split into the load axes, first runs of plain and creeping arcs and hidden edges, and reruns. The repair adds 0.18, 0.15 and 0.23 M at tt, ss and ff (the 10 fF points of V-1 and V-2, the slew point of U-3 and the reruns of U-4), so the counts are 8.883, 7.756 and 10.059 M. The count and where it goes stand in ``study:budget:characterise``.
     - tests/built/test_budget.py, listed; tests/test_characterise.py tests the split.

Review of the repair of the unseen points
-----------------------------------------

The repair moved the peak of the interpolated current to the monotone cubic of the grid peaks, gave sg13g2_buf_8 a slew point at 60 ps and reran every point that lost a corner of its input ramp. One reviewer was given the specification, the plan and commit 1903f1e with its build. It ran a random draw of 468 off-grid points a corner (seed 7919: three points on every arc edge and three slews on every hidden edge, log-uniform in slew and in load plus 1 fF), then about 32,000 points of dense probes around the bends of the peak surface, next to grid lines, in the first and last intervals and on sg13g2_buf_8 between 40 and 200 ps. The draw found no miss: worst energy 0.095, 0.082 and 0.145, Ipower charge 0.124, 0.126 and 0.177, Ipower peak 0.188, 0.141 and 0.388 at tt, ss and ff, and 4, 1 and 1 points reran for a lost input corner. Every corner check of the draw either had a sample on the corner or was rerun. The probes found the rows below. The figures come from the reviewer's runs with its own cache.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - V-1
     - sg13g2_inv_1 A rising at ff misses the peak bound beside the grid slew of 50 ps: 179.0 against 199.2 µA at 48.8 ps and 7.7 fF (1.012), and 45 of 456 probe points in 48.1 to 49.4 ps and 7.5 to 7.9 fF. The cubic had improved the edge (the blend gives 1.42 to 1.53 there) without mending it.
     - high
     - sg13g2_inv_1 gains a load point at 10 fF. On a ff build of the cell with it, the same probes give at most 0.42.
     - Two of the points as cases in tests/cases/ipower_peaks.toml (tests/built/test_ipower_peaks.py); the review of every grid-cell midpoint (run Q in the Results notes).
   * - V-2
     - sg13g2_nor4_2 D rising (A=B=C=0) at ff: 293.6 against 272.2 µA at 58.8 ps and 13.0 fF (1.071), and 46 of 594 probe points in 56 to 62 ps and 12 to 13.8 fF, where the peak bends along a diagonal of slew and load and the cubic overshoots beside it. The blend passes at those points but misses at 28 others nearby (worst 1.067).
     - high
     - sg13g2_nor4_2 gains a load point at 10 fF. On a ff build of the cell with it, the same probes give at most 0.88.
     - As V-1.
   * - V-3
     - The bench stops on its check that the interpolated charge is within 0.5 % of the bilinear charge of the grid waveforms where those charges nearly cancel: sg13g2_nor4_2 C rising at ss, 19.58 ps and 0.03 fF, −0.000147 against −0.000143 fC. A scan of the library alone found such points on 14 arc edges, a few in 36,000 an edge, and none on the walk. The fault is older than the repair.
     - low
     - The check gains a floor of 0.001 fC, a two-thousandth of the charge allowance.
     - tests/test_bench_unseen.py: a charge table off by just inside and just past the floor.
   * - V-4
     - Moving the peak by 0.2 to 2 % can carry a shoulder or a valley of the current across the 80 % or 20 % level at which a slope is taken, so the printed slope error jumps: sg13g2_nor4_2 D falling at tt, 15.45 ps and 32.3 fF, rising side +2.5 % to +400 %; sg13g2_xor2_1 B falling at ff, 5.9 ps and 2.36 pF, falling side −2.1 % to −99.9 %. Medians barely move (tt rising side 2.8 against 3.1 %, falling side 10.6 against 11.3 %, on arc points over 20 µA).
     - low
     - None in this change. The slope carries no bound on the raw current, and the plan bounds it on the current through the package network, where the rail element smooths such shoulders. That row must judge these two points.
     - None yet; the slope row of the path study (``study:step:macro``).
   * - V-5
     - The corner check took a sample within 10⁻⁹ of a corner's time as a sample on it, because the edge deck wrote 9 digits. In 29 % of the reviewer's 4,280 checks the window in which ngspice loses a corner (10⁻¹⁰ of the step limit, 4·10⁻²⁰ s in a run of 0.4 ns) was narrower than that, so a corner lost there would have passed as kept. None was lost that way in the draw, and the chance is about one in a million corners, but nothing ruled it out.
     - low
     - The edge deck writes 16 digits and the check allows 10⁻¹³ of the corner's time, under every run's loss window.
     - tests/test_timestep.py: a sample just inside and just past the tolerance; the corner reruns of the full build (run P in the Results notes).

Review of the path study on a user's design
-------------------------------------------

The path study was tried as a new user would, on three small combinational designs that are not in the project, with the libraries of a clean build of commit b38fee7. None got through, and rows W-1 to W-4 are those failures. Rows W-5 and W-6 came up while the fix was built, on tests/cases/reconvergent.v and tests/cases/cmp8.v. One reviewer was then given the specification, the plan and commit f4a5692 with its build, wrote 14 small designs and 9 SDCs of its own and ran them through map, time and the ideal rerun at tt. Rows W-7 to W-13 are its findings, and W-6 was revised after it. Five of its designs (the two adders, the generate loop, the netlist constants and the SDC constant) were rerun on the fixes, and every path delay of the last three held within 10 %.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - W-1
     - A hierarchical netlist (a top module that instantiates small gate modules) stops the map step with "the mapped netlist holds cells that the library does not", naming the user's own modules, because the Yosys script never flattens.
     - high
     - ``synth -flatten`` before ABC. A cell instantiated by name inside a module keeps its hierarchical name as an escaped identifier.
     - tests/test_map.py: two levels of modules map to one flat module of library cells. tests/built/test_user_design.py: tests/cases/cmp8.v (two levels) maps at tt and keeps ``\low.u_eq`` and ``\high.u_ne``.
   * - W-2
     - A design with seven outputs stops the time step with "the design has 7 timed endpoints, fewer than 10".
     - high
     - After the worst path to each endpoint, the next worst paths to any endpoint through other pins are taken by slack, as ``report_checks -group_path_count 10 -endpoint_path_count 10 -unique_paths_to_endpoint`` orders them, with a pin sequence that OpenSTA lists under several timing groups kept once. A design with fewer than ten distinct paths gives what it has and says how many. The step prints how many paths each endpoint gave.
     - tests/test_time.py: four endpoints give ten paths in either order of listing, three distinct paths give three, a repeated pin sequence is kept once, and the query grows until each endpoint has ten or has given all, with a case just past its limit. tests/built/test_user_design.py: tests/cases/cmp8.v gives ten distinct paths from four outputs, and tests/cases/p4.v gives its three.
   * - W-3
     - Eleven outputs in one flat module, 90 cells: the time step times all ten paths and then fails with "at tt no path runs through sg13g2_buf_8", a rule that holds for designs/csp.v alone.
     - high
     - The time step prints which study cells the paths hold. The rule is a test of designs/csp.v.
     - tests/built/test_study.py: every study cell lies on one of the ten paths of designs/csp.v at tt, ss and ff. tests/test_time.py: the printed list names the cells on the paths and on none.
   * - W-4
     - The same design with that check taken out stops the rerun with "path0: the deck lacks _137_/B, _137_/C, _099_/B, _137_, _099_, _080_". The start port drives four cells, the time step lists the three off the path as load cells, and write_path_spice writes no load cell on the start net.
     - high
     - The time step prints each load pin with the path pin of its net, and the rewrite adds every listed load cell that the deck lacks at its held pins, each load pin on its path net, in every variant. A load that the time step lists and the deck lacks is never an error.
     - tests/test_rewrite.py: load cells of the start net and of an inner net added to the written deck fixture, held low and high. tests/test_rerun.py: a load cell of the start net takes the start's time origin and slew. tests/built/test_user_design.py: in tests/cases/cmp8.v every path from ``inv`` gains the start net's cells that write_path_spice leaves out, and all ten paths hold their delay within 10 % at tt (Results notes, run T).
   * - W-5
     - Reconvergent fanout, in tests/cases/reconvergent.v. A path whose cell has a side input on a net of the same path (u5 = NAND of a and the inverter of a) is held by case analysis at a level that its own start switches, and write_path_spice both ties that pin and wires it to the start net. A load cell on two path nets is written once, with its second pin tied low and wired to its net, and the rerun stopped with "the held pin u3/B is wired to a net in the deck".
     - medium
     - Such a path is left out and printed with the pin, and the next path takes its place. A load pin joins its path net wherever write_path_spice ties it. A load cell with two inputs on path nets disqualifies its path for the bounce bound, because no characterised edge switches two inputs of one cell.
     - tests/test_time.py: a side input on the start net is found, one off the path nets is not. tests/test_rewrite.py and tests/test_rerun.py: a load pin that the deck ties low takes its net and gives the reason. tests/built/test_user_design.py: the two paths of tests/cases/reconvergent.v are left out, and the path to y keeps both NANDs switching on both inputs.
   * - W-6
     - Four decks of tests/cases/cmp8.v (the paths from b[0], b[1], b[2] and b[4]) stopped the rerun with "Warning: Dynamic gmin stepping failed", because five sg13g2_xor2_1 with both inputs low leave the node between N3 and N4 floating. ngspice then found the operating point by source stepping. The first fix accepted that where the log said so, and the review found a deck of its own that printed singular-matrix warnings on the way (W-7), and one where source stepping failed as well.
     - medium
     - The first fix is withdrawn, and the runner again fails a run on any of these messages. The path deck sets KLU's pivot threshold to 1e-2, with which every deck of the tests and of the review reaches its operating point by gmin stepping (31 decks). The ten tt decks of designs/csp.v give the same transient iterations and waveforms within 10⁻¹⁰ V.
     - tests/test_rewrite.py: five sg13g2_xor2_1 in a chain, with A held low, reach the operating point in the path deck and fail without the threshold. tests/built/test_user_design.py: the decks of tests/cases/cmp8.v run.
   * - W-7
     - A seven-output adder (its own design) stopped the rerun with "Warning: singular matrix: check node x_28_.net5", printed during gmin stepping ahead of "Source stepping completed".
     - high
     - As W-6.
     - As W-6.
   * - W-8
     - Cells named inside a generate loop (``m.slice[0].u.u_inv``) stopped the time step with "report_power gave no row", because report_power escapes the brackets, and then the rewrite, because write_path_spice escapes them in the deck's nodes.
     - medium
     - report_power rows and written decks are read with the escapes taken out. The deck names each instance in letters, digits and underscores, and two instances that would share a name fail.
     - tests/test_time.py and tests/test_rewrite.py: escaped names read back plain, an instance with brackets named plainly in the deck, a clash of names. tests/built/test_user_design.py: tests/cases/generate.v through map, time and rerun.
   * - W-9
     - A design with a register passed the map step, whose check counts only instances, and then stopped the time step with "Error: 171 ... syntax error" on the always block that write_verilog left.
     - medium
     - The map step lists every Yosys cell that ABC left unmapped and refuses the design in one line that names it and asks for a combinational design.
     - tests/test_map.py: a listing with one flip-flop and with four cells. tests/built/test_user_design.py: a register refused at map.
   * - W-10
     - A load cell input tied to 1'b1 in the netlist was held low in the deck and in report_power, so the load cell never switched where the design has it invert every cycle. Both sides agreed (path energy −1.5 %), so no figure showed it. An SDC ``set_case_analysis`` on a port failed the time step with OpenSTA's warning 1521, because sensitisation set a don't-care pin against it.
     - medium
     - Every input of the path cells carries the constant that OpenSTA simulates from the netlist and the SDC, and sensitisation takes only the states that agree with it. Held inputs of load cells take the same constant, read before the path's own case analysis, and low where there is none.
     - tests/test_time.py: the slowest state that agrees with one and with two constants, a constant of another instance, constants that no state agrees with. tests/built/test_user_design.py: tests/cases/constants.v and tests/cases/fanout.v with tests/cases/fanout_case.sdc.
   * - W-11
     - Eleven outputs, where the worst path to sum[1] was left out under W-5: the step took a second path to another endpoint and the eleventh endpoint instead of the next path to sum[1] (b[0] to sum[1], slack 0.870 ns), which case analysis can hold.
     - low
     - A left-out path gives its place to the next path of its own endpoint, which then ranks among the worst paths of the endpoints, and the chosen paths are held only once the choice is final.
     - tests/test_time.py: eleven endpoints with the first path to one left out, and an endpoint whose every path is left out.
   * - W-12
     - On the adder designs of W-7 and W-11 the ideal reruns miss the path delay bound on falling starts: worst ratio 1.079 on the seven-output design and 1.577 on the eleven-output one (the path to eq, OpenSTA 425.5 ps against 367.5 ps). The stage behind the worst is sg13g2_xor2_1 B falling with A held high, 181.7 ps in report_dcalc against 137.3 ps in ngspice at an input slew of 135.9 ps from OpenSTA. The rerun step exited 0 and printed only ratios.
     - medium
     - The rerun step prints the path edges that miss 10 % of ngspice, worst first, and the README says that signoff holds the bound on designs/csp.v alone. The cause was measured on the eleven-output deck: OpenSTA propagates the worst output slew over every timing group of a pin pair, whatever ``when`` and the case analysis say. The stage before (sg13g2_xor2_1 A falling with B held low) gives its input 135.9 ps, which is the fall_transition of the B=1 state (136.0 ps at 43.7 ps and 20.6 fF), where the held B=0 state gives 77.8 ps and ngspice 70.6 ps. report_dcalc picks the delay of the held group, but the next stage sees the slowest state's slew. No fix in this change. Open, and the next step is a held view of each cell that carries only its held state's groups.
     - tests/test_rerun.py: the misses listed worst first in either order, and none. The two designs are the reviewer's and are not in the project.
   * - W-13
     - Two outputs on one net count as two distinct paths, so a design gives the same circuit twice (the reviewer's design with ``assign y2 = y1``, 148.8 ps against 148.6 ps on both).
     - low
     - None. OpenSTA times the two ports as two endpoints with their own output delays and loads, and the rerun of each is a correct run of that port.
     - None.

Review of the package reruns
----------------------------

One reviewer was given the change that builds the package variant, the package-network bench and the µH fault, with its build, and broke what it could with 18 mutants and its own ngspice runs at tt, ss and ff on two cores. Rows B-1 to B-6 are its findings. It found the ideal decks unchanged (the same iterations, time points and waveforms within 1 nV at every corner), the signs of bounce, droop and VSS current right, the rails quiet at the ends of each half cycle, and the bench failing on a swapped sign, a missing or misplaced inductor and 2.5 nH. Rows B-7 and B-8 came up while the change was built. Its figures come from its own runs unless a test is named.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - B-1
     - No test fixed the window of the RMS figures. A mutant that took the RMS over the whole half cycle passed every test, because the synthetic test computed its expected RMS from the recorded window, and on the synthetic path the two windows give 6.675 and 8.097 mV. The macro comparison depends on that window.
     - medium
     - The test of a package run asserts the recorded window against the rule and computes the expected RMS from the rule.
     - tests/test_rerun.py: the synthetic package run records the window of the rule, with the whole bounce pulse inside it, and its RMS against the closed form of a Gaussian.
   * - B-2
     - The check that a pin starts near its rail was untested. A mutant without it passed, and a pin that starts at 0.5 V and rises to 1.2 V was accepted with a crossing.
     - low
     - A test of that pin, against node 0 and against moved local rails.
     - tests/test_rerun.py: the pin fails in both cases with the start gap printed.
   * - B-3
     - The RMS squared the samples and then applied the trapezoid rule, which is high against the waveform straight between samples (0.0354 against 0.0289 for a ramp) and moves with the time step (up to +0.24 % on the bounce of the tt runs). A window end between samples was untested.
     - low
     - The square of the straight-line waveform is integrated exactly on each segment.
     - tests/test_rerun.py: a window that ends halfway up a ramp gives 50 mV / √3, and one that starts there its closed form.
   * - B-4
     - ``python -m halo_rail.rerun --corners ss`` failed, because the package corners defaulted to tt whether or not tt ran.
     - low
     - The package variant defaults to tt where tt is among the corners, and to none elsewhere.
     - tests/test_rerun.py: the default at three corners, at ss and ff alone, with corners named and with none.
   * - B-5
     - A package run that failed left the previous build's ideal.json in place, because ideal.json was written after the package run. Removing the stale package.json was untested.
     - low
     - ideal.json is written before the package run starts.
     - tests/built/test_user_design.py: tests/cases/cmp8.v runs its package variant at tt, and a rerun without it removes package.json and writes ideal.json.
   * - B-6
     - Where a time is written twice at the edge of a window, the RMS and the peak took the segment outside the window (0.0354 against 0.05 V on a step). None of the 215 path runs that the reviewer read holds a repeated time, so no figure moved.
     - low
     - Each window edge is interpolated on the segment inside the window.
     - tests/test_rerun.py: a step at the edge of two windows, for the RMS and the peak.
   * - B-7
     - With KLU's pivot threshold at 1e-2, the package deck of the path to py at ss reported a singular matrix at the inductor branch in Newton's plain pass, and a package deck of tests/cases/cmp8.v at tt another during gmin stepping. Both reached their operating point afterwards, but the runner fails a run on the message.
     - medium
     - The path deck takes a pivot threshold of 1e-1 and starts at gmin stepping (``noopiter``). The runner stays strict. Against 1e-2 the ideal decks of designs/csp.v give the same iterations and waveforms within 1 nV at tt, ss and ff, and the package decks the same iterations within 10 µV.
     - Every package and ideal run of CI (run X). tests/test_rewrite.py: the five-xor2 chain reaches its operating point with the threshold and fails without it.
   * - B-8
     - The end of each run lay about 10⁻²⁴ s before the end of its second half cycle on a deck of tests/cases/cmp8.v, because the rewrite kept its stop time unrounded while the deck writes six digits, so the RMS and peak figures refused the window.
     - low
     - The stop time is kept as the deck writes it.
     - tests/test_rewrite.py: the stop time of a rewritten circuit equals the one in its ``tran`` line.

Review of the package, rail element and macro parts
---------------------------------------------------

Before the package and macro steps were built, one reviewer was given the specification, the plan and the built tree of commit b38fee7. It worked the y[6] path deck at tt with 2 nH per rail, replayed its exact ideal-supply current as the best case for the macro model, and ran AC and transient decks of single cells. Rows M-1 to M-5 are its findings, and the figures are its own. Of its two smaller cases, the µH fault, whose path runs end half a cycle away from their rails against node 0, is met by a fault build that runs the package-network bench alone and by the edge check of package runs against the local rails. The other, the pin charge of the input-pin correction taken from the receivers' held states rather than from Liberty, comes with the macro deck.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - M-1
     - The rails move 5.4 to 6.8 % of VDD and the transistors draw less, while ideal-supply sources keep their current. The exact current of y[6] with one series R and C from the deck's own admittance missed the rising edge by 5.1 to 20.9 mV.
     - high
     - Each macro source is scaled by ((V(vdd_i) − V(vss_i))/VDD)^k, with k for each cell and edge from a run at 0.94·VDD. The supply step is built (``python -m halo_rail.supply``, every corner) and the single-cell macro deck uses it. The path macro deck is not built (``study:step:macro``).
     - tests/test_supply.py: a hand waveform scaled by a known exponent fitted back, a lowered run that fails or leaves a garbled line fails the step. tests/built/test_supply.py: k of every edge at tt against a direct run at 0.97·VDD, with one listed miss. tests/built/test_element.py: every cell behind the reference network with and without the supply term. tests/built/test_replay.py: the y[6] replay per edge, unscaled and scaled.
   * - M-2
     - Elements fitted with the inputs held from node 0 and summed for y[6] gave R 28 % low against the deck, because a pin held high follows VDD and the S pins sit behind the sg13g2_buf_8 output device.
     - high
     - The rail step fits each element with every input on a source that moves with the rail of its level, and gives the holding resistance of the output and each input's capacitance toward each rail. Built (``python -m halo_rail.rail``). The single-cell macro deck places a port load's part behind the holding resistance. Placing the pins' part there in the path macro deck is not built (``study:step:macro``).
     - tests/test_rail.py: a known series R and C and a capacitor alone fitted back within 1 %, a high input counted with VDD in the rail admittance, the holding resistance of sg13g2_inv_1 against a DC run and its pin capacitances against the charge of a 10 mV step. tests/built/test_rail.py: every vector of every cell at every corner within the fit bound. The AC check of every path deck against its macro network comes with the macro deck.
   * - M-3
     - The slope row's 2 nH runs on the settled windows took 61,743 transient iterations for one creeping point (77.9 µs), and 1,041 of 2,506 tt unseen points have windows over 1 µs.
     - high
     - Both runs of the slope row end 2 ns after the output edge, and the row is held to a count of transient iterations. Not built (``study:step:slope``).
     - None yet.
   * - M-4
     - A cell alone at 2 nH rings near 36 GHz against its few femtofarads, far from the 4.5 GHz of the paths, and an element fitted to either frequency misses the slopes by 12 to 60 %.
     - high
     - The slope row and the element's time-domain check run through a reference network, 2 nH per supply with a fixed series R and C from the smallest gated path deck. The rail step fits between 1 and 10 GHz. The reference network is built (``python -m halo_rail.reference``, run by ``make study`` at tt) and the element's time-domain check runs through it. The slope row is not built (``study:step:slope``).
     - tests/test_reference.py: a known series R and C across the rails fitted back within 1 %, the pick of the smallest qualifying path. tests/built/test_element.py prints the network it runs through. tests/built/test_replay.py: sg13g2_mux2_1 S alone on 2 nH with its element, a listed case.
   * - M-5
     - Splitting the start ramp's load by α onto vdd_i in the macro deck counts the VDD share of the first cell's gate charge twice (the rising peak of y[6] moved from +43.9 to +52.1 mV).
     - medium
     - The ramp drives no capacitance in the macro deck. The single-cell macro deck has no ramp at all. The path macro deck is not built (``study:step:macro``).
     - None yet. The one-cell macro deck of sg13g2_buf_8 at 43.7 ps against its transistor run at 0 nH comes with the path macro deck.

Transition of a coupled output edge
-----------------------------------

The row below was found on the built tables, after the reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - E-1
     - Coupling took sg13g2_xor2_1 X through 80 % before its edge (B falling, A=0, 5 ps, no load), so fall_transition spanned the dip too.
     - high
     - Edges run from the last far-threshold crossing before the final near one.
     - tests/test_measure.py, tests/built/test_coupled_edge.py
