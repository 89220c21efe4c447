import importlib.util
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import CASES, make_header
from exgp import characterise, liberty
from exgp.logic import ArcState

SUPPLIES = {"power": "VDD", "ground": "VSS", "bodies": {}}

INDEX_1 = [10, 20, 40]
INDEX_2 = [1, 2, 4]
VALUES = [[1, 2, 4],
          [3, 5, 9],
          [6, 11, 20]]


def lookup(x, y):
    return liberty.bilinear(INDEX_1, INDEX_2, VALUES, x, y)


# lookup

def test_bilinear_first_cell():
    # u = (15 - 10) / 10 = 0.5, v = (1.25 - 1) / 1 = 0.25
    # 0.375 * 1 + 0.375 * 3 + 0.125 * 2 + 0.125 * 5 = 2.375
    assert lookup(15, 1.25) == pytest.approx(2.375)


def test_bilinear_last_interval_of_both_axes():
    # u = (25 - 20) / 20 = 0.25, v = (3.5 - 2) / 2 = 0.75
    # 0.1875 * 5 + 0.0625 * 11 + 0.5625 * 9 + 0.1875 * 20 = 10.4375
    assert lookup(25, 3.5) == pytest.approx(10.4375)


def test_bilinear_mixed_intervals():
    # slew in the last interval, load in the first: u = 0.75, v = 0.5
    # 0.125 * 3 + 0.375 * 6 + 0.125 * 5 + 0.375 * 11 = 7.375
    assert lookup(35, 1.5) == pytest.approx(7.375)
    assert lookup(20, 4) == 9


def test_extension_past_slew_axis():
    # u = (50 - 20) / 20 = 1.5 on the last interval, v = 0.5
    # -0.25 * 5 + 0.75 * 11 - 0.25 * 9 + 0.75 * 20 = 19.75
    assert lookup(50, 3) == pytest.approx(19.75)


def test_extension_past_load_axis():
    # u = 0.5, v = (8 - 2) / 2 = 3 on the last interval
    # -1 * 5 - 1 * 11 + 1.5 * 9 + 1.5 * 20 = 27.5
    assert lookup(30, 8) == pytest.approx(27.5)


def test_extension_below_both_axes():
    # u = (5 - 10) / 10 = -0.5, v = (0.5 - 1) / 1 = -0.5
    # 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 5 = -0.25
    assert lookup(5, 0.5) == pytest.approx(-0.25)


def test_bilinear_refuses_wrong_shape():
    with pytest.raises(liberty.LibertyError):
        liberty.bilinear(INDEX_1, INDEX_2[:2], VALUES, 15, 1.5)


# refinement

def test_refine_adds_midpoint_where_curved():
    # flat up to 20 ps; over 20 to 40 the midpoint misses by 3 ps against a quarter bound of 1.29 ps,
    # and after the split by 0.75 ps against about 1.3 ps
    def curved(slews, loads):
        return 100 + 0.03 * np.maximum(0, slews - 20) ** 2 + 0 * loads
    assert liberty.refine(INDEX_1, INDEX_2, [curved]) == ([10, 20, 30, 40], INDEX_2, [])


def test_refine_leaves_plane():
    def plane(slews, loads):
        return 10 + 0.5 * slews + 3 * loads
    assert liberty.refine(INDEX_1, INDEX_2, [plane]) == (INDEX_1, INDEX_2, [])


def parabola(curvature):
    # a midpoint misses by curvature * width ** 2 / 4; below 40 ps a quarter of the bound is 0.5 ps
    return lambda slews, loads: curvature * (slews - 4) ** 2 + 0 * loads


def test_refine_exactly_thirteen_without_note():
    index_1, index_2, notes = liberty.refine([1, 2, 3, 4, 5, 6, 7], [1, 2], [parabola(3)])
    assert index_1 == [1 + 0.5 * k for k in range(13)]
    assert index_2 == [1, 2]
    assert notes == []


def test_refine_stops_at_thirteen_with_note():
    index_1, _, notes = liberty.refine([1, 2, 3, 4, 5, 6, 7], [1, 2], [parabola(10)])
    assert len(index_1) == 13
    assert len(notes) == 1 and notes[0].startswith("index_1 held at 13 points")


# writer

def golden_generator():
    spec = importlib.util.spec_from_file_location("make_golden_library", CASES / "make_golden_library.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_library_matches_golden():
    generator = golden_generator()
    text = liberty.write_library("exgp_golden", generator.header(), generator.cells())
    assert text.encode() == generator.GOLDEN.read_bytes()


def test_library_parses_and_writes_when_only_when_given():
    generator = golden_generator()
    library = parse_liberty(liberty.write_library("exgp_golden", generator.header(), generator.cells()))
    whens = {}
    for cell in library.get_groups("cell"):
        output = cell.get_group("pin", "Y")
        whens[str(cell.args[0])] = [timing.get("when") for timing in output.get_groups("timing")]
    assert whens["INVx2_ASAP7_75t_R"] == [None]
    assert [str(when).strip('"') for when in whens["XNOR2xp5_ASAP7_75t_R"]] == ["!B", "B", "!A", "A"]


# design-rule limits

def plane_tables(index_1, index_2):
    slews, loads = np.meshgrid(index_1, index_2, indexing="ij")
    return {name: 1 + number + slews / 10 + 2 * loads for number, (name, _, _) in enumerate(liberty.TABLES)}


def limit_cells():
    caps = {"capacitance": 0.5, "rise_capacitance": 0.5, "fall_capacitance": 0.5}
    narrow = ([5, 10, 20, 40], [0.72, 1.44, 2.88])
    wide = ([5, 10, 20, 40, 80, 160, 320], [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16])
    return [liberty.CellData("NAND2xp5_ASAP7_75t_R", 0.1, {"A": caps, "B": caps}, "Y", "!(A * B)", *narrow,
                             [liberty.Timing("A", "negative_unate", "", plane_tables(*narrow))], SUPPLIES),
            liberty.CellData("INVx2_ASAP7_75t_R", 0.1, {"A": caps}, "Y", "!A", *wide,
                             [liberty.Timing("A", "negative_unate", "", plane_tables(*wide))], SUPPLIES)]


def written_index(output, name):
    table = output.get_groups("timing")[0].get_group("cell_rise")
    return [float(value) for value in str(table.get(name)[0]).strip('"').split(",")]


@pytest.mark.parametrize("order", [1, -1])
def test_limits_are_the_characterised_range_of_each_cell(order):
    header = make_header(default_max_transition="321", default_fanout_load="2", default_output_pin_cap="0.25")
    library = parse_liberty(liberty.write_library("exgp_limits", header, limit_cells()[::order]))
    assert [float(library.get(name)) for name in ("default_max_transition", "default_fanout_load",
                                                  "default_output_pin_cap")] == [321, 2, 0.25]
    found = {}
    for cell in library.get_groups("cell"):
        pins = {str(pin.get("direction")): pin for pin in cell.get_groups("pin")}
        output = pins["output"]
        loads, slews = written_index(output, "index_2"), written_index(output, "index_1")
        assert float(output.get("max_capacitance")) == max(loads)
        assert float(output.get("max_transition")) == max(slews)
        for pin in cell.get_groups("pin"):
            if str(pin.get("direction")) == "input":
                assert float(pin.get("max_transition")) == max(slews)
                assert pin.get("max_capacitance") is None
        found[str(cell.args[0])] = (float(output.get("max_capacitance")), float(output.get("max_transition")))
    assert found == {"NAND2xp5_ASAP7_75t_R": (2.88, 40), "INVx2_ASAP7_75t_R": (92.16, 320)}


# default arc

class Plane:
    def __init__(self, constant, per_slew, per_load):
        self.terms = (constant, per_slew, per_load)

    def predict(self, slews, loads):
        constant, per_slew, per_load = self.terms
        return constant + per_slew * np.asarray(slews) + per_load * np.asarray(loads)


def arc(pin, sense, sides):
    when = " * ".join(other if bit else f"!{other}" for other, bit in sides)
    return ArcState("CELL", pin, sense, sides, when)


def models(constant, per_slew, per_load):
    return {(edge, quantity): Plane(constant + offset, per_slew, per_load)
            for offset, (_, edge, quantity) in enumerate(liberty.TABLES)}


def test_default_arc_takes_slowest_side_state():
    first, second = arc("A", "negative_unate", (("B", 0),)), arc("A", "negative_unate", (("B", 1),))
    setup = SimpleNamespace(logic=SimpleNamespace(arcs=[first, second]))
    models_of = {first.name: models(0, 1, 1), second.name: models(25, 0, 2)}
    timings = characterise.build_cell(setup, models_of, [10, 20, 40], [1, 2])
    assert [(timing.related_pin, timing.when) for timing in timings] == [("A", "!B"), ("A", "B"), ("A", "")]
    # first is s + c: 11 12 / 21 22 / 41 42; second is 25 + 2c: 27 29 throughout
    for offset, (name, _, _) in enumerate(liberty.TABLES):
        assert np.array_equal(timings[-1].tables[name], np.array([[27, 29], [27, 29], [41, 42]]) + offset)
    assert timings[-1].sense == "negative_unate"


def test_no_default_arc_over_two_senses():
    first, second = arc("A", "positive_unate", (("B", 0),)), arc("A", "negative_unate", (("B", 1),))
    setup = SimpleNamespace(logic=SimpleNamespace(arcs=[first, second]))
    timings = characterise.build_cell(setup, {first.name: models(0, 1, 1), second.name: models(25, 0, 2)}, [10, 20], [1, 2])
    assert [timing.when for timing in timings] == ["!B", "B"]


@pytest.mark.parametrize("arcs, dropped", [
    # three side states of one sense under a default arc, the slowest without a model
    ([("A", (("B", 0), ("C", 0))), ("A", (("B", 0), ("C", 1))), ("A", (("B", 1), ("C", 0)))], 2),
    # the only arc of pin A without a model
    ([("A", (("B", 1),)), ("B", (("A", 1),))], 0),
])
def test_cell_left_out_when_a_side_state_is_dropped(arcs, dropped):
    states = [arc(pin, "negative_unate", sides) for pin, sides in arcs]
    setup = SimpleNamespace(logic=SimpleNamespace(arcs=states))
    models_of = {state.name: models(10 * number, 1, 1) for number, state in enumerate(states) if number != dropped}
    assert characterise.build_cell(setup, models_of, [10, 20, 40], [1, 2]) == []


def test_sdf_condition_of_a_when():
    assert liberty.sdf_condition("A2 * !B1 * B2") == "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1"
    assert liberty.sdf_condition("!A") == "A == 1'b0"
    with pytest.raises(liberty.LibertyError):
        liberty.sdf_condition("A + B")
    with pytest.raises(liberty.LibertyError):
        liberty.sdf_condition("")


def test_written_in_the_headers_units():
    # the model gives ps and fF, a header of ns and pF takes them divided by 1000, worked by hand
    header = make_header(time_unit="1ns", capacitive_load_unit="1,pf")
    caps = {"capacitance": 3.86789, "rise_capacitance": 3.86789, "fall_capacitance": 3.63364}
    tables = {name: np.array([[12.3456, 20.0], [31.25, 107.55]]) + number
              for number, (name, _, _) in enumerate(liberty.TABLES)}
    supplies = {"power": "VPWR", "ground": "VGND", "bodies": {"VPB": "VPWR", "VNB": "VGND"}}
    cell = liberty.CellData("sky130_fd_sc_hd__inv_2", 3.7536, {"A": caps}, "Y", "!A", [10.0, 23.0506], [0.5, 1.47641],
                            [liberty.Timing("A", "negative_unate", "", tables)], supplies)
    text = liberty.write_library("exgp_units", header, [cell])
    assert 'index_1 ("0.01, 0.0230506");' in text and 'index_2 ("0.0005, 0.00147641");' in text
    assert "      capacitance : 0.003867890;" in text and "      fall_capacitance : 0.003633640;" in text
    assert '"0.0123456, 0.0200000", \\' in text and '"0.0322500, 0.1085500" \\' in text
    assert "max_transition : 0.0230506;" in text and "max_capacitance : 0.00147641;" in text
    library = parse_liberty(text).get_group("cell", "sky130_fd_sc_hd__inv_2")
    kinds = {str(group.args[0]): str(group.get("pg_type")) for group in library.get_groups("pg_pin")}
    assert kinds == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


def test_load_axis_extended_down_to_the_floor():
    assert liberty.extended_loads([1.44, 2.88, 5.76], 0.36) == [0.36, 0.72, 1.44, 2.88, 5.76]
    assert liberty.extended_loads([1.44, 2.88], 0.5) == [0.36, 0.72, 1.44, 2.88]
    assert liberty.extended_loads([0.36, 0.72], 0.36) == [0.36, 0.72]
    assert liberty.extended_loads([0.5, 1.0], 1.8) == [0.5, 1.0]
    assert liberty.extended_loads([1.44, 2.88], 0.0) == [1.44, 2.88]
