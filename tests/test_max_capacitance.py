# ----------------------------------------------------------------------
# test_max_capacitance.py  Committed max_capacitance by a second run
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from conftest import committed, committed_libraries, read_library
from rawcorner import arcs, characterise, kit, shipped
from rawcorner.extract import extract_cell, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "rawcorner_sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__buf_8"


def committed_pin(cell, pin):
    library = read_library(LIBRARY)
    group = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell][0]
    pin_group = [group for group in group.get_groups("pin") if str(group.args[0]).strip('"') == pin][0]
    return library, pin_group


def limit_load(loads, row, limit):
    """Load at which one row of transitions first passes limit, or the last load."""
    over = np.flatnonzero(np.asarray(row) > limit)
    if over.size == 0:
        return float(loads[-1])
    first = over[0]
    assert first > 0, f"the transition at the smallest load already exceeds {limit} ns"
    return float(np.interp(limit, row[first - 1:first + 1], loads[first - 1:first + 1]))


def test_limit_load_in_the_last_interval_and_beyond_it():
    loads = [0.001, 0.01, 0.1, 0.2]
    assert limit_load(loads, [0.02, 0.2, 1.0, 1.5001], 1.5) == pytest.approx(0.1 + 0.1 * 0.5 / 0.5001)
    assert limit_load(loads, [0.02, 0.2, 1.0, 1.4999], 1.5) == 0.2
    assert limit_load(loads, [0.02, 2.0, 1.0, 1.2], 1.5) == pytest.approx(0.001 + 0.009 * 1.48 / 1.98)


@pytest.mark.parametrize("path", committed_libraries())
def test_committed_max_capacitance_follows_its_own_tables(path):
    # the least limit over the worst groups' smallest-slew rows, or the last load where none is reached
    library = read_library(committed(path))
    limit = float(library["default_max_transition"])
    outputs, declared = 0, 0
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            declared += str(pin["direction"]).strip('"') == "output"
            if pin["max_capacitance"] is None:
                continue
            found = []
            for timing in pin.get_groups("timing"):
                if timing["when"] is not None:
                    continue
                for name in ("rise_transition", "fall_transition"):
                    groups = timing.get_groups(name)
                    if groups and groups[0]["index_1"] is not None:
                        _, index_2, values = shipped.table(groups[0])
                        found.append(limit_load(index_2, values[0], limit))
            assert found, f"{cell.args[0]} {pin.args[0]} has no transition table"
            assert float(pin["max_capacitance"]) == pytest.approx(min(found), abs=5e-8), \
                f"{cell.args[0]} {pin.args[0]}"
            outputs += 1
    # every output carries a limit, and the smallest library (ff_n40C_1v95) has three
    assert outputs == declared >= 3


@pytest.mark.slow
def test_transition_at_max_capacitance_meets_the_limit(tmp_path):
    library, pin = committed_pin(CELL, "X")
    limit = float(library["default_max_transition"])
    load = float(pin["max_capacitance"])
    (timing,) = [group for group in pin.get_groups("timing") if group["when"] is None]
    index_1, index_2, _ = shipped.table(timing.get_groups("rise_transition")[0])
    assert index_2[0] < load < index_2[-1]

    netlist = extract_cell(CELL, tmp_path / "extract")
    corner = kit.library_corner("tt_025C_1v80")
    arc = arcs.combinational_arcs(CELL, "X", "A", ["A"])[0]
    job = characterise.Job(
        arc=arc, corner=corner, netlist=str(netlist), ports=subckt_ports(netlist),
        points=[(index_1[0] * 1e-9, load * 1e-12)], run_root=str(tmp_path / "runs"), cache_dir="",
    )
    values = characterise.run_job(job)[1]
    slowest = max(values["rise_transition"][0], values["fall_transition"][0]) * 1e9

    # the slower edge reaches the library's max_transition at that load
    assert slowest == pytest.approx(limit, rel=0.03)
