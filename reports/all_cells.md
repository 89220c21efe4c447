# All six cells in R, L and SL at TT

Run: `bash .ci/run` on a clean clone of commit cfcfbeb beside a copy of shared/, with an empty HOME, under `taskset -c 0,1` (two cores), 2026-12-20. It took 45 min 41 s, of which `exgp run` took 39.6 min. Every figure below is from that run.

All 18 cells passed the gate and were written, 84 arc states and the default arcs of AOI22xp5 and MAJIxp5. signoff's `liberty`, `logic` (18 of 18), `arcs` (885 of 885 items) and `reference` checks passed, and the planted fault was caught.

## Transfer mode

tau (mean INVx2 delay slope per unit h at S0 = 20 ps) was 2.4423 ps in R, 2.2906 ps in L and 2.1513 ps in SL. None of the 56 L and SL arc states met its gate in transfer mode. As a share of the bound, the transfer gates ranged over 1.08 to 2.54 in L (median 1.93) and 1.77 to 4.82 in SL (median 3.44), worst at 280 ps and middle loads. All 56 were characterised again in reference mode and passed.

## Holdout

Worst gate share (the larger of the model's and the written table's error over the bound, 5% or 2 ps) per cell, flavour and output edge, over delay and transition at every gate and acceptance point:

| Cell | R rise | R fall | L rise | L fall | SL rise | SL fall |
|---|---|---|---|---|---|---|
| INVx2 | 0.277 | 0.401 | 0.616 | 0.376 | 0.258 | 0.427 |
| NAND3xp33 | 0.478 | 0.323 | 0.620 | 0.554 | 0.479 | 0.470 |
| NOR2x1 | 0.377 | 0.495 | 0.692 | 0.681 | 0.443 | 0.478 |
| AOI22xp5 | 0.556 | 0.558 | 0.625 | 0.652 | 0.472 | 0.611 |
| XOR2xp5 | 0.389 | 0.608 | 0.457 | 0.754 | 0.390 | 0.667 |
| MAJIxp5 | 0.477 | 0.674 | 0.682 | 0.800 | 0.452 | 0.803 |

Error of the written table alone, per flavour and edge:

| Flavour | Edge | Values | Worst | Median |
|---|---|---|---|---|
| R | rise | 2522 | 0.523 | 0.079 |
| R | fall | 2522 | 0.674 | 0.079 |
| L | rise | 2360 | 0.692 | 0.087 |
| L | fall | 2360 | 0.801 | 0.083 |
| SL | rise | 2222 | 0.479 | 0.066 |
| SL | fall | 2222 | 0.803 | 0.075 |

## Kit comparison

signoff's kit median over all written tables was 2.25% (bound 10%). Per flavour, from its `models/reference.tt.csv` over both edges: R 2.53%, L 2.08%, SL 2.05%. The worst single values are fall delays at the highest index slews and the smallest load, for example NAND3xp33_ASAP7_75t_R pin C at index (10, 0), 33.10 ps against the kit's 25.81 ps, and AOI22xp5_ASAP7_75t_L pin B1 at index (8, 0), 9.66 ps against 4.58 ps. The kit's library names a driver waveform (PreDriver20.5) for its inputs, while exgp and signoff drive a straight ramp, and this comparison does not tell that difference apart from others. In SL the worst values are against kit values near zero, such as 4.00 ps against 0.025 ps on AOI22xp5_ASAP7_75t_SL pin B1.
