# Transfer study at ss

Written by `python -m exgp study --transfer --kit asap7 --corner ss`. The prior is the same flavour at TT. Each candidate is fitted on its plan's points and scored at every point of the development set that its plan did not use, model and written table; the worst is a share of the bound (5% or 2 ps). A plan holds when at least 80% of the arc states are within the bound; the choice is the plan of fewest points that holds, then the larger share and the smaller median.

| flavour | plan | slew axis | correction | points | within bound | median worst | largest worst |
|---|---|---|---|---|---|---|---|
| L | A | unscaled | gain | 6 | 0 of 28 | 1.726 | 2.595 |
| L | A | scaled | gain | 6 | 0 of 28 | 1.741 | 2.410 |
| L | A | scaled | offset | 6 | 0 of 28 | 1.938 | 2.236 |
| L | A | unscaled | offset | 6 | 0 of 28 | 2.049 | 2.457 |
| L | A | scaled | none | 6 | 0 of 28 | 3.218 | 3.894 |
| L | A | unscaled | none | 6 | 0 of 28 | 3.581 | 4.233 |
| L | B | unscaled | gain | 8 | 1 of 28 | 1.615 | 1.963 |
| L | B | scaled | gain | 8 | 0 of 28 | 1.717 | 2.092 |
| L | B | unscaled | offset | 8 | 0 of 28 | 2.035 | 4.523 |
| L | B | scaled | offset | 8 | 0 of 28 | 2.086 | 2.432 |
| L | B | unscaled | none | 8 | 0 of 28 | 2.280 | 5.126 |
| L | B | scaled | none | 8 | 0 of 28 | 2.425 | 2.886 |
| L | C | unscaled | gain | 10 | 0 of 28 | 1.644 | 1.920 |
| L | C | scaled | gain | 10 | 0 of 28 | 1.784 | 2.088 |
| L | C | unscaled | offset | 10 | 0 of 28 | 2.007 | 2.365 |
| L | C | scaled | offset | 10 | 0 of 28 | 2.010 | 2.375 |
| L | C | scaled | none | 10 | 0 of 28 | 2.185 | 2.517 |
| L | C | unscaled | none | 10 | 0 of 28 | 2.364 | 2.919 |
| L | E | unscaled | gain | 12 | 0 of 28 | 1.439 | 1.809 |
| L | D | unscaled | gain | 12 | 0 of 28 | 1.528 | 1.829 |
| L | E | scaled | gain | 12 | 0 of 28 | 1.590 | 1.931 |
| L | D | scaled | gain | 12 | 0 of 28 | 1.669 | 1.971 |
| L | E | scaled | offset | 12 | 0 of 28 | 1.847 | 2.209 |
| L | D | unscaled | offset | 12 | 0 of 28 | 1.875 | 2.218 |
| L | E | unscaled | offset | 12 | 0 of 28 | 1.876 | 2.227 |
| L | D | scaled | offset | 12 | 0 of 28 | 1.959 | 2.340 |
| L | D | scaled | none | 12 | 0 of 28 | 1.970 | 2.365 |
| L | D | unscaled | none | 12 | 0 of 28 | 1.991 | 2.409 |
| L | E | scaled | none | 12 | 0 of 28 | 2.049 | 2.470 |
| L | E | unscaled | none | 12 | 0 of 28 | 2.082 | 2.764 |
| R | A | scaled | gain | 6 | 0 of 28 | 1.891 | 2.295 |
| R | A | scaled | offset | 6 | 0 of 28 | 2.001 | 2.524 |
| R | A | unscaled | gain | 6 | 0 of 28 | 2.035 | 2.699 |
| R | A | unscaled | offset | 6 | 0 of 28 | 2.697 | 3.332 |
| R | A | scaled | none | 6 | 0 of 28 | 2.969 | 3.453 |
| R | A | unscaled | none | 6 | 0 of 28 | 3.729 | 4.292 |
| R | B | unscaled | gain | 8 | 2 of 28 | 1.786 | 2.481 |
| R | B | scaled | gain | 8 | 0 of 28 | 1.672 | 2.054 |
| R | B | scaled | offset | 8 | 0 of 28 | 1.940 | 2.356 |
| R | B | scaled | none | 8 | 0 of 28 | 2.253 | 2.852 |
| R | B | unscaled | offset | 8 | 0 of 28 | 2.438 | 3.170 |
| R | B | unscaled | none | 8 | 0 of 28 | 2.474 | 3.438 |
| R | C | unscaled | gain | 10 | 1 of 28 | 1.731 | 2.412 |
| R | C | scaled | gain | 10 | 0 of 28 | 1.659 | 2.065 |
| R | C | scaled | offset | 10 | 0 of 28 | 1.955 | 2.377 |
| R | C | scaled | none | 10 | 0 of 28 | 2.225 | 2.522 |
| R | C | unscaled | offset | 10 | 0 of 28 | 2.400 | 2.781 |
| R | C | unscaled | none | 10 | 0 of 28 | 2.715 | 3.495 |
| R | D | unscaled | gain | 12 | 1 of 28 | 1.553 | 1.906 |
| R | E | unscaled | gain | 12 | 0 of 28 | 1.527 | 1.895 |
| R | E | scaled | gain | 12 | 0 of 28 | 1.529 | 1.787 |
| R | D | scaled | gain | 12 | 0 of 28 | 1.552 | 1.823 |
| R | E | scaled | offset | 12 | 0 of 28 | 1.766 | 2.117 |
| R | D | scaled | offset | 12 | 0 of 28 | 1.781 | 2.098 |
| R | D | scaled | none | 12 | 0 of 28 | 1.869 | 2.164 |
| R | D | unscaled | offset | 12 | 0 of 28 | 1.894 | 2.158 |
| R | E | scaled | none | 12 | 0 of 28 | 1.922 | 2.184 |
| R | E | unscaled | offset | 12 | 0 of 28 | 1.924 | 2.221 |
| R | D | unscaled | none | 12 | 0 of 28 | 1.969 | 2.768 |
| R | E | unscaled | none | 12 | 0 of 28 | 2.113 | 2.901 |
| SL | A | unscaled | gain | 6 | 0 of 28 | 1.794 | 2.572 |
| SL | A | scaled | gain | 6 | 0 of 28 | 1.800 | 2.688 |
| SL | A | scaled | offset | 6 | 0 of 28 | 1.984 | 2.510 |
| SL | A | unscaled | offset | 6 | 0 of 28 | 2.082 | 2.638 |
| SL | A | scaled | none | 6 | 0 of 28 | 2.777 | 3.344 |
| SL | A | unscaled | none | 6 | 0 of 28 | 2.968 | 4.089 |
| SL | B | unscaled | gain | 8 | 0 of 28 | 1.824 | 2.668 |
| SL | B | scaled | gain | 8 | 0 of 28 | 1.864 | 2.326 |
| SL | B | unscaled | offset | 8 | 0 of 28 | 2.012 | 3.193 |
| SL | B | unscaled | none | 8 | 0 of 28 | 2.055 | 3.545 |
| SL | B | scaled | offset | 8 | 0 of 28 | 2.094 | 2.600 |
| SL | B | scaled | none | 8 | 0 of 28 | 2.439 | 2.787 |
| SL | C | unscaled | gain | 10 | 0 of 28 | 1.817 | 2.310 |
| SL | C | scaled | gain | 10 | 0 of 28 | 1.966 | 2.385 |
| SL | C | scaled | offset | 10 | 0 of 28 | 2.055 | 2.632 |
| SL | C | unscaled | offset | 10 | 0 of 28 | 2.121 | 2.630 |
| SL | C | scaled | none | 10 | 0 of 28 | 2.246 | 2.750 |
| SL | C | unscaled | none | 10 | 0 of 28 | 2.473 | 2.948 |
| SL | E | unscaled | gain | 12 | 0 of 28 | 1.660 | 2.252 |
| SL | D | unscaled | gain | 12 | 0 of 28 | 1.689 | 2.273 |
| SL | E | scaled | gain | 12 | 0 of 28 | 1.790 | 2.356 |
| SL | D | scaled | gain | 12 | 0 of 28 | 1.832 | 2.239 |
| SL | E | scaled | offset | 12 | 0 of 28 | 1.913 | 2.418 |
| SL | E | unscaled | offset | 12 | 0 of 28 | 1.967 | 2.449 |
| SL | E | scaled | none | 12 | 0 of 28 | 1.972 | 2.465 |
| SL | D | unscaled | offset | 12 | 0 of 28 | 2.014 | 2.482 |
| SL | D | scaled | offset | 12 | 0 of 28 | 2.042 | 2.544 |
| SL | D | scaled | none | 12 | 0 of 28 | 2.082 | 2.573 |
| SL | D | unscaled | none | 12 | 0 of 28 | 2.157 | 2.651 |
| SL | E | unscaled | none | 12 | 0 of 28 | 2.167 | 2.694 |

- R: reference mode, no plan holds
- L: reference mode, no plan holds
- SL: reference mode, no plan holds
