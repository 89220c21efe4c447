# Bias study at ss

Written by `python -m exgp study --bias --kit asap7 --corner ss`. Each arc state's model of the run's first round, fitted as the run fits it, is compared with direct runs at every grid point and cell centre of its written grid that the plan did not use, and at random points off the grid drawn with the study's own seed. A method finds an arc state's miss when one of its points is over the bound. Capture is the largest share at the method's points over the arc state's worst share, averaged over the arc states. The acceptance points are drawn with the study's seed and are not a candidate.

| method | points run | arc states that miss | found | found per point run | mean capture |
|---|---|---|---|---|---|
| centres | 168 | 1 | 0 | 0.0000 | 0.589 |
| spread | 214 | 1 | 0 | 0.0000 | 0.614 |
| leave_one_out | 233 | 1 | 0 | 0.0000 | 0.443 |
| disagreement | 244 | 1 | 1 | 0.0041 | 0.716 |
| acceptance | 2471 | 1 | 0 | 0.0000 | 0.832 |
| spread_four | 404 | 1 | 0 | 0.0000 | 0.669 |
| gate with four spread points | 572 | 1 | 0 | 0.0000 | 0.773 |
| gate with leave_one_out | 615 | 1 | 0 | 0.0000 | 0.757 |
| gate with disagreement | 626 | 1 | 1 | 0.0016 | 0.820 |

Choice: disagreement.

Misses that the acceptance points find and the gate with disagreement does not: none.

- MAJIxp5_ASAP7_75t_R/B/negative/A0_C1/ss (reference): rise_transition model 37.44 ps against ngspice 40.00 ps (-2.56 ps, 2.00 ps allowed) at 100 ps, 0.405 fF, 1.280 of the bound; centres 0.297, spread 0.476, leave_one_out 0.299, disagreement 1.148, acceptance 0.711, spread_four 0.476
