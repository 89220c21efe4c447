# Paths

Copied from `build/reports/paths.tt.md`, `paths.ff.md` and `paths.ss.md` of the release build of commit 5b21cdd on 2026-12-22 (`make lib`, then `make release-check`, which ran `python -m exgp path` on the libraries of the whole configuration; `reports/release.md`). The sky130hd cases are in `reports/sky130hd.md`. CI times the carry cases, `fanout_branching` and the FO4 chains at TT, `fanout_branching` and the FO4 chains at FF, and `fanout_branching_ss` and the FO4 chains at SS, on the sample's libraries (`make test`). `small_load_80ps` and `small_load_320ps` miss the bound and are not timed here (`doc/method.rst`, Pin capacitance).

## TT

Written by `python -m exgp path --kit asap7 --corner tt` for branching, carry_20ps, carry_80ps, every_kind, fanout_branching, fanout_branching_ss, two_flavours, fo4_chain_R, fo4_chain_L, fo4_chain_SL.

The gated figure is the whole-path delay of OpenSTA's max analysis with the side inputs held by `set_case_analysis` alone, as a user runs it, and it must lie within 10% of ngspice for every case and input edge. The min analysis of the same run and the max analysis of a run with every arc held by case analysis disabled are given beside it and are not gated. The estimate is tau (D_F + P) with the g and p of each stage's own output edge, while the tables of the cases below give the mean of both edges. Stage delays run from the 50% point of the stage input to that of its output.

| case | input | output | ngspice ps | max ps | max % | within | min ps | min % | disabled ps | disabled % | estimate ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| branching | rise | fall | 73.37 | 76.82 | +4.70 | yes | 75.41 | +2.77 | 76.40 | +4.13 | 68.20 |
| branching | fall | rise | 86.00 | 88.81 | +3.27 | yes | 86.82 | +0.95 | 88.66 | +3.10 | 74.68 |
| carry_20ps | rise | rise | 91.07 | 90.16 | -1.01 | yes | 87.91 | -3.47 | 89.34 | -1.91 | 84.25 |
| carry_20ps | fall | fall | 93.56 | 93.65 | +0.10 | yes | 91.28 | -2.43 | 93.14 | -0.45 | 83.96 |
| carry_80ps | rise | rise | 106.29 | 107.89 | +1.50 | yes | 101.49 | -4.52 | 107.06 | +0.72 | 84.25 |
| carry_80ps | fall | fall | 109.63 | 112.93 | +3.00 | yes | 106.86 | -2.53 | 112.25 | +2.39 | 83.96 |
| every_kind | rise | fall | 88.45 | 91.36 | +3.29 | yes | 86.58 | -2.11 | 88.36 | -0.10 | 97.18 |
| every_kind | fall | rise | 93.78 | 97.65 | +4.12 | yes | 94.86 | +1.15 | 95.92 | +2.29 | 103.71 |
| fanout_branching | rise | rise | 106.09 | 105.43 | -0.63 | yes | 101.64 | -4.20 | 103.95 | -2.02 | 103.83 |
| fanout_branching | fall | fall | 113.30 | 111.68 | -1.43 | yes | 107.25 | -5.35 | 111.58 | -1.53 | 109.04 |
| fanout_branching_ss | rise | rise | 102.87 | 101.23 | -1.60 | yes | 96.17 | -6.51 | 100.19 | -2.61 | 100.26 |
| fanout_branching_ss | fall | fall | 99.20 | 99.11 | -0.09 | yes | 95.17 | -4.07 | 99.00 | -0.20 | 100.34 |
| two_flavours | rise | fall | 61.27 | 64.98 | +6.05 | yes | 61.42 | +0.24 | 64.98 | +6.05 | 67.43 |
| two_flavours | fall | rise | 75.11 | 76.99 | +2.50 | yes | 75.77 | +0.88 | 76.95 | +2.44 | 77.46 |
| fo4_chain_R | rise | fall | 81.00 | 74.96 | -7.46 | yes | 74.96 | -7.46 | 74.96 | -7.46 | 80.40 |
| fo4_chain_R | fall | rise | 82.64 | 77.20 | -6.58 | yes | 77.20 | -6.58 | 77.20 | -6.58 | 82.12 |
| fo4_chain_L | rise | fall | 65.49 | 64.57 | -1.40 | yes | 64.57 | -1.40 | 64.57 | -1.40 | 69.70 |
| fo4_chain_L | fall | rise | 67.25 | 66.48 | -1.14 | yes | 66.48 | -1.14 | 66.48 | -1.14 | 71.37 |
| fo4_chain_SL | rise | fall | 56.24 | 56.93 | +1.22 | yes | 56.93 | +1.22 | 56.93 | +1.22 | 61.25 |
| fo4_chain_SL | fall | rise | 58.13 | 58.54 | +0.70 | yes | 58.54 | +0.70 | 58.54 | +0.70 | 62.86 |

### branching

Input a at 80 ps, output y into 4 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 2.627 | 3.306 | 3.036 | 2.627 | 24.57 | 22.49 | 27.26 | 25.86 |
| u2 | NOR2x1_ASAP7_75t_R | A | 1.436 | 1.259 | 1.000 | 4.617 | 1.808 | 15.96 | 15.37 | 17.16 | 16.97 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 0.817 | 2.270 | 3.036 | 0.817 | 7.24 | 7.06 | 8.18 | 7.20 |
| u4 | NAND3xp33_ASAP7_75t_R | B | 1.284 | 2.779 | 1.000 | 4.713 | 3.569 | 13.73 | 12.69 | 17.61 | 16.38 |
| u5 | INVx2_ASAP7_75t_R | A | 1.000 | 3.669 | 1.000 | 3.036 | 3.669 | 15.33 | 15.76 | 18.61 | 19.59 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.8442 | 7.5055 | 3.6686 | 50.7784 | 12.4888 | 18.4377 | 71.44 | 2.1935 | 4.9930 | 2.442 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 24.91 | 24.91 | A at 80.00 ps | 24.91 | A at 80.00 ps |
| u2 | rise | rise | 15.59 | 15.59 | A at 24.91 ps | 13.91 | B, held at 0.00 ps |
| u3 | rise | fall | 6.54 | 6.54 | A at 15.59 ps | 6.20 | A at 13.91 ps |
| u4 | rise | rise | 20.65 | 22.11 | C, held at 0.00 ps | 19.04 | A, held at 0.00 ps |
| u5 | rise | fall | 17.03 | 17.03 | A at 22.11 ps | 16.45 | A at 19.04 ps |
| u1 | fall | rise | 29.05 | 29.05 | A at 80.00 ps | 29.05 | A at 80.00 ps |
| u2 | fall | fall | 15.95 | 15.95 | A at 29.05 ps | 10.12 | B, held at 0.00 ps |
| u3 | fall | rise | 7.87 | 7.87 | A at 15.95 ps | 6.57 | A at 10.12 ps |
| u4 | fall | fall | 26.75 | 27.22 | C, held at 0.00 ps | 26.69 | A, held at 0.00 ps |
| u5 | fall | rise | 22.10 | 22.10 | A at 27.22 ps | 22.00 | A at 26.69 ps |

### carry_20ps

Input carry_in at 20 ps, output carry_out into 1.5 fF, side inputs a0=1, a1=0, a2=0, a3=1, b0=0, b1=1, b2=1, b3=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | carry_in rising, max ps | ngspice ps | carry_in falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| majority0 | MAJIxp5_ASAP7_75t_R | A | 1.482 | 2.972 | 2.972 | 4.621 | 4.405 | 17.71 | 16.91 | 23.56 | 21.17 |
| majority1 | MAJIxp5_ASAP7_75t_R | A | 1.482 | 2.972 | 2.972 | 4.621 | 4.405 | 24.57 | 24.56 | 21.40 | 21.43 |
| majority2 | MAJIxp5_ASAP7_75t_R | A | 1.489 | 2.972 | 2.972 | 4.540 | 4.426 | 22.72 | 23.23 | 24.02 | 23.86 |
| majority3 | MAJIxp5_ASAP7_75t_R | A | 1.489 | 3.258 | 1.000 | 4.540 | 4.851 | 25.15 | 26.37 | 24.66 | 27.10 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 4.8712 | 26.2591 | 3.2578 | 416.7116 | 18.0881 | 18.3229 | 84.11 | 4.5181 | 4.9930 | 3.751 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| majority0 | rise | fall | 23.61 | 23.61 | A, held at 20.00 ps or A when B*!C at 20.00 ps | 22.21 | C when A*!B, held at 0.00 ps |
| majority1 | rise | rise | 33.35 | 34.93 | A, held at 23.61 ps or A when !B*C, held at 23.61 ps | 32.61 | C when !A*B, held at 3.36 ps |
| majority2 | rise | fall | 25.49 | 26.61 | A, held at 34.93 ps or A when B*!C, held at 34.93 ps | 22.21 | C when A*!B, held at 0.00 ps |
| majority3 | rise | rise | 37.60 | 37.60 | A, held at 26.61 ps or A when !B*C at 26.61 ps | 34.88 | C when !A*B, held at 3.36 ps |
| majority0 | fall | rise | 32.71 | 34.29 | A, held at 20.00 ps or A when !B*C, held at 20.00 ps | 32.71 | A when B*!C at 20.00 ps |
| majority1 | fall | fall | 26.48 | 26.48 | A, held at 34.29 ps or A when B*!C at 34.29 ps | 22.05 | C when A*!B, held at 4.65 ps |
| majority2 | fall | rise | 35.43 | 35.43 | A, held at 26.48 ps or A when !B*C at 26.48 ps | 32.77 | C when !A*B, held at 0.00 ps |
| majority3 | fall | fall | 28.79 | 29.84 | A, held at 35.43 ps or A when B*!C, held at 35.43 ps | 25.57 | C when A*!B, held at 4.65 ps |

### carry_80ps

Input carry_in at 80 ps, output carry_out into 1.5 fF, side inputs a0=1, a1=0, a2=0, a3=1, b0=0, b1=1, b2=1, b3=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | carry_in rising, max ps | ngspice ps | carry_in falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| majority0 | MAJIxp5_ASAP7_75t_R | A | 1.482 | 2.972 | 2.972 | 4.621 | 4.405 | 31.29 | 30.71 | 39.13 | 36.28 |
| majority1 | MAJIxp5_ASAP7_75t_R | A | 1.482 | 2.972 | 2.972 | 4.621 | 4.405 | 28.03 | 25.96 | 24.31 | 22.37 |
| majority2 | MAJIxp5_ASAP7_75t_R | A | 1.489 | 2.972 | 2.972 | 4.540 | 4.426 | 23.30 | 23.25 | 24.71 | 23.88 |
| majority3 | MAJIxp5_ASAP7_75t_R | A | 1.489 | 3.258 | 1.000 | 4.540 | 4.851 | 25.27 | 26.37 | 24.78 | 27.10 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 4.8712 | 26.2591 | 3.2578 | 416.7116 | 18.0881 | 18.3229 | 84.11 | 4.5181 | 4.9930 | 3.751 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| majority0 | rise | fall | 35.97 | 35.97 | A, held at 80.00 ps or A when B*!C at 80.00 ps | 22.21 | C when A*!B, held at 0.00 ps |
| majority1 | rise | rise | 35.52 | 37.10 | A, held at 35.97 ps or A when !B*C, held at 35.97 ps | 32.61 | C when !A*B, held at 3.36 ps |
| majority2 | rise | fall | 25.91 | 27.05 | A, held at 37.10 ps or A when B*!C, held at 37.10 ps | 22.21 | C when A*!B, held at 0.00 ps |
| majority3 | rise | rise | 37.67 | 37.67 | A, held at 27.05 ps or A when !B*C at 27.05 ps | 34.88 | C when !A*B, held at 3.36 ps |
| majority0 | fall | rise | 44.03 | 46.31 | A, held at 80.00 ps or A when !B*C, held at 80.00 ps | 32.77 | C when !A*B, held at 0.00 ps |
| majority1 | fall | fall | 28.98 | 28.98 | A, held at 46.31 ps or A when B*!C at 46.31 ps | 22.05 | C when A*!B, held at 4.65 ps |
| majority2 | fall | rise | 35.87 | 35.87 | A, held at 28.98 ps or A when !B*C at 28.98 ps | 32.77 | C when !A*B, held at 0.00 ps |
| majority3 | fall | fall | 28.87 | 29.92 | A, held at 35.87 ps or A when B*!C, held at 35.87 ps | 25.57 | C when A*!B, held at 4.65 ps |

### every_kind

Input a at 20 ps, output y into 1.5 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.398 | 1.000 | 3.036 | 0.398 | 7.05 | 6.40 | 7.66 | 7.01 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.432 | 1.999 | 1.000 | 4.378 | 2.863 | 11.23 | 10.49 | 14.96 | 12.69 |
| u3 | NOR2x1_ASAP7_75t_R | A | 1.436 | 1.048 | 1.913 | 4.617 | 1.506 | 13.62 | 12.98 | 14.73 | 15.20 |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | 1.277 | 1.911 | 1.000 | 4.653 | 2.440 | 15.15 | 14.77 | 14.80 | 14.46 |
| u5 | XOR2xp5_ASAP7_75t_R | A | 2.343 | 0.507 | 1.000 | 8.958 | 1.189 | 25.31 | 24.26 | 22.16 | 22.25 |
| u6 | MAJIxp5_ASAP7_75t_R | A | 1.482 | 3.258 | 1.000 | 4.621 | 4.828 | 19.00 | 19.55 | 23.33 | 22.16 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 9.1212 | 1.9129 | 1.3757 | 24.0033 | 13.2236 | 30.2624 | 100.45 | 1.6984 | 4.9930 | 1.976 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 6.37 | 6.37 | A at 20.00 ps | 6.37 | A at 20.00 ps |
| u2 | rise | rise | 15.50 | 18.41 | C, held at 0.00 ps | 15.50 | A at 6.37 ps |
| u3 | rise | fall | 13.00 | 13.00 | A at 18.41 ps | 9.09 | B, held at 0.00 ps |
| u4 | rise | rise | 19.35 | 25.45 | B1, held at 0.00 ps or B1 when (!A1*A2)*B2, held at 0.00 ps | 16.18 | B2 when (!A1*!A2)*B1, held at 0.00 ps |
| u5 | rise | rise | 16.92 | 18.55 | A when B, held at 20.07 ps | 16.84 | A when !B at 16.18 ps |
| u6 | rise | fall | 26.82 | 26.82 | A, held at 18.55 ps or A when B*!C at 18.55 ps | 25.74 | C when A*!B, held at 0.00 ps |
| u1 | fall | rise | 7.06 | 7.06 | A at 20.00 ps | 7.06 | A at 20.00 ps |
| u2 | fall | fall | 23.48 | 23.94 | C, held at 0.00 ps | 23.48 | A at 7.06 ps |
| u3 | fall | rise | 13.53 | 13.53 | A at 23.94 ps | 11.82 | B, held at 0.00 ps |
| u4 | fall | fall | 18.91 | 20.07 | A1, held at 13.53 ps or A1 when (A2*!B1)*B2, held at 13.53 ps | 15.82 | B2 when (!A1*!A2)*B1, held at 0.00 ps |
| u5 | fall | fall | 9.21 | 14.65 | A when B, held at 25.45 ps | 8.98 | B when !A, held at 0.00 ps |
| u6 | fall | rise | 34.69 | 36.43 | B when A*!C, held at 0.00 ps | 34.51 | A when B*!C at 8.98 ps |

### fanout_branching

Input a at 10 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.230 | 3.094 | 3.036 | 1.230 | 6.92 | 6.63 | 7.51 | 7.26 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.432 | 4.514 | 2.259 | 4.378 | 6.466 | 18.01 | 16.72 | 24.32 | 21.65 |
| u3 | NOR2x1_ASAP7_75t_R | A | 1.436 | 1.544 | 1.474 | 4.617 | 2.217 | 19.38 | 21.91 | 20.74 | 23.61 |
| u4 | XOR2xp5_ASAP7_75t_R | A | 2.776 | 1.939 | 1.978 | 4.789 | 5.383 | 26.08 | 24.89 | 20.07 | 19.99 |
| u5 | MAJIxp5_ASAP7_75t_R | B | 2.805 | 1.226 | 1.000 | 5.569 | 3.438 | 21.78 | 22.94 | 25.84 | 27.68 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.917 | 1.000 | 3.036 | 1.917 | 13.26 | 13.01 | 13.21 | 13.13 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 16.0229 | 20.3684 | 1.9172 | 625.6808 | 20.6517 | 25.4248 | 106.43 | 2.9245 | 4.9930 | 4.004 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 6.76 | 6.76 | A at 10.00 ps | 6.76 | A at 10.00 ps |
| u2 | rise | rise | 29.90 | 32.91 | C, held at 0.00 ps | 29.90 | A at 6.76 ps |
| u3 | rise | fall | 18.33 | 18.33 | A at 32.91 ps | 11.99 | B, held at 0.00 ps |
| u4 | rise | rise | 40.27 | 40.27 | A when B at 18.33 ps | 38.81 | A when !B, held at 16.08 ps |
| u5 | rise | fall | 22.72 | 24.49 | B, held at 40.27 ps or B when !A*C, held at 40.27 ps | 19.65 | A when !B*C, held at 0.00 ps |
| u6 | rise | rise | 14.18 | 14.18 | A at 24.49 ps | 13.09 | A at 19.65 ps |
| u1 | fall | rise | 8.08 | 8.08 | A at 10.00 ps | 8.08 | A at 10.00 ps |
| u2 | fall | fall | 42.31 | 42.86 | C, held at 0.00 ps | 42.31 | A at 8.08 ps |
| u3 | fall | rise | 20.04 | 20.04 | A at 42.86 ps | 16.08 | B, held at 0.00 ps |
| u4 | fall | fall | 28.33 | 28.33 | A when B at 20.04 ps | 16.97 | A when !B, held at 11.99 ps |
| u5 | fall | rise | 30.26 | 30.26 | B, held at 28.33 ps or B when A*!C at 28.33 ps | 27.71 | A when B*!C, held at 0.00 ps |
| u6 | fall | fall | 12.86 | 12.86 | A at 30.26 ps | 12.33 | A at 27.71 ps |

### fanout_branching_ss

Input a at 10 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.230 | 3.094 | 3.036 | 1.230 | 6.92 | 6.63 | 7.51 | 7.26 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.432 | 4.514 | 2.259 | 4.378 | 6.466 | 18.01 | 16.72 | 24.32 | 21.65 |
| u3 | NOR2x1_ASAP7_75t_R | A | 1.436 | 1.544 | 1.474 | 4.617 | 2.217 | 19.38 | 21.91 | 20.74 | 23.61 |
| u4 | XOR2xp5_ASAP7_75t_R | A | 2.776 | 1.913 | 2.004 | 4.789 | 5.311 | 25.45 | 24.42 | 20.05 | 18.74 |
| u5 | NOR2x1_ASAP7_75t_R | A | 1.436 | 1.259 | 1.000 | 4.617 | 1.808 | 19.93 | 22.05 | 16.65 | 17.56 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.917 | 1.000 | 3.036 | 1.917 | 11.54 | 11.14 | 9.84 | 10.39 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 8.2029 | 20.6409 | 1.9172 | 324.6032 | 18.9496 | 24.4721 | 100.30 | 2.6216 | 4.9930 | 3.596 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 6.76 | 6.76 | A at 10.00 ps | 6.76 | A at 10.00 ps |
| u2 | rise | rise | 29.90 | 32.91 | C, held at 0.00 ps | 29.90 | A at 6.76 ps |
| u3 | rise | fall | 18.33 | 18.33 | A at 32.91 ps | 11.99 | B, held at 0.00 ps |
| u4 | rise | rise | 38.93 | 38.93 | A when B at 18.33 ps | 37.47 | A when !B, held at 16.08 ps |
| u5 | rise | fall | 18.00 | 18.00 | A at 38.93 ps | 10.12 | B, held at 0.00 ps |
| u6 | rise | rise | 12.79 | 12.79 | A at 18.00 ps | 11.39 | A at 10.12 ps |
| u1 | fall | rise | 8.08 | 8.08 | A at 10.00 ps | 8.08 | A at 10.00 ps |
| u2 | fall | fall | 42.31 | 42.86 | C, held at 0.00 ps | 42.31 | A at 8.08 ps |
| u3 | fall | rise | 20.04 | 20.04 | A at 42.86 ps | 16.08 | B, held at 0.00 ps |
| u4 | fall | fall | 28.29 | 28.29 | A when B at 20.04 ps | 16.94 | A when !B, held at 11.99 ps |
| u5 | fall | rise | 16.05 | 16.05 | A at 28.29 ps | 13.91 | B, held at 0.00 ps |
| u6 | fall | fall | 10.01 | 10.01 | A at 16.05 ps | 9.62 | A at 13.91 ps |

### two_flavours

Input a at 40 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the L flavour's tau of 2.254 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 0.361 | 1.000 | 2.258 | 0.361 | 5.55 | 5.26 | 7.71 | 7.01 |
| u2 | NAND3xp33_ASAP7_75t_R | C | 1.442 | 4.762 | 2.139 | 5.027 | 6.867 | 21.33 | 17.88 | 25.62 | 23.71 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 2.407 | 0.909 | 1.000 | 3.927 | 2.188 | 15.00 | 16.28 | 17.22 | 18.43 |
| u4 | NOR2x1_ASAP7_75t_R | B | 1.491 | 0.624 | 1.000 | 4.083 | 0.930 | 11.31 | 10.06 | 11.89 | 11.40 |
| u5 | AOI22xp5_ASAP7_75t_L | B2 | 1.404 | 1.842 | 1.000 | 3.909 | 2.585 | 11.79 | 11.80 | 14.56 | 14.56 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 7.2621 | 2.1394 | 0.8401 | 13.0517 | 12.9318 | 19.2045 | 72.44 | 1.6716 | 4.4932 | 1.710 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 9.10 | 9.10 | A at 40.00 ps | 9.10 | A at 40.00 ps |
| u2 | rise | rise | 34.80 | 34.80 | C at 9.10 ps | 31.82 | A, held at 0.00 ps |
| u3 | rise | fall | 20.14 | 20.14 | B when A at 34.80 ps | 9.46 | A when !B, held at 0.00 ps |
| u4 | rise | rise | 12.02 | 12.02 | B at 20.14 ps | 9.55 | A, held at 0.00 ps |
| u5 | rise | fall | 17.21 | 17.73 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 14.18 | B1 when (!A1*!A2)*B2, held at 0.00 ps |
| u1 | fall | rise | 10.02 | 10.02 | A at 40.00 ps | 10.02 | A at 40.00 ps |
| u2 | fall | fall | 41.39 | 41.67 | B, held at 0.00 ps | 41.39 | C at 10.02 ps |
| u3 | fall | rise | 24.42 | 24.42 | B when A at 41.67 ps | 19.93 | A when !B, held at 0.00 ps |
| u4 | fall | fall | 10.01 | 10.01 | B at 24.42 ps | 8.91 | A, held at 0.00 ps |
| u5 | fall | rise | 21.64 | 22.94 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 15.12 | B1 when (!A1*!A2)*B2, held at 0.00 ps |

### fo4_chain_R

Input a at 10 ps, output y into 0 fF, side inputs . g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 3.036 | 4.000 | 11.85 | 10.64 | 13.75 | 11.98 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 3.036 | 4.000 | 15.70 | 16.88 | 15.36 | 17.64 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 3.036 | 4.000 | 15.54 | 17.97 | 16.22 | 17.50 |
| u4 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 3.036 | 4.000 | 16.27 | 17.52 | 15.59 | 17.99 |
| u5 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 1.000 | 3.036 | 4.000 | 15.60 | 17.99 | 16.28 | 17.52 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 256.0000 | 4.0000 | 1024.0000 | 20.0000 | 15.1800 | 81.26 | 4.0000 | 4.9930 | 4.310 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 15.79 | 15.79 | A at 10.00 ps | 15.79 | A at 10.00 ps |
| u2 | rise | rise | 21.67 | 21.67 | A at 15.79 ps | 21.67 | A at 15.79 ps |
| u3 | rise | fall | 17.49 | 17.49 | A at 21.67 ps | 17.49 | A at 21.67 ps |
| u4 | rise | rise | 21.85 | 21.85 | A at 17.49 ps | 21.85 | A at 17.49 ps |
| u5 | rise | fall | 17.53 | 17.53 | A at 21.85 ps | 17.53 | A at 21.85 ps |
| u1 | fall | rise | 21.03 | 21.03 | A at 10.00 ps | 21.03 | A at 10.00 ps |
| u2 | fall | fall | 17.35 | 17.35 | A at 21.03 ps | 17.35 | A at 21.03 ps |
| u3 | fall | rise | 21.84 | 21.84 | A at 17.35 ps | 21.84 | A at 17.35 ps |
| u4 | fall | fall | 17.52 | 17.52 | A at 21.84 ps | 17.52 | A at 21.84 ps |
| u5 | fall | rise | 21.85 | 21.85 | A at 17.52 ps | 21.85 | A at 17.52 ps |

### fo4_chain_L

Input a at 10 ps, output y into 0 fF, side inputs . g and p are in units of the L flavour's tau of 2.254 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 2.258 | 4.000 | 10.59 | 9.19 | 12.21 | 10.58 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 2.258 | 4.000 | 13.62 | 13.99 | 12.89 | 13.68 |
| u3 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 2.258 | 4.000 | 13.08 | 13.88 | 14.09 | 14.45 |
| u4 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 2.258 | 4.000 | 14.13 | 14.47 | 13.14 | 13.91 |
| u5 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 1.000 | 2.258 | 4.000 | 13.15 | 13.95 | 14.15 | 14.63 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 256.0000 | 4.0000 | 1024.0000 | 20.0000 | 11.2910 | 70.54 | 4.0000 | 4.4932 | 4.613 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 15.17 | 15.17 | A at 10.00 ps | 15.17 | A at 10.00 ps |
| u2 | rise | rise | 20.36 | 20.36 | A at 15.17 ps | 20.36 | A at 15.17 ps |
| u3 | rise | fall | 17.07 | 17.07 | A at 20.36 ps | 17.07 | A at 20.36 ps |
| u4 | rise | rise | 20.68 | 20.68 | A at 17.07 ps | 20.68 | A at 17.07 ps |
| u5 | rise | fall | 17.14 | 17.14 | A at 20.68 ps | 17.14 | A at 20.68 ps |
| u1 | fall | rise | 19.50 | 19.50 | A at 10.00 ps | 19.50 | A at 10.00 ps |
| u2 | fall | fall | 16.89 | 16.89 | A at 19.50 ps | 16.89 | A at 19.50 ps |
| u3 | fall | rise | 20.65 | 20.65 | A at 16.89 ps | 20.65 | A at 16.89 ps |
| u4 | fall | fall | 17.14 | 17.14 | A at 20.65 ps | 17.14 | A at 20.65 ps |
| u5 | fall | rise | 20.69 | 20.69 | A at 17.14 ps | 20.69 | A at 17.14 ps |

### fo4_chain_SL

Input a at 10 ps, output y into 0 fF, side inputs . g and p are in units of the SL flavour's tau of 2.133 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.818 | 4.000 | 9.62 | 8.29 | 11.00 | 9.73 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.818 | 4.000 | 12.09 | 12.34 | 11.13 | 11.32 |
| u3 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.818 | 4.000 | 11.31 | 11.41 | 12.48 | 12.70 |
| u4 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.818 | 4.000 | 12.53 | 12.71 | 11.37 | 11.41 |
| u5 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 1.000 | 1.818 | 4.000 | 11.38 | 11.49 | 12.54 | 12.98 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 256.0000 | 4.0000 | 1024.0000 | 20.0000 | 9.0888 | 62.06 | 4.0000 | 4.1933 | 4.835 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 15.04 | 15.04 | A at 10.00 ps | 15.04 | A at 10.00 ps |
| u2 | rise | rise | 19.49 | 19.49 | A at 15.04 ps | 19.49 | A at 15.04 ps |
| u3 | rise | fall | 17.06 | 17.06 | A at 19.49 ps | 17.06 | A at 19.49 ps |
| u4 | rise | rise | 19.89 | 19.89 | A at 17.06 ps | 19.89 | A at 17.06 ps |
| u5 | rise | fall | 17.14 | 17.14 | A at 19.89 ps | 17.14 | A at 19.89 ps |
| u1 | fall | rise | 18.51 | 18.51 | A at 10.00 ps | 18.51 | A at 10.00 ps |
| u2 | fall | fall | 16.85 | 16.85 | A at 18.51 ps | 16.85 | A at 18.51 ps |
| u3 | fall | rise | 19.85 | 19.85 | A at 16.85 ps | 19.85 | A at 16.85 ps |
| u4 | fall | fall | 17.13 | 17.13 | A at 19.85 ps | 17.13 | A at 19.85 ps |
| u5 | fall | rise | 19.90 | 19.90 | A at 17.13 ps | 19.90 | A at 17.13 ps |

## FF

Written by `python -m exgp path --kit asap7 --corner ff` for branching, carry_20ps, carry_80ps, every_kind, fanout_branching, fanout_branching_ss, two_flavours, fo4_chain_R, fo4_chain_L, fo4_chain_SL.

The gated figure is the whole-path delay of OpenSTA's max analysis with the side inputs held by `set_case_analysis` alone, as a user runs it, and it must lie within 10% of ngspice for every case and input edge. The min analysis of the same run and the max analysis of a run with every arc held by case analysis disabled are given beside it and are not gated. The estimate is tau (D_F + P) with the g and p of each stage's own output edge, while the tables of the cases below give the mean of both edges. Stage delays run from the 50% point of the stage input to that of its output.

| case | input | output | ngspice ps | max ps | max % | within | min ps | min % | disabled ps | disabled % | estimate ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| branching | rise | fall | 53.03 | 57.04 | +7.56 | yes | 55.82 | +5.27 | 56.82 | +7.15 | 54.01 |
| branching | fall | rise | 63.88 | 68.14 | +6.66 | yes | 66.44 | +4.01 | 68.14 | +6.66 | 59.43 |
| carry_20ps | rise | rise | 66.73 | 68.32 | +2.37 | yes | 66.30 | -0.66 | 67.73 | +1.50 | 66.46 |
| carry_20ps | fall | fall | 67.98 | 70.55 | +3.78 | yes | 68.67 | +1.01 | 70.20 | +3.27 | 66.54 |
| carry_80ps | rise | rise | 78.75 | 82.28 | +4.48 | yes | 76.65 | -2.67 | 81.66 | +3.69 | 66.46 |
| carry_80ps | fall | fall | 81.98 | 86.92 | +6.03 | yes | 81.70 | -0.34 | 86.44 | +5.44 | 66.54 |
| every_kind | rise | fall | 63.17 | 67.71 | +7.20 | yes | 63.93 | +1.22 | 65.86 | +4.26 | 76.60 |
| every_kind | fall | rise | 66.53 | 71.78 | +7.90 | yes | 69.09 | +3.86 | 70.24 | +5.58 | 79.73 |
| fanout_branching | rise | rise | 75.78 | 78.72 | +3.89 | yes | 75.82 | +0.06 | 77.87 | +2.76 | 82.59 |
| fanout_branching | fall | fall | 81.97 | 84.22 | +2.75 | yes | 80.61 | -1.65 | 84.19 | +2.72 | 86.52 |
| fanout_branching_ss | rise | rise | 73.80 | 75.64 | +2.48 | yes | 71.90 | -2.58 | 75.04 | +1.67 | 80.43 |
| fanout_branching_ss | fall | fall | 71.19 | 74.59 | +4.77 | yes | 71.50 | +0.43 | 74.56 | +4.73 | 79.32 |
| two_flavours | rise | fall | 44.84 | 48.45 | +8.05 | yes | 45.64 | +1.77 | 48.45 | +8.05 | 54.00 |
| two_flavours | fall | rise | 55.54 | 58.13 | +4.67 | yes | 57.04 | +2.70 | 58.13 | +4.67 | 60.60 |
| fo4_chain_R | rise | fall | 59.83 | 59.28 | -0.92 | yes | 59.28 | -0.92 | 59.28 | -0.92 | 67.30 |
| fo4_chain_R | fall | rise | 60.78 | 60.43 | -0.57 | yes | 60.43 | -0.57 | 60.43 | -0.57 | 68.40 |
| fo4_chain_L | rise | fall | 50.89 | 52.03 | +2.23 | yes | 52.03 | +2.23 | 52.03 | +2.23 | 58.32 |
| fo4_chain_L | fall | rise | 52.10 | 53.09 | +1.90 | yes | 53.09 | +1.90 | 53.09 | +1.90 | 59.58 |
| fo4_chain_SL | rise | fall | 45.42 | 46.32 | +1.99 | yes | 46.32 | +1.99 | 46.32 | +1.99 | 51.49 |
| fo4_chain_SL | fall | rise | 46.75 | 47.37 | +1.32 | yes | 47.37 | +1.32 | 47.37 | +1.32 | 52.79 |

### branching

Input a at 80 ps, output y into 4 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 2.606 | 3.301 | 2.623 | 2.606 | 18.83 | 16.82 | 21.88 | 20.55 |
| u2 | NOR2x1_ASAP7_75t_R | A | 1.291 | 1.267 | 1.000 | 4.153 | 1.635 | 11.90 | 11.28 | 13.43 | 12.78 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 0.823 | 2.256 | 2.623 | 0.823 | 5.25 | 4.95 | 6.06 | 5.12 |
| u4 | NAND3xp33_ASAP7_75t_R | B | 1.185 | 2.741 | 1.000 | 4.216 | 3.247 | 10.45 | 9.22 | 13.72 | 12.10 |
| u5 | INVx2_ASAP7_75t_R | A | 1.000 | 3.136 | 1.000 | 2.623 | 3.136 | 10.62 | 10.76 | 13.05 | 13.32 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.5290 | 7.4481 | 3.1362 | 35.7154 | 11.4473 | 16.2390 | 56.72 | 2.0444 | 4.7319 | 2.300 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 22.68 | 22.68 | A at 80.00 ps | 22.68 | A at 80.00 ps |
| u2 | rise | rise | 12.48 | 12.48 | A at 22.68 ps | 10.02 | B, held at 0.00 ps |
| u3 | rise | fall | 5.45 | 5.45 | A at 12.48 ps | 4.97 | A at 10.02 ps |
| u4 | rise | rise | 15.74 | 16.58 | C, held at 0.00 ps | 13.95 | A, held at 0.00 ps |
| u5 | rise | fall | 12.64 | 12.64 | A at 16.58 ps | 12.16 | A at 13.95 ps |
| u1 | fall | rise | 25.34 | 25.34 | A at 80.00 ps | 25.34 | A at 80.00 ps |
| u2 | fall | fall | 13.68 | 13.68 | A at 25.34 ps | 7.82 | B, held at 0.00 ps |
| u3 | fall | rise | 6.62 | 6.62 | A at 13.68 ps | 5.26 | A at 7.82 ps |
| u4 | fall | fall | 22.19 | 22.19 | B at 6.62 ps | 21.63 | A, held at 0.00 ps |
| u5 | fall | rise | 15.77 | 15.77 | A at 22.19 ps | 15.64 | A at 21.63 ps |

### carry_20ps

Input carry_in at 20 ps, output carry_out into 1.5 fF, side inputs a0=1, a1=0, a2=0, a3=1, b0=0, b1=1, b2=1, b3=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | carry_in rising, max ps | ngspice ps | carry_in falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| majority0 | MAJIxp5_ASAP7_75t_R | A | 1.375 | 2.833 | 2.833 | 4.288 | 3.896 | 14.57 | 13.87 | 18.83 | 16.57 |
| majority1 | MAJIxp5_ASAP7_75t_R | A | 1.375 | 2.833 | 2.833 | 4.288 | 3.896 | 18.92 | 17.87 | 16.00 | 15.49 |
| majority2 | MAJIxp5_ASAP7_75t_R | A | 1.368 | 2.833 | 2.833 | 4.265 | 3.876 | 16.98 | 16.88 | 18.24 | 17.18 |
| majority3 | MAJIxp5_ASAP7_75t_R | A | 1.368 | 2.694 | 1.000 | 4.265 | 3.685 | 17.85 | 18.11 | 17.48 | 18.74 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 3.5397 | 22.7351 | 2.6935 | 216.7651 | 15.3524 | 17.1055 | 66.50 | 3.8370 | 4.7319 | 3.461 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| majority0 | rise | fall | 20.36 | 20.36 | A, held at 20.00 ps or A when B*!C at 20.00 ps | 17.88 | C when A*!B, held at 0.00 ps |
| majority1 | rise | rise | 25.77 | 27.09 | A, held at 20.36 ps or A when !B*C, held at 20.36 ps | 24.86 | C when !A*B, held at 2.63 ps |
| majority2 | rise | fall | 20.81 | 21.83 | A, held at 27.09 ps or A when B*!C, held at 27.09 ps | 17.88 | C when A*!B, held at 0.00 ps |
| majority3 | rise | rise | 26.57 | 26.57 | A, held at 21.83 ps or A when !B*C at 21.83 ps | 23.95 | C when !A*B, held at 2.63 ps |
| majority0 | fall | rise | 25.70 | 27.01 | A, held at 20.00 ps or A when !B*C, held at 20.00 ps | 24.95 | C when !A*B, held at 0.00 ps |
| majority1 | fall | fall | 21.81 | 21.81 | A, held at 27.01 ps or A when B*!C at 27.01 ps | 17.91 | C when A*!B, held at 3.16 ps |
| majority2 | fall | rise | 27.40 | 27.40 | A, held at 21.81 ps or A when !B*C at 21.81 ps | 24.95 | C when !A*B, held at 0.00 ps |
| majority3 | fall | fall | 21.65 | 22.65 | A, held at 27.40 ps or A when B*!C, held at 27.40 ps | 18.79 | C when A*!B, held at 3.16 ps |

### carry_80ps

Input carry_in at 80 ps, output carry_out into 1.5 fF, side inputs a0=1, a1=0, a2=0, a3=1, b0=0, b1=1, b2=1, b3=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | carry_in rising, max ps | ngspice ps | carry_in falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| majority0 | MAJIxp5_ASAP7_75t_R | A | 1.375 | 2.833 | 2.833 | 4.288 | 3.896 | 24.92 | 24.41 | 31.87 | 29.21 |
| majority1 | MAJIxp5_ASAP7_75t_R | A | 1.375 | 2.833 | 2.833 | 4.288 | 3.896 | 21.86 | 19.29 | 18.59 | 16.76 |
| majority2 | MAJIxp5_ASAP7_75t_R | A | 1.368 | 2.833 | 2.833 | 4.265 | 3.876 | 17.53 | 16.95 | 18.86 | 17.26 |
| majority3 | MAJIxp5_ASAP7_75t_R | A | 1.368 | 2.694 | 1.000 | 4.265 | 3.685 | 17.97 | 18.11 | 17.60 | 18.74 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 3.5397 | 22.7351 | 2.6935 | 216.7651 | 15.3524 | 17.1055 | 66.50 | 3.8370 | 4.7319 | 3.461 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| majority0 | rise | fall | 32.33 | 32.33 | A, held at 80.00 ps or A when B*!C at 80.00 ps | 17.88 | C when A*!B, held at 0.00 ps |
| majority1 | rise | rise | 28.20 | 29.64 | A, held at 32.33 ps or A when !B*C, held at 32.33 ps | 24.86 | C when !A*B, held at 2.63 ps |
| majority2 | rise | fall | 21.31 | 22.36 | A, held at 29.64 ps or A when B*!C, held at 29.64 ps | 17.88 | C when A*!B, held at 0.00 ps |
| majority3 | rise | rise | 26.69 | 26.69 | A, held at 22.36 ps or A when !B*C at 22.36 ps | 23.95 | C when !A*B, held at 2.63 ps |
| majority0 | fall | rise | 37.87 | 39.70 | A, held at 80.00 ps or A when !B*C, held at 80.00 ps | 24.95 | C when !A*B, held at 0.00 ps |
| majority1 | fall | fall | 24.44 | 24.44 | A, held at 39.70 ps or A when B*!C at 39.70 ps | 17.91 | C when A*!B, held at 3.16 ps |
| majority2 | fall | rise | 27.96 | 27.96 | A, held at 24.44 ps or A when !B*C at 24.44 ps | 24.95 | C when !A*B, held at 0.00 ps |
| majority3 | fall | fall | 21.76 | 22.77 | A, held at 27.96 ps or A when B*!C, held at 27.96 ps | 18.79 | C when A*!B, held at 3.16 ps |

### every_kind

Input a at 20 ps, output y into 1.5 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.410 | 1.000 | 2.623 | 0.410 | 5.27 | 4.69 | 5.89 | 5.32 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.341 | 1.924 | 1.000 | 3.982 | 2.581 | 8.71 | 7.73 | 11.79 | 9.38 |
| u3 | NOR2x1_ASAP7_75t_R | A | 1.291 | 1.059 | 1.963 | 4.153 | 1.367 | 10.17 | 9.27 | 10.54 | 10.48 |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | 1.127 | 1.917 | 1.000 | 4.198 | 2.160 | 11.41 | 10.71 | 11.30 | 10.74 |
| u5 | XOR2xp5_ASAP7_75t_R | A | 2.011 | 0.535 | 1.000 | 7.609 | 1.075 | 18.40 | 17.16 | 15.79 | 15.49 |
| u6 | MAJIxp5_ASAP7_75t_R | A | 1.375 | 2.694 | 1.000 | 4.288 | 3.704 | 13.76 | 13.60 | 16.48 | 15.13 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 5.3950 | 1.9631 | 1.1761 | 12.4560 | 11.2977 | 26.8541 | 78.17 | 1.5225 | 4.7319 | 1.623 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 5.83 | 5.83 | A at 20.00 ps | 5.83 | A at 20.00 ps |
| u2 | rise | rise | 11.68 | 13.65 | C, held at 0.00 ps | 11.68 | A at 5.83 ps |
| u3 | rise | fall | 10.74 | 10.74 | A at 13.65 ps | 6.83 | B, held at 0.00 ps |
| u4 | rise | rise | 15.09 | 19.45 | A1, held at 10.74 ps or A1 when (A2*!B1)*B2, held at 10.74 ps | 11.41 | B2 when (!A1*!A2)*B1, held at 0.00 ps |
| u5 | rise | rise | 12.85 | 14.49 | A when B, held at 16.34 ps | 12.23 | B when A, held at 0.00 ps |
| u6 | rise | fall | 20.38 | 20.38 | A, held at 14.49 ps or A when B*!C at 14.49 ps | 18.76 | C when A*!B, held at 0.00 ps |
| u1 | fall | rise | 6.53 | 6.53 | A at 20.00 ps | 6.53 | A at 20.00 ps |
| u2 | fall | fall | 19.04 | 19.08 | C, held at 0.00 ps | 18.82 | B, held at 0.00 ps |
| u3 | fall | rise | 10.56 | 10.56 | A at 19.08 ps | 8.38 | B, held at 0.00 ps |
| u4 | fall | fall | 15.35 | 16.34 | A1, held at 10.56 ps or A1 when (A2*!B1)*B2, held at 10.56 ps | 12.12 | B2 when (!A1*!A2)*B1, held at 0.00 ps |
| u5 | fall | fall | 6.99 | 11.92 | A when B, held at 19.45 ps | 6.75 | B when !A, held at 0.00 ps |
| u6 | fall | rise | 23.99 | 25.18 | A, held at 11.92 ps or A when !B*C, held at 11.92 ps | 23.69 | A when B*!C at 6.75 ps |

### fanout_branching

Input a at 10 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.227 | 2.990 | 2.623 | 1.227 | 5.68 | 5.40 | 6.09 | 5.87 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.341 | 4.361 | 2.267 | 3.982 | 5.850 | 13.81 | 12.42 | 19.13 | 16.19 |
| u3 | NOR2x1_ASAP7_75t_R | A | 1.291 | 1.527 | 1.476 | 4.153 | 1.971 | 14.19 | 15.37 | 14.63 | 16.27 |
| u4 | XOR2xp5_ASAP7_75t_R | A | 2.397 | 2.006 | 1.986 | 4.281 | 4.808 | 19.64 | 18.08 | 15.60 | 14.55 |
| u5 | MAJIxp5_ASAP7_75t_R | B | 2.496 | 1.212 | 1.000 | 4.942 | 3.026 | 15.64 | 15.48 | 19.50 | 20.20 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.784 | 1.000 | 2.623 | 1.784 | 9.74 | 9.03 | 9.27 | 8.89 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 10.3570 | 19.8682 | 1.7841 | 367.1139 | 18.6649 | 22.6051 | 84.55 | 2.6759 | 4.7319 | 3.800 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 6.05 | 6.05 | A at 10.00 ps | 6.05 | A at 10.00 ps |
| u2 | rise | rise | 23.09 | 25.31 | C, held at 0.00 ps | 23.09 | A at 6.05 ps |
| u3 | rise | fall | 14.76 | 14.76 | A at 25.31 ps | 9.14 | B, held at 0.00 ps |
| u4 | rise | rise | 31.26 | 31.26 | A when B at 14.76 ps | 29.87 | B when A, held at 0.00 ps |
| u5 | rise | fall | 19.11 | 20.19 | B, held at 31.26 ps or B when !A*C, held at 31.26 ps | 15.95 | A when !B*C, held at 0.00 ps |
| u6 | rise | rise | 10.96 | 10.96 | A at 20.19 ps | 10.08 | A at 15.95 ps |
| u1 | fall | rise | 6.90 | 6.90 | A at 10.00 ps | 6.90 | A at 10.00 ps |
| u2 | fall | fall | 35.04 | 35.19 | C, held at 0.00 ps | 35.04 | A at 6.90 ps |
| u3 | fall | rise | 15.79 | 15.79 | A at 35.19 ps | 11.59 | B, held at 0.00 ps |
| u4 | fall | fall | 23.82 | 23.82 | A when B at 15.79 ps | 13.75 | A when !B, held at 9.14 ps |
| u5 | fall | rise | 23.42 | 23.42 | B, held at 23.82 ps or B when A*!C at 23.82 ps | 20.81 | A when B*!C, held at 0.00 ps |
| u6 | fall | fall | 10.16 | 10.16 | A at 23.42 ps | 9.66 | A at 20.81 ps |

### fanout_branching_ss

Input a at 10 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.227 | 2.990 | 2.623 | 1.227 | 5.68 | 5.40 | 6.09 | 5.87 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.341 | 4.361 | 2.267 | 3.982 | 5.850 | 13.81 | 12.42 | 19.13 | 16.19 |
| u3 | NOR2x1_ASAP7_75t_R | A | 1.291 | 1.527 | 1.476 | 4.153 | 1.971 | 14.19 | 15.37 | 14.63 | 16.26 |
| u4 | XOR2xp5_ASAP7_75t_R | A | 2.397 | 1.962 | 2.030 | 4.281 | 4.703 | 19.11 | 17.74 | 15.51 | 13.55 |
| u5 | NOR2x1_ASAP7_75t_R | A | 1.291 | 1.267 | 1.000 | 4.153 | 1.635 | 14.44 | 15.19 | 12.04 | 12.10 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.784 | 1.000 | 2.623 | 1.784 | 8.39 | 7.68 | 7.19 | 7.21 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 5.3551 | 20.3125 | 1.7841 | 194.0600 | 17.1698 | 21.8162 | 79.87 | 2.4061 | 4.7319 | 3.389 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 6.05 | 6.05 | A at 10.00 ps | 6.05 | A at 10.00 ps |
| u2 | rise | rise | 23.09 | 25.31 | C, held at 0.00 ps | 23.09 | A at 6.05 ps |
| u3 | rise | fall | 14.76 | 14.76 | A at 25.31 ps | 9.14 | B, held at 0.00 ps |
| u4 | rise | rise | 30.14 | 30.14 | A when B at 14.76 ps | 28.71 | B when A, held at 0.00 ps |
| u5 | rise | fall | 14.68 | 14.68 | A at 30.14 ps | 7.82 | B, held at 0.00 ps |
| u6 | rise | rise | 9.82 | 9.82 | A at 14.68 ps | 8.50 | A at 7.82 ps |
| u1 | fall | rise | 6.90 | 6.90 | A at 10.00 ps | 6.90 | A at 10.00 ps |
| u2 | fall | fall | 35.04 | 35.19 | C, held at 0.00 ps | 35.04 | A at 6.90 ps |
| u3 | fall | rise | 15.79 | 15.79 | A at 35.19 ps | 11.59 | B, held at 0.00 ps |
| u4 | fall | fall | 23.64 | 23.64 | A when B at 15.79 ps | 13.64 | A when !B, held at 9.14 ps |
| u5 | fall | rise | 12.63 | 12.63 | A at 23.64 ps | 10.02 | B, held at 0.00 ps |
| u6 | fall | fall | 8.04 | 8.04 | A at 12.63 ps | 7.53 | A at 10.02 ps |

### two_flavours

Input a at 40 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the L flavour's tau of 1.983 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 0.369 | 1.000 | 1.945 | 0.369 | 3.87 | 3.66 | 6.29 | 5.78 |
| u2 | NAND3xp33_ASAP7_75t_R | C | 1.287 | 4.619 | 2.257 | 4.501 | 5.942 | 16.02 | 13.43 | 19.58 | 17.89 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 2.049 | 1.022 | 1.000 | 3.663 | 2.094 | 11.66 | 12.02 | 13.05 | 13.62 |
| u4 | NOR2x1_ASAP7_75t_R | B | 1.414 | 0.615 | 1.000 | 3.712 | 0.870 | 8.11 | 7.09 | 8.61 | 7.82 |
| u5 | AOI22xp5_ASAP7_75t_L | B2 | 1.349 | 1.567 | 1.000 | 3.682 | 2.114 | 8.80 | 8.65 | 10.60 | 10.43 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 5.0276 | 2.2569 | 0.7439 | 8.4402 | 11.3888 | 17.5017 | 57.30 | 1.5320 | 4.2813 | 1.467 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 8.29 | 8.29 | A at 40.00 ps | 8.29 | A at 40.00 ps |
| u2 | rise | rise | 26.30 | 26.30 | C at 8.29 ps | 23.46 | A, held at 0.00 ps |
| u3 | rise | fall | 16.82 | 16.82 | B when A at 26.30 ps | 7.76 | A when !B, held at 0.00 ps |
| u4 | rise | rise | 9.68 | 9.68 | B at 16.82 ps | 6.82 | A, held at 0.00 ps |
| u5 | rise | fall | 13.75 | 13.85 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 10.63 | B1 when (!A1*!A2)*B2, held at 0.00 ps |
| u1 | fall | rise | 8.70 | 8.70 | A at 40.00 ps | 8.70 | A at 40.00 ps |
| u2 | fall | fall | 33.72 | 33.72 | C at 8.70 ps | 33.59 | B, held at 0.00 ps |
| u3 | fall | rise | 19.41 | 19.41 | B when A at 33.72 ps | 15.86 | A when !B, held at 0.00 ps |
| u4 | fall | fall | 8.29 | 8.29 | B at 19.41 ps | 6.74 | A, held at 0.00 ps |
| u5 | fall | rise | 15.99 | 16.61 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 10.75 | B1 when (!A1*!A2)*B2, held at 0.00 ps |

### fo4_chain_R

Input a at 10 ps, output y into 0 fF, side inputs . g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 2.623 | 4.000 | 10.15 | 8.76 | 11.13 | 9.53 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 2.623 | 4.000 | 12.26 | 12.45 | 11.93 | 12.62 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 2.623 | 4.000 | 12.10 | 12.87 | 12.59 | 12.84 |
| u4 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 2.623 | 4.000 | 12.62 | 12.86 | 12.15 | 12.88 |
| u5 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 1.000 | 2.623 | 4.000 | 12.16 | 12.89 | 12.63 | 12.90 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 256.0000 | 4.0000 | 1024.0000 | 20.0000 | 13.1152 | 67.85 | 4.0000 | 4.7319 | 4.459 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 13.78 | 13.78 | A at 10.00 ps | 13.78 | A at 10.00 ps |
| u2 | rise | rise | 17.22 | 17.22 | A at 13.78 ps | 17.22 | A at 13.78 ps |
| u3 | rise | fall | 14.99 | 14.99 | A at 17.22 ps | 14.99 | A at 17.22 ps |
| u4 | rise | rise | 17.42 | 17.42 | A at 14.99 ps | 17.42 | A at 14.99 ps |
| u5 | rise | fall | 15.03 | 15.03 | A at 17.42 ps | 15.03 | A at 17.42 ps |
| u1 | fall | rise | 16.60 | 16.60 | A at 10.00 ps | 16.60 | A at 10.00 ps |
| u2 | fall | fall | 14.89 | 14.89 | A at 16.60 ps | 14.89 | A at 16.60 ps |
| u3 | fall | rise | 17.40 | 17.40 | A at 14.89 ps | 17.40 | A at 14.89 ps |
| u4 | fall | fall | 15.02 | 15.02 | A at 17.40 ps | 15.02 | A at 17.40 ps |
| u5 | fall | rise | 17.42 | 17.42 | A at 15.02 ps | 17.42 | A at 15.02 ps |

### fo4_chain_L

Input a at 10 ps, output y into 0 fF, side inputs . g and p are in units of the L flavour's tau of 1.983 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 1.945 | 4.000 | 9.12 | 7.79 | 10.04 | 8.72 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 1.945 | 4.000 | 10.90 | 10.88 | 10.26 | 10.35 |
| u3 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 1.945 | 4.000 | 10.39 | 10.49 | 11.16 | 11.18 |
| u4 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 1.945 | 4.000 | 11.19 | 11.19 | 10.43 | 10.49 |
| u5 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 1.000 | 1.945 | 4.000 | 10.44 | 10.54 | 11.20 | 11.36 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 256.0000 | 4.0000 | 1024.0000 | 20.0000 | 9.7237 | 58.95 | 4.0000 | 4.2813 | 4.766 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 13.60 | 13.60 | A at 10.00 ps | 13.60 | A at 10.00 ps |
| u2 | rise | rise | 16.49 | 16.49 | A at 13.60 ps | 16.49 | A at 13.60 ps |
| u3 | rise | fall | 14.83 | 14.83 | A at 16.49 ps | 14.83 | A at 16.49 ps |
| u4 | rise | rise | 16.72 | 16.72 | A at 14.83 ps | 16.72 | A at 14.83 ps |
| u5 | rise | fall | 14.88 | 14.88 | A at 16.72 ps | 14.88 | A at 16.72 ps |
| u1 | fall | rise | 15.82 | 15.82 | A at 10.00 ps | 15.82 | A at 10.00 ps |
| u2 | fall | fall | 14.71 | 14.71 | A at 15.82 ps | 14.71 | A at 15.82 ps |
| u3 | fall | rise | 16.70 | 16.70 | A at 14.71 ps | 16.70 | A at 14.71 ps |
| u4 | fall | fall | 14.87 | 14.87 | A at 16.70 ps | 14.87 | A at 16.70 ps |
| u5 | fall | rise | 16.73 | 16.73 | A at 14.87 ps | 16.73 | A at 14.87 ps |

### fo4_chain_SL

Input a at 10 ps, output y into 0 fF, side inputs . g and p are in units of the SL flavour's tau of 1.835 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.681 | 4.000 | 8.22 | 7.18 | 9.12 | 8.20 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.681 | 4.000 | 9.76 | 9.92 | 9.00 | 8.97 |
| u3 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.681 | 4.000 | 9.12 | 9.04 | 10.01 | 10.15 |
| u4 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.681 | 4.000 | 10.05 | 10.17 | 9.16 | 9.04 |
| u5 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 1.000 | 1.681 | 4.000 | 9.17 | 9.11 | 10.06 | 10.39 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 256.0000 | 4.0000 | 1024.0000 | 20.0000 | 8.4072 | 52.14 | 4.0000 | 4.0974 | 4.915 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 13.31 | 13.31 | A at 10.00 ps | 13.31 | A at 10.00 ps |
| u2 | rise | rise | 15.96 | 15.96 | A at 13.31 ps | 15.96 | A at 13.31 ps |
| u3 | rise | fall | 14.77 | 14.77 | A at 15.96 ps | 14.77 | A at 15.96 ps |
| u4 | rise | rise | 16.30 | 16.30 | A at 14.77 ps | 16.30 | A at 14.77 ps |
| u5 | rise | fall | 14.86 | 14.86 | A at 16.30 ps | 14.86 | A at 16.30 ps |
| u1 | fall | rise | 15.21 | 15.21 | A at 10.00 ps | 15.21 | A at 10.00 ps |
| u2 | fall | fall | 14.59 | 14.59 | A at 15.21 ps | 14.59 | A at 15.21 ps |
| u3 | fall | rise | 16.26 | 16.26 | A at 14.59 ps | 16.26 | A at 14.59 ps |
| u4 | fall | fall | 14.84 | 14.84 | A at 16.26 ps | 14.84 | A at 16.26 ps |
| u5 | fall | rise | 16.32 | 16.32 | A at 14.84 ps | 16.32 | A at 14.84 ps |

## SS

Written by `python -m exgp path --kit asap7 --corner ss` for branching, two_flavours, fanout_branching_ss, fo4_chain_R, fo4_chain_L, fo4_chain_SL.

The gated figure is the whole-path delay of OpenSTA's max analysis with the side inputs held by `set_case_analysis` alone, as a user runs it, and it must lie within 10% of ngspice for every case and input edge. The min analysis of the same run and the max analysis of a run with every arc held by case analysis disabled are given beside it and are not gated. The estimate is tau (D_F + P) with the g and p of each stage's own output edge, while the tables of the cases below give the mean of both edges. Stage delays run from the 50% point of the stage input to that of its output.

| case | input | output | ngspice ps | max ps | max % | within | min ps | min % | disabled ps | disabled % | estimate ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| branching | rise | fall | 106.07 | 112.41 | +5.97 | yes | 110.46 | +4.14 | 111.50 | +5.12 | 91.20 |
| branching | fall | rise | 121.25 | 127.77 | +5.38 | yes | 124.97 | +3.07 | 127.19 | +4.90 | 101.06 |
| two_flavours | rise | fall | 90.82 | 96.85 | +6.64 | yes | 91.90 | +1.19 | 96.85 | +6.64 | 89.78 |
| two_flavours | fall | rise | 110.32 | 114.82 | +4.07 | yes | 112.16 | +1.66 | 114.63 | +3.90 | 106.48 |
| fanout_branching_ss | rise | rise | 157.52 | 157.67 | +0.09 | yes | 149.64 | -5.00 | 155.84 | -1.07 | 137.46 |
| fanout_branching_ss | fall | fall | 149.02 | 152.38 | +2.26 | yes | 145.67 | -2.25 | 152.03 | +2.02 | 139.38 |
| fo4_chain_R | rise | fall | 120.26 | 115.64 | -3.84 | yes | 115.64 | -3.84 | 115.64 | -3.84 | 107.12 |
| fo4_chain_R | fall | rise | 123.40 | 119.93 | -2.81 | yes | 119.93 | -2.81 | 119.93 | -2.81 | 110.26 |
| fo4_chain_L | rise | fall | 91.91 | 91.86 | -0.06 | yes | 91.86 | -0.06 | 91.86 | -0.06 | 88.66 |
| fo4_chain_L | fall | rise | 94.88 | 95.49 | +0.64 | yes | 95.49 | +0.64 | 95.49 | +0.64 | 91.46 |
| fo4_chain_SL | rise | fall | 75.87 | 73.46 | -3.18 | yes | 73.46 | -3.18 | 73.46 | -3.18 | 74.55 |
| fo4_chain_SL | fall | rise | 78.90 | 76.59 | -2.93 | yes | 76.59 | -2.93 | 76.59 | -2.93 | 76.90 |

### branching

Input a at 80 ps, output y into 4 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 2.616 | 3.278 | 2.664 | 2.616 | 32.01 | 29.32 | 33.54 | 31.27 |
| u2 | NOR2x1_ASAP7_75t_R | A | 1.577 | 1.253 | 1.000 | 4.098 | 1.975 | 22.81 | 21.26 | 24.98 | 24.03 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 0.808 | 2.268 | 2.664 | 0.808 | 11.63 | 11.07 | 12.20 | 10.71 |
| u4 | NAND3xp33_ASAP7_75t_R | B | 1.404 | 2.809 | 1.000 | 4.247 | 3.943 | 21.16 | 19.24 | 27.01 | 24.76 |
| u5 | INVx2_ASAP7_75t_R | A | 1.000 | 3.790 | 1.000 | 2.664 | 3.790 | 24.80 | 25.19 | 30.04 | 30.49 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 2.2135 | 7.4346 | 3.7903 | 62.3755 | 13.1325 | 16.3389 | 96.13 | 2.2856 | 4.7585 | 2.650 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 29.72 | 29.72 | A at 80.00 ps | 29.72 | A at 80.00 ps |
| u2 | rise | rise | 24.21 | 24.21 | A at 29.72 ps | 22.77 | B, held at 0.00 ps |
| u3 | rise | fall | 9.41 | 9.41 | A at 24.21 ps | 9.09 | A at 22.77 ps |
| u4 | rise | rise | 32.37 | 34.96 | C, held at 0.00 ps | 30.62 | A, held at 0.00 ps |
| u5 | rise | fall | 25.80 | 25.80 | A at 34.96 ps | 25.14 | A at 30.62 ps |
| u1 | fall | rise | 37.83 | 37.83 | A at 80.00 ps | 37.83 | A at 80.00 ps |
| u2 | fall | fall | 22.60 | 22.60 | A at 37.83 ps | 15.48 | B, held at 0.00 ps |
| u3 | fall | rise | 11.97 | 11.97 | A at 22.60 ps | 10.29 | A at 15.48 ps |
| u4 | fall | fall | 40.61 | 42.67 | C, held at 0.00 ps | 40.59 | B at 10.29 ps |
| u5 | fall | rise | 36.28 | 36.28 | A at 42.67 ps | 35.82 | A at 40.59 ps |

### two_flavours

Input a at 40 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the L flavour's tau of 2.858 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 0.363 | 1.000 | 2.303 | 0.363 | 8.02 | 7.48 | 9.45 | 8.41 |
| u2 | NAND3xp33_ASAP7_75t_R | C | 1.740 | 4.703 | 2.223 | 5.127 | 8.183 | 31.44 | 26.38 | 38.53 | 35.25 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 2.637 | 0.995 | 1.000 | 3.807 | 2.625 | 23.09 | 24.40 | 25.96 | 26.43 |
| u4 | NOR2x1_ASAP7_75t_R | B | 1.851 | 0.620 | 1.000 | 3.899 | 1.147 | 16.88 | 14.93 | 19.33 | 18.22 |
| u5 | AOI22xp5_ASAP7_75t_L | B2 | 1.650 | 1.878 | 1.000 | 3.787 | 3.097 | 17.42 | 17.64 | 21.55 | 22.02 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 14.0070 | 2.2229 | 0.8909 | 27.7404 | 15.4166 | 18.9231 | 98.13 | 1.9437 | 4.5229 | 2.202 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 10.86 | 10.86 | A at 40.00 ps | 10.86 | A at 40.00 ps |
| u2 | rise | rise | 53.08 | 53.08 | C at 10.86 ps | 50.13 | A, held at 0.00 ps |
| u3 | rise | fall | 30.46 | 30.46 | B when A at 53.08 ps | 14.19 | A when !B, held at 0.00 ps |
| u4 | rise | rise | 19.61 | 19.61 | B at 30.46 ps | 15.67 | A, held at 0.00 ps |
| u5 | rise | fall | 24.28 | 25.38 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 20.96 | B1 when (!A1*!A2)*B2, held at 0.00 ps |
| u1 | fall | rise | 12.54 | 12.54 | A at 40.00 ps | 12.54 | A at 40.00 ps |
| u2 | fall | fall | 62.60 | 63.65 | B, held at 0.00 ps | 62.60 | C at 12.54 ps |
| u3 | fall | rise | 38.93 | 38.93 | B when A at 63.65 ps | 31.05 | A when !B, held at 0.00 ps |
| u4 | fall | fall | 15.37 | 15.37 | B at 38.93 ps | 13.65 | B at 31.05 ps |
| u5 | fall | rise | 33.93 | 35.76 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 23.98 | B2 when (!A1*!A2)*B1, held at 13.65 ps |

### fanout_branching_ss

Input a at 10 ps, output y into 1 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.218 | 3.044 | 2.664 | 1.218 | 9.02 | 8.37 | 10.12 | 9.43 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.594 | 4.492 | 2.253 | 3.877 | 7.160 | 27.90 | 25.25 | 37.66 | 33.28 |
| u3 | NOR2x1_ASAP7_75t_R | A | 1.577 | 1.509 | 1.472 | 4.098 | 2.380 | 30.84 | 34.39 | 31.16 | 34.53 |
| u4 | XOR2xp5_ASAP7_75t_R | A | 3.034 | 1.971 | 2.020 | 4.377 | 5.978 | 39.52 | 36.60 | 31.64 | 29.14 |
| u5 | NOR2x1_ASAP7_75t_R | A | 1.577 | 1.253 | 1.000 | 4.098 | 1.975 | 32.21 | 35.41 | 25.82 | 26.07 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.948 | 1.000 | 2.664 | 1.948 | 18.18 | 17.50 | 15.98 | 16.56 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 12.0234 | 20.3892 | 1.9476 | 477.4456 | 20.6588 | 21.7799 | 138.42 | 2.7957 | 4.7585 | 3.954 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 8.84 | 8.84 | A at 10.00 ps | 8.84 | A at 10.00 ps |
| u2 | rise | rise | 47.49 | 52.81 | C, held at 0.00 ps | 47.49 | A at 8.84 ps |
| u3 | rise | fall | 27.53 | 27.53 | A at 52.81 ps | 17.78 | B, held at 0.00 ps |
| u4 | rise | rise | 63.31 | 63.31 | A when B at 27.53 ps | 60.83 | A when !B, held at 25.81 ps |
| u5 | rise | fall | 27.70 | 27.70 | A at 63.31 ps | 15.48 | B, held at 0.00 ps |
| u6 | rise | rise | 20.86 | 20.86 | A at 27.70 ps | 18.28 | A at 15.48 ps |
| u1 | fall | rise | 11.79 | 11.79 | A at 10.00 ps | 11.79 | A at 10.00 ps |
| u2 | fall | fall | 63.99 | 65.95 | C, held at 0.00 ps | 63.99 | A at 11.79 ps |
| u3 | fall | rise | 32.32 | 32.32 | A at 65.95 ps | 25.81 | B, held at 0.00 ps |
| u4 | fall | fall | 43.70 | 43.70 | A when B at 32.32 ps | 26.23 | B when !A, held at 0.00 ps |
| u5 | fall | rise | 26.08 | 26.08 | A at 43.70 ps | 22.77 | B, held at 0.00 ps |
| u6 | fall | fall | 15.16 | 15.16 | A at 26.08 ps | 14.46 | A at 22.77 ps |

### fo4_chain_R

Input a at 10 ps, output y into 0 fF, side inputs . g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 2.664 | 4.000 | 16.24 | 13.99 | 20.00 | 16.54 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 2.664 | 4.000 | 24.37 | 24.83 | 24.37 | 27.27 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 2.664 | 4.000 | 24.77 | 27.73 | 25.29 | 25.89 |
| u4 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 4.000 | 2.664 | 4.000 | 25.34 | 25.93 | 24.92 | 27.77 |
| u5 | INVx2_ASAP7_75t_R | A | 1.000 | 4.000 | 1.000 | 2.664 | 4.000 | 24.93 | 27.78 | 25.37 | 25.93 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 256.0000 | 4.0000 | 1024.0000 | 20.0000 | 13.3225 | 108.69 | 4.0000 | 4.7585 | 4.443 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 23.14 | 23.14 | A at 10.00 ps | 23.14 | A at 10.00 ps |
| u2 | rise | rise | 34.34 | 34.34 | A at 23.14 ps | 34.34 | A at 23.14 ps |
| u3 | rise | fall | 25.99 | 25.99 | A at 34.34 ps | 25.99 | A at 34.34 ps |
| u4 | rise | rise | 34.80 | 34.80 | A at 25.99 ps | 34.80 | A at 25.99 ps |
| u5 | rise | fall | 26.06 | 26.06 | A at 34.80 ps | 26.06 | A at 34.80 ps |
| u1 | fall | rise | 33.20 | 33.20 | A at 10.00 ps | 33.20 | A at 10.00 ps |
| u2 | fall | fall | 25.81 | 25.81 | A at 33.20 ps | 25.81 | A at 33.20 ps |
| u3 | fall | rise | 34.77 | 34.77 | A at 25.81 ps | 34.77 | A at 25.81 ps |
| u4 | fall | fall | 26.05 | 26.05 | A at 34.77 ps | 26.05 | A at 34.77 ps |
| u5 | fall | rise | 34.81 | 34.81 | A at 26.05 ps | 34.81 | A at 26.05 ps |

### fo4_chain_L

Input a at 10 ps, output y into 0 fF, side inputs . g and p are in units of the L flavour's tau of 2.858 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 2.303 | 4.000 | 13.58 | 11.60 | 16.54 | 13.98 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 2.303 | 4.000 | 19.50 | 19.49 | 18.73 | 19.95 |
| u3 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 2.303 | 4.000 | 19.03 | 20.23 | 20.45 | 20.23 |
| u4 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 4.000 | 2.303 | 4.000 | 20.52 | 20.26 | 19.21 | 20.26 |
| u5 | INVx2_ASAP7_75t_L | A | 1.000 | 4.000 | 1.000 | 2.303 | 4.000 | 19.22 | 20.34 | 20.57 | 20.46 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 256.0000 | 4.0000 | 1024.0000 | 20.0000 | 11.5137 | 90.06 | 4.0000 | 4.5229 | 4.593 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 20.31 | 20.31 | A at 10.00 ps | 20.31 | A at 10.00 ps |
| u2 | rise | rise | 29.88 | 29.88 | A at 20.31 ps | 29.88 | A at 20.31 ps |
| u3 | rise | fall | 23.97 | 23.97 | A at 29.88 ps | 23.97 | A at 29.88 ps |
| u4 | rise | rise | 30.60 | 30.60 | A at 23.97 ps | 30.60 | A at 23.97 ps |
| u5 | rise | fall | 24.13 | 24.13 | A at 30.60 ps | 24.13 | A at 30.60 ps |
| u1 | fall | rise | 28.71 | 28.71 | A at 10.00 ps | 28.71 | A at 10.00 ps |
| u2 | fall | fall | 23.70 | 23.70 | A at 28.71 ps | 23.70 | A at 28.71 ps |
| u3 | fall | rise | 30.55 | 30.55 | A at 23.70 ps | 30.55 | A at 23.70 ps |
| u4 | fall | fall | 24.12 | 24.12 | A at 30.55 ps | 24.12 | A at 30.55 ps |
| u5 | fall | rise | 30.63 | 30.63 | A at 24.12 ps | 30.63 | A at 24.12 ps |

### fo4_chain_SL

Input a at 10 ps, output y into 0 fF, side inputs . g and p are in units of the SL flavour's tau of 2.539 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.965 | 4.000 | 11.44 | 10.20 | 13.99 | 12.55 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.965 | 4.000 | 15.78 | 16.65 | 14.48 | 15.71 |
| u3 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.965 | 4.000 | 14.72 | 15.83 | 16.57 | 17.21 |
| u4 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 4.000 | 1.965 | 4.000 | 16.66 | 17.24 | 14.85 | 15.84 |
| u5 | INVx2_ASAP7_75t_SL | A | 1.000 | 4.000 | 1.000 | 1.965 | 4.000 | 14.86 | 15.95 | 16.70 | 17.60 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 256.0000 | 4.0000 | 1024.0000 | 20.0000 | 9.8245 | 75.73 | 4.0000 | 4.2951 | 4.756 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 17.70 | 17.70 | A at 10.00 ps | 17.70 | A at 10.00 ps |
| u2 | rise | rise | 26.22 | 26.22 | A at 17.70 ps | 26.22 | A at 17.70 ps |
| u3 | rise | fall | 21.54 | 21.54 | A at 26.22 ps | 21.54 | A at 26.22 ps |
| u4 | rise | rise | 26.99 | 26.99 | A at 21.54 ps | 26.99 | A at 21.54 ps |
| u5 | rise | fall | 21.76 | 21.76 | A at 26.99 ps | 21.76 | A at 26.99 ps |
| u1 | fall | rise | 24.89 | 24.89 | A at 10.00 ps | 24.89 | A at 10.00 ps |
| u2 | fall | fall | 21.17 | 21.17 | A at 24.89 ps | 21.17 | A at 24.89 ps |
| u3 | fall | rise | 26.90 | 26.90 | A at 21.17 ps | 26.90 | A at 21.17 ps |
| u4 | fall | fall | 21.74 | 21.74 | A at 26.90 ps | 21.74 | A at 26.90 ps |
| u5 | fall | rise | 27.04 | 27.04 | A at 21.74 ps | 27.04 | A at 21.74 ps |

## The min analysis of the carry chain

At every carry output the min analysis takes the output slew of a held arc from pin C of MAJIxp5 (when A*!B for a falling output, !A*B for a rising one). OpenSTA evaluates that arc at the slew of pin C itself, which is 0 ps where C is a held port (bits 0 and 2) and 3.36 ps (rising) or 4.65 ps (falling) behind the INVx2 side gates of bits 1 and 3. The sensitised arc from pin A is evaluated at the carry's own slew. At TT the least slew is then 22.05 to 25.57 ps on a falling inner carry and 32.61 to 34.88 ps on a rising one, against 23.61 to 37.67 ps for the sensitised arc, and every stage after the first is timed with a sharper input edge than ngspice sees. The min analysis of the carry cases comes out 2.43 to 4.52% fast.

The max analysis takes the output slew of the arc from pin A without a when or of its arc of the other when state wherever that is larger than the sensitised arc's (34.93 against 33.35 ps at majority1 for a rising carry_in at 20 ps). It comes out 0.55 to 0.90% slower than the run with the held arcs disabled.
