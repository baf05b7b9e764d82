# Default group study

from pathlib import Path

import numpy
import pytest

from worstarc.playback.run import Group
from worstarc.studies.default_group import StudyError, chosen_states, form_text, timing_spans

CASE = Path(__file__).parent / "cases" / "default_study" / "two_groups.lib"


def test_spans_name_their_owner_and_condition():
    spans = timing_spans(CASE.read_text())
    found = [(s.cell, s.pin, s.related, s.when) for s in spans]
    print(f"timing groups: {found}")
    assert found == [("cell_a", "Y", "B", "A"), ("cell_a", "Y", "B", "!A"), ("cell_a", "Y", "B", None),
                     ("cell_a", "Y", "A", None)]


def test_forms_of_the_group_without_when():
    text = CASE.read_text()
    assert form_text(text, "slowest") == text

    # none drops the group beside the when groups and keeps A's, which has none
    none = form_text(text, "none")
    print(none)
    assert [s.when for s in timing_spans(none)] == ["A", "!A", None]
    assert "non_unate" not in none and 'related_pin : "A"' in none

    # one state copies the chosen group's tables under the group's own sense and no when
    copied = timing_spans(form_text(text, "one_state", {("cell_a", "Y", "B"): "A"}))[2]
    print(copied.text)
    assert copied.when is None and "non_unate" in copied.text and '"0.2"' in copied.text
    with pytest.raises(StudyError, match="unknown form"):
        form_text(text, "nokit_form")


def test_a_group_without_related_pin_fails():
    text = CASE.read_text().replace('        related_pin : "A";\n', "")
    with pytest.raises(StudyError, match=r"a timing group of cell_a pin Y has no related_pin"):
        timing_spans(text)


def group(when, delay):
    return Group(f"cell_a/B->Y@{when}", "cell_a", "Y", "B", "combinational", when, "rise", [0.1, 1.0],
                 [0.001, 0.1], numpy.array(delay), numpy.array(delay))


@pytest.mark.parametrize("order", [1, -1])
def test_the_state_slowest_at_the_most_points_is_copied(order):
    # A is slowest at three of four points, !A at one by far; a tie goes to the larger sum
    groups = [group("A", [[3.0, 3.0], [3.0, 1.0]]), group("!A", [[2.0, 2.0], [2.0, 9.0]])]
    found = chosen_states({(g.cell, g.pin, g.related, g.kind, g.when, g.edge): g for g in groups[::order]})
    print(f"order {order}: {found}")
    assert found == {("cell_a", "Y", "B"): "A"}
    tied = [group("A", [[3.0, 3.0], [1.0, 1.0]]), group("!A", [[2.0, 2.0], [2.0, 9.0]])]
    found = chosen_states({(g.cell, g.pin, g.related, g.kind, g.when, g.edge): g for g in tied[::order]})
    assert found == {("cell_a", "Y", "B"): "!A"}
