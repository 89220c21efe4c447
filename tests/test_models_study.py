from types import SimpleNamespace

import pytest

from exgp import kit_median, models_study
from exgp.kit_median import Position
from exgp.logic import ArcState
from exgp.models_study import StudyError

from conftest import CASES

NOR = "sky130_fd_sc_hd__nor2_1"
XOR = "sky130_fd_sc_hd__xor2_1"


def setup_of(cell, states):
    arcs = [ArcState(cell, pin, sense, tuple(sides), "") for pin, sense, sides in states]
    return SimpleNamespace(logic=SimpleNamespace(arcs=arcs), circuit=SimpleNamespace(cell=cell))


SETUPS = {
    NOR: setup_of(NOR, [("A", "negative_unate", [("B", 0)]), ("B", "negative_unate", [("A", 0)])]),
    XOR: setup_of(XOR, [("A", "positive_unate", [("B", 0)]), ("A", "negative_unate", [("B", 1)]),
                        ("B", "positive_unate", [("A", 0)]), ("B", "negative_unate", [("A", 1)])]),
}


def test_arc_label_gives_pin_and_side_levels():
    assert models_study.arc_levels("A1-Y@A2&!B1&!B2") == ("A1", {"A2": 1, "B1": 0, "B2": 0})
    assert models_study.arc_levels("A-Y") == ("A", {})


@pytest.mark.parametrize("label", ["A1Y", "A-Y@", "A-Y@A2&&B1", "A-Y@!!B", "A-Y@B&B"])
def test_garbled_arc_label_fails(label):
    with pytest.raises(StudyError):
        models_study.arc_levels(label)


def test_state_of_a_conditional_and_of_a_single_state_arc():
    assert models_study.state_of(SETUPS[XOR], "A-X@!B").name == f"{XOR}/A/positive/B0"
    assert models_study.state_of(SETUPS[XOR], "A-X@B").name == f"{XOR}/A/negative/B1"
    assert models_study.state_of(SETUPS[NOR], "B-Y").name == f"{NOR}/B/negative/A0"


def test_default_arc_over_several_states_has_no_direct_run():
    assert models_study.single_state(SETUPS, Position(NOR, "A-Y", (0, 0)))
    assert not models_study.single_state(SETUPS, Position(XOR, "A-X", (0, 0)))
    assert models_study.single_state(SETUPS, Position(XOR, "A-X@B", (0, 0)))
    with pytest.raises(StudyError, match="2 arc states"):
        models_study.state_of(SETUPS[XOR], "A-X")
    with pytest.raises(StudyError, match="0 arc states"):
        models_study.state_of(SETUPS[NOR], "A-Y@B")


def full_reference(count):
    return {Position(NOR, "A-Y@!B", (k, 0)): {table: (1.0, 1.0) for table in kit_median.TABLES}
            for k in range(count)}


def test_draw_is_fixed_by_its_seed_and_takes_complete_positions_only():
    reference = full_reference(10)
    del reference[Position(NOR, "A-Y@!B", (3, 0))]["cell_fall"]
    first = models_study.draw(reference, 5, 11)
    assert first == models_study.draw(reference, 5, 11)
    assert Position(NOR, "A-Y@!B", (3, 0)) not in first
    assert len(set(first)) == 5 and first == sorted(first)
    assert models_study.draw(reference, 9, 11) == sorted(set(reference) - {Position(NOR, "A-Y@!B", (3, 0))})
    with pytest.raises(StudyError, match="10 positions asked for, 9 carry all four tables"):
        models_study.draw(reference, 10, 11)
    unusable = models_study.draw(reference, 4, 11, lambda position: position.index[0] < 5)
    assert all(position.index[0] < 5 for position in unusable)


def test_grid_point_counts_on_the_written_grid():
    grids = {NOR: ([10.0, 20.0, 40.0], [0.5, 1.0])}
    assert models_study.grid_point(grids, Position(NOR, "A-Y", (2, 1))) == (40.0, 1.0)
    with pytest.raises(StudyError, match="off the written grid"):
        models_study.grid_point(grids, Position(NOR, "A-Y", (3, 0)))
    with pytest.raises(StudyError, match="no written grid"):
        models_study.grid_point(grids, Position(XOR, "A-X@B", (0, 0)))


def test_summary_by_hand():
    # against the kit's 100 ps: written +10 and -20, kit models +4 and +6, other models -2 and +30, and the
    # transitions equal to the kit's
    rows = [{"table": "cell_rise", "kit_ps": 100.0, "written_ps": 110.0, "kit_models_ps": 104.0,
             "other_models_ps": 98.0},
            {"table": "cell_fall", "kit_ps": 100.0, "written_ps": 80.0, "kit_models_ps": 106.0,
             "other_models_ps": 130.0}]
    rows += [{"table": table, "kit_ps": 50.0, "written_ps": 50.0, "kit_models_ps": 50.0, "other_models_ps": 50.0}
             for table in ("rise_transition", "fall_transition")]
    found = models_study.summary(rows)
    assert found[("cell_rise", "written")] == (pytest.approx(10.0), pytest.approx(10.0), 1)
    assert found[("cell_fall", "other_models")] == (pytest.approx(30.0), pytest.approx(30.0), 1)
    assert found[("all", "written")] == (pytest.approx(5.0), pytest.approx(0.0), 4)
    assert found[("all", "other_models")] == (pytest.approx(1.0), pytest.approx(0.0), 4)
    assert found[("all", "kit_models")] == (pytest.approx(2.0), pytest.approx(2.0), 4)
    with pytest.raises(StudyError, match="no values"):
        models_study.summary(rows[:2])


def test_kit_description_names_the_other_model_set():
    from exgp.kit import Kit, KitError
    import os
    kit = Kit("sky130hd", "ff", pdk_root=os.environ.get("PDK_ROOT", "/nonexistent"))
    assert kit.model_set_name() == "combined"
    assert kit.model_set_name("ngspice") == "ngspice"
    with pytest.raises(KitError, match="no model library nokit"):
        kit.model_card("nokit")
