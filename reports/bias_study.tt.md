# Bias study at tt

Written by `python -m exgp study --bias --kit asap7 --corner tt`. Each arc state's model of the run's first round, fitted as the run fits it, is compared with direct runs at every grid point and cell centre of its written grid that the plan did not use, and at random points off the grid drawn with the study's own seed. A method finds an arc state's miss when one of its points is over the bound. Capture is the largest share at the method's points over the arc state's worst share, averaged over the arc states. The acceptance points are drawn with the study's seed and are not a candidate.

| method | points run | arc states that miss | found | found per point run | mean capture |
|---|---|---|---|---|---|
| centres | 168 | 8 | 0 | 0.0000 | 0.601 |
| spread | 208 | 8 | 2 | 0.0096 | 0.627 |
| leave_one_out | 198 | 8 | 0 | 0.0000 | 0.410 |
| disagreement | 222 | 8 | 1 | 0.0045 | 0.552 |
| acceptance | 2446 | 8 | 0 | 0.0000 | 0.810 |
| spread_four | 432 | 8 | 4 | 0.0093 | 0.686 |
| gate with four spread points | 600 | 8 | 4 | 0.0067 | 0.823 |
| gate with leave_one_out | 574 | 8 | 2 | 0.0035 | 0.782 |
| gate with disagreement | 598 | 8 | 3 | 0.0050 | 0.812 |

Choice: disagreement.

Misses that the acceptance points find and the gate with disagreement does not: none.

- INVx2_ASAP7_75t_L/A/negative/only/tt (transfer): cell_fall table 42.06 ps against ngspice 45.57 ps (-3.51 ps, 2.28 ps allowed) at 100 ps, 14.4 fF, 1.542 of the bound; centres 0.404, spread 0.475, leave_one_out 0.351, disagreement 0.406, acceptance 0.925, spread_four 0.475
- NAND3xp33_ASAP7_75t_L/B/negative/A1_C1/tt (transfer): rise_transition model 42.26 ps against ngspice 44.56 ps (-2.30 ps, 2.23 ps allowed) at 100 ps, 1.8 fF, 1.034 of the bound; centres 0.440, spread 0.548, leave_one_out 0.278, disagreement 0.895, acceptance 0.677, spread_four 0.904
- NOR2x1_ASAP7_75t_L/B/negative/A0/tt (transfer): cell_rise table 46.62 ps against ngspice 49.31 ps (-2.70 ps, 2.47 ps allowed) at 100 ps, 7.2 fF, 1.094 of the bound; centres 0.426, spread 0.614, leave_one_out 0.253, disagreement 0.519, acceptance 0.652, spread_four 0.872
- AOI22xp5_ASAP7_75t_L/A2/negative/A11_B11_B20/tt (transfer): cell_fall table 41.42 ps against ngspice 43.62 ps (-2.20 ps, 2.18 ps allowed) at 80 ps, 4.32 fF, 1.009 of the bound; centres 0.482, spread 0.980, leave_one_out 0.328, disagreement 0.511, acceptance 0.533, spread_four 1.009
- AOI22xp5_ASAP7_75t_L/B1/negative/A10_A20_B21/tt (transfer): rise_transition table 55.27 ps against ngspice 58.31 ps (-3.05 ps, 2.92 ps allowed) at 120 ps, 2.88 fF, 1.045 of the bound; centres 0.431, spread 0.852, leave_one_out 0.264, disagreement 0.435, acceptance 0.543, spread_four 0.852
- AOI22xp5_ASAP7_75t_L/B2/negative/A10_A20_B11/tt (transfer): cell_fall table 32.62 ps against ngspice 34.78 ps (-2.16 ps, 2.00 ps allowed) at 60 ps, 3.6 fF, 1.079 of the bound; centres 0.473, spread 1.079, leave_one_out 0.318, disagreement 0.531, acceptance 0.732, spread_four 1.079
- AOI22xp5_ASAP7_75t_L/B2/negative/A11_A20_B11/tt (transfer): cell_fall table 32.65 ps against ngspice 34.83 ps (-2.18 ps, 2.00 ps allowed) at 60 ps, 3.6 fF, 1.092 of the bound; centres 0.479, spread 1.092, leave_one_out 0.320, disagreement 0.561, acceptance 0.749, spread_four 1.092
- MAJIxp5_ASAP7_75t_L/B/negative/A1_C0/tt (transfer): rise_transition model 48.22 ps against ngspice 51.07 ps (-2.85 ps, 2.55 ps allowed) at 100 ps, 1.8 fF, 1.117 of the bound; centres 0.464, spread 0.712, leave_one_out 0.331, disagreement 1.117, acceptance 0.920, spread_four 1.028
