"""the loop on the real kit: INVx2 in R at TT from its seed, twice on the same cache, as `exgp run` takes it"""
import os
import shutil
import warnings
from argparse import Namespace

import pytest

from exgp import characterise, holdout, sampling, startup

BUILD = os.environ.get("EXGP_BUILD", "build")
CELL = "INVx2_ASAP7_75t_R"
ARC = f"{CELL}/A/negative/only"


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    """the arc state's loop run twice, each in a build folder of its own that starts from the run's cache"""
    config = startup.load_config("configs/asap7.toml")
    settings = dict(config["sampling"], score="bias", threshold=1.0)
    found = []
    for number in range(2):
        folder = tmp_path_factory.mktemp(f"loop{number}")
        cache = os.path.join(BUILD, "cache")
        if os.path.isdir(cache):
            shutil.copytree(cache, folder / "cache")
        args = Namespace(kit="asap7", corner="tt", cells=[CELL], build=str(folder), config="configs/asap7.toml")
        _, _, runner, _, cells, slews = startup.start(args, config, {})
        modes = {arc.name: "reference" for arc in cells[CELL].logic.arcs}
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            result = characterise.fit_cells(runner, cells, modes, slews, {}, {}, config, {}, "tt", (), settings)
        runner.close()
        found.append((result[CELL], cells[CELL], slews["R"][0], settings))
    return found


def test_the_loop_starts_from_its_seed_and_keeps_its_limits(loops):
    result, setup, s0, settings = loops[0]
    points = result.plans[ARC]
    seed = sampling.seed_points(setup.view.index_1, setup.view.index_2, s0, setup.caps["A"]["capacitance"], settings)
    assert points[:len(seed)] == seed
    entry = result.loop[ARC]
    assert entry["rounds"] >= 1 and len(seed) + 2 <= len(points) <= settings["reference_limit"]
    assert entry["stop"] in (sampling.BELOW, sampling.LIMIT, sampling.EMPTY)
    assert len({holdout._key(p.slew, p.load) for p in points}) == len(points)
    assert ARC in result.models_of


def test_a_repeated_run_picks_the_same_points(loops):
    first, second = loops[0][0], loops[1][0]
    assert first.plans[ARC] == second.plans[ARC]
    assert [entry[:2] for entry in first.loop[ARC]["history"]] == [entry[:2] for entry in second.loop[ARC]["history"]]
