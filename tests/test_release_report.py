import json

import pytest

from exgp import release_report
from exgp.release_report import ReportError

SIGNOFF = {
    "verdict": "OPEN", "not_run": [], "figures": {"kit_median_error_tt_plain_pct": 2.26},
    "checks": {
        "liberty": {"status": "open", "items": [
            {"name": "BUFx2_ASAP7_75t_R/tt/present", "status": "fail", "text": "not in the lib",
             "pending": "not characterised yet"},
            {"name": "INVx2_ASAP7_75t_R/tt/present", "status": "pass", "text": ""}]},
        "arcs": {"status": "fail", "items": [
            {"name": "NOR2x1_ASAP7_75t_R/A", "status": "fail", "text": "cell_rise | 3 ps"},
            {"name": "INVx2_ASAP7_75t_R/A", "status": "pass", "text": ""}]},
    },
}


def write(path, content):
    path.write_text(json.dumps(content) if not isinstance(content, str) else content)
    return str(path)


def test_signoff_summary_counts_and_open_items(tmp_path):
    summary = release_report.signoff_summary(write(tmp_path / "report.json", SIGNOFF))
    assert summary["verdict"] == "OPEN"
    assert summary["checks"] == [("liberty", "open", {"fail": 1, "pass": 1}), ("arcs", "fail", {"fail": 1, "pass": 1})]
    assert summary["open"] == [("liberty", "BUFx2_ASAP7_75t_R/tt/present", "fail, on the pending list", "not in the lib"),
                               ("arcs", "NOR2x1_ASAP7_75t_R/A", "fail", "cell_rise | 3 ps")]


@pytest.mark.parametrize("content", ["{", {"verdict": "OPEN"}, {"verdict": "OPEN", "figures": {}, "checks": {
    "arcs": {"status": "pass", "items": [{"name": "x"}]}}}])
def test_garbled_signoff_report_fails(tmp_path, content):
    with pytest.raises(ReportError):
        release_report.signoff_summary(write(tmp_path / "report.json", content))


def test_missing_signoff_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        release_report.signoff_summary(str(tmp_path / "report.json"))


def run_summary(first, second):
    return {"corner": "tt", "written": ["INVx2_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R"],
            "run_cells": ["INVx2_ASAP7_75t_R", "NOR2x1_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_L", "BUFx2_ASAP7_75t_R"],
            "kept_cells": {},
            "cells": {"INVx2_ASAP7_75t_R": {"gate": {"INVx2_ASAP7_75t_R/A/negative/only/tt": {"share": first}}},
                      "NOR2x1_ASAP7_75t_R": {"gate": {"NOR2x1_ASAP7_75t_R/A/negative/B0/tt": {"share": second},
                                                      "NOR2x1_ASAP7_75t_R/B/negative/A0/tt": {"share": 0.1}}},
                      "NAND3xp33_ASAP7_75t_L": {"gate": {"NAND3xp33_ASAP7_75t_L/A/negative/B1_C1/tt":
                                                         {"share": 0.2}}}}}


@pytest.mark.parametrize("first, second, worst", [(0.4, 0.7, "NOR2x1_ASAP7_75t_R/A/negative/B0/tt"),
                                                  (0.7, 0.4, "INVx2_ASAP7_75t_R/A/negative/only/tt")])
def test_worst_holdout_share_in_both_orders(tmp_path, first, second, worst):
    (tmp_path / "reports").mkdir()
    write(tmp_path / "reports" / "run.tt.json", run_summary(first, second))
    rows = release_report.holdout_shares(str(tmp_path))
    assert rows == [("tt", "R", 0.7, worst), ("tt", "L", 0.2, "NAND3xp33_ASAP7_75t_L/A/negative/B1_C1/tt"),
                    ("tt", "left out", None, "BUFx2_ASAP7_75t_R, NAND3xp33_ASAP7_75t_L")]


def test_build_without_a_run_fails(tmp_path):
    with pytest.raises(ReportError, match="no run.CORNER.json"):
        release_report.holdout_shares(str(tmp_path))


def test_garbled_run_summary_fails(tmp_path):
    (tmp_path / "reports").mkdir()
    write(tmp_path / "reports" / "run.tt.json", {"corner": "tt", "cells": {}})
    with pytest.raises(ReportError, match="not a run summary"):
        release_report.holdout_shares(str(tmp_path))


def test_report_without_a_kit_median_fails(tmp_path):
    (tmp_path / "reports").mkdir()
    write(tmp_path / "reports" / "run.tt.json", run_summary(0.4, 0.7))
    report = write(tmp_path / "report.json", dict(SIGNOFF, figures={}))
    with pytest.raises(ReportError, match="no kit median"):
        release_report.markdown({"asap7": str(tmp_path)}, {"asap7": report}, {"a": "0" * 64}, 0.0, 60.0, (2, 8), "abc",
                                "test")


def test_report_holds_each_section(tmp_path):
    (tmp_path / "reports").mkdir()
    write(tmp_path / "reports" / "run.tt.json", run_summary(0.4, 0.7))
    report = write(tmp_path / "report.json", SIGNOFF)
    text = release_report.markdown({"asap7": str(tmp_path)}, {"asap7": report}, {"exgp/kit.py": "0" * 64}, 0.0,
                                   5400.0, (2, 8), "abc1234", "test")
    assert "commit abc1234" in text and "on 2 of the 8 cores of the machine" in text and "90.0 minutes" in text
    assert "| asap7 | verdict | SIGNOFF OPEN | not run: none |" in text
    assert "| asap7 | kit_median_error_tt_plain_pct | 2.26 |" in text
    assert "| asap7 | arcs | NOR2x1_ASAP7_75t_R/A | fail | cell_rise / 3 ps |" in text
    assert "| asap7 | tt | R | 0.700 | NOR2x1_ASAP7_75t_R/A/negative/B0/tt |" in text
    assert text.endswith("```\n") and "0" * 64 + "  exgp/kit.py" in text
