# Whole path check, OpenSTA against ngspice

import argparse
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from liberty.parser import parse_liberty

from ..characterise.decks import connections, net_deck, ramp, ramp_time
from ..characterise.liberty_writer import library_name
from ..characterise.measure import MeasureError, last_crossing, thresholds_for
from ..discovery.discover import discover
from ..kit import kitlib, nets, project, tools
from ..kit.netlist import NetlistError, kit_paths, read_cell
from ..kit.ngspice import ERROR_LINE, PDK, STEP_RETRIES, SpiceError, ngspice_dir, nudged_step, pdk_root

# project files, below the project root
SCRIPT = Path("sta") / "paths.tcl"
PATH_CASES = Path("tests") / "cases" / "paths"
NET_CASES = nets.CASES

BOUND_PERCENT = 10.0
CALCULATOR = "dmp_ceff_two_pole"
# the current-source calculator reads the written vectors and receiver tables
CALCULATORS = (CALCULATOR, "ccs_ceff")
SDF_TOLERANCE_NS = 1e-5
START = 50e-12
# ngspice's own step control resolves the edges, so tmax only bounds the quiet stretches between them
MAX_STEP = 4e-12
MAX_STEPS = 200_000
# Guard only. The runs share the cores, and the largest case takes minutes of one core.
NGSPICE_TIMEOUT = 3600
SETTLE_FRACTION = 0.02

DELAY_LINE = re.compile(r"^delay (rise|fall) (rise|fall) (\S+)$")
POINT_LINE = re.compile(r"^point (rise|fall) (\S+) (\S+)$")
TIMED_LINE = re.compile(r"^timed (\S+)$")
FOUND_LINE = re.compile(r"^Found (\d+) unannotated drivers\.$")
ARC_LINE = re.compile(r"^delay\s+(\S+) -> (\S+)$")
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")


class PathError(Exception):
    pass


# path cases

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    source: str
    inputs: list
    outputs: list
    wires: list
    instances: list


def _tokens(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PathError(f"{path}: cannot read the netlist ({error.strerror})") from None
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    tokens = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("//", 1)[0]
        for match in re.finditer(r"[A-Za-z_][A-Za-z0-9_$]*|[().,;]|\S", line):
            tokens.append((match.group(0), number))
    return tokens


def read_verilog(path, top):
    """Structural Verilog of cell instances with named connections only."""
    tokens = _tokens(path)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end of file", tokens[-1][1] if tokens else 0)

    def take(expected=None):
        nonlocal position
        word, line = peek()
        if expected is not None and word != expected:
            raise PathError(f"{path}:{line}: expected '{expected}', found '{word}'")
        if expected is None and not IDENTIFIER.fullmatch(word):
            raise PathError(f"{path}:{line}: expected a name, found '{word}'")
        position += 1
        return word

    def names():
        found = [take()]
        while peek()[0] == ",":
            take(",")
            found.append(take())
        return found

    modules = {}
    while position < len(tokens):
        take("module")
        line = peek()[1]
        name = take()
        take("(")
        ports = names()
        take(")")
        take(";")
        module = Module(name, f"{path}:{line}", [], [], [], [])
        while peek()[0] != "endmodule":
            word, line = peek()
            if word in ("input", "output", "wire"):
                take(word)
                declared = names()
                take(";")
                {"input": module.inputs, "output": module.outputs, "wire": module.wires}[word].extend(declared)
                continue
            cell = take()
            instance = take()
            take("(")
            pins = {}
            while True:
                take(".")
                pin_line = peek()[1]
                pin = take()
                take("(")
                net = take()
                take(")")
                if pin in pins:
                    raise PathError(f"{path}:{pin_line}: pin {pin} of {instance} is connected twice")
                pins[pin] = net
                if peek()[0] != ",":
                    break
                take(",")
            take(")")
            take(";")
            module.instances.append(Instance(instance, cell, pins, line))
        take("endmodule")
        for port in ports:
            if port not in module.inputs and port not in module.outputs:
                raise PathError(f"{module.source}: port {port} of {name} has no direction")
        modules[name] = module
    if top not in modules:
        raise PathError(f"{path}: no module {top}")
    return modules[top]


@dataclass
class PathCase:
    name: str
    source: str
    verilog: Path
    top: str
    input: str
    output: str
    slew: float
    load: float
    case: dict
    nets: dict
    listed_miss: str = ""     # why a path that misses the bound stays in as a listed miss
    output_edges: dict = field(default_factory=dict)   # input edge: the output edge to time
    stage: tuple = ()         # (instance/pin, bound %): the arrival at one pin, judged on its own


def read_path(path, net_folder=None):
    path = Path(path)
    text, data = nets.read_case(path, "path case", PathError)

    # check the keys
    expected = {"verilog": str, "top": str, "input": str, "output": str,
                "slew_ns": float, "load_pf": float, "case": dict, "nets": dict}
    for key in data:
        if key not in expected and key not in ("listed_miss", "output_edges", "stage"):
            raise PathError(f"{path}:{nets.key_line(text, key)}: unknown key '{key}'")
    listed = data.get("listed_miss", "")
    if not isinstance(listed, str) or ("listed_miss" in data and not listed.strip()):
        raise PathError(f"{path}:{nets.key_line(text, 'listed_miss')}: 'listed_miss' must give the miss and "
                        f"its cause, not {listed!r}")
    for key, kind in expected.items():
        if key not in data:
            raise PathError(f"{path}: '{key}' is missing")
        value = data[key]
        where = f"{path}:{nets.key_line(text, key)}"
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise PathError(f"{where}: '{key}' must be a positive number, not {value!r}")
        elif not isinstance(value, kind):
            raise PathError(f"{where}: '{key}' must be a {kind.__name__}, not {value!r}")
    for port, level in data["case"].items():
        if level not in (0, 1) or isinstance(level, bool):
            raise PathError(f"{path}:{nets.key_line(text, port)}: case value of {port} must be 0 or 1, "
                            f"not {level!r}")

    # the output edge of each input edge, where case analysis leaves both
    edges = data.get("output_edges", {})
    if "output_edges" in data and (not isinstance(edges, dict) or sorted(edges) != ["fall", "rise"]
                                   or any(edge not in ("rise", "fall") for edge in edges.values())):
        raise PathError(f"{path}:{nets.key_line(text, 'output_edges')}: 'output_edges' must give the output "
                        f"edge, rise or fall, of the input's rise and fall, not {edges!r}")

    # one pin whose arrival is judged against a bound of its own
    stage = ()
    if "stage" in data:
        found = data["stage"]
        where = f"{path}:{nets.key_line(text, 'stage')}"
        if not isinstance(found, dict) or sorted(found) != ["bound_percent", "pin"]:
            raise PathError(f"{where}: 'stage' must give pin and bound_percent, not {found!r}")
        pin, bound = found["pin"], found["bound_percent"]
        if not isinstance(pin, str) or pin.count("/") != 1:
            raise PathError(f"{where}: the stage pin must be instance/pin, not {pin!r}")
        if isinstance(bound, bool) or not isinstance(bound, (int, float)) or not 0 < bound <= BOUND_PERCENT:
            raise PathError(f"{where}: the stage bound_percent must be above 0 and at most {BOUND_PERCENT:g}, "
                            f"not {bound!r}")
        stage = (pin, float(bound))

    # read the net cases
    wires = {}
    if data["nets"] and net_folder is None:
        net_folder = project.find(NET_CASES, PathError)
    for net, case in data["nets"].items():
        if not isinstance(case, str):
            raise PathError(f"{path}:{nets.key_line(text, net)}: net {net} must name a net case, not {case!r}")
        try:
            wires[net] = nets.read_net(Path(net_folder) / f"{case}.toml")
        except nets.NetError as error:
            raise PathError(f"{path}:{nets.key_line(text, net)}: net {net}: {error}") from None
    return PathCase(path.stem, str(path), path.parent / data["verilog"], data["top"], data["input"],
                    data["output"], float(data["slew_ns"]), float(data["load_pf"]),
                    dict(data["case"]), wires, listed.strip(), dict(edges), stage)


# connectivity

@dataclass
class Design:
    case: PathCase
    module: Module
    cells: dict
    drivers: dict
    receivers: dict
    nodes: dict = field(default_factory=dict)


def build_design(case):
    module = read_verilog(case.verilog, case.top)
    cdl, spice = kit_paths(pdk_root())
    where = module.source

    # check the ports against the case
    if case.input not in module.inputs:
        raise PathError(f"{case.source}: input {case.input} is not an input of {module.name} ({where})")
    if case.output not in module.outputs:
        raise PathError(f"{case.source}: output {case.output} is not an output of {module.name} ({where})")
    for port in module.inputs:
        if port != case.input and port not in case.case:
            raise PathError(f"{case.source}: side input {port} has no case value")
    for port in case.case:
        if port not in module.inputs or port == case.input:
            raise PathError(f"{case.source}: case value for {port}, which is not a side input")

    # read the cells and sort the pins into drivers and receivers
    cells, drivers, receivers = {}, {}, {}
    instance_cells = {instance.name: instance.cell for instance in module.instances}
    for port in module.inputs:
        drivers[port] = [("port", port)]
    known = set(module.inputs) | set(module.outputs) | set(module.wires)
    for instance in module.instances:
        if instance.cell not in cells:
            try:
                cells[instance.cell] = read_cell(instance.cell, cdl, spice)
            except NetlistError as error:
                raise PathError(f"{case.verilog}:{instance.line}: {error}") from None
        cell = cells[instance.cell]
        signal_pins = cell.inputs + cell.outputs
        for pin, net in instance.pins.items():
            if pin not in signal_pins:
                raise PathError(f"{case.verilog}:{instance.line}: {instance.cell} has no signal pin {pin}")
            if net not in known:
                raise PathError(f"{case.verilog}:{instance.line}: net {net} is not declared")
            if pin in cell.outputs:
                drivers.setdefault(net, []).append((instance.name, pin))
            else:
                receivers.setdefault(net, []).append((instance.name, pin))
        for pin in signal_pins:
            if pin not in instance.pins:
                raise PathError(f"{case.verilog}:{instance.line}: pin {pin} of {instance.name} is not connected")
    three_state = {}
    for net in known:
        count = len(drivers.get(net, []))
        if count == 1:
            continue
        if count == 0 or net not in case.nets:
            raise PathError(f"{where}: net {net} has {count} drivers")

        # several drivers share a net as a bus does, each through its three-state output and a pin resistor
        if case.nets[net].pin_ohm == 0:
            raise PathError(f"{case.nets[net].source}: net {net} has {count} drivers, which needs a pin_ohm "
                            f"to join them to the wire")
        for instance, pin in drivers[net]:
            cell = cells[instance_cells[instance]]
            if cell.name not in three_state:
                three_state[cell.name] = discover(cell).three_state
            if pin not in three_state[cell.name]:
                raise PathError(f"{where}: net {net} has {count} drivers, and {instance}/{pin} is not a "
                                f"three-state output")

    # allow net cases on internal wires only
    for net in case.nets:
        if net not in known:
            raise PathError(f"{case.source}: net {net} is not in {module.name} ({where})")
        if net in module.inputs or net in module.outputs:
            raise PathError(f"{case.source}: net {net} is a port; only internal wires take a net case")
        if not receivers.get(net):
            raise PathError(f"{case.source}: net {net} has no receiver")
    if case.stage:
        instance, pin = case.stage[0].split("/")
        if instance not in instance_cells or pin not in cells[instance_cells[instance]].outputs:
            raise PathError(f"{case.source}: stage pin {case.stage[0]} is not an output pin of {module.name} ({where})")
    design = Design(case, module, cells, drivers, receivers)

    # name one SPICE node per pin on a wire with a net case, else one per net
    owners = {}

    def claim(node, owner):
        if owners.setdefault(node, owner) != owner:
            raise PathError(f"{where}: SPICE node {node} would join {owners[node]} and {owner}")
        return node

    for supply in ("0", "vdd", "vss"):
        claim(supply, "a supply")
    # a bare net name can be a word of ngspice's expressions (gt, eq, and), which its wrdata misreads
    for port in module.inputs + module.outputs:
        design.nodes[port] = claim(f"n_{port}".lower(), port)
    for instance in module.instances:
        for pin, net in instance.pins.items():
            name = f"{instance.name}/{pin}"
            if net in case.nets:
                design.nodes[name] = claim(f"{instance.name}_{pin}".lower(), name)
            else:
                design.nodes[name] = claim(f"n_{net}".lower(), net)
    for net, wire in case.nets.items():
        for node in range(0 if len(drivers[net]) > 1 else 1, wire.far + 1):
            claim(f"{net}_{node}".lower(), net)
    return design


def spef_text(design):
    sections = []
    for net, wire in design.case.nets.items():
        sections.append(nets.spef_net(wire, net, [f"{i}:{p}" for i, p in design.drivers[net]],
                                      [f"{i}:{p}" for i, p in design.receivers[net]]))
    return nets.spef_file(design.module.name, sections)


# transistor-level deck

def spice_deck(design, corner, header, slew, half_period):
    case, module = design.case, design.module
    vdd = corner.vdd

    # drive the input pulse and the side inputs
    rise = ramp_time(header, slew, True)
    fall = ramp_time(header, slew, False)
    points = ramp(START, rise, vdd, True) + ramp(half_period + START, fall, vdd, False)[1:]
    pulse = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    inputs = [f"v{case.input} {design.nodes[case.input]} 0 pwl({pulse})"]
    for port, level in case.case.items():
        inputs.append(f"v{port} {design.nodes[port]} 0 dc {vdd * level:g}")

    # place the cells
    instances = []
    for instance in module.instances:
        cell = design.cells[instance.cell]
        node = lambda port, name=instance.name: design.nodes[f"{name}/{port}"]
        instances.append(f"x{instance.name} {connections(cell, node)} {cell.name}")

    # add the wires and the loads
    loads = []
    for net, wire in case.nets.items():
        sources = [design.nodes[f"{i}/{p}"] for i, p in design.drivers[net]]
        sinks = [design.nodes[f"{i}/{p}"] for i, p in design.receivers[net]]
        loads.append(nets.spice_net(wire, net.lower(), sources, sinks).rstrip())
    for port in module.outputs:
        loads.append(f"cload_{port} {design.nodes[port]} 0 {case.load * 1e3:g}f")
    return net_deck(f"path {case.name}", corner, list(design.cells.values()), inputs, instances, loads)


def control_block(probes, stop, step=MAX_STEP, currents=()):
    """The control block that writes the voltage of each probe node, then the current of each
    source in currents."""
    vectors = [f"v({p})" for p in probes] + [f"i({c})" for c in currents]
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        f"wrdata waves.txt {' '.join(vectors)}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


# written Liberty header

def library_header(path, corner):
    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except OSError as error:
        raise PathError(f"{path}: cannot read the Liberty ({error.strerror})") from None
    except Exception as error:
        raise PathError(f"{path}: cannot parse the Liberty: {error}") from None
    attributes = {}
    for name in kitlib.HEADER_ATTRIBUTES:
        if library[name] is None:
            raise PathError(f"{path}: the library has no {name}")
        attributes[name] = str(library[name]).strip('"')
    unit = library.get_attributes("capacitive_load_unit")
    if not unit:
        raise PathError(f"{path}: the library has no capacitive_load_unit")
    header = kitlib.Header(attributes, tuple(str(v).strip('"') for v in unit[0]), [], [], str(library.args[0]))
    try:
        scales = header.time_scale, header.capacitance_scale
    except kitlib.KitError as error:
        raise PathError(f"{path}: {error}") from None
    if not (math.isclose(scales[0], 1e-9) and math.isclose(scales[1], 1e-12)):
        raise PathError(f"{path}: units are {scales[0]:g} s and {scales[1]:g} F, the path cases use ns and pF")
    for name, expected in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
        if abs(header.number(name) - expected) > 1e-6:
            raise PathError(f"{path}: {name} is {header.number(name):g}, corner {corner.name} has {expected:g}")
    return header


# OpenSTA

@dataclass
class StaResult:
    delays: dict
    points: dict
    three_state: list = field(default_factory=list)


def parse_sta(text, log_path, top):
    """Delays by input edge as (output edge, ns), and path points by input edge."""
    delays, points, timed = {}, {"rise": [], "fall": []}, False
    for number, line in enumerate(text.splitlines(), 1):
        if tools.PROBLEM.search(line):
            raise PathError(f"OpenSTA on {top}: {log_path} line {number}: {line.rstrip()}")
        words = line.split()
        if not words:
            continue
        if ARC_LINE.match(line.strip()):
            continue  # an arc that report_annotated_delay lists without SDF
        if words[0] in ("delay", "point"):
            match = (DELAY_LINE if words[0] == "delay" else POINT_LINE).match(line.strip())
            value = _number(match.group(3)) if match else None
            if value is None:
                raise PathError(f"OpenSTA on {top}: {log_path} line {number}: cannot read '{line.rstrip()}'")
            if words[0] == "delay":
                if match.group(1) in delays:
                    raise PathError(f"OpenSTA on {top}: {log_path} line {number}: second delay for "
                                    f"input {match.group(1)}")
                delays[match.group(1)] = (match.group(2), value)
            else:
                points[match.group(1)].append((match.group(2), value))
        elif TIMED_LINE.match(line.strip()):
            timed = TIMED_LINE.match(line.strip()).group(1) == top
    for edge in ("rise", "fall"):
        if edge not in delays:
            raise PathError(f"OpenSTA on {top}: {log_path} has no delay for a {edge} at the input")
    if not timed:
        raise PathError(f"OpenSTA on {top}: {log_path} has no 'timed {top}' line")
    return StaResult(delays, points)


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def unannotated(text):
    """Driver pins that OpenSTA reports without parasitics."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        match = FOUND_LINE.match(line.strip())
        if match:
            count = int(match.group(1))
            pins = [l.strip() for l in lines[index + 1:index + 1 + count]]
            if len(pins) != count or not all(pins):
                raise PathError(f"OpenSTA lists fewer than {count} unannotated drivers")
            return pins
    raise PathError("OpenSTA printed no parasitic annotation report")


def not_annotated(text):
    """The last figure of the total row of report_annotated_delay."""
    lines = [line.split() for line in text.splitlines()]
    heading = [index for index, words in enumerate(lines) if words[:2] == ["Delay", "type"]]
    if not heading:
        raise PathError("OpenSTA printed no annotated delay report")
    totals = [words for words in lines[heading[-1]:] if len(words) == 3 and all(w.isdigit() for w in words)]
    if not totals:
        raise PathError("OpenSTA's annotated delay report has no total row")
    return int(totals[-1][2])


def unannotated_arcs(text):
    """The arcs that report_annotated_delay -report_unannotated lists, as (from, to) pins."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "Unannotated Arcs"]
    if not starts:
        return []
    arcs = []
    for line in lines[starts[-1] + 1:]:
        match = ARC_LINE.match(line.strip())
        if not match:
            break
        arcs.append((match.group(1), match.group(2)))
    return arcs


def enable_arcs(design):
    """(enable pin, output) pairs of every instance with a three-state output, as instance/pin."""
    found, conditions = set(), {}
    for instance in design.module.instances:
        cell = design.cells[instance.cell]
        if cell.name not in conditions:
            conditions[cell.name] = discover(cell).three_state
        for output, condition in conditions[cell.name].items():
            for pin in cell.inputs:
                if re.search(rf"(?<![A-Za-z0-9_]){re.escape(pin)}(?![A-Za-z0-9_])", condition):
                    found.add((f"{instance.name}/{pin}", f"{instance.name}/{output}"))
    return found


def check_sdf_annotation(text, design, log):
    """Every delay comes from the SDF but the enable and disable arcs of three-state outputs, which
    OpenSTA writes as a two-value IOPATH and does not read back onto its Z transitions.
    Returns those arcs."""
    count = not_annotated(text)
    arcs = unannotated_arcs(text)
    if len(arcs) != count:
        raise PathError(f"{log}: OpenSTA counts {count} delays without SDF and lists {len(arcs)}")
    others = [arc for arc in arcs if arc not in enable_arcs(design)]
    if others:
        raise PathError(f"{log} leaves delays without SDF: " + ", ".join(f"{a} -> {b}" for a, b in others))
    return arcs


def run_sta(design, liberty, folder, calculator, sdf_read=None):
    case = design.case
    label = "sta_sdf" if sdf_read else "sta"
    setup = folder / f"{label}_setup.tcl"
    case_values = " ".join(f"{port} {level}" for port, level in case.case.items())
    settings = {
        "liberty": Path(liberty).resolve(), "verilog": case.verilog.resolve(), "top": case.top,
        "input": case.input, "output": case.output, "slew": f"{case.slew:g}", "load": f"{case.load:g}",
        "case_values": case_values, "calculator": calculator, "spef": "path.spef" if case.nets else "",
        "sdf_write": "path.sdf", "sdf_read": sdf_read or "",
        "output_edges": " ".join(f"{edge} {case.output_edges[edge]}" for edge in sorted(case.output_edges)),
    }
    setup.write_text("".join(f"set {name} {{{value}}}\n" for name, value in settings.items()))
    environment = dict(os.environ, WORSTARC_PATH_SETUP=setup.name)
    script = project.find(SCRIPT, PathError)
    try:
        command = [tools.find_tool("sta"), "-no_init", "-no_splash", "-exit", script]
        output = tools.run_tool(command, folder / f"{label}.log", f"{case.name}", cwd=folder,
                                environment=environment)
    except tools.ToolError as error:
        raise PathError(str(error)) from None
    return output


def sta_check(design, liberty, folder, calculator):
    case = design.case

    # time from the SPEF and write the SDF
    text = run_sta(design, liberty, folder, calculator)
    result = parse_sta(text, folder / "sta.log", case.top)
    drivers = {f"{instance}/{pin}" for net in case.nets for instance, pin in design.drivers[net]}
    missing = [pin for pin in unannotated(text) if pin in drivers] if case.nets else []
    if missing:
        raise PathError(f"OpenSTA on {case.name}: {folder / 'sta.log'} leaves {', '.join(missing)} "
                        f"without the SPEF parasitics")
    if not (folder / "path.sdf").is_file():
        raise PathError(f"OpenSTA on {case.name}: {folder / 'path.sdf'} was not written")

    # time again from the SDF, which must agree
    text = run_sta(design, liberty, folder, calculator, sdf_read="path.sdf")
    again = parse_sta(text, folder / "sta_sdf.log", case.top)
    try:
        result.three_state = check_sdf_annotation(text, design, folder / "sta_sdf.log")
    except PathError as error:
        raise PathError(f"OpenSTA on {case.name}: {error}") from None
    same_delays(result, again, f"OpenSTA on {case.name}")
    return result


def same_delays(first, second, what):
    """The SDF run must time every edge as the SPEF run did."""
    for edge in ("rise", "fall"):
        (first_edge, first_ns), (second_edge, second_ns) = first.delays[edge], second.delays[edge]
        if first_edge != second_edge or abs(first_ns - second_ns) > SDF_TOLERANCE_NS:
            raise PathError(f"{what}: input {edge} times {first_ns} ns to a {first_edge} from SPEF "
                            f"and {second_ns} ns to a {second_edge} from the SDF")


# ngspice

def check_steps(stop, step, what):
    if stop / step > MAX_STEPS:
        raise PathError(f"{what}: {stop:.3e} s needs more than {MAX_STEPS} steps of {step:g} s")


def run_ngspice(deck_for, stop, folder, label):
    """Waveforms of the deck that deck_for(tmax) gives, and the tmax that ran through."""
    shutil.copy(ngspice_dir() / ".spiceinit", folder / ".spiceinit")
    waves = folder / "waves.txt"
    log = folder / "ngspice.log"
    environment = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    try:
        ngspice = tools.find_tool("ngspice")
    except tools.ToolError as error:
        raise PathError(str(error)) from None
    step = MAX_STEP
    for attempt in range(STEP_RETRIES + 1):
        check_steps(stop, step, label)
        (folder / "path.sp").write_text(deck_for(step))
        waves.unlink(missing_ok=True)
        failure = None
        try:
            output = tools.run_tool([ngspice, "-b", "path.sp"], log, label, cwd=folder, environment=environment,
                                    timeout=NGSPICE_TIMEOUT)
        except tools.ToolError as error:
            failure = str(error)
            output = log.read_text(errors="replace") if log.is_file() else ""
        errors = [(number, line.strip()) for number, line in enumerate(output.splitlines(), 1)
                  if ERROR_LINE.search(line) and not line.lstrip().startswith("ngspice")]
        if failure is None and not errors:
            break

        # run again at the characterisation's smaller tmax, keeping the log of the stopped run
        message = "\n".join([failure or ""] + [line for _, line in errors])
        nudged = nudged_step(message, step, attempt)
        if nudged is None:
            if errors:
                number, line = errors[0]
                raise PathError(f"ngspice on {label}: {log} line {number}: {line}")
            raise PathError(failure)
        log.replace(folder / f"ngspice.{attempt + 1}.log")
        step = nudged
    if not waves.is_file():
        raise PathError(f"ngspice on {label}: no waveform was written, see {log}")
    try:
        data = numpy.loadtxt(waves, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PathError(f"ngspice on {label}: cannot read {waves}: {error}") from None
    return data, step


def measure_path(time_axis, vin, vout, vdd, header, input_rising, window, what):
    """Input to output delay of one edge inside a window (start, end)."""
    start, end = window
    inside = (time_axis >= start) & (time_axis <= end)
    if inside.sum() < 10:
        raise PathError(f"{what}: the window {start:.3e} s to {end:.3e} s holds too few points")
    times, vin, vout = time_axis[inside], vin[inside], vout[inside]

    # tell the output edge from its start and end levels
    begin, finish = vout[0], vout[-1]
    low, high = SETTLE_FRACTION * vdd, (1 - SETTLE_FRACTION) * vdd
    if begin <= low and finish >= high:
        output_rising = True
    elif begin >= high and finish <= low:
        output_rising = False
    else:
        raise PathError(f"{what}: the output goes from {begin:.4g} V to {finish:.4g} V and does not "
                        f"settle from rail to rail")
    input_pct, output_pct, _, _ = thresholds_for(header, input_rising, output_rising)
    try:
        input_time = last_crossing(times, vin, input_pct * vdd, input_rising, what="input")
        output_time = last_crossing(times, vout, output_pct * vdd, output_rising, what="output")
    except MeasureError as error:
        raise PathError(f"{what}: {error}") from None
    return output_rising, output_time - input_time, input_time


def node_crossing(time_axis, values, vdd, header, window, reference):
    start, end = window
    inside = (time_axis >= start) & (time_axis <= end)
    times, values = time_axis[inside], values[inside]
    rising = values[-1] > values[0]
    if abs(values[-1] - values[0]) < (1 - 2 * SETTLE_FRACTION) * vdd:
        return None
    level = thresholds_for(header, rising, rising)[1] * vdd
    try:
        return last_crossing(times, values, level, rising) - reference
    except MeasureError:
        return None


# comparison

@dataclass
class Row:
    path: str
    corner: str
    input_edge: str
    output_edge: str
    sta: float
    spice: float
    bound: float = BOUND_PERCENT
    stage: str = ""           # the pin of a stage row; a path row has none

    @property
    def error(self):
        return percent_error(self.sta, self.spice)

    @property
    def misses(self):
        return misses_bound(self.sta, self.spice, self.bound)


def percent_error(sta, spice):
    if not spice > 0:
        raise PathError(f"ngspice path delay {spice} ns is not positive")
    return 100.0 * (sta - spice) / spice


def misses_bound(sta, spice, bound=BOUND_PERCENT):
    return abs(percent_error(sta, spice)) > bound


def worst(rows):
    if not rows:
        raise PathError("no path was compared")
    return max(rows, key=lambda row: abs(row.error))


# one path at one corner

@dataclass
class Job:
    rows: dict        # timing name: rows
    stages: dict      # timing name: stage table
    seconds: float
    stage_rows: dict = field(default_factory=dict)    # timing name: rows of the case's stage pin


def run_job(case, corner, timings, folder):
    """OpenSTA's path delays under each timing, a name mapped to a Liberty and a delay calculator,
    against one ngspice run of the path. Each timing's OpenSTA files are in folder/NAME."""
    started = time.perf_counter()
    label = f"{case.name} at {corner.name}"
    if not timings:
        raise PathError(f"{label}: no Liberty and calculator to time the path with")
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("path.sp", "waves.txt", "ngspice.log"):
        (folder / name).unlink(missing_ok=True)
    for stopped in folder.glob("ngspice.*.log"):
        stopped.unlink()
    headers = {name: library_header(liberty, corner) for name, (liberty, _) in timings.items()}
    header = next(iter(headers.values()))
    for name, other in headers.items():
        if (other.time_scale, other.thresholds) != (header.time_scale, header.thresholds):
            raise PathError(f"{label}: the Liberty of {name} has other units or thresholds than the first")
    design = build_design(case)

    # time with OpenSTA under each timing
    results = {}
    for name, (liberty, calculator) in timings.items():
        own = folder / name
        own.mkdir(exist_ok=True)
        for stale in ("path.spef", "path.sdf", "sta.log", "sta_sdf.log", "stages.md"):
            (own / stale).unlink(missing_ok=True)
        if case.nets:
            (own / "path.spef").write_text(spef_text(design))
        results[name] = sta_check(design, liberty, own, calculator)
    longest = max(delay for result in results.values() for _, delay in result.delays.values()) * header.time_scale

    # simulate a rising then a falling input in one transient
    rise = ramp_time(header, case.slew, True)
    fall = ramp_time(header, case.slew, False)
    half = START + max(rise, fall) + max(1e-9, 4 * longest)
    stop = 2 * half
    probes = sorted(set(design.nodes.values()))
    deck = spice_deck(design, corner, header, case.slew, half)
    data, step = run_ngspice(lambda tmax: deck + control_block(probes, stop, tmax), stop, folder, label)
    if data.shape[1] != len(probes) + 1:
        raise PathError(f"ngspice on {label}: {folder / 'waves.txt'} has {data.shape[1]} columns, "
                        f"expected {len(probes) + 1}")
    time_axis = data[:, 0]
    waves = {probe: data[:, index + 1] for index, probe in enumerate(probes)}

    # measure each edge once
    windows = {"rise": (0.0, half), "fall": (half, stop)}
    measured = {}
    for edge, window in windows.items():
        what = f"{label}, input {edge}"
        output_rising, delay, input_time = measure_path(
            time_axis, waves[design.nodes[case.input]], waves[design.nodes[case.output]], corner.vdd,
            header, edge == "rise", window, what)
        if delay <= 0:
            raise PathError(f"{what}: the output crosses {-delay:.3e} s before the input")
        measured[edge] = (output_rising, delay, input_time)

    # compare each timing's edges, and list the stages for reading a miss
    rows, stages, stage_rows = {}, {}, {}
    for name, result in results.items():
        rows[name], stage_lines, stage_rows[name] = [], [], []
        for edge, window in windows.items():
            output_rising, delay, input_time = measured[edge]
            sta_edge, sta_delay = result.delays[edge]
            spice_edge = "rise" if output_rising else "fall"
            if spice_edge != sta_edge:
                raise PathError(f"{label}, input {edge}: OpenSTA ({name}) times a {sta_edge} at {case.output}, "
                                f"ngspice sees a {spice_edge}")
            rows[name].append(Row(case.name, corner.name, edge, sta_edge, sta_delay, delay / header.time_scale))
            if case.stage:
                stage_rows[name].append(stage_row(case, corner, header, result, edge, time_axis,
                                                  waves[design.nodes[case.stage[0]]], window, input_time))
            stage_lines.append(f"\n## Input {edge}\n\n| Pin | OpenSTA ns | ngspice ns |\n|---|---|---|")
            for pin, arrival in result.points[edge]:
                crossing = node_crossing(time_axis, waves[design.nodes[pin]], corner.vdd, header, window, input_time)
                shown = f"{crossing / header.time_scale:.4f}" if crossing is not None else "no edge"
                stage_lines.append(f"| {pin} | {arrival:.4f} | {shown} |")
        if result.three_state:
            stage_lines.append("\nNot annotated from the SDF: " + ", ".join(f"{a} -> {b}" for a, b in result.three_state)
                               + " (three-state arcs, which OpenSTA writes as a two-value IOPATH and does not "
                               "read back onto its Z transitions).")
        if step != MAX_STEP:
            stage_lines.append(f"\nngspice stopped on its step control at a tmax of {MAX_STEP * 1e12:g} ps and ran "
                               f"through at {step * 1e12:.4g} ps; the stopped runs' logs are ngspice.N.log.")
        stages[name] = f"# {case.name} at {corner.name}, OpenSTA {name}\n" + "\n".join(stage_lines) + "\n"
        (folder / name / "stages.md").write_text(stages[name])
    return Job(rows, stages, time.perf_counter() - started, stage_rows)


def stage_row(case, corner, header, result, edge, time_axis, values, window, input_time):
    """The arrival at the case's stage pin by OpenSTA and by ngspice, from the input's threshold."""
    pin, bound = case.stage
    what = f"{case.name} at {corner.name}, input {edge}, stage {pin}"
    arrivals = [arrival for point, arrival in result.points[edge] if point == pin]
    if len(arrivals) != 1:
        raise PathError(f"{what}: OpenSTA's path passes the pin {len(arrivals)} times, not once")
    crossing = node_crossing(time_axis, values, corner.vdd, header, window, input_time)
    if crossing is None or not crossing > 0:
        raise PathError(f"{what}: ngspice has no edge at the pin after the input")
    start, end = window
    inside = (time_axis >= start) & (time_axis <= end)
    pin_edge = "rise" if values[inside][-1] > values[inside][0] else "fall"
    return Row(case.name, corner.name, edge, pin_edge, arrivals[0], crossing / header.time_scale, bound, pin)


# all paths at all corners

def listed_outcome(rows, listed):
    """Which path rows fail: every miss of a path that is not a listed miss; for a listed miss,
    none of its misses, and the path itself once none of its rows misses any more, so that the
    listing comes out when the miss is mended. listed maps a path to its reason."""
    failures, notes = [], []
    for row in rows:
        text = (f"{row.path} at {row.corner}, input {row.input_edge}: OpenSTA {row.sta:.4f} ns, "
                f"ngspice {row.spice:.4f} ns, {row.error:+.1f} %")
        if row.misses and row.path in listed:
            notes.append(f"{text} is outside {BOUND_PERCENT:g} %, a listed miss: {listed[row.path]}")
        elif row.misses:
            failures.append(f"{text} is outside {BOUND_PERCENT:g} %")
    for name in sorted(listed):
        own = [row for row in rows if row.path == name]
        if own and not any(row.misses for row in own):
            failures.append(f"{name} is a listed miss, but every run of it is within {BOUND_PERCENT:g} %; "
                            f"take 'listed_miss' out of its case")
    return failures, notes


def stage_failures(rows):
    return [f"{row.path} at {row.corner}, input {row.input_edge}, stage {row.stage}: OpenSTA {row.sta:.4f} ns, "
            f"ngspice {row.spice:.4f} ns, {row.error:+.1f} % is outside {row.bound:g} %" for row in rows if row.misses]


def report_text(rows, failures, command, calculator=CALCULATOR, notes=(), stage_rows=()):
    lines = ["# Whole path delays", "",
             f"OpenSTA ({calculator}) against ngspice, bound {BOUND_PERCENT:g} % of the ngspice path delay.",
             f"Made by `{command}`.", "",
             "| Path | Corner | Edge | OpenSTA ns | ngspice ns | Error % | Result |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        edge = f"{row.input_edge} to {row.output_edge}"
        lines.append(f"| {row.path} | {row.corner} | {edge} | {row.sta:.4f} | {row.spice:.4f} | "
                     f"{row.error:+.1f} | {'miss' if row.misses else 'pass'} |")
    if stage_rows:
        lines += ["", "## Stages", "",
                  "The arrival at one pin of a path, from the input's threshold, judged against the bound that "
                  "its case gives.", "",
                  "| Path | Stage | Corner | Input | Pin edge | OpenSTA ns | ngspice ns | Error % | Bound % | Result |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for row in stage_rows:
            lines.append(f"| {row.path} | {row.stage} | {row.corner} | {row.input_edge} | {row.output_edge} | "
                         f"{row.sta:.4f} | {row.spice:.4f} | {row.error:+.1f} | {row.bound:g} | "
                         f"{'miss' if row.misses else 'pass'} |")
    if notes:
        lines += ["", "## Listed misses", "", "These paths miss the bound and stay in as listed misses, which do "
                  "not fail the check.", ""] + [f"- {note}" for note in notes]
    if rows:
        top = worst(rows)
        lines += ["", f"The worst path is {top.path} at {top.corner}, input {top.input_edge}, "
                      f"at {top.error:+.1f} %."]
    if failures:
        lines += ["", "## Failures", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def _folder(calculator):
    # the default calculator keeps the plain names
    return "paths" if calculator == CALCULATOR else f"paths_{calculator}"


def run_paths(library_paths_by_corner, build_folder, cases=None, calculators=CALCULATORS,
              command="python -m worstarc.checks.paths", log=print):
    """Every path case at every corner, one ngspice run each, timed by OpenSTA with each calculator;
    one report a calculator. Returns 1 when any report holds a failure."""
    build_folder = Path(build_folder)
    started = time.perf_counter()
    failures, rows, listed = [], {calculator: [] for calculator in calculators}, {}
    stage_rows = {calculator: [] for calculator in calculators}

    # find the script and the cases below the project root
    try:
        project.find(SCRIPT, PathError)
        if cases is None:
            folder = project.find(PATH_CASES, PathError)
            cases = sorted(folder.glob("*.toml"))
            if not cases:
                failures.append(f"{folder}: no path case")
    except PathError as error:
        failures.append(str(error))
        cases = []

    # read the cases and corners first, so bad input stops before any run
    jobs = []
    for corner_name, liberty in sorted(library_paths_by_corner.items()):
        try:
            corner = kitlib.corner(corner_name)
        except kitlib.KitError as error:
            failures.append(str(error))
            continue
        if not Path(liberty).is_file():
            failures.append(f"{liberty}: Liberty of {corner_name} not found")
            continue
        for path in cases:
            try:
                case = read_path(path)
            except PathError as error:
                failures.append(str(error))
                continue
            timings = {calculator: (liberty, calculator) for calculator in calculators}
            jobs.append((case, corner, timings, build_folder / "paths" / corner_name / case.name))
            if case.listed_miss:
                listed[case.name] = case.listed_miss
    if not library_paths_by_corner:
        failures.append("no Liberty was given")

    # run one ngspice and two OpenSTA processes a calculator per job
    def attempt(job):
        case, corner, timings, folder = job
        try:
            return run_job(case, corner, timings, folder), None
        except (PathError, nets.NetError, SpiceError, NetlistError, tools.ToolError, kitlib.KitError) as error:
            return None, f"{case.name} at {corner.name}: {error}"

    log(f"paths: {len(jobs)} path and corner runs, timed with {', '.join(calculators)}")
    with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), os.cpu_count() or 1))) as pool:
        for job, (done, failure) in zip(jobs, pool.map(attempt, jobs)):
            case, corner = job[0], job[1]
            if failure:
                failures.append(failure)
                log(f"  FAILED {failure}")
                continue
            for calculator in calculators:
                rows[calculator] += done.rows[calculator]
                stage_rows[calculator] += done.stage_rows.get(calculator, [])
                for row in done.stage_rows.get(calculator, []):
                    log(f"  {row.path} {row.corner} {row.input_edge} stage {row.stage} ({calculator}): OpenSTA "
                        f"{row.sta:.4f} ns, ngspice {row.spice:.4f} ns, {row.error:+.1f} % (bound {row.bound:g} %)")
                for row in done.rows[calculator]:
                    log(f"  {row.path} {row.corner} {row.input_edge} ({calculator}): OpenSTA {row.sta:.4f} ns, "
                        f"ngspice {row.spice:.4f} ns, {row.error:+.1f} %")
            log(f"  {case.name} at {corner.name} took {done.seconds:.1f} s")

    failed = 0
    for calculator in calculators:
        missed, notes = listed_outcome(rows[calculator], listed)
        missed += stage_failures(stage_rows[calculator])
        report = build_folder / "reports" / f"{_folder(calculator)}.md"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(report_text(rows[calculator], failures + missed, command, calculator, notes,
                                      stage_rows[calculator]))
        log(f"paths: wrote {report} after {time.perf_counter() - started:.1f} s")
        for note in notes:
            log(f"  LISTED MISS ({calculator}) {note}")
        if failures or missed:
            log(f"paths ({calculator}): {len(failures) + len(missed)} failures")
            for failure in failures + missed:
                log(f"  {failure}")
            failed = 1
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m worstarc.checks.paths",
                                     description="Time whole paths with OpenSTA and ngspice and compare")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--corner", action="append", choices=sorted(kitlib.CORNERS),
                        help="corner to check (default every corner)")
    parser.add_argument("--lib", action="append", default=[], metavar="CORNER=FILE",
                        help="Liberty of a corner (default the library under BUILD/lib)")
    parser.add_argument("--calculator", action="append", choices=CALCULATORS,
                        help="OpenSTA delay calculator (default each of them in turn)")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    libraries = {name: build / "lib" / name / f"{library_name(name)}.lib"
                 for name in (arguments.corner or sorted(kitlib.CORNERS))}
    for item in arguments.lib:
        name, separator, file = item.partition("=")
        if not separator or not file:
            parser.error(f"--lib {item}: expected CORNER=FILE")
        libraries[name] = Path(file)
    command = "python -m worstarc.checks.paths " + " ".join(argv if argv is not None else sys.argv[1:])
    calculators = tuple(dict.fromkeys(arguments.calculator or CALCULATORS))
    return run_paths(libraries, build, calculators=calculators, command=command.strip())


if __name__ == "__main__":
    sys.exit(main())
