# Pin capacitance against a second simulation of inv_1

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ..characterise.liberty_reader import LibraryError, attribute, library_units, read_library
from ..characterise.liberty_writer import library_name
from ..characterise.ccs import CcsError, ramp_capacitance, receiver_levels
from ..characterise.cell import CAPACITANCE_LOAD, CAPACITANCE_SLEW, capacitance_slew, drive_strength
from ..kit import kitlib, nets, project, tools
from ..kit.netlist import NetlistError
from ..kit.ngspice import SpiceError
from . import paths

CASE = Path("tests") / "cases" / "pin_load" / "receiver.toml"
RECEIVER = "u1/A"
CELL, PIN = "sg13g2_inv_1", "A"
PERCENT = 2.0         # the written capacitance of each edge against the fresh run's
ORDER_FLOOR = 0.5     # % apart in the fresh run, past which the written edges must be in its order
SENSE = "vsense"


class PinLoadError(Exception):
    pass


@dataclass
class Edge:
    corner: str
    edge: str          # the receiver input's edge, rise or fall
    written: float     # F
    simulated: float   # F

    @property
    def error(self):
        return 100.0 * (self.written - self.simulated) / self.simulated

    @property
    def misses(self):
        return abs(self.error) > PERCENT


def written_capacitance(liberty, cell_name=CELL, pin_name=PIN):
    """The rise and fall capacitance of one input pin of a Liberty, in F."""
    where = f"{liberty}: {cell_name}/{pin_name}"
    try:
        library = read_library(liberty)
        units = library_units(library, liberty)
        cells = [c for c in library.get_groups("cell") if kitlib._unquote(c.args[0]) == cell_name]
        if len(cells) != 1:
            raise PinLoadError(f"{liberty}: {len(cells)} cells {cell_name}, not one")
        pins = [p for p in cells[0].get_groups("pin") if kitlib._unquote(p.args[0]) == pin_name]
        if len(pins) != 1:
            raise PinLoadError(f"{liberty}: {cell_name} has {len(pins)} pins {pin_name}, not one")
        return {edge: float(attribute(pins[0], f"{edge}_capacitance", where)) * units.capacitance
                for edge in ("rise", "fall")}
    except (LibraryError, kitlib.KitError, ValueError) as error:
        raise PinLoadError(f"{where}: {error}") from None


def simulate(corner, liberty, folder):
    """The receiver pin's capacitance over its input ramp for each of its edges, in F, from a fresh
    ngspice run of the path check's deck with a 0 V source in series with the pin. The case must
    give the build's point: CAPACITANCE_SLEW, which the corner's slew_ratio scales, and
    CAPACITANCE_LOAD times the drive."""
    case = paths.read_path(project.find(CASE, PinLoadError))
    design = paths.build_design(case)
    header = paths.library_header(liberty, corner)
    if RECEIVER not in design.nodes:
        raise PinLoadError(f"{case.source}: the case has no pin {RECEIVER}")
    nominal = CAPACITANCE_SLEW * 1e9
    slew = capacitance_slew(corner, header.time_scale)
    load = CAPACITANCE_LOAD * drive_strength(design.cells[CELL]) * 1e12
    if not math.isclose(case.slew, nominal, rel_tol=1e-6):
        raise PinLoadError(f"{case.source}: slew_ns {case.slew:g} is not the slew at which the build measures "
                           f"{CELL} {PIN} at the nominal corner, {nominal:g} ns")
    if not math.isclose(case.load, load, rel_tol=1e-6):
        raise PinLoadError(f"{case.source}: load_pf {case.load:g} is not the load at which the build measures "
                           f"{CELL} {PIN}, {load:g} pF")
    net = design.nodes[RECEIVER]
    sensed = f"{net}_sense"
    design.nodes[RECEIVER] = sensed

    # drive the corner's own slew, the case's scaled by slew_ratio
    rise = paths.ramp_time(header, slew, True)
    fall = paths.ramp_time(header, slew, False)
    half = paths.START + max(rise, fall) + 2e-9
    stop = 2 * half
    deck = paths.spice_deck(design, corner, header, slew, half) + f"{SENSE} {net} {sensed} dc 0\n"
    folder.mkdir(parents=True, exist_ok=True)
    data, _ = paths.run_ngspice(lambda step: deck + paths.control_block([sensed], stop, step, [SENSE]), stop,
                                folder, f"pin load at {corner.name}")
    if data.shape[1] != 3:
        raise PinLoadError(f"{folder / 'waves.txt'}: {data.shape[1]} columns, expected 3")

    # the input rises in the first half and falls in the second
    found = {}
    for edge, window in (("rise", (0.0, half)), ("fall", (half, stop))):
        inside = (data[:, 0] >= window[0]) & (data[:, 0] < window[1])
        levels = receiver_levels(header, edge == "rise")
        try:
            # the sense source's current flows into the pin, the opposite sense of an input source's
            found[edge] = ramp_capacitance(data[inside, 0], data[inside, 1], -data[inside, 2], corner.vdd, levels)
        except CcsError as error:
            raise PinLoadError(f"pin load at {corner.name}, input {edge}: {error}") from None
    return found


def compare(corner_name, written, simulated):
    """The rows of both edges, and the failures: an edge outside the bound, and written edges in the
    other order than the fresh run's where those are more than ORDER_FLOOR apart (a swap)."""
    rows = [Edge(corner_name, edge, written[edge], simulated[edge]) for edge in ("rise", "fall")]
    failures = [f"{CELL} {PIN} {row.edge}_capacitance at {corner_name}: written {row.written * 1e15:.4f} fF, "
                f"ngspice {row.simulated * 1e15:.4f} fF, {row.error:+.2f} % is outside {PERCENT:g} %"
                for row in rows if row.misses]
    apart = 100.0 * abs(simulated["rise"] - simulated["fall"]) / min(simulated.values())
    if apart > ORDER_FLOOR and (written["rise"] - written["fall"]) * (simulated["rise"] - simulated["fall"]) <= 0:
        larger = "rise" if simulated["rise"] > simulated["fall"] else "fall"
        failures.append(f"{CELL} {PIN} at {corner_name}: ngspice gives {larger} the larger capacitance, "
                        f"{apart:.2f} % apart, and the library does not; rise and fall are swapped")
    return rows, failures


def report_text(rows, failures):
    lines = ["# Pin capacitance against a second simulation", "",
             f"{CELL} {PIN}: rise_capacitance and fall_capacitance of the written library against the same "
             f"measure (the charge over the input ramp over VDD, at an input slew of "
             f"{CAPACITANCE_SLEW * 1e12:g} ps times the corner's slew ratio with {CAPACITANCE_LOAD * 1e15:g} fF a "
             f"drive on the output) in a fresh ngspice run of {CASE}; bound "
             f"{PERCENT:g} %, and the written edges in the fresh run's order where it has them more than "
             f"{ORDER_FLOOR:g} % apart.", "",
             "| Corner | Edge | Written fF | ngspice fF | Error % | Result |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.corner} | {row.edge} | {row.written * 1e15:.4f} | {row.simulated * 1e15:.4f} | "
                     f"{row.error:+.2f} | {'miss' if row.misses else 'pass'} |")
    if failures:
        lines += ["", "## Failures", ""] + [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def run(libraries, build, log=print):
    rows, failures = [], []
    if not libraries:
        failures.append("no Liberty was given")
    for corner_name, liberty in sorted(libraries.items()):
        try:
            corner = kitlib.corner(corner_name)
            written = written_capacitance(liberty)
            simulated = simulate(corner, liberty, Path(build) / "pin_load" / corner_name)
        except (PinLoadError, paths.PathError, nets.NetError, SpiceError, NetlistError, tools.ToolError,
                kitlib.KitError) as error:
            failures.append(str(error))
            continue
        found, missed = compare(corner_name, written, simulated)
        rows += found
        failures += missed
        for row in found:
            log(f"  {corner_name} {row.edge}: written {row.written * 1e15:.4f} fF, ngspice "
                f"{row.simulated * 1e15:.4f} fF, {row.error:+.2f} %")
    report = Path(build) / "reports" / "pin_load.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(rows, failures))
    log(f"pin load: wrote {report}")
    for failure in failures:
        log(f"  {failure}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m worstarc.checks.pin_load",
                                     description="Pin capacitance of inv_1 against a fresh ngspice run at the build's point")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--lib", action="append", default=[], metavar="CORNER=FILE",
                        help="Liberty of a corner (default the library under BUILD/lib)")
    arguments = parser.parse_args(argv)
    build = Path(arguments.build)
    libraries = {name: build / "lib" / name / f"{library_name(name)}.lib" for name in sorted(kitlib.CORNERS)}
    for item in arguments.lib:
        name, separator, file = item.partition("=")
        if not separator or not file:
            parser.error(f"--lib {item}: expected CORNER=FILE")
        libraries[name] = Path(file)
    return run(libraries, build)


if __name__ == "__main__":
    sys.exit(main())
