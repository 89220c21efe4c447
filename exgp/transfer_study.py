"""the choice of transfer plan, slew axis and correction per flavour and corner, on the choosing half of a
development set measured directly at the new corner with its own seed; the held-out half is scored beside it and
chooses nothing"""
import csv
import itertools
import os
import warnings
from dataclasses import dataclass
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import characterise, fit, flow, holdout, liberty, plan, spice, split, startup
from .kit import reference_corner
from .study import _key


def dev_points(index_1, index_2, s0, c_in, config):
    """the reference plan, every grid point, the acceptance set drawn with the study's own seed (random points
    off the grid and the centres of the last slew and last load interval), and as many random points again in
    the last slew interval"""
    settings = config["study"]["transfer"]
    return holdout.merge([
        plan.reference_points(index_1, index_2, s0, c_in, config["plan"]),
        plan.grid_points(index_1, index_2),
        holdout.acceptance_points(index_1, index_2, settings["random_points"], settings["dev_seed"]),
        plan.random_points(index_1, index_2, settings["random_points_last_slew"], settings["dev_seed"] + 1,
                           "dev", lowest_slew=index_1[-2])])


def sweep(runner, setups, s0_of, config):
    """direct runs of the development set of every arc state"""
    def points_of(cell, arc):
        view = setups[cell].view
        return dev_points(view.index_1, view.index_2, s0_of[view.flavour], setups[cell].caps[arc.pin]["capacitance"],
                          config)
    return flow.measure_points(runner, setups, points_of, config, "dev")


def reference_rows(runner, setups, s0_of, config):
    """the reference plan's direct runs, from which the priors are fitted as the run fits them"""
    def points_of(cell, arc):
        view = setups[cell].view
        return plan.reference_points(view.index_1, view.index_2, s0_of[view.flavour],
                                     setups[cell].caps[arc.pin]["capacitance"], config["plan"])
    return flow.measure_points(runner, setups, points_of, config)


def candidates(config):
    settings = config["study"]["transfer"]
    return list(itertools.product(config["transfer"]["plans"], settings["slew_axes"], settings["corrections"]))


@dataclass
class Case:
    """one arc state at the new corner with its prior and its development rows"""
    name: str
    flavour: str
    half: str
    index_1: list
    index_2: list
    c_in: float
    s0: float
    rows: list
    prior: dict
    ratio: float


def arc_worst(case, placement, slew_axis, correction, model, keep=False):
    """the worst share of the bound over the development rows that the plan did not use, model or written table
    on its refined grid, compared as the gate compares them"""
    chosen = plan.transfer_points(case.index_1, case.index_2, case.s0, case.c_in, placement)
    table = {_key(point): (point, rising, falling) for point, rising, falling in case.rows}
    missing = [point for point in chosen if _key(point) not in table]
    if missing:
        raise flow.FlowError(f"{case.name}: the development set lacks the plan point at {missing[0].slew:g} ps, "
                             f"{missing[0].load:g} fF")
    models = fit.transfer_arc([table[_key(point)] for point in chosen], case.prior, case.ratio, case.c_in,
                              model["kernel"], model["seed"], model["restarts"], model["spread"],
                              model["shortest_length_scale"], slew_axis, correction)
    used = {_key(point) for point in chosen}
    unseen = [row for row in case.rows if _key(row[0]) not in used]
    functions = [lambda s, c, m=m: characterise.predict(m, s, c) for m in models.values()]
    index_1, index_2, _ = liberty.refine(case.index_1, case.index_2, functions)
    tables = characterise.arc_tables(None, models, *np.meshgrid(index_1, index_2, indexing="ij"))
    item = holdout.worst(holdout.compare(case.name, models, tables, index_1, index_2, unseen))
    if keep:
        return item.share, item.describe(), len(chosen), models
    return item.share, item.describe(), len(chosen)


_CASES = []


def _init(cases):
    global _CASES
    _CASES = cases
    characterise._quiet()


def _score(task):
    number, placement, slew_axis, correction, model, keep = task
    warnings.simplefilter("ignore")
    case = _CASES[number]
    return arc_worst(case, placement, slew_axis, correction, model, keep=keep)


def score(cases, config, workers):
    """worst share per candidate and arc state"""
    model = dict(config["model"], shortest_length_scale=config["transfer"]["shortest_length_scale"])
    tasks, keys = [], []
    for plan_name, slew_axis, correction in candidates(config):
        for number, case in enumerate(cases):
            tasks.append((number, config["transfer"]["plans"][plan_name], slew_axis, correction, model, False))
            keys.append(((plan_name, slew_axis, correction), case))
    results = {}
    with ProcessPoolExecutor(max_workers=workers, initializer=_init, initargs=(cases,)) as pool:
        for (candidate, case), (worst, where, points) in zip(keys, pool.map(_score, tasks, chunksize=4)):
            results.setdefault(candidate, []).append((case.name, case.flavour, worst, where, points, case.half))
    return results


def summary(results, flavours, half=None):
    """per candidate and flavour: points, share of arc states within the bound, median and largest worst; over
    the arc states of one half of the split where half is given"""
    rows = []
    for candidate, items in results.items():
        for flavour in flavours:
            worst = [item[2] for item in items if item[1] == flavour and half in (None, item[5])]
            if not worst:
                continue
            points = max(item[4] for item in items if item[1] == flavour)
            rows.append((flavour, *candidate, points, sum(1 for w in worst if w <= 1) / len(worst),
                         float(np.median(worst)), max(worst), len(worst)))
    return rows


def markdown(corner, table, choices, settings, kit, reference, reference_flavour, held_table=()):
    """the study's table per flavour on the choosing half, fewest points first, the held-out half beside it, and
    the choice"""
    prior = (f"{reference_flavour} at {reference.upper()}" if corner == reference
             else f"the same flavour at {reference.upper()}")
    held = {row[:4]: row for row in held_table}
    out = [f"# Transfer study at {corner}", "",
           f"Written by `python -m exgp study --transfer --kit {kit} --corner {corner}`. The prior is {prior}. "
           f"Each candidate is fitted on its plan's points and scored at every point of the development set that "
           f"its plan did not use, model and written table; the worst is a share of the bound (5% or 2 ps). The "
           f"development set is split by cell (`[study.recall] split_seed`); the choice is made on the choosing "
           f"half alone, and the held-out half is shown beside it. A plan holds when at least "
           f"{settings['least_pass_share']:.0%} of the arc states of the choosing half are within the bound; the "
           f"choice is the plan of fewest points that holds, then the larger share and the smaller median. Whether "
           f"the chosen transfer stands is the bias study's verdict on the held-out half (recall report).", "",
           "| flavour | plan | slew axis | correction | points | within bound | median worst | largest worst | "
           "held-out: within bound | median worst |",
           "|---" * 10 + "|"]
    for row in sorted(table, key=lambda row: (row[0], row[4], -row[5], row[6], row[1:4])):
        other = held.get(row[:4])
        beside = (f"{round(other[5] * other[8])} of {other[8]} | {other[6]:.3f}" if other else "none | none")
        out.append(f"| {row[0]} | {row[1]} | {row[2]} | {row[3]} | {row[4]} | {round(row[5] * row[8])} of {row[8]} | "
                   f"{row[6]:.3f} | {row[7]:.3f} | {beside} |")
    out += [""]
    for flavour, row in choices.items():
        out.append(f"- {flavour}: " + ("reference mode, no plan holds on the choosing half" if row is None else
                                       f"plan {row[1]}, {row[2]} slew axis, {row[3]} correction"))
    return "\n".join(out) + "\n"


def choose(rows, flavour, least_share, most_points):
    """the plan of fewest points whose share of arc states within the bound reaches least_share, then the
    larger share and the smaller median; none when no candidate of at most most_points reaches it"""
    fitting = [row for row in rows if row[0] == flavour and row[4] <= most_points and row[5] >= least_share]
    if not fitting:
        return None
    return min(fitting, key=lambda row: (row[4], -row[5], row[6], row[1:4]))


def _fit_priors(cells, rows, s0_of, config, workers):
    tasks = [characterise.reference_task(cell, arc.name, rows[cell][arc.name], setup.caps[arc.pin]["capacitance"],
                                         s0_of[setup.view.flavour], config["model"])
             for cell, setup in cells.items() for arc in setup.logic.arcs]
    with ProcessPoolExecutor(max_workers=workers, initializer=characterise._quiet) as pool:
        return {name: models for (_, name, _, _), models in zip(tasks, pool.map(characterise._fit_task, tasks))}


def _transferred_priors(runner, cells, rows, s0_of, priors, taus, config, flavours):
    """the TT models of the flavours that the configuration transfers at TT, as the TT run makes them: the
    chosen transfer from the reference flavour, kept where it holds the bound on the TT development set; the
    others keep their reference-mode model, as after a fallback"""
    reference_flavour = config["run"]["reference_flavour"]
    choice = config["transfer"]["choice"][reference_corner(config["run"]["kit"])]
    model = dict(config["model"], shortest_length_scale=config["transfer"]["shortest_length_scale"])
    moved = {cell: setup for cell, setup in cells.items()
             if setup.view.flavour in flavours and choice.get(setup.view.flavour, "reference") != "reference"}
    if not moved:
        return {}
    dev, failures, _ = sweep(runner, moved, s0_of, config)
    if failures:
        raise flow.FlowError(f"TT development set: {len(failures)} arc states with failed points, first "
                             f"{next(iter(failures))}")
    cases, tasks = [], []
    for cell, setup in moved.items():
        flavour = setup.view.flavour
        entry = choice[flavour]
        for arc in setup.logic.arcs:
            cases.append(Case(arc.name, flavour, "", setup.view.index_1, setup.view.index_2,
                              setup.caps[arc.pin]["capacitance"], s0_of[flavour], dev[cell][arc.name],
                              priors[characterise.counterpart(arc.name, reference_flavour)],
                              taus[flavour] / taus[reference_flavour]))
            tasks.append((len(cases) - 1, config["transfer"]["plans"][entry["plan"]], entry["slew_axis"],
                          entry["correction"], model, True))
    kept = {}
    with ProcessPoolExecutor(max_workers=runner.workers, initializer=_init, initargs=(cases,)) as pool:
        for case, (worst, _, _, models) in zip(cases, pool.map(_score, tasks)):
            if worst <= 1:
                kept[case.name] = models
    print(f"TT priors in transfer mode: {len(kept)} of {len(cases)} arc states hold the bound on the TT "
          f"development set; the others keep their reference-mode model")
    return kept


def _measured(args, config, corner, flavours):
    settings = dict(config, run=dict(config["run"], flavours=flavours))
    where = type(args)(**dict(vars(args), corner=corner))
    _, _, runner, _, cells, slews = startup.start(where, settings, {})
    return runner, cells, {flavour: value[0] for flavour, value in slews.items()}


def run(args, config):
    """priors from the reference plan at TT, the development set at the new corner, and every candidate
    scored on every arc state"""
    corner, reference_flavour = args.corner, config["run"]["reference_flavour"]
    flavours = config["run"]["flavours"]
    reference = reference_corner(config["run"]["kit"])
    if corner == reference:
        targets = [flavour for flavour in flavours if flavour != reference_flavour]
        prior_flavours = [reference_flavour]
    else:
        targets = list(flavours)
        prior_flavours = sorted(set(flavours) | {reference_flavour}, key=list(flavours).index)
    if not targets:
        raise flow.FlowError(f"no flavour to transfer at {corner}")

    runner, prior_cells, prior_s0 = _measured(args, config, reference, prior_flavours)
    prior_rows, failures, prior_cpu = reference_rows(runner, prior_cells, prior_s0, config)
    if failures:
        raise flow.FlowError(f"prior reference plan: {len(failures)} arc states with failed points, first "
                             f"{next(iter(failures))}")
    priors = _fit_priors(prior_cells, prior_rows, prior_s0, config, runner.workers)
    prior_taus = characterise.flavour_taus(prior_cells, prior_rows, prior_s0)
    if corner != reference:
        priors.update(_transferred_priors(runner, prior_cells, prior_rows, prior_s0, priors, prior_taus, config,
                                          targets))

    runner, cells, s0_of = _measured(args, config, corner, targets)
    halves_of = split.of_config(config)
    for cell in cells:
        split.half_of(halves_of, cell)
    rows, failures, cpu = sweep(runner, cells, s0_of, config)
    if failures:
        raise flow.FlowError(f"development set: {len(failures)} arc states with failed points, first "
                             f"{next(iter(failures))}")
    taus = characterise.flavour_taus(cells, rows, s0_of)
    cases = []
    for cell, setup in cells.items():
        flavour = setup.view.flavour
        prior_flavour = reference_flavour if corner == reference else flavour
        if flavour not in taus or prior_flavour not in prior_taus:
            raise flow.FlowError(f"{cell}: no tau of the reference inverter in {flavour} at {corner} or in "
                                 f"{prior_flavour} at {reference}")
        for arc in setup.logic.arcs:
            cases.append(Case(arc.name, flavour, halves_of[cell], setup.view.index_1, setup.view.index_2,
                              setup.caps[arc.pin]["capacitance"], s0_of[flavour], rows[cell][arc.name],
                              priors[characterise.counterpart(arc.name, prior_flavour)],
                              taus[flavour] / prior_taus[prior_flavour]))
    results = score(cases, config, runner.workers)
    table = summary(results, targets, split.CHOOSING)
    held_table = summary(results, targets, split.HELD_OUT)
    spice.close_all()
    folder = os.path.join(os.path.abspath(args.build), "reports")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"transfer_study.{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["half", "flavour", "plan", "slew_axis", "correction", "points", "within_bound_share",
                         "median_worst", "largest_worst", "arc_states"])
        for half, rows in ((split.CHOOSING, table), (split.HELD_OUT, held_table)):
            for row in rows:
                writer.writerow([half, *row[:5], f"{row[5]:.3f}", f"{row[6]:.3f}", f"{row[7]:.3f}", row[8]])
    with open(os.path.join(folder, f"transfer_study.{corner}.arcs.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["plan", "slew_axis", "correction", "arc", "half", "worst", "where"])
        for candidate, items in results.items():
            for name, _, worst, where, _, half in items:
                writer.writerow([*candidate, name, half, f"{worst:.3f}", where])
    settings = config["transfer"]
    choices = {flavour: choose(table, flavour, settings["least_pass_share"], settings["most_points"])
               for flavour in targets}
    with open(os.path.join(folder, f"transfer_study.{corner}.md"), "w") as handle:
        handle.write(markdown(corner, table, choices, settings, config["run"]["kit"],
                              reference_corner(config["run"]["kit"]), config["run"]["reference_flavour"], held_table))
    return table, choices, {flavour: taus[flavour] for flavour in targets}, sum(value[0] for value in cpu.values())
