# exgp

exgp characterises standard cells for static timing. It predicts the NLDM delay and transition tables of ASAP7 cells from about twenty BSIM-CMG transients per arc state in ngspice, on the logical-effort model t_d = s0 h + s1 = tau (g h + p) with a slew regression and a Gaussian-process residual, and writes one Liberty library per threshold flavour and corner. Every number in a written library comes from the project's own ngspice runs on the kit's transistor netlists. The kit's shipped Liberty files are read for their header and index grids only.

## Commands

Both commands set up what they need on a fresh machine (a virtual environment in `.venv` with the Python packages below) and run from the repository root.

| Command | What it does |
|---|---|
| `make lib` | characterises the configured cells at TT, writes `build/lib/tt/exgp_asap7sc7p5t_<flavour>_tt.lib` and the effort report `build/reports/effort.tt.md` |
| `make test` | runs the characterisation with its holdout gate, the effort report and its own check, the tests (among them the check of every leave-out against `signoff/pending`), prints `signoff/pending`, runs `signoff run signoff/asap7.toml` and writes the histograms of signoff's comparison with the kit |

`make lib` runs `python -m exgp run --kit asap7 --corner tt` and `python -m exgp effort --kit asap7 --corner tt` inside the environment. `--cells` takes cell names with or without the flavour suffix, `--build` another build folder, and `--dense` adds every grid point and cell centre that the plan did not use to the holdout. `python -m exgp study --kit asap7 --corner tt` repeats the direct sweep that chose the sampling plan, basis and kernel (see `doc/method.rst`).

`python -m exgp effort` gives g, p and tau per arc state and flavour with Vt, kappa and the estimates of the logical-effort chapter, and `python -m exgp check-effort` compares g and p of a fixed sample with a direct two-load run (`doc/manual.rst`).

`python -m exgp path` times the path cases of `tests/cases/paths/` after a run and `python -m exgp effort`. Each case is a structural Verilog chain of written cells with real off-path gates and a TOML file with the input slew, the output load and the levels of the side inputs. The command reports the logical-effort estimate of the path from the effort report and the written pin capacitances, runs OpenSTA on the written libraries through `exgp/sta/path.tcl` (with an SDF written and read back) and the same chain at transistor level in one ngspice session per case. It fails when OpenSTA's path delay is more than 10% from ngspice for any case and input edge, or when the SDF read back changes the path, and writes `build/reports/paths.tt.csv` and `paths.tt.md`. `python -m exgp yosys` maps `tests/cases/designs/adder4.v` with the library of each flavour through `exgp/yosys/map.tcl` and proves the mapped netlist equal to its RTL. Any warning in the Yosys log fails it.

## Sign-off

`signoff` is a tool the project needs. It judges the written libraries by simulating them again in ngspice, and it reads `signoff/asap7.toml`. Only a last line reading `SIGNOFF PASS` is signed off. While `signoff/pending` holds rows, the verdict is `SIGNOFF OPEN` at best, and no release is made. The list names every cell, corner, fault and use case that is not built yet and every part left out with its measured error.

## Requirements

| Item | Source |
|---|---|
| ngspice 45 with OSDI, OpenSTA, Yosys, signoff | the machine |
| ASAP7 models, netlists and OSDI BSIM-CMG | `$PDK_ROOT/asap7` |
| ASAP7 Liberty headers, index grids and LEF | `$FLOW_HOME/platforms/asap7` |
| numpy, scipy, scikit-learn, spicelib, liberty-parser, matplotlib, pytest | PyPI, all served |

spicelib is installed for reading raw files. The characterisation sessions launch ngspice directly, because a `.control` session prints its results to its log and writes no raw file.

## Layout

| Path | Content |
|---|---|
| `exgp/` | the package: kit and netlist views, logic, sessions, plan, fit, Liberty writer, command line |
| `exgp/decks/` | SPICE deck templates and their per-point control blocks |
| `exgp/sta/`, `exgp/yosys/` | OpenSTA and Yosys scripts |
| `configs/asap7.toml` | plan, model and study settings, seeds and the omit list |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `tests/` | pytest tests, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `liberty/` | the committed sample library, held equal to the rebuilt one by signoff |
| `doc/` | the reference manual and the design review table |
| `reports/` | short committed reports with the run that made them |
