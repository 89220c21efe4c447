import json
import os

import numpy as np

from . import holdout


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


def kit_median(report, corner):
    try:
        return float(report["figures"][f"kit_median_error_{corner}_plain_pct"])
    except (KeyError, TypeError, ValueError) as error:
        raise CornersError(f"signoff's report has no kit median at {corner} ({error})") from error


def markdown(corners, build, signoff_report, source):
    report = _json(signoff_report)
    out = ["# Corners", "", source, ""]
    out += ["| corner | ngspice CPU s | ngspice points | arc states | fit points per arc state | holdout points per arc "
            "state | signoff kit median % |", "|---" * 7 + "|"]
    shares = []
    for corner in corners:
        run = _json(os.path.join(build, "reports", f"run.{corner}.json"))
        if "ngspice_cpu_seconds" not in run:
            raise CornersError(f"run.{corner}.json has no ngspice CPU seconds")
        (fit_low, fit_mean, fit_high), (gate_low, gate_mean, gate_high) = points(run)
        states = sum(item["arc_states"] for item in run["cells"].values())
        out.append(f"| {corner} | {run['ngspice_cpu_seconds']:.0f} | {run['points_run'] + run['points_reused']} | "
                   f"{states} | {fit_mean:.1f} ({fit_low} to {fit_high}) | {gate_mean:.1f} ({gate_low} to {gate_high}) | "
                   f"{kit_median(report, corner):.2f} |")
        for (flavour, edge), (worst, median, count) in holdout_rows(
                os.path.join(build, "reports", f"holdout.{corner}.csv")).items():
            shares.append(f"| {corner} | {flavour} | {edge} | {count} | {worst:.3f} | {median:.3f} |")
    out += ["", "Holdout of the written tables against ngspice, as a share of the bound (5% or 2 ps):", "",
            "| corner | flavour | output edge | values | worst | median |", "|---" * 6 + "|"] + shares
    return "\n".join(out) + "\n"


def command(args):
    source = (f"Written by `python -m exgp corners` from `run.<corner>.json` and `holdout.<corner>.csv` of "
              f"`exgp run` at each corner and from signoff's `report.json`. A point is one transient or "
              f"operating point, counted once for each arc state that uses it.")
    text = markdown(args.corners, os.path.abspath(args.build),
                    os.path.join(args.build, "signoff", args.kit, "report.json"), source)
    path = os.path.join(args.build, "reports", "corners.md")
    with open(path, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 0
