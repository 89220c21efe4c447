import csv
import os
import sys
import time
from dataclasses import dataclass

from . import flow, kit, plan, spice, startup

CANDIDATES = ("a", "b", "c", "d")
EDGES = ("rise", "fall")
TOLERANCE_PS = 0.002
ROUNDS = 10
AGREEMENT = 1e-6
CHARGE_MEASURES = ("charge", "onramp", "early", "tlow", "thigh", "vstop")
DRIVE_MEASURES = ("tin", "tout", "tlow", "thigh", "vstop")
REPORT_FIELDS = (["flavour", "load", "edge", "slew_ps"] + [f"{name}_ff" for name in CANDIDATES]
                 + ["equivalent_ff", "delay_ps", "transition_ps"]
                 + [f"delay_error_{name}_pct" for name in CANDIDATES]
                 + [f"transition_error_{name}_pct" for name in CANDIDATES])


class StudyError(Exception):
    pass


@dataclass
class Load:
    flavour: str
    receivers: list

    @property
    def key(self):
        return "+".join(f"{cell}:{pin}" for cell, pin in self.receivers)

    @property
    def name(self):
        return " + ".join(f"{cell.split('_')[0]} {pin}" for cell, pin in self.receivers)

    @property
    def pair(self):
        return len(self.receivers) > 1


@dataclass
class Selection:
    """the studied pins and pairs of pins, by cell kind, in every flavour of the kit"""
    kit: str
    flavours: list
    pins: list
    pairs: list

    def cell(self, kind, flavour):
        return kit.cell_name(self.kit, kind, flavour)


def selection(config):
    settings = config["study"].get("pincap")
    if settings is None:
        raise StudyError("the configuration names no pins to study ([study.pincap])")
    return Selection(config["run"]["kit"], list(config["run"]["flavours"]),
                     [tuple(pin) for pin in settings["pins"]], [tuple(map(tuple, pair)) for pair in settings["pairs"]])


def study_cells(chosen):
    kinds = list(dict.fromkeys(kind for kind, _ in chosen.pins))
    return [chosen.cell(kind, flavour) for flavour in chosen.flavours for kind in kinds]


def study_loads(chosen):
    loads = [Load(flavour, [(chosen.cell(kind, flavour), pin)]) for flavour in chosen.flavours
             for kind, pin in chosen.pins]
    loads += [Load(flavour, [(chosen.cell(kind, flavour), pin) for kind, pin in pair])
              for flavour in chosen.flavours for pair in chosen.pairs]
    return loads


def error_pct(value, reference):
    return 100 * (value / reference - 1)


# secant on the driver delay

def nearest(points, goal):
    return min(points, key=lambda point: abs(point[1] - goal))


def next_capacitance(points, goal):
    """regula falsi between the closest points either side of the goal, a secant through the two closest otherwise"""
    if len(points) < 2:
        raise StudyError("the secant needs two points to start")
    below = [point for point in points if point[1] < goal]
    above = [point for point in points if point[1] > goal]
    if below and above:
        low, high = max(below, key=lambda point: point[1]), min(above, key=lambda point: point[1])
    else:
        low, high = sorted(points, key=lambda point: abs(point[1] - goal))[:2]
    if high[0] != low[0] and (high[1] - low[1]) / (high[0] - low[0]) > 0:
        guess = low[0] + (goal - low[1]) * (high[0] - low[0]) / (high[1] - low[1])
    else:
        guess = (low[0] + high[0]) / 2

    # a load must stay positive, so a step below zero is replaced by half the smallest load tried
    if guess <= 0:
        guess = min(point[0] for point in points if point[0] > 0) / 2
    return guess


def equivalents(evaluate, targets, tolerance=TOLERANCE_PS, limit=ROUNDS):
    """targets: {key: (goal delay, starting points)}, a point being (capacitance, delay, transition);
    evaluate({key: capacitance}, round) gives {key: (delay, transition)}; returns the point closest to each goal"""
    points = {key: list(start) for key, (_, start) in targets.items()}
    for round_ in range(limit + 1):
        guesses = {}
        for key, (goal, _) in targets.items():
            if abs(nearest(points[key], goal)[1] - goal) > tolerance:
                guesses[key] = next_capacitance(points[key], goal)
        if not guesses:
            return {key: nearest(points[key], goal) for key, (goal, _) in targets.items()}
        if round_ == limit:
            key = next(iter(guesses))
            goal = targets[key][0]
            raise StudyError(f"secant open on {len(guesses)} loads after {limit} rounds, first {key}: delay "
                             f"{nearest(points[key], goal)[1]:.4f} ps against {goal:.4f} ps")
        found = evaluate(guesses, round_)
        for key, capacitance in guesses.items():
            points[key].append((capacitance, *found[key]))


# sessions

def charge_session(setup, edges, name):
    circuit, header = setup.circuit, setup.view.header
    point = spice.template("pincap_study.point")
    blocks = []
    for edge in edges:
        values = spice._edge_values(circuit, header, edge)
        ramp = header.ramp(edge.slew, "rise" if edge.input_rise else "fall")
        values.update(start=spice._number(spice.TSTART_PS))
        blocks.append(point.substitute(values))
    deck = spice.cell_circuit(circuit, "input charge", spice._control(blocks))
    return spice.Session(name, deck, [edge.key for edge in edges], len(CHARGE_MEASURES), CHARGE_MEASURES)


def charges(circuit, header, edge, raw):
    charge, onramp, early, low, high, vstop = raw
    values, reason = spice._derive("pincap", circuit, header, edge, (charge, early, onramp, low, high, vstop))
    if values is None:
        return None, reason
    return {"a": values["charge_over_swing"], "b": values["charge_over_ramp"], "c": values["capacitance"]}, ""


def drive_session(driver, receivers, load_position, edges, name):
    """receivers: (setup, pin) pairs, each pin tied to the driver output"""
    circuit = driver.circuit
    lines, netlists = [], [circuit.netlist]
    for number, (setup, pin) in enumerate(receivers, 1):
        receiver = setup.circuit
        mapping = {pin: circuit.output, receiver.output: f"out{number}"}
        for other, bit in flow.first_states(setup)[pin].side_levels().items():
            mapping[other] = f"side{number}_{other}"
            lines.append(f"vside{number}_{other} side{number}_{other} 0 {spice._number(receiver.vdd * bit)}")
        nodes = [receiver.supplies.get(port) or mapping.get(port) for port in receiver.ports]
        if None in nodes:
            port = receiver.ports[nodes.index(None)]
            raise StudyError(f"{receiver.cell}: port {port} is neither the pin, a side input nor the output")
        nodes = " ".join(nodes)
        lines.append(f"xload{number} {nodes} {receiver.cell}")
        lines.append(f"cload{number} out{number} 0 {spice._number(setup.view.index_2[load_position])}f")
        if receiver.netlist not in netlists:
            netlists.append(receiver.netlist)
    point = spice.template("pincap_check.point")
    values = spice._fill_common(circuit, transient=True)
    values.update(driver=circuit.cell, load=" ".join(f"{setup.circuit.cell}:{pin}" for setup, pin in receivers),
                  includes="\n".join(f'.include "{path}"' for path in netlists), receivers="\n".join(lines),
                  points="\n".join(point.substitute(spice._edge_values(circuit, driver.view.header, edge))
                                   for edge in edges))
    return spice.Session(name, spice.template("pincap_drive.sp").substitute(values), [edge.key for edge in edges],
                         len(DRIVE_MEASURES), DRIVE_MEASURES)


def measure(runner, jobs):
    """jobs: (name, session_of, derive, edges); every edge whose output has not settled gets its window doubled,
    and an edge still failing after the last extension stops the study"""
    found, seconds, todo = {}, 0.0, list(jobs)
    for attempt in range(spice.EXTENSIONS + 1):
        if not todo:
            break
        sessions = [session_of(edges, f"{name}_{attempt}") for name, session_of, _, edges in todo]
        runner.run(sessions)
        retry = []
        for (name, session_of, derive, edges), session in zip(todo, sessions):
            seconds += session.cpu_seconds
            again = []
            for edge in edges:
                values, reason = derive(edge, session.results[edge.key])
                if values is not None:
                    found[edge.key] = values
                elif attempt == spice.EXTENSIONS:
                    raise StudyError(f"{edge.key}: {reason} (deck {session.deck_path}, log {session.log_path})")
                else:
                    again.append(spice.extended(edge))
            if again:
                retry.append((name, session_of, derive, again))
        todo = retry
    return found, seconds


def charge_job(setup, edges, name):
    return (name, lambda part, title: charge_session(setup, part, title),
            lambda edge, raw: charges(setup.circuit, setup.view.header, edge, raw), edges)


def drive_job(driver, receivers, load_position, edges, name):
    return (name, lambda part, title: drive_session(driver, receivers, load_position, part, title),
            lambda edge, raw: spice._derive("arc", driver.circuit, driver.view.header, edge, raw), edges)


def ideal_job(driver, edges, name):
    circuit, header = driver.circuit, driver.view.header
    return (name, lambda part, title: spice.transient_session("arc", circuit, header, part, title),
            lambda edge, raw: spice._derive("arc", circuit, header, edge, raw), edges)


# the study

class Study:
    def __init__(self, runner, view, setups, effort_slews, config):
        self.runner, self.setups, self.config = runner, setups, config
        self.chosen = selection(config)
        self.drivers = {flavour: setups[view.reference_cell(flavour)] for flavour in self.chosen.flavours}
        self.slews = {flavour: effort_slews[flavour][0] for flavour in self.chosen.flavours}
        self.loads = study_loads(self.chosen)
        self.by_key = {load.key: load for load in self.loads}
        self.windows = {}
        self.seconds = 0.0

    def _measure(self, jobs):
        found, seconds = measure(self.runner, jobs)
        self.seconds += seconds
        return found

    def _driver_edge(self, load, edge, label, capacitance):
        driver = self.drivers[load.flavour]
        pin = driver.circuit.inputs[0]
        arc = flow.first_states(driver)[pin]
        net_rise = edge == "rise"
        input_rise = net_rise if arc.sense == "positive_unate" else not net_rise
        stop, step = self.windows[(load.key, edge)]
        return spice.Edge(f"{load.key}.{edge}.{label}", pin, arc.side_levels(), input_rise, net_rise,
                          self.slews[load.flavour], capacitance, stop, step)

    def candidates(self):
        """a, b and c of every studied pin edge, checked against the flow's own pin capacitance"""
        settings = self.config["pincap"]
        jobs = []
        for cell in study_cells(self.chosen):
            setup, states = self.setups[cell], flow.first_states(self.setups[cell])
            view = setup.view
            slew, load = settings["slew_ps"], view.index_2[settings["load_position"]]
            stop, step = plan.window(view.header, slew, settings["first_transition_ps"], self.config["spice"])
            edges = []
            for pin in [pin for kind, pin in self.chosen.pins if self.chosen.cell(kind, view.flavour) == cell]:
                arc = states[pin]
                for edge in EDGES:
                    input_rise = edge == "rise"
                    edges.append(spice.Edge(f"{cell}:{pin}.{edge}", pin, arc.side_levels(), input_rise,
                                            plan.output_rises(arc.sense, input_rise), slew, load, stop, step))
            jobs.append(charge_job(setup, edges, f"{cell}_study_charge"))
        found = self._measure(jobs)
        for key, values in found.items():
            cell, rest = key.split(":")
            pin, edge = rest.split(".")
            written = self.setups[cell].caps[pin][f"{edge}_capacitance"]
            if abs(values["c"] / written - 1) > AGREEMENT:
                raise StudyError(f"{key}: c is {values['c']:.6g} fF, the flow's pin capacitance {written:.6g} fF")
        return found

    def real(self):
        """the driver into the real pins of every load, with the window each ideal run of that load reuses"""
        position = self.config["pincap"]["load_position"]
        jobs = []
        for load in self.loads:
            driver = self.drivers[load.flavour]
            capacitance = sum(self.setups[cell].caps[pin]["capacitance"] for cell, pin in load.receivers)
            for edge in EDGES:
                estimate = plan.transition_estimate(*driver.estimates[driver.circuit.inputs[0]][edge == "rise"],
                                                    capacitance)
                self.windows[(load.key, edge)] = plan.window(driver.view.header, self.slews[load.flavour], estimate,
                                                             self.config["spice"])
            edges = [self._driver_edge(load, edge, "real", capacitance) for edge in EDGES]
            receivers = [(self.setups[cell], pin) for cell, pin in load.receivers]
            name = "_".join(f"{cell}_{pin}" for cell, pin in load.receivers) + "_study_drive"
            jobs.append(drive_job(driver, receivers, position, edges, name))
        found = self._measure(jobs)
        return {(load.key, edge): found[f"{load.key}.{edge}.real"] for load in self.loads for edge in EDGES}

    def ideal(self, capacitances, tag):
        """capacitances: {(load key, edge, label): fF}; one session of each flavour's driver"""
        edges = {flavour: [] for flavour in self.chosen.flavours}
        for (key, edge, label), capacitance in capacitances.items():
            load = self.by_key[key]
            edges[load.flavour].append(self._driver_edge(load, edge, label, capacitance))
        jobs = [ideal_job(self.drivers[flavour], part, f"{self.drivers[flavour].circuit.cell}_study_{tag}")
                for flavour, part in edges.items() if part]
        found = self._measure(jobs)
        return {(key, edge, label): found[f"{key}.{edge}.{label}"] for key, edge, label in capacitances}

    def run(self):
        caps = self.candidates()
        real = self.real()

        # ideal loads at a, b and c, pairs at the sum of their pins
        def summed(load, edge, name):
            return sum(caps[f"{cell}:{pin}.{edge}"][name] for cell, pin in load.receivers)

        first = self.ideal({(load.key, edge, name): summed(load, edge, name)
                            for load in self.loads for edge in EDGES for name in "abc"}, "ideal")

        # d of every load, pairs included to show how far the sum of d is from the pair's own
        targets = {}
        for load in self.loads:
            for edge in EDGES:
                start = [(summed(load, edge, name), first[(load.key, edge, name)]["delay"],
                          first[(load.key, edge, name)]["transition"]) for name in "abc"]
                targets[(load.key, edge)] = (real[(load.key, edge)]["delay"], start)

        def evaluate(guesses, round_):
            found = self.ideal({(key, edge, f"s{round_}"): value for (key, edge), value in guesses.items()},
                               f"secant{round_}")
            return {(key, edge): (found[(key, edge, f"s{round_}")]["delay"],
                                  found[(key, edge, f"s{round_}")]["transition"]) for key, edge in guesses}

        equivalent = equivalents(evaluate, targets)
        singles = {(load.receivers[0], edge): equivalent[(load.key, edge)][0]
                   for load in self.loads if not load.pair for edge in EDGES}
        pairs = [load for load in self.loads if load.pair]
        summed_d = {(load.key, edge): sum(singles[(receiver, edge)] for receiver in load.receivers)
                    for load in pairs for edge in EDGES}
        last = self.ideal({(key, edge, "d"): value for (key, edge), value in summed_d.items()}, "pairs")

        rows = []
        for load in self.loads:
            for edge in EDGES:
                delay, transition = real[(load.key, edge)]["delay"], real[(load.key, edge)]["transition"]
                own = equivalent[(load.key, edge)]
                timing = {name: (first[(load.key, edge, name)]["delay"], first[(load.key, edge, name)]["transition"])
                          for name in "abc"}
                values = {name: summed(load, edge, name) for name in "abc"}
                if load.pair:
                    values["d"] = summed_d[(load.key, edge)]
                    timing["d"] = (last[(load.key, edge, "d")]["delay"], last[(load.key, edge, "d")]["transition"])
                else:
                    values["d"] = own[0]
                    timing["d"] = own[1:]
                row = {"flavour": load.flavour, "load": load.name, "edge": edge, "slew_ps": self.slews[load.flavour]}
                row.update({f"{name}_ff": values[name] for name in CANDIDATES})
                row.update(equivalent_ff=own[0], delay_ps=delay, transition_ps=transition)
                row.update({f"delay_error_{name}_pct": error_pct(timing[name][0], delay) for name in CANDIDATES})
                row.update({f"transition_error_{name}_pct": error_pct(timing[name][1], transition)
                            for name in CANDIDATES})
                rows.append(row)
        return rows


# reports

def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, REPORT_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def read_report(path, chosen):
    """the report's rows; a missing, short or garbled report fails"""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error})") from error
    if not lines or lines[0] != REPORT_FIELDS:
        raise StudyError(f"{path}: not a pin capacitance study report")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(REPORT_FIELDS):
            raise StudyError(f"{path} line {number}: {len(line)} fields")
        row = dict(zip(REPORT_FIELDS, line))
        try:
            for key in REPORT_FIELDS[3:]:
                row[key] = float(row[key])
        except ValueError as error:
            raise StudyError(f"{path} line {number}: garbled ({error})") from error
        if row["flavour"] not in chosen.flavours or row["edge"] not in EDGES:
            raise StudyError(f"{path} line {number}: garbled")
        rows.append(row)
    expected = len(study_loads(chosen)) * len(EDGES)
    if len(rows) != expected:
        raise StudyError(f"{path}: {len(rows)} rows, the study has {expected}")
    return rows


def spread(rows, quantity, name):
    values = [row[f"{quantity}_error_{name}_pct"] for row in rows]
    return min(values), max(values)


def span(pair):
    return f"{pair[0]:+.1f} to {pair[1]:+.1f}"


def single_rows(rows, flavour):
    return [row for row in rows if row["flavour"] == flavour and "+" not in row["load"]]


def pair_rows(rows, flavour):
    return [row for row in rows if row["flavour"] == flavour and "+" in row["load"]]


def markdown(rows, corner, settings, source, flavours):
    slews = {row["flavour"]: row["slew_ps"] for row in rows}
    out = ["# Pin capacitance study", "",
           f"The pin capacitance written to the libraries is the charge drawn from the input source up to the "
           f"input's delay threshold, divided by that part of the swing (candidate c). The study measures it beside "
           f"three other definitions on one or more inputs of every cell kind in the {', '.join(flavours)} flavours at corner "
           f"{corner}. Candidates a, b and c come from one transient per input edge at {settings['slew_ps']:g} ps "
           f"input slew with the output on the first index load. Candidate d is the ideal capacitance that gives the "
           f"flavour's reference inverter, driven at S0, the same 50% delay as the real pin, found by secant to within "
           f"{TOLERANCE_PS:g} ps.", "",
           "| candidate | definition |", "|---|---|",
           "| a | charge over the whole transient over the full swing |",
           "| b | charge over the input ramp over the full swing |",
           "| c | charge up to the input's 50% crossing over half the swing |",
           "| d | ideal load with the real pin's inverter delay at S0 |", "",
           "Each candidate is placed as an ideal capacitor on the reference inverter of its flavour, and the driver's delay and "
           "transition are compared with those into the real pin. An error is 100 (ideal / real - 1) in percent. "
           "Pairs of receivers on one net are compared with the sum of the candidates of their pins. The d of a pair "
           "is therefore the sum of the d of its pins, and the equivalent of the pair is d found for the pair itself.",
           "",
           "## Single pins", "",
           "| flavour | S0 ps | quantity | a % | b % | c % | d % |", "|---|---|---|---|---|---|---|"]
    for flavour in flavours:
        chosen = single_rows(rows, flavour)
        for quantity in ("delay", "transition"):
            out.append(f"| {flavour} | {slews[flavour]:g} | {quantity} | "
                       + " | ".join(span(spread(chosen, quantity, name)) for name in CANDIDATES) + " |")
    out += ["", "## Pairs", "",
            "| flavour | pair | edge | sum c fF | sum d fF | equivalent of the pair fF | delay a % | b % | c % | d % |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for flavour in flavours:
        for row in pair_rows(rows, flavour):
            out.append(f"| {flavour} | {row['load']} | {row['edge']} | {row['c_ff']:.3f} | {row['d_ff']:.3f} | "
                       f"{row['equivalent_ff']:.3f} | "
                       + " | ".join(f"{row[f'delay_error_{name}_pct']:+.1f}" for name in CANDIDATES) + " |")
    out += ["", source, ""]
    return "\n".join(out)


def summary(rows, flavours):
    lines = ["driver delay error %, single pins", f"{'':4}" + "".join(f"{name:>18}" for name in CANDIDATES)]
    for flavour in flavours:
        chosen = single_rows(rows, flavour)
        lines.append(f"{flavour:4}" + "".join(f"{span(spread(chosen, 'delay', name)):>18}" for name in CANDIDATES))
    lines += ["driver transition error %, single pins"]
    for flavour in flavours:
        chosen = single_rows(rows, flavour)
        lines.append(f"{flavour:4}" + "".join(f"{span(spread(chosen, 'transition', name)):>18}"
                                              for name in CANDIDATES))
    lines += ["driver delay error % against the sum of the pins, pairs"]
    for flavour in flavours:
        chosen = pair_rows(rows, flavour)
        ratios = [row["d_ff"] / row["equivalent_ff"] for row in chosen]
        lines.append(f"{flavour:4}" + "".join(f"{span(spread(chosen, 'delay', name)):>18}" for name in CANDIDATES)
                     + f"   sum of d over the pair's own {min(ratios):.3f} to {max(ratios):.3f}")
    return "\n".join(lines)


# command

def study(args):
    started = time.monotonic()
    config = startup.load_config(args.config)
    chosen = selection(config)
    args.cells = study_cells(chosen)
    view, build, runner, setups, _, effort_slews = startup.start(args, config, {})
    work = Study(runner, view, setups, effort_slews, config)
    rows = work.run()
    reports = os.path.join(build, "reports")
    write_csv(os.path.join(reports, f"pincap_study.{args.corner}.csv"), rows)
    source = (f"Written by `python -m exgp study-pincap --kit {args.kit} --corner {args.corner}` from its own "
              f"ngspice runs; the values of every pin edge are in `pincap_study.{args.corner}.csv`.")
    with open(os.path.join(reports, f"pincap_study.{args.corner}.md"), "w") as handle:
        handle.write(markdown(rows, args.corner, config["pincap"], source, chosen.flavours))
    print("S0 " + ", ".join(f"{flavour} {slew:g} ps" for flavour, slew in work.slews.items()))
    print(summary(rows, chosen.flavours))
    print(f"{len(rows)} load edges reported in {reports}; {work.seconds:.1f} ngspice CPU s in the study's sessions, "
          f"{time.monotonic() - started:.1f} s wall")
    return 0


def command(args):
    try:
        return study(args)
    except StudyError as error:
        print(f"exgp: {error}", file=sys.stderr)
        return 1
