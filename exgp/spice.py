import hashlib
import multiprocessing
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from importlib import resources
from string import Template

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


def inline_includes(text, seen=(), folder=None):
    """the text with every .include replaced by the file, a relative path taken from the including file's folder"""
    def replace(match):
        path = match.group(1).strip('"\'')
        if folder and not os.path.isabs(path):
            path = os.path.normpath(os.path.join(folder, path))
        if path in seen:
            raise SessionError(f"{path}: included recursively")
        try:
            with open(path) as handle:
                body = handle.read()
        except OSError as error:
            raise SessionError(f"{path}: cannot read include ({error})") from error
        return inline_includes(body, seen + (path,), os.path.dirname(path))
    return re.sub(r"^\.include\s+(\S+)\s*$", replace, text, flags=re.M | re.I)


def cache_key(deck, spiceinit, osdi, version):
    digest = hashlib.sha256()
    digest.update(inline_includes(deck).encode())
    digest.update(b"\0" + spiceinit.encode() + b"\0")
    if osdi:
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
# a transient that ngspice gives up on keeps its vectors up to the time it reached; the point's own measures then
# decide, and the settled-output measure just before the stop fails unless the transient reached it, so the point
# is extended and run again like any point whose measure failed (a22oi_1 at 863 ps and 23.9 fF stopped this way at
# its stop time, 6145.93 ps, and not at 6145.9 or 6150 ps)
_TRAN_GAVE_UP = re.compile(r"^\s*(doAnalyses: TRAN:\s+Timestep too small; time = \S+, timestep = \S+: trouble with "
                           r"node \"[^\"]+\"|tran simulation\(s\) aborted)\s*$")
_SUSPECT = re.compile(r"warning|error|unrecognized|abort|too small|singular|fatal|not found|failed|cannot|can't", re.I)


def check_log(log, measures, ignored=(), accepted=()):
    """the lines of a log outside the allow-list: measurements that may fail, model parameters that the
    kit's cards carry and its model ignores, and whole lines that a model set is known to print"""
    problems = []
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if line.strip() in accepted:
            continue
        unrecognized = _UNRECOGNIZED.match(line)
        if unrecognized:
            if unrecognized.group(1).lower() not in ignored:
                problems.append(f"line {number + 1}: {line.strip()}")
            continue
        if _MODEL_ISSUE.match(line) or _TRAN_GAVE_UP.match(line):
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


# cache entries

CACHE_END = "EXGP_CACHE_END"


def _digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def write_entry(path, log, seconds):
    """one file with the log, its CPU seconds, a digest of both and an end line, renamed into place when
    complete"""
    body = log.rstrip("\n") + f"\nEXGP_CPU {seconds:.3f}\n"
    temporary = f"{path}.{os.getpid()}.{threading.get_ident()}.part"
    with open(temporary, "w") as handle:
        handle.write(body + f"EXGP_DIGEST {_digest(body)}\n{CACHE_END}\n")
    os.replace(temporary, path)


def read_entry(path):
    """the log and CPU seconds of a complete entry, or None where it is missing, cut or edited"""
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError):
        return None
    lines = text.rstrip("\n").split("\n")
    if len(lines) < 3 or lines[-1] != CACHE_END or not lines[-2].startswith("EXGP_DIGEST "):
        return None
    body = "\n".join(lines[:-2]) + "\n"
    if lines[-2].split(" ", 1)[1] != _digest(body) or not lines[-3].startswith("EXGP_CPU "):
        return None
    try:
        seconds = float(lines[-3].split()[1])
    except (IndexError, ValueError):
        return None
    return "\n".join(lines[:-3]) + "\n", seconds


def older_entry(path):
    """an entry as exgp wrote it before entries carried a digest, complete but not checkable"""
    try:
        with open(path) as handle:
            lines = handle.read().rstrip("\n").split("\n")
    except (OSError, UnicodeDecodeError):
        return False
    return len(lines) >= 2 and lines[-1] == CACHE_END and lines[-2].startswith("EXGP_CPU ")


# batch sessions, for the decks of the checks and studies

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
    signal.signal(signal.SIGINT, signal.SIG_IGN)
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


# pipe-mode processes, one per cell and corner

@dataclass
class Round:
    """the points of one cell in one round, each a block of control lines printing one EXGP line"""
    cell: str
    name: str
    circuit: str
    points: list
    width: int
    measures: tuple
    results: dict = field(default_factory=dict)
    cpu: dict = field(default_factory=dict)
    distinct: dict = field(default_factory=dict)
    failure: str = ""
    log_path: str = ""
    deck_path: str = ""
    run: int = 0
    reused: int = 0
    seconds: float = 0.0


def _ticks(pid):
    """user and system CPU seconds of a running process"""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
    except OSError:
        return 0.0
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class CellProcess:
    """ngspice -p in the cell's own run folder, fed round after round; every line read goes to its log"""

    def __init__(self, folder, cell, spiceinit, ignored=(), accepted=()):
        self.folder, self.cell, self.ignored, self.accepted = folder, cell, tuple(ignored), tuple(accepted)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit)
        self.log_path = os.path.join(folder, f"{cell}.log")
        self.log = open(self.log_path, "w")
        self.circuits = {}
        self.current = None
        self.markers = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, bufsize=1, env={**os.environ, "HOME": folder}, start_new_session=True)

    def send(self, text):
        try:
            self.process.stdin.write(text.rstrip("\n") + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SessionError(f"the ngspice process of {self.cell} no longer reads its input ({error})") from error

    def read_until(self, done):
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                try:
                    code = self.process.wait(timeout=10)
                except subprocess.TimeoutExpired:
                    code = None
                raise SessionError(f"the ngspice process of {self.cell} ended" +
                                   (f" with status {code}" if code is not None else "") + " before its round was done")
            self.log.write(line)
            lines.append(line.rstrip("\n"))
            if done(lines[-1]):
                self.log.flush()
                return "\n".join(lines) + "\n"

    def marker(self, measures=()):
        """ends a round; whatever ngspice printed since the last point must pass the log check"""
        self.markers += 1
        tag = f"EXGP_END {self.markers}"
        self.send(f"echo {tag}")
        output = self.read_until(lambda line: line == tag)
        problems = check_log(output, measures, self.ignored, self.accepted)
        if problems:
            raise SessionError(f"{problems[0]}")

    def load(self, circuit):
        if circuit == self.current:
            return
        if circuit not in self.circuits:
            path = os.path.join(self.folder, f"circuit{len(self.circuits) + 1}.sp")
            with open(path, "w") as handle:
                handle.write(circuit)
            self.circuits[circuit] = path
        self.send(f"source {os.path.basename(self.circuits[circuit])}")
        self.marker()
        self.current = circuit

    def point(self, text, measures, width):
        """runs one point and returns its output, values and CPU seconds"""
        before = _ticks(self.process.pid)
        self.send(text)
        output = self.read_until(lambda line: line.startswith("EXGP ") or line.startswith('"EXGP '))
        seconds = _ticks(self.process.pid) - before
        problems = check_log(output, measures, self.ignored, self.accepted)
        if problems:
            raise SessionError(f"{len(problems)} foreign warnings or errors, first {problems[0]}")
        values = parse_results(output, ["point"], width)["point"]
        return output, values, seconds

    def close(self, kill=False):
        if self.process.poll() is None:
            if kill:
                self.process.kill()
            else:
                try:
                    self.send("quit")
                    self.process.wait(timeout=60)
                except (SessionError, subprocess.TimeoutExpired):
                    self.process.kill()
        self.process.wait()
        self.log.close()


_runners = []


def close_all(kill=False):
    while _runners:
        _runners.pop().close(kill)


def progress():
    """what the runners of this command finished: the rounds of every cell"""
    parts = []
    for runner in _runners:
        for cell, names in runner.finished.items():
            parts.append(f"{cell} {', '.join(names)}")
    return "finished rounds: " + ("; ".join(parts) if parts else "none")


class Runner:
    def __init__(self, build, osdi, workers=None, corner="", spiceinit=None, ignored=(), accepted=()):
        """osdi: the compiled model that .spiceinit loads, or None; its bytes are part of every cache key"""
        self.build = build
        self.osdi = osdi
        self.corner = corner
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.spiceinit = spiceinit or spiceinit_text(osdi)
        self.ignored = tuple(ignored)
        self.accepted = tuple(accepted)
        self.version = ngspice_version()
        self.cache = os.path.join(build, "cache")
        self.runs = os.path.join(build, "run")
        os.makedirs(self.cache, exist_ok=True)
        self.simulated = 0
        self.reused = 0
        self.damaged = []
        self.older = 0
        self.processes = {}
        self.started = {}
        self.failed = {}
        self.finished = {}
        self.points_run = 0
        self.points_reused = 0
        self.cpu_seconds = 0.0
        self.cpu_all = 0.0
        self.distinct = {}
        self.inlined = {}
        self.osdi_bytes = b""
        if osdi:
            with open(osdi, "rb") as handle:
                self.osdi_bytes = handle.read()
        _runners.append(self)

    # batch sessions

    def run(self, sessions):
        pending = []
        for session in sessions:
            key = cache_key(session.deck, self.spiceinit, self.osdi, self.version)
            cached = os.path.join(self.cache, key + ".log")
            session.cached = cached
            entry = read_entry(cached)
            if entry is None and os.path.exists(cached):
                self._damaged(cached)
            if entry is not None:
                log, seconds = entry
                self._accept(session, 0, log, cached, cached)
                session.cpu_seconds = seconds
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
            write_entry(session.cached, log, seconds)
            self.simulated += 1
        return sessions

    def _accept(self, session, code, log, deck_path, log_path):
        session.deck_path, session.log_path = deck_path, log_path
        if code != 0:
            raise SessionError(f"{session.name}: ngspice exited {code} (deck {deck_path}, log {log_path})")
        problems = check_log(log, session.measures, self.ignored, self.accepted)
        if problems:
            raise SessionError(f"{session.name}: {len(problems)} foreign warnings or errors, first {problems[0]} "
                               f"(deck {deck_path}, log {log_path})")
        try:
            session.results = parse_results(log, session.keys, session.width)
        except SessionError as error:
            raise SessionError(f"{session.name}: {error} (deck {deck_path}, log {log_path})") from error

    def _damaged(self, path):
        if older_entry(path):
            self.older += 1
            return
        self.damaged.append(path)
        print(f"exgp: damaged cache entry {path} is run again", file=sys.stderr)

    # rounds on the cell processes

    def point_key(self, circuit, text):
        # the circuit with its includes inlined is hashed once, since a kit's models can run to megabytes
        if circuit not in self.inlined:
            start = hashlib.sha256()
            start.update(inline_includes(circuit).encode() + b"\0")
            self.inlined[circuit] = start
        digest = self.inlined[circuit].copy()
        for part in (text, self.spiceinit, self.version):
            digest.update(part.encode() + b"\0")
        digest.update(self.osdi_bytes)
        return digest.hexdigest()

    def _process(self, cell):
        if cell not in self.processes:
            folder = os.path.join(self.runs, f"{cell}_{self.corner}" if self.corner else cell)
            self.processes[cell] = CellProcess(folder, cell, self.spiceinit, self.ignored, self.accepted)
            self.started[cell] = self.started.get(cell, 0) + 1
        return self.processes[cell]

    def _round(self, item):
        if item.cell in self.failed:
            item.failure = self.failed[item.cell]
            return item
        seconds = 0.0
        process = None
        try:
            for key, text in item.points:
                path = os.path.join(self.cache, self.point_key(item.circuit, text) + ".point")
                entry = read_entry(path)
                if entry is None and os.path.exists(path):
                    self._damaged(path)
                if entry is not None:
                    try:
                        if check_log(entry[0], item.measures, self.ignored, self.accepted):
                            raise SessionError("log check")
                        item.results[key] = parse_results(entry[0], ["point"], item.width)["point"]
                        item.cpu[key] = entry[1]
                        item.distinct[path] = entry[1]
                        item.reused += 1
                        continue
                    except SessionError:
                        self._damaged(path)
                if process is None:
                    process = self._process(item.cell)
                    item.log_path = process.log_path
                    process.load(item.circuit)
                    item.deck_path = process.circuits[item.circuit]
                output, values, cost = process.point(text, item.measures, item.width)
                write_entry(path, output, cost)
                item.results[key], item.cpu[key] = values, cost
                item.distinct[path] = cost
                item.run += 1
                seconds += cost
            if process is not None:
                process.marker(item.measures)
        except SessionError as error:
            log = process.log_path if process else "no process"
            item.failure = f"{item.cell} failed in round {item.name}: {error} (log {log})"
            self.failed[item.cell] = item.failure
            if process is not None:
                process.close(kill=True)
            return item
        item.seconds = seconds
        self.finished.setdefault(item.cell, []).append(item.name)
        print(f"exgp: {item.cell} {item.name}: {item.run} points run, {item.reused} reused, {seconds:.1f} CPU s",
              file=sys.stderr)
        return item

    def rounds(self, items):
        """runs each cell's rounds in order, cells side by side on the worker threads"""
        by_cell = {}
        for item in items:
            by_cell.setdefault(item.cell, []).append(item)
        pool = ThreadPoolExecutor(max_workers=max(1, min(self.workers, len(by_cell))))
        try:
            futures = [pool.submit(lambda group: [self._round(item) for item in group], group)
                       for group in by_cell.values()]
            for future in futures:
                future.result()
        except BaseException:
            self.close(kill=True)
            pool.shutdown(wait=False, cancel_futures=True)
            raise
        pool.shutdown()
        for item in items:
            self.points_run += item.run
            self.points_reused += item.reused
            self.cpu_seconds += item.seconds
            self.cpu_all += sum(item.cpu.values())
            self.distinct.setdefault(item.cell, {}).update(item.distinct)
        return items

    def distinct_cpu(self, cell):
        """CPU seconds of every distinct point that the cell's rounds used, as first simulated, cached or not"""
        return sum(self.distinct.get(cell, {}).values())

    def close(self, kill=False):
        for process in self.processes.values():
            process.close(kill)

    def summary(self):
        cells = dict.fromkeys(list(self.started) + list(self.finished) + list(self.failed))
        finished = [cell for cell in cells if cell not in self.failed]
        cached = [cell for cell in finished if cell not in self.started]
        return (f"{sum(self.started.values())} ngspice processes, {self.points_run} points run, {self.points_reused} "
                f"reused from the cache, {len(self.damaged)} damaged cache entries run again"
                + (f", {self.older} entries of an older exgp without a digest run again" if self.older else "")
                + f", {self.cpu_seconds:.1f} "
                f"CPU s; {len(finished)} cells with every round done ({len(cached)} from the cache alone), "
                f"{len(self.failed)} failed")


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
    # the node of each supply and body port, vdd or vss
    supplies: dict = field(default_factory=dict)


def node(circuit, port, mapping=None):
    """the deck's node of a port of the cell: its supply, else its net in the mapping, else its own name"""
    return circuit.supplies.get(port) or (mapping or {}).get(port) or port


def _number(value):
    return f"{value:.6g}"


def settled_check(stop):
    """the time of the settled-output measure, 0.01 ps before the stop as printed; a stop of 10 ns or more prints
    to 0.1 ps or coarser, where 0.01 ps vanishes and ngspice's last time point can fall just short of the measure,
    so there it is 0.001% of the stop before it"""
    check = _number(stop - 0.01)
    if float(check) < float(_number(stop)):
        return check
    return _number(float(_number(stop)) * (1 - 1e-5))


def _fill_common(circuit, transient):
    params, sources = [], []
    for pin in circuit.inputs:
        params.append(f".param v0_{pin}=0 v1_{pin}=0")
        if transient:
            sources.append(f"vin_{pin} {pin} 0 pwl(0 {{v0_{pin}}} {{tstart}} {{v0_{pin}}} "
                           f"{{tstart+ramp}} {{v1_{pin}}})")
        else:
            sources.append(f"vin_{pin} {pin} 0 {{v0_{pin}}}")
    nodes = [node(circuit, port) for port in circuit.ports]
    return {
        "cell": circuit.cell, "models": circuit.models, "netlist": circuit.netlist,
        "temp": _number(circuit.temp), "vdd": _number(circuit.vdd), "options": OPTIONS,
        "params": "\n".join(params), "sources": "\n".join(sources), "ports": " ".join(nodes),
        "output": circuit.output, "tstart": f"{_number(TSTART_PS)}p",
    }


def _levels(circuit, start, end):
    # names in lower case, because ngspice folds the deck's names but not the commands read in pipe mode
    return "\n".join(f"alterparam v0_{pin.lower()}={_number(start[pin])}\n"
                     f"alterparam v1_{pin.lower()}={_number(end[pin])}" for pin in circuit.inputs)


def cell_circuit(circuit, title, control=""):
    values = _fill_common(circuit, transient=True)
    values.update(title=title, control=control)
    return template("cell.sp").substitute(values)


def _control(blocks):
    return "\n.control\nset noaskquit\n" + "\n".join(blocks) + "\nquit\n.endc\n"


def truth_points(circuit, vectors):
    point = template("truth.point")
    blocks = []
    for vector in vectors:
        levels = {pin: circuit.vdd * bit for pin, bit in vector.items()}
        blocks.append(point.substitute(levels=_levels(circuit, levels, levels), output=circuit.output.lower(),
                                       key="point"))
    return blocks


def truth_session(circuit, vectors, name):
    blocks = [block.replace("EXGP point", f"EXGP v{number}") for number, block in
              enumerate(truth_points(circuit, vectors))]
    deck = cell_circuit(circuit, "dc truth table", _control(blocks))
    return Session(name, deck, [f"v{number}" for number in range(len(vectors))], 1, ("vout",))


def truth_round(circuit, vectors, name):
    points = [(f"v{number}", block) for number, block in enumerate(truth_points(circuit, vectors))]
    return Round(circuit.cell, name, cell_circuit(circuit, "cell"), points, 1, ("vout",))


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
        "ramp_end": _number(TSTART_PS + ramp),
        "slew": _number(edge.slew), "ramp": _number(header.ramp(edge.slew, input_edge)),
        "load": _number(edge.load), "levels": _levels(circuit, start, end),
        "step": _number(edge.step), "stop": _number(edge.stop), "check": settled_check(edge.stop), "pin": edge.pin.lower(),
        "output": circuit.output.lower(),
        "input_level": _number(circuit.vdd * header.pct(f"input_threshold_pct_{input_edge}") / 100),
        "output_level": _number(circuit.vdd * header.pct(f"output_threshold_pct_{output_edge}") / 100),
        "lower_level": _number(circuit.vdd * header.pct(f"slew_lower_threshold_pct_{output_edge}") / 100),
        "upper_level": _number(circuit.vdd * header.pct(f"slew_upper_threshold_pct_{output_edge}") / 100),
        "input_edge": input_edge, "output_edge": output_edge, "key": edge.key,
    }


MEASURES = {"arc": ("tin", "tout", "tlow", "thigh", "vstop"), "pincap": ("charge", "early", "ramped", "tlow", "thigh", "vstop")}


def transient_session(kind, circuit, header, edges, name):
    point = template(f"{kind}.point")
    blocks = [point.substitute(_edge_values(circuit, header, edge)) for edge in edges]
    deck = cell_circuit(circuit, f"{kind} transients", _control(blocks))
    return Session(name, deck, [edge.key for edge in edges], len(MEASURES[kind]), MEASURES[kind])


def transient_round(kind, circuit, header, edges, name):
    point = template(f"{kind}.point")
    points = [(edge.key, point.substitute(_edge_values(circuit, header, edge), key="point")) for edge in edges]
    return Round(circuit.cell, name, cell_circuit(circuit, "cell"), points, len(MEASURES[kind]), MEASURES[kind])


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
        charge, early, ramped, tlow, thigh, vstop = raw
        needed = (charge, early, ramped, tlow, thigh, vstop)
    if any(value is None for value in needed):
        return None, "measurement missing"
    rail = circuit.vdd if edge.output_rise else 0.0
    if abs(vstop - rail) > 0.01 * circuit.vdd:
        return None, f"output {vstop:.4g} V at the stop is more than 1% of VDD from its rail"
    transition = abs(thigh - tlow) * 1e12 / header.derate
    if kind == "arc":
        return {"delay": (tout - tin) * 1e12, "transition": transition}, ""
    return {"capacitance": abs(early) / (circuit.vdd * swing_share(header, edge.input_rise)) * 1e15,
            "charge_over_swing": abs(charge) / circuit.vdd * 1e15,
            "charge_over_ramp": abs(ramped) / circuit.vdd * 1e15, "transition": transition}, ""


def extended(edge):
    return Edge(edge.key, edge.pin, edge.sides, edge.input_rise, edge.output_rise, edge.slew, edge.load,
                edge.stop * 2, edge.step)


def measure(runner, jobs):
    """jobs: (name, kind, circuit, header, edges); returns measured and failed edges by key, and CPU
    seconds with transient counts by job name; a cell whose process fails has every edge failed"""
    measured, failed, cpu = {}, {}, {}
    todo = [(name, kind, circuit, header, list(edges)) for name, kind, circuit, header, edges in jobs if edges]
    for attempt in range(EXTENSIONS + 1):
        if not todo:
            break
        rounds = [transient_round(kind, circuit, header, edges, f"{name.removeprefix(circuit.cell + '_')} {attempt}")
                  for name, kind, circuit, header, edges in todo]
        runner.rounds(rounds)
        retry = []
        for (name, kind, circuit, header, edges), item in zip(todo, rounds):
            seconds, count = cpu.get(name, (0.0, 0))
            cpu[name] = (seconds + sum(item.cpu.values()), count + len(item.cpu))
            if item.failure:
                for edge in edges:
                    failed[edge.key] = Failure(edge, item.failure, item.deck_path, item.log_path)
                continue
            again = []
            for edge in edges:
                values, reason = _derive(kind, circuit, header, edge, item.results[edge.key])
                if values is not None:
                    measured[edge.key] = Measured(edge, values, attempt)
                elif attempt == EXTENSIONS:
                    failed[edge.key] = Failure(edge, reason, item.deck_path, item.log_path)
                else:
                    again.append(extended(edge))
            if again:
                retry.append((name, kind, circuit, header, again))
        todo = retry
    return measured, failed, cpu
