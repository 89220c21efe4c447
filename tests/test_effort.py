import json
import os
import tomllib
from pathlib import Path

import pytest

from exgp import cli, effort
from exgp.effort import EffortError
from exgp.kit import Kit

BUILD = os.environ.get("EXGP_BUILD", "build")
LINES = ",".join(effort.LINE_FIELDS)


def write_lines(folder, cell, rows):
    path = folder / f"{cell}.tt.csv"
    path.write_text(LINES + "\n" + "\n".join(rows) + "\n")
    return path


def inverter_rows(arc="INVx2_ASAP7_75t_R/A/negative/only", written="yes"):
    # rise: 10 ps at h = 1, 16 ps at h = 4; fall: 8 ps and 17 ps
    return [f"{arc},rise,20,0.5,0.5,10.0,{written}", f"{arc},rise,20,0.5,2.0,16.0,{written}",
            f"{arc},fall,20,0.5,0.5,8.0,{written}", f"{arc},fall,20,0.5,2.0,17.0,{written}"]


DEVICES = {"R": {"gamma": 1.5, "nmos": {"vt": 0.25, "kappa": 1.8, "r_per_unit_kohm": 12.0},
                 "pmos": {"vt": 0.22, "kappa": 1.7, "r_per_unit_kohm": 18.0}}}
FINS = {"R": {"nmos": 6, "pmos": 6}}
FIXTURES = Path(__file__).parent / "fixtures"


def test_tau_g_and_p_against_a_hand_calculation(tmp_path):
    write_lines(tmp_path, "INVx2_ASAP7_75t_R", inverter_rows())
    nand = "NAND3xp33_ASAP7_75t_R/A/negative/B1_C1"
    write_lines(tmp_path, "NAND3xp33_ASAP7_75t_R", [
        f"{nand},rise,20,0.4,0.4,12.0,no", f"{nand},rise,20,0.4,1.6,21.0,no",
        f"{nand},fall,20,0.4,0.4,14.0,no", f"{nand},fall,20,0.4,1.6,26.0,no"])
    lines = effort.read_lines(tmp_path, "tt")
    c_p = {"INVx2_ASAP7_75t_R/A/negative/only": 0.3, nand: 0.8}
    rows, flavours = effort.report(lines, c_p, DEVICES, FINS)

    # inverter: s0 rise 2, fall 3, so tau 2.5; s1 rise 8, fall 5, so p_inv 6.5 / 2.5 = 2.6
    assert flavours[0]["tau_ps"] == pytest.approx(2.5)
    assert flavours[0]["p_inv"] == pytest.approx(2.6)
    # kappa measured: R_inv n = 12 / 6 = 2 kOhm, C_inv 0.5 fF, so 2.5 / (2 * 0.5) = 2.5
    assert flavours[0]["kappa_measured_n"] == pytest.approx(2.5)
    assert flavours[0]["kappa_measured_p"] == pytest.approx(2.5 / 1.5)
    row = next(row for row in rows if row["arc"] == nand)
    # nand: s0 rise 3, s1 rise 9; s0 fall 4, s1 fall 10
    assert row["g_rise"] == pytest.approx(1.2) and row["g_fall"] == pytest.approx(1.6)
    assert row["p_rise"] == pytest.approx(3.6) and row["p_fall"] == pytest.approx(4.0)
    assert row["c_p_over_c_in"] == pytest.approx(2.0)
    assert row["written"] == "no"
    # chapter: (2 + 3) / 3 with gamma 2, (1.5 + 3) / 2.5 measured, 3 p_inv
    assert row["g_chapter_gamma2"] == pytest.approx(5 / 3)
    assert row["g_chapter_gamma_measured"] == pytest.approx(1.8)
    assert row["p_chapter"] == pytest.approx(7.8)


def test_chapter_estimates():
    assert effort.chapter_estimate("NOR2x1_ASAP7_75t_R", 2.0, 1.0) == pytest.approx((5 / 3, 2.0))
    assert effort.chapter_estimate("XOR2xp5_ASAP7_75t_R", 2.0, 1.5) == pytest.approx((4.0, 6.0))
    assert effort.chapter_estimate("INVx2_ASAP7_75t_R", 1.3, 2.0) == pytest.approx((1.0, 2.0))
    assert effort.chapter_estimate("NAND3xp33_ASAP7_75t_SL", 2.0, 1.0) == pytest.approx((5 / 3, 3.0))
    assert effort.chapter_estimate("AOI22xp5_ASAP7_75t_R", 2.0, 1.0) is None
    assert effort.chapter_estimate("MAJIxp5_ASAP7_75t_R", 2.0, 1.0) is None


def test_chapter_estimates_of_sky130_names():
    def estimate(kind, gamma=2.0, p_inv=1.0):
        return effort.chapter_estimate(f"sky130_fd_sc_hd__{kind}", gamma, p_inv)
    assert estimate("inv_2", 3.4, 2.8) == pytest.approx((1.0, 2.8))
    assert estimate("nand3_1") == pytest.approx((5 / 3, 3.0))
    assert estimate("nor2_1", 3.0) == pytest.approx((7 / 4, 2.0))
    assert estimate("xor2_1", 2.0, 1.5) == pytest.approx((4.0, 6.0))
    # an inverted input, the complement and a clock inverter are other kinds; the majority cell has two stages
    for kind in ("nand3b_1", "nor2b_1", "xnor2_1", "clkinv_1", "a22oi_1", "maj3_1", "xor3_1"):
        assert estimate(kind) is None, kind


def test_line_through_two_loads():
    assert effort.line_of([(2.0, 16.0), (0.5, 10.0)], 0.5) == pytest.approx((2.0, 8.0))
    with pytest.raises(EffortError):
        effort.line_of([(0.5, 10.0), (0.5, 11.0)], 0.5)


def test_edges_apart_takes_the_larger_in_both_orders():
    close = {"rise": 1.0, "fall": 1.01}
    far = {"rise": 2.0, "fall": 1.0}
    assert effort.edges_apart(close, far) == pytest.approx(0.5)
    assert effort.edges_apart(far, close) == pytest.approx(0.5)


def test_garbled_or_incomplete_lines_fail(tmp_path):
    with pytest.raises(EffortError):
        effort.read_lines(tmp_path, "tt")
    rows = inverter_rows()
    write_lines(tmp_path, "INVx2_ASAP7_75t_R", rows[:3])
    with pytest.raises(EffortError, match="two loads"):
        effort.read_lines(tmp_path, "tt")
    write_lines(tmp_path, "INVx2_ASAP7_75t_R", rows[:3] + [rows[3].replace("17.0", "seventeen")])
    with pytest.raises(EffortError, match="not a number"):
        effort.read_lines(tmp_path, "tt")
    write_lines(tmp_path, "INVx2_ASAP7_75t_R", rows[:3] + [rows[3].replace(",fall,", ",down,")])
    with pytest.raises(EffortError, match="garbled"):
        effort.read_lines(tmp_path, "tt")


def test_a_flavour_without_its_inverter_fails(tmp_path):
    nand = "NAND3xp33_ASAP7_75t_R/A/negative/B1_C1"
    write_lines(tmp_path, "NAND3xp33_ASAP7_75t_R", [row.replace("INVx2_ASAP7_75t_R/A/negative/only", nand)
                                                    for row in inverter_rows()])
    with pytest.raises(EffortError, match="the reference inverter of flavour R: 0 effort lines"):
        effort.report(effort.read_lines(tmp_path, "tt"), {nand: 0.3}, DEVICES, FINS)


def fresh(g=1.5, p=3.0):
    return {"arc": "X", "g_rise": g, "g_fall": g * 1.2, "p_rise": p, "p_fall": p * 0.8}


def test_tolerance_just_past_its_limit_in_both_directions():
    tolerance = 0.01
    for factor, caught in ((1.0102, True), (1.0098, False), (0.9898, True), (0.9902, False)):
        reported = dict(fresh())
        reported["p_fall"] *= factor
        problems, worst = effort.compare(reported, fresh(), tolerance)
        assert bool(problems) == caught, factor
        assert worst == pytest.approx(abs(factor - 1))


def test_a_factor_of_two_and_a_swapped_edge_are_caught():
    doubled = dict(fresh(), g_rise=3.0)
    assert effort.compare(doubled, fresh(), 0.01)[0]
    swapped = dict(fresh(), g_rise=fresh()["g_fall"], g_fall=fresh()["g_rise"])
    assert effort.compare(swapped, fresh(), 0.01)[0]


def report_text(rows):
    return ",".join(effort.REPORT_FIELDS) + "\n" + "\n".join(rows) + "\n"


def report_row(arc="INVx2_ASAP7_75t_R/A/negative/only", g_rise="1.0"):
    values = {name: "1.0" for name in effort.REPORT_FIELDS}
    values.update(flavour="R", cell=arc.split("/")[0], arc=arc, written="yes", g_rise=g_rise)
    return ",".join(values[name] for name in effort.REPORT_FIELDS)


def test_missing_or_garbled_report_fails(tmp_path):
    path = tmp_path / "effort.tt.csv"
    with pytest.raises(EffortError, match="cannot read"):
        effort.read_report(path)
    path.write_text(report_text([report_row()]))
    assert effort.read_report(path)["INVx2_ASAP7_75t_R/A/negative/only"]["g_rise"] == 1.0
    path.write_text(report_text([report_row(g_rise="")]))
    with pytest.raises(EffortError, match="g_rise"):
        effort.read_report(path)
    path.write_text(report_text([report_row()[:-4]]))
    with pytest.raises(EffortError, match="garbled"):
        effort.read_report(path)
    path.write_text(report_text([report_row(), report_row()]))
    with pytest.raises(EffortError, match="twice"):
        effort.read_report(path)


def test_check_fails_on_a_sample_arc_missing_from_the_report(tmp_path, capsys):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "effort.tt.csv").write_text(report_text([report_row()]))
    text = open("configs/asap7.toml").read()
    start = text.index("sample = [", text.index("[effort]"))
    config = tmp_path / "config.toml"
    config.write_text(text[:start] + 'sample = ["NOR2x1_ASAP7_75t_R/A/negative/B0"]\n'
                      + text[text.index("[pincap_check]"):])
    code = cli.main(["check-effort", "--kit", "asap7", "--corner", "tt", "--config", str(config),
                     "--build", str(tmp_path)])
    assert code == 1
    assert "NOR2x1_ASAP7_75t_R/A/negative/B0 is not in the effort report" in capsys.readouterr().err


def test_inverter_fins(real_kit):
    from exgp import netlist
    text = netlist.extract(real_kit, "INVx2_ASAP7_75t_R")
    assert effort.inverter_sizes(text, "INVx2_ASAP7_75t_R", real_kit.device_size(),
                                 real_kit.device_models("R")) == {"nmos": 6, "pmos": 6}


SKY130_INVERTER = "sky130_fd_sc_hd__inv_2"


def sky130_widths(text):
    kit = Kit("sky130hd", "tt")
    return effort.inverter_sizes(text, SKY130_INVERTER, kit.device_size(), kit.device_models("hd"))


def test_inverter_widths_against_a_hand_count():
    # X1 and X2 are nfet_01v8 of w=0.65, X0 and X3 pfet_01v8_hvt of w=1
    text = (FIXTURES / "sky130_fd_sc_hd__inv_2.spice").read_text()
    assert sky130_widths(text) == pytest.approx({"nmos": 1.3, "pmos": 2.0})
    continued = text.replace(" w=0.65 l=0.15", "\n+ w=0.65 l=0.15", 1)
    assert sky130_widths(continued) == pytest.approx({"nmos": 1.3, "pmos": 2.0})


@pytest.mark.parametrize("change, message", [
    ((" w=1 l=0.15", " l=0.15"), "0 values of w, expected one"),
    ((" w=1 l=0.15", " w=1 w=1 l=0.15"), "2 values of w, expected one"),
    (("w=0.65 l", "w=0.65u l"), "w 0.65u is not a number"),
    (("w=0.65 l", "w=0 l"), "w 0 is not a positive number"),
    (("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8"), "X0 is not of the flavour's models"),
    (("X1 VGND A Y VNB", "X1 VGND A"), "X1 is not of the flavour's models"),
])
def test_garbled_inverter_netlist_fails(change, message):
    text = (FIXTURES / "sky130_fd_sc_hd__inv_2.spice").read_text()
    assert change[0] in text
    with pytest.raises(EffortError, match=message):
        sky130_widths(text.replace(*change))


def test_inverter_without_a_device_type_fails():
    text = (FIXTURES / "sky130_fd_sc_hd__inv_2.spice").read_text()
    kept = "\n".join(line for line in text.splitlines() if "pfet" not in line)
    with pytest.raises(EffortError, match="no devices of both types"):
        sky130_widths(kept)


def sky130_lines(folder):
    inverter = f"{SKY130_INVERTER}/A/negative/only"
    write_lines(folder, SKY130_INVERTER, [row.replace("INVx2_ASAP7_75t_R/A/negative/only", inverter)
                                           for row in inverter_rows()])
    majority = "sky130_fd_sc_hd__maj3_1/A/positive/B0_C1"
    write_lines(folder, "sky130_fd_sc_hd__maj3_1", [
        f"{majority},rise,20,0.4,0.4,40.0,yes", f"{majority},rise,20,0.4,1.6,46.0,yes",
        f"{majority},fall,20,0.4,0.4,50.0,yes", f"{majority},fall,20,0.4,1.6,56.0,yes"])
    return inverter, majority


def test_majority_cell_is_reported_whole(tmp_path):
    inverter, majority = sky130_lines(tmp_path)
    devices = {"hd": DEVICES["R"]}
    rows, flavours = effort.report(effort.read_lines(tmp_path, "tt"), {inverter: 0.3, majority: 0.5}, devices,
                                   {"hd": {"nmos": 1.3, "pmos": 2.0}})
    row = next(row for row in rows if row["arc"] == majority)
    # s0 2 ps on both edges and s1 38 and 48 ps against tau 2.5 ps: the whole cell's g and p
    assert (row["g_rise"], row["g_fall"]) == pytest.approx((0.8, 0.8))
    assert (row["p_rise"], row["p_fall"]) == pytest.approx((15.2, 19.2))
    assert row["stages"] == 2 and row["g_chapter_gamma2"] is None and row["p_chapter"] is None
    # R_inv n = 12 kOhm um / 1.3 um
    assert flavours[0]["r_inv_n_kohm"] == pytest.approx(12.0 / 1.3)
    summary = effort.summary_markdown(rows, flavours, "made here")
    assert "| sky130_fd_sc_hd__maj3_1 | 1 |" in summary and "no estimate, whole cell of 2 stages" in summary


def test_negative_arc_of_a_two_stage_cell_fails(tmp_path):
    inverter, majority = sky130_lines(tmp_path)
    negative = majority.replace("positive", "negative")
    path = tmp_path / "sky130_fd_sc_hd__maj3_1.tt.csv"
    path.write_text(path.read_text().replace(majority, negative))
    with pytest.raises(EffortError, match="not a positive arc, which 2 inverting stages give"):
        effort.report(effort.read_lines(tmp_path, "tt"), {inverter: 0.3, negative: 0.5}, {"hd": DEVICES["R"]},
                      {"hd": {"nmos": 1.3, "pmos": 2.0}})


@pytest.mark.parametrize("kit, build", [("asap7", BUILD), ("sky130hd", os.path.join(BUILD, "sky130hd"))])
def test_sample_reveals_a_factor_of_two_and_a_swapped_edge(kit, build):
    """on the built report, each sample arc's edges lie more than twice the tolerance apart"""
    with open(f"configs/{kit}.toml", "rb") as handle:
        settings = tomllib.load(handle)["effort"]
    reported = effort.read_report(os.path.join(build, "reports", "effort.tt.csv"))
    built = {row["cell"] for row in reported.values()}
    # the CI sample's report holds some cells of the configuration, the release build's every one
    arcs = [arc for arc in settings["sample"] if arc.split("/")[0] in built]
    cells = set()
    for arc in arcs:
        row = reported[arc]
        cells.add(arc.split("/")[0])
        swapped = dict(row, g_rise=row["g_fall"], g_fall=row["g_rise"], p_rise=row["p_fall"], p_fall=row["p_rise"])
        assert effort.compare(swapped, row, settings["tolerance"])[0], arc
        for name in ("g_rise", "g_fall", "p_rise", "p_fall"):
            assert effort.compare(dict(row, **{name: 2 * row[name]}), row, settings["tolerance"])[0], arc
    assert built and cells == built
    if kit == "asap7":
        assert "NAND3xp33_ASAP7_75t_R/A/negative/B1_C1" in arcs


def test_sky130hd_sample_takes_the_edges_furthest_apart():
    """each cell's arc state in [effort] sample is the one of the built report whose rise and fall g or p differ most"""
    with open("configs/sky130hd.toml", "rb") as handle:
        sample = tomllib.load(handle)["effort"]["sample"]
    reported = effort.read_report(os.path.join(BUILD, "sky130hd", "reports", "effort.tt.csv"))
    furthest = {}
    for arc, row in reported.items():
        apart = effort.edges_apart({edge: row[f"g_{edge}"] for edge in effort.EDGES},
                                   {edge: row[f"p_{edge}"] for edge in effort.EDGES})
        if apart > furthest.get(row["cell"], ("", -1.0))[1]:
            furthest[row["cell"]] = (arc, apart)
    assert sorted(arc for arc, _ in furthest.values()) == sorted(arc for arc in sample if arc.split("/")[0] in furthest)


def effort_sample_config(tmp_path, arcs):
    text = open("configs/asap7.toml").read()
    start = text.index("sample = [", text.index("[effort]"))
    config = tmp_path / "config.toml"
    config.write_text(text[:start] + f"sample = {json.dumps(arcs)}\n" + text[text.index("[pincap_check]"):])
    return str(config)


def test_check_of_the_sample_takes_the_arcs_of_its_cells(tmp_path, capsys):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "effort.tt.csv").write_text(report_text([report_row()]))
    config = effort_sample_config(tmp_path, ["AOI22xp5_ASAP7_75t_R/B1/negative/A10_A21_B21",
                                             "NOR2x1_ASAP7_75t_R/A/negative/B0"])
    code = cli.main(["check-effort", "--kit", "asap7", "--corner", "tt", "--config", config, "--sample",
                     "--build", str(tmp_path)])
    printed = capsys.readouterr()
    assert code == 1
    assert "effort check on the 1 arc states of [effort] sample whose cells [sample] cells holds" in printed.out
    assert "NOR2x1_ASAP7_75t_R/A/negative/B0 is not in the effort report" in printed.err


def test_check_of_the_sample_without_an_arc_of_its_cells_fails(tmp_path, capsys):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "effort.tt.csv").write_text(report_text([report_row()]))
    config = effort_sample_config(tmp_path, ["AOI22xp5_ASAP7_75t_R/B1/negative/A10_A21_B21"])
    code = cli.main(["check-effort", "--kit", "asap7", "--corner", "tt", "--config", config, "--sample",
                     "--build", str(tmp_path)])
    assert code == 1
    assert "no arc state of [effort] sample is of a cell of [sample] cells" in capsys.readouterr().err


def test_effort_of_the_sample_refuses_lines_of_other_cells(tmp_path, capsys):
    lines = tmp_path / "reports" / "effort"
    lines.mkdir(parents=True)
    arc = "AOI22xp5_ASAP7_75t_R/B1/negative/A10_A21_B21"
    rows = [f"{arc},{edge},10,0.5,{load},{delay},yes" for edge in effort.EDGES
            for load, delay in ((0.5, 8.0), (2.0, 14.0))]
    (lines / "AOI22xp5_ASAP7_75t_R.tt.csv").write_text("\n".join([",".join(effort.LINE_FIELDS)] + rows) + "\n")
    code = cli.main(["effort", "--kit", "asap7", "--corner", "tt", "--sample", "--build", str(tmp_path)])
    assert code == 1
    assert "effort lines of AOI22xp5_ASAP7_75t_R, which [sample] cells does not name" in capsys.readouterr().err
