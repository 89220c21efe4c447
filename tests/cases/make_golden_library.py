# generates golden_library.lib, the writer output that test_liberty.py holds byte for byte; rerun by hand
# only after a deliberate change of the Liberty format
from pathlib import Path

from exgp.kit import Header
from exgp.liberty import TABLES, CellData, Timing

GOLDEN = Path(__file__).with_name("golden_library.lib")


def header():
    fields = {
        "time_unit": "1ps", "voltage_unit": "1V", "current_unit": "1mA", "capacitive_load_unit": "1,ff",
        "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1pW",
        "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
        "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
        "slew_lower_threshold_pct_rise": "10", "slew_lower_threshold_pct_fall": "10",
        "slew_upper_threshold_pct_rise": "90", "slew_upper_threshold_pct_fall": "90",
        "slew_derate_from_library": "1",
        "nom_process": "1", "nom_temperature": "25", "nom_voltage": "0.7",
        "default_max_transition": "320", "default_fanout_load": "1", "default_output_pin_cap": "0",
        "default_operating_conditions": "PVT_0P7V_25C",
    }
    return Header("made-up.lib", fields, [("VDD", 0.7), ("VSS", 0.0)],
                  {"process": 1.0, "temperature": 25.0, "voltage": 0.7}, "PVT_0P7V_25C")


def tables(rows, offset):
    # -0.00001 prints as 0.0000, not -0.0000
    base = [[-0.00001 + offset + 10 * row, 1.23456 + offset + 10 * row] for row in range(rows)]
    base[-1][-1] += 0.000049
    return {name: [[value + number for value in row] for row in base] for number, (name, _, _) in enumerate(TABLES)}


SUPPLIES = {"power": "VDD", "ground": "VSS", "bodies": {}}


def cells():
    inverter = CellData("INVx2_ASAP7_75t_R", 0.05832,
                        {"A": {"capacitance": 0.6, "rise_capacitance": 0.59, "fall_capacitance": 0.61}},
                        "Y", "!A", [5, 20], [0.72, 2.88], [Timing("A", "negative_unate", "", tables(2, 0))], SUPPLIES)
    caps = {"capacitance": 0.4, "rise_capacitance": 0.3987654, "fall_capacitance": 0.4012346}
    xnor = CellData("XNOR2xp5_ASAP7_75t_R", 0.08748, {"A": caps, "B": caps}, "Y", "(!A * !B) + (A * B)",
                    [5, 10, 20], [0.36, 1.44],
                    [Timing("A", "negative_unate", "!B", tables(3, 100)), Timing("A", "positive_unate", "B", tables(3, 200)),
                     Timing("B", "negative_unate", "!A", tables(3, 300)), Timing("B", "positive_unate", "A", tables(3, 400))],
                    SUPPLIES)
    return [inverter, xnor]


if __name__ == "__main__":
    from exgp.liberty import write_library
    GOLDEN.write_text(write_library("exgp_golden", header(), cells()))
