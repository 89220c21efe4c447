import numpy as np
import pytest
from liberty.parser import parse_liberty

from exgp import liberty

LIBRARY = "liberty/exgp_asap7sc7p5t_R_tt.lib"
CELLS = {"INVx2_ASAP7_75t_R": (["A"], "A"), "NAND3xp33_ASAP7_75t_R": (["A", "B", "C"], "B")}


def tables(cell, pin):
    with open(LIBRARY) as handle:
        group = parse_liberty(handle.read()).get_group("cell", cell)
    output = [p for p in group.get_groups("pin") if str(p.get("direction")) == "output"][0]
    timing = [t for t in output.get_groups("timing") if str(t.get("related_pin")).strip('"') == pin][0]
    result = {}
    for table_name, edge, quantity in liberty.TABLES:
        table = timing.get_group(table_name)
        index_1 = [float(v) for v in str(table.get("index_1")[0]).strip('"').split(",")]
        index_2 = [float(v) for v in str(table.get("index_2")[0]).strip('"').split(",")]
        result[(edge, quantity)] = (index_1, index_2, np.asarray(table.get_array("values")))
    return result


# inside off the grid, in the last interval of both axes, and outside on each side of both axes
@pytest.mark.parametrize("slew, load", [(13.7, 3.3), (300.0, 20.0), (400.0, 100.0), (3.0, 0.2), (500.0, 0.2)])
@pytest.mark.parametrize("cell", sorted(CELLS))
def test_lookup_agrees_with_opensta(cell, slew, load):
    inputs, pin = CELLS[cell]
    expected = liberty.opensta_lookup(LIBRARY, cell, inputs, pin, "Y", slew, load)
    for key, (index_1, index_2, values) in tables(cell, pin).items():
        ours = liberty.bilinear(index_1, index_2, values, slew, load)
        assert ours == pytest.approx(expected[key], rel=1e-5, abs=1e-4), key
