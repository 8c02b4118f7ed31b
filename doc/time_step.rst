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

The step is 0.75 ps while the slowest slew is at most 30 ps, rises to 1.5625 ps at 62.5 ps and stays there. The fastest ramp acts only when an edge is faster than 5 ps. Until the decks started from a settled state, every run held the 5 ps edges of a conditioning cycle, which capped every step at 1.5625 ps. The ceiling keeps that cap now that the measured decks have no such edges, because the first study found a 5 ps step at 320 ps slews 0.12 ps off on halving. The floor was 1 ps until the study was run at ff. A deck that measures an output transition (a delay table point) steps at the floor whatever its inputs, because at the first load index the output edge lasts only 13 to 20 ps, and with a 1.5625 ps step ``fall_transition`` at 80 ps and 0.72 fF moved 0.138 ps on halving at ff.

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

Made with ``intime7 step-study --corner CORNER --workers 3`` at each corner, on the code of commit 4294c56 (tt 284 runs in 147 s, ff 273 runs in 150 s, ss 295 runs in 172 s, the three run side by side on an 8-core machine). Delay runs step at the floor, so their step column reads 0.750 at every point.

tt
~~

===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======
Quantity         Point        Step 1  At 1     At 0.5   At 0.25  Halving  Next    CPU 1  CPU 0.5  CPU 0.25  Bound  Result
===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======
cell_rise        5 / 0.72     0.750   48.856   48.862            0.006            0.41   0.43               0.05   PASS
rise_transition  5 / 0.72     0.750   18.433   18.416            -0.017           0.41   0.43               0.05   PASS
cell_fall        5 / 0.72     0.750   47.777   47.785            0.009            0.41   0.43               0.05   PASS
fall_transition  5 / 0.72     0.750   19.536   19.512            -0.024           0.41   0.43               0.05   PASS
cell_rise        20 / 2.88    0.750   66.574   66.571            -0.003           0.54   0.90               0.05   PASS
rise_transition  20 / 2.88    0.750   38.068   38.058            -0.009           0.54   0.90               0.05   PASS
cell_fall        20 / 2.88    0.750   66.497   66.497            0.000            0.54   0.90               0.05   PASS
fall_transition  20 / 2.88    0.750   36.330   36.326            -0.005           0.54   0.90               0.05   PASS
cell_rise        80 / 11.52   0.750   118.927  118.922           -0.005           1.17   1.66               0.05   PASS
rise_transition  80 / 11.52   0.750   110.958  110.955           -0.003           1.17   1.66               0.05   PASS
cell_fall        80 / 11.52   0.750   115.837  115.833           -0.004           1.17   1.66               0.05   PASS
fall_transition  80 / 11.52   0.750   92.332   92.329            -0.003           1.17   1.66               0.05   PASS
cell_rise        320 / 46.08  0.750   288.763  288.760  288.759  -0.003   -0.001  2.77   4.02     10.43     0.05   PASS
rise_transition  320 / 46.08  0.750   413.035  413.037  413.038  0.002    0.001   2.77   4.02     10.43     0.05   PASS
cell_fall        320 / 46.08  0.750   265.524  265.522  265.525  -0.001   0.003   2.77   4.02     10.43     0.05   PASS
fall_transition  320 / 46.08  0.750   326.356  326.358  326.360  0.003    0.001   2.77   4.02     10.43     0.05   PASS
cell_rise        80 / 0.72    0.750   67.721   67.716            -0.005           0.68   1.05               0.05   PASS
rise_transition  80 / 0.72    0.750   18.444   18.425            -0.019           0.68   1.05               0.05   PASS
cell_fall        80 / 0.72    0.750   67.041   67.039            -0.002           0.68   1.05               0.05   PASS
fall_transition  80 / 0.72    0.750   19.599   19.575            -0.024           0.68   1.05               0.05   PASS
cell_rise        320 / 0.72   0.750   97.235   97.232            -0.003           1.31   2.34               0.05   PASS
rise_transition  320 / 0.72   0.750   18.476   18.458            -0.018           1.31   2.34               0.05   PASS
cell_fall        320 / 0.72   0.750   97.821   97.821            0.000            1.31   2.34               0.05   PASS
fall_transition  320 / 0.72   0.750   19.741   19.729            -0.011           1.31   2.34               0.05   PASS
setup capture    5 / 5        0.750   7.169    7.174             0.005            0.60   1.09               0.1    PASS
setup pushout    5 / 5        0.750   10.883   10.889            0.005            0.60   1.09               0.1    PASS
setup capture    40 / 40      1.000   8.775    8.766             -0.009           0.68   1.10               0.1    PASS
setup pushout    40 / 40      1.000   10.658   10.648            -0.009           0.68   1.10               0.1    PASS
setup capture    320 / 320    1.562   9.513    9.519    9.519    0.005    0.000   0.86   1.60     2.93      0.1    PASS
setup pushout    320 / 320    1.562   10.506   10.517   10.511   0.011    -0.005  0.86   1.60     2.93      0.1    PASS
hold capture     20 / 20      0.750   -5.991   -5.957            0.034            0.77   1.33               0.1    PASS
hold pushout     20 / 20      0.750   -5.404   -5.365            0.040            0.77   1.33               0.1    PASS
===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======

ff
~~

===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======
Quantity         Point        Step 1  At 1     At 0.5   At 0.25  Halving  Next    CPU 1  CPU 0.5  CPU 0.25  Bound  Result
===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======
cell_rise        5 / 0.72     0.750   34.660   34.662            0.001            0.56   0.74               0.05   PASS
rise_transition  5 / 0.72     0.750   12.841   12.807            -0.033           0.56   0.74               0.05   PASS
cell_fall        5 / 0.72     0.750   33.427   33.433            0.006            0.56   0.74               0.05   PASS
fall_transition  5 / 0.72     0.750   13.273   13.236            -0.037           0.56   0.74               0.05   PASS
cell_rise        20 / 2.88    0.750   47.598   47.593            -0.005           0.60   0.97               0.05   PASS
rise_transition  20 / 2.88    0.750   26.265   26.251            -0.014           0.60   0.97               0.05   PASS
cell_fall        20 / 2.88    0.750   47.106   47.105            -0.001           0.60   0.97               0.05   PASS
fall_transition  20 / 2.88    0.750   25.333   25.316            -0.017           0.60   0.97               0.05   PASS
cell_rise        80 / 11.52   0.750   83.192   83.184            -0.008           1.12   1.98               0.05   PASS
rise_transition  80 / 11.52   0.750   75.260   75.254            -0.006           1.12   1.98               0.05   PASS
cell_fall        80 / 11.52   0.750   82.087   82.082            -0.005           1.12   1.98               0.05   PASS
fall_transition  80 / 11.52   0.750   66.147   66.141            -0.006           1.12   1.98               0.05   PASS
cell_rise        320 / 46.08  0.750   193.456  193.454  193.454  -0.002   0.000   2.91   4.32     10.54     0.05   PASS
rise_transition  320 / 46.08  0.750   277.805  277.807  277.808  0.002    0.001   2.91   4.32     10.54     0.05   PASS
cell_fall        320 / 46.08  0.750   184.659  184.657  184.656  -0.001   -0.001  2.91   4.32     10.54     0.05   PASS
fall_transition  320 / 46.08  0.750   235.081  235.082  235.082  0.000    0.000   2.91   4.32     10.54     0.05   PASS
cell_rise        80 / 0.72    0.750   48.725   48.718            -0.007           0.72   1.17               0.05   PASS
rise_transition  80 / 0.72    0.750   12.844   12.814            -0.029           0.72   1.17               0.05   PASS
cell_fall        80 / 0.72    0.750   48.089   48.086            -0.003           0.72   1.17               0.05   PASS
fall_transition  80 / 0.72    0.750   13.341   13.317            -0.024           0.72   1.17               0.05   PASS
cell_rise        320 / 0.72   0.750   66.617   66.613            -0.004           1.31   2.30               0.05   PASS
rise_transition  320 / 0.72   0.750   12.844   12.813            -0.032           1.31   2.30               0.05   PASS
cell_fall        320 / 0.72   0.750   67.417   67.414            -0.003           1.31   2.30               0.05   PASS
fall_transition  320 / 0.72   0.750   13.511   13.474            -0.037           1.31   2.30               0.05   PASS
setup capture    5 / 5        0.750   5.031    5.042             0.010            0.83   1.05               0.1    PASS
setup pushout    5 / 5        0.750   6.842    6.858             0.016            0.83   1.05               0.1    PASS
setup capture    40 / 40      1.000   5.720    5.691             -0.028           0.88   1.21               0.1    PASS
setup pushout    40 / 40      1.000   6.571    6.552             -0.019           0.88   1.21               0.1    PASS
setup capture    320 / 320    1.562   5.951    5.957    5.957    0.005    0.000   1.05   1.66     2.69      0.1    PASS
setup pushout    320 / 320    1.562   6.327    6.333    6.333    0.005    0.000   1.05   1.66     2.69      0.1    PASS
hold capture     20 / 20      0.750   -4.173   -4.168            0.006            0.94   1.32               0.1    PASS
hold pushout     20 / 20      0.750   -3.846   -3.840            0.006            0.94   1.32               0.1    PASS
===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======

ss
~~

===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======
Quantity         Point        Step 1  At 1     At 0.5   At 0.25  Halving  Next    CPU 1  CPU 0.5  CPU 0.25  Bound  Result
===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======
cell_rise        5 / 0.72     0.750   73.259   73.268            0.009            0.37   0.75               0.05   PASS
rise_transition  5 / 0.72     0.750   29.440   29.429            -0.012           0.37   0.75               0.05   PASS
cell_fall        5 / 0.72     0.750   74.115   74.126            0.012            0.37   0.75               0.05   PASS
fall_transition  5 / 0.72     0.750   32.481   32.467            -0.014           0.37   0.75               0.05   PASS
cell_rise        20 / 2.88    0.750   99.208   99.208            0.000            0.52   0.86               0.05   PASS
rise_transition  20 / 2.88    0.750   61.285   61.280            -0.005           0.52   0.86               0.05   PASS
cell_fall        20 / 2.88    0.750   101.866  101.869           0.002            0.52   0.86               0.05   PASS
fall_transition  20 / 2.88    0.750   58.387   58.379            -0.008           0.52   0.86               0.05   PASS
cell_rise        80 / 11.52   0.750   178.720  178.718           -0.002           1.00   1.86               0.05   PASS
rise_transition  80 / 11.52   0.750   181.485  181.483           -0.002           1.00   1.86               0.05   PASS
cell_fall        80 / 11.52   0.750   173.732  173.732           -0.001           1.00   1.86               0.05   PASS
fall_transition  80 / 11.52   0.750   142.691  142.688           -0.002           1.00   1.86               0.05   PASS
cell_rise        320 / 46.08  0.750   452.219  452.220  452.217  0.001    -0.002  2.72   3.17     10.33     0.05   PASS
rise_transition  320 / 46.08  0.750   680.025  680.026  680.027  0.001    0.001   2.72   3.17     10.33     0.05   PASS
cell_fall        320 / 46.08  0.750   400.098  400.102  400.101  0.004    -0.001  2.72   3.17     10.33     0.05   PASS
fall_transition  320 / 46.08  0.750   497.177  497.180  497.181  0.002    0.001   2.72   3.17     10.33     0.05   PASS
cell_rise        80 / 0.72    0.750   95.841   95.838            -0.003           0.60   1.06               0.05   PASS
rise_transition  80 / 0.72    0.750   29.443   29.433            -0.010           0.60   1.06               0.05   PASS
cell_fall        80 / 0.72    0.750   96.899   96.898            -0.001           0.60   1.06               0.05   PASS
fall_transition  80 / 0.72    0.750   32.576   32.564            -0.012           0.60   1.06               0.05   PASS
cell_rise        320 / 0.72   0.750   138.605  138.603           -0.003           1.25   2.12               0.05   PASS
rise_transition  320 / 0.72   0.750   29.513   29.499            -0.014           1.25   2.12               0.05   PASS
cell_fall        320 / 0.72   0.750   140.346  140.352           0.006            1.25   2.12               0.05   PASS
fall_transition  320 / 0.72   0.750   32.740   32.727            -0.012           1.25   2.12               0.05   PASS
setup capture    5 / 5        0.750   11.288   11.293            0.005            0.83   1.40               0.1    PASS
setup pushout    5 / 5        0.750   18.437   18.437            0.000            0.83   1.40               0.1    PASS
setup capture    40 / 40      1.000   13.193   13.193            0.000            0.78   1.40               0.1    PASS
setup pushout    40 / 40      1.000   17.346   17.346            0.000            0.78   1.40               0.1    PASS
setup capture    320 / 320    1.562   16.043   16.032   16.026   -0.011   -0.005  1.02   1.90     3.45      0.1    PASS
setup pushout    320 / 320    1.562   18.487   18.487   18.481   0.000    -0.005  1.02   1.90     3.45      0.1    PASS
hold capture     20 / 20      0.750   -8.645   -8.645            0.000            0.89   1.58               0.1    PASS
hold pushout     20 / 20      0.750   -7.499   -7.499            0.000            0.89   1.58               0.1    PASS
===============  ===========  ======  =======  =======  =======  =======  ======  =====  =======  ========  =====  ======

Every row passes at every corner. At tt the largest change on halving is 0.024 ps for a delay or transition (``fall_transition`` at 80 / 0.72) and 0.040 ps for a constraint (the hold pushout at 20 / 20). At ff the largest change on halving is 0.037 ps for a delay or transition (``fall_transition`` at 5 / 0.72) and 0.028 ps for a constraint (the setup capture at 40 / 40). At ss the largest change on halving is 0.014 ps for a delay or transition (``rise_transition`` at 320 / 0.72) and 0.011 ps for a constraint (the setup capture at 320 / 320).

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

The study covers DFFHQNx1 at six delay points and four constraint points a corner, and rising data only. The CPU figures come from a machine shared with other jobs, where repeated runs of the same deck differed by up to a factor of two, so only large ratios between rules mean much.
