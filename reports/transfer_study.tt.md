# Transfer study at tt

Written by `python -m exgp study --transfer --kit asap7 --corner tt`. The prior is R at TT. Each candidate is fitted on its plan's points and scored at every point of the development set that its plan did not use, model and written table; the worst is a share of the bound (5% or 2 ps). The development set is split by cell (`[study.recall] split_seed`); the choice is made on the choosing half alone, and the held-out half is shown beside it. A plan holds when at least 80% of the arc states of the choosing half are within the bound; the choice is the plan of fewest points that holds, then the larger share and the smaller median. Whether the chosen transfer stands is the bias study's verdict on the held-out half (recall report).

| flavour | plan | slew axis | correction | points | within bound | median worst | largest worst | held-out: within bound | median worst |
|---|---|---|---|---|---|---|---|---|---|
| L | A | unscaled | gain | 6 | 2 of 19 | 1.408 | 13.836 | 0 of 9 | 1.796 |
| L | A | scaled | gain | 6 | 2 of 19 | 1.470 | 2.213 | 0 of 9 | 1.826 |
| L | A | unscaled | offset | 6 | 0 of 19 | 1.785 | 2.060 | 0 of 9 | 2.056 |
| L | A | scaled | offset | 6 | 0 of 19 | 1.793 | 2.053 | 0 of 9 | 2.050 |
| L | A | scaled | none | 6 | 0 of 19 | 2.452 | 3.857 | 0 of 9 | 2.917 |
| L | A | unscaled | none | 6 | 0 of 19 | 2.455 | 3.629 | 0 of 9 | 2.842 |
| L | B | unscaled | gain | 8 | 19 of 19 | 0.788 | 0.904 | 7 of 9 | 0.871 |
| L | B | scaled | gain | 8 | 17 of 19 | 0.778 | 1.115 | 7 of 9 | 0.912 |
| L | B | unscaled | offset | 8 | 2 of 19 | 1.224 | 1.516 | 0 of 9 | 1.244 |
| L | B | scaled | offset | 8 | 2 of 19 | 1.307 | 1.581 | 0 of 9 | 1.293 |
| L | B | scaled | none | 8 | 0 of 19 | 2.169 | 2.550 | 0 of 9 | 2.010 |
| L | B | unscaled | none | 8 | 0 of 19 | 2.215 | 2.683 | 0 of 9 | 2.190 |
| L | C | unscaled | gain | 10 | 7 of 19 | 1.104 | 1.271 | 2 of 9 | 1.169 |
| L | C | scaled | gain | 10 | 6 of 19 | 1.088 | 1.202 | 2 of 9 | 1.137 |
| L | C | unscaled | offset | 10 | 2 of 19 | 1.213 | 1.503 | 0 of 9 | 1.224 |
| L | C | scaled | offset | 10 | 2 of 19 | 1.262 | 1.533 | 0 of 9 | 1.284 |
| L | C | scaled | none | 10 | 1 of 19 | 1.621 | 1.921 | 0 of 9 | 1.693 |
| L | C | unscaled | none | 10 | 0 of 19 | 1.640 | 1.974 | 0 of 9 | 1.797 |
| L | E | scaled | gain | 12 | 12 of 19 | 0.987 | 1.449 | 2 of 9 | 1.212 |
| L | E | unscaled | offset | 12 | 11 of 19 | 0.959 | 1.380 | 3 of 9 | 1.239 |
| L | D | scaled | gain | 12 | 11 of 19 | 0.971 | 1.228 | 2 of 9 | 1.122 |
| L | D | unscaled | gain | 12 | 11 of 19 | 0.989 | 1.090 | 3 of 9 | 1.079 |
| L | D | unscaled | offset | 12 | 10 of 19 | 0.988 | 1.242 | 3 of 9 | 1.166 |
| L | E | unscaled | gain | 12 | 8 of 19 | 1.032 | 1.405 | 2 of 9 | 1.248 |
| L | E | scaled | offset | 12 | 8 of 19 | 1.055 | 1.496 | 2 of 9 | 1.334 |
| L | D | scaled | offset | 12 | 7 of 19 | 1.133 | 1.451 | 2 of 9 | 1.336 |
| L | D | scaled | none | 12 | 2 of 19 | 1.950 | 2.829 | 0 of 9 | 1.996 |
| L | D | unscaled | none | 12 | 1 of 19 | 1.817 | 2.968 | 0 of 9 | 2.040 |
| L | E | unscaled | none | 12 | 0 of 19 | 1.778 | 2.869 | 0 of 9 | 1.904 |
| L | E | scaled | none | 12 | 0 of 19 | 1.943 | 2.910 | 0 of 9 | 2.063 |
| SL | A | unscaled | gain | 6 | 0 of 15 | 1.799 | 2.548 | 1 of 13 | 1.899 |
| SL | A | scaled | gain | 6 | 0 of 15 | 2.168 | 2.791 | 1 of 13 | 2.182 |
| SL | A | unscaled | offset | 6 | 0 of 15 | 3.026 | 4.778 | 0 of 13 | 2.691 |
| SL | A | scaled | offset | 6 | 0 of 15 | 3.468 | 4.776 | 0 of 13 | 3.235 |
| SL | A | unscaled | none | 6 | 0 of 15 | 3.707 | 5.843 | 0 of 13 | 3.537 |
| SL | A | scaled | none | 6 | 0 of 15 | 3.778 | 5.812 | 0 of 13 | 3.964 |
| SL | B | unscaled | gain | 8 | 9 of 15 | 0.980 | 1.601 | 6 of 13 | 1.001 |
| SL | B | scaled | gain | 8 | 7 of 15 | 1.039 | 1.393 | 5 of 13 | 1.047 |
| SL | B | unscaled | offset | 8 | 0 of 15 | 2.281 | 2.529 | 2 of 13 | 2.124 |
| SL | B | scaled | offset | 8 | 0 of 15 | 3.041 | 3.301 | 1 of 13 | 2.801 |
| SL | B | unscaled | none | 8 | 0 of 15 | 3.087 | 3.882 | 0 of 13 | 3.305 |
| SL | B | scaled | none | 8 | 0 of 15 | 3.416 | 4.390 | 0 of 13 | 3.344 |
| SL | C | scaled | gain | 10 | 6 of 15 | 1.018 | 1.279 | 5 of 13 | 1.054 |
| SL | C | unscaled | gain | 10 | 6 of 15 | 1.174 | 1.663 | 4 of 13 | 1.115 |
| SL | C | unscaled | none | 10 | 0 of 15 | 2.116 | 3.141 | 0 of 13 | 2.274 |
| SL | C | scaled | none | 10 | 0 of 15 | 2.228 | 2.809 | 0 of 13 | 2.549 |
| SL | C | unscaled | offset | 10 | 0 of 15 | 2.260 | 2.507 | 2 of 13 | 2.099 |
| SL | C | scaled | offset | 10 | 0 of 15 | 2.965 | 3.234 | 2 of 13 | 2.737 |
| SL | D | scaled | gain | 12 | 8 of 15 | 0.967 | 1.248 | 7 of 13 | 0.926 |
| SL | E | scaled | gain | 12 | 7 of 15 | 1.043 | 1.747 | 5 of 13 | 1.116 |
| SL | D | unscaled | gain | 12 | 7 of 15 | 1.088 | 1.536 | 7 of 13 | 0.941 |
| SL | E | unscaled | gain | 12 | 7 of 15 | 1.101 | 1.579 | 7 of 13 | 0.966 |
| SL | E | unscaled | offset | 12 | 1 of 15 | 1.153 | 1.419 | 2 of 13 | 1.138 |
| SL | D | unscaled | offset | 12 | 1 of 15 | 1.166 | 1.431 | 2 of 13 | 1.161 |
| SL | E | scaled | offset | 12 | 0 of 15 | 1.911 | 2.337 | 0 of 13 | 1.768 |
| SL | D | scaled | offset | 12 | 0 of 15 | 1.990 | 2.395 | 2 of 13 | 1.864 |
| SL | E | unscaled | none | 12 | 0 of 15 | 2.136 | 3.735 | 0 of 13 | 2.602 |
| SL | D | unscaled | none | 12 | 0 of 15 | 2.272 | 3.733 | 1 of 13 | 2.571 |
| SL | E | scaled | none | 12 | 0 of 15 | 2.623 | 3.676 | 0 of 13 | 2.690 |
| SL | D | scaled | none | 12 | 0 of 15 | 2.693 | 3.436 | 0 of 13 | 2.854 |

- L: plan B, unscaled slew axis, gain correction
- SL: reference mode, no plan holds on the choosing half
