Time step
=========

ngspice limits its internal step to the print step of ``.tran`` when no maximum is given, so every deck sets the maximum step from its own input ramps. A ramp here is the full 0 to 100% swing, which lasts the slew divided by 0.8. The maximum step is the smallest of three figures:

* 2% of the slowest ramp of the run, but at least 0.75 ps,
* 1.5625 ps,
* a quarter of the fastest ramp of the run.

The four constants live in ``intime7/simulation.py``.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Use
   * - ``STEP_FRACTION``
     - 0.02
     - fraction of the slowest ramp
   * - ``STEP_FLOOR``
     - 0.75 ps
     - least step from the slowest ramp
   * - ``STEP_CEILING``
     - 1.5625 ps
     - greatest step
   * - ``EDGE_FRACTION``
     - 0.25
     - fraction of the fastest ramp

The step is 0.75 ps while the slowest slew is at most 30 ps, rises to 1.5625 ps at 62.5 ps and stays there. The fastest ramp acts only when an edge is faster than 5 ps. Until the decks started from a settled state, every run held the 5 ps edges of a conditioning cycle, which capped every step at 1.5625 ps. The ceiling keeps that cap now that the measured decks have no such edges, because the first study found a 5 ps step at 320 ps slews 0.12 ps off on halving. The floor was 1 ps until the study was run at ff.

Requirement
-----------

Halving the step must move a clock-to-output delay or transition by less than 0.05 ps, and a setup or hold time by less than 0.1 ps.

Study
-----

``intime7 step-study --corner CORNER`` runs DFFHQNx1 at one corner with the step multiplied by 1 and by 0.5, and by 0.25 at one delay point and one setup point to show convergence. The delay points give ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` of QN from one transient each. The constraint points are full searches of the D rise constraint, judged by both the capture and the pushout criterion. Points are given as input slew and load (ps, fF) for delays and as constrained and related slew (ps) for constraints.

The product search stops when its bracket is 0.1 ps wide, which is as wide as the bound, so a change below the bound would not show. The study narrows the bracket to 0.01 ps. Its pool workers start with an initializer that sets the step constants and the search width from the command's options (``--fraction``, ``--floor``, ``--ceiling``, ``--edge-fraction``, ``--width``), so other rules can be tried without editing the product. A row passes when the change from scale 1 to scale 0.5 is inside the bound. The change from 0.5 to 0.25 is shown but not judged. The command exits with 1 if a row fails or a run stops with an error.

.. list-table::
   :header-rows: 1

   * - Column
     - Content
   * - Step 1
     - maximum step of the deck at scale 1 (ps)
   * - At 1, At 0.5, At 0.25
     - value at each step scale (ps)
   * - Halving, Next
     - change from scale 1 to 0.5, and from 0.5 to 0.25 (ps)
   * - CPU 1, CPU 0.5, CPU 0.25
     - ngspice CPU seconds (user and system) per run at each scale
   * - Bound
     - largest change allowed on halving (ps)

Figures
-------

Made with ``intime7 step-study`` at the commit that holds this file (4 workers, 275 runs, 112 s wall):

===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======
Quantity         Point        Step 1  At 1     At 0.5   At 0.25  Halving  Next    CPU 1  CPU 0.5  CPU 0.25  Bound  Result
===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======
cell_rise        5 / 0.72     1.000   48.903   48.915            0.012            0.80   1.41               0.05   PASS
rise_transition  5 / 0.72     1.000   18.478   18.442            -0.036           0.80   1.41               0.05   PASS
cell_fall        5 / 0.72     1.000   48.174   48.192            0.018            0.80   1.41               0.05   PASS
fall_transition  5 / 0.72     1.000   19.673   19.648            -0.025           0.80   1.41               0.05   PASS
cell_rise        20 / 2.88    1.000   66.695   66.691            -0.005           1.03   1.92               0.05   PASS
rise_transition  20 / 2.88    1.000   38.140   38.124            -0.017           1.03   1.92               0.05   PASS
cell_fall        20 / 2.88    1.000   66.950   66.948            -0.002           1.03   1.92               0.05   PASS
fall_transition  20 / 2.88    1.000   36.421   36.401            -0.020           1.03   1.92               0.05   PASS
cell_rise        80 / 11.52   1.562   119.051  119.034           -0.017           1.53   2.47               0.05   PASS
rise_transition  80 / 11.52   1.562   111.000  110.992           -0.008           1.53   2.47               0.05   PASS
cell_fall        80 / 11.52   1.562   116.210  116.201           -0.008           1.53   2.47               0.05   PASS
fall_transition  80 / 11.52   1.562   92.348   92.335            -0.013           1.53   2.47               0.05   PASS
cell_rise        320 / 46.08  1.562   288.859  288.850  288.847  -0.009   -0.003  3.84   7.31     15.61     0.05   PASS
rise_transition  320 / 46.08  1.562   413.027  413.034  413.037  0.007    0.002   3.84   7.31     15.61     0.05   PASS
cell_fall        320 / 46.08  1.562   265.658  265.658  265.658  0.001    0.000   3.84   7.31     15.61     0.05   PASS
fall_transition  320 / 46.08  1.562   326.352  326.355  326.358  0.002    0.004   3.84   7.31     15.61     0.05   PASS
setup capture    5 / 5        1.000   6.591    6.599             0.009            0.63   1.18               0.1    PASS
setup pushout    5 / 5        1.000   10.026   10.034            0.009            0.63   1.18               0.1    PASS
setup capture    40 / 40      1.000   7.528    7.521             -0.007           0.79   1.47               0.1    PASS
setup pushout    40 / 40      1.000   9.420    9.413             -0.007           0.79   1.47               0.1    PASS
setup capture    320 / 320    1.562   8.431    8.422    8.422    -0.008   0.000   1.05   1.90     3.64      0.1    PASS
setup pushout    320 / 320    1.562   9.474    9.474    9.474    0.000    0.000   1.05   1.90     3.64      0.1    PASS
hold capture     20 / 20      1.000   -2.135   -2.107            0.028            0.72   1.30               0.1    PASS
hold pushout     20 / 20      1.000   -1.362   -1.328            0.034            0.72   1.30               0.1    PASS
===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======

Every row passes. The largest changes are 0.036 ps on ``rise_transition`` at 5 ps and 0.72 fF, where the step sits on the 1 ps floor, and 0.034 ps on the hold pushout at 20 ps and 20 ps.

Other rules
-----------

An earlier run of the study, made with the decks that started from ``uic`` with 5 ps conditioning edges, before the 10 pA current tolerance and before delays were measured from the edge's own time, was also run with the edge term lifted (``--edge-fraction 1`` puts it at 6.25 ps, above the ceiling), which is the rule as it stood before that term was added, and with two lower ceilings.

.. list-table::
   :header-rows: 1

   * - Options
     - Step at 320 ps
     - Largest delay change
     - Largest constraint change
     - CPU per delay run at 320 ps and 46.08 fF
     - CPU per probe at 320 ps and 320 ps
     - Result
   * - none (product rule)
     - 1.562 ps
     - 0.036 ps
     - 0.040 ps
     - 4.45 s
     - 1.85 s
     - PASS
   * - ``--edge-fraction 1``
     - 5 ps
     - 0.120 ps (``cell_rise`` at 320 ps and 46.08 fF)
     - 0.040 ps
     - 1.13 s
     - 0.53 s
     - FAIL
   * - ``--edge-fraction 1 --ceiling 3``
     - 3 ps
     - 0.040 ps (``cell_rise`` at 320 ps and 46.08 fF)
     - 0.040 ps
     - 1.93 s
     - 0.70 s
     - PASS
   * - ``--edge-fraction 1 --ceiling 2.5``
     - 2.5 ps
     - 0.036 ps
     - 0.040 ps
     - 1.78 s
     - 0.81 s
     - PASS

Without the edge term the 5 ps ceiling fails at the slowest point. ``cell_rise`` moves from 289.000 ps to 288.880 ps on halving and ``cell_fall`` from 265.030 ps to 264.970 ps, against 288.850 ps and 264.960 ps at the finest step. The edge term hides this failure because it holds every step to 1.562 ps, and it costs 3.5 to 4 times the CPU per run at 320 ps slews. A 2.5 ps or 3 ps ceiling without the edge term meets both bounds at these points for less than half that CPU, although 3 ps leaves only 0.010 ps of margin. The edge term was added against "timestep too small" failures with a 10 ps data edge and a 320 ps clock, and the study has no such point, so these lighter rules have not been run on that case.

Limits of the figures
---------------------

The study covers DFFHQNx1 at four delay points and four constraint points a corner, and rising data only. The CPU figures come from a machine shared with other jobs, where repeated runs of the same deck differed by up to a factor of two, so only large ratios between rules mean much.
