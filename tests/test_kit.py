import gzip
import os
import re
from dataclasses import replace

import pytest

from conftest import make_header
from exgp.kit import Kit, KitError, header_differences

CELL = "INVx2_ASAP7_75t_R"


def test_fake_kit_reads(fake_kit):
    view = fake_kit().cell(CELL)
    assert view.area == pytest.approx(0.02916)
    assert (view.index_1, view.index_2) == ([5.0, 20.0], [1.0, 4.0])
    assert view.pins == {"A": "input", "Y": "output"}
    assert view.header.vdd == 0.7 and view.header.temp == 25.0


def test_missing_header_field_is_named(fake_kit):
    kit = fake_kit(lambda text: text.replace("  slew_derate_from_library : 1;\n", ""))
    with pytest.raises(KitError, match="slew_derate_from_library missing") as caught:
        kit.cell(CELL)
    assert "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib" in str(caught.value)


@pytest.mark.parametrize("field, line", [
    ("default_max_transition", "  default_max_transition : 320;\n"),
    ("default_fanout_load", "  default_fanout_load : 1;\n"),
    ("default_output_pin_cap", "  default_output_pin_cap : 0;\n"),
])
def test_missing_design_rule_field_is_named(fake_kit, field, line):
    assert fake_kit().cell(CELL).header.fields[field] == line.split(":")[1].strip(" ;\n")
    kit = fake_kit(lambda text: text.replace(line, ""))
    with pytest.raises(KitError, match=f"asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib: header field {field} missing"):
        kit.cell(CELL)


def test_garbled_design_rule_field_is_refused(fake_kit):
    kit = fake_kit(lambda text: text.replace("default_max_transition : 320;", "default_max_transition : fast;"))
    with pytest.raises(KitError, match="header field default_max_transition is not a number"):
        kit.cell(CELL)


def test_garbled_liberty_fails(fake_kit):
    kit = fake_kit(lambda text: text.replace('time_unit : "1ps";', 'time_unit : "1ps" {{ ;;'))
    with pytest.raises(KitError, match="does not parse"):
        kit.cell(CELL)


def test_garbled_cell_group_fails(fake_kit):
    kit = fake_kit(lambda text: text.replace('values ("3, 9", "5, 12");', 'values ("3, 9", "5, 12"'))
    with pytest.raises(KitError, match=f"cell {CELL} does not parse"):
        kit.cell(CELL)


def test_unknown_kit_fails():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        Kit("nokit", "tt")


@pytest.mark.parametrize("temperature", ["-40.1", "125.1"])
def test_temperature_past_range_refused(fake_kit, temperature):
    kit = fake_kit(lambda text: text.replace("temperature : 25;", f"temperature : {temperature};"))
    with pytest.raises(KitError, match=f"temperature {float(temperature)} C is outside -40 to 125 C"):
        kit.cell(CELL)


@pytest.mark.parametrize("temperature", ["-39.9", "124.9"])
def test_temperature_inside_range_accepted(fake_kit, temperature):
    kit = fake_kit(lambda text: text.replace("temperature : 25;", f"temperature : {temperature};"))
    assert kit.cell(CELL).header.temp == float(temperature)


def test_real_kit_inverter(real_kit):
    view = real_kit.cell(CELL)
    assert view.area == 0.05832
    assert view.index_1 == [5, 10, 20, 40, 80, 160, 320]
    assert view.index_2 == [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]
    assert view.header.vdd == 0.7
    assert view.header.pct("slew_upper_threshold_pct_rise") == 90
    fields = view.header.fields
    assert (fields["default_max_transition"], fields["default_fanout_load"], fields["default_output_pin_cap"]) == \
        ("320", "1", "0")


def test_missing_lef_is_named(fake_kit):
    kit = fake_kit()
    lef = kit.lef("R")
    os.remove(lef)
    with pytest.raises(KitError, match=f"{lef}: missing, looked for under FLOW_HOME={kit.flow_home}"):
        kit.cell(CELL)


def test_missing_model_card_is_named(fake_kit):
    kit = fake_kit()
    with pytest.raises(KitError, match=f"7nm_TT.pm: missing, looked for under PDK_ROOT={kit.pdk_root}"):
        kit.model_card()
    with pytest.raises(KitError, match="bsimcmg.osdi: missing, looked for under PDK_ROOT"):
        kit.osdi()
    with pytest.raises(KitError, match="asap7sc7p5t_28_R.sp: missing, looked for under PDK_ROOT"):
        kit.netlist("R")


def test_missing_liberty_is_named(tmp_path):
    kit = Kit("asap7", "tt", flow_home=str(tmp_path), pdk_root=str(tmp_path))
    with pytest.raises(KitError, match=f"RVT_TT_nldm.*no Liberty file, looked for under FLOW_HOME={tmp_path}"):
        kit.cell(CELL)


def test_ramp_asap7_thresholds():
    assert make_header().ramp(20, "rise") == pytest.approx(25)


def test_ramp_other_thresholds():
    header = make_header(slew_lower_threshold_pct_rise="30", slew_upper_threshold_pct_rise="70",
                         slew_lower_threshold_pct_fall="20", slew_upper_threshold_pct_fall="80",
                         slew_derate_from_library="0.5")
    # rise: 20 ps * 0.5 / ((70 - 30) / 100) = 10 / 0.4 = 25 ps
    assert header.ramp(20, "rise") == pytest.approx(25)
    # fall: 20 ps * 0.5 / ((80 - 20) / 100) = 10 / 0.6 = 16.667 ps
    assert header.ramp(20, "fall") == pytest.approx(50 / 3)


# the header of a library drawn from several shipped files

@pytest.mark.parametrize("field, value", [("slew_derate_from_library", "0.5"), ("time_unit", "1ns"),
                                          ("nom_voltage", "0.77"), ("input_threshold_pct_rise", "40")])
def test_taken_over_value_that_differs_is_refused(field, value):
    refused, _ = header_differences(make_header(), make_header(**{field: value}))
    assert refused and refused[0].startswith(field)


@pytest.mark.parametrize("key, value", [("voltage", 0.77), ("temperature", 0.0), ("process", 2.0)])
def test_operating_condition_that_differs_is_refused(key, value):
    other = make_header()
    other.operating_conditions = {**other.operating_conditions, key: value}
    refused, _ = header_differences(make_header(), other)
    assert refused == [f"operating_conditions {key} {value:g} against {make_header().operating_conditions[key]:g}"]


def test_names_groups_and_default_limits_are_only_reported():
    other = replace(make_header(default_max_transition="4000"), condition_name="FF_0.77_0", groups=())
    named = replace(make_header(), groups=("input_voltage", "output_voltage"))
    refused, reported = header_differences(named, other)
    assert refused == []
    assert reported == ["operating conditions FF_0.77_0 against PVT_0P7V_25C",
                        "default_max_transition 4000 against 320", "groups none against input_voltage, output_voltage"]
    assert header_differences(named, named) == ([], [])


def test_ff_library_takes_the_named_file_and_notes_the_others(real_kit):
    names = {"R": "asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz"}
    kit = Kit("asap7", "ff", flow_home=real_kit.flow_home, pdk_root=real_kit.pdk_root, headers=names)
    files = kit.liberty_files("R")
    assert len([path for path in files if "SIMPLE_RVT_FF" in path]) == 1
    assert kit.cell("NAND3xp33_ASAP7_75t_R").header is kit.header("R")
    notes = kit.check_library("R", ["INVx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R"])
    assert any("SIMPLE_RVT_FF_nldm_250407" in note and "FF_0.77_0 against PVT_0P77V_0C" in note for note in notes)
    assert kit.header("R").condition_name == "PVT_0P77V_0C" and kit.header("R").vdd == 0.77


def test_named_file_of_another_corner_is_refused(real_kit):
    kit = Kit("asap7", "ff", flow_home=real_kit.flow_home, pdk_root=real_kit.pdk_root,
              headers={"R": "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"})
    with pytest.raises(KitError, match="not a Liberty file of flavour R at corner ff"):
        kit.header("R")


def test_cell_with_two_grids_is_refused(fake_kit):
    kit = fake_kit()
    nldm = os.path.join(os.path.join(kit.flow_home, "platforms", "asap7"), "lib", "NLDM")
    original = os.path.join(nldm, "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib")
    text = open(original).read()
    with open(os.path.join(nldm, "asap7sc7p5t_SIMPLE_RVT_TT_nldm_220122.lib"), "w") as handle:
        handle.write(text.replace('index_1 ("5, 20', 'index_1 ("6, 20'))
    with pytest.raises(KitError, match="index grids differ between"):
        kit.cell(kit.reference_cell("R"))


@pytest.mark.parametrize("value", ["50.000001", "49.999999"])
def test_threshold_just_past_equality_is_refused(value):
    refused, _ = header_differences(make_header(), make_header(input_threshold_pct_fall=value))
    assert refused == [f"input_threshold_pct_fall {value} against 50"]
    assert header_differences(make_header(), make_header(input_threshold_pct_fall="50.0")) == ([], [])


def test_unknown_corner_refused_before_any_run():
    with pytest.raises(KitError, match="corner 'fs' is not a corner of kit asap7; its corners are tt, ff, ss"):
        Kit("asap7", "fs")


def test_file_of_a_library_that_differs_stops_the_run(real_kit, tmp_path):
    # a copy of the shipped SS files in which the SIMPLE file gives another slew derate
    nldm = tmp_path / "platforms" / "asap7" / "lib" / "NLDM"
    nldm.mkdir(parents=True)
    (tmp_path / "platforms" / "asap7" / "lef").mkdir()
    source = os.path.join(os.path.join(real_kit.flow_home, "platforms", "asap7"), "lib", "NLDM")
    for name in ("asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz", "asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz"):
        with gzip.open(os.path.join(source, name), "rt") as handle:
            text = handle.read()
        if "SIMPLE" in name:
            text = text.replace("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;", 1)
        (nldm / name.removesuffix(".gz")).write_text(text)
    lef = os.path.join(os.path.join(real_kit.flow_home, "platforms", "asap7"), "lef", "asap7sc7p5t_28_R_1x_220121a.lef")
    (tmp_path / "platforms" / "asap7" / "lef" / os.path.basename(lef)).write_text(open(lef).read())
    kit = Kit("asap7", "ss", flow_home=str(tmp_path), pdk_root=real_kit.pdk_root,
              headers={"R": "asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib"})
    with pytest.raises(KitError, match=r"SIMPLE_RVT_SS_nldm_211120.lib: slew_derate_from_library 0.5 against 1, "
                                       r"which .*INVBUF_RVT_SS_nldm_220122.lib gives"):
        kit.check_library("R", ["INVx2_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R"])


# kit descriptions

@pytest.mark.parametrize("table, key", [("", "reference_inverter"), ("", "units"), ("supplies", "bodies"),
                                        ("liberty", "files"), ("models", "spiceinit"), ("netlist", "extraction")])
def test_description_with_a_missing_key_is_refused(tmp_path, monkeypatch, capsys, table, key):
    from exgp import cli, kit as kits
    text = (kits.KITS_FOLDER / "sky130hd.toml").read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{key} = "))
    (tmp_path / "sky130hd.toml").write_text(text.replace(line + "\n", ""))
    monkeypatch.setattr(kits, "KITS_FOLDER", tmp_path)
    monkeypatch.setattr(kits, "_descriptions", {})
    # the two tables of two forms name both forms
    expected = (f"\\[{table}\\] must hold exactly one of" if table in ("models", "netlist")
                else re.escape(f"[{table}] {key} missing" if table else f"{key} missing"))
    with pytest.raises(KitError, match=expected):
        kits.description("sky130hd")
    monkeypatch.setattr(kits, "_descriptions", {})
    assert cli.main(["run", "--kit", "sky130hd", "--corner", "tt", "--build", str(tmp_path / "build")]) == 1
    assert "sky130hd.toml" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


def test_unknown_kit_names_the_kits():
    with pytest.raises(KitError, match="kit 'nokit' is not supported; the kits are asap7, sky130hd"):
        Kit("nokit", "tt")


def test_cell_names_of_both_kits():
    from exgp import kit as kits
    assert kits.flavour_of("NAND3xp33_ASAP7_75t_SL") == "SL" and kits.kind_of("NAND3xp33_ASAP7_75t_SL") == "NAND3xp33"
    assert kits.flavour_of("sky130_fd_sc_hd__maj3_1") == "hd" and kits.kind_of("sky130_fd_sc_hd__maj3_1") == "maj3_1"
    assert kits.kit_of("sky130_fd_sc_hd__inv_2") == "sky130hd" and kits.is_reference("sky130_fd_sc_hd__inv_2")
    assert not kits.is_reference("NAND3xp33_ASAP7_75t_R") and kits.is_reference("INVx2_ASAP7_75t_L")
    assert kits.cell_names("sky130hd", ["inv_2", "sky130_fd_sc_hd__nor2_1"], ["hd"]) == [
        "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__nor2_1"]
    assert kits.check_cell("asap7", "INVx2_ASAP7_75t_XL") == "is not a cell name of kit asap7"
    with pytest.raises(KitError, match="not a cell name of any kit"):
        kits.flavour_of("INVx2")


def test_sky130hd_grid_in_ps_and_ff():
    # the kit's index is in ns and pF: 0.0230506 ns is 23.0506 ps and 0.00147641 pF is 1.47641 fF
    kit = Kit("sky130hd", "tt", headers={"hd": "sky130_fd_sc_hd__tt_025C_1v80.lib"})
    view = kit.cell("sky130_fd_sc_hd__inv_2")
    assert view.index_1[:2] == [10.0, 23.0506] and view.index_1[-1] == 1500.0
    assert view.index_2[:2] == [0.5, 1.47641] and view.index_2[-1] == 331.431
    assert view.pins == {"A": "input", "Y": "output"}
    assert (view.header.time_scale, view.header.capacitance_scale, view.header.vdd) == (1000.0, 1000.0, 1.8)
    assert kit.supplies() == {"VPWR": "vdd", "VGND": "vss", "VPB": "vdd", "VNB": "vss"}
    section = kit.model_section()
    assert ".lib" not in section and all(line.startswith((".param", ".include")) for line in section.splitlines())
    assert all(os.path.isfile(path.strip('"')) for path in re.findall(r'^\.include (\S+)$', section, re.M))


def test_header_in_other_units_is_refused(fake_kit):
    kit = fake_kit(lambda text: text.replace('time_unit : "1ps"', 'time_unit : "1ns"'))
    with pytest.raises(KitError, match="time_unit 1ns is not the kit's 1ps"):
        kit.header("R")


# the devices of the effort report

def described(tmp_path, monkeypatch, change):
    from exgp import kit as kits
    text = (kits.KITS_FOLDER / "sky130hd.toml").read_text()
    assert change[0] in text
    (tmp_path / "sky130hd.toml").write_text(text.replace(*change))
    monkeypatch.setattr(kits, "KITS_FOLDER", tmp_path)
    monkeypatch.setattr(kits, "_descriptions", {})
    return kits.description("sky130hd")


DEVICES_REFUSAL = r"\[devices\] must give models and size \(each a pair of n and p\), measure and prefix"


@pytest.mark.parametrize("old, new, message", [
    ('prefix = "X"\n', "", DEVICES_REFUSAL),
    ('prefix = "X"', 'prefix = "X"\nfins = 3', DEVICES_REFUSAL),
    ('size = ["w=0.65 l=0.15", "w=1 l=0.15"]', 'size = "w=0.65 l=0.15"', DEVICES_REFUSAL),
    ('size = ["w=0.65 l=0.15", "w=1 l=0.15"]', 'size = ["w=0.65 l=0.15"]', DEVICES_REFUSAL),
    ('_hvt"]}', '_hvt", "sky130_fd_pr__pfet_01v8"]}', DEVICES_REFUSAL),
    ('"w=1 l=0.15"]', '"l=0.15"]', "size of pmos: 0 values of w, expected one"),
    ('"w=1 l=0.15"]', '"w=1 w=2 l=0.15"]', "size of pmos: 2 values of w, expected one"),
    ('"w=1 l=0.15"]', '"w=0 l=0.15"]', "size of pmos: w 0 is not a positive number"),
    ('"w=1 l=0.15"]', '"w=wide l=0.15"]', "size of pmos: w wide is not a number"),
    ('measure = "w"', 'measure = "nfin"', "size of nmos: 0 values of nfin"),
    ('measure = "w"', 'measure = "w="', "measure must name an instance parameter"),
    ('prefix = "X"', 'prefix = "XM"', "prefix must be one letter"),
    ("(?P<inputs>", "(?P<count>", "chapter_kinds must name the groups gate and inputs"),
    ("(?P<gate>inv", "(?P<gate>(inv", "chapter_kinds does not compile"),
    ("stages = {maj3_1 = 2}", "stages = {maj3_1 = 1}", "stages of maj3_1 must be a whole number of two or more"),
    ("stages = {maj3_1 = 2}", 'stages = {maj3_1 = "two"}', "stages of maj3_1 must be a whole number"),
])
def test_garbled_devices_and_kinds_are_refused(tmp_path, monkeypatch, old, new, message):
    with pytest.raises(KitError, match=message):
        described(tmp_path, monkeypatch, (old, new))


PATHS_REFUSAL = r"\[paths\] must give light_fanout_bound_pct, a number"


@pytest.mark.parametrize("table", [
    '[paths]\nlight_fanout_bound_pct = "20"\n', "[paths]\nlight_fanout_bound_pct = true\n",
    "[paths]\nlight_fanout_bound_pct = nan\n", "[paths]\n", "[paths]\nlight_fanout_bound_pct = 20\nstages = 4\n"])
def test_garbled_paths_table_is_refused(tmp_path, monkeypatch, table):
    with pytest.raises(KitError, match=PATHS_REFUSAL):
        described(tmp_path, monkeypatch, ("[lef]", table + "\n[lef]"))


def test_paths_table_is_read(tmp_path, monkeypatch):
    found = described(tmp_path, monkeypatch, ("[lef]", "[paths]\nlight_fanout_bound_pct = 15.5\n\n[lef]"))
    assert found["paths"] == {"light_fanout_bound_pct": 15.5}


def test_width_just_above_zero_is_taken(tmp_path, monkeypatch):
    described(tmp_path, monkeypatch, ('"w=1 l=0.15"]', '"w=1e-9 l=0.15"]'))
    assert Kit("sky130hd", "tt").device_size().amounts == {"nmos": 0.65, "pmos": 1e-9}


def test_device_size_of_both_kits(real_kit):
    size = real_kit.device_size()
    assert (size.prefix, size.measure, size.amounts) == ("N", "nfin", {"nmos": 3.0, "pmos": 3.0})
    assert size.sizes == {"nmos": "L=2e-08 nfin=3", "pmos": "L=2e-08 nfin=3"}
    size = Kit("sky130hd", "tt").device_size()
    assert (size.prefix, size.measure, size.amounts) == ("X", "w", {"nmos": 0.65, "pmos": 1.0})


def test_chapter_kinds_and_stages_of_both_kits():
    from exgp import kit as kits
    assert kits.chapter_kind("NAND3xp33_ASAP7_75t_L") == ("nand", 3)
    assert kits.chapter_kind("INVx2_ASAP7_75t_R") == ("inv", 1)
    assert kits.chapter_kind("sky130_fd_sc_hd__nor2_1") == ("nor", 2)
    assert kits.chapter_kind("sky130_fd_sc_hd__inv_2") == ("inv", 1)
    for cell in ("sky130_fd_sc_hd__nand3b_1", "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__clkinv_1",
                 "sky130_fd_sc_hd__nor2", "AOI22xp5_ASAP7_75t_R", "XNOR2xp5_ASAP7_75t_R"):
        assert kits.chapter_kind(cell) is None, cell
    assert kits.stage_count("sky130_fd_sc_hd__maj3_1") == 2
    assert kits.stage_count("MAJIxp5_ASAP7_75t_R") == kits.stage_count("sky130_fd_sc_hd__xor2_1") == 1


def test_kit_without_devices_has_no_effort_report(tmp_path, monkeypatch):
    from exgp import kit as kits
    text = (kits.KITS_FOLDER / "sky130hd.toml").read_text()
    start = text.index("[devices]")
    described(tmp_path, monkeypatch, (text[start:text.index("[netlist]")], ""))
    with pytest.raises(KitError, match=r"kit sky130hd describes no devices \(\[devices\]\)"):
        Kit("sky130hd", "tt").device_size()


ACCEPTED = 'accepted = ["Warning: m=xx on .subckt line will override multiplier m hierarchy!"]'


@pytest.mark.parametrize("replacement", ['accepted = "one line"', "accepted = [1]", "", ACCEPTED + "\nextra = 1"])
def test_other_model_library_with_a_garbled_entry_is_refused(tmp_path, monkeypatch, replacement):
    from exgp import kit as kits
    text = (kits.KITS_FOLDER / "sky130hd.toml").read_text()
    assert ACCEPTED in text
    (tmp_path / "sky130hd.toml").write_text(text.replace(ACCEPTED, replacement))
    monkeypatch.setattr(kits, "KITS_FOLDER", tmp_path)
    monkeypatch.setattr(kits, "_descriptions", {})
    with pytest.raises(KitError, match=r"\[models\] others ngspice must give library and accepted"):
        kits.description("sky130hd")
