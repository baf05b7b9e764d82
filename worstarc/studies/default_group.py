# Default group study

import argparse
import bisect
import json
import re
import statistics
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

from ..characterise.liberty_writer import library_name
from ..checks.paths import run_paths
from ..kit import kitlib, tools
from ..playback import run as playback
from ..playback import sta_benches
from ..playback.cases import CASES, read_playback

FORMS = ("slowest", "one_state", "none")
TIMING = re.compile(r"^[ \t]*timing \(\) \{\n", re.M)
OWNER = re.compile(r"^[ \t]*(cell|pin) \(([^)]+)\) \{", re.M)
RELATED = re.compile(r'^\s*related_pin : "([^"]+)";', re.M)
WHEN = re.compile(r'^\s*when : "([^"]*)";\n', re.M)
SENSE = re.compile(r"^\s*timing_sense : \w+;\n", re.M)
PATH_ROW = re.compile(r"^\| (\S+) \| (\S+) \| (\w+) to (\w+) \| ([\d.]+) \| ([\d.]+) \| ([-+\d.]+) \| (\w+) \|$", re.M)
SLEW_LIMIT = 10.0             # % past which a slew row is counted, as in the finding


class StudyError(Exception):
    pass


@dataclass
class Span:
    start: int
    end: int
    cell: str
    pin: str
    related: str
    when: str                # None for the group without when
    text: str


def timing_spans(text):
    """Every timing group of a Liberty text with its owner and the lines that hold it."""
    owners = [(match.start(), match.group(1), match.group(2).strip('"')) for match in OWNER.finditer(text)]
    places = [place for place, _, _ in owners]
    spans = []
    for match in TIMING.finditer(text):
        depth, index = 0, match.end() - 2
        while True:
            if text[index] == "{":
                depth += 1
            elif text[index] == "}":
                depth -= 1
                if depth == 0:
                    break
            index += 1
        end = text.index("\n", index) + 1
        body = text[match.start():end]
        before = owners[:bisect.bisect_left(places, match.start())]
        cell = next(name for _, kind, name in reversed(before) if kind == "cell")
        pin = next(name for _, kind, name in reversed(before) if kind == "pin")
        related = RELATED.search(body)
        when = WHEN.search(body)
        if related is None:
            raise StudyError(f"a timing group of {cell} pin {pin} has no related_pin")
        spans.append(Span(match.start(), end, cell, pin, related.group(1), when.group(1) if when else None, body))
    return spans


def chosen_states(groups):
    """The when group that a one-state default copies, by (cell, pin, related): the state that is
    slowest at the most points of both output edges, the larger delay sum where two tie."""
    arcs = {}
    for (cell, pin, related, kind, when, edge), group in groups.items():
        if when and kind == "combinational":
            arcs.setdefault((cell, pin, related), {}).setdefault(edge, {})[when] = numpy.asarray(group.delay)
    chosen = {}
    for arc, edges in arcs.items():
        score = {}
        for tables in edges.values():
            names = sorted(tables)
            stack = numpy.stack([tables[name] for name in names])
            slowest = numpy.argmax(stack, axis=0)
            for number, name in enumerate(names):
                count, total = score.get(name, (0, 0.0))
                score[name] = (count + int(numpy.sum(slowest == number)), total + float(numpy.sum(stack[number])))
        chosen[arc] = max(sorted(score), key=lambda name: score[name])
    return chosen


def form_text(text, form, chosen=None):
    """The library text with its default groups in one form; slowest leaves it as written."""
    if form == "slowest":
        return text
    spans = timing_spans(text)
    conditional = {(s.cell, s.pin, s.related) for s in spans if s.when is not None}
    bodies = {(s.cell, s.pin, s.related, s.when): s.text for s in spans if s.when is not None}
    pieces, last = [], 0
    for span in spans:
        key = (span.cell, span.pin, span.related)
        if span.when is not None or key not in conditional:
            continue
        pieces.append(text[last:span.start])
        last = span.end
        if form == "one_state":
            copied = WHEN.sub("", bodies[key + (chosen[key],)], count=1)
            pieces.append(SENSE.sub(SENSE.search(span.text).group(0), copied, count=1))
        elif form != "none":
            raise StudyError(f"unknown form {form}")
    pieces.append(text[last:])
    return "".join(pieces)


def write_forms(libraries, out, log=print):
    """Each form's library of each corner, {form: {corner: path}}, and the states copied."""
    found, copied = {form: {} for form in FORMS}, {}

    # Copy the state chosen at the typical corner at every corner, since OpenSTA warns when the
    # corners' libraries hold different timing groups for one arc.
    first = next(iter(libraries))
    chosen = chosen_states(playback.library_groups(libraries[first])[0])
    for corner, path in libraries.items():
        text = Path(path).read_text()
        copied[corner] = chosen_states(playback.library_groups(path)[0])
        for form in FORMS:
            target = out / form / "lib" / corner / f"{library_name(corner)}.lib"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(form_text(text, form, chosen))
            found[form][corner] = target
        log(f"default study: {corner}: forms written; one_state copies "
            + ", ".join(f"{cell} {related}->{pin} @{when}" for (cell, pin, related), when in sorted(chosen.items())))
    return found, copied


# RC benches of the when groups

def sibling_cases(rc_cases, groups):
    """Every when group of the same arc and output edge beside each RC case of a when group, at
    the same slew and net; {original name: [cases]}."""
    found = {}
    for case in rc_cases:
        if not case.when:
            continue
        whens = sorted({key[4] for key in groups if key[:4] == (case.cell, case.pin, case.related, case.timing_type)
                        and key[4] and key[5] == case.edge})
        found[case.name] = [replace(case, when=when, name=f"{case.name}@{when}") for when in whens]
    return found


def run_benches(corner, cases, groups, units, folder, jobs):
    """The RC cases of one corner in ngspice and the solver, by cell: their results."""
    results = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = []
        for cell in sorted({case.cell for case in cases}):
            mine = [case for case in cases if case.cell == cell]
            wanted = {cell, mine[0].receiver}
            own = {key: group for key, group in groups.items() if key[0] in wanted}
            futures.append(pool.submit(playback.run_rc_cell, corner, cell, mine, own, units,
                                       str(folder / cell), {}))
        for future in futures:
            results += future.result()[0]
    failed = [r for r in results if r.problem.startswith("cannot run")]
    if failed:
        raise StudyError(f"{failed[0].case}: {failed[0].problem}")
    return results


def errors(figure, reference):
    return 100 * (figure - reference) / reference


def with_case_rows(results, figures):
    """(case, node, calculator, delay error %, slew error %) of OpenSTA with case analysis."""
    rows = []
    for result in results:
        case = result.rc_case
        for calculator in sta_benches.CALCULATORS:
            delay, slew = figures[case].timing[(calculator, result.node)]
            rows.append((case, result.node, calculator, errors(delay, result.spice_delay),
                         errors(slew, result.spice_slew)))
    return rows


def without_case_rows(siblings, results, figures):
    """The same without case analysis, against the slowest state over every when group of the arc
    at each node: its delay, and its own slew."""
    by_case = {}
    for result in results:
        by_case.setdefault(result.rc_case, {})[result.node] = result
    rows = []
    for name, cases in siblings.items():
        nodes = by_case[cases[0].name]
        for node in nodes:
            states = [by_case[case.name][node] for case in cases]
            slowest = max(states, key=lambda result: result.spice_delay)
            for calculator in sta_benches.CALCULATORS:
                delay, slew = figures[name].timing[(calculator, node)]
                rows.append((name, node, calculator, errors(delay, slowest.spice_delay),
                             errors(slew, slowest.spice_slew)))
    return rows


def summary(rows):
    """Rows, rows past the slew limit, the worst delay and slew errors by size, by calculator."""
    found = {}
    for calculator in sta_benches.CALCULATORS:
        mine = [row for row in rows if row[2] == calculator]
        delays, slews = [row[3] for row in mine], [row[4] for row in mine]
        found[calculator] = {"rows": len(mine), "past": sum(abs(value) > SLEW_LIMIT for value in slews),
                             "delay": max(delays, key=abs), "slew": max(slews, key=abs),
                             "fastest": min(delays)}
    return found


# the tools on each form

def signoff_items(form, libraries, out, cells, log=print):
    """liberty and arcs of signoff on a form's libraries: passed and all items by check, with the
    failed item names."""
    config = out / f"default_{form}.toml"
    corners = "".join(f'\n[[corner]]\nname = "{corner}"\nlib = ["{path}"]\n' for corner, path in libraries.items())
    config.write_text('include = "signoff/worstarc.limits.toml"\n' + corners
                      + f"\n[library]\ncells = {json.dumps(cells)}\n")
    command = ["signoff", "run", str(config), "--only", "liberty,arcs"]
    done = subprocess.run(command, capture_output=True, text=True)
    (out / f"signoff_{form}.log").write_text(done.stdout + done.stderr)
    report = Path("build") / "signoff" / config.stem / "report.json"
    if not report.is_file():
        raise StudyError(f"signoff on the {form} form wrote no {report}: {done.stdout[-400:]}{done.stderr[-400:]}")
    checks = json.loads(report.read_text())["checks"]
    found = {}
    for name in ("liberty", "arcs"):
        items = checks[name]["items"]
        found[name] = (sum(item["status"] == "pass" for item in items), len(items),
                       [item["name"] for item in items if item["status"] != "pass"])
    log(f"default study: signoff on {form}: " + ", ".join(f"{name} {p} of {n}" for name, (p, n, _) in found.items()))
    return found


def path_rows(form, libraries, out, log=print):
    """Every path case timed on a form's libraries: (path, corner, edge, calculator, error %)."""
    folder = out / form / "paths"
    run_paths(libraries, folder, log=lambda line: None)
    rows = []
    for calculator, name in (("dmp_ceff_two_pole", "paths.md"), ("ccs_ceff", "paths_ccs_ceff.md")):
        report = folder / "reports" / name
        if not report.is_file():
            raise StudyError(f"the path check wrote no {report}")
        for match in PATH_ROW.finditer(report.read_text()):
            path, corner, input_edge, _, _, _, error, _ = match.groups()
            rows.append((path, corner, input_edge, calculator, float(error)))
    if not rows:
        raise StudyError(f"no path row in {folder / 'reports'}")
    log(f"default study: paths on {form}: worst {max(rows, key=lambda row: abs(row[4]))}")
    return rows


def lumped_default(form, libraries, out, jobs, log=print):
    """Lumped playback of every case of a group without when beside when groups: cases, misses,
    listed and the worst ratio."""
    cases, _ = read_playback(CASES)
    probes, _ = read_playback(playback.PROBES)
    found = {"cases": 0, "misses": 0, "listed": 0, "worst": 0.0, "worst_case": ""}
    for corner, path in libraries.items():
        groups, units = playback.library_groups(path)
        conditional = {key[:4] for key in groups if key[4]}
        mine = [case for case in cases + probes if case.corner == corner and not case.when
                and case.group[:4] in conditional and case.group + (case.edge,) in groups]
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = [pool.submit(playback.run_cell, corner, cell, [c for c in mine if c.cell == cell],
                                   {k: g for k, g in groups.items() if k[0] == cell}, units,
                                   str(out / form / "lumped" / corner / cell), {})
                       for cell in sorted({case.cell for case in mine})]
            results = [result for future in futures for result in future.result()[0]]
        for result in results:
            found["cases"] += 1
            if result.problem.endswith("vectors"):
                found["listed"] += 1
                continue
            name, value = result.worst
            found["misses"] += not result.passed
            if value > found["worst"]:
                found["worst"], found["worst_case"] = value, f"{result.case} ({name})"
    log(f"default study: lumped default groups on {form}: {found}")
    return found


def tool_checks(form, libraries, out):
    """OpenSTA's read of the form's libraries and Yosys's map of the small design on each: the cell
    counts by corner, or the first complaint."""
    try:
        tools.read_check(list(libraries.values()), out / form / "sta_read.log")
        return {corner: tools.map_check(path, out / form / "map" / corner) for corner, path in libraries.items()}
    except tools.ToolError as error:
        return str(error)


def study(build, out, jobs, log=print):
    build, out = Path(build), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    libraries = {corner: build / "lib" / corner / f"{library_name(corner)}.lib" for corner in kitlib.CORNERS}
    for path in libraries.values():
        if not path.is_file():
            raise StudyError(f"{path} is missing; build the libraries first")
    forms, copied = write_forms(libraries, out, log)
    _, rc_cases = read_playback(CASES)
    table = {form: {} for form in FORMS}

    # ngspice and OpenSTA on the RC benches of the when groups
    for corner, path in libraries.items():
        groups, units = playback.library_groups(path)
        siblings = sibling_cases([case for case in rc_cases if case.corner == corner], groups)
        cases = list({case.name: case for found in siblings.values() for case in found}.values())
        log(f"default study: {corner}: {len(siblings)} RC cases of when groups, {len(cases)} with their siblings")
        results = run_benches(corner, cases, groups, units, out / "rc" / corner, jobs)
        benches = [r.bench for r in results if r.bench is not None]
        by_name = {bench.name: bench for bench in benches}
        free = [replace(by_name[found[0].name], name=name,
                        states=tuple(dict.fromkeys(s for case in found for s in by_name[case.name].states)))
                for name, found in siblings.items()]
        for form in FORMS:
            folder = out / form / "sta" / corner
            with_case = with_case_rows(results, sta_benches.run(benches, forms[form][corner], folder / "case"))
            without = without_case_rows(siblings, results,
                                        sta_benches.run(free, forms[form][corner], folder / "free", False))
            table[form][("with case", corner)] = summary(with_case)
            table[form][("without case", corner)] = summary(without)
            for mode, rows in (("with_case", with_case), ("without_case", without)):
                (folder / f"{mode}.csv").write_text("case,node,calculator,delay_pct,slew_pct\n" + "".join(
                    f"{case},{node},{calculator},{delay:.3f},{slew:.3f}\n" for case, node, calculator, delay, slew in rows))
            log(f"default study: {form} {corner}: with case analysis {table[form][('with case', corner)]}, "
                f"without {table[form][('without case', corner)]}")

    # the tools, sign-off, paths and lumped playback on each form
    cells = sorted(set(re.findall(r"^  cell \((\S+)\)", libraries[next(iter(libraries))].read_text(), re.M)))
    for form in FORMS:
        table[form]["map"] = tool_checks(form, forms[form], out)
        table[form]["signoff"] = signoff_items(form, forms[form], out, cells, log)
        table[form]["paths"] = path_rows(form, forms[form], out, log)
        table[form]["lumped"] = lumped_default(form, forms[form], out, jobs, log) if form != "none" else None
    (out / "study.json").write_text(json.dumps({"copied": {c: {f"{k[0]} {k[2]}->{k[1]}": v for k, v in found.items()}
                                                           for c, found in copied.items()},
                                                "table": {form: {str(k): v for k, v in found.items()}
                                                          for form, found in table.items()}}, indent=1))
    (out / "table.md").write_text(table_text(table))
    log(f"default study: wrote {out / 'table.md'} and {out / 'study.json'}")
    return table


def table_text(table):
    lines = ["| Measure | " + " | ".join(FORMS) + " |", "|---" * (len(FORMS) + 1) + "|"]
    corners = sorted({key[1] for found in table.values() for key in found if isinstance(key, tuple)})
    for mode in ("with case", "without case"):
        for corner in corners:
            for calculator in sta_benches.CALCULATORS:
                cells = []
                for form in FORMS:
                    found = table[form][(mode, corner)][calculator]
                    cells.append(f"{found['past']} of {found['rows']} past {SLEW_LIMIT:g} %; delay {found['delay']:+.1f} "
                                 f"(fastest {found['fastest']:+.1f}), slew {found['slew']:+.1f} %")
                lines.append(f"| OpenSTA {mode} analysis, {calculator}, {corner} | " + " | ".join(cells) + " |")
    for name in ("liberty", "arcs"):
        lines.append(f"| signoff {name} | " + " | ".join(
            f"{table[form]['signoff'][name][0]} of {table[form]['signoff'][name][1]}" for form in FORMS) + " |")
    for calculator in sta_benches.CALCULATORS:
        cells = []
        for form in FORMS:
            rows = [row for row in table[form]["paths"] if row[3] == calculator]
            three = [row for row in rows if row[0] == "three_state"]
            worst = max(rows, key=lambda row: abs(row[4]))
            cells.append("three_state " + ", ".join(f"{row[1].split('_')[0]} {row[2]} {row[4]:+.1f}" for row in three)
                         + f"; worst {worst[0]} {worst[4]:+.1f} %, {sum(abs(r[4]) > 10 for r in rows)} past 10 %")
        lines.append(f"| paths, {calculator} | " + " | ".join(cells) + " |")
    lines.append("| OpenSTA read and Yosys map | " + " | ".join(
        table[form]["map"] if isinstance(table[form]["map"], str) else
        ", ".join(f"{sum(counts.values())} cells" for counts in table[form]["map"].values()) for form in FORMS) + " |")
    cells = []
    for form in FORMS:
        found = table[form]["lumped"]
        cells.append("no such group" if found is None else
                     f"{found['misses']} of {found['cases']} miss ({found['listed']} listed), worst {found['worst']:.2f}")
    lines.append("| lumped playback of the default groups | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m worstarc.studies.default_group",
                                     description="Compare forms of the default timing group beside when groups")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="build/studies/default_group")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        study(arguments.build, arguments.out, arguments.jobs)
    except (StudyError, playback.PlaybackError, sta_benches.StaPlaybackError, tools.ToolError) as error:
        print(f"default study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
