import json
import os
from pathlib import Path

import pytest

from exgp import characterise, cli, config, startup
from exgp.config import ConfigError

PROJECT = Path("configs/asap7.toml")


def changed_card(tmp_path):
    """a kit tree whose TT card differs from the studied one in one parameter, the rest linked to the kit's"""
    real = Path(os.environ["PDK_ROOT"]) / "asap7"
    root = tmp_path / "pdk" / "asap7"
    (root / "models" / "ngspice").mkdir(parents=True)
    (root / "models" / "osdi").symlink_to(real / "models" / "osdi")
    (root / "netlist").symlink_to(real / "netlist")
    text = (real / "models" / "ngspice" / "7nm_TT.pm").read_text()
    assert "u0      = 0.0283" in text
    (root / "models" / "ngspice" / "7nm_TT.pm").write_text(text.replace("u0      = 0.0283", "u0      = 0.0284", 1))
    return str(tmp_path / "pdk")


def test_studied_card_keeps_the_studies_choices():
    card = characterise.model_card(startup.load_config(str(PROJECT)), "asap7", "tt")
    assert card["studied"] and card["why"] == "" and len(card["digest"]) == 64


def test_changed_card_takes_reference_mode_and_the_whole_acceptance_sweep(tmp_path, monkeypatch):
    settings = startup.load_config(str(PROJECT))
    monkeypatch.setenv("PDK_ROOT", changed_card(tmp_path))
    card = characterise.model_card(settings, "asap7", "tt")
    assert not card["studied"]
    assert card["why"].startswith("the model card at tt (")
    assert "every flavour runs in reference mode with the acceptance sweep on every arc state" in card["why"]
    # the configuration runs every flavour at TT in reference mode since the held-out verdict; a transfer of L is
    # put back here so that the change has a choice to undo
    settings["transfer"]["choice"]["tt"]["L"] = {"plan": "B", "slew_axis": "unscaled", "correction": "gain"}
    changed = characterise.unstudied(settings, "tt")
    assert set(changed["transfer"]["choice"]["tt"].values()) == {"reference"}
    assert settings["transfer"]["choice"]["tt"]["L"] != "reference"
    arcs = [type("Arc", (), {"name": "NOR2x1_ASAP7_75t_R/A/negative/B0"})()]
    changed["holdout"]["acceptance_sample"] = {"tt": ["INVx2/A/negative/only"]}
    assert not characterise.accepted(changed, "tt", arcs)
    assert characterise.accepted(characterise.unstudied(changed, "tt"), "tt", arcs)


def test_a_transfer_at_ff_needs_the_studied_card_at_tt_too(tmp_path, monkeypatch):
    # SL at FF takes its prior from SL at TT, so a changed TT card sends FF to reference mode as well
    settings = startup.load_config(str(PROJECT))
    real = Path(os.environ["PDK_ROOT"]) / "asap7" / "models" / "ngspice" / "7nm_FF.pm"
    root = changed_card(tmp_path)
    (Path(root) / "asap7" / "models" / "ngspice" / "7nm_FF.pm").symlink_to(real)
    monkeypatch.setenv("PDK_ROOT", root)
    assert settings["transfer"]["choice"]["ff"]["SL"] != "reference"
    card = characterise.model_card(settings, "asap7", "ff")
    assert not card["studied"] and card["why"].startswith("the model card at tt (")
    settings["transfer"]["choice"]["ff"]["SL"] = "reference"
    assert characterise.model_card(settings, "asap7", "ff")["studied"]


@pytest.mark.parametrize("digest, message", [("0a17", "tt is not a SHA-256 digest"), (17, "tt is not a SHA-256"),
                                             ("0" * 64, None)])
def test_recorded_digest_is_checked(tmp_path, digest, message):
    text = PROJECT.read_text()
    line = next(line for line in text.splitlines() if line.startswith("tt = \"") and len(line) == 71)
    path = tmp_path / "config.toml"
    path.write_text(text.replace(line, f"tt = {json.dumps(digest)}"))
    if message:
        with pytest.raises(ConfigError, match=message):
            config.load(path)
    else:
        card = characterise.model_card(config.load(path), "asap7", "tt")
        assert not card["studied"] and "(000000000000)" in card["why"]


def test_a_corner_with_no_recorded_card_is_unstudied():
    card = characterise.model_card(startup.load_config("configs/sky130hd.toml"), "sky130hd", "ff")
    assert not card["studied"] and "(none recorded)" in card["why"]


def test_run_on_a_changed_card(tmp_path, monkeypatch, capsys):
    text = PROJECT.read_text()
    for key, value in (("cells", ["INVx2"]), ("flavours", ["R", "L"])):
        line = next(line for line in text.splitlines() if line.startswith(f"{key} = "))
        text = text.replace(line, f"{key} = {json.dumps(value)}")
    # with L at TT sent to the transfer, INVx2_L would try it from R on the studied card, and with an acceptance
    # sample at TT that names no INVx2 arc state, the studied card would run no acceptance sweep on INVx2
    line = 'tt = {R = "reference", L = "reference", SL = "reference"}\n'
    assert line in text
    text = text.replace(line, 'tt = {R = "reference", L = {plan = "B", slew_axis = "unscaled", correction = "gain"}, '
                              'SL = "reference"}\n')
    text = text.replace('[holdout.acceptance_sample]\n', '[holdout.acceptance_sample]\ntt = ["NOR2x1/A/negative/B0"]\n')
    path = tmp_path / "config.toml"
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", changed_card(tmp_path))
    build = tmp_path / "build"
    assert cli.main(["run", "--kit", "asap7", "--corner", "tt", "--config", str(path), "--build", str(build),
                     "--allow-missing"]) == 0
    assert "the model card at tt (" in capsys.readouterr().err
    report = json.loads((build / "reports" / "run.tt.json").read_text())
    assert report["model_card"]["studied"] is False
    assert {entry["first"] for entry in report["arc_state_modes"].values()} == {"reference"}
    # the acceptance sweep: 12 random points and the last-interval centres over the gate's six
    assert min(count for item in report["cells"].values() for count in item["holdout_points"].values()) > 12
    assert not characterise.accepted(config.load(path), "tt", [type("Arc", (), {"name": name})()
                                                               for name in report["arc_state_modes"]])


def test_priors_of_another_card_are_refused():
    saved = {"card": "a" * 64, "models": {}, "taus": {}}
    characterise.prior_card(saved, "a" * 64, "build/models/tt.pickle", "tt")
    for other in ("b" * 64, None):
        with pytest.raises(characterise.flow.FlowError, match="holds models made on another model card at tt"):
            characterise.prior_card({**saved, "card": other}, "a" * 64, "build/models/tt.pickle", "tt")
