import argparse
import csv
import json
import os
import sys
import time
import tomllib
import warnings

import numpy as np

from . import fit, flow, liberty, plan, spice
from .kit import FLAVOURS, Kit, KitError
from .logic import LogicError
from .netlist import NetlistError

ERRORS = (KitError, NetlistError, LogicError, spice.SessionError, flow.FlowError, fit.FitError, liberty.LibertyError)


def load_config(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{path}: cannot read configuration ({error})") from error


def cell_names(names, flavours):
    full = []
    for name in names:
        if "_ASAP7_75t_" in name:
            full.append(name)
        else:
            full += [f"{name}_ASAP7_75t_{flavour}" for flavour in flavours]
    return full


def omitted(config):
    entries = config.get("omit", [])
    for entry in entries:
        for key in ("name", "error", "check"):
            if not entry.get(key):
                raise KitError(f"omit entry {entry}: {key} missing")
    return {entry["name"]: entry for entry in entries}


def pending_rows(text):
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise KitError(f"pending line {number} does not read as a key and a reason: {line}")
        rows[parts[0]] = parts[1].strip()
    return rows


def listing_problems(misses, written, rows, kit, corner):
    """every part left out stands in the pending list with its measured error, and no written cell does"""
    problems = []
    for part, error, _ in misses:
        key = f"{kit}:liberty:{part.split('/')[0]}/{corner}/present"
        if key not in rows:
            problems.append(f"{part} is left out, but {key} is not in the pending list")
        elif error not in rows[key]:
            problems.append(f"{key} does not give the measured error of {part}: {error}")
    for cell in written:
        key = f"{kit}:liberty:{cell}/{corner}/present"
        if key in rows:
            problems.append(f"{key} is in the pending list, but {cell} was written")
    return problems


def predict(model, slews, loads):
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    return model.predict(slews.ravel(), loads.ravel()).reshape(slews.shape)


def build_cell(setup, models_of, index_1, index_2):
    """timing groups of one cell on its refined grid, with a default arc over several side states of one sense;
    none when an arc state has no model, because a default arc or the other sense of a pin would then hide it"""
    if any(arc.name not in models_of for arc in setup.logic.arcs):
        return []
    grid = np.meshgrid(index_1, index_2, indexing="ij")
    timings = []
    by_pin = {}
    for arc in setup.logic.arcs:
        models = models_of[arc.name]
        tables = {}
        for table_name, edge, quantity in liberty.TABLES:
            tables[table_name] = predict(models[(edge, quantity)], *grid)
        timings.append(liberty.Timing(arc.pin, arc.sense, arc.when, tables))
        by_pin.setdefault((arc.pin, arc.sense), []).append(tables)
    senses = {}
    for pin, sense in by_pin:
        senses.setdefault(pin, set()).add(sense)
    for (pin, sense), groups in by_pin.items():
        if len(groups) > 1 and len(senses[pin]) == 1:
            tables = {name: np.max([group[name] for group in groups], axis=0) for name, _, _ in liberty.TABLES}
            timings.append(liberty.Timing(pin, sense, "", tables))
    return timings


def start(args, config, omit):
    kit = Kit(args.kit, args.corner)
    cells = cell_names(args.cells or config["run"]["cells"], config["run"]["flavours"])
    build = os.path.abspath(args.build)
    os.makedirs(os.path.join(build, "reports"), exist_ok=True)
    runner = spice.Runner(build, kit.osdi(), config["run"].get("workers") or None)

    # cells, logic, pin capacitance, S0
    wanted = [cell for cell in cells if cell not in omit]
    references = [kit.reference_cell(flavour) for flavour in sorted({kit.cell(c).flavour for c in wanted})]
    setups = flow.prepare(kit, sorted(set(wanted) | set(references), key=(wanted + references).index), build)
    flow.characterise_logic(runner, setups)
    flow.pin_capacitance(runner, setups, config)
    effort_slews = {}
    for reference in references:
        effort_slews[setups[reference].view.flavour] = flow.effort_slew(runner, setups[reference], config)
    return kit, build, runner, setups, {cell: setups[cell] for cell in wanted}, effort_slews


def run(args):
    started = time.time()
    config = load_config(args.config)
    settings = config
    omit = omitted(config)
    kit, build, runner, setups, measured_cells, effort_slews = start(args, config, omit)
    reports = os.path.join(build, "reports")

    # reference plan
    def points_of(cell, arc):
        setup = setups[cell]
        s0 = effort_slews[setup.view.flavour][0]
        return plan.reference_points(setup.view.index_1, setup.view.index_2, s0,
                                     setup.caps[arc.pin]["capacitance"], settings["plan"])

    results, failures, cpu = flow.measure_points(runner, measured_cells, points_of, settings)

    # fit, refine, write
    misses = [(f"{cell}/{args.corner}", omit[cell]["error"], omit[cell]["check"])
              for cell in cell_names(args.cells or config["run"]["cells"], config["run"]["flavours"]) if cell in omit]
    summary = {"kit": args.kit, "corner": args.corner, "cells": {}, "effort_slew": {}}
    for flavour, (s0, fo4) in effort_slews.items():
        summary["effort_slew"][flavour] = {"s0_ps": s0, "fo4_transition_ps": round(fo4, 3)}
    libraries = {}
    model_settings = config["model"]
    for cell, setup in measured_cells.items():
        s0 = effort_slews[setup.view.flavour][0]
        models_of = {}
        for arc in setup.logic.arcs:
            name = f"{arc.name}/{args.corner}"
            if arc.name in omit or name in omit:
                entry = omit.get(arc.name) or omit[name]
                misses.append((name, entry["error"], entry["check"]))
                continue
            if (cell, arc.name) in failures:
                failure = failures[(cell, arc.name)][0]
                misses.append((name, f"point at {failure.edge.slew:g} ps and {failure.edge.load:g} fF failed: "
                               f"{failure.reason}", "exgp run"))
                print(f"failed point of {name}: deck {failure.deck}, log {failure.log}")
                continue
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                models_of[arc.name] = fit.fit_arc(results[cell][arc.name], setup.caps[arc.pin]["capacitance"], s0,
                                                  model_settings["basis"], model_settings["kernel"],
                                                  model_settings["seed"], model_settings["restarts"],
                                                  model_settings["spread"])
        functions = [lambda s, c, m=m: predict(m, s, c) for models in models_of.values() for m in models.values()]
        index_1, index_2, notes = liberty.refine(setup.view.index_1, setup.view.index_2, functions)
        timings = build_cell(setup, models_of, index_1, index_2)
        seconds, transients = cpu[cell]
        points = {arc.name: len(results[cell][arc.name]) for arc in setup.logic.arcs}
        summary["cells"][cell] = {
            "function": setup.logic.function, "arc_states": len(setup.logic.arcs), "written_arcs": len(timings),
            "points_per_arc_state": points, "cpu_seconds": round(seconds, 2), "transients": transients,
            "cpu_seconds_per_point": round(2 * seconds / transients, 3) if transients else None,
            "index_1": index_1, "index_2": index_2, "grid_notes": notes,
            "pins": {pin: {k: round(v, 5) for k, v in caps.items()} for pin, caps in setup.caps.items()},
        }
        if not timings:
            print(f"{cell}: left out whole, because an arc state has no model")
            continue
        data = liberty.CellData(cell, setup.view.area, setup.caps, setup.circuit.output, setup.logic.function,
                                index_1, index_2, timings)
        libraries.setdefault(setup.view.flavour, []).append((setup.view.header, data))

    folder = os.path.join(build, "lib", args.corner)
    os.makedirs(folder, exist_ok=True)
    for flavour, entries in libraries.items():
        header = entries[0][0]
        for other, data in entries[1:]:
            if not header.same_as(other):
                raise KitError(f"{data.name}: kit header differs from {header.source}")
        name = f"exgp_asap7sc7p5t_{flavour}_{args.corner}"
        with open(os.path.join(folder, f"{name}.lib"), "w") as handle:
            handle.write(liberty.write_library(name, header, [data for _, data in entries],
                                               f"generated by python -m exgp run --kit {args.kit} --corner "
                                               f"{args.corner} from ngspice runs of the kit netlists"))

    try:
        with open(args.pending) as handle:
            rows = pending_rows(handle.read())
    except OSError as error:
        raise KitError(f"{args.pending}: cannot read ({error})") from error
    written = [data.name for entries in libraries.values() for _, data in entries]
    problems = listing_problems(misses, written, rows, args.kit, args.corner)

    with open(os.path.join(reports, "misses.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "error", "check"])
        writer.writerows(misses)
    summary["simulated_sessions"], summary["cached_sessions"] = runner.simulated, runner.reused
    summary["wall_seconds"] = round(time.time() - started, 1)
    with open(os.path.join(reports, f"run.{args.corner}.json"), "w") as handle:
        json.dump(summary, handle, indent=1, sort_keys=True)
    for cell, item in summary["cells"].items():
        print(f"{cell}: {item['written_arcs']} arcs, {sum(item['points_per_arc_state'].values())} points, "
              f"{item['cpu_seconds_per_point']} CPU s per point, grid {len(item['index_1'])}x{len(item['index_2'])}")
    for part, error, check in misses:
        print(f"left out: {part}: {error} ({check})")
    print(f"libraries in {folder}, {summary['wall_seconds']} s")
    for problem in problems:
        print(f"exgp: {problem}", file=sys.stderr)
    return 1 if problems else 0


def study_command(args):
    from . import study
    config = load_config(args.config)
    kit, build, runner, setups, measured_cells, effort_slews = start(args, config, {})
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="exgp")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("run", help="characterise a kit at one corner and write its libraries")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--cells", nargs="*")
    command.add_argument("--config", default="configs/asap7.toml")
    command.add_argument("--build", default="build")
    command.add_argument("--pending", default="signoff/pending")
    command = commands.add_parser("study", help="direct sweep and the choice of plan, basis and kernel")
    command.add_argument("--kit", required=True)
    command.add_argument("--corner", required=True)
    command.add_argument("--cells", nargs="*")
    command.add_argument("--config", default="configs/asap7.toml")
    command.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        return study_command(args) if args.command == "study" else run(args)
    except ERRORS as error:
        print(f"exgp: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
