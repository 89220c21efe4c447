import csv
import json
import os
import signal
import sys
import time
import warnings
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import effort, fit, flow, histograms, holdout, liberty, plan
from .kit import FLAVOURS, KitError, flavour_of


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
        tables = arc_tables(arc, models_of[arc.name], *grid)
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


def arc_tables(arc, models, slews, loads):
    """the four tables of one arc state at the given slews and loads, as written"""
    tables = {}
    for table_name, edge, quantity in liberty.TABLES:
        tables[table_name] = predict(models[(edge, quantity)], slews, loads)
    return tables


def effort_lines(result, s0):
    """delay of both output edges at S0 and h = 1 and h = 4, through the same prediction as the tables"""
    rows = []
    for arc in result.setup.logic.arcs:
        if arc.name not in result.models_of:
            continue
        c_in = result.setup.caps[arc.pin]["capacitance"]
        loads = np.array([c_in, 4 * c_in])
        tables = arc_tables(arc, result.models_of[arc.name], np.full(2, s0), loads)
        for table_name, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
            for load, delay in zip(loads, tables[table_name]):
                rows.append([arc.name, edge, f"{s0:g}", f"{c_in:.5f}", f"{load:.5f}", f"{float(delay):.4f}"])
    return rows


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


def counterpart(name, flavour):
    """the same arc state in another flavour"""
    cell, rest = name.split("/", 1)
    return f"{cell.rsplit('_', 1)[0]}_{flavour}/{rest}"


def effort_tau(rows, s0):
    """mean delay slope per unit h of the effort line at S0, over both output edges"""
    slopes = []
    for edge in fit.EDGES:
        slews, loads, values = fit.series_of(rows)[(edge, "delay")]
        by_role = {}
        for point, value in zip((row[0] for row in rows), values):
            if np.isclose(point.slew, s0):
                by_role[point.role] = (point.load, value)
        if "h1" not in by_role or "h4" not in by_role:
            raise fit.FitError("the effort line needs the points at h = 1 and h = 4 at S0")
        slope, _ = fit.effort_line(1.0, by_role["h1"][1], 4.0, by_role["h4"][1])
        slopes.append(slope)
    return float(np.mean(slopes))


def _quiet():
    # Ctrl-C is handled once by the command, not by every fit worker
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def _fit_task(task):
    _, _, kind, arguments = task
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return fit.transfer_arc(*arguments) if kind == "transfer" else fit.fit_arc(*arguments)


@dataclass
class CellResult:
    setup: object
    modes: dict
    plans: dict
    models_of: dict = field(default_factory=dict)
    index_1: list = field(default_factory=list)
    index_2: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    timings: list = field(default_factory=list)
    holdout_points: dict = field(default_factory=dict)
    gate: dict = field(default_factory=dict)
    compared: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    cpu: tuple = (0.0, 0)
    holdout_cpu: tuple = (0.0, 0)


def process(runner, setups, modes, effort_slews, priors, taus, config, omit, corner, dense):
    """plan, measure, fit, refine, gate; modes give each arc state 'reference' or 'transfer'"""
    model = config["model"]
    results = {}
    for cell, setup in setups.items():
        s0 = effort_slews[setup.view.flavour][0]
        plans = {}
        for arc in setup.logic.arcs:
            c_in = setup.caps[arc.pin]["capacitance"]
            settings = config["transfer"] if modes[arc.name] == "transfer" else config["plan"]
            plans[arc.name] = plan.reference_points(setup.view.index_1, setup.view.index_2, s0, c_in, settings)
        results[cell] = CellResult(setup, {arc.name: modes[arc.name] for arc in setup.logic.arcs}, plans)
    rows, failures, cpu = flow.measure_points(runner, setups, lambda cell, arc: results[cell].plans[arc.name], config)

    # tau of each flavour from its INVx2 effort line
    ratios = {}
    for cell, setup in setups.items():
        flavour = setup.view.flavour
        if cell.startswith("INVx2_") and flavour not in taus and not failures.get((cell, setup.logic.arcs[0].name)):
            taus[flavour] = effort_tau(rows[cell][setup.logic.arcs[0].name], effort_slews[flavour][0])
    reference_flavour = config["run"]["reference_flavour"]
    for flavour in {setup.view.flavour for setup in setups.values()}:
        if flavour in taus and reference_flavour in taus:
            ratios[flavour] = taus[flavour] / taus[reference_flavour]

    # fit, one process per arc state
    tasks = []
    for cell, result in results.items():
        setup = result.setup
        s0 = effort_slews[setup.view.flavour][0]
        result.cpu = cpu[cell]
        for arc in setup.logic.arcs:
            name = f"{arc.name}/{corner}"
            if arc.name in omit or name in omit:
                entry = omit.get(arc.name) or omit[name]
                result.misses.append((name, entry["error"], entry["check"]))
                continue
            if (cell, arc.name) in failures:
                failure = failures[(cell, arc.name)][0]
                result.misses.append((name, f"point at {failure.edge.slew:g} ps and {failure.edge.load:g} fF "
                                      f"failed: {failure.reason}", "exgp run"))
                print(f"failed point of {name}: deck {failure.deck}, log {failure.log}")
                continue
            c_in = setup.caps[arc.pin]["capacitance"]
            if result.modes[arc.name] == "transfer":
                if setup.view.flavour not in ratios:
                    raise KitError(f"{arc.name}: transfer mode without the tau of INVx2 in both flavours")
                transfer = config["transfer"]
                tasks.append((cell, arc.name, "transfer", (
                    rows[cell][arc.name], priors[counterpart(arc.name, reference_flavour)],
                    ratios[setup.view.flavour], c_in, model["kernel"], model["seed"], model["restarts"],
                    model["spread"], transfer["shortest_length_scale"], transfer["correction"])))
            else:
                tasks.append((cell, arc.name, "reference", (
                    rows[cell][arc.name], c_in, s0, model["basis"], model["kernel"], model["seed"],
                    model["restarts"], model["spread"])))
    with ProcessPoolExecutor(max_workers=max(1, min(runner.workers, len(tasks))), initializer=_quiet) as pool:
        for (cell, name, _, _), models in zip(tasks, pool.map(_fit_task, tasks)):
            results[cell].models_of[name] = models

    # refine and build
    for cell, result in results.items():
        setup = result.setup
        functions = [lambda s, c, m=m: predict(m, s, c) for models in result.models_of.values()
                     for m in models.values()]
        result.index_1, result.index_2, result.notes = liberty.refine(setup.view.index_1, setup.view.index_2,
                                                                      functions)
        result.timings = build_cell(setup, result.models_of, result.index_1, result.index_2)

    # holdout points, shared by the side states of one pin and sense
    gated = {cell: result for cell, result in results.items() if result.timings}
    points_of = {}
    for cell, result in gated.items():
        groups = {}
        for arc in result.setup.logic.arcs:
            groups.setdefault((arc.pin, arc.sense), []).append(arc)
        for arcs in groups.values():
            used = {holdout._key(p.slew, p.load) for arc in arcs for p in result.plans[arc.name]}
            sets = [holdout.gate_points(result.models_of[arc.name], result.index_1, result.index_2, used,
                                        config["holdout"]["spread_points"]) for arc in arcs]
            if accepted(config, corner, arcs):
                sets.append(holdout.acceptance_points(result.index_1, result.index_2,
                                                      config["holdout"]["random_points"], config["holdout"]["seed"]))
            if dense:
                sets.append(holdout.dense_points(result.index_1, result.index_2, used))
            points = holdout.merge(sets)
            for arc in arcs:
                points_of[arc.name] = points
                result.holdout_points[arc.name] = len(points)
    direct, direct_failures, direct_cpu = flow.measure_points(
        runner, {cell: result.setup for cell, result in gated.items()}, lambda cell, arc: points_of[arc.name],
        config, "holdout")

    # gate
    for cell, result in gated.items():
        setup = result.setup
        result.holdout_cpu = direct_cpu[cell]
        by_name = {timing.name: timing for timing in result.timings}
        for arc in setup.logic.arcs:
            name = f"{arc.name}/{corner}"
            if (cell, arc.name) in direct_failures:
                failure = direct_failures[(cell, arc.name)][0]
                result.misses.append((name, f"holdout point at {failure.edge.slew:g} ps and {failure.edge.load:g} "
                                      f"fF failed: {failure.reason}", "exgp gate"))
                continue
            items = holdout.compare(arc.name, result.models_of[arc.name], by_name[arc.name].tables, result.index_1,
                                    result.index_2, direct[cell][arc.name])
            result.compared += items
            result.gate[name] = holdout.worst(items)
        for timing in result.timings:
            if timing.name in {arc.name for arc in setup.logic.arcs}:
                continue
            sides = [arc for arc in setup.logic.arcs if arc.pin == timing.related_pin and arc.sense == timing.sense]
            if any((cell, arc.name) in direct_failures for arc in sides):
                continue
            merged = holdout.slowest([direct[cell][arc.name] for arc in sides])
            items = holdout.compare(timing.name, None, timing.tables, result.index_1, result.index_2, merged)
            result.compared += items
            result.gate[f"{timing.name}/{corner}"] = holdout.worst(items)
        for timing in result.timings:
            for defect in transition_defects(timing, result.index_1, result.index_2):
                result.misses.append((f"{timing.name}/{corner}", defect, "exgp writer"))
        for name, item in result.gate.items():
            if item.share > 1:
                result.misses.append((name, item.describe(), "exgp gate"))
    return results


def accepted(config, corner, arcs):
    """whether the acceptance sweep runs on these side states of one pin and sense; a corner with a sample
    in the configuration runs it only where the sample names one of them, by its name without the flavour"""
    sample = config["holdout"].get("acceptance_sample", {}).get(corner)
    if sample is None:
        return True
    return any(generic(arc.name) in sample for arc in arcs)


def generic(name):
    cell, rest = name.split("/", 1)
    return f"{cell.split('_ASAP7_')[0]}/{rest}"


def transfer_misses(result, corner):
    """arc states in transfer mode whose own gate missed"""
    return [arc.name for arc in result.setup.logic.arcs
            if result.modes[arc.name] == "transfer" and f"{arc.name}/{corner}" in result.gate
            and result.gate[f"{arc.name}/{corner}"].share > 1]


def library_summary(listed, written, misses, corner):
    """lines of cells written and left out per library, each left-out cell with its parts, and the left-out cells"""
    lines, left_out = [], []
    for flavour in sorted({flavour_of(cell) for cell in listed}, key=list(FLAVOURS).index):
        cells = [cell for cell in listed if flavour_of(cell) == flavour]
        missing = [cell for cell in cells if cell not in written]
        name = f"exgp_asap7sc7p5t_{flavour}_{corner}.lib"
        state = "not written" if len(missing) == len(cells) else f"{len(cells) - len(missing)} written"
        lines.append(f"{name}: {state}, {len(missing)} left out")
        for cell in missing:
            for part, error, check in misses:
                if part.split("/")[0] == cell:
                    lines.append(f"  {cell} left out: {part}: {error} ({check})")
        left_out += missing
    return lines, left_out


def exit_status(left_out, allow_missing):
    """non-zero when a requested cell is left out, unless leave-outs are allowed"""
    return 1 if left_out and not allow_missing else 0


def run(args, config, omit, listed, build, runner, setups, measured_cells, effort_slews, failures=None, notes=()):
    started = time.time()
    reports = os.path.join(build, "reports")
    corner = args.corner
    reference_flavour = config["run"]["reference_flavour"]
    misses = [(f"{cell}/{corner}", omit[cell]["error"], omit[cell]["check"]) for cell in listed if cell in omit]
    misses += [(f"{cell}/{corner}", reason, "exgp run") for cell, reason in (failures or {}).items()]

    # reference flavour first, its passing arc states are the priors of the others
    first = {cell: setup for cell, setup in measured_cells.items() if setup.view.flavour == reference_flavour}
    rest = {cell: setup for cell, setup in measured_cells.items() if setup.view.flavour != reference_flavour}
    modes = {arc.name: "reference" for setup in first.values() for arc in setup.logic.arcs}
    taus = {}
    final = process(runner, first, modes, effort_slews, {}, taus, config, omit, corner, args.dense)
    priors = {}
    for result in final.values():
        for arc in result.setup.logic.arcs:
            item = result.gate.get(f"{arc.name}/{corner}")
            if item is not None and item.share <= 1:
                priors[arc.name] = result.models_of[arc.name]
    fallbacks, transfer_gate, transfer_cost = [], {}, {}
    if rest:
        modes = {}
        for setup in rest.values():
            for arc in setup.logic.arcs:
                transfer = (corner in config["run"]["transfer_corners"]
                            and counterpart(arc.name, reference_flavour) in priors and reference_flavour in taus)
                modes[arc.name] = "transfer" if transfer else "reference"
        second = process(runner, rest, modes, effort_slews, priors, taus, config, omit, corner, args.dense)

        # arc states whose transfer missed are characterised once more in reference mode; a cell is gated
        # again on its new grid, where another transfer arc state may miss, until none does
        latest = second
        while latest:
            again = {}
            for cell, result in latest.items():
                seconds = result.cpu[0] + result.holdout_cpu[0]
                transients = result.cpu[1] + result.holdout_cpu[1]
                if any(mode == "transfer" for mode in result.modes.values()):
                    spent = transfer_cost.setdefault(cell, [0.0, 0])
                    spent[0], spent[1] = round(spent[0] + seconds, 2), spent[1] + transients
                for name, item in result.gate.items():
                    if result.modes.get(name.rsplit("/", 1)[0]) == "transfer":
                        transfer_gate[name] = {"share": round(item.share, 4), "worst": item.describe()}
                missed = transfer_misses(result, corner)
                if missed:
                    fallbacks += missed
                    for name in missed:
                        modes[name] = "reference"
                    again[cell] = result.setup
            latest = process(runner, again, modes, effort_slews, priors, taus, config, omit, corner,
                             args.dense) if again else {}
            second.update(latest)
        final.update(second)

    # write the cells with no miss
    summary = {"kit": args.kit, "corner": corner, "cells": {}, "effort_slew": {}, "written": [],
               "tau_ps": {flavour: round(tau, 4) for flavour, tau in taus.items()},
               "transfer_fallbacks": fallbacks, "transfer_gate": transfer_gate,
               "transfer_rounds_cpu_seconds_and_transients": transfer_cost}
    for flavour, (s0, fo4) in effort_slews.items():
        summary["effort_slew"][flavour] = {"s0_ps": s0, "fo4_transition_ps": round(fo4, 3)}
    libraries, compared = {}, []
    for cell, result in final.items():
        setup = result.setup
        misses += result.misses
        compared += result.compared
        left_out = [name for name, _, _ in result.misses]
        seconds, transients = result.cpu
        direct_seconds, direct_transients = result.holdout_cpu
        item = {
            "function": setup.logic.function, "arc_states": len(setup.logic.arcs),
            "modes": result.modes,
            "fit_points": {name: len(points) for name, points in result.plans.items()},
            "holdout_points": result.holdout_points,
            "cpu_seconds": round(seconds, 2), "transients": transients,
            "cpu_seconds_per_point": round(2 * seconds / transients, 3) if transients else None,
            "holdout_cpu_seconds": round(direct_seconds, 2), "holdout_transients": direct_transients,
            "pins": {pin: {k: round(v, 5) for k, v in caps.items()} for pin, caps in setup.caps.items()},
            "gate": {name: {"share": round(g.share, 4), "worst": g.describe()} for name, g in result.gate.items()},
            "left_out": left_out,
        }
        summary["cells"][cell] = item
        if not result.timings or left_out:
            print(f"{cell}: left out, {len(left_out)} parts missed")
            continue
        item.update({"index_1": result.index_1, "index_2": result.index_2, "grid_notes": result.notes,
                     "written_arcs": len(result.timings)})
        data = liberty.CellData(cell, setup.view.area, setup.caps, setup.circuit.output, setup.logic.function,
                                result.index_1, result.index_2, result.timings)
        libraries.setdefault(setup.view.flavour, []).append((setup.view.header, data))
        summary["written"].append(cell)

    folder = os.path.join(build, "lib", corner)
    os.makedirs(folder, exist_ok=True)
    for flavour, entries in libraries.items():
        header = entries[0][0]
        for other, data in entries[1:]:
            if other is not header:
                raise KitError(f"{data.name}: its header {other.source} is not that of the library, {header.source}")
        name = f"exgp_asap7sc7p5t_{flavour}_{corner}"
        with open(os.path.join(folder, f"{name}.lib"), "w") as handle:
            handle.write(liberty.write_library(name, header, [data for _, data in entries],
                                               f"generated by python -m exgp run --kit {args.kit} --corner "
                                               f"{corner} from ngspice runs of the kit netlists"))

    # reports
    holdout.write_csv(os.path.join(reports, f"holdout.{corner}.csv"), lambda arc: flavour_of(arc.split("/")[0]),
                      compared)
    lines = os.path.join(reports, "effort")
    os.makedirs(lines, exist_ok=True)
    for cell, result in final.items():
        written = "yes" if cell in summary["written"] else "no"
        with open(os.path.join(lines, f"{cell}.{corner}.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(effort.LINE_FIELDS)
            writer.writerows(row + [written] for row in effort_lines(result, effort_slews[result.setup.view.flavour][0]))
    with open(os.path.join(reports, f"misses.{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "error", "check"])
        writer.writerows(misses)
    runner.close()
    summary["kit_header_notes"] = list(notes)
    summary["ngspice_processes"] = {f"{cell}/{corner}": count for cell, count in runner.started.items()}
    summary["points_run"], summary["points_reused"] = runner.points_run, runner.points_reused
    # CPU seconds of the points run now, and of every point of the run as first simulated, cached ones included
    summary["ngspice_cpu_seconds_run"] = round(runner.cpu_seconds, 2)
    summary["ngspice_cpu_seconds"] = round(runner.cpu_all, 2)
    summary["damaged_cache_entries"] = runner.damaged
    summary["wall_seconds"] = round(time.time() - started, 1)
    with open(os.path.join(reports, f"run.{corner}.json"), "w") as handle:
        json.dump(summary, handle, indent=1, sort_keys=True)
    if compared:
        histograms.holdout_set(os.path.join(reports, f"holdout.{corner}.csv"), reports, corner)
    for cell, item in summary["cells"].items():
        fit_points = sum(item["fit_points"].values())
        worst = max([g["share"] for g in item["gate"].values()] or [0])
        print(f"{cell}: {fit_points} fit and {sum(item['holdout_points'].values())} holdout points, "
              f"{item['cpu_seconds_per_point']} CPU s per point, worst gate share {worst:.3f}")
    for name in fallbacks:
        print(f"transfer missed, characterised again in reference mode: {name}")
    print(f"libraries in {folder}, {summary['wall_seconds']} s")
    closing, left_out = library_summary(listed, summary["written"], misses, corner)
    print("\n".join(closing))
    status = exit_status(left_out, args.allow_missing)
    if status:
        print(f"exgp: {len(left_out)} of {len(listed)} requested cells left out ({', '.join(left_out)}); "
              f"--allow-missing accepts a run with leave-outs", file=sys.stderr)
    print(f"exgp: {runner.summary()}", file=sys.stderr)
    return status
