import numpy as np
import pytest
from liberty.parser import parse_liberty

from exgp import liberty

# each committed sample in its own units (ps and fF, ns and pF), with points inside off the grid, in the last interval
# of both axes, and outside on each side of both axes, and the tolerance of OpenSTA's six printed digits
SAMPLES = {
    "liberty/exgp_asap7sc7p5t_R_tt.lib": (
        {"INVx2_ASAP7_75t_R": (["A"], "A"), "NAND3xp33_ASAP7_75t_R": (["A", "B", "C"], "B")},
        [(13.7, 3.3), (300.0, 20.0), (400.0, 100.0), (3.0, 0.2), (500.0, 0.2)], 1e-4),
    "liberty/exgp_sky130_fd_sc_hd_tt.lib": (
        {"sky130_fd_sc_hd__inv_2": (["A"], "A"), "sky130_fd_sc_hd__nand3_1": (["A", "B", "C"], "B")},
        [(0.0137, 0.0033), (1.2, 0.12), (2.0, 0.4), (0.005, 0.0002), (3.0, 0.0002)], 2e-6),
}
CASES = [(library, cell, slew, load) for library, (cells, points, _) in SAMPLES.items() for cell in sorted(cells)
         for slew, load in points]


def tables(library, cell, pin):
    with open(library) as handle:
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


@pytest.mark.parametrize("library, cell, slew, load", CASES)
def test_lookup_agrees_with_opensta(library, cell, slew, load):
    cells, _, tolerance = SAMPLES[library]
    inputs, pin = cells[cell]
    expected = liberty.opensta_lookup(library, cell, inputs, pin, "Y", slew, load)
    for key, (index_1, index_2, values) in tables(library, cell, pin).items():
        assert len({values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]}) == 4, key
        ours = liberty.bilinear(index_1, index_2, values, slew, load)
        assert ours == pytest.approx(expected[key], rel=1e-5, abs=tolerance), key
