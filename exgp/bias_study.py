"""the choice of the gate's bias score and of the [[fallback]] entries on the choosing half of a development set
measured directly at one corner with its own seed, scored on the models of the run's first round at that corner;
on the held-out half the mode verdict and the gate's recall, and the recall on planted biases"""
import csv
import os

from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import bias, characterise, flow, holdout, plan, recall, spice, split, startup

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
    out = [f"# Bias study at {corner}, choosing half", "",
           f"Written by `{command}`. The arc states are those of the choosing half of the split by cell "
           f"(`[study.recall] split_seed`); the held-out half is in the recall report of the same corner. Each arc "
           f"state's model of the run's first round, fitted as the run fits it with no [[fallback]] entry, is "
           f"compared with direct runs at every grid point and cell centre of its written grid that the "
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


def gate_methods(score):
    """the methods whose points make the run's gate with this bias score"""
    return ("centres", "spread", score)


def run_flagged(group, score, accepted_here):
    """per arc state of one pin and sense: whether the run's gate flags it, from the figures of the points that
    the side states share; the acceptance points count where the run adds them, on the acceptance sample and
    on a pin and sense with a transfer arc state whose worst gate point used more than half of the bound"""
    gate = gate_methods(score)
    near = any(item["mode"] == "transfer" and max(item[method]["largest"] for method in gate) > 0.5 for item in group)
    with_acceptance = accepted_here or near
    return {item["arc"]: any(item[method]["found"] for method in gate) or (with_acceptance and
                                                                          item["acceptance"]["found"])
            for item in group}


def verdicts(figures, half=split.HELD_OUT):
    """per flavour with transfer arc states on that half: arc states over the bound in transfer mode after the
    gate's fallback, and in reference mode with the fixed plan on the same arc states"""
    out = {}
    for item in figures:
        if item["mode"] != "transfer" or item["half"] != half:
            continue
        entry = out.setdefault(item["flavour"], {"judged": 0, "transfer": 0, "reference": 0})
        entry["judged"] += 1
        final = item["reference_worst"] if item["flagged"] else item["worst"]
        entry["transfer"] += final > 1
        entry["reference"] += item["reference_worst"] > 1
    for entry in out.values():
        entry["verdict"] = recall.verdict(entry["transfer"], entry["reference"])
    return out


def held_out(figures, half=split.HELD_OUT):
    """per mode: the arc states of that half judged, those over the bound, and those the gate flagged"""
    modes = sorted({item["mode"] for item in figures})
    return {mode: recall.held_out_recall([(item["worst"], item["flagged"]) for item in figures
                                          if item["mode"] == mode and item["half"] == half]) for mode in modes}


def fallback_entries(figures):
    """the transfer arc states over the bound on the development set; those of the choosing half are the study's
    choice, those of the held-out half are misses like any other and run in reference mode too"""
    return [item for item in figures if item["mode"] == "transfer" and item["worst"] > 1]


PLANTED_GATES = {"today's gate": (None, False), "four bias-ranked points": (4, False),
                 "today's gate with the acceptance points": (None, True)}


def planted_tasks(results, dev, halves_of, settings, score, sample, corner):
    """one task per grid cell of each held-out arc state that the sample names"""
    tasks = []
    gates = {gate: (settings["bias_points"] if count is None else count, acceptance)
             for gate, (count, acceptance) in PLANTED_GATES.items()}
    for cell, result in results.items():
        if halves_of[cell] != split.HELD_OUT:
            continue
        view = result.setup.view
        for arc in result.setup.logic.arcs:
            if characterise.generic(arc.name) not in sample or arc.name not in result.tasks:
                continue
            used = {holdout._key(p.slew, p.load) for p in result.plans[arc.name]}
            acceptance = [point for point in holdout.acceptance_points(result.index_1, result.index_2,
                                                                       settings["random_points"], settings["dev_seed"])
                          if holdout._key(point.slew, point.load) not in used]
            for i in range(len(view.index_1) - 1):
                for j in range(len(view.index_2) - 1):
                    tasks.append((f"{arc.name}/{corner}", (i, j), result.tasks[arc.name], result.rows[arc.name],
                                  dev[cell][arc.name], (view.index_1, view.index_2), result.index_1, result.index_2,
                                  used, settings, score, acceptance, gates))
    return tasks


def _planted(task):
    return recall.planted_case(task)


def recall_markdown(kit, corner, halves_of, figures, table_choosing, table_held, choice, configured, verdict_rows,
                    recalls, planted, cpu_per_point, dev_cpu, direct_cpu, command):
    out = [f"# Gate recall, {kit} at {corner}", "",
           f"Written by `{command}`. The development set (every grid point and cell centre of each arc state's "
           f"written grid that its plan did not use, the acceptance points and more random points in the last slew "
           f"interval, drawn with the study's own seed) is split by cell with `[study.recall] split_seed`, the same "
           f"at every corner. The bias score and the [[fallback]] entries are chosen on the choosing half; the mode "
           f"verdict and the recall are judged on the held-out half. The models are those of the run's first round "
           f"with no [[fallback]] entry, fitted as the run fits them from the cached plan points.", "",
           "Choosing half: " + ", ".join(sorted(cell for cell, half in halves_of.items() if half == split.CHOOSING)),
           "", "Held-out half: " + ", ".join(sorted(cell for cell, half in halves_of.items()
                                                      if half == split.HELD_OUT)), ""]
    out += [f"## Bias score, chosen on the choosing half: {choice}", "",
            f"The configuration's `[holdout] bias_score` is {configured}, and the gate below uses it.", "",
            "| method | points run | arc states that miss | found | found per point run | mean capture | "
            "on the held-out half: miss | found |", "|---" * 8 + "|"]
    held = {row["method"]: row for row in table_held}
    for row in table_choosing:
        other = held[row["method"]]
        out.append(f"| {row['method']} | {row['points']} | {row['missed']} | {row['found']} | {row['per_point']:.4f} | "
                   f"{row['capture']:.3f} | {other['missed']} | {other['found']} |")
    out += ["", "## Mode verdict on the held-out half", ""]
    if verdict_rows:
        out += ["| flavour | arc states judged | over the bound in transfer mode after the gate | "
                "over the bound in reference mode | verdict |", "|---" * 5 + "|"]
        for flavour, row in sorted(verdict_rows.items()):
            out.append(f"| {flavour} | {row['judged']} | {row['transfer']} | {row['reference']} | {row['verdict']} |")
    else:
        out.append("No flavour runs in transfer mode at this corner.")
    out += ["", "## Recall of the gate on the held-out half", "",
            "| mode | arc states judged | over the bound | flagged by the gate |", "|---" * 4 + "|"]
    for mode, row in recalls.items():
        out.append(f"| {mode} | {row['judged']} | {row['missed']} of {row['judged']} | "
                   f"{recall.recall_text(row['flagged'], row['missed'])} |")
    out += ["", "## Recall on planted biases", "",
            f"A bump of {recall.HEIGHT} times the bound, Gaussian in ln S and ln C with half a cell's width, is "
            f"added at the centre of each cell of the written grid to the cached direct values of a held-out arc "
            f"state of `[study.recall] sample`; the arc state is fitted on its plan's raised points and gated on "
            f"them. A bump that the refit holds within the bound at every development point is not counted. CPU "
            f"seconds per arc state are the gate's points times {cpu_per_point:.3f} s, this corner's mean per point "
            f"of the development set.", "",
            "| mode | gate | bumps planted | counted | flagged | recall | points per arc state | CPU s per arc "
            "state |", "|---" * 8 + "|"]
    for (mode, gate), row in planted.items():
        out.append(f"| {mode} | {gate} | {row['planted']} | {row['cases']} | {row['found']} | "
                   f"{recall.recall_text(row['found'], row['cases'])} | {row['points']:.1f} | "
                   f"{row['points'] * cpu_per_point:.1f} |")
    missing = [item for item in figures if item["worst"] > 1]
    out += ["", "## Arc states over the bound on the development set", ""]
    if not missing:
        out.append("None.")
    for item in missing:
        extra = (f"; reference mode {item['reference_worst']:.3f}" if item["mode"] == "transfer" else "")
        out.append(f"- {item['arc']} ({item['mode']}, {item['half']} half): {item['worst_text']}, "
                   f"{item['worst']:.3f} of the bound; gate {'flagged' if item['flagged'] else 'did not flag'} "
                   f"it{extra}")
    out += ["", f"Development set: {dev_cpu:.0f} ngspice CPU s counting each point as first simulated; a direct 7 by 7 "
                f"sweep of the same arc states would cost about {direct_cpu:.0f} s at the same mean per point."]
    return "\n".join(out) + "\n"


def run(args, config):
    """the models of the run's first round at the corner, refitted as the run fits them (the transfer where the
    configuration sends a flavour to it, its priors from the run at TT, and no [[fallback]] entry, since the
    study makes them), and in reference mode for every transfer arc state; all scored on the development set,
    split by cell"""
    corner = args.corner
    build = os.path.abspath(args.build)
    kit = config["run"]["kit"]
    settings = dict(config["holdout"], **config["study"]["bias"])
    score = config["holdout"]["bias_score"]
    studied = config["study"]["recall"]
    _, _, runner, _, cells, effort_slews = startup.start(args, config, {})
    halves_of = split.of_config(config)
    unlisted = dict(config, fallback=[])
    priors, taus = characterise.study_priors(config, corner, cells, build)
    modes = characterise.first_modes(unlisted, corner, cells, priors)
    results = characterise.fit_cells(runner, cells, modes, effort_slews, priors, taus, unlisted, {}, corner,
                                     bias.SCORES)
    moved = {cell: setup for cell, setup in cells.items()
             if any(modes[arc.name] == "transfer" for arc in setup.logic.arcs)}
    fixed = {}
    if moved:
        fixed = characterise.fit_cells(runner, moved, {arc.name: "reference" for setup in moved.values()
                                                       for arc in setup.logic.arcs},
                                       effort_slews, {}, {}, unlisted, {}, corner, ())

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
        split.half_of(halves_of, cell)
        for arcs in characterise.pin_groups(result.setup).values():
            arcs = [arc for arc in arcs if arc.name in result.models_of]
            chosen = {arc.name: chosen_points(result.models_of[arc.name], result.rows[arc.name],
                                              result.bias_data[arc.name], result.index_1, result.index_2, settings)
                      for arc in arcs}
            shared = {method: holdout.merge([chosen[arc.name][method] for arc in arcs]) for method in METHODS}
            group = []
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
                item = arc_figures(f"{arc.name}/{corner}", shared, shares, modes[arc.name],
                                   holdout.worst(compared).describe())
                item.update(half=halves_of[cell], flavour=result.setup.view.flavour, cell=cell)
                if modes[arc.name] == "transfer":
                    other = fixed[cell]
                    reference_used = {holdout._key(p.slew, p.load) for p in other.plans[arc.name]}
                    rows = [row for row in dev[cell][arc.name]
                            if holdout._key(row[0].slew, row[0].load) not in reference_used]
                    reference_tables = characterise.arc_tables(
                        arc, other.models_of[arc.name], *np.meshgrid(other.index_1, other.index_2, indexing="ij"))
                    fallback = holdout.worst(holdout.compare(arc.name, other.models_of[arc.name], reference_tables,
                                                             other.index_1, other.index_2, rows))
                    item.update(reference_worst=fallback.share, reference_text=fallback.describe())
                group.append(item)
            flags = run_flagged(group, score, characterise.accepted(config, corner, arcs))
            for item in group:
                item["flagged"] = flags[item["arc"]]
            figures += group

    # what the gate sees of planted biases, on the held-out arc states of the sample
    tasks = planted_tasks(results, dev, halves_of, settings, score, studied["sample"], corner)
    with ProcessPoolExecutor(max_workers=runner.workers, initializer=characterise._quiet) as pool:
        cases = list(pool.map(_planted, tasks, chunksize=2))
    spice.close_all()
    planted = {}
    for mode in sorted(set(modes.values())):
        names = {f"{name}/{corner}" for name, value in modes.items() if value == mode}
        mine = [case for case in cases if case[0] in names]
        if not mine:
            continue
        for gate, row in recall.tally(mine, PLANTED_GATES).items():
            planted[(mode, gate)] = dict(row, planted=len(mine))

    choosing = [item for item in figures if item["half"] == split.CHOOSING]
    held = [item for item in figures if item["half"] == split.HELD_OUT]
    if not choosing or not held:
        raise flow.FlowError(f"the split left a half empty: {len(choosing)} arc states choose, {len(held)} are "
                             f"held out")
    table_choosing, table_held = summary(choosing), summary(held)
    choice = choose(table_choosing)
    verdict_rows = verdicts(figures)
    recalls = held_out(figures)
    seconds = sum(value[0] for value in cpu.values())
    transients = sum(value[1] for value in cpu.values())
    per_point = 2 * seconds / transients if transients else 0.0
    direct = per_point * 49 * len(figures)

    folder = os.path.join(build, "reports")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"bias_study.{corner}.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "mode", "half", "dev_points", "worst", "worst_slew_ps", "worst_load_ff",
                         "worst_value", "flagged", "reference_worst"]
                        + [f"{method}_{field}" for method in METHODS for field in ("points", "largest", "found")])
        for item in figures:
            writer.writerow([item["arc"], item["mode"], item["half"], item["dev_points"], f"{item['worst']:.4f}",
                             f"{item['worst_at'][0]:g}", f"{item['worst_at'][1]:g}", item["worst_text"],
                             int(item["flagged"]),
                             f"{item['reference_worst']:.4f}" if "reference_worst" in item else ""]
                            + [value for method in METHODS for value in (
                                item[method]["points"], f"{item[method]['largest']:.4f}", int(item[method]["found"]))])
    command = f"python -m exgp study --bias --kit {kit} --corner {corner}"
    watched = [item for item in choosing if item["worst"] > 1]
    with open(os.path.join(folder, f"bias_study.{corner}.md"), "w") as handle:
        handle.write(markdown(corner, table_choosing, choice, watched, unmatched(choosing, choice), command))
    with open(os.path.join(folder, f"recall.{kit}.{corner}.md"), "w") as handle:
        handle.write(recall_markdown(kit, corner, halves_of, figures, table_choosing, table_held, choice, score,
                                     verdict_rows, recalls, planted, per_point, seconds, direct, command))
    return {"table": table_choosing, "choice": choice, "watched": watched,
            "missed_by_gate": unmatched(choosing, choice), "cpu": seconds, "verdicts": verdict_rows,
            "recalls": recalls, "planted": planted, "fallback": fallback_entries(figures)}


def read_figures(path, half=split.CHOOSING):
    """the arc states of one half from a bias_study.CORNER.csv, as summary takes them"""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise flow.FlowError(f"{path}: {error.strerror}") from error
    figures = []
    for number, row in enumerate(rows, 2):
        try:
            if row["half"] not in (split.CHOOSING, split.HELD_OUT):
                raise ValueError(f"half {row['half']!r}")
            if row["half"] != half:
                continue
            item = {"arc": row["arc"], "mode": row["mode"], "worst": float(row["worst"])}
            for method in METHODS:
                found = row[f"{method}_found"]
                if found not in ("0", "1"):
                    raise ValueError(f"{method}_found {found!r}")
                item[method] = {"points": int(row[f"{method}_points"]), "largest": float(row[f"{method}_largest"]),
                                "found": found == "1"}
        except (KeyError, TypeError, ValueError) as error:
            raise flow.FlowError(f"{path}: line {number} is not a row of the bias study ({error})") from error
        figures.append(item)
    if not figures:
        raise flow.FlowError(f"{path}: no arc state of the {half} half")
    return figures


def pooled_choice(paths, required=()):
    """the bias score that finds more misses per point run on the choosing halves of several corners together,
    among the scores that find every required arc state (the [[omit]] entries that a later check measured, where
    the choosing halves hold them); every score when none finds them all, which the second value says"""
    figures = [item for path in paths for item in read_figures(path)]
    table = summary(figures)
    by_arc = {item["arc"]: item for item in figures}
    present = [name for name in required if name in by_arc]
    finding = [score for score in bias.SCORES if all(by_arc[name][score]["found"] for name in present)]
    rows = [row for row in table if row["method"] in finding] if finding else table
    if finding and len(finding) < len(bias.SCORES):
        rows = rows + [dict(row, per_point=-1.0) for row in table
                       if row["method"] in bias.SCORES and row["method"] not in finding]
    return table, choose(rows), present, finding
