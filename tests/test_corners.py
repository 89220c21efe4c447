import json

import pytest

from exgp import corners, holdout
from exgp.corners import CornersError


def write_holdout(path, shares):
    rows = [",".join(holdout.FIELDS)]
    for flavour, edge, share in shares:
        rows.append(f"{flavour},INVx2_ASAP7_75t_{flavour},INVx2_ASAP7_75t_{flavour}/A/negative/only,gate,20,1,{edge},"
                    f"delay,10,10,10,{share},{share}")
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_median_per_flavour_and_edge(tmp_path, order):
    shares = [("R", "rise", 0.1), ("R", "rise", 0.7), ("R", "rise", 0.3), ("R", "fall", 0.2)][::order]
    write_holdout(tmp_path / "holdout.tt.csv", shares)
    found = corners.holdout_rows(tmp_path / "holdout.tt.csv")
    assert found[("R", "rise")] == (0.7, 0.3, 3)
    assert found[("R", "fall")] == (0.2, 0.2, 1)


def test_points_per_arc_state():
    run = {"cells": {"A": {"fit_points": {"a": 23, "b": 29}, "holdout_points": {"a": 8, "b": 35}},
                     "B": {"fit_points": {"c": 23}, "holdout_points": {"c": 20}}}}
    assert corners.points(run) == [(23, 25.0, 29), (8, 21.0, 35)]
    with pytest.raises(CornersError):
        corners.points({"cells": {}})
    with pytest.raises(CornersError):
        corners.points({"cells": {"A": {"fit_points": {"a": 23}}}})


def test_kit_median_must_be_in_the_report():
    assert corners.kit_median({"figures": {"kit_median_error_ff_plain_pct": 2.5}}, "ff") == 2.5
    assert corners.kit_median({"figures": {"kit_median_error_tt_extracted_pct": 6.1}}, "tt") == 6.1
    written = {"checks": {"liberty": {"items": [{"name": "ss/present", "status": "pass"}]}}}
    with pytest.raises(CornersError, match="0 kit medians at ss"):
        corners.kit_median({"figures": {"kit_median_error_ff_plain_pct": 2.5}, **written}, "ss")
    with pytest.raises(CornersError, match="no liberty items"):
        corners.kit_median({"figures": {"kit_median_error_ff_plain_pct": 2.5}}, "ss")
    with pytest.raises(CornersError, match="2 kit medians at tt"):
        corners.kit_median({"figures": {"kit_median_error_tt_plain_pct": 2.5, "kit_median_error_tt_extracted_pct": 6.1}},
                           "tt")
    with pytest.raises(CornersError, match="no kit median"):
        corners.kit_median({"figures": {"kit_median_error_tt_plain_pct": "n/a"}}, "tt")


def test_corner_left_out_whole_has_no_kit_median():
    report = {"figures": {"kit_median_error_tt_extracted_pct": 6.1},
              "checks": {"liberty": {"items": [{"name": "ff/present", "status": "open"},
                                               {"name": "ss/present", "status": "fail"}]}}}
    assert corners.kit_median(report, "ff") is None and corners.kit_median(report, "ss") is None
    assert corners.median_text(None) == "left out (signoff/pending)" and corners.median_text(6.111) == "6.11"
    assert corners.kit_median(report, "tt") == 6.1


def test_missing_run_report_fails(tmp_path):
    (tmp_path / "reports").mkdir()
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"kit_median_error_tt_plain_pct": 2.0}}))
    with pytest.raises(CornersError, match="run.tt.json: cannot read"):
        corners.markdown(["tt"], str(tmp_path), str(report), "made-up")


def run_with_modes():
    # L: two arc states tried transfer, one passed with 10 fit and 6 holdout points, one fell back to 23 fit points
    # of which 13 new, with 6 holdout points of the transfer and 8 of its own; R in reference mode
    states = {
        "INVx2_ASAP7_75t_L/A/negative/only": {"first": "transfer", "final": "transfer", "transfer_fit_points": 10,
                                              "fit_points": 10, "new_fit_points": 10, "transfer_holdout_points": 0},
        "NOR2x1_ASAP7_75t_L/A/negative/B0": {"first": "transfer", "final": "reference", "transfer_fit_points": 10,
                                             "fit_points": 23, "new_fit_points": 13, "transfer_holdout_points": 6},
        "INVx2_ASAP7_75t_R/A/negative/only": {"first": "reference", "final": "reference", "transfer_fit_points": 0,
                                              "fit_points": 23, "new_fit_points": 23, "transfer_holdout_points": 0},
    }
    cells = {"INVx2_ASAP7_75t_L": {"holdout_points": {"INVx2_ASAP7_75t_L/A/negative/only": 6}},
             "NOR2x1_ASAP7_75t_L": {"holdout_points": {"NOR2x1_ASAP7_75t_L/A/negative/B0": 8}},
             "INVx2_ASAP7_75t_R": {"holdout_points": {"INVx2_ASAP7_75t_R/A/negative/only": 30}}}
    return {"arc_state_modes": states, "cells": cells, "ngspice_cpu_seconds_by_flavour": {"L": 120.4, "R": 300.0}}


def test_transfer_rows_by_hand():
    rows = corners.transfer_rows("ff", run_with_modes(), {"ngspice_cpu_seconds_by_flavour": {"L": 250.0, "R": 300.0}})
    assert rows == ["| ff | L | 1 of 2 | 10.0 + 6.0 | 23.0 (13.0 new) + 14.0 | none | 120 | 250 |",
                    "| ff | R | not tried | none | none | 23.0 + 30.0 | 300 | 300 |"]


def test_transfer_rows_without_a_reference_run_say_so():
    rows = corners.transfer_rows("ff", run_with_modes(), None)
    assert rows[0].endswith("| 120 | no reference-mode run given |")


@pytest.mark.parametrize("drop, message", [
    ("arc_state_modes", "has no modes per arc state"),
    ("ngspice_cpu_seconds_by_flavour", "has no ngspice CPU seconds by flavour"),
])
def test_transfer_rows_need_their_sections(drop, message):
    run = run_with_modes()
    del run[drop]
    with pytest.raises(CornersError, match=message):
        corners.transfer_rows("ff", run, None)


def test_transfer_rows_refuse_a_garbled_mode_entry():
    run = run_with_modes()
    del run["arc_state_modes"]["INVx2_ASAP7_75t_L/A/negative/only"]["final"]
    with pytest.raises(CornersError, match="arc state INVx2_ASAP7_75t_L/A/negative/only has no complete mode entry"):
        corners.transfer_rows("ff", run, None)


def test_reference_run_without_the_flavour_fails():
    with pytest.raises(CornersError, match="reference-mode run at ff has no ngspice CPU seconds of L"):
        corners.transfer_rows("ff", run_with_modes(), {"ngspice_cpu_seconds_by_flavour": {"R": 300.0}})


def test_transfer_rows_refuse_an_arc_state_of_no_known_flavour():
    run = run_with_modes()
    run["arc_state_modes"]["INVx2_ASAP7_75t_XL/A/negative/only"] = dict(
        run["arc_state_modes"]["INVx2_ASAP7_75t_R/A/negative/only"])
    with pytest.raises(CornersError, match="arc state INVx2_ASAP7_75t_XL/A/negative/only has no complete mode entry"):
        corners.transfer_rows("ff", run, None)
