import tomllib

import pytest

from exgp import flow, plan, transfer_study

SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]


def project():
    with open("configs/asap7.toml", "rb") as handle:
        return tomllib.load(handle)


def row(flavour, name, points, share, median=0.5):
    # flavour, plan, slew axis, correction, points, within-bound share, median worst, largest worst, arc states
    return (flavour, name, "unscaled", "offset", points, share, median, 2.0, 28)


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_fewest_points_that_reach_the_share(order):
    rows = [row("L", "A", 6, 0.79), row("L", "C", 10, 0.80), row("L", "D", 12, 0.95)][::order]
    assert transfer_study.choose(rows, "L", 0.8, 12)[1] == "C"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_between_equal_points_takes_the_larger_share(order):
    rows = [row("L", "D", 12, 0.85), row("L", "E", 12, 0.90)][::order]
    assert transfer_study.choose(rows, "L", 0.8, 12)[1] == "E"


@pytest.mark.parametrize("order", [1, -1])
def test_choice_between_equal_shares_takes_the_smaller_median(order):
    rows = [row("L", "D", 12, 0.9, 0.6), row("L", "E", 12, 0.9, 0.4)][::order]
    assert transfer_study.choose(rows, "L", 0.8, 12)[1] == "E"


def test_no_choice_below_the_share_or_over_the_count():
    rows = [row("L", "A", 6, 0.79), row("L", "F", 13, 1.0), row("SL", "A", 6, 1.0)]
    assert transfer_study.choose(rows, "L", 0.8, 12) is None
    assert transfer_study.choose(rows, "L", 0.8, 13)[1] == "F"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_counts_within_the_bound_per_flavour(order):
    items = [("x", "L", 0.5, "", 6, "choosing"), ("y", "L", 1.0, "", 6, "choosing"), ("z", "L", 1.01, "", 6, "held-out"),
             ("w", "SL", 3.0, "", 6, "held-out")]
    results = {("A", "unscaled", "offset"): items[::order]}
    rows = transfer_study.summary(results, ["L", "SL"])
    assert rows[0] == ("L", "A", "unscaled", "offset", 6, 2 / 3, 1.0, 1.01, 3)
    assert rows[1] == ("SL", "A", "unscaled", "offset", 6, 0.0, 3.0, 3.0, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_of_one_half_counts_its_arc_states_alone(order):
    items = [("x", "L", 0.5, "", 6, "choosing"), ("y", "L", 1.0, "", 6, "choosing"), ("z", "L", 1.01, "", 6, "held-out"),
             ("w", "SL", 3.0, "", 6, "held-out")]
    results = {("A", "unscaled", "offset"): items[::order]}
    choosing = transfer_study.summary(results, ["L", "SL"], "choosing")
    assert choosing == [("L", "A", "unscaled", "offset", 6, 1.0, 0.75, 1.0, 2)]
    held = transfer_study.summary(results, ["L", "SL"], "held-out")
    assert held[0] == ("L", "A", "unscaled", "offset", 6, 0.0, 1.01, 1.01, 1)
    # a plan that holds on the choosing half is chosen whatever the held-out half does
    assert transfer_study.choose(choosing, "L", 0.8, 12)[1] == "A"
    assert transfer_study.choose(held, "L", 0.8, 12) is None


def test_development_set_holds_the_reference_plan_and_every_transfer_plan():
    config = project()
    config["study"]["transfer"]["random_points"] = 12
    config["study"]["transfer"]["random_points_last_slew"] = 12
    points = transfer_study.dev_points(SLEWS, LOADS, 20, 0.6, config)
    keys = {(round(p.slew, 6), round(p.load, 6)) for p in points}
    assert len(keys) == len(points)
    for placement in config["transfer"]["plans"].values():
        for point in plan.transfer_points(SLEWS, LOADS, 20, 0.6, placement):
            assert (round(point.slew, 6), round(point.load, 6)) in keys
    # 23 plan points, of which 19 lie on the grid (the effort line and the two points at the midpoint of the last
    # slew interval are off it), 49 grid points, 6 + 6 - 1 centres of the last slew and last load interval, 24
    # random points
    assert len(points) == 23 - 19 + 49 + 11 + 24
    assert sum(1 for p in points if p.role == "dev" and p.slew > 160) >= 12


def test_development_set_draws_with_its_own_seed():
    config = project()
    first = transfer_study.dev_points(SLEWS, LOADS, 20, 0.6, config)
    config["study"]["transfer"]["dev_seed"] += 2
    second = transfer_study.dev_points(SLEWS, LOADS, 20, 0.6, config)
    drawn = ("random", "dev")
    assert [p for p in first if p.role not in drawn] == [p for p in second if p.role not in drawn]
    assert [p for p in first if p.role in drawn] != [p for p in second if p.role in drawn]


def test_missing_plan_point_in_the_development_set_fails():
    case = transfer_study.Case("X_ASAP7_75t_L/A/negative/only", "L", "choosing", SLEWS, LOADS, 0.6, 20,
                               [(plan.Point(20, 0.6, "h1"), None, None)], {}, 1.0)
    with pytest.raises(flow.FlowError, match="lacks the plan point at 20 ps, 2.4 fF"):
        transfer_study.arc_worst(case, [[6, [0]]], "unscaled", "none", {})
