# Gate recall, asap7 at ss

Written by `python -m exgp study --bias --kit asap7 --corner ss`. The development set (every grid point and cell centre of each arc state's written grid that its plan did not use, the acceptance points and more random points in the last slew interval, drawn with the study's own seed) is split by cell with `[study.recall] split_seed`, the same at every corner. The bias score and the [[fallback]] entries are chosen on the choosing half; the mode verdict and the recall are judged on the held-out half. The models are those of the run's first round with no [[fallback]] entry, fitted as the run fits them from the cached plan points.

Choosing half: AOI22xp5_ASAP7_75t_L, AOI22xp5_ASAP7_75t_SL, INVx2_ASAP7_75t_R, INVx2_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_R, NAND3xp33_ASAP7_75t_L, NOR2x1_ASAP7_75t_R, NOR2x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_L

Held-out half: AOI22xp5_ASAP7_75t_R, INVx2_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_SL, NAND3xp33_ASAP7_75t_R, NAND3xp33_ASAP7_75t_SL, NOR2x1_ASAP7_75t_L, XOR2xp5_ASAP7_75t_R, XOR2xp5_ASAP7_75t_SL

## Bias score, chosen on the choosing half: disagreement

The configuration's `[holdout] bias_score` is disagreement, and the gate below uses it.

| method | points run | arc states that miss | found | found per point run | mean capture | on the held-out half: miss | found |
|---|---|---|---|---|---|---|---|
| centres | 86 | 1 | 0 | 0.0000 | 0.557 | 0 | 0 |
| spread | 101 | 1 | 0 | 0.0000 | 0.651 | 0 | 0 |
| leave_one_out | 108 | 1 | 0 | 0.0000 | 0.393 | 0 | 0 |
| disagreement | 124 | 1 | 1 | 0.0081 | 0.724 | 0 | 0 |
| acceptance | 1279 | 1 | 0 | 0.0000 | 0.821 | 0 | 0 |
| spread_four | 197 | 1 | 0 | 0.0000 | 0.718 | 0 | 0 |
| gate with four spread points | 283 | 1 | 0 | 0.0000 | 0.776 | 0 | 0 |
| gate with leave_one_out | 295 | 1 | 0 | 0.0000 | 0.754 | 0 | 0 |
| gate with disagreement | 311 | 1 | 1 | 0.0032 | 0.806 | 0 | 0 |

## Mode verdict on the held-out half

No flavour runs in transfer mode at this corner.

## Recall of the gate on the held-out half

| mode | arc states judged | over the bound | flagged by the gate |
|---|---|---|---|
| reference | 41 | 0 of 41 | not measured (0 of 0 cases, fewer than 20) |

## Recall on planted biases

A bump of 1.2 times the bound, Gaussian in ln S and ln C with half a cell's width, is added at the centre of each cell of the written grid to the cached direct values of a held-out arc state of `[study.recall] sample`; the arc state is fitted on its plan's raised points and gated on them. A bump that the refit holds within the bound at every development point is not counted. CPU seconds per arc state are the gate's points times 0.556 s, this corner's mean per point of the development set.

| mode | gate | bumps planted | counted | flagged | recall | points per arc state | CPU s per arc state |
|---|---|---|---|---|---|---|---|
| reference | today's gate | 324 | 83 | 16 | 0.19 (16 of 83 cases) | 6.0 | 3.3 |
| reference | four bias-ranked points | 324 | 83 | 21 | 0.25 (21 of 83 cases) | 8.0 | 4.4 |
| reference | today's gate with the acceptance points | 324 | 83 | 27 | 0.33 (27 of 83 cases) | 32.9 | 18.3 |

## Arc states over the bound on the development set

- MAJIxp5_ASAP7_75t_R/B/negative/A0_C1/ss (reference, choosing half): rise_transition model 37.44 ps against ngspice 40.00 ps (-2.56 ps, 2.00 ps allowed) at 100 ps, 0.405 fF, 1.280 of the bound; gate flagged it

Development set: 8950 ngspice CPU s counting each point as first simulated; a direct 7 by 7 sweep of the same arc states would cost about 2288 s at the same mean per point.
