# Bias study at tt, choosing half

Written by `python -m exgp study --bias --kit asap7 --corner tt`. The arc states are those of the choosing half of the split by cell (`[study.recall] split_seed`); the held-out half is in the recall report of the same corner. Each arc state's model of the run's first round, fitted as the run fits it with no [[fallback]] entry, is compared with direct runs at every grid point and cell centre of its written grid that the plan did not use, and at random points off the grid drawn with the study's own seed. A method finds an arc state's miss when one of its points is over the bound. Capture is the largest share at the method's points over the arc state's worst share, averaged over the arc states. The acceptance points are drawn with the study's seed and are not a candidate.

| method | points run | arc states that miss | found | found per point run | mean capture |
|---|---|---|---|---|---|
| centres | 86 | 5 | 0 | 0.0000 | 0.622 |
| spread | 114 | 5 | 2 | 0.0175 | 0.645 |
| leave_one_out | 88 | 5 | 0 | 0.0000 | 0.370 |
| disagreement | 118 | 5 | 0 | 0.0000 | 0.531 |
| acceptance | 1237 | 5 | 0 | 0.0000 | 0.805 |
| spread_four | 241 | 5 | 3 | 0.0124 | 0.702 |
| gate with four spread points | 327 | 5 | 3 | 0.0092 | 0.839 |
| gate with leave_one_out | 288 | 5 | 2 | 0.0069 | 0.799 |
| gate with disagreement | 318 | 5 | 2 | 0.0063 | 0.823 |

Choice: disagreement.

Misses that the acceptance points find and the gate with disagreement does not: none.

- NAND3xp33_ASAP7_75t_L/B/negative/A1_C1/tt (transfer): rise_transition model 42.26 ps against ngspice 44.56 ps (-2.30 ps, 2.23 ps allowed) at 100 ps, 1.8 fF, 1.034 of the bound; centres 0.440, spread 0.548, leave_one_out 0.278, disagreement 0.895, acceptance 0.677, spread_four 0.904
- AOI22xp5_ASAP7_75t_L/A2/negative/A11_B11_B20/tt (transfer): cell_fall table 41.42 ps against ngspice 43.62 ps (-2.20 ps, 2.18 ps allowed) at 80 ps, 4.32 fF, 1.009 of the bound; centres 0.482, spread 0.980, leave_one_out 0.328, disagreement 0.511, acceptance 0.533, spread_four 1.009
- AOI22xp5_ASAP7_75t_L/B1/negative/A10_A20_B21/tt (transfer): rise_transition table 55.27 ps against ngspice 58.31 ps (-3.05 ps, 2.92 ps allowed) at 120 ps, 2.88 fF, 1.045 of the bound; centres 0.431, spread 0.852, leave_one_out 0.264, disagreement 0.435, acceptance 0.543, spread_four 0.852
- AOI22xp5_ASAP7_75t_L/B2/negative/A10_A20_B11/tt (transfer): cell_fall table 32.62 ps against ngspice 34.78 ps (-2.16 ps, 2.00 ps allowed) at 60 ps, 3.6 fF, 1.079 of the bound; centres 0.473, spread 1.079, leave_one_out 0.318, disagreement 0.531, acceptance 0.732, spread_four 1.079
- AOI22xp5_ASAP7_75t_L/B2/negative/A11_A20_B11/tt (transfer): cell_fall table 32.65 ps against ngspice 34.83 ps (-2.18 ps, 2.00 ps allowed) at 60 ps, 3.6 fF, 1.092 of the bound; centres 0.479, spread 1.092, leave_one_out 0.320, disagreement 0.561, acceptance 0.749, spread_four 1.092
