# worstarc command line

import argparse
import json
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from . import kitlib
from .characterise import CellJob, CharacteriseError
from .discovery import discover
from .liberty import library_name, write_library
from .netlist import NetlistError, kit_paths, read_cell
from .spice import Cache, SpiceError, pdk_root

CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_xor2_1"]
SAMPLE_CELL = "sg13g2_inv_1"
SAMPLE_CORNER = "typ_1p20V_25C"


def load(cell_name):
    cdl, spice = kit_paths(pdk_root())
    cell = read_cell(cell_name, cdl, spice)
    return cell, discover(cell)


def discover_command(arguments):
    from .report import discovery_report

    text, misses = discovery_report(arguments.cell, arguments.corner, load)
    path = Path(arguments.build) / "reports" / "discovery.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text)
    print(f"wrote {path}")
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
    job = CellJob(cell, discovery, corner, header, folder, Cache(Path(build) / "cache"), log=lambda *a: None)
    return job.run()


def build_command(arguments):
    build = Path(arguments.build)
    cells = arguments.cell
    corners = arguments.corner
    jobs = arguments.jobs or os.cpu_count() or 1
    command = "worstarc build"
    started = time.perf_counter()
    results = {corner: [] for corner in corners}

    # characterise every cell at every corner, largest jobs first
    order = sorted(((c, k) for c in cells for k in corners),
                   key=lambda item: -len(load(item[0])[1].arcs))
    print(f"build: {len(order)} cell and corner jobs on {jobs} workers")
    failures = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(_job, cell, corner, str(build)): (cell, corner) for cell, corner in order}
        for future in as_completed(futures):
            cell, corner = futures[future]
            try:
                result = future.result()
            except (CharacteriseError, SpiceError, NetlistError, kitlib.KitError) as error:
                failures.append(str(error))
                print(f"  FAILED {cell} {corner}: {error}")
                continue
            results[corner].append(result)
            mean = result.cpu_seconds / result.transients if result.transients else 0.0
            shape = {edge: f"{len(a[0])}x{len(a[1])}" for edge, a in
                     (("rise", result.axes[True]), ("fall", result.axes[False]))}
            print(f"  {cell} {corner}: {result.transients} transients, {result.cpu_seconds:.1f} s CPU "
                  f"({mean * 1000:.0f} ms mean), grid rise {shape['rise']} fall {shape['fall']}, "
                  f"{result.wall_seconds:.0f} s")
            for line in result.residual:
                print(f"    interpolation still misses: {line}")
    if failures:
        print(f"build: {len(failures)} jobs failed; no library is written", file=sys.stderr)
        return 1

    # libraries
    summary = {"cells": cells, "corners": {}, "command": command}
    for corner_name in corners:
        corner = kitlib.corner(corner_name)
        header = kitlib.header(corner_name)
        areas = {r.cell.name: kitlib.lef_area(r.cell.name) for r in results[corner_name]}
        name = library_name(corner_name)
        path = write_library(build / "lib" / corner_name / f"{name}.lib", name, corner, header,
                             results[corner_name], areas, command)
        print(f"wrote {path}")
        if corner_name == SAMPLE_CORNER:
            sample = [r for r in results[corner_name] if r.cell.name == SAMPLE_CELL]
            if sample:
                sample_name = library_name(corner_name, f"_{SAMPLE_CELL}")
                sample_path = write_library(build / "lib" / "sample" / f"{sample_name}.lib", sample_name,
                                            corner, header, sample, areas, command)
                print(f"wrote {sample_path}")
        transients = sum(r.transients for r in results[corner_name])
        cpu = sum(r.cpu_seconds for r in results[corner_name])
        summary["corners"][corner_name] = {
            "transients": transients, "cpu_seconds": round(cpu, 1),
            "mean_ms": round(1000 * cpu / transients, 1) if transients else None,
            "jobs": {r.cell.name: {"transients": r.transients, "cpu_seconds": round(r.cpu_seconds, 1),
                                   "wall_seconds": round(r.wall_seconds, 1),
                                   "grid": {"rise": [len(a) for a in r.axes[True]],
                                            "fall": [len(a) for a in r.axes[False]]},
                                   "residual": r.residual}
                     for r in results[corner_name]},
        }
    transients = sum(c["transients"] for c in summary["corners"].values())
    cpu = sum(c["cpu_seconds"] for c in summary["corners"].values())
    wall = time.perf_counter() - started
    summary.update(transients=transients, cpu_seconds=round(cpu, 1), wall_seconds=round(wall, 1),
                   workers=jobs, mean_ms=round(1000 * cpu / transients, 1) if transients else None)
    report = build / "reports" / "build.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(json.dumps(summary, indent=1) + "\n")
    print(f"build: {transients} transients (uncached), {cpu:.1f} s CPU in ngspice, "
          f"{summary['mean_ms']} ms mean per transient, {wall:.0f} s wall on {jobs} workers")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="worstarc")
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    commands = parser.add_subparsers(dest="command", required=True)

    found = commands.add_parser("discover", help="derive functions and arcs and compare with the kit")
    found.add_argument("--cell", action="append", help="cell name (repeat; default: the project's cells)")
    found.add_argument("--corner", action="append", help="corner (repeat; default: both)")

    build = commands.add_parser("build", help="characterise cells and write Liberty")
    build.add_argument("--cell", action="append")
    build.add_argument("--corner", action="append")
    build.add_argument("--jobs", "-j", type=int, default=0)

    arguments = parser.parse_args(argv)
    arguments.cell = arguments.cell or list(CELLS)
    arguments.corner = arguments.corner or list(kitlib.CORNERS)
    try:
        for name in arguments.corner:
            kitlib.corner(name)
        if arguments.command == "discover":
            return discover_command(arguments)
        return build_command(arguments)
    except (NetlistError, kitlib.KitError, SpiceError, CharacteriseError) as error:
        print(f"worstarc: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
