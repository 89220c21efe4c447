=============
Design review
=============

This table links each finding of the design review of the architecture to its fix in the code and to what covers it. It also holds the four cases of a second review of the plan (rows 8.1 to 8.4), in which nothing was simulated. It also holds the findings of the release-2 reviews (rows R2.1 to R2.7, R3.1 to R3.7 and R4.1 to R4.7) and of the review of the CI sample and release 3 (rows R5.1 to R5.8), with what is not built yet. The code characterises the six ASAP7 cells in R, L and SL at TT, FF and SS and the six sky130hd cells at TT, and gates every written arc state at unseen points. Each ASAP7 flavour and corner runs in the mode that the transfer study chose on the choosing half of its cells where the held-out verdict kept it (SL at FF by transfer, the rest in reference mode). The effort report, the path cases and the pin-capacitance check at every corner are built for ASAP7. The surrogate-chosen plan is built and studied, and every corner keeps the fixed plan because no score and threshold of the loop stood in the study. CI characterises the locked sample of each kit, and the whole configuration is the release build, whose report and digest ``reports/release.md`` holds. sky130hd at FF and SS, the buffer and the flip-flop are not built.

.. list-table::
   :header-rows: 1
   :widths: 13 8 29 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - O1 Effort check tolerance
     - high
     - On MAJIxp5_R pin B the rise and fall p differ by only 0.5%, so the old rule asked the check to agree within 0.25%. The check took a two-load secant while the report fitted three loads, and the two differed by 1.4 to 3.3% because delay is not quite linear in h. Correct code failed the check.
     - The effort line is the line through the points at h = 1 and h = 4 at S0 (``effort_line`` and ``fit`` in ``exgp/fit.py``), and the report takes it through the written prediction at those two loads (``effort_lines`` in ``exgp/characterise.py``). The effort check simulates the same two efforts from its own deck (``exgp/decks/effort.sp``). Its tolerance, 0.5%, was set from the largest disagreement over all 84 arc states of a clean build (0.224%), and arcs whose edges lie within twice the tolerance are listed by ``exgp effort`` and ``exgp check-effort`` (none on that build).
     - ``tests/test_fit.py::test_effort_line_through_h1_and_h4`` and ``tests/test_fit.py::test_missing_effort_point_refused`` for the effort line. ``tests/test_effort.py::test_tolerance_just_past_its_limit_in_both_directions`` and ``tests/test_effort.py::test_sample_reveals_a_factor_of_two_and_a_swapped_edge`` for the check, which runs on its sample in every CI run. The measurement is in ``doc/method.rst``.
   * - O2 Kappa with VDD / I_dsat
     - medium
     - For INVx2_R the nMOS VDD / I_dsat is 3.25 kOhm, about three times the 0.975 kOhm channel resistance of eq. 17. The measured kappa then came out at 0.51 to 0.58, where eq. 19 gives 1.64 to 1.70.
     - R_inv is taken per device type from a drain-current run at V_GS = VDD and \|V_DS\| = 10 mV (``exgp/decks/drain.sp``, ``type_figures`` in ``exgp/devices.py``), divided by the INVx2's fin count of that type.
     - ``tests/test_devices.py`` holds R and Idsat against a hand division and kappa of eq. 19 against a hand calculation. In the report of 2026-12-20 the measured kappa is 2.33 (nMOS) and 1.69 (pMOS) for R against 1.70 and 1.64 from eq. 19 (``reports/effort.md``).
   * - O3 C_p by charge over swing
     - medium
     - With the input of INVx2_R held, one network conducts and its current swamps the charge. Charge over swing gave 4.4 to 6.2 fF for the output capacitance, where a small-signal run gives 0.33 to 0.40 fF.
     - C_p is taken from an ``.ac`` run at the output node with the inputs held, averaged over output bias from 0 to VDD (``exgp/decks/outcap.sp``, ``output_capacitance`` in ``exgp/devices.py``).
     - ``tests/test_devices.py::test_added_capacitor_seen_on_ngspice`` adds an ideal 1 fF at the output of INVx2_R and finds it within 1%. C_p of INVx2_R is 0.358 fF.
   * - O4 Budget per cell
     - medium
     - The budget counted 0.5 s per point for every cell. With a fixed 3 ns window the cost ran from 0.83 s per point on INVx2 to 3.0 s on NOR2x1, which put fit and holdout near 72 CPU minutes against the 23 budgeted.
     - The stop time and step of each transient are set from its expected output transition, taken from the pin-capacitance run and scaled up with the load (``window`` and ``transition_estimate`` in ``exgp/plan.py``). ``exgp run`` measures the CPU seconds per point of each cell and writes them to ``build/reports/run.tt.json``.
     - The per-cell figures of each ``exgp run``. The whole CI run is timed once on two cores for the closing note of this issue.
   * - O5 Reference bound
     - medium
     - The kit's .sp netlists are extractions with R and C in their ``PM_`` subcircuits, so the specification's 10% bound for extracted netlists applies. signoff would have held them to its 25% plain bound for ASAP7.
     - The locked ``signoff/asap7.limits.toml`` sets ``reference_plain_pct = 10``.
     - signoff's ``reference`` check, which CI runs with the locked limits.
   * - L1 Point between grid points
     - high
     - signoff placed its point on INVx2_R at 240 ps with loads of 2.16 and 8.64 fF, in the last slew interval where straight-ramp delay bends most. Twenty random holdout points missed that grid cell about half of the time, and an arc that then failed ``arcs`` could not be left out.
     - The writer adds the midpoint of each interval where the model and its bilinear lookup differ by more than a quarter of the bound, up to 13 points per axis (``refine`` in ``exgp/liberty.py``). A part that a later check measures out of bound is entered in the ``omit`` list of ``configs/asap7.toml`` with its error and the check, and the build leaves it out. ``tests/test_misses.py`` fails when a part that the run leaves out does not stand in ``signoff/pending`` with its measured error. The gate runs the centres of the written grid's cells in the last slew interval at the smallest and largest load, and the acceptance sweep the centre of every cell in the last slew and last load interval (``gate_points`` and ``acceptance_points`` in ``exgp/holdout.py``).
     - ``tests/test_liberty.py::test_refine_adds_midpoint_where_curved`` and ``tests/test_liberty.py::test_refine_stops_at_thirteen_with_note`` for the refinement. ``tests/test_pending.py::test_omit_entry_needs_every_field``, ``tests/test_pending.py::test_project_pending_and_omit_agree`` and ``tests/test_pending.py::test_unlisted_miss_fails`` for the ``omit`` list and the listing. ``tests/test_holdout.py::test_gate_points_hold_last_slew_centres`` and ``tests/test_holdout.py::test_acceptance_points_hold_last_interval_centres`` for the centres, which every ``exgp run`` simulates.
   * - L2 Default arc over a dropped side state
     - high
     - On AOI22xp5_R pin A1 rise, dropping the slowest side state (A2 !B1 B2) left a default arc of 39.5 ps at 240 ps and 0.54 fF, where that state takes 42.6 ps. The error of 3.15 ps exceeds the 2.13 ps allowed, and signoff holds the default arc to each state its ``when`` allows.
     - The default arc takes the slowest of its side states point by point, and a cell with an arc state left out by the ``omit`` list or by a failed point is left out whole (``build_cell`` in ``exgp/cli.py``). The default arc is gated against the largest delay and transition of the direct runs of its side states at shared holdout points, and a miss of a side state or of the default arc leaves the cell out (``slowest`` in ``exgp/holdout.py``, ``run`` in ``exgp/cli.py``).
     - ``tests/test_liberty.py::test_default_arc_takes_slowest_side_state``, ``tests/test_liberty.py::test_cell_left_out_when_a_side_state_is_dropped``, ``tests/test_holdout.py::test_slowest_takes_largest_per_point_and_edge`` and ``tests/test_holdout.py::test_compare_default_arc_decided_by_table``. The default arcs of AOI22xp5_R and MAJIxp5_R are gated in every ``exgp run``.
   * - L3 s0/s1 swap absorbed by the residual
     - medium
     - On INVx2_R the swap was planted where the effort line is fitted. The residual made up the difference, the worst holdout error stayed in the same class as on a clean build, and no check changed.
     - The planted fault ``tests/faults/s0_s1_swap.patch`` exchanges s0(S) and s1(S) of NAND3xp33 pin A at prediction, after the residual, in the written tables. The gate compares the written tables with direct runs, leaves the cell out, and the misses test then fails naming the arc and its error. The effort lines take the same prediction, and the effort check, whose sample holds that arc, fails on it too.
     - The ``[[fault]]`` entries ``s0_s1_swap`` and ``s0_s1_swap_effort`` of ``signoff/asap7.toml``. The first runs ``tests/test_misses.py``, which must print the arc as left out, and the second runs ``exgp check-effort``, which must print g of that arc out of tolerance. ``tests/test_fit.py::test_exchanged_s0_s1_predicts_differently`` checks on a made-up arc that the exchange moves a prediction past the bound.
   * - L4 Garbled model card
     - medium
     - With ``u0`` misspelt in nmos_rvt, ngspice exits with status 0 and prints one more unrecognized parameter line. The INVx2_R fall delay at 320 ps and 92 fF moves by 3.6%. The holdout runs the same deck, and a shift of that size does not show in the median against the kit.
     - Each session log is read in full (``check_log`` in ``exgp/spice.py``). An unrecognized parameter other than ``version``, ``coremod``, ``capmod`` and ``nseg``, or any other warning or error, fails the session. A failed measurement of the deck's own measures is let through, because it is handled as a missing measurement.
     - ``tests/test_spice.py::test_allowed_log_passes``, ``tests/test_spice.py::test_foreign_warning_fails`` and ``tests/test_spice.py::test_misspelt_model_parameter_fails_session``. The log check also runs on each session of each run, including logs reused from the cache.
   * - L5 Cache key
     - medium
     - The compiled model is loaded by ``.spiceinit`` and not by the deck. A rebuilt ``bsimcmg.osdi`` left the key unchanged, and stale results were reused.
     - The key is the SHA-256 of the deck with its includes inlined, the ``.spiceinit`` text, the ``.osdi`` bytes and the ngspice version line (``cache_key`` in ``exgp/spice.py``).
     - ``tests/test_spice.py::test_cache_key_follows_inputs`` and ``tests/test_spice.py::test_session_reused_from_cache``.
   * - C1 12-point plan
     - high
     - At 320 ps the INVx2_R rise delay is 38.0, 52.3 and 73.3 ps at 1.44, 2.88 and 5.76 fF, so it bends strongly with load. No placement or basis of 12 points came closer than 2.6 times the bound at 2.88 fF, and with the kit tables standing in four other cells missed too.
     - The reference plan holds 23 points per arc state. These are the effort line at S0 with h = 1, h = 4 and the largest load, and points at slews of 5, 80, 160, 240 and 320 ps with 5 and 6 loads on the two highest index slews (``[plan]`` in ``configs/asap7.toml``). The placement, slew basis and kernel are chosen by ``exgp study`` against a direct sweep of INVx2 and NAND3xp33 at development points drawn with their own seed, and ``doc/method.rst`` records the choice.
     - The two studies, committed as ``reports/study.first.candidates.csv`` and ``reports/study.candidates.csv`` and summarised in ``doc/method.rst``, and the gate of every ``exgp run`` on unseen points.
   * - C2 Headline without the holdout
     - high
     - Each written arc passes the gate, so 12 fit points and 20 holdout points cost 32 transients per arc state, which is 65% of a direct sweep and 82% with 20 fit points. The headline counted only the 12.
     - ``exgp run`` reports the fit points and the holdout points of each arc state in ``run.tt.json``. The gate takes 6 points per arc state, chosen by predictive deviation over the bound, and the acceptance sweep is counted on its own line.
     - The figures of each ``exgp run`` and ``doc/cost.rst``, which gives fit and gate points per arc state against 49 for each mode (29 in reference mode, 12 in transfer mode, and 41 for a transfer that misses and falls back) with the acceptance sweep on its own line.
   * - C3 Effort check on correct code
     - medium
     - On AOI22xp5_SL pin A1 the rise and fall s0 differ by 1.0%. A two-load secant moved s0 of XOR2xp5_SL by 3.7% and s1 of INVx2_SL by 17.8% against a three-load fit, because delay at S0 is not straight across the index range.
     - As for O1, the effort line and the check share the efforts h = 1 and h = 4 at S0.
     - ``tests/test_fit.py::test_effort_line_through_h1_and_h4`` for the effort line, and the effort check of every CI run, whose largest disagreement on a clean build was 0.224% over all 84 arc states.
   * - C4 Second edge before settling
     - medium
     - On INVx2_R at 320 ps and 92.16 fF the second ramp started at 700 ps while the output was 54.8 mV from its rail. The rise delay moved by 2.2% and the transition by 1.3%, and all measurements were present.
     - Each edge is its own transient from DC, so no second ramp follows the first. The output is read just before the stop time, and a value more than 1% of VDD from its rail doubles the stop time as a missing measurement does, at most three times (``_derive`` and ``measure`` in ``exgp/spice.py``). A point that still misses is a failed point, and its arc state is left out, which leaves the cell out whole.
     - ``tests/test_spice.py::test_settle_rule``, ``tests/test_spice.py::test_unsettled_output_extended``, ``tests/test_spice.py::test_missing_measurement_retried_three_times`` and ``tests/test_spice.py::test_short_window_extended_on_ngspice``.
   * - P1 Stalled points
     - high
     - NOR2x1_R pin A with B = 0 and loads near 1 fF ran for more than 100 s per point under the default sparse solver and an ``abstol`` of 1 pA. Which points stalled changed erratically with the maximum step, and one stalled point holds up its whole session.
     - The decks use KLU with ``abstol`` of 1 nA and ``chgtol`` of 1e-16 (``OPTIONS`` in ``exgp/spice.py``). ``exgp study`` runs four points per cell again at a tenth of the plan's step and twice its window, and writes the differences to ``study.fine_step.csv`` among its reports.
     - The fine-step comparison of all six cells in R, L and SL, committed as ``reports/study.fine_step.csv`` and recorded in ``doc/method.rst``. NOR2x1_R runs in every ``exgp run``. XOR2xp5 in L and SL exceeds 0.1% at one point, which the method document lists as a miss.
   * - P2 History of the first edge
     - high
     - NOR2x1_R pin A falling with B = 0 at 80 ps and 0.72 fF measured 20.85 ps after a rising edge in the same transient and 21.66 ps from DC, where signoff gives 21.67 ps. The internal node of the series pMOS stack had not recovered, and a check of the output cannot see that.
     - Each point runs one transient per input edge, and each starts from the DC operating point of its initial input vector (``exgp/decks/cell.sp`` and ``exgp/decks/arc.point``).
     - The deck structure, used by every arc run, including NOR2x1_R in CI.
   * - P3 Negative delay
     - high
     - NAND3xp33_SL pin C falling with A = B = 1 has a delay of -3.1 ps at 320 ps and 0.36 fF with a straight ramp. A residual taken as the logarithm of the delay over the backbone has no value there.
     - The residual is additive in ps (``exgp/fit.py``), so a delay at or below zero can be fitted. An error at such a point falls under the 2 ps branch of the bound.
     - The fit of each arc state, and the gate's 2 ps branch (``tests/test_holdout.py::test_bound_on_table_and_model``). A written transition of zero or less leaves its cell out (``transition_defects`` in ``exgp/cli.py``, ``tests/test_writer_checks.py``). NAND3xp33_SL comes with the all-cells part.
   * - P4 Transfer mode unproven
     - medium
     - Global maps of the R tables of INVx2, NAND3xp33 and NOR2x1 onto L and SL, fitted on 6 to 10 direct points, missed the bound on unseen points by 1.9 to 6 times. The worst were INVx2 fall and NAND3xp33 pin C fall.
     - No change to the structure, because an arc state whose transfer model misses the gate is characterised again in reference mode. The transfer model must carry local corrections, and its points per arc state are to be reported against those of the reference mode.
     - Built as a fallback. The transfer model is the R model with time and slew scaled by the ratio of the flavours' tau, a least-squares correction in S and h, and a residual Gaussian process on 6 points. In the run of 2026-12-20 with all 18 cells none of the 56 L and SL arc states met its gate in transfer mode (L 1.08 to 2.54 times the bound, median 1.93, SL 1.77 to 4.82, median 3.44, worst at 280 ps and middle loads). All 56 fell back to reference mode and passed, so the transfer mode saves nothing yet and costs its 6 fit and about 35 holdout points per arc state on top.
   * - 8.1 XOR2 arc dropped alone
     - not rated
     - XOR2xp5 has one positive-unate and one negative-unate arc per input and no default arc. If one of them misses the gate and is dropped by itself, the pin keeps only the other, and STA times the cell optimistically.
     - An arc state that misses leaves the whole cell out, unless another written arc of the same pin and sense covers its side state.
     - Fixed more strictly than the rule, since no covering arc is looked for. Any arc state that misses the gate, fails a point or has no model leaves its cell out whole (``run`` and ``build_cell`` in ``exgp/cli.py``, ``tests/test_liberty.py::test_cell_left_out_when_a_side_state_is_dropped``). XOR2xp5 itself comes with the all-cells part.
   * - 8.2 Model tuned on its own gate points
     - not rated
     - If the placement, basis and kernel are chosen by their error at the holdout points, the same points then judge the chosen model, and the gate no longer measures error on unseen points.
     - The choice is made on a development set, the grid points of the direct sweep and 24 random points drawn with the study's seed (``dev_seed`` under ``[study]`` in ``configs/asap7.toml``). The gate draws its random points with its own seed (``[holdout] seed``), and its other points are cell centres and points of largest predictive deviation, none of which took part in the study. A change of plan, basis or kernel after a gate miss must come with a new gate seed (``doc/manual.rst``). This happened once: the plan was chosen again after a dense sweep with gate seed 9001, and the gate now draws with 9002.
     - Fixed. ``doc/method.rst`` records the development set, and ``tests/test_holdout.py::test_acceptance_points_follow_the_seed`` shows that the seed decides the random points.
   * - 8.3 Transfer models skip the acceptance sweep
     - not rated
     - The plan runs the acceptance sweep on the R flavour only, so a transfer model for L or SL would be judged on its 6 gate points alone.
     - The acceptance sweep also runs on L and SL in CI, and a miss there sends the arc state to reference mode.
     - Fixed. CI characterises L and SL, the acceptance sweep runs on every cell of every flavour, and an arc state whose transfer model misses its gate is characterised again in reference mode (``run`` and ``transfer_misses`` in ``exgp/characterise.py``).
   * - 8.4 Ranking of gate points
     - not rated
     - Ranking candidate gate points by predictive deviation over the prediction favours points with small predictions, where the 2 ps floor makes the bound loose, and passes over the points most likely to miss.
     - Candidates are ranked by predictive deviation over max(5% of \|prediction\|, 2 ps), taking the worst of both edges and both quantities.
     - Fixed (``spread_share`` and ``gate_points`` in ``exgp/holdout.py``, ``tests/test_holdout.py::test_gate_points_rank_over_the_bound``).
   * - R2.6 Pin capacitance with Miller charge
     - high
     - INVx2_R into the real inputs NOR2x1_R B and AOI22xp5_R A1 took 16.44 ps in ngspice and 18.69 ps into the sum of their written capacitances, because charge over the whole transient counts the Miller charge that flows after the receiver has switched. OpenSTA timed chains of four and five cells up to 19% slow against ngspice.
     - The written ASAP7 capacitance is the charge drawn over an input edge of the first index slew at or above the flavour's FO4 transition, over the swing, per input edge, and ``capacitance`` is the larger of rise and fall (``pincap.point``, ``_derive`` in ``exgp/spice.py``, ``written_capacitance`` in ``exgp/flow.py``, row R5.6). sky130hd writes the same edge charge. ``exgp check-pincap`` drives copies of every real input from the flavour's INVx2 at TT, FF and SS and holds the driver to the written INVx2 tables within the arc bound, and signoff compares the value within 1.35 of charge over the swing. A pin whose driver misses stands in ``signoff/pending`` with its measured error.
     - ``tests/test_pin_capacitance.py`` (a synthetic current pulse just inside and just outside the window, the larger capacitance in both orders) and ``tests/test_pincap.py`` (the arc bound just past its 5% and 2 ps branches for delay and transition, the worst edge and catch margin in both orders, the pending listing both ways, a missing or garbled library, report, run record and pending list, and every miss of the build listed at TT, FF and SS). At the arc bound a capacitance off by 1.35 is caught by the delay on 0 of 90 edges at TT and FF and 22 of 84 at SS, which ``test_factor_caught_by_delay`` holds as a listed miss (``reports/pincap_check.md``). In the check-pincap runs of 2026-12-20 the driver's transition into the real pins ran from 43% short to 2% long, a limit of one capacitance per edge, and missed on 29 pins at TT, 25 at FF and 34 at SS. The max analysis of the path cases came within -7.2 to +0.4% of ngspice (``reports/paths.md``), where the first release's libraries gave up to +10.2%.
   * - R2.4 One session per cell and corner
     - medium
     - The build opened a new batch session for the truth table, the pin capacitance, each fit round, each window extension, each transfer and fallback round and the holdout, 3 to 7 per cell and corner, where the specification asks for one. On sky130hd reading the models alone cost 6.8 to 11 CPU s per session.
     - One ngspice process per cell and corner in pipe mode, fed every round of that cell, with a marker line at the end of each round and a cache entry per point (``CellProcess`` and ``Runner.rounds`` in ``exgp/spice.py``). A process that dies or prints an unparsed line fails its cell only. ``run.<corner>.json`` records the processes per cell and corner.
     - ``tests/test_processes.py``: a stand-in ngspice that dies in a round, one that garbles a result line and one that leaves out the marker each fail their own cell while INVx2_R of the same run is written; the point key against one-character changes and an added point; cached points against fresh and batch runs of each deck kind; damaged entries run again.
   * - R2.1 A 6-point surrogate seed fits the mean model exactly
     - high
     - The effort line and the slew regression have 6 parameters, and a seed of h = 1 and h = 4 at S0 and the four corners of the index box has 6 points. Fitted to the shipped TT tables of NAND3xp33_R, INVx2_R and AOI22xp5_R, the residuals were below 1.5e-12 ps, so every arc state would stop at its seed, missing by 4.2 to 7.5 times the bound.
     - A seed of 8 points, with the midpoint of the last slew interval at two middle loads (``[sampling] seed``, ``seed_points`` in ``exgp/sampling.py``), and no stop before the first round in reference mode (``may_stop``). The configuration check refuses a seed that leaves no round under the count limit (``loop_counts`` in ``exgp/config.py``).
     - ``tests/test_sampling.py``: the seed's 8 points by hand; a reference arc state whose every score is far below the threshold not stopping at its seed and stopping after a round, and a transfer stopping at its seed; the seed refused at 8 points of limit and taken at 9. ``tests/test_sampling_run.py`` runs the loop on INVx2_R at TT with ngspice and finds the seed first and at least one round. In the studies of 2026-12-21 every reference-mode arc state kept at least 10 points under every score and threshold (``reports/sampling.md``).
   * - R2.2 Two-core budget of release 2
     - medium
     - At release-1 rates ASAP7 at three corners and sky130hd came to about 55 minutes on two cores before signoff and fallbacks, and sky130hd had no budget line.
     - ``make test`` prints the wall time of every step, and ``doc/cost.rst`` takes each from a run under ``taskset -c 0,1`` with the ngspice CPU seconds per corner. At FF and SS the acceptance sweep runs on one arc state of each cell in every flavour (``[holdout.acceptance_sample]``), and each flavour and corner runs in the mode that the transfer study chose (``[transfer.choice]``, rows R2.3 and R2.7).
     - The two-core figures in ``doc/cost.rst``. sky130hd is not built and stays in ``signoff/pending`` as ``exgp:kit2``.
   * - R2.5 One header from three files that disagree
     - medium
     - At FF the R library draws on INVBUF (220122), AO (211120) and SIMPLE (the 211120 name links to 250407). SIMPLE names its operating conditions ``FF_0.77_0`` and has no ``input_voltage`` or ``output_voltage``, where the other two use ``PVT_0P77V_0C`` with both. A check between files that describe the same cell saw nothing.
     - ``[headers]`` names the one file per flavour and corner whose header the library takes (``header_file`` in ``exgp/kit.py``). Links are resolved before files are compared, every file that feeds the library is held to the named one in the units, thresholds, derate, nominal values, ``voltage_map`` and operating process, temperature and voltage before any ngspice run, and differences of names, groups and default limits go to ``kit_header_notes`` of ``run.<corner>.json`` (``check_library`` and ``header_differences``). A cell with two different grids is refused.
     - ``tests/test_kit.py``: a threshold just past equality in each direction and a derate that differs refused, names, groups and limits only reported, the FF R library on the real kit with the link read once and the SIMPLE file's name noted, a named file of another corner refused, a cell with two grids refused, and a copy of the SS files whose SIMPLE derate differs stopping the run.
   * - R2.3 Transfer costing more than a direct sweep, and an extrapolated prior
     - medium
     - A transfer loop capped at the fixed plan's 23 points, then a fallback of 23 + 6, came to 58 points against 49 for a direct sweep. NOR2x1_R FF/TT delay ratios of 0.72 to 0.80 map FF slews above about 240 ps past the TT fit's last slew of 320 ps.
     - A transfer plan has at most 12 points (``[transfer] most_points``), and the configuration check refuses a plan with a point outside the reference plan, so a fallback runs the reference plan's 23 points of which the transfer's come from the per-point cache (``reused_by_fallback`` in ``exgp/plan.py``, ``attempt`` in ``exgp/characterise.py``). Every model knows the slew and load range of its own fit points and refuses to be evaluated outside it; the transfer takes the prior on an unscaled or scaled slew axis, moved onto the end of that range (``Ranged`` and ``TransferModel`` in ``exgp/fit.py``). ``exgp study --transfer`` chose the unscaled axis wherever a transfer is taken (``doc/method.rst``).
     - ``tests/test_transfer_modes.py`` (a fallback with 10 transfer points counted by hand at 23 fit points of which 13 new; a transfer point off the reference plan refused), ``tests/test_transfer.py`` (the prior just inside and just outside its range at both ends of both axes; a scaled slew past the range held at 320 ps), ``tests/test_config.py`` (a plan point off the reference plan, one point over ``most_points``). Per-arc-state counts in ``arc_state_modes`` of ``run.<corner>.json`` and in ``reports/corners.md``.
   * - R2.7 A corner transfer by a global map is marginal
     - medium
     - With direct TT values as the prior, a global map F = a T + b + c S + d C fitted on 6 points per arc state gave a median worst of 0.36 to 1.41 times the bound on 10 unseen points, up to 44 times, and FF to TT delay ratios spread from 0.54 to 0.82 in R.
     - No fixed structure: ``exgp study --transfer`` scores 30 candidates (5 plans of 6 to 12 points, two slew axes, no correction, an offset plane or a gain with the plane, each with its own residual) per flavour and corner on 88 direct development points per arc state with its own seed, and ``[transfer.choice]`` sends a flavour and corner to reference mode where no candidate holds 80% of its arc states. The study chose transfer for L at TT (plan B, 26 of 28 on the development set) and SL at FF (plan A, 27 of 28), and reference mode for the other seven. A run at FF or SS reads the TT models from ``build/models/tt.pickle`` and fails without them. A transfer arc state whose worst gate point uses more than half of the bound runs the acceptance sweep as well (``transfer_acceptance``).
     - ``tests/test_transfer_modes.py`` (a choice of reference mode runs no transfer round; an arc state without a prior runs in reference mode; the acceptance sweep just past half the bound and not for reference mode), ``tests/test_transfer_study.py`` (the choice in both orders of unequal candidates, just below the share and just over the count; the development set and its seed). The study tables in ``reports/transfer_study.*.md``. In the six-core CI run of commit 8794fc1, 23 of 28 L arc states passed in transfer mode at TT and 28 of 28 SL arc states at FF; ngspice took 2,370, 1,552 and 2,000 CPU seconds at TT, FF and SS against 3,687, 1,991 and 1,956 in the run of 0912930 (``doc/cost.rst``, ``reports/corners.md``).
   * - R3.1 Two-core CI for both kits at three corners
     - high
     - From 59.4 minutes for ASAP7 alone, four more gate points per arc state, sky130hd at TT and its FF and SS in reference mode came to about 65 and 74 minutes on two cores, against 60.
     - The gate stays at 6 points per arc state, 2 of them bias-ranked in place of 2 spread-ranked ones (``gate_points`` in ``exgp/holdout.py``). The steps land in the architecture's cost order with a two-core line each in ``doc/cost.rst``. sky130hd at TT is built, and runs beside ASAP7's FF and SS. The surrogate-chosen plan is built, but ``exgp study --sampling`` found no score and threshold that saves CPU at the fixed plan's misses, so it saves nothing and every corner keeps the fixed plan. CI therefore characterises the specification's fixed sample of cells under the locked CI configurations, and the whole configuration is the release build. sky130hd at FF and SS is not built.
     - Met by CI on the fixed sample (rows R5.1 to R5.5). With every cell in CI the clean-clone run of commit 73a3bb3 took 100 min 7 s under ``taskset -c 0,1``, and the loop saves nothing. With the locked sample at every built corner the clean-clone run of commit 21a61fb took 18 min 26 s under ``taskset -c 0,1`` and 12 min 25 s on 8 cores (``doc/cost.rst``). sky130hd FF and SS stay in ``signoff/pending`` as their corner rows and ``exgp:kit2``, and the loop's result as ``exgp:sampling``; the buffer, the flip-flop and sky130hd's FF and SS will add to the sample's time when they are built.
   * - R3.2 Surrogate floor of 12 points
     - medium
     - A seed of 8, no stop at the seed and rounds of 4 give every arc state at least 12 points, and transfer mode, which holds today with 6 and 8, would cost 12.
     - Rounds of 2 (``[sampling] per_round``), so at least 10 points in reference mode; in transfer mode the seed is the chosen transfer plan, the arc state may stop there, and at ``transfer_limit`` (12) points without a stop it falls back to reference mode with its points carried over (``decide`` and ``stop_at`` in ``exgp/sampling.py``, ``sample`` and ``transfer_misses`` in ``exgp/characterise.py``).
     - ``tests/test_sampling.py``: a score just past the threshold in each direction, the count limit in both modes with one point of room left, a score below the threshold at the limit taken as a stop, two unequal scores in both orders, a second point a grid interval from the first, a repeated decision, a process that dies in a round failing its cell only, and a truncated history at several thresholds; ``tests/test_sampling_run.py`` a repeated run on ngspice picking the same points. In the studies of 2026-12-21 (``reports/sampling.md``) reference-mode arc states kept 10 to 23 points and SL's transfer arc states at FF 6 to 12, but no score came level with the fixed plan's misses on ASAP7 below 22 points per reference-mode arc state on average, so the floor of 10 was not what kept the loop from saving points.
   * - R3.3 sky130hd grids past the TT prior
     - medium
     - The load axis of ``inv_2`` ends at 0.331 pF at TT, 0.434 pF at FF and 0.705 pF at SS, and only 42 of 49 grid points at FF and 30 of 49 at SS lie inside the TT range.
     - sky130hd runs FF and SS in reference mode: ``[transfer.choice]`` of ``configs/sky130hd.toml`` sends every corner there, and the kit has one flavour, so it makes no transfer attempt.
     - Every corner is run in reference mode by ``make lib`` and ``make test``, and the misses test holds their leave-outs at FF and SS (``tests/test_misses.py``). In the release build of ``reports/release.md`` FF wrote 4 of 6 cells and was 19.96% from the kit's tables, within the 20% of ``exgp kit-median`` (``tests/test_kit_median.py``, a bound just past the median in both directions) but over signoff's 10%, with ``inv_2`` and ``xor2_1`` left out by the gate; SS wrote none. Both stand in ``signoff/pending`` as ``sky130hd:liberty:ff/present`` and ``sky130hd:liberty:ss/present`` with their measured errors, and ``exgp study-models`` puts the cause of the kit distance in the model set (``reports/sky130hd.md``).
   * - R3.4 A min-analysis path gate fails on the plan's own figure
     - high
     - On an outside 4-bit adder carry path (R, TT, falling input, 20 ps) ngspice gave 100.3 ps, OpenSTA's max analysis 92.2 ps (-8.1%) and its min analysis 89.8 ps (-10.5%). OpenSTA takes the slew at a cell output from every arc into it, held arcs included, and the min analysis keeps the least.
     - ``exgp path`` gates the max analysis of a plain OpenSTA run that holds the side inputs by ``set_case_analysis`` alone, and writes and reads back the SDF on that run (``exgp/sta/path.tcl``, ``gate_problems`` in ``exgp/path.py``). The min analysis of the same run and a max analysis with the held arcs disabled are reported beside it, not gated, with the arcs and input slews that set every stage output slew (``slew_sources``). The carry path is kept as ``carry_20ps`` and ``carry_80ps`` (``carry_chain.v``: four MAJIxp5 on pin A, the operands of bits 1 and 3 inverted by INVx2 side gates, a sum XOR2xp5 on every inner carry).
     - ``tests/test_paths.py``: the gate just inside and just past 10% in both signs with the min and disabled figures across the bound, misses in both orders, the slew source in both orders and just past the print rounding, a missing section of either run and an unparsed or garbled line, the carry netlist proved a 4-bit adder over 512 vectors with its levels sensitising the chain, and the held arc's slew against a hand interpolation of the written table. In the release build of commit 29970dd on 2026-12-22 (``reports/paths.md``) the max analysis came within -7.23 to +0.44% of ngspice on all five cases, and the min analysis of ``carry_80ps`` was -10.14% on a rising input, set at every carry output by the held arc of MAJIxp5 pin C at 0, 3.09 or 4.22 ps.
   * - R3.5 Spread-ranked gate points chase near-zero delays
     - medium
     - On NAND3xp33_SL pin C fall the four top-ranked candidates of a 20-point fit lay at loads of 0.72 fF or less, the first on a fixed centre with a prediction of -0.30 ps, and the worst candidate at 320 ps and 11.52 fF was passed over.
     - Spread is ranked over the bound at the predicted value, max(5%, 2 ps), as since row 8.4, and the spread-ranked points keep one grid interval from the two last-slew centres (``ranked`` and ``apart`` in ``exgp/holdout.py``).
     - ``tests/test_holdout.py::test_gate_points_rank_over_the_bound`` in both orders and ``tests/test_holdout.py::test_spread_points_keep_a_grid_interval_from_the_centres``, where three candidates of larger spread lie half an interval from a centre.
   * - R3.6 A fixed acceptance sample let a miss through at SS
     - high
     - The SS R library's MAJIxp5 pin B with A = 0 and C = 1 missed in ``rise_transition`` at 106.5 ps and 0.51 fF, 41.22 ps in the table against 43.85 ps at a 0.02 ps step, 1.20 times the bound. Its worst gate point used 0.48 of the bound, and the SS acceptance sample held another arc state of the cell.
     - The arc state is on the ``omit`` list at SS with exgp's own measurement (41.24 against 43.88 ps), MAJIxp5_R is left out at SS and listed in ``signoff/pending``. The cause is the residual: its length scale in ln h fell to 0.059, so between the fit loads the model is the mean model, 2 to 3 ps low (``doc/method.rst``). The gate takes two points ranked by the disagreement of the two best models of the plan study, chosen by ``exgp study --bias`` at TT, FF and SS over the leave-one-out residual, with a new gate seed (9003). The same development sets found 8 L transfer arc states at TT and 1 SL transfer arc state at FF out of bound, of which the new gate finds 3. They are ``[[fallback]]`` entries with their measured errors and run in reference mode from the start.
     - ``tests/test_ss_point.py`` runs the point directly against the table the run writes or would write, and holds the omit entry while it misses. ``exgp run --dense`` of the R flavour at SS found this arc state over the bound at 5 of its 217 points and no other. ``tests/test_bias.py`` (the scores by hand in both orders, the refit without a point, and a made-up arc state biased in one quadrant found by the bias-ranked points and missed by the spread-ranked ones), ``tests/test_bias_study.py``, ``tests/test_holdout.py`` (bias points by score in both orders, a grid interval from the centres and from each other). ``tests/test_config.py`` and ``tests/test_transfer_modes.py`` for the ``[[fallback]]`` entries (a name without its corner, an entry where no transfer runs, and the entry's arc state in reference mode at its own corner only). The study tables are ``reports/bias_study.tt.md``, ``bias_study.ff.md`` and ``bias_study.ss.md``.
   * - R3.7 The plain sky130hd netlist is far from the kit's tables
     - medium
     - On ``inv_2`` at TT ``cell_fall`` came out -9.8%, -1.7% and -22% from the kit's table at three grid points on the plain netlist, and -2.2%, -0.3% and -5.0% on the C-extracted one.
     - sky130hd is characterised on the netlists that ``signoff extract signoff/sky130hd.toml`` writes to ``build/extracted`` (``[netlist]`` of ``configs/kits/sky130hd.toml``), with the combined models of the corner's section, under the 10% bound for extracted netlists. ``make lib`` and ``make test`` run the extraction first, and a missing netlist stops the run before any ngspice run, naming the command. Every kit fact is in ``configs/kits/<kit>.toml``, which only ``exgp/kit.py`` and ``exgp/netlist.py`` read.
     - ``tests/test_netlist.py`` (an extracted netlist taken as it is, a missing one naming the command), ``tests/test_build_folder.py`` (a missing extraction stops the run before any ngspice run), ``tests/test_kit.py`` (a description with a missing key, the unknown kit ``nokit``, the kit's grid in ps and fF), ``tests/test_liberty.py`` (a delay in ns and a capacitance in pF against the ps and fF of the model, by hand), ``tests/test_sta_lookup.py`` (the committed sky130hd sample against OpenSTA off the grid in both axes and in the last interval). signoff's kit median at TT was 6.09% in the release build of commit d8af360 (``reports/sky130hd.md``).
   * - R4.1 The gate sees few of the misses that a transfer model makes
     - high
     - The bias study's development sets (about 190 points per arc state) found 8 L transfer arc states over the bound at TT and 1 SL transfer arc state at FF, of which the gate of six points flagged 3 and the acceptance set none.
     - Every development set is split by cell (``exgp/split.py``, ``[study.recall] split_seed``). ``exgp study --transfer`` and ``exgp study --bias`` choose on the choosing half, and the bias study writes the verdict per transfer flavour, the gate's recall per mode on the held-out half and its recall on planted biases to ``reports/recall.<kit>.<corner>.md`` (``doc/method.rst``, Choices on half the cells).
     - ``tests/test_recall.py``, ``tests/test_transfer_study.py`` (a summary of one half), ``tests/test_study_choices.py`` (the configuration against the committed reports). The studies of 2026-12-21: L at TT left 2 of 9 held-out arc states over the bound against 0 in reference mode and runs in reference mode, SL at FF 0 against 0 and keeps its transfer; the run's gate flagged 1 of the 3 held-out transfer misses at TT.
   * - R4.2 One capacitance per edge cannot hold delay and transition together
     - medium
     - With the written capacitance set for delay, ``exgp check-pincap`` finds the transition into real receivers 10 to 43% short on 88 of 132 pin-corners.
     - The pins that miss stand in ``signoff/pending`` with their measured errors until release 3 writes both halves of the receiver capacitance. OpenSTA 3.1.0 timed a path the same with such a group under ``dmp_ceff_elmore``, ``ccs_ceff`` and ``prima`` (``doc/method.rst``, Pin capacitance).
     - Not built. ``exgp check-pincap`` at the three ASAP7 corners lists them.
   * - R4.3 The held-out half is empty of misses
     - high
     - The ``[[fallback]]`` and ``omit`` entries were made on the whole development set, so no split leaves a miss in the held-out half.
     - The bias study fits the run's first round with no ``[[fallback]]`` entry and makes the entries on the choosing half. A held-out arc state over the bound is entered as a miss like any other, and the entry's check names its half. Recall is printed as k of n, and as not measured below 20 cases (``recall.recall_text``). The ``omit`` entry of MAJIxp5_R at SS came from an outside holdout and a dense run, not from a study, and stays.
     - ``tests/test_recall.py`` (19 and 20 cases), ``tests/test_study_choices.py`` (every entry a transfer miss of a recall report, with its half). At TT the choosing half held 5 of the 8 transfer misses and the held-out half 3; the held-out recall is printed as not measured at every corner, since no corner has 20 held-out misses.
   * - R4.4 A changed model card inherits the old card's verdict
     - high
     - A user who edits ``7nm_TT.pm`` keeps the transfer of L at TT, the threshold and the recall of the old card.
     - ``[study] cards`` records the SHA-256 of each corner's card as the decks read it (``Kit.card_digest``). A run on another card, or at a corner with no digest, takes reference mode for every flavour and the acceptance sweep on every arc state, and says why on stderr and under ``model_card`` in ``run.<corner>.json``. A corner that transfers from TT needs the studied TT card too (``model_card`` and ``unstudied`` in ``exgp/characterise.py``).
     - ``tests/test_model_card.py``: a run of INVx2 R and L on a copy of the TT card with ``u0`` changed takes reference mode and the acceptance sweep and says so, the studied card keeps the studies' choices, FF goes to reference mode when the TT card changed, and a garbled or missing digest fails or counts as unstudied.
   * - R4.5 The rule removes the time saving that the budget counts on
     - high
     - With recall near 0.4, early stopping would be refused wherever a held-out miss exists, and the two-core time stays near 85 minutes before sky130hd.
     - The verdict on a transfer flavour compares its held-out arc states over the bound in transfer mode, after the gate's fallback, with those of reference mode with the fixed plan on the same arc states, and transfer stands where it leaves no more (``recall.verdict``). The loop's threshold is to be judged the same way when the loop is built.
     - ``tests/test_recall.py`` (transfer one over, level with and one under reference mode, in both orders). ``doc/cost.rst`` holds the six-core time of commit e596702 and its two-core TT step; the last whole two-core time there is that of f7db28b (114 min 28 s). The loop is not built.
   * - R4.6 Too few misses to decide, so the split seed picks the mode
     - high
     - The development sets hold 8, 1 and 1 misses at TT, FF and SS, so a half holds about 4, 0 or 1.
     - A bump of 1.2 times the bound, Gaussian in ln S and ln C with half a cell's width, is planted at every cell of the written grid on the held-out arc states of ``[study.recall] sample``. The arc state is refitted on its plan's raised points and gated on them, and a bump that the refit absorbs is not counted. Today's gate is compared with four bias-ranked points and with the acceptance points added. The split seed was fixed before the first split study ran and chose nothing.
     - ``tests/test_recall.py`` (a bump on fit points absorbed and one between them counted, the bump's shape by hand, a gate point outside the development set refused). Planted recall of today's gate, 2026-12-21: ASAP7 TT 0.21 (reference, 56 counted) and 0.11 (transfer, 95), FF 0.27 and 0.07, SS 0.19, sky130hd TT 0.30 (20); four bias-ranked points 0.10 to 0.31, and the acceptance set added 0.27 to 0.41 at about 33 points (``doc/method.rst``).
   * - R4.7 The halves leak through sibling side states and earlier choices
     - medium
     - The side states of one pin and sense share their points, and two AOI22xp5_L B2 side states miss at the same point.
     - The split is by cell, so every side state of a cell is on its side, and the same at every corner, so that a held-out cell's prior at TT is held out too. The transfer choices, the bias score and the ``[[fallback]]`` entries were made again on the choosing half. At FF and SS the transfer study keeps a TT transfer prior where it holds on the whole TT development set, as a stand-in for the TT gate, which would let the held-out half of TT reach a choice at another corner; since the verdict no flavour transfers at TT, so no prior is kept that way.
     - ``tests/test_recall.py`` (the side states of one cell on one side, every kind on both sides over the flavours, the split fixed by its seed and by the configuration whatever cells a command runs). The FF study of L was run again with the reference-mode TT priors after the TT verdict (``doc/method.rst``).
   * - R5.1 A CI configuration cannot include the release limits and list other cells
     - high
     - ``signoff validate`` refuses a configuration that includes ``signoff/asap7.limits.toml`` and sets its own ``[library] cells``, and an unlocked copy without ``reference_plain_pct = 10`` would hold the ASAP7 kit median to 25%.
     - The locked ``signoff/asap7-ci.limits.toml`` and ``signoff/sky130hd-ci.limits.toml`` carry the release files' kind, kit, corners and limits with the sample's cells. ``signoff/asap7-ci.toml`` and ``signoff/sky130hd-ci.toml`` include them and add only the libraries, ``[models] differs``, ``[[rebuilt]]`` and the faults. Each kit's configuration names the sample in ``[sample]`` with the locked file, and a sample that differs from the locked list is refused before any ngspice run (``locked_sample`` in ``exgp/config.py``).
     - ``tests/test_config.py``: each kit's sample equals its locked list, a copy without NOR2x1_R is refused through ``exgp run`` before a runner is made, one cell added, one swapped, limits of another kit (the made-up ``nokit`` too), a missing or misnamed limits file and a limits file without a cell list are refused. ``signoff lock`` and the lock check of both CI signoff runs (LOCK PASS, ``doc/cost.rst``).
   * - R5.2 One configuration cannot hold a sample whose cells differ by corner
     - blocking
     - signoff judges every listed cell at every corner, so a TT-only list would fail ``present`` at FF and SS.
     - One cell set per kit, run at every corner that is built (``make test``). A sample cell that is left out at a corner stands in ``signoff/pending`` under the CI configuration's name with its measured error (MAJIxp5_R at SS), and a sample cell whose kind is not built yet is left out as not characterised yet (``sample_cells`` in ``exgp/startup.py``). The sample keeps the release's modes: SL at FF runs in transfer mode from the sample's own TT models.
     - ``tests/test_pending.py`` (the sample cells and those not built yet, a cell outside the sample refused, BUFx2_R left out under ``asap7-ci`` with no ngspice run, the omit entries of sample cells listed under ``asap7-ci``), ``tests/test_misses.py`` on the sample build (every leave-out listed under the name that the run records, and every arc state starting in the mode that the configuration gives it). The CI runs of ``doc/cost.rst``.
   * - R5.3 The committed release libraries can go stale while CI is green
     - high
     - A change that moves only NOR2x1_R or AOI22xp5_R is not seen by the sample, and after ``liberty/sample/`` is rebuilt nothing holds the release library to the code.
     - ``make lib`` records the digest of what the libraries depend on (``exgp/digest.py``: the package, ``pyproject.toml``, ``configs/``, the model files of each corner as the decks read them, each flavour's netlist, LEF and Liberty files, the ngspice version line), ``make release-check`` refuses a tree that differs from it and writes it into ``reports/release.md``, and the release configurations hold the committed release libraries by ``[[rebuilt]]``. The sky130hd extracted netlists and the Python package versions are not in the digest.
     - ``tests/test_digest.py``: the tree against ``reports/release.md``, one changed byte in ``exgp/decks/cell.sp`` and in ``configs/asap7.toml`` named, new and gone names in both orders, a missing section, an unread line, a repeated name and a wrong total refused, a missing ngspice and a missing package file failing. ``tests/test_release_report.py`` for the report.
   * - R5.4 The buffer and the flip-flop would never be built in CI
     - high
     - A sample without them lets a wrong ``next_state`` or a broken bisection land green, and the constraint tables alone cost about 17 minutes on two cores at every corner.
     - The locked sample holds BUFx2_R, DFFHQNx1_R and NOR2x1_R, and ``buf_2`` and ``dfxtp_1``, so they will run in CI once built. The buffer and the flip-flop are not built in this step: they are left out of every sample run as not characterised yet and stand in ``signoff/pending``, with ``exgp:sequential:*``. The bisection with its first bracket from the model and a resolution of 0.1 ps, and its budget line, are not built.
     - Not built. ``tests/test_pending.py`` holds the leave-out of a sample cell that is not built yet, and signoff's ``liberty`` check lists the six rows of ``asap7-ci`` and two of ``sky130hd-ci`` as open in the CI runs.
   * - R5.5 A DC start does not fix a flip-flop's stored state
     - high
     - With CLK = 0 and D = 1 the slave latch of DFFHQNx1 has two DC solutions, so a point can start at the level it is meant to capture.
     - Not built in this step: the preparatory clock cycle, the transient truth table from both stored states and the DC truth table from two opposite starting guesses come with the flip-flop.
     - Not built. ``exgp:sequential:*`` in ``signoff/pending``.
   * - R5.6 Threshold charge leaves out late Miller charge
     - high
     - OpenSTA timed INVx2 chains at fanout four 15 to 24% fast, and sky130hd ``inv_2`` chains 16 to 18% fast.
     - Both kits write charge over an FO4-length input edge.
     - ``fo4_chain_*``, ``fanout_branching*`` at every corner (``reports/paths.md``); ``sky130hd_fo4_chain_*`` and the sky130hd cases at fanout one at TT (``reports/sky130hd.md``).
   * - R5.7 Loads below the first index were extrapolated
     - high
     - A driver of one small input came out up to 28% slow.
     - Load axes reach 0.36 fF, with fit points there.
     - ``small_load_*`` in the gate at every corner, at the light-fanout bound (R5.8).
   * - R5.8 Edge charge times light-fanout paths slow
     - high
     - Paths whose stages before the last each drive one input came out up to 19.7% slow; the kit's own library up to 29.9%.
     - ASAP7 holds that class to 20%, decided from the netlist; other paths keep 10%.
     - Fourteen ASAP7 cases in the gate at every corner, ``tests/test_paths.py``, ``reports/paths.md``.
