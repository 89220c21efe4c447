import glob
import gzip
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty


class KitError(Exception):
    pass


KITS_FOLDER = Path(__file__).resolve().parent.parent / "configs" / "kits"
# every key of a kit description, by table; models and netlist take one of two forms
DESCRIPTION = {
    "": {"name": str, "corners": dict, "reference_corner": str, "flavours": dict, "cell": str,
         "reference_inverter": str, "chapter_kinds": str, "stages": dict, "library": str, "units": dict,
         "supplies": dict, "models": dict, "netlist": dict, "liberty": dict, "lef": dict},
    "units": {"time": str, "capacitance": str},
    "supplies": {"power": str, "ground": str, "bodies": dict},
    "liberty": {"files": str, "header_pattern": str},
    "lef": {"file": str},
}
MODEL_FORMS = ({"card": str, "osdi": str, "spiceinit": list, "ignored_parameters": list},
               {"library": str, "sections": dict, "spiceinit": list, "ignored_parameters": list},
               {"library": str, "sections": dict, "spiceinit": list, "ignored_parameters": list, "others": dict})
NETLIST_FORMS = ({"file": str, "subcircuit_prefix": str, "device_rename": dict, "drop_parameters": list},
                 {"extracted": str, "extraction": str})
DEVICE_KEYS = {"models", "size", "measure", "prefix"}
DEVICE_TYPES = ("nmos", "pmos")
TIME_UNITS = {"ps": 1.0, "ns": 1000.0}
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1000.0}
_descriptions = {}


def kits():
    return sorted(path.stem for path in KITS_FOLDER.glob("*.toml"))


def _checked(path, text):
    try:
        found = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{path}: cannot read the kit description ({error})") from error
    for table, keys in DESCRIPTION.items():
        where = found if not table else found.get(table, {})
        for key, kind in keys.items():
            if key not in where:
                raise KitError(f"{path}: {'[' + table + '] ' if table else ''}{key} missing")
            if not isinstance(where[key], kind):
                raise KitError(f"{path}: {'[' + table + '] ' if table else ''}{key} is not a {kind.__name__}")
    for table, forms in (("models", MODEL_FORMS), ("netlist", NETLIST_FORMS)):
        if not any(set(found[table]) == set(form) and all(isinstance(found[table][key], kind)
                                                          for key, kind in form.items()) for form in forms):
            raise KitError(f"{path}: [{table}] must hold exactly one of "
                           + " or ".join(", ".join(sorted(form)) for form in forms))
    for other, entry in found["models"].get("others", {}).items():
        if not isinstance(entry, dict) or set(entry) != {"library", "accepted"} or not isinstance(entry["library"], str) \
                or not isinstance(entry["accepted"], list) or not all(isinstance(line, str) for line in entry["accepted"]):
            raise KitError(f"{path}: [models] others {other} must give library and accepted, the log lines it prints")
    devices = found.get("devices")
    if devices is not None:
        _check_devices(path, devices)
    paths = found.get("paths")
    if paths is not None:
        bound = paths.get("light_fanout_bound_pct") if isinstance(paths, dict) else None
        if not isinstance(paths, dict) or set(paths) != {"light_fanout_bound_pct"} or \
                not isinstance(bound, (int, float)) or isinstance(bound, bool) or not math.isfinite(bound):
            raise KitError(f"{path}: [paths] must give light_fanout_bound_pct, a number")
    try:
        kinds = re.compile(found["chapter_kinds"])
    except re.error as error:
        raise KitError(f"{path}: chapter_kinds does not compile ({error})") from error
    if set(kinds.groupindex) != {"gate", "inputs"}:
        raise KitError(f"{path}: chapter_kinds must name the groups gate and inputs")
    for kind, count in found["stages"].items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 2:
            raise KitError(f"{path}: stages of {kind} must be a whole number of two or more")
    if found["reference_corner"] not in found["corners"]:
        raise KitError(f"{path}: reference_corner {found['reference_corner']} is not one of its corners")
    if "{kind}" not in found["cell"] or ("{flavour}" not in found["cell"] and len(found["flavours"]) != 1):
        raise KitError(f"{path}: cell must hold {{kind}}, and {{flavour}} where the kit has several flavours")
    for name, units in (("time", TIME_UNITS), ("capacitance", CAPACITANCE_UNITS)):
        unit_scale(found["units"][name], units, path)
    return found


def _check_devices(path, devices):
    refusal = f"{path}: [devices] must give models and size (each a pair of n and p), measure and prefix"
    if not isinstance(devices, dict) or set(devices) != DEVICE_KEYS:
        raise KitError(refusal)
    pairs = [devices["size"], *devices["models"].values()] if isinstance(devices["models"], dict) else []
    if not pairs or any(not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(name, str) for name in pair)
                        for pair in pairs):
        raise KitError(refusal)
    if not isinstance(devices["measure"], str) or not re.fullmatch(r"[A-Za-z]\w*", devices["measure"]):
        raise KitError(f"{path}: [devices] measure must name an instance parameter")
    if not isinstance(devices["prefix"], str) or not re.fullmatch(r"[A-Za-z]", devices["prefix"]):
        raise KitError(f"{path}: [devices] prefix must be one letter")
    for kind, text in zip(DEVICE_TYPES, devices["size"]):
        size_amount(text, devices["measure"], f"{path}: [devices] size of {kind}")


def size_amount(text, measure, where):
    """the value of the measure among the instance parameters of a device, such as nfin=3 or w=0.65"""
    found = [value for name, _, value in (item.partition("=") for item in text.split())
             if name.lower() == measure.lower()]
    if len(found) != 1:
        raise KitError(f"{where}: {len(found)} values of {measure}, expected one")
    try:
        amount = float(found[0])
    except ValueError as error:
        raise KitError(f"{where}: {measure} {found[0]} is not a number") from error
    if not math.isfinite(amount) or amount <= 0:
        raise KitError(f"{where}: {measure} {found[0]} is not a positive number")
    return amount


def description(name):
    """the kit description configs/kits/NAME.toml, checked for every key"""
    if name not in _descriptions:
        path = KITS_FOLDER / f"{name}.toml"
        if not re.fullmatch(r"\w+", str(name)) or not path.is_file():
            raise KitError(f"kit '{name}' is not supported; the kits are {', '.join(kits())}")
        found = _checked(path, path.read_text())
        if found["name"] != name:
            raise KitError(f"{path}: name {found['name']} is not that of the file")
        _descriptions[name] = found
    return _descriptions[name]


def unit_scale(text, units, where=""):
    """ps or fF in one unit of a header, such as 1ns or 1,pf"""
    match = re.fullmatch(r"\s*([\d.]+)\s*,?\s*(\w+)\s*", str(text).replace('"', ""))
    if not match or match.group(2).lower() not in units:
        raise KitError(f"{where}: unit {text} is not one of {', '.join(units)}")
    return float(match.group(1)) * units[match.group(2).lower()]


def corners(kit):
    return list(description(kit)["corners"])


def flavours(kit):
    return list(description(kit)["flavours"])


def reference_corner(kit):
    """the corner whose models are the priors of a transfer at the others"""
    return description(kit)["reference_corner"]


def _pattern(found):
    flavours = "|".join(re.escape(flavour) for flavour in sorted(found["flavours"], key=len, reverse=True))
    text = re.escape(found["cell"]).replace(re.escape("{kind}"), r"(?P<kind>\w+?)")
    return re.compile(text.replace(re.escape("{flavour}"), f"(?P<flavour>{flavours})"))


def _identify(cell):
    for name in kits():
        found = description(name)
        match = _pattern(found).fullmatch(str(cell))
        if match:
            flavour = match.groupdict().get("flavour") or next(iter(found["flavours"]))
            return name, match.group("kind"), flavour
    return None


def identify(cell):
    """the kit, kind and flavour of a full cell name"""
    found = _identify(cell)
    if found is None:
        raise KitError(f"{cell}: not a cell name of any kit ({', '.join(kits())})")
    return found


def kit_of(cell):
    return identify(cell)[0]


def flavour_of(cell):
    return identify(cell)[2]


def kind_of(cell):
    """the cell's name without its flavour, as the configuration lists cells"""
    return identify(cell)[1]


def is_cell(name):
    return _identify(name) is not None


def cell_name(kit, kind, flavour):
    return description(kit)["cell"].format(kind=kind, flavour=flavour)


def reference_cell(kit, flavour):
    """the flavour's inverter, whose FO4 transition sets S0 and whose effort line gives tau"""
    return cell_name(kit, description(kit)["reference_inverter"], flavour)


def check_cell(kit, value):
    """a problem unless the value is a cell of the kit with its flavour or a name without it, which holds no
    fixed part of the kit's cell names"""
    if is_cell(value) and kit_of(value) == kit:
        return None
    fixed = [part for part in re.split(r"\{kind\}|\{flavour\}", description(kit)["cell"]) if part]
    if any(part in value for part in fixed):
        return f"is not a cell name of kit {kit}"
    return None


def chapter_kind(cell):
    """the gate (inv, nand, nor or xor) and input count of a cell whose kind the chapter's Tables 1 and 2 estimate,
    or None"""
    name, kind, _ = identify(cell)
    match = re.fullmatch(description(name)["chapter_kinds"], kind)
    if not match:
        return None
    return match.group("gate").lower(), int(match.group("inputs") or 1)


def stage_count(cell):
    """the stages of a cell from its inputs to its output, one unless the kit description says more"""
    name, kind, _ = identify(cell)
    return description(name)["stages"].get(kind, 1)


def is_reference(cell):
    """whether the cell is the reference inverter of its kit and flavour"""
    found = _identify(cell)
    return found is not None and found[1] == description(found[0])["reference_inverter"]


def cell_names(kit, names, flavours):
    """full names: a name of a kit's cell as it is, any other in every flavour given"""
    full = []
    for name in names:
        if is_cell(name) and kit_of(name) == kit:
            full.append(name)
        else:
            full += [cell_name(kit, name, flavour) for flavour in flavours]
    return full


def flavour_rank(flavour):
    """a flavour's place in the order that its kit lists them"""
    for name in kits():
        order = list(description(name)["flavours"])
        if flavour in order:
            return order.index(flavour)
    raise KitError(f"flavour {flavour} is not one of any kit")


def library_name(flavour, corner, kit=None):
    kit = kit or next(name for name in kits() if flavour in description(name)["flavours"])
    return description(kit)["library"].format(flavour=flavour, corner=corner)


UNIT_FIELDS = [
    "time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
    "pulling_resistance_unit", "leakage_power_unit",
]
THRESHOLD_FIELDS = [
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
]
NOMINAL_FIELDS = ["nom_process", "nom_temperature", "nom_voltage"]
DESIGN_RULE_FIELDS = ["default_max_transition", "default_fanout_load", "default_output_pin_cap"]
HEADER_FIELDS = UNIT_FIELDS + THRESHOLD_FIELDS + NOMINAL_FIELDS + DESIGN_RULE_FIELDS + ["default_operating_conditions"]


@dataclass
class Header:
    source: str
    fields: dict
    voltage_map: list
    operating_conditions: dict
    condition_name: str
    groups: tuple = ()

    @property
    def vdd(self):
        return float(self.operating_conditions["voltage"])

    @property
    def temp(self):
        return float(self.operating_conditions["temperature"])

    def pct(self, name):
        return float(self.fields[name])

    @property
    def derate(self):
        return float(self.fields["slew_derate_from_library"])

    def ramp(self, slew, edge):
        # full swing of a straight ramp whose slew-threshold span, derated, equals the index slew
        span = self.pct(f"slew_upper_threshold_pct_{edge}") - self.pct(f"slew_lower_threshold_pct_{edge}")
        return slew * self.derate / (span / 100.0)

    @property
    def time_scale(self):
        """ps in the header's unit of time"""
        return unit_scale(self.fields["time_unit"], TIME_UNITS, self.source)

    @property
    def capacitance_scale(self):
        """fF in the header's unit of capacitance"""
        return unit_scale(self.fields["capacitive_load_unit"], CAPACITANCE_UNITS, self.source)

    def same_as(self, other, leaving_out=()):
        fields = {name: value for name, value in self.fields.items() if name not in leaving_out}
        others = {name: value for name, value in other.fields.items() if name not in leaving_out}
        return (fields == others and self.voltage_map == other.voltage_map
                and self.operating_conditions == other.operating_conditions
                and self.condition_name == other.condition_name)


TAKEN_OVER = UNIT_FIELDS + THRESHOLD_FIELDS + NOMINAL_FIELDS
NAMED_GROUPS = ("input_voltage", "output_voltage")


def header_differences(named, other):
    """values the writer takes over that differ between the named header and another file that feeds the
    same library, and differences of names, groups and default limits, which are only reported"""
    refused, reported = [], []
    for name in TAKEN_OVER:
        mine, theirs = named.fields[name], other.fields[name]
        same = mine == theirs
        if not same and name in THRESHOLD_FIELDS + NOMINAL_FIELDS:
            same = float(mine) == float(theirs)
        if not same:
            refused.append(f"{name} {theirs} against {mine}")
    for key in ("process", "temperature", "voltage"):
        if named.operating_conditions[key] != other.operating_conditions[key]:
            refused.append(f"operating_conditions {key} {other.operating_conditions[key]:g} against "
                           f"{named.operating_conditions[key]:g}")
    if dict(named.voltage_map) != dict(other.voltage_map):
        refused.append(f"voltage_map {other.voltage_map} against {named.voltage_map}")
    if named.condition_name != other.condition_name:
        reported.append(f"operating conditions {other.condition_name} against {named.condition_name}")
    for name in DESIGN_RULE_FIELDS:
        if float(named.fields[name]) != float(other.fields[name]):
            reported.append(f"{name} {other.fields[name]} against {named.fields[name]}")
    if named.groups != other.groups:
        reported.append(f"groups {', '.join(other.groups) or 'none'} against {', '.join(named.groups) or 'none'}")
    return refused, reported


@dataclass
class DeviceSize:
    prefix: str
    measure: str
    sizes: dict
    amounts: dict


@dataclass
class CellView:
    name: str
    flavour: str
    liberty: str
    area: float
    index_1: list
    index_2: list
    header: Header
    pins: dict = field(default_factory=dict)
    load_floor: float = 0.0


def _read_text(path):
    try:
        if path.endswith(".gz"):
            with gzip.open(path, "rt") as handle:
                return handle.read()
        with open(path) as handle:
            return handle.read()
    except (OSError, EOFError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read ({error})") from error


def _group_block(text, keyword, name):
    match = re.search(r"^\s*" + keyword + r'\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text, re.M)
    if not match:
        return None
    depth = 0
    for brace in re.finditer(r"[{}]", text[match.end() - 1:]):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return text[match.start():match.end() + brace.start()]
    return None


def _number(value):
    return float(str(value).strip('"'))


def _index(table, key):
    raw = table.get(key)
    if raw is None:
        return None
    if isinstance(raw, list):
        raw = raw[0]
    text = str(raw).strip('"')
    return [float(item) for item in text.replace(",", " ").split()]


def check_names(kit, corner):
    """a kit and a corner of it, as the command line names them"""
    found = description(kit)
    if corner not in found["corners"]:
        raise KitError(f"corner '{corner}' is not a corner of kit {kit}; its corners are "
                       f"{', '.join(found['corners'])}")


VARIABLES = ("PDK_ROOT", "FLOW_HOME")


class Kit:
    def __init__(self, name, corner, flow_home=None, pdk_root=None, headers=None):
        check_names(name, corner)
        self.name = name
        self.corner = corner
        self.description = description(name)
        self.roots = {"PDK_ROOT": pdk_root or os.environ.get("PDK_ROOT"),
                      "FLOW_HOME": flow_home or os.environ.get("FLOW_HOME")}
        self._texts = {}
        self._cells = {}
        self._files = {}
        self._headers = {}
        self.header_files = headers or {}
        self.notes = []

    @property
    def pdk_root(self):
        return self.roots["PDK_ROOT"]

    @property
    def flow_home(self):
        return self.roots["FLOW_HOME"]

    # files
    def _path(self, template, flavour=None, **more):
        """a path of the description with its variables, flavour and corner filled in"""
        values = dict(corner=self.corner, CORNER=self.description["corners"][self.corner], **more)
        if flavour is not None:
            values.update(flavour=flavour, FLAVOUR=self.description["flavours"][flavour])
        used = [name for name in VARIABLES if f"${name}" in template]
        for name in used:
            if not self.roots[name]:
                raise KitError(f"{name} is not set")
            template = template.replace(f"${name}", self.roots[name])
        return template.format(**values), used

    def _need(self, template, flavour=None, **more):
        path, used = self._path(template, flavour, **more)
        if not os.path.isfile(path):
            where = ", ".join(f"{name}={self.roots[name]}" for name in used) or "the current folder"
            raise KitError(f"{path}: missing, looked for under {where}")
        return path

    def model_card(self, other=None):
        """the card of the corner for ASAP7; for a kit whose models are sections of one library, the file
        that holds the section of the corner, see model_section; other names a library of [models] others"""
        models = self.description["models"]
        if other is not None:
            if other not in models.get("others", {}):
                raise KitError(f"kit {self.name} describes no model library {other} ([models] others)")
            return self._need(models["others"][other]["library"])
        return self._need(models["card"] if "card" in models else models["library"])

    def model_set_name(self, other=None):
        """the folder of the model library, which names the model set (combined, ngspice)"""
        return os.path.basename(os.path.dirname(self.model_card(other)))

    def model_section(self, other=None):
        """the .param and .include lines of the corner's section of the kit's model library, with the
        included paths made absolute, or None for a kit with one card per corner"""
        models = self.description["models"]
        if "library" not in models:
            if other is not None:
                raise KitError(f"kit {self.name} has one card per corner and no other model library")
            return None
        path = self.model_card(other)
        name = models["sections"].get(self.corner)
        if name is None:
            raise KitError(f"{path}: the kit description names no section for corner {self.corner}")
        match = re.search(r"^\.lib\s+" + re.escape(name) + r"\s*$(.*?)^\.endl\b", self._text(path), re.M | re.S | re.I)
        if not match:
            raise KitError(f"{path}: section {name} missing")
        lines = []
        for line in match.group(1).splitlines():
            include = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
            if include:
                target = include.group(1).strip("\"'")
                line = f'.include "{os.path.normpath(os.path.join(os.path.dirname(path), target))}"'
            if line.strip() and not line.startswith("*"):
                lines.append(line)
        return "\n".join(lines) + "\n"

    def deck_models(self, folder, other=None):
        """the file that a deck includes for the models of the corner: the card, or the section of the model library
        written out into the folder"""
        section = self.model_section(other)
        if section is None:
            return self.model_card()
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"models.{self.name}.{self.corner}.spice")
        with open(path, "w") as handle:
            handle.write(f"* {self.name} device models at {self.corner}, from {self.model_card(other)}\n" + section)
        return path

    def card_digest(self):
        """SHA-256 of the model files of the corner as the decks read them: the card, or the section of the model
        library with every file it includes, and the compiled model that .spiceinit loads"""
        import hashlib
        from . import spice
        section = self.model_section()
        text = section if section is not None else f'.include "{self.model_card()}"\n'
        try:
            digest = hashlib.sha256(spice.inline_includes(text).encode())
        except spice.SessionError as error:
            raise KitError(str(error)) from error
        if self.osdi():
            with open(self.osdi(), "rb") as handle:
                digest.update(b"\0" + handle.read())
        return digest.hexdigest()

    def osdi(self):
        models = self.description["models"]
        return self._need(models["osdi"]) if "osdi" in models else None

    def spiceinit(self):
        lines = [line.format(osdi=self.osdi()) for line in self.description["models"]["spiceinit"]]
        return "\n".join(lines + ["set num_threads=1"]) + "\n"

    def runner(self, build, workers=None, corner="", other=None):
        """the runner of the kit's model set, or of the other model library named, with the log lines that
        library is known to print"""
        from . import spice
        accepted = ()
        if other is not None:
            self.model_card(other)
            accepted = tuple(self.description["models"]["others"][other]["accepted"])
        return spice.Runner(build, self.osdi(), workers, corner, self.spiceinit(),
                            self.description["models"]["ignored_parameters"], accepted)

    def device_models(self, flavour):
        """the model names of the flavour's n and p devices, for the drain-current sweep of the effort report"""
        models = self.description.get("devices", {}).get("models", {})
        if flavour not in models:
            raise KitError(f"kit {self.name} describes no devices of flavour {flavour} ([devices]), which the "
                           f"effort report needs")
        return models[flavour]

    def device_size(self):
        """the instance prefix and size measure of the kit's devices, and the instance parameters of the swept n
        and p devices with their amount of that measure, which the figures per unit divide by"""
        devices = self.description.get("devices")
        if not devices:
            raise KitError(f"kit {self.name} describes no devices ([devices]), which the effort report needs")
        path = KITS_FOLDER / f"{self.name}.toml"
        amounts = {kind: size_amount(text, devices["measure"], f"{path}: [devices] size of {kind}")
                   for kind, text in zip(DEVICE_TYPES, devices["size"])}
        return DeviceSize(devices["prefix"], devices["measure"], dict(zip(DEVICE_TYPES, devices["size"])), amounts)

    def supplies(self):
        """the node of every supply and body pin: vdd or vss"""
        found = self.description["supplies"]
        nodes = {found["power"]: "vdd", found["ground"]: "vss"}
        for body, rail in found["bodies"].items():
            if rail not in nodes:
                raise KitError(f"body pin {body} ties to {rail}, which is neither {found['power']} nor {found['ground']}")
            nodes[body] = nodes[rail]
        return nodes

    def netlist(self, flavour, cell=None):
        netlist = self.description["netlist"]
        if "file" in netlist:
            return self._need(netlist["file"], flavour)
        path, _ = self._path(netlist["extracted"], flavour, cell=cell)
        if not os.path.isfile(path):
            raise KitError(f"{path}: missing; write it with `{netlist['extraction']}` from the repository root")
        return path

    def lef(self, flavour):
        return self._need(self.description["lef"]["file"], flavour)

    def liberty_files(self, flavour):
        pattern, used = self._path(self.description["liberty"]["files"], flavour)
        # one file under two names (the SIMPLE RVT FF file of 211120 links to that of 250407) is read once
        files = sorted({os.path.realpath(path) for path in glob.glob(pattern)})
        if not files:
            where = ", ".join(f"{name}={self.roots[name]}" for name in used)
            raise KitError(f"{pattern}: no Liberty file, looked for under {where}")
        return files

    def _text(self, path):
        if path not in self._texts:
            self._texts[path] = _read_text(path)
        return self._texts[path]

    # header
    def _header(self, path, text):
        start = re.search(r"^\s*cell\s*\(", text, re.M)
        head = text[:start.start()] if start else text
        opening = re.search(r"^\s*library\s*\(", head, re.M)
        if not opening:
            raise KitError(f"{path}: no library group")
        try:
            library = parse_liberty(head[opening.start():] + "\n}\n")
        except Exception as error:
            raise KitError(f"{path}: header does not parse ({error})") from error
        fields = {}
        for name in HEADER_FIELDS:
            value = library.get(name)
            if value is None:
                raise KitError(f"{path}: header field {name} missing")
            fields[name] = str(value).strip('"') if not isinstance(value, list) else ",".join(str(v) for v in value)
        for name in THRESHOLD_FIELDS + NOMINAL_FIELDS + DESIGN_RULE_FIELDS:
            try:
                float(fields[name])
            except ValueError as error:
                raise KitError(f"{path}: header field {name} is not a number ({fields[name]})") from error
        voltage_map = [(str(a.value[0]), _number(a.value[1])) for a in library.attributes if a.name == "voltage_map"]
        if not voltage_map:
            raise KitError(f"{path}: header field voltage_map missing")
        condition_name = fields["default_operating_conditions"]
        conditions = [g for g in library.get_groups("operating_conditions") if str(g.args[0]).strip('"') == condition_name]
        if not conditions:
            raise KitError(f"{path}: operating_conditions ({condition_name}) missing")
        operating = {}
        for key in ("process", "temperature", "voltage"):
            value = conditions[0].get(key)
            if value is None:
                raise KitError(f"{path}: operating_conditions field {key} missing")
            operating[key] = _number(value)
        if not -40 <= operating["temperature"] <= 125:
            raise KitError(f"{path}: temperature {operating['temperature']} C is outside -40 to 125 C")
        units = self.description["units"]
        for field_name, unit, scales in (("time_unit", units["time"], TIME_UNITS),
                                         ("capacitive_load_unit", units["capacitance"], CAPACITANCE_UNITS)):
            if unit_scale(fields[field_name], scales, path) != unit_scale(unit, scales, path):
                raise KitError(f"{path}: {field_name} {fields[field_name]} is not the kit's {unit}")
        groups = tuple(name for name in NAMED_GROUPS if library.get_groups(name))
        return Header(path, fields, voltage_map, operating, condition_name, groups)

    def header_file(self, flavour):
        """the shipped file whose header the flavour's library takes: the configuration's, else the file of
        the flavour's INVx2"""
        name = self.header_files.get(flavour)
        if name is None:
            return self._liberty_of(self.reference_cell(flavour), flavour)[0]
        if not re.fullmatch(self.description["liberty"]["header_pattern"], name):
            raise KitError(f"{name}: not a Liberty file name of kit {self.name}")
        folder = os.path.dirname(self.description["liberty"]["files"])
        path = os.path.realpath(self._need(os.path.join(folder, name), flavour))
        if path not in self.liberty_files(flavour):
            raise KitError(f"{name}: not a Liberty file of flavour {flavour} at corner {self.corner}")
        return path

    def header(self, flavour):
        if flavour not in self._headers:
            path = self.header_file(flavour)
            self._headers[flavour] = self._header(path, self._text(path))
        return self._headers[flavour]

    def check_library(self, flavour, cells):
        """every file that feeds the flavour's library against its named header, before any simulation;
        a value the writer takes over that differs stops the run, and a difference in names is noted"""
        named = self.header(flavour)
        paths = sorted({path for cell in cells for path in self._files_of(cell, flavour)})
        for path in paths:
            if path == named.source:
                continue
            refused, reported = header_differences(named, self._header(path, self._text(path)))
            if refused:
                raise KitError(f"{path}: {refused[0]}, which {named.source} gives for the same library")
            self.notes += [f"{os.path.basename(path)}: {note} of {os.path.basename(named.source)}"
                           for note in reported]
        return self.notes

    def reference_cell(self, flavour):
        return reference_cell(self.name, flavour)

    def shipped_cells(self, cells, folder):
        """the kit's own library of the corner cut down to the cells named, one file in the folder per shipped file
        that holds one of them, each with that file's header; the paths written"""
        chosen = {}
        for cell in cells:
            path = self._files_of(cell, flavour_of(cell))[0]
            chosen.setdefault(path, []).append(cell)
        os.makedirs(folder, exist_ok=True)
        written = []
        for path, names in sorted(chosen.items()):
            text = self._text(path)
            start = re.search(r"^\s*cell\s*\(", text, re.M)
            opening = re.search(r"^\s*library\s*\(", text[:start.start()], re.M)
            if not opening:
                raise KitError(f"{path}: no library group before its first cell")
            # each group closes: _files_of found it
            blocks = [_group_block(text, "cell", name) for name in sorted(names)]
            name = re.sub(r"\.gz$", "", os.path.basename(path))
            target = os.path.join(folder, name)
            with open(target, "w") as handle:
                handle.write(text[opening.start():start.start()] + "\n".join(blocks) + "\n}\n")
            written.append(target)
        return written

    # cells
    def _files_of(self, cell, flavour):
        if (cell, flavour) not in self._files:
            paths = [path for path in self.liberty_files(flavour) if _group_block(self._text(path), "cell", cell)]
            if not paths:
                raise KitError(f"{cell}: not in any Liberty file of flavour {flavour} at corner {self.corner}")
            self._files[(cell, flavour)] = paths
        return self._files[(cell, flavour)]

    def _liberty_of(self, cell, flavour):
        path = self._files_of(cell, flavour)[0]
        text = self._text(path)
        return path, text, _group_block(text, "cell", cell)

    def _grid(self, cell, path, block):
        try:
            group = parse_liberty("library (cut) {\n" + block + "\n}\n").get_groups("cell")[0]
        except Exception as error:
            raise KitError(f"{path}: cell {cell} does not parse ({error})") from error
        grids = set()
        pins = {}
        for pin in group.get_groups("pin"):
            pins[str(pin.args[0]).strip('"')] = str(pin.get("direction")).strip('"')
            for timing in pin.get_groups("timing"):
                for table in timing.groups:
                    if table.group_name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        first, second = _index(table, "index_1"), _index(table, "index_2")
                        if first is None or second is None:
                            raise KitError(f"{path}: {cell} {table.group_name} has no index_1 or index_2")
                        grids.add((tuple(first), tuple(second)))
        if not grids:
            raise KitError(f"{path}: {cell} has no timing table")
        if len(grids) > 1:
            raise KitError(f"{path}: {cell} timing tables use {len(grids)} different index grids")
        return grids.pop(), pins

    def _area(self, cell, flavour):
        path = self.lef(flavour)
        text = self._text(path)
        match = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^END\s+" + re.escape(cell), text, re.M | re.S)
        if not match:
            raise KitError(f"{path}: macro {cell} missing")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"{path}: SIZE of {cell} missing")
        return round(float(size.group(1)) * float(size.group(2)), 6)

    def cell(self, cell):
        if cell in self._cells:
            return self._cells[cell]
        flavour = flavour_of(cell)
        found = []
        for path in self._files_of(cell, flavour):
            grid, pins = self._grid(cell, path, _group_block(self._text(path), "cell", cell))
            found.append((path, grid, pins))
        path, grid, pins = found[0]
        for other, other_grid, _ in found[1:]:
            if other_grid != grid:
                raise KitError(f"{cell}: index grids differ between {path} and {other}")
        # the index in ps and fF, whatever the header's units
        header = self.header(flavour)
        index_1 = [round(value * header.time_scale, 9) for value in grid[0]]
        index_2 = [round(value * header.capacitance_scale, 9) for value in grid[1]]
        view = CellView(cell, flavour, path, self._area(cell, flavour), index_1, index_2, header, pins)
        self._cells[cell] = view
        return view
