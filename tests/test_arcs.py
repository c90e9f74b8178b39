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


def latch_cell(functions=None, inputs=("D", "SLEEP_B")):
    return SimpleNamespace(name="unit_latch", inputs=list(inputs), functions=functions or {"Q": "IQ"},
                           latch={"state": "IQ", "state_inverted": "IQ_N", "data_in": "D", "enable": "SLEEP_B"})


def test_latch_arcs_and_their_side_states():
    found = arcs.latch_arcs(latch_cell())

    assert [(arc.related, arc.pin, arc.timing_type, arc.sense, arc.sides) for arc in found] == [
        ("D", "Q", "combinational", "positive_unate", [{"SLEEP_B": 1}]),
        ("SLEEP_B", "Q", "rising_edge", "non_unate", [{"D": 1}, {"D": 0}]),
    ]
    data, enable = found
    assert [data.output_edge(edge) for edge in ("rise", "fall")] == ["rise", "fall"]
    assert [enable.output_edge("rise", side) for side in enable.sides] == ["rise", "fall"]
    assert [enable.input_edge(edge, side) for edge, side in zip(("rise", "fall"), enable.sides)] == ["rise", "rise"]


def test_an_inverted_latch_output_swaps_the_edges():
    data, enable = arcs.latch_arcs(latch_cell({"Q": "IQ_N"}))

    assert data.sense == "negative_unate"
    assert [enable.output_edge("rise", side) for side in enable.sides] == ["fall", "rise"]


@pytest.mark.parametrize("call", [
    lambda arc: arc.output_edge("fall", {"D": 1}),
    lambda arc: arc.output_edge("rise"),
    lambda arc: arc.output_edge("rise", {"D": 1, "SLEEP_B": 0}),
    lambda arc: arc.input_edge("fall", {"D": 1}),
])
def test_an_edge_arc_refuses_an_edge_or_side_it_lacks(call):
    enable = arcs.latch_arcs(latch_cell())[1]

    with pytest.raises(FunctionError):
        call(enable)


def test_combinational_arcs_keep_the_combinational_type():
    found = arcs.combinational_arcs(fake_cell("unit_and_not", ["A", "SLEEP"], {"X": "A & !SLEEP"}))

    assert [(arc.timing_type, arc.edge, arc.side_edges) for arc in found] == [("combinational", None, None)] * 2


def test_combinational_arcs_of_a_latch_raise():
    with pytest.raises(FunctionError, match="latch_arcs"):
        arcs.combinational_arcs(latch_cell())


@pytest.mark.parametrize("cell", [
    SimpleNamespace(name="unit_inv", inputs=["A"], functions={"Y": "!A"}, latch=None),
    latch_cell(inputs=["D", "SLEEP_B", "A"]),
    latch_cell({"Q": "IQ&D"}),
])
def test_latch_arcs_of_a_cell_that_is_no_plain_latch_raise(cell):
    with pytest.raises(FunctionError):
        arcs.latch_arcs(cell)


def test_latch_arcs_of_the_kit_latch(kit):
    found = arcs.latch_arcs(kit.cell("sky130_fd_sc_hd__lpflow_inputisolatch_1"))

    assert [(arc.name, arc.timing_type, arc.sense) for arc in found] == [
        ("D_Q", "combinational", "positive_unate"), ("SLEEP_B_Q", "rising_edge", "non_unate")]
