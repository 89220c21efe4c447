import numpy as np
import pytest

from exgp import characterise, flow, liberty, logic

CELLS = ["INVx2", "NAND3xp33", "NOR2x1", "AOI22xp5", "XOR2xp5", "MAJIxp5"]
SINGLE_SIDE_STATE = ["INVx2", "NAND3xp33", "NOR2x1"]
SLEWS = [5, 10, 20, 40, 80, 160, 320]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]

# Y = !((A1 & A2) | (B1 & B2)): a pin's partner at 1, the other pair not both 1
AOI22_STATES = [
    ("A1", "negative_unate", (("A2", 1), ("B1", 0), ("B2", 0))),
    ("A1", "negative_unate", (("A2", 1), ("B1", 0), ("B2", 1))),
    ("A1", "negative_unate", (("A2", 1), ("B1", 1), ("B2", 0))),
    ("A2", "negative_unate", (("A1", 1), ("B1", 0), ("B2", 0))),
    ("A2", "negative_unate", (("A1", 1), ("B1", 0), ("B2", 1))),
    ("A2", "negative_unate", (("A1", 1), ("B1", 1), ("B2", 0))),
    ("B1", "negative_unate", (("A1", 0), ("A2", 0), ("B2", 1))),
    ("B1", "negative_unate", (("A1", 0), ("A2", 1), ("B2", 1))),
    ("B1", "negative_unate", (("A1", 1), ("A2", 0), ("B2", 1))),
    ("B2", "negative_unate", (("A1", 0), ("A2", 0), ("B1", 1))),
    ("B2", "negative_unate", (("A1", 0), ("A2", 1), ("B1", 1))),
    ("B2", "negative_unate", (("A1", 1), ("A2", 0), ("B1", 1))),
]

# Y = !((A & B) | (A & C) | (B & C)): the other two inputs differ
MAJI_STATES = [
    ("A", "negative_unate", (("B", 0), ("C", 1))),
    ("A", "negative_unate", (("B", 1), ("C", 0))),
    ("B", "negative_unate", (("A", 0), ("C", 1))),
    ("B", "negative_unate", (("A", 1), ("C", 0))),
    ("C", "negative_unate", (("A", 0), ("B", 1))),
    ("C", "negative_unate", (("A", 1), ("B", 0))),
]


def name(cell, flavour="R"):
    return f"{cell}_ASAP7_75t_{flavour}"


@pytest.fixture(scope="module")
def setups(real_kit, tmp_path_factory):
    build = tmp_path_factory.mktemp("cells")
    runner = real_kit.runner(str(build))
    found = flow.prepare(real_kit, [name(cell, flavour) for flavour in "RL" for cell in CELLS], str(build))
    flow.characterise_logic(runner, found)
    return found


def states(setup):
    return [(arc.pin, arc.sense, arc.sides) for arc in setup.logic.arcs]


def test_aoi22_states(setups):
    assert states(setups[name("AOI22xp5")]) == AOI22_STATES


def test_maji_states(setups):
    assert states(setups[name("MAJIxp5")]) == MAJI_STATES


def test_xor2_states(setups):
    assert states(setups[name("XOR2xp5")]) == [
        ("A", "positive_unate", (("B", 0),)), ("A", "negative_unate", (("B", 1),)),
        ("B", "positive_unate", (("A", 0),)), ("B", "negative_unate", (("A", 1),)),
    ]


@pytest.mark.parametrize("flavour", ["R", "L"])
def test_arc_state_count(setups, flavour):
    counts = {cell: len(setups[name(cell, flavour)].logic.arcs) for cell in CELLS}
    assert counts == {"INVx2": 1, "NAND3xp33": 3, "NOR2x1": 2, "AOI22xp5": 12, "XOR2xp5": 4, "MAJIxp5": 6}
    assert sum(counts.values()) == 28


@pytest.mark.parametrize("cell", [name(cell, flavour) for flavour in "RL" for cell in CELLS])
def test_when_selects_its_side_state(setups, cell):
    found = setups[cell].logic
    by_pin = {}
    for arc in found.arcs:
        by_pin.setdefault(arc.pin, []).append(arc)
    for pin, arcs in by_pin.items():
        others = [other for other in found.inputs if other != pin]
        for arc in arcs:
            if len(arcs) == 1:
                assert arc.when == ""
                sides = arc.side_levels()
            else:
                selected = [vector for vector in logic.vectors(others) if logic.evaluate(arc.when, vector)]
                assert selected == [arc.side_levels()]
                sides = selected[0]
            low = logic.evaluate(found.function, {**sides, pin: 0})
            high = logic.evaluate(found.function, {**sides, pin: 1})
            assert (low, high) == ((0, 1) if arc.sense == "positive_unate" else (1, 0))
    single = any(cell.startswith(prefix) for prefix in SINGLE_SIDE_STATE)
    assert all((arc.when == "") == single for arc in found.arcs)


# default timing groups

class Plane:
    def __init__(self, at_zero, per_ps, per_ff):
        self.at_zero, self.per_ps, self.per_ff = at_zero, per_ps, per_ff

    def predict(self, slews, loads):
        slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
        return self.at_zero + self.per_ps * slews + self.per_ff * loads


def fake_models(setup):
    """per pin, side state k rises faster with slew and slower with load than side state k - 1"""
    models, number = {}, {}
    for arc in setup.logic.arcs:
        k = number[arc.pin] = number.get(arc.pin, -1) + 1
        models[arc.name] = {(edge, quantity): Plane(table, 1.0 + k, 30.0 * (4 - k))
                            for table, (_, edge, quantity) in enumerate(liberty.TABLES)}
    return models


def grid_values(model):
    return model.predict(*np.meshgrid(SLEWS, LOADS, indexing="ij"))


@pytest.mark.parametrize("cell", ["AOI22xp5", "MAJIxp5"])
def test_default_group_per_pin(setups, cell):
    setup = setups[name(cell)]
    models = fake_models(setup)
    timings = characterise.build_cell(setup, models, SLEWS, LOADS)
    defaults = [timing for timing in timings if timing.when == ""]
    assert [(timing.related_pin, timing.sense) for timing in defaults] == [
        (pin, "negative_unate") for pin in setup.logic.inputs]
    assert len(timings) == len(setup.logic.arcs) + len(defaults)
    for timing in defaults:
        assert timing.name == f"{name(cell)}/{timing.related_pin}/negative/default"
        sides = [arc.name for arc in setup.logic.arcs if arc.pin == timing.related_pin]
        for table, edge, quantity in liberty.TABLES:
            tables = [grid_values(models[side][(edge, quantity)]) for side in sides]
            for first in tables:
                for second in tables:
                    if first is not second:
                        assert (first > second).any() and (second > first).any()
            assert np.array_equal(timing.tables[table], np.max(tables, axis=0))


def test_no_default_group_for_xor2(setups):
    setup = setups[name("XOR2xp5")]
    timings = characterise.build_cell(setup, fake_models(setup), SLEWS, LOADS)
    assert [(timing.related_pin, timing.sense, timing.when) for timing in timings] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A"),
    ]
