# OpenSTA on the RC playback cases

from dataclasses import replace
from pathlib import Path

import pytest

from worstarc.playback import sta_benches as sta_playback
from worstarc.characterise.measure import bilinear
from worstarc.playback.run import PlaybackError, Result, attach_sta, csv_row, COLUMNS, library_groups
from worstarc.playback.sta_benches import Bench, StaFigures, StaPlaybackError, dcalc_pi, design, figures, parse

NETS = Path("tests") / "cases" / "nets"
SAMPLE = Path("lib") / "sample" / "worstarc_sg13g2_typ_1p20V_25C_sg13g2_inv_1.lib"


def bench(**changes):
    found = Bench("typ_1p20V_25C/sg13g2_mux2_1/A0->X/rise/fanout_200um", "typ_1p20V_25C", "sg13g2_mux2_1", "X", "A0",
                  True, True, ((("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))), str(NETS / "fanout_200um.toml"),
                  "sg13g2_inv_1", "A", "Y", (), 0.0039, 0.2, ("driver", "far1", "far2", "far3"))
    return replace(found, **changes)


UNITS = " time 1ns\n capacitance 1pF\n resistance 1kohm\n"
DCALC = """dcalc b0s0
Library: lib
Cell: sg13g2_mux2_1
Arc sense: positive_unate
Arc type: combinational
A0 ^ -> X ^
Pi model C2=0.004900 Rpi=0.075000 C1=0.024000, Ceff=0.020000
Delay = 0.1

A0 v -> X v
Pi model C2=0.004900 Rpi=0.075000 C1=0.024000, Ceff=0.021000
end dcalc b0s0
"""


def log_text(first=(0.30, 0.10), second=(0.32, 0.08)):
    """An OpenSTA log of the mux2 bench: state 0 gives first (ns) at every node, state 1 second."""
    lines = [UNITS]
    for calculator in sta_playback.CALCULATORS:
        for state, (arrival, slew) in enumerate((first, second)):
            for node in ("driver", "far1", "far2", "far3"):
                lines.append(f"pin {calculator} b0s{state}:{node} {arrival:.6f} {slew:.6f}\n")
    return "".join(lines) + DCALC + "timed playback\n"


# the testbench

def test_design_holds_a_driver_for_each_state_and_a_receiver_at_each_far_end():
    verilog, spef, settings = design([bench()])
    print(verilog)
    assert "sg13g2_mux2_1 b0s0_d (.A0(b0s0_in), .X(b0s0_n), .A1(b0s0_A1), .S(b0s0_S));" in verilog
    assert "sg13g2_mux2_1 b0s1_d" in verilog
    assert verilog.count("sg13g2_inv_1 ") == 6
    assert ("b0s1_A1", 1) in settings["case_values"] and ("b0s0_A1", 0) in settings["case_values"]
    assert ("b0s0:far3", "b0s0_r3/A", "rise") in settings["pins"]
    assert ("b0s1:driver", "b0s1_d/X", "rise") in settings["pins"]
    assert settings["dcalc"] == [("b0s0", "b0s0_d/A0", "b0s0_d/X")]
    assert ("b0s0_o2", 0.0039) in settings["loads"]
    assert "*D_NET b0s1_n " in spef and "*I b0s1_d:X O" in spef and "*I b0s1_r3:A I" in spef


def test_design_refuses_nodes_that_are_not_the_nets():
    with pytest.raises(StaPlaybackError, match="fanout_200um"):
        design([bench(nodes=("driver", "far"))])


# reading the log

def test_parse_gives_seconds_and_the_slowest_state_either_way():
    text = log_text()
    _, settings = None, design([bench()])[2]
    timing, blocks, units = parse(text, "sta.log", settings)
    found = figures([bench()], timing, blocks, units, "sta.log")[bench().name]
    print(f"state 1 slower: {found.timing[('ccs_ceff', 'far2')]}")
    assert found.timing[("ccs_ceff", "far2")] == pytest.approx((0.32e-9, 0.08e-9), rel=1e-6, abs=0)

    # the other state slower
    timing, blocks, units = parse(log_text(first=(0.33, 0.11)), "sta.log", settings)
    found = figures([bench()], timing, blocks, units, "sta.log")[bench().name]
    assert found.timing[("dmp_ceff_two_pole", "driver")] == pytest.approx((0.33e-9, 0.11e-9), rel=1e-6, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pin ccs_ceff b0s1:far2 0.320000", "pin ccs_ceff b0s1:far2 0.32.0"), "cannot read"),
    (lambda text: text.replace("pin ccs_ceff b0s1:far2 0.320000 0.080000\n", ""), "no figure for b0s1:far2"),
    (lambda text: text.replace("pin ccs_ceff b0s1:far2 0.320000 0.080000", "pin ccs_ceff b0s1:far2 0.32"),
     "cannot read"),
    (lambda text: text.replace("pin ccs_ceff b0s1:far2 0.320000", "pin ccs_ceff b0s1:far2 INF"), "cannot read"),
    (lambda text: text + "pin ccs_ceff b0s1:far2 0.320000 0.080000\n", "second figure"),
    (lambda text: text.replace("timed playback\n", ""), "no 'timed playback'"),
    (lambda text: text.replace(" resistance 1kohm\n", ""), "no resistance unit"),
    (lambda text: text.replace("end dcalc b0s0\n", ""), "ends inside"),
    (lambda text: text.replace(DCALC, ""), "no report_dcalc of b0s0"),
    (lambda text: "Warning 363: pin 'b0s0_d/X' not found.\n" + text, "Warning 363"),
    (lambda text: "", "no 'timed playback'"),
])
def test_parse_refuses_a_bad_log(change, message):
    settings = design([bench()])[2]
    with pytest.raises(StaPlaybackError, match=message):
        parse(change(log_text()), "sta.log", settings)


def test_dcalc_gives_the_arc_of_the_bench_edges():
    lines = DCALC.splitlines()[1:-1]
    units = {"capacitance": 1e-12, "resistance": 1e3}
    near, ohms, far, ceff = dcalc_pi(lines, bench(), units, "here")
    assert (near, ohms, far, ceff) == pytest.approx((4.9e-15, 75.0, 24e-15, 20e-15), rel=1e-6, abs=0)
    falling = dcalc_pi(lines, bench(input_rising=False, output_rising=False), units, "here")
    assert falling[3] == pytest.approx(21e-15, rel=1e-6, abs=0)


def test_dcalc_with_several_timing_groups_gives_none():
    lines = DCALC.splitlines()[1:-1] * 2
    assert dcalc_pi(lines, bench(), {"capacitance": 1e-12, "resistance": 1e3}, "here") is None


@pytest.mark.parametrize("lines, message", [
    (["A0 ^ -> X ^"], "no timing group"),
    (["Library: lib", "A0 ^ -> X ^", "Delay = 0.1"], "no pi model"),
    (["Library: lib", "A0 ^ -> X ^"], "no pi model"),
    (["Library: lib", "A0 v -> X v", "Pi model C2=1 Rpi=1 C1=1, Ceff=1"], "0 arcs"),
])
def test_dcalc_refuses_a_bad_report(lines, message):
    with pytest.raises(StaPlaybackError, match=message):
        dcalc_pi(lines, bench(), {"capacitance": 1e-12, "resistance": 1e3}, "here")


# the playback rows

def rc_result(node):
    return Result(f"{bench().name}/{node}", "typ_1p20V_25C", "sg13g2_mux2_1", "sg13g2_mux2_1/A0->X", "combinational",
                  "rise", 0.2, 0.03, 2, 300e-12, 100e-12, 90e-12, 110e-12, 290e-12, 95e-12, net="fanout_200um",
                  node=node, rc_case=bench().name)


def test_rows_take_their_own_nodes_figures():
    found = StaFigures({(calculator, node): ((300 + index) * 1e-12, (100 + index) * 1e-12)
                        for calculator in sta_playback.CALCULATORS
                        for index, node in enumerate(("driver", "far1", "far2", "far3"))}, 20e-15,
                       (4.9e-15, 75.0, 24e-15))
    rows = [rc_result(node) for node in ("driver", "far2")]
    attach_sta(rows, {bench().name: found})
    assert rows[1].sta["ccs_ceff"] == pytest.approx((302e-12, 102e-12), rel=1e-6, abs=0)
    values = dict(zip(COLUMNS, csv_row(rows[1])))
    print({key: values[key] for key in COLUMNS if key.startswith(("dmp", "ccs_ceff", "sta"))})
    assert values["dmp_delay_ps"] == "302.000"
    assert values["ccs_ceff_spice_slew_pct"] == "+2.000"
    assert values["sta_ceff_ff"] == "20.0000" and values["sta_pi_ohm"] == "75.000"


def test_a_lumped_row_takes_its_benchs_driver_figures():
    row = rc_result("driver")
    row.case, row.net, row.node = f"{bench().name}/net_total", "", ""
    found = StaFigures({("dmp_ceff_two_pole", "driver"): (310e-12, 105e-12), ("ccs_ceff", "driver"): (320e-12, 99e-12)})
    attach_sta([row], {row.case: found})
    assert row.sta == {"dmp_ceff_two_pole": (310e-12, 105e-12), "ccs_ceff": (320e-12, 99e-12)}
    values = dict(zip(COLUMNS, csv_row(row)))
    assert values["rc_case"] == bench().name and values["ccs_ceff_delay_ps"] == "320.000"


def test_lumped_bench_drives_a_loaded_port():
    lumped = bench(name="lumped", net="", nodes=("driver",), load=0.0412)
    verilog, spef, settings = design([lumped])
    print(verilog)
    assert "output b0s1_n;" in verilog and "sg13g2_inv_1" not in verilog
    assert ("b0s0_n", 0.0412) in settings["loads"]
    assert settings["pins"] == [("b0s0:driver", "b0s0_d/X", "rise"), ("b0s1:driver", "b0s1_d/X", "rise")]
    assert settings["dcalc"] == [] and "*D_NET" not in spef
    with pytest.raises(StaPlaybackError, match="driver pin alone"):
        design([bench(net="", nodes=("driver", "far"))])


def test_rows_without_a_bench_fail():
    with pytest.raises(PlaybackError, match="OpenSTA timed no bench"):
        attach_sta([rc_result("driver")], {})


# one OpenSTA run

def test_opensta_delay_at_its_own_ceff_is_the_table_value(tmp_path):
    sample = bench(name="typ_1p20V_25C/sg13g2_inv_1/A->Y/fall/ladder_200um", cell="sg13g2_inv_1", pin="Y",
                   related="A", input_rising=True, output_rising=False, states=((),),
                   net=str(NETS / "ladder_200um.toml"), receiver_load=0.005, slew=0.3, nodes=("driver", "far"))
    print("timing inv_1 into ladder_200um with the sample library")
    found = sta_playback.run([sample], SAMPLE.resolve(), tmp_path)[sample.name]
    delay, slew = found.timing[("dmp_ceff_two_pole", "driver")]
    far_delay, far_slew = found.timing[("dmp_ceff_two_pole", "far")]
    print(f"  dmp_ceff_two_pole: {delay * 1e12:.2f} ps at the pin, {far_delay * 1e12:.2f} ps at the far end, "
          f"Ceff {found.ceff * 1e15:.3f} fF; ccs_ceff {found.timing[('ccs_ceff', 'driver')][0] * 1e12:.2f} ps")

    # the fall table at OpenSTA's Ceff
    groups, units = library_groups(SAMPLE)
    group = groups[("sg13g2_inv_1", "Y", "A", "combinational", "", "fall")]
    table = bilinear(group.slews, group.loads, group.delay, 0.3, found.ceff / units.capacitance) * units.time
    print(f"  table at Ceff: {table * 1e12:.2f} ps")
    assert delay == pytest.approx(table, rel=1e-3, abs=0)
    assert far_delay > delay and far_slew >= slew * 0.999
    near, _, far = found.pi
    assert near < found.ceff < near + far


@pytest.mark.xfail(strict=True, reason="sample pin A reads 3.46722 fF against the expected 3.74868 fF, "
                                       "its value before the slew-threshold definition")
def test_sample_related_capacitance():
    print(f"reading pin A's capacitance in the fall group of {SAMPLE}")
    groups, _ = library_groups(SAMPLE)
    group = groups[("sg13g2_inv_1", "Y", "A", "combinational", "", "fall")]
    print(f"  {group.related_capacitance * 1e15:.5f} fF")
    assert group.related_capacitance == pytest.approx(3.74868e-15, rel=1e-6, abs=0)


def test_sample_related_capacitance_is_the_written_pin_capacitance():
    # the expected value is read from the sample's own pin group, not retyped
    text = Path(SAMPLE).read_text()
    pin = text.split("pin (A) {", 1)[1].split("}", 1)[0]
    written = float(pin.split("\n      capacitance : ", 1)[1].split(";", 1)[0])
    groups, _ = library_groups(SAMPLE)
    found = groups[("sg13g2_inv_1", "Y", "A", "combinational", "", "fall")].related_capacitance
    print(f"pin A of {SAMPLE}: written {written:g} pF, read {found * 1e15:.5f} fF")
    assert found == pytest.approx(written * 1e-12, rel=1e-9, abs=0)


def without_groups(text, name):
    """The library text without every group of that name."""
    kept, depth = [], 0
    for line in text.splitlines(True):
        if depth:
            depth += line.count("{") - line.count("}")
            continue
        if line.strip().startswith(f"{name} (") and line.rstrip().endswith("{"):
            depth = 1
            continue
        kept.append(line)
    return "".join(kept)


def test_opensta_reads_no_receiver_tables_and_falls_back_without_vectors(tmp_path):
    # OpenSTA 3.1.0 facts that the results on ccs_ceff rest on
    sample = bench(name="typ_1p20V_25C/sg13g2_inv_1/A->Y/rise/ladder_1mm", cell="sg13g2_inv_1", pin="Y",
                   related="A", input_rising=False, output_rising=True, states=((),),
                   net=str(NETS / "ladder_1mm.toml"), receiver_load=0.005, slew=0.1, nodes=("driver", "far"))
    text = SAMPLE.read_text()
    variants = {"written": text, "no receiver tables": without_groups(text, "receiver_capacitance"),
                "no vectors": without_groups(without_groups(text, "output_current_rise"), "output_current_fall")}
    found = {}
    for name, variant in variants.items():
        assert name == "written" or variant != text
        path = tmp_path / f"{name.replace(' ', '_')}.lib"
        path.write_text(variant)
        found[name] = sta_playback.run([sample], path, tmp_path / path.stem)[sample.name].timing
        print(f"{name}: " + ", ".join(f"{calculator} {node} {delay * 1e12:.2f}/{slew * 1e12:.2f} ps"
                                      for (calculator, node), (delay, slew) in found[name].items()))
    assert found["no receiver tables"] == found["written"]
    assert found["no vectors"][("ccs_ceff", "driver")] == found["no vectors"][("dmp_ceff_two_pole", "driver")]
    assert found["written"][("ccs_ceff", "driver")] != found["written"][("dmp_ceff_two_pole", "driver")]


@pytest.mark.parametrize("held", [True, False])
def test_settings_say_whether_case_analysis_holds_the_side_inputs(held):
    text = sta_playback.settings_text(SAMPLE, {"case_values": [("b0s0_B", 1)], "slews": [], "loads": [], "pins": [],
                                               "dcalc": []}, held)
    print(text)
    assert f"set case_analysis {{{int(held)}}}\n" in text and "set case_values {b0s0_B 1}\n" in text
