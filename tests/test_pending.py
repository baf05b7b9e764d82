# Pending-list gate tests

import subprocess
import sys
from pathlib import Path

import pytest

from worstarc.kit.pending import PendingError, check, gate_rows, main, read_pending

CASES = Path(__file__).parent / "cases" / "pending"
ROOT = Path(__file__).parent.parent


def expect_error(path, *fragments):
    with pytest.raises(PendingError) as caught:
        check(path)
    message = str(caught.value)
    print(message)
    for fragment in fragments:
        assert fragment in message
    return message


def test_allowed_list_passes(capsys):
    rows = check(CASES / "allowed")
    assert len(rows) == 9
    assert gate_rows(rows) == []

    # every row is shown
    shown = capsys.readouterr().out
    for row in rows:
        assert row.key in shown
        assert row.reason in shown


def test_rows_keep_key_reason_and_line():
    rows = read_pending(CASES / "allowed")
    first = rows[0]
    assert first.key == "worstarc:liberty:sg13g2_xor2_1/slow_1p08V_125C/present"
    assert first.reason == "the xor2 slow corner is left out of the library"
    assert first.line == 3
    assert rows[-1].reason.startswith("tool:")


@pytest.mark.parametrize("case, key", [
    ("gate_arcs", "worstarc:arcs"),
    ("gate_arcs_item", "worstarc:arcs:sg13g2_xor2_1/A->X"),
    ("gate_reference", "worstarc:reference"),
    ("gate_reference_item", "worstarc:reference:typ_1p20V_25C/sg13g2_inv_1"),
    ("gate_median", "own:median"),
    ("gate_unseen", "own:unseen:sg13g2_a21oi_1"),
    ("gate_paths", "own:paths"),
    ("gate_playback", "own:playback:sg13g2_xor2_1"),
    ("gate_solver", "own:solver"),
    ("gate_receiver", "own:receiver:sg13g2_inv_1/A"),
    ("gate_ccs", "own:ccs:sg13g2_mux2_1"),
])
def test_each_gate_fails(case, key):
    path = CASES / case
    rows = read_pending(path)
    assert [row.key for row in gate_rows(rows)] == [key]
    expect_error(path, f"{path}:3:", key)


def test_gate_under_glob_name_fails():
    path = CASES / "gate_star_name"
    expect_error(path, f"{path}:3:", "worst*:arcs:sg13g2_inv_1/A->Y")


def test_bare_glob_covers_own_gates():
    path = CASES / "gate_star_own"
    expect_error(path, f"{path}:3:", "*:median")


def test_tool_reason_does_not_excuse_a_gate():
    path = CASES / "gate_tool_arcs"
    expect_error(path, f"{path}:3:", "worstarc:arcs", "tool:")


def test_gate_rows_are_all_listed(tmp_path):
    path = tmp_path / "pending"
    path.write_text("own:solver  not met\nown:part:report  not built\nworstarc:arcs  missing\n")
    message = expect_error(path, f"{path}:1:", f"{path}:3:")
    assert "own:part:report" not in message


def test_missing_file_fails(tmp_path):
    path = tmp_path / "pending"
    expect_error(path, str(path), "cannot read")


def test_row_without_reason_fails():
    path = CASES / "no_reason"
    expect_error(path, f"{path}:3:", "no reason")


def test_bad_key_fails():
    path = CASES / "bad_key"
    expect_error(path, f"{path}:3:", "#2")


def test_unknown_name_fails():
    path = CASES / "wrong_name"
    expect_error(path, f"{path}:1:", "nokit")


def test_duplicate_key_fails():
    path = CASES / "duplicate"
    expect_error(path, f"{path}:3:", "own:part:report", "line 1")


def test_tool_marker_without_reason_fails():
    path = CASES / "empty_tool"
    expect_error(path, f"{path}:1:", "worstarc:power")


@pytest.mark.parametrize("key", [
    "worstarc",
    "worstarc:",
    "worstarc::item",
    "worstarc:arcs:",
    "worstarc:ar*s",
    "own:median:a:b",
])
def test_garbled_keys_fail(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"own:ccs  not built\n{key}  some reason\n")
    with pytest.raises(PendingError) as caught:
        read_pending(path)
    print(caught.value)
    assert f"{path}:2:" in str(caught.value)


def test_undecodable_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"own:ccs  not built \xff\n")
    expect_error(path, str(path))


def test_empty_file_passes(capsys):
    assert check(CASES / "empty") == []
    assert "empty" in capsys.readouterr().out


def test_comments_only_pass():
    assert check(CASES / "comments_only") == []


def test_main_exit_codes(capsys):
    assert main([str(CASES / "allowed")]) == 0
    assert main([str(CASES / "empty")]) == 0
    assert main([str(CASES / "gate_solver")]) == 1
    assert main([str(CASES / "no_reason")]) == 1
    assert main([str(CASES / "absent")]) == 1
    errors = capsys.readouterr().err
    assert "own:solver" in errors
    assert "no reason" in errors
    assert "absent" in errors


def test_module_runs_from_the_command_line():
    for case, code in (("allowed", 0), ("gate_arcs", 1)):
        print(f"running python -m worstarc.kit.pending on {case}")
        result = subprocess.run([sys.executable, "-m", "worstarc.kit.pending", str(CASES / case)],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == code, result.stdout + result.stderr
        assert "worstarc:liberty:slow_1p08V_125C/present" in result.stdout


def test_omitted_arc_must_be_listed(capsys):
    print("an arc that the build left out passes only when the list names it")
    report = str(CASES / "build_omitted.json")
    assert main([str(CASES / "omitted_listed"), "--build-report", report]) == 0
    assert main([str(CASES / "empty"), "--build-report", report]) == 1
    assert "own:arc:sg13g2_xor2_1/typ_1p20V_25C/B->X is left out" in capsys.readouterr().err


def test_left_out_vectors_must_be_listed_by_arc(capsys):
    print("an arc whose vectors the build left out passes only when the list names it as own:ccs")
    report = str(CASES / "build_omitted.json")
    assert main([str(CASES / "vectors_only_arc"), "--build-report", report]) == 1
    err = capsys.readouterr().err
    assert "own:arc:sg13g2_xor2_1/typ_1p20V_25C/B->X is left out" in err
    assert "own:ccs" not in err
    rows = read_pending(CASES / "omitted_listed")
    assert gate_rows(rows) == []


def test_a_vector_row_that_the_build_does_not_leave_out_fails(capsys):
    print("an own:ccs row for an arc whose vectors were written would hide the read-back, so it fails")
    report = str(CASES / "build_omitted.json")
    assert main([str(CASES / "vectors_stale"), "--build-report", report]) == 1
    err = capsys.readouterr().err
    assert "line 3: own:ccs:sg13g2_xor2_1/typ_1p20V_25C/A->X stands in the pending list" in err
    assert "slow_1p08V_125C/A->X" not in err


@pytest.mark.parametrize("key", ["own:ccs:sg13g2_xor2_1/typ_1p20V_25C", "own:ccs:sg13g2_xor2_1/*/A->X",
                                 "own:ccs:sg13g2_xor2_1"])
def test_a_vector_row_not_naming_one_arc_is_a_gate(tmp_path, key):
    path = tmp_path / "pending"
    path.write_text(f"{key}  vectors\n")
    assert [row.key for row in gate_rows(read_pending(path))] == [key]


@pytest.mark.parametrize("report", ["build_garbled.json", "build_absent.json", "omitted_listed"])
def test_unreadable_build_report_fails(capsys, report):
    print(f"build report {report} cannot be read")
    assert main([str(CASES / "empty"), "--build-report", str(CASES / report)]) == 1
    assert report in capsys.readouterr().err


def test_tool_row_narrowed_to_one_cell_passes(capsys):
    path = CASES / "tool_arcs_cell"
    assert main([str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "NOTE: worstarc:arcs:sg13g2_ebufn_2/* stands open because the sign-off command" in out


@pytest.mark.parametrize("case, key", [("gate_tool_arcs_star", "worstarc:arcs:*"),
                                       ("gate_tool_own", "own:paths:named")])
def test_tool_reason_over_every_item_or_an_own_gate_fails(case, key):
    path = CASES / case
    expect_error(path, f"{path}:3:", key)


def test_left_out_pin_receiver_group_must_be_listed(tmp_path, capsys):
    print("a pin whose pin-level receiver group the build left out passes only when the list names it")
    import json

    line = "A rising, pin-level: receiver 2 at slew 0.3 ns: table 3.5 fF, ngspice 4 fF (12.5 %)"
    report = tmp_path / "build.json"
    report.write_text(json.dumps({"corners": {"typ_1p20V_25C": {"jobs": {"sg13g2_inv_1": {
        "omitted": {"A(receiver)": [line]}, "vectors_omitted": {}}}}}}))
    key = "own:arc:sg13g2_inv_1/typ_1p20V_25C/A(receiver)"
    assert main([str(CASES / "empty"), "--build-report", str(report)]) == 1
    assert f"{key} is left out" in capsys.readouterr().err
    listed = tmp_path / "pending"
    listed.write_text(f"{key}  capacitance 2 of A rising misses by 12.5 % at slew 0.3 ns\n")
    assert gate_rows(read_pending(listed)) == []
    assert main([str(listed), "--build-report", str(report)]) == 0


def test_every_kit_cell_is_built_or_named_by_one_part_row():
    import re

    from worstarc.cli import CELLS
    from worstarc.kit.ngspice import pdk_root
    from worstarc.kit.netlist import kit_paths

    print("holding the kit's cells to the library and the own:part rows of signoff/pending")
    cdl, _ = kit_paths(pdk_root())
    kit = set(re.findall(r"^\.subckt\s+(\S+)", cdl.read_text(), re.M | re.I))
    assert len(kit) > len(CELLS)
    rows = read_pending(ROOT / "signoff" / "pending")
    assert {"own:part:sequential", "own:part:ecsm", "own:part:kit-cells"} <= {row.key for row in rows}

    # name each cell on one part row at most
    named = {}
    for row in rows:
        if row.key.startswith("own:part:"):
            for cell in re.findall(r"\bsg13g2_\w+", row.reason):
                assert cell not in named, f"{cell} is named by {named[cell]} and {row.key}"
                named[cell] = row.key
    assert set(CELLS).isdisjoint(named), "a built cell stands on a part row"
    assert set(named) <= kit, f"not kit cells: {sorted(set(named) - kit)}"
    assert kit == set(CELLS) | set(named), f"missing: {sorted(kit - set(CELLS) - set(named))}"
