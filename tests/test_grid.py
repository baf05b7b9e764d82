# Arc grid tests

from dataclasses import dataclass

import numpy
import pytest

from worstarc.characterise.grid import (HALF_BOUND_FF, HALF_BOUND_PERCENT, MAX_POINTS, RECEIVER_SHARE, SCREEN_SHARE,
                                        ArcGrid, Miss, midpoint, midpoint_estimates, screened, second_difference,
                                        slowest_table, worst_misses)
from worstarc.characterise.measure import bilinear

SLEWS = [0.01, 0.05, 0.2, 0.8]
LOADS = [0.001, 0.01, 0.05, 0.3]


@dataclass(frozen=True)
class State:
    label: str


@dataclass
class Point:
    delay: float
    slew: float
    receiver: tuple = ()


class Synthetic:
    """Closed-form side states that count the points asked for."""

    def __init__(self, functions):
        self.functions = functions
        self.asked = set()

    def __call__(self, state, slew, load):
        self.asked.add((state.label, slew, load))
        delay, out_slew = self.functions[state.label](slew, load)
        return Point(delay, out_slew)


def plane(delay0, slew0):
    return lambda slew, load: (delay0 + 0.3 * slew + 4.0 * load, slew0 + 0.1 * slew + 8.0 * load)


def run_grid(functions, slews=SLEWS, loads=LOADS):
    measure = Synthetic(functions)
    states = [State(name) for name in functions]
    grid = ArcGrid("test arc", states, list(slews), list(loads), measure, log=print)
    return grid.refine(), measure


def test_slowest_state_change_adds_no_point():
    print("two planar states whose slowest swaps across the grid, with slews 54 and 168 ps apart")
    functions = {
        "a": lambda s, l: (0.02 + 0.5 * s + 1.0 * l, 0.054 + 0.1 * s + 2.0 * l),
        "b": lambda s, l: (0.05 + 0.1 * s + 1.0 * l, 0.168 + 0.1 * s + 2.0 * l),
    }
    grid, measure = run_grid(functions)
    delay, slew, chosen = slowest_table(grid.states, grid.axes, measure)
    picked = {chosen[(s, LOADS[0])].label for s in SLEWS}
    assert picked == {"a", "b"}
    assert grid.axes == (SLEWS, LOADS)
    assert grid.residual == []
    assert slew[0, 0] == pytest.approx(0.168 + 0.001 + 0.002)


def bent(knee):
    # linear in load, with a kink in slew that only this state shows
    return lambda s, l: (0.02 + 0.1 * s + 2.0 * l + 0.4 * max(0.0, s - knee), 0.03 + 0.1 * s + 4.0 * l)


@pytest.mark.parametrize("order", [("bent", "flat"), ("flat", "bent")])
def test_unequal_errors_add_the_same_point_in_both_orders(order):
    print(f"state order {order}: one state misses between 0.2 and 0.8 ns, the other is planar")
    functions = {"bent": bent(0.5), "flat": plane(0.02, 0.03)}
    grid, _ = run_grid({name: functions[name] for name in order})
    print(f"  slews {grid.slews}, loads {grid.loads}")
    assert midpoint(0.2, 0.8) in grid.slews
    assert grid.loads == LOADS
    assert grid.residual == []


@pytest.mark.parametrize("order", [("strong", "weak"), ("weak", "strong")])
def test_worst_error_wins_in_both_orders(order):
    print(f"misses {order}: the larger error of a state is kept")
    misses = {"strong": Miss("s", "delay", 0.1, 0.01, 1.2, 1.0), "weak": Miss("s", "delay", 0.2, 0.01, 1.1, 1.0)}
    kept = worst_misses([misses[name] for name in order])
    assert kept == [misses["strong"]]


def test_state_that_still_misses_is_reported():
    print("a step in delay that no count of midpoints meets stops at the count limit")
    functions = {"step": lambda s, l: (0.1 + (0.5 if s > 0.3 else 0.0) + l, 0.05 + l),
                 "flat": plane(0.02, 0.03)}
    grid, _ = run_grid(functions)
    print("\n".join(miss.text() for miss in grid.residual))
    assert len(grid.slews) <= MAX_POINTS
    assert grid.loads == LOADS
    assert [(m.state, m.quantity) for m in grid.residual] == [("step", "delay")]
    assert grid.residual[0].error_percent > 5


def tent(height, width=0.0625):
    return lambda s, l: (1.0 + height * max(0.0, width - abs(s - 0.5)) / width, 0.5)


def test_a_bend_that_needs_a_fourth_round():
    print("a tent at 0.5 is split at 0.5, then 0.25 and 0.75, then 0.375 and 0.625, and only the "
          "fourth round's 0.4375 and 0.5625 meet its feet")
    lines = []
    grid = ArcGrid("tent", [State("tent")], [0.0, 1.0], [0.001, 0.002], Synthetic({"tent": tent(0.104)}),
                   log=lines.append).refine()
    print("\n".join(lines))
    print(f"  slews {grid.slews}")
    assert 0.4375 in grid.slews and 0.5625 in grid.slews
    assert any("round 4" in line for line in lines)
    assert grid.residual == []


def test_a_miss_that_shows_only_at_a_later_point_of_the_other_axis():
    print("the slew bulge vanishes on both template loads and is 3 % at the load midpoint, "
          "which the first round adds for a bulge in load")
    bulge = lambda x: 4 * x * (1 - x)
    functions = {"saddle": lambda s, l: (1.0 + 0.03 * bulge(l) + 0.03 * bulge(s) * bulge(l), 0.5)}
    grid, measure = run_grid(functions, slews=[0.0, 1.0], loads=[0.0, 1.0])
    print(f"  slews {grid.slews}, loads {grid.loads}")
    assert grid.loads == [0.0, 0.5, 1.0]
    assert grid.slews == [0.0, 0.5, 1.0]
    assert grid.residual == []


def bulged_axis(count, error):
    """A slew axis of count points, planar but for a parabola in its first interval whose
    midpoint sits error (a share) above the chord, and whose halves then pass."""
    slews = [float(k) for k in range(count)]

    def delay(s, l):
        return 1.0 + (error / (1 - error) * 4 * s * (1 - s) if s < 1.0 else 0.0)
    return slews, {"bulge": lambda s, l: (delay(s, l), 0.5)}


def test_count_limit_just_reached():
    print(f"one added slew brings the axis to exactly {MAX_POINTS} points")
    slews, functions = bulged_axis(MAX_POINTS - 1, 0.03)
    grid, _ = run_grid(functions, slews=slews, loads=[0.001, 0.002])
    assert len(grid.slews) == MAX_POINTS and 0.5 in grid.slews
    assert grid.residual == []


@pytest.mark.parametrize("error, missed", [(0.03, False), (0.06, True)])
def test_count_limit_just_passed(error, missed):
    print(f"a {error:.0%} bulge would need point {MAX_POINTS + 1}, so the grid stays and the whole bound judges it")
    slews, functions = bulged_axis(MAX_POINTS, error)
    grid, _ = run_grid(functions, slews=slews, loads=[0.001, 0.002])
    print("\n".join(miss.text() for miss in grid.residual))
    assert grid.slews == slews
    assert bool(grid.residual) == missed


def test_full_bound_at_the_count_limit():
    print("a tent whose fourth round would pass the count limit is judged at the whole bound")
    for height, missed in ((0.104, True), (0.096, False)):
        # three rounds bring 20 points to 25, and the midpoint 0.4375 then misses by half the height
        start = [float(k) for k in range(MAX_POINTS - 5)]
        grid = ArcGrid("tent", [State("tent")], start, [0.001, 0.002], Synthetic({"tent": tent(height)})).refine()
        print(f"  height {height}: {len(grid.slews)} slews, residual {[m.text() for m in grid.residual]}")
        assert len(grid.slews) == MAX_POINTS and 0.4375 not in grid.slews
        assert bool(grid.residual) == missed


def test_picosecond_floor():
    print("a 0.9 ps miss on a 10 ps delay passes the 1 ps floor, 1.1 ps does not")
    for bump, added in ((0.0011, True), (0.0009, False)):
        functions = {"bump": lambda s, l, b=bump: (0.010 + (b if s == 0.5 else 0.0), 0.02)}
        grid, _ = run_grid(functions, slews=[0.0, 1.0], loads=[0.001, 0.002])
        assert (0.5 in grid.slews) == added


def test_slowest_table_in_both_orders():
    print("slowest state at each point, with its own slew, whichever state comes first")
    for order in (("fast", "slow"), ("slow", "fast")):
        functions = {"fast": lambda s, l: (0.1, 0.7), "slow": lambda s, l: (0.3, 0.2)}
        measure = Synthetic({name: functions[name] for name in order})
        states = [State(name) for name in order]
        delay, slew, chosen = slowest_table(states, ([0.1, 0.2], [0.01, 0.02]), measure)
        assert numpy.all(delay == 0.3) and numpy.all(slew == 0.2)
        assert chosen[(0.1, 0.01)].label == "slow"


def test_refined_table_interpolates_off_grid():
    print("a refined table, off the grid in both axes and in the last interval")
    functions = {"curve": lambda s, l: (0.02 + 0.3 * s ** 0.5 + 3.0 * l + 0.5 * s * l, 0.03 + 0.2 * s + 6 * l)}
    grid, measure = run_grid(functions)
    delay, _, _ = slowest_table(grid.states, grid.axes, measure)
    for slew, load in ((0.03, 0.004), (0.6, 0.2), (0.12, 0.03)):
        value = bilinear(grid.slews, grid.loads, delay, slew, load)
        exact = functions["curve"](slew, load)[0]
        print(f"  slew {slew}, load {load}: {value:.5f} against {exact:.5f}")
        assert abs(value - exact) <= max(0.05 * exact, 0.002)


def test_missing_point_fails():
    print("a measurement that raises stops the refinement")

    def broken(state, slew, load):
        raise RuntimeError(f"no point at {slew}, {load}")

    grid = ArcGrid("broken", [State("a")], [0.1, 0.2], [0.01, 0.02], broken)
    with pytest.raises(RuntimeError, match="no point"):
        grid.refine()


@dataclass
class ReceiverPoint:
    delay: float
    slew: float
    receiver: tuple


@pytest.mark.parametrize("share, added", [(1.02, True), (0.98, False)])
def test_receiver_ridge_against_its_margin(share, added):
    margin = 2 * HALF_BOUND_PERCENT * RECEIVER_SHARE / 100
    print(f"a capacitance 2 ridge whose midpoint sits {share} of the margin ({margin:.2%}) above its chord")
    base = 8e-15

    def measure(state, slew, load):
        # delay and slew are planar; capacitance 2 bulges at the slew midpoint
        bulge = share * margin / (1 - share * margin) * base
        return ReceiverPoint(0.1 + 0.01 * slew, 0.05, (3e-15, base + bulge * 4 * slew * (1 - slew)))
    grid = ArcGrid("receiver", [State("one")], [0.0, 1.0], [0.001, 0.002], measure).refine()
    print(f"  slews {grid.slews}")
    assert (0.5 in grid.slews) == added
    assert grid.residual == []


def test_receiver_floor_against_its_margin():
    floor = 2 * HALF_BOUND_FF * RECEIVER_SHARE
    print(f"a small capacitance 2 judged on the floor of {floor:.3f} fF")
    for bulge, added in ((1.02 * floor, True), (0.98 * floor, False)):
        def measure(state, slew, load, b=bulge):
            return ReceiverPoint(0.1 + 0.01 * slew, 0.05, (1e-15, 1e-15 + b * 1e-15 * 4 * slew * (1 - slew)))
        grid = ArcGrid("receiver", [State("one")], [0.0, 1.0], [0.001, 0.002], measure).refine()
        print(f"  bulge {bulge:.4f} fF: slews {grid.slews}")
        assert (0.5 in grid.slews) == added


def test_a_receiver_miss_after_the_last_round_is_reported_as_one():
    print("a step in capacitance 2 that no midpoint meets")
    def measure(state, slew, load):
        return ReceiverPoint(0.1 + 0.01 * slew, 0.05, (3e-15, 4e-15 if slew < 0.33 else 6e-15))
    grid = ArcGrid("receiver", [State("one")], [0.0, 1.0], [0.001, 0.002], measure).refine()
    print("\n".join(miss.text() for miss in grid.residual))
    assert [m.quantity for m in grid.residual] == ["receiver 2"]
    assert "fF" in grid.residual[0].text()


def test_a_miss_without_a_load_names_only_its_slew():
    print("a pin-level receiver miss is written without a load")
    miss = Miss("A rising, pin-level", "receiver 2", 0.3, None, 3.5e-15, 4e-15)
    assert miss.text() == "A rising, pin-level: receiver 2 at slew 0.3 ns: table 3.5 fF, ngspice 4 fF (12.5 %)"
    with_load = Miss("A->Y fall", "delay", 0.3, 0.02, 0.11, 0.1)
    assert ", load 0.02 pF: table 0.11, ngspice 0.1 (10.0 %)" in with_load.text()


# the screen that picks the intervals to probe

LINE = [0.0, 1.0, 2.0, 3.0, 4.0]


def parabola_line(estimate):
    """Values on LINE whose inner intervals' estimates (D h**2 / 4, with D = c for c x**2) are
    estimate, on a level of 100 so that the 2.5 % limit is about 2.5."""
    return [100.0 + 4 * estimate * x * x for x in LINE]


@pytest.mark.parametrize("ratio, probed", [(1.01, True), (0.99, False)])
def test_screen_share_just_past_and_just_inside(ratio, probed):
    # the limit at the interval (1, 2) is 2.5 % of the mean of its ends, 100 + 10 e for the estimate e,
    # so e = ratio * share * 0.025 * (100 + 10 e)
    share = ratio * SCREEN_SHARE * HALF_BOUND_PERCENT / 100
    fs = parabola_line(100 * share / (1 - 10 * share))
    chosen = screened(LINE, fs, HALF_BOUND_PERCENT, 0.0)
    print(f"estimate {ratio} of the share at the interval (1, 2): probed {sorted(chosen)}")
    assert (1 in chosen) == probed
    assert {0, 3} <= chosen


def test_screen_estimates_of_a_parabola_are_its_midpoint_errors():
    fs = [2.0 * x * x for x in LINE]
    estimates = midpoint_estimates(LINE, fs)
    # the chord of 2 x**2 over a unit interval lies 2 / 4 above the midpoint
    assert estimates == {1: (0.5, 0.5), 2: (0.5, 0.5)}
    assert second_difference(LINE, fs, 2) == pytest.approx(2.0)


def signed_line(left, right):
    """Values on LINE, linear but for the second differences left at node 1 and right at node 2, so
    that the interval (1, 2) has those two estimates (h = 1)."""
    # build from slopes: the slope changes by 2 D at a node of unit spacing
    d1, d2 = 4 * left, 4 * right
    slopes = [1.0, 1.0 + 2 * d1, 1.0 + 2 * d1 + 2 * d2, 1.0 + 2 * d1 + 2 * d2]
    fs = [100.0]
    for slope in slopes:
        fs.append(fs[-1] + slope)
    return fs


@pytest.mark.parametrize("left, right", [(2.0, -0.01), (-0.01, 2.0), (-2.0, 0.01), (0.01, -2.0)])
def test_screen_takes_the_larger_estimate_of_either_sign_in_both_orders(left, right):
    fs = signed_line(left, right)
    estimates = midpoint_estimates(LINE, fs)[1]
    print(f"estimates at the interval (1, 2): {estimates}")
    assert estimates == pytest.approx((left, right))
    assert 1 in screened(LINE, fs, HALF_BOUND_PERCENT, 0.0)


def test_screen_of_an_estimate_of_each_sign_below_the_share_probes_only_the_ends():
    for left, right in ((0.1, -0.1), (-0.1, 0.1)):
        assert screened(LINE, signed_line(left, right), HALF_BOUND_PERCENT, 0.0) == {0, 3}


def test_screen_of_a_line_with_a_missing_value_fails():
    with pytest.raises(TypeError):
        screened(LINE, [1.0, 2.0, None, 4.0, 5.0], HALF_BOUND_PERCENT, 0.0)


def kinked(at):
    """Linear in slew and load at every template point, with a 10 % bump at the midpoint of the slew
    interval that starts at `at`: only a probe there can see it."""
    def function(s, l):
        bump = 0.1 * max(0.0, 1 - abs(s - (at + 0.5)) / 0.5)
        return (1.0 + 0.1 * s + l) * (1 + bump), 0.5
    return {"kink": function}


def test_a_kink_in_the_first_interval_is_probed():
    grid, measure = run_grid(kinked(0.0), slews=LINE, loads=[0.001, 0.002])
    print(f"slews {grid.slews}")
    assert 0.5 in grid.slews
    assert grid.residual == []


@pytest.mark.xfail(strict=True, reason="listed miss of the screen (design review, the row of the cheaper judge): "
                                       "a kink inside an inner interval that leaves every node on a line "
                                       "gives second differences of zero, so no probe sees it")
def test_a_kink_in_an_inner_interval_is_probed():
    grid, measure = run_grid(kinked(1.0), slews=LINE, loads=[0.001, 0.002])
    print(f"slews {grid.slews}")
    assert 1.5 in grid.slews


def test_a_screen_passed_interval_is_not_simulated():
    print("a planar table on a 5 x 2 grid probes only the first and last slew interval on each load")
    grid, measure = run_grid({"flat": plane(0.02, 0.03)}, slews=LINE, loads=[0.001, 0.002])
    middles = {s for _, s, _ in measure.asked if s not in LINE}
    assert middles == {0.5, 3.5}
    assert grid.axes == (LINE, [0.001, 0.002])
