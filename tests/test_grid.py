# Arc grid tests

from dataclasses import dataclass

import numpy
import pytest

from worstarc.grid import ROUNDS, ArcGrid, Miss, midpoint, slowest_table, worst_misses
from worstarc.measure import bilinear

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
    print("a step in delay cannot be met by three rounds of midpoints")
    functions = {"step": lambda s, l: (0.1 + (0.5 if s > 0.3 else 0.0) + l, 0.05 + l),
                 "flat": plane(0.02, 0.03)}
    grid, _ = run_grid(functions)
    print("\n".join(miss.text() for miss in grid.residual))
    assert len(grid.slews) == len(SLEWS) + ROUNDS
    assert [(m.state, m.quantity) for m in grid.residual] == [("step", "delay")]
    assert grid.residual[0].error_percent > 5


def test_half_bound_just_past_and_inside():
    print("a parabola whose midpoint error sits just past and just inside 2.5 %")
    for bulge, added in ((0.0262, True), (0.0251, False)):
        # the midpoint lies 1 + bulge against a chord of 1
        functions = {"curve": lambda s, l, k=bulge: (1.0 + k * 4 * s * (1 - s) + 1e-6 * l, 0.5)}
        grid, _ = run_grid(functions, slews=[0.0, 1.0], loads=[0.001, 0.002])
        print(f"  midpoint error {100 * bulge / (1 + bulge):.3f} %: slews {grid.slews}")
        assert (0.5 in grid.slews) == added


def test_full_bound_after_the_last_round():
    print("a kink that the half bound splits three times and the full bound then judges")
    for height, missed in ((0.104, True), (0.096, False)):
        # a tent of this height at 0.5 is split at 0.5, then at 0.25 and 0.75, then at 0.375 and
        # 0.625, and the final midpoint 0.4375 misses by half the height
        functions = {"tent": lambda s, l, h=height: (1.0 + h * max(0.0, 0.0625 - abs(s - 0.5)) / 0.0625, 0.5)}
        grid, _ = run_grid(functions, slews=[0.0, 1.0], loads=[0.001, 0.002])
        print(f"  height {height}: slews {grid.slews}, residual {[m.text() for m in grid.residual]}")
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


def test_receiver_capacitance_is_judged_at_its_whole_bound():
    print("a receiver capacitance 2 whose midpoint sits just past and just inside 5 % of its value")
    for bulge, added in ((0.222e-15, True), (0.208e-15, False)):
        def measure(state, slew, load, b=bulge):
            # delay and slew are planar; capacitance 2 bulges by b at the slew midpoint
            second = 4e-15 + b * 4 * slew * (1 - slew)
            return ReceiverPoint(0.1 + 0.01 * slew, 0.05, (3e-15, second))
        grid = ArcGrid("receiver", [State("one")], [0.0, 1.0], [0.001, 0.002], measure).refine()
        print(f"  bulge {bulge * 1e15:.2f} fF: slews {grid.slews}")
        assert (0.5 in grid.slews) == added


def test_a_receiver_miss_after_the_last_round_is_reported_as_one():
    print("a step in capacitance 2 that no midpoint meets")
    def measure(state, slew, load):
        return ReceiverPoint(0.1 + 0.01 * slew, 0.05, (3e-15, 4e-15 if slew < 0.33 else 6e-15))
    grid = ArcGrid("receiver", [State("one")], [0.0, 1.0], [0.001, 0.002], measure).refine()
    print("\n".join(miss.text() for miss in grid.residual))
    assert [m.quantity for m in grid.residual] == ["receiver 2"]
    assert "fF" in grid.residual[0].text()
