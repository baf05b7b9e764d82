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
    input_charge: float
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

    # charge into the pin from the start of the ramp
    mask = time >= start
    charge = -float(numpy.trapezoid(waves["iin"][mask], time[mask]))
    complete_after = output_time + 4 * slew
    return Edge(output_time - input_time, slew, input_time, output_time, charge,
                time[-1] >= complete_after, complete_after)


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
