# NLDM effective capacitance

import math
import re

import numpy
import pytest

from worstarc.playback import ceff
from worstarc.kit import nets
from worstarc.playback.ceff import (CeffError, PiModel, drive_resistance, drive_pi, effective_capacitance, fit_ramp, moments,
                           pi_model, response_crossing, swing_time)

FF = 1e-15
PS = 1e-12
VDD = 1.2
THRESHOLDS = (0.5, 0.2, 0.8, 1.0)


def one_section(ohms=100.0, near=2 * FF, far=8 * FF):
    return [[1 / ohms, -1 / ohms], [-1 / ohms, 1 / ohms]], [[near, 0.0], [0.0, far]]


def test_moments_and_pi_of_one_section_against_the_closed_form():
    # Y(s) = s (C1 + C2) - s^2 R C2^2 + s^3 R^2 C2^3
    conductance, capacitance = one_section()
    first, second, third = moments(conductance, capacitance)
    print(f"moments {first:.4g}, {second:.4g}, {third:.4g}")
    assert first == pytest.approx(10 * FF, rel=1e-9, abs=0)
    assert second == pytest.approx(-100.0 * (8 * FF) ** 2, rel=1e-9, abs=0)
    assert third == pytest.approx(100.0 ** 2 * (8 * FF) ** 3, rel=1e-9, abs=0)
    pi = pi_model(conductance, capacitance)
    assert (pi.near, pi.ohms, pi.far) == pytest.approx((2 * FF, 100.0, 8 * FF), rel=1e-9, abs=0)

    # a three-state driver's own capacitance joins the near end
    assert pi_model(conductance, capacitance, pin=5 * FF).near == pytest.approx(7 * FF, rel=1e-9, abs=0)


def test_ramp_fit_meets_the_table():
    ohms, load = 2000.0, 20 * FF
    start, duration = fit_ramp(100 * PS, 80 * PS, ohms, load, THRESHOLDS, "fit")
    tau = ohms * load
    delay = start + response_crossing(0.5, duration, tau)
    slew = response_crossing(0.8, duration, tau) - response_crossing(0.2, duration, tau)
    print(f"ramp from {start / PS:.3f} ps over {duration / PS:.3f} ps: {delay / PS:.4f} ps and {slew / PS:.4f} ps")
    assert delay == pytest.approx(100 * PS, rel=0.005, abs=0)
    assert slew == pytest.approx(80 * PS, rel=0.005, abs=0)

    # check the same ramp in the solver, through R_d into the capacitor
    run, driver = drive_pi(PiModel(load, 0.0, 0.0), start, duration, ohms, VDD, True, "fit")
    times = run.times - driver.offset
    volts = run.volts[:, 0]
    crossings = [float(numpy.interp(share * VDD, volts, times)) for share in (0.2, 0.5, 0.8)]
    assert crossings[1] == pytest.approx(100 * PS, rel=0.005, abs=0)
    assert crossings[2] - crossings[0] == pytest.approx(80 * PS, rel=0.005, abs=0)


def test_drive_resistance_from_the_slope():
    loads = [1 * FF, 11 * FF, 21 * FF]
    transitions = [10 * PS, 10 * PS + 10 * FF * 1000 * math.log(4), 10 * PS + 20 * FF * 1000 * math.log(4)]
    assert swing_time(0.2, 0.8) == pytest.approx(math.log(4))
    assert drive_resistance(loads, transitions, 15 * FF, 0.2, 0.8, 1.0) == pytest.approx(1000.0)
    with pytest.raises(CeffError, match=r"^case_a: the transition does not grow with the load"):
        drive_resistance(loads, [10 * PS, 9 * PS, 8 * PS], 5 * FF, 0.2, 0.8, 1.0, "case_a")


def table(ohms=1500.0, intrinsic=30 * PS):
    """A made-up NLDM arc: delay and slew that grow linearly with the load."""
    def lookup(load):
        return intrinsic + 0.69 * ohms * load, 20 * PS + ohms * load * math.log(4)
    return lookup, (lambda load: ohms)


def test_no_wire_resistance_gives_the_total_capacitance():
    lookup, resistance = table()
    pi = pi_model([[0.0]], [[40 * FF]])
    found, _, _, _, rounds = effective_capacitance(pi, lookup, resistance, THRESHOLDS, VDD, True, "lumped")
    print(f"lumped 40 fF: Ceff {found / FF:.4f} fF after {rounds} rounds")
    assert found == pytest.approx(40 * FF, rel=0.002, abs=0)


def test_ladder_2mm_is_shielded():
    found = nets.matrices(nets.read_net(nets.CASES / "ladder_2mm.toml"))
    pi = pi_model(found.conductance, found.capacitance, found.driver)
    lookup, resistance = table()
    value, _, _, _, rounds = effective_capacitance(pi, lookup, resistance, THRESHOLDS, VDD, False, "ladder_2mm")
    print(f"ladder_2mm: pi {pi.near / FF:.2f} fF, {pi.ohms:.1f} ohm, {pi.far / FF:.2f} fF; Ceff {value / FF:.2f} fF "
          f"of {pi.total / FF:.2f} fF after {rounds} rounds")
    assert pi.total == pytest.approx(186 * FF, rel=1e-6, abs=0)
    assert pi.near < value < pi.total


def test_trial_limit_just_reached_and_just_passed():
    found = nets.matrices(nets.read_net(nets.CASES / "ladder_2mm.toml"))
    pi = pi_model(found.conductance, found.capacitance, found.driver)
    lookup, resistance = table()
    _, _, _, _, trials = effective_capacitance(pi, lookup, resistance, THRESHOLDS, VDD, True, "ladder_2mm")
    print(f"ladder_2mm rising: Ceff after {trials} trials")
    assert trials > 2
    effective_capacitance(pi, lookup, resistance, THRESHOLDS, VDD, True, "ladder_2mm", rounds=trials - 2)
    with pytest.raises(CeffError, match=rf"^ladder_2mm: no crossing of the Ceff map with its diagonal within 0.1% "
                                        rf"after {trials - 1} trials, in the bracket"):
        effective_capacitance(pi, lookup, resistance, THRESHOLDS, VDD, True, "ladder_2mm", rounds=trials - 3)


PI = PiModel(50 * FF, 750.0, 240 * FF)


def made_up(returned):
    """A trial of a made-up Ceff map: the returned capacitance of each trial, and a ramp."""
    return lambda ceff: (returned(ceff), 10 * PS, 100 * PS, 1500.0)


@pytest.mark.parametrize("slope", [-3.0, -30.0, 0.5])
def test_a_map_that_crosses_its_diagonal_steeply(slope):
    crossing = 221.5 * FF
    found, start, duration, ohms, trials = effective_capacitance(
        PI, None, None, THRESHOLDS, VDD, False, "steep", trial=made_up(lambda c: crossing + slope * (c - crossing)))
    print(f"slope {slope:g}: Ceff {found / FF:.4f} fF after {trials} trials")
    assert found == pytest.approx(crossing, rel=0.001 / (1 + abs(slope)) * 1.01, abs=0)
    assert (start, duration, ohms) == (10 * PS, 100 * PS, 1500.0)
    assert trials <= 2 + ceff.CEFF_ROUNDS


def test_a_map_that_jumps_across_its_diagonal_reports_the_bracket():
    # the map of finding 47 before R_d was made continuous: 222.6 fF below a grid load, 219.3 fF above it
    step = 221.033 * FF

    def returned(c):
        return 222.567 * FF + 0.1 * (c - 218.5 * FF) if c < step else 219.283 * FF + 0.1 * (c - 224.5 * FF)
    with pytest.raises(CeffError) as raised:
        effective_capacitance(PI, None, None, THRESHOLDS, VDD, False, "jump", trial=made_up(returned))
    message = str(raised.value)
    print(message)
    found = re.search(r"^jump: the Ceff map jumps across its diagonal with no crossing, after \d+ trials in the "
                      r"bracket ([\d.]+) to ([\d.]+) fF \(([\d.e+-]+) fF wide\), which returns ([\d.]+) and "
                      r"([\d.]+) fF$", message)
    assert found, message
    low, high, width, left, right = (float(value) for value in found.groups())
    assert low <= 221.033 <= high and width < 1e-3
    assert left == pytest.approx(222.8, abs=0.1) and right == pytest.approx(219.0, abs=0.1)


@pytest.mark.parametrize("near, total", [(230 * FF, 300 * FF), (100 * FF, 200 * FF)])
def test_a_map_on_one_side_of_its_diagonal_fails(near, total):
    pi = PiModel(near, 750.0, total - near)
    with pytest.raises(CeffError, match=r"^side: the map does not cross its diagonal between the near"):
        effective_capacitance(pi, None, None, THRESHOLDS, VDD, False, "side", trial=made_up(lambda c: 221.5 * FF))


def test_drive_resistance_is_continuous_across_a_grid_load():
    # slopes of 1000, 3000 and 2000 ohm times ln 4 in the three intervals
    loads = numpy.array([1.0, 11.0, 31.0, 71.0]) * FF
    slopes = numpy.array([1000.0, 3000.0, 2000.0]) * math.log(4)
    transitions = numpy.concatenate([[200 * PS], 200 * PS + numpy.cumsum(slopes * numpy.diff(loads))])

    def found(load):
        return drive_resistance(loads, transitions, load * FF, 0.2, 0.8, 1.0)
    values = {load: found(load) for load in (6.0, 21.0, 11.0 - 1e-6, 11.0 + 1e-6, 16.0, 41.0, 51.0, 66.0)}
    for load, value in values.items():
        print(f"R_d at {load:g} fF: {value:.2f} ohm")

    # each interval's slope at its middle, linear between middles, held past the last middle
    assert values[6.0] == pytest.approx(1000.0) and values[21.0] == pytest.approx(3000.0)
    assert values[51.0] == pytest.approx(2000.0) and values[66.0] == pytest.approx(2000.0)
    assert values[16.0] == pytest.approx(1000.0 + 2000.0 * (16 - 6) / (21 - 6))
    assert values[41.0] == pytest.approx(3000.0 - 1000.0 * (41 - 21) / (51 - 21))
    assert values[11.0 + 1e-6] - values[11.0 - 1e-6] == pytest.approx(0.0, abs=0.01)


def test_bad_inputs_fail_with_their_names():
    with pytest.raises(CeffError, match=r"^empty: the net holds no capacitance"):
        pi_model([[0.0]], [[0.0]], where="empty")
    with pytest.raises(CeffError, match=r"^slow step: a step behind 1e\+04 ohm into 100 fF is already slower"):
        fit_ramp(100 * PS, 10 * PS, 10000.0, 100 * FF, THRESHOLDS, "slow step")
    with pytest.raises(CeffError, match=r"positive resistance"):
        ceff.RampDriver(0.0, 10 * PS, 0.0, VDD, True)
