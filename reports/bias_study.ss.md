# Bias study at ss

Written by `python -m exgp study --bias --kit asap7 --corner ss`. Each arc state's model of the run's first round, fitted as the run fits it, is compared with direct runs at every grid point and cell centre of its written grid that the plan did not use, and at random points off the grid drawn with the study's own seed. A method finds an arc state's miss when one of its points is over the bound. Capture is the largest share at the method's points over the arc state's worst share, averaged over the arc states. The acceptance points are drawn with the study's seed and are not a candidate.

| method | points run | arc states that miss | found | found per point run | mean capture |
|---|---|---|---|---|---|
| centres | 168 | 1 | 0 | 0.0000 | 0.589 |
| spread | 168 | 1 | 0 | 0.0000 | 0.602 |
| leave_one_out | 168 | 1 | 0 | 0.0000 | 0.406 |
| disagreement | 168 | 1 | 1 | 0.0060 | 0.668 |
| acceptance | 2471 | 1 | 0 | 0.0000 | 0.832 |

Choice: disagreement.

Misses that the acceptance points find and the gate with disagreement does not: none.

- MAJIxp5_ASAP7_75t_R/B/negative/A0_C1/ss: worst 1.280 at 100 ps, 0.405 fF; centres 0.297, spread 0.476, leave_one_out 0.299, disagreement 1.148, acceptance 0.711
