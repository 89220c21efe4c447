"""the split by cell, the mode verdict, the recall counts and the planted bumps"""
import tomllib
from pathlib import Path

import numpy as np
import pytest

import test_bias
from exgp import bias_study, characterise, holdout, kit, plan, recall, split

pytestmark = pytest.mark.filterwarnings("ignore::sklearn.exceptions.ConvergenceWarning")

ROOT = Path(__file__).parent.parent
CONFIG = tomllib.loads((ROOT / "configs" / "asap7.toml").read_text())
ASAP7 = kit.cell_names("asap7", CONFIG["run"]["cells"], CONFIG["run"]["flavours"])
SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]
C_IN, S0 = test_bias.C_IN, test_bias.S0


# split

def test_split_halves_every_flavour_and_puts_every_kind_in_both():
    halves = split.halves(ASAP7, 5101)
    assert set(halves) == set(ASAP7)
    for flavour in CONFIG["run"]["flavours"]:
        mine = [cell for cell in ASAP7 if kit.flavour_of(cell) == flavour]
        assert sum(halves[cell] == split.CHOOSING for cell in mine) == 3
    for kind in CONFIG["run"]["cells"]:
        assert {halves[kit.cell_name("asap7", kind, flavour)] for flavour in CONFIG["run"]["flavours"]} == \
               {split.CHOOSING, split.HELD_OUT}


def test_split_keeps_the_side_states_of_a_cell_together():
    halves = split.halves(ASAP7, 5101)
    cell = "AOI22xp5_ASAP7_75t_L"
    names = [f"{cell}/B2/negative/A10_A20_B11", f"{cell}/B2/negative/A11_A20_B11", f"{cell}/B2/negative/A10_A21_B11"]
    assert {split.half_of(halves, name) for name in names} == {halves[cell]}


def test_split_is_fixed_by_its_seed():
    assert split.halves(ASAP7, 5101) == split.halves(list(reversed(ASAP7)), 5101)
    assert any(split.halves(ASAP7, 5101) != split.halves(ASAP7, seed) for seed in (5102, 5103, 5104))


def test_split_of_one_flavour_halves_its_cells():
    cells = kit.cell_names("sky130hd", ["inv_2", "nand3_1", "nor2_1", "a22oi_1", "xor2_1", "maj3_1"], ["hd"])
    halves = split.halves(cells, 5201)
    assert sorted(halves.values()).count(split.CHOOSING) == 3


def test_split_of_the_configuration_ignores_the_cells_a_command_runs():
    halves = split.of_config(CONFIG)
    assert halves == split.halves(ASAP7, CONFIG["study"]["recall"]["split_seed"])


def test_split_refuses_no_cell_two_kits_and_an_unknown_cell():
    with pytest.raises(split.SplitError, match="no cell"):
        split.halves([], 1)
    with pytest.raises(split.SplitError, match="more than one kit"):
        split.halves(["INVx2_ASAP7_75t_R", "sky130_fd_sc_hd__inv_2"], 1)
    with pytest.raises(split.SplitError, match="in neither half"):
        split.half_of(split.halves(ASAP7, 5101), "nokit_inv/A/negative/only")


# verdict and recall counts

@pytest.mark.parametrize("transfer, reference, expected", [(3, 2, "reference"), (2, 2, "transfer"), (1, 2, "transfer"),
                                                           (2, 1, "reference"), (2, 3, "transfer")])
def test_verdict_against_reference_mode_on_the_same_arc_states(transfer, reference, expected):
    assert recall.verdict(transfer, reference) == expected


def test_verdict_refuses_a_negative_count():
    with pytest.raises(recall.RecallError):
        recall.verdict(-1, 0)


def test_recall_under_twenty_cases_is_not_measured():
    assert recall.recall_text(19, 19).startswith("not measured (19 of 19 cases")
    assert recall.recall_text(19, 20) == "0.95 (19 of 20 cases)"
    with pytest.raises(recall.RecallError):
        recall.recall_text(3, 2)


def figure(arc, mode, half, worst, flagged, reference_worst=None, flavour="L"):
    item = {"arc": arc, "mode": mode, "half": half, "worst": worst, "flagged": flagged, "flavour": flavour}
    if reference_worst is not None:
        item["reference_worst"] = reference_worst
    return item


@pytest.mark.parametrize("order", [1, -1])
def test_verdicts_count_the_fallback_of_a_flagged_transfer(order):
    figures = [figure("a", "transfer", split.HELD_OUT, 1.5, True, 0.5),    # flagged: falls back, passes
               figure("b", "transfer", split.HELD_OUT, 1.2, False, 0.6),   # unflagged transfer miss
               figure("c", "transfer", split.HELD_OUT, 0.9, False, 1.1),   # reference misses, transfer holds
               figure("d", "transfer", split.HELD_OUT, 1.4, True, 1.3),    # flagged, and reference misses too
               figure("e", "transfer", split.CHOOSING, 2.0, False, 0.1),   # the other half
               figure("f", "reference", split.HELD_OUT, 1.5, False, flavour="R")][::order]
    rows = bias_study.verdicts(figures)
    assert rows == {"L": {"judged": 4, "transfer": 2, "reference": 2, "verdict": "transfer"}}
    figures.append(figure("g", "transfer", split.HELD_OUT, 1.01, False, 0.99))
    assert bias_study.verdicts(figures)["L"]["verdict"] == "reference"


def test_held_out_recall_counts_misses_and_flags_of_that_half():
    figures = [figure("a", "transfer", split.HELD_OUT, 1.5, True, 0.5),
               figure("b", "transfer", split.HELD_OUT, 1.2, False, 0.6),
               figure("c", "transfer", split.HELD_OUT, 0.4, True, 0.6),
               figure("d", "transfer", split.CHOOSING, 1.4, True, 1.3),
               figure("e", "reference", split.HELD_OUT, 1.0, True, flavour="R")]
    assert bias_study.held_out(figures) == {"reference": {"judged": 1, "missed": 0, "flagged": 0},
                                            "transfer": {"judged": 3, "missed": 2, "flagged": 1}}


def gate_item(arc, mode, largest):
    item = {"arc": arc, "mode": mode}
    for method in bias_study.METHODS:
        item[method] = {"points": 2, "largest": largest.get(method, 0.1), "found": largest.get(method, 0.1) > 1}
    return item


def test_run_gate_adds_the_acceptance_points_past_half_the_bound_of_a_transfer():
    below = [gate_item("a", "transfer", {"spread": 0.5, "acceptance": 1.2}), gate_item("b", "transfer", {})]
    assert bias_study.run_flagged(below, "disagreement", False) == {"a": False, "b": False}
    above = [gate_item("a", "transfer", {"spread": 0.51, "acceptance": 1.2}), gate_item("b", "transfer", {})]
    assert bias_study.run_flagged(above, "disagreement", False) == {"a": True, "b": False}
    # the same in reference mode only on the acceptance sample
    reference = [gate_item("a", "reference", {"spread": 0.9, "acceptance": 1.2})]
    assert bias_study.run_flagged(reference, "disagreement", False) == {"a": False}
    assert bias_study.run_flagged(reference, "disagreement", True) == {"a": True}
    # the bias-ranked points of the other score are not the gate's
    other = [gate_item("a", "reference", {"leave_one_out": 1.2})]
    assert bias_study.run_flagged(other, "disagreement", False) == {"a": False}
    assert bias_study.run_flagged(other, "leave_one_out", False) == {"a": True}


def test_tally_counts_only_counted_bumps():
    gates = {"small": None, "large": None}
    cases = [("a", (0, 0), True, {"small": (True, 6), "large": (True, 8)}),
             ("a", (0, 1), True, {"small": (False, 6), "large": (True, 8)}),
             ("a", (0, 2), False, {"small": (True, 6), "large": (True, 8)})]
    assert recall.tally(cases, gates) == {"small": {"cases": 2, "found": 1, "points": 6.0},
                                          "large": {"cases": 2, "found": 2, "points": 8.0}}


# bumps

def test_bump_is_one_at_the_cell_centre_and_local():
    i, j = 2, 3
    centre = (np.sqrt(SLEWS[i] * SLEWS[i + 1]), np.sqrt(LOADS[j] * LOADS[j + 1]))
    assert recall.bump([centre[0]], [centre[1]], SLEWS, LOADS, (i, j))[0] == pytest.approx(1.0)
    corner = recall.bump([SLEWS[i]], [LOADS[j]], SLEWS, LOADS, (i, j))[0]
    assert corner == pytest.approx(np.exp(-1.0))
    assert recall.bump([SLEWS[i + 2]], [LOADS[j]], SLEWS, LOADS, (i, j))[0] < 0.02
    with pytest.raises(recall.RecallError, match="outside"):
        recall.bump([10.0], [1.0], SLEWS, LOADS, (6, 0))


def truth(slew, load):
    return test_bias.backbone(slew, load)


def rows_at(points):
    return test_bias.rows_of(truth, points)


def test_raised_rows_add_the_height_times_the_bound_at_the_centre():
    i, j = 5, 0
    point = plan.Point(np.sqrt(SLEWS[i] * SLEWS[i + 1]), np.sqrt(LOADS[j] * LOADS[j + 1]))
    (_, rising, _), = recall.raised(rows_at([point]), SLEWS, LOADS, (i, j))
    value = float(truth(point.slew, point.load))
    assert rising.values["delay"] == pytest.approx(value + 1.2 * max(0.05 * value, 2.0))
    assert rising.values["transition"] == pytest.approx(1.2 * value + 1.2 * max(0.06 * value, 2.0))


def planted(cell):
    fit_points = plan.reference_points(SLEWS, LOADS, S0, C_IN, CONFIG["plan"])
    used = {holdout._key(p.slew, p.load) for p in fit_points}
    dev = holdout.dense_points(SLEWS, LOADS, used)
    task = characterise.reference_task("X", "X_ASAP7_75t_R/A/negative/only", rows_at(fit_points), C_IN, S0,
                                       CONFIG["model"])
    settings = dict(CONFIG["holdout"], dev_seed=4501)
    gates = {"today": (2, False), "four bias": (4, False)}
    return recall.planted_case(("X_ASAP7_75t_R/A/negative/only/tt", cell, task, rows_at(fit_points), rows_at(dev),
                                (SLEWS, LOADS), SLEWS, LOADS, used, settings, "disagreement", [], gates))


def test_bump_on_fit_points_is_absorbed_and_not_counted():
    # cell (5, 0) holds the plan's points at slew positions 5 and 5.5 and loads 0 and 1: the refit follows the bump
    _, _, counted, _ = planted((5, 0))
    assert not counted


def test_bump_between_fit_points_is_counted():
    # cell (1, 4) lies between the plan's slews at positions 0 and 4, away from every fit point
    _, _, counted, flagged = planted((1, 4))
    assert counted
    assert set(flagged) == {"today", "four bias"}
    assert flagged["four bias"][1] >= flagged["today"][1]


def test_planted_gate_point_outside_the_development_set_fails():
    fit_points = plan.reference_points(SLEWS, LOADS, S0, C_IN, CONFIG["plan"])
    used = {holdout._key(p.slew, p.load) for p in fit_points}
    task = characterise.reference_task("X", "X", rows_at(fit_points), C_IN, S0, CONFIG["model"])
    settings = dict(CONFIG["holdout"], dev_seed=4501)
    few = rows_at([plan.Point(SLEWS[3], LOADS[3])])
    with pytest.raises(recall.RecallError, match="not in the development set"):
        recall.planted_case(("X/tt", (1, 4), task, rows_at(fit_points), few, (SLEWS, LOADS), SLEWS, LOADS, used,
                             settings, "disagreement", [], {"today": (2, False)}))


# the bias score over the choosing halves of several corners

def bias_csv(path, rows):
    header = ["arc", "mode", "half", "dev_points", "worst", "worst_slew_ps", "worst_load_ff", "worst_value", "flagged",
              "reference_worst"] + [f"{m}_{f}" for m in bias_study.METHODS for f in ("points", "largest", "found")]
    lines = [",".join(header)]
    for arc, half, worst, found in rows:
        values = [arc, "transfer", half, "100", f"{worst}", "10", "1", "x", "0", ""]
        for method in bias_study.METHODS:
            hit = method in found
            values += ["2", f"{worst if hit else 0.5}", "1" if hit else "0"]
        lines.append(",".join(values))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_pooled_choice_over_corners_takes_the_choosing_halves_alone(tmp_path, order):
    first = bias_csv(tmp_path / "a.csv", [("a", split.CHOOSING, 1.2, {"disagreement"}),
                                          ("b", split.HELD_OUT, 1.3, {"leave_one_out"}),
                                          ("c", split.HELD_OUT, 1.3, {"leave_one_out"})])
    second = bias_csv(tmp_path / "b.csv", [("d", split.CHOOSING, 1.1, {"leave_one_out"}),
                                           ("e", split.CHOOSING, 1.1, {"disagreement"})])
    table, choice, _, _ = bias_study.pooled_choice([first, second][::order])
    assert choice == "disagreement"
    rows = {row["method"]: row for row in table}
    assert rows["disagreement"]["found"] == 2 and rows["leave_one_out"]["found"] == 1
    assert rows["disagreement"]["missed"] == 3


def test_bias_csv_missing_garbled_or_without_the_half_fails(tmp_path):
    with pytest.raises(bias_study.flow.FlowError, match="No such file"):
        bias_study.read_figures(tmp_path / "none.csv")
    garbled = bias_csv(tmp_path / "g.csv", [("a", split.CHOOSING, 1.2, set())])
    garbled.write_text(garbled.read_text().replace("1.2,", "high,", 1))
    with pytest.raises(bias_study.flow.FlowError, match="line 2 is not a row"):
        bias_study.read_figures(garbled)
    unsure = bias_csv(tmp_path / "u.csv", [("a", split.CHOOSING, 1.2, {"disagreement"})])
    text = unsure.read_text().splitlines()
    unsure.write_text("\n".join([text[0], text[1].rsplit(",", 1)[0] + ",yes"]) + "\n")
    with pytest.raises(bias_study.flow.FlowError, match="_found 'yes'"):
        bias_study.read_figures(unsure)
    other = bias_csv(tmp_path / "h.csv", [("a", split.HELD_OUT, 1.2, set())])
    with pytest.raises(bias_study.flow.FlowError, match="no arc state of the choosing half"):
        bias_study.read_figures(other)
    wrong = bias_csv(tmp_path / "w.csv", [("a", "both", 1.2, set())])
    with pytest.raises(bias_study.flow.FlowError, match="half 'both'"):
        bias_study.read_figures(wrong)


@pytest.mark.parametrize("order", [1, -1])
def test_pooled_choice_takes_only_a_score_that_finds_the_omitted_miss(tmp_path, order):
    # leave_one_out finds two misses and disagreement one, but only disagreement finds the miss of the omit list
    first = bias_csv(tmp_path / "a.csv", [("a", split.CHOOSING, 1.2, {"leave_one_out"}),
                                          ("b", split.CHOOSING, 1.3, {"leave_one_out"}),
                                          ("omitted", split.CHOOSING, 1.3, {"disagreement"})])
    paths = [first, bias_csv(tmp_path / "b.csv", [("d", split.CHOOSING, 0.5, set())])][::order]
    assert bias_study.pooled_choice(paths)[1] == "leave_one_out"
    _, choice, present, finding = bias_study.pooled_choice(paths, ["omitted", "elsewhere"])
    assert (choice, present, finding) == ("disagreement", ["omitted"], ["disagreement"])
    # when no score finds it, every score stands and the count per point decides
    lost = bias_csv(tmp_path / "c.csv", [("a", split.CHOOSING, 1.2, {"leave_one_out"}),
                                         ("omitted", split.CHOOSING, 1.3, set())])
    assert bias_study.pooled_choice([lost], ["omitted"])[1:] == ("leave_one_out", ["omitted"], [])
