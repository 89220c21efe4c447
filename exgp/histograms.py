import csv
import os

import numpy as np

from . import fit, holdout
from .kit import KitError, flavour_of

EDGES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


class HistogramError(Exception):
    pass


def _plot(path, values, title, label):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(values, bins=_edges(values))
    axes.set_title(title, fontsize=10)
    axes.set_xlabel(label)
    axes.set_ylabel("values")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def _edges(values):
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 1e-9:
        low, high = low - 0.5, high + 0.5
    return np.linspace(low, high, 21)


def _write(folder, stem, groups, label, unit):
    """one PNG and one CSV per group, and the worst and median magnitude of each"""
    lines = []
    for (flavour, edge), values in sorted(groups.items()):
        values = np.asarray(values, dtype=float)
        counts, edges = np.histogram(values, bins=_edges(values))
        base = os.path.join(folder, f"{stem}.{flavour}.{edge}")
        with open(base + ".csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["low", "high", "count"])
            for low, high, count in zip(edges[:-1], edges[1:], counts):
                writer.writerow([f"{low:.4f}", f"{high:.4f}", int(count)])
        _plot(base + ".png", values, f"{stem} {flavour} {edge}, {len(values)} values", label)
        magnitude = np.abs(values)
        lines.append((flavour, edge, len(values), float(magnitude.max()), float(np.median(magnitude)), unit))
    return lines


def _summary(folder, stem, lines):
    with open(os.path.join(folder, f"{stem}.summary.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["flavour", "edge", "values", "worst", "median", "unit"])
        for line in lines:
            writer.writerow([line[0], line[1], line[2], f"{line[3]:.4f}", f"{line[4]:.4f}", line[5]])


def holdout_set(path, folder, corner):
    """errors of the written tables against direct runs at the holdout points, as a share of the bound"""
    rows = holdout.read_csv(path)
    os.makedirs(folder, exist_ok=True)
    groups = {}
    for row in rows:
        ngspice, table = float(row["ngspice_ps"]), float(row["table_ps"])
        signed = (table - ngspice) / fit.bound(ngspice)
        groups.setdefault((row["flavour"], row["edge"]), []).append(signed)
    lines = _write(folder, f"holdout.{corner}", groups, "table error / bound (5% or 2 ps)", "share of bound")
    _summary(folder, f"holdout.{corner}", lines)
    return lines


def reference_set(path, folder, corner):
    """signoff's comparison of the written tables with the kit's, in percent of the kit's value and as a share of
    the bound at the kit's value"""
    groups, shares = {}, {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            for number, row in enumerate(reader, 2):
                try:
                    edge = EDGES[row["table"]]
                    own, kit = float(row["own_ps"]), float(row["kit_ps"])
                    flavour = flavour_of(row["cell"])
                except (KeyError, TypeError, ValueError, KitError) as error:
                    raise HistogramError(f"{path} line {number}: cannot read ({error})") from error
                if kit == 0:
                    raise HistogramError(f"{path} line {number}: kit value is zero")
                groups.setdefault((flavour, edge), []).append(100.0 * (own - kit) / abs(kit))
                shares.setdefault((flavour, edge), []).append((own - kit) / fit.bound(kit))
    except OSError as error:
        raise HistogramError(f"{path}: cannot read ({error})") from error
    if not groups:
        raise HistogramError(f"{path}: no value")
    os.makedirs(folder, exist_ok=True)
    lines = _write(folder, f"reference.{corner}", groups, "own table against the kit's, %", "%")
    _summary(folder, f"reference.{corner}", lines)
    share_lines = _write(folder, f"reference.{corner}.share", shares, "(own - kit) / bound (5% or 2 ps)",
                         "share of bound")
    _summary(folder, f"reference.{corner}.share", share_lines)
    for line, share in zip(lines, share_lines):
        print(f"kit comparison {line[0]} {line[1]}: {line[2]} values, worst {line[3]:.2f}% or {share[3]:.3f} of the "
              f"bound, median {line[4]:.2f}% or {share[4]:.3f} of the bound")
    for flavour in sorted({flavour for flavour, _ in groups}):
        values = np.abs(np.concatenate([groups[key] for key in groups if key[0] == flavour]))
        share = np.abs(np.concatenate([shares[key] for key in shares if key[0] == flavour]))
        print(f"kit comparison {flavour} both edges: {len(values)} values, median {float(np.median(values)):.2f}% "
              f"or {float(np.median(share)):.3f} of the bound")
    return 0
