# Characterisation tests

import os
import shutil

import numpy
import pytest

from worstarc.kit import kitlib
from worstarc.kit import ngspice as spice
from worstarc.characterise.cell import (CellJob, CharacteriseError, Measured, capacitance_slew, drive_strength,
                                       load_axis)
from worstarc.discovery.discover import Arc, Cube, Discovery, discover
from worstarc.characterise.grid import MAX_POINTS, slowest_table
from worstarc.kit.netlist import Cell, Device, kit_paths, read_cell

ELEVEN = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_a21oi_1", "sg13g2_xor2_1",
          "sg13g2_a221oi_1", "sg13g2_mux2_1", "sg13g2_ebufn_2", "sg13g2_buf_8", "sg13g2_xnor2_1",
          "sg13g2_einvn_2"]


def cell(name):
    return read_cell(name, *kit_paths(os.environ.get("PDK_ROOT", "/opt/pdk")))


@pytest.mark.parametrize("name", ELEVEN)
def test_max_capacitance_matches_the_kit(name):
    header = kitlib.header("typ_1p20V_25C")
    ours = load_axis(header.loads, drive_strength(cell(name)))
    pins, _ = kitlib.kit_cell("typ_1p20V_25C", name)
    library = kitlib.kit_library("typ_1p20V_25C")
    group = library.get_group("cell", name)
    kit = [float(p["max_capacitance"]) for p in group.get_groups("pin") if p["max_capacitance"] is not None]
    print(f"{name}: drive {drive_strength(cell(name))}, last load {ours[-1]} pF, kit {kit}")
    assert kit and ours[-1] == pytest.approx(kit[0], rel=1e-6)
    assert set(header.loads[:1]) <= set(ours)


def make_job(name, tmp_path):
    found = cell(name)
    return CellJob(found, discover(found), kitlib.corner("typ_1p20V_25C"), kitlib.header("typ_1p20V_25C"),
                   tmp_path / "run", spice.Cache(tmp_path / "cache"), log=print)


@pytest.mark.parametrize("order", [(0.2, 0.3), (0.3, 0.2)])
def test_default_table_takes_the_slowest_state(tmp_path, order):
    print(f"two side states of a21oi B1 with delays {order}")
    job = make_job("sg13g2_a21oi_1", tmp_path)
    arc = next(a for a in job.discovery.arcs if a.related_pin == "B1")
    states = job.arc_states(arc, True)[:2]
    axes = ([0.1, 0.2], [0.01, 0.02])
    for state, delay in zip(states, order):
        for slew in axes[0]:
            for load in axes[1]:
                job.data[state][(slew, load)] = Measured(delay, delay * 2)
    delay, slew, chosen = slowest_table(states, axes, job.point)
    assert numpy.all(delay == 0.3) and numpy.all(slew == 0.6)
    assert chosen[(0.1, 0.01)] == states[order.index(0.3)]


@pytest.mark.parametrize("order", [(1e-15, 3e-15, 2e-15), (3e-15, 1e-15, 2e-15)])
def test_pin_capacitance_takes_the_largest_state(tmp_path, order):
    print(f"capacitance of a21oi B1 over its side states, {order} in turn: the largest is taken")
    job = make_job("sg13g2_a21oi_1", tmp_path)
    slew = capacitance_slew(job.corner, job.time_scale)
    values = iter(order * 20)
    for state in job.states:
        value = next(values)
        job.data[state][(slew, job.capacitance_load(state))] = Measured(0.1, 0.1, (0.0, 0.0), None, value)
    capacitance = job.capacitance()
    assert capacitance["B1"]["rise"] == pytest.approx(0.003)
    assert capacitance["B1"]["fall"] == pytest.approx(0.003)


@pytest.mark.parametrize("cell, drive, expected", [("sg13g2_inv_1", 1, 0.0096), ("sg13g2_buf_8", 8, 0.0768)])
def test_pin_capacitance_load_scales_with_the_drive(tmp_path, cell, drive, expected):
    print(f"{cell} (drive {drive}) is loaded by 9.6 fF a drive while its input capacitance is measured")
    job = make_job(cell, tmp_path)
    assert job.drive == drive
    assert {job.capacitance_load(state) for state in job.states} == {expected}


@pytest.mark.parametrize("corner, expected", [("typ_1p20V_25C", 0.13), ("slow_1p08V_125C", 0.195)])
def test_pin_capacitance_slew_follows_the_corner(corner, expected):
    print(f"an input's capacitance is measured at {expected} ns at {corner}")
    assert capacitance_slew(kitlib.corner(corner), 1e-9) == pytest.approx(expected, rel=1e-9, abs=0)


def test_pin_capacitance_load_of_a_three_state_output_holds_its_own(tmp_path):
    print("einvn_2 with 5.724 fF of Z rising and 5.040 fF falling: 19.2 fF outside plus Z's own")
    job = make_job("sg13g2_einvn_2", tmp_path)
    job.offsets = {("Z", True): 0.005724, ("Z", False): 0.00504}
    for state in job.states:
        own = job.offsets[("Z", state.output_rising)]
        assert job.capacitance_load(state) == pytest.approx(0.0096 * job.drive + own, abs=1e-9)
    assert job.drive == 2


def test_point_against_a_fine_step_simulation(tmp_path):
    print("inv_1 at typ, slew 174 ps, load 39 fF: window rule against tmax of 0.1 ps")
    job = make_job("sg13g2_inv_1", tmp_path)
    rising = next(s for s in job.states if s.output_rising)
    falling = next(s for s in job.states if not s.output_rising)
    try:
        for state in (rising, falling):
            job.point(state, 0.0966, 0.039)
            normal = job.point(state, 0.174, 0.039)
            fine = _fine(job, state, 0.174, 0.039)
            print(f"  {state.label}: {normal.delay * 1000:.3f} ps against {fine * 1000:.3f} ps")
            assert abs(normal.delay - fine) * 1000 < 0.5
        rise, fall = job.data[rising][(0.174, 0.039)], job.data[falling][(0.174, 0.039)]
        assert rise.delay != pytest.approx(fall.delay, rel=0.02)
    finally:
        job.session.close()


def _fine(job, state, slew, load):
    from worstarc.characterise import decks
    from worstarc.characterise.measure import measure_edge

    full = slew * 1e-9 / 0.6
    commands = decks.point_commands(job.cell, state.related, state.input_rising, state.side_dict,
                                    state.pin, load * 1e-12, 10e-12, full, job.corner.vdd, 3e-9, 0.1e-12)
    columns = {"vin": f"v({state.related})", "vout": f"v({state.pin})", "iin": f"i(v{state.related})"}
    waves = job.session.run(commands, columns, "fine step")
    edge = measure_edge(waves, job.corner.vdd, job.header, state.input_rising, state.output_rising, 10e-12)
    return edge.delay * 1e9


def fake_kit(root):
    # a copy of the kit's ngspice set-up, so that a model file can be touched
    source = spice.pdk_root() / spice.PDK / "libs.tech" / "ngspice"
    target = root / spice.PDK / "libs.tech" / "ngspice"
    shutil.copytree(source, target)
    return target


def test_cache_key_follows_included_model_files(tmp_path, monkeypatch):
    print("touching a model file reached through .lib changes the key")
    cache = spice.Cache(tmp_path / "cache")
    spice.environment_hash.cache_clear()
    models = fake_kit(tmp_path / "kit") / "models"
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    try:
        before = cache.key("deck", "tran")
        with open(models / "sg13g2_moslv_parm.lib", "a") as handle:
            handle.write("\n* touched\n")
        spice.environment_hash.cache_clear()
        after = cache.key("deck", "tran")
        assert before != after
        assert cache.key("deck", "tran") != cache.key("deck2", "tran")
        assert cache.key("deck", "tran") != cache.key("deck", "tran 1")
    finally:
        spice.environment_hash.cache_clear()


def test_threshold_change_moves_the_measurement():
    print("the same waveform measured with other thresholds gives another delay")
    from dataclasses import replace

    from tests.test_measure import rc_waves
    from worstarc.characterise.measure import measure_edge

    header = kitlib.header("typ_1p20V_25C")
    other = replace(header, attributes=dict(header.attributes, output_threshold_pct_rise="40"))
    waves = rc_waves(50e-12, True)
    first = measure_edge(waves, 1.2, header, True, True, 10e-12)
    second = measure_edge(waves, 1.2, other, True, True, 10e-12)
    assert second.delay < first.delay


def test_missing_kit_fails(monkeypatch, tmp_path):
    print("a PDK_ROOT without the kit is an error")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="spiceinit"):
        spice.ngspice_dir()


def test_each_plot_is_freed_after_its_waveform_is_written(tmp_path):
    # ngspice keeps every transient's plot; a session that kept 1,500 of them ran its last 250
    # transients at 139 ms against 78 ms with the plots freed
    job = make_job("sg13g2_inv_1", tmp_path)
    state = job.states[0]
    job.point(state, job.header.slews[0], 0.001)
    job.point(state, job.header.slews[1], 0.001)
    job.session.close()
    log = (tmp_path / "run" / "ngspice.log").read_text()
    sent = [line.split("-> ", 1)[1].strip() for line in log.splitlines() if "-> " in line]
    writes = [index for index, line in enumerate(sent) if line.startswith("wrdata point.txt")]
    print(f"{len(writes)} waveforms written")
    assert len(writes) >= 2
    assert all(sent[index + 1] == "destroy all" for index in writes)


@pytest.mark.parametrize("order", [(1.0, 2.0), (2.0, 1.0)])
def test_pin_receiver_takes_the_largest_state_on_each_segment(tmp_path, order):
    print(f"a21oi B1 receiver capacitance from three side states, scaled {order} on the two segments")
    from worstarc.characterise.grid import midpoint

    job = make_job("sg13g2_a21oi_1", tmp_path)
    slews = list(job.header.slews)
    slews += [midpoint(low, high) for low, high in zip(slews[:-1], slews[1:])]
    load = load_axis(job.header.loads, job.drive)[2]
    for rising in (True, False):
        states = [s for s in job.states if s.related == "B1" and s.input_rising == rising]
        for index, state in enumerate(states):
            # the largest first segment comes from one state, the largest second from another
            first = (1 + (index == 0)) * order[0] * 1e-15
            second = (1 + (index == 1)) * order[1] * 1e-15
            for slew in slews:
                job.data[state][(slew, load)] = Measured(0.1, 0.1, (first + slew * 1e-16, second))
    for state in job.states:
        if state.related != "B1":
            for slew in slews:
                job.data[state][(slew, job.loads(state.pin, state.output_rising)[2])] = Measured(0.1, 0.1, (1e-15, 1e-15))
    found, left_out = job.pin_receivers()
    assert left_out == {}
    found = found["B1"]
    for rising in (True, False):
        axis, first, second = found[rising]
        assert axis == list(job.header.slews)
        # in pF: twice the scale, and the first segment's slope of 0.1 fF a nanosecond
        assert first[0] == pytest.approx((2 * order[0] + job.header.slews[0] * 0.1) * 1e-3, rel=1e-9)
        assert second[-1] == pytest.approx(2 * order[1] * 1e-3, rel=1e-9)


def test_coarsest_step_counts_the_steps_that_straddle_the_window():
    from worstarc.characterise.measure import coarsest_step

    time = numpy.array([0.0, 1.0, 2.0, 5.0, 6.0, 6.5, 10.0])
    assert coarsest_step(time, 5.5, 0.4) == 1.0
    assert coarsest_step(time, 4.0, 1.5) == 3.0
    assert coarsest_step(time, 8.0, 1.0) == 3.5


@pytest.mark.parametrize("spacing, runs", [(1.9, 1), (2.1, 2)])
def test_a_point_run_too_coarsely_runs_again_at_the_tmax_rule(tmp_path, monkeypatch, spacing, runs):
    print(f"an edge run at {spacing} times the tmax rule of its own slew")
    from scipy.special import expit

    job = make_job("sg13g2_inv_1", tmp_path)
    state = next(s for s in job.states if s.output_rising)
    vdd = job.corner.vdd
    width = 20e-12                      # logistic edge: 20-80 % slew of 2 ln 4 widths
    rule = 2 * numpy.log(4) * width / 0.6 / 40
    sent = []

    def run(commands, columns, what):
        sent.append(float(commands.splitlines()[-1].split()[1]))
        step = rule * (spacing if len(sent) == 1 else 1.0)
        time = numpy.arange(0, 1.2e-9, step)
        vin = numpy.clip((time - 10e-12) / 31e-12, 0, 1) * vdd
        vout = vdd * expit((time - 200e-12) / width)
        return {"time": time, "vin": vdd - vin, "vout": vout, "iload": numpy.zeros_like(time),
                "iin": 2e-15 * numpy.gradient(vin, time), "ivdd": numpy.zeros_like(time)}

    monkeypatch.setattr(job.session, "run", run)
    job.point(state, job.header.slews[0], 0.001)
    print(f"  tmax of each run: {sent}")
    assert len(sent) == runs
    if runs == 2:
        assert sent[1] == pytest.approx(rule, rel=0.01)


@pytest.mark.parametrize("known, asked", [
    (((0.1, 0.01), (0.1, 0.03), (0.05, 0.02)), (0.1, 0.02)),     # two loads of the same slew
    (((0.1, 0.02), (0.5, 0.02), (0.5, 0.01)), (0.2, 0.02)),      # two slews of the same load
])
def test_estimate_between_two_neighbours_is_interpolated(tmp_path, known, asked):
    print(f"points {known}: the edge at {asked} lies between the first two, and the third is off its lines")
    job = make_job("sg13g2_inv_1", tmp_path)
    state = job.states[0]
    for point, value in zip(known, ((0.050, 0.040), (0.130, 0.200), (0.900, 0.900))):
        job.data[state][point] = Measured(*value)
    delay, slew = job._estimate(state, *asked)
    print(f"  delay {delay:.4f} ns, slew {slew:.4f} ns")
    assert delay == pytest.approx(0.090 if asked[0] == 0.1 else 0.070)
    assert slew == pytest.approx(0.120 if asked[0] == 0.1 else 0.080)


@pytest.mark.parametrize("values, expected", [((0.05, 0.08), (0.11, 0.11)), ((0.08, 0.05), (0.05, 0.05))])
def test_estimate_beyond_two_loads_is_no_faster_than_the_nearer(tmp_path, values, expected):
    print(f"edges {values} at 10 and 20 fF give {expected} at 30 fF")
    job = make_job("sg13g2_inv_1", tmp_path)
    state = job.states[0]
    for load, value in zip((0.01, 0.02), values):
        job.data[state][(0.1, load)] = Measured(value, value)
    delay, slew = job._estimate(state, 0.1, 0.03)
    assert (delay, slew) == pytest.approx(expected)


def test_a_waveform_whose_time_goes_back_is_refused(tmp_path):
    print("a written waveform with a stretch of rejected time points after the last accepted one")
    session = spice.Session("* deck", tmp_path, "test", spice.Cache(tmp_path / "cache"))
    time = [k * 1e-12 for k in range(12)] + [5.5e-12, 6.5e-12]
    path = tmp_path / "point.txt"
    path.write_text("time v(y)\n" + "\n".join(f"{t:.6e} {0.1 * k:.3f}" for k, t in enumerate(time)) + "\n")
    with pytest.raises(spice.SpiceError, match="time goes back from 1.100000e-11 s to 5.500000e-12 s"):
        session._read(path, {"vout": "v(y)"}, "the test point")
    twice = [k * 1e-12 for k in range(12)] + [11e-12, 12e-12]
    path.write_text("time v(y)\n" + "\n".join(f"{t:.6e} {0.1 * k:.3f}" for k, t in enumerate(twice)) + "\n")
    assert len(session._read(path, {"vout": "v(y)"}, "the test point")["time"]) == 14


def test_a_point_whose_time_goes_back_runs_again_with_a_nudged_tmax(tmp_path, monkeypatch):
    print("the first run's waveform goes back in time, the second is clean")
    from scipy.special import expit

    job = make_job("sg13g2_inv_1", tmp_path)
    state = next(s for s in job.states if s.output_rising)
    vdd = job.corner.vdd
    sent = []

    def run(commands, columns, what):
        sent.append(float(commands.splitlines()[-1].split()[1]))
        if len(sent) == 1:
            raise spice.SpiceError(f"test: waveform of {what}: time goes back from 3.2e-09 s to 3.0e-09 s")
        time = numpy.arange(0, 1.2e-9, 0.2e-12)
        vin = numpy.clip((time - 10e-12) / 31e-12, 0, 1) * vdd
        return {"time": time, "vin": vdd - vin, "vout": vdd * expit((time - 200e-12) / 20e-12),
                "iload": numpy.zeros_like(time), "iin": 2e-15 * numpy.gradient(vin, time),
                "ivdd": numpy.zeros_like(time)}

    monkeypatch.setattr(job.session, "run", run)
    job.point(state, job.header.slews[0], 0.001)
    print(f"  tmax of each run: {sent}")
    assert len(sent) == 2 and sent[1] == pytest.approx(sent[0] * 0.97)


def stepped_receiver(job, height, inputs=("A",)):
    """A point whose capacitance 2 steps from 3 fF by height fF at 0.3 ns on a rising input, and
    whose delay and slew are straight in slew and load."""
    def point(state, slew, load):
        second = 3e-15 + (height * 1e-15 if state.related in inputs and state.input_rising and slew >= 0.3 else 0.0)
        return Measured(0.01 + 0.2 * slew + 3 * load, 0.01 + 0.3 * slew + 5 * load, (2e-15, second))
    job.point = point


@pytest.mark.parametrize("height, kept", [(1.0, False), (0.38, True), (0.42, False)])
def test_pin_receiver_at_the_limit_is_judged_at_the_whole_bound(tmp_path, height, kept):
    print(f"inv_1 A: capacitance 2 steps from 3 to {3 + height:g} fF at 0.3 ns on the rising edge")
    from worstarc.characterise.grid import intervals, midpoint, splittable

    job = make_job("sg13g2_inv_1", tmp_path)
    lines = []
    job.log = lines.append
    stepped_receiver(job, height)
    found, left_out = job.pin_receivers()
    print("\n".join(lines + left_out.get("A", [])))

    # the rising edge stops growing at the count limit or at six digits
    assert any("A rising, pin-level receiver capacitance stays at" in line for line in lines)
    assert not any("A falling" in line for line in lines)
    if kept:
        assert left_out == {}
        slews = found["A"][True][0]
        step = next(pair for pair in intervals(slews) if pair[0] < 0.3 <= pair[1])
        grown = sorted(slews + [midpoint(*step)])
        assert len(grown) > MAX_POINTS or not all(splittable(*pair) for pair in intervals(grown))
        assert found["A"][False][0] == list(job.header.slews)
        return

    # the whole group is left out, with the worst error of the rising edge's capacitance 2
    assert found == {}
    assert len(left_out["A"]) == 1
    line = left_out["A"][0]
    assert line.startswith("A rising, pin-level: receiver 2 at slew 0.3") and "load" not in line
    assert f"table {3 + height / 2:.5g} fF" in line
    simulated = 3 + height if f"ngspice {3 + height:.5g} fF" in line else 3.0
    assert f"ngspice {simulated:.5g} fF ({100 * height / 2 / simulated:.1f} %)" in line


def test_pin_receiver_group_left_out_of_the_library(tmp_path):
    print("inv_1 with a 1 fF step in A's capacitance 2: the build goes on without A's pin-level group")
    from worstarc.cli import left_out
    from worstarc.characterise.liberty_writer import write_library

    job = make_job("sg13g2_inv_1", tmp_path)
    stepped_receiver(job, 1.0)
    result = job.run()
    print("\n".join(f"  {key}: {lines}" for key, lines in result.receivers_omitted.items()))
    assert "A" not in result.pin_receivers
    assert result.receivers_omitted["A"][0].startswith("A rising, pin-level: receiver 2")
    assert "A(receiver)" in left_out(result)
    assert not result.omitted

    text = write_library(tmp_path / "inv.lib", "x", job.corner, job.header, [result], {"sg13g2_inv_1": 1.0},
                         "test").read_text()
    pin = text.split("pin (A) {")[1].split("pin (Y) {")[0]
    assert "receiver_capacitance ()" not in pin
    assert "lu_table_template (receiver_" not in text


def test_pin_receiver_missing_its_point_fails(tmp_path):
    print("a receiver point that cannot be measured stops the pin-level group")
    job = make_job("sg13g2_inv_1", tmp_path)

    def point(state, slew, load):
        raise CharacteriseError(f"sg13g2_inv_1: {state.label}: no point at slew {slew}")
    job.point = point
    with pytest.raises(CharacteriseError, match="no point at slew"):
        job.pin_receivers()


def made_up_three_state_cell():
    """Z = A&B while EN is high. Its enable and disable arcs have two cubes that drive 0 (!A and
    A&!B) and one that drives 1 (A&B)."""
    ports = ["A", "B", "EN", "Z", "VDD", "VSS"]
    directions = {"A": "input", "B": "input", "EN": "input", "Z": "output", "VDD": "inout", "VSS": "inout"}
    devices = [Device("N1", "nmos", "sg13_lv_nmos", "Z", "A", "VSS", "VSS", 0.74e-6, 0.13e-6, 1, 1),
               Device("P1", "pmos", "sg13_lv_pmos", "Z", "A", "VDD", "VDD", 1.12e-6, 0.13e-6, 1, 1)]
    made_up = Cell("made_up_ebuf3", ports, directions, devices)

    def cubes(sense):
        return [Cube({"A": 0}, sense, [{"A": 0, "B": 0}, {"A": 0, "B": 1}], 0),
                Cube({"A": 1, "B": 0}, sense, [{"A": 1, "B": 0}], 0),
                Cube({"A": 1, "B": 1}, sense, [{"A": 1, "B": 1}], 1)]
    arcs = [Arc("Z", "A", "combinational", "positive_unate", [Cube({"B": 1, "EN": 1}, "positive_unate", [{"B": 1, "EN": 1}])]),
            Arc("Z", "B", "combinational", "positive_unate", [Cube({"A": 1, "EN": 1}, "positive_unate", [{"A": 1, "EN": 1}])]),
            Arc("Z", "EN", "three_state_enable", "positive_unate", cubes("positive_unate")),
            Arc("Z", "EN", "three_state_disable", "negative_unate", cubes("negative_unate"))]
    table = [("Z" if not (k >> 2) & 1 else int(k & 3 == 3)) for k in range(8)]
    return made_up, Discovery(made_up, [], [], {"Z": "A&B"}, {"Z": "!EN"}, {"Z": table}, arcs)


def test_three_state_cube_alone_at_its_level_builds(tmp_path):
    print("made_up_ebuf3: the lone A&B cube of EN->Z gets a when group with its one output edge")
    from worstarc.characterise.liberty_writer import write_library
    from worstarc.kit.tools import read_check

    made_up, discovery = made_up_three_state_cell()
    enable = next(a for a in discovery.arcs if a.timing_type == "three_state_enable")
    assert enable.conditional
    job = CellJob(made_up, discovery, kitlib.corner("typ_1p20V_25C"), kitlib.header("typ_1p20V_25C"),
                  tmp_path / "run", spice.Cache(tmp_path / "cache"), log=print)
    assert not job.arc_states(enable, False, {"A": 1, "B": 1})

    def point(state, slew, load):
        return Measured(0.01 + 0.2 * slew + 3 * load, 0.01 + 0.3 * slew + 5 * load, (2e-15, 2e-15))
    job.point = point
    job.off_capacitance = lambda pin: {"rise": 0.005, "fall": 0.005}
    result = job.run()

    # one edge in each when group, and no group without when beside them
    for arc in (a for a in discovery.arcs if a.timing_type != "combinational"):
        edges = {when: sorted(rising for name, at, rising in result.tables if name == arc.name and at == when)
                 for when in (None, "!A", "A&!B", "A&B")}
        print(f"  {arc.name}: {edges}")
        level_one = arc.timing_type == "three_state_enable"
        assert edges == {None: [], "!A": [not level_one], "A&!B": [not level_one], "A&B": [level_one]}
    assert not result.omitted and not result.receivers_omitted

    # OpenSTA reads the written library without a warning
    path = write_library(tmp_path / "lib" / "made_up.lib", "made_up", job.corner, job.header, [result],
                         {"made_up_ebuf3": 1.0}, "test")
    group = path.read_text().split('when : "A&B";')[1].split("timing ()")[0]
    assert "cell_rise" in group and "cell_fall" not in group
    assert read_check([path], tmp_path / "read.log") == 1
