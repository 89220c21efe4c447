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
    with pytest.raises(CornersError, match="no kit median at ss"):
        corners.kit_median({"figures": {"kit_median_error_ff_plain_pct": 2.5}}, "ss")


def test_missing_run_report_fails(tmp_path):
    (tmp_path / "reports").mkdir()
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"kit_median_error_tt_plain_pct": 2.0}}))
    with pytest.raises(CornersError, match="run.tt.json: cannot read"):
        corners.markdown(["tt"], str(tmp_path), str(report), "made-up")
