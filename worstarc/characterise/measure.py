# Delay, slew and charge measurement

from dataclasses import dataclass

import numpy


class MeasureError(Exception):
    pass


@dataclass
class Edge:
    delay: float
    slew: float
    input_time: float
    output_time: float
    settled: bool
    complete_after: float


def crossings(time, values, level, rising):
    above = values >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    low, high = values[index], values[index + 1]
    return time[index] + (level - low) * (time[index + 1] - time[index]) / (high - low)


def last_crossing(time, values, level, rising, before=None, what="signal"):
    found = crossings(time, values, level, rising)
    if before is not None:
        found = found[found <= before]
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"{what} never crosses {level:.4g} V {direction}")
    return float(found[-1])


def thresholds_for(header, input_rising, output_rising):
    edge_in = "rise" if input_rising else "fall"
    edge_out = "rise" if output_rising else "fall"
    t = header.thresholds
    return (t[f"input_threshold_pct_{edge_in}"] / 100, t[f"output_threshold_pct_{edge_out}"] / 100,
            t[f"slew_lower_threshold_pct_{edge_out}"] / 100, t[f"slew_upper_threshold_pct_{edge_out}"] / 100)


def measure_edge(waves, vdd, header, input_rising, output_rising, start):
    time = waves["time"]
    vin, vout = waves["vin"], waves["vout"]
    input_pct, output_pct, lower, upper = thresholds_for(header, input_rising, output_rising)

    # start and end levels
    begin, end = vout[0], vout[-1]
    if abs(begin - (0.0 if output_rising else vdd)) > 0.02 * vdd:
        raise MeasureError(f"output starts at {begin:.4g} V, not at the "
                           f"{'low' if output_rising else 'high'} rail")
    reached = end >= 0.98 * vdd if output_rising else end <= 0.02 * vdd
    if not reached:
        raise MeasureError(f"output ends at {end:.4g} V and does not reach 98 % of the swing")

    # delay and slew, from the last crossings so that a Miller excursion is passed over
    input_time = last_crossing(time, vin, input_pct * vdd, input_rising, what="input")
    near, far = (lower, upper) if output_rising else (upper, lower)
    far_time = last_crossing(time, vout, far * vdd, output_rising, what="output")
    near_time = last_crossing(time, vout, near * vdd, output_rising, before=far_time, what="output")
    output_time = last_crossing(time, vout, output_pct * vdd, output_rising, before=far_time, what="output")
    slew = (far_time - near_time) / header.derate

    complete_after = output_time + 4 * slew
    return Edge(output_time - input_time, slew, input_time, output_time, time[-1] >= complete_after,
                complete_after)


DISABLE_SHARE = 0.10
DRIVEN_WITHIN = 0.50  # a driven pin is nearer its own rail than the one it is pulled to


def measure_disable(waves, vdd, header, input_rising, output_rising, start, own, pull, turn_off=None):
    """Disable delay and turn-off time of a pin pulled by a resistor to the other rail.

    output_rising is Liberty's edge of the arc: rise for 0 to Z, fall for 1 to Z. The driven level
    is where the output starts, off the rail because the pull resistor draws current from the
    driver. The delay runs from the input's threshold to where the output has moved 10 % of the
    swing from that level. The slew is the driver's own turn-off: twice the time in which its
    current falls from the upper slew threshold of its value when on to the middle of the two
    thresholds, over the derate, which is the slew of a linear turn-off with the same upper half.
    That current is what the load capacitor (iload), the pin's own capacitance (own, in F) and the
    pull resistor (pull, in ohm) draw. A turn-off given in seconds is taken as the slew instead."""
    time = waves["time"]
    vin, vout = waves["vin"], waves["vout"]
    input_pct, _, lower, upper = thresholds_for(header, input_rising, output_rising)
    driven = float(vout[0])
    rail, pulled = (0.0, vdd) if output_rising else (vdd, 0.0)
    if abs(driven - rail) > DRIVEN_WITHIN * vdd:
        raise MeasureError(f"output starts at {driven:.4g} V, more than {DRIVEN_WITHIN:.0%} of the "
                           f"swing from the {'low' if output_rising else 'high'} rail it is driven to")
    if not (own > 0 and pull > 0):
        raise MeasureError(f"the pin needs a positive capacitance and pull, not {own:.4g} F and {pull:.4g} ohm")
    target = driven + DISABLE_SHARE * (vdd if output_rising else -vdd)
    input_time = last_crossing(time, vin, input_pct * vdd, input_rising, what="input")
    reached = vout[-1] >= target if output_rising else vout[-1] <= target
    if not reached:
        raise MeasureError(f"output ends at {vout[-1]:.4g} V and has not moved {DISABLE_SHARE:.0%} of the "
                           f"swing from {driven:.4g} V towards the rail it is pulled to")
    # the driver weakens before the input reaches its threshold, so with a small load the delay can
    # be negative; the output must still move after the input starts to
    first = crossings(time, vout, target, output_rising)
    if first.size and first[0] < start:
        raise MeasureError(f"output passes {target:.4g} V before the input starts to move")
    output_time = last_crossing(time, vout, target, output_rising, what="output")
    if turn_off is not None:
        return Edge(output_time - input_time, turn_off, input_time, output_time, True, output_time)

    # The load capacitor's current comes from ngspice, so only the pin's own few fF take a slope
    # of the waveform, which is noisy on a coarse step. A time that ngspice writes twice is dropped.
    kept = numpy.concatenate(([True], numpy.diff(time) > 0))
    moments, volts = time[kept], vout[kept]
    current = waves["iload"][kept] + own * numpy.gradient(volts, moments) + (volts - pulled) / pull
    if not current[0] * (pulled - driven) < 0:
        raise MeasureError(f"the driver delivers {current[0]:.4g} A into the pin before it turns off, "
                           f"which does not hold it against the pull")
    share = current / current[0]
    if share[-1] >= lower:
        raise MeasureError(f"the driver still delivers {share[-1]:.0%} of its current when the run ends")
    # The lower half of einvn_2's turn-off has a shoulder from its second stage near 20 %, where a
    # crossing jumps by 5 ps between neighbouring slews, so only the upper half is timed.
    middle = (lower + upper) / 2
    off_time = last_crossing(moments, share, middle, False, what="driver current share")
    on_time = last_crossing(moments, share, upper, False, before=off_time, what="driver current share")
    slew = 2 * (off_time - on_time) / header.derate
    return Edge(output_time - input_time, slew, input_time, output_time, True,
                max(output_time, off_time))


def coarsest_step(time, centre, half_width):
    """Largest time step of a run between centre - half_width and centre + half_width, counting
    the steps that straddle either end."""
    low = max(int(numpy.searchsorted(time, centre - half_width)) - 1, 0)
    high = min(int(numpy.searchsorted(time, centre + half_width)) + 1, len(time))
    if high - low < 2:
        return float("inf")
    return float(numpy.diff(time[low:high]).max())


def pin_charge(waves, start, column):
    """Charge delivered into a pin by the source in column, from the start of its ramp (ngspice
    counts a source's current positive when it flows into the source)."""
    time = waves["time"]
    mask = time >= start
    return -float(numpy.trapezoid(waves[column][mask], time[mask]))


def bilinear(xs, ys, table, x, y):
    """Liberty table lookup: linear inside, linear extrapolation from the edge intervals."""
    xs, ys, table = numpy.asarray(xs, float), numpy.asarray(ys, float), numpy.asarray(table, float)
    if table.shape != (len(xs), len(ys)):
        raise ValueError(f"table shape {table.shape} does not match axes {len(xs)} x {len(ys)}")
    if len(xs) < 2 or len(ys) < 2:
        raise ValueError("a table needs at least two points on each axis")
    i = int(numpy.clip(numpy.searchsorted(xs, x) - 1, 0, len(xs) - 2))
    j = int(numpy.clip(numpy.searchsorted(ys, y) - 1, 0, len(ys) - 2))
    u = (x - xs[i]) / (xs[i + 1] - xs[i])
    v = (y - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                 + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])


def misses(simulated, interpolated, percent, floor):
    return abs(interpolated - simulated) > max(percent / 100 * abs(simulated), floor)
