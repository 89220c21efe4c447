# exgp

exgp characterises standard cells for static timing. It predicts the NLDM delay and transition tables of ASAP7 and sky130hd cells from a few tens of transients per arc state in ngspice, on the logical-effort model t_d = s0 h + s1 = tau (g h + p) with a slew regression and a Gaussian-process residual, and writes one Liberty library per threshold flavour and corner. Every number in a written library comes from the project's own ngspice runs on the kit's transistor netlists. The kit's shipped Liberty files are read for their header and index grids only.

## Commands

Both commands set up what they need on a fresh machine and run from the repository root. The environment is a virtual environment in `.venv` with the Python packages below and exgp itself installed in editable mode, so `.venv/bin/exgp` runs the working tree from any folder.

| Command | What it does |
|---|---|
| `make lib` | the release build: characterises every configured ASAP7 cell at TT, FF and SS into `build/lib/<corner>/exgp_asap7sc7p5t_<flavour>_<corner>.lib` with the effort report `build/reports/effort.tt.md`, extracts the sky130hd cells with `signoff extract` and characterises them at TT, FF and SS into `build/sky130hd/lib/<corner>/exgp_sky130_fd_sc_hd_<corner>.lib` with the effort report `build/sky130hd/reports/effort.tt.md`, records its start and the digest of what the libraries depend on in `build/`, and fails when a configured cell is left out that `signoff/pending` does not list with its measured error |
| `make test` | characterises the fixed CI sample of each kit (`[sample]` of `configs/<kit>.toml`, the cells of the locked `signoff/<kit>-ci.limits.toml`) at every built corner into `build/sample` and `build/sample/sky130hd`, runs the effort report and its own check of each kit, the pin-capacitance check at the three ASAP7 corners and at sky130hd's TT, the path cases of the Makefile's sample lists on it (ASAP7 at every corner, sky130hd at TT), prints `signoff/pending`, runs pytest (which also maps the Yosys designs with every sample library and holds the tree's digest against `reports/release.md`) beside `signoff run signoff/asap7-ci.toml`, then `signoff run signoff/sky130hd-ci.toml`, and writes the histograms of signoff's comparison with each kit; a path corner that misses fails the target after these steps, and each step prints its wall time |

`make release-check` follows `make lib`. It refuses a tree that differs from the one `make lib` ran on, runs the effort check of each kit, the pin-capacitance check at the three ASAP7 corners and at sky130hd's TT, every path case of each kit at TT and the ASAP7 cases at FF and SS on the release build, `signoff run signoff/asap7.toml` and `signoff run signoff/sky130hd.toml` whole, the histograms and the corners reports, and writes `reports/release.md` with the signoff verdicts and item counts, the kit medians, the worst holdout share per flavour and corner, the open items and the digest. Every change to what the written libraries depend on (the package, `pyproject.toml`, `configs/`, the kit files read, the ngspice version) needs a new release build with its report and release libraries committed, because a test of `make test` compares the tree's digest with the one in `reports/release.md` and names each file that differs. `doc/cost.rst` gives the time of each step on two cores and on all cores.

`make lib` runs `python -m exgp run --kit asap7 --corner CORNER --allow-missing` and `python -m exgp misses --kit asap7 --corner CORNER` for tt, ff and ss, beside FF and SS `signoff extract signoff/sky130hd.toml` and `python -m exgp run --kit sky130hd --corner CORNER --build build/sky130hd --allow-missing` for tt, ff and ss with its misses check, and then `python -m exgp effort` of each kit at TT, inside the environment. `exgp run` ends with the cells written and left out per library, each left-out cell with its measured error and the check that measured it, and exits with status 1 when a requested cell is left out unless `--allow-missing` is given. The configuration is checked in full (every key, its type and range, and the plan positions against the kit's grids) before the first ngspice run. `--cells` takes cell names with or without the flavour suffix. A run of the configured cells replaces the corner's libraries, reports and models in the build folder. A run with `--cells` replaces those cells in the libraries, reports and models of their flavours at that corner and keeps every other cell of earlier runs, and its summary says how many it replaced and kept (`doc/manual.rst`, section Build folder). `--sample` runs the cells of `[sample]` in place of `[run] cells`, and lists the leave-outs under the CI configuration's name (`asap7-ci`, `sky130hd-ci`); a sample cell whose kind `[run] cells` does not name yet (the buffer and the flip-flop) is left out as not characterised yet, with no ngspice run. `exgp effort`, `exgp check-effort` and `exgp check-pincap` take `--sample` too. `--build` names another build folder, which a command holds alone while it runs, and `--dense` adds every grid point and cell centre that the plan did not use to the holdout. `python -m exgp study --kit asap7 --corner tt` repeats the direct sweep that chose the sampling plan, basis and kernel, `python -m exgp study --transfer --kit asap7 --corner CORNER` the one that chose which flavours try a transfer at each corner and with which plan, and `python -m exgp study --bias --kit asap7 --corner CORNER` the one that chose the score of the gate's bias-ranked points and the `[[fallback]]` entries and that judges each transfer and the gate's recall on held-out cells (`reports/recall.<kit>.<corner>.md`), and `python -m exgp study --sampling --kit asap7 --corner CORNER` the one that compared the surrogate-chosen plan's scores and thresholds with the fixed plan and left every corner on the fixed plan (`make sampling-report` gathers its reports into `reports/sampling.md`); each study chooses on one half of the cells and is judged on the other; `python -m exgp study --kit sky130hd --corner tt --build build/sky130hd --cells inv_2 nand3_1 nor2_1` chose the plan, basis and kernel of sky130hd (see `doc/method.rst`), and `python -m exgp study-models --kit sky130hd --corner CORNER --build build/sky130hd --reference build/signoff/sky130hd/models/reference.CORNER.csv` compares the kit's tables with direct runs on `libs.tech/combined` and on `libs.tech/ngspice` (`reports/sky130hd.md`). A run records the digest of its model card, and on a card that the studies did not run on it takes reference mode and the acceptance sweep on every arc state (`doc/manual.rst`, Transfer mode). FF and SS read the TT models that the TT run saves in `build/models/tt.pickle`, so `make lib` runs TT first.

`python -m exgp effort` gives g, p and tau per arc state and flavour with Vt, kappa and the estimates of the logical-effort chapter, and `python -m exgp check-effort` compares g and p of a fixed sample with a direct two-load run (`doc/manual.rst`).

`python -m exgp path --kit KIT --corner CORNER` times the path cases of `tests/cases/paths/` whose cells are of the kit, after a run and `python -m exgp effort`. Each case is a structural Verilog chain of written cells with real off-path gates and a TOML file with the input slew, the output load and the levels of the side inputs. The command reports the logical-effort estimate of the path from the effort report and the written pin capacitances, runs OpenSTA on the written libraries through `exgp/sta/path.tcl` and the same chain at transistor level in one ngspice session per case. The gated OpenSTA run holds the side inputs by `set_case_analysis` alone, as a user runs it, and writes an SDF and reads it back. The command fails when the max analysis of that run is more than 10% from ngspice for any case and input edge, or more than the kit's light-fanout bound (20% for ASAP7, none for sky130hd) for a path whose every stage before the last drives only the next stage's path pin, or when the SDF read back changes the path. The min analysis of the same run, a run with the arcs held by case analysis disabled and the max analysis with the kit's own library of the corner in place of the written ones are reported beside it and are not gated. The figures go to `build/reports/paths.CORNER.csv` and `paths.CORNER.md`. `python -m exgp yosys` maps `tests/cases/designs/adder4.v` with the library of each flavour through `exgp/yosys/map.tcl` and proves the mapped netlist equal to its RTL. Any warning in the Yosys log fails it. ABC derives no genlib from a library without a two-input AND, NAND, OR or NOR gate, so a library of an inverter and an XOR (L and SL of the CI sample) has Yosys's simple gates put in place one to one, and maps the parity tree `tests/cases/designs/parity8.v`.

## Sign-off

`signoff` is a tool the project needs. It judges the written libraries by simulating them again in ngspice. It reads `signoff/asap7-ci.toml` and `signoff/sky130hd-ci.toml` for the CI sample, with the committed sample libraries of `liberty/sample/` and the planted faults, and `signoff/asap7.toml` and `signoff/sky130hd.toml` for the release build, with the committed release libraries of `liberty/`. Only a last line reading `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the verdict is `SIGNOFF OPEN` at best, and no release is made. The list names every cell, corner, fault and use case that is not built yet and every part left out with its measured error.

## Requirements

| Item | Source |
|---|---|
| Python 3.11 or later (the configuration is read with `tomllib`) | the machine |
| ngspice 45 with OSDI, OpenSTA, Yosys, signoff | the machine |
| ASAP7 models, netlists and OSDI BSIM-CMG | `$PDK_ROOT/asap7` |
| ASAP7 Liberty headers, index grids and LEF | `$FLOW_HOME/platforms/asap7` |
| sky130 combined device models, sky130hd Liberty, LEF and layout | `$PDK_ROOT/sky130A` |
| numpy, scipy, scikit-learn, liberty-parser, matplotlib, pytest | PyPI, all served |

Two environment variables locate the kits, and a missing file is reported with the variable it was looked for under. Each kit's files are named in its description, `configs/kits/<kit>.toml` (`doc/manual.rst`, section Kits).

| Variable | Holds |
|---|---|
| `PDK_ROOT` | `asap7/models/ngspice/7nm_<corner>.pm`, `asap7/models/osdi/bsimcmg.osdi`, `asap7/netlist/asap7sc7p5t_28_<flavour>.sp`; `sky130A/libs.tech/combined/sky130.lib.spice`, `sky130A/libs.ref/sky130_fd_sc_hd/lib/` and `lef/` |
| `FLOW_HOME` | `platforms/asap7/lib/NLDM/*.lib.gz` (headers and index grids), `platforms/asap7/lef/` (areas) |

The architecture names spicelib for launching ngspice and reading raw files. It is not used and not installed: the sessions drive ngspice directly, in pipe mode for the characterisation, and every result is read from the printed output, so no raw file is written.

## Outputs

Every command writes under `build/` (`--build` names another folder), and `python -m exgp COMMAND --help` lists the files of each command.

| Path | Content |
|---|---|
| `build/lib/<corner>/` | the written libraries, one per flavour |
| `build/reports/` | `run.<corner>.json`, `misses.<corner>.csv`, the holdout values and histograms, the effort, pin-capacitance and path reports, and the histograms of the kit comparison |
| `build/models/` | the passing models of each corner's run, the priors of the transfer at FF and SS |
| `build/netlists/` | the cell netlists as simulated |
| `build/run/`, `build/cache/` | the ngspice run folders and the result cache |
| `build/paths/`, `build/yosys/` | the OpenSTA, ngspice and Yosys runs of the path cases and the mapping |
| `build/signoff/` | signoff's own runs and reports |

## Layout

| Path | Content |
|---|---|
| `exgp/` | the package: kit and netlist views, logic, sessions, plan, fit, Liberty writer, command line |
| `exgp/decks/` | SPICE deck templates and their per-point control blocks |
| `exgp/sta/`, `exgp/yosys/` | OpenSTA and Yosys scripts |
| `configs/asap7.toml`, `configs/sky130hd.toml` | plan, model and study settings, seeds and the omit list of each kit |
| `configs/kits/` | the kit descriptions, every kit fact that the code uses |
| `signoff/` | the release and CI signoff configurations of each kit, the locked limits and the pending list |
| `tests/` | pytest tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `liberty/` | the committed release libraries (R at TT of ASAP7, sky130hd at TT) and under `liberty/sample/` the CI sample's libraries, each held equal to the rebuilt one by signoff |
| `doc/` | the reference manual and the design review table |
| `reports/` | short committed reports with the run that made them |
