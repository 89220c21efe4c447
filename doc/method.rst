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

S0 is the index slew nearest the FO4 output transition of the flavour's INVx2. For the R flavour at TT the FO4 transition is 16.675 ps, so S0 is 20 ps.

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

A cell whose written load axis starts below its shipped one (manual, Liberty writer) is also measured at every added load at each slew that runs index load 0: INVx2 at 0.36 and 0.72 fF and NOR2x1 at 0.36 fF, 10 and 5 more points per arc state, in transfer mode as well. Predicted from the shipped plan alone, the added loads left INVx2_R, INVx2_L and NOR2x1_R out at TT, INVx2_R by 7.83 ps in ``rise_transition`` at 280 ps and 0.45 fF (32.88 ps in ngspice), where the output follows the input ramp.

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

Plan of the second kit
----------------------

sky130hd runs its own plan, basis and kernel, chosen by ``python -m exgp study --kit sky130hd --corner tt --build build/sky130hd --cells inv_2 nand3_1 nor2_1`` on 2026-12-21 with the study's own seed (``[study] dev_seed`` 4701 and 4702 in ``configs/sky130hd.toml``), on the netlists of ``signoff extract``. The development set of those 6 arc states is built as for ASAP7. The direct sweep took 29.5 CPU seconds for 231 transients on ``inv_2``, 153.1 for 701 on ``nand3_1`` and 50.2 for 467 on ``nor2_1``. S0 is 53.1 ps, the index slew nearest the 64.3 ps FO4 transition of ``inv_2``.

The choice took three rounds. The first scored the ASAP7 candidates and four more of 24 points. The ASAP7 plan H missed by 2.25 times the bound at best (basis S, Matern 5/2, h_w = 16), and no candidate came below 2.23. The worst points lay between the index loads of 38 and 331 fF at slews above 650 ps, and at 122 ps, which the plan never visits. The load axis spans 660 times its smallest value here, against 64 times in ASAP7, so the second round added placements with the load between those two (index 5) and the middle slew (index 3). It chose R, the only one that met the bound. A TT run with R then left ``inv_2`` out, its gate point at 316.6 ps and 14.35 fF at 1.042 of the bound in ``rise_transition``, where R has no point at the index load of 12.9 fF above 122 ps. The third round added T and U, which fill that load at 282 and 651 ps, and because the gate had steered it, the gate seed 9101 was retired for 9102. The third round scored 96 candidates: eight placements of 23 to 37 points, the bases S and S with ln S, Matern 5/2 and 3/2, and h_w = 8, 16 and 32 (``reports/sky130hd/study.candidates.csv``).

.. list-table:: Third round, worst error as a share of the bound on the development set, basis S and ln S, Matern 5/2
   :header-rows: 1

   * - Placement
     - Points
     - h_w = 8
     - h_w = 16
     - h_w = 32
   * - H, the ASAP7 plan
     - 23
     - 2.741
     - 3.101
     - 3.323
   * - L, H with S0 at the smallest load
     - 24
     - 2.317
     - 2.317
     - 2.509
   * - S, 122 and 282 ps at loads 0, 2 and 5, load 5 at 651 and 1,500 ps
     - 26
     - 2.068
     - 2.428
     - 2.893
   * - Q, 122 ps at loads 0, 2 and 5, load 5 at every slew from 282 ps
     - 30
     - 1.402
     - 1.457
     - 2.349
   * - P, Q with load 5 at 10 ps and at the last-interval centre
     - 31
     - 1.586
     - 1.969
     - 2.437
   * - R, 10 ps at loads 0, 2, 4 and 6, 23 ps at load 0, 122 ps at loads 0, 1, 3 and 5, load 5 from 282 ps
     - 34
     - 1.238
     - 1.076
     - 0.927
   * - T, R with load 3 at 282 and 651 ps (chosen)
     - 36
     - 1.094
     - 1.037
     - 0.918
   * - U, T with the centre of 282 to 651 ps at load 3
     - 37
     - 1.096
     - 0.982
     - 0.959

T with S and ln S, Matern 5/2 and h_w = 32 scored 0.918 for the model and 0.946 for the written table, and was taken. The runner-up on the same placement, Matern 3/2, scored 0.933 and 0.956 and is the gate's second model. The worst development point of both is ``inv_2`` fall transition at 131 ps and 30.3 fF. The margin is small and the neighbours at h_w = 16 and 8 miss, so the choice rests on this one development set, and the gate and the full acceptance sweep on all six cells judge it. The fine-step comparison at four points of each cell's first arc state, at a fifth of the plan's step and twice its window, differed by at most 0.206%. The bias score of the gate's bias-ranked points is the one that the ASAP7 bias study chose, and was not studied on sky130hd.

Transfer plan and model
-----------------------

Which flavour and corner tries a transfer, and with which plan, slew axis and correction, was chosen by ``python -m exgp study --transfer --kit asap7 --corner CORNER`` (``exgp/transfer_study.py``) on 2026-12-20 and again on 2026-12-21 on the choosing half of the split, at TT for L and SL from R, and at FF and SS for each flavour from the same flavour at TT. The tables are ``reports/transfer_study.tt.md``, ``transfer_study.ff.md`` and ``transfer_study.ss.md``, as the runs of 2026-12-21 wrote them. The priors are fitted as the run fits them: the reference plan at TT with the ``[model]`` settings. At FF and SS the prior of an L arc state is, as in the run, the TT transfer model from R where that model holds the bound on the TT development set (26 of 28 arc states), and the reference-mode model elsewhere.

The development set is measured directly at the new corner for every arc state of all six cells: the reference plan's 23 points (so every candidate plan, and the fallback, is among them), the 49 grid points, the 11 centres of the last slew and last load interval, and 24 random points off the grid, half of them in the last slew interval, drawn with the study's own seed (``[study.transfer] dev_seed``, 4301 and 4302; the gate's seed is 9002). That is 88 points per arc state. The direct runs took 3,215 ngspice CPU seconds at FF, 4,501 at SS and 2,409 at TT for L and SL, counting each point as first simulated. Every candidate is fitted on its plan's points and scored at every development point its plan did not use, against the model and against the written table after refinement. The score of an arc state is its worst share of the bound (5% or 2 ps) over both edges and quantities. The candidates are the five plans of ``[transfer.plans]`` (6 to 12 points, every one within the reference plan), the two slew axes and the three corrections, 30 in all.

A plan holds for a flavour and corner when at least ``least_pass_share`` (80%, the architecture's budget for transfer mode) of the arc states of the choosing half are within the bound at every development point. The choice is the plan of fewest points that holds, then the larger share, then the smaller median. Where none holds, ``[transfer.choice]`` sends the flavour and corner to reference mode and the run makes no transfer attempt there.

The study was run again on 2026-12-21 with every development set split by cell (Choices on half the cells, below): the choice is now made on the choosing half alone, and the held-out half is shown beside it in the same reports. The choices came out as before. The direct runs of that pass took 2,861 ngspice CPU seconds at TT for L and SL, 4,004 at FF and 5,386 at SS, counting each point as first simulated. The table gives the chosen candidate of each flavour and corner, and where none holds the one that held the largest share of the choosing half.

.. list-table:: Best candidates per flavour and corner on the choosing half, with the held-out half beside them (``reports/transfer_study.tt.md``, ``transfer_study.ff.md``, ``transfer_study.ss.md``)
   :header-rows: 1

   * - Corner, flavour
     - Best candidate
     - Choosing half within bound, median and largest worst
     - Held-out half within bound, median worst
     - Mode taken
   * - TT, L from R
     - B (8 points), unscaled, gain
     - 19 of 19, 0.788, 0.904
     - 7 of 9, 0.871
     - transfer, plan B
   * - TT, SL from R
     - B (8 points), unscaled, gain
     - 9 of 15, 0.980, 1.601
     - 6 of 13, 1.001
     - reference
   * - FF, R
     - B (8 points), unscaled, offset
     - 2 of 9, 1.130, 1.415
     - 4 of 19, 1.175
     - reference
   * - FF, L
     - B (8 points), unscaled, offset
     - 7 of 19, 1.175, 1.357
     - 4 of 9, 1.094
     - reference
   * - FF, SL
     - A (6 points), unscaled, offset
     - 14 of 15, 0.719, 1.047
     - 13 of 13, 0.668
     - transfer, plan A
   * - SS, R
     - A (6 points), scaled, gain
     - 0 of 9, 1.952, 2.295
     - 0 of 19, 1.844
     - reference
   * - SS, L
     - B (8 points), unscaled, gain
     - 1 of 19, 1.605, 1.717
     - 0 of 9, 1.663
     - reference
   * - SS, SL
     - A (6 points), unscaled, gain
     - 0 of 15, 1.763, 2.572
     - 0 of 13, 1.824
     - reference

On the whole development set of 2026-12-20 the same candidates held 26 of 28 (TT L), 15 (TT SL), 7 (FF R), 11 (FF L), 27 (FF SL) and at most 2 at SS. At FF plan B held all 15 SL arc states of the choosing half, but plan A, with fewer points, held 14 of 15, over the 80% that the rule asks, and was taken.

The unscaled slew axis held more arc states than the scaled one in 36 of the 45 pairings of plan, flavour and correction at FF and the scaled axis in 3, at TT 11 and 5 of 30, and at SS, where nearly every candidate held none, 4 and 0. At FF on SL, plan A with the offset correction held 27 arc states on the unscaled axis and 1 on the scaled one (median 2.087). Dividing the slew by the tau ratio moves the prior's slew past its fit range at FF (ratio 0.88 to 0.90 here) and below it at SS, where the held prior then stands flat. Without a correction no FF or SS candidate held more than 20 arc states. More points did not always help: at TT on L, plan B held 26 arc states and the 10 and 12-point plans with the same model at most 14, so the choice stands on the study and not on the count of points. SS held nowhere, and the best R candidate at FF held 7. The figures are not comparable with design review R2.7, which scored a global map on 10 unseen points with direct TT values standing in for the prior; here each arc state has its own correction and residual, the prior is a model, and the score covers 76 to 82 unseen points and the written table.

The choice at TT changes what FF can do. In a scratch run of the FF study earlier on 2026-12-20, with every TT prior in reference mode, FF L held all 28 arc states with plan A, unscaled, offset (median 0.745, largest 0.921). With the TT L models from the transfer as priors, the same candidate held 9 and the best 11. Transferring L at TT saves 15 fit points on each of 26 arc states there. Transferring L at FF instead would have saved 17 on each that passes, but every FF transfer arc state whose worst gate point uses more than half of the bound also runs the acceptance sweep (architecture, Budgets), which most of them would (median 0.745), so the configuration takes the transfer at TT.

Gate points that see bias
-------------------------

Two of the gate's six points of each arc state are ranked by a bias score, because the Gaussian process's predictive spread looks where the residual is unsure and not where the mean model is biased. The two candidate scores are the disagreement of the two models that the plan study ranked best and the leave-one-out residual of the nearest fit points (``doc/manual.rst``, Holdout and gate). For an arc state in reference mode the second model is the study's runner-up, the basis S with Matern 5/2 and h_w = 32 (``[holdout] alternative``), on the same fit points. For a transfer the second model is the same transfer on the other slew axis, which the transfer study ranked second for L at TT. The first pass of the study below took the reference runner-up for transfer arc states as well. Fitted to the 8 points of plan B, it found none of the 8 misses at TT.

``python -m exgp study --bias --kit asap7 --corner CORNER`` (``exgp/bias_study.py``) chose between them on 2026-12-20 at TT, FF and SS. It fits the models of the run's first round as the run fits them, from the cached plan points, with the transfer where ``[transfer.choice]`` sends a flavour to it and its priors from the run at TT. The development set of each arc state is every grid point and cell centre of its written grid that the plan did not use, so that every candidate of the gate is measured, with the acceptance set and 12 more random points in the last slew interval drawn with the study's own seed (``[study.bias] dev_seed``, 4501 and 4502; the gate draws with 9003). That came to 16,132 points at TT, 14,876 at FF and 16,099 at SS over the 84 arc states, 5,047, 5,086 and 5,909 ngspice CPU seconds counting each point as first simulated. As in the run, every side state of a pin and sense is given the points that any of them chose. A method finds an arc state's miss when one of its points is over the bound, and the score that finds more misses per point run over the three corners is taken, then the larger mean capture (the largest share at the method's points over the arc state's worst share).

.. list-table:: Arc states whose development set misses, and those found, on the whole development sets of 2026-12-20 (the reports of that run are replaced by those of the choosing halves, below)
   :header-rows: 1

   * - Points of each arc state
     - TT, found of 8
     - FF, found of 1
     - SS, found of 1
     - Points run, three corners
   * - the two last-slew centres
     - 0
     - 0
     - 0
     - 504
   * - two ranked by spread
     - 2
     - 0
     - 0
     - 622
   * - two ranked by leave-one-out residual
     - 0
     - 1
     - 0
     - 637
   * - two ranked by disagreement (taken)
     - 1
     - 0
     - 1
     - 686
   * - the gate before this change: centres and four ranked by spread
     - 4
     - 0
     - 0
     - 1,721
   * - the gate now: centres, two by spread, two by disagreement
     - 3
     - 0
     - 1
     - 1,812
   * - the acceptance set (12 random points and the last-interval centres, not a candidate)
     - 0
     - 0
     - 0
     - 7,295

The disagreement found 2 misses in 686 points run and the leave-one-out residual 1 in 637, so the disagreement was taken, although at FF on its own the leave-one-out residual would have been chosen. The eight arc states that miss at TT are L transfers, worst 1.009 to 1.542 of the bound, and the one at FF is an SL transfer (AOI22xp5_SL pin B1, 1.047 at 320 ps and 2.88 fF). At SS the one arc state that misses is MAJIxp5_R pin B with A = 0 and C = 1 (below), and with this release's model of that cell the two disagreement-ranked points land at 120 ps and 0.45 and 0.54 fF, at 1.148 and 1.096 of the bound. The spread-ranked points there reach 0.476 and the leave-one-out-ranked 0.299, because the leave-one-out shares are largest at the fit points of the grid's edges (5 and 320 ps). ``[holdout] seed`` went from 9002 to 9003 with the new gate.

The new gate is not stronger than the old one everywhere. At TT it found 3 of the 8 transfer misses where four spread-ranked points found 4, and neither found more than half. The eight TT and one FF transfer arc states that missed on the development set were therefore made ``[[fallback]]`` entries with their measured errors, so that the run characterises them in reference mode from the start (``doc/manual.rst``, Transfer mode). Those entries were made on the same points that measured them; the next section makes them again on the choosing half, and sends L at TT to reference mode. The acceptance set of the study's seed found no miss that the new gate missed, but a TT run of commit 7bd1fc8 on 2026-12-20 sent INVx2_L to reference mode, whose worst point was an acceptance point of the gate's seed (150.9 ps, 19.2 fF), so the acceptance sweep at TT is not sampled.

On 2026-12-21 the study ran again on the choosing halves of the split (next section), with the first round fitted without ``[[fallback]]`` entries: ``reports/bias_study.tt.md``, ``bias_study.ff.md`` and ``bias_study.ss.md``. Over the three corners together the choosing halves hold 7 arc states that miss (5 L transfers at TT, the SL transfer at FF and MAJIxp5_R at SS). The leave-one-out residual found 1 of them in 304 points run (AOI22xp5_SL pin B1 at FF, at 320 ps and 2.88 fF, where the leave-one-out shares of the grid's edge are largest) and the disagreement 1 in 355 (MAJIxp5_R at SS), so by the count per point the leave-one-out residual would be taken. The score must also find the arc states that a later check measured out of bound and that the ``omit`` list holds, where the choosing half holds them: MAJIxp5_R pin B at SS is one, and the leave-one-out residual reaches 0.299 of the bound there against 1.148 for the disagreement. ``bias_study.pooled_choice`` takes the scores that find every such arc state first, so the disagreement stays, and ``[holdout] seed`` stays 9003 with the unchanged gate. ``exgp study --bias`` prints that choice once the three corners' CSVs are in its build folder.

``tests/test_bias.py`` holds a made-up arc state whose mean model is raised over the quadrant of slews above about 56 ps and loads below about 1.6 fF. The two disagreement-ranked points find it over the bound and the two spread-ranked points stay inside it.

Choices on half the cells
-------------------------

The studies above chose on the same development points that measured their misses, so their figures say nothing about a cell or a model card that they did not see (design review R4.1, R4.3 and R4.7). Every development set is therefore split by cell into a choosing half and a held-out half (``exgp/split.py``). The kinds of cell are put in an order drawn with ``[study.recall] split_seed``. The first flavour of the kit chooses on the first half of that order and the second flavour on the other half, so that with two flavours or more every kind has cells on both sides, and a further flavour draws its half afresh. The split is the same at every corner and whatever cells a command runs, so that the side states of one pin and sense, which share their points, and a cell's prior at TT stay on one side. The seeds, 5101 for ASAP7 and 5201 for sky130hd, were fixed before the first split study ran and chose nothing. For ASAP7 the choosing half is INVx2, MAJIxp5 and NOR2x1 in R, AOI22xp5, NAND3xp33 and XOR2xp5 in L, and AOI22xp5, INVx2 and NOR2x1 in SL: 9, 19 and 15 of the 28 arc states of each flavour. For sky130hd it is ``a22oi_1``, ``inv_2`` and ``nor2_1``, 15 of its 28 arc states.

``python -m exgp study --transfer`` chooses on the choosing half (Transfer plan and model, above). ``python -m exgp study --bias`` (``exgp/bias_study.py``) fits the models of the run's first round as the run fits them, with no ``[[fallback]]`` entry since it makes them, and the reference-mode model of every arc state that runs in transfer mode. It scores both on the development set of the section above, each at the points its own plan did not use. On the choosing half it chooses the bias score and makes the ``[[fallback]]`` entries. On the held-out half it gives the verdict on each transfer flavour and the gate's recall, in ``reports/recall.asap7.tt.md``, ``recall.asap7.ff.md``, ``recall.asap7.ss.md`` and ``recall.sky130hd.tt.md`` (runs of 2026-12-21 on this commit's code).

The verdict counts the held-out arc states over the bound in transfer mode after the gate's fallback, and those over the bound in reference mode with the fixed plan on the same arc states. A transfer stands only where it leaves no more. The run's gate is taken as it runs: the shared points of each pin and sense with the configured bias score, and the acceptance set where the run adds it, on the acceptance sample and beside a transfer arc state whose worst gate point used more than half of the bound. The study stands in for the run's acceptance points with random points of its own seed.

.. list-table:: Mode verdicts on the held-out half
   :header-rows: 1

   * - Corner, flavour
     - Choosing half
     - Held-out arc states over the bound, transfer after the gate
     - The same, reference mode
     - Verdict
   * - TT, L (plan B)
     - 19 of 19 within the bound
     - 2 of 9 (INVx2_L 1.542, NOR2x1_L pin B 1.094 of the bound, neither flagged)
     - 0 of 9
     - reference
   * - FF, SL (plan A)
     - 14 of 15 within the bound
     - 0 of 13
     - 0 of 13
     - transfer

L at TT therefore runs in reference mode: it held every arc state of the choosing half and still left two held-out misses that its gate did not see. Its eight ``[[fallback]]`` entries are gone with it. SL at FF keeps its transfer: no held-out arc state missed in either mode, and its one miss, AOI22xp5_SL pin B1 (1.047 of the bound at 320 ps and 2.88 fF, not flagged), lies in the choosing half and stays a ``[[fallback]]`` entry. With L at TT in reference mode, the FF transfer study was run once more with the reference-mode TT models as the priors of L. Plan A, unscaled, offset then held all 19 choosing arc states of L at FF (median 0.716, largest 0.921) and the 9 held-out ones of its own development set (``reports/transfer_study.ff.md``). That transfer has no held-out verdict yet: the bias study at FF reads the TT models of a TT run made with the new configuration, and that run was not made, so L at FF stays in reference mode.

.. list-table:: The gate's recall on the held-out half, arc states over the bound on the development set and those that the run's gate flags
   :header-rows: 1

   * - Kit, corner, mode
     - Over the bound
     - Flagged
   * - ASAP7 TT, reference
     - 0 of 32
     - not measured (0 cases)
   * - ASAP7 TT, transfer
     - 3 of 9
     - not measured (1 of 3 cases)
   * - ASAP7 FF, reference
     - 0 of 28
     - not measured (0 cases)
   * - ASAP7 FF, transfer
     - 0 of 13
     - not measured (0 cases)
   * - ASAP7 SS, reference
     - 0 of 41
     - not measured (0 cases)
   * - sky130hd TT, reference
     - 0 of 13
     - not measured (0 cases)

Real misses are too few to measure a recall, so the gate is also judged on planted biases. For each held-out arc state of ``[study.recall] sample`` (one per cell kind, the acceptance sample of FF and SS), a bump of 1.2 times the bound, Gaussian in ln S and ln C with a standard deviation of half the cell's width on each axis, is added to the cached direct values at the centre of every cell of the written grid, 36 per arc state. The arc state is refitted on its plan's raised points, with its second model for the bias score, its gate points are chosen on the refit, and it is compared at every raised development point. A bump that the refit holds within the bound everywhere is not counted. Today's gate is compared with two larger ones at the same points: four bias-ranked points in place of two, and today's gate with the acceptance set of the study's seed. The CPU seconds are the points times the corner's mean CPU seconds per development point.

.. list-table:: Recall on planted biases, counted bumps flagged, and points per arc state
   :header-rows: 1

   * - Kit, corner, mode
     - Counted of planted
     - Today's gate (6 points)
     - Four bias-ranked points (8)
     - With the acceptance set (about 33)
   * - ASAP7 TT, reference
     - 56 of 216
     - 0.21 (12)
     - 0.23 (13)
     - 0.27 (15)
   * - ASAP7 TT, transfer
     - 95 of 108
     - 0.11 (10)
     - 0.20 (19)
     - 0.40 (38)
   * - ASAP7 FF, reference
     - 78 of 216
     - 0.27 (21)
     - 0.31 (24)
     - 0.32 (25)
   * - ASAP7 FF, transfer
     - 92 of 108
     - 0.07 (6)
     - 0.10 (9)
     - 0.41 (38)
   * - ASAP7 SS, reference
     - 83 of 324
     - 0.19 (16)
     - 0.25 (21)
     - 0.33 (27)
   * - sky130hd TT, reference
     - 20 of 108
     - 0.30 (6)
     - 0.30 (6)
     - 0.30 (6)

What the gate can see. Its six points find a local bias of 1.2 times the bound at the centre of one grid cell in about one case of five, and the acceptance set, at five times the points, adds little in reference mode. A bump is counted only where the refit misses, so most counted bumps lie between fit points, where a point of the gate lands in the same cell only by chance: the two last-slew centres cover 2 of the 36 cells, and the spread- and bias-ranked points follow the model, not the bump. The gate sees what is large across a cell row or column (a biased mean model in a quadrant, ``tests/test_bias.py``), the last slew interval, and the region where the two models disagree. It does not see a bias confined to one cell of the grid away from those, and such a bias of up to about 1.2 times the bound can pass into a written library. That is why a transfer stands only on the held-out verdict, and why the acceptance sweep at TT runs on every arc state. No gate is made smaller by these figures.

What a user gets after changing a model card. The studies' choices hold for the cards whose digests ``[study] cards`` records. On another card the run takes reference mode for every flavour and the acceptance sweep on every arc state, and says why (``doc/manual.rst``, Transfer mode), until the studies have run on the new card. The cost of the studies is in ``doc/cost.rst``.

Sampling chosen by the surrogate
--------------------------------

The fixed plan gives every arc state the points that the hardest arc state needs. The architecture's loop lets each arc state ask for its own: a seed of 8 points in reference mode (h = 1 and h = 4 at S0, the four corners of the index box and the midpoint of the last slew interval at two middle loads, ``seed_points`` in ``exgp/sampling.py``), never a stop at the seed, so that a 6-parameter mean fitted to 8 points is not taken for converged (design review R2.1), rounds of 2 points in the cell's one ngspice process, and count limits of the fixed plan's 23 points (36 for sky130hd) in reference mode and 12 in transfer mode, where the seed is the chosen transfer plan and a transfer that reaches 12 points without stopping falls back to reference mode with its points (R3.2). The first round fits the model as ``[model]`` does; each later round starts the optimiser once from the kernels of the round before, which costs about a quarter of a fit with 4 restarts. The manual lists the four scores (Sampling plan): ``spread_and_bias`` is the architecture's, the predictive deviation times w(h) over the bound together with the gate's bias score on the written grid; ``bias`` takes the bias score alone on the kit's grid, a grid interval from every point run; ``plan`` takes the bias score alone over the fixed plan's own points; ``checked`` ranks the fixed plan's points the same way but stops on the error of the model of the round before at the points that the last round ran, a direct measure of the model's error at points it had not seen.

``python -m exgp study --sampling`` (``exgp/sampling_study.py``) judges them on the development set of the bias study at each corner with the fixed plan's own points added, split by cell as in Choices on half the cells. The loop's points do not depend on the threshold, only where it stops, so the loop runs once per score at the least threshold of ``[study.sampling] thresholds`` (0.2 to 3.0 of the bound), and each larger threshold stops each arc state at the first decision whose value falls below it. Each arc state is fitted as the run fits it on the points it keeps, and its written tables are compared with the development set. A candidate is taken only where it leaves no more arc states of the choosing half over the bound than the fixed plan and costs less CPU (the points at the cell's mean ngspice CPU per point, and the round fits), and it stands only where it leaves no more of the held-out half over the bound. The studies ran on 2026-12-21 on the code of commit 73a3bb3, the four of them at once on 8 cores and on 6 once the two-core CI run took two, and their reports are in ``reports/sampling.md``.

.. list-table:: The fixed plan and each score's candidate nearest it on the choosing half (runs of 2026-12-21, ``reports/sampling.md``)
   :header-rows: 1

   * - Kit, corner
     - Plan
     - Mean fit points
     - Over the bound, choosing half
     - Over the bound, held-out half
     - CPU s, choosing half
   * - ASAP7 TT
     - fixed plan
     - 23.0
     - 0 of 43
     - 0 of 41
     - 462
   * - ASAP7 TT
     - spread_and_bias 0.7
     - 23.0
     - 26 of 43
     - 24 of 41
     - 645
   * - ASAP7 TT
     - bias 0.2
     - 23.0
     - 18 of 43
     - 15 of 41
     - 628
   * - ASAP7 TT
     - plan 0.2
     - 22.3
     - 1 of 43
     - 3 of 41
     - 598
   * - ASAP7 TT
     - checked 0.3
     - 22.9
     - 0 of 43
     - 1 of 41
     - 623
   * - ASAP7 FF
     - fixed plan
     - 17.5
     - 0 of 43
     - 0 of 41
     - 341
   * - ASAP7 FF
     - spread_and_bias 0.5
     - 22.5
     - 17 of 43
     - 17 of 41
     - 669
   * - ASAP7 FF
     - bias 0.2
     - 23.0
     - 5 of 43
     - 7 of 41
     - 615
   * - ASAP7 FF
     - plan 0.2
     - 21.1
     - 1 of 43
     - 2 of 41
     - 619
   * - ASAP7 FF
     - checked 0.5
     - 18.4
     - 0 of 43
     - 0 of 41
     - 512
   * - ASAP7 SS
     - fixed plan
     - 23.0
     - 1 of 43
     - 0 of 41
     - 540
   * - ASAP7 SS
     - spread_and_bias 0.7
     - 22.9
     - 28 of 43
     - 30 of 41
     - 733
   * - ASAP7 SS
     - bias 0.3
     - 23.0
     - 7 of 43
     - 10 of 41
     - 681
   * - ASAP7 SS
     - plan 0.2
     - 22.0
     - 0 of 43
     - 2 of 41
     - 663
   * - ASAP7 SS
     - checked 0.5
     - 22.8
     - 0 of 43
     - 1 of 41
     - 715
   * - sky130hd TT
     - fixed plan
     - 36.0
     - 0 of 15
     - 0 of 13
     - 353
   * - sky130hd TT
     - spread_and_bias 3
     - 28.4
     - 15 of 15
     - 13 of 13
     - 446
   * - sky130hd TT
     - bias 3
     - 10.1
     - 15 of 15
     - 13 of 13
     - 125
   * - sky130hd TT
     - plan 3
     - 10.2
     - 15 of 15
     - 13 of 13
     - 122
   * - sky130hd TT
     - checked 0.2
     - 36.0
     - 3 of 15
     - 1 of 13
     - 410

What the loop can see. Neither the predictive deviation nor the bias score says where a sparse model is wrong, and the models' own error at points they have not seen stays above the bound until the plan is nearly complete. With ``spread_and_bias`` the deviation times w(h) stays near the bound or above it at the largest loads, so at every threshold up to 0.7 the loop ran each ASAP7 arc state at TT to its 23 points, and with the points it chose there its tables left 26 of 43 choosing and 24 of 41 held-out arc states over the bound, where the fixed plan's 23 points left none; on sky130hd at 36 points it left 15 of 15 and 12 of 13. The bias score falls below a threshold where the two models agree, and two models fitted to the same sparse points agree where both are wrong: with ``bias`` and ``plan`` at thresholds of 2 and 3 the loop stopped at 9 to 13 points on average and left 40 to 43 of each half's arc states over the bound at TT and SS and 15 of 15 and 13 of 13 on sky130hd; at FF 28 or 29 were over, the SL arc states stopping within the bound at their transfer seed. On ASAP7, ``plan`` at 0.2 and ``checked`` at 0.2 to 0.5 came level with the fixed plan's misses on the choosing half or within 1 of them, but only at 22 to 23 points per reference-mode arc state, because the error of the round before at the new points fell below those thresholds only near the count limit, and their round fits (2.5 to 8.6 CPU s per arc state for ``checked`` at 0.2) cost more than the points they saved. On sky130hd ``checked`` at 0.2 ran every arc state to its 36 points and still left 3 of 15 over the bound. At FF, ``checked`` at 0.5 left no arc state over the bound on either half, at 18.4 points on average, but its SL arc states, which the fixed plan runs in transfer mode with 6 points and which the loop took from that seed, took 9.6 on average, so it cost 512 CPU s on the choosing half against 341 for the fixed plan. No candidate saved CPU at the fixed plan's misses at any corner, so no threshold was taken and none was judged on the held-out half: every corner keeps the fixed plan (``[sampling] score``), and the goal of at most 12 fit points per arc state in reference mode is not met.

Before these scores were fixed, the gate shares of INVx2, NAND3xp33 and NOR2x1 in R at TT were looked at, in runs on 2026-12-21 with scratch scripts that are not committed, for ``spread_and_bias``, ``bias`` and ``plan`` with and without four restarts in every round and on the written or the kit's grid, and for ``checked`` at two thresholds. Those cells lie on both halves of the split, so those looks were not held out; they chose the four scores and the kernels carried from round to round, not a threshold. The side state's sibling model as its prior, which the architecture names as a further choice of this study, is not built.

A miss at SS
------------

An outside holdout at the release-2 review found the SS R library's MAJIxp5 pin B with A = 0 and C = 1 over the bound in ``rise_transition`` at 106.5 ps and 0.51 fF. ``tests/test_ss_point.py`` runs that point directly and fits the arc state as the run does. On 2026-12-20 it gave 43.88 ps in ngspice against 41.24 ps in the table (-2.64 ps against 2.19 ps allowed, 1.20 times the bound), the same as the review's 43.85 ps at a 0.02 ps step.

The error is the model's and not the grid's. At 55 direct points between 80 and 160 ps and between 0.36 and 1.08 fF, run by a scratch script on 2026-12-20 that is not committed, the model itself missed by up to 1.35 times the bound at loads of 0.45 to 0.6 fF and slews of 100 to 130 ps, and the written table by up to 1.32 times. Both fit loads on either side, 0.36 and 0.72 fF, came within 0.8 of the bound. The residual's Gaussian process of that quantity fitted a length scale of 0.059 in ln h (about a sixth of the octave between the two fit loads) with its white noise at the upper bound of 0.01. Between the fit loads it therefore falls back to zero, and the prediction is the mean model, which lies 2 to 3 ps low there. The other three quantities of the arc state fitted length scales of 0.44 to 1.83. With the length scale held at 0.69 or more, the same points came within 0.51 of the bound, but that is a change of the model and has not been through the plan study or the gate at every corner. ``python -m exgp run --kit asap7 --corner ss --dense`` on the six R cells, run on 2026-12-20 with a copy of the configuration without the omit entry, compared the 28 R arc states and their 7 default arcs with ngspice at 6,663 points (a point counted once per arc). It found that arc state over the bound at 5 of its 217 points, all in ``rise_transition`` (100 ps at 0.405 and 0.495 fF, 120 ps at 0.45, 0.54 and 2.88 fF, worst 1.28 of the bound at 100 ps and 0.405 fF), and no other. The next worst was MAJIxp5_R pin C with A = 0 and B = 1, at 0.861. The arc state therefore stands in the ``omit`` list with its measured error, MAJIxp5_R is left out at SS, and ``signoff/pending`` lists it.

Windows, steps and solver options
---------------------------------

Every transient starts from the DC operating point of its start vector, and its input ramps at 5 ps. The stop time is 5 ps plus the ramp plus 2.5 times a transition estimate plus 10 ps, and the step is the smaller of the ramp and the estimate divided by 40, held between 0.1 and 5 ps. The estimate is the output transition of the pin-capacitance run of the same pin and edge, scaled up with the load and never below it. A window whose measurement is missing, or whose output ends more than 1% of VDD from its rail, is doubled, at most three times. The decks use KLU, ``abstol=1e-9`` and ``chgtol=1e-16``.

The options were compared with a finer run at four points of the first arc state of every cell in R, L and SL (the grid corners at 5 and 320 ps with the smallest load, 320 ps with the largest, and 40 ps at the middle load), by ``python -m exgp study --fine-only`` on 2026-12-20. The finer run takes a fifth of the plan's step and twice its window. A tenth, as in the two studies, stalled AOI22xp5_R with a "Timestep too small" error. Over 288 values the largest difference was 0.222%, on XOR2xp5_SL fall transition at 40 ps and 2.88 fF (20.357 against 20.312 ps), and the same point of XOR2xp5_L differed by 0.141%. Every other value was within 0.094%. With a sixtieth of the edge in place of a fortieth, these two points still differed by 0.108% and 0.104%, so the options were kept and the two points are listed as misses of the 0.1% rule. A shorter window and coarser step (2.0 times the estimate and a 25th of the edge) moved 31 of the 288 values by more than 0.1%, up to 0.646%, and was not taken. The comparison is ``reports/study.fine_step.csv``. The two studies' own comparisons at a tenth of the step on INVx2_R and NAND3xp33_R gave at most 0.073%.

The second study's direct sweep took 24.6 CPU seconds for 230 transients on INVx2 and 99.5 CPU seconds for 690 transients on NAND3xp33.

Device figures and output capacitance
-------------------------------------

The drain-current deck (``exgp/decks/drain.sp``) sweeps V_GS of a three-fin device of each flavour and type in 5 mV steps, with the pMOS source and bulk at VDD. A 1 mV or 0.5 mV step moved the extracted Vt by at most 0.05 mV in any flavour. A step of 0.1 mV makes the transconductance noisy, because ngspice prints six significant digits.

C_p is read as -Im(I)/omega of the source that forces the output, at 8 bias points from 0 to VDD (every 0.1 V at TT) averaged by the trapezoid rule, with the switching pin held at 0 and at VDD and the two averaged. Against 57 bias points the worst arc state of R was off by 0.32% with 8 points, 1.1% with 5 and 3.6% with 3. The frequency is 1 kHz, and each point is also read at 100 Hz and 10 kHz and must agree within 0.1%. Over every point of the 18 cells the three differed by at most 0.0004%. The kit's extracted resistance shows only from 100 GHz. The internal nodes of a series stack, reached through devices that are off or weakly on, drop out between about 100 kHz and 10 GHz, so there is no flat region in the GHz range. The 1 kHz value is the slow limit, an upper bound for switching. On NOR2x1_R pin A with B = 0 it is 0.744 fF, against 0.705 fF at 1 GHz and 0.702 fF from equal 20 ps up and down ramps forced on the output.

The method was compared with a second simulation. An ideal 1 fF capacitor added at the output of INVx2_R and of both NOR2x1_R arc states raised C_p by 1.000000 fF, and ``tests/test_devices.py::test_added_capacitor_seen_on_ngspice`` repeats this on INVx2_R within 1%. A transient estimate of INVx2_R from forced 20 ps ramps, (q_up - q_down) / (2 VDD), gave 0.3573 fF against 0.3579 fF from the ``.ac`` run. That estimate was run once while the method was chosen, and no test repeats it.

Effort check tolerance
----------------------

The report's effort line and the check's direct run go through the same two efforts, so they differ only by the model's residual at its own fit points and by the step of two different decks. ``python -m exgp check-effort --all`` on a build of 2026-12-20 compared g and p of both edges of all 84 arc states. The largest difference was 0.224% (AOI22xp5_R pin B1, side state A1 = 0, A2 = 1, B2 = 1), and every other arc state was within 0.21%. The tolerance is 0.5%, about twice that. On the release build of commit 5546db7, whose libraries are byte-equal to the committed ones and whose effort report is that of ``reports/effort.md``, the same command on 2026-12-23 found at most 0.216% (MAJIxp5_R pin B, side state A = 1, C = 0), and the rise and fall g or p of every arc state differ by at least 1.98% (AOI22xp5_R pin B2, side state A1 = 0, A2 = 0, B1 = 1). So no arc state is too close to reveal a swapped edge at twice the tolerance, and the sample takes the arc state of each cell and flavour with the largest difference. Both planted faults were run on a copy of the build of 2026-12-20. The exchange of s0 and s1 moved g of NAND3xp33_R pin A by 212 to 320%, and C_p in place of C_in moved g of that arc by 159% and p of INVx2_R by 142%.

Pin capacitance
---------------

Each input pin is ramped at 20 ps for both edges, with the other inputs at the pin's first side state and the output at the smallest index load, and three charges are taken from the input source: up to the input's delay threshold, over the input ramp, and over the whole transient. Each is divided by the share of VDD that the input has covered by its end. The charge up to the delay threshold sets the FO4 load of the reference inverter, so S0 and the windows of the arc runs come from it. The written ASAP7 ``rise_capacitance`` and ``fall_capacitance`` are the charge over an input edge of the first index slew at or above the flavour's FO4 transition at that corner (``[pincap] written = "edge"``), and ``capacitance`` is the larger of the two. That edge is 20 ps, the slew of the first runs, in every flavour at TT and FF and for SL at SS, and 40 ps for R and L at SS, whose FO4 transitions are 22.8 and 20.6 ps; those two flavours run the pin transients again at 40 ps.

The receivers' Miller charge flows while their own outputs switch. The path figures of this section fit the view that most of it flows after the driver has crossed its delay threshold, whatever the receiver drives, and slows the tail of the driver's edge. A next stage at fanout four is slow enough to respond to that tail, while OpenSTA passes on the sharper edge of the table. The charge up to the delay threshold therefore times a chain of INVx2 at fanout four about 20% fast. Charge over the whole transient counts the Miller charge even where it arrives after the edge. Charge over an edge as long as the flavour's FO4 transition counts what a driver of that strength delivers while it is still switching. In the FO4 chain of R at TT it times the first stage 11 to 15% slow and the later stages 7 to 14% fast (``reports/paths.md``), so the chain holds on balance. A probe of the waveforms bears this view out (scratch script on 2026-12-23, not committed). INVx2_R at TT was driven by a straight ramp of 10 or 80 ps into one INVx2 input that drives one more, or into four that each drive four. The ideal capacitor per input that gives the driver the same 50% delay as the real inputs came out 0.81 to 0.87 fF, and the one that gives it the same 10 to 90% transition 1.03 to 1.40 fF, where the committed R library at TT writes 1.045 fF (fall) and 1.090 fF (rise). The shape of the edge moves the next stage too. A straight ramp of the same 10 to 90% transition as the real edge timed the receiving INVx2 -6.5 to +4.6% against the real edge where the driver's input was 10 ps, and +9.2 to +13.9% where it was 80 ps, whose edge starts slowly and ends fast. On the release libraries of commit c25f1b7, with every pin's rise and fall capacitance replaced by each definition in turn and the tables unchanged, the max analysis of the path cases came out as follows (scratch scripts on 2026-12-22, not committed; the carry cases at FF with the chain deck's shunt).

.. list-table:: Max analysis against ngspice with each capacitance, worst case of each group
   :header-rows: 1

   * - Corner
     - Cases
     - up to the delay threshold
     - whole transient
     - input edge of 20 ps
     - input edge of 40 ps
   * - TT
     - FO4 chains
     - -20.9 to -15.2%
     - +1.5 to +4.0%
     - -6.2 to +2.0%
     -
   * - TT
     - the other six
     - -11.9 to +0.4%
     - +2.6 to +10.9%
     - -4.8 to +5.4%
     -
   * - FF
     - FO4 chains
     - -16.9 to -13.4%
     - +2.4 to +4.5%
     - +1.0 to +3.2%
     -
   * - FF
     - the other seven
     - -9.8 to +3.6%
     - +3.6 to +11.7%
     - -0.8 to +8.5%
     -
   * - SS
     - FO4 chains
     - -24.0 to -17.8%
     - +0.5 to +3.0%
     - -14.1 to -2.0%
     - -4.1 to +2.2%
   * - SS
     - the other three
     - -13.0 to -3.9%
     - +6.0 to +9.0%
     - -6.5 to +0.5%
     - +0.1 to +5.8%

Only the edge charge holds every case within 10%; the 40 ps column ran SL at 40 ps as well, where the rule takes 20 ps. These cases chose the definition, so they are not held out. The charge over a 20 ps edge of the pin-capacitance study (``reports/pincap_study.md``), which placed each definition as an ideal load on one INVx2, is the same quantity at TT. A pair of a driver and its receivers timed through the written tables instead put the needed capacitance at 0.8 to 1.2 times the threshold charge for every pin, far from the 1.33 times that the FO4 chain of INVx2_R needs at TT, because one stage does not show the slow tails that every stage of a chain passes on. sky130hd writes the same edge charge. Its path cases did not choose the definition: the FO4 chains, the chains and pairs at fanout one and the ``small_load`` cases of sky130hd were written for this check and timed on both definitions (``reports/sky130hd.md``). With the threshold charge (the release libraries of commit 5546db7), the FO4 chains came out -16.3 to -18.3% and every other sky130hd case -0.6 to -5.5%. The kit's own TT library timed the FO4 chains -13.86 to -16.54% in ``exgp path`` of the release build of ``reports/release.md``. With the edge charge every sky130hd case holds, from -2.68% (``sky130hd_fo4_chain_20ps``) to +8.53% (``sky130hd_fanout_one_pair_80ps``). The edge is 122.5 ps at TT and FF and 223.6 ps at SS, the first slew of the kit's grid of ``inv_2`` at or above its FO4 transition of 64.3, 56.4 and 88.1 ps; the written tables add 87.8 ps between the kit's 53.1 and 122.5 ps, which the rule does not take. For ``inv_2`` pin A at TT the written 4.695 fF (rise) and 4.650 fF (fall) lie within 1.1% of the charge over the whole swing, against 3.868 and 3.634 fF up to the delay threshold. Over every pin, edge and corner the written value is -20.2% (``maj3_1`` pin B, fall, FF) to +7.9% (``xor2_1`` pin B, rise, TT) from the charge over the whole swing (``build/sky130hd/reports/run.CORNER.json`` of the release build).

The written value depends on its edge. ``tests/test_pin_capacitance.py`` checks the three windows on a synthetic current pulse just inside and just outside each, and the choice of the edge on a grid with the FO4 transition below, at and above an index slew. The ``integ`` measure on the deck's own step (a 40th of the ramp) is within 0.2% of a known capacitor. signoff holds ``capacitance`` within a factor of 1.35 of charge over the whole swing and now compares it. ``build/reports/run.CORNER.json`` keeps the three charges, the edge and the written value of every pin.

One capacitance per edge cannot serve receivers of every load, and the written edge charge times paths at light fanout slow. A path is at light fanout when every stage before the last drives the next stage's path pin and no other input, whatever the last stage drives: the chains at fanout one (``fanout_one_chain_*``), a cell driving one INVx2 input that drives nothing or one more (``fanout_one_pair_*``, ``small_load_*``, ``nand3_fanout_one_320ps``, ``aoi22_one_input_20ps``), and an INVx2 driving only NOR2x1 pin A, whose output drives four INVx2 inputs that drive nothing (``nor2_four_inputs_20ps``). In the release build of ``reports/release.md`` (``reports/paths.md``) these 14 cases missed 10% on 15 of their 28 input edges at TT, 22 at FF and 19 at SS, at worst +17.68% (``fanout_one_pair_SL``, rising input), +19.71% (``small_load_320ps``, rising) and +16.83% (``nor2_four_inputs_20ps``, rising). The kit's own libraries of the flavour and corner, timed in the same OpenSTA run against the same ngspice runs, missed 10% on 28, 26 and 17 of the same edges, at worst +26.97%, +25.04% and +29.89% (each ``small_load_320ps``, falling input). That is the measured reason for a class bound: ``configs/kits/asap7.toml`` holds an ASAP7 path at light fanout to 20%, twice the path bound, and every case holds it, the nearest ``small_load_320ps`` at FF, 0.29 points inside. Every other path keeps 10%: the FO4, branched and carry chains and ``two_flavours`` came out -7.46 to +6.05% at TT, -0.92 to +8.05% at FF and -3.84 to +6.64% at SS, where the kit's libraries came out +4.71 to +13.86%, +6.22 to +14.55% and +2.20 to +9.69%. sky130hd gives no class bound: every sky130hd case holds 10%, up to +8.53%, and the kit's library times its cases at fanout one -9.38 to +2.02% (``reports/sky130hd.md``). The table below compares the written edge charge with two other definitions on the CI-sample libraries of commit cdde168, whose cells the release libraries hold as well; the threshold and halfway columns replace every pin's rise and fall capacitance in the written libraries and leave the tables as they are (scratch scripts on 2026-12-22, not committed).

.. list-table:: Max analysis against ngspice, range over the cases and edges of each group, with the count outside 10%
   :header-rows: 1

   * - Corner
     - Cases
     - written edge charge
     - threshold charge
     - halfway between the two
   * - TT
     - FO4 chains
     - -7.5 to +1.2% (0 of 6)
     - -22.3 to -16.1% (6 of 6)
     - -14.9 to -7.5% (4 of 6)
   * - TT
     - chains at fanout one
     - +7.5 to +11.5% (3 of 12)
     - -0.7 to +2.3% (0 of 12)
     - +3.4 to +6.9% (0 of 12)
   * - TT
     - one INVx2 input on the output
     - +9.3 to +17.7% (7 of 10)
     - -0.3 to +5.7% (0 of 10)
     - +4.5 to +10.7% (1 of 10)
   * - FF
     - FO4 chains
     - -0.9 to +2.2% (0 of 6)
     - -18.9 to -14.1% (6 of 6)
     - -9.9 to -6.1% (0 of 6)
   * - FF
     - chains at fanout one
     - +7.8 to +11.7% (7 of 12)
     - +0.3 to +2.5% (0 of 12)
     - +4.0 to +6.8% (0 of 12)
   * - FF
     - one INVx2 input on the output
     - +7.7 to +19.7% (9 of 10)
     - -1.2 to +7.4% (0 of 10)
     - +3.3 to +13.7% (4 of 10)
   * - SS
     - FO4 chains
     - -3.8 to +0.6% (0 of 6)
     - -24.2 to -18.6% (6 of 6)
     - -14.1 to -10.6% (6 of 6)
   * - SS
     - chains at fanout one
     - +7.8 to +11.2% (4 of 12)
     - -1.9 to +1.4% (0 of 12)
     - +3.4 to +5.8% (0 of 12)
   * - SS
     - one INVx2 input on the output
     - +8.9 to +16.6% (9 of 10)
     - -0.5 to +4.8% (0 of 10)
     - +4.2 to +10.0% (1 of 10)

The chains at fanout one are ``fanout_one_chain_*``, and the cases with one INVx2 input on the output are ``fanout_one_pair_*`` and ``small_load_*``. ``fanout_branching`` (``fanout_branching_ss`` at SS) came out -1.4 to +3.9% with the edge charge and down to -12.7% with the threshold charge. No single value per pin and edge holds the FO4 chains and the cases at fanout one within 10% together, so the libraries keep the edge charge, which errs slow on paths at light fanout. A copy of ``small_load.v`` whose receiving INVx2 drives four INVx2 inputs came out +13.8% at TT (320 ps, rising input), against +14.0% for ``small_load_320ps``. Liberty's receiver capacitance of both halves of the input edge (``receiver_capacitance1`` and ``receiver_capacitance2``, design review R4.2, release 3) gives the charge before and after the delay threshold separately, but OpenSTA 3.1.0 does not time with it. A copy of the CI-sample R library at TT with such a group of 9 fF on INVx2 pin A timed ``fanout_one_pair_R`` at 27.099 ps for a falling input, as without it, under ``dmp_ceff_elmore``, ``ccs_ceff`` and ``prima`` (scratch probe on 2026-12-23, not committed). The last two fall back to the table calculator without parasitics and output current tables (``dcalc/CcsCeffDelayCalc.cc`` and ``dcalc/PrimaDelayCalc.cc`` of OpenSTA, read on 2026-12-23), ``ccs_ceff`` takes a receiver's capacitance as constant even with them, and OpenSTA pull request 384 describes the receiver tables as parsed and never used. No library that OpenSTA 3.1.0 reads with these tables is known to hold both kinds of path.

``exgp check-pincap`` checks every input of every written cell in every flavour at the corner it is given, and CI runs it at TT, FF and SS (``reports/pincap_check.md``). The INVx2 of the flavour drives 4 copies of the real pin at S0, and its delay and transition are compared with the written INVx2 tables at 4 times the written capacitance of the edge, a load inside the INVx2 grid now that it starts at 0.36 fF. Delay and transition are both held to the arc bound, max(5% of ngspice, 2 ps). A pin that misses stands in ``signoff/pending`` as ``exgp:arc:CELL/PIN/capacitance/CORNER`` with its measured errors, and the check fails when a miss is not listed with exactly those errors or a listed pin passes. On the release build of commit 5b21cdd the delay came out +0.01 to +1.98 ps against ngspice at TT, -0.17 to +1.74 ps at FF and +0.06 to +3.71 ps at SS, up to 22.6% long, because the written value holds charge that a driver of one fanout sees after its own threshold, and 13 SS edges miss on delay. The transition came out -32.6 to +3.9% at TT, -29.0 to +4.4% at FF and -28.8 to +9.0% at SS (down to -11.12 ps, NOR2x1_R pin B). 15 of 45 pins at TT, 15 of 45 at FF and 20 of 42 at SS miss and are listed.

The 2 ps floor of the bound is loose for an INVx2 delay of 5 to 20 ps. A capacitance off by a factor of 1.35 either way is caught by the delay comparison on none of the 90, 90 and 84 edges at TT, FF and SS, and by the transition comparison on 24, 16 and 37. ``tests/test_pincap.py`` holds the delay catch as a listed miss.
