Cost
====

The figures below come from ``bash .ci/run`` on a clean clone of commit cfcfbeb with an empty HOME, under ``taskset -c 0,1`` (two cores), on 2026-12-20. ``exgp run`` took 39.6 minutes of that run's 45.7, and its ngspice sessions used 4,332 CPU seconds in all.

Points per arc state
--------------------

A point is two transients, one for each input edge. A direct sweep of the shipped grid takes 49 points per arc state.

.. list-table::
   :header-rows: 1

   * - Mode
     - Fit points
     - Gate points
     - Fit and gate against 49
   * - Reference (R, and every L and SL arc state after its fallback)
     - 23
     - 6
     - 29, 59%
   * - Transfer (L and SL, first attempt)
     - 6
     - 6
     - 12, 24%
   * - Transfer that missed, then reference
     - 29
     - 12
     - 41, 84%

The acceptance sweep is counted on its own. It adds 12 random points and the centres of the written grid's cells in the last slew and the last load interval, on every arc state and in every mode.

The holdout of a pin and sense is the union of its side states' gate points and one acceptance set, run on every side state. Per arc state it was 34 to 39 points in R (mean 35.9), 31 to 37 in L (mean 33.6) and 31 to 33 in SL (mean 31.8). In this run no L or SL arc state passed its gate in transfer mode, so every one of the 56 took the last row. The sessions outside the final rounds, which are the transfer attempts with the logic, pin-capacitance and FO4 runs, used 1,512 of the 4,332 CPU seconds.

CPU seconds per point
---------------------

Each figure is the CPU time of the cell's ngspice sessions over its transients, times two, in the final round of the cell (reference mode for all 18 cells).

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc states
     - Fit points per arc state
     - Holdout points per arc state
     - Fit CPU s per point
     - Holdout CPU s per point
     - Worst gate share
   * - AOI22xp5_ASAP7_75t_L
     - 12
     - 23
     - 33 to 36
     - 0.562
     - 0.547
     - 0.652
   * - AOI22xp5_ASAP7_75t_R
     - 12
     - 23
     - 35 to 39
     - 0.579
     - 0.501
     - 0.558
   * - AOI22xp5_ASAP7_75t_SL
     - 12
     - 23
     - 32 to 33
     - 0.579
     - 0.568
     - 0.611
   * - INVx2_ASAP7_75t_L
     - 1
     - 23
     - 33
     - 0.336
     - 0.223
     - 0.616
   * - INVx2_ASAP7_75t_R
     - 1
     - 23
     - 35
     - 0.212
     - 0.176
     - 0.401
   * - INVx2_ASAP7_75t_SL
     - 1
     - 23
     - 33
     - 0.340
     - 0.226
     - 0.427
   * - MAJIxp5_ASAP7_75t_L
     - 6
     - 23
     - 33 to 37
     - 0.826
     - 0.794
     - 0.800
   * - MAJIxp5_ASAP7_75t_R
     - 6
     - 23
     - 36 to 38
     - 0.891
     - 0.710
     - 0.674
   * - MAJIxp5_ASAP7_75t_SL
     - 6
     - 23
     - 31
     - 0.780
     - 0.897
     - 0.803
   * - NAND3xp33_ASAP7_75t_L
     - 3
     - 23
     - 34
     - 0.460
     - 0.391
     - 0.620
   * - NAND3xp33_ASAP7_75t_R
     - 3
     - 23
     - 35
     - 0.395
     - 0.333
     - 0.478
   * - NAND3xp33_ASAP7_75t_SL
     - 3
     - 23
     - 31
     - 0.458
     - 0.428
     - 0.479
   * - NOR2x1_ASAP7_75t_L
     - 2
     - 23
     - 34
     - 0.544
     - 0.419
     - 0.692
   * - NOR2x1_ASAP7_75t_R
     - 2
     - 23
     - 34
     - 0.401
     - 0.342
     - 0.495
   * - NOR2x1_ASAP7_75t_SL
     - 2
     - 23
     - 33
     - 0.545
     - 0.451
     - 0.478
   * - XOR2xp5_ASAP7_75t_L
     - 4
     - 23
     - 31
     - 0.754
     - 0.644
     - 0.754
   * - XOR2xp5_ASAP7_75t_R
     - 4
     - 23
     - 34
     - 0.883
     - 0.572
     - 0.608
   * - XOR2xp5_ASAP7_75t_SL
     - 4
     - 23
     - 31
     - 0.696
     - 0.656
     - 0.667

Windows and steps
-----------------

The windows and steps were not shortened. A comparison with a finer step at four points per cell in all three flavours moved 31 of 288 values by more than 0.1% when the window was cut from 2.5 to 2.0 transition estimates and the step from a 40th to a 25th of the edge (``doc/method.rst``).
