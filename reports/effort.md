# Effort report, TT

Copied from `build/reports/effort_summary.tt.md` of the release build of commit 5b21cdd on 2026-12-22 (`make lib`, then `make release-check`; `reports/release.md`). The full table of the 84 arc states is `build/reports/effort.tt.md`, and the build makes the same report at FF and SS (`effort_summary.ff.md`, `effort_summary.ss.md`) for the path cases there. tau and p_inv are those of the flavour's INVx2, g and p are the means of both edges, C_in is the written capacitance, and a range runs over the cell's arc states.

| flavour | tau ps | p_inv | gamma | Vt n / p V | kappa eq. 19 n / p | kappa measured n / p |
|---|---|---|---|---|---|---|
| L | 2.254 | 2.258 | 1.113 | 0.220 / 0.214 | 1.472 / 1.455 | 2.157 / 1.592 |
| R | 2.310 | 3.036 | 1.126 | 0.287 / 0.273 | 1.697 / 1.643 | 2.174 / 1.580 |
| SL | 2.133 | 1.818 | 1.098 | 0.158 / 0.153 | 1.324 / 1.313 | 2.071 / 1.562 |

| cell | arc states | g | p | C_p / C_in | chapter g, gamma 2 / measured | chapter p |
|---|---|---|---|---|---|---|
| AOI22xp5_ASAP7_75t_L | 12 | 1.30 (1.13 to 1.40) | 3.67 (3.25 to 4.06) | 1.02 (0.72 to 1.38) | no estimate | no estimate |
| INVx2_ASAP7_75t_L | 1 | 1.00 | 2.26 | 0.30 | 1.00 / 1.00 | 2.26 |
| MAJIxp5_ASAP7_75t_L | 6 | 2.09 (1.38 to 2.54) | 4.24 (3.89 to 4.60) | 0.81 (0.65 to 1.09) | no estimate | no estimate |
| NAND3xp33_ASAP7_75t_L | 3 | 1.25 (1.17 to 1.32) | 3.77 (3.61 to 3.92) | 1.06 (0.83 to 1.22) | 1.67 / 1.95 | 6.77 |
| NOR2x1_ASAP7_75t_L | 2 | 1.34 (1.31 to 1.37) | 3.48 (3.23 to 3.73) | 0.67 (0.52 to 0.81) | 1.67 / 1.53 | 4.52 |
| XOR2xp5_ASAP7_75t_L | 4 | 2.23 (2.00 to 2.43) | 5.52 (3.78 to 7.18) | 0.60 (0.55 to 0.64) | 4.00 / 4.00 | 9.03 |
| AOI22xp5_ASAP7_75t_R | 12 | 1.44 (1.28 to 1.56) | 4.55 (4.11 to 4.93) | 1.08 (0.81 to 1.41) | no estimate | no estimate |
| INVx2_ASAP7_75t_R | 1 | 1.00 | 3.04 | 0.33 | 1.00 / 1.00 | 3.04 |
| MAJIxp5_ASAP7_75t_R | 6 | 2.34 (1.48 to 2.81) | 5.18 (4.54 to 5.60) | 0.86 (0.70 to 1.19) | no estimate | no estimate |
| NAND3xp33_ASAP7_75t_R | 3 | 1.37 (1.28 to 1.43) | 4.67 (4.38 to 4.91) | 1.12 (0.91 to 1.27) | 1.67 / 1.94 | 9.11 |
| NOR2x1_ASAP7_75t_R | 2 | 1.45 (1.44 to 1.45) | 4.30 (3.98 to 4.62) | 0.72 (0.57 to 0.86) | 1.67 / 1.53 | 6.07 |
| XOR2xp5_ASAP7_75t_R | 4 | 2.55 (2.29 to 2.80) | 6.86 (4.79 to 8.96) | 0.64 (0.61 to 0.68) | 4.00 / 4.00 | 12.14 |
| AOI22xp5_ASAP7_75t_SL | 12 | 1.25 (1.08 to 1.38) | 3.14 (2.72 to 3.50) | 0.99 (0.68 to 1.36) | no estimate | no estimate |
| INVx2_ASAP7_75t_SL | 1 | 1.00 | 1.82 | 0.29 | 1.00 / 1.00 | 1.82 |
| MAJIxp5_ASAP7_75t_SL | 6 | 2.02 (1.35 to 2.46) | 3.69 (3.50 to 4.05) | 0.77 (0.61 to 1.03) | no estimate | no estimate |
| NAND3xp33_ASAP7_75t_SL | 3 | 1.23 (1.17 to 1.31) | 3.18 (3.10 to 3.26) | 1.01 (0.78 to 1.18) | 1.67 / 1.95 | 5.45 |
| NOR2x1_ASAP7_75t_SL | 2 | 1.33 (1.30 to 1.36) | 2.92 (2.75 to 3.09) | 0.64 (0.50 to 0.77) | 1.67 / 1.52 | 3.64 |
| XOR2xp5_ASAP7_75t_SL | 4 | 2.06 (1.82 to 2.29) | 4.77 (3.16 to 6.26) | 0.58 (0.50 to 0.62) | 4.00 / 4.00 | 7.27 |
