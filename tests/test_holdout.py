import math
from collections import Counter

import numpy as np
import pytest

from exgp import fit, holdout, liberty
from exgp.holdout import Compared, HoldoutError
from exgp.kit import flavour_of
from exgp.plan import Point
from exgp.spice import Edge, Measured

ARC = "INVx2_ASAP7_75t_R/A/negative/only"
DEFAULT = "NAND3xp33_ASAP7_75t_R/C/negative/default"
INDEX_1 = [10, 20, 40]
INDEX_2 = [1, 2, 4]
# corners of the cell 20..40 ps by 2..4 fF are 17, 23, 27 and 37
VALUES = np.array([[10, 12, 16],
                   [14, 17, 23],
                   [22, 27, 37]], dtype=float)
TABLES = {name: VALUES + 100 * number for number, (name, _, _) in enumerate(liberty.TABLES)}


def compared(ngspice, table, model=None):
    return Compared(ARC, "gate centre", 280.0, 1.8, "rise", "delay", ngspice, model, table)


def measured(point, input_rise, delay, transition):
    # a negative-unate arc: the output moves against the input
    edge = Edge("h.0", "A", {}, input_rise, not input_rise, point.slew, point.load, 100.0, 0.5)
    return Measured(edge, {"delay": delay, "transition": transition}, 0)


def row(point, fall_delay, fall_transition, rise_delay, rise_transition):
    return point, measured(point, True, fall_delay, fall_transition), measured(point, False, rise_delay, rise_transition)


class Constant:
    def __init__(self, value):
        self.value = value

    def predict(self, slews, loads):
        return np.full(len(slews), self.value)


def constant_models(values):
    return {key: Constant(value) for key, value in values.items()}


# gate bound

@pytest.mark.parametrize("ngspice, inside, past", [
    (200.0, 209.9, 210.1),
    (10.0, 11.99, 12.01),
    (-1.0, 0.99, 1.01),
])
def test_bound_on_table_and_model(ngspice, inside, past):
    # 5% of 200 ps is 10 ps; at 10 ps and at -1 ps the 2 ps floor holds
    for value, passes in ((inside, True), (past, False), (2 * ngspice - inside, True), (2 * ngspice - past, False)):
        assert (compared(ngspice, value, ngspice).share <= 1) == passes
        assert (compared(ngspice, ngspice, value).share <= 1) == passes


def test_share_is_larger_of_model_and_table():
    item = compared(200.0, 206.0, 192.0)
    assert item.table_share == pytest.approx(0.6)
    assert item.model_share == pytest.approx(0.8)
    assert item.share == pytest.approx(0.8)
    assert compared(200.0, 192.0, 206.0).share == pytest.approx(0.8)


# worst

def test_worst_takes_largest_share():
    small, middle, large = compared(200.0, 205.0), compared(10.0, 11.0), compared(10.0, 13.0)
    assert holdout.worst([small, middle, large]) is large
    assert holdout.worst([large, middle, small]) is large


def test_worst_counts_the_model():
    table, model = compared(10.0, 13.0, 10.0), compared(10.0, 10.0, 14.0)
    assert holdout.worst([table, model]) is model
    assert holdout.worst([model, table]) is model


def test_worst_of_nothing_fails():
    with pytest.raises(HoldoutError):
        holdout.worst([])


# slowest side state

SIDE_POINTS = [Point(30.0, 1.5, "gate centre"), Point(15.0, 3.0, "gate spread")]


def side(values, points=SIDE_POINTS):
    return [row(point, *numbers) for point, numbers in zip(points, values)]


FIRST = [(10.0, 30.0, 20.0, 15.0), (40.0, 12.0, 8.0, 50.0)]
SECOND = [(12.0, 25.0, 18.0, 16.0), (35.0, 14.0, 9.0, 45.0)]
SLOWEST = [(12.0, 30.0, 20.0, 16.0), (40.0, 14.0, 9.0, 50.0)]


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_slowest_takes_largest_per_point_and_edge(order):
    merged = holdout.slowest([side(values) for values in order])
    assert [point for point, _, _ in merged] == SIDE_POINTS
    for (_, rising, falling), (fall_delay, fall_transition, rise_delay, rise_transition) in zip(merged, SLOWEST):
        assert not rising.edge.output_rise and falling.edge.output_rise
        assert rising.values == {"delay": fall_delay, "transition": fall_transition}
        assert falling.values == {"delay": rise_delay, "transition": rise_transition}


def test_slowest_refuses_different_points():
    moved = [SIDE_POINTS[0], Point(15.0, 3.5, "gate spread")]
    with pytest.raises(HoldoutError):
        holdout.slowest([side(FIRST), side(SECOND, moved)])


@pytest.mark.parametrize("longer", [0, 1])
def test_slowest_refuses_a_point_run_by_one_side_only(longer):
    extra = SIDE_POINTS + [Point(60.0, 3.0, "random")]
    sides = [side(FIRST), side(FIRST)]
    sides[longer] = side(FIRST + [(50.0, 20.0, 10.0, 60.0)], extra)
    with pytest.raises(HoldoutError):
        holdout.slowest(sides)


# compare

ABOVE_TABLE = {("rise", "delay"): 20.0, ("rise", "transition"): 120.0,
               ("fall", "delay"): 220.0, ("fall", "transition"): 330.0}


def off_grid_row():
    return row(Point(25.0, 2.5, "random"), ABOVE_TABLE[("fall", "delay")], ABOVE_TABLE[("fall", "transition")],
               ABOVE_TABLE[("rise", "delay")], ABOVE_TABLE[("rise", "transition")])


def test_compare_without_result_fails():
    with pytest.raises(HoldoutError):
        holdout.compare(ARC, constant_models(ABOVE_TABLE), TABLES, INDEX_1, INDEX_2, [])


@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
def test_compare_refuses_missing_measurement(bad):
    point = Point(25.0, 2.5, "random")
    with pytest.raises(HoldoutError):
        holdout.compare(ARC, constant_models(ABOVE_TABLE), TABLES, INDEX_1, INDEX_2,
                        [row(point, 220.0, 330.0, 20.0, bad)])


def test_compare_table_is_bilinear_off_grid():
    # u = (25 - 20) / 20 = 0.25, v = (2.5 - 2) / 2 = 0.25
    # 0.5625 * 17 + 0.1875 * 27 + 0.1875 * 23 + 0.0625 * 37 = 21.25, plus 100 per table
    expected = {("rise", "delay"): 21.25, ("rise", "transition"): 121.25,
                ("fall", "delay"): 221.25, ("fall", "transition"): 321.25}
    predicted = {key: value + 1.0 for key, value in ABOVE_TABLE.items()}
    results = holdout.compare(ARC, constant_models(predicted), TABLES, INDEX_1, INDEX_2, [off_grid_row()])
    assert len(results) == 4
    for item in results:
        key = (item.edge, item.quantity)
        assert (item.arc, item.role, item.slew, item.load) == (ARC, "random", 25.0, 2.5)
        assert item.table == pytest.approx(expected[key])
        assert item.ngspice == ABOVE_TABLE[key]
        assert item.model == predicted[key]
        assert item.table_share == pytest.approx(fit.relative_error(expected[key], ABOVE_TABLE[key]))


def test_compare_default_arc_decided_by_table():
    results = holdout.compare(DEFAULT, None, TABLES, INDEX_1, INDEX_2, [off_grid_row()])
    for item in results:
        assert item.model is None and item.model_share == 0
        assert item.share == item.table_share
    # 21.25 against 20 ps is 0.625 of the 2 ps bound, 321.25 against 330 ps is 0.530 of 16.5 ps
    worst = holdout.worst(results)
    assert (worst.edge, worst.quantity) == ("rise", "delay")
    assert worst.share == pytest.approx(0.625)


# holdout file

def written_file(folder):
    results = holdout.compare(ARC, constant_models(ABOVE_TABLE), TABLES, INDEX_1, INDEX_2, [off_grid_row()])
    results += holdout.compare(DEFAULT, None, TABLES, INDEX_1, INDEX_2, [off_grid_row()])
    path = folder / "holdout.tt.csv"
    holdout.write_csv(path, lambda arc: flavour_of(arc.split("/")[0]), results)
    return path, results


def test_holdout_file_reads_back(tmp_path):
    path, results = written_file(tmp_path)
    rows = holdout.read_csv(path)
    assert len(rows) == len(results)
    for item, line in zip(results, rows):
        assert (line["flavour"], line["cell"], line["arc"]) == ("R", item.arc.split("/")[0], item.arc)
        assert (line["edge"], line["quantity"], line["role"]) == (item.edge, item.quantity, item.role)
        assert float(line["ngspice_ps"]) == pytest.approx(item.ngspice)
        assert float(line["table_ps"]) == pytest.approx(item.table)
        assert line["model_ps"] == ("" if item.model is None else f"{item.model:.4f}")


def drop_last_field(text):
    lines = text.splitlines(keepends=True)
    lines[1] = lines[1].rstrip("\n").rsplit(",", 1)[0] + "\n"
    return "".join(lines)


def garble(field):
    def edit(text):
        lines = text.splitlines(keepends=True)
        values = lines[1].rstrip("\n").split(",")
        values[holdout.FIELDS.index(field)] = "2l.25"
        lines[1] = ",".join(values) + "\n"
        return "".join(lines)
    return edit


@pytest.mark.parametrize("edit", [
    lambda text: "",
    drop_last_field,
    garble("slew_ps"),
    garble("ngspice_ps"),
    garble("table_ps"),
    garble("model_ps"),
], ids=["empty", "field missing", "garbled slew", "garbled ngspice", "garbled table", "garbled model"])
def test_bad_holdout_file_fails(tmp_path, edit):
    path, _ = written_file(tmp_path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(HoldoutError):
        holdout.read_csv(path)


def test_missing_holdout_file_fails(tmp_path):
    with pytest.raises(HoldoutError):
        holdout.read_csv(tmp_path / "holdout.tt.csv")


# gate points

GATE_SLEWS = [10.0, 20.0, 40.0, 80.0]
GATE_LOADS = [0.5, 1.0, 2.0, 4.0]
LAST_SLEW_CENTRES = [Point(60.0, 0.75, "gate centre"), Point(60.0, 3.0, "gate centre")]


class Spread:
    """prediction and predictive deviation set per point, 100 ps and none elsewhere"""

    def __init__(self, points):
        self.points = points

    def _look(self, slews, loads, position):
        return np.array([self.points.get((float(s), float(c)), (100.0, 0.0))[position] for s, c in zip(slews, loads)])

    def predict(self, slews, loads):
        return self._look(slews, loads, 0)

    def residual(self, slews, loads, return_std=False):
        deviation = self._look(slews, loads, 1)
        return (np.zeros(len(deviation)), deviation) if return_std else np.zeros(len(deviation))


def spread_models(points):
    # the deviation sits on one of the four models only
    return {("rise", "delay"): Spread({}), ("rise", "transition"): Spread({}),
            ("fall", "delay"): Spread({}), ("fall", "transition"): Spread(points)}


def spread_of(points):
    return [(point.slew, point.load) for point in points[2:]]


def test_gate_points_hold_last_slew_centres():
    points = holdout.gate_points(spread_models({}), GATE_SLEWS, GATE_LOADS, set(), 4)
    assert points[:2] == LAST_SLEW_CENTRES
    assert len(points) == 6
    assert all(point.role == "gate spread" for point in points[2:])


# on the 4 by 4 grid the last-slew centres sit at positions (2.5, 0.5) and (2.5, 2.5); these points keep a grid
# interval from both
LOCATIONS = [(20.0, 1.0), (10.0, 2.0), (15.0, 3.0), (30.0, 3.0)]


@pytest.mark.parametrize("deviations", [[9.0, 7.0, 5.0, 3.0], [3.0, 5.0, 7.0, 9.0]])
def test_gate_points_spread_by_deviation(deviations):
    # at 100 ps the bound is 5 ps
    spread = {location: (100.0, deviation) for location, deviation in zip(LOCATIONS, deviations)}
    points = holdout.gate_points(spread_models(spread), GATE_SLEWS, GATE_LOADS, set(), 2)
    ranked = sorted(LOCATIONS, key=lambda location: -spread[location][1])
    assert points[:2] == LAST_SLEW_CENTRES
    assert spread_of(points) == ranked[:2]


def test_gate_points_never_a_plan_point():
    spread = {(40.0, 2.0): (100.0, 50.0), (60.0, 3.0): (100.0, 40.0), (20.0, 1.0): (100.0, 9.0),
              (15.0, 3.0): (100.0, 7.0)}
    used = {holdout._key(40.0, 2.0), holdout._key(10.0, 0.5)}
    points = holdout.gate_points(spread_models(spread), GATE_SLEWS, GATE_LOADS, used, 2)
    assert points[:2] == LAST_SLEW_CENTRES
    assert spread_of(points) == [(20.0, 1.0), (15.0, 3.0)]
    everything = holdout.gate_points(spread_models(spread), GATE_SLEWS, GATE_LOADS, used, 100)
    keys = [holdout._key(point.slew, point.load) for point in everything]
    assert len(keys) == len(set(keys)) and not used & set(keys)


@pytest.mark.parametrize("small, large", [((20.0, 1.0), (10.0, 2.0)), ((10.0, 2.0), (20.0, 1.0))])
def test_gate_points_rank_over_the_bound(small, large):
    # 0.4 ps at 0.2 ps is 0.2 of its 2 ps bound and 6 ps at 60 ps is 2 of its 3 ps bound;
    # over the prediction alone they would rank the other way, 2 against 0.1
    spread = {small: (0.2, 0.4), large: (60.0, 6.0)}
    points = holdout.gate_points(spread_models(spread), GATE_SLEWS, GATE_LOADS, set(), 2)
    assert spread_of(points) == [large, small]


def test_spread_points_keep_a_grid_interval_from_the_centres():
    # (40, 2), (80, 4) and (80, 0.5) lie half an interval from a last-slew centre
    spread = {(40.0, 2.0): (100.0, 50.0), (80.0, 4.0): (100.0, 40.0), (80.0, 0.5): (100.0, 30.0),
              (20.0, 1.0): (100.0, 9.0), (10.0, 4.0): (100.0, 8.0)}
    points = holdout.gate_points(spread_models(spread), GATE_SLEWS, GATE_LOADS, set(), 2)
    assert spread_of(points) == [(20.0, 1.0), (10.0, 4.0)]


def bias_table(scores):
    """a bias score set per point, zero elsewhere"""
    return lambda slews, loads: np.array([scores.get((float(s), float(c)), 0.0) for s, c in zip(slews, loads)])


def bias_of(points):
    return [(point.slew, point.load) for point in points if point.role == "gate bias"]


@pytest.mark.parametrize("first, second", [(3.0, 2.0), (2.0, 3.0)])
def test_bias_points_ranked_by_score(first, second):
    scores = {(20.0, 1.0): first, (10.0, 2.0): second, (15.0, 3.0): 1.0}
    points = holdout.gate_points(spread_models({}), GATE_SLEWS, GATE_LOADS, set(), 2, 2, bias_table(scores))
    expected = [(20.0, 1.0), (10.0, 2.0)] if first > second else [(10.0, 2.0), (20.0, 1.0)]
    assert bias_of(points) == expected
    assert len(points) == 6 and points[:2] == LAST_SLEW_CENTRES


def test_bias_points_keep_a_grid_interval_from_centres_and_each_other():
    # (40, 2) is half an interval from a centre, (20, 1.5) half an interval from (20, 1)
    scores = {(40.0, 2.0): 9.0, (20.0, 1.0): 8.0, (15.0, 1.5): 7.0, (10.0, 4.0): 6.0}
    points = holdout.gate_points(spread_models({}), GATE_SLEWS, GATE_LOADS, set(), 2, 2, bias_table(scores))
    assert bias_of(points) == [(20.0, 1.0), (10.0, 4.0)]


def test_bias_point_never_repeats_a_spread_point():
    spread = {(20.0, 1.0): (100.0, 50.0)}
    scores = {(20.0, 1.0): 9.0, (10.0, 4.0): 1.0}
    points = holdout.gate_points(spread_models(spread), GATE_SLEWS, GATE_LOADS, set(), 1, 1, bias_table(scores))
    assert spread_of(points)[0] == (20.0, 1.0) and bias_of(points) == [(10.0, 4.0)]


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_bias_score_not_finite_fails(bad):
    scores = {(20.0, 1.0): bad}
    with pytest.raises(holdout.HoldoutError, match="bias score"):
        holdout.gate_points(spread_models({}), GATE_SLEWS, GATE_LOADS, set(), 2, 2, bias_table(scores))


def test_bias_score_of_wrong_length_fails():
    with pytest.raises(holdout.HoldoutError, match="bias score"):
        holdout.gate_points(spread_models({}), GATE_SLEWS, GATE_LOADS, set(), 2, 2, lambda slews, loads: np.ones(3))


# acceptance points

SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76]


def random_part(points):
    return [point for point in points if point.role == "random"]


def test_acceptance_points_follow_the_seed():
    first = holdout.acceptance_points(SLEWS, LOADS, 12, 9001)
    assert holdout.acceptance_points(SLEWS, LOADS, 12, 9001) == first
    assert random_part(holdout.acceptance_points(SLEWS, LOADS, 12, 9002)) != random_part(first)


def test_acceptance_points_off_grid():
    points = random_part(holdout.acceptance_points(SLEWS, LOADS, 12, 9001))
    assert len(points) == 12
    for point in points:
        assert SLEWS[0] < point.slew < SLEWS[-1] and LOADS[0] < point.load < LOADS[-1]
        assert min(abs(math.log(point.slew / slew)) for slew in SLEWS) > 0.049
        assert min(abs(math.log(point.load / load)) for load in LOADS) > 0.049


def test_acceptance_points_hold_last_interval_centres():
    points = holdout.acceptance_points(SLEWS, LOADS, 12, 9001)
    slew_centres = [7.5, 15, 30, 60, 120, 240]
    load_centres = [0.54, 1.08, 2.16, 4.32]
    expected = {holdout._key(240, load) for load in load_centres} | {holdout._key(slew, 4.32) for slew in slew_centres}
    assert len(expected) == 9
    found = Counter(holdout._key(point.slew, point.load) for point in points)
    assert all(found[key] == 1 for key in expected)
    others = [point for point in points if point.role != "random"]
    assert {holdout._key(point.slew, point.load) for point in others} == expected and len(others) == 9
