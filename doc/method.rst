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
     - r in ps divided by w(h), h_w = 16, on (ln S, ln h)
     - ``GaussianProcessRegressor``, constant times anisotropic Matern 5/2 plus white noise, ``random_state`` 7, 4 restarts

S0 is the index slew nearest the FO4 output transition of the flavour's INVx2. For the R flavour at TT the FO4 transition is 21.14 ps, so S0 is 20 ps.

The weight w(h) is the reason the fit holds at large loads. The effort line through h = 1 and h = 4 does not extend straight to the largest index load, because delay at S0 bends across the range. On INVx2_R the fall delay at 20 ps rises 1.95 ps/fF between h = 1 and h = 4 and 1.71 ps/fF between 46 and 92 fF, so the residual grows roughly in proportion to h. A stationary kernel on ln h cannot follow such a residual with few points, and the weight divides the growth out. The weight multiplies the kernel by w(h) w(h'), so the residual stays additive in ps and a negative delay is still allowed.

The settings live in ``configs/asap7.toml`` under ``[plan]`` and ``[model]``.

Reference plan
--------------

An arc state is measured at 21 points, each with a rising and a falling input transient. Index positions refer to the cell's own shipped grid.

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
   * - 320 ps (index 6)
     - index loads 0, 1, 2, 3, 4, 6

Choice of plan, basis and kernel
--------------------------------

The placement, the slew basis, the kernel and the weight were chosen by ``python -m exgp study --kit asap7 --corner tt`` on INVx2_ASAP7_75t_R and NAND3xp33_ASAP7_75t_R (4 arc states). The study measures every point of the 7 by 7 shipped grid, h = 1 and h = 4 at every index slew, and 24 development points drawn uniformly in (ln S, ln C) with the study's own seed (``[study] dev_seed``), off the grid lines in both axes. Each candidate is fitted on its plan's points and scored at every measured grid and development point that its plan did not use. The score is the worst error as a share of the bound, max(5%, 2 ps), over the 4 arc states, both edges and both quantities. No holdout or gate point of the later acceptance sweep takes part, so those points stay unseen by this choice.

The study of 2026-12-20 scored 288 candidates: six placements, four bases (S; S and S squared; ln S; S and ln S), three kernels (RBF, Matern 5/2, Matern 3/2) and four weights (none, h_w = 8, 16, 32). Its full output is ``reports/study.candidates.csv``.

.. list-table:: Best score per placement (study of 2026-12-20)
   :header-rows: 1

   * - Placement
     - Points
     - Best worst error
     - With
   * - A, the plan's first placement (S0; 5, 80 ps at 3 loads; 160 ps at 4; 320 ps at 5)
     - 18
     - 0.744
     - S and ln S, Matern 5/2, h_w = 16
   * - B, A with 40 ps at 2 loads
     - 20
     - 0.720
     - S, Matern 5/2, h_w = 16
   * - D, the chosen placement
     - 21
     - 0.524
     - S and ln S, Matern 3/2, h_w = 16
   * - E, A with 10 ps at index load 3
     - 19
     - 0.691
     - S and ln S, Matern 5/2, h_w = 16
   * - F, E with 40 ps at index load 2
     - 20
     - 0.587
     - S, Matern 5/2, h_w = 16
   * - G, F with 160 and 320 ps spread over other loads
     - 21
     - 1.105
     - S, Matern 3/2, h_w = 32

Without the weight no candidate met the bound (best 1.446). With it the best per weight was 0.547 (h_w = 8), 0.524 (16) and 0.539 (32), so the choice is not on a narrow optimum. Per kernel the best was 0.861 (RBF), 0.539 (Matern 5/2) and 0.524 (Matern 3/2), and per basis 0.587 (S), 0.577 (S and S squared), 0.756 (ln S) and 0.524 (S and ln S).

For the six best candidates the study also refined the grid and scored the written table through bilinear lookup at the same points. D with S and ln S, Matern 5/2 and h_w = 16 scored 0.547 for the model and 0.544 for the table, worst at NAND3xp33 pin A rise transition at 191.0 ps and 0.394 fF, a development point. It was taken over the Matern 3/2 candidate (0.524 model, 0.593 table) because the written table is what signoff and STA read.

Windows, steps and solver options
---------------------------------

Every transient starts from the DC operating point of its start vector, and its input ramps at 5 ps. The stop time is 5 ps plus the ramp plus 2.5 times a transition estimate plus 10 ps, and the step is the smaller of the ramp and the estimate divided by 40, held between 0.1 and 5 ps. The estimate is the output transition of the pin-capacitance run of the same pin and edge, scaled up with the load and never below it. A window whose measurement is missing, or whose output ends more than 1% of VDD from its rail, is doubled, at most three times. The decks use KLU, ``abstol=1e-9`` and ``chgtol=1e-16``.

The study repeated four points per cell (the grid corners at 5 and 320 ps with the smallest load, 320 ps with the largest, and 40 ps at the middle load) at a tenth of the step and twice the window. Over 32 values (delay and transition of both edges) the largest difference was 0.073%, within the 0.1% that the options must hold. The comparison is ``reports/study.fine_step.csv``.

The study's direct sweep took 21.7 CPU seconds for 174 transients on INVx2 and 121.7 CPU seconds for 522 transients on NAND3xp33.
