import csv
import re
import statistics
import sys
from dataclasses import dataclass

import numpy as np

REFERENCE_FIELDS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class MedianError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Position:
    cell: str
    arc: str
    index: tuple


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError) as error:
        raise MedianError(f"{where}: '{text}' is not a number") from error
    if not np.isfinite(value):
        raise MedianError(f"{where}: '{text}' is not finite")
    return value


def read_reference(path):
    """signoff's comparison with the kit, models/reference.CORNER.csv: own and kit values by position and table"""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise MedianError(f"{path}: cannot read ({error.strerror})") from error
    if not rows or rows[0] != REFERENCE_FIELDS:
        raise MedianError(f"{path}: not signoff's reference comparison")
    found = {}
    for number, row in enumerate(rows[1:], 2):
        where = f"{path} line {number}"
        if len(row) != len(REFERENCE_FIELDS):
            raise MedianError(f"{where}: garbled")
        cell, arc, _, table, index, own, kit = row
        if table not in TABLES:
            raise MedianError(f"{where}: table {table} is not a delay or transition table")
        match = re.fullmatch(r"(\d+) (\d+)", index)
        if not match:
            raise MedianError(f"{where}: index '{index}' is not two grid positions")
        values = found.setdefault(Position(cell, arc, (int(match.group(1)), int(match.group(2)))), {})
        if table in values:
            raise MedianError(f"{where}: {cell} {arc} {table} at {index} is given twice")
        kit_value = _number(kit, where)
        if kit_value == 0:
            raise MedianError(f"{where}: the kit's value is zero")
        values[table] = (_number(own, where), kit_value)
    if not found:
        raise MedianError(f"{path}: no entries")
    return found


def median_error(reference):
    """median of |own - kit| / |kit| in percent over every entry, and the entry count"""
    errors = [100.0 * abs(own - kit) / abs(kit) for values in reference.values() for own, kit in values.values()]
    return statistics.median(errors), len(errors)


def settings(config, corner):
    """the bound of the own kit comparison at a corner whose model set is not the kit's, with its reason"""
    found = config.get("kit_comparison")
    if not found or corner not in found["unlike_kit"]:
        raise MedianError(f"[kit_comparison] unlike_kit does not name {corner}, so signoff's reference check "
                          f"judges it at the specification's bound")
    return found["bound_pct"], found["unlike_kit"][corner]


def command(args):
    from .config import ConfigError, load
    try:
        bound, reason = settings(load(args.config), args.corner)
        median, count = median_error(read_reference(args.reference))
    except (MedianError, ConfigError) as error:
        print(f"exgp: {error}", file=sys.stderr)
        return 1
    verdict = "within" if median <= bound else "over"
    print(f"{args.kit} {args.corner}: kit median {median:.3f}% of {count} entries of {args.reference}, {verdict} "
          f"the bound of {bound:g}% for a corner unlike the kit ({reason})")
    return 0 if median <= bound else 1
