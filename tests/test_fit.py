import dataclasses

import numpy as np
import pytest

from exgp import fit, plan
from exgp.fit import FitError
from exgp.spice import Edge, Measured

pytestmark = pytest.mark.filterwarnings("ignore::sklearn.exceptions.ConvergenceWarning")

SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
REFERENCE = {"reference": [[0, [0, 3, 6]], [4, [0, 3, 6]], [5, [0, 2, 4, 6]], [6, [0, 1, 2, 4, 6]]]}
C_IN = 0.6
S0 = 20.0
UNSEEN = [(7.0, 0.5), (50.0, 3.3), (120.0, 9.0), (240.0, 17.0), (300.0, 1.0)]
OPTIONS = {"basis": "linear", "kernel_name": "matern52", "seed": 7, "restarts": 2}


def line(slope, slope_per_ps, offset, offset_per_ps):
    def quantity(slew, load):
        slew, load = np.asarray(slew, dtype=float), np.asarray(load, dtype=float)
        return (slope + slope_per_ps * slew) * load / C_IN + offset + offset_per_ps * slew
    return quantity


DELAY = line(4.0, 0.02, 3.0, 0.05)
POINTS = plan.reference_points(SLEWS, LOADS, S0, C_IN, REFERENCE)


def fitted(quantity, points=POINTS):
    slews, loads = [p.slew for p in points], [p.load for p in points]
    return fit.fit(slews, loads, quantity(slews, loads), C_IN, S0, **OPTIONS)


def test_recovers_unseen_points():
    model = fitted(DELAY)
    for slew, load in UNSEEN:
        assert model.predict([slew], [load])[0] == pytest.approx(DELAY(slew, load), rel=0.01)


def test_effort_line_through_h1_and_h4():
    def curved(slew, load):
        return DELAY(slew, load) + 0.05 * (np.asarray(load) / C_IN) ** 2
    model = fitted(curved)
    first, fourth = curved(S0, C_IN), curved(S0, 4 * C_IN)
    assert model.s0(S0) == pytest.approx((fourth - first) / 3)
    assert model.backbone(S0, C_IN) == pytest.approx(first)
    assert model.backbone(S0, 4 * C_IN) == pytest.approx(fourth)


def test_exchanged_s0_s1_predicts_differently():
    model = fitted(DELAY)
    exchanged = dataclasses.replace(model, s0_ref=model.s1_ref, s1_ref=model.s0_ref,
                                    slope_terms=model.offset_terms, offset_terms=model.slope_terms)
    slew, load = UNSEEN[2]
    assert fit.relative_error(exchanged.predict([slew], [load])[0], DELAY(slew, load)) > 1


def test_fit_arc_keeps_edges_apart():
    rise, fall = line(5.0, 0.03, 4.0, 0.04), line(3.0, 0.01, 2.0, 0.06)
    rows = []
    for number, point in enumerate(POINTS):
        measured = []
        for input_rise, quantity in ((True, fall), (False, rise)):
            edge = Edge(f"p.{number}", "A", {}, input_rise, not input_rise, point.slew, point.load, 100.0, 0.5)
            value = float(quantity(point.slew, point.load))
            measured.append(Measured(edge, {"delay": value, "transition": 2 * value}, 0))
        rows.append((point, *measured))
    models = fit.fit_arc(rows, C_IN, S0, OPTIONS["basis"], OPTIONS["kernel_name"], OPTIONS["seed"],
                         OPTIONS["restarts"])
    slew, load = UNSEEN[1]
    for (edge, name), model in models.items():
        expected = (rise if edge == "rise" else fall)(slew, load) * (2 if name == "transition" else 1)
        assert model.predict([slew], [load])[0] == pytest.approx(expected, rel=0.01)


def test_too_few_points_refused():
    with pytest.raises(FitError, match="too few"):
        fitted(DELAY, POINTS[:3])


def test_non_finite_value_refused():
    slews, loads = [p.slew for p in POINTS], [p.load for p in POINTS]
    values = DELAY(slews, loads)
    values[5] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fit.fit(slews, loads, values, C_IN, S0, **OPTIONS)


@pytest.mark.parametrize("role", ["h1", "h4"])
def test_missing_effort_point_refused(role):
    with pytest.raises(FitError, match="h = 1 and h = 4"):
        fitted(DELAY, [point for point in POINTS if point.role != role])


@pytest.mark.parametrize("reference, inside, past", [
    (100.0, 104.99, 105.01),
    (10.0, 11.99, 12.01),
])
def test_relative_error_bound(reference, inside, past):
    assert fit.relative_error(inside, reference) < 1
    assert fit.relative_error(past, reference) > 1
    assert fit.relative_error(2 * reference - past, reference) > 1
