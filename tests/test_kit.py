# ----------------------------------------------------------------------
# test_kit.py  Corner names and the shipped Liberty reader
# ----------------------------------------------------------------------

import pytest

from rawcorner import kit, shipped


@pytest.mark.parametrize("name, device, interconnect, temp", [
    ("tt_025C_1v80", "tt_025C_1v80", "nominal", 25.0),
    ("ff_n40C_1v95_cmin", "ff_n40C_1v95", "cmin", -40.0),
    ("ss_150C_1v60_cmax", "ss_100C_1v60", "cmax", 150.0),
])
def test_library_corner(name, device, interconnect, temp):
    corner = kit.library_corner(name)
    assert (corner.device, corner.interconnect, corner.temp) == (device, interconnect, temp)


@pytest.mark.parametrize("name", ["nokit_025C_1v80", "tt_025C_1v80_cmid", "tt_025C_1v80_"])
def test_unknown_corner_fails(name):
    with pytest.raises(kit.KitError):
        kit.library_corner(name)


def test_unknown_kit_liberty_fails():
    with pytest.raises(kit.KitError):
        kit.shipped_liberty("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError):
        kit.pdk_root()


def test_library_without_cells_fails():
    with pytest.raises(shipped.LibertyError):
        shipped.split_library('library ("x") {\n  time_unit : "1ns";\n}\n')


def test_unbalanced_cell_fails():
    with pytest.raises(shipped.LibertyError):
        shipped.split_library('library ("x") {\n  cell ("a") {\n    area : 1;\n')


def test_missing_cell_fails():
    with pytest.raises(shipped.LibertyError, match="nocell"):
        shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__nocell_1"])
