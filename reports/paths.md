# Paths

Copied from `build/reports/paths.tt.md`, `paths.ff.md` and `paths.ss.md` of the release build of commit 465fcc7 on 2026-12-23 (`make lib`, then `make release-check`, which ran `python -m exgp path` on the libraries of the whole configuration; `reports/release.md`), with each heading one level down. The sky130hd cases are in `reports/sky130hd.md`. CI times the FO4 chains and the cases at light fanout (all but `aoi22_one_input_20ps`, whose cell the sample does not hold) at every corner, with the carry cases and `fanout_branching` at TT, `fanout_branching` at FF and `fanout_branching_ss` at SS, on the sample's libraries (`make test`), whose cells are the same as in the release libraries. Every case holds its bound at every corner.

## TT

Written by `python -m exgp path --kit asap7 --corner tt` for branching, carry_20ps, carry_80ps, every_kind, fanout_branching, fanout_branching_ss, two_flavours, fo4_chain_R, fo4_chain_L, fo4_chain_SL, fanout_one_chain_R_10ps, fanout_one_chain_R_80ps, fanout_one_pair_R, fanout_one_chain_L_10ps, fanout_one_chain_L_80ps, fanout_one_pair_L, fanout_one_chain_SL_10ps, fanout_one_chain_SL_80ps, fanout_one_pair_SL, small_load_80ps, small_load_320ps, nand3_fanout_one_320ps, nor2_four_inputs_20ps, aoi22_one_input_20ps.

The gated figure is the whole-path delay of OpenSTA's max analysis with the side inputs held by `set_case_analysis` alone, as a user runs it, and it must lie within 10% of ngspice or within 20% for a path at light fanout, one whose every stage before the last drives the next stage's path pin and no other input (class 'light fanout'), which kit asap7 gives with its measured reason. The kit column is the same max analysis with the kit's own library of the corner, cut down to the case's cells and read in place of the written ones, against the same ngspice run; it is not gated. The min analysis of the same run and the max analysis of a run with every arc held by case analysis disabled are given beside it and are not gated. The estimate is tau (D_F + P) with the g and p of each stage's own output edge, while the tables of the cases below give the mean of both edges. Stage delays run from the 50% point of the stage input to that of its output.

| case | input | output | class | bound % | ngspice ps | max ps | max % | within | kit ps | kit % | min ps | min % | disabled ps | disabled % | estimate ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| branching | rise | fall | - | 10 | 73.37 | 76.82 | +4.70 | yes | 79.35 | +8.14 | 75.41 | +2.77 | 76.40 | +4.13 | 68.20 |
| branching | fall | rise | - | 10 | 86.00 | 88.81 | +3.27 | yes | 94.85 | +10.29 | 86.82 | +0.95 | 88.66 | +3.10 | 74.68 |
| carry_20ps | rise | rise | - | 10 | 91.07 | 90.16 | -1.01 | yes | 100.10 | +9.91 | 87.91 | -3.47 | 89.34 | -1.91 | 84.25 |
| carry_20ps | fall | fall | - | 10 | 93.56 | 93.65 | +0.10 | yes | 103.88 | +11.04 | 91.28 | -2.43 | 93.14 | -0.45 | 83.96 |
| carry_80ps | rise | rise | - | 10 | 106.29 | 107.89 | +1.50 | yes | 119.16 | +12.11 | 101.49 | -4.52 | 107.06 | +0.72 | 84.25 |
| carry_80ps | fall | fall | - | 10 | 109.63 | 112.93 | +3.00 | yes | 124.83 | +13.86 | 106.86 | -2.53 | 112.25 | +2.39 | 83.96 |
| every_kind | rise | fall | - | 10 | 88.45 | 91.36 | +3.29 | yes | 96.82 | +9.47 | 86.58 | -2.11 | 88.36 | -0.10 | 97.18 |
| every_kind | fall | rise | - | 10 | 93.78 | 97.65 | +4.12 | yes | 102.12 | +8.90 | 94.86 | +1.15 | 95.92 | +2.29 | 103.71 |
| fanout_branching | rise | rise | - | 10 | 106.09 | 105.43 | -0.63 | yes | 115.22 | +8.60 | 101.64 | -4.20 | 103.95 | -2.02 | 103.83 |
| fanout_branching | fall | fall | - | 10 | 113.30 | 111.68 | -1.43 | yes | 121.56 | +7.29 | 107.25 | -5.35 | 111.58 | -1.53 | 109.04 |
| fanout_branching_ss | rise | rise | - | 10 | 102.87 | 101.23 | -1.60 | yes | 110.93 | +7.83 | 96.17 | -6.51 | 100.19 | -2.61 | 100.26 |
| fanout_branching_ss | fall | fall | - | 10 | 99.20 | 99.11 | -0.09 | yes | 106.62 | +7.48 | 95.17 | -4.07 | 99.00 | -0.20 | 100.34 |
| two_flavours | rise | fall | - | 10 | 61.27 | 64.98 | +6.05 | yes | 68.45 | +11.71 | 61.42 | +0.24 | 64.98 | +6.05 | 67.43 |
| two_flavours | fall | rise | - | 10 | 75.11 | 76.99 | +2.50 | yes | 80.72 | +7.47 | 75.77 | +0.88 | 76.95 | +2.44 | 77.46 |
| fo4_chain_R | rise | fall | - | 10 | 81.00 | 74.96 | -7.46 | yes | 84.81 | +4.71 | 74.96 | -7.46 | 74.96 | -7.46 | 80.40 |
| fo4_chain_R | fall | rise | - | 10 | 82.64 | 77.20 | -6.58 | yes | 87.48 | +5.86 | 77.20 | -6.58 | 77.20 | -6.58 | 82.12 |
| fo4_chain_L | rise | fall | - | 10 | 65.49 | 64.57 | -1.40 | yes | 69.11 | +5.53 | 64.57 | -1.40 | 64.57 | -1.40 | 69.70 |
| fo4_chain_L | fall | rise | - | 10 | 67.25 | 66.48 | -1.14 | yes | 71.37 | +6.13 | 66.48 | -1.14 | 66.48 | -1.14 | 71.37 |
| fo4_chain_SL | rise | fall | - | 10 | 56.24 | 56.93 | +1.22 | yes | 59.59 | +5.95 | 56.93 | +1.22 | 56.93 | +1.22 | 61.25 |
| fo4_chain_SL | fall | rise | - | 10 | 58.13 | 58.54 | +0.70 | yes | 61.55 | +5.88 | 58.54 | +0.70 | 58.54 | +0.70 | 62.86 |
| fanout_one_chain_R_10ps | rise | rise | light fanout | 20 | 72.79 | 78.22 | +7.46 | yes | 80.87 | +11.10 | 75.96 | +4.36 | 76.33 | +4.86 | 90.26 |
| fanout_one_chain_R_10ps | fall | fall | light fanout | 20 | 73.04 | 78.95 | +8.10 | yes | 81.43 | +11.50 | 76.19 | +4.32 | 76.56 | +4.82 | 90.26 |
| fanout_one_chain_R_80ps | rise | rise | light fanout | 20 | 84.36 | 91.83 | +8.86 | yes | 93.69 | +11.06 | 89.54 | +6.14 | 89.94 | +6.61 | 90.26 |
| fanout_one_chain_R_80ps | fall | fall | light fanout | 20 | 86.04 | 93.87 | +9.10 | yes | 96.28 | +11.90 | 91.10 | +5.88 | 91.48 | +6.32 | 90.26 |
| fanout_one_pair_R | rise | rise | light fanout | 20 | 22.57 | 25.07 | +11.04 | yes | 25.36 | +12.33 | 25.07 | +11.04 | 25.07 | +11.04 | 18.65 |
| fanout_one_pair_R | fall | fall | light fanout | 20 | 24.54 | 27.10 | +10.44 | yes | 28.08 | +14.43 | 27.10 | +10.44 | 27.10 | +10.44 | 18.65 |
| fanout_one_chain_L_10ps | rise | rise | light fanout | 20 | 56.87 | 62.11 | +9.20 | yes | 62.86 | +10.53 | 60.56 | +6.49 | 60.78 | +6.88 | 72.07 |
| fanout_one_chain_L_10ps | fall | fall | light fanout | 20 | 57.17 | 62.50 | +9.33 | yes | 63.19 | +10.54 | 60.76 | +6.29 | 60.95 | +6.61 | 72.07 |
| fanout_one_chain_L_80ps | rise | rise | light fanout | 20 | 62.96 | 69.87 | +10.97 | yes | 69.31 | +10.08 | 68.32 | +8.50 | 68.55 | +8.87 | 72.07 |
| fanout_one_chain_L_80ps | fall | fall | light fanout | 20 | 66.32 | 73.02 | +10.10 | yes | 73.44 | +10.74 | 71.21 | +7.37 | 71.40 | +7.65 | 72.07 |
| fanout_one_pair_L | rise | rise | light fanout | 20 | 15.14 | 17.44 | +15.17 | yes | 16.82 | +11.05 | 17.44 | +15.17 | 17.44 | +15.17 | 14.69 |
| fanout_one_pair_L | fall | fall | light fanout | 20 | 18.65 | 20.72 | +11.09 | yes | 21.08 | +12.98 | 20.72 | +11.09 | 20.72 | +11.09 | 14.69 |
| fanout_one_chain_SL_10ps | rise | rise | light fanout | 20 | 47.70 | 52.18 | +9.40 | yes | 52.73 | +10.56 | 50.95 | +6.81 | 51.15 | +7.25 | 59.85 |
| fanout_one_chain_SL_10ps | fall | fall | light fanout | 20 | 47.95 | 52.30 | +9.08 | yes | 52.81 | +10.13 | 50.99 | +6.33 | 51.12 | +6.60 | 59.85 |
| fanout_one_chain_SL_80ps | rise | rise | light fanout | 20 | 51.26 | 57.18 | +11.54 | yes | 56.64 | +10.49 | 55.94 | +9.13 | 56.15 | +9.53 | 59.85 |
| fanout_one_chain_SL_80ps | fall | fall | light fanout | 20 | 55.88 | 61.26 | +9.63 | yes | 61.70 | +10.41 | 59.86 | +7.12 | 60.01 | +7.40 | 59.85 |
| fanout_one_pair_SL | rise | rise | light fanout | 20 | 11.37 | 13.38 | +17.68 | yes | 12.71 | +11.74 | 13.38 | +17.68 | 13.38 | +17.68 | 12.02 |
| fanout_one_pair_SL | fall | fall | light fanout | 20 | 16.11 | 17.61 | +9.32 | yes | 17.86 | +10.86 | 17.61 | +9.32 | 17.61 | +9.32 | 12.02 |
| small_load_80ps | rise | rise | light fanout | 20 | 24.07 | 27.27 | +13.31 | yes | 28.99 | +20.48 | 27.27 | +13.31 | 27.27 | +13.31 | 24.40 |
| small_load_80ps | fall | fall | light fanout | 20 | 28.93 | 31.67 | +9.47 | yes | 35.64 | +23.18 | 31.67 | +9.47 | 31.67 | +9.47 | 28.33 |
| small_load_320ps | rise | rise | light fanout | 20 | 36.28 | 41.34 | +13.95 | yes | 42.33 | +16.69 | 41.34 | +13.95 | 41.34 | +13.95 | 24.40 |
| small_load_320ps | fall | fall | light fanout | 20 | 42.48 | 46.67 | +9.87 | yes | 53.93 | +26.97 | 46.67 | +9.87 | 46.67 | +9.87 | 28.33 |
| nand3_fanout_one_320ps | rise | fall | light fanout | 20 | 44.63 | 50.52 | +13.21 | yes | 52.22 | +17.00 | 50.14 | +12.36 | 50.52 | +13.21 | 33.27 |
| nand3_fanout_one_320ps | fall | rise | light fanout | 20 | 52.79 | 58.33 | +10.50 | yes | 66.87 | +26.67 | 57.73 | +9.36 | 58.33 | +10.50 | 38.11 |
| nor2_four_inputs_20ps | rise | rise | light fanout | 20 | 29.28 | 33.21 | +13.40 | yes | 35.10 | +19.86 | 33.21 | +13.40 | 33.21 | +13.40 | 36.73 |
| nor2_four_inputs_20ps | fall | fall | light fanout | 20 | 28.86 | 31.16 | +8.00 | yes | 33.87 | +17.37 | 31.16 | +8.00 | 31.16 | +8.00 | 35.70 |
| aoi22_one_input_20ps | rise | rise | light fanout | 20 | 17.44 | 20.00 | +14.69 | yes | 20.95 | +20.16 | 20.00 | +14.69 | 20.00 | +14.69 | 23.93 |
| aoi22_one_input_20ps | fall | fall | light fanout | 20 | 18.75 | 21.00 | +12.00 | yes | 22.42 | +19.57 | 21.00 | +12.00 | 21.00 | +12.00 | 24.70 |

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

### fanout_one_chain_R_10ps

Input a at 10 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 3.036 | 1.000 | 6.37 | 5.98 | 7.11 | 6.48 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 0.833 | 1.000 | 3.036 | 0.833 | 5.46 | 5.05 | 5.10 | 4.76 |
| u3 | XOR2xp5_ASAP7_75t_R | B | 2.292 | 1.201 | 1.000 | 8.881 | 2.752 | 25.37 | 24.35 | 20.82 | 20.48 |
| u4 | INVx2_ASAP7_75t_R | A | 1.000 | 0.833 | 1.000 | 3.036 | 0.833 | 9.32 | 8.86 | 9.31 | 7.08 |
| u5 | XOR2xp5_ASAP7_75t_R | B | 2.292 | 1.201 | 1.000 | 8.881 | 2.752 | 21.90 | 21.31 | 26.43 | 24.63 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 3.036 | 1.000 | 9.79 | 7.23 | 10.19 | 9.59 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 5.2549 | 1.0000 | 1.0000 | 5.2549 | 9.1704 | 29.9051 | 90.26 | 1.3185 | 4.9930 | 1.032 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 5.94 | 5.94 | A at 10.00 ps | 5.94 | A at 10.00 ps |
| u2 | rise | rise | 5.90 | 5.90 | A at 5.94 ps | 5.90 | A at 5.94 ps |
| u3 | rise | rise | 28.89 | 28.89 | B when !A at 5.90 ps | 27.17 | B when A, held at 4.56 ps |
| u4 | rise | fall | 8.80 | 8.80 | A at 28.89 ps | 8.50 | A at 27.17 ps |
| u5 | rise | fall | 13.00 | 20.27 | A when B, held at 0.00 ps | 12.85 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 9.55 | 9.55 | A at 20.27 ps | 7.95 | A at 12.85 ps |
| u1 | fall | rise | 7.34 | 7.34 | A at 10.00 ps | 7.34 | A at 10.00 ps |
| u2 | fall | fall | 4.56 | 4.56 | A at 7.34 ps | 4.56 | A at 7.34 ps |
| u3 | fall | fall | 12.97 | 20.27 | A when B, held at 0.00 ps | 12.85 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 8.92 | 8.92 | A at 20.27 ps | 7.28 | A at 12.85 ps |
| u5 | fall | rise | 28.91 | 28.91 | B when !A at 8.92 ps | 26.92 | B when A, held at 8.50 ps |
| u6 | fall | fall | 9.63 | 9.63 | A at 28.91 ps | 9.26 | A at 26.92 ps |

### fanout_one_chain_R_80ps

Input a at 80 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 3.036 | 1.000 | 16.04 | 15.05 | 18.30 | 16.86 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 0.833 | 1.000 | 3.036 | 0.833 | 8.57 | 7.39 | 8.11 | 7.15 |
| u3 | XOR2xp5_ASAP7_75t_R | B | 2.292 | 1.201 | 1.000 | 8.881 | 2.752 | 26.20 | 24.51 | 21.53 | 20.72 |
| u4 | INVx2_ASAP7_75t_R | A | 1.000 | 0.833 | 1.000 | 3.036 | 0.833 | 9.32 | 8.86 | 9.31 | 7.09 |
| u5 | XOR2xp5_ASAP7_75t_R | B | 2.292 | 1.201 | 1.000 | 8.881 | 2.752 | 21.90 | 21.31 | 26.43 | 24.63 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 3.036 | 1.000 | 9.79 | 7.23 | 10.19 | 9.60 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 5.2549 | 1.0000 | 1.0000 | 5.2549 | 9.1704 | 29.9051 | 90.26 | 1.3185 | 4.9930 | 1.032 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 17.27 | 17.27 | A at 80.00 ps | 17.27 | A at 80.00 ps |
| u2 | rise | rise | 8.26 | 8.26 | A at 17.27 ps | 8.26 | A at 17.27 ps |
| u3 | rise | rise | 28.90 | 28.90 | B when !A at 8.26 ps | 27.00 | B when A, held at 7.36 ps |
| u4 | rise | fall | 8.80 | 8.80 | A at 28.90 ps | 8.47 | A at 27.00 ps |
| u5 | rise | fall | 13.00 | 20.27 | A when B, held at 0.00 ps | 12.85 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 9.55 | 9.55 | A at 20.27 ps | 7.95 | A at 12.85 ps |
| u1 | fall | rise | 20.55 | 20.55 | A at 80.00 ps | 20.55 | A at 80.00 ps |
| u2 | fall | fall | 7.36 | 7.36 | A at 20.55 ps | 7.36 | A at 20.55 ps |
| u3 | fall | fall | 12.99 | 20.27 | A when B, held at 0.00 ps | 12.85 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 8.92 | 8.92 | A at 20.27 ps | 7.28 | A at 12.85 ps |
| u5 | fall | rise | 28.91 | 28.91 | B when !A at 8.92 ps | 26.93 | B when A, held at 8.47 ps |
| u6 | fall | fall | 9.63 | 9.63 | A at 28.91 ps | 9.26 | A at 26.93 ps |

### fanout_one_pair_R

Input a at 80 ps, output y into 0 fF, side inputs . g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 3.036 | 1.000 | 16.04 | 15.06 | 18.30 | 16.86 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 3.036 | 1.000 | 9.02 | 7.52 | 8.80 | 7.67 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 1.0000 | 1.0000 | 1.0000 | 2.0000 | 6.0720 | 18.65 | 1.0000 | 4.9930 | 0.000 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 17.27 | 17.27 | A at 80.00 ps | 17.27 | A at 80.00 ps |
| u2 | rise | rise | 8.90 | 8.90 | A at 17.27 ps | 8.90 | A at 17.27 ps |
| u1 | fall | rise | 20.55 | 20.55 | A at 80.00 ps | 20.55 | A at 80.00 ps |
| u2 | fall | fall | 8.09 | 8.09 | A at 20.55 ps | 8.09 | A at 20.55 ps |

### fanout_one_chain_L_10ps

Input a at 10 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the L flavour's tau of 2.254 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.258 | 1.000 | 5.23 | 4.78 | 5.99 | 5.41 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 0.804 | 1.000 | 2.258 | 0.804 | 4.62 | 4.17 | 4.16 | 3.75 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 1.998 | 1.244 | 1.000 | 7.180 | 2.485 | 20.86 | 19.76 | 16.56 | 16.03 |
| u4 | INVx2_ASAP7_75t_L | A | 1.000 | 0.804 | 1.000 | 2.258 | 0.804 | 6.24 | 5.95 | 7.03 | 5.40 |
| u5 | XOR2xp5_ASAP7_75t_L | B | 1.998 | 1.244 | 1.000 | 7.180 | 2.485 | 17.52 | 16.55 | 21.61 | 19.89 |
| u6 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.258 | 1.000 | 7.64 | 5.65 | 7.16 | 6.69 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 3.9920 | 1.0000 | 1.0000 | 3.9920 | 8.5784 | 23.3929 | 72.07 | 1.2595 | 4.4932 | 0.921 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 6.01 | 6.01 | A at 10.00 ps | 6.01 | A at 10.00 ps |
| u2 | rise | rise | 5.56 | 5.56 | A at 6.01 ps | 5.56 | A at 6.01 ps |
| u3 | rise | rise | 25.93 | 25.93 | B when !A at 5.56 ps | 24.09 | B when A, held at 4.51 ps |
| u4 | rise | fall | 8.37 | 8.37 | A at 25.93 ps | 8.07 | A at 24.09 ps |
| u5 | rise | fall | 11.72 | 18.64 | B when A, held at 8.53 ps | 11.59 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 9.31 | 9.31 | A at 18.64 ps | 7.71 | A at 11.59 ps |
| u1 | fall | rise | 7.35 | 7.35 | A at 10.00 ps | 7.35 | A at 10.00 ps |
| u2 | fall | fall | 4.51 | 4.51 | A at 7.35 ps | 4.51 | A at 7.35 ps |
| u3 | fall | fall | 11.70 | 18.33 | B when A, held at 5.56 ps | 11.59 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 8.53 | 8.53 | A at 18.33 ps | 7.01 | A at 11.59 ps |
| u5 | fall | rise | 26.04 | 26.04 | B when !A at 8.53 ps | 24.13 | B when A, held at 8.07 ps |
| u6 | fall | fall | 9.30 | 9.30 | A at 26.04 ps | 8.95 | A at 24.13 ps |

### fanout_one_chain_L_80ps

Input a at 80 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the L flavour's tau of 2.254 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.258 | 1.000 | 10.00 | 9.04 | 14.21 | 13.06 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 0.804 | 1.000 | 2.258 | 0.804 | 6.89 | 5.86 | 5.73 | 5.06 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 1.998 | 1.244 | 1.000 | 7.180 | 2.485 | 21.57 | 19.91 | 17.23 | 16.22 |
| u4 | INVx2_ASAP7_75t_L | A | 1.000 | 0.804 | 1.000 | 2.258 | 0.804 | 6.25 | 5.95 | 7.08 | 5.40 |
| u5 | XOR2xp5_ASAP7_75t_L | B | 1.998 | 1.244 | 1.000 | 7.180 | 2.485 | 17.52 | 16.55 | 21.62 | 19.89 |
| u6 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.258 | 1.000 | 7.64 | 5.65 | 7.16 | 6.69 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 3.9920 | 1.0000 | 1.0000 | 3.9920 | 8.5784 | 23.3929 | 72.07 | 1.2595 | 4.4932 | 0.921 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 17.59 | 17.59 | A at 80.00 ps | 17.59 | A at 80.00 ps |
| u2 | rise | rise | 8.36 | 8.36 | A at 17.59 ps | 8.36 | A at 17.59 ps |
| u3 | rise | rise | 26.04 | 26.04 | B when !A at 8.36 ps | 24.12 | B when A, held at 7.20 ps |
| u4 | rise | fall | 8.39 | 8.39 | A at 26.04 ps | 8.07 | A at 24.12 ps |
| u5 | rise | fall | 11.72 | 18.65 | B when A, held at 8.60 ps | 11.59 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 9.31 | 9.31 | A at 18.65 ps | 7.71 | A at 11.59 ps |
| u1 | fall | rise | 19.11 | 19.11 | A at 80.00 ps | 19.11 | A at 80.00 ps |
| u2 | fall | fall | 7.20 | 7.20 | A at 19.11 ps | 7.20 | A at 19.11 ps |
| u3 | fall | fall | 11.71 | 18.62 | B when A, held at 8.36 ps | 11.59 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 8.60 | 8.60 | A at 18.62 ps | 7.01 | A at 11.59 ps |
| u5 | fall | rise | 26.04 | 26.04 | B when !A at 8.60 ps | 24.13 | B when A, held at 8.07 ps |
| u6 | fall | fall | 9.30 | 9.30 | A at 26.04 ps | 8.95 | A at 24.13 ps |

### fanout_one_pair_L

Input a at 80 ps, output y into 0 fF, side inputs . g and p are in units of the L flavour's tau of 2.254 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.258 | 1.000 | 10.00 | 9.04 | 14.21 | 13.03 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.258 | 1.000 | 7.44 | 6.10 | 6.51 | 5.62 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 1.0000 | 1.0000 | 1.0000 | 2.0000 | 4.5164 | 14.69 | 1.0000 | 4.4932 | 0.000 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 17.59 | 17.59 | A at 80.00 ps | 17.59 | A at 80.00 ps |
| u2 | rise | rise | 9.07 | 9.07 | A at 17.59 ps | 9.07 | A at 17.59 ps |
| u1 | fall | rise | 19.11 | 19.11 | A at 80.00 ps | 19.11 | A at 80.00 ps |
| u2 | fall | fall | 8.01 | 8.01 | A at 19.11 ps | 8.01 | A at 19.11 ps |

### fanout_one_chain_SL_10ps

Input a at 10 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the SL flavour's tau of 2.133 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.818 | 1.000 | 4.43 | 3.97 | 5.14 | 4.64 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.774 | 1.000 | 1.818 | 0.774 | 3.99 | 3.62 | 3.51 | 3.18 |
| u3 | XOR2xp5_ASAP7_75t_SL | B | 1.821 | 1.293 | 1.000 | 6.264 | 2.354 | 17.92 | 17.10 | 14.06 | 13.43 |
| u4 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.774 | 1.000 | 1.818 | 0.774 | 4.56 | 4.40 | 5.71 | 4.46 |
| u5 | XOR2xp5_ASAP7_75t_SL | B | 1.821 | 1.293 | 1.000 | 6.264 | 2.354 | 14.93 | 13.84 | 18.44 | 17.12 |
| u6 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.818 | 1.000 | 6.35 | 4.78 | 5.45 | 5.12 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 3.3155 | 1.0000 | 1.0000 | 3.3155 | 8.2548 | 19.7996 | 59.85 | 1.2211 | 4.1933 | 0.836 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 6.11 | 6.11 | A at 10.00 ps | 6.11 | A at 10.00 ps |
| u2 | rise | rise | 5.31 | 5.31 | A at 6.11 ps | 5.31 | A at 6.11 ps |
| u3 | rise | rise | 23.73 | 23.73 | B when !A at 5.31 ps | 21.79 | B when A, held at 4.47 ps |
| u4 | rise | fall | 8.38 | 8.38 | A at 23.73 ps | 7.98 | A at 21.79 ps |
| u5 | rise | fall | 11.20 | 17.97 | B when A, held at 8.23 ps | 10.81 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 9.11 | 9.11 | A at 17.97 ps | 7.39 | A at 10.81 ps |
| u1 | fall | rise | 7.20 | 7.20 | A at 10.00 ps | 7.20 | A at 10.00 ps |
| u2 | fall | fall | 4.47 | 4.47 | A at 7.20 ps | 4.47 | A at 7.20 ps |
| u3 | fall | fall | 11.06 | 17.60 | B when A, held at 5.31 ps | 10.81 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 8.23 | 8.23 | A at 17.60 ps | 6.62 | A at 10.81 ps |
| u5 | fall | rise | 23.79 | 23.79 | B when !A at 8.23 ps | 21.90 | B when A, held at 7.98 ps |
| u6 | fall | fall | 9.37 | 9.37 | A at 23.79 ps | 8.96 | A at 21.90 ps |

### fanout_one_chain_SL_80ps

Input a at 80 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the SL flavour's tau of 2.133 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.818 | 1.000 | 6.66 | 5.97 | 12.28 | 11.65 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.774 | 1.000 | 1.818 | 0.774 | 6.11 | 5.08 | 4.49 | 3.92 |
| u3 | XOR2xp5_ASAP7_75t_SL | B | 1.821 | 1.293 | 1.000 | 6.264 | 2.354 | 18.56 | 17.19 | 14.82 | 13.60 |
| u4 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.774 | 1.000 | 1.818 | 0.774 | 4.57 | 4.40 | 5.77 | 4.46 |
| u5 | XOR2xp5_ASAP7_75t_SL | B | 1.821 | 1.293 | 1.000 | 6.264 | 2.354 | 14.93 | 13.84 | 18.46 | 17.12 |
| u6 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.818 | 1.000 | 6.35 | 4.78 | 5.45 | 5.12 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 3.3155 | 1.0000 | 1.0000 | 3.3155 | 8.2548 | 19.7996 | 59.85 | 1.2211 | 4.1933 | 0.836 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 20.60 | 20.60 | A at 80.00 ps | 20.60 | A at 80.00 ps |
| u2 | rise | rise | 8.92 | 8.92 | A at 20.60 ps | 8.92 | A at 20.60 ps |
| u3 | rise | rise | 23.81 | 23.81 | B when !A at 8.92 ps | 21.90 | B when A, held at 7.87 ps |
| u4 | rise | fall | 8.40 | 8.40 | A at 23.81 ps | 8.01 | A at 21.90 ps |
| u5 | rise | fall | 11.20 | 17.98 | B when A, held at 8.34 ps | 10.81 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 9.12 | 9.12 | A at 17.98 ps | 7.39 | A at 10.81 ps |
| u1 | fall | rise | 21.21 | 21.21 | A at 80.00 ps | 21.21 | A at 80.00 ps |
| u2 | fall | fall | 7.87 | 7.87 | A at 21.21 ps | 7.87 | A at 21.21 ps |
| u3 | fall | fall | 11.18 | 18.06 | B when A, held at 8.92 ps | 10.81 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 8.34 | 8.34 | A at 18.06 ps | 6.62 | A at 10.81 ps |
| u5 | fall | rise | 23.79 | 23.79 | B when !A at 8.34 ps | 21.90 | B when A, held at 8.01 ps |
| u6 | fall | fall | 9.37 | 9.37 | A at 23.79 ps | 8.96 | A at 21.90 ps |

### fanout_one_pair_SL

Input a at 80 ps, output y into 0 fF, side inputs . g and p are in units of the SL flavour's tau of 2.133 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.818 | 1.000 | 6.66 | 5.96 | 12.28 | 11.60 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.818 | 1.000 | 6.72 | 5.41 | 5.33 | 4.51 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 1.0000 | 1.0000 | 1.0000 | 2.0000 | 3.6355 | 12.02 | 1.0000 | 4.1933 | 0.000 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 20.60 | 20.60 | A at 80.00 ps | 20.60 | A at 80.00 ps |
| u2 | rise | rise | 9.73 | 9.73 | A at 20.60 ps | 9.73 | A at 20.60 ps |
| u1 | fall | rise | 21.21 | 21.21 | A at 80.00 ps | 21.21 | A at 80.00 ps |
| u2 | fall | fall | 8.81 | 8.81 | A at 21.21 ps | 8.81 | A at 21.21 ps |

### small_load_80ps

Input a at 80 ps, output y into 0 fF, side inputs one=1. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.398 | 1.000 | 3.036 | 0.398 | 11.95 | 11.45 | 13.00 | 12.65 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.432 | 2.516 | 1.000 | 4.378 | 3.604 | 15.32 | 12.61 | 18.67 | 16.29 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.4325 | 1.0000 | 1.0000 | 1.4325 | 4.0011 | 7.4138 | 26.37 | 1.1969 | 4.9930 | 0.223 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 13.61 | 13.61 | A at 80.00 ps | 13.61 | A at 80.00 ps |
| u2 | rise | rise | 19.49 | 22.11 | C, held at 0.00 ps | 19.49 | A at 13.61 ps |
| u1 | fall | rise | 15.26 | 15.26 | A at 80.00 ps | 15.26 | A at 80.00 ps |
| u2 | fall | fall | 27.07 | 27.22 | C, held at 0.00 ps | 26.89 | B, held at 0.00 ps |

### small_load_320ps

Input a at 320 ps, output y into 0 fF, side inputs one=1. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.398 | 1.000 | 3.036 | 0.398 | 20.36 | 19.55 | 23.16 | 22.58 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.432 | 2.516 | 1.000 | 4.378 | 3.604 | 20.98 | 16.73 | 23.51 | 19.89 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.4325 | 1.0000 | 1.0000 | 1.4325 | 4.0011 | 7.4138 | 26.37 | 1.1969 | 4.9930 | 0.223 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 33.20 | 33.20 | A at 320.00 ps | 33.20 | A at 320.00 ps |
| u2 | rise | rise | 22.87 | 22.87 | A at 33.20 ps | 20.57 | B, held at 0.00 ps |
| u1 | fall | rise | 34.27 | 34.27 | A at 320.00 ps | 34.27 | A at 320.00 ps |
| u2 | fall | fall | 30.02 | 30.02 | A at 34.27 ps | 26.89 | B, held at 0.00 ps |

### nand3_fanout_one_320ps

Input a at 320 ps, output y into 0 fF, side inputs one=1. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.398 | 1.000 | 3.036 | 0.398 | 20.36 | 19.55 | 23.16 | 22.58 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.432 | 2.516 | 1.000 | 4.378 | 3.604 | 20.98 | 16.72 | 23.51 | 19.84 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 3.036 | 1.000 | 9.19 | 8.36 | 11.66 | 10.37 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.4325 | 1.0000 | 1.0000 | 1.4325 | 5.0011 | 10.4497 | 35.69 | 1.1273 | 4.9930 | 0.223 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 33.20 | 33.20 | A at 320.00 ps | 33.20 | A at 320.00 ps |
| u2 | rise | rise | 22.87 | 22.87 | A at 33.20 ps | 20.57 | B, held at 0.00 ps |
| u3 | rise | fall | 8.51 | 8.51 | A at 22.87 ps | 8.09 | A at 20.57 ps |
| u1 | fall | rise | 34.27 | 34.27 | A at 320.00 ps | 34.27 | A at 320.00 ps |
| u2 | fall | fall | 30.02 | 30.02 | A at 34.27 ps | 26.89 | B, held at 0.00 ps |
| u3 | fall | rise | 11.73 | 11.73 | A at 30.02 ps | 11.03 | A at 26.89 ps |

### nor2_four_inputs_20ps

Input a at 20 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.794 | 1.000 | 3.036 | 0.794 | 8.27 | 7.42 | 9.01 | 8.68 |
| u2 | NOR2x1_ASAP7_75t_R | A | 1.436 | 5.035 | 1.000 | 4.617 | 7.231 | 24.93 | 21.86 | 22.16 | 20.17 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.4362 | 1.0000 | 4.0000 | 5.7448 | 8.0258 | 7.6528 | 36.22 | 2.3968 | 4.9930 | 1.087 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 7.52 | 7.52 | A at 20.00 ps | 7.52 | A at 20.00 ps |
| u2 | rise | rise | 42.30 | 42.38 | B, held at 0.00 ps | 42.30 | A at 7.52 ps |
| u1 | fall | rise | 8.53 | 8.53 | A at 20.00 ps | 8.53 | A at 20.00 ps |
| u2 | fall | fall | 34.51 | 34.51 | A at 8.53 ps | 32.07 | B, held at 0.00 ps |

### aoi22_one_input_20ps

Input a at 20 ps, output y into 0 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.310 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.441 | 1.000 | 3.036 | 0.441 | 7.19 | 6.57 | 7.98 | 7.31 |
| u2 | AOI22xp5_ASAP7_75t_R | B2 | 1.290 | 2.265 | 1.000 | 4.124 | 2.923 | 12.81 | 10.87 | 13.02 | 11.44 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.2904 | 1.0000 | 1.0000 | 1.2904 | 3.3646 | 7.1601 | 24.31 | 1.1360 | 4.9930 | 0.159 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 6.50 | 6.50 | A at 20.00 ps | 6.50 | A at 20.00 ps |
| u2 | rise | rise | 18.80 | 28.75 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 18.80 | B2 when (!A1*!A2)*B1 at 6.50 ps |
| u1 | fall | rise | 7.39 | 7.39 | A at 20.00 ps | 7.39 | A at 20.00 ps |
| u2 | fall | fall | 17.83 | 21.38 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 17.80 | B1 when (!A1*!A2)*B2, held at 0.00 ps |

## FF

Written by `python -m exgp path --kit asap7 --corner ff` for branching, carry_20ps, carry_80ps, every_kind, fanout_branching, fanout_branching_ss, two_flavours, fo4_chain_R, fo4_chain_L, fo4_chain_SL, fanout_one_chain_R_10ps, fanout_one_chain_R_80ps, fanout_one_pair_R, fanout_one_chain_L_10ps, fanout_one_chain_L_80ps, fanout_one_pair_L, fanout_one_chain_SL_10ps, fanout_one_chain_SL_80ps, fanout_one_pair_SL, small_load_80ps, small_load_320ps, nand3_fanout_one_320ps, nor2_four_inputs_20ps, aoi22_one_input_20ps.

The gated figure is the whole-path delay of OpenSTA's max analysis with the side inputs held by `set_case_analysis` alone, as a user runs it, and it must lie within 10% of ngspice or within 20% for a path at light fanout, one whose every stage before the last drives the next stage's path pin and no other input (class 'light fanout'), which kit asap7 gives with its measured reason. The kit column is the same max analysis with the kit's own library of the corner, cut down to the case's cells and read in place of the written ones, against the same ngspice run; it is not gated. The min analysis of the same run and the max analysis of a run with every arc held by case analysis disabled are given beside it and are not gated. The estimate is tau (D_F + P) with the g and p of each stage's own output edge, while the tables of the cases below give the mean of both edges. Stage delays run from the 50% point of the stage input to that of its output.

| case | input | output | class | bound % | ngspice ps | max ps | max % | within | kit ps | kit % | min ps | min % | disabled ps | disabled % | estimate ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| branching | rise | fall | - | 10 | 53.03 | 57.04 | +7.56 | yes | 56.88 | +7.26 | 55.82 | +5.27 | 56.82 | +7.15 | 54.01 |
| branching | fall | rise | - | 10 | 63.88 | 68.14 | +6.66 | yes | 70.04 | +9.64 | 66.44 | +4.01 | 68.14 | +6.66 | 59.43 |
| carry_20ps | rise | rise | - | 10 | 66.73 | 68.32 | +2.37 | yes | 74.79 | +12.07 | 66.30 | -0.66 | 67.73 | +1.50 | 66.46 |
| carry_20ps | fall | fall | - | 10 | 67.98 | 70.55 | +3.78 | yes | 76.91 | +13.14 | 68.67 | +1.01 | 70.20 | +3.27 | 66.54 |
| carry_80ps | rise | rise | - | 10 | 78.75 | 82.28 | +4.48 | yes | 88.65 | +12.56 | 76.65 | -2.67 | 81.66 | +3.69 | 66.46 |
| carry_80ps | fall | fall | - | 10 | 81.98 | 86.92 | +6.03 | yes | 93.90 | +14.55 | 81.70 | -0.34 | 86.44 | +5.44 | 66.54 |
| every_kind | rise | fall | - | 10 | 63.17 | 67.71 | +7.20 | yes | 70.16 | +11.08 | 63.93 | +1.22 | 65.86 | +4.26 | 76.60 |
| every_kind | fall | rise | - | 10 | 66.53 | 71.78 | +7.90 | yes | 73.87 | +11.04 | 69.09 | +3.86 | 70.24 | +5.58 | 79.73 |
| fanout_branching | rise | rise | - | 10 | 75.78 | 78.72 | +3.89 | yes | 82.79 | +9.25 | 75.82 | +0.06 | 77.87 | +2.76 | 82.59 |
| fanout_branching | fall | fall | - | 10 | 81.97 | 84.22 | +2.75 | yes | 88.82 | +8.36 | 80.61 | -1.65 | 84.19 | +2.72 | 86.52 |
| fanout_branching_ss | rise | rise | - | 10 | 73.80 | 75.64 | +2.48 | yes | 79.76 | +8.07 | 71.90 | -2.58 | 75.04 | +1.67 | 80.43 |
| fanout_branching_ss | fall | fall | - | 10 | 71.19 | 74.59 | +4.77 | yes | 77.41 | +8.72 | 71.50 | +0.43 | 74.56 | +4.73 | 79.32 |
| two_flavours | rise | fall | - | 10 | 44.84 | 48.45 | +8.05 | yes | 50.84 | +13.37 | 45.64 | +1.77 | 48.45 | +8.05 | 54.00 |
| two_flavours | fall | rise | - | 10 | 55.54 | 58.13 | +4.67 | yes | 59.93 | +7.91 | 57.04 | +2.70 | 58.13 | +4.67 | 60.60 |
| fo4_chain_R | rise | fall | - | 10 | 59.83 | 59.28 | -0.92 | yes | 64.01 | +6.98 | 59.28 | -0.92 | 59.28 | -0.92 | 67.30 |
| fo4_chain_R | fall | rise | - | 10 | 60.78 | 60.43 | -0.57 | yes | 65.40 | +7.60 | 60.43 | -0.57 | 60.43 | -0.57 | 68.40 |
| fo4_chain_L | rise | fall | - | 10 | 50.89 | 52.03 | +2.23 | yes | 54.22 | +6.54 | 52.03 | +2.23 | 52.03 | +2.23 | 58.32 |
| fo4_chain_L | fall | rise | - | 10 | 52.10 | 53.09 | +1.90 | yes | 55.52 | +6.57 | 53.09 | +1.90 | 53.09 | +1.90 | 59.58 |
| fo4_chain_SL | rise | fall | - | 10 | 45.42 | 46.32 | +1.99 | yes | 48.45 | +6.67 | 46.32 | +1.99 | 46.32 | +1.99 | 51.49 |
| fo4_chain_SL | fall | rise | - | 10 | 46.75 | 47.37 | +1.32 | yes | 49.66 | +6.22 | 47.37 | +1.32 | 47.37 | +1.32 | 52.79 |
| fanout_one_chain_R_10ps | rise | rise | light fanout | 20 | 51.99 | 57.26 | +10.14 | yes | 58.36 | +12.26 | 55.69 | +7.12 | 55.92 | +7.56 | 69.79 |
| fanout_one_chain_R_10ps | fall | fall | light fanout | 20 | 52.27 | 57.67 | +10.33 | yes | 58.67 | +12.24 | 55.88 | +6.90 | 56.08 | +7.27 | 69.79 |
| fanout_one_chain_R_80ps | rise | rise | light fanout | 20 | 59.54 | 66.53 | +11.73 | yes | 66.13 | +11.07 | 64.95 | +9.09 | 65.19 | +9.48 | 69.79 |
| fanout_one_chain_R_80ps | fall | fall | light fanout | 20 | 62.00 | 68.91 | +11.15 | yes | 69.19 | +11.59 | 67.07 | +8.17 | 67.27 | +8.49 | 69.79 |
| fanout_one_pair_R | rise | rise | light fanout | 20 | 16.11 | 18.46 | +14.58 | yes | 17.66 | +9.62 | 18.46 | +14.58 | 18.46 | +14.58 | 14.85 |
| fanout_one_pair_R | fall | fall | light fanout | 20 | 18.68 | 20.93 | +12.01 | yes | 20.79 | +11.27 | 20.93 | +12.01 | 20.93 | +12.01 | 14.85 |
| fanout_one_chain_L_10ps | rise | rise | light fanout | 20 | 42.89 | 47.18 | +9.99 | yes | 47.84 | +11.54 | 45.97 | +7.17 | 46.20 | +7.71 | 56.37 |
| fanout_one_chain_L_10ps | fall | fall | light fanout | 20 | 43.23 | 47.36 | +9.56 | yes | 47.98 | +10.98 | 46.10 | +6.64 | 46.27 | +7.03 | 56.37 |
| fanout_one_chain_L_80ps | rise | rise | light fanout | 20 | 46.76 | 52.22 | +11.70 | yes | 51.76 | +10.70 | 51.02 | +9.13 | 51.25 | +9.60 | 56.37 |
| fanout_one_chain_L_80ps | fall | fall | light fanout | 20 | 50.87 | 55.97 | +10.03 | yes | 56.34 | +10.75 | 54.65 | +7.44 | 54.83 | +7.80 | 56.37 |
| fanout_one_pair_L | rise | rise | light fanout | 20 | 11.09 | 13.02 | +17.37 | yes | 12.26 | +10.54 | 13.02 | +17.37 | 13.02 | +17.37 | 11.68 |
| fanout_one_pair_L | fall | fall | light fanout | 20 | 15.26 | 16.86 | +10.47 | yes | 16.91 | +10.82 | 16.86 | +10.47 | 16.86 | +10.47 | 11.68 |
| fanout_one_chain_SL_10ps | rise | rise | light fanout | 20 | 37.56 | 40.74 | +8.49 | yes | 41.80 | +11.31 | 39.69 | +5.68 | 39.93 | +6.31 | 48.13 |
| fanout_one_chain_SL_10ps | fall | fall | light fanout | 20 | 37.87 | 40.83 | +7.82 | yes | 41.85 | +10.53 | 39.78 | +5.05 | 39.92 | +5.44 | 48.13 |
| fanout_one_chain_SL_80ps | rise | rise | light fanout | 20 | 39.96 | 44.36 | +11.01 | yes | 44.44 | +11.21 | 43.33 | +8.43 | 43.54 | +8.95 | 48.13 |
| fanout_one_chain_SL_80ps | fall | fall | light fanout | 20 | 44.82 | 48.67 | +8.59 | yes | 49.53 | +10.50 | 47.52 | +6.01 | 47.68 | +6.39 | 48.13 |
| fanout_one_pair_SL | rise | rise | light fanout | 20 | 8.80 | 10.40 | +18.23 | yes | 9.84 | +11.79 | 10.40 | +18.23 | 10.40 | +18.23 | 9.84 |
| fanout_one_pair_SL | fall | fall | light fanout | 20 | 13.69 | 14.74 | +7.66 | yes | 14.86 | +8.54 | 14.74 | +7.66 | 14.74 | +7.66 | 9.84 |
| small_load_80ps | rise | rise | light fanout | 20 | 16.84 | 19.92 | +18.30 | yes | 20.23 | +20.18 | 19.92 | +18.30 | 19.92 | +18.30 | 19.38 |
| small_load_80ps | fall | fall | light fanout | 20 | 21.82 | 25.02 | +14.65 | yes | 26.77 | +22.70 | 25.02 | +14.65 | 25.02 | +14.65 | 22.76 |
| small_load_320ps | rise | rise | light fanout | 20 | 22.54 | 26.98 | +19.71 | yes | 26.59 | +17.97 | 26.98 | +19.71 | 26.98 | +19.71 | 19.38 |
| small_load_320ps | fall | fall | light fanout | 20 | 34.00 | 38.34 | +12.78 | yes | 42.51 | +25.04 | 38.34 | +12.78 | 38.34 | +12.78 | 22.76 |
| nand3_fanout_one_320ps | rise | fall | light fanout | 20 | 28.22 | 33.64 | +19.21 | yes | 33.43 | +18.46 | 33.10 | +17.30 | 33.64 | +19.21 | 26.38 |
| nand3_fanout_one_320ps | fall | rise | light fanout | 20 | 41.24 | 47.01 | +14.00 | yes | 51.56 | +25.03 | 46.44 | +12.63 | 47.01 | +14.00 | 30.60 |
| nor2_four_inputs_20ps | rise | rise | light fanout | 20 | 21.87 | 25.21 | +15.25 | yes | 25.63 | +17.15 | 25.21 | +15.25 | 25.21 | +15.25 | 28.49 |
| nor2_four_inputs_20ps | fall | fall | light fanout | 20 | 22.64 | 25.25 | +11.52 | yes | 26.41 | +16.65 | 25.25 | +11.52 | 25.25 | +11.52 | 29.31 |
| aoi22_one_input_20ps | rise | rise | light fanout | 20 | 12.88 | 15.23 | +18.29 | yes | 15.26 | +18.49 | 15.23 | +18.29 | 15.23 | +18.29 | 18.96 |
| aoi22_one_input_20ps | fall | fall | light fanout | 20 | 14.34 | 16.70 | +16.43 | yes | 17.07 | +19.02 | 16.70 | +16.43 | 16.70 | +16.43 | 19.97 |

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

### fanout_one_chain_R_10ps

Input a at 10 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.623 | 1.000 | 5.23 | 4.79 | 5.74 | 5.19 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 0.800 | 1.000 | 2.623 | 0.800 | 4.18 | 3.77 | 3.91 | 3.46 |
| u3 | XOR2xp5_ASAP7_75t_R | B | 1.935 | 1.250 | 1.000 | 7.568 | 2.418 | 18.60 | 17.59 | 14.92 | 14.49 |
| u4 | INVx2_ASAP7_75t_R | A | 1.000 | 0.800 | 1.000 | 2.623 | 0.800 | 6.29 | 5.77 | 6.58 | 4.93 |
| u5 | XOR2xp5_ASAP7_75t_R | B | 1.935 | 1.250 | 1.000 | 7.568 | 2.418 | 15.82 | 14.99 | 19.37 | 17.74 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.623 | 1.000 | 7.14 | 5.09 | 7.16 | 6.45 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 3.7436 | 1.0000 | 1.0000 | 3.7436 | 8.4359 | 25.6279 | 69.79 | 1.2461 | 4.7319 | 0.849 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 5.43 | 5.43 | A at 10.00 ps | 5.43 | A at 10.00 ps |
| u2 | rise | rise | 4.61 | 4.61 | A at 5.43 ps | 4.61 | A at 5.43 ps |
| u3 | rise | rise | 22.11 | 22.11 | B when !A at 4.61 ps | 20.53 | B when A, held at 3.81 ps |
| u4 | rise | fall | 6.93 | 6.93 | A at 22.11 ps | 6.71 | A at 20.53 ps |
| u5 | rise | fall | 10.28 | 16.72 | B when A, held at 7.21 ps | 10.18 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 7.85 | 7.85 | A at 16.72 ps | 6.42 | A at 10.18 ps |
| u1 | fall | rise | 6.38 | 6.38 | A at 10.00 ps | 6.38 | A at 10.00 ps |
| u2 | fall | fall | 3.81 | 3.81 | A at 6.38 ps | 3.81 | A at 6.38 ps |
| u3 | fall | fall | 10.26 | 16.49 | A when B, held at 0.00 ps | 10.18 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 7.21 | 7.21 | A at 16.49 ps | 5.84 | A at 10.18 ps |
| u5 | fall | rise | 22.18 | 22.18 | B when !A at 7.21 ps | 20.57 | B when A, held at 6.71 ps |
| u6 | fall | fall | 7.78 | 7.78 | A at 22.18 ps | 7.52 | A at 20.57 ps |

### fanout_one_chain_R_80ps

Input a at 80 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.623 | 1.000 | 11.58 | 10.45 | 14.47 | 13.12 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 0.800 | 1.000 | 2.623 | 0.800 | 6.39 | 5.51 | 5.71 | 5.03 |
| u3 | XOR2xp5_ASAP7_75t_R | B | 1.935 | 1.250 | 1.000 | 7.568 | 2.418 | 19.30 | 17.74 | 15.58 | 14.72 |
| u4 | INVx2_ASAP7_75t_R | A | 1.000 | 0.800 | 1.000 | 2.623 | 0.800 | 6.29 | 5.77 | 6.62 | 4.93 |
| u5 | XOR2xp5_ASAP7_75t_R | B | 1.935 | 1.250 | 1.000 | 7.568 | 2.418 | 15.83 | 14.99 | 19.38 | 17.74 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.623 | 1.000 | 7.14 | 5.09 | 7.16 | 6.45 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 3.7436 | 1.0000 | 1.0000 | 3.7436 | 8.4359 | 25.6279 | 69.79 | 1.2461 | 4.7319 | 0.849 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 15.49 | 15.49 | A at 80.00 ps | 15.49 | A at 80.00 ps |
| u2 | rise | rise | 6.99 | 6.99 | A at 15.49 ps | 6.99 | A at 15.49 ps |
| u3 | rise | rise | 22.18 | 22.18 | B when !A at 6.99 ps | 20.57 | B when A, held at 6.10 ps |
| u4 | rise | fall | 6.94 | 6.94 | A at 22.18 ps | 6.71 | A at 20.57 ps |
| u5 | rise | fall | 10.28 | 16.72 | B when A, held at 7.25 ps | 10.18 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 7.85 | 7.85 | A at 16.72 ps | 6.42 | A at 10.18 ps |
| u1 | fall | rise | 17.28 | 17.28 | A at 80.00 ps | 17.28 | A at 80.00 ps |
| u2 | fall | fall | 6.10 | 6.10 | A at 17.28 ps | 6.10 | A at 17.28 ps |
| u3 | fall | fall | 10.27 | 16.69 | B when A, held at 6.99 ps | 10.18 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 7.25 | 7.25 | A at 16.69 ps | 5.84 | A at 10.18 ps |
| u5 | fall | rise | 22.18 | 22.18 | B when !A at 7.25 ps | 20.57 | B when A, held at 6.71 ps |
| u6 | fall | fall | 7.78 | 7.78 | A at 22.18 ps | 7.52 | A at 20.57 ps |

### fanout_one_pair_R

Input a at 80 ps, output y into 0 fF, side inputs . g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.623 | 1.000 | 11.58 | 10.45 | 14.47 | 13.12 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.623 | 1.000 | 6.88 | 5.66 | 6.46 | 5.57 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 1.0000 | 1.0000 | 1.0000 | 2.0000 | 5.2461 | 14.85 | 1.0000 | 4.7319 | 0.000 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 15.49 | 15.49 | A at 80.00 ps | 15.49 | A at 80.00 ps |
| u2 | rise | rise | 7.58 | 7.58 | A at 15.49 ps | 7.58 | A at 15.49 ps |
| u1 | fall | rise | 17.28 | 17.28 | A at 80.00 ps | 17.28 | A at 80.00 ps |
| u2 | fall | fall | 6.88 | 6.88 | A at 17.28 ps | 6.88 | A at 17.28 ps |

### fanout_one_chain_L_10ps

Input a at 10 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the L flavour's tau of 1.983 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 1.945 | 1.000 | 4.30 | 3.83 | 4.86 | 4.36 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 0.755 | 1.000 | 1.945 | 0.755 | 3.57 | 3.25 | 3.22 | 2.90 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 1.690 | 1.325 | 1.000 | 6.327 | 2.239 | 15.90 | 15.12 | 12.52 | 12.02 |
| u4 | INVx2_ASAP7_75t_L | A | 1.000 | 0.755 | 1.000 | 1.945 | 0.755 | 4.40 | 4.11 | 5.14 | 3.98 |
| u5 | XOR2xp5_ASAP7_75t_L | B | 1.690 | 1.325 | 1.000 | 6.327 | 2.239 | 13.24 | 12.36 | 16.35 | 15.16 |
| u6 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 1.945 | 1.000 | 5.76 | 4.22 | 5.26 | 4.79 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 2.8571 | 1.0000 | 1.0000 | 2.8571 | 7.9882 | 20.4331 | 56.37 | 1.1912 | 4.2813 | 0.722 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 5.45 | 5.45 | A at 10.00 ps | 5.45 | A at 10.00 ps |
| u2 | rise | rise | 4.36 | 4.36 | A at 5.45 ps | 4.36 | A at 5.45 ps |
| u3 | rise | rise | 20.25 | 20.25 | B when !A at 4.36 ps | 18.61 | B when A, held at 3.75 ps |
| u4 | rise | fall | 6.58 | 6.58 | A at 20.25 ps | 6.28 | A at 18.61 ps |
| u5 | rise | fall | 9.62 | 15.93 | B when A, held at 6.61 ps | 9.39 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 7.47 | 7.47 | A at 15.93 ps | 6.10 | A at 9.39 ps |
| u1 | fall | rise | 6.25 | 6.25 | A at 10.00 ps | 6.25 | A at 10.00 ps |
| u2 | fall | fall | 3.75 | 3.75 | A at 6.25 ps | 3.75 | A at 6.25 ps |
| u3 | fall | fall | 9.53 | 15.61 | B when A, held at 4.36 ps | 9.39 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 6.61 | 6.61 | A at 15.61 ps | 5.35 | A at 9.39 ps |
| u5 | fall | rise | 20.28 | 20.28 | B when !A at 6.61 ps | 18.75 | B when A, held at 6.28 ps |
| u6 | fall | fall | 7.54 | 7.54 | A at 20.28 ps | 7.24 | A at 18.75 ps |

### fanout_one_chain_L_80ps

Input a at 80 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the L flavour's tau of 1.983 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 1.945 | 1.000 | 7.16 | 6.30 | 11.89 | 11.07 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 0.755 | 1.000 | 1.945 | 0.755 | 5.27 | 4.55 | 4.18 | 3.67 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 1.690 | 1.325 | 1.000 | 6.327 | 2.239 | 16.39 | 15.22 | 13.09 | 12.18 |
| u4 | INVx2_ASAP7_75t_L | A | 1.000 | 0.755 | 1.000 | 1.945 | 0.755 | 4.40 | 4.11 | 5.19 | 3.98 |
| u5 | XOR2xp5_ASAP7_75t_L | B | 1.690 | 1.325 | 1.000 | 6.327 | 2.239 | 13.24 | 12.36 | 16.36 | 15.16 |
| u6 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 1.945 | 1.000 | 5.76 | 4.22 | 5.26 | 4.79 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 2.8571 | 1.0000 | 1.0000 | 2.8571 | 7.9882 | 20.4331 | 56.37 | 1.1912 | 4.2813 | 0.722 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 16.57 | 16.57 | A at 80.00 ps | 16.57 | A at 80.00 ps |
| u2 | rise | rise | 6.80 | 6.80 | A at 16.57 ps | 6.80 | A at 16.57 ps |
| u3 | rise | rise | 20.29 | 20.29 | B when !A at 6.80 ps | 18.73 | B when A, held at 5.99 ps |
| u4 | rise | fall | 6.59 | 6.59 | A at 20.29 ps | 6.30 | A at 18.73 ps |
| u5 | rise | fall | 9.62 | 15.93 | B when A, held at 6.68 ps | 9.39 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 7.47 | 7.47 | A at 15.93 ps | 6.10 | A at 9.39 ps |
| u1 | fall | rise | 17.09 | 17.09 | A at 80.00 ps | 17.09 | A at 80.00 ps |
| u2 | fall | fall | 5.99 | 5.99 | A at 17.09 ps | 5.99 | A at 17.09 ps |
| u3 | fall | fall | 9.60 | 15.95 | B when A, held at 6.80 ps | 9.39 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 6.68 | 6.68 | A at 15.95 ps | 5.35 | A at 9.39 ps |
| u5 | fall | rise | 20.29 | 20.29 | B when !A at 6.68 ps | 18.75 | B when A, held at 6.30 ps |
| u6 | fall | fall | 7.54 | 7.54 | A at 20.29 ps | 7.24 | A at 18.75 ps |

### fanout_one_pair_L

Input a at 80 ps, output y into 0 fF, side inputs . g and p are in units of the L flavour's tau of 1.983 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 1.945 | 1.000 | 7.16 | 6.29 | 11.89 | 11.03 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 1.945 | 1.000 | 5.86 | 4.80 | 4.97 | 4.23 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 1.0000 | 1.0000 | 1.0000 | 2.0000 | 3.8895 | 11.68 | 1.0000 | 4.2813 | 0.000 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 16.57 | 16.57 | A at 80.00 ps | 16.57 | A at 80.00 ps |
| u2 | rise | rise | 7.60 | 7.60 | A at 16.57 ps | 7.60 | A at 16.57 ps |
| u1 | fall | rise | 17.09 | 17.09 | A at 80.00 ps | 17.09 | A at 80.00 ps |
| u2 | fall | fall | 6.90 | 6.90 | A at 17.09 ps | 6.90 | A at 17.09 ps |

### fanout_one_chain_SL_10ps

Input a at 10 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the SL flavour's tau of 1.835 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.681 | 1.000 | 3.62 | 3.26 | 4.25 | 3.86 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.721 | 1.000 | 1.681 | 0.721 | 3.08 | 2.86 | 2.66 | 2.49 |
| u3 | XOR2xp5_ASAP7_75t_SL | B | 1.614 | 1.386 | 1.000 | 5.789 | 2.238 | 13.98 | 13.64 | 11.03 | 10.55 |
| u4 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.721 | 1.000 | 1.681 | 0.721 | 3.37 | 3.25 | 4.32 | 3.44 |
| u5 | XOR2xp5_ASAP7_75t_SL | B | 1.614 | 1.386 | 1.000 | 5.789 | 2.238 | 11.72 | 10.82 | 14.37 | 13.59 |
| u6 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.681 | 1.000 | 4.97 | 3.73 | 4.20 | 3.92 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 2.6045 | 1.0000 | 1.0000 | 2.6045 | 7.9177 | 18.3029 | 48.13 | 1.1730 | 4.0974 | 0.679 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 5.38 | 5.38 | A at 10.00 ps | 5.38 | A at 10.00 ps |
| u2 | rise | rise | 3.71 | 3.71 | A at 5.38 ps | 3.71 | A at 5.38 ps |
| u3 | rise | rise | 18.95 | 18.95 | B when !A at 3.71 ps | 16.85 | B when A, held at 3.20 ps |
| u4 | rise | fall | 6.67 | 6.67 | A at 18.95 ps | 6.14 | A at 16.85 ps |
| u5 | rise | fall | 9.35 | 15.51 | B when A, held at 6.44 ps | 9.08 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 7.43 | 7.43 | A at 15.51 ps | 5.73 | A at 9.08 ps |
| u1 | fall | rise | 6.01 | 6.01 | A at 10.00 ps | 6.01 | A at 10.00 ps |
| u2 | fall | fall | 3.20 | 3.20 | A at 6.01 ps | 3.20 | A at 6.01 ps |
| u3 | fall | fall | 9.25 | 15.03 | B when A, held at 3.71 ps | 9.08 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 6.44 | 6.44 | A at 15.03 ps | 4.88 | A at 9.08 ps |
| u5 | fall | rise | 19.02 | 19.02 | B when !A at 6.44 ps | 17.17 | B when A, held at 6.14 ps |
| u6 | fall | fall | 7.74 | 7.74 | A at 19.02 ps | 7.26 | A at 17.17 ps |

### fanout_one_chain_SL_80ps

Input a at 80 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the SL flavour's tau of 1.835 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.681 | 1.000 | 4.84 | 4.34 | 10.46 | 10.15 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.721 | 1.000 | 1.681 | 0.721 | 4.91 | 4.16 | 3.43 | 3.01 |
| u3 | XOR2xp5_ASAP7_75t_SL | B | 1.614 | 1.386 | 1.000 | 5.789 | 2.238 | 14.55 | 13.65 | 11.79 | 10.69 |
| u4 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.721 | 1.000 | 1.681 | 0.721 | 3.38 | 3.25 | 4.40 | 3.45 |
| u5 | XOR2xp5_ASAP7_75t_SL | B | 1.614 | 1.386 | 1.000 | 5.789 | 2.238 | 11.72 | 10.82 | 14.39 | 13.59 |
| u6 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.681 | 1.000 | 4.97 | 3.73 | 4.20 | 3.92 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 2.6045 | 1.0000 | 1.0000 | 2.6045 | 7.9177 | 18.3029 | 48.13 | 1.1730 | 4.0974 | 0.679 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 20.10 | 20.10 | A at 80.00 ps | 20.10 | A at 80.00 ps |
| u2 | rise | rise | 7.71 | 7.71 | A at 20.10 ps | 7.71 | A at 20.10 ps |
| u3 | rise | rise | 19.05 | 19.05 | B when !A at 7.71 ps | 17.27 | B when A, held at 7.03 ps |
| u4 | rise | fall | 6.69 | 6.69 | A at 19.05 ps | 6.25 | A at 17.27 ps |
| u5 | rise | fall | 9.35 | 15.54 | B when A, held at 6.61 ps | 9.08 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 7.44 | 7.44 | A at 15.54 ps | 5.73 | A at 9.08 ps |
| u1 | fall | rise | 20.49 | 20.49 | A at 80.00 ps | 20.49 | A at 80.00 ps |
| u2 | fall | fall | 7.03 | 7.03 | A at 20.49 ps | 7.03 | A at 20.49 ps |
| u3 | fall | fall | 9.36 | 15.73 | B when A, held at 7.71 ps | 9.08 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 6.61 | 6.61 | A at 15.73 ps | 4.88 | A at 9.08 ps |
| u5 | fall | rise | 19.02 | 19.02 | B when !A at 6.61 ps | 17.19 | B when A, held at 6.25 ps |
| u6 | fall | fall | 7.75 | 7.75 | A at 19.02 ps | 7.26 | A at 17.19 ps |

### fanout_one_pair_SL

Input a at 80 ps, output y into 0 fF, side inputs . g and p are in units of the SL flavour's tau of 1.835 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.681 | 1.000 | 4.84 | 4.34 | 10.46 | 10.10 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.681 | 1.000 | 5.57 | 4.46 | 4.28 | 3.59 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 1.0000 | 1.0000 | 1.0000 | 2.0000 | 3.3629 | 9.84 | 1.0000 | 4.0974 | 0.000 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 20.10 | 20.10 | A at 80.00 ps | 20.10 | A at 80.00 ps |
| u2 | rise | rise | 8.60 | 8.60 | A at 20.10 ps | 8.60 | A at 20.10 ps |
| u1 | fall | rise | 20.49 | 20.49 | A at 80.00 ps | 20.49 | A at 80.00 ps |
| u2 | fall | fall | 8.11 | 8.11 | A at 20.49 ps | 8.11 | A at 20.49 ps |

### small_load_80ps

Input a at 80 ps, output y into 0 fF, side inputs one=1. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.410 | 1.000 | 2.623 | 0.410 | 8.02 | 7.44 | 10.22 | 9.74 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.341 | 2.437 | 1.000 | 3.982 | 3.269 | 11.90 | 9.40 | 14.80 | 12.08 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.3414 | 1.0000 | 1.0000 | 1.3414 | 3.6795 | 6.6048 | 21.07 | 1.1582 | 4.7319 | 0.189 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 12.04 | 12.04 | A at 80.00 ps | 12.04 | A at 80.00 ps |
| u2 | rise | rise | 15.21 | 16.58 | C, held at 0.00 ps | 15.21 | A at 12.04 ps |
| u1 | fall | rise | 12.61 | 12.61 | A at 80.00 ps | 12.61 | A at 80.00 ps |
| u2 | fall | fall | 22.72 | 22.72 | A at 12.61 ps | 21.95 | B, held at 0.00 ps |

### small_load_320ps

Input a at 320 ps, output y into 0 fF, side inputs one=1. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.410 | 1.000 | 2.623 | 0.410 | 10.77 | 9.86 | 19.91 | 19.11 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.341 | 2.437 | 1.000 | 3.982 | 3.269 | 16.21 | 12.68 | 18.43 | 14.89 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.3414 | 1.0000 | 1.0000 | 1.3414 | 3.6795 | 6.6048 | 21.07 | 1.1582 | 4.7319 | 0.189 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 29.78 | 29.78 | A at 320.00 ps | 29.78 | A at 320.00 ps |
| u2 | rise | rise | 18.45 | 18.45 | A at 29.78 ps | 15.25 | B, held at 0.00 ps |
| u1 | fall | rise | 29.47 | 29.47 | A at 320.00 ps | 29.47 | A at 320.00 ps |
| u2 | fall | fall | 25.83 | 25.83 | A at 29.47 ps | 21.95 | B, held at 0.00 ps |

### nand3_fanout_one_320ps

Input a at 320 ps, output y into 0 fF, side inputs one=1. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.410 | 1.000 | 2.623 | 0.410 | 10.77 | 9.86 | 19.91 | 19.11 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.341 | 2.437 | 1.000 | 3.982 | 3.269 | 16.21 | 12.61 | 18.43 | 14.81 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.623 | 1.000 | 6.66 | 5.76 | 8.67 | 7.32 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.3414 | 1.0000 | 1.0000 | 1.3414 | 4.6795 | 9.2279 | 28.49 | 1.1029 | 4.7319 | 0.189 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 29.78 | 29.78 | A at 320.00 ps | 29.78 | A at 320.00 ps |
| u2 | rise | rise | 18.45 | 18.45 | A at 29.78 ps | 15.25 | B, held at 0.00 ps |
| u3 | rise | fall | 7.12 | 7.12 | A at 18.45 ps | 6.48 | A at 15.25 ps |
| u1 | fall | rise | 29.47 | 29.47 | A at 320.00 ps | 29.47 | A at 320.00 ps |
| u2 | fall | fall | 25.83 | 25.83 | A at 29.47 ps | 21.95 | B, held at 0.00 ps |
| u3 | fall | rise | 9.61 | 9.61 | A at 25.83 ps | 8.91 | A at 21.95 ps |

### nor2_four_inputs_20ps

Input a at 20 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.789 | 1.000 | 2.623 | 0.789 | 6.40 | 5.56 | 7.10 | 6.79 |
| u2 | NOR2x1_ASAP7_75t_R | A | 1.291 | 5.067 | 1.000 | 4.153 | 6.539 | 18.81 | 16.32 | 18.15 | 15.86 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.2906 | 1.0000 | 4.0000 | 5.1624 | 7.3289 | 6.7765 | 28.90 | 2.2721 | 4.7319 | 1.056 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 6.92 | 6.92 | A at 20.00 ps | 6.92 | A at 20.00 ps |
| u2 | rise | rise | 32.97 | 33.02 | B, held at 0.00 ps | 32.97 | A at 6.92 ps |
| u1 | fall | rise | 7.81 | 7.81 | A at 20.00 ps | 7.81 | A at 20.00 ps |
| u2 | fall | fall | 29.31 | 29.31 | A at 7.81 ps | 27.24 | B, held at 0.00 ps |

### aoi22_one_input_20ps

Input a at 20 ps, output y into 0 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 2.049 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.461 | 1.000 | 2.623 | 0.461 | 5.44 | 4.84 | 6.22 | 5.59 |
| u2 | AOI22xp5_ASAP7_75t_R | B2 | 1.241 | 2.170 | 1.000 | 3.723 | 2.693 | 9.79 | 8.04 | 10.48 | 8.75 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.2408 | 1.0000 | 1.0000 | 1.2408 | 3.1535 | 6.3459 | 19.46 | 1.1139 | 4.7319 | 0.139 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 5.99 | 5.99 | A at 20.00 ps | 5.99 | A at 20.00 ps |
| u2 | rise | rise | 14.34 | 21.87 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 14.34 | B2 when (!A1*!A2)*B1 at 5.99 ps |
| u1 | fall | rise | 6.88 | 6.88 | A at 20.00 ps | 6.88 | A at 20.00 ps |
| u2 | fall | fall | 15.03 | 17.61 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 14.38 | B1 when (!A1*!A2)*B2, held at 0.00 ps |

## SS

Written by `python -m exgp path --kit asap7 --corner ss` for branching, two_flavours, fanout_branching_ss, fo4_chain_R, fo4_chain_L, fo4_chain_SL, fanout_one_chain_R_10ps, fanout_one_chain_R_80ps, fanout_one_pair_R, fanout_one_chain_L_10ps, fanout_one_chain_L_80ps, fanout_one_pair_L, fanout_one_chain_SL_10ps, fanout_one_chain_SL_80ps, fanout_one_pair_SL, small_load_80ps, small_load_320ps, nand3_fanout_one_320ps, nor2_four_inputs_20ps, aoi22_one_input_20ps.

The gated figure is the whole-path delay of OpenSTA's max analysis with the side inputs held by `set_case_analysis` alone, as a user runs it, and it must lie within 10% of ngspice or within 20% for a path at light fanout, one whose every stage before the last drives the next stage's path pin and no other input (class 'light fanout'), which kit asap7 gives with its measured reason. The kit column is the same max analysis with the kit's own library of the corner, cut down to the case's cells and read in place of the written ones, against the same ngspice run; it is not gated. The min analysis of the same run and the max analysis of a run with every arc held by case analysis disabled are given beside it and are not gated. The estimate is tau (D_F + P) with the g and p of each stage's own output edge, while the tables of the cases below give the mean of both edges. Stage delays run from the 50% point of the stage input to that of its output.

| case | input | output | class | bound % | ngspice ps | max ps | max % | within | kit ps | kit % | min ps | min % | disabled ps | disabled % | estimate ps |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| branching | rise | fall | - | 10 | 106.07 | 112.41 | +5.97 | yes | 114.22 | +7.69 | 110.46 | +4.14 | 111.50 | +5.12 | 91.20 |
| branching | fall | rise | - | 10 | 121.25 | 127.77 | +5.38 | yes | 133.00 | +9.69 | 124.97 | +3.07 | 127.19 | +4.90 | 101.06 |
| two_flavours | rise | fall | - | 10 | 90.82 | 96.85 | +6.64 | yes | 99.58 | +9.64 | 91.90 | +1.19 | 96.85 | +6.64 | 89.78 |
| two_flavours | fall | rise | - | 10 | 110.32 | 114.82 | +4.07 | yes | 117.23 | +6.26 | 112.16 | +1.66 | 114.63 | +3.90 | 106.48 |
| fanout_branching_ss | rise | rise | - | 10 | 157.52 | 157.67 | +0.09 | yes | 165.35 | +4.97 | 149.64 | -5.00 | 155.84 | -1.07 | 137.46 |
| fanout_branching_ss | fall | fall | - | 10 | 149.02 | 152.38 | +2.26 | yes | 155.55 | +4.38 | 145.67 | -2.25 | 152.03 | +2.02 | 139.38 |
| fo4_chain_R | rise | fall | - | 10 | 120.26 | 115.64 | -3.84 | yes | 122.90 | +2.20 | 115.64 | -3.84 | 115.64 | -3.84 | 107.12 |
| fo4_chain_R | fall | rise | - | 10 | 123.40 | 119.93 | -2.81 | yes | 127.84 | +3.59 | 119.93 | -2.81 | 119.93 | -2.81 | 110.26 |
| fo4_chain_L | rise | fall | - | 10 | 91.91 | 91.86 | -0.06 | yes | 94.82 | +3.16 | 91.86 | -0.06 | 91.86 | -0.06 | 88.66 |
| fo4_chain_L | fall | rise | - | 10 | 94.88 | 95.49 | +0.64 | yes | 98.84 | +4.18 | 95.49 | +0.64 | 95.49 | +0.64 | 91.46 |
| fo4_chain_SL | rise | fall | - | 10 | 75.87 | 73.46 | -3.18 | yes | 78.72 | +3.76 | 73.46 | -3.18 | 73.46 | -3.18 | 74.55 |
| fo4_chain_SL | fall | rise | - | 10 | 78.90 | 76.59 | -2.93 | yes | 82.12 | +4.08 | 76.59 | -2.93 | 76.59 | -2.93 | 76.90 |
| fanout_one_chain_R_10ps | rise | rise | light fanout | 20 | 110.78 | 120.43 | +8.72 | yes | 119.95 | +8.29 | 117.32 | +5.91 | 117.85 | +6.39 | 124.31 |
| fanout_one_chain_R_10ps | fall | fall | light fanout | 20 | 111.29 | 121.78 | +9.43 | yes | 120.75 | +8.50 | 118.14 | +6.15 | 118.63 | +6.59 | 124.31 |
| fanout_one_chain_R_80ps | rise | rise | light fanout | 20 | 126.39 | 138.81 | +9.83 | yes | 138.38 | +9.49 | 135.64 | +7.33 | 136.23 | +7.79 | 124.31 |
| fanout_one_chain_R_80ps | fall | fall | light fanout | 20 | 126.31 | 139.39 | +10.35 | yes | 139.49 | +10.43 | 135.74 | +7.47 | 136.25 | +7.87 | 124.31 |
| fanout_one_pair_R | rise | rise | light fanout | 20 | 30.69 | 34.71 | +13.09 | yes | 35.08 | +14.29 | 34.71 | +13.09 | 34.71 | +13.09 | 23.90 |
| fanout_one_pair_R | fall | fall | light fanout | 20 | 31.16 | 35.27 | +13.19 | yes | 36.47 | +17.06 | 35.27 | +13.19 | 35.27 | +13.19 | 23.90 |
| fanout_one_chain_L_10ps | rise | rise | light fanout | 20 | 82.06 | 89.95 | +9.62 | yes | 89.29 | +8.82 | 87.92 | +7.15 | 88.35 | +7.66 | 96.50 |
| fanout_one_chain_L_10ps | fall | fall | light fanout | 20 | 82.44 | 90.90 | +10.26 | yes | 89.76 | +8.88 | 88.69 | +7.58 | 89.05 | +8.02 | 96.50 |
| fanout_one_chain_L_80ps | rise | rise | light fanout | 20 | 91.20 | 101.45 | +11.24 | yes | 99.29 | +8.87 | 99.41 | +9.00 | 99.85 | +9.48 | 96.50 |
| fanout_one_chain_L_80ps | fall | fall | light fanout | 20 | 92.91 | 102.96 | +10.82 | yes | 101.94 | +9.72 | 100.73 | +8.41 | 101.09 | +8.80 | 96.50 |
| fanout_one_pair_L | rise | rise | light fanout | 20 | 21.08 | 24.57 | +16.58 | yes | 23.56 | +11.75 | 24.57 | +16.58 | 24.57 | +16.58 | 18.88 |
| fanout_one_pair_L | fall | fall | light fanout | 20 | 23.10 | 26.24 | +13.56 | yes | 26.56 | +14.96 | 26.24 | +13.56 | 26.24 | +13.56 | 18.88 |
| fanout_one_chain_SL_10ps | rise | rise | light fanout | 20 | 66.25 | 71.40 | +7.77 | yes | 72.26 | +9.06 | 69.87 | +5.46 | 70.16 | +5.90 | 77.98 |
| fanout_one_chain_SL_10ps | fall | fall | light fanout | 20 | 66.44 | 71.80 | +8.06 | yes | 72.34 | +8.88 | 70.12 | +5.53 | 70.34 | +5.86 | 77.98 |
| fanout_one_chain_SL_80ps | rise | rise | light fanout | 20 | 71.78 | 78.70 | +9.64 | yes | 78.26 | +9.03 | 77.15 | +7.48 | 77.45 | +7.91 | 77.98 |
| fanout_one_chain_SL_80ps | fall | fall | light fanout | 20 | 75.34 | 81.87 | +8.67 | yes | 82.55 | +9.58 | 80.11 | +6.33 | 80.35 | +6.65 | 77.98 |
| fanout_one_pair_SL | rise | rise | light fanout | 20 | 15.64 | 17.83 | +14.03 | yes | 17.38 | +11.14 | 17.83 | +14.03 | 17.83 | +14.03 | 15.06 |
| fanout_one_pair_SL | fall | fall | light fanout | 20 | 19.47 | 21.20 | +8.90 | yes | 21.95 | +12.73 | 21.20 | +8.90 | 21.20 | +8.90 | 15.06 |
| small_load_80ps | rise | rise | light fanout | 20 | 34.59 | 39.24 | +13.44 | yes | 41.35 | +19.54 | 39.24 | +13.44 | 39.24 | +13.44 | 32.69 |
| small_load_80ps | fall | fall | light fanout | 20 | 39.24 | 43.56 | +11.01 | yes | 47.77 | +21.73 | 43.56 | +11.01 | 43.56 | +11.01 | 38.57 |
| small_load_320ps | rise | rise | light fanout | 20 | 55.10 | 63.25 | +14.79 | yes | 63.76 | +15.72 | 63.25 | +14.79 | 63.25 | +14.79 | 32.69 |
| small_load_320ps | fall | fall | light fanout | 20 | 51.85 | 59.10 | +13.97 | yes | 67.35 | +29.89 | 59.10 | +13.97 | 59.10 | +13.97 | 38.57 |
| nand3_fanout_one_320ps | rise | fall | light fanout | 20 | 68.41 | 78.09 | +14.15 | yes | 79.20 | +15.78 | 77.56 | +13.38 | 78.09 | +14.15 | 44.15 |
| nand3_fanout_one_320ps | fall | rise | light fanout | 20 | 66.98 | 76.72 | +14.55 | yes | 85.86 | +28.19 | 76.38 | +14.04 | 76.72 | +14.55 | 51.02 |
| nor2_four_inputs_20ps | rise | rise | light fanout | 20 | 42.35 | 49.48 | +16.83 | yes | 50.66 | +19.60 | 49.48 | +16.83 | 49.48 | +16.83 | 52.77 |
| nor2_four_inputs_20ps | fall | fall | light fanout | 20 | 39.77 | 43.91 | +10.39 | yes | 45.72 | +14.95 | 43.91 | +10.39 | 43.91 | +10.39 | 48.10 |
| aoi22_one_input_20ps | rise | rise | light fanout | 20 | 24.84 | 28.55 | +14.92 | yes | 29.51 | +18.78 | 28.55 | +14.92 | 28.55 | +14.92 | 32.16 |
| aoi22_one_input_20ps | fall | fall | light fanout | 20 | 25.88 | 29.09 | +12.41 | yes | 30.28 | +17.00 | 29.09 | +12.41 | 29.09 | +12.41 | 32.54 |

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

### fanout_one_chain_R_10ps

Input a at 10 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.664 | 1.000 | 8.34 | 7.46 | 9.51 | 8.21 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 0.818 | 1.000 | 2.664 | 0.818 | 8.06 | 7.62 | 7.81 | 7.50 |
| u3 | XOR2xp5_ASAP7_75t_R | B | 2.497 | 1.223 | 1.000 | 8.856 | 3.053 | 39.30 | 36.97 | 32.64 | 31.81 |
| u4 | INVx2_ASAP7_75t_R | A | 1.000 | 0.818 | 1.000 | 2.664 | 0.818 | 15.72 | 14.60 | 14.03 | 10.73 |
| u5 | XOR2xp5_ASAP7_75t_R | B | 2.497 | 1.223 | 1.000 | 8.856 | 3.053 | 34.10 | 33.18 | 40.74 | 37.46 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.664 | 1.000 | 14.91 | 10.95 | 17.07 | 15.57 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 6.2340 | 1.0000 | 1.0000 | 6.2340 | 9.7410 | 28.3699 | 124.31 | 1.3566 | 4.7585 | 1.173 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 7.56 | 7.56 | A at 10.00 ps | 7.56 | A at 10.00 ps |
| u2 | rise | rise | 9.07 | 9.07 | A at 7.56 ps | 9.07 | A at 7.56 ps |
| u3 | rise | rise | 45.89 | 46.47 | A when B, held at 0.00 ps | 43.62 | B when A, held at 6.37 ps |
| u4 | rise | fall | 13.81 | 13.81 | A at 46.47 ps | 13.29 | A at 43.62 ps |
| u5 | rise | fall | 20.12 | 30.91 | A when B, held at 0.00 ps | 19.74 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 15.53 | 15.53 | A at 30.91 ps | 12.49 | A at 19.74 ps |
| u1 | fall | rise | 10.54 | 10.54 | A at 10.00 ps | 10.54 | A at 10.00 ps |
| u2 | fall | fall | 6.37 | 6.37 | A at 10.54 ps | 6.37 | A at 10.54 ps |
| u3 | fall | fall | 19.97 | 30.91 | A when B, held at 0.00 ps | 19.74 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 14.36 | 14.36 | A at 30.91 ps | 11.31 | A at 19.74 ps |
| u5 | fall | rise | 45.93 | 46.47 | A when B, held at 0.00 ps | 43.44 | B when A, held at 13.29 ps |
| u6 | fall | fall | 15.09 | 15.09 | A at 46.47 ps | 14.50 | A at 43.44 ps |

### fanout_one_chain_R_80ps

Input a at 80 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.664 | 1.000 | 22.05 | 20.44 | 22.41 | 20.13 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 0.818 | 1.000 | 2.664 | 0.818 | 11.94 | 10.09 | 11.93 | 10.41 |
| u3 | XOR2xp5_ASAP7_75t_R | B | 2.497 | 1.223 | 1.000 | 8.856 | 3.053 | 40.08 | 37.13 | 33.21 | 32.00 |
| u4 | INVx2_ASAP7_75t_R | A | 1.000 | 0.818 | 1.000 | 2.664 | 0.818 | 15.72 | 14.60 | 14.03 | 10.73 |
| u5 | XOR2xp5_ASAP7_75t_R | B | 2.497 | 1.223 | 1.000 | 8.856 | 3.053 | 34.10 | 33.18 | 40.74 | 37.46 |
| u6 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.664 | 1.000 | 14.91 | 10.95 | 17.07 | 15.57 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 6.2340 | 1.0000 | 1.0000 | 6.2340 | 9.7410 | 28.3699 | 124.31 | 1.3566 | 4.7585 | 1.173 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 21.11 | 21.11 | A at 80.00 ps | 21.11 | A at 80.00 ps |
| u2 | rise | rise | 11.67 | 11.67 | A at 21.11 ps | 11.67 | A at 21.11 ps |
| u3 | rise | rise | 45.90 | 46.47 | A when B, held at 0.00 ps | 43.33 | B when A, held at 9.66 ps |
| u4 | rise | fall | 13.81 | 13.81 | A at 46.47 ps | 13.24 | A at 43.33 ps |
| u5 | rise | fall | 20.12 | 30.91 | A when B, held at 0.00 ps | 19.74 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 15.53 | 15.53 | A at 30.91 ps | 12.49 | A at 19.74 ps |
| u1 | fall | rise | 26.64 | 26.64 | A at 80.00 ps | 26.64 | A at 80.00 ps |
| u2 | fall | fall | 9.66 | 9.66 | A at 26.64 ps | 9.66 | A at 26.64 ps |
| u3 | fall | fall | 20.04 | 30.91 | A when B, held at 0.00 ps | 19.74 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 14.36 | 14.36 | A at 30.91 ps | 11.31 | A at 19.74 ps |
| u5 | fall | rise | 45.93 | 46.47 | A when B, held at 0.00 ps | 43.44 | B when A, held at 13.24 ps |
| u6 | fall | fall | 15.09 | 15.09 | A at 46.47 ps | 14.50 | A at 43.44 ps |

### fanout_one_pair_R

Input a at 80 ps, output y into 0 fF, side inputs . g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.664 | 1.000 | 22.05 | 20.44 | 22.41 | 20.15 |
| u2 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.664 | 1.000 | 12.66 | 10.25 | 12.86 | 11.01 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 1.0000 | 1.0000 | 1.0000 | 2.0000 | 5.3290 | 23.90 | 1.0000 | 4.7585 | 0.000 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 21.11 | 21.11 | A at 80.00 ps | 21.11 | A at 80.00 ps |
| u2 | rise | rise | 12.84 | 12.84 | A at 21.11 ps | 12.84 | A at 21.11 ps |
| u1 | fall | rise | 26.64 | 26.64 | A at 80.00 ps | 26.64 | A at 80.00 ps |
| u2 | fall | fall | 10.83 | 10.83 | A at 26.64 ps | 10.83 | A at 26.64 ps |

### fanout_one_chain_L_10ps

Input a at 10 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the L flavour's tau of 2.858 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.303 | 1.000 | 6.75 | 6.08 | 7.80 | 6.78 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 0.769 | 1.000 | 2.303 | 0.769 | 6.36 | 5.74 | 5.95 | 5.41 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 2.197 | 1.301 | 1.000 | 7.651 | 2.858 | 30.31 | 28.43 | 24.59 | 23.53 |
| u4 | INVx2_ASAP7_75t_L | A | 1.000 | 0.769 | 1.000 | 2.303 | 0.769 | 9.89 | 9.33 | 9.95 | 7.76 |
| u5 | XOR2xp5_ASAP7_75t_L | B | 2.197 | 1.301 | 1.000 | 7.651 | 2.858 | 25.73 | 24.38 | 31.38 | 28.68 |
| u6 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.303 | 1.000 | 10.91 | 8.10 | 11.23 | 10.27 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 4.8288 | 1.0000 | 1.0000 | 4.8288 | 9.2542 | 24.5137 | 96.50 | 1.3001 | 4.5229 | 1.043 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 7.29 | 7.29 | A at 10.00 ps | 7.29 | A at 10.00 ps |
| u2 | rise | rise | 7.72 | 7.72 | A at 7.29 ps | 7.72 | A at 7.29 ps |
| u3 | rise | rise | 38.79 | 38.79 | B when !A at 7.72 ps | 36.26 | B when A, held at 6.04 ps |
| u4 | rise | fall | 12.48 | 12.48 | A at 38.79 ps | 11.95 | A at 36.26 ps |
| u5 | rise | fall | 16.88 | 25.94 | B when A, held at 12.10 ps | 16.69 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 13.52 | 13.52 | A at 25.94 ps | 11.26 | A at 16.69 ps |
| u1 | fall | rise | 9.67 | 9.67 | A at 10.00 ps | 9.67 | A at 10.00 ps |
| u2 | fall | fall | 6.04 | 6.04 | A at 9.67 ps | 6.04 | A at 9.67 ps |
| u3 | fall | fall | 16.81 | 25.70 | A when B, held at 0.00 ps | 16.69 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 12.10 | 12.10 | A at 25.70 ps | 9.93 | A at 16.69 ps |
| u5 | fall | rise | 38.81 | 38.81 | B when !A at 12.10 ps | 36.34 | B when A, held at 11.95 ps |
| u6 | fall | fall | 13.79 | 13.79 | A at 38.81 ps | 13.24 | A at 36.34 ps |

### fanout_one_chain_L_80ps

Input a at 80 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the L flavour's tau of 2.858 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.303 | 1.000 | 14.37 | 12.95 | 16.89 | 15.15 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 0.769 | 1.000 | 2.303 | 0.769 | 9.36 | 7.83 | 8.33 | 7.33 |
| u3 | XOR2xp5_ASAP7_75t_L | B | 2.197 | 1.301 | 1.000 | 7.651 | 2.858 | 31.18 | 28.61 | 25.16 | 23.72 |
| u4 | INVx2_ASAP7_75t_L | A | 1.000 | 0.769 | 1.000 | 2.303 | 0.769 | 9.89 | 9.33 | 9.96 | 7.77 |
| u5 | XOR2xp5_ASAP7_75t_L | B | 2.197 | 1.301 | 1.000 | 7.651 | 2.858 | 25.73 | 24.38 | 31.39 | 28.68 |
| u6 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.303 | 1.000 | 10.91 | 8.10 | 11.23 | 10.27 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 4.8288 | 1.0000 | 1.0000 | 4.8288 | 9.2542 | 24.5137 | 96.50 | 1.3001 | 4.5229 | 1.043 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 21.35 | 21.35 | A at 80.00 ps | 21.35 | A at 80.00 ps |
| u2 | rise | rise | 11.06 | 11.06 | A at 21.35 ps | 11.06 | A at 21.35 ps |
| u3 | rise | rise | 38.80 | 38.80 | B when !A at 11.06 ps | 36.18 | B when A, held at 9.48 ps |
| u4 | rise | fall | 12.48 | 12.48 | A at 38.80 ps | 11.93 | A at 36.18 ps |
| u5 | rise | fall | 16.88 | 25.95 | B when A, held at 12.13 ps | 16.69 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 13.52 | 13.52 | A at 25.95 ps | 11.26 | A at 16.69 ps |
| u1 | fall | rise | 24.58 | 24.58 | A at 80.00 ps | 24.58 | A at 80.00 ps |
| u2 | fall | fall | 9.48 | 9.48 | A at 24.58 ps | 9.48 | A at 24.58 ps |
| u3 | fall | fall | 16.81 | 25.83 | B when A, held at 11.06 ps | 16.69 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 12.13 | 12.13 | A at 25.83 ps | 9.93 | A at 16.69 ps |
| u5 | fall | rise | 38.81 | 38.81 | B when !A at 12.13 ps | 36.33 | B when A, held at 11.93 ps |
| u6 | fall | fall | 13.79 | 13.79 | A at 38.81 ps | 13.24 | A at 36.33 ps |

### fanout_one_pair_L

Input a at 80 ps, output y into 0 fF, side inputs . g and p are in units of the L flavour's tau of 2.858 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.303 | 1.000 | 14.37 | 12.95 | 16.89 | 15.13 |
| u2 | INVx2_ASAP7_75t_L | A | 1.000 | 1.000 | 1.000 | 2.303 | 1.000 | 10.20 | 8.13 | 9.35 | 7.98 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 1.0000 | 1.0000 | 1.0000 | 2.0000 | 4.6055 | 18.88 | 1.0000 | 4.5229 | 0.000 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 21.35 | 21.35 | A at 80.00 ps | 21.35 | A at 80.00 ps |
| u2 | rise | rise | 12.38 | 12.38 | A at 21.35 ps | 12.38 | A at 21.35 ps |
| u1 | fall | rise | 24.58 | 24.58 | A at 80.00 ps | 24.58 | A at 80.00 ps |
| u2 | fall | fall | 10.62 | 10.62 | A at 24.58 ps | 10.62 | A at 24.58 ps |

### fanout_one_chain_SL_10ps

Input a at 10 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the SL flavour's tau of 2.539 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.965 | 1.000 | 5.46 | 5.05 | 6.44 | 5.86 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.813 | 1.000 | 1.965 | 0.813 | 5.34 | 4.81 | 4.69 | 4.28 |
| u3 | XOR2xp5_ASAP7_75t_SL | B | 2.149 | 1.231 | 1.000 | 6.968 | 2.645 | 24.74 | 23.68 | 19.62 | 18.90 |
| u4 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.813 | 1.000 | 1.965 | 0.813 | 6.64 | 6.52 | 7.83 | 6.20 |
| u5 | XOR2xp5_ASAP7_75t_SL | B | 2.149 | 1.231 | 1.000 | 6.968 | 2.645 | 20.73 | 19.57 | 25.57 | 23.78 |
| u6 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.965 | 1.000 | 8.50 | 6.62 | 7.64 | 7.43 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 4.6182 | 1.0000 | 1.0000 | 4.6182 | 8.9147 | 21.7962 | 77.98 | 1.2905 | 4.2951 | 1.050 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 7.04 | 7.04 | A at 10.00 ps | 7.04 | A at 10.00 ps |
| u2 | rise | rise | 7.30 | 7.30 | A at 7.04 ps | 7.30 | A at 7.04 ps |
| u3 | rise | rise | 33.37 | 33.37 | B when !A at 7.30 ps | 30.90 | B when A, held at 5.84 ps |
| u4 | rise | fall | 12.09 | 12.09 | A at 33.37 ps | 11.50 | A at 30.90 ps |
| u5 | rise | fall | 14.76 | 22.65 | B when A, held at 11.29 ps | 14.41 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 12.33 | 12.33 | A at 22.65 ps | 10.20 | A at 14.41 ps |
| u1 | fall | rise | 9.04 | 9.04 | A at 10.00 ps | 9.04 | A at 10.00 ps |
| u2 | fall | fall | 5.84 | 5.84 | A at 9.04 ps | 5.84 | A at 9.04 ps |
| u3 | fall | fall | 14.63 | 22.21 | B when A, held at 7.30 ps | 14.41 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 11.29 | 11.29 | A at 22.21 ps | 9.28 | A at 14.41 ps |
| u5 | fall | rise | 33.48 | 33.48 | B when !A at 11.29 ps | 31.00 | B when A, held at 11.50 ps |
| u6 | fall | fall | 13.15 | 13.15 | A at 33.48 ps | 12.53 | A at 31.00 ps |

### fanout_one_chain_SL_80ps

Input a at 80 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the SL flavour's tau of 2.539 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.965 | 1.000 | 9.20 | 8.58 | 14.12 | 13.34 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.813 | 1.000 | 1.965 | 0.813 | 8.00 | 6.64 | 6.21 | 5.51 |
| u3 | XOR2xp5_ASAP7_75t_SL | B | 2.149 | 1.231 | 1.000 | 6.968 | 2.645 | 25.61 | 23.84 | 20.42 | 19.08 |
| u4 | INVx2_ASAP7_75t_SL | A | 1.000 | 0.813 | 1.000 | 1.965 | 0.813 | 6.64 | 6.52 | 7.89 | 6.20 |
| u5 | XOR2xp5_ASAP7_75t_SL | B | 2.149 | 1.231 | 1.000 | 6.968 | 2.645 | 20.73 | 19.57 | 25.58 | 23.78 |
| u6 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.965 | 1.000 | 8.51 | 6.62 | 7.64 | 7.43 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 4.6182 | 1.0000 | 1.0000 | 4.6182 | 8.9147 | 21.7962 | 77.98 | 1.2905 | 4.2951 | 1.050 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 23.64 | 23.64 | A at 80.00 ps | 23.64 | A at 80.00 ps |
| u2 | rise | rise | 11.64 | 11.64 | A at 23.64 ps | 11.64 | A at 23.64 ps |
| u3 | rise | rise | 33.48 | 33.48 | B when !A at 11.64 ps | 30.84 | B when A, held at 10.21 ps |
| u4 | rise | fall | 12.11 | 12.11 | A at 33.48 ps | 11.48 | A at 30.84 ps |
| u5 | rise | fall | 14.76 | 22.68 | B when A, held at 11.41 ps | 14.41 | A when !B, held at 0.00 ps |
| u6 | rise | rise | 12.33 | 12.33 | A at 22.68 ps | 10.20 | A at 14.41 ps |
| u1 | fall | rise | 25.49 | 25.49 | A at 80.00 ps | 25.49 | A at 80.00 ps |
| u2 | fall | fall | 10.21 | 10.21 | A at 25.49 ps | 10.21 | A at 25.49 ps |
| u3 | fall | fall | 14.70 | 22.72 | B when A, held at 11.64 ps | 14.41 | A when !B, held at 0.00 ps |
| u4 | fall | rise | 11.41 | 11.41 | A at 22.72 ps | 9.28 | A at 14.41 ps |
| u5 | fall | rise | 33.48 | 33.48 | B when !A at 11.41 ps | 31.00 | B when A, held at 11.48 ps |
| u6 | fall | fall | 13.15 | 13.15 | A at 33.48 ps | 12.53 | A at 31.00 ps |

### fanout_one_pair_SL

Input a at 80 ps, output y into 0 fF, side inputs . g and p are in units of the SL flavour's tau of 2.539 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.965 | 1.000 | 9.20 | 8.57 | 14.12 | 13.28 |
| u2 | INVx2_ASAP7_75t_SL | A | 1.000 | 1.000 | 1.000 | 1.965 | 1.000 | 8.63 | 7.06 | 7.08 | 6.18 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.0000 | 1.0000 | 1.0000 | 1.0000 | 2.0000 | 3.9298 | 15.06 | 1.0000 | 4.2951 | 0.000 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 23.64 | 23.64 | A at 80.00 ps | 23.64 | A at 80.00 ps |
| u2 | rise | rise | 12.57 | 12.57 | A at 23.64 ps | 12.57 | A at 23.64 ps |
| u1 | fall | rise | 25.49 | 25.49 | A at 80.00 ps | 25.49 | A at 80.00 ps |
| u2 | fall | fall | 11.16 | 11.16 | A at 25.49 ps | 11.16 | A at 25.49 ps |

### small_load_80ps

Input a at 80 ps, output y into 0 fF, side inputs one=1. g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.400 | 1.000 | 2.664 | 0.400 | 17.05 | 16.17 | 15.74 | 14.97 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.594 | 2.498 | 1.000 | 3.877 | 3.982 | 22.19 | 18.42 | 27.82 | 24.27 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.5939 | 1.0000 | 1.0000 | 1.5939 | 4.3819 | 6.5419 | 35.63 | 1.2625 | 4.7585 | 0.299 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 16.82 | 16.82 | A at 80.00 ps | 16.82 | A at 80.00 ps |
| u2 | rise | rise | 30.90 | 34.96 | C, held at 0.00 ps | 30.90 | A at 16.82 ps |
| u1 | fall | rise | 20.05 | 20.05 | A at 80.00 ps | 20.05 | A at 80.00 ps |
| u2 | fall | fall | 40.74 | 42.67 | C, held at 0.00 ps | 40.74 | A at 20.05 ps |

### small_load_320ps

Input a at 320 ps, output y into 0 fF, side inputs one=1. g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.400 | 1.000 | 2.664 | 0.400 | 33.15 | 31.57 | 24.21 | 22.86 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.594 | 2.498 | 1.000 | 3.877 | 3.982 | 30.10 | 23.52 | 34.89 | 29.00 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.5939 | 1.0000 | 1.0000 | 1.5939 | 4.3819 | 6.5419 | 35.63 | 1.2625 | 4.7585 | 0.299 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 42.73 | 42.73 | A at 320.00 ps | 42.73 | A at 320.00 ps |
| u2 | rise | rise | 35.11 | 35.11 | A at 42.73 ps | 32.84 | B, held at 0.00 ps |
| u1 | fall | rise | 45.28 | 45.28 | A at 320.00 ps | 45.28 | A at 320.00 ps |
| u2 | fall | fall | 44.08 | 44.08 | A at 45.28 ps | 41.88 | B, held at 0.00 ps |

### nand3_fanout_one_320ps

Input a at 320 ps, output y into 0 fF, side inputs one=1. g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.400 | 1.000 | 2.664 | 0.400 | 33.15 | 31.57 | 24.21 | 22.86 |
| u2 | NAND3xp33_ASAP7_75t_R | A | 1.594 | 2.498 | 1.000 | 3.877 | 3.982 | 30.10 | 23.50 | 34.89 | 28.84 |
| u3 | INVx2_ASAP7_75t_R | A | 1.000 | 1.000 | 1.000 | 2.664 | 1.000 | 14.84 | 13.33 | 17.62 | 15.28 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.5939 | 1.0000 | 1.0000 | 1.5939 | 5.3819 | 9.2065 | 47.58 | 1.1681 | 4.7585 | 0.299 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 42.73 | 42.73 | A at 320.00 ps | 42.73 | A at 320.00 ps |
| u2 | rise | rise | 35.11 | 35.11 | A at 42.73 ps | 32.84 | B, held at 0.00 ps |
| u3 | rise | fall | 12.73 | 12.73 | A at 35.11 ps | 12.22 | A at 32.84 ps |
| u1 | fall | rise | 45.28 | 45.28 | A at 320.00 ps | 45.28 | A at 320.00 ps |
| u2 | fall | fall | 44.08 | 44.08 | A at 45.28 ps | 41.88 | B, held at 0.00 ps |
| u3 | fall | rise | 18.98 | 18.98 | A at 44.08 ps | 18.46 | A at 41.88 ps |

### nor2_four_inputs_20ps

Input a at 20 ps, output y into 0 fF, side inputs zero=0. g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.798 | 1.000 | 2.664 | 0.798 | 10.79 | 9.68 | 11.44 | 10.88 |
| u2 | NOR2x1_ASAP7_75t_R | A | 1.577 | 5.011 | 1.000 | 4.098 | 7.902 | 38.69 | 32.67 | 32.46 | 28.90 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.5769 | 1.0000 | 4.0000 | 6.3076 | 8.7002 | 6.7626 | 50.44 | 2.5115 | 4.7585 | 1.181 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 8.59 | 8.59 | A at 20.00 ps | 8.59 | A at 20.00 ps |
| u2 | rise | rise | 67.81 | 67.96 | B, held at 0.00 ps | 67.81 | A at 8.59 ps |
| u1 | fall | rise | 10.92 | 10.92 | A at 20.00 ps | 10.92 | A at 20.00 ps |
| u2 | fall | fall | 50.79 | 50.79 | A at 10.92 ps | 47.53 | B, held at 0.00 ps |

### aoi22_one_input_20ps

Input a at 20 ps, output y into 0 fF, side inputs one=1, zero=0. g and p are in units of the R flavour's tau of 3.262 ps.

| stage | cell | pin | g | h | b | p | f | a rising, max ps | ngspice ps | a falling, max ps | ngspice ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | 1.000 | 0.450 | 1.000 | 2.664 | 0.450 | 9.56 | 8.64 | 10.14 | 9.20 |
| u2 | AOI22xp5_ASAP7_75t_R | B2 | 1.457 | 2.222 | 1.000 | 3.566 | 3.237 | 18.99 | 16.20 | 18.95 | 16.68 |

| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |
|---|---|---|---|---|---|---|---|---|---|
| 1.4570 | 1.0000 | 1.0000 | 1.4570 | 3.6875 | 6.2302 | 32.35 | 1.2071 | 4.7585 | 0.241 |

Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc into it, held ones included. The sensitised arc's own slew is given beside them.

| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |
|---|---|---|---|---|---|---|---|
| u1 | rise | fall | 7.08 | 7.08 | A at 20.00 ps | 7.08 | A at 20.00 ps |
| u2 | rise | rise | 30.23 | 46.22 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 30.23 | B2 when (!A1*!A2)*B1 at 7.08 ps |
| u1 | fall | rise | 9.17 | 9.17 | A at 20.00 ps | 9.17 | A at 20.00 ps |
| u2 | fall | fall | 26.68 | 32.27 | A1, held at 0.00 ps or A1 when (A2*!B1)*B2, held at 0.00 ps | 26.64 | B2 when (A1*!A2)*B1, held at 9.17 ps |

## The min analysis of the carry chain

At every carry output the min analysis takes the output slew of a held arc from pin C of MAJIxp5 (when A*!B for a falling output, !A*B for a rising one). OpenSTA evaluates that arc at the slew of pin C itself, which is 0 ps where C is a held port (bits 0 and 2) and 3.36 ps (rising) or 4.65 ps (falling) behind the INVx2 side gates of bits 1 and 3. The sensitised arc from pin A is evaluated at the carry's own slew. At TT the least slew is then 22.05 to 25.57 ps on a falling inner carry and 32.61 to 34.88 ps on a rising one, against 23.61 to 37.67 ps for the sensitised arc, and every stage after the first is timed with a sharper input edge than ngspice sees. The min analysis of the carry cases comes out 2.43 to 4.52% fast.

The max analysis takes the output slew of the arc from pin A without a when or of its arc of the other when state wherever that is larger than the sensitised arc's (34.93 against 33.35 ps at majority1 for a rising carry_in at 20 ps). It comes out 0.55 to 0.90% slower than the run with the held arcs disabled.
