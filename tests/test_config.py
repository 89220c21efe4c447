import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from exgp import cli, config, spice
from exgp.config import ConfigError

PROJECT = Path("configs/asap7.toml")
GRID = [5, 10, 20, 40, 80, 160, 320]


def project():
    with open(PROJECT, "rb") as handle:
        return tomllib.load(handle)


def refused(settings, match):
    with pytest.raises(ConfigError, match=match) as caught:
        config.check(settings, "made-up.toml")
    assert str(caught.value).startswith("made-up.toml: ")


def changed(table, key, value):
    settings = project()
    settings[table][key] = value
    return settings


def no_ngspice(*args, **kwargs):
    raise AssertionError("an ngspice runner was made before the configuration was checked")


def run_with(tmp_path, monkeypatch, capsys, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    monkeypatch.setattr(spice, "Runner", no_ngspice)
    code = cli.main(["run", "--kit", "asap7", "--corner", "tt", "--config", str(path), "--build",
                     str(tmp_path / "build"), "--cells", "INVx2_ASAP7_75t_R"])
    assert not (tmp_path / "build").exists()
    return code, capsys.readouterr().err


def test_project_configuration_passes():
    config.load(PROJECT)


# the reported cases, through the run command and before any ngspice run

def test_missing_model_table(tmp_path, monkeypatch, capsys):
    text = PROJECT.read_text()
    start, end = text.index("\n[model]\n") + 1, text.index("\n[holdout]\n") + 1
    code, error = run_with(tmp_path, monkeypatch, capsys, text[:start] + text[end:])
    assert code == 1
    assert f"exgp: {tmp_path / 'config.toml'}: [model] missing" in error


def test_cells_as_a_string(tmp_path, monkeypatch, capsys):
    text = PROJECT.read_text()
    line = next(line for line in text.splitlines() if line.startswith("cells = "))
    code, error = run_with(tmp_path, monkeypatch, capsys, text.replace(line, 'cells = "INVx2"'))
    assert code == 1
    assert "[run] cells must be a list of cell names, not the string 'INVx2'" in error


def test_plan_position_off_the_grid(tmp_path, monkeypatch, capsys):
    text = PROJECT.read_text()
    # the last slew of every plan moves off the grid, so that the transfer plans stay within the reference plan
    code, error = run_with(tmp_path, monkeypatch, capsys, text.replace("[6, [0", "[7, [0"))
    assert code == 1
    assert ("[plan] reference slew position 7 is off the slew index of INVx2_ASAP7_75t_R, which has 7 entries "
            "(positions 0 to 6)") in error


def test_unknown_key(tmp_path, monkeypatch, capsys):
    text = PROJECT.read_text().replace("[model]\n", "[model]\ncolour = \"blue\"\n")
    code, error = run_with(tmp_path, monkeypatch, capsys, text)
    assert code == 1
    assert "[model] colour is not a known key" in error


def test_unknown_table():
    settings = project()
    settings["paths"] = {"cases": "tests/cases/paths"}
    refused(settings, r"\[paths\] is not a known table")


def test_unreadable_configuration(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text("[run\n")
    with pytest.raises(ConfigError, match="cannot read configuration"):
        config.load(path)
    with pytest.raises(ConfigError, match="cannot read configuration"):
        config.load(tmp_path / "absent.toml")


def test_every_command_checks_the_whole_file(tmp_path, capsys):
    text = PROJECT.read_text()
    start, end = text.index("[pincap_check]"), len(text)
    path = tmp_path / "config.toml"
    path.write_text(text[:start] + text[end:])
    for command in (["run"], ["effort"], ["check-effort"], ["study"], ["check-pincap"], ["study-pincap"]):
        code = cli.main(command + ["--kit", "asap7", "--corner", "tt", "--config", str(path), "--build",
                                   str(tmp_path / "build")])
        assert code == 1
        assert "[pincap_check] missing" in capsys.readouterr().err, command
    assert cli.main(["path", "--kit", "asap7", "--config", str(path), "--build", str(tmp_path / "build")]) == 1
    assert "[pincap_check] missing" in capsys.readouterr().err
    assert not (tmp_path / "build").exists()


# presence and type of every key

KEYS = [(table, key) for table, keys in config.schema("asap7").items() for key in keys]


@pytest.mark.parametrize("table, key", KEYS)
def test_every_key_is_required(table, key):
    settings = project()
    del settings[table][key]
    refused(settings, rf"\[{table}\] {key} missing")


@pytest.mark.parametrize("table", list(config.schema("asap7")))
def test_every_table_is_required(table):
    settings = project()
    del settings[table]
    refused(settings, rf"\[{table}\] missing")


@pytest.mark.parametrize("table, key, value, message", [
    ("run", "workers", True, "must be an integer at least 0, not the boolean true"),
    ("run", "workers", 1.5, "must be an integer at least 0, not 1.5"),
    ("run", "flavours", ["R", "XL"], "entry 2 .'XL'. must be one of R, L, SL"),
    ("run", "flavours", ["R", "R"], "holds the string 'R' twice"),
    ("run", "flavours", [], "not an empty list"),
    ("run", "kit", "nokit", "must be one of asap7, sky130hd, not the string 'nokit'"),
    ("run", "cells", ["INVx2_ASAP7_75t_XL"], "is not a cell name of kit asap7"),
    ("spice", "stop_factor", "2.5", "must be a number above 0, not the string '2.5'"),
    ("transfer", "most_points", 12.0, "must be an integer at least 3, not 12.0"),
    ("transfer", "plans", {"A": [[5, 0]]}, r"A entry \[5, 0\] is not a \[slew position, \[load positions\]\] pair"),
    ("transfer", "choice", {"tt": {"R": "reference"}, "ff": {}}, "must be a table with one entry for each of tt, ff, ss"),
    ("transfer", "choice", {"tt": {"L": "transfer"}, "ff": {}, "ss": {}},
     'tt L must be "reference" or a table of plan, slew_axis and correction'),
    ("transfer", "choice", {"tt": {"L": {"plan": "A", "slew_axis": "stretched", "correction": "none"}}, "ff": {},
                            "ss": {}}, "tt L must be one of unscaled, scaled"),
    ("transfer", "choice", {"tt": {"L": {"plan": "A", "slew_axis": "scaled", "correction": "plane"}}, "ff": {},
                            "ss": {}}, "tt L must be one of none, offset, gain"),
    ("transfer", "choice", {"tt": {"XL": "reference"}, "ff": {}, "ss": {}}, "tt flavour|tt XL must be one of R, L, SL"),
    ("model", "basis", "cubic", "must be one of linear, quadratic, log, linear_log"),
    ("model", "kernel", "matern12", "must be one of rbf, matern52, matern32"),
    ("plan", "reference", [[0, 3]], r"entry \[0, 3\] is not a \[slew position, \[load positions\]\] pair"),
    ("plan", "reference", [[0.25, [0]]], "0.25 is not an index position"),
    ("plan", "reference", [[-0.5, [0]]], "-0.5 is not an index position"),
    ("study", "placements", {"D": [[0, [-1]]]}, "D entry .*-1 is not an index position"),
    ("study", "fine_points", [[0, 0.5]], "is not a .slew position, load position. pair of whole numbers"),
    ("effort", "sample", ["NAND3xp33/A/negative/B1_C1"], "does not name a cell with its flavour"),
    ("effort", "sample", ["NAND3xp33_ASAP7_75t_R/A/negative"], "is not an arc state of the form"),
    ("effort", "sample", ["NAND3xp33_ASAP7_75t_R/A/unate/B1_C1"], "has a sense other than positive or negative"),
])
def test_wrong_type_or_form_refused(table, key, value, message):
    refused(changed(table, key, value), rf"\[{table}\] {key} .*{message}")


# a value just inside and just past each limit

LIMITS = [
    ("run", "workers", 0, -1),
    ("spice", "stop_factor", 1e-3, 0),
    ("spice", "stop_margin_ps", 0, -1e-3),
    ("spice", "steps_per_edge", 1, 0),
    ("spice", "step_min_ps", 1e-3, 0),
    ("pincap", "slew_ps", 1e-3, 0),
    ("pincap", "load_position", 0, -1),
    ("pincap", "first_transition_ps", 1e-3, 0),
    ("transfer", "shortest_length_scale", 1e-3, 0),
    ("transfer", "least_pass_share", 1.0, 1.001),
    ("transfer", "least_pass_share", 1e-3, 0),
    ("model", "spread", 0, -1e-3),
    ("model", "seed", 0, -1),
    ("model", "seed", 2 ** 32 - 1, 2 ** 32),
    ("model", "restarts", 0, -1),
    ("holdout", "seed", 0, -1),
    ("holdout", "seed", 2 ** 32 - 1, 2 ** 32),
    ("holdout", "random_points", 1, 0),
    ("holdout", "spread_points", 1, 0),
    ("study", "dev_seed", 0, -1),
    ("study", "dev_seed", 2 ** 32 - 2, 2 ** 32 - 1),
    ("study", "dev_points", 1, 0),
    ("study", "dev_points_last_slew", 0, -1),
    ("study", "fine_divisor", 1.001, 1),
    ("study", "spreads", [0], [-1e-3]),
    ("study", "tables_for_best", 1, 0),
    ("effort", "tolerance", 1e-6, 0),
    ("effort", "tolerance", 0.999, 1),
    ("effort", "output_capacitance_hz", 1e-3, 0),
    ("pincap_check", "least_copies", 1, 0),
    ("pincap_check", "factor", 1.001, 1),
]


@pytest.mark.parametrize("table, key, inside, past", LIMITS)
def test_limit(table, key, inside, past):
    config.check(changed(table, key, inside), "made-up.toml")
    if isinstance(past, list):
        refused(changed(table, key, past), rf"\[{table}\] {key} entry 1 .*must be a number at least 0")
    else:
        shown = f"{past:g}" if isinstance(past, float) else str(past)
        refused(changed(table, key, past), rf"\[{table}\] {key} must be .*, not {re.escape(shown)}$")


def test_step_max_against_step_min():
    settings = project()
    settings["spice"].update(step_min_ps=0.5, step_max_ps=0.5)
    config.check(settings, "made-up.toml")
    settings["spice"]["step_max_ps"] = 0.499
    refused(settings, r"\[spice\] step_max_ps 0.499 is below step_min_ps 0.5")


def test_reference_flavour_among_the_flavours():
    settings = changed("run", "flavours", ["L", "SL"])
    refused(settings, r"\[run\] reference_flavour R is not one of \[run\] flavours")


# omit entries

OMIT = {"name": "INVx2_ASAP7_75t_R", "error": "made-up error of 3 ps against 2 ps", "check": "test"}


@pytest.mark.parametrize("entry, message", [
    ({key: value for key, value in OMIT.items() if key != "error"}, "entry 1: error missing"),
    ({**OMIT, "check": ""}, "entry 1: check must be a text that is not empty"),
    ({**OMIT, "name": "INVx2"}, "entry 1: name does not begin with a cell name with its flavour"),
    ({**OMIT, "reason": "x"}, "entry 1: reason is not a known key"),
])
def test_omit_entry_refused(entry, message):
    settings = project()
    settings["omit"] = [entry]
    refused(settings, rf"\[\[omit\]\] {message}")


def test_omit_entered_twice():
    settings = project()
    settings["omit"] = [OMIT, dict(OMIT, error="another")]
    refused(settings, r"\[\[omit\]\] INVx2_ASAP7_75t_R is entered twice")
    settings["omit"] = [OMIT, dict(OMIT, name="INVx2_ASAP7_75t_R/A/negative/only/tt")]
    config.check(settings, "made-up.toml")


def test_omit_as_a_table():
    settings = project()
    settings["omit"] = dict(OMIT)
    refused(settings, "omit must be a list of")


# fallback entries

FALLBACK = {"name": "NOR2x1_ASAP7_75t_SL/B/negative/A0/ff", "error": "made-up error of 3 ps against 2 ps",
            "check": "test"}


@pytest.mark.parametrize("entry, message", [
    ({key: value for key, value in FALLBACK.items() if key != "check"}, "entry 1: check missing"),
    ({**FALLBACK, "name": "NOR2x1_ASAP7_75t_L/B/negative/A0"}, "entry 1: name is not an arc state with a corner"),
    ({**FALLBACK, "name": "NOR2x1_ASAP7_75t_L/tt"}, "entry 1: name is not an arc state with a corner"),
    ({**FALLBACK, "name": "NOR2x1_ASAP7_75t_L/B/negative/A0/fs"}, "entry 1: name is not an arc state with a corner"),
    ({**FALLBACK, "error": ""}, "entry 1: error must be a text that is not empty"),
])
def test_fallback_entry_refused(entry, message):
    settings = project()
    settings["fallback"] = [entry]
    refused(settings, rf"\[\[fallback\]\] {message}")


def test_fallback_entered_twice():
    settings = project()
    settings["fallback"] = [FALLBACK, dict(FALLBACK, error="another")]
    refused(settings, r"\[\[fallback\]\] NOR2x1_ASAP7_75t_SL/B/negative/A0/ff is entered twice")


@pytest.mark.parametrize("name", ["NOR2x1_ASAP7_75t_R/B/negative/A0/tt", "NOR2x1_ASAP7_75t_L/B/negative/A0/ss",
                                  "NOR2x1_ASAP7_75t_L/B/negative/A0/tt"])
def test_fallback_where_no_transfer_runs_refused(name):
    settings = project()
    settings["fallback"] = [dict(FALLBACK, name=name)]
    refused(settings, "runs .* in reference mode already")


def test_fallback_where_a_transfer_runs_taken():
    settings = project()
    settings["fallback"] = [FALLBACK, dict(FALLBACK, name="NAND3xp33_ASAP7_75t_SL/A/negative/B1_C1/ff")]
    config.check(settings, "made-up.toml")


# positions against the grid

def view(name, slews=7, loads=7):
    return SimpleNamespace(name=name, index_1=GRID[:slews], index_2=GRID[:loads])


@pytest.mark.parametrize("where, change, message", [
    ("plan", lambda s: s["plan"]["reference"].append([6.5, [0]]), r"\[plan\] reference slew position 6.5"),
    ("plan", lambda s: s["plan"]["reference"].append([6, [7]]), r"\[plan\] reference load position 7"),
    ("study", lambda s: s["study"]["placements"]["D"].append([7, [0]]), r"\[study.placements\] D slew position 7"),
    ("fine", lambda s: s["study"]["fine_points"].append([0, 7]), r"\[study\] fine_points load position 7"),
    ("pincap", lambda s: s["pincap"].update(load_position=7), r"\[pincap\] load_position load position 7"),
])
def test_position_just_off_the_grid(where, change, message):
    settings = project()
    config.check_grid(settings, "made-up.toml", [view("CELL_ASAP7_75t_R")])
    change(settings)
    config.check(settings, "made-up.toml")
    with pytest.raises(ConfigError, match=message + " is off the .* index of CELL_ASAP7_75t_R, which has 7 entries"):
        config.check_grid(settings, "made-up.toml", [view("CELL_ASAP7_75t_R")])


@pytest.mark.parametrize("order", [0, 1])
def test_shorter_grid_named_in_either_order(order):
    settings = project()
    settings["pincap"]["load_position"] = 5
    views = [view("LONG_ASAP7_75t_R"), view("SHORT_ASAP7_75t_R", loads=5)]
    views = views if order == 0 else views[::-1]
    with pytest.raises(ConfigError, match="is off the load index of SHORT_ASAP7_75t_R"):
        config.check_grid(settings, "made-up.toml", views)



# keys that may be left out

@pytest.mark.parametrize("table, key, good, bad, message", [
    ("holdout", "acceptance_sample", {"ff": ["NAND3xp33/A/negative/B1_C1"]},
     {"ff": ["NAND3xp33_ASAP7_75t_R/A/negative/B1_C1"]}, "ff entry 1 .* is not an arc state without its flavour"),
    ("holdout", "acceptance_sample", {"ss": ["INVx2/A/negative/only"]}, {"fs": ["INVx2/A/negative/only"]},
     "fs must be one of tt, ff, ss"),
])
def test_optional_key_checked_when_given(table, key, good, bad, message):
    settings = project()
    settings[table].pop(key, None)
    config.check(settings, "made-up.toml")
    config.check(changed(table, key, good), "made-up.toml")
    refused(changed(table, key, bad), rf"\[{table}\] {key} {message}")


# transfer plans and choices against the reference plan

def test_transfer_plan_outside_the_reference_plan_refused():
    settings = project()
    # slew position 5.5 carries loads 0 and 2 in the reference plan; load 1 there is not run by a fallback
    settings["transfer"]["plans"]["A"] = [[5.5, [1]]]
    refused(settings, r"\[transfer.plans\] A holds slew and load position \(5.5, 1\), which the reference plan has not")
    settings["transfer"]["plans"]["A"] = [[5.5, [2]]]
    config.check(settings, "made-up.toml")


def test_transfer_plan_of_one_point_too_many_refused():
    settings = project()
    # the effort line and ten listed points make 12, the most; one more makes 13
    settings["transfer"]["plans"]["A"] = [[0, [0, 6]], [4, [0, 6]], [5, [0, 6]], [5.5, [0, 2]], [6, [0, 6]]]
    config.check(settings, "made-up.toml")
    settings["transfer"]["plans"]["A"][-1] = [6, [0, 1, 6]]
    refused(settings, r"\[transfer.plans\] A has 13 points with the effort line, more than most_points 12")


def test_most_points_limit():
    settings = project()
    settings["transfer"]["plans"] = {"A": [[6, [6]]]}
    settings["transfer"]["choice"] = {corner: {flavour: "reference" for flavour in ("R", "L", "SL")}
                                      for corner in ("tt", "ff", "ss")}
    settings["fallback"] = []
    settings["transfer"]["most_points"] = 3
    config.check(settings, "made-up.toml")
    settings["transfer"]["most_points"] = 2
    refused(settings, r"\[transfer\] most_points must be an integer at least 3, not 2")


def test_choice_names_a_known_plan():
    settings = project()
    settings["transfer"]["choice"]["ff"]["L"] = {"plan": "Z", "slew_axis": "unscaled", "correction": "none"}
    refused(settings, r"\[transfer.choice\] ff L names plan Z, which \[transfer.plans\] has not")


def test_choice_names_every_flavour():
    settings = project()
    del settings["transfer"]["choice"]["ss"]["SL"]
    refused(settings, r"\[transfer.choice\] ss names no mode for flavour SL")


def test_reference_flavour_at_tt_has_no_prior():
    settings = project()
    settings["transfer"]["choice"]["tt"]["R"] = {"plan": "A", "slew_axis": "scaled", "correction": "none"}
    refused(settings, r'\[transfer.choice\] tt R must be "reference"')
    settings["transfer"]["choice"]["ff"]["R"] = {"plan": "A", "slew_axis": "scaled", "correction": "none"}
    settings["transfer"]["choice"]["tt"]["R"] = "reference"
    config.check(settings, "made-up.toml")


@pytest.mark.parametrize("key, value, message", [
    ("dev_seed", -1, "dev_seed must be an integer"),
    ("slew_axes", ["scaled", "stretched"], "slew_axes entry 2"),
    ("corrections", [], "corrections must be a list of corrections, not an empty list"),
    ("random_points", 0, "random_points must be an integer at least 1"),
])
def test_study_transfer_checked(key, value, message):
    settings = project()
    settings["study"]["transfer"][key] = value
    refused(settings, rf"\[study\] transfer {message}")
    del settings["study"]["transfer"][key]
    refused(settings, rf"\[study\] transfer {key} missing")


@pytest.mark.parametrize("bad, message", [
    ({"R": "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz", "X": "asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz"},
     "flavour must be one of R, L, SL"),
    ({"R": "../elsewhere.lib"}, "R is not the name of a shipped Liberty file"),
    ("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz", "must be a table of Liberty file names by flavour"),
])
def test_header_files_are_checked(bad, message):
    refused(changed("headers", "tt", bad), rf"\[headers\] tt {message}")


# the CI sample against the locked lists

@pytest.mark.parametrize("kit", ["asap7", "sky130hd"])
def test_sample_equals_the_locked_list(kit):
    settings = config.load(f"configs/{kit}.toml")
    with open(f"signoff/{kit}-ci.limits.toml", "rb") as handle:
        locked = tomllib.load(handle)["library"]["cells"]
    assert settings["sample"]["cells"] == locked
    assert settings["sample"]["limits"] == f"signoff/{kit}-ci.limits.toml"
    assert config.sample_name(settings) == f"{kit}-ci"


def test_sample_without_one_cell_is_refused_before_any_ngspice_run(tmp_path, monkeypatch, capsys):
    text = PROJECT.read_text()
    changed_text = text.replace('"NOR2x1_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R",\n         "MAJIxp5_ASAP7_75t_R"',
                                '"XOR2xp5_ASAP7_75t_R",\n         "MAJIxp5_ASAP7_75t_R"')
    assert changed_text != text
    code, error = run_with(tmp_path, monkeypatch, capsys, changed_text)
    assert code == 1
    assert "[sample] cells differ from the locked list of signoff/asap7-ci.limits.toml: the sample lacks " \
           "NOR2x1_ASAP7_75t_R" in error


@pytest.mark.parametrize("edit, match", [
    (lambda sample: dict(sample, cells=sample["cells"] + ["AOI22xp5_ASAP7_75t_R"]),
     "the sample adds AOI22xp5_ASAP7_75t_R"),
    (lambda sample: dict(sample, cells=sample["cells"][1:] + ["AOI22xp5_ASAP7_75t_R"]),
     "the sample lacks INVx2_ASAP7_75t_R and adds AOI22xp5_ASAP7_75t_R"),
    (lambda sample: dict(sample, limits="signoff/sky130hd-ci.limits.toml"), "are of kit 'sky130hd', not asap7"),
    (lambda sample: dict(sample, limits="signoff/missing-ci.limits.toml"), "cannot be read"),
    (lambda sample: dict(sample, limits="signoff/asap7-ci.toml"), "is not a file NAME.limits.toml"),
    (lambda sample: dict(sample, limits="configs/asap7.limits.toml"), "cannot be read"),
    (lambda sample: dict(sample, cells=["nokit_inv"]), "is not a cell name of kit asap7|does not name a cell"),
    (lambda sample: {"cells": sample["cells"]}, r"\[sample\] limits missing"),
])
def test_sample_refusals(edit, match):
    settings = project()
    settings["sample"] = edit(settings["sample"])
    refused(settings, match)


def test_sample_limits_of_another_kit_are_refused(tmp_path):
    limits = tmp_path / "nokit-ci.limits.toml"
    limits.write_text('kind = "models"\nkit = "nokit"\n[library]\ncells = ["INVx2_ASAP7_75t_R"]\n')
    settings = project()
    settings["sample"]["limits"] = str(limits)
    refused(settings, "are of kit 'nokit', not asap7")


def test_sample_limits_without_a_cell_list_are_refused(tmp_path):
    limits = tmp_path / "asap7-ci.limits.toml"
    limits.write_text('kind = "models"\nkit = "asap7"\n[library]\ncells = "INVx2_ASAP7_75t_R"\n')
    settings = project()
    settings["sample"]["limits"] = str(limits)
    refused(settings, "hold no \\[library\\] cells list")
