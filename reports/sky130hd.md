# sky130hd at TT

The six sky130hd cells were characterised at TT on the netlists of `signoff extract signoff/sky130hd.toml` with the combined device models, in the clean-clone run of `bash .ci/run` at commit f7db28b under `taskset -c 2-7` on 2026-12-21 (six cores, beside a two-core run of the same commit). All six were written, and `signoff run signoff/sky130hd.toml` passed lock, rebuilt, liberty (FF and SS open, with no library), logic (6 of 6), arcs (295 of 295) and reference.

| Figure | Value |
|---|---|
| signoff kit median at TT, extracted netlists | 6.11% (bound 10%) |
| worst holdout share, fall output edge | 0.996 (`inv_2`) |
| worst holdout share, rise output edge | 0.708 |
| median holdout share, fall and rise | 0.087 and 0.056 |
| fit points per arc state | 36 (placement T, `doc/method.rst`) |
| holdout points per arc state | 38.7 (37 to 40), the gate's 6 and the acceptance sweep on every arc state |
| ngspice CPU seconds | 1,867 over 4,559 points |
| wall time of `exgp run` | 840 s on six cores |
| S0, FO4 transition of `inv_2`, tau | 53.1 ps, 64.3 ps, 10.92 ps |

ngspice CPU seconds per cell, fit and holdout: `inv_2` 11.6 and 13.6, `nand3_1` 49.4 and 84.6, `nor2_1` 19.0 and 26.2, `a22oi_1` 302.0 and 434.3, `xor2_1` 78.6 and 109.5, `maj3_1` 277.3 and 455.0. `a22oi_1` (12 arc states) and `maj3_1` are each one ngspice process, so they set the wall time of the step whatever the cores. The two-core time of the step and of the whole CI run is in `doc/cost.rst`.

The worst holdout point is an acceptance point of `inv_2`, fall delay at 1,337 ps and 5.87 fF, 48.52 ps in the written table against 51.06 ps in ngspice (0.996 of the bound), where the model itself gives 50.60 ps, so the written grid's interpolation takes most of it. The plan study's development set put its worst, 0.946 for the written table, on the same cell (`doc/method.rst`).
