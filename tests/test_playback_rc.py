# Playback on RC nets

import math
import re
from pathlib import Path

import numpy
import pytest

from worstarc.characterise import decks
from worstarc.kit import kitlib
from worstarc.kit import nets
from worstarc.characterise.liberty_reader import Units
from worstarc.discovery.discover import load
from worstarc.playback.driver import Vector, output_capacitance, with_output_capacitance
from worstarc.playback.cases import read_playback
from worstarc.playback.run import (Group, PlaybackError, ReceiverModel, Result, iterate_receivers, library_groups,
                                   ratio, rc_lookup)

VDD = 1.2
FF = 1e-15
PS = 1e-12
UNITS = Units(1e-9, 1e-3, 1e-12, VDD)
SAMPLE = Path("lib") / "sample" / "worstarc_sg13g2_typ_1p20V_25C_sg13g2_inv_1.lib"
RC_CASES = Path("tests") / "cases" / "playback.toml"


@pytest.fixture(scope="module")
def header():
    print("reading the typ header")
    return kitlib.header("typ_1p20V_25C")


# the cell's own output capacitance

def lumped_vectors(device, own, loads, step=0.05 * PS, span=400 * PS, settle=None):
    """Vectors of the load current when a device current device(v) charges the load plus own; with
    settle, the current grows from zero over that time, as while the input still moves."""
    found = []
    for load in loads:
        times = numpy.arange(0.0, span, step)
        volts, currents = 0.0, []
        for moment in times:
            current = device(volts) * (min(1.0, moment / settle) if settle else 1.0)
            currents.append(current * load / (load + own))
            volts = min(volts + current * step / (load + own), VDD)
        currents = numpy.array(currents)
        keep = numpy.nonzero(currents > 0.02 * currents.max())[0]
        sampled = slice(keep[0], keep[-1] + 1, 40)
        found.append(Vector(0.0186, load, tuple(times[sampled]), tuple(currents[sampled])))
    return found


def test_output_capacitance_against_its_hand_value():
    # a saturated device that falls off linearly as the node nears the rail
    def device(volts):
        return 1e-3 * max(0.0, 1.0 - volts / VDD) ** 0.5

    own = 12 * FF
    loads = [1 * FF, 6 * FF, 12 * FF, 24 * FF, 48 * FF, 96 * FF]
    found = output_capacitance(lumped_vectors(device, own, loads), True, VDD, "made-up")
    print(f"made-up device into {', '.join(f'{l / FF:g}' for l in loads)} fF with 12 fF of its own: "
          f"{found / FF:.3f} fF")
    assert found == pytest.approx(own, rel=0.03, abs=0)

    # no own capacitance gives none
    assert output_capacitance(lumped_vectors(device, 0.0, loads), True, VDD, "made-up") == pytest.approx(0.0, abs=0.3 * FF)


def saturated(volts):
    return 2e-3 * max(0.0, 1.0 - volts / VDD) ** 0.5


GRID = [1 * FF, 6 * FF, 12 * FF, 24 * FF, 40 * FF, 66 * FF, 110 * FF, 184 * FF, 300 * FF]


def test_output_capacitance_leaves_out_loads_that_follow_the_input():
    # the device current settles over 60 ps, while the lighter loads are already on their edge
    own = 12 * FF
    vectors = lumped_vectors(saturated, own, GRID, span=1200 * PS, settle=60 * PS)
    found = output_capacitance(vectors, True, VDD, "made-up")
    light = output_capacitance(vectors[:5], True, VDD, "made-up")
    print(f"settling device with 12 fF of its own: {found / FF:.3f} fF, the five lightest loads alone {light / FF:.3f} fF")
    assert light > 2 * own
    assert found == pytest.approx(own, rel=0.03, abs=0)


def test_output_capacitance_ignores_an_added_light_load_and_the_order():
    own = 12 * FF
    vectors = lumped_vectors(saturated, own, GRID, span=1200 * PS, settle=40 * PS)
    refined = lumped_vectors(saturated, own, [3.5 * FF], span=1200 * PS, settle=40 * PS) + vectors
    found = [output_capacitance(group, True, VDD, "made-up") for group in (vectors, refined, vectors[::-1])]
    print("as drawn, with a 3.5 fF load added and reversed: " + ", ".join(f"{value / FF:.4f} fF" for value in found))
    assert found[1] == found[0]
    assert found[2] == found[0]
    assert found[0] == pytest.approx(own, rel=0.03, abs=0)


def test_output_capacitance_at_the_count_of_pairs():
    # five loads give exactly the four pairs and six the first past them, whose lightest pair follows the input
    own = 12 * FF
    vectors = lumped_vectors(saturated, own, GRID, span=1200 * PS, settle=60 * PS)
    for count in (2, 5, 6):
        found = output_capacitance(vectors[-count:], True, VDD, "made-up")
        print(f"the {count} heaviest loads: {found / FF:.3f} fF")
        assert found == pytest.approx(own, rel=0.03, abs=0)
    assert output_capacitance(vectors[-6:-4], True, VDD, "made-up") > 1.1 * own


def test_output_capacitance_share_on_a_vector():
    vector = Vector(0.0186, 10 * FF, (0.0, 10 * PS, 20 * PS), (0.0, 1e-4, 0.0))
    shifted = with_output_capacitance([vector], 5 * FF)[0]
    print(f"a 10 fF vector with 5 fF of its own: load {shifted.load / FF:g} fF, peak {shifted.currents[1] * 1e3:g} mA")
    assert shifted.load == pytest.approx(15 * FF, rel=1e-9, abs=0)
    assert shifted.currents[1] == pytest.approx(1.5e-4, rel=1e-9, abs=0)
    assert shifted.times == vector.times


def test_vectors_that_never_cross_have_no_output_capacitance():
    vector = Vector(0.0186, 10 * FF, (0.0, 10 * PS, 20 * PS), (0.0, -1e-4, 0.0))
    assert output_capacitance([vector, Vector(0.0186, 20 * FF, vector.times, vector.currents)], True, VDD) is None


# receiver capacitance

def receiver_group(edge="rise"):
    slews, loads = [0.02, 0.2], [0.001, 0.01]
    tables = {True: (slews, loads, numpy.array([[2.0, 2.2], [2.4, 2.8]]) * 1e-3, numpy.array([[4.0, 4.4], [4.8, 5.6]]) * 1e-3),
              False: (slews, loads, numpy.array([[3.0, 3.3], [3.6, 4.2]]) * 1e-3, numpy.array([[1.0, 1.1], [1.2, 1.4]]) * 1e-3)}
    return Group("rx/A->Y", "rx", "Y", "A", "combinational", "", edge, slews, loads, numpy.zeros((2, 2)),
                 numpy.zeros((2, 2)), receivers=tables)


def test_receiver_tables_by_input_edge(header):
    model = ReceiverModel(receiver_group(), 0.0055, UNITS, header, "case rx")
    rising = model.capacitances(True, 0.11e-9)
    falling = model.capacitances(False, 0.11e-9)
    print(f"rising {rising[0] / FF:.4f} then {rising[1] / FF:.4f} fF, falling {falling[0] / FF:.4f} then {falling[1] / FF:.4f} fF")

    # capacitance 1 holds before the threshold on either edge, read off the grid in both axes
    assert rising[0] == pytest.approx((2.0 + 2.2 + 2.4 + 2.8) / 4 * FF, rel=1e-9, abs=0)
    assert rising[1] == pytest.approx((4.0 + 4.4 + 4.8 + 5.6) / 4 * FF, rel=1e-9, abs=0)
    assert falling[0] == pytest.approx((3.0 + 3.3 + 3.6 + 4.2) / 4 * FF, rel=1e-9, abs=0)
    assert falling[1] == pytest.approx((1.0 + 1.1 + 1.2 + 1.4) / 4 * FF, rel=1e-9, abs=0)
    assert model.threshold(True, VDD) == pytest.approx(0.6)


def test_receiver_without_tables_fails_with_its_name(header):
    group = receiver_group()
    group.receivers = {}
    with pytest.raises(PlaybackError, match=r"^case rx: the receiver group rx/A->Y has no receiver_capacitance"):
        ReceiverModel(group, 0.0055, UNITS, header, "case rx")


@pytest.mark.parametrize("slews, runs", [((120, 110, 100, 100.5), 4), ((120, 110, 105, 102.5), None)])
def test_receiver_iteration_limit(header, slews, runs):
    model = ReceiverModel(receiver_group(), 0.0055, UNITS, header, "case rx")
    seen = []

    def play_once(receivers):
        # the far-end slew of each run, the last within 1 % of the one before or not
        seen.append(receivers[0].before)
        return len(seen), [slews[len(seen) - 1] * PS]

    print(f"far-end slews {', '.join(f'{s:g}' for s in slews)} ps")
    if runs is None:
        with pytest.raises(PlaybackError, match=r"^case rx: the far-end slew still moves by more than 1% after 4 runs"):
            iterate_receivers(play_once, [3], model, True, 200 * PS, VDD, "case rx")
        assert len(seen) == 4
        return
    result, count = iterate_receivers(play_once, [3], model, True, 200 * PS, VDD, "case rx")
    assert count == runs and result == runs
    assert seen[0] != seen[1]


def test_receiver_iteration_stops_at_one_percent(header):
    model = ReceiverModel(receiver_group(), 0.0055, UNITS, header, "case rx")
    slews = iter([100.9 * PS, 200 * PS])
    result, count = iterate_receivers(lambda receivers: ("run", [next(slews)]), [3], model, True, 100 * PS, VDD,
                                      "case rx")
    assert count == 1


# a far end against the bound

@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False)])
def test_far_end_just_inside_and_past_the_bound(share, passed):
    spice = 300 * PS
    result = Result("case/far", "typ_1p20V_25C", "cell_a", "cell_a/A->Y", "combinational", "rise", 0.05, 0.2, 1,
                    spice, 120 * PS, 120 * PS, 120 * PS, None, None, ccs_delay=spice * (1 + share),
                    ccs_slew=120 * PS, net="wire_a", node="far")
    print(f"far end {share:.2%} slow: {result.worst}")
    assert set(result.gated) == {"ccs_spice_delay", "ccs_spice_slew"}
    assert result.passed is passed
    assert ratio(result.ccs_delay, spice) == pytest.approx(share / 0.05)


# the testbench

def test_rc_deck_places_the_net_and_a_receiver_at_every_far_end():
    cell, _ = load("sg13g2_nand2_1")
    receiver, _ = load("sg13g2_nand2_1")
    net = nets.read_net(nets.CASES / "fanout_200um.toml")
    deck = decks.rc_deck(cell, kitlib.corner("typ_1p20V_25C"), [], net, receiver, "A", {"B": 1.2}, 3e-15)
    print("an RC deck of nand2_1 into fanout_200um with nand2_1 receivers")
    assert "xnet Y far1 far2 far3 fanout_200um" in deck
    for number in (1, 2, 3):
        assert f"xr{number} r{number}_Y far{number} side_B vdd vss sg13g2_nand2_1" in deck
        assert f"cr{number}_Y r{number}_Y 0 3.000000e-15" in deck
    assert "vside_B side_B 0 dc 1.2" in deck and deck.count(".subckt sg13g2_nand2_1") == 1
    assert "cload_Y Y load_Y 1f" in deck and deck.rstrip().endswith(".end")
    assert not math.isnan(len(deck))


# the lumped counterpart of an RC case

def test_net_total_adds_the_receivers_and_the_own_capacitance():
    from worstarc.playback.run import net_totals
    from worstarc.playback.cases import RcCase

    def group(cell, pin, related, own=0.0, related_capacitance=0.0):
        return Group(f"{cell}/{related}->{pin}", cell, pin, related, "combinational", "", "rise", [0.1, 1.0],
                     [0.001, 0.1], numpy.zeros((2, 2)), numpy.zeros((2, 2)), pin_capacitance=own,
                     related_capacitance=related_capacitance)
    groups = {("drv", "Z", "A", "combinational", "", "rise"): group("drv", "Z", "A", own=5 * FF),
              ("sg13g2_inv_1", "Y", "A", "combinational", "", "rise"): group("sg13g2_inv_1", "Y", "A",
                                                                             related_capacitance=3 * FF)}
    case = RcCase("typ/drv/A->Z/rise/fanout_200um", "typ_1p20V_25C", "drv", "Z", "A", "combinational", "", "rise",
                  0.2, "fanout_200um", "sg13g2_inv_1", "A")
    found = net_totals([case], groups, UNITS)[0]
    print(f"{found.name}: load {found.load:g} pF, {found.outside:g} pF outside")
    assert found.name == "typ/drv/A->Z/rise/fanout_200um/net_total" and found.rc_case == case.name
    assert found.outside == pytest.approx(0.0186 + 3 * 0.003)      # 200 um of wire and three receivers
    assert found.load == pytest.approx(found.outside + 0.005)
    with pytest.raises(PlaybackError, match="no such timing group or receiver"):
        net_totals([case], {key: value for key, value in groups.items() if key[0] == "drv"}, UNITS)


# the NLDM lookup of an RC case

@pytest.fixture(scope="module")
def sample():
    print(f"reading {SAMPLE}")
    return library_groups(SAMPLE)


def inv_1_group(groups, edge):
    return groups[("sg13g2_inv_1", "Y", "A", "combinational", "", edge)]


def rc_case(edge, net_name="fanout_200um"):
    _, found = read_playback(RC_CASES)
    return next(case for case in found if case.name == f"typ_1p20V_25C/sg13g2_inv_1/A->Y/{edge}/{net_name}")


def reference_bilinear(xs, ys, table, x, y):
    """Bilinear interpolation inside the grid cell that holds (x, y)."""
    i = next(k for k in range(len(xs) - 1) if xs[k] <= x <= xs[k + 1])
    j = next(k for k in range(len(ys) - 1) if ys[k] <= y <= ys[k + 1])
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    low = table[i][j] + v * (table[i][j + 1] - table[i][j])
    high = table[i + 1][j] + v * (table[i + 1][j + 1] - table[i + 1][j])
    return low + u * (high - low)


def written_pin_capacitance(text, pin, edge):
    found = re.search(rf"pin \({pin}\) {{.*?{edge}_capacitance : ([^;]+);", text, re.S)
    return float(found.group(1))


def summed_load(case, group, units):
    """Wire, driver pin and receivers' pin capacitance of an RC case in library units, from the net
    file and the library text."""
    net = nets.read_net(nets.CASES / f"{case.net}.toml")
    wire = net.total_ff * FF / units.capacitance
    driver = group.pin_capacitance / units.capacitance
    receivers = net.receivers * written_pin_capacitance(SAMPLE.read_text(), case.receiver_pin, case.edge)
    return net, wire, driver, receivers


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_rc_lookup_against_a_second_interpolation(sample, edge):
    groups, units = sample
    case = rc_case(edge)
    group = inv_1_group(groups, edge)
    net, wire, driver, receivers = summed_load(case, group, units)
    found = nets.matrices(net)
    outside = float(numpy.sum(found.capacitance))

    # interpolate the tables here at the whole load and without the receivers
    load = wire + driver + receivers
    delay = reference_bilinear(group.slews, group.loads, group.delay, case.slew, load) * units.time
    transition = reference_bilinear(group.slews, group.loads, group.transition, case.slew, load) * units.time
    bare = reference_bilinear(group.slews, group.loads, group.delay, case.slew, wire + driver) * units.time
    print(f"{case.name} at {case.slew} ns: {wire:.6f} pF wire, {driver:g} pF driver, {receivers:.6f} pF in "
          f"{net.receivers} receivers; the test interpolates {delay / PS:.3f} ps and {transition / PS:.3f} ps, "
          f"{bare / PS:.3f} ps without the receivers")

    found_load, found_delay, found_transition = rc_lookup(group, inv_1_group(groups, "rise"), len(found.receivers),
                                                          outside, case.slew, units, case.where)
    assert found_load == pytest.approx(load, rel=1e-9)
    assert found_delay == pytest.approx(delay, rel=1e-3, abs=0)
    assert found_transition == pytest.approx(transition, rel=1e-3, abs=0)
    assert abs(found_delay - bare) > 1e-2 * bare


def test_rc_rows_carry_the_lookup_load(sample, tmp_path):
    from worstarc.playback.run import run_rc_cell

    groups, units = sample
    case = rc_case("rise")
    _, wire, driver, receivers = summed_load(case, inv_1_group(groups, "rise"), units)
    print(f"{case.name} in ngspice and the solver, expecting a load of {wire + driver + receivers:.6f} pF")
    results, transients, _ = run_rc_cell(case.corner, case.cell, [case], groups, units, tmp_path, {})
    for result in results:
        print(f"  {result.node}: load {result.load:.6f} pF, ngspice {result.spice_delay / PS:.2f} ps, "
              f"CCS {result.ccs_delay / PS:.2f} ps")
    assert transients >= 1 and [r.node for r in results] == ["driver", "far1", "far2", "far3"]
    assert all(not r.problem for r in results)
    assert all(r.load == pytest.approx(wire + driver + receivers, rel=1e-9) for r in results)

    # NLDM on the net is reported through Ceff, never as a lumped lookup
    assert all(r.nldm_delay is None and r.nldm_slew is None for r in results)


@pytest.mark.parametrize("edge, receiving", [("rise", 2.0), ("fall", 4.0)])
def test_rc_lookup_takes_the_receivers_edge_and_the_own_capacitance(edge, receiving):
    driver = Group("drv/A->Z", "drv", "Z", "A", "combinational", "", edge, [0.1, 1.0], [0.001, 0.1],
                   numpy.array([[1.0, 2.0], [3.0, 4.0]]), numpy.array([[5.0, 6.0], [7.0, 8.0]]),
                   pin_capacitance=5 * FF)
    receiver = receiver_group()
    receiver.related_edge_capacitance = {"rise": 0.002, "fall": 0.004}
    load, delay, transition = rc_lookup(driver, receiver, 3, 20 * FF, 0.1, UNITS, "case drv")
    print(f"{edge}: 20 fF wire, 5 fF own and three receivers of {receiving:g} fF give {load:g} pF")
    assert load == pytest.approx((20 + 5 + 3 * receiving) * 1e-3)
    assert delay == pytest.approx((1.0 + (load - 0.001) / 0.099) * 1e-9, rel=1e-9, abs=0)
    assert transition == pytest.approx((5.0 + (load - 0.001) / 0.099) * 1e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("written, message", [
    (None, "no rise_capacitance"),
    ("abc", "rise_capacitance abc, not a positive number"),
    ("0", "rise_capacitance 0, not a positive number"),
    ("-0.001", "rise_capacitance -0.001, not a positive number"),
])
def test_rc_lookup_fails_on_a_missing_or_garbled_receiver_pin(sample, tmp_path, written, message):
    _, units = sample
    case = rc_case("rise")
    text = SAMPLE.read_text()
    line = re.search(r"pin \(A\) {.*?(\n *rise_capacitance : [^;]+;)", text, re.S).group(1)
    changed = text.replace(line, "" if written is None else f"\n      rise_capacitance : {written};")
    path = tmp_path / "madeup.lib"
    path.write_text(changed)
    groups, _ = library_groups(path)
    group = inv_1_group(groups, "rise")
    print(f"{case.name} with pin A's rise_capacitance {'left out' if written is None else written}")
    with pytest.raises(PlaybackError, match=re.escape(f"{case.where}: ") + r".*sg13g2_inv_1 pin A .*" + message):
        rc_lookup(group, group, 3, 18.6 * FF, case.slew, units, case.where)

    # the falling output reads fall_capacitance, which is still there
    assert rc_lookup(inv_1_group(groups, "fall"), group, 3, 18.6 * FF, case.slew, units, case.where)[0] > 0


def test_a_ceff_that_cannot_be_found_keeps_the_ccs_result(sample, tmp_path, monkeypatch):
    from worstarc.playback import run
    from worstarc.playback.ceff import CeffError

    def no_crossing(*arguments):
        raise CeffError("case: the Ceff map jumps across its diagonal with no crossing (a deliberate failure "
                        "of this test)")
    monkeypatch.setattr(run, "ceff_playback", no_crossing)
    groups, units = sample
    case = rc_case("fall")
    print(f"{case.name} with the Ceff step made to fail")
    results, _, _ = run.run_rc_cell(case.corner, case.cell, [case], groups, units, tmp_path, {})
    for result in results:
        print(f"  {result.node}: CCS {result.ccs_delay / PS:.2f} ps against ngspice {result.spice_delay / PS:.2f} ps; "
              f"{result.problem}")

    # every node is a miss with the reason, and its CCS figures are still judged
    assert [r.node for r in results] == ["driver", "far1", "far2", "far3"]
    for result in results:
        assert not result.passed and result.ceff is None
        assert result.problem.startswith("NLDM through Ceff cannot run: case: the Ceff map jumps")
        assert result.ccs_delay is not None and result.worst[1] <= 1.0
        assert run.csv_row(result)[-1] == "miss"


def test_a_listed_arc_on_a_net_still_has_nldm_through_ceff(sample, tmp_path):
    from dataclasses import replace
    from worstarc.playback import run

    groups, units = sample
    case = rc_case("rise")
    key = ("sg13g2_inv_1", "Y", "A", "combinational", "", "rise")
    bare = {**groups, key: replace(groups[key], vectors=None)}
    print(f"{case.name} with the driving group's vectors left out by a pending row")
    results, _, _ = run.run_rc_cell(case.corner, case.cell, [case], bare, units, tmp_path, {"A->Y": "own:ccs:row"})
    for result in results:
        print(f"  {result.node}: NLDM through Ceff {result.ceff_delay / PS:.2f} ps against ngspice "
              f"{result.spice_delay / PS:.2f} ps, Ceff {result.ceff / FF:.2f} fF after {result.receiver_runs} runs")
    assert all(r.passed and r.listed == "own:ccs:row" and r.ccs_delay is None for r in results)
    assert all(r.ceff_delay is not None and abs(r.ceff_delay - r.spice_delay) < 0.1 * r.spice_delay for r in results)
