# ----------------------------------------------------------------------
# test_pending.py  The guard that keeps accuracy gates off the list
# ----------------------------------------------------------------------

import pytest

from rawcorner.pending import PendingError, gate_rows, rows

PRESENCE = (
    "rawcorner:liberty:ss_100C_1v60/present  corner not built yet\n"
    "rawcorner:liberty:sky130_fd_sc_hd__a2bb2o_1/tt_025C_1v80/present  kit median 10.4%, left out\n"
    "own:missing:wire_study  the wire study is not built yet\n"
)


def test_presence_rows_pass():
    assert gate_rows(PRESENCE) == []


@pytest.mark.parametrize("row", [
    "rawcorner:reference:tt_025C_1v80/extracted  median 10.4%",
    "rawcorner:arcs  delays off",
    "rawcorner:arcs:sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/A-X/rise  4 ps off",
    "*:reference  any",
    "own:gate:setup_hold  missed by 7 ps",
])
def test_gate_row_fails(row):
    assert gate_rows(PRESENCE + row + "\n") == [row.split()[0]]


def test_garbled_row_fails():
    with pytest.raises(PendingError):
        rows("rawcorner:liberty:x/present\n")
    with pytest.raises(PendingError):
        rows("not a key  some reason\n")


def test_empty_list_has_no_rows():
    assert rows("") == []
