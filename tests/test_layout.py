# Package layout and install tests

import os
import shutil
import subprocess
import sys
import sysconfig
import venv
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
UPWARD = ROOT / "tests" / "cases" / "imports" / "kit_imports_playback.patch"


def copy_project(folder):
    shutil.copytree(ROOT / "worstarc", folder / "worstarc", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", folder / "pyproject.toml")
    return folder


def lint_imports(folder):
    command = Path(sys.executable).parent / "lint-imports"
    if not command.is_file():
        pytest.fail(f"{command}: lint-imports missing; install the package with pip install '.[test]'")

    # point PYTHONPATH at the copy so that its package is analysed and not the installed one
    environment = dict(os.environ, PYTHONPATH=str(folder))
    return subprocess.run([str(command), "--no-cache", "--no-logo", "pyproject.toml"], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=300)


def test_layers_contract_holds_on_the_tree(tmp_path):
    print("running lint-imports on a copy of the package")
    result = lint_imports(copy_project(tmp_path))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "1 kept, 0 broken" in result.stdout


def test_upward_import_breaks_the_layers_contract(tmp_path):
    print(f"applying {UPWARD.name} to a copy and running lint-imports")
    folder = copy_project(tmp_path)
    applied = subprocess.run(["git", "apply", str(UPWARD)], cwd=folder, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stderr
    result = lint_imports(folder)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "0 kept, 1 broken" in result.stdout
    assert "worstarc.kit.kitlib -> worstarc.playback.solver" in result.stdout


def test_console_script_runs_the_edited_source_without_a_reinstall(tmp_path):
    print("installing a copy of the project in editable mode into a new virtual environment")
    folder = copy_project(tmp_path / "project")
    environment_folder = tmp_path / "venv"
    venv.EnvBuilder(with_pip=True).create(environment_folder)
    python = environment_folder / "bin" / "python"

    # reach the dependencies of the running environment instead of installing them again
    site = subprocess.run([str(python), "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                          capture_output=True, text=True, check=True).stdout.strip()
    (Path(site) / "dependencies.pth").write_text(sysconfig.get_paths()["purelib"] + "\n")
    installed = subprocess.run([str(python), "-m", "pip", "install", "--quiet", "--no-deps", "-e", str(folder)],
                               capture_output=True, text=True, timeout=600)
    assert installed.returncode == 0, installed.stdout + installed.stderr

    # run the console script, edit the copy's source, and run it again
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    script = environment_folder / "bin" / "worstarc"

    def help_text():
        result = subprocess.run([str(script), "--help"], cwd=tmp_path, env=environment, capture_output=True,
                                text=True, timeout=120)
        assert result.returncode == 0, result.stderr
        return result.stdout

    assert "usage: worstarc" in help_text()
    cli = folder / "worstarc" / "cli.py"
    cli.write_text(cli.read_text().replace('ArgumentParser(prog="worstarc")',
                                           'ArgumentParser(prog="worstarc-edited")', 1))
    print("running the console script after the edit")
    assert "usage: worstarc-edited" in help_text()

    # the editable install builds outside the project, so build/ holds only the libraries
    assert not (folder / "build").exists()


def test_every_module_that_a_command_runs_exists():
    import importlib.util
    import re

    # gather python -m targets from the Makefile and the README
    named = set()
    for name in ("Makefile", "README.md"):
        text = (ROOT / name).read_text()
        named |= {(name, module) for module in re.findall(r"-m (worstarc[\w.]*)", text)}
    print(f"finding {len(named)} modules named by python -m in the Makefile and the README")
    assert {module for _, module in named} >= {"worstarc.cli", "worstarc.checks.paths", "worstarc.kit.pending"}
    missing = [f"{name}: {module}" for name, module in sorted(named) if importlib.util.find_spec(module) is None]
    assert not missing, missing
