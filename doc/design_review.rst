Design review
=============

Before any design work, reviewers who were given only the requirements and the architecture worked concrete cases through it. Each finding below was shown with a failing case, and the architecture was fixed. A second set of cases came from a later reading of the architecture and the specification, with no simulation, and a third review worked cases through the changes made while the first cell was built. The table keeps every finding with the test or run that covers it. Where the part is not built yet, the row says so and the part stands on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - DHLx1 setup at tt with 5 ps slews was timed from the closing clock edge, at which Q does not switch, so the reference delay moved by the whole offset at each doubling and never settled.
     - high
     - Each constraint table names its timing edge, expected output and reference offset. The latch setup is timed from the D edge with the reference inside the open phase, and its hold is a no-change search.
     - Not built yet. DHLx1 stands on the pending list at every corner.
   * - 2
     - ICGx2 setup of ENA falling leaves GCLK low, so the reference had no edge to time, and the hold of ENA falling expected a pulse but was judged as no change.
     - high
     - Expected outputs follow what GCLK does: a full pulse for setup of a rising enable and hold of a falling one, no change for the other two.
     - Not built yet (``unbuilt:arcs:clock_gate``).
   * - 3
     - The CI budget counted half the probes and a deck far cheaper than a real probe, and came to 67 to 77 minutes on 2 cores.
     - high
     - The maximum step follows the slowest ramp of the run, conditioning uses 5 ps edges, the pushout bracket comes from the capture probes or the neighbour and never from the far offset.
     - ``doc/time_step.rst`` (step rule), ``make bench`` and its report in ``reports/``, and the CI log, which prints each stage's time and run count.
   * - 4
     - A 0.1 ps sweep of the pushout fault from the capture result to the far offset is about 900 runs, and a sweep that used the search's own reference routine would move with the patch.
     - high
     - 21 runs over 1 ps either side of the committed result, judged against a reference from a separate far-offset run and separate code.
     - ``intime7 check-pushout`` and the ``pushout_reference`` fault of ``signoff/fresh.toml``.
   * - 5
     - The release library did not fit the stated CPU time: SDFHx2 alone took 29 minutes on 8 cores at the architecture's rates.
     - high
     - Re-estimated at 16 CPU hours and built one cell at a time.
     - Not built yet (``unbuilt:release:full_library``). The measured rates are in ``reports/``.
   * - 6
     - Three unseen points for every constraint table of the whole library are 396 direct searches, over an hour of CPU in CI.
     - high
     - A release run writes every table's unseen points to ``reports/unseen_points.csv``. CI re-runs the sample's points and recomputes every stored row against the committed tables.
     - ``intime7 unseen`` in CI, and ``tests/test_unseen.py`` with a report that holds a 2.1 ps entry.
   * - 7
     - Icarus Verilog runs no timing checks, and the playback mixed the capture and pushout criteria.
     - high
     - Probes are classed by the SDF limits and compared with ngspice under the criterion that the tables carry.
     - Not built yet (``unbuilt:check:verilog_playback``).
   * - 8
     - ``write_path_spice`` read capacitor values as missing subcircuits in the kit's nested netlist and wrote an empty deck.
     - high
     - ``kit.flatten`` writes each cell with its ``PM_`` subcircuits inlined for ``write_path_spice``.
     - ``tests/test_kit.py`` compares element counts, net capacitance and a clock-to-output delay of the two copies. The timed-path check is not built yet (``unbuilt:check:timed_paths``).
   * - 9
     - The published NBTI coefficient is negative, so the aged PMOS shift reached DELVTRAND with the wrong sign and sped the cell up.
     - high
     - Every shift is the positive increase of the threshold magnitude.
     - Not built yet (``unbuilt:aging:duty_cycle_shift``, ``unbuilt:aging:idvg``, ``unbuilt:fault:stress_on_nmos``).
   * - 10
     - ``report_annotated_check`` prints counts and arc names only, and ``read_sdf`` replaces OpenSTA's own values.
     - medium
     - OpenSTA's own values are taken with ``write_sdf`` before ``read_sdf``, annotated values with ``report_checks`` after it.
     - Not built yet (``unbuilt:check:read_sdf``).
   * - 11
     - The sequential headers carry no ``max_capacitance``, and the x2 and x4 cells use wider load indices.
     - medium
     - The load index and ``max_capacitance`` are read from each cell's own tables in the kit file.
     - ``tests/test_conventions.py`` checks the three load ranges at every corner.

Second reading of the architecture
----------------------------------

These cases came from a reading of the architecture and the specification, with no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 320 ps slews on D and CLK and a 50 ps D-to-Q delay, the DHLx1 setup reference puts D's 50% point 100 ps before CLK's, when CLK has already fallen to 75% of VDD, so the reference delay is pushed out and the setup table is optimistic. The row has no settling test.
     - high
     - The whole D ramp lies in the fully open phase, and the high time is doubled until the reference delay settles to 0.05 ps.
     - Not built yet. The rule is in ``manual.rst`` and the case is ``miss:review:latch_setup_reference``.
   * - 2
     - A stored unseen-point row of 0.8 ps still passes CI after the latch search is changed and its table moves by 6 ps, because nothing ties the row to the table values it judged.
     - high
     - The report stores the slews and the direct value of each point, and CI interpolates the committed table at those slews and recomputes the error.
     - ``intime7 unseen --report`` in CI, and ``tests/test_unseen.py`` (a table moved away from its stored direct value fails).
   * - 3
     - With setup 12 ps and hold -6 ps, D changing 3 ps before CLK lies outside the window and the transistor flop keeps the old D, but a model that samples D at the clock edge takes the new one.
     - high
     - ``$setuphold`` and ``$recrem`` get delayed signals that drive the behaviour, and the playback includes probes beyond negative limits.
     - Not built yet. The rule is in ``manual.rst`` and the case is ``miss:review:verilog_negative_limits``.
   * - 4
     - The last transition interval is 160 to 320 ps, so a change of 0.1 ps/ps in the slope of setup against transition uses up the 2 ps bound, and the architecture's only answer to a miss was to leave the cell out.
     - medium
     - Each table carries its own index values, and a missed interval gains an index value.
     - Tables carry their own indices in the writer and reader (``tests/test_liberty.py``). The refinement is not built yet (``miss:review:grid_refinement``). On the DFFHQNx1 library at tt the worst unseen error is 0.87 ps, at (226, 260) ps of the hold of D falling, so no table needs a point yet.

Review of the changes made for the first cell
---------------------------------------------

Building DFFHQNx1 at tt changed the architecture in five places: the maximum step is also capped by a quarter of the fastest ramp of the run, the pushout search steps beyond 8 ps, the clock stays inactive for 100 ps between the two edges of a delay deck, constraint probes load the output with the first load index, and the simulator options are fixed. One reviewer, given the requirements, the architecture and these changes, worked cases through them with short ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss the fixed windows of the delay deck were too short: at 5 ps and 0.72 fF the second edge's delay and transition were missing, and at 46.08 fF both transitions were.
     - high
     - Windows grow with load and ramp, an edge starts only once the output is within 1% of its rail, and a point whose output has not settled is run again with doubled windows, at most twice.
     - ``tests/test_delay_windows.py``. The four table corners at tt, ff and ss all completed with these rules.
   * - 2
     - At ss the far-offset reference of setup of D rising at 5/5 ps moves by 0.06 to 0.10 ps at every doubling up to 1760 ps, so every such point stops with an error. The delay depends on how long D was held before the clock, and the same drift is 0.08 ps at tt.
     - high
     - The settled start (row 2 of the review of the settled start below).
     - ``tests/test_settled_state.py`` and the ss case of ``tests/test_delay_windows.py``.
   * - 3
     - The sample took 3,139 constraint runs (median 16 and worst 25 a point), and a whole search costs 0.95 s a run because the far-offset reference probes are long decks, against the 0.6 s that the bench took from short probes. With an aged sample at the same rate CI would take about 64 minutes on 2 cores.
     - high
     - ``make bench`` now times whole searches, reference probes included, and CI prints the CPU time of the sample. Sharing the reference down a column is not done, because the reference moves with the data's hold time (finding 2).
     - ``reports/bench.rst``, and ``miss:budget:runs_per_constraint``. The aged sample is not built yet.
   * - 4
     - At tt, 5 ps and 46.08 fF, QN was 0.686 V (2% short of the rail) before the first edge, and ``cell_fall`` read 210.87 ps against 215.77 ps with doubled waits.
     - medium
     - The settling rule of finding 1.
     - ``tests/test_delay_windows.py`` (doubling the windows moves no delay by 0.05 ps at tt, 5 ps, 46.08 fF).
   * - 5
     - At ff, halving the 1 ps step moves ``rise_transition`` at 5 ps and 0.72 fF by 0.054 ps, over the 0.05 ps rule, and the step study runs at tt only.
     - low
     - A 0.75 ps floor (row 4 of the review of the settled start below).
     - ``intime7 step-study`` at tt, ff and ss, in ``time_step.rst``.

Review of the settled start
---------------------------

The hold decks and the ss corner changed the architecture in four places. Every measured run starts from a DC operating point with the storage nodes held by ``.ic`` from a cached state run, setup references come from that state with the data already at the captured value, hold probes start with the data at the captured value so that the setup side is infinitely far, and the step floor is 0.75 ps with a 1.5625 ps ceiling. Rows 1 to 5 are the cases that led to the change. Rows 6 to 9 come from one reviewer, given the requirements, the architecture and the changed manual, who worked cases through the new hold deck and the ss fix with short ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - DFFHQNx1 at tt, hold of D rising at 5/5 ps. The hold deck set D to the captured value 13 ps before the clock, inside the setup side's own pushout zone. The capture boundary moved from +4 ps to -4 ps as that time grew to 60 ps, and the tables read 4.05 ps at (5, 5) and 4.85 ps at (10, 5) while the rest of the table fell with D's transition. The unseen-point check shared the deck and agreed.
     - high
     - A hold probe starts from the settled state with D already at the captured value and moves it once, at the offset. The table now reads -4.561, -5.795 and -7.920 ps at (5, 5), (10, 5) and (20, 5).
     - ``tests/test_hold_sweep.py``, a deck and driver written apart from ``intime7/measure``, which holds the storage loop by hand-named nodes and sweeps the offset in 0.25 ps steps. It passed from -4.50 ps against the settled table's -4.561 ps, and now sweeps both starts.
   * - 2
     - At ss the setup reference of D rising at 5/5 ps moved 0.065 to 0.104 ps at each doubling up to 1.76 ns, so every such point stopped with an error, and ``cell_fall`` at 5 ps and 0.72 fF moved 0.067 ps when the delay windows doubled. The node N_M16_d of the master keeper is lifted to 0.728 V by a data edge (VDD 0.63 V) and leaks to 0.600 V over about 50 ns. At tt the same drift is 0.03 to 0.04 ps a doubling, under the rule, and 0.43 ps in all.
     - high
     - Every measured run starts from the settled state, and a setup reference has no data edge. The settled reference at ss is 74.102 ps against 74.105 ps from a run with D moved 113 ns ahead.
     - ``tests/test_settled_state.py`` (the settled reference against a run with D moved 28 ns ahead at ss, within 0.05 ps) and the ss case of ``tests/test_delay_windows.py``, which no longer fails.
   * - 3
     - With ``.nodeset`` in place of ``.ic``, dynamic gmin stepping at ff lost the state of the settled setup reference of D falling, and QN started at 0.770 V where 0 V was stored.
     - high
     - The state is written as ``.ic`` without ``uic``, so the nodes are held through the operating point and released at time zero.
     - ``tests/test_settled_state.py`` runs every state at ff and a swapped state that must fail.
   * - 4
     - At ff, halving the 1 ps step moved ``rise_transition`` at 5 ps and 0.72 fF by 0.055 ps, over the 0.05 ps rule, and the study ran at tt only.
     - low
     - The floor is 0.75 ps. Without the conditioning edges the ceiling would have risen to 5 ps, which the first study showed to fail at 320 ps, so the ceiling is 1.5625 ps, the step that those edges set.
     - ``intime7 step-study --corner CORNER`` at tt, ff and ss, in ``time_step.rst``.
   * - 5
     - The second simulation as first specified sets D 200 ps ahead of the clock. There the hold of D rising at 5/5 ps passes from -4.00 ps, 0.56 ps above the settled table, because the same leakage drift moves the hold boundary with the setup side (capture from -4.50 ps at 200 ps, -4.75 ps at 1.6 ns and -5.00 ps from the operating point).
     - medium
     - None. The table's setup side is the settled limit, and the case stays in as written.
     - The 200 ps case of ``tests/test_hold_sweep.py``. With the two starts of the review of the two starts below, the table at (5, 5) reads -4.045 ps from the active start, and the 200 ps case passes.
   * - 6
     - Found by signoff's fault check and by the reviewer. The pushout-reference check took its own reference from a run with D 1000 ps ahead of the clock, 52.650 ps against the search's settled 52.285 ps for the setup of D rising at 20/20 ps at tt. Near the pushout bound of a setup table the delay moves only about 0.2 ps per ps of offset, so the sweep passed from 10.224 ps against the search's 10.400 ps and the clean copy failed the 0.12 ps tolerance.
     - high
     - The check makes its own settled reference run with the product deck, apart from the search code that the planted fault changes. Clean, the sweep passes from 10.424 ps against the search's 10.400 ps, and with the fault the search gives 7.986 ps and the check fails.
     - The ``pushout_reference`` entry of ``signoff/fresh.toml``, which runs the check clean and patched.
   * - 7
     - Reviewer. The hold tables take the setup side at the settled limit, but in a design D reaches the captured value at most one clock period ahead. Hold of D falling at 5/5 ps at tt is 7.539 ps settled, 8.418 ps with D set 1 ns ahead and 8.564 ps with the clock running at 1 ns and 450 ps of setup side, and 12.227, 12.910 and 13.203 ps at ss. Hold of D rising at 5/5 ps is -5.156 ps against -4.766 ps at tt. At 40/40 ps at tt the hold of D falling is 10.781 ps against 11.709 ps. The tables are 0.4 to 1.0 ps below a finite setup side, on the optimistic side for hold.
     - high
     - None in this change. The far, settled setup side is the definition that the hold rule asks for, and no finite setup side settles under its doubling rule, because the boundary follows the same logarithmic leakage drift. A stated finite setup side, such as one clock period, would also make each hold probe about three times as long. The choice is left open with its figures.
     - The active start of the review of the two starts below, whose data moves 300 ps ahead of the probe. Its capture results of the hold of D falling are 8.602 ps at 5/5 ps and 11.852 ps at 40/40 ps at tt, and 13.318 ps at 5/5 ps at ss, above each figure of this row, and the hold of D rising at 5/5 ps at tt reads -4.670 ps. The 200 ps case of ``tests/test_hold_sweep.py`` passes.
   * - 8
     - Reviewer. From 62.5 ps input slews up the step sat at the 1.5625 ps ceiling while the output edge at 0.72 fF lasts only 13 to 20 ps. Halving it moved ``fall_transition`` at 80 ps and 0.72 fF by 0.138 ps at ff and ``rise_transition`` at 320 ps and 0.72 fF by 0.130 ps, against the 0.05 ps bound. The study had no point that paired a slow input with a light load.
     - medium
     - A deck that measures an output transition steps at the 0.75 ps floor. The study now has the points (80, 0.72) and (320, 0.72) at every corner.
     - ``intime7 step-study`` at tt, ff and ss in ``time_step.rst``, and ``tests/test_simulation.py`` (a delay deck renders the floor step).
   * - 9
     - Reviewer. Every setup probe moves D inside its run, so at ss its delay stays 0.7% or more above the settled reference (74.665 ps with D 440 ps ahead against 74.115 ps). With ``--pushout 0.005`` the setup search at 5/5 ps stops with "no offset up to 75.3037 ps meets the pushout bound of 74.4851 ps", and 0.02 gives 31.241 ps against a capture result of 11.304 ps.
     - low
     - None. The default fraction of 0.10 is not affected, a fraction that cannot be met stops the search with that error, and the manual states the limit.
     - ``doc/manual.rst`` (constraint searches).

The reviewer worked these cases without finding a fault. At every corner and in all four states the held nodes lie within 0.2% of a rail (377 to 384 of 396 nodes), and the free ones are stack nodes between -0.152 V and 0.912 V. From the operating point no node moved more than 2 mV over 200 ns at ss or 1 us at tt. State runs took 0.28 to 0.67 s and measured decks converged in 0.15 to 0.53 s at every load and corner. Only an unloaded deck at ff in the state that stores 0 with D at 0 failed its operating point, and no measured deck is unloaded. At ss and 46.08 fF, doubling the delay window changed no value. The setup capture boundary with the clock running at 1 ns equals the settled one at tt (7.197 ps) and is 0.05 ps from it at ss. At ff with a 5 ps data edge and a 320 ps clock, halving the step moved the capture and pushout results by 0.061 and 0.055 ps, inside the 0.1 ps bound. The far probe that starts the first setup point lies 0.9% above the settled reference, inside the pushout bound. The hold reference always stops after one doubling, which costs one run a point and gives no wrong value.

Review of the falling edge and the pulse width
----------------------------------------------

DFFLQx4 and the clock's minimum pulse width changed the architecture in three places. The clock's idle level and measured edge come from the cell description, a pulse that opens the master needs a state with the clock held at its active level, and two ramps that overlap in a narrow pulse now make a clipped triangle. One reviewer, given the requirements, the architecture and the change, worked cases through the falling edge, the 184 fF windows and the pulse widths at 5 and 320 ps with short ngspice runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Found by the ss run and by the reviewer. DFFLQx4 at ss, 5 ps clock, 2.88 fF. A reference run sized its window from a guessed delay of 30 ps plus half the clock transition, so the output was observed 146 ps after the start of the edge while Q crossed 50% after 124 ps and was not yet within 10% of its rail. The setup of D rising and both pulse tables with D at 1 stopped with "reference probe at inf ps does not capture".
     - high
     - Until a reference delay is known, a probe that does not capture is run again with its window doubled, at most twice. The ss setup reference at 5/5 ps is 123.99 ps.
     - ``tests/test_falling_edge.py`` (the window doubling with a stub probe at and just past each doubling, and the ss reference in ngspice, which fails with the guessed window and passes after doubling), and the ss run of DFFLQx4.
   * - 2
     - Reviewer. At ss, 5 ps and 184.32 fF the delay window of DFFLQx4 ends at 1230 ps with Q at 98% of its rail. The 1% rule applies to the level before the edge, which the operating point sets, and not to the end of the window, so no doubling took place. Doubling the window changed no value (cell_rise 429.930 ps, rise_transition 685.956 ps).
     - low
     - None. The manual now states that the window doubles when an edge is missing from it, and that the 1% rule is on the level before the edge.
     - ``tests/test_delay_windows.py`` (DFFLQx4 at 5 ps and 184.32 fF at ss and at 320 ps and 184.32 fF at tt, each against a window four times as long, within 0.05 ps).
   * - 3
     - Reviewer. A pulse that ends with the capturing edge has its delay measured from that edge, and from a triangle at 320 ps it stays below the reference (DFFLQx4 high pulse with D at 0: 99.03 ps at an 86 ps width against 131.36 ps), so only capture limits those tables. The widths at 320 ps (84 to 126 ps at tt) are a quarter to two fifths of the kit's 321.045 ps, which is floored at the transition.
     - low
     - None. This follows the definition, and the manual states both points.
     - ``doc/manual.rst`` (minimum pulse width).

The reviewer worked these cases without finding a fault. The state, delay, setup, hold and pulse decks of DFFLQx4 drive the falling edge, a description that changes only ``clock_edge`` is refused, and one that is swapped throughout stops every measurement with an error. At 184.32 fF at tt and ss, halving the step moved no delay by more than 0.015 ps and doubling or quadrupling the window moved none. In all 16 pulse cases at tt (both cells, four tables, 5 and 320 ps) and five at ss, the cell fails 0.1 ps below the table value and works at it, works at 2 ps above and fails capture at 70%, every sampled width below fails and every one above passes up to 600 ps. Halving the step moved two widths by 0.051 ps and left the others unchanged. A run 3 ns longer changed no pass or fail at the boundary of DFFHQNx1's high pulse, and a 84.115 ps triangle at 320 ps peaks at 0.605 of VDD with its 50% crossings 84.116 ps apart. Decks started from ``uic`` with a real clock history agreed with the pulse widths within 0.1 ps in five cases, among them both states with the clock held at its active level, and within 0.1 to 0.3 ps for DFFHQNx1's high pulse at 5 ps (36.0 to 36.2 ps against 35.887 ps), which fits the settled start. The kit's pulse tables of the two cells differ, and at 5 ps ours lie within 3 ps of them at tt (DFFLQx4 20.449 and 48.938 ps with D at 1 against 21.97 and 46.65 ps).

Review of the latch
-------------------

DHLx1 is the first cell that is not a flop. Its description names an enable in place of a capturing edge, its setup and hold are timed against the edge that closes it, one of its delay arcs starts at D, and its hold times no output edge. One reviewer, given the requirements and a description of the change, worked cases through it with about 420 short ngspice runs of the kit latch, most of them at ss.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The description checked the open phase only on the first reference that had settled. At ss with 5 ps on both pins the D-to-Q delay is 33.26 ps at the far offsets of 110 and 220 ps, so a reference settled on the first doubling would have been refused at 110 ps, although Q had settled 44.6 ps after D. At 320/320 ps the ss delay is 84.1 ps, not the 50 ps of the planned test, and the check passes with 3.7 ps to spare.
     - medium
     - The far offset doubles until the delay has settled and the reference lies inside the open phase, within the same four doublings. Every searched reference is the last doubled one, so the ss 5/5 reference is taken at 220 ps.
     - ``tests/test_latch.py`` (the open-phase limit just either side for four slew pairs, doubling that continues past a settled delay, a reference that never reaches the open phase, and the 320/320 ps reference at tt in ngspice).
   * - 2
     - A rule that the output must be at the function's rail before every edge would refuse a transparent latch. At ss, 5/5 ps, the setup of D falling at a 40 ps offset has Q at 0.413 V when CLK starts to fall, while the function gives 0 V, and the capture boundary lies near 19 ps.
     - high
     - None in the code. The rail check of a latch probe is made once, 1 ps before the first edge of the probe, and never at the closing edge. The manual now says so. The ss setup of D falling at 5/5 ps reads 19.707 ps under capture.
     - ``tests/test_latch.py`` (the hold deck's measures start before its first edge), and the probes at the grid's corners before the runs.
   * - 3
     - D's capacitance was to be measured with the latch closed, as the flops' D is measured with the clock idle. At ss that gives 0.408 and 0.395 fF against 0.515 and 0.500 fF with the latch open, where the pass gate adds the inner node. The kit's value of 0.520 fF is the open one.
     - medium
     - D of a latch is measured in both phases and the larger value of each edge is written. CLK's capacitance does not depend on the phase.
     - ``tests/test_latch.py`` (the larger value in both orders, and an open latch that loads D more than 1.1 times a closed one at tt in ngspice).
   * - 4
     - A phase check with fixed levels passes a swapped description (``clock_edge`` fall with ``enable`` !CLK), which is consistent in itself and so is not refused when it is read.
     - medium
     - None in the code. The phase check builds its events from the description's idle and active levels and predicts Q from them, so the swapped description expects Q to hold when D first rises while the kit cell passes it.
     - ``tests/test_latch.py`` (the swapped description of ``tests/cases/DHLx1_enable_low.toml`` fails after the first phase in ngspice).
   * - 5
     - At ss and 320 ps the pulse width of CLK high with D at 1 is 119.5 ps. That pulse is a triangle that peaks at 65% of VDD, and the kit lists 321 ps. Over the table the difference from the kit is within 6% up to 40 ps and grows to -27%, -48% and -63% at 80, 160 and 320 ps.
     - low
     - None. The latch follows the rule of the flops' pulse widths, which sets no floor at the transition. Whether a floor is wanted is asked in the closing note of the issue.
     - ``doc/manual.rst`` (minimum pulse width).

The reviewer worked these cases without finding a fault. No late change of Q was missed in a hold window: Q left the band at most 43 ps after the later edge against windows of 166 and 420 ps, within 1e-4 ps of the boundary. The operating point with CLK high is unique, because the clocked feedback inverter is off, at tt and ss. With CLK low and all the rail nodes of a state run held, it converged. Timing at ff, the pulse width with D at 0, hold decks at very negative offsets and the checks were not worked.

Review of the two starts
------------------------

Every table value is now measured from two starts, settled and active, and the larger is written. The active start carries every node of the cell out of 64 running cycles of a 310 ps clock. One fresh reviewer, given the requirements, the rule and the changed code, worked cases through the history decks and ``start_state`` with short ngspice runs before the long runs. Its copy of the code was taken before the own checks were changed, so row 1 describes that copy. Rows 5 and 6 come from the second simulation of hold and from the first trial runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The checks that hold the tables to direct runs searched from the settled start only. DFFHQNx1 at ss, setup of D falling at (56, 113) ps: -19.856 ps settled and -15.982 ps active, so the unseen check would have read about 4.5 ps against the larger table. At tt the hold of D rising at (5, 5) ps is -4.561 ps settled and -4.045 ps active, 0.516 ps above the settled sweep of the second simulation.
     - high
     - The direct searches of ``intime7 unseen``, both sweeps of ``intime7 check-pushout`` and the second simulation of hold take both starts and compare the larger with the table.
     - ``tests/test_unseen.py`` and ``tests/test_pushout.py`` (the larger start in both orders), ``tests/test_hold_sweep.py`` (both starts from a deck and driver of its own), and the unseen rows of the rebuilt libraries.
   * - 2
     - After 64 cycles the state still depends on the voltages that ``uic`` starts from. DFFHQNx1 at tt, setup of D falling at (250, 100) ps: 11.918 ps from 0 V and 12.030 ps from VDD.
     - medium
     - None in the method. The count is stated and the test reports the difference.
     - ``tests/test_starts.py`` (a strict expected failure, 0.104 ps against 0.05 ps) and ``miss:history:uic_start_vdd``.
   * - 3
     - The active hold depends on how long ago D moved. DFFHQNx1 at tt, hold of D rising at (5, 5) ps: -3.945, -4.014 and -4.045 ps with D moved 100, 150 and 300 ps before the probe, and -4.561 ps after 100 ns idle. Eight cycles and 64 toggling cycles give -4.082 ps, so the clock's history adds little there.
     - medium
     - None. The data moves 300 ps before the probe, a stated condition. A data age within one period reads up to 0.10 ps larger.
     - ``miss:review:hold_data_age``.
   * - 4
     - Toggling data repeated a level where two chained segments met (1, 1, 0, 1 over the first cycles of a 64-cycle history).
     - low
     - Toggling histories run unbroken from ``uic``. Held data still chains its segments, which agreed with one unbroken 64-cycle run within 0.12 mV at tt and 0.48 mV at ss.
     - ``tests/test_starts.py`` (toggling data alternates and stores the value on the last cycle).
   * - 5
     - Found by the second simulation of hold. A stored history state was reused by name, so a changed period, step or model card would have carried an old state into a resumed build.
     - medium
     - Each state file keeps a hash of the deck that made it, and a state made by another deck stops the run.
     - ``tests/test_starts.py`` (a state of another deck is not reused).
   * - 6
     - Found in the first trials. A finish run with a 5 ps data edge stopped with "timestep too small" at a 10 ps maximum step, and a 64-cycle run with toggling data did the same.
     - high
     - History runs step at a quarter of their edges' ramp, 1.5625 ps, the cap that every measured deck has. A 3 ps step moved no node by more than 0.6 mV over 64 toggling cycles.
     - Every history run of the rebuilt libraries and of the history study.

The reviewer worked these cases without finding a fault. Nodes released from a carried state follow an unbroken continuation of the finish run within 1.7 uV after 50 ps at tt and ss. At ss for DFFLQx4 the data moves 20 ps after the capturing edge with the clock held at its active level, and the stored output was right for both values. The active reference delay of the setup of D falling at (250, 100) ps at tt is 71.318 ps, 0.04 ps from the value after 100 ns idle. At the setup of D rising at (20, 20) ps at tt, probes from both starts agree within 0.002 ps from 40 to 2560 ps, and only the reference differs (52.687 against 52.285 ps), so the settled value is the larger there. The search seeded at plus and minus 2 ps found active values up to 3.9 ps away by widening its bracket. Both starts were worked on DHLx1 at ss and ff, DFFLQx4 at ss and ff, both pulse kinds, and DFFHQNx1's delays at the four corners of the grid at tt, where the two starts differ by at most 0.43 ps in delay and 0.09 ps in transition. The 1024-cycle histories, idle times past 100 ns, the whole history study, rebuilt libraries and signoff were not run by the reviewer.

Review of the asynchronous pins
-------------------------------

DFFASRHQNx1 brought pins that act without the clock, recovery and removal against the clock, asserting pulses and asynchronous delay arcs with side states. One fresh reviewer, given the requirements, the issue, the written design of the change and a frozen copy of the changed code, worked cases with short ngspice runs at tt and ss before the long runs (13 searches and about 170 probes). Row 5 comes from the second simulation of recovery, whose own deck and sweep were written apart from ``intime7/measure``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The SETN asserting arc lacked the side state with RESETN low, where SETN falling moves QN from RESETN's value (high) to the value of both asserted (low). The table has no ``when``, so it claims that state too. In the runs it was faster than the slowest planned state (tt, 5 ps and 0.72 fF: 35.70 against 38.05 ps; ss, 320 ps: 120.68 against 126.93 ps).
     - medium
     - An asserting arc also takes every clock and data level with the other pin asserted, wherever both together store another value than the other pin alone. The SETN arc now has eight side states, the RESETN arcs four.
     - ``tests/test_asynchronous.py`` (the side states of each arc, the slowest of eight in both orders).
   * - 2
     - Only the slowest side state is written, with no ``when``, so the early arrival of a preset or clear arc is overstated, by up to 14.5 ps for SETN falling at tt and 320 ps (83.29 ps with CLK low against 97.82 ps with CLK high).
     - low
     - None yet. OpenSTA leaves preset and clear arcs disabled unless ``sta_preset_clear_arcs_enabled`` is set, and the architecture allows either form. Tables for each side state with ``when`` are left for a later issue.
     - Not covered.
   * - 3
     - The starts differ widely at slow asynchronous edges. RESETN at tt, 320 ps on RESETN and 5 ps on CLK: recovery capture -43.07 ps settled and -33.13 ps active, removal 56.15 ps settled and 39.03 ps active. A check that took one start could pass or fail on that alone, and the active search seeded at plus and minus 2 ps widened its bracket by 10 to 17 ps.
     - medium
     - The tables take the larger start, and so do the unseen points and the second simulation of recovery. The seed is kept, and its cost stands in the budget row.
     - ``tests/test_recovery_sweep.py`` (both starts, the larger in both orders) and the unseen rows of DFFASRHQNx1.
   * - 4
     - Between the recovery and removal limits lies a band in which QN runts. RESETN at tt, 320/5 ps settled: captures stop at a release 43.07 ps after the clock, no change needs 56.15 ps, and at 44 ps QN dips to 0.471 of VDD. Removal's no-change criterion is a bound on any excursion beyond 10% of the swing.
     - low
     - None in the method. The manual states the criterion. Both checks leave the band out, so STA stays on the safe side.
     - ``tests/test_asynchronous.py`` (recovery plus removal is not negative at any point of the written libraries).
   * - 5
     - Found by the second simulation. The settled recovery reference at tt, 20/20 ps, is 59.721 ps, while probes released long before the clock settle at 60.38 to 60.40 ps. The floating node N_M22_s sits at 0.684 V at the operating point, and the rising RESETN edge of a probe couples it up to 0.791 V. The active reference, after the release in its finish run, is 60.582 ps against 60.39 to 60.41 ps.
     - low
     - None. The reference is the lone clock edge of the architecture, and the larger start is written. With the probes' own far delay as reference, the active limit would move from -21.9 to -21.8 ps.
     - ``tests/test_asynchronous.py`` (the ss case in which doubling never settles) and ``tests/test_recovery_sweep.py``.

The reviewer found these sound. The decks of DFFHQNx1, DFFLQx4 and DHLx1 were rendered for 12 deck kinds at tt and ss from the committed code and the new code, and all 144 hashes were equal. Every search bracketed without a monotonicity error. At 5/320 and 5/5 ps the recovery capture and removal limits of RESETN meet within 0.2 ps (-71.68 against 71.88 ps). Just past the capture limit QN crosses once, and just short of it QN runts to 0.256 of VDD and the probe fails. At a 320 ps clock, runs extended to 6 ns showed no capture later than the judged stop of a removal probe. No asserting pulse forced QN and then let it return (CLK high, D high, 5 ps: 22.18 ps leaves QN unmoved, 22.30 ps moves it and it holds). Asserting the pins in either order gave the same settled delays of SETN's release. On a library of made-up numbers, OpenSTA reads SETN to QN falling, SETN to QN rising with condition ``!RESETN``, RESETN to QN rising, and recovery and removal against CLK rising with ``D*SETN`` and ``!D*RESETN``. The reviewer ran nothing at ff and no SETN recovery or removal. OpenSTA checks the minimum pulse width of the clock pin only, so the asynchronous pulse tables are held by the unseen points alone.

Review of the clock gate
------------------------

ICGx2 brought the first output that is a gated clock, enable checks whose expected output is a full GCLK pulse or no change, views of the cell through each enable, and delay side states. One fresh reviewer, given the requirements, the issue, the written design of the change and a frozen copy of the changed code, worked cases with its own ngspice decks and with the frozen code at tt and ss before the long runs, with a ``--size 1`` run at tt and OpenSTA reading the written library. Row 11 comes from signoff's arcs check, run on a ``--size 1`` library of the same code before the review reported. Nothing was run at ff, and no SE table at slow points.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The low pulse of CLK started with the latch already at ENA's level, so it only timed GCLK's dip and never asked the latch to take a new enable. At tt, 5 ps and 1.44 fF, ENA risen while CLK was high, a low pulse loses the next GCLK pulse at every width up to 21.5 ps; the drafted table gave 13.95 ps.
     - high
     - Fixed before the long runs, as row 11 found it too. A low pulse starts with CLK high, the latch at 0 and the enable risen after the clock, and passes when GCLK rises with CLK's closing edge and stays at the rail; its delay from that edge is held to the pushout bound. At tt, 5 ps: capture 21.62 ps, pushout 29.26 ps (settled 28.78).
     - ``tests/test_gate.py`` (the low pulse's judge just either side of the band); signoff's arcs check of the committed libraries.
   * - 2
     - The drafted description left out the low pulse with both enables low, on the grounds that a disabled gate moves no output. After both enables fell while CLK was high, the latch still holds 1, and a CLK low pulse of 14 to 18 ps lets a full GCLK pulse through on the next high phase; staying within 10% of the low rail needs 22.6 ps at tt (32.8 ps at ss).
     - medium
     - A ``min_pulse_width`` ``fall_constraint`` with ``when`` !ENA & !SE, judged as no change from the start of CLK's closing edge over the next high phase (22.68 ps at tt, 5 ps, in the ``--size 1`` run). The pulses of the SE-enabled gate (``when`` SE & !ENA) were added too.
     - ``tests/test_gate.py`` (the tables and their ``when``); the unseen point of ``CLK_pulse_low_ENA0``.
   * - 3
     - The second simulation has little margin against 0.5 ps if it reproduces one start, since the table keeps the larger: ENA setup rising at tt, 20/20 ps, gave 44.653 ps settled and 45.103 ps active.
     - medium
     - The second simulation runs both starts, its active start after 64 cycles of its own, and compares the larger with the table.
     - ``tests/test_gate_setup_sweep.py``.
   * - 4
     - The no-change window ended with CLK's fall, about 86 ps after the edge at tt, 5/5 ps, so a latch that resolves late could pulse after it unseen: a setup probe of ENA falling at 32.97 ps gave a full pulse 86.7 ps after the clock with a 300 ps high phase.
     - low
     - CLK stays high at least 155 ps, half the histories' period, after its rising ramp in every enable probe. The ENA setup of a falling enable at tt, 5/5 ps, moved from 33.16 to 33.22 ps.
     - ``tests/test_gate.py`` (the clock's high time at 5/5 and 320/320 ps).
   * - 5
     - The history CPU figure counted the states folder only, not the views' folders under it (32 s of 10 runs printed against 73.2 s of 24 runs).
     - low
     - ``history.state_cost`` reads every subfolder.
     - ``tests/test_gate.py`` (a view's folder is counted).
   * - 6
     - The function check's moves never drove ENA rising while CLK was high with the latch at 0, nor opened the latch on both enables high from 0.
     - low
     - Four moves added (22 in all). Flipping any statetable row now changes the expected outputs.
     - ``tests/test_gate.py`` (every row shows in the moves; a wrong expectation stops the check).
   * - 7
     - The description reader accepted a second statetable row that overlaps another with a different next state, a ``when`` that names CLK, and a ``combinational`` arc with a ``when``; the last two failed only when the library was written.
     - low
     - Overlapping rows with different next states are refused; the plain arc has no ``when`` and the fall-only arc has ``when`` !ENA & !SE, both checked when the description is read.
     - ``tests/test_gate.py`` (garbled descriptions refused).
   * - 8
     - CLK's capacitance is measured with both enables low, the smallest state: 1.63 fF against 2.11 fF with ENA high and GCLK switching into 0.72 fF (the kit writes 2.19 fF).
     - medium
     - None. The issue asks for a state in which the pin moves no output, and with the gate enabled CLK moves GCLK. The manual states the state.
     - signoff's capacitance check (within a factor of 1.35 of its own simulation).
   * - 9
     - The runt case named by the written design tested the pulse-width judge, not the enable checks' judge.
     - low
     - A second runt case: ENA rising 30.15 ps before CLK at tt, 5/5 ps, gives a GCLK peak between 10% and 90% of the rail, and the full-pulse judge fails it.
     - ``tests/test_gate.py`` (both runt cases).
   * - 10
     - The pulse widths are judged at the first load index only: a 14.25 ps high pulse at tt gives a GCLK peak of 0.19 VDD at 11.52 fF and 0.03 VDD at 92.16 fF.
     - low
     - None; the pulse tables have one axis, the clock's transition, as for the flops. The manual states the load.
     - Not covered.
   * - 11
     - Found by signoff's arcs check on the ``--size 1`` library: the drafted low-pulse table (13.95 ps at tt, 5 ps) failed, since signoff's cell still failed at 15.95 ps from ENA=1, SE=0, CLK=1 and GCLK=0, the state of row 1.
     - high
     - As row 1. The rerun passed (29.26 ps, works at 31.26 ps, disturbed at 20.48 ps).
     - signoff's arcs check.

The reviewer found these sound. All four ENA tables searched monotonically at tt 5/5 and 320/320 and ss 320/320 from the settled start (setup of a rising ENA 38.36, 131.74 and 168.75 ps), and its own deck gave 38.361 against the project's 38.364 ps at tt, 5/5. With the latch at 0 and ENA high, CLK's fall moves GCLK by at most 5.5 mV at tt, ff and ss, so the no-change window may run across it. Near both full-pulse limits GCLK never drops below 90% of the rail once it has reached it. All four delay side states ran from both starts at ss, 320 ps and 92.16 fF with no window retry, and its own runs at tt, 5 ps and 1.44 fF agreed with the project's within 0.005 ps. The views drive the levels that they name, each has its own runner, history folder and window key, and the deck fingerprints stop any mixing of states. The statetable and ``state_function`` match the kit's, and OpenSTA read the written library with no warning.

Review of the scan flop
-----------------------

SDFHx2 brought side states: each check is measured in views of the cell with every input but the clock and the timed pin held, one of them inverting, a group without ``when`` holding the worse side state, and pulse widths and delays taken over the states that store each value. One fresh reviewer, given the requirements and the written plan only, worked cases through it with its own ngspice decks at tt (20/20 ps, 5.76 fF, its own capture and pushout rules) and with OpenSTA 3.1.0 on a scalar Liberty file of its own, before any long run. Nothing was run at ff or ss.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - OpenSTA matches an SDF entry without COND to every arc, the conditional ones included: a SETUPHOLD without COND written after the conditional entries of SE overwrote them after ``read_sdf`` (111 read 222), with no warning.
     - high
     - None yet; SDF is not written. When it is, the entry without COND comes first or is left out, and the ``read_sdf`` proof compares every conditional arc, with a case in the reversed order that must fail.
     - Not built yet (``unbuilt:views:sdf``, ``unbuilt:check:read_sdf``).
   * - 2
     - With two ``min_pulse_width`` groups of CLK whose ``when`` differ, OpenSTA takes the group read last: a high width of 40 ps for one value and 25 ps for the other required 25 ps in that order and 40 ps in the other.
     - high
     - The scan flop's CLK also carries a ``min_pulse_width`` group without ``when``, written last, holding the wider of the two values at each point; an edge left out in either value is left out there too. DFFASRHQNx1 writes such a group for each of its pins since the third start was added. DFFHQNx1, DFFLQx4 and DHLx1 write only their two ``when`` groups, as the kit does, and stand on the list.
     - ``tests/test_scan.py`` (the group without ``when`` is last and holds the wider value, in either order); ``miss:review:pulse_width_last_group`` for DFFHQNx1, DFFLQx4 and DHLx1.
   * - 3
     - The description judged each side state alone, never the list: an SE entry listing only D low and SI high was read, and its group without ``when`` would then hold 5.70 ps for the setup of SE falling where D high and SI low needs 34.69 ps.
     - high
     - Each pin's list must equal the side states in which ``next_state`` lets the pin select a change, and the clock sides must capture every level of the inputs exactly once; a list with a state missing, extra, repeated or at a level other than 0 or 1 is refused when it is read.
     - ``tests/test_scan.py`` (a state left out of each pin's list, clock sides short or extra, repeated states, levels out of range).
   * - 4
     - The second simulation's point, SE rising with D low and SI high, is the side state that the inversion rule leaves alone, and no hold is simulated a second time: a swapped edge in D high, SI low exchanges 23.83 and 34.69 ps, and a swapped side state 13.91 and 23.83 ps.
     - medium
     - The issue names the point, and it is kept. The inverting side state was searched at the corners of the grid before the long runs (the setup of both SE edges and the hold of its rising edge at 5/5 and 320/320 ps, and the setup and hold of both edges at 5/320 and 320/5 ps, tt), every search converged, and the waveforms of three probes were read. The function check drives every input level through a capturing edge. The second simulation now also times the setup and the hold of SE rising in the inverting state, D high and SI low, at tt, 20/20 ps and 1.44 fF. Against the committed tt library it reads 28.512 ps for the setup (table 28.457 ps) and -8.700 ps for the hold (table -8.633 ps). Its first history for the inverting setup, 63 cycles with SE high and a last one with SE low, reads 1.382 ps under the table, which takes SE held low through all 64 cycles, and that case stands as a listed miss.
     - ``tests/test_scan_setup_sweep.py`` (all three points, and the listed miss ``miss:review:scan_inverting_setup_history``).
   * - 5
     - ``sdf_cond`` ``D & ~SI`` is not a condition that the SDF grammar allows in a timing check, which takes one signal, its inversion or a comparison with a constant; OpenSTA accepts it as text. The kit declares named condition nets in its Verilog model and uses their names.
     - low
     - None yet; the Verilog model and SDF are not written. The same holds for the conditions already written for DFFASRHQNx1 and ICGx2.
     - Not built yet (``unbuilt:views:verilog``, ``unbuilt:views:sdf``).
   * - 6
     - Seeding the second side state at plus and minus 2 ps from the first misses SE by 9.9 ps (setup rise), 29.0 ps (setup fall) and 35.0 ps (hold fall), and D by 0.4 and 4.1 ps, so a sample on D would understate the cost.
     - low
     - The runs per value are measured on SE's tables, the side states furthest apart. A first sample with the plain seed took 23 settled runs a point in the second side state against 16 to 22 in the first, so the second side state's seed is moved by the gap between the two at the point before it in the line.
     - ``reports/bench.rst`` (the SDFHx2 sample); ``tests/test_scan.py`` (the seed across the gap at either neighbour, and without one).
   * - 7
     - The written design judged every unseen point by bilinear interpolation, but a pulse-width table has one axis.
     - low
     - Pulse widths are judged by linear interpolation, as for the other cells, and a table that misses is left out and listed, as the manual states.
     - ``tests/test_unseen.py`` (linear interpolation in the last interval); ``tests/test_scan.py`` (the groups of each pulse).
   * - 8
     - No tests were named for the new picks: the largest side state, the slowest clock side, the widest pulse and the largest capacitance.
     - low
     - Each pick has a test with unequal values in both orders.
     - ``tests/test_scan.py``.

The reviewer found these sound. The inversion rule gives the right expected levels for setup and hold of both SE edges in the inverting state, and all eight SE searches converged with their references capturing. Each ``when`` names the state that it was measured in, and the pulse ``when`` equals the next state or its complement over all eight input levels. The group without ``when`` is the worse pick for setup and hold alike, negative values included. With D equal to SI, SE moved QN by at most 1 mV for offsets from -60 to 200 ps at 20 ps and -60 to 60 ps at 320 ps. The setup of SE falling in the inverting state went from fail to pass once between 34.5 and 36.0 ps in 1.5 ps steps, so a widened bracket finds the same edge. No view leaves an input undriven. The largest capacitance of each pin lies in its side states (SE 1.047, D 0.511, SI 0.548 fF), CLK's is 0.459 fF in all eight states, and the kit's load index, grid and table count agree. The reviewer noted that the R netlist of SDFHx2 carries extracted resistance and capacitance, which the requirements say the kit's netlists lack.

Review of the third start and refined grids
-------------------------------------------

DFFASRHQNx1 gained a third start for every check that begins with an asynchronous pin asserted, refined grids for tables whose unseen points miss, and a ``min_pulse_width`` group without ``when`` for each of its pins. Row 1 is the finding that led to the change, a second simulation kept apart from the project. Rows 2 and 3 come from the architecture review. Rows 4 to 11 come from one fresh reviewer, given the requirements and the written plan only, who worked cases with its own ngspice decks at tt (the kit's netlist without parasitics, 1.44 fF, a history clock with 100 ps edges, a 0.2 ps bracket) and with OpenSTA 3.1.0 on Liberty files of its own, before the long runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The recovery of RESETN was optimistic for a reset held low while the clock runs: at tt, (250, 100) ps, D and SETN high and 0.72 fF, a start after 64 cycles with RESETN low read -36.61 ps against -49.51 ps settled and a committed table that interpolated -39.64 ps, 3.03 ps under the larger. The active start runs its cycles with RESETN released and asserts it only afterwards.
     - high
     - A third start, the reset sequence, runs the 64 cycles with every pin that the check starts with asserted held at its active level and the data at the probe's level, then the 300 ps hold. Recovery, removal, SETN's release with RESETN low and SETN's assertion over RESETN low take it, and the largest of the three starts is written. A stored point that lacks a start is refused.
     - ``tests/test_starts.py`` (the largest of three unequal starts in each order, the checks that take the third start, a stored point with two starts refused, the third start seeded from the first, the held pins of the running and finish decks, a pin released during the cycles refused); ``tests/test_recovery_sweep.py`` (the second simulation with a reset-sequence start of its own deck: at (250, 100) ps its three starts read -49.50, -39.60 and -36.90 ps against the project's searches of -49.55, -39.69 and -36.89 ps and the rebuilt tt table's -36.842 ps interpolated, and at (20, 20) ps -23.70, -21.90 and -21.10 ps against the table's -21.133 ps, which the old two-start sweep had put 0.767 ps over its larger start; the largest of three unequal starts in each order, with tables just past 0.5 ps); the rebuilt DFFASRHQNx1 libraries at tt and ss.
   * - 2
     - A derived group cannot merge refined and unrefined tables: with two of RESETN's four asserting pulse tables on eight values, ``tables.greater`` refuses a 7-value and an 8-value vector.
     - medium
     - A refinement names a family, the derived group that its tables feed, or a table that feeds none, and every member is measured on the same added values. The merge keeps its refusal.
     - ``tests/test_refine.py`` (a family refined through one name refines every table that feeds its group, the merge of unequal indices refused, a recovery table refined on both axes alone).
   * - 3
     - The intervals that refinement creates were held by no check: signoff judges a pulse width at one grid point and a constraint roughly at one, so with 226 ps added the bend between 160 and 226 ps would go unseen.
     - medium
     - A refined table takes an unseen point at the geometric mean of each interval that an added value bounds (190 and 269 ps for 226 ps between 160 and 320 ps), one in the last interval, and the standard points that stay off its grid, in both axes where the table has two. The manual says that these points alone hold the new intervals.
     - ``tests/test_refine.py`` (the points of a refined vector and of a table refined on one and on two axes, and of a library table read against its template); ``reports/unseen_points.csv``.
   * - 4
     - For an edge that the last ``min_pulse_width`` group lacks, OpenSTA 3.1.0 takes an earlier group that has it, whatever its ``when``, with no warning: with CLK groups for D (high 100, low 90) and for !D (70, 75) and a last group without ``when`` holding only the high table (60), the low check used 75 ps, not 90 ps, and with no group without ``when`` the high check used 70 ps, not 100 ps.
     - high
     - Where a table of a pin's edge is left out of the widest group, every ``min_pulse_width`` table of that pin and edge is left out, and the omitted row stands on the list. This also applies to the committed scan flop, whose low pulse of CLK at tt is now left out in every group.
     - ``tests/test_refine.py`` (an edge left out of the widest group leaves the pin's edge out, and the other edge stays); ``miss:omitted:SDFHx2_ASAP7_75t_R/tt/CLK_pulse_low_next1``.
   * - 5
     - The plan gave no sign for removal, and the third start is the optimistic one there: for RESETN at (250, 100) ps the release had to follow the clock by 40.17 ps from the active start and by 32.04 ps from the third start. Stored in the recovery's sign, the third start's value would be written.
     - medium
     - Removal is stored as the release time minus the clock time, Liberty's sign, so the larger value is the pessimistic one, and the manual says so. The probes of the four corners of the grid at tt put the settled start largest for RESETN's removal (56.15 ps at 320/5 ps against 39.06 active and 35.74 reset).
     - ``tests/test_starts.py`` (the largest of three starts in each position, negative and positive).
   * - 6
     - The plan keyed a refinement by derived group, and the only derived groups of DFFASRHQNx1 are one-axis pulse widths, so no two-axis table could be refined.
     - medium
     - A table that feeds no derived group is its own family, and a refinement may add values to ``index_1`` and ``index_2``.
     - ``tests/test_refine.py`` (the recovery of RESETN refined on both axes, with the products of 190 and 269 ps among its unseen points).
   * - 7
     - The plan left a table that still misses with one or two added values in the library until its limit was reached.
     - medium
     - A table that misses is left out at every stage and stands on the list with its figures. The limit of three added values an axis only ends refinement.
     - ``tests/test_refine.py`` (a table refined to its limit and omitted stays out with its group); ``tests/test_asynchronous.py`` (every omitted table stands on the list).
   * - 8
     - Repeated added values pass the plan's rules, and OpenSTA then warns of a non-increasing index.
     - low
     - A description with a repeated value, more than three values, a value on or outside the grid, or an axis other than ``index_1`` and ``index_2`` is refused with a named error. Added values are sorted into the index.
     - ``tests/test_refine.py``.
   * - 9
     - A standard unseen point close to an added knot tests almost no interpolation (226.27 ps against a knot at 226 ps).
     - low
     - On a refined table a standard point within 1% of a knot is dropped.
     - ``tests/test_refine.py`` (knots just inside and just outside 1% of 226 ps).
   * - 10
     - The plan did not give the history clock's transition, and a 160 or 320 ps edge does not fit a 155 ps half period.
     - low
     - Every history runs its clock and data with 5 ps edges whatever the table's transitions, as the active start does, and the manual says so.
     - ``tests/test_starts.py`` (the running deck's edges).
   * - 11
     - The history study's bound of 0.1 ps equals the bisection bracket, so rounding alone can put a table on the list.
     - low
     - The bound stays as the specification gives it. A table that misses by one bracket stands on the list with its figures.
     - ``miss:history:*`` rows.

The reviewer found these sound. At tt, (250, 100) ps and 1.44 fF, the third start reads -25.93 ps for RESETN's recovery under the pushout criterion against -34.44 ps settled and -34.54 ps active, and the recovery reference delay is 48.26 ps from every start. QN stayed at or above 0.696 V through 64 cycles with RESETN held low. Holding D at the captured level is worse than at the forced level by 1.0 to 1.1 ps, and the 300 ps hold is 0.2 ps more pessimistic than a clock that runs into the probe. Every check that begins with a pin asserted takes the third start, and the pulse of RESETN with CLK high and D low, which starts released, keeps two. Stored results cannot mix between starts or grids, because the history states carry the fingerprint of their deck and a refined table keeps its points in its own folder. OpenSTA read a table's own 8-point ``index_1`` with no warning. SETN's recovery and removal, the pulse widths, ff and ss, and the history study were not worked by the reviewer. Before the long runs, the project's own searches of the four recovery and removal tables at the corners of the grid at tt converged from all three starts, and the waveforms of a 56-cycle segment with RESETN held low and of the finish that releases it were read: RESETN stays low through every cycle, QN stays between 0.692 and 0.713 V, and QN stays high when RESETN is released.
