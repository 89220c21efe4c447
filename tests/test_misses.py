import os

import pytest

from exgp import startup

BUILD = os.environ.get("EXGP_BUILD", "build")
# each kit's build folder as the Makefile sets it, with the corners that it characterises
RUNS = [("asap7", BUILD, "tt"), ("asap7", BUILD, "ff"), ("asap7", BUILD, "ss"),
        ("sky130hd", os.path.join(BUILD, "sky130hd"), "tt")]


@pytest.mark.parametrize("kit, build, corner", RUNS)
def test_leave_outs_are_listed(kit, build, corner):
    with open("signoff/pending") as handle:
        rows = startup.pending_rows(handle.read())
    misses = startup.read_misses(os.path.join(build, "reports", f"misses.{corner}.csv"))
    written = startup.read_written(os.path.join(build, "reports", f"run.{corner}.json"))
    problems = startup.listing_problems(misses, written, rows, kit, corner)
    assert not problems, "; ".join(problems)
