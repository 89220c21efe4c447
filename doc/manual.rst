exgp reference manual
=====================

exgp writes NLDM Liberty libraries for ASAP7 cells from its own ngspice runs of the kit's extracted netlists. One command characterises a kit at one corner.

.. code-block:: sh

   python -m exgp run --kit asap7 --corner tt [--cells INVx2 NAND3xp33] [--build build]

The cells default to ``[run] cells`` of ``configs/asap7.toml``, each in every flavour of ``[run] flavours``. These are INVx2, NAND3xp33, NOR2x1, AOI22xp5, XOR2xp5 and MAJIxp5 in R, L and SL, 84 arc states written as one library per flavour. A name with its flavour suffix (``INVx2_ASAP7_75t_R``) is taken as it is. Any kit name other than ``asap7`` is refused.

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
     - ``asap7sc7p5t_28_<flavour>.sp``
     - ``build/netlists/<cell>.sp``, the cell and its ``PM_`` subcircuits, devices renamed from M to N without ``W=``
   * - Logic
     - DC operating point of every input vector
     - truth table, function, arc states with sense and side state
   * - Pin capacitance
     - one transient per input pin and edge at 20 ps and the smallest index load, the other inputs at the pin's first side state
     - ``rise_capacitance`` and ``fall_capacitance`` from the charge drawn up to the input's delay threshold, ``capacitance`` the larger of the two
   * - Effort slew
     - INVx2 of the flavour at four times its input capacitance
     - S0, the index slew nearest the FO4 output transition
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
     - ``build/lib/<corner>/exgp_asap7sc7p5t_<flavour>_<corner>.lib``
   * - Reports
     - the whole run
     - ``build/reports/run.<corner>.json``, ``misses.csv``, ``holdout.<corner>.csv`` and the histograms

The header fields taken over are the units, the delay and slew thresholds, ``slew_derate_from_library``, the nominal process, voltage and temperature, ``voltage_map`` and the default operating conditions, whose voltage and temperature set the corner. A missing field or file stops the run with its name, and so does a temperature outside -40 to 125 C. The header must be the same in every shipped file that a library draws cells from.

The truth table takes an output within 10% of a rail as a logic level. A cell whose output lies between for any vector is refused.

Decks and sessions
------------------

The deck templates in ``exgp/decks/`` are plain SPICE filled by ``string.Template``. ``arc.sp``, ``pincap.sp`` and ``truth.sp`` hold the circuit, and the matching ``.point`` file holds the control lines of one point (``alterparam``, ``reset``, ``tran`` or ``op``, ``meas`` and one ``echo`` result line). All points of one cell and kind run in one ngspice session. Sessions run in a process pool of one worker per core, each worker in its own folder under ``build/run/`` with a ``.spiceinit`` that loads the OSDI BSIM-CMG and sets ``num_threads=1``.

Every input has a PWL source. The switching input ramps at 5 ps over ``slew * derate / ((upper - lower) / 100)``, which is 1.25 times the index slew for ASAP7. The load is an ideal capacitor. Delay is taken between the input and output threshold crossings, and transition between the slew thresholds divided by the derate.

Every log is read in full. A warning or error fails the session, except the kit's four model parameters that the OSDI model ignores (``version``, ``coremod``, ``capmod``, ``nseg``) and a failed measurement of the deck's own names, which marks its point as missing. A missing point, or an output more than 1% of VDD from its final rail at the stop time, doubles its window, at most three times. A point that still fails gets no value, and its arc state is left out.

Results are cached in ``build/cache/`` under the SHA-256 of the deck with every include inlined, the ``.spiceinit`` text, the ``.osdi`` bytes and the ngspice version line.

Liberty writer
--------------

The model of every table of a cell is evaluated on its shipped index grid. The midpoint of each interval is then compared with the linear interpolation of its neighbours along both axes, on grid lines and on the lines through cell centres, and each cell centre with its bilinear interpolation. A midpoint whose error exceeds a quarter of the bound (5% or 2 ps, whichever is larger) is added to its index, and the check repeats up to 13 points per axis. An axis held at 13 points with a midpoint still over is noted in ``run.<corner>.json``. All tables of a cell share the refined grid through one ``lu_table_template``.

Each cell has its area from the LEF, ``pg_pin`` groups for VDD and VSS, its input pins with capacitance, and the output pin with ``function`` and one ``timing`` group per arc state (``related_pin``, ``timing_sense``, ``timing_type : combinational``, ``cell_rise``, ``rise_transition``, ``cell_fall``, ``fall_transition``). A pin with several side states of one sense gets a ``when`` on each and a default group without ``when`` that holds the slowest side state point by point. A pin with a single side state gets one group without ``when``. Numbers are written with four decimals in a fixed order, so equal runs give equal files.

A cell is written only when every arc state has a model. A missing arc state leaves the whole cell out, because a default arc or the other sense of the pin would otherwise hide it from STA.

Transfer mode
-------------

A flavour other than ``[run] reference_flavour`` can be characterised in transfer mode. Its arc state is measured at 6 points (``[transfer]``): h = 1 and h = 4 at the flavour's own S0, and the two highest index slews at the smallest and the largest index load. The prior is the reference flavour's model of the same arc state, with time and slew scaled by the ratio of the flavours' tau, the mean delay slope of INVx2 per unit h at S0 over both edges. A correction a + b S + c h + d S h is fitted to the 6 points by least squares, and a Gaussian process with length scales of at least 1 takes the rest. Only arc states whose reference model passed its gate serve as priors.

An arc state whose transfer model misses its gate is characterised once more in reference mode, and its cell is gated again on the new grid. A transfer arc state that misses there goes the same way, until none does. An arc state is left out only if it misses in reference mode. The cost of each mode is in ``doc/cost.rst``. ``run.<corner>.json`` holds the transfer gate of every arc state and the list of fallbacks.

Holdout and gate
----------------

Every written arc state is run again directly at points that its plan never used, through the same sessions and cache. The points of one pin and sense are shared by all its side states, so a default arc can be compared with the slowest of them at each point.

.. list-table::
   :header-rows: 1

   * - Set
     - Points
   * - Gate
     - the centres of the written grid's cells in the last slew interval at the smallest and the largest load, and the 4 grid points or cell centres of largest predictive deviation over the bound (the worst of both edges and both quantities at each point)
   * - Acceptance
     - 12 points drawn with ``[holdout] seed`` uniformly in (ln S, ln C) off the grid lines in both axes, and the centre of every cell in the last slew interval and in the last load interval
   * - Dense (``--dense``)
     - every grid point and cell centre that the plan did not use

The acceptance set runs on every cell of every flavour that the run characterises. At each point the model itself and the written table through bilinear lookup (linear extension outside, as OpenSTA does) are compared with ngspice for the delay and transition of both edges. A default arc is compared with the largest delay and the largest transition of its side states at the same points. The bound is 5% or 2 ps, whichever is larger, on the worst point. A written transition of zero or less is a defect.

An arc state that misses, or a default arc that misses, leaves its cell out whole. The gate's seed is never used for a choice of plan, basis or kernel. A change of plan, basis or kernel made after a gate miss must come with a new gate seed.

Every compared value is written to ``build/reports/holdout.<corner>.csv``. Histograms of the table's error over the bound, one per flavour and output edge, are written as PNG and CSV with a summary of the worst and the median. ``python -m exgp histograms --reference build/signoff/asap7/models/reference.tt.csv`` writes a second set from signoff's comparison with the kit's tables, in percent of the kit's value.

Effort report
-------------

``python -m exgp effort --kit asap7 --corner tt`` reads the effort lines that ``exgp run`` leaves in ``build/reports/effort/<cell>.<corner>.csv``. Each line holds the delay of one arc state and output edge at S0 for the loads C_in and 4 C_in, taken through the same prediction as the written tables, for every arc state that has a model, written or left out. The report gives per arc state and edge

.. math::

   s_0 = \frac{t_4 - t_1}{h_4 - h_1}, \quad s_1 = t_1 - s_0 h_1, \quad g = s_0 / \tau, \quad p = s_1 / \tau, \qquad h = C_\mathrm{load} / C_\mathrm{in}

and the mean of both edges. tau is the mean of the rise and fall s0 of the flavour's INVx2 (eq. 27 of the chapter), and p_inv is the mean of its s1 over tau (eq. 29).

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
   * - C_p / C_in
     - C_p from an ``.ac`` run at the output node with the inputs held (``exgp/devices.py``), C_in the written capacitance of the related pin
   * - Chapter g and p
     - Tables 1 and 2 of the chapter for INV, NAND3, NOR2 and XOR2, once with gamma = 2 and once with gamma measured as the ratio of nMOS to pMOS saturation current per fin. AOI22 and MAJI have no estimate in the chapter.
   * - Vt per flavour and device type
     - a drain-current sweep of a three-fin device at \|V_DS\| = 50 mV, the tangent at maximum transconductance extrapolated to zero current, less V_DS / 2
   * - kappa
     - eq. 19 with that Vt and the corner's VDD, and measured as tau / (R_inv C_inv), with R_inv the eq. 17 channel resistance at V_GS = VDD and \|V_DS\| = 10 mV of the INVx2's fins of that type and C_inv the INVx2 input capacitance

The kappa figures and the chapter's estimates are reported and are not pass marks. The report is written to ``build/reports/effort.<corner>.csv`` (arc states), ``effort_flavours.<corner>.csv`` (tau, p_inv, gamma, Vt, kappa) and ``effort.<corner>.md``. ``reports/effort.md`` is a short copy with the run that made it.

``python -m exgp check-effort --kit asap7 --corner tt`` is the report's own check. A separate deck (``exgp/decks/effort.sp``) drives two copies of the cell from one input ramp at S0, one loaded with C_in and one with 4 C_in, so the check simulates exactly the two efforts of the report's line. It computes g and p afresh, with tau from the same run of the flavour's INVx2, and fails when a reported g or p of a sample arc differs from its own by more than ``[effort] tolerance`` of the fresh value. The sample (``[effort] sample``) holds one arc state of every cell and flavour, chosen where the rise and fall g or p differ by more than twice the tolerance so that a swapped edge shows, and it holds NAND3xp33_R pin A, which the planted s0/s1 fault touches. A missing or garbled report row fails the check. ``--all`` checks every arc state of the report.

Leave-outs and the pending list
-------------------------------

A part that a later check measured out of bound is entered in ``configs/asap7.toml`` as an ``[[omit]]`` entry with ``name`` (a cell or an arc state), ``error`` (the measured error) and ``check`` (what measured it), and the run leaves it out. Every leave-out, by the gate, a failed point, the writer or the omit list, is written to ``build/reports/misses.csv`` with its measured error. ``tests/test_misses.py`` fails when a left-out cell does not stand in ``signoff/pending`` as ``asap7:liberty:<cell>/<corner>/present`` with the measured error in its reason, or when that list names a cell that the run wrote. ``python -m exgp misses --kit asap7 --corner tt`` makes the same check from the command line.

Sign-off
--------

``signoff run signoff/asap7.toml`` judges the written libraries by simulating them again. It includes the locked ``signoff/asap7.limits.toml``, reads ``build/lib/tt/*.lib``, holds ``liberty/exgp_asap7sc7p5t_R_tt.lib`` equal to the rebuilt library, and plants the fault ``tests/faults/s0_s1_swap.patch``. The fault exchanges s0(S) and s1(S) of NAND3xp33 pin A in the written tables. The gate must leave the cell out, and the misses test must then fail naming the arc and its error.
