import csv
import itertools
import os
import warnings
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import fit, flow, liberty, plan, spice


def _key(point):
    return round(point.slew, 6), round(point.load, 6)


def sweep(runner, setups, s0, settings):
    """direct runs at every grid point, at h = 1 and h = 4 for every index slew, and at random development points"""
    study = settings["study"]

    def points_of(cell, arc):
        view, c_in = setups[cell].view, setups[cell].caps[arc.pin]["capacitance"]
        points = plan.grid_points(view.index_1, view.index_2)
        points += [plan.Point(slew, h * c_in, f"h{h}") for slew in view.index_1 for h in (1, 4)]
        points += plan.random_points(view.index_1, view.index_2, study["dev_points"], study["dev_seed"], "dev")
        points += plan.random_points(view.index_1, view.index_2, study["dev_points_last_slew"],
                                     study["dev_seed"] + 1, "dev", lowest_slew=view.index_1[-2])
        seen = {_key(point) for point in points}
        for placement in study["placements"].values():
            for point in plan.reference_points(view.index_1, view.index_2, s0, c_in, {"reference": placement}):
                if _key(point) not in seen:
                    seen.add(_key(point))
                    points.append(plan.Point(point.slew, point.load, "candidate"))
        return points

    return flow.measure_points(runner, setups, points_of, settings)


def fine_step(runner, setups, settings):
    """the same transients at the plan's step and window, and at a finer step and twice the window, at a few
    points of the first arc state of each cell"""
    study = settings["study"]
    rows, jobs, keep = [], [], {}
    for cell, setup in setups.items():
        view = setup.view
        arc = setup.logic.arcs[0]
        points = [plan.Point(view.index_1[i], view.index_2[j]) for i, j in study["fine_points"]]
        edges = plan.edges_for(arc, points, view.header, setup.estimates[arc.pin], settings["spice"], f"{cell}:plan")
        fine = [spice.Edge(e.key.replace(":plan", ":fine"), e.pin, e.sides, e.input_rise, e.output_rise, e.slew,
                           e.load, 2 * e.stop, e.step / study["fine_divisor"]) for e in edges]
        jobs.append((f"{cell}_plan", "arc", setup.circuit, view.header, edges))
        jobs.append((f"{cell}_fine", "arc", setup.circuit, view.header, fine))
        keep[cell] = (points, edges)
    measured, failed, cpu = spice.measure(runner, jobs)
    for cell, (points, edges) in keep.items():
        for edge in edges:
            fine_key = edge.key.replace(":plan", ":fine")
            if edge.key in failed or fine_key in failed:
                rows.append((cell, edge.slew, edge.load, "rise" if edge.output_rise else "fall", "failed", "", "", ""))
                continue
            for quantity in fit.QUANTITIES:
                normal, reference = measured[edge.key].values[quantity], measured[fine_key].values[quantity]
                rows.append((cell, edge.slew, edge.load, "rise" if edge.output_rise else "fall", quantity,
                             f"{normal:.4f}", f"{reference:.4f}", f"{100 * (normal - reference) / reference:.3f}"))
    seconds = {cell: cpu[f"{cell}_plan"] for cell in setups}
    return rows, seconds


def _score(task):
    candidate, cases, with_table = task
    name, placement, basis, kernel_name, spread = candidate
    worst_model, worst_table, where, points = 0.0, 0.0, "", 0
    warnings.simplefilter("ignore")
    for arc_name, view_grid, c_in, s0, rows, seed, restarts in cases:
        index_1, index_2 = view_grid
        chosen = plan.reference_points(index_1, index_2, s0, c_in, {"reference": placement})
        points = max(points, len(chosen))
        table = {_key(point): (point, rising, falling) for point, rising, falling in rows}
        fit_rows = [table[_key(point)] for point in chosen]
        models = fit.fit_arc(fit_rows, c_in, s0, basis, kernel_name, seed, restarts, spread)
        used = {_key(point) for point in chosen}
        unseen = [row for row in rows if _key(row[0]) not in used and row[0].role in ("grid", "dev")]
        if with_table:
            functions = [lambda s, c, m=m: m.predict(s.ravel(), c.ravel()).reshape(np.shape(s)) for m in models.values()]
            index_1, index_2, _ = liberty.refine(index_1, index_2, functions)
        for (edge, quantity), model in models.items():
            grid = np.meshgrid(index_1, index_2, indexing="ij")
            written = model.predict(grid[0].ravel(), grid[1].ravel()).reshape(len(index_1), len(index_2))
            for point, rising, falling in unseen:
                measured = rising if rising.edge.output_rise == (edge == "rise") else falling
                reference = measured.values[quantity]
                model_error = fit.relative_error(float(model.predict([point.slew], [point.load])[0]), reference)
                table_error = fit.relative_error(liberty.bilinear(index_1, index_2, written, point.slew, point.load),
                                                 reference)
                worst_model = max(worst_model, model_error)
                if table_error > worst_table:
                    worst_table = table_error
                    where = f"{arc_name} {edge} {quantity} at {point.slew:g} ps, {point.load:g} fF ({point.role})"
    return name, basis, kernel_name, spread, points, worst_model, worst_table if with_table else None, where


def score(setups, s0, settings, results, workers):
    study, model = settings["study"], settings["model"]
    cases = []
    for cell, setup in setups.items():
        for arc in setup.logic.arcs:
            cases.append((arc.name, (setup.view.index_1, setup.view.index_2), setup.caps[arc.pin]["capacitance"],
                          s0, results[cell][arc.name], model["seed"], model["restarts"]))
    candidates = [(name, study["placements"][name], basis, kernel_name, spread)
                  for name, basis, kernel_name, spread in itertools.product(
                      study["placements"], study["bases"], study["kernels"], study["spreads"])]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        ranked = list(pool.map(_score, [(candidate, cases, False) for candidate in candidates]))
        ranked.sort(key=lambda row: row[5])
        best = [candidate for candidate in candidates
                if (candidate[0], candidate[2], candidate[3], candidate[4]) in
                {(row[0], row[1], row[2], row[3]) for row in ranked[:study["tables_for_best"]]}]
        tables = list(pool.map(_score, [(candidate, cases, True) for candidate in best]))
    return ranked, tables


def write_fine(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "slew_ps", "load_ff", "output_edge", "quantity", "plan_ps", "fine_ps",
                         "difference_pct"])
        writer.writerows(rows)


def run(runner, setups, s0, settings, folder, workers):
    results, failures, cpu = sweep(runner, setups, s0, settings)
    if failures:
        raise flow.FlowError(f"study sweep: {len(failures)} arc states with failed points, first {next(iter(failures))}")
    fine, _ = fine_step(runner, setups, settings)
    ranked, tables = score(setups, s0, settings, results, workers)
    os.makedirs(folder, exist_ok=True)
    write_fine(os.path.join(folder, "study.fine_step.csv"), fine)
    with open(os.path.join(folder, "study.candidates.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["placement", "basis", "kernel", "spread", "points", "worst_model", "worst_table", "where"])
        for row in ranked:
            writer.writerow([row[0], row[1], row[2], row[3], row[4], f"{row[5]:.3f}", "", ""])
        for row in tables:
            writer.writerow([row[0], row[1], row[2], row[3], row[4], f"{row[5]:.3f}", f"{row[6]:.3f}", row[7]])
    return results, cpu, fine, ranked, tables
