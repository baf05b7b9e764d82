# Checks of the written current-source data

import csv
import io
import random
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import kitlib
from .ccs import CHARGE_BOUND, END_SHARE, cumulative_charge, rebuilt_edge
from .measure import bilinear, misses
from .pending import OWN, PendingError, omitted_keys

SEED = 20261222
POINTS_PER_TABLE = 2          # off-grid points for each receiver table pair
RECEIVER_FLOOR = 0.2e-15      # F
RECEIVER_PERCENT = 5.0


class CheckError(Exception):
    pass


def _numbers(value, where):
    try:
        return [float(v) for v in kitlib._unquote(value).replace('"', "").split(",") if v.strip()]
    except ValueError:
        raise CheckError(f"{where}: cannot read the numbers {str(value)[:60]}") from None


def _attribute(group, name, where):
    value = group[name]
    if value is None:
        raise CheckError(f"{where}: no {name}")
    return value


def _group(parent, name):
    # the one subgroup of a name, or None; liberty-parser's get_group asserts on none
    found = parent.get_groups(name)
    if len(found) > 1:
        raise CheckError(f"{parent.group_name} {parent.args}: {len(found)} {name} groups")
    return found[0] if found else None


def read_library(path):
    return kitlib.read_liberty(path, CheckError)


@dataclass
class Units:
    time: float
    current: float
    capacitance: float
    vdd: float


def library_units(library, path):
    where = str(path)
    time = kitlib._unit_scale(_attribute(library, "time_unit", where), "s")
    current = kitlib._unit_scale(_attribute(library, "current_unit", where), "A")
    unit = library.get_attributes("capacitive_load_unit")
    if not unit:
        raise CheckError(f"{where}: no capacitive_load_unit")
    value, name = unit[0]
    capacitance = float(value) * kitlib._unit_scale("1" + kitlib._unquote(name), "f")
    vdd = float(_attribute(library, "nom_voltage", where))
    return Units(time, current, capacitance, vdd)


def timing_name(cell, pin, timing):
    related = kitlib._unquote(timing["related_pin"])
    kind = kitlib._unquote(timing["timing_type"] or "combinational")
    when = timing["when"]
    name = f"{cell}/{related}->{pin}"
    if kind != "combinational":
        name += f"({kind})"
    if when is not None:
        name += f" when {kitlib._unquote(when)}"
    return name


def timings(library):
    for cell in library.get_groups("cell"):
        cell_name = kitlib._unquote(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = kitlib._unquote(pin.args[0])
            for timing in pin.get_groups("timing"):
                yield cell_name, pin_name, timing


def grid_of(group, where):
    return (_numbers(_attribute(group, "index_1", where)[0], where),
            _numbers(_attribute(group, "index_2", where)[0], where))


TABLE_PERCENT = 5.0           # CCS against NLDM on the lumped index load
TABLE_FLOOR = 2e-12           # s


@dataclass
class Thresholds:
    output: float            # shares of VDD
    lower: float
    upper: float
    derate: float


def library_thresholds(library, edge, where):
    def share(name):
        return float(_attribute(library, f"{name}_{edge}", where)) / 100
    derate = library["slew_derate_from_library"]
    return Thresholds(share("output_threshold_pct"), share("slew_lower_threshold_pct"),
                      share("slew_upper_threshold_pct"), float(derate) if derate is not None else 1.0)


def table_agreement(times, flow, load, units, thresholds, reference, delay, transition):
    """The delay and transition of the voltage rebuilt from a vector into its index load, against
    the group's own tables at that point; returns the problem or an empty string, and the larger
    error over its bound."""
    full = load * units.capacitance * units.vdd / (units.time * units.current)
    levels = (thresholds.output, thresholds.lower, thresholds.upper)
    edge = rebuilt_edge(times, flow, full, reference, levels, thresholds.derate)
    if edge is None:
        # the rebuilt charge only grows, so the highest level is the one not reached
        return f"the voltage rebuilt into index_2 never reaches {max(levels):.0%} of the swing", 0.0
    ours = dict(zip(("delay", "transition"), edge))
    largest = 0.0
    for name, table in (("delay", delay), ("transition", transition)):
        bound = max(TABLE_PERCENT / 100 * abs(table), TABLE_FLOOR / units.time)
        largest = max(largest, abs(ours[name] - table) / bound)
        if abs(ours[name] - table) > bound:
            return (f"rebuilt into index_2 it gives a {name} of {ours[name]:.5g} against the table's "
                    f"{table:.5g}, more than {TABLE_PERCENT:g} % or {TABLE_FLOOR * 1e12:g} ps"), largest
    return "", largest


@dataclass
class VectorFinding:
    name: str
    samples: int
    charge_error: float
    problem: str = ""
    table_ratio: float = 0.0     # delay or transition error against the tables, over its bound


def check_vector(vector, rising, units, where, tables=None):
    """Sign, start, end and charge of one vector, and its delay and transition against the
    group's tables; returns its finding."""
    slew = _numbers(_attribute(vector, "index_1", where)[0], where)
    load = _numbers(_attribute(vector, "index_2", where)[0], where)
    if len(slew) != 1 or len(load) != 1:
        raise CheckError(f"{where}: index_1 and index_2 must hold one value each")
    name = f"{where} at slew {slew[0]:g}, load {load[0]:g}"
    if vector["reference_time"] is None:
        return VectorFinding(name, 0, 0.0, "no reference_time")
    times = numpy.array(_numbers(_attribute(vector, "index_3", name)[0], name))
    values = numpy.array(_numbers(_attribute(vector, "values", name)[0], name))
    if len(times) != len(values):
        return VectorFinding(name, len(values), 0.0, f"{len(times)} times against {len(values)} currents")
    if len(times) < 3:
        return VectorFinding(name, len(times), 0.0, f"only {len(times)} samples")
    if times[0] < 0 or numpy.any(numpy.diff(times) <= 0):
        return VectorFinding(name, len(times), 0.0, "index_3 is not increasing from zero or later")
    sign = 1.0 if rising else -1.0
    flow = sign * values
    if numpy.any(flow < 0):
        kind = "rise vector holds a negative" if rising else "fall vector holds a positive"
        return VectorFinding(name, len(times), 0.0, f"a {kind} current ({values[numpy.argmin(flow)]:.4g})")
    peak = flow.max()
    if flow[-1] > END_SHARE * peak * 1.0001:
        return VectorFinding(name, len(times), 0.0, f"it ends at {flow[-1] / peak:.1%} of its peak current, "
                                                   f"above {END_SHARE:.0%}")
    charge = float(cumulative_charge(times, flow)[-1]) * units.time * units.current
    target = load[0] * units.capacitance * units.vdd
    error = (charge - target) / target
    if abs(error) > CHARGE_BOUND:
        return VectorFinding(name, len(times), error, f"its charge is {error:+.2%} from index_2 times the "
                                                      f"swing, more than {CHARGE_BOUND:.0%}")
    if tables is not None:
        thresholds, delay, transition = tables(slew[0], load[0])
        problem, ratio = table_agreement(times, flow, load[0], units, thresholds,
                                         float(vector["reference_time"]), delay, transition)
        return VectorFinding(name, len(times), error, problem, ratio)
    return VectorFinding(name, len(times), error)


def check_ccs(path, left_out=frozenset()):
    """Every current vector of one written Liberty: the findings, and the count of timing groups.
    left_out names the arcs ('CELL/RELATED->PIN' with a three-state type in brackets) whose vectors
    the build left out: their groups must carry none, and every other group must."""
    library = read_library(path)
    units = library_units(library, path)
    findings, groups = [], 0
    for cell, pin, timing in timings(library):
        name = timing_name(cell, pin, timing)
        arc = name.split(" when ")[0]
        disable = kitlib._unquote(timing["timing_type"] or "") == "three_state_disable"
        for rising, edge in ((True, "rise"), (False, "fall")):
            table = _group(timing, f"cell_{edge}")
            currents = timing.get_groups(f"output_current_{edge}")
            where = f"{Path(path).name}: {name} {edge}"
            if disable:
                if currents:
                    findings.append(VectorFinding(where, 0, 0.0, "a disable arc carries output current"))
                continue
            if table is None:
                if currents:
                    findings.append(VectorFinding(where, 0, 0.0, f"output_current_{edge} without cell_{edge}"))
                continue
            groups += 1
            if arc in left_out:
                if currents:
                    findings.append(VectorFinding(where, 0, 0.0, "the build lists this arc's vectors as left "
                                                                 "out, yet the group carries them"))
                continue
            if len(currents) != 1:
                findings.append(VectorFinding(where, 0, 0.0, f"{len(currents)} output_current_{edge} groups"))
                continue
            slews, loads = grid_of(table, where)
            transition = _group(timing, f"{edge}_transition")
            if transition is None:
                findings.append(VectorFinding(where, 0, 0.0, f"output_current_{edge} without {edge}_transition"))
                continue
            thresholds = library_thresholds(library, edge, where)
            delays, slews_out = (numpy.array([_numbers(row, where) for row in _attribute(t, "values", where)])
                                 for t in (table, transition))
            if delays.shape != (len(slews), len(loads)) or slews_out.shape != delays.shape:
                raise CheckError(f"{where}: cell_{edge} or {edge}_transition does not fill its grid")

            def at(slew, load, d=delays, t=slews_out, s=slews, l=loads, th=thresholds):
                if slew not in s or load not in l:
                    raise CheckError(f"{where}: a vector at slew {slew:g}, load {load:g} is off the table's grid")
                return th, float(d[s.index(slew), l.index(load)]), float(t[s.index(slew), l.index(load)])

            seen = []
            for vector in currents[0].get_groups("vector"):
                finding = check_vector(vector, rising, units, where, at)
                findings.append(finding)
                seen.append((_numbers(vector["index_1"][0], where)[0], _numbers(vector["index_2"][0], where)[0]))
            expected = sorted((s, l) for s in slews for l in loads)
            if sorted(seen) != expected:
                missing = len(set(expected) - set(seen))
                findings.append(VectorFinding(where, 0, 0.0, f"vectors cover {len(set(seen))} of {len(expected)} "
                                                             f"grid points ({missing} missing, {len(seen)} in all)"))
    return findings, groups


def vectors_left_out(build_report, corner):
    """The arcs of one corner whose current vectors the build report lists as left out, as
    'CELL/ARC' names, read by the pending gate's own reader of the report."""
    try:
        keys = omitted_keys(build_report)
    except PendingError as error:
        raise CheckError(str(error)) from None
    prefix = f"{OWN}:ccs:"
    found = [key[len(prefix):].split("/", 2) for key in keys if key.startswith(prefix)]
    return frozenset(f"{cell}/{arc}" for cell, at, arc in found if at == corner)


def ccs_command(paths, log=print, left_out=None):
    """paths: the libraries; left_out: for each, the arcs whose vectors the build left out."""
    failed, total, samples, worst, agreement = 0, 0, [], 0.0, 0.0
    left_out = left_out or {}
    for path in paths:
        skipped = left_out.get(path, frozenset())
        findings, groups = check_ccs(path, skipped)
        for arc in sorted(skipped):
            log(f"check ccs: {path}: the vectors of {arc} are left out, as the build report lists")
        vectors = [f for f in findings if f.samples]
        bad = [f for f in findings if f.problem]
        total += len(vectors)
        samples += [f.samples for f in vectors]
        worst = max([worst] + [abs(f.charge_error) for f in vectors])
        agreement = max([agreement] + [f.table_ratio for f in vectors])
        log(f"check ccs: {path}: {len(vectors)} vectors in {groups} timing groups and edges, "
            f"{len(bad)} fail")
        for finding in bad:
            log(f"  FAIL {finding.name}: {finding.problem}")
        failed += len(bad)
    if total == 0:
        raise CheckError("no current vector found in " + ", ".join(str(p) for p in paths))
    log(f"check ccs: {total} vectors, {numpy.mean(samples):.1f} samples mean, {max(samples)} largest, "
        f"largest charge error {worst:.2%} of index_2 times the swing, delay and transition rebuilt "
        f"into index_2 within {agreement:.2f} of the bound against the tables; {failed} failures")
    return failed


# receiver capacitance against fresh runs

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
        tables = [_group(group, f"receiver_capacitance{segment}_{edge}") for segment in (1, 2)]
        if all(t is not None for t in tables):
            found[input_rising] = tables
        elif any(t is not None for t in tables):
            raise CheckError(f"{group.group_name}: receiver_capacitance1_{edge} and 2 must come together")
    return found


def cell_receiver_cases(job, cell_group, units, rng, count, log):
    """Off-grid receiver cases of one cell: every timing group and every pin-level group."""
    from .boolean import cube_of
    from .grid import slowest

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
            edges = [rising for rising, edge in ((True, "rise"), (False, "fall")) if _group(timing, f"cell_{edge}")]
            for input_rising, tables in _receiver_groups(timing).items():
                chosen = job.receiver_edge(arc, cube, input_rising, edges)
                if chosen is None:
                    raise CheckError(f"{name}: receiver tables for an input edge that the group never has")
                members = chosen[1]
                slews, loads = grid_of(tables[0], name)
                values = [numpy.array([_numbers(row, name) for row in _attribute(t, "values", name)]) for t in tables]
                edge = f"{arc.related_pin} {'rising' if input_rising else 'falling'}"
                for _ in range(count):
                    slew, load = off_grid(slews, rng), off_grid(loads, rng)
                    measured = slowest(members, slew, load, job.point)[0]
                    for segment in (0, 1):
                        table = bilinear(slews, loads, values[segment], slew, load) * units.capacitance
                        cases.append(ReceiverCase(f"{name}, {edge}", segment + 1, slew, load, table,
                                                  measured.receiver[segment]))
        group = _group(pin, "receiver_capacitance")
        if group is None:
            continue
        for input_rising, tables in _receiver_groups(group).items():
            where = f"{cell_name}/{pin_name} receiver_capacitance"
            states = [s for s in job.states if s.related == pin_name and s.input_rising == input_rising]
            slews = _numbers(_attribute(tables[0], "index_1", where)[0], where)
            values = [_numbers(_attribute(t, "values", where)[0], where) for t in tables]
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
    from .characterise import CellJob
    from .discovery import load
    from .spice import Cache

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
                job.offsets[(pin_name, rising)] = float(_attribute(pin, f"{edge}_capacitance", pin_name))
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
