# ----------------------------------------------------------------------
# test_reference.py  Kit error of written tables
# ----------------------------------------------------------------------

import numpy as np
import pytest

from rawcorner import reference, shipped

CELL = "sky130_fd_sc_hd__buf_8"


@pytest.fixture(scope="module")
def buf_8():
    _, cells = shipped.read("tt_025C_1v80", [CELL])
    return cells[CELL]


def kit_defaults(cell, factors):
    """The kit's own X from A tables, each scaled by its factor table."""
    kit_tables = shipped.timing_tables(cell, "X", "A")
    index_1, index_2, _ = kit_tables["cell_rise"]
    tables = {name: values * factors.get(name, 1.0) for name, (_, _, values) in kit_tables.items()}
    return {("X", "A", "positive_unate"): (list(index_1), list(index_2), tables)}


# ---- table error -------------------------------------------------------

def test_table_error_by_hand():
    kit_table = [[1.0, 2.0], [4.0, 8.0]]
    ours = [[1.1, 2.0], [4.0, 6.0]]
    errors, skipped = reference.table_errors([0.1, 0.2], [1.0, 2.0], ours, [0.1, 0.2], [1.0, 2.0], kit_table)
    assert errors == pytest.approx([0.1, 0.0, 0.0, 0.25]) and skipped == 0


def test_table_error_interpolates_our_finer_grid():
    # our grid holds an extra point at 0.15; the kit's points are matched exactly
    ours = [[1.0, 2.0], [9.0, 9.0], [4.0, 8.0]]
    errors, skipped = reference.table_errors([0.1, 0.15, 0.2], [1.0, 2.0], ours, [0.1, 0.2], [1.0, 2.0],
                                             [[1.0, 2.0], [4.0, 8.0]])
    assert errors == pytest.approx([0.0, 0.0, 0.0, 0.0]) and skipped == 0


@pytest.mark.parametrize("entry", [0.0, -1.0])
def test_non_positive_kit_entry_is_counted_not_compared(entry):
    kit_table = [[1.0, 2.0], [entry, 8.0]]
    errors, skipped = reference.table_errors([0.1, 0.2], [1.0, 2.0], [[1.1, 2.0], [4.0, 8.0]],
                                             [0.1, 0.2], [1.0, 2.0], kit_table)
    assert errors == pytest.approx([0.1, 0.0, 0.0]) and skipped == 1


@pytest.mark.parametrize("ours, entry", [(4.0, float("nan")), (float("nan"), 4.0)])
def test_entry_that_is_no_number_fails(ours, entry):
    # the lookup refuses a table of ours that holds one
    with pytest.raises(ValueError, match="is not a number|NaN"):
        reference.table_errors([0.1, 0.2], [1.0, 2.0], [[1.0, 2.0], [ours, 8.0]],
                               [0.1, 0.2], [1.0, 2.0], [[1.0, 2.0], [entry, 8.0]])


# ---- cell error --------------------------------------------------------

def test_cell_error_compares_each_arc_with_its_own_kit_arc(buf_8):
    # every entry of the four tables 10% above the kit's
    error = reference.cell_error(buf_8, kit_defaults(buf_8, {
        name: 1.1 for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}))
    assert error.cell == CELL
    assert error.entries == 4 * 49
    assert error.median == pytest.approx(0.1)
    assert error.worst == pytest.approx(0.1)


@pytest.mark.parametrize("table, row", [("cell_rise", 0), ("fall_transition", -1)])
def test_cell_error_worst_is_the_largest_entry(buf_8, table, row):
    # one entry 30% off, first in the error list or last
    factor = np.ones((7, 7))
    factor[row, row] = 1.3
    error = reference.cell_error(buf_8, kit_defaults(buf_8, {table: factor}))
    assert error.worst == pytest.approx(0.3)
    assert error.median == pytest.approx(0.0, abs=1e-9)


# ---- kit rule ----------------------------------------------------------

def test_kit_median_rule_just_past_the_limit():
    inside = reference.CellError("c", 3, 0.10, 0.2, np.array([0.05, 0.10, 0.2]))
    past = reference.CellError("c", 3, 0.1001, 0.2, np.array([0.05, 0.1001, 0.2]))
    assert inside.passes and not past.passes


# ---- two senses ----------------------------------------------------------

def test_each_sense_is_compared_with_its_own_kit_group():
    _, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__mux2i_2"])
    cell = cells["sky130_fd_sc_hd__mux2i_2"]
    defaults = {}
    for related in cell.inputs:
        for sense, tables in shipped.timing_groups(cell, "Y", related).items():
            index_1, index_2, _ = tables["cell_rise"]
            defaults[("Y", related, sense)] = (list(index_1), list(index_2),
                                               {name: values for name, (_, _, values) in tables.items()})
    assert sorted(sense for (_, related, sense) in defaults if related == "S") == ["negative_unate", "positive_unate"]
    assert reference.cell_error(cell, defaults).worst == pytest.approx(0.0, abs=1e-12)

    # the senses exchanged no longer match
    swapped = dict(defaults)
    swapped[("Y", "S", "positive_unate")], swapped[("Y", "S", "negative_unate")] = (
        defaults[("Y", "S", "negative_unate")], defaults[("Y", "S", "positive_unate")])
    assert reference.cell_error(cell, swapped).worst > 0.01


def test_pin_with_two_senses_needs_the_sense_named():
    _, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__mux2i_2"])
    with pytest.raises(shipped.LibertyError, match="senses"):
        shipped.timing_tables(cells["sky130_fd_sc_hd__mux2i_2"], "Y", "S")


# ---- three-state output ------------------------------------------------

EBUFN = "sky130_fd_sc_hd__ebufn_4"


def shifted_kit_defaults(cell, own):
    """The kit's Z tables with index_2 moved from the kit's Z capacitance to own (pF)."""
    kit = cell.pins["Z"].attributes["capacitance"]
    defaults = {}
    for related, sense in (("A", "positive_unate"), ("TE_B", "negative_unate")):
        kit_tables = shipped.timing_tables(cell, "Z", related, sense)
        index_1, index_2, _ = kit_tables["cell_rise"]
        tables = {name: values for name, (_, _, values) in kit_tables.items()}
        defaults[("Z", related, sense)] = (list(index_1), [load - kit + own for load in index_2], tables)
    return defaults


def test_three_state_output_is_compared_at_the_same_external_load():
    _, cells = shipped.read("tt_025C_1v80", [EBUFN])
    cell = cells[EBUFN]
    defaults = shifted_kit_defaults(cell, 0.0097)

    # the kit's own values on an axis moved by the capacitance difference match exactly
    error = reference.cell_error(cell, defaults, {"Z": 0.0097})
    assert error.median == pytest.approx(0.0, abs=1e-9) and error.entries == 2 * 4 * 49

    # compared at the same whole load instead, the small loads differ
    error = reference.cell_error(cell, defaults, {"Z": float(cell.pins["Z"].attributes["capacitance"])})
    assert error.worst > 0.05

    with pytest.raises(ValueError, match="own capacitance"):
        reference.cell_error(cell, defaults)
