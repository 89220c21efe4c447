# Corners

Copied from `build/reports/corners.md` of the clean-clone CI run of commit 0912930 under `taskset -c 2-7` (six cores) on 2026-12-20, made by `python -m exgp corners` at the end of `make test`. A point is one transient or operating point, counted once for each arc state that uses it. Fit and holdout points per arc state count the plan's points, each of two transients.

| corner | ngspice CPU s | ngspice points | arc states | fit points per arc state | holdout points per arc state | signoff kit median % |
|---|---|---|---|---|---|---|
| tt | 3687 | 14538 | 84 | 23.0 (23 to 23) | 33.8 (31 to 39) | 2.26 |
| ff | 1991 | 6602 | 84 | 23.0 (23 to 23) | 15.0 (6 to 36) | 1.90 |
| ss | 1956 | 6712 | 84 | 23.0 (23 to 23) | 15.6 (6 to 38) | 2.84 |

Holdout of the written tables against ngspice, as a share of the bound (5% or 2 ps):

| corner | flavour | output edge | values | worst | median |
|---|---|---|---|---|---|
| tt | L | fall | 2356 | 0.754 | 0.083 |
| tt | L | rise | 2356 | 0.658 | 0.088 |
| tt | R | fall | 2532 | 0.741 | 0.085 |
| tt | R | rise | 2532 | 0.586 | 0.081 |
| tt | SL | fall | 2218 | 0.670 | 0.077 |
| tt | SL | rise | 2218 | 0.420 | 0.065 |
| ff | L | fall | 1018 | 0.701 | 0.093 |
| ff | L | rise | 1018 | 0.524 | 0.082 |
| ff | R | fall | 1074 | 0.652 | 0.104 |
| ff | R | rise | 1074 | 0.685 | 0.121 |
| ff | SL | fall | 1024 | 0.651 | 0.106 |
| ff | SL | rise | 1024 | 0.554 | 0.083 |
| ss | L | fall | 1064 | 0.672 | 0.089 |
| ss | L | rise | 1064 | 0.712 | 0.076 |
| ss | R | fall | 1180 | 0.390 | 0.079 |
| ss | R | rise | 1180 | 0.672 | 0.092 |
| ss | SL | fall | 1018 | 0.588 | 0.100 |
| ss | SL | rise | 1018 | 0.516 | 0.085 |
