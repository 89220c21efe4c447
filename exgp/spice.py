import hashlib
import multiprocessing
import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from string import Template

ALLOWED_PARAMETERS = ("version", "coremod", "capmod", "nseg")
SENTINEL = -1e29
OPTIONS = "klu abstol=1e-9 chgtol=1e-16 noinit"
TSTART_PS = 5.0


class SessionError(Exception):
    pass


def template(name):
    return Template(resources.files("exgp.decks").joinpath(name).read_text())


def spiceinit_text(osdi):
    return f"osdi {osdi}\nset num_threads=1\n"


_version = None


def ngspice_version():
    global _version
    if _version is None:
        if shutil.which("ngspice") is None:
            raise SessionError("ngspice is not on PATH")
        output = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
        lines = [line.strip("* ").strip() for line in output.splitlines() if "ngspice-" in line]
        if not lines:
            raise SessionError("ngspice --version printed no version line")
        _version = lines[0]
    return _version


def inline_includes(text, seen=()):
    def replace(match):
        path = match.group(1).strip('"\'')
        if path in seen:
            raise SessionError(f"{path}: included recursively")
        try:
            with open(path) as handle:
                body = handle.read()
        except OSError as error:
            raise SessionError(f"{path}: cannot read include ({error})") from error
        return inline_includes(body, seen + (path,))
    return re.sub(r"^\.include\s+(\S+)\s*$", replace, text, flags=re.M | re.I)


def cache_key(deck, spiceinit, osdi, version):
    digest = hashlib.sha256()
    digest.update(inline_includes(deck).encode())
    digest.update(b"\0" + spiceinit.encode() + b"\0")
    try:
        with open(osdi, "rb") as handle:
            digest.update(handle.read())
    except OSError as error:
        raise SessionError(f"{osdi}: cannot read ({error})") from error
    digest.update(b"\0" + version.encode())
    return digest.hexdigest()


# log reading

_MEAS_ERROR = re.compile(r"^\s*Error: measure\s+(\w+)\s")
_MEAS_FAILED = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!\s*$")
_MODEL_ISSUE = re.compile(r"^\s*Warning: Model issue on line \d+\s*:\s*$")
_UNRECOGNIZED = re.compile(r"^\s*unrecognized parameter \((\w+)\) - ignored\s*$")
_SUSPECT = re.compile(r"warning|error|unrecognized|abort|too small|singular|fatal|not found|failed|cannot|can't", re.I)


def check_log(log, measures):
    problems = []
    lines = log.splitlines()
    for number, line in enumerate(lines):
        unrecognized = _UNRECOGNIZED.match(line)
        if unrecognized:
            if unrecognized.group(1).lower() not in ALLOWED_PARAMETERS:
                problems.append(f"line {number + 1}: {line.strip()}")
            continue
        if _MODEL_ISSUE.match(line):
            continue
        measure = _MEAS_ERROR.match(line) or _MEAS_FAILED.match(line)
        if measure and measure.group(1).lower() in measures:
            continue
        if _SUSPECT.search(line):
            problems.append(f"line {number + 1}: {line.strip()}")
    return problems


def parse_results(log, keys, width):
    found = {}
    for line in log.splitlines():
        if not line.startswith("EXGP "):
            continue
        parts = line.split()
        if len(parts) != width + 2:
            raise SessionError(f"result line has {len(parts) - 2} values, expected {width}: {line}")
        key = parts[1]
        if key in found:
            raise SessionError(f"result {key} printed twice")
        try:
            values = [float(item) for item in parts[2:]]
        except ValueError as error:
            raise SessionError(f"result line does not parse: {line}") from error
        found[key] = [None if value <= SENTINEL else value for value in values]
    missing = [key for key in keys if key not in found]
    if missing:
        raise SessionError(f"{len(missing)} result lines missing, first {missing[0]}")
    extra = [key for key in found if key not in keys]
    if extra:
        raise SessionError(f"unexpected result {extra[0]}")
    return found


# sessions

@dataclass
class Session:
    name: str
    deck: str
    keys: list
    width: int
    measures: tuple
    results: dict = field(default_factory=dict)
    log_path: str = ""
    deck_path: str = ""
    cpu_seconds: float = 0.0
    cached: str = ""


_worker_folder = None


def _init_worker(root, counter):
    global _worker_folder
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    _worker_folder = os.path.join(root, f"worker{number}")
    os.makedirs(_worker_folder, exist_ok=True)


def _simulate(name, deck, spiceinit):
    folder = _worker_folder
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit)
    with open(deck_path, "w") as handle:
        handle.write(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env={**os.environ, "HOME": folder})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = done.stdout + done.stderr
    with open(log_path, "w") as handle:
        handle.write(log)
    return done.returncode, log, deck_path, log_path, seconds


class Runner:
    def __init__(self, build, osdi, workers=None):
        self.build = build
        self.osdi = osdi
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.spiceinit = spiceinit_text(osdi)
        self.version = ngspice_version()
        self.cache = os.path.join(build, "cache")
        self.runs = os.path.join(build, "run")
        os.makedirs(self.cache, exist_ok=True)
        self.simulated = 0
        self.reused = 0

    def run(self, sessions):
        pending = []
        for session in sessions:
            key = cache_key(session.deck, self.spiceinit, self.osdi, self.version)
            cached = os.path.join(self.cache, key + ".log")
            session.cached = cached
            if os.path.isfile(cached):
                with open(cached) as handle:
                    self._accept(session, 0, handle.read(), cached, cached)
                with open(cached[:-4] + ".cpu") as handle:
                    session.cpu_seconds = float(handle.read())
                self.reused += 1
            else:
                pending.append(session)
        if not pending:
            return sessions
        os.makedirs(self.runs, exist_ok=True)
        counter = multiprocessing.Value("i", 0)
        with ProcessPoolExecutor(max_workers=min(self.workers, len(pending)), initializer=_init_worker,
                                 initargs=(self.runs, counter)) as pool:
            futures = [pool.submit(_simulate, session.name, session.deck, self.spiceinit) for session in pending]
            outcomes = [future.result() for future in futures]
        for session, (code, log, deck_path, log_path, seconds) in zip(pending, outcomes):
            self._accept(session, code, log, deck_path, log_path)
            session.cpu_seconds = seconds
            with open(session.cached[:-4] + ".cpu", "w") as handle:
                handle.write(f"{seconds:.3f}\n")
            with open(session.cached, "w") as handle:
                handle.write(log)
            self.simulated += 1
        return sessions

    def _accept(self, session, code, log, deck_path, log_path):
        session.deck_path, session.log_path = deck_path, log_path
        if code != 0:
            raise SessionError(f"{session.name}: ngspice exited {code} (deck {deck_path}, log {log_path})")
        problems = check_log(log, session.measures)
        if problems:
            raise SessionError(f"{session.name}: {len(problems)} foreign warnings or errors, first {problems[0]} "
                               f"(deck {deck_path}, log {log_path})")
        try:
            session.results = parse_results(log, session.keys, session.width)
        except SessionError as error:
            raise SessionError(f"{session.name}: {error} (deck {deck_path}, log {log_path})") from error


# decks

@dataclass
class Edge:
    key: str
    pin: str
    sides: dict
    input_rise: bool
    output_rise: bool
    slew: float
    load: float
    stop: float
    step: float


@dataclass
class Circuit:
    cell: str
    netlist: str
    ports: list
    inputs: list
    output: str
    models: str
    temp: float
    vdd: float


def _number(value):
    return f"{value:.6g}"


def _fill_common(circuit, transient):
    params, sources = [], []
    for pin in circuit.inputs:
        params.append(f".param v0_{pin}=0 v1_{pin}=0")
        if transient:
            sources.append(f"vin_{pin} {pin} 0 pwl(0 {{v0_{pin}}} {{tstart}} {{v0_{pin}}} "
                           f"{{tstart+ramp}} {{v1_{pin}}})")
        else:
            sources.append(f"vin_{pin} {pin} 0 {{v0_{pin}}}")
    nodes = []
    for port in circuit.ports:
        nodes.append({"VDD": "vdd", "VSS": "vss"}.get(port.upper(), port))
    return {
        "cell": circuit.cell, "models": circuit.models, "netlist": circuit.netlist,
        "temp": _number(circuit.temp), "vdd": _number(circuit.vdd), "options": OPTIONS,
        "params": "\n".join(params), "sources": "\n".join(sources), "ports": " ".join(nodes),
        "output": circuit.output, "tstart": f"{_number(TSTART_PS)}p",
    }


def _levels(circuit, start, end):
    return "\n".join(f"alterparam v0_{pin}={_number(start[pin])}\nalterparam v1_{pin}={_number(end[pin])}"
                     for pin in circuit.inputs)


def truth_session(circuit, vectors, name):
    point = template("truth.point")
    blocks, keys = [], []
    for number, vector in enumerate(vectors):
        levels = {pin: circuit.vdd * bit for pin, bit in vector.items()}
        key = f"v{number}"
        keys.append(key)
        blocks.append(point.substitute(levels=_levels(circuit, levels, levels), output=circuit.output, key=key))
    values = _fill_common(circuit, transient=False)
    values["points"] = "\n".join(blocks)
    return Session(name, template("truth.sp").substitute(values), keys, 1, ("vout",))


def swing_share(header, input_rise):
    """the share of the input swing covered when the input crosses its delay threshold"""
    share = header.pct(f"input_threshold_pct_{'rise' if input_rise else 'fall'}") / 100
    return share if input_rise else 1 - share


def _edge_values(circuit, header, edge):
    start = {pin: circuit.vdd * bit for pin, bit in edge.sides.items()}
    end = dict(start)
    start[edge.pin] = 0.0 if edge.input_rise else circuit.vdd
    end[edge.pin] = circuit.vdd if edge.input_rise else 0.0
    input_edge = "rise" if edge.input_rise else "fall"
    output_edge = "rise" if edge.output_rise else "fall"
    ramp = header.ramp(edge.slew, input_edge)
    return {
        "crossing": _number(TSTART_PS + ramp * swing_share(header, edge.input_rise)),
        "slew": _number(edge.slew), "ramp": _number(header.ramp(edge.slew, input_edge)),
        "load": _number(edge.load), "levels": _levels(circuit, start, end),
        "step": _number(edge.step), "stop": _number(edge.stop), "check": _number(edge.stop - 0.01), "pin": edge.pin, "output": circuit.output,
        "input_level": _number(circuit.vdd * header.pct(f"input_threshold_pct_{input_edge}") / 100),
        "output_level": _number(circuit.vdd * header.pct(f"output_threshold_pct_{output_edge}") / 100),
        "lower_level": _number(circuit.vdd * header.pct(f"slew_lower_threshold_pct_{output_edge}") / 100),
        "upper_level": _number(circuit.vdd * header.pct(f"slew_upper_threshold_pct_{output_edge}") / 100),
        "input_edge": input_edge, "output_edge": output_edge, "key": edge.key,
    }


def transient_session(kind, circuit, header, edges, name):
    point = template(f"{kind}.point")
    blocks = [point.substitute(_edge_values(circuit, header, edge)) for edge in edges]
    values = _fill_common(circuit, transient=True)
    values["points"] = "\n".join(blocks)
    measures = {"arc": ("tin", "tout", "tlow", "thigh", "vstop"),
                "pincap": ("charge", "early", "tlow", "thigh", "vstop")}[kind]
    return Session(name, template(f"{kind}.sp").substitute(values), [edge.key for edge in edges],
                   len(measures), measures)


# measurement with window extension

EXTENSIONS = 3


@dataclass
class Measured:
    edge: Edge
    values: dict
    extensions: int


@dataclass
class Failure:
    edge: Edge
    reason: str
    deck: str
    log: str


def _derive(kind, circuit, header, edge, raw):
    if kind == "arc":
        tin, tout, tlow, thigh, vstop = raw
        needed = (tin, tout, tlow, thigh, vstop)
    else:
        charge, early, tlow, thigh, vstop = raw
        needed = (charge, early, tlow, thigh, vstop)
    if any(value is None for value in needed):
        return None, "measurement missing"
    rail = circuit.vdd if edge.output_rise else 0.0
    if abs(vstop - rail) > 0.01 * circuit.vdd:
        return None, f"output {vstop:.4g} V at the stop is more than 1% of VDD from its rail"
    transition = abs(thigh - tlow) * 1e12 / header.derate
    if kind == "arc":
        return {"delay": (tout - tin) * 1e12, "transition": transition}, ""
    return {"capacitance": abs(early) / (circuit.vdd * swing_share(header, edge.input_rise)) * 1e15,
            "charge_over_swing": abs(charge) / circuit.vdd * 1e15, "transition": transition}, ""


def extended(edge):
    return Edge(edge.key, edge.pin, edge.sides, edge.input_rise, edge.output_rise, edge.slew, edge.load,
                edge.stop * 2, edge.step)


def measure(runner, jobs):
    """jobs: (name, kind, circuit, header, edges); returns measured and failed edges by key, and CPU
    seconds with transient counts by job name"""
    measured, failed, cpu = {}, {}, {}
    todo = [(name, kind, circuit, header, list(edges)) for name, kind, circuit, header, edges in jobs if edges]
    for attempt in range(EXTENSIONS + 1):
        if not todo:
            break
        sessions = [transient_session(kind, circuit, header, edges, f"{name}_{attempt}")
                    for name, kind, circuit, header, edges in todo]
        runner.run(sessions)
        retry = []
        for (name, kind, circuit, header, edges), session in zip(todo, sessions):
            seconds, count = cpu.get(name, (0.0, 0))
            cpu[name] = (seconds + session.cpu_seconds, count + len(edges))
            again = []
            for edge in edges:
                values, reason = _derive(kind, circuit, header, edge, session.results[edge.key])
                if values is not None:
                    measured[edge.key] = Measured(edge, values, attempt)
                elif attempt == EXTENSIONS:
                    failed[edge.key] = Failure(edge, reason, session.deck_path, session.log_path)
                else:
                    again.append(extended(edge))
            if again:
                retry.append((name, kind, circuit, header, again))
        todo = retry
    return measured, failed, cpu
