# Playback case list tests

import re
from dataclasses import replace

import pytest

from worstarc.playback import cases as playback_cases
from worstarc.playback.cases import (CaseError, check_cases, check_rc_cases, draw_cases, draw_rc_cases,
                                     read_cases, read_rc_cases, single_state_groups, write_cases)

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


# RC cases

RC_NETS = ["wire_e", "wire_a", "bus_100um", "wire_c", "wire_b", "wire_d"]
RC_SORTED = ["wire_a", "wire_b", "wire_c", "wire_d", "wire_e"]
SLEWS = (0.01, 0.05, 0.2, 0.8)
LOADS = (0.001, 0.004, 0.016)
RC_A = ("rc_a", "Y", "A", "combinational", "")
RC_B_LOW = ("rc_a", "Y", "B", "combinational", "!A")
RC_B_HIGH = ("rc_a", "Y", "B", "combinational", "A")
RC_B_DEFAULT = ("rc_a", "Y", "B", "combinational", "")
RC_ENABLE = ("rc_b", "Y", "EN", "three_state_enable", "")
RC_SINGLE = [(f"rc_{letter}", "Y", "A", "combinational", "") for letter in "bcdefg"]
RECEIVER_TEXT = ("  cell (sg13g2_inv_1) {\n    pin (A) {\n      direction : input;\n    }\n"
                 "    pin (Y) {\n      direction : output;\n    }\n  }\n")


def rc_liberty_text():
    grids = {}
    for group in [RC_A, RC_B_LOW, RC_B_HIGH, RC_B_DEFAULT] + RC_SINGLE[:1] + [RC_ENABLE] + RC_SINGLE[1:]:
        for edge in ("rise", "fall"):
            if group != RC_ENABLE or edge == "rise":
                grids[(group, edge)] = (SLEWS, LOADS)
    text = liberty_text(grids)
    return text[:-2] + RECEIVER_TEXT + "}\n"


@pytest.fixture
def rc_library(tmp_path):
    path = tmp_path / "rc.lib"
    path.write_text(rc_liberty_text())
    return path


@pytest.fixture
def rc_cases(rc_library):
    return draw_rc_cases({CORNER: rc_library}, RC_NETS)


def rc_written(tmp_path, cases, rc_cases):
    path = tmp_path / "playback.toml"
    write_cases(path, cases, playback_cases.SEED, "worstarc playback --draw", rc_cases=rc_cases)
    return path


def rc_lines(path):
    return [number for number, line in enumerate(path.read_text().splitlines(), 1)
            if line == "[[rc]]"]


def nets_of(rc_cases):
    found = {}
    for case in rc_cases:
        found.setdefault(case.cell, [])
        if case.net not in found[case.cell]:
            found[case.cell].append(case.net)
    return found


def test_rc_draw_is_deterministic(rc_library):
    first = draw_rc_cases({CORNER: rc_library}, RC_NETS)
    assert first == draw_rc_cases({CORNER: rc_library}, list(reversed(RC_NETS)))
    assert [case.slew for case in first] != \
           [case.slew for case in draw_rc_cases({CORNER: rc_library}, RC_NETS, seed=1)]

    names = [case.name for case in first]
    assert len(set(names)) == len(names)
    assert f"{CORNER}/rc_a/A->Y/rise/wire_a" in names
    assert f"{CORNER}/rc_a/B->Y@!A/fall/wire_b" in names
    assert all(case.receiver == "sg13g2_inv_1" and case.receiver_pin == "A" for case in first)
    print(f"drew {len(first)} RC cases twice alike")


def test_rc_rotation_counts(rc_cases):
    on_nets = nets_of(rc_cases)
    assert list(on_nets) == ["rc_a", "rc_b", "rc_c", "rc_d", "rc_e", "rc_f", "rc_g"]
    for number, (cell, chosen) in enumerate(on_nets.items()):
        assert chosen == [RC_SORTED[(3 * number + place) % 5] for place in range(3)], cell
    assert "bus_100um" not in {case.net for case in rc_cases}

    # both edges of one group on every pair
    for cell, chosen in on_nets.items():
        for net in chosen:
            pair = [case for case in rc_cases if (case.cell, case.net) == (cell, net)]
            assert [case.edge for case in pair] == ["rise", "fall"]
            assert pair[0].group == pair[1].group

    under = {net: sum(net in chosen for chosen in on_nets.values()) for net in RC_SORTED}
    assert under == {"wire_a": 5, "wire_b": 4, "wire_c": 4, "wire_d": 4, "wire_e": 4}
    print(f"cells under each net: {under}")


def test_rc_pinned_net(rc_library):
    # rc_b comes second, so the rotation gives it wire_d, wire_e and wire_a
    pinned = {"rc_b": "wire_b", "rc_c": "wire_c"}
    drawn = draw_rc_cases({CORNER: rc_library}, RC_NETS, pinned=pinned)
    on_nets = nets_of(drawn)
    assert on_nets["rc_b"] == ["wire_d", "wire_e", "wire_b"]
    assert on_nets["rc_c"] == ["wire_b", "wire_c", "wire_d"]
    check_rc_cases(drawn, rc_library, CORNER, RC_NETS, pinned=pinned)

    # check that the pinned net is held
    moved = [replace(case, net="wire_a") if (case.cell, case.net) == ("rc_b", "wire_b") else case
             for case in drawn]
    with pytest.raises(CaseError, match="rc_b is not on net wire_b"):
        check_rc_cases(moved, rc_library, CORNER, RC_NETS, pinned=pinned)

    # fail on a pin that is not a net or that starves another net
    with pytest.raises(CaseError, match="rc_c must be on net wire_q"):
        draw_rc_cases({CORNER: rc_library}, RC_NETS, pinned={"rc_c": "wire_q"})

    # top up a net that a pin starves, from the cells that can drive it
    starved = nets_of(draw_rc_cases({CORNER: rc_library}, RC_NETS, pinned={"rc_c": "wire_a"}))
    assert sum("wire_d" in chosen for chosen in starved.values()) >= 4
    print(f"rc_b is on {', '.join(on_nets['rc_b'])}")


def test_rc_draw_takes_single_state_groups(rc_library, rc_cases):
    eligible = single_state_groups(playback_cases.library_groups(rc_library))
    assert [group for group, _ in eligible["rc_a"]] == [RC_A, RC_B_LOW, RC_B_HIGH]
    assert [group for group, _ in eligible["rc_b"]] == [RC_SINGLE[0]]

    # rc_a is cell 0 and takes its groups in turn
    assert [case.group for case in rc_cases if case.cell == "rc_a"][::2] == \
           [RC_A, RC_B_LOW, RC_B_HIGH]
    assert not {case.group for case in rc_cases} & {RC_B_DEFAULT, RC_ENABLE}

    with pytest.raises(CaseError, match="is neither a combinational when group nor the group of an arc without when"):
        check_rc_cases(rc_cases[:2] + [replace(rc_cases[2], when="")] + rc_cases[3:], rc_library,
                       CORNER, RC_NETS)


def test_rc_slews_clear_of_grid(rc_cases):
    for case in rc_cases:
        share = share_on(SLEWS, case.slew)
        assert share is not None and 0.1 <= share <= 0.9, case.name
        assert case.slew == round(case.slew, 7)
    print(f"{len(rc_cases)} RC slews clear of the grid")


def test_lumped_cases_unchanged_by_rc(cases, rc_cases, tmp_path):
    lumped = written(tmp_path, cases).read_text()
    both = rc_written(tmp_path, cases, rc_cases)
    text = both.read_text()
    assert text.startswith(lumped)
    assert text[len(lumped):].count("\n[[rc]]\n") == len(rc_cases)
    assert "[[case]]" not in text[len(lumped):]
    assert read_cases(both) == cases
    print(f"{len(rc_cases)} RC tables follow {len(cases)} lumped ones unchanged")


def test_rc_write_read_round_trip(cases, rc_cases, tmp_path):
    path = rc_written(tmp_path, cases, rc_cases)
    back = read_rc_cases(path)
    assert back == rc_cases
    assert [case.line for case in back] == rc_lines(path)
    assert back[0].group == RC_A
    assert back[0].where == f"{path}:{rc_lines(path)[0]}: RC case {rc_cases[0].name}"

    # a file of lumped cases alone holds no RC cases
    assert read_rc_cases(written(tmp_path, cases)) == []
    print(f"{len(back)} RC cases read back from {path.name}")


def test_rc_only_file_needs_seed(rc_cases, tmp_path):
    path = rc_written(tmp_path, [], rc_cases)
    assert read_rc_cases(path) == rc_cases
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("seed")) + "\n")
    with pytest.raises(CaseError, match="seed must be a whole number"):
        read_rc_cases(path)


def test_rc_check_passes_drawn_cases(rc_cases, rc_library):
    grids = check_rc_cases(rc_cases, rc_library, CORNER, RC_NETS)
    assert set(grids) == set(rc_cases)
    assert check_rc_cases(rc_cases, rc_library, "slow_1p08V_125C", RC_NETS) == {}


def test_rc_check_fails_on_unknown_net(rc_cases, rc_library):
    moved = [replace(rc_cases[0], net="nokit_wire")] + rc_cases[1:]
    with pytest.raises(CaseError, match=f"{re.escape(rc_cases[0].name)}: unknown net nokit_wire"):
        check_rc_cases(moved, rc_library, CORNER, RC_NETS)


@pytest.mark.parametrize("change, message", [
    ({"receiver": "nokit_inv"}, "receiver nokit_inv is not in"),
    ({"receiver_pin": "Q"}, "receiver sg13g2_inv_1 has no pin Q"),
])
def test_rc_check_fails_on_unknown_receiver(rc_cases, rc_library, change, message):
    moved = rc_cases[:3] + [replace(rc_cases[3], **change)] + rc_cases[4:]
    with pytest.raises(CaseError, match=f"{re.escape(rc_cases[3].name)}: {message}"):
        check_rc_cases(moved, rc_library, CORNER, RC_NETS)


@pytest.mark.parametrize("change, message", [
    ({"cell": "rc_q"}, "cell rc_q is not in"),
    ({"related": "C"}, "rc.lib has no timing group rc_a/C->Y"),
    ({"slew": 0.0102}, "slew 0.0102 ns is 0.5 % of its interval"),
])
def test_rc_check_fails_on_bad_case(rc_cases, rc_library, change, message):
    moved = [replace(rc_cases[0], **change)] + rc_cases[1:]
    with pytest.raises(CaseError, match=f"{re.escape(rc_cases[0].name)}: .*{message}"):
        check_rc_cases(moved, rc_library, CORNER, RC_NETS)


def test_rc_check_holds_rotation(rc_cases, rc_library):
    # rc_b alone shares wire_d and wire_e with three other cells
    without = [case for case in rc_cases if case.cell != "rc_b"]
    with pytest.raises(CaseError, match=f"{CORNER}/rc_b is on 0 RC nets, fewer than 2"):
        check_rc_cases(without, rc_library, CORNER, RC_NETS)
    moved = [replace(case, cell="rc_c") if case.cell == "rc_b" and case.net != "wire_a" else case
             for case in rc_cases]
    with pytest.raises(CaseError, match="rc_b is on 1 RC nets"):
        check_rc_cases(moved, rc_library, CORNER, RC_NETS)
    fewer = [case for case in rc_cases if (case.cell, case.net) != ("rc_b", "wire_d")]
    with pytest.raises(CaseError, match="net wire_d is under 3 cells"):
        check_rc_cases(fewer, rc_library, CORNER, RC_NETS)


@pytest.mark.parametrize("key, new, message, shift", [
    ("net", 'nett = "wire_a"', "the RC case lacks net", None),
    ("net", 'net = "wire_a"\nnets = 2', "unknown RC case key 'nets'", 1),
    ("net", "net = = wire_a", "bad TOML", 0),
    ("slew", "slew = -0.2", "'slew' must be positive", 0),
    ("receiver", "receiver = 3", "'receiver' must be a string", 0),
    ("corner", 'corner = "nokit_corner"', "unknown corner 'nokit_corner'", 0),
])
def test_rc_read_fails_on_garbled_key(cases, rc_cases, tmp_path, key, new, message, shift):
    path = rc_written(tmp_path, cases, rc_cases)
    where = re.escape(str(path))
    header = rc_lines(path)[1]
    line = set_line(path, header, key, new)
    line = header if shift is None else line + shift
    with pytest.raises(CaseError, match=f"{where}:{line}: {message}"):
        read_rc_cases(path)

    # the lumped read fails alike, so playback stops on the same file
    with pytest.raises(CaseError, match=f"{where}:{line}:"):
        read_cases(path)


def test_rc_read_fails_on_missing_key_and_duplicate(cases, rc_cases, tmp_path):
    path = rc_written(tmp_path, cases, rc_cases)
    where = re.escape(str(path))
    headers = rc_lines(path)
    set_line(path, headers[2], "receiver_pin", "")
    with pytest.raises(CaseError, match=f"{where}:{headers[2]}: the RC case lacks receiver_pin"):
        read_rc_cases(path)

    path = rc_written(tmp_path, cases, rc_cases)
    line = set_line(path, headers[5], "name", f'name = "{rc_cases[1].name}"')
    with pytest.raises(CaseError, match=f"{where}:{line}: .*already given at line {headers[1]}"):
        read_rc_cases(path)


# the written draw

def test_written_rc_cases_cover_the_nets():
    rc_cases = read_rc_cases(playback_cases.CASES)
    names = playback_cases.rotation_nets(playback_cases.single_driver_nets())
    assert not set(names) & set(playback_cases.PROBE_NETS)
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        on_nets = nets_of([case for case in rc_cases if case.corner == corner])
        assert on_nets, corner
        assert all(len(chosen) >= 3 for chosen in on_nets.values()), corner
        for cell, net in playback_cases.PINNED.items():
            assert net in on_nets[cell], f"{corner}/{cell}"

        # a net is under four cells, or under every cell that can drive it where fewer can; the
        # three cells of drive 2 and more alone drive the 586 fF of ladder_2mm_400ff
        under = {net: sum(net in chosen for chosen in on_nets.values()) for net in names}
        assert min(under.values()) >= 3, f"{corner}: renew {playback_cases.CASES} ({under})"
        assert sum(count >= 4 for count in under.values()) == len(names) - 1, under
        print(f"{corner}: {sum(len(chosen) for chosen in on_nets.values())} cell and net pairs")


def test_probe_nets_stay_out_of_the_rotation():
    names = ["net_a", "net_b", "net_c", "net_d", *playback_cases.PROBE_NETS]
    rotation = playback_cases.rc_rotation(["cell_a", "cell_b", "cell_c"], names, pinned={})
    print(f"rotation over {', '.join(names)}: {rotation}")
    assert all(len(chosen) >= 3 and not set(chosen) & set(playback_cases.PROBE_NETS) for chosen in rotation.values())
    assert playback_cases.rotation_nets(names) == ["net_a", "net_b", "net_c", "net_d"]


def test_a_case_of_a_group_without_when_runs_on_each_when_group():
    from worstarc.playback.cases import Case, expand_default_cases

    grid = ((0.1, 1.0), (0.001, 0.1))
    groups = {("cell_a", "Y", "B", "combinational", "A"): {"rise": grid, "fall": grid},
              ("cell_a", "Y", "B", "combinational", "!A"): {"rise": grid},
              ("cell_a", "Y", "C", "combinational", ""): {"rise": grid, "fall": grid}}
    default = Case("typ_1p20V_25C/cell_a/B->Y/fall/1", "typ_1p20V_25C", "cell_a", "Y", "B", "combinational", "",
                   "fall", 0.5, 0.05)
    kept = [replace(default, related="C", name="typ_1p20V_25C/cell_a/C->Y/fall/1"),
            replace(default, when="A", name="typ_1p20V_25C/cell_a/B->Y@A/rise/1", edge="rise"),
            replace(default, corner="slow_1p08V_125C", name="slow_1p08V_125C/cell_a/B->Y/fall/1")]
    for order in ([default] + kept, kept + [default]):
        found = expand_default_cases(order, groups, "typ_1p20V_25C")
        print(f"expanded: {[case.name for case in found]}")
        assert set(found) - set(kept) == {replace(default, when="A", name=f"{default.name}@A")}
        assert len(found) == len(kept) + 1

    # both when groups hold the rise edge
    rising = replace(default, edge="rise", name="typ_1p20V_25C/cell_a/B->Y/rise/1")
    assert [case.when for case in expand_default_cases([rising], groups, "typ_1p20V_25C")] == ["A", "!A"]
