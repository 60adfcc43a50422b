# ----------------------------------------------------------------------
# test_extract.py  Magic extraction of kit cells
# ----------------------------------------------------------------------

import os
import stat

import pytest

from conftest import JOBS
from rawcorner import kit
from rawcorner.extract import (
    ExtractError,
    extract_cell,
    extract_cells,
    sort_capacitors,
    subckt_ports,
)


# a missing Magic or kit makes these tests fail, never skip
needs_magic = pytest.mark.slow


def snapshot(folder):
    return {
        path: (path.stat().st_size, path.stat().st_mtime_ns)
        for path in sorted(folder.rglob("*"))
        if path.is_file()
    }


def kit_netlist():
    return kit.cell_library() / "spice" / "sky130_fd_sc_hd.spice"


# ---- extraction of the six cells -------------------------------------

@pytest.fixture(scope="module")
def extracted(extraction):
    return extraction


@pytest.mark.slow
@needs_magic
def test_kit_unchanged(extracted):
    assert extracted["after"] == extracted["before"]


@pytest.mark.slow
@needs_magic
def test_every_cell_extracted(extracted):
    netlists = extracted["netlists"]
    assert list(netlists) == list(kit.CELLS)

    for cell, netlist in netlists.items():
        assert netlist == netlist.parent.parent / cell / f"{cell}.spice"
        assert netlist.stat().st_size > 0
        assert (netlist.parent / f"{cell}.ext").stat().st_size > 0
        assert (netlist.parent / "run" / "magic.log").is_file()


@pytest.mark.slow
@needs_magic
@pytest.mark.parametrize("cell", kit.CELLS)
def test_ports_match_kit(extracted, cell):
    ports = subckt_ports(extracted["netlists"][cell], cell)

    assert len(ports) == len(set(ports))
    assert set(ports) == set(subckt_ports(kit_netlist(), cell))


@pytest.mark.slow
@needs_magic
@pytest.mark.parametrize("cell", kit.CELLS)
def test_capacitors_and_transistors(extracted, cell):
    lines = extracted["netlists"][cell].read_text().splitlines()
    kinds = {line[0].upper() for line in lines if line.strip()}

    assert "C" in kinds
    assert "X" in kinds
    assert "R" not in kinds


@pytest.mark.slow
@needs_magic
def test_second_extraction_identical(extracted, tmp_path):
    cells = ["sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__sdfxtp_1"]
    again = extract_cells(cells, tmp_path, jobs=JOBS)

    for cell in cells:
        assert again[cell].read_bytes() == extracted["netlists"][cell].read_bytes()


@pytest.mark.slow
@needs_magic
def test_unknown_cell_fails(tmp_path):
    cell = "sky130_fd_sc_hd__nocell_1"
    before = snapshot(kit.pdk_root())

    with pytest.raises(ExtractError, match=cell):
        extract_cell(cell, tmp_path)

    assert not (tmp_path / cell / f"{cell}.spice").exists()
    assert snapshot(kit.pdk_root()) == before


@pytest.mark.slow
@needs_magic
def test_failure_among_cells_names_it(tmp_path):
    cells = ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nocell_1"]

    with pytest.raises(ExtractError, match="sky130_fd_sc_hd__nocell_1"):
        extract_cells(cells, tmp_path, jobs=JOBS)


# ---- netlist parsing -------------------------------------------------

def test_subckt_ports_joins_continuations(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        "* header\n"
        ".subckt first A Y\n"
        ".ends\n"
        ".SUBCKT second A B\n"
        "+ VGND VPWR\n"
        "+ Y\n"
        "X0 Y A VGND VGND nfet\n"
        ".ends\n"
    )

    assert subckt_ports(netlist) == ["A", "Y"]
    assert subckt_ports(netlist, "second") == ["A", "B", "VGND", "VPWR", "Y"]
    with pytest.raises(ExtractError, match="third"):
        subckt_ports(netlist, "third")


def test_capacitor_order_is_canonical():
    head = ".subckt cell A Y\nX0 Y A VGND VNB nfet w=1 l=0.15\n"
    first = head + "C0 Y A 0.5f\nC1 A VNB 0.2f\nC2 Y VNB 0\n.ends\n"
    second = head + "C0 Y VNB 0\nC1 Y A 0.5f\nC2 A VNB 0.2f\n.ends\n"

    assert sort_capacitors(first) == sort_capacitors(second)
    assert sort_capacitors(first) == head + "C0 A VNB 0.2f\nC1 Y A 0.5f\nC2 Y VNB 0\n.ends\n"


# ---- failures of a stand-in magic ------------------------------------

@pytest.fixture
def fake_magic(tmp_path, monkeypatch):
    kit_root = tmp_path / "pdk"
    (kit_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "mag").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(kit_root))

    tools = tmp_path / "bin"
    tools.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def install(body):
        script = tools / "magic"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(script.stat().st_mode | stat.S_IXUSR)

    return install


def write_outputs(cell):
    return (
        f'echo ".subckt {cell} A Y" > "$RAWCORNER_RUNDIR/{cell}.spice"\n'
        f'echo "tech sky130A" > "$RAWCORNER_RUNDIR/{cell}.ext"\n'
    )


def test_nonzero_exit_is_failure(fake_magic, tmp_path):
    fake_magic(write_outputs("cell_a") + "exit 3\n")

    with pytest.raises(ExtractError, match="cell_a.*exited with 3"):
        extract_cell("cell_a", tmp_path / "out")


def test_error_line_is_failure(fake_magic, tmp_path):
    fake_magic(write_outputs("cell_a") + "echo 'Error parsing \"extract.tcl\": bad'\n")

    with pytest.raises(ExtractError, match="cell_a.*Error parsing"):
        extract_cell("cell_a", tmp_path / "out")


def test_empty_netlist_is_failure(fake_magic, tmp_path):
    fake_magic(write_outputs("cell_a") + ': > "$RAWCORNER_RUNDIR/cell_a.spice"\n')

    with pytest.raises(ExtractError, match="cell_a.*cell_a.spice"):
        extract_cell("cell_a", tmp_path / "out")


def test_missing_ext_is_failure(fake_magic, tmp_path):
    fake_magic(write_outputs("cell_a") + 'rm "$RAWCORNER_RUNDIR/cell_a.ext"\n')

    with pytest.raises(ExtractError, match="cell_a.*cell_a.ext"):
        extract_cell("cell_a", tmp_path / "out")


def test_other_subckt_is_failure(fake_magic, tmp_path):
    fake_magic(write_outputs("cell_b").replace("cell_b.", "cell_a."))

    with pytest.raises(ExtractError, match="no .subckt line for cell_a"):
        extract_cell("cell_a", tmp_path / "out")


def test_stand_in_output_is_copied(fake_magic, tmp_path):
    fake_magic(write_outputs("cell_a"))
    out_dir = tmp_path / "out"
    stale = out_dir / "cell_a" / "run" / "stale.txt"
    stale.parent.mkdir(parents=True)
    stale.write_text("old")

    netlist = extract_cell("cell_a", out_dir)

    assert netlist == out_dir.resolve() / "cell_a" / "cell_a.spice"
    assert subckt_ports(netlist) == ["A", "Y"]
    assert not stale.exists()
