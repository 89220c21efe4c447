# sky130hd at TT, FF and SS

The six sky130hd cells were characterised at TT, FF and SS in reference mode on the netlists of `signoff extract signoff/sky130hd.toml` with the `libs.tech/combined` device models, in the release build of commit d8af360 (`make lib`, then `make release-check`, on all 8 cores on 2026-12-23 with the ngspice cache of the release build of commit 5546db7 copied into its build folder, `reports/release.md`). Its written capacitance is the charge over an input edge of the first slew of the kit's grid at or above the FO4 transition of `inv_2`, as on ASAP7 (`doc/method.rst`, Pin capacitance). All six cells were written at TT, four at FF and none at SS. FF and SS are left out whole and stand in `signoff/pending` with their measured errors, and `signoff run signoff/sky130hd.toml` judges TT alone (SIGNOFF OPEN: liberty open on `buf_2` and `dfxtp_1` at TT and on both corners, arcs 295 of 295, reference 6.09%).

## Corners

The holdout rows are those of every arc state that the gate ran, written or left out, from `build/sky130hd/reports/corners.md` of that build. Its CPU figures are those of each point as first simulated, most of them in earlier release builds whose points the cache kept.

| Figure | TT | FF | SS |
|---|---|---|---|
| cells written | 6 of 6 | 4 of 6 (`inv_2` and `xor2_1` left out by the gate) | 0 of 6 (five left out by the gate, `maj3_1` by signoff's arcs check) |
| signoff kit median, extracted netlists | 6.09% of 21,080 entries (bound 10%) | 19.96% of 19,380 entries of the four written cells, within the 20% of `exgp kit-median` and over signoff's 10% | 10.48% of 6,084 entries of `maj3_1` alone, before its leave-out |
| worst and median holdout share, fall output | 0.980 and 0.086 | 1.391 and 0.098 | 1.652 and 0.166 |
| worst and median holdout share, rise output | 0.718 and 0.057 | 0.915 and 0.043 | 1.938 and 0.100 |
| fit points per arc state | 36 | 36 | 36 |
| holdout points per arc state | 38.5 (36 to 40) | 39.7 (37 to 43) | 39.7 (39 to 41) |
| ngspice CPU seconds | 1,322 over 4,564 points | 1,201 over 4,522 | 2,277 over 4,179 |

The FF figure comes from `signoff run --only reference` on a copy of the configuration with the FF library of that build added, read by `python -m exgp kit-median --kit sky130hd --corner ff` (2026-12-23). The SS figure comes from the same kind of run on the SS library of `maj3_1` alone, written on 2026-12-22 by `exgp run` with the threshold charge, before `maj3_1` got its `[[omit]]` entry.

The leave-outs at FF are a table miss of `inv_2` in the last slew interval (`cell_fall` 62.67 ps against ngspice 67.35 ps at 1,287.69 ps and 22.42 fF, 1.39 of the bound) and a model miss of `xor2_1` at the smallest slews (`cell_rise` 70.99 ps against 81.93 ps at 11.48 ps and 0.77 fF, 2.67 of the bound). At SS the gate finds misses at slews of 11.9 to 79.4 ps and loads of 0.5 to 2.5 fF on `inv_2`, `nor2_1`, `a22oi_1` and `xor2_1`, and on the rise transition of `nand3_1` at 2,689 ps and 40 fF. signoff's arcs check had found `maj3_1` pin B with A = 1 and C = 0 at 726.5 ps against 691.8 ps between grid points (+34.7 ps, 34.6 ps allowed) on the SS library of 2026-12-22. Each error stands in `signoff/pending` in full.

## Kit comparison at FF and SS

`python -m exgp study-models --kit sky130hd --corner CORNER --build build/sky130hd` drew 448 grid positions of the written cells from signoff's comparison (seed 5301) and ran the four tables of each directly on both model sets of the kit, on the same extracted netlists and at the same grid points. At FF it ran on 2026-12-23 on the FF library of the release build of commit d8af360, and at SS on 2026-12-22 on the SS library of `maj3_1` before its leave-out. The median error against the kit's tables, absolute and signed:

| Corner | Tables | Written library | Direct, `libs.tech/combined` | Direct, `libs.tech/ngspice` |
|---|---|---|---|---|
| FF | all 1,792 | 18.69%, +18.69% | 18.69%, +18.69% | 9.36%, -5.41% |
| FF | `cell_rise` | 26.05%, +26.05% | 25.70%, +25.70% | 8.76%, +5.61% |
| FF | `cell_fall` | 18.18%, +18.18% | 18.01%, +18.01% | 11.18%, -10.95% |
| FF | `rise_transition` | 28.48%, +28.48% | 28.51%, +28.51% | 7.53%, -2.85% |
| FF | `fall_transition` | 6.94%, +6.89% | 7.29%, +7.12% | 9.15%, -8.96% |
| SS | all 1,792 | 11.55%, -11.55% | 11.56%, -11.56% | 3.98%, -2.05% |
| SS | `cell_rise` | 7.86%, -7.86% | 7.87%, -7.87% | 2.80%, +2.13% |
| SS | `cell_fall` | 16.65%, -16.65% | 17.02%, -17.02% | 5.73%, -5.57% |
| SS | `rise_transition` | 4.96%, -4.92% | 5.03%, -4.98% | 1.89%, +1.47% |
| SS | `fall_transition` | 19.66%, -19.66% | 20.33%, -20.33% | 10.40%, -10.39% |

The written library follows the direct runs on its own model set to within 0.7 points at every table, so the distance to the kit is not in the thresholds, units, axes or netlist of the run. With `libs.tech/ngspice` the same decks come within 9.36% (FF) and 3.98% (SS) of the kit, so the cause is the model set. At FF the combined set's pull-up is slower (rise tables +26% to +29% against +6% and -3%), and at SS its pull-down (fall tables -17% and -20%). signoff fixes `libs.tech/combined` for sky130, so both corners are named in `[kit_comparison] unlike_kit` with these figures, and `exgp kit-median` holds their kit comparison to 20%. FF comes within that at 19.96%, but signoff's own reference check holds 10% at FF and refuses `unlike_kit` on a corner of the locked limits, and the gate leaves out `inv_2` at FF; SS has no written cell. Neither corner is released. The study's CPU was 250 and 364 s at FF (2026-12-23) and 717 and 719 s at SS for the kit's and the other model set.

## Effort report at TT

From `build/sky130hd/reports/effort_summary.tt.md` of the release build (`python -m exgp effort --kit sky130hd --corner tt --build build/sky130hd`). tau and p_inv are those of `inv_2` at S0 = 53.13 ps; Vt is read from a drain-current sweep of `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` at inv_2's widths, and the figures are per micron of width. h is the load over the written capacitance, so the edge charge, 1.21 (rise) and 1.28 (fall) times the threshold charge on `inv_2`, which the build before it wrote, gives a larger tau and smaller g and p than that build (tau 10.906 ps, p_inv 2.774).

| tau ps | p_inv | gamma | Vt n / p V | kappa eq. 19 n / p | kappa measured n / p |
|---|---|---|---|---|---|
| 12.997 | 2.366 | 3.407 | 0.739 / 0.863 | 1.699 / 1.920 | 3.925 / 1.321 |

| Cell | Arc states | g | p | C_p / C_in | Chapter g, gamma 2 / measured | Chapter p |
|---|---|---|---|---|---|---|
| `inv_2` | 1 | 1.00 | 2.37 | 0.45 | 1.00 / 1.00 | 2.37 |
| `nand3_1` | 3 | 1.42 (1.40 to 1.45) | 4.31 (3.69 to 4.78) | 1.43 | 1.67 / 1.45 | 7.10 |
| `nor2_1` | 2 | 1.78 (1.75 to 1.81) | 3.74 (3.37 to 4.12) | 0.92 | 1.67 / 1.77 | 4.73 |
| `a22oi_1` | 12 | 1.82 (1.55 to 2.01) | 5.92 (4.23 to 7.68) | 1.90 | no estimate | no estimate |
| `xor2_1` | 4 | 3.50 (3.31 to 3.75) | 7.75 (5.40 to 9.76) | 0.76 | 4.00 / 4.00 | 9.46 |
| `maj3_1` | 6 | 1.70 (1.56 to 1.89) | 17.05 (15.50 to 18.65) | 0.92 | no estimate, whole cell of two stages | no estimate |

`maj3_1` is a majority stage and an output inverter, so its g and p are those of the whole cell. `python -m exgp check-effort --kit sky130hd --corner tt --build build/sky130hd` compared one arc state of each cell with a direct two-load run, and the largest difference was 0.246% (`inv_2`) against the tolerance of 0.5%.

## Pin capacitance check at TT

`python -m exgp check-pincap --kit sky130hd --corner tt --build build/sky130hd` drove every input of the six cells with `inv_2`. The driver's delay missed the bound on 10 of 30 edges (largest `inv_2` A fall, +6.10 ps, 2.39 of the bound) and its transition on 7 of 30 (largest `nor2_1` B rise, -8.78 ps, 2.44 of the bound), so 10 of 15 pins stand in `signoff/pending` as `exgp:arc:<cell>/<pin>/capacitance/tt`. With the threshold charge of the build before it, the delay had missed on 1 edge and the transition on 18, with 14 pins listed. A capacitance off by a factor of 1.35 either way is caught by the transition on 30 of 30 edges and by the delay on 29: on `inv_2` A fall, whose delay already misses by +6.10 ps, a capacitance 1.35 times smaller lands 0.25 ps inside the bound (a listed miss in `tests/test_pincap.py`). The check does not run at FF and SS, where `inv_2` is left out (`exgp:kit2`).

## Paths at TT

From `build/sky130hd/reports/paths.tt.md` of the release build (`python -m exgp path --kit sky130hd --corner tt --build build/sky130hd`). OpenSTA's max analysis with the side inputs held by `set_case_analysis` is gated at 10% of a transistor-level ngspice run of the same chain on the extracted netlists, and the SDF that OpenSTA writes is read back. The threshold-charge column is the max analysis on the TT library of the release build of commit 5546db7, which wrote the charge up to the delay threshold (`python -m exgp path` on a copy of that build, 2026-12-23). The last column is the same max analysis with the kit's own `sky130_fd_sc_hd__tt_025C_1v80` library, cut down to the case's cells, against the same ngspice run, from the release build of commit 465fcc7; it is not gated. sky130hd gives no wider bound for a class of paths, so every case is held to 10%.

| Case | Input edge | ngspice ps | OpenSTA max ps | Difference | Min ps | Estimate ps | Threshold charge | Kit's library |
|---|---|---|---|---|---|---|---|---|
| `sky130hd_chain` (40 ps into 10 fF) | rise | 364.60 | 381.09 | +4.52% | 364.66 | 395.99 | +0.20% | -6.01% |
| `sky130hd_chain` | fall | 499.20 | 497.62 | -0.32% | 494.01 | 463.73 | -5.50% | -12.73% |
| `sky130hd_branching` (150 ps into 20 fF) | rise | 662.39 | 682.13 | +2.98% | 655.82 | 618.34 | -0.71% | +4.07% |
| `sky130hd_branching` | fall | 968.59 | 972.90 | +0.44% | 962.49 | 884.63 | -2.27% | -8.64% |
| `sky130hd_fo4_chain_20ps` | rise | 421.07 | 409.81 | -2.68% | 409.81 | 388.54 | -18.27% | -14.93% |
| `sky130hd_fo4_chain_20ps` | fall | 478.33 | 466.95 | -2.38% | 466.95 | 438.77 | -17.61% | -16.54% |
| `sky130hd_fo4_chain_80ps` | rise | 443.37 | 437.59 | -1.30% | 437.59 | 388.54 | -16.26% | -13.86% |
| `sky130hd_fo4_chain_80ps` | fall | 504.94 | 491.97 | -2.57% | 491.97 | 438.77 | -16.87% | -15.66% |
| `sky130hd_fanout_one_chain_20ps` | rise | 481.65 | 495.99 | +2.98% | 488.58 | 515.08 | -4.07% | -7.62% |
| `sky130hd_fanout_one_chain_20ps` | fall | 483.70 | 500.84 | +3.54% | 493.48 | 515.08 | -3.95% | -7.92% |
| `sky130hd_fanout_one_chain_80ps` | rise | 499.91 | 517.21 | +3.46% | 509.80 | 515.08 | -3.74% | -7.23% |
| `sky130hd_fanout_one_chain_80ps` | fall | 510.60 | 527.15 | +3.24% | 519.80 | 515.08 | -3.79% | -7.44% |
| `sky130hd_fanout_one_pair_20ps` | rise | 57.33 | 60.89 | +6.20% | 60.89 | 87.48 | -3.12% | -3.43% |
| `sky130hd_fanout_one_pair_20ps` | fall | 64.79 | 68.43 | +5.63% | 68.43 | 87.48 | -4.03% | -6.32% |
| `sky130hd_fanout_one_pair_80ps` | rise | 75.70 | 82.16 | +8.53% | 82.16 | 87.48 | -1.25% | -2.01% |
| `sky130hd_fanout_one_pair_80ps` | fall | 91.72 | 94.56 | +3.09% | 94.56 | 87.48 | -3.63% | -4.50% |
| `sky130hd_fanout_one_pair_320ps` | rise | 105.88 | 114.56 | +8.19% | 114.56 | 87.48 | -2.87% | +2.02% |
| `sky130hd_fanout_one_pair_320ps` | fall | 175.80 | 182.59 | +3.86% | 182.59 | 87.48 | -2.62% | -9.38% |
| `sky130hd_small_load_80ps` | rise | 99.54 | 105.04 | +5.53% | 105.04 | 115.03 | -3.40% | -6.21% |
| `sky130hd_small_load_80ps` | fall | 124.27 | 130.63 | +5.12% | 130.63 | 127.52 | -2.64% | -8.05% |
| `sky130hd_small_load_320ps` | rise | 119.65 | 124.57 | +4.11% | 124.57 | 115.03 | -5.25% | -2.33% |
| `sky130hd_small_load_320ps` | fall | 197.86 | 208.68 | +5.47% | 208.68 | 127.52 | -0.55% | -11.05% |

The kit's library times the FO4 chains 13.86 to 16.54% fast, over 10%, where the written library holds them within 2.68%, and every other case -12.73 to +4.07%.

Every case but `sky130hd_branching` holds only cells of the CI sample and runs in CI on the sample's libraries. `sky130hd_branching` (`inv_2`, `a22oi_1`, `maj3_1`, `nor2_1` and `nand3_1`, with fanout off the path at the first and third stage) runs in the release build: G 6.656, B 17.919, H 4.260, F 508.1, D_F 22.67, P 35.16 and tau (D_F + P) 751.5 ps, with a best stage count of 4.10 for its five stages.
