# Transfer study at ff

Written by `python -m exgp study --transfer --kit asap7 --corner ff`. The prior is the same flavour at TT. Each candidate is fitted on its plan's points and scored at every point of the development set that its plan did not use, model and written table; the worst is a share of the bound (5% or 2 ps). The development set is split by cell (`[study.recall] split_seed`); the choice is made on the choosing half alone, and the held-out half is shown beside it. A plan holds when at least 80% of the arc states of the choosing half are within the bound; the choice is the plan of fewest points that holds, then the larger share and the smaller median. Whether the chosen transfer stands is the bias study's verdict on the held-out half (recall report).

| flavour | plan | slew axis | correction | points | within bound | median worst | largest worst | held-out: within bound | median worst |
|---|---|---|---|---|---|---|---|---|---|
| L | A | unscaled | offset | 6 | 19 of 19 | 0.716 | 0.921 | 9 of 9 | 0.845 |
| L | A | unscaled | gain | 6 | 12 of 19 | 0.950 | 1.493 | 3 of 9 | 1.074 |
| L | A | scaled | gain | 6 | 1 of 19 | 1.643 | 2.062 | 0 of 9 | 1.724 |
| L | A | scaled | offset | 6 | 1 of 19 | 1.650 | 2.347 | 0 of 9 | 1.877 |
| L | A | unscaled | none | 6 | 0 of 19 | 2.011 | 2.570 | 0 of 9 | 2.180 |
| L | A | scaled | none | 6 | 0 of 19 | 2.203 | 3.284 | 0 of 9 | 2.249 |
| L | B | unscaled | offset | 8 | 19 of 19 | 0.542 | 0.672 | 9 of 9 | 0.590 |
| L | B | unscaled | gain | 8 | 19 of 19 | 0.647 | 0.795 | 9 of 9 | 0.707 |
| L | B | unscaled | none | 8 | 5 of 19 | 1.235 | 1.670 | 3 of 9 | 1.056 |
| L | B | scaled | gain | 8 | 4 of 19 | 1.135 | 1.566 | 0 of 9 | 1.273 |
| L | B | scaled | none | 8 | 2 of 19 | 2.047 | 2.853 | 0 of 9 | 2.070 |
| L | B | scaled | offset | 8 | 1 of 19 | 1.977 | 2.263 | 0 of 9 | 1.911 |
| L | C | unscaled | offset | 10 | 19 of 19 | 0.670 | 0.984 | 9 of 9 | 0.701 |
| L | C | unscaled | gain | 10 | 16 of 19 | 0.882 | 1.054 | 5 of 9 | 0.986 |
| L | C | unscaled | none | 10 | 11 of 19 | 0.928 | 1.403 | 3 of 9 | 1.114 |
| L | C | scaled | gain | 10 | 4 of 19 | 1.366 | 1.610 | 1 of 9 | 1.417 |
| L | C | scaled | offset | 10 | 2 of 19 | 1.417 | 1.597 | 0 of 9 | 1.409 |
| L | C | scaled | none | 10 | 2 of 19 | 1.820 | 2.730 | 0 of 9 | 1.930 |
| L | E | unscaled | offset | 12 | 19 of 19 | 0.661 | 0.785 | 9 of 9 | 0.714 |
| L | D | unscaled | offset | 12 | 19 of 19 | 0.674 | 0.813 | 9 of 9 | 0.739 |
| L | E | unscaled | gain | 12 | 19 of 19 | 0.676 | 0.821 | 9 of 9 | 0.747 |
| L | D | unscaled | gain | 12 | 19 of 19 | 0.706 | 0.865 | 9 of 9 | 0.796 |
| L | E | scaled | gain | 12 | 7 of 19 | 1.043 | 1.200 | 2 of 9 | 1.074 |
| L | D | unscaled | none | 12 | 5 of 19 | 1.205 | 1.416 | 2 of 9 | 1.290 |
| L | E | unscaled | none | 12 | 5 of 19 | 1.284 | 1.658 | 1 of 9 | 1.382 |
| L | D | scaled | gain | 12 | 3 of 19 | 1.441 | 1.683 | 0 of 9 | 1.528 |
| L | E | scaled | offset | 12 | 2 of 19 | 1.300 | 1.476 | 0 of 9 | 1.296 |
| L | D | scaled | offset | 12 | 2 of 19 | 1.755 | 1.879 | 0 of 9 | 1.752 |
| L | E | scaled | none | 12 | 2 of 19 | 1.831 | 3.042 | 0 of 9 | 1.958 |
| L | D | scaled | none | 12 | 2 of 19 | 1.986 | 2.943 | 0 of 9 | 2.024 |
| R | A | unscaled | offset | 6 | 1 of 9 | 1.445 | 1.764 | 2 of 19 | 1.421 |
| R | A | unscaled | gain | 6 | 0 of 9 | 1.784 | 2.415 | 1 of 19 | 1.615 |
| R | A | scaled | offset | 6 | 0 of 9 | 1.969 | 2.244 | 0 of 19 | 1.922 |
| R | A | scaled | gain | 6 | 0 of 9 | 2.196 | 2.852 | 1 of 19 | 1.996 |
| R | A | unscaled | none | 6 | 0 of 9 | 3.255 | 4.523 | 0 of 19 | 3.236 |
| R | A | scaled | none | 6 | 0 of 9 | 3.617 | 5.122 | 0 of 19 | 3.619 |
| R | B | unscaled | offset | 8 | 2 of 9 | 1.130 | 1.415 | 4 of 19 | 1.175 |
| R | B | scaled | gain | 8 | 2 of 9 | 1.980 | 2.300 | 4 of 19 | 1.821 |
| R | B | unscaled | gain | 8 | 1 of 9 | 1.264 | 1.611 | 4 of 19 | 1.261 |
| R | B | scaled | offset | 8 | 0 of 9 | 1.814 | 2.173 | 0 of 19 | 2.007 |
| R | B | unscaled | none | 8 | 0 of 9 | 1.836 | 2.160 | 2 of 19 | 2.138 |
| R | B | scaled | none | 8 | 0 of 9 | 1.938 | 2.229 | 0 of 19 | 1.772 |
| R | C | unscaled | offset | 10 | 2 of 9 | 1.315 | 1.500 | 5 of 19 | 1.246 |
| R | C | scaled | offset | 10 | 1 of 9 | 1.380 | 1.567 | 4 of 19 | 1.364 |
| R | C | unscaled | none | 10 | 0 of 9 | 1.557 | 1.833 | 2 of 19 | 1.578 |
| R | C | scaled | gain | 10 | 0 of 9 | 1.622 | 1.719 | 2 of 19 | 1.650 |
| R | C | unscaled | gain | 10 | 0 of 9 | 1.705 | 1.966 | 2 of 19 | 1.720 |
| R | C | scaled | none | 10 | 0 of 9 | 1.718 | 2.660 | 2 of 19 | 1.592 |
| R | D | unscaled | offset | 12 | 2 of 9 | 1.161 | 1.443 | 5 of 19 | 1.210 |
| R | E | unscaled | offset | 12 | 2 of 9 | 1.289 | 1.478 | 5 of 19 | 1.217 |
| R | E | scaled | offset | 12 | 0 of 9 | 1.320 | 1.507 | 3 of 19 | 1.299 |
| R | E | scaled | gain | 12 | 0 of 9 | 1.377 | 1.576 | 5 of 19 | 1.088 |
| R | E | unscaled | gain | 12 | 0 of 9 | 1.414 | 1.626 | 3 of 19 | 1.374 |
| R | D | unscaled | gain | 12 | 0 of 9 | 1.448 | 1.628 | 2 of 19 | 1.431 |
| R | D | scaled | offset | 12 | 0 of 9 | 1.696 | 1.821 | 2 of 19 | 1.700 |
| R | D | scaled | gain | 12 | 0 of 9 | 1.764 | 1.925 | 2 of 19 | 1.719 |
| R | E | unscaled | none | 12 | 0 of 9 | 1.804 | 2.283 | 2 of 19 | 1.774 |
| R | D | unscaled | none | 12 | 0 of 9 | 1.827 | 2.257 | 2 of 19 | 1.868 |
| R | D | scaled | none | 12 | 0 of 9 | 2.309 | 3.121 | 1 of 19 | 2.387 |
| R | E | scaled | none | 12 | 0 of 9 | 2.320 | 2.718 | 0 of 19 | 1.833 |
| SL | A | unscaled | offset | 6 | 14 of 15 | 0.719 | 1.047 | 13 of 13 | 0.668 |
| SL | A | unscaled | none | 6 | 0 of 15 | 1.638 | 1.879 | 2 of 13 | 1.764 |
| SL | A | unscaled | gain | 6 | 0 of 15 | 2.018 | 8.033 | 2 of 13 | 1.663 |
| SL | A | scaled | offset | 6 | 0 of 15 | 2.120 | 2.377 | 1 of 13 | 2.062 |
| SL | A | scaled | gain | 6 | 0 of 15 | 2.204 | 4.902 | 0 of 13 | 2.232 |
| SL | A | scaled | none | 6 | 0 of 15 | 2.263 | 2.598 | 1 of 13 | 2.259 |
| SL | B | unscaled | offset | 8 | 15 of 15 | 0.560 | 0.747 | 13 of 13 | 0.541 |
| SL | B | unscaled | gain | 8 | 13 of 15 | 0.756 | 1.272 | 13 of 13 | 0.629 |
| SL | B | scaled | gain | 8 | 0 of 15 | 1.501 | 1.748 | 2 of 13 | 1.489 |
| SL | B | unscaled | none | 8 | 0 of 15 | 1.922 | 2.353 | 2 of 13 | 1.857 |
| SL | B | scaled | offset | 8 | 0 of 15 | 3.517 | 3.655 | 1 of 13 | 3.419 |
| SL | B | scaled | none | 8 | 0 of 15 | 4.876 | 6.047 | 1 of 13 | 4.707 |
| SL | C | unscaled | gain | 10 | 15 of 15 | 0.481 | 0.651 | 13 of 13 | 0.517 |
| SL | C | unscaled | offset | 10 | 15 of 15 | 0.496 | 0.733 | 13 of 13 | 0.577 |
| SL | C | unscaled | none | 10 | 1 of 15 | 1.218 | 1.423 | 2 of 13 | 1.259 |
| SL | C | scaled | gain | 10 | 0 of 15 | 1.639 | 2.155 | 2 of 13 | 1.634 |
| SL | C | scaled | offset | 10 | 0 of 15 | 2.434 | 2.556 | 2 of 13 | 2.360 |
| SL | C | scaled | none | 10 | 0 of 15 | 3.151 | 3.405 | 2 of 13 | 3.011 |
| SL | E | unscaled | gain | 12 | 15 of 15 | 0.398 | 0.562 | 13 of 13 | 0.466 |
| SL | E | unscaled | offset | 12 | 15 of 15 | 0.430 | 0.615 | 13 of 13 | 0.456 |
| SL | D | unscaled | gain | 12 | 15 of 15 | 0.441 | 0.525 | 13 of 13 | 0.519 |
| SL | D | unscaled | offset | 12 | 15 of 15 | 0.444 | 0.536 | 13 of 13 | 0.499 |
| SL | E | scaled | gain | 12 | 13 of 15 | 0.831 | 1.089 | 10 of 13 | 0.813 |
| SL | E | unscaled | none | 12 | 12 of 15 | 0.834 | 1.036 | 8 of 13 | 0.854 |
| SL | D | unscaled | none | 12 | 3 of 15 | 1.060 | 1.329 | 4 of 13 | 1.080 |
| SL | D | scaled | gain | 12 | 3 of 15 | 1.204 | 1.722 | 5 of 13 | 1.156 |
| SL | D | scaled | offset | 12 | 0 of 15 | 2.337 | 2.577 | 2 of 13 | 2.366 |
| SL | E | scaled | offset | 12 | 0 of 15 | 2.606 | 2.983 | 2 of 13 | 2.677 |
| SL | D | scaled | none | 12 | 0 of 15 | 2.886 | 3.114 | 2 of 13 | 2.863 |
| SL | E | scaled | none | 12 | 0 of 15 | 3.091 | 3.647 | 1 of 13 | 3.133 |

- R: reference mode, no plan holds on the choosing half
- L: plan A, unscaled slew axis, offset correction
- SL: plan A, unscaled slew axis, offset correction
