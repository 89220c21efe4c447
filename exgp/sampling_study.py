"""the loop's threshold at one corner, chosen on the choosing half of the bias study's development set and judged
on the held-out half against the fixed plan: a threshold stands only where it leaves no more held-out arc states
over the bound than the fixed plan does"""
import copy
import csv
import os

import numpy as np

from . import bias_study, characterise, flow, holdout, sampling, split, startup
from .kit import flavour_of

FIXED = "fixed plan"


class StudyError(Exception):
    pass


def worst(arc, result, rows):
    """the worst share of the bound over the development rows, against the written tables of the arc state, and
    where it falls"""
    models = result.models_of[arc.name]
    tables = characterise.arc_tables(arc, models, *np.meshgrid(result.index_1, result.index_2, indexing="ij"))
    compared = holdout.compare(arc.name, models, tables, result.index_1, result.index_2, rows)
    item = holdout.worst(compared)
    return item.share, item.describe()


def misses(figures, plan_name, half):
    """the arc states of one half over the bound with a plan"""
    return sum(1 for item in figures if item["half"] == half and item[plan_name]["worst"] > 1)


def cpu(figures, plan_name, half):
    """ngspice and round-fit CPU seconds of a plan over the arc states of one half"""
    return sum(item[plan_name]["cpu"] for item in figures if item["half"] == half)


def choose(figures, candidates, half=split.CHOOSING):
    """the candidate (score, threshold) of least CPU among those that leave no more arc states of the half over
    the bound than the fixed plan and cost less CPU than it; None where none does"""
    if not any(item["half"] == half for item in figures):
        raise StudyError(f"no arc state on the {half} half")
    limit, spent = misses(figures, FIXED, half), cpu(figures, FIXED, half)
    allowed = [key for key in candidates if misses(figures, key, half) <= limit and cpu(figures, key, half) < spent]
    return min(allowed, key=lambda key: (cpu(figures, key, half), key)) if allowed else None


def stands(figures, key, half=split.HELD_OUT):
    """whether the chosen candidate leaves no more arc states of the held-out half over the bound than the fixed
    plan"""
    if key is None:
        return False
    if not any(item["half"] == half for item in figures):
        raise StudyError(f"no arc state on the {half} half")
    return misses(figures, key, half) <= misses(figures, FIXED, half)


def truncated(loop, fallback, modes, threshold, settings):
    """per arc state, the points it keeps at the threshold, its final mode, its stop and the CPU seconds of its
    round fits up to the stop, from the loop run with the least threshold; a transfer at its count limit takes the
    points of its reference-mode fallback"""
    points, final, stops, seconds = {}, dict(modes), {}, {}
    for result in loop.values():
        for name, entry in result.loop.items():
            count, stop = sampling.stop_at(entry["history"], modes[name], threshold, settings)
            points[name], stops[name] = result.plans[name][:count], stop
            seconds[name] = fit_seconds(entry["history"], count)
            if modes[name] == "transfer" and stop == sampling.LIMIT:
                other = next(item for item in fallback.values() if name in item.loop)
                history = other.loop[name]["history"]
                count, stop = sampling.stop_at(history, "reference", threshold, settings)
                points[name], stops[name], final[name] = other.plans[name][:count], stop, "reference"
                seconds[name] += fit_seconds(history, count)
    return points, final, stops, seconds


def fit_seconds(history, count):
    """the CPU seconds of the round fits up to the decision that stopped at count points"""
    total = 0.0
    for entry in history:
        total += entry[2]
        if entry[0] >= count:
            break
    return total


def flagged(result, corner):
    """the arc states of a processed cell whose gate share is over the bound"""
    return {name.rsplit("/", 1)[0] for name, item in result.gate.items() if item.share > 1}


def label(key):
    return FIXED if key == FIXED else f"{key[0]} {key[1]:g}"


def nearest(figures, candidates, form, half=split.CHOOSING):
    """the candidate of one score nearest the fixed plan on a half: the fewest arc states over the bound, then the
    least CPU"""
    mine = [key for key in candidates if key[0] == form]
    return min(mine, key=lambda key: (misses(figures, key, half), cpu(figures, key, half), key)) if mine else None


def flavour_rows(figures, keys):
    """per flavour and plan: fit points per arc state, mean and largest, CPU seconds per cell with those of the
    round fits, a direct 7 by 7 sweep of the same arc states, and the held-out arc states that miss with those
    the gate flagged, None where the gate was not run with that plan"""
    rows = []
    for flavour in sorted({item["flavour"] for item in figures}):
        mine = [item for item in figures if item["flavour"] == flavour]
        cells = len({item["cell"] for item in mine})
        row = {"flavour": flavour, "arc_states": len(mine),
               "held": sum(item["half"] == split.HELD_OUT for item in mine),
               "direct_cpu": sum(49 * item["per_point"] for item in mine) / cells}
        for key in keys:
            counts = [item[key]["points"] for item in mine]
            over = [item for item in mine if item["half"] == split.HELD_OUT and item[key]["worst"] > 1]
            gated = all("flagged" in item[key] for item in mine)
            row[key] = {"mean": float(np.mean(counts)), "largest": max(counts),
                        "cpu": sum(item[key]["cpu"] for item in mine) / cells,
                        "fit_cpu": sum(item[key].get("fit_cpu", 0.0) for item in mine) / cells,
                        "held_misses": len(over),
                        "flagged": sum(1 for item in over if item[key]["flagged"]) if gated else None}
        rows.append(row)
    return rows


def markdown(kit, corner, candidates, figures, configured, command):
    chosen = choose(figures, candidates)
    verdict = stands(figures, chosen)
    out = [f"# Sampling chosen by the surrogate, {kit} at {corner}", "",
           f"Figures of `{command}`, written from its CSV. The development set is that of the bias study (every "
           f"grid point and cell centre of each arc state's written grid of the fixed plan that the plan did not "
           f"use, the acceptance points and more random points in the last slew interval, drawn with `[study.bias] dev_seed`) with the "
           f"fixed plan's own points, split by cell with `[study.recall] split_seed`. The loop was run once per "
           f"score with the least threshold; a larger threshold stops each arc state at the first decision whose "
           f"value falls below it, since the points that the loop picks do not depend on the threshold. Each arc "
           f"state is fitted as the run fits it on the points it keeps, and its written tables are compared with "
           f"the development set; it is over the bound where any development point is. CPU seconds are the points "
           f"at the cell's mean ngspice CPU seconds per point of the development set (both edges, as first "
           f"simulated) and, for the loop, the CPU seconds of its round fits. A candidate is taken only where it "
           f"leaves no more arc states of the choosing half over the bound than the fixed plan and costs less CPU; "
           f"it stands only where it leaves no more of the held-out half over the bound.", "",
           "| plan | mean fit points, choosing half | over the bound | CPU s | mean fit points, held-out half | "
           "over the bound | CPU s |", "|---" * 7 + "|"]
    for key in [FIXED] + list(candidates):
        cells = []
        for half in (split.CHOOSING, split.HELD_OUT):
            mine = [item for item in figures if item["half"] == half]
            cells += [f"{np.mean([item[key]['points'] for item in mine]):.1f}",
                      f"{misses(figures, key, half)} of {len(mine)}", f"{cpu(figures, key, half):.0f}"]
        out.append(f"| {label(key)} | " + " | ".join(cells) + " |")
    out += ["", (f"Chosen on the choosing half: {label(chosen)}. On the held-out half it "
                 f"{'stands' if verdict else 'does not stand'}." if chosen is not None else
                 "Chosen on the choosing half: none, so the corner keeps the fixed plan.")
            + f" The configuration's `[sampling]` at {corner}: {configured}.", ""]
    keys = [FIXED] + ([chosen] if chosen is not None else
                      [key for key in (nearest(figures, candidates, form) for form in sampling.SCORES) if key])
    rows = flavour_rows(figures, keys)
    out += ["## Per flavour", "",
            "Fit points per arc state and CPU seconds per cell of the fixed plan and of "
            + ("the chosen loop" if chosen is not None else
               "each score's candidate nearest the fixed plan on the choosing half (the fewest arc states over the "
               "bound, then the least CPU)")
            + ", with a direct 7 by 7 sweep of the same arc states at the same CPU per point, and the held-out arc "
              "states over the bound with those that the gate of the run's process flagged; 'not run' where the "
              "gate did not run with that plan.", "",
            "| flavour | arc states | plan | fit points, mean / largest | CPU s per cell | of which round fits | "
            "direct 7 by 7, CPU s per cell | held-out arc states | over the bound (flagged) |", "|---" * 9 + "|"]
    for row in rows:
        for key in keys:
            entry = row[key]
            flags = "not run" if entry["flagged"] is None else entry["flagged"]
            out.append(f"| {row['flavour']} | {row['arc_states']} | {label(key)} | {entry['mean']:.1f} / "
                       f"{entry['largest']} | {entry['cpu']:.0f} | {entry['fit_cpu']:.0f} | {row['direct_cpu']:.0f} | "
                       f"{row['held']} | {entry['held_misses']} ({flags}) |")
    over = [item for item in figures if item[FIXED]["worst"] > 1 or (chosen is not None and item[chosen]["worst"] > 1)]
    out += ["", "## Arc states over the bound with the fixed plan" + (" or the chosen loop" if chosen else ""), ""]
    if not over:
        out.append("None.")
    for item in over:
        parts = [f"{label(key)} {item[key]['worst']:.3f} ({item[key]['points']})" for key in (FIXED, chosen) if key]
        out.append(f"- {item['arc']} ({item['mode']}, {item['half']} half): share of the bound (fit points) "
                   + ", ".join(parts) + f"; {item[FIXED]['text']}")
    return "\n".join(out) + "\n"


FIELDS = ["arc", "half", "plan", "mode", "fit_points", "worst", "worst_value", "stop", "cpu_seconds",
          "round_fit_cpu_seconds", "flagged"]


def write_csv(path, figures, candidates):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for item in figures:
            for key in [FIXED] + list(candidates):
                entry = item[key]
                writer.writerow([item["arc"], item["half"], label(key), entry.get("mode", item["mode"]),
                                 entry["points"], f"{entry['worst']:.4f}", entry["text"], entry.get("stop", ""),
                                 f"{entry['cpu']:.2f}", f"{entry.get('fit_cpu', 0.0):.2f}",
                                 "" if "flagged" not in entry else int(entry["flagged"])])


def key_of(text):
    """a plan's key from its label"""
    if text == FIXED:
        return FIXED
    form, _, threshold = text.partition(" ")
    if form not in sampling.SCORES:
        raise ValueError(f"plan {text!r}")
    return form, float(threshold)


def read_csv(path):
    """the figures and candidates of a sampling.KIT.CORNER.csv, as the report takes them"""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from error
    figures, candidates = {}, []
    for number, row in enumerate(rows, 2):
        try:
            if set(row) != set(FIELDS) or row["half"] not in (split.CHOOSING, split.HELD_OUT):
                raise ValueError("fields or half")
            key = key_of(row["plan"])
            if row["flagged"] not in ("", "0", "1"):
                raise ValueError(f"flagged {row['flagged']!r}")
            entry = {"points": int(row["fit_points"]), "worst": float(row["worst"]), "text": row["worst_value"],
                     "stop": row["stop"], "mode": row["mode"], "cpu": float(row["cpu_seconds"]),
                     "fit_cpu": float(row["round_fit_cpu_seconds"])}
            if row["flagged"]:
                entry["flagged"] = row["flagged"] == "1"
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: line {number} is not a row of the sampling study ({error})") from error
        cell = row["arc"].split("/")[0]
        item = figures.setdefault(row["arc"], {"arc": row["arc"], "cell": cell, "flavour": flavour_of(cell),
                                               "half": row["half"], "mode": row["mode"]})
        item[key] = entry
        if key != FIXED and key not in candidates:
            candidates.append(key)
    if not figures:
        raise StudyError(f"{path}: no arc state")
    for item in figures.values():
        missing = [label(key) for key in [FIXED] + candidates if key not in item]
        if missing:
            raise StudyError(f"{path}: {item['arc']} has no row of {missing[0]}")
        item["per_point"] = item[FIXED]["cpu"] / item[FIXED]["points"]
    return list(figures.values()), candidates


def run(args, config):
    corner = args.corner
    build = os.path.abspath(args.build)
    kit = config["run"]["kit"]
    settings = dict(config["holdout"], **config["study"]["bias"])
    thresholds = sorted(config["study"]["sampling"]["thresholds"])
    base = dict(config["sampling"], score=sampling.SCORES[0], threshold=thresholds[0])
    score = config["holdout"]["bias_score"]
    _, _, runner, _, cells, effort_slews = startup.start(args, config, {})
    halves_of = split.of_config(config)
    priors, taus = characterise.study_priors(config, corner, cells, build)
    modes = characterise.first_modes(config, corner, cells, priors)

    # the fixed plan, and the bias study's development set on its written grid with its own points
    fixed = characterise.fit_cells(runner, cells, modes, effort_slews, priors, dict(taus), config, {}, corner,
                                   (score,))

    def points_of(cell, arc):
        result = fixed[cell]
        used = {holdout._key(p.slew, p.load) for p in result.plans[arc.name]}
        return holdout.merge([result.plans[arc.name], bias_study.dev_points(result.index_1, result.index_2, used,
                                                                            settings)])
    dev, failures, dev_cpu = flow.measure_points(runner, cells, points_of, config, "dev")
    if failures:
        raise flow.FlowError(f"development set: {len(failures)} arc states with failed points, first "
                             f"{next(iter(failures))}")
    per_point = {cell: 2 * value[0] / value[1] for cell, value in dev_cpu.items() if value[1]}
    figures = {}
    for cell, result in fixed.items():
        for arc in result.setup.logic.arcs:
            if arc.name not in result.models_of:
                raise StudyError(f"{arc.name}: the fixed plan has no model of it")
            share, text = worst(arc, result, dev[cell][arc.name])
            count = len(result.plans[arc.name])
            figures[arc.name] = {"arc": f"{arc.name}/{corner}", "cell": cell, "flavour": flavour_of(cell),
                                 "half": split.half_of(halves_of, cell), "mode": modes[arc.name],
                                 "per_point": per_point[cell],
                                 FIXED: {"points": count, "worst": share, "text": text,
                                         "cpu": count * per_point[cell]}}

    # per score, the loop with the least threshold and the reference-mode fallback of every transfer at its count
    # limit; then each threshold's points, fitted as the run fits them
    candidates = []
    for form in sampling.SCORES:
        least = dict(base, score=form)
        loop = characterise.fit_cells(runner, cells, modes, effort_slews, priors, dict(taus), config, {}, corner, (),
                                      least)
        limited = {name for result in loop.values() for name, entry in result.loop.items()
                   if modes[name] == "transfer" and entry["stop"] == sampling.LIMIT}
        fallback = {}
        if limited:
            moved = {cell: setup for cell, setup in cells.items()
                     if any(arc.name in limited for arc in setup.logic.arcs)}
            carried = {name: loop[name.split("/")[0]].plans[name] for name in limited}
            fallback = characterise.fit_cells(runner, moved, dict(modes, **{name: "reference" for name in limited}),
                                              effort_slews, priors, dict(taus), config, {}, corner, (), least,
                                              carried)
        seen = {}
        for threshold in thresholds:
            key = (form, threshold)
            candidates.append(key)
            points, final, stops, seconds = truncated(loop, fallback, modes, threshold, least)
            signature = tuple(sorted((name, len(value), final[name]) for name, value in points.items()))
            if signature not in seen:
                seen[signature] = characterise.fit_cells(runner, cells, final, effort_slews, priors, dict(taus),
                                                         config, {}, corner, (), points=points)
            done = seen[signature]
            for cell, result in done.items():
                for arc in result.setup.logic.arcs:
                    share, text = worst(arc, result, dev[cell][arc.name])
                    count = len(points[arc.name])
                    figures[arc.name][key] = {"points": count, "worst": share, "text": text, "stop": stops[arc.name],
                                              "mode": final[arc.name], "fit_cpu": seconds[arc.name],
                                              "cpu": count * per_point[cell] + seconds[arc.name]}
    figures = list(figures.values())
    chosen = choose(figures, candidates)
    verdict = stands(figures, chosen)

    # the gate of the run's process on the fixed plan and with the chosen loop
    for key in (FIXED, chosen):
        if key is None:
            continue
        changed = copy.deepcopy(config)
        if key != FIXED:
            changed["sampling"]["score"][corner], changed["sampling"]["threshold"][corner] = key
        else:
            changed["sampling"]["score"][corner] = sampling.FIXED
        done = characterise.process(runner, cells, modes, effort_slews, priors, dict(taus), changed, {}, corner,
                                    False)
        flags = set()
        for result in done.values():
            flags |= flagged(result, corner)
        for item in figures:
            item[key]["flagged"] = item["arc"].rsplit("/", 1)[0] in flags
    runner.close()

    folder = os.path.join(build, "reports")
    os.makedirs(folder, exist_ok=True)
    write_csv(os.path.join(folder, f"sampling.{kit}.{corner}.csv"), figures, candidates)
    write_report(build, kit, corner, config)
    return {"chosen": chosen, "stands": verdict, "rows": flavour_rows(figures, [FIXED] + ([chosen] if chosen else [])),
            "figures": figures}


def write_report(build, kit, corner, config):
    """sampling.KIT.CORNER.md from the study's CSV in the build folder"""
    folder = os.path.join(build, "reports")
    figures, candidates = read_csv(os.path.join(folder, f"sampling.{kit}.{corner}.csv"))
    command = f"python -m exgp study --sampling --kit {kit} --corner {corner}"
    configured = config["sampling"]["score"].get(corner, "none")
    if configured not in (sampling.FIXED, "none"):
        configured = f"{configured} {config['sampling']['threshold'][corner]:g}"
    with open(os.path.join(folder, f"sampling.{kit}.{corner}.md"), "w") as handle:
        handle.write(markdown(kit, corner, candidates, figures, configured, command))
