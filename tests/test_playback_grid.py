# Playback at a grid point

import dataclasses
from pathlib import Path

import pytest

from worstarc.kit import kitlib
from worstarc.playback import run as playback
from worstarc.playback.driver import Vector
from worstarc.playback.cases import Case

SAMPLE = Path("lib/sample/worstarc_sg13g2_typ_1p20V_25C_sg13g2_inv_1.lib")
CORNER = "typ_1p20V_25C"


@pytest.fixture(scope="module")
def sample():
    print(f"reading {SAMPLE}")
    return playback.library_groups(SAMPLE)


def group_of(groups, edge):
    return groups[("sg13g2_inv_1", "Y", "A", "combinational", "", edge)]


def test_grid_point_against_its_own_table_and_deck(sample, tmp_path):
    groups, units = sample
    group = group_of(groups, "fall")
    slew, load = group.slews[3], group.loads[4]
    print(f"inv_1 A rising, Y falling at the grid point {slew} ns, {load} pF, in the solver and in ngspice")
    case = Case("grid/sg13g2_inv_1/A->Y/fall", CORNER, "sg13g2_inv_1", "Y", "A", "combinational", "", "fall",
                slew, load)
    results, transients, _ = playback.run_cell(CORNER, "sg13g2_inv_1", [case], groups, units, tmp_path, {})
    result = results[0]
    assert transients == 1 and not result.problem

    # the lookup at a grid point is the table's own entry
    assert result.nldm_delay == pytest.approx(group.delay[3][4] * units.time, rel=1e-12, abs=0)
    assert result.nldm_slew == pytest.approx(group.transition[3][4] * units.time, rel=1e-12, abs=0)
    print(f"  ngspice {result.spice_delay * 1e12:.2f} ps and {result.spice_slew * 1e12:.2f} ps, CCS "
          f"{result.ccs_delay * 1e12:.2f} ps and {result.ccs_slew * 1e12:.2f} ps, table "
          f"{result.nldm_delay * 1e12:.2f} ps and {result.nldm_slew * 1e12:.2f} ps")
    for name, value in result.ratios.items():
        assert value < 0.5, name

    # a current off by a factor of 2 moves the edge well past the bound
    header = kitlib.header(CORNER)
    doubled = dataclasses.replace(group, vectors=[Vector(v.slew, v.load, v.times, tuple(2 * c for c in v.currents))
                                                  for v in group.vectors])
    played = playback.play(doubled, slew, load, units, header, True, "doubled")
    print(f"  doubled current: {played.delay * 1e12:.2f} ps and {played.slew * 1e12:.2f} ps")
    assert playback.ratio(played.delay, result.spice_delay) > 2
    assert playback.ratio(played.slew, result.spice_slew) > 2

    # a rise vector used for the fall never brings the node down
    swapped = dataclasses.replace(group, vectors=group_of(groups, "rise").vectors)
    played = playback.play(swapped, slew, load, units, header, True, "swapped")
    print(f"  rise vectors on the fall: {played.problem}")
    assert played.delay is None and "does not reach 98 %" in played.problem
