import pytest

from exgp import flow, spice
from exgp.spice import Circuit, Edge

from conftest import CASES, make_header

# the supply pins of the ASAP7 cells and their nodes in a deck
ASAP7_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# 100 uA over a 0.3 ps trapezoid with 0.1 ps edges
PULSE_CHARGE = 100e-6 * 0.2e-12


def pulsed_circuit(tmp_path, start_ps):
    netlist = tmp_path / "pulses.sp"
    netlist.write_text((CASES / "charge_pulses.sp").read_text().replace(
        "{pulse_start}", f"{start_ps}p").replace("{pulse_start+", f"{{{start_ps}p+"))
    return Circuit("PULSES", str(netlist), ["VSS", "VDD", "A", "Y"], ["A"], "Y", str(CASES / "no_models.sp"),
                   25.0, 0.7, supplies=ASAP7_SUPPLIES)


def run_pulsed(real_kit, tmp_path, start_ps, input_rise=True):
    runner = real_kit.runner(str(tmp_path), workers=1)
    header = make_header()
    edge = Edge("p.r", "A", {}, input_rise, input_rise, 20.0, 1.0, 60.0, 0.05)
    measured, failed, _ = spice.measure(runner, [("pulses", "pincap", pulsed_circuit(tmp_path, start_ps), header,
                                                  [edge])])
    assert not failed
    return measured["p.r"].values


def test_window_ends_at_the_input_threshold(header):
    # 20 ps index slew, 10-90 thresholds: a 25 ps ramp from 5 ps crosses 50% at 17.5 ps
    edge = Edge("k", "A", {}, True, False, 20.0, 1.0, 100.0, 0.5)
    assert spice._edge_values(Circuit("X", "x", [], ["A"], "Y", "m", 25, 0.7), header, edge)["crossing"] == "17.5"
    assert spice.swing_share(make_header(input_threshold_pct_rise="40", input_threshold_pct_fall="40"), True) == 0.4
    assert spice.swing_share(make_header(input_threshold_pct_rise="40", input_threshold_pct_fall="40"),
                             False) == pytest.approx(0.6)


def test_charge_of_a_known_capacitor(real_kit, tmp_path):
    # the pulse lies far after the edge, so only the 0.5 fF counts up to the threshold
    values = run_pulsed(real_kit, tmp_path, 40.0)
    assert values["capacitance"] == pytest.approx(0.5, rel=1e-3)


def test_pulse_just_inside_the_window_counts(real_kit, tmp_path):
    # the pulse ends 0.1 ps before the 50% crossing at 17.5 ps
    values = run_pulsed(real_kit, tmp_path, 17.1)
    assert values["capacitance"] == pytest.approx(0.5 + PULSE_CHARGE / (0.35 * 1e-15), rel=2e-3)


def test_pulse_just_outside_the_window_does_not(real_kit, tmp_path):
    # the pulse starts 0.1 ps after the crossing; the whole-edge charge still holds it
    values = run_pulsed(real_kit, tmp_path, 17.6)
    assert values["capacitance"] == pytest.approx(0.5, rel=2e-3)
    assert values["charge_over_swing"] == pytest.approx(0.5 + PULSE_CHARGE / (0.7 * 1e-15), rel=2e-3)


def test_pulse_just_inside_the_ramp_counts_in_the_edge_charge(real_kit, tmp_path):
    # the 25 ps ramp ends at 30 ps, and this pulse 0.1 ps before it
    values = run_pulsed(real_kit, tmp_path, 29.6)
    assert values["charge_over_ramp"] == pytest.approx(0.5 + PULSE_CHARGE / (0.7 * 1e-15), rel=2e-3)
    assert values["capacitance"] == pytest.approx(0.5, rel=2e-3)


def test_pulse_just_after_the_ramp_does_not(real_kit, tmp_path):
    values = run_pulsed(real_kit, tmp_path, 30.1)
    assert values["charge_over_ramp"] == pytest.approx(0.5, rel=2e-3)
    assert values["charge_over_swing"] == pytest.approx(0.5 + PULSE_CHARGE / (0.7 * 1e-15), rel=2e-3)


def test_edge_slew_is_the_first_grid_slew_at_or_above_the_fo4_transition():
    grid = [5.0, 10.0, 20.0, 40.0, 80.0]
    assert flow.edge_slew(grid, 16.7) == 20.0
    assert flow.edge_slew(grid, 20.0) == 20.0
    assert flow.edge_slew(grid, 20.01) == 40.0
    assert flow.edge_slew(grid, 4.0) == 5.0
    with pytest.raises(flow.FlowError):
        flow.edge_slew(grid, 80.5)


def test_falling_input_counts_its_own_share_of_the_swing(real_kit, tmp_path):
    values = run_pulsed(real_kit, tmp_path, 40.0, input_rise=False)
    assert values["capacitance"] == pytest.approx(0.5, rel=1e-3)


def measured(capacitance, swing=1.0, ramp=0.8):
    return {"capacitance": capacitance, "charge_over_swing": swing, "charge_over_ramp": ramp}


def test_larger_capacitance_in_both_orders():
    assert flow.pin_caps(measured(0.7), measured(0.6))["capacitance"] == 0.7
    assert flow.pin_caps(measured(0.6), measured(0.7))["capacitance"] == 0.7
    caps = flow.pin_caps(measured(0.6, 0.9), measured(0.7, 0.95))
    assert (caps["rise_capacitance"], caps["fall_capacitance"]) == (0.6, 0.7)
    assert (caps["rise_charge_over_swing"], caps["fall_charge_over_swing"]) == (0.9, 0.95)


# the written capacitance

class View:
    def __init__(self, flavour):
        self.flavour = flavour


def setups_of(flavours):
    setups = {}
    for flavour in flavours:
        setup = flow.Setup(View(flavour), None)
        setup.caps["A"] = flow.pin_caps(measured(0.6, 0.9, 0.75), measured(0.65, 0.95, 0.8))
        setup.caps["A"]["edge_slew_ps"] = 20.0
        setups[f"INV_{flavour}"] = setup
    return setups


def settings(written):
    return {"pincap": {"written": written, "slew_ps": 20.0}}


def test_edge_charge_of_the_first_runs_where_the_edge_is_the_pincap_slew(monkeypatch):
    monkeypatch.setattr(flow, "charge_runs", lambda *args: pytest.fail("no second run is needed"))
    setups = setups_of(["R"])
    flow.written_capacitance(None, setups, {"R": (20.0, 16.7)}, settings("edge"), {"R": [10.0, 20.0, 40.0]})
    caps = setups["INV_R"].caps["A"]
    assert (caps["rise_capacitance"], caps["fall_capacitance"], caps["capacitance"]) == (0.75, 0.8, 0.8)
    assert (caps["rise_threshold_capacitance"], caps["fall_threshold_capacitance"]) == (0.6, 0.65)


def test_threshold_charge_where_the_kit_writes_it(monkeypatch):
    monkeypatch.setattr(flow, "charge_runs", lambda *args: pytest.fail("no second run is needed"))
    setups = setups_of(["R"])
    flow.written_capacitance(None, setups, {"R": (20.0, 22.8)}, settings("threshold"), {"R": [10.0, 20.0, 40.0]})
    caps = setups["INV_R"].caps["A"]
    assert (caps["rise_capacitance"], caps["fall_capacitance"], caps["edge_slew_ps"]) == (0.6, 0.65, 20.0)


def test_second_run_at_the_longer_edge_of_one_flavour_alone(monkeypatch):
    asked = {}

    def charge_runs(runner, setups, settings, slew_of):
        asked.update({cell: slew_of(cell) for cell in setups})
        edge = Edge("k", "A", {}, True, False, 40.0, 1.0, 100.0, 0.5)
        return {cell: {"A": (spice.Measured(edge, measured(0.5, 0.9, 0.85), 0),
                             spice.Measured(edge, measured(0.5, 0.95, 0.83), 0))} for cell in setups}
    monkeypatch.setattr(flow, "charge_runs", charge_runs)
    setups = setups_of(["R", "SL"])
    flow.written_capacitance(None, setups, {"R": (20.0, 22.8), "SL": (20.0, 19.9)}, settings("edge"),
                             {"R": [10.0, 20.0, 40.0], "SL": [10.0, 20.0, 40.0]})
    assert asked == {"INV_R": 40.0}
    longer, kept = setups["INV_R"].caps["A"], setups["INV_SL"].caps["A"]
    assert (longer["rise_capacitance"], longer["fall_capacitance"], longer["capacitance"]) == (0.85, 0.83, 0.85)
    assert (longer["rise_threshold_capacitance"], longer["edge_slew_ps"]) == (0.6, 40.0)
    assert (kept["rise_capacitance"], kept["fall_capacitance"], kept["edge_slew_ps"]) == (0.75, 0.8, 20.0)
