import copy
import csv
import json
import os
import pickle
import signal
import sys
import time
import warnings
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import bias, effort, fit, flow, histograms, holdout, liberty, plan, records, sampling
from .kit import Kit, KitError, description, flavour_of, flavour_rank, flavours, is_reference, kind_of, reference_corner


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


def flavour_taus(setups, rows, s0_of, failures=()):
    """tau of each flavour from the effort line of its reference inverter, where that arc state has no failed point"""
    taus = {}
    for cell, setup in setups.items():
        name = setup.logic.arcs[0].name
        if is_reference(cell) and (cell, name) not in failures:
            taus[setup.view.flavour] = effort_tau(rows[cell][name], s0_of[setup.view.flavour])
    return taus


def reference_task(cell, name, rows, c_in, s0, model):
    """a fit task of an arc state in reference mode with the [model] settings"""
    return (cell, name, "reference", (rows, c_in, s0, model["basis"], model["kernel"], model["seed"],
                                      model["restarts"], model["spread"]))


def _quiet():
    # Ctrl-C is handled once by the command, not by every fit worker
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def _fit_task(task):
    _, _, kind, arguments = task
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return fit.transfer_arc(*arguments) if kind == "transfer" else fit.fit_arc(*arguments)


def _bias_task(task):
    """what a bias score of one arc state needs: the leave-one-out share of each fit point, or the second
    model on the same points; for a transfer that is the same transfer on the other slew axis"""
    score, models, fit_task, settings = task[:4]
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        return bias_data(score, models, fit_task, settings)


def bias_data(score, models, fit_task, settings, starts=None):
    """the data of a bias score; with starts given, the second model's optimiser starts once from them"""
    _, _, kind, arguments = fit_task
    if score == "leave_one_out":
        return bias.leave_one_out_shares(models, arguments[0])
    if kind == "transfer":
        other = list(arguments)
        other[9] = next(axis for axis in fit.SLEW_AXES if axis != other[9])
        return fit.transfer_arc(*other, starts=starts)
    rows, c_in, s0, _, _, seed, restarts, _ = arguments
    other = settings["alternative"]
    return fit.fit_arc(rows, c_in, s0, other["basis"], other["kernel"], seed, restarts, other["spread"], starts=starts)


def bias_scorer(models, rows, data, index_1, index_2, settings, score):
    """the bias score of one arc state at any slews and loads"""
    if score == "leave_one_out":
        points = [row[0] for row in rows]
        return lambda slews, loads: bias.leave_one_out_score(points, data, slews, loads, index_1, index_2,
                                                             settings["bias_neighbours"])
    return lambda slews, loads: bias.disagreement_score(models, data, slews, loads)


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
    rows: dict = field(default_factory=dict)
    bias_data: dict = field(default_factory=dict)
    tasks: dict = field(default_factory=dict)
    loop: dict = field(default_factory=dict)
    gate: dict = field(default_factory=dict)
    compared: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    cpu: tuple = (0.0, 0)
    holdout_cpu: tuple = (0.0, 0)


def fit_cells(runner, setups, modes, effort_slews, priors, taus, config, omit, corner, scores, sampling=None,
              carried=None, points=None):
    """plan, measure, fit, the data of the bias scores named, refine and build; modes give each arc state
    'reference' or 'transfer'; taus hold the tau of each flavour by (flavour, corner), this corner's filled in
    from the reference inverters' effort lines. With the loop's settings given, each arc state starts from its
    seed, with the points of its transfer where carried gives them, and takes rounds of points chosen by the
    surrogate; without them it runs the fixed plan, or the points that points gives an arc state"""
    model = config["model"]
    carried, points = carried or {}, points or {}
    results = {}
    for cell, setup in setups.items():
        s0 = effort_slews[setup.view.flavour][0]
        plans = {arc.name: list(points[arc.name]) if arc.name in points else
                 plan_of(setup, arc, modes[arc.name], s0, config, corner, sampling, carried.get(arc.name, []))
                 for arc in setup.logic.arcs}
        results[cell] = CellResult(setup, {arc.name: modes[arc.name] for arc in setup.logic.arcs}, plans)
    rows, failures, cpu = flow.measure_points(runner, setups, lambda cell, arc: results[cell].plans[arc.name], config)

    # tau of each flavour from its reference inverter's effort line, and its ratio to the tau of the prior's flavour and corner
    s0_of = {flavour: value[0] for flavour, value in effort_slews.items()}
    for flavour, tau in flavour_taus(setups, rows, s0_of, failures).items():
        taus.setdefault((flavour, corner), tau)
    ratios = {}
    for flavour in {setup.view.flavour for setup in setups.values()}:
        source = prior_source(config, corner, flavour)
        if source and (flavour, corner) in taus and source in taus:
            ratios[flavour] = taus[(flavour, corner)] / taus[source]

    # the arc states to fit, each with what its fit task needs
    fitted = []
    for cell, result in results.items():
        setup = result.setup
        result.cpu = cpu[cell]
        for arc in setup.logic.arcs:
            name = f"{arc.name}/{corner}"
            if arc.name in omit or name in omit:
                entry = omit.get(arc.name) or omit[name]
                result.misses.append((name, entry["error"], entry["check"]))
                continue
            if failed_point(result, cell, arc.name, failures, corner):
                continue
            if result.modes[arc.name] == "transfer" and setup.view.flavour not in ratios:
                result.misses.append((name, "transfer mode without the tau of the reference inverter of this flavour or of "
                                            "its prior, whose effort line failed", "exgp run"))
                continue
            fitted.append((cell, arc))

    def task_of(cell, arc, restarts):
        setup = results[cell].setup
        c_in = setup.caps[arc.pin]["capacitance"]
        if results[cell].modes[arc.name] == "transfer":
            flavour = setup.view.flavour
            entry = config["transfer"]["choice"][corner][flavour]
            return (cell, arc.name, "transfer", (
                rows[cell][arc.name], priors[counterpart(arc.name, prior_source(config, corner, flavour)[0])],
                ratios[flavour], c_in, model["kernel"], model["seed"], restarts, model["spread"],
                config["transfer"]["shortest_length_scale"], entry["slew_axis"], entry["correction"]))
        return reference_task(cell, arc.name, rows[cell][arc.name], c_in, effort_slews[setup.view.flavour][0],
                              dict(model, restarts=restarts))

    with ProcessPoolExecutor(max_workers=max(1, min(runner.workers, len(fitted) or 1)), initializer=_quiet) as pool:
        if sampling is not None:
            def fixed_of(cell, arc):
                setup = results[cell].setup
                return [(point.slew, point.load) for point in plan_of(setup, arc, "reference",
                                                                      effort_slews[setup.view.flavour][0], config,
                                                                      corner)]
            fitted = sample(runner, pool, results, rows, fitted, task_of, config, corner, sampling, fixed_of)

        # fit, one process per arc state
        tasks = [task_of(cell, arc, model["restarts"]) for cell, arc in fitted]
        for (cell, name, _, _), models in zip(tasks, pool.map(_fit_task, tasks)):
            results[cell].models_of[name] = models

        # what the gate's bias-ranked points need, per arc state
        jobs, keys = [], []
        for task in tasks:
            cell, name = task[:2]
            results[cell].rows[name] = rows[cell][name]
            results[cell].tasks[name] = task
            for score in scores:
                keys.append((cell, name, score))
                jobs.append((score, results[cell].models_of[name], task, config["holdout"]))
        for (cell, name, score), data in zip(keys, pool.map(_bias_task, jobs)):
            results[cell].bias_data.setdefault(name, {})[score] = data

    # refine and build
    for cell, result in results.items():
        setup = result.setup
        functions = [lambda s, c, m=m: predict(m, s, c) for models in result.models_of.values()
                     for m in models.values()]
        loads = liberty.extended_loads(setup.view.index_2, setup.view.load_floor)
        result.index_1, result.index_2, result.notes = liberty.refine(setup.view.index_1, loads, functions)
        result.timings = build_cell(setup, result.models_of, result.index_1, result.index_2)
    return results


def failed_point(result, cell, name, failures, corner):
    """enter a miss for an arc state with a failed point"""
    if (cell, name) not in failures:
        return False
    failure = failures[(cell, name)][0]
    result.misses.append((f"{name}/{corner}", f"point at {failure.edge.slew:g} ps and {failure.edge.load:g} fF "
                          f"failed: {failure.reason}", "exgp run"))
    print(f"failed point of {name}/{corner}: deck {failure.deck}, log {failure.log}")
    return True


def kernels_of(models):
    return {key: model.gp.kernel_ for key, model in models.items()}


def _round_job(job):
    """one arc state's round: the model and its bias score fitted, the optimiser started once from the kernels
    of the round before where there was one, and the decision; with the kernels for the next round"""
    task, score, settings, index_1, index_2, rounds, sampling_settings, starts, fixed, arrival = job
    started = time.process_time()
    _, _, mode, arguments = task
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        if mode == "transfer":
            models = fit.transfer_arc(*arguments, starts=starts.get("model"))
        else:
            models = fit.fit_arc(*arguments, starts=starts.get("model"))
        data = bias_data(score, models, task, settings, starts.get("other"))
        scorer = bias_scorer(models, arguments[0], data, index_1, index_2, settings, score)
        run = {holdout._key(row[0].slew, row[0].load) for row in arguments[0]}
        decision = sampling.decide(models, scorer, index_1, index_2, run, mode, rounds, sampling_settings, fixed,
                                   arrival)
    kernels = {"model": kernels_of(models), "other": kernels_of(data) if score == "disagreement" else None}
    return decision, time.process_time() - started, kernels


def sample(runner, pool, results, rows, fitted, task_of, config, corner, settings, fixed_of=lambda cell, arc: ()):
    """rounds of the surrogate-chosen plan over every arc state to fit: each round fits the arc states that have
    not stopped (the first with [model] restarts, each later one starting once from the kernels of the round
    before), scores their candidates, and runs the chosen points of every cell in its one ngspice process;
    an arc state whose point fails leaves the fit as a miss, and a process that dies fails its cell only.
    Returns the arc states still to fit, and records each arc state's rounds, stop and last score in the
    cell's result"""
    score = config["holdout"]["bias_score"]
    active = list(fitted)
    for cell, arc in active:
        results[cell].loop[arc.name] = {"seed": len(results[cell].plans[arc.name]), "rounds": 0, "stop": "",
                                        "best": None}
    rounds, starts = 0, {}
    while active:
        jobs = []
        for cell, arc in active:
            view = results[cell].setup.view
            jobs.append((task_of(cell, arc, config["model"]["restarts"]), score, config["holdout"], view.index_1,
                         view.index_2, results[cell].loop[arc.name]["rounds"], settings,
                         starts.get((cell, arc.name), {}), fixed_of(cell, arc),
                         results[cell].loop[arc.name].get("arrival")))
        chosen, predicted = {}, {}
        for (cell, arc), (decision, seconds, kernels) in zip(active, pool.map(_round_job, jobs)):
            starts[(cell, arc.name)] = kernels
            entry = results[cell].loop[arc.name]
            entry["best"] = None if decision.best is None else round(decision.best, 4)
            entry.setdefault("history", []).append([len(results[cell].plans[arc.name]), entry["best"],
                                                    round(seconds, 3), decision.stop])
            entry["fit_cpu_seconds"] = round(entry.get("fit_cpu_seconds", 0.0) + seconds, 2)
            if decision.stop:
                entry["stop"] = decision.stop
                if decision.stop == sampling.EMPTY:
                    print(f"{arc.name}/{corner}: no candidate left after {entry['rounds']} rounds, "
                          f"{len(results[cell].plans[arc.name])} points")
            else:
                chosen[(cell, arc.name)] = decision.points
                predicted[(cell, arc.name)] = decision.predicted
        if not chosen:
            break
        rounds += 1
        cells = {cell: results[cell].setup for cell, _ in chosen}
        more, failures, cpu = flow.measure_points(runner, cells, lambda cell, arc: chosen.get((cell, arc.name), []),
                                                  config, f"round{rounds}")
        for cell in cells:
            seconds, count = results[cell].cpu
            results[cell].cpu = (seconds + cpu[cell][0], count + cpu[cell][1])
        kept = []
        for cell, arc in active:
            if (cell, arc.name) not in chosen:
                continue
            if failed_point(results[cell], cell, arc.name, failures, corner):
                fitted = [item for item in fitted if item != (cell, arc)]
                continue
            results[cell].plans[arc.name] = results[cell].plans[arc.name] + chosen[(cell, arc.name)]
            rows[cell][arc.name] = rows[cell][arc.name] + more[cell][arc.name]
            results[cell].loop[arc.name]["arrival"] = round(sampling.arrival_share(
                predicted[(cell, arc.name)], chosen[(cell, arc.name)], more[cell][arc.name], fit.series_of,
                fit.bound), 4)
            results[cell].loop[arc.name]["rounds"] += 1
            kept.append((cell, arc))
        active = kept
    return fitted


def process(runner, setups, modes, effort_slews, priors, taus, config, omit, corner, dense, carried=None):
    """fit_cells with the plan that [sampling] sets at the corner, the fixed plan or the loop, then the holdout and
    the gate"""
    score = config["holdout"]["bias_score"]
    results = fit_cells(runner, setups, modes, effort_slews, priors, taus, config, omit, corner, (score,),
                        sampling.settings_of(config, corner), carried)

    # holdout points, shared by the side states of one pin and sense
    gated = {cell: result for cell, result in results.items() if result.timings}
    points_of = {}
    for cell, result in gated.items():
        for arcs in pin_groups(result.setup).values():
            used = {holdout._key(p.slew, p.load) for arc in arcs for p in result.plans[arc.name]}
            sets = [holdout.gate_points(result.models_of[arc.name], result.index_1, result.index_2, used,
                                        config["holdout"]["spread_points"], config["holdout"]["bias_points"],
                                        bias_scorer(result.models_of[arc.name], result.rows[arc.name],
                                                    result.bias_data[arc.name][score], result.index_1,
                                                    result.index_2, config["holdout"], score))
                    for arc in arcs]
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
    holdout_misses = {}
    for cell, result in gated.items():
        result.holdout_cpu = direct_cpu[cell]
        holdout_misses[cell] = gate_cell(cell, result, direct[cell], direct_failures, corner)

    # the acceptance sweep also on every transfer arc state whose worst gate point used more than half of the
    # bound, with the other side states of its pin and sense, and the cell gated again with those points
    extra = {}
    for result in gated.values():
        extra.update(transfer_acceptance(result, config, corner, points_of, dense))
    if extra:
        again = {cell: result for cell, result in gated.items()
                 if any(arc.name in extra for arc in result.setup.logic.arcs)}
        more, more_failures, more_cpu = flow.measure_points(
            runner, {cell: result.setup for cell, result in again.items()},
            lambda cell, arc: extra.get(arc.name, []), config, "acceptance")
        for cell, result in again.items():
            rows = {name: direct[cell][name] + more[cell][name] for name in direct[cell]}
            failures = dict(direct_failures)
            failures.update(more_failures)
            seconds, count = result.holdout_cpu
            result.holdout_cpu = (seconds + more_cpu[cell][0], count + more_cpu[cell][1])
            holdout_misses[cell] = gate_cell(cell, result, rows, failures, corner)

    for cell, result in gated.items():
        result.misses += holdout_misses[cell]
        for timing in result.timings:
            for defect in transition_defects(timing, result.index_1, result.index_2):
                result.misses.append((f"{timing.name}/{corner}", defect, "exgp writer"))
        for name, item in result.gate.items():
            if item.share > 1:
                result.misses.append((name, item.describe(), "exgp gate"))
    return results


def transfer_acceptance(result, config, corner, points_of, dense):
    """acceptance points, less those already run, for the side states of each pin and sense outside the
    acceptance sample where a transfer arc state's worst gate point used more than half of the bound; the
    holdout point counts grow by them"""
    extra = {}
    for arcs in pin_groups(result.setup).values():
        if dense or accepted(config, corner, arcs):
            continue
        near = [arc for arc in arcs if result.modes[arc.name] == "transfer"
                and result.gate.get(f"{arc.name}/{corner}") is not None
                and result.gate[f"{arc.name}/{corner}"].share > 0.5]
        if not near:
            continue
        have = {holdout._key(p.slew, p.load) for arc in arcs for p in result.plans[arc.name] + points_of[arc.name]}
        points = [p for p in holdout.acceptance_points(result.index_1, result.index_2,
                                                       config["holdout"]["random_points"], config["holdout"]["seed"])
                  if holdout._key(p.slew, p.load) not in have]
        for arc in arcs:
            extra[arc.name] = points
            result.holdout_points[arc.name] += len(points)
    return extra


def pin_groups(setup):
    """the side states of each pin and sense"""
    groups = {}
    for arc in setup.logic.arcs:
        groups.setdefault((arc.pin, arc.sense), []).append(arc)
    return groups


def gate_cell(cell, result, rows, failures, corner):
    """every arc state and default arc of a cell against its direct holdout rows; the misses of failed
    holdout points are returned"""
    setup = result.setup
    result.compared, result.gate, misses = [], {}, []
    by_name = {timing.name: timing for timing in result.timings}
    for arc in setup.logic.arcs:
        name = f"{arc.name}/{corner}"
        if (cell, arc.name) in failures:
            failure = failures[(cell, arc.name)][0]
            misses.append((name, f"holdout point at {failure.edge.slew:g} ps and {failure.edge.load:g} "
                                 f"fF failed: {failure.reason}", "exgp gate"))
            continue
        items = holdout.compare(arc.name, result.models_of[arc.name], by_name[arc.name].tables, result.index_1,
                                result.index_2, rows[arc.name])
        result.compared += items
        result.gate[name] = holdout.worst(items)
    for timing in result.timings:
        if timing.name in {arc.name for arc in setup.logic.arcs}:
            continue
        sides = [arc for arc in setup.logic.arcs if arc.pin == timing.related_pin and arc.sense == timing.sense]
        if any((cell, arc.name) in failures for arc in sides):
            continue
        merged = holdout.slowest([rows[arc.name] for arc in sides])
        items = holdout.compare(timing.name, None, timing.tables, result.index_1, result.index_2, merged)
        result.compared += items
        result.gate[f"{timing.name}/{corner}"] = holdout.worst(items)
    return misses


def prior_source(config, corner, flavour):
    """the (flavour, corner) whose model is the prior of a flavour at a corner, or None in reference mode: the
    reference flavour for another flavour at the reference corner, the same flavour at the reference corner
    elsewhere"""
    entry = config["transfer"]["choice"][corner][flavour]
    if entry == "reference":
        return None
    reference = reference_corner(config["run"]["kit"])
    if corner == reference:
        return config["run"]["reference_flavour"], corner
    return flavour, reference


def prior_order(config, corner, flavours):
    """whether any of the flavours takes its prior from the reference corner's saved models, and the flavours
    whose prior is another flavour at this corner, which run after it"""
    sources = {flavour: prior_source(config, corner, flavour) for flavour in flavours}
    from_reference = any(source and source[1] != corner for source in sources.values())
    return from_reference, {flavour for flavour, source in sources.items() if source and source[1] == corner}


def plan_of(setup, arc, mode, s0, config, corner, sampling_settings=None, carried=()):
    """the fit points of an arc state in its mode, or with the loop's settings given the points it starts from:
    the transfer plan in transfer mode, the seed in reference mode with the points of a transfer carried over"""
    view, c_in = setup.view, setup.caps[arc.pin]["capacitance"]
    if sampling_settings is not None and mode != "transfer":
        return sampling.start(sampling.seed_points(view.index_1, view.index_2, s0, c_in, sampling_settings), carried)
    if mode == "transfer":
        entry = config["transfer"]["choice"][corner][view.flavour]
        points = plan.transfer_points(view.index_1, view.index_2, s0, c_in, config["transfer"]["plans"][entry["plan"]])
    else:
        points = plan.reference_points(view.index_1, view.index_2, s0, c_in, config["plan"])
    return points + extension_points(view, points)


def extension_points(view, points):
    """a fit point at every load that the written axis adds below the shipped one, at each slew that the plan
    runs at the shipped first load, because the model does not extrapolate to small loads at large slews"""
    added = liberty.extended_loads(view.index_2, view.load_floor)[:-len(view.index_2)]
    slews = sorted({point.slew for point in points if point.load == view.index_2[0]})
    return [plan.Point(slew, load) for slew in slews for load in added]


def study_priors(config, corner, setups, build):
    """the priors and the taus of the reference corner's run that a study at this corner needs where a flavour
    transfers, none where none does"""
    if not any(prior_source(config, corner, setup.view.flavour) for setup in setups.values()):
        return {}, {}
    reference = reference_corner(config["run"]["kit"])
    saved = load_models(build, reference)
    return saved["models"], {(flavour, reference): tau for flavour, tau in saved["taus"].items()}


def first_modes(config, corner, setups, priors):
    """'transfer' for an arc state whose flavour the configuration sends to transfer and whose prior passed
    its gate, unless a [[fallback]] entry names it at this corner; 'reference' for every other"""
    known = {entry["name"] for entry in config.get("fallback", [])}
    modes = {}
    for setup in setups.values():
        source = prior_source(config, corner, setup.view.flavour)
        for arc in setup.logic.arcs:
            transfer = (source is not None and counterpart(arc.name, source[0]) in priors
                        and f"{arc.name}/{corner}" not in known)
            modes[arc.name] = "transfer" if transfer else "reference"
    return modes


def passing_models(results, corner):
    """the models of the arc states that passed their gate"""
    models = {}
    for result in results.values():
        for arc in result.setup.logic.arcs:
            item = result.gate.get(f"{arc.name}/{corner}")
            if item is not None and item.share <= 1 and arc.name in result.models_of:
                models[arc.name] = result.models_of[arc.name]
    return models


def models_path(build, corner):
    return os.path.join(build, "models", f"{corner}.pickle")


def save_models(build, corner, results, taus, earlier=None, listed=(), card=None):
    """the passing models and the tau of each flavour, which runs at other corners take as priors, with the digest
    of the model card they were made on; with the models of an earlier run given, those of cells not listed now
    are kept"""
    models, every = {}, dict(taus)
    if earlier is not None:
        models = {name: model for name, model in earlier["models"].items() if name.split("/")[0] not in listed}
        every = dict(earlier["taus"], **taus)
    models.update(passing_models(results, corner))
    os.makedirs(os.path.dirname(models_path(build, corner)), exist_ok=True)
    temporary = f"{models_path(build, corner)}.{os.getpid()}.part"
    with open(temporary, "wb") as handle:
        pickle.dump({"corner": corner, "taus": every, "models": models, "card": card}, handle)
    os.replace(temporary, models_path(build, corner))


def load_models(build, corner):
    path = models_path(build, corner)
    try:
        with open(path, "rb") as handle:
            saved = pickle.load(handle)
    except (OSError, pickle.UnpicklingError, EOFError) as error:
        raise flow.FlowError(f"the priors of a transfer need the models of the run at {corner} in {path}; run "
                             f"`exgp run --corner {corner}` into the same build folder first ({error})") from error
    if not isinstance(saved, dict) or saved.get("corner") != corner or not {"taus", "models"} <= set(saved):
        raise flow.FlowError(f"{path} does not hold the models of a run at {corner}")
    return saved


@dataclass
class Attempts:
    """what the transfer attempts of a run did: the mode of each arc state first and last with its point
    counts, the gate of each transfer, the arc states that fell back and the CPU of the rounds with a transfer"""
    modes: dict = field(default_factory=dict)
    gate: dict = field(default_factory=dict)
    fallbacks: list = field(default_factory=list)
    cost: dict = field(default_factory=dict)


def attempt(runner, setups, modes, effort_slews, priors, taus, config, omit, corner, dense, record):
    """process the cells; arc states whose transfer missed are characterised once more in reference mode, with
    the transfer's points among the reference plan's; a cell is gated again on its new grid, where another
    transfer arc state may miss, until none does"""
    modes = dict(modes)
    done = process(runner, setups, modes, effort_slews, priors, taus, config, omit, corner, dense)
    transfer_plans = {}
    for result in done.values():
        for name, points in result.plans.items():
            if result.modes[name] == "transfer":
                transfer_plans[name] = points
            record.modes[name] = {"first": result.modes[name], "final": result.modes[name],
                                  "transfer_fit_points": len(points) if result.modes[name] == "transfer" else 0,
                                  "fit_points": len(points), "new_fit_points": len(points),
                                  "transfer_holdout_points": 0}
    latest = done
    while latest:
        again = {}
        for cell, result in latest.items():
            if any(mode == "transfer" for mode in result.modes.values()):
                spent = record.cost.setdefault(cell, [0.0, 0])
                spent[0] = round(spent[0] + result.cpu[0] + result.holdout_cpu[0], 2)
                spent[1] += result.cpu[1] + result.holdout_cpu[1]
            for name, item in result.gate.items():
                if result.modes.get(name.rsplit("/", 1)[0]) == "transfer":
                    record.gate[name] = {"share": round(item.share, 4), "worst": item.describe()}
            missed = transfer_misses(result, corner)
            for name in missed:
                modes[name] = "reference"
                entry = record.modes[name]
                entry["transfer_holdout_points"] = result.holdout_points.get(name, 0)
                entry["final"] = "reference"
            if missed:
                record.fallbacks += missed
                again[cell] = result.setup
        latest = process(runner, again, modes, effort_slews, priors, taus, config, omit, corner,
                         dense, carried=transfer_plans) if again else {}
        for cell, result in latest.items():
            for name, points in result.plans.items():
                entry = record.modes[name]
                if entry["first"] == "transfer" and result.modes[name] == "reference":
                    reused = plan.reused_by_fallback(points, transfer_plans[name])
                    entry["fit_points"] = len(points)
                    entry["new_fit_points"] = len(points) - reused
        done.update(latest)
    return done


def accepted(config, corner, arcs):
    """whether the acceptance sweep runs on these side states of one pin and sense; a corner with a sample
    in the configuration runs it only where the sample names one of them, by its name without the flavour"""
    sample = config["holdout"].get("acceptance_sample", {}).get(corner)
    if sample is None:
        return True
    return any(generic(arc.name) in sample for arc in arcs)


def generic(name):
    cell, rest = name.split("/", 1)
    return f"{kind_of(cell)}/{rest}"


def transfer_misses(result, corner):
    """arc states in transfer mode whose own gate missed, or whose loop reached the transfer's count limit with its
    score still at the threshold or above"""
    return [arc.name for arc in result.setup.logic.arcs
            if result.modes[arc.name] == "transfer" and (
                (f"{arc.name}/{corner}" in result.gate and result.gate[f"{arc.name}/{corner}"].share > 1)
                or result.loop.get(arc.name, {}).get("stop") == sampling.LIMIT)]


def library_summary(listed, written, misses, corner, kept=(), removed=()):
    """lines of cells written and left out per library that the run wrote, each left-out cell with its parts,
    the libraries removed, and the left-out cells"""
    lines, left_out = [], []
    for flavour in sorted({flavour_of(cell) for cell in listed}, key=flavour_rank):
        cells = [cell for cell in listed if flavour_of(cell) == flavour]
        missing = [cell for cell in cells if cell not in written]
        others = [cell for cell in kept if flavour_of(cell) == flavour and cell in written]
        name = f"{records.library_name(flavour, corner)}.lib"
        if len(missing) == len(cells) and not others:
            state = "removed" if name in removed else "not written"
        else:
            state = f"{len(cells) - len(missing)} written"
        if others:
            state += f", {len(others)} kept from earlier runs"
        lines.append(f"{name}: {state}, {len(missing)} left out")
        for cell in missing:
            for part, error, check in misses:
                if part.split("/")[0] == cell:
                    lines.append(f"  {cell} left out: {part}: {error} ({check})")
        left_out += missing
    for name in removed:
        if not any(line.startswith(f"{name}:") for line in lines):
            lines.append(f"{name}: removed, no cell of it is written")
    return lines, left_out


def exit_status(left_out, allow_missing):
    """non-zero when a requested cell is left out, unless leave-outs are allowed"""
    return 1 if left_out and not allow_missing else 0


def inverter_taus(runner, setups, effort_slews, config):
    """tau of each flavour from the effort line of its reference inverter at S0, the points h = 1 and h = 4 that every fit
    plan starts with, so a run of other cells has the tau of a transfer too; an inverter whose points failed
    gives none"""
    inverters = {cell: setup for cell, setup in setups.items()
                 if is_reference(cell) and not setup.failure and setup.view.flavour in effort_slews}

    def points_of(cell, arc):
        s0, c_in = effort_slews[setups[cell].view.flavour][0], setups[cell].caps[arc.pin]["capacitance"]
        return [plan.Point(s0, c_in, "h1"), plan.Point(s0, 4 * c_in, "h4")]
    rows, failures, _ = flow.measure_points(runner, inverters, points_of, config, "tau")
    s0_of = {flavour: value[0] for flavour, value in effort_slews.items()}
    return flavour_taus(inverters, rows, s0_of, failures)


def earlier_models(build, corner):
    """the models that an earlier run saved at the corner, none where it saved none"""
    path = models_path(build, corner)
    if not os.path.exists(path):
        return {"corner": corner, "taus": {}, "models": {}}
    try:
        return load_models(build, corner)
    except flow.FlowError as error:
        raise flow.FlowError(f"{path}: the models of an earlier run at {corner} do not read; remove the file and run "
                             f"every cell, or give another --build") from error


def same_header(view, kept):
    """the cells kept from earlier runs were written under the header that this run's cells of their flavour take"""
    for cell, record in kept.items():
        header = view.header(flavour_of(cell))
        if record["written"] and not header.same_as(record["header"]):
            raise KitError(f"{cell} was written by an earlier run under the header of {record['header'].source}, "
                           f"this run takes {header.source}; run every cell of flavour {flavour_of(cell)}, or give "
                           f"another --build")


def same_card(card, kept):
    """the cells kept from earlier runs were characterised on this run's model card"""
    for cell, record in kept.items():
        if record.get("card") != card["digest"]:
            raise KitError(f"{cell} was characterised by an earlier run on another model card "
                           f"({str(record.get('card'))[:12]}, this run's {card['digest'][:12]}); run every cell, or "
                           f"give another --build")


def prior_card(saved, current, path, reference):
    """the priors of a transfer were made on today's model card of their corner"""
    if saved.get("card") != current:
        raise flow.FlowError(f"{path} holds models made on another model card at {reference} "
                             f"({str(saved.get('card'))[:12]}) than today's ({current[:12]}); run `exgp run --corner "
                             f"{reference}` into the same build folder first")


def model_card(config, kit_name, corner):
    """whether the model card of the corner, and of the reference corner where a transfer takes its prior there, is
    the one that the studies ran on, by the digests in [study] cards"""
    recorded = config["study"].get("cards", {})
    reference = reference_corner(kit_name)
    corners = [corner]
    if corner != reference and any(choice != "reference" for choice in config["transfer"]["choice"][corner].values()):
        corners.append(reference)
    digests = {name: Kit(kit_name, name, headers=config["headers"][name]).card_digest() for name in corners}
    changed = [name for name in corners if recorded.get(name) != digests[name]]
    card = {"digest": digests[corner], "studied": not changed, "why": ""}
    if changed:
        name = changed[0]
        card["why"] = (f"the model card at {name} ({digests[name][:12]}) is not the one that the studies ran on "
                       f"({recorded[name][:12] if name in recorded else 'none recorded'}), so every flavour runs in "
                       f"reference mode with the acceptance sweep on every arc state until `exgp study` has run on it "
                       f"and [study] cards records it")
    return card


def unstudied(config, corner):
    """the configuration as a run on an unstudied model card takes it: no transfer and no acceptance sample at the
    corner"""
    changed = copy.deepcopy(config)
    changed["transfer"]["choice"][corner] = {flavour: "reference" for flavour in changed["transfer"]["choice"][corner]}
    changed["holdout"].get("acceptance_sample", {}).pop(corner, None)
    return changed


def run(args, config, omit, listed, build, runner, setups, measured_cells, effort_slews, failures=None, notes=(),
        kept=None, earlier=None, configured=(), card=None, unbuilt=None, pending_name=None):
    """characterise the listed cells and write the libraries of their flavours; kept holds the records of cells
    of earlier runs that stay in those libraries, earlier the models that such a run saved at this corner, unbuilt
    the listed cells that are left out unrun with their reason and check, and pending_name the name under which
    the pending list holds the leave-outs"""
    started = time.time()
    reports = os.path.join(build, "reports")
    corner = args.corner
    kept = kept or {}
    earlier = earlier or {"taus": {}, "models": {}}
    card = card or {"digest": None, "studied": True, "why": ""}
    early = {}
    for cell in listed:
        if cell in omit:
            early.setdefault(cell, []).append((f"{cell}/{corner}", omit[cell]["error"], omit[cell]["check"]))
    for cell, reason in (failures or {}).items():
        early.setdefault(cell, []).append((f"{cell}/{corner}", reason, "exgp run"))
    for cell, (reason, check) in (unbuilt or {}).items():
        early.setdefault(cell, []).append((f"{cell}/{corner}", reason, check))

    # tau of every flavour from its inverter, then the cells whose prior is at another corner or who have none,
    # then those whose prior is the reference flavour at this corner, from its arc states that passed here or,
    # for a cell not in this run, in the earlier run that saved models at this corner
    taus = {(flavour, corner): tau for flavour, tau in inverter_taus(runner, setups, effort_slews, config).items()}
    priors = {}
    from_reference, later = prior_order(config, corner, {setup.view.flavour for setup in measured_cells.values()})
    if from_reference:
        reference = reference_corner(args.kit)
        saved = load_models(build, reference)
        prior_card(saved, Kit(args.kit, reference, headers=config["headers"][reference]).card_digest(),
                   models_path(build, reference), reference)
        priors.update(saved["models"])
        for flavour, tau in saved["taus"].items():
            taus.setdefault((flavour, reference), tau)
    first = {cell: setup for cell, setup in measured_cells.items() if setup.view.flavour not in later}
    rest = {cell: setup for cell, setup in measured_cells.items() if setup.view.flavour in later}
    record = Attempts()
    final = attempt(runner, first, first_modes(config, corner, first, priors), effort_slews, priors, taus, config,
                    omit, corner, args.dense, record)
    if rest:
        priors = {name: models for name, models in earlier["models"].items() if name.split("/")[0] not in listed}
        priors.update(passing_models(final, corner))
        final.update(attempt(runner, rest, first_modes(config, corner, rest, priors), effort_slews, priors, taus,
                             config, omit, corner, args.dense, record))
    fallbacks = record.fallbacks

    # one record per cell of this run
    run_at = time.strftime("%Y-%m-%d %H:%M:%S")
    made = {cell: {"kit": args.kit, "corner": corner, "cell": cell, "run_at": run_at, "written": False,
                   "header": None, "data": None, "item": None, "misses": parts, "compared": [],
                   "card": card["digest"]}
            for cell, parts in early.items()}
    for cell, result in final.items():
        setup = result.setup
        left_out = [name for name, _, _ in result.misses]
        seconds, transients = result.cpu
        direct_seconds, direct_transients = result.holdout_cpu
        item = {
            "function": setup.logic.function, "arc_states": len(setup.logic.arcs),
            "modes": result.modes,
            "fit_points": {name: len(points) for name, points in result.plans.items()},
            "loop": result.loop,
            "holdout_points": result.holdout_points,
            "cpu_seconds": round(seconds, 2), "transients": transients,
            "cpu_seconds_per_point": round(2 * seconds / transients, 3) if transients else None,
            "holdout_cpu_seconds": round(direct_seconds, 2), "holdout_transients": direct_transients,
            "pins": {pin: {k: round(v, 5) for k, v in caps.items()} for pin, caps in setup.caps.items()},
            "gate": {name: {"share": round(g.share, 4), "worst": g.describe()} for name, g in result.gate.items()},
            "left_out": left_out, "run_at": run_at,
        }
        entry = {"kit": args.kit, "corner": corner, "cell": cell, "run_at": run_at, "written": False,
                 "header": None, "data": None, "item": item, "misses": list(result.misses),
                 "compared": list(result.compared), "card": card["digest"]}
        if not result.timings or left_out:
            print(f"{cell}: left out, {len(left_out)} parts missed")
        else:
            item.update({"index_1": result.index_1, "index_2": result.index_2, "grid_notes": result.notes,
                         "written_arcs": len(result.timings)})
            entry.update(written=True, header=setup.view.header, data=liberty.CellData(
                cell, setup.view.area, setup.caps, setup.circuit.output, setup.logic.function, result.index_1,
                result.index_2, result.timings, description(args.kit)["supplies"]))
        made[cell] = entry
    for entry in made.values():
        records.save(build, corner, entry)
    partial = bool(args.cells)
    if not partial:
        records.remove_others(build, corner, args.kit, set(made))
    everything = dict(kept)
    everything.update(made)
    order = [cell for cell in list(configured) + listed + sorted(everything) if cell in everything]
    order = list(dict.fromkeys(order))

    # the libraries of the flavours of this run, from the records of every cell in them; a library that no
    # cell is left in is removed, so the folder never shows a library that this run did not write
    folder = os.path.join(build, "lib", corner)
    os.makedirs(folder, exist_ok=True)
    touched = {flavour_of(cell) for cell in listed}
    if not partial:
        touched |= {flavour for flavour in flavours(args.kit)
                    if os.path.exists(records.library_path(build, flavour, corner))}
    removed = []
    for flavour in sorted(touched, key=flavour_rank):
        entries = [everything[cell] for cell in order if everything[cell]["written"] and flavour_of(cell) == flavour]
        path = records.library_path(build, flavour, corner)
        if not entries:
            if os.path.exists(path):
                os.remove(path)
                removed.append(os.path.basename(path))
            continue
        header = entries[0]["header"]
        for entry in entries[1:]:
            if not entry["header"].same_as(header):
                raise KitError(f"{entry['cell']}: its header {entry['header'].source} is not that of the library, "
                               f"{header.source}")
        name = records.library_name(flavour, corner)
        text = liberty.write_library(name, header, [entry["data"] for entry in entries],
                                     f"generated by python -m exgp run --kit {args.kit} --corner {corner} from "
                                     f"ngspice runs of the kit netlists")
        with open(path, "w") as handle:
            handle.write(text)

    # reports of every cell in the libraries and of every cell left out
    misses = [part for cell in order for part in everything[cell]["misses"]]
    compared = [item for cell in order for item in everything[cell]["compared"]]
    written = [cell for cell in order if everything[cell]["written"]]
    summary = {"kit": args.kit, "corner": corner, "written": written, "pending_name": pending_name or args.kit,
               "cells": {cell: everything[cell]["item"] for cell in order if everything[cell]["item"] is not None},
               "run_cells": listed, "kept_cells": {cell: kept[cell]["run_at"] for cell in order if cell in kept},
               "removed_libraries": removed, "effort_slew": {},
               "tau_ps": {flavour: round(tau, 4) for (flavour, at), tau in taus.items() if at == corner},
               "transfer_fallbacks": fallbacks, "transfer_gate": record.gate,
               "fallback_entries": [entry["name"] for entry in config.get("fallback", [])
                                    if entry["name"].endswith(f"/{corner}")],
               "transfer_rounds_cpu_seconds_and_transients": record.cost, "arc_state_modes": record.modes,
               "model_card": card}
    for flavour, (s0, fo4) in effort_slews.items():
        summary["effort_slew"][flavour] = {"s0_ps": s0, "fo4_transition_ps": round(fo4, 3)}
    holdout.write_csv(os.path.join(reports, f"holdout.{corner}.csv"), lambda arc: flavour_of(arc.split("/")[0]),
                      compared)
    lines = os.path.join(reports, "effort")
    os.makedirs(lines, exist_ok=True)
    for cell, result in final.items():
        with open(os.path.join(lines, f"{cell}.{corner}.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(effort.LINE_FIELDS)
            writer.writerows(row + ["yes" if made[cell]["written"] else "no"]
                             for row in effort_lines(result, effort_slews[result.setup.view.flavour][0]))
    with open(os.path.join(reports, f"misses.{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "error", "check"])
        writer.writerows(misses)
    runner.close()
    save_models(build, corner, final, {flavour: tau for (flavour, at), tau in taus.items() if at == corner},
                earlier if partial else None, listed, card["digest"])
    by_flavour = {}
    for cell in runner.distinct:
        flavour = flavour_of(cell)
        by_flavour[flavour] = round(by_flavour.get(flavour, 0.0) + runner.distinct_cpu(cell), 2)
    summary["ngspice_cpu_seconds_by_flavour"] = by_flavour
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
    for cell, result in final.items():
        item = made[cell]["item"]
        fit_points = sum(item["fit_points"].values())
        worst = max([g["share"] for g in item["gate"].values()] or [0])
        print(f"{cell}: {fit_points} fit and {sum(item['holdout_points'].values())} holdout points, "
              f"{item['cpu_seconds_per_point']} CPU s per point, worst gate share {worst:.3f}")
    for name in fallbacks:
        print(f"transfer missed, characterised again in reference mode: {name}")
    print(f"libraries in {folder}, {summary['wall_seconds']} s")
    closing, left_out = library_summary(listed, written, misses, corner, summary["kept_cells"], removed)
    print("\n".join(closing))
    if partial:
        print(f"a run of some cells: {len(listed)} replaced in the libraries and models of {build}, "
              f"{len(summary['kept_cells'])} kept from earlier runs")
    status = exit_status(left_out, args.allow_missing)
    if status:
        print(f"exgp: {len(left_out)} of {len(listed)} requested cells left out ({', '.join(left_out)}); "
              f"--allow-missing accepts a run with leave-outs", file=sys.stderr)
    print(f"exgp: {runner.summary()}", file=sys.stderr)
    return status
