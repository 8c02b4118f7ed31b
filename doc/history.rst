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
