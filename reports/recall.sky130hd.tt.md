# Gate recall, sky130hd at tt

Written by `python -m exgp study --bias --kit sky130hd --corner tt`. The development set (every grid point and cell centre of each arc state's written grid that its plan did not use, the acceptance points and more random points in the last slew interval, drawn with the study's own seed) is split by cell with `[study.recall] split_seed`, the same at every corner. The bias score and the [[fallback]] entries are chosen on the choosing half; the mode verdict and the recall are judged on the held-out half. The models are those of the run's first round with no [[fallback]] entry, fitted as the run fits them from the cached plan points.

Choosing half: sky130_fd_sc_hd__a22oi_1, sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__nor2_1

Held-out half: sky130_fd_sc_hd__maj3_1, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__xor2_1

## Bias score, chosen on the choosing half: disagreement

The configuration's `[holdout] bias_score` is disagreement, and the gate below uses it.

| method | points run | arc states that miss | found | found per point run | mean capture | on the held-out half: miss | found |
|---|---|---|---|---|---|---|---|
| centres | 30 | 0 | 0 | 0.0000 | 0.531 | 0 | 0 |
| spread | 42 | 0 | 0 | 0.0000 | 0.781 | 0 | 0 |
| leave_one_out | 51 | 0 | 0 | 0.0000 | 0.774 | 0 | 0 |
| disagreement | 45 | 0 | 0 | 0.0000 | 0.783 | 0 | 0 |
| acceptance | 513 | 0 | 0 | 0.0000 | 0.688 | 0 | 0 |
| spread_four | 84 | 0 | 0 | 0.0000 | 0.826 | 0 | 0 |
| gate with four spread points | 114 | 0 | 0 | 0.0000 | 0.826 | 0 | 0 |
| gate with leave_one_out | 123 | 0 | 0 | 0.0000 | 0.862 | 0 | 0 |
| gate with disagreement | 117 | 0 | 0 | 0.0000 | 0.829 | 0 | 0 |

## Mode verdict on the held-out half

No flavour runs in transfer mode at this corner.

## Recall of the gate on the held-out half

| mode | arc states judged | over the bound | flagged by the gate |
|---|---|---|---|
| reference | 13 | 0 of 13 | not measured (0 of 0 cases, fewer than 20) |

## Recall on planted biases

A bump of 1.2 times the bound, Gaussian in ln S and ln C with half a cell's width, is added at the centre of each cell of the written grid to the cached direct values of a held-out arc state of `[study.recall] sample`; the arc state is fitted on its plan's raised points and gated on them. A bump that the refit holds within the bound at every development point is not counted. CPU seconds per arc state are the gate's points times 0.709 s, this corner's mean per point of the development set.

| mode | gate | bumps planted | counted | flagged | recall | points per arc state | CPU s per arc state |
|---|---|---|---|---|---|---|---|
| reference | today's gate | 108 | 20 | 6 | 0.30 (6 of 20 cases) | 6.0 | 4.3 |
| reference | four bias-ranked points | 108 | 20 | 6 | 0.30 (6 of 20 cases) | 8.0 | 5.7 |
| reference | today's gate with the acceptance points | 108 | 20 | 6 | 0.30 (6 of 20 cases) | 37.7 | 26.7 |

## Arc states over the bound on the development set

None.

Development set: 5588 ngspice CPU s counting each point as first simulated; a direct 7 by 7 sweep of the same arc states would cost about 973 s at the same mean per point.
