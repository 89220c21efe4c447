# sky130hd at TT, FF and SS

The six sky130hd cells were characterised at TT, FF and SS in reference mode on the netlists of `signoff extract signoff/sky130hd.toml` with the `libs.tech/combined` device models, in the release build of commit 86c44c3 (`make lib`, then `make release-check`, on all 8 cores from an empty build folder on 2026-12-22, `reports/release.md`). All six were written at TT, four at FF and none at SS. FF and SS are left out whole and stand in `signoff/pending` with their measured errors, and `signoff run signoff/sky130hd.toml` judges TT alone (SIGNOFF OPEN: liberty open on `buf_2` and `dfxtp_1` at TT and on both corners, arcs 295 of 295, reference 6.11%).

## Corners

The holdout rows are those of every arc state that the gate ran, written or left out, from `build/sky130hd/reports/corners.md` of that build.

| Figure | TT | FF | SS |
|---|---|---|---|
| cells written | 6 of 6 | 4 of 6 (`inv_2` and `xor2_1` left out by the gate) | 0 of 6 (five left out by the gate, `maj3_1` by signoff's arcs check) |
| signoff kit median, extracted netlists | 6.11% of 21,512 entries (bound 10%) | 20.07% of 19,812 entries of the four written cells, over the 20% of `exgp kit-median` | 10.48% of 6,084 entries of `maj3_1` alone, before its leave-out |
| worst and median holdout share, fall output | 0.996 and 0.087 | 1.371 and 0.096 | 1.970 and 0.163 |
| worst and median holdout share, rise output | 0.708 and 0.056 | 0.917 and 0.043 | 2.754 and 0.101 |
| fit points per arc state | 36 | 36 | 36 |
| holdout points per arc state | 38.7 (37 to 40) | 40.0 (37 to 42) | 39.7 (39 to 41) |
| ngspice CPU seconds | 947 over 4,536 points | 821 over 4,510 | 1,510 over 4,142 |
| wall time of `exgp run` | 452 s | 342 s | 752 s |

The FF figure comes from `signoff run signoff/sky130hd.toml --only reference` with an FF corner added to a copy of the configuration in the release build's folder, read by `python -m exgp kit-median --kit sky130hd --corner ff`. The SS figure comes from the same kind of run on the SS library of `maj3_1` alone, written on 2026-12-22 by `exgp run` with the characterisation code of this build before `maj3_1` got its `[[omit]]` entry.

The leave-outs at FF are a table miss of `inv_2` in the last slew interval (`cell_fall` 62.73 ps against ngspice 67.35 ps at 1,287.69 ps and 22.42 fF, 1.37 of the bound, with both axes held at 13 points) and a model miss of `xor2_1` at the smallest slews (`cell_rise` 70.97 ps against 81.93 ps at 11.48 ps and 0.77 fF, 2.68 of the bound, where the written table gives 80.31 ps). At SS the gate finds model misses at slews of 11.9 to 23.6 ps and loads of 0.5 to 2.5 fF on `inv_2`, `nor2_1`, `a22oi_1` and `xor2_1`, between the grid's first two slews (10 and 28.2 ps), and on the rise transition of `nand3_1` at 2,689 ps and 40 fF. signoff's arcs check then found `maj3_1` pin B with A = 1 and C = 0 at 726.5 ps against 691.8 ps between grid points (+34.7 ps, 34.6 ps allowed). Each error stands in `signoff/pending` in full.

## Kit comparison at FF and SS

`python -m exgp study-models --kit sky130hd --corner CORNER --build build/sky130hd` drew 448 grid positions of the written cells from signoff's comparison (seed 5301) and ran the four tables of each directly on both model sets of the kit, on the same extracted netlists and at the same grid points. It ran on 2026-12-22 on libraries byte-equal to those of the release build at FF and on the SS library of `maj3_1` before its leave-out. The median error against the kit's tables, absolute and signed:

| Corner | Tables | Written library | Direct, `libs.tech/combined` | Direct, `libs.tech/ngspice` |
|---|---|---|---|---|
| FF | all 1,792 | 18.86%, +18.86% | 18.86%, +18.86% | 9.33%, -5.59% |
| FF | `cell_rise` | 26.79%, +26.79% | 26.66%, +26.66% | 9.00%, +5.27% |
| FF | `cell_fall` | 17.78%, +17.78% | 17.43%, +17.43% | 10.84%, -10.50% |
| FF | `rise_transition` | 28.82%, +28.82% | 28.45%, +28.45% | 7.88%, -2.98% |
| FF | `fall_transition` | 7.74%, +7.74% | 7.39%, +7.39% | 9.94%, -9.30% |
| SS | all 1,792 | 11.55%, -11.55% | 11.56%, -11.56% | 3.98%, -2.05% |
| SS | `cell_rise` | 7.86%, -7.86% | 7.87%, -7.87% | 2.80%, +2.13% |
| SS | `cell_fall` | 16.65%, -16.65% | 17.02%, -17.02% | 5.73%, -5.57% |
| SS | `rise_transition` | 4.96%, -4.92% | 5.03%, -4.98% | 1.89%, +1.47% |
| SS | `fall_transition` | 19.66%, -19.66% | 20.33%, -20.33% | 10.40%, -10.39% |

The written library follows the direct runs on its own model set to within 0.7 points at every table, so the distance to the kit is not in the thresholds, units, axes or netlist of the run. With `libs.tech/ngspice` the same decks come within 9.33% (FF) and 3.98% (SS) of the kit, so the cause is the model set. At FF the combined set's pull-up is slower (rise tables +27% to +29% against +5% and -3%), and at SS its pull-down (fall tables -17% and -20%). signoff fixes `libs.tech/combined` for sky130, so both corners are named in `[kit_comparison] unlike_kit` with these figures, and `exgp kit-median` holds their kit comparison to 20%. FF misses that at 20.07%, and SS has no written cell, so neither corner is released. The study's CPU was 158 and 193 s at FF and 717 and 719 s at SS for the kit's and the other model set.

## Effort report at TT

From `build/sky130hd/reports/effort_summary.tt.md` of the release build (`python -m exgp effort --kit sky130hd --corner tt --build build/sky130hd`). tau and p_inv are those of `inv_2` at S0 = 53.13 ps; Vt is read from a drain-current sweep of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` at inv_2's widths, and the figures are per micron of width.

| tau ps | p_inv | gamma | Vt n / p V | kappa eq. 19 n / p | kappa measured n / p |
|---|---|---|---|---|---|
| 10.906 | 2.774 | 3.407 | 0.739 / 0.863 | 1.699 / 1.920 | 3.997 / 1.345 |

| Cell | Arc states | g | p | C_p / C_in | Chapter g, gamma 2 / measured | Chapter p |
|---|---|---|---|---|---|---|
| `inv_2` | 1 | 1.00 | 2.77 | 0.55 | 1.00 / 1.00 | 2.77 |
| `nand3_1` | 3 | 1.50 (1.47 to 1.52) | 5.12 (4.39 to 5.68) | 1.62 | 1.67 / 1.45 | 8.32 |
| `nor2_1` | 2 | 1.80 (1.72 to 1.88) | 4.43 (3.97 to 4.90) | 1.09 | 1.67 / 1.77 | 5.55 |
| `a22oi_1` | 12 | 1.95 (1.61 to 2.15) | 7.04 (5.03 to 9.14) | 2.12 | no estimate | no estimate |
| `xor2_1` | 4 | 3.88 (3.73 to 4.09) | 9.22 (6.41 to 11.60) | 0.82 | 4.00 / 4.00 | 11.09 |
| `maj3_1` | 6 | 1.86 (1.69 to 2.08) | 20.23 (18.38 to 22.12) | 1.03 | no estimate, whole cell of two stages | no estimate |

`maj3_1` is a majority stage and an output inverter, so its g and p are those of the whole cell. `python -m exgp check-effort --kit sky130hd --corner tt --build build/sky130hd` compared one arc state of each cell with a direct two-load run, and the largest difference was 0.242% (`inv_2`) against the tolerance of 0.5%.

## Pin capacitance check at TT

`python -m exgp check-pincap --kit sky130hd --corner tt --build build/sky130hd` drove every input of the six cells with `inv_2`. The driver's delay missed the bound on 1 of 30 edges (`inv_2` A rise, -8.38 ps, 1.61 of the bound) and its transition on 18 of 30 (largest `nor2_1` B rise, -19.32 ps, 5.38 of the bound), so 14 of 15 pins stand in `signoff/pending` as `exgp:arc:<cell>/<pin>/capacitance/tt`. A capacitance off by a factor of 1.35 either way is caught on 30 of 30 edges. The check does not run at FF and SS, where `inv_2` is left out (`exgp:kit2`).

## Paths at TT

From `build/sky130hd/reports/paths.tt.md` of the release build (`python -m exgp path --kit sky130hd --corner tt --build build/sky130hd`). OpenSTA's max analysis with the side inputs held by `set_case_analysis` is gated at 10% of a transistor-level ngspice run of the same chain on the extracted netlists, and the SDF that OpenSTA writes is read back.

| Case | Input edge | ngspice ps | OpenSTA max ps | Difference | Min ps | Estimate ps |
|---|---|---|---|---|---|---|
| `sky130hd_chain` (40 ps into 10 fF) | rise | 364.60 | 365.34 | +0.20% | 350.19 | 388.24 |
| `sky130hd_chain` | fall | 499.20 | 471.72 | -5.50% | 468.21 | 443.89 |
| `sky130hd_branching` (150 ps into 20 fF) | rise | 662.39 | 657.70 | -0.71% | 631.76 | 604.15 |
| `sky130hd_branching` | fall | 968.59 | 946.57 | -2.27% | 936.94 | 866.63 |

`sky130hd_chain` holds only cells of the CI sample and runs in CI on the sample's libraries. `sky130hd_branching` (`inv_2`, `a22oi_1`, `maj3_1`, `nor2_1` and `nand3_1`, with fanout off the path at the first and third stage) runs in the release build: G 9.239, B 16.435, H 5.171, F 785.1, D_F 25.70, P 41.73 and tau (D_F + P) 735.4 ps, with a best stage count of 4.23 for its five stages.
