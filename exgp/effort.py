import csv
import glob
import math
import os
import re
from dataclasses import dataclass, field

import numpy as np

from . import plan, spice
from .kit import KitError, chapter_kind, flavour_of, is_reference, size_amount, stage_count


class EffortError(Exception):
    pass


LINE_FIELDS = ["arc", "edge", "slew_ps", "c_in_ff", "load_ff", "delay_ps", "written"]
REPORT_FIELDS = ["flavour", "cell", "arc", "written", "s0_rise_ps", "s0_fall_ps", "s1_rise_ps", "s1_fall_ps",
                 "g_rise", "g_fall", "g", "p_rise", "p_fall", "p", "c_p_ff", "c_in_ff", "c_p_over_c_in",
                 "g_chapter_gamma2", "g_chapter_gamma_measured", "p_chapter", "edges_apart"]
FLAVOUR_FIELDS = ["flavour", "s0_slew_ps", "tau_ps", "p_inv", "c_inv_ff", "gamma", "vt_n_v", "vt_p_v",
                  "kappa_eq19_n", "kappa_eq19_p", "r_inv_n_kohm", "r_inv_p_kohm", "kappa_measured_n",
                  "kappa_measured_p"]
EDGES = ("rise", "fall")


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise EffortError(f"{where}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise EffortError(f"{where}: '{text}' is not finite")
    return value


# effort lines written by the run

@dataclass
class Line:
    arc: str
    written: bool
    slew: float
    c_in: float
    delays: dict = field(default_factory=dict)

    @property
    def cell(self):
        return self.arc.split("/")[0]

    @property
    def flavour(self):
        return flavour_of(self.cell)


def read_lines(folder, corner):
    paths = sorted(glob.glob(os.path.join(folder, f"*.{corner}.csv")))
    if not paths:
        raise EffortError(f"{folder}: no effort lines of corner {corner}; run exgp run first")
    lines = {}
    for path in paths:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows or rows[0] != LINE_FIELDS:
            raise EffortError(f"{path}: not a file of effort lines")
        for number, row in enumerate(rows[1:], 2):
            where = f"{path} line {number}"
            if len(row) != len(LINE_FIELDS):
                raise EffortError(f"{where}: garbled")
            arc, edge, slew, c_in, load, delay, written = row
            if edge not in EDGES or written not in ("yes", "no"):
                raise EffortError(f"{where}: garbled")
            line = lines.setdefault(arc, Line(arc, written == "yes", _number(slew, where), _number(c_in, where)))
            line.delays.setdefault(edge, []).append((_number(load, where), _number(delay, where)))
    for arc, line in lines.items():
        for edge in EDGES:
            if len(line.delays.get(edge, [])) != 2:
                raise EffortError(f"{arc}: the {edge} effort line needs exactly two loads")
    return lines


def line_of(points, c_in):
    """s0 and s1 of the line through two (load, delay) points, with h = load / c_in"""
    (load_1, delay_1), (load_4, delay_4) = sorted(points)
    h_1, h_4 = load_1 / c_in, load_4 / c_in
    if not h_4 > h_1:
        raise EffortError(f"two loads {load_1} and {load_4} fF give no effort line")
    s0 = (delay_4 - delay_1) / (h_4 - h_1)
    return s0, delay_1 - s0 * h_1


# the chapter's estimates, Tables 1 and 2

def chapter_estimate(cell, gamma, p_inv):
    """g and p of the chapter for a cell kind, or None where it gives none"""
    found = chapter_kind(cell)
    if found is None or stage_count(cell) > 1:
        return None
    kind, inputs = found
    if kind == "inv":
        return 1.0, p_inv
    if kind == "nand":
        return (gamma + inputs) / (gamma + 1), inputs * p_inv
    if kind == "nor":
        return (inputs * gamma + 1) / (gamma + 1), inputs * p_inv
    if inputs != 2:
        return None
    return 4.0, 4 * p_inv


# report

def inverter(lines, flavour):
    found = [line for line in lines.values() if is_reference(line.cell) and flavour_of(line.cell) == flavour]
    if len(found) != 1:
        raise EffortError(f"the reference inverter of flavour {flavour}: {len(found)} effort lines; tau needs "
                          f"exactly one")
    return found[0]


def efforts(lines, c_in_of):
    """s0 and s1 per arc state and edge, with h = load / c_in_of(line)"""
    return {arc: {edge: line_of(line.delays[edge], c_in_of(line)) for edge in EDGES} for arc, line in lines.items()}


def report(lines, c_p, devices, sizes, gamma_default=2.0):
    """rows per arc state and per flavour; c_p by arc name in fF, devices per flavour from devices.py,
    sizes per flavour the inverter's size per device type in the unit of the figures per unit"""
    s_of = efforts(lines, lambda line: line.c_in)
    flavours = sorted({line.flavour for line in lines.values()})
    rows, flavour_rows = [], []
    for flavour in flavours:
        reference = inverter(lines, flavour)
        tau = float(np.mean([s_of[reference.arc][edge][0] for edge in EDGES]))
        p_inv = float(np.mean([s_of[reference.arc][edge][1] for edge in EDGES])) / tau
        if not tau > 0:
            raise EffortError(f"{reference.arc}: tau {tau:.4g} ps is not positive")
        figures = devices[flavour]
        gamma = figures["gamma"]
        c_inv = reference.c_in
        r_inv = {kind: figures[kind]["r_per_unit_kohm"] / sizes[flavour][kind] for kind in ("nmos", "pmos")}
        flavour_rows.append({
            "flavour": flavour, "s0_slew_ps": reference.slew, "tau_ps": tau, "p_inv": p_inv, "c_inv_ff": c_inv,
            "gamma": gamma, "vt_n_v": figures["nmos"]["vt"], "vt_p_v": figures["pmos"]["vt"],
            "kappa_eq19_n": figures["nmos"]["kappa"], "kappa_eq19_p": figures["pmos"]["kappa"],
            "r_inv_n_kohm": r_inv["nmos"], "r_inv_p_kohm": r_inv["pmos"],
            "kappa_measured_n": tau / (r_inv["nmos"] * c_inv), "kappa_measured_p": tau / (r_inv["pmos"] * c_inv),
        })
        for arc in sorted(arc for arc, line in lines.items() if line.flavour == flavour):
            line = lines[arc]
            s = s_of[arc]
            g = {edge: s[edge][0] / tau for edge in EDGES}
            p = {edge: s[edge][1] / tau for edge in EDGES}
            if arc not in c_p:
                raise EffortError(f"{arc}: no output capacitance")
            stages = stage_count(line.cell)
            check_stages(arc, stages)
            row = {
                "flavour": flavour, "cell": line.cell, "arc": arc, "written": "yes" if line.written else "no",
                "s0_rise_ps": s["rise"][0], "s0_fall_ps": s["fall"][0], "s1_rise_ps": s["rise"][1],
                "s1_fall_ps": s["fall"][1], "g_rise": g["rise"], "g_fall": g["fall"], "g": (g["rise"] + g["fall"]) / 2,
                "p_rise": p["rise"], "p_fall": p["fall"], "p": (p["rise"] + p["fall"]) / 2, "c_p_ff": c_p[arc],
                "c_in_ff": line.c_in, "c_p_over_c_in": c_p[arc] / line.c_in,
                "edges_apart": edges_apart(g, p), "stages": stages,
            }
            for column, value in (("gamma2", gamma_default), ("gamma_measured", gamma)):
                estimate = chapter_estimate(line.cell, value, p_inv)
                row[f"g_chapter_{column}"] = estimate[0] if estimate else None
                row["p_chapter"] = estimate[1] if estimate else None
            rows.append(row)
    return rows, flavour_rows


def check_stages(arc, stages):
    """inverting stages give a positive arc through an even count and a negative one through an odd count"""
    parts = arc.split("/")
    expected = "positive" if stages % 2 == 0 else "negative"
    if stages > 1 and (len(parts) != 4 or parts[2] != expected):
        raise EffortError(f"{arc}: not a {expected} arc, which {stages} inverting stages give")


def no_estimate(stages):
    return "no estimate" if stages == 1 else f"no estimate, whole cell of {stages} stages"


def edges_apart(g, p):
    """the larger relative difference between the rise and the fall edge, of g or of p"""
    return max(abs(values["rise"] - values["fall"]) / max(abs(values["rise"]), abs(values["fall"]))
               for values in (g, p))


def _format(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.4f}"
    return str(value)


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        for row in rows:
            writer.writerow([_format(row[name]) for name in fields])


def read_report(path):
    """arc rows of the effort report by arc name; a missing, garbled or repeated row fails"""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise EffortError(f"{path}: cannot read ({error})") from error
    if not rows or rows[0] != REPORT_FIELDS:
        raise EffortError(f"{path}: not an effort report")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        where = f"{path} line {number}"
        if len(row) != len(REPORT_FIELDS):
            raise EffortError(f"{where}: garbled")
        item = dict(zip(REPORT_FIELDS, row))
        if item["arc"] in found:
            raise EffortError(f"{where}: {item['arc']} is reported twice")
        for name in ("g_rise", "g_fall", "p_rise", "p_fall"):
            item[name] = _number(item[name], f"{where} {name}")
        found[item["arc"]] = item
    return found


def markdown(rows, flavour_rows, source):
    out = ["# Effort report", "", source, ""]
    out += ["| flavour | S0 ps | tau ps | p_inv | C_inv fF | gamma | Vt n V | Vt p V | kappa eq. 19 n | "
            "kappa eq. 19 p | R_inv n kOhm | R_inv p kOhm | kappa measured n | kappa measured p |",
            "|---" * 14 + "|"]
    for row in flavour_rows:
        out.append("| " + " | ".join(_format(row[name]) for name in FLAVOUR_FIELDS) + " |")
    out += ["", "| arc | written | g rise | g fall | g | p rise | p fall | p | C_p / C_in | "
                "chapter g (gamma 2) | chapter g (gamma measured) | chapter p |", "|---" * 12 + "|"]
    for row in rows:
        chapter = [_format(row[name]) if row[name] is not None else no_estimate(row["stages"])
                   for name in ("g_chapter_gamma2", "g_chapter_gamma_measured", "p_chapter")]
        out.append("| " + " | ".join([row["arc"], row["written"]] + [_format(row[name]) for name in (
            "g_rise", "g_fall", "g", "p_rise", "p_fall", "p", "c_p_over_c_in")] + chapter) + " |")
    return "\n".join(out) + "\n"


def summary_markdown(rows, flavour_rows, source):
    """the flavour table and one row per cell: mean g and p over its arc states with their range"""
    out = ["# Effort report, summary", "", source, ""]
    out += ["| flavour | tau ps | p_inv | gamma | Vt n / p V | kappa eq. 19 n / p | kappa measured n / p |",
            "|---" * 7 + "|"]
    for row in flavour_rows:
        out.append(f"| {row['flavour']} | {row['tau_ps']:.3f} | {row['p_inv']:.3f} | {row['gamma']:.3f} | "
                   f"{row['vt_n_v']:.3f} / {row['vt_p_v']:.3f} | {row['kappa_eq19_n']:.3f} / {row['kappa_eq19_p']:.3f} | "
                   f"{row['kappa_measured_n']:.3f} / {row['kappa_measured_p']:.3f} |")
    out += ["", "| cell | arc states | g | p | C_p / C_in | chapter g, gamma 2 / measured | chapter p |",
            "|---" * 7 + "|"]
    cells = {}
    for row in rows:
        cells.setdefault(row["cell"], []).append(row)
    for cell, group in cells.items():
        def spread(name):
            values = [row[name] for row in group]
            low, high, mean = min(values), max(values), sum(values) / len(values)
            return f"{mean:.2f}" if len(values) == 1 else f"{mean:.2f} ({low:.2f} to {high:.2f})"
        first = group[0]
        if first["g_chapter_gamma2"] is None:
            chapter = [no_estimate(first["stages"])] * 2
        else:
            chapter = [f"{first['g_chapter_gamma2']:.2f} / {first['g_chapter_gamma_measured']:.2f}",
                       f"{first['p_chapter']:.2f}"]
        out.append(f"| {cell} | {len(group)} | {spread('g')} | {spread('p')} | {spread('c_p_over_c_in')} | "
                   + " | ".join(chapter) + " |")
    return "\n".join(out) + "\n"


def inverter_sizes(netlist_text, cell, size, models):
    """the size of each device type in a cell netlist, the sum of the kit's size measure over the devices of the
    flavour's n and p models; size is the kit's DeviceSize"""
    types = {model.lower(): kind for model, kind in zip(models, ("nmos", "pmos"))}
    sizes = {"nmos": 0.0, "pmos": 0.0}
    for line in re.sub(r"\n\+", " ", netlist_text).splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() != size.prefix.lower():
            continue
        if len(fields) < 6 or fields[5].lower() not in types:
            raise EffortError(f"{cell}: device {fields[0]} is not of the flavour's models {', '.join(models)}")
        try:
            sizes[types[fields[5].lower()]] += size_amount(" ".join(fields[6:]), size.measure, f"{cell} {fields[0]}")
        except KitError as error:
            raise EffortError(str(error)) from error
    if not sizes["nmos"] or not sizes["pmos"]:
        raise EffortError(f"{cell}: no devices of both types in its netlist")
    return sizes


# the own check: a direct two-load run from its own deck

def check_session(setup, arcs, s0, settings, name):
    """each arc state's pin ramped at S0 into two copies of the cell, one loaded with C_in and one with 4 C_in"""
    circuit, header = setup.circuit, setup.view.header
    point = spice.template("effort.point")
    blocks, keys = [], []
    for arc in arcs:
        c_in = setup.caps[arc.pin]["capacitance"]
        for input_rise in (True, False):
            output_rise = plan.output_rises(arc.sense, input_rise)
            estimate = plan.transition_estimate(*setup.estimates[arc.pin][output_rise], 4 * c_in)
            stop, step = plan.window(header, s0, 2 * estimate, settings)
            start = {pin: circuit.vdd * bit for pin, bit in arc.side_levels().items()}
            end = dict(start)
            start[arc.pin] = 0.0 if input_rise else circuit.vdd
            end[arc.pin] = circuit.vdd if input_rise else 0.0
            input_edge, output_edge = ("rise" if input_rise else "fall"), ("rise" if output_rise else "fall")
            key = f"{arc.name}.{input_edge}"
            keys.append(key)
            blocks.append(point.substitute(
                slew=f"{s0:g}", ramp=f"{header.ramp(s0, input_edge):.6g}", light=f"{c_in:.6g}",
                heavy=f"{4 * c_in:.6g}", levels=spice._levels(circuit, start, end), step=f"{step:.6g}",
                stop=f"{stop:.6g}", check=spice.settled_check(stop), pin=arc.pin, input_edge=input_edge,
                output_edge=output_edge, key=key,
                input_level=f"{circuit.vdd * header.pct(f'input_threshold_pct_{input_edge}') / 100:.6g}",
                output_level=f"{circuit.vdd * header.pct(f'output_threshold_pct_{output_edge}') / 100:.6g}"))
    values = spice._fill_common(circuit, transient=True)
    nodes = values["ports"].split()
    values["light_ports"] = " ".join("yl" if node == circuit.output else node for node in nodes)
    values["heavy_ports"] = " ".join("yh" if node == circuit.output else node for node in nodes)
    values["points"] = "\n".join(blocks)
    deck = spice.template("effort.sp").substitute(values)
    return spice.Session(name, deck, keys, 5, ("tin", "tlight", "theavy", "vlight", "vheavy"))


def direct_efforts(session, arcs, vdd):
    """s0 and s1 per arc state and output edge from the two loads, h = 1 and h = 4 by construction"""
    found = {}
    for arc in arcs:
        found[arc.name] = {}
        for input_rise in (True, False):
            key = f"{arc.name}.{'rise' if input_rise else 'fall'}"
            tin, light, heavy, v_light, v_heavy = session.results[key]
            output_rise = plan.output_rises(arc.sense, input_rise)
            rail = vdd if output_rise else 0.0
            if None in (tin, light, heavy, v_light, v_heavy):
                raise EffortError(f"{key}: a measurement is missing (deck {session.deck_path}, log {session.log_path})")
            for level in (v_light, v_heavy):
                if abs(level - rail) > 0.01 * vdd:
                    raise EffortError(f"{key}: output {level:.4g} V at the stop is more than 1% of VDD from its rail "
                                      f"(deck {session.deck_path}, log {session.log_path})")
            d_1, d_4 = (light - tin) * 1e12, (heavy - tin) * 1e12
            s0 = (d_4 - d_1) / 3.0
            found[arc.name]["rise" if output_rise else "fall"] = (s0, d_1 - s0)
    return found


def compare(reported, fresh, tolerance):
    """problems where a reported g or p differs from the fresh one by more than the tolerance, relative"""
    problems, worst = [], 0.0
    for name in ("g_rise", "g_fall", "p_rise", "p_fall"):
        value, again = reported[name], fresh[name]
        if again == 0:
            raise EffortError(f"{reported['arc']}: fresh {name} is zero")
        off = abs(value - again) / abs(again)
        worst = max(worst, off)
        if off > tolerance:
            problems.append(f"{reported['arc']} {name} {value:.4f} against {again:.4f} from the direct run, "
                            f"{100 * off:.2f}% off, tolerance {100 * tolerance:.2f}%")
    return problems, worst


def fresh_values(found, arc, tau):
    return {"arc": arc, "g_rise": found[arc]["rise"][0] / tau, "g_fall": found[arc]["fall"][0] / tau,
            "p_rise": found[arc]["rise"][1] / tau, "p_fall": found[arc]["fall"][1] / tau}
