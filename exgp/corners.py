import json
import os

import numpy as np

from . import holdout
from .kit import KitError, flavour_of


class CornersError(Exception):
    pass


def _json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise CornersError(f"{path}: cannot read ({error})") from error


def holdout_rows(path):
    """worst and median table share per flavour and output edge"""
    groups = {}
    for row in holdout.read_csv(path):
        groups.setdefault((row["flavour"], row["edge"]), []).append(float(row["table_share"]))
    return {key: (max(values), float(np.median(values)), len(values)) for key, values in sorted(groups.items())}


def points(run):
    """fit and holdout points per arc state, as (least, mean, largest)"""
    fit, gate = [], []
    for cell, item in run.get("cells", {}).items():
        try:
            fit += list(item["fit_points"].values())
            gate += list(item["holdout_points"].values())
        except (KeyError, AttributeError) as error:
            raise CornersError(f"cell {cell} of the run report has no point counts ({error})") from error
    if not fit or not gate:
        raise CornersError("the run report counts no points")
    return [(min(values), sum(values) / len(values), max(values)) for values in (fit, gate)]


def _mean(values):
    return f"{sum(values) / len(values):.1f}" if values else "none"


def modes(run, corner):
    """per flavour: arc states first in transfer, those that passed, and fit and holdout points per arc state
    of the ones that stayed in transfer, fell back (all fit points, the new ones, and both holdouts) and were in
    reference mode from the start"""
    try:
        states = run["arc_state_modes"]
        holdout_points = {name: count for item in run["cells"].values()
                          for name, count in item["holdout_points"].items()}
    except (KeyError, AttributeError, TypeError) as error:
        raise CornersError(f"run.{corner}.json has no modes per arc state ({error})") from error
    flavours = {}
    for name, entry in states.items():
        try:
            flavour = flavour_of(name.split("/")[0])
            kind = ("transfer" if entry["final"] == "transfer" else "fallback") if entry["first"] == "transfer" \
                else "reference"
            row = flavours.setdefault(flavour, {"transfer": [], "fallback": [], "reference": []})
            held = holdout_points.get(name, 0) + entry["transfer_holdout_points"]
            row[kind].append((entry["fit_points"], entry["new_fit_points"], held))
        except (KeyError, TypeError, KitError) as error:
            raise CornersError(f"run.{corner}.json: arc state {name} has no complete mode entry ({error})") from error
    return flavours


def transfer_rows(corner, run, reference_run):
    """one row per flavour: the transfer pass rate, points per arc state in each mode, and the ngspice CPU
    seconds of the distinct points the flavour used, beside those of a reference-mode run of the same arc states"""
    rows = []
    cpu = run.get("ngspice_cpu_seconds_by_flavour")
    if not isinstance(cpu, dict):
        raise CornersError(f"run.{corner}.json has no ngspice CPU seconds by flavour")
    for flavour, kinds in sorted(modes(run, corner).items()):
        tried = len(kinds["transfer"]) + len(kinds["fallback"])
        rate = f"{len(kinds['transfer'])} of {tried}" if tried else "not tried"

        def points(kind, new=False):
            entries = kinds[kind]
            if not entries:
                return "none"
            fresh = f" ({_mean([entry[1] for entry in entries])} new)" if new else ""
            return f"{_mean([entry[0] for entry in entries])}{fresh} + {_mean([entry[2] for entry in entries])}"
        if flavour not in cpu:
            raise CornersError(f"run.{corner}.json has no ngspice CPU seconds of flavour {flavour}")
        if reference_run is None:
            against = "no reference-mode run given"
        else:
            other = reference_run.get("ngspice_cpu_seconds_by_flavour", {})
            if flavour not in other:
                raise CornersError(f"the reference-mode run at {corner} has no ngspice CPU seconds of {flavour}")
            against = f"{other[flavour]:.0f}"
        rows.append(f"| {corner} | {flavour} | {rate} | {points('transfer')} | {points('fallback', True)} | {points('reference')} | "
                    f"{cpu[flavour]:.0f} | {against} |")
    return rows


def left_out(report, corner):
    """the corner has no library in signoff's run: its liberty item CORNER/present is open or failed"""
    try:
        items = report["checks"]["liberty"]["items"]
        return any(item["name"] == f"{corner}/present" and item["status"] != "pass" for item in items)
    except (KeyError, TypeError) as error:
        raise CornersError(f"signoff's report has no liberty items ({error})") from error


def kit_median(report, corner):
    """signoff's median error against the kit's tables at the corner, of plain or of extracted netlists, or None
    at a corner left out whole"""
    try:
        figures = report["figures"]
        found = [float(figures[name]) for name in (f"kit_median_error_{corner}_plain_pct",
                                                   f"kit_median_error_{corner}_extracted_pct") if name in figures]
    except (KeyError, TypeError, ValueError) as error:
        raise CornersError(f"signoff's report has no kit median at {corner} ({error})") from error
    if not found and left_out(report, corner):
        return None
    if len(found) != 1:
        raise CornersError(f"signoff's report has {len(found)} kit medians at {corner}, not one")
    return found[0]


def median_text(median):
    return "left out (signoff/pending)" if median is None else f"{median:.2f}"


def markdown(corners, build, signoff_report, source, reference_runs=None):
    """the table across corners from the run reports, with signoff's kit median where its report is there"""
    report = _json(signoff_report) if os.path.exists(signoff_report) else None
    transfers = []
    out = ["# Corners", "", source, ""]
    if report is None:
        out += [f"signoff's report {signoff_report} is not there, so the kit median is not given.", ""]
    columns = 7 if report is not None else 6
    out += ["| corner | ngspice CPU s | ngspice points | arc states | fit points per arc state | holdout points per arc "
            "state |" + (" signoff kit median % |" if report is not None else ""), "|---" * columns + "|"]
    shares = []
    for corner in corners:
        run = _json(os.path.join(build, "reports", f"run.{corner}.json"))
        if "ngspice_cpu_seconds" not in run:
            raise CornersError(f"run.{corner}.json has no ngspice CPU seconds")
        (fit_low, fit_mean, fit_high), (gate_low, gate_mean, gate_high) = points(run)
        states = sum(item["arc_states"] for item in run["cells"].values())
        out.append(f"| {corner} | {run['ngspice_cpu_seconds']:.0f} | {run['points_run'] + run['points_reused']} | "
                   f"{states} | {fit_mean:.1f} ({fit_low} to {fit_high}) | {gate_mean:.1f} ({gate_low} to {gate_high}) |"
                   + (f" {median_text(kit_median(report, corner))} |" if report is not None else ""))
        reference_run = (_json(os.path.join(reference_runs, f"run.{corner}.json")) if reference_runs else None)
        transfers += transfer_rows(corner, run, reference_run)
        for (flavour, edge), (worst, median, count) in holdout_rows(
                os.path.join(build, "reports", f"holdout.{corner}.csv")).items():
            shares.append(f"| {corner} | {flavour} | {edge} | {count} | {worst:.3f} | {median:.3f} |")
    out += ["", "Transfer per flavour and corner: arc states that passed in transfer mode of those that tried it, "
            "then fit + holdout points per arc state that stayed in transfer, fell back to reference mode (with "
            "the fit points run anew) and were in reference mode from the start, and the ngspice CPU seconds of "
            "the distinct points that the flavour's cells used, as first simulated, beside a reference-mode run "
            "of the same arc states:", "",
            "| corner | flavour | transfer passed | transfer points | fallback points | reference points | "
            "ngspice CPU s | reference-mode run CPU s |", "|---" * 8 + "|"] + transfers
    out += ["", "Holdout of the written tables against ngspice, as a share of the bound (5% or 2 ps):", "",
            "| corner | flavour | output edge | values | worst | median |", "|---" * 6 + "|"] + shares
    return "\n".join(out) + "\n"


def command(args):
    source = ("Written by `python -m exgp corners` from `run.<corner>.json` and `holdout.<corner>.csv` of `exgp run` "
              "at each corner and, where signoff has run, from its `report.json`. A point is one transient or "
              "operating point, counted once for each arc state that uses it.")
    if args.reference_runs:
        source += (f" The reference-mode CPU seconds are those of `run.<corner>.json` in "
                   f"{args.reference_runs}.")
    report = args.report or os.path.join(args.build, "signoff", args.kit, "report.json")
    text = markdown(args.corners, os.path.abspath(args.build), report, source, args.reference_runs)
    path = os.path.join(args.build, "reports", "corners.md")
    with open(path, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0
