"""the configuration's transfer choices and [[fallback]] entries against the committed study reports: each choice
is the transfer study's on the choosing half where the held-out verdict kept it and reference mode elsewhere, and
each [[fallback]] entry is an arc state that the recall report lists over the bound in transfer mode"""
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CHOICE = re.compile(r"^- (\w+): (?:plan (\w+), (\w+) slew axis, (\w+) correction|reference mode, no plan holds on the "
                    r"choosing half)$")
VERDICT = re.compile(r"^\| (\w+) \| (\d+) \| (\d+) \| (\d+) \| (transfer|reference) \|$")
OVER = re.compile(r"^- (\S+) \((transfer|reference), (choosing|held-out) half\): ")


def config(kit):
    return tomllib.loads((ROOT / "configs" / f"{kit}.toml").read_text())


def transfer_choices(text):
    found = {}
    for line in text.splitlines():
        match = CHOICE.match(line)
        if match:
            flavour, name, axis, correction = match.groups()
            found[flavour] = "reference" if name is None else {"plan": name, "slew_axis": axis,
                                                                "correction": correction}
    return found


def recall_report(text):
    """verdicts by flavour and the arc states over the bound with their mode and half"""
    if "## Mode verdict on the held-out half" not in text or "## Arc states over the bound" not in text:
        raise ValueError("a section of the recall report is missing")
    verdicts, over = {}, {}
    for line in text.splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = match.group(5)
        match = OVER.match(line)
        if match:
            over[match.group(1)] = (match.group(2), match.group(3))
    return verdicts, over


def expected_choice(study, verdict):
    """a transfer that the study chose stands only where the held-out verdict kept it; with no verdict yet the
    flavour runs in reference mode"""
    return study if verdict == "transfer" else "reference"


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_transfer_choice_is_the_choosing_half_study_under_the_held_out_verdict(corner):
    settings = config("asap7")
    study = transfer_choices((ROOT / "reports" / f"transfer_study.{corner}.md").read_text())
    verdicts, _ = recall_report((ROOT / "reports" / f"recall.asap7.{corner}.md").read_text())
    assert study, f"no choice in reports/transfer_study.{corner}.md"
    for flavour, chosen in study.items():
        assert settings["transfer"]["choice"][corner][flavour] == expected_choice(chosen, verdicts.get(flavour)), \
            flavour


@pytest.mark.parametrize("kit, corners", [("asap7", ["tt", "ff", "ss"]), ("sky130hd", ["tt"])])
def test_every_fallback_entry_is_a_transfer_miss_of_a_recall_report(kit, corners):
    settings = config(kit)
    over = {}
    for corner in corners:
        over.update({f"{name}": found for name, found in
                     recall_report((ROOT / "reports" / f"recall.{kit}.{corner}.md").read_text())[1].items()})
    for entry in settings.get("fallback", []):
        assert entry["name"] in over and over[entry["name"]][0] == "transfer", entry["name"]
        assert over[entry["name"]][1] in entry["check"], entry["name"]


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_every_transfer_miss_of_a_flavour_still_in_transfer_has_an_entry(corner):
    settings = config("asap7")
    _, over = recall_report((ROOT / "reports" / f"recall.asap7.{corner}.md").read_text())
    names = {entry["name"] for entry in settings.get("fallback", [])}
    for name, (mode, _) in over.items():
        flavour = name.split("/")[0].rsplit("_", 1)[1]
        if mode == "transfer" and settings["transfer"]["choice"][corner][flavour] != "reference":
            assert name in names, name


def test_report_reader_refuses_a_report_without_its_sections():
    with pytest.raises(ValueError, match="missing"):
        recall_report("# Gate recall\n\n## Mode verdict on the held-out half\n")


def test_report_reader_takes_verdicts_and_misses():
    text = ("## Mode verdict on the held-out half\n\n| L | 14 | 3 | 0 | reference |\n| SL | 14 | 0 | 0 | transfer |\n\n"
            "## Arc states over the bound on the development set\n\n- X_ASAP7_75t_L/A/negative/only/tt (transfer, "
            "held-out half): cell_fall ...\n")
    assert recall_report(text) == ({"L": "reference", "SL": "transfer"},
                                   {"X_ASAP7_75t_L/A/negative/only/tt": ("transfer", "held-out")})
    assert expected_choice({"plan": "B"}, "reference") == "reference"
    assert expected_choice({"plan": "B"}, "transfer") == {"plan": "B"}
    assert expected_choice({"plan": "B"}, None) == "reference"
    assert expected_choice("reference", "transfer") == "reference"
