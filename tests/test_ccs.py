# Current vector and receiver capacitance tests

from pathlib import Path

import numpy
import pytest
from scipy.special import expit

from worstarc.characterise import ccs
from worstarc.characterise import decks
from worstarc.kit import kitlib
from worstarc.kit import ngspice as spice
from worstarc.characterise.cell import CharacteriseError, Measured
from worstarc.characterise.liberty_reader import LibraryError
from worstarc.checks.receivers import off_grid, within
from worstarc.checks.vectors import CheckError, check_ccs, ccs_command

from .test_characterise import make_job

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def edge(time, t0, width, swing=VDD):
    # a smooth full-swing rise centred on t0
    return swing * expit((time - t0) / width)


# the inv_1 point against its own waveform

def test_inv_1_vector_rebuilds_its_waveform(tmp_path):
    print("inv_1 at typ, A rising, slew 57.6 ps, load 12.2 fF: vector against the ngspice waveform")
    job = make_job("sg13g2_inv_1", tmp_path)
    state = next(s for s in job.states if not s.output_rising)
    kept = {}
    source = job.current_source

    def keep(state, waves, load, measured):
        kept.update(waves=waves, measured=measured)
        return source(state, waves, load, measured)

    job.current_source = keep
    try:
        point = job.point(state, 0.0576, 0.0122)
    finally:
        job.session.close()
    vector, waves = point.vector, kept["waves"]
    times, currents = numpy.array(vector.times), numpy.array(vector.currents)
    load = 0.0122e-12

    # the rebuilt voltage falls from VDD by the integral of the current into the load
    rebuilt = VDD + ccs.pwl_charge(times, currents, waves["time"]) / load
    moved = VDD - waves["vout"]
    judged = (waves["time"] >= times[0]) & (moved >= 0.05 * VDD) & (moved <= 0.95 * VDD)
    error = numpy.abs(rebuilt - waves["vout"])[judged].max() / VDD
    print(f"  {vector.samples} samples, largest rebuilt error {error:.3%} of VDD over {judged.sum()} points")
    assert error <= ccs.VOLTAGE_BOUND
    assert numpy.all(currents <= 0)
    assert vector.reference_time == pytest.approx(kept["measured"].input_time, rel=1e-6, abs=0)

    # charge: C V = 12.2 fF x 1.2 V = 14.64 fC, negative on a fall
    charge = float(numpy.sum(numpy.diff(times) * (currents[:-1] + currents[1:]) / 2))
    print(f"  charge {charge * 1e15:.3f} fC against -14.64 fC")
    assert charge == pytest.approx(-14.64e-15, rel=0.01, abs=0)


# receiver capacitance in time order

def varcap_waves(tmp_path, rising):
    deck = (CASES / "decks" / "varcap.sp").read_text()
    session = spice.Session(deck, tmp_path / ("rise" if rising else "fall"), "varcap", spice.Cache(tmp_path / "cache"))
    full = 0.1e-9 / 0.6
    points = decks.ramp(10e-12, full, VDD, rising)
    commands = f"alter @vin[pwl] = {decks.pwl_vector(points)}\ntran 0.1p 200p 0 0.1p"
    try:
        return session.run(commands, {"vin": "v(in)", "iin": "i(vin)"}, "varcap")
    finally:
        session.close()


@pytest.mark.parametrize("rising, expected", [(False, (2e-15, 4e-15)), (True, (4e-15, 2e-15))])
def test_receiver_segments_follow_time_order(tmp_path, rising, expected):
    print(f"2 fF above the delay threshold and 4 fF below, input {'rising' if rising else 'falling'}")
    header = kitlib.header("typ_1p20V_25C")
    waves = varcap_waves(tmp_path, rising)
    found = ccs.receiver_capacitance(waves["time"], waves["vin"], waves["iin"], VDD,
                                     ccs.receiver_levels(header, rising))
    print(f"  capacitance 1 {found[0] * 1e15:.4f} fF, 2 {found[1] * 1e15:.4f} fF")
    assert found[0] == pytest.approx(expected[0], rel=0.02, abs=0)
    assert found[1] == pytest.approx(expected[1], rel=0.02, abs=0)


@pytest.mark.parametrize("levels", [(0.2, 0.5, 0.8), (0.8, 0.5, 0.2)])
def test_pin_capacitance_is_the_mean_of_equal_steps(levels):
    print(f"segments of 4 and 2 fF over steps of 0.3 each ({levels}): 3 fF between the thresholds")
    assert ccs.pin_capacitance((4e-15, 2e-15), levels) == pytest.approx(3e-15, rel=1e-6, abs=0)
    assert ccs.pin_capacitance((2e-15, 4e-15), levels) == pytest.approx(3e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("levels, expected", [((0.2, 0.4, 0.8), 2.6667e-15), ((0.8, 0.6, 0.2), 2.6667e-15),
                                              ((0.2, 0.6, 0.8), 3.3333e-15)])
def test_pin_capacitance_weighs_each_step(levels, expected):
    print(f"segments of 4 and 2 fF over the steps of {levels}: the charge over the whole step")
    assert ccs.pin_capacitance((4e-15, 2e-15), levels) == pytest.approx(expected, rel=1e-4, abs=0)


def test_pin_capacitance_of_a_variable_capacitor(tmp_path):
    print("4 fF below the delay threshold and 2 fF above, in ngspice: 3 fF between the thresholds")
    header = kitlib.header("typ_1p20V_25C")
    levels = ccs.receiver_levels(header, True)
    waves = varcap_waves(tmp_path, True)
    found = ccs.receiver_capacitance(waves["time"], waves["vin"], waves["iin"], VDD, levels)
    assert ccs.pin_capacitance(found, levels) == pytest.approx(3e-15, rel=0.02, abs=0)


# capacitance over the input ramp

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_capacitance_of_a_variable_capacitor(tmp_path, rising):
    print(f"4 fF below the delay threshold and 2 fF above, in ngspice, input {'rising' if rising else 'falling'}: "
          f"3 fF over the ramp")
    header = kitlib.header("typ_1p20V_25C")
    waves = varcap_waves(tmp_path, rising)
    found = ccs.ramp_capacitance(waves["time"], waves["vin"], waves["iin"], VDD, ccs.receiver_levels(header, rising))
    print(f"  {found * 1e15:.4f} fF")
    assert found == pytest.approx(3e-15, rel=0.01, abs=0)


def ramp_waves(rising, capacitance=2e-15, extra=0.0, start=10e-12, full=20e-12, stop=200e-12):
    """A straight ramp into a linear capacitor plus extra A drawn from mid-ramp to 130 ps, on a
    1 fs grid; ngspice's sign, into the source."""
    time = numpy.arange(0.0, stop, 1e-15)
    fraction = numpy.clip((time - start) / full, 0, 1)
    vin = VDD * (fraction if rising else 1 - fraction)
    inside = (time > start) & (time < start + full)
    current = numpy.where(inside, capacitance * VDD / full, 0.0)
    current = current + numpy.where((time >= start + full / 2) & (time < 130e-12), extra, 0.0)
    return time, vin, -(current if rising else -current)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_capacitance_of_a_late_current(rising):
    print("2 fF on a 20 ps ramp from 10 ps and 1 uA from mid-ramp (20 ps) to 130 ps: 2 fF + 10 aC / 1.2 V")
    levels = (0.2, 0.5, 0.8) if rising else (0.8, 0.5, 0.2)
    time, vin, iin = ramp_waves(rising, extra=1e-6)
    found = ccs.ramp_capacitance(time, vin, iin, VDD, levels)
    assert found == pytest.approx(2e-15 + 10e-18 / VDD, rel=1e-4, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_of_a_driven_edge_is_the_line_through_its_slew_thresholds(rising):
    print("2 fF on a smooth edge: the charge between where the line through its 20 and 80 % points leaves "
          "and reaches the rails")
    time = numpy.arange(0.0, 400e-12, 1e-15)
    vin = edge(time, 150e-12, 15e-12) if rising else VDD - edge(time, 150e-12, 15e-12)
    iin = -2e-15 * numpy.gradient(vin, time)
    levels = (0.2, 0.5, 0.8) if rising else (0.8, 0.5, 0.2)

    # a logistic edge crosses 20 and 80 % at +-ln 4 widths from its centre
    half = 15e-12 * numpy.log(4.0)
    start, end = 150e-12 - half / 0.6, 150e-12 + half / 0.6
    moved = abs(numpy.interp(end, time, vin) - numpy.interp(start, time, vin))
    found = ccs.ramp_capacitance(time, vin, iin, VDD, levels)
    print(f"  {found * 1e15:.4f} fF against {2 * moved / VDD:.4f} fF")
    assert found == pytest.approx(2e-15 * moved / VDD, rel=1e-3, abs=0)
    assert found < 2e-15 * 0.97


def test_ramp_capacitance_needs_the_ramp_inside_the_run():
    time, vin, iin = ramp_waves(True, start=1e-12)
    with pytest.raises(ccs.CcsError, match="not inside the run"):
        ccs.ramp_capacitance(time[2000:], vin[2000:], iin[2000:], VDD, (0.2, 0.5, 0.8))


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_capacitance_of_a_reversed_current_fails(rising):
    time, vin, iin = ramp_waves(rising)
    with pytest.raises(ccs.CcsError, match="not a positive charge"):
        ccs.ramp_capacitance(time, vin, -iin, VDD, (0.2, 0.5, 0.8) if rising else (0.8, 0.5, 0.2))


@pytest.mark.parametrize("measure", [ccs.receiver_capacitance, ccs.ramp_capacitance])
def test_input_capacitance_needs_the_input_to_cross_every_level(measure):
    print(f"{measure.__name__} of an input that stops at 0.7 V")
    time = numpy.linspace(0, 1e-10, 50)
    vin = numpy.linspace(0, 0.7, 50)
    with pytest.raises(ccs.CcsError, match="never crosses 0.96 V rising"):
        measure(time, vin, numpy.zeros(50), VDD, (0.2, 0.5, 0.8))


# the start after a Miller excursion

def test_vector_starts_after_a_miller_excursion():
    print("output dips to -85 mV before it rises: no negative sample, start after the dip")
    time = numpy.linspace(0, 400e-12, 4001)
    dip = -0.085 * numpy.exp(-((time - 40e-12) / 12e-12) ** 2)
    vout = edge(time, 150e-12, 15e-12) + dip
    vector = ccs.current_vector(time, vout, 10e-15, VDD, True, 30e-12)
    back = time[(time > 40e-12) & (vout >= ccs.RAIL_BAND * VDD)][0]
    print(f"  {vector.samples} samples from {vector.times[0] * 1e12:.2f} ps, dip over at {back * 1e12:.2f} ps")
    assert vector.times[0] >= back - 0.2e-12
    assert min(vector.currents) >= 0
    assert abs(vector.charge_error) <= ccs.CHARGE_BOUND


def test_a_window_opened_at_the_dip_would_hold_more_charge():
    time = numpy.linspace(0, 400e-12, 4001)
    vout = edge(time, 150e-12, 15e-12) - 0.085 * numpy.exp(-((time - 40e-12) / 12e-12) ** 2)
    flow = 10e-15 * numpy.gradient(vout, time)
    positive = time > 40e-12
    print("the dip carries charge of both signs, so a window from the first current holds the wrong charge")
    assert flow[~positive].min() < 0 and flow[positive & (time < 60e-12)].max() > 0


def test_a_turn_back_before_the_edge_is_netted():
    print("output rises 28.7 mV, falls back to 20 mV, then makes its edge: no negative sample")
    time = numpy.linspace(0, 600e-12, 6001)
    bump = 0.0287 * numpy.exp(-((time - 30e-12) / 8e-12) ** 2)
    step = 0.020 * expit((time - 30e-12) / 2e-12)
    vout = numpy.maximum(bump, step) + edge(time, 250e-12, 25e-12, VDD - 0.020)
    vector = ccs.current_vector(time, vout, 23.4e-15, VDD, True, 20e-12)
    print(f"  {vector.samples} samples, rebuilt error {vector.voltage_error:.3%} of VDD, "
          f"charge {vector.charge_error:+.3%}")
    assert min(vector.currents) >= 0
    assert vector.voltage_error <= ccs.VOLTAGE_BOUND and abs(vector.charge_error) <= ccs.CHARGE_BOUND


def xnor2_shape(time, dip):
    """A fall from VDD that dips by dip during the input ramp, climbs back to 0.9 % of VDD below
    the rail and then makes its edge, as xnor2 B falling does at 18.6 ps and 6.6 fF."""
    early = dip * numpy.exp(-((time - 45e-12) / 18e-12) ** 2)
    held = 0.009 * VDD * expit((time - 45e-12) / 4e-12)
    moved = numpy.maximum(early, held) + edge(time, 180e-12, 30e-12, VDD - 0.009 * VDD)
    return VDD - moved


def test_a_dip_past_five_percent_before_the_edge_is_judged_from_its_turn():
    dip = 0.065 * VDD
    print(f"a fall that dips {dip / VDD:.1%} of VDD, turns back and then makes its edge")
    time = numpy.linspace(0, 1.2e-9, 12001)
    vout = xnor2_shape(time, dip)
    vector = ccs.current_vector(time, vout, 6.6e-15, VDD, False, 10e-12)
    print(f"  {vector.samples} samples, rebuilt error {vector.voltage_error:.3%} of VDD after the turn, "
          f"charge {vector.charge_error:+.3%}")
    assert vector.samples <= ccs.MAX_SAMPLES
    assert max(vector.currents) <= 0
    assert vector.voltage_error <= ccs.VOLTAGE_BOUND and abs(vector.charge_error) <= ccs.CHARGE_BOUND

    # after the turn the rebuilt voltage follows the waveform; before it, it holds only the net
    # charge, so at the dip it is off by about the dip
    times, currents = numpy.array(vector.times), numpy.array(vector.currents)
    rebuilt = VDD + ccs.pwl_charge(times, currents, time) / 6.6e-15
    at_dip = numpy.argmin(numpy.where(time < 100e-12, vout, VDD))
    turn = time[at_dip + numpy.argmax(numpy.where(time[at_dip:] < 150e-12, vout[at_dip:], -1.0))]
    after = (time >= turn) & (VDD - vout >= 0.05 * VDD) & (VDD - vout <= 0.95 * VDD)
    print(f"  turn at {turn * 1e12:.1f} ps")
    assert numpy.abs(rebuilt - vout)[after].max() <= ccs.VOLTAGE_BOUND * VDD
    print(f"  at the dip: ngspice-like {vout[at_dip]:.4f} V, rebuilt {rebuilt[at_dip]:.4f} V")
    assert abs(rebuilt[at_dip] - vout[at_dip]) > 0.5 * (dip - 0.009 * VDD)


def test_early_turn_is_the_last_backward_sample_before_half():
    grid = numpy.arange(6.0)
    flow = numpy.array([1.0, -1.0, 2.0, -0.5, 3.0, -1.0])
    assert ccs.early_turn(grid, flow, 4.5) == 3
    assert ccs.early_turn(grid, flow, 2.5) == 1
    assert ccs.early_turn(grid, numpy.abs(flow), 4.5) is None


def test_netting_keeps_the_charge_at_the_turn():
    grid = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    flow = numpy.array([0.0, 4.0, -2.0, 1.0, 3.0])
    charge = numpy.array([0.0, 2.0, 2.5, 2.0, 4.0])
    netted = ccs.net_early_current(grid, flow, charge, 3.5)
    # the positive part before the last negative sample holds 4; the load holds 2.5 there
    assert netted[:3] == pytest.approx([0.0, 2.5, 0.0])
    assert netted[3:] == pytest.approx([1.0, 3.0])
    # nothing of the wrong sign ahead of half the swing: the current is kept as it is
    positive = numpy.abs(flow)
    assert ccs.net_early_current(grid, positive, charge, 3.5) is positive
    assert ccs.net_early_current(grid, flow, charge, 1.5) is flow


# sampling limits

def test_a_waveform_that_needs_more_than_forty_samples_fails():
    print("a staircase of 30 steps cannot be held by 40 samples")
    time = numpy.linspace(0, 3.5e-9, 35001)
    vout = sum(edge(time, 100e-12 * (k + 1), 3e-12, VDD / 30) for k in range(30))
    with pytest.raises(ccs.CcsError, match="40 samples leave the rebuilt voltage"):
        ccs.current_vector(time, vout, 10e-15, VDD, True, 0.0)


def test_a_vector_that_needs_more_than_forty_samples_leaves_out_one_arc(tmp_path):
    print("nand2 with every point stubbed: B's falling edge holds a made-up staircase that 40 samples "
          "cannot follow, so B->Y loses its vectors and A->Y keeps them")
    from worstarc.characterise.cell import VectorMiss
    from worstarc.characterise.liberty_writer import write_library

    job = make_job("sg13g2_nand2_1", tmp_path)
    time = numpy.linspace(0, 3.5e-9, 35001)
    good = ccs.current_vector(time, edge(time, 200e-12, 20e-12), 10e-15, VDD, True, 0.0)
    staircase = sum(edge(time, 100e-12 * (k + 1), 3e-12, VDD / 30) for k in range(30))
    with pytest.raises(ccs.CcsError) as raised:
        ccs.current_vector(time, staircase, 10e-15, VDD, True, 0.0)
    miss = str(raised.value)

    def point(state, slew, load):
        # delay and slew straight in slew and load, so that every grid keeps its template points
        vector = miss if state.related == "B" and not state.output_rising else good
        return Measured(0.01 + 0.2 * slew + 3 * load, 0.01 + 0.3 * slew + 5 * load, (2e-15, 2e-15), vector)

    job.point = point
    result = job.run()
    assert list(result.vectors_omitted) == ["B->Y"]
    assert all("current vector: 40 samples leave the rebuilt voltage" in line for line in result.vectors_omitted["B->Y"])
    print(f"  {len(result.vectors_omitted['B->Y'])} points miss, first: {result.vectors_omitted['B->Y'][0]}")
    assert all(tables.vectors is None for key, tables in result.tables.items() if key[0] == "B->Y")
    assert all(tables.vectors is not None for key, tables in result.tables.items() if key[0] == "A->Y")
    assert not result.omitted

    text = write_library(tmp_path / "nand2.lib", "x", job.corner, job.header, [result], {"sg13g2_nand2_1": 1.0},
                         "test").read_text()
    groups = text.split("timing ()")[1:]
    related = [group.split('related_pin : "')[1].split('"')[0] for group in groups]
    assert sorted(related) == ["A", "B"]
    for name, group in zip(related, groups):
        assert ("output_current_rise" in group and "output_current_fall" in group) == (name == "A")
        assert "cell_rise" in group and "cell_fall" in group

    # one bad point among good ones names only that point
    with pytest.raises(VectorMiss) as raised:
        state = next(s for s in job.states if s.related == "B" and not s.output_rising)
        job.vectors({(0.0186, 0.001): state}, ([0.0186], [0.001]))
    assert raised.value.lines == [f"{state.label}, slew 0.0186 ns, load 0.001 pF: current vector: {miss}"]


def ramp_case(scale):
    # a straight ramp over 100 ps: the current is constant, so a two-sample vector is exact
    time = numpy.linspace(0, 100e-12, 1001)
    moved = VDD * time / 100e-12
    load = 10e-15
    current = load * VDD / 100e-12 * scale
    judged = (moved >= 0.05 * VDD) & (moved <= 0.95 * VDD)
    errors = ccs.rebuild_errors(numpy.array([0.0, 100e-12]), numpy.array([current, current]), load, VDD,
                                time[judged], moved[judged])
    return errors, moved[judged].max() / VDD


@pytest.mark.parametrize("scale, inside", [(1.00524, True), (1.00530, False), (0.99476, True), (0.99470, False)])
def test_rebuilt_voltage_bound(scale, inside):
    # at the highest judged point, near 95 % of the swing, the rebuilt voltage is off by that
    # share times (scale - 1)
    (voltage, charge), top = ramp_case(scale)
    print(f"current x {scale}: voltage {voltage:.4%} of VDD at {top:.2%} of the swing, charge {charge:+.4%}")
    assert voltage == pytest.approx(top * abs(scale - 1), rel=1e-6)
    assert charge == pytest.approx(scale - 1, rel=1e-6)
    assert ccs.within_bounds(voltage, 0.0) == inside


@pytest.mark.parametrize("charge, inside", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_charge_bound(charge, inside):
    assert ccs.within_bounds(0.001, charge) == inside


@pytest.mark.parametrize("bump", [0, 1])
def test_sampling_splits_the_interval_with_the_largest_lost_charge(bump):
    print(f"a large bump in interval {bump} and a small one in the other")
    grid = numpy.linspace(0, 2, 201)
    big = numpy.exp(-((grid - (0.5 + bump)) / 0.1) ** 2)
    small = 0.3 * numpy.exp(-((grid - (1.5 - bump)) / 0.1) ** 2)
    times = numpy.array([0.0, 1.0, 2.0])
    values = numpy.zeros(3)
    assert ccs.next_split(times, values, grid, big + small) == bump


def test_pwl_charge_between_samples_and_in_the_last_interval():
    # samples with different slopes in each interval; integral checked off the samples
    times = numpy.array([0.0, 1.0, 3.0, 4.0])
    values = numpy.array([0.0, 2.0, 1.0, 5.0])
    at = numpy.array([0.5, 2.0, 3.5, 4.0, 5.0, -1.0])
    exact = [0.25, 1.0 + 1.75, 1.0 + 3.0 + 1.0, 7.0, 7.0, 0.0]
    assert ccs.pwl_charge(times, values, at) == pytest.approx(exact)


def test_a_run_that_ends_before_the_vector_asks_for_a_longer_one():
    time = numpy.linspace(0, 200e-12, 2001)
    vout = edge(time, 150e-12, 15e-12)
    with pytest.raises(ccs.WindowShort, match="when the run ends"):
        ccs.current_vector(time, vout, 10e-15, VDD, True, 0.0)


# read-back of written vectors

def test_read_back_passes_a_good_vector():
    findings, groups = check_ccs(GOOD)
    print([f.problem for f in findings])
    assert groups == 2 and not [f for f in findings if f.problem]
    assert [round(f.charge_error, 4) for f in findings if f.samples][:2] == [0.0, 0.0]


GOOD = CASES / "liberty" / "ccs_good.lib"
FIRST_RISE = 'values ("0, 120, 0");'
RISE_VECTOR = """          vector (current_1x1x3) {
            reference_time : 0.15;
            index_1 ("0.1");
            index_2 ("0.02");
            index_3 ("0.1, 0.2, 0.3");
            values ("0, 240, 0");
          }
"""
BROKEN = {
    # name: text replaced in the good library, its replacement, and the problem that is named
    "charge_high": (FIRST_RISE, 'values ("0, 121.3, 0");', "charge is +1.08% from index_2 times the swing"),
    "charge_low": (FIRST_RISE, 'values ("0, 118.7, 0");', "charge is -1.08% from index_2 times the swing"),
    "negative": (FIRST_RISE, 'values ("-0.5, 120.5, 0");', "a rise vector holds a negative current (-0.5)"),
    "positive": ('values ("0, -120, 0");', 'values ("0.5, -120.5, 0");', "a fall vector holds a positive current (0.5)"),
    "missing": (RISE_VECTOR, "", "vectors cover 1 of 2 grid points"),
    "no_reference": ("reference_time : 0.15;\n", "", "no reference_time"),
    "tail": (FIRST_RISE, 'values ("0, 120, 6");', "ends at 5.0% of its peak current"),
    "short": (FIRST_RISE, 'values ("120, 0");', "3 times against 2 currents"),
    # the rebuilt voltage crosses 50 % at 0.2 ns, 0.05 ns after the reference; 5 % of it is 2.5 ps
    "late": ('reference_time : 0.15;', 'reference_time : 0.1474;', "a delay of 0.0526 against the table's 0.05"),
    "early": ('reference_time : 0.15;', 'reference_time : 0.1526;', "a delay of 0.0474 against the table's 0.05"),
    "transition": ('values ("0.0735, 0.0735");', 'values ("0.0775, 0.0735");', "a transition of 0.073509"),
}


def broken(tmp_path, name):
    text = GOOD.read_text()
    old, new, _ = BROKEN[name]
    assert old in text
    path = tmp_path / f"ccs_{name}.lib"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_read_back_names_a_bad_vector(tmp_path, name):
    findings, _ = check_ccs(broken(tmp_path, name))
    problems = [f"{f.name}: {f.problem}" for f in findings if f.problem]
    print(problems)
    assert len(problems) == 1 and BROKEN[name][2] in problems[0]


@pytest.mark.parametrize("reference", ["0.1476", "0.1524"])
def test_read_back_passes_a_delay_just_inside_the_bound(tmp_path, reference):
    path = tmp_path / "inside.lib"
    path.write_text(GOOD.read_text().replace("reference_time : 0.15;", f"reference_time : {reference};", 1))
    findings, _ = check_ccs(path)
    assert not [f.problem for f in findings if f.problem]


def test_rebuilt_crossing_of_a_triangle():
    # 0 to 120 and back over 0.1 ns each: a fifth of the 12 units of charge is reached at
    # 0.1 + sqrt(2.4 / 600), half at the peak, and all of it at the end only
    times, flow = numpy.array([0.1, 0.2, 0.3]), numpy.array([0.0, 120.0, 0.0])
    from worstarc.characterise.ccs import rebuilt_crossing

    assert rebuilt_crossing(times, flow, 2.4) == pytest.approx(0.1 + (2.4 / 600) ** 0.5)
    assert rebuilt_crossing(times, flow, 6.0) == pytest.approx(0.2)
    assert rebuilt_crossing(times, flow, 9.6) == pytest.approx(0.3 - (2.4 / 600) ** 0.5)
    assert rebuilt_crossing(times, numpy.array([60.0, 60.0, 60.0]), 9.0) == pytest.approx(0.25)
    assert rebuilt_crossing(times, flow, 12.1) is None


def test_read_back_fails_on_a_truncated_file(tmp_path):
    text = GOOD.read_text()
    path = tmp_path / "ccs_truncated.lib"
    path.write_text(text[:text.index("output_current_fall") + 40])
    with pytest.raises(LibraryError, match="ccs_truncated.lib: cannot parse the Liberty: Error on line"):
        check_ccs(path)


def test_read_back_fails_on_a_garbled_number(tmp_path):
    path = tmp_path / "ccs_garbled.lib"
    path.write_text(GOOD.read_text().replace(FIRST_RISE, 'values ("0, 1x20, 0");'))
    with pytest.raises(LibraryError, match="cannot read the numbers"):
        check_ccs(path)


def test_read_back_fails_on_a_missing_file(tmp_path):
    with pytest.raises(LibraryError, match="cannot read"):
        check_ccs(tmp_path / "missing.lib")


def test_read_back_command_counts_failures(tmp_path, capsys):
    failed = ccs_command([GOOD, broken(tmp_path, "charge_high")])
    out = capsys.readouterr().out
    assert failed == 1 and "FAIL" in out and "charge is +1.08%" in out


def without_vectors(tmp_path):
    # the good library with both current groups of cell_a's A->Y taken out
    text = GOOD.read_text()
    for edge in ("rise", "fall"):
        start = text.index(f"output_current_{edge}")
        depth, k = 0, text.index("{", start)
        while True:
            depth += {"{": 1, "}": -1}.get(text[k], 0)
            if depth == 0:
                break
            k += 1
        text = text[:start] + text[k + 1:]
    path = tmp_path / "ccs_left_out.lib"
    path.write_text(text)
    return path


def test_read_back_passes_a_group_without_vectors_only_when_the_build_left_them_out(tmp_path):
    path = without_vectors(tmp_path)
    assert not [f for f in check_ccs(path, frozenset({"cell_a/A->Y"}))[0] if f.problem]
    problems = [f.problem for f in check_ccs(path)[0] if f.problem]
    print(problems)
    assert problems == ["0 output_current_rise groups", "0 output_current_fall groups"]
    # listing another arc does not excuse this one
    assert [f.problem for f in check_ccs(path, frozenset({"cell_a/B->Y"}))[0] if f.problem] == problems


def test_read_back_fails_vectors_of_an_arc_listed_as_left_out():
    problems = [f.problem for f in check_ccs(GOOD, frozenset({"cell_a/A->Y"}))[0] if f.problem]
    assert len(problems) == 2 and all("yet the group carries them" in p for p in problems)


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the build report"),
    ("{", "cannot be read as a build summary"),
    ('{"corners": {"typ_1p20V_25C": {"jobs": {"sg13g2_inv_1": {"omitted": {}}}}}}', "cannot be read as a build summary"),
])
def test_left_out_vectors_from_a_missing_or_garbled_report_fail(tmp_path, text, message):
    from worstarc.checks.vectors import vectors_left_out

    report = tmp_path / "build.json"
    if text is not None:
        report.write_text(text)
    with pytest.raises(CheckError, match=message):
        vectors_left_out(report, "typ_1p20V_25C")


def test_left_out_vectors_are_read_by_corner(tmp_path):
    from worstarc.checks.vectors import vectors_left_out

    report = tmp_path / "build.json"
    report.write_text('{"corners": {"typ_1p20V_25C": {"jobs": {"sg13g2_xnor2_1": {"omitted": {}, "vectors_omitted": {"B->Y": ["x"]}}}}, '
                      '"slow_1p08V_125C": {"jobs": {"sg13g2_xnor2_1": {"omitted": {"A->Y": ["y"]}, "vectors_omitted": {}}}}}}')
    assert vectors_left_out(report, "typ_1p20V_25C") == {"sg13g2_xnor2_1/B->Y"}
    assert vectors_left_out(report, "slow_1p08V_125C") == frozenset()


def test_read_back_of_a_library_without_vectors_fails():
    with pytest.raises(CheckError, match="no current vector"):
        ccs_command([CASES / "liberty" / "cells.lib"], log=lambda line: None)


# receiver check helpers

@pytest.mark.parametrize("table, simulated, inside", [
    (2.19e-15, 2.0e-15, True), (2.21e-15, 2.0e-15, False),      # 0.2 fF floor
    (6.29e-15, 6.0e-15, True), (6.31e-15, 6.0e-15, False),      # 5 % of 6 fF
    (1.81e-15, 2.0e-15, True), (1.79e-15, 2.0e-15, False),
])
def test_receiver_bound(table, simulated, inside):
    assert within(table, simulated) == inside


def test_off_grid_points_stay_inside_one_interval():
    import random

    rng = random.Random(20261222)
    axis = [0.0186, 0.0966, 0.174, 2.5074]
    found = [off_grid(axis, rng) for _ in range(200)]
    assert not set(found) & set(axis)
    assert all(axis[0] < v < axis[-1] for v in found)
    # every interval is drawn, the last one too
    assert {sum(v > a for a in axis) for v in found} == {1, 2, 3}


@pytest.mark.parametrize("first, second", [(0.005, -0.008), (-0.008, 0.005)])
def test_read_back_reports_the_largest_charge_error(tmp_path, capsys, first, second):
    text = GOOD.read_text()
    text = text.replace(FIRST_RISE, f'values ("0, {120 * (1 + first):.4f}, 0");')
    text = text.replace('values ("0, -240, 0");', f'values ("0, {-240 * (1 + second):.4f}, 0");')
    path = tmp_path / "two_errors.lib"
    path.write_text(text)
    assert ccs_command([path]) == 0
    assert "largest charge error 0.80% of index_2 times the swing" in capsys.readouterr().out


@pytest.mark.parametrize("ratios", [(0.5, 1.5), (1.5, 0.5)])
def test_worst_receiver_case_in_both_orders(ratios):
    from worstarc.checks.receivers import ReceiverCase, worst_case

    # a 4 fF capacitance has a 0.2 fF bound, so the error sets the ratio
    cases = [ReceiverCase(f"case {r}", 1, 0.1, 0.01, 4e-15 + r * 0.2e-15, 4e-15) for r in ratios]
    assert worst_case(cases).name == "case 1.5"
    assert worst_case(cases).ratio == pytest.approx(1.5)


def test_receiver_tables_must_come_in_pairs(tmp_path):
    from worstarc.characterise.liberty_reader import read_library
    from worstarc.checks.receivers import _receiver_groups

    path = tmp_path / "one_segment.lib"
    path.write_text(GOOD.read_text().replace('''        output_current_rise () {''', '''        receiver_capacitance1_rise (grid_1x2) {
          index_1 ("0.1");
          index_2 ("0.01, 0.02");
          values ("0.002, 0.002");
        }
        output_current_rise () {'''))
    timing = read_library(path).get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
    with pytest.raises(CheckError, match="receiver_capacitance1_rise and 2 must come together"):
        _receiver_groups(timing)


def test_receiver_check_fails_without_a_library(tmp_path):
    from worstarc.checks.receivers import receiver_command

    with pytest.raises(LibraryError, match="cannot read"):
        receiver_command({"typ_1p20V_25C": tmp_path / "absent.lib"}, tmp_path, 1, log=lambda line: None)


def test_receiver_check_on_the_committed_sample(tmp_path):
    print("inv_1 sample: one off-grid point per receiver table pair against fresh ngspice runs")
    from worstarc.characterise.liberty_reader import library_units, read_library
    from worstarc.checks.receivers import SEED, _receiver_job

    path = Path(__file__).parent.parent / "lib" / "sample" / "worstarc_sg13g2_typ_1p20V_25C_sg13g2_inv_1.lib"
    library = read_library(path)
    cell = library.get_groups("cell")[0]
    cases, transients, _ = _receiver_job(cell, library_units(library, path), "typ_1p20V_25C", str(tmp_path), 1, SEED)
    for case in cases:
        print(f"  {case.text()}")
    # the timing group and the pin-level group, each with both input edges and both segments
    assert len(cases) == 8 and transients >= 2
    assert all(case.passed for case in cases)


@pytest.mark.parametrize("rise, fall", [("0.1488", "0.1510"), ("0.1510", "0.1488")])
def test_read_back_reports_the_largest_table_disagreement(tmp_path, capsys, rise, fall):
    # 1.2 ps and 1.0 ps off a 50 ps delay, against a 2.5 ps bound
    text = GOOD.read_text()
    first_fall = text.index("output_current_fall")
    text = (text[:first_fall].replace("reference_time : 0.15;", f"reference_time : {rise};", 1)
            + text[first_fall:].replace("reference_time : 0.15;", f"reference_time : {fall};", 1))
    path = tmp_path / "offsets.lib"
    path.write_text(text)
    assert ccs_command([path]) == 0
    assert "within 0.48 of the bound against the tables" in capsys.readouterr().out


@pytest.mark.parametrize("flow, expected", [
    ([5.0, 4.0, 3.0, 2.0, 1.0], [0.0, 2.0, 4.0]),      # peak at the start
    ([1.0, 2.0, 3.0, 4.0, 5.0], [0.0, 2.0, 4.0]),      # peak at the end
    ([1.0, 5.0, 3.0, 2.0, 1.0], [0.0, 1.0, 4.0]),      # peak inside
])
def test_a_vector_starts_with_three_samples(flow, expected):
    grid = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert list(ccs.first_samples(grid, numpy.array(flow))) == expected


def test_receiver_template_names_do_not_follow_the_job_order():
    from types import SimpleNamespace

    from worstarc.characterise.liberty_writer import receiver_templates

    first = SimpleNamespace(pin_receivers={"A": {True: ([0.1, 0.2, 0.4], [], [])}})
    second = SimpleNamespace(pin_receivers={"B": {True: ([0.1, 0.3, 0.4], [], []), False: ([0.1, 0.4], [], [])}})
    names = receiver_templates([first, second])
    assert names == receiver_templates([second, first])
    assert names == {(0.1, 0.4): "receiver_2_1", (0.1, 0.2, 0.4): "receiver_3_1", (0.1, 0.3, 0.4): "receiver_3_2"}


def test_written_library_does_not_follow_the_job_order(tmp_path):
    print("two cells written in both orders give the same file")
    from worstarc.characterise.cell import ArcTables, CellResult
    from worstarc.characterise.liberty_writer import write_library

    job = make_job("sg13g2_inv_1", tmp_path)
    header, corner = job.header, job.corner
    results = []
    for name, loads in (("sg13g2_inv_1", [0.001, 0.0066]), ("sg13g2_buf_8", [0.001, 0.0528])):
        cell = make_job(name, tmp_path / name)
        axes = {(arc.name, rising): ([0.0186, 0.0966], loads) for arc in cell.discovery.arcs for rising in (True, False)}
        tables = {(arc.name, None, rising): ArcTables(numpy.full((2, 2), 0.05), numpy.full((2, 2), 0.03))
                  for arc in cell.discovery.arcs for rising in (True, False)}
        capacitance = {pin: {"rise": 0.003, "fall": 0.003} for pin in cell.cell.inputs}
        results.append(CellResult(cell.cell, cell.discovery, corner, 1, axes, tables, capacitance, 0.3))
    areas = {r.cell.name: 1.0 for r in results}
    one = write_library(tmp_path / "one.lib", "x", corner, header, results, areas, "test").read_text()
    two = write_library(tmp_path / "two.lib", "x", corner, header, results[::-1], areas, "test").read_text()
    assert one == two


def test_another_seed_draws_other_receiver_points(tmp_path, capsys):
    print("the receiver check's seed is an option, and CI's seed stays the default")
    import random

    from worstarc.checks.receivers import SEED, off_grid
    from worstarc.cli import main

    axis = [0.0186, 0.0966, 0.174, 0.3294]
    draws = {seed: [off_grid(axis, random.Random(f"{seed} typ_1p20V_25C sg13g2_inv_1")) for _ in range(4)]
             for seed in (SEED, 20261223)}
    print(f"  {draws}")
    assert draws[SEED] != draws[20261223]
    assert main(["--build", str(tmp_path), "check", "receiver", "--seed", "20261223"]) == 2
    assert "is missing" in capsys.readouterr().err


def test_edge_error_just_inside_and_past_the_bound():
    print("a constant current into 1 fF rises 1.2 V in 1 ns; its slew against targets 0.99 and 1.01 of the bound off")
    from worstarc.characterise.ccs import EDGE_PERCENT, EdgeTarget, edge_error

    times, values = numpy.array([0.0, 0.5e-9, 1e-9]), numpy.full(3, 1.2e-6)
    exact = EdgeTarget(0.5e-9 - 0.1e-9, 0.6e-9, 0.5, 0.2, 0.8, 1.0)
    assert edge_error(times, values, 1e-15, 1.2, 0.1e-9, exact) == pytest.approx(0.0, abs=1e-6)
    for ratio in (0.99, 1.01):
        # the bound is a share of the target slew, well above the picosecond floor
        fast = EdgeTarget(exact.delay, 0.6e-9 / (1 + EDGE_PERCENT / 100 * ratio), 0.5, 0.2, 0.8, 1.0)
        found = edge_error(times, values, 1e-15, 1.2, 0.1e-9, fast)
        print(f"  target slew {fast.slew:.5e} s: {found:.4f} of the bound")
        assert found == pytest.approx(ratio, rel=1e-3)


def test_a_slow_edge_meets_its_delay_and_slew_with_a_target():
    print("a logistic edge of 416 ps, judged on its rebuilt voltage alone and then on its delay and slew too")
    from scipy.special import expit

    from worstarc.characterise.ccs import EdgeTarget, current_vector, edge_error

    vdd, load, width, middle = 1.2, 10e-15, 150e-12, 1.5e-9
    time = numpy.linspace(0.0, 4e-9, 4001)
    vout = vdd * expit((time - middle) / width)
    at = lambda share: middle + width * numpy.log(share / (1 - share))
    target = EdgeTarget(at(0.5) - 1e-9, at(0.8) - at(0.2), 0.5, 0.2, 0.8, 1.0)
    plain = current_vector(time, vout, load, vdd, True, 1e-9)
    timed = current_vector(time, vout, load, vdd, True, 1e-9, target)
    errors = [edge_error(numpy.array(v.times), numpy.array(v.currents), load, vdd, 1e-9, target) for v in (plain, timed)]
    print(f"  {plain.samples} samples: {errors[0]:.2f} of the edge bound; {timed.samples} samples: {errors[1]:.2f}")
    assert errors[1] <= 1.0 and timed.samples >= plain.samples
    assert timed.voltage_error <= 0.005


def test_receiver_csv_rows():
    from worstarc.checks.receivers import ReceiverCase, receiver_csv

    cases = [("typ_1p20V_25C", ReceiverCase("sg13g2_inv_1/A->Y, A rising", 2, 0.1, 0.01, 4.2e-15, 4e-15)),
             ("slow_1p08V_125C", ReceiverCase("sg13g2_inv_1/A receiver_capacitance, A falling", 1, 0.2, None,
                                              3e-15, 3.1e-15))]
    lines = receiver_csv(cases).splitlines()
    print("\n".join(lines))
    assert lines[0] == "corner,case,segment,slew_ns,load_pf,table_ff,ngspice_ff"
    assert lines[1] == 'typ_1p20V_25C,"sg13g2_inv_1/A->Y, A rising",2,0.1,0.01,4.20000,4.00000'
    assert lines[2].endswith(",1,0.2,,3.00000,3.10000")
