import numpy as np
import pytest

from exgp import characterise, fit, plan
from exgp.fit import FitError
from exgp.spice import Edge, Measured

pytestmark = pytest.mark.filterwarnings("ignore::sklearn.exceptions.ConvergenceWarning")

SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
REFERENCE = {"reference": [[0, [0, 3, 6]], [4, [0, 3, 6]], [5, [0, 2, 4, 6]], [6, [0, 1, 2, 4, 6]]]}
TRANSFER = {"reference": [[5, [0, 6]], [6, [0, 6]]], "largest_at_s0": False}
C_IN = 0.6
NEW_C_IN = 0.55
S0 = 20.0
RATIO = 0.9
# unseen points whose slew over the ratio stays inside the prior's fit range of 5 to 320 ps
UNSEEN = [(7.0, 0.5), (50.0, 3.3), (120.0, 9.0), (240.0, 17.0), (280.0, 1.0)]
OPTIONS = {"basis": "linear", "kernel_name": "matern52", "seed": 7, "restarts": 2}
TRANSFER_OPTIONS = {"kernel_name": "matern52", "seed": 7, "restarts": 2, "spread": 32, "shortest": 1.0}


def line(slope, slope_per_ps, offset, offset_per_ps):
    def quantity(slew, h):
        slew, h = np.asarray(slew, dtype=float), np.asarray(h, dtype=float)
        return (slope + slope_per_ps * slew) * h + offset + offset_per_ps * slew
    return quantity


DELAY = line(4.0, 0.02, 3.0, 0.05)
REFERENCE_POINTS = plan.reference_points(SLEWS, LOADS, S0, C_IN, REFERENCE)
NEW_POINTS = plan.reference_points(SLEWS, LOADS, S0, NEW_C_IN, TRANSFER)
# a plan whose slews over the ratio and loads in h stay inside the prior's fit range, where a scaled flavour is
# recovered exactly; NEW_POINTS reach past it at 320 ps and 23.04 fF
INSIDE_POINTS = plan.reference_points(SLEWS, LOADS, S0, NEW_C_IN, {"reference": [[4, [0, 5]], [5, [0, 5]]],
                                                                    "largest_at_s0": False})


def scaled(quantity):
    """the new flavour: the reference table with time and slew scaled by the ratio"""
    def new(slew, load):
        return RATIO * quantity(np.asarray(slew, dtype=float) / RATIO, np.asarray(load, dtype=float) / NEW_C_IN)
    return new


def corrected(slew, load):
    slew, h = np.asarray(slew, dtype=float), np.asarray(load, dtype=float) / NEW_C_IN
    return scaled(DELAY)(slew, load) + 6.0 + 0.04 * slew + 1.5 * h + 0.01 * slew * h


def reference_model(quantity=DELAY):
    slews, loads = [p.slew for p in REFERENCE_POINTS], [p.load for p in REFERENCE_POINTS]
    return fit.fit(slews, loads, quantity(slews, np.asarray(loads) / C_IN), C_IN, S0, **OPTIONS)


@pytest.fixture(scope="module")
def prior():
    return reference_model()


def transferred(prior, new, correction, points=INSIDE_POINTS, slew_axis="scaled"):
    slews, loads = [p.slew for p in points], [p.load for p in points]
    return fit.fit_transfer(slews, loads, new(slews, loads), prior, RATIO, NEW_C_IN, slew_axis=slew_axis,
                            correction=correction, **TRANSFER_OPTIONS)


def worst_error(model, new):
    return max(abs(model.predict([slew], [load])[0] / new(slew, load) - 1) for slew, load in UNSEEN)


def test_transfer_points():
    assert [(p.slew, p.load) for p in NEW_POINTS] == [
        (S0, NEW_C_IN), (S0, 4 * NEW_C_IN), (160, 0.36), (160, 23.04), (320, 0.36), (320, 23.04)]


@pytest.mark.parametrize("correction", ["none", "offset"])
def test_scaled_flavour_recovered(prior, correction):
    new = scaled(DELAY)
    model = transferred(prior, new, correction)
    for slew, load in UNSEEN:
        assert model.predict([slew], [load])[0] == pytest.approx(new(slew, load), rel=0.01)


def test_correction_recovers_added_plane(prior):
    with_correction = transferred(prior, corrected, "offset")
    for slew, load in UNSEEN:
        assert with_correction.predict([slew], [load])[0] == pytest.approx(corrected(slew, load), rel=0.01)
    without = transferred(prior, corrected, "none")
    assert worst_error(without, corrected) > 0.01
    assert worst_error(without, corrected) > worst_error(with_correction, corrected)


def test_transfer_arc_keeps_edges_apart():
    rise, fall = line(5.0, 0.03, 4.0, 0.04), line(3.0, 0.01, 2.0, 0.06)
    priors = {(edge, name): reference_model(lambda s, h, q=q, k=k: k * q(s, h))
              for edge, q in (("rise", rise), ("fall", fall)) for name, k in (("delay", 1), ("transition", 2))}
    rows = []
    for number, point in enumerate(INSIDE_POINTS):
        measured = []
        for input_rise, quantity in ((True, fall), (False, rise)):
            edge = Edge(f"p.{number}", "A", {}, input_rise, not input_rise, point.slew, point.load, 100.0, 0.5)
            value = float(scaled(quantity)(point.slew, point.load))
            measured.append(Measured(edge, {"delay": value, "transition": 2 * value}, 0))
        rows.append((point, *measured))
    models = fit.transfer_arc(rows, priors, RATIO, NEW_C_IN, correction="offset", **TRANSFER_OPTIONS)
    assert set(models) == set(priors)
    slew, load = UNSEEN[1]
    for (edge, name), model in models.items():
        expected = scaled(rise if edge == "rise" else fall)(slew, load) * (2 if name == "transition" else 1)
        assert model.predict([slew], [load])[0] == pytest.approx(expected, rel=0.01)


def test_too_few_points_refused(prior):
    with pytest.raises(FitError, match="too few"):
        transferred(prior, scaled(DELAY), "none", NEW_POINTS[:2])


def test_non_finite_value_refused(prior):
    slews, loads = [p.slew for p in NEW_POINTS], [p.load for p in NEW_POINTS]
    values = scaled(DELAY)(slews, loads)
    values[3] = np.inf
    with pytest.raises(FitError, match="not finite"):
        fit.fit_transfer(slews, loads, values, prior, RATIO, NEW_C_IN, **TRANSFER_OPTIONS)


@pytest.mark.parametrize("ratio", [0.0, -0.9])
def test_ratio_not_positive_refused(prior, ratio):
    slews, loads = [p.slew for p in NEW_POINTS], [p.load for p in NEW_POINTS]
    with pytest.raises(FitError, match="tau ratio"):
        fit.fit_transfer(slews, loads, scaled(DELAY)(slews, loads), prior, ratio, NEW_C_IN, **TRANSFER_OPTIONS)


def curved(slew, h):
    # bent in both axes, so that no plane in S and h stands in for a gain on it
    slew, h = np.asarray(slew, dtype=float), np.asarray(h, dtype=float)
    return DELAY(slew, h) + 3.0 * np.sqrt(slew * h)


def test_gain_correction_recovers_a_time_scale_that_tau_does_not_give():
    # the new corner is 0.8 of the prior on the prior's own slew axis, where tau gave 0.9
    prior = reference_model(curved)

    def slower(slew, load):
        return 0.8 * prior.predict(np.asarray(slew, dtype=float), np.asarray(load, dtype=float) / NEW_C_IN * C_IN) + 1.0
    points = plan.reference_points(SLEWS, LOADS, S0, NEW_C_IN, {"reference": [[0, [0, 5]], [4, [0, 5]], [5, [0, 3, 5]]],
                                                                "largest_at_s0": False})
    gain = transferred(prior, slower, "gain", points, "unscaled")
    for slew, load in UNSEEN:
        assert gain.predict([slew], [load])[0] == pytest.approx(slower(slew, load), rel=0.01)
    assert gain.terms[0] == pytest.approx(0.8 / RATIO - 1, abs=0.02)
    assert gain.terms[1] == pytest.approx(1.0, abs=0.05)


def test_gain_correction_with_too_few_points_refused(prior):
    with pytest.raises(FitError, match="too few for the gain correction"):
        transferred(prior, scaled(DELAY), "gain", NEW_POINTS[:5])


@pytest.mark.parametrize("slew_axis, correction", [("stretched", "none"), ("scaled", "plane")])
def test_unknown_axis_or_correction_refused(prior, slew_axis, correction):
    with pytest.raises(FitError, match="unknown slew axis"):
        transferred(prior, scaled(DELAY), correction, slew_axis=slew_axis)


# the prior inside its own fit range

def test_prior_range_is_that_of_its_fit_points(prior):
    assert prior.slew_range == (5.0, 320.0)
    assert prior.load_range == (0.36, 23.04)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_range_in_either_order(order):
    slews, loads = [40.0, 5.0, 320.0, 80.0][::order], [2.0, 23.04, 0.36, 1.0][::order]
    assert fit.fit_range(slews, loads) == ((5.0, 320.0), (0.36, 23.04))


@pytest.mark.parametrize("slew, load", [(5.0, 0.36), (320.0, 23.04), (5.0 * (1 + 1e-12), 23.04 * (1 - 1e-12)),
                                        (320.0, 0.36)])
def test_prior_evaluated_just_inside(prior, slew, load):
    assert prior.predict_inside([slew], [load])[0] == pytest.approx(prior.predict([slew], [load])[0])


@pytest.mark.parametrize("slew, load, axis", [(4.99, 1.0, "slew"), (320.01, 1.0, "slew"), (100.0, 0.3599, "load"),
                                              (100.0, 23.05, "load")])
def test_prior_refused_just_outside(prior, slew, load, axis):
    with pytest.raises(FitError, match=f"at {axis} .* outside"):
        prior.predict_inside([slew], [load])


def test_scaled_slew_held_at_the_end_of_the_prior_range(prior):
    model = transferred(prior, scaled(DELAY), "none")
    # 300 / 0.9 = 333 ps is past the prior's 320 ps; the prior is taken at 320 ps, not beyond
    load = 2.0
    expected = RATIO * prior.predict([320.0], [load / NEW_C_IN * C_IN])[0]
    assert model.scaled_prior([300.0], [load])[0] == pytest.approx(expected)
    assert model.scaled_prior([300.0], [load])[0] != pytest.approx(RATIO * DELAY(300.0 / RATIO, load / NEW_C_IN))


def test_unscaled_slew_axis_takes_the_prior_at_the_same_slew(prior):
    model = transferred(prior, scaled(DELAY), "none", slew_axis="unscaled")
    load = 2.0
    assert model.scaled_prior([100.0], [load])[0] == pytest.approx(
        RATIO * prior.predict([100.0], [load / NEW_C_IN * C_IN])[0])


def test_load_held_inside_the_prior_range(prior):
    # the largest new load in h lies past the prior's largest load, 23.04 / 0.55 * 0.6 = 25.1 fF
    model = transferred(prior, scaled(DELAY), "none", slew_axis="unscaled")
    assert model.scaled_prior([100.0], [23.04])[0] == pytest.approx(RATIO * prior.predict([100.0], [23.04])[0])


# flavours and tau

def test_counterpart():
    assert characterise.counterpart("NAND3xp33_ASAP7_75t_L/A/negative/B1_C1", "R") == \
        "NAND3xp33_ASAP7_75t_R/A/negative/B1_C1"


def effort_rows(roles=("h1", "h4", "s0max", "fit")):
    points = {"h1": plan.Point(S0, C_IN, "h1"), "h4": plan.Point(S0, 4 * C_IN, "h4"),
              "s0max": plan.Point(S0, 23.04, "s0max"), "fit": plan.Point(160.0, 0.36, "fit")}
    # output fall, output rise in ps
    delays = {"h1": (8.0, 10.0), "h4": (14.0, 22.0), "s0max": (90.0, 300.0), "fit": (40.0, 45.0)}
    rows = []
    for role in roles:
        point = points[role]
        measured = []
        for input_rise, value in zip((True, False), delays[role]):
            edge = Edge(f"{role}.{input_rise}", "A", {}, input_rise, not input_rise, point.slew, point.load, 100.0,
                        0.5)
            measured.append(Measured(edge, {"delay": value, "transition": 3 * value}, 0))
        rows.append((point, *measured))
    return rows


def test_effort_tau():
    # fall (14 - 8) / 3 = 2, rise (22 - 10) / 3 = 4
    assert characterise.effort_tau(effort_rows(), S0) == pytest.approx(3.0)


@pytest.mark.parametrize("missing", ["h1", "h4"])
def test_effort_tau_needs_both_efforts(missing):
    roles = [role for role in ("h1", "h4", "s0max", "fit") if role != missing]
    with pytest.raises(FitError, match="h = 1 and h = 4"):
        characterise.effort_tau(effort_rows(roles), S0)
