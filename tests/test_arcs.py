# ----------------------------------------------------------------------
# test_arcs.py  Side states, senses, cell plans and worst tables
# ----------------------------------------------------------------------

import numpy as np
import pytest

from rawcorner import characterise, kit, shipped
from rawcorner.arcs import Function, FunctionError, combinational_arcs, three_state_arcs, worst_tables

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


# ---- three-state arcs --------------------------------------------------

def test_ebufn_arcs_hold_the_enable_and_give_each_data_state():
    found = three_state_arcs("cell_1", "Z", "(A)", "(TE_B)", ["A", "TE_B"])
    data = [arc for arc in found if arc.timing_type == "combinational"]
    assert [(arc.related, arc.sense, arc.side, arc.held) for arc in data] == [
        ("A", "positive_unate", (), (("TE_B", False),))]
    assert data[0].when == "" and data[0].levels == (("TE_B", False),)

    enable = {arc.when: arc for arc in found if arc.timing_type == "three_state_enable"}
    disable = {arc.when: arc for arc in found if arc.timing_type == "three_state_disable"}
    assert set(enable) == set(disable) == {"A", "!A"}
    assert {arc.sense for arc in enable.values()} == {"negative_unate"}
    assert {arc.sense for arc in disable.values()} == {"positive_unate"}

    # enabled with A high, Z rises; disabled from A high, Z leaves 1 (the fall table)
    assert enable["A"].output_rising is True and enable["!A"].output_rising is False
    assert disable["A"].output_rising is False and disable["!A"].output_rising is True
    assert len({arc.label for arc in found}) == len(found) == 5


def test_active_high_enable_takes_the_other_senses():
    found = three_state_arcs("cell_1", "Z", "(!A)", "(!EN)", ["A", "EN"])
    data = next(arc for arc in found if arc.timing_type == "combinational")
    assert data.held == (("EN", True),) and data.sense == "negative_unate"
    assert {arc.sense for arc in found if arc.timing_type == "three_state_enable"} == {"positive_unate"}
    assert {arc.sense for arc in found if arc.timing_type == "three_state_disable"} == {"negative_unate"}
    enable = {arc.when: arc for arc in found if arc.timing_type == "three_state_enable"}
    assert enable["A"].output_rising is False


@pytest.mark.parametrize("function, three_state", [
    ("(A)", "(TE_B & B)"),     # two enable pins
    ("(A)", "(A)"),            # enable pin also a data pin
    ("(A)", "(1)"),            # never follows a pin
    ("(A)", "(NOPIN)"),        # not an input
])
def test_garbled_three_state_is_refused(function, three_state):
    with pytest.raises(FunctionError):
        three_state_arcs("cell_1", "Z", function, three_state, ["A", "B", "TE_B"])


def test_ebufn_4_plan_builds_three_state_arcs():
    _, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__ebufn_4"])
    cell = cells["sky130_fd_sc_hd__ebufn_4"]
    pin = cell.pins["Z"]
    assert (pin.function, pin.three_state) == ("(A)", "(TE_B)")
    found = three_state_arcs(cell.name, "Z", pin.function, pin.three_state, cell.inputs)
    assert sorted(arc.label for arc in found) == [
        "A-Z", "TE_B-Z-disable-0", "TE_B-Z-disable-1", "TE_B-Z-enable-0", "TE_B-Z-enable-1"]
