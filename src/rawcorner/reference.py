# ----------------------------------------------------------------------
# reference.py  Error of written tables against the kit's tables
# ----------------------------------------------------------------------

import math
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
    skipped: int = 0           # kit entries at or below zero, not compared

    @property
    def passes(self):
        return self.median <= KIT_MEDIAN_LIMIT


def table_errors(index_1, index_2, table, kit_index_1, kit_index_2, kit_table, load_shift=0.0):
    """Relative errors of a table, interpolated at the kit's points, against the kit's, and the entries left out.

    load_shift (pF) is added to each kit load before the lookup in the
    project's table. A kit entry at or below zero has no relative error: at
    ff the kit's buf_8 switches before a slow input reaches 50%, and its
    delay falls to -0.485 ns. Such entries are counted, not compared; an
    entry that is not a number fails.
    """
    errors, skipped = [], 0
    for row, slew in enumerate(kit_index_1):
        for column, load in enumerate(kit_index_2):
            ours = grids.interpolate(index_1, index_2, table, slew, load + load_shift)
            theirs = float(kit_table[row][column])
            if not (math.isfinite(theirs) and math.isfinite(ours)):
                raise ValueError(f"table entry at ({slew}, {load}) is not a number: ours {ours}, kit {theirs}")
            if theirs <= 0:
                skipped += 1
                continue
            errors.append(abs(ours - theirs) / theirs)
    return errors, skipped


def cell_error(shipped_cell, defaults, own_capacitance=None):
    """defaults maps (output, related, sense) to (index_1, index_2, {table: values}) in ns and pF.

    A three-state output's tables, here and in the kit, are indexed by the
    whole load with the pin's own capacitance in it; own_capacitance maps such
    an output to the project's value (pF), and the two are compared at the
    same external load, the kit's index less the kit's capacitance.
    """
    own_capacitance = own_capacitance or {}
    errors, skipped = [], 0
    for (output, related, sense), (index_1, index_2, tables) in sorted(defaults.items()):
        kit_tables = shipped.timing_tables(shipped_cell, output, related, sense)
        shift = 0.0
        if shipped_cell.pins[output].three_state:
            if output not in own_capacitance:
                raise ValueError(f"{shipped_cell.name} {output}: no own capacitance to compare at")
            shift = own_capacitance[output] - float(shipped_cell.pins[output].attributes["capacitance"])
        for name, (kit_index_1, kit_index_2, kit_values) in kit_tables.items():
            found, left_out = table_errors(index_1, index_2, tables[name], kit_index_1, kit_index_2, kit_values,
                                           shift)
            errors += found
            skipped += left_out
    if not errors:
        raise ValueError(f"{shipped_cell.name}: no table to compare")
    values = np.array(errors)
    return CellError(shipped_cell.name, len(values), float(np.median(values)), float(values.max()), values, skipped)
