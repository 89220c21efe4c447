import math
import os
import re
import tomllib

from .bias import SCORES
from .fit import BASES, CORRECTIONS, KERNELS, SLEW_AXES
from .flow import WRITTEN
from .sampling import FIXED as LOOP_FIXED, SCORES as LOOP_SCORES
from . import kit
from .kit import KitError, flavour_of

SEED_LIMIT = 2 ** 32 - 1
# the locked limits of a signoff configuration NAME.toml
LIMITS_SUFFIX = ".limits.toml"


class ConfigError(Exception):
    pass


# value checks, each giving a problem or None

def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _kind(value):
    if isinstance(value, str):
        return f"the string {value!r}"
    if isinstance(value, bool):
        return f"the boolean {str(value).lower()}"
    if isinstance(value, list):
        return "a list"
    if isinstance(value, dict):
        return "a table"
    return repr(value)


def integer(low, high=None):
    limits = f"at least {low}" if high is None else f"from {low} to {high}"

    def rule(value):
        if not isinstance(value, int) or isinstance(value, bool):
            return f"must be an integer {limits}, not {_kind(value)}"
        if value < low or (high is not None and value > high):
            return f"must be an integer {limits}, not {value}"
    return rule


def number(above=None, least=None, below=None, most=None):
    limits = " and ".join(part for part in (f"above {above:g}" if above is not None else "",
                                            f"at least {least:g}" if least is not None else "",
                                            f"below {below:g}" if below is not None else "",
                                            f"at most {most:g}" if most is not None else "") if part)

    def rule(value):
        if not _is_number(value):
            return f"must be a number {limits}, not {_kind(value)}"
        if ((above is not None and value <= above) or (least is not None and value < least)
                or (below is not None and value >= below) or (most is not None and value > most)):
            return f"must be a number {limits}, not {value:g}"
    return rule


def boolean(value):
    if not isinstance(value, bool):
        return f"must be true or false, not {_kind(value)}"


def choice(options):
    def rule(value):
        if not isinstance(value, str) or value not in options:
            return f"must be one of {', '.join(options)}, not {_kind(value)}"
    return rule


def listing(item, what):
    """a non-empty list without repeats, each entry passing item"""
    def rule(value):
        if not isinstance(value, list):
            return f"must be a list of {what}, not {_kind(value)}"
        if not value:
            return f"must be a list of {what}, not an empty list"
        for number, entry in enumerate(value, 1):
            problem = item(entry)
            if problem:
                return f"entry {number} ({entry!r}) {problem}"
        repeated = [entry for number, entry in enumerate(value) if entry in value[:number]]
        if repeated:
            return f"holds {_kind(repeated[0])} twice"
    return rule


def cell_name(kit_name):
    """a cell of the kit with its flavour, or a name without it"""
    def rule(value):
        if not isinstance(value, str) or not re.fullmatch(r"[A-Za-z]\w*", value):
            return "is not a cell name"
        return kit.check_cell(kit_name, value)
    return rule


def full_cell(kit_name, value):
    """a problem unless the value is a cell of the kit with its flavour"""
    problem = cell_name(kit_name)(value)
    if problem:
        return problem
    if not kit.is_cell(value) or kit.kit_of(value) != kit_name:
        return "does not name a cell with its flavour"


def arc_name(kit_name):
    def rule(value):
        parts = value.split("/") if isinstance(value, str) else []
        if len(parts) != 4 or not all(parts):
            return "is not an arc state of the form cell/pin/sense/sides"
        if parts[2] not in ("positive", "negative"):
            return "has a sense other than positive or negative"
        return full_cell(kit_name, parts[0])
    return rule


def generic_arc(kit_name):
    def rule(value):
        parts = value.split("/") if isinstance(value, str) else []
        if len(parts) != 4 or not all(parts) or parts[2] not in ("positive", "negative") \
                or cell_name(kit_name)(parts[0]) or kit.is_cell(parts[0]):
            return "is not an arc state without its flavour, as cell/pin/sense/sides"
    return rule


def corner_samples(kit_name):
    def rule(value):
        if not isinstance(value, dict):
            return f"must be a table of arc state lists by corner, not {_kind(value)}"
        for corner, sample in value.items():
            problem = choice(kit.corners(kit_name))(corner) or listing(generic_arc(kit_name), "arc states")(sample)
            if problem:
                return f"{corner} {problem}"
    return rule


def by_corner(kit_name, rule_of_value):
    """a table of values by corner of the kit"""
    def rule(value):
        if not isinstance(value, dict) or not value:
            return f"must be a table of values by corner, not {_kind(value)}"
        for corner, item in value.items():
            problem = choice(kit.corners(kit_name))(corner)
            if problem:
                return f"corner {problem}"
            problem = rule_of_value(item)
            if problem:
                return f"{corner} {problem}"
    return rule


def header_files(kit_name):
    def rule(value):
        if not isinstance(value, dict):
            return f"must be a table of Liberty file names by flavour, not {_kind(value)}"
        for flavour, name in value.items():
            problem = choice(kit.flavours(kit_name))(flavour)
            if problem:
                return f"flavour {problem}"
            if not isinstance(name, str) or not re.fullmatch(kit.description(kit_name)["liberty"]["header_pattern"],
                                                             name):
                return f"{flavour} is not the name of a shipped Liberty file"
    return rule


def omit_name(kit_name):
    def rule(value):
        if not isinstance(value, str) or not value:
            return "is not a cell or arc state name"
        if full_cell(kit_name, value.split("/")[0]):
            return "does not begin with a cell name with its flavour"
    return rule


def text(value):
    if not isinstance(value, str) or not value.strip():
        return f"must be a text that is not empty, not {_kind(value)}"


def position(value):
    if not _is_number(value) or value < 0 or value * 2 != int(value * 2):
        return "is not an index position (a whole or half number of at least 0)"


def placement(value):
    """(slew position, load positions) pairs, as the plan gives them"""
    if not isinstance(value, list) or not value:
        return f"must be a list of [slew position, [load positions]] pairs, not {_kind(value)}"
    for entry in value:
        if not isinstance(entry, list) or len(entry) != 2 or not isinstance(entry[1], list) or not entry[1]:
            return f"entry {entry!r} is not a [slew position, [load positions]] pair"
        for item in [entry[0]] + entry[1]:
            if position(item):
                return f"entry {entry!r}: {item!r} {position(item)}"


def grid_pair(value):
    if (not isinstance(value, list) or len(value) != 2
            or any(not isinstance(item, int) or isinstance(item, bool) or item < 0 for item in value)):
        return "is not a [slew position, load position] pair of whole numbers of at least 0"


def placements(value):
    if not isinstance(value, dict) or not value:
        return f"must be a table of named placements, not {_kind(value)}"
    for name, entry in value.items():
        problem = placement(entry)
        if problem:
            return f"{name} {problem}"


def pin_of_kind(value):
    if (not isinstance(value, list) or len(value) != 2 or not all(isinstance(item, str) and item for item in value)):
        return f"entry {value!r} is not a [cell kind, pin] pair"


def studied_pins(value):
    """the pins and pairs of pins of the pin capacitance study, by cell kind"""
    if not isinstance(value, dict) or set(value) != {"pins", "pairs"}:
        return f"must be a table of pins and pairs, not {_kind(value)}"
    if not isinstance(value["pins"], list) or not value["pins"] or any(pin_of_kind(pin) for pin in value["pins"]):
        return "pins must be a list of [cell kind, pin] pairs"
    if not isinstance(value["pairs"], list) or any(not isinstance(pair, list) or len(pair) != 2
                                                   or any(pin_of_kind(pin) for pin in pair) for pair in value["pairs"]):
        return "pairs must be a list of two [cell kind, pin] pairs each"


def transfer_choice(value):
    """'reference', or the plan, slew axis and correction of a transfer"""
    if value == "reference":
        return None
    if not isinstance(value, dict) or set(value) != {"plan", "slew_axis", "correction"}:
        return f"must be \"reference\" or a table of plan, slew_axis and correction, not {_kind(value)}"
    return (text(value["plan"]) or choice(SLEW_AXES)(value["slew_axis"])
            or choice(CORRECTIONS)(value["correction"]))


def transfer_choices(kit_name):
    def rule(value):
        corners = kit.corners(kit_name)
        if not isinstance(value, dict) or set(value) != set(corners):
            return f"must be a table with one entry for each of {', '.join(corners)}"
        for corner, by_flavour in value.items():
            if not isinstance(by_flavour, dict):
                return f"{corner} must be a table by flavour, not {_kind(by_flavour)}"
            for flavour, entry in by_flavour.items():
                problem = choice(kit.flavours(kit_name))(flavour) or transfer_choice(entry)
                if problem:
                    return f"{corner} {flavour} {problem}"
    return rule


def table_of(value, keys):
    """a table holding exactly the given keys, each passing its rule"""
    if not isinstance(value, dict):
        return f"must be a table, not {_kind(value)}"
    for key in value:
        if key not in keys:
            return f"{key} is not a known key"
    for key, rule in keys.items():
        if key not in value:
            return f"{key} missing"
        problem = rule(value[key])
        if problem:
            return f"{key} {problem}"


ALTERNATIVE = {
    "basis": choice(tuple(BASES)),
    "kernel": choice(KERNELS),
    "spread": number(least=0),
}
STUDY_BIAS = {
    # dev_seed + 1 draws the points of the last slew interval
    "dev_seed": integer(0, SEED_LIMIT - 1),
    "random_points": integer(1),
    "random_points_last_slew": integer(0),
}


STUDY_TRANSFER = {
    # dev_seed + 1 draws the points of the last slew interval
    "dev_seed": integer(0, SEED_LIMIT - 1),
    "random_points": integer(1),
    "random_points_last_slew": integer(0),
    "slew_axes": listing(choice(SLEW_AXES), "slew axes"),
    "corrections": listing(choice(CORRECTIONS), "corrections"),
}


# grid positions drawn from signoff's comparison with the kit, and the other model library of the kit description
STUDY_MODELS = {
    "seed": integer(0, SEED_LIMIT - 1),
    "positions": integer(1),
    "other": text,
}


# schema of a kit's configuration, every key required but the [[omit]] and [[fallback]] entries

def schema(kit_name):
    flavours, corners = kit.flavours(kit_name), kit.corners(kit_name)
    return {
        "run": {
            "kit": choice(kit.kits()),
            "cells": listing(cell_name(kit_name), "cell names"),
            "flavours": listing(choice(flavours), "flavours"),
            "reference_flavour": choice(flavours),
            "workers": integer(0),
        },
        "headers": {corner: header_files(kit_name) for corner in corners},
        "spice": {
            "stop_factor": number(above=0),
            "stop_margin_ps": number(least=0),
            "steps_per_edge": integer(1),
            "step_min_ps": number(above=0),
            "step_max_ps": number(above=0),
        },
        "pincap": {
            "slew_ps": number(above=0),
            "load_position": integer(0),
            "first_transition_ps": number(above=0),
            "written": choice(WRITTEN),
        },
        "plan": {
            "reference": placement,
        },
        "transfer": {
            "shortest_length_scale": number(above=0),
            "least_pass_share": number(above=0, most=1),
            "most_points": integer(3),
            "plans": placements,
            "choice": transfer_choices(kit_name),
        },
        # the surrogate-chosen plan: the seed after h = 1 and h = 4 at S0 by position, the points per round, the
        # count limits of both modes, and the score and threshold of each corner
        "sampling": {
            "seed": placement,
            "per_round": integer(1),
            "reference_limit": integer(3),
            "transfer_limit": integer(3),
            "score": by_corner(kit_name, choice(LOOP_SCORES + (LOOP_FIXED,))),
            "threshold": lambda value: None if value == {} else by_corner(kit_name, number(above=0))(value),
        },
        "model": {
            "basis": choice(tuple(BASES)),
            "kernel": choice(KERNELS),
            "spread": number(least=0),
            "seed": integer(0, SEED_LIMIT),
            "restarts": integer(0),
        },
        "holdout": {
            "seed": integer(0, SEED_LIMIT),
            "random_points": integer(1),
            "spread_points": integer(1),
            "bias_points": integer(1),
            "bias_score": choice(SCORES),
            "bias_neighbours": integer(1),
            "alternative": lambda value: table_of(value, ALTERNATIVE),
        },
        "study": {
            # dev_seed + 1 draws the points of the last slew interval
            "dev_seed": integer(0, SEED_LIMIT - 1),
            "dev_points": integer(1),
            "dev_points_last_slew": integer(0),
            "fine_points": listing(grid_pair, "[slew position, load position] pairs"),
            "fine_divisor": number(above=1),
            "bases": listing(choice(tuple(BASES)), "bases"),
            "kernels": listing(choice(KERNELS), "kernels"),
            "spreads": listing(number(least=0), "spreads"),
            "tables_for_best": integer(1),
            "placements": placements,
            "transfer": lambda value: table_of(value, STUDY_TRANSFER),
            "bias": lambda value: table_of(value, STUDY_BIAS),
            # the thresholds that `exgp study --sampling` compares on the choosing half
            "sampling": lambda value: table_of(value, {"thresholds": listing(number(above=0), "thresholds")}),
            # the seed of the split by cell into a choosing and a held-out half, and the arc states, by name
            # without the flavour, on which the bias study plants biases
            "recall": lambda value: table_of(value, {"split_seed": integer(0, SEED_LIMIT),
                                                     "sample": listing(generic_arc(kit_name), "arc states")}),
        },
        "effort": {
            "tolerance": number(above=0, below=1),
            "output_capacitance_hz": number(above=0),
            "sample": listing(arc_name(kit_name), "arc states"),
        },
        "pincap_check": {
            "least_copies": integer(1),
            "factor": number(above=1),
        },
        # the fixed sample that CI characterises at every corner, and the locked limits that list it
        "sample": {
            "limits": text,
            "cells": listing(lambda value: full_cell(kit_name, value), "cell names with their flavour"),
        },
    }


def optional_schema(kit_name):
    """keys that may be left out, checked when given"""
    return {"holdout": {"acceptance_sample": corner_samples(kit_name)},
            "study": {"pincap": studied_pins, "cards": card_digests(kit_name),
                      "models": lambda value: table_of(value, STUDY_MODELS)}}


def card_digests(kit_name):
    """the SHA-256 of the model card that the studies ran on, by corner"""
    def rule(value):
        if not isinstance(value, dict):
            return f"must be a table of digests by corner, not {_kind(value)}"
        for corner, digest in value.items():
            problem = choice(kit.corners(kit_name))(corner)
            if problem:
                return f"corner {problem}"
            if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
                return f"{corner} is not a SHA-256 digest in hexadecimal"
    return rule


def fallback_name(kit_name):
    """an arc state with the corner it falls back at"""
    def rule(value):
        problem = omit_name(kit_name)(value)
        if problem:
            return problem
        parts = value.split("/")
        if len(parts) != 5 or parts[-1] not in kit.corners(kit_name):
            return "is not an arc state with a corner suffix (CELL/PIN/SENSE/SIDES/CORNER)"
    return rule


def entry_fields(kit_name):
    return {"omit": {"name": omit_name(kit_name), "error": text, "check": text},
            "fallback": {"name": fallback_name(kit_name), "error": text, "check": text}}


def check(config, path):
    """presence, type and range of every key, and no key the schema does not know"""
    run = config.get("run")
    if not isinstance(run, dict):
        raise ConfigError(f"{path}: [run] missing" if run is None else f"{path}: [run] must be a table, not {_kind(run)}")
    if "kit" not in run:
        raise ConfigError(f"{path}: [run] kit missing")
    kit_name = run["kit"]
    if kit_name not in kit.kits():
        raise ConfigError(f"{path}: [run] kit must be one of {', '.join(kit.kits())}, not {_kind(kit_name)}")
    try:
        kit.description(kit_name)
    except KitError as error:
        raise ConfigError(f"{path}: [run] kit {kit_name}: {error}") from error
    keys_of, optional_keys = schema(kit_name), optional_schema(kit_name)
    for table in config:
        if table not in keys_of and table not in ("omit", "fallback", "kit_comparison"):
            raise ConfigError(f"{path}: [{table}] is not a known table")
    for table, keys in keys_of.items():
        if table not in config:
            raise ConfigError(f"{path}: [{table}] missing")
        settings = config[table]
        if not isinstance(settings, dict):
            raise ConfigError(f"{path}: [{table}] must be a table, not {_kind(settings)}")
        optional = optional_keys.get(table, {})
        for key in settings:
            if key not in keys and key not in optional:
                raise ConfigError(f"{path}: [{table}] {key} is not a known key")
        for key, rule in list(keys.items()) + list(optional.items()):
            if key not in settings:
                if key in optional:
                    continue
                raise ConfigError(f"{path}: [{table}] {key} missing")
            problem = rule(settings[key])
            if problem:
                raise ConfigError(f"{path}: [{table}] {key} {problem}")

    # keys that bound each other
    run, spice = config["run"], config["spice"]
    if run["reference_flavour"] not in run["flavours"]:
        raise ConfigError(f"{path}: [run] reference_flavour {run['reference_flavour']} is not one of [run] flavours")
    transfer_plans(config, path)
    kit_comparison(config, path, kit_name)
    loop_counts(config, path)
    locked_sample(config, path)
    if spice["step_max_ps"] < spice["step_min_ps"]:
        raise ConfigError(f"{path}: [spice] step_max_ps {spice['step_max_ps']:g} is below step_min_ps "
                          f"{spice['step_min_ps']:g}")

    for table, fields in entry_fields(kit_name).items():
        entries_checked(config, path, table, fields)
    for entry in config.get("fallback", []):
        corner, flavour = entry["name"].split("/")[-1], flavour_of(entry["name"].split("/")[0])
        if config["transfer"]["choice"].get(corner, {}).get(flavour, "reference") == "reference":
            raise ConfigError(f"{path}: [[fallback]] {entry['name']}: [transfer.choice] runs {flavour} at {corner} "
                              f"in reference mode already")
    return config


def entries_checked(config, path, table, fields):
    """a list of [[table]] entries, each with exactly the fields and no name twice"""
    entries = config.get(table, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ConfigError(f"{path}: {table} must be a list of [[{table}]] tables")
    names = set()
    for number, entry in enumerate(entries, 1):
        for key in entry:
            if key not in fields:
                raise ConfigError(f"{path}: [[{table}]] entry {number}: {key} is not a known key")
        for key, rule in fields.items():
            if key not in entry:
                raise ConfigError(f"{path}: [[{table}]] entry {number}: {key} missing")
            problem = rule(entry[key])
            if problem:
                raise ConfigError(f"{path}: [[{table}]] entry {number}: {key} {problem}")
        if entry["name"] in names:
            raise ConfigError(f"{path}: [[{table}]] {entry['name']} is entered twice")
        names.add(entry["name"])


def plan_pairs(placement, largest_at_s0):
    """(slew position, load position) pairs of a plan after the effort line at S0"""
    pairs = [(slew, load) for slew, loads in placement for load in loads]
    return pairs + ([("S0", "largest")] if largest_at_s0 else [])


def transfer_plans(config, path):
    """each transfer plan within the reference plan, so that a fallback reuses every transfer point, and of at
    most most_points points with the effort line; each choice names a known plan; the reference flavour at the
    reference corner is learned from scratch"""
    transfer = config["transfer"]
    reference = set(plan_pairs(config["plan"]["reference"], True))
    for name, placement in transfer["plans"].items():
        pairs = plan_pairs(placement, False)
        outside = [pair for pair in pairs if pair not in reference]
        if outside:
            raise ConfigError(f"{path}: [transfer.plans] {name} holds slew and load position {outside[0]}, which "
                              f"the reference plan has not, so a fallback could not reuse it")
        if 2 + len(set(pairs)) > transfer["most_points"]:
            raise ConfigError(f"{path}: [transfer.plans] {name} has {2 + len(set(pairs))} points with the effort "
                              f"line, more than most_points {transfer['most_points']}")
    for corner, by_flavour in transfer["choice"].items():
        unnamed = [flavour for flavour in config["run"]["flavours"] if flavour not in by_flavour]
        if unnamed:
            raise ConfigError(f"{path}: [transfer.choice] {corner} names no mode for flavour {unnamed[0]}")
        for flavour, entry in by_flavour.items():
            if entry != "reference" and entry["plan"] not in transfer["plans"]:
                raise ConfigError(f"{path}: [transfer.choice] {corner} {flavour} names plan {entry['plan']}, "
                                  f"which [transfer.plans] has not")
    reference = kit.reference_corner(config["run"]["kit"])
    if transfer["choice"][reference][config["run"]["reference_flavour"]] != "reference":
        raise ConfigError(f"{path}: [transfer.choice] {reference} {config['run']['reference_flavour']} must be "
                          f"\"reference\": the reference flavour at the reference corner has no prior")


def loop_counts(config, path):
    """a plan at every corner, a threshold wherever the plan is a loop, a seed that leaves room for a round under
    the reference count limit, and every transfer plan under the transfer's"""
    sampling = config["sampling"]
    unnamed = [corner for corner in config["transfer"]["choice"] if corner not in sampling["score"]]
    if unnamed:
        raise ConfigError(f"{path}: [sampling] score names no plan for {unnamed[0]}")
    for corner, score in sampling["score"].items():
        if score != LOOP_FIXED and corner not in sampling["threshold"]:
            raise ConfigError(f"{path}: [sampling] threshold names no value for {corner}, whose score is {score}")
    seed = 2 + len(set(plan_pairs(sampling["seed"], False)))
    if seed >= sampling["reference_limit"]:
        raise ConfigError(f"{path}: [sampling] seed has {seed} points with the effort line, which leaves no round "
                          f"under reference_limit {sampling['reference_limit']}")
    for name, placement in config["transfer"]["plans"].items():
        points = 2 + len(set(plan_pairs(placement, False)))
        if points > sampling["transfer_limit"]:
            raise ConfigError(f"{path}: [transfer.plans] {name} has {points} points with the effort line, more than "
                              f"[sampling] transfer_limit {sampling['transfer_limit']}")


def locked_sample(config, path):
    """[sample] cells are exactly the cells of the locked CI limits, which are of the same kit"""
    sample = config["sample"]
    limits = sample["limits"]
    if not os.path.basename(limits).endswith(LIMITS_SUFFIX) or os.path.basename(limits) == LIMITS_SUFFIX:
        raise ConfigError(f"{path}: [sample] limits {limits} is not a file NAME{LIMITS_SUFFIX}")
    try:
        with open(limits, "rb") as handle:
            locked = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: [sample] limits {limits} cannot be read ({error})") from error
    if locked.get("kit") != config["run"]["kit"]:
        raise ConfigError(f"{path}: [sample] limits {limits} are of kit {locked.get('kit')!r}, not "
                          f"{config['run']['kit']}")
    cells = locked.get("library", {}).get("cells") if isinstance(locked.get("library"), dict) else None
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError(f"{path}: [sample] limits {limits} hold no [library] cells list")
    missing = [cell for cell in cells if cell not in sample["cells"]]
    extra = [cell for cell in sample["cells"] if cell not in cells]
    if missing or extra:
        found = ([f"lacks {', '.join(missing)}"] if missing else []) + ([f"adds {', '.join(extra)}"] if extra else [])
        raise ConfigError(f"{path}: [sample] cells differ from the locked list of {limits}: the sample "
                          f"{' and '.join(found)}")


def sample_name(config):
    """the name of the CI configuration, under which the sample's leave-outs stand in the pending list"""
    return os.path.basename(config["sample"]["limits"])[:-len(LIMITS_SUFFIX)]


def kit_comparison(config, path, kit_name):
    """the corners whose model set is not the one the kit's tables were made with, each with its measured reason,
    and the bound of the project's own kit comparison there"""
    if "kit_comparison" not in config:
        return
    problem = table_of(config["kit_comparison"], {
        "unlike_kit": lambda value: None if isinstance(value, dict) and value and all(
            corner in kit.corners(kit_name) and isinstance(reason, str) and reason.strip()
            for corner, reason in value.items()) else "must name corners of the kit, each with its reason",
        "bound_pct": number(above=0)})
    if problem:
        raise ConfigError(f"{path}: [kit_comparison] {problem}")


def load(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigError(f"{path}: cannot read configuration ({error})") from error
    return check(config, path)


# positions against the kit's grids, once the cells are read

def _positions(config):
    """every (slew position, load positions) pair of the configuration with where it stands"""
    study = config["study"]
    yield "[plan] reference", config["plan"]["reference"]
    yield "[sampling] seed", config["sampling"]["seed"]
    for name, entries in config["transfer"]["plans"].items():
        yield f"[transfer.plans] {name}", entries
    for name, entries in study["placements"].items():
        yield f"[study.placements] {name}", entries
    yield "[study] fine_points", [[slew, [load]] for slew, load in study["fine_points"]]
    yield "[pincap] load_position", [[0, [config["pincap"]["load_position"]]]]


def check_grid(config, path, views):
    """every plan, study and pin-capacitance position on the shipped grid of every cell"""
    for view in views:
        for where, entries in _positions(config):
            for slew, loads in entries:
                checks = [("slew", slew, view.index_1)] + [("load", load, view.index_2) for load in loads]
                for axis, value, index in checks:
                    if value > len(index) - 1:
                        raise ConfigError(f"{path}: {where} {axis} position {value:g} is off the {axis} index of "
                                          f"{view.name}, which has {len(index)} entries (positions 0 to "
                                          f"{len(index) - 1})")
