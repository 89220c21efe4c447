import glob
import gzip
import os
import re
from dataclasses import dataclass, field

from liberty.parser import parse_liberty


class KitError(Exception):
    pass


FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = {"tt": "TT", "ff": "FF", "ss": "SS"}
# the corner whose models are the priors of a transfer at the others
REFERENCE_CORNER = "tt"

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
class CellView:
    name: str
    flavour: str
    liberty: str
    area: float
    index_1: list
    index_2: list
    header: Header
    pins: dict = field(default_factory=dict)


def flavour_of(cell):
    match = re.fullmatch(r"\w+_ASAP7_75t_(R|L|SL)", cell)
    if not match:
        raise KitError(f"{cell}: not an ASAP7 7.5-track cell name")
    return match.group(1)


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
    match = re.search(r"^\s*" + keyword + r"\s*\(\s*" + re.escape(name) + r"\s*\)\s*\{", text, re.M)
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


KITS = ("asap7",)


def check_names(kit, corner):
    """a kit and a corner of it, as the command line names them"""
    if kit not in KITS:
        raise KitError(f"kit '{kit}' is not supported; the kits are {', '.join(KITS)}")
    if corner not in CORNERS:
        raise KitError(f"corner '{corner}' is not a corner of kit {kit}; its corners are {', '.join(CORNERS)}")


class Kit:
    def __init__(self, name, corner, flow_home=None, pdk_root=None, headers=None):
        check_names(name, corner)
        self.name = name
        self.corner = corner
        self.flow_home = flow_home or os.environ.get("FLOW_HOME")
        self.pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not self.flow_home:
            raise KitError("FLOW_HOME is not set")
        if not self.pdk_root:
            raise KitError("PDK_ROOT is not set")
        self.platform = os.path.join(self.flow_home, "platforms", "asap7")
        self._texts = {}
        self._cells = {}
        self._files = {}
        self._headers = {}
        self.header_files = headers or {}
        self.notes = []

    # files
    def _need(self, path, variable):
        if not os.path.isfile(path):
            root = self.pdk_root if variable == "PDK_ROOT" else self.flow_home
            raise KitError(f"{path}: missing, looked for under {variable}={root}")
        return path

    def model_card(self):
        return self._need(os.path.join(self.pdk_root, "asap7", "models", "ngspice", f"7nm_{CORNERS[self.corner]}.pm"),
                          "PDK_ROOT")

    def osdi(self):
        return self._need(os.path.join(self.pdk_root, "asap7", "models", "osdi", "bsimcmg.osdi"), "PDK_ROOT")

    def netlist(self, flavour):
        return self._need(os.path.join(self.pdk_root, "asap7", "netlist", f"asap7sc7p5t_28_{flavour}.sp"),
                          "PDK_ROOT")

    def lef(self, flavour):
        return self._need(os.path.join(self.platform, "lef", f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"),
                          "FLOW_HOME")

    def liberty_files(self, flavour):
        pattern = os.path.join(self.platform, "lib", "NLDM",
                               f"asap7sc7p5t_*_{FLAVOURS[flavour]}_{CORNERS[self.corner]}_nldm_*.lib*")
        # one file under two names (the SIMPLE RVT FF file of 211120 links to that of 250407) is read once
        files = sorted({os.path.realpath(path) for path in glob.glob(pattern)})
        if not files:
            raise KitError(f"{pattern}: no Liberty file, looked for under FLOW_HOME={self.flow_home}")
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
        if fields["time_unit"] != "1ps" or fields["capacitive_load_unit"] != "1,ff":
            raise KitError(f"{path}: units {fields['time_unit']} and {fields['capacitive_load_unit']} are not 1ps and 1,ff")
        groups = tuple(name for name in NAMED_GROUPS if library.get_groups(name))
        return Header(path, fields, voltage_map, operating, condition_name, groups)

    def header_file(self, flavour):
        """the shipped file whose header the flavour's library takes: the configuration's, else the file of
        the flavour's INVx2"""
        name = self.header_files.get(flavour)
        if name is None:
            return self._liberty_of(self.reference_cell(flavour), flavour)[0]
        path = os.path.realpath(self._need(os.path.join(self.platform, "lib", "NLDM", name), "FLOW_HOME"))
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
        return f"INVx2_ASAP7_75t_{flavour}"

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
            group = parse_liberty("library (cut) {\n" + block + "\n}\n").get_group("cell", cell)
        except Exception as error:
            raise KitError(f"{path}: cell {cell} does not parse ({error})") from error
        grids = set()
        pins = {}
        for pin in group.get_groups("pin"):
            pins[str(pin.args[0]).strip('"')] = str(pin.get("direction"))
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
        index_1, index_2 = grid
        view = CellView(cell, flavour, path, self._area(cell, flavour), list(index_1), list(index_2),
                        self.header(flavour), pins)
        self._cells[cell] = view
        return view
