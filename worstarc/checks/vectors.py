# Checks of the written current-source data

from dataclasses import dataclass
from pathlib import Path

import numpy

from ..characterise.ccs import CHARGE_BOUND, END_SHARE, cumulative_charge, rebuilt_edge
from ..characterise.liberty_reader import (LibraryError, attribute, grid_of, library_units, numbers, read_library,
                                           subgroup, timing_name, timings)
from ..kit import kitlib
from ..kit.pending import OWN, PendingError, omitted_keys


class CheckError(LibraryError):
    pass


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
        return float(attribute(library, f"{name}_{edge}", where)) / 100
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
    slew = numbers(attribute(vector, "index_1", where)[0], where)
    load = numbers(attribute(vector, "index_2", where)[0], where)
    if len(slew) != 1 or len(load) != 1:
        raise CheckError(f"{where}: index_1 and index_2 must hold one value each")
    name = f"{where} at slew {slew[0]:g}, load {load[0]:g}"
    if vector["reference_time"] is None:
        return VectorFinding(name, 0, 0.0, "no reference_time")
    times = numpy.array(numbers(attribute(vector, "index_3", name)[0], name))
    values = numpy.array(numbers(attribute(vector, "values", name)[0], name))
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
            table = subgroup(timing, f"cell_{edge}")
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
            transition = subgroup(timing, f"{edge}_transition")
            if transition is None:
                findings.append(VectorFinding(where, 0, 0.0, f"output_current_{edge} without {edge}_transition"))
                continue
            thresholds = library_thresholds(library, edge, where)
            delays, slews_out = (numpy.array([numbers(row, where) for row in attribute(t, "values", where)])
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
                seen.append((numbers(vector["index_1"][0], where)[0], numbers(vector["index_2"][0], where)[0]))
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
