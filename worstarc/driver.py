# CCS driver

import math
from bisect import bisect_right
from dataclasses import dataclass

import numpy

from .ccs import cumulative_charge

LEVELS = 400                 # voltage levels of the crossing-time tables
RAIL_SHARE = 0.002           # of VDD: the node has left its rail once it has moved this far
EARLY_POINTS = 400           # time points of the start, before the node leaves its rail
DIFFERENCE_SHARE = 1e-5      # of VDD, for the current's slope in voltage
EDGE_LEVELS = (0.1, 0.9)     # shares of the swing between which a trajectory's edge is taken


class DriverError(Exception):
    pass


@dataclass(frozen=True)
class Vector:
    """One output_current vector in SI units, its times counted from its reference_time."""

    slew: float              # index_1, in the library's time unit
    load: float              # index_2, F
    times: tuple             # s
    currents: tuple          # A, positive into the load


class Trajectory:
    """The voltage that one vector's current gives in its own load, integrated exactly over each
    linear piece."""

    def __init__(self, vector, rising, where):
        self.load = float(vector.load)
        self.times = numpy.asarray(vector.times, dtype=float)
        sign = 1.0 if rising else -1.0
        self.flow = sign * numpy.asarray(vector.currents, dtype=float)
        if len(self.times) < 2 or len(self.times) != len(self.flow):
            raise DriverError(f"{where}: a vector needs at least two samples with one current each")
        if not (numpy.isfinite(self.times).all() and numpy.isfinite(self.flow).all()):
            raise DriverError(f"{where}: a vector holds a value that is not finite")
        if numpy.any(numpy.diff(self.times) <= 0):
            raise DriverError(f"{where}: the vector's times do not increase")
        if not self.load > 0:
            raise DriverError(f"{where}: the vector's load {self.load} is not positive")

        # the level tables take the current's part in the edge's direction only
        self.forward = numpy.maximum(self.flow, 0.0)
        self.charge = cumulative_charge(self.times, self.forward)
        self.final = float(self.charge[-1]) / self.load

    def moved(self, moments):
        """Volts moved from the rail at each time, the signed current integrated into the load."""
        moments = numpy.asarray(moments, dtype=float)
        charge = cumulative_charge(self.times, self.flow)
        clipped = numpy.clip(moments, self.times[0], self.times[-1])
        index = numpy.clip(numpy.searchsorted(self.times, clipped, side="right") - 1, 0, len(self.times) - 2)
        value = numpy.interp(clipped, self.times, self.flow)
        return (charge[index] + (clipped - self.times[index]) * (self.flow[index] + value) / 2) / self.load

    def current(self, moments):
        return numpy.interp(moments, self.times, self.flow, left=0.0, right=0.0)

    def crossings(self, levels):
        """Time at which the voltage reaches each level, and dt/dv there; every level must lie
        above zero and at or below the final level."""
        wanted = numpy.asarray(levels, dtype=float) * self.load
        first = numpy.searchsorted(self.charge, wanted, side="left")
        index = numpy.clip(first - 1, 0, len(self.times) - 2)
        width = self.times[index + 1] - self.times[index]
        start = self.forward[index]
        rise = (self.forward[index + 1] - start) / (2 * width)
        short = self.charge[index] - wanted

        # solve rise d^2 + start d + short = 0 in the form that stays exact where rise is zero
        root = numpy.sqrt(numpy.maximum(start * start - 4 * rise * short, 0.0))
        denominator = start + root
        step = numpy.where(denominator > 0, -2 * short / numpy.where(denominator > 0, denominator, 1.0), 0.0)
        moments = self.times[index] + numpy.clip(step, 0.0, width)
        flow = numpy.interp(moments, self.times, self.forward)
        with numpy.errstate(divide="ignore"):
            slopes = numpy.where(flow > 0, self.load / numpy.where(flow > 0, flow, 1.0), numpy.inf)
        return moments, slopes


def _cosine_levels(low, high, count):
    # denser near both rails, where the crossing time bends most
    share = (1 - numpy.cos(numpy.linspace(0.0, math.pi, count))) / 2
    return low + (high - low) * share


def _weights(axis, value):
    """The two neighbours of value on a sorted axis and the linear weight of the second, past
    either end from the end interval."""
    index = min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)
    low, high = axis[index], axis[index + 1]
    return index, (value - low) / (high - low)


class CcsDriver:
    """The current of one timing group's vectors at one input slew, as a solver source. Time zero of
    the vectors, the input's delay-threshold crossing, is placed at `offset` seconds of the run."""

    def __init__(self, vectors, slew, rising, vdd, load=None, where="CCS driver"):
        self.where = where
        self.rising = rising
        self.vdd = float(vdd)
        self.start = 0.0 if rising else self.vdd
        self.sign = 1.0 if rising else -1.0

        # group the vectors by slew, each slew on the same loads
        by_slew = {}
        for vector in vectors:
            by_slew.setdefault(float(vector.slew), []).append(vector)
        if not by_slew:
            raise DriverError(f"{where}: no vectors")
        slews = sorted(by_slew)
        loads = sorted(float(v.load) for v in by_slew[slews[0]])
        for value in slews:
            found = sorted(float(v.load) for v in by_slew[value])
            if found != loads:
                raise DriverError(f"{where}: the vectors at slew {value:g} have other loads than at {slews[0]:g}")
        if len(set(loads)) != len(loads):
            raise DriverError(f"{where}: two vectors at one slew and load")
        if len(loads) < 2 or len(slews) < 2:
            raise DriverError(f"{where}: the vectors need two slews and two loads at least")
        self.loads = numpy.array(loads)
        self.hint = load

        # blend the two neighbouring slews
        index, self.slew_weight = _weights(slews, slew)
        self.slews = slews[index], slews[index + 1]
        self.trajectories = [[Trajectory(v, rising, f"{where}, slew {s:g}, load {v.load:.4g} F")
                              for v in sorted(by_slew[s], key=lambda v: v.load)] for s in self.slews]
        used = [t for row in self.trajectories for t in row]
        self.offset = max(0.0, -min(float(t.times[0]) for t in used))
        self.end = self.offset + max(float(t.times[-1]) for t in used)

        # tabulate the crossing times and slopes level by level
        self.top = min(min(t.final for t in used), (1 - RAIL_SHARE) * self.vdd)
        self.low = RAIL_SHARE * self.vdd
        self.levels = None
        if self.top > 2 * self.low:
            self.levels = _cosine_levels(self.low, self.top, LEVELS)
            weight = self.slew_weight
            tables = []
            for row in self.trajectories:
                found = [t.crossings(self.levels) for t in row]
                tables.append((numpy.column_stack([f[0] for f in found]), numpy.column_stack([f[1] for f in found])))
            self.crossing = (1 - weight) * tables[0][0] + weight * tables[1][0]
            self.slope = (1 - weight) * tables[0][1] + weight * tables[1][1]
            self.level_list = self.levels.tolist()

        # tabulate the start of the two loads around the given one, since a default group's
        # neighbouring loads can come from states that start apart
        hint = loads[0] if load is None else load
        self.early_pair = _weights(loads, hint)[0]
        ends = []
        for k in (self.early_pair, self.early_pair + 1):
            pair = [row[k] for row in self.trajectories]
            reached = [float(t.crossings([self.low])[0][0]) if self.levels is not None else float(t.times[-1])
                       for t in pair]
            ends.append([(float(t.times[0]), end) for t, end in zip(pair, reached)])
        blended = [[(1 - self.slew_weight) * a + self.slew_weight * b for a, b in zip(*load_ends)]
                   for load_ends in ends]
        first = min(begin for begin, _ in blended)
        last = max(end for _, end in blended)
        self.early_times = numpy.linspace(first, max(last, first + 1e-15), EARLY_POINTS)

        # blend the two slews in time, as the level tables do, so that the start moves with the slew
        moved, flow = [], []
        for k, (begin, end), load_ends in zip((self.early_pair, self.early_pair + 1), blended, ends):
            share = (self.early_times - begin) / max(end - begin, 1e-18)
            parts = []
            for row, (own_begin, own_end) in zip(self.trajectories, load_ends):
                mapped = own_begin + share * (own_end - own_begin)
                parts.append((row[k].moved(mapped), row[k].current(mapped)))
            weight = self.slew_weight
            moved.append(numpy.where(share < 0, 0.0, (1 - weight) * parts[0][0] + weight * parts[1][0]))
            flow.append(numpy.where(share < 0, 0.0, (1 - weight) * parts[0][1] + weight * parts[1][1]))
        self.early_moved = numpy.column_stack(moved)
        self.early_flow = numpy.column_stack(flow)
        self.early_list = self.early_times.tolist()
        self.edge = self._edge(load)

    def _edge(self, load):
        """The time between 10 % and 90 % of the swing on the trajectory of the given load, or of
        the lightest; it sets the solver's step."""
        if self.levels is None:
            return float(self.early_times[-1] - self.early_times[0])
        load = self.loads[0] if load is None else min(max(load, self.loads[0]), self.loads[-1])
        index, weight = _weights(self.loads.tolist(), load)
        times = (1 - weight) * self.crossing[:, index] + weight * self.crossing[:, index + 1]
        low, high = (numpy.interp(share * self.vdd, self.levels, times) for share in EDGE_LEVELS)
        return max(float(high - low), 1e-15)

    def moved(self, volts):
        return self.sign * (volts - self.start)

    def _level_flow(self, tau, moved):
        j = min(max(bisect_right(self.level_list, moved) - 1, 0), LEVELS - 2)
        share = (moved - self.level_list[j]) / (self.level_list[j + 1] - self.level_list[j])
        times = self.crossing[j] + share * (self.crossing[j + 1] - self.crossing[j])
        k, weight = self._bracket(times, tau)
        slopes = [self.slope[j, i] + share * (self.slope[j + 1, i] - self.slope[j, i]) for i in (k, k + 1)]
        load = self.loads[k] + weight * (self.loads[k + 1] - self.loads[k])
        slope = slopes[0] + weight * (slopes[1] - slopes[0])

        # an equivalent load at or below zero is ahead of every trajectory, and waits for them
        if not (load > 0 and slope > 0 and math.isfinite(slope)):
            return 0.0
        return float(load / slope)

    def _bracket(self, times, tau):
        """The pair of neighbouring loads whose crossing times at one level bracket tau, and the
        weight of the heavier. Heavier loads cross later, except in a default group whose vectors
        come from different states at neighbouring loads; of several brackets, the one whose
        equivalent load lies nearest the given load is taken."""
        count = len(times)
        later = times > tau
        found = numpy.nonzero(later[:-1] != later[1:])[0]
        if found.size == 0:
            # past the lightest or the heaviest, extrapolate from that end, whatever the order of its neighbour
            if later[0]:
                span = abs(times[1] - times[0])
                return 0, (-(times[0] - tau) / span if span > 0 else 0.0)
            span = abs(times[-1] - times[-2])
            return count - 2, (1 + (tau - times[-1]) / span if span > 0 else 1.0)
        elif found.size == 1 or self.hint is None:
            k = int(found[0])
        else:
            spans = times[found + 1] - times[found]
            weights = numpy.where(spans != 0, (tau - times[found]) / numpy.where(spans != 0, spans, 1.0), 0.0)
            equivalent = self.loads[found] + weights * (self.loads[found + 1] - self.loads[found])
            k = int(found[numpy.argmin(numpy.abs(equivalent - self.hint))])
        span = times[k + 1] - times[k]
        weight = (tau - times[k]) / span if span != 0 else (0.0 if tau <= times[k] else 1.0)
        return k, weight

    def _early_flow(self, tau, moved):
        if tau < self.early_list[0] or (self.levels is None and tau > self.early_list[-1]):
            return 0.0
        i = min(bisect_right(self.early_list, tau) - 1, EARLY_POINTS - 2)
        share = min((tau - self.early_list[i]) / (self.early_list[i + 1] - self.early_list[i]), 1.0)
        positions = self.early_moved[i] + share * (self.early_moved[i + 1] - self.early_moved[i])
        flows = self.early_flow[i] + share * (self.early_flow[i + 1] - self.early_flow[i])

        # the lighter load has moved further, unless it has not started
        order = numpy.argsort(positions)
        return float(numpy.interp(moved, positions[order], flows[order]))

    def flow(self, tau, moved):
        """Current in the edge's direction at time tau of the vectors with the node moved by moved volts."""
        if self.levels is None:
            return self._early_flow(tau, moved)
        if moved < self.low and tau <= self.early_list[-1]:
            # hand over to the level tables across the rail band, so that the current stays continuous
            share = max(moved, 0.0) / self.low
            return (1 - share) * self._early_flow(tau, moved) + share * self._level_flow(tau, self.low)
        if moved >= self.vdd:
            return 0.0
        if moved > self.top:
            # taper to the rail, so that the current is continuous where the vectors end
            return self._level_flow(tau, self.top) * (self.vdd - moved) / (self.vdd - self.top)
        return self._level_flow(tau, max(moved, self.low))

    def current(self, moment, volts):
        """Solver source: the current into the node at run time moment and its slope in volts."""
        tau = moment - self.offset
        moved = self.moved(volts)
        flow = self.flow(tau, moved)
        step = DIFFERENCE_SHARE * self.vdd
        slope = (self.flow(tau, moved + step) - flow) / step
        return self.sign * flow, slope
