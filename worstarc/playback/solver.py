# Transient solver for RC nets

import math
import time as clock
from bisect import bisect_right
from dataclasses import dataclass, field

import numpy
from scipy.linalg import lu_factor, lu_solve

MAX_STEPS = 200_000
STEPS_PER_EDGE = 100
LONGEST_STEP = 1e-12
SETTLE_SHARE = 0.001
SETTLE_WINDOW = 0.05
NEWTON_LIMIT = 30
NEWTON_VOLTS = 1e-6
BISECT_AFTER = 8
SPLIT_SHARE = 1e-9


class SolverError(Exception):
    pass


class PwlCurrent:
    """A current into the driver node that does not depend on its voltage."""

    def __init__(self, points, where):
        if len(points) < 2:
            raise SolverError(f"{where}: a PWL current needs at least two points, not {len(points)}")
        times, amps = [], []
        for index, point in enumerate(points):
            try:
                moment, value = (float(number) for number in point)
            except (TypeError, ValueError):
                raise SolverError(f"{where}: PWL point {index} is not a time and a current: {point!r}") from None
            if not (math.isfinite(moment) and math.isfinite(value)):
                raise SolverError(f"{where}: PWL point {index} is not finite: {point!r}")
            if times and moment <= times[-1]:
                raise SolverError(f"{where}: PWL time does not increase at point {index} "
                                  f"({moment:.6g} s after {times[-1]:.6g} s)")
            times.append(moment)
            amps.append(value)
        if times[0] < 0:
            raise SolverError(f"{where}: PWL starts at {times[0]:.6g} s, before time zero")
        self.times = times
        self.amps = amps
        self.end = times[-1]

        # the shortest piece over which the current changes sets the step
        changing = [later - earlier for earlier, later, first, second
                    in zip(times, times[1:], amps, amps[1:]) if first != second]
        self.edge = min(changing) if changing else None

    def current(self, moment, volts):
        times, amps = self.times, self.amps
        if moment <= times[0]:
            return amps[0], 0.0
        if moment >= times[-1]:
            return amps[-1], 0.0
        index = bisect_right(times, moment)
        earlier, later = times[index - 1], times[index]
        share = (moment - earlier) / (later - earlier)
        return amps[index - 1] + share * (amps[index] - amps[index - 1]), 0.0


@dataclass
class Receiver:
    """A capacitor that is `before` farads until its node crosses `threshold` in the edge's
    direction and `after` farads from then on."""

    node: int
    before: float
    after: float
    threshold: float
    rising: bool
    name: str = ""


@dataclass
class Run:
    nodes: list
    times: numpy.ndarray
    volts: numpy.ndarray
    step: float
    switches: dict = field(default_factory=dict)
    factorisations: int = 0
    seconds: float = 0.0

    @property
    def steps(self):
        return len(self.times) - 1

    @property
    def seconds_per_step(self):
        return self.seconds / max(self.steps, 1)

    def at(self, moments):
        """Every node's voltage at the given times, linear between steps."""
        moments = numpy.asarray(moments, dtype=float)
        return numpy.column_stack([numpy.interp(moments, self.times, self.volts[:, node])
                                   for node in range(len(self.nodes))])


def _movement(times, history, index, moment):
    """How far each node has moved over the last 5 % of the elapsed time."""
    first = bisect_right(times[:index + 1], moment * (1 - SETTLE_WINDOW)) - 1
    window = history[first:index + 1]
    return window.max(axis=0) - window.min(axis=0)


class Solver:
    """Trapezoidal integration of C dv/dt + G v = i(t) at a fixed step, with one nonlinear
    driver node."""

    def __init__(self, conductance, capacitance, vdd, name, driver=0, nodes=None, pin_capacitance=0.0):
        self.name = name
        conductance = numpy.array(conductance, dtype=float)
        capacitance = numpy.array(capacitance, dtype=float)
        count = len(conductance)

        # check the matrices
        if conductance.shape != (count, count) or capacitance.shape != (count, count) or count == 0:
            raise SolverError(f"{name}: conductance {conductance.shape} and capacitance {capacitance.shape} "
                              f"must be square and alike")
        if not (numpy.isfinite(conductance).all() and numpy.isfinite(capacitance).all()):
            raise SolverError(f"{name}: the net matrices hold a value that is not finite")
        if not numpy.allclose(conductance, conductance.T, rtol=1e-12, atol=0):
            raise SolverError(f"{name}: the conductance matrix is not symmetric")
        if (numpy.diag(capacitance) < 0).any() or (numpy.diag(conductance) < 0).any():
            raise SolverError(f"{name}: the net holds a negative capacitance or conductance")
        if not (math.isfinite(vdd) and vdd > 0):
            raise SolverError(f"{name}: VDD must be positive, not {vdd}")
        if not 0 <= driver < count:
            raise SolverError(f"{name}: driver node {driver} is outside the {count} nodes")

        # place a three-state driver's own capacitance at its node
        if not (math.isfinite(pin_capacitance) and pin_capacitance >= 0):
            raise SolverError(f"{name}: the driver pin's capacitance must be zero or positive, not {pin_capacitance}")
        capacitance = capacitance.copy()
        capacitance[driver, driver] += pin_capacitance
        self.conductance = conductance
        self.capacitance = capacitance
        self.vdd = float(vdd)
        self.driver = driver
        self.nodes = list(nodes) if nodes is not None else [str(node) for node in range(count)]
        self.unit = numpy.zeros(count)
        self.unit[driver] = 1.0

    def _factor(self, extra, step):
        # one LU factorisation of A = 2C/h + G gives the step matrix and the driver column
        scaled = (self.capacitance + numpy.diag(extra)) * (2.0 / step)
        factor = lu_factor(scaled + self.conductance, check_finite=False)
        history = lu_solve(factor, scaled - self.conductance, check_finite=False)
        column = lu_solve(factor, self.unit, check_finite=False)
        return history, column

    def _driver(self, source, moment, known, weight, guess):
        # bracketed Newton on v_d = x_d + y_d i(t, v_d), whose left side less right side rises with v_d
        low, high = -math.inf, math.inf
        volts = guess
        for iteration in range(NEWTON_LIMIT):
            current, slope = source.current(moment, volts)
            residual = volts - known - weight * current
            if abs(residual) <= NEWTON_VOLTS:
                return volts, current
            if residual > 0:
                high = min(high, volts)
            else:
                low = max(low, volts)

            # a source whose current jumps leaves no root, only a bracket that closes on the jump;
            # the node is held there by the current between the two sides that balances the step
            if high - low <= NEWTON_VOLTS and weight > 0:
                volts = (low + high) / 2
                return volts, (volts - known) / weight
            derivative = 1.0 - weight * slope
            following = volts - residual / derivative if derivative > 0 else math.nan

            # Newton creeps up on a kink of the source from one side, so a closed bracket is halved
            # and an open one is closed by stepping twice as far
            if iteration >= BISECT_AFTER:
                closed = math.isfinite(low + high)
                following = volts - 2 * residual / derivative if derivative > 0 and not closed else math.nan
            if not low < following < high:
                # with the bracket still open, step away from the side that is known, further each time,
                # since a source whose current grows as the node moves leaves Newton no slope to use
                following = (low + high) / 2 if math.isfinite(low + high) else volts - residual * 2 ** iteration
            volts = following
        raise SolverError(f"{self.name}: the driver node did not converge in {NEWTON_LIMIT} Newton steps "
                          f"at {moment * 1e12:.6g} ps (last {volts:.6g} V, residual {residual:.3g} V)")

    def _advance(self, source, matrices, moment, step, volts, current):
        history, column = matrices
        known = history @ volts + column * current
        driver_volts, new_current = self._driver(source, moment + step, known[self.driver], column[self.driver],
                                                 known[self.driver] + column[self.driver] * current)
        return known + column * new_current, new_current

    def run(self, source, receivers=(), initial=0.0, step=None):
        """Drive the net from `initial` volts until it settles."""
        started = clock.perf_counter()
        count = len(self.nodes)
        receivers = list(receivers)
        for receiver in receivers:
            if not 0 <= receiver.node < count:
                raise SolverError(f"{self.name}: receiver {receiver.name or receiver.node} is outside the net")
            if min(receiver.before, receiver.after) < 0 or not math.isfinite(receiver.before + receiver.after):
                raise SolverError(f"{self.name}: receiver {receiver.name or receiver.node} has a capacitance "
                                  f"that is negative or not finite")

        # step from the source's shortest edge
        if step is None:
            if source.edge is None:
                raise SolverError(f"{self.name}: the source has no edge to set the step from; give the step")
            step = min(source.edge / STEPS_PER_EDGE, LONGEST_STEP)
        if not (math.isfinite(step) and step > 0):
            raise SolverError(f"{self.name}: the step must be positive, not {step}")

        # start from rest
        volts = numpy.full(count, float(initial)) if numpy.isscalar(initial) else numpy.array(initial, float)
        extra = numpy.zeros(count)
        for receiver in receivers:
            extra[receiver.node] += receiver.before
        switched = {}
        matrices = self._factor(extra, step)
        factorisations = 1
        current = source.current(0.0, volts[self.driver])[0]

        size = 4096
        times = numpy.empty(size)
        history = numpy.empty((size, count))
        times[0] = 0.0
        history[0] = volts
        moment = 0.0
        settle = SETTLE_SHARE * self.vdd
        for index in range(1, MAX_STEPS + 1):
            new_volts, new_current = self._advance(source, matrices, moment, step, volts, current)

            # split a step in which a receiver crosses, so that it switches at the crossing
            waiting = [number for number, receiver in enumerate(receivers) if number not in switched]
            done = 0.0
            while waiting:
                crossed = []
                for number in waiting:
                    receiver = receivers[number]
                    before, after = volts[receiver.node], new_volts[receiver.node]
                    sign = 1.0 if receiver.rising else -1.0
                    if sign * (before - receiver.threshold) < 0 <= sign * (after - receiver.threshold):
                        crossed.append(((receiver.threshold - before) / (after - before), number))
                if not crossed:
                    break
                share = min(crossed)[0]
                remaining = step - done
                first = share * remaining
                if first > SPLIT_SHARE * step:
                    volts, current = self._advance(source, self._factor(extra, first), moment + done, first,
                                                   volts, current)
                    factorisations += 1
                done += first

                # switch every receiver that has reached its threshold here, not only the first
                for moved, number in crossed:
                    receiver = receivers[number]
                    sign = 1.0 if receiver.rising else -1.0
                    if moved <= share * (1 + SPLIT_SHARE) or sign * (volts[receiver.node] - receiver.threshold) >= 0:
                        extra[receiver.node] += receiver.after - receiver.before
                        switched[number] = moment + done
                        waiting.remove(number)

                # a node that lands on a threshold at the end of the step leaves nothing to advance
                if step - done > SPLIT_SHARE * step:
                    new_volts, new_current = self._advance(source, self._factor(extra, step - done),
                                                           moment + done, step - done, volts, current)
                    factorisations += 1
                else:
                    new_volts, new_current = volts, current
                    break
            if done:
                matrices = self._factor(extra, step)
                factorisations += 1

            moment = index * step
            volts, current = new_volts, new_current
            if index >= size:
                size *= 2
                times = numpy.resize(times, size)
                history = numpy.resize(history, (size, count))
            times[index] = moment
            history[index] = volts

            # stop once past every breakpoint and nothing moves over the last 5 % of the time
            if index % 64 == 0 and moment > source.end:
                if _movement(times, history, index, moment).max() <= settle:
                    break
        else:
            moving = _movement(times, history, index, moment)
            node = int(moving.argmax())
            raise SolverError(f"{self.name}: {MAX_STEPS} steps reached at {moment * 1e12:.6g} ps and node "
                              f"{self.nodes[node]} still moves by {moving[node] * 1e3:.4g} mV over the last "
                              f"{SETTLE_WINDOW:.0%} of the time")
        return Run(self.nodes, times[:index + 1].copy(), history[:index + 1].copy(), step, switched,
                   factorisations, clock.perf_counter() - started)
