import hashlib
import os
import re
import subprocess

from . import kit
from .kit import Kit, KitError

# the package's own files that a run reads: its code, deck templates and scripts
PACKAGE_SUFFIXES = (".py", ".sp", ".point", ".tcl")
DIGEST_HEADING = "## Digest"


class DigestError(Exception):
    pass


def _file_digest(path):
    digest = hashlib.sha256()
    try:
        with open(path, "rb") as handle:
            for block in iter(lambda: handle.read(1 << 20), b""):
                digest.update(block)
    except OSError as error:
        raise DigestError(f"{path}: cannot read ({error.strerror})") from error
    return digest.hexdigest()


def _tree_files(root, folder, suffixes):
    found = []
    for top, folders, files in os.walk(os.path.join(root, folder)):
        folders[:] = sorted(name for name in folders if name != "__pycache__")
        found += [os.path.join(top, name) for name in sorted(files) if name.endswith(suffixes)]
    return found


def _kit_name(path, roots):
    """a kit file's path under the variable that locates it, so that the name holds on any machine"""
    for variable, root in roots.items():
        if root and os.path.realpath(path).startswith(os.path.realpath(root) + os.sep):
            return f"${variable}/" + os.path.relpath(os.path.realpath(path), os.path.realpath(root))
    return os.path.realpath(path)


def kit_files(kit_name, configuration):
    """the digest of every kit file that a run of the configuration reads, by name: the model files of each corner
    as the decks read them, and each flavour's netlist, LEF and Liberty files; an extracted netlist is the
    extraction's output, not a kit file, and is not in it"""
    found = {}
    for corner in kit.corners(kit_name):
        view = Kit(kit_name, corner, headers=configuration["headers"][corner])
        roots = view.roots
        try:
            found[f"models {kit_name} {corner}"] = view.card_digest()
            for flavour in configuration["run"]["flavours"]:
                paths = [view.lef(flavour)] + view.liberty_files(flavour)
                if "file" in view.description["netlist"]:
                    paths.append(view.netlist(flavour))
                for path in paths:
                    found.setdefault(_kit_name(path, roots), _file_digest(path))
        except KitError as error:
            raise DigestError(f"kit {kit_name} at {corner}: {error}") from error
    return found


def ngspice_version():
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60,
                              stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DigestError(f"ngspice -v cannot run ({error})") from error
    lines = [line.strip("* ").strip() for line in done.stdout.splitlines() if "ngspice-" in line]
    if done.returncode != 0 or len(lines) != 1:
        raise DigestError(f"ngspice -v gives no single version line (exit {done.returncode})")
    return lines[0]


def dependencies(root, configurations):
    """the digest of everything that the written libraries depend on, by name: the package's source, deck
    templates and scripts, pyproject.toml, configs/, the kit files that each configuration's runs read, and the
    ngspice version line"""
    found = {}
    for path in (_tree_files(root, "exgp", PACKAGE_SUFFIXES) + _tree_files(root, "configs", (".toml",))
                 + [os.path.join(root, "pyproject.toml")]):
        found[os.path.relpath(path, root)] = _file_digest(path)
    for kit_name, configuration in configurations.items():
        found.update(kit_files(kit_name, configuration))
    found["ngspice version line"] = hashlib.sha256(ngspice_version().encode()).hexdigest()
    return found


def total(found):
    digest = hashlib.sha256()
    for name in sorted(found):
        digest.update(f"{found[name]}  {name}\n".encode())
    return digest.hexdigest()


def block(found):
    """the digest section of the release report"""
    lines = [DIGEST_HEADING, "",
             "SHA-256 of each file that the written libraries depend on, and the ngspice version line; "
             "`python -m exgp digest --check reports/release.md` compares the tree with it.", "",
             "```text", f"{total(found)}  total"]
    lines += [f"{found[name]}  {name}" for name in sorted(found)]
    return "\n".join(lines + ["```", ""])


def read_block(text, where):
    """the digests of a release report's digest section; a missing section or a line that does not read fails"""
    match = re.search(r"^" + re.escape(DIGEST_HEADING) + r"\s*$.*?^```text\s*$(.*?)^```\s*$", text, re.M | re.S)
    if not match:
        raise DigestError(f"{where}: no digest section")
    found, stated = {}, None
    for number, line in enumerate(match.group(1).strip("\n").splitlines(), 1):
        parts = re.fullmatch(r"([0-9a-f]{64})  (\S.*)", line)
        if not parts:
            raise DigestError(f"{where}: digest line {number} does not read: {line!r}")
        if parts.group(2) == "total":
            stated = parts.group(1)
        elif parts.group(2) in found:
            raise DigestError(f"{where}: {parts.group(2)} is in the digest twice")
        else:
            found[parts.group(2)] = parts.group(1)
    if stated is None or stated != total(found):
        raise DigestError(f"{where}: the total does not match its lines")
    return found


def differences(recorded, current):
    """the names whose digest differs, or that only one side holds"""
    changed = [name for name in sorted(set(recorded) & set(current)) if recorded[name] != current[name]]
    added = sorted(set(current) - set(recorded))
    removed = sorted(set(recorded) - set(current))
    return ([f"{name} changed" for name in changed] + [f"{name} is new" for name in added]
            + [f"{name} is gone" for name in removed])
