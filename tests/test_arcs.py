# ----------------------------------------------------------------------
# test_arcs.py  Side states, senses, cell plans and worst tables
# ----------------------------------------------------------------------

import numpy as np
import pytest

from rawcorner import characterise, kit, shipped
from rawcorner.arcs import Function, FunctionError, combinational_arcs, worst_tables

A2BB2O = "(B1&B2) | (!A1_N&!A2_N)"
A2BB2O_INPUTS = ["A1_N", "A2_N", "B1", "B2"]


# ---- function strings --------------------------------------------------

@pytest.mark.parametrize("text, state, expected", [
    ("A", {"A": True}, True),
    ("!A", {"A": True}, False),
    ("A'", {"A": False}, True),
    ("A B", {"A": True, "B": False}, False),
    ("A*B + C", {"A": False, "B": True, "C": True}, True),
    ("A ^ B", {"A": True, "B": True}, False),
    ("(A1&!S) | (A0&S)", {"A0": True, "A1": False, "S": True}, True),
    ("!(A | B)", {"A": False, "B": False}, True),
])
def test_function_values(text, state, expected):
    assert Function(text)(state) is expected


@pytest.mark.parametrize("text, low, high", [
    ("A & 1", False, True),
    ("A | 0", False, True),
    ("A | 1", True, True),
    ("A 0", False, False),
    ("!0 & A", False, True),
])
def test_constant_holds_its_value(text, low, high):
    function = Function(text)
    assert function.pins == {"A"}
    assert function({"A": False}) is low
    assert function({"A": True}) is high


@pytest.mark.parametrize("text", ["", "(A & B", "A &", "A % B", "A )"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)({"A": True, "B": True})


# ---- arcs --------------------------------------------------------------

def test_a2bb2o_has_three_states_per_input():
    arcs = combinational_arcs("a2bb2o_1", "X", A2BB2O, A2BB2O_INPUTS)
    assert len(arcs) == 12
    for pin in A2BB2O_INPUTS:
        assert len([arc for arc in arcs if arc.related == pin]) == 3


def test_a2bb2o_senses():
    arcs = combinational_arcs("a2bb2o_1", "X", A2BB2O, A2BB2O_INPUTS)
    senses = {arc.related: arc.sense for arc in arcs}
    assert senses == {
        "A1_N": "negative_unate", "A2_N": "negative_unate",
        "B1": "positive_unate", "B2": "positive_unate",
    }


def test_a2bb2o_states_sensitise():
    arcs = combinational_arcs("a2bb2o_1", "X", A2BB2O, A2BB2O_INPUTS)
    whens = sorted(arc.when for arc in arcs if arc.related == "A1_N")
    # A1_N steers X only with A2_N low and B1 & B2 false
    assert whens == ["!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"]


def test_buffer_has_one_arc_without_side_state():
    arcs = combinational_arcs("buf_8", "X", "A", ["A"])
    assert len(arcs) == 1
    assert arcs[0].when == "" and arcs[0].sense == "positive_unate"


def test_constant_leaves_arc_or_removes_it():
    (arc,) = combinational_arcs("cell", "X", "A & 1", ["A"])
    assert arc.sense == "positive_unate" and arc.when == ""
    assert combinational_arcs("cell", "X", "A | 1", ["A"]) == []


def test_function_with_unknown_pin_fails():
    with pytest.raises(FunctionError):
        combinational_arcs("cell", "X", "A & C", ["A", "B"])


# ---- cell plans --------------------------------------------------------

@pytest.mark.parametrize("cell, count", [("sky130_fd_sc_hd__buf_8", 1), ("sky130_fd_sc_hd__a2bb2o_1", 12)])
def test_plan_of_shipped_cell_holds_its_arcs(cell, count):
    _, cells = shipped.read("tt_025C_1v80", [cell])
    netlist = kit.cell_library() / "spice" / "sky130_fd_sc_hd.spice"
    plan = characterise.plan_cell(cells[cell], netlist)
    assert len(plan.arcs) == count
    assert {arc.output for arc in plan.arcs} == {"X"}
    assert plan.ports


# ---- worst -------------------------------------------------------------

def test_worst_takes_greater_entry_in_either_order():
    first = np.array([[1.0, 5.0], [3.0, 2.0]])
    second = np.array([[2.0, 4.0], [3.5, 1.0]])
    expected = np.array([[2.0, 5.0], [3.5, 2.0]])
    assert np.array_equal(worst_tables([first, second]), expected)
    assert np.array_equal(worst_tables([second, first]), expected)


def test_worst_of_garbled_tables_fails():
    with pytest.raises(ValueError):
        worst_tables([])
    with pytest.raises(ValueError):
        worst_tables([np.ones((2, 2)), np.ones((2, 3))])
    with pytest.raises(ValueError):
        worst_tables([np.array([[1.0, float("nan")]])])


# ---- two senses and two outputs ----------------------------------------

MUX2I = "(!A0&!S) | (!A1&S)"
SUM = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"
COUT = "(A&B) | (A&CIN) | (B&CIN)"


def test_mux2i_arcs_and_senses():
    found = combinational_arcs("sky130_fd_sc_hd__mux2i_2", "Y", MUX2I, ["A0", "A1", "S"])
    assert sorted((arc.related, arc.when, arc.sense) for arc in found) == [
        ("A0", "!A1&!S", "negative_unate"),
        ("A0", "A1&!S", "negative_unate"),
        ("A1", "!A0&S", "negative_unate"),
        ("A1", "A0&S", "negative_unate"),
        ("S", "!A0&A1", "negative_unate"),
        ("S", "A0&!A1", "positive_unate"),
    ]


def test_full_adder_arcs_and_senses():
    inputs = ["A", "B", "CIN"]
    total = combinational_arcs("sky130_fd_sc_hd__fa_1", "SUM", SUM, inputs)
    carry = combinational_arcs("sky130_fd_sc_hd__fa_1", "COUT", COUT, inputs)
    assert len(total) + len(carry) == 18
    for related in inputs:
        senses = sorted(arc.sense for arc in total if arc.related == related)
        assert senses == ["negative_unate"] * 2 + ["positive_unate"] * 2
        assert [arc.sense for arc in carry if arc.related == related] == ["positive_unate"] * 2
    # the other two inputs unequal make COUT follow the third
    assert {arc.when for arc in carry if arc.related == "A"} == {"!B&CIN", "B&!CIN"}
