# ----------------------------------------------------------------------
# reference.py  Error of written tables against the kit's tables
# ----------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from . import grids, shipped

KIT_MEDIAN_LIMIT = 0.10


@dataclass
class CellError:
    cell: str
    entries: int
    median: float
    worst: float
    errors: np.ndarray

    @property
    def passes(self):
        return self.median <= KIT_MEDIAN_LIMIT


def table_errors(index_1, index_2, table, kit_index_1, kit_index_2, kit_table, load_shift=0.0):
    """Relative error of a table, interpolated at the kit's points, against the kit's.

    load_shift (pF) is added to each kit load before the lookup in the
    project's table.
    """
    errors = []
    for row, slew in enumerate(kit_index_1):
        for column, load in enumerate(kit_index_2):
            ours = grids.interpolate(index_1, index_2, table, slew, load + load_shift)
            theirs = kit_table[row][column]
            if theirs <= 0:
                raise ValueError(f"kit table entry {theirs} at ({slew}, {load}) is not positive")
            errors.append(abs(ours - theirs) / theirs)
    return errors


def cell_error(shipped_cell, defaults, own_capacitance=None):
    """defaults maps (output, related, sense) to (index_1, index_2, {table: values}) in ns and pF.

    A three-state output's tables, here and in the kit, are indexed by the
    whole load with the pin's own capacitance in it; own_capacitance maps such
    an output to the project's value (pF), and the two are compared at the
    same external load, the kit's index less the kit's capacitance.
    """
    own_capacitance = own_capacitance or {}
    errors = []
    for (output, related, sense), (index_1, index_2, tables) in sorted(defaults.items()):
        kit_tables = shipped.timing_tables(shipped_cell, output, related, sense)
        shift = 0.0
        if shipped_cell.pins[output].three_state:
            if output not in own_capacitance:
                raise ValueError(f"{shipped_cell.name} {output}: no own capacitance to compare at")
            shift = own_capacitance[output] - float(shipped_cell.pins[output].attributes["capacitance"])
        for name, (kit_index_1, kit_index_2, kit_values) in kit_tables.items():
            errors += table_errors(index_1, index_2, tables[name], kit_index_1, kit_index_2, kit_values, shift)
    if not errors:
        raise ValueError(f"{shipped_cell.name}: no table to compare")
    values = np.array(errors)
    return CellError(shipped_cell.name, len(values), float(np.median(values)), float(values.max()), values)
