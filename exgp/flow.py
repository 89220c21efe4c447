import os
from dataclasses import dataclass, field

from . import logic, netlist, plan, spice
from .spice import Edge


class FlowError(Exception):
    pass


@dataclass
class Setup:
    view: object
    circuit: spice.Circuit
    logic: object = None
    caps: dict = field(default_factory=dict)
    estimates: dict = field(default_factory=dict)
    failure: str = ""


def prepare(kit, cells, build):
    folder = os.path.join(build, "netlists")
    os.makedirs(folder, exist_ok=True)

    models = kit.deck_models(folder)
    setups = {}
    for cell in cells:
        view = kit.cell(cell)
        text = netlist.extract(kit, cell)
        path = os.path.join(folder, f"{cell}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        inputs = [pin for pin, direction in view.pins.items() if direction == "input"]
        outputs = [pin for pin, direction in view.pins.items() if direction == "output"]
        if len(outputs) != 1:
            raise FlowError(f"{cell}: {len(outputs)} outputs; one is supported")
        circuit = spice.Circuit(cell, path, netlist.ports(text, cell), inputs, outputs[0], models, view.header.temp,
                                view.header.vdd, kit.supplies())
        setups[cell] = Setup(view, circuit)
    return setups


def characterise_logic(runner, setups):
    found = logic.characterise_all(runner, [setup.circuit for setup in setups.values()])
    for cell, setup in setups.items():
        if isinstance(found[cell], str):
            setup.failure = found[cell]
        else:
            setup.logic = found[cell]


def working(setups):
    return {cell: setup for cell, setup in setups.items() if not setup.failure}


def first_states(setup):
    states = {}
    for arc in setup.logic.arcs:
        states.setdefault(arc.pin, arc)
    return states


def describe(failure, what):
    if failure.reason.startswith(failure.edge.key.split(":")[0]):
        return failure.reason
    return f"{what} {failure.edge.key}: {failure.reason} (deck {failure.deck}, log {failure.log})"


WRITTEN = ("edge", "threshold")


def pin_caps(rise, fall):
    """the charges of one pin from the runs of its rising and falling input, with the charge up to the delay
    threshold as its capacitance until the written one is chosen"""
    caps = {}
    for name, values in (("rise", rise), ("fall", fall)):
        caps[f"{name}_threshold_capacitance"] = caps[f"{name}_capacitance"] = values["capacitance"]
        caps[f"{name}_charge_over_ramp"] = values["charge_over_ramp"]
        caps[f"{name}_charge_over_swing"] = values["charge_over_swing"]
    caps["capacitance"] = max(caps["rise_capacitance"], caps["fall_capacitance"])
    return caps


def charge_runs(runner, setups, settings, slew_of):
    """the pin-capacitance transients of every input edge at the slew that slew_of gives each cell"""
    jobs = []
    for cell, setup in working(setups).items():
        view = setup.view
        slew, load = slew_of(cell), view.index_2[settings["pincap"]["load_position"]]
        stop, step = plan.window(view.header, slew, settings["pincap"]["first_transition_ps"], settings["spice"])
        edges = []
        for pin, arc in first_states(setup).items():
            for input_rise in (True, False):
                rise = plan.output_rises(arc.sense, input_rise)
                key = f"{cell}:{pin}.{'r' if input_rise else 'f'}"
                edges.append(Edge(key, pin, arc.side_levels(), input_rise, rise, slew, load, stop, step))
        jobs.append((f"{cell}_pincap", "pincap", setup.circuit, view.header, edges))
    measured, failed, _ = spice.measure(runner, jobs)
    found = {}
    for cell, setup in working(setups).items():
        missing = [failed[key] for key in sorted(failed) if key.startswith(f"{cell}:")]
        if missing:
            setup.failure = describe(missing[0], "pin capacitance")
            continue
        found[cell] = {pin: (measured[f"{cell}:{pin}.r"], measured[f"{cell}:{pin}.f"]) for pin in first_states(setup)}
    return found


def pin_capacitance(runner, setups, settings):
    """the charges of every input edge at the pin-capacitance slew; S0 is found with the charge up to the delay
    threshold, and the output transition of the same runs seeds the arc windows"""
    slew = settings["pincap"]["slew_ps"]
    for cell, pins in charge_runs(runner, setups, settings, lambda cell: slew).items():
        setup = setups[cell]
        for pin, (rise, fall) in pins.items():
            setup.caps[pin] = pin_caps(rise.values, fall.values)
            setup.caps[pin]["edge_slew_ps"] = slew
            setup.estimates[pin] = {rise.edge.output_rise: (rise.values["transition"], rise.edge.load),
                                    fall.edge.output_rise: (fall.values["transition"], fall.edge.load)}


def edge_slew(index_1, fo4):
    """the first slew of the grid at or above the FO4 transition"""
    later = [slew for slew in index_1 if slew >= fo4]
    if not later:
        raise FlowError(f"the FO4 transition {fo4:.2f} ps lies above the last slew {index_1[-1]:g} ps of the grid")
    return later[0]


def written_capacitance(runner, setups, effort_slews, settings, grids):
    """the written capacitance of every pin: with [pincap] written = "edge" the charge drawn over an input edge of
    the first slew of the reference inverter's grid at or above its FO4 transition, over the swing, and
    with "threshold" the charge up to the delay threshold; a flavour whose edge is the pin-capacitance slew keeps
    the runs that it already made"""
    written, first = settings["pincap"]["written"], settings["pincap"]["slew_ps"]
    slews = {flavour: edge_slew(grids[flavour], fo4) if written == "edge" else first
             for flavour, (_, fo4) in effort_slews.items()}
    again = {cell: setup for cell, setup in working(setups).items()
             if setup.view.flavour in slews and slews[setup.view.flavour] != first}
    found = charge_runs(runner, again, settings, lambda cell: slews[setups[cell].view.flavour]) if again else {}
    for cell, setup in working(setups).items():
        if setup.view.flavour not in slews:
            continue
        for pin, caps in setup.caps.items():
            if cell in found:
                for name, item in zip(("rise", "fall"), found[cell][pin]):
                    caps[f"{name}_charge_over_ramp"] = item.values["charge_over_ramp"]
            caps["edge_slew_ps"] = slews[setup.view.flavour]
            for name in ("rise", "fall"):
                source = "charge_over_ramp" if written == "edge" else "threshold_capacitance"
                caps[f"{name}_capacitance"] = caps[f"{name}_{source}"]
            caps["capacitance"] = max(caps["rise_capacitance"], caps["fall_capacitance"])


def effort_slew(runner, setup, settings):
    """S0: the index slew nearest the FO4 output transition of the flavour's reference inverter"""
    view = setup.view
    pin, arc = next(iter(first_states(setup).items()))
    load = 4 * max(setup.caps[pin]["rise_threshold_capacitance"], setup.caps[pin]["fall_threshold_capacitance"])
    slew = settings["pincap"]["slew_ps"]
    edges = plan.edges_for(arc, [plan.Point(slew, load, "fo4")], view.header, setup.estimates[pin],
                           settings["spice"], f"{view.name}:fo4")
    measured, failed, _ = spice.measure(runner, [(f"{view.name}_fo4", "arc", setup.circuit, view.header, edges)])
    if failed:
        setup.failure = describe(next(iter(failed.values())), "FO4")
        return None
    fo4 = sum(item.values["transition"] for item in measured.values()) / len(measured)
    return plan.nearest_index(view.index_1, fo4), fo4


def measure_points(runner, setups, points_of, settings, tag="arc"):
    """points_of(cell, arc) gives the points; returns results[cell][arc.name] = list of (point, rise, fall)"""
    jobs, layout = [], {}
    for cell, setup in setups.items():
        edges = []
        for number, arc in enumerate(setup.logic.arcs):
            points = points_of(cell, arc)
            prefix = f"{cell}:{tag}{number}"
            edges += plan.edges_for(arc, points, setup.view.header, setup.estimates[arc.pin], settings["spice"],
                                    prefix)
            layout[(cell, arc.name)] = (prefix, points)
        jobs.append((f"{cell}_{tag}", "arc", setup.circuit, setup.view.header, edges))
    measured, failed, cpu = spice.measure(runner, jobs)
    results, failures = {}, {}
    for cell, setup in setups.items():
        results[cell] = {}
        for arc in setup.logic.arcs:
            prefix, points = layout[(cell, arc.name)]
            rows, missing = [], []
            for number, point in enumerate(points):
                pair = {}
                for letter in "rf":
                    key = f"{prefix}.{number}.{letter}"
                    if key in failed:
                        missing.append(failed[key])
                    else:
                        pair[letter] = measured[key]
                if len(pair) == 2:
                    rows.append((point, pair["r"], pair["f"]))
            results[cell][arc.name] = rows
            if missing:
                failures[(cell, arc.name)] = missing
    return results, failures, {cell: cpu.get(f"{cell}_{tag}", (0.0, 0)) for cell in setups}
