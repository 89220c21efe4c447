"""the choice of the gate's bias score, on a development set measured directly at one corner with its own seed,
scored on the models of the run's first round at that corner"""
import csv
import os

import numpy as np

from . import bias, characterise, flow, holdout, plan, spice, startup
from .kit import reference_corner

METHODS = ("centres", "spread") + bias.SCORES + ("acceptance", "spread_four")
# whole gates: the one before the bias-ranked points, and the one with each score
GATES = {"gate with four spread points": ("centres", "spread_four"),
         **{f"gate with {score}": ("centres", "spread", score) for score in bias.SCORES}}


def dev_points(index_1, index_2, used, settings):
    """every grid point and cell centre of the written grid that the plan did not use, so that every gate
    candidate is measured, and random points off the grid with the study's own seed, half of them in the last
    slew interval"""
    return holdout.merge([
        holdout.dense_points(index_1, index_2, used),
        holdout.acceptance_points(index_1, index_2, settings["random_points"], settings["dev_seed"]),
        plan.random_points(index_1, index_2, settings["random_points_last_slew"], settings["dev_seed"] + 1, "dev",
                           lowest_slew=index_1[-2])])


def chosen_points(models, rows, data, index_1, index_2, settings):
    """the gate's points of one arc state by method: the two last-slew centres, the spread-ranked points, and
    the bias-ranked points of each score"""
    used = {holdout._key(row[0].slew, row[0].load) for row in rows}
    points = holdout.gate_points(models, index_1, index_2, used, settings["spread_points"])
    chosen = {"centres": points[:2], "spread": points[2:],
              "spread_four": holdout.gate_points(models, index_1, index_2, used, 2 * settings["spread_points"])[2:]}
    for score in bias.SCORES:
        scorer = characterise.bias_scorer(models, rows, data[score], index_1, index_2, settings, score)
        with_bias = holdout.gate_points(models, index_1, index_2, used, settings["spread_points"],
                                        settings["bias_points"], scorer)
        chosen[score] = [point for point in with_bias if point.role == "gate bias"]
    chosen["acceptance"] = [point for point in holdout.acceptance_points(index_1, index_2, settings["random_points"],
                                                                          settings["dev_seed"])
                            if holdout._key(point.slew, point.load) not in used]
    return chosen


def arc_figures(name, chosen, shares, mode, worst_text=""):
    """per method: points run, the largest share among them, whether one of them misses; with the worst share
    of the whole development set"""
    if not shares:
        raise flow.FlowError(f"{name}: no development point")
    worst_key = max(shares, key=lambda key: (shares[key], key))
    figures = {"arc": name, "mode": mode, "dev_points": len(shares), "worst": shares[worst_key],
               "worst_at": worst_key, "worst_text": worst_text}
    for method, points in chosen.items():
        keys = [holdout._key(point.slew, point.load) for point in points]
        missing = [key for key in keys if key not in shares]
        if missing:
            raise flow.FlowError(f"{name}: the {method} point at {missing[0][0]:g} ps, {missing[0][1]:g} fF is not "
                                 f"in the development set")
        largest = max((shares[key] for key in keys), default=0.0)
        figures[method] = {"points": len(keys), "largest": largest, "found": largest > 1}
    return figures


def summary(figures):
    """per method, and per whole gate, over every arc state: points run, arc states whose development set misses,
    those found, and found per point run"""
    missed = [item for item in figures if item["worst"] > 1]
    rows = []
    for method in METHODS:
        points = sum(item[method]["points"] for item in figures)
        found = sum(1 for item in missed if item[method]["found"])
        capture = float(np.mean([item[method]["largest"] / item["worst"] for item in figures])) if figures else 0.0
        rows.append({"method": method, "points": points, "missed": len(missed), "found": found,
                     "per_point": found / points if points else 0.0, "capture": capture})
    for gate, methods in GATES.items():
        points = sum(item[method]["points"] for item in figures for method in methods)
        found = sum(1 for item in missed if any(item[method]["found"] for method in methods))
        capture = float(np.mean([max(item[method]["largest"] for method in methods) / item["worst"]
                                 for item in figures])) if figures else 0.0
        rows.append({"method": gate, "points": points, "missed": len(missed), "found": found,
                     "per_point": found / points if points else 0.0, "capture": capture})
    return rows


def unmatched(figures, score):
    """the arc states whose miss the acceptance points find and the gate's points with this bias score do not"""
    gate = ("centres", "spread", score)
    return [item["arc"] for item in figures
            if item["acceptance"]["found"] and not any(item[method]["found"] for method in gate)]


def choose(rows):
    """the bias score that finds more misses per point run, then the larger mean capture; the acceptance points
    are reported beside them and are not a candidate"""
    candidates = [row for row in rows if row["method"] in bias.SCORES]
    if len(candidates) != len(bias.SCORES):
        raise flow.FlowError("the study did not score every bias score")
    return max(candidates, key=lambda row: (row["per_point"], row["capture"], row["method"]))["method"]


def markdown(corner, rows, choice, watched, missed_by_gate, command):
    out = [f"# Bias study at {corner}", "",
           f"Written by `{command}`. Each arc state's model of the run's first round, fitted as the run fits "
           f"it, is compared with direct runs at every grid point and cell centre of its written grid that the "
           f"plan did not use, and at random points off the grid drawn with the study's own seed. A method finds "
           f"an arc state's miss when one of its points is over the bound. Capture is the largest share at the "
           f"method's points over the arc state's worst share, averaged over the arc states. The acceptance "
           f"points are drawn with the study's seed and are not a candidate.", "",
           "| method | points run | arc states that miss | found | found per point run | mean capture |",
           "|---" * 6 + "|"]
    for row in rows:
        out.append(f"| {row['method']} | {row['points']} | {row['missed']} | {row['found']} | "
                   f"{row['per_point']:.4f} | {row['capture']:.3f} |")
    out += ["", f"Choice: {choice}.", ""]
    out.append(f"Misses that the acceptance points find and the gate with {choice} does not: "
               f"{', '.join(missed_by_gate) or 'none'}.")
    out.append("")
    for item in watched:
        out.append(f"- {item['arc']} ({item['mode']}): {item['worst_text']}, {item['worst']:.3f} of the bound; " +
                   ", ".join(
                       f"{method} {item[method]['largest']:.3f}" for method in METHODS))
    return "\n".join(out) + "\n"


def run(args, config):
    """the models of the run's first round at the corner, refitted as the run fits them (the transfer where the
    configuration sends a flavour to it, its priors from the run at TT), scored on the development set"""
    corner = args.corner
    build = os.path.abspath(args.build)
    settings = dict(config["holdout"], **config["study"]["bias"])
    _, _, runner, _, cells, effort_slews = startup.start(args, config, {})
    priors, taus = {}, {}
    if any(characterise.prior_source(config, corner, setup.view.flavour) for setup in cells.values()):
        reference = reference_corner(config["run"]["kit"])
        saved = characterise.load_models(build, reference)
        priors = saved["models"]
        taus = {(flavour, reference): tau for flavour, tau in saved["taus"].items()}
    modes = characterise.first_modes(config, corner, cells, priors)
    results = characterise.fit_cells(runner, cells, modes, effort_slews, priors, taus, config, {}, corner,
                                     bias.SCORES)

    # development set on each cell's written grid
    def points_of(cell, arc):
        result = results[cell]
        used = {holdout._key(p.slew, p.load) for p in result.plans[arc.name]}
        return dev_points(result.index_1, result.index_2, used, settings)
    dev, failures, cpu = flow.measure_points(runner, cells, points_of, config, "dev")
    if failures:
        raise flow.FlowError(f"development set: {len(failures)} arc states with failed points, first "
                             f"{next(iter(failures))}")

    # the run gives every side state of a pin and sense the points that any of them chose
    figures = []
    for cell, result in results.items():
        for arcs in characterise.pin_groups(result.setup).values():
            arcs = [arc for arc in arcs if arc.name in result.models_of]
            chosen = {arc.name: chosen_points(result.models_of[arc.name], result.rows[arc.name],
                                              result.bias_data[arc.name], result.index_1, result.index_2, settings)
                      for arc in arcs}
            shared = {method: holdout.merge([chosen[arc.name][method] for arc in arcs]) for method in METHODS}
            for arc in arcs:
                models = result.models_of[arc.name]
                tables = characterise.arc_tables(arc, models, *np.meshgrid(result.index_1, result.index_2,
                                                                             indexing="ij"))
                compared = holdout.compare(arc.name, models, tables, result.index_1, result.index_2,
                                           dev[cell][arc.name])
                shares = {}
                for item in compared:
                    key = holdout._key(item.slew, item.load)
                    shares[key] = max(shares.get(key, 0.0), item.share)
                figures.append(arc_figures(f"{arc.name}/{corner}", shared, shares, modes[arc.name],
                                           holdout.worst(compared).describe()))
    spice.close_all()

    table = summary(figures)
    choice = choose(table)
    watched = [item for item in figures if item["worst"] > 1]
    folder = os.path.join(build, "reports")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"bias_study.{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "mode", "dev_points", "worst", "worst_slew_ps", "worst_load_ff", "worst_value"]
                        + [f"{method}_{field}" for method in METHODS for field in ("points", "largest", "found")])
        for item in figures:
            writer.writerow([item["arc"], item["mode"], item["dev_points"], f"{item['worst']:.4f}",
                             f"{item['worst_at'][0]:g}", f"{item['worst_at'][1]:g}", item["worst_text"]]
                            + [value for method in METHODS for value in (
                                item[method]["points"], f"{item[method]['largest']:.4f}", int(item[method]["found"]))])
    command = f"python -m exgp study --bias --kit {args.kit} --corner {corner}"
    with open(os.path.join(folder, f"bias_study.{corner}.md"), "w") as handle:
        handle.write(markdown(corner, table, choice, watched, unmatched(figures, choice), command))
    return table, choice, watched, unmatched(figures, choice), sum(value[0] for value in cpu.values())
