# Playback case list

import bisect
import json
import math
import random
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import kitlib
from .checks import CheckError, _group, grid_of, read_library, timings

SEED = 20261222
PER_EDGE = 4
MARGIN = 0.1                  # share of an interval kept clear of its grid values
DIGITS = 7
EDGES = ("rise", "fall")
CASES = Path("tests") / "cases" / "playback.toml"
COMMAND = "worstarc playback --draw"
TEXT_KEYS = ("name", "corner", "cell", "pin", "related", "timing_type", "when", "edge")
NUMBER_KEYS = ("slew", "load")
KEYS = TEXT_KEYS + NUMBER_KEYS


class CaseError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    cell: str
    pin: str
    related: str
    timing_type: str
    when: str
    edge: str
    slew: float               # ns
    load: float               # pF
    line: int = field(default=0, compare=False)
    source: str = field(default="", compare=False)

    @property
    def group(self):
        return (self.cell, self.pin, self.related, self.timing_type, self.when)

    @property
    def where(self):
        if self.source:
            return f"{self.source}:{self.line}: case {self.name}"
        return f"case {self.name}"


def group_label(group):
    cell, pin, related, timing_type, when = group
    label = f"{cell}/{related}->{pin}"
    if timing_type != "combinational":
        label += f"({timing_type})"
    if when:
        label += f"@{when}"
    return label


def case_name(corner, group, edge, number):
    return f"{corner}/{group_label(group)}/{edge}/{number}"


# library grids

def _checked_axis(values, what):
    if len(values) < 2 or any(high <= low for low, high in zip(values, values[1:])):
        raise CaseError(f"{what} is not a rising list of at least two values")
    return tuple(values)


def library_groups(path):
    """Grids of every timing group and output edge of a library, in library order:
    {group: {edge: (slews, loads)}}."""
    try:
        library = read_library(path)
        groups = {}
        for cell, pin, timing in timings(library):
            related = timing["related_pin"]
            if related is None:
                raise CaseError(f"{path}: a timing group of {cell}/{pin} has no related_pin")
            when = timing["when"]
            group = (cell, pin, kitlib._unquote(related),
                     kitlib._unquote(timing["timing_type"] or "combinational"),
                     kitlib._unquote(when) if when is not None else "")
            label = group_label(group)
            if group in groups:
                raise CaseError(f"{path}: timing group {label} appears twice")
            edges = {}
            for edge in EDGES:
                table = _group(timing, f"cell_{edge}")
                if table is not None:
                    where = f"{path}: {label} cell_{edge}"
                    slews, loads = grid_of(table, where)
                    edges[edge] = (_checked_axis(slews, f"{where} index_1"),
                                   _checked_axis(loads, f"{where} index_2"))
            if edges:
                groups[group] = edges
    except CheckError as error:
        raise CaseError(str(error)) from None
    return groups


# placement on an axis

def placement(axis, value):
    """Interval index and share of value on a grid axis, or None outside the grid."""
    if not axis[0] <= value <= axis[-1]:
        return None
    index = min(bisect.bisect_right(axis, value) - 1, len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    return index, (value - low) / (high - low)


def clear_of_grid(axis, value):
    found = placement(axis, value)
    return found is not None and MARGIN <= found[1] <= 1 - MARGIN


def in_last_interval(axis, value):
    found = placement(axis, value)
    return found is not None and found[0] == len(axis) - 2


def _point(axis, rng, index=None):
    for _ in range(100):
        chosen = rng.randrange(len(axis) - 1) if index is None else index
        low, high = axis[chosen], axis[chosen + 1]
        value = round(low + (high - low) * rng.uniform(MARGIN, 1 - MARGIN), DIGITS)
        if clear_of_grid(axis, value):
            return value
    raise CaseError(f"no point {DIGITS} decimals long keeps clear of the grid {list(axis)}")


# draw

def _cover_last_interval(cases, grids):
    """Move the first case of a cell into the last slew or load interval that no case reaches.
    The middle of the interval is used, so the result does not depend on the draw."""
    first = cases[0]
    slews, loads = grids[first]
    changes = {}
    if not any(in_last_interval(grids[case][0], case.slew) for case in cases):
        changes["slew"] = round((slews[-2] + slews[-1]) / 2, DIGITS)
    if not any(in_last_interval(grids[case][1], case.load) for case in cases):
        changes["load"] = round((loads[-2] + loads[-1]) / 2, DIGITS)
    if not changes:
        return cases
    moved = replace(first, **changes)
    if not (clear_of_grid(slews, moved.slew) and clear_of_grid(loads, moved.load)):
        raise CaseError(f"case {first.name}: the middle of the last interval is too close "
                        f"to the grid")
    grids[moved] = grids.pop(first)
    return [moved] + cases[1:]


def draw_cases(libraries, seed=SEED, per_edge=PER_EDGE):
    if isinstance(per_edge, bool) or not isinstance(per_edge, int) or per_edge < 1:
        raise CaseError(f"per_edge must be a whole number of at least 1, not {per_edge!r}")
    drawn = []
    for corner, path in libraries.items():
        if corner not in kitlib.CORNERS:
            raise CaseError(f"unknown corner {corner}; the corners are {', '.join(kitlib.CORNERS)}")

        # split the groups by cell
        cells = {}
        for group, edges in library_groups(path).items():
            cells.setdefault(group[0], []).append((group, edges))

        # draw each cell from its own generator
        for cell, groups in cells.items():
            rng = random.Random(f"{seed} {corner} {cell}")
            cases, grids = [], {}
            for group, edges in groups:
                for edge, (slews, loads) in edges.items():
                    for number in range(1, per_edge + 1):
                        slew = _point(slews, rng)
                        load = _point(loads, rng)
                        case = Case(case_name(corner, group, edge, number), corner, *group,
                                    edge, slew, load)
                        cases.append(case)
                        grids[case] = (slews, loads)
            drawn.extend(_cover_last_interval(cases, grids))
    return drawn


# write

def _toml_value(value):
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    return repr(value)


def write_cases(path, cases, seed, command=COMMAND):
    lines = [f"# Generated by `{command}` from the written libraries with seed {seed}.",
             "# Renew it with that command whenever the table grids change.",
             f"seed = {int(seed)}"]
    for case in cases:
        lines += ["", "[[case]]"]
        lines += [f"{key} = {_toml_value(getattr(case, key))}" for key in KEYS]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# read

CASE_HEADER = re.compile(r"\s*\[\[\s*case\s*\]\]")


def _key_line(lines, start, end, key):
    """Line of a key between two lines of the text, or start when it is not found."""
    for number in range(start, end):
        text = lines[number - 1]
        if "=" in text and text.split("=", 1)[0].strip() == key:
            return number
    return start


def _decode_error(path, error):
    message = str(error)
    found = re.search(r"\s*\(at line (\d+), column \d+\)$", message)
    if found:
        return CaseError(f"{path}:{found.group(1)}: bad TOML ({message[:found.start()]})")
    return CaseError(f"{path}: bad TOML ({message})")


def _case(path, lines, table, start, end):
    def fail(message, key=None):
        line = start if key is None else _key_line(lines, start, end, key)
        raise CaseError(f"{path}:{line}: {message}")

    # check the keys and types
    missing = [key for key in KEYS if key not in table]
    if missing:
        fail(f"the case lacks {', '.join(missing)}")
    for key in table:
        if key not in KEYS:
            fail(f"unknown case key '{key}'", key)
    for key in TEXT_KEYS:
        value = table[key]
        if not isinstance(value, str):
            fail(f"'{key}' must be a string, not {value!r}", key)
        if not value and key != "when":
            fail(f"'{key}' is empty", key)
    for key in NUMBER_KEYS:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            fail(f"'{key}' must be a number, not {value!r}", key)
        if not math.isfinite(value) or value <= 0:
            fail(f"'{key}' must be positive and finite, not {value}", key)

    # check the values
    if table["edge"] not in EDGES:
        fail(f"edge is '{table['edge']}', expected rise or fall", "edge")
    if table["corner"] not in kitlib.CORNERS:
        fail(f"unknown corner '{table['corner']}'; the corners are {', '.join(kitlib.CORNERS)}",
             "corner")

    values = {key: table[key] for key in TEXT_KEYS}
    values.update({key: float(table[key]) for key in NUMBER_KEYS})
    return Case(**values, line=start, source=str(path))


def read_cases(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CaseError(f"{path}: cannot read the playback cases ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise _decode_error(path, error) from None
    lines = text.splitlines()

    # check the top level
    everywhere = (1, len(lines) + 1)
    for key in data:
        if key not in ("seed", "case"):
            raise CaseError(f"{path}:{_key_line(lines, *everywhere, key)}: unknown key '{key}'")
    seed = data.get("seed")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise CaseError(f"{path}:{_key_line(lines, *everywhere, 'seed')}: "
                        f"seed must be a whole number, not {seed!r}")
    tables = data.get("case")
    if not tables:
        raise CaseError(f"{path}:1: no [[case]] tables")
    if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
        raise CaseError(f"{path}:{_key_line(lines, *everywhere, 'case')}: "
                        f"case must be an array of [[case]] tables")

    # find each table's own lines
    headers = [number for number, line in enumerate(lines, 1) if CASE_HEADER.match(line)]
    if len(headers) != len(tables):
        headers = [_key_line(lines, *everywhere, "case")] * len(tables)
    spans = list(zip(headers, headers[1:] + [len(lines) + 1]))

    cases, first_lines = [], {}
    for table, (start, end) in zip(tables, spans):
        case = _case(path, lines, table, start, end)
        if case.name in first_lines:
            raise CaseError(f"{path}:{_key_line(lines, start, end, 'name')}: case {case.name} "
                            f"is already given at line {first_lines[case.name]}")
        first_lines[case.name] = start
        cases.append(case)
    return cases


# check against a library

def check_cases(cases, library_path, corner):
    """Grid of every case of the corner, {case: (slews, loads)}, after checking the cases
    against the library."""
    groups = library_groups(library_path)
    cells = {group[0] for group in groups}
    mine = [case for case in cases if case.corner == corner]

    # place each case on its own grid
    grids = {}
    for case in mine:
        if case.cell not in cells:
            raise CaseError(f"{case.where}: cell {case.cell} is not in {library_path}")
        edges = groups.get(case.group, {})
        if case.edge not in edges:
            raise CaseError(f"{case.where}: {library_path} has no {case.edge} edge "
                            f"for {group_label(case.group)}")
        grid = edges[case.edge]
        for axis, value, values, unit in (("slew", case.slew, grid[0], "ns"),
                                          ("load", case.load, grid[1], "pF")):
            found = placement(values, value)
            if found is None:
                raise CaseError(f"{case.where}: {axis} {value} {unit} lies outside the grid "
                                f"{values[0]} to {values[-1]}")
            index, share = found
            if not MARGIN <= share <= 1 - MARGIN:
                nearest = values[index] if share < 0.5 else values[index + 1]
                distance = min(share, 1 - share) * 100
                raise CaseError(f"{case.where}: {axis} {value} {unit} is {distance:.1f} % of its "
                                f"interval from the grid value {nearest}, which is less than "
                                f"{MARGIN * 100:.0f} %")
        grids[case] = grid

    # cover every group and edge
    covered = {(case.group, case.edge) for case in grids}
    for group, edges in groups.items():
        for edge in edges:
            if (group, edge) not in covered:
                raise CaseError(f"{library_path}: {corner}/{group_label(group)} {edge} has no "
                                f"playback case")

    # reach the last interval of each axis
    for cell in cells:
        own = [case for case in grids if case.cell == cell]
        for axis, index in (("slew", 0), ("load", 1)):
            if not any(in_last_interval(grids[case][index], getattr(case, axis)) for case in own):
                raise CaseError(f"{library_path}: no case of {corner}/{cell} lies in the last "
                                f"{axis} interval")
    return grids
