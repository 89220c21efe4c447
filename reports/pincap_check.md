# Pin capacitance check

`python -m exgp check-pincap --kit asap7 --corner CORNER` checks the written input capacitance the way a driver sees it, on every input of every written cell of `[run] cells` in every flavour. For each pin, the INVx2 of the same flavour drives n copies of the cell on their real pin, with the other inputs held at the pin's first side state and every copy's output loaded as in the pin-capacitance run. The driver input is a straight ramp at S0 (20 ps in R, L and SL at all three corners). The driver's 50% delay and its transition are compared with the written INVx2 tables looked up bilinearly at S0 and n times the written rise or fall capacitance, picked by the driver's output edge, which is the pin's input edge. n is the smallest count of at least 4 that brings n times the smaller of the two capacitances up to the first load of the INVx2 grid (1.44 fF).

Delay and transition are both held to the arc bound of the specification, max(5% of ngspice, 2 ps). A pin that misses on either edge stands in `signoff/pending` as `exgp:arc:CELL/PIN/capacitance/CORNER`, with a reason that begins `exgp check-pincap:` followed by every edge and quantity out of bound, its error in ps and percent and the allowed ps, exactly as the check prints it. The check exits 1 when a miss is not listed with those errors, when a listed pin passes or was not checked at that corner, and on a missing or garbled library, run record, report or pending list. It writes `build/reports/pincap_check.CORNER.csv` with ngspice's values and the table's at n C, n C times 1.35 and n C divided by 1.35.

## Results

The figures come from `python -m exgp check-pincap --kit asap7 --corner tt`, `--corner ff` and `--corner ss` with `--build /work/runs/cbuild` under `taskset -c 2,3,4` on 2026-12-20. That folder holds a copy of the libraries, run records, models and cache of `python -m exgp run` at TT, FF and SS made the same day in `build/`, from the working tree on commit 7bd1fc8 with other changes in progress. Differences are table minus ngspice. MAJIxp5_ASAP7_75t_R is not written at SS, so that corner has 42 pins. The clean-clone CI run of commit abeb114 under `taskset -c 0,1` gave the same 88 listed pins with the same errors at the three corners.

| Corner | Pins | Delay error | Delay edges out | Transition error | Transition edges out | Pins listed |
|---|---|---|---|---|---|---|
| TT | 45 | -0.19 to +0.19 ps | 0 of 90 | -40.6 to +0.7% (down to -9.87 ps) | 44 of 90 | 29 |
| FF | 45 | -0.09 to +0.26 ps | 0 of 90 | -40.5 to -0.6% (down to -7.34 ps) | 41 of 90 | 25 |
| SS | 42 | -0.28 to +0.12 ps | 0 of 84 | -42.6 to +2.0% (down to -16.80 ps) | 51 of 84 | 34 |

The largest transition error is on NOR2x1_ASAP7_75t_R pin B at every corner (rise at TT and SS, fall at FF). The written transition is short because the receivers' Miller charge flows after their own output has switched, late in the driver's edge and after the delay threshold at which the written value stops. One capacitance per edge cannot fit delay and transition together, so every miss is a transition miss, and all 88 pin rows stand in `signoff/pending`.

## What a wrong capacitance moves

A capacitance off by 1.35 either way is caught on an edge when the table at n C times 1.35 and at n C divided by 1.35 both lie outside the bound against the same ngspice value.

| Corner | Delay shift at C x 1.35 | Delay shift at C / 1.35 | Caught by delay | Caught by transition | Caught by transition, of edges that pass | Caught by either |
|---|---|---|---|---|---|---|
| TT | +1.00 to +2.63 ps | -1.99 to -0.74 ps | 0 of 90 | 20 of 90 | 2 of 46 | 20 of 90 |
| FF | +0.88 to +2.04 ps | -1.60 to -0.65 ps | 0 of 90 | 14 of 90 | 3 of 49 | 14 of 90 |
| SS | +1.22 to +3.79 ps | -2.81 to -0.90 ps | 22 of 84 | 38 of 84 | 9 of 33 | 42 of 84 |

The INVx2 delay into 4 or 5 pins is 5 to 20 ps, so the bound is its 2 ps floor, and a factor of 1.35 moves the delay by less than that on most edges. The transition comparison catches mostly edges that already miss. The check was also run at TT on copies of the TT libraries with every rise, fall and pin capacitance scaled, with the pending list holding the TT rows above.

| Libraries | Delay edges out | Transition edges out | Listing problems | Exit status |
|---|---|---|---|---|
| every capacitance times 1.35 | 27 of 90 (largest +2.67 ps) | 21 of 90 | 32 | 1 |
| every capacitance divided by 1.35 | 0 of 82 (largest -1.95 ps) | 79 of 82 | 43 | 1 |

Both planted libraries fail the check, but through the listing, because every listed error changes. By the bound alone, delay catches the larger capacitance on 27 edges and the smaller on none. The run with the smaller capacitance left out AOI22xp5_ASAP7_75t_SL (removed from its run record), because the window of its pin B1 deck changed with the capacitance and ngspice printed a singular-matrix warning for an internal node of one receiver copy, which the log check refuses.

## Cost

Each corner ran on a build folder whose cache held the run's points but no check deck.

| Corner | Decks | ngspice CPU s, 3 cores | Deck wall s, 3 cores | Command wall s, 3 cores | ngspice CPU s, 2 cores | Command wall s, 2 cores |
|---|---|---|---|---|---|---|
| TT | 45 | 25.65 | 13.5 | 55 | 23.06 | 111 |
| FF | 45 | 27.08 | 14.6 | 63 | 25.46 | 100 |
| SS | 42 | 27.19 | 13.2 | 54 | 27.40 | 102 |

The 3-core runs used `taskset -c 2,3,4` and the 2-core runs `taskset -c 2,3`, while other runs loaded the machine (load average 11 to 12 on 8 cores), so the wall times are upper bounds. With every deck cached the command took 34 s at SS on 3 cores, most of it in the kit's Liberty search for the 18 cells before the first deck.
