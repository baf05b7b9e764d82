# Pin capacitance study tests

import numpy
import pytest

from worstarc.checks import pin_study
from worstarc.kit import kitlib
from worstarc.checks.pin_study import StudyError

LIBRARY = """library (l) {
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.00375;
      rise_capacitance : 0.00375;
      fall_capacitance : 0.00375;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.3;
    }
  }
}
"""


def values(rise, fall):
    return {"sg13g2_inv_1": {"A": {"rise": {"slew": rise, "settled": 3.75},
                                   "fall": {"slew": fall, "settled": 3.75}}}}


def test_rewrite_takes_each_edge_and_their_mean():
    print("slew 2.95 fF rise and 2.88 fF fall into pF, capacitance their mean")
    text = pin_study.with_definition(LIBRARY, values(2.95, 2.88), "slew", "case")
    assert "rise_capacitance : 0.00295;" in text
    assert "fall_capacitance : 0.00288;" in text
    assert "      capacitance : 0.002915;" in text
    assert "max_capacitance : 0.3;" in text


def test_rewrite_without_a_measured_pin_fails():
    print("a library pin that the study did not measure is an error with its line")
    with pytest.raises(StudyError, match="case:5: no measured capacitance of sg13g2_inv_1/A"):
        pin_study.with_definition(LIBRARY, {"sg13g2_inv_1": {}}, "slew", "case")


def test_rewrite_of_a_library_without_the_pin_fails():
    print("a measured pin that the library lacks is an error")
    measured = values(2.95, 2.88)
    measured["sg13g2_inv_1"]["B"] = measured["sg13g2_inv_1"]["A"]
    with pytest.raises(StudyError, match="no input pin capacitance"):
        pin_study.with_definition(LIBRARY, measured, "slew", "case")


# the four definitions

VDD = 1.2


@pytest.fixture(scope="module")
def header():
    return kitlib.header("typ_1p20V_25C")


def capacitor_waves(capacitance, rising, extra=0.0, start=10e-12, ramp=20e-12):
    """A 20 ps ramp from 10 ps into a linear capacitor, plus extra A drawn from mid-ramp (20 ps) to
    130 ps, as a Miller current would be; ngspice's sign, into the source."""
    time = numpy.linspace(0, 2e-9, 20001)
    fraction = numpy.clip((time - start) / ramp, 0, 1)
    vin = VDD * (fraction if rising else 1 - fraction)
    current = capacitance * numpy.gradient(vin, time)
    late = (time >= 20e-12) & (time < 130e-12)
    current = current + numpy.where(late, extra if rising else -extra, 0.0)
    return {"time": time, "vin": vin, "iin": -current}


SHORT_AT_START = pytest.mark.xfail(strict=True, reason="1.995 fF against 2 fF within 0.2 %: the stimulus's "
                                                       "numpy.gradient puts half a sample of charge before the ramp")


@pytest.mark.parametrize("name", [
    "settled",
    pytest.param("ramp", marks=SHORT_AT_START),
    "slew",
    pytest.param("delay", marks=SHORT_AT_START),
])
@pytest.mark.parametrize("rising", [True, False])
def test_definitions_of_a_linear_capacitor_agree(header, rising, name):
    print(f"2 fF on a {'rising' if rising else 'falling'} ramp: the {name} definition gives 2 fF")
    found = pin_study.pin_capacitances(capacitor_waves(2e-15, rising), VDD, header, rising, 10e-12, 30e-12)
    print(f"  {found[name] * 1e15:.5f} fF")
    assert found[name] == pytest.approx(2e-15, rel=2e-3, abs=0)


def test_every_definition_is_checked():
    assert pin_study.PIN_DEFINITIONS == ("settled", "ramp", "slew", "delay")


@pytest.mark.parametrize("rising", [True, False])
def test_definitions_of_a_late_current_against_their_closed_forms(header, rising):
    print("2 fF and 1 uA from mid-ramp (20 ps) to 130 ps: to settling 2 fF + 110 aC / 1.2 V; over the "
          "ramp 2 fF + 10 aC / 1.2 V; between 20 % (14 ps) and 80 % (26 ps) 2 fF + 6 aC / 0.72 V; to the "
          "delay threshold at 20 ps 2 fF")
    found = pin_study.pin_capacitances(capacitor_waves(2e-15, rising, extra=1e-6), VDD, header, rising,
                                       10e-12, 30e-12)
    assert found["settled"] == pytest.approx(2e-15 + 110e-18 / VDD, rel=3e-3, abs=0)
    assert found["ramp"] == pytest.approx(2e-15 + 10e-18 / VDD, rel=3e-3, abs=0)
    assert found["slew"] == pytest.approx(2e-15 + 6e-18 / (0.6 * VDD), rel=3e-3, abs=0)
    assert found["delay"] == pytest.approx(2e-15, rel=3e-3, abs=0)


def test_definitions_need_the_ramp_inside_the_run(header):
    print("a ramp end past the run is an error")
    with pytest.raises(StudyError, match="not inside the run"):
        pin_study.pin_capacitances(capacitor_waves(2e-15, True), VDD, header, True, 10e-12, 3e-9)


def test_definitions_need_every_input_crossing(header):
    print("an input that stops at 70 % has no upper slew threshold")
    waves = capacitor_waves(2e-15, True)
    waves["vin"] = numpy.minimum(waves["vin"], 0.7 * VDD)
    with pytest.raises(StudyError, match="never crosses 0.96 V rising"):
        pin_study.pin_capacitances(waves, VDD, header, True, 10e-12, 30e-12)
