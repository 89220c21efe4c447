import csv
import errno
import fcntl
import json
import os
import re
import time

from . import flow, kit
from .config import check_grid, load
from .kit import Kit, KitError, check_names


class BuildError(Exception):
    pass


def load_config(path):
    return load(path)


def cell_names(config, names=None):
    """the full names of the cells given, or of [run] cells, each name without its flavour in every flavour of
    [run] flavours"""
    run = config["run"]
    return kit.cell_names(run["kit"], names or run["cells"], run["flavours"])


def sample_cells(config, names=None):
    """the sample's cells, or those of them given, and of these the ones whose kind [run] cells does not name yet,
    each with the reason and check of its leave-out"""
    sample = config["sample"]["cells"]
    listed = cell_names(config, names) if names else list(sample)
    outside = [cell for cell in listed if cell not in sample]
    if outside:
        raise KitError(f"{outside[0]} is not a cell of [sample] cells")
    built = set(cell_names(config))
    unbuilt = {cell: ("not characterised yet", f"exgp run --sample: [run] cells does not name {kit.kind_of(cell)}")
               for cell in listed if cell not in built}
    return listed, unbuilt


def omitted(config):
    entries = config.get("omit", [])
    for entry in entries:
        for key in ("name", "error", "check"):
            if not entry.get(key):
                raise KitError(f"omit entry {entry}: {key} missing")
    return {entry["name"]: entry for entry in entries}


def pending_rows(text):
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise KitError(f"pending line {number} does not read as a key and a reason: {line}")
        rows[parts[0]] = parts[1].strip()
    return rows


def listing_problems(misses, written, rows, kit_name, corner):
    """every part left out stands in the pending list with its measured error, and no written cell does"""
    problems = []
    whole = f"{kit_name}:liberty:{corner}/present"
    for part, error, check in misses:
        key = f"{kit_name}:liberty:{part.split('/')[0]}/{corner}/present"
        # a corner left out whole carries the errors of its parts in its own row, and signoff refuses a cell's
        # row at a corner that has no library
        if key not in rows and whole in rows:
            key = whole
        if key not in rows:
            problems.append(f"{part} is left out with {error} ({check}), but {key} is not in the pending list")
        elif error not in rows[key]:
            problems.append(f"{key} does not give the measured error of {part}: {error}")
    for cell in written:
        key = f"{kit_name}:liberty:{cell}/{corner}/present"
        if key in rows:
            problems.append(f"{key} is in the pending list, but {cell} was written")
    return problems


def read_misses(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error})") from error
    if not rows or rows[0] != ["part", "error", "check"]:
        raise KitError(f"{path}: not a list of leave-outs")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != 3 or not all(row):
            raise KitError(f"{path} line {number}: garbled")
    return [tuple(row) for row in rows[1:]]


def read_pending_name(path):
    """the name under which the pending list holds a run's leave-outs: its kit, or the CI configuration's for a run
    of the sample"""
    try:
        with open(path) as handle:
            name = json.load(handle)["pending_name"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"{path}: cannot read the name of the run's pending rows ({error})") from error
    if not isinstance(name, str) or not re.fullmatch(r"[\w-]+", name):
        raise KitError(f"{path}: the name of the run's pending rows is not a name: {name!r}")
    return name


def read_written(path):
    try:
        with open(path) as handle:
            written = json.load(handle)["written"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"{path}: cannot read the written cells ({error})") from error
    if not isinstance(written, list):
        raise KitError(f"{path}: the written cells are not a list")
    return written


# the build folder

LOCK = ".exgp.lock"
# the kit whose runs a build folder holds, since its reports and models are named by corner alone
KIT_MARK = ".exgp.kit"
_held = []


def bind(build, kit_name):
    """a build folder serves one kit: the first command that writes for a kit marks it, and a command of another
    kit is refused"""
    path = os.path.join(build, KIT_MARK)
    try:
        with open(path) as handle:
            found = handle.read().strip()
    except FileNotFoundError:
        found = None
    except OSError as error:
        raise BuildError(f"{path}: cannot read ({error.strerror})") from error
    if found is None:
        with open(path, "w") as handle:
            handle.write(kit_name + "\n")
    elif found != kit_name:
        raise BuildError(f"the build folder {build} holds the runs of kit {found}; give kit {kit_name} a build folder "
                         f"of its own with --build")


def claim(build, command, kit_name=None):
    """the build folder, made and written to once, and held for this command alone; the lock goes with the
    process, so a run that died leaves none behind"""
    if any(path == build for path, _ in _held):
        if kit_name:
            bind(build, kit_name)
        return build
    try:
        os.makedirs(build, exist_ok=True)
        probe = os.path.join(build, f".exgp.probe.{os.getpid()}")
        with open(probe, "w"):
            pass
        os.remove(probe)
        handle = open(os.path.join(build, LOCK), "a+")
    except OSError as error:
        reason = error.strerror or str(error)
        raise BuildError(f"the build folder {build} cannot be written ({reason}); give a writable one with --build")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except OSError as error:
        if error.errno not in (errno.EAGAIN, errno.EACCES):
            raise BuildError(f"the build folder {build} cannot be locked ({error.strerror})") from error
        handle.seek(0)
        holder = handle.read().strip() or "another exgp command"
        handle.close()
        raise BuildError(f"the build folder {build} is held by {holder}; wait for it to end or give another --build")
    handle.seek(0)
    handle.truncate()
    handle.write(f"process {os.getpid()} running exgp {command} since {time.strftime('%Y-%m-%d %H:%M:%S')}\n")
    handle.flush()
    _held.append((build, handle))
    if kit_name:
        bind(build, kit_name)
    return build


def release():
    while _held:
        _, handle = _held.pop()
        handle.truncate(0)
        handle.close()


def start(args, config, omit, failures=None, cells=None):
    """cells, logic, pin capacitance and S0 of the cells given, or else of --cells or [run] cells; a cell that fails
    stops the command, or with failures given is entered there and left out"""
    check_names(args.kit, args.corner)
    if args.kit != config["run"]["kit"]:
        raise KitError(f"--kit {args.kit} is not the kit of {args.config}, {config['run']['kit']}")
    view = Kit(args.kit, args.corner, headers=config["headers"][args.corner])
    cells = cell_names(config, args.cells) if cells is None else cell_names(config, cells) if cells else []

    # grids, plan positions and the headers of every library, before any ngspice run
    views = [view.cell(cell) for cell in cells if cell not in omit]
    flavours = sorted({item.flavour for item in views} | prior_flavours(config, args.corner, views))
    references = [view.cell(view.reference_cell(flavour)) for flavour in flavours]
    check_grid(config, args.config, views + references)
    for flavour in sorted({item.flavour for item in views}):
        view.check_library(flavour, [item.name for item in views + references if item.flavour == flavour])

    build = claim(os.path.abspath(args.build), getattr(args, "command", "run"), args.kit)
    os.makedirs(os.path.join(build, "reports"), exist_ok=True)
    runner = view.runner(build, config["run"].get("workers") or None, args.corner)

    # every load axis reaches down to the smallest first load of the configuration's grids, which lies below one
    # input of every written pin
    floor = min(view.cell(cell).index_2[0] for cell in cell_names(config))
    for item in views + references:
        item.load_floor = floor

    wanted = [cell for cell in cells if cell not in omit]
    references = [item.name for item in references]
    setups = flow.prepare(view, sorted(set(wanted) | set(references), key=(wanted + references).index), build)
    flow.characterise_logic(runner, setups)
    flow.pin_capacitance(runner, setups, config)
    effort_slews = {}
    for reference in references:
        setup = setups[reference]
        if not setup.failure:
            found = flow.effort_slew(runner, setup, config)
            if found is not None:
                effort_slews[setup.view.flavour] = found
    grids = {setups[reference].view.flavour: setups[reference].view.index_1 for reference in references}
    flow.written_capacitance(runner, setups, effort_slews, config, grids)
    for cell, setup in setups.items():
        if not setup.failure and setup.view.flavour not in effort_slews:
            setup.failure = f"{cell}: no S0, because {view.reference_cell(setup.view.flavour)} failed"

    failed = {cell: setups[cell].failure for cell in wanted if setups[cell].failure}
    if failed and failures is None:
        raise flow.FlowError(next(iter(failed.values())))
    if failures is not None:
        failures.update(failed)
    return view, build, runner, setups, {cell: setups[cell] for cell in wanted if cell not in failed}, effort_slews


def prior_flavours(config, corner, views):
    """the flavours at this corner whose models are the priors of a transfer of the given cells; their
    inverters give the tau of the transfer's slew ratio"""
    if corner != kit.reference_corner(config["run"]["kit"]):
        return set()
    choices = config["transfer"]["choice"][corner]
    if any(choices[view.flavour] != "reference" for view in views):
        return {config["run"]["reference_flavour"]}
    return set()
