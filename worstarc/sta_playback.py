# OpenSTA on the RC playback cases

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import nets, project, tools

SCRIPT = Path("sta") / "playback.tcl"
CALCULATORS = ("dmp_ceff_two_pole", "ccs_ceff")
DCALC = "dmp_ceff_two_pole"        # report_dcalc under ccs_ceff crashes OpenSTA 3.1.0 on an RC net
TOP = "playback"
PIN_LINE = re.compile(r"^pin (\S+) (\S+) (\S+) (\S+)$")
UNIT_LINE = re.compile(r"^\s*(time|capacitance|resistance) 1([munpf]?)(s|F|ohm|kohm)$")
ARC_HEADER = re.compile(r"^(\S+) ([v^]) -> (\S+) ([v^])$")
PI_LINE = re.compile(r"^Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)$")
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
BASE = {"s": 1.0, "F": 1.0, "ohm": 1.0, "kohm": 1e3}


class StaPlaybackError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    """One RC case as OpenSTA sees it: the driver with each side state held by case analysis,
    the same net from SPEF, and the same receiver with its output load."""
    name: str                # the RC case
    corner: str
    cell: str
    pin: str
    related: str
    input_rising: bool
    output_rising: bool
    states: tuple            # side levels of each state: ((pin, 0 or 1), ...)
    net: str                 # the net case's file
    receiver: str
    receiver_pin: str
    receiver_output: str
    receiver_side: tuple     # ((pin, 0 or 1), ...)
    receiver_load: float     # library capacitance unit, on each receiver's output
    slew: float              # library time unit
    nodes: tuple             # "driver", then the far ends by name
    load: float = 0.0        # library capacitance unit on the driver pin of a bench with no net


@dataclass
class StaFigures:
    """OpenSTA's figures for one bench: (delay, slew) in s by calculator and node, the slowest
    state's, and dmp_ceff_two_pole's Ceff and pi model (near F, ohm, far F), or None where
    report_dcalc lists several timing groups between the pins."""
    timing: dict
    ceff: float = None
    pi: tuple = None


def _edge(rising):
    return "rise" if rising else "fall"


def _label(index, state):
    return f"b{index}s{state}"


def lumped_bench(index, bench, ports, instances, case_values, slews, loads, pins):
    """Each state of a bench with no net: the driver into an output port that carries the load."""
    if bench.nodes != ("driver",):
        raise StaPlaybackError(f"{bench.name}: a lumped load has the driver pin alone, not {', '.join(bench.nodes)}")
    for state, side in enumerate(bench.states):
        label = _label(index, state)
        ports += [("input", f"{label}_in"), ("output", f"{label}_n")]
        slews.append((f"{label}_in", bench.slew))
        loads.append((f"{label}_n", bench.load))
        connected = [(bench.related, f"{label}_in"), (bench.pin, f"{label}_n")]
        for pin, level in side:
            ports.append(("input", f"{label}_{pin}"))
            case_values.append((f"{label}_{pin}", level))
            connected.append((pin, f"{label}_{pin}"))
        instances.append((bench.cell, f"{label}_d", connected))
        pins.append((f"{label}:driver", f"{label}_d/{bench.pin}", _edge(bench.output_rising)))


def design(benches):
    """Verilog, SPEF and the settings' lists for benches of one corner: each state of each bench
    is its own driver, net and receivers, with its own ports."""
    ports, wires, instances, sections = [], [], [], []
    case_values, slews, loads, pins, dcalc = [], [], [], [], []
    for index, bench in enumerate(benches):
        if not bench.net:
            lumped_bench(index, bench, ports, instances, case_values, slews, loads, pins)
            continue
        net = nets.read_net(bench.net)
        far_names = nets.receiver_names(net)
        if tuple(["driver"] + far_names) != tuple(bench.nodes):
            raise StaPlaybackError(f"{bench.name}: the nodes {', '.join(bench.nodes)} are not those of "
                                   f"{bench.net}")
        for state, side in enumerate(bench.states):
            label = _label(index, state)
            driven = f"{label}_n"
            wires.append(driven)
            ports.append(("input", f"{label}_in"))
            slews.append((f"{label}_in", bench.slew))
            connected = [(bench.related, f"{label}_in"), (bench.pin, driven)]
            for pin, level in side:
                ports.append(("input", f"{label}_{pin}"))
                case_values.append((f"{label}_{pin}", level))
                connected.append((pin, f"{label}_{pin}"))
            instances.append((bench.cell, f"{label}_d", connected))
            pins.append((f"{label}:driver", f"{label}_d/{bench.pin}", _edge(bench.output_rising)))
            receivers = []
            for number, far in enumerate(far_names, 1):
                name = f"{label}_r{number}"
                receivers.append(f"{name}:{bench.receiver_pin}")
                output = f"{label}_o{number}"
                ports.append(("output", output))
                loads.append((output, bench.receiver_load))
                connected = [(bench.receiver_pin, driven), (bench.receiver_output, output)]
                for pin, level in bench.receiver_side:
                    ports.append(("input", f"{name}_{pin}"))
                    case_values.append((f"{name}_{pin}", level))
                    connected.append((pin, f"{name}_{pin}"))
                instances.append((bench.receiver, name, connected))
                pins.append((f"{label}:{far}", f"{name}/{bench.receiver_pin}", _edge(bench.output_rising)))
            if state == 0:
                dcalc.append((label, f"{label}_d/{bench.related}", f"{label}_d/{bench.pin}"))
            sections.append(nets.spef_net(net, driven, f"{label}_d:{bench.pin}", receivers))

    # write the netlist
    lines = [f"// Generated by worstarc playback: the RC cases' OpenSTA benches",
             f"module {TOP} ({', '.join(name for _, name in ports)});"]
    lines += [f"  {direction} {name};" for direction, name in ports]
    lines += [f"  wire {name};" for name in wires]
    for cell, name, connected in instances:
        lines.append(f"  {cell} {name} ({', '.join(f'.{pin}({net})' for pin, net in connected)});")
    lines.append("endmodule")
    verilog = "\n".join(lines) + "\n"
    settings = {"case_values": case_values, "slews": slews, "loads": loads, "pins": pins, "dcalc": dcalc}
    return verilog, nets.spef_file(TOP, sections), settings


def settings_text(liberty, settings):
    def flat(items):
        return " ".join(" ".join(f"{value:g}" if isinstance(value, float) else str(value) for value in item)
                        for item in items)
    values = {"liberty": Path(liberty).resolve(), "verilog": f"{TOP}.v", "top": TOP, "spef": f"{TOP}.spef"}
    values.update({name: flat(items) for name, items in settings.items()})
    return "".join(f"set {name} {{{value}}}\n" for name, value in values.items())


def _value(text, log_path, number, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise StaPlaybackError(f"OpenSTA playback: {log_path} line {number}: cannot read '{line}'")
    return value


def parse(text, log_path, settings):
    """OpenSTA's arrival and slew (s) at each pin label and calculator, and each dcalc label's
    lines, from the run's log. Any warning or error, an unreadable or repeated line, or a missing
    figure fails."""
    units, timing, blocks, inside, timed = {}, {}, {}, None, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if tools.PROBLEM.search(line):
            raise StaPlaybackError(f"OpenSTA playback: {log_path} line {number}: {line}")
        if inside is not None:
            if line == f"end dcalc {inside}":
                inside = None
            else:
                blocks[inside].append(line)
            continue
        unit = UNIT_LINE.match(line)
        if unit:
            units[unit.group(1)] = PREFIX[unit.group(2)] * BASE[unit.group(3)]
        elif line.startswith("pin "):
            match = PIN_LINE.match(line)
            if not match:
                raise StaPlaybackError(f"OpenSTA playback: {log_path} line {number}: cannot read '{line}'")
            calculator, label, arrival, slew = match.groups()
            if (calculator, label) in timing:
                raise StaPlaybackError(f"OpenSTA playback: {log_path} line {number}: second figure for "
                                       f"{label} under {calculator}")
            timing[(calculator, label)] = (_value(arrival, log_path, number, line),
                                           _value(slew, log_path, number, line))
        elif line.startswith("dcalc "):
            inside = line.split(" ", 1)[1]
            if inside in blocks:
                raise StaPlaybackError(f"OpenSTA playback: {log_path} line {number}: second report_dcalc of "
                                       f"{inside}")
            blocks[inside] = []
        elif line == f"timed {TOP}":
            timed = True
    if inside is not None:
        raise StaPlaybackError(f"OpenSTA playback: {log_path} ends inside the report_dcalc of {inside}")
    if not timed:
        raise StaPlaybackError(f"OpenSTA playback: {log_path} has no 'timed {TOP}' line")
    for name in ("time", "capacitance", "resistance"):
        if name not in units:
            raise StaPlaybackError(f"OpenSTA playback: {log_path} gives no {name} unit")
    for label, _, _ in settings["pins"]:
        for calculator in CALCULATORS:
            if (calculator, label) not in timing:
                raise StaPlaybackError(f"OpenSTA playback: {log_path} has no figure for {label} under {calculator}")
    for label, _, _ in settings["dcalc"]:
        if label not in blocks:
            raise StaPlaybackError(f"OpenSTA playback: {log_path} has no report_dcalc of {label}")
    scale = units["time"]
    timing = {key: (arrival * scale, slew * scale) for key, (arrival, slew) in timing.items()}
    return timing, blocks, units


def dcalc_pi(lines, bench, units, where):
    """dmp_ceff_two_pole's pi model (near F, ohm, far F) and Ceff (F) for the bench's arc and
    edges, or None when report_dcalc lists several timing groups between the pins, since it does
    not say which one case analysis takes."""
    groups = sum(line.startswith("Library:") for line in lines)
    if groups == 0:
        raise StaPlaybackError(f"{where}: report_dcalc lists no timing group")
    if groups > 1:
        return None
    wanted = (bench.related, "^" if bench.input_rising else "v", bench.pin, "^" if bench.output_rising else "v")
    found = []
    for number, line in enumerate(lines):
        header = ARC_HEADER.match(line.strip())
        if header and header.groups() == wanted:
            pi = PI_LINE.match(lines[number + 1].strip()) if number + 1 < len(lines) else None
            if pi is None:
                raise StaPlaybackError(f"{where}: report_dcalc gives no pi model after '{line.strip()}'")
            try:
                near, ohms, far, ceff = (float(value) for value in pi.groups())
            except ValueError:
                raise StaPlaybackError(f"{where}: cannot read '{lines[number + 1].strip()}'") from None
            found.append((near * units["capacitance"], ohms * units["resistance"], far * units["capacitance"],
                          ceff * units["capacitance"]))
    if len(found) != 1:
        raise StaPlaybackError(f"{where}: report_dcalc lists {len(found)} arcs "
                               f"'{' '.join(wanted[:2])} -> {' '.join(wanted[2:])}'")
    return found[0]


def figures(benches, timing, blocks, units, log_path):
    """StaFigures by bench name: at each node the slowest state's delay and its slew."""
    found = {}
    for index, bench in enumerate(benches):
        result = StaFigures({})
        for calculator in CALCULATORS:
            for node in bench.nodes:
                states = [timing[(calculator, f"{_label(index, state)}:{node}")] for state in range(len(bench.states))]
                result.timing[(calculator, node)] = max(states, key=lambda item: item[0])
        pi = None
        if bench.net:
            pi = dcalc_pi(blocks[_label(index, 0)], bench, units, f"OpenSTA playback: {log_path}, {bench.name}")
        if pi is not None:
            result.pi, result.ceff = pi[:3], pi[3]
        found[bench.name] = result
    return found


def run(benches, liberty, folder):
    """One OpenSTA run for the benches of one corner; StaFigures by bench name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog, spef, settings = design(benches)
    (folder / f"{TOP}.v").write_text(verilog)
    (folder / f"{TOP}.spef").write_text(spef)
    setup = folder / "sta_setup.tcl"
    setup.write_text(settings_text(liberty, settings))
    script = project.find(SCRIPT, StaPlaybackError)
    log_path = folder / "sta.log"
    try:
        command = [tools.find_tool("sta"), "-no_init", "-no_splash", "-exit", script]
        output = tools.run_tool(command, log_path, f"the playback benches in {folder}", cwd=folder,
                                environment=dict(os.environ, WORSTARC_PLAYBACK_SETUP=setup.name))
    except tools.ToolError as error:
        raise StaPlaybackError(str(error)) from None
    timing, blocks, units = parse(output, log_path, settings)
    return figures(benches, timing, blocks, units, log_path)
