# Linear solver check tests

from pathlib import Path

import numpy
import pytest

from worstarc.playback import linear
from worstarc.kit import nets
from worstarc.playback.linear import LinearCase, LinearError, NodeError
from worstarc.playback.solver import Run

NETS = Path(__file__).parent / "cases" / "nets"


def case(volts, net="short", vdd=1.2):
    return LinearCase(net, "typ_1p20V_25C", vdd, 2, 100, 1e-13, 1e-5,
                      [NodeError("driver", volts / 2, 1e-11), NodeError("far", volts, 2e-11)])


def test_pulse_moves_the_net_by_vdd():
    print("the drive pulse carries VDD times the net's capacitance")
    points = linear.pulse(1.08, 93e-15)
    times = numpy.array([moment for moment, _ in points])
    amps = numpy.array([value for _, value in points])
    charge = float(((amps[1:] + amps[:-1]) / 2 * numpy.diff(times)).sum())
    assert charge == pytest.approx(1.08 * 93e-15, rel=1e-12, abs=0)
    assert numpy.diff(times).min() > 0


@pytest.mark.parametrize("share, passed", [(0.00999, True), (0.01, True), (0.01001, False)])
def test_bound_is_one_percent_of_vdd(share, passed):
    print(f"judging a worst difference of {share:.3%} of VDD")
    assert case(share * 1.2).passed is passed
    assert case(share * 1.08, vdd=1.08).passed is passed


def test_worst_case_in_both_orders():
    print("picking the worst case from unequal values in both orders")
    small, large = case(0.002, "short"), case(0.005, "ladder_2mm")
    assert linear.worst_case([small, large]).net == "ladder_2mm"
    assert linear.worst_case([large, small]).net == "ladder_2mm"
    with pytest.raises(LinearError, match="no solver case"):
        linear.worst_case([])


def test_worst_node_in_both_orders():
    print("picking the worst node of a case in both orders")
    found = case(0.004)
    assert found.worst.node == "far"
    found.errors.reverse()
    assert found.worst.node == "far"


def test_node_errors_read_the_solver_at_the_samples():
    print("comparing ngspice samples with a solver run read between its steps")
    run = Run(["driver", "far"], numpy.array([0.0, 1.0, 2.0]),
              numpy.array([[0.0, 0.0], [1.0, 0.5], [1.0, 1.0]]), 1.0)
    times = numpy.array([0.5, 1.5])
    simulated = numpy.array([[0.5, 0.25], [1.0, 0.70]])
    found = linear.node_errors(run.nodes, times, simulated, run)
    assert [error.node for error in found] == ["driver", "far"]
    assert found[0].volts == pytest.approx(0.0)
    assert found[1].volts == pytest.approx(0.05) and found[1].moment == 1.5

    # a sample that is not a number fails
    simulated[0, 1] = numpy.nan
    with pytest.raises(LinearError, match="node far: a sample is not finite"):
        linear.node_errors(run.nodes, times, simulated, run)


def test_spice_names_reach_into_the_subcircuit():
    print("naming the net's nodes for ngspice")
    ports = ["driver", "far1", "far2"]
    assert linear.spice_name("driver", ports) == "driver"
    assert linear.spice_name("far2", ports) == "far2"
    assert linear.spice_name("far:7", ports) == "xnet.far_7"


@pytest.mark.parametrize("name, message", [
    ("negative", ":3: 'length_um' must be positive"),
    ("garbled", ": Invalid value"),
])
def test_bad_net_case_fails_the_check_with_its_name(tmp_path, name, message):
    print(f"running the solver check on the bad net case {name}")
    folder = tmp_path / "nets"
    folder.mkdir()
    source = NETS / "bad" / f"{name}.toml"
    (folder / source.name).write_text(source.read_text())
    with pytest.raises(LinearError, match=rf"{name}\.toml{message}"):
        linear.solver_command(tmp_path / "build", ["typ_1p20V_25C"], folder, log=lambda line: None)


def test_missing_net_folder_fails(tmp_path):
    print("running the solver check on a folder without net cases")
    with pytest.raises(LinearError, match=r"absent: no net case"):
        linear.solver_command(tmp_path / "build", ["typ_1p20V_25C"], tmp_path / "absent", log=lambda line: None)


def test_missing_net_case_fails(tmp_path):
    print("running one solver case whose net file is missing")
    with pytest.raises(nets.NetError, match=r"absent\.toml: cannot read the net case"):
        linear.run_case(tmp_path / "absent.toml", "typ_1p20V_25C", tmp_path / "run")
