import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from exgp import bias, characterise, fit, holdout, plan
from exgp.spice import Edge, Measured

pytestmark = pytest.mark.filterwarnings("ignore::sklearn.exceptions.ConvergenceWarning")

CONFIG = tomllib.loads((Path(__file__).parent.parent / "configs" / "asap7.toml").read_text())
SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
C_IN = 0.9
S0 = 20.0
POINTS = plan.reference_points(SLEWS, LOADS, S0, C_IN, CONFIG["plan"])


def backbone(slew, load):
    slew, h = np.asarray(slew, dtype=float), np.asarray(load, dtype=float) / C_IN
    return 2.0 * h + 4.0 + 0.12 * slew + 3.0 * np.log(slew)


def quadrant(size):
    """the backbone raised by size ps over slews above about 56 ps and loads below about 1.6 fF, a quadrant
    that no basis of the slew regression follows"""
    def quantity(slew, load):
        slew, load = np.asarray(slew, dtype=float), np.asarray(load, dtype=float)
        step_slew = 1 / (1 + np.exp(-(np.log(slew) - np.log(56.0)) / 0.12))
        step_load = 1 / (1 + np.exp(-(np.log(1.6) - np.log(load)) / 0.15))
        return backbone(slew, load) + size * step_slew * step_load
    return quantity


def rows_of(quantity, points=POINTS):
    rows = []
    for point in points:
        value = float(quantity(point.slew, point.load))
        pair = []
        for input_rise in (True, False):
            edge = Edge("k", "A", {}, input_rise, not input_rise, point.slew, point.load, 100.0, 1.0)
            pair.append(Measured(edge, {"delay": value, "transition": 1.2 * value}, 0))
        rows.append((point, *pair))
    return rows


def fitted(rows, basis="linear_log"):
    model = CONFIG["model"]
    return fit.fit_arc(rows, C_IN, S0, basis, model["kernel"], model["seed"], model["restarts"], model["spread"])


# leave-one-out

def test_leave_one_out_is_the_refit_without_the_point():
    rows = rows_of(quadrant(4.0))
    models = fitted(rows)
    slews, loads, values = fit.series_of(rows)[("rise", "delay")]
    errors = fit.leave_one_out(models[("rise", "delay")], slews, loads, values)
    number = next(k for k, point in enumerate(POINTS) if (point.slew, point.load) == (80.0, 0.72))
    keep = [k for k in range(len(POINTS)) if k != number]
    by_hand = fit.fit([slews[k] for k in keep], [loads[k] for k in keep], [values[k] for k in keep], C_IN, S0,
                      "linear_log", spread=CONFIG["model"]["spread"], fixed=models[("rise", "delay")].gp.kernel_)
    assert errors[number] == pytest.approx(by_hand.predict([80.0], [0.72])[0] - values[number], abs=1e-9)
    assert errors[number] != 0


def test_leave_one_out_skips_the_effort_line():
    rows = rows_of(backbone)
    models = fitted(rows)
    shares = bias.leave_one_out_shares(models, rows)
    roles = [point.role for point in POINTS]
    assert all(np.isnan(shares[k]) for k, role in enumerate(roles) if role in ("h1", "h4"))
    assert all(np.isfinite(shares[k]) for k, role in enumerate(roles) if role not in ("h1", "h4"))


def test_leave_one_out_share_over_the_bound():
    # the transition is 1.2 times the delay, so its error over its bound is the larger wherever 5% applies
    rows = rows_of(quadrant(4.0))
    models = fitted(rows)
    shares = bias.leave_one_out_shares(models, rows)
    by_hand = np.full(len(rows), np.nan)
    for key, (slews, loads, values) in fit.series_of(rows).items():
        errors = fit.leave_one_out(models[key], slews, loads, values)
        for k, (error, value) in enumerate(zip(errors, values)):
            if np.isfinite(error):
                share = abs(error) / max(0.05 * abs(value), 2.0)
                by_hand[k] = share if np.isnan(by_hand[k]) else max(by_hand[k], share)
    assert np.allclose(shares, by_hand, equal_nan=True)


# scores at candidates

def score_points():
    return [plan.Point(10.0, 1.0), plan.Point(40.0, 1.0), plan.Point(10.0, 4.0)]


def test_leave_one_out_score_by_hand():
    # on the unit square of ln axes the candidate (20, 2) lies ln 2 from the first point in both axes
    points = score_points()
    shares = np.array([0.6, 0.3, 0.9])
    index_1, index_2 = [5.0, 80.0], [0.5, 8.0]
    score = bias.leave_one_out_score(points, shares, [20.0], [2.0], index_1, index_2, 3)
    span = math.log(16)
    distances = [math.hypot(math.log(2) / span, math.log(2) / span),
                 math.hypot(math.log(2) / span, math.log(2) / span),
                 math.hypot(math.log(2) / span, math.log(2) / span)]
    weights = [1 / d ** 2 for d in distances]
    assert score[0] == pytest.approx(sum(w * s for w, s in zip(weights, shares)) / sum(weights))
    nearest = bias.leave_one_out_score(points, shares, [11.0], [1.0], index_1, index_2, 1)
    assert nearest[0] == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(0.2, 0.9), (0.9, 0.2)])
def test_leave_one_out_score_follows_the_nearer_point(first, second):
    points = [plan.Point(10.0, 1.0), plan.Point(40.0, 4.0)]
    scores = bias.leave_one_out_score(points, np.array([first, second]), [11.0, 36.0], [1.1, 3.6],
                                      [5.0, 80.0], [0.5, 8.0], 2)
    assert (scores[0] < scores[1]) == (first < second)


def test_leave_one_out_score_needs_enough_points():
    with pytest.raises(fit.FitError, match="neighbours"):
        bias.leave_one_out_score(score_points(), np.array([0.5, np.nan, np.nan]), [20.0], [2.0], [5.0, 80.0],
                                 [0.5, 8.0], 2)


class Constant:
    def __init__(self, value):
        self.value = value

    def predict(self, slews, loads):
        return np.full(len(slews), self.value)


@pytest.mark.parametrize("first, second", [(100.0, 104.0), (104.0, 100.0)])
def test_disagreement_score_by_hand(first, second):
    # over the bound at the first model's value, 5 ps at 100 ps and 5.2 ps at 104 ps
    models = {key: Constant(first) for key in [("rise", "delay")]}
    others = {key: Constant(second) for key in [("rise", "delay")]}
    score = bias.disagreement_score(models, others, [50.0], [1.0])
    assert score[0] == pytest.approx(4.0 / (0.05 * first))


def test_disagreement_score_floor_and_worst_quantity():
    models = {("rise", "delay"): Constant(10.0), ("fall", "transition"): Constant(10.0)}
    others = {("rise", "delay"): Constant(11.0), ("fall", "transition"): Constant(8.5)}
    assert bias.disagreement_score(models, others, [50.0], [1.0])[0] == pytest.approx(1.5 / 2.0)


# a mean model biased in one quadrant

def gate_of(rows, models, score):
    task = characterise.reference_task("cell", "arc", rows, C_IN, S0, CONFIG["model"])
    data = characterise._bias_task((score, models, task, CONFIG["holdout"]))
    scorer = characterise.bias_scorer(models, rows, data, SLEWS, LOADS, CONFIG["holdout"], score)
    used = {holdout._key(point.slew, point.load) for point in POINTS}
    return holdout.gate_points(models, SLEWS, LOADS, used, CONFIG["holdout"]["spread_points"],
                               CONFIG["holdout"]["bias_points"], scorer)


def true_share(models, quantity, point):
    value = float(quantity(point.slew, point.load))
    return max(fit.relative_error(float(models[("rise", "delay")].predict([point.slew], [point.load])[0]), value),
               fit.relative_error(float(models[("rise", "transition")].predict([point.slew], [point.load])[0]),
                                  1.2 * value))


def test_biased_quadrant_found_by_bias_points_and_missed_by_spread_points():
    quantity = quadrant(4.0)
    rows = rows_of(quantity)
    models = fitted(rows)
    points = gate_of(rows, models, CONFIG["holdout"]["bias_score"])
    spread = [point for point in points if point.role == "gate spread"]
    biased = [point for point in points if point.role == "gate bias"]
    assert len(spread) == 2 and len(biased) == 2
    assert max(true_share(models, quantity, point) for point in spread) < 1
    assert max(true_share(models, quantity, point) for point in biased) > 1
