# CCS driver

import random
import re

import numpy
import pytest

from worstarc.kit import kitlib
from worstarc.playback import run as playback
from worstarc.playback.driver import RAIL_SHARE, CcsDriver, DriverError, Trajectory, Vector
from worstarc.characterise.measure import bilinear
from worstarc.playback.solver import NEWTON_VOLTS, Solver

VDD = 1.2
PS = 1e-12
FF = 1e-15
SLEWS = (0.01, 0.08, 0.4)                 # ns
LOADS = (2 * FF, 7 * FF, 20 * FF)
RAMP = 0.2 * PS                           # rise and fall of a trapezoid's current
START_SHIFT = 1 * PS                      # per fF, for vectors whose start moves with the load
WHERE = "case typ_1p20V_25C/sg13g2_inv_1/A->Y/rise/1"
EDGES = [pytest.param(True, id="rise"), pytest.param(False, id="fall")]


def load_id(value):
    # name loads in fF and leave slews to pytest
    return f"{value / FF:g}fF" if value < 1e-12 else None


# made-up vectors

def triangle(slew, load, rising):
    """A triangle of current that peaks early and carries exactly load * VDD."""
    femtofarads = load / FF
    start = 2 * PS + 30 * PS * slew
    width = 10 * PS + 1.5 * PS * femtofarads + 20 * PS * slew + 3 * PS * slew * femtofarads
    peak = 2 * load * VDD / width
    sign = 1.0 if rising else -1.0
    return Vector(slew, load, (start, start + 0.3 * width, start + width), (0.0, sign * peak, 0.0))


def trapezoid_timing(slew, load):
    """Start and full-swing duration of a trapezoid vector. The start does not depend on the load
    and the duration is bilinear in slew and load, so every crossing time is bilinear too."""
    femtofarads = load / FF
    start = 3 * PS + 20 * PS * slew
    duration = 12 * PS + 1.5 * PS * femtofarads + 30 * PS * slew + 4 * PS * slew * femtofarads
    return start, duration


def moving_start_timing(slew, load):
    """As trapezoid_timing, with a start that moves 1 ps later per fF of load. The start stays
    linear in load, so every crossing time is still bilinear."""
    start, duration = trapezoid_timing(slew, load)
    return start + START_SHIFT * load / FF, duration


def trapezoid(slew, load, rising, timing=trapezoid_timing):
    start, duration = timing(slew, load)
    flat = load * VDD / duration
    sign = 1.0 if rising else -1.0
    times = (start, start + RAMP, start + duration, start + duration + RAMP)
    return Vector(slew, load, times, tuple(sign * value for value in (0.0, flat, flat, 0.0)))


def moving_trapezoid(slew, load, rising):
    return trapezoid(slew, load, rising, moving_start_timing)


def exact_crossing(slew, load, share=0.5, timing=trapezoid_timing):
    # on the flat top the voltage is linear in time, RAMP / 2 behind the start
    start, duration = timing(slew, load)
    return start + RAMP / 2 + share * duration


def family(shape, rising, slews=SLEWS, loads=LOADS):
    return [shape(slew, load, rising) for slew in slews for load in loads]


def own_crossing(vector, rising, share=0.5):
    return float(Trajectory(vector, rising, "own").crossings([share * VDD])[0][0])


# playback into a lumped capacitor

def played(vectors, slew, load, rising):
    """Times from the vectors' time zero and the node voltage of a lumped load driven by the vectors."""
    driver = CcsDriver(vectors, slew, rising, VDD, load, WHERE)
    solver = Solver([[0.0]], [[load]], VDD, WHERE)
    run = solver.run(driver, initial=0.0 if rising else VDD, step=min(driver.edge / 100, 1e-12))
    return run.times - driver.offset, run.volts[:, 0]


def crossing(times, volts, rising, share=0.5):
    moved = volts if rising else VDD - volts
    later = numpy.nonzero(moved >= share * VDD)[0]
    assert later.size and later[0] > 0, f"the node never crosses {share:.0%} of VDD"
    index = later[0]
    part = (share * VDD - moved[index - 1]) / (moved[index] - moved[index - 1])
    return float(times[index - 1] + part * (times[index] - times[index - 1]))


# interpolation between loads

@pytest.mark.parametrize("rising", EDGES)
def test_load_order_does_not_change_the_current(rising):
    print(f"{'rise' if rising else 'fall'}: vectors in rising, falling and shuffled load order")
    vectors = family(triangle, rising)
    shuffled = list(vectors)
    random.Random(7).shuffle(shuffled)
    orders = (sorted(vectors, key=lambda v: v.load), sorted(vectors, key=lambda v: -v.load), shuffled)
    drivers = [CcsDriver(order, 0.05, rising, VDD, 5 * FF, WHERE) for order in orders]

    # compare on a grid of times and node voltages
    first = drivers[0]
    moments = numpy.linspace(first.offset, first.end, 41)
    levels = numpy.linspace(0.0, VDD, 25)
    reference = [[first.current(moment, volts) for volts in levels] for moment in moments]
    for driver in drivers[1:]:
        found = [[driver.current(moment, volts) for volts in levels] for moment in moments]
        assert found == reference
    print(f"  {len(moments) * len(levels)} points alike in all three orders")


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("load", [4 * FF, 12 * FF], ids=load_id)
def test_lumped_load_crosses_between_its_neighbours(order, load):
    vectors = sorted(family(triangle, True), key=lambda v: v.load, reverse=order == "falling")
    slew = SLEWS[1]
    index = 0 if load < LOADS[1] else 1
    lighter, heavier = (own_crossing(triangle(slew, LOADS[k], True), True) for k in (index, index + 1))
    times, volts = played(vectors, slew, load, True)
    found = crossing(times, volts, True)
    print(f"{load / FF:g} fF, loads given {order}: 50 % at {found / PS:.3f} ps, "
          f"between {lighter / PS:.3f} and {heavier / PS:.3f} ps")
    assert lighter < found < heavier


@pytest.mark.parametrize("rising", EDGES)
@pytest.mark.parametrize("load", [3 * FF, 5.5 * FF, 12 * FF, 18 * FF], ids=load_id)
def test_crossing_time_linear_in_load(rising, load):
    slew = SLEWS[0]
    times, volts = played(family(trapezoid, rising), slew, load, rising)
    for share in (0.2, 0.5, 0.8):
        found = crossing(times, volts, rising, share)
        expected = exact_crossing(slew, load, share)
        print(f"{'rise' if rising else 'fall'} {load / FF:g} fF: {share:.0%} at {found / PS:.4f} ps "
              f"against {expected / PS:.4f} ps")
        assert found == pytest.approx(expected, abs=0.05 * PS)


def test_bracket_with_heavier_loads_later():
    slew = SLEWS[0]
    vectors = family(triangle, True)
    driver = CcsDriver(vectors, slew, True, VDD, 5 * FF, WHERE)

    # take a tabulated level so that no interpolation in voltage enters
    level = float(driver.levels[len(driver.levels) // 2])
    own = [Trajectory(triangle(slew, load, True), True, "own").crossings([level]) for load in LOADS]
    times = [float(found[0][0]) for found in own]
    slopes = [float(found[1][0]) for found in own]
    assert times == sorted(times), "heavier loads must cross later in this family"
    print(f"level {level:.4f} V crossed at " + ", ".join(f"{t / PS:.3f}" for t in times) + " ps")

    # check that each pair gives the interpolated load over the interpolated slope
    for k in (0, 1):
        for weight in (0.25, 0.5, 0.75):
            tau = times[k] + weight * (times[k + 1] - times[k])
            load = LOADS[k] + weight * (LOADS[k + 1] - LOADS[k])
            slope = slopes[k] + weight * (slopes[k + 1] - slopes[k])
            current, _ = driver.current(tau + driver.offset, level)
            print(f"  loads {k} and {k + 1}, weight {weight}: {current * 1e6:.3f} uA")
            assert current == pytest.approx(load / slope, rel=1e-9)


MOVING_START_POINTS = [(0.4, 4 * FF), (0.4, 12 * FF), (0.25, 4 * FF), (0.25, 12 * FF), (0.03, 12 * FF)]


@pytest.mark.parametrize("rising", EDGES)
def test_start_that_moves_with_load_keeps_to_linear_crossing(rising):
    edge = "rise" if rising else "fall"
    vectors = family(moving_trapezoid, rising)

    # check the made-up family against its own formula
    for vector in vectors:
        for share in (0.2, 0.5, 0.8):
            own = own_crossing(vector, rising, share)
            expected = exact_crossing(vector.slew, vector.load, share, moving_start_timing)
            assert own == pytest.approx(expected, abs=1e-6 * PS)
    starts = [moving_start_timing(SLEWS[-1], load)[0] for load in LOADS]
    print(f"{edge}: grid starts at slew {SLEWS[-1]} ns " + ", ".join(f"{t / PS:.2f}" for t in starts) + " ps")

    # play loads between the grid loads, on the grid slew and off it
    worst = 0.0
    for slew, load in MOVING_START_POINTS:
        times, volts = played(vectors, slew, load, rising)
        found = crossing(times, volts, rising)
        expected = exact_crossing(slew, load, 0.5, moving_start_timing)
        error = (found - expected) / expected
        worst = max(worst, abs(error))
        print(f"  {slew} ns, {load / FF:g} fF: 50 % at {found / PS:.4f} ps against {expected / PS:.4f} ps "
              f"({(found - expected) / PS:+.4f} ps, {error:+.3%})")
        assert found == pytest.approx(expected, rel=0.005)
    print(f"  largest error {worst:.3%}")


# past the grid and at the rail

@pytest.mark.parametrize("rising", EDGES)
def test_extrapolation_past_lightest_and_heaviest(rising):
    slew = SLEWS[1]
    vectors = family(trapezoid, rising)
    light, heavy = 1 * FF, 30 * FF
    grid = [own_crossing(vector, rising) for vector in vectors if vector.slew == slew]
    lumped = {}
    for load in (light, heavy):
        times, volts = played(vectors, slew, load, rising)
        lumped[load] = crossing(times, volts, rising)
    order = [lumped[light]] + grid + [lumped[heavy]]
    print(f"{'rise' if rising else 'fall'}: 1 fF, grid loads and 30 fF cross at "
          + ", ".join(f"{t / PS:.3f}" for t in order) + " ps")
    assert order == sorted(order) and len(set(order)) == len(order)

    # hold the extrapolation to the family, which is linear in load
    for load, found in lumped.items():
        assert found == pytest.approx(exact_crossing(slew, load), rel=0.002)


@pytest.mark.parametrize("shape", [triangle, trapezoid])
@pytest.mark.parametrize("rising", EDGES)
@pytest.mark.parametrize("load", [1 * FF, 12 * FF, 30 * FF], ids=load_id)
def test_node_stops_at_the_rail(shape, rising, load):
    vectors = family(shape, rising)
    times, volts = played(vectors, SLEWS[1], load, rising)
    far = VDD if rising else 0.0
    beyond = (volts.max() - VDD) if rising else -volts.min()
    print(f"{shape.__name__} {'rise' if rising else 'fall'} into {load / FF:g} fF: ends at {volts[-1]:.6f} V, "
          f"{beyond * 1e3:.4f} mV past the {far:g} V rail at most")
    # A current that stops sharply at the rail carries half of its last step past it, as the
    # trapezoidal rule does; the rail then pulls the node back.
    assert beyond <= RAIL_SHARE * VDD
    assert abs(volts[-1] - far) <= 10 * NEWTON_VOLTS

    # pull a node that has passed the rail back toward it
    driver = CcsDriver(vectors, SLEWS[1], rising, VDD, load, WHERE)
    past = far + (1e-3 if rising else -1e-3)
    assert (driver.current(driver.end, past)[0] < 0) == rising

    # check that no current flows at the rail, whenever it is reached
    driver = CcsDriver(vectors, SLEWS[1], rising, VDD, load, WHERE)
    for moment in numpy.linspace(0.0, driver.end, 9):
        assert driver.flow(moment - driver.offset, VDD) == 0.0
        assert driver.current(moment, far)[0] == 0.0


# heavy loads that creep early

CREEP_LOADS = (2 * FF, 7 * FF, 20 * FF, 40 * FF, 80 * FF)
CREEP_MV = (0.0, 0.0, 2.0, 3.5, 2.5)      # the output's early creep at each load, most at 40 fF
CREEP_LOAD = 55 * FF                      # between the two heaviest loads
CREEP_SLEW = 0.25                         # ns


def creeping(slew, load, creep_mv, rising):
    """One state's vector, alike at every slew. A light load's edge starts 150 ps after the input's
    crossing. A heavy load's output first creeps by creep_mv with a small current from 300 ps
    before it, which falls to zero at 100 ps, and its edge starts at 180 ps."""
    duration = 12 * PS + 1.5 * PS * load / FF
    creep = load * creep_mv * 1e-3
    flat = (load * VDD - creep) / duration
    start = 180 * PS if creep else 150 * PS
    times = (start, start + RAMP, start + duration, start + duration + RAMP)
    currents = (0.0, flat, flat, 0.0)
    if creep:
        # half the peak at -300 ps, the peak at 0 and zero at 100 ps carry the peak for 275 ps
        peak = creep / (275 * PS)
        times = (-300 * PS, 0.0, 100 * PS) + times
        currents = (peak / 2, peak, 0.0) + currents
    sign = 1.0 if rising else -1.0
    return Vector(slew, load, times, tuple(sign * value for value in currents))


def creeping_family(rising):
    return [creeping(slew, load, mv, rising) for slew in SLEWS for load, mv in zip(CREEP_LOADS, CREEP_MV)]


@pytest.mark.parametrize("rising", EDGES)
def test_node_behind_every_trajectory_gets_a_current(rising):
    driver = CcsDriver(creeping_family(rising), CREEP_SLEW, rising, VDD, CREEP_LOAD, WHERE)
    late = driver.end - driver.offset
    flows = [driver.flow(late, level) for level in driver.level_list]
    print(f"{'rise' if rising else 'fall'}: {sum(not d for d in driver.ordered)} levels out of load order; "
          f"at {late / PS:.1f} ps, after every trajectory, the least current over the levels is "
          f"{min(flows) * 1e6:.3f} uA")
    assert min(flows) > 0


@pytest.mark.parametrize("rising", EDGES)
def test_heavy_loads_that_creep_early_still_switch(rising):
    times, volts = played(creeping_family(rising), CREEP_SLEW, CREEP_LOAD, rising)
    moved = volts[-1] if rising else VDD - volts[-1]
    print(f"{'rise' if rising else 'fall'} into {CREEP_LOAD / FF:g} fF: the node ends {moved:.4f} V from its rail")

    # hold the edge between the two loads around the case's load
    around = [creeping(CREEP_SLEW, load, mv, rising) for load, mv in zip(CREEP_LOADS[3:], CREEP_MV[3:])]
    for share in (0.5, 0.98):
        found = crossing(times, volts, rising, share)
        lighter, heavier = (own_crossing(vector, rising, share) for vector in around)
        print(f"  {share:.0%} at {found / PS:.2f} ps, between {lighter / PS:.2f} and {heavier / PS:.2f} ps")
        assert lighter < found < heavier


def test_node_that_cannot_move_is_a_miss():
    corner = "typ_1p20V_25C"
    header = kitlib.header(corner)
    assert float(header.attributes["nom_voltage"]) == VDD

    # rise vectors on a fall never bring the node down
    slew, load = SLEWS[1], 12 * FF
    driver = CcsDriver(family(trapezoid, True), slew, False, VDD, load, WHERE)
    run = Solver([[0.0]], [[load]], VDD, WHERE).run(driver, initial=VDD, step=min(driver.edge / 100, 1e-12))
    played = playback.played_node(run, driver, 0, header, slew, True, False, VDD)
    print(f"rise vectors on a fall: {played.problem}")
    assert played.delay is None and played.slew is None
    assert "does not reach 98 % of the swing" in played.problem

    # a case with that problem is a miss, though its figures lie on their references
    delay, edge = exact_crossing(slew, load), 20 * PS
    result = playback.Result(WHERE, corner, "sg13g2_inv_1", "sg13g2_inv_1/A->Y", "combinational", "fall", slew,
                             load / 1e-12, 1, delay, edge, edge, edge, delay, edge, ccs_delay=delay, ccs_slew=edge)
    assert result.passed
    result.problem = played.problem
    print(f"  with the problem, passed: {result.passed}")
    assert not result.passed


# blending between slews

CORNER_POINTS = [(0.03, 4 * FF), (0.25, 12 * FF)]   # first intervals, last intervals


def test_corners_all_differ():
    crossings = [exact_crossing(slew, load) for slew in SLEWS for load in LOADS]
    triangles = [own_crossing(vector, True) for vector in family(triangle, True)]
    assert len(set(crossings)) == len(crossings) and len(set(triangles)) == len(triangles)
    print("50 % crossings of the 3 x 3 corners: " + ", ".join(f"{t / PS:.2f}" for t in crossings) + " ps")


@pytest.mark.parametrize("rising", EDGES)
@pytest.mark.parametrize("slew, load", CORNER_POINTS, ids=load_id)
def test_slew_blend_lies_between_corners(rising, slew, load):
    i = 0 if slew < SLEWS[1] else 1
    j = 0 if load < LOADS[1] else 1
    corners = [own_crossing(triangle(SLEWS[a], LOADS[b], rising), rising) for a in (i, i + 1) for b in (j, j + 1)]
    times, volts = played(family(triangle, rising), slew, load, rising)
    found = crossing(times, volts, rising)
    print(f"{'rise' if rising else 'fall'} at {slew} ns, {load / FF:g} fF: 50 % at {found / PS:.3f} ps, "
          f"corners {min(corners) / PS:.3f} to {max(corners) / PS:.3f} ps")
    assert min(corners) < found < max(corners)


@pytest.mark.parametrize("rising", EDGES)
@pytest.mark.parametrize("slew, load", CORNER_POINTS, ids=load_id)
def test_slew_blend_keeps_to_bilinear_crossing(rising, slew, load):
    table = [[exact_crossing(s, c) for c in LOADS] for s in SLEWS]
    expected = bilinear(SLEWS, LOADS, table, slew, load)
    assert expected == pytest.approx(exact_crossing(slew, load), rel=1e-12)
    times, volts = played(family(trapezoid, rising), slew, load, rising)
    found = crossing(times, volts, rising)
    print(f"{'rise' if rising else 'fall'} at {slew} ns, {load / FF:g} fF: 50 % at {found / PS:.4f} ps "
          f"against bilinear {expected / PS:.4f} ps")
    assert found == pytest.approx(expected, abs=0.05 * PS)


# bad inputs

def test_no_vectors_fail():
    with pytest.raises(DriverError, match=f"^{re.escape(WHERE)}: no vectors"):
        CcsDriver([], 0.05, True, VDD, 5 * FF, WHERE)


def test_loads_differing_between_slews_fail():
    vectors = family(triangle, True, slews=SLEWS[:1]) + family(triangle, True, slews=SLEWS[1:2],
                                                               loads=(2 * FF, 8 * FF, 20 * FF))
    with pytest.raises(DriverError, match=f"^{re.escape(WHERE)}: the vectors at slew 0.08 have other loads"):
        CcsDriver(vectors, 0.05, True, VDD, 5 * FF, WHERE)


def test_single_slew_fails():
    vectors = family(triangle, True, slews=SLEWS[:1])
    with pytest.raises(DriverError, match=f"^{re.escape(WHERE)}: the vectors need two slews"):
        CcsDriver(vectors, 0.01, True, VDD, 5 * FF, WHERE)


# rest before the vectors start

def staggered(slew, load, rising):
    """A vector whose edge starts later the heavier the load, 40 ps at 100 fF and 10 ps more for
    each 100 fF, so that the level tables reach back before the early window of a load between."""
    start = 40 * PS + 0.1 * PS * (load / FF - 100)
    duration = 0.5 * PS * load / FF
    flat = load * VDD / duration
    sign = 1.0 if rising else -1.0
    return Vector(slew, load, (start, start + 1 * PS, start + 1 * PS + duration, start + 2 * PS + duration),
                  (0.0, sign * flat, sign * flat, 0.0))


@pytest.mark.parametrize("rising", EDGES)
def test_node_rests_in_the_rail_band_before_the_vectors_start(rising):
    vectors = [staggered(slew, load * FF, rising) for slew in SLEWS for load in (100, 200, 300)]
    driver = CcsDriver(vectors, SLEWS[1], rising, VDD, 150 * FF, WHERE)
    before = driver.early_list[0] - 0.5 * PS
    edge = driver.flow(before, driver.low)
    flows = [driver.flow(before, share * driver.low) for share in (0.0, 0.5, 0.99)]
    print(f"{'rise' if rising else 'fall'}: {before / PS:.2f} ps, before the early window, the band's edge "
          f"gives {edge * 1e3:.3f} mA and the band {[f'{flow * 1e3:.3f}' for flow in flows]} mA")
    assert edge > 0
    assert flows == [0.0, 0.0, 0.0]
