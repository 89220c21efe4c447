import numpy as np
import pytest

from exgp import characterise, liberty


def timing(rise_low, fall_low):
    rise = np.array([[5.0, 9.0], [7.0, rise_low]])
    fall = np.array([[fall_low, 8.0], [6.0, 12.0]])
    delay = np.full((2, 2), 10.0)
    return liberty.Timing("A", "negative_unate", "", {"cell_rise": delay, "cell_fall": delay,
                                                      "rise_transition": rise, "fall_transition": fall})


def test_positive_transitions_pass():
    assert characterise.transition_defects(timing(0.001, 0.001), [10, 20], [1, 2]) == []


@pytest.mark.parametrize("value", [0.0, -0.5])
def test_transition_at_or_below_zero_is_a_defect(value):
    defects = characterise.transition_defects(timing(value, 3.0), [10, 20], [1, 2])
    assert defects == [f"rise_transition reaches {value:.2f} ps at 20 ps, 2 fF"]


def test_both_edges_reported():
    defects = characterise.transition_defects(timing(-1.0, -2.0), [10, 20], [1, 2])
    assert defects == ["rise_transition reaches -1.00 ps at 20 ps, 2 fF",
                       "fall_transition reaches -2.00 ps at 10 ps, 1 fF"]
