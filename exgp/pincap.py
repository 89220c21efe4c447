import csv
import json
import math
import os
import sys
from dataclasses import dataclass, replace

import numpy as np
from liberty.parser import parse_liberty

from . import cli, flow, liberty, plan, spice
from .kit import THRESHOLD_FIELDS, Kit, flavour_of

EDGES = ("rise", "fall")
REPORT_FIELDS = ["cell", "pin", "edge", "copies", "capacitance_ff", "load_ff", "slew_ps", "ngspice_delay_ps",
                 "table_delay_ps", "delay_difference", "ngspice_transition_ps", "table_transition_ps",
                 "transition_difference", "delay_difference_up", "delay_difference_down",
                 "transition_difference_up", "transition_difference_down"]
SIGNOFF_FIELDS = ["cell", "pin", "edge", "written_ff", "charge_over_swing_ff", "ratio", "outside"]


class PincapError(Exception):
    pass


@dataclass
class Written:
    tables: dict
    caps: dict


@dataclass
class Job:
    name: str
    driver: spice.Circuit
    receiver: spice.Circuit
    pin: str
    sides: dict
    copies: int
    load: float
    header: object
    edges: list


# rules

def copies(caps, smallest_load, least):
    """receiver copies enough for the smaller of the rise and fall capacitance to reach the table's first load"""
    capacitance = min(caps.values())
    if not capacitance > 0:
        raise PincapError(f"capacitance {capacitance} fF is not positive")
    count = least
    while count * capacitance < smallest_load:
        count += 1
    return count


def relative(value, reference):
    return (value - reference) / reference


def within(difference, tolerance):
    return abs(difference) <= tolerance


def lookup(written, edge, quantity, slew, load):
    index_1, index_2, values = written.tables[(edge, quantity)]
    return liberty.bilinear(index_1, index_2, values, slew, load)


def sample_cells(settings):
    return [(f"{kind}_ASAP7_75t_{flavour}", pin) for flavour in settings["flavours"]
            for kind, pin in (entry.split("/") for entry in settings["sample"])]


def read_settings(config):
    settings = config.get("pincap_check")
    if not isinstance(settings, dict):
        raise PincapError("the configuration has no [pincap_check] table")
    for key in ("sample", "flavours", "least_copies", "factor", "delay_tolerance", "transition_tolerance"):
        if key not in settings:
            raise PincapError(f"[pincap_check] {key} missing")
    if not settings["sample"] or any(not isinstance(entry, str) or entry.count("/") != 1
                                     for entry in settings["sample"]):
        raise PincapError(f"[pincap_check] sample is not a list of cell/pin entries: {settings['sample']}")
    if not settings["flavours"] or not isinstance(settings["least_copies"], int) or settings["least_copies"] < 1:
        raise PincapError("[pincap_check] needs flavours and a least_copies of at least 1")
    for key in ("factor", "delay_tolerance", "transition_tolerance"):
        if not isinstance(settings[key], (int, float)) or settings[key] <= 0:
            raise PincapError(f"[pincap_check] {key} is not a positive number: {settings[key]}")
    return settings


# written library

def _numbers(group, name, where):
    try:
        array = np.asarray(group.get_array(name), dtype=float)
    except Exception as error:
        raise PincapError(f"{where}: {name} does not read as numbers ({error})") from error
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise PincapError(f"{where}: {name} is empty or not finite")
    return array


def _table(timing, name, where):
    groups = [group for group in timing.groups if group.group_name == name]
    if len(groups) != 1:
        raise PincapError(f"{where}: {len(groups)} {name} tables")
    where = f"{where} {name}"
    index_1 = _numbers(groups[0], "index_1", where).ravel()
    index_2 = _numbers(groups[0], "index_2", where).ravel()
    values = _numbers(groups[0], "values", where)
    if values.shape != (len(index_1), len(index_2)):
        raise PincapError(f"{where}: values are {values.shape}, index is {len(index_1)} by {len(index_2)}")
    for index in (index_1, index_2):
        if len(index) < 2 or np.any(np.diff(index) <= 0):
            raise PincapError(f"{where}: an index is not increasing")
    return list(index_1), list(index_2), values


def _capacitance(pin, name, where):
    value = pin.get(name)
    if value is None:
        raise PincapError(f"{where}: {name} missing")
    try:
        number = float(str(value).strip('"'))
    except ValueError as error:
        raise PincapError(f"{where}: {name} is not a number ({value})") from error
    if not math.isfinite(number) or number <= 0:
        raise PincapError(f"{where}: {name} is not positive ({value})")
    return number


def read_library(path, header, driver, driver_pin, pins):
    """the driver's four tables and the written rise and fall capacitance of each (cell, pin)"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PincapError(f"{path}: cannot read ({error})") from error
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise PincapError(f"{path}: does not parse ({error})") from error

    # thresholds must be the ones the deck measures with
    for name in THRESHOLD_FIELDS:
        value = library.get(name)
        try:
            same = value is not None and float(value) == header.pct(name)
        except ValueError:
            same = False
        if not same:
            raise PincapError(f"{path}: {name} is {value}, the kit's is {header.pct(name):g}")

    cells = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}

    def pin_group(cell, pin):
        if cell not in cells:
            raise PincapError(f"{path}: cell {cell} missing")
        found = [group for group in cells[cell].get_groups("pin") if str(group.args[0]).strip('"') == pin]
        if len(found) != 1:
            raise PincapError(f"{path}: {cell} has {len(found)} pins named {pin}")
        return found[0]

    # driver tables
    if driver not in cells:
        raise PincapError(f"{path}: cell {driver} missing")
    timings = [timing for group in cells[driver].get_groups("pin") for timing in group.get_groups("timing")
               if str(timing.get("related_pin")).strip('"') == driver_pin]
    if len(timings) != 1:
        raise PincapError(f"{path}: {driver} has {len(timings)} timing groups related to {driver_pin}")
    tables = {}
    for name, edge, quantity in liberty.TABLES:
        tables[(edge, quantity)] = _table(timings[0], name, f"{path}: {driver}")
    if len({(tuple(first), tuple(second)) for first, second, _ in tables.values()}) != 1:
        raise PincapError(f"{path}: the tables of {driver} use different grids")

    caps = {}
    for cell, pin in pins:
        group = pin_group(cell, pin)
        caps[(cell, pin)] = {edge: _capacitance(group, f"{edge}_capacitance", f"{path}: {cell} {pin}")
                             for edge in EDGES}
    return Written(tables, caps)


def library_path(build, flavour, corner):
    return os.path.join(build, "lib", corner, f"exgp_asap7sc7p5t_{flavour}_{corner}.lib")


# deck

def _node(port, mapping):
    return {"VDD": "vdd", "VSS": "vss"}.get(port.upper(), mapping.get(port, port))


def check_session(job, name):
    point = spice.template("pincap_check.point")
    values = spice._fill_common(job.driver, transient=True)
    netlists = list(dict.fromkeys([job.driver.netlist, job.receiver.netlist]))
    sides = [f"vside_{other} side_{other} 0 {job.receiver.vdd * bit:.6g}" for other, bit in job.sides.items()]
    receivers = []
    for number in range(1, job.copies + 1):
        mapping = {job.pin: job.driver.output, job.receiver.output: f"out{number}"}
        mapping.update({other: f"side_{other}" for other in job.sides})
        nodes = " ".join(_node(port, mapping) for port in job.receiver.ports)
        receivers.append(f"xload{number} {nodes} {job.receiver.cell}")
        receivers.append(f"cload{number} out{number} 0 {job.load:.6g}f")
    values.update({
        "cell": job.receiver.cell, "receiving_pin": job.pin, "copies": job.copies, "driver": job.driver.cell,
        "includes": "\n".join(f'.include "{path}"' for path in netlists), "sides": "\n".join(sides),
        "receivers": "\n".join(receivers),
        "points": "\n".join(point.substitute(spice._edge_values(job.driver, job.header, edge)) for edge in job.edges),
    })
    deck = spice.template("pincap_check.sp").substitute(values)
    return spice.Session(name, deck, [edge.key for edge in job.edges], 5, ("tin", "tout", "tlow", "thigh", "vstop"))


def measure(runner, jobs):
    """driver delay and transition by edge key, with the window doubled where the driver has not settled"""
    found, seconds, todo = {}, 0.0, list(jobs)
    for attempt in range(spice.EXTENSIONS + 1):
        if not todo:
            break
        sessions = [check_session(job, f"{job.name}_{attempt}") for job in todo]
        runner.run(sessions)
        retry = []
        for job, session in zip(todo, sessions):
            seconds += session.cpu_seconds
            again = []
            for edge in job.edges:
                values, reason = spice._derive("arc", job.driver, job.header, edge, session.results[edge.key])
                if values is not None:
                    found[edge.key] = values
                elif attempt == spice.EXTENSIONS:
                    raise PincapError(f"{edge.key}: {reason} (deck {session.deck_path}, log {session.log_path})")
                else:
                    again.append(spice.extended(edge))
            if again:
                retry.append(replace(job, edges=again))
        todo = retry
    return found, seconds


# comparison

def compare_row(written, cell, pin, edge, count, slew, measured, factor):
    capacitance = written.caps[(cell, pin)][edge]
    load = count * capacitance
    row = {"cell": cell, "pin": pin, "edge": edge, "copies": count, "capacitance_ff": capacitance, "load_ff": load,
           "slew_ps": slew}
    for quantity in ("delay", "transition"):
        table = lookup(written, edge, quantity, slew, load)
        row[f"ngspice_{quantity}_ps"] = measured[quantity]
        row[f"table_{quantity}_ps"] = table
        row[f"{quantity}_difference"] = relative(table, measured[quantity])
        row[f"{quantity}_difference_up"] = relative(lookup(written, edge, quantity, slew, load * factor),
                                                    measured[quantity])
        row[f"{quantity}_difference_down"] = relative(lookup(written, edge, quantity, slew, load / factor),
                                                      measured[quantity])
    return row


def caught(row, quantity, tolerance):
    """a capacitance off by the factor either way would put the table outside the tolerance"""
    return (not within(row[f"{quantity}_difference_up"], tolerance)
            and not within(row[f"{quantity}_difference_down"], tolerance))


def margin(row, quantity, tolerance):
    return min(abs(row[f"{quantity}_difference_up"]), abs(row[f"{quantity}_difference_down"])) - tolerance


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def read_report(path, sample):
    """the report's rows by (cell, pin, edge); every sampled pin must have both edges"""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise PincapError(f"{path}: cannot read ({error})") from error
    if not lines or lines[0] != REPORT_FIELDS:
        raise PincapError(f"{path}: not a pin capacitance check report")
    rows = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(REPORT_FIELDS):
            raise PincapError(f"{path} line {number}: {len(line)} fields")
        row = dict(zip(REPORT_FIELDS, line))
        try:
            for key in REPORT_FIELDS[3:]:
                row[key] = float(row[key])
        except ValueError as error:
            raise PincapError(f"{path} line {number}: garbled ({error})") from error
        if row["edge"] not in EDGES or not all(math.isfinite(row[key]) for key in REPORT_FIELDS[3:]):
            raise PincapError(f"{path} line {number}: garbled")
        rows[(row["cell"], row["pin"], row["edge"])] = row
    missing = [f"{cell} {pin} {edge}" for cell, pin in sample for edge in EDGES if (cell, pin, edge) not in rows]
    if missing:
        raise PincapError(f"{path}: {len(missing)} sampled edges missing, first {missing[0]}")
    return rows


# signoff's comparison

def signoff_rows(path, factor):
    """written rise and fall capacitance of every written pin against charge over the whole swing"""
    try:
        with open(path) as handle:
            summary = json.load(handle)
        written, cells = summary["written"], summary["cells"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PincapError(f"{path}: cannot read the pin records ({error})") from error
    if not isinstance(written, list) or not written:
        raise PincapError(f"{path}: no list of written cells")
    rows = []
    for cell in written:
        try:
            pins = cells[cell]["pins"]
        except (KeyError, TypeError) as error:
            raise PincapError(f"{path}: {cell} has no pin records") from error
        if not pins:
            raise PincapError(f"{path}: {cell} has no pin records")
        for pin, values in sorted(pins.items()):
            for edge in EDGES:
                try:
                    capacitance = float(values[f"{edge}_capacitance"])
                    charge = float(values[f"{edge}_charge_over_swing"])
                except (KeyError, TypeError, ValueError) as error:
                    raise PincapError(f"{path}: {cell} {pin} {edge}: record missing or garbled ({error})") from error
                if not (capacitance > 0 and charge > 0 and math.isfinite(capacitance) and math.isfinite(charge)):
                    raise PincapError(f"{path}: {cell} {pin} {edge}: capacitances must be positive")
                ratio = capacitance / charge
                rows.append({"cell": cell, "pin": pin, "edge": edge, "written_ff": capacitance,
                             "charge_over_swing_ff": charge, "ratio": ratio,
                             "outside": "yes" if ratio > factor or ratio < 1 / factor else "no"})
    return rows


# command

def check(args):
    config = cli.load_config(args.config)
    settings = read_settings(config)
    tolerances = {"delay": settings["delay_tolerance"], "transition": settings["transition_tolerance"]}
    factor = settings["factor"]
    build = os.path.abspath(args.build)
    reports = os.path.join(build, "reports")
    sample = sample_cells(settings)

    # written libraries and run records first, so a missing or garbled one fails before any run
    signoff = signoff_rows(os.path.join(reports, f"run.{args.corner}.json"), factor)
    kit = Kit(args.kit, args.corner, headers=config["headers"][args.corner])
    drivers = {flavour: kit.reference_cell(flavour) for flavour in settings["flavours"]}
    written = {}
    for flavour, driver in drivers.items():
        view = kit.cell(driver)
        inputs = [pin for pin, direction in view.pins.items() if direction == "input"]
        if len(inputs) != 1:
            raise PincapError(f"{driver}: {len(inputs)} inputs, the driver needs one")
        written[flavour] = read_library(library_path(build, flavour, args.corner), view.header, driver, inputs[0],
                                        [item for item in sample if flavour_of(item[0]) == flavour])

    # cells, logic, pin capacitance runs and S0 as in the run
    args.cells = sorted({cell for cell, _ in sample} | set(drivers.values()))
    kit, build, runner, setups, _, effort_slews = cli.start(args, config, {})

    # one deck per sampled pin, both driver edges in it
    jobs, plans = [], {}
    for cell, pin in sample:
        flavour = flavour_of(cell)
        driver = setups[drivers[flavour]]
        driver_pin = driver.circuit.inputs[0]
        driver_arc = flow.first_states(driver)[driver_pin]
        states = flow.first_states(setups[cell])
        if pin not in states:
            raise PincapError(f"{cell} has no input {pin}")
        caps = written[flavour].caps[(cell, pin)]
        smallest = written[flavour].tables[("rise", "delay")][1][0]
        count = copies(caps, smallest, settings["least_copies"])
        slew = effort_slews[flavour][0]
        edges = []
        for input_rise in (True, False):
            output_rise = plan.output_rises(driver_arc.sense, input_rise)
            edge = "rise" if output_rise else "fall"
            load = count * caps[edge]
            estimate = plan.transition_estimate(*driver.estimates[driver_pin][output_rise], load)
            stop, step = plan.window(driver.view.header, slew, estimate, config["spice"])
            edges.append(spice.Edge(f"{cell}:{pin}.{edge}", driver_pin, {}, input_rise, output_rise, slew, load,
                                    stop, step))
        receiver = setups[cell]
        jobs.append(Job(f"{cell}_{pin}_pincap_check", driver.circuit, receiver.circuit, pin,
                        states[pin].side_levels(), count,
                        receiver.view.index_2[config["pincap"]["load_position"]], driver.view.header, edges))
        plans[(cell, pin)] = (count, slew)
    measured, seconds = measure(runner, jobs)

    # comparison with the written tables
    rows, problems = [], []
    for cell, pin in sample:
        count, slew = plans[(cell, pin)]
        for edge in EDGES:
            row = compare_row(written[flavour_of(cell)], cell, pin, edge, count, slew,
                              measured[f"{cell}:{pin}.{edge}"], factor)
            rows.append(row)
            for quantity, tolerance in tolerances.items():
                if not within(row[f"{quantity}_difference"], tolerance):
                    problems.append(f"{cell} {pin} {edge}: table {quantity} {row[f'table_{quantity}_ps']:.3f} ps "
                                    f"against ngspice {row[f'ngspice_{quantity}_ps']:.3f} ps, "
                                    f"{100 * row[f'{quantity}_difference']:+.2f}%, tolerance "
                                    f"{100 * tolerance:.2f}%")
    write_csv(os.path.join(reports, f"pincap_check.{args.corner}.csv"), REPORT_FIELDS, rows)
    write_csv(os.path.join(reports, f"pincap_signoff.{args.corner}.csv"), SIGNOFF_FIELDS, signoff)

    # summary
    for row in rows:
        print(f"{row['cell']} {row['pin']} {row['edge']}: {row['copies']} x {row['capacitance_ff']:.4f} fF, "
              f"delay {row['ngspice_delay_ps']:.3f} ps, table {row['table_delay_ps']:.3f} ps "
              f"{100 * row['delay_difference']:+.2f}%; transition {row['ngspice_transition_ps']:.3f} ps, "
              f"table {row['table_transition_ps']:.3f} ps {100 * row['transition_difference']:+.2f}%; "
              f"delay at C x {factor:g} {100 * row['delay_difference_up']:+.2f}%, "
              f"C / {factor:g} {100 * row['delay_difference_down']:+.2f}%")
    for quantity, tolerance in tolerances.items():
        largest = max(rows, key=lambda row: abs(row[f"{quantity}_difference"]))
        catches = [row for row in rows if caught(row, quantity, tolerance)]
        least = min(rows, key=lambda row: margin(row, quantity, tolerance))
        print(f"{quantity}: largest difference {100 * largest[f'{quantity}_difference']:+.2f}% on {largest['cell']} "
              f"{largest['pin']} {largest['edge']}, tolerance {100 * tolerance:.2f}%; a capacitance off by "
              f"{factor:g} either way is caught on {len(catches)} of {len(rows)} edges, smallest margin "
              f"{100 * margin(least, quantity, tolerance):+.2f}% on {least['cell']} {least['pin']} {least['edge']}")
    missed = [f"{row['cell']} {row['pin']} {row['edge']}" for row in rows
              if not caught(row, "delay", tolerances["delay"])]
    print(f"not caught by delay: {', '.join(missed) or 'none'}")
    outside = [f"{row['cell']} {row['pin']} {row['edge']} ({row['ratio']:.3f})" for row in signoff
               if row["outside"] == "yes"]
    print(f"written capacitance outside a factor {factor:g} of charge over swing on {len(outside)} of "
          f"{len(signoff)} pin edges: {', '.join(outside) or 'none'}")
    print(f"{len(jobs)} decks, {seconds:.2f} ngspice CPU s; {len(problems)} values out of tolerance")
    for problem in problems:
        print(f"exgp: {problem}")
    return 1 if problems else 0


def command(args):
    try:
        return check(args)
    except PincapError as error:
        print(f"exgp: {error}", file=sys.stderr)
        return 1
