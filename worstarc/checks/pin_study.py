# Pin capacitance study

import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy

from ..characterise import decks
from ..characterise.ccs import (CcsError, cumulative_charge, pin_capacitance, ramp_capacitance, receiver_capacitance,
                                receiver_levels)
from ..characterise.cell import START, CellJob, capacitance_slew
from ..characterise.measure import crossings, thresholds_for
from ..discovery.discover import load
from ..kit import kitlib, project
from ..kit.ngspice import Cache
from . import paths

STUDY_PATHS = ("adder_carry", "adder_sum", "bus", "chain", "compare", "fanout", "long_wire", "metal1_select", "named",
               "receiver_pair", "three_state", "fo4_chain_20ps", "fo4_chain_300ps", "heavy_chain_20ps",
               "heavy_chain_300ps", "heavy80_chain_300ps")


PIN_DEFINITIONS = ("settled", "ramp", "slew", "delay")

# the load on the measured cell's output: a position on its load index (the template's loads times the
# drive, the first not scaled), or a load in pF times the drive between the first and second
STUDY_LOADS = {"first": 0, "3.8d": 0.0038, "5.2d": 0.0052, "6.6d": 0.0066, "8d": 0.008, "9d": 0.009,
               "9.6d": 0.0096, "10d": 0.010, "12.2d": 0.0122, "second": 1, "third": 2}


# the input slew: the build's, which follows the corner, or the template's third at every corner
STUDY_SLEWS = ("corner", "third")


def candidates(definitions=PIN_DEFINITIONS, loads=tuple(STUDY_LOADS), slews=STUDY_SLEWS):
    """Every definition at every load and slew, as 'definition@load@slew'."""
    return tuple(f"{definition}@{load}@{slew}" for slew in slews for load in loads for definition in definitions)


def study_slew(corner, header, name):
    """The input slew of one study slew, in library time units."""
    if name == "third":
        return header.slews[2]
    return capacitance_slew(corner, header.time_scale)


def study_load(index, template, drive, name):
    """The load index value of one study load: a position on the index, or a load times the drive
    plus the pin's own capacitance that the index holds (its first position less the template's first
    load, which the drive does not scale)."""
    where = STUDY_LOADS[name]
    if isinstance(where, int):
        return index[where]
    offset = index[0] - template[0]
    return round(where * drive + offset, 6)


class StudyError(Exception):
    pass


def pin_capacitances(waves, vdd, header, input_rising, start, ramp_end):
    """An input pin's capacitance in one run by each definition, in F, as the charge that the
    source delivers over a voltage step: settled, from the start of the ramp to the end of the run,
    over the swing; ramp, over the ramp alone (the library's, as the build measures it); slew, between
    the input's slew thresholds, over their step (from the receiver capacitance); delay, from the
    start of the ramp to the input's delay threshold, over its step."""
    time = waves["time"]
    if not start < ramp_end <= time[-1]:
        raise StudyError(f"the ramp from {start:.4g} s to {ramp_end:.4g} s is not inside the run "
                         f"of {time[-1]:.4g} s")
    # ngspice counts a source's current positive into the source
    charge = cumulative_charge(time, -waves["iin"])

    def held(at):
        return float(numpy.interp(at, time, charge))

    input_pct = thresholds_for(header, input_rising, input_rising)[0]
    middle = crossings(time, waves["vin"], input_pct * vdd, input_rising)
    levels = receiver_levels(header, input_rising)
    try:
        if middle.size == 0:
            raise CcsError(f"the input never crosses {input_pct * vdd:.4g} V")
        receiver = receiver_capacitance(time, waves["vin"], waves["iin"], vdd, levels)
        ramp = ramp_capacitance(time, waves["vin"], waves["iin"], vdd, levels)
    except CcsError as error:
        raise StudyError(str(error)) from None
    swung = input_pct if input_rising else 1 - input_pct
    found = {
        "settled": (held(time[-1]) - held(start)) / vdd,
        "ramp": ramp,
        "slew": pin_capacitance(receiver, levels),
        "delay": (held(middle[0]) - held(start)) / (swung * vdd),
    }
    return {name: abs(value) for name, value in found.items()}


# the capacitance of every input pin by each definition

def measure_cell(cell_name, corner_name, cache, folder, loads=tuple(STUDY_LOADS), slews=STUDY_SLEWS):
    """{pin: {edge: {definition@load@slew: fF}}}, each the largest over the states that switch the pin,
    at each study slew and each study load of each state's output (the build takes ramp@9.6d@corner)."""
    cell, discovery = load(cell_name)
    corner, header = kitlib.corner(corner_name), kitlib.header(corner_name)
    job = CellJob(cell, discovery, corner, header, Path(folder) / corner_name / cell_name, Cache(cache),
                  log=lambda line: None)
    job.waves = {}
    try:
        for pin in job.floating:
            for rising, edge in ((True, "rise"), (False, "fall")):
                job.offsets[(pin, rising)] = round(job.off_capacitance(pin)[edge], 6)
        found = {}
        for state in job.states:
            index = job.loads(state.pin, state.output_rising)
            edge = "rise" if state.input_rising else "fall"
            own = found.setdefault(state.related, {}).setdefault(edge, {})
            for slew_name in slews:
                slew = study_slew(corner, header, slew_name)
                ramp_end = START + decks.ramp_time(header, slew, state.input_rising)
                for load_name in loads:
                    load_index = study_load(index, header.loads, job.drive, load_name)
                    job.point(state, slew, load_index)
                    waves, _ = job.waves[(state, slew, load_index)]
                    values = pin_capacitances(waves, corner.vdd, header, state.input_rising, START, ramp_end)
                    for name, value in values.items():
                        key = f"{name}@{load_name}@{slew_name}"
                        own[key] = max(own.get(key, 0.0), value * 1e15)

        # each state's output slew at the template's third slew and the build's load
        output_slews = {state.label: job.point(state, header.slews[2], job.capacitance_load(state)).slew
                        for state in job.states}
    finally:
        job.session.close()
    return cell_name, corner_name, found, job.session.transients, output_slews


def measure_all(cells, cache, folder, jobs, loads=tuple(STUDY_LOADS), slews=STUDY_SLEWS):
    results, transients, output_slews = {}, 0, {}
    work = [(cell, corner) for corner in sorted(kitlib.CORNERS) for cell in cells]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure_cell, cell, corner, cache, folder, loads, slews) for cell, corner in work]
        for future in futures:
            cell, corner, found, count, own = future.result()
            results.setdefault(corner, {})[cell] = found
            output_slews.setdefault(corner, {})[cell] = own
            transients += count
            print(f"  {cell} {corner}: {count} transients")
    return results, transients, output_slews


def slew_ratios(output_slews):
    """Each corner's median, over every state, of its output slew over the nominal corner's at the
    template's third slew and the build's load: the figure that a corner's slew_ratio is set from."""
    nominal = next(name for name, corner in kitlib.CORNERS.items() if corner.slew_ratio == 1.0)
    if nominal not in output_slews:
        raise StudyError(f"no output slews at the nominal corner {nominal}")
    found = {}
    for corner_name, cells in sorted(output_slews.items()):
        ratios = []
        for cell, states in cells.items():
            for label, slew in states.items():
                base = output_slews[nominal].get(cell, {}).get(label)
                if base is None:
                    raise StudyError(f"{cell} {label} has no output slew at {nominal}")
                ratios.append(slew / base)
        found[corner_name] = float(numpy.median(ratios))
    return found


# libraries with the pin capacitance of one definition

CELL_LINE = re.compile(r"^\s*cell \((\S+)\) \{")
PIN_LINE = re.compile(r"^\s*pin \((\S+)\) \{")
CAP_LINE = re.compile(r"^(\s*)(capacitance|rise_capacitance|fall_capacitance) : ([^;]+);")
DIRECTION_LINE = re.compile(r"^\s*direction : (\w+);")


def with_definition(text, values, definition, where):
    """The Liberty text with every input pin's capacitance, rise_capacitance and fall_capacitance
    taken from values (fF) by one definition; the library's unit is pF."""
    lines = text.splitlines()
    cell = pin = None
    direction, changed = {}, set()
    for number, line in enumerate(lines):
        if match := CELL_LINE.match(line):
            cell, pin = match.group(1), None
        elif match := PIN_LINE.match(line):
            pin = match.group(1)
        elif (match := DIRECTION_LINE.match(line)) and pin is not None:
            direction[(cell, pin)] = match.group(1)
        elif (match := CAP_LINE.match(line)) and pin is not None and direction.get((cell, pin)) == "input":
            if cell not in values or pin not in values[cell]:
                raise StudyError(f"{where}:{number + 1}: no measured capacitance of {cell}/{pin}")
            rise = values[cell][pin]["rise"][definition] / 1000
            fall = values[cell][pin]["fall"][definition] / 1000
            value = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}[match.group(2)]
            lines[number] = f"{match.group(1)}{match.group(2)} : {value:.6g};"
            changed.add((cell, pin, match.group(2)))
    expected = {(cell, pin, name) for cell, pins in values.items() for pin in pins
                for name in ("capacitance", "rise_capacitance", "fall_capacitance")}
    if changed != expected:
        missing = sorted(expected - changed)
        raise StudyError(f"{where}: the library has no input pin capacitance for {missing[:3]}")
    return "\n".join(lines) + "\n"


def write_libraries(build, values, out, names):
    libraries = {}
    for corner_name, cells in values.items():
        source = Path(build) / "lib" / corner_name / f"worstarc_sg13g2_{corner_name}.lib"
        text = source.read_text()
        for definition in names:
            target = Path(out) / "lib" / definition / corner_name / source.name
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(with_definition(text, cells, definition, source))
            libraries.setdefault(corner_name, {})[definition] = target
    return libraries


# whole paths under each definition

def study_case(name):
    """A path case of the path check by name."""
    found = project.find(paths.PATH_CASES, StudyError) / f"{name}.toml"
    if not found.is_file():
        raise StudyError(f"no path case {name} in {paths.PATH_CASES}")
    return paths.read_path(found)


def study_rows(timing, found):
    """The path check's rows of one timing ('definition.calculator') as the study's records, each with
    the path check's own verdict on its bound; a stage row is named PATH[stage]."""
    definition, calculator = timing.rsplit(".", 1)
    return [dict(definition=definition, calculator=calculator,
                 path=f"{row.path}[stage]" if row.stage else row.path, stage=row.stage, corner=row.corner,
                 edge=row.input_edge, sta=row.sta, spice=row.spice, error=row.error, misses=row.misses)
            for row in found]


def run_study_paths(libraries, out, names, jobs):
    cases = [study_case(name) for name in names]
    work = []
    for corner_name, by_definition in sorted(libraries.items()):
        corner = kitlib.corner(corner_name)
        for case in cases:
            timings = {f"{definition}.{calculator}": (liberty, calculator)
                       for definition, liberty in by_definition.items() for calculator in paths.CALCULATORS}
            work.append((case, corner, timings, Path(out) / "paths" / corner_name / case.name))
    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for job in pool.map(lambda item: paths.run_job(*item), work):
            for name, found in job.rows.items():
                rows += study_rows(name, found + job.stage_rows.get(name, []))
            print(f"  {found[0].path} at {found[0].corner} took {job.seconds:.1f} s")
    return rows


def table(values, rows, names, timed=None, ratios=None):
    """The study's tables: the capacitance of each candidate in names, and the path errors of each
    library in timed (names and, with --kit, the kit's own)."""
    timed = tuple(timed or names)
    lines = []
    if ratios:
        lines += ["## Output slew over the nominal corner's, median over every state", "",
                  "| Corner | Median | slew_ratio |", "|---|---|---|"]
        lines += [f"| {corner} | {ratio:.3f} | {kitlib.corner(corner).slew_ratio:g} |"
                  for corner, ratio in sorted(ratios.items())]
        lines.append("")
    lines += ["## Pin capacitance by definition, load and slew, fF (largest over side states)", "",
             "| Corner | Pin | " + " | ".join(f"{d} rise | {d} fall" for d in names) + " |",
             "|---|---|" + "---|---|" * len(names)]
    for corner, cells in sorted(values.items()):
        for cell, pins in sorted(cells.items()):
            for pin, edges in sorted(pins.items()):
                figures = " | ".join(f"{edges['rise'][d]:.3f} | {edges['fall'][d]:.3f}" for d in names)
                lines.append(f"| {corner} | {cell.removeprefix('sg13g2_')} {pin} | {figures} |")
    lines += ["", "## Whole paths, OpenSTA against ngspice, error %", ""]
    keys = sorted({(r["path"], r["corner"], r["edge"], r["calculator"]) for r in rows},
                  key=lambda k: (k[3], k[0], k[1], k[2] != "rise"))
    lines += ["| Calculator | Path | Corner | Input | ngspice ns | " + " | ".join(timed) + " |",
              "|---|---|---|---|---|" + "---|" * len(timed)]
    by_key = {(r["path"], r["corner"], r["edge"], r["calculator"], r["definition"]): r for r in rows}
    for key in keys:
        spice = by_key[key + (timed[0],)]["spice"]
        errors = " | ".join(f"{by_key[key + (d,)]['error']:+.1f}" for d in timed)
        lines.append(f"| {key[3]} | {key[0]} | {key[1]} | {key[2]} | {spice:.4f} | {errors} |")
    # the largest error of each path over corners, edges and calculators
    lines += ["", "## Largest error of each path by definition, %", "",
              "| Path | " + " | ".join(timed) + " |", "|---|" + "---|" * len(timed)]
    for path in sorted({r["path"] for r in rows}):
        figures = []
        for d in timed:
            errors = [r["error"] for r in rows if r["path"] == path and r["definition"] == d]
            figures.append(f"{max(errors, key=abs):+.1f}")
        lines.append(f"| {path} | " + " | ".join(figures) + " |")

    # summary by calculator, stage rows apart on their own bound
    lines += ["", "Stage rows (`[stage]`) are judged on their own bound and are left out of the path figures.", "",
              "| Calculator | Figure | " + " | ".join(timed) + " |",
              "|---|---|" + "---|" * len(timed)]
    for calculator in [c for c in paths.CALCULATORS if any(r["calculator"] == c for r in rows)]:
        own = {d: [r for r in rows if r["definition"] == d and r["calculator"] == calculator] for d in timed}
        whole = {d: [r for r in own[d] if not r["stage"]] for d in timed}
        staged = {d: [r for r in own[d] if r["stage"]] for d in timed}
        figures = {
            "largest error %": [f"{max((r['error'] for r in whole[d]), key=abs):+.1f}" for d in timed],
            "mean error %": [f"{sum(r['error'] for r in whole[d]) / len(whole[d]):+.1f}" for d in timed],
            f"rows past {paths.BOUND_PERCENT:g} %": [str(sum(r["misses"] for r in whole[d])) for d in timed],
            "stage rows past their bound": [str(sum(r["misses"] for r in staged[d])) for d in timed],
        }
        for label, values in figures.items():
            lines.append(f"| {calculator} | {label} | " + " | ".join(values) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m worstarc.checks.pin_study",
                                     description="Input pin capacitance by definition and by the load on the "
                                                 "measured cell, timed on whole paths")
    parser.add_argument("--cache", required=True, help="waveform cache of a build")
    parser.add_argument("--build", required=True, help="build folder whose libraries are rewritten")
    parser.add_argument("--out", required=True, help="study folder")
    parser.add_argument("--cell", action="append", required=True, help="every cell of the build's libraries")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--path", action="append", help="path case (default the study's)")
    parser.add_argument("--definition", action="append", choices=PIN_DEFINITIONS,
                        help="definition to write (default each)")
    parser.add_argument("--load", action="append", choices=tuple(STUDY_LOADS),
                        help="load on the measured cell's output (default each)")
    parser.add_argument("--slew", action="append", choices=STUDY_SLEWS,
                        help="input slew: the build's for the corner, or the template's third (default each)")
    parser.add_argument("--kit", action="store_true", help="time the kit's own library on the same runs too")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    loads = tuple(arguments.load or STUDY_LOADS)
    slews = tuple(arguments.slew or STUDY_SLEWS)
    names = candidates(tuple(arguments.definition or PIN_DEFINITIONS), loads, slews)
    values, transients, output_slews = measure_all(arguments.cell, arguments.cache, out / "runs", arguments.jobs,
                                                   loads, slews)
    (out / "values.json").write_text(json.dumps(values, indent=1))
    print(f"pin study: {transients} transients simulated for the capacitance points")
    ratios = slew_ratios(output_slews)
    for corner_name, ratio in ratios.items():
        print(f"pin study: {corner_name} output slew over the nominal corner's, median {ratio:.3f} "
              f"(slew_ratio {kitlib.corner(corner_name).slew_ratio:g})")
    libraries = write_libraries(arguments.build, values, out, names)
    timed = names
    if arguments.kit:
        timed = names + ("kit",)
        for corner_name, by_definition in libraries.items():
            by_definition["kit"] = kitlib.kit_library_path(corner_name)
    rows = run_study_paths(libraries, out, arguments.path or STUDY_PATHS, arguments.jobs)
    (out / "rows.json").write_text(json.dumps(rows, indent=1))
    (out / "table.md").write_text(table(values, rows, names, timed, ratios))
    print(f"pin study: wrote {out / 'table.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
