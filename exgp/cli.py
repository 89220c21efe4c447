import argparse
import csv
import json
import os
import sys
import time
import tomllib
import warnings

import numpy as np

from . import fit, flow, histograms, holdout, liberty, plan, spice
from .kit import Kit, KitError, flavour_of
from .logic import LogicError
from .netlist import NetlistError

ERRORS = (KitError, NetlistError, LogicError, spice.SessionError, flow.FlowError, fit.FitError, liberty.LibertyError,
          holdout.HoldoutError, histograms.HistogramError)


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
    for part, error, check in misses:
        key = f"{kit}:liberty:{part.split('/')[0]}/{corner}/present"
        if key not in rows:
            problems.append(f"{part} is left out with {error} ({check}), but {key} is not in the pending list")
        elif error not in rows[key]:
            problems.append(f"{key} does not give the measured error of {part}: {error}")
    for cell in written:
        key = f"{kit}:liberty:{cell}/{corner}/present"
        if key in rows:
            problems.append(f"{key} is in the pending list, but {cell} was written")
    return problems


def read_misses(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error})") from error
    if not rows or rows[0] != ["part", "error", "check"]:
        raise KitError(f"{path}: not a list of leave-outs")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 3 or not all(row):
            raise KitError(f"{path} line {number}: garbled")
    return [tuple(row) for row in rows[1:]]


def read_written(path):
    try:
        with open(path) as handle:
            written = json.load(handle)["written"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"{path}: cannot read the written cells ({error})") from error
    if not isinstance(written, list):
        raise KitError(f"{path}: the written cells are not a list")
    return written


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
        timings.append(liberty.Timing(arc.pin, arc.sense, arc.when, tables, arc.name))
        by_pin.setdefault((arc.pin, arc.sense), []).append(tables)
    senses = {}
    for pin, sense in by_pin:
        senses.setdefault(pin, set()).add(sense)
    for (pin, sense), groups in by_pin.items():
        if len(groups) > 1 and len(senses[pin]) == 1:
            tables = {name: np.max([group[name] for group in groups], axis=0) for name, _, _ in liberty.TABLES}
            timings.append(liberty.Timing(pin, sense, "", tables, default_name(setup.logic.arcs[0].cell, pin, sense)))
    return timings


def default_name(cell, pin, sense):
    return f"{cell}/{pin}/{sense.split('_')[0]}/default"


def transition_defects(timing, index_1, index_2):
    """a written transition of zero or less"""
    defects = []
    for name in ("rise_transition", "fall_transition"):
        table = np.asarray(timing.tables[name])
        if table.min() <= 0:
            i, j = np.unravel_index(np.argmin(table), table.shape)
            defects.append(f"{name} reaches {table[i, j]:.2f} ps at {index_1[i]:g} ps, {index_2[j]:g} fF")
    return defects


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
    omit = omitted(config)
    kit, build, runner, setups, measured_cells, effort_slews = start(args, config, omit)
    reports = os.path.join(build, "reports")
    corner = args.corner
    misses = [(f"{cell}/{corner}", omit[cell]["error"], omit[cell]["check"])
              for cell in cell_names(args.cells or config["run"]["cells"], config["run"]["flavours"]) if cell in omit]

    # reference plan
    plans = {}
    for cell, setup in measured_cells.items():
        s0 = effort_slews[setup.view.flavour][0]
        for arc in setup.logic.arcs:
            plans[arc.name] = plan.reference_points(setup.view.index_1, setup.view.index_2, s0,
                                                    setup.caps[arc.pin]["capacitance"], config["plan"])
    results, failures, cpu = flow.measure_points(runner, measured_cells, lambda cell, arc: plans[arc.name], config)

    # fit and write tables
    fitted = {}
    for cell, setup in measured_cells.items():
        s0 = effort_slews[setup.view.flavour][0]
        models_of = {}
        for arc in setup.logic.arcs:
            name = f"{arc.name}/{corner}"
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
                model = config["model"]
                models_of[arc.name] = fit.fit_arc(results[cell][arc.name], setup.caps[arc.pin]["capacitance"], s0,
                                                  model["basis"], model["kernel"], model["seed"], model["restarts"],
                                                  model["spread"])
        functions = [lambda s, c, m=m: predict(m, s, c) for models in models_of.values() for m in models.values()]
        index_1, index_2, notes = liberty.refine(setup.view.index_1, setup.view.index_2, functions)
        timings = build_cell(setup, models_of, index_1, index_2)
        if timings:
            fitted[cell] = (models_of, index_1, index_2, notes, timings)

    # holdout points: gate and acceptance, shared by the side states of one pin and sense
    holdout_settings = config["holdout"]
    points_of = {}
    for cell, (models_of, index_1, index_2, notes, timings) in fitted.items():
        setup = measured_cells[cell]
        groups = {}
        for arc in setup.logic.arcs:
            groups.setdefault((arc.pin, arc.sense), []).append(arc)
        for arcs in groups.values():
            used = {holdout._key(p.slew, p.load) for arc in arcs for p in plans[arc.name]}
            sets = [holdout.gate_points(models_of[arc.name], index_1, index_2, used, holdout_settings["spread_points"])
                    for arc in arcs]
            sets.append(holdout.acceptance_points(index_1, index_2, holdout_settings["random_points"],
                                                  holdout_settings["seed"]))
            if args.dense:
                sets.append(holdout.dense_points(index_1, index_2, used))
            points = holdout.merge(sets)
            for arc in arcs:
                points_of[arc.name] = points
    direct, direct_failures, direct_cpu = flow.measure_points(
        runner, {cell: measured_cells[cell] for cell in fitted}, lambda cell, arc: points_of[arc.name], config,
        "holdout")

    # gate
    compared, gate = [], {}
    for cell, (models_of, index_1, index_2, notes, timings) in fitted.items():
        setup = measured_cells[cell]
        by_name = {timing.name: timing for timing in timings}
        for arc in setup.logic.arcs:
            name = f"{arc.name}/{corner}"
            if (cell, arc.name) in direct_failures:
                failure = direct_failures[(cell, arc.name)][0]
                misses.append((name, f"holdout point at {failure.edge.slew:g} ps and {failure.edge.load:g} fF "
                               f"failed: {failure.reason}", "exgp gate"))
                continue
            items = holdout.compare(arc.name, models_of[arc.name], by_name[arc.name].tables, index_1, index_2,
                                    direct[cell][arc.name])
            compared += items
            gate[name] = holdout.worst(items)
        for timing in timings:
            if timing.name in {arc.name for arc in setup.logic.arcs}:
                continue
            sides = [arc for arc in setup.logic.arcs if arc.pin == timing.related_pin and arc.sense == timing.sense]
            if any((cell, arc.name) in direct_failures for arc in sides):
                continue
            rows = holdout.slowest([direct[cell][arc.name] for arc in sides])
            items = holdout.compare(timing.name, None, timing.tables, index_1, index_2, rows)
            compared += items
            gate[f"{timing.name}/{corner}"] = holdout.worst(items)
        for timing in timings:
            for defect in transition_defects(timing, index_1, index_2):
                misses.append((f"{timing.name}/{corner}", defect, "exgp writer"))
    for name, item in gate.items():
        if item.share > 1:
            misses.append((name, item.describe(), "exgp gate"))

    # write the cells with no miss
    summary = {"kit": args.kit, "corner": corner, "cells": {}, "effort_slew": {}, "written": []}
    for flavour, (s0, fo4) in effort_slews.items():
        summary["effort_slew"][flavour] = {"s0_ps": s0, "fo4_transition_ps": round(fo4, 3)}
    libraries = {}
    for cell, setup in measured_cells.items():
        left_out = [name for name, _, _ in misses if name.split("/")[0] == cell]
        seconds, transients = cpu[cell]
        direct_seconds, direct_transients = direct_cpu.get(cell, (0.0, 0))
        item = {
            "function": setup.logic.function, "arc_states": len(setup.logic.arcs),
            "fit_points": {arc.name: len(plans[arc.name]) for arc in setup.logic.arcs},
            "holdout_points": {arc.name: len(points_of.get(arc.name, [])) for arc in setup.logic.arcs},
            "cpu_seconds": round(seconds, 2), "transients": transients,
            "cpu_seconds_per_point": round(2 * seconds / transients, 3) if transients else None,
            "holdout_cpu_seconds": round(direct_seconds, 2), "holdout_transients": direct_transients,
            "pins": {pin: {k: round(v, 5) for k, v in caps.items()} for pin, caps in setup.caps.items()},
            "gate": {name: {"share": round(g.share, 4), "worst": g.describe()}
                     for name, g in gate.items() if name.split("/")[0] == cell},
            "left_out": left_out,
        }
        summary["cells"][cell] = item
        if cell not in fitted or left_out:
            print(f"{cell}: left out, {len(left_out)} parts missed")
            continue
        models_of, index_1, index_2, notes, timings = fitted[cell]
        item.update({"index_1": index_1, "index_2": index_2, "grid_notes": notes, "written_arcs": len(timings)})
        data = liberty.CellData(cell, setup.view.area, setup.caps, setup.circuit.output, setup.logic.function,
                                index_1, index_2, timings)
        libraries.setdefault(setup.view.flavour, []).append((setup.view.header, data))
        summary["written"].append(cell)

    folder = os.path.join(build, "lib", corner)
    os.makedirs(folder, exist_ok=True)
    for flavour, entries in libraries.items():
        header = entries[0][0]
        for other, data in entries[1:]:
            if not header.same_as(other):
                raise KitError(f"{data.name}: kit header differs from {header.source}")
        name = f"exgp_asap7sc7p5t_{flavour}_{corner}"
        with open(os.path.join(folder, f"{name}.lib"), "w") as handle:
            handle.write(liberty.write_library(name, header, [data for _, data in entries],
                                               f"generated by python -m exgp run --kit {args.kit} --corner "
                                               f"{corner} from ngspice runs of the kit netlists"))

    # reports
    holdout.write_csv(os.path.join(reports, f"holdout.{corner}.csv"), lambda arc: flavour_of(arc.split("/")[0]),
                      compared)
    with open(os.path.join(reports, "misses.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "error", "check"])
        writer.writerows(misses)
    summary["simulated_sessions"], summary["cached_sessions"] = runner.simulated, runner.reused
    summary["wall_seconds"] = round(time.time() - started, 1)
    with open(os.path.join(reports, f"run.{corner}.json"), "w") as handle:
        json.dump(summary, handle, indent=1, sort_keys=True)
    if compared:
        histograms.holdout_set(os.path.join(reports, f"holdout.{corner}.csv"), reports, corner)
    for cell, item in summary["cells"].items():
        fit_points = sum(item["fit_points"].values())
        print(f"{cell}: {fit_points} fit and {sum(item['holdout_points'].values())} holdout points, "
              f"{item['cpu_seconds_per_point']} CPU s per point, "
              f"worst gate share {max([g['share'] for g in item['gate'].values()] or [0]):.3f}")
    for part, error, check in misses:
        print(f"left out: {part}: {error} ({check})")
    print(f"libraries in {folder}, {summary['wall_seconds']} s")
    return 0


def misses_command(args):
    with open(args.pending) as handle:
        rows = pending_rows(handle.read())
    misses = read_misses(os.path.join(args.build, "reports", "misses.csv"))
    written = read_written(os.path.join(args.build, "reports", f"run.{args.corner}.json"))
    problems = listing_problems(misses, written, rows, args.kit, args.corner)
    for problem in problems:
        print(f"exgp: {problem}")
    print(f"{len(misses)} parts left out, {len(written)} cells written, {len(problems)} listing problems")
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

    def common(command):
        command.add_argument("--kit", required=True)
        command.add_argument("--corner", required=True)
        command.add_argument("--config", default="configs/asap7.toml")
        command.add_argument("--build", default="build")

    command = commands.add_parser("run", help="characterise a kit at one corner and write its libraries")
    common(command)
    command.add_argument("--cells", nargs="*")
    command.add_argument("--dense", action="store_true", help="also every unused grid point and cell centre")
    command = commands.add_parser("misses", help="hold the leave-outs of a run against the pending list")
    common(command)
    command.add_argument("--pending", default="signoff/pending")
    command = commands.add_parser("histograms", help="error histograms from signoff's comparison with the kit")
    common(command)
    command.add_argument("--reference", required=True, help="signoff's models/reference.CORNER.csv")
    command = commands.add_parser("study", help="direct sweep and the choice of plan, basis and kernel")
    common(command)
    command.add_argument("--cells", nargs="*")
    args = parser.parse_args(argv)
    handlers = {"run": run, "misses": misses_command, "study": study_command,
                "histograms": lambda a: histograms.reference_set(a.reference, os.path.join(a.build, "reports"),
                                                                 a.corner)}
    try:
        return handlers[args.command](args)
    except ERRORS as error:
        print(f"exgp: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
