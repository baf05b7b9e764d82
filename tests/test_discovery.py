# Discovery tests

import os
from pathlib import Path

import pytest

from worstarc.kit import boolean
from worstarc.kit import kitlib
from worstarc.discovery.discover import discover, liberty_function
from worstarc.kit.netlist import NetlistError, kit_paths, read_cell

CASES = Path(__file__).parent / "cases" / "netlists"
BUILT = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_xor2_1"]
NINE = BUILT + ["sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_buf_8"]
ELEVEN = NINE + ["sg13g2_xnor2_1", "sg13g2_einvn_2"]


def kit_cell(name):
    return read_cell(name, *kit_paths(os.environ.get("PDK_ROOT", "/opt/pdk")))


@pytest.mark.parametrize("name", ELEVEN)
def test_function_equals_the_kit_truth_table(name):
    cell = kit_cell(name)
    found = discover(cell)
    pins, _ = kitlib.kit_cell("typ_1p20V_25C", name)
    for output in cell.outputs:
        print(f"{name} {output}: {found.functions[output]} (kit {pins[output]['function']})")
        ours = boolean.truth_table(found.functions[output], cell.inputs)
        kit = boolean.truth_table(pins[output]["function"], cell.inputs)
        floating = [v == "Z" for v in found.tables[output]]
        assert [o for o, f in zip(ours, floating) if not f] == [k for k, f in zip(kit, floating) if not f]
        if pins[output]["three_state"]:
            assert tuple(floating) == boolean.truth_table(pins[output]["three_state"], cell.inputs)
            assert found.three_state[output] == "TE_B"
        else:
            assert not any(floating)


C1_EXTRAS = ["C1->Y combinational when !A1&A2&!B1&B2", "C1->Y combinational when !A1&A2&B1&!B2",
             "C1->Y combinational when A1&!A2&!B1&B2", "C1->Y combinational when A1&!A2&B1&!B2"]


# the kit writes einvn_2's three-state arcs as three_state_enable_rise and three_state_disable_rise only
EXTRAS = {"sg13g2_a221oi_1": C1_EXTRAS,
          "sg13g2_einvn_2": ["TE_B->Z three_state_disable fall", "TE_B->Z three_state_enable fall"]}


@pytest.mark.parametrize("name", ELEVEN)
def test_every_kit_arc_and_when_is_found(name):
    found = discover(kit_cell(name))
    for corner in kitlib.CORNERS:
        findings = kitlib.compare(found, corner)
        print(f"{name} {corner}: {findings or 'no difference'}")
        assert not [f for f in findings if f[0] == "miss"]
        extras = sorted(f[1] for f in findings if f[0] == "extra")
        assert extras == EXTRAS.get(name, [])


def ebufn_against(monkeypatch, arcs, found=None):
    # ebufn_2's discovered arcs against a made-up kit cell holding arcs
    found = found or discover(kit_cell("sg13g2_ebufn_2"))
    pins, _ = kitlib.kit_cell("typ_1p20V_25C", "sg13g2_ebufn_2")
    monkeypatch.setattr(kitlib, "kit_cell", lambda corner, name: (pins, arcs))
    return sorted((kind, name, reason) for kind, name, reason in kitlib.compare(found, "typ_1p20V_25C"))


BOTH = [kitlib.KitArc("Z", "A", "combinational", "positive_unate", None),
        kitlib.KitArc("Z", "TE_B", "three_state_enable", "negative_unate", None),
        kitlib.KitArc("Z", "TE_B", "three_state_disable", "positive_unate", None)]


@pytest.mark.parametrize("kind, sense", [("three_state_enable", "negative_unate"),
                                         ("three_state_disable", "positive_unate")])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_one_edge_kit_group_is_one_edge_of_the_arc(monkeypatch, kind, sense, edge):
    print(f"{kind}_{edge} in the kit against ebufn_2's discovered {kind} arc")
    arcs = [a for a in BOTH if a.timing_type != kind] + [kitlib.KitArc("Z", "TE_B", f"{kind}_{edge}", sense, None)]
    findings = ebufn_against(monkeypatch, arcs)
    print(f"  {findings}")
    other = "fall" if edge == "rise" else "rise"
    assert [(k, n) for k, n, _ in findings] == [("extra", f"TE_B->Z {kind} {other}")]

    # both edges as two groups: nothing differs
    arcs += [kitlib.KitArc("Z", "TE_B", f"{kind}_{other}", sense, None)]
    assert ebufn_against(monkeypatch, arcs) == []


@pytest.mark.parametrize("kind, sense", [("three_state_enable", "positive_unate"),
                                         ("three_state_disable", "negative_unate")])
def test_a_one_edge_kit_group_of_the_wrong_sense_is_a_miss(monkeypatch, kind, sense):
    arcs = [a for a in BOTH if a.timing_type != kind] + [kitlib.KitArc("Z", "TE_B", f"{kind}_rise", sense, None),
                                                         kitlib.KitArc("Z", "TE_B", f"{kind}_fall", sense, None)]
    findings = ebufn_against(monkeypatch, arcs)
    print(findings)
    assert [(k, n) for k, n, _ in findings] == [("miss", f"TE_B->Z {kind}_fall"), ("miss", f"TE_B->Z {kind}_rise")]
    assert all(f"the kit {sense}" in reason for _, _, reason in findings)


def test_a_kit_edge_that_the_arc_never_drives_is_a_miss(monkeypatch):
    import dataclasses

    found = discover(kit_cell("sg13g2_ebufn_2"))
    enable = next(a for a in found.arcs if a.timing_type == "three_state_enable")
    # the enable arc without its state that drives 0, so it never falls
    only_high = dataclasses.replace(enable, cubes=[c for c in enable.cubes if c.level == 1])
    found = dataclasses.replace(found, arcs=[only_high if a is enable else a for a in found.arcs])
    arcs = BOTH[:1] + BOTH[2:] + [kitlib.KitArc("Z", "TE_B", "three_state_enable_rise", "negative_unate", None),
                                  kitlib.KitArc("Z", "TE_B", "three_state_enable_fall", "negative_unate", None)]
    findings = ebufn_against(monkeypatch, arcs, found)
    print(findings)
    assert findings == [("miss", "TE_B->Z three_state_enable_fall",
                         "discovery's three_state_enable arc never drives the output fall")]


def test_xor2_when_arcs_have_opposite_senses():
    found = discover(kit_cell("sg13g2_xor2_1"))
    arc = next(a for a in found.arcs if a.related_pin == "A")
    senses = {boolean.cube_text(c.when): c.sense for c in arc.cubes}
    print(senses)
    assert arc.timing_sense == "non_unate"
    assert senses == {"!B": "positive_unate", "B": "negative_unate"}


def test_a21oi_b1_keeps_three_cubes():
    # the A1 and A2 pull-ups conduct in parallel, so no side state of B1 is merged
    found = discover(kit_cell("sg13g2_a21oi_1"))
    arc = next(a for a in found.arcs if a.related_pin == "B1")
    assert sorted(boolean.cube_text(c.when) for c in arc.cubes) == ["!A1&!A2", "!A1&A2", "A1&!A2"]


def test_mux2_data_arcs_merge_into_one_cube():
    found = discover(kit_cell("sg13g2_mux2_1"))
    arc = next(a for a in found.arcs if a.related_pin == "A0")
    assert len(arc.cubes) == 1 and arc.cubes[0].when == {"S": 0} and len(arc.states) == 2


def test_fighting_networks_fail_with_the_state():
    cell = read_cell("fight", CASES / "fight.cdl", CASES / "fight.spice")
    with pytest.raises(NetlistError, match="fight: pull-up and pull-down of Y conduct together at A=0 B=1"):
        discover(cell)


@pytest.mark.parametrize("names, table, text", [
    (["A"], (True, False), "!A"),
    (["A", "B"], (False, True, True, False), "(A^B)"),
    (["A", "B"], (True, True, True, False), "!(A&B)"),
    (["A", "B"], (False, False, False, True), "A&B"),
])
def test_function_text(names, table, text):
    assert liberty_function(names, table) == text
    assert boolean.truth_table(text, names) == table


def test_a221oi_cubes():
    # two cubes of three states for each AND input (the fourth state has the other pair on), and
    # nine for C1, one for each side state where neither pair conducts
    found = discover(kit_cell("sg13g2_a221oi_1"))
    counts = {a.related_pin: len(a.cubes) for a in found.arcs}
    print(counts)
    assert counts == {"A1": 3, "A2": 3, "B1": 3, "B2": 3, "C1": 9}
    assert sum(len(a.states) for a in found.arcs) == 21
    assert all(a.conditional and a.timing_sense == "negative_unate" for a in found.arcs)


def test_ebufn_three_state_arcs():
    found = discover(kit_cell("sg13g2_ebufn_2"))
    arcs = {a.name: a for a in found.arcs}
    print({n: (a.timing_sense, [(c.when, c.level) for c in a.cubes]) for n, a in arcs.items()})
    assert sorted(arcs) == ["A->Z", "TE_B->Z(three_state_disable)", "TE_B->Z(three_state_enable)"]
    # A switches Z only while TE_B is low
    assert arcs["A->Z"].states == [{"TE_B": 0}] and arcs["A->Z"].timing_sense == "positive_unate"
    # TE_B falling enables and rising disables; A sets the level, so no when is needed
    enable, disable = arcs["TE_B->Z(three_state_enable)"], arcs["TE_B->Z(three_state_disable)"]
    assert enable.timing_sense == "negative_unate" and disable.timing_sense == "positive_unate"
    for arc in (enable, disable):
        assert sorted((c.when["A"], c.level) for c in arc.cubes) == [(0, 0), (1, 1)]
        assert not arc.conditional


def test_three_state_arc_with_two_states_at_one_level_is_conditional():
    from worstarc.discovery.discover import Arc, Cube
    cubes = [Cube({"A": 0, "B": 1}, "negative_unate", [{}], 0), Cube({"A": 1, "B": 0}, "negative_unate", [{}], 0),
             Cube({"A": 1, "B": 1}, "negative_unate", [{}], 1)]
    assert Arc("Z", "E", "three_state_enable", "negative_unate", cubes).conditional
    assert not Arc("Z", "E", "three_state_enable", "negative_unate", cubes[1:]).conditional
    assert Arc("Z", "E", "combinational", "negative_unate", cubes[1:]).conditional


def test_merge_rule_keeps_a_when_where_the_other_input_is_not_cut_off():
    # in the kit mux2 the other data input sits behind an off select device on both networks; in
    # this AOI mux its PMOS lies in parallel with the on select PMOS, in the path that pulls Y up
    cell = read_cell("mux_aoi", CASES / "mux_aoi.cdl", CASES / "mux_aoi.spice")
    found = discover(cell)
    assert found.functions["X"] == "(A0&!S)|(A1&S)"
    arc = next(a for a in found.arcs if a.related_pin == "A0")
    print([(boolean.cube_text(c.when), c.sense) for c in arc.cubes])
    assert sorted(boolean.cube_text(c.when) for c in arc.cubes) == ["!A1&!S", "A1&!S"]
    assert arc.conditional and arc.timing_sense == "positive_unate"


@pytest.mark.parametrize("name, message", [
    ("ebufn_no_enable_pmos", r"ebufn_no_enable_pmos\.spice:\d+: ebufn_no_enable_pmos: node net2 reaches "
                             r"only the source of XP3, so a device in series with it is missing"),
    ("ebufn_no_enable_inverter", r"ebufn_no_enable_inverter: gate net3 of N3 floats at A=0 TE_B=1"),
])
def test_garbled_three_state_netlist_fails(name, message):
    cell = read_cell(name, CASES / f"{name}.cdl", CASES / f"{name}.spice")
    with pytest.raises(NetlistError, match=message):
        discover(cell)


def dropped_pmos():
    cell = kit_cell("sg13g2_a221oi_1")
    cell.devices = [d for d in cell.devices if d.name != "P0"]
    return cell, discover(cell)


def test_dropped_pmos_is_a_miss_on_the_function():
    cell, found = dropped_pmos()
    findings = kitlib.compare(found, "typ_1p20V_25C")
    function = [f for f in findings if f[1] == "Y function"]
    print(function)
    assert function[0][0] == "miss"
    assert function[0][2].startswith("Y floats in 3 of 32 states where the kit drives 1; ")


def test_missing_when_and_wrong_sense_are_misses():
    found = discover(kit_cell("sg13g2_a21oi_1"))
    arc = next(a for a in found.arcs if a.related_pin == "B1")
    arc.cubes = [c for c in arc.cubes if c.when != {"A1": 0, "A2": 0}]
    other = next(a for a in found.arcs if a.related_pin == "A1")
    other.timing_sense = "positive_unate"
    misses = [f for f in kitlib.compare(found, "slow_1p08V_125C") if f[0] == "miss"]
    print(misses)
    assert any(f[1].startswith("B1->Y combinational when") and "no when arc" in f[2] for f in misses)
    assert ("miss", "A1->Y combinational", "sense positive_unate, the kit negative_unate") in misses
    assert len(misses) == 2


def test_discover_command_fails_on_a_miss_and_writes_both_reports(tmp_path, monkeypatch):
    from worstarc import cli
    monkeypatch.setattr(cli, "load", lambda name: dropped_pmos())
    summary = tmp_path / "summary.md"
    status = cli.main(["--build", str(tmp_path), "discover", "--cell", "sg13g2_a221oi_1",
                       "--summary", str(summary)])
    assert status == 1
    assert "Y floats in 3 of 32 states where the kit drives 1" in summary.read_text()
    assert "| sg13g2_a221oi_1 | miss | Y function |" in summary.read_text()
    assert "0 of them on the" not in summary.read_text()
    assert (tmp_path / "reports" / "discovery.md").exists()


def test_discover_command_names_an_unknown_cell(tmp_path, capsys):
    from worstarc import cli
    assert cli.main(["--build", str(tmp_path), "discover", "--cell", "nokit_inv_1"]) == 2
    assert "no subcircuit nokit_inv_1" in capsys.readouterr().err


@pytest.mark.parametrize("table, text", [
    ((False, None, None, None), "0"),
    ((None, True, None, True), "1"),
    ((False, True, None, False), "A&!B"),
])
def test_function_with_floating_states(table, text):
    from worstarc.discovery.discover import _function_with_dont_cares
    assert _function_with_dont_cares(["A", "B"], list(table)) == text
