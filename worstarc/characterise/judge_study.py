# Judge study

import argparse
import pickle
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..discovery.discover import load
from ..kit import kitlib
from ..kit.ngspice import Cache
from .cell import CellJob
from .grid import (AXES, QUANTITIES, ArcGrid, figure, intervals, midpoint, midpoint_estimates, screened,
                   second_difference, whole_bound)
from .measure import bilinear, misses


class StudyError(Exception):
    pass


class Missing(StudyError):
    pass


class EveryInterval(ArcGrid):
    """The reference: every interval at every point of the other axis."""

    def probed(self, axis, other):
        return list(range(len(self.slews if axis == "slew" else self.loads) - 1))


def screen_rule(share):
    return type(f"Screen{share}", (ArcGrid,), {"share": share})


class ScreenWithSign(ArcGrid):
    """The screen, and an inner interval whose two estimates, the larger past floor of the bound,
    differ in sign or by more than factor."""

    floor = 0.25
    factor = 4.0

    def probed(self, axis, other):
        chosen = set(super().probed(axis, other))
        values = self.slews if axis == "slew" else self.loads
        for fs, (percent, floor) in self.lines(axis, other):
            for k, (left, right) in midpoint_estimates(values, fs).items():
                big, small = max(abs(left), abs(right)), min(abs(left), abs(right))
                limit = max(percent / 100 * abs(fs[k] + fs[k + 1]) / 2, floor)
                if big > self.floor * limit and (left * right < 0 or big > self.factor * small):
                    chosen.add(k)
        return sorted(chosen)


class OneSidedEnds(ArcGrid):
    """The screen, but the first and last interval are probed only where the second difference at
    their inner node passes the share, as an inner interval's would."""

    def probed(self, axis, other):
        values = self.slews if axis == "slew" else self.loads
        n = len(values)
        chosen = set()
        for fs, (percent, floor) in self.lines(axis, other):
            chosen |= screened(values, fs, percent, floor, self.share) - {0, n - 2}
            if n < 4:
                chosen |= {0, n - 2}
                continue
            for k, node in ((0, 1), (n - 2, n - 2)):
                h = values[k + 1] - values[k]
                estimate = abs(second_difference(values, fs, node)) * h * h / 4
                if estimate > self.share * max(percent / 100 * abs(fs[k] + fs[k + 1]) / 2, floor):
                    chosen.add(k)
        return sorted(chosen)


class Centre(ArcGrid):
    """One probe at the centre of a grid cell, judged against the bilinear lookup of its corners,
    where the second differences of every state and quantity along both axes at the cell agree in
    sign (those below negligible of the bound taken as either sign); the four edge midpoints
    elsewhere. A centre that misses splits the axis whose estimate holds at least a quarter of the
    two axes' sum, so both where neither dominates."""

    negligible = 0.1

    def curvatures(self, i, j, state, quantity):
        """Second differences at the cell's nodes as estimates over the bound, along slew and load."""
        slews, loads = self.slews, self.loads
        found = {"slew": [], "load": []}
        for axis, lines, nodes, values in (("slew", (j, j + 1), (i, i + 1), slews),
                                           ("load", (i, i + 1), (j, j + 1), loads)):
            for line in lines:
                other = (loads if axis == "slew" else slews)[line]
                fs = [figure(self.measure(state, *self.at(axis, other)(value)), quantity) for value in values]
                if any(value is None for value in fs):
                    return None
                h = values[nodes[1]] - values[nodes[0]]
                percent, floor = self.bound(quantity)
                for node in nodes:
                    if 0 < node < len(values) - 1:
                        limit = max(percent / 100 * abs(fs[node]), floor)
                        found[axis].append(second_difference(values, fs, node) * h * h / 4 / limit)
        return found

    def same_sign(self, i, j):
        for state in self.states:
            for quantity in QUANTITIES:
                found = self.curvatures(i, j, state, quantity)
                if found is None:
                    continue
                signs = {value > 0 for value in found["slew"] + found["load"] if abs(value) > self.negligible}
                if len(signs) > 1:
                    return False
        return True

    def judge_centre(self, i, j):
        """None where the centre passes, else the estimates of the two axes at the first miss."""
        slews, loads = self.slews, self.loads
        middle = (midpoint(slews[i], slews[i + 1]), midpoint(loads[j], loads[j + 1]))
        for state in self.states:
            corners = [[self.measure(state, slews[i + a], loads[j + b]) for b in (0, 1)] for a in (0, 1)]
            centre = self.measure(state, *middle)
            for quantity in QUANTITIES:
                value = figure(centre, quantity)
                if value is None:
                    continue
                table = [[figure(corners[a][b], quantity) for b in (0, 1)] for a in (0, 1)]
                lookup = bilinear(slews[i:i + 2], loads[j:j + 2], table, *middle)
                if misses(value, lookup, *self.bound(quantity)):
                    found = self.curvatures(i, j, state, quantity)
                    return (max((abs(v) for v in found["slew"]), default=0.0),
                            max((abs(v) for v in found["load"]), default=0.0))
        return None

    def split(self, i, j, estimates, missed):
        along_slew, along_load = estimates
        total = along_slew + along_load
        if total == 0 or along_slew >= total / 4:
            missed["slew"].append((self.slews[i], self.slews[i + 1]))
        if total == 0 or along_load >= total / 4:
            missed["load"].append((self.loads[j], self.loads[j + 1]))

    def edges(self, i, j):
        slews, loads = self.slews, self.loads
        return [("slew", slews[i], slews[i + 1], loads[j]), ("slew", slews[i], slews[i + 1], loads[j + 1]),
                ("load", loads[j], loads[j + 1], slews[i]), ("load", loads[j], loads[j + 1], slews[i + 1])]

    def probe_round(self, passed):
        missed = {axis: [] for axis in AXES}
        for i in range(len(self.slews) - 1):
            for j in range(len(self.loads) - 1):
                cell = ("cell", self.slews[i], self.slews[i + 1], self.loads[j], self.loads[j + 1])
                edges = self.edges(i, j)
                if cell in passed or all(edge in passed for edge in edges):
                    continue
                if (self.slews[i], self.slews[i + 1]) in missed["slew"] and \
                        (self.loads[j], self.loads[j + 1]) in missed["load"]:
                    continue
                if self.same_sign(i, j):
                    estimates = self.judge_centre(i, j)
                    if estimates is None:
                        passed.add(cell)
                    else:
                        self.split(i, j, estimates, missed)
                    continue
                for edge in edges:
                    self.probe(*edge, passed, missed)
        return missed


class ScreenCentre(Centre):
    """The screen, with the picked midpoints of one interval on two neighbouring points of the other
    axis taken as one centre probe where the cell's second differences agree in sign."""

    def probe_round(self, passed):
        missed = {axis: [] for axis in AXES}
        for axis in AXES:
            pairs = intervals(self.slews if axis == "slew" else self.loads)
            others = self.others(axis)
            picked = {other: set(self.probed(axis, other)) for other in others}
            for k, (low, high) in enumerate(pairs):
                m = 0
                while m < len(others) - 1:
                    first, second = others[m], others[m + 1]
                    ends = [(axis, low, high, first), (axis, low, high, second)]
                    i, j = (k, m) if axis == "slew" else (m, k)
                    if (k in picked[first] and k in picked[second] and not all(e in passed for e in ends)
                            and (low, high) not in missed[axis] and self.same_sign(i, j)):
                        estimates = self.judge_centre(i, j)
                        if estimates is None:
                            passed.update(ends)
                        else:
                            missed[axis].append((low, high))
                        picked[first].discard(k)
                        picked[second].discard(k)
                        m += 2
                        continue
                    m += 1
            for other in others:
                for k in sorted(picked[other]):
                    self.probe(axis, *pairs[k], other, passed, missed)
        return missed


RULES = {
    "reference": EveryInterval,
    "screen 0.25": screen_rule(0.25),
    "screen 0.35": screen_rule(0.35),
    "screen 0.4": screen_rule(0.4),
    "screen 0.45": screen_rule(0.45),
    "screen 0.5": screen_rule(0.5),
    "screen 0.4 with sign": type("ScreenWithSign0.4", (ScreenWithSign,), {"share": 0.4}),
    "screen 0.5 with sign": type("ScreenWithSign0.5", (ScreenWithSign,), {"share": 0.5}),
    "screen 0.25, one-sided ends": type("OneSided0.25", (OneSidedEnds,), {"share": 0.25}),
    "screen 0.3, one-sided ends": type("OneSided0.3", (OneSidedEnds,), {"share": 0.3}),
    "centre": Centre,
    "screen 0.45 with centres": type("ScreenCentre0.45", (ScreenCentre,), {"share": 0.45}),
}
SIMULATED = ("centre", "screen 0.45 with centres")


# recording

class ReferenceJob(CellJob):
    def grid(self, arc, rising):
        states = self.arc_states(arc, rising)
        if not states:
            return None
        name = f"{self.cell.name} {self.corner.name} {arc.name} {'rise' if rising else 'fall'}"
        return EveryInterval(name, states, list(self.header.slews), self.loads(arc.pin, rising),
                             self.point, self.time_scale).refine()


def record_path(folder, cell_name, corner_name):
    return Path(folder) / f"{cell_name}.{corner_name}.pickle"


def record_one(cell_name, corner_name, cache, out):
    cell, discovery = load(cell_name)
    corner, header = kitlib.corner(corner_name), kitlib.header(corner_name)
    job = ReferenceJob(cell, discovery, corner, header, Path(out) / "run" / corner_name / cell_name, Cache(cache),
                       log=lambda line: None)
    result = job.run()
    groups = {}
    for arc in discovery.arcs:
        for rising in (True, False):
            states = job.arc_states(arc, rising)
            if states:
                groups[(arc.name, rising)] = dict(states=states, slews=list(header.slews),
                                                  loads=job.loads(arc.pin, rising),
                                                  final=result.axes[(arc.name, rising)])
    record = dict(cell=cell_name, corner=corner_name, data=job.data, groups=groups, offsets=job.offsets,
                  time_scale=header.time_scale, transients=job.session.transients)
    path = record_path(out, cell_name, corner_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(pickle.dumps(record))
    return f"{cell_name} {corner_name}: {sum(len(v) for v in job.data.values())} points, " \
           f"{job.session.transients} simulated"


def read_record(path):
    try:
        record = pickle.loads(Path(path).read_bytes())
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError) as error:
        raise StudyError(f"{path}: cannot be read ({error})") from None
    for key in ("cell", "corner", "data", "groups", "time_scale"):
        if key not in record:
            raise StudyError(f"{path}: no '{key}' in the record")
    return record


# replay

def lookup(data, simulate=None):
    def measure(state, slew, load):
        known = data[state]
        if (slew, load) not in known:
            if simulate is None:
                raise Missing(f"{state.label}: no recorded point at slew {slew}, load {load}")
            known[(slew, load)] = simulate(state, slew, load)
        return known[(slew, load)]
    return measure


class Counting:
    def __init__(self, measure):
        self.measure, self.used = measure, set()

    def __call__(self, state, slew, load):
        self.used.add((state, slew, load))
        return self.measure(state, slew, load)


def off_grid_errors(grid, data):
    """Every recorded point of the grid's states that its final grid does not hold, judged on each
    state's own table: the count past half the bound, past the whole bound, and the largest error
    over the whole bound with where it is."""
    half = whole = 0
    worst = (0.0, None)
    for state in grid.states:
        tables = {}
        for quantity in QUANTITIES:
            table = [[figure(data[state][(s, l)], quantity) for l in grid.loads] for s in grid.slews]
            if all(value is not None for row in table for value in row):
                tables[quantity] = table
        for (slew, load), point in data[state].items():
            if slew in grid.slews and load in grid.loads:
                continue
            for quantity, table in tables.items():
                value = figure(point, quantity)
                if value is None:
                    continue
                lookup = bilinear(grid.slews, grid.loads, table, slew, load)
                # the refinement's bound is half the whole one for delay and slew, and RECEIVER_SHARE
                # of it for receiver capacitance
                half += misses(value, lookup, *grid.bound(quantity))
                whole += misses(value, lookup, *grid.bound(quantity, whole=True))
                percent, floor = grid.bound(quantity, whole=True)
                ratio = abs(lookup - value) / max(percent / 100 * abs(value), floor)
                if ratio > worst[0]:
                    worst = (ratio, f"{state.label} {quantity} at slew {slew}, load {load}")
    return half, whole, worst


def replay(record, rule, simulate=None):
    """Replay one rule on every arc and edge of one record; returns per group the points it used,
    the state count and the errors of its tables at the recorded points off its grid."""
    found = []
    for (arc, rising), group in record["groups"].items():
        measure = Counting(lookup(record["data"], simulate))
        grid = RULES[rule](f"{record['cell']} {arc}", group["states"], list(group["slews"]), list(group["loads"]),
                           measure, record["time_scale"]).refine()
        half, whole, worst = off_grid_errors(grid, record["data"])
        if worst[1]:
            worst = (worst[0], f"{record['cell']} {record['corner']} {worst[1]}")
        found.append(dict(arc=arc, rising=rising, states=len(group["states"]), used=len(measure.used),
                          grid=(len(grid.slews), len(grid.loads)), half=half, whole=whole, worst=worst,
                          reproduced=(grid.slews, grid.loads) == tuple(map(list, group["final"])),
                          residual=len(grid.residual)))
    return found


def simulator(record, folder, cache):
    """A point simulated in the cell's own deck, with the record's points as its neighbours."""
    cell, discovery = load(record["cell"])
    corner, header = kitlib.corner(record["corner"]), kitlib.header(record["corner"])
    job = CellJob(cell, discovery, corner, header, Path(folder), Cache(cache), log=lambda line: None)
    job.data = record["data"]
    job.offsets = dict(record.get("offsets", {}))
    return job, job.point


def replay_one(path, rule, folder, cache):
    record = read_record(path)
    if rule in SIMULATED:
        job, simulate = simulator(record, Path(folder) / rule.replace(" ", "_") / record["corner"] / record["cell"],
                                  cache)
        try:
            return record["cell"], record["corner"], rule, replay(record, rule, simulate)
        finally:
            job.session.close()
    return record["cell"], record["corner"], rule, replay(record, rule)


def merged_cubes(record):
    """For each cube of several side states: the state that is slowest in delay at the template's
    corners and centre (the most often picked), the points of the reference grid where another
    state is slower, and the largest error in delay and in slew over the whole bound of a table
    taken from the picked state alone against the slowest of all states."""
    _, discovery = load(record["cell"])
    percent, floor = whole_bound("delay", record["time_scale"])
    rows = []
    for (arc_name, rising), group in record["groups"].items():
        arc = next(a for a in discovery.arcs if a.name == arc_name)
        for cube in arc.cubes:
            if len(cube.states) < 2:
                continue
            states = [s for s in group["states"] if s.side_dict in cube.states]
            slews, loads = group["slews"], group["loads"]
            screen = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1]),
                      (slews[len(slews) // 2], loads[len(loads) // 2])]
            data = record["data"]
            picks = [max(range(len(states)), key=lambda k: data[states[k]][p].delay) for p in screen]
            chosen = max(sorted(set(picks)), key=picks.count)
            other_slowest, worst = 0, {"delay": 0.0, "slew": 0.0}
            final_slews, final_loads = group["final"]
            for slew in final_slews:
                for value in final_loads:
                    points = [data[s][(slew, value)] for s in states]
                    top = max(range(len(points)), key=lambda k: points[k].delay)
                    other_slowest += top != chosen
                    for quantity in worst:
                        exact = getattr(points[top], quantity)
                        error = abs(getattr(points[chosen], quantity) - exact) / max(percent / 100 * abs(exact), floor)
                        worst[quantity] = max(worst[quantity], error)
            rows.append(dict(cell=record["cell"], corner=record["corner"], arc=arc_name, rising=rising,
                             states=[s.label.split(" at ")[-1] for s in states], picks=picks, chosen=chosen,
                             other_slowest=other_slowest, points=len(final_slews) * len(final_loads), worst=worst))
    return rows


def table_text(results, records, merged):
    """The study's tables in Markdown."""
    state_edges = sum(len(g["states"]) for r in records for g in r["groups"].values())
    lines = ["| Rule | Points simulated | Per state and edge | Reference points past the refinement bound | "
             "past the whole bound | Largest error / whole bound | Grids as the reference |",
             "|---|---|---|---|---|---|---|"]
    for rule in RULES:
        rows = [row for key, found in results.items() if key[2] == rule for row in found]
        if not rows:
            continue
        used = sum(r["used"] for r in rows)
        worst = max((r["worst"] for r in rows), key=lambda w: w[0])
        same = sum(r["reproduced"] for r in rows)
        lines.append(f"| {rule} | {used:,} | {used / state_edges:.1f} | {sum(r['half'] for r in rows)} | "
                     f"{sum(r['whole'] for r in rows)} | {worst[0]:.2f} ({worst[1]}) | {same} of {len(rows)} |")
    lines += ["", "| Cell | Corner | Arc | Edge | States | Slowest at the five screening points | "
              "Reference points where another state is slowest | Largest delay error / whole bound | "
              "Largest slew error / whole bound |", "|---|---|---|---|---|---|---|---|---|"]
    for row in merged:
        lines.append(f"| {row['cell']} | {row['corner']} | {row['arc']} | {'rise' if row['rising'] else 'fall'} | "
                     f"{', '.join(row['states'])} | {row['picks']} | {row['other_slowest']} of {row['points']} | "
                     f"{row['worst']['delay']:.2f} | {row['worst']['slew']:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m worstarc.characterise.judge_study")
    commands = parser.add_subparsers(dest="command", required=True)
    record = commands.add_parser("record")
    record.add_argument("--cache", required=True)
    record.add_argument("--out", required=True)
    record.add_argument("--cell", action="append", required=True)
    record.add_argument("--jobs", type=int, default=1)
    table = commands.add_parser("table")
    table.add_argument("--records", required=True)
    table.add_argument("--out", required=True)
    table.add_argument("--cache", help="waveform cache for the points that a rule simulates")
    table.add_argument("--rule", action="append", help="rules to replay; all by default")
    table.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.command == "record":
        jobs = [(c, k, arguments.cache, arguments.out) for c in arguments.cell for k in kitlib.CORNERS]
        with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
            for line in pool.map(record_one, *zip(*jobs)):
                print(line, flush=True)
        return 0
    paths = sorted(Path(arguments.records).glob("*.pickle"))
    if not paths:
        print(f"judge_study: no records in {arguments.records}", file=sys.stderr)
        return 1
    rules = arguments.rule or list(RULES)
    unknown = [rule for rule in rules if rule not in RULES]
    if unknown:
        print(f"judge_study: unknown rules {unknown}; the rules are {list(RULES)}", file=sys.stderr)
        return 1
    if any(rule in SIMULATED for rule in rules) and not arguments.cache:
        print("judge_study: the centre rules simulate points and need --cache", file=sys.stderr)
        return 1
    records = [read_record(path) for path in paths]
    folder = Path(arguments.out).parent / "simulated"
    jobs = [(path, rule, str(folder), arguments.cache) for rule in rules for path in paths]
    results = {}
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        for cell, corner, rule, found in pool.map(replay_one, *zip(*jobs)):
            results[(cell, corner, rule)] = found
            print(f"{rule}: {cell} {corner}: {sum(r['used'] for r in found)} points, "
                  f"{sum(r['whole'] for r in found)} past the whole bound", flush=True)
    Path(arguments.out).with_suffix(".pickle").write_bytes(pickle.dumps(results))
    merged = [row for record in records for row in merged_cubes(record)]
    Path(arguments.out).write_text(table_text(results, records, merged))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
