# Playback case list tests

import re
from dataclasses import replace

import pytest

from worstarc import playback_cases
from worstarc.playback_cases import CaseError, check_cases, draw_cases, read_cases, write_cases

CORNER = "typ_1p20V_25C"
GROUP_A = ("cell_a", "Y", "A", "combinational", "")
GROUP_B = ("cell_a", "Y", "B", "combinational", "!A")
GROUP_ENABLE = ("cell_z", "Z", "EN", "three_state_enable", "A")

# own grid of every group and edge, no value repeated
GRIDS = {
    (GROUP_A, "rise"): ((0.01, 0.05, 0.2, 0.8), (0.001, 0.004, 0.016, 0.064)),
    (GROUP_A, "fall"): ((0.012, 0.06, 0.25), (0.0015, 0.006, 0.03)),
    (GROUP_B, "rise"): ((0.011, 0.07, 0.3, 1.1), (0.002, 0.009, 0.04)),
    (GROUP_B, "fall"): ((0.013, 0.09, 0.5), (0.0025, 0.011, 0.05, 0.12)),
    (GROUP_ENABLE, "rise"): ((0.014, 0.1, 0.6), (0.003, 0.02, 0.08)),
}


def numbers(values):
    return ", ".join(str(value) for value in values)


def table_text(edge, slews, loads):
    rows = ", ".join(f'"{numbers([0.1] * len(loads))}"' for _ in slews)
    return (f"        cell_{edge} (table_{len(slews)}x{len(loads)}) {{\n"
            f'          index_1 ("{numbers(slews)}");\n'
            f'          index_2 ("{numbers(loads)}");\n'
            f"          values ({rows});\n"
            f"        }}\n")


def liberty_text(grids):
    cells = {}
    for (group, edge), grid in grids.items():
        cells.setdefault(group[0], {}).setdefault(group, {})[edge] = grid
    text = 'library (madeup) {\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n'
    for cell, groups in cells.items():
        pin = next(iter(groups))[1]
        text += f"  cell ({cell}) {{\n    pin ({pin}) {{\n      direction : output;\n"
        for (_, _, related, timing_type, when), edges in groups.items():
            text += f'      timing () {{\n        related_pin : "{related}";\n'
            text += f"        timing_type : {timing_type};\n"
            if when:
                text += f'        when : "{when}";\n'
            for edge, (slews, loads) in edges.items():
                text += table_text(edge, slews, loads)
            text += "      }\n"
        text += "    }\n  }\n"
    return text + "}\n"


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "madeup.lib"
    path.write_text(liberty_text(GRIDS))
    return path


@pytest.fixture
def cases(library):
    return draw_cases({CORNER: library})


def share_on(axis, value):
    for low, high in zip(axis, axis[1:]):
        if low < value < high:
            return (value - low) / (high - low)
    return None


def at_share(axis, index, share):
    low, high = axis[index], axis[index + 1]
    return round(low + (high - low) * share, 7)


def written(tmp_path, cases):
    path = tmp_path / "playback.toml"
    write_cases(path, cases, playback_cases.SEED, "worstarc playback --draw")
    return path


def case_lines(path):
    """Line numbers of every [[case]] header, counting from 1."""
    return [number for number, line in enumerate(path.read_text().splitlines(), 1)
            if line == "[[case]]"]


def set_line(path, header, key, new):
    """Replace the key line of the case that starts at header; returns its line number."""
    lines = path.read_text().splitlines()
    for index in range(header, len(lines)):
        if lines[index].startswith(f"{key} ="):
            lines[index] = new
            path.write_text("\n".join(lines) + "\n")
            return index + 1
    raise AssertionError(f"no {key} after line {header}")


# draw

def test_draw_is_deterministic(library, tmp_path):
    first = draw_cases({CORNER: library})
    assert first == draw_cases({CORNER: library})
    assert first != draw_cases({CORNER: library}, seed=1)

    # change cell_z alone, which must leave the draw of cell_a as it was
    other = dict(GRIDS)
    other[(GROUP_ENABLE, "rise")] = ((0.015, 0.2, 0.7, 1.4), (0.0035, 0.03))
    changed = tmp_path / "changed.lib"
    changed.write_text(liberty_text(other))
    second = draw_cases({CORNER: changed})
    assert [case for case in first if case.cell == "cell_a"] == \
           [case for case in second if case.cell == "cell_a"]
    print(f"drew {len(first)} cases twice alike")


def test_draw_keeps_clear_of_grid(cases):
    for case in cases:
        slews, loads = GRIDS[(case.group, case.edge)]
        for axis, value in ((slews, case.slew), (loads, case.load)):
            share = share_on(axis, value)
            assert share is not None, case.name
            assert 0.1 <= share <= 0.9, case.name
            assert value == round(value, 7)
    print(f"{len(cases)} cases clear of the grid on both axes")


def test_draw_covers_every_group_and_edge(cases):
    counts = {}
    for case in cases:
        counts[(case.group, case.edge)] = counts.get((case.group, case.edge), 0) + 1
    assert counts == {key: 4 for key in GRIDS}

    names = [case.name for case in cases]
    assert len(set(names)) == len(names)
    assert f"{CORNER}/cell_a/A->Y/rise/1" in names
    assert f"{CORNER}/cell_a/B->Y@!A/fall/4" in names
    assert f"{CORNER}/cell_z/EN->Z(three_state_enable)@A/rise/2" in names
    assert not any(name.startswith(f"{CORNER}/cell_z/EN->Z(three_state_enable)@A/fall")
                   for name in names)


@pytest.mark.parametrize("seed", range(20))
def test_draw_reaches_last_intervals(library, seed):
    cases = draw_cases({CORNER: library}, seed=seed, per_edge=1)
    for cell in ("cell_a", "cell_z"):
        own = [case for case in cases if case.cell == cell]
        for index, axis in ((0, "slew"), (1, "load")):
            last = [case for case in own
                    if share_on(GRIDS[(case.group, case.edge)][index][-2:], getattr(case, axis))]
            assert last, f"{cell} {axis}"
    check_cases(cases, library, CORNER)


# write and read

def test_write_read_round_trip(cases, tmp_path):
    path = written(tmp_path, cases)
    lines = path.read_text().splitlines()
    assert "worstarc playback --draw" in lines[0] and str(playback_cases.SEED) in lines[0]
    assert lines[1].startswith("#")

    back = read_cases(path)
    assert back == cases
    assert [case.line for case in back] == case_lines(path)
    assert back[0].group == GROUP_A
    print(f"{len(back)} cases read back from {path.name}")


def test_read_fails_on_garbled_line(cases, tmp_path):
    path = written(tmp_path, cases)
    where = re.escape(str(path))
    line = set_line(path, case_lines(path)[1], "slew", "slew = = 0.3")
    with pytest.raises(CaseError, match=f"{where}:{line}:"):
        read_cases(path)


def test_read_fails_on_missing_key(cases, tmp_path):
    path = written(tmp_path, cases)
    where = re.escape(str(path))
    header = case_lines(path)[2]
    set_line(path, header, "load", "")
    with pytest.raises(CaseError, match=f"{where}:{header}: .*load"):
        read_cases(path)


def test_read_fails_on_bool_slew(cases, tmp_path):
    path = written(tmp_path, cases)
    where = re.escape(str(path))
    line = set_line(path, case_lines(path)[0], "slew", "slew = true")
    with pytest.raises(CaseError, match=f"{where}:{line}: 'slew' must be a number"):
        read_cases(path)


def test_read_fails_on_unknown_corner(cases, tmp_path):
    path = written(tmp_path, cases)
    where = re.escape(str(path))
    line = set_line(path, case_lines(path)[3], "corner", 'corner = "nokit_corner"')
    with pytest.raises(CaseError, match=f"{where}:{line}: unknown corner 'nokit_corner'"):
        read_cases(path)


def test_read_fails_on_duplicate_name(cases, tmp_path):
    path = written(tmp_path, cases)
    where = re.escape(str(path))
    headers = case_lines(path)
    line = set_line(path, headers[4], "name", f'name = "{cases[1].name}"')
    with pytest.raises(CaseError, match=f"{where}:{line}: .*already given at line {headers[1]}"):
        read_cases(path)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    (f"seed = {playback_cases.SEED}\n", "no \\[\\[case\\]\\] tables"),
    ('seed = 1\n\n[[case]]\nname = "x"\n', "lacks"),
])
def test_read_fails_on_empty_files(tmp_path, text, message):
    path = tmp_path / "playback.toml"
    where = re.escape(str(path))
    if text is not None:
        path.write_text(text)
    with pytest.raises(CaseError, match=f"{where}.*{message}"):
        read_cases(path)


# check against the library

def test_check_passes_drawn_cases(cases, library):
    grids = check_cases(cases, library, CORNER)
    assert all(grids[case] == GRIDS[(case.group, case.edge)] for case in cases)

    # cases of another corner count for nothing
    with pytest.raises(CaseError, match="slow_1p08V_125C/cell_a/A->Y rise has no playback case"):
        check_cases(cases, library, "slow_1p08V_125C")


def test_check_fails_on_unknown_cell(cases, library):
    cases = [replace(cases[0], cell="cell_q")] + cases[1:]
    with pytest.raises(CaseError, match="cell cell_q is not in"):
        check_cases(cases, library, CORNER)


def test_check_fails_on_group_without_case(cases, library):
    cases = [case for case in cases if (case.group, case.edge) != (GROUP_B, "fall")]
    with pytest.raises(CaseError, match="cell_a/B->Y@!A fall has no playback case"):
        check_cases(cases, library, CORNER)


@pytest.mark.parametrize("axis", ["slew", "load"])
def test_check_keeps_ten_percent(cases, library, axis):
    first = cases[0]
    grid = GRIDS[(first.group, first.edge)][0 if axis == "slew" else 1]
    last = len(grid) - 2
    for share in (0.11, 0.89):
        moved = [replace(first, **{axis: at_share(grid, last, share)})] + cases[1:]
        check_cases(moved, library, CORNER)
    for share, nearest in ((0.09, grid[-2]), (0.91, grid[-1])):
        moved = [replace(first, **{axis: at_share(grid, last, share)})] + cases[1:]
        with pytest.raises(CaseError, match=f"{first.name}: {axis} .* grid value {nearest}"):
            check_cases(moved, library, CORNER)
    print(f"{axis}: shares 0.11 and 0.89 pass, 0.09 and 0.91 fail")


@pytest.mark.parametrize("axis, scale", [("slew", 1.5), ("load", 0.5)])
def test_check_fails_outside_grid(cases, library, axis, scale):
    first = cases[0]
    grid = GRIDS[(first.group, first.edge)][0 if axis == "slew" else 1]
    value = grid[-1] * scale if scale > 1 else grid[0] * scale
    moved = [replace(first, **{axis: value})] + cases[1:]
    with pytest.raises(CaseError, match=f"{first.name}: {axis} .* outside the grid"):
        check_cases(moved, library, CORNER)
