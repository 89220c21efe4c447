import json
import os

import pytest

from exgp import startup
from exgp.kit import flavour_of

BUILD = os.environ.get("EXGP_BUILD", "build")
# each kit's build folder as the Makefile sets it, for the release build and the CI sample alike, with the corners
# that it characterises; each run names the configuration under whose name its leave-outs stand
RUNS = [("asap7", BUILD, "tt"), ("asap7", BUILD, "ff"), ("asap7", BUILD, "ss"),
        ("sky130hd", os.path.join(BUILD, "sky130hd"), "tt"), ("sky130hd", os.path.join(BUILD, "sky130hd"), "ff"),
        ("sky130hd", os.path.join(BUILD, "sky130hd"), "ss")]


@pytest.mark.parametrize("kit, build, corner", RUNS)
def test_leave_outs_are_listed(kit, build, corner):
    with open("signoff/pending") as handle:
        rows = startup.pending_rows(handle.read())
    summary = os.path.join(build, "reports", f"run.{corner}.json")
    misses = startup.read_misses(os.path.join(build, "reports", f"misses.{corner}.csv"))
    written = startup.read_written(summary)
    name = startup.read_pending_name(summary)
    assert name in (kit, f"{kit}-ci")
    problems = startup.listing_problems(misses, written, rows, name, corner)
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("kit, build, corner", RUNS)
def test_modes_follow_the_configuration(kit, build, corner):
    """each arc state starts in the mode that [transfer.choice] and the [[fallback]] entries give its flavour and
    corner, in the CI sample as in the release build, unless the run's model card was not the studied one"""
    config = startup.load_config(f"configs/{kit}.toml")
    with open(os.path.join(build, "reports", f"run.{corner}.json")) as handle:
        summary = json.load(handle)
    modes = summary["arc_state_modes"]
    assert modes, "the run records no arc state's mode"
    fallbacks = {entry["name"] for entry in config.get("fallback", [])}
    for name, mode in modes.items():
        choice = config["transfer"]["choice"][corner][flavour_of(name.split("/")[0])]
        transfer = choice != "reference" and f"{name}/{corner}" not in fallbacks and summary["model_card"]["studied"]
        assert mode["first"] == ("transfer" if transfer else "reference"), name
