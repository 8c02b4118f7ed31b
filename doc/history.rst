History study
=============

The value of a constraint depends on what the cell did before the probe, because the floating nodes of its stacks (the node between the two PMOS devices of DFFHQNx1's master keeper, for one) hold charge for microseconds. The tables are measured from two starts, and the larger value is written. The settled start is a cell idle for milliseconds. The active start is a cell clocked for 64 cycles of 310 ps with its data held, the inputs then moved to their starting levels and held for 300 ps. The study holds the worse of the two starts to the worst value over a wider set of histories.

Requirement
-----------

At one point of every constraint and pulse-width table, for each cell and corner, the worse of the two starts must lie within 0.1 ps of the worst value over the study. A table that misses stands on ``signoff/pending`` by name, with its figures.

Method
------

``intime7 history --cell CELL --corner CORNER`` searches each table at (56, 113) ps, or at 226 ps for a pulse-width table, from the settled start and from each of 16 histories. Each history search is seeded from the settled result at plus and minus 2 ps, as the active start is in the tables. Every history carries every node of the cell into the probe, as the active start does, and all of them begin from ``uic`` with every node at 0 V.

.. list-table::
   :header-rows: 1

   * - History
     - Name in the report
     - Runs
   * - one cycle, then idle for 0.3 ns, 1 ns, 10 ns, 100 ns, 1 us, 10 us or 100 us
     - ``cycles1_held`` (0.3 ns), ``cycles1_held_idle1000`` to ``cycles1_held_idle1e+08`` (idle time in ps)
     - the finish run holds 300 ps, and idle runs carry the nodes on, with steps of up to a two-hundredth of their span
   * - the settled start
     - ``settled``
     - the rail nodes of a state run held through the operating point
   * - 1, 8, 64, 256 or 1024 cycles with the data held
     - ``cycles1_held`` to ``cycles1024_held``
     - one chain, cut at each count and every 128 cycles
   * - 1, 8, 64, 256 or 1024 cycles with the data toggling
     - ``cycles1_toggling`` to ``cycles1024_toggling``
     - one run from ``uic`` for each count, in segments of 128 cycles beyond that, so the data alternates every cycle and the last cycle stores the value

``cycles64_held`` is the active start, made by the same runs as in the tables. The report lists the capture and pushout result of every history, and the judgement takes the criterion that the tables carry (pushout). ``intime7 history --report FILE`` judges a stored report without simulation.

Setup of D falling of DFFHQNx1 at tt
------------------------------------

The setup of D falling at 250 ps on D and 100 ps on CLK, with 0.72 fF on QN, is the case in which the settled start was first found to be optimistic. ``intime7 history --cell DFFHQNx1 --corner tt --table D_setup_fall --point 250 100`` gives these values. Each search stops with a bracket no wider than 0.1 ps, so the values are known to that width.

.. list-table::
   :header-rows: 1

   * - History
     - Capture (ps)
     - Pushout (ps)
     - Runs
   * - ``settled``
     - 3.418
     - 8.658
     - 26
   * - ``cycles1_held``
     - 6.606
     - 11.355
     - 18
   * - ``cycles1_held_idle1000``
     - 6.606
     - 11.355
     - 18
   * - ``cycles1_held_idle10000``
     - 6.606
     - 11.355
     - 18
   * - ``cycles1_held_idle100000``
     - 6.543
     - 11.355
     - 18
   * - ``cycles1_held_idle1e+06``
     - 5.856
     - 10.730
     - 18
   * - ``cycles1_held_idle1e+07``
     - 3.418
     - 8.658
     - 16
   * - ``cycles1_held_idle1e+08``
     - 3.418
     - 8.658
     - 16
   * - ``cycles8_held``
     - 6.918
     - 11.668
     - 19
   * - ``cycles64_held``
     - 7.231
     - 11.918
     - 19
   * - ``cycles256_held``
     - 7.418
     - 12.105
     - 19
   * - ``cycles1024_held``
     - 7.481
     - 12.168
     - 19
   * - ``cycles1_toggling``
     - 6.606
     - 11.355
     - 18
   * - ``cycles8_toggling``
     - 6.543
     - 11.355
     - 18
   * - ``cycles64_toggling``
     - 6.543
     - 11.355
     - 18
   * - ``cycles256_toggling``
     - 6.543
     - 11.355
     - 18
   * - ``cycles1024_toggling``
     - 6.543
     - 11.355
     - 18

The idle times follow the earlier second implementation, which carried every node out of a history of stated length with decks and a bisection of its own. It read 11.22 ps from 0.2 ns to 100 ns of idle time, 10.64 ps at 1 us and 8.65 ps from 10 us on, where this study reads 11.355, 10.731 and 8.658 ps. The running cycles agree as well. The second implementation read 11.33, 11.62, 11.91, 11.99 and 12.07 ps after 1, 6, 60, 120 and 240 cycles, and this study 11.355, 11.668, 11.918, 12.105 and 12.168 ps after 1, 8, 64, 256 and 1024 cycles. The value creeps by about 0.06 ps for each doubling of the count beyond 64 cycles, so the active start falls 0.25 ps short of 1024 cycles, and the table stands on ``signoff/pending``. With the data toggling the value stays at 11.355 ps for every count, as if each data edge lifted the floating node again as it does after the single cycle (``manual.rst``, settled start).

Results
-------

``intime7 history --cell CELL --corner CORNER --workers 3 --build build/history`` was run for DFFHQNx1, DFFLQx4 and DHLx1 at each corner at commit fd218c5, three cells at a time at low priority beside the library runs of ``reports/README.rst``. The DFFHQNx1 case above is part of the same report, ``reports/history.csv``, and ``intime7 history --report reports/history.csv`` gives the verdicts below. Each search stops with a bracket no wider than 0.1 ps, so a shortfall is known to about 0.1 ps. The study has not been run for DFFASRHQNx1, ICGx2 and SDFHx2, whose tables are measured from the two starts only, and they stand on ``signoff/pending`` for it. Tables within the bound:

.. list-table::
   :header-rows: 1

   * - Cell
     - tt
     - ff
     - ss
   * - DFFHQNx1
     - 6 of 8
     - 7 of 8
     - 8 of 8
   * - DFFLQx4
     - 7 of 8
     - 7 of 8
     - 8 of 8
   * - DHLx1
     - 4 of 6
     - 5 of 6
     - 4 of 6

The tables that miss:

.. list-table::
   :header-rows: 1

   * - Cell and corner
     - Table
     - Worse of the starts (ps)
     - Worst history
     - Its value (ps)
     - Short by (ps)
   * - DFFHQNx1 tt
     - ``D_setup_fall``
     - -12.930
     - ``cycles1024_held``
     - -12.742
     - 0.188
   * - DFFHQNx1 tt
     - ``CLK_pulse_low_D0``
     - 76.378
     - ``cycles1_held_idle1e+06``
     - 76.503
     - 0.125
   * - DFFHQNx1 ff
     - ``D_setup_fall``
     - -9.286
     - ``cycles1024_held``
     - -9.099
     - 0.188
   * - DFFLQx4 tt
     - ``D_setup_rise``
     - -23.429
     - ``cycles1024_held``
     - -23.241
     - 0.188
   * - DFFLQx4 ff
     - ``D_setup_rise``
     - -19.628
     - ``cycles256_held``
     - -19.503
     - 0.125
   * - DHLx1 tt
     - ``D_hold_rise``
     - 19.525
     - ``cycles1_held``
     - 19.713
     - 0.188
   * - DHLx1 tt
     - ``D_hold_fall``
     - -7.576
     - ``cycles1_held``
     - -7.201
     - 0.375
   * - DHLx1 ff
     - ``D_hold_fall``
     - -4.660
     - ``cycles1_held``
     - -4.473
     - 0.188
   * - DHLx1 ss
     - ``D_hold_rise``
     - 22.564
     - ``cycles1_held``
     - 22.876
     - 0.312
   * - DHLx1 ss
     - ``D_hold_fall``
     - -11.514
     - ``cycles1_held``
     - -11.264
     - 0.250

Two patterns account for nine of the ten misses. In each flop the setup of one data edge creeps with the cycle count (DFFHQNx1's setup of D falling, DFFLQx4's setup of D rising), as in the case above, so 256 or 1024 running cycles read 0.13 to 0.19 ps above 64. In the latch, the hold with toggling data stays at its value after one cycle for every count, while with the data held it falls towards the settled value, so the latch's hold after a data edge within the last cycle lies 0.19 to 0.38 ps above both starts. The tenth is a pulse table that misses by about one bisection step, DFFHQNx1's low pulse with D at 0 at tt, whose worst history is 1 us of idle time. Every miss stands on ``signoff/pending`` as ``miss:history:CELL/CORNER/TABLE``.

Cost
----

A study of one flop at one corner took 1,750 to 2,100 ngspice runs and one of the latch 1,390 to 1,460. The histories with the longest count are the dearest. A 128-cycle segment with 1.5625 ps steps takes 28 to 40 s of CPU, so the four 1024-cycle chains of a cell and corner take about 18 CPU minutes. The history runs of the active start in the library runs took 20 to 47 CPU seconds for each cell and corner, against 1,766 to 8,005 CPU seconds for the whole characterisation.
