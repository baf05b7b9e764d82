# Accuracy report

import csv
import io
import json
import math
import re
import statistics
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..characterise.liberty_reader import LibraryError, grid_of, library_units, read_library
from ..characterise.measure import bilinear
from ..kit import kitlib


class ReportError(Exception):
    pass


THREE_STATE_CELLS = ("sg13g2_ebufn_2", "sg13g2_einvn_2")
KINDS = ("combinational", "three_state_enable", "three_state_disable")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CLASSES = {
    "combinational": "Combinational arcs without when",
    "when": "when states",
    "enable": "Three-state enable",
    "disable": "Three-state disable",
    "receiver": "Receiver capacitance",
    "ccs_lumped": "CCS playback on lumped loads",
    "ccs_rc": "CCS playback on RC nets",
}
KIT_CLASSES = ("combinational", "when", "enable", "disable")
REFERENCES = {"kit": "the kit", "ngspice": "ngspice"}

# gap methods: name, columns on an RC row, columns on its lumped net_total row
METHODS = (
    ("CCS playback", ("ccs_delay_ps", "ccs_slew_ps"), ("ccs_delay_ps", "ccs_slew_ps")),
    ("NLDM through Ceff", ("ceff_delay_ps", "ceff_slew_ps"), ("nldm_delay_ps", "nldm_slew_ps")),
    ("OpenSTA dmp_ceff_two_pole", ("dmp_delay_ps", "dmp_slew_ps"), ("dmp_delay_ps", "dmp_slew_ps")),
    ("OpenSTA ccs_ceff", ("ccs_ceff_delay_ps", "ccs_ceff_slew_ps"), ("ccs_ceff_delay_ps", "ccs_ceff_slew_ps")),
)
GAP_SUFFIX = "/net_total"
LISTED_METHOD = METHODS[0][0]          # the method that a pending row can leave without vectors

PLAYBACK_COLUMNS = ("case", "corner", "cell", "group", "kind", "edge", "net", "node", "rc_case", "load_pf",
                    "spice_delay_ps", "spice_slew_ps", "spice_slew_low_ps", "spice_slew_high_ps",
                    "ccs_delay_ps", "ccs_slew_ps", "nldm_delay_ps", "nldm_slew_ps", "ceff_delay_ps", "ceff_slew_ps",
                    "dmp_delay_ps", "dmp_slew_ps", "ccs_ceff_delay_ps", "ccs_ceff_slew_ps", "outcome")
PLAYBACK_NUMBERS = tuple(c for c in PLAYBACK_COLUMNS if c.endswith("_ps")) + ("load_pf",)
PLAYBACK_REQUIRED = ("case", "corner", "cell", "group", "kind", "edge", "load_pf", "spice_delay_ps",
                     "spice_slew_ps", "spice_slew_low_ps", "spice_slew_high_ps")
RECEIVER_COLUMNS = ("corner", "case", "segment", "slew_ns", "load_pf", "table_ff", "ngspice_ff")
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
PATH_HEADER = ["Path", "Corner", "Edge", "OpenSTA ns", "ngspice ns", "Error %", "Result"]
GAP_CSV_COLUMNS = (["corner", "net", "rc_case", "node", "load_pf", "spice_delay_ps", "spice_slew_ps",
                    "lumped_spice_delay_ps", "lumped_spice_slew_ps"]
                   + [f"{key}_{where}_{figure}_pct" for key in ("ccs", "nldm_ceff", "dmp", "ccs_ceff")
                      for where in ("net", "lumped") for figure in ("delay", "slew")])

BINS = 41
PANEL_SIZE = (4.6, 3.2)      # inches
DPI = 100


# statistics

@dataclass
class Point:
    error: float      # %
    name: str
    figure: str       # delay, slew or capacitance


def worst(points):
    """The point of largest error magnitude; of equal magnitudes the first wins."""
    found = points[0]
    for point in points[1:]:
        if abs(point.error) > abs(found.error):
            found = point
    return found


def median(values):
    return statistics.median(values)


def histogram(errors, bins=BINS):
    """Counts and bin edges over a range symmetric about zero, so that zero error lies in the middle bin."""
    reach = max(abs(e) for e in errors) or 1.0
    counts, edges = numpy.histogram(errors, bins=bins, range=(-reach, reach))
    return [int(c) for c in counts], [float(e) for e in edges]


def percent(value, reference, where):
    if reference == 0:
        raise ReportError(f"{where}: the reference value is zero")
    return 100 * (value - reference) / reference


def timing_error(figure, value, low, high, where):
    """Error in % of a delay against the slowest state, or of a slew against the range of the states."""
    if figure == "delay":
        return percent(value, high, where)
    low, high = min(low, high), max(low, high)
    if value < low:
        return percent(value, low, where)
    if value > high:
        return percent(value, high, where)
    return 0.0


# inputs

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read it ({error.strerror})") from None
    if not text.strip():
        raise ReportError(f"{path}: empty")
    return text


def read_json(path):
    text = read_text(path)
    try:
        return json.loads(text), text
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}:{error.lineno}: cannot parse it: {error.msg}") from None


@dataclass
class Row:
    path: Path
    line: int
    cells: dict

    @property
    def where(self):
        return f"{self.path}:{self.line}"

    def __getitem__(self, column):
        return self.cells[column]


def read_csv(path, columns, numbers=(), required=()):
    """Rows of a csv file with the named columns; numbers are parsed, and an empty number is None."""
    path = Path(path)
    reader = csv.reader(io.StringIO(read_text(path)))
    header = next(reader)
    missing = [c for c in columns if c not in header]
    if missing:
        raise ReportError(f"{path}:1: no column {', '.join(missing)}")
    rows = []
    try:
        for fields in reader:
            where = f"{path}:{reader.line_num}"
            if len(fields) != len(header):
                raise ReportError(f"{where}: {len(fields)} fields where the header has {len(header)}")
            cells = dict(zip(header, (f.strip() for f in fields)))
            for column in required:
                if not cells[column]:
                    raise ReportError(f"{where}: no {column}")
            for column in numbers:
                text = cells[column]
                if not text:
                    cells[column] = None
                    continue
                try:
                    value = float(text)
                except ValueError:
                    raise ReportError(f"{where}: cannot read {column} '{text}'") from None
                if not math.isfinite(value):
                    raise ReportError(f"{where}: {column} is {text}")
                cells[column] = value
            rows.append(Row(path, reader.line_num, cells))
    except csv.Error as error:
        raise ReportError(f"{path}:{reader.line_num}: cannot parse it: {error}") from None
    if not rows:
        raise ReportError(f"{path}: no rows under the header")
    return rows


def read_build(path, corners):
    data, _ = read_json(path)
    for key in ("cells", "corners", "transients", "cpu_seconds", "command"):
        if key not in data:
            raise ReportError(f"{path}: no {key}")
    for corner in corners:
        found = data["corners"].get(corner)
        if found is None:
            raise ReportError(f"{path}: no corner {corner}")
        for key in ("transients", "cpu_seconds"):
            if not isinstance(found.get(key), (int, float)):
                raise ReportError(f"{path}: no {key} of {corner}")
    return data


def read_playback(path, corners):
    try:
        rows = read_csv(path, PLAYBACK_COLUMNS, PLAYBACK_NUMBERS, PLAYBACK_REQUIRED)
    except ReportError as error:
        if "no column" in str(error) and "rc_case" in str(error):
            raise ReportError(f"{error}; the playback that wrote it has no lumped net_total cases, "
                              "so run worstarc playback again") from None
        raise
    for row in rows:
        if row["kind"] not in KINDS:
            raise ReportError(f"{row.where}: unknown kind '{row['kind']}'")
        if row["edge"] not in ("rise", "fall"):
            raise ReportError(f"{row.where}: unknown edge '{row['edge']}'")
        if row["corner"] not in kitlib.CORNERS:
            raise ReportError(f"{row.where}: unknown corner '{row['corner']}'")
        if row["net"] and not row["node"]:
            raise ReportError(f"{row.where}: an RC row without a node")
    return [row for row in rows if row["corner"] in corners]


def read_receiver(path, corners):
    rows = read_csv(path, RECEIVER_COLUMNS, ("segment", "slew_ns", "load_pf", "table_ff", "ngspice_ff"),
                    ("corner", "case", "segment", "slew_ns", "table_ff", "ngspice_ff"))
    for row in rows:
        if row["corner"] not in kitlib.CORNERS:
            raise ReportError(f"{row.where}: unknown corner '{row['corner']}'")
    return [row for row in rows if row["corner"] in corners]


def read_reference(path):
    rows = read_csv(path, REFERENCE_COLUMNS, ("own_ps", "kit_ps"), REFERENCE_COLUMNS)
    for row in rows:
        if row["timing_type"] not in KINDS:
            raise ReportError(f"{row.where}: unknown timing_type '{row['timing_type']}'")
        if row["table"] not in TABLES:
            raise ReportError(f"{row.where}: unknown table '{row['table']}'")
    return rows


ITEM = re.compile(r"(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<figure>delay|slew|capacitance)/(?P<arc>[^/]+)"
                  r"(/(?P<edge>rise|fall)(/between|/bend\d+)?)?")


@dataclass
class Item:
    name: str
    where: str
    cell: str
    corner: str
    figure: str
    arc: str          # A-X, A-X@!B or TE_B-Z~neg
    table: float      # ps
    low: float
    high: float
    status: str
    pending: str

    @property
    def pin(self):
        return self.arc.split("@")[0].split("~")[0].split("-")[-1]


def _line_of(text, name):
    found = text.find(json.dumps(name))
    return text.count("\n", 0, found) + 1 if found >= 0 else None


def read_signoff(path, corners):
    """The delay and slew items of sign-off's arcs check; capacitance items are left out."""
    data, text = read_json(path)
    try:
        items = data["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError(f"{path}: no checks.arcs.items") from None
    if not isinstance(items, list) or not items:
        raise ReportError(f"{path}: checks.arcs.items is empty")
    found = []
    for index, item in enumerate(items):
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str):
            raise ReportError(f"{path}: item {index} of checks.arcs.items has no name")
        line = _line_of(text, name)
        where = f"{path}:{line}" if line else f"{path}: item {name}"
        match = ITEM.fullmatch(name)
        if match is None or (match["figure"] != "capacitance" and match["edge"] is None):
            raise ReportError(f"{where}: cannot read the item name {name}")
        if match["figure"] == "capacitance":
            continue
        if match["corner"] not in kitlib.CORNERS:
            raise ReportError(f"{where}: unknown corner in {name}")
        table, ngspice = item.get("table_ps"), item.get("ngspice_ps")
        if (not isinstance(table, (int, float)) or not isinstance(ngspice, list) or len(ngspice) != 2
                or not all(isinstance(v, (int, float)) for v in ngspice)):
            raise ReportError(f"{where}: {name} needs table_ps and ngspice_ps [low, high]")
        pending = item.get("pending", "")
        if not isinstance(pending, str):
            raise ReportError(f"{where}: the pending text of {name} is not a string")
        if match["corner"] in corners:
            found.append(Item(name, where, match["cell"], match["corner"], match["figure"], match["arc"],
                              float(table), float(min(ngspice)), float(max(ngspice)), str(item.get("status", "")),
                              pending))
    return found


@dataclass
class PathRow:
    path: str
    corner: str
    edge: str
    sta: float        # ns
    spice: float
    error: float      # %
    result: str
    where: str


def read_paths(path, corners):
    """The calculator and the rows of a whole-path report."""
    path = Path(path)
    text = read_text(path)
    match = re.search(r"OpenSTA \((\w+)\)", text)
    if match is None:
        raise ReportError(f"{path}: no calculator named as 'OpenSTA (name)'")
    lines = text.splitlines()
    header = [i for i, line in enumerate(lines) if _cells(line) == PATH_HEADER]
    if not header:
        raise ReportError(f"{path}: no table '| {' | '.join(PATH_HEADER)} |'")
    rows = []
    for number in range(header[0] + 3, len(lines) + 1):
        line = lines[number - 1]
        if not line.startswith("|"):
            break
        where = f"{path}:{number}"
        cells = _cells(line)
        if len(cells) != len(PATH_HEADER) or not all(cells):
            raise ReportError(f"{where}: cannot read the path row")
        try:
            sta, spice, error = (float(c) for c in cells[3:6])
        except ValueError:
            raise ReportError(f"{where}: cannot read the path row") from None
        rows.append(PathRow(cells[0], cells[1], cells[2], sta, spice, error, cells[6], where))
    if not rows:
        raise ReportError(f"{path}: the path table has no rows")
    for corner in corners:
        if not any(row.corner == corner for row in rows):
            raise ReportError(f"{path}: no path at {corner}")
    return match.group(1), [row for row in rows if row.corner in corners]


def _cells(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        return None
    return [cell.strip() for cell in text[1:-1].split("|")]


# disable tables against the kit

def _library(path):
    try:
        library = read_library(path)
        return library, library_units(library, path)
    except LibraryError as error:
        raise ReportError(str(error)) from None


def _disable_groups(library, path):
    found = {}
    for cell in library.get_groups("cell"):
        cell_name = kitlib._unquote(cell.args[0])
        if cell_name not in THREE_STATE_CELLS:
            continue
        for pin in cell.get_groups("pin"):
            pin_name = kitlib._unquote(pin.args[0])
            for timing in pin.get_groups("timing"):
                kind = kitlib._unquote(timing["timing_type"] or "combinational")
                if kind.startswith("three_state_disable"):
                    related = kitlib._unquote(timing["related_pin"])
                    found.setdefault((cell_name, pin_name, related), []).append(timing)
    return found


def _table(timing, name, where):
    groups = timing.get_groups(name)
    if len(groups) > 1:
        raise ReportError(f"{where}: {len(groups)} {name} tables")
    if not groups:
        return None
    group = groups[0]
    try:
        slews, loads = grid_of(group, where)
    except LibraryError as error:
        raise ReportError(str(error)) from None
    values = group["values"]
    if values is None:
        raise ReportError(f"{where}: {name} has no values")
    try:
        rows = [[float(v) for v in kitlib._unquote(row).replace('"', "").split(",") if v.strip()] for row in values]
    except ValueError:
        raise ReportError(f"{where}: cannot read the values of {name}") from None
    if [len(r) for r in rows] != [len(loads)] * len(slews):
        raise ReportError(f"{where}: {name} holds {len(rows)} rows for {len(slews)} x {len(loads)} indices")
    return slews, loads, rows


def disable_kit_points(own_path, kit_path):
    """Our disable tables read at every index point of the kit's disable tables of the three-state cells."""
    own, own_units = _library(own_path)
    kit, kit_units = _library(kit_path)
    own_groups, kit_groups = _disable_groups(own, own_path), _disable_groups(kit, kit_path)
    for cell_name in THREE_STATE_CELLS:
        if not any(key[0] == cell_name for key in kit_groups):
            raise ReportError(f"{kit_path}: no three_state_disable group of {cell_name}")
    slew_scale = kit_units.time / own_units.time
    load_scale = kit_units.capacitance / own_units.capacitance
    points = []
    for (cell_name, pin, related), kit_timings in kit_groups.items():
        arc = f"{cell_name}/{related}->{pin}"
        mine = own_groups.get((cell_name, pin, related), [])
        if len(mine) != 1:
            raise ReportError(f"{own_path}: {len(mine)} three_state_disable groups of {arc} where the kit has "
                              f"{len(kit_timings)}")
        for kit_timing in kit_timings:
            for name in TABLES:
                found = _table(kit_timing, name, f"{kit_path}: {arc}")
                if found is None:
                    continue
                ours = _table(mine[0], name, f"{own_path}: {arc}")
                if ours is None:
                    raise ReportError(f"{own_path}: {arc} has no disable {name}, which the kit has")
                slews, loads, values = found
                figure = "delay" if name.startswith("cell") else "slew"
                for i, slew in enumerate(slews):
                    for j, load in enumerate(loads):
                        where = f"{kit_path}: {arc} {name} [{i}, {j}]"
                        value = bilinear(*ours, slew * slew_scale, load * load_scale) * own_units.time
                        reference = values[i][j] * kit_units.time
                        points.append(Point(percent(value, reference, where),
                                            f"{arc} disable {name} at slew {slew * kit_units.time * 1e9:g} ns, "
                                            f"load {load * kit_units.capacitance * 1e12:g} pF: "
                                            f"{value * 1e12:.4g} ps against {reference * 1e12:.4g} ps", figure))
    return points


# arc classes

def group_arc(group, where):
    """A playback group name as an arc name: 'cell/A->X when !B' or 'cell/A->X@!B' gives A-X@!B."""
    match = re.fullmatch(r"[^/]+/(?P<related>[^-]+)->(?P<pin>\w+)(\((?P<type>\w+)\))?(( when |@)(?P<when>.+))?",
                         group)
    if match is None:
        raise ReportError(f"{where}: cannot read the group name {group}")
    arc = f"{match['related']}-{match['pin']}"
    return arc + (f"@{match['when']}" if match["when"] else ""), match["pin"]


def arc_class(cell, arc, kind, arcs):
    """combinational, when or enable, from the arc name and the other arcs of its cell."""
    if kind == "three_state_enable" or "~" in arc:
        return "enable"
    if kind == "three_state_disable":
        return "disable"
    if "@" in arc:
        return "when"
    if any(other.startswith(arc + "@") for other in arcs.get(cell, ())):
        raise ReportError(f"{cell} {arc}: a group without when beside the arc's when groups, which the "
                          f"library does not write")
    return "combinational"


def cell_arcs(reference_rows, items):
    found = {}
    for row in reference_rows:
        found.setdefault(row["cell"], set()).add(row["arc"])
    for item in items:
        found.setdefault(item.cell, set()).add(item.arc.split("~")[0])
    return found


def is_left_out(item):
    # sign-off's Z items of the three-state cells, which place the whole load index outside the cell
    return item.cell in THREE_STATE_CELLS and item.pin == "Z"


def class_points(corners, references, items, playback, receivers, disable):
    """Every point by (class, corner, reference); references and disable are by corner."""
    points = {(name, corner, reference): [] for name in CLASSES for corner in corners for reference in REFERENCES}
    arcs = cell_arcs([row for rows in references.values() for row in rows], items)

    # take the kit errors from sign-off's reference tables and the disable comparison
    for corner in corners:
        for row in references[corner]:
            name = arc_class(row["cell"], row["arc"], row["timing_type"], arcs)
            figure = "delay" if row["table"].startswith("cell") else "slew"
            points[(name, corner, "kit")].append(
                Point(percent(row["own_ps"], row["kit_ps"], row.where),
                      f"{row['cell']}/{row['arc']} {row['table']} [{row['index']}]: {row['own_ps']:.4g} ps "
                      f"against {row['kit_ps']:.4g} ps", figure))
        points[("disable", corner, "kit")] += disable[corner]

    # take the ngspice errors of sign-off's items
    for item in items:
        if is_left_out(item):
            continue
        name = arc_class(item.cell, item.arc, "", arcs)
        points[(name, item.corner, "ngspice")].append(
            Point(timing_error(item.figure, item.table, item.low, item.high, item.where), item.name, item.figure))

    # take Z of the three-state cells and every disable arc from the lumped playback, NLDM lookup against ngspice
    for row in playback:
        if row["net"] or row["rc_case"]:
            continue
        arc, pin = group_arc(row["group"], row.where)
        if row["kind"] == "three_state_disable" or (row["cell"] in THREE_STATE_CELLS and pin == "Z"):
            name = arc_class(row["cell"], arc, row["kind"], arcs)
            points[(name, row["corner"], "ngspice")] += _row_points(row, ("nldm_delay_ps", "nldm_slew_ps"),
                                                                    row["case"])

    # take CCS playback against ngspice, leaving the net_total rows to the gap
    for row in playback:
        if row["rc_case"] and not row["net"]:
            continue
        name = "ccs_rc" if row["net"] else "ccs_lumped"
        points[(name, row["corner"], "ngspice")] += _row_points(row, ("ccs_delay_ps", "ccs_slew_ps"), row["case"])

    # take the receiver capacitance
    for row in receivers:
        where = f"slew {row['slew_ns']:g} ns" + ("" if row["load_pf"] is None else f", load {row['load_pf']:g} pF")
        points[("receiver", row["corner"], "ngspice")].append(
            Point(percent(row["table_ff"], row["ngspice_ff"], row.where),
                  f"{row['case']} capacitance {row['segment']:g} at {where}", "capacitance"))
    return points


def _row_points(row, columns, name):
    # skip an empty figure, which is no point and never a zero
    found = []
    for figure, column in zip(("delay", "slew"), columns):
        error = row_error(row, figure, column)
        if error is not None:
            found.append(Point(error, name, figure))
    return found


def row_error(row, figure, column):
    value = row[column]
    if value is None:
        return None
    if figure == "delay":
        return timing_error("delay", value, row["spice_delay_ps"], row["spice_delay_ps"], row.where)
    return timing_error("slew", value, row["spice_slew_low_ps"], row["spice_slew_high_ps"], row.where)


def required_classes(corners):
    found = [(name, corner, "ngspice") for name in CLASSES for corner in corners]
    return found + [(name, corner, "kit") for name in KIT_CLASSES for corner in corners]


def check_classes(points, corners):
    for key in required_classes(corners):
        if not points[key]:
            name, corner, reference = key
            raise ReportError(f"the class '{CLASSES[name]}' has no point against {REFERENCES[reference]} at {corner}")


# gap between RC nets and lumped loads

@dataclass
class GapCase:
    far: Row          # an RC far end
    lumped: Row       # the same driver into the net's total capacitance

    def errors(self, method):
        _, net_columns, lumped_columns = method
        return (row_error(self.far, "delay", net_columns[0]), row_error(self.far, "slew", net_columns[1]),
                row_error(self.lumped, "delay", lumped_columns[0]), row_error(self.lumped, "slew", lumped_columns[1]))


def gap_cases(playback, path):
    """Every RC far end with the lumped row of its case."""
    lumped = {}
    for row in playback:
        if row["net"] or not row["rc_case"]:
            continue
        if row["case"] != row["rc_case"] + GAP_SUFFIX:
            raise ReportError(f"{row.where}: a lumped row of rc_case {row['rc_case']} named {row['case']}")
        if row["rc_case"] in lumped:
            raise ReportError(f"{row.where}: a second lumped row of {row['rc_case']} "
                              f"(the first is at line {lumped[row['rc_case']].line})")
        lumped[row["rc_case"]] = row
    found = []
    for row in playback:
        if not row["net"]:
            continue
        if row["case"] != f"{row['rc_case']}/{row['node']}":
            raise ReportError(f"{row.where}: rc_case '{row['rc_case']}' is not the case {row['case']} "
                              "without its node")
        if row["rc_case"] not in lumped:
            raise ReportError(f"{row.where}: the RC case {row['rc_case']} has no lumped row "
                              f"{row['rc_case']}{GAP_SUFFIX} in {path}")
        if row["node"] != "driver":
            found.append(GapCase(row, lumped[row["rc_case"]]))
    if not found:
        raise ReportError(f"{path}: no RC far end")
    return found


@dataclass
class GapLine:
    corner: str
    net: str
    cases: int
    far_ends: int
    delay_range: tuple    # ps, ngspice at the far ends
    slew_range: tuple
    medians: dict         # method name: (net delay, net slew, lumped delay, lumped slew) in %


def gap_lines(cases, corners):
    lines = []
    for corner in corners:
        nets = sorted({case.far["net"] for case in cases if case.far["corner"] == corner})
        if not nets:
            raise ReportError(f"no RC case at {corner}")
        for net in nets:
            mine = [case for case in cases if case.far["corner"] == corner and case.far["net"] == net]
            names = sorted({case.far["rc_case"] for case in mine})
            lumped = [next(c.lumped for c in mine if c.far["rc_case"] == name) for name in names]
            medians = {}
            for method in METHODS:
                errors = [case.errors(method) for case in mine]
                lumped_errors = [(row_error(row, "delay", method[2][0]), row_error(row, "slew", method[2][1]))
                                 for row in lumped]
                columns = [[e[0] for e in errors], [e[1] for e in errors],
                           [e[0] for e in lumped_errors], [e[1] for e in lumped_errors]]
                values = []
                for label, column in zip(("delay on the net", "slew on the net", "lumped delay", "lumped slew"),
                                         columns):
                    column = [value for value in column if value is not None]
                    if not column and method[0] == LISTED_METHOD and all(
                            row["outcome"] == "listed" for case in mine for row in (case.far, case.lumped)):
                        # every case of the net falls on arcs whose vectors the pending list leaves out
                        values.append(None)
                        continue
                    if not column:
                        raise ReportError(f"{method[0]} has no {label} on {net} at {corner}")
                    values.append(median(column))
                medians[method[0]] = tuple(values)
            delays = [case.far["spice_delay_ps"] for case in mine]
            slews = [case.far["spice_slew_ps"] for case in mine]
            lines.append(GapLine(corner, net, len(names), len(mine), (min(delays), max(delays)),
                                 (min(slews), max(slews)), medians))
    return lines


def gap_csv(cases):
    table = io.StringIO()
    writer = csv.writer(table, lineterminator="\n")
    writer.writerow(GAP_CSV_COLUMNS)
    for case in cases:
        far, lumped = case.far, case.lumped
        values = [far["corner"], far["net"], far["rc_case"], far["node"], f"{lumped['load_pf']:g}",
                  f"{far['spice_delay_ps']:.3f}", f"{far['spice_slew_ps']:.3f}",
                  f"{lumped['spice_delay_ps']:.3f}", f"{lumped['spice_slew_ps']:.3f}"]
        for method in METHODS:
            values += ["" if e is None else f"{e:+.3f}" for e in case.errors(method)]
        writer.writerow(values)
    return table.getvalue()


# figures

def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise ReportError("matplotlib is missing; install the project with its report extra, '.[report]'") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _save(pyplot, figure, path):
    # drop the Software key, so that a rerun writes the same bytes
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    pyplot.close(figure)


def plot_histograms(path, title, panels):
    """One PNG of a class at a corner, a panel for each reference."""
    pyplot = _pyplot()
    from matplotlib import ticker

    figure, axes = pyplot.subplots(1, len(panels), figsize=(PANEL_SIZE[0] * len(panels), PANEL_SIZE[1]), dpi=DPI,
                                   squeeze=False)
    for axis, (subtitle, points) in zip(axes[0], panels):
        errors = [p.error for p in points]
        _, edges = histogram(errors)
        kinds = [k for k in ("delay", "slew", "capacitance") if any(p.figure == k for p in points)]
        axis.hist([[p.error for p in points if p.figure == k] for k in kinds], bins=edges, stacked=True,
                  label=kinds, log=True)
        axis.axvline(median(errors), color="black", linewidth=0.8, linestyle="--", label="median")
        axis.yaxis.set_major_formatter(ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axis.yaxis.set_minor_formatter(ticker.NullFormatter())
        axis.set_title(subtitle, fontsize=9)
        axis.set_xlabel("error %")
        axis.set_ylabel("points")
        axis.legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    _save(pyplot, figure, path)


def plot_gap(path, title, lines):
    """Median far-end errors of each method on each net, bars on the net and dots on the lumped load."""
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(1, 2, figsize=(PANEL_SIZE[0] * 2, PANEL_SIZE[1] + 0.6), dpi=DPI)
    width = 0.8 / len(METHODS)
    places = numpy.arange(len(lines))
    for axis, index, label in ((axes[0], 0, "delay"), (axes[1], 1, "slew")):
        for number, (name, _, _) in enumerate(METHODS):
            where = places - 0.4 + width * (number + 0.5)
            bars = axis.bar(where, [_plotted(line.medians[name][index]) for line in lines], width, label=name)
            axis.plot(where, [_plotted(line.medians[name][index + 2]) for line in lines], "o", markersize=3,
                      color=bars.patches[0].get_facecolor(), markeredgecolor="black", markeredgewidth=0.5)
        axis.axhline(0, color="black", linewidth=0.6)
        axis.set_xticks(places, [line.net for line in lines], rotation=45, ha="right", fontsize=7)
        axis.set_ylabel(f"median far-end {label} error %")
        axis.set_title(f"{label}: bars on the net, dots on the lumped load", fontsize=9)
    axes[0].legend(fontsize=6)
    figure.suptitle(title, fontsize=10)
    _save(pyplot, figure, path)


# page

def _signed(value):
    return "listed" if value is None else f"{value:+.2f}"


def _plotted(value):
    return math.nan if value is None else value


def _range(values):
    low, high = values
    return f"{low:.1f} to {high:.1f}"


def header_lines(build_data, corners, command, run, build):
    title = ["# Accuracy of the written libraries", ""]
    made = f"Generated file: `{command}` writes it"
    made += f" from the build of the {run}" if run else f" from `{build}`"
    title += [made + ". Do not edit it by hand; run the command again.", ""]
    per_corner = ", ".join(f"{build_data['corners'][c]['transients']:,} at {c}" for c in corners)
    title += [f"The build (`{build_data['command']}`) characterised {len(build_data['cells'])} cells with "
              f"{build_data['transients']:,} ngspice transients ({per_corner}) in "
              f"{build_data['cpu_seconds']:,.1f} s of ngspice CPU.", ""]
    return title


def class_lines(points, corners, figures, figure_folder):
    lines = ["## Errors by arc class", "",
             "Every class is compared at each corner with the kit's tables and with direct ngspice runs of the "
             "kit netlists. Errors are in percent. Against the kit, each written table is read at the kit's "
             "index points, and the error is 100 (own - kit) / kit. Against ngspice, a delay is held to the "
             "slowest side state, 100 (table - slowest) / slowest. A slew that lies within the range of the side "
             "states has no error, and one outside it is taken against the nearer end. A capacitance error is "
             "100 (table - ngspice) / ngspice. The worst point is the one of largest magnitude, given with its "
             "sign.", "",
             "| Class | Against the kit | Against ngspice |", "|---|---|---|",
             "| Combinational arcs without when | `signoff`'s reference tables | `signoff`'s `arcs` items, and the "
             "lumped playback cases of `A->Z` of ebufn_2 and einvn_2 (NLDM lookup) |",
             "| when states | `signoff`'s reference tables | `signoff`'s `arcs` items |",
             "| Default arcs (the group without `when` of an arc that has `when` groups) | `signoff`'s reference "
             "tables | `signoff`'s `arcs` items |",
             "| Three-state enable | `signoff`'s reference tables | the lumped playback cases (NLDM lookup) |",
             "| Three-state disable | the written disable tables read at the index points of the kit's disable "
             "tables | the lumped playback cases (NLDM lookup) |",
             "| Receiver capacitance | none | the off-grid points of `worstarc check receiver` |",
             "| CCS playback on lumped loads | none | the lumped playback cases |",
             "| CCS playback on RC nets | none | the RC playback cases, at the driver pin and every far end |",
             "",
             "The kit holds no current vectors and no receiver capacitance tables, so the CCS playback and "
             "receiver classes have only the ngspice histogram. The lumped cases that stand beside each RC case "
             "on the net's total capacitance serve the gap below and no histogram. A playback case without a "
             "figure (a disable arc has no current vectors, and an arc on the pending list has its vectors left "
             "out) gives no point. The kit's disable tables hold another figure than ours: its delay does not "
             "grow with the load, while ours runs until `Z` has moved 10 % of its swing against the pull "
             "resistor, and its transition is not the driver's own turn-off (Design, Three-state outputs). "
             "The disable histogram against the kit therefore shows how far the two definitions lie apart, and "
             "the one against ngspice the error of the model. An enable delay can be negative at the "
             "slowest input slews, where `Z` crosses its threshold before the input does, so its error against "
             "a small positive kit delay exceeds 100 %.", "",
             "| Class | Corner | Against | Points | Median % | Worst % | Worst point |",
             "|---|---|---|---|---|---|---|"]
    for name in CLASSES:
        for corner in corners:
            for reference in REFERENCES:
                found = points[(name, corner, reference)]
                if not found:
                    continue
                top = worst(found)
                lines.append(f"| {CLASSES[name]} | {corner} | {REFERENCES[reference]} | {len(found)} | "
                             f"{_signed(median([p.error for p in found]))} | {_signed(top.error)} | "
                             f"{top.name} ({top.figure}) |")
    for name in CLASSES:
        lines += ["", f"### {CLASSES[name]}", ""]
        for corner in corners:
            lines.append(f"![{CLASSES[name]} at {corner}]({figure_folder}/{figures[(name, corner)]})")
    return lines


def left_out_lines(items):
    left = [item for item in items if is_left_out(item)]
    lines = ["", "### Sign-off items left out", "",
             "The `arcs` items of `Z` of ebufn_2 and einvn_2 are left out of the ngspice histograms. `signoff` "
             "places the whole load index of a three-state `Z` outside the cell, while the kit and OpenSTA index "
             "`Z` by the outside load plus the pin's own capacitance, and it simulates no disable entry (the design "
             "review of the architecture, finding 18). Those arcs take their ngspice points from the lumped "
             "playback cases instead. The items that carry a `tool:` pending reason are marked.", "",
             "| Item | Result | Pending |", "|---|---|---|"]
    if not left:
        return lines[:-2] + ["No item of `Z` is in the `arcs` check, so none is left out."]
    for item in left:
        lines.append(f"| {item.name} | {item.status} | {'tool:' if item.pending else ''} |")
    lines += ["", f"Left out: {len(left)} items, {sum(1 for i in left if i.pending)} of them pending."]
    return lines


def gap_lines_text(lines, corners, figures, figure_folder):
    text = ["", "## RC nets against lumped loads", "",
            "Each RC case drives a net case with a receiver at every far end, and the same driver is run again "
            "into a lumped capacitor of the net's total capacitance (wire plus the receivers' pin capacitance). "
            "Each cell gives the median error against ngspice over the net's cases and far ends, then the median "
            "on the lumped load, where the driver pin is the far end and the NLDM lookup at the total capacitance "
            "stands for NLDM through Ceff. The ngspice columns give the range over the far ends. The figures of "
            "every case are in `build/reports/gap.csv`.", ""]
    for corner in corners:
        mine = [line for line in lines if line.corner == corner]
        for index, label in ((0, "delay"), (1, "slew")):
            text += [f"Far-end {label} error % at {corner}, on the net / on the lumped load:", "",
                     f"| Net | Cases | Far ends | ngspice {label} ps | "
                     + " | ".join(name for name, _, _ in METHODS) + " |",
                     "|---" * (4 + len(METHODS)) + "|"]
            for line in mine:
                span = line.delay_range if index == 0 else line.slew_range
                cells = [f"{_signed(line.medians[name][index])} / {_signed(line.medians[name][index + 2])}"
                         for name, _, _ in METHODS]
                text.append(f"| {line.net} | {line.cases} | {line.far_ends} | {_range(span)} | "
                            + " | ".join(cells) + " |")
            text.append("")
        text.append(f"![Gap at {corner}]({figure_folder}/{figures[('gap', corner)]})")
        text.append("")
    return text


def path_lines(reports, corners):
    calculators = [name for name, _ in reports]
    keyed = {}
    order = []
    for name, rows in reports:
        for row in rows:
            key = (row.path, row.edge)
            if key not in keyed:
                keyed[key] = {}
                order.append(key)
            keyed[key][(row.corner, name)] = row
    lines = ["## Whole paths", "",
             "Whole paths timed by OpenSTA against ngspice, error of the path delay in % by calculator. A path "
             "that misses the bound is marked (miss).", "",
             "| Path | Edge | " + " | ".join(f"{c} {n}" for c in corners for n in calculators) + " |",
             "|---|---|" + "---|" * (len(corners) * len(calculators))]
    for key in order:
        cells = []
        for corner in corners:
            for name in calculators:
                row = keyed[key].get((corner, name))
                if row is None:
                    raise ReportError(f"the path {key[0]} ({key[1]}) at {corner} is missing from the {name} report")
                cells.append(f"{row.error:+.1f}" + (" (miss)" if row.result == "miss" else ""))
        lines.append(f"| {key[0]} | {key[1]} | " + " | ".join(cells) + " |")
    lines.append("")
    for name, rows in reports:
        for corner in corners:
            mine = [r for r in rows if r.corner == corner]
            top = max(mine, key=lambda r: abs(r.error))
            lines.append(f"- {name} at {corner}: {len(mine)} paths, median {median([r.error for r in mine]):+.1f} %, "
                         f"worst {top.error:+.1f} % ({top.path}, {top.edge}).")
    return lines


# whole report

def check_pending(items):
    for item in items:
        if item.pending.startswith("tool:") and not is_left_out(item):
            raise ReportError(f"{item.where}: {item.name} carries a tool: pending reason, and the report leaves "
                              f"out only the Z items of {' and '.join(THREE_STATE_CELLS)}")


def _panel_title(reference, found):
    top = worst(found)
    return (f"against {REFERENCES[reference]}: {len(found)} points, median "
            f"{_signed(median([p.error for p in found]))} %, worst {_signed(top.error)} %")


def write_report(build, page, corners, command, run="", kit_path=kitlib.kit_library_path, log=print):
    """Read every input, then write the page, its PNGs beside it in a folder of its name, and gap.csv."""
    from ..characterise.liberty_writer import library_name

    build, page = Path(build), Path(page)
    reports = build / "reports"
    signoff = build / "signoff" / "worstarc"

    # read every input before anything is written
    build_data = read_build(reports / "build.json", corners)
    log(f"report: {reports / 'build.json'}: {build_data['transients']:,} transients")
    items = read_signoff(signoff / "report.json", corners)
    check_pending(items)
    log(f"report: {signoff / 'report.json'}: {len(items)} delay and slew items")
    references = {}
    for corner in corners:
        path = signoff / "models" / f"reference.{corner}.csv"
        references[corner] = read_reference(path)
        log(f"report: {path}: {len(references[corner])} kit entries")
    playback_path = reports / "playback.csv"
    playback = read_playback(playback_path, corners)
    log(f"report: {playback_path}: {len(playback)} rows")
    receivers = read_receiver(reports / "receiver.csv", corners)
    log(f"report: {reports / 'receiver.csv'}: {len(receivers)} rows")
    paths = [read_paths(reports / name, corners) for name in ("paths.md", "paths_ccs_ceff.md")]
    disable = {}
    for corner in corners:
        own = build / "lib" / corner / f"{library_name(corner)}.lib"
        disable[corner] = disable_kit_points(own, kit_path(corner))
        log(f"report: {own}: {len(disable[corner])} disable points against the kit")

    # sort the points into classes and pair every RC far end with its lumped load
    points = class_points(corners, references, items, playback, receivers, disable)
    check_classes(points, corners)
    cases = gap_cases(playback, playback_path)
    lines = gap_lines(cases, corners)

    # clear stale figures, then draw every class and the gap
    folder = page.parent / page.stem
    folder.mkdir(parents=True, exist_ok=True)
    for old in sorted(folder.glob("*.png")):
        old.unlink()
    required = set(required_classes(corners))
    figures = {}
    for name in CLASSES:
        for corner in corners:
            panels = [(_panel_title(r, points[(name, corner, r)]), points[(name, corner, r)])
                      for r in REFERENCES if (name, corner, r) in required]
            figures[(name, corner)] = f"{name}_{corner}.png"
            plot_histograms(folder / figures[(name, corner)], f"{CLASSES[name]} at {corner}", panels)
    for corner in corners:
        figures[("gap", corner)] = f"gap_{corner}.png"
        plot_gap(folder / figures[("gap", corner)], f"RC nets against lumped loads at {corner}",
                 [line for line in lines if line.corner == corner])
    log(f"report: {len(figures)} figures in {folder}")

    # write the page and the gap of every case
    text = header_lines(build_data, corners, command, run, build)
    text += class_lines(points, corners, figures, folder.name)
    text += left_out_lines(items)
    text += gap_lines_text(lines, corners, figures, folder.name)
    text += path_lines(paths, corners)
    page.parent.mkdir(parents=True, exist_ok=True)
    page.write_text("\n".join(text) + "\n")
    gap_path = reports / "gap.csv"
    gap_path.write_text(gap_csv(cases))
    log(f"report: wrote {page} and {gap_path}")
    return page
