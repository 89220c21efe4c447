# Gate recall, asap7 at ff

Written by `python -m exgp study --bias --kit asap7 --corner ff`. The development set (every grid point and cell centre of each arc state's written grid that its plan did not use, the acceptance points and more random points in the last slew interval, drawn with the study's own seed) is split by cell with `[study.recall] split_seed`, the same at every corner. The bias score and the [[fallback]] entries are chosen on the choosing half; the mode verdict and the recall are judged on the held-out half. The models are those of the run's first round with no [[fallback]] entry, fitted as the run fits them from the cached plan points.

Choosing half: AOI22xp5_ASAP7_75t_L, AOI22xp5_ASAP7_75t_SL, INVx2_ASAP7_75t_R, INVx2_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_R, NAND3xp33_ASAP7_75t_L, NOR2x1_ASAP7_75t_R, NOR2x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_L

Held-out half: AOI22xp5_ASAP7_75t_R, INVx2_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_SL, NAND3xp33_ASAP7_75t_R, NAND3xp33_ASAP7_75t_SL, NOR2x1_ASAP7_75t_L, XOR2xp5_ASAP7_75t_R, XOR2xp5_ASAP7_75t_SL

## Bias score, chosen on the choosing half: leave_one_out

The configuration's `[holdout] bias_score` is disagreement, and the gate below uses it.

| method | points run | arc states that miss | found | found per point run | mean capture | on the held-out half: miss | found |
|---|---|---|---|---|---|---|---|
| centres | 86 | 1 | 0 | 0.0000 | 0.690 | 0 | 0 |
| spread | 107 | 1 | 0 | 0.0000 | 0.477 | 0 | 0 |
| leave_one_out | 108 | 1 | 1 | 0.0093 | 0.593 | 0 | 0 |
| disagreement | 113 | 1 | 0 | 0.0000 | 0.611 | 0 | 0 |
| acceptance | 1201 | 1 | 0 | 0.0000 | 0.895 | 0 | 0 |
| spread_four | 197 | 1 | 0 | 0.0000 | 0.501 | 0 | 0 |
| gate with four spread points | 283 | 1 | 0 | 0.0000 | 0.746 | 0 | 0 |
| gate with leave_one_out | 301 | 1 | 1 | 0.0033 | 0.845 | 0 | 0 |
| gate with disagreement | 306 | 1 | 0 | 0.0000 | 0.849 | 0 | 0 |

## Mode verdict on the held-out half

| flavour | arc states judged | over the bound in transfer mode after the gate | over the bound in reference mode | verdict |
|---|---|---|---|---|
| SL | 13 | 0 | 0 | transfer |

## Recall of the gate on the held-out half

| mode | arc states judged | over the bound | flagged by the gate |
|---|---|---|---|
| reference | 28 | 0 of 28 | not measured (0 of 0 cases, fewer than 20) |
| transfer | 13 | 0 of 13 | not measured (0 of 0 cases, fewer than 20) |

## Recall on planted biases

A bump of 1.2 times the bound, Gaussian in ln S and ln C with half a cell's width, is added at the centre of each cell of the written grid to the cached direct values of a held-out arc state of `[study.recall] sample`; the arc state is fitted on its plan's raised points and gated on them. A bump that the refit holds within the bound at every development point is not counted. CPU seconds per arc state are the gate's points times 0.443 s, this corner's mean per point of the development set.

| mode | gate | bumps planted | counted | flagged | recall | points per arc state | CPU s per arc state |
|---|---|---|---|---|---|---|---|
| reference | today's gate | 216 | 78 | 21 | 0.27 (21 of 78 cases) | 6.0 | 2.7 |
| reference | four bias-ranked points | 216 | 78 | 24 | 0.31 (24 of 78 cases) | 8.0 | 3.5 |
| reference | today's gate with the acceptance points | 216 | 78 | 25 | 0.32 (25 of 78 cases) | 33.2 | 14.7 |
| transfer | today's gate | 108 | 92 | 6 | 0.07 (6 of 92 cases) | 6.0 | 2.7 |
| transfer | four bias-ranked points | 108 | 92 | 9 | 0.10 (9 of 92 cases) | 8.0 | 3.5 |
| transfer | today's gate with the acceptance points | 108 | 92 | 38 | 0.41 (38 of 92 cases) | 31.9 | 14.1 |

## Arc states over the bound on the development set

- AOI22xp5_ASAP7_75t_SL/B1/negative/A10_A20_B21/ff (transfer, choosing half): fall_transition table 98.98 ps against ngspice 94.06 ps (+4.93 ps, 4.70 ps allowed) at 320 ps, 2.88 fF, 1.047 of the bound; gate did not flag it; reference mode 0.566

Development set: 6596 ngspice CPU s counting each point as first simulated; a direct 7 by 7 sweep of the same arc states would cost about 1825 s at the same mean per point.
