# OpenSTA and Yosys checks

import os
import re
import shutil
import signal
import subprocess
import time
from pathlib import Path

from . import project

# project files, below the project root
READ_SCRIPT = Path("sta") / "read.tcl"
MAPPED_SCRIPT = Path("sta") / "mapped.tcl"
MAP_SCRIPT = Path("yosys") / "map.ys"
DESIGN = Path("tests") / "cases" / "designs" / "small.v"

# Guard only. A healthy run of either check takes a few seconds.
TIMEOUT_SECONDS = 600

PROBLEM = re.compile(r"Warning|Error|WARNING|ERROR")
READ_MARKER = re.compile(r"^read (\d+) libraries$")
MAPPED_MARKER = re.compile(r"^timed small with (\d+) cells$")
CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)")
INSTANCE = re.compile(r"^\s*(\\?[^\s(]+)\s+(\\?[^\s(]+)\s*\($")

# ABC prints this for every library without a buffer cell, which is the case
# for the characterised libraries. It is the only tolerated line.
ABC_NO_BUFFER = "ABC: Warnings: genlib library reader cannot detect the buffer gate."


class ToolError(RuntimeError):
    pass


def find_tool(name):
    path = shutil.which(name)
    if path is None:
        raise ToolError(f"{name} not found on PATH")
    return path


def run_tool(command, log_path, subject, cwd=None, environment=None, timeout=None):
    timeout = timeout or TIMEOUT_SECONDS
    log_path = Path(log_path)
    log_path.parent.mkdir(parents=True, exist_ok=True)
    name = Path(command[0]).name

    # start in its own process group so a time-out can stop its children too
    process = subprocess.Popen(
        [str(part) for part in command],
        cwd=cwd,
        env=environment,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
        start_new_session=True,
    )
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, _ = process.communicate()
        log_path.write_text(output)
        raise ToolError(f"{name} on {subject} timed out after {timeout} s, see {log_path}")
    log_path.write_text(output)

    # report a bad exit with the first problem line, if any
    if process.returncode != 0:
        if process.returncode < 0:
            reason = f"was killed by signal {-process.returncode}"
        else:
            reason = f"exited with status {process.returncode}"
        found = first_problem(output.splitlines())
        if found is None:
            lines = [line for line in output.splitlines() if line.strip()]
            detail = f"last line: {lines[-1]}" if lines else "no output"
        else:
            detail = f"line {found[0]}: {found[1]}"
        raise ToolError(f"{name} on {subject} {reason}, {log_path} {detail}")
    return output


def first_problem(lines, tolerated=()):
    for number, line in enumerate(lines, 1):
        if PROBLEM.search(line) and line.rstrip() not in tolerated:
            return number, line.rstrip()
    return None


def refuse_problems(text, log_path, subject, tolerated=()):
    found = first_problem(text.splitlines(), tolerated)
    if found is not None:
        raise ToolError(f"{subject}: {log_path} line {found[0]}: {found[1]}")


def library_cells(library):
    names = set()
    with open(library, errors="replace") as handle:
        for line in handle:
            match = CELL.match(line)
            if match:
                names.add(match.group(1))
    return names


def count_instances(netlist):
    counts = {}
    with open(netlist, errors="replace") as handle:
        for line in handle:
            match = INSTANCE.match(line)
            if match and match.group(1) != "module":
                kind = match.group(1).lstrip("\\")
                counts[kind] = counts.get(kind, 0) + 1
    return counts


def read_check(libraries, log_path):
    if isinstance(libraries, (str, os.PathLike)):
        libraries = [libraries]
    libraries = [Path(library).resolve() for library in libraries]
    if not libraries:
        raise ToolError("read check was given no Liberty file")
    for library in libraries:
        if re.search(r"\s", str(library)):
            raise ToolError(f"{library}: path contains white space, which WORSTARC_LIBS cannot carry")
    script = project.find(READ_SCRIPT, ToolError)
    sta = find_tool("sta")
    subject = " ".join(str(library) for library in libraries)

    # read every library in one OpenSTA run
    environment = dict(os.environ, WORSTARC_LIBS=subject)
    command = [sta, "-no_init", "-no_splash", "-exit", script]
    output = run_tool(command, log_path, subject, environment=environment)

    # blame the library being read when a problem line appears
    current = None
    marker = None
    for number, line in enumerate(output.splitlines(), 1):
        reading = re.match(r"^reading library (\d+)$", line)
        if reading:
            current = libraries[int(reading.group(1)) - 1]
        elif PROBLEM.search(line):
            blamed = current if current is not None else subject
            raise ToolError(f"OpenSTA read of {blamed}: {log_path} line {number}: {line.rstrip()}")
        elif READ_MARKER.match(line):
            marker = int(READ_MARKER.match(line).group(1))

    if marker is None:
        raise ToolError(f"OpenSTA read of {subject}: {log_path} has no 'read N libraries' line")
    if marker != len(libraries):
        raise ToolError(f"OpenSTA read of {subject}: {log_path} reports {marker} libraries, expected {len(libraries)}")
    return marker


def map_check(library, run_folder, design=None):
    library = Path(library).resolve()
    run_folder = Path(run_folder)
    if not library.is_file():
        raise ToolError(f"{library}: Liberty file not found")
    if design is None:
        design = project.find(DESIGN, ToolError)
    if not Path(design).is_file():
        raise ToolError(f"{design}: design not found")

    # resolve the scripts here, because both tools run inside the run folder
    map_script = project.find(MAP_SCRIPT, ToolError)
    mapped_script = project.find(MAPPED_SCRIPT, ToolError)
    yosys = find_tool("yosys")
    sta = find_tool("sta")

    # clear the outputs of an earlier run
    run_folder.mkdir(parents=True, exist_ok=True)
    for name in ("cells.lib", "small.v", "mapped.v", "yosys.log", "yosys.out", "sta.log"):
        (run_folder / name).unlink(missing_ok=True)

    # Copy the inputs and date the Liberty copy ahead of the clock. Yosys
    # caches the converted library under TMPDIR by path and reuses it when the
    # cache is not older in whole seconds, which would map a rerun onto the
    # previous library.
    shutil.copyfile(library, run_folder / "cells.lib")
    shutil.copyfile(design, run_folder / "small.v")
    ahead = time.time() + 2
    os.utime(run_folder / "cells.lib", (ahead, ahead))

    # synthesise and map
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [yosys, "-q", "-l", "yosys.log", "-s", map_script]
    output = run_tool(command, run_folder / "yosys.out", library, cwd=run_folder, environment=environment)
    refuse_problems(output, run_folder / "yosys.out", f"Yosys mapping onto {library}", (ABC_NO_BUFFER,))
    log = run_folder / "yosys.log"
    if not log.is_file():
        raise ToolError(f"Yosys mapping onto {library}: {log} was not written")
    refuse_problems(log.read_text(errors="replace"), log, f"Yosys mapping onto {library}", (ABC_NO_BUFFER,))

    # check the mapped netlist against the library
    netlist = run_folder / "mapped.v"
    if not netlist.is_file():
        raise ToolError(f"Yosys mapping onto {library}: {netlist} was not written")
    counts = count_instances(netlist)
    foreign = sorted(set(counts) - library_cells(library))
    if foreign:
        raise ToolError(f"Yosys mapping onto {library}: {netlist} holds cells not in the library: {', '.join(foreign)}")
    if not counts:
        raise ToolError(f"Yosys mapping onto {library}: {netlist} holds no cell of the library")

    # time the mapped netlist
    command = [sta, "-no_init", "-no_splash", "-exit", mapped_script]
    output = run_tool(command, run_folder / "sta.log", library, cwd=run_folder)
    refuse_problems(output, run_folder / "sta.log", f"OpenSTA timing of {netlist} with {library}")
    timed = [MAPPED_MARKER.match(line) for line in output.splitlines()]
    timed = [match for match in timed if match]
    if not timed:
        raise ToolError(f"OpenSTA timing of {netlist} with {library}: {run_folder / 'sta.log'} has no 'timed small' line")
    if int(timed[-1].group(1)) != sum(counts.values()):
        raise ToolError(
            f"OpenSTA timing of {netlist} with {library}: linked {timed[-1].group(1)} cells, "
            f"the netlist holds {sum(counts.values())}"
        )
    return counts
