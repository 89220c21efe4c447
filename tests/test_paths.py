import math
import shutil

import pytest

from conftest import CASES
from exgp import effort, mapping, path
from exgp.path import PathError

CHECKS = CASES / "path_checks"
LIBRARY = "liberty/exgp_asap7sc7p5t_R_tt.lib"


@pytest.fixture(scope="module")
def chain():
    case = path.load_case(CHECKS / "chain.toml")
    stages = path.trace(case, {"R": path.read_library(CHECKS / "exgp_asap7sc7p5t_R_tt.lib")})
    report = effort.read_report(CHECKS / "effort.tt.csv")
    flavours = path.read_flavours(CHECKS / "effort_flavours.tt.csv")
    return case, stages, path.figures(stages, path.stage_efforts(stages, report), flavours, case.load)


def lecture_stages(count, effort_per_stage):
    stages, efforts, c_in = [], [], 1.0
    for number in range(count):
        stage = path.Stage(f"u{number}", "INVx2_ASAP7_75t_R", "R", "A", "Y", f"n{number}", {}, "negative_unate", "",
                           c_in, c_on=c_in * effort_per_stage)
        stages.append(stage)
        efforts.append({"arc": "inverter", "g_rise": 1.0, "g_fall": 1.0, "p_rise": 1.0, "p_fall": 1.0})
        c_in *= effort_per_stage
    return stages, efforts


# logical effort

def test_chain_against_hand_calculation(chain):
    case, stages, result = chain
    assert [stage.instance for stage in stages] == ["u1", "u2", "u3"]
    assert [(item["h"], item["b"]) for item in result.rows] == [(1.5, 3.0), (2.0, 1.0), (4.0, 1.0)]
    assert result.G == pytest.approx(5 / 3)
    assert (result.B, result.H) == (3.0, 4.0)
    assert result.F == pytest.approx(20.0) == pytest.approx(math.prod(item["f"] for item in result.rows))
    assert result.D_F == pytest.approx(1.5 + 10 / 3 + 4)
    assert result.P == pytest.approx(5.0)
    assert result.estimate == pytest.approx(3.0 * (1.5 + 10 / 3 + 4 + 5))
    assert result.stage_effort == pytest.approx(20 ** (1 / 3))
    assert result.best_count == pytest.approx(math.log(20) / math.log(3.5911), rel=1e-4)

    # each stage's own output edge: fall, rise, fall for a rising input
    assert result.estimates["rise"] == pytest.approx(3.0 * (0.9 * 1.5 + 1.05 + 1.5 * 2 + 3.2 + 0.9 * 4 + 1.05))
    assert result.estimates["fall"] == pytest.approx(3.0 * (1.1 * 1.5 + 0.95 + 11 / 6 * 2 + 2.8 + 1.1 * 4 + 0.95))


@pytest.mark.parametrize("count, delay", [(1, 65.0), (2, 18.0), (3, 15.0)])
def test_lecture_stage_counts(count, delay):
    stages, efforts = lecture_stages(count, 64 ** (1 / count))
    result = path.figures(stages, efforts, {"R": {"tau": 1.0, "p_inv": 1.0}}, 64.0)
    assert result.F == pytest.approx(64.0)
    assert result.D == pytest.approx(delay)
    assert result.best_count == pytest.approx(3.25, abs=0.01)


def test_rho():
    assert path.optimal_effort(1.0) == pytest.approx(3.59, abs=0.005)
    assert path.optimal_effort(0.0) == pytest.approx(math.e)
    with pytest.raises(PathError):
        path.optimal_effort(-0.1)


def test_flavours_carried_to_first_tau():
    stages, efforts = lecture_stages(2, 4.0)
    stages[1].flavour = "L"
    result = path.figures(stages, efforts, {"R": {"tau": 2.0, "p_inv": 1.0}, "L": {"tau": 1.0, "p_inv": 0.8}}, 16.0)
    assert [item["g"] for item in result.rows] == [1.0, 0.5]
    assert result.estimate == pytest.approx(2.0 * (4 + 1) + 1.0 * (4 + 1))


# cases

def write_case(folder, text, verilog=None):
    (folder / "chain.toml").write_text(text)
    (folder / "chain.v").write_text(verilog or (CHECKS / "chain.v").read_text())
    return folder / "chain.toml"


@pytest.mark.parametrize("field", ["input", "output", "slew_ps", "load_ff", "levels"])
def test_case_missing_field_fails(tmp_path, field):
    lines = (CHECKS / "chain.toml").read_text().splitlines()
    if field == "levels":
        text = "\n".join(lines[:lines.index("[levels]")])
    else:
        text = "\n".join(line for line in lines if not line.startswith(f"{field} "))
    with pytest.raises(PathError, match=f"field {field} missing"):
        path.load_case(write_case(tmp_path, text))


@pytest.mark.parametrize("change, message", [
    (("slew_ps = 20", "slew_ps = 20\nsize = 2"), "unknown field size"),
    (("one = 1", "one = 2"), "not 0 or 1"),
    (("one = 1", ""), "exactly the side inputs"),
    (("load_ff = 4", "load_ff = -4"), "must be positive"),
])
def test_garbled_case_fails(tmp_path, change, message):
    text = (CHECKS / "chain.toml").read_text().replace(*change)
    with pytest.raises(PathError, match=message):
        path.load_case(write_case(tmp_path, text))


@pytest.mark.parametrize("change, message", [
    (("INVx2_ASAP7_75t_R u3", "INVx4_ASAP7_75t_R u3"), "which no written library holds"),
    (("INVx2_ASAP7_75t_R u3", "INVx2_ASAP7_75t_L u3"), "which no written library holds"),
    ((".C(one), .Y(n2)", ".C(held), .Y(n2));\n  wire held;\n  INVx2_ASAP7_75t_R b2 (.A(one), .Y(held)"),
     "side pin u2/C is on held"),
    (("(.A(n2), .Y(y))", "(.A(n2))"), "its cell has A, Y"),
    (("u3 (.A(n2)", "u3 (.A(n9)"), "undeclared net n9"),
    (("endmodule", ""), "not exactly one module"),
    ((".Y(branch));", ".Y(branch))"), "without a semicolon"),
    (("b1 (.A(n1)", "b1 (.A n1"), "connection does not parse"),
])
def test_bad_netlist_fails(tmp_path, change, message):
    verilog = (CHECKS / "chain.v").read_text().replace(*change)
    case_path = write_case(tmp_path, (CHECKS / "chain.toml").read_text(), verilog)
    with pytest.raises(PathError, match=message):
        case = path.load_case(case_path)
        path.trace(case, {"R": path.read_library(CHECKS / "exgp_asap7sc7p5t_R_tt.lib")})


def test_unsensitised_side_fails(tmp_path):
    text = (CHECKS / "chain.toml").read_text().replace("one = 1", "one = 0")
    case = path.load_case(write_case(tmp_path, text))
    with pytest.raises(PathError, match="u2 NAND3xp33_ASAP7_75t_R is not sensitised from B"):
        path.trace(case, {"R": path.read_library(CHECKS / "exgp_asap7sc7p5t_R_tt.lib")})


def test_arc_missing_from_report_fails(chain):
    case, stages, result = chain
    report = effort.read_report(CHECKS / "effort.tt.csv")
    del report["NAND3xp33_ASAP7_75t_R/B/negative/A1_C1"]
    with pytest.raises(PathError, match="0 rows of the effort report"):
        path.stage_efforts(stages, report)


def test_side_state_names():
    assert path.side_state("AOI22xp5_ASAP7_75t_R/A1/negative/A21_B10_B20") == {"A2": 1, "B1": 0, "B2": 0}
    assert path.side_state("INVx2_ASAP7_75t_R/A/negative/only") == {}
    with pytest.raises(PathError):
        path.side_state("INVx2_ASAP7_75t_R/A/negative/A")


def test_every_case_traces_on_the_written_cells():
    library = path.read_library(LIBRARY)
    for name in ("every_kind", "branching"):
        case = path.load_case(path.resolve_case(name))
        stages = path.trace(case, {"R": library})
        assert {stage.cell.split("_")[0] for stage in stages} >= ({"INVx2", "NAND3xp33", "NOR2x1", "AOI22xp5",
                                                                   "XOR2xp5", "MAJIxp5"} if name == "every_kind"
                                                                  else {"INVx2"})
    branching = path.trace(path.load_case(path.resolve_case("branching")), {"R": library})
    assert max((stage.c_on + stage.c_off) / stage.c_on for stage in branching) > 2


# the gate

@pytest.mark.parametrize("sta, passes", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_bound_both_directions(sta, passes):
    assert path.within_bound(sta, 100.0) is passes


def test_worst_in_both_orders():
    rows = [{"case": "a", "difference_pct": 4.0}, {"case": "b", "difference_pct": -7.0}]
    assert path.worst(rows)["case"] == "b"
    assert path.worst(rows[::-1])["case"] == "b"


def test_unsettled_or_missing_chain_edge_is_retried(chain):
    case, stages, result = chain

    class Session:
        results = {"rise": [1e-11, 1e-6, 2e-11, 3e-11, 4e-11], "fall": [1e-11, 0.65, 2e-11, 3e-11, 4e-11]}
    delays, per_stage, retry = path.chain_results(Session, stages, 0.7)
    assert delays == {"rise": pytest.approx(30.0)} and retry == ["fall"]
    Session.results["rise"][3] = None
    assert path.chain_results(Session, stages, 0.7)[2] == ["rise", "fall"]


def test_chain_deck(chain):
    case, stages, result = chain
    library = path.read_library(CHECKS / "exgp_asap7sc7p5t_R_tt.lib")
    ports = {"INVx2_ASAP7_75t_R": ["VSS", "VDD", "A", "Y"], "NAND3xp33_ASAP7_75t_R": ["VSS", "VDD", "A", "B", "C", "Y"]}
    settings = {"steps_per_edge": 40, "step_min_ps": 0.1, "step_max_ps": 5}
    session = path.chain_session(case, stages, library.cells, library.header, "models.pm", ["inv.sp", "nand3.sp"],
                                 ports, settings, 1, "chain")
    lines = session.deck.splitlines()
    assert lines[0] == "exgp chain chain"
    assert "xu2 vss vdd one n1 one n2 NAND3xp33_ASAP7_75t_R" in lines
    assert "vside_one one 0 0.7" in lines and "cload y 0 4f" in lines
    assert lines.count("alterparam ramp=25p") == 2 and lines.count("reset") == 2
    assert "meas tran t2 when v(n2)=0.35 rise=1" in lines and "meas tran t2 when v(n2)=0.35 fall=1" in lines
    assert session.keys == ["rise", "fall"] and session.width == 5

    # each edge's DC guess is its start vector: a low, n1 high, n2 low, y high, and the other way round
    rise, fall = session.deck.split("reset\n")[:2]
    assert "alterparam guess_n1=0.7\nalterparam guess_n2=0\nalterparam guess_y=0.7" in rise
    assert "alterparam guess_n1=0\nalterparam guess_n2=0.7\nalterparam guess_y=0" in fall.split("destroy all")[1]


# OpenSTA

@pytest.fixture(scope="module")
def sta_run(tmp_path_factory):
    case = path.load_case(path.resolve_case("every_kind"))
    stages = path.trace(case, {"R": path.read_library(LIBRARY)})
    reports, seconds, log = path.run_sta(case, stages, [LIBRARY], str(tmp_path_factory.mktemp("sta")))
    with open(log) as handle:
        return case, stages, reports, handle.read()


def test_sta_times_the_sensitised_arcs(sta_run):
    case, stages, reports, log = sta_run
    assert reports["rise"].arrival > 0 and reports["fall"].arrival > 0
    assert log.count("exgp arc ") == len(stages)
    assert "exgp arc u4 A1 Y negative_unate" in log


def test_sta_log_problems_fail(sta_run):
    case, stages, reports, log = sta_run
    cut = log.split("exgp section fall\n")
    trimmed = cut[0] + cut[1][cut[1].index("exgp section sdf rise"):]
    with pytest.raises(PathError, match="section fall missing"):
        path.parse_sta(trimmed, case, stages)
    with pytest.raises(PathError, match="Warning: 1234"):
        path.parse_sta(log + "Warning: 1234 something about the library\n", case, stages)
    with pytest.raises(PathError, match="0 data arrival times"):
        path.parse_sta(log.replace("data arrival time", "arrival", 1), case, stages)
    with pytest.raises(PathError, match="u5 keeps"):
        path.parse_sta("exgp arc u5 B Y negative_unate A\n" + log, case, stages)


def test_sdf_change_is_a_problem(sta_run):
    case, stages, reports, log = sta_run
    assert path.same_condition("(A2*!B1)*!B2", "A2 * !B1 * !B2", ["A1", "A2", "B1", "B2"])
    assert not path.same_condition("A2 * B1 * !B2", "A2 * !B1 * !B2", ["A1", "A2", "B1", "B2"])
    changed = dict(reports)
    changed["sdf rise"] = path.Report(reports["rise"].arrival - 1.0, {
        pin: dict(point, delay=point["delay"] - (1.0 if pin == "u3/Y" else 0.0))
        for pin, point in reports["rise"].points.items()})
    changed["sdf fall"] = reports["fall"]
    problems = path.sdf_problems(changed, stages)
    assert len(problems) == 1 and "stage delays changed at u3/Y" in problems[0]


# Yosys

def test_yosys_log_problems():
    proven = ("  Of those cells 5 are proven and 0 are unproven.\n  Equivalence successfully proven!\n"
              "SAT proof finished - no model found: SUCCESS!\n")
    assert mapping.log_problems(proven) == []
    assert mapping.log_problems(proven + "ABC: Warnings: genlib library reader cannot detect the buffer gate.\n")
    assert mapping.log_problems(proven.replace("0 are unproven", "1 are unproven"))
    assert mapping.log_problems(proven.replace("SUCCESS!", "FAIL!"))


def test_yosys_foreign_cells_and_constants():
    netlist = {"modules": {"top": {"ports": {"y": {"bits": [5]}}, "cells": {
        "a": {"type": "INVx2_ASAP7_75t_R", "connections": {"A": [2], "Y": [5]}},
        "b": {"type": "$_NOT_", "connections": {"A": [3], "Y": [4]}},
        "c": {"type": "NAND3xp33_ASAP7_75t_R", "connections": {"A": ["1"], "B": [2], "C": [2], "Y": [6]}}}}}}
    cells, problems = mapping.cell_problems(netlist, "top", {"INVx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R"})
    assert cells == {"INVx2_ASAP7_75t_R": 1, "$_NOT_": 1, "NAND3xp33_ASAP7_75t_R": 1}
    assert problems == ["b is a $_NOT_, which is not a written cell", "c pin A is tied to a constant"]
    with pytest.raises(mapping.MappingError):
        mapping.cell_problems(netlist, "other", set())


def test_yosys_maps_and_proves(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    mapped = mapping.run("tests/cases/designs/adder4.v", "adder4", LIBRARY, str(tmp_path))
    assert set(mapped.cells) <= mapping.written_cells(LIBRARY)
    with open(mapped.log) as handle:
        log = handle.read()
    assert all(proof in log for proof in mapping.PROOFS)


BUILT = [f"build/lib/tt/exgp_asap7sc7p5t_{flavour}_tt.lib" for flavour in ("R", "L", "SL")]


@pytest.mark.parametrize("library", BUILT)
def test_built_library_maps_and_proves(library, tmp_path):
    """every mapped cell is a written cell, and both proofs finish; the warnings are held by the next test"""
    mapped = mapping.run("tests/cases/designs/adder4.v", "adder4", library, str(tmp_path))
    assert mapped.cells and set(mapped.cells) <= mapping.written_cells(library)
    assert [problem for problem in mapped.problems if "warning" not in problem.lower()] == []


@pytest.mark.xfail(strict=True, reason="listed miss: ABC warns 'genlib library reader cannot detect the buffer gate', "
                                       "because the six cells hold no buffer (signoff/pending, exgp:yosys)")
@pytest.mark.parametrize("library", BUILT)
def test_built_library_maps_without_warning(library, tmp_path):
    mapped = mapping.run("tests/cases/designs/adder4.v", "adder4", library, str(tmp_path))
    assert mapped.problems == []
