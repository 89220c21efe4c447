# Pin capacitance check at TT

`python -m exgp check-pincap --kit asap7 --corner tt` checks the written input capacitance the way a driver sees it. For one input of each cell kind and flavour, the INVx2 of the same flavour drives n copies of the cell on their real pin, with the other inputs held at the pin's first side state and every copy's output loaded as in the pin-capacitance run. The driver input is a straight ramp at S0 (20 ps in R, L and SL). The driver's 50% delay and its transition are compared with the written INVx2 tables looked up bilinearly at S0 and n times the written rise or fall capacitance, picked by the driver's output edge. n is the smallest count of at least 4 that brings n times the smaller of the two capacitances up to the first load of the INVx2 grid (1.44 fF), because linear extension below that load is off by up to 18%.

The check fails on any value out of tolerance and on a missing or garbled library, table, pin or run record. It writes `build/reports/pincap_check.tt.csv`, and `build/reports/pincap_signoff.tt.csv` with the written capacitance of every written pin against charge over the whole swing, which is what signoff compares within a factor of 1.35.

## Tolerance

Each tolerance is 1.5 times the largest relative difference over the 36 sampled edges of a clean build, rounded up to half a percent.

| Quantity | Largest difference | Edge | Tolerance |
|---|---|---|---|
| delay | +3.16% | NAND3xp33_ASAP7_75t_SL A fall | 5.0% |
| transition | -34.21% | INVx2_ASAP7_75t_R A rise | 51.5% |

The table gives a shorter transition than ngspice on every edge (3% to 34%), because the receivers' Miller charge flows after their own output has switched, late in the driver's edge, and the written capacitance leaves it out. The transition comparison therefore catches only gross faults, and the catch of a wrong capacitance rests on delay.

## Measurement

The table comes from `python -m exgp check-pincap --kit asap7 --corner tt` after `python -m exgp run --kit asap7 --corner tt` of all 18 cells in a build folder of its own on 2026-12-20, on the tree that became commit 95880cd. The clean-clone CI runs of 95880cd and of 0912930 printed the same largest differences (+3.16% delay, -34.21% transition) and the same smallest catch margin (3.08%). Delay and transition are ngspice's, and differences are table minus ngspice, relative to ngspice. The last three columns give the table's delay at n times 1.35 C and n times C / 1.35 against the same ngspice delay, and by how much the smaller of the two lies outside the 5% delay tolerance.

| Cell | Pin | Edge | Copies | C (fF) | Delay (ps) | Difference | Transition (ps) | Difference | Delay at 1.35 C | Delay at C / 1.35 | Catch margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | A | rise | 4 | 0.858 | 15.13 | +0.28% | 27.92 | -34.2% | +17.66% | -12.89% | 7.89% |
| INVx2_ASAP7_75t_R | A | fall | 4 | 0.866 | 13.75 | +0.39% | 22.69 | -34.2% | +16.88% | -12.32% | 7.32% |
| NAND3xp33_ASAP7_75t_R | A | rise | 5 | 0.339 | 11.33 | -1.25% | 12.64 | -7.2% | +11.16% | -10.52% | 5.52% |
| NAND3xp33_ASAP7_75t_R | A | fall | 5 | 0.367 | 10.54 | -0.23% | 11.45 | -12.5% | +12.66% | -10.13% | 5.13% |
| NOR2x1_ASAP7_75t_R | A | rise | 4 | 0.754 | 14.26 | -0.03% | 22.07 | -24.3% | +16.32% | -12.52% | 7.52% |
| NOR2x1_ASAP7_75t_R | A | fall | 4 | 0.636 | 12.09 | -0.65% | 17.20 | -29.8% | +13.71% | -12.11% | 7.11% |
| AOI22xp5_ASAP7_75t_R | A1 | rise | 4 | 0.432 | 11.45 | -1.55% | 12.63 | -6.1% | +10.94% | -10.92% | 5.92% |
| AOI22xp5_ASAP7_75t_R | A1 | fall | 4 | 0.436 | 10.46 | -1.37% | 10.23 | -4.5% | +11.15% | -10.86% | 5.86% |
| XOR2xp5_ASAP7_75t_R | A | rise | 4 | 0.844 | 15.04 | +0.09% | 21.08 | -13.9% | +17.33% | -12.98% | 7.98% |
| XOR2xp5_ASAP7_75t_R | A | fall | 4 | 0.814 | 13.39 | +0.13% | 16.15 | -11.6% | +16.24% | -12.32% | 7.32% |
| MAJIxp5_ASAP7_75t_R | A | rise | 4 | 0.408 | 11.14 | -0.89% | 12.57 | -8.4% | +11.34% | -9.99% | 4.99% |
| MAJIxp5_ASAP7_75t_R | A | fall | 4 | 0.413 | 10.10 | +0.06% | 9.81 | -3.0% | +12.51% | -9.24% | 4.24% |
| INVx2_ASAP7_75t_L | A | rise | 4 | 0.919 | 13.04 | +0.22% | 24.71 | -29.2% | +18.23% | -13.87% | 8.87% |
| INVx2_ASAP7_75t_L | A | fall | 4 | 0.924 | 11.58 | +0.42% | 21.04 | -30.5% | +18.32% | -13.79% | 8.79% |
| NAND3xp33_ASAP7_75t_L | A | rise | 5 | 0.356 | 9.26 | -0.42% | 13.27 | -14.8% | +13.99% | -11.10% | 6.10% |
| NAND3xp33_ASAP7_75t_L | A | fall | 5 | 0.391 | 8.30 | +1.43% | 12.17 | -17.5% | +17.87% | -10.75% | 5.75% |
| NOR2x1_ASAP7_75t_L | A | rise | 4 | 0.791 | 12.14 | -0.25% | 21.30 | -26.2% | +16.97% | -14.12% | 9.12% |
| NOR2x1_ASAP7_75t_L | A | fall | 4 | 0.706 | 10.00 | +1.57% | 17.23 | -28.9% | +18.24% | -13.04% | 8.04% |
| AOI22xp5_ASAP7_75t_L | A1 | rise | 4 | 0.481 | 9.58 | -0.64% | 12.35 | -4.9% | +14.39% | -11.77% | 6.77% |
| AOI22xp5_ASAP7_75t_L | A1 | fall | 4 | 0.469 | 8.23 | +0.39% | 10.44 | -5.7% | +16.30% | -11.40% | 6.40% |
| XOR2xp5_ASAP7_75t_L | A | rise | 4 | 0.897 | 12.92 | -0.14% | 20.17 | -14.8% | +17.70% | -14.15% | 9.15% |
| XOR2xp5_ASAP7_75t_L | A | fall | 4 | 0.883 | 11.29 | +0.58% | 15.85 | -10.5% | +18.35% | -13.71% | 8.71% |
| MAJIxp5_ASAP7_75t_L | A | rise | 4 | 0.431 | 9.09 | +0.08% | 13.05 | -14.8% | +14.28% | -10.44% | 5.44% |
| MAJIxp5_ASAP7_75t_L | A | fall | 4 | 0.437 | 7.86 | +1.90% | 10.46 | -9.0% | +17.43% | -9.60% | 4.60% |
| INVx2_ASAP7_75t_SL | A | rise | 4 | 0.996 | 11.67 | -0.48% | 23.11 | -24.7% | +18.57% | -14.59% | 9.59% |
| INVx2_ASAP7_75t_SL | A | fall | 4 | 0.986 | 10.02 | -0.15% | 20.35 | -26.9% | +20.33% | -15.32% | 10.32% |
| NAND3xp33_ASAP7_75t_SL | A | rise | 4 | 0.376 | 7.08 | +2.36% | 11.97 | -15.3% | +16.45% | -8.08% | 3.08% |
| NAND3xp33_ASAP7_75t_SL | A | fall | 4 | 0.421 | 6.05 | +3.16% | 11.62 | -18.1% | +20.95% | -10.01% | 5.01% |
| NOR2x1_ASAP7_75t_SL | A | rise | 4 | 0.835 | 10.56 | +0.27% | 20.52 | -24.9% | +17.92% | -13.96% | 8.96% |
| NOR2x1_ASAP7_75t_SL | A | fall | 4 | 0.812 | 8.82 | +1.72% | 17.68 | -25.4% | +20.88% | -14.30% | 9.30% |
| AOI22xp5_ASAP7_75t_SL | A1 | rise | 4 | 0.507 | 8.26 | -0.30% | 12.42 | -6.6% | +15.98% | -12.35% | 7.35% |
| AOI22xp5_ASAP7_75t_SL | A1 | fall | 4 | 0.500 | 6.79 | +0.37% | 10.97 | -6.5% | +19.19% | -13.56% | 8.56% |
| XOR2xp5_ASAP7_75t_SL | A | rise | 4 | 0.945 | 11.36 | -0.61% | 19.55 | -14.2% | +17.96% | -14.58% | 9.58% |
| XOR2xp5_ASAP7_75t_SL | A | fall | 4 | 0.954 | 9.84 | -0.25% | 16.00 | -8.9% | +19.93% | -15.38% | 10.38% |
| MAJIxp5_ASAP7_75t_SL | A | rise | 4 | 0.460 | 7.72 | +2.13% | 14.41 | -23.2% | +17.94% | -9.58% | 4.58% |
| MAJIxp5_ASAP7_75t_SL | A | fall | 4 | 0.463 | 6.38 | +2.60% | 11.37 | -12.9% | +21.14% | -11.13% | 6.13% |

A capacitance off by 1.35 either way is caught by delay on all 36 edges, with the smallest margin 3.08% (NAND3xp33_ASAP7_75t_SL A rise at C / 1.35). At C times 1.35 the table's transition moves toward ngspice, so transition catches none of them. The check was also run on libraries with a known fault:

| Libraries | Delay values out of tolerance | Smallest delay difference |
|---|---|---|
| every pin capacitance times 1.35 | 36 of 36 | +10.24% |
| every pin capacitance divided by 1.35 | 36 of 36 | -10.71% |
| charge over the whole swing, from a build before this change | 33 of 36 | +3.60% |

The 18 check decks took 11.2 and 13.6 ngspice CPU seconds in two runs. Of the 90 written pin edges, 28 have a written capacitance below 1 / 1.35 of charge over swing, down to 0.645 (NOR2x1_ASAP7_75t_R A fall), so signoff's factor refuses them.
