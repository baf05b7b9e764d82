# worstarc command line

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .characterise import store
from .characterise.cell import CellJob, CharacteriseError, cell_deck
from .characterise.liberty_reader import LibraryError
from .characterise.liberty_writer import library_name, write_library
from .checks.receivers import SEED
from .checks.vectors import CheckError
from .discovery.discover import load
from .kit import kitlib
from .kit.netlist import NetlistError
from .kit.ngspice import Cache, SpiceError
from .kit.tools import ToolError

# the six cells that the specification names, the three that ABC needs besides them to map, and
# xnor2_1 and the inverting three-state buffer einvn_2
CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_xor2_1",
         "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_buf_8", "sg13g2_xnor2_1",
         "sg13g2_einvn_2"]
DISCOVERED = CELLS
SAMPLE_CELL = "sg13g2_inv_1"
SAMPLE_CORNER = "typ_1p20V_25C"
PENDING = Path("signoff") / "pending"


def discover_command(arguments):
    from .discovery.report import discovery_report

    cells = arguments.cell or list(DISCOVERED)
    text, summary, misses = discovery_report(cells, arguments.corner, load)
    path = Path(arguments.build) / "reports" / "discovery.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    print(f"wrote {path}")
    if arguments.summary:
        Path(arguments.summary).write_text(summary)
        print(f"wrote {arguments.summary}")
    if misses:
        print(f"discover: {len(misses)} misses against the kit:", file=sys.stderr)
        for miss in misses:
            print(f"  {miss}", file=sys.stderr)
        return 1
    return 0


def _job(cell_name, corner_name, build):
    cell, discovery = load(cell_name)
    corner = kitlib.corner(corner_name)
    header = kitlib.header(corner_name)
    folder = Path(build) / "run" / corner_name / cell_name
    job = CellJob(cell, discovery, corner, header, folder, Cache(Path(build) / "cache"),
                  log=lambda line: print(line, flush=True))
    key = store.result_key(job.session.deck_text, corner_name)
    result = job.run()
    store.save(build, result, key)
    return result


def stored_result(cell_name, corner_name, build):
    cell, discovery = load(cell_name)
    deck = cell_deck(cell, discovery, kitlib.corner(corner_name))
    return store.load(build, cell_name, corner_name, store.result_key(deck, corner_name))


def _shape(axes):
    return f"{len(axes[0])}x{len(axes[1])}"


def left_out(result):
    """Arcs left out of the library, and arcs whose receiver tables are, as '(receiver)' names."""
    found = dict(result.omitted)
    found.update({f"{arc}(receiver)": lines for arc, lines in result.receivers_omitted.items()})
    return found


def vector_figures(results):
    """Count, sample counts and largest errors of the current vectors that a library holds."""
    found = [vector for result in results for key, tables in result.tables.items()
             if key[0] not in result.omitted and tables.vectors
             for row in tables.vectors for vector in row]
    if not found:
        return {"vectors": 0, "mean_samples": None, "most_samples": None,
                "largest_voltage_error_pct": None, "largest_charge_error_pct": None}
    return {"vectors": len(found),
            "mean_samples": round(sum(v.samples for v in found) / len(found), 2),
            "most_samples": max(v.samples for v in found),
            "largest_voltage_error_pct": round(100 * max(v.voltage_error for v in found), 4),
            "largest_charge_error_pct": round(100 * max(abs(v.charge_error) for v in found), 4)}


def leave_out_listed(results, corner_name, pending_path=PENDING):
    """Leave out the vectors of every arc that an own:ccs row of the pending list names at this
    corner; playback judges every vector that is written."""
    from .kit.pending import PendingError, is_vector_row, read_pending

    if not Path(pending_path).is_file():
        return
    try:
        rows = [row for row in read_pending(pending_path) if is_vector_row(row)]
    except PendingError as error:
        raise kitlib.KitError(str(error)) from None
    for row in rows:
        cell_name, corner, arc = row.fields[2].split("/", 2)
        if corner != corner_name:
            continue
        for result in results:
            keys = [key for key in result.tables if key[0] == arc] if result.cell.name == cell_name else []
            if not keys:
                continue
            for key in keys:
                result.tables[key].vectors = None
            result.vectors_omitted.setdefault(arc, [f"listed in {pending_path}:{row.line}"])


def is_full_build(cells, corners):
    # a build of fewer cells or corners is partial, so that it never replaces a library or build.json
    return sorted(cells) == sorted(CELLS) and sorted(corners) == sorted(kitlib.CORNERS)


def build_command(arguments):
    build = Path(arguments.build)
    cells = arguments.cell
    corners = arguments.corner
    jobs = arguments.jobs or os.cpu_count() or 1
    merge = arguments.merge
    full = is_full_build(cells, corners)
    command = "worstarc build" + (" --merge" if merge else "") + (
        "" if full else "".join(f" --cell {c}" for c in cells) + "".join(f" --corner {k}" for k in corners))
    started = time.perf_counter()
    results = {corner: [] for corner in corners}

    # take every other cell of a merge from its stored result
    if merge:
        try:
            for corner_name in corners:
                results[corner_name] = [stored_result(name, corner_name, build) for name in CELLS if name not in cells]
        except store.StoreError as error:
            print(f"build: {error}", file=sys.stderr)
            return 1
        print(f"build: {sum(len(found) for found in results.values())} cell results taken from build/results",
              flush=True)

    # characterise every cell at every corner, largest jobs first
    order = sorted(((c, k) for c in cells for k in corners),
                   key=lambda item: -len(load(item[0])[1].arcs))
    print(f"build: {len(order)} cell and corner jobs on {jobs} workers", flush=True)
    failures, built = [], []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_job, cell, corner, str(build)): (cell, corner) for cell, corner in order}
        for future in as_completed(futures):
            cell, corner = futures[future]
            try:
                result = future.result()
            except (CharacteriseError, SpiceError, NetlistError, kitlib.KitError) as error:
                failures.append(str(error))
                print(f"  FAILED {cell} {corner}: {error}", flush=True)
                continue
            results[corner].append(result)
            built.append(result)
            mean = result.cpu_seconds / result.transients if result.transients else 0.0
            print(f"  {cell} {corner}: {result.transients} transients, {result.cpu_seconds:.1f} s CPU "
                  f"({mean * 1000:.0f} ms mean), largest grid {_shape(result.largest_grid())}, "
                  f"{result.wall_seconds:.0f} s", flush=True)
            for arc, lines in left_out(result).items():
                print(f"    {arc} is left out of the library; interpolation still misses:")
                for line in lines:
                    print(f"      {line}")
            for arc, lines in result.vectors_omitted.items():
                print(f"    the current vectors of {arc} are left out of the library; {len(lines)} points miss:")
                for line in lines:
                    print(f"      {line}")
    if failures:
        print(f"build: {len(failures)} jobs failed; no library is written", file=sys.stderr)
        return 1

    # libraries; a merge writes whole corner libraries and renews their entries in build.json
    whole = full or merge
    folder = build / "lib" if whole else build / "lib" / "partial"
    suffix = "" if whole else "_partial"
    report = build / "reports" / ("build.json" if whole else "build_partial.json")
    summary = {"cells": list(CELLS) if merge else cells, "corners": {}, "command": command, "partial": not whole}
    if merge and report.is_file():
        summary["corners"] = json.loads(report.read_text())["corners"]
    for corner_name in corners:
        corner = kitlib.corner(corner_name)
        header = kitlib.header(corner_name)
        leave_out_listed(results[corner_name], corner_name)
        areas = {r.cell.name: kitlib.lef_area(r.cell.name) for r in results[corner_name]}
        name = library_name(corner_name, suffix)
        path = write_library(folder / corner_name / f"{name}.lib", name, corner, header,
                             results[corner_name], areas, command)
        print(f"wrote {path}")
        if whole and corner_name == SAMPLE_CORNER:
            sample = [r for r in results[corner_name] if r.cell.name == SAMPLE_CELL]
            sample_name = library_name(corner_name, f"_{SAMPLE_CELL}")
            sample_path = write_library(folder / "sample" / f"{sample_name}.lib", sample_name,
                                        corner, header, sample, areas, command)
            print(f"wrote {sample_path}")
        transients = sum(r.transients for r in results[corner_name])
        cpu = sum(r.cpu_seconds for r in results[corner_name])
        vectors = vector_figures(results[corner_name])
        print(f"  {corner_name}: {vectors['vectors']} current vectors written, {vectors['mean_samples']} samples "
              f"mean, {vectors['most_samples']} at most, rebuilt voltage within "
              f"{vectors['largest_voltage_error_pct']} % of VDD, charge within {vectors['largest_charge_error_pct']} %")
        summary["corners"][corner_name] = {
            "current_vectors": vectors,
            "transients": transients, "cpu_seconds": round(cpu, 1),
            "mean_ms": round(1000 * cpu / transients, 1) if transients else None,
            "jobs": {r.cell.name: {"transients": r.transients, "cpu_seconds": round(r.cpu_seconds, 1),
                                   "wall_seconds": round(r.wall_seconds, 1),
                                   "largest_grid": _shape(r.largest_grid()),
                                   "grids": {f"{arc} {'rise' if rising else 'fall'}": _shape(axes)
                                             for (arc, rising), axes in r.axes.items()},
                                   "omitted": left_out(r),
                                   "vectors_omitted": r.vectors_omitted}
                     for r in sorted(results[corner_name], key=lambda r: r.cell.name)},
        }
    transients = sum(c["transients"] for c in summary["corners"].values())
    cpu = sum(c["cpu_seconds"] for c in summary["corners"].values())
    wall = time.perf_counter() - started
    summary.update(transients=transients, cpu_seconds=round(cpu, 1), wall_seconds=round(wall, 1),
                   workers=jobs, mean_ms=round(1000 * cpu / transients, 1) if transients else None)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(summary, indent=1) + "\n")
    if merge:
        transients, cpu = sum(r.transients for r in built), sum(r.cpu_seconds for r in built)
    mean = f"{1000 * cpu / transients:.1f}" if transients else "no"
    print(f"build: {transients} transients (uncached), {cpu:.1f} s CPU in ngspice, "
          f"{mean} ms mean per transient, {wall:.0f} s wall on {jobs} workers")
    return 0


def _libraries(build, corners):
    found = {}
    for corner_name in corners:
        path = Path(build) / "lib" / corner_name / f"{library_name(corner_name)}.lib"
        if not path.is_file():
            raise kitlib.KitError(f"{path} is missing; run worstarc build first")
        found[corner_name] = path
    return found


def read_command(arguments):
    from .kit.tools import read_check

    libraries = list(_libraries(arguments.build, arguments.corner).values())
    libraries += sorted((Path(arguments.build) / "lib" / "sample").glob("*.lib"))
    log = Path(arguments.build) / "reports" / "sta_read.log"
    read_check(libraries, log)
    print(f"read: OpenSTA read {len(libraries)} libraries with no warning ({log})")
    return 0


def map_command(arguments):
    from .kit.tools import map_check

    for corner_name, path in _libraries(arguments.build, arguments.corner).items():
        counts = map_check(path, Path(arguments.build) / "map" / corner_name)
        cells = ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
        print(f"map: {corner_name}: small mapped to {cells}, and OpenSTA timed it with no warning")
    return 0


def check_command(arguments):
    from .checks.receivers import receiver_command
    from .checks.vectors import ccs_command, vectors_left_out
    from .playback.linear import LinearError, net_cases, solver_command

    # the solver runs on the net cases alone and needs no library
    if arguments.list and arguments.what != "solver":
        raise CheckError(f"check {arguments.what}: --list applies to the solver check only")
    if arguments.what == "solver":
        try:
            if arguments.list:
                found = net_cases()
                print(f"check solver: {len(found)} net cases at {', '.join(arguments.corner)}")
                for path in found:
                    print(f"  {path}")
                return 0
            return 1 if solver_command(arguments.build, arguments.corner) else 0
        except LinearError as error:
            raise CheckError(f"check solver: {error}") from None

    libraries = _libraries(arguments.build, arguments.corner)
    if arguments.what == "ccs":
        # the build report names the arcs whose vectors were left out; the sample is at SAMPLE_CORNER
        report = Path(arguments.build) / "reports" / "build.json"
        left_out = {path: vectors_left_out(report, corner) for corner, path in libraries.items()}
        for path in sorted((Path(arguments.build) / "lib" / "sample").glob("*.lib")):
            left_out[path] = vectors_left_out(report, SAMPLE_CORNER)
        failed = ccs_command(list(left_out), left_out=left_out)
    else:
        failed = receiver_command(libraries, arguments.build, arguments.jobs or os.cpu_count() or 1,
                                  seed=arguments.seed)
    return 1 if failed else 0


def playback_command(arguments):
    from .playback.run import PlaybackError
    from .playback.run import playback_command as run_playback
    from .playback.cases import (CASES, COMMAND, SEED as CASE_SEED, CaseError, draw_cases, draw_rc_cases,
                                 single_driver_nets, write_cases)

    libraries = _libraries(arguments.build, arguments.corner)
    try:
        # draw the cases afresh from the written grids
        if arguments.draw:
            seed = arguments.seed
            command = COMMAND if seed == CASE_SEED else f"{COMMAND} --seed {seed}"
            cases = draw_cases(libraries, seed)
            rc_cases = draw_rc_cases(libraries, single_driver_nets(), seed)
            path = write_cases(arguments.cases or CASES, cases, seed, command, rc_cases=rc_cases)
            print(f"playback: {len(cases)} lumped and {len(rc_cases)} RC cases drawn with seed {seed}; wrote {path}")
            return 0
        failed = run_playback(libraries, arguments.build, arguments.jobs or os.cpu_count() or 1, arguments.cases)
    except (PlaybackError, CaseError) as error:
        raise CheckError(f"playback: {error}") from None
    return 1 if failed else 0


def report_command(arguments):
    from .checks.report import ReportError, write_report

    run = (arguments.run or "").strip()
    if arguments.doc and not run:
        print("report: --doc needs --run TEXT, the run that made the build", file=sys.stderr)
        return 2
    command = "worstarc" + ("" if arguments.build == "build" else f" --build {arguments.build}") + " report"
    if sorted(arguments.corner) != sorted(kitlib.CORNERS):
        command += "".join(f" --corner {name}" for name in arguments.corner)
    if arguments.doc:
        page = Path("doc") / "report.md"
        command += f' --doc --run "{run}"'
    else:
        page = Path(arguments.build) / "reports" / "report.md"
    try:
        write_report(arguments.build, page, arguments.corner, command, run)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="worstarc")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)

    found = commands.add_parser("discover", help="derive functions and arcs and compare with the kit")
    found.add_argument("--cell", action="append", help="cell name (repeat; default: the project's cells)")
    found.add_argument("--corner", action="append", help="corner (repeat; default: both)")
    found.add_argument("--summary", help="also write the short summary to this file")

    build = commands.add_parser("build", help="characterise cells and write Liberty")
    build.add_argument("--cell", action="append")
    build.add_argument("--corner", action="append")
    build.add_argument("--jobs", "-j", type=int, default=0)
    build.add_argument("--merge", action="store_true",
                       help="characterise only the named cells, take every other cell from its stored result "
                            "and write whole corner libraries")

    commands.add_parser("read", help="read every written Liberty in OpenSTA").add_argument("--corner", action="append")
    commands.add_parser("map", help="map the small design with each library").add_argument("--corner", action="append")

    check = commands.add_parser("check", help="check the written current vectors or receiver capacitance, or the solver against ngspice")
    check.add_argument("what", choices=["ccs", "receiver", "solver"])
    check.add_argument("--corner", action="append")
    check.add_argument("--jobs", "-j", type=int, default=0)
    check.add_argument("--seed", type=int, default=SEED,
                       help=f"seed of the off-grid receiver points (default: {SEED}, the one that CI uses)")
    check.add_argument("--list", action="store_true",
                       help="print the net cases that the solver check runs, and run none")

    playback = commands.add_parser("playback", help="play the current vectors back into lumped loads against "
                                                     "ngspice and the NLDM tables")
    playback.add_argument("--corner", action="append")
    playback.add_argument("--jobs", "-j", type=int, default=0)
    playback.add_argument("--cases", help="case list (default: tests/cases/playback.toml)")
    playback.add_argument("--draw", action="store_true",
                          help="draw the case list afresh from the written libraries and run none")
    playback.add_argument("--seed", type=int, default=SEED,
                          help=f"seed of a drawn case list (default: {SEED}, the one that CI uses)")

    report = commands.add_parser("report", help="error histograms by arc class, the gap between RC nets and "
                                                 "lumped loads, and the whole paths")
    report.add_argument("--corner", action="append")
    report.add_argument("--doc", action="store_true",
                        help="write doc/report.md and its figures in doc/report/ instead of build/reports/")
    report.add_argument("--run", help="the run that made the build, named on the page; needed with --doc")

    arguments = parser.parse_args(argv)
    if arguments.command != "discover":
        arguments.cell = getattr(arguments, "cell", None) or list(CELLS)
    arguments.corner = arguments.corner or list(kitlib.CORNERS)
    try:
        for name in arguments.corner:
            kitlib.corner(name)
        return {"discover": discover_command, "build": build_command, "read": read_command,
                "map": map_command, "check": check_command, "playback": playback_command,
                "report": report_command}[arguments.command](arguments)
    except (NetlistError, kitlib.KitError, SpiceError, CharacteriseError, ToolError, LibraryError) as error:
        print(f"worstarc: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
