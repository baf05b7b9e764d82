# Command-line tests

from worstarc.kit import kitlib
from worstarc.cli import CELLS, is_full_build


def test_only_every_cell_at_every_corner_is_a_full_build():
    print("fewer cells or fewer corners make a partial build")
    corners = list(kitlib.CORNERS)
    assert is_full_build(list(reversed(CELLS)), corners)
    assert not is_full_build(CELLS[:1], corners)
    assert not is_full_build(CELLS, corners[:1])
    assert not is_full_build(CELLS[:1], corners[1:])


def test_vector_figures_count_only_written_vectors():
    from types import SimpleNamespace

    from worstarc.characterise.ccs import Vector
    from worstarc.characterise.cell import ArcTables
    from worstarc.cli import vector_figures

    def vector(samples, voltage, charge):
        return Vector(0.0, tuple(range(samples)), tuple([0.0] * samples), voltage, charge)

    kept = ArcTables(None, None, [[vector(3, 0.001, -0.004), vector(5, 0.004, 0.002)]])
    dropped = ArcTables(None, None, [[vector(40, 0.009, 0.009)]])
    result = SimpleNamespace(tables={("A->Y", None, True): kept, ("B->Y", None, True): dropped,
                                     ("A->Y", None, False): ArcTables(None, None, None)},
                             omitted={"B->Y": ["missed"]})
    found = vector_figures([result])
    print(found)
    assert found == {"vectors": 2, "mean_samples": 4.0, "most_samples": 5,
                     "largest_voltage_error_pct": 0.4, "largest_charge_error_pct": 0.4}
    assert vector_figures([])["vectors"] == 0
