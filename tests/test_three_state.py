# Three-state outputs: edges, forcing sources, the disable measurement and the Z load index

import math
import os
import shutil
import subprocess

import numpy
import pytest

from worstarc.characterise import cell as characterise
from worstarc.characterise import decks
from worstarc.kit import kitlib
from worstarc.kit import ngspice as spice
from worstarc.characterise.cell import (CellJob, CharacteriseError, Measured, StateEdge, load_axis,
                                   output_edges)
from worstarc.discovery.discover import discover
from worstarc.characterise.measure import MeasureError, measure_disable
from worstarc.kit.netlist import kit_paths, read_cell

VDD = 1.2
START = 10e-12
PULL = 10e3


@pytest.fixture(scope="module")
def header():
    return kitlib.header("typ_1p20V_25C")


def ebufn_job(tmp_path, corner="typ_1p20V_25C"):
    cell = read_cell("sg13g2_ebufn_2", *kit_paths(os.environ.get("PDK_ROOT", "/opt/pdk")))
    return CellJob(cell, discover(cell), kitlib.corner(corner), kitlib.header(corner),
                   tmp_path / "run", spice.Cache(tmp_path / "cache"), log=print)


# edges

def test_output_edges_of_each_arc_type():
    assert output_edges("combinational", None) == (True, False)
    # Z to 1 is rise for an enable arc, 0 to Z is rise for a disable arc
    assert output_edges("three_state_enable", 1) == (True,)
    assert output_edges("three_state_enable", 0) == (False,)
    assert output_edges("three_state_disable", 0) == (True,)
    assert output_edges("three_state_disable", 1) == (False,)
    with pytest.raises(CharacteriseError, match="timing_type setup_rising is not measured"):
        output_edges("setup_rising", None)


def test_related_edge_of_enable_and_disable_states():
    for rising in (True, False):
        enable = StateEdge("E", "Z", "TE_B", (("A", 1),), "negative_unate", rising, "three_state_enable")
        disable = StateEdge("D", "Z", "TE_B", (("A", 1),), "positive_unate", rising, "three_state_disable")
        assert not enable.input_rising and disable.input_rising
    # a combinational arc follows its output edge
    assert StateEdge("A->Z", "Z", "A", (), "positive_unate", True).input_rising
    assert not StateEdge("A->Z", "Z", "A", (), "positive_unate", False).input_rising


def test_ebufn_states(tmp_path):
    job = ebufn_job(tmp_path)
    found = sorted((s.timing_type, s.side, s.output_rising) for s in job.states)
    print(found)
    assert found == [("combinational", (("TE_B", 0),), False), ("combinational", (("TE_B", 0),), True),
                     ("three_state_disable", (("A", 0),), True), ("three_state_disable", (("A", 1),), False),
                     ("three_state_enable", (("A", 0),), False), ("three_state_enable", (("A", 1),), True)]


# forcing sources and decks

def test_forces_by_arc_type(tmp_path):
    job = ebufn_job(tmp_path)
    by = {(s.timing_type, s.output_rising): job.forces(s)["Z"] for s in job.states}
    # enable: the other rail is held until the input edge starts
    assert by[("three_state_enable", True)] == decks.hold_until(0.0, START)
    assert by[("three_state_enable", False)] == decks.hold_until(VDD, START)
    # disable: 0 to Z is pulled up, 1 to Z down, through 10 kOhm
    assert by[("three_state_disable", True)] == decks.pull(VDD, 10e3)
    assert by[("three_state_disable", False)] == decks.pull(0.0, 10e3)
    assert by[("combinational", True)] == decks.cut_off() == by[("combinational", False)]


def test_hold_opens_before_the_edge():
    force = decks.hold_until(1.2, 10e-12)
    assert force.control[-2] == (10e-12, decks.OFF) and force.control[1][1] == decks.ON
    text = "\n".join(force.commands("Z"))
    assert "alter @vforce_Z[pwl] = [ 0.000000e+00 1.2 1.000000e+00 1.2 ]" in text
    assert "alter rforce_Z = 1" in text


def test_deck_has_a_force_network_only_on_three_state_outputs(tmp_path):
    job = ebufn_job(tmp_path)
    deck = decks.cell_deck(job.cell, job.corner, ["A->Z"], ["Z"])
    assert "sforce_Z switch_Z Z control_Z 0 swforce" in deck and ".model swforce sw" in deck
    inverter = read_cell("sg13g2_inv_1", *kit_paths(os.environ.get("PDK_ROOT", "/opt/pdk")))
    assert "force" not in decks.cell_deck(inverter, job.corner, ["A->Y"])


# the load index of Z

def test_z_index_holds_the_pin_capacitance(tmp_path, monkeypatch):
    job = ebufn_job(tmp_path)
    job.offsets = {("Z", True): 0.0057, ("Z", False): 0.005}
    external = load_axis(job.header.loads, job.drive)
    assert job.loads("Z", True) == [round(load + 0.0057, 6) for load in external]
    assert job.loads("Z", False)[0] == pytest.approx(0.006)

    # the deck places the index minus the capacitance of that edge
    sent = []

    def run(commands, columns, what):
        sent.append(commands)
        raise spice.SpiceError("stop after the commands")

    monkeypatch.setattr(job.session, "run", run)
    state = next(s for s in job.states if s.timing_type == "combinational" and s.output_rising)
    with pytest.raises(CharacteriseError, match="stop after the commands"):
        job.point(state, job.header.slews[0], job.loads("Z", True)[0])
    assert "alter cload_Z = 1.000000e-15" in sent[0]
    with pytest.raises(CharacteriseError, match="below the pin's own capacitance"):
        job.point(state, job.header.slews[0], 0.005)


# the disable measurement on made-up waveforms

def disable_waves(rising, driven, off=40e-12, tau=200e-12, ramp=20e-12, stop=2e-9):
    # input ramps from START; the driver lets go at 'off' and the pin relaxes to the other rail
    time = numpy.linspace(0, stop, 40001)
    fraction = numpy.clip((time - START) / ramp, 0, 1)
    vin = VDD * fraction  # the disabling edge of TE_B rises
    target = VDD if rising else 0.0
    relax = 1 - numpy.exp(-numpy.clip(time - off, 0, None) / tau)
    vout = driven + (target - driven) * relax
    # the load takes three quarters of the tau / PULL that the pin relaxes into
    slope = numpy.where(time > off, (target - driven) * (1 - relax) / tau, 0.0)
    iload = 0.75 * tau / PULL * slope
    return {"time": time, "vin": vin, "vout": vout, "iin": numpy.zeros_like(time), "iload": iload}


@pytest.mark.parametrize("rising, driven", [(True, 0.05), (False, 1.15)])
def test_disable_delay_against_hand_calculation(header, rising, driven):
    edge = measure_disable(disable_waves(rising, driven), VDD, header, True, rising, START, 5e-15, PULL)
    # the pin moves a tenth of the swing after tau * ln(|target - driven| / (|target - driven| - 0.12))
    gap = VDD - driven if rising else driven
    expected = 40e-12 + 200e-12 * math.log(gap / (gap - 0.12)) - (START + 10e-12)
    # the node's own R C is tau, so the driver's current stops at once and its turn-off takes no time
    print(f"disable {'rise' if rising else 'fall'}: {edge.delay * 1e12:.3f} ps, formula {expected * 1e12:.3f} ps; "
          f"turn-off {edge.slew * 1e12:.3f} ps")
    assert edge.delay == pytest.approx(expected, abs=0.1e-12)
    assert edge.slew == pytest.approx(0.0, abs=0.2e-12)


def driver_waves(rising, driven, off, fall, farads, stop=3e-9, points=60001, floor=0.0, shoulder=0.0):
    """A pin whose driver current falls linearly to zero from 'off' over 'fall', into farads and
    the pull resistor, integrated step by step. The load capacitor holds three quarters of farads.
    A shoulder holds the current at 22 % for that long on its way down."""
    time = numpy.linspace(0, stop, points)
    pulled = VDD if rising else 0.0
    on = (driven - pulled) / PULL
    knee = off + 0.78 * fall
    delayed = numpy.where(time < knee, time, numpy.maximum(knee, time - shoulder))
    share = numpy.clip(1 - (delayed - off) / fall, floor, 1)
    vout = numpy.empty_like(time)
    vout[0] = driven
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        middle = 0.5 * (share[index] + share[index - 1]) * on
        decay = math.exp(-step / (PULL * farads))
        vout[index] = pulled + middle * PULL + (vout[index - 1] - pulled - middle * PULL) * decay
    vin = VDD * numpy.clip((time - START) / 20e-12, 0, 1)
    iload = 0.75 * (share * on - (vout - pulled) / PULL)
    return {"time": time, "vin": vin, "vout": vout, "iin": numpy.zeros_like(time), "iload": iload}


@pytest.mark.parametrize("rising, driven", [(True, 0.117), (False, 1.08)])
@pytest.mark.parametrize("fall", [30e-12, 120e-12])
def test_turn_off_time_against_hand_calculation(header, rising, driven, fall):
    edge = "0 to Z" if rising else "1 to Z"
    print(f"{edge}: a driver current that falls linearly over {fall * 1e12:g} ps")
    waves = driver_waves(rising, driven, 40e-12, fall, 20e-15)
    measured = measure_disable(waves, VDD, header, True, rising, START, 5e-15, PULL)

    # from 80 % to 50 % of a linear fall is 0.3 of it, doubled, and the derate is 1
    print(f"  turn-off {measured.slew * 1e12:.3f} ps, hand {0.6 * fall * 1e12:.3f} ps")
    assert measured.slew == pytest.approx(0.6 * fall, rel=0.01, abs=0)


def test_shoulder_below_half_leaves_the_turn_off_alone(header):
    print("a 30 ps linear turn-off with a 40 ps shoulder at 22 % of its current")
    plain = measure_disable(driver_waves(False, 1.08, 40e-12, 30e-12, 20e-15), VDD, header, True, False,
                            START, 5e-15, PULL)
    held = measure_disable(driver_waves(False, 1.08, 40e-12, 30e-12, 20e-15, shoulder=40e-12), VDD, header,
                           True, False, START, 5e-15, PULL)

    # the 80 to 20 % time would take in the whole shoulder
    print(f"  turn-off {plain.slew * 1e12:.3f} ps, with the shoulder {held.slew * 1e12:.3f} ps")
    assert held.slew == pytest.approx(plain.slew, abs=0.05e-12)
    assert plain.slew == pytest.approx(18e-12, rel=0.01, abs=0)


def test_given_turn_off_is_taken_and_the_current_not_read(header):
    print("a point away from the third load takes the turn-off measured there")
    waves = driver_waves(True, 0.117, 40e-12, 30e-12, 20e-15, floor=0.5)
    edge = measure_disable(waves, VDD, header, True, True, START, 5e-15, PULL, turn_off=21e-12)
    assert edge.slew == 21e-12
    # read on its own, the same current that stops at half is refused
    with pytest.raises(MeasureError, match="still delivers 50% of its current"):
        measure_disable(waves, VDD, header, True, True, START, 5e-15, PULL)


@pytest.mark.parametrize("floor, passes", [(0.19, True), (0.21, False)])
def test_driver_current_must_fall_below_the_lower_threshold(header, floor, passes):
    print(f"a driver current that stops falling at {floor:.0%} of its value when on")
    waves = driver_waves(True, 0.117, 40e-12, 30e-12, 20e-15, floor=floor)
    if passes:
        measure_disable(waves, VDD, header, True, True, START, 5e-15, PULL)
    else:
        with pytest.raises(MeasureError, match="still delivers 21% of its current when the run ends"):
            measure_disable(waves, VDD, header, True, True, START, 5e-15, PULL)


@pytest.mark.parametrize("capacitance, pull", [(0.0, PULL), (5e-15, 0.0), (-1e-15, PULL)])
def test_turn_off_needs_a_capacitance_and_a_pull(header, capacitance, pull):
    print(f"turn-off with {capacitance} F and {pull} ohm")
    waves = driver_waves(True, 0.117, 40e-12, 30e-12, 20e-15)
    with pytest.raises(MeasureError, match="needs a positive capacitance and pull"):
        measure_disable(waves, VDD, header, True, True, START, capacitance, pull)


@pytest.mark.parametrize("rising", [True, False])
def test_driver_current_of_the_wrong_sign_fails(header, rising):
    driven = 0.117 if rising else 1.08
    print(f"{'0 to Z' if rising else '1 to Z'}: a load current that turns the driver's current around")
    waves = driver_waves(rising, driven, 40e-12, 30e-12, 20e-15)
    waves["iload"] = waves["iload"] - 2 * (driven - (VDD if rising else 0.0)) / PULL
    with pytest.raises(MeasureError, match="does not hold it against the pull"):
        measure_disable(waves, VDD, header, True, rising, START, 5e-15, PULL)


@pytest.mark.parametrize("driven, passes", [(0.599, True), (0.601, False)])
def test_driven_level_nearer_its_own_rail(header, driven, passes):
    # the slow corner's driver holds 0.81 V of 1.08 V against the 10 kOhm pull
    waves = disable_waves(True, driven)
    if passes:
        measure_disable(waves, VDD, header, True, True, START, 5e-15, PULL)
    else:
        with pytest.raises(MeasureError, match="more than 50% of the swing from the low rail"):
            measure_disable(waves, VDD, header, True, True, START, 5e-15, PULL)


def test_pin_that_does_not_move_fails(header):
    waves = disable_waves(True, 0.0, tau=1e-6)
    with pytest.raises(MeasureError, match="has not moved 10% of the swing"):
        measure_disable(waves, VDD, header, True, True, START, 5e-15, PULL)


def test_pin_that_moves_before_the_input_fails(header):
    waves = disable_waves(True, 0.0, off=0.0, tau=20e-12)
    with pytest.raises(MeasureError, match="before the input starts to move"):
        measure_disable(waves, VDD, header, True, True, START, 5e-15, PULL)


def test_missing_input_crossing_fails(header):
    waves = disable_waves(True, 0.0)
    waves["vin"] = numpy.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="input never crosses"):
        measure_disable(waves, VDD, header, True, True, START, 5e-15, PULL)


# the disable measurement against a second simulation and the RC discharge formula

def test_disable_point_against_a_second_pull_and_the_rc_discharge(tmp_path, monkeypatch):
    job = ebufn_job(tmp_path)
    capacitance = job.off_capacitance("Z")
    job.offsets = {("Z", True): round(capacitance["rise"], 6), ("Z", False): round(capacitance["fall"], 6)}
    state = next(s for s in job.states if s.timing_type == "three_state_disable" and s.output_rising)
    slew, index = job.header.slews[0], job.loads("Z", True)[-1]
    delays, levels, turn_offs = {}, {}, {}
    original = characterise.measure_disable

    def keep_level(waves, *arguments):
        levels[characterise.DISABLE_PULL] = float(waves["vout"][0])
        return original(waves, *arguments)

    monkeypatch.setattr(characterise, "measure_disable", keep_level)
    for pull in (10e3, 20e3):
        monkeypatch.setattr(characterise, "DISABLE_PULL", pull)
        job.data[state].clear()
        delays[pull] = job.point(state, slew, index).delay * 1e-9
        turn_offs[pull] = job.point(state, slew, job.loads("Z", True)[1]).slew * 1e-9
    smallest = job.point(state, slew, job.loads("Z", True)[0]).delay * 1e-9
    job.session.close()

    # from the driven level v0 the pin rises to VDD through R into the index capacitance, and
    # reaches v0 + VDD/10 after R C ln((VDD - v0) / (0.9 VDD - v0))
    farads = index * 1e-12
    rc = {pull: pull * farads * math.log((VDD - v0) / (0.9 * VDD - v0)) for pull, v0 in levels.items()}
    moved = delays[20e3] - delays[10e3]
    print(f"index {index} pF, driven levels {levels}, delays {delays}, RC terms {rc}, smallest load {smallest}")
    # doubling the pull resistor moves the delay by the difference of the RC terms
    assert moved == pytest.approx(rc[20e3] - rc[10e3], rel=0.05, abs=0)
    # the delay is the RC term plus the driver's turn-off, which the smallest load bounds
    assert rc[10e3] < delays[10e3] < rc[10e3] + max(smallest, 0.0) + 5e-12
    # The pin's RC edge doubles with the pull, the driver's own turn-off must not. It is read against
    # the current when on, which halves, so TE_B's coupling into Z weighs twice as much at 20 kOhm
    # (24 % apart at typ), and the bound is set to catch a factor of 2.
    ratio = turn_offs[20e3] / turn_offs[10e3]
    print(f"turn-off {turn_offs}, ratio {ratio:.3f}")
    assert 2 / 3 < ratio < 3 / 2


# the written Z pin

def test_liberty_z_pin_and_disable_group(tmp_path):
    from worstarc.characterise.cell import ArcTables, CellResult
    from worstarc.characterise.liberty_writer import cell_lines, template_names

    job = ebufn_job(tmp_path)
    axes = ([0.0186, 0.0966], [0.0067, 0.0525])
    tables, all_axes = {}, {}
    for arc in job.discovery.arcs:
        for rising in (True, False):
            all_axes[(arc.name, rising)] = axes
            tables[(arc.name, None, rising)] = ArcTables(numpy.full((2, 2), 0.05), numpy.full((2, 2), 0.03))
    capacitance = {"A": {"rise": 0.0026, "fall": 0.0025}, "TE_B": {"rise": 0.003, "fall": 0.0031},
                   "Z": {"rise": 0.0057, "fall": 0.005}}
    result = CellResult(job.cell, job.discovery, job.corner, 2, all_axes, tables, capacitance, 0.6)
    text = "\n".join(cell_lines(result, 18.144, template_names([result])))
    pin = text[text.index("pin (Z)"):]
    assert 'three_state : "TE_B";' in pin and "rise_capacitance : 0.0057;" in pin
    assert "fall_capacitance : 0.005;" in pin and "capacitance : 0.00535;" in pin
    disable = pin[pin.index("timing_type : three_state_disable"):]
    disable = disable[:disable.index("timing ()") if "timing ()" in disable else len(disable)]
    # OpenSTA warns on a disable group without transition tables
    assert "cell_rise" in disable and "fall_transition" in disable
    enable = pin[pin.index("timing_type : three_state_enable"):]
    assert "timing_sense : negative_unate;" in pin[pin.index("TE_B"):pin.index("three_state_enable")]
    assert "rise_transition" in enable


def test_timestep_too_small_runs_again_with_a_nudged_step(tmp_path, monkeypatch):
    job = ebufn_job(tmp_path)
    job.offsets = {("Z", True): 0.0057, ("Z", False): 0.005}
    sent = []

    def run(commands, columns, what):
        sent.append(commands.splitlines()[-1])
        if len(sent) == 1:
            raise spice.SpiceError("ngspice error while x: doAnalyses: TRAN:  Timestep too small; time = 1.26e-10")
        raise spice.SpiceError("stop after the second run")

    monkeypatch.setattr(job.session, "run", run)
    state = next(s for s in job.states if s.timing_type == "combinational")
    with pytest.raises(CharacteriseError, match="stop after the second run"):
        job.point(state, job.header.slews[0], job.loads("Z", state.output_rising)[0])
    first, second = (float(line.split()[1]) for line in sent)
    print(sent)
    assert second == pytest.approx(first * 0.97, rel=1e-3, abs=0)


# the Z capacitance against a second simulation

def test_z_capacitance_against_a_constant_current(tmp_path):
    # A constant current charges the floating Z from 0 V to VDD with the driver off (TE_B and A
    # high, the state that gives the larger capacitance); the charge over the swing is the current
    # times the time it takes, which must match the ramp-source measurement of the rise edge.
    from worstarc.kit.netlist import subckt_text
    job = ebufn_job(tmp_path)
    measured = job.off_capacitance("Z")
    job.session.close()
    current = 20e-6
    folder = tmp_path / "current"
    folder.mkdir()
    shutil.copy(spice.ngspice_dir() / ".spiceinit", folder / ".spiceinit")
    cell = job.cell
    deck = "\n".join([
        "* Z of ebufn_2 charged by a constant current with the driver off",
        ".lib cornerMOSlv.lib mos_tt", ".temp 25", ".option reltol=1e-4",
        subckt_text(cell),
        "vvdd vdd 0 dc 1.2", "vvss vss 0 dc 0", "va a 0 dc 1.2", "vte_b te_b 0 dc 1.2",
        "xdut z a te_b vdd vss sg13g2_ebufn_2",
        "rkeep z 0 1e12", ".ic v(z)=0",
        f"iz 0 z pwl(0 0 10p 0 11p {current:g} 1 {current:g})",
        ".control", "tran 0.1p 1n", "meas tran tfull when v(z)=1.2 rise=1", "quit", ".endc", ".end", ""])
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    line = next(l for l in result.stdout.splitlines() if l.strip().startswith("tfull"))
    full_time = float(line.split("=")[1].split()[0])
    second = current * (full_time - 10.5e-12) / 1.2 / 1e-12
    print(f"Z rise capacitance: ramp source {measured['rise'] * 1000:.3f} fF, constant current "
          f"{second * 1000:.3f} fF; fall by the ramp source {measured['fall'] * 1000:.3f} fF")
    assert second == pytest.approx(measured["rise"], rel=0.05)
    # the fall edge differs by more than the bound, so a swapped edge would show
    assert abs(measured["fall"] - measured["rise"]) > 0.05 * measured["rise"]
