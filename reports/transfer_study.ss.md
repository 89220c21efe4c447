# Transfer study at ss

Written by `python -m exgp study --transfer --kit asap7 --corner ss`. The prior is the same flavour at TT. Each candidate is fitted on its plan's points and scored at every point of the development set that its plan did not use, model and written table; the worst is a share of the bound (5% or 2 ps). The development set is split by cell (`[study.recall] split_seed`); the choice is made on the choosing half alone, and the held-out half is shown beside it. A plan holds when at least 80% of the arc states of the choosing half are within the bound; the choice is the plan of fewest points that holds, then the larger share and the smaller median. Whether the chosen transfer stands is the bias study's verdict on the held-out half (recall report).

| flavour | plan | slew axis | correction | points | within bound | median worst | largest worst | held-out: within bound | median worst |
|---|---|---|---|---|---|---|---|---|---|
| L | A | scaled | gain | 6 | 0 of 19 | 1.754 | 2.410 | 0 of 9 | 1.636 |
| L | A | unscaled | gain | 6 | 0 of 19 | 1.757 | 2.208 | 0 of 9 | 1.666 |
| L | A | scaled | offset | 6 | 0 of 19 | 1.894 | 2.087 | 0 of 9 | 2.050 |
| L | A | unscaled | offset | 6 | 0 of 19 | 2.034 | 2.243 | 0 of 9 | 2.126 |
| L | A | scaled | none | 6 | 0 of 19 | 3.164 | 3.388 | 0 of 9 | 3.293 |
| L | A | unscaled | none | 6 | 0 of 19 | 3.584 | 3.854 | 0 of 9 | 3.523 |
| L | B | unscaled | gain | 8 | 1 of 19 | 1.605 | 1.717 | 0 of 9 | 1.663 |
| L | B | scaled | gain | 8 | 0 of 19 | 1.700 | 1.862 | 0 of 9 | 1.815 |
| L | B | unscaled | offset | 8 | 0 of 19 | 2.019 | 4.523 | 0 of 9 | 2.091 |
| L | B | scaled | offset | 8 | 0 of 19 | 2.029 | 2.166 | 0 of 9 | 2.116 |
| L | B | unscaled | none | 8 | 0 of 19 | 2.234 | 3.295 | 0 of 9 | 2.540 |
| L | B | scaled | none | 8 | 0 of 19 | 2.457 | 2.886 | 0 of 9 | 2.411 |
| L | C | unscaled | gain | 10 | 0 of 19 | 1.639 | 1.726 | 0 of 9 | 1.669 |
| L | C | scaled | gain | 10 | 0 of 19 | 1.771 | 1.930 | 0 of 9 | 1.841 |
| L | C | scaled | offset | 10 | 0 of 19 | 1.988 | 2.142 | 0 of 9 | 2.082 |
| L | C | unscaled | offset | 10 | 0 of 19 | 1.996 | 2.151 | 0 of 9 | 2.060 |
| L | C | scaled | none | 10 | 0 of 19 | 2.148 | 2.426 | 0 of 9 | 2.298 |
| L | C | unscaled | none | 10 | 0 of 19 | 2.338 | 2.919 | 0 of 9 | 2.447 |
| L | E | unscaled | gain | 12 | 0 of 19 | 1.424 | 1.521 | 0 of 9 | 1.442 |
| L | D | unscaled | gain | 12 | 0 of 19 | 1.514 | 1.621 | 0 of 9 | 1.531 |
| L | E | scaled | gain | 12 | 0 of 19 | 1.586 | 1.760 | 0 of 9 | 1.607 |
| L | D | scaled | gain | 12 | 0 of 19 | 1.652 | 1.819 | 0 of 9 | 1.672 |
| L | E | scaled | offset | 12 | 0 of 19 | 1.832 | 1.995 | 0 of 9 | 1.922 |
| L | E | unscaled | offset | 12 | 0 of 19 | 1.848 | 2.001 | 0 of 9 | 1.957 |
| L | D | unscaled | offset | 12 | 0 of 19 | 1.864 | 2.019 | 0 of 9 | 1.935 |
| L | E | scaled | none | 12 | 0 of 19 | 1.914 | 2.470 | 0 of 9 | 2.071 |
| L | D | scaled | none | 12 | 0 of 19 | 1.927 | 2.365 | 0 of 9 | 2.227 |
| L | D | unscaled | none | 12 | 0 of 19 | 1.931 | 2.173 | 0 of 9 | 2.103 |
| L | D | scaled | offset | 12 | 0 of 19 | 1.937 | 2.086 | 0 of 9 | 2.018 |
| L | E | unscaled | none | 12 | 0 of 19 | 2.030 | 2.764 | 0 of 9 | 2.142 |
| R | A | scaled | gain | 6 | 0 of 9 | 1.952 | 2.295 | 0 of 19 | 1.844 |
| R | A | scaled | offset | 6 | 0 of 9 | 2.244 | 2.524 | 0 of 19 | 1.995 |
| R | A | unscaled | gain | 6 | 0 of 9 | 2.245 | 2.699 | 0 of 19 | 2.031 |
| R | A | unscaled | offset | 6 | 0 of 9 | 2.925 | 3.332 | 0 of 19 | 2.694 |
| R | A | scaled | none | 6 | 0 of 9 | 3.012 | 3.453 | 0 of 19 | 2.952 |
| R | A | unscaled | none | 6 | 0 of 9 | 3.725 | 3.987 | 0 of 19 | 3.760 |
| R | B | scaled | gain | 8 | 0 of 9 | 1.787 | 2.054 | 0 of 19 | 1.667 |
| R | B | unscaled | gain | 8 | 0 of 9 | 2.019 | 2.481 | 2 of 19 | 1.786 |
| R | B | scaled | offset | 8 | 0 of 9 | 2.083 | 2.356 | 0 of 19 | 1.919 |
| R | B | scaled | none | 8 | 0 of 9 | 2.233 | 2.852 | 0 of 19 | 2.263 |
| R | B | unscaled | offset | 8 | 0 of 9 | 2.513 | 2.748 | 0 of 19 | 2.334 |
| R | B | unscaled | none | 8 | 0 of 9 | 2.615 | 2.739 | 0 of 19 | 2.469 |
| R | C | scaled | gain | 10 | 0 of 9 | 1.806 | 2.065 | 0 of 19 | 1.659 |
| R | C | unscaled | gain | 10 | 0 of 9 | 1.919 | 2.412 | 1 of 19 | 1.709 |
| R | C | scaled | offset | 10 | 0 of 9 | 2.094 | 2.377 | 0 of 19 | 1.928 |
| R | C | scaled | none | 10 | 0 of 9 | 2.222 | 2.522 | 0 of 19 | 2.228 |
| R | C | unscaled | offset | 10 | 0 of 9 | 2.540 | 2.781 | 0 of 19 | 2.367 |
| R | C | unscaled | none | 10 | 0 of 9 | 2.765 | 2.925 | 0 of 19 | 2.632 |
| R | E | scaled | gain | 12 | 0 of 9 | 1.542 | 1.787 | 0 of 19 | 1.491 |
| R | D | scaled | gain | 12 | 0 of 9 | 1.586 | 1.823 | 0 of 19 | 1.519 |
| R | E | unscaled | gain | 12 | 0 of 9 | 1.598 | 1.895 | 0 of 19 | 1.514 |
| R | D | unscaled | gain | 12 | 0 of 9 | 1.609 | 1.906 | 1 of 19 | 1.534 |
| R | E | scaled | offset | 12 | 0 of 9 | 1.857 | 2.117 | 0 of 19 | 1.741 |
| R | D | scaled | offset | 12 | 0 of 9 | 1.857 | 2.098 | 0 of 19 | 1.766 |
| R | D | unscaled | offset | 12 | 0 of 9 | 2.019 | 2.158 | 0 of 19 | 1.847 |
| R | E | scaled | none | 12 | 0 of 9 | 2.022 | 2.184 | 0 of 19 | 1.826 |
| R | D | scaled | none | 12 | 0 of 9 | 2.025 | 2.164 | 0 of 19 | 1.797 |
| R | E | unscaled | offset | 12 | 0 of 9 | 2.075 | 2.221 | 0 of 19 | 1.873 |
| R | D | unscaled | none | 12 | 0 of 9 | 2.135 | 2.768 | 0 of 19 | 1.886 |
| R | E | unscaled | none | 12 | 0 of 9 | 2.332 | 2.901 | 0 of 19 | 2.077 |
| SL | A | unscaled | gain | 6 | 0 of 15 | 1.763 | 2.572 | 0 of 13 | 1.824 |
| SL | A | scaled | gain | 6 | 0 of 15 | 1.777 | 2.688 | 0 of 13 | 1.823 |
| SL | A | scaled | offset | 6 | 0 of 15 | 1.992 | 2.510 | 0 of 13 | 1.976 |
| SL | A | unscaled | offset | 6 | 0 of 15 | 2.138 | 2.638 | 0 of 13 | 2.080 |
| SL | A | scaled | none | 6 | 0 of 15 | 2.778 | 2.869 | 0 of 13 | 2.777 |
| SL | A | unscaled | none | 6 | 0 of 15 | 2.977 | 4.056 | 0 of 13 | 2.958 |
| SL | B | unscaled | gain | 8 | 0 of 15 | 1.824 | 2.305 | 0 of 13 | 1.823 |
| SL | B | scaled | gain | 8 | 0 of 15 | 1.883 | 2.326 | 0 of 13 | 1.862 |
| SL | B | unscaled | offset | 8 | 0 of 15 | 2.054 | 2.523 | 0 of 13 | 2.006 |
| SL | B | unscaled | none | 8 | 0 of 15 | 2.069 | 2.624 | 0 of 13 | 1.991 |
| SL | B | scaled | offset | 8 | 0 of 15 | 2.122 | 2.600 | 0 of 13 | 2.049 |
| SL | B | scaled | none | 8 | 0 of 15 | 2.471 | 2.787 | 0 of 13 | 2.256 |
| SL | C | unscaled | gain | 10 | 0 of 15 | 1.893 | 2.310 | 0 of 13 | 1.764 |
| SL | C | scaled | gain | 10 | 0 of 15 | 2.041 | 2.385 | 0 of 13 | 1.873 |
| SL | C | scaled | offset | 10 | 0 of 15 | 2.090 | 2.632 | 0 of 13 | 2.045 |
| SL | C | unscaled | offset | 10 | 0 of 15 | 2.161 | 2.630 | 0 of 13 | 2.043 |
| SL | C | scaled | none | 10 | 0 of 15 | 2.285 | 2.750 | 0 of 13 | 2.238 |
| SL | C | unscaled | none | 10 | 0 of 15 | 2.500 | 2.948 | 0 of 13 | 2.437 |
| SL | E | unscaled | gain | 12 | 0 of 15 | 1.688 | 2.252 | 0 of 13 | 1.625 |
| SL | D | unscaled | gain | 12 | 0 of 15 | 1.766 | 2.273 | 0 of 13 | 1.662 |
| SL | E | scaled | gain | 12 | 0 of 15 | 1.824 | 2.356 | 0 of 13 | 1.735 |
| SL | D | scaled | gain | 12 | 0 of 15 | 1.860 | 2.239 | 0 of 13 | 1.790 |
| SL | E | scaled | offset | 12 | 0 of 15 | 1.939 | 2.418 | 0 of 13 | 1.906 |
| SL | E | scaled | none | 12 | 0 of 15 | 1.976 | 2.465 | 0 of 13 | 1.968 |
| SL | E | unscaled | offset | 12 | 0 of 15 | 1.987 | 2.449 | 0 of 13 | 1.947 |
| SL | D | unscaled | offset | 12 | 0 of 15 | 2.047 | 2.482 | 0 of 13 | 2.010 |
| SL | D | scaled | offset | 12 | 0 of 15 | 2.072 | 2.544 | 0 of 13 | 2.042 |
| SL | D | scaled | none | 12 | 0 of 15 | 2.110 | 2.573 | 0 of 13 | 2.075 |
| SL | D | unscaled | none | 12 | 0 of 15 | 2.173 | 2.651 | 0 of 13 | 2.114 |
| SL | E | unscaled | none | 12 | 0 of 15 | 2.206 | 2.694 | 0 of 13 | 2.120 |

- R: reference mode, no plan holds on the choosing half
- L: reference mode, no plan holds on the choosing half
- SL: reference mode, no plan holds on the choosing half
