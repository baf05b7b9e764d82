# Liberty expression tests

import itertools
import os
import re

import pytest
import sympy
from liberty.boolean_functions import parse_boolean_function

from worstarc.kit.boolean import ExpressionError, cube_of, cube_text, parse, truth_table, variables

KIT_LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                           "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def table_of(function, names):
    # build a reference table in the same bit order as truth_table
    rows = []
    for index in range(2 ** len(names)):
        values = [(index >> bit) & 1 for bit in range(len(names))]
        rows.append(bool(function(*values)))
    return tuple(rows)


@pytest.mark.parametrize("text, names, function", [
    ("!A", "A", lambda a: not a),
    ("A'", "A", lambda a: not a),
    ("A''", "A", lambda a: a),
    ("A*B", "AB", lambda a, b: a and b),
    ("A&B", "AB", lambda a, b: a and b),
    ("A B", "AB", lambda a, b: a and b),
    ("A !B", "AB", lambda a, b: a and not b),
    ("A' B'", "AB", lambda a, b: not a and not b),
    ("A+B", "AB", lambda a, b: a or b),
    ("A|B", "AB", lambda a, b: a or b),
    ("A^B", "AB", lambda a, b: a != b),
    ("!(A^B)", "AB", lambda a, b: a == b),
    ("(A+B)'", "AB", lambda a, b: not (a or b)),
    ("!(A*B)", "AB", lambda a, b: not (a and b)),
    ("!A*B", "AB", lambda a, b: (not a) and b),
    ("A*B+C", "ABC", lambda a, b, c: (a and b) or c),
    ("A+B*C", "ABC", lambda a, b, c: a or (b and c)),
    ("A | B ^ C", "ABC", lambda a, b, c: a or (b != c)),
    ("(A+B)*C", "ABC", lambda a, b, c: (a or b) and c),
    ("A (B + C)", "ABC", lambda a, b, c: a and (b or c)),
    ("!((A1*A2)+B1)", ["A1", "A2", "B1"], lambda a1, a2, b1: not ((a1 and a2) or b1)),
    ("(!S*A0)+(S*A1)", ["S", "A0", "A1"], lambda s, a0, a1: a1 if s else a0),
    ("A * 1", "A", lambda a: a),
    ("A + 0", "A", lambda a: a),
    ("A * 0", "A", lambda a: False),
    ("1", "A", lambda a: True),
    ("0", "A", lambda a: False),
    ("!0", "A", lambda a: True),
])
def test_truth_tables(text, names, function):
    names = list(names)
    print(f"{text!r} over {names}")
    assert truth_table(text, names) == table_of(function, names)


@pytest.mark.parametrize("text, names, function", [
    ("A & B ^ C", "ABC", lambda a, b, c: a and (b != c)),
    ("A ^ B * C", "ABC", lambda a, b, c: (a != b) and c),
])
def test_xor_binds_before_and(text, names, function):
    # Liberty applies inversion first, then XOR, then AND, then OR
    names = list(names)
    assert reference_table(text, names) == table_of(function, names)
    assert truth_table(text, names) == table_of(function, names)


def reference_table(text, names):
    # evaluate with the Liberty parser the project already depends on
    expression = parse_boolean_function(text)
    rows = []
    for index in range(2 ** len(names)):
        values = {sympy.Symbol(name): bool((index >> bit) & 1) for bit, name in enumerate(names)}
        rows.append(bool(expression.subs(values)))
    return tuple(rows)


def kit_functions():
    with open(KIT_LIBERTY) as liberty:
        found = set(re.findall(r'\bfunction\s*:\s*"([^"]*)"', liberty.read()))
    if not found:
        raise AssertionError(f"{KIT_LIBERTY}: no function attributes found")
    return sorted(found)


def test_kit_functions_match_liberty_parser():
    functions = kit_functions()
    print(f"checking {len(functions)} functions from {KIT_LIBERTY}")
    assert len(functions) >= 20
    for text in functions:
        names = sorted(variables(parse(text)))
        assert truth_table(text, names) == reference_table(text, names), text


def test_truth_table_order_of_names():
    assert truth_table("A*!B", ["A", "B"]) == (False, True, False, False)
    assert truth_table("A*!B", ["B", "A"]) == (False, False, True, False)


def test_truth_table_unknown_pin():
    with pytest.raises(ExpressionError) as caught:
        truth_table("A*C", ["A", "B"])
    print(caught.value)
    assert "C" in str(caught.value)


@pytest.mark.parametrize("text", [
    "",
    "   ",
    "A*",
    "A+",
    "*A",
    "(A",
    "A)",
    "A+(B",
    "()",
    "!",
    "A#B",
    "A ~ B",
    "A==B",
    "2",
    "10",
    "1A",
])
def test_garbled_expressions(text):
    with pytest.raises(ExpressionError) as caught:
        parse(text)
    print(f"{text!r}: {caught.value}")


def test_cube_of_product():
    assert cube_of("(A1 * !A2)") == {"A1": 1, "A2": 0}
    assert cube_of("!A&B&C'") == {"A": 0, "B": 1, "C": 0}
    assert cube_of("A") == {"A": 1}
    assert cube_text(cube_of("(A1 * !A2)")) == "A1&!A2"


@pytest.mark.parametrize("text", [
    "A1 + A2",
    "A1 * (A2 + B1)",
    "A ^ B",
    "!(A * B)",
    "A * 1",
    "!!A",
])
def test_cube_of_rejects_non_products(text):
    with pytest.raises(ExpressionError) as caught:
        cube_of(text)
    print(f"{text!r}: {caught.value}")


def test_cube_of_rejects_contradiction():
    # A and !A in one product name no input state
    with pytest.raises(ExpressionError):
        cube_of("A & !A")


def test_cube_round_trip():
    for values in itertools.product((0, 1), repeat=3):
        cube = dict(zip(["A", "B", "C"], values))
        assert cube_of(cube_text(cube)) == cube
