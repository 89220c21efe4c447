import pytest

from exgp import bias_study, flow, holdout, plan

METHODS = bias_study.METHODS


def figure(worst, largest, name="A/x"):
    """one arc state's figures with the largest share per method"""
    item = {"arc": name, "mode": "reference", "dev_points": 10, "worst": worst, "worst_at": (100.0, 1.0)}
    for method in METHODS:
        item[method] = {"points": 12 if method == "acceptance" else 2, "largest": largest.get(method, 0.1),
                        "found": largest.get(method, 0.1) > 1}
    return item


def test_summary_counts_misses_found_per_point():
    figures = [figure(1.3, {"disagreement": 1.3, "spread": 0.5}), figure(1.1, {"leave_one_out": 1.05}),
               figure(0.8, {"disagreement": 0.8})]
    rows = {row["method"]: row for row in bias_study.summary(figures)}
    assert rows["disagreement"]["missed"] == 2 and rows["disagreement"]["found"] == 1
    assert rows["disagreement"]["points"] == 6 and rows["disagreement"]["per_point"] == pytest.approx(1 / 6)
    assert rows["leave_one_out"]["found"] == 1 and rows["spread"]["found"] == 0
    assert rows["acceptance"]["points"] == 36
    # capture: 1.3/1.3, 0.1/1.1, 0.8/0.8
    assert rows["disagreement"]["capture"] == pytest.approx((1.0 + 0.1 / 1.1 + 1.0) / 3)


def test_a_miss_just_at_the_bound_is_not_found():
    rows = {row["method"]: row for row in bias_study.summary([figure(1.0, {"disagreement": 1.0})])}
    assert rows["disagreement"]["missed"] == 0 and rows["disagreement"]["found"] == 0


def choice_rows(first, second, capture=(0.5, 0.5)):
    return [{"method": "centres", "per_point": 9.0, "capture": 1.0},
            {"method": "leave_one_out", "per_point": first, "capture": capture[0]},
            {"method": "disagreement", "per_point": second, "capture": capture[1]},
            {"method": "acceptance", "per_point": 9.0, "capture": 1.0}]


@pytest.mark.parametrize("first, second, expected", [(0.2, 0.1, "leave_one_out"), (0.1, 0.2, "disagreement")])
def test_choice_by_misses_per_point_in_both_orders(first, second, expected):
    assert bias_study.choose(choice_rows(first, second)) == expected


@pytest.mark.parametrize("capture, expected", [((0.6, 0.5), "leave_one_out"), ((0.5, 0.6), "disagreement")])
def test_tie_broken_by_capture_in_both_orders(capture, expected):
    assert bias_study.choose(choice_rows(0.0, 0.0, capture)) == expected


def test_choice_without_both_scores_fails():
    with pytest.raises(flow.FlowError, match="every bias score"):
        bias_study.choose([row for row in choice_rows(0.1, 0.2) if row["method"] != "disagreement"])


def test_arc_figures_take_the_points_of_each_method():
    shares = {holdout._key(10.0, 1.0): 0.4, holdout._key(20.0, 2.0): 1.2, holdout._key(40.0, 4.0): 0.9}
    chosen = {method: [plan.Point(10.0, 1.0)] for method in METHODS}
    chosen["disagreement"] = [plan.Point(10.0, 1.0), plan.Point(20.0, 2.0)]
    item = bias_study.arc_figures("A/x", chosen, shares, "reference")
    assert item["worst"] == 1.2 and item["worst_at"] == (20.0, 2.0)
    assert item["disagreement"] == {"points": 2, "largest": 1.2, "found": True}
    assert item["spread"] == {"points": 1, "largest": 0.4, "found": False}


def test_arc_figures_refuse_a_point_outside_the_development_set():
    chosen = {method: [plan.Point(10.0, 1.0)] for method in METHODS}
    chosen["spread"] = [plan.Point(15.0, 1.0)]
    with pytest.raises(flow.FlowError, match="spread point at 15 ps"):
        bias_study.arc_figures("A/x", chosen, {holdout._key(10.0, 1.0): 0.4}, "reference")


def test_arc_figures_without_development_points_fail():
    with pytest.raises(flow.FlowError, match="no development point"):
        bias_study.arc_figures("A/x", {}, {}, "reference")


def test_misses_of_the_acceptance_points_that_the_gate_passes_over():
    figures = [figure(1.3, {"acceptance": 1.3}, "A/found_by_acceptance_only"),
               figure(1.3, {"acceptance": 1.3, "spread": 1.2}, "A/found_by_both"),
               figure(1.3, {"acceptance": 1.3, "leave_one_out": 1.2}, "A/found_by_the_other_score")]
    assert bias_study.unmatched(figures, "disagreement") == ["A/found_by_acceptance_only",
                                                             "A/found_by_the_other_score"]


def test_development_set_holds_every_gate_candidate():
    slews, loads = [5.0, 10.0, 20.0, 40.0], [0.5, 1.0, 2.0, 4.0]
    used = {holdout._key(10.0, 1.0)}
    settings = {"random_points": 4, "random_points_last_slew": 4, "dev_seed": 4501}
    keys = {holdout._key(point.slew, point.load) for point in bias_study.dev_points(slews, loads, used, settings)}
    candidates = {holdout._key(*point) for point, _ in holdout.candidate_points(slews, loads)}
    assert candidates - used <= keys and not used & keys


def test_a_whole_gate_finds_what_any_of_its_points_find():
    figures = [figure(1.3, {"spread_four": 1.2}, "A/by_the_third_spread_point"),
               figure(1.3, {"disagreement": 1.2}, "A/by_the_score"),
               figure(1.3, {"centres": 1.1}, "A/by_a_centre")]
    rows = {row["method"]: row for row in bias_study.summary(figures)}
    assert rows["gate with four spread points"]["found"] == 2
    assert rows["gate with disagreement"]["found"] == 2
    assert rows["gate with leave_one_out"]["found"] == 1
    assert rows["gate with disagreement"]["points"] == 18
