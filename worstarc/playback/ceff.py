# NLDM effective capacitance

import math
from dataclasses import dataclass

import numpy
from scipy.optimize import brentq

from .solver import Solver, SolverError

CEFF_SHARE = 0.001           # of a trial by which the map may miss the diagonal at Ceff
CEFF_ROUNDS = 40             # trials of the bracketing solve after its two ends
NARROWEST = 1e-9             # share of the total below which a bracket is closed
LONGEST_STEP = 1e-12
STEPS_PER_EDGE = 100
LEAD = 1e-12                 # s of run before the ramp starts
STEP_SHARE = 0.95            # of the table's time that a step behind R_d may take at most


class CeffError(Exception):
    pass


@dataclass(frozen=True)
class PiModel:
    near: float              # F at the driver
    ohms: float
    far: float               # F behind the resistor

    @property
    def total(self):
        return self.near + self.far


def moments(conductance, capacitance, driver=0):
    """The first three moments y1, y2, y3 of the driving-point admittance
    Y(s) = y1 s + y2 s^2 + y3 s^3 + ... of a net with no path to ground."""
    conductance = numpy.asarray(conductance, dtype=float)
    capacitance = numpy.asarray(capacitance, dtype=float)
    count = len(conductance)
    rest = [node for node in range(count) if node != driver]

    # hold the driver at one volt at DC and at zero in every higher order
    volts = numpy.ones(count)
    found = [float(numpy.sum(capacitance @ volts))]
    for _ in range(2):
        following = numpy.zeros(count)
        if rest:
            right = -(capacitance @ volts)[rest]
            following[rest] = numpy.linalg.solve(conductance[numpy.ix_(rest, rest)], right)
        volts = following
        found.append(float(numpy.sum(capacitance @ volts)))
    return tuple(found)


def pi_model(conductance, capacitance, driver=0, pin=0.0, where="net"):
    """The pi model of a net's driving-point admittance from its first three moments, with a
    three-state driver's own capacitance pin at the near end."""
    first, second, third = moments(conductance, capacitance, driver)
    first += pin
    if not (math.isfinite(first) and first > 0):
        raise CeffError(f"{where}: the net holds no capacitance")
    if second == 0 or third == 0:
        return PiModel(first, 0.0, 0.0)
    far = second * second / third
    ohms = -third * third / second ** 3
    if not (far > 0 and ohms > 0 and far <= first * (1 + 1e-9)):
        raise CeffError(f"{where}: the moments {first:.4g}, {second:.4g}, {third:.4g} give no pi model")
    return PiModel(max(first - far, 0.0), ohms, far)


def swing_time(lower, upper):
    """The time between two shares of the swing of a step into a resistor and capacitor, in time
    constants: ln 4 between 20 and 80 %."""
    return math.log((1 - lower) / (1 - upper))


def drive_resistance(loads, transitions, load, lower, upper, derate, where="driver"):
    """R_d at a load: the slope of the table's lower-to-upper time (slew times derate) against load,
    over the same time of a step into R and C. loads in F and transitions in s, both along one
    slew."""
    loads, transitions = numpy.asarray(loads, float), numpy.asarray(transitions, float)

    # Place each interval's slope at its middle and interpolate between the middles. A slope taken
    # per interval jumps at every grid load, and so does the Ceff map, which then can step across
    # its diagonal without crossing it (einvn_2 into 3 mm of Metal2, design review finding 47).
    slopes = numpy.diff(transitions) * derate / numpy.diff(loads)
    middles = (loads[1:] + loads[:-1]) / 2
    slope = float(numpy.interp(load, middles, slopes))
    if not slope > 0:
        raise CeffError(f"{where}: the transition does not grow with the load near {load * 1e15:.4g} fF, "
                        f"so it gives no drive resistance")

    # Hold R_d below the value at which a step alone gives the table's time at this load, since a
    # table that bends upward (ebufn_2 Z rising) has a slope that no ramp behind it can meet.
    time = float(numpy.interp(load, loads, transitions)) * derate
    largest = STEP_SHARE * time / (swing_time(lower, upper) * load)
    return min(slope / swing_time(lower, upper), largest)


def ramp_response(moments_after, duration, tau):
    """Share of the swing on a capacitor driven through a resistor by a saturated ramp, at the
    given times after the ramp's start."""
    u = numpy.asarray(moments_after, dtype=float)
    if tau <= 0:
        return numpy.clip(u / duration, 0.0, 1.0)
    inside = numpy.clip(u, 0.0, duration)
    during = (inside - tau * (1 - numpy.exp(-inside / tau))) / duration
    after = 1 - tau / duration * (1 - math.exp(-duration / tau)) * numpy.exp(-numpy.clip(u - duration, 0.0, None) / tau)
    return numpy.where(u <= 0, 0.0, numpy.where(u <= duration, during, after))


def response_crossing(share, duration, tau):
    """Time after the ramp's start at which the response reaches a share of the swing."""
    high = duration + 50 * tau + 1e-15
    return brentq(lambda u: float(ramp_response(u, duration, tau)) - share, 0.0, high, xtol=1e-18, rtol=1e-12)


def fit_ramp(delay, slew, ohms, capacitance, thresholds, where="driver"):
    """Start (from the input's delay-threshold crossing) and duration of the ramp behind ohms that
    puts the table's delay and slew on the capacitance. thresholds holds the output delay share, the
    lower and upper slew shares and the derate."""
    output, lower, upper, derate = thresholds
    tau = ohms * capacitance

    def slew_of(duration):
        return (response_crossing(upper, duration, tau) - response_crossing(lower, duration, tau)) / derate

    shortest = 1e-6 * max(slew, tau, 1e-15)
    if slew_of(shortest) > slew:
        raise CeffError(f"{where}: a step behind {ohms:.4g} ohm into {capacitance * 1e15:.4g} fF is already "
                        f"slower than the table's slew of {slew * 1e12:.4g} ps")
    longest = 2 * slew * derate / (upper - lower) + 10 * tau
    duration = brentq(lambda value: slew_of(value) - slew, shortest, longest, xtol=1e-18, rtol=1e-10)
    return delay - response_crossing(output, duration, tau), duration


class RampDriver:
    """A saturated ramp behind a resistance, as a solver source."""

    def __init__(self, start, duration, ohms, vdd, rising, offset=0.0):
        if not (ohms > 0 and duration > 0):
            raise CeffError(f"a ramp driver needs a positive resistance and duration, not {ohms} ohm "
                            f"and {duration} s")
        self.start, self.duration, self.ohms, self.vdd, self.rising = start, duration, ohms, vdd, rising
        self.offset = offset
        self.edge = duration
        self.end = offset + start + duration

    def source(self, moment):
        share = min(max((moment - self.offset - self.start) / self.duration, 0.0), 1.0)
        return self.vdd * (share if self.rising else 1 - share)

    def current(self, moment, volts):
        return (self.source(moment) - volts) / self.ohms, -1.0 / self.ohms


def drive_pi(pi, start, duration, ohms, vdd, rising, name):
    """Run the ramp driver into the pi model and return the solver run, the driver and the node
    list of the run."""
    offset = max(0.0, -start) + LEAD
    driver = RampDriver(start, duration, ohms, vdd, rising, offset)
    if pi.ohms > 0 and pi.far > 0:
        conductance = [[1 / pi.ohms, -1 / pi.ohms], [-1 / pi.ohms, 1 / pi.ohms]]
        capacitance = [[pi.near, 0.0], [0.0, pi.far]]
    else:
        conductance, capacitance = [[0.0]], [[pi.total]]
    step = min(max(duration, ohms * pi.total) / STEPS_PER_EDGE, LONGEST_STEP)
    solver = Solver(conductance, capacitance, vdd, name)
    return solver.run(driver, initial=0.0 if rising else vdd, step=step), driver


def delivered_capacitance(pi, ceff, lookup, resistance, thresholds, vdd, rising, name):
    """One trial of the Ceff map: the ramp fitted to the tables at ceff, run behind R_d into the pi
    model. Returns the charge delivered up to the delay threshold over that voltage step, and the
    ramp's start and duration and R_d."""
    output = thresholds[0]
    delay, slew = lookup(ceff)
    ohms = resistance(ceff)
    start, duration = fit_ramp(delay, slew, ohms, ceff, thresholds, name)
    try:
        run, _ = drive_pi(pi, start, duration, ohms, vdd, rising, name)
    except SolverError as error:
        raise CeffError(f"{name}: {error}") from None

    # interpolate the node voltages at the driver's delay-threshold crossing
    moved = run.volts if rising else vdd - run.volts
    reached = numpy.nonzero(moved[:, 0] >= output * vdd)[0]
    if reached.size == 0:
        raise CeffError(f"{name}: the ramp driver never brings the pi model to {output:.0%} of the swing")
    index = int(reached[0])
    before = index - 1
    share = (output * vdd - moved[before, 0]) / (moved[index, 0] - moved[before, 0])
    at = moved[before] + share * (moved[index] - moved[before])
    charge = pi.near * at[0] + pi.far * at[1] if len(at) > 1 else pi.total * at[0]
    return charge / (output * vdd), start, duration, ohms


def effective_capacitance(pi, lookup, resistance, thresholds, vdd, rising, name, rounds=CEFF_ROUNDS, trial=None):
    """Ceff of a pi model for one arc: the trial capacitance whose ramp delivers that same
    capacitance's charge, found where the map crosses its diagonal between the near and the total
    capacitance. lookup(ceff) gives the table delay and slew at the case's slew, resistance(ceff)
    gives R_d, and trial replaces delivered_capacitance (for tests). Returns Ceff, the ramp's
    start and duration, R_d and the trials."""
    trial = trial or (lambda ceff: delivered_capacitance(pi, ceff, lookup, resistance, thresholds, vdd, rising,
                                                           name))
    tried = []

    def gap(ceff):
        found = trial(ceff)
        tried.append((ceff, found[0]))
        return found[0] - ceff, found

    def fits(ceff, difference):
        return abs(difference) <= CEFF_SHARE * ceff

    # the whole capacitance first, which a net without resistance gives back
    high = pi.total
    gap_high, found = gap(high)
    if fits(high, gap_high):
        return (high, *found[1:], len(tried))
    low = pi.near
    if not (pi.far > 0 and low > 0):
        raise CeffError(f"{name}: the total {high * 1e15:.4g} fF returns {found[0] * 1e15:.4g} fF, and a net "
                        f"without a near capacitance gives no bracket")
    gap_low, found = gap(low)
    if fits(low, gap_low):
        return (low, *found[1:], len(tried))
    if gap_low < 0 or gap_high > 0:
        raise CeffError(f"{name}: the map does not cross its diagonal between the near {low * 1e15:.4g} fF "
                        f"(returns {(low + gap_low) * 1e15:.4g} fF) and the total {high * 1e15:.4g} fF "
                        f"(returns {(high + gap_high) * 1e15:.4g} fF)")

    # close the bracket by Illinois false position
    side = 0
    for _ in range(rounds):
        if high - low <= NARROWEST * high:
            break
        ceff = (low * gap_high - high * gap_low) / (gap_high - gap_low)
        if not low < ceff < high:
            ceff = (low + high) / 2
        difference, found = gap(ceff)
        if fits(ceff, difference):
            return (ceff, *found[1:], len(tried))
        if difference > 0:
            low, gap_low = ceff, difference
            if side > 0:
                gap_high /= 2
            side = 1
        else:
            high, gap_high = ceff, difference
            if side < 0:
                gap_low /= 2
            side = -1
    returns = dict(tried)
    bracket = (f"the bracket {low * 1e15:.6g} to {high * 1e15:.6g} fF ({(high - low) * 1e15:.3g} fF wide), which "
               f"returns {returns[low] * 1e15:.6g} and {returns[high] * 1e15:.6g} fF")
    if high - low <= NARROWEST * high:
        raise CeffError(f"{name}: the Ceff map jumps across its diagonal with no crossing, after {len(tried)} "
                        f"trials in {bracket}")
    raise CeffError(f"{name}: no crossing of the Ceff map with its diagonal within 0.1% after {len(tried)} "
                    f"trials, in {bracket}")
