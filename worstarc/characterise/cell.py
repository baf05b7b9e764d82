# Cell characterisation on refined grids

import time
from dataclasses import dataclass, field

import numpy

from ..kit.boolean import cube_text
from ..kit.ngspice import Session, SpiceError, nudged_step
from . import decks
from .ccs import (CcsError, EdgeTarget, WindowShort, current_vector, ramp_capacitance, receiver_capacitance,
                  receiver_levels)
from .grid import (HALF_BOUND_FF, HALF_BOUND_PERCENT, MAX_POINTS, ArcGrid, Miss, intervals, midpoint, slowest,
                   slowest_table, splittable, worst_misses)
from .measure import (MeasureError, coarsest_step, measure_disable, measure_edge, misses, pin_charge,
                      thresholds_for)

START = 10e-12
RETRIES = 6
COARSE = 2.0                 # largest step over an output edge, in steps of the tmax rule
MAX_STEPS = 200_000
FIRST_WINDOW = 1e-9
REFERENCE_NMOS_WIDTH = 0.74e-6
DISABLE_PULL = 10e3          # ohm from a disabled output to the other rail
PIN_LOAD = 1e-18             # F left on an output while its own capacitance is measured
CAPACITANCE_LOAD = 9.6e-15   # F a drive on the output while an input's capacitance is measured
CAPACITANCE_SLEW = 130e-12   # s input slew at the nominal corner, times the corner's slew_ratio, likewise


def capacitance_slew(corner, time_scale):
    """The input slew, in library time units, at which an input's capacitance is measured."""
    return round(CAPACITANCE_SLEW * corner.slew_ratio / time_scale, 6)


def output_edges(timing_type, level):
    """Liberty's output edges that a side state gives: a combinational arc both, an enable arc
    the level it drives to (Z to 1 is rise), a disable arc the level it leaves (0 to Z is rise)."""
    if timing_type == "combinational":
        return (True, False)
    if timing_type == "three_state_enable":
        return (level == 1,)
    if timing_type == "three_state_disable":
        return (level == 0,)
    raise CharacteriseError(f"timing_type {timing_type} is not measured")


class CharacteriseError(Exception):
    pass


class VectorMiss(CharacteriseError):
    """Points of a table whose current vector misses its bounds, one line each."""

    def __init__(self, lines):
        super().__init__("; ".join(lines))
        self.lines = lines


@dataclass(frozen=True)
class StateEdge:
    arc: str
    pin: str
    related: str
    side: tuple
    sense: str
    output_rising: bool
    timing_type: str = "combinational"

    @property
    def input_rising(self):
        # an enable or disable arc's sense is that of the related pin's edge
        if self.timing_type != "combinational":
            return self.sense == "positive_unate"
        return self.output_rising == (self.sense == "positive_unate")

    @property
    def side_dict(self):
        return dict(self.side)

    @property
    def label(self):
        edge = "rise" if self.output_rising else "fall"
        state = cube_text(self.side_dict) or "no side inputs"
        return f"{self.arc} {edge} at {state}"


@dataclass
class CellResult:
    cell: object
    discovery: object
    corner: object
    drive: int
    axes: dict
    tables: dict
    capacitance: dict
    max_capacitance: float
    transients: int = 0
    cpu_seconds: float = 0.0
    wall_seconds: float = 0.0
    omitted: dict = field(default_factory=dict)
    receivers: dict = field(default_factory=dict)       # (arc, when, input rising): (output rising, first, second)
    pin_receivers: dict = field(default_factory=dict)   # pin: {input rising: (slews, first, second)}
    receivers_omitted: dict = field(default_factory=dict)   # arc or input pin: receiver misses left at the limit
    vectors_omitted: dict = field(default_factory=dict)     # arc: current vector misses; its vectors are left out

    def largest_grid(self):
        return max(self.axes.values(), key=lambda pair: len(pair[0]) * len(pair[1]))


def drive_strength(cell):
    widths = [d.w * d.m for d in cell.devices
              if d.kind == "nmos" and any(n in cell.outputs for n in d.channel)]
    if not widths:
        raise CharacteriseError(f"{cell.name}: no NMOS has a terminal on an output")
    return max(1, round(max(widths) / REFERENCE_NMOS_WIDTH))


def cell_deck(cell, discovery, corner):
    return decks.cell_deck(cell, corner, [arc.name for arc in discovery.arcs], sorted(discovery.three_state))


def load_axis(template_loads, drive):
    # the first point (1 fF) is not scaled
    return [template_loads[0]] + [round(load * drive, 6) for load in template_loads[1:]]


class CellJob:
    def __init__(self, cell, discovery, corner, header, folder, cache, log=print, deck=None):
        self.cell, self.discovery, self.corner, self.header = cell, discovery, corner, header
        self.log = log
        self.time_scale = header.time_scale
        self.load_scale = header.capacitance_scale
        self.drive = drive_strength(cell)
        self.floating = sorted(discovery.three_state)
        # the capacitance of a three-state output by edge, in load units; its tables are indexed by
        # the external load plus this, and the deck places the index minus it
        self.offsets = {}
        self.states = []
        for arc in discovery.arcs:
            for cube in arc.cubes:
                for side in cube.states:
                    for rising in output_edges(arc.timing_type, cube.level):
                        self.states.append(StateEdge(arc.name, arc.pin, arc.related_pin,
                                                     tuple(sorted(side.items())), cube.sense, rising,
                                                     arc.timing_type))
        self.data = {state: {} for state in self.states}
        # playback keeps each point's waveforms and needs no current vectors
        self.waves = None
        self.with_vectors = True
        self.probes = {}
        self.shortest_stop = 0.0     # s; an RC testbench's far ends settle after the driver pin
        self.session = Session(deck or cell_deck(cell, discovery, corner), folder, f"{cell.name} at {corner.name}", cache)

    # one point, with the window taken from its neighbours

    def _estimate(self, state, slew, load):
        known = self.data[state]
        if not known:
            return None

        # interpolate between known neighbours on either axis, or go on from the two below, since
        # delay and slew are nearly linear over one interval; one neighbour scaled by the load
        # ratio overstates the edge, and a tmax taken from it is then too coarse and the point runs
        # twice
        for along in (1, 0):
            at = (slew, load)
            line = sorted((p[along], p) for p in known if p[1 - along] == at[1 - along])
            below = [p for x, p in line if x < at[along]]
            above = [p for x, p in line if x > at[along]]
            if below and above:
                first, second = below[-1], above[0]
            elif len(below) >= 2:
                first, second = below[-2], below[-1]
            else:
                continue
            low, high = known[first], known[second]
            share = (at[along] - first[along]) / (second[along] - first[along])
            delay = low.delay + share * (high.delay - low.delay)
            out_slew = low.slew + share * (high.slew - low.slew)
            if share > 1:
                # beyond both neighbours the edge is taken as no faster than the nearer one
                delay, out_slew = max(delay, high.delay), max(out_slew, high.slew)
            return delay, out_slew

        same_load = [(s, l) for (s, l) in known if l == load and s < slew]
        if same_load:
            nearest = max(same_load)
        else:
            nearest = min(known, key=lambda p: (abs(numpy.log(p[1] / load)), abs(numpy.log(p[0] / slew))))
        edge = known[nearest]
        scale = max(1.0, load / nearest[1])
        return edge.delay * scale, edge.slew * scale * max(1.0, (slew / nearest[0]) ** 0.5)

    def point(self, state, slew, load, estimate=None):
        """Delay, slew, input charge, receiver capacitance and current vector of one state at one
        point; estimate, a delay and slew in library units, replaces the neighbours' for the window."""
        known = self.data[state]
        if (slew, load) in known:
            return known[(slew, load)]
        vdd = self.corner.vdd
        full = decks.ramp_time(self.header, slew, state.input_rising)
        if estimate is None:
            estimate = self._estimate(state, slew, load)
        if estimate is None:
            stop = START + full + FIRST_WINDOW
            step = min(1e-12, full / 40)
        else:
            delay, out_slew = (value * self.time_scale for value in estimate)
            stop = max(START + full / 2 + max(delay, 0.0) + 6 * out_slew, START + full * 1.05)
            step = max(out_slew / 0.6 / 40, 2e-14)
        what = f"{state.label}, slew {slew} ns, load {load} pF"
        placed = load - self.offsets.get((state.pin, state.output_rising), 0.0)
        if placed <= 0:
            raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what}: the index is "
                                    f"below the pin's own capacitance, so no load can be placed")
        measure = measure_edge
        if state.timing_type == "three_state_disable":
            # The turn-off hardly follows the load, and at the smallest loads TE_B's coupling into Z
            # is read as driver current, so it is measured at the third load only and every other
            # load of the slew takes it.
            own = self.offsets.get((state.pin, state.output_rising), 0.0) * self.load_scale
            reference = self.loads(state.pin, state.output_rising)[2]
            turn_off = None if load == reference else self.point(state, slew, reference).slew * self.time_scale

            def measure(*arguments):
                return measure_disable(*arguments, own, DISABLE_PULL, turn_off)
        for attempt in range(RETRIES + 1):
            stop = max(stop, self.shortest_stop)
            if stop / step > MAX_STEPS:
                raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what} needs "
                                        f"{stop / step:.0f} steps, more than {MAX_STEPS}")
            commands = decks.point_commands(self.cell, state.related, state.input_rising,
                                            state.side_dict, state.pin, placed * self.load_scale,
                                            START, full, vdd, stop, step, self.forces(state))
            columns = {"vin": f"v({state.related})", "vout": f"v({state.pin})",
                       "iload": f"i(vload_{state.pin})", "iin": f"i(v{state.related})",
                       "ivdd": "i(vvdd)", **self.probes}
            try:
                waves = self.session.run(commands, columns, what)
                edge = measure(waves, vdd, self.header, state.input_rising, state.output_rising, START)
            except MeasureError as error:
                if attempt == RETRIES:
                    raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what}: {error}")
                stop = START + (stop - START) * 4
                continue
            except SpiceError as error:
                nudged = nudged_step(str(error), step, attempt, RETRIES)
                if nudged is None:
                    raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what}: {error}")
                step = nudged
                continue
            # a neighbour's estimate can leave tmax far too coarse for this edge, so such a point is
            # run again at the tmax rule of its own slew
            target = max(edge.slew / 0.6 / 40, 2e-14)
            if edge.settled and coarsest_step(waves["time"], edge.output_time, edge.slew) <= COARSE * target:
                try:
                    source = self.current_source(state, waves, load, edge)
                    break
                except WindowShort:
                    stop = START + (waves["time"][-1] - START) * 2
                    continue
            stop, step = edge.complete_after * 1.5, target
        else:
            raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what}: the output has not "
                                    f"settled at the tmax rule after {RETRIES + 1} runs")
        result = Measured(edge.delay / self.time_scale, edge.slew / self.time_scale, *source)
        known[(slew, load)] = result
        if self.waves is not None:
            self.waves[(state, slew, load)] = (waves, edge)
        return result

    def current_source(self, state, waves, load, edge):
        """Receiver capacitance of the related pin, the output current vector or why there is none,
        and the related pin's capacitance over the ramp. A disable edge has no vector, since past the
        driver the pin follows the pull resistor of the testbench."""
        vdd = self.corner.vdd
        levels = receiver_levels(self.header, state.input_rising)
        try:
            receiver = receiver_capacitance(waves["time"], waves["vin"], waves["iin"], vdd, levels)
            ramp = ramp_capacitance(waves["time"], waves["vin"], waves["iin"], vdd, levels)
        except CcsError as error:
            raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {state.label}: "
                                    f"input capacitance: {error}")
        if state.timing_type == "three_state_disable" or not self.with_vectors:
            return receiver, None, ramp
        _, output, lower, upper = thresholds_for(self.header, state.input_rising, state.output_rising)
        levels = (output, lower, upper) if state.output_rising else (1 - output, 1 - upper, 1 - lower)
        target = EdgeTarget(edge.delay, edge.slew, *levels, self.header.derate)
        try:
            vector = current_vector(waves["time"], waves["vout"], load * self.load_scale, vdd,
                                    state.output_rising, edge.input_time, target)
        except WindowShort:
            raise
        except CcsError as error:
            vector = str(error)
        return receiver, vector, ramp

    def forces(self, state):
        """The source on each three-state output: the other rail held until the enable edge,
        a pull to the other rail on a disable edge, and cut off for the other arcs."""
        if not self.floating:
            return None
        forces = {}
        other = 0.0 if state.output_rising else self.corner.vdd
        for pin in self.floating:
            if pin == state.pin and state.timing_type == "three_state_enable":
                forces[pin] = decks.hold_until(other, START)
            elif pin == state.pin and state.timing_type == "three_state_disable":
                # 0 to Z (rise) is pulled up, 1 to Z (fall) down
                forces[pin] = decks.pull(self.corner.vdd - other, DISABLE_PULL)
            else:
                forces[pin] = decks.cut_off()
        return forces

    def off_capacitance(self, pin):
        """Capacitance of a three-state output with its driver off, by edge: the charge that a
        ramp source on the pin delivers over the swing, the largest over the states that float."""
        vdd = self.corner.vdd
        slew = self.header.slews[2]
        inputs = self.cell.inputs
        floating = [k for k, value in enumerate(self.discovery.tables[pin]) if value == "Z"]
        found = {}
        for index in floating:
            side = {p: (index >> bit) & 1 for bit, p in enumerate(inputs)}
            for rising in (True, False):
                edge = "rise" if rising else "fall"
                full = decks.ramp_time(self.header, slew, rising)
                forces = {p: decks.cut_off() for p in self.floating}
                forces[pin] = decks.drive(decks.ramp(START, full, vdd, rising))
                stop, step = START + full * 1.1 + 20e-12, min(1e-12, full / 40)
                what = f"{pin} capacitance {edge} with the driver off at {cube_text(side)}"
                commands = decks.point_commands(self.cell, None, rising, side, pin, PIN_LOAD, START,
                                                full, vdd, stop, step, forces)
                try:
                    waves = self.session.run(commands, {"vout": f"v({pin})", "isource": f"i(vforce_{pin})"}, what)
                except SpiceError as error:
                    raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what}: {error}")
                end = waves["vout"][-1]
                if abs(end - (vdd if rising else 0.0)) > 0.02 * vdd:
                    raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what}: the pin "
                                            f"ends at {end:.4g} V, not at the rail")
                value = abs(pin_charge(waves, START, "isource")) / vdd / self.load_scale
                found[edge] = max(found.get(edge, 0.0), value)
        if set(found) != {"rise", "fall"}:
            raise CharacteriseError(f"{self.cell.name}: {pin} never floats, so it has no capacitance "
                                    f"with the driver off")
        return found

    # grids and tables

    def loads(self, pin, rising):
        """The load index of an output edge: the external loads, plus the pin's own capacitance
        for a three-state output."""
        offset = self.offsets.get((pin, rising), 0.0)
        return [round(load + offset, 6) for load in load_axis(self.header.loads, self.drive)]

    def arc_states(self, arc, rising, when=None):
        return [s for s in self.states if s.arc == arc.name and s.output_rising == rising
                and (when is None or all(dict(s.side)[p] == v for p, v in when.items()))]

    def grid(self, arc, rising):
        states = self.arc_states(arc, rising)
        if not states:
            return None
        name = f"{self.cell.name} {self.corner.name} {arc.name} {'rise' if rising else 'fall'}"
        grid = ArcGrid(name, states, list(self.header.slews), self.loads(arc.pin, rising),
                       self.point, self.time_scale, self.log)
        return grid.refine()

    def vectors(self, chosen, axes):
        """The current vector of the state that each point of a table takes, by slew and load; a
        VectorMiss names every point whose vector misses its bounds."""
        slews, loads = axes
        rows, missed = [], []
        for slew in slews:
            row = []
            for load in loads:
                state = chosen[(slew, load)]
                vector = self.point(state, slew, load).vector
                if isinstance(vector, str):
                    missed.append(f"{state.label}, slew {slew} ns, load {load} pF: current vector: {vector}")
                row.append(vector)
            rows.append(row)
        if missed:
            raise VectorMiss(missed)
        return None if all(v is None for row in rows for v in row) else rows

    def receiver_edge(self, arc, cube, input_rising, edges):
        """The output edge whose grid holds the receiver tables of one input edge, and the states
        that give them, or None where the input never has that edge in the group."""
        candidates = {}
        for rising in edges:
            members = [s for s in self.arc_states(arc, rising, cube) if s.input_rising == input_rising]
            if members:
                candidates[rising] = members
        if not candidates:
            return None
        rising = input_rising if input_rising in candidates else next(iter(candidates))
        return rising, candidates[rising]

    def receiver_tables(self, arc, cube, grids):
        """Receiver capacitance 1 and 2 of the related pin for each of its edges in one timing group,
        on the grid of the output edge that the input edge drives. Where a non-unate default arc
        gives an input edge both output edges, the like edge is taken (input rise on output rise)."""
        found = {}
        for input_rising in (True, False):
            edge = self.receiver_edge(arc, cube, input_rising, grids)
            if edge is None:
                continue
            rising, members = edge
            slews, loads = grids[rising].axes
            first = numpy.zeros((len(slews), len(loads)))
            second = numpy.zeros_like(first)
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    measured = slowest(members, slew, load, self.point)[0]
                    first[i, j], second[i, j] = (value / self.load_scale for value in measured.receiver)
            found[input_rising] = (rising, first, second)
        return found

    def pin_receivers(self):
        """Pin-level receiver capacitance over the slew axis at the cell's third load, each segment
        the largest over the states that switch the pin, and the pins left without the group. The
        template slews gain midpoints where the interpolation misses half the bound, as the arc
        grids do. At the count limit, or where a midpoint would leave an interval too narrow to
        split, the slews stay and the intervals that missed are judged at the whole bound. A pin
        that still misses there on either edge loses its whole group and is returned with the worst
        miss of each edge and segment."""
        found, left_out = {}, {}
        for pin in self.cell.inputs:
            edges, residual = {}, []
            for input_rising in (True, False):
                states = [s for s in self.states if s.related == pin and s.input_rising == input_rising]
                if not states:
                    raise CharacteriseError(f"{self.cell.name}: no arc switches {pin} "
                                            f"{'rising' if input_rising else 'falling'}")
                label = f"{pin} {'rising' if input_rising else 'falling'}, pin-level"

                def largest(slew):
                    values = [self.point(s, slew, self.loads(s.pin, s.output_rising)[2]).receiver for s in states]
                    return tuple(max(v[k] for v in values) for k in (0, 1))

                def judge(low, high, whole=False):
                    middle = midpoint(low, high)
                    ends, value = (largest(low), largest(high)), largest(middle)
                    scale = 2 if whole else 1
                    failed = []
                    for k in (0, 1):
                        table = (ends[0][k] + ends[1][k]) / 2
                        if misses(value[k], table, HALF_BOUND_PERCENT * scale, HALF_BOUND_FF * 1e-15 * scale):
                            failed.append(Miss(label, f"receiver {k + 1}", middle, None, table, value[k]))
                    return failed

                # grow the slews, then judge the last misses at the whole bound
                slews = list(self.header.slews)
                todo = intervals(slews)
                while todo:
                    missed = [pair for pair in todo if judge(*pair)]
                    added = {midpoint(*pair) for pair in missed}
                    grown = sorted(set(slews) | added)
                    if len(grown) > MAX_POINTS or not all(splittable(*pair) for pair in intervals(grown)):
                        residual += worst_misses([miss for pair in missed for miss in judge(*pair, whole=True)])
                        self.log(f"  {self.cell.name} {self.corner.name} {label} receiver capacitance stays "
                                 f"at {len(slews)} slews")
                        break
                    slews = grown
                    todo = [pair for pair in intervals(slews) if set(pair) & added]
                values = [largest(slew) for slew in slews]
                edges[input_rising] = (slews, [v[0] / self.load_scale for v in values],
                                       [v[1] / self.load_scale for v in values])
            if residual:
                left_out[pin] = [miss.text() for miss in residual]
                self.log(f"  {self.cell.name} {self.corner.name} {pin}: the pin-level receiver group is left "
                         f"out; {len(residual)} misses at the whole bound")
            else:
                found[pin] = edges
        return found, left_out

    def capacitance_load(self, state):
        """The load index at which an input's capacitance is measured: CAPACITANCE_LOAD times the
        drive outside, plus a three-state output's own capacitance."""
        offset = self.offsets.get((state.pin, state.output_rising), 0.0)
        return round(CAPACITANCE_LOAD / self.load_scale * self.drive + offset, 6)

    def capacitance(self):
        """Each input pin's capacitance by its edge: the charge over the input ramp over VDD, at the
        corner's capacitance slew with CAPACITANCE_LOAD times the drive on the output, the largest
        over the states that switch the pin."""
        slew = capacitance_slew(self.corner, self.time_scale)
        found = {}
        for state in self.states:
            measured = self.point(state, slew, self.capacitance_load(state))
            edge = "rise" if state.input_rising else "fall"
            pin = found.setdefault(state.related, {})
            pin[edge] = max(pin.get(edge, 0.0), measured.ramp / self.load_scale)
        for pin in self.cell.inputs:
            if pin not in found or set(found[pin]) != {"rise", "fall"}:
                raise CharacteriseError(f"{self.cell.name}: no arc gives the capacitance of {pin}")
        return found

    def run(self):
        started = time.perf_counter()
        axes, tables, omitted, receivers_left_out, vectors_left_out = {}, {}, {}, {}, {}
        try:
            # three-state outputs first, since their load index holds their own capacitance
            outputs = {}
            for pin in self.floating:
                outputs[pin] = self.off_capacitance(pin)
                self.log(f"  {self.cell.name} {self.corner.name} {pin} with the driver off: "
                         f"rise {outputs[pin]['rise'] * 1000:.3f} fF, fall {outputs[pin]['fall'] * 1000:.3f} fF")
                for rising, edge in ((True, "rise"), (False, "fall")):
                    self.offsets[(pin, rising)] = round(outputs[pin][edge], 6)
            receivers = {}
            for arc in self.discovery.arcs:
                grids = {}
                for rising in (True, False):
                    grid = self.grid(arc, rising)
                    if grid is None:
                        continue
                    grids[rising] = grid
                    axes[(arc.name, rising)] = grid.axes
                    # a delay or slew miss leaves the arc out, a receiver miss only its receiver tables
                    for miss in grid.residual:
                        found = receivers_left_out if miss.quantity.startswith("receiver") else omitted
                        found.setdefault(arc.name, []).append(miss.text())

                # one table per when cube, or one over every state for an arc without when groups
                if arc.conditional:
                    entries = [(cube_text(c.when), c.when) for c in arc.cubes]
                else:
                    entries = [(None, None)]
                written = arc.name not in omitted
                for when, cube in entries:
                    for rising, grid in grids.items():
                        members = self.arc_states(arc, rising, cube)

                        # A three-state cube drives one level, so its when group has tables for one
                        # output edge only. Three cubes with two at one level reach this.
                        if not members:
                            continue
                        delay, slew_table, chosen = slowest_table(members, grid.axes, self.point)
                        vectors = None
                        if written:
                            try:
                                vectors = self.vectors(chosen, grid.axes)
                            except VectorMiss as miss:
                                found = vectors_left_out.setdefault(arc.name, [])
                                found += [line for line in miss.lines if line not in found]
                        tables[(arc.name, when, rising)] = ArcTables(delay, slew_table, vectors)
                    if arc.name in receivers_left_out:
                        continue
                    for input_rising, found in self.receiver_tables(arc, cube, grids).items():
                        receivers[(arc.name, when, input_rising)] = found

                # a vector that misses leaves out every vector of its arc, in all its groups
                if arc.name in vectors_left_out:
                    for key in [key for key in tables if key[0] == arc.name]:
                        tables[key].vectors = None
                    self.log(f"  {self.cell.name} {self.corner.name} {arc.name}: current vectors left out; "
                             f"{len(vectors_left_out[arc.name])} points miss")
            capacitance = self.capacitance()
            capacitance.update(outputs)

            # a pin whose group misses is listed with the arcs that lose their receiver tables
            pin_receivers, pins_left_out = self.pin_receivers()
            receivers_left_out.update(pins_left_out)
        finally:
            self.session.close()
        loads = load_axis(self.header.loads, self.drive)
        return CellResult(self.cell, self.discovery, self.corner, self.drive, axes, tables, capacitance,
                          loads[-1], self.session.transients, self.session.cpu_seconds,
                          time.perf_counter() - started, omitted, receivers, pin_receivers, receivers_left_out,
                          vectors_left_out)


@dataclass
class ArcTables:
    delay: object
    slew: object
    vectors: list = None      # current vectors by slew and load, None where the arc has none


@dataclass
class Measured:
    delay: float
    slew: float
    receiver: tuple = ()
    vector: object = None     # a Vector, or the reason that the point has none
    ramp: float = 0.0         # F, the related pin's capacitance over the input ramp
