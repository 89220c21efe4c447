import math
import os

import numpy as np

from . import spice
from .spice import Session


class DeviceError(Exception):
    pass


TYPES = {"nmos": "n", "pmos": "p"}
CURVES = ("vgs", "lin", "ohm", "sat")
LINEAR_VDS = 0.05
OHMIC_VDS = 0.01
BIASES = 8

# gate step of the drain sweeps; at 2.5, 1 and 0.5 mV steps Vt moved by less than 0.05 mV
STEP = 0.005

# C_p is read below the corner of every internal node that is reached only through off or weakly on devices,
# where it must agree within 0.1% a decade either side; each configuration gives its frequency
FREQUENCY = 1e3
SPREAD = 0.001


# checked inputs

def _scalar(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise DeviceError(f"{what} is not a number ({value!r})") from error
    if not math.isfinite(value):
        raise DeviceError(f"{what} is not finite ({value})")
    return value


def _series(values, what):
    try:
        items = list(values)
    except TypeError as error:
        raise DeviceError(f"{what} is not a list") from error
    if any(item is None for item in items):
        raise DeviceError(f"{what} holds a missing value")
    try:
        array = np.asarray(items, dtype=float)
    except (TypeError, ValueError) as error:
        raise DeviceError(f"{what} holds a value that is not a number") from error
    if array.ndim != 1:
        raise DeviceError(f"{what} is not a flat list")
    if not np.all(np.isfinite(array)):
        raise DeviceError(f"{what} holds a value that is not finite")
    return array


def _sweep(voltages, currents):
    voltages, currents = _series(voltages, "voltages"), _series(currents, "currents")
    if len(voltages) != len(currents):
        raise DeviceError(f"{len(voltages)} voltages but {len(currents)} currents")
    if len(voltages) < 3:
        raise DeviceError(f"{len(voltages)} sweep points; at least three are needed")
    if np.any(np.diff(voltages) <= 0):
        raise DeviceError("voltages do not rise strictly along the sweep")
    return voltages, currents


# drain current figures

def vt_max_gm(vgs, ids, vds):
    """threshold by linear extrapolation of the tangent at the greatest transconductance, less vds / 2"""
    vgs, ids = _sweep(vgs, ids)
    vds = _scalar(vds, "drain voltage")
    if vds <= 0:
        raise DeviceError(f"drain voltage {vds} V is not positive")
    gm = np.gradient(ids, vgs)
    peak = int(np.argmax(gm))
    if peak in (0, len(gm) - 1):
        raise DeviceError(f"transconductance is greatest at the end of the sweep (Vgs {vgs[peak]:.4g} V)")
    if gm[peak] <= 0:
        raise DeviceError("transconductance is nowhere positive")
    return float(vgs[peak] - ids[peak] / gm[peak] - vds / 2)


def kappa_eq19(vt, vdd):
    vt, vdd = _scalar(vt, "Vt"), _scalar(vdd, "VDD")
    if vdd <= 0:
        raise DeviceError(f"VDD {vdd} V is not positive")
    if vt <= 0:
        raise DeviceError(f"Vt {vt} V is not positive")
    argument = 3 - 4 * vt / vdd
    if argument <= 0:
        raise DeviceError(f"Vt {vt} V is at least 3/4 of VDD {vdd} V, so the log of eq. 19 is undefined")
    return 2 * vt / (vdd - vt) + math.log(argument)


def current_at_vdd(vgs, ids, vdd):
    vgs, ids = _sweep(vgs, ids)
    vdd = _scalar(vdd, "VDD")
    if abs(vgs[-1] - vdd) > 1e-6:
        raise DeviceError(f"sweep ends at {vgs[-1]:.6g} V, not at VDD {vdd:.6g} V")
    if ids[-1] <= 0:
        raise DeviceError(f"current {ids[-1]:.4g} A at VDD is not positive")
    return float(ids[-1])


def type_figures(curves, vdd, amount):
    """curves: the vgs sweep and the currents at |Vds| of 50 mV, 10 mV and VDD (lin, ohm, sat), in V and A, of a
    device of the given amount of the kit's size measure (fins or microns of width)"""
    missing = [curve for curve in CURVES if curve not in curves]
    if missing:
        raise DeviceError(f"curve {missing[0]} missing")
    amount = _scalar(amount, "device size")
    if amount <= 0:
        raise DeviceError(f"device size {amount} is not positive")
    vgs = curves["vgs"]
    vt = vt_max_gm(vgs, curves["lin"], LINEAR_VDS)
    saturated = current_at_vdd(vgs, curves["sat"], vdd)
    resistance = OHMIC_VDS / current_at_vdd(vgs, curves["ohm"], vdd)
    return {
        "vt": vt,
        "kappa": kappa_eq19(vt, vdd),
        "idsat_ua": saturated * 1e6,
        "idsat_per_unit_ua": saturated / amount * 1e6,
        "r_kohm": resistance / 1e3,
        "r_per_unit_kohm": resistance * amount / 1e3,
    }


def sweep_count(vdd, step):
    vdd, step = _scalar(vdd, "VDD"), _scalar(step, "sweep step")
    if step <= 0 or vdd <= 0:
        raise DeviceError(f"sweep step {step} V and VDD {vdd} V must both be positive")
    intervals = vdd / step
    if abs(intervals - round(intervals)) > 1e-6 or round(intervals) < 2:
        raise DeviceError(f"sweep step {step} V does not divide VDD {vdd} V into two or more intervals")
    return round(intervals) + 1


def drain_session(flavour, devices, size, models, temp, vdd, step=STEP):
    """devices: the model names of the flavour's n and p devices; size: the kit's DeviceSize"""
    point = spice.template("drain.point")
    blocks = [point.substitute(type=kind, vdd=spice._number(vdd), step=spice._number(step), vgs=vgs)
              for kind, vgs in (("n", "v(gate_n)"), ("p", "v(vdd) - v(gate_p)"))]
    deck = spice.template("drain.sp").substitute(
        flavour=flavour, models=models, temp=spice._number(temp), options=spice.OPTIONS, vdd=spice._number(vdd),
        linear=spice._number(LINEAR_VDS), ohmic=spice._number(OHMIC_VDS), prefix=size.prefix.lower(),
        nmos=devices[0], pmos=devices[1], nmos_size=size.sizes["nmos"], pmos_size=size.sizes["pmos"],
        points="\n".join(blocks))
    keys = [f"{kind}.{curve}" for kind in TYPES.values() for curve in CURVES]
    return Session(f"{flavour}_drain", deck, keys, sweep_count(vdd, step), ())


def flavour_figures(results, vdd, amounts):
    """results: the drain session's curves by key (n.vgs, n.lin, ..., p.sat); amounts: the size of the swept
    device of each type"""
    found = {}
    for kind, prefix in TYPES.items():
        curves = {}
        for curve in CURVES:
            if f"{prefix}.{curve}" not in results:
                raise DeviceError(f"curve {prefix}.{curve} missing")
            curves[curve] = results[f"{prefix}.{curve}"]
        try:
            found[kind] = type_figures(curves, vdd, amounts[kind])
        except DeviceError as error:
            raise DeviceError(f"{kind}: {error}") from error
    found["gamma"] = found["nmos"]["idsat_per_unit_ua"] / found["pmos"]["idsat_per_unit_ua"]
    return found


def device_figures(runner, kit, flavours, step=STEP):
    """figures[flavour] = {nmos: {...}, pmos: {...}, gamma, vdd_v, temp_c, cpu_seconds} at the kit's corner"""
    size = kit.device_size()
    sessions, conditions = [], []
    for flavour in flavours:
        header = kit.header(flavour)
        conditions.append((header.vdd, header.temp))
        sessions.append(drain_session(flavour, kit.device_models(flavour), size,
                                      kit.deck_models(os.path.join(runner.build, "netlists")), header.temp,
                                      header.vdd, step))
    runner.run(sessions)

    figures = {}
    for flavour, session, (vdd, temp) in zip(flavours, sessions, conditions):
        try:
            found = flavour_figures(session.results, vdd, size.amounts)
        except DeviceError as error:
            raise DeviceError(f"{flavour} {error} (log {session.log_path})") from error
        figures[flavour] = {"vdd_v": vdd, "temp_c": temp, **found, "cpu_seconds": session.cpu_seconds}
    return figures


# output parasitic capacitance

def bias_points(vdd, count=BIASES):
    if count < 3:
        raise DeviceError(f"{count} bias points; at least three are needed")
    return [vdd * index / (count - 1) for index in range(count)]


def plateau(values, spread=SPREAD):
    """capacitance at the middle of three frequencies a decade apart, once both neighbours agree with it"""
    values = _series(values, "capacitances")
    if len(values) != 3:
        raise DeviceError(f"{len(values)} frequencies; three are needed")
    low, middle, high = values
    if middle <= 0:
        raise DeviceError(f"capacitance {middle:.4g} F is not positive")
    for other, side in ((low, "a decade below"), (high, "a decade above")):
        if abs(other - middle) > spread * middle:
            raise DeviceError(f"capacitance {other:.4g} F {side} differs from {middle:.4g} F "
                              f"by more than {spread:.1%}")
    return float(middle)


def bias_average(biases, capacitances):
    """charge-equivalent mean, the trapezoidal integral of C over the bias range divided by the range"""
    biases, capacitances = _sweep(biases, capacitances)
    return float(np.trapezoid(capacitances, biases) / (biases[-1] - biases[0]))


def outcap_session(circuit, states, name, count=BIASES, frequency=FREQUENCY):
    point = spice.template("outcap.point")
    blocks, keys = [], []
    for number, state in enumerate(states):
        levels = {pin: circuit.vdd * bit for pin, bit in state.side_levels().items()}
        if sorted([*levels, state.pin]) != sorted(circuit.inputs):
            raise DeviceError(f"{state.name}: pin and side inputs do not match the inputs of {circuit.cell}")
        for bit in (0, 1):
            levels[state.pin] = circuit.vdd * bit
            for index, bias in enumerate(bias_points(circuit.vdd, count)):
                key = f"s{number}.{bit}.{index}"
                keys.append(key)
                blocks.append(point.substitute(levels=spice._levels(circuit, levels, levels), bias=spice._number(bias),
                                               start=spice._number(frequency / 10),
                                               stop=spice._number(frequency * 10), key=key))
    values = spice._fill_common(circuit, transient=False)
    values["points"] = "\n".join(blocks)
    return Session(name, spice.template("outcap.sp").substitute(values), keys, 3, ())


def state_capacitance(results, number, biases):
    """C_p in F of arc state number of an output capacitance session, the switching pin low and high averaged"""
    means = []
    for bit in (0, 1):
        curve = []
        for index, bias in enumerate(biases):
            key = f"s{number}.{bit}.{index}"
            if key not in results:
                raise DeviceError(f"result {key} missing")
            try:
                curve.append(plateau(results[key]))
            except DeviceError as error:
                raise DeviceError(f"pin at {bit}, output at {bias:.4g} V: {error}") from error
        means.append(bias_average(biases, curve))
    return sum(means) / 2


def output_capacitance(runner, setups, count=BIASES, frequency=FREQUENCY, cpu=None):
    """C_p in fF by arc state name, one session a cell; cpu, when given, receives the CPU seconds by cell"""
    sessions = {}
    for cell, setup in setups.items():
        if setup.logic is None:
            raise DeviceError(f"{cell}: arc states not yet found")
        sessions[cell] = outcap_session(setup.circuit, setup.logic.arcs, f"{cell}_outcap", count, frequency)
    runner.run(list(sessions.values()))

    caps = {}
    for cell, setup in setups.items():
        session = sessions[cell]
        biases = bias_points(setup.circuit.vdd, count)
        for number, state in enumerate(setup.logic.arcs):
            try:
                caps[state.name] = state_capacitance(session.results, number, biases) * 1e15
            except DeviceError as error:
                raise DeviceError(f"{state.name}: {error} (log {session.log_path})") from error
        if cpu is not None:
            cpu[cell] = session.cpu_seconds
    return caps
