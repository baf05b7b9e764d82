# Kit when comparison tests

from types import SimpleNamespace

import pytest

from worstarc.kit import boolean
from worstarc.discovery import discover as discovery
from worstarc.kit import kitlib
from worstarc.kit.kitlib import KitArc


def made_up(function, inputs, three_state=None, split=False):
    """Discovery of a made-up cell whose output X has the function. Every state conducts the same
    devices unless split is set, so side states merge into cubes wherever they can."""
    values = boolean.truth_table(function, inputs)
    floating = boolean.truth_table(three_state, inputs) if three_state else [False] * len(values)
    table = ["Z" if off else int(value) for value, off in zip(values, floating)]
    actives = [frozenset({index}) if split else frozenset() for index in range(len(table))]
    cell = SimpleNamespace(name="madeup", inputs=list(inputs), outputs=["X"])
    tables = {"X": table}
    arcs = (discovery._arcs(cell, inputs, tables, actives)
            + discovery._three_state_arcs(cell, inputs, tables, actives))
    return discovery.Discovery(cell, [], [], {}, {}, tables, arcs)


def against(monkeypatch, found, function, whens, three_state=None, arc="A->X"):
    # the kit holds a default group of every discovered arc besides the when groups given, and
    # only the findings of one arc are kept because the other arcs have when arcs of their own
    pins = {"X": {"direction": "output", "function": function, "three_state": three_state}}
    pins.update({p: {"direction": "input", "function": None, "three_state": None} for p in found.cell.inputs})
    arcs = [KitArc("X", a.related_pin, a.timing_type, a.timing_sense, None) for a in found.arcs] + whens
    monkeypatch.setattr(kitlib, "kit_cell", lambda corner, name: (pins, arcs))
    findings = sorted(f for f in kitlib.compare(found, "typ_1p20V_25C") if f[1].startswith(arc + " "))
    print(f"  {arc}: {findings or 'no difference'}")
    return findings


def when(related, text, sense, kind="combinational"):
    return KitArc("X", related, kind, sense, text)


AND_OR = "(A&B)|C"
AOI = "!((A&B)|(C&D))"
XOR = "(A^B)"


def test_arc_states_of_the_made_up_functions():
    print("side states and cubes of the made-up functions")
    arcs = {a.related_pin: a for a in made_up(AND_OR, "ABC").arcs}
    assert arcs["A"].states == [{"B": 1, "C": 0}] and not arcs["A"].conditional
    arcs = {a.related_pin: a for a in made_up(AOI, "ABCD", split=True).arcs}
    assert [boolean.cube_text(c.when) for c in arcs["A"].cubes] == ["B&!C&!D", "B&!C&D", "B&C&!D"]
    arcs = {a.related_pin: a for a in made_up(XOR, "ABC").arcs}
    assert [(boolean.cube_text(c.when), len(c.states)) for c in arcs["A"].cubes] == [("!B", 2), ("B", 2)]


@pytest.mark.parametrize("function, inputs, whens", [
    (AND_OR, "ABC", [when("A", "!C", "positive_unate")]),
    (AND_OR, "ABC", [when("A", "B", "positive_unate")]),
    ("A&B&(C^D)", "ABCD", [when("A", "!C&D", "positive_unate"), when("A", "C&!D", "positive_unate")]),
])
def test_a_when_without_a_forced_input_matches(monkeypatch, function, inputs, whens):
    print(f"{function}: kit whens {[w.when for w in whens]} leave out an input that A's sensitisation forces")
    assert against(monkeypatch, made_up(function, inputs), function, whens) == []


def test_a_when_that_adds_a_state_which_does_not_sensitise_matches(monkeypatch):
    print(f"{AOI}: kit when B&C also holds D=1, where A does not switch X")
    findings = against(monkeypatch, made_up(AOI, "ABCD", split=True), AOI, [when("A", "B&C", "negative_unate")])
    assert [(kind, name) for kind, name, _ in findings] == [
        ("extra", "A->X combinational when B&!C&!D"), ("extra", "A->X combinational when B&!C&D")]


def test_the_literal_cube_matches(monkeypatch):
    print(f"{AOI}: kit when B&!C&!D is discovery's own cube")
    findings = against(monkeypatch, made_up(AOI, "ABCD", split=True), AOI,
                       [when("A", "(B * !C * !D)", "negative_unate")])
    assert [(kind, name) for kind, name, _ in findings] == [
        ("extra", "A->X combinational when B&!C&D"), ("extra", "A->X combinational when B&C&!D")]


def test_a_when_that_spans_two_cubes_is_a_miss(monkeypatch):
    print(f"{AOI}: kit when B&!C covers the states of two of discovery's cubes")
    findings = against(monkeypatch, made_up(AOI, "ABCD", split=True), AOI, [when("A", "B&!C", "negative_unate")])
    assert ("miss", "A->X combinational when B&!C",
            "discovery has no when arc with this cube, which covers side states of 2 of discovery's cubes "
            "(B&!C&!D, B&!C&D)") in findings
    assert len([f for f in findings if f[0] == "extra"]) == 3


@pytest.mark.parametrize("text, reason", [
    ("!C", "covers side states of 2 of discovery's cubes (!B, B)"),
    ("!B&C", "covers 1 of the 2 side states of discovery's cube !B"),
])
def test_a_when_one_state_past_a_cube_is_a_miss(monkeypatch, text, reason):
    print(f"{XOR} with C unused: kit when {text} against the cubes !B and B of two states each")
    findings = against(monkeypatch, made_up(XOR, "ABC"), XOR, [when("A", text, "positive_unate")])
    assert ("miss", f"A->X combinational when {text}",
            f"discovery has no when arc with this cube, which {reason}") in findings
    assert [name for kind, name, _ in findings if kind == "extra"] == [
        "A->X combinational when !B", "A->X combinational when B"]


def test_a_when_of_a_whole_cube_of_two_states_matches(monkeypatch):
    print(f"{XOR} with C unused: kit whens !B and B")
    found = made_up(XOR, "ABC")
    assert against(monkeypatch, found, XOR, [when("A", "!B", "positive_unate"),
                                             when("A", "B", "negative_unate")]) == []
    findings = against(monkeypatch, found, XOR, [when("A", "B", "negative_unate")])
    assert findings == [("extra", "A->X combinational when !B",
                         "only discovery has this when; it covers 2 side states (positive_unate)")]


@pytest.mark.parametrize("text", ["C", "!B", "!B&C"])
def test_a_when_that_covers_no_sensitising_state_is_a_miss(monkeypatch, text):
    print(f"{AND_OR}: kit when {text} holds no state where A switches X")
    findings = against(monkeypatch, made_up(AND_OR, "ABC"), AND_OR, [when("A", text, "positive_unate")])
    assert findings == [("miss", f"A->X combinational when {text}",
                         "discovery has no when arc with this cube, which covers no side state that "
                         "sensitises the arc")]


def test_a_matching_when_of_the_wrong_sense_is_a_miss(monkeypatch):
    print(f"{AND_OR}: kit when !C with the opposite sense")
    findings = against(monkeypatch, made_up(AND_OR, "ABC"), AND_OR, [when("A", "!C", "negative_unate")])
    assert findings == [("miss", "A->X combinational when !C", "sense positive_unate, the kit negative_unate")]


def test_a_when_on_the_related_pin_is_a_miss(monkeypatch):
    print(f"{AND_OR}: kit when A&B on the arc of A")
    findings = against(monkeypatch, made_up(AND_OR, "ABC"), AND_OR, [when("A", "A&B", "positive_unate")])
    assert findings == [("miss", "A->X combinational when A&B",
                         "discovery has no when arc with this cube, which holds the related pin A itself")]


@pytest.mark.parametrize("kind, text, match", [
    ("three_state_enable_rise", "!A", "!A&B"),
    ("three_state_enable_rise", "A", "A&!B, A&B"),
    ("three_state_enable_fall", "!A", "!A&!B"),
    ("three_state_enable_fall", "!B", "!A&!B"),
])
def test_a_one_edge_when_covers_only_the_cubes_of_its_edge(monkeypatch, kind, text, match):
    print(f"A|B enabled by !E: kit {kind} when {text}")
    found = made_up("A|B", "ABE", three_state="E", split=True)
    enable = next(a for a in found.arcs if a.timing_type == "three_state_enable")
    assert enable.conditional and sorted(c.level for c in enable.cubes) == [0, 1, 1, 1]
    findings = against(monkeypatch, found, "A|B", [when("E", text, "negative_unate", kind)], three_state="E",
                       arc="E->X")
    findings = [f for f in findings if f[1].startswith("E->X three_state_enable")]
    if "," in match:
        # A holds both states of the rise edge whose B differs, each its own cube
        assert ("miss", f"E->X {kind} when {text}",
                f"discovery has no when arc with this cube, which covers side states of 2 "
                f"of discovery's cubes ({match})") in findings
    else:
        extras = {f"E->X three_state_enable when {boolean.cube_text(c.when)}" for c in enable.cubes
                  if boolean.cube_text(c.when) != match}
        assert {name for kind, name, _ in findings if kind == "extra"} == extras
        assert not [f for f in findings if f[0] == "miss"]


LIBERTY = """library (nokit) {
  cell (madeup) {
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (C) { direction : input; }
    pin (X) {
      direction : output;
      function : "(A&B)|C";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "%s";
      }
    }
  }
}
"""


@pytest.mark.parametrize("text, message", [
    ("B &", r"cannot read the when"),
    ("", r"cannot read the when: empty expression"),
    ("!C & Q", r"the when names Q, not an input of the cell"),
])
def test_a_garbled_kit_when_fails_with_its_file_and_line(monkeypatch, tmp_path, text, message):
    print(f"made-up kit Liberty with the when '{text}'")
    path = tmp_path / "nokit.lib"
    path.write_text(LIBERTY % text)
    monkeypatch.setattr(kitlib, "kit_library_path", lambda corner: path)
    found = made_up(AND_OR, "ABC")
    with pytest.raises(kitlib.KitError, match=rf"^{path}:12: madeup: A->X combinational when {text}: {message}"):
        kitlib.compare(found, "typ_1p20V_25C")


@pytest.mark.parametrize("text, differs", [("1", False), ("A", False), ("!C", True)])
def test_a_when_of_a_whole_arc_without_when_arcs_matches(monkeypatch, text, differs):
    print(f"A enabled by !E with C unused: kit three_state_enable when {text}")
    found = made_up("A", "ACE", three_state="E")
    enable = next(a for a in found.arcs if a.timing_type == "three_state_enable")
    assert not enable.conditional and [len(c.states) for c in enable.cubes] == [2, 2]
    findings = against(monkeypatch, found, "A", [when("E", text, "negative_unate", "three_state_enable")],
                       three_state="E", arc="E->X")
    if differs:
        assert findings == [("miss", f"E->X three_state_enable when {text}",
                             "discovery has no when arc with this cube, which covers side states of 2 of "
                             "discovery's cubes (!A, A)")]
    else:
        assert findings == []
