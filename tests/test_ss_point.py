"""the SS miss of the release-2 review: a direct run at its point against the table that the run writes, or
would write when the arc state is on the omit list"""
import os
import shutil
import warnings
from argparse import Namespace

import pytest

from exgp import characterise, fit, flow, liberty, plan, startup

BUILD = os.environ.get("EXGP_BUILD", "build")
CELL = "MAJIxp5_ASAP7_75t_R"
ARC = f"{CELL}/B/negative/A0_C1"
POINT = plan.Point(106.5, 0.51, "review")


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """the arc state fitted as the run fits it at SS and the direct run at the point, in a build folder of its own
    that shares the run's cache"""
    folder = tmp_path_factory.mktemp("ss_point")
    cache = os.path.join(BUILD, "cache")
    if os.path.isdir(cache):
        shutil.copytree(cache, folder / "cache")
    config = startup.load_config("configs/asap7.toml")
    args = Namespace(kit="asap7", corner="ss", cells=[CELL], build=str(folder), config="configs/asap7.toml")
    _, _, runner, _, cells, slews = startup.start(args, config, {})
    modes = {arc.name: "reference" for arc in cells[CELL].logic.arcs}
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        result = characterise.fit_cells(runner, cells, modes, slews, {}, {}, config, {}, "ss", ())[CELL]
    rows, failures, _ = flow.measure_points(runner, cells, lambda cell, arc: [POINT] if arc.name == ARC else [],
                                            config, "review")
    assert not failures
    _, rising, falling = rows[CELL][ARC][0]
    value = (rising if rising.edge.output_rise else falling).values["transition"]
    timing = {timing.name: timing for timing in result.timings}[ARC]
    table = liberty.bilinear(result.index_1, result.index_2, timing.tables["rise_transition"], POINT.slew,
                             POINT.load)
    return config, value, table


def test_point_against_the_written_table(measured):
    config, value, table = measured
    omitted = f"{ARC}/ss" in startup.omitted(config)
    share = fit.relative_error(table, value)
    # the review's second simulation at a 0.02 ps step gave 43.85 ps
    assert value == pytest.approx(43.85, rel=0.005)
    if omitted:
        # the omit entry stands only while the table would still miss
        assert share > 1, f"{ARC} passes at the point ({share:.3f} of the bound); drop its omit entry"
    else:
        assert share <= 1, f"{ARC} misses at the point by {share:.3f} of the bound"


def test_library_follows_the_omit_list(measured):
    config, _, _ = measured
    path = os.path.join(BUILD, "lib", "ss", "exgp_asap7sc7p5t_R_ss.lib")
    with open(path) as handle:
        text = handle.read()
    present = f"cell ({CELL})" in text
    assert present != (f"{ARC}/ss" in startup.omitted(config))
