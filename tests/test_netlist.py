# Netlist reader tests

import math
import os
import re
from pathlib import Path

import pytest

from worstarc.kit.netlist import NetlistError, kit_paths, read_cdl, read_cell, read_spice, subckt_text

CASES = Path(__file__).parent / "cases" / "netlists"
CDL, SPICE = kit_paths(os.environ.get("PDK_ROOT", "/opt/pdk"))

KIT_CELLS = {
    "sg13g2_inv_1": (["Y", "A", "VDD", "VSS"], ["A"], ["Y"], 2),
    "sg13g2_a21oi_1": (["Y", "A1", "A2", "B1", "VDD", "VSS"], ["A1", "A2", "B1"], ["Y"], 6),
    "sg13g2_xor2_1": (["X", "A", "B", "VDD", "VSS"], ["A", "B"], ["X"], 10),
}


def same_device(written, original):
    assert (written.drain, written.gate, written.source, written.bulk) == \
        (original.drain, original.gate, original.source, original.bulk)
    assert written.model == original.model
    assert written.kind == original.kind
    assert math.isclose(written.w, original.w, rel_tol=1e-9)
    assert math.isclose(written.l, original.l, rel_tol=1e-9)
    assert written.ng == original.ng


def write_back(cell, tmp_path):
    text = subckt_text(cell)
    path = tmp_path / f"{cell.name}.spice"
    path.write_text(text)
    return text, path


def expect_error(call, *fragments):
    with pytest.raises(NetlistError) as caught:
        call()
    message = str(caught.value)
    print(message)
    for fragment in fragments:
        assert fragment in message
    return message


def line_of(path, text):
    # find the line a fault was placed on
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if text in line:
            return number
    raise AssertionError(f"{path} has no line containing '{text}'")


# kit cells

@pytest.mark.parametrize("name", sorted(KIT_CELLS))
def test_kit_cell_pins_and_devices(name):
    ports, inputs, outputs, count = KIT_CELLS[name]
    print(f"reading {name} from {CDL} and {SPICE}")
    cell = read_cell(name, CDL, SPICE)
    assert cell.ports == ports
    assert cell.inputs == inputs
    assert cell.outputs == outputs
    assert cell.directions["VDD"] == cell.directions["VSS"] == "inout"
    assert (cell.power, cell.ground) == ("VDD", "VSS")
    assert len(cell.devices) == count
    assert sum(d.kind == "nmos" for d in cell.devices) == count // 2
    assert all(d.m == 1 for d in cell.devices)


@pytest.mark.parametrize("name", sorted(KIT_CELLS))
def test_kit_cell_written_back_matches(name, tmp_path):
    cell = read_cell(name, CDL, SPICE)
    text, path = write_back(cell, tmp_path)
    print(text)
    assert not any(re.search(r"(^|\s)m=", line, re.I) for line in text.splitlines())

    # compare device by device with both kit views
    ports, written = read_spice(path, name)
    _, kit = read_spice(SPICE, name)
    _, _, schematic, _ = read_cdl(CDL, name)
    assert ports == cell.ports
    assert [d.name for _, d in written] == [d.name for _, d in kit]
    schematic = {d.name: d for _, d in schematic}
    for (_, mine), (_, theirs) in zip(written, kit):
        same_device(mine, theirs)
        same_device(mine, schematic[mine.name])
        assert mine.m == 1


def test_multiplied_device_written_as_instances(tmp_path):
    cell = read_cell("inv_m2", CASES / "good.cdl", CASES / "good.spice")
    assert [(d.name, d.m) for d in cell.devices] == [("N0", 2), ("P0", 1)]

    text, path = write_back(cell, tmp_path)
    print(text)
    assert not any(re.search(r"(^|\s)m=", line, re.I) for line in text.splitlines())
    _, written = read_spice(path, "inv_m2")
    names = [d.name for _, d in written]
    assert names == ["N0_0", "N0_1", "P0"]
    for _, device in written:
        original = cell.devices[0] if device.name.startswith("N0") else cell.devices[1]
        same_device(device, original)
        assert device.m == 1


def test_continuation_line_is_joined():
    _, devices = read_spice(CASES / "good.spice", "inv_m2")
    number, device = devices[0]
    assert number == 4
    assert dict(device.params)["ad"] == "2.516e-13"
    assert device.m == 2


# garbled input

def test_truncated_subcircuit_at_end_of_file():
    path = CASES / "truncated.spice"
    last = len(path.read_text().splitlines())
    expect_error(lambda: read_spice(path, "buf_last"), f"{path}:{last}:", "no .ends")


def test_truncated_subcircuit_before_next():
    path = CASES / "truncated.spice"
    number = line_of(path, ".subckt buf_last")
    expect_error(lambda: read_spice(path, "inv_m2"), f"{path}:{number}:", ".ends")


def test_unknown_device_model():
    path = CASES / "unknown_model.spice"
    number = line_of(path, "sg13_hv_nmos")
    expect_error(lambda: read_cell("inv_m2", CASES / "good.cdl", path),
                 f"{path}:{number}:", "sg13_hv_nmos")


def test_missing_file(tmp_path):
    path = tmp_path / "absent.cdl"
    expect_error(lambda: read_cell("inv_m2", path, CASES / "good.spice"), str(path))
    expect_error(lambda: read_cell("inv_m2", CASES / "good.cdl", path), str(path))


def test_missing_subcircuit():
    path = CASES / "good.spice"
    expect_error(lambda: read_spice(path, "nand9"), str(path), "nand9")


def test_pin_in_cdl_only():
    cdl, spice = CASES / "extra_pin.cdl", CASES / "good.spice"
    number = line_of(spice, ".subckt inv_m2")
    expect_error(lambda: read_cell("inv_m2", cdl, spice), f"{spice}:{number}:", "EN", str(cdl))


def test_pin_in_spice_only():
    cdl, spice = CASES / "good.cdl", CASES / "extra_pin.spice"
    number = line_of(cdl, ".SUBCKT inv_m2")
    expect_error(lambda: read_cell("inv_m2", cdl, spice), f"{cdl}:{number}:", "EN", str(spice))


def test_device_in_cdl_only():
    cdl, spice = CASES / "extra_device.cdl", CASES / "good.spice"
    number = line_of(cdl, "MP1")
    expect_error(lambda: read_cell("inv_m2", cdl, spice), f"{cdl}:{number}:", "P1")


def test_device_in_spice_only():
    cdl, spice = CASES / "good.cdl", CASES / "extra_device.spice"
    number = line_of(spice, "XN1")
    expect_error(lambda: read_cell("inv_m2", cdl, spice), f"{spice}:{number}:", "N1")


def test_width_differs_between_views():
    cdl, spice = CASES / "good.cdl", CASES / "wide.spice"
    number = line_of(spice, "XP0")
    expect_error(lambda: read_cell("inv_m2", cdl, spice), f"{spice}:{number}:", "P0", " w ",
                 f"{cdl}:{line_of(cdl, 'MP0')}")


def test_missing_pininfo():
    cdl = CASES / "no_pininfo.cdl"
    number = line_of(cdl, ".SUBCKT inv_m2")
    expect_error(lambda: read_cell("inv_m2", cdl, CASES / "good.spice"),
                 f"{cdl}:{number}:", "PININFO")


def test_duplicate_device_name():
    spice = CASES / "duplicate_device.spice"
    number = max(n for n, line in enumerate(spice.read_text().splitlines(), 1)
                 if line.startswith("XN0"))
    expect_error(lambda: read_cell("inv_m2", CASES / "good.cdl", spice),
                 f"{spice}:{number}:", "N0")
