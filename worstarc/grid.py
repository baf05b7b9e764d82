# Arc grids and tables

from dataclasses import dataclass, field

import numpy

from .measure import misses

HALF_BOUND_PERCENT = 2.5
HALF_BOUND_PS = 1.0
HALF_BOUND_FF = 0.1          # receiver capacitance
ROUNDS = 3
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
        return (f"{self.state}: {self.quantity} at slew {self.slew:g} {time_unit}, load {self.load:g} "
                f"{load_unit}: table {self.table * scale:.5g}{unit}, ngspice {self.simulated * scale:.5g}{unit} "
                f"({self.error_percent:.1f} %)")


def figure(point, quantity):
    # delay or slew, or a receiver capacitance segment in F where the point has one
    if quantity.startswith("receiver"):
        return point.receiver[int(quantity[-1]) - 1] if point.receiver else None
    return getattr(point, quantity)


def midpoint(low, high):
    return round((low + high) / 2, 6)


def intervals(axis):
    return list(zip(axis[:-1], axis[1:]))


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

    def bound(self, quantity, scale):
        """Percent and floor of a miss. Delay and slew are judged at half their bound while the
        grid grows and at the whole bound after it. Receiver capacitance is judged at its whole
        bound throughout, since its ridge where the output switches inside the input edge would
        otherwise grow the grid by a third."""
        if quantity.startswith("receiver"):
            return 2 * HALF_BOUND_PERCENT, 2 * HALF_BOUND_FF * 1e-15
        return HALF_BOUND_PERCENT * scale, HALF_BOUND_PS * 1e-12 * scale / self.time_scale

    def fill(self):
        for state in self.states:
            for load in self.loads:
                for slew in self.slews:
                    self.measure(state, slew, load)

    def probe(self, axis, low, high, scale):
        """Simulate the midpoint of one interval along the other axis and judge each state on its own table."""
        middle = midpoint(low, high)
        share = (middle - low) / (high - low)
        others = self.loads if axis == "slew" else self.slews
        found = []
        for state in self.states:
            for other in others:
                at = (lambda value: (value, other)) if axis == "slew" else (lambda value: (other, value))
                first, last = self.measure(state, *at(low)), self.measure(state, *at(high))
                simulated = self.measure(state, *at(middle))
                for quantity in QUANTITIES:
                    start, end, value = (figure(point, quantity) for point in (first, last, simulated))
                    if value is None:
                        continue
                    table = start + share * (end - start)
                    if misses(value, table, *self.bound(quantity, scale)):
                        found.append(Miss(state.label, quantity, *at(middle), table, value))
        return middle, found

    def refine(self):
        self.fill()
        todo = {"slew": intervals(self.slews), "load": intervals(self.loads)}
        for round_number in range(1, ROUNDS + 1):
            new = {"slew": set(), "load": set()}
            for axis, pairs in todo.items():
                for low, high in pairs:
                    middle, found = self.probe(axis, low, high, 1)
                    if found:
                        new[axis].add(middle)
            if not new["slew"] and not new["load"]:
                return self
            self.slews = sorted(set(self.slews) | new["slew"])
            self.loads = sorted(set(self.loads) | new["load"])
            if self.log:
                self.log(f"  {self.name} round {round_number}: +{len(new['slew'])} slews, "
                         f"+{len(new['load'])} loads, grid {len(self.slews)}x{len(self.loads)}")
            self.fill()
            todo = {"slew": [pair for pair in intervals(self.slews) if set(pair) & new["slew"]],
                    "load": [pair for pair in intervals(self.loads) if set(pair) & new["load"]]}

        # judge the last round's intervals against the full bound, adding nothing
        found = []
        for axis, pairs in todo.items():
            for low, high in pairs:
                found += self.probe(axis, low, high, 2)[1]
        self.residual = worst_misses(found)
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
