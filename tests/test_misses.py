import os

from exgp import cli

BUILD = os.environ.get("EXGP_BUILD", "build")


def test_leave_outs_are_listed():
    with open("signoff/pending") as handle:
        rows = cli.pending_rows(handle.read())
    misses = cli.read_misses(os.path.join(BUILD, "reports", "misses.csv"))
    written = cli.read_written(os.path.join(BUILD, "reports", "run.tt.json"))
    problems = cli.listing_problems(misses, written, rows, "asap7", "tt")
    assert not problems, "; ".join(problems)
