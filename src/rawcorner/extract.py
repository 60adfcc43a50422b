# ----------------------------------------------------------------------
# extract.py  Magic extraction of kit cells
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from itertools import groupby
from pathlib import Path

from rawcorner import classes, kit, tech
from rawcorner.ext import ExtFileError

TEMPLATE = Path(__file__).resolve().parents[2] / "tcl" / "extract.tcl"

# Search Magic's log too, because Magic exits 0 on a Tcl error or a missing cell.
ERROR_LINE = re.compile(r"^(Error\b.*|.*couldn't be read.*|Creating new cell)$", re.MULTILINE)


class ExtractError(RuntimeError):
    pass


# ---- netlist ---------------------------------------------------------

def subckt_ports(netlist, cell=None):
    text = Path(netlist).read_text()
    logical = re.sub(r"\n\+", " ", text)

    for line in logical.splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        if cell is None or words[1] == cell:
            return words[2:]

    wanted = f" for {cell}" if cell else ""
    raise ExtractError(f"{netlist}: no .subckt line{wanted}")


# Sort and renumber the capacitor lines, because Magic writes them in hash-table
# order, which changes from run to run.
def sort_capacitors(text):
    lines = []
    for capacitors, group in groupby(text.splitlines(keepends=True), key=is_capacitor):
        group = list(group)
        if capacitors:
            bodies = sorted(line.split(None, 1)[1] for line in group)
            group = [f"C{index} {body}" for index, body in enumerate(bodies)]
        lines.extend(group)
    return "".join(lines)


def is_capacitor(line):
    return line[:1] in ("C", "c") and len(line.split()) >= 4


# ---- run folder ------------------------------------------------------

def fresh_folder(path):
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)


def run_magic(label, run_dir, script, variables):
    """Magic in batch on one Tcl script, in its own run folder."""
    log = run_dir / "magic.log"
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(script)]
    env = dict(os.environ, **variables)

    # Close stdin, or a script that stops before quit leaves Magic waiting at
    # its prompt; a run that still hangs is left to CI's own time limit.
    try:
        with log.open("w") as stream:
            result = subprocess.run(
                command,
                cwd=run_dir,
                env=env,
                stdin=subprocess.DEVNULL,
                stdout=stream,
                stderr=subprocess.STDOUT,
            )
    except FileNotFoundError:
        raise ExtractError(f"{label}: magic is not on PATH") from None

    if result.returncode != 0:
        raise ExtractError(f"{label}: Magic exited with {result.returncode}, see {log}")

    errors = ERROR_LINE.findall(log.read_text(errors="replace"))
    if errors:
        raise ExtractError(f"{label}: Magic reported '{errors[0]}', see {log}")


# ---- extraction ------------------------------------------------------

def magic_variables(cell, run_dir, tech_path=None):
    return {
        "RAWCORNER_CELL": cell,
        "RAWCORNER_RUNDIR": str(run_dir),
        "RAWCORNER_MAGDIR": str(kit.mag_dir()),
        "RAWCORNER_TECH": str(tech_path) if tech_path else "",
    }


def extract_cell(cell, out_dir):
    cell_dir = Path(out_dir).resolve() / cell
    run_dir = cell_dir / "run"
    outputs = [f"{cell}.spice", f"{cell}.ext"]

    if not TEMPLATE.is_file():
        raise ExtractError(f"{cell}: no Magic script at {TEMPLATE}")
    try:
        kit.mag_dir()
    except kit.KitError as error:
        raise ExtractError(f"{cell}: {error}") from None

    # Remove earlier copies so that a failed run leaves no stale netlist.
    fresh_folder(run_dir)
    for name in outputs:
        (cell_dir / name).unlink(missing_ok=True)

    run_magic(cell, run_dir, TEMPLATE, magic_variables(cell, run_dir))

    for name in outputs:
        path = run_dir / name
        if not path.is_file() or path.stat().st_size == 0:
            raise ExtractError(f"{cell}: Magic wrote no {name} in {run_dir}")
    subckt_ports(run_dir / f"{cell}.spice", cell)

    netlist = cell_dir / f"{cell}.spice"
    netlist.write_text(sort_capacitors((run_dir / netlist.name).read_text()))
    shutil.copyfile(run_dir / f"{cell}.ext", cell_dir / f"{cell}.ext")
    return netlist


def extract_class(cell, variant, tech_path, out_dir):
    """One class variant of a cell, in a run folder of its own."""
    run_dir = Path(out_dir).resolve() / cell / "classes" / variant
    fresh_folder(run_dir)
    run_magic(f"{cell} variant {variant}", run_dir, TEMPLATE, magic_variables(cell, run_dir, tech_path))
    path = run_dir / f"{cell}.ext"
    if not path.is_file() or path.stat().st_size == 0:
        raise ExtractError(f"{cell} variant {variant}: Magic wrote no {path.name} in {run_dir}")
    return path


def extract_cells(cells, out_dir, jobs):
    """Nominal extraction and class split of each cell, with the part-sum check."""
    cells = list(dict.fromkeys(cells))
    out_dir = Path(out_dir).resolve()
    try:
        variants = classes.write_variants(tech.default_path(), out_dir / "tech")
    except (classes.ClassError, kit.KitError, OSError) as error:
        raise ExtractError(f"class variants: {error}") from None

    netlists = {}
    failures = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(extract_cell, cell, out_dir) for cell in cells}
        variant_futures = {(cell, name): pool.submit(extract_class, cell, name, path, out_dir)
                         for cell in cells for name, path in variants.items()}
        for cell, future in futures.items():
            try:
                netlists[cell] = future.result()
            except ExtractError as error:
                failures.append(str(error))
        variant_exts = {}
        for (cell, name), future in variant_futures.items():
            try:
                variant_exts.setdefault(cell, {})[name] = future.result()
            except ExtractError as error:
                failures.append(str(error))

    if failures:
        raise ExtractError("; ".join(failures))

    for cell in cells:
        try:
            parts = classes.split(out_dir / cell / f"{cell}.ext", variant_exts[cell])
        except (classes.ClassError, ExtFileError) as error:
            raise ExtractError(f"{cell}: {error}") from None
        classes.write_parts(out_dir / cell / "parts.csv", parts)
    return netlists
