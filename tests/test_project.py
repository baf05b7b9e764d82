# Project root tests

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from worstarc.kit import project
from worstarc.kit.project import ProjectError
from worstarc.kit.tools import ToolError

ROOT = Path(__file__).resolve().parent.parent
NETS = ROOT / "tests" / "cases" / "nets"


def console_script():
    # the script sits beside the interpreter of the virtual environment, which is not resolved
    path = Path(sys.executable).parent / "worstarc"
    if not path.is_file():
        pytest.fail(f"{path}: console script missing; install the package with pip install '.[test]'")
    return path


def run_installed(arguments, folder):
    # drop PYTHONPATH so that the installed package runs and not the source tree
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    return subprocess.run([str(console_script()), *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_installed_script_lists_the_net_cases_from_the_project_root():
    print("listing the solver check's net cases with the installed script from the project root")
    result = run_installed(["check", "solver", "--list"], ROOT)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    listed = [Path(line.strip()) for line in result.stdout.splitlines()[1:]]
    assert listed == sorted(NETS.glob("*.toml"))
    assert result.stdout.splitlines()[0] == (f"check solver: {len(listed)} net cases at "
                                             "typ_1p20V_25C, slow_1p08V_125C")


def test_installed_script_outside_the_project_names_the_folder(tmp_path):
    print("running the installed script's solver check from a folder without tests/cases")
    result = run_installed(["check", "solver", "--list"], tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 2
    assert result.stdout == ""
    assert f"{tmp_path}: no tests/cases/nets here; run worstarc from the project root" in result.stderr


def test_find_gives_the_path_below_the_current_folder(tmp_path, monkeypatch):
    print("finding a project file below the current folder")
    (tmp_path / "sta").mkdir()
    (tmp_path / "sta" / "read.tcl").write_text("exit\n")
    monkeypatch.chdir(tmp_path)
    assert project.find(Path("sta") / "read.tcl") == tmp_path / "sta" / "read.tcl"


def test_find_of_a_missing_file_fails_with_the_folder(tmp_path, monkeypatch):
    print("finding a project file that the current folder does not hold")
    (tmp_path / "sta").mkdir()
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ProjectError, match=rf"^{re.escape(str(tmp_path))}: no sta/read\.tcl here"):
        project.find(Path("sta") / "read.tcl")
    with pytest.raises(ToolError, match=r"no sta/mapped\.tcl here"):
        project.find("sta/mapped.tcl", ToolError)


def test_checks_outside_the_project_name_the_folder(tmp_path, monkeypatch):
    from worstarc.playback import linear
    from worstarc.checks import paths
    from worstarc.kit import tools

    print("running the read, map, paths and solver checks from a folder without project files")
    liberty = ROOT / "tests" / "cases" / "liberty" / "cells.lib"
    monkeypatch.chdir(tmp_path)
    with pytest.raises(ToolError, match=rf"^{re.escape(str(tmp_path))}: no sta/read\.tcl here"):
        tools.read_check([liberty], tmp_path / "read.log")
    with pytest.raises(ToolError, match=r"no tests/cases/designs/small\.v here"):
        tools.map_check(liberty, tmp_path / "map")
    with pytest.raises(linear.LinearError, match=r"no tests/cases/nets here"):
        linear.solver_command(tmp_path / "build", ["typ_1p20V_25C"], log=lambda line: None)
    assert paths.run_paths({"typ_1p20V_25C": liberty}, tmp_path / "build", log=lambda *a: None) == 1
    assert f"{tmp_path}: no sta/paths.tcl here" in (tmp_path / "build" / "reports" / "paths.md").read_text()
