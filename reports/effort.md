# Effort report, TT

Copied from `build/reports/effort_summary.tt.md`, made by `python -m exgp run` and `python -m exgp effort` (the two steps of `make lib`) on 2026-12-20 on the tree of the commit that adds this file. The full table of the 84 arc states is `build/reports/effort.tt.md`. tau and p_inv are those of the flavour's INVx2, g and p are the means of both edges, and a range runs over the cell's arc states.

| flavour | tau ps | p_inv | gamma | Vt n / p V | kappa eq. 19 n / p | kappa measured n / p |
|---|---|---|---|---|---|---|
| L | 1.923 | 2.445 | 1.113 | 0.220 / 0.214 | 1.472 / 1.455 | 2.372 / 1.751 |
| R | 1.968 | 3.390 | 1.126 | 0.287 / 0.273 | 1.697 / 1.643 | 2.332 / 1.695 |
| SL | 1.825 | 1.980 | 1.098 | 0.158 / 0.153 | 1.324 / 1.313 | 2.224 / 1.678 |

| cell | arc states | g | p | C_p / C_in | chapter g, gamma 2 / measured | chapter p |
|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | 12 | 1.33 (1.20 to 1.43) | 4.26 (3.75 to 4.72) | 1.18 (0.90 to 1.46) | no estimate | no estimate |
| INVx2_ASAP7_75t_L | 1 | 1.00 | 2.45 | 0.39 | 1.00 / 1.00 | 2.45 |
| MAJIxp5_ASAP7_75t_L | 6 | 2.19 (1.37 to 2.61) | 4.94 (4.49 to 5.36) | 0.93 (0.73 to 1.31) | no estimate | no estimate |
| NAND3xp33_ASAP7_75t_L | 3 | 1.28 (1.24 to 1.30) | 4.37 (4.14 to 4.56) | 1.22 (1.02 to 1.39) | 1.67 / 1.95 | 7.34 |
| NOR2x1_ASAP7_75t_L | 2 | 1.33 (1.32 to 1.34) | 3.97 (3.64 to 4.30) | 0.81 (0.65 to 0.96) | 1.67 / 1.53 | 4.89 |
| XOR2xp5_ASAP7_75t_L | 4 | 2.36 (2.07 to 2.63) | 6.44 (4.41 to 8.39) | 0.67 (0.60 to 0.72) | 4.00 / 4.00 | 9.78 |
| AOI22xp5_ASAP7_75t_R | 12 | 1.48 (1.30 to 1.59) | 5.31 (4.79 to 5.78) | 1.24 (0.95 to 1.54) | no estimate | no estimate |
| INVx2_ASAP7_75t_R | 1 | 1.00 | 3.39 | 0.41 | 1.00 / 1.00 | 3.39 |
| MAJIxp5_ASAP7_75t_R | 6 | 2.49 (1.57 to 3.00) | 6.06 (5.32 to 6.55) | 0.96 (0.77 to 1.33) | no estimate | no estimate |
| NAND3xp33_ASAP7_75t_R | 3 | 1.44 (1.40 to 1.49) | 5.46 (5.11 to 5.75) | 1.26 (1.07 to 1.41) | 1.67 / 1.94 | 10.17 |
| NOR2x1_ASAP7_75t_R | 2 | 1.46 (1.45 to 1.47) | 5.01 (4.61 to 5.40) | 0.84 (0.68 to 0.99) | 1.67 / 1.53 | 6.78 |
| XOR2xp5_ASAP7_75t_R | 4 | 2.70 (2.34 to 3.03) | 8.03 (5.61 to 10.49) | 0.72 (0.66 to 0.78) | 4.00 / 4.00 | 13.56 |
| AOI22xp5_ASAP7_75t_SL | 12 | 1.29 (1.19 to 1.36) | 3.61 (3.13 to 4.05) | 1.13 (0.85 to 1.44) | no estimate | no estimate |
| INVx2_ASAP7_75t_SL | 1 | 1.00 | 1.98 | 0.36 | 1.00 / 1.00 | 1.98 |
| MAJIxp5_ASAP7_75t_SL | 6 | 2.09 (1.31 to 2.49) | 4.26 (4.03 to 4.71) | 0.90 (0.70 to 1.28) | no estimate | no estimate |
| NAND3xp33_ASAP7_75t_SL | 3 | 1.25 (1.22 to 1.29) | 3.66 (3.52 to 3.77) | 1.18 (0.96 to 1.36) | 1.67 / 1.95 | 5.94 |
| NOR2x1_ASAP7_75t_SL | 2 | 1.31 (1.29 to 1.34) | 3.31 (3.08 to 3.54) | 0.78 (0.62 to 0.94) | 1.67 / 1.52 | 3.96 |
| XOR2xp5_ASAP7_75t_SL | 4 | 2.24 (1.99 to 2.48) | 5.55 (3.68 to 7.31) | 0.63 (0.55 to 0.67) | 4.00 / 4.00 | 7.92 |
