# CCS playback on lumped loads

import csv
import io
import math
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from ..characterise import decks
from ..characterise.cell import START, CharacteriseError
from ..characterise.liberty_reader import (LibraryError, attribute, grid_of, library_units, numbers, read_library,
                                           subgroup, timing_name, timings)
from ..characterise.measure import MeasureError, bilinear, measure_edge, thresholds_for
from ..kit import kitlib
from ..kit.boolean import cube_of
from ..kit.ngspice import SpiceError
from . import sta_benches
from .ceff import CeffError, RampDriver, drive_resistance, effective_capacitance, pi_model
from .driver import CcsDriver, DriverError, Vector, output_capacitance, with_output_capacitance
from .solver import Receiver, Solver, SolverError
from .sta_benches import Bench, StaPlaybackError

BOUND_PERCENT = 5.0
BOUND_FLOOR = 2e-12          # s
LEAD = 1e-12                 # s of run before the earliest vector sample
LONGEST_STEP = 1e-12
STEPS_PER_EDGE = 100
MOVED_SHARE = 0.02           # of VDD: the edge over which the voltage difference is taken
PROBES = Path("tests") / "cases" / "playback_probes.toml"
NET_CASES = Path("tests") / "cases" / "nets"


class PlaybackError(Exception):
    pass


# the errors of one case that cannot run; the run reports them and goes on with the other cases
CASE_ERRORS = (PlaybackError, CharacteriseError, SpiceError, MeasureError, DriverError, SolverError, CeffError)


# timing groups of a written library

@dataclass
class Group:
    name: str
    cell: str
    pin: str
    related: str
    kind: str                # timing_type, combinational where none is written
    when: str                # empty without a when
    edge: str                # output edge, rise or fall
    slews: list              # library time unit
    loads: list              # library capacitance unit
    delay: numpy.ndarray
    transition: numpy.ndarray
    vectors: list = None     # Vectors in SI units, None where the group has none
    pin_capacitance: float = 0.0   # F of a three-state output on this edge
    receivers: dict = None   # input rising: slews, loads and capacitance 1 and 2 in library units
    related_capacitance: float = 0.0   # F, the related pin's capacitance
    related_edge_capacitance: dict = None   # the related pin's rise_ and fall_capacitance as written, by edge


def _receivers(timing, where):
    found = {}
    for input_rising, edge in ((True, "rise"), (False, "fall")):
        tables = [subgroup(timing, f"receiver_capacitance{segment}_{edge}") for segment in (1, 2)]
        if any(table is None for table in tables):
            continue
        slews, loads = grid_of(tables[0], where)
        values = [numpy.array([numbers(row, where) for row in attribute(t, "values", where)]) for t in tables]
        if any(v.shape != (len(slews), len(loads)) for v in values):
            raise PlaybackError(f"{where}: receiver_capacitance tables of the {edge} input do not fill their grid")
        found[input_rising] = (slews, loads, *values)
    return found


def _vectors(timing, edge, units, where):
    found = timing.get_groups(f"output_current_{edge}")
    if not found:
        return None
    if len(found) > 1:
        raise PlaybackError(f"{where}: {len(found)} output_current_{edge} groups")
    vectors = []
    for vector in found[0].get_groups("vector"):
        reference = vector["reference_time"]
        if reference is None:
            raise PlaybackError(f"{where}: a vector has no reference_time")
        slew = numbers(attribute(vector, "index_1", where)[0], where)
        load = numbers(attribute(vector, "index_2", where)[0], where)
        times = numbers(attribute(vector, "index_3", where)[0], where)
        values = numbers(attribute(vector, "values", where)[0], where)
        if len(slew) != 1 or len(load) != 1 or len(times) != len(values):
            raise PlaybackError(f"{where}: a vector at {slew} and {load} has {len(times)} times and "
                                f"{len(values)} currents")
        vectors.append(Vector(slew[0], load[0] * units.capacitance,
                              tuple((t - float(reference)) * units.time for t in times),
                              tuple(v * units.current for v in values)))
    if not vectors:
        raise PlaybackError(f"{where}: output_current_{edge} holds no vector")
    return vectors


def library_groups(path):
    """Every timing group and output edge of a written library, by (cell, pin, related, kind,
    when, edge)."""
    try:
        library = read_library(path)
        units = library_units(library, path)
        groups = {}
        # the capacitance of each input pin, and the own capacitance of each three-state output, by edge
        capacitance, inputs, input_edges = {}, {}, {}
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                if pin["capacitance"] is not None and kitlib._unquote(pin["direction"]) == "input":
                    inputs[(kitlib._unquote(cell.args[0]), kitlib._unquote(pin.args[0]))] = (
                        float(pin["capacitance"]) * units.capacitance)
                if kitlib._unquote(pin["direction"] or "") == "input":
                    input_edges[(kitlib._unquote(cell.args[0]), kitlib._unquote(pin.args[0]))] = {
                        edge: pin[f"{edge}_capacitance"] for edge in ("rise", "fall")}
                for edge in ("rise", "fall"):
                    value = pin[f"{edge}_capacitance"]
                    if value is not None and pin["three_state"] is not None:
                        capacitance[(kitlib._unquote(cell.args[0]), kitlib._unquote(pin.args[0]), edge)] = (
                            float(value) * units.capacitance)
        for cell, pin, timing in timings(library):
            name = timing_name(cell, pin, timing)
            kind = kitlib._unquote(timing["timing_type"] or "combinational")
            when = kitlib._unquote(timing["when"]) if timing["when"] is not None else ""
            for edge in ("rise", "fall"):
                table = subgroup(timing, f"cell_{edge}")
                if table is None:
                    continue
                where = f"{path}: {name} {edge}"
                transition = subgroup(timing, f"{edge}_transition")
                if transition is None:
                    raise PlaybackError(f"{where}: cell_{edge} without {edge}_transition")
                slews, loads = grid_of(table, where)
                delay, slew_out = (numpy.array([numbers(row, where) for row in attribute(t, "values", where)])
                                   for t in (table, transition))
                if delay.shape != (len(slews), len(loads)) or slew_out.shape != delay.shape:
                    raise PlaybackError(f"{where}: cell_{edge} or {edge}_transition does not fill its grid")
                related = kitlib._unquote(timing["related_pin"])
                key = (cell, pin, related, kind, when, edge)
                groups[key] = Group(name, cell, pin, related, kind, when, edge, slews, loads, delay, slew_out,
                                    _vectors(timing, edge, units, where),
                                    capacitance.get((cell, pin, edge), 0.0), _receivers(timing, where),
                                    inputs.get((cell, related), 0.0), input_edges.get((cell, related), {}))
        return groups, units
    except LibraryError as error:
        raise PlaybackError(str(error)) from None


# bound

def bound(reference):
    return max(BOUND_PERCENT / 100 * abs(reference), BOUND_FLOOR)


def ratio(value, reference):
    """Error over its bound against a reference, in seconds; 1 is on the limit."""
    return abs(value - reference) / bound(reference)


def range_ratio(value, low, high):
    """Distance outside the range [low, high] over the bound of the nearer end; 0 inside."""
    if low > high:
        low, high = high, low
    if value < low:
        return (low - value) / bound(low)
    if value > high:
        return (value - high) / bound(high)
    return 0.0


# one playback on a lumped load

@dataclass
class Played:
    delay: float = None      # s, None where the node never completes its edge
    slew: float = None
    times: numpy.ndarray = None   # s from the input's delay-threshold crossing
    volts: numpy.ndarray = None
    steps: int = 0
    seconds: float = 0.0
    problem: str = ""


def input_ramp(times, crossing, header, slew, rising, vdd):
    """The library's straight input ramp on a time axis, crossing its delay threshold at crossing."""
    full = decks.ramp_time(header, slew, rising)
    share = thresholds_for(header, rising, rising)[0]
    start = crossing - (share if rising else 1 - share) * full
    moved = numpy.clip((times - start) / full, 0.0, 1.0)
    return vdd * (moved if rising else 1 - moved)


def driver_model(group, vdd, total, name, own_capacitance=True):
    """The vectors, the capacitance at the driver node and the load that the node sees in all,
    for a net whose capacitance outside the cell is total. A three-state output's vectors already
    hold the current into its own capacitance, which index_2 includes. Any other output's vectors
    hold the load current only, so they are turned into the device current into the load plus the
    cell's own output capacitance (design review row 66)."""
    rising = group.edge == "rise"
    if group.pin_capacitance > 0:
        return group.vectors, group.pin_capacitance, total + group.pin_capacitance
    if not own_capacitance:
        return group.vectors, 0.0, total
    own = output_capacitance(group.vectors, rising, vdd, name)
    if own is None:
        # vectors that never cross, such as a rise group holding fall currents, are played as written
        return group.vectors, 0.0, total
    return with_output_capacitance(group.vectors, own), own, total + own


def play_net(group, slew, units, header, input_rising, name, conductance, capacitance, nodes, receivers=(),
             own_capacitance=True):
    """CCS playback of one group's vectors at an input slew into a net whose node 0 is the driver
    pin; capacitance holds everything outside the cell. Returns the solver run and the driver."""
    vdd = units.vdd
    rising = group.edge == "rise"
    total = float(numpy.sum(capacitance))
    vectors, own, hint = driver_model(group, vdd, total, name, own_capacitance)
    driver = CcsDriver(vectors, slew, rising, vdd, hint, name)
    driver.offset += LEAD
    driver.end += LEAD
    solver = Solver(conductance, capacitance, vdd, name, nodes=nodes, pin_capacitance=own)
    step = min(driver.edge / STEPS_PER_EDGE, LONGEST_STEP)
    return solver.run(driver, receivers, initial=0.0 if rising else vdd, step=step), driver


def played_node(run, driver, index, header, slew, input_rising, output_rising, vdd):
    """Delay and slew of one node of a playback, measured as the characterisation measures."""
    volts = run.volts[:, index]
    played = Played(times=run.times - driver.offset, volts=volts, steps=run.steps, seconds=run.seconds)
    waves = {"time": run.times, "vout": volts,
             "vin": input_ramp(run.times, driver.offset, header, slew, input_rising, vdd)}
    try:
        edge = measure_edge(waves, vdd, header, input_rising, output_rising, 0.0)
    except MeasureError as error:
        played.problem = f"the played-back node {error}"
        return played
    played.delay, played.slew = edge.delay, edge.slew
    return played


def play(group, slew, load, units, header, input_rising, name):
    """CCS playback of one group's vectors at an input slew into a lumped load of load (library
    units, the index_2 value)."""
    total = load * units.capacitance
    external = total - group.pin_capacitance
    if external <= 0:
        raise PlaybackError(f"{name}: the load {load:g} is below the pin's own capacitance")
    # a lumped load moves at the rate of the vectors' own, so their load current is exactly what it
    # takes, and the output capacitance is left out
    run, driver = play_net(group, slew, units, header, input_rising, name, [[0.0]], [[external]], [group.pin],
                           own_capacitance=False)
    return played_node(run, driver, 0, header, slew, input_rising, group.edge == "rise", units.vdd)


def voltage_difference(spice_times, spice_volts, played, vdd, rising):
    """Largest difference between ngspice and playback over the ngspice edge, in % of VDD; times
    from the input's delay-threshold crossing."""
    moved = spice_volts if rising else vdd - spice_volts
    inside = numpy.nonzero((moved > MOVED_SHARE * vdd) & (moved < (1 - MOVED_SHARE) * vdd))[0]
    if inside.size == 0:
        raise PlaybackError("the ngspice output never moves through its edge")
    first, last = max(int(inside[0]) - 1, 0), min(int(inside[-1]) + 1, len(spice_times) - 1)
    times = spice_times[first:last + 1]
    played_volts = numpy.interp(times, played.times, played.volts)
    return 100 * float(numpy.abs(played_volts - spice_volts[first:last + 1]).max()) / vdd


# one cell at one corner

@dataclass
class Result:
    case: str
    corner: str
    cell: str
    group: str
    kind: str
    edge: str
    slew: float                  # library time unit
    load: float                  # library capacitance unit
    states: int
    spice_delay: float           # s; a default group's slowest state
    spice_slew: float
    spice_slew_low: float        # s; the range of the states' slews
    spice_slew_high: float
    nldm_delay: float
    nldm_slew: float
    ccs_delay: float = None
    ccs_slew: float = None
    voltage_difference: float = None   # % of VDD
    steps: int = 0
    solver_seconds: float = 0.0
    listed: str = ""             # the pending row that leaves the group's vectors out
    problem: str = ""
    net: str = ""                # an RC case's net, and the node of this row: driver or a far end
    node: str = ""
    receiver_runs: int = 0       # solver runs until the receivers' capacitance settled
    ceff: float = None           # F; NLDM through the effective capacitance, reported and not bounded
    ceff_delay: float = None
    ceff_slew: float = None
    pi: object = None            # the net's pi model behind the effective capacitance
    bench: object = None         # an RC case's OpenSTA bench (sta_benches.Bench), on its driver row
    sta: dict = field(default_factory=dict)   # OpenSTA by calculator: (delay, slew) in s at this node
    sta_ceff: float = None       # F; dmp_ceff_two_pole's Ceff from report_dcalc, on the driver row
    sta_pi: object = None        # and its pi model
    rc_case: str = ""            # the RC case of this row, or whose net's total this lumped load is

    @property
    def ratios(self):
        """Each judged error over its bound, by name."""
        found = {}
        if self.nldm_delay is not None:
            found["nldm_spice_delay"] = ratio(self.nldm_delay, self.spice_delay)
            found["nldm_spice_slew"] = range_ratio(self.nldm_slew, self.spice_slew_low, self.spice_slew_high)
        if self.ccs_delay is not None:
            found["ccs_spice_delay"] = ratio(self.ccs_delay, self.spice_delay)
            found["ccs_spice_slew"] = range_ratio(self.ccs_slew, self.spice_slew_low, self.spice_slew_high)
            if self.nldm_delay is not None:
                found["ccs_nldm_delay"] = ratio(self.ccs_delay, self.nldm_delay)
                found["ccs_nldm_slew"] = ratio(self.ccs_slew, self.nldm_slew)
        return found

    @property
    def gated(self):
        """The ratios that the gate holds: CCS against ngspice and NLDM, and for a disable arc,
        which has no vectors, its tables against ngspice."""
        ratios = self.ratios
        if self.kind == "three_state_disable":
            return {k: v for k, v in ratios.items() if k.startswith("nldm_spice")}
        return {k: v for k, v in ratios.items() if k.startswith("ccs")}

    @property
    def worst(self):
        gated = self.gated
        if not gated:
            return None, 0.0
        name = max(gated, key=lambda key: gated[key])
        return name, gated[name]

    @property
    def passed(self):
        if self.problem:
            return False
        if self.listed:
            return True
        return self.worst[1] <= 1.0


def member_states(job, group):
    """The side states that a group covers at its output edge: a when group its cube's, a group
    without when every state of the arc."""
    arcs = {(a.pin, a.related_pin, a.timing_type): a for a in job.discovery.arcs}
    arc = arcs.get((group.pin, group.related, group.kind))
    if arc is None:
        raise PlaybackError(f"{group.name}: discovery has no such arc")
    cube = cube_of(group.when) if group.when else None
    states = job.arc_states(arc, group.edge == "rise", cube)
    if not states:
        raise PlaybackError(f"{group.name} {group.edge}: no side state of the arc gives this edge")
    return states


def failed_case(case, group, error, node=""):
    """The row of a case, or of one node of an RC case, that could not run, with the reason."""
    net = getattr(case, "net", "")
    load = getattr(case, "load", 0.0)
    return Result(f"{case.name}/{node}" if node else case.name, case.corner, case.cell,
                  group.name if group else case.name.split("/")[1], group.kind if group else case.timing_type,
                  case.edge, case.slew, load, 0, None, None, None, None, None, None,
                  problem=f"cannot run: {error}", net=net, node=node, rc_case=case.rc_case if not net else case.name)


def run_case(job, case, group, units, header, listed):
    name = case.name
    vdd = units.vdd
    time_unit = units.time
    nldm_delay = bilinear(group.slews, group.loads, group.delay, case.slew, case.load) * time_unit
    nldm_slew = bilinear(group.slews, group.loads, group.transition, case.slew, case.load) * time_unit

    # run every state of the group in ngspice
    states = member_states(job, group)
    estimate = (nldm_delay / time_unit, nldm_slew / time_unit)
    measured = []
    for state in states:
        point = job.point(state, case.slew, case.load, estimate)
        waves, edge = job.waves[(state, case.slew, case.load)]
        measured.append((point.delay * time_unit, point.slew * time_unit, waves, edge, state))
    slowest = max(measured, key=lambda item: item[0])
    slews = [item[1] for item in measured]
    result = Result(name, case.corner, case.cell, group.name, group.kind, group.edge, case.slew, case.load,
                    len(states), slowest[0], slowest[1], min(slews), max(slews), nldm_delay, nldm_slew,
                    rc_case=case.rc_case)
    if case.rc_case:
        result.bench = Bench(name, case.corner, case.cell, group.pin, group.related, states[0].input_rising,
                             group.edge == "rise", tuple(state.side for state in states), "", "", "", "", (),
                             0.0, case.slew, ("driver",), case.outside)

    # play the vectors back where the library holds them
    if group.kind == "three_state_disable":
        return result
    if group.vectors is None:
        if listed:
            result.listed = listed
        else:
            result.problem = f"{group.name} {group.edge} holds no output_current_{group.edge} vectors"
        return result
    input_rising = states[0].input_rising
    try:
        played = play(group, case.slew, case.load, units, header, input_rising, name)
    except (DriverError, SolverError) as error:
        result.problem = str(error)
        return result
    waves, edge = slowest[2], slowest[3]
    result.voltage_difference = voltage_difference(waves["time"] - edge.input_time, waves["vout"], played, vdd,
                                                   group.edge == "rise")
    result.steps, result.solver_seconds = played.steps, played.seconds
    if played.problem:
        result.problem = f"{played.problem}; largest voltage difference {result.voltage_difference:.1f} % of VDD"
        return result
    result.ccs_delay, result.ccs_slew = played.delay, played.slew
    return result


# one RC case

RECEIVER_RUNS = 4
RECEIVER_SETTLE = 0.01       # share by which the far-end slew may move between the last two runs
TINY_LOAD = 1e-6             # library capacitance units left on the driver pin of an RC deck


class ReceiverModel:
    """Receiver capacitance 1 and 2 of the receiver's timing group at its output load."""

    def __init__(self, group, load, units, header, name):
        if not group.receivers:
            raise PlaybackError(f"{name}: the receiver group {group.name} has no receiver_capacitance tables")
        self.group, self.load, self.units, self.header, self.name = group, load, units, header, name

    def capacitances(self, rising, slew):
        """Capacitance 1 and 2 in F for an input edge at a slew in seconds."""
        if rising not in self.group.receivers:
            raise PlaybackError(f"{self.name}: {self.group.name} has no receiver tables for a "
                                f"{'rising' if rising else 'falling'} input")
        slews, loads, first, second = self.group.receivers[rising]
        at = slew / self.units.time
        return tuple(bilinear(slews, loads, table, at, self.load) * self.units.capacitance for table in (first, second))

    def threshold(self, rising, vdd):
        return thresholds_for(self.header, rising, rising)[0] * vdd


def iterate_receivers(play_once, far_nodes, model, rising, first_slew, vdd, name, runs=RECEIVER_RUNS):
    """Run the playback with the receivers' capacitance looked up at the far-end slews until those
    slews move by less than 1 % between runs. play_once(receivers) returns the run and the far-end
    slews; the first lookup takes first_slew."""
    slews = [first_slew] * len(far_nodes)
    for number in range(1, runs + 1):
        receivers = []
        for index, (node, slew) in enumerate(zip(far_nodes, slews), 1):
            before, after = model.capacitances(rising, slew)
            receivers.append(Receiver(node, before, after, model.threshold(rising, vdd), rising, f"far end {index}"))
        result, found = play_once(receivers)
        if any(value is None for value in found):
            return result, number
        if all(abs(new - old) <= RECEIVER_SETTLE * old for new, old in zip(found, slews)):
            return result, number
        slews = found
    raise PlaybackError(f"{name}: the far-end slew still moves by more than {RECEIVER_SETTLE:.0%} after "
                        f"{runs} runs with the receiver capacitance ({', '.join(f'{s * 1e12:.2f} ps' for s in slews)})")


def ceff_playback(group, case, units, header, found, receivers, nodes, input_rising):
    """NLDM through the effective capacitance on the same net: Ceff of the net's pi model with the
    receivers at capacitance 1, then the fitted ramp behind R_d into the whole net. Returns Ceff
    and the played node of each name."""
    vdd = units.vdd
    rising = group.edge == "rise"
    name = f"{case.where}, NLDM"
    _, output, lower, upper = thresholds_for(header, input_rising, rising)
    thresholds = (output, lower, upper, header.derate)
    capacitance = numpy.array(found.capacitance, dtype=float)
    for receiver in receivers:
        capacitance[receiver.node, receiver.node] += receiver.before
    pi = pi_model(found.conductance, capacitance, found.driver, group.pin_capacitance, name)

    # the tables along the case's slew, in SI units
    loads = [load * units.capacitance for load in group.loads]
    transitions = [bilinear(group.slews, group.loads, group.transition, case.slew, load) * units.time
                   for load in group.loads]

    def lookup(ceff):
        index = ceff / units.capacitance
        return tuple(bilinear(group.slews, group.loads, table, case.slew, index) * units.time
                     for table in (group.delay, group.transition))

    def resistance(ceff):
        return drive_resistance(loads, transitions, ceff, lower, upper, header.derate, name)

    ceff, start, duration, ohms, _ = effective_capacitance(pi, lookup, resistance, thresholds, vdd, rising, name)

    # drive the whole net with the last ramp
    driver = RampDriver(start, duration, ohms, vdd, rising, max(0.0, -start) + LEAD)
    solver = Solver(found.conductance, found.capacitance, vdd, name, nodes=found.nodes,
                    pin_capacitance=group.pin_capacitance)
    step = min(max(duration, ohms * ceff) / STEPS_PER_EDGE, LONGEST_STEP)
    run = solver.run(driver, receivers, initial=0.0 if rising else vdd, step=step)
    return ceff, pi, {node: played_node(run, driver, index, header, case.slew, input_rising, rising, vdd)
                      for node, index in nodes.items()}


def receiving_capacitance(receiver, edge, units, where):
    """The receiving pin's capacitance in F for an input edge: the rise_capacitance or
    fall_capacitance of the related pin of the receiver's timing group, as written."""
    written = (receiver.related_edge_capacitance or {}).get(edge)
    pin = f"{receiver.cell} pin {receiver.related}"
    if written is None:
        raise PlaybackError(f"{where}: the library gives {pin} no {edge}_capacitance")
    try:
        value = float(written)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise PlaybackError(f"{where}: {pin} has {edge}_capacitance {written}, not a positive number")
    return value * units.capacitance


def rc_lookup(group, receiver, far_ends, outside, slew, units, where):
    """The driving arc's NLDM delay and slew (s) on an RC net and the load they are read at
    (library units): the wire outside the cell, the driver's own three-state capacitance and the
    receiving pin's capacitance at every far end, for the edge that the receivers see."""
    receivers = far_ends * receiving_capacitance(receiver, group.edge, units, where)
    load = (outside + group.pin_capacitance + receivers) / units.capacitance
    delay, transition = (bilinear(group.slews, group.loads, table, slew, load) * units.time
                         for table in (group.delay, group.transition))
    return load, delay, transition


def run_rc_case(job, case, group, units, header, net, model, listed="", receiver=None):
    """One driving arc into an RC net with a receiver at every far end: a result for the driver
    pin and for each far end. listed is the pending row that leaves the group's vectors out, and
    receiver the receiving end's (cell, pin, side levels, load in library units) for the OpenSTA
    bench that the driver row carries."""
    from ..kit import nets as net_cases

    name = case.name
    vdd = units.vdd
    time_unit = units.time
    rising = group.edge == "rise"
    states = member_states(job, group)
    if len({s.input_rising for s in states}) != 1:
        raise PlaybackError(f"{case.where}: the side states of {group.name} switch the input both ways")
    input_rising = states[0].input_rising

    # look the driving arc up at the net's whole capacitance with the receivers
    found = net_cases.matrices(net)
    outside = float(numpy.sum(found.capacitance))
    index, nldm_delay, nldm_slew = rc_lookup(group, model.group, len(found.receivers), outside, case.slew, units,
                                             case.where)

    # run the testbench, with a window long enough for the far ends
    wire = net.total_ohm * outside
    estimate = ((nldm_delay + wire) / time_unit, (nldm_slew + 2 * wire) / time_unit)
    ends = net_cases.receiver_names(net)
    job.probes = {end: f"v({end})" for end in ends}
    offset = job.offsets.get((group.pin, rising), 0.0)
    full = decks.ramp_time(header, case.slew, input_rising)
    job.shortest_stop = START + full + nldm_delay + 6 * (nldm_slew + 2 * wire)
    measured = {node: [] for node in ["driver"] + ends}
    for state in states:
        point = job.point(state, case.slew, offset + TINY_LOAD, estimate)
        waves, edge = job.waves[(state, case.slew, offset + TINY_LOAD)]
        times = waves["time"] - edge.input_time
        measured["driver"].append((point.delay * time_unit, point.slew * time_unit, times, waves["vout"]))
        for end in ends:
            try:
                far = measure_edge(dict(waves, vout=waves[end]), vdd, header, input_rising, rising, START)
            except MeasureError as error:
                raise PlaybackError(f"{case.where}: ngspice at {end}: {error}") from None
            measured[end].append((far.delay, far.slew, times, waves[end]))

    # hold each node's delay to the slowest state and its slew to the range of the states
    spice = {}
    for node, found_states in measured.items():
        slowest = max(found_states, key=lambda item: item[0])
        slews = [item[1] for item in found_states]
        spice[node] = (slowest[0], slowest[1], min(slews), max(slews), slowest[2], slowest[3])

    # the same case for OpenSTA, carried by the driver row
    nodes = {"driver": found.driver, **dict(zip(ends, found.receivers))}
    bench = None
    if receiver is not None:
        bench = Bench(name, case.corner, case.cell, group.pin, group.related, input_rising, rising,
                      tuple(state.side for state in states), net.source, *receiver, case.slew, tuple(nodes))

    # without vectors, NLDM through Ceff iterates the receivers on its own far-end slews
    if group.vectors is None:
        problem = "" if listed else f"{group.name} {group.edge} holds no output_current_{group.edge} vectors"
        rows = [Result(f"{name}/{node}", case.corner, case.cell, group.name, group.kind, group.edge, case.slew,
                       index, len(states), *spice[node][:4], None, None, listed=listed, problem=problem,
                       net=net.name, node=node, bench=bench if node == "driver" else None, rc_case=name)
                for node in nodes]
        found_ceff = {}

        def play_nldm(receivers):
            found_ceff["figures"] = ceff_playback(group, case, units, header, found, receivers, nodes, input_rising)
            return None, [found_ceff["figures"][2][end].slew for end in ends]
        try:
            _, runs = iterate_receivers(play_nldm, found.receivers, model, rising, nldm_slew, vdd, case.where)
        except (DriverError, SolverError, CeffError) as error:
            for row in rows:
                row.problem = "; ".join(filter(None, [row.problem, f"NLDM through Ceff cannot run: {error}"]))
            return rows
        ceff, pi, through = found_ceff["figures"]
        for row in rows:
            row.ceff, row.ceff_delay, row.ceff_slew, row.pi = ceff, through[row.node].delay, through[row.node].slew, pi
            row.receiver_runs = runs
        return rows

    # play back, iterating the receivers on the far-end slews

    last = {}

    def play_once(receivers):
        last["receivers"] = receivers
        run, driver = play_net(group, case.slew, units, header, input_rising, name, found.conductance,
                               found.capacitance, found.nodes, receivers)
        played = {node: played_node(run, driver, index, header, case.slew, input_rising, rising, vdd)
                  for node, index in nodes.items()}
        return played, [played[end].slew for end in ends]

    played, runs = iterate_receivers(play_once, found.receivers, model, rising, nldm_slew, vdd, case.where)

    # a Ceff that cannot be found fails the case, and its CCS figures are still judged
    ceff = pi = None
    through, ceff_problem = {}, ""
    try:
        ceff, pi, through = ceff_playback(group, case, units, header, found, last["receivers"], nodes, input_rising)
    except (DriverError, SolverError, CeffError) as error:
        ceff_problem = f"NLDM through Ceff cannot run: {error}"
    results = []
    for node in nodes:
        delay, slew, low, high, times, volts = spice[node]
        result = Result(f"{name}/{node}", case.corner, case.cell, group.name, group.kind, group.edge, case.slew,
                        index, len(states), delay, slew, low, high, None, None, net=net.name, node=node,
                        bench=bench if node == "driver" else None, rc_case=name)
        mine = played[node]
        result.voltage_difference = voltage_difference(times, volts, mine, vdd, rising)
        result.steps, result.solver_seconds, result.receiver_runs = mine.steps, mine.seconds, runs
        if node in through:
            result.ceff, result.ceff_delay, result.ceff_slew = ceff, through[node].delay, through[node].slew
        result.pi = pi
        problems = [ceff_problem] if ceff_problem else []
        if mine.problem:
            problems.insert(0, f"{mine.problem}; largest voltage difference {result.voltage_difference:.1f} % of VDD")
        else:
            result.ccs_delay, result.ccs_slew = mine.delay, mine.slew
        result.problem = "; ".join(problems)
        results.append(result)
    return results


def playback_job(cell, discovery, corner, header, folder, deck, groups):
    """A characterisation job on a playback testbench that keeps its waves and writes no vectors."""
    from ..characterise.cell import CellJob
    from ..kit.ngspice import Cache

    folder = Path(folder)
    job = CellJob(cell, discovery, corner, header, folder, Cache(folder / "cache"), log=lambda line: None, deck=deck)
    job.waves = {}
    job.with_vectors = False

    # three-state outputs are indexed by their written capacitance
    for (_, pin, edge), value in _pin_capacitances(groups, cell.name).items():
        job.offsets[(pin, edge == "rise")] = value / header.capacitance_scale
    return job


def run_cell(corner_name, cell_name, cases, groups, units, folder, listed):
    """Every case of one cell at one corner: the results, transients and ngspice CPU seconds.
    groups are the library's timing groups of the cell, listed the arcs whose vectors a pending
    row leaves out, with the row."""
    from ..discovery.discover import load

    header = kitlib.header(corner_name)
    cell, discovery = load(cell_name)
    corner = kitlib.corner(corner_name)
    folder = Path(folder)
    deck = decks.lumped_deck(cell, corner, sorted(discovery.three_state))
    job = playback_job(cell, discovery, corner, header, folder, deck, groups)
    results = []
    try:
        for case in cases:
            group = groups.get(case.group + (case.edge,))
            try:
                if group is None:
                    raise PlaybackError("the library has no such timing group and edge")
                results.append(run_case(job, case, group, units, header, listed.get(_arc_key(group), "")))
            except CASE_ERRORS as error:
                results.append(failed_case(case, group, error))
    finally:
        job.session.close()
    return results, job.session.transients, job.session.cpu_seconds


def run_rc_cell(corner_name, cell_name, cases, groups, units, folder, listed):
    """Every RC case of one cell at one corner, one testbench a net: the results (a row for the
    driver pin and each far end), transients and ngspice CPU seconds. groups hold the cell's own
    timing groups and the receivers'."""
    from ..characterise.cell import drive_strength, load_axis
    from ..discovery.discover import load
    from ..kit import nets as net_cases
    from ..kit.nets import read_net

    header = kitlib.header(corner_name)
    corner = kitlib.corner(corner_name)
    cell, discovery = load(cell_name)
    results, transients, cpu = [], 0, 0.0
    for net_name in sorted({case.net for case in cases}):
        mine = [case for case in cases if case.net == net_name]
        net = read_net(Path(NET_CASES) / f"{net_name}.toml")
        receiver, receiver_discovery = load(mine[0].receiver)
        pin = mine[0].receiver_pin
        if any(case.receiver != receiver.name or case.receiver_pin != pin for case in mine):
            raise PlaybackError(f"{mine[0].where}: the cases of {cell_name} on {net_name} name different receivers")

        # hold the receiver's other inputs at a state that sensitises its pin
        arcs = [a for a in receiver_discovery.arcs if a.related_pin == pin and a.timing_type == "combinational"]
        if not arcs:
            raise PlaybackError(f"{mine[0].where}: receiver {receiver.name} has no arc from {pin}")
        side = {p: corner.vdd * level for p, level in arcs[0].cubes[0].states[0].items()}
        receiver_load = load_axis(header.loads, drive_strength(receiver))[2]
        key = (receiver.name, arcs[0].pin, pin, "combinational", "", "rise")
        if key not in groups:
            raise PlaybackError(f"{mine[0].where}: the library has no timing group {receiver.name}/{pin}->{arcs[0].pin}")
        model = ReceiverModel(groups[key], receiver_load, units, header, mine[0].where)
        bench_receiver = (receiver.name, pin, arcs[0].pin, tuple(sorted(arcs[0].cubes[0].states[0].items())),
                          receiver_load)

        # one testbench of the net
        ends = net_cases.receiver_names(net)
        deck = decks.rc_deck(cell, corner, sorted(discovery.three_state), net, receiver, pin, side,
                             receiver_load * header.capacitance_scale)
        where = Path(folder) / net_name
        job = playback_job(cell, discovery, corner, header, where, deck, groups)
        try:
            for case in mine:
                group = groups.get(case.group + (case.edge,))
                try:
                    if group is None:
                        raise PlaybackError("the library has no such timing group and edge")
                    results += run_rc_case(job, case, group, units, header, net, model,
                                           listed.get(_arc_key(group), ""), bench_receiver)
                except CASE_ERRORS as error:
                    results += [failed_case(case, group, error, node) for node in ["driver"] + ends]
        finally:
            job.session.close()
        transients += job.session.transients
        cpu += job.session.cpu_seconds
    return results, transients, cpu


def net_totals(rc_cases, groups, units):
    """A lumped case for every RC case: the same driver, slew and edges into a capacitor of the
    net's whole capacitance with the receivers' pin capacitance."""
    from ..kit.nets import read_net
    from .cases import Case

    found = []
    for case in rc_cases:
        group = groups.get(case.group + (case.edge,))
        receiver = [g for g in groups.values() if g.cell == case.receiver and g.related == case.receiver_pin]
        if group is None or not receiver:
            raise PlaybackError(f"{case.where}: the library has no such timing group or receiver")
        net = read_net(Path(NET_CASES) / f"{case.net}.toml")
        outside = net.total_ff * 1e-15 + net.receivers * receiver[0].related_capacitance
        found.append(Case(f"{case.name}/net_total", case.corner, case.cell, case.pin, case.related,
                          case.timing_type, case.when, case.edge, case.slew,
                          (outside + group.pin_capacitance) / units.capacitance, case.line, case.source,
                          rc_case=case.name, outside=outside / units.capacitance))
    return found


def attach_sta(results, found):
    """Put OpenSTA's figures of each bench on its case's rows: delay and slew by calculator at the
    row's node, and dmp_ceff_two_pole's Ceff and pi model."""
    for result in results:
        if not result.rc_case:
            continue
        case = result.case[:-len(result.node) - 1] if result.net else result.case
        if case not in found:
            if result.problem.startswith("cannot run"):
                continue
            raise PlaybackError(f"{result.case}: OpenSTA timed no bench of this case")
        figures = found[case]
        result.sta = {calculator: figures.timing[(calculator, result.node or "driver")]
                      for calculator in sta_benches.CALCULATORS}
        result.sta_ceff, result.sta_pi = figures.ceff, figures.pi


def _pin_capacitances(groups, cell_name):
    return {(g.cell, g.pin, g.edge): g.pin_capacitance for g in groups.values()
            if g.cell == cell_name and g.pin_capacitance > 0}


def _arc_key(group):
    """The arc part of an own:ccs row: CELL/CORNER/RELATED->PIN, a three-state type in brackets."""
    kind = "" if group.kind == "combinational" else f"({group.kind})"
    return f"{group.related}->{group.pin}{kind}"


# pending rows that leave vectors out

def listed_vectors(pending_path):
    """The own:ccs rows of the pending list by corner and cell: {corner: {cell: {arc: row}}}."""
    from ..kit.pending import PendingError, is_vector_row, read_pending

    try:
        rows = read_pending(pending_path)
    except PendingError as error:
        raise PlaybackError(str(error)) from None
    found = {}
    for row in filter(is_vector_row, rows):
        cell, corner, arc = row.fields[2].split("/", 2)
        found.setdefault(corner, {}).setdefault(cell, {})[arc] = f"{pending_path}:{row.line}"
    return found


# all cases

COLUMNS = ("case", "corner", "cell", "group", "kind", "edge", "net", "node", "slew_ns", "load_pf", "states",
           "spice_delay_ps", "spice_slew_ps", "spice_slew_low_ps", "spice_slew_high_ps",
           "ccs_delay_ps", "ccs_slew_ps", "nldm_delay_ps", "nldm_slew_ps",
           "ccs_spice_delay_ratio", "ccs_spice_slew_ratio", "ccs_nldm_delay_ratio", "ccs_nldm_slew_ratio",
           "nldm_spice_delay_ratio", "nldm_spice_slew_ratio", "voltage_difference_pct", "solver_steps",
           "receiver_runs", "ceff_ff", "ceff_delay_ps", "ceff_slew_ps", "ceff_spice_delay_pct", "ceff_spice_slew_pct",
           "pi_near_ff", "pi_ohm", "pi_far_ff", "sta_ceff_ff", "sta_pi_near_ff", "sta_pi_ohm", "sta_pi_far_ff",
           "ccs_spice_delay_pct", "ccs_spice_slew_pct",
           "dmp_delay_ps", "dmp_slew_ps", "dmp_spice_delay_pct", "dmp_spice_slew_pct",
           "ccs_ceff_delay_ps", "ccs_ceff_slew_ps", "ccs_ceff_spice_delay_pct", "ccs_ceff_spice_slew_pct",
           "rc_case", "outcome")


def _ps(value):
    return "" if value is None else f"{value * 1e12:.3f}"


def _percent(figure, reference):
    return "" if figure is None else f"{100 * (figure - reference) / reference:+.3f}"


def _pi_cells(pi):
    """A pi model's near capacitance (fF), resistance (ohm) and far capacitance (fF)."""
    if pi is None:
        return ["", "", ""]
    near, ohms, far = pi
    return [f"{near * 1e15:.4f}", f"{ohms:.3f}", f"{far * 1e15:.4f}"]


def csv_row(result):
    ratios = result.ratios
    outcome = ("listed" if result.listed else "pass") if result.passed else "miss"
    values = [result.case, result.corner, result.cell, result.group, result.kind, result.edge,
              result.net, result.node, f"{result.slew:g}", f"{result.load:g}", result.states,
              _ps(result.spice_delay), _ps(result.spice_slew), _ps(result.spice_slew_low), _ps(result.spice_slew_high),
              _ps(result.ccs_delay), _ps(result.ccs_slew), _ps(result.nldm_delay), _ps(result.nldm_slew)]
    values += [f"{ratios[key]:.4f}" if key in ratios else "" for key in
               ("ccs_spice_delay", "ccs_spice_slew", "ccs_nldm_delay", "ccs_nldm_slew",
                "nldm_spice_delay", "nldm_spice_slew")]
    values += ["" if result.voltage_difference is None else f"{result.voltage_difference:.3f}", result.steps,
               result.receiver_runs or ""]
    values += ["" if result.ceff is None else f"{result.ceff * 1e15:.4f}", _ps(result.ceff_delay), _ps(result.ceff_slew)]
    values += [_percent(figure, reference) for figure, reference in
               ((result.ceff_delay, result.spice_delay), (result.ceff_slew, result.spice_slew))]
    ours = None if result.pi is None else (result.pi.near, result.pi.ohms, result.pi.far)
    values += _pi_cells(ours)
    values.append("" if result.sta_ceff is None else f"{result.sta_ceff * 1e15:.4f}")
    values += _pi_cells(result.sta_pi)
    values += [_percent(figure, reference) for figure, reference in
               ((result.ccs_delay, result.spice_delay), (result.ccs_slew, result.spice_slew))]
    for calculator in sta_benches.CALCULATORS:
        delay, slew = result.sta.get(calculator, (None, None))
        values += [_ps(delay), _ps(slew), _percent(delay, result.spice_delay), _percent(slew, result.spice_slew)]
    values += [result.rc_case, outcome]
    return values


def case_text(result):
    name, value = result.worst
    figures = [] if result.spice_delay is None else [f"ngspice {_ps(result.spice_delay)} ps and {_ps(result.spice_slew)} ps"]
    if result.ccs_delay is not None:
        figures.append(f"CCS {_ps(result.ccs_delay)} ps and {_ps(result.ccs_slew)} ps")
    if result.nldm_delay is not None:
        figures.append(f"NLDM {_ps(result.nldm_delay)} ps and {_ps(result.nldm_slew)} ps")
    where = f"net {result.net}" if result.net else f"load {result.load:g} pF"
    text = f"{result.case} (slew {result.slew:g} ns, {where})" + (": " + ", ".join(figures) if figures else "")
    if name:
        text += f"; {name.replace('_', ' ')} at {value:.2f} of the bound"
    if result.problem:
        text += f"; {result.problem}"
    return text


def report(results, budget, listed_rows):
    lines = ["# CCS playback", "",
             "Generated by `worstarc playback`. Each lumped case plays the written vectors of one timing group "
             "back into a capacitor in the transient solver, looks the NLDM tables up at the same point and runs "
             "the kit netlist in ngspice there. Each RC case drives a net case with a receiver cell at every far "
             "end, in the solver with the receivers' capacitance 1 and 2 and in ngspice with their netlists, and "
             "is compared at the driver pin and at every far end. An RC row leaves the NLDM columns empty and "
             "gives as its load the wire capacitance with the driver's own capacitance and the pin capacitance of "
             "every receiver for the output edge, which is where the NLDM tables are read for the ngspice window "
             "and the receivers' first run. A case passes when CCS playback lies within "
             f"{BOUND_PERCENT:g} % or {BOUND_FLOOR * 1e12:g} ps (the larger) of ngspice, and on a lumped load of the "
             "NLDM lookup too, for delay and slew. A group without `when` over several side states holds its "
             "delay to the slowest state and its slew to the range of the states. A disable arc has no "
             "vectors, and its tables are held to ngspice.", "",
             "| Corner | Loads | Compared (a node each) | Misses | Transients (uncached) | ngspice CPU s | Solver steps | Solver CPU s | "
             "Worst CCS against ngspice | Worst CCS against NLDM | Worst disable table |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, kind), figures in budget.items():
        mine = [r for r in results if r.corner == corner and bool(r.net) == (kind == "RC")]
        if not mine:
            if kind == "lumped":
                raise PlaybackError(f"no playback case at {corner}")
            continue

        def worst(prefix, kinds=None):
            found = [(max(v for k, v in r.ratios.items() if k.startswith(prefix)), r) for r in mine
                     if any(k.startswith(prefix) for k in r.ratios) and (kinds is None or r.kind in kinds)]
            if not found:
                return "none"
            value, result = max(found, key=lambda item: item[0])
            return f"{value:.2f} ({result.case.split('/', 1)[1]})"
        misses = sum(not r.passed for r in mine)
        lines.append(f"| {corner} | {kind} | {len(mine)} | {misses} | {figures['transients']} | {figures['cpu']:.1f} | "
                     f"{sum(r.steps for r in mine)} | {sum(r.solver_seconds for r in mine):.1f} | "
                     f"{worst('ccs_spice')} | {worst('ccs_nldm')} | {worst('nldm_spice', ('three_state_disable',))} |")
    # NLDM through Ceff and OpenSTA beside CCS on the RC nets, reported and not bounded
    rc = [r for r in results if r.net and r.ceff_delay is not None and r.ccs_delay is not None]
    if rc:
        lines += ["", "On the RC nets, NLDM through the effective capacitance and OpenSTA's two calculators, "
                      "each timing the same arc on the same net from SPEF with the same receivers, are "
                      "reported beside CCS and not bounded. Errors against ngspice in %, median and worst "
                      "of their size:", "",
                  "| Corner | Node | Rows | Figure | CCS playback | NLDM through Ceff | OpenSTA dmp_ceff_two_pole | "
                  "OpenSTA ccs_ceff |",
                  "|---|---|---|---|---|---|---|---|"]

        def spread(values):
            if not values:
                return "none"
            sizes = sorted(abs(value) for value in values)
            return f"{numpy.median(sizes):.2f} and {sizes[-1]:.2f}"
        for corner in dict.fromkeys(r.corner for r in rc):
            for node, pick in (("driver pin", lambda r: r.node == "driver"), ("far ends", lambda r: r.node != "driver")):
                mine = [r for r in rc if r.corner == corner and pick(r)]
                if not mine:
                    continue
                for figure, index in (("delay", 0), ("slew", 1)):
                    reference = (lambda r: r.spice_delay) if index == 0 else (lambda r: r.spice_slew)
                    columns = [[100 * (getattr(r, f"{method}_{figure}") - reference(r)) / reference(r) for r in mine]
                               for method in ("ccs", "ceff")]
                    columns += [[100 * (r.sta[calculator][index] - reference(r)) / reference(r)
                                 for r in mine if calculator in r.sta] for calculator in sta_benches.CALCULATORS]
                    lines.append(f"| {corner} | {node} | {len(mine)} | {figure} | "
                                 + " | ".join(spread(column) for column in columns) + " |")
        paired = [r for r in rc if r.node == "driver" and r.sta_ceff is not None]
        if paired:
            gaps = [100 * (r.ceff - r.sta_ceff) / r.sta_ceff for r in paired]
            worst = max(range(len(paired)), key=lambda k: abs(gaps[k]))
            lines += ["", f"Ceff against dmp_ceff_two_pole's in report_dcalc, on the {len(paired)} cases whose arc "
                          f"has one timing group between its pins: median {numpy.median(gaps):+.2f} %, worst "
                          f"{gaps[worst]:+.2f} % ({paired[worst].case.rsplit('/', 1)[0]}, "
                          f"{paired[worst].ceff * 1e15:.2f} fF against {paired[worst].sta_ceff * 1e15:.2f} fF)."]
    failures = [r for r in results if not r.passed]
    lines += ["", f"Misses: {len(failures)} of {len(results)}.", ""]
    lines += [f"- {case_text(r)}" for r in failures]
    left = [r for r in results if r.listed]
    if listed_rows:
        lines += ["", "Arcs whose vectors the pending list leaves out, with the row; their cases are run in "
                      "ngspice and against the NLDM lookup only:", ""]
        lines += [f"- {row}" for row in listed_rows]
        lines.append(f"\n{len(left)} cases fall on those arcs.")
    return "\n".join(lines) + "\n"


def playback_command(libraries, build, jobs, cases_path=None, pending_path=None, log=print):
    """CCS playback of every case against ngspice and the NLDM lookup; returns the count of cases
    that miss or cannot run."""
    from .cases import (CASES, CaseError, check_cases, check_rc_cases, expand_default_cases, read_playback,
                        single_driver_nets)
    from .cases import library_groups as case_groups

    build = Path(build)
    pending_path = Path(pending_path or Path("signoff") / "pending")
    started = time.perf_counter()
    try:
        # the draw, and the cases that other draws found to miss or that a finding names
        paths = [Path(cases_path)] if cases_path else [CASES] + ([PROBES] if PROBES.is_file() else [])
        cases, rc_cases, seen = [], [], {}
        for path in paths:
            lumped, rc = read_playback(path)
            for case in lumped + rc:
                if case.name in seen:
                    raise CaseError(f"{case.where}: the case is already given in {seen[case.name]}")
                seen[case.name] = case.where
            cases += lumped
            rc_cases += rc
        if cases_path is None and not rc_cases:
            raise CaseError(f"{CASES}: no [[rc]] case")
        net_names = single_driver_nets()
        for corner_name, path in libraries.items():
            cases = expand_default_cases(cases, case_groups(path), corner_name)
            check_cases(cases, path, corner_name)
            check_rc_cases(rc_cases, path, corner_name, net_names)
    except CaseError as error:
        raise PlaybackError(str(error)) from None
    listed = listed_vectors(pending_path)

    # read each library once and hand every worker its cell's groups
    work = build / "playback"
    submitted = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner_name, path in libraries.items():
            groups, units = library_groups(path)
            mine = [c for c in cases if c.corner == corner_name]
            mine += net_totals([c for c in rc_cases if c.corner == corner_name], groups, units)
            for cell_name, arcs in listed.get(corner_name, {}).items():
                for arc in arcs:
                    if any(g.cell == cell_name and _arc_key(g) == arc and g.vectors for g in groups.values()):
                        raise PlaybackError(f"{path}: {cell_name} {arc} carries vectors, yet {arcs[arc]} "
                                            f"leaves them out")
            cells = sorted({c.cell for c in mine}, key=lambda name: -sum(c.cell == name for c in mine))
            for cell_name in cells:
                own = {key: group for key, group in groups.items() if key[0] == cell_name}
                submitted.append((corner_name, cell_name, pool.submit(
                    run_cell, corner_name, cell_name, [c for c in mine if c.cell == cell_name], own, units,
                    str(work / corner_name / cell_name), listed.get(corner_name, {}).get(cell_name, {}))))

            # the RC cases of each cell, with the receivers' groups
            mine = [c for c in rc_cases if c.corner == corner_name]
            for cell_name in sorted({c.cell for c in mine}):
                cell_cases = [c for c in mine if c.cell == cell_name]
                wanted = {cell_name} | {c.receiver for c in cell_cases}
                own = {key: group for key, group in groups.items() if key[0] in wanted}
                submitted.append((corner_name, f"{cell_name} on RC nets", pool.submit(
                    run_rc_cell, corner_name, cell_name, cell_cases, own, units,
                    str(work / corner_name / f"{cell_name}_rc"), listed.get(corner_name, {}).get(cell_name, {}))))
        results = []
        budget = {(name, kind): {"transients": 0, "cpu": 0.0} for name in libraries for kind in ("lumped", "RC")}
        for corner_name, cell_name, future in submitted:
            found, transients, cpu = future.result()
            results += found
            figures = budget[(corner_name, "RC" if cell_name.endswith("RC nets") else "lumped")]
            figures["transients"] += transients
            figures["cpu"] += cpu
            misses = sum(not r.passed for r in found)
            log(f"  {cell_name} {corner_name}: {len(found)} cases, {transients} transients, {misses} misses")

    # OpenSTA on the same RC cases, one run a corner
    try:
        for corner_name, path in libraries.items():
            benches = [r.bench for r in results if r.corner == corner_name and r.bench is not None]
            if benches:
                attach_sta([r for r in results if r.corner == corner_name],
                           sta_benches.run(benches, path, work / corner_name / "sta"))
    except StaPlaybackError as error:
        raise PlaybackError(str(error)) from None

    # write the report and the table
    reports = build / "reports"
    reports.mkdir(parents=True, exist_ok=True)
    rows = [f"own:ccs:{cell}/{corner}/{arc} ({where})" for corner, cells in listed.items()
            for cell, arcs in cells.items() for arc, where in arcs.items()]
    (reports / "playback.md").write_text(report(results, budget, rows))
    table = io.StringIO()
    writer = csv.writer(table, lineterminator="\n")
    writer.writerow(COLUMNS)
    for result in results:
        writer.writerow(csv_row(result))
    (reports / "playback.csv").write_text(table.getvalue())
    failures = [r for r in results if not r.passed]
    for (corner_name, kind), figures in budget.items():
        mine = [r for r in results if r.corner == corner_name and bool(r.net) == (kind == "RC")]
        log(f"playback: {corner_name} {kind}: {len(mine)} cases, {figures['transients']} transients (uncached), "
            f"{figures['cpu']:.1f} s ngspice CPU, {sum(r.steps for r in mine)} solver steps in "
            f"{sum(r.solver_seconds for r in mine):.1f} s")
    for result in failures:
        log(f"  MISS {case_text(result)}")
    log(f"playback: {len(results)} cases, {len(failures)} miss; wrote {reports / 'playback.md'} and "
        f"{reports / 'playback.csv'} in {time.perf_counter() - started:.0f} s")
    return len(failures)
