# CCS playback

import re
from dataclasses import replace

import numpy
import pytest

from worstarc.kit import kitlib
from worstarc.characterise.liberty_reader import Units
from worstarc.playback.driver import Vector
from worstarc.playback.run import (Group, PlaybackError, Result, bound, library_groups, listed_vectors, play, range_ratio,
                               ratio, voltage_difference)
from worstarc.playback.solver import PwlCurrent, Solver, SolverError

CORNER = "typ_1p20V_25C"
VDD = 1.2
PS = 1e-12
FF = 1e-15
SLEWS = [0.01, 0.08, 0.4]                 # ns
LOADS = [0.002, 0.007, 0.02]              # pF
UNITS = Units(time=1e-9, current=1e-3, capacitance=1e-12, vdd=VDD)


@pytest.fixture(scope="module")
def header():
    return kitlib.header(CORNER)


# made-up groups

def triangle(slew, load, sign):
    """A triangle of current carrying exactly load * VDD, positive into the load when sign is 1."""
    start = 2 * PS + 30 * PS * slew
    width = 10 * PS + 1.5 * PS * load / FF
    peak = 2 * load * VDD / width
    return Vector(slew, load, (start, start + 0.3 * width, start + width), (0.0, sign * peak, 0.0))


def group(edge, sign, pin_capacitance=0.0):
    vectors = [triangle(slew, load * UNITS.capacitance, sign) for slew in SLEWS for load in LOADS]
    tables = numpy.full((len(SLEWS), len(LOADS)), 0.05)
    return Group("cell_a/A->Y", "cell_a", "Y", "A", "combinational", "", edge, SLEWS, LOADS, tables, tables,
                 vectors, pin_capacitance)


def spice_rise(start, duration):
    """A made-up ngspice output: a straight rise sampled every 0.1 ps, times from the input's crossing."""
    times = numpy.arange(-20 * PS, 200 * PS, 0.1 * PS)
    return times, VDD * numpy.clip((times - start) / duration, 0.0, 1.0)


# playback on a lumped load

def test_wrong_sign_playback_reports_voltage_difference(header):
    print("fall currents given as a rise group into 5 fF")
    played = play(group("rise", -1.0), 0.05, 0.005, UNITS, header, False, "case wrong_sign")
    print(f"  problem: {played.problem}")
    assert played.problem and played.delay is None and played.slew is None

    # compare against a made-up ngspice rise. The played node must stay at its rail, so the
    # difference is the swing less the 2 % margins.
    times, volts = spice_rise(10 * PS, 40 * PS)
    difference = voltage_difference(times, volts, played, VDD, True)
    print(f"  voltage difference {difference:.2f} % of VDD, played node from {played.volts.min():.4f} "
          f"to {played.volts.max():.4f} V")
    assert 96.0 <= difference <= 100.0


def test_right_sign_playback_crosses(header):
    played = play(group("rise", 1.0), 0.05, 0.005, UNITS, header, False, "case right_sign")
    print(f"rise group into 5 fF: delay {played.delay / PS:.3f} ps, slew {played.slew / PS:.3f} ps, "
          f"{played.steps} steps")
    assert not played.problem
    assert 0 < played.delay < 100 * PS and 0 < played.slew < 100 * PS


def test_pin_capacitance_is_part_of_the_load(header):
    plain = play(group("rise", 1.0), 0.05, 0.005, UNITS, header, False, "case plain")
    owned = play(group("rise", 1.0, pin_capacitance=1.5 * FF), 0.05, 0.005, UNITS, header, False, "case owned")
    print(f"5 fF with and without 1.5 fF of it in the pin: {plain.delay / PS:.4f} and {owned.delay / PS:.4f} ps")
    assert owned.delay == pytest.approx(plain.delay, abs=1e-3 * PS)
    assert owned.slew == pytest.approx(plain.slew, abs=1e-3 * PS)

    # refuse a load below the pin's own capacitance
    with pytest.raises(PlaybackError, match="^case small: the load 0.001 is below the pin's own capacitance"):
        play(group("rise", 1.0, pin_capacitance=1.5 * FF), 0.05, 0.001, UNITS, header, False, "case small")


# results of a default group over two states

FAST = (52 * PS, 100 * PS)      # delay and slew of the faster state
SLOW = (60 * PS, 140 * PS)


def result(**changes):
    """A default group's result over the two states, folded as run_case does, with CCS and NLDM
    on the slowest state."""
    slews = (FAST[1], SLOW[1])
    base = Result(f"{CORNER}/cell_a/A->Y/rise/1", CORNER, "cell_a", "cell_a/A->Y", "combinational", "rise",
                  0.05, 0.005, 2, SLOW[0], SLOW[1], min(slews), max(slews), SLOW[0], SLOW[1],
                  ccs_delay=SLOW[0], ccs_slew=SLOW[1])
    return replace(base, **changes)


def with_ccs(delay, slew, **changes):
    # put NLDM on the CCS figures so that only CCS against ngspice is judged
    return result(ccs_delay=delay, ccs_slew=slew, nldm_delay=delay, nldm_slew=slew, **changes)


def test_slew_inside_the_state_range_passes():
    for slew in (FAST[1], 120 * PS, SLOW[1]):
        found = with_ccs(SLOW[0], slew)
        print(f"CCS slew {slew / PS:g} ps in {FAST[1] / PS:g} to {SLOW[1] / PS:g} ps: worst {found.worst}")
        assert found.ratios["ccs_spice_slew"] == 0.0
        assert found.passed


@pytest.mark.parametrize("end, sign", [(FAST[1], -1), (SLOW[1], 1)], ids=["below", "above"])
def test_slew_outside_the_state_range(end, sign):
    for share, passes in ((0.98, True), (1.02, False)):
        slew = end + sign * share * bound(end)
        found = with_ccs(SLOW[0], slew)
        print(f"CCS slew {slew / PS:.3f} ps: {found.worst[0]} {found.worst[1]:.4f}, "
              f"{'pass' if found.passed else 'miss'}")
        assert found.ratios["ccs_spice_slew"] == pytest.approx(share)
        assert found.passed is passes
        if not passes:
            assert found.worst[0] == "ccs_spice_slew"


def test_delay_is_held_to_the_slowest_state():
    fast = with_ccs(FAST[0], SLOW[1])
    print(f"CCS delay on the faster state: {fast.worst[0]} at {fast.worst[1]:.3f} of the bound")
    assert fast.worst[0] == "ccs_spice_delay"
    assert fast.worst[1] == pytest.approx((SLOW[0] - FAST[0]) / bound(SLOW[0]))
    assert not fast.passed
    assert with_ccs(SLOW[0] + 0.98 * bound(SLOW[0]), SLOW[1]).passed


def test_range_ends_in_either_order():
    for value in (90 * PS, 120 * PS, 150 * PS):
        forward = range_ratio(value, FAST[1], SLOW[1])
        backward = range_ratio(value, SLOW[1], FAST[1])
        print(f"{value / PS:g} ps against the range both ways: {forward:.4f} and {backward:.4f}")
        assert forward == backward
    for slew in (90 * PS, 150 * PS):
        ordered = with_ccs(SLOW[0], slew)
        swapped = with_ccs(SLOW[0], slew, spice_slew_low=SLOW[1], spice_slew_high=FAST[1])
        assert swapped.ratios == ordered.ratios and swapped.worst == ordered.worst


def test_worst_in_either_order():
    # raise one gated ratio above the other, then the other above the one
    small, large = SLOW[1] * 1.02, SLOW[1] * 1.045
    delay_first = result(ccs_delay=SLOW[0] + 0.9 * bound(SLOW[0]), nldm_slew=small)
    slew_first = result(ccs_delay=SLOW[0] + 0.4 * bound(SLOW[0]), nldm_slew=large)
    for found, expected, value in ((delay_first, "ccs_spice_delay", 0.9),
                                   (slew_first, "ccs_nldm_slew", ratio(SLOW[1], large))):
        name, worst = found.worst
        print(f"worst {name} at {worst:.3f}")
        assert name == expected and worst == pytest.approx(value, rel=1e-9)
        assert found.passed

    # place CCS between NLDM and ngspice, which lie 8 % apart, since only CCS is gated for vectors
    off = result(nldm_delay=1.08 * SLOW[0], ccs_delay=1.04 * SLOW[0])
    assert off.ratios["nldm_spice_delay"] > 1 and "nldm_spice_delay" not in off.gated and off.passed


# bound

@pytest.mark.parametrize("reference, errors", [
    (100 * PS, (4.99 * PS, 5.01 * PS)),
    (10 * PS, (1.99 * PS, 2.01 * PS)),
], ids=["percent", "floor"])
def test_bound_edges(reference, errors):
    inside, outside = errors
    for sign in (1, -1):
        assert ratio(reference + sign * inside, reference) < 1 < ratio(reference + sign * outside, reference)
        for error, passes in ((inside, True), (outside, False)):
            value = reference + sign * error
            found = result(spice_delay=reference, nldm_delay=reference, ccs_delay=value)
            print(f"CCS delay {value / PS:.2f} ps against {reference / PS:g} ps: "
                  f"{found.worst[1]:.4f} of the bound, {'pass' if found.passed else 'miss'}")
            assert found.passed is passes
    assert bound(reference) == pytest.approx(max(0.05 * reference, 2 * PS), rel=1e-9, abs=0)


def test_disable_arc_is_gated_on_its_tables():
    reference = 100 * PS
    disable = result(kind="three_state_disable", ccs_delay=None, ccs_slew=None, spice_delay=reference,
                     nldm_delay=reference + 4.99 * PS)
    print(f"disable arc: gated {sorted(disable.gated)}, worst {disable.worst}")
    assert set(disable.gated) == {"nldm_spice_delay", "nldm_spice_slew"}
    assert disable.worst[0] == "nldm_spice_delay" and disable.passed
    assert not replace(disable, nldm_delay=reference + 5.01 * PS).passed
    assert not replace(disable, nldm_slew=SLOW[1] + 1.01 * bound(SLOW[1])).passed


# library reading

LIBERTY = """library (madeup) {
  time_unit : "1ns";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.2;
  cell (cell_z) {
    pin (Z) {
      direction : output;
      three_state : "!EN";
      rise_capacitance : 0.0015;
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.01, 0.4");
          index_2 ("0.002, 0.02");
          values ("0.02, 0.05", "0.03, 0.06");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.4");
          index_2 ("0.002, 0.02");
          values ("0.01, 0.07", "0.02, 0.08");
        }
        output_current_rise () {
VECTORS        }
      }
    }
  }
}
"""


def vector_text(slew, load):
    return (f"          vector (ccs_template) {{\n"
            f"            reference_time : 0.005;\n"
            f'            index_1 ("{slew}");\n'
            f'            index_2 ("{load}");\n'
            f'            index_3 ("0.006, 0.01, 0.02");\n'
            f'            values ("0, 0.3, 0");\n'
            f"          }}\n")


def liberty_text():
    vectors = "".join(vector_text(slew, load) for slew in (0.01, 0.4) for load in (0.002, 0.02))
    return LIBERTY.replace("VECTORS", vectors)


def test_library_groups_reads_vectors_in_si_units(tmp_path):
    path = tmp_path / "madeup.lib"
    path.write_text(liberty_text())
    groups, units = library_groups(path)
    assert units == Units(1e-9, 1e-3, 1e-12, 1.2)
    found = groups[("cell_z", "Z", "A", "combinational", "", "rise")]
    first = found.vectors[0]
    print(f"{found.name}: {len(found.vectors)} vectors, first at {first.load / FF:g} fF from "
          f"{first.times[0] / PS:g} ps, pin {found.pin_capacitance / FF:g} fF")
    assert len(found.vectors) == 4
    assert first.slew == 0.01 and first.load == pytest.approx(2 * FF, rel=1e-9, abs=0)
    assert first.times == pytest.approx((1 * PS, 5 * PS, 15 * PS), rel=1e-9, abs=0)
    assert first.currents == pytest.approx((0.0, 0.3e-3, 0.0), rel=1e-9, abs=0)
    assert found.pin_capacitance == pytest.approx(1.5 * FF, rel=1e-9, abs=0)


def test_library_groups_fail_on_missing_file(tmp_path):
    path = tmp_path / "nokit.lib"
    with pytest.raises(PlaybackError, match=f"^{re.escape(str(path))}: cannot read"):
        library_groups(path)


def test_library_groups_fail_on_garbled_liberty(tmp_path):
    path = tmp_path / "madeup.lib"
    path.write_text(liberty_text()[:400])
    with pytest.raises(PlaybackError, match=f"^{re.escape(str(path))}: cannot parse") as caught:
        library_groups(path)
    print(caught.value)


# pending rows that leave vectors out

def test_listed_vectors_by_corner_cell_and_arc(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# vectors left out\n"
                    "own:ccs:sg13g2_xor2_1/typ_1p20V_25C/B->X  the B edge dips below its rail\n"
                    "\n"
                    "own:ccs:sg13g2_ebufn_2/typ_1p20V_25C/TE_B->Z(three_state_enable)  enable current is noisy\n")
    found = listed_vectors(path)
    print(found)
    assert found == {CORNER: {"sg13g2_xor2_1": {"B->X": f"{path}:2"},
                              "sg13g2_ebufn_2": {"TE_B->Z(three_state_enable)": f"{path}:4"}}}


def test_listed_vectors_fail_on_garbled_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("own:ccs:sg13g2_xor2_1/typ_1p20V_25C/B->X  reason text\nnot a key at all\n")
    with pytest.raises(PlaybackError, match=f"^{re.escape(str(path))}:2: key 'not'"):
        listed_vectors(path)


# driver pin capacitance in the solver

def test_pin_capacitance_charges_with_the_external_capacitor():
    amps, external, pin = 50e-6, 10 * FF, 5 * FF
    source = PwlCurrent([(0.0, amps), (20 * PS, amps), (21 * PS, 0.0)], "case pin")
    run = Solver([[0.0]], [[external]], VDD, "case pin", pin_capacitance=pin).run(source, step=0.1 * PS)
    middle = run.at([10 * PS])[0, 0]
    print(f"50 uA into 10 fF and 5 fF of pin: {middle * 1e3:.4f} mV at 10 ps, {run.volts[-1, 0] * 1e3:.4f} mV "
          f"at the end")
    assert middle == pytest.approx(amps * 10 * PS / (external + pin), rel=1e-9, abs=0)
    assert run.volts[-1, 0] == pytest.approx(amps * 20.5 * PS / (external + pin), rel=1e-9, abs=0)


def test_negative_pin_capacitance_fails():
    with pytest.raises(SolverError, match="^case pin: the driver pin's capacitance must be zero or positive"):
        Solver([[0.0]], [[10 * FF]], VDD, "case pin", pin_capacitance=-1 * FF)


# a case that cannot run among cases that do

SAMPLE = "lib/sample/worstarc_sg13g2_typ_1p20V_25C_sg13g2_inv_1.lib"


def middle_case(name, edge, slews, loads, slew_interval, load_interval):
    slew = (slews[slew_interval] + slews[slew_interval + 1]) / 2
    load = (loads[load_interval] + loads[load_interval + 1]) / 2
    return "\n".join(["[[case]]", f'name = "{CORNER}/sg13g2_inv_1/A->Y/{edge}/{name}"', f'corner = "{CORNER}"',
                      'cell = "sg13g2_inv_1"', 'pin = "Y"', 'related = "A"', 'timing_type = "combinational"',
                      'when = ""', f'edge = "{edge}"', f"slew = {slew!r}", f"load = {load!r}", ""])


def test_a_case_that_cannot_run_is_a_miss_and_the_run_goes_on(tmp_path, monkeypatch):
    import shutil
    from worstarc import cli
    from worstarc.kit.ngspice import SpiceError
    from worstarc.playback import run

    # the sample library as the build's, and one case of each edge that together reach both last intervals
    folder = tmp_path / "build" / "lib" / CORNER
    folder.mkdir(parents=True)
    shutil.copy(SAMPLE, folder / f"worstarc_sg13g2_{CORNER}.lib")
    groups, _ = library_groups(SAMPLE)
    rise = groups[("sg13g2_inv_1", "Y", "A", "combinational", "", "rise")]
    fall = groups[("sg13g2_inv_1", "Y", "A", "combinational", "", "fall")]
    cases = tmp_path / "cases.toml"
    cases.write_text("seed = 1\n\n" + middle_case("passes", "rise", rise.slews, rise.loads, len(rise.slews) - 2, 1)
                     + "\n" + middle_case("fails", "fall", fall.slews, fall.loads, 1, len(fall.loads) - 2))

    # ngspice stops on the fall case alone
    states = run.member_states

    def failing(job, group):
        if group.edge == "fall":
            raise SpiceError("sg13g2_inv_1 at typ_1p20V_25C: ngspice exited (a deliberate failure of this test)")
        return states(job, group)
    monkeypatch.setattr(run, "member_states", failing)
    print(f"playing back {cases} with the fall case made to fail")
    status = cli.main(["--build", str(tmp_path / "build"), "playback", "--corner", CORNER, "--cases", str(cases),
                       "--jobs", "1"])

    # both cases are reported, the failure with its reason, and the run fails
    reports = tmp_path / "build" / "reports"
    rows = {row.split(",")[0]: row for row in (reports / "playback.csv").read_text().splitlines()[1:]}
    for name, row in rows.items():
        print(f"  {name}: {row.rsplit(',', 1)[1]}")
    assert status == 1
    assert rows[f"{CORNER}/sg13g2_inv_1/A->Y/rise/passes"].endswith(",pass")
    assert rows[f"{CORNER}/sg13g2_inv_1/A->Y/fall/fails"].endswith(",miss")
    page = (reports / "playback.md").read_text()
    assert "Misses: 1 of 2." in page
    assert "fall/fails" in page and "cannot run: sg13g2_inv_1 at typ_1p20V_25C: ngspice exited" in page
