import glob
import os
import pickle
import re

from . import kit
from .kit import KitError

# 2: the written data holds the kit's supply pins, and the record the digest of its model card
VERSION = 2


def folder(build, corner):
    return os.path.join(build, "cells", corner)


def library_name(flavour, corner):
    return kit.library_name(flavour, corner)


def library_path(build, flavour, corner):
    return os.path.join(build, "lib", corner, f"{library_name(flavour, corner)}.lib")


def save(build, corner, record):
    """one cell's outcome at one corner: its written data and header, or none, its misses, holdout rows and
    report entry; the library of its flavour is written from these"""
    os.makedirs(folder(build, corner), exist_ok=True)
    path = os.path.join(folder(build, corner), f"{record['cell']}.pickle")
    temporary = f"{path}.{os.getpid()}.part"
    with open(temporary, "wb") as handle:
        pickle.dump(dict(record, version=VERSION), handle)
    os.replace(temporary, path)


def load_all(build, kit_name, corner):
    """the records of every cell of the kit at the corner that the folder holds"""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder(build, corner), "*.pickle"))):
        try:
            with open(path, "rb") as handle:
                record = pickle.load(handle)
        except (OSError, pickle.UnpicklingError, EOFError, AttributeError, ImportError) as error:
            raise KitError(f"{path}: cannot read the record of an earlier run ({error}); remove it and run the "
                           f"cell again, or give another --build") from error
        if not isinstance(record, dict) or record.get("version") != VERSION or record.get("corner") != corner \
                or not {"cell", "kit", "written", "misses", "compared", "item", "run_at"} <= set(record):
            raise KitError(f"{path}: not a cell record of this exgp at {corner}; remove it and run the cell again, "
                           f"or give another --build")
        if record["kit"] == kit_name:
            found[record["cell"]] = record
    return found


def library_cells(path):
    """the cell names of a written library"""
    try:
        with open(path) as handle:
            return re.findall(r"^  cell \(([^)]+)\) \{$", handle.read(), re.M)
    except OSError as error:
        raise KitError(f"{path}: cannot read ({error})") from error


def kept(build, kit_name, corner, listed, flavours):
    """the records of earlier runs that a run of some cells keeps, those of every other cell; refused where a
    library of their flavours holds a cell with no record, since writing it again would shrink it"""
    records = load_all(build, kit_name, corner)
    for flavour in flavours:
        path = library_path(build, flavour, corner)
        if not os.path.exists(path):
            continue
        unknown = [cell for cell in library_cells(path) if cell not in records and cell not in listed]
        if unknown:
            raise KitError(f"{path} holds {', '.join(unknown)}, of which {build} has no record (an older exgp wrote "
                           f"it); run every configured cell once, or give another --build")
    return {cell: record for cell, record in records.items() if cell not in listed}


def remove_others(build, corner, kit_name, listed):
    """the records of the kit's cells that a run of the configured cells no longer holds, read or not, since a run
    of the configured cells replaces them whatever an earlier exgp wrote"""
    for path in glob.glob(os.path.join(folder(build, corner), "*.pickle")):
        cell = os.path.basename(path)[:-len(".pickle")]
        if cell not in listed and kit.is_cell(cell) and kit.kit_of(cell) == kit_name:
            os.remove(path)
