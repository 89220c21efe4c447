# Bias study at tt

Written by `python -m exgp study --bias --kit asap7 --corner tt`. Each arc state's model of the run's first round, fitted as the run fits it, is compared with direct runs at every grid point and cell centre of its written grid that the plan did not use, and at random points off the grid drawn with the study's own seed. A method finds an arc state's miss when one of its points is over the bound. Capture is the largest share at the method's points over the arc state's worst share, averaged over the arc states. The acceptance points are drawn with the study's seed and are not a candidate.

| method | points run | arc states that miss | found | found per point run | mean capture |
|---|---|---|---|---|---|
| centres | 168 | 8 | 0 | 0.0000 | 0.601 |
| spread | 168 | 8 | 0 | 0.0000 | 0.572 |
| leave_one_out | 168 | 8 | 0 | 0.0000 | 0.405 |
| disagreement | 168 | 8 | 1 | 0.0060 | 0.534 |
| acceptance | 2446 | 8 | 0 | 0.0000 | 0.810 |

Choice: disagreement.

Misses that the acceptance points find and the gate with disagreement does not: none.

- INVx2_ASAP7_75t_L/A/negative/only/tt: worst 1.542 at 100 ps, 14.4 fF; centres 0.404, spread 0.475, leave_one_out 0.351, disagreement 0.406, acceptance 0.925
- NAND3xp33_ASAP7_75t_L/B/negative/A1_C1/tt: worst 1.034 at 100 ps, 1.8 fF; centres 0.440, spread 0.548, leave_one_out 0.278, disagreement 0.895, acceptance 0.677
- NOR2x1_ASAP7_75t_L/B/negative/A0/tt: worst 1.094 at 100 ps, 7.2 fF; centres 0.426, spread 0.614, leave_one_out 0.253, disagreement 0.519, acceptance 0.652
- AOI22xp5_ASAP7_75t_L/A2/negative/A11_B11_B20/tt: worst 1.009 at 80 ps, 4.32 fF; centres 0.482, spread 0.065, leave_one_out 0.328, disagreement 0.511, acceptance 0.533
- AOI22xp5_ASAP7_75t_L/B1/negative/A10_A20_B21/tt: worst 1.045 at 120 ps, 2.88 fF; centres 0.431, spread 0.852, leave_one_out 0.264, disagreement 0.435, acceptance 0.543
- AOI22xp5_ASAP7_75t_L/B2/negative/A10_A20_B11/tt: worst 1.079 at 60 ps, 3.6 fF; centres 0.473, spread 0.815, leave_one_out 0.318, disagreement 0.531, acceptance 0.732
- AOI22xp5_ASAP7_75t_L/B2/negative/A11_A20_B11/tt: worst 1.092 at 60 ps, 3.6 fF; centres 0.479, spread 0.826, leave_one_out 0.320, disagreement 0.561, acceptance 0.749
- MAJIxp5_ASAP7_75t_L/B/negative/A1_C0/tt: worst 1.117 at 100 ps, 1.8 fF; centres 0.464, spread 0.604, leave_one_out 0.331, disagreement 1.117, acceptance 0.920
