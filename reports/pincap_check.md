# Pin capacitance check

`python -m exgp check-pincap --kit asap7 --corner CORNER` checks the written input capacitance the way a driver sees it, on every input of every written cell of `[run] cells` in every flavour. For each pin, the INVx2 of the same flavour drives n copies of the cell on their real pin, with the other inputs held at the pin's first side state and every copy's output loaded as in the pin-capacitance run. The driver input is a straight ramp at S0 (20 ps in R, L and SL at all three corners). The driver's 50% delay and its transition are compared with the written INVx2 tables looked up bilinearly at S0 and n times the written rise or fall capacitance, picked by the driver's output edge, which is the pin's input edge. n is the smallest count of at least 4 that brings n times the smaller of the two capacitances up to the first load of the INVx2 grid (0.36 fF), so 4 in every case.

Delay and transition are both held to the arc bound of the specification, max(5% of ngspice, 2 ps). A pin that misses on either edge stands in `signoff/pending` as `exgp:arc:CELL/PIN/capacitance/CORNER`, with a reason that begins `exgp check-pincap:` followed by every edge and quantity out of bound, its error in ps and percent and the allowed ps, exactly as the check prints it. The check exits 1 when a miss is not listed with those errors, when a listed pin passes or was not checked at that corner, and on a missing or garbled library, run record, report or pending list. It writes `build/reports/pincap_check.CORNER.csv` with ngspice's values and the table's at n C, n C times 1.35 and n C divided by 1.35.

## Results

The figures come from the `make release-check` of the release build of commit 5b21cdd on 2026-12-22 (`reports/release.md`), which ran `python -m exgp check-pincap --kit asap7` at TT, FF and SS on the libraries of the whole configuration. The written capacitance is the charge over an input edge of the first index slew at or above the flavour's FO4 transition (`doc/method.rst`, Pin capacitance), and the INVx2 grid starts at 0.36 fF, so every pin takes 4 copies. Differences are table minus ngspice. MAJIxp5_ASAP7_75t_R is not written at SS, so that corner has 42 pins.

| Corner | Pins | Delay error | Delay edges out | Transition error | Transition edges out | Pins listed |
|---|---|---|---|---|---|---|
| TT | 45 | +0.01 to +1.98 ps (up to +18.5%) | 0 of 90 | -32.6 to +3.9% (down to -7.61 ps) | 25 of 90 | 15 |
| FF | 45 | -0.17 to +1.74 ps (up to +22.6%) | 0 of 90 | -29.0 to +4.4% (down to -5.25 ps) | 26 of 90 | 15 |
| SS | 42 | +0.06 to +3.71 ps (up to +19.3%) | 13 of 84 | -28.8 to +9.0% (down to -11.12 ps) | 28 of 84 | 20 |

The largest transition error is on NOR2x1_ASAP7_75t_R pin B at every corner (rise at TT and SS, fall at FF), and the largest delay error on INVx2_ASAP7_75t_R pin A rise at TT and SS. The written value holds Miller charge that a driver of four lightly loaded copies sees only after its own delay threshold, so the delay comes out long, and the transition still comes out short where the receivers switch late in the edge. One capacitance per edge cannot fit delay and transition together, and all 50 pin rows stand in `signoff/pending`.

## What a wrong capacitance moves

A capacitance off by 1.35 either way is caught on an edge when the table at n C times 1.35 and at n C divided by 1.35 both lie outside the bound against the same ngspice value.

| Corner | Delay shift at C x 1.35 | Delay shift at C / 1.35 | Caught by delay | Caught by transition | Caught by transition, of edges that pass | Caught by either |
|---|---|---|---|---|---|---|
| TT | +1.13 to +3.19 ps | -2.42 to -0.90 ps | 0 of 90 | 24 of 90 | 19 of 65 | 24 of 90 |
| FF | +1.10 to +2.41 ps | -1.92 to -0.81 ps | 0 of 90 | 16 of 90 | 14 of 64 | 16 of 90 |
| SS | +1.26 to +5.03 ps | -3.72 to -1.03 ps | 0 of 84 | 37 of 84 | 25 of 56 | 37 of 84 |

The INVx2 delay into 4 pins is 5 to 20 ps, so the bound is its 2 ps floor, and a factor of 1.35 moves the delay past it in one direction only. A factor is caught by the listing, because every listed error changes; the run on libraries with every capacitance scaled by 1.35 was made for the earlier definition on 2026-12-20 and not repeated for this one.

## Cost

In the release build of commit 5b21cdd on 8 cores the check took 15 s at each ASAP7 corner, with 21.39, 19.52 and 19.38 ngspice CPU s for the 45, 45 and 42 decks. `doc/cost.rst` gives the two-core times of the CI sample.
