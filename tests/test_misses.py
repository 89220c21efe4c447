import os

import pytest

from exgp import startup

BUILD = os.environ.get("EXGP_BUILD", "build")


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_leave_outs_are_listed(corner):
    with open("signoff/pending") as handle:
        rows = startup.pending_rows(handle.read())
    misses = startup.read_misses(os.path.join(BUILD, "reports", f"misses.{corner}.csv"))
    written = startup.read_written(os.path.join(BUILD, "reports", f"run.{corner}.json"))
    problems = startup.listing_problems(misses, written, rows, "asap7", corner)
    assert not problems, "; ".join(problems)
