# Current vectors and receiver capacitance

from dataclasses import dataclass

import numpy
from scipy.interpolate import CubicSpline

from .measure import crossings

END_SHARE = 0.02          # a vector ends where the current stays below this share of its peak
RAIL_END = 0.002          # and the output within this share of VDD of the other rail
RAIL_BAND = 1e-4          # share of VDD that the output must move before it has left its rail
VOLTAGE_BOUND = 0.005     # rebuilt voltage against ngspice, share of VDD
CHARGE_BOUND = 0.01       # vector charge against load times swing
JUDGED = (0.05, 0.95)     # share of the swing over which the rebuilt voltage is judged
MAX_SAMPLES = 40
EDGE_PERCENT = 4.5        # rebuilt delay and slew against ngspice, 0.9 of the read-back's bound
EDGE_FLOOR = 1.8e-12


class CcsError(Exception):
    pass


class WindowShort(CcsError):
    """The run ends before the vector does."""


@dataclass(frozen=True)
class EdgeTarget:
    """The measured delay and slew of an edge in seconds, and the levels that give them as shares
    of the way from the starting rail."""

    delay: float
    slew: float
    output: float
    near: float
    far: float
    derate: float


@dataclass(frozen=True)
class Vector:
    """One output current vector: absolute times and currents in SI units, positive into the load."""

    reference_time: float
    times: tuple
    currents: tuple
    voltage_error: float      # largest rebuilt voltage error between 5 and 95 % of the swing, share of VDD
    charge_error: float       # (charge - load * swing) / (load * swing)

    @property
    def samples(self):
        return len(self.times)


def _settle(time, values, first, level, what):
    # last sample at or above level from index first on, and where values fall below it after that
    above = numpy.nonzero(values[first:] >= level)[0]
    if above.size == 0:
        return first, float(time[first])
    last = first + int(above[-1])
    if last >= len(time) - 1:
        raise WindowShort(f"{what} when the run ends")
    return last, float(time[last] + (values[last] - level) * (time[last + 1] - time[last])
                       / (values[last] - values[last + 1]))


def window(time, moved, flow, vdd):
    """Start and end of a vector on the output's own axis.

    moved is the output's distance from its starting rail toward the other rail, flow the current
    in the same direction. The start is where the output last leaves its rail before it reaches half
    the swing, so a Miller excursion beyond the rail is passed over. The end is where the current
    has fallen below END_SHARE of its peak for good and the output has come within RAIL_END of VDD
    of the other rail."""
    half = _half_index(moved, vdd)
    band = RAIL_BAND * vdd
    at_rail = numpy.nonzero(moved[:half + 1] <= band)[0]
    if at_rail.size == 0:
        first, start = 0, float(time[0])
    else:
        first = int(at_rail[-1])
        start = float(time[first] + (band - moved[first]) * (time[first + 1] - time[first])
                      / (moved[first + 1] - moved[first]))
    peak = float(flow[first:].max())
    if peak <= 0:
        raise CcsError("the current never flows toward the other rail")
    last_current, current_end = _settle(time, flow, first, END_SHARE * peak,
                                        f"the current is still above {END_SHARE:.0%} of its peak")
    last_rail, rail_end = _settle(time, numpy.abs(vdd - moved), half, RAIL_END * vdd,
                                  f"the output is still more than {RAIL_END:.1%} of VDD from the rail")
    if rail_end > current_end:
        return start, rail_end, first, last_rail
    return start, current_end, first, last_current


def cumulative_charge(times, values):
    """Integral of a piecewise-linear current from its first sample to each sample."""
    return numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(times) * (values[:-1] + values[1:]) / 2)))


def pwl_charge(times, values, at):
    """Integral of the piecewise-linear current (times, values) from times[0] to each of at,
    held at its total after the last sample and zero before the first."""
    cumulative = cumulative_charge(times, values)
    clipped = numpy.clip(at, times[0], times[-1])
    index = numpy.clip(numpy.searchsorted(times, clipped, side="right") - 1, 0, len(times) - 2)
    value = numpy.interp(clipped, times, values)
    return cumulative[index] + (clipped - times[index]) * (values[index] + value) / 2


def lost_charge(times, values, grid, flow):
    """Integral of |simulated - piecewise-linear| current over each interval of the samples."""
    inside = (grid >= times[0]) & (grid <= times[-1])
    t, f = grid[inside], flow[inside]
    difference = numpy.abs(f - numpy.interp(t, times, values))
    pieces = numpy.diff(t) * (difference[:-1] + difference[1:]) / 2
    middle = (t[:-1] + t[1:]) / 2
    owner = numpy.clip(numpy.searchsorted(times, middle, side="right") - 1, 0, len(times) - 2)
    return numpy.bincount(owner, weights=pieces, minlength=len(times) - 1)


def _half_index(moved, vdd):
    # the sample before the output's last crossing of half the swing
    hits = numpy.nonzero((moved[:-1] < 0.5 * vdd) & (moved[1:] >= 0.5 * vdd))[0]
    if hits.size == 0:
        raise CcsError("the output never crosses half the swing")
    return int(hits[-1])


def early_turn(grid, flow, half_time):
    """Index of the last grid time before half_time at which the current flows back toward the
    starting rail, or None."""
    back = numpy.nonzero((flow < 0) & (grid < half_time))[0]
    return int(back[-1]) if back.size else None


def net_early_current(grid, flow, charge, half_time):
    """Replace the current before the output's last turn back toward its rail, ahead of half the
    swing, by its positive part scaled to the charge that the load holds at the turn.

    The output can rise a little, fall back without reaching its rail and then make its edge (xor2 B
    rising at 18.6 ps and 23.4 fF: up 28.7 mV, back to 20 mV). The vector then starts at the rail,
    holds no current of the wrong sign, and rebuilds the voltage from the turn on. charge is load
    times the output's distance from its rail at each grid time."""
    turn = early_turn(grid, flow, half_time)
    if turn is None:
        return flow
    early = slice(0, turn + 1)
    held = float(charge[turn] - charge[0])
    positive = numpy.maximum(flow[early], 0.0)
    gross = float(numpy.trapezoid(positive, grid[early]))
    flow = flow.copy()
    flow[early] = positive * (held / gross) if held > 0 and gross > 0 else 0.0
    return flow


def first_samples(grid, flow):
    """The two ends and the peak; where the peak sits at an end (an RC charge from its rail), the
    middle of the window instead, so that a vector always holds three samples."""
    times = numpy.unique([grid[0], grid[numpy.argmax(flow)], grid[-1]])
    if len(times) < 3:
        times = numpy.insert(times, 1, split_point(grid, times[0], times[-1]))
    return times


def next_split(times, values, grid, flow):
    """Index of the interval with the largest lost charge; the first wins a tie."""
    return int(numpy.argmax(lost_charge(times, values, grid, flow)))


def rebuilt_crossing(times, flow, level):
    """Time at which the charge of a piecewise-linear current first reaches level, solving the
    quadratic of its interval; None where it never does."""
    charge = cumulative_charge(times, flow)
    if level > charge[-1]:
        return None
    k = int(numpy.clip(numpy.searchsorted(charge, level) - 1, 0, len(times) - 2))
    h = times[k + 1] - times[k]
    a, b, c = (flow[k + 1] - flow[k]) / (2 * h), flow[k], charge[k] - level
    if abs(a) * h < 1e-9 * max(abs(b), 1e-30):
        return float(times[k] - c / b)
    return float(times[k] + (-b + numpy.sqrt(max(b * b - 4 * a * c, 0.0))) / (2 * a))


def rebuild_errors(times, values, load, vdd, judged_time, judged_moved):
    """Largest error of the voltage rebuilt by integrating the vector into load, in shares of VDD,
    and the vector's charge against load times swing."""
    rebuilt = pwl_charge(times, values, judged_time) / load
    voltage_error = float(numpy.abs(rebuilt - judged_moved).max()) / vdd
    charge = float(pwl_charge(times, values, numpy.array([times[-1]]))[0])
    return voltage_error, (charge - load * vdd) / (load * vdd)


def rebuilt_edge(times, flow, full, reference_time, levels, derate):
    """Delay and slew of the voltage rebuilt from a piecewise-linear current, where full is the
    charge of the whole swing and levels the output, near and far shares of it; None where the
    rebuilt voltage never reaches one of them."""
    found = [rebuilt_crossing(times, flow, share * full) for share in levels]
    if any(time is None for time in found):
        return None
    return found[0] - reference_time, (found[2] - found[1]) / derate


def edge_error(times, values, load, vdd, reference_time, target):
    """The larger of the delay and slew errors of the voltage rebuilt into load, each over its
    bound; infinite where the rebuilt voltage never reaches a level."""
    edge = rebuilt_edge(times, values, load * vdd, reference_time, (target.output, target.near, target.far),
                        target.derate)
    if edge is None:
        return float("inf")
    return max(abs(ours - theirs) / max(EDGE_PERCENT / 100 * abs(theirs), EDGE_FLOOR)
               for ours, theirs in zip(edge, (target.delay, target.slew)))


def within_bounds(voltage_error, charge_error):
    return voltage_error <= VOLTAGE_BOUND and abs(charge_error) <= CHARGE_BOUND


def split_point(grid, low, high):
    """The midpoint of an interval, moved to the nearest simulated time inside it, since the
    simulated current bends only there and a coarse run would otherwise never be matched."""
    middle = (low + high) / 2
    inside = grid[(grid > low) & (grid < high)]
    if inside.size == 0:
        return middle
    return float(inside[numpy.argmin(numpy.abs(inside - middle))])


def current_vector(time, vout, load, vdd, rising, reference_time, target=None, limit=MAX_SAMPLES):
    """Sample the current of one output edge into load so that the voltage rebuilt from it tracks vout.

    load is the index load in farad. Samples start as the two ends and the peak, and the interval
    with the largest lost charge is split at its midpoint until the bounds hold. With a target, the
    rebuilt delay and slew must also meet the measured ones, since on a slow edge 0.5 % of VDD
    is several picoseconds (ebufn_2 enable at 2.5 ns and 13.9 fF: 2.5 ps against a 20 ps delay)."""
    # ngspice writes a breakpoint twice; keep the later sample
    distinct = numpy.concatenate((numpy.diff(time) > 0, [True]))
    time, vout = time[distinct], vout[distinct]
    current = load_current(time, vout, load)
    sign = 1.0 if rising else -1.0
    rail = 0.0 if rising else vdd
    moved = sign * (vout - rail)
    flow = sign * current
    start, end, first, last = window(time, moved, flow, vdd)

    # the simulated points inside the window, with the ends added
    grid = numpy.concatenate(([start], time[first + 1:last + 1], [end]))
    half_time = float(time[_half_index(moved, vdd) + 1])
    raw_flow = numpy.interp(grid, time, flow)
    turn = early_turn(grid, raw_flow, half_time)
    grid_flow = net_early_current(grid, raw_flow, load * numpy.interp(grid, time, moved), half_time)
    times = first_samples(grid, grid_flow)

    # judged from the start on, since an excursion before it is not rebuilt, and from an early turn
    # on, since before it the vector holds only the net charge: xnor2 B falling at 18.6 ps and
    # 6.6 fF (slow) moves 6.5 % of VDD during the input ramp, turns back at 0.9 % and then makes
    # its edge, and no current of one sign rebuilds that
    judged_from = start if turn is None else max(start, float(grid[turn]))
    judged = (time >= judged_from) & (moved >= JUDGED[0] * vdd) & (moved <= JUDGED[1] * vdd)
    judged_time, judged_moved = time[judged], moved[judged]
    if judged_time.size == 0:
        raise CcsError("the output has no sample between 5 and 95 % of the swing after it leaves its rail "
                       "and after its last early turn")
    while True:
        # a sample of the wrong sign is set to zero (a21oi B1 rising at 1 fF dips to -0.8 % of its
        # peak between two humps), and the bounds are judged on what is written
        values = numpy.maximum(numpy.interp(times, grid, grid_flow), 0.0)
        voltage_error, charge_error = rebuild_errors(times, values, load, vdd, judged_time, judged_moved)
        edge = edge_error(times, values, load, vdd, reference_time, target) if target else 0.0
        if within_bounds(voltage_error, charge_error) and edge <= 1:
            break
        if len(times) >= limit:
            raise CcsError(f"{len(times)} samples leave the rebuilt voltage {voltage_error:.2%} of VDD "
                           f"from ngspice, the charge {charge_error:+.2%} from load times swing and the "
                           f"delay or slew at {edge:.2f} of {EDGE_PERCENT:g} % or {EDGE_FLOOR * 1e12:g} ps "
                           f"(bounds {VOLTAGE_BOUND:.1%} and {CHARGE_BOUND:.0%})")
        worst = next_split(times, values, grid, grid_flow)
        times = numpy.insert(times, worst + 1, split_point(grid, times[worst], times[worst + 1]))
    return Vector(float(reference_time), tuple(float(t) for t in times),
                  tuple(float(sign * v) for v in values), voltage_error, float(charge_error))


def load_current(time, vout, load):
    """The current into the index load: load times dV/dt.

    The branch current of ngspice's load capacitor rings from step to step under the trapezoidal
    rule (inv_1 at 240 fF: 1.5 uA in alternate steps long after the edge), and a vector sampled on
    alternate steps then loses 1 % of its charge. For a three-state output the index also holds the
    pin's own capacitance, whose current no source in the testbench reads. The slope is taken from
    a cubic spline through the run's points, which a step of the tmax rule follows to within 0.2 %
    of VDD where a three-point difference is 0.6 % off."""
    return load * CubicSpline(time, vout)(time, 1)


def first_crossings(time, vin, vdd, levels):
    """The time at which the input first crosses each share of VDD, in the direction from the first
    level to the last."""
    rising = levels[-1] > levels[0]
    times = []
    for level in levels:
        found = crossings(time, vin, level * vdd, rising)
        if found.size == 0:
            raise CcsError(f"the input never crosses {level * vdd:.4g} V {'rising' if rising else 'falling'}")
        times.append(found[0])
    return times


def receiver_capacitance(time, vin, iin, vdd, levels):
    """Capacitance 1 and 2 of an input, in time order: the charge that the source delivers between
    the first slew threshold that the input crosses and the delay threshold, and between that and
    the second, each over its voltage step. levels holds the three shares of VDD in time order."""
    charge = -cumulative_charge(time, iin)
    times = first_crossings(time, vin, vdd, levels)
    held = numpy.interp(times, time, charge)
    return tuple(float((held[k + 1] - held[k]) / ((levels[k + 1] - levels[k]) * vdd)) for k in range(2))


def pin_capacitance(receiver, levels):
    """An input pin's capacitance from its receiver capacitance 1 and 2 of one run: the charge
    between the input's two slew thresholds over their step, which weighs each segment by its own
    voltage step. levels are those of receiver_capacitance."""
    steps = [abs(levels[k + 1] - levels[k]) for k in range(2)]
    return (receiver[0] * steps[0] + receiver[1] * steps[1]) / (steps[0] + steps[1])


def ramp_capacitance(time, vin, iin, vdd, levels):
    """An input's capacitance over its ramp: the charge that the source delivers over VDD, from where
    to where the straight line through the input's two slew thresholds leaves and reaches the rails.
    On the testbench's straight ramp that line is the ramp itself. levels are those of
    receiver_capacitance."""
    rising = levels[-1] > levels[0]
    ends = (levels[0], levels[-1])
    times = first_crossings(time, vin, vdd, ends)
    travelled = [level if rising else 1 - level for level in ends]
    span = (times[1] - times[0]) / (travelled[1] - travelled[0])
    start = times[0] - travelled[0] * span
    if not (time[0] <= start and start + span <= time[-1]):
        raise CcsError(f"the input's ramp from {start:.4g} s to {start + span:.4g} s is not inside the run "
                       f"from {time[0]:.4g} s to {time[-1]:.4g} s")

    # ngspice counts a source's current positive into the source
    held = pwl_charge(time, -numpy.asarray(iin), numpy.array([start, start + span]))
    value = (held[1] - held[0]) / vdd * (1 if rising else -1)
    if not value > 0:
        raise CcsError(f"the input draws {value:.4g} F over its ramp, not a positive charge")
    return float(value)


def receiver_levels(header, input_rising):
    edge = "rise" if input_rising else "fall"
    thresholds = header.thresholds
    lower = thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
    middle = thresholds[f"input_threshold_pct_{edge}"] / 100
    upper = thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
    return (lower, middle, upper) if input_rising else (upper, middle, lower)
