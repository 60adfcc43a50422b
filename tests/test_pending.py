# ----------------------------------------------------------------------
# test_pending.py  The guard keeps to the project's own gates
# ----------------------------------------------------------------------

import pytest

from rawcorner.pending import PendingError, gate_rows, rows

LISTED = (
    "rawcorner:liberty:ss_100C_1v60/present  corner not built yet\n"
    "rawcorner:liberty:sky130_fd_sc_hd__a2bb2o_1/tt_025C_1v80*/present  kit median 10.4%, left out\n"
    "own:missing:setup_hold_unseen  check not built yet\n"
    "own:layer:met1  left out of the corner scaling at 12.0%\n"
    "own:check:class_parts_single  7 capacitors miss the part-sum bound\n"
)


def test_presence_and_missing_rows_pass():
    assert gate_rows(LISTED) == []


@pytest.mark.parametrize("row", [
    "own:gate:wire_model  met1 median 12.0%",
    "own:gate:setup_hold  missed by 7 ps",
    "own:gate:timed_paths  path off by 12%",
    "own:gate  any",
])
def test_own_gate_row_fails(row):
    assert gate_rows(LISTED + row + "\n") == [row.split()[0]]


# signoff ends FAIL on these rows itself
@pytest.mark.parametrize("row", [
    "rawcorner:arcs  delays off",
    "rawcorner:arcs:sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/A-X/rise  4 ps off",
    "rawcorner:reference:tt_025C_1v80/extracted  median 10.4%",
    "*:reference  any",
])
def test_signoff_check_row_is_left_to_signoff(row):
    assert gate_rows(LISTED + row + "\n") == []


@pytest.mark.parametrize("line", [
    "rawcorner:liberty:x/present",
    "not a key  some reason",
])
def test_garbled_row_fails(line):
    with pytest.raises(PendingError):
        gate_rows(LISTED + line + "\n")


def test_empty_list_passes():
    assert rows("") == []
    assert gate_rows("") == []
