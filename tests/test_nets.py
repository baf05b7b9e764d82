# RC net view tests

from pathlib import Path

import numpy
import pytest

from worstarc.kit import nets
from worstarc.checks import paths

NETS = Path(__file__).parent / "cases" / "nets"
CASES = sorted(NETS.glob("*.toml"))


def spef_figures(text):
    """Nodes, total ohm and total fF of the single net in a SPEF section."""
    nodes, ohm, ff = set(), 0.0, 0.0
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("*"):
            current = words[0]
        elif current == "*CAP" and words:
            nodes.add(words[1])
            ff += float(words[2])
        elif current == "*RES" and words:
            nodes.update(words[1:3])
            ohm += float(words[3])
    return nodes, ohm, ff


def spice_figures(text):
    """Nodes, total ohm and total fF of the r and c elements in a SPICE block."""
    nodes, ohm, ff = set(), 0.0, 0.0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "rc":
            continue
        nodes.update(node for node in words[1:3] if node != "0")
        if words[0][0] == "r":
            ohm += float(words[3])
        else:
            assert words[3].endswith("f"), line
            ff += float(words[3][:-1])
    return nodes, ohm, ff


def matrix_figures(found):
    """Node count, total ohm and total fF of the net's matrices."""
    upper = numpy.triu(found.conductance, 1)
    ohm = sum(-1 / value for value in upper[upper != 0])
    return len(found.nodes), ohm, found.capacitance.trace() * 1e15


# agreement of the three views

def test_net_cases_include_the_2mm_ladder():
    print("listing the net cases")
    assert [case.stem for case in CASES] == ["bus_100um", "fanout_200um", "fanout_m1_1mm", "ladder_1mm",
                                             "ladder_200um", "ladder_2mm", "ladder_2mm_400ff", "metal1_1500um",
                                             "metal2_narrow_3mm", "pi_300um", "short"]


def test_far_load_of_a_ladder():
    print("placing a ladder's far_ff at its far end")
    plain = nets.read_net(NETS / "ladder_2mm.toml")
    loaded = nets.read_net(NETS / "ladder_2mm_400ff.toml")
    assert loaded.total_ff == pytest.approx(plain.total_ff + 400.0)
    found = nets.matrices(loaded)
    far = found.receivers[0]
    assert found.capacitance[far, far] * 1e15 == pytest.approx(plain.capacitors[-1][1] + 400.0)
    assert "far 0 400f" in nets.spice_subckt(loaded)


def test_far_load_only_on_a_ladder(tmp_path):
    print("refusing far_ff on a lumped net")
    path = tmp_path / "lumped_far.toml"
    path.write_text('kind = "lumped"\nohm = 15.0\nff = 3.0\nfar_ff = 2.0\n')
    with pytest.raises(nets.NetError, match=r"lumped_far.toml:4: unknown key 'far_ff' for a lumped net"):
        nets.read_net(path)


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.stem)
def test_views_agree(case):
    print(f"comparing the SPEF, SPICE and matrix views of {case.stem}")
    net = nets.read_net(case)
    spef = spef_figures(nets.spef_net(net, net.name, "driver", nets.receiver_names(net)))
    spice = spice_figures(nets.spice_subckt(net))
    count, ohm, ff = matrix_figures(nets.matrices(net))
    print(f"  {count} nodes, {ohm:.6g} ohm, {ff:.6g} fF")

    # compare node counts and totals
    assert len(spef[0]) == len(spice[0]) == count
    assert spef[1] == pytest.approx(ohm, rel=1e-5) and spice[1] == pytest.approx(ohm, rel=1e-5)
    assert spef[2] == pytest.approx(ff, rel=1e-5) and spice[2] == pytest.approx(ff, rel=1e-5)
    assert ohm == pytest.approx(net.total_ohm + net.receivers * net.pin_ohm)
    assert ff == pytest.approx(net.total_ff)


# matrices

def test_two_segment_ladder_matrices_by_hand(tmp_path):
    print("building the matrices of a 100 um ladder in two segments")
    case = tmp_path / "two.toml"
    case.write_text('kind = "ladder"\nlength_um = 100.0\nsegments = 2\nohm_per_um = 1.0\nff_per_um = 0.2\n')
    found = nets.matrices(nets.read_net(case))

    # expect 50 ohm segments, and 5, 10 and 5 fF at the nodes
    assert found.nodes == ["driver", "two:1", "far"]
    assert found.driver == 0 and found.receivers == [2]
    g = 1 / 50
    assert found.conductance == pytest.approx(numpy.array([[g, -g, 0], [-g, 2 * g, -g], [0, -g, g]]))
    assert found.capacitance == pytest.approx(numpy.diag([5e-15, 10e-15, 5e-15]), abs=1e-21)


def test_three_receivers_join_through_pin_ohm():
    print("building the matrices of the 200 um net with three receivers")
    net = nets.read_net(NETS / "fanout_200um.toml")
    assert net.receivers == 3
    assert nets.receiver_names(net) == ["far1", "far2", "far3"]
    found = nets.matrices(net)
    assert [found.nodes[index] for index in found.receivers] == ["far1", "far2", "far3"]

    # check each receiver hangs off the wire end through 20 ohm alone
    end = found.nodes.index("fanout_200um:4")
    for index in found.receivers:
        row = found.conductance[index]
        assert row[index] == pytest.approx(1 / 20.0) and row[end] == pytest.approx(-1 / 20.0)
        assert numpy.count_nonzero(row) == 2
        assert found.capacitance[index, index] == 0
    assert numpy.count_nonzero(found.conductance[end]) == 5


def test_subckt_ports():
    print("writing the subcircuit of the 200 um net with three receivers")
    text = nets.spice_subckt(nets.read_net(NETS / "fanout_200um.toml"))
    lines = text.splitlines()
    assert lines[0] == ".subckt fanout_200um driver far1 far2 far3"
    assert lines[-1] == ".ends fanout_200um"


@pytest.mark.parametrize("value, message", [
    ("2.5", "'receivers' must be a whole number, not 2.5"),
    ("-1", "'receivers' must be positive, not -1"),
    ('"3"', "'receivers' must be a number"),
])
def test_bad_receiver_count_fails(tmp_path, value, message):
    print(f"reading a net case with receivers = {value}")
    case = tmp_path / "bad.toml"
    case.write_text(f'kind = "lumped"\nohm = 15.0\nff = 3.0\npin_ohm = 20.0\nreceivers = {value}\n')
    with pytest.raises(nets.NetError) as caught:
        nets.read_net(case)
    assert str(caught.value).startswith(f"{case}:5: {message}")


# ngspice

def test_subckt_elmore_delays_match_the_matrices(tmp_path):
    print("driving the subcircuit of every net case through 1 kohm in ngspice")
    source_ohm, shortest = 1000.0, 4e-9
    for case in CASES:
        net = nets.read_net(case)
        found = nets.matrices(net)
        receivers = nets.receiver_names(net)

        # take the Elmore delay at each node as the driven conductance matrix solved against C times ones
        driven = found.conductance.copy()
        driven[found.driver, found.driver] += 1 / source_ohm
        elmore = numpy.linalg.solve(driven, found.capacitance @ numpy.ones(len(found.nodes)))

        # run long enough for the slowest node to settle, 10 of its Elmore delays
        stop = max(shortest, 10 * float(elmore.max()))

        # measure the area between the step and each receiver
        deck = "\n".join([
            f"* {net.name} step response",
            nets.spice_subckt(net).rstrip(),
            "vstep src 0 pwl(0 0 1e-12 1)",
            f"rsource src near {source_ohm:g}",
            f"x1 near {' '.join(receivers)} {net.name}",
        ]) + "\n"
        folder = tmp_path / net.name
        folder.mkdir()
        data, _ = paths.run_ngspice(lambda step: deck + paths.control_block(["src", *receivers], stop, step),
                                    stop, folder, net.name)
        time_axis, source = data[:, 0], data[:, 1]
        for column, index in enumerate(found.receivers, 2):
            measured = numpy.trapezoid(source - data[:, column], time_axis)
            print(f"  {net.name} {found.nodes[index]}: Elmore {elmore[index] * 1e12:.2f} ps from the matrices, "
                  f"{measured * 1e12:.2f} ps from ngspice")
            assert measured == pytest.approx(elmore[index], rel=0.01, abs=0.05e-12)
