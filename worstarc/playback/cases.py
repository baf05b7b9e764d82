# Playback case list

import bisect
import json
import math
import random
import re
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..characterise.liberty_reader import LibraryError, grid_of, read_library, subgroup, timings
from ..kit import kitlib
from ..kit import nets as net_cases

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
RC_KEYS = TEXT_KEYS + ("slew", "net", "receiver", "receiver_pin")
RC_TEXT_KEYS = tuple(key for key in RC_KEYS if key != "slew")
RC_NUMBER_KEYS = ("slew",)
NETS_A_CELL = 3
FEWEST_NETS = 2               # nets under every cell
FEWEST_CELLS = 4              # cells on every net
SHARED_NETS = ("bus_100um",)  # nets meant for several three-state drivers
# Nets that fresh draws with other seeds brought in. Only their cases in the probes use them, and
# they are kept out of the rotation so that the committed draw stays as it was drawn.
PROBE_NETS = ("fanout_m1_1mm", "metal2_narrow_3mm")
PINNED = {"sg13g2_buf_8": "ladder_2mm", "sg13g2_ebufn_2": "ladder_2mm"}
RECEIVER = ("sg13g2_inv_1", "A")


class CaseError(Exception):
    pass


class CaseKey:
    """The timing group and the source line of a lumped or RC case."""

    @property
    def group(self):
        return (self.cell, self.pin, self.related, self.timing_type, self.when)

    @property
    def where(self):
        if self.source:
            return f"{self.source}:{self.line}: {self.kind} {self.name}"
        return f"{self.kind} {self.name}"


@dataclass(frozen=True)
class Case(CaseKey):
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
    rc_case: str = field(default="", compare=False)   # the RC case whose net's total this load is
    outside: float = field(default=0.0, compare=False)   # pF of that load outside the driver

    kind = "case"


@dataclass(frozen=True)
class RcCase(CaseKey):
    name: str
    corner: str
    cell: str
    pin: str
    related: str
    timing_type: str
    when: str
    edge: str
    slew: float               # ns
    net: str                  # stem of a net case file
    receiver: str             # cell at every far end
    receiver_pin: str
    line: int = field(default=0, compare=False)
    source: str = field(default="", compare=False)

    kind = "RC case"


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


def rc_case_name(corner, group, edge, net):
    return f"{corner}/{group_label(group)}/{edge}/{net}"


# library grids

def _checked_axis(values, what):
    if len(values) < 2 or any(high <= low for low, high in zip(values, values[1:])):
        raise CaseError(f"{what} is not a rising list of at least two values")
    return tuple(values)


def library_groups(path, library=None):
    """Grids of every timing group and output edge of a library, in library order:
    {group: {edge: (slews, loads)}}."""
    try:
        if library is None:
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
                table = subgroup(timing, f"cell_{edge}")
                if table is not None:
                    where = f"{path}: {label} cell_{edge}"
                    slews, loads = grid_of(table, where)
                    edges[edge] = (_checked_axis(slews, f"{where} index_1"),
                                   _checked_axis(loads, f"{where} index_2"))
            if edges:
                groups[group] = edges
    except LibraryError as error:
        raise CaseError(str(error)) from None
    return groups


def single_state_groups(groups):
    """The combinational when groups, and the group of every arc without when groups, by cell in
    library order: {cell: [(group, edges), ...]}. The default group of an arc that also has when
    groups mixes its states between grid points, so it is left out. An arc without when groups
    can still cover several side states (mux2_1 A0->X), and playback runs every one of them."""
    stated = {group[:4] for group in groups if group[4]}
    cells = {}
    for group, edges in groups.items():
        if group[3] != "combinational" or set(edges) != set(EDGES):
            continue
        if group[4] or group[:4] not in stated:
            cells.setdefault(group[0], []).append((group, edges))
    return cells


def library_pins(library):
    pins = {}
    for cell in library.get_groups("cell"):
        names = pins.setdefault(kitlib._unquote(cell.args[0]), set())
        for pin in cell.get_groups("pin"):
            names.update(kitlib._unquote(name) for name in pin.args)
    return pins


# nets

def single_driver_nets(folder=net_cases.CASES):
    """Names of the net cases of a folder that have one driver, sorted."""
    names = []
    for path in sorted(Path(folder).glob("*.toml")):
        try:
            net = net_cases.read_net(path)
        except net_cases.NetError as error:
            raise CaseError(str(error)) from None
        if net.name not in SHARED_NETS:
            names.append(net.name)
    return names


def _net_names(nets):
    # take Net objects or bare names
    return sorted({getattr(net, "name", net) for net in nets} - set(SHARED_NETS))


def rotation_nets(nets):
    """The single-driver nets that the draw rotates over: all but the probes' own."""
    return [name for name in _net_names(nets) if name not in PROBE_NETS]


def rc_rotation(cells, nets, pinned=PINNED, drivable=None):
    """Nets of every cell, {cell: [net, ...]}. Cell number i takes the nets 3i to 3i + 2,
    counted round the sorted names and passing over a net that the cell cannot drive (drivable
    gives the nets of each cell whose capacitance lies within its largest load), and a pinned
    cell that lacks its own net gives up its last."""
    names = rotation_nets(nets)
    if len(names) < NETS_A_CELL:
        raise CaseError(f"the RC draw needs at least {NETS_A_CELL} single-driver nets, "
                        f"not {len(names)} ({', '.join(names) or 'none'})")
    rotation = {}
    for number, cell in enumerate(cells):
        allowed = names if drivable is None else [name for name in names if name in drivable[cell]]
        if len(allowed) < NETS_A_CELL:
            raise CaseError(f"{cell} can drive {len(allowed)} of the nets, fewer than {NETS_A_CELL}")
        chosen = []
        for place in range(len(names)):
            name = names[(NETS_A_CELL * number + place) % len(names)]
            if name in allowed and len(chosen) < NETS_A_CELL:
                chosen.append(name)
        own = pinned.get(cell)
        if own is not None and own not in chosen:
            if own not in names:
                raise CaseError(f"{cell} must be on net {own}, which is not among the nets "
                                f"{', '.join(names)}")
            chosen[-1] = own
        rotation[cell] = chosen

    # give a net that few cells can drive to every cell that can, up to the count a net needs
    for name in names:
        able = [cell for cell in cells if drivable is None or name in drivable[cell]]
        missing = min(FEWEST_CELLS, len(able)) - sum(name in chosen for chosen in rotation.values())
        for cell in [cell for cell in able if name not in rotation[cell]][:max(missing, 0)]:
            rotation[cell].append(name)
    return rotation


def drivable_nets(groups, corner, names, folder=None):
    """The nets that each cell can drive, {cell: set of names}: those whose capacitance lies within
    the cell's largest outside load, its largest index_2 less the pin's own capacitance that a
    three-state index holds (the first index less the template's first load)."""
    first = kitlib.header(corner).loads[0]
    folder = Path(folder or net_cases.CASES)
    totals = {}
    for name in names:
        path = folder / f"{name}.toml"
        totals[name] = net_cases.read_net(path).total_ff * 1e-3 if path.is_file() else 0.0
    largest = {}
    for (cell, *_), edges in groups.items():
        for _, loads in edges.values():
            outside = max(loads) - (loads[0] - first)
            largest[cell] = max(largest.get(cell, 0.0), outside)
    return {cell: {name for name, total in totals.items() if total <= limit} for cell, limit in largest.items()}


def _check_rotation(where, corner, cells, on_nets, names, pinned, drivable=None):
    """Fail unless every cell is on enough nets, every net under enough cells (or under every cell
    that can drive it, where fewer can), and every pinned cell on its own net; on_nets is
    {cell: set of nets}."""
    for cell in cells:
        count = len(on_nets.get(cell, ()))
        if count < FEWEST_NETS:
            raise CaseError(f"{where}: {corner}/{cell} is on {count} RC nets, "
                            f"fewer than {FEWEST_NETS}")
        own = pinned.get(cell)
        if own is not None and own not in on_nets[cell]:
            raise CaseError(f"{where}: {corner}/{cell} is not on net {own}")
    for net in names:
        count = sum(net in chosen for chosen in on_nets.values())
        able = len(cells) if drivable is None else sum(net in drivable[cell] for cell in cells)
        if count < min(FEWEST_CELLS, able):
            raise CaseError(f"{where}: net {net} is under {count} cells at {corner}, "
                            f"fewer than {FEWEST_CELLS}")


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


def draw_rc_cases(libraries, nets, seed=SEED, pinned=PINNED):
    names = rotation_nets(nets)
    drawn = []
    for corner, path in libraries.items():
        if corner not in kitlib.CORNERS:
            raise CaseError(f"unknown corner {corner}; the corners are {', '.join(kitlib.CORNERS)}")

        # put every cell on the nets that it can drive
        groups = library_groups(path)
        cells = single_state_groups(groups)
        drivable = drivable_nets(groups, corner, names)
        rotation = rc_rotation(cells, names, pinned, drivable)
        _check_rotation(path, corner, cells, {cell: set(chosen) for cell, chosen in rotation.items()},
                        names, pinned, drivable)

        # draw each cell from its own generator, apart from the lumped one
        for number, (cell, groups) in enumerate(cells.items()):
            rng = random.Random(f"{seed} {corner} {cell} rc")
            for place, net in enumerate(rotation[cell]):
                group, edges = groups[(number + place) % len(groups)]
                for edge in EDGES:
                    slew = _point(edges[edge][0], rng)
                    drawn.append(RcCase(rc_case_name(corner, group, edge, net), corner, *group,
                                        edge, slew, net, *RECEIVER))
    return drawn


# write

def _toml_value(value):
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    return repr(value)


def write_cases(path, cases, seed, command=COMMAND, rc_cases=()):
    lines = [f"# Generated by `{command}` from the written libraries with seed {seed}.",
             "# Renew it with that command whenever the table grids change.",
             f"seed = {int(seed)}"]
    for case in cases:
        lines += ["", "[[case]]"]
        lines += [f"{key} = {_toml_value(getattr(case, key))}" for key in KEYS]
    for case in rc_cases:
        lines += ["", "[[rc]]"]
        lines += [f"{key} = {_toml_value(getattr(case, key))}" for key in RC_KEYS]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# read

HEADER = re.compile(r"\s*\[\[\s*(case|rc)\s*\]\]")
TABLES = {
    "case": (Case, KEYS, TEXT_KEYS, NUMBER_KEYS, "case"),
    "rc": (RcCase, RC_KEYS, RC_TEXT_KEYS, RC_NUMBER_KEYS, "RC case"),
}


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


def _case(path, lines, table, start, end, kind="case"):
    kind_class, keys, text_keys, number_keys, what = TABLES[kind]

    def fail(message, key=None):
        line = start if key is None else _key_line(lines, start, end, key)
        raise CaseError(f"{path}:{line}: {message}")

    # check the keys and types
    missing = [key for key in keys if key not in table]
    if missing:
        fail(f"the {what} lacks {', '.join(missing)}")
    for key in table:
        if key not in keys:
            fail(f"unknown {what} key '{key}'", key)
    for key in text_keys:
        value = table[key]
        if not isinstance(value, str):
            fail(f"'{key}' must be a string, not {value!r}", key)
        if not value and key != "when":
            fail(f"'{key}' is empty", key)
    for key in number_keys:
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

    values = {key: table[key] for key in text_keys}
    values.update({key: float(table[key]) for key in number_keys})
    return kind_class(**values, line=start, source=str(path))


def read_playback(path):
    """Lumped and RC cases of a playback file, ([Case, ...], [RcCase, ...])."""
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
        if key != "seed" and key not in TABLES:
            raise CaseError(f"{path}:{_key_line(lines, *everywhere, key)}: unknown key '{key}'")
    seed = data.get("seed")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise CaseError(f"{path}:{_key_line(lines, *everywhere, 'seed')}: "
                        f"seed must be a whole number, not {seed!r}")
    for kind in TABLES:
        tables = data.get(kind, [])
        if not isinstance(tables, list) or not all(isinstance(table, dict) for table in tables):
            raise CaseError(f"{path}:{_key_line(lines, *everywhere, kind)}: "
                            f"{kind} must be an array of [[{kind}]] tables")

    # find each table's own lines
    headers = [(number, found.group(1)) for number, line in enumerate(lines, 1)
               if (found := HEADER.match(line))]
    starts = [number for number, _ in headers] + [len(lines) + 1]

    read, first_lines = {}, {}
    for kind in TABLES:
        tables = data.get(kind, [])
        own = [number for number, found in headers if found == kind]
        if len(own) != len(tables):
            own = [_key_line(lines, *everywhere, kind)] * len(tables)
        read[kind] = []
        for table, start in zip(tables, own):
            end = next(number for number in starts if number > start)
            case = _case(path, lines, table, start, end, kind)
            if case.name in first_lines:
                raise CaseError(f"{path}:{_key_line(lines, start, end, 'name')}: case {case.name} "
                                f"is already given at line {first_lines[case.name]}")
            first_lines[case.name] = start
            read[kind].append(case)
    return read["case"], read["rc"]


def read_cases(path):
    cases, _ = read_playback(path)
    if not cases:
        raise CaseError(f"{path}:1: no [[case]] tables")
    return cases


def read_rc_cases(path):
    cases, rc_cases = read_playback(path)
    if not cases and not rc_cases:
        raise CaseError(f"{path}:1: no [[case]] or [[rc]] tables")
    return rc_cases


# check against a library

def _check_on_grid(case, axis, value, values, unit):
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


def expand_default_cases(cases, groups, corner):
    """The cases of one corner with each case of a group without when, on an arc whose library holds
    when groups alone, replaced by one case of every when group of the arc that has the case's
    edge, at the same point and named after it; groups as library_groups gives them."""
    found = []
    for case in cases:
        if case.corner != corner or case.when or case.group in groups:
            found.append(case)
            continue
        whens = [group[4] for group, edges in groups.items()
                 if group[:4] == case.group[:4] and group[4] and case.edge in edges]
        if not whens:
            found.append(case)
            continue
        found += [replace(case, when=when, name=f"{case.name}@{when}") for when in whens]
    return found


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
        _check_on_grid(case, "slew", case.slew, grid[0], "ns")
        _check_on_grid(case, "load", case.load, grid[1], "pF")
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


def check_rc_cases(rc_cases, library_path, corner, net_names, pinned=PINNED):
    """Grid of every RC case of the corner, {case: (slews, loads)}, after checking the cases
    against the library and the nets."""
    try:
        library = read_library(library_path)
    except LibraryError as error:
        raise CaseError(str(error)) from None
    groups = library_groups(library_path, library)
    eligible = single_state_groups(groups)
    pins = library_pins(library)
    names = _net_names(net_names)
    mine = [case for case in rc_cases if case.corner == corner]

    # check each case's group, net and receiver
    grids = {}
    for case in mine:
        if case.cell not in pins:
            raise CaseError(f"{case.where}: cell {case.cell} is not in {library_path}")
        label = group_label(case.group)
        if case.group not in groups:
            raise CaseError(f"{case.where}: {library_path} has no timing group {label}")
        edges = groups[case.group]
        if case.edge not in edges:
            raise CaseError(f"{case.where}: {library_path} has no {case.edge} edge for {label}")
        if case.group not in [group for group, _ in eligible.get(case.cell, [])]:
            raise CaseError(f"{case.where}: {label} is neither a combinational when group nor the "
                            f"group of an arc without when groups")
        if case.net not in names:
            raise CaseError(f"{case.where}: unknown net {case.net}; the single-driver nets are "
                            f"{', '.join(names)}")
        if case.receiver not in pins:
            raise CaseError(f"{case.where}: receiver {case.receiver} is not in {library_path}")
        if case.receiver_pin not in pins[case.receiver]:
            raise CaseError(f"{case.where}: receiver {case.receiver} has no pin "
                            f"{case.receiver_pin} in {library_path}")
        _check_on_grid(case, "slew", case.slew, edges[case.edge][0], "ns")
        grids[case] = edges[case.edge]

    # hold the rotation over the corner's cases
    if mine:
        on_nets = {}
        for case in mine:
            on_nets.setdefault(case.cell, set()).add(case.net)
        drivable = drivable_nets(groups, corner, names)
        for case in mine:
            if case.net not in drivable[case.cell]:
                raise CaseError(f"{case.where}: {case.cell} cannot drive net {case.net}, whose capacitance "
                                f"is beyond its largest load")
        _check_rotation(library_path, corner, eligible, on_nets, rotation_nets(names), pinned, drivable)
    return grids
