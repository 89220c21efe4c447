import csv
import dataclasses
import os
import re
import statistics
import sys

import numpy as np

from . import flow, plan, records, startup
from .kit import KitError
from .kit_median import MedianError, read_reference

TABLES = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
          "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}
SOURCES = ("written", "kit_models", "other_models")
ROW_FIELDS = ["cell", "arc", "table", "index", "slew_ps", "load_ff", "kit_ps", "written_ps", "kit_models_ps",
              "other_models_ps"]


class StudyError(Exception):
    pass


def draw(reference, count, seed, usable=lambda position: True):
    """count usable positions that carry all four tables, drawn without replacement in a fixed order"""
    complete = sorted(position for position, values in reference.items()
                      if set(values) == set(TABLES) and usable(position))
    if count > len(complete):
        raise StudyError(f"{count} positions asked for, {len(complete)} carry all four tables")
    chosen = np.random.default_rng(seed).choice(len(complete), size=count, replace=False)
    return [complete[k] for k in sorted(chosen)]


def arc_levels(arc):
    """the related pin and the side levels of signoff's arc label, such as A1-Y@A2&!B1&!B2"""
    match = re.fullmatch(r"(\w+)-(\w+)(?:@(.+))?", arc)
    if not match:
        raise StudyError(f"arc '{arc}' does not parse")
    levels = {}
    for term in (match.group(3) or "").split("&") if match.group(3) else []:
        name = term.lstrip("!")
        if not re.fullmatch(r"\w+", name) or term.count("!") > 1 or name in levels:
            raise StudyError(f"arc '{arc}': condition term '{term}' does not parse")
        levels[name] = 0 if term.startswith("!") else 1
    return match.group(1), levels


def single_state(setups, position):
    """a conditional arc, or the one arc state of its pin; a default arc over several side states has no one
    direct run"""
    pin, levels = arc_levels(position.arc)
    return bool(levels) or sum(state.pin == pin for state in setups[position.cell].logic.arcs) == 1


def state_of(setup, arc):
    pin, levels = arc_levels(arc)
    found = [state for state in setup.logic.arcs if state.pin == pin and (not levels or state.side_levels() == levels)]
    if len(found) != 1:
        raise StudyError(f"{setup.circuit.cell} {arc}: {len(found)} arc states with pin {pin} and sides {levels}")
    return found[0]


def relative_pct(value, kit):
    return 100.0 * (value - kit) / abs(kit)


def median_abs(values):
    if not values:
        raise StudyError("no values to take the median of")
    return statistics.median(abs(value) for value in values)


def summary(rows):
    """median of the absolute and of the signed error against the kit, per source, overall and per table"""
    groups = {"all": rows}
    for table in TABLES:
        groups[table] = [row for row in rows if row["table"] == table]
    found = {}
    for group, members in groups.items():
        for source in SOURCES:
            errors = [relative_pct(row[f"{source}_ps"], row["kit_ps"]) for row in members]
            found[(group, source)] = (median_abs(errors), statistics.median(errors), len(errors))
    return found


def grid_point(grids, position):
    """slew and load of a position on the written grid, which signoff's index counts on"""
    if position.cell not in grids:
        raise StudyError(f"{position.cell}: no written grid")
    index_1, index_2 = grids[position.cell]
    i, j = position.index
    if i >= len(index_1) or j >= len(index_2):
        raise StudyError(f"{position.cell} {position.arc}: index {i} {j} is off the written grid")
    return index_1[i], index_2[j]


def written_grids(build, kit_name, corner):
    return {cell: (record["item"]["index_1"], record["item"]["index_2"])
            for cell, record in records.load_all(build, kit_name, corner).items() if record["written"]}


def measure(runner, setups, grids, positions, settings, tag):
    """the four tables of every position from a direct run at its grid point"""
    wanted = {}
    for position in positions:
        state = state_of(setups[position.cell], position.arc)
        wanted.setdefault((position.cell, state.name), []).append(
            (position, plan.Point(*grid_point(grids, position), "model set")))

    def points_of(cell, arc):
        return [point for _, point in wanted.get((cell, arc.name), [])]

    results, failures, cpu = flow.measure_points(runner, setups, points_of, settings, tag)
    if failures:
        (cell, arc), missing = next(iter(failures.items()))
        raise StudyError(f"{arc}: {missing[0].reason} (deck {missing[0].deck}, log {missing[0].log})")
    values = {}
    for (cell, arc), entries in wanted.items():
        measured = results[cell][arc]
        if len(measured) != len(entries):
            raise StudyError(f"{arc}: {len(measured)} of {len(entries)} points measured")
        for (position, _), (_, first, second) in zip(entries, measured):
            for item in (first, second):
                edge = "rise" if item.edge.output_rise else "fall"
                for table, (output_edge, quantity) in TABLES.items():
                    if output_edge == edge:
                        values[(position, table)] = item.values[quantity]
    return values, sum(seconds for seconds, _ in cpu.values())


def rows_of(positions, reference, grids, kit_values, other_values):
    rows = []
    for position in positions:
        slew, load = grid_point(grids, position)
        for table in TABLES:
            own, kit = reference[position][table]
            rows.append({"cell": position.cell, "arc": position.arc, "table": table,
                         "index": " ".join(map(str, position.index)), "slew_ps": slew, "load_ff": load,
                         "kit_ps": kit, "written_ps": own,
                         "kit_models_ps": kit_values[(position, table)],
                         "other_models_ps": other_values[(position, table)]})
    return rows


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(ROW_FIELDS)
        for row in rows:
            writer.writerow([f"{row[name]:.4f}" if isinstance(row[name], float) else row[name] for name in ROW_FIELDS])


def markdown(found, source, names, cpu):
    out = [f"# Model sets against the kit at {source['corner'].upper()}", "", source["text"], "",
           "| tables | entries | " + " | ".join(f"{names[name]} median abs / signed %" for name in SOURCES) + " |",
           "|---" * (2 + len(SOURCES)) + "|"]
    for group in ["all", *TABLES]:
        count = found[(group, SOURCES[0])][2]
        out.append(f"| {group} | {count} | " + " | ".join(
            f"{found[(group, name)][0]:.2f} / {found[(group, name)][1]:+.2f}" for name in SOURCES) + " |")
    out += ["", f"ngspice CPU seconds: {cpu['kit_models']:.1f} with the kit's model set, "
                f"{cpu['other_models']:.1f} with the other."]
    return "\n".join(out) + "\n"


def run(args):
    config = startup.load_config(args.config)
    settings = config.get("study", {}).get("models")
    if not isinstance(settings, dict) or not {"positions", "seed", "other"} <= set(settings):
        raise StudyError(f"{args.config} has no [study.models] with positions, seed and other")
    reference = read_reference(args.reference)
    cells = sorted({position.cell for position in reference})
    kit, build, runner, setups, measured, _ = startup.start(args, config, {}, cells=cells)
    positions = draw(reference, settings["positions"], settings["seed"],
                     lambda position: single_state(measured, position))

    # the same cells on the other model set, in a run folder of their own
    other_folder = os.path.join(build, "models_study", settings["other"])
    other_models = kit.deck_models(os.path.join(other_folder, "netlists"), settings["other"])
    other_runner = kit.runner(other_folder, config["run"].get("workers") or None, args.corner, settings["other"])
    other_setups = {cell: dataclasses.replace(setup, circuit=dataclasses.replace(setup.circuit, models=other_models))
                    for cell, setup in measured.items()}

    grids = written_grids(build, args.kit, args.corner)
    kit_values, kit_cpu = measure(runner, measured, grids, positions, config, "models")
    other_values, other_cpu = measure(other_runner, other_setups, grids, positions, config, "models")
    rows = rows_of(positions, reference, grids, kit_values, other_values)
    found = summary(rows)

    reports = os.path.join(build, "reports")
    write_rows(os.path.join(reports, f"models_study.{args.corner}.csv"), rows)
    names = {"written": "written library", "kit_models": f"direct, {kit.model_set_name()}",
             "other_models": f"direct, {kit.model_set_name(settings['other'])}"}
    text = (f"Written by `python -m exgp study-models --kit {args.kit} --corner {args.corner} --reference "
            f"{args.reference}`: {len(positions)} grid positions of the written cells drawn with seed "
            f"{settings['seed']}, each position's four tables against the kit's at the same grid point.")
    with open(os.path.join(reports, f"models_study.{args.corner}.md"), "w") as handle:
        handle.write(markdown(found, {"corner": args.corner, "text": text}, names,
                              {"kit_models": kit_cpu, "other_models": other_cpu}))
    for group in ["all", *TABLES]:
        print(f"{group}: " + ", ".join(f"{names[name]} {found[(group, name)][0]:.2f}% "
                                        f"({found[(group, name)][1]:+.2f}% signed)" for name in SOURCES))
    print(f"{len(positions)} positions, {len(rows)} entries; ngspice {kit_cpu:.1f} CPU s with the kit's model set, "
          f"{other_cpu:.1f} with {settings['other']}")
    return 0


def command(args):
    try:
        return run(args)
    except (StudyError, MedianError, KitError, flow.FlowError) as error:
        print(f"exgp: {error}", file=sys.stderr)
        return 1
