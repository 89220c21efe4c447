# Gate recall, asap7 at tt

Written by `python -m exgp study --bias --kit asap7 --corner tt`. The development set (every grid point and cell centre of each arc state's written grid that its plan did not use, the acceptance points and more random points in the last slew interval, drawn with the study's own seed) is split by cell with `[study.recall] split_seed`, the same at every corner. The bias score and the [[fallback]] entries are chosen on the choosing half; the mode verdict and the recall are judged on the held-out half. The models are those of the run's first round with no [[fallback]] entry, fitted as the run fits them from the cached plan points.

Choosing half: AOI22xp5_ASAP7_75t_L, AOI22xp5_ASAP7_75t_SL, INVx2_ASAP7_75t_R, INVx2_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_R, NAND3xp33_ASAP7_75t_L, NOR2x1_ASAP7_75t_R, NOR2x1_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_L

Held-out half: AOI22xp5_ASAP7_75t_R, INVx2_ASAP7_75t_L, MAJIxp5_ASAP7_75t_L, MAJIxp5_ASAP7_75t_SL, NAND3xp33_ASAP7_75t_R, NAND3xp33_ASAP7_75t_SL, NOR2x1_ASAP7_75t_L, XOR2xp5_ASAP7_75t_R, XOR2xp5_ASAP7_75t_SL

## Bias score, chosen on the choosing half: disagreement

The configuration's `[holdout] bias_score` is disagreement, and the gate below uses it.

| method | points run | arc states that miss | found | found per point run | mean capture | on the held-out half: miss | found |
|---|---|---|---|---|---|---|---|
| centres | 86 | 5 | 0 | 0.0000 | 0.622 | 3 | 0 |
| spread | 114 | 5 | 2 | 0.0175 | 0.645 | 3 | 0 |
| leave_one_out | 88 | 5 | 0 | 0.0000 | 0.370 | 3 | 0 |
| disagreement | 118 | 5 | 0 | 0.0000 | 0.531 | 3 | 1 |
| acceptance | 1237 | 5 | 0 | 0.0000 | 0.805 | 3 | 0 |
| spread_four | 241 | 5 | 3 | 0.0124 | 0.702 | 3 | 1 |
| gate with four spread points | 327 | 5 | 3 | 0.0092 | 0.839 | 3 | 1 |
| gate with leave_one_out | 288 | 5 | 2 | 0.0069 | 0.799 | 3 | 0 |
| gate with disagreement | 318 | 5 | 2 | 0.0063 | 0.823 | 3 | 1 |

## Mode verdict on the held-out half

| flavour | arc states judged | over the bound in transfer mode after the gate | over the bound in reference mode | verdict |
|---|---|---|---|---|
| L | 9 | 2 | 0 | reference |

## Recall of the gate on the held-out half

| mode | arc states judged | over the bound | flagged by the gate |
|---|---|---|---|
| reference | 32 | 0 of 32 | not measured (0 of 0 cases, fewer than 20) |
| transfer | 9 | 3 of 9 | not measured (1 of 3 cases, fewer than 20) |

## Recall on planted biases

A bump of 1.2 times the bound, Gaussian in ln S and ln C with half a cell's width, is added at the centre of each cell of the written grid to the cached direct values of a held-out arc state of `[study.recall] sample`; the arc state is fitted on its plan's raised points and gated on them. A bump that the refit holds within the bound at every development point is not counted. CPU seconds per arc state are the gate's points times 0.462 s, this corner's mean per point of the development set.

| mode | gate | bumps planted | counted | flagged | recall | points per arc state | CPU s per arc state |
|---|---|---|---|---|---|---|---|
| reference | today's gate | 216 | 56 | 12 | 0.21 (12 of 56 cases) | 6.0 | 2.8 |
| reference | four bias-ranked points | 216 | 56 | 13 | 0.23 (13 of 56 cases) | 8.0 | 3.7 |
| reference | today's gate with the acceptance points | 216 | 56 | 15 | 0.27 (15 of 56 cases) | 33.2 | 15.3 |
| transfer | today's gate | 108 | 95 | 10 | 0.11 (10 of 95 cases) | 6.0 | 2.8 |
| transfer | four bias-ranked points | 108 | 95 | 19 | 0.20 (19 of 95 cases) | 8.0 | 3.7 |
| transfer | today's gate with the acceptance points | 108 | 95 | 38 | 0.40 (38 of 95 cases) | 32.1 | 14.9 |

## Arc states over the bound on the development set

- INVx2_ASAP7_75t_L/A/negative/only/tt (transfer, held-out half): cell_fall table 42.06 ps against ngspice 45.57 ps (-3.51 ps, 2.28 ps allowed) at 100 ps, 14.4 fF, 1.542 of the bound; gate did not flag it; reference mode 0.509
- NAND3xp33_ASAP7_75t_L/B/negative/A1_C1/tt (transfer, choosing half): rise_transition model 42.26 ps against ngspice 44.56 ps (-2.30 ps, 2.23 ps allowed) at 100 ps, 1.8 fF, 1.034 of the bound; gate did not flag it; reference mode 0.557
- NOR2x1_ASAP7_75t_L/B/negative/A0/tt (transfer, held-out half): cell_rise table 46.62 ps against ngspice 49.31 ps (-2.70 ps, 2.47 ps allowed) at 100 ps, 7.2 fF, 1.094 of the bound; gate did not flag it; reference mode 0.752
- AOI22xp5_ASAP7_75t_L/A2/negative/A11_B11_B20/tt (transfer, choosing half): cell_fall table 41.42 ps against ngspice 43.62 ps (-2.20 ps, 2.18 ps allowed) at 80 ps, 4.32 fF, 1.009 of the bound; gate did not flag it; reference mode 0.608
- AOI22xp5_ASAP7_75t_L/B1/negative/A10_A20_B21/tt (transfer, choosing half): rise_transition table 55.27 ps against ngspice 58.31 ps (-3.05 ps, 2.92 ps allowed) at 120 ps, 2.88 fF, 1.045 of the bound; gate did not flag it; reference mode 0.591
- AOI22xp5_ASAP7_75t_L/B2/negative/A10_A20_B11/tt (transfer, choosing half): cell_fall table 32.62 ps against ngspice 34.78 ps (-2.16 ps, 2.00 ps allowed) at 60 ps, 3.6 fF, 1.079 of the bound; gate flagged it; reference mode 0.570
- AOI22xp5_ASAP7_75t_L/B2/negative/A11_A20_B11/tt (transfer, choosing half): cell_fall table 32.65 ps against ngspice 34.83 ps (-2.18 ps, 2.00 ps allowed) at 60 ps, 3.6 fF, 1.092 of the bound; gate flagged it; reference mode 0.692
- MAJIxp5_ASAP7_75t_L/B/negative/A1_C0/tt (transfer, held-out half): rise_transition model 48.22 ps against ngspice 51.07 ps (-2.85 ps, 2.55 ps allowed) at 100 ps, 1.8 fF, 1.117 of the bound; gate flagged it; reference mode 0.648

Development set: 7461 ngspice CPU s counting each point as first simulated; a direct 7 by 7 sweep of the same arc states would cost about 1904 s at the same mean per point.
