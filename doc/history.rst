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
