# Holdout of the R flavour at TT

Runs: `bash .ci/run` on a clean clone of commit 74b9c2d beside a copy of shared/, with an empty HOME, under `taskset -c 0,1`, 2026-12-20 (the gate and acceptance sweep), and `python -m exgp run --kit asap7 --corner tt --dense` on the same plan, model and gate seed, 2026-12-20 (the dense sweep). Cells: INVx2_ASAP7_75t_R and NAND3xp33_ASAP7_75t_R, 4 arc states.

Error of the written table against ngspice at every holdout point, as a share of the bound (5% or 2 ps, whichever is larger), over delay and transition:

| Sweep | Flavour | Output edge | Values | Worst | Median |
|---|---|---|---|---|---|
| gate and acceptance | R | fall | 280 | 0.390 | 0.070 |
| gate and acceptance | R | rise | 280 | 0.421 | 0.108 |
| dense | R | fall | 1692 | 0.428 | 0.071 |
| dense | R | rise | 1692 | 0.535 | 0.115 |

The gate takes the larger of the model's and the table's error. Worst gate share per arc state in the CI run:

| Arc state | Share | Worst point |
|---|---|---|
| INVx2_ASAP7_75t_R/A/negative/only | 0.401 | cell_fall, model 40.13 ps against 40.95 ps at 15 ps, 20.16 fF |
| NAND3xp33_ASAP7_75t_R/A/negative/B1_C1 | 0.478 | cell_rise, model 53.03 ps against 54.33 ps at 31.46 ps, 6.585 fF |
| NAND3xp33_ASAP7_75t_R/B/negative/A1_C1 | 0.391 | cell_rise, table 152.45 ps against 155.49 ps at 280 ps, 10.08 fF |
| NAND3xp33_ASAP7_75t_R/C/negative/A1_B1 | 0.392 | cell_rise, table 153.64 ps against 156.71 ps at 280 ps, 10.08 fF |

The dense sweep's worst point was NAND3xp33 pin A rise delay at 320 ps and 11.52 fF, 171.15 ps against 175.85 ps (0.535 of the bound). No arc state was left out.

signoff's comparison with the kit's tables (`models/reference.tt.csv` of the CI run), in percent of the kit's value:

| Flavour | Output edge | Values | Worst | Median |
|---|---|---|---|---|
| R | fall | 966 | 28.25% | 3.71% |
| R | rise | 966 | 11.10% | 2.56% |

signoff's own kit median over both edges was 3.06% (bound 10%). The planted fault `s0_s1_swap` was caught in the same run: the gate left NAND3xp33_ASAP7_75t_R out, and `tests/test_misses.py` failed naming `NAND3xp33_ASAP7_75t_R/A/negative/B1_C1/tt`.
