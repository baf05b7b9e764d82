# Command-line tests

from worstarc import kitlib
from worstarc.cli import CELLS, is_full_build


def test_only_every_cell_at_every_corner_is_a_full_build():
    print("fewer cells or fewer corners make a partial build")
    corners = list(kitlib.CORNERS)
    assert is_full_build(list(reversed(CELLS)), corners)
    assert not is_full_build(CELLS[:1], corners)
    assert not is_full_build(CELLS, corners[:1])
    assert not is_full_build(CELLS[:1], corners[1:])
