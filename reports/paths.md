# Paths, TT

Copied from `build/reports/paths.tt.md` of the release build of commit 86c44c3 on 2026-12-22 (`make lib`, then `make release-check`, which ran `python -m exgp path --kit asap7 --corner tt` on every ASAP7 case with the libraries of the whole configuration; `reports/release.md`), whose figures are those of the release build of commit 29970dd. The sky130hd cases are in `reports/sky130hd.md`. CI runs only carry_20ps and carry_80ps, whose cells the sample holds, on the sample's libraries (`make test`). The section on the min analysis of the carry chain was written from the `exgp dcalc` lines of a path run of 2026-12-20, whose R libraries gave the same figures.

Written by `python -m exgp path --kit asap7 --corner tt` for branching, carry_20ps, carry_80ps, every_kind, two_flavours.

The gated figure is the whole-path delay of OpenSTA's max analysis with the side inputs held by `set_case_analysis` alone, as a user runs it, and it must lie within 10% of ngspice for every case and input edge. The min analysis of the same run and the max analysis of a run with every arc held by case analysis disabled are given beside it and are not gated. The estimate is tau (D_F + P) with the g and p of each stage's own output edge, while the tables of the cases below give the mean of both edges. Stage delays run from the 50% point of the stage input to that of its output.

| case | input | output | ngspice ps | max ps | max % | within | min ps | min % | disabled ps | disabled % | estimate ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| branching | rise | fall | 73.37 | 70.45 | -3.98 | yes | 69.07 | -5.87 | 70.03 | -4.56 | 65.00 |
| branching | fall | rise | 86.00 | 82.59 | -3.96 | yes | 80.64 | -6.23 | 82.48 | -4.09 | 70.78 |
| carry_20ps | rise | rise | 91.07 | 84.49 | -7.23 | yes | 82.38 | -9.54 | 83.65 | -8.15 | 80.66 |
| carry_20ps | fall | fall | 93.56 | 87.21 | -6.79 | yes | 85.02 | -9.12 | 86.69 | -7.34 | 80.01 |
| carry_80ps | rise | rise | 106.29 | 101.81 | -4.21 | yes | 95.51 | -10.14 | 100.95 | -5.02 | 80.66 |
| carry_80ps | fall | fall | 109.63 | 106.27 | -3.07 | yes | 100.23 | -8.58 | 105.58 | -3.69 | 80.01 |
| every_kind | rise | fall | 88.45 | 88.84 | +0.44 | yes | 84.17 | -4.84 | 86.04 | -2.72 | 94.84 |
| every_kind | fall | rise | 93.78 | 93.12 | -0.70 | yes | 90.52 | -3.47 | 91.50 | -2.43 | 101.24 |
| two_flavours | rise | fall | 61.27 | 60.99 | -0.47 | yes | 57.97 | -5.40 | 60.99 | -0.47 | 63.64 |
| two_flavours | fall | rise | 75.12 | 71.65 | -4.62 | yes | 70.69 | -5.89 | 71.61 | -4.67 | 72.63 |

## branching

Input a at 80 ps, output y into 4 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 1.968 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 2.845 | 3.269 | 3.390 | 2.845 | 22.52 | 22.49 | 25.71 | 25.86 |
| u2 | NOR2x1_ASAP7_75t_R | A | 1.474 | 1.149 | 1.000 | 5.404 | 1.694 | 14.51 | 15.37 | 15.83 | 16.97 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 0.901 | 2.149 | 3.390 | 0.901 | 6.86 | 7.06 | 7.64 | 7.20 |
| u4 | NAND3xp33_ASAP7_75t_R | B | 1.399 | 2.384 | 1.000 | 5.525 | 3.334 | 12.03 | 12.69 | 15.82 | 16.38 |
| u5 | INVx2_ASAP7_75t_R | A | 1.000 | 4.618 | 1.000 | 3.390 | 4.618 | 14.53 | 15.76 | 17.59 | 19.59 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 2.0617 | 7.0228 | 4.6178 | 66.8598 | 13.3915 | 21.0977 | 67.89 | 2.3176 | 5.2100 | 2.546 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 22.94 | 22.94 | A at 80.00 ps | 22.94 | A at 80.00 ps |
| u2 | rise | rise | 13.41 | 13.41 | A at 22.94 ps | 11.71 | B, held at 0.00 ps |
| u3 | rise | fall | 5.83 | 5.83 | A at 13.41 ps | 5.50 | A at 11.71 ps |
| u4 | rise | rise | 17.59 | 19.03 | C, held at 0.00 ps | 15.91 | A, held at 0.00 ps |
| u5 | rise | fall | 16.51 | 16.51 | A at 19.03 ps | 16.10 | A at 15.91 ps |
| u1 | fall | rise | 27.56 | 27.56 | A at 80.00 ps | 27.56 | A at 80.00 ps |
| u2 | fall | fall | 14.48 | 14.48 | A at 27.56 ps | 8.72 | B, held at 0.00 ps |
| u3 | fall | rise | 7.06 | 7.06 | A at 14.48 ps | 5.82 | A at 8.72 ps |
| u4 | fall | fall | 23.56 | 23.93 | C, held at 0.00 ps | 23.44 | A, held at 0.00 ps |
| u5 | fall | rise | 21.40 | 21.40 | A at 23.93 ps | 21.30 | A at 23.44 ps |

## carry_20ps

Input carry_in at 20 ps, output carry_out into 1.5 fF, side inputs a0=1, a1=0, a2=0, a3=1, b0=0, b1=1, b2=1, b3=0. g and p are in units of the R flavour's tau of 1.968 ps.

| stage | cell | pin | g | h | b | p | f | carry_in rising, max ps | ngspice ps | carry_in falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| majority0 | MAJIxp5_ASAP7_75t_R | A | 1.568 | 2.903 | 2.903 | 5.400 | 4.551 | 16.68 | 16.91 | 22.09 | 21.17 |
| majority1 | MAJIxp5_ASAP7_75t_R | A | 1.568 | 2.903 | 2.903 | 5.400 | 4.551 | 22.58 | 24.56 | 19.56 | 21.43 |
| majority2 | MAJIxp5_ASAP7_75t_R | A | 1.572 | 2.903 | 2.903 | 5.315 | 4.565 | 20.81 | 23.23 | 21.85 | 23.86 |
| majority3 | MAJIxp5_ASAP7_75t_R | A | 1.572 | 3.635 | 1.000 | 5.315 | 5.716 | 24.42 | 26.37 | 23.71 | 27.10 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 6.0761 | 24.4714 | 3.6354 | 540.5532 | 19.3840 | 21.4293 | 80.34 | 4.8218 | 5.2100 | 3.812 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| majority0 | rise | fall | 21.77 | 21.77 | A, held at 20.00 ps or A when B*!C at 20.00 ps | 20.23 | C when A*!B, held at 0.00 ps |
| majority1 | rise | rise | 30.11 | 31.73 | A, held at 21.77 ps or A when !B*C, held at 21.77 ps | 29.60 | C when !A*B, held at 3.09 ps |
| majority2 | rise | fall | 23.06 | 24.20 | A, held at 31.73 ps or A when B*!C, held at 31.73 ps | 20.23 | C when A*!B, held at 0.00 ps |
| majority3 | rise | rise | 37.19 | 37.19 | A, held at 24.20 ps or A when !B*C at 24.20 ps | 34.89 | C when !A*B, held at 3.09 ps |
| majority0 | fall | rise | 29.79 | 31.41 | A, held at 20.00 ps or A when !B*C, held at 20.00 ps | 29.75 | C when !A*B, held at 0.00 ps |
| majority1 | fall | fall | 24.13 | 24.13 | A, held at 31.41 ps or A when B*!C at 31.41 ps | 20.10 | C when A*!B, held at 4.22 ps |
| majority2 | fall | rise | 32.17 | 32.17 | A, held at 24.13 ps or A when !B*C at 24.13 ps | 29.75 | C when !A*B, held at 0.00 ps |
| majority3 | fall | fall | 28.20 | 29.22 | A, held at 32.17 ps or A when B*!C, held at 32.17 ps | 25.59 | C when A*!B, held at 4.22 ps |

## carry_80ps

Input carry_in at 80 ps, output carry_out into 1.5 fF, side inputs a0=1, a1=0, a2=0, a3=1, b0=0, b1=1, b2=1, b3=0. g and p are in units of the R flavour's tau of 1.968 ps.

| stage | cell | pin | g | h | b | p | f | carry_in rising, max ps | ngspice ps | carry_in falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| majority0 | MAJIxp5_ASAP7_75t_R | A | 1.568 | 2.903 | 2.903 | 5.400 | 4.551 | 29.81 | 30.71 | 37.30 | 36.28 |
| majority1 | MAJIxp5_ASAP7_75t_R | A | 1.568 | 2.903 | 2.903 | 5.400 | 4.551 | 26.04 | 25.96 | 22.57 | 22.37 |
| majority2 | MAJIxp5_ASAP7_75t_R | A | 1.572 | 2.903 | 2.903 | 5.315 | 4.565 | 21.42 | 23.25 | 22.56 | 23.88 |
| majority3 | MAJIxp5_ASAP7_75t_R | A | 1.572 | 3.635 | 1.000 | 5.315 | 5.716 | 24.55 | 26.37 | 23.84 | 27.10 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 6.0761 | 24.4714 | 3.6354 | 540.5532 | 19.3840 | 21.4293 | 80.34 | 4.8218 | 5.2100 | 3.812 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| majority0 | rise | fall | 34.28 | 34.28 | A, held at 80.00 ps or A when B*!C at 80.00 ps | 20.23 | C when A*!B, held at 0.00 ps |
| majority1 | rise | rise | 32.36 | 34.05 | A, held at 34.28 ps or A when !B*C, held at 34.28 ps | 29.60 | C when !A*B, held at 3.09 ps |
| majority2 | rise | fall | 23.52 | 24.67 | A, held at 34.05 ps or A when B*!C, held at 34.05 ps | 20.23 | C when A*!B, held at 0.00 ps |
| majority3 | rise | rise | 37.27 | 37.27 | A, held at 24.67 ps or A when !B*C at 24.67 ps | 34.89 | C when !A*B, held at 3.09 ps |
| majority0 | fall | rise | 41.47 | 43.84 | A, held at 80.00 ps or A when !B*C, held at 80.00 ps | 29.75 | C when !A*B, held at 0.00 ps |
| majority1 | fall | fall | 26.73 | 26.73 | A, held at 43.84 ps or A when B*!C at 43.84 ps | 20.10 | C when A*!B, held at 4.22 ps |
| majority2 | fall | rise | 32.65 | 32.65 | A, held at 26.73 ps or A when !B*C at 26.73 ps | 29.75 | C when !A*B, held at 0.00 ps |
| majority3 | fall | fall | 28.29 | 29.31 | A, held at 32.65 ps or A when B*!C, held at 32.65 ps | 25.59 | C when A*!B, held at 4.22 ps |

## every_kind

Input a at 20 ps, output y into 1.5 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 1.968 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.423 | 1.000 | 3.390 | 0.423 | 7.29 | 6.40 | 7.95 | 7.01 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.432 | 2.056 | 1.000 | 5.112 | 2.945 | 10.66 | 10.49 | 12.83 | 12.69 |
| u3 | NOR2x1_ASAP7_75t_R | A | 1.474 | 1.064 | 1.841 | 5.404 | 1.569 | 13.10 | 12.98 | 13.55 | 15.20 |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | 1.378 | 1.937 | 1.000 | 5.455 | 2.668 | 14.59 | 14.77 | 13.99 | 14.46 |
| u5 | XOR2xp5_ASAP7_75t_R | A | 2.569 | 0.489 | 1.000 | 10.486 | 1.256 | 24.56 | 24.26 | 21.66 | 22.25 |
| u6 | MAJIxp5_ASAP7_75t_R | A | 1.568 | 3.635 | 1.000 | 5.400 | 5.699 | 18.64 | 19.55 | 23.15 | 22.16 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 11.7135 | 1.8411 | 1.7317 | 37.3458 | 14.5601 | 35.2463 | 98.04 | 1.8283 | 5.2100 | 2.193 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 5.94 | 5.94 | A at 20.00 ps | 5.94 | A at 20.00 ps |
| u2 | rise | rise | 14.73 | 17.65 | C, held at 0.00 ps | 14.73 | A at 5.94 ps |
| u3 | rise | fall | 12.29 | 12.29 | A at 17.65 ps | 8.27 | B, held at 0.00 ps |
| u4 | rise | rise | 18.52 | 24.36 | B1, held at 0.00 ps or B1 when (!A1*A2)*B2, held at 0.00 ps | 15.36 | B2 when (!A1*!A2)*B1, held at 0.00 ps |
| u5 | rise | rise | 16.03 | 17.60 | A when B, held at 18.84 ps | 15.96 | B when A, held at 0.00 ps |
| u6 | rise | fall | 26.75 | 26.75 | A, held at 17.60 ps or A when B*!C at 17.60 ps | 25.73 | A when !B*C, held at 15.96 ps |
| u1 | fall | rise | 6.82 | 6.82 | A at 20.00 ps | 6.82 | A at 20.00 ps |
| u2 | fall | fall | 19.40 | 19.69 | C, held at 0.00 ps | 19.40 | A at 6.82 ps |
| u3 | fall | rise | 12.27 | 12.27 | A at 19.69 ps | 10.95 | B, held at 0.00 ps |
| u4 | fall | fall | 17.68 | 18.84 | A1, held at 12.27 ps or A1 when (A2*!B1)*B2, held at 12.27 ps | 14.62 | B2 when (!A1*!A2)*B1, held at 0.00 ps |
| u5 | fall | fall | 8.90 | 14.03 | A when B, held at 24.36 ps | 8.71 | B when !A, held at 0.00 ps |
| u6 | fall | rise | 34.68 | 36.38 | B when A*!C, held at 0.00 ps | 34.54 | A when B*!C at 8.71 ps |

## two_flavours

Input a at 40 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the L flavour's tau of 1.923 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 0.418 | 1.000 | 2.445 | 0.418 | 6.53 | 5.26 | 8.08 | 7.01 |
| u2 | NAND3xp33_ASAP7_75t_R | C | 1.521 | 4.424 | 2.030 | 5.883 | 6.731 | 19.27 | 17.88 | 23.06 | 23.71 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 2.485 | 0.865 | 1.000 | 4.590 | 2.150 | 13.43 | 16.28 | 15.49 | 18.43 |
| u4 | NOR2x1_ASAP7_75t_R | B | 1.483 | 0.600 | 1.000 | 4.721 | 0.889 | 10.32 | 10.06 | 10.85 | 11.40 |
| u5 | AOI22xp5_ASAP7_75t_L | B2 | 1.346 | 2.293 | 1.000 | 4.518 | 3.086 | 11.44 | 11.80 | 14.16 | 14.56 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 7.5446 | 2.0303 | 1.0827 | 16.5843 | 13.2735 | 22.1562 | 68.14 | 1.7536 | 4.6167 | 1.836 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 9.30 | 9.30 | A at 40.00 ps | 9.30 | A at 40.00 ps |
| u2 | rise | rise | 30.19 | 30.19 | C at 9.30 ps | 27.10 | A, held at 0.00 ps |
| u3 | rise | fall | 17.82 | 17.82 | B when A at 30.19 ps | 8.69 | A when !B, held at 0.00 ps |
| u4 | rise | rise | 10.64 | 10.64 | B at 17.82 ps | 8.60 | A, held at 0.00 ps |
| u5 | rise | fall | 16.93 | 17.73 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 14.17 | B1 when (!A1*!A2)*B2, held at 0.00 ps |
| u1 | fall | rise | 10.33 | 10.33 | A at 40.00 ps | 10.33 | A at 40.00 ps |
| u2 | fall | fall | 35.97 | 36.18 | B, held at 0.00 ps | 35.97 | C at 10.33 ps |
| u3 | fall | rise | 21.66 | 21.66 | B when A at 36.18 ps | 17.93 | A when !B, held at 0.00 ps |
| u4 | fall | fall | 8.68 | 8.68 | B at 21.66 ps | 8.04 | B at 17.93 ps |
| u5 | fall | rise | 21.55 | 22.94 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 15.08 | B2 when (!A1*!A2)*B1, held at 8.04 ps |

## The min analysis of the carry chain

At every carry output the min analysis takes the output slew of a held arc from pin C of MAJIxp5 (when A*!B for a falling output, !A*B for a rising one). OpenSTA evaluates that arc at the slew of pin C itself, which is 0 ps where C is a held port (bits 0 and 2) and 3.09 ps (rising) or 4.22 ps (falling) behind the INVx2 side gates of bits 1 and 3. The sensitised arc from pin A is evaluated at the carry's own slew of 20 to 80 ps. The least slew is then 20.10 to 20.23 ps on a falling inner carry and 29.60 to 29.75 ps on a rising one, against 21.77 to 43.84 ps in the max analysis, and every stage after the first is timed with a sharper input edge than ngspice sees. Because the held arcs ignore the input ramp, stages 2 to 4 take the same 65.71 ps (rising carry_in) and 62.93 ps (falling) in the min analysis at 20 and at 80 ps. With the 80 ps ramp the first stage's sensitised arc gives a 34.28 ps (falling) or 41.47 ps (rising) output edge, the min analysis takes 20.23 and 29.75 ps, and stage 2 alone comes out 3.89 ps (rising carry_in) and 3.43 ps (falling) faster than in the max analysis. carry_80ps then comes out 10.14% fast on a rising input in the min analysis, past the bound that gates the max analysis.

The max analysis takes the output slew of the arc from pin A without a when or of its arc of the other when state wherever that is larger than the sensitised arc's (31.73 against 30.11 ps at majority1 for a rising carry_in at 20 ps). It comes out 0.60 to 1.00% slower than the run with the held arcs disabled.
