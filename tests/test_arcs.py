from types import SimpleNamespace

import pytest

from brinkliberty import arcs
from brinkliberty.arcs import FunctionError


@pytest.mark.parametrize("expression, state, value", [
    ("!A", {"A": 0}, 1),
    ("!A", {"A": 1}, 0),
    ("A&B", {"A": 1, "B": 0}, 0),
    ("A*B", {"A": 1, "B": 1}, 1),
    ("A|B", {"A": 0, "B": 1}, 1),
    ("A+B", {"A": 0, "B": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0),
    ("A^B", {"A": 0, "B": 1}, 1),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("!!A", {"A": 1}, 1),
])
def test_evaluate_operators(expression, state, value):
    assert arcs.evaluate(expression, state) == value


@pytest.mark.parametrize("expression, state, value", [
    # (!A)&B, where !(A&B) would give 1
    pytest.param("!A&B", {"A": 0, "B": 0}, 0, id="not_before_and"),
    # A|(B&C), where (A|B)&C would give 0
    pytest.param("A|B&C", {"A": 1, "B": 0, "C": 0}, 1, id="and_before_or"),
    # ^ binds tighter than &, unlike C: (A^B)&C, where A^(B&C) would give 1
    pytest.param("A^B&C", {"A": 1, "B": 1, "C": 0}, 0, id="xor_before_and"),
    # A&(B^C), where (A&B)^C would give 1
    pytest.param("A&B^C", {"A": 0, "B": 0, "C": 1}, 0, id="xor_before_and_right"),
    # A|(B^C), where (A|B)^C would give 0
    pytest.param("A|B^C", {"A": 1, "B": 0, "C": 1}, 1, id="xor_before_or"),
    pytest.param("B^C|A", {"A": 1, "B": 0, "C": 1}, 1, id="xor_before_or_left"),
])
def test_evaluate_precedence(expression, state, value):
    assert arcs.evaluate(expression, state) == value


@pytest.mark.parametrize("expression", ["A&", "(A", "A)", "A B", "A%B", "", "!", "A&|B", "C"])
def test_garbled_functions_raise(expression):
    with pytest.raises(FunctionError):
        arcs.evaluate(expression, {"A": 1, "B": 0})


def fake_cell(name, inputs, functions):
    return SimpleNamespace(name=name, inputs=inputs, functions=functions)


def test_inverter_arc_is_negative_unate():
    found = arcs.combinational_arcs(fake_cell("unit_inv", ["A"], {"Y": "!A"}))

    assert [(arc.related, arc.pin, arc.sense, arc.sides) for arc in found] == [("A", "Y", "negative_unate", [{}])]
    assert found[0].output_edge("rise") == "fall"
    assert found[0].input_edge("rise") == "fall"


def test_buffer_arc_is_positive_unate():
    found = arcs.combinational_arcs(fake_cell("unit_buf", ["A"], {"X": "A"}))

    assert [(arc.related, arc.pin, arc.sense, arc.sides) for arc in found] == [("A", "X", "positive_unate", [{}])]
    assert found[0].output_edge("fall") == "fall"


def test_and_not_arcs_carry_their_side_states():
    found = arcs.combinational_arcs(fake_cell("unit_and_not", ["A", "SLEEP"], {"X": "A & !SLEEP"}))

    assert [(arc.related, arc.pin, arc.sense, arc.sides) for arc in found] == [
        ("A", "X", "positive_unate", [{"SLEEP": 0}]),
        ("SLEEP", "X", "negative_unate", [{"A": 1}]),
    ]


def test_an_input_the_output_ignores_gets_no_arc():
    found = arcs.combinational_arcs(fake_cell("unit_buf_spare", ["A", "B"], {"X": "A"}))

    assert [arc.name for arc in found] == ["A_X"]


def test_a_non_unate_arc_raises():
    with pytest.raises(FunctionError):
        arcs.combinational_arcs(fake_cell("unit_xor", ["A", "B"], {"X": "A^B"}))
