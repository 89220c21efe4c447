import numpy as np

from . import fit

SCORES = ("leave_one_out", "disagreement")


def _log_position(slews, loads, index_1, index_2):
    """slews and loads on ln axes scaled to the grid's span, so both axes weigh alike"""
    slew_span = np.log(index_1[-1] / index_1[0])
    load_span = np.log(index_2[-1] / index_2[0])
    return np.column_stack([np.log(np.asarray(slews, dtype=float)) / slew_span,
                            np.log(np.asarray(loads, dtype=float)) / load_span])


def leave_one_out_shares(models, rows):
    """per fit point, the worst over both edges and quantities of the refit's error as a share of the bound; nan
    where no refit leaves the point out"""
    shares = np.full(len(rows), np.nan)
    for key, (slews, loads, values) in fit.series_of(rows).items():
        errors = fit.leave_one_out(models[key], slews, loads, values)
        for number, (error, value) in enumerate(zip(errors, values)):
            if np.isfinite(error):
                share = abs(error) / fit.bound(value)
                shares[number] = share if np.isnan(shares[number]) else max(shares[number], share)
    return shares


def leave_one_out_score(points, shares, slews, loads, index_1, index_2, neighbours):
    """at each candidate, the leave-one-out shares of its nearest fit points, weighted by inverse square
    distance"""
    known = np.isfinite(shares)
    if known.sum() < neighbours:
        raise fit.FitError(f"{int(known.sum())} fit points can be left out, fewer than the {neighbours} neighbours "
                           f"of the bias score")
    fitted = _log_position([p.slew for p in points], [p.load for p in points], index_1, index_2)[known]
    values = shares[known]
    wanted = _log_position(slews, loads, index_1, index_2)
    scores = np.zeros(len(wanted))
    for number, place in enumerate(wanted):
        distance = np.hypot(*(fitted - place).T)
        nearest = np.argsort(distance, kind="stable")[:neighbours]
        weight = 1.0 / np.maximum(distance[nearest], 1e-9) ** 2
        scores[number] = float(np.sum(weight * values[nearest]) / np.sum(weight))
    return scores


def disagreement_score(models, others, slews, loads):
    """at each candidate, the worst over both edges and quantities of the two models' difference over the bound
    at the first model's value"""
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    scores = np.zeros(len(slews))
    for key, model in models.items():
        first = model.predict(slews, loads)
        second = others[key].predict(slews, loads)
        bound = np.maximum(0.05 * np.abs(first), 2.0)
        scores = np.maximum(scores, np.abs(first - second) / bound)
    return scores
