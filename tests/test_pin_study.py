# Pin capacitance study tests

import pytest

from worstarc.checks import pin_study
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
