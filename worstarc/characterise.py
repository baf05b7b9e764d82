# Cell characterisation on refined grids

import time
from dataclasses import dataclass, field

import numpy

from . import decks
from .boolean import cube_text
from .measure import MeasureError, bilinear, measure_edge, misses
from .spice import Session, SpiceError

START = 10e-12
HALF_BOUND_PERCENT = 2.5
HALF_BOUND_SECONDS = 1e-12
REFINE_ROUNDS = 3
RETRIES = 4
MAX_STEPS = 200_000
FIRST_WINDOW = 1e-9
REFERENCE_NMOS_WIDTH = 0.74e-6


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class StateEdge:
    arc: str
    pin: str
    related: str
    side: tuple
    sense: str
    output_rising: bool

    @property
    def input_rising(self):
        return self.output_rising == (self.sense == "positive_unate")

    @property
    def side_dict(self):
        return dict(self.side)

    @property
    def label(self):
        edge = "rise" if self.output_rising else "fall"
        state = cube_text(self.side_dict) or "no side inputs"
        return f"{self.related}->{self.pin} {edge} at {state}"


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
    residual: list = field(default_factory=list)


def drive_strength(cell):
    widths = [d.w * d.m for d in cell.devices
              if d.kind == "nmos" and any(n in cell.outputs for n in d.channel)]
    if not widths:
        raise CharacteriseError(f"{cell.name}: no NMOS has a terminal on an output")
    return max(1, round(max(widths) / REFERENCE_NMOS_WIDTH))


def load_axis(template_loads, drive):
    # the first point (1 fF) is not scaled
    return [template_loads[0]] + [round(load * drive, 6) for load in template_loads[1:]]


class CellJob:
    def __init__(self, cell, discovery, corner, header, folder, cache, log=print):
        self.cell, self.discovery, self.corner, self.header = cell, discovery, corner, header
        self.log = log
        self.time_scale = header.time_scale
        self.load_scale = header.capacitance_scale
        self.drive = drive_strength(cell)
        self.states = []
        for arc in discovery.arcs:
            for cube in arc.cubes:
                for side in cube.states:
                    for rising in (True, False):
                        self.states.append(StateEdge(arc.name, arc.pin, arc.related_pin,
                                                     tuple(sorted(side.items())), cube.sense, rising))
        slews = list(header.slews)
        loads = load_axis(header.loads, self.drive)
        self.axes = {True: (list(slews), list(loads)), False: (list(slews), list(loads))}
        self.data = {state: {} for state in self.states}
        deck = decks.cell_deck(cell, corner, [arc.name for arc in discovery.arcs])
        self.session = Session(deck, folder, f"{cell.name} at {corner.name}", cache)

    # one point, with the window taken from its neighbours

    def _estimate(self, state, slew, load):
        known = self.data[state]
        if not known:
            return None
        same_load = [(s, l) for (s, l) in known if l == load and s < slew]
        if same_load:
            nearest = max(same_load)
        else:
            nearest = min(known, key=lambda p: (abs(numpy.log(p[1] / load)), abs(numpy.log(p[0] / slew))))
        edge = known[nearest]
        scale = max(1.0, load / nearest[1])
        return edge.delay * scale, edge.slew * scale * max(1.0, (slew / nearest[0]) ** 0.5)

    def point(self, state, slew, load):
        known = self.data[state]
        if (slew, load) in known:
            return known[(slew, load)]
        vdd = self.corner.vdd
        lower = self.header.thresholds[f"slew_lower_threshold_pct_{'rise' if state.input_rising else 'fall'}"]
        upper = self.header.thresholds[f"slew_upper_threshold_pct_{'rise' if state.input_rising else 'fall'}"]
        full = slew * self.time_scale * self.header.derate / ((upper - lower) / 100)
        estimate = self._estimate(state, slew, load)
        if estimate is None:
            stop = START + full + FIRST_WINDOW
            step = min(1e-12, full / 40)
        else:
            delay, out_slew = (value * self.time_scale for value in estimate)
            stop = max(START + full / 2 + max(delay, 0.0) + 6 * out_slew, START + full * 1.05)
            step = max(out_slew / 0.6 / 40, 2e-14)
        what = f"{state.label}, slew {slew} ns, load {load} pF"
        for attempt in range(RETRIES + 1):
            if stop / step > MAX_STEPS:
                raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what} needs "
                                        f"{stop / step:.0f} steps, more than {MAX_STEPS}")
            commands = decks.point_commands(self.cell, state.related, state.input_rising,
                                            state.side_dict, state.pin, load * self.load_scale,
                                            START, full, vdd, stop, step)
            columns = {"vin": f"v({state.related})", "vout": f"v({state.pin})",
                       "iload": f"i(vload_{state.pin})", "iin": f"i(v{state.related})",
                       "ivdd": "i(vvdd)"}
            try:
                waves = self.session.run(commands, columns, what)
                edge = measure_edge(waves, vdd, self.header, state.input_rising, state.output_rising, START)
            except MeasureError as error:
                if attempt == RETRIES:
                    raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what}: {error}")
                stop, step = START + (stop - START) * 4, step * 2
                continue
            except SpiceError as error:
                raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what}: {error}")
            if edge.settled:
                break
            stop, step = edge.complete_after * 1.5, max(edge.slew / 0.6 / 40, 2e-14)
        else:
            raise CharacteriseError(f"{self.cell.name} at {self.corner.name}: {what}: output has not "
                                    f"settled after {RETRIES} longer windows")
        result = Measured(edge.delay / self.time_scale, edge.slew / self.time_scale, edge.input_charge)
        known[(slew, load)] = result
        return result

    # grids and tables

    def fill(self, rising):
        slews, loads = self.axes[rising]
        for state in self.states:
            if state.output_rising != rising:
                continue
            for load in loads:
                for slew in slews:
                    self.point(state, slew, load)

    def arc_states(self, arc, rising, when=None):
        return [s for s in self.states if s.arc == arc.name and s.output_rising == rising
                and (when is None or all(dict(s.side)[p] == v for p, v in when.items()))]

    def table(self, states, rising, axes=None):
        slews, loads = axes or self.axes[rising]
        delay = numpy.zeros((len(slews), len(loads)))
        slew_table = numpy.zeros_like(delay)
        chosen = {}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                points = [(self.data[s][(slew, load)], s) for s in states]
                worst, state = max(points, key=lambda item: item[0].delay)
                delay[i, j], slew_table[i, j] = worst.delay, worst.slew
                chosen[(slew, load)] = state
        return delay, slew_table, chosen

    def refine(self, rising):
        checked = set()
        for round_number in range(1, REFINE_ROUNDS + 1):
            new_slews, new_loads, _ = self._check(rising, checked, split=True)
            if not new_slews and not new_loads:
                break
            slews, loads = self.axes[rising]
            self.axes[rising] = (sorted(set(slews) | new_slews), sorted(set(loads) | new_loads))
            self.log(f"  {self.cell.name} {self.corner.name} {'rise' if rising else 'fall'} round "
                     f"{round_number}: +{len(new_slews)} slews, +{len(new_loads)} loads")
            self.fill(rising)

        # check the cells that the last round made, against the full bound
        return self._check(rising, checked, split=False)[2]

    def _check(self, rising, checked, split):
        slews, loads = self.axes[rising]
        new_slews, new_loads, residual = set(), set(), []
        floor = HALF_BOUND_SECONDS / self.time_scale
        for arc in self.discovery.arcs:
            states = self.arc_states(arc, rising)
            if not states:
                continue
            delay, slew_table, _ = self.table(states, rising)
            for i in range(len(slews) - 1):
                for j in range(len(loads) - 1):
                    cell_key = (arc.name, slews[i], slews[i + 1], loads[j], loads[j + 1])
                    if cell_key in checked:
                        continue
                    checked.add(cell_key)
                    corners = [(slews[a], loads[b]) for a in (i, i + 1) for b in (j, j + 1)]
                    state = max(states, key=lambda s: sum(self.data[s][c].delay for c in corners))
                    middle_slew = round((slews[i] + slews[i + 1]) / 2, 6)
                    middle_load = round((loads[j] + loads[j + 1]) / 2, 6)
                    errors = self._errors(state, slews, loads, delay, slew_table, middle_slew, middle_load)
                    if not split:
                        if any(misses(measured, table, 2 * HALF_BOUND_PERCENT, 2 * floor)
                               for measured, table in errors):
                            residual.append(f"{arc.name} {'rise' if rising else 'fall'} at slew {middle_slew}, "
                                            f"load {middle_load}: table {errors[0][1]:.5g}/{errors[1][1]:.5g}, "
                                            f"ngspice {errors[0][0]:.5g}/{errors[1][0]:.5g} (delay/slew)")
                        continue
                    if not self._misses(errors):
                        continue
                    slew_bad = any(self._misses(self._errors(state, slews, loads, delay, slew_table,
                                                             middle_slew, load))
                                   for load in (loads[j], loads[j + 1]))
                    load_bad = any(self._misses(self._errors(state, slews, loads, delay, slew_table,
                                                             slew, middle_load))
                                   for slew in (slews[i], slews[i + 1]))
                    if slew_bad or not load_bad:
                        new_slews.add(middle_slew)
                    if load_bad or not slew_bad:
                        new_loads.add(middle_load)
        return new_slews, new_loads, residual

    def _errors(self, state, slews, loads, delay, slew_table, slew, load):
        measured = self.point(state, slew, load)
        return [(measured.delay, bilinear(slews, loads, delay, slew, load)),
                (measured.slew, bilinear(slews, loads, slew_table, slew, load))]

    def _misses(self, errors):
        floor = HALF_BOUND_SECONDS / self.time_scale
        return any(misses(measured, table, HALF_BOUND_PERCENT, floor) for measured, table in errors)

    def capacitance(self):
        slews, loads = self.header.slews, load_axis(self.header.loads, self.drive)
        slew, load = slews[2], loads[2]
        found = {}
        for state in self.states:
            measured = self.point(state, slew, load)
            edge = "rise" if state.input_rising else "fall"
            value = abs(measured.charge) / self.corner.vdd / self.load_scale
            pin = found.setdefault(state.related, {})
            pin[edge] = max(pin.get(edge, 0.0), value)
        for pin in self.cell.inputs:
            if pin not in found or set(found[pin]) != {"rise", "fall"}:
                raise CharacteriseError(f"{self.cell.name}: no arc gives the capacitance of {pin}")
        return found

    def run(self):
        started = time.perf_counter()
        try:
            residual = []
            for rising in (True, False):
                self.fill(rising)
                residual += self.refine(rising)
            tables = {}
            for rising in (True, False):
                for arc in self.discovery.arcs:
                    states = self.arc_states(arc, rising)
                    if not states:
                        continue
                    entries = [(None, states)]
                    if len(arc.cubes) > 1:
                        entries += [(cube_text(c.when), self.arc_states(arc, rising, c.when)) for c in arc.cubes]
                    for when, members in entries:
                        delay, slew_table, _ = self.table(members, rising)
                        tables[(arc.name, when, rising)] = (delay, slew_table)
            capacitance = self.capacitance()
        finally:
            self.session.close()
        loads = load_axis(self.header.loads, self.drive)
        result = CellResult(self.cell, self.discovery, self.corner, self.drive,
                            {rising: axes for rising, axes in self.axes.items()}, tables, capacitance,
                            loads[-1], self.session.transients, self.session.cpu_seconds,
                            time.perf_counter() - started, residual)
        return result


@dataclass
class Measured:
    delay: float
    slew: float
    charge: float
