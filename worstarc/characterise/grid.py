# Arc grids and tables

from dataclasses import dataclass, field

import numpy

from .measure import misses

HALF_BOUND_PERCENT = 2.5
HALF_BOUND_PS = 1.0
HALF_BOUND_FF = 0.1          # receiver capacitance
RECEIVER_SHARE = 0.9          # of the whole receiver bound, while the grid grows
MAX_POINTS = 25              # on each axis
SCREEN_SHARE = 0.4           # of the refinement bound: an inner interval whose estimate passes it is probed
AXES = ("slew", "load")
QUANTITIES = ("delay", "slew", "receiver 1", "receiver 2")


@dataclass(frozen=True)
class Miss:
    state: str
    quantity: str
    slew: float
    load: float
    table: float
    simulated: float

    @property
    def error_percent(self):
        return 100 * abs(self.table - self.simulated) / abs(self.simulated)

    def text(self, time_unit="ns", load_unit="pF"):
        scale, unit = (1e15, " fF") if self.quantity.startswith("receiver") else (1, "")
        # a pin-level receiver miss has no load of its own
        at = f"slew {self.slew:g} {time_unit}" + ("" if self.load is None else f", load {self.load:g} {load_unit}")
        return (f"{self.state}: {self.quantity} at {at}: table {self.table * scale:.5g}{unit}, "
                f"ngspice {self.simulated * scale:.5g}{unit} ({self.error_percent:.1f} %)")


def figure(point, quantity):
    # delay or slew, or a receiver capacitance segment in F where the point has one
    if quantity.startswith("receiver"):
        return point.receiver[int(quantity[-1]) - 1] if point.receiver else None
    return getattr(point, quantity)


def midpoint(low, high):
    return round((low + high) / 2, 6)


def splittable(low, high):
    # the midpoint must differ from both ends as rounded and as written at six digits
    middle = midpoint(low, high)
    return low < middle < high and f"{middle:.6g}" not in (f"{low:.6g}", f"{high:.6g}")


def intervals(axis):
    return list(zip(axis[:-1], axis[1:]))


def second_difference(xs, fs, k):
    """The second divided difference f[x(k-1), x(k), x(k+1)] at an inner node k."""
    left = (fs[k] - fs[k - 1]) / (xs[k] - xs[k - 1])
    right = (fs[k + 1] - fs[k]) / (xs[k + 1] - xs[k])
    return (right - left) / (xs[k + 1] - xs[k - 1])


def midpoint_estimates(xs, fs):
    """The linear-interpolation error at the midpoint of each inner interval k (neither the first
    nor the last), estimated from the second divided difference D at each of its two nodes as
    D * h**2 / 4 (f'' = 2 D and the error of a parabola at the midpoint is f'' h**2 / 8), signed.
    Returns {k: (from the left node, from the right node)}."""
    found = {}
    for k in range(1, len(xs) - 2):
        h = xs[k + 1] - xs[k]
        found[k] = (second_difference(xs, fs, k) * h * h / 4, second_difference(xs, fs, k + 1) * h * h / 4)
    return found


def screened(xs, fs, percent, floor, share=SCREEN_SHARE):
    """The intervals of one line that must be probed: the first and the last, and every inner one
    where the larger of its two estimates, whatever their signs, passes share of the bound at the
    interval's ends."""
    chosen = {0, len(xs) - 2}
    for k, estimates in midpoint_estimates(xs, fs).items():
        limit = max(percent / 100 * abs(fs[k] + fs[k + 1]) / 2, floor)
        if max(abs(e) for e in estimates) > share * limit:
            chosen.add(k)
    return chosen


def refinement_bound(quantity, time_scale, whole=False):
    """Percent and floor (in library time units, or F) of a miss while a grid grows, or of the
    whole bound."""
    if quantity.startswith("receiver"):
        share = 1.0 if whole else RECEIVER_SHARE
        return 2 * HALF_BOUND_PERCENT * share, 2 * HALF_BOUND_FF * 1e-15 * share
    scale = 2 if whole else 1
    return HALF_BOUND_PERCENT * scale, HALF_BOUND_PS * 1e-12 * scale / time_scale


def whole_bound(quantity, time_scale):
    return refinement_bound(quantity, time_scale, whole=True)


def worst_misses(found):
    # keep the largest error of each state and quantity
    worst = {}
    for miss in found:
        key = (miss.state, miss.quantity)
        if key not in worst or miss.error_percent > worst[key].error_percent:
            worst[key] = miss
    return [worst[key] for key in sorted(worst)]


@dataclass
class ArcGrid:
    """The slew and load axes of one arc and output edge, shared by its side states."""

    name: str
    states: list
    slews: list
    loads: list
    measure: object
    time_scale: float = 1e-9
    log: object = None
    residual: list = field(default_factory=list)
    share = SCREEN_SHARE

    def bound(self, quantity, whole=False):
        """Percent and floor of a miss. While the grid grows, delay and slew are judged at half their
        bound and receiver capacitance at RECEIVER_SHARE of its bound; at the count limit each is
        judged at its whole bound."""
        return refinement_bound(quantity, self.time_scale, whole)

    def fill(self):
        for state in self.states:
            for load in self.loads:
                for slew in self.slews:
                    self.measure(state, slew, load)

    def others(self, axis):
        return self.loads if axis == "slew" else self.slews

    def at(self, axis, other):
        return (lambda value: (value, other)) if axis == "slew" else (lambda value: (other, value))

    def lines(self, axis, other):
        """Each state's values of each quantity along axis at one point of the other axis, with the
        quantity's refinement bound (percent, floor); a quantity that a state lacks is left out."""
        values = self.slews if axis == "slew" else self.loads
        at = self.at(axis, other)
        for state in self.states:
            points = [self.measure(state, *at(value)) for value in values]
            for quantity in QUANTITIES:
                fs = [figure(point, quantity) for point in points]
                if all(value is not None for value in fs):
                    yield fs, self.bound(quantity)

    def probed(self, axis, other):
        """Indices of the intervals along axis at one point of the other axis that are simulated at
        their midpoints: those that the screen of every state and quantity picks."""
        values = self.slews if axis == "slew" else self.loads
        chosen = {0, len(values) - 2}
        for fs, (percent, floor) in self.lines(axis, other):
            chosen |= screened(values, fs, percent, floor, self.share)
        return sorted(chosen)

    def probe(self, axis, low, high, other, passed, missed):
        """Judge one interval at one point of the other axis, unless it passed there before or has
        missed in this round; missed or passed gains it."""
        # the interval's other probes join the grid with its midpoint
        if (axis, low, high, other) in passed or (low, high) in missed[axis]:
            return
        if self.judge(axis, low, high, other):
            missed[axis].append((low, high))
        else:
            passed.add((axis, low, high, other))

    def judge(self, axis, low, high, other, whole=False):
        """Simulate the midpoint of one interval at one point of the other axis, and judge each
        state on its own table."""
        middle = midpoint(low, high)
        share = (middle - low) / (high - low)
        at = self.at(axis, other)
        found = []
        for state in self.states:
            first, last = self.measure(state, *at(low)), self.measure(state, *at(high))
            simulated = self.measure(state, *at(middle))
            for quantity in QUANTITIES:
                start, end, value = (figure(point, quantity) for point in (first, last, simulated))
                if value is None:
                    continue
                table = start + share * (end - start)
                if misses(value, table, *self.bound(quantity, whole)):
                    found.append(Miss(state.label, quantity, *at(middle), table, value))
        return found

    def refine(self):
        """Add midpoints in rounds until every interval that the screen picks passes at every point
        of the other axis. The screen is taken afresh each round, since an added point changes the
        estimates of its neighbours. An interval that passed is judged again only at points that a
        later round adds to the other axis, since its own points stay."""
        self.fill()
        passed = set()
        round_number = 0
        while True:
            round_number += 1
            missed = self.probe_round(passed)
            if not any(missed.values()):
                self.residual = []
                return self
            new = {axis: {midpoint(*pair) for pair in missed[axis]} for axis in AXES}
            slews, loads = sorted(set(self.slews) | new["slew"]), sorted(set(self.loads) | new["load"])
            narrow = not all(splittable(*pair) for axis in (slews, loads) for pair in intervals(axis))
            if narrow or max(len(slews), len(loads)) > MAX_POINTS:
                return self.stop(missed)
            self.slews, self.loads = slews, loads
            if self.log:
                self.log(f"  {self.name} round {round_number}: +{len(new['slew'])} slews, "
                         f"+{len(new['load'])} loads, grid {len(self.slews)}x{len(self.loads)}")
            self.fill()

    def probe_round(self, passed):
        """Judge every interval that the screen picks at each point of the other axis, except where it
        passed before, and return the intervals that missed by axis; passed gains those that pass."""
        missed = {axis: [] for axis in AXES}
        for axis in AXES:
            pairs = intervals(self.slews if axis == "slew" else self.loads)
            for other in self.others(axis):
                for k in self.probed(axis, other):
                    self.probe(axis, *pairs[k], other, passed, missed)
        return missed

    def stop(self, missed):
        """At the count limit, or where an added point would leave an interval too narrow to split,
        the grid stays and the intervals that missed are judged at the whole bound."""
        found = []
        for axis, pairs in missed.items():
            for low, high in pairs:
                for other in self.others(axis):
                    found += self.judge(axis, low, high, other, whole=True)
        self.residual = worst_misses(found)
        if self.log:
            self.log(f"  {self.name}: the grid stays at {len(self.slews)}x{len(self.loads)} with "
                     f"{len(self.residual)} misses at the whole bound")
        return self

    @property
    def axes(self):
        return list(self.slews), list(self.loads)


def slowest_table(states, axes, measure):
    """Delay and slew of the slowest state at every point, and which state that was."""
    slews, loads = axes
    delay = numpy.zeros((len(slews), len(loads)))
    slew_table = numpy.zeros_like(delay)
    chosen = {}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            worst, index = slowest(states, slew, load, measure)
            delay[i, j], slew_table[i, j] = worst.delay, worst.slew
            chosen[(slew, load)] = states[index]
    return delay, slew_table, chosen


def slowest(states, slew, load, measure):
    """The point of the state with the largest delay, and its index; the first state wins a tie."""
    points = [(measure(state, slew, load), index) for index, state in enumerate(states)]
    return max(points, key=lambda item: (item[0].delay, -item[1]))
