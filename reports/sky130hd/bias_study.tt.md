# Bias study at tt, choosing half

Written by `python -m exgp study --bias --kit sky130hd --corner tt`. The arc states are those of the choosing half of the split by cell (`[study.recall] split_seed`); the held-out half is in the recall report of the same corner. Each arc state's model of the run's first round, fitted as the run fits it with no [[fallback]] entry, is compared with direct runs at every grid point and cell centre of its written grid that the plan did not use, and at random points off the grid drawn with the study's own seed. A method finds an arc state's miss when one of its points is over the bound. Capture is the largest share at the method's points over the arc state's worst share, averaged over the arc states. The acceptance points are drawn with the study's seed and are not a candidate.

| method | points run | arc states that miss | found | found per point run | mean capture |
|---|---|---|---|---|---|
| centres | 30 | 0 | 0 | 0.0000 | 0.531 |
| spread | 42 | 0 | 0 | 0.0000 | 0.781 |
| leave_one_out | 51 | 0 | 0 | 0.0000 | 0.774 |
| disagreement | 45 | 0 | 0 | 0.0000 | 0.783 |
| acceptance | 513 | 0 | 0 | 0.0000 | 0.688 |
| spread_four | 84 | 0 | 0 | 0.0000 | 0.826 |
| gate with four spread points | 114 | 0 | 0 | 0.0000 | 0.826 |
| gate with leave_one_out | 123 | 0 | 0 | 0.0000 | 0.862 |
| gate with disagreement | 117 | 0 | 0 | 0.0000 | 0.829 |

Choice: disagreement.

Misses that the acceptance points find and the gate with disagreement does not: none.

