import csv
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from importlib import resources

from liberty.parser import parse_liberty
from scipy.optimize import brentq

from . import effort, logic, netlist, plan, records, spice
from .kit import THRESHOLD_FIELDS, Header, KitError, flavour_of, kit_of

BOUND_PCT = 10.0
# a class of paths may take a wider bound where its kit description gives one with a measured reason, at most
# twice the path bound
CLASS_LIMIT_PCT = 2 * BOUND_PCT
LIGHT_FANOUT = "light fanout"
EDGES = ("rise", "fall")
CASE_FIELDS = {"input": str, "output": str, "slew_ps": (int, float), "load_ff": (int, float), "levels": dict}
# cases that share a netlist name it, the others read the Verilog file of their own name
OPTIONAL_FIELDS = {"netlist": str}
# edges inside a chain are as short as 6 ps whatever its input ramp, so they and not the ramp set the step; a
# fifth of this step moved no path delay by more than 0.02%
FASTEST_EDGE_PS = 10.0
STAGE_WINDOW_PS = 40.0
SETTLE_PS = 100.0
SDF_ROUNDING_PS = 1e-3
# digits of a time in ps in the SDF and the delay calculations, which keep the libraries' unit; a library in ns
# takes three more
DIGITS = 4
# OpenSTA prints delays and slews to 4 digits
REPORT_ROUNDING_PS = 1e-3


class PathError(Exception):
    pass


# cases

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Module:
    name: str
    inputs: list
    outputs: list
    wires: list
    instances: list


@dataclass
class Case:
    name: str
    toml: str
    verilog: str
    input: str
    output: str
    slew: float
    load: float
    levels: dict
    module: Module


_WORD = r"[A-Za-z_][A-Za-z0-9_]*"


def parse_verilog(text, where):
    """one module of cell instances with named connections and scalar nets"""
    text = re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    whole = re.fullmatch(r"\s*module\b(.*)\bendmodule\s*", text, flags=re.S)
    if not whole or re.search(r"\b(end)?module\b", whole.group(1)):
        raise PathError(f"{where}: not exactly one module")
    statements = [part.strip() for part in whole.group(1).split(";")]
    if statements[-1]:
        raise PathError(f"{where}: statement without a semicolon: {statements[-1]}")
    header = re.fullmatch(rf"({_WORD})\s*\(([^()]*)\)", statements[0], flags=re.S)
    if not header:
        raise PathError(f"{where}: module header does not parse: {statements[0]}")
    ports = [port.strip() for port in header.group(2).split(",")]
    module = Module(header.group(1), [], [], [], [])
    for statement in statements[1:-1]:
        declaration = re.fullmatch(rf"(input|output|wire)\s+({_WORD}(?:\s*,\s*{_WORD})*)", statement)
        instance = re.fullmatch(rf"({_WORD})\s+({_WORD})\s*\((.*)\)", statement, flags=re.S)
        if declaration:
            names = [name.strip() for name in declaration.group(2).split(",")]
            {"input": module.inputs, "output": module.outputs, "wire": module.wires}[declaration.group(1)].extend(names)
        elif instance:
            pins = {}
            for connection in instance.group(3).split(","):
                pin = re.fullmatch(rf"\s*\.({_WORD})\s*\(\s*({_WORD})\s*\)\s*", connection)
                if not pin:
                    raise PathError(f"{where}: connection does not parse: {connection.strip()}")
                if pin.group(1) in pins:
                    raise PathError(f"{where}: {instance.group(2)} connects {pin.group(1)} twice")
                pins[pin.group(1)] = pin.group(2)
            module.instances.append(Instance(instance.group(2), instance.group(1), pins))
        else:
            raise PathError(f"{where}: statement does not parse: {statement}")
    declared = module.inputs + module.outputs + module.wires
    if sorted(ports) != sorted(module.inputs + module.outputs):
        raise PathError(f"{where}: the port list and the input and output declarations differ")
    lowered = [name.lower() for name in declared + [item.name for item in module.instances]]
    clash = sorted({name for name in lowered if lowered.count(name) > 1} | ({"vdd", "vss", "0"} & set(lowered)))
    if clash:
        raise PathError(f"{where}: the name {clash[0]} is declared twice or clashes in SPICE, which ignores case")
    for item in module.instances:
        for net in item.pins.values():
            if net not in declared:
                raise PathError(f"{where}: {item.name} connects the undeclared net {net}")
    return module


def load_case(path):
    where = str(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PathError(f"{where}: cannot read ({error})") from error
    for name, kind in CASE_FIELDS.items():
        if name not in data:
            raise PathError(f"{where}: field {name} missing")
        if not isinstance(data[name], kind) or isinstance(data[name], bool):
            raise PathError(f"{where}: field {name} has the wrong type")
    for name, kind in OPTIONAL_FIELDS.items():
        if name in data and not isinstance(data[name], kind):
            raise PathError(f"{where}: field {name} has the wrong type")
    unknown = sorted(set(data) - set(CASE_FIELDS) - set(OPTIONAL_FIELDS))
    if unknown:
        raise PathError(f"{where}: unknown field {unknown[0]}")
    if not data["slew_ps"] > 0:
        raise PathError(f"{where}: slew_ps must be positive")
    if not data["load_ff"] >= 0:
        raise PathError(f"{where}: load_ff must not be negative")
    for port, level in data["levels"].items():
        if level not in (0, 1) or isinstance(level, bool):
            raise PathError(f"{where}: level of {port} is not 0 or 1")
    if "netlist" in data:
        if os.path.basename(data["netlist"]) != data["netlist"] or not data["netlist"].endswith(".v"):
            raise PathError(f"{where}: netlist must name a .v file beside the case")
        verilog = os.path.join(os.path.dirname(str(path)), data["netlist"])
    else:
        verilog = os.path.splitext(str(path))[0] + ".v"
    try:
        with open(verilog) as handle:
            module = parse_verilog(handle.read(), verilog)
    except OSError as error:
        raise PathError(f"{verilog}: cannot read ({error})") from error
    if data["input"] not in module.inputs or data["output"] not in module.outputs:
        raise PathError(f"{where}: {data['input']} is not an input or {data['output']} is not an output of {verilog}")
    if module.outputs != [data["output"]]:
        raise PathError(f"{verilog}: the path output must be the only output")
    sides = sorted(set(module.inputs) - {data["input"]})
    if sorted(data["levels"]) != sides:
        raise PathError(f"{where}: levels must hold exactly the side inputs {', '.join(sides) or '(none)'}")
    name = os.path.splitext(os.path.basename(str(path)))[0]
    return Case(name, where, verilog, data["input"], data["output"], float(data["slew_ps"]), float(data["load_ff"]),
                dict(data["levels"]), module)


# written libraries

@dataclass
class Cell:
    name: str
    inputs: dict
    output: str
    function: str
    arcs: list


@dataclass
class Library:
    path: str
    header: Header
    cells: dict = field(default_factory=dict)


def _text(value):
    return str(value).strip().strip('"')


def read_library(path):
    try:
        with open(path) as handle:
            group = parse_liberty(handle.read())
    except OSError as error:
        raise PathError(f"{path}: cannot read ({error})") from error
    except Exception as error:
        raise PathError(f"{path}: does not parse ({error})") from error
    fields = {}
    for name in THRESHOLD_FIELDS + ["time_unit", "capacitive_load_unit"]:
        value = group.get(name)
        if value is None:
            raise PathError(f"{path}: {name} missing")
        fields[name] = ",".join(_text(item) for item in value) if isinstance(value, list) else _text(value)
    conditions = group.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise PathError(f"{path}: {len(conditions)} operating_conditions groups, expected one")
    operating = {}
    for key in ("process", "temperature", "voltage"):
        try:
            operating[key] = float(_text(conditions[0].get(key)))
        except ValueError as error:
            raise PathError(f"{path}: operating_conditions field {key} missing") from error
    header = Header(path, fields, [], operating, _text(conditions[0].args[0]))
    try:
        scale = header.capacitance_scale
    except KitError as error:
        raise PathError(str(error)) from error
    library = Library(path, header)
    for cell_group in group.get_groups("cell"):
        name = _text(cell_group.args[0])
        inputs, outputs = {}, []
        for pin in cell_group.get_groups("pin"):
            pin_name, direction = _text(pin.args[0]), _text(pin.get("direction"))
            if direction == "input":
                try:
                    inputs[pin_name] = float(_text(pin.get("capacitance"))) * scale
                except ValueError as error:
                    raise PathError(f"{path}: {name} pin {pin_name} has no capacitance") from error
            elif direction == "output":
                arcs = [(_text(t.get("related_pin")), _text(t.get("timing_sense")),
                         _text(t.get("when")) if t.get("when") is not None else "") for t in pin.get_groups("timing")]
                outputs.append((pin_name, _text(pin.get("function")), arcs))
        if len(outputs) != 1 or not inputs:
            raise PathError(f"{path}: {name} has {len(outputs)} outputs and {len(inputs)} inputs")
        output, function, arcs = outputs[0]
        library.cells[name] = Cell(name, inputs, output, function, arcs)
    return library


def library_path(folder, corner, flavour):
    return os.path.join(folder, f"{records.library_name(flavour, corner)}.lib")


# the path through a case

@dataclass
class Stage:
    instance: str
    cell: str
    flavour: str
    pin: str
    output: str
    net: str
    sides: dict
    sense: str
    when: str
    c_in: float
    c_on: float = 0.0
    c_off: float = 0.0


def trace(case, libraries):
    """the stages from the case input to its output, with each stage's side levels and loads"""
    cells = {}
    for library in libraries.values():
        cells.update(library.cells)
    module = case.module
    for item in module.instances:
        if item.cell not in cells:
            raise PathError(f"{case.verilog}: {item.name} is a {item.cell}, which no written library holds")
        cell = cells[item.cell]
        wanted = sorted(list(cell.inputs) + [cell.output])
        if sorted(item.pins) != wanted:
            raise PathError(f"{case.verilog}: {item.name} connects {', '.join(sorted(item.pins))}, "
                            f"its cell has {', '.join(wanted)}")
    drivers = {}
    for item in module.instances:
        net = item.pins[cells[item.cell].output]
        if net in drivers or net in module.inputs:
            raise PathError(f"{case.verilog}: net {net} has more than one driver")
        drivers[net] = item
    for item in module.instances:
        for pin in cells[item.cell].inputs:
            net = item.pins[pin]
            if net not in drivers and net not in module.inputs:
                raise PathError(f"{case.verilog}: {item.name} pin {pin} is on net {net}, which nothing drives")
    if case.output not in drivers:
        raise PathError(f"{case.verilog}: nothing drives the output {case.output}")

    # every route from input to output; a case holds exactly one
    routes = []

    def walk(net, route):
        if net == case.output:
            routes.append(route)
            return
        for item in module.instances:
            cell = cells[item.cell]
            for pin in cell.inputs:
                if item.pins[pin] == net and item not in [step[0] for step in route]:
                    walk(item.pins[cell.output], route + [(item, pin)])
    walk(case.input, [])
    if len(routes) != 1:
        raise PathError(f"{case.verilog}: {len(routes)} routes from {case.input} to {case.output}, expected one")

    held = held_levels(case, cells)
    stages = []
    for item, pin in routes[0]:
        cell = cells[item.cell]
        sides = {}
        for other in cell.inputs:
            if other == pin:
                continue
            net = item.pins[other]
            if net not in held:
                raise PathError(f"{case.verilog}: side pin {item.name}/{other} is on {net}, which the side inputs "
                                f"do not hold")
            sides[other] = held[net]
        low = logic.evaluate(cell.function, {**sides, pin: 0})
        high = logic.evaluate(cell.function, {**sides, pin: 1})
        if low == high:
            raise PathError(f"{case.toml}: {item.name} {item.cell} is not sensitised from {pin} by "
                            f"{', '.join(f'{p}={v}' for p, v in sides.items())}")
        sense = "positive_unate" if high > low else "negative_unate"
        stages.append(Stage(item.name, item.cell, flavour_of(item.cell), pin, cell.output, item.pins[cell.output],
                            sides, sense, expected_when(cell, pin, sense, sides), cell.inputs[pin]))

    # loads: the next stage's path pin on the path and every other pin on the net off it; the last stage drives
    # the case load and every pin on the output net as the path's load
    for number, stage in enumerate(stages):
        following = stages[number + 1] if number + 1 < len(stages) else None
        for item in module.instances:
            for pin, capacitance in cells[item.cell].inputs.items():
                if item.pins[pin] != stage.net:
                    continue
                if following is None or (item.name == following.instance and pin == following.pin):
                    stage.c_on += capacitance
                else:
                    stage.c_off += capacitance
        if following is None:
            stage.c_on += case.load
    if not stages[-1].c_on > 0:
        raise PathError(f"{case.toml}: the output {case.output} has neither a load nor an input on it")
    return stages


def held_levels(case, cells):
    """the level of every net that the side inputs decide alone, through side gates such as inverted operands"""
    levels = dict(case.levels)
    pending = list(case.module.instances)
    while True:
        ready = [item for item in pending if all(item.pins[pin] in levels for pin in cells[item.cell].inputs)]
        if not ready:
            return levels
        for item in ready:
            cell = cells[item.cell]
            levels[item.pins[cell.output]] = logic.evaluate(cell.function,
                                                            {pin: levels[item.pins[pin]] for pin in cell.inputs})
            pending.remove(item)


def expected_when(cell, pin, sense, sides):
    """the when of the written arc that times this stage: the conditional arc whose condition holds, else the
    pin's arc without one"""
    found = [when for related, arc_sense, when in cell.arcs if related == pin and arc_sense == sense]
    holding = [when for when in found if when and logic.evaluate(when, sides)]
    if len(holding) > 1:
        raise PathError(f"{cell.name}: {len(holding)} arcs of pin {pin} hold under {sides}")
    if holding:
        return holding[0]
    if "" in found:
        return ""
    raise PathError(f"{cell.name}: no written {sense} arc of pin {pin} holds under "
                    f"{', '.join(f'{p}={v}' for p, v in sides.items())}")


def inputs_on(case, cells, net):
    """the cell input pins on a net, as (instance, pin)"""
    return [(item.name, pin) for item in case.module.instances for pin in cells[item.cell].inputs
            if item.pins[pin] == net]


def light_fanout(case, stages, cells):
    """a path at light fanout: every stage before the last drives the next stage's path pin and no other input;
    what the last stage drives does not count"""
    return all(inputs_on(case, cells, stage.net) == [(following.instance, following.pin)]
               for stage, following in zip(stages, stages[1:]))


def class_bound(description):
    """the light-fanout bound of a kit description, or None where it gives none"""
    bound = description.get("paths", {}).get("light_fanout_bound_pct")
    if bound is not None and not BOUND_PCT <= bound <= CLASS_LIMIT_PCT:
        raise PathError(f"kit {description['name']}: light_fanout_bound_pct {bound:g} is outside {BOUND_PCT:g} to "
                        f"{CLASS_LIMIT_PCT:g}")
    return bound


def path_bound(case, stages, cells, description):
    """the class of a case from its netlist and the bound that holds it: the light-fanout bound of the kit for a
    path at light fanout, where the kit gives one, else the path bound"""
    bound = class_bound(description)
    if bound is not None and light_fanout(case, stages, cells):
        return LIGHT_FANOUT, float(bound)
    return "", BOUND_PCT


def output_edges(stages, input_rise):
    edges, rise = [], input_rise
    for stage in stages:
        rise = plan.output_rises(stage.sense, rise)
        edges.append("rise" if rise else "fall")
    return edges


# logical effort of the path

def read_flavours(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PathError(f"{path}: cannot read ({error})") from error
    needed = ("flavour", "tau_ps", "p_inv")
    if not rows or any(name not in rows[0] for name in needed):
        raise PathError(f"{path}: not a flavour table of the effort report")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(rows[0]):
            raise PathError(f"{path} line {number}: garbled")
        item = dict(zip(rows[0], row))
        try:
            tau, p_inv = float(item["tau_ps"]), float(item["p_inv"])
        except ValueError as error:
            raise PathError(f"{path} line {number}: tau_ps or p_inv is not a number") from error
        if not tau > 0 or not p_inv >= 0 or not math.isfinite(tau + p_inv):
            raise PathError(f"{path} line {number}: tau_ps {tau} or p_inv {p_inv} is out of range")
        if item["flavour"] in found:
            raise PathError(f"{path} line {number}: flavour {item['flavour']} twice")
        found[item["flavour"]] = {"tau": tau, "p_inv": p_inv}
    return found


def side_state(name):
    """the side levels of an arc name such as CELL/A/negative/B1_C1"""
    state = name.split("/")[-1]
    if state == "only":
        return {}
    levels = {}
    for token in state.split("_"):
        if len(token) < 2 or token[-1] not in "01":
            raise PathError(f"{name}: side state does not parse")
        levels[token[:-1]] = int(token[-1])
    return levels


def stage_efforts(stages, report):
    """the effort report's row of every stage's arc state"""
    rows = []
    for stage in stages:
        sense = stage.sense.split("_")[0]
        found = [row for arc, row in report.items() if arc.split("/")[:3] == [stage.cell, stage.pin, sense]
                 and side_state(arc) == stage.sides]
        if len(found) != 1:
            raise PathError(f"{stage.instance}: {len(found)} rows of the effort report for {stage.cell} pin "
                            f"{stage.pin} {sense} with {stage.sides}, expected one")
        if found[0]["written"] != "yes":
            raise PathError(f"{found[0]['arc']}: not written, so the path cannot be timed")
        rows.append(found[0])
    return rows


def optimal_effort(p_inv):
    """rho solving p_inv + rho (1 - ln rho) = 0, the stage effort of least delay"""
    if not p_inv >= 0:
        raise PathError(f"p_inv {p_inv} is negative")

    def slope(rho):
        return p_inv + rho * (1 - math.log(rho))
    high = 2 * math.e
    while slope(high) > 0:
        high *= 2
    return math.e if p_inv == 0 else brentq(slope, math.e, high, xtol=1e-12)


@dataclass
class Figures:
    reference: str
    tau: float
    p_inv: float
    rows: list
    G: float
    B: float
    H: float
    F: float
    D_F: float
    P: float
    stage_effort: float
    rho: float
    best_count: float
    estimates: dict

    @property
    def D(self):
        return self.D_F + self.P

    @property
    def estimate(self):
        return self.tau * self.D


def figures(stages, efforts, flavours, c_path_out):
    """per stage g, h, b, p and the path's G, B, H, F = GBH, D_F, P and optimal stage effort and count; g and p
    of another flavour are carried over to the first stage's tau"""
    reference = stages[0].flavour
    missing = sorted({stage.flavour for stage in stages} - set(flavours))
    if missing:
        raise PathError(f"flavour {missing[0]} is not in the effort report's flavour table")
    tau, p_inv = flavours[reference]["tau"], flavours[reference]["p_inv"]
    rows = []
    for stage, row in zip(stages, efforts):
        scale = flavours[stage.flavour]["tau"] / tau
        load = stage.c_on + stage.c_off
        item = {"stage": stage, "arc": row["arc"], "h": load / stage.c_in, "b": load / stage.c_on}
        for edge in EDGES:
            item[f"g_{edge}"], item[f"p_{edge}"] = row[f"g_{edge}"] * scale, row[f"p_{edge}"] * scale
        item["g"] = (item["g_rise"] + item["g_fall"]) / 2
        item["p"] = (item["p_rise"] + item["p_fall"]) / 2
        item["f"] = item["g"] * item["h"]
        rows.append(item)
    G = math.prod(item["g"] for item in rows)
    B = math.prod(item["b"] for item in rows)
    H = c_path_out / stages[0].c_in
    F = G * B * H
    rho = optimal_effort(p_inv)
    estimates = {}
    for input_edge, input_rise in (("rise", True), ("fall", False)):
        edges = output_edges(stages, input_rise)
        estimates[input_edge] = tau * sum(item[f"g_{edge}"] * item["h"] + item[f"p_{edge}"]
                                          for item, edge in zip(rows, edges))
    return Figures(reference, tau, p_inv, rows, G, B, H, F, sum(item["f"] for item in rows),
                   sum(item["p"] for item in rows), F ** (1 / len(rows)), rho, math.log(F) / math.log(rho), estimates)


# OpenSTA

@dataclass
class Report:
    arrival: float
    points: dict


@dataclass
class Arc:
    analysis: str
    instance: str
    pin: str
    input_edge: str
    output_edge: str
    held: bool
    when: str
    input_slew: float
    delay: float
    slew: float

    def label(self):
        return f"{self.pin} when {self.when}" if self.when else self.pin


@dataclass
class SlewSource:
    slew: float
    sensitised: Arc
    arcs: list


_POINT = re.compile(r"^\s*(?:(-?\d+\.\d+)\s+)?(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
_SECTION = re.compile(r"^exgp section (.+)$")
_ARC = re.compile(r"^exgp arc (\S+) (\S+) (\S+) (\S+)(?: (.*))?$")
_DCALC = re.compile(r"^exgp dcalc (max|min) (\S+) (\S+) ([\^v]) ([\^v]) (held|left)(?: (.*))?$")
_NUMBER = r"(-?\d+(?:\.\d+)?)"
RUNS = ("plain", "disabled")
SECTIONS = {"plain": ("max rise", "max fall", "min rise", "min fall", "sdf rise", "sdf fall", "annotation"),
            "disabled": ("disabled rise", "disabled fall"), "kit": ("max rise", "max fall")}
ANALYSES = ("max", "min")


def same_condition(first, second, pins):
    """two when strings that hold for exactly the same input vectors, or both empty"""
    first, second = (re.sub(r"\s+", "", text or "").replace("&", "*").replace("|", "+") for text in (first, second))
    if not first or not second:
        return first == second
    return all(logic.evaluate(first, vector) == logic.evaluate(second, vector) for vector in logic.vectors(pins))


def _report(text, name, case, stages, input_rise):
    if f"Startpoint: {case.input} (input port)" not in text or f"Endpoint: {case.output} (output port)" not in text:
        raise PathError(f"OpenSTA section {name}: not a path from {case.input} to {case.output}")
    arrivals = [float(m.group(1)) for m in map(_ARRIVAL.match, text.splitlines()) if m]
    if len(arrivals) != 1:
        raise PathError(f"OpenSTA section {name}: {len(arrivals)} data arrival times, expected one")
    points = {}
    for line in text.splitlines():
        match = _POINT.match(line)
        if match:
            slew, delay, time, edge, pin = (float(match.group(2)), float(match.group(3)), float(match.group(4)),
                                            match.group(5), match.group(6))
            points[pin] = {"slew": slew, "delay": delay, "time": time, "edge": "rise" if edge == "^" else "fall"}
    edges = output_edges(stages, input_rise)
    for stage, edge in zip(stages, edges):
        pin = f"{stage.instance}/{stage.output}"
        if pin not in points:
            raise PathError(f"OpenSTA section {name}: no line for {pin}")
        if points[pin]["edge"] != edge:
            raise PathError(f"OpenSTA section {name}: {pin} {points[pin]['edge']}s, the path's sense gives {edge}")
    return Report(arrivals[0], points)


def _dcalc(header, lines, time_scale=1.0):
    """one arc's delay calculation: the input slew, delay and output slew in ps from the libraries' unit"""
    analysis, instance, pin, input_edge, output_edge, state, when = header.groups()
    where = f"OpenSTA delay calculation {analysis} {instance} {pin} {input_edge} {output_edge}"
    text = "\n".join(lines)
    slews = {float(value) for value in re.findall(rf"input_net_transition = {_NUMBER}\s*$", text, re.M)}
    delays = re.findall(rf"^Delay = {_NUMBER}\s*$", text, re.M)
    output_slews = re.findall(rf"^Slew = {_NUMBER}\s*$", text, re.M)
    if len(slews) != 1 or len(delays) != 1 or len(output_slews) != 1:
        raise PathError(f"{where}: {len(slews)} input slews, {len(delays)} delays and {len(output_slews)} slews, "
                        f"expected one each")
    edge = {"^": "rise", "v": "fall"}
    return Arc(analysis, instance, pin, edge[input_edge], edge[output_edge], state == "held", (when or "").strip(),
               slews.pop() * time_scale, float(delays[0]) * time_scale, float(output_slews[0]) * time_scale)


def parse_sta(log, case, stages, run="plain", time_scale=1.0):
    """reports by section name and, for the plain run, the arcs that set each stage's output slew; a warning, an
    error, a missing or repeated section, a garbled delay calculation or an arc other than the sensitised one left
    by case analysis fails"""
    problems = [line for line in log.splitlines() if re.search(r"warning|error", line, re.I)]
    if problems:
        raise PathError(f"OpenSTA: {problems[0].strip()}")
    names = SECTIONS[run]
    sections, blocks, arcs, current = {}, [], [], None
    for line in log.splitlines():
        section, arc, dcalc = _SECTION.match(line), _ARC.match(line), _DCALC.match(line)
        if section:
            if section.group(1) not in names or section.group(1) in sections:
                raise PathError(f"OpenSTA: unexpected or repeated section {section.group(1)}")
            current = sections[section.group(1)] = []
        elif dcalc:
            blocks.append((dcalc, []))
            current = blocks[-1][1]
        elif arc:
            arcs.append(arc.groups())
            current = None
        elif line.startswith("exgp "):
            raise PathError(f"OpenSTA: line does not parse: {line}")
        elif current is not None:
            current.append(line)
    missing = [name for name in names if name not in sections]
    if missing:
        raise PathError(f"OpenSTA: section {missing[0]} missing")

    # case analysis leaves exactly the sensitised arc on every stage; the kit's own library names its own senses
    # and conditions, so there only the pins are compared
    for stage in stages:
        left = [arc for arc in arcs if arc[0] == stage.instance]
        pins = [stage.pin] + list(stage.sides)
        if run == "kit":
            if [arc[1:3] for arc in left] != [(stage.pin, stage.output)]:
                raise PathError(f"OpenSTA: {stage.instance} keeps {[' '.join(filter(None, arc)) for arc in left]} "
                                f"in the kit's library, expected one arc {stage.pin} {stage.output}")
        elif len(left) != 1 or left[0][1:4] != (stage.pin, stage.output, stage.sense) or \
                not same_condition(left[0][4], stage.when, pins):
            raise PathError(f"OpenSTA: {stage.instance} keeps {[' '.join(filter(None, arc)) for arc in left]}, "
                            f"expected only {stage.pin} {stage.output} {stage.sense} {stage.when}".rstrip())
    reports = {name: _report("\n".join(sections[name]), name, case, stages, name.endswith("rise"))
               for name in names if name != "annotation"}
    if run in ("disabled", "kit"):
        if blocks:
            raise PathError(f"OpenSTA: delay calculations in the {run} run")
        return reports, {}
    annotation = "\n".join(sections["annotation"])
    cell_arcs = re.search(r"^\s*cell arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$", annotation, re.M)
    if not cell_arcs or cell_arcs.group(1) != cell_arcs.group(2) or cell_arcs.group(3) != "0":
        raise PathError("OpenSTA: the SDF read back does not annotate every cell arc")
    return reports, slew_sources(reports, [_dcalc(header, lines, time_scale) for header, lines in blocks], stages)


def slew_sources(reports, dcalc, stages):
    """for each analysis, input edge and stage, the arcs whose output slew OpenSTA took at the stage output; the
    stage delay must be its sensitised arc's, and the slew the largest (max) or least (min) of every arc's"""
    found = {}
    for analysis in ANALYSES:
        for input_edge in EDGES:
            name = f"{analysis} {input_edge}"
            edges = output_edges(stages, input_edge == "rise")
            found[name] = []
            for number, (stage, edge) in enumerate(zip(stages, edges)):
                point = reports[name].points[f"{stage.instance}/{stage.output}"]
                arriving = input_edge if number == 0 else edges[number - 1]
                candidates = [arc for arc in dcalc if (arc.analysis, arc.instance, arc.output_edge)
                              == (analysis, stage.instance, edge)]
                sensitised = [arc for arc in candidates if arc.pin == stage.pin and arc.input_edge == arriving
                              and not arc.held]
                if len(sensitised) != 1:
                    raise PathError(f"OpenSTA {name}: {len(sensitised)} delay calculations of the sensitised arc of "
                                    f"{stage.instance}, expected one")
                if abs(point["delay"] - sensitised[0].delay) > REPORT_ROUNDING_PS:
                    raise PathError(f"OpenSTA {name}: {stage.instance} takes {point['delay']:.4f} ps, its "
                                    f"sensitised arc gives {sensitised[0].delay:.4f} ps")
                extreme = (max if analysis == "max" else min)(arc.slew for arc in candidates)
                if abs(point["slew"] - extreme) > REPORT_ROUNDING_PS:
                    raise PathError(f"OpenSTA {name}: slew {point['slew']:.4f} ps at {stage.instance}/{stage.output} "
                                    f"is not the {analysis} of its {len(candidates)} arcs ({extreme:.4f} ps)")
                setting = [arc for arc in candidates if abs(arc.slew - extreme) <= REPORT_ROUNDING_PS]
                found[name].append(SlewSource(point["slew"], sensitised[0], setting))
    return found


def sdf_problems(reports, stages):
    """where the path read back from its own SDF differs from the path it was written from"""
    problems = []
    for edge in EDGES:
        written, read = reports[f"max {edge}"], reports[f"sdf {edge}"]
        if abs(written.arrival - read.arrival) > SDF_ROUNDING_PS * len(stages):
            pins = [f"{stage.instance}/{stage.output}" for stage in stages]
            changed = [pin for pin in pins
                       if abs(written.points[pin]["delay"] - read.points[pin]["delay"]) > SDF_ROUNDING_PS]
            problems.append(f"{edge} input: {written.arrival:.4f} ps, {read.arrival:.4f} ps with its own SDF read "
                            f"back (stage delays changed at {', '.join(changed)})")
    return problems


def run_sta(case, stages, libraries, folder, time_scale=1.0, runs=RUNS):
    """the plain run (case analysis alone, with its SDF) and the run with the held arcs disabled, or the kit run
    (the plain run's max analysis on the kit's own library); time_scale is the ps in the libraries' unit of time,
    which the SDF keeps"""
    if shutil.which("sta") is None:
        raise PathError("sta (OpenSTA) is not on PATH")
    os.makedirs(folder, exist_ok=True)
    script = str(resources.files("exgp.sta").joinpath("path.tcl"))
    environment = {**os.environ, "EXGP_LIBERTIES": " ".join(os.path.abspath(p) for p in libraries),
                   "EXGP_NETLIST": os.path.abspath(case.verilog), "EXGP_TOP": case.module.name,
                   "EXGP_INPUT": case.input, "EXGP_OUTPUT": case.output, "EXGP_SLEW": f"{case.slew:g}",
                   "EXGP_LOAD": f"{case.load:g}", "EXGP_SDF": os.path.join(folder, f"{case.name}.sdf"),
                   "EXGP_DIGITS": str(DIGITS + round(math.log10(time_scale))),
                   "EXGP_LEVELS": " ".join(f"{port} {level}" for port, level in sorted(case.levels.items())),
                   "EXGP_STAGES": " ".join(stage.instance for stage in stages)}
    reports, slews, seconds, logs = {}, {}, 0.0, []
    for run in runs:
        before = os.times()
        try:
            done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], capture_output=True, text=True,
                                  env={**environment, "EXGP_RUN": run}, stdin=subprocess.DEVNULL, cwd=folder,
                                  timeout=300)
        except subprocess.TimeoutExpired as error:
            raise PathError(f"{case.name}: OpenSTA {run} run ran out of time") from error
        after = os.times()
        seconds += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        log = done.stdout + done.stderr
        path = os.path.join(folder, f"{case.name}.{run}.sta.log")
        with open(path, "w") as handle:
            handle.write(log)
        logs.append(path)
        if done.returncode != 0:
            raise PathError(f"{case.name}: OpenSTA exited {done.returncode} (log {path})")
        try:
            found, sources = parse_sta(log, case, stages, run, time_scale)
        except PathError as error:
            raise PathError(f"{case.name}: {error} (log {path})") from error
        reports.update(found)
        slews.update(sources)
    return reports, slews, seconds, logs


# ngspice

def start_levels(case, cells, input_rise):
    """the logic level of every net before the input edge"""
    levels = {**case.levels, case.input: 0 if input_rise else 1}
    pending = list(case.module.instances)
    while pending:
        ready = [item for item in pending if all(item.pins[pin] in levels for pin in cells[item.cell].inputs)]
        if not ready:
            raise PathError(f"{case.verilog}: {pending[0].name} is on a loop")
        for item in ready:
            cell = cells[item.cell]
            levels[item.pins[cell.output]] = logic.evaluate(cell.function,
                                                            {pin: levels[item.pins[pin]] for pin in cell.inputs})
            pending.remove(item)
    return levels


def chain_session(case, stages, cells, header, models, netlists, subcircuit_ports, supplies, settings, stop_scale,
                  name):
    """the case at transistor level, one transient per input edge from the DC point of its start vector"""
    vdd = header.vdd
    ramp = max(header.ramp(case.slew, edge) for edge in EDGES)
    stop = (plan.TSTART + ramp + STAGE_WINDOW_PS * len(stages) + SETTLE_PS) * stop_scale
    step = min(max(min(ramp, FASTEST_EDGE_PS) / settings["steps_per_edge"], settings["step_min_ps"]),
               settings["step_max_ps"])
    sides = [f"vside_{port} {port} 0 {vdd * level:.6g}" for port, level in sorted(case.levels.items())]
    instances = []
    for item in case.module.instances:
        nodes = []
        for port in subcircuit_ports[item.cell]:
            nodes.append(supplies.get(port) or item.pins[port])
        instances.append(f"x{item.name} {' '.join(nodes)} {item.cell}")
    driven = [item.pins[cells[item.cell].output] for item in case.module.instances]
    point = spice.template("chain.point")
    blocks = []
    for input_edge, input_rise in (("rise", True), ("fall", False)):
        edges = output_edges(stages, input_rise)
        levels = start_levels(case, cells, input_rise)
        if levels[case.output] != (0 if edges[-1] == "rise" else 1):
            raise PathError(f"{case.name}: {case.output} starts at {levels[case.output]} before a {edges[-1]}")
        measures = []
        for number, (stage, edge) in enumerate(zip(stages, edges), 1):
            level = vdd * header.pct(f"output_threshold_pct_{edge}") / 100
            measures.append(f"meas tran t{number} when v({stage.net})={level:.6g} {edge}=1")
        blocks.append(point.substitute(
            key=input_edge, ramp=f"{header.ramp(case.slew, input_edge):.6g}", input=case.input,
            start="0" if input_rise else f"{vdd:.6g}", end=f"{vdd:.6g}" if input_rise else "0",
            nodesets="\n".join(f"alterparam guess_{net}={vdd * levels[net]:.6g}" for net in driven),
            step=f"{step:.6g}", stop=f"{stop:.6g}", check=spice.settled_check(stop), output=case.output,
            input_level=f"{vdd * header.pct(f'input_threshold_pct_{input_edge}') / 100:.6g}", input_edge=input_edge,
            resets="\n".join(f"let t{number} = -1e30" for number in range(1, len(stages) + 1)),
            measures="\n".join(measures),
            results=" ".join(f"$&t{number}" for number in range(1, len(stages) + 1))))
    deck = spice.template("chain.sp").substitute(
        case=case.name, models=models, includes="\n".join(f'.include "{path}"' for path in netlists),
        temp=f"{header.temp:g}", options=spice.OPTIONS, vdd=f"{vdd:.6g}", tstart=f"{plan.TSTART:g}p",
        input=case.input, sides="\n".join(sides), instances="\n".join(instances), output=case.output,
        load=f"{case.load:.6g}", guesses=" ".join(f"guess_{net}=0" for net in driven),
        nodesets=" ".join(f"v({net})={{guess_{net}}}" for net in driven), points="\n".join(blocks))
    measures = ("tin", "vstop") + tuple(f"t{number}" for number in range(1, len(stages) + 1))
    return spice.Session(name, deck, list(EDGES), len(stages) + 2, measures)


@dataclass
class Chain:
    delays: dict
    stages: dict
    cpu_seconds: float
    sessions: int
    deck: str
    log: str


def chain_results(session, stages, vdd, input_edges=EDGES):
    """delays from the results, or the edges whose measurement is missing or whose output has not settled"""
    delays, stage_delays, retry = {}, {}, []
    for input_edge in input_edges:
        tin, vstop, *times = session.results[input_edge]
        rail = vdd if output_edges(stages, input_edge == "rise")[-1] == "rise" else 0.0
        if tin is None or vstop is None or any(value is None for value in times) or abs(vstop - rail) > 0.01 * vdd:
            retry.append(input_edge)
            continue
        delays[input_edge] = (times[-1] - tin) * 1e12
        stage_delays[input_edge] = [(later - earlier) * 1e12 for earlier, later in zip([tin] + times[:-1], times)]
    return delays, stage_delays, retry


def simulate(runner, jobs, settings):
    """jobs: (case, stages, cells, header, models, netlists, ports); one session per case, a longer one only for a
    case whose output has not settled"""
    chains = {case.name: Chain({}, {}, 0.0, 0, "", "") for case, *_ in jobs}
    todo = list(jobs)
    for attempt in range(spice.EXTENSIONS + 1):
        if not todo:
            break
        sessions = [chain_session(*job, settings, 2 ** attempt, f"{job[0].name}_chain_{attempt}")
                    for job in todo]
        runner.run(sessions)
        again = []
        for job, session in zip(todo, sessions):
            case, stages, cells, header = job[:4]
            chain = chains[case.name]
            chain.cpu_seconds += session.cpu_seconds
            chain.sessions += 1
            chain.deck, chain.log = session.deck_path, session.log_path
            delays, stage_delays, retry = chain_results(session, stages, header.vdd)
            if not retry:
                chain.delays, chain.stages = delays, stage_delays
            elif attempt == spice.EXTENSIONS:
                raise PathError(f"{case.name}: {retry[0]} edge unmeasured or unsettled after {attempt + 1} windows "
                                f"(deck {session.deck_path}, log {session.log_path})")
            else:
                again.append(job)
        todo = again
    return chains


# the gate

def difference_pct(sta, reference):
    if not reference > 0:
        raise PathError(f"ngspice path delay {reference} ps is not positive")
    return 100.0 * (sta - reference) / reference


def within_bound(sta, reference, bound=BOUND_PCT):
    return abs(difference_pct(sta, reference)) <= bound


def worst(rows, key="max_difference_pct"):
    """the row of largest absolute difference"""
    return max(rows, key=lambda row: abs(row[key]))


def gate_problems(rows):
    """the gate judges the max analysis of the plain run on the written libraries alone, each row at its bound"""
    return [f"{row['case']} {row['input_edge']} input: OpenSTA max {row['opensta_max_ps']:.2f} ps against ngspice "
            f"{row['ngspice_ps']:.2f} ps, {difference_pct(row['opensta_max_ps'], row['ngspice_ps']):+.2f}%, "
            f"bound {row['bound_pct']:g}%{' of ' + row['class'] if row['class'] else ''}" for row in rows
            if not within_bound(row["opensta_max_ps"], row["ngspice_ps"], row["bound_pct"])]


def setters(source):
    """the arcs that set a stage output slew, by pin and when, with their input slew"""
    return " or ".join(f"{arc.label()}{', held' if arc.held else ''} at {arc.input_slew:.2f} ps"
                       for arc in source.arcs)


ROW_FIELDS = ["case", "input_edge", "output_edge", "stages", "flavours", "slew_ps", "load_ff", "class", "bound_pct",
              "ngspice_ps", "opensta_max_ps", "max_difference_pct", "within_bound", "kit_max_ps",
              "kit_difference_pct", "opensta_max_sdf_ps", "opensta_min_ps",
              "min_difference_pct", "opensta_disabled_ps", "disabled_difference_pct", "estimate_ps", "G", "B", "H",
              "F", "D_F", "P", "tau_ps", "stage_effort", "rho", "optimal_stages", "max_slew_arcs", "min_slew_arcs"]


def case_rows(outcome):
    case, stages, result, reports, chain = (outcome.case, outcome.stages, outcome.figures, outcome.reports,
                                            outcome.chain)
    rows = []
    for input_edge in EDGES:
        reference = chain.delays[input_edge]
        row = {"case": case.name, "input_edge": input_edge,
               "output_edge": output_edges(stages, input_edge == "rise")[-1], "stages": len(stages),
               "flavours": "+".join(sorted({stage.flavour for stage in stages})), "slew_ps": case.slew,
               "load_ff": case.load, "class": outcome.path_class, "bound_pct": outcome.bound, "ngspice_ps": reference,
               "opensta_max_sdf_ps": reports[f"sdf {input_edge}"].arrival, "estimate_ps": result.estimates[input_edge],
               "G": result.G, "B": result.B, "H": result.H, "F": result.F, "D_F": result.D_F, "P": result.P,
               "tau_ps": result.tau, "stage_effort": result.stage_effort, "rho": result.rho,
               "optimal_stages": result.best_count}
        for analysis in ("max", "min", "disabled"):
            delay = reports[f"{analysis} {input_edge}"].arrival
            row[f"opensta_{analysis}_ps"] = delay
            row[f"{analysis}_difference_pct"] = difference_pct(delay, reference)
        row["within_bound"] = "yes" if within_bound(row["opensta_max_ps"], reference, outcome.bound) else "no"
        row["kit_max_ps"] = outcome.kit_reports[f"max {input_edge}"].arrival
        row["kit_difference_pct"] = difference_pct(row["kit_max_ps"], reference)
        for analysis in ANALYSES:
            row[f"{analysis}_slew_arcs"] = " | ".join(
                f"{stage.instance}: {setters(source)}"
                for stage, source in zip(stages, outcome.slews[f"{analysis} {input_edge}"]))
        rows.append(row)
    return rows


def _format(value):
    return f"{value:.4f}" if isinstance(value, float) else str(value)


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(ROW_FIELDS)
        for row in rows:
            writer.writerow([_format(row[name]) for name in ROW_FIELDS])


def markdown(outcomes, rows, source, description):
    bound = class_bound(description)
    wider = (f"or within {bound:g}% for a path at light fanout, one whose every stage before the last drives the "
             f"next stage's path pin and no other input (class '{LIGHT_FANOUT}'), which kit {description['name']} "
             f"gives with its measured reason" if bound is not None else
             f"for every case, since kit {description['name']} gives no wider bound for a class of paths")
    out = ["# Paths", "", source, "",
           f"The gated figure is the whole-path delay of OpenSTA's max analysis with the side inputs held by "
           f"`set_case_analysis` alone, as a user runs it, and it must lie within {BOUND_PCT:g}% of ngspice {wider}. "
           "The kit column is the same max analysis with the kit's own library of the corner, cut down to the "
           "case's cells and read in place of the written ones, against the same ngspice run; it is not gated. "
           "The min analysis of the same run and the max analysis of a run with every "
           "arc held by case analysis disabled are given beside it and are not gated. The estimate is "
           "tau (D_F + P) with the g and p of each stage's own output edge, while the tables of the cases below "
           "give the mean of both edges. Stage delays run from the 50% point of the stage input to that of its "
           "output.", "",
           "| case | input | output | class | bound % | ngspice ps | max ps | max % | within | kit ps | kit % | "
           "min ps | min % | disabled ps | disabled % | estimate ps |", "|---" * 16 + "|"]
    for row in rows:
        out.append(f"| {row['case']} | {row['input_edge']} | {row['output_edge']} | {row['class'] or '-'} | "
                   f"{row['bound_pct']:g} | {row['ngspice_ps']:.2f} | "
                   f"{row['opensta_max_ps']:.2f} | {row['max_difference_pct']:+.2f} | {row['within_bound']} | "
                   f"{row['kit_max_ps']:.2f} | {row['kit_difference_pct']:+.2f} | "
                   f"{row['opensta_min_ps']:.2f} | {row['min_difference_pct']:+.2f} | "
                   f"{row['opensta_disabled_ps']:.2f} | {row['disabled_difference_pct']:+.2f} | "
                   f"{row['estimate_ps']:.2f} |")
    for outcome in outcomes:
        case, stages, result, reports, chain = (outcome.case, outcome.stages, outcome.figures, outcome.reports,
                                                outcome.chain)
        out += ["", f"## {case.name}", "",
                f"Input {case.input} at {case.slew:g} ps, output {case.output} into {case.load:g} fF, "
                f"side inputs {', '.join(f'{p}={v}' for p, v in sorted(case.levels.items()))}. "
                f"g and p are in units of the {result.reference} flavour's tau of {result.tau:.3f} ps.", "",
                f"| stage | cell | pin | g | h | b | p | f | {case.input} rising, max ps | ngspice ps | "
                f"{case.input} falling, max ps | ngspice ps |", "|---" * 12 + "|"]
        for number, (stage, item) in enumerate(zip(stages, result.rows)):
            pin = f"{stage.instance}/{stage.output}"
            delays = []
            for edge in EDGES:
                delays += [f"{reports[f'max {edge}'].points[pin]['delay']:.2f}", f"{chain.stages[edge][number]:.2f}"]
            out.append(f"| {stage.instance} | {stage.cell} | {stage.pin} | {item['g']:.3f} | {item['h']:.3f} | "
                       f"{item['b']:.3f} | {item['p']:.3f} | {item['f']:.3f} | " + " | ".join(delays) + " |")
        out += ["", "| G | B | H | F = GBH | D_F | P | tau (D_F + P) ps | F^(1/N) | rho | ln F / ln rho |",
                "|---" * 10 + "|",
                f"| {result.G:.4f} | {result.B:.4f} | {result.H:.4f} | {result.F:.4f} | {result.D_F:.4f} | "
                f"{result.P:.4f} | {result.estimate:.2f} | {result.stage_effort:.4f} | {result.rho:.4f} | "
                f"{result.best_count:.3f} |", "",
                "Each analysis takes at a stage output the largest (max) or least (min) output slew of every arc "
                "into it, held ones included. The sensitised arc's own slew is given beside them.", "",
                "| stage | input | output | sensitised slew ps | max slew ps | set by | min slew ps | set by |",
                "|---" * 8 + "|"]
        for input_edge in EDGES:
            edges = output_edges(stages, input_edge == "rise")
            for number, (stage, edge) in enumerate(zip(stages, edges)):
                high, low = (outcome.slews[f"{analysis} {input_edge}"][number] for analysis in ANALYSES)
                out.append(f"| {stage.instance} | {input_edge} | {edge} | {high.sensitised.slew:.2f} | "
                           f"{high.slew:.2f} | {setters(high)} | {low.slew:.2f} | {setters(low)} |")
    return "\n".join(out) + "\n"


# the command

CASES = "tests/cases/paths"


def resolve_case(name, folder=CASES):
    if os.path.isfile(name):
        return name
    path = os.path.join(folder, f"{name}.toml")
    if os.path.isfile(path):
        return path
    raise PathError(f"{name}: neither a case file nor a case in {folder}")


def case_kit(case):
    """the kit of every cell of a case"""
    kits = set()
    for item in case.module.instances:
        try:
            kits.add(kit_of(item.cell))
        except KitError as error:
            raise PathError(f"{case.verilog}: {error}") from error
    if len(kits) != 1:
        raise PathError(f"{case.verilog}: cells of {len(kits)} kits ({', '.join(sorted(kits))}), where a case "
                        f"takes one")
    return kits.pop()


def cases_of(kit, names=(), folder=CASES):
    """the cases named, each of the kit, or else every case in the folder whose cells are of the kit"""
    if names:
        for name in names:
            found = case_kit(load_case(resolve_case(name, folder)))
            if found != kit:
                raise PathError(f"{name}: a case of kit {found}, not of {kit}")
        return list(names)
    every = sorted(name[:-5] for name in os.listdir(folder) if name.endswith(".toml"))
    names = [name for name in every if case_kit(load_case(os.path.join(folder, f"{name}.toml"))) == kit]
    if not names:
        raise PathError(f"{folder}: no case of kit {kit}")
    return names


def libraries_of(case, folder, corner):
    flavours = set()
    for item in case.module.instances:
        try:
            flavours.add(flavour_of(item.cell))
        except KitError as error:
            raise PathError(f"{case.verilog}: {error}") from error
    paths = {flavour: library_path(folder, corner, flavour) for flavour in sorted(flavours)}
    for path in paths.values():
        if not os.path.isfile(path):
            raise PathError(f"{path}: missing")
    return paths


def header_differences(first, second):
    """thresholds, units and operating conditions of two library headers that differ in value, however written"""
    found = [name for name in THRESHOLD_FIELDS if float(first.fields[name]) != float(second.fields[name])]
    try:
        if first.time_scale != second.time_scale:
            found.append("time_unit")
        if first.capacitance_scale != second.capacitance_scale:
            found.append("capacitive_load_unit")
    except KitError as error:
        raise PathError(str(error)) from error
    return found + [key for key in ("process", "temperature", "voltage")
                    if first.operating_conditions[key] != second.operating_conditions[key]]


def one_header(libraries):
    headers = list(libraries.values())
    first = headers[0].header
    for library in headers[1:]:
        differ = header_differences(first, library.header)
        if differ:
            raise PathError(f"{library.path}: {', '.join(differ)} differ from {first.source}")
    return first


@dataclass
class Outcome:
    case: Case
    stages: list
    figures: Figures
    reports: dict
    slews: dict
    sta_seconds: float
    sta_logs: list
    path_class: str = ""
    bound: float = BOUND_PCT
    kit_reports: dict = None
    chain: Chain = None


def run(names, kit, corner, build, work, settings, runner):
    reports = os.path.join(build, "reports")
    report = effort.read_report(os.path.join(reports, f"effort.{corner}.csv"))
    flavours = read_flavours(os.path.join(reports, f"effort_flavours.{corner}.csv"))
    read, jobs, outcomes = {}, [], []
    for name in names:
        case = load_case(resolve_case(name))
        paths = libraries_of(case, os.path.join(build, "lib", corner), corner)
        for path in paths.values():
            if path not in read:
                read[path] = read_library(path)
        libraries = {flavour: read[path] for flavour, path in paths.items()}
        header = one_header(libraries)
        try:
            time_scale = header.time_scale
        except KitError as error:
            raise PathError(str(error)) from error
        stages = trace(case, libraries)
        result = figures(stages, stage_efforts(stages, report), flavours, stages[-1].c_on)
        sta_reports, slews, seconds, logs = run_sta(case, stages, paths.values(), os.path.join(work, "sta"),
                                                    time_scale)
        cells = {name: cell for library in libraries.values() for name, cell in library.cells.items()}
        path_class, bound = path_bound(case, stages, cells, kit.description)

        # the same max analysis on the kit's own library of the corner, cut down to the case's cells
        used = sorted({item.cell for item in case.module.instances})
        shipped = kit.shipped_cells(used, os.path.join(work, "kit", kit.corner, case.name))
        # each of the kit's files with the thresholds, units and operating conditions of the written libraries
        one_header({**libraries, **{path: read_library(path) for path in shipped}})
        kit_reports, _, kit_seconds, kit_logs = run_sta(case, stages, shipped, os.path.join(work, "kit"),
                                                        runs=("kit",))

        # the kit's subcircuits of the cells the case uses
        folder = os.path.join(work, "netlists")
        os.makedirs(folder, exist_ok=True)
        netlists, ports = [], {}
        for cell in sorted({item.cell for item in case.module.instances}):
            text = netlist.extract(kit, cell)
            path = os.path.join(folder, f"{cell}.sp")
            with open(path, "w") as handle:
                handle.write(text)
            netlists.append(path)
            ports[cell] = netlist.ports(text, cell)
        jobs.append((case, stages, cells, header, kit.deck_models(folder), netlists, ports, kit.supplies()))
        outcomes.append(Outcome(case, stages, result, sta_reports, slews, seconds + kit_seconds, logs + kit_logs,
                                path_class, bound, kit_reports))
    chains = simulate(runner, jobs, settings)
    for outcome in outcomes:
        outcome.chain = chains[outcome.case.name]
    return outcomes


def command(args):
    """the path cases by logical effort, OpenSTA and ngspice, gated at the bound"""
    from .config import ConfigError, load
    from .kit import Kit
    from .netlist import NetlistError
    try:
        config = load(args.config)
        kit = Kit(args.kit, args.corner, headers=config["headers"][args.corner])
        build = os.path.abspath(args.build)
        work = os.path.abspath(args.work or os.path.join(build, "paths"))
        runner = kit.runner(work, config["run"].get("workers") or None)
        outcomes = run(cases_of(args.kit, args.cases), kit, args.corner, build, work, config["spice"], runner)
    except (PathError, ConfigError, KitError, NetlistError, spice.SessionError, effort.EffortError) as error:
        print(f"exgp: {error}")
        return 1
    rows, problems = [], []
    for outcome in outcomes:
        rows += case_rows(outcome)
        problems += [f"{outcome.case.name}: SDF {problem}" for problem in sdf_problems(outcome.reports, outcome.stages)]
    problems += gate_problems(rows)
    reports = os.path.join(args.build, "reports")
    os.makedirs(reports, exist_ok=True)
    write_rows(os.path.join(reports, f"paths.{args.corner}.csv"), rows)
    build_option = f" --build {args.build}" if args.build != "build" else ""
    source = (f"Written by `python -m exgp path --kit {args.kit} --corner {args.corner}{build_option}` for "
              f"{', '.join(o.case.name for o in outcomes)}.")
    with open(os.path.join(reports, f"paths.{args.corner}.md"), "w") as handle:
        handle.write(markdown(outcomes, rows, source, kit.description))
    for row in rows:
        print(f"{row['case']} {row['input_edge']}: ngspice {row['ngspice_ps']:.2f} ps, OpenSTA max "
              f"{row['opensta_max_ps']:.2f} ps ({row['max_difference_pct']:+.2f}%, bound {row['bound_pct']:g}%), "
              f"kit's library {row['kit_max_ps']:.2f} ps ({row['kit_difference_pct']:+.2f}%), min {row['opensta_min_ps']:.2f} ps "
              f"({row['min_difference_pct']:+.2f}%), disabled {row['opensta_disabled_ps']:.2f} ps "
              f"({row['disabled_difference_pct']:+.2f}%), estimate {row['estimate_ps']:.2f} ps")
    largest = worst(rows)
    print(f"largest max difference {largest['max_difference_pct']:+.2f}% on {largest['case']} {largest['input_edge']}; "
          f"chain sessions {sum(o.chain.cpu_seconds for o in outcomes):.2f} CPU s, OpenSTA "
          f"{sum(o.sta_seconds for o in outcomes):.2f} CPU s")
    for problem in problems:
        print(f"exgp: {problem}")
    return 1 if problems else 0
