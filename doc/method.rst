Characterisation method
=======================

halo-rail characterises IHP SG13G2 standard cells in ngspice with the kit's own netlists and models. Every arc, when state and hidden state of a cell is run over a grid of input slews and output loads. The runs give the Liberty tables, and they keep the supply current of each edge (Ipower) for the PWL library of the ground-bounce macro model. The method follows the macro-model characterisation in section 2.2 of "Simulation Methodology to Estimate Digital Substrate Noise Generation and Coupling to the Analog Section of Mixed Signal and RF Circuits", referred to below as the report.

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - cornerMOSlv section
     - VDD (V)
     - temperature (°C)
     - shipped Liberty whose header is read
   * - tt
     - mos_tt
     - 1.20
     - 25
     - sg13g2_stdcell_typ_1p20V_25C
   * - ss
     - mos_ss
     - 1.08
     - 125
     - sg13g2_stdcell_slow_1p08V_125C
   * - ff
     - mos_ff
     - 1.32
     - −40
     - sg13g2_stdcell_fast_1p32V_m40C

``make`` builds all three corners. The kit step stops when the header's nom_voltage or nom_temperature differs from the corner.

What is read from the kit
-------------------------

Besides the cornerMOSlv device models and the .spiceinit, we read three things from the kit:

- the netlist of each cell, cut from the kit's standard-cell SPICE and included in every deck
- the area of each cell, from the SIZE of its MACRO in the kit LEF
- the header of the shipped Liberty of the corner (units, thresholds, nom_* values, operating_conditions and default_max_transition)

The shipped Liberty is cut at its first cell group before it is parsed, so no table of a shipped cell is read by our code. Inputs and outputs of a cell are told apart by whether the port touches a transistor channel.

Load split and α
----------------

α is derived for each cell from its own netlist as the PMOS share of the total gate width, α = ΣWp / (ΣWp + ΣWn). Widths are taken as written, because w already holds every finger, and are multiplied by m.

The output load C is split as in equation (2) in section 2.2 of the report. Cp = α·C is placed from the output to VDD and Cn = (1 − α)·C from the output to VSS. The charge that an edge draws from VDD then returns through VSS, so one current source between the rails describes the cell with its load.

Arcs and states
---------------

The function of each output comes from a switch-level evaluation of the netlist for every input vector. A node driven from both rails, a node that never settles or an output that floats stops the step. The function string is the shorter of a cover of the ones and the inverted cover of the zeros.

For each input and each vector of the other inputs, the output either follows the input or stays still. A vector under which it follows is a when state of that arc, with positive or negative sense. A vector under which it stays still is a hidden state, and both input edges of it are characterised for hidden power.

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - arc edges
     - hidden edges
   * - sg13g2_nand3_1
     - Y = !(A*B*C)
     - 6
     - 18
   * - sg13g2_a21oi_2
     - Y = !(A1*A2+B1)
     - 10
     - 14
   * - sg13g2_xor2_1
     - X = !A*B+A*!B
     - 8
     - 0
   * - sg13g2_mux2_1
     - X = A0*!S+A1*S
     - 12
     - 12
   * - sg13g2_nor4_2
     - Y = !(A+B+C+D)
     - 8
     - 56
   * - sg13g2_buf_8
     - X = A
     - 2
     - 0
   * - sg13g2_inv_1
     - Y = !A
     - 2
     - 0
   * - sg13g2_nand2_1
     - Y = !A+!B
     - 4
     - 4

Each state gets its own timing group with ``when`` and ``sdf_cond``, and its own internal_power group with ``when``. An arc with more than one state also gets a timing group without ``when``. At each table entry that group holds the delay of the slowest state and the transition of that same state, so a tool that ignores ``when`` sees the worst case. Its timing_sense is non_unate when the states differ in sense. Internal power is written per state only.

Grid
----

.. list-table::
   :header-rows: 1

   * - axis
     - points
     - unit
   * - input slew, 20 to 80 %
     - 0.005 0.007 0.01 0.015 0.02 0.03 0.04 0.05 0.1 0.14 0.2 0.4 0.7 1.2 2.0, then default_max_transition of the header
     - ns
   * - output load
     - 0 0.002 0.005 0.015 0.035 0.07 0.15 0.3 0.6, then doubled
     - pF
   * - output load, sg13g2_a21oi_2 only
     - 0 0.002 0.005 0.01 0.015 0.025 0.035 0.05 0.07 0.1 0.15 0.3 0.6, then doubled
     - pF
   * - output load, sg13g2_inv_1 and sg13g2_nor4_2
     - the common axis with 0.01 added
     - pF
   * - input slew, sg13g2_buf_8 only
     - the common axis with 0.06 added
     - ns

The load axis of a cell is extended by a probe at the fastest slew. Every arc edge runs at 15 fF and 0.6 pF, then at twice the largest load, until the output transition of every arc passes default_max_transition. More than eight doublings stop the step. At tt the axis ends at 1.2 pF for the single-stage cells, at 2.4 pF for sg13g2_a21oi_2 and sg13g2_nor4_2, and at 9.6 pF for sg13g2_buf_8. Hidden edges run at every slew into one 5 fF load, because the output does not move.

The probe run is long enough for the weakest driver (a 100 kΩ pull into the load), and its breakpoints follow a geometric series of eight to a doubling, so that the edges of 1 ns and more at the largest loads of sg13g2_buf_8 are sampled as finely as the short ones.

The grid holds the eight cases of Table 1 in section 3 of the report (loads of 15 fF and 150 fF, input edges of 0.1 ns and 2 ns). The slew axis starts at 5 ps to cover the fastest stages, such as sg13g2_inv_1 into one input (DR-8 of the design review). The load axis starts at zero because the load cells of a path deck have floating outputs. Every other point was added for the Ipower row, as the Waveform interpolation section below describes: 7 ps, 0.14 ns and 2 fF on the first grid, then 15, 30 and 40 ps for every cell and 10, 25, 50 and 100 fF for sg13g2_a21oi_2, and last 60 ps for sg13g2_buf_8 and 10 fF for sg13g2_inv_1 and sg13g2_nor4_2.

Unseen points
~~~~~~~~~~~~~

Each arc edge is checked at unseen points that together lie in every interval of both of its axes. With S slew intervals and L load intervals, the points walk along the diagonal of the grid in max(S, L) steps. Step k lies in slew interval round(k (S − 1) / (max(S, L) − 1)) and in load interval round(k (L − 1) / (max(S, L) − 1)), so the longer axis is visited once per interval and the shorter one at least once. The last slew interval at the first load interval, where short-circuit energy is largest, and the first slew interval at the last load interval are added. Each point is the geometric midpoint of its interval, or the arithmetic midpoint where the interval starts at zero. Each hidden edge is checked at the midpoint of every slew interval into 5 fF. No table entry is made from an unseen point, and no point lies within 1 % of a grid line.

At each corner this gives 17 points to each arc edge (15 slew intervals, and 9 to 15 load intervals), 18 to those of sg13g2_buf_8 (16 slew intervals) and 15 to each hidden edge, 2,446 direct runs in all, against 572 for the five diagonal and corner cells and three slews that the set held before. They run as one ngspice process per edge, 176 a corner. tests/built checks that the set of every edge of the built library visits every interval of its axes.

Runs
----

Three deck templates are rendered with Jinja2:

- decks/edge.sp.j2 holds the cell, its split load and one PWL source per input. The input edge is a straight ramp whose 20 to 80 % time is the grid slew, and it starts 20 ps after the operating point.
- decks/leakage.sp.j2 holds the cell alone and runs one operating point for each input vector.
- decks/transfer.sp.j2 holds the cell alone and sweeps the input of each arc state in DC over the supply in 200 steps, with the side inputs held.

One ngspice process runs each arc edge (state and input direction) over all its slews and loads. Between points the deck's elements are changed with ``alter`` (split load, input ramps, breakpoint sources), because ``alterparam`` with ``reset`` reloads the deck and cost about 20 ms a point. Hidden edges run the same way at their one load, ten edges of a cell to a process, because each process spends about 0.13 s loading the models and a hidden edge runs only 13 points. Creeping and other hidden edges go to separate processes, so that the step can print the time of the creeping ones. Leakage and the transfer sweeps run as one process each per cell. The decks load the corner with ``.lib cornerMOSlv.lib`` and its section, and set ``.temp``.

ngspice runs in batch mode on one thread (OMP_NUM_THREADS=1 and num_threads=1). Each worker has its own run folder with a copy of the kit's .spiceinit, which loads the PSP OSDI models. PDK is set to ihp-sg13g2 for every run, because the .spiceinit builds its source path from it and the machine's environment names another kit. A run fails on a non-zero exit, on any error line in its log, and on a missing or garbled output file. None of these is ever replaced by a default value.

The edge deck uses Gear integration with reltol=1e-4 and the KLU solver. Trapezoidal integration rang on the supply current of slow edges, and the default reltol left the delay of slow sg13g2_xor2_1 edges about 2 % short. KLU took 8 % less CPU time than the default sparse solver on sg13g2_nor4_2 at tt (145 s against 157 s).

Window
~~~~~~

Each point has an expected output transition and delay. Arcs take both from the probe at the fastest slew, interpolated in load, with the transition at least 3 ps and at least 5 % of the input slew. Hidden edges take 10 ps or a quarter of the input slew, whichever is larger, and no delay. The first window ends ramp + delay + six transitions + 50 ps after the start of the measured ramp, which starts at 20 ps unless the opposite edge runs first (below), and window k doubles that length from the same start.

The window ends at the first W_k at which both hold:

- every node that the new input vector holds through a full-swing path (a PMOS chain from VDD or an NMOS chain from VSS, by the switch-level evaluation) lies within 1 % of VDD of its value in that vector's operating point
- the next doubling adds under 0.1 % of the charge, under 0.01 fC, or under the charge that the new vector's DC supply current carries over that doubling

Nodes held only through a threshold drop, and floating nodes, are not watched. A floating node drifts on leakage alone: the stack nodes of sg13g2_nor4_2 after D rises with A=1 and B=C=0 sit at 0.34 V after 400 ns at tt, against 0.99 V in the operating point, which they reach near 400 µs. A node held through a threshold drop creeps in subthreshold towards a value that leakage sets: net3 of sg13g2_mux2_1 after A0 falls with A1=1 and S=0 needs 15 doublings of a 180 ps window at tt. The leakage allowance ends such tails once they draw less than the leakage current, and the charge that they add later is booked with leakage. A window may double 20 times while it stays under 100 µs, and a point that has not settled then fails the step.

Time step
~~~~~~~~~

The maximum step of ``tran`` is lifted, and idle sources in the deck set the step with their breakpoints:

- on a slow arc ramp, one every thirtieth of the ramp while the output is still (below)
- one every fifth of the expected transition from the start of the ramp, or from the end of that still part, until three expected transitions after ramp and delay
- a geometric series from there, one to a doubling, to the end of the run
- on a rerun only, one every tenth of the measured transition over two transitions either side of the output's 50 % crossing

Iteration counts in this section come from ngspice's rusage command, added to copies of the decks outside the repository. After every breakpoint ngspice cuts its step to a tenth of the next interval or less, so a breakpoint costs about 4.6 time points, and the time of a run follows the number of breakpoints more than the length of the run. A tail of three breakpoints to a doubling for the first four doublings, which the step used before, cost 7.5 % more transient iterations at tt than one to a doubling. In the full tt build it gave the same delays and transitions. In a review's runs of 1632 arc points at tt, where other points ran ahead of each one in its process, they moved by at most 0.007 of the delay bound and 0.022 of the transition bound. Energies moved by at most 0.16 of their bound, at sg13g2_mux2_1 S falling with A0=A1=0 at 7 and 10 ps, whose runs had settled only after a rerun with the full tail before.

The output edge of a static gate lags its DC transfer. The transfer sweep gives, for each arc state, the input level up to which the output stays within 2 % of its swing of its starting value, for a rising input, and the level down to which it does so for a falling one. On a ramp the output edge does not begin before the input passes that level, although coupling can move the output a little ahead of it. The ramp up to 10 % of its length ahead of that level is therefore still, and where a thirtieth of the ramp is sparser than the dense spacing, it carries breakpoints at that spacing and the dense ones begin after it. The dense spacing follows the expected transition, which is at least 5 % of the slew, so without this a 2.5 ns ramp carried a breakpoint every 25 ps from its first picosecond. A point whose measured output edge begins among the sparse breakpoints (its 50 % crossing less two transitions lies ahead of the dense ones) is run again with dense breakpoints over the whole ramp. Miller coupling moves the output ahead of its edge, and that move falls in the still part, where ngspice's own error control sets the step between the sparser breakpoints. It is mostly a bump the other way, and on sg13g2_xor2_1 B falling with A=0, where N3 couples B onto X in the direction of the edge, X moves 2.32 % of the supply before B reaches the DC level at ss and 2.19 % at ff (``study:miss:still_xor2_b_fall_*``), with delay and transition the same as with dense breakpoints throughout. At tt about a quarter of the arc points have a still part. In trial builds at tt a margin of 10 % sent 62 points back for a longer tail, a finer edge or dense breakpoints, against 166 points with a margin of 5 %, for the same number of transient iterations. tests/test_characterise.py holds the output of sg13g2_a21oi_2 (B1 rising, A1=1, A2=0, 2.5 ns) within 2 % of the swing until the input reaches the DC level, and its delay, transition and charge with the still part within a tenth of their bounds of the run with dense breakpoints throughout.

A dense spacing one and a half or two times as wide, or one capped at a fiftieth of the edge, took 10 to 30 % off the time points of the sg13g2_xor2_1 and sg13g2_a21oi_2 edges that we tried, and moved their delays and transitions by 0.15 to 0.46 of the arcs bound against a run with four times the breakpoints, where the spacing as it is stays within 0.13. The dense spacing was therefore left as it was.

We looked at a matching cut after the output edge, where the rest of the ramp is quiet too, on the tt tables. The output lags the end of its DC transfer by several transitions at slow slews, and for each of the six ends that we tried so many points would have needed a rerun that the count of breakpoints grew.

A pulse has four corners to a period, so that no corner of one period rounds to a hair before the first of the next, which stopped a run with "timestep too small".

ngspice takes a pending breakpoint as reached when a step lands within 10⁻¹⁰ of the step limit ahead of it, and a creeping run lifts that limit to its own length. In the 57 µs run of sg13g2_nor4_2 A rising (B=C=D=0) at tt, 12.25 ps and 3.16 fF, a step landed 2.81 fs short of the end of the input ramp, the corner was lost among the dense breakpoints, and one step of the Gear method spanned it. The supply peak came out at 179.5 µA, against 160.7 µA in the same point run to two doublings. On that deck the corner was lost with a limit of 30 µs and kept with 26 µs, and ``.option minbreak`` changed nothing. Every run is therefore checked for a sample on each corner of its switching input's ramps, within 10⁻¹³ of the corner's time, and a point without one is run again with its step limit lowered to a quarter of the gap over 10⁻¹⁰ (halo_rail/timestep.py). The edge deck writes its columns with 16 digits for this, because with the default of 9 a step that lands within 10⁻⁹ of the corner's time cannot be told from one on it, and in runs of a few nanoseconds that is as wide as the window in which ngspice loses the corner. Only that point's deck changes, so the counts of every other run stay as they were. The build of run P in the Results notes reran 10 points at tt, 3 at ss and 24 at ff this way, and the unseen-point bench reruns its own direct runs the same way. tests/test_characterise.py runs the nor4_2 point as the sweep makes it, which loses the corner and misses the peak by 0.94 of the Ipower peak bound, and as the sweep settles it, which gives the short run's peak within a hundredth of the bound. It also shows that sg13g2_mux2_1 A0 falling (A1=1, S=0) at 20 ps into no load, a grid point of the tt sweep, lost a corner by 4.3 fs and keeps both after the rerun.

A point runs first to two doublings of its window. An edge whose new vector holds a node through a threshold drop runs to its full tail at once, because its charge creeps for microseconds. A point whose charge has not settled at the end of its run is run again with the full tail. We ran the creeping edges at tt to two doublings first as well, with the full tail only for the points that had not settled. 1583 of their 3718 points ran again, and the transient iterations of the step rose by 21 % (8.73 M against 7.24 M), because the full tail costs a creeping point about a fifth more than two doublings while a rerun costs the whole point. The full tail at once was kept. A point whose largest step over its output edge (50 % crossing ± one transition) exceeds a fifth of the transition is run again with the fine window, because the 5 % floor on the expected transition leaves fast outputs under slow inputs too coarse (sg13g2_mux2_1 S falling with A0=1, A1=0 at 2.5 ns and 0 pF gave 22.6 ps against 19.9 ps converged). Such a window may be made finer again while the measured transition shrinks, and a point that still asks for more after three reruns fails the step. A largest step of a fifth of the transition still leaves up to 1.4 % of a sharp output's transition under a slow ramp, against a run with 16 times the breakpoints. Which points the test sends back depends on where the breakpoints fall, and the sparse start of slow ramps changed that set, so eight such points of sg13g2_mux2_1, sg13g2_xor2_1 and sg13g2_buf_8 lie 0.12 to 0.28 of the arcs bound off the denser run (``study:miss:refine_*``). The characterise step prints the CPU time of these reruns apart from the rest.

The leakage allowance leaves out the part of a creep that draws less than the leakage current. On net3 of sg13g2_mux2_1 at tt (A0 falling with A1=1 and S=0) the settled charge is 13.84 fC at 5 ps, and a run of twice the window gives 13.91 fC (tests/test_characterise.py prints both at three slews). The rule of 0.1 % or 0.01 fC alone therefore does not hold over a doubled window there, and the case stands on the pending list as ``study:miss:weak_mux2_a0_fall_*``. The falling D edge of sg13g2_nor4_2 with A=1 and B=C=0 at ss, which first showed the creep, now holds over a doubled window, because it runs after the opposite edge (below).

Opposite edge first
~~~~~~~~~~~~~~~~~~~

A node that floats before an edge holds whatever the previous edge left on it, while the operating point of the old vector gives it the balance of two leakage currents, reached only after milliseconds. Measured from that operating point, the two hidden edges of a state describe input vectors that no cycle passes through. On sg13g2_nor4_2 with A=1 and B=C=0 at tt, D rising and falling gave −0.745 fJ and 3.353 fJ, while a transient that toggles D every 5 ns draws −0.01 fJ a cycle beyond leakage.

A hidden edge whose old vector leaves a node floating therefore starts one window after the opposite edge, in the same run: the pin makes the opposite edge at 20 ps, holds for one window, and then makes the measured edge. Everything is measured from the start of the second ramp, and the run before it only sets the nodes. Arcs keep the operating point, because the sign-off runs that judge their delays start from it, and the opposite edge first moved the fall delay of sg13g2_xor2_1 B (A=1) at 5 ps and 0 pF by 9 %.

tests/test_characterise.py holds the rise plus fall hidden energy of that nor4_2 state to a direct run that toggles D at 10 ns and at 1 µs, at tt and ss, within 5 % or 2 fJ, and does the same for sg13g2_a21oi_2 B1 with A1=A2=1 at ss. This is the reference that the unseen-point bench lacks, because the bench settles its own direct runs the same way as the characterisation. The fault no_precondition starts every edge from the operating point, and this test must fail on it.

Signoff's rough energy comparison starts each hidden edge from the operating point of its old vector. With A1=A2=1 the node of sg13g2_a21oi_2 between the B1 PMOS and the A1/A2 pair floats after B1 rises, and at ss (125 °C) its operating point is the leakage balance that a cycle reaches only after microseconds. Signoff then gives 0.85 fJ for rise plus fall against a table of 0.005 fJ, while direct cycles draw −0.005 fJ at 10 ns, 0.03 fJ at 100 ns and 0.41 fJ at 1 µs. The item stands open in signoff/pending as a 'tool:' row, and the cycle test of that state stands in for it.

Measurements
------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - quantity
     - definition
   * - delay
     - input to output at the header's 50 % thresholds, the output's crossing taken on its own edge (below)
   * - transition
     - output between the header's 20 and 80 % thresholds on its own edge, divided by slew_derate_from_library
   * - Ipower(t)
     - current delivered by the VDD source, less the DC current of the input vector in force (the old vector before the input's 50 % crossing, the new one after it), with t = 0 at that crossing
   * - supply charge Q
     - integral of Ipower over the settled window
   * - internal energy
     - VDD·(Q − load charge), with the load charge of Cn on a rising output and of Cp on a falling one (Cn·VDD and Cp·VDD), taken through a 0 V meter in series with that capacitor over the same window and on the same samples as Q
   * - hidden energy
     - VDD·Q, for an edge that leaves the output still
   * - leakage
     - DC power of each input vector from every source, including the input sources that feed gate leakage
   * - cell_leakage_power
     - mean of the leakage over all input vectors
   * - pin capacitance
     - input charge over the swing at 0.1 ns and 5 fF, largest over the arc states of the pin, rising and falling apart (capacitance is the larger of the two). The charge is taken over the first window, less the DC input current of each vector, because the tail of a creeping edge adds gate leakage and the Miller charge of slow nodes
   * - max_capacitance
     - least load at which any arc reaches default_max_transition at any slew, linear between grid loads of the cell's own transition table

The leakage deck also checks that each output sits within 10 % of the rail that the switch-level evaluation gives.

The output's own edge ends at its last crossing of the slew threshold nearer the rail that it switches to. It starts at the last crossing of the other slew threshold before that end, and its 50 % crossing is also the last one before the end. Coupling from the input can take the output through a threshold and back before the edge begins. On sg13g2_xor2_1 B falling with A=0, N3 (gate B, drain X) pulls X through the 80 % level into no load at 5 ps at tt and at 5 and 7 ps at ss, and X then rises above VDD before it falls.

At the largest loads the internal energy is a small difference of two large charges, and the trapezoid over the run's samples leaves an error in the load current's share of Q that the hand value Cn·VDD or Cp·VDD does not share. sg13g2_buf_8 A falling at 5 ps into 9.6 pF at tt gave 49.78 fJ with the hand value and 41.73 fJ at a sixteenth of the step, and 72.07 against 53.64 fJ at ff into 19.2 pF, 3.9 and 6.9 times the 2 fJ or 5 % bound. With the metered charge the same cases give 40.94 against 41.03 fJ and 51.94 against 52.03 fJ (tests/test_characterise.py). The unseen-point bench did not show the error, because its direct runs took the same step. The metered charge of sg13g2_inv_1 at its largest load lies within 0.5 % of Cn·VDD and Cp·VDD at every corner.

Our per-edge split of the load charge differs from the ½·C·VDD² per toggle that OpenSTA assumes. Rise plus fall is the same in both, and that sum is what signoff compares.

The Ipower and output voltage of each point are kept up to the end of its window, with time from the input's 50 % crossing, under build/wave for the PWL step. A sample is placed on the window end, so the integral of the kept wave is the measured charge.

PWL library
-----------

The compress step (``python -m halo_rail.compress``) turns the kept waves of each cell into build/pwl/CORNER/CELL.json, the {time, value} lists of the report's ipwlf sources (section 2.2 of the report). Every arc edge and hidden edge has a list at each grid point, with t = 0 at the input's 50 % crossing and the output voltage on the same times. The library also holds each edge's slew and load axes, its delay and transition tables, and the charge of each stored list. It is a build product and is never committed.

Samples are dropped greedily while the stored list holds three bounds against every simulated sample:

.. list-table::
   :header-rows: 1

   * - figure
     - bound
   * - current
     - 1 % of the waveform's largest absolute current
   * - charge
     - 0.5 % of the waveform's charge
   * - output voltage
     - 0.5 % of VDD

The greedy pass uses 98 % of each bound, so that values can be written to six significant digits. The charge error gathered along a segment is held to a share of the running integral of the absolute current, because a long tail kept within 1 % of the peak can drift by many times the charge of the edge. The file states the bounds, and the step reads back the text it writes and checks every point against its full waveform, the stated errors and the charge table. A breach fails the step with the cell, edge, slew and load. The step prints the points per waveform and the size of each cell's library. An edge whose interpolated waveforms miss the Ipower row is left out of the library by a row ``study:pwl:CORNER/CELL/EDGE`` in signoff/pending, which gives its measured error. The library then names the edge with that reason in place of its waveforms, and the bench does not compare it.

Waveform interpolation
----------------------

halo_rail/waveform.py gives the Ipower and output voltage of an edge at any slew and load inside the grid, from the four surrounding grid waveforms (two for a hidden edge) with the bilinear weights of the Liberty tables. Before the waveforms are blended, the time axis of each is warped through landmarks, linearly in between. The landmarks are the start and end of the waveforms, the input's 50 % crossing and the waveform's current peak, and the target landmark is the weighted mean of the four. The blend is the weighted sum of the warped currents. Warping changes a waveform's charge, so the blend then gets back the bilinear charge of the four by a correction in proportion to its own absolute current. A correction in proportion to the current itself would blow up on hidden edges whose charge nearly cancels. Where the peak lies ahead of the input crossing on one waveform and behind it on another, the blend falls back to the input crossing alone.

We compared the alignments on the Ipower row below (every arc edge at five unseen points, every hidden edge at three unseen slews), as the worst ratio of error to allowance of charge and peak current, with the number of points past 1. The grid runs are from ``make lib`` and the direct runs from the unseen-point bench at tt on commit c22b114 (first grid), and the same after the grid gained 7 ps and 2 fF with the compressed library (second grid). The first grid was probed with uncompressed waveforms, and the variants marked probe were run by scripts outside the repository.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - alignment
     - grid
     - arcs (260 points)
     - hidden (312 points)
   * - input's 50 % crossing
     - first
     - 2.08, 23 past
     - 1.70, 13 past
   * - current peak, each warp scaled to keep its charge
     - first
     - 1.66, 10 past
     - 2.73, 20 past
   * - equal fractions of the absolute charge
     - first
     - 5.58, 40 past
     - 2.32, 40 past
   * - output transition scaled about the input crossing (the plan's), probe
     - first
     - 3.09, 51 past
     -
   * - input ramp ends as landmarks, probe
     - first
     - 2.04, 35 past
     - 2.02, 21 past
   * - load current αC·dV/dt apart from the cell current, probe
     - first
     - 3.55, 18 past
     -
   * - slew weights linear in 1/slew with the current peak, probe
     - first
     - 1.66, 12 past
     - 2.35, 25 past
   * - input's 50 % crossing (``--alignment input``)
     - second
     - 3.27, 20 past
     - 1.04, 1 past
   * - current peak, each warp scaled to keep its charge, probe
     - second
     - 1.14, 2 past
     - 1.18, 4 past
   * - equal fractions of the absolute charge (``--alignment charge``)
     - second
     - 6.65, 44 past
     - 1.09, 1 past
   * - current peak, charge restored by magnitude (``--alignment peak``, kept)
     - second
     - 0.97, 0 past
     - 0.26, 0 past

On the first grid every miss of the peak alignment lay in the first slew interval (5 to 10 ps), and most of the others in the first load interval (0 to 5 fF). There the feed-through spike of the input scales about as the inverse of the slew, and the current drawn through the split load grows as C/(C0 + C) in load, so the peak is far from linear across the interval. The grid therefore gained a slew point at 7 ps and a load point at 2 fF. Every figure of the charge stayed within 0.15 of its allowance in every variant, and the interpolated charge equals the bilinear charge of the grid waveforms by construction. On the second grid the worst peak of the kept variant was sg13g2_a21oi_2 B1 rising with A1=1, A2=0 at 0.141 ns and 49.5 fF, in the middle cell of the grid: 272.8 µA against 292.1 µA (0.97 of the allowance). The four grid peaks around it (287, 194, 316 and 295 µA) interpolate bilinearly to 272.9 µA, so no blend of those four waveforms does better there, and the same edge missed at ff. The slew axis therefore gained 0.14 ns, and the middle unseen slew moved into the interval from 0.1 to 0.14 ns. On that third grid the worst ratios at tt, ss and ff are in the Results notes. One edge still misses at ff, sg13g2_nor4_2 D rising with A=B=C=0 at 5.9 ps and 1 fF, where the waveforms at 0 fF carry no positive pulse to align on, and it is left out of the ff library.

Peaks between the grid slews
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unseen points of the first sets visited three slew intervals of twelve. At 468 random off-grid points a corner, the peak of the interpolated current missed at eleven points with slews between 14 and 35 ps (tests/cases/ipower_peaks.toml, with the figures of those draws). On the walk that visits every interval, the grid of the time then missed at 8 points at tt, none at ss and 18 at ff, with a worst ratio of 1.36, 0.59 and 2.03. Two causes showed up when the same points were run at grid slews or at grid loads alone (direct runs at 20 and 50 ps, and at 5 and 15 fF):

- On edges such as sg13g2_a21oi_2 A2 falling (A1=1, B1=0), the peak is set by the input's own edge and falls about as slew^−0.7 whatever the load (350 µA at 20 ps, 179 µA at 50 ps at tt), so it is far from linear across an interval that spans a factor of 2.5. The same point missed at grid loads (ratio 1.17 at 5 fF) and held at grid slews (0.09 and 0.27).
- On sg13g2_a21oi_2 B1 rising, the peak is set by the output current and saturates in load, and along the grid diagonal it rises to a ridge where the output transition meets the input slew. That point held at grid loads but missed at 50 ps and 8.66 fF (1.26).

We tried these variants on the same direct runs, reading the worst peak ratio and the points past 1 at tt, ss and ff:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - variant
     - tt
     - ss
     - ff
   * - grid of the time (12 slew intervals), slews weighted linearly (kept)
     - 1.36, 8 past
     - 0.59, 0 past
     - 2.03, 18 past
   * - the same, slews weighted linearly in 1/slew (``--scale inverse``)
     - 1.94, 7 past
     - 0.95, 0 past
     - 2.28, 26 past
   * - 1/slew only where the peak of each of the four grid waveforms lies inside the input ramp, probe
     - 1.36, 7 past
     - 0.59, 0 past
     - 2.03, 12 past
   * - loads weighted linearly in log(load), probe
     - 1.92, 80 past
     - 1.25, 15 past
     - 2.59, 99 past
   * - slews 15 and 30 ps added, loads 10 and 25 fF added, sg13g2_a21oi_2 alone
     - 0.77
     -
     - 1.23, 6 past
   * - the same with loads 50 and 100 fF, every cell at ff
     -
     -
     - 0.99
   * - slews 15 and 30 ps added, every cell at ff
     -
     -
     - 1.47, 6 past, all sg13g2_a21oi_2 B1 rising
   * - slews 15, 30 and 40 ps added, loads 10, 25, 50 and 100 fF added to sg13g2_a21oi_2 (kept)
     - 1.04, 1 past
     - 0.43, 0 past
     - 0.92, 0 past

Weights in 1/slew fix the edges whose peak follows the input edge but break those whose peak follows the output, and a test of where the peak lies against the input ramp did not tell the two apart. Weights in log(load) move charge as well as peak, and the charge correction then pulls the peak down. The kept grid has slew points at 15, 30 and 40 ps for every cell, and load points at 10, 25, 50 and 100 fF for sg13g2_a21oi_2 alone, because every load miss on the walk was on that cell and load points cost about 7 % of a cell's runs each. All eleven cases of the draws now hold (the largest ratio is 0.76, sg13g2_a21oi_2 B1 rising at ff, 26.7 ps and 8.65 fF). The one point past 1 at tt, sg13g2_nor4_2 A rising (B=C=D=0) at 12.25 ps and 3.16 fF, was a fault of the direct run rather than of the library: it lost the corner at the end of its input ramp, as the Time step section describes, and the same point run to two doublings gives 160.7 µA against the library's 158.6 µA. Dense breakpoints shrunk until one fell on the end of the ramp put two breakpoints 4·10⁻²¹ s apart instead and stopped sg13g2_mux2_1 with "timestep too small", so that change was not kept, and the rerun with a lower step limit replaced it.

Peak between grid points
~~~~~~~~~~~~~~~~~~~~~~~~

The walk is not every grid cell. A review ran the midpoint of every cell that the walk does not visit, and at ff 17 of 7,578 missed the peak bound, on sg13g2_inv_1 and sg13g2_nor4_2 rising outputs between 5 and 15 fF and on sg13g2_buf_8 A falling between 50 and 100 ps (rows U-1 to U-3 of the design review). sg13g2_inv_1 A rising at 44.7 ps and 8.66 fF gave 190.6 µA against 218.5 µA. Its grid peaks at 50 ps are 77.9, 136.6, 246.0 and 269.7 µA at 2, 5, 15 and 35 fF, so the peak rises steeply to about 10 fF and saturates after it, and the blend of the 5 and 15 fF waveforms follows the chord between them.

The blend's peak is therefore moved to a target taken from the peaks of the grid waveforms of the edge: the monotone cubic of Fritsch and Carlson along the load axis at every slew, then along the logarithm of the slew. The cubic takes the bend from the neighbouring chords, never overshoots the data and gives a line back as a line. The blend is then reshaped around its peak: the current gains change × share², with share the current over its peak (zero where the current is negative), and a change in proportion to the magnitude of the current keeps the charge. The peak stays where the blend put it, and the charge stays the bilinear charge of the grid waveforms. At a grid point the target is the point's own peak, and nothing changes. ``--peaks blend`` keeps the blend's own peak.

We compared the rules on the midpoint of every grid cell of every arc edge and the midpoint of every slew interval of every hidden edge, with the direct runs of the unseen-point bench. The rows marked probe were run by scripts outside the repository on the library of commit 3908336, whose tables are those of b38fee7. The last two rows were run with ``python -m halo_rail.bench_unseen --every-cell`` on the builds of the change (runs M and Q in the Results notes). Each cell gives the worst peak ratio and the points past 1.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - peak rule
     - tt
     - ss
     - ff
   * - the blend's own peak (bilinear in effect), probe
     - 0.88, 0 past
     - 0.75, 0 past
     - 1.39, 17 past
   * - monotone cubic of the grid peaks, probe
     - 0.59, 0 past
     - 0.65, 0 past
     - 1.03, 1 past
   * - the same with a slew point at 60 ps for sg13g2_buf_8
     - 0.57, 0 past
     - 0.65, 0 past
     - 0.75, 0 past
   * - the same with load points at 10 fF for sg13g2_inv_1 and sg13g2_nor4_2 (kept)
     - 0.57, 0 past
     - 0.65, 0 past
     - 0.72, 0 past

The point past 1 was sg13g2_buf_8 A falling at ff, 70.7 ps and 3.16 fF, 961.4 µA against 1013.5 µA. Its peak rises from 50 to about 62 ps and falls after it (982, 1010, 983, 931 and 850 µA at 2 fF and 50, 60, 70, 80 and 100 ps in direct runs), a bend that no rule between the grid slews of 50 and 100 ps can find. That cell therefore gained a slew point at 60 ps, which costs it one run in 17.

The midpoints do not show every bend. A reviewer's probes between them at ff then found sg13g2_inv_1 A rising at 48.8 ps and 7.7 fF at 179.0 against 199.2 µA (1.01), beside the grid slew of 50 ps, and sg13g2_nor4_2 D rising at 58.8 ps and 13.0 fF at 293.6 against 272.2 µA (1.07), where the peak bends along a diagonal of slew and load and the cubic overshoots beside it (rows V-1 and V-2 of the design review). Both cells therefore gained a load point at 10 fF, which costs sg13g2_inv_1 about 12 % of its transient iterations and sg13g2_nor4_2 about 7 %. On a ff build of the two cells the same probes then gave at most 0.42 and 0.88.

On the arc points at ff we also tried other targets, judged on the target alone. The chord is the blend's own peak (1.40). The cubic along the logarithm of the peak in slew gave 1.04, against 1.03 for the cubic of the peak itself. A hinge that extends the chords of the neighbouring intervals and takes the lower of the two in a concave stretch gave 2.21 with 96 points past 1, because the bend in load is smooth, and the mean of the hinge and the chord gave 1.14. That mean in slew alone, with the cubic in load, gave 0.85 at ff but 1.14 at ss (sg13g2_buf_8 A falling at 5.9 ps and 102 fF). Interpolating the peak in C divided by the output transition, which follows the load's current C·dV/dt, failed where that quantity does not rise with load, on 40 % of the ff arc points. Taking the load current αC·dV/dt apart from the cell current and adding it back at the target load, with dV/dt from the output voltage kept beside each waveform, gave 5.56 at ff, because the derivative of the compressed voltage is too rough at the heaviest loads.

sg13g2_nor4_2 D rising (A=B=C=0) at ff and sg13g2_nor4_2 A rising (B=C=D=0) at tt, which were left out of their libraries, hold with the monotone rule (0.64 in run M and 0.47 in the probe at the worst midpoint), and both are back in the PWL library. All 38 cases of the draws and the reviews in tests/cases/ipower_peaks.toml stay there as cases.

The rising and falling slopes of the current, each taken between 20 and 80 % of the peak on its own side, are printed by the bench without a bound, because the plan bounds them on the current through the package with the macro model. On sg13g2_buf_8 with A falling at 150 fF between the 0.1 and 0.2 ns slews, where the input alignment gave a falling dI/dt 17.5 % low in the plan and the blend's own peak gave the rising side 12.2 % low and the falling side 4.3 % low, the kept rule gives the rising side 1.8 % low and the falling side 2.4 % low (tests/test_ipower_case.py). Over the ff midpoints the median slope error of the arcs moved from 3.6 to 3.2 % on the rising side and from 17.6 to 17.4 % on the falling side (probe). A weight of share⁴ or share⁸ in place of share² gave the same peaks and slopes no better.

Liberty
-------

Each cell is written as a complete library with one cell, as build/lib/CORNER/CELL.lib, so that each file can be read alone. The merge mode of the liberty step joins them into one library per corner. It stops when the headers differ, keeps each template once, and places default_operating_conditions after the operating_conditions group, because OpenSTA cannot find it otherwise.

The header carries the kit header's units, thresholds, nom_* values, default_max_transition and operating_conditions, with voltage_map entries for VDD and VSS. Each cell has its own templates:

.. list-table::
   :header-rows: 1

   * - template
     - variable_1
     - variable_2
   * - delay_CELL
     - input_net_transition
     - total_output_net_capacitance
   * - energy_CELL
     - input_transition_time
     - total_output_net_capacitance
   * - hidden_CELL
     - input_transition_time
     -

Each cell contains:

- area, cell_leakage_power, and leakage_power per input vector with ``when`` and related_pg_pin
- pg_pin groups for VDD (primary_power) and VSS (primary_ground)
- related_power_pin and related_ground_pin on every signal pin
- on input pins, capacitance, rise_capacitance, fall_capacitance and hidden internal_power per hidden state with ``when`` and related_pg_pin (rise_power on a rising input)
- on output pins, the function string, max_capacitance, the timing groups described above (related_pin, timing_sense, timing_type combinational, ``when``, ``sdf_cond``), and internal_power per state with related_pin, ``when`` and related_pg_pin (rise_power on a rising output)

Energies are written in the library's capacitance unit times its voltage unit squared (pF·V², so pJ).

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - check
     - judged by
     - what it covers
   * - logic
     - signoff
     - outputs settle as the function string says, for every input vector and state
   * - liberty
     - signoff
     - OpenSTA and Yosys read the library with no warning, and pins, area, voltage, temperature and senses agree with the cell
   * - arcs
     - signoff
     - delay and transition tables against fresh ngspice runs at a grid point and between points, to the specification's bound, with the slowest side state for each ``when``, and a rough comparison of pin capacitance, three leakage states and rise plus fall energy
   * - reference
     - signoff
     - median error of delays and transitions against the kit's shipped tables, to the specification's bound for plain netlists
   * - internal_energy
     - unseen-point bench (halo_rail/bench_unseen.py), signoff spec row
     - Liberty energy (bilinear) against direct ngspice at the unseen points, for every arc edge and hidden edge, as the worst error over the larger of 5 % and 2 fJ, held at 1
   * - ipower
     - unseen-point bench, signoff spec row
     - the PWL library interpolated at the same points against the Ipower of the same direct runs, charge over the larger of 5 % and 2 fC and peak current over the larger of 5 % and 20 µA, worst of both held at 1

Both rows come from one set of direct runs. The direct runs split their load with α from the gate widths kept in tests/cases/alpha_widths.toml, never from the α step, so that a wrong α in the build shows up in the Ipower row. They are cached in build/cache/direct under a digest of the deck text, of every file that it includes (through nested ``.include`` and ``.lib`` lines), of the .spiceinit with the OSDI files it loads, and of the ngspice version. A digest stands in for each path, so a fault copy of the project at another path reruns only the decks that its patch changes. The bench also stops when the interpolated charge differs from the bilinear charge of the grid waveforms by more than 0.5 %.

Both rows run at tt, ss and ff. Signoff does not judge max_capacitance, exact leakage or the energy of single edges. Single-edge energy is held by the unseen-point bench. The tests in tests/built read the built library after ``make lib`` and check that the transition of sg13g2_buf_8 at its max_capacitance equals default_max_transition on the cell's own table. Leakage has no bench of its own.

Five planted faults check that these checks can fail, each a patch that signoff applies to a copy of the project:

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - fault
     - patch
     - must fail
   * - hidden_rise_fall_swap
     - the Liberty writer swaps rise and fall hidden power
     - spec row internal_energy
   * - nor4_length
     - the kit step writes sg13g2_nor4_2 for characterisation with XP0 (input A, top of the pull-up stack) at twice its length, and only that cell is characterised again at tt
     - signoff arcs, which simulates the kit's own netlist
   * - no_precondition
     - no hidden edge runs the opposite edge first
     - the cycle test on sg13g2_nor4_2 (an own test, run by signoff faults)
   * - alpha_swap
     - the α step gives sg13g2_buf_8 1 − α, and only that cell is characterised again, at every corner
     - spec row ipower
   * - a21oi_rise_fall_swap
     - the compress step files the Ipower of sg13g2_a21oi_2 A1 rising (A2=1, B1=0) under A1 falling and the other way round
     - spec row ipower

Path study
----------

Design
~~~~~~

designs/csp.v is a compare, select and parity slice of three 8-bit operands. A select input chooses ``y = sel ? a : b`` and ``z = sel ? b : c``, and the slice gives the parity of y and of z, their equality, y greater than z, and whether y equals c. It has 21 outputs. The select is buffered by an sg13g2_buf_8 that is instantiated by name, because the mapper never picks a buffer, and it drives the S pins of the 16 multiplexers. designs/csp.sdc sets a virtual clock of 2 ns, an input delay of 0.3 ns and an output delay of 0.2 ns, an input transition of 43.7 ps and a load of 12.3 fF on every output, both off the grid.

Mapping
~~~~~~~

``python -m halo_rail.map`` runs Yosys with yosys/map.ys.j2 on the merged library of each corner: ``synth -flatten -noabc``, then ``abc -liberty`` with a script for combinational logic (strash, fraig, dc2, dch and the &nf mapper), because the default script runs scorr, which warns on every combinational design (P-3 of the design review). A second Yosys session per corner reads every per-cell file with ``read_liberty -lib``, because ABC cannot map with a library of one cell. Every line that Yosys prints is scanned, and a warning or an error fails the step with that line. The design is flattened before mapping, so a user's modules never reach the netlist, and a cell that is instantiated by name inside a module keeps its hierarchical name as an escaped identifier (``\low.u_eq``). A mapped instance of a cell that the library does not hold fails the step, and so does any Yosys cell that ABC left unmapped, such as the flip-flop of a register, because the study times combinational paths from port to port. The tt netlist is the one that is timed at every corner, and the ss and ff maps show that Yosys maps with those libraries too. At every corner the design maps to 96 cells: 3 sg13g2_a21oi_2, 1 sg13g2_buf_8, 21 sg13g2_inv_1, 16 sg13g2_mux2_1, 23 sg13g2_nand2_1, 7 sg13g2_nand3_1, 3 sg13g2_nor4_2 and 22 sg13g2_xor2_1.

Timing and sensitisation
~~~~~~~~~~~~~~~~~~~~~~~~

``python -m halo_rail.time`` runs OpenSTA with the scripts under tcl/ at tt, ss and ff. It reads the merged Liberty of the corner, the tt netlist and the SDC, and lists the worst paths to every output with ``find_timing_paths -unique_paths_to_endpoint``. OpenSTA lists the same pins once for each timing group along them (an sg13g2_xor2_1 pin has three), so the step keeps each pin sequence once and asks again with four times the count, up to 2,560 per endpoint, starting from 40, until every endpoint has ten distinct paths or has listed all that it has. The ten paths are chosen as follows:

- the worst path to each endpoint, in order of slack (ties by name), up to ten;
- where the design has fewer than ten endpoints, the next worst paths to any endpoint through other pins, in order of slack, as ``report_checks -group_path_count 10 -endpoint_path_count 10 -unique_paths_to_endpoint`` would give them;
- where the design has fewer than ten distinct paths, all of them, and the step says how many.

A port wired straight to an output passes no cell and is not a path of the study. Each chosen path is reported again through its own pins with its edges, arrivals, slews and loads, and a report that leaves those pins fails the step. A path where an input of one of its cells, off the path, lies on a net of the same path (reconvergent fanout, such as a NAND that sees both the start and an inverter of it) is left out and printed with that pin, because case analysis can't hold a pin that the path itself switches. The next path to the same endpoint then takes its place in the order above. A constant that the netlist ties to a pin or that the SDC sets with ``set_case_analysis`` is read from OpenSTA for every input of the path cells, and sensitisation takes only the states that agree with it. The step prints how many paths each endpoint gave and which study cells the paths hold. For designs/csp.v, whose 21 outputs give one path each, this is the choice of the earlier rule, and tests/built/test_study.py holds that every study cell lies on one of its paths at every corner.

Each stage is then sensitised (P-1). Its input and output edges give a sense, and of the ``when`` states of that pin with that sense, the one with the largest delay at the stage's input slew and output load is taken, the delay being the larger of the rise and fall tables so that both edges of the cycle count. The path is timed again in a session of its own, with every side pin of every stage held by ``set_case_analysis`` at the level of its state, from a rising and from a falling start through the same pins. The step fails a path whose held report leaves those pins, or a stage whose held edge is not the one that its state gives. For each path and start edge the step writes:

- the stages, with instance, cell, pins, edges, arrival, slew, load and the held side vector (build/time/CORNER/paths.json)
- report_dcalc of every stage arc under the case analysis, with the delay of the state's group picked from it
- the write_path_spice deck, with a subcircuit file that holds each cell's ``.subckt`` line and ``.ends`` only, because write_path_spice takes the last word of an X line as the subcircuit and the kit's lines end in ``m=1``
- report_power of the path cells and the load cells (cells on a path net off the path), with every input still, the start port and the path pins switching twice a period, and every pin that the deck holds at activity 0 and the duty of its level (P-4).
- each load cell's pins on path nets, with the path pin of the same net, so that the rewrite can place a load cell that write_path_spice leaves out. A load cell with pins on two path nets has both as load pins and switches on both. Its other inputs are held at the constant that the netlist or the SDC gives them, read before the case analysis of the path, and low where there is none.

report_dcalc prints every timing group of a pin, whatever the case analysis, in the reverse of the order of the Liberty file, so the step takes the group of the state by its place in the file. The sum of the stage delays so found equals the held arrival within 1 ps on every path (tests/built/test_study.py).

An SDF file of the whole design is written with ``write_sdf``, and a fresh OpenSTA session reads it back with ``read_sdf`` and lists unannotated arcs (none). Every line that OpenSTA prints, in every session, is scanned as for Yosys.

The ten paths at tt, as the step wrote them in run I of the Results notes (commit a6f0ffa), are below. Arrival is the held arrival at the end less that at the start, from a rising and from a falling start. The pin of a stage is A unless it is named.

.. list-table::
   :header-rows: 1
   :widths: 8 8 54 15 15

   * - start
     - end
     - cells
     - rising (ps)
     - falling (ps)
   * - sel
     - gt
     - buf_8, mux2_1 S, inv_1, nand2_1, nand2_1 B, a21oi_2 B1, nand3_1 C, nor4_2, a21oi_2 B1
     - 755.8
     - 999.6
   * - sel
     - eq
     - buf_8, mux2_1 S, inv_1, nand2_1, nand2_1 B, a21oi_2 B1, nand3_1 C, nor4_2
     - 676.0
     - 908.8
   * - sel
     - py
     - buf_8, mux2_1 S, xor2_1 B, xor2_1, xor2_1
     - 665.4
     - 717.6
   * - sel
     - zero
     - buf_8, mux2_1 S, xor2_1 B, nor4_2, nand2_1 B, inv_1
     - 589.1
     - 717.4
   * - sel
     - pz
     - buf_8, mux2_1 S, xor2_1, xor2_1, xor2_1
     - 618.9
     - 690.1
   * - sel
     - y[6]
     - buf_8, mux2_1 S
     - 295.3
     - 314.7
   * - sel
     - y[5]
     - buf_8, mux2_1 S
     - 286.1
     - 307.5
   * - sel
     - y[2]
     - buf_8, mux2_1 S
     - 278.6
     - 300.8
   * - sel
     - y[7]
     - buf_8, mux2_1 S
     - 278.6
     - 300.8
   * - sel
     - y[0]
     - buf_8, mux2_1 S
     - 278.5
     - 300.4

Every path starts at the select, because its buffer and the multiplexer's S pin are the slowest stages. Every study cell lies on a path. sg13g2_xor2_1 is sensitised positive (A with B=0) and negative (B with A=1), sg13g2_mux2_1 S in both senses, and sg13g2_a21oi_2 through B1 with A1=1 and A2=0.

Deck rewrite
~~~~~~~~~~~~

The deck that write_path_spice writes cannot be run as it stands, so ``halo_rail.rewrite`` reads it and writes a flat deck from decks/path.sp.j2. The written deck is parsed strictly: every line must be a stage subcircuit, a cell instance, a tied pin, a 0.1 mΩ wire or the input source, and anything else fails the step. Each instance must be a stage of the held path or one of its load cells, connected in the kit's port order. The rewrite then makes these changes:

- Every side pin of a path stage is tied to the level of its held state, whatever write_path_spice tied it to (DR-2, P-1).
- Every held pin, of path cells and load cells alike, and every supply pin is tied to the shared rails vdd_i and vss_i, and the start ramp returns to vss_i, so that no source returns to node 0 except the supplies (P-2). In the ideal variant vdd_i and vss_i are ideal sources.
- Each output port on a path net gets the pin and wire capacitance that the SDC sets on it, as OpenSTA reports it, split as Cp = α·C to vdd_i and Cn = (1 − α)·C to vss_i with the α of sg13g2_inv_1, which stands for the receiving gate (DR-3).
- The kit's netlist and the corner's cornerMOSlv section are included, and the nodes that the wires join become one net each. Nets are named after the port on them, else after their driving pin, with an ``n_`` prefix, because ngspice reads a vector such as v(eq) or v(gt) as a comparison.
- Every load cell that the time step lists and the deck lacks is added at its held pins, each load pin on the net of its path pin and its output open. write_path_spice writes no load cell on the start net, whose cells switch with the start edge and draw from the same rails. This holds in every variant.
- A load pin is joined to the net of its path pin even where write_path_spice ties it low, which it does to the second pin of a load cell that sits on two path nets.
- The start pin is driven by a straight ramp whose 20 to 80 % time is the SDC's input transition, rising at 0.1 ns and falling half a cycle later. Half a cycle is twice the longer held arrival of the path, plus 0.5 ns and the ramp, rounded up to 0.1 ns, so that both edges settle before the next one.

A pin that the deck ties but the held path does not hold, a held pin that the deck wires to a net, an input on a net that nothing drives, a load cell whose output reaches another cell, and a port load on no net of the deck each fail the step with the pin named. The same rewrite gives the package variant, and will give the macro variant.

The path deck sets KLU's pivot threshold to 1e-1 (the default is 1e-3) and goes straight to gmin stepping for the operating point (``noopiter``). Held inputs can leave a node floating between two off devices, such as the node between N3 and N4 of sg13g2_xor2_1 with both inputs low. On such decks (the paths from b in tests/cases/cmp8.v) gmin stepping, and on some source stepping too, failed with the default threshold. With 1e-2, the package decks of one path of designs/csp.v at ss and of one path of tests/cases/cmp8.v at tt reported a singular matrix, the first in Newton's plain pass and the second during gmin stepping. The runner fails a run on any of these messages. With 1e-1 every path deck of the tests reaches its operating point by gmin stepping. Against 1e-2, the ideal decks of designs/csp.v at tt, ss and ff give the same transient iterations and waveforms within 1 nV, and the package decks the same iterations and waveforms within 10 µV.

The ``tran`` step is limited to 5 ps. On the path to gt at tt, a limit of 2 ps moved the delay from the start to any path pin by 0.93 ps at most and the cycle energy by 0.03 %, and 10 ps moved the crossings by up to 3.5 ps, while 5 ps took 43 % of the transient iterations of 2 ps (2,779 against 6,398).

Ideal reruns
~~~~~~~~~~~~

``python -m halo_rail.rerun`` rewrites the ten paths of each corner and runs them in ngspice, one thread a run, cached in build/cache/paths by the text of each deck and its includes. In each half of the cycle every path pin, from the start pin to the end pin, must start within 10 % of VDD of one rail, end within 10 % of the other, and cross 50 % exactly once in the direction of the held OpenSTA query. A pin that does not fails the step with its name. The step then writes build/rerun/CORNER/ideal.json:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - path delay
     - 50 % crossing of the end pin less that of the start pin, for each start edge, against OpenSTA's held arrival at the end less that at the start
   * - stage delay
     - 50 % crossing of the stage output less that of its input, against the report_dcalc delay of the stage's group for that edge
   * - path energy
     - energy drawn from VDD over each half of the cycle, less the static current at the start of that half times its length, against report_power's internal power of the path and load cells and switching power of the path cells, times the clock period, in which every path net switches twice. The switching power of load cells is left out, because their outputs float in the deck while OpenSTA charges their fanout in the design
   * - time origin
     - for every instance input on a path net and both edges, the deck input's 50 % crossing plus arrival(pin) − arrival(start) (DR-4), for the macro step

The step prints every path and edge whose delay misses 10 % of ngspice, or none. The bound is held by signoff on designs/csp.v alone, so on a user's design that line is where a miss shows.

The path delay bench (``python -m halo_rail.bench_paths``) runs the same decks with the header and netlist that signoff gives it and prints ``delay_ratio``, the worst error over 10 % of the ngspice delay across the ten paths and both edges. The signoff row path_delay holds it at 1 at tt, ss and ff (C-4). Each path and edge is printed with its error, and a miss by name.

Package reruns
~~~~~~~~~~~~~~

The package variant of a path deck differs from the ideal one in its supplies alone. VDD and VSS are ideal sources on the package pins vdd_p and vss_p, and each reaches its local rail through one inductor of 2 nH, the value that section 2.2 of the report gives for a 44-pin QFP and with which its section 3 compares macro model and transistors. Every cell, held pin, ramp and port load stays on vdd_i and vss_i, so every current of the deck returns through the two inductors, and the supply droop equals the ground bounce. ``halo_rail.package`` writes the supply lines of every path deck and of the package-network bench, so that a wrong unit reaches both. The rerun step runs the package variant at tt, and at every corner that ``make study CORNERS=...`` names (``PACKAGE_CORNERS`` sets them apart).

At 2 nH the rails of a path move by 30 to 120 mV, so the edge check of a package run reads every path pin against its local rails. A pin must start within 10 % of VDD of v(vss_i) or v(vdd_i) and end as near the other, and cross the middle of the two rails once. The step then writes build/rerun/CORNER/package.json with the same records as the ideal run and, for every path and each edge of the cycle, these figures:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - peak ground bounce
     - the largest excursion of v(vss_i) from 0 V in either direction over the half cycle of the edge, with its sign and time (the half cycle is recorded with it)
   * - RMS ground bounce
     - the RMS of v(vss_i) over the edge's window (below)
   * - supply droop
     - peak and RMS of VDD − v(vdd_i), in the same way
   * - VSS current
     - peak and RMS of the current through VSS, also in the ideal run, where it is the 0 nH figure

The RMS integrates the square of the waveform taken straight between samples, and the window is fixed by the held arrivals, so the macro run will be judged over the same span. It begins at the start of the edge's ramp and ends at the ramp's 50 % point plus OpenSTA's held arrival at the end pin less that at the start, plus 0.5 ns. On the ten paths of designs/csp.v at tt (run X), the ground bounce over the last 100 ps of the window stays under 1.8 % of its peak and after the window under 1 %. The window always lies inside the half cycle, which is twice the longer held arrival plus 0.5 ns and the ramp.

The ten ideal and ten package runs of a corner are held to 60,000 transient iterations. They took 38,004 at tt in run X and 50,089 at ss and 32,901 at ff in run Z (the package runs 19,224, 25,393 and 17,086), and the budget is the ss count with a fifth added, because ss takes the most.

Package network
~~~~~~~~~~~~~~~

The package-network bench (``python -m halo_rail.bench_package``) draws a triangular current between vdd_i and vss_i through the written network, rising from 0 to 2 mA in 100 ps and falling back in as long. On each ramp the ground bounce v(vss_i) and the supply droop VDD − v(vdd_i) must equal L·dI/dt, which is +40 mV and −40 mV with L = 2 nH. The bench takes every sample over the middle 60 % of each ramp, where the slope does not turn, and prints ``network_ratio``, the worst error over 1 % of the hand value. A figure of the opposite sign is named as a reversed current, and a deck whose network lacks an inductor on either rail fails before ngspice runs. The signoff row package_network holds the figure at 1 at tt. In run X it gave 0.0000.

Rail element
~~~~~~~~~~~~

At ideal supplies a cell's current holds the fast charge of its own capacitance, which in the real circuit comes from the local rails, so each macro instance will carry an element between vdd_i and vss_i, the Ccir of the report's Figure 1. ``python -m halo_rail.rail``, run by ``make lib`` at every corner, fits it for every cell and static input vector from small-signal AC runs of the cell alone (decks/rail.sp.j2), 20 points a decade from 0.1 to 100 GHz. Each input sits on its own source at the level of the vector, the output is unloaded, and each vector takes these runs:

- The rails: VDD and the inputs held high move together against VSS and the low inputs, as a pin moves with the rail of the gate that holds it. The admittance is the current drawn from VDD and the high inputs, and the step fails where the current returned through VSS and the low inputs differs from it by more than 10⁻⁶ of it.
- The output: a current into the output, whose impedance at 0.1 GHz gives the resistance of the device that holds it.
- Each input: that input alone, and the current that returns through VDD with the other high inputs and through VSS with the low ones, as a capacitance toward each rail (the mean of Im(Y)/ω over the band, with its spread).

The element is one series R and C fitted over 1 to 10 GHz, where the path decks ring, by Levenberg-Marquardt on the error relative to |Y|. Where one branch misses the admittance by more than 2 % of it anywhere in the band, a second series branch is added in parallel, and where two miss, the step fails with the vector named. In run AA one branch missed by up to 36.0 % at tt (sg13g2_nor4_2 with every input low), 44.9 % at ss and 23.6 % at ff, so 22, 29 and 18 of the 52 vectors take two branches. The capacitances of the branches must add up to Im(Y)/ω at 0.1 GHz within 5 %, as series branches do, because over the band a series R and C with a large C passes for a conductance between the rails (20 kΩ beside 5 fF fits two branches within the bound). They add up within 1 % on every vector. The step writes build/rail/CORNER/CELL.json and prints every vector with its branches, its error and the one-branch error, the holding resistance and the pin capacitances.

On sg13g2_mux2_1 with every input low at ss, two branches give 1.94 %, close to the bound, and three gave 0.06 % in a trial outside the step, so a third branch is where the fit would grow. The holding resistance of sg13g2_inv_1 with A high is 967.0 Ω in the AC run against 974.9 Ω from a 10 mV source in DC, and the capacitance of its A pin with A low is 2.221 and 0.525 fF toward VDD and VSS against 2.231 and 0.524 fF from the charge of a 10 mV step (tests/test_rail.py). No part of the element is fitted at a load, and none has a load axis.

Supply term
~~~~~~~~~~~

Behind 2 nH the local supply of a path moves by twice the bounce, and the transistors draw less as it falls, while a waveform taken at ideal supplies keeps its current. Each macro source is therefore scaled by its local supply, I(t)·((V(vdd_i) − V(vss_i))/VDD)^k, as an ngspice B source. ``python -m halo_rail.supply``, run by ``make lib`` after the rail step at every corner, reruns every arc and hidden edge of each cell at the middle point of its grid (the middle slew and, for an arc, the middle load) with VDD and every input level lowered to 0.94·VDD. It runs the characterisation's own edge decks through its settling loop, with a leakage run of every vector at the lowered supply as the baseline. k is ln(peak at 0.94·VDD / peak at VDD) / ln 0.94, with the peak taken as the largest current drawn from VDD and the VDD waveform taken from the sweep's kept waves of the same point. The step writes build/supply/CORNER/CELL.json and prints every edge.

An edge whose peak at VDD is under 0.1 µA keeps its source unscaled (k is written as none, with the reason). Those are rising hidden edges of sg13g2_nand3_1, sg13g2_nand2_1, sg13g2_a21oi_2, sg13g2_mux2_1 and sg13g2_nor4_2 whose currents are of leakage size (under 32 nA at every corner, some of them never positive), their ratio is noise (k came out between −11.8 and 25.8 on them at tt in a trial without the floor), and no exponent moves their bounce by a microvolt. An edge whose peak at the lowered supply is not positive fails the step, and so does a lowered run that fails, leaves a garbled line or asks for a rerun past the last one. The step is held to 136,000 transient iterations a corner, leakage runs included.

tests/built/test_supply.py reruns every edge of every cell at tt at 0.97·VDD and compares the peak that k predicts there with the direct run. The figure is the miss as a share of the change that the direct run shows, and it must stay within 40 %, so that k doubled (a miss of nearly the whole change) or halved (about half of it) or of the wrong sign is caught. An edge that misses stands on the pending list as ``study:supply:CORNER/CELL/EDGE`` with its figure, and the step leaves its exponent out (the source stays unscaled) while the row stands. The exponent is fitted at one grid point and applied at every slew and load.

Pin charge in held states
~~~~~~~~~~~~~~~~~~~~~~~~~

The input-pin correction of a driver in the macro deck takes the charge that each receiver's pin draws over its swing in the state that the deck holds, not its Liberty capacitance, which is the largest charge over the arc states of the pin. The PWL library therefore carries the pin charge of every arc and hidden edge over its slew and load grid, as the sweep measured it (``input_charge``), and ``compress.pin_charge`` interpolates it as Liberty does, bilinear in the grid and linear in slew for a hidden edge. At the reference point of the Liberty capacitance (0.1 ns, 5 fF) the largest pin charge of the arc states equals the capacitance that Liberty holds for every input pin (tests/built/test_library.py). The sixteen sg13g2_mux2_1 S pins that the first stage of every path drives sit in states that draw 5.40 fF at tt, against 6.11 fF in Liberty.

Reference network
~~~~~~~~~~~~~~~~~

A cell alone on 2 nH rings against its few femtofarads, near 36 GHz for sg13g2_mux2_1 S with a floating output, far above the band near 4.5 GHz where the path decks ring, and an element judged there would be tuned to the wrong ring. Cell-level checks behind the package therefore run through a reference network: 2 nH per supply pin and one series R and C across the local rails, fitted over 1 to 10 GHz to the admittance between the rails of the smallest path that qualifies for the bounce bound at tt (fewest cell instances, the first by name among equals). ``python -m halo_rail.reference``, run by ``make study`` at tt, runs that path's deck as an AC deck at ideal supplies (decks/reference.sp.j2) with the start pin held low, the state before the rising start edge, and held high beside it for the record, and writes build/rerun/tt/reference.json. The one branch is a fixed stand-in for the rails of a path, not a model of them, and its fit error over the band is printed beside it.

Element check in the time domain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``halo_rail.macro`` writes, for one cell, edge and grid point, a transistor deck and a macro deck behind the reference network. In the transistor deck the side inputs tie to the local rails and the switching input is driven from vss_i by a B source that follows the rails, so its charge returns through them as a driver's would, and the load is split by α between the rails. The macro deck holds the waveform of the PWL library at that point as a B source from vdd_i to vss_i scaled by the supply term, the rail element, and, for a load, the branch of the load's part that faces the other rail in series with the holding resistance (α·C_L with the output low, (1 − α)·C_L with it high). The element and the port branch are those of the input vector after the edge, because the lobes of the bounce fall while the rails ring after the output edge, when the cell holds its new state.

tests/built/test_element.py runs every cell at tt on the first arc of its library, both input edges, at the middle slew and at 0, 15 and 150 fF. The high and low lobes of v(vss_i) are judged each on its own against the transistor deck's, within 3 mV or 10 % of the transistor lobe, which is the share of the 5 mV bounce allowance that the plan gives to the rail element with the supply term. A ringing bounce can have two lobes of nearly equal size, so the sign of the single largest sample turns on a small difference (sg13g2_buf_8 A rising into 15 fF: +32.77 and −34.48 mV), and the lobes are compared one by one. The test also runs the bare source, the element without the supply term, and the element of the vector before the edge, and prints them beside it.

Replay cases
~~~~~~~~~~~~

The replay cases show the element and the supply term on small circuits with the cells' own currents, the best case for the macro model. ``python -m halo_rail.replay`` runs each circuit once at ideal supplies with a 0 V meter on every instance's VDD pin and on the VDD side of every port load, whose current is booked to its driver, and once behind 2 nH per supply pin. The metered currents are then put back behind 2 nH as B sources from vdd_i to vss_i, bare, with each instance's rail element and port branch (the vector after its edge, or its static vector where it does not switch), and with the supply term as well (k of each instance's own edge). Each variant's high and low lobes of v(vss_i) are judged against the transistor run as in the element check.

- Probe 1 and probe 2 of the plan (tests/cases/replay_probes.toml) at tt and 0.1 ns, each edge in its own run.
- sg13g2_mux2_1 S with A0=A1=0 and a floating output, alone on 2 nH with no reference network, where the slopes of the current through LVDD between 20 and 80 % of its peak are also judged against 4 %.
- The y[6] path (path5 at tt), each half of the cycle with the elements of the end of that half and judged within its own window. Its metered transistor run behind 2 nH must give the package run's peaks.

The gate current of pins held high is not metered, so it is not replayed. tests/built/test_replay.py runs every case, and a case that misses stands on the pending list as ``study:miss:replay_*`` with its figures.

Qualifying rule
~~~~~~~~~~~~~~~

A path qualifies for the bounce bound when every input that switches on either edge lies inside the grid of the waveform that the macro model will use, and not within 1 % of a grid value in both axes. Path stages are placed at OpenSTA's held input slew and load. Load cells are placed at the slew of their net and zero load, because their outputs float, so at an off-grid slew they qualify (R-1). A hidden edge has no load axis, because its output does not move, and is judged on its slew alone. A load cell with two inputs on path nets disqualifies its path, because no characterised edge switches two inputs of one cell. An edge that the PWL library leaves out disqualifies its path. The step prints the qualifying paths of each corner and, for every other path, the instance, its edge, slew and load, and the reason.

The grid cell that each path stage uses, for both start edges, adds its midpoint to the unseen points of that arc edge in the energy and Ipower rows, where the walk does not already visit it (C-2). The bench takes the stages from build/time/CORNER/paths.json and prints how many cells they add.

Not built yet
-------------

The library holds all eight cells at tt, ss and ff, and signoff judges them there. The other parts stand in signoff/pending:

- the macro-model reruns, the macro deck of a path with its input-pin correction, and the report (``study:step:rerun``, ``study:step:macro``, ``study:step:report``)
