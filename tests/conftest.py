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
    import shutil

    from rawcorner.netlists import write_corner
    from rawcorner.pending import rows
    from rawcorner.wires import RESULT_NAME

    build = folder / "build"
    build.mkdir()
    (build / "extract").symlink_to(extraction["folder"], target_is_directory=True)

    # the result file of the run rawcorner wires, as it wrote it
    (build / "wires").mkdir()
    shutil.copyfile(Path(__file__).parent / "cases" / "wires" / "study.toml", build / "wires" / RESULT_NAME)

    pending = rows((Path(__file__).resolve().parents[1] / "signoff" / "pending").read_text())
    return build, write_corner(corner, [cell], build, pending).paths[0]


def one_thread():
    """Environment of an ngspice run with one OpenMP thread."""
    return dict(os.environ, OMP_NUM_THREADS="1")


def run_case_deck(folder, text, label, tstop):
    """The one plot of a deck from tests/cases, after its ngspice log is checked."""
    import subprocess

    from rawcorner import raw, spice

    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder, env=one_thread(),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    spice.check_log(spice.Deck(label, text, [label], [tstop]), (folder / "ngspice.log").read_text() + result.stderr)
    return raw.read_raw(folder / "out.raw")[0]


def ac_plots(folder, template, fields, biases, source, current, frequency):
    """One AC plot of a source's current at each DC bias of another, after the log is checked."""
    import string
    import subprocess

    from rawcorner import raw, spice

    points = "\n".join(
        f"echo {spice.POINT_MARK} {number}\n"
        f"alter {source} dc = {bias:.6g}\nac lin 1 {frequency:g} {frequency:g}\nwrite out.raw i({current})"
        for number, bias in enumerate(biases)
    )
    text = string.Template(Path(template).read_text()).substitute(points=points, **fields)
    (folder / "ac.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "-o", "ac.log", "ac.sp"], cwd=folder, env=one_thread(), check=True,
                   capture_output=True)

    # a failed alter leaves the bias at 0 V, and ngspice still exits 0
    deck = spice.Deck(name="ac", text=text, points=[f"{bias:.4g} V" for bias in biases], tstops=[])
    spice.check_log(deck, (folder / "ac.log").read_text())
    plots = raw.read_raw(folder / "out.raw")
    assert len(plots) == len(biases)
    for plot in plots:
        assert abs(plot["frequency"][0].real / frequency - 1) < 1e-9
    return plots


def mean_ac_capacitance(plots, current, biases, frequency):
    """C(V) from Im(I) / (2 pi f V) at each bias, averaged over the biases' span."""
    import math

    from scipy.integrate import trapezoid

    capacitance = [abs(plot[f"i({current})"][0].imag) / (2 * math.pi * frequency) for plot in plots]
    return trapezoid(capacitance, biases) / (biases[-1] - biases[0])
