# ----------------------------------------------------------------------
# test_pulse_bend.py  Pulse-width tables where need meets the ramp time
# ----------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import corner_netlist
from rawcorner import constraints, grids, kit
from rawcorner.checks.table import text_of
from rawcorner.extract import subckt_ports

ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__sdfxtp_1"
GRID_KEY = (CELL, "CLK", "CLK", "min_pulse_width")
TABLES = {"rise_constraint": True, "fall_constraint": False}

# the unseen-point bound of delay and constraint tables
SHARE = 0.05
FLOOR_PS = 2.0

# a written entry equals the ramp time to the writer's seven decimals
AT_RAMP_NS = 1e-6


def flop_libraries():
    """(library, table) of every committed library that holds the flop, or one failing case."""
    paths = [path for path in sorted((ROOT / "lib").glob("*.lib")) if f'cell ("{CELL}")' in path.read_text()]
    if not paths:
        return [pytest.param(None, None, id="no-library")]
    return [pytest.param(path, table, id=f"{path.stem.split('__')[-1]}-{table}") for path in paths for table in TABLES]


def corner_of(path):
    return re.fullmatch(r"rawcorner_sky130_fd_sc_hd__(\w+)\.lib", Path(path).name).group(1)


def written(path, table):
    """index_1 (ns), values (ns) of one pulse-width table, and Q's first load (pF)."""
    library = parse_liberty(Path(path).read_text())
    (cell,) = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == CELL]
    pins = {str(group.args[0]).strip('"'): group for group in cell.get_groups("pin")}
    (timing,) = [group for group in pins["CLK"].get_groups("timing")
                 if text_of(group, "timing_type") == "min_pulse_width"]
    group = timing.get_groups(table)[0]
    index_1 = np.asarray(group.get_array("index_1"), dtype=float).ravel()
    values = np.asarray(group.get_array("values"), dtype=float).ravel()
    loads = [float(np.asarray(clocked.get_groups("cell_rise")[0].get_array("index_2"), dtype=float).ravel()[0])
             for clocked in pins["Q"].get_groups("timing") if text_of(clocked, "timing_type") == "rising_edge"]
    return index_1, values, min(loads)


def bend_intervals(frozen, index_1, values):
    """Intervals of the frozen grid whose lower end lies above its ramp time and whose upper end lies on it."""
    written_at = [grids.interpolate_1d(index_1, values, slew) for slew in frozen]
    on_ramp = [abs(value - slew / 0.6) <= AT_RAMP_NS for slew, value in zip(frozen, written_at)]
    return [(frozen[k], frozen[k + 1]) for k in range(len(frozen) - 1) if not on_ramp[k] and on_ramp[k + 1]]


def bound_ps(direct_ps):
    return max(SHARE * abs(direct_ps), FLOOR_PS)


@pytest.mark.parametrize("error_ps, direct_ps, within", [
    (2.0, 30.0, True), (2.01, 30.0, False), (8.75, 175.0, True), (8.76, 175.0, False)])
def test_bound_is_five_percent_or_two_ps(error_ps, direct_ps, within):
    assert (error_ps <= bound_ps(direct_ps)) is within


def test_bend_interval_is_where_the_table_meets_its_ramp_time():
    frozen = [0.01, 0.07125, 0.1325, 0.19375]
    values = [0.16, 0.1666828, 0.1325 / 0.6, 0.19375 / 0.6]
    assert bend_intervals(frozen, frozen, values) == [(0.07125, 0.1325)]

    # a bend inserted into the written index leaves the frozen interval in place
    assert bend_intervals(frozen, [0.01, 0.07125, 0.105, 0.1325, 0.19375],
                          [0.16, 0.1666828, 0.175, 0.1325 / 0.6, 0.19375 / 0.6]) == [(0.07125, 0.1325)]
    assert bend_intervals(frozen, frozen, [value + 0.01 for value in values]) == []


@pytest.mark.slow
@pytest.mark.parametrize("path, table", flop_libraries())
def test_pulse_width_between_grid_points_of_its_bend(extraction, tmp_path, path, table):
    if path is None:
        pytest.fail(f"no committed library holds {CELL}, so nothing was checked")
    corner = kit.library_corner(corner_of(path))
    frozen = grids.read_grid_toml(ROOT / "grids" / f"{corner.process}.toml")[GRID_KEY]["index_1"]
    index_1, values, load = written(path, table)
    intervals = bend_intervals(frozen, index_1, values)
    assert len(intervals) == 1, f"{table} of {path.name}: bend intervals {intervals}"

    (lower, upper), = intervals
    slew = (lower + upper) / 2
    _, netlist = corner_netlist(extraction, tmp_path, corner.name, CELL)
    job = constraints.TableJob(constraints.pulse_searches(CELL, TABLES[table]), corner, str(netlist.resolve()),
                               subckt_ports(netlist, CELL), load * 1e-12, [(slew * 1e-9, None)],
                               str(tmp_path / "runs"), str(tmp_path / "cache"), 1.5e-9)
    direct = constraints.run_table(job).values[(slew * 1e-9, None)] * 1e12
    interpolated = grids.interpolate_1d(index_1, values, slew) * 1e3
    assert abs(interpolated - direct) <= bound_ps(direct), (
        f"{table} at CLK {slew:.6g} ns: table {interpolated:.1f} ps, direct {direct:.1f} ps")
