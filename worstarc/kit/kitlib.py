# Kit library header and comparison

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from . import boolean
from .ngspice import PDK, pdk_root

HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    process: str
    slew_ratio: float = 1.0     # the corner's output slews over the nominal corner's

    @property
    def kit_library(self):
        return f"sg13g2_stdcell_{self.name}.lib"


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "mos_tt", 1.20, 25.0, "tt"),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125.0, "ss", 1.5),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}'; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def kit_folder():
    return pdk_root() / PDK / "libs.ref" / "sg13g2_stdcell"


def _unquote(value):
    text = str(value).strip()
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def read_liberty(path, error_class, what="Liberty"):
    """Parse one Liberty file; an unreadable or unparsable file raises error_class naming it
    (liberty-parser's message gives the line)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise error_class(f"{path}: cannot read the {what} ({error.strerror})") from None
    try:
        return parse_liberty(text)
    except Exception as error:
        raise error_class(f"{path}: cannot parse the {what}: {error}") from None


@lru_cache(maxsize=None)
def kit_library_path(corner_name):
    return kit_folder() / "lib" / corner(corner_name).kit_library


def kit_library(corner_name):
    return read_liberty(kit_library_path(corner_name), KitError, "kit Liberty")


@dataclass
class Header:
    attributes: dict
    capacitive_load_unit: tuple
    slews: list
    loads: list
    library_name: str

    def number(self, name):
        return float(self.attributes[name])

    @property
    def thresholds(self):
        return {key: self.number(key) for key in HEADER_ATTRIBUTES if "threshold" in key}

    @property
    def derate(self):
        return self.number("slew_derate_from_library")

    @property
    def time_scale(self):
        return _unit_scale(self.attributes["time_unit"], "s")

    @property
    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        return float(value) * _unit_scale("1" + unit, "f")

    @property
    def current_scale(self):
        return _unit_scale(self.attributes["current_unit"], "A")


def _unit_scale(text, base):
    match = re.fullmatch(r"(\d*\.?\d*)\s*([munpf]?)" + re.escape(base), _unquote(text).strip())
    if not match:
        raise KitError(f"cannot read the unit '{text}'")
    prefix = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1) or 1) * prefix


def _numbers(value):
    return [float(v) for v in _unquote(value).replace('"', "").split(",")]


def header(corner_name):
    library = kit_library(corner_name)
    attributes = {}
    for name in HEADER_ATTRIBUTES:
        value = library[name]
        if value is None:
            raise KitError(f"kit library of {corner_name} has no {name}")
        attributes[name] = _unquote(value)
    unit = library.get_attributes("capacitive_load_unit")
    if not unit:
        raise KitError(f"kit library of {corner_name} has no capacitive_load_unit")
    load_unit = tuple(_unquote(v) for v in unit[0])
    template = library.get_group("lu_table_template", DELAY_TEMPLATE)
    if template is None:
        raise KitError(f"kit library of {corner_name} has no template {DELAY_TEMPLATE}")
    slews = _numbers(template["index_1"][0])
    loads = _numbers(template["index_2"][0])
    for name, expected in (("variable_1", "input_net_transition"),
                           ("variable_2", "total_output_net_capacitance")):
        if _unquote(template[name]) != expected:
            raise KitError(f"template {DELAY_TEMPLATE} has {name} {template[name]}, not {expected}")
    return Header(attributes, load_unit, slews, loads, str(library.args[0]))


def lef_area(cell_name):
    path = kit_folder() / "lef" / "sg13g2_stdcell.lef"
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["MACRO", cell_name]:
            inside = True
        elif inside and words[:1] == ["SIZE"]:
            if len(words) < 4 or words[2] != "BY":
                raise KitError(f"{path}:{number}: cannot read SIZE of {cell_name}")
            return round(float(words[1]) * float(words[3]), 6)
        elif inside and words[:1] == ["END"] and words[1:2] == [cell_name]:
            break
    raise KitError(f"{path}: no SIZE for {cell_name}")


# comparison with the kit

# Liberty's one-edge three-state types: enable rise is Z to 1, disable rise 0 to Z
EDGE_TYPE = re.compile(r"^(three_state_enable|three_state_disable)_(rise|fall)$")


@dataclass
class KitArc:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: object

    @property
    def arc_type(self):
        """The timing type of the arc that this group belongs to, without an edge."""
        match = EDGE_TYPE.match(self.timing_type)
        return match.group(1) if match else self.timing_type

    @property
    def edge(self):
        """True for a rise-only group, False for a fall-only one, None for a group of both edges."""
        match = EDGE_TYPE.match(self.timing_type)
        return None if match is None else match.group(2) == "rise"


def cube_edges(arc, cube):
    """The output edges that one cube of a discovered arc drives: both for a combinational arc, the
    level that the cube drives to for an enable arc (Z to 1 is rise), and the level that it leaves
    for a disable arc (0 to Z is rise)."""
    if arc.timing_type == "combinational":
        return {True, False}
    return {cube.level == (1 if arc.timing_type == "three_state_enable" else 0)}


def arc_edges(arc):
    if arc.timing_type == "combinational":
        return {True, False}
    return {edge for cube in arc.cubes for edge in cube_edges(arc, cube)}


def kit_cell(corner_name, cell_name):
    library = kit_library(corner_name)
    group = library.get_group("cell", cell_name)
    if group is None:
        raise KitError(f"the kit library of {corner_name} has no cell {cell_name}")
    pins, arcs = {}, []
    for pin in group.get_groups("pin"):
        name = _unquote(pin.args[0])
        pins[name] = {key: _unquote(pin[key]) if pin[key] is not None else None
                      for key in ("direction", "function", "three_state")}
        for timing in pin.get_groups("timing"):
            when = timing["when"]
            arcs.append(KitArc(name, _unquote(timing["related_pin"]),
                               _unquote(timing["timing_type"] or "combinational"),
                               _unquote(timing["timing_sense"]),
                               _unquote(when) if when is not None else None))
    return pins, arcs


def _when_line(path, cell_name, when):
    # liberty-parser keeps no line numbers, so look for the text below the cell's own group
    cell = re.compile(r'^\s*cell\s*\(\s*"?' + re.escape(cell_name) + r'"?\s*\)')
    group = re.compile(r'^\s*when\s*:\s*"?' + re.escape(when) + r'"?\s*;')
    inside = False
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return None
    for number, line in enumerate(lines, 1):
        if cell.match(line):
            inside = True
        elif inside and re.match(r"^\s*cell\s*\(", line):
            break
        elif inside and group.match(line):
            return number
    return None


def _when_error(corner_name, cell_name, name, when, message):
    path = kit_library_path(corner_name)
    line = _when_line(path, cell_name, when)
    where = f"{path}:{line}" if line else str(path)
    return KitError(f"{where}: {cell_name}: {name} when {when}: {message}")


def _cube_name(cube):
    return boolean.cube_text(cube.when) or "any"


def match_when(arc, kit_arc, inputs, fail):
    """The discovery cubes whose sensitising side states a kit when covers, exactly, with their
    sense; or no cubes and the reason. For a one-edge kit group only the cubes that drive its edge
    count. fail(message) builds the error for a when that cannot be read."""
    try:
        tree = boolean.parse(kit_arc.when)
    except boolean.ExpressionError as error:
        raise fail(f"cannot read the when: {error}") from None
    unknown = sorted(boolean.variables(tree) - set(inputs))
    if unknown:
        raise fail(f"the when names {', '.join(unknown)}, not an input of the cell")
    if arc.related_pin in boolean.variables(tree):
        return [], None, f"holds the related pin {arc.related_pin} itself"

    # sensitising side states that the when covers, cube by cube
    cubes = [c for c in arc.cubes if kit_arc.edge is None or kit_arc.edge in cube_edges(arc, c)]
    covered = [[state for state in c.states if boolean.evaluate(tree, state)] for c in cubes]
    touched = [(c, states) for c, states in zip(cubes, covered) if states]
    whole = [len(states) == len(c.states) for c, states in zip(cubes, covered)]

    if not touched:
        return [], None, "covers no side state that sensitises the arc"
    if len(touched) == 1 and len(touched[0][1]) == len(touched[0][0].states):
        return [touched[0][0]], touched[0][0].sense, None
    # an arc without when arcs is one group, so a when that covers all of it is the default arc
    if not arc.conditional and all(whole):
        return cubes, arc.timing_sense, None
    if len(touched) > 1:
        return [], None, (f"covers side states of {len(touched)} of discovery's cubes "
                          f"({', '.join(_cube_name(c) for c, _ in touched)})")
    cube, states = touched[0]
    return [], None, (f"covers {len(states)} of the {len(cube.states)} side states of "
                      f"discovery's cube {_cube_name(cube)}")


def compare(discovery, corner_name):
    """Differences between a discovery and the kit cell, as (kind, arc or pin, reason)."""
    cell = discovery.cell
    pins, kit_arcs = kit_cell(corner_name, cell.name)
    inputs = cell.inputs
    findings = []

    # functions and three_state as truth tables
    for output in cell.outputs:
        kit = pins.get(output)
        if kit is None or kit["direction"] != "output":
            findings.append(("miss", output, "the kit has no output pin of this name"))
            continue
        ours_floating = tuple(v == "Z" for v in discovery.tables[output])
        kit_floating = (boolean.truth_table(kit["three_state"], inputs) if kit["three_state"]
                        else tuple(False for _ in ours_floating))
        kit_values = boolean.truth_table(kit["function"], inputs)
        differ = []
        for index, value in enumerate(discovery.tables[output]):
            state = " ".join(f"{p}={(index >> b) & 1}" for b, p in enumerate(inputs))
            if kit_floating[index] and value != "Z":
                differ.append(f"{state}: drives {value}, the kit floats")
            elif value == "Z" and not kit_floating[index]:
                differ.append(f"{state}: floats, the kit drives {int(kit_values[index])}")
            elif value != "Z" and bool(value) != kit_values[index]:
                differ.append(f"{state}: drives {value}, the kit drives {int(kit_values[index])}")
        if differ:
            floating = [index for index, value in enumerate(discovery.tables[output])
                        if value == "Z" and not kit_floating[index]]
            levels = sorted({int(kit_values[index]) for index in floating})
            total = 2 ** len(inputs)
            level = str(levels[0]) if len(levels) == 1 else "a level"
            summary = (f"{output} floats in {len(floating)} of {total} states where the kit drives {level}"
                       if floating else f"{output} differs in {len(differ)} of {total} states")
            findings.append(("miss", f"{output} function", summary + "; " + "; ".join(differ[:4])))

    # arcs by pin, related pin, type and sense; when conditions by the side states they cover
    ours = {}
    for arc in discovery.arcs:
        ours[(arc.pin, arc.related_pin, arc.timing_type)] = arc
    kit_keys, kit_edges, matches = set(), {}, {}
    for kit_arc in kit_arcs:
        key = (kit_arc.pin, kit_arc.related_pin, kit_arc.arc_type)
        kit_keys.add(key)
        edges = {True, False} if kit_arc.edge is None else {kit_arc.edge}
        kit_edges[key] = kit_edges.get(key, set()) | edges
        name = f"{kit_arc.related_pin}->{kit_arc.pin} {kit_arc.timing_type}"
        arc = ours.get(key)
        if arc is None:
            findings.append(("miss", name, "the kit has this arc and discovery does not"))
            continue
        if kit_arc.edge is not None and kit_arc.edge not in arc_edges(arc):
            findings.append(("miss", name, f"discovery's {arc.timing_type} arc never drives the output "
                                           f"{'rise' if kit_arc.edge else 'fall'}"))
            continue
        if kit_arc.when is None:
            if kit_arc.timing_sense != arc.timing_sense:
                findings.append(("miss", name, f"sense {arc.timing_sense}, the kit {kit_arc.timing_sense}"))
            continue
        when_name = f"{name} when {kit_arc.when}"
        matched, sense, reason = match_when(
            arc, kit_arc, inputs,
            lambda message: _when_error(corner_name, cell.name, name, kit_arc.when, message))
        matches.setdefault(key, set()).update(id(c) for c in matched)
        if not matched:
            findings.append(("miss", when_name, f"discovery has no when arc with this cube, which {reason}"))
        elif sense != kit_arc.timing_sense:
            findings.append(("miss", when_name, f"sense {sense}, the kit {kit_arc.timing_sense}"))
    for key, arc in ours.items():
        name = f"{arc.related_pin}->{arc.pin} {arc.timing_type}"
        if key not in kit_keys:
            findings.append(("extra", name, "discovery has this arc and the kit does not"))
            continue
        for rising in sorted(arc_edges(arc) - kit_edges[key], reverse=True):
            edge = "rise" if rising else "fall"
            findings.append(("extra", f"{name} {edge}", f"discovery has the {edge} edge of this arc and the "
                                                        f"kit writes only {'fall' if rising else 'rise'} groups"))
        if arc.conditional:
            for cube in arc.cubes:
                if id(cube) not in matches.get(key, set()):
                    states = (f"the side state {boolean.cube_text(cube.states[0])}" if len(cube.states) == 1
                              else f"{len(cube.states)} side states")
                    findings.append(("extra", f"{name} when {boolean.cube_text(cube.when)}",
                                     f"only discovery has this when; it covers {states} ({cube.sense})"))
    return findings
