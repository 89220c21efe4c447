# Transfer study at ff

Written by `python -m exgp study --transfer --kit asap7 --corner ff`. The prior is the same flavour at TT. Each candidate is fitted on its plan's points and scored at every point of the development set that its plan did not use, model and written table; the worst is a share of the bound (5% or 2 ps). A plan holds when at least 80% of the arc states are within the bound; the choice is the plan of fewest points that holds, then the larger share and the smaller median.

| flavour | plan | slew axis | correction | points | within bound | median worst | largest worst |
|---|---|---|---|---|---|---|---|
| L | A | unscaled | offset | 6 | 9 of 28 | 1.370 | 1.841 |
| L | A | unscaled | gain | 6 | 3 of 28 | 2.152 | 2.805 |
| L | A | scaled | gain | 6 | 1 of 28 | 2.148 | 2.920 |
| L | A | scaled | offset | 6 | 0 of 28 | 1.838 | 2.558 |
| L | A | unscaled | none | 6 | 0 of 28 | 2.723 | 3.297 |
| L | A | scaled | none | 6 | 0 of 28 | 2.861 | 4.028 |
| L | B | unscaled | offset | 8 | 11 of 28 | 1.147 | 1.357 |
| L | B | unscaled | gain | 8 | 10 of 28 | 1.217 | 1.644 |
| L | B | scaled | gain | 8 | 4 of 28 | 1.235 | 2.095 |
| L | B | unscaled | none | 8 | 3 of 28 | 1.230 | 1.663 |
| L | B | scaled | none | 8 | 2 of 28 | 2.407 | 3.063 |
| L | B | scaled | offset | 8 | 1 of 28 | 2.394 | 3.028 |
| L | C | unscaled | offset | 10 | 9 of 28 | 1.580 | 1.970 |
| L | C | scaled | gain | 10 | 6 of 28 | 1.559 | 2.039 |
| L | C | unscaled | gain | 10 | 4 of 28 | 1.668 | 2.288 |
| L | C | unscaled | none | 10 | 4 of 28 | 1.764 | 2.368 |
| L | C | scaled | offset | 10 | 2 of 28 | 1.638 | 2.016 |
| L | C | scaled | none | 10 | 2 of 28 | 2.528 | 2.947 |
| L | E | unscaled | offset | 12 | 9 of 28 | 1.265 | 1.512 |
| L | D | unscaled | offset | 12 | 9 of 28 | 1.321 | 1.602 |
| L | E | unscaled | gain | 12 | 9 of 28 | 1.406 | 1.623 |
| L | D | unscaled | gain | 12 | 9 of 28 | 1.451 | 1.678 |
| L | E | scaled | gain | 12 | 7 of 28 | 1.377 | 1.810 |
| L | D | scaled | gain | 12 | 4 of 28 | 1.649 | 2.214 |
| L | D | unscaled | none | 12 | 3 of 28 | 2.037 | 2.532 |
| L | E | scaled | offset | 12 | 2 of 28 | 1.515 | 1.911 |
| L | D | scaled | offset | 12 | 2 of 28 | 1.942 | 2.412 |
| L | E | unscaled | none | 12 | 2 of 28 | 2.003 | 2.595 |
| L | D | scaled | none | 12 | 2 of 28 | 2.658 | 3.138 |
| L | E | scaled | none | 12 | 1 of 28 | 1.949 | 3.243 |
| R | A | unscaled | offset | 6 | 3 of 28 | 1.445 | 1.764 |
| R | A | unscaled | gain | 6 | 1 of 28 | 1.700 | 2.415 |
| R | A | scaled | gain | 6 | 1 of 28 | 2.103 | 2.852 |
| R | A | scaled | offset | 6 | 0 of 28 | 1.939 | 2.323 |
| R | A | unscaled | none | 6 | 0 of 28 | 3.245 | 4.523 |
| R | A | scaled | none | 6 | 0 of 28 | 3.618 | 5.122 |
| R | B | unscaled | offset | 8 | 6 of 28 | 1.157 | 1.535 |
| R | B | scaled | gain | 8 | 6 of 28 | 1.968 | 2.446 |
| R | B | unscaled | gain | 8 | 5 of 28 | 1.262 | 1.689 |
| R | B | unscaled | none | 8 | 2 of 28 | 2.125 | 2.553 |
| R | B | scaled | none | 8 | 0 of 28 | 1.799 | 2.450 |
| R | B | scaled | offset | 8 | 0 of 28 | 1.945 | 2.460 |
| R | C | unscaled | offset | 10 | 7 of 28 | 1.255 | 1.753 |
| R | C | scaled | offset | 10 | 5 of 28 | 1.372 | 1.769 |
| R | C | unscaled | none | 10 | 2 of 28 | 1.568 | 1.989 |
| R | C | scaled | gain | 10 | 2 of 28 | 1.643 | 2.001 |
| R | C | scaled | none | 10 | 2 of 28 | 1.678 | 2.812 |
| R | C | unscaled | gain | 10 | 2 of 28 | 1.713 | 1.974 |
| R | D | unscaled | offset | 12 | 7 of 28 | 1.200 | 1.455 |
| R | E | unscaled | offset | 12 | 7 of 28 | 1.218 | 1.478 |
| R | E | scaled | gain | 12 | 5 of 28 | 1.153 | 1.617 |
| R | E | scaled | offset | 12 | 3 of 28 | 1.316 | 1.615 |
| R | E | unscaled | gain | 12 | 3 of 28 | 1.402 | 1.626 |
| R | D | unscaled | gain | 12 | 2 of 28 | 1.440 | 1.642 |
| R | D | scaled | offset | 12 | 2 of 28 | 1.698 | 2.071 |
| R | D | scaled | gain | 12 | 2 of 28 | 1.722 | 2.093 |
| R | E | unscaled | none | 12 | 2 of 28 | 1.789 | 2.499 |
| R | D | unscaled | none | 12 | 2 of 28 | 1.847 | 2.471 |
| R | D | scaled | none | 12 | 1 of 28 | 2.361 | 3.121 |
| R | E | scaled | none | 12 | 0 of 28 | 2.058 | 2.718 |
| SL | A | unscaled | offset | 6 | 27 of 28 | 0.718 | 1.047 |
| SL | A | unscaled | none | 6 | 2 of 28 | 1.707 | 2.032 |
| SL | A | unscaled | gain | 6 | 2 of 28 | 1.826 | 8.033 |
| SL | A | scaled | offset | 6 | 1 of 28 | 2.087 | 2.377 |
| SL | A | scaled | none | 6 | 1 of 28 | 2.262 | 2.975 |
| SL | A | scaled | gain | 6 | 0 of 28 | 2.219 | 7.695 |
| SL | B | unscaled | offset | 8 | 28 of 28 | 0.555 | 0.747 |
| SL | B | unscaled | gain | 8 | 26 of 28 | 0.698 | 1.272 |
| SL | B | scaled | gain | 8 | 2 of 28 | 1.495 | 1.748 |
| SL | B | unscaled | none | 8 | 2 of 28 | 1.917 | 2.353 |
| SL | B | scaled | offset | 8 | 1 of 28 | 3.465 | 3.859 |
| SL | B | scaled | none | 8 | 1 of 28 | 4.797 | 6.047 |
| SL | C | unscaled | gain | 10 | 28 of 28 | 0.510 | 0.705 |
| SL | C | unscaled | offset | 10 | 28 of 28 | 0.538 | 0.776 |
| SL | C | unscaled | none | 10 | 3 of 28 | 1.227 | 1.487 |
| SL | C | scaled | gain | 10 | 2 of 28 | 1.636 | 2.155 |
| SL | C | scaled | offset | 10 | 2 of 28 | 2.381 | 2.556 |
| SL | C | scaled | none | 10 | 2 of 28 | 3.127 | 3.405 |
| SL | E | unscaled | gain | 12 | 28 of 28 | 0.437 | 0.579 |
| SL | E | unscaled | offset | 12 | 28 of 28 | 0.442 | 0.615 |
| SL | D | unscaled | offset | 12 | 28 of 28 | 0.465 | 0.556 |
| SL | D | unscaled | gain | 12 | 28 of 28 | 0.470 | 0.624 |
| SL | E | scaled | gain | 12 | 23 of 28 | 0.827 | 1.089 |
| SL | E | unscaled | none | 12 | 20 of 28 | 0.836 | 1.618 |
| SL | D | scaled | gain | 12 | 8 of 28 | 1.184 | 1.722 |
| SL | D | unscaled | none | 12 | 7 of 28 | 1.067 | 1.544 |
| SL | D | scaled | offset | 12 | 2 of 28 | 2.352 | 2.577 |
| SL | E | scaled | offset | 12 | 2 of 28 | 2.619 | 3.167 |
| SL | D | scaled | none | 12 | 2 of 28 | 2.885 | 3.129 |
| SL | E | scaled | none | 12 | 1 of 28 | 3.112 | 3.647 |

- R: reference mode, no plan holds
- L: reference mode, no plan holds
- SL: plan A, unscaled slew axis, offset correction
