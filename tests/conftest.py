# ----------------------------------------------------------------------
# conftest.py  Shared extraction, worker CPUs and committed libraries
# ----------------------------------------------------------------------

import fcntl
import functools
import json
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from rawcorner import kit
from rawcorner.extract import ExtractError, extract_cells

ROOT = Path(__file__).resolve().parents[1]


# ---- CPUs per worker ---------------------------------------------------

def worker_cpus():
    """Usable CPUs shared out over the xdist workers of the run, at least one."""
    workers = int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return max(1, len(os.sched_getaffinity(0)) // workers)


JOBS = min(4, worker_cpus())


# ---- shared extraction -------------------------------------------------

def snapshot(folder):
    return {
        path: (path.stat().st_size, path.stat().st_mtime_ns)
        for path in sorted(folder.rglob("*"))
        if path.is_file()
    }


def run_folder(tmp_path_factory):
    """Base temporary folder of the whole run, which every xdist worker's own folder sits in."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if "PYTEST_XDIST_WORKER" in os.environ else base


def write_marker(marker, outcome):
    written = marker.with_suffix(".part")
    written.write_text(json.dumps(outcome))
    written.replace(marker)


def extract_once(shared, marker):
    """Stage 1 into a fresh folder under shared, its outcome or its error written to marker."""
    folder = Path(tempfile.mkdtemp(prefix="extract-", dir=shared))
    try:
        before = snapshot(kit.pdk_root())
        # the workers that need it wait on this one run, so it takes every usable CPU
        netlists = extract_cells(kit.CELLS, folder, jobs=min(4, len(os.sched_getaffinity(0))))
        after = snapshot(kit.pdk_root())
    except Exception as error:
        write_marker(marker, {"error": f"{type(error).__name__}: {error}"})
        raise

    write_marker(marker, {
        "folder": str(folder),
        "netlists": {cell: str(path) for cell, path in netlists.items()},
        "before": [[str(path), *stat] for path, stat in before.items()],
        "after": [[str(path), *stat] for path, stat in after.items()],
    })


# One stage-1 run, with its class split, serves every test module of every
# worker. The first worker to take the lock extracts and the others wait on
# it, so the kit snapshot still brackets exactly one extraction.
@pytest.fixture(scope="session")
def extraction(tmp_path_factory):
    shared = run_folder(tmp_path_factory)
    marker = shared / "extraction.json"
    with open(shared / "extraction.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not marker.exists():
            extract_once(shared, marker)
        outcome = json.loads(marker.read_text())

    if "error" in outcome:
        raise ExtractError(f"the shared extraction of this run failed: {outcome['error']}")
    return {
        "folder": Path(outcome["folder"]),
        "netlists": {cell: Path(path) for cell, path in outcome["netlists"].items()},
        "before": {Path(path): (size, mtime) for path, size, mtime in outcome["before"]},
        "after": {Path(path): (size, mtime) for path, size, mtime in outcome["after"]},
    }


# ---- committed libraries -----------------------------------------------

@dataclass(frozen=True)
class NoLibrary:
    """Stands in for the libraries of a folder that holds none."""
    folder: Path


def committed_libraries(folder=ROOT / "lib"):
    """One case per library under folder, or one failing case when there is none."""
    paths = sorted(Path(folder).glob("*.lib"))
    if not paths:
        return [pytest.param(NoLibrary(Path(folder)), id="no-library")]
    return [pytest.param(path, id=path.name) for path in paths]


def committed(case):
    """The library of one case; the stand-in of an empty folder fails the test."""
    if isinstance(case, NoLibrary):
        pytest.fail(f"no library under {case.folder}, so nothing was checked")
    return case


@functools.lru_cache(maxsize=None)
def parsed_library(path, mtime_ns):
    return parse_liberty(Path(path).read_text())


def read_library(path):
    """A committed library, parsed once per worker; callers must not change it."""
    path = Path(path).resolve()
    return parsed_library(path, path.stat().st_mtime_ns)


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
