import csv
import math
import os
import sys
import time
from dataclasses import dataclass, replace

import numpy as np
from liberty.parser import parse_liberty

from . import fit, flow, liberty, plan, records, spice, startup
from .kit import THRESHOLD_FIELDS, Kit, KitError, flavour_of

CHECK = "exgp check-pincap"
EDGES = ("rise", "fall")
QUANTITIES = ("delay", "transition")
REPORT_FIELDS = ["cell", "pin", "edge", "copies", "capacitance_ff", "load_ff", "slew_ps",
                 "ngspice_delay_ps", "table_delay_ps", "table_delay_up_ps", "table_delay_down_ps",
                 "ngspice_transition_ps", "table_transition_ps", "table_transition_up_ps", "table_transition_down_ps"]


class PincapError(Exception):
    pass


@dataclass
class Written:
    tables: dict
    caps: dict
    driver_pin: str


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


def lookup(written, edge, quantity, slew, load):
    index_1, index_2, values = written.tables[(edge, quantity)]
    return liberty.bilinear(index_1, index_2, values, slew, load)


def error(row, quantity, shift=""):
    return row[f"table_{quantity}{shift}_ps"] - row[f"ngspice_{quantity}_ps"]


def share(row, quantity, shift=""):
    """the table's error as a share of the arc bound, max(5% of ngspice, 2 ps): above 1 misses"""
    return fit.relative_error(row[f"table_{quantity}{shift}_ps"], row[f"ngspice_{quantity}_ps"])


def caught(row, quantity):
    """a capacitance off by the factor either way would put the table outside the bound"""
    return share(row, quantity, "_up") > 1 and share(row, quantity, "_down") > 1


def margin(row, quantity):
    """how far the nearer of the two faulty lookups lies outside the bound, in ps"""
    allowed = fit.bound(row[f"ngspice_{quantity}_ps"])
    return min(abs(error(row, quantity, "_up")), abs(error(row, quantity, "_down"))) - allowed


def miss_text(rows):
    """every edge and quantity of one pin out of bound, with its error in ps and percent"""
    parts = []
    for row in sorted(rows, key=lambda row: EDGES.index(row["edge"])):
        for quantity in QUANTITIES:
            if share(row, quantity) > 1:
                ngspice = row[f"ngspice_{quantity}_ps"]
                parts.append(f"{row['edge']} {quantity} {error(row, quantity):+.2f} ps "
                             f"({100 * error(row, quantity) / ngspice:+.1f}%) against {fit.bound(ngspice):.2f} ps "
                             f"allowed")
    return ", ".join(parts)


def pending_key(cell, pin, corner):
    return f"exgp:arc:{cell}/{pin}/capacitance/{corner}"


def expected_reason(text):
    return f"{CHECK}: {text}"


def listed(reason, text):
    """the pending reason gives exactly the measured misses, with an explanation after them allowed"""
    expected = expected_reason(text)
    return reason == expected or reason.startswith(expected + ". ")


def listing_problems(rows, pending, corner, scope=None):
    """every pin that misses stands in the pending list with its measured errors, and no pin that passes does; with
    a scope of cells given, a row of a cell outside it is not this check's"""
    pins = {}
    for row in rows:
        pins.setdefault((row["cell"], row["pin"]), []).append(row)
    problems = []
    for (cell, pin), found in pins.items():
        key, text = pending_key(cell, pin, corner), miss_text(found)
        if text and key not in pending:
            problems.append(f"{cell} {pin} misses ({text}), but {key} is not in the pending list; "
                            f"row: {key}  {expected_reason(text)}")
        elif text and not listed(pending[key], text):
            problems.append(f"{key} does not give the measured errors of {cell} {pin}; "
                            f"row: {key}  {expected_reason(text)}")
        elif not text and key in pending:
            problems.append(f"{key} is in the pending list, but {cell} {pin} passes")
    checked = {pending_key(cell, pin, corner) for cell, pin in pins}
    for key in sorted(pending):
        if scope is not None and key.startswith("exgp:arc:") and key[len("exgp:arc:"):].split("/")[0] not in scope:
            continue
        if key.startswith("exgp:arc:") and key.endswith(f"/capacitance/{corner}") and key not in checked:
            problems.append(f"{key} is in the pending list, but that pin was not checked at {corner}")
    return problems


def worst(rows, quantity):
    return max(rows, key=lambda row: share(row, quantity))


def margins(rows, quantity):
    """the edges of least and greatest catch margin"""
    return (min(rows, key=lambda row: margin(row, quantity)), max(rows, key=lambda row: margin(row, quantity)))


def read_settings(config):
    settings = config.get("pincap_check")
    if not isinstance(settings, dict):
        raise PincapError("the configuration has no [pincap_check] table")
    for key in ("least_copies", "factor"):
        if key not in settings:
            raise PincapError(f"[pincap_check] {key} missing")
    if not isinstance(settings["least_copies"], int) or settings["least_copies"] < 1:
        raise PincapError(f"[pincap_check] least_copies is not a whole number of at least 1: "
                          f"{settings['least_copies']}")
    if not isinstance(settings["factor"], (int, float)) or not settings["factor"] > 1:
        raise PincapError(f"[pincap_check] factor is not a number above 1: {settings['factor']}")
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


def read_library(path, header, driver, cells):
    """the driver's four tables, its input, and the written rise and fall capacitance of every input of each cell"""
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

    groups = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}

    def inputs(cell):
        if cell not in groups:
            raise PincapError(f"{path}: cell {cell} missing")
        found = {str(pin.args[0]).strip('"'): pin for pin in groups[cell].get_groups("pin")
                 if str(pin.get("direction")).strip('"') == "input"}
        if not found:
            raise PincapError(f"{path}: {cell} has no input pin")
        return found

    # driver tables
    driver_inputs = list(inputs(driver))
    if len(driver_inputs) != 1:
        raise PincapError(f"{path}: {driver} has {len(driver_inputs)} inputs, the driver needs one")
    timings = [timing for group in groups[driver].get_groups("pin") for timing in group.get_groups("timing")
               if str(timing.get("related_pin")).strip('"') == driver_inputs[0]]
    if len(timings) != 1:
        raise PincapError(f"{path}: {driver} has {len(timings)} timing groups related to {driver_inputs[0]}")
    # in ps and fF, whatever the header's units
    time_scale, capacitance_scale = header.time_scale, header.capacitance_scale
    tables = {}
    for name, edge, quantity in liberty.TABLES:
        index_1, index_2, values = _table(timings[0], name, f"{path}: {driver}")
        tables[(edge, quantity)] = ([value * time_scale for value in index_1],
                                    [value * capacitance_scale for value in index_2], values * time_scale)
    if len({(tuple(first), tuple(second)) for first, second, _ in tables.values()}) != 1:
        raise PincapError(f"{path}: the tables of {driver} use different grids")

    caps = {}
    for cell in cells:
        for pin, group in inputs(cell).items():
            caps[(cell, pin)] = {edge: capacitance_scale * _capacitance(group, f"{edge}_capacitance",
                                                                        f"{path}: {cell} {pin}") for edge in EDGES}
    return Written(tables, caps, driver_inputs[0])


def read_written(path):
    try:
        return startup.read_written(path)
    except KitError as error:
        raise PincapError(str(error)) from error


def read_pending(path):
    try:
        with open(path) as handle:
            return startup.pending_rows(handle.read())
    except (OSError, KitError) as error:
        raise PincapError(f"{path}: {error}") from error


# deck

def check_session(job, name):
    point = spice.template("pincap_check.point")
    values = spice._fill_common(job.driver, transient=True)
    netlists = list(dict.fromkeys([job.driver.netlist, job.receiver.netlist]))
    sides = [f"vside_{other} side_{other} 0 {job.receiver.vdd * bit:.6g}" for other, bit in job.sides.items()]
    receivers = []
    for number in range(1, job.copies + 1):
        mapping = {job.pin: job.driver.output, job.receiver.output: f"out{number}"}
        mapping.update({other: f"side_{other}" for other in job.sides})
        nodes = " ".join(spice.node(job.receiver, port, mapping) for port in job.receiver.ports)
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
    for quantity in QUANTITIES:
        row[f"ngspice_{quantity}_ps"] = measured[quantity]
        for shift, scale in (("", 1.0), ("_up", factor), ("_down", 1 / factor)):
            row[f"table_{quantity}{shift}_ps"] = lookup(written, edge, quantity, slew, load * scale)
    return row


def write_csv(path, fields, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        for row in rows:
            # floats round-trip exactly, so the listing reads back the errors that the check printed
            writer.writerow({key: repr(value) if isinstance(value, float) else value for key, value in row.items()})


def read_report(path, pins):
    """the report's rows by (cell, pin, edge); every pin must have both edges"""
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
            row["copies"] = int(row["copies"])
            for key in REPORT_FIELDS[4:]:
                row[key] = float(row[key])
        except ValueError as error:
            raise PincapError(f"{path} line {number}: garbled ({error})") from error
        if row["edge"] not in EDGES or not all(math.isfinite(row[key]) for key in REPORT_FIELDS[4:]):
            raise PincapError(f"{path} line {number}: garbled")
        key = (row["cell"], row["pin"], row["edge"])
        if key in rows:
            raise PincapError(f"{path} line {number}: {' '.join(key)} twice")
        rows[key] = row
    missing = [f"{cell} {pin} {edge}" for cell, pin in pins for edge in EDGES if (cell, pin, edge) not in rows]
    if missing:
        raise PincapError(f"{path}: {len(missing)} pin edges missing, first {missing[0]}")
    return rows


# command

def checked_cells(config, written_cells, drivers, sample=False):
    """every written cell of [run] cells in every flavour, or of [sample] cells, and the cells not written"""
    cells = startup.sample_cells(config)[0] if sample else startup.cell_names(config)
    for driver in drivers:
        if driver not in written_cells:
            raise PincapError(f"{driver} is not written, so it cannot drive the pins")
    return [cell for cell in cells if cell in written_cells], [cell for cell in cells if cell not in written_cells]


def same_inputs(written, setups, drivers, cells):
    """the written library holds exactly the inputs of the kit's cell, and the driver's one input"""
    for flavour, driver in drivers.items():
        if [written[flavour].driver_pin] != setups[driver].circuit.inputs:
            raise PincapError(f"{driver}: the written input is {written[flavour].driver_pin}, the kit's "
                              f"{' '.join(setups[driver].circuit.inputs)}")
    for cell in cells:
        found = sorted(pin for other, pin in written[flavour_of(cell)].caps if other == cell)
        if found != sorted(setups[cell].circuit.inputs):
            raise PincapError(f"{cell}: the written inputs are {' '.join(found)}, the kit's "
                              f"{' '.join(sorted(setups[cell].circuit.inputs))}")
    return [(cell, pin) for cell in cells for pin in setups[cell].circuit.inputs]


def check(args):
    config = startup.load_config(args.config)
    settings = read_settings(config)
    factor = settings["factor"]
    build = os.path.abspath(args.build)
    reports = os.path.join(build, "reports")
    pending = read_pending(args.pending)

    # written cells and libraries first, so a missing or garbled one fails before any run
    kit = Kit(args.kit, args.corner, headers=config["headers"][args.corner])
    drivers = {flavour: kit.reference_cell(flavour) for flavour in config["run"]["flavours"]}
    cells, absent = checked_cells(config, read_written(os.path.join(reports, f"run.{args.corner}.json")),
                                  drivers.values(), args.sample)
    written = {flavour: read_library(records.library_path(build, flavour, args.corner), kit.header(flavour), driver,
                                     [cell for cell in cells if flavour_of(cell) == flavour])
               for flavour, driver in drivers.items()}

    # cells, logic, pin capacitance runs and S0 as in the run
    args.cells = sorted(set(cells) | set(drivers.values()))
    _, build, runner, setups, _, effort_slews = startup.start(args, config, {})
    pins = same_inputs(written, setups, drivers, cells)

    # one deck per pin, both driver edges in it
    jobs, plans = [], {}
    for cell, pin in pins:
        flavour = flavour_of(cell)
        driver = setups[drivers[flavour]]
        driver_pin = driver.circuit.inputs[0]
        driver_arc = flow.first_states(driver)[driver_pin]
        states = flow.first_states(setups[cell])
        if pin not in states:
            raise PincapError(f"{cell} has no arc state on input {pin}")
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
    started = time.monotonic()
    measured, seconds = measure(runner, jobs)
    wall = time.monotonic() - started

    # comparison with the written tables
    rows = [compare_row(written[flavour_of(cell)], cell, pin, edge, *plans[(cell, pin)],
                        measured[f"{cell}:{pin}.{edge}"], factor)
            for cell, pin in pins for edge in EDGES]
    write_csv(os.path.join(reports, f"pincap_check.{args.corner}.csv"), REPORT_FIELDS, rows)
    # rows of cells outside the configuration, or of another kit, are not this check's
    problems = listing_problems(rows, pending, args.corner, set(cells) | set(absent))

    # summary
    for row in rows:
        print(f"{row['cell']} {row['pin']} {row['edge']}: {row['copies']} x {row['capacitance_ff']:.4f} fF, "
              + ", ".join(f"{quantity} {row[f'ngspice_{quantity}_ps']:.2f} ps, table {error(row, quantity):+.2f} ps "
                          f"({share(row, quantity):.2f} of the bound)" for quantity in QUANTITIES))
    for cell in absent:
        print(f"{cell} is not written at {args.corner}, and its leave-out is held by exgp misses")
    for quantity in QUANTITIES:
        largest = worst(rows, quantity)
        missing = sum(share(row, quantity) > 1 for row in rows)
        catches = sum(caught(row, quantity) for row in rows)
        least, greatest = margins(rows, quantity)
        print(f"{quantity}: {missing} of {len(rows)} edges out of bound, largest {error(largest, quantity):+.2f} ps "
              f"({share(largest, quantity):.2f} of the bound) on {largest['cell']} {largest['pin']} "
              f"{largest['edge']}; a capacitance off by {factor:g} either way is caught on {catches} of {len(rows)} "
              f"edges, margin {margin(least, quantity):+.2f} ps on {least['cell']} {least['pin']} {least['edge']} "
              f"to {margin(greatest, quantity):+.2f} ps on {greatest['cell']} {greatest['pin']} {greatest['edge']}")
    either = sum(caught(row, "delay") or caught(row, "transition") for row in rows)
    print(f"either comparison catches a capacitance off by {factor:g} on {either} of {len(rows)} edges")
    misses = sum(bool(miss_text([row for row in rows if (row["cell"], row["pin"]) == item])) for item in pins)
    print(f"{len(jobs)} decks, {seconds:.2f} ngspice CPU s, {wall:.1f} s wall; {misses} of {len(pins)} pins miss "
          f"the bound; {len(problems)} listing problems")
    for problem in problems:
        print(f"exgp: {problem}")
    return 1 if problems else 0


def command(args):
    try:
        return check(args)
    except PincapError as error:
        print(f"exgp: {error}", file=sys.stderr)
        return 1
