# OpenSTA and Yosys check tests

import os
import shutil
import sys
from pathlib import Path

import pytest

from worstarc.kit import tools
from worstarc.kit.tools import ToolError, map_check, read_check

LIBERTY = Path(__file__).parent / "cases" / "liberty"
GOOD = LIBERTY / "cells.lib"
NO_XOR = LIBERTY / "no_xor.lib"
FIVE_CELLS = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_xor2_1"}


def fake_tool(folder, name, body):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(f"#!{sys.executable}\n{body}")
    path.chmod(0o755)
    return path


def link_tool(folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).symlink_to(shutil.which(name))


# read check

def test_good_library_reads(tmp_path):
    print("reading the good library")
    assert read_check([GOOD], tmp_path / "read.log") == 1
    assert "read 1 libraries" in (tmp_path / "read.log").read_text()


def test_two_libraries_read(tmp_path):
    print("reading two libraries in one run")
    assert read_check([GOOD, NO_XOR], tmp_path / "read.log") == 2


def test_truncated_library_fails(tmp_path):
    print("reading a library cut off inside a timing group")
    with pytest.raises(ToolError, match=r"truncated\.lib.*syntax error"):
        read_check([GOOD, LIBERTY / "truncated.lib"], tmp_path / "read.log")


def test_index_mismatch_fails_in_either_order(tmp_path):
    print("reading a library whose tables do not fit the template, both orders")
    bad = LIBERTY / "index_mismatch.lib"
    for libraries in ([GOOD, bad], [bad, GOOD]):
        with pytest.raises(ToolError) as caught:
            read_check(libraries, tmp_path / "read.log")
        message = str(caught.value)
        assert message.startswith(f"OpenSTA read of {bad}:")
        assert "Warning" in message and "axis has 3" in message


def test_crashing_library_fails(tmp_path):
    print("reading a library that crashes OpenSTA")
    with pytest.raises(ToolError, match=r"bad_function\.lib.*killed by signal"):
        read_check([LIBERTY / "bad_function.lib"], tmp_path / "read.log")


def test_missing_library_fails(tmp_path):
    print("reading a library that does not exist")
    absent = tmp_path / "absent.lib"
    with pytest.raises(ToolError, match=r"cannot read file .*absent\.lib"):
        read_check([absent], tmp_path / "read.log")


def test_empty_list_fails(tmp_path):
    print("reading no library at all")
    with pytest.raises(ToolError, match="no Liberty file"):
        read_check([], tmp_path / "read.log")


def test_path_with_space_fails(tmp_path):
    print("reading a library whose path holds a space")
    spaced = tmp_path / "two words"
    spaced.mkdir()
    shutil.copyfile(GOOD, spaced / "cells.lib")
    with pytest.raises(ToolError, match="white space"):
        read_check([spaced / "cells.lib"], tmp_path / "read.log")


def test_missing_sta_fails(tmp_path, monkeypatch):
    print("reading with sta missing from PATH")
    (tmp_path / "bin").mkdir()
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="sta not found on PATH"):
        read_check([GOOD], tmp_path / "read.log")


def test_missing_marker_fails(tmp_path, monkeypatch):
    print("reading with an sta that exits cleanly but prints no marker")
    fake_tool(tmp_path / "bin", "sta", "print('reading library 1')\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="no 'read N libraries' line"):
        read_check([GOOD], tmp_path / "read.log")


def test_wrong_count_fails(tmp_path, monkeypatch):
    print("reading with an sta that reports one library too few")
    fake_tool(tmp_path / "bin", "sta", "print('read 1 libraries')\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="reports 1 libraries, expected 2"):
        read_check([GOOD, NO_XOR], tmp_path / "read.log")


def test_time_out_fails(tmp_path, monkeypatch):
    print("reading with an sta that never finishes")
    fake_tool(tmp_path / "bin", "sta", "import time\ntime.sleep(60)\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setattr(tools, "TIMEOUT_SECONDS", 1)
    with pytest.raises(ToolError, match="timed out after 1 s"):
        read_check([GOOD], tmp_path / "read.log")


# map check

def test_good_library_maps(tmp_path):
    print("mapping the small design onto the good library")
    counts = map_check(GOOD, tmp_path / "map")
    print(f"mapped cells: {counts}")
    assert set(counts) == FIVE_CELLS
    assert "timed small with 5 cells" in (tmp_path / "map" / "sta.log").read_text()


def test_library_without_xor_maps(tmp_path):
    print("mapping onto a library without the XOR cell")
    counts = map_check(NO_XOR, tmp_path / "map")
    print(f"mapped cells: {counts}")

    # ABC builds the XOR from the remaining cells, so the mapping passes with more cells
    assert "sg13g2_xor2_1" not in counts
    assert set(counts) <= FIVE_CELLS
    assert sum(counts.values()) > 5


def test_rerun_in_same_folder_uses_new_library(tmp_path):
    print("mapping two libraries one after the other in one folder")
    assert "sg13g2_xor2_1" in map_check(GOOD, tmp_path / "map")
    assert "sg13g2_xor2_1" not in map_check(NO_XOR, tmp_path / "map")


def test_map_truncated_library_fails(tmp_path):
    print("mapping onto a truncated library")
    with pytest.raises(ToolError, match=r"yosys on .*truncated\.lib exited with status 1.*Syntax error in liberty"):
        map_check(LIBERTY / "truncated.lib", tmp_path / "map")


def test_map_missing_library_fails(tmp_path):
    print("mapping onto a library that does not exist")
    with pytest.raises(ToolError, match=r"absent\.lib: Liberty file not found"):
        map_check(tmp_path / "absent.lib", tmp_path / "map")


def test_design_mapped_to_nothing_fails(tmp_path):
    print("mapping a design that holds only a wire")
    design = tmp_path / "wire.v"
    design.write_text("module small (input a, output y);\n  assign y = a;\nendmodule\n")
    with pytest.raises(ToolError, match="holds no cell of the library"):
        map_check(GOOD, tmp_path / "map", design=design)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    print("mapping with yosys missing from PATH")
    link_tool(tmp_path / "bin", "sta")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="yosys not found on PATH"):
        map_check(GOOD, tmp_path / "map")


def test_missing_sta_for_mapping_fails(tmp_path, monkeypatch):
    print("mapping with sta missing from PATH")
    link_tool(tmp_path / "bin", "yosys")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="sta not found on PATH"):
        map_check(GOOD, tmp_path / "map")


def fake_yosys(folder, netlist, log="End of script.\n", sta=None):
    body = f"from pathlib import Path\nPath('yosys.log').write_text({log!r})\n"
    if netlist is not None:
        body += f"Path('mapped.v').write_text({netlist!r})\n"
    fake_tool(folder, "yosys", body)
    if sta is None:
        link_tool(folder, "sta")
    else:
        fake_tool(folder, "sta", f"print({sta!r})\n")


INVERTER = (
    "module \\small (a, y);\n  input a;\n  output y;\n"
    "  sg13g2_inv_1 _1_ (\n    .A(a),\n    .Y(y)\n  );\nendmodule\n"
)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    print("mapping with a yosys that writes no netlist")
    fake_yosys(tmp_path / "bin", None)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match=r"mapped\.v was not written"):
        map_check(GOOD, tmp_path / "map")


def test_yosys_warning_fails(tmp_path, monkeypatch):
    print("mapping with a yosys log that holds a warning")
    fake_yosys(tmp_path / "bin", None, "ok\nWarning: Wire small.\\parity is used but has no driver.\n")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match=r"yosys\.log line 2: Warning: Wire"):
        map_check(GOOD, tmp_path / "map")


def test_unmapped_cell_fails(tmp_path, monkeypatch):
    print("mapping with a netlist that keeps a generic gate")
    netlist = (
        "module \\small (a, b, y);\n  input a;\n  input b;\n  output y;\n"
        "  \\$_AND_ _1_ (\n    .A(a),\n    .B(b),\n    .Y(y)\n  );\nendmodule\n"
    )
    fake_yosys(tmp_path / "bin", netlist)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match=r"cells not in the library: \$_AND_"):
        map_check(GOOD, tmp_path / "map")


def test_netlist_with_bad_pin_fails_timing(tmp_path, monkeypatch):
    print("timing a netlist that connects a pin the cell does not have")
    netlist = (
        "module \\small (a, y);\n  input a;\n  output y;\n"
        "  sg13g2_inv_1 _1_ (\n    .A(a),\n    .Q(y)\n  );\nendmodule\n"
    )
    fake_yosys(tmp_path / "bin", netlist)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match=r"OpenSTA timing of .*sta\.log line \d+: (Warning|Error)"):
        map_check(GOOD, tmp_path / "map")


def test_timing_marker_missing_fails(tmp_path, monkeypatch):
    print("timing with an sta that prints no marker")
    fake_yosys(tmp_path / "bin", INVERTER, sta="done")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="has no 'timed small' line"):
        map_check(GOOD, tmp_path / "map")


def test_timing_count_one_over_fails(tmp_path, monkeypatch):
    print("timing with an sta that links one cell more than the netlist holds")
    fake_yosys(tmp_path / "bin", INVERTER, sta="timed small with 2 cells")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError, match="linked 2 cells, the netlist holds 1"):
        map_check(GOOD, tmp_path / "map")


def test_fake_tools_pass_when_consistent(tmp_path, monkeypatch):
    print("timing with an sta that agrees with the netlist")
    fake_yosys(tmp_path / "bin", INVERTER, sta="timed small with 1 cells")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    assert map_check(GOOD, tmp_path / "map") == {"sg13g2_inv_1": 1}


# log scan

def test_only_the_buffer_notice_is_tolerated():
    print("scanning ABC lines against the tolerated notice")
    tolerated = (tools.ABC_NO_BUFFER,)
    assert tools.first_problem([tools.ABC_NO_BUFFER], tolerated) is None
    scorr = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'
    assert tools.first_problem(["ok", scorr], tolerated) == (2, scorr)
    assert tools.first_problem([tools.ABC_NO_BUFFER, "ABC: Error: x"], tolerated) == (2, "ABC: Error: x")
    assert tools.first_problem([tools.ABC_NO_BUFFER]) == (1, tools.ABC_NO_BUFFER)
