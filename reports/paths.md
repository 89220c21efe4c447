# Paths, TT

Copied from `build/reports/paths.tt.md` of the clean-clone CI run of commit 0912930 under `taskset -c 2-7` on 2026-12-20, made by `python -m exgp path` in `make test`.

Written by `python -m exgp path` for branching, every_kind, two_flavours.

The whole-path delay of OpenSTA must lie within 10% of ngspice for every case and edge. The estimate is tau (D_F + P) with the g and p of each stage's own output edge, while the tables of the cases below give the mean of both edges. Stage delays run from the 50% point of the stage input to that of its output.

| case | input | output | OpenSTA ps | ngspice ps | difference % | estimate ps | within |
|---|---|---|---|---|---|---|---|
| branching | rise | fall | 70.03 | 73.37 | -4.56 | 65.00 | yes |
| branching | fall | rise | 82.48 | 86.00 | -4.09 | 70.78 | yes |
| every_kind | rise | fall | 86.04 | 88.45 | -2.72 | 94.84 | yes |
| every_kind | fall | rise | 91.50 | 93.78 | -2.43 | 101.24 | yes |
| two_flavours | rise | fall | 60.99 | 61.27 | -0.47 | 63.64 | yes |
| two_flavours | fall | rise | 71.61 | 75.12 | -4.67 | 72.63 | yes |

## branching

Input a at 80 ps, output y into 4 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 1.968 ps.

| stage | cell | pin | g | h | b | p | f | a rising, OpenSTA ps | ngspice ps | a falling, OpenSTA ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 2.845 | 3.269 | 3.390 | 2.845 | 22.52 | 22.49 | 25.71 | 25.86 |
| u2 | NOR2x1_ASAP7_75t_R | A | 1.474 | 1.149 | 1.000 | 5.404 | 1.694 | 14.51 | 15.37 | 15.83 | 16.97 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 0.901 | 2.149 | 3.390 | 0.901 | 6.86 | 7.06 | 7.64 | 7.20 |
| u4 | NAND3xp33_ASAP7_75t_R | B | 1.399 | 2.384 | 1.000 | 5.525 | 3.334 | 12.03 | 12.69 | 15.82 | 16.38 |
| u5 | INVx2_ASAP7_75t_R | A | 1.000 | 4.618 | 1.000 | 3.390 | 4.618 | 14.11 | 15.76 | 17.48 | 19.59 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 2.0617 | 7.0228 | 4.6178 | 66.8598 | 13.3915 | 21.0977 | 67.89 | 2.3176 | 5.2100 | 2.546 |

## every_kind

Input a at 20 ps, output y into 1.5 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 1.968 ps.

| stage | cell | pin | g | h | b | p | f | a rising, OpenSTA ps | ngspice ps | a falling, OpenSTA ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.423 | 1.000 | 3.390 | 0.423 | 7.29 | 6.40 | 7.95 | 7.01 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.432 | 2.056 | 1.000 | 5.112 | 2.945 | 10.66 | 10.49 | 12.83 | 12.69 |
| u3 | NOR2x1_ASAP7_75t_R | A | 1.474 | 1.064 | 1.841 | 5.404 | 1.569 | 12.35 | 12.98 | 13.48 | 15.20 |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | 1.378 | 1.937 | 1.000 | 5.455 | 2.668 | 14.50 | 14.77 | 13.99 | 14.46 |
| u5 | XOR2xp5_ASAP7_75t_R | A | 2.569 | 0.489 | 1.000 | 10.486 | 1.256 | 23.02 | 24.26 | 21.40 | 22.25 |
| u6 | MAJIxp5_ASAP7_75t_R | A | 1.568 | 3.635 | 1.000 | 5.400 | 5.699 | 18.22 | 19.55 | 21.85 | 22.16 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 11.7135 | 1.8411 | 1.7317 | 37.3458 | 14.5601 | 35.2463 | 98.04 | 1.8283 | 5.2100 | 2.193 |

## two_flavours

Input a at 40 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the L flavour's tau of 1.923 ps.

| stage | cell | pin | g | h | b | p | f | a rising, OpenSTA ps | ngspice ps | a falling, OpenSTA ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 0.418 | 1.000 | 2.445 | 0.418 | 6.53 | 5.26 | 8.08 | 7.01 |
| u2 | NAND3xp33_ASAP7_75t_R | C | 1.521 | 4.424 | 2.030 | 5.883 | 6.731 | 19.27 | 17.88 | 23.06 | 23.71 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 2.485 | 0.865 | 1.000 | 4.590 | 2.150 | 13.43 | 16.28 | 15.47 | 18.43 |
| u4 | NOR2x1_ASAP7_75t_R | B | 1.483 | 0.600 | 1.000 | 4.721 | 0.889 | 10.32 | 10.06 | 10.84 | 11.40 |
| u5 | AOI22xp5_ASAP7_75t_L | B2 | 1.346 | 2.293 | 1.000 | 4.518 | 3.086 | 11.44 | 11.80 | 14.16 | 14.56 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 7.5446 | 2.0303 | 1.0827 | 16.5843 | 13.2735 | 22.1562 | 68.14 | 1.7536 | 4.6167 | 1.836 |
