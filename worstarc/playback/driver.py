# CCS driver

import math
from bisect import bisect_right
from dataclasses import dataclass

import numpy

from ..characterise.ccs import cumulative_charge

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

            # a row between two ordered levels is ordered too
            rows = numpy.all(numpy.diff(self.crossing, axis=1) > 0, axis=1)
            self.ordered = (rows[:-1] & rows[1:]).tolist()

        # tabulate the start as one trajectory, blended in time between the two slews and between
        # the two loads around the given one, as the level tables are; a default group's
        # neighbouring loads can come from states that start apart, so no other load takes part
        hint = loads[0] if load is None else load
        self.early_pair, load_weight = _weights(loads, hint)
        load_weight = min(max(load_weight, 0.0), 1.0)
        parts = []
        for k, weight_k in ((self.early_pair, 1 - load_weight), (self.early_pair + 1, load_weight)):
            for row, weight_s in zip(self.trajectories, (1 - self.slew_weight, self.slew_weight)):
                trajectory = row[k]
                reached = (float(trajectory.crossings([self.low])[0][0]) if self.levels is not None
                           else float(trajectory.times[-1]))
                parts.append((weight_k * weight_s, trajectory, float(trajectory.times[0]), reached))
        begin = sum(weight * own_begin for weight, _, own_begin, _ in parts)
        end = sum(weight * own_end for weight, _, _, own_end in parts)
        self.early_times = numpy.linspace(begin, max(end, begin + 1e-15), EARLY_POINTS)
        share = (self.early_times - begin) / max(end - begin, 1e-18)
        flow = numpy.zeros(EARLY_POINTS)
        for weight, trajectory, own_begin, own_end in parts:
            flow += weight * trajectory.current(own_begin + share * (own_end - own_begin))
        self.early_flow = flow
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
        if self.ordered[j]:
            # heavier loads cross later, so one search finds the bracket or the end to extrapolate from
            k = min(max(int(numpy.searchsorted(times, tau, side="right")) - 1, 0), len(times) - 2)
            weight = (tau - times[k]) / (times[k + 1] - times[k])
        else:
            k, weight = self._bracket(times, tau)
        slopes = [self.slope[j, i] + share * (self.slope[j + 1, i] - self.slope[j, i]) for i in (k, k + 1)]
        load = self.loads[k] + weight * (self.loads[k + 1] - self.loads[k])
        slope = slopes[0] + weight * (slopes[1] - slopes[0])
        if weight > 1:
            # Past the heavier trajectory the node is behind it, and waiting only leaves it further
            # behind. Where the slope falls with the load, as from a trajectory still on an early
            # creep to one on its edge, the line would reach zero and stop the node for good, so
            # the slope is held at the heavier trajectory's own.
            slope = max(slope, slopes[1])

        # an equivalent load at or below zero is ahead of every trajectory, and waits for them
        if not (load > 0 and slope > 0 and math.isfinite(slope)):
            return 0.0
        return float(load / slope)

    def _bracket(self, times, tau):
        """The pair of neighbouring loads whose crossing times at one level bracket tau, and the
        weight of the heavier. Heavier loads cross later, except in a default group whose vectors
        come from different states at neighbouring loads. There, the node keeps to the ordered run
        of loads around the given load; where that pair itself is out of order, every bracket and
        the pair are candidates, and the one whose equivalent load lies nearest the given load is
        taken."""
        count = len(times)
        later = times > tau
        found = numpy.nonzero(later[:-1] != later[1:])[0]
        ordered = bool(numpy.all(numpy.diff(times) > 0))
        if self.hint is not None and not ordered:
            pair = self.early_pair
            rising = numpy.diff(times) > 0

            # keep to the ordered run of loads around the given load, whose vectors come from one state
            if rising[pair]:
                low, high = pair, pair + 1
                while low > 0 and rising[low - 1]:
                    low -= 1
                while high < count - 1 and rising[high]:
                    high += 1
                if tau < times[low]:
                    k = low
                elif tau >= times[high]:
                    k = high - 1
                else:
                    k = low + int(numpy.searchsorted(times[low:high + 1], tau, side="right")) - 1
                return k, (tau - times[k]) / (times[k + 1] - times[k])
            candidates = [int(k) for k in found] + ([pair] if times[pair + 1] > times[pair] else [])
            if candidates:
                best = None
                for k in candidates:
                    weight = (tau - times[k]) / (times[k + 1] - times[k]) if times[k + 1] != times[k] else 0.0
                    distance = abs(self.loads[k] + weight * (self.loads[k + 1] - self.loads[k]) - self.hint)
                    if best is None or distance < best[0]:
                        best = (distance, k, weight)
                return best[1], best[2]
        if found.size == 0:
            # past the lightest or the heaviest, extrapolate from that end, whatever the order of its neighbour
            if later[0]:
                span = abs(times[1] - times[0])
                return 0, (-(times[0] - tau) / span if span > 0 else 0.0)
            span = abs(times[-1] - times[-2])
            return count - 2, (1 + (tau - times[-1]) / span if span > 0 else 1.0)
        k = int(found[0])
        span = times[k + 1] - times[k]
        weight = (tau - times[k]) / span if span != 0 else (0.0 if tau <= times[k] else 1.0)
        return k, weight

    def _early_flow(self, tau):
        if tau < self.early_list[0] or (self.levels is None and tau > self.early_list[-1]):
            return 0.0
        i = min(bisect_right(self.early_list, tau) - 1, EARLY_POINTS - 2)
        share = min((tau - self.early_list[i]) / (self.early_list[i + 1] - self.early_list[i]), 1.0)
        return float(self.early_flow[i] + share * (self.early_flow[i + 1] - self.early_flow[i]))

    def flow(self, tau, moved):
        """Current in the edge's direction at time tau of the vectors with the node moved by moved volts."""
        if self.levels is None:
            flow = self._early_flow(tau)
        elif moved < self.low and tau < self.early_list[0]:
            # Hold the node at rest before the vectors start. The level tables, extrapolated back
            # past every trajectory, give a current at the band's edge and none at rest, so a
            # round-off could start the node early (design review row 99).
            flow = 0.0
        elif moved < self.low and tau <= self.early_list[-1]:
            # hand over to the level tables across the rail band, so that the current stays continuous
            share = max(moved, 0.0) / self.low
            flow = (1 - share) * self._early_flow(tau) + share * self._level_flow(tau, self.low)
        elif moved > self.top:
            # Taper to the rail, so that the current is continuous where the vectors end. Past the
            # rail the same line pulls the node back, as a driven output holds its rail.
            return self._level_flow(tau, self.top) * (self.vdd - moved) / (self.vdd - self.top)
        else:
            flow = self._level_flow(tau, max(moved, self.low))

        # a current of the wrong sign stops at the starting rail
        return max(flow, 0.0) if moved <= 0 else flow

    def current(self, moment, volts):
        """Solver source: the current into the node at run time moment and its slope in volts."""
        tau = moment - self.offset
        moved = self.moved(volts)
        flow = self.flow(tau, moved)
        step = DIFFERENCE_SHARE * self.vdd
        slope = (self.flow(tau, moved + step) - flow) / step
        return self.sign * flow, slope


# the cell's own output capacitance

CAPACITANCE_LEVELS = (0.4, 0.5, 0.6, 0.7)   # shares of the swing at which the loads are compared
HEAVIEST_PAIRS = 4                          # lighter pairs still follow the input and the inner stage


def output_capacitance(vectors, rising, vdd, where="output capacitance"):
    """The cell's own output capacitance that a group's vectors imply, in F. At the fastest slew the
    input has finished before the output moves far, so at one output voltage the device current I
    is the same for every load, and the vector of load c holds its share I c / (c + C). Two loads a
    and b at one level then give C = (I_b - I_a) / (I_a / c_a - I_b / c_b); the median is taken over
    the levels and the neighbouring pairs of the heaviest five loads. None where no pair of loads
    reaches a level with a current that rises with the load."""
    fastest = min(float(v.slew) for v in vectors)
    row = sorted((Trajectory(v, rising, where) for v in vectors if float(v.slew) == fastest),
                 key=lambda t: t.load)
    if len(row) < 2:
        raise DriverError(f"{where}: one load at the fastest slew, too few to find the output capacitance")

    # count the pairs from the heavy end, since refinement adds loads mostly at the light end
    first = max(len(row) - 1 - HEAVIEST_PAIRS, 0)
    found = []
    for share in CAPACITANCE_LEVELS:
        level = share * vdd
        for a in range(first, len(row) - 1):
            light, heavy = row[a], row[a + 1]

            # a vector that never reaches the level has no current there to compare
            if min(light.final, heavy.final) <= level:
                continue
            currents = [t.load / t.crossings([level])[1][0] for t in (light, heavy)]
            denominator = currents[0] / light.load - currents[1] / heavy.load
            if denominator > 0:
                found.append((currents[1] - currents[0]) / denominator)
    return max(float(numpy.median(found)), 0.0) if found else None


def with_output_capacitance(vectors, capacitance):
    """The vectors as device currents into their load plus the output capacitance, which the
    solver then places at the driver node."""
    return [Vector(v.slew, v.load + capacitance, v.times,
                   tuple(current * (v.load + capacitance) / v.load for current in v.currents)) for v in vectors]
