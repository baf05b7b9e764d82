# Judge study tests: rules replayed on recorded points

import pickle

import pytest

from worstarc.characterise import judge_study
from worstarc.characterise.grid import ArcGrid
from worstarc.characterise.judge_study import (EveryInterval, Missing, StudyError, lookup, off_grid_errors,
                                               read_record, replay)

from .test_grid import Point, State

SLEWS = [0.0, 1.0, 2.0, 3.0, 4.0]
LOADS = [0.001, 0.002]


def bowed(s, l):
    # a delay whose slew bow misses half the bound between the template's first points
    return Point(1.0 + 0.2 * (s - 2.0) ** 2 + l, 0.5)


def recorded(function, states=("a",)):
    """The points that the reference judge asks for, kept as a build's record would keep them."""
    data = {State(name): {} for name in states}

    def measure(state, slew, load):
        point = data[state].setdefault((slew, load), function(slew, load))
        return point
    grid = EveryInterval("made-up", list(data), list(SLEWS), list(LOADS), measure).refine()
    groups = {("A->Y", True): dict(states=list(data), slews=list(SLEWS), loads=list(LOADS),
                                   final=(grid.slews, grid.loads))}
    return dict(cell="made-up", corner="made-up", data=data, groups=groups, time_scale=1e-9), grid


def test_the_reference_replayed_gives_its_own_grid():
    record, grid = recorded(bowed)
    print(f"reference grid {grid.slews}")
    found = replay(record, "reference")
    assert [row["reproduced"] for row in found] == [True]
    assert found[0]["half"] == 0 and found[0]["whole"] == 0


def test_the_screen_uses_fewer_points_and_is_judged_on_the_reference_points():
    record, grid = recorded(bowed)
    reference, screen = replay(record, "reference")[0], replay(record, "screen 0.4")[0]
    print(f"reference {reference['used']} points, screen {screen['used']}")
    assert screen["used"] < reference["used"]
    assert screen["whole"] == 0


def test_a_rule_that_needs_an_unrecorded_point_fails():
    record, _ = recorded(bowed)
    with pytest.raises(Missing, match="no recorded point"):
        lookup(record["data"])(State("a"), 0.3, 0.0015)


def test_a_point_past_the_whole_bound_is_counted():
    print("a recorded point 6 % off the table between two grid points counts past both bounds, 3 % past half only")
    for error, half, whole in ((0.06, 1, 1), (0.03, 1, 0), (0.02, 0, 0)):
        state = State("a")
        data = {state: {(s, l): Point(1.0, 0.5) for s in (0.0, 1.0) for l in LOADS}}
        data[state][(0.5, 0.001)] = Point(1.0 / (1 - error), 0.5)
        grid = ArcGrid("made-up", [state], [0.0, 1.0], list(LOADS), lookup(data))
        counts = off_grid_errors(grid, data)
        print(f"  {error:.0%}: {counts[:2]}")
        assert counts[:2] == (half, whole)


def test_a_garbled_record_fails_with_its_path(tmp_path):
    path = tmp_path / "broken.pickle"
    path.write_bytes(b"not a pickle")
    with pytest.raises(StudyError, match="broken.pickle"):
        read_record(path)
    path.write_bytes(pickle.dumps({"cell": "made-up"}))
    with pytest.raises(StudyError, match="no 'corner'"):
        read_record(path)


def test_every_rule_has_a_class():
    assert set(judge_study.SIMULATED) <= set(judge_study.RULES)
    assert all(issubclass(rule, ArcGrid) for rule in judge_study.RULES.values())
