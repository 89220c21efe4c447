# First cells: INVx2 and NAND3xp33, R flavour, TT

Run: `bash .ci/run` on a clean clone of commit 18e49cf beside a copy of shared/, with an empty HOME, under `taskset -c 0,1` (two cores), 2026-12-20. Every figure below is from that run unless named otherwise.

| Figure | Value |
|---|---|
| Points per arc state (two transients each) | 21 |
| Arc states | INVx2 1, NAND3xp33 3 |
| CPU seconds per point, INVx2_ASAP7_75t_R | 0.333 |
| CPU seconds per point, NAND3xp33_ASAP7_75t_R | 0.491 |
| Written grid, INVx2 | 9 slews by 12 loads |
| Written grid, NAND3xp33 | 10 slews by 11 loads |
| signoff kit median error at TT | 3.06% (bound 10%) |
| Whole `.ci/run`, two cores | 2 min 12 s wall |

signoff's `arcs` check compared one grid point and one point between grid points of every table. The worst of each table:

| Cell | Table | Worst point (signoff item) | Table, ps | ngspice, ps | Error | Share of bound |
|---|---|---|---|---|---|---|
| INVx2_ASAP7_75t_R | cell_fall | delay/A-Y/fall/between | 8.609 | 8.332 | +3.33% | 0.14 |
| INVx2_ASAP7_75t_R | cell_rise | delay/A-Y/rise/between | 28.943 | 28.865 | +0.27% | 0.04 |
| INVx2_ASAP7_75t_R | fall_transition | slew/A-Y/fall | 21.222 | 21.400 | -0.83% | 0.09 |
| INVx2_ASAP7_75t_R | rise_transition | slew/A-Y/rise/between | 31.780 | 32.268 | -1.51% | 0.24 |
| NAND3xp33_ASAP7_75t_R | cell_fall | delay/A-Y/fall | 17.967 | 17.381 | +3.38% | 0.29 |
| NAND3xp33_ASAP7_75t_R | cell_rise | delay/C-Y/rise/between | 68.429 | 69.021 | -0.86% | 0.17 |
| NAND3xp33_ASAP7_75t_R | fall_transition | slew/A-Y/fall/between | 30.547 | 30.837 | -0.94% | 0.14 |
| NAND3xp33_ASAP7_75t_R | rise_transition | slew/C-Y/rise/between | 73.284 | 74.661 | -1.84% | 0.37 |

The share of bound is the error over max(5% of ngspice, 2 ps). The planted fault `s0_s1_swap` was caught by `arcs` on NAND3xp33 A-Y fall at 10 ps and 1.08 fF, where the table gave 20.39 ps against 17.38 ps from ngspice (+17.3%).
