import os

import pytest

from exgp import startup

BUILD = os.environ.get("EXGP_BUILD", "build")
# each kit's build folder as the Makefile sets it, for the release build and the CI sample alike, with the corners
# that it characterises; each run names the configuration under whose name its leave-outs stand
RUNS = [("asap7", BUILD, "tt"), ("asap7", BUILD, "ff"), ("asap7", BUILD, "ss"),
        ("sky130hd", os.path.join(BUILD, "sky130hd"), "tt")]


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
