import argparse
import csv
import os
import sys
import textwrap

from . import (characterise, corners, devices, digest, effort, fit, flow, histograms, holdout, kit_median, liberty,
               records, release_report, spice)
from .config import ConfigError, sample_name
from .kit import Kit, KitError, check_names, flavour_of, reference_cell
from .kit import corners as kit_corners
from .kit import description as kit_description
from .kit import flavours as kit_flavours
from .kit import kits as kit_names
from .startup import (BuildError, cell_names, claim, listing_problems, load_config, omitted, pending_rows,
                      read_misses, read_pending_name, read_written, release, sample_cells, start)
from .logic import LogicError
from .netlist import NetlistError

ERRORS = (KitError, NetlistError, LogicError, spice.SessionError, flow.FlowError, fit.FitError, liberty.LibertyError,
          holdout.HoldoutError, histograms.HistogramError, effort.EffortError,
          devices.DeviceError, ConfigError, corners.CornersError, BuildError, digest.DigestError,
          release_report.ReportError)


def run(args):
    config = load_config(args.config)
    check_names(args.kit, args.corner)
    omit = omitted(config)
    unbuilt, name = {}, args.kit
    if args.sample:
        listed, unbuilt = sample_cells(config, args.cells)
        configured, name = config["sample"]["cells"], sample_name(config)
    else:
        configured, listed = cell_names(config), cell_names(config, args.cells)
    build = os.path.abspath(args.build)

    # what a run of some cells keeps of earlier runs, read under the lock and before any ngspice run
    card = characterise.model_card(config, args.kit, args.corner)
    kept, earlier = {}, None
    if args.cells and os.path.isdir(build):
        claim(build, "run", args.kit)
        kept = records.kept(build, args.kit, args.corner, set(listed), sorted({flavour_of(cell) for cell in listed}))
        characterise.same_header(Kit(args.kit, args.corner, headers=config["headers"][args.corner]), kept)
        characterise.same_card(card, kept)
        earlier = characterise.earlier_models(build, args.corner)
    if not card["studied"]:
        print(f"exgp: {card['why']}", file=sys.stderr)
        config = characterise.unstudied(config, args.corner)
    failures = {}
    kit, build, runner, setups, measured_cells, effort_slews = start(
        args, config, omit, failures, [cell for cell in listed if cell not in unbuilt])
    return characterise.run(args, config, omit, listed, build, runner, setups, measured_cells, effort_slews,
                            failures, kit.notes, kept, earlier, configured, card, unbuilt, name)


def misses_command(args):
    with open(args.pending) as handle:
        rows = pending_rows(handle.read())
    misses = read_misses(os.path.join(args.build, "reports", f"misses.{args.corner}.csv"))
    summary = os.path.join(args.build, "reports", f"run.{args.corner}.json")
    written = read_written(summary)
    problems = listing_problems(misses, written, rows, read_pending_name(summary), args.corner)
    for problem in problems:
        print(f"exgp: {problem}")
    print(f"{len(misses)} parts left out, {len(written)} cells written, {len(problems)} listing problems")
    return 1 if problems else 0


def effort_command(args):
    config = load_config(args.config)
    # the swept devices are a kit fact that a kit may lack, refused before any ngspice run
    Kit(args.kit, args.corner, headers=config["headers"][args.corner]).device_size()
    lines = effort.read_lines(os.path.join(os.path.abspath(args.build), "reports", "effort"), args.corner)
    named = sample_cells(config, args.cells)[0] if args.sample else cell_names(config, args.cells)
    missing = sorted({line.cell for line in lines.values()} - set(named))
    if missing:
        where = "[sample] cells" if args.sample else "the configuration" if not args.cells else "--cells"
        raise effort.EffortError(f"effort lines of {missing[0]}, which {where} does not name")
    kit, build, runner, setups, measured_cells, effort_slews = start(
        args, config, {}, cells=sorted({line.cell for line in lines.values()}, key=named.index))
    reports = os.path.join(build, "reports")
    flavours = sorted({line.flavour for line in lines.values()})
    figures = devices.device_figures(runner, kit, flavours)
    c_p = devices.output_capacitance(runner, {cell: setups[cell] for cell in sorted({l.cell for l in lines.values()})},
                                     frequency=config["effort"]["output_capacitance_hz"])
    sizes = {}
    for flavour in flavours:
        cell = kit.reference_cell(flavour)
        with open(setups[cell].circuit.netlist) as handle:
            sizes[flavour] = effort.inverter_sizes(handle.read(), cell, kit.device_size(), kit.device_models(flavour))
    rows, flavour_rows = effort.report(lines, c_p, figures, sizes)
    effort.write_csv(os.path.join(reports, f"effort.{args.corner}.csv"), effort.REPORT_FIELDS, rows)
    effort.write_csv(os.path.join(reports, f"effort_flavours.{args.corner}.csv"), effort.FLAVOUR_FIELDS, flavour_rows)
    build_option = f" --build {args.build}" if args.build != "build" else ""
    source = (f"Written by `python -m exgp effort --kit {args.kit} --corner {args.corner}{build_option}` from the "
              f"effort lines of `exgp run` and its own device and `.ac` runs.")
    with open(os.path.join(reports, f"effort.{args.corner}.md"), "w") as handle:
        handle.write(effort.markdown(rows, flavour_rows, source))
    with open(os.path.join(reports, f"effort_summary.{args.corner}.md"), "w") as handle:
        handle.write(effort.summary_markdown(rows, flavour_rows, source))
    tolerance = config["effort"]["tolerance"]
    close = [row["arc"] for row in rows if row["edges_apart"] <= 2 * tolerance]
    for row in flavour_rows:
        print(f"{row['flavour']}: tau {row['tau_ps']:.3f} ps, p_inv {row['p_inv']:.3f}, gamma {row['gamma']:.3f}, "
              f"kappa eq. 19 n {row['kappa_eq19_n']:.3f} p {row['kappa_eq19_p']:.3f}, measured n "
              f"{row['kappa_measured_n']:.3f} p {row['kappa_measured_p']:.3f}")
    print(f"{len(rows)} arc states reported in {reports}; {len(close)} have edges too close to reveal a swap: "
          f"{', '.join(close) or 'none'}")
    return 0


def check_effort_command(args):
    config = load_config(args.config)
    settings = config["effort"]
    tolerance = settings["tolerance"]
    build = os.path.abspath(args.build)
    reported = effort.read_report(os.path.join(build, "reports", f"effort.{args.corner}.csv"))
    sample = sorted(reported) if args.all else list(settings["sample"])
    if args.sample and not args.all:
        listed, unbuilt = sample_cells(config)
        sample = [arc for arc in sample if arc.split("/")[0] in listed and arc.split("/")[0] not in unbuilt]
        if not sample:
            raise effort.EffortError("no arc state of [effort] sample is of a cell of [sample] cells")
        print(f"effort check on the {len(sample)} arc states of [effort] sample whose cells [sample] cells holds")
    absent = [arc for arc in sample if arc not in reported]
    if absent:
        raise effort.EffortError(f"{absent[0]} is not in the effort report")
    flavours = sorted({flavour_of(arc.split("/")[0]) for arc in sample})
    inverters = {reference_cell(config["run"]["kit"], flavour) for flavour in flavours}
    args.cells = sorted({arc.split("/")[0] for arc in sample} | inverters)
    kit, build, runner, setups, measured_cells, effort_slews = start(args, config, {})

    # one session per cell, the inverter of each flavour always in it for tau
    wanted, sessions = {}, []
    for cell, setup in setups.items():
        names = set(sample) | {arc.name for arc in setup.logic.arcs if cell == kit.reference_cell(setup.view.flavour)}
        arcs = [arc for arc in setup.logic.arcs if arc.name in names]
        if arcs:
            wanted[cell] = arcs
            sessions.append(effort.check_session(setup, arcs, effort_slews[setup.view.flavour][0], config["spice"],
                                                 f"{cell}_effort_check"))
    runner.run(sessions)
    found = {}
    for (cell, arcs), session in zip(wanted.items(), sessions):
        found.update(effort.direct_efforts(session, arcs, setups[cell].circuit.vdd))
    taus = {flavour: sum(found[setups[kit.reference_cell(flavour)].logic.arcs[0].name][edge][0]
                         for edge in effort.EDGES) / 2 for flavour in flavours}

    problems, rows = [], []
    for arc in sample:
        fresh = effort.fresh_values(found, arc, taus[flavour_of(arc.split("/")[0])])
        found_problems, worst = effort.compare(reported[arc], fresh, tolerance)
        problems += found_problems
        apart = effort.edges_apart({e: fresh[f"g_{e}"] for e in effort.EDGES}, {e: fresh[f"p_{e}"] for e in effort.EDGES})
        rows.append((arc, worst, apart))
    with open(os.path.join(build, "reports", f"effort_check.{args.corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "worst_relative_difference", "edges_apart"])
        writer.writerows((arc, f"{worst:.5f}", f"{apart:.5f}") for arc, worst, apart in rows)
    close = [arc for arc, _, apart in rows if apart <= 2 * tolerance]
    for problem in problems:
        print(f"exgp: {problem}")
    largest = max(rows, key=lambda row: row[1])
    print(f"effort check: {len(sample)} arc states, largest difference {100 * largest[1]:.3f}% on {largest[0]}, "
          f"tolerance {100 * tolerance:.2f}%, {len(problems)} values out of tolerance")
    print(f"edges too close to reveal a swap: {', '.join(close) or 'none'}")
    return 1 if problems else 0


def transfer_study_command(args, config):
    from . import transfer_study
    table, choices, taus, cpu = transfer_study.run(args, config)
    print(f"development set at {args.corner}: {cpu:.1f} ngspice CPU s; tau "
          f"{', '.join(f'{flavour} {tau:.4f} ps' for flavour, tau in taus.items())}")
    print("flavour plan slew_axis correction points within_bound_share median_worst largest_worst arc_states")
    for row in sorted(table, key=lambda row: (row[0], row[4], -row[5])):
        print(f"{row[0]} {row[1]} {row[2]} {row[3]} {row[4]} {row[5]:.3f} {row[6]:.3f} {row[7]:.3f} {row[8]}")
    entries = []
    for flavour, row in choices.items():
        entries.append(f'{flavour} = "reference"' if row is None else
                       f'{flavour} = {{plan = "{row[1]}", slew_axis = "{row[2]}", correction = "{row[3]}"}}')
    print(f"[transfer.choice] {args.corner} = {{{', '.join(entries)}}}")
    return 0


def bias_study_command(args, config):
    from . import bias_study, recall
    found = bias_study.run(args, config)
    print(f"development set at {args.corner}: {found['cpu']:.1f} ngspice CPU s")
    print("choosing half: method points_run arc_states_missing found found_per_point mean_capture")
    for row in found["table"]:
        print(f"{row['method']} {row['points']} {row['missed']} {row['found']} {row['per_point']:.4f} "
              f"{row['capture']:.3f}")
    for item in found["watched"]:
        print(f"missed on the choosing half: {item['arc']} worst {item['worst']:.3f} at {item['worst_at'][0]:g} ps, "
              f"{item['worst_at'][1]:g} fF; " + ", ".join(f"{method} {item[method]['largest']:.3f}"
                                                          for method in bias_study.METHODS))
    print(f"misses that the acceptance points find and the gate with {found['choice']} does not: "
          f"{', '.join(found['missed_by_gate']) or 'none'}")
    print(f"[holdout] bias_score = \"{found['choice']}\" (chosen on the choosing half at {args.corner})")
    kit = config["run"]["kit"]
    paths = [os.path.join(args.build, "reports", f"bias_study.{corner}.csv") for corner in kit_corners(kit)]
    if all(os.path.exists(path) for path in paths):
        required = [entry["name"] for entry in config.get("omit", []) if entry["name"].count("/") == 4]
        _, pooled, present, finding = bias_study.pooled_choice(paths, required)
        print(f"[holdout] bias_score = \"{pooled}\" (chosen on the choosing halves of {', '.join(kit_corners(kit))} "
              f"together, from {', '.join(paths)}; the [[omit]] arc states there, {', '.join(present) or 'none'}, "
              f"are found by {', '.join(finding) or 'no score'})")
    for flavour, row in sorted(found["verdicts"].items()):
        print(f"held-out verdict {flavour} at {args.corner}: {row['transfer']} of {row['judged']} arc states over the "
              f"bound in transfer mode after the gate, {row['reference']} in reference mode: {row['verdict']}")
    for mode, row in found["recalls"].items():
        print(f"held-out recall, {mode} mode: {row['missed']} of {row['judged']} arc states over the bound, "
              f"flagged {recall.recall_text(row['flagged'], row['missed'])}")
    for (mode, gate), row in found["planted"].items():
        print(f"planted recall, {mode} mode, {gate}: {recall.recall_text(row['found'], row['cases'])} of "
              f"{row['planted']} bumps planted, {row['points']:.1f} points per arc state")
    for item in found["fallback"]:
        print(f"[[fallback]]\nname = \"{item['arc']}\"\nerror = \"{item['worst_text']}\"\n"
              f"check = \"exgp study --bias at {args.corner.upper()}, {item['half']} half "
              f"(reports/recall.{config['run']['kit']}.{args.corner}.md)\"")
    return 0


def sampling_study_command(args, config):
    from . import sampling_study
    if args.report:
        sampling_study.write_report(os.path.abspath(args.build), config["run"]["kit"], args.corner, config)
        print(f"{args.build}/reports/sampling.{config['run']['kit']}.{args.corner}.md written from the study's CSV")
        return 0
    found = sampling_study.run(args, config)
    chosen = found["chosen"]
    if chosen is None:
        print(f'[sampling] score {args.corner} = "fixed": no score and threshold leaves as few arc states of the '
              f'choosing half over the bound as the fixed plan at less CPU')
    else:
        print(f'[sampling] score {args.corner} = "{chosen[0]}", threshold {args.corner} = {chosen[1]:g} (chosen on the '
              f'choosing half); on the held-out half it {"stands" if found["stands"] else "does not stand"}')
    for row in found["rows"]:
        for key in (sampling_study.FIXED, chosen):
            if key is not None:
                entry = row[key]
                print(f"{row['flavour']} {sampling_study.label(key)}: fit points per arc state {entry['mean']:.1f} "
                      f"(largest {entry['largest']}), {entry['cpu']:.0f} CPU s per cell, held-out over the bound "
                      f"{entry['held_misses']} of {row['held']}")
    return 0


def study_command(args):
    from . import study
    config = load_config(args.config)
    if sum(bool(flag) for flag in (args.transfer, args.bias, args.sampling)) > 1:
        raise KitError("--transfer, --bias and --sampling are three studies; give one")
    if args.report and not args.sampling:
        raise KitError("--report writes the report of --sampling again; give both")
    if args.sampling:
        return sampling_study_command(args, config)
    if args.transfer:
        return transfer_study_command(args, config)
    if args.bias:
        return bias_study_command(args, config)
    kit, build, runner, setups, measured_cells, effort_slews = start(args, config, {})
    if args.fine_only:
        fine, seconds = study.fine_step(runner, measured_cells, config)
        study.write_fine(os.path.join(build, "reports", "study.fine_step.csv"), fine)
        worst = max(abs(float(row[7])) for row in fine if row[7])
        failed = sum(1 for row in fine if row[4] == "failed")
        for cell, (cpu, transients) in seconds.items():
            print(f"{cell}: {cpu / transients * 2:.3f} CPU s per point at the plan's step")
        print(f"fine-step comparison: {len(fine)} values, {failed} failed, largest difference {worst:.3f}%")
        return 1 if failed else 0
    flavours = {setup.view.flavour for setup in measured_cells.values()}
    if len(flavours) != 1:
        raise KitError("the study takes cells of one flavour")
    s0 = effort_slews[flavours.pop()][0]
    results, cpu, fine, ranked, tables = study.run(runner, measured_cells, s0, config,
                                                   os.path.join(build, "reports"), runner.workers)
    print(f"S0 {s0} ps; direct sweep CPU seconds {', '.join(f'{c} {v[0]:.1f} for {v[1]} transients' for c, v in cpu.items())}")
    worst = max(abs(float(row[7])) for row in fine if len(row) == 8 and row[7])
    print(f"fine-step comparison: {len(fine)} values, largest difference {worst:.3f}%")
    for row in ranked[:10]:
        print(f"model  {row[0]} {row[1]} {row[2]} spread {row[3]} points {row[4]} worst {row[5]:.3f}")
    for row in tables:
        print(f"table  {row[0]} {row[1]} {row[2]} spread {row[3]} points {row[4]} worst model {row[5]:.3f} "
              f"table {row[6]:.3f} at {row[7]}")
    return 0


def check_pincap_command(args):
    from . import pincap
    return pincap.command(args)


def study_pincap_command(args):
    from . import pincap_study
    return pincap_study.command(args)


def digest_command(args):
    configurations = {name: load_config(os.path.join("configs", f"{name}.toml")) for name in kit_names()}
    found = digest.dependencies(".", configurations)
    if args.write:
        with open(args.write, "w") as handle:
            handle.write(digest.block(found))
        print(f"digest of {len(found)} dependencies written to {args.write}: {digest.total(found)}")
        return 0
    try:
        with open(args.check) as handle:
            recorded = digest.read_block(handle.read(), args.check)
    except OSError as error:
        raise digest.DigestError(f"{args.check}: cannot read ({error.strerror})") from error
    problems = digest.differences(recorded, found)
    for problem in problems:
        print(f"exgp: {problem} since {args.check} was written")
    print(f"{len(found)} dependencies, {len(problems)} differ from {args.check}")
    return 1 if problems else 0


def study_models_command(args):
    from . import models_study
    return models_study.command(args)


def path_command(args):
    from . import path
    return path.command(args)


def yosys_command(args):
    from . import mapping
    return mapping.command(args)


ENVIRONMENT = """environment:
  PDK_ROOT   the kit's device models, netlists and files, where configs/kits/KIT.toml names them under it
  FLOW_HOME  the kit's Liberty files, index grids and LEF, where configs/kits/KIT.toml names them under it"""
RELATIVE = ("Relative paths are taken from the current folder, so the defaults of --config, --build, --design "
            "and the path cases assume the repository root.")

OUTPUTS = {
    "run": "Outputs: BUILD/lib/CORNER/LIBRARY.lib, one library per flavour, named as configs/kits/KIT.toml says; "
           "BUILD/reports/run.CORNER.json, misses.CORNER.csv, holdout.CORNER.csv and its histograms, and the effort "
           "lines in BUILD/reports/effort/; the passing models in BUILD/models/CORNER.pickle, which a run at FF or "
           "SS with a transfer in [transfer.choice] reads from TT; one record per cell in BUILD/cells/CORNER, the "
           "cell netlists in BUILD/netlists, the ngspice folders in BUILD/run and the result cache in BUILD/cache. "
           "A run of the configured cells replaces the libraries, reports and models of the corner in BUILD, and "
           "removes a library of which no cell is written. A run with --cells replaces those cells in the "
           "libraries, reports and models of their flavours and keeps the other cells of earlier runs, and says "
           "so at its end. The run ends with the cells written and left out per library and exits 1 when a "
           "requested cell is left out, unless --allow-missing is given. BUILD is locked while a command uses it.",
    "misses": "Reads BUILD/reports/misses.CORNER.csv and run.CORNER.json of a run and writes nothing; exits 1 when a "
              "leave-out is not in the pending list with its measured error, or a written cell is.",
    "histograms": "Outputs: BUILD/reports/reference.CORNER.FLAVOUR.EDGE.png and .csv in percent of the kit's "
                  "value, reference.CORNER.share.FLAVOUR.EDGE.png and .csv in shares of the bound (5% of the kit's "
                  "value or 2 ps, whichever is larger), and a summary.csv for each set.",
    "study": "Outputs: BUILD/reports/study.fine_step.csv and study.candidates.csv; with --transfer "
             "BUILD/reports/transfer_study.CORNER.csv, transfer_study.CORNER.arcs.csv and transfer_study.CORNER.md; "
             "with --bias BUILD/reports/bias_study.CORNER.csv, bias_study.CORNER.md and recall.KIT.CORNER.md; with "
             "--sampling BUILD/reports/sampling.KIT.CORNER.csv and sampling.KIT.CORNER.md. The three studies choose "
             "on the choosing half of [study.recall] split_seed's split by cell.",
    "effort": "Reads the effort lines of a run in BUILD/reports/effort/. Outputs: BUILD/reports/effort.CORNER.csv, "
              "effort_flavours.CORNER.csv, effort.CORNER.md and effort_summary.CORNER.md.",
    "check-effort": "Reads BUILD/reports/effort.CORNER.csv. Outputs: BUILD/reports/effort_check.CORNER.csv; exits 1 "
                    "when a g or p is out of [effort] tolerance.",
    "check-pincap": "Reads the written libraries, run.CORNER.json and the pending list. Outputs: "
                    "BUILD/reports/pincap_check.CORNER.csv; exits 1 when a pin out of the arc bound is not in the "
                    "pending list with its measured errors, or a pin that passes is.",
    "study-pincap": "Outputs: BUILD/reports/pincap_study.CORNER.csv and pincap_study.CORNER.md.",
    "kit-median": "Reads signoff's models/reference.CORNER.csv and writes nothing; exits 1 when the median error "
                  "against the kit is over [kit_comparison] bound_pct, or the corner is not in [kit_comparison] "
                  "unlike_kit.",
    "study-models": "Reads signoff's models/reference.CORNER.csv. Outputs: BUILD/reports/models_study.CORNER.csv and "
                    "models_study.CORNER.md, the other model set's runs in BUILD/models_study/OTHER.",
    "path": "Reads the written libraries and the effort report. Outputs: BUILD/reports/paths.CORNER.csv and "
            "paths.CORNER.md, the ngspice and OpenSTA runs in WORK; exits 1 when the max analysis of OpenSTA under "
            "set_case_analysis alone is more than 10% from ngspice.",
    "yosys": "Reads BUILD/lib/CORNER/. Outputs: BUILD/yosys/FLAVOUR_CORNER/ with map.log, mapped.v, mapped.json "
             "and stat.txt; exits 1 on any warning or unproven equivalence.",
    "digest": "Reads the package's files, pyproject.toml, configs/, the kit files that each kit's configuration reads "
              "and the ngspice version line. Outputs: with --write the digest section of the release report; with "
              "--check nothing, and exits 1 naming each file whose digest differs from the one recorded.",
    "release-report": "Reads each kit's BUILD/reports/run.CORNER.json, signoff's build/signoff/KIT/report.json, the "
                      "digest and the start time. Outputs: the release report, reports/release.md by default.",
    "corners": "Reads BUILD/reports/run.CORNER.json and holdout.CORNER.csv of every corner and signoff's "
               "BUILD/signoff/KIT/report.json. Outputs: BUILD/reports/corners.md.",
}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="exgp", formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="\n\n".join([ENVIRONMENT, textwrap.fill(RELATIVE, 100)]),
        description=textwrap.fill("Characterises standard cells of the kits that configs/kits describes in "
                                  "ngspice and writes NLDM Liberty libraries. The commands write under the build folder (build by default), and "
                                  "exgp COMMAND --help names the outputs of each.", 100))
    commands = parser.add_subparsers(dest="command", required=True, metavar="COMMAND")

    def add(name, text, kit=True):
        return commands.add_parser(
            name, help=text, description=text[0].upper() + text[1:] + ".",
            epilog="\n\n".join([textwrap.fill(OUTPUTS[name], 100)] + ([ENVIRONMENT] if kit else []) +
                                [textwrap.fill(RELATIVE, 100)]),
            formatter_class=argparse.RawDescriptionHelpFormatter)

    def kit_argument(command):
        command.add_argument("--kit", required=True, help="the kit, one of configs/kits/KIT.toml")

    def config_argument(command):
        command.add_argument("--config", help="the configuration, checked in full before any ngspice run "
                                              "(default configs/KIT.toml)")

    def common(command, config=True):
        kit_argument(command)
        command.add_argument("--corner", required=True, help="a corner of the kit")
        if config:
            config_argument(command)
        command.add_argument("--build", default="build",
                             help="folder of the libraries, reports, runs and cache (default %(default)s)")

    def cells(command):
        command.add_argument("--cells", nargs="*", metavar="CELL",
                             help="cells with or without the flavour suffix, a name without it in every flavour of "
                                  "[run] flavours; [run] cells if not given")

    def sample(command):
        command.add_argument("--sample", action="store_true",
                             help="the cells of [sample] cells, the fixed sample that CI characterises, in place of "
                                  "[run] cells")

    command = add("run", "characterise a kit at one corner and write its libraries")
    common(command)
    cells(command)
    sample(command)
    command.add_argument("--dense", action="store_true",
                         help="add every grid point and cell centre that the plan did not use to the holdout")
    command.add_argument("--allow-missing", action="store_true",
                         help="exit 0 even when a requested cell is left out")
    command = add("misses", "hold the leave-outs of a run against the pending list", kit=False)
    common(command, config=False)
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    command = add("histograms", "error histograms from signoff's comparison with the kit", kit=False)
    common(command, config=False)
    command.add_argument("--reference", required=True, help="signoff's models/reference.CORNER.csv")
    command = add("study", "direct sweep and the choice of plan, basis and kernel")
    common(command)
    cells(command)
    command.add_argument("--fine-only", action="store_true", help="only the comparison with a fine step")
    command.add_argument("--transfer", action="store_true",
                         help="choose the transfer plan, slew axis and correction of every flavour at --corner, "
                              "from TT of the same flavour, or at TT from the reference flavour")
    command.add_argument("--bias", action="store_true",
                         help="choose the gate's bias score and the [[fallback]] entries on the choosing half, "
                              "and judge each transfer and the gate's recall on the held-out half and on planted "
                              "biases; a corner that transfers reads the TT models that the run saved in BUILD/models")
    command.add_argument("--sampling", action="store_true",
                         help="choose the loop's score and threshold at --corner on the choosing half of the bias study's "
                              "development set and judge it on the held-out half against the fixed plan")
    command.add_argument("--report", action="store_true",
                         help="with --sampling, write BUILD/reports/sampling.KIT.CORNER.md again from the study's CSV "
                              "there, running nothing")
    command = add("effort", "logical effort g, parasitic delay p and tau per arc state, Vt, kappa and the chapter's "
                           "estimates")
    common(command)
    cells(command)
    sample(command)
    command = add("check-effort", "the effort report against a direct two-load run")
    common(command)
    sample(command)
    command.add_argument("--all", action="store_true", help="every arc state of the report, not [effort] sample")
    command = add("check-pincap", "written pin capacitance against the reference inverter driving the real pins")
    common(command)
    sample(command)
    command.add_argument("--pending", default="signoff/pending", help="the pending list (default %(default)s)")
    command = add("study-pincap", "pin capacitance candidates against the reference inverter on the real pins")
    common(command)
    command = add("study-models", "the kit's tables against direct runs on the kit's model set and on another")
    common(command)
    command.add_argument("--reference", required=True, help="signoff's models/reference.CORNER.csv")
    command = add("kit-median", "the own kit comparison of a corner whose model set is not the kit's")
    common(command)
    command.add_argument("--reference", required=True, help="signoff's models/reference.CORNER.csv")
    command = add("path", "path cases by logical effort, OpenSTA and ngspice")
    command.add_argument("cases", nargs="*", help="case files or names in tests/cases/paths, each of the kit; every "
                                                  "case whose cells are of the kit if none")
    kit_argument(command)
    command.add_argument("--corner", default="tt", help="the corner (default %(default)s)")
    config_argument(command)
    command.add_argument("--build", default="build", help="libraries and reports are read from and written here")
    command.add_argument("--work", help="folder of the ngspice and OpenSTA runs, BUILD/paths if not given")
    command = add("yosys", "map a design with each written library and prove it equal", kit=False)
    command.add_argument("--design", default="tests/cases/designs/adder4.v",
                         help="the RTL to map (default %(default)s)")
    command.add_argument("--top", help="the design's top module, the file name if not given")
    kit_argument(command)
    command.add_argument("--corner", default="tt", help="the corner of the libraries (default %(default)s)")
    command.add_argument("--flavours", nargs="+", help="the libraries to map with (default every flavour of the kit)")
    command.add_argument("--build", default="build", help="libraries are read from and results written here")
    command = add("digest", "the digest of what the written libraries depend on")
    which = command.add_mutually_exclusive_group(required=True)
    which.add_argument("--write", metavar="FILE", help="write the digest section to FILE")
    which.add_argument("--check", metavar="FILE", help="compare the tree with the digest section of FILE, a release "
                                                       "report or a file that --write wrote")
    command = add("release-report", "the release build's report from its signoff runs, run summaries and digest",
                  kit=False)
    command.add_argument("--builds", nargs="+", required=True, metavar="KIT=BUILD",
                         help="each kit's build folder; signoff's report is build/signoff/KIT/report.json")
    command.add_argument("--digest", required=True, help="the digest that make lib wrote when it started")
    command.add_argument("--started", required=True, help="a file holding the release build's start in seconds")
    command.add_argument("--out", default="reports/release.md", help="the report (default %(default)s)")
    command = add("corners", "holdout, points, ngspice time and, after signoff, kit median per corner", kit=False)
    kit_argument(command)
    command.add_argument("--corners", nargs="+", help="the corners (default every corner of the kit)")
    command.add_argument("--reference-runs", help="a folder with run.CORNER.json of a reference-mode run of the same "
                                                  "arc states, whose CPU seconds stand beside those of the transfer")
    command.add_argument("--build", default="build", help="reports are read from and written here")
    command.add_argument("--report", help="signoff's report.json (default BUILD/signoff/KIT/report.json)")
    args = parser.parse_args(argv)
    handlers = {"run": run, "misses": misses_command, "study": study_command, "effort": effort_command,
                "check-effort": check_effort_command, "check-pincap": check_pincap_command,
                "study-pincap": study_pincap_command, "study-models": study_models_command,
                "kit-median": kit_median.command,
                "digest": digest_command,
                "release-report": release_report.command,
                "path": path_command, "yosys": yosys_command, "corners": corners.command,
                "histograms": lambda a: histograms.reference_set(a.reference, os.path.join(a.build, "reports"),
                                                                 a.corner)}
    try:
        # the names and the configuration first, so a mistake in them leaves no build folder behind
        if hasattr(args, "kit"):
            kit_description(args.kit)
        if args.command == "corners" and not args.corners:
            args.corners = kit_corners(args.kit)
        if args.command == "yosys" and not args.flavours:
            args.flavours = kit_flavours(args.kit)
        if hasattr(args, "kit"):
            for corner in getattr(args, "corners", None) or [getattr(args, "corner", None)]:
                check_names(args.kit, corner)
        if hasattr(args, "config"):
            args.config = args.config or os.path.join("configs", f"{args.kit}.toml")
            config = load_config(args.config)
            if config["run"]["kit"] != args.kit:
                raise KitError(f"--kit {args.kit} is not the kit of {args.config}, {config['run']['kit']}")
        # the commands that start no cells hold the build folder from here, the others once their checks pass
        if args.command in ("misses", "histograms", "path", "yosys", "corners"):
            claim(os.path.abspath(args.build), args.command, args.kit)
        return handlers[args.command](args)
    except ERRORS as error:
        print(f"exgp: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"exgp: interrupted; {spice.progress()}", file=sys.stderr)
        return 130
    finally:
        spice.close_all()
        release()


if __name__ == "__main__":
    sys.exit(main())
