# Discovery tests

import os
from pathlib import Path

import pytest

from worstarc import boolean, kitlib
from worstarc.discovery import discover, liberty_function
from worstarc.netlist import NetlistError, kit_paths, read_cell

CASES = Path(__file__).parent / "cases" / "netlists"
BUILT = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_xor2_1"]
NINE = BUILT + ["sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_buf_8"]


def kit_cell(name):
    return read_cell(name, *kit_paths(os.environ.get("PDK_ROOT", "/opt/pdk")))


@pytest.mark.parametrize("name", NINE)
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


@pytest.mark.parametrize("name", BUILT)
def test_every_kit_arc_and_when_is_found(name):
    found = discover(kit_cell(name))
    for corner in kitlib.CORNERS:
        findings = kitlib.compare(found, corner)
        print(f"{name} {corner}: {findings or 'no difference'}")
        assert not [f for f in findings if f[0] == "miss"]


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
