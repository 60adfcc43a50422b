# ----------------------------------------------------------------------
# test_library.py  Library assembly: groups, limits, kit rule, grid
# ----------------------------------------------------------------------

import numpy as np
import pytest

from rawcorner import arcs, kit, liberty, library, reference, shipped
from rawcorner.characterise import ArcResult

INDEX_1 = [0.01, 0.1]
INDEX_2 = [0.001, 0.01, 0.1]


def result(related, side, offset, sense="positive_unate"):
    arc = arcs.Arc("cell_1", "X", related, sense, side)
    base = np.array([[0.1, 0.2, 1.0], [0.2, 0.3, 2.0]])
    tables = {name: base + offset for name in liberty.DELAY_TABLES}
    return ArcResult(arc, INDEX_1, INDEX_2, tables, 1e-15 + offset * 1e-15, 2e-15)


# ---- groups ------------------------------------------------------------

def test_worst_group_takes_slower_state_in_either_order():
    slow = result("A", (("B", True),), 0.5)
    fast = result("A", (("B", False),), 0.0)
    for order in ([slow, fast], [fast, slow]):
        models = library.timing_models(order)
        default = [model for model in models if not model.when][0]
        assert default.tables["cell_rise"][0][0] == pytest.approx(0.6)
        assert sorted(model.when for model in models if model.when) == ["!B", "B"]


def test_states_on_different_grids_fail():
    first = result("A", (("B", True),), 0.0)
    second = result("A", (("B", False),), 0.0)
    second.index_2 = [0.001, 0.02, 0.1]
    with pytest.raises(library.LibraryError):
        library.timing_models([first, second])


# ---- pin capacitance and max_capacitance -------------------------------

def test_pin_capacitance_takes_greatest_charge_in_either_order():
    assert library.pin_capacitance([1.8e-15, 3.6e-15], 1.8) == pytest.approx(0.002)
    assert library.pin_capacitance([3.6e-15, 1.8e-15], 1.8) == pytest.approx(0.002)
    with pytest.raises(library.LibraryError):
        library.pin_capacitance([], 1.8)


def test_max_capacitance_takes_least_limit_in_either_order():
    weak = liberty.TimingModel("A", "positive_unate", "", INDEX_1, INDEX_2, {
        "rise_transition": np.array([[0.1, 1.0, 2.0], [0.1, 1.0, 2.0]]),
        "fall_transition": np.array([[0.1, 0.2, 1.0], [0.1, 0.2, 1.0]]),
    })
    strong = liberty.TimingModel("B", "positive_unate", "", INDEX_1, INDEX_2, {
        "rise_transition": np.array([[0.1, 0.2, 1.0], [0.1, 0.2, 1.0]]),
        "fall_transition": np.array([[0.1, 0.2, 1.0], [0.1, 0.2, 1.0]]),
    })
    # the weak rise reaches 1.5 ns halfway between 0.01 and 0.1 pF
    assert library.output_max_capacitance([weak, strong], 1.5) == pytest.approx(0.055)
    assert library.output_max_capacitance([strong, weak], 1.5) == pytest.approx(0.055)


# ---- kit rule ----------------------------------------------------------

def test_kit_median_rule_just_past_the_limit():
    inside = reference.CellError("c", 3, 0.10, 0.2, np.array([0.05, 0.10, 0.2]))
    past = reference.CellError("c", 3, 0.1001, 0.2, np.array([0.05, 0.1001, 0.2]))
    assert inside.passes and not past.passes


def test_corner_median_pools_the_entries():
    first = reference.CellError("a", 2, 0.0, 0.0, np.array([0.01, 0.02]))
    second = reference.CellError("b", 3, 0.0, 0.0, np.array([0.03, 0.20, 0.30]))
    assert reference.corner_median([first, second]) == (pytest.approx(0.03), 5)


# ---- frozen grid -------------------------------------------------------

def test_frozen_tt_grid_starts_from_shipped_indices():
    frozen = library.load_grid("tt")
    cells = sorted({key[0] for key in frozen})
    _, shipped_cells = shipped.read("tt_025C_1v80", cells)
    for (cell, related, output), (index_1, index_2) in frozen.items():
        kit_1, kit_2, _ = shipped.timing_tables(shipped_cells[cell], output, related)["cell_rise"]
        for value in kit_1:
            assert min(abs(value - point) for point in index_1) <= 1e-6 * value
        for value in kit_2:
            assert min(abs(value - point) for point in index_2) <= 1e-6 * value


def test_frozen_grid_covers_every_built_arc():
    frozen = library.load_grid("tt")
    for corner, cells in library.CORNER_CELLS.items():
        _, shipped_cells = shipped.read(kit.library_corner(corner).device, list(cells))
        for cell in cells:
            pin = shipped_cells[cell]
            for output in pin.outputs:
                for arc in arcs.combinational_arcs(cell, output, pin.pins[output].function, pin.inputs):
                    assert (cell, arc.related, output) in frozen
