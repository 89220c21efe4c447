import os

import pytest

from exgp import cli

BUILD = os.environ.get("EXGP_BUILD", "build")


@pytest.mark.parametrize("corner", ["tt", "ff", "ss"])
def test_leave_outs_are_listed(corner):
    with open("signoff/pending") as handle:
        rows = cli.pending_rows(handle.read())
    misses = cli.read_misses(os.path.join(BUILD, "reports", f"misses.{corner}.csv"))
    written = cli.read_written(os.path.join(BUILD, "reports", f"run.{corner}.json"))
    problems = cli.listing_problems(misses, written, rows, "asap7", corner)
    assert not problems, "; ".join(problems)
