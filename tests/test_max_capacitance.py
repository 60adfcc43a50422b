# ----------------------------------------------------------------------
# test_max_capacitance.py  Committed max_capacitance by a second run
# ----------------------------------------------------------------------

from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from rawcorner import arcs, characterise, kit, shipped
from rawcorner.extract import extract_cell, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "rawcorner_sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__buf_8"


def committed_pin(cell, pin):
    library = parse_liberty(LIBRARY.read_text())
    group = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell][0]
    pin_group = [group for group in group.get_groups("pin") if str(group.args[0]).strip('"') == pin][0]
    return library, pin_group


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
