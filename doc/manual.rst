intime7 reference manual
========================

intime7 characterises the sequential cells of the ASAP7 R-flavour library in ngspice and writes one Liberty library per cell and corner. It simulates the kit's own extracted netlist, so the figures include the kit's parasitics, and every table value comes from the project's own runs. ``signoff run signoff/fresh.toml`` judges the written libraries. The project's own checks cover what signoff leaves open: exact constraint bounds, the pushout reference and, as they are built, SDF, whole timed paths and mapping.

Cells
-----

Each cell has a description in ``cells/NAME.toml`` with its netlist ports, kind, clock edge, output functions and the arcs to measure. The functions were written from the netlist and its behaviour in ngspice, and signoff's logic check drives every input vector against them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Kind
     - Inputs
     - Output
     - Liberty
     - Status
   * - DFFHQNx1_ASAP7_75t_R
     - rising-edge flop
     - CLK, D
     - QN
     - ``ff (IQ, IQN)``, clocked_on CLK, next_state D, QN = IQN
     - tt, ff, ss
   * - DFFLQx4_ASAP7_75t_R
     - falling-edge flop
     - CLK, D
     - Q
     - ``ff (IQ, IQN)``, clocked_on !CLK, next_state D, Q = IQ
     - tt, ff, ss
   * - DHLx1_ASAP7_75t_R
     - latch, open while CLK is high
     - CLK, D
     - Q
     - ``latch (IQ, IQN)``, enable CLK, data_in D, Q = IQ
     - tt, ff, ss
   * - DFFASRHQNx1_ASAP7_75t_R
     - rising-edge flop, asynchronous RESETN and SETN (active low)
     - CLK, D, RESETN, SETN
     - QN
     - ``ff (IQ, IQN)``, clocked_on CLK, next_state D, clear !RESETN, preset !SETN, clear_preset_var1 H, clear_preset_var2 L, QN = IQN
     - tt, ff, ss
   * - ICGx2_ASAP7_75t_R
     - clock gate: a latch open while CLK is low holds ENA or SE, and GCLK is CLK and the latch
     - CLK, ENA, SE
     - GCLK
     - ``clock_gating_integrated_cell`` latch_posedge_precontrol, ``statetable ("CLK ENA SE", "IQ")``, GCLK ``state_function`` CLK & IQ
     - tt, ff, ss
   * - SDFHx2_ASAP7_75t_R
     - rising-edge scan flop: SI is stored while SE is high, D while it is low
     - CLK, D, SE, SI
     - QN
     - ``ff (IQ, IQN)``, clocked_on CLK, next_state (SE & SI) | (!SE & D), QN = IQN
     - tt, ff, ss

The clock edge is read from the description (``clock_edge``, rise or fall). It is the edge from the clock's idle level to its active level, at which a flop captures and a latch opens, and it sets the clock's idle level in every deck (low before a rising edge, high before a falling one). A flop's constraints are timed against that edge and a latch's against the other one, at which it closes. A description whose ``clocked_on`` (flop), ``enable`` (latch) or clock delay ``timing_type`` names the other edge is refused when it is read, so the decks and the views cannot disagree. With the edge swapped in the decks, DFFLQx4's delay run finds no output edge and stops with an error.

A latch description that is swapped throughout (``clock_edge`` fall with ``enable`` !CLK) is consistent and cannot be refused when it is read. Every latch characterisation therefore starts with a phase check of two runs, one for each stored value. With 5 ps edges, one event in each phase of twice the delay window, D moves while the latch is closed, CLK opens it, D moves twice, CLK closes it and D moves once more. Q is read at the end of each phase and must lie within 10% of the rail that the description predicts. The kit latch passes. The swapped description stops after the first phase, where Q follows D although the description holds the latch closed.

The kit has no cell named ASYNC_DFFHx1. DFFASRHQNx1_ASAP7_75t_R, the kit's only rising-edge flop with asynchronous set and reset, stands in its place.

A description may list asynchronous pins, each with its active level and the stored value that it forces. In DFFASRHQNx1, RESETN low stores 0 (QN high) and SETN low stores 1 (QN low), which Liberty writes as ``clear`` and ``preset``. With both low, QN was measured low at all three corners, so the stored variable is high (``clear_preset_var1`` H) and its complement low (``clear_preset_var2`` L). A description whose ``clear`` or ``preset`` does not name the pin that forces that value, whose two variables are not a value and its complement, or whose asynchronous arc has a ``timing_type`` or ``timing_sense`` that does not follow from the forced values, is refused when it is read. Every characterisation of such a cell starts with a function check of two runs, one for each stored value: with 5 ps edges, each pin is asserted alone, both together, and released in both orders, and QN must lie within 10% of the rail that the description predicts at the end of every phase. A description that claims QN high with both pins low (``tests/cases/DFFASRHQNx1_both_high.toml``) is consistent in itself and stops there. Every deck that does not drive an asynchronous pin holds it at its released level, and the decks of the other cells are unchanged.

A clock gate's description names its two enables, ENA and then SE, with ENA as the data of the histories, and GCLK as ``clock & state``: high only while CLK is high and the latch holds 1. Its Liberty part gives ``clock_gating_integrated_cell`` latch_posedge_precontrol, the statetable, the internal pin IQ, GCLK's ``state_function`` and the four pin flags (``clock_gate_clock_pin`` on CLK, ``clock_gate_enable_pin`` on ENA, ``clock_gate_test_pin`` on SE, ``clock_gate_out_pin`` on GCLK). A description whose statetable is not a latch open while CLK is low passing ENA or SE, whose rows overlap with different next states, whose flags or ``state_function`` name other pins, or whose arcs, checks or pulses are not those below, is refused when it is read. Every characterisation of the gate starts with a function check of one run from a cleared latch through 22 moves of CLK, ENA and SE with 5 ps edges: every level of the enables with CLK low, each enable rising and falling while CLK is high, and the latch opening on both enables high from 0. GCLK is read at the end of each move against the statetable stepped move by move. Flipping the next state of any statetable row changes the expected outputs, so a netlist that differs from any row stops there.

A scan flop's description gives each constraint entry its side states, the levels of every input but the clock and the timed pin, and lists ``clock_sides``, the states in which the clock's own arcs and pulse widths are measured, each storing through one pin (D with SE low and SI at either level, SI with SE high and D at either level). The first clock side also sets the levels at which SE and SI are held while D is the data of the histories and while CLK's capacitance is measured. The description is refused when it is read if ``next_state`` does not read every input but CLK, if a side state leaves an input unset or sets the timed pin, if a pin selects no change in one of its side states (SE with D equal to SI, or D with SE high), or if a clock side stores the complement of its pin. These rules pin the next state down to the mux, so a wrong ``next_state`` cannot be read, and every characterisation still starts with a function check of one run: every level of D, SE and SI is captured twice after a first edge that stores the complement of what it selects, 24 rising edges of CLK with 5 ps edges, and QN is read before each falling edge. Each clock phase lasts twice the settling allowance (130 ps), as in the other cells' function checks. At ss the cell's clock-to-QN delay with no load is 81 ps, and a phase of one allowance (65 ps) closed the slave before QN had switched, so the check stopped the first ss run.

Corners and conventions
-----------------------

Corners, units, thresholds and table templates are read at run time from the header of the flow's sequential RVT Liberty file of each corner (``$FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_{TT,FF,SS}_nldm_220123.lib``). A header that lacks a unit, a threshold, the operating conditions or one of the three templates (``delay_template_7x7``, ``constraint_template_7x7`` and ``mpw_constraint_template_7x7``) stops the run with an error that names the file and the missing item. The load index and ``max_capacitance`` of each cell come from that cell's own tables in the same file, because the kit scales the load index with drive strength (0.72 to 46.08 fF for DFFHQNx1, 2.88 to 184.32 fF for DFFLQx4). Only the indices are read. The kit's ``normalized_driver_waveform`` is not written, so OpenSTA and signoff take inputs as straight ramps, which is what the decks apply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model card
     - VDD (V)
     - Temperature (C)
     - Operating conditions
   * - tt
     - ``7nm_TT.pm``
     - 0.70
     - 25
     - PVT_0P7V_25C
   * - ff
     - ``7nm_FF.pm``
     - 0.77
     - 0
     - PVT_0P77V_0C
   * - ss
     - ``7nm_SS.pm``
     - 0.63
     - 100
     - PVT_0P63V_100C

Delay is measured between 50% crossings of input and output, transition between 10% and 90% of the output swing, with ``slew_derate_from_library`` 1.

Netlists
--------

``intime7/kit.py`` cuts a cell and its ``PM_`` parasitic subcircuits out of ``$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp`` and rewrites them for ngspice's OSDI devices. Device names take the ``N`` prefix, ``W`` is dropped (BSIM-CMG takes ``nfin``), the ``$`` annotations are removed, ``%`` in subcircuit names becomes ``_`` and continuation lines are joined. Every resistor and capacitor is kept. A flattened copy with the ``PM_`` contents inlined is written for OpenSTA's ``write_path_spice``, which cannot follow the nested subcircuits.

Simulation
----------

Every measurement is a batch transient deck rendered from ``intime7/decks/transient.sp`` into the run folder of a worker. Each worker of the process pool owns one folder for its life, with a ``.spiceinit`` that loads ``bsimcmg.osdi`` and sets ``num_threads=1``. The simulator options are set once in ``intime7/simulation.py``: trapezoidal integration, ``reltol=1e-3`` and ``abstol=1e-11``. The current tolerance is ten times ngspice's default because at 1 pA Newton stalled on a settled 46 fF output (ff, 5 ps clock: 12,927 steps in 161 s against 3,895 steps in 3.6 s at 10 pA, with delays equal to 0.001 ps). The direct Newton operating point may take 400 iterations, where ngspice's default is 100. At ff (0 degrees) a probe that starts from a stored state of SDFHx2 needs about 200, and with the default it fell back to dynamic gmin stepping: 18 s a run against 3 s, in eight probes of the ff run of SDFHx2 run both ways. Five of them moved by under 0.002 ps in delay, one by 0.012 ps, one near its boundary by 0.24 ps, and one whose operating point converged directly not at all. At tt the 24 decks drawn at random from the SDFHx2 tt run and its unseen points took 4 operating-point iterations each, and at ss the 12 decks drawn from the first minutes of the SDFHx2 ss run took 4 each, so the limit changes nothing there. Some ff states still take gmin stepping after the 400 iterations; ``tests/test_simulation.py`` holds one state that must not.

Every command that runs ngspice first checks, in the parent process before any worker starts, that ``PDK_ROOT`` and ``FLOW_HOME`` are set, that ngspice is on ``PATH``, that the kit netlist, ``bsimcmg.osdi`` and the model card of each corner it uses are present and that the Liberty header of each of those corners can be read. Commands that write a Liberty file also check for the kit LEF, which gives the cell area. Anything missing is named on one line and the command exits with 1, while ``pending`` and ``unseen --report`` run no simulation and check none of it.

The maximum time step is the smallest of three figures:

* 2% of the slowest ramp of the run, but at least 0.75 ps,
* 1.5625 ps,
* a quarter of the fastest ramp of the run.

A deck that measures an output transition (the delay tables) steps at the floor whatever its input ramps, because at the first load index the output edge lasts only 13 to 20 ps. The ceiling is the step that the 5 ps edges of the old conditioning cycle set in every run of the first time-step study. The floor was 1 ps until the study was run at ff, where halving it moved ``rise_transition`` at 5 ps and 0.72 fF by 0.055 ps. The last term was added after runs with a 10 ps data edge and a 320 ps clock stopped with "timestep too small" inside the data edge at a 5 ps step. The study of this rule at all three corners is in ``time_step.rst``. A run that ngspice stops with "timestep too small" is run once more at half its maximum step, and a second stop fails the run. The ff run of SDFHx2 stopped on a setup probe of SE with a 5 ps edge against an 80 ps clock (offset 4.27 ps): the same deck stopped at 1.5 and 1.5625 ps and ran at 1.6, 1, 0.75 and 0.5 ps. The time-step study holds a constraint to within 0.04 ps on halving, at every corner.

Delays are measured from the edge's own time, because ngspice prints measurements to six digits and an absolute crossing after 1 ns would keep only 0.01 ps. The output is measured just before the measured event, and a run whose output is not within 10% of the rail that the stored state gives stops with an error.

Settled start
~~~~~~~~~~~~~

A flop has two stable states, and the operating point of the extracted netlist does not converge from ngspice's own starting guess. Every measured run therefore starts from a held state. For each stored value and data level it needs, a worker makes one state run. The state run starts with ``uic``, stores the value with one clock cycle of 5 ps edges, sets the data input and holds it for 200 ps. The cell's nodes that lie within 1% of a rail at its end are read from ngspice's raw file and written as ``.ic`` lines into every measured deck that starts from that state. The measured deck runs without ``uic``, so ngspice computes a DC operating point with those nodes held, releases them at time zero and starts the transient from the settled cell, with the clock idle and the data at its level. A pulse-width probe whose pulse opens the master needs the clock held at its active level instead, so its state run leaves out the conditioning cycle's second edge. Nodes between the rails are left free, so the operating point finds their leakage balance. With ``.nodeset`` in place of ``.ic``, gmin stepping lost the state of the settled setup reference of D falling at ff.

The settled start is needed because of floating nodes. In DFFHQNx1 the node N_M16_d between the two PMOS devices of the master keeper floats while CLK is low. A data edge lifts it above VDD through the gate capacitance of its upper device (0.728 V with VDD at 0.63 V at ss) and it then leaks down by subthreshold conduction, so the clock-to-QN delay falls with the logarithm of the time since the data edge. Runs from ``uic`` with D rising a given time before a 5 ps clock edge, 0.72 fF on QN and a 1 ps maximum step, gave these delays:

.. list-table::
   :header-rows: 1

   * - Time from D to CLK
     - tt (ps)
     - ss (ps)
   * - 110 ps
     - 48.193
     - 74.790
   * - 1.76 ns
     - 48.100
     - 74.443
   * - 7.04 ns
     - 48.022
     - 74.244
   * - 28.2 ns
     - 47.934
     - 74.122
   * - 113 ns
     - 47.848
     - 74.105
   * - 451 ns
     - 47.786
     - not run
   * - settled start
     - 47.767
     - 74.102

At ss the delay moves 0.065 to 0.104 ps at each doubling between 110 ps and 1.76 ns and settles near 50 ns, where N_M16_d reaches 0.600 V. At tt it moves 0.03 to 0.04 ps at each doubling out to 451 ns, which is under the 0.05 ps rule of the far offset although the whole drift is 0.43 ps. A far offset that doubles from 110 ps therefore either fails (ss) or settles on a value that is not the limit (tt). The settled start is that limit, and ``tests/test_settled_state.py`` holds it to a run from ``uic`` with D moved 28 ns ahead of the clock at ss. The same drift moved ``cell_fall`` by 0.067 ps at ss when the delay windows were doubled, while the second edge of a delay point still followed a data change inside the run.

Active start
~~~~~~~~~~~~

The settled start is the limit of a cell that has been idle for milliseconds. A cell in a running design is clocked every cycle, and its floating nodes never reach their leakage balance. Every table value is therefore measured from two starts, settled and active, and the larger value is written. This holds for every constraint, pulse width, delay and transition. A check that starts with an asynchronous pin asserted takes a third start as well (see Asynchronous pins). Pin capacitances are measured from the settled start only.

The active start carries every node of the cell as ``.ic`` out of a history run, the floating nodes included (the 396 nodes inside a DFFHQNx1 instance and its output). The history starts from ``uic`` with every node at 0 V and clocks the cell for 64 cycles with the data held at the value to be stored, so the last active edge stores it. A finish run then moves the clock to the probe's starting level and the data to its starting level, and holds both for 300 ps. The probe starts from the operating point with all of those nodes held, and releases them at time zero.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - clock period
     - 310 ps, with 5 ps edges
     - the period of the flow's ASAP7 example design
   * - cycles
     - 64 (19.8 ns)
     - each cycle pumps the floating node of DFFHQNx1's master keeper further down, by 14 to 18 mV for each doubling of the count, so no count within reach repeats the state
   * - cycle phases
     - data edge at 0.1, active clock edge at 0.35 and inactive edge at 0.85 of the period
     - the data moves 77.5 ps before the active edge and 232.5 ps after the one before
   * - finish
     - clock edge 20 ps after the last cycle, data edge 20 ps later, then 300 ps held
     - the probe starts 300 ps after the last input move
   * - maximum step
     - 1.5625 ps
     - a quarter of the 5 ps edges' ramp, the cap that every measured deck has; a 10 ps step stopped a run with "timestep too small" after a data edge

The 64 cycles run as three chained segments of 1, 7 and 56 cycles, each started from every node that the one before left, so the history study can branch off after 1 and 8 cycles. The chained run agreed with one unbroken 64-cycle run within 0.12 mV at tt and 0.48 mV at ss. Each state is kept as JSON in ``build/results/CELL/CORNER/states/`` with the CPU time of its run and a hash of the deck that made it, so a resumed build never reuses a state of another deck. The states are made once for each cell and corner, one job for each stored value, before the searches start. A state that does not hold every node of the cell, by the node list of the kit netlist, stops the run with an error that names the missing nodes, and so does a history run whose raw file ends before its stop time.

.. list-table::
   :header-rows: 1

   * - Cell kind
     - Starting states of the active start (stored value, data, clock)
   * - flop
     - the stored value with the data at it and the clock idle; the stored value with the data at the other value and the clock idle, or held at its active level (a pulse that ends with the capturing edge)
   * - latch
     - the stored value with the data at it and the clock open; the stored value with the data at the other value and the clock closed

Each start has its own reference delay: a lone clock edge from its own state for setup and pulse tables, and the far hold offset doubled from its own state for hold. The settled search is seeded from the neighbouring points as described below, and the active search from the same point's settled result, the capture bracket at plus and minus 2 ps and the settled pushout result as its neighbour. Both results are kept in the stored results and drawn in the plots, the active probes with open markers and its limits dashed.

Two conditions of the active start are stated rather than swept, and both stand on ``signoff/pending``. After 64 cycles the state still depends on the voltages that ``uic`` starts from (``tests/test_starts.py``). The hold of a running cell depends on how long ago the data moved. The history study in ``history.rst`` holds the worse of the two starts to idle times from 0.3 ns to 100 us, to the settled start and to 1 to 1024 running cycles with the data held or toggling.

A failed ngspice run, a missing measurement or a value that cannot be parsed raises an error that names the cell, corner, arc, slews, load and run folder. No default or neighbouring value replaces it. Every result is written as JSON under ``build/results/CELL/CORNER/`` as soon as it is measured, so an interrupted run resumes where it stopped.

The long commands (``characterise``, ``library``, ``unseen`` and ``step-study``) report their progress with tqdm. On a terminal a bar shows the points done. Otherwise one line is printed as each table is finished, with the tables and points done, the ngspice runs, the elapsed time and an estimate of the time left from the mean time per point so far, so that CI's log gains one line a table. Points read back from stored results count as done with no runs, so the estimate of a resumed run is low until new points finish. ``check-pushout`` and the searches of ``bench`` print no progress.

Measurements
------------

Delay tables
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - Liberty timing_type
   * - DFFHQNx1
     - CLK to QN
     - rising_edge
   * - DFFLQx4
     - CLK to Q
     - falling_edge
   * - DHLx1
     - CLK to Q, and D to Q while CLK is high
     - rising_edge, and combinational with positive_unate

Each point of a clock arc is two transients, one for each value captured. Each starts from the settled state that stores the other value with the data input already at the new one, and a single active clock edge switches the output. For the latch that edge opens it. Together they give ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` at the point's input transition and load. The time allowed after the edge is 60 ps plus the ramp plus 25 ps per fF of load, scaled by 46.08 fF over the cell's largest load index (6.25 ps per fF for DFFLQx4). When the output has not reached both slew thresholds inside the window, or was not within 1% of its rail before the edge, the window is doubled, at most twice, and the point then fails with an error. The level before the edge comes from the operating point, so the 1% rule holds there at every load, while the window may end before the output is within 1% of its final rail (98% for DFFLQx4 at 5 ps and 184.32 fF at ss, where a window four times as long moves no value). An output still 2% short of its rail at 46 fF once read ``cell_fall`` 4.9 ps low.

A point of the latch's D-to-Q arc is also two transients. Each starts from the operating point with CLK held high, so the latch has been open long enough for Q to follow D and settle, and D then moves once. The delay runs from D's 50% crossing to Q's, and the windows and their doubling are those of the clock arc.

Pin capacitance
~~~~~~~~~~~~~~~

Each input is ramped up and down in 20 ps with the cell in a state in which the pin changes no output (for the clock, the data equals the stored value). The charge drawn from the ideal source over each ramp, divided by VDD, gives ``rise_capacitance`` and ``fall_capacitance``, and ``capacitance`` is their mean. D is measured in both clock phases, and the larger value of each edge is written, because the open latch loads D with its inner node as well (0.505 against 0.405 fF on the rising ramp at ss). For both flops the clock's idle phase, in which the master is open, gave the larger value at every corner, so their D capacitances did not change when the second phase was added. In the latch's open phase Q follows D, and the charge that Q's edge couples back into D is counted.

Constraint searches
~~~~~~~~~~~~~~~~~~~

A constraint is found by bisection on the offset between the 50% crossings of the constrained and the related pin. Larger offsets are easier: setup is the clock time minus the data time, hold the data time minus the clock time. A setup probe starts from the settled state with the data at the stored value and moves it once, at the offset, so the hold side is infinitely far. A hold probe starts from the settled state with the data already at the value to be captured and moves it back once, at the offset, so the setup side is infinitely far. With the data set only 13 ps ahead of the clock, as the hold decks once did, the hold of D rising at 5 ps on both pins read 4.05 ps at tt, and the capture boundary moved from +4 ps to -4 ps as that time grew to 60 ps. ``rise_constraint`` holds the constrained pin rising, and the table is indexed by the constrained pin's transition (index_1) and the related pin's (index_2). Constraint probes load the output with the cell's first load index.

.. list-table::
   :header-rows: 1

   * - Criterion
     - A probe passes when
   * - capture
     - the output is within 10% of the expected rail at the observe time, four reference delays after the later edge has ended, and stays there to the end of the run
   * - pushout
     - it passes capture and its delay from the clock's 50% crossing is at most (1 + p) times the reference delay, p = 0.10 unless ``--pushout`` sets it

Until a table point has its reference delay, the observe time assumes a delay of 30 ps plus half the related transition, and a probe that does not capture is run again with that window doubled, at most twice, because DFFLQx4 at ss switches after 124 ps at a 5 ps clock. The reference delay of a setup table is taken in one run from the settled state with the data already at the captured value, which is the limit of a far offset. The reference of a hold table is taken at a far hold offset. That offset starts at the sum of both transitions plus 100 ps and is doubled until the delay moves by less than 0.05 ps, at most four times. Either reference run must itself pass capture. Because a setup probe moves the data inside its run, its delay at ss never comes closer than about 0.7% to the settled reference, so a pushout fraction below about 0.02 cannot be met there and the search stops with an error. The far offset of a setup table (the sum of both transitions plus 100 ps) is still the passing end with which the first point of a table starts.

The capture bracket starts from the neighbouring point's result plus and minus 2 ps, extrapolated from two neighbours along the row (or down the first column) where there are two. The first point of a table starts from the far offset and from minus the sum of both transitions less 50 ps. An end that does not fail or pass as expected is moved outward by doubling its distance, at most six times. Bisection stops when the bracket is no wider than 0.1 ps, within 24 probes, and the passing end is reported. A passing probe below a failing one is an error.

The pushout search starts from the capture result. Its passing end is the lowest capture probe that met the pushout bound, else the neighbouring point's pushout result, else the capture result plus 1, 2, 4 ps and so on, doubling up to 64 ps. It never bisects from the far offset. Steps beyond 8 ps are needed because the pushout result of the hold of D falling lies 8.65 ps above its capture result at 160 ps on D and 20 ps on the clock, and 11.19 ps above it at 320 ps and 20 ps.

The first column of every table is searched first, one table per worker, and then every row of every table runs in parallel, each point starting from its neighbours along the row. Each point is searched from the settled start and then from the active start. The Liberty tables carry the larger of the two under the pushout criterion unless ``--criterion capture`` is given. Both criteria and both starts stay in the stored results, and every table gets a plot in ``build/plots/CORNER/`` with one panel per point, showing every probe, the reference delays and the bounds.

Latch constraints
~~~~~~~~~~~~~~~~~

The latch's setup and hold are timed against CLK falling (``setup_falling`` and ``hold_falling``), the edge that closes it. Every probe starts from the operating point with CLK high, so the latch is settled open and Q equals D. Q is checked against that level 1 ps before the first edge of the probe and not again at the closing edge, where a late D edge is still on its way through the latch. The bracket, bisection and limits are those of the flops.

.. list-table::
   :header-rows: 1

   * - Table
     - Probe
     - Passes when
     - Reference
   * - setup
     - D starts at the value opposite to v and moves to v at the offset before CLK's 50% crossing
     - capture: Q at v at the observe time and to the end of the run; pushout: also a delay from D's 50% crossing to Q's of at most (1 + p) times the reference
     - the same probe at the far offset, doubled until the delay moves by less than 0.05 ps and lies inside the open phase, at most four times
   * - hold
     - D starts at v and moves away from it at the offset after CLK's 50% crossing
     - no change: Q stays within 10% of v's rail from 1 ps before the first edge to the end of the run
     - none; the window comes from the open-phase delay of the same D edge

A setup reference lies inside the open phase when D's ramp has ended and four reference delays have passed before CLK's ramp starts, that is when the offset is at least half of each ramp plus four reference delays. A settled delay that fails this goes on doubling. With 320 ps on both pins and D crossing 100 ps ahead of the clock, D's ramp starts at -300 ps and CLK's at -200 ps, and the probe is refused as a reference. At tt it still captures with a delay of 59.70 ps against the reference of 59.74 ps, which is settled at 1480 ps.

A hold probe times no output edge, so its window comes from one open-phase D-to-Q run of the D edge that the latch must not pass, at the probe's D transition and load. A worker keeps that delay for each edge and transition. The observe time is four such delays after the later edge and the run ends a further such delay, at least 20 ps, later. The one no-change value is written to the Liberty tables under either criterion, so a hold table has no separate pushout value.

Minimum pulse width
~~~~~~~~~~~~~~~~~~~

The clock's minimum pulse width is the least width, between the 50% crossings of its two edges, at which the flop still captures the new data and keeps it. D is held at the new value v from the operating point with the other value stored, so setup and hold are infinitely far. Each table is indexed by the clock's own transition (``mpw_constraint_template_7x7``), and both edges of the pulse are straight ramps of that transition. A width below the full ramp (the transition over 0.8) turns where the two ramps cross, so the pulse falls short of the rail and reaches 0.5 + 0.4 times the width over the transition of the supply. No floor is set at the transition, which the kit's own tables carry.

.. list-table::
   :header-rows: 1

   * - Table
     - Pulse
     - Delay measured from
   * - ``rise_constraint``
     - high pulse of CLK
     - its rising edge for DFFHQNx1, its falling edge for DFFLQx4
   * - ``fall_constraint``
     - low pulse of CLK
     - its rising edge for DFFHQNx1, its falling edge for DFFLQx4

A pulse at the clock's active level starts with the capturing edge from the idle state. The other pulse starts from the active level, held from the operating point, and ends with the capturing edge. The search and its criteria are those of a setup table, with the width in place of the offset. The reference delay is the plain clock-to-output delay of one capturing edge from the settled state, the limit of an infinitely wide pulse, and the capture bracket of a table's first point runs from 1 ps to the transition plus 100 ps. A search whose 1 ps probe already captures stops with an error. A pulse that ends with the capturing edge reaches the output sooner from a narrow pulse than from the settled state (99.03 ps at an 86 ps width against a 131.36 ps reference for DFFLQx4's high pulse at 320 ps), so pushout rarely binds in those tables. Each value of D gets its own timing group with ``when`` (``D`` or ``!D``) and ``sdf_cond`` (``D`` or ``~D``), as in the kit, rather than the slower of the two without ``when``. OpenSTA takes the last ``min_pulse_width`` group of a pin whatever its ``when``, so it reads only the second of these, which stands on ``signoff/pending`` for these flops and the latch. The pulse tables load the output with the first load index, and each table runs as one line of seven points, each started from the one before.

The latch has the high pulse of CLK only (``levels`` in its description), since a high pulse opens it and its falling edge stores D, while a low pulse limits nothing. Its probes are those of a flop's high pulse on a rising edge, with the delay measured from the opening edge and the reference taken from a lone opening edge.

Clock gate
~~~~~~~~~~

ICGx2 is timed through views of the cell: the gate driven through one enable with the other held at a level, low for every check and pulse, and high for one delay side state. Each view has its own runner in a folder of the worker's folder, its own held source on the other enable and its own history states, so the settled and active starts of the flops run on it unchanged, with the view's enable as the data.

.. list-table::
   :header-rows: 1

   * - Table
     - Start
     - Stimulus
     - Passes when
     - Written
   * - CLK to GCLK, ``combinational``, positive_unate
     - CLK low with the latch at 1 (rise), or CLK high with the latch at 1 (fall)
     - one CLK edge
     - delay between 50% crossings, transition 10% to 90%
     - ``cell_rise`` and ``rise_transition``: the slowest of ENA1_SE0, ENA0_SE1 and ENA1_SE1; ``cell_fall`` and ``fall_transition``: the slowest of those and ENA0_SE0; no ``when``
   * - CLK to GCLK, ``combinational_fall``
     - CLK high, the latch at 1, both enables fallen after the clock (ENA0_SE0)
     - CLK falls
     - as above
     - ``cell_fall`` and ``fall_transition`` with ``when`` !ENA & !SE
   * - ``setup_rising`` of a rising enable (``rise_constraint``)
     - CLK low, the enable low
     - the enable rises at the offset before CLK rises
     - a full GCLK pulse; pushout from CLK's rising edge
     - capture and pushout; ``when`` !SE for ENA, !ENA for SE
   * - ``hold_rising`` of a falling enable (``fall_constraint``)
     - CLK low, the enable high
     - CLK rises, and the enable falls at the offset after it
     - a full GCLK pulse; pushout from CLK's rising edge
     - capture and pushout
   * - ``setup_rising`` of a falling enable (``fall_constraint``)
     - CLK low, the enable high
     - the enable falls at the offset before CLK rises
     - no change: GCLK within 10% of the low rail from before the first edge to the end
     - one value for both criteria
   * - ``hold_rising`` of a rising enable (``rise_constraint``)
     - CLK low, the enable low
     - CLK rises, and the enable rises at the offset after it
     - no change
     - one value for both criteria

In every enable probe CLK falls again once GCLK has had four reference delays after the later input edge and a further reference delay, at least 20 ps, and never sooner than 155 ps (half the histories' period) after its rising ramp, so that a latch that resolves late still shows its pulse inside the run. A full pulse is GCLK within 10% of the high rail from the observe time until CLK's fall starts, and within 10% of the low rail from four reference delays after CLK's fall to the end. A runt, a GCLK peak between the two bands, fails capture: ENA rising 30.15 ps before CLK at tt, 5/5 ps, is such a case (``tests/test_gate.py``). The reference of the setup of a rising enable is a lone CLK edge with the enable high from the operating point, that of the hold of a falling enable the far offset, doubled as for the flops. A no-change probe times no output edge, so its window is the delay of a lone CLK edge with the enable high, which a worker keeps for each enable, transition, load and start. The four expected outputs follow from the gate's function and not from the table's name, the fault that the architecture's review found in its first plan.

The pulse widths of CLK are indexed by its own transition, as for the flops, and load GCLK with the first load index. CLK also carries a ``min_pulse_width`` group without ``when``, written last, that holds the widest of the three groups at each point, because OpenSTA reads only the last group of a pin.

.. list-table::
   :header-rows: 1

   * - Table
     - Start
     - Passes when
   * - ``rise_constraint``, ``when`` ENA & !SE and SE & !ENA
     - CLK low with the enable high
     - GCLK's peak reaches 90% of the rail and GCLK is back within 10% of the low rail from four reference delays after CLK's fall; delay from CLK's rising edge
   * - ``fall_constraint``, ``when`` ENA & !SE and SE & !ENA
     - CLK high with the latch at 0 and the enable risen after the clock, so GCLK is low
     - the low phase loads the latch, and GCLK rises with CLK's closing edge and stays within 10% of the high rail; delay from that edge, held to the pushout bound
   * - ``fall_constraint``, ``when`` !ENA & !SE
     - CLK high with the latch at 1 and both enables fallen after the clock, so GCLK is high
     - the low phase loads 0: GCLK within 10% of the low rail from the start of CLK's closing edge over the next 155 ps (no change, one value for both criteria)

CLK's capacitance is measured with both enables low, where CLK moves no output; with ENA high GCLK switches, and charge over swing was 2.11 fF at tt against 1.63 fF. ENA and SE are each measured through their own view with the other enable low, with CLK low and with CLK high, and the larger is written.

Scan flop
~~~~~~~~~

SDFHx2 is timed through side states, each a view of the cell as for the clock gate: the timed pin is the view's data, and every other input but CLK is held at the level that the side state gives. Each side state has its own runner, held sources and history states, so the flops' searches, starts and criteria run on it unchanged.

.. list-table::
   :header-rows: 1

   * - Pin
     - Side states
     - Stored after the capturing edge
   * - D
     - SE low, SI high; SE low, SI low
     - D
   * - SI
     - SE high, D high; SE high, D low
     - SI
   * - SE
     - D low, SI high; D high, SI low
     - SE with D low and SI high, the complement of SE with D high and SI low

With D high and SI low, SE's rising edge stores 0 and QN rises. Such a side state is inverting, and its view reads QN as the level of SE rather than its complement, so a setup of SE rising expects QN to rise, its settled reference holds SE high from the operating point, and a hold of SE rising expects the value that SE low selected. Each side state gives a ``setup_rising`` and a ``hold_rising`` group with ``when`` and ``sdf_cond`` naming it (``D & !SI`` and ``D & ~SI``), each with ``rise_constraint`` for the pin's rising edge and ``fall_constraint`` for its falling edge. The kit also writes one group of each pin and kind without ``when``. That group holds the larger of the two side states at every point, which is the worse for setup and for hold alike, negative values included, and it loses an edge whose table is left out in either side state.

At each point the first side state of a pin, kind and edge is seeded from its neighbouring points, and the second from the first side state's result at the same point, moved by the gap between the two side states at the point before it in the line (the capture bracket at plus and minus 2 ps, as the active start is seeded from the settled one). The side states of SE lie up to 35 ps apart, and a seed from the first side state alone widened the bracket of the second: in the setup of SE falling at tt, the first nine points of the second side state took 23 settled runs each against 16 to 22 for the first. The two run in one line job, so a table pair costs one job a row.

The clock's pulse widths are searched in each of the four clock sides for each value of the next state, and for each value the widest of the four is written in a group whose ``when`` is the next state, ``(SE & SI) | (!SE & D)``, or its complement. A third group without ``when``, written last, holds the wider of the two values at each point, because OpenSTA reads only the last ``min_pulse_width`` group of a pin. The CLK-to-QN arc is measured in the four clock sides from both starts, and the slowest is written without ``when``. D, SE and SI are each measured in both of their side states, with CLK low and with CLK high, where no clock edge comes and QN does not move, and the largest is written.

Views
-----

``liberty/CORNER/CELL.lib`` holds one library named ``CELL_CORNER``, with the header read from the kit, the cell's ``ff`` or ``latch`` group, the area from the kit's LEF (``asap7sc7p5t_28_R_1x_220121a.lef``), pin capacitances, the constraint tables, the clock's ``min_pulse_width`` groups and the delay tables. Its first line says that intime7 generated it and gives the command. The committed libraries of DFFHQNx1, DFFLQx4 and DHLx1 were written by ``intime7 characterise --cell CELL --corner CORNER --build build/release --out build/release/liberty --workers 4`` at tt, ff and ss, from both starts, and those of DFFASRHQNx1 by the same command with ``--workers 3`` (``reports/README.rst``). A cell with asynchronous pins also carries ``clear``, ``preset`` and the two variables in its ``ff`` group, its recovery, removal and asserting pulse-width groups, and its preset and clear arcs. The clock gate has no ``ff`` or ``latch`` group: it carries ``clock_gating_integrated_cell``, the statetable, the internal pin IQ, GCLK's ``state_function`` and the pin flags, and its libraries were written by the same command with ``--workers 3``. The scan flop carries side-state groups with ``when`` and ``sdf_cond`` and the groups without ``when`` that take the worse side state, and its tt library was written by the same command with ``--workers 3`` from stored results, its ff and ss libraries with ``--workers 2`` from stored results.

Asynchronous pins
~~~~~~~~~~~~~~~~~

A start state may end with moves of the asynchronous pins, applied one after another once the clock and the data are at their levels, 20 ps apart in the active start's finish run and in the settled state run alike. The output is checked against the value that the asserted pins force, or the stored value when none is asserted.

.. list-table::
   :header-rows: 1

   * - Table
     - Start
     - Stimulus
     - Expected output
     - Written
   * - ``preset`` RESETN to QN (negative_unate), ``cell_rise`` and ``rise_transition``
     - 1 stored, SETN released
     - RESETN falls
     - QN rises
     - the slowest of the four states of CLK and D, each the larger of its starts, with no ``when``
   * - ``clear`` SETN to QN (positive_unate), ``cell_fall`` and ``fall_transition``
     - 0 stored with RESETN released, or RESETN asserted
     - SETN falls
     - QN falls
     - the slowest of eight states (CLK, D and RESETN), with no ``when``
   * - ``preset`` SETN to QN (positive_unate), ``cell_rise`` and ``rise_transition``
     - SETN then RESETN asserted, so QN is low
     - SETN rises
     - QN rises
     - the slowest of the four states of CLK and D, with ``when`` !RESETN
   * - ``recovery_rising`` of RESETN and SETN against CLK, ``rise_constraint``
     - the value that the pin forces stored, the pin asserted, D at the other value
     - the pin is released, and CLK rises at the offset after it
     - the clock captures D
     - capture and pushout; ``when`` D & SETN for RESETN and !D & RESETN for SETN
   * - ``removal_rising`` of RESETN and SETN against CLK
     - as recovery
     - CLK rises, and the pin is released at the offset after it
     - no change
     - one value for both criteria, with the ``when`` of recovery
   * - ``min_pulse_width`` of RESETN and SETN, ``fall_constraint``
     - the other value stored, the other pin released
     - the pin pulses low for the width
     - QN moves to the forced value and keeps it
     - capture and pushout, a table for each state of CLK and D with its ``when`` (for example CLK & !D & SETN)

The offset of recovery is the clock's 50% crossing less the release's, and that of removal the release's less the clock's. Index_1 is the asynchronous pin's transition and index_2 the clock's. The recovery reference is one lone clock edge from a state in which the pin was asserted, then released and held, taken from each start. It is not a far release offset doubled, because at ss, 20/20 ps, RESETN's far offset doubled from 140 ps moved the delay by 0.116, 0.163 and 0.201 ps and never settled, while the lone edge gives 91.469 ps settled and 92.702 ps active (``tests/test_asynchronous.py``). A removal probe times no output edge, so its observe time comes from that start's recovery reference at the same clock transition and load. Its no-change criterion bounds any excursion of QN, from before the first edge to the end of the run, to 10% of the swing. Between the capture limit of recovery and the limit of removal lies a band in which QN runts, so the two are not mirror images where the release is slow (at tt, 320 ps on RESETN and 5 ps on CLK, captures stop at a release 43 ps after the clock and no change needs 56 ps). The limits are negative where the clock may precede the release, because RESETN reaches the master only through a keeper while CLK is high.

A check that starts with an asynchronous pin asserted takes a third start, the reset sequence, because a design commonly holds its reset low for many cycles while the clock runs and then releases it, and neither of the other starts holds that history. Its 64 cycles run as the active start's, with every pin that the check starts with asserted held at its active level from time zero and the data held at the level that the probe uses (for recovery, the value that the first clock edge after the release must capture). The finish run then moves the clock to its starting level and makes the moves that follow the assertion, such as the release before the recovery reference, and holds for 300 ps. A history that would hold a pin at its released level, or that serves a check that asserts no pin, stops with a named error. The third start is taken by recovery and removal of both pins, by SETN's release with RESETN low and by SETN's assertion over RESETN low. It is seeded from the settled result as the active start is, it keeps its own reference, and the largest of the three values is written. Every history, this one included, drives its clock and data with 5 ps edges whatever the table's transitions. Removal is stored as the release time less the clock time, so the larger value is the pessimistic one for recovery and removal alike. At the corners of the grid at tt the third start is the largest for RESETN's recovery (-64.81 ps at 320/320 ps against -67.60 ps active and -77.55 ps settled), and the settled start for its removal.

An asserting pulse is a low pulse of the pin between two straight ramps of the index transition, from the state that stores the other value. Its reference delay is one lone asserting edge. The search and criteria are those of the clock's pulse widths.

The delay states were chosen after reading the cell. Every clock and data level was measured, because CLK high is slower than CLK low by 4.6 ps for SETN at tt and 5 ps while D moves the delay by less than 1 ps. An asserting edge is also measured with the other pin already asserted wherever both together store a value other than the other pin alone, as SETN falling with RESETN low does. RESETN falling with SETN low, and RESETN rising with SETN low, move no output and have no arc.

A table whose unseen point misses is left out of the written library at that corner. The description lists it under ``omitted`` for the corner, the writer leaves it out, the unseen check stops expecting it, and ``signoff/pending`` names it as ``miss:omitted:CELL/CORNER/TABLE`` with its figures, which a test holds one to one with the description. At ss the setup and hold tables of a rising ENA and a rising SE of ICGx2 are left out too, because bilinear interpolation reads 2.18 to 2.23 ps off at (226, 260) ps. The list may also name a group that takes the worst of measured tables (a scan flop's group without ``when``, the pulse group of one next-state value, or the widest pulse group), which leaves out that group's edge and every group that takes the worst of it, while the measured tables and their own groups stay. At tt and ss the hold of SE rising without ``when`` of SDFHx2 is left out this way, because its worse side state changes inside the last interval and the group interpolates 2.62 ps (tt) and 3.33 ps (ss) over the direct search at (226, 260) ps while each side state passes. At tt the low pulse of a stored 1 is left out too, with the low pulse of the group without ``when``, because the width bends between 160 and 320 ps and reads 2.36 ps low at 226 ps.

OpenSTA takes the last ``min_pulse_width`` group of a pin whatever its ``when``, and for an edge that this group lacks it takes an earlier group that has it. The scan flop, the clock gate and DFFASRHQNx1 therefore write a group without ``when`` for each pin with pulse widths, last, holding the widest of the pin's groups at each point. The ff library of DFFASRHQNx1 was written before this rule and before the third start, and stands on ``signoff/pending`` until it is rebuilt. Where a table of a pin's edge is left out of that group, every ``min_pulse_width`` table of that pin and edge is left out, so that no narrower group stands in for it. SDFHx2's low pulse of CLK at tt is left out in every group for this reason.

A table whose unseen point misses may instead gain index values in the interval of the miss. The description names the family under ``refine`` for the corner, with the values added to ``index_1`` and, for a two-axis table, ``index_2``. A family is the derived group that its tables feed (for example ``RESETN_pulse_low``, the group without ``when`` that RESETN's four asserting pulse tables feed), or a table that feeds no derived group. Every member is measured on the same refined index, so the derived group merges tables on one index, and the merge still refuses unequal ones. Each refined table writes its own ``index_1`` and ``index_2``, which Liberty and OpenSTA allow, and keeps its stored points in a folder whose name carries the added values. An axis may gain at most three values, each strictly inside the template's index and off it, and a description that breaks these rules is refused. A table that still misses is left out and listed at every stage. The unseen points of a refined table lie at the geometric mean of each interval that an added value bounds, in the last interval, and at the standard points that stay more than 1% from every knot, in both axes where the table has two. signoff judges a pulse width at one grid point and a constraint at about one grid point, so these unseen points alone hold the new intervals. At ss the asserting pulse widths of DFFASRHQNx1 bend between 160 and 320 ps, where the plain grid read 2.04 to 2.36 ps low at 226 ps, so both pins' families gain 226 ps.

The non-sequential checks between SETN and RESETN (``non_seq_setup_rising`` and ``non_seq_hold_rising``) are not built. They stand on ``signoff/pending``.

Own checks
----------

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Method
     - Bound
   * - constraints at unseen points
     - ``intime7 unseen``
     - for each constraint table (setup, hold, recovery and removal), a direct search from both starts, the larger taken, at (7.5, 7.5), (7.5, 30), (56, 113) and (226, 260) ps, off the grid in both axes, the first in the first interval of both and the last in the last interval of both, against the table's bilinear interpolation; for each pulse-width table, the asserting pulses included, a direct search at a 226 ps clock transition, in the last interval, against linear interpolation (stored with 226 ps as both transitions); a group that takes the worst of several measured tables (a scan flop's check without ``when``, and the pulse-width groups without ``when`` of the clock gate, the scan flop and DFFASRHQNx1) takes the worst of their direct searches at the point; a refined table takes the points that the rule for refined grids under Asynchronous pins gives
     - 2 ps, worst point
   * - combinational delays at unseen points
     - ``intime7 unseen``
     - for ``cell_rise`` and ``cell_fall`` of each combinational arc (the latch's D to Q), a direct delay run from both starts, the larger taken, at (7.5 ps, 1.08 fF), (7.5 ps, 4.32 fF), (56 ps, 17.28 fF) and (226 ps, 34.56 fF) against bilinear interpolation, one run pair for both tables
     - 5% of the delay or 2 ps, whichever is larger, as signoff's arcs check
   * - asynchronous delays at unseen points
     - ``intime7 unseen``
     - for the ``cell_rise`` or ``cell_fall`` table of each preset and clear arc of DFFASRHQNx1, direct runs in every side state of the arc from both starts, the slowest taken, at the four delay points above
     - as above
   * - clock-gate delays at unseen points
     - ``intime7 unseen``
     - for ``cell_rise`` and ``cell_fall`` of ICGx2's plain CLK-to-GCLK arc and the ``cell_fall`` of its arc with ``when`` !ENA & !SE, direct runs in all four side states from both starts, the slowest of the arc's side states taken, at the four delay points above, one set of runs for the three tables
     - as above
   * - stored unseen points
     - ``intime7 unseen --report``
     - every committed constraint, pulse-width and combinational delay table must have its rows in ``reports/unseen_points.csv`` (``index_1`` and ``index_2`` hold the table's own index values, transitions in ps and loads in fF), and each stored direct value is compared with the committed table interpolated at that point
     - as above, every row
   * - second simulation of hold
     - ``tests/test_hold_sweep.py``
     - the hold of D rising of DFFHQNx1 at tt, 5 ps on both pins and 0.72 fF, from a deck template and driver of its own (``tests/cases/hold_sweep.sp``) that share no code with ``intime7/measure`` or ``intime7/simulation.py``; the offset is swept in 0.25 ps steps from -8 to +6 ps from two starts of its own, the storage loop held through the operating point by four nodes named from the netlist, and every node carried out of one unbroken history of 64 cycles at 310 ps with D then moved and held 300 ps; each start's lowest offset that captures and meets the 10% pushout bound against its own far run is found, and the larger is compared with the committed table at (5, 5); the comparison is ``intime7/validate/hold_sweep.py``
     - 0.5 ps
   * - second simulation of pulse width
     - ``tests/test_pulse_sweep.py``
     - the high and the low pulse of CLK with D at 1 of DFFHQNx1 at tt, 5 ps transition and 0.72 fF, from a deck template and driver of its own (``tests/cases/pulse_sweep.sp``) that share no code with ``intime7/measure``; the width is swept in 0.25 ps steps across the boundary with the storage loop held through the operating point by the same four hand-named nodes, taken from conditioning runs that leave CLK low or high, and the lowest width that captures and meets the 10% pushout bound against its own reference run (a 300 ps pulse) is compared with the committed table at 5 ps
     - 0.5 ps
   * - second simulation of latch setup
     - ``tests/test_latch_sweep.py``
     - the setup of D rising of DHLx1 against CLK falling at tt, 20 ps on both pins and 0.72 fF, from a deck template and driver of its own (``tests/cases/latch_setup_sweep.sp``) that share no code with ``intime7/measure``; each run starts from ngspice's own operating point with CLK high and D low, D rises at 400 ps and CLK falls at the offset after it, swept in 0.25 ps steps from -4 to +2 ps, and the lowest offset that captures and whose D-to-Q delay meets the 10% pushout bound against its own run with D 1000 ps ahead is compared with the committed table at (20, 20). Started from ``uic`` instead, the deck's reference read 0.5 ps fast, because a floating node of the latch had not settled by 400 ps.
     - 0.5 ps
   * - second simulation of recovery
     - ``tests/test_recovery_sweep.py``
     - the recovery of RESETN against CLK rising of DFFASRHQNx1 at tt, 20 ps on both pins, D and SETN high and 0.72 fF, from a deck template and driver of its own (``tests/cases/recovery_sweep.sp``) that share no code with ``intime7/measure``; from each of three starts of its own (the storage loops held through the operating point, every node carried out of 64 cycles at 310 ps storing 0 before D rises and RESETN is asserted, and every node carried out of 64 cycles with RESETN held low and D high) the offset is bisected on a 0.1 ps grid from a 0.8 ps bracket, widened up to three times when it misses, to the lowest pass, each start is judged against a lone clock edge from its own state with RESETN asserted, released and held, and the largest limit is compared with the committed table at (20, 20) and with the table interpolated at (250, 100) ps
     - 0.5 ps
   * - second simulation of the clock gate's setup
     - ``tests/test_gate_setup_sweep.py``
     - the setup of ENA rising against CLK rising of ICGx2 at tt, 20 ps on both pins, SE low and 1.44 fF, from a deck template and driver of its own (``tests/cases/gate_setup_sweep.sp``) that share no code with ``intime7/measure`` or ``intime7/simulation.py``; from ngspice's operating point and from the node voltages after 64 cycles at 310 ps of its own, the offset is bisected to 0.1 ps for the lowest offset whose GCLK pulse is full and whose CLK-to-GCLK delay meets the 10% pushout bound against a lone CLK edge with ENA high, and the larger limit is compared with the committed table at (20, 20)
     - 0.5 ps
   * - second simulation of the clock gate's pulse width
     - ``tests/test_gate_pulse_sweep.py``
     - the high pulse of CLK of ICGx2 with ENA high and SE low at tt, 5 ps transition and 1.44 fF on GCLK, from a deck template and driver of its own (``tests/cases/gate_pulse_sweep.sp``) that share no code with ``intime7/measure`` or ``intime7/simulation.py``; from ngspice's operating point and from the node voltages after 64 cycles at 310 ps of its own, the width is bisected to 0.1 ps for the narrowest pulse whose GCLK pulse reaches 90% of the supply, falls back within 10% and whose CLK-to-GCLK delay meets the 10% pushout bound against a lone CLK edge with ENA high, and the larger limit is compared with the committed table at 5 ps; a pulse 0.3 ps narrower must leave a runt between the bands
     - 0.5 ps
   * - second simulation of the scan flop's setup and hold
     - ``tests/test_scan_setup_sweep.py``
     - the setup of SE rising against CLK rising of SDFHx2 at tt, 20 ps on both pins, D low and SI high, 1.44 fF on QN, from a deck template and driver of its own (``tests/cases/scan_setup_sweep.sp``) that share no code with ``intime7/measure`` or ``intime7/simulation.py``; from ngspice's operating point with the slave loop held at the stored 0 by two nodes named from the netlist, and from the node voltages after 64 clock cycles of its own, the offset is bisected to 0.1 ps for the lowest offset whose QN falls to within 10% of its rail and whose CLK-to-QN delay meets the 10% pushout bound against a lone CLK edge with SE high, and the larger limit is compared with the committed table at (20, 20); a probe 0.3 ps under the limit must fail. The same deck and driver time the setup and the hold of SE rising with D high and SI low, where SE's rise stores 0 and QN rises, and the setup there a second time from a history that holds SE low through all 64 cycles. Against the committed tt library the three points read 16.200, 28.512 and -8.700 ps (tables 16.145, 28.457 and -8.633 ps), and the inverting setup after 63 cycles with SE high and one with SE low reads 27.075 ps, a listed miss (``miss:review:scan_inverting_setup_history``)
     - 0.5 ps
   * - second simulation of SETN's release
     - ``tests/test_release_arc.py``
     - signoff's arcs check finds no input sequence that shows the preset arc of SETN rising while RESETN is low, and does not simulate it; a deck of its own (``tests/cases/release_arc.sp``) starts from ngspice's operating point with both pins low, raises SETN in 20 ps with 2.88 fF on QN at tt for each level of CLK and D, and the slowest delay is compared with the committed ``cell_rise`` at (20 ps, 2.88 fF)
     - 5% of the delay or 2 ps
   * - pushout reference
     - ``intime7 check-pushout``
     - the product search from both starts at one DFFHQNx1 setup point at tt (20 ps on both pins) against a sweep of 0.1 ps steps over 1 ps either side of the committed value for each start, each judged with a reference delay from a run from its own start that the check makes itself, apart from the search's code
     - each start's search within 0.12 ps of its sweep's lowest passing offset (or below the sweep where every swept offset passes), and the committed value within 0.12 ps of the larger limit
   * - history study
     - ``intime7 history``
     - at (56, 113) ps of every constraint table and 226 ps of every pulse table, the search repeated from 16 histories (idle times of 0.3, 1, 10 and 100 ns and 1, 10 and 100 us after one cycle, and 1, 8, 64, 256 and 1024 running cycles with the data held or toggling) besides the settled start, each seeded from the settled result; results in ``history.rst``
     - the worst of the table's starts within 0.1 ps of the worst history, with 1 to 1024 cycles with the pin held asserted for a table that starts with one asserted; a table that misses stands on ``signoff/pending``

Sign-off
--------

``signoff/fresh.toml`` includes the locked specification ``signoff/fresh.limits.toml``, adds the committed libraries of each corner, holds the committed DFFHQNx1 library at tt to the one that CI rebuilds (``[[rebuilt]]``), and plants the pushout-reference fault (``tests/faults/pushout_reference.patch``), which ``intime7 check-pushout`` must catch. ``signoff/pending`` lists every part that is not built or not met yet. ``intime7 pending`` prints it and fails when a measured miss of an accuracy check stands on it.

Rules for parts not built yet
-----------------------------

These rules come from the review cases in ``design_review.rst`` and bind the parts when they are built. Each part stands on ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1

   * - Part
     - Rule
   * - Verilog model
     - ``$setuphold`` and ``$recrem`` carry delayed reference and data signals, and the behaviour is driven by the delayed signals, so negative limits capture the right data. The Icarus playback applies the same delays in its testbench and includes probes beyond each negative limit.
   * - Table refinement
     - A constraint table whose unseen point misses gains an index value in that interval, the new row or column is measured and the check is run again. The added runs count in the budget.
   * - SDF
     - An entry without COND is matched by OpenSTA to every arc, the conditional ones included, so a SETUPHOLD without COND comes before the conditional entries of its pin or is left out, and the ``read_sdf`` proof compares every conditional arc, with a case in the other order that must fail.
   * - Conditions of the Verilog model and SDF
     - A side state's condition is declared as a named net in the Verilog model, and that name is used in ``&&&``, ``sdf_cond`` and the SDF COND, because a timing-check condition in SDF takes one signal, its inversion or a comparison with a constant, not ``D & ~SI``.

Cost
----

``make bench`` prints, for the DFFHQNx1 sample at tt, the ngspice runs per setup and hold value under each criterion for each start and for both together (pulse widths are not counted), the CPU time of whole setup searches from both starts at 5, 40 and 320 ps (reference probes included), the peak memory of one ngspice run and the stage times of the last ``.ci/run`` in the tree. The figures of a recorded run are in ``reports/bench.rst``.
