import itertools

import pytest

from conftest import CASES
from exgp import flow, logic, spice
from exgp.logic import LogicError

# the supply pins of the ASAP7 cells and their nodes in a deck
ASAP7_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

INVERTER = "INVx2_ASAP7_75t_R"
NAND3 = "NAND3xp33_ASAP7_75t_R"

AOI22_INPUTS = ["A1", "A2", "B1", "B2"]
AOI22 = {bits: int(not ((bits[0] and bits[1]) or (bits[2] and bits[3])))
         for bits in itertools.product((0, 1), repeat=4)}
XOR2_INPUTS = ["A", "B"]
XOR2 = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}


@pytest.fixture(scope="module")
def runner(real_kit, tmp_path_factory):
    return real_kit.runner(str(tmp_path_factory.mktemp("build")), workers=2)


@pytest.fixture(scope="module")
def real_logic(real_kit, runner, tmp_path_factory):
    setups = flow.prepare(real_kit, [INVERTER, NAND3], str(tmp_path_factory.mktemp("netlists")))
    flow.characterise_logic(runner, setups)
    return {cell: setup.logic for cell, setup in setups.items()}


def test_inverter_from_ngspice(real_logic):
    inverter = real_logic[INVERTER]
    assert inverter.inputs == ["A"] and inverter.output == "Y"
    assert inverter.table == {(0,): 1, (1,): 0}
    assert inverter.function == "!A"
    assert [(arc.pin, arc.sense, arc.sides, arc.when) for arc in inverter.arcs] == [
        ("A", "negative_unate", (), "")]


def test_nand3_from_ngspice(real_logic):
    nand3 = real_logic[NAND3]
    assert nand3.inputs == ["A", "B", "C"]
    assert nand3.table == {bits: int(bits != (1, 1, 1)) for bits in itertools.product((0, 1), repeat=3)}
    assert nand3.function == "!A + !B + !C"
    assert [(arc.pin, arc.sense, arc.sides, arc.when) for arc in nand3.arcs] == [
        ("A", "negative_unate", (("B", 1), ("C", 1)), ""),
        ("B", "negative_unate", (("A", 1), ("C", 1)), ""),
        ("C", "negative_unate", (("A", 1), ("B", 1)), ""),
    ]


def test_mid_rail_output_refused(runner):
    circuit = spice.Circuit("DIVIDER", str(CASES / "divider.sp"), ["VSS", "VDD", "A", "Y"], ["A"], "Y",
                            str(CASES / "no_models.sp"), 25.0, 0.7, supplies=ASAP7_SUPPLIES)
    with pytest.raises(LogicError, match=r"DIVIDER: vector \{'A': 0\}: output 0.35 V is not within 10% of a rail"):
        logic.characterise(runner, circuit)


def test_rails_just_inside():
    assert logic.table_from_voltages(["A"], [0.0699, 0.6301], 0.7) == {(0,): 0, (1,): 1}


@pytest.mark.parametrize("volts", [0.0701, 0.6299])
def test_rails_just_past(volts):
    with pytest.raises(LogicError, match="not within 10% of a rail"):
        logic.table_from_voltages(["A"], [volts, 0.7], 0.7)


def test_missing_voltage_refused():
    with pytest.raises(LogicError, match="no output voltage"):
        logic.table_from_voltages(["A"], [0.0, None], 0.7)


def test_aoi22_function():
    assert logic.function_string(AOI22_INPUTS, AOI22) == "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)"


def test_xor2_function():
    assert logic.function_string(XOR2_INPUTS, XOR2) == "(!A * B) + (A * !B)"


def test_constant_functions():
    assert logic.function_string(["A"], {(0,): 0, (1,): 0}) == "0"
    assert logic.function_string(["A"], {(0,): 1, (1,): 1}) == "1"


def test_aoi22_arc_states():
    arcs = logic.arc_states("AOI22", AOI22_INPUTS, AOI22)
    assert len(arcs) == 12
    assert {arc.sense for arc in arcs} == {"negative_unate"}
    assert [arc.when for arc in arcs if arc.pin == "A1"] == [
        "A2 * !B1 * !B2", "A2 * !B1 * B2", "A2 * B1 * !B2"]
    assert [arc.when for arc in arcs if arc.pin == "B2"] == [
        "!A1 * !A2 * B1", "!A1 * A2 * B1", "A1 * !A2 * B1"]


def test_xor2_arc_states():
    arcs = logic.arc_states("XOR2", XOR2_INPUTS, XOR2)
    assert [(arc.pin, arc.sense, arc.when) for arc in arcs] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A"),
    ]


@pytest.mark.parametrize("inputs, table", [(AOI22_INPUTS, AOI22), (XOR2_INPUTS, XOR2)])
def test_evaluate_agrees_with_table(inputs, table):
    function = logic.function_string(inputs, table)
    for vector in logic.vectors(inputs):
        assert logic.evaluate(function, vector) == table[tuple(vector[pin] for pin in inputs)]


def test_evaluate_agrees_with_ngspice(real_logic):
    for found in real_logic.values():
        for vector in logic.vectors(found.inputs):
            assert logic.evaluate(found.function, vector) == found.value(vector)
