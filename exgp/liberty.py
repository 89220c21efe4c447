import bisect
import math
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass, field
from importlib import resources

import numpy as np

MAX_POINTS = 13
TABLES = (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
          ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition"))


class LibertyError(Exception):
    pass


# lookup

def _interval(axis, value):
    if len(axis) < 2:
        raise LibertyError("an index needs at least two points")
    position = bisect.bisect_right(axis, value) - 1
    return min(max(position, 0), len(axis) - 2)


def bilinear(index_1, index_2, values, x, y):
    """table lookup as OpenSTA does it: bilinear inside, linear extension outside"""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"table is {values.shape}, index is {len(index_1)} by {len(index_2)}")
    i, j = _interval(index_1, x), _interval(index_2, y)
    x0, x1, y0, y1 = index_1[i], index_1[i + 1], index_2[j], index_2[j + 1]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def opensta_lookup(library, cell, inputs, pin, output, slew, load):
    """OpenSTA's own table lookup of one arc; returns values by (output edge, quantity)"""
    if shutil.which("sta") is None:
        raise LibertyError("sta (OpenSTA) is not on PATH")
    ports = ", ".join(list(inputs) + [output])
    pins = ", ".join(f".{name}({name})" for name in list(inputs) + [output])
    netlist = (f"module top ({ports});\n" + "".join(f"  input {name};\n" for name in inputs)
               + f"  output {output};\n  {cell} cell ({pins});\nendmodule\n")
    script = str(resources.files("exgp.sta").joinpath("lookup.tcl"))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "top.v")
        with open(path, "w") as handle:
            handle.write(netlist)
        environment = {**os.environ, "EXGP_LIBERTY": os.path.abspath(library), "EXGP_NETLIST": path,
                       "EXGP_PIN": pin, "EXGP_OUTPUT": output, "EXGP_SLEW": f"{slew:g}", "EXGP_LOAD": f"{load:g}"}
        done = subprocess.run(["sta", "-no_init", "-no_splash", script], capture_output=True, text=True,
                              env=environment, stdin=subprocess.DEVNULL, cwd=folder)
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"warning|error", log, re.I):
        raise LibertyError(f"OpenSTA lookup failed: {log.strip()[:500]}")
    values = {}
    for block in re.split(r"\n(?=\S+ [v^] -> \S+ [v^]\s*\n)", log):
        head = re.match(r"(\S+) ([v^]) -> (\S+) ([v^])", block.strip())
        found = re.findall(r"Table value = (\S+)", block)
        if not head:
            continue
        if len(found) != 2:
            raise LibertyError(f"OpenSTA printed {len(found)} table values for {head.group(0)}")
        edge = "rise" if head.group(4) == "^" else "fall"
        values[(edge, "delay")], values[(edge, "transition")] = float(found[0]), float(found[1])
    if len(values) != 4:
        raise LibertyError(f"OpenSTA gave {len(values)} of 4 table values")
    return values


# grid refinement

def extended_loads(index_2, floor):
    """the load axis with its first load halved until it lies at or below the floor; no floor keeps it"""
    loads = list(index_2)
    if floor > 0:
        while loads[0] > floor:
            loads.insert(0, round(loads[0] / 2, 6))
    return loads


def refine(index_1, index_2, functions, percent=5.0, floor_ps=2.0, limit=MAX_POINTS):
    """add interval midpoints where a table's model and its bilinear lookup differ by a quarter of the bound;
    functions map (slews, loads) arrays to values; returns the grids and notes of axes held at the limit"""
    grid = [list(index_1), list(index_2)]
    notes = []
    for _ in range(2 * limit):
        slews, loads = np.asarray(grid[0]), np.asarray(grid[1])
        slew_middles, load_middles = (slews[:-1] + slews[1:]) / 2, (loads[:-1] + loads[1:]) / 2
        wanted = [dict(), dict()]

        def want(axis, middle, excess):
            if excess > 1:
                wanted[axis][middle] = max(excess, wanted[axis].get(middle, 0))

        for function in functions:
            def evaluate(first, second):
                return function(*np.meshgrid(first, second, indexing="ij"))

            def excess(exact, linear):
                return np.abs(exact - linear) / (np.maximum(percent / 100.0 * np.abs(exact), floor_ps) / 4.0)

            table = evaluate(slews, loads)
            mid_slew = evaluate(slew_middles, loads)
            mid_load = evaluate(slews, load_middles)
            centre = evaluate(slew_middles, load_middles)

            # curvature along each axis, on grid lines and on the lines through the cell centres
            along_slew = np.hstack([excess(mid_slew, (table[:-1, :] + table[1:, :]) / 2),
                                    excess(centre, (mid_load[:-1, :] + mid_load[1:, :]) / 2)])
            along_load = np.vstack([excess(mid_load, (table[:, :-1] + table[:, 1:]) / 2),
                                    excess(centre, (mid_slew[:, :-1] + mid_slew[:, 1:]) / 2)])
            for k, middle in enumerate(slew_middles):
                want(0, float(middle), float(along_slew[k, :].max()))
            for m, middle in enumerate(load_middles):
                want(1, float(middle), float(along_load[:, m].max()))

            # a cell centre that misses on the two axes together goes to the axis that misses more
            both = excess(centre, (table[:-1, :-1] + table[1:, :-1] + table[:-1, 1:] + table[1:, 1:]) / 4)
            for k, m in zip(*np.nonzero(both > 1)):
                slew_part = max(along_slew[k, m], along_slew[k, m + 1])
                load_part = max(along_load[k, m], along_load[k + 1, m])
                if slew_part >= load_part:
                    want(0, float(slew_middles[k]), float(both[k, m]))
                else:
                    want(1, float(load_middles[m]), float(both[k, m]))
        added = False
        for axis in (0, 1):
            room = limit - len(grid[axis])
            if not wanted[axis]:
                continue
            ranked = sorted(wanted[axis], key=lambda middle: -wanted[axis][middle])
            if len(ranked) > room:
                name = "index_1" if axis == 0 else "index_2"
                notes.append(f"{name} held at {limit} points with {len(ranked) - room} midpoints still "
                             f"over a quarter of the bound")
            for middle in ranked[:max(room, 0)]:
                grid[axis].append(round(middle, 6))
                added = True
            grid[axis].sort()
        if not added:
            break
    return grid[0], grid[1], sorted(set(notes))


# writer

@dataclass
class Timing:
    related_pin: str
    sense: str
    when: str
    tables: dict
    name: str = ""


@dataclass
class CellData:
    name: str
    area: float
    inputs: dict
    output: str
    function: str
    index_1: list
    index_2: list
    timings: list = field(default_factory=list)
    # the kit's supply pins: power, ground, and each body pin with the rail it ties to
    supplies: dict = field(default_factory=dict)


def _value(number, decimals=4):
    text = f"{number:.{decimals}f}"
    return text[1:] if text.startswith("-") and not text.strip("-0.") else text


def _index(values, scale=1.0):
    return ", ".join(f"{value / scale:g}" for value in values)


def _decimals(scale, least):
    """decimals that keep the resolution of least decimals in ps or fF, in a unit scale times larger"""
    return least + round(math.log10(scale))


def sdf_condition(when):
    """the Verilog form of a product of literals, which OpenSTA writes as the COND of an SDF IOPATH"""
    terms = []
    for literal in when.split("*"):
        literal = literal.strip()
        pin = literal.lstrip("!").strip()
        if not re.fullmatch(r"[A-Za-z_]\w*", pin):
            raise LibertyError(f"when '{when}' is not a product of pin literals")
        terms.append(f"{pin} == 1'b{0 if literal.startswith('!') else 1}")
    return " && ".join(terms)


def design_rule_limits(cell):
    """max_transition and max_capacitance of a cell, the ends of its characterised range"""
    return max(cell.index_1), max(cell.index_2)


def write_library(name, header, cells, comment=""):
    out = []
    put = out.append
    put(f"library ({name}) {{")
    if comment:
        put(f'  comment : "{comment}";')
    put("  delay_model : table_lookup;")
    fields = header.fields
    for unit in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        put(f'  {unit} : "{fields[unit]}";')
    load_value, load_unit = fields["capacitive_load_unit"].split(",")
    put(f"  capacitive_load_unit ({load_value},{load_unit});")
    for rail, volts in header.voltage_map:
        put(f"  voltage_map ({rail}, {volts:g});")
    for key in ("nom_process", "nom_temperature", "nom_voltage"):
        put(f"  {key} : {float(fields[key]):g};")
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
                "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library"):
        put(f"  {key} : {float(fields[key]):g};")
    for key in ("default_max_transition", "default_fanout_load", "default_output_pin_cap"):
        put(f"  {key} : {float(fields[key]):g};")
    put(f"  operating_conditions ({header.condition_name}) {{")
    for key in ("process", "temperature", "voltage"):
        put(f"    {key} : {header.operating_conditions[key]:g};")
    put("  }")
    put(f"  default_operating_conditions : {header.condition_name};")
    # the model and the index are in ps and fF, the library in the header's units
    time_scale, capacitance_scale = header.time_scale, header.capacitance_scale
    time_decimals, capacitance_decimals = _decimals(time_scale, 4), _decimals(capacitance_scale, 6)
    for cell in cells:
        put(f"  lu_table_template (exgp_{cell.name}) {{")
        put("    variable_1 : input_net_transition;")
        put("    variable_2 : total_output_net_capacitance;")
        put(f'    index_1 ("{_index(cell.index_1, time_scale)}");')
        put(f'    index_2 ("{_index(cell.index_2, capacitance_scale)}");')
        put("  }")
    for cell in cells:
        largest_slew, largest_load = design_rule_limits(cell)
        largest_slew, largest_load = largest_slew / time_scale, largest_load / capacitance_scale
        supplies = cell.supplies
        if not supplies:
            raise LibertyError(f"{cell.name}: no supply pins")
        power, ground, bodies = supplies["power"], supplies["ground"], supplies["bodies"]
        bias = {rail: body for body, rail in bodies.items()}
        put(f"  cell ({cell.name}) {{")
        put(f"    area : {cell.area:g};")
        for pin, kind in ((power, "primary_power"), (ground, "primary_ground")):
            put(f"    pg_pin ({pin}) {{")
            put(f'      voltage_name : "{pin}";')
            put(f"      pg_type : {kind};")
            if pin in bias:
                put(f"      related_bias_pin : {bias[pin]};")
            put("    }")
        for body, rail in bodies.items():
            put(f"    pg_pin ({body}) {{")
            put(f'      voltage_name : "{body}";')
            put(f"      pg_type : {'nwell' if rail == power else 'pwell'};")
            put("      physical_connection : device_layer;")
            put("    }")
        for pin, caps in cell.inputs.items():
            put(f"    pin ({pin}) {{")
            put("      direction : input;")
            put(f"      related_power_pin : {power};")
            put(f"      related_ground_pin : {ground};")
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                put(f"      {key} : {caps[key] / capacitance_scale:.{capacitance_decimals}f};")
            put(f"      max_transition : {largest_slew:g};")
            put("    }")
        put(f"    pin ({cell.output}) {{")
        put("      direction : output;")
        put(f'      function : "{cell.function}";')
        put(f"      related_power_pin : {power};")
        put(f"      related_ground_pin : {ground};")
        put(f"      max_capacitance : {largest_load:g};")
        put(f"      max_transition : {largest_slew:g};")
        for timing in cell.timings:
            put("      timing () {")
            put(f'        related_pin : "{timing.related_pin}";')
            put(f"        timing_sense : {timing.sense};")
            put("        timing_type : combinational;")
            if timing.when:
                put(f'        when : "{timing.when}";')
                put(f'        sdf_cond : "{sdf_condition(timing.when)}";')
            for table_name, _, _ in TABLES:
                values = np.asarray(timing.tables[table_name]) / time_scale
                put(f"        {table_name} (exgp_{cell.name}) {{")
                put(f'          index_1 ("{_index(cell.index_1, time_scale)}");')
                put(f'          index_2 ("{_index(cell.index_2, capacitance_scale)}");')
                rows = ['"' + ", ".join(_value(v, time_decimals) for v in row) + '"' for row in values]
                put("          values ( \\")
                for number, row in enumerate(rows):
                    put(f"            {row}{', ' if number < len(rows) - 1 else ' '}\\")
                put("          );")
                put("        }")
            put("      }")
        put("    }")
        put("  }")
    put("}")
    return "\n".join(out) + "\n"
