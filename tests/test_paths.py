import bisect
import dataclasses
import itertools
import math
import os
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest
from liberty.parser import parse_liberty

from conftest import CASES
from exgp import cli, effort, mapping, path, records
from exgp.kit import Kit, KitError, description
from exgp.path import PathError

CHECKS = CASES / "path_checks"
LIBRARY = "liberty/exgp_asap7sc7p5t_R_tt.lib"
SKY130_LIBRARY = "liberty/exgp_sky130_fd_sc_hd_tt.lib"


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
    (("slew_ps = 20", 'slew_ps = 20\nnetlist = "other.v"'), "other.v: cannot read"),
    (("slew_ps = 20", 'slew_ps = 20\nnetlist = "../paths/every_kind.v"'), "a .v file beside the case"),
    (("slew_ps = 20", 'slew_ps = 20\nnetlist = "chain.toml"'), "a .v file beside the case"),
    (("slew_ps = 20", "slew_ps = 20\nnetlist = 3"), "field netlist has the wrong type"),
    (("one = 1", "one = 2"), "not 0 or 1"),
    (("one = 1", ""), "exactly the side inputs"),
    (("load_ff = 4", "load_ff = -4"), "must not be negative"),
])
def test_garbled_case_fails(tmp_path, change, message):
    text = (CHECKS / "chain.toml").read_text().replace(*change)
    with pytest.raises(PathError, match=message):
        path.load_case(write_case(tmp_path, text))


@pytest.mark.parametrize("change, message", [
    (("INVx2_ASAP7_75t_R u3", "INVx4_ASAP7_75t_R u3"), "which no written library holds"),
    (("INVx2_ASAP7_75t_R u3", "INVx2_ASAP7_75t_L u3"), "which no written library holds"),
    ((".C(one), .Y(n2)", ".C(held), .Y(n2));\n  wire held;\n  INVx2_ASAP7_75t_R b2 (.A(one), .Y(held)"),
     "u2 NAND3xp33_ASAP7_75t_R is not sensitised from B by A=1, C=0"),
    ((".C(one), .Y(n2)", ".C(held), .Y(n2));\n  wire held;\n  INVx2_ASAP7_75t_R b2 (.A(n1), .Y(held)"),
     "2 routes from a to y"),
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


def test_pins_on_the_output_net_are_the_path_load(tmp_path):
    verilog = (CHECKS / "chain.v").read_text().replace(
        "endmodule", "  wire extra;\n  INVx2_ASAP7_75t_R b2 (.A(y), .Y(extra));\nendmodule")
    library = {"R": path.read_library(CHECKS / "exgp_asap7sc7p5t_R_tt.lib")}
    inverter = library["R"].cells["INVx2_ASAP7_75t_R"].inputs["A"]
    for load in (4, 0):
        text = (CHECKS / "chain.toml").read_text().replace("load_ff = 4", f"load_ff = {load}")
        last = path.trace(path.load_case(write_case(tmp_path, text, verilog)), library)[-1]
        assert (last.c_on, last.c_off) == (pytest.approx(load + inverter), 0.0)


def test_output_without_load_or_pin_fails(tmp_path):
    text = (CHECKS / "chain.toml").read_text().replace("load_ff = 4", "load_ff = 0")
    case = path.load_case(write_case(tmp_path, text))
    with pytest.raises(PathError, match="has neither a load nor an input on it"):
        path.trace(case, {"R": path.read_library(CHECKS / "exgp_asap7sc7p5t_R_tt.lib")})


def test_fo4_chains_drive_four_inputs_at_every_stage():
    library = path.read_library(CHECKS / "exgp_asap7sc7p5t_R_tt.lib")
    inverter = library.cells["INVx2_ASAP7_75t_R"].inputs["A"]
    stages = path.trace(path.load_case(path.resolve_case("fo4_chain_R")), {"R": library})
    assert len(stages) == 5
    assert all(stage.c_on + stage.c_off == pytest.approx(4 * inverter) for stage in stages)
    for flavour in ("L", "SL"):
        case = path.load_case(path.resolve_case(f"fo4_chain_{flavour}"))
        assert {item.cell for item in case.module.instances} == {f"INVx2_ASAP7_75t_{flavour}"}
        assert len(case.module.instances) == 21 and case.load == 0


def fanout_one_stages(name, slew, flavour, library, inverter):
    """the stages of a case whose every stage drives only the next one's input and whose output drives one
    inverter input, with no port load"""
    case = path.load_case(path.resolve_case(name))
    assert case.slew == slew and case.load == 0
    stages = path.trace(case, {flavour: library})
    assert [stage.c_off for stage in stages] == [0.0] * len(stages)
    receivers = [library.cells[stage.cell].inputs[stage.pin] for stage in stages[1:]]
    assert [stage.c_on for stage in stages] == receivers + [inverter]
    return case, stages


def test_fanout_one_cases_drive_one_input_at_every_stage():
    for flavour in ("R", "L", "SL"):
        library = path.read_library(f"liberty/sample/exgp_asap7sc7p5t_{flavour}_tt.lib")
        inverter = library.cells[f"INVx2_ASAP7_75t_{flavour}"].inputs["A"]
        cases = ((f"fanout_one_chain_{flavour}_10ps", 6, 10), (f"fanout_one_chain_{flavour}_80ps", 6, 80),
                 (f"fanout_one_pair_{flavour}", 2, 80))
        for name, cells, slew in cases:
            case, stages = fanout_one_stages(name, slew, flavour, library, inverter)
            assert {item.cell.rsplit("_", 1)[1] for item in case.module.instances} == {flavour}
            assert len(stages) == cells
            if cells == 6:
                assert [stage.cell.split("_")[0] + "/" + stage.pin for stage in stages] == [
                    "INVx2/A", "INVx2/A", "XOR2xp5/B", "INVx2/A", "XOR2xp5/B", "INVx2/A"]


def test_light_fanout_cases_of_one_cell():
    library = path.read_library(LIBRARY)
    inverter = library.cells["INVx2_ASAP7_75t_R"].inputs["A"]
    for name, slew, pins, loads in (("nand3_fanout_one_320ps", 320, ["INVx2/A", "NAND3xp33/A", "INVx2/A"], 1),
                                    ("aoi22_one_input_20ps", 20, ["INVx2/A", "AOI22xp5/B2"], 1),
                                    ("nor2_four_inputs_20ps", 20, ["INVx2/A", "NOR2x1/A"], 4)):
        case = path.load_case(path.resolve_case(name))
        assert case.slew == slew and case.load == 0
        stages = path.trace(case, {"R": library})
        assert [stage.cell.split("_")[0] + "/" + stage.pin for stage in stages] == pins
        assert [stage.c_off for stage in stages] == [0.0] * len(stages)
        assert stages[-1].c_on == pytest.approx(loads * inverter)
    sides = {stage.instance: stage.sides for stage in path.trace(
        path.load_case(path.resolve_case("aoi22_one_input_20ps")), {"R": library})}
    assert sides["u2"] == {"A1": 0, "A2": 0, "B1": 1}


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


@pytest.fixture(scope="module")
def carry():
    library = path.read_library(LIBRARY)
    cells = library.cells
    cases = [path.load_case(path.resolve_case(name)) for name in ("carry_20ps", "carry_80ps")]
    return cases, cells, [path.trace(case, {"R": library}) for case in cases]


def test_carry_cases_share_one_netlist(carry):
    cases, cells, traced = carry
    assert [case.slew for case in cases] == [20.0, 80.0]
    assert cases[0].verilog == cases[1].verilog and cases[0].verilog.endswith("carry_chain.v")
    assert cases[0].module == cases[1].module and cases[0].levels == cases[1].levels


def test_carry_chain_is_a_ripple_carry_adder(carry):
    cases, cells, traced = carry
    case = cases[0]
    operands = [f"{name}{bit}" for bit in range(4) for name in ("a", "b")]
    for vector in itertools.product((0, 1), repeat=9):
        levels = dict(zip(operands + ["carry_in"], vector))
        nets = path.held_levels(dataclasses.replace(case, levels=levels), cells)
        a = sum(levels[f"a{bit}"] << bit for bit in range(4))
        b = sum(levels[f"b{bit}"] << bit for bit in range(4))
        total = a + b + levels["carry_in"]
        assert nets["carry_out"] == total >> 4
        assert [nets["sum0"], 1 - nets["sum1_n"], nets["sum2"], 1 - nets["sum3_n"]] == \
            [(total >> bit) & 1 for bit in range(4)]


def test_carry_chain_sensitises_carry_in_to_carry_out(carry):
    cases, cells, traced = carry
    stages = traced[0]
    assert [(stage.instance, stage.cell, stage.pin) for stage in stages] == \
        [(f"majority{bit}", "MAJIxp5_ASAP7_75t_R", "A") for bit in range(4)]

    # the odd bits see their operands through the side inverters, and every bit propagates
    assert [stage.sides for stage in stages] == [{"B": 1, "C": 0}, {"B": 1, "C": 0}, {"B": 0, "C": 1},
                                                 {"B": 0, "C": 1}]
    assert [stage.when for stage in stages] == ["B * !C", "B * !C", "!B * C", "!B * C"]
    assert {item.pins["B"] for item in cases[0].module.instances if item.name in ("majority1", "majority3")} == \
        {"a1_n", "a3_n"}
    assert path.output_edges(stages, True) == ["fall", "rise", "fall", "rise"]

    # the sum gates load every inner carry net off the path
    sum_pin = cells["XOR2xp5_ASAP7_75t_R"].inputs["B"]
    assert [stage.c_off for stage in stages] == [sum_pin, sum_pin, sum_pin, 0.0]

    # a bit that generates or kills stops the carry
    for operand in ("a0", "b2", "a3"):
        levels = dict(cases[0].levels)
        levels[operand] = 1 - levels[operand]
        with pytest.raises(PathError, match="is not sensitised from A"):
            path.trace(dataclasses.replace(cases[0], levels=levels), {"R": path.read_library(LIBRARY)})


# cases of each kit

def test_cases_of_each_kit():
    assert path.cases_of("asap7") == ["aoi22_one_input_20ps", "branching", "carry_20ps", "carry_80ps", "every_kind",
                                      "fanout_branching",
                                      "fanout_branching_ss", "fanout_one_chain_L_10ps", "fanout_one_chain_L_80ps",
                                      "fanout_one_chain_R_10ps", "fanout_one_chain_R_80ps", "fanout_one_chain_SL_10ps",
                                      "fanout_one_chain_SL_80ps", "fanout_one_pair_L", "fanout_one_pair_R",
                                      "fanout_one_pair_SL", "fo4_chain_L", "fo4_chain_R", "fo4_chain_SL",
                                      "nand3_fanout_one_320ps", "nor2_four_inputs_20ps", "small_load_320ps",
                                      "small_load_80ps", "two_flavours"]
    assert path.cases_of("sky130hd") == ["sky130hd_branching", "sky130hd_chain", "sky130hd_fanout_one_chain_20ps",
                                         "sky130hd_fanout_one_chain_80ps", "sky130hd_fanout_one_pair_20ps",
                                         "sky130hd_fanout_one_pair_320ps", "sky130hd_fanout_one_pair_80ps",
                                         "sky130hd_fo4_chain_20ps", "sky130hd_fo4_chain_80ps",
                                         "sky130hd_small_load_320ps", "sky130hd_small_load_80ps"]
    assert path.cases_of("sky130hd", ["sky130hd_chain"]) == ["sky130hd_chain"]
    with pytest.raises(PathError, match="every_kind: a case of kit asap7, not of sky130hd"):
        path.cases_of("sky130hd", ["sky130hd_chain", "every_kind"])
    with pytest.raises(PathError, match="no case of kit nokit"):
        path.cases_of("nokit")


def test_case_of_two_kits_or_no_kit_fails(tmp_path):
    text = (CHECKS / "chain.toml").read_text()
    mixed = (CHECKS / "chain.v").read_text().replace("INVx2_ASAP7_75t_R u3", "sky130_fd_sc_hd__inv_2 u3")
    with pytest.raises(PathError, match=r"cells of 2 kits \(asap7, sky130hd\)"):
        path.case_kit(path.load_case(write_case(tmp_path, text, mixed)))
    unknown = (CHECKS / "chain.v").read_text().replace("INVx2_ASAP7_75t_R u3", "INVx2 u3")
    with pytest.raises(PathError, match="INVx2: not a cell name of any kit"):
        path.cases_of("asap7", folder=write_case(tmp_path, text, unknown).parent)


def test_path_of_no_kit_fails(capsys):
    assert cli.main(["path", "--kit", "nokit"]) == 1
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


def test_sky130hd_cases_trace_on_their_cells():
    library = path.read_library(SKY130_LIBRARY)
    chain = path.trace(path.load_case(path.resolve_case("sky130hd_chain")), {"hd": library})
    assert [stage.cell.split("__")[1] for stage in chain] == ["inv_2", "nand3_1", "nor2_1", "xor2_1", "inv_2"]
    branching = path.trace(path.load_case(path.resolve_case("sky130hd_branching")), {"hd": library})
    assert {stage.cell.split("__")[1] for stage in branching} >= {"a22oi_1", "maj3_1"}
    assert [stage.c_off > 0 for stage in branching] == [True, False, True, False, False]


def test_sky130hd_cases_at_fanout_four_and_one():
    library = path.read_library(SKY130_LIBRARY)
    inverter = library.cells["sky130_fd_sc_hd__inv_2"].inputs["A"]
    for slew in (20, 80):
        case = path.load_case(path.resolve_case(f"sky130hd_fo4_chain_{slew}ps"))
        assert case.slew == slew and case.load == 0 and len(case.module.instances) == 21
        stages = path.trace(case, {"hd": library})
        assert len(stages) == 5
        assert all(stage.c_on + stage.c_off == pytest.approx(4 * inverter) for stage in stages)
    cases = [(f"sky130hd_fanout_one_chain_{slew}ps", slew, ["inv_2/A", "inv_2/A", "xor2_1/B", "inv_2/A", "xor2_1/B",
                                                            "inv_2/A"]) for slew in (20, 80)]
    cases += [(f"sky130hd_fanout_one_pair_{slew}ps", slew, ["inv_2/A", "inv_2/A"]) for slew in (20, 80, 320)]
    cases += [(f"sky130hd_small_load_{slew}ps", slew, ["inv_2/A", "nand3_1/A"]) for slew in (80, 320)]
    for name, slew, pins in cases:
        _, stages = fanout_one_stages(name, slew, "hd", library, inverter)
        assert [stage.cell.split("__")[1] + "/" + stage.pin for stage in stages] == pins


# library units

def library_in(tmp_path, unit, factor):
    """the made-up check library with its capacitances in another unit"""
    text = (CHECKS / "exgp_asap7sc7p5t_R_tt.lib").read_text().replace("  capacitive_load_unit (1,ff);\n", unit)
    text = re.sub(r"capacitance : ([\d.]+);", lambda match: f"capacitance : {float(match.group(1)) * factor:g};", text)
    library = tmp_path / "units.lib"
    library.write_text(text)
    return library


def test_capacitance_in_pf_is_read_in_ff(tmp_path):
    plain = path.read_library(CHECKS / "exgp_asap7sc7p5t_R_tt.lib")
    scaled = path.read_library(library_in(tmp_path, "  capacitive_load_unit (1,pf);\n", 1e-3))
    for name, cell in plain.cells.items():
        assert scaled.cells[name].inputs == pytest.approx(cell.inputs)


@pytest.mark.parametrize("unit, message", [("  capacitive_load_unit (1,zf);\n", "unit 1,zf is not one of ff, pf"),
                                           ("", "capacitive_load_unit missing")])
def test_garbled_or_missing_unit_fails(tmp_path, unit, message):
    with pytest.raises(PathError, match=message):
        path.read_library(library_in(tmp_path, unit, 1.0))


def test_delay_calculation_in_ns_is_read_in_ps():
    header = path._DCALC.match("exgp dcalc max u1 A ^ v left ")
    lines = ["------- input_net_transition = 0.1500000", "Delay = 0.0699340", "",
             "------- input_net_transition = 0.1500000", "Slew = 0.0522657"]
    arc = path._dcalc(header, lines, 1000.0)
    assert (arc.input_slew, arc.delay, arc.slew) == pytest.approx((150.0, 69.934, 52.2657))


def test_sta_of_a_library_in_ns(tmp_path):
    case = path.load_case(path.resolve_case("sky130hd_chain"))
    stages = path.trace(case, {"hd": path.read_library(SKY130_LIBRARY)})
    reports, slews, seconds, logs = path.run_sta(case, stages, [SKY130_LIBRARY], str(tmp_path), 1000.0)
    assert path.sdf_problems(reports, stages) == []
    assert 300 < reports["max rise"].arrival < 500
    assert slews["max rise"][0].sensitised.input_slew == pytest.approx(40.0)
    with open(tmp_path / "sky130hd_chain.sdf") as handle:
        assert "(TIMESCALE 1ns)" in handle.read()
    # delay calculations in ns taken for ps
    with pytest.raises(PathError, match="its sensitised arc gives"):
        path.run_sta(case, stages, [SKY130_LIBRARY], str(tmp_path), 1.0)


# the gate

@pytest.mark.parametrize("sta, passes", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_bound_both_directions(sta, passes):
    assert path.within_bound(sta, 100.0) is passes


def test_worst_in_both_orders():
    rows = [{"case": "a", "max_difference_pct": 4.0}, {"case": "b", "max_difference_pct": -7.0}]
    assert path.worst(rows)["case"] == "b"
    assert path.worst(rows[::-1])["case"] == "b"


def gate_row(case, max_ps, min_ps, disabled_ps):
    return {"case": case, "input_edge": "rise", "ngspice_ps": 100.0, "opensta_max_ps": max_ps,
            "opensta_min_ps": min_ps, "opensta_disabled_ps": disabled_ps, "class": "", "bound_pct": path.BOUND_PCT}


@pytest.mark.parametrize("max_ps, fails", [(110.01, True), (109.99, False), (89.99, True), (90.01, False)])
def test_gate_judges_the_max_analysis_alone(max_ps, fails):
    # min and disabled figures on the other side of the bound change nothing
    low, high = (100.0, 100.0) if fails else (80.0, 125.0)
    problems = path.gate_problems([gate_row("chain", max_ps, low, high)])
    assert len(problems) == fails
    if fails:
        assert f"OpenSTA max {max_ps:.2f} ps" in problems[0]


def test_gate_reports_every_miss_in_both_orders():
    rows = [gate_row("inside", 95.0, 70.0, 130.0), gate_row("outside", 111.0, 100.0, 100.0),
            gate_row("low", 88.0, 100.0, 100.0)]
    for order in (rows, rows[::-1]):
        problems = path.gate_problems(order)
        assert sorted(problem.split()[0] for problem in problems) == ["low", "outside"]


# the class of paths at light fanout

def case_class(name_or_path, libraries, kit="asap7"):
    case = path.load_case(path.resolve_case(str(name_or_path)))
    stages = path.trace(case, libraries)
    cells = {name: cell for library in libraries.values() for name, cell in library.cells.items()}
    return path.path_bound(case, stages, cells, description(kit))


LIGHT = ("light fanout", 20.0)
PATH = ("", 10.0)


@pytest.mark.parametrize("name, found", [
    ("fanout_one_chain_R_80ps", LIGHT), ("fanout_one_pair_R", LIGHT), ("small_load_80ps", LIGHT),
    ("nand3_fanout_one_320ps", LIGHT), ("aoi22_one_input_20ps", LIGHT), ("nor2_four_inputs_20ps", LIGHT),
    ("fo4_chain_R", PATH), ("fanout_branching", PATH), ("branching", PATH), ("every_kind", PATH),
    ("carry_80ps", PATH)])
def test_class_of_each_case_from_its_netlist(name, found):
    assert case_class(name, {"R": path.read_library(LIBRARY)}) == found


def pair_with(tmp_path, net, name="renamed"):
    """fanout_one_pair_R with one more INVx2 input on a net, under a name that says nothing of its class"""
    verilog = (CASES / "paths" / "fanout_one_pair_R.v").read_text().replace("wire n1, y_load;",
                                                                            "wire n1, y_load, extra;")
    verilog = verilog.replace("endmodule", f"  INVx2_ASAP7_75t_R e1 (.A({net}), .Y(extra));\nendmodule")
    folder = tmp_path / net
    folder.mkdir()
    (folder / f"{name}.v").write_text(verilog.replace("module fanout_one_pair_R", f"module {name}"))
    (folder / f"{name}.toml").write_text((CASES / "paths" / "fanout_one_pair_R.toml").read_text())
    return folder / f"{name}.toml"


def test_class_counts_every_input_before_the_last_stage(tmp_path):
    libraries = {"R": path.read_library(LIBRARY)}
    # a second input on the inner net takes the path out of the class; on the output net it does not count
    assert case_class(pair_with(tmp_path, "n1"), libraries) == PATH
    assert case_class(pair_with(tmp_path, "y"), libraries) == LIGHT
    # the last inner net of a six-stage chain
    verilog = (CASES / "paths" / "fanout_one_chain_R.v").read_text()
    changed = verilog.replace("wire n1,", "wire extra, n1,").replace(
        "endmodule", "  INVx2_ASAP7_75t_R e1 (.A(n5), .Y(extra));\nendmodule").replace(
        "module fanout_one_chain_R", "module chain6")
    (tmp_path / "chain6.v").write_text(changed)
    text = (CASES / "paths" / "fanout_one_chain_R_80ps.toml").read_text()
    assert 'netlist = "fanout_one_chain_R.v"' in text
    (tmp_path / "chain6.toml").write_text(text.replace("fanout_one_chain_R.v", "chain6.v"))
    assert case_class(tmp_path / "chain6.toml", libraries) == PATH


def test_class_bound_of_each_kit():
    # sky130hd gives no wider bound, so its paths at light fanout keep the path bound
    assert path.class_bound(description("asap7")) == 20
    assert path.class_bound(description("sky130hd")) is None
    assert case_class("sky130hd_fanout_one_chain_80ps", {"hd": path.read_library(SKY130_LIBRARY)},
                      "sky130hd") == PATH


@pytest.mark.parametrize("bound, fails", [(20.01, True), (20, False), (10, False), (9.99, True)])
def test_class_bound_past_its_limits_fails(bound, fails):
    made = {"name": "nokit", "paths": {"light_fanout_bound_pct": bound}}
    if fails:
        with pytest.raises(PathError, match="kit nokit: light_fanout_bound_pct .* is outside 10 to 20"):
            path.class_bound(made)
    else:
        assert path.class_bound(made) == bound


def class_row(case, max_ps):
    return dict(gate_row(case, max_ps, 100.0, 100.0), **{"class": "light fanout", "bound_pct": 20.0})


@pytest.mark.parametrize("max_ps, fails", [(120.01, True), (119.99, False), (79.99, True), (80.01, False)])
def test_gate_holds_a_class_row_at_its_bound(max_ps, fails):
    problems = path.gate_problems([class_row("light", max_ps)])
    assert len(problems) == fails
    if fails:
        assert problems[0].endswith("bound 20% of light fanout")


def test_gate_holds_each_row_at_its_own_bound_in_both_orders():
    rows = [class_row("light", 115.0), gate_row("heavy", 115.0, 100.0, 100.0), class_row("lighter", 85.0),
            gate_row("low", 89.0, 100.0, 100.0)]
    for order in (rows, rows[::-1]):
        assert sorted(problem.split()[0] for problem in path.gate_problems(order)) == ["heavy", "low"]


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
                                 ports, {"VDD": "vdd", "VSS": "vss"}, settings, 1, "chain")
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

def sta_case(name, folder):
    case = path.load_case(path.resolve_case(name))
    stages = path.trace(case, {"R": path.read_library(LIBRARY)})
    reports, slews, seconds, logs = path.run_sta(case, stages, [LIBRARY], str(folder))
    texts = []
    for log in logs:
        with open(log) as handle:
            texts.append(handle.read())
    return case, stages, reports, slews, texts


@pytest.fixture(scope="module")
def sta_run(tmp_path_factory):
    return sta_case("every_kind", tmp_path_factory.mktemp("sta"))


@pytest.fixture(scope="module")
def carry_sta(tmp_path_factory):
    return sta_case("carry_80ps", tmp_path_factory.mktemp("sta"))


def test_sta_times_the_sensitised_arcs(sta_run):
    case, stages, reports, slews, (plain, disabled) = sta_run
    for name in ("max", "min", "disabled", "sdf"):
        assert reports[f"{name} rise"].arrival > 0 and reports[f"{name} fall"].arrival > 0
    assert plain.count("exgp arc ") == disabled.count("exgp arc ") == len(stages)
    assert "exgp arc u4 A1 Y negative_unate" in plain
    assert "exgp dcalc" not in disabled and plain.count("exgp dcalc max u4 ") == plain.count("exgp dcalc min u4 ") > 0


def test_sta_analyses_in_order(sta_run, carry_sta):
    # min takes the least slew at every stage output and max the largest, so min <= disabled <= max
    for case, stages, reports, slews, logs in (sta_run, carry_sta):
        for edge in path.EDGES:
            assert reports[f"min {edge}"].arrival <= reports[f"disabled {edge}"].arrival <= \
                reports[f"max {edge}"].arrival
            assert reports[f"sdf {edge}"].arrival == pytest.approx(reports[f"max {edge}"].arrival, abs=1e-3)


def test_min_analysis_slews_of_the_carry_chain(carry_sta):
    """the least slew at each carry output comes from a held arc of the side pin C, driven from a port at 0 ps or
    from a side inverter at a few ps, while the sensitised arc of pin A sees the carry's own slew"""
    case, stages, reports, slews, logs = carry_sta
    for edge in path.EDGES:
        for number, source in enumerate(slews[f"min {edge}"]):
            assert [(arc.pin, arc.held) for arc in source.arcs] == [("C", True)]
            assert (source.arcs[0].input_slew == 0.0) is (number % 2 == 0)
            assert source.arcs[0].input_slew < 5.0 < source.sensitised.input_slew
            assert source.slew < source.sensitised.slew
        for number, source in enumerate(slews[f"max {edge}"]):
            assert source.sensitised.pin == "A" and not source.sensitised.held
            assert source.slew >= source.sensitised.slew
    first = slews["min rise"][0]
    assert first.sensitised.input_slew == 80.0 and first.arcs[0].input_slew == 0.0


def table_value(table, slew, load):
    """linear in each axis between the two nearest indices, and past the ends along the end intervals"""
    axes = [[float(value) for value in str(table.get(name)).strip('[]"').split(",")] for name in ("index_1", "index_2")]
    values = table.get_array("values")

    def weights(axis, value):
        i = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        share = (value - axis[i]) / (axis[i + 1] - axis[i])
        return [(i, 1 - share), (i + 1, share)]
    return sum(a * b * values[i][j] for i, a in weights(axes[0], slew) for j, b in weights(axes[1], load))


def test_min_slew_against_the_library_table(carry_sta):
    """the least slew at the first carry output, worked out by hand from the written table of the held arc"""
    case, stages, reports, slews, logs = carry_sta
    source = slews["min rise"][0]
    held = source.arcs[0]
    assert (held.pin, held.when, held.input_edge, held.output_edge, held.input_slew) == ("C", "A*!B", "rise", "fall",
                                                                                           0.0)
    with open(LIBRARY) as handle:
        cells = {_name(cell): cell for cell in parse_liberty(handle.read()).get_groups("cell")}

    def pin(cell, name):
        return next(group for group in cells[cell].get_groups("pin") if _name(group) == name)
    load = float(pin("MAJIxp5_ASAP7_75t_R", "A").get("fall_capacitance")) + \
        float(pin("XOR2xp5_ASAP7_75t_R", "B").get("fall_capacitance"))
    timing = next(group for group in pin("MAJIxp5_ASAP7_75t_R", "Y").get_groups("timing")
                  if _name(group, "related_pin") == "C" and _name(group, "when") == "A * !B")
    assert held.slew == pytest.approx(table_value(timing.get_groups("fall_transition")[0], 0.0, load), abs=1e-3)
    assert source.slew == pytest.approx(22.206, abs=1e-3)

    # the rise table or the sensitised arc's own input slew would be far off
    assert abs(table_value(timing.get_groups("rise_transition")[0], 0.0, load) - held.slew) > 2.0
    assert abs(table_value(timing.get_groups("fall_transition")[0], 80.0, load) - held.slew) > 2.0


def _name(group, attribute=None):
    value = group.args[0] if attribute is None else group.get(attribute)
    return "" if value is None else str(value).strip().strip('"')


def synthetic(slews):
    """one inverter whose output has two arcs in every analysis, its sensitised pin A and a held pin B"""
    stage = path.Stage("u1", "INVx2_ASAP7_75t_R", "R", "A", "Y", "y", {}, "negative_unate", "", 1.0)
    dcalc, reports = [], {}
    for analysis in path.ANALYSES:
        extreme = (max if analysis == "max" else min)(slews)
        for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
            dcalc += [path.Arc(analysis, "u1", "A", input_edge, output_edge, False, "", 20.0, 10.0, slews[0]),
                      path.Arc(analysis, "u1", "B", input_edge, output_edge, True, "", 0.0, 8.0, slews[1])]
            reports[f"{analysis} {input_edge}"] = path.Report(10.0, {"u1/Y": {
                "slew": extreme, "delay": 10.0, "time": 10.0, "edge": output_edge}})
    return stage, dcalc, reports


@pytest.mark.parametrize("slews, largest, least", [((30.0, 31.0), "B", "A"), ((31.0, 30.0), "A", "B")])
def test_slew_source_in_both_orders(slews, largest, least):
    stage, dcalc, reports = synthetic(slews)
    for order in (dcalc, dcalc[::-1]):
        found = path.slew_sources(reports, order, [stage])
        for edge in path.EDGES:
            assert [arc.pin for arc in found[f"max {edge}"][0].arcs] == [largest]
            assert [arc.pin for arc in found[f"min {edge}"][0].arcs] == [least]
            assert found[f"min {edge}"][0].sensitised.pin == "A"


@pytest.mark.parametrize("field, change, message", [
    ("slew", 2e-3, "is not the max of its 2 arcs"), ("slew", -2e-3, "is not the max of its 2 arcs"),
    ("delay", 2e-3, "its sensitised arc gives 10.0000 ps"), ("delay", -2e-3, "its sensitised arc gives 10.0000 ps"),
    ("slew", 5e-4, None), ("delay", -5e-4, None)])
def test_slew_source_just_past_rounding_fails(field, change, message):
    stage, dcalc, reports = synthetic((30.0, 31.0))
    reports["max fall"].points["u1/Y"][field] += change
    if message is None:
        assert path.slew_sources(reports, dcalc, [stage])["max fall"][0].arcs[0].pin == "B"
    else:
        with pytest.raises(PathError, match=message):
            path.slew_sources(reports, dcalc, [stage])


def test_slew_source_without_its_sensitised_arc_fails():
    stage, dcalc, reports = synthetic((30.0, 31.0))
    with pytest.raises(PathError, match="0 delay calculations of the sensitised arc of u1"):
        path.slew_sources(reports, [arc for arc in dcalc if arc.pin != "A" or arc.analysis != "min"], [stage])


# the kit's own library

def test_kit_library_cut_down_to_the_cells(real_kit, tmp_path):
    cells = ["INVx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_L"]
    written = real_kit.shipped_cells(cells, str(tmp_path))
    found = {}
    for file in written:
        found.update(path.read_library(file).cells)
    assert sorted(found) == sorted(cells) and len(written) == 3
    with pytest.raises(KitError, match="INVx9_ASAP7_75t_R: not in any Liberty file of flavour R"):
        real_kit.shipped_cells(["INVx9_ASAP7_75t_R"], str(tmp_path))


def test_kit_library_with_a_cell_group_that_does_not_close_fails(fake_kit, tmp_path):
    kit = fake_kit(lambda text: text.rstrip().rstrip("}").rstrip().rstrip("}"))
    with pytest.raises(KitError, match="INVx2_ASAP7_75t_R: not in any Liberty file of flavour R at corner tt"):
        kit.shipped_cells(["INVx2_ASAP7_75t_R"], str(tmp_path / "cut"))


def test_kit_library_without_a_library_group_fails(fake_kit, tmp_path):
    kit = fake_kit(lambda text: text.replace("library (", "librar (", 1))
    with pytest.raises(KitError, match="no library group before its first cell"):
        kit.shipped_cells(["INVx2_ASAP7_75t_R"], str(tmp_path / "cut"))


def test_kit_library_path_against_its_tables(real_kit, tmp_path):
    """the kit's figure of fanout_one_pair_R, worked out by hand from the kit's INVx2 tables: each stage's delay
    and output slew at its input slew and the receiving pin's capacitance of the edge it drives"""
    case = path.load_case(path.resolve_case("fanout_one_pair_R"))
    stages = path.trace(case, {"R": path.read_library(LIBRARY)})
    shipped = real_kit.shipped_cells(["INVx2_ASAP7_75t_R"], str(tmp_path / "kit"))
    reports, _, _, logs = path.run_sta(case, stages, shipped, str(tmp_path), runs=("kit",))
    with open(shipped[0]) as handle:
        cell = next(group for group in parse_liberty(handle.read()).get_groups("cell")
                    if _name(group) == "INVx2_ASAP7_75t_R")
    pin_a = next(group for group in cell.get_groups("pin") if _name(group) == "A")
    timing = next(group for group in cell.get_groups("pin") if _name(group) == "Y").get_groups("timing")[0]

    def table(name):
        return timing.get_groups(name)[0]

    def hand(input_rise):
        slew, total, rise = case.slew, 0.0, not input_rise
        for _ in stages:
            edge = "rise" if rise else "fall"
            load = float(pin_a.get(f"{edge}_capacitance"))
            total += table_value(table(f"cell_{edge}"), slew, load)
            slew = table_value(table(f"{edge}_transition"), slew, load)
            rise = not rise
        return total
    assert reports["max rise"].arrival == pytest.approx(hand(True), abs=0.01)
    assert reports["max fall"].arrival == pytest.approx(hand(False), abs=0.01)
    # the other input edge is far off
    assert abs(reports["max rise"].arrival - hand(False)) > 0.5

    # a stage that keeps a second arc, or none, in the kit's library fails
    log = Path(logs[0]).read_text()
    line = next(text for text in log.splitlines() if text.startswith("exgp arc u1 "))
    for changed in (log.replace(line, line + "\n" + line), log.replace(line + "\n", "")):
        with pytest.raises(PathError, match="u1 keeps .* in the kit's library, expected one arc A Y"):
            path.parse_sta(changed, case, stages, "kit")


@pytest.mark.parametrize("changes, found", [
    ({}, []), ({"slew_lower_threshold_pct_rise": "10.0", "input_threshold_pct_fall": "50.00"}, []),
    ({"slew_lower_threshold_pct_rise": "20"}, ["slew_lower_threshold_pct_rise"]),
    ({"slew_upper_threshold_pct_fall": "80"}, ["slew_upper_threshold_pct_fall"]),
    ({"time_unit": "1ns"}, ["time_unit"]), ({"capacitive_load_unit": "1,pf"}, ["capacitive_load_unit"])])
def test_header_differences_by_value_in_both_orders(changes, found):
    from conftest import make_header
    first, second = make_header(), make_header(**changes)
    assert path.header_differences(first, second) == found
    assert path.header_differences(second, first) == found


def test_header_differences_of_operating_conditions():
    from conftest import make_header
    first, second = make_header(), make_header()
    second.operating_conditions = dict(second.operating_conditions, voltage=0.77)
    assert path.header_differences(first, second) == ["voltage"]
    assert path.header_differences(second, first) == ["voltage"]


def test_sta_missing_fails(monkeypatch, tmp_path):
    case = path.load_case(path.resolve_case("carry_20ps"))
    stages = path.trace(case, {"R": path.read_library(LIBRARY)})
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathError, match="not on PATH"):
        path.run_sta(case, stages, [LIBRARY], str(tmp_path))


def cut_section(log, name):
    start = log.index(f"exgp section {name}\n")
    end = log.find("exgp ", start + 1)
    if end < 0:
        return log[:start]
    return log[:start] + log[end:]


def test_sta_log_problems_fail(sta_run):
    case, stages, reports, slews, (plain, disabled) = sta_run
    for name in ("max fall", "min rise", "sdf rise", "annotation"):
        with pytest.raises(PathError, match=f"section {name} missing"):
            path.parse_sta(cut_section(plain, name), case, stages)
    with pytest.raises(PathError, match="section disabled fall missing"):
        path.parse_sta(cut_section(disabled, "disabled fall"), case, stages, "disabled")
    with pytest.raises(PathError, match="unexpected or repeated section max rise"):
        path.parse_sta(plain + "exgp section max rise\n", case, stages)
    with pytest.raises(PathError, match="unexpected or repeated section max rise"):
        path.parse_sta(disabled + "exgp section max rise\n", case, stages, "disabled")
    with pytest.raises(PathError, match="Warning: 1234"):
        path.parse_sta(plain + "Warning: 1234 something about the library\n", case, stages)
    with pytest.raises(PathError, match="0 data arrival times"):
        path.parse_sta(plain.replace("data arrival time", "arrival", 1), case, stages)
    with pytest.raises(PathError, match="no line for u3/Y"):
        path.parse_sta(plain.replace(" u3/Y (", " u3/Y(", 1), case, stages)
    with pytest.raises(PathError, match="u5 keeps"):
        path.parse_sta("exgp arc u5 B Y negative_unate A\n" + plain, case, stages)
    with pytest.raises(PathError, match="u5 keeps"):
        path.parse_sta("exgp arc u5 B Y negative_unate A\n" + disabled, case, stages, "disabled")
    with pytest.raises(PathError, match="line does not parse: exgp dcalc max u1"):
        path.parse_sta(plain.replace("exgp dcalc max u1 A ^ v", "exgp dcalc max u1 A up v", 1), case, stages)


@pytest.mark.parametrize("line, message", [
    ("Slew = ", "1 delays and 0 slews"), ("Delay = ", "0 delays and 1 slews"),
    ("------- input_net_transition = ", "0 input slews")])
def test_garbled_delay_calculation_fails(sta_run, line, message):
    case, stages, reports, slews, (plain, disabled) = sta_run
    header = plain.index("exgp dcalc min u3 ")
    block = plain[header:plain.index("exgp ", header + 1)]
    garbled = re.sub(rf"^{re.escape(line)}\S+$", line + "nan", block, flags=re.M)
    assert garbled != block
    with pytest.raises(PathError, match=message):
        path.parse_sta(plain.replace(block, garbled), case, stages)


def test_sdf_change_is_a_problem(sta_run):
    case, stages, reports, slews, logs = sta_run
    assert path.same_condition("(A2*!B1)*!B2", "A2 * !B1 * !B2", ["A1", "A2", "B1", "B2"])
    assert not path.same_condition("A2 * B1 * !B2", "A2 * !B1 * !B2", ["A1", "A2", "B1", "B2"])
    changed = dict(reports)
    changed["sdf rise"] = path.Report(reports["max rise"].arrival - 1.0, {
        pin: dict(point, delay=point["delay"] - (1.0 if pin == "u3/Y" else 0.0))
        for pin, point in reports["max rise"].points.items()})
    problems = path.sdf_problems(changed, stages)
    assert len(problems) == 1 and "stage delays changed at u3/Y" in problems[0]


def test_rows_and_report_of_the_carry_chain(carry_sta):
    case, stages, reports, slews, logs = carry_sta
    ngspice = {"rise": reports["max rise"].arrival / 1.09, "fall": reports["max fall"].arrival / 0.899}
    result = SimpleNamespace(estimates={"rise": 1.0, "fall": 1.0}, G=1.0, B=1.0, H=1.0, F=1.0, D_F=1.0, P=1.0,
                             tau=1.0, stage_effort=1.0, rho=1.0, best_count=1.0, reference="R",
                             rows=[{"g": 1.0, "h": 1.0, "b": 1.0, "p": 1.0, "f": 1.0} for stage in stages],
                             estimate=1.0)
    chain = path.Chain(ngspice, {edge: [1.0] * len(stages) for edge in path.EDGES}, 0.0, 1, "", "")
    kit_reports = {"max rise": path.Report(ngspice["rise"] * 1.15, {}), "max fall": path.Report(ngspice["fall"] * 0.8, {})}
    outcome = path.Outcome(case, stages, result, reports, slews, 0.0, [], kit_reports=kit_reports, chain=chain)
    rows = path.case_rows(outcome)
    assert [row["within_bound"] for row in rows] == ["yes", "no"]
    assert rows[0]["max_difference_pct"] == pytest.approx(9.0)
    assert rows[1]["max_difference_pct"] == pytest.approx(-10.1)
    assert rows[0]["min_difference_pct"] < rows[0]["disabled_difference_pct"] < rows[0]["max_difference_pct"]
    assert rows[0]["min_slew_arcs"].startswith("majority0: C when A*!B, held at 0.00 ps | majority1: C when")
    assert [problem.split()[:2] for problem in path.gate_problems(rows)] == [["carry_80ps", "fall"]]
    # the kit's figures are reported beside the written ones and not gated
    assert rows[0]["kit_difference_pct"] == pytest.approx(15.0) and rows[1]["kit_difference_pct"] == pytest.approx(-20.0)
    assert [(row["class"], row["bound_pct"]) for row in rows] == [("", 10.0), ("", 10.0)]
    text = path.markdown([outcome], rows, "made here", description("asap7"))
    assert "| majority0 | rise | fall |" in text and "C when A*!B, held at 0.00 ps" in text
    assert f"| carry_80ps | rise | {rows[0]['output_edge']} | - | 10 |" in text and " | +15.00 | " in text
    assert "within 20% for a path at light fanout" in text
    assert "gives no wider bound" in path.markdown([outcome], rows, "made here", description("sky130hd"))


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


def test_gate_cells_by_truth_table():
    functions = {"INV": (["A"], "Y", "!A"), "XOR": (["A", "B"], "Y", "(!A * B) + (A * !B)"),
                 "XNOR": (["B", "A"], "Z", "(A * B) + (!A * !B)"), "NAND3": (["A", "B", "C"], "Y", "!A + !B + !C"),
                 "AINV": (["A"], "Y", "!A"), "BAD": (["A", "B"], "Y", "A ^ B")}
    gates = mapping.gate_cells(functions)
    assert gates == {"$_NOT_": ("AINV", ["A"], "Y"), "$_XOR_": ("XOR", ["A", "B"], "Y"),
                     "$_XNOR_": ("XNOR", ["B", "A"], "Z")}
    text = mapping.gate_map(gates)
    assert "module \\$_XNOR_ (A, B, Y);\n  input A, B;\n  output Y;\n  XNOR _TECHMAP_REPLACE_ (.B(A), .A(B), .Z(Y));" \
        in text


def test_gate_cell_is_the_first_by_name_in_both_orders():
    one = {"INV": (["A"], "Y", "!A"), "AINV": (["A"], "Y", "!A")}
    two = dict(reversed(list(one.items())))
    assert mapping.gate_cells(one)["$_NOT_"][0] == mapping.gate_cells(two)["$_NOT_"][0] == "AINV"


def inverter_and_xor(tmp_path):
    """the committed R library cut to its inverter and XOR"""
    text = Path(LIBRARY).read_text()
    parts = re.split(r"(?m)^(?=  cell \()", text)
    kept = [part for part in parts[1:] if part.startswith(("  cell (INVx2", "  cell (XOR2"))]
    body = parts[0] + "".join(kept)
    path = tmp_path / "inverter_xor.lib"
    path.write_text(body + "}\n" * (body.count("{") - body.count("}")))
    return str(path)


def test_inverter_and_xor_library_maps_the_parity_tree(tmp_path):
    library = inverter_and_xor(tmp_path)
    assert mapping.written_cells(library) == {"INVx2_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"}
    mapped = mapping.run("tests/cases/designs/parity8.v", "parity8", library, str(tmp_path / "parity"))
    assert mapped.cells == {"XOR2xp5_ASAP7_75t_R": 7, "INVx2_ASAP7_75t_R": 1}
    assert mapped.problems == []


def test_inverter_and_xor_library_cannot_map_the_adder(tmp_path):
    library = inverter_and_xor(tmp_path)
    mapped = mapping.run("tests/cases/designs/adder4.v", "adder4", library, str(tmp_path / "adder"))
    assert any("is a $_AND_, which is not a written cell" in problem for problem in mapped.problems)


BUILD = os.environ.get("EXGP_BUILD", "build")
# every library of both kits that the build releases, each kit in the build folder that the Makefile gives it, and
# sky130hd at TT alone, because its FF and SS are left out whole; a library of an inverter and an XOR, as L and SL
# hold in the CI sample, maps the parity tree alone
ADDER = ("tests/cases/designs/adder4.v", "adder4")
PARITY = ("tests/cases/designs/parity8.v", "parity8")
BUILT = ([(records.library_path(BUILD, flavour, corner), design) for corner in ("tt", "ff", "ss")
          for flavour, designs in (("R", (ADDER, PARITY)), ("L", (PARITY,)), ("SL", (PARITY,))) for design in designs]
         + [(records.library_path(os.path.join(BUILD, "sky130hd"), "hd", "tt"), design) for design in (ADDER, PARITY)])


@pytest.mark.parametrize("library, design", BUILT)
def test_built_library_maps_and_proves(library, design, tmp_path):
    """every mapped cell is a written cell, and both proofs finish; the warnings are held by the next test"""
    mapped = mapping.run(*design, library, str(tmp_path))
    assert mapped.cells and set(mapped.cells) <= mapping.written_cells(library)
    assert [problem for problem in mapped.problems if "warning" not in problem.lower()] == []


@pytest.mark.parametrize("library, design", BUILT)
def test_built_library_maps_without_warning(library, design, tmp_path, request):
    # ABC maps a library with a two-input AND, NAND, OR or NOR gate, and warns when it holds no buffer; the gate map
    # of an inverter and an XOR does not go through ABC's genlib reader
    if any(gate in mapping.gate_cells(mapping.cell_functions(library)) for gate in mapping.TWO_INPUT):
        request.applymarker(pytest.mark.xfail(
            strict=True, reason="listed miss: ABC warns 'genlib library reader cannot detect the buffer gate', because "
                                "no written library holds a buffer yet (signoff/pending, exgp:yosys)"))
    mapped = mapping.run(*design, library, str(tmp_path))
    assert mapped.problems == []
