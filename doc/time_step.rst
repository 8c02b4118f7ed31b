Time step
=========

ngspice limits its internal step to the print step of ``.tran`` when no maximum is given, so every deck sets the maximum step from its own input ramps. A ramp here is the full 0 to 100% swing, which lasts the slew divided by 0.8. The maximum step is the smallest of three figures:

* 2% of the slowest ramp of the run, but at least 1 ps,
* 5 ps,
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
     - 1.0 ps
     - least step from the slowest ramp
   * - ``STEP_CEILING``
     - 5.0 ps
     - greatest step
   * - ``EDGE_FRACTION``
     - 0.25
     - fraction of the fastest ramp

Every deck holds the 5 ps edges of the conditioning cycle, so the last term is 1.5625 ps in every run (the deck prints it as ``1.562p``). The step is therefore 1 ps while the slowest slew is at most 40 ps, rises to 1.562 ps at 62.5 ps, and stays there. The ceiling does not act in the present decks, and the fraction acts only between 40 ps and 62.5 ps.

Requirement
-----------

Halving the step must move a clock-to-output delay or transition by less than 0.05 ps, and a setup or hold time by less than 0.1 ps.

Study
-----

``intime7 step-study`` runs DFFHQNx1 at tt with the step multiplied by 1 and by 0.5, and by 0.25 at one delay point and one setup point to show convergence. The delay points give ``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` of QN from one transient each. The constraint points are full searches of the D rise constraint, judged by both the capture and the pushout criterion. Points are given as input slew and load (ps, fF) for delays and as constrained and related slew (ps) for constraints.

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

Made with ``intime7 step-study`` (4 workers, 270 runs, 174 s wall):

===============  ===========  ======  =======  =======  =======  =======  =====  =====  =======  ========  =====  ======
Quantity         Point        Step 1  At 1     At 0.5   At 0.25  Halving  Next   CPU 1  CPU 0.5  CPU 0.25  Bound  Result
===============  ===========  ======  =======  =======  =======  =======  =====  =====  =======  ========  =====  ======
cell_rise        5 / 0.72     1.000   48.903   48.915            0.012           0.76   1.25               0.05   PASS
rise_transition  5 / 0.72     1.000   18.478   18.442            -0.036          0.76   1.25               0.05   PASS
cell_fall        5 / 0.72     1.000   48.169   48.187            0.018           0.76   1.25               0.05   PASS
fall_transition  5 / 0.72     1.000   19.675   19.650            -0.025          0.76   1.25               0.05   PASS
cell_rise        20 / 2.88    1.000   66.695   66.691            -0.004          0.95   2.05               0.05   PASS
rise_transition  20 / 2.88    1.000   38.140   38.124            -0.017          0.95   2.05               0.05   PASS
cell_fall        20 / 2.88    1.000   66.953   66.952            -0.001          0.95   2.05               0.05   PASS
fall_transition  20 / 2.88    1.000   36.423   36.403            -0.020          0.95   2.05               0.05   PASS
cell_rise        80 / 11.52   1.562   119.052  119.034           -0.018          1.03   3.29               0.05   PASS
rise_transition  80 / 11.52   1.562   111.002  110.993           -0.009          1.03   3.29               0.05   PASS
cell_fall        80 / 11.52   1.562   116.205  116.197           -0.008          1.03   3.29               0.05   PASS
fall_transition  80 / 11.52   1.562   92.355   92.342            -0.013          1.03   3.29               0.05   PASS
cell_rise        320 / 46.08  1.562   288.860  288.850  288.850  -0.010   0.000  4.45   11.35    17.78     0.05   PASS
rise_transition  320 / 46.08  1.562   413.039  413.038  413.038  -0.001   0.000  4.45   11.35    17.78     0.05   PASS
cell_fall        320 / 46.08  1.562   264.960  264.960  264.960  0.000    0.000  4.45   11.35    17.78     0.05   PASS
fall_transition  320 / 46.08  1.562   326.417  326.415  326.415  -0.002   0.000  4.45   11.35    17.78     0.05   PASS
setup capture    5 / 5        1.000   6.573    6.573             0.000           0.65   1.18               0.1    PASS
setup pushout    5 / 5        1.000   10.000   10.009            0.009           0.65   1.18               0.1    PASS
setup capture    40 / 40      1.000   7.491    7.484             -0.007          0.73   1.51               0.1    PASS
setup pushout    40 / 40      1.000   9.390    9.383             -0.007          0.73   1.51               0.1    PASS
setup capture    320 / 320    1.562   8.414    8.414    8.414    0.000    0.000  1.85   2.89     5.73      0.1    PASS
setup pushout    320 / 320    1.562   9.465    9.457    9.457    -0.008   0.000  1.85   2.89     5.73      0.1    PASS
hold capture     20 / 20      1.000   -2.141   -2.107            0.034           0.67   1.28               0.1    PASS
hold pushout     20 / 20      1.000   -1.367   -1.328            0.040           0.67   1.28               0.1    PASS
===============  ===========  ======  =======  =======  =======  =======  =====  =====  =======  ========  =====  ======

Every row passes. The largest changes are 0.036 ps on ``rise_transition`` at 5 ps and 0.72 fF, where the step sits on the 1 ps floor, and 0.040 ps on the hold pushout at 20 ps and 20 ps.

Other rules
-----------

The same study was run with the edge term lifted (``--edge-fraction 1`` puts it at 6.25 ps, above the ceiling), which is the rule as it stood before that term was added, and with two lower ceilings.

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

ngspice prints a ``when`` measurement with six significant digits, so an output crossing later than 1 ns is read to 0.01 ps. The delays at 320 ps and 46.08 fF cross at about 1.1 ns and 2.7 ns, which is why their values end in 0 and why 0.000 there means a change below 0.01 ps. The CPU figures come from a machine shared with other jobs. Repeated runs of the same deck differed by up to a factor of two (0.40 s to 0.76 s for the delay run at 5 ps and 0.72 fF), so only large ratios between rules mean much.
