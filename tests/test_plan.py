import math
from types import SimpleNamespace

from exgp import plan

SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]


def test_nearest_index_in_log_distance():
    # 20 and 40 meet at 28.28 ps in log distance and at 30 ps in linear distance
    assert plan.nearest_index(SLEWS, 28) == 20
    assert plan.nearest_index(SLEWS, 29) == 40


def test_nearest_index_at_ends():
    assert plan.nearest_index(SLEWS, 1) == 5
    assert plan.nearest_index(SLEWS, 1000) == 320


def test_random_points_reproducible():
    first = plan.random_points(SLEWS, LOADS, 12, 4101, "acceptance")
    assert plan.random_points(SLEWS, LOADS, 12, 4101, "acceptance") == first
    assert plan.random_points(SLEWS, LOADS, 12, 4102, "acceptance") != first


def test_random_points_off_grid():
    points = plan.random_points(SLEWS, LOADS, 40, 7, "acceptance")
    assert len(points) == 40
    for point in points:
        assert SLEWS[0] < point.slew < SLEWS[-1] and LOADS[0] < point.load < LOADS[-1]
        assert min(abs(math.log(point.slew / slew)) for slew in SLEWS) > 0.049
        assert min(abs(math.log(point.load / load)) for load in LOADS) > 0.049
        assert point.role == "acceptance"


def test_extension_points_at_the_slews_of_the_first_shipped_load():
    from exgp.characterise import extension_points
    view = SimpleNamespace(index_2=[1.44, 2.88, 5.76], load_floor=0.36)
    points = [plan.Point(20.0, 1.44), plan.Point(20.0, 5.76), plan.Point(80.0, 1.44), plan.Point(40.0, 2.88),
              plan.Point(80.0, 1.44, "h1")]
    assert extension_points(view, points) == [plan.Point(20.0, 0.36), plan.Point(20.0, 0.72), plan.Point(80.0, 0.36),
                                              plan.Point(80.0, 0.72)]
    assert extension_points(SimpleNamespace(index_2=[0.36, 0.72], load_floor=0.36), points) == []
