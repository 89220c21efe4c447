# Corners

Copied from `build/reports/corners.md` of the clean-clone CI run of commit 8794fc1 under `taskset -c 2-7` (six cores) on 2026-12-20, made again in that build folder after the run by `python -m exgp corners --kit asap7 --corners tt ff ss --reference-runs /tmp/refrun/build/reports`, whose `run.<corner>.json` came from `exgp run` of the same commit at each corner with every `[transfer.choice]` entry set to "reference", from an empty cache (`doc/cost.rst`). Identical work in the two runs differed by 9 to 24% in CPU seconds. Fit and holdout points per arc state count the plan's points, each of two transients.

Written by `python -m exgp corners` from `run.<corner>.json` and `holdout.<corner>.csv` of `exgp run` at each corner and from signoff's `report.json`. A point is one transient or operating point, counted once for each arc state that uses it. The reference-mode CPU seconds are those of `run.<corner>.json` in /tmp/refrun/build/reports.

| corner | ngspice CPU s | ngspice points | arc states | fit points per arc state | holdout points per arc state | signoff kit median % |
|---|---|---|---|---|---|---|
| tt | 2370 | 10860 | 84 | 18.9 (8 to 23) | 34.4 (31 to 41) | 2.33 |
| ff | 1552 | 5816 | 84 | 17.3 (6 to 23) | 16.0 (6 to 36) | 2.02 |
| ss | 2000 | 6712 | 84 | 23.0 (23 to 23) | 15.6 (6 to 38) | 2.84 |

Transfer per flavour and corner: arc states that passed in transfer mode of those that tried it, then fit + holdout points per arc state that stayed in transfer, fell back to reference mode (with the fit points run anew) and were in reference mode from the start, and the ngspice CPU seconds of the distinct points that the flavour's cells used, as first simulated, beside a reference-mode run of the same arc states:

| corner | flavour | transfer passed | transfer points | fallback points | reference points | ngspice CPU s | reference-mode run CPU s |
|---|---|---|---|---|---|---|---|
| tt | L | 23 of 28 | 8.0 + 35.0 | 23.0 (15.0 new) + 73.6 | none | 616 | 752 |
| tt | R | not tried | none | none | 23.0 + 36.0 | 696 | 766 |
| tt | SL | not tried | none | none | 23.0 + 31.8 | 707 | 757 |
| ff | L | not tried | none | none | 23.0 + 14.7 | 620 | 514 |
| ff | R | not tried | none | none | 23.0 + 15.5 | 630 | 514 |
| ff | SL | 28 of 28 | 6.0 + 17.7 | none | none | 301 | 553 |
| ss | L | not tried | none | none | 23.0 + 15.3 | 647 | 538 |
| ss | R | not tried | none | none | 23.0 + 16.9 | 692 | 558 |
| ss | SL | not tried | none | none | 23.0 + 14.7 | 661 | 551 |

Holdout of the written tables against ngspice, as a share of the bound (5% or 2 ps):

| corner | flavour | output edge | values | worst | median |
|---|---|---|---|---|---|
| tt | L | fall | 2498 | 0.935 | 0.124 |
| tt | L | rise | 2498 | 0.904 | 0.122 |
| tt | R | fall | 2532 | 0.741 | 0.085 |
| tt | R | rise | 2532 | 0.586 | 0.081 |
| tt | SL | fall | 2218 | 0.670 | 0.077 |
| tt | SL | rise | 2218 | 0.420 | 0.065 |
| ff | L | fall | 1018 | 0.701 | 0.093 |
| ff | L | rise | 1018 | 0.524 | 0.082 |
| ff | R | fall | 1074 | 0.652 | 0.104 |
| ff | R | rise | 1074 | 0.685 | 0.121 |
| ff | SL | fall | 1244 | 0.940 | 0.140 |
| ff | SL | rise | 1244 | 0.819 | 0.130 |
| ss | L | fall | 1064 | 0.672 | 0.089 |
| ss | L | rise | 1064 | 0.712 | 0.076 |
| ss | R | fall | 1180 | 0.390 | 0.079 |
| ss | R | rise | 1180 | 0.672 | 0.092 |
| ss | SL | fall | 1018 | 0.588 | 0.100 |
| ss | SL | rise | 1018 | 0.516 | 0.085 |
