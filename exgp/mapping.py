import itertools
import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from importlib import resources

from . import logic, records


class MappingError(Exception):
    pass


PROOFS = ("Equivalence successfully proven!", "SAT proof finished - no model found: SUCCESS!")


@dataclass
class Mapped:
    library: str
    cells: dict
    problems: list
    log: str
    cpu_seconds: float


def log_problems(log):
    """every warning or error, and each proof that did not finish as proven"""
    problems = [line.strip() for line in log.splitlines() if re.search(r"warning|error", line, re.I)]
    for proof in PROOFS:
        if proof not in log:
            problems.append(f"no line '{proof}'")
    status = re.findall(r"Of those cells (\d+) are proven and (\d+) are unproven", log)
    if len(status) != 1 or status[0][1] != "0" or status[0][0] == "0":
        problems.append("equiv_status gives no single count of proven cells with none unproven")
    return problems


def cell_problems(netlist, top, written):
    """cells of the mapped top that the library does not hold, and constants, for which it has no tie cell"""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise MappingError(f"the mapped netlist has no module {top}")
    cells = {}
    problems = []
    for name, cell in modules[top].get("cells", {}).items():
        kind = cell["type"]
        cells[kind] = cells.get(kind, 0) + 1
        if kind not in written:
            problems.append(f"{name} is a {kind}, which is not a written cell")
        for pin, bits in cell.get("connections", {}).items():
            if any(isinstance(bit, str) for bit in bits):
                problems.append(f"{name} pin {pin} is tied to a constant")
    for port, item in modules[top].get("ports", {}).items():
        if any(isinstance(bit, str) for bit in item["bits"]):
            problems.append(f"port {port} is tied to a constant")
    if not cells:
        problems.append(f"the mapped {top} holds no cell")
    return cells, problems


# Yosys's one- and two-input gates by the truth table of their inputs in order
GATES = {"$_NOT_": (1, (1, 0)), "$_BUF_": (1, (0, 1)), "$_AND_": (2, (0, 0, 0, 1)), "$_NAND_": (2, (1, 1, 1, 0)),
         "$_OR_": (2, (0, 1, 1, 1)), "$_NOR_": (2, (1, 0, 0, 0)), "$_XOR_": (2, (0, 1, 1, 0)),
         "$_XNOR_": (2, (1, 0, 0, 1))}
# ABC derives no genlib from a library without one of these, so its mapper cannot run on it
TWO_INPUT = ("$_AND_", "$_NAND_", "$_OR_", "$_NOR_")


def cell_functions(library):
    """each cell's inputs, output and function, as the library gives them"""
    from .path import PathError, read_library
    try:
        cells = read_library(library).cells
    except PathError as error:
        raise MappingError(str(error)) from error
    return {name: (list(cell.inputs), cell.output, cell.function) for name, cell in cells.items()}


def gate_cells(functions):
    """for each of Yosys's simple gates, the first cell in name order whose function it is, with its pins"""
    found = {}
    for gate, (count, table) in GATES.items():
        for name, (inputs, output, function) in sorted(functions.items()):
            if len(inputs) != count or not re.fullmatch(r"[\w\s()!*+]+", function):
                continue
            values = tuple(logic.evaluate(function, dict(zip(inputs, bits)))
                           for bits in itertools.product((0, 1), repeat=count))
            if values == table:
                found[gate] = (name, inputs, output)
                break
    return found


def gate_map(gates):
    """a techmap file that puts each simple gate's cell in its place"""
    lines = []
    for gate, (cell, inputs, output) in gates.items():
        ports = ["A", "B"][:len(inputs)]
        connections = ", ".join(f".{pin}({port})" for pin, port in zip(inputs, ports))
        lines += [f"module \\{gate} ({', '.join(ports)}, Y);",
                  f"  input {', '.join(ports)};",
                  "  output Y;",
                  f"  {cell} _TECHMAP_REPLACE_ ({connections}, .{output}(Y));",
                  "endmodule", ""]
    return "\n".join(lines)


def written_cells(library):
    with open(library) as handle:
        return set(re.findall(r"^\s*cell\s*\(\s*\"?([\w]+)\"?\s*\)", handle.read(), re.M))


def run(design, top, library, folder):
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    script = str(resources.files("exgp.yosys").joinpath("map.tcl"))
    log_path = os.path.join(folder, "map.log")
    # ABC maps a library that holds a two-input AND, NAND, OR or NOR gate; any other, such as an inverter and an
    # XOR, has its simple gates put in place one to one
    gates = gate_cells(cell_functions(library))
    gate_file = ""
    if not any(gate in gates for gate in TWO_INPUT):
        gate_file = os.path.join(folder, "gates.v")
        with open(gate_file, "w") as handle:
            handle.write(gate_map(gates))
    environment = {**os.environ, "EXGP_DESIGN": os.path.abspath(design), "EXGP_TOP": top,
                   "EXGP_LIBERTY": os.path.abspath(library), "EXGP_FOLDER": folder, "EXGP_GATES": gate_file}
    before = os.times()
    try:
        done = subprocess.run(["yosys", "-q", "-l", log_path, "-c", script], capture_output=True, text=True,
                              env=environment, stdin=subprocess.DEVNULL, cwd=folder, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"{library}: yosys ran out of time") from error
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    with open(log_path) as handle:
        log = handle.read()
    where = f"{library} (log {log_path})"
    if done.returncode != 0:
        raise MappingError(f"{where}: yosys exited {done.returncode}: "
                           f"{(done.stderr.strip() or log.strip()).splitlines()[-1]}")
    problems = log_problems(log)
    try:
        with open(os.path.join(folder, "mapped.json")) as handle:
            netlist = json.load(handle)
    except (OSError, ValueError) as error:
        raise MappingError(f"{where}: no mapped netlist ({error})") from error
    cells, found = cell_problems(netlist, top, written_cells(library))
    return Mapped(library, cells, problems + found, log_path, seconds)


def command(args):
    """maps the design with the written library of each flavour and proves it equal to its RTL"""
    top = args.top or os.path.splitext(os.path.basename(args.design))[0]
    failed = 0
    for flavour in args.flavours:
        library = records.library_path(args.build, flavour, args.corner)
        try:
            if not os.path.isfile(library):
                raise MappingError(f"{library}: missing")
            mapped = run(args.design, top, library, os.path.join(args.build, "yosys", f"{flavour}_{args.corner}"))
        except MappingError as error:
            print(f"exgp: {error}")
            failed += 1
            continue
        cells = ", ".join(f"{count} {kind}" for kind, count in sorted(mapped.cells.items()))
        with open(mapped.log) as handle:
            log = handle.read()
        proven = all(proof in log for proof in PROOFS)
        verdict = "proved equal to its RTL by equiv_induct and SAT" if proven else "not proved equal to its RTL"
        print(f"{flavour}: {top} mapped to {cells}; {verdict}; {len(mapped.problems)} problems; "
              f"{mapped.cpu_seconds:.2f} CPU s (log {mapped.log})")
        for problem in mapped.problems:
            print(f"exgp: {flavour}: {problem}")
        failed += bool(mapped.problems)
    return 1 if failed else 0
