# Pin capacitance second-simulation tests

from pathlib import Path

import pytest

from worstarc.checks import pin_load
from worstarc.checks.pin_load import PinLoadError
from worstarc.kit import kitlib

ROOT = Path(__file__).parent.parent
SAMPLE = ROOT / "lib" / "sample" / "worstarc_sg13g2_typ_1p20V_25C_sg13g2_inv_1.lib"
CASES = Path(__file__).parent / "cases" / "liberty"
TYPICAL = kitlib.CORNERS["typ_1p20V_25C"]


def swapped(text):
    return (text.replace("rise_capacitance :", "held :").replace("fall_capacitance :", "rise_capacitance :")
            .replace("held :", "fall_capacitance :"))


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_just_past_and_inside_the_bound(sign):
    print(f"an edge {sign * 2.01:+} % off fails, {sign * 1.99:+} % passes")
    simulated = {"rise": 3.0e-15, "fall": 2.9e-15}
    past = {"rise": 3.0e-15 * (1 + sign * 0.0201), "fall": 2.9e-15}
    inside = {"rise": 3.0e-15 * (1 + sign * 0.0199), "fall": 2.9e-15}
    assert pin_load.compare("typ_1p20V_25C", past, simulated)[1]
    assert not pin_load.compare("typ_1p20V_25C", inside, simulated)[1]


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_swapped_edges_fail_in_both_orders(larger):
    print(f"the fresh run gives {larger} 1.5 % more; the library in that order passes, swapped fails")
    smaller = "fall" if larger == "rise" else "rise"
    simulated = {larger: 3.045e-15, smaller: 3.0e-15}
    kept = {larger: 3.05e-15, smaller: 3.01e-15}
    assert not pin_load.compare("typ_1p20V_25C", kept, simulated)[1]
    failures = pin_load.compare("typ_1p20V_25C", {larger: kept[smaller], smaller: kept[larger]}, simulated)[1]
    assert any("swapped" in failure for failure in failures)


def test_order_within_the_floor_is_not_judged():
    print("fresh edges 0.3 % apart: the written order is free")
    simulated = {"rise": 3.009e-15, "fall": 3.0e-15}
    assert not pin_load.compare("typ_1p20V_25C", {"rise": 3.0e-15, "fall": 3.01e-15}, simulated)[1]


def test_written_capacitance_of_the_sample():
    found = pin_load.written_capacitance(SAMPLE)
    assert 2e-15 < found["fall"] < found["rise"] < 4e-15


def test_missing_pin_and_garbled_library_fail(tmp_path):
    print("a cell without the pin, and a truncated library, are errors")
    with pytest.raises(PinLoadError, match="has 0 pins Z"):
        pin_load.written_capacitance(SAMPLE, pin_name="Z")
    with pytest.raises(PinLoadError, match="truncated.lib"):
        pin_load.written_capacitance(CASES / "truncated.lib")
    with pytest.raises(PinLoadError, match="0 cells sg13g2_nand2_1"):
        pin_load.written_capacitance(SAMPLE, cell_name="sg13g2_nand2_1")


def test_fresh_run_passes_the_sample_and_fails_it_swapped(tmp_path):
    print("inv_1 driving inv_1 at typ against the committed sample library, then with rise and fall swapped")
    simulated = pin_load.simulate(TYPICAL, SAMPLE, tmp_path / "run")
    written = pin_load.written_capacitance(SAMPLE)
    rows, failures = pin_load.compare(TYPICAL.name, written, simulated)
    for row in rows:
        print(f"  {row.edge}: written {row.written * 1e15:.4f} fF, ngspice {row.simulated * 1e15:.4f} fF")
    assert not failures
    other = tmp_path / "swapped.lib"
    other.write_text(swapped(SAMPLE.read_text()))
    assert pin_load.compare(TYPICAL.name, pin_load.written_capacitance(other), simulated)[1]
    for factor in (2.0, 0.5):
        scaled = {edge: value * factor for edge, value in written.items()}
        assert len(pin_load.compare(TYPICAL.name, scaled, simulated)[1]) == 2


@pytest.mark.parametrize("line, message", [
    ("slew_ns = 0.174", "slew_ns 0.174 is not the slew at which the build measures sg13g2_inv_1 A at the nominal "
                        "corner, 0.13 ns"),
    ("load_pf = 0.039", "load_pf 0.039 is not the load at which the build measures sg13g2_inv_1 A, 0.0096 pF"),
])
def test_a_case_off_the_build_point_fails(tmp_path, monkeypatch, line, message):
    print(f"the pin load case with {line} is not at the point where the build measures the capacitance")
    case = ROOT / pin_load.CASE
    key = line.split(" =")[0]
    text = "\n".join(line if row.startswith(key) else row for row in case.read_text().splitlines())
    moved = tmp_path / "receiver.toml"
    moved.write_text(text.replace('verilog = "receiver.v"', f'verilog = "{case.parent / "receiver.v"}"') + "\n")
    monkeypatch.setattr(pin_load, "CASE", moved)
    with pytest.raises(PinLoadError, match=message):
        pin_load.simulate(TYPICAL, SAMPLE, tmp_path / "run")


def test_missing_library_fails_the_run(tmp_path):
    assert pin_load.run({"typ_1p20V_25C": tmp_path / "absent.lib"}, tmp_path, log=lambda line: None) == 1
    assert "absent.lib" in (tmp_path / "reports" / "pin_load.md").read_text()
