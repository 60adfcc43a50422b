# ----------------------------------------------------------------------
# conftest.py  Shared extraction of the six cells
# ----------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from rawcorner import kit
from rawcorner.extract import extract_cells

JOBS = min(4, len(os.sched_getaffinity(0)))


def snapshot(folder):
    return {
        path: (path.stat().st_size, path.stat().st_mtime_ns)
        for path in sorted(folder.rglob("*"))
        if path.is_file()
    }


# one stage-1 run, with its class split, serves every test module
@pytest.fixture(scope="session")
def extraction(tmp_path_factory):
    before = snapshot(kit.pdk_root())
    folder = tmp_path_factory.mktemp("extract")
    netlists = extract_cells(kit.CELLS, folder, jobs=JOBS)
    after = snapshot(kit.pdk_root())
    return {"folder": folder, "netlists": netlists, "before": before, "after": after}


def corner_netlist(extraction, folder, corner, cell):
    """A build folder over the shared extraction, with one cell's netlist at a library corner."""
    from rawcorner.netlists import write_corner
    from rawcorner.pending import rows

    build = folder / "build"
    build.mkdir()
    (build / "extract").symlink_to(extraction["folder"], target_is_directory=True)
    pending = rows((Path(__file__).resolve().parents[1] / "signoff" / "pending").read_text())
    return build, write_corner(corner, [cell], build, pending).paths[0]


def run_case_deck(folder, text, label, tstop):
    """The one plot of a deck from tests/cases, after its ngspice log is checked."""
    import subprocess

    from rawcorner import raw, spice

    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    spice.check_log(spice.Deck(label, text, [label], [tstop]), (folder / "ngspice.log").read_text() + result.stderr)
    return raw.read_raw(folder / "out.raw")[0]
