# Solver tests

import math

import numpy
import pytest

from worstarc.kit import nets
from worstarc.playback import solver
from worstarc.playback.solver import PwlCurrent, Receiver, Solver, SolverError


class Stuck:
    """A driver whose current jumps across the point where the node would balance, so that no
    voltage solves the step and the bracket closes on the jump."""

    edge = 10e-12
    end = 10e-12

    def current(self, moment, volts):
        return (1e-3 if volts < 0.57 else -1e-3), 0.0


class Runaway:
    """A driver whose current outgrows the node's capacitor, so that no voltage solves the step and
    no bracket closes."""

    edge = 10e-12
    end = 10e-12

    def current(self, moment, volts):
        return 1.0 + 1e3 * abs(volts), math.copysign(1e3, volts)


class RampBehindResistor:
    """A ramp from 0 V to `volts` over `duration` behind `ohms`, the form of the NLDM driver."""

    def __init__(self, volts, duration, ohms):
        self.volts, self.duration, self.ohms = volts, duration, ohms
        self.edge = self.end = duration

    def current(self, moment, volts):
        source = self.volts * min(moment / self.duration, 1.0)
        return (source - volts) / self.ohms, -1.0 / self.ohms


class Shifted:
    """A source seen from `offset` seconds on, for a run restarted part way."""

    def __init__(self, source, offset):
        self.source, self.offset = source, offset
        self.edge = source.edge
        self.end = max(source.end - offset, 0.0)

    def current(self, moment, volts):
        return self.source.current(moment + self.offset, volts)


def crossing(times, wave, threshold, rising):
    sign = 1.0 if rising else -1.0
    above = numpy.nonzero(sign * (wave - threshold) >= 0)[0]
    if len(above) == 0 or above[0] == 0:
        return None
    late = above[0]
    share = (threshold - wave[late - 1]) / (wave[late] - wave[late - 1])
    return times[late - 1] + share * (times[late] - times[late - 1])


def restarted(conductance, capacitance, receivers, source, step, vdd):
    """Switch times and far-end waves of a run that stops at each crossing and starts again with the
    receiver's second capacitance built into the matrix, a reference that needs no split step."""
    extra = numpy.zeros(len(conductance))
    for receiver in receivers:
        extra[receiver.node] += receiver.before
    switches, offset, state = {}, 0.0, 0.0
    times, waves = [], []
    while True:
        run = Solver(conductance, numpy.array(capacitance) + numpy.diag(extra), vdd, "reference").run(
            Shifted(source, offset), initial=state, step=step)
        found = {number: crossing(run.times, run.volts[:, receiver.node], receiver.threshold, receiver.rising)
                 for number, receiver in enumerate(receivers) if number not in switches}
        found = {number: moment for number, moment in found.items() if moment is not None}
        if not found:
            times.append(run.times + offset)
            waves.append(run.volts)
            break
        first = min(found.values())
        kept = run.times < first
        times.append(run.times[kept] + offset)
        waves.append(run.volts[kept])
        state = run.at([first])[0]
        for number, moment in found.items():
            if moment <= first + 1e-6 * step:
                extra[receivers[number].node] += receivers[number].after - receivers[number].before
                switches[number] = offset + first
        offset += first
    return switches, numpy.concatenate(times), numpy.concatenate(waves)


def transition(times, wave, vdd, rising):
    low, high = crossing(times, wave, 0.2 * vdd, rising), crossing(times, wave, 0.8 * vdd, rising)
    return (high - low) if rising else (crossing(times, wave, 0.2 * vdd, False)
                                        - crossing(times, wave, 0.8 * vdd, False))


# hand checks

def test_constant_current_into_one_capacitor():
    print("charging 10 fF with 100 uA against I t / C")
    farads, amps = 10e-15, 100e-6
    source = PwlCurrent([(0.0, amps), (200e-12, amps), (201e-12, 0.0)], "cap")
    run = Solver([[0.0]], [[farads]], 1.2, "cap").run(source, step=1e-12)

    # the new current has weight 1, so a step moves the node by I h / C and not three quarters of it
    early = run.times <= 200e-12
    expected = amps * run.times[early] / farads
    assert numpy.abs(run.volts[early, 0] - expected).max() < 1e-9
    assert run.volts[100, 0] == pytest.approx(1.0, rel=1e-9)


def test_rc_section_against_its_step_response():
    print("one RC section with a current step against I R (1 - exp(-t / RC))")
    ohms, farads, amps = 1000.0, 10e-15, 100e-6
    source = PwlCurrent([(0.0, amps), (1e-9, amps)], "rc")
    run = Solver([[1 / ohms]], [[farads]], 1.2, "rc").run(source, step=0.1e-12)
    expected = amps * ohms * (1 - numpy.exp(-run.times / (ohms * farads)))
    assert numpy.abs(run.volts[:, 0] - expected).max() < 0.001 * amps * ohms
    assert run.volts[-1, 0] == pytest.approx(amps * ohms, rel=0.001)


def test_ramp_behind_a_resistor_into_a_capacitor():
    print("a 100 ps ramp behind 2 kOhm into 20 fF against the closed form, through Newton's method")
    volts, duration, ohms, farads = 1.2, 100e-12, 2000.0, 20e-15
    tau = ohms * farads
    run = Solver([[0.0]], [[farads]], volts, "ramp").run(RampBehindResistor(volts, duration, ohms))

    # the ramp's response, then its decay towards the rail
    times = run.times
    during = volts / duration * (times - tau * (1 - numpy.exp(-times / tau)))
    at_end = volts / duration * (duration - tau * (1 - math.exp(-duration / tau)))
    after = volts - (volts - at_end) * numpy.exp(-(times - duration) / tau)
    expected = numpy.where(times <= duration, during, after)
    assert run.step == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert numpy.abs(run.volts[:, 0] - expected).max() < 1e-4 * volts
    assert run.volts[-1, 0] == pytest.approx(volts, abs=0.002 * volts)


@pytest.mark.parametrize("rising", [True, False])
def test_receiver_switches_at_its_crossing(rising):
    edge = "rising" if rising else "falling"
    print(f"a 2 fF receiver that becomes 4 fF at 0.6 V, {edge}")
    before, after, amps, vdd = 2e-15, 4e-15, 50e-6, 1.2
    sign = 1 if rising else -1
    source = PwlCurrent([(0.0, sign * amps), (60e-12, sign * amps), (61e-12, 0.0)], "receiver")
    receiver = Receiver(0, before, after, 0.6, rising, "far")
    run = Solver([[0.0]], [[0.0]], vdd, "receiver").run(
        source, [receiver], initial=0.0 if rising else vdd, step=0.37e-12)

    # the closed form of the two segments
    crossing = 0.6 * before / amps
    times = run.times[run.times <= 60e-12]
    moved = numpy.where(times < crossing, amps * times / before, 0.6 + amps * (times - crossing) / after)
    expected = moved if rising else vdd - moved
    assert run.switches[0] == pytest.approx(crossing, rel=1e-9, abs=0)
    assert numpy.abs(run.volts[:len(times), 0] - expected).max() < 1e-9


@pytest.mark.parametrize("before, after", [(2.2e-15, 2.9e-15), (2e-15, 4e-15)])
def test_receivers_that_cross_in_one_step_all_switch(before, after):
    print(f"fanout_200um with three {before * 1e15:g} to {after * 1e15:g} fF receivers that cross together")
    vdd = 1.2
    net = nets.matrices(nets.read_net(nets.CASES / "fanout_200um.toml"))
    receivers = [Receiver(node, before, after, 0.6, True, f"far{number}")
                 for number, node in enumerate(net.receivers, 1)]
    total = numpy.trace(net.capacitance) + 3 * after
    peak = 2 * vdd * total / 60e-12
    source = PwlCurrent([(0.0, 0.0), (15e-12, peak), (60e-12, 0.0)], "fanout_200um")
    run = Solver(net.conductance, net.capacitance, vdd, "fanout_200um").run(source, receivers)

    # every receiver switches at the crossing of the reference that starts again at each switch
    switches, times, waves = restarted(net.conductance, net.capacitance, receivers, source, run.step, vdd)
    assert sorted(run.switches) == [0, 1, 2] == sorted(switches)
    for number, moment in switches.items():
        print(f"  far{number + 1} switches at {run.switches[number] * 1e12:.4f} ps, "
              f"reference {moment * 1e12:.4f} ps")
        assert run.switches[number] == pytest.approx(moment, abs=0.05 * run.step)
    far = net.receivers[0]
    ours = transition(run.times, run.volts[:, far], vdd, True)
    theirs = transition(times, waves[:, far], vdd, True)
    print(f"  far-end 20 to 80 % time {ours * 1e12:.3f} ps, reference {theirs * 1e12:.3f} ps")
    assert ours == pytest.approx(theirs, rel=0.002, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_two_receivers_on_one_node_both_switch(rising):
    edge = "rising" if rising else "falling"
    print(f"two 2 fF receivers on one RC node that become 4 fF at 0.6 V, {edge}")
    ohms, vdd, step = 1000.0, 1.2, 0.37e-12
    # the curved edge puts the node past the threshold at the split, where a chord crosses it
    final, start, amps = (1.0, 0.0, 1e-3) if rising else (0.0, vdd, 0.0)
    source = PwlCurrent([(0.0, amps), (1e-9, amps)], "two_receivers")
    receivers = [Receiver(0, 2e-15, 4e-15, 0.6, rising, "first"), Receiver(0, 2e-15, 4e-15, 0.6, rising, "second")]
    run = Solver([[1 / ohms]], [[1e-15]], vdd, "two_receivers").run(source, receivers, initial=start, step=step)

    # both switch where 5 fF reaches 0.6 V, and 9 fF takes the rest
    first_tau, second_tau = ohms * 5e-15, ohms * 9e-15
    crossing_time = first_tau * math.log((start - final) / (0.6 - final))
    assert sorted(run.switches) == [0, 1]
    assert run.switches[0] == pytest.approx(crossing_time, abs=0.05 * step)
    assert run.switches[1] == pytest.approx(crossing_time, abs=0.05 * step)
    later = run.times[(run.times > crossing_time) & (run.times <= 60e-12)]
    expected = final + (0.6 - final) * numpy.exp(-(later - crossing_time) / second_tau)
    assert numpy.abs(run.at(later)[:, 0] - expected).max() < 1e-3


def test_threshold_reached_exactly_at_the_end_of_a_step():
    print("a node that lands on its receiver's threshold at the end of step 4")
    # binary fractions, so that each step moves the node by exactly 0.125 V
    farads, amps, step = 2.0 ** -50, 2.0 ** -13, 2.0 ** -40
    source = PwlCurrent([(0.0, amps), (1000 * step, amps), (1001 * step, 0.0)], "exact")
    run = Solver([[0.0]], [[0.0]], 1.2, "exact").run(
        source, [Receiver(0, farads, 2 * farads, 0.5, True, "far")], step=step)
    assert run.volts[4, 0] == 0.5
    assert run.switches[0] == pytest.approx(4 * step, rel=1e-12, abs=0)
    assert run.volts[5, 0] == pytest.approx(0.5 + 0.0625, rel=1e-12)


def test_receiver_waits_for_its_own_edge():
    print("a rising receiver on a falling node keeps its first capacitance")
    source = PwlCurrent([(0.0, -50e-6), (20e-12, -50e-6), (21e-12, 0.0)], "receiver")
    run = Solver([[0.0]], [[0.0]], 1.2, "receiver").run(
        source, [Receiver(0, 2e-15, 4e-15, 0.6, True, "far")], initial=1.2, step=0.1e-12)
    assert run.switches == {}
    assert run.volts[-1, 0] == pytest.approx(1.2 - 50e-6 * 20.5e-12 / 2e-15, rel=0.01)


def test_ladder_settles_at_charge_over_capacitance():
    print("a two-section ladder settles at Q over the total capacitance")
    conductance = numpy.array([[0.01, -0.01, 0.0], [-0.01, 0.02, -0.01], [0.0, -0.01, 0.01]])
    capacitance = numpy.diag([5e-15, 10e-15, 5e-15])
    source = PwlCurrent([(0.0, 0.0), (10e-12, 1e-3), (30e-12, 0.0)], "ladder")
    run = Solver(conductance, capacitance, 1.2, "ladder").run(source)
    assert run.step == pytest.approx(10e-12 / 100, rel=1e-6, abs=0)
    assert run.factorisations == 1
    assert run.volts[-1] == pytest.approx([1e-3 * 15e-12 / 20e-15] * 3, abs=0.001 * 1.2)


# stop rule and caps

def test_still_moving_node_reaches_the_step_cap():
    print("a current that never stops runs into the 200,000-step cap")
    source = PwlCurrent([(0.0, 0.0), (100e-12, 1e-4)], "ramp_forever")
    with pytest.raises(SolverError, match=r"^ramp_forever: 200000 steps reached .* node 0 still moves"):
        Solver([[0.0]], [[1e-15]], 1.2, "ramp_forever").run(source)


def test_settled_run_stops_before_the_cap():
    print("a vector 0.9 % short of its charge still stops")
    source = PwlCurrent([(0.0, 0.0), (10e-12, 1e-4), (20e-12, 0.0)], "short_charge")
    farads = 0.5 * 20e-12 * 1e-4 / (0.991 * 1.2)
    run = Solver([[0.0]], [[farads]], 1.2, "short_charge").run(source)
    assert run.steps < solver.MAX_STEPS
    assert run.volts[-1, 0] == pytest.approx(0.991 * 1.2, rel=1e-6)


def test_newton_failure_names_the_case_and_time():
    print("a driver with no balance point and no bracket fails its Newton steps")
    with pytest.raises(SolverError, match=r"^runaway: the driver node did not converge in 30 Newton steps at 0\.1 ps"):
        Solver([[0.0]], [[1e-15]], 1.2, "runaway").run(Runaway())


def test_current_that_jumps_holds_the_node_at_the_jump():
    print("a driver whose current jumps across the balance point holds the node there")
    run = Solver([[0.0]], [[1e-15]], 1.2, "stuck").run(Stuck(), step=0.1e-12)
    assert run.volts[-1, 0] == pytest.approx(0.57, abs=2e-6)


# bad inputs

@pytest.mark.parametrize("points, message", [
    ([(0.0, 0.0), (10e-12, 1e-3), (10e-12, 0.0)], r"PWL time does not increase at point 2"),
    ([(0.0, 0.0), (10e-12, 1e-3), (5e-12, 0.0)], r"PWL time does not increase at point 2"),
    ([(0.0, 0.0)], r"a PWL current needs at least two points"),
    ([(0.0, 0.0), (1e-12, math.nan)], r"PWL point 1 is not finite"),
    ([(0.0, 0.0), ("soon", 1.0)], r"PWL point 1 is not a time and a current"),
    ([(-1e-12, 0.0), (1e-12, 1.0)], r"PWL starts at -1e-12 s, before time zero"),
])
def test_bad_pwl_fails_with_its_name(points, message):
    print(f"reading a bad PWL: {message}")
    with pytest.raises(SolverError, match=rf"^case_a: {message}"):
        PwlCurrent(points, "case_a")


@pytest.mark.parametrize("conductance, capacitance, message", [
    ([[1.0, -1.0]], [[1e-15]], "must be square and alike"),
    ([[1.0, -0.5], [-1.0, 1.0]], numpy.eye(2) * 1e-15, "is not symmetric"),
    ([[0.0]], [[-1e-15]], "negative capacitance"),
    ([[math.inf]], [[1e-15]], "not finite"),
])
def test_bad_matrices_fail_with_the_name(conductance, capacitance, message):
    print(f"building a solver from bad matrices: {message}")
    with pytest.raises(SolverError, match=rf"^case_b: .*{message}"):
        Solver(conductance, capacitance, 1.2, "case_b")


def test_bad_receiver_fails_with_its_name():
    print("a receiver off the net")
    source = PwlCurrent([(0.0, 0.0), (1e-12, 1e-6)], "case_c")
    with pytest.raises(SolverError, match=r"^case_c: receiver far is outside the net"):
        Solver([[0.0]], [[1e-15]], 1.2, "case_c").run(source, [Receiver(3, 1e-15, 2e-15, 0.6, True, "far")])


@pytest.mark.xfail(strict=True, reason="design review row 50: the 5 % window of the stop rule is short early "
                                       "in a run, so a current held after the last breakpoint stops it")
def test_current_held_after_the_last_breakpoint_keeps_running():
    print("1 uA held after 1 ps into 1 fF must not stop while the node still moves at 1 V/ns")
    source = PwlCurrent([(0.0, 0.0), (1e-12, 1e-6)], "held_current")
    with pytest.raises(SolverError, match="200000 steps reached"):
        run = Solver([[0.0]], [[1e-15]], 1.2, "held_current").run(source)
        print(f"  stopped at {run.times[-1] * 1e12:.4g} ps, {run.volts[-1, 0] * 1e3:.4g} mV")
