# Transfer study at tt

Written by `python -m exgp study --transfer --kit asap7 --corner tt`. The prior is R at TT. Each candidate is fitted on its plan's points and scored at every point of the development set that its plan did not use, model and written table; the worst is a share of the bound (5% or 2 ps). A plan holds when at least 80% of the arc states are within the bound; the choice is the plan of fewest points that holds, then the larger share and the smaller median.

| flavour | plan | slew axis | correction | points | within bound | median worst | largest worst |
|---|---|---|---|---|---|---|---|
| L | A | unscaled | gain | 6 | 2 of 28 | 1.540 | 13.836 |
| L | A | scaled | gain | 6 | 2 of 28 | 1.592 | 3.063 |
| L | A | unscaled | offset | 6 | 0 of 28 | 1.795 | 2.622 |
| L | A | scaled | offset | 6 | 0 of 28 | 1.796 | 2.633 |
| L | A | unscaled | none | 6 | 0 of 28 | 2.646 | 3.758 |
| L | A | scaled | none | 6 | 0 of 28 | 2.752 | 4.139 |
| L | B | unscaled | gain | 8 | 26 of 28 | 0.800 | 1.354 |
| L | B | scaled | gain | 8 | 24 of 28 | 0.856 | 1.172 |
| L | B | unscaled | offset | 8 | 2 of 28 | 1.224 | 1.516 |
| L | B | scaled | offset | 8 | 2 of 28 | 1.303 | 1.581 |
| L | B | scaled | none | 8 | 0 of 28 | 2.162 | 2.677 |
| L | B | unscaled | none | 8 | 0 of 28 | 2.208 | 2.904 |
| L | C | unscaled | gain | 10 | 9 of 28 | 1.153 | 1.384 |
| L | C | scaled | gain | 10 | 8 of 28 | 1.090 | 1.289 |
| L | C | unscaled | offset | 10 | 2 of 28 | 1.214 | 1.503 |
| L | C | scaled | offset | 10 | 2 of 28 | 1.273 | 1.533 |
| L | C | scaled | none | 10 | 1 of 28 | 1.650 | 2.569 |
| L | C | unscaled | none | 10 | 0 of 28 | 1.666 | 2.660 |
| L | E | scaled | gain | 12 | 14 of 28 | 1.002 | 1.517 |
| L | D | unscaled | gain | 12 | 14 of 28 | 1.008 | 1.251 |
| L | E | unscaled | offset | 12 | 14 of 28 | 1.016 | 1.451 |
| L | D | scaled | gain | 12 | 13 of 28 | 1.020 | 1.228 |
| L | D | unscaled | offset | 12 | 13 of 28 | 1.024 | 1.272 |
| L | E | unscaled | gain | 12 | 10 of 28 | 1.046 | 1.545 |
| L | E | scaled | offset | 12 | 10 of 28 | 1.105 | 1.545 |
| L | D | scaled | offset | 12 | 9 of 28 | 1.156 | 1.451 |
| L | D | scaled | none | 12 | 2 of 28 | 1.974 | 2.829 |
| L | D | unscaled | none | 12 | 1 of 28 | 1.928 | 2.968 |
| L | E | unscaled | none | 12 | 0 of 28 | 1.851 | 2.940 |
| L | E | scaled | none | 12 | 0 of 28 | 2.011 | 2.910 |
| SL | A | unscaled | gain | 6 | 1 of 28 | 1.865 | 3.475 |
| SL | A | scaled | gain | 6 | 1 of 28 | 2.175 | 3.961 |
| SL | A | unscaled | offset | 6 | 0 of 28 | 2.852 | 4.778 |
| SL | A | scaled | offset | 6 | 0 of 28 | 3.398 | 4.776 |
| SL | A | unscaled | none | 6 | 0 of 28 | 3.647 | 5.843 |
| SL | A | scaled | none | 6 | 0 of 28 | 3.916 | 5.812 |
| SL | B | unscaled | gain | 8 | 15 of 28 | 0.982 | 1.611 |
| SL | B | scaled | gain | 8 | 12 of 28 | 1.043 | 1.563 |
| SL | B | unscaled | offset | 8 | 2 of 28 | 2.197 | 2.529 |
| SL | B | scaled | offset | 8 | 1 of 28 | 2.897 | 3.301 |
| SL | B | unscaled | none | 8 | 0 of 28 | 3.304 | 5.116 |
| SL | B | scaled | none | 8 | 0 of 28 | 3.380 | 4.390 |
| SL | C | scaled | gain | 10 | 11 of 28 | 1.029 | 1.382 |
| SL | C | unscaled | gain | 10 | 10 of 28 | 1.141 | 1.663 |
| SL | C | unscaled | offset | 10 | 2 of 28 | 2.178 | 2.507 |
| SL | C | scaled | offset | 10 | 2 of 28 | 2.836 | 3.234 |
| SL | C | unscaled | none | 10 | 0 of 28 | 2.187 | 3.141 |
| SL | C | scaled | none | 10 | 0 of 28 | 2.300 | 3.684 |
| SL | D | scaled | gain | 12 | 15 of 28 | 0.947 | 1.248 |
| SL | D | unscaled | gain | 12 | 14 of 28 | 1.008 | 1.536 |
| SL | E | unscaled | gain | 12 | 14 of 28 | 1.017 | 1.579 |
| SL | E | scaled | gain | 12 | 12 of 28 | 1.092 | 1.747 |
| SL | E | unscaled | offset | 12 | 3 of 28 | 1.138 | 1.419 |
| SL | D | unscaled | offset | 12 | 3 of 28 | 1.164 | 1.431 |
| SL | D | scaled | offset | 12 | 2 of 28 | 1.945 | 2.395 |
| SL | D | unscaled | none | 12 | 1 of 28 | 2.534 | 3.733 |
| SL | E | scaled | offset | 12 | 0 of 28 | 1.812 | 2.337 |
| SL | E | unscaled | none | 12 | 0 of 28 | 2.499 | 3.735 |
| SL | E | scaled | none | 12 | 0 of 28 | 2.680 | 3.755 |
| SL | D | scaled | none | 12 | 0 of 28 | 2.786 | 3.613 |

- L: plan B, unscaled slew axis, gain correction
- SL: reference mode, no plan holds
