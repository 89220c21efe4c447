Method
======

Model
-----

Each arc state is fitted per output edge and per quantity (delay and transition). The effective fanout is h = C_load / C_in, with C_in the related pin's capacitance from the pin-capacitance run. The prediction is

.. math::

   q(S, h) = s_0(S)\,h + s_1(S) + w(h)\,r(\ln S, \ln h), \qquad w(h) = 1 + h / h_w

with the following stages.

.. list-table::
   :header-rows: 1

   * - Stage
     - Form
     - Fitted with
   * - Effort line
     - s0(S0) and s1(S0) through the points at h = 1 and h = 4 at S0
     - two-point line
   * - Slew regression
     - s0(S) and s1(S) anchored at S0, on the basis S and ln S
     - ``LinearRegression`` without intercept over every fit point
   * - Residual
     - r in ps divided by w(h), h_w = 32, on (ln S, ln h)
     - ``GaussianProcessRegressor``, constant times anisotropic Matern 5/2 plus white noise, ``random_state`` 7, 4 restarts

S0 is the index slew nearest the FO4 output transition of the flavour's INVx2. For the R flavour at TT the FO4 transition is 21.14 ps, so S0 is 20 ps.

The weight w(h) is the reason the fit holds at large loads. The effort line through h = 1 and h = 4 does not extend straight to the largest index load, because delay at S0 bends across the range. On INVx2_R the fall delay at 20 ps rises 1.95 ps/fF between h = 1 and h = 4 and 1.71 ps/fF between 46 and 92 fF, so the residual grows roughly in proportion to h. A stationary kernel on ln h cannot follow such a residual with few points, and the weight divides the growth out. The weight multiplies the kernel by w(h) w(h'), so the residual stays additive in ps and a negative delay is still allowed.

The settings live in ``configs/asap7.toml`` under ``[plan]`` and ``[model]``.

Reference plan
--------------

An arc state is measured at 23 points, each with a rising and a falling input transient. Index positions refer to the cell's own shipped grid, and 240 ps is the midpoint of its last slew interval.

.. list-table::
   :header-rows: 1

   * - Slew
     - Loads
   * - S0
     - C_in, 4 C_in, largest index load
   * - 5 ps (index 0)
     - index loads 0, 3, 6
   * - 80 ps (index 4)
     - index loads 0, 2, 4, 6
   * - 160 ps (index 5)
     - index loads 0, 1, 2, 4, 6
   * - 240 ps (position 5.5)
     - index loads 0, 2
   * - 320 ps (index 6)
     - index loads 0, 1, 2, 3, 4, 6

Choice of plan, basis and kernel
--------------------------------

The placement, the slew basis, the kernel and the weight were chosen by ``python -m exgp study --kit asap7 --corner tt`` on INVx2_ASAP7_75t_R and NAND3xp33_ASAP7_75t_R (4 arc states). The study measures every point of the 7 by 7 shipped grid, h = 1 and h = 4 at every index slew, the points of every candidate placement, and development points drawn uniformly in (ln S, ln C) with the study's own seed (``[study] dev_seed``), off the grid lines in both axes. Each candidate is fitted on its plan's points and scored at every grid and development point that its plan did not use. The score is the worst error as a share of the bound, max(5%, 2 ps), over the 4 arc states, both edges and both quantities. No gate or acceptance point takes part.

The choice was made twice. The first study had 24 development points over the whole grid and scored 288 candidates (``reports/study.first.candidates.csv``). It chose placement D (21 points, S0 and the slews 5, 80, 160 and 320 ps at 3, 4, 5 and 6 index loads), the basis S and ln S, Matern 5/2 and h_w = 16, at a worst of 0.547 for the model and 0.544 for the written table. Without the weight no candidate met the bound (best 1.446).

A dense sweep of that library with the gate seed then in use (9001) passed everywhere, but its worst point was 0.967 of the bound, a grid point of the refined table at 240 ps and 0.36 fF (NAND3xp33 pin A rise transition, 43.36 ps against 45.56 ps). The first development set had no point in that region, where the output transition at the smallest loads follows the input ramp. The second study added 24 development points drawn in the last slew interval (seed ``dev_seed + 1``), and placements with points at 240 ps. The gate seed was then retired and a new one drawn (``[holdout] seed``), because the dense sweep had steered the choice.

.. list-table:: Second study, worst error as a share of the bound on the development set, basis S and ln S, Matern 5/2
   :header-rows: 1

   * - Placement
     - Points
     - h_w = 8
     - h_w = 16
     - h_w = 32
   * - D, the first choice
     - 21
     - 0.690
     - 0.675
     - 0.635
   * - H, D with 240 ps at index loads 0 and 2 (chosen)
     - 23
     - 0.604
     - 0.555
     - 0.535
   * - I, D with 240 ps at index load 0 and 320 ps at one load fewer
     - 21
     - 0.830
     - 0.700
     - 0.749
   * - J, D with 240 ps at index loads 0, 1 and 3 and 320 ps at one load fewer
     - 23
     - 0.625
     - 0.571
     - 0.599
   * - K, fewer loads at 80 to 240 ps
     - 20
     - 1.854
     - 2.128
     - 2.456

The second study scored 90 candidates: the five placements, the bases S, S and S squared, and S and ln S, Matern 5/2 and 3/2, and h_w = 8, 16 and 32 (``reports/study.candidates.csv``). The best was H with the basis S, Matern 5/2 and h_w = 32 at 0.513, but its neighbours at h_w = 16 and 8 scored 0.592 and 0.630. H with S and ln S, Matern 5/2 and h_w = 32 scored 0.535 for the model and 0.535 for the written table, with neighbours of 0.555 and 0.604, and was taken.

Windows, steps and solver options
---------------------------------

Every transient starts from the DC operating point of its start vector, and its input ramps at 5 ps. The stop time is 5 ps plus the ramp plus 2.5 times a transition estimate plus 10 ps, and the step is the smaller of the ramp and the estimate divided by 40, held between 0.1 and 5 ps. The estimate is the output transition of the pin-capacitance run of the same pin and edge, scaled up with the load and never below it. A window whose measurement is missing, or whose output ends more than 1% of VDD from its rail, is doubled, at most three times. The decks use KLU, ``abstol=1e-9`` and ``chgtol=1e-16``.

The options were compared with a finer run at four points of the first arc state of every cell in R, L and SL (the grid corners at 5 and 320 ps with the smallest load, 320 ps with the largest, and 40 ps at the middle load), by ``python -m exgp study --fine-only`` on 2026-12-20. The finer run takes a fifth of the plan's step and twice its window. A tenth, as in the two studies, stalled AOI22xp5_R with a "Timestep too small" error. Over 288 values the largest difference was 0.222%, on XOR2xp5_SL fall transition at 40 ps and 2.88 fF (20.357 against 20.312 ps), and the same point of XOR2xp5_L differed by 0.141%. Every other value was within 0.094%. With a sixtieth of the edge in place of a fortieth, these two points still differed by 0.108% and 0.104%, so the options were kept and the two points are listed as misses of the 0.1% rule. A shorter window and coarser step (2.0 times the estimate and a 25th of the edge) moved 31 of the 288 values by more than 0.1%, up to 0.646%, and was not taken. The comparison is ``reports/study.fine_step.csv``. The two studies' own comparisons at a tenth of the step on INVx2_R and NAND3xp33_R gave at most 0.073%.

The second study's direct sweep took 24.6 CPU seconds for 230 transients on INVx2 and 99.5 CPU seconds for 690 transients on NAND3xp33.
