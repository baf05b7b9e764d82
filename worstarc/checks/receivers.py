# Receiver capacitance against fresh ngspice runs

import csv
import io
import random
from dataclasses import dataclass
from pathlib import Path

import numpy

from ..characterise.liberty_reader import (attribute, grid_of, library_units, numbers, read_library, subgroup,
                                           timing_name)
from ..characterise.measure import bilinear, misses
from ..kit import kitlib
from .vectors import CheckError

SEED = 20261222
POINTS_PER_TABLE = 2          # off-grid points for each receiver table pair
RECEIVER_FLOOR = 0.2e-15      # F
RECEIVER_PERCENT = 5.0


def off_grid(axis, rng):
    """A value inside a random interval of axis, kept a fifth of the interval away from its ends."""
    index = rng.randrange(len(axis) - 1)
    low, high = axis[index], axis[index + 1]
    return round(low + (high - low) * rng.uniform(0.2, 0.8), 7)


def within(table, simulated):
    return not misses(simulated, table, RECEIVER_PERCENT, RECEIVER_FLOOR)


@dataclass
class ReceiverCase:
    name: str
    segment: int
    slew: float
    load: float
    table: float        # F
    simulated: float    # F

    @property
    def passed(self):
        return within(self.table, self.simulated)

    @property
    def ratio(self):
        # error over its bound; 1 is on the limit
        return abs(self.table - self.simulated) / max(RECEIVER_FLOOR, RECEIVER_PERCENT / 100 * abs(self.simulated))

    def text(self):
        where = f"slew {self.slew:g} ns" + ("" if self.load is None else f", load {self.load:g} pF")
        return (f"{self.name} capacitance {self.segment} at {where}: table {self.table * 1e15:.4f} fF, "
                f"ngspice {self.simulated * 1e15:.4f} fF ({self.ratio:.2f} of the bound)")


def receiver_csv(cases):
    """Every receiver case by corner, with the table and ngspice capacitance in fF."""
    table = io.StringIO()
    writer = csv.writer(table, lineterminator="\n")
    writer.writerow(("corner", "case", "segment", "slew_ns", "load_pf", "table_ff", "ngspice_ff"))
    for corner, case in cases:
        writer.writerow((corner, case.name, case.segment, f"{case.slew:g}", "" if case.load is None else f"{case.load:g}",
                         f"{case.table * 1e15:.5f}", f"{case.simulated * 1e15:.5f}"))
    return table.getvalue()


def worst_case(cases):
    # the largest error over its bound; the first wins a tie
    return max(cases, key=lambda case: case.ratio)


def _receiver_groups(group):
    # receiver_capacitance1_rise and the others found in a timing or receiver_capacitance group
    found = {}
    for input_rising, edge in ((True, "rise"), (False, "fall")):
        tables = [subgroup(group, f"receiver_capacitance{segment}_{edge}") for segment in (1, 2)]
        if all(t is not None for t in tables):
            found[input_rising] = tables
        elif any(t is not None for t in tables):
            raise CheckError(f"{group.group_name}: receiver_capacitance1_{edge} and 2 must come together")
    return found


def cell_receiver_cases(job, cell_group, units, rng, count, log):
    """Off-grid receiver cases of one cell: every timing group and every pin-level group."""
    from ..kit.boolean import cube_of
    from ..characterise.grid import slowest

    cases = []
    arcs = {(a.pin, a.related_pin, a.timing_type): a for a in job.discovery.arcs}
    cell_name = job.cell.name
    for pin in cell_group.get_groups("pin"):
        pin_name = kitlib._unquote(pin.args[0])
        for timing in pin.get_groups("timing"):
            name = timing_name(cell_name, pin_name, timing)
            kind = kitlib._unquote(timing["timing_type"] or "combinational")
            arc = arcs.get((pin_name, kitlib._unquote(timing["related_pin"]), kind))
            if arc is None:
                raise CheckError(f"{name}: discovery has no such arc")
            cube = cube_of(kitlib._unquote(timing["when"])) if timing["when"] is not None else None
            edges = [rising for rising, edge in ((True, "rise"), (False, "fall")) if subgroup(timing, f"cell_{edge}")]
            for input_rising, tables in _receiver_groups(timing).items():
                chosen = job.receiver_edge(arc, cube, input_rising, edges)
                if chosen is None:
                    raise CheckError(f"{name}: receiver tables for an input edge that the group never has")
                members = chosen[1]
                slews, loads = grid_of(tables[0], name)
                values = [numpy.array([numbers(row, name) for row in attribute(t, "values", name)]) for t in tables]
                edge = f"{arc.related_pin} {'rising' if input_rising else 'falling'}"
                for _ in range(count):
                    slew, load = off_grid(slews, rng), off_grid(loads, rng)
                    measured = slowest(members, slew, load, job.point)[0]
                    for segment in (0, 1):
                        table = bilinear(slews, loads, values[segment], slew, load) * units.capacitance
                        cases.append(ReceiverCase(f"{name}, {edge}", segment + 1, slew, load, table,
                                                  measured.receiver[segment]))
        group = subgroup(pin, "receiver_capacitance")
        if group is None:
            continue
        for input_rising, tables in _receiver_groups(group).items():
            where = f"{cell_name}/{pin_name} receiver_capacitance"
            states = [s for s in job.states if s.related == pin_name and s.input_rising == input_rising]
            slews = numbers(attribute(tables[0], "index_1", where)[0], where)
            values = [numbers(attribute(t, "values", where)[0], where) for t in tables]
            edge = f"{pin_name} {'rising' if input_rising else 'falling'}"
            for _ in range(count):
                slew = off_grid(slews, rng)
                found = [job.point(s, slew, job.loads(s.pin, s.output_rising)[2]).receiver for s in states]
                for segment in (0, 1):
                    table = float(numpy.interp(slew, slews, values[segment])) * units.capacitance
                    cases.append(ReceiverCase(f"{where}, {edge}", segment + 1, slew, None, table,
                                              max(f[segment] for f in found)))
    log(f"  {cell_name}: {len(cases)} receiver cases, {job.session.transients} transients")
    return cases


def _receiver_job(cell_group, units, corner_name, folder, count, seed):
    from ..characterise.cell import CellJob
    from ..discovery.discover import load
    from ..kit.ngspice import Cache

    cell_name = kitlib._unquote(cell_group.args[0])
    cell, discovery = load(cell_name)
    folder = Path(folder)
    job = CellJob(cell, discovery, kitlib.corner(corner_name), kitlib.header(corner_name), folder,
                  Cache(folder / "cache"), log=lambda line: None)

    # three-state outputs are indexed by their written capacitance
    for pin in cell_group.get_groups("pin"):
        pin_name = kitlib._unquote(pin.args[0])
        if pin_name in job.floating:
            for rising, edge in ((True, "rise"), (False, "fall")):
                job.offsets[(pin_name, rising)] = float(attribute(pin, f"{edge}_capacitance", pin_name))
    rng = random.Random(f"{seed} {corner_name} {cell_name}")
    try:
        cases = cell_receiver_cases(job, cell_group, units, rng, count, lambda line: print(line, flush=True))
    finally:
        job.session.close()
    return cases, job.session.transients, job.session.cpu_seconds


def receiver_command(libraries, build, jobs, count=POINTS_PER_TABLE, seed=SEED, log=print):
    """Receiver capacitance of every written table at off-grid points against fresh ngspice runs."""
    import shutil
    from concurrent.futures import ProcessPoolExecutor

    work = Path(build) / "check" / "receiver"
    shutil.rmtree(work, ignore_errors=True)
    submitted = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner_name, path in libraries.items():
            library = read_library(path)
            units = library_units(library, path)
            cells = library.get_groups("cell")
            if not cells:
                raise CheckError(f"{path}: no cell")
            for cell_group in cells:
                folder = work / corner_name / kitlib._unquote(cell_group.args[0])
                submitted.append((corner_name, pool.submit(_receiver_job, cell_group, units, corner_name,
                                                           str(folder), count, seed)))
        results = [(corner, future.result()) for corner, future in submitted]

    # report
    lines = ["# Receiver capacitance against ngspice", "",
             f"Generated by `worstarc check receiver`: {count} off-grid points (seed {seed}) for each "
             f"receiver table pair, bound {RECEIVER_FLOOR * 1e15:g} fF or {RECEIVER_PERCENT:g} %, the larger.", "",
             "| Corner | Cases | Transients | CPU s | Worst case | Ratio to bound |", "|---|---|---|---|---|---|"]
    failures, total = [], 0
    for corner_name in libraries:
        cases = [c for corner, (found, _, _) in results if corner == corner_name for c in found]
        transients = sum(r[1] for corner, r in results if corner == corner_name)
        cpu = sum(r[2] for corner, r in results if corner == corner_name)
        if not cases:
            raise CheckError(f"{libraries[corner_name]}: no receiver table found")
        worst = worst_case(cases)
        lines.append(f"| {corner_name} | {len(cases)} | {transients} | {cpu:.1f} | {worst.text()} | {worst.ratio:.2f} |")
        failures += [(corner_name, c) for c in cases if not c.passed]
        total += len(cases)
    lines += ["", f"Failures: {len(failures)} of {total}.", ""]
    lines += [f"- {corner}: {case.text()}" for corner, case in failures]
    # a draw with another seed keeps the report of CI's seed
    report = Path(build) / "reports" / ("receiver.md" if seed == SEED else f"receiver_{seed}.md")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    report.with_suffix(".csv").write_text(receiver_csv(
        [(corner, case) for corner, (found, _, _) in results for case in found]))
    for line in lines[6:6 + len(libraries)]:
        log("check receiver: " + line)
    for corner, case in failures:
        log(f"  FAIL {corner}: {case.text()}")
    log(f"check receiver: {total} cases, {len(failures)} outside the bound; wrote {report}")
    return len(failures)
