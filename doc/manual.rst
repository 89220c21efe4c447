exgp reference manual
=====================

exgp writes NLDM Liberty libraries for the standard cells of a kit from its own ngspice runs of the kit's netlists. One command characterises a kit at one corner.

.. code-block:: sh

   python -m exgp run --kit asap7 --corner tt [--cells INVx2 NAND3xp33] [--build build]
   python -m exgp run --kit sky130hd --corner tt --build build/sky130hd

The cells default to ``[run] cells`` of ``configs/<kit>.toml``, each in every flavour of ``[run] flavours``. For ASAP7 these are INVx2, NAND3xp33, NOR2x1, AOI22xp5, XOR2xp5 and MAJIxp5 in R, L and SL, 84 arc states written as one library per flavour. For sky130hd they are ``inv_2``, ``nand3_1``, ``nor2_1``, ``a22oi_1``, ``xor2_1`` and ``maj3_1`` in the kit's one flavour. A name with its flavour suffix (``INVx2_ASAP7_75t_R``) or the kit's full name (``sky130_fd_sc_hd__inv_2``) is taken as it is. ``--kit`` must name the kit of the configuration.

The configuration is checked in full before the first ngspice run, by every command that reads it. Every table and key of the configuration must be present with its type and inside its range, and an unknown table or key is an error. The few keys that may be left out are checked when they are given. The plan, study and pin-capacitance positions are checked against the index grids of the cells as soon as the kit has been read. An error names the file and the key. The schema and its ranges are in ``exgp/config.py``.

Kits
----

Every fact of a kit is in its description, ``configs/kits/<kit>.toml``, which only ``exgp/kit.py`` and ``exgp/netlist.py`` read. A kit that has no description, and a description with a key missing or of the wrong type, is refused before any ngspice run.

.. list-table::
   :header-rows: 1

   * - Key
     - ASAP7
     - sky130hd
   * - ``corners``
     - tt, ff, ss, named TT, FF and SS in the kit's files
     - tt, ff, ss, named ``tt_025C_1v80``, ``ff_n40C_1v95`` and ``ss_100C_1v60``
   * - ``flavours``, ``cell``
     - R, L, SL; ``{kind}_ASAP7_75t_{flavour}``
     - one flavour ``hd``; ``sky130_fd_sc_hd__{kind}``
   * - ``reference_inverter``
     - INVx2, whose FO4 transition sets S0 and whose effort line gives tau
     - ``inv_2``
   * - ``chapter_kinds``, ``stages``
     - INV, NAND, NOR and XOR kinds such as NAND3xp33; every cell one stage
     - ``inv``, ``nand``, ``nor`` and ``xor`` kinds such as ``nand3_1``; ``maj3_1`` two stages
   * - ``[devices]``
     - ``nmos_<vt>`` and ``pmos_<vt>`` of each flavour, instances with prefix N, sized by ``nfin``
     - ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8_hvt``, subcircuits with prefix X, sized by ``w`` in microns
   * - ``library``
     - ``exgp_asap7sc7p5t_{flavour}_{corner}``
     - ``exgp_sky130_fd_sc_hd_{corner}``
   * - ``units``
     - 1ps and 1,ff
     - 1ns and 1,pf
   * - ``supplies``
     - VDD and VSS
     - VPWR and VGND, with the body pins VPB and VNB tied to them
   * - ``models``
     - the card ``7nm_<CORNER>.pm`` and the compiled BSIM-CMG, which ``.spiceinit`` loads with ``osdi``
     - the section of the corner in ``libs.tech/combined/sky130.lib.spice``, and ``ngbehavior=hsa`` and ``ng_nomodcheck`` in ``.spiceinit``; ``others`` names ``libs.tech/ngspice/sky130.lib.spice``, which only the model-set study runs, with the one warning line that its device subcircuits print
   * - ``netlist``
     - the kit's ``asap7sc7p5t_28_<flavour>.sp``, the cell with its ``PM_`` subcircuits, devices renamed from M to N without ``W=``
     - ``build/extracted/<cell>.spice``, written from the kit's layout with capacitances by ``signoff extract signoff/sky130hd.toml``
   * - ``liberty``, ``lef``
     - ``$FLOW_HOME/platforms/asap7``
     - ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd``

The models of a sky130 corner are written out as the ``.param`` and ``.include`` lines of its section, with absolute paths, into ``build/.../netlists/models.sky130hd.<corner>.spice``, which the decks include. ngspice reads that file in under a second, where a ``.lib`` card of the whole library takes 6 to 11 CPU seconds per process. An extracted netlist that is missing stops the run before any ngspice run, naming the command that writes it. ``make lib`` and ``make test`` run the extraction first.

The model, the plan and every internal figure are in ps and fF. The kit's index grids are read in the header's units and converted, and the writer divides by the same factors, so a library keeps its header's units. A header whose units differ from the description's is refused.

Flow
----

.. list-table::
   :header-rows: 1

   * - Stage
     - Input
     - Output
   * - Kit view
     - shipped Liberty of the flavour and corner, LEF
     - header fields, the cell's index grids, area
   * - Netlist view
     - the kit's netlist (see Kits)
     - ``build/netlists/<cell>.sp``, the cell as simulated
   * - Logic
     - DC operating point of every input vector
     - truth table, function, arc states with sense and side state
   * - Pin capacitance
     - one transient per input pin and edge at 20 ps and the smallest index load, the other inputs at the pin's first side state
     - the charge drawn up to the input's delay threshold, over the input ramp and over the whole transient
   * - Effort slew
     - the reference inverter of the flavour at four times its charge up to the delay threshold
     - S0, the index slew nearest the FO4 output transition
   * - Written capacitance
     - with ``[pincap] written = "edge"`` (both kits), the pin-capacitance transients again at the first index slew at or above the FO4 transition, where that slew is not 20 ps
     - ``rise_capacitance`` and ``fall_capacitance`` from the charge over the input ramp, or with ``"threshold"`` up to the delay threshold, ``capacitance`` the larger of the two
   * - Arc runs
     - the reference plan (``doc/method.rst``) or the transfer plan of every arc state
     - delay and transition of both output edges
   * - Fit
     - the arc runs
     - a model per arc state, edge and quantity, and the refined grid
   * - Holdout and gate
     - direct runs at unseen points
     - the arc states that pass, and the leave-outs
   * - Write
     - the cells with no leave-out
     - ``build/lib/<corner>/<library>.lib``, named by the kit description
   * - Reports
     - the whole run
     - ``build/reports/run.<corner>.json``, ``misses.<corner>.csv``, ``holdout.<corner>.csv`` and the histograms

The header of each library comes from the one shipped file that ``[headers]`` names for its flavour and corner (the INVBUF file of that flavour and corner). The fields taken over are the units, the delay and slew thresholds, ``slew_derate_from_library``, the nominal process, voltage and temperature, ``voltage_map``, the operating conditions with their name, whose voltage and temperature set the corner, and the design-rule defaults ``default_max_transition``, ``default_fanout_load`` and ``default_output_pin_cap``. A missing field or file stops the run with its name, and so does a temperature outside -40 to 125 C. A missing file is reported with ``PDK_ROOT`` or ``FLOW_HOME``, the variable it was looked for under.

Every other shipped file that holds a cell of the library must agree with the named file in the units, thresholds, derate, nominal values, ``voltage_map`` and the process, temperature and voltage of its operating conditions, or the run stops naming both files and the field. A difference in names only is written to ``kit_header_notes`` of ``run.<corner>.json`` and is not an error: the name of the operating conditions (``FF_0.77_0`` in the SIMPLE RVT FF file against ``PVT_0P77V_0C``), the ``input_voltage`` and ``output_voltage`` groups, which only the INVBUF and AO files have, and the design-rule defaults (4000 ps of ``default_max_transition`` in the SIMPLE files against 320 ps, the last index slew of every cell). Links are resolved before files are compared, so the SIMPLE RVT FF file of 211120, a link to that of 250407, is read once. A cell whose index grids differ between two files is refused. All of this is decided when the kit is read, before the first ngspice run.

The truth table takes an output within 10% of a rail as a logic level. A cell whose output lies between for any vector is refused.

Build folder
------------

Every command works in one build folder (``build`` unless ``--build`` names another). A command first checks its configuration, the kit and the corner, then makes the folder, writes a probe file into it and takes the lock ``BUILD/.exgp.lock``. A folder that cannot be written and a folder that another exgp command holds are refused in one line, before any ngspice run. The refusal of a held folder names the process, its command and its start time. The lock is released when its process ends, however it ends.

A run records each cell it characterised, written or left out, in ``BUILD/cells/<corner>/<cell>.pickle`` with its tables, header, misses, holdout values and report entry. The libraries, ``misses.<corner>.csv``, ``holdout.<corner>.csv``, ``run.<corner>.json`` and the models of the corner are written from these records.

.. list-table::
   :header-rows: 1

   * - Run
     - Libraries and reports of the corner
     - Models of the corner
   * - the configured cells (no ``--cells``)
     - replaced whole; a library of which no cell is written is removed, and the records of other cells are deleted
     - replaced
   * - some cells (``--cells``)
     - the libraries of their flavours are written again with these cells replaced and every other cell of an earlier run kept; a cell now left out leaves its library, and a library left with no cell is removed
     - the models of these cells replaced, those of the other cells kept

A run of some cells is refused before any ngspice run when a library it would write again holds a cell of which the folder has no record, which an older exgp leaves behind, or when a kept cell was written under another header or characterised on another model card. A build folder serves one kit, which the first command that writes for a kit records in ``BUILD/.exgp.kit``, because its reports and models are named by corner alone. A command of another kit in that folder is refused, so ``make`` gives sky130hd ``build/sky130hd``. Its summary ends with the number of cells replaced and kept, and ``run.<corner>.json`` lists them under ``run_cells`` and ``kept_cells``. Where a transfer at this corner needs a prior of a cell that the run does not hold, the prior is taken from the models that an earlier run saved at this corner. The tau of every flavour and of its prior's flavour comes from the effort-line points of that flavour's reference inverter, which the run measures whether or not the inverter is among its cells. A run at FF or SS that takes priors from TT refuses them when they were made on another TT model card than today's.

A cache entry ends with its CPU seconds, the SHA-256 of the log and that line, and an end line. An entry that is cut short or whose digest does not match its content is run again, and the run reports it among ``damaged_cache_entries``.

Decks and sessions
------------------

The deck templates in ``exgp/decks/`` are plain SPICE filled by ``string.Template``. ``cell.sp`` holds the circuit of one cell, with a PWL source on every input and an ideal load, and ``truth.point``, ``pincap.point`` and ``arc.point`` hold the control lines of one point (``alterparam``, ``reset``, ``op`` or ``tran``, ``meas`` and one ``echo`` result line). A point is one operating point or one transient.

``exgp run`` starts one ngspice process per cell and corner in pipe mode (``ngspice -p``), in its own folder ``build/run/<cell>_<corner>/`` with a ``.spiceinit`` that loads the OSDI BSIM-CMG and sets ``num_threads=1``. The process sources the cell's circuit once and is fed every round of that cell: the truth table, the pin capacitance, the FO4 run, the fit points, each window extension, the transfer and fallback rounds and the holdout. The processes of different cells run side by side, at most one busy process per core. Every line that a process prints goes to ``<cell>.log`` in its folder. A round ends with an ``echo`` of a marker line. A process that ends before its marker, a point whose output fails the log check, and a result line that does not parse fail the cell with the log's path. Its later rounds are skipped, the cell is left out with that reason, and the other cells finish. The commands of the checks and studies (``check-effort``, ``check-pincap``, ``study-pincap``, ``path`` and the device and ``.ac`` runs of ``effort``) run their own decks in batch mode, one session per cell or case.

Every input has a PWL source. The switching input ramps at 5 ps over ``slew * derate / ((upper - lower) / 100)``, which is 1.25 times the index slew for ASAP7. The load is an ideal capacitor. Delay is taken between the input and output threshold crossings, and transition between the slew thresholds divided by the derate.

Every output is read in full. A warning or error fails the point, except the kit's four model parameters that the OSDI model ignores (``version``, ``coremod``, ``capmod``, ``nseg``) and a failed measurement of the deck's own names, which marks its point as missing. A missing point, or an output more than 1% of VDD from its final rail at the stop time, doubles its window, at most three times. A point that still fails gets no value, and its arc state is left out.

Each point is cached in ``build/cache/<key>.point`` under the SHA-256 of the cell's circuit with every include inlined, the point's own control lines, the ``.spiceinit`` text, the ngspice version line and the ``.osdi`` bytes. A point that a later round needs again, such as a fit point that a fallback repeats, is read from the cache. An entry holds the point's output, its CPU seconds and an end line, and is written under a temporary name and renamed when complete. An entry without its end line or CPU line, or whose output fails the log check or does not parse, is reported as damaged and run again. A batch session is cached whole in ``<key>.log`` by the same rules.

While a run goes on, each cell prints a line on standard error as each round ends (the round, the points run and reused, and the CPU seconds of the points run), and the run ends with a summary line. ``run.<corner>.json`` records the ngspice processes started per cell and corner. Ctrl-C ends a command with one line naming the rounds that were finished.

Liberty writer
--------------

The model of every table of a cell is evaluated on its shipped index grid, whose first load is first halved until it lies at or below the smallest first load of the grids of the configuration's cells (``extended_loads`` in ``exgp/liberty.py``). That floor is 0.36 fF for ASAP7, below one input of the smallest written pin (0.38 fF, NAND3xp33 pin A at TT), so a driver of one small input is looked up inside its table and not extrapolated; INVx2 gains 0.36 and 0.72 fF and NOR2x1 0.36 fF. Every sky130hd grid begins at 0.5 fF and gains nothing. Every shipped point is kept, and the added loads are predicted, refined and gated like the shipped ones. The midpoint of each interval is then compared with the linear interpolation of its neighbours along both axes, on grid lines and on the lines through cell centres, and each cell centre with its bilinear interpolation. A midpoint whose error exceeds a quarter of the bound (5% or 2 ps, whichever is larger) is added to its index, and the check repeats up to 13 points per axis. An axis held at 13 points with a midpoint still over is noted in ``run.<corner>.json``. All tables of a cell share the refined grid through one ``lu_table_template``.

Each cell has its area from the LEF, ``pg_pin`` groups for VDD and VSS, its input pins with capacitance, and the output pin with ``function`` and one ``timing`` group per arc state (``related_pin``, ``timing_sense``, ``timing_type : combinational``, ``cell_rise``, ``rise_transition``, ``cell_fall``, ``fall_transition``). A pin with several side states of one sense gets a ``when`` on each and a default group without ``when`` that holds the slowest side state point by point. A pin with a single side state gets one group without ``when``. Numbers are written with four decimals in a fixed order, so equal runs give equal files.

The design-rule limits are the ends of the range that was characterised, not table values. Refinement adds only midpoints, so these ends are those of the cell's shipped grid.

.. list-table::
   :header-rows: 1

   * - Attribute
     - Placed on
     - Value
   * - ``max_capacitance``
     - the output pin
     - the largest load of the cell's written ``index_2``
   * - ``max_transition``
     - every input pin and the output pin
     - the largest slew of the cell's written ``index_1``
   * - ``default_max_transition``, ``default_fanout_load``, ``default_output_pin_cap``
     - the library
     - the kit's header of the flavour and corner

The output's ``max_transition`` bounds the slew that the output drives onto its net, and every input on that net was characterised only up to the last ``index_1`` slew. The largest value of the transition tables is not used, because it would let a driver hand its loads a slew outside their tables.

A cell is written only when every arc state has a model. A missing arc state leaves the whole cell out, because a default arc or the other sense of the pin would otherwise hide it from STA.

Corners
-------

``make lib`` characterises TT, FF and SS in that order in one build folder, each with ``exgp run --corner``. A corner takes the kit's model card of that corner (``7nm_FF.pm`` at 0.77 V and 0 C, ``7nm_SS.pm`` at 0.63 V and 100 C, the voltage and temperature of its named header), and measures logic, pin capacitance and S0 afresh. Which flavours try a transfer at each corner is ``[transfer.choice]`` (below); FF and SS read the TT models that the TT run saved in ``build/models/tt.pickle``, and a run at FF or SS with a transfer in its choice fails when that file is missing or holds another corner. The gate runs on every arc state at every corner. The acceptance sweep runs on every arc state at TT and, at FF and SS, on the pins and senses of the arc states that ``[holdout.acceptance_sample]`` names without their flavour, one of each cell, in every flavour, and on the pin and sense of every transfer arc state whose worst gate point used more than half of the bound, after which the cell is gated again with those points. The libraries go to ``build/lib/<corner>/``, and the misses test, the histograms and signoff's ``reference`` check run at every corner.

sky130hd runs TT, FF and SS in that order into ``build/sky130hd``, every corner in reference mode on the cell's own grid of that corner (the slew axis ends at 1.5 ns at TT and FF and at 5.0 ns at SS). Its kit's FF and SS tables were not made with ``libs.tech/combined``, the model set that signoff fixes for sky130. ``python -m exgp study-models --kit sky130hd --corner CORNER --reference build/signoff/sky130hd/models/reference.CORNER.csv`` measures that. It draws ``[study.models] positions`` grid positions of the written cells from signoff's comparison with the kit, with ``[study.models] seed`` and without default arcs over several side states, runs each position's four tables directly on the kit's model set and on the other one of ``[models] others``, and writes the medians against the kit's tables overall and per table to ``build/sky130hd/reports/models_study.CORNER.md``. A corner whose cause is the model set is named in ``[kit_comparison] unlike_kit`` with its measured reason, and ``python -m exgp kit-median`` then holds the median of signoff's ``models/reference.CORNER.csv`` to ``[kit_comparison] bound_pct``, 20%, twice the specification's 10% for extracted netlists. signoff itself refuses ``unlike_kit`` on a corner that the locked limits define, so its ``reference`` check at such a corner would need a pending row starting with ``tool:``.

In the release build of ``reports/release.md`` (``reports/sky130hd.md``) FF was 19.96% from the kit over its written cells, within that bound by 0.04 points but over the 10% of signoff's ``reference`` check, and the gate left out ``inv_2``, the reference inverter, and ``xor2_1``. SS wrote no cell. Both corners are left out whole and stand in ``signoff/pending``. The runs still write their libraries and reports into the build folder, and the misses test holds their leave-outs.

Transfer mode
-------------

A flavour and corner is characterised in transfer mode when ``[transfer.choice]`` names a plan, a slew axis and a correction for it, and in reference mode when it says ``"reference"``. The choice is made by ``exgp study --transfer`` (``doc/method.rst``). The prior of an arc state is the model of the same arc state in the reference flavour at TT for L and SL at TT, and in the same flavour at TT for every flavour at FF and SS. Only arc states whose prior passed its own gate serve as priors; the others run in reference mode.

The transfer plan is h = 1 and h = 4 at the flavour's own S0 and the listed positions of ``[transfer.plans]``, at most ``most_points`` points in all, every one of them a point of the reference plan (the configuration check refuses any other). The prior is scaled in time by the ratio of the two tau, the mean delay slope of the reference inverter per unit h at S0 over both edges, here and at the prior. On the ``scaled`` slew axis the prior is taken at the slew divided by that ratio, on the ``unscaled`` axis at the same slew, and the load at the same h. Either way a slew or load past the range of the prior's own fit points is moved onto the end of that range, and the prior refuses to be evaluated outside it. The ``offset`` correction fits a + b S + c h + d S h to the new points by least squares, ``gain`` adds a multiple of the scaled prior to those four terms, and ``none`` fits neither. A Gaussian process with length scales of at least ``shortest_length_scale`` takes the rest.

An arc state that a ``[[fallback]]`` entry of ``configs/asap7.toml`` names with its corner runs in reference mode from the start. An entry holds the error and the check that found the transfer model out of bound (today the development sets of ``exgp study --bias``), with the half of the split that the arc state's cell lies in: the study makes its entries on the choosing half, and an arc state of the held-out half that misses is entered the same way, as a miss like any other. The configuration check refuses an entry for a flavour and corner that ``[transfer.choice]`` already runs in reference mode. ``run.<corner>.json`` lists the entries of its corner under ``fallback_entries``. An arc state whose transfer model misses its gate is characterised once more in reference mode, and its cell is gated again on the new grid. The transfer's points are points of the reference plan and are read from the per-point cache, so a fallback runs the reference plan's 23 fit points in all, of which only those the transfer did not run are new. A transfer arc state that misses on the new grid goes the same way, until none does. An arc state is left out only if it misses in reference mode. ``run.<corner>.json`` holds, per arc state, the first and final mode with its fit points, new fit points and the transfer's holdout points (``arc_state_modes``), the transfer gate of every arc state, the list of fallbacks and the ngspice CPU seconds of the distinct points each flavour used (``ngspice_cpu_seconds_by_flavour``). ``exgp corners`` puts these in ``build/reports/corners.md``, and with ``--reference-runs`` beside those of a reference-mode run.

The studies hold only for the model card they ran on. ``[study] cards`` records, per corner, the SHA-256 of the card as the decks read it: the card, or the section of the model library with every file it includes, and the compiled model that ``.spiceinit`` loads. A run whose card differs, or whose corner has no digest, takes reference mode for every flavour and runs the acceptance sweep on every arc state, and says so in one line on stderr and under ``model_card`` in ``run.<corner>.json``. A corner that transfers from the reference corner needs the studied card there as well. This holds until the studies have run on the new card and its digest is recorded.

Sampling plan
-------------

``[sampling]`` of the configuration sets the plan of fit points per corner. ``score`` names, per corner, either ``fixed`` (the points of ``[plan] reference`` in reference mode and the chosen transfer plan in transfer mode, as ``exgp study --sampling`` left every corner today) or one of the loop's four scores, with that corner's ``threshold``. The loop (``exgp/sampling.py``, ``sample`` in ``exgp/characterise.py``) starts each arc state from its seed: in reference mode h = 1 and h = 4 at S0 and the positions of ``seed`` (the four corners of the index box and the midpoint of the last slew interval at two middle loads, 8 points), with the points of a transfer that fell back; in transfer mode the chosen transfer plan. Each round fits every arc state that has not stopped, the first round as ``[model]`` fits it and each later one with the optimiser started once from the kernels of the round before, scores the candidates and runs the ``per_round`` highest of every arc state of a cell in the cell's one ngspice process. The scores are:

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - ``score``
     - Candidates
     - Value held against the threshold
   * - ``spread_and_bias``
     - every grid point and cell centre of the grid refined on the arc state's own models, not yet run; the two of a round a grid interval apart
     - the highest over the candidates of the larger of the predictive deviation times w(h) over the bound (the worst of both edges and quantities) and the gate's bias score (``[holdout] bias_score``)
   * - ``bias``
     - every grid point and cell centre of the kit's grid a grid interval from every point run and from each other
     - the highest bias score over the candidates
   * - ``plan``
     - the points of ``[plan] reference`` not yet run, ranked by the bias score
     - the highest bias score over the candidates
   * - ``checked``
     - as ``plan``
     - the share of the bound by which the model of the round before missed the points of the last round, the worst of both edges and quantities; none before the first round

An arc state stops when that value falls below the threshold, except at its seed in reference mode; at ``reference_limit`` points in reference mode (the fixed plan's count, 23 for ASAP7 and 36 for sky130hd); at ``transfer_limit`` points in transfer mode, where a transfer that has not stopped falls back to reference mode with its points carried over; or when no candidate is left, which the run prints. A point that fails leaves its arc state out with its error, and a cell process that dies in a round fails its cell only. ``run.<corner>.json`` holds per cell under ``loop`` each arc state's seed count, rounds, stop, last value, CPU seconds of its round fits and history (points run, value, CPU seconds, stop per decision). The configuration check refuses a seed that leaves no round under ``reference_limit``, a transfer plan over ``transfer_limit``, an unknown score and a threshold that is not above 0.

``python -m exgp study --sampling --kit KIT --corner CORNER`` (``exgp/sampling_study.py``) compares the fixed plan with each score at every threshold of ``[study.sampling] thresholds`` on the development set of ``exgp study --bias`` with the fixed plan's own points. It runs the loop once per score at the least threshold and stops each arc state at the first decision below each larger one, fits each arc state as the run fits it on the points it keeps, and counts the arc states over the bound on each half of the split. It takes the candidate of least CPU seconds (the points at the cell's mean ngspice CPU per point, and the round fits) among those that leave no more arc states of the choosing half over the bound than the fixed plan at less CPU, and says whether it leaves no more of the held-out half over the bound. It writes ``build/reports/sampling.<kit>.<corner>.md`` and ``.csv`` and prints the ``[sampling]`` entries; ``make sampling-report`` puts the four reports into ``reports/sampling.md``. The side state's sibling model as its prior, which the architecture names as a further choice of this study, is not built (``signoff/pending``).

Holdout and gate
----------------

Every written arc state is run again directly at points that its plan never used, through the same sessions and cache. The points of one pin and sense are shared by all its side states, so a default arc can be compared with the slowest of them at each point.

.. list-table::
   :header-rows: 1

   * - Set
     - Points
   * - Gate
     - the centres of the written grid's cells in the last slew interval at the smallest and the largest load; the 2 grid points or cell centres of largest predictive deviation over the bound (the worst of both edges and both quantities at each point), each at least one grid interval from those centres; and the 2 of largest bias score (``[holdout] bias_score``), at least one grid interval from the centres and from each other
   * - Acceptance
     - 12 points drawn with ``[holdout] seed`` uniformly in (ln S, ln C) off the grid lines in both axes, and the centre of every cell in the last slew interval and in the last load interval
   * - Dense (``--dense``)
     - every grid point and cell centre that the plan did not use

The acceptance set runs on every cell of every flavour at TT, and at FF and SS on the sample of ``[holdout.acceptance_sample]`` and on transfer arc states near the bound (see Corners). At each point the model itself and the written table through bilinear lookup (linear extension outside, as OpenSTA does) are compared with ngspice for the delay and transition of both edges. A default arc is compared with the largest delay and the largest transition of its side states at the same points. The bound is 5% or 2 ps, whichever is larger, on the worst point. A written transition of zero or less is a defect.

Positions on the written grid count a cell centre half way between two entries, and two points are one grid interval apart when they differ by at least one entry in slew or in load. The predictive deviation looks where the residual's Gaussian process is unsure, which is not where the mean model is biased, so two of the six points follow a bias score instead. The ``disagreement`` score is the difference, over the bound, between the arc state's model and a second model fitted to the same points, the worst of both edges and quantities. In reference mode the second model takes ``[holdout] alternative`` (the other of the two models that the plan study ranked best), and in transfer mode it is the same transfer on the other slew axis. The ``leave_one_out`` score weights the leave-one-out shares of the ``bias_neighbours`` nearest fit points by inverse square distance on ln axes scaled to the grid's span. Each fit point is left out by refitting with the residual's fitted kernel held, and the two points of the effort line are never left out. ``exgp study --bias`` chose the score (``doc/method.rst``).

An arc state that misses, or a default arc that misses, leaves its cell out whole. The gate's seed is never used for a choice of plan, basis, kernel or bias score. A change of plan, basis, kernel or gate made after a gate miss must come with a new gate seed.

The studies split every development set by cell into a choosing half and a held-out half, with ``[study.recall] split_seed``. The split is the same at every corner and whatever cells a command runs: within each flavour half of the cell kinds choose, and with two flavours or more every kind has cells on both sides (``exgp/split.py``). The side states of a pin and sense, which share their points, and a cell's priors at the other corners stay on one side. ``exgp study --transfer`` chooses on the choosing half and shows the held-out half beside it. ``exgp study --bias`` chooses the bias score and the ``[[fallback]]`` entries on the choosing half, and writes ``build/reports/recall.<kit>.<corner>.md`` from the held-out half. That report gives the verdict per transfer flavour, the gate's recall per mode, and its recall on planted biases. The verdict counts the held-out arc states over the bound in transfer mode after the gate's fallback and in reference mode with the fixed plan, and transfer stands only where it leaves no more. The recall per mode counts the held-out arc states that miss on the development set and how many the run's gate flags. The planted recall covers today's gate and two larger ones, with their points and CPU seconds. A recall over fewer than 20 cases is printed as not measured.

Every compared value is written to ``build/reports/holdout.<corner>.csv``. Histograms of the table's error over the bound, one per flavour and output edge, are written as PNG and CSV with a summary of the worst and the median. ``python -m exgp histograms --reference build/signoff/asap7/models/reference.tt.csv`` writes a second set from signoff's comparison with the kit's tables, in percent of the kit's value (``reference.<corner>.*``) and as a share of the bound at the kit's value (``reference.<corner>.share.*``). Both are printed side by side, because a kit value near zero turns a difference well inside the bound into a percentage of several thousand.

Effort report
-------------

``python -m exgp effort --kit asap7 --corner CORNER`` reads the effort lines that ``exgp run`` leaves in ``build/reports/effort/<cell>.<corner>.csv``, and ``python -m exgp effort --kit sky130hd --corner tt --build build/sky130hd`` those of the sky130hd build. The release build and CI make the ASAP7 report at TT, FF and SS, because the path cases take their estimates from the report of their corner, and check it at TT. Each line holds the delay of one arc state and output edge at S0 for the loads C_in and 4 C_in, taken through the same prediction as the written tables, for every arc state that has a model, written or left out. The report gives per arc state and edge

.. math::

   s_0 = \frac{t_4 - t_1}{h_4 - h_1}, \quad s_1 = t_1 - s_0 h_1, \quad g = s_0 / \tau, \quad p = s_1 / \tau, \qquad h = C_\mathrm{load} / C_\mathrm{in}

and the mean of both edges. tau is the mean of the rise and fall s0 of the flavour's reference inverter (eq. 27 of the chapter), INVx2 or ``inv_2``, and p_inv is the mean of its s1 over tau (eq. 29).

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - C_p / C_in
     - C_p from an ``.ac`` run at the output node with the inputs held (``exgp/devices.py``), at ``[effort] output_capacitance_hz``, C_in the written capacitance of the related pin
   * - Chapter g and p
     - Tables 1 and 2 of the chapter for the inverter, NAND, NOR and two-input XOR kinds that ``chapter_kinds`` matches, once with gamma = 2 and once with gamma measured as the ratio of nMOS to pMOS saturation current per unit of size. AOI22xp5, MAJIxp5, ``a22oi_1`` and ``maj3_1`` have no estimate in the chapter.
   * - Vt per flavour and device type
     - a drain-current sweep of the kit's device (``[devices]``) at \|V_DS\| = 50 mV, the tangent at maximum transconductance extrapolated to zero current, less V_DS / 2
   * - kappa
     - eq. 19 with that Vt and the corner's VDD, and measured as tau / (R_inv C_inv), with R_inv the eq. 17 channel resistance at V_GS = VDD and \|V_DS\| = 10 mV of the reference inverter's devices of that type and C_inv its input capacitance

The drain-current figures are given per unit of the kit's size measure, and R_inv divides the resistance per unit by the sum of the measure over the inverter's devices of that type, which the reference inverter's netlist gives.

.. list-table::
   :header-rows: 1

   * - Kit
     - Size measure
     - Swept n and p devices
     - Reference inverter, n and p
   * - ASAP7
     - ``nfin``, fins
     - 3 fins each, L = 20 nm
     - 6 and 6 fins
   * - sky130hd
     - ``w``, microns under the models' ``.option scale=1e-6``
     - w = 0.65 and 1, l = 0.15
     - 1.3 and 2 microns

``maj3_1`` is a majority stage followed by an output inverter, so its arcs are positive and its g and p are those of the whole cell, reported beside "whole cell of 2 stages" in place of an estimate. A cell of several stages must have arcs of the sense that its count of inverting stages gives, and the report fails otherwise. ASAP7 reads C_p at 1 kHz. The internal nodes of ``a22oi_1`` have corners down to a few hundred Hz, and its C_p at 100 Hz differs from that at 1 kHz by up to 0.23%, so sky130hd reads C_p at 1 Hz, where ``a22oi_1`` holds within 0.001% a decade either side.

The kappa figures and the chapter's estimates are reported and are not pass marks. The report is written to ``build/reports/effort.<corner>.csv`` (arc states), ``effort_flavours.<corner>.csv`` (tau, p_inv, gamma, Vt, kappa) and ``effort.<corner>.md``. ``reports/effort.md`` is a short copy with the run that made it.

``python -m exgp check-effort --kit asap7 --corner tt`` (with ``--kit sky130hd --build build/sky130hd`` for the second kit) is the report's own check. A separate deck (``exgp/decks/effort.sp``) drives two copies of the cell from one input ramp at S0, one loaded with C_in and one with 4 C_in, so the check simulates exactly the two efforts of the report's line. It computes g and p afresh, with tau from the same run of the flavour's reference inverter, and fails when a reported g or p of a sample arc differs from its own by more than ``[effort] tolerance`` of the fresh value. The sample (``[effort] sample``) holds one arc state of every cell and flavour, chosen where the rise and fall g or p differ by more than twice the tolerance so that a swapped edge shows, and for ASAP7 it holds NAND3xp33_R pin A, which the planted s0/s1 fault touches. A missing or garbled report row fails the check. ``--all`` checks every arc state of the report.

Pin capacitance check
---------------------

``python -m exgp check-pincap --kit KIT --corner CORNER`` checks the written input capacitance as a driver sees it, on every input of every written cell of ``[run] cells`` in every flavour. CI and the release build run it on ASAP7 at TT, FF and SS and on sky130hd at TT, because ``inv_2`` is left out at FF and SS and its written tables are the reference. The flavour's reference inverter, driven by a straight ramp at S0, drives n copies of the cell on that pin, with the other inputs at the pin's first side state and each copy loaded as in the pin-capacitance run. n is the smallest count of at least ``[pincap_check] least_copies`` that brings n times the pin's capacitance up to the first load of the INVx2 grid. The driver's delay and transition are compared with the written INVx2 tables at S0 and n times the written rise or fall capacitance, picked by the driver's output edge, and both are held to the arc bound, max(5% of ngspice, 2 ps). A pin that misses must stand in the pending list (``--pending``) as ``exgp:arc:CELL/PIN/capacitance/CORNER`` with the reason that the check prints. The check exits 1 on an unlisted miss, a listed error that differs, a listed pin that passes or was not checked, and on a missing or garbled input. It writes ``build/reports/pincap_check.CORNER.csv``, and the results are in ``doc/method.rst`` and ``reports/pincap_check.md``.

Paths
-----

A path case in ``tests/cases/paths/`` is a structural Verilog netlist of written cells and a TOML file with the input port, the output port, ``slew_ps``, ``load_ff`` (which may be 0) and the level of every side input under ``[levels]``. Off-path gates hang on the path nets as real loads. Every input on the output net is part of the path's load with ``load_ff``, and a case whose output carries neither is refused. A side pin is held by a side input directly or through side gates whose inputs are all held, such as the inverted operands of the carry chain. A case can name the Verilog file of another with ``netlist``, so that one netlist is timed at several input slews.

.. list-table::
   :header-rows: 1

   * - Case
     - Content
   * - ``every_kind``
     - INVx2, NAND3xp33, NOR2x1, AOI22xp5, XOR2xp5 and MAJIxp5 of R in a chain, with an off-path NAND3xp33
   * - ``branching``
     - a chain with branching effort 3.27 at its first stage and 2.15 at its third
   * - ``two_flavours``
     - a chain of L and R cells
   * - ``carry_20ps``, ``carry_80ps``
     - the carry path of a 4-bit ripple-carry adder (``carry_chain.v``), carry in to carry out through four MAJIxp5 of R on pin A, with the operands of bits 1 and 3 inverted by INVx2 side gates and the sum XOR2xp5 on every inner carry net, at 20 and 80 ps
   * - ``fo4_chain_R``, ``fo4_chain_L``, ``fo4_chain_SL``
     - five INVx2 of one flavour in a chain, each output loaded by the next stage and three more INVx2 inputs, the last by four, no port load, at 10 ps
   * - ``fanout_branching``
     - INVx2, NAND3xp33 pin A, NOR2x1 pin A, XOR2xp5 pin A, MAJIxp5 pin B and INVx2 of R, with an off-path XOR2xp5, INVx2, NAND3xp33 and NOR2x1 input on the first four inner nets and an INVx2 input beside 1 fF on the output, at 10 ps
   * - ``small_load_80ps``, ``small_load_320ps``
     - INVx2 into NAND3xp33 pin A into one INVx2 input of R, no port load (``small_load.v``), at 80 and 320 ps
   * - ``fanout_one_chain_R_10ps``, ``fanout_one_chain_R_80ps`` and the same for L and SL
     - INVx2, INVx2, XOR2xp5 pin B (A = 0), INVx2, XOR2xp5 pin B and INVx2 of one flavour, each output driving only the next stage and the last one INVx2 input, no port load, at 10 and 80 ps
   * - ``fanout_one_pair_R``, ``fanout_one_pair_L``, ``fanout_one_pair_SL``
     - INVx2 into INVx2 into one INVx2 input of one flavour, no port load, at 80 ps
   * - ``fanout_branching_ss``
     - ``fanout_branching`` with NOR2x1 in place of the MAJIxp5, which the SS library leaves out
   * - ``nand3_fanout_one_320ps``
     - INVx2 into NAND3xp33 pin A (B = C = 1) into INVx2 into one INVx2 input of R, no port load, at 320 ps
   * - ``aoi22_one_input_20ps``
     - INVx2 into AOI22xp5 pin B2 (A1 = A2 = 0, B1 = 1) into one INVx2 input of R, no port load, at 20 ps
   * - ``nor2_four_inputs_20ps``
     - INVx2 into NOR2x1 pin A (B = 0) into four INVx2 inputs of R, no port load, at 20 ps
   * - ``sky130hd_chain``
     - ``inv_2``, ``nand3_1``, ``nor2_1``, ``xor2_1`` and ``inv_2`` in a chain, all of them cells of the sky130hd CI sample, at 40 ps into 10 fF
   * - ``sky130hd_branching``
     - ``inv_2``, ``a22oi_1``, ``maj3_1``, ``nor2_1`` and ``nand3_1`` with three off-path pins on the first stage's output and two on the third's, branching effort 5.63 and 2.92, at 150 ps into 20 fF
   * - ``sky130hd_fo4_chain_20ps``, ``sky130hd_fo4_chain_80ps``
     - five ``inv_2`` in a chain, each output loaded by the next stage and three more ``inv_2`` inputs, the last by four, no port load, at 20 and 80 ps
   * - ``sky130hd_fanout_one_chain_20ps``, ``sky130hd_fanout_one_chain_80ps``
     - ``inv_2``, ``inv_2``, ``xor2_1`` pin B (A = 0), ``inv_2``, ``xor2_1`` pin B and ``inv_2``, each output driving only the next stage and the last one ``inv_2`` input, no port load, at 20 and 80 ps
   * - ``sky130hd_fanout_one_pair_20ps``, ``_80ps``, ``_320ps``
     - ``inv_2`` into ``inv_2`` into one ``inv_2`` input, no port load, at 20, 80 and 320 ps
   * - ``sky130hd_small_load_80ps``, ``sky130hd_small_load_320ps``
     - ``inv_2`` into ``nand3_1`` pin A into one ``inv_2`` input, no port load, at 80 and 320 ps

``python -m exgp path --kit KIT --corner CORNER [CASE ...]`` runs the cases named, each of whose cells must be of the kit, or else every case whose cells are all of the kit, on the libraries and effort report of the corner. The release build times every ASAP7 case at TT and FF, and at SS those without MAJIxp5_R. CI times the FO4 chains and the cases at light fanout at every corner (all but ``aoi22_one_input_20ps``, whose cell the sample does not hold), with the carry cases and ``fanout_branching`` at TT, ``fanout_branching`` at FF and ``fanout_branching_ss`` at SS, and every sky130hd case but ``sky130hd_branching`` at TT (``Makefile``); the release build times every sky130hd case at TT. CI runs its other checks first and then fails if a corner missed, naming it. A case that mixes kits is refused. It computes per stage g, h, b and p from the effort report and the written pin capacitances, and for the path G, B, H, F = GBH, the effort delay D_F, P, the estimate tau (D_F + P), the optimal stage effort F^(1/N) and the optimal stage count ln F / ln rho, where rho solves p_inv + rho (1 - ln rho) = 0 (lecture "Delay", section Logical Effort of Paths). OpenSTA reads the written libraries and the netlist through ``exgp/sta/path.tcl`` in two runs. The plain run sets the input transition, the load and ``set_case_analysis`` on the side inputs and nothing else, as a user runs it. It reports the max and the min analysis of the path for a rising and a falling input, and the delay calculation of every arc into each stage output. It then writes SDF, reads it back and must report the same max path, which needs the ``sdf_cond`` that the writer puts beside each ``when``. The commands and reports are in ps and fF (``set_cmd_units``), while the delay calculations and the SDF keep the libraries' unit of time, so a library in ns prints them with three more digits. The second run also disables every timing edge of a path instance that OpenSTA marks as disabled by a constant or by the conditional default, and reports the max analysis. Both runs fail unless case analysis leaves each stage exactly its sensitised arc. The plain run also fails unless every stage delay is that of the sensitised arc and every stage output slew is the largest (max) or least (min) output slew of the arcs into that pin.

OpenSTA takes the slew at a cell output from every arc into it, including the arcs that case analysis holds, and evaluates a held arc of a side pin at that pin's own slew. That slew is 0 ps on a held port and a few ps behind a side gate. The max analysis keeps the largest of these slews and the min analysis the least, while ngspice sees only the edge of the sensitised arc. On the carry chain the least slew at every carry output comes from a held arc of MAJIxp5 pin C, evaluated at 0 ps (a held port) or at 3.09 and 4.22 ps (behind a side INVx2), where the sensitised arc of pin A sees the carry's own edge of 20 to 80 ps. Every later stage is then timed with a sharper input than ngspice sees, so the min analysis comes out fast, most with a slow input ramp. In the release build of ``reports/paths.md`` (commit 29970dd, 2026-12-22) ``carry_80ps`` came out 10.14% fast in the min analysis on a rising input and 4.21% fast in the max analysis.

ngspice runs the same chain at transistor level from the kit's cell subcircuits (``exgp/decks/chain.sp``), with ideal wires, the same straight ramp and load, one session per case and each input edge from its DC point. A ``.nodeset`` at each cell output's logic level of the start vector avoids a singular first operating point in the AOI22xp5_L of ``two_flavours``, and ``rshunt=1e15`` gives the internal nodes of an XOR2xp5 held off by its side inputs a DC path, without which the carry cases warn of a singular matrix at FF. The gate is the specification's: the path delay of the plain run's max analysis within 10% of ngspice for every case and input edge, or within the light-fanout bound of the kit description (``[paths] light_fanout_bound_pct``, 20% for ASAP7, none for sky130hd) for a path at light fanout, one whose every stage before the last drives the next stage's path pin and no other input. The command decides the class from the case's netlist, and a kit's bound may be no wider than twice 10%; ASAP7's rests on the kit's own library missing 10% on the same paths (``doc/method.rst``, Pin capacitance). The min analysis and the run with the held arcs disabled are reported beside it and are not gated (design review R3.4). A third OpenSTA run, not gated either, reads the kit's own library of the corner in place of the written ones: the cells of the case cut out of the installed kit's Liberty files at run time (``Kit.shipped_cells``), each file with its own header, into ``build/paths/kit/CORNER/CASE/``, never committed. Its thresholds, units and operating conditions must equal the written library's. It reports the same max analysis against the same ngspice run. A miss fails the command, and it never stands in the pending list. The figures go to ``build/reports/paths.CORNER.csv`` and ``paths.CORNER.md``, with the arcs and input slews that set every stage output slew in both analyses.

``python -m exgp yosys`` maps ``tests/cases/designs/adder4.v`` with each written library (``exgp/yosys/map.tcl``) and proves the mapped netlist equal to its RTL with ``equiv_induct`` and with a SAT miter. Every mapped cell must be a written cell, no pin may be tied to a constant, and any warning in the log fails. ABC's default script maps with ``&nf``, which crashes on these libraries, so the script maps with ABC's ``map`` (``+strash;dc2;strash;dch,-f;map;topo``). The crash is reproduced from the repository root after a run with

.. code-block:: sh

   yosys -p "read_liberty -lib build/lib/tt/exgp_asap7sc7p5t_R_tt.lib; read_verilog tests/cases/designs/adder4.v; \
             synth -flatten -noabc -top adder4; abc -liberty build/lib/tt/exgp_asap7sc7p5t_R_tt.lib"

Yosys 0.69 exits with status 1 and ``ERROR: ABC failed with status B``. The ABC script that ``abc -nocleanup`` leaves behind, run alone in ``yosys-abc``, ends at ``&nf`` with a segmentation fault (exit status 139). ABC also warns that the libraries hold no buffer cell, which fails the command on every flavour. That warning is listed in ``signoff/pending``, and the tests hold the mapping and the proofs separately.

ABC derives no genlib from a library without a two-input AND, NAND, OR or NOR gate, and its ``map`` then stops with "The current library is not available", as on the L and SL libraries of the CI sample, which hold INVx2 and XOR2xp5 only. For such a library ``exgp/mapping.py`` finds the cell of each of Yosys's simple gates by evaluating the Liberty function over its inputs, writes a techmap file that puts the cell in the gate's place (``gates.v`` beside the log), and the script runs ``techmap`` with it in place of ``abc``. A gate that the library lacks stays in the netlist and fails the cell check. Such a library maps the parity tree ``tests/cases/designs/parity8.v`` (seven XOR2xp5 and one INVx2) and cannot map the adder. ``tests/test_paths.py`` maps every library of the build: the adder and the parity tree with R and sky130hd, the parity tree with L and SL, at every corner that is built.

Leave-outs and the pending list
-------------------------------

A part that a later check measured out of bound is entered in ``configs/<kit>.toml`` as an ``[[omit]]`` entry with ``name`` (a cell or an arc state), ``error`` (the measured error) and ``check`` (what measured it), and the run leaves it out. Every leave-out, by the gate, a failed point, the writer or the omit list, is written to ``build/reports/misses.<corner>.csv`` with its measured error. ``tests/test_misses.py`` fails when a left-out cell does not stand in ``signoff/pending`` as ``asap7:liberty:<cell>/<corner>/present`` with the measured error in its reason, or when that list names a cell that the run wrote. ``python -m exgp misses --kit asap7 --corner tt`` makes the same check from the command line.

A run of the CI sample (``--sample``) records in ``run.<corner>.json`` that its leave-outs stand under the CI configuration's name, ``asap7-ci`` or ``sky130hd-ci`` (``pending_name``), and the misses test and ``exgp misses`` read the key from there. A sample cell whose kind ``[run] cells`` does not name yet is left out with ``not characterised yet`` and no ngspice run.

A corner left out whole stands as ``<kit>:liberty:<corner>/present``, and its row then carries the measured error of every part that the run left out at that corner, because signoff refuses a cell's row at a corner that has no library.

``exgp run`` ends with the cells written and left out per library, and every left-out cell with each of its parts, the measured error and the check that measured it. It exits with status 1 when a requested cell is left out. ``--allow-missing`` makes such a run exit 0. ``make test`` and the build of the planted faults pass it, because the misses test holds every leave-out against the pending list and a planted fault is meant to leave its cell out.

Sign-off
--------

CI characterises a fixed sample of cells, and the whole configuration is the release build. The sample is ``[sample] cells`` of each kit's configuration, which must equal the ``[library] cells`` of the locked ``signoff/<kit>-ci.limits.toml`` named by ``[sample] limits``. A configuration whose sample differs is refused, naming the cells it lacks or adds, before any ngspice run. ``make test`` runs the sample at every built corner into ``build/sample`` (ASAP7) and ``build/sample/sky130hd``, and ``signoff run signoff/asap7-ci.toml`` and ``signoff run signoff/sky130hd-ci.toml`` judge it. These configurations include the locked CI limits, read the sample's libraries, hold each equal to its committed copy under ``liberty/sample/`` and, for ASAP7, plant the three faults below in the sample's build. SL at FF runs in transfer mode from the sample's own TT models of INVx2_SL and XOR2xp5_SL. signoff's kit median is taken over the cells of the configuration it runs, so the sample's differs from the release's. In the two-core CI run of commit 21a61fb the ASAP7 sample gave 2.39%, 1.93% and 3.31% at TT, FF and SS, and the sky130hd sample 9.59% at TT, against 2.26%, 2.01%, 2.79% and 6.11% for the whole configuration in the release build of commit 3664dd0 (``reports/release.md``). The sky130hd sample lies close to the 10% bound for extracted netlists.

``make lib`` and ``make release-check`` are the release build. ``make lib`` writes its start time and the digest of what the libraries depend on to ``build/release.started`` and ``build/release.digest``. ``make release-check`` refuses a tree whose digest differs from that one, runs the own checks and both release signoff configurations whole, and writes ``reports/release.md`` (``exgp/release_report.py``). The digest (``exgp/digest.py``) is a SHA-256 of every file of the package with the suffixes ``.py``, ``.sp``, ``.point`` and ``.tcl``, of ``pyproject.toml`` and ``configs/``, of the model files of each corner as the decks read them (``Kit.card_digest``), of each flavour's netlist, LEF and Liberty files, and of the ngspice version line. The sky130hd netlists that ``signoff extract`` writes are the extraction's output and are not in it, nor are the versions of the Python packages. ``tests/test_digest.py`` computes the tree's digest and fails, naming each file that differs, when it is not the one in ``reports/release.md``.

``signoff run signoff/asap7.toml`` judges the written libraries by simulating them again. It includes the locked ``signoff/asap7.limits.toml``, reads ``build/lib/<corner>/*.lib`` of TT, FF and SS, holds ``liberty/exgp_asap7sc7p5t_R_tt.lib`` equal to the rebuilt library, and plants three faults. ``tests/faults/s0_s1_swap.patch`` exchanges s0(S) and s1(S) of NAND3xp33 pin A in the written tables and the effort lines. The gate must leave the cell out, and the misses test must then fail naming the arc and its error (``s0_s1_swap``), and the effort check must fail on g of that arc (``s0_s1_swap_effort``). ``tests/faults/effort_output_cap.patch`` takes the report's electrical effort over C_p in place of C_in, and the effort check must fail on g of the same arc. signoff holds ``capacitance`` within a factor of 1.35 of charge over the whole swing, and ``exgp check-pincap`` holds the written value against the INVx2 tables on every pin and corner.

``signoff run signoff/sky130hd.toml`` does the same for the second kit. It includes the locked ``signoff/sky130hd.limits.toml``, whose ``parasitics = "c"`` makes signoff simulate the kit's layout extracted with capacitances, the netlist that the run characterises. It reads ``build/sky130hd/lib/tt/*.lib`` and holds ``liberty/exgp_sky130_fd_sc_hd_tt.lib`` equal to the rebuilt library. FF and SS are left out whole (Corners, above) and stand in ``signoff/pending`` with their measured errors, in the release as in the sample. On sky130hd the written capacitance lies within signoff's factor of 1.35 of charge over the whole swing, so it is compared and no definition is declared, and ``exgp check-pincap`` runs at TT.
