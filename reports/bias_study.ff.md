# Bias study at ff, choosing half

Written by `python -m exgp study --bias --kit asap7 --corner ff`. The arc states are those of the choosing half of the split by cell (`[study.recall] split_seed`); the held-out half is in the recall report of the same corner. Each arc state's model of the run's first round, fitted as the run fits it with no [[fallback]] entry, is compared with direct runs at every grid point and cell centre of its written grid that the plan did not use, and at random points off the grid drawn with the study's own seed. A method finds an arc state's miss when one of its points is over the bound. Capture is the largest share at the method's points over the arc state's worst share, averaged over the arc states. The acceptance points are drawn with the study's seed and are not a candidate.

| method | points run | arc states that miss | found | found per point run | mean capture |
|---|---|---|---|---|---|
| centres | 86 | 1 | 0 | 0.0000 | 0.690 |
| spread | 107 | 1 | 0 | 0.0000 | 0.477 |
| leave_one_out | 108 | 1 | 1 | 0.0093 | 0.593 |
| disagreement | 113 | 1 | 0 | 0.0000 | 0.611 |
| acceptance | 1201 | 1 | 0 | 0.0000 | 0.895 |
| spread_four | 197 | 1 | 0 | 0.0000 | 0.501 |
| gate with four spread points | 283 | 1 | 0 | 0.0000 | 0.746 |
| gate with leave_one_out | 301 | 1 | 1 | 0.0033 | 0.845 |
| gate with disagreement | 306 | 1 | 0 | 0.0000 | 0.849 |

Choice: leave_one_out.

Misses that the acceptance points find and the gate with leave_one_out does not: none.

- AOI22xp5_ASAP7_75t_SL/B1/negative/A10_A20_B21/ff (transfer): fall_transition table 98.98 ps against ngspice 94.06 ps (+4.93 ps, 4.70 ps allowed) at 320 ps, 2.88 fF, 1.047 of the bound; centres 0.372, spread 0.398, leave_one_out 1.047, disagreement 0.710, acceptance 0.991, spread_four 0.398
