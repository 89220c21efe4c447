import math
from pathlib import Path

import numpy as np
import pytest

from exgp import devices, flow, logic, netlist, spice
from exgp.devices import DeviceError
from exgp.kit import Kit, KitError

# the supply pins of the ASAP7 cells and their nodes in a deck
ASAP7_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

INVERTER = "INVx2_ASAP7_75t_R"
FIXTURES = Path(__file__).parent / "fixtures"


def cubic_curve(step=0.005):
    """Id = A u^2 - B u^3 with u = Vgs - 0.1 above 0.1 V, zero below"""
    vgs = np.linspace(0, 0.7, round(0.7 / step) + 1)
    u = np.clip(vgs - 0.1, 0, None)
    a, b = 1e-4, 1e-4 / 0.9
    return vgs, a * u ** 2 - b * u ** 3


def steps_curve(increments):
    vgs = np.linspace(0, 1.2, 13)
    ids = np.concatenate([[0.0], np.cumsum(increments)]) * 1e-6
    return vgs, ids


# threshold by maximum transconductance

def test_vt_of_cubic_curve():
    # gm = 2A u - 3B u^2 peaks at u = A / 3B = 0.3 (Vgs 0.4 V), where Id / gm = (2A u^2 / 3) / (A u) = 0.2 V,
    # so the tangent meets Id = 0 at 0.2 V and Vt = 0.2 - 0.05 / 2 = 0.175 V
    vgs, ids = cubic_curve()
    assert devices.vt_max_gm(vgs, ids, 0.05) == pytest.approx(0.175, abs=1e-4)


@pytest.mark.parametrize("increments, expected", [
    # gm 60 uA/V at 0.3 V (Id 8 uA) ahead of 30 uA/V at 0.9 V: 0.3 - 8 / 60 - 0.025
    ([1, 1, 6, 6, 2, 2, 2, 2, 3, 3, 1, 1], 0.3 - 8 / 60 - 0.025),
    # gm 30 uA/V at 0.3 V ahead of 60 uA/V at 0.9 V (Id 22 uA): 0.9 - 22 / 60 - 0.025
    ([1, 1, 3, 3, 2, 2, 2, 2, 6, 6, 1, 1], 0.9 - 22 / 60 - 0.025),
])
def test_greatest_transconductance_picked(increments, expected):
    vgs, ids = steps_curve(increments)
    assert devices.vt_max_gm(vgs, ids, 0.05) == pytest.approx(expected, abs=1e-12)


GOOD_VGS, GOOD_IDS = steps_curve([1, 1, 6, 6, 2, 2, 2, 2, 3, 3, 1, 1])


def replaced(values, index, value):
    values = list(values)
    values[index] = value
    return values


@pytest.mark.parametrize("vgs, ids, vds, message", [
    (GOOD_VGS[:-1], GOOD_IDS, 0.05, "12 voltages but 13 currents"),
    (GOOD_VGS[:2], GOOD_IDS[:2], 0.05, "at least three"),
    (replaced(GOOD_VGS, 5, GOOD_VGS[4]), GOOD_IDS, 0.05, "do not rise"),
    (GOOD_VGS[::-1], GOOD_IDS, 0.05, "do not rise"),
    (replaced(GOOD_VGS, 5, math.nan), GOOD_IDS, 0.05, "not finite"),
    (GOOD_VGS, replaced(GOOD_IDS, 5, math.inf), 0.05, "not finite"),
    (GOOD_VGS, replaced(GOOD_IDS, 5, None), 0.05, "missing value"),
    (GOOD_VGS, replaced(GOOD_IDS, 5, "1e-6x"), 0.05, "not a number"),
    (GOOD_VGS, GOOD_IDS, 0.0, "not positive"),
    (GOOD_VGS, GOOD_IDS, math.nan, "not finite"),
    (GOOD_VGS, steps_curve([9, 6, 6, 2, 2, 2, 2, 3, 3, 1, 1, 1])[1], 0.05, "end of the sweep"),
    (GOOD_VGS, steps_curve([1, 1, 6, 6, 2, 2, 2, 2, 3, 3, 1, 9])[1], 0.05, "end of the sweep"),
    (GOOD_VGS, np.zeros(13), 0.05, "end of the sweep"),
    (GOOD_VGS, steps_curve([-3, -3, -2, -1, -1, -2, -3, -3, -3, -3, -3, -3])[1], 0.05, "nowhere positive"),
])
def test_garbled_sweep_fails(vgs, ids, vds, message):
    with pytest.raises(DeviceError, match=message):
        devices.vt_max_gm(vgs, ids, vds)


# kappa of eq. 19

def test_kappa_by_hand():
    # 2 * 0.25 / 0.45 = 1.111111, ln(3 - 1 / 0.7) = ln(1.571429) = 0.451985, sum 1.563096
    assert devices.kappa_eq19(0.25, 0.7) == pytest.approx(1.563096, abs=1e-6)


def test_kappa_log_limit():
    assert math.isfinite(devices.kappa_eq19(0.75 * 0.7 * (1 - 1e-6), 0.7))
    with pytest.raises(DeviceError, match="log of eq. 19"):
        devices.kappa_eq19(0.75 * 0.7 * (1 + 1e-6), 0.7)


@pytest.mark.parametrize("vt, vdd, message", [
    (0.0, 0.7, "Vt 0.0 V is not positive"),
    (-0.1, 0.7, "not positive"),
    (0.2, 0.0, "VDD 0.0 V is not positive"),
    (0.6, 0.7, "log of eq. 19"),
    (math.nan, 0.7, "Vt is not finite"),
    (0.2, math.inf, "VDD is not finite"),
    (None, 0.7, "Vt is not a number"),
])
def test_kappa_garbled_fails(vt, vdd, message):
    with pytest.raises(DeviceError, match=message):
        devices.kappa_eq19(vt, vdd)


# channel resistance and saturation current

def curves(ohmic_end, saturated_end):
    vgs, ids = cubic_curve(0.05)
    return {"vgs": vgs, "lin": ids, "ohm": ids / ids[-1] * ohmic_end, "sat": ids / ids[-1] * saturated_end}


def test_resistance_and_current_by_hand():
    found = devices.type_figures(curves(5e-6, 1.2e-4), 0.7, 3)
    # 10 mV / 5 uA = 2 kohm for three fins, 6 kohm a fin; 120 uA / 3 = 40 uA a fin
    assert found["r_kohm"] == pytest.approx(2.0)
    assert found["r_per_unit_kohm"] == pytest.approx(6.0)
    assert found["idsat_ua"] == pytest.approx(120.0)
    assert found["idsat_per_unit_ua"] == pytest.approx(40.0)


@pytest.mark.parametrize("amount, message", [(0.0, "device size 0.0 is not positive"),
                                             (-0.65, "not positive"), (math.nan, "not finite"),
                                             (None, "not a number")])
def test_device_size_past_its_limit_fails(amount, message):
    assert devices.type_figures(curves(5e-6, 1.2e-4), 0.7, 1e-9)["r_per_unit_kohm"] == pytest.approx(2e-9)
    with pytest.raises(DeviceError, match=message):
        devices.type_figures(curves(5e-6, 1.2e-4), 0.7, amount)


def test_gamma_by_hand():
    results = {f"{kind}.{curve}": values for kind, saturated in (("n", 1.2e-4), ("p", 1.0e-4))
               for curve, values in curves(5e-6, saturated).items()}
    # 40 uA / 33.33 uA a fin
    assert devices.flavour_figures(results, 0.7, {"nmos": 3, "pmos": 3})["gamma"] == pytest.approx(1.2)
    # per micron of unequal widths: 120 / 0.65 = 184.6 uA against 100 / 1 uA
    assert devices.flavour_figures(results, 0.7, {"nmos": 0.65, "pmos": 1.0})["gamma"] == pytest.approx(1.2 / 0.65)


def test_sweep_must_end_at_vdd():
    vgs, ids = cubic_curve(0.05)
    assert devices.current_at_vdd(vgs + 0.9e-6, ids, 0.7) == ids[-1]
    with pytest.raises(DeviceError, match="not at VDD"):
        devices.current_at_vdd(vgs - 1.1e-6, ids, 0.7)
    with pytest.raises(DeviceError, match="not positive"):
        devices.current_at_vdd(vgs, -ids, 0.7)


def test_missing_curve_fails():
    results = {f"{kind}.{curve}": values for kind in "np" for curve, values in curves(5e-6, 1e-4).items()}
    del results["p.ohm"]
    with pytest.raises(DeviceError, match="curve p.ohm missing"):
        devices.flavour_figures(results, 0.7, {"nmos": 3, "pmos": 3})


@pytest.mark.parametrize("vdd, step, count", [(0.7, 0.005, 141), (0.77, 0.005, 155), (0.7, 0.35, 3)])
def test_sweep_count(vdd, step, count):
    assert devices.sweep_count(vdd, step) == count


@pytest.mark.parametrize("vdd, step", [(0.7, 0.003), (0.7, 0.7), (0.7, 0.0), (0.0, 0.005)])
def test_bad_sweep_step_fails(vdd, step):
    with pytest.raises(DeviceError):
        devices.sweep_count(vdd, step)


def test_unknown_flavour_fails(real_kit):
    with pytest.raises(KitError, match="describes no devices of flavour XL"):
        real_kit.device_models("XL")
    with pytest.raises(KitError, match="kit sky130hd describes no devices of flavour R"):
        Kit("sky130hd", "tt").device_models("R")
    assert real_kit.device_models("SL") == ["nmos_slvt", "pmos_slvt"]
    assert Kit("sky130hd", "tt").device_models("hd") == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]


def test_asap7_drain_deck_is_unchanged(real_kit):
    fixture = (FIXTURES / "drain_asap7_R.sp").read_text()
    session = devices.drain_session("R", real_kit.device_models("R"), real_kit.device_size(), "7nm_TT.pm", 25.0, 0.7)
    assert session.deck == fixture.split("\n", 1)[1]
    assert session.width == 141


def test_sky130hd_drain_deck_runs_subcircuits_in_microns():
    kit = Kit("sky130hd", "tt")
    session = devices.drain_session("hd", kit.device_models("hd"), kit.device_size(), "models.spice", 25.0, 1.8)
    lines = session.deck.splitlines()
    assert "xn_sat drain_n_sat gate_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in lines
    assert "xp_lin drain_p_lin gate_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15" in lines
    assert not [line for line in lines if line.startswith(("nn_", "np_"))]
    assert session.width == 361


def test_drain_figures_on_ngspice(real_kit, tmp_path):
    runner = real_kit.runner(str(tmp_path), workers=2)
    figures = devices.device_figures(runner, real_kit, ["R", "SL"])
    for kind in ("nmos", "pmos"):
        assert figures["R"][kind]["vt"] > figures["SL"][kind]["vt"] > 0
        assert figures["R"][kind]["idsat_ua"] < figures["SL"][kind]["idsat_ua"]


def test_sky130hd_drain_figures_per_micron_on_ngspice(tmp_path):
    kit = Kit("sky130hd", "tt", headers={"hd": "sky130_fd_sc_hd__tt_025C_1v80.lib"})
    figures = devices.device_figures(kit.runner(str(tmp_path), workers=1), kit, ["hd"])["hd"]
    for kind, width in (("nmos", 0.65), ("pmos", 1.0)):
        assert 0 < figures[kind]["vt"] < 0.75 * 1.8
        assert figures[kind]["idsat_per_unit_ua"] * width == pytest.approx(figures[kind]["idsat_ua"])
        assert figures[kind]["r_per_unit_kohm"] == pytest.approx(figures[kind]["r_kohm"] * width)


# output capacitance

def test_plateau_limits():
    assert devices.plateau([1.0099e-15, 1e-15, 0.9901e-15], 0.01) == 1e-15
    with pytest.raises(DeviceError, match="decade below"):
        devices.plateau([1.0101e-15, 1e-15, 1e-15], 0.01)
    with pytest.raises(DeviceError, match="decade above"):
        devices.plateau([1e-15, 1e-15, 0.9899e-15], 0.01)


@pytest.mark.parametrize("values, message", [
    ([1e-15, 1e-15], "2 frequencies"),
    ([1e-15, -1e-15, 1e-15], "not positive"),
    ([1e-15, None, 1e-15], "missing value"),
    ([1e-15, math.nan, 1e-15], "not finite"),
])
def test_garbled_capacitance_fails(values, message):
    with pytest.raises(DeviceError, match=message):
        devices.plateau(values)


def test_bias_average():
    # trapezoid over 0, 0.35, 0.7 V: (1 + 2 * 2 + 3) / 4 = 2
    assert devices.bias_average([0, 0.35, 0.7], [1.0, 2.0, 3.0]) == pytest.approx(2.0)
    with pytest.raises(DeviceError, match="at least three"):
        devices.bias_points(0.7, 2)
    assert devices.bias_points(0.7, 3) == [0.0, 0.35, 0.7]


def test_state_must_name_every_input():
    circuit = spice.Circuit("NAND2", "cell.sp", ["VSS", "VDD", "A", "B", "Y"], ["A", "B"], "Y", "model.pm", 25.0, 0.7, supplies=ASAP7_SUPPLIES)
    state = logic.ArcState("NAND2", "A", "negative_unate", (), "")
    with pytest.raises(DeviceError, match="do not match the inputs"):
        devices.outcap_session(circuit, [state], "nand2")


def test_added_capacitor_seen_on_ngspice(real_kit, tmp_path):
    runner = real_kit.runner(str(tmp_path), workers=2)
    setups = flow.prepare(real_kit, [INVERTER], str(tmp_path))
    flow.characterise_logic(runner, setups)
    plain = setups[INVERTER]

    # the same cell inside a wrapper with an ideal 1 fF from its output to ground
    text = netlist.extract(real_kit, INVERTER)
    ports = " ".join(plain.circuit.ports)
    wrapper = tmp_path / "loaded.sp"
    wrapper.write_text(f"{text}\n.subckt LOADED {ports}\nxinner {ports} {INVERTER}\n"
                       f"cadded {plain.circuit.output} 0 1f\n.ends\n")
    circuit = spice.Circuit("LOADED", str(wrapper), plain.circuit.ports, plain.circuit.inputs, plain.circuit.output,
                            plain.circuit.models, plain.circuit.temp, plain.circuit.vdd)
    loaded = flow.Setup(plain.view, circuit, plain.logic)

    cpu = {}
    caps = devices.output_capacitance(runner, {INVERTER: plain}, cpu=cpu)
    capped = devices.output_capacitance(runner, {"LOADED": loaded}, cpu=cpu)
    name = plain.logic.arcs[0].name
    assert capped[name] - caps[name] == pytest.approx(1.0, rel=0.01)
    assert 0.3 < caps[name] < 0.45
    assert cpu[INVERTER] > 0 and cpu["LOADED"] > 0
