# Measurement and interpolation tests

import math

import numpy
import pytest

from worstarc.kit import kitlib
from worstarc.characterise.measure import MeasureError, bilinear, crossings, measure_edge, misses

VDD = 1.2


@pytest.fixture(scope="module")
def header():
    return kitlib.header("typ_1p20V_25C")


def rc_waves(tau, rising, start=10e-12, ramp=20e-12, points=20001, stop=2e-9):
    # ideal ramp into the input, first-order RC response at the output starting at mid-ramp
    time = numpy.linspace(0, stop, points)
    fraction = numpy.clip((time - start) / ramp, 0, 1)
    vin = VDD * (fraction if rising else 1 - fraction)
    middle = start + ramp / 2
    settle = 1 - numpy.exp(-numpy.clip(time - middle, 0, None) / tau)
    vout = VDD * (settle if rising else 1 - settle)
    return {"time": time, "vin": vin, "vout": vout, "iin": numpy.zeros_like(time)}


def test_rc_edge_against_hand_calculation(header):
    print("RC response: delay tau*ln2, 20-80 % slew tau*ln4")
    tau = 50e-12
    for rising in (True, False):
        edge = measure_edge(rc_waves(tau, rising), VDD, header, rising, rising, 10e-12)
        assert edge.delay == pytest.approx(tau * math.log(2), abs=0.05e-12)
        assert edge.slew == pytest.approx(tau * math.log(4), abs=0.05e-12)


def test_inverting_edge_uses_the_input_edge(header):
    print("falling input, rising output")
    waves = rc_waves(50e-12, True)
    waves["vin"] = VDD - waves["vin"]
    edge = measure_edge(waves, VDD, header, False, True, 10e-12)
    assert edge.delay == pytest.approx(50e-12 * math.log(2), abs=0.05e-12)


def test_swapped_output_edge_fails(header):
    print("an output that rises cannot be measured as a fall")
    with pytest.raises(MeasureError, match="starts at"):
        measure_edge(rc_waves(50e-12, True), VDD, header, True, False, 10e-12)


def test_output_short_of_98_percent_fails(header):
    print("a window that ends early is an error, not a value")
    waves = rc_waves(50e-12, True, stop=0.2e-9)
    with pytest.raises(MeasureError, match="98 %"):
        measure_edge(waves, VDD, header, True, True, 10e-12)


def test_miller_excursion_is_passed_over(header):
    print("a dip below the rail before a rising output")
    waves = rc_waves(50e-12, True)
    time = waves["time"]
    dip = -0.08 * numpy.exp(-((time - 20e-12) / 5e-12) ** 2)
    waves["vout"] = waves["vout"] + dip
    edge = measure_edge(waves, VDD, header, True, True, 10e-12)
    assert edge.delay == pytest.approx(50e-12 * math.log(2), abs=0.3e-12)


def test_crossings_in_both_directions():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    values = numpy.array([0.0, 1.0, 0.0, 1.0])
    assert list(crossings(time, values, 0.5, True)) == [0.5, 2.5]
    assert list(crossings(time, values, 0.5, False)) == [1.5]


# table whose corners all differ: value = 10 + 3x + 7y + 2xy on a non-uniform grid
SLEWS = [0.1, 0.3, 0.9]
LOADS = [0.001, 0.01, 0.05]
TABLE = [[10 + 3 * x + 7 * y + 2 * x * y for y in LOADS] for x in SLEWS]


def exact(x, y):
    return 10 + 3 * x + 7 * y + 2 * x * y


@pytest.mark.parametrize("x, y", [
    (0.2, 0.005),     # off the grid in both axes, first interval
    (0.75, 0.042),    # last interval in both axes
    (0.3, 0.03),      # on a slew point, between loads
    (0.5, 0.01),      # between slews, on a load point
    (1.2, 0.07),      # beyond the last point: linear extrapolation
])
def test_bilinear_off_grid(x, y):
    print(f"bilinear at {x}, {y}")
    assert bilinear(SLEWS, LOADS, TABLE, x, y) == pytest.approx(exact(x, y), rel=1e-12)


def test_bilinear_is_not_symmetric_in_its_axes():
    print("axes swapped give another value")
    swapped = [list(row) for row in zip(*TABLE)]
    assert bilinear(LOADS, SLEWS, swapped, 0.005, 0.2) == pytest.approx(exact(0.2, 0.005))
    assert bilinear(SLEWS, LOADS, TABLE, 0.2, 0.005) != pytest.approx(exact(0.005, 0.2))


def test_bilinear_rejects_a_wrong_shape():
    with pytest.raises(ValueError, match="shape"):
        bilinear(SLEWS, LOADS[:2], TABLE, 0.2, 0.005)


def test_misses_at_the_bound():
    print("5 % or 2 ps, the larger, just inside and just past")
    assert not misses(100.0, 104.99, 5, 2)
    assert misses(100.0, 105.01, 5, 2)
    assert not misses(10.0, 11.99, 5, 2)
    assert misses(10.0, 12.01, 5, 2)
    assert misses(10.0, 7.99, 5, 2)
