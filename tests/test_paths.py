# Whole path check tests

import re
import shutil
from pathlib import Path

import numpy
import pytest

from worstarc.kit import kitlib
from worstarc.kit import nets
from worstarc.checks import paths
from worstarc.kit import ngspice as spice
from worstarc.kit import tools
from worstarc.checks.paths import PathError, Row

CASES = Path(__file__).parent / "cases"
NETS = CASES / "nets"
PATHS = CASES / "paths"
LIBERTY = CASES / "liberty" / "cells.lib"
TYPICAL = kitlib.CORNERS["typ_1p20V_25C"]

STA_OUTPUT = """\
point rise in 0.000000
point rise u4/Y 0.310000
delay rise fall 0.310000
point fall in 0.000000
point fall u4/Y 0.290000
delay fall rise 0.290000
timed fanout
"""


def row(name, sta, spice):
    return Row(name, "typ_1p20V_25C", "rise", "fall", sta, spice)


def sections(text):
    """SPEF *CAP and *RES figures of the single net in text."""
    found = {"*CAP": [], "*RES": []}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in found:
            current = words[0]
        elif words and words[0].startswith("*"):
            current = None
        elif current and words:
            found[current].append(float(words[-1]))
    return found


# comparison

def test_bound_just_past_in_both_signs():
    print("comparing delays just past 10 % high and low")
    assert paths.misses_bound(1.1001, 1.0)
    assert paths.misses_bound(0.8999, 1.0)


def test_bound_just_inside_in_both_signs():
    print("comparing delays just inside 10 % high and low")
    assert not paths.misses_bound(1.0999, 1.0)
    assert not paths.misses_bound(0.9001, 1.0)


def test_error_is_relative_to_ngspice():
    print("checking the sign and base of the error")
    assert paths.percent_error(1.5, 1.0) == pytest.approx(50.0)
    assert paths.percent_error(0.5, 1.0) == pytest.approx(-50.0)
    with pytest.raises(PathError, match="not positive"):
        paths.percent_error(1.0, 0.0)


def test_worst_path_in_both_orders():
    print("picking the worst path from two orders")
    small, large = row("small", 1.04, 1.0), row("large", 0.93, 1.0)
    assert paths.worst([small, large]) is large
    assert paths.worst([large, small]) is large


def test_worst_of_nothing_fails():
    print("picking the worst of no path")
    with pytest.raises(PathError, match="no path"):
        paths.worst([])


def test_sdf_delays_just_past_and_inside():
    print("comparing SPEF and SDF delays around the tolerance")
    first = paths.parse_sta(STA_OUTPUT, "sta.log", "fanout")
    inside = paths.parse_sta(STA_OUTPUT.replace("delay rise fall 0.310000", "delay rise fall 0.310009"),
                             "sta_sdf.log", "fanout")
    paths.same_delays(first, inside, "case")
    paths.same_delays(inside, first, "case")
    past = paths.parse_sta(STA_OUTPUT.replace("delay fall rise 0.290000", "delay fall rise 0.290011"),
                           "sta_sdf.log", "fanout")
    for one, other in ((first, past), (past, first)):
        with pytest.raises(PathError, match="input fall"):
            paths.same_delays(one, other, "case")
    swapped = paths.parse_sta(STA_OUTPUT.replace("delay rise fall", "delay rise rise"),
                              "sta_sdf.log", "fanout")
    with pytest.raises(PathError, match="to a fall from SPEF"):
        paths.same_delays(first, swapped, "case")


def test_step_count_just_past_the_limit():
    print("checking the transient step limit")
    paths.check_steps(paths.MAX_STEPS * paths.MAX_STEP * 0.999, paths.MAX_STEP, "case")
    with pytest.raises(PathError, match="more than"):
        paths.check_steps(paths.MAX_STEPS * paths.MAX_STEP * 1.001, paths.MAX_STEP, "case")


# OpenSTA output

def test_good_output_parses():
    print("parsing a good OpenSTA output")
    result = paths.parse_sta(STA_OUTPUT, "sta.log", "fanout")
    assert result.delays == {"rise": ("fall", 0.31), "fall": ("rise", 0.29)}
    assert result.points["rise"][-1] == ("u4/Y", 0.31)


@pytest.mark.parametrize("broken, message", [
    (STA_OUTPUT.replace("delay rise fall 0.310000", "delay rise fall"), "cannot read"),
    (STA_OUTPUT.replace("delay rise fall 0.310000", "delay rise fall 0.31x"), "cannot read"),
    (STA_OUTPUT.replace("delay fall rise 0.290000", "delay fall rise nan"), "cannot read"),
    (STA_OUTPUT.replace("point fall u4/Y 0.290000", "point fall u4/Y"), "cannot read"),
    (STA_OUTPUT.replace("delay fall rise 0.290000\n", ""), "no delay for a fall"),
    (STA_OUTPUT + "delay rise fall 0.320000\n", "second delay"),
    (STA_OUTPUT.replace("timed fanout\n", ""), "no 'timed fanout'"),
    (STA_OUTPUT + "Warning: pin u4/A not found\n", "Warning"),
    (STA_OUTPUT.replace("timed fanout", "Error: 2 paths from rise at in to out"), "Error: 2 paths"),
    ("", "no delay"),
])
def test_garbled_output_fails(broken, message):
    print(f"parsing an OpenSTA output that should fail with '{message}'")
    with pytest.raises(PathError, match=message):
        paths.parse_sta(broken, "sta.log", "fanout")


def test_missing_opensta_fails(tmp_path, monkeypatch):
    print("timing with no sta on PATH")
    design = paths.build_design(paths.read_path(PATHS / "fanout.toml"))
    (tmp_path / "path.spef").write_text(paths.spef_text(design))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(PathError, match="sta not found"):
        paths.sta_check(design, LIBERTY, tmp_path, paths.CALCULATOR)


# net and path cases

def test_missing_net_case_fails():
    print("reading a path whose net case is missing")
    case = PATHS / "bad" / "missing_net.toml"
    with pytest.raises(PathError, match=rf"{re.escape(str(case))}:14: net n1: .*absent\.toml: cannot read"):
        paths.read_path(case)


def test_missing_net_file_fails(tmp_path):
    print("reading a net case that does not exist")
    with pytest.raises(nets.NetError, match=r"absent\.toml: cannot read the net case"):
        nets.read_net(tmp_path / "absent.toml")


@pytest.mark.parametrize("name, message", [
    ("unknown_kind", ":2: kind is 'tree'"),
    ("negative", ":3: 'length_um' must be positive"),
    ("missing_key", ": a pi net needs 'far_ff'"),
    ("fractional", ":4: 'segments' must be a whole number"),
    ("garbled", ": Invalid value (at line 4"),
    ("text_value", ":3: 'ohm' must be a number"),
    ("fractional_receivers", ":8: 'receivers' must be a whole number, not 1.5"),
    ("zero_receivers", ":5: 'receivers' must be positive, not 0"),
    ("receivers_without_pin", ":7: 3 receivers need a pin_ohm"),
])
def test_bad_net_case_fails(name, message):
    print(f"reading the bad net case {name}")
    path = NETS / "bad" / f"{name}.toml"
    with pytest.raises(nets.NetError) as caught:
        nets.read_net(path)
    assert str(caught.value).startswith(f"{path}{message}")


@pytest.mark.parametrize("name, message", [
    ("no_case", "side input low has no case value"),
    ("port_net", "net out is a port"),
    ("garbled", r"garbled\.v:9: expected '\)', found ','"),
    ("shared_inverters", r"net shared has 2 drivers, and u1/Y is not a three-state output"),
    ("bus_without_pin", r"short\.toml: net shared has 2 drivers, which needs a pin_ohm"),
    ("bad_edges", r"bad_edges\.toml:16: 'output_edges' must give the output edge"),
    ("bus_unnamed_net", r"bus\.v:3: net shared has 2 drivers"),
    ("stage_bound", r"stage_bound\.toml:13: the stage bound_percent must be above 0 and at most 10, not 12\.5"),
    ("stage_pin", r"stage_pin\.toml:13: the stage pin must be instance/pin, not 'u1'"),
    ("stage_input", r"stage_input\.toml: stage pin u2/A is not an output pin of receiver_pair"),
    ("stage_keys", r"stage_keys\.toml:13: 'stage' must give pin and bound_percent"),
])
def test_bad_path_case_fails(name, message):
    print(f"reading the bad path case {name}")
    with pytest.raises(PathError, match=message):
        paths.build_design(paths.read_path(PATHS / "bad" / f"{name}.toml"))


def test_every_path_case_builds():
    print("reading every path case and its netlist")
    cases = sorted(PATHS.glob("*.toml"))
    assert [case.stem for case in cases] == ["adder_carry", "adder_sum", "bus", "chain", "compare", "fanout",
                                             "fo4_chain_20ps", "fo4_chain_300ps", "heavy80_chain_300ps",
                                             "heavy_chain_20ps", "heavy_chain_300ps", "long_wire", "metal1_select",
                                             "named", "receiver_pair", "three_state"]
    ladders = set()
    for path in cases:
        design = paths.build_design(paths.read_path(path))
        ladders |= {net.name for net in design.case.nets.values()}
    assert "ladder_1mm" in ladders


@pytest.mark.parametrize("fanout, name, case", [(20, "heavy_chain", "heavy_chain_20ps"),
                                                 (80, "heavy80_chain", "heavy80_chain_300ps")])
def test_heavy_chain_netlists_are_their_generators(fanout, name, case):
    print(f"{name}.v is what heavy_chain.py writes, with {fanout} inv_1 behind each side receiver")
    import runpy

    generator = runpy.run_path(str(PATHS / "heavy_chain.py"))
    assert generator["netlist"](fanout) == (PATHS / f"{name}.v").read_text()
    design = paths.build_design(paths.read_path(PATHS / f"{case}.toml"))
    cells = [instance.cell for instance in design.module.instances]
    assert len(cells) == 8 + 7 * 3 * (fanout + 1)
    assert cells.count("sg13g2_inv_1") == 3 + 7 * 3 * (fanout + 1)
    receivers = [i for i in design.module.instances if i.name.startswith("g") and i.pins["A"] == "f1_1"]
    assert len(receivers) == fanout


def test_ngspice_words_are_not_bare_nodes():
    print("the comparator's ports gt and eq, words of ngspice expressions, take nodes n_gt and n_eq")
    design = paths.build_design(paths.read_path(PATHS / "compare.toml"))
    assert design.nodes["gt"] == "n_gt" and design.nodes["eq"] == "n_eq"
    words = {"gt", "lt", "ge", "le", "eq", "ne", "and", "or", "not"}
    assert not words & set(design.nodes.values())


def test_mapped_designs_name_their_generator():
    for name in ("adder", "compare"):
        first = (PATHS / f"{name}_mapped.v").read_text().splitlines()[0]
        assert first.startswith(f"// Generated by make path-designs from tests/cases/designs/{name}.v")


@pytest.mark.parametrize("error", [2.0001, -2.0001])
def test_stage_bound_just_past_in_both_signs(error):
    print(f"a stage row {error:+} % off its 2 % bound misses, one just inside does not")
    assert Row("pair", "typ_1p20V_25C", "rise", "fall", 1 + error / 100, 1.0, 2.0, "u1/Y").misses
    inside = error - 0.0002 if error > 0 else error + 0.0002
    assert not Row("pair", "typ_1p20V_25C", "rise", "fall", 1 + inside / 100, 1.0, 2.0, "u1/Y").misses
    assert paths.stage_failures([Row("pair", "typ_1p20V_25C", "rise", "fall", 1 + error / 100, 1.0, 2.0, "u1/Y")])


def test_pair_without_wires_runs_its_stage(tmp_path):
    print("the receiver pair with a stage at u1/Y has no wire and no SPEF; its driver stage is timed on its own")
    case = tmp_path / "pair_stage.toml"
    text = (PATHS / "receiver_pair.toml").read_text()
    case.write_text(text.replace('verilog = "receiver_pair.v"', f'verilog = "{PATHS / "receiver_pair.v"}"')
                    + '\n[stage]\npin = "u1/Y"\nbound_percent = 2.0\n')
    timings = {paths.CALCULATOR: (LIBERTY, paths.CALCULATOR)}
    job = paths.run_job(paths.read_path(case, NETS), TYPICAL, timings, tmp_path / "run")
    stage = job.stage_rows[paths.CALCULATOR]
    assert [(r.input_edge, r.output_edge, r.stage, r.bound) for r in stage] == \
        [("rise", "fall", "u1/Y", 2.0), ("fall", "rise", "u1/Y", 2.0)]
    for row in stage:
        print(f"  input {row.input_edge}: OpenSTA {row.sta:.4f} ns, ngspice {row.spice:.4f} ns")
        assert 0 < row.spice < job.rows[paths.CALCULATOR][0].spice
    assert not (tmp_path / "run" / paths.CALCULATOR / "path.spef").exists()


def test_stage_pin_off_the_path_fails(tmp_path):
    print("fanout's off-path receiver u3 drives tap, so a stage at u3/Y is not on the timed path")
    case = tmp_path / "fanout_stage.toml"
    text = (PATHS / "fanout.toml").read_text().replace('verilog = "fanout.v"', f'verilog = "{PATHS / "fanout.v"}"')
    case.write_text(text + '\n[stage]\npin = "u3/Y"\nbound_percent = 2.0\n')
    timings = {paths.CALCULATOR: (LIBERTY, paths.CALCULATOR)}
    with pytest.raises(PathError, match=r"stage u3/Y: OpenSTA's path passes the pin 0 times, not once"):
        paths.run_job(paths.read_path(case, NETS), TYPICAL, timings, tmp_path / "run")


# SPEF and wire figures

@pytest.mark.parametrize("layer, lengths", [
    ("Metal1", {"metal1_1500um": 1500}),
    ("Metal2", {"ladder_200um": 200, "ladder_1mm": 1000, "ladder_2mm": 2000, "fanout_200um": 200,
                "pi_300um": 300, "bus_100um": 100}),
])
def test_wire_figures_match_the_lef(layer, lengths):
    print(f"deriving the {layer} figures from the technology LEF")
    lef = kitlib.kit_folder() / "lef" / "sg13g2_tech.lef"
    text = lef.read_text()
    block = re.search(rf"^LAYER {layer}\n(.*?)^END {layer}", text, re.S | re.M)
    assert block, f"{lef} has no {layer} layer"
    figures = {key: float(re.search(rf"^\s*{key}\s+(?:RPERSQ|CPERSQDIST)?\s*([-\d.E]+)\s*;",
                                    block.group(1), re.M).group(1))
               for key in ("WIDTH", "RESISTANCE", "CAPACITANCE", "EDGECAPACITANCE")}
    ohm_per_um = figures["RESISTANCE"] / figures["WIDTH"]
    ff_per_um = (figures["CAPACITANCE"] * figures["WIDTH"] + 2 * figures["EDGECAPACITANCE"]) * 1e3
    for name, length in lengths.items():
        wire = nets.read_net(NETS / f"{name}.toml")
        assert wire.total_ohm / length == pytest.approx(ohm_per_um, rel=0.01)
        assert wire.total_ff / length == pytest.approx(ff_per_um, rel=0.01)


def test_spef_ladder_totals_by_hand():
    print("summing the SPEF of the 1 mm ladder")
    text = nets.spef_net(nets.read_net(NETS / "ladder_1mm.toml"), "n3", "u3:Y", ["u4:A"])
    found = sections(text)

    # sum 1000 um at 0.515 ohm/um and 0.093 fF/um in ten pi sections
    assert sum(found["*RES"]) == pytest.approx(515.0, rel=1e-6)
    assert sum(found["*CAP"]) == pytest.approx(93.0, rel=1e-6)
    assert len(found["*RES"]) == 10 and len(found["*CAP"]) == 11
    assert found["*CAP"][0] == pytest.approx(4.65) and found["*CAP"][1] == pytest.approx(9.3)
    assert text.splitlines()[0] == "*D_NET n3 93"
    assert "*I u3:Y O" in text and "*I u4:A I" in text


def test_spef_fanout_joins_each_receiver():
    print("writing a shared net with two receivers")
    wire = nets.read_net(NETS / "fanout_200um.toml")
    text = nets.spef_net(wire, "n1", "u1:Y", ["u2:A", "u3:A1"])
    found = sections(text)
    assert sum(found["*RES"]) == pytest.approx(200 * 0.515 + 2 * 20.0, rel=1e-6)
    assert sum(found["*CAP"]) == pytest.approx(200 * 0.093, rel=1e-6)
    assert "n1:4 u2:A 20" in text and "n1:4 u3:A1 20" in text
    plain = nets.read_net(NETS / "ladder_200um.toml")
    with pytest.raises(nets.NetError, match="2 receivers, which needs a pin_ohm"):
        nets.spef_net(plain, "n1", "u1:Y", ["u2:A", "u3:A1"])


def test_bus_net_joins_both_drivers_through_their_pins():
    print("writing the bus's shared net with its two einvn_2 drivers")
    design = paths.build_design(paths.read_path(PATHS / "bus.toml"))
    text = paths.spef_text(design)
    lines = text[text.index("*D_NET shared"):].splitlines()
    assert [line for line in lines if line.startswith("*I") and line.endswith(" O")] == ["*I u2:Z O", "*I u3:Z O"]
    wire = nets.read_net(NETS / "bus_100um.toml")

    # each driver and the receiver reach the wire through one 20 ohm cut
    body = lines[lines.index("*RES") + 1:lines.index("*END")]
    resistors = [line.split() for line in body]
    assert sum(float(r[3]) for r in resistors) == pytest.approx(wire.total_ohm + 3 * 20.0)
    assert {r[1] for r in resistors if r[2] == "shared:0"} == {"u2:Z", "u3:Z"}
    deck = paths.spice_deck(design, kitlib.corner("typ_1p20V_25C"), kitlib.header("typ_1p20V_25C"), 0.1, 1e-9)
    assert "rshared_3 u2_z shared_0 20" in deck and "rshared_4 u3_z shared_0 20" in deck
    assert "* net shared (ladder, 111.5 ohm, 9.3 fF)" in deck


def test_spef_header_units():
    print("checking the SPEF header units")
    text = nets.spef_file("top", [])
    for line in ("*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*DELIMITER :"):
        assert line in text.splitlines()


def test_opensta_reads_the_spef_without_warning(tmp_path):
    print("timing the fanout path from its SPEF and then from its SDF")
    design = paths.build_design(paths.read_path(PATHS / "fanout.toml"))
    (tmp_path / "path.spef").write_text(paths.spef_text(design))
    result = paths.sta_check(design, LIBERTY, tmp_path, paths.CALCULATOR)
    assert result.delays["rise"][0] == "fall" and result.delays["fall"][0] == "rise"
    log = (tmp_path / "sta.log").read_text()
    assert not re.search(r"Warning|Error", log)
    assert "u1/Y" not in paths.unannotated(log) and "u2/Y" not in paths.unannotated(log)
    assert "(INTERCONNECT u1/Y u3/A1" in (tmp_path / "path.sdf").read_text()



def test_arcs_from_constant_pins_set_no_slew(tmp_path):
    print("timing the fanout path with nand2's A transitions, from the constant pin, made 100 times slower")
    design = paths.build_design(paths.read_path(PATHS / "fanout.toml"))
    (tmp_path / "path.spef").write_text(paths.spef_text(design))
    text = LIBERTY.read_text()
    cell = text.index("cell (sg13g2_nand2_1)")
    group = text.index('related_pin : "A";', cell)
    end = text.index("timing () {", group)
    slowed = text[group:end]
    for name in ("rise_transition", "fall_transition"):
        table = slowed.index(name)
        values = slowed.index("values (", table)
        close = slowed.index(");", values)
        slowed = slowed[:values] + 'values ( "9.0, 9.0", "9.0, 9.0" ' + slowed[close:]
    assert slowed.count("9.0, 9.0") == 4 and "0.6149" not in slowed
    library = tmp_path / "slowed.lib"
    library.write_text(text[:group] + slowed + text[end:])

    # u1/A is held high, so its arcs must not reach the slew at u1/Y that u2 and u3 see
    first = tmp_path / "kept"
    second = tmp_path / "slowed"
    for folder in (first, second):
        folder.mkdir()
        (folder / "path.spef").write_text(paths.spef_text(design))
    kept = paths.sta_check(design, LIBERTY, first, paths.CALCULATOR)
    slow = paths.sta_check(design, library, second, paths.CALCULATOR)
    for edge in ("rise", "fall"):
        print(f"  input {edge}: {kept.delays[edge][1]:.4f} ns, slowed {slow.delays[edge][1]:.4f} ns")
        assert slow.delays[edge] == kept.delays[edge]


def _slowed_group(text, cell_name, when, factor):
    """A copy of a Liberty text whose one when group of a cell has every transition scaled."""
    cell = text.index(f"cell ({cell_name})")
    group = text.index(f'when : "{when}";', cell)
    start = text.rindex("timing () {", cell, group)
    end = text.index("\n      }\n", group)
    body = text[start:end]
    for name in ("rise_transition", "fall_transition"):
        table = body.index(name)
        values = body.index("values (", table) + len("values (")
        close = body.index(");", values)
        numbers = re.sub(r"\d+\.\d+", lambda m: f"{float(m.group()) * factor:.4f}", body[values:close])
        body = body[:values] + numbers + body[close:]
    return text[:start] + body + text[end:]


WHEN_LIBRARY = CASES / "liberty" / "when_groups.lib"


def _time_slowed(tmp_path, design, cell_name, when):
    text = WHEN_LIBRARY.read_text()
    slowed = tmp_path / "slowed.lib"
    slowed.write_text(_slowed_group(text, cell_name, when, 10.0))
    assert slowed.read_text() != text
    results = []
    for name, liberty in (("kept", WHEN_LIBRARY), ("slowed", slowed)):
        folder = tmp_path / name
        folder.mkdir()
        if design.case.nets:
            (folder / "path.spef").write_text(paths.spef_text(design))
        results.append(paths.sta_check(design, liberty, folder, paths.CALCULATOR))
    moved = {}
    for edge in ("rise", "fall"):
        kept, slow = results[0].delays[edge][1], results[1].delays[edge][1]
        print(f"  input {edge}: {kept:.4f} ns, slowed {slow:.4f} ns")
        moved[edge] = abs(slow - kept) > 0.01
    return moved


@pytest.mark.parametrize("when, moves", [("!B", False), ("B", True)])
def test_when_groups_of_the_other_sense_set_no_slew(tmp_path, when, moves):
    print(f"timing three_state with xnor2's when {when} transitions made 10 times slower")

    # B is held high, so the when !B group is disabled and must not reach the slew at u1/Y
    design = paths.build_design(paths.read_path(PATHS / "three_state.toml"))
    assert _time_slowed(tmp_path, design, "sg13g2_xnor2_1", when) == {"rise": moves, "fall": moves}


HELD_A21OI = """// a21oi_1 with A1 low and A2 high, so that B1 switches Y through its when !A1&A2 group
module held (in, high, low, out);
  input in, high, low;
  output out;
  wire n1;

  sg13g2_a21oi_1 u1 (.A1(low), .A2(high), .B1(in), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(out));
endmodule
"""


@pytest.mark.parametrize("when, moves", [("!A1&!A2", False), ("A1&!A2", False), ("!A1&A2", True)])
def test_when_groups_that_the_constants_make_false_set_no_slew(tmp_path, when, moves):
    print(f"timing a21oi B1 with its when {when} transitions made 10 times slower")

    # every B1 group has the arc's sense, so only the when condition tells the live one
    (tmp_path / "held.v").write_text(HELD_A21OI)
    (tmp_path / "held.toml").write_text('verilog = "held.v"\ntop = "held"\ninput = "in"\noutput = "out"\n'
                                        'slew_ns = 0.1\nload_pf = 0.01\n\n[case]\nhigh = 1\nlow = 0\n\n[nets]\n')
    design = paths.build_design(paths.read_path(tmp_path / "held.toml"))
    assert _time_slowed(tmp_path, design, "sg13g2_a21oi_1", when) == {"rise": moves, "fall": moves}


def test_sdf_that_loses_edges_fails(tmp_path):
    print("timing the chain with the case library, whose xor2 arcs are non_unate without when")

    # The SDF holds one delay per output edge for a non_unate arc, so the
    # read-back cannot tell which input edge it came from.
    design = paths.build_design(paths.read_path(PATHS / "chain.toml"))
    (tmp_path / "path.spef").write_text(paths.spef_text(design))
    with pytest.raises(PathError, match=r"input rise times [\d.]+ ns to a rise from SPEF and [\d.]+ ns"):
        paths.sta_check(design, LIBERTY, tmp_path, paths.CALCULATOR)


def test_net_left_out_of_the_spef_fails(tmp_path):
    print("timing the fanout path from a SPEF without the net n2")
    design = paths.build_design(paths.read_path(PATHS / "fanout.toml"))
    text = paths.spef_text(design)
    (tmp_path / "path.spef").write_text(text[:text.index("*D_NET n2")])
    with pytest.raises(PathError, match="leaves u2/Y without the SPEF parasitics"):
        paths.sta_check(design, LIBERTY, tmp_path, paths.CALCULATOR)


def test_missing_report_sections_fail():
    print("reading OpenSTA output without its annotation reports")
    with pytest.raises(PathError, match="no parasitic annotation report"):
        paths.unannotated(STA_OUTPUT)
    with pytest.raises(PathError, match="fewer than 2"):
        paths.unannotated("Found 2 unannotated drivers.\n in\n")
    with pytest.raises(PathError, match="no annotated delay report"):
        paths.not_annotated(STA_OUTPUT)
    report = "Delay type   Total   Annotated   Annotated\n----\ncell arcs   4   3   1\n----\n   9   8   1\n"
    assert paths.not_annotated(report) == 1
    with pytest.raises(PathError, match="no total row"):
        paths.not_annotated("Delay type   Total   Annotated   Annotated\n----\n")


def test_ngspice_error_fails(tmp_path):
    print("running a deck that names a missing subcircuit")
    deck = "* broken deck\nv1 a 0 dc 1\nx1 a 0 nosuch\n"
    with pytest.raises(PathError, match="unknown subckt"):
        paths.run_ngspice(lambda step: deck + paths.control_block(["a"], 1e-10, step), 1e-10, tmp_path, "broken")
    assert not list(tmp_path.glob("ngspice.*.log"))



class StoppingNgspice:
    """Stands in for ngspice: stops `stops` times on its step control, then writes a waveform."""

    def __init__(self, stops, line="doAnalyses: TRAN:  Timestep too small; time = 8.408e-09, timestep = "
                                   "1.25e-20: trouble with node \"vvss#branch\""):
        self.stops, self.line, self.decks = stops, line, []

    def __call__(self, command, log_path, subject, cwd=None, environment=None, timeout=None):
        assert timeout == paths.NGSPICE_TIMEOUT
        folder = Path(cwd)
        self.decks.append((folder / "path.sp").read_text())
        if len(self.decks) <= self.stops:
            output = f"Circuit: * fake\n{self.line}\n"
            log_path.write_text(output)
            raise tools.ToolError(f"ngspice on {subject} exited with status 1: {self.line}")
        (folder / "waves.txt").write_text("time v(a)\n0 0\n1e-10 1\n")
        log_path.write_text("Circuit: * fake\n")
        return "Circuit: * fake\n"


@pytest.mark.parametrize("stops", [1, spice.STEP_RETRIES])
def test_step_control_stop_runs_again_at_a_smaller_tmax(tmp_path, monkeypatch, stops):
    print(f"ngspice stops {stops} times on its step control, then runs through")
    fake = StoppingNgspice(stops)
    monkeypatch.setattr(tools, "run_tool", fake)
    deck = "* resistor\nv1 a 0 dc 1\nr1 a 0 1k\n"
    data, step = paths.run_ngspice(lambda tmax: deck + paths.control_block(["a"], 1e-10, tmax), 1e-10,
                                   tmp_path, "resistor")
    assert data.shape == (2, 2)
    assert step == pytest.approx(paths.MAX_STEP * spice.TMAX_NUDGE ** stops, rel=1e-6, abs=0)
    assert f"tran {step:.4e} 1.000000e-10 0 {step:.4e}" in fake.decks[-1]
    assert f"tran {paths.MAX_STEP:.4e}" in fake.decks[0]
    assert sorted(path.name for path in tmp_path.glob("ngspice.*.log")) == \
        [f"ngspice.{number}.log" for number in range(1, stops + 1)]


def test_step_control_stop_past_the_retries_fails(tmp_path, monkeypatch):
    print("ngspice stops on its step control once more than the retries allow")
    fake = StoppingNgspice(spice.STEP_RETRIES + 1)
    monkeypatch.setattr(tools, "run_tool", fake)
    deck = "* resistor\nv1 a 0 dc 1\nr1 a 0 1k\n"
    with pytest.raises(PathError, match=r"ngspice\.log line 2: doAnalyses: TRAN:  Timestep too small"):
        paths.run_ngspice(lambda tmax: deck + paths.control_block(["a"], 1e-10, tmax), 1e-10, tmp_path, "resistor")
    assert len(fake.decks) == spice.STEP_RETRIES + 1


def test_other_ngspice_stop_is_not_run_again(tmp_path, monkeypatch):
    print("ngspice stops on a singular matrix, which a smaller tmax does not mend")
    fake = StoppingNgspice(1, line="Error: singular matrix:  check node a")
    monkeypatch.setattr(tools, "run_tool", fake)
    deck = "* resistor\nv1 a 0 dc 1\nr1 a 0 1k\n"
    with pytest.raises(PathError, match="singular matrix"):
        paths.run_ngspice(lambda tmax: deck + paths.control_block(["a"], 1e-10, tmax), 1e-10, tmp_path, "resistor")
    assert len(fake.decks) == 1


@pytest.mark.parametrize("message, attempt, expected", [
    ("doAnalyses: TRAN:  Timestep too small; time = 8.408e-09", 0, 0.97e-12),
    ("waveform of X: time goes back from 1e-9 s to 9e-10 s", 5, 0.97e-12),
    ("doAnalyses: TRAN:  Timestep too small; time = 8.408e-09", 6, None),
    ("Error: singular matrix", 0, None),
    ("", 0, None),
])
def test_nudged_step(message, attempt, expected):
    print(f"the next tmax after {message or 'an empty message'!r} at attempt {attempt}")
    nudged = spice.nudged_step(message, 1e-12, attempt)
    assert nudged == (None if expected is None else pytest.approx(expected, rel=1e-6, abs=0))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("simulating with no ngspice on PATH")
    deck = "* resistor\nv1 a 0 dc 1\nr1 a 0 1k\n"
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(PathError, match="ngspice not found"):
        paths.run_ngspice(lambda step: deck + paths.control_block(["a"], 1e-10, step), 1e-10, tmp_path, "resistor")


def test_ngspice_past_the_guard_fails(tmp_path, monkeypatch):
    print("simulating with an ngspice that never finishes, against a 1 s guard")
    (tmp_path / "bin").mkdir()
    script = tmp_path / "bin" / "ngspice"
    script.write_text(f"#!/bin/sh\nexec {shutil.which('sleep')} 60\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    monkeypatch.setattr(paths, "NGSPICE_TIMEOUT", 1)
    deck = "* resistor\nv1 a 0 dc 1\nr1 a 0 1k\n"
    with pytest.raises(PathError, match="timed out after 1 s"):
        paths.run_ngspice(lambda step: deck + paths.control_block(["a"], 1e-10, step), 1e-10, tmp_path, "resistor")


def test_opensta_warning_on_the_spef_fails(tmp_path):
    print("timing the fanout path from a SPEF naming a missing pin")
    design = paths.build_design(paths.read_path(PATHS / "fanout.toml"))
    (tmp_path / "path.spef").write_text(paths.spef_text(design).replace("u3:A1", "u9:A1"))
    with pytest.raises(PathError, match=r"sta\.log line \d+: Warning"):
        paths.sta_check(design, LIBERTY, tmp_path, paths.CALCULATOR)


# ngspice

def test_ladder_elmore_delay_and_charge_by_hand(tmp_path):
    print("driving the 1 mm ladder through 1 kohm and integrating the response")
    source_ohm, load_ff = 1000.0, 10.0
    wire = nets.read_net(NETS / "ladder_1mm.toml")
    deck = "\n".join([
        "* 1 mm ladder step response",
        "vstep src 0 pwl(0 0 1e-12 1)",
        f"rsource src near {source_ohm:g}",
        nets.spice_net(wire, "w", "near", ["far"]).rstrip(),
        f"cload far 0 {load_ff:g}f",
    ]) + "\n"
    stop = 4e-9
    data, _ = paths.run_ngspice(lambda step: deck + paths.control_block(["src", "near", "far"], stop, step),
                                stop, tmp_path, "ladder")
    time_axis, source, near, far = data.T

    # compare the Elmore delay, which is the area between the input and the far end
    resistance, capacitance = 1000 * 0.515, 1000 * 0.093e-15
    load = load_ff * 1e-15
    elmore = source_ohm * (capacitance + load) + resistance * capacitance / 2 + resistance * load
    assert elmore == pytest.approx(132.0975e-12, rel=1e-6, abs=0)
    measured = numpy.trapezoid(source - far, time_axis)
    print(f"  Elmore {elmore * 1e12:.2f} ps from the formula, {measured * 1e12:.2f} ps from ngspice")
    assert measured == pytest.approx(elmore, rel=0.01, abs=0)

    # compare the charge through the source resistor with the wire and the load
    charge = numpy.trapezoid((source - near) / source_ohm, time_axis)
    print(f"  charge {(capacitance + load) * 1e15:.2f} fC from C times 1 V, {charge * 1e15:.2f} fC from ngspice")
    assert charge == pytest.approx(capacitance + load, rel=0.01, abs=0)


def synthetic(output_end, output_rising=False):
    time_axis = numpy.linspace(0.0, 10e-9, 2001)
    vin = numpy.clip((time_axis - 1e-9) / 0.5e-9, 0, 1) * 1.2
    ramp = numpy.clip((time_axis - 3e-9) / 1e-9, 0, 1)
    if output_rising:
        vout = ramp * output_end
    else:
        vout = 1.2 - ramp * (1.2 - output_end)
    return time_axis, vin, vout


def test_measure_finds_the_path_delay():
    print("measuring a synthetic path of known delay")
    header = paths.library_header(LIBERTY, TYPICAL)
    time_axis, vin, vout = synthetic(0.0)
    rising, delay, _ = paths.measure_path(time_axis, vin, vout, 1.2, header, True, (0.0, 10e-9), "case")
    assert not rising
    assert delay == pytest.approx(3.5e-9 - 1.25e-9, rel=1e-6, abs=0)


def test_measure_output_settling_just_past_and_inside():
    print("measuring outputs that end just short of and just inside the rail")
    header = paths.library_header(LIBERTY, TYPICAL)
    window = (0.0, 10e-9)
    paths.measure_path(*synthetic(1.2 * 0.981, True), 1.2, header, True, window, "case")
    with pytest.raises(PathError, match="does not settle"):
        paths.measure_path(*synthetic(1.2 * 0.979, True), 1.2, header, True, window, "case")
    paths.measure_path(*synthetic(1.2 * 0.019), 1.2, header, True, window, "case")
    with pytest.raises(PathError, match="does not settle"):
        paths.measure_path(*synthetic(1.2 * 0.021), 1.2, header, True, window, "case")


def test_measure_without_an_input_crossing_fails():
    print("measuring a path whose input never crosses")
    header = paths.library_header(LIBERTY, TYPICAL)
    time_axis, vin, vout = synthetic(0.0)
    with pytest.raises(PathError, match="input never crosses"):
        paths.measure_path(time_axis, vin * 0.4, vout, 1.2, header, True, (0.0, 10e-9), "case")


def test_library_of_another_corner_fails():
    print("reading the typical case library as the slow corner")
    with pytest.raises(PathError, match=r"cells\.lib: nom_voltage is 1\.2, corner slow_1p08V_125C has 1\.08"):
        paths.library_header(LIBERTY, kitlib.CORNERS["slow_1p08V_125C"])


# whole runs

def test_fanout_path_runs_end_to_end(tmp_path):
    print("running the fanout path with the case library at the typical corner")
    timings = {calculator: (LIBERTY, calculator) for calculator in paths.CALCULATORS}
    job = paths.run_job(paths.read_path(PATHS / "fanout.toml"), TYPICAL, timings, tmp_path)
    assert sorted(job.rows) == sorted(paths.CALCULATORS)
    for calculator, rows in job.rows.items():
        assert [(r.input_edge, r.output_edge) for r in rows] == [("rise", "fall"), ("fall", "rise")]
        for item in rows:
            print(f"  {calculator} input {item.input_edge}: OpenSTA {item.sta:.4f} ns, ngspice {item.spice:.4f} ns")
            assert item.spice > 0
        stages = (tmp_path / calculator / "stages.md").read_text()
        for pin in ("u1/Y", "u2/A", "u2/Y", "u4/B1", "out"):
            assert f"| {pin} |" in stages
        assert "no edge" not in stages
    # one ngspice run serves both calculators
    first, second = (job.rows[calculator] for calculator in paths.CALCULATORS)
    assert [r.spice for r in first] == [r.spice for r in second]


def test_missing_library_fails(tmp_path):
    print("running the paths with a Liberty that does not exist")
    absent = tmp_path / "absent.lib"
    assert paths.run_paths({"typ_1p20V_25C": absent}, tmp_path, log=lambda *a: None) == 1
    assert f"{absent}: Liberty of typ_1p20V_25C not found" in (tmp_path / "reports" / "paths.md").read_text()


def test_unknown_corner_fails(tmp_path):
    print("running the paths at the corner nokit")
    assert paths.run_paths({"nokit": LIBERTY}, tmp_path, log=lambda *a: None) == 1
    assert "unknown corner 'nokit'" in (tmp_path / "reports" / "paths.md").read_text()


# delays left without SDF

ANNOTATED = """                                                          Not
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            35          34           {count}
----------------------------------------------------------------
                                     48          47           {count}

Unannotated Arcs
{arcs}
timed named
"""


def annotation_report(arcs, count=None):
    listed = "\n".join(f" delay              {a} -> {b} " for a, b in arcs)
    return ANNOTATED.format(count=len(arcs) if count is None else count, arcs=listed)


def test_only_three_state_arcs_may_lack_sdf():
    design = paths.build_design(paths.read_path(PATHS / "named.toml"))
    print(f"enable arcs of the named path: {paths.enable_arcs(design)}")
    assert paths.enable_arcs(design) == {("u4/TE_B", "u4/Z")}
    assert paths.check_sdf_annotation(annotation_report([("u4/TE_B", "u4/Z")]), design, "log") == [("u4/TE_B", "u4/Z")]
    assert paths.check_sdf_annotation(annotation_report([]), design, "log") == []
    with pytest.raises(paths.PathError, match="leaves delays without SDF: u4/A -> u4/Z"):
        paths.check_sdf_annotation(annotation_report([("u4/TE_B", "u4/Z"), ("u4/A", "u4/Z")]), design, "log")
    with pytest.raises(paths.PathError, match="counts 2 delays without SDF and lists 1"):
        paths.check_sdf_annotation(annotation_report([("u4/TE_B", "u4/Z")], count=2), design, "log")


def test_listed_arcs_pass_the_sta_parser():
    text = STA_OUTPUT + annotation_report([("u4/TE_B", "u4/Z")]).replace("timed named\n", "")
    assert paths.parse_sta(text, "sta_sdf.log", "fanout").delays


def _row(path, error):
    from types import SimpleNamespace

    spice = 1.0
    return SimpleNamespace(path=path, corner="typ_1p20V_25C", input_edge="rise", sta=spice * (1 + error / 100),
                           spice=spice, error=error, misses=abs(error) > paths.BOUND_PERCENT)


@pytest.mark.parametrize("order", [1, -1])
def test_a_listed_miss_is_noted_and_an_unlisted_one_fails(order):
    rows = [_row("three_state", 20.6), _row("named", 10.1)][::order]
    failures, notes = paths.listed_outcome(rows, {"three_state": "a reason"})
    print(failures, notes)
    assert len(failures) == 1 and failures[0].startswith("named at typ_1p20V_25C")
    assert len(notes) == 1 and notes[0].startswith("three_state at") and notes[0].endswith("a listed miss: a reason")


def test_a_listed_miss_that_passes_fails():
    failures, notes = paths.listed_outcome([_row("three_state", 9.9), _row("three_state", -9.9)],
                                           {"three_state": "a reason"})
    assert notes == [] and failures == ["three_state is a listed miss, but every run of it is within 10 %; "
                                        "take 'listed_miss' out of its case"]
    assert paths.listed_outcome([_row("named", 9.9)], {}) == ([], [])


@pytest.mark.parametrize("value", ['""', '"  "', "1"])
def test_a_listed_miss_without_its_reason_fails(tmp_path, value):
    text = (PATHS / "named.toml").read_text().replace("load_pf = 0.01\n", f"load_pf = 0.01\nlisted_miss = {value}\n")
    case = tmp_path / "named.toml"
    case.write_text(text)
    (tmp_path / "named.v").write_text((PATHS / "named.v").read_text())
    with pytest.raises(paths.PathError, match=r"named.toml:\d+: 'listed_miss' must give the miss"):
        paths.read_path(case)
