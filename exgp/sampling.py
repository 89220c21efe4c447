"""the surrogate-chosen plan: a seed per arc state, then rounds of the highest-scoring candidates until the score
falls below the corner's threshold or the count limit is reached"""
from dataclasses import dataclass

import numpy as np

from . import holdout, liberty, plan

REFERENCE, TRANSFER = "reference", "transfer"
# the architecture's score on the written grid; the bias score alone on the kit's grid away from the points run; the
# bias score alone on the points of the fixed plan; and the points of the fixed plan in the order of the bias score,
# stopped by the error of the model of the round before at the points that the round ran
SCORES = ("spread_and_bias", "bias", "plan", "checked")
BELOW, LIMIT, EMPTY = "below the threshold", "count limit", "no candidate left"


class SamplingError(Exception):
    pass


@dataclass
class Decision:
    """what one round decided for an arc state: the points to run next, the highest score and, when it stops,
    why"""
    points: list
    best: float
    stop: str = ""
    predicted: list = None


FIXED = "fixed"


def settings_of(config, corner):
    """the loop's settings at a corner, with the corner's score and threshold; None where the corner keeps the fixed
    plan because no loop stood in its study"""
    sampling = config["sampling"]
    if corner not in sampling["score"]:
        raise SamplingError(f"[sampling] score names no value for {corner}; `exgp study --sampling --corner "
                            f"{corner}` chooses one")
    if sampling["score"][corner] == FIXED:
        return None
    if corner not in sampling["threshold"]:
        raise SamplingError(f"[sampling] threshold names no value for {corner}, whose score is "
                            f"{sampling['score'][corner]}")
    return dict(sampling, score=sampling["score"][corner], threshold=sampling["threshold"][corner])


def seed_points(index_1, index_2, s0, c_in, settings):
    """h = 1 and h = 4 at S0 and the positions of [sampling] seed: the corners of the index box and the midpoint of
    the last slew interval at two middle loads"""
    return plan.reference_points(index_1, index_2, s0, c_in, {"reference": settings["seed"], "largest_at_s0": False})


def start(seed, carried):
    """the seed with the points that a transfer ran before its fallback, each once"""
    return holdout.merge([seed, carried])


def limit(mode, settings):
    return settings["reference_limit"] if mode == REFERENCE else settings["transfer_limit"]


def may_stop(mode, rounds):
    """a reference-mode arc state never stops at its seed, whose 6-parameter mean fits the seed almost exactly;
    a transfer keeps the prior as its mean and may stop there"""
    return mode == TRANSFER or rounds > 0


def candidates(functions, index_1, index_2, run, written=True):
    """every grid point and cell centre not yet run with its position: on the grid refined on the arc state's own
    models where written, else on the kit's grid"""
    if written:
        index_1, index_2, _ = liberty.refine(index_1, index_2, functions)
    return [(point, position) for point, position in holdout.candidate_points(index_1, index_2)
            if holdout._key(*point) not in run], (index_1, index_2)


def positions(run, index_1, index_2):
    """the positions of the points run on a grid, between entries in proportion on ln axes, held at its ends"""
    slew_axis, load_axis = np.log(index_1), np.log(index_2)
    return [(float(np.interp(np.log(slew), slew_axis, np.arange(len(index_1)))),
             float(np.interp(np.log(load), load_axis, np.arange(len(index_2))))) for slew, load in run]


def scores(models, bias_score, slews, loads, form="spread_and_bias"):
    """per candidate, in units of the bound: with spread_and_bias the larger of the predictive deviation times
    w(h) over the bound, the worst of both edges and quantities, and the gate's bias score; with bias, plan or
    checked that score alone"""
    bias = np.asarray(bias_score(slews, loads), dtype=float)
    if bias.shape != (len(slews),) or not np.all(np.isfinite(bias)):
        raise SamplingError("a score is not a finite value at every candidate")
    if form in ("bias", "plan", "checked"):
        return bias
    if form != "spread_and_bias":
        raise SamplingError(f"unknown score {form!r}")
    spread = holdout.spread_share(models, slews, loads)
    if not np.all(np.isfinite(spread)):
        raise SamplingError("a score is not a finite value at every candidate")
    return np.maximum(spread, bias)


def decide(models, bias_score, index_1, index_2, run, mode, rounds, settings, fixed=(), arrival=None):
    """the next points of one arc state, none when it stops: below the threshold where it may stop, at its count
    limit, or with no candidate left. With spread_and_bias the candidates are those of the written grid and the
    two points of a round a grid interval apart; with bias those of the kit's grid, each a grid interval from
    every point run and from each other; with plan the points of the fixed plan, given as fixed, not yet run,
    the two of a round a grid interval apart; with checked the same candidates, but the value held against the
    threshold is arrival, the share of the bound by which the model of the round before missed the points of
    the last round, and none before the first round. The decision gives the model's values at the points it
    chooses, by output edge and quantity"""
    form = settings["score"]
    written = form == "spread_and_bias"
    if form in ("plan", "checked"):
        left = sorted({holdout._key(slew, load) for slew, load in fixed} - set(run))
        found = list(zip(left, positions(left, index_1, index_2)))
    else:
        functions = [lambda s, c, m=m: m.predict(np.ravel(s), np.ravel(c)).reshape(np.shape(s))
                     for m in models.values()]
        found, grid = candidates(functions, index_1, index_2, run, written)
    if form == "bias":
        away = positions(sorted(run), *grid)
        found = [(point, position) for point, position in found
                 if all(holdout.apart(position, other) for other in away)]
    checked = form == "checked"
    if checked and arrival is not None and not (np.isfinite(arrival) and arrival >= 0):
        raise SamplingError(f"the error at the points of the last round is {arrival!r}, not a share of the bound")
    if not found:
        return Decision([], arrival if checked else None, EMPTY)
    slews = np.array([point[0] for point, _ in found])
    loads = np.array([point[1] for point, _ in found])
    values = scores(models, bias_score, slews, loads, form)
    best = arrival if checked else float(values.max())
    if may_stop(mode, rounds) and best is not None and best < settings["threshold"]:
        return Decision([], best, BELOW)
    room = limit(mode, settings) - len(run)
    if room <= 0:
        return Decision([], best, LIMIT)
    chosen = holdout.ranked(values, [position for _, position in found], min(settings["per_round"], room), [],
                            spaced=True)
    points = [plan.Point(float(slews[k]), float(loads[k]), f"round {rounds + 1}") for k in chosen]
    predicted = [{key: float(model.predict(np.array([point.slew]), np.array([point.load]))[0])
                  for key, model in models.items()} for point in points]
    return Decision(points, best, "", predicted)


def arrival_share(predicted, points, rows, series_of, bound):
    """the largest share of the bound by which the values that a round's decision gave missed the direct values of
    its points, over both edges and quantities; rows are (point, rising, falling) of those points"""
    wanted = {(round(point.slew, 6), round(point.load, 6)): values for point, values in zip(points, predicted)}
    if len(rows) != len(points):
        raise SamplingError(f"{len(rows)} of the {len(points)} points of the round were measured")
    share = 0.0
    for key, (slews, loads, values) in series_of(rows).items():
        for slew, load, value in zip(slews, loads, values):
            at = (round(slew, 6), round(load, 6))
            if at not in wanted or key not in wanted[at]:
                raise SamplingError(f"no value of the round's model at {slew:g} ps, {load:g} fF for {key}")
            share = max(share, abs(wanted[at][key] - value) / bound(value))
    return share


def stop_at(history, mode, threshold, settings):
    """the points that an arc state keeps at a threshold and why it stops there, from the history of a loop run
    with a threshold no larger: per decision, the points run before it, the value held against the threshold,
    the CPU seconds of the round's fit and the stop. The points that the loop picks do not depend on the
    threshold, only where it stops"""
    for rounds, entry in enumerate(history):
        count, best, stop = entry[0], entry[1], entry[3]
        if stop == EMPTY:
            return count, EMPTY
        if may_stop(mode, rounds) and best is not None and best < threshold:
            return count, BELOW
        if count >= limit(mode, settings):
            return count, LIMIT
    raise SamplingError(f"the loop's history ends after {len(history)} decisions without a stop; it was run with a "
                        f"larger threshold than {threshold:g}")
