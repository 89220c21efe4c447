import csv
from dataclasses import dataclass

import numpy as np

from . import fit, liberty, plan, spice

FIELDS = ["flavour", "cell", "arc", "role", "slew_ps", "load_ff", "edge", "quantity", "ngspice_ps", "model_ps",
          "table_ps", "model_share", "table_share"]


class HoldoutError(Exception):
    pass


def _key(slew, load):
    return round(float(slew), 6), round(float(load), 6)


def centres(index_1, index_2):
    return [((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2)
            for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]


def spread_share(models, slews, loads):
    """predictive deviation over the bound at each point, the worst of both edges and both quantities"""
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    share = np.zeros(len(slews))
    for model in models.values():
        mean = model.predict(slews, loads)
        _, deviation = model.residual(slews, loads, return_std=True)
        share = np.maximum(share, np.abs(deviation) / np.maximum(0.05 * np.abs(mean), 2.0))
    return share


def candidate_points(index_1, index_2):
    """every grid point and cell centre with its position on the grid, a centre half way between entries"""
    grid = [((s, c), (i, j)) for i, s in enumerate(index_1) for j, c in enumerate(index_2)]
    middle = [(((index_1[i] + index_1[i + 1]) / 2, (index_2[j] + index_2[j + 1]) / 2), (i + 0.5, j + 0.5))
              for i in range(len(index_1) - 1) for j in range(len(index_2) - 1)]
    return grid + middle


def apart(first, second):
    """at least one grid interval apart in slew or in load"""
    return max(abs(first[0] - second[0]), abs(first[1] - second[1])) >= 1


def ranked(scores, positions, count, away, spaced=False, skip=()):
    """the highest scores outside skip, each at least one grid interval from the positions in away, and with
    spaced from each other as well"""
    chosen, away = [], list(away)
    for k in sorted(range(len(scores)), key=lambda k: (-scores[k], k)):
        if len(chosen) == count:
            break
        if k in skip or not all(apart(positions[k], other) for other in away):
            continue
        chosen.append(k)
        if spaced:
            away.append(positions[k])
    return chosen


def gate_points(models, index_1, index_2, used, spread_count, bias_count=0, bias=None):
    """the written grid's last-slew cells at the smallest and largest load; the points of largest predictive
    deviation over the bound, a grid interval from those centres; and the points of largest bias score, a grid
    interval from the centres and from each other"""
    n, m = len(index_1), len(index_2)
    last = (index_1[-2] + index_1[-1]) / 2
    fixed = [plan.Point(last, (index_2[0] + index_2[1]) / 2, "gate centre"),
             plan.Point(last, (index_2[-2] + index_2[-1]) / 2, "gate centre")]
    centres_at = [(n - 1.5, 0.5), (n - 1.5, m - 1.5)]
    taken = set(used) | {_key(p.slew, p.load) for p in fixed}
    candidates = [(point, position) for point, position in candidate_points(index_1, index_2)
                  if _key(*point) not in taken]
    if not candidates:
        return fixed
    slews = [point[0] for point, _ in candidates]
    loads = [point[1] for point, _ in candidates]
    positions = [position for _, position in candidates]

    spread = ranked(spread_share(models, slews, loads), positions, spread_count, centres_at)
    points = fixed + [plan.Point(slews[k], loads[k], "gate spread") for k in spread]
    if bias_count:
        scores = np.asarray(bias(slews, loads), dtype=float)
        if scores.shape != (len(slews),) or not np.all(np.isfinite(scores)):
            raise HoldoutError("the bias score is not a finite value at every candidate")
        chosen = ranked(scores, positions, bias_count, centres_at, spaced=True, skip=set(spread))
        points += [plan.Point(slews[k], loads[k], "gate bias") for k in chosen]
    return points


def acceptance_points(index_1, index_2, count, seed):
    """random points off the grid in both axes, and every cell centre of the last slew and last load interval"""
    points = plan.random_points(index_1, index_2, count, seed, "random")
    last_slew, last_load = (index_1[-2] + index_1[-1]) / 2, (index_2[-2] + index_2[-1]) / 2
    for slew, load in centres(index_1, index_2):
        if np.isclose(slew, last_slew) or np.isclose(load, last_load):
            points.append(plan.Point(slew, load, "last interval centre"))
    return points


def dense_points(index_1, index_2, used):
    points = [plan.Point(s, c, "dense grid") for s in index_1 for c in index_2 if _key(s, c) not in used]
    return points + [plan.Point(s, c, "dense centre") for s, c in centres(index_1, index_2)]


def merge(groups):
    points, seen = [], set()
    for group in groups:
        for point in group:
            key = _key(point.slew, point.load)
            if key not in seen:
                seen.add(key)
                points.append(point)
    return points


@dataclass
class Compared:
    arc: str
    role: str
    slew: float
    load: float
    edge: str
    quantity: str
    ngspice: float
    model: float
    table: float

    @property
    def model_share(self):
        return fit.relative_error(self.model, self.ngspice) if self.model is not None else 0.0

    @property
    def table_share(self):
        return fit.relative_error(self.table, self.ngspice)

    @property
    def share(self):
        return max(self.model_share, self.table_share)

    def describe(self):
        table = {("rise", "delay"): "cell_rise", ("fall", "delay"): "cell_fall",
                 ("rise", "transition"): "rise_transition", ("fall", "transition"): "fall_transition"}
        which = "table" if self.table_share >= self.model_share else "model"
        value = self.table if which == "table" else self.model
        bound = fit.bound(self.ngspice)
        return (f"{table[(self.edge, self.quantity)]} {which} {value:.2f} ps against ngspice {self.ngspice:.2f} ps "
                f"({value - self.ngspice:+.2f} ps, {bound:.2f} ps allowed) at {self.slew:g} ps, {self.load:g} fF")


def measured_value(rising, falling, edge, quantity):
    measured = rising if rising.edge.output_rise == (edge == "rise") else falling
    if measured.edge.output_rise != (edge == "rise"):
        raise HoldoutError(f"no {edge} output edge at {rising.edge.slew} ps, {rising.edge.load} fF")
    value = measured.values.get(quantity)
    if value is None or not np.isfinite(value):
        raise HoldoutError(f"{quantity} missing at {rising.edge.slew} ps, {rising.edge.load} fF")
    return value


def compare(name, models, tables, index_1, index_2, rows):
    """rows: (point, rising, falling) of direct runs; models is None for a default arc, whose rows hold
    the slowest side state; tables by Liberty name"""
    if not rows:
        raise HoldoutError(f"{name}: no holdout result")
    results = []
    for point, rising, falling in rows:
        for table_name, edge, quantity in liberty.TABLES:
            reference = measured_value(rising, falling, edge, quantity)
            model = None if models is None else float(models[(edge, quantity)].predict([point.slew], [point.load])[0])
            table = liberty.bilinear(index_1, index_2, tables[table_name], point.slew, point.load)
            results.append(Compared(name, point.role, point.slew, point.load, edge, quantity, reference, model, table))
    return results


def worst(results):
    if not results:
        raise HoldoutError("no compared value")
    return max(results, key=lambda item: item.share)


def slowest(side_rows):
    """point by point and per output edge, the largest delay and the largest transition of the side states,
    as the default arc's tables hold them"""
    if not side_rows or any(len(rows) != len(side_rows[0]) for rows in side_rows):
        raise HoldoutError("side states were not run at the same points")
    merged = []
    for number in range(len(side_rows[0])):
        point = side_rows[0][number][0]
        if any(_key(rows[number][0].slew, rows[number][0].load) != _key(point.slew, point.load) for rows in side_rows):
            raise HoldoutError("side states were not run at the same points")
        pair = []
        for position in (1, 2):
            candidates = [rows[number][position] for rows in side_rows]
            values = {quantity: max(item.values[quantity] for item in candidates) for quantity in fit.QUANTITIES}
            pair.append(spice.Measured(candidates[0].edge, values, 0))
        merged.append((point, pair[0], pair[1]))
    return merged


def write_csv(path, flavour_of, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for item in results:
            writer.writerow([flavour_of(item.arc), item.arc.split("/")[0], item.arc, item.role, f"{item.slew:g}",
                             f"{item.load:g}", item.edge, item.quantity, f"{item.ngspice:.4f}",
                             "" if item.model is None else f"{item.model:.4f}", f"{item.table:.4f}",
                             f"{item.model_share:.4f}", f"{item.table_share:.4f}"])


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise HoldoutError(f"{path}: cannot read ({error})") from error
    if not rows:
        raise HoldoutError(f"{path}: no holdout result")
    for number, row in enumerate(rows, 2):
        if set(FIELDS) - set(row) or None in row.values():
            raise HoldoutError(f"{path} line {number}: fields missing")
        try:
            for name in ("slew_ps", "load_ff", "ngspice_ps", "table_ps", "model_share", "table_share"):
                float(row[name])
            if row["model_ps"]:
                float(row["model_ps"])
        except ValueError as error:
            raise HoldoutError(f"{path} line {number}: {error}") from error
    return rows
