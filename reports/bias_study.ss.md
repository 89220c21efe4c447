# Bias study at ss, choosing half

Written by `python -m exgp study --bias --kit asap7 --corner ss`. The arc states are those of the choosing half of the split by cell (`[study.recall] split_seed`); the held-out half is in the recall report of the same corner. Each arc state's model of the run's first round, fitted as the run fits it with no [[fallback]] entry, is compared with direct runs at every grid point and cell centre of its written grid that the plan did not use, and at random points off the grid drawn with the study's own seed. A method finds an arc state's miss when one of its points is over the bound. Capture is the largest share at the method's points over the arc state's worst share, averaged over the arc states. The acceptance points are drawn with the study's seed and are not a candidate.

| method | points run | arc states that miss | found | found per point run | mean capture |
|---|---|---|---|---|---|
| centres | 86 | 1 | 0 | 0.0000 | 0.557 |
| spread | 101 | 1 | 0 | 0.0000 | 0.651 |
| leave_one_out | 108 | 1 | 0 | 0.0000 | 0.393 |
| disagreement | 124 | 1 | 1 | 0.0081 | 0.724 |
| acceptance | 1279 | 1 | 0 | 0.0000 | 0.821 |
| spread_four | 197 | 1 | 0 | 0.0000 | 0.718 |
| gate with four spread points | 283 | 1 | 0 | 0.0000 | 0.776 |
| gate with leave_one_out | 295 | 1 | 0 | 0.0000 | 0.754 |
| gate with disagreement | 311 | 1 | 1 | 0.0032 | 0.806 |

Choice: disagreement.

Misses that the acceptance points find and the gate with disagreement does not: none.

- MAJIxp5_ASAP7_75t_R/B/negative/A0_C1/ss (reference): rise_transition model 37.44 ps against ngspice 40.00 ps (-2.56 ps, 2.00 ps allowed) at 100 ps, 0.405 fF, 1.280 of the bound; centres 0.297, spread 0.476, leave_one_out 0.299, disagreement 1.148, acceptance 0.711, spread_four 0.476
