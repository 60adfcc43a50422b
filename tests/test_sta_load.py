# ----------------------------------------------------------------------
# test_sta_load.py  Load OpenSTA looks up for a three-state output
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import NoLibrary, committed, committed_libraries
from rawcorner import kit, liberty, shipped

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "tcl" / "sta_load.tcl"
NETLIST = ROOT / "tests" / "cases" / "designs" / "ebufn_load.v"
TOP     = "ebufn_load"

TRISTATE              = "sky130_fd_sc_hd__ebufn_4"
BUFFER                = "sky130_fd_sc_hd__buf_8"
SYNTHETIC_CAPACITANCE = 0.0097          # pF, on Z
LOADS                 = (0.001, 0.01)   # pF, set_load on both ports
TOLERANCE             = 1e-6            # pF

BUFFER_ARCS    = {"A ^ -> X ^", "A v -> X v"}
SYNTHETIC_ARCS = {"A ^ -> Z ^", "A v -> Z v", "TE_B v -> Z Z1", "TE_B v -> Z Z0"}
COMMITTED_ARCS = {"A ^ -> Z ^", "A v -> Z v"}

# ---- report lines ------------------------------------------------------
CELL_LINE = re.compile(r"^Cell: (\S+)$")
ARC_LINE  = re.compile(r"^(\S+) ([\^v]) -> (\S+) (\S+)$")
LOAD_LINE = re.compile(r"total_output_net_capacitance = ([-+0-9.eE]+)$")
COMPLAINT = re.compile(r"\b(warning|error)\b", re.IGNORECASE)


# ---- running sta -------------------------------------------------------

def run_sta(library, load):
    executable = shutil.which("sta")
    if executable is None:
        pytest.fail("sta is not on PATH")
    environment = dict(os.environ,
                       RAWCORNER_LIBERTY=str(library), RAWCORNER_NETLIST=str(NETLIST),
                       RAWCORNER_TOP=TOP, RAWCORNER_LOAD=repr(load))
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                            env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        pytest.fail(f"sta exited with {result.returncode}:\n{output}")
    complaints = [line for line in output.splitlines() if COMPLAINT.search(line)]
    if complaints:
        pytest.fail("sta complained:\n" + "\n".join(complaints))
    return result.stdout


def looked_up_loads(text):
    """Loads of every report_dcalc table, by cell and arc."""
    loads = {}
    cell = arc = None
    for line in text.splitlines():
        line = line.rstrip()
        if match := CELL_LINE.match(line):
            cell, arc = match.group(1), None
        elif match := ARC_LINE.match(line):
            if cell is None:
                pytest.fail(f"arc before any cell in sta output: {line}")
            arc = line
            loads.setdefault(cell, {}).setdefault(arc, [])
        elif match := LOAD_LINE.search(line):
            if arc is None:
                pytest.fail(f"load outside an arc in sta output: {line}")
            loads[cell][arc].append(float(match.group(1)))
    for cell, arcs in loads.items():
        for arc, values in arcs.items():
            if not values:
                pytest.fail(f"{cell} arc {arc} reports no load")
    return loads


def single_load(values, where):
    if max(values) - min(values) > TOLERANCE:
        pytest.fail(f"{where} is looked up at several loads {values}")
    return values[0]


# ---- library facts -----------------------------------------------------

def cell_group(path, cell):
    text = path.read_text()
    header, spans = shipped.split_library(text)
    if cell not in spans:
        pytest.fail(f"{path.name} has no {cell}")
    start, end = spans[cell]
    library = parse_liberty(header + text[start:end] + "\n}\n")
    return library.get_groups("cell")[0]


def pin_capacitance(path, cell, pin):
    groups = [group for group in cell_group(path, cell).get_groups("pin")
              if str(group.args[0]).strip('"') == pin]
    if len(groups) != 1:
        pytest.fail(f"{cell} in {path.name} has {len(groups)} pins {pin}")
    value = groups[0]["capacitance"]
    return None if value is None else float(value)


def holds(path, cell):
    return cell in shipped.split_library(path.read_text())[1]


# ---- synthetic library -------------------------------------------------

def tables(index_1, index_2, offset):
    # every entry differs, so no two corners of a table agree
    slews, loads = np.meshgrid(index_1, index_2, indexing="ij")
    base = 0.05 + 0.3 * slews + 2.0 * loads + 0.001 * np.arange(slews.size).reshape(slews.shape)
    return {name: base + offset + 0.01 * number for number, name in enumerate(liberty.DELAY_TABLES)}


def synthetic_cells(shipped_cells):
    index_1 = [0.01, 0.1, 1.0]
    index_2 = [0.0005, 0.005, 0.05, 0.2]
    enable = liberty.TimingModel("TE_B", "negative_unate", "", index_1, index_2,
                                 tables(index_1, index_2, 0.2), timing_type="three_state_enable")
    driven = liberty.TimingModel("A", "positive_unate", "", index_1, index_2, tables(index_1, index_2, 0.1))
    buffered = liberty.TimingModel("A", "positive_unate", "", index_1, index_2, tables(index_1, index_2, 0.3))

    tristate_pins = [
        liberty.PinModel("A", "input", rise_capacitance=0.0026, fall_capacitance=0.0024),
        liberty.PinModel("TE_B", "input", rise_capacitance=0.0075, fall_capacitance=0.0063),
        liberty.PinModel("Z", "output", function="(A)", max_capacitance=0.2, timing=[driven, enable],
                         three_state="(TE_B)", capacitance=SYNTHETIC_CAPACITANCE),
    ]
    buffer_pins = [
        liberty.PinModel("A", "input", rise_capacitance=0.0024, fall_capacitance=0.0023),
        liberty.PinModel("X", "output", function="(A)", max_capacitance=0.2, timing=[buffered]),
    ]
    return [
        liberty.CellModel(TRISTATE, shipped_cells[TRISTATE].area,
                          shipped_cells[TRISTATE].group.get_groups("pg_pin"), tristate_pins),
        liberty.CellModel(BUFFER, shipped_cells[BUFFER].area,
                          shipped_cells[BUFFER].group.get_groups("pg_pin"), buffer_pins),
    ]


@pytest.fixture(scope="module")
def synthetic_library(tmp_path_factory):
    header, shipped_cells = shipped.read("tt_025C_1v80", [TRISTATE, BUFFER])
    corner = kit.library_corner("tt_025C_1v80")
    path = tmp_path_factory.mktemp("sta_load") / "synthetic.lib"
    return liberty.write(path, header, corner, "three-state load check", synthetic_cells(shipped_cells))


# ---- committed libraries -----------------------------------------------
# Until a library under lib/ holds ebufn_4, one case stands in for them and
# fails, because a skip would hide that nothing was checked.
def committed_cases(folder=ROOT / "lib"):
    cases = committed_libraries(folder)
    if isinstance(cases[0].values[0], NoLibrary):
        return cases
    found = [case for case in cases if holds(case.values[0], TRISTATE)]
    return found or [pytest.param(None, id="awaiting-ebufn_4-in-lib")]


COMMITTED_CASES = committed_cases()


# ---- checks ------------------------------------------------------------

def check_loads(library, load, tristate_arcs):
    capacitance = pin_capacitance(library, TRISTATE, "Z")
    if capacitance is None or capacitance <= 0:
        pytest.fail(f"Z of {TRISTATE} in {library.name} carries no capacitance")
    if pin_capacitance(library, BUFFER, "X") is not None:
        pytest.fail(f"X of {BUFFER} in {library.name} carries a capacitance")

    loads = looked_up_loads(run_sta(library, load))
    if set(loads) != {TRISTATE, BUFFER}:
        pytest.fail(f"sta reported cells {sorted(loads)}")
    assert tristate_arcs <= set(loads[TRISTATE]), f"missing arcs {tristate_arcs - set(loads[TRISTATE])}"
    assert set(loads[BUFFER]) == BUFFER_ARCS

    for arc, values in loads[TRISTATE].items():
        assert single_load(values, arc) == pytest.approx(load + capacitance, abs=TOLERANCE), arc
    for arc, values in loads[BUFFER].items():
        assert single_load(values, arc) == pytest.approx(load, abs=TOLERANCE), arc
    return loads


def check_load_steps(library):
    low, high = (looked_up_loads(run_sta(library, load)) for load in LOADS)
    step = LOADS[1] - LOADS[0]
    for cell in (TRISTATE, BUFFER):
        assert set(low[cell]) == set(high[cell])
        for arc in low[cell]:
            difference = single_load(high[cell][arc], arc) - single_load(low[cell][arc], arc)
            assert difference == pytest.approx(step, abs=TOLERANCE), f"{cell} {arc}"


@pytest.mark.parametrize("load", LOADS)
def test_synthetic_z_looked_up_with_own_capacitance(synthetic_library, load):
    assert pin_capacitance(synthetic_library, TRISTATE, "Z") == pytest.approx(SYNTHETIC_CAPACITANCE)
    loads = check_loads(synthetic_library, load, SYNTHETIC_ARCS)
    assert set(loads[TRISTATE]) == SYNTHETIC_ARCS


def test_synthetic_load_step_passes_through(synthetic_library):
    check_load_steps(synthetic_library)


@pytest.mark.parametrize("load", LOADS)
@pytest.mark.parametrize("library", COMMITTED_CASES)
def test_committed_z_looked_up_with_own_capacitance(library, load):
    library = committed(library)
    if library is None:
        pytest.fail(f"no library under lib/ holds {TRISTATE} yet")
    loads = check_loads(library, load, COMMITTED_ARCS)
    assert any(arc.startswith("TE_B ") for arc in loads[TRISTATE]), "no arc from TE_B"


@pytest.mark.parametrize("library", COMMITTED_CASES)
def test_committed_load_step_passes_through(library):
    library = committed(library)
    if library is None:
        pytest.fail(f"no library under lib/ holds {TRISTATE} yet")
    check_load_steps(library)


def test_lib_folder_without_ebufn_4_gives_one_case_that_fails(tmp_path):
    (case,) = committed_cases(tmp_path)
    with pytest.raises(pytest.fail.Exception, match="no library under"):
        committed(*case.values)

    # a library without ebufn_4 leaves the stand-in that fails in the test body
    (tmp_path / "buffer.lib").write_text(f"library (buffer) {{\n  cell ({BUFFER}) {{\n  }}\n}}\n")
    (case,) = committed_cases(tmp_path)
    assert case.values == (None,) and case.id == "awaiting-ebufn_4-in-lib"
