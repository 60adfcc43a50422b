# ----------------------------------------------------------------------
# test_heldout.py  Held-out setup and hold: probes, search, points, rows
# ----------------------------------------------------------------------

import os
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from conftest import corner_netlist
from rawcorner import cli, raw
from rawcorner.checks import heldout
from rawcorner.checks.kernel import CheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "heldout"
LIBRARY = ROOT / "lib" / "rawcorner_sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNER = "tt_025C_1v80"
VDD = 1.8


@pytest.fixture(scope="module")
def library():
    return heldout.read_library(CORNER, LIBRARY, "build/netlists/{corner}/{cell}.spice")


def write_config(folder, *libraries, netlist="build/netlists/{corner}/{cell}.spice"):
    entries = "".join(f'[[corner]]\nname = "{corner}"\nlib = ["{path}"]\n\n' for corner, path in libraries)
    path = folder / "rawcorner.toml"
    path.write_text(entries + f'[library]\nnetlist = "{netlist}"\n')
    return path


# ---- probe classifier --------------------------------------------------

TIME = np.linspace(0.0, 3e-9, 3001)
# CLK rises from 1.0 to 1.1 ns, 50% at 1.05 ns
CLOCK = np.interp(TIME, [0.0, 1.0e-9, 1.1e-9, 3e-9], [0.0, 0.0, VDD, VDD])
PROBE = heldout.Probe(clock_start=1.0e-9, clock_ramp=0.1e-9, data_start=0.8e-9, data_ramp=0.1e-9,
                      clock_middle=1.05e-9, step=1e-12, tstop=3e-9)
D_RISING = heldout.State("D", True, (("SCD", False), ("SCE", False)), False, True)
REFERENCE_DELAY = 300e-12


def plot_of(response, clock=CLOCK, time=TIME):
    data = {"time": np.asarray(time), "v(clk)": np.asarray(clock), "v(q)": np.asarray(response),
            "v(d)": np.zeros(len(time))}
    return raw.Plot("test", "Transient Analysis", "real", list(data), ["s", "V", "V", "V"], data)


def rising_q(delay):
    """Q rising over 40 ps, its 50% point delay after CLK's."""
    middle = PROBE.clock_middle + delay
    return np.interp(TIME, [0.0, middle - 20e-12, middle + 20e-12, 3e-9], [0.0, 0.0, VDD, VDD])


def glitch(height):
    """Q at 0 V with a triangle of the given height at 1.5 ns."""
    return np.interp(TIME, [0.0, 1.4e-9, 1.5e-9, 1.6e-9, 3e-9], [0.0, 0.0, height, 0.0, 0.0])


def classify(response, kind, **changes):
    plot = changes.pop("plot", None) or plot_of(response)
    return heldout.classify(plot, replace(PROBE, **changes), D_RISING, kind, thresholds(), REFERENCE_DELAY)


def thresholds():
    return heldout.read_library(CORNER, LIBRARY).thresholds


def test_setup_probe_passes_with_the_far_early_delay():
    passed, delay = classify(rising_q(REFERENCE_DELAY), heldout.SETUP)
    assert passed and delay == pytest.approx(REFERENCE_DELAY, abs=1e-15)


@pytest.mark.parametrize("push_out_ps, passes", [(-0.5, True), (0.5, False)])
def test_setup_probe_push_out_just_within_and_just_past(push_out_ps, passes):
    delay = heldout.PUSH_OUT * REFERENCE_DELAY + push_out_ps * 1e-12
    assert classify(rising_q(delay), heldout.SETUP)[0] is passes


def test_setup_probe_without_the_new_level_at_the_end_fails():
    late = np.interp(TIME, [0.0, 1.2e-9, 3e-9], [0.0, 0.0, 0.85 * VDD])
    assert classify(late, heldout.SETUP)[0] is False
    assert classify(np.zeros(len(TIME)), heldout.SETUP) == (False, None)


def test_hold_probe_passes_when_q_keeps_its_old_level():
    assert classify(np.zeros(len(TIME)), heldout.HOLD) == (True, None)


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_hold_probe_glitch_just_within_and_just_past(share, passes):
    assert classify(glitch(share * VDD), heldout.HOLD)[0] is passes


@pytest.mark.parametrize("kind", [heldout.SETUP, heldout.HOLD, heldout.REFERENCE])
def test_missing_clock_edge_is_an_error(kind):
    with pytest.raises(heldout.ProbeError, match="CLK does not rise"):
        classify(rising_q(REFERENCE_DELAY), kind, plot=plot_of(rising_q(REFERENCE_DELAY), clock=np.zeros(3001)))


def test_clock_edge_off_its_plan_is_an_error():
    with pytest.raises(heldout.ProbeError, match="planned at"):
        classify(np.zeros(len(TIME)), heldout.HOLD, clock_middle=1.053e-9)


@pytest.mark.parametrize("kind", [heldout.SETUP, heldout.HOLD])
def test_short_plot_is_an_error(kind):
    short = TIME < 2.5e-9
    plot = plot_of(rising_q(REFERENCE_DELAY)[short], clock=CLOCK[short], time=TIME[short])
    with pytest.raises(heldout.ProbeError, match="before its stop"):
        classify(None, kind, plot=plot)


@pytest.mark.parametrize("kind", [heldout.SETUP, heldout.HOLD, heldout.REFERENCE])
def test_q_not_at_its_old_level_before_the_edge_is_an_error(kind):
    early = np.interp(TIME, [0.0, 0.5e-9, 0.6e-9, 3e-9], [0.0, 0.0, VDD, VDD])
    with pytest.raises(heldout.ProbeError, match="not at its old level 0 V"):
        classify(early, kind)


def test_reference_gives_the_delay_or_an_error():
    assert classify(rising_q(250e-12), heldout.REFERENCE) == (True, pytest.approx(250e-12, abs=1e-15))
    with pytest.raises(heldout.ProbeError, match="far data edge does not bring Q"):
        classify(np.zeros(len(TIME)), heldout.REFERENCE)


def test_missing_vector_is_an_error():
    plot = plot_of(np.zeros(len(TIME)))
    del plot.data["v(q)"]
    with pytest.raises(heldout.ProbeError, match="v\\(q\\)"):
        classify(None, heldout.HOLD, plot=plot)


# ---- probe plan --------------------------------------------------------

@pytest.mark.parametrize("offset", [-0.3e-9, 0.0, 0.4e-9, -2.5e-9])
def test_probe_puts_the_50_percent_points_offset_apart(offset):
    probe = heldout.plan_probe(thresholds(), D_RISING, 0.5, 1.5, offset, 1e-9)
    data_middle = probe.data_start + 0.5 * probe.data_ramp
    assert data_middle - probe.clock_middle == pytest.approx(offset, abs=1e-18)
    assert probe.clock_ramp == pytest.approx(0.5e-9 / 0.6) and probe.data_ramp == pytest.approx(1.5e-9 / 0.6)
    assert min(probe.clock_start, probe.data_start) >= heldout.QUIET - 1e-18
    assert probe.clock_middle - 0.5 * probe.clock_ramp == pytest.approx(probe.clock_start)


@pytest.mark.parametrize("clock_slew, data_slew, step", [
    (0.005, 0.5, 0.005e-9 / 0.6 / 5),
    (0.5, 0.003, 0.003e-9 / 0.6 / 5),
    (0.0003, 0.5, 0.2e-12),
    (0.01, 1.5, 2e-12),
])
def test_probe_step_of_the_fastest_ramp_and_stop_off_the_step_grid(clock_slew, data_slew, step):
    probe = heldout.plan_probe(thresholds(), D_RISING, clock_slew, data_slew, 0.0, 1e-9)
    assert probe.step == pytest.approx(step, rel=1e-12)
    assert (probe.tstop / probe.step) % 1 == pytest.approx(heldout.STOP_SHARE)


def test_sources_keep_their_point_count():
    counts = set()
    for offset in (-1e-9, 0.0, 1e-9):
        probe = heldout.plan_probe(thresholds(), D_RISING, 0.01, 1.5, offset, 1e-9)
        shapes = heldout.source_shapes(VDD, D_RISING, probe)
        counts.add(tuple(len(shapes[pin].split()) for pin in ("CLK", "D", "SCD", "SCE")))
        times = [float(value) for value in shapes["CLK"].split()[::2]]
        assert times == sorted(times) and len(set(times)) == len(times)
    assert counts == {(14, 10, 10, 10)}


# ---- side inputs -------------------------------------------------------

NEXT_STATE = "(D&!SCE) | (SCD&SCE)"


def levels(state):
    return dict(state.held), int(state.old), int(state.new)


def test_d_and_scd_tables_hold_the_other_data_pin_at_the_old_level():
    (d_fall,) = heldout.side_states("D", False, NEXT_STATE)
    assert levels(d_fall) == ({"SCE": False, "SCD": True}, 1, 0)
    (scd_rise,) = heldout.side_states("SCD", True, NEXT_STATE)
    assert levels(scd_rise) == ({"SCE": True, "D": False}, 0, 1)


def test_sce_tables_run_both_unequal_states():
    rising = [levels(state) for state in heldout.side_states("SCE", True, NEXT_STATE)]
    falling = [levels(state) for state in heldout.side_states("SCE", False, NEXT_STATE)]
    # rising SCE selects SCD, falling SCE selects D
    assert rising == [({"D": False, "SCD": True}, 0, 1), ({"D": True, "SCD": False}, 1, 0)]
    assert falling == [({"D": False, "SCD": True}, 1, 0), ({"D": True, "SCD": False}, 0, 1)]


def test_next_state_that_ignores_the_pin_fails():
    with pytest.raises(heldout.HeldoutError, match="leaves next_state"):
        heldout.side_states("SCD", True, "D")


@pytest.mark.parametrize("values, expected", [([83.0, -41.0], (83.0, 0)), ([-41.0, 83.0], (83.0, 1))])
def test_greater_of_the_two_states_in_either_order(values, expected):
    assert heldout.greater_state(values) == expected


# ---- search ------------------------------------------------------------

class Flop:
    """A flop that captures a data edge at least setup_ps before the clock and keeps Q against
    one at least hold_ps after it, with every probe's offset recorded."""

    def __init__(self, setup_ps, hold_ps):
        self.setup_ps, self.hold_ps = setup_ps, hold_ps
        self.offsets = []

    def setup(self, offset_ps):
        self.offsets.append(offset_ps)
        return offset_ps >= self.setup_ps

    def hold(self, offset_ps):
        self.offsets.append(offset_ps)
        return offset_ps >= self.hold_ps


@pytest.mark.parametrize("setup_ps, hold_ps", [(83.0, -41.0), (41.0, -83.0)])
def test_bisection_gives_back_setup_and_hold(setup_ps, hold_ps):
    flop = Flop(setup_ps, hold_ps)
    setup = heldout.search(flop.setup, setup_ps - 23.7, "setup")
    hold = heldout.search(flop.hold, hold_ps + 31.1, "hold")
    assert 0 <= setup - setup_ps <= heldout.RESOLUTION_PS
    assert 0 <= hold - hold_ps <= heldout.RESOLUTION_PS
    # both ends, then halving 100 ps down to 0.5 ps
    assert len(flop.offsets) == 2 * (2 + 8)


@pytest.mark.parametrize("boundary, reach", [(70.0, 100.0), (-70.0, -100.0), (700.0, 800.0), (-700.0, -800.0)])
def test_window_that_brackets_after_doubling(boundary, reach):
    flop = Flop(boundary, 0.0)
    value = heldout.search(flop.setup, 0.0, "setup")
    assert 0 <= value - boundary <= heldout.RESOLUTION_PS
    farthest = max(flop.offsets, key=abs)
    assert farthest == reach


@pytest.mark.parametrize("boundary", [900.0, -900.0])
def test_window_that_never_brackets_fails_by_name(boundary):
    flop = Flop(boundary, 0.0)
    with pytest.raises(heldout.SearchError, match="D setup_rising at 0.2, 0.3 ns: .*after 4 doublings"):
        heldout.search(flop.setup, 0.0, "D setup_rising at 0.2, 0.3 ns")
    assert max(abs(offset) for offset in flop.offsets) == 800.0


def test_window_that_passes_below_and_fails_above_fails_by_name():
    with pytest.raises(heldout.SearchError, match="where: passes at -50.0 ps but fails at \\+50.0 ps"):
        heldout.search(lambda offset: offset < 0, 0.0, "where")


# A flop whose setup probes also pass in a band well below its limit (20 to
# 40 ps, limit 80 ps) gives the bisection a wrong boundary when the first
# middle falls into the band. The search checks only the bracket's ends and
# the two side probes, so this stays a listed miss.
@pytest.mark.xfail(strict=True, reason="listed miss: a pass band below the limit is not found by the bisection")
def test_pass_band_below_the_limit_is_found():
    def passes(offset_ps):
        return offset_ps >= 80.0 or 20.0 <= offset_ps < 40.0

    try:
        value = heldout.search(passes, 30.0, "banded")
    except heldout.SearchError:
        return
    assert value >= 80.0


# ---- points ------------------------------------------------------------

AXES = [np.array([0.01, 0.5, 1.5]),
        np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]),
        np.array([0.1, 0.2])]


def test_fixed_seed_gives_the_same_points(library):
    first, _ = heldout.plan_library(library)
    second, _ = heldout.plan_library(library)
    assert [point for _, point in first] == [point for _, point in second]
    assert len(first) == 12 * heldout.POINTS_PER_TABLE
    assert len({point for _, point in first}) == len(first)


@pytest.mark.parametrize("axis", AXES, ids=["kit", "seven", "two"])
def test_drawn_coordinate_lies_inside_an_interval_away_from_its_ends(axis):
    generator = np.random.default_rng(heldout.SEED)
    for _ in range(500):
        value = heldout.draw_coordinate(generator, axis)
        assert value not in axis
        k = int(np.searchsorted(axis, value)) - 1
        assert 0 <= k < len(axis) - 1
        width = axis[k + 1] - axis[k]
        assert min(value - axis[k], axis[k + 1] - value) >= heldout.EDGE_MARGIN * width * (1 - 1e-12)


def test_planned_points_are_off_the_grid_in_both_axes(library):
    plans, problems = heldout.plan_library(library)
    assert not problems
    for table, (clock_slew, data_slew) in plans:
        assert clock_slew not in table.index_1 and data_slew not in table.index_2
        assert table.index_1[0] < clock_slew < table.index_1[-1]
        assert table.index_2[0] < data_slew < table.index_2[-1]


def test_missing_table_fails_by_name_and_leaves_the_other_points(library):
    key = ("SCD", heldout.HOLD, "fall_constraint")
    cut = replace(library, tables={**library.tables, key: "no fall_constraint in a hold_rising group on SCD"})
    full, _ = heldout.plan_library(library)
    plans, problems = heldout.plan_library(cut)
    assert [(row.pin, row.timing_type, row.table, row.reason) for row in problems] == [
        (*key, "no fall_constraint in a hold_rising group on SCD")]
    assert plans == [(table, point) for table, point in full if (table.pin, table.timing_type, table.name) != key]


def test_library_without_a_constraint_group_names_it(tmp_path):
    text = LIBRARY.read_text()
    start = text.index('timing_type : "hold_rising"', text.index('pin ("SCE")'))
    path = tmp_path / "cut.lib"
    path.write_text(text[:start] + 'timing_type : "hold_falling"' + text[start + 27:])
    found = heldout.read_library(CORNER, path)
    assert found.tables[("SCE", heldout.HOLD, "rise_constraint")] == "no rise_constraint in a hold_rising group on SCE"


def test_timeline_stretches_with_the_first_clock_to_q(tmp_path, library):
    # at tt every first entry lies below the figure the timeline was set on
    assert library.stretch == 1.0
    text = LIBRARY.read_text()
    start = text.index("values", text.index("cell_rise", text.index('pin ("Q")')))
    first = text.index('"', start) + 1
    end = text.index(",", first)
    path = tmp_path / "slow.lib"
    path.write_text(text[:first] + "0.6000000" + text[end:])
    slow = heldout.read_library(CORNER, path)
    assert slow.stretch == pytest.approx(0.6 / heldout.TIMELINE_CLOCK_TO_Q)

    # the loading high phase and the settling stretch; the loading edges do not
    settling = heldout.QUIET - heldout.LOAD_START - 2 * heldout.LOAD_RAMP
    assert heldout.quiet(1.0) == pytest.approx(heldout.QUIET)
    assert heldout.quiet(2.0) - heldout.QUIET == pytest.approx(settling)
    probe = heldout.plan_probe(thresholds(), D_RISING, 0.01, 0.01, 0.0, 1e-9, 2.0)
    assert min(probe.clock_start, probe.data_start) >= heldout.quiet(2.0) - 1e-18
    clock = [float(value) for value in heldout.source_shapes(VDD, D_RISING, probe, 2.0)["CLK"].split()[::2]]
    assert clock[3] - clock[2] == pytest.approx(2 * heldout.LOAD_HIGH)


def test_library_reads_the_load_and_supplies(library):
    assert library.load == 0.0005
    assert library.supplies == {"VGND": False, "VNB": False, "VPB": True, "VPWR": True}
    assert library.next_state == NEXT_STATE


# ---- table value -------------------------------------------------------

# corners all differ; values in ns
LOOKUP = heldout.Table("D", heldout.SETUP, "rise_constraint", np.array([0.01, 0.5, 1.5]),
                       np.array([0.01, 0.5, 1.5]),
                       np.array([[0.10, 0.20, 0.40],
                                 [0.30, 0.50, 1.10],
                                 [0.60, 1.30, 2.90]]))


@pytest.mark.parametrize("point, expected_ps", [
    # u = 0.5, v = 0.7: 0.15 * 500 + 0.15 * 1300 + 0.35 * 1100 + 0.35 * 2900
    ((1.0, 1.2), 1670.0),
    # u = 0.5, v = 0.25: 0.375 * 100 + 0.375 * 300 + 0.125 * 200 + 0.125 * 500
    ((0.255, 0.1325), 237.5),
    # last interval in CLK slew only, u = 0.2, v = 0.5: 0.4 * 300 + 0.1 * 600 + 0.4 * 500 + 0.1 * 1300
    ((0.7, 0.255), 510.0),
])
def test_bilinear_value_off_the_grid(point, expected_ps):
    assert heldout.limit_ps(LOOKUP, point) == pytest.approx(expected_ps, abs=1e-9)


# ---- pass rule ---------------------------------------------------------

@pytest.mark.parametrize("direct_ps, passes", [(104.9, True), (105.1, False), (95.1, True), (94.9, False)])
def test_limit_just_within_and_just_past(direct_ps, passes):
    assert heldout.within_limit(100.0, direct_ps) is passes


@pytest.mark.parametrize("safe, other, greater, reasons", [
    ((True,), (False,), 0, []),
    ((False,), (False,), 0, ["safe side fails"]),
    ((True,), (True,), 0, ["other side passes"]),
    ((False,), (True,), 0, ["safe side fails", "other side passes"]),
    ((True, True), (True, False), 1, []),
    ((True, True), (False, True), 0, []),
    ((True, True), (True, False), 0, ["other side passes in the state of the greater value"]),
    ((True, False), (False, True), 0, ["safe side fails"]),
    ((True, True), (True, True), 1, ["other side passes"]),
])
def test_side_probe_rule(safe, other, greater, reasons):
    found = heldout.side_rule(safe, other, greater)
    assert len(found) == len(reasons) and all(reason in text for reason, text in zip(reasons, found))


class Searches:
    """Stands in for the prober: each state's direct value and side probes."""

    def __init__(self, library, results):
        self.library = library
        self.results = list(results)

    def search_state(self, table, state, point, start_ps, where):
        value, safe, other = self.results.pop(0)
        return value, safe, other, 13


def sce_table(library):
    return library.tables[("SCE", heldout.SETUP, "rise_constraint")]


@pytest.mark.parametrize("results", [
    [(290.0, True, False), (281.0, True, True)],
    [(281.0, True, True), (290.0, True, False)],
])
def test_sce_row_takes_the_greater_state(library, results):
    table = sce_table(library)
    point = (0.2, 0.3)
    direct = heldout.limit_ps(table, point) + 1.0
    results = [(value - 290.0 + direct, safe, other) for value, safe, other in results]
    row = heldout.check_point(Searches(library, results), table, point)
    assert row.direct_ps == pytest.approx(direct)
    assert row.searches == 2 and row.probes == 26
    assert row.safe == (True, True) and sorted(row.other) == [False, True]
    assert row.passed


@pytest.mark.parametrize("results", [
    [(290.0, True, True), (281.0, True, False)],
    [(281.0, True, False), (290.0, True, True)],
])
def test_sce_row_fails_when_only_the_lesser_state_fails_the_other_side(library, results):
    table = sce_table(library)
    point = (0.2, 0.3)
    direct = heldout.limit_ps(table, point) + 1.0
    results = [(value - 290.0 + direct, safe, other) for value, safe, other in results]
    row = heldout.check_point(Searches(library, results), table, point)
    assert not row.passed and row.reason.endswith("passes in the state of the greater value")


@pytest.mark.parametrize("shift_ps, passes", [(4.9, True), (5.1, False)])
def test_row_limit_just_within_and_just_past(library, shift_ps, passes):
    table = library.tables[("D", heldout.HOLD, "fall_constraint")]
    point = (0.2, 0.3)
    direct = heldout.limit_ps(table, point) + shift_ps

    # a hold table is searched with Q keeping its level and with Q moving to it
    row = heldout.check_point(Searches(library, [(direct - 10.0, True, True), (direct, True, False)]), table, point)
    assert row.passed is passes
    assert row.reason == ("" if passes else "direct value off by more than 5 ps")


def test_row_fails_when_the_safe_side_fails_or_the_other_passes(library):
    table = library.tables[("D", heldout.SETUP, "rise_constraint")]
    point = (0.2, 0.3)
    direct = heldout.limit_ps(table, point)
    for safe, other, reason in ((False, False, "safe side fails"), (True, True, "other side passes")):
        row = heldout.check_point(Searches(library, [(direct, safe, other)]), table, point)
        assert not row.passed and reason in row.reason


# ---- runs that cannot be had ---------------------------------------------

def fake_ngspice(folder, monkeypatch, mode):
    (folder / "bin").mkdir()
    script = folder / "bin" / "ngspice"
    script.write_text(f'#!/bin/sh\nexec python3 "{CASES / "ngspice_pipe.py"}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder / 'bin'}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("HELDOUT_RAW", mode)


@pytest.mark.parametrize("mode, message", [("missing", "step_1.raw: no such file"),
                                           ("garbled", "step_1.raw: plot 1: unknown header line")])
def test_bad_raw_file_fails_the_row_by_name(library, tmp_path, monkeypatch, mode, message):
    fake_ngspice(tmp_path, monkeypatch, mode)
    plans, _ = heldout.plan_library(library)
    rows = heldout.check_library(replace(library, netlist=CASES / "ports.spice"), plans[:2], tmp_path / "runs")
    assert [row.passed for row in rows] == [False, False]
    for row, (table, _) in zip(rows, plans):
        assert f"{table.pin} {table.timing_type} {table.name} at {row.point[0]:.4f}" in row.reason
        assert "reference at" in row.reason and message in row.reason
        assert row.direct_ps is None
    # the second row ran on a fresh process
    assert (tmp_path / "runs" / f"{CORNER}-1" / "deck.sp").exists()


def test_missing_ngspice_fails_every_row(library, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    plans, _ = heldout.plan_library(library)
    rows = heldout.check_library(replace(library, netlist=CASES / "ports.spice"), plans, tmp_path / "runs")
    assert len(rows) == 12 and all(not row.passed and "not on PATH" in row.reason for row in rows)


def test_missing_netlist_fails_every_row(library, tmp_path):
    plans, _ = heldout.plan_library(library)
    ticks = []
    rows = heldout.check_library(replace(library, netlist=tmp_path / "none.spice"), plans, tmp_path,
                                 lambda: ticks.append(1))
    assert len(rows) == 12 and all("no netlist" in row.reason and str(tmp_path) in row.reason for row in rows)
    assert all(row.interpolated_ps is not None for row in rows)
    assert len(ticks) == 24


def test_deck_sets_supplies_sources_and_load(library):
    text = heldout.build_deck(replace(library, netlist=CASES / "ports.spice"))
    assert text.startswith("* rawcorner held-out constraint deck: sky130_fd_sc_hd__sdfxtp_1 at tt_025C_1v80\n")
    for line in ("vsupply_VGND VGND 0 0", "vsupply_VNB VNB 0 0", "vsupply_VPB VPB 0 1.8",
                 "vsupply_VPWR VPWR 0 1.8", "cload Q 0 5e-16", ".lib \"", "sky130.lib.spice\" tt", ".temp 25",
                 "xcell CLK D SCD SCE VGND VNB VPB VPWR Q sky130_fd_sc_hd__sdfxtp_1"):
        assert line in text
    for source in ("vclk CLK 0 pwl(", "vd D 0 pwl(", "vscd SCD 0 pwl(", "vsce SCE 0 pwl("):
        assert source in text


# ---- command -----------------------------------------------------------

def test_library_without_the_flop_is_named_and_nothing_passes(tmp_path):
    config = write_config(tmp_path, (CORNER, CASES / "no_sdfxtp_1.lib"))
    result = heldout.run(config, tmp_path / "build", jobs=1)
    assert not result.passed and not result.rows
    text = result.path.read_text()
    assert f"Not checked, as they hold no sdfxtp_1: {CORNER} ({CASES / 'no_sdfxtp_1.lib'})." in text
    assert "No table was searched, so nothing passed." in text


def test_libraries_run_side_by_side_and_keep_their_order(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, monkeypatch, "missing")
    corners = ("tt_025C_1v80_cmin", CORNER, "tt_025C_1v80_cmax")
    for corner in corners:
        (tmp_path / "netlists" / corner).mkdir(parents=True)
        (tmp_path / "netlists" / corner / f"{heldout.CELL}.spice").write_text((CASES / "ports.spice").read_text())
    config = write_config(tmp_path, *((corner, LIBRARY) for corner in corners),
                          netlist=str(tmp_path / "netlists" / "{corner}" / "{cell}.spice"))
    result = heldout.run(config, tmp_path / "build", jobs=2)
    assert [row.corner for row in result.rows] == [corner for corner in corners for _ in range(12)]
    assert all("reference at" in row.reason and "no such file" in row.reason for row in result.rows)
    assert not result.passed
    progress = capsys.readouterr().err.splitlines()
    assert progress[-1] == "searches 72 of 72" and len(progress) == 72
    for corner in corners:
        assert (tmp_path / "build" / "heldout" / corner / "deck.sp").exists()


def test_command_prints_the_times_and_fails_on_nothing_checked(tmp_path, capsys):
    config = write_config(tmp_path, (CORNER, CASES / "no_sdfxtp_1.lib"))
    assert cli.main(["--build", str(tmp_path / "build"), "heldout", "--config", str(config)]) == 1
    printed = capsys.readouterr()
    assert "heldout: CPU " in printed.out and "the held-out check fails" in printed.err
    assert "CPU" not in (tmp_path / "build" / "reports" / "heldout.md").read_text()


def test_missing_library_fails_and_keeps_the_report(tmp_path):
    config = write_config(tmp_path, (CORNER, tmp_path / "none.lib"))
    with pytest.raises(CheckError, match="no library .*none.lib for corner tt_025C_1v80"):
        heldout.run(config, tmp_path / "build", jobs=1)
    assert "none.lib" in (tmp_path / "build" / "reports" / "heldout.md").read_text()


@pytest.mark.parametrize("library_path, corner, message", [
    (LIBRARY, None, "go together"),
    (LIBRARY, "tt_025C_1v80_cnone", "unknown interconnect corner"),
    (LIBRARY, "ss_100C_1v60", "header at 1.8 V, 25 C, corner ss_100C_1v60 at 1.6 V, 100 C"),
])
def test_one_library_needs_its_own_corner(tmp_path, library_path, corner, message):
    config = write_config(tmp_path, (CORNER, CASES / "no_sdfxtp_1.lib"))
    with pytest.raises(CheckError, match=message):
        heldout.run(config, tmp_path / "build", jobs=1, library=library_path, corner=corner)


def test_report_row_gives_point_values_and_probes():
    row = heldout.Row(CORNER, "SCE", heldout.SETUP, "rise_constraint", (0.15771, 0.32604), 282.84, 294.93,
                      (True, False), (True, False), reason="direct value off by more than 5 ps")
    lines = heldout.row_lines([row])
    assert lines[2] == ("| tt_025C_1v80 | SCE | setup_rising | rise_constraint | 0.1577, 0.3260 | 282.8 | 294.9 "
                        "| +12.1 ps | pass / fail | pass / fail | fail: direct value off by more than 5 ps |")


# ---- one real search ---------------------------------------------------

# Measured once by this search on the tt netlist of the shared extraction,
# `pytest tests/test_heldout.py -k real_search` with ngspice 45: 135.15 ps,
# the kit's table giving 98.4 ps at the point.
D_SETUP_RISE_PS = 135.2


@pytest.mark.slow
def test_real_search_of_d_setup_rise_at_the_fastest_slews(extraction, library, tmp_path):
    _, netlist = corner_netlist(extraction, tmp_path, CORNER, heldout.CELL)
    table = library.tables[("D", heldout.SETUP, "rise_constraint")]
    point = (0.01, 0.01)
    (state,) = heldout.side_states("D", True, library.next_state)
    prober = heldout.Prober(replace(library, netlist=netlist), tmp_path / "heldout")
    try:
        value, safe, other, probes = prober.search_state(table, state, point, heldout.limit_ps(table, point),
                                                         "D setup_rising rise_constraint at 0.01, 0.01 ns")
    finally:
        prober.close()
    assert abs(value - D_SETUP_RISE_PS) <= 20.0
    assert probes == 1 + 2 + 8 + 2
    assert prober.starts == 1


# ---- hold from both loaded levels ------------------------------------------

def test_hold_is_searched_keeping_and_moving_q():
    keep, moving = heldout.side_states("D", True, NEXT_STATE, heldout.HOLD)
    assert (keep.old, keep.new, keep.opposite) == (False, False, False)
    assert (moving.old, moving.new, moving.opposite) == (True, False, True)
    (setup,) = heldout.side_states("D", True, NEXT_STATE, heldout.SETUP)
    assert (setup.old, setup.new) == (False, True)
    assert len(heldout.side_states("SCE", False, NEXT_STATE, heldout.HOLD)) == 4


def test_q_loaded_opposite_takes_the_pin_at_its_new_level_through_the_loading_edge():
    _, moving = heldout.side_states("D", True, NEXT_STATE, heldout.HOLD)
    probe = heldout.plan_probe(thresholds(), moving, 0.01, 0.01, 50e-12, 1e-9)
    levels = [float(value) for value in heldout.source_shapes(VDD, moving, probe)["D"].split()[1::2]]
    assert levels == [VDD, VDD, 0.0, 0.0, VDD]
    keep, _ = heldout.side_states("D", True, NEXT_STATE, heldout.HOLD)
    levels = [float(value) for value in heldout.source_shapes(VDD, keep, probe)["D"].split()[1::2]]
    assert levels == [0.0, 0.0, 0.0, 0.0, VDD]
