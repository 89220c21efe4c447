"""what the gate can see: the mode verdict and the gate's recall on the held-out half of a development set, and
its recall on local biases planted in the cached direct values (architecture, Sampling chosen by the surrogate)"""
import warnings

import numpy as np

from . import characterise, fit, holdout, spice

# a recall judged on fewer cases is printed as not measured (architecture, Sampling chosen by the surrogate)
LEAST_CASES = 20
# the planted bump's height over the bound at its centre
HEIGHT = 1.2


class RecallError(Exception):
    pass


def verdict(transfer_misses, reference_misses):
    """transfer mode stands where it leaves no more arc states over the bound than reference mode with the fixed
    plan leaves on the same arc states"""
    if transfer_misses < 0 or reference_misses < 0:
        raise RecallError("a count of arc states over the bound is negative")
    return "transfer" if transfer_misses <= reference_misses else "reference"


def recall_text(found, cases, least=LEAST_CASES):
    """found of cases, as a share only from `least` cases on"""
    if found < 0 or cases < 0 or found > cases:
        raise RecallError(f"{found} found of {cases} cases")
    if cases < least:
        return f"not measured ({found} of {cases} cases, fewer than {least})"
    return f"{found / cases:.2f} ({found} of {cases} cases)"


def bump(slews, loads, index_1, index_2, cell):
    """a smooth bump of height 1 centred on grid cell (i, j) of the written grid: Gaussian in ln S and ln C with
    a standard deviation of half the cell's width on each axis, so that it is 0.37 of its height at the cell's
    corners and under 0.02 one cell further"""
    i, j = cell
    if not (0 <= i < len(index_1) - 1 and 0 <= j < len(index_2) - 1):
        raise RecallError(f"grid cell {cell} is outside the {len(index_1) - 1} by {len(index_2) - 1} cells of the grid")
    x, y = np.log(np.asarray(slews, dtype=float)), np.log(np.asarray(loads, dtype=float))
    x0, y0 = (np.log(index_1[i]) + np.log(index_1[i + 1])) / 2, (np.log(index_2[j]) + np.log(index_2[j + 1])) / 2
    sx, sy = (np.log(index_1[i + 1]) - np.log(index_1[i])) / 2, (np.log(index_2[j + 1]) - np.log(index_2[j])) / 2
    return np.exp(-0.5 * (((x - x0) / sx) ** 2 + ((y - y0) / sy) ** 2))


def raised(rows, index_1, index_2, cell, height=HEIGHT):
    """direct rows with every value raised by height times the bound at that value, times the bump"""
    out = []
    for point, rising, falling in rows:
        shape = float(bump([point.slew], [point.load], index_1, index_2, cell)[0])
        pair = []
        for measured in (rising, falling):
            values = {quantity: value + height * fit.bound(value) * shape for quantity, value in measured.values.items()}
            pair.append(spice.Measured(measured.edge, values, measured.extensions))
        out.append((point, *pair))
    return out


def shares_by_point(name, models, tables, index_1, index_2, rows):
    shares = {}
    for item in holdout.compare(name, models, tables, index_1, index_2, rows):
        key = holdout._key(item.slew, item.load)
        shares[key] = max(shares.get(key, 0.0), item.share)
    return shares


def planted_case(task):
    """one planted bump on one arc state: refit on the plan's raised points, choose the gate's points on the
    refit, and compare at every raised development point. Returns whether the bump is counted (the refit misses
    somewhere on the development set) and, per gate, whether one of its points is over the bound and how many
    points it runs"""
    (name, cell, fit_task, fit_rows, dev_rows, grid, index_1, index_2, used, settings, score, acceptance,
     gates) = task
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        fit_rows = raised(fit_rows, *grid, cell)
        dev_rows = raised(dev_rows, *grid, cell)
        kind = fit_task[2]
        arguments = (fit_rows,) + tuple(fit_task[3][1:])
        task_now = fit_task[:3] + (arguments,)
        models = fit.transfer_arc(*arguments) if kind == "transfer" else fit.fit_arc(*arguments)
        data = characterise._bias_task((score, models, task_now, settings))
    scorer = characterise.bias_scorer(models, fit_rows, data, index_1, index_2, settings, score)
    tables = characterise.arc_tables(None, models, *np.meshgrid(index_1, index_2, indexing="ij"))
    shares = shares_by_point(name, models, tables, index_1, index_2, dev_rows)
    counted = max(shares.values()) > 1
    flagged = {}
    for gate, (bias_points, with_acceptance) in gates.items():
        points = holdout.gate_points(models, index_1, index_2, used, settings["spread_points"], bias_points, scorer)
        if with_acceptance:
            points = holdout.merge([points, acceptance])
        keys = [holdout._key(point.slew, point.load) for point in points]
        missing = [key for key in keys if key not in shares]
        if missing:
            raise RecallError(f"{name}: the gate point at {missing[0][0]:g} ps, {missing[0][1]:g} fF is not in the "
                              f"development set")
        flagged[gate] = (any(shares[key] > 1 for key in keys), len(keys))
    return name, cell, counted, flagged


def tally(cases, gates):
    """per gate: counted bumps, those flagged, and the points run per case"""
    counted = [case for case in cases if case[2]]
    out = {}
    for gate in gates:
        points = [case[3][gate][1] for case in cases]
        out[gate] = {"cases": len(counted), "found": sum(1 for case in counted if case[3][gate][0]),
                     "points": float(np.mean(points)) if points else 0.0}
    return out


def held_out_recall(items):
    """items: (worst share on the development set, flagged by the gate); the arc states judged, those over the
    bound, and those of them that the gate flagged"""
    missing = [flagged for worst, flagged in items if worst > 1]
    return {"judged": len(items), "missed": len(missing), "flagged": sum(1 for flagged in missing if flagged)}

