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


def static_states(pin, rising, kind=None):
    return [state for state in heldout.side_states(pin, rising, NEXT_STATE, kind) if not state.history]


def test_d_and_scd_tables_hold_the_other_data_pin_at_the_old_level():
    (d_fall,) = static_states("D", False)
    assert levels(d_fall) == ({"SCE": False, "SCD": True}, 1, 0)
    (scd_rise,) = static_states("SCD", True)
    assert levels(scd_rise) == ({"SCE": True, "D": False}, 0, 1)


def test_sce_tables_run_both_unequal_states():
    rising = [levels(state) for state in static_states("SCE", True)]
    falling = [levels(state) for state in static_states("SCE", False)]
    # rising SCE selects SCD, falling SCE selects D
    assert rising == [({"D": False, "SCD": True}, 0, 1), ({"D": True, "SCD": False}, 1, 0)]
    assert falling == [({"D": False, "SCD": True}, 1, 0), ({"D": True, "SCD": False}, 0, 1)]


def spelled(states):
    return [(state.held, state.history, state.old, state.new, state.opposite) for state in states]


LOW_SCAN = (("SCD", False), ("SCE", False))
D_LOW = (("D", False), ("SCD", True))
D_HIGH = (("D", True), ("SCD", False))
SCAN_LOW = (("D", False), ("SCE", True))

HISTORIES = {
    ("D", heldout.SETUP, True): [
        (LOW_SCAN, (), False, True, False),
        (LOW_SCAN, ("SCD",), False, True, False),
        (LOW_SCAN, ("SCE",), False, True, False),
    ],
    ("SCE", heldout.SETUP, True): [
        (D_LOW, (), False, True, False),
        (D_HIGH, (), True, False, False),
        (D_LOW, ("SCD",), False, True, False),
        (D_HIGH, ("SCD",), True, False, False),
    ],
    ("SCE", heldout.HOLD, False): [
        (D_LOW, (), True, True, False),
        (D_LOW, (), False, True, True),
        (D_HIGH, (), False, False, False),
        (D_HIGH, (), True, False, True),
        (D_LOW, ("D",), True, True, False),
        (D_LOW, ("SCD",), False, True, True),
        (D_HIGH, ("D",), False, False, False),
        (D_HIGH, ("SCD",), True, False, True),
    ],
    ("SCD", heldout.HOLD, True): [
        (SCAN_LOW, (), False, False, False),
        (SCAN_LOW, (), True, False, True),
        (SCAN_LOW, ("D",), False, False, False),
        (SCAN_LOW, ("SCE",), False, False, False),
        (SCAN_LOW, ("D",), True, False, True),
    ],
}


@pytest.mark.parametrize("key", list(HISTORIES), ids=lambda key: "-".join(str(part) for part in key))
def test_side_states_with_their_histories_spelled_out(key):
    pin, kind, rising = key
    assert spelled(heldout.side_states(pin, rising, NEXT_STATE, kind)) == HISTORIES[key]


def mux(levels):
    return levels["SCD"] if levels["SCE"] else levels["D"]


# (static states, history states) of each table
COUNTS = {("D", heldout.SETUP): (1, 2), ("D", heldout.HOLD): (2, 3), ("SCD", heldout.SETUP): (1, 2),
          ("SCD", heldout.HOLD): (2, 3), ("SCE", heldout.SETUP): (2, 2), ("SCE", heldout.HOLD): (4, 4)}


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("pin, kind", list(COUNTS), ids=str)
def test_histories_follow_their_static_states_and_keep_the_loaded_q(pin, kind, rising):
    states = heldout.side_states(pin, rising, NEXT_STATE, kind)
    statics = [state for state in states if not state.history]
    assert (len(statics), len(states) - len(statics)) == COUNTS[(pin, kind)]
    assert states[:len(statics)] == statics

    # the scan mux at the loading edge, Q-opposite probes with the pin at its new level
    expected = []
    for state in statics:
        loading = {**dict(state.held), pin: rising if state.opposite else not rising}
        assert mux(loading) == state.old
        expected += [replace(state, history=(name,)) for name, level in state.held
                     if mux({**loading, name: not level}) == state.old]
    assert states[len(statics):] == expected


def test_sce_setup_rise_with_d_low_has_the_scd_history_and_not_the_d_one():
    states = [state for state in heldout.side_states("SCE", True, NEXT_STATE) if state.held == D_LOW]
    assert [state.history for state in states] == [(), ("SCD",)]
    assert states[1].label == "D=0 SCD=1, SCD=0 at the loading edge"
    assert states[0].label == "D=0 SCD=1"


def test_next_state_that_ignores_the_pin_fails():
    with pytest.raises(heldout.HeldoutError, match="leaves next_state"):
        heldout.side_states("SCD", True, "D")


@pytest.mark.parametrize("values, expected", [([83.0, -41.0], (83.0, 0)), ([-41.0, 83.0], (83.0, 1))])
def test_greater_of_the_two_states_in_either_order(values, expected):
    assert heldout.greater_state(values) == expected


@pytest.mark.parametrize("values, expected", [
    ([None, 83.0, -41.0], (83.0, 1)),
    ([83.0, None, -41.0], (83.0, 0)),
    ([-41.0, None, 83.0, None], (83.0, 2)),
])
def test_greater_state_passes_over_states_not_searched(values, expected):
    assert heldout.greater_state(values) == expected


@pytest.mark.parametrize("values", [[None], [None, None], [], [None, float("nan")]])
def test_greater_state_without_a_finite_value_fails(values):
    with pytest.raises(heldout.HeldoutError, match="no finite state values"):
        heldout.greater_state(values)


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


def test_history_that_passes_at_the_greatest_value_is_not_searched():
    flop = Flop(80.0, 0.0)
    assert heldout.history_outcomes(flop.setup, 90.0, 100.0, "history") == (None, True, None)
    assert flop.offsets == [90.0, 105.0]


@pytest.mark.parametrize("boundary", [97.0, 230.0])
def test_history_that_fails_at_the_greatest_value_is_searched_above_it(boundary):
    flop = Flop(boundary, 0.0)
    value, safe, other = heldout.history_outcomes(flop.setup, 90.0, 100.0, "history")
    assert 0 <= value - boundary <= heldout.RESOLUTION_PS
    assert (safe, other) == (boundary <= 105.0, False)

    # the window opens at the greatest value, whose probe is not run twice
    assert flop.offsets[:2] == [90.0, 190.0]
    assert flop.offsets.count(90.0) == 1 and min(flop.offsets) == 90.0
    assert flop.offsets[-2:] == [105.0, 95.0]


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


@pytest.mark.parametrize("safe, other, greater, reasons", [
    ((True, True, True), (False, True, None), 0, []),
    ((True, True, True), (True, None, False), 2, []),
    ((True, True, True), (True, None, True), 0, ["other side passes"]),
    ((True, True, True), (False, None), 0, []),
    ((True, None, True), (False, None, None), 0, ["safe side was not run"]),
    ((None,), (False,), 0, ["safe side was not run"]),
    ((True, False, True), (False, None, None), 0, ["safe side fails"]),
    ((True, True, True), (True, False, None), 2, ["not run in the state of the greater value"]),
])
def test_side_probe_rule_with_probes_not_run(safe, other, greater, reasons):
    found = heldout.side_rule(safe, other, greater)
    assert len(found) == len(reasons) and all(reason in text for reason, text in zip(reasons, found))


class Searches:
    """Stands in for the prober: each static state's direct value and side probes, and whether each
    history state passes at an offset, everywhere unless given."""

    def __init__(self, library, results, histories=()):
        self.library = library
        self.results = list(results)
        self.histories = list(histories)
        self.greatest = []         # greatest value handed to each history state

    def search_state(self, table, state, point, start_ps, where):
        assert not state.history
        value, safe, other = self.results.pop(0)
        return value, safe, other, 13

    def search_history(self, table, state, point, start_ps, greatest_ps, where):
        assert state.history
        passes = self.histories.pop(0) if self.histories else (lambda offset_ps: True)
        self.greatest.append(greatest_ps)
        offsets = []

        def probe(offset_ps):
            offsets.append(offset_ps)
            return passes(offset_ps)

        value, safe, other = heldout.history_outcomes(probe, greatest_ps, start_ps, where)

        # one reference and the probes
        return value, safe, other, 1 + len(offsets)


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

    # the two histories pass at the greater value: a reference, that probe and the safe side each
    assert row.searches == 2 and row.probes == 2 * 13 + 2 * 3
    assert row.safe == (True,) * 4 and sorted(row.other[:2]) == [False, True] and row.other[2:] == (None, None)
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


def above(boundary_ps):
    return lambda offset_ps: offset_ps >= boundary_ps


# static values and history boundaries in ps from the row's direct value,
# the greatest value each history state is handed and whether it is searched
@pytest.mark.parametrize("statics, histories, greatest, searched", [
    # static greater, both histories pass at it
    ((0.0, -12.0), (-7.0, -20.0), (0.0, 0.0), (False, False)),
    # history of the second static state greater, found from the first's value
    ((-7.0, -12.0), (-20.0, 0.0), (-7.0, -7.0), (False, True)),
    # both histories greater, the second searched from the first's value
    ((-12.0, -9.0), (-4.0, 0.0), (-9.0, -4.0), (True, True)),
], ids=["static", "history", "both"])
def test_history_searched_only_where_it_fails_at_the_greatest_value(library, statics, histories, greatest,
                                                                       searched):
    table = sce_table(library)
    point = (0.2, 0.3)
    limit = heldout.limit_ps(table, point)
    direct = limit + 1.0

    # the other side passes in a static state 5 ps or more below the table's
    results = [(direct + shift, True, direct + shift <= limit - heldout.SIDE_PS) for shift in statics]
    prober = Searches(library, results, [above(direct + shift) for shift in histories])
    row = heldout.check_point(prober, table, point)

    assert direct <= row.direct_ps <= direct + heldout.RESOLUTION_PS
    assert prober.greatest == pytest.approx([direct + shift for shift in greatest], abs=heldout.RESOLUTION_PS)
    assert row.searches == 2 + sum(searched)
    assert [outcome is not None for outcome in row.other[2:]] == list(searched)
    assert row.safe == (True,) * 4
    assert row.passed, row.reason


def test_history_passing_at_the_greatest_value_leaves_it_alone(library):
    table = sce_table(library)
    point = (0.2, 0.3)
    direct = heldout.limit_ps(table, point) - 2.0
    prober = Searches(library, [(direct, True, False), (direct - 20.0, True, True)],
                      [above(direct - 0.2), above(direct - 30.0)])
    row = heldout.check_point(prober, table, point)
    assert row.direct_ps == direct and row.searches == 2
    assert row.other == (False, True, None, None) and row.passed


def test_row_fails_when_a_history_fails_its_safe_probe(library):
    table = sce_table(library)
    point = (0.2, 0.3)
    limit = heldout.limit_ps(table, point)

    # passes at the greatest value, fails 5 ps above the table's
    def band(offset_ps):
        return offset_ps < limit + 4.0

    prober = Searches(library, [(limit, True, False), (limit - 20.0, True, True)], [above(limit - 30.0), band])
    row = heldout.check_point(prober, table, point)
    assert row.direct_ps == limit and row.safe == (True, True, True, False)
    assert not row.passed and row.reason == "the probe 5 ps on the safe side fails"


@pytest.mark.parametrize("broken", [False, True])
def test_progress_ticks_every_state_histories_included(library, broken):
    table = library.tables[("SCE", heldout.HOLD, "fall_constraint")]
    point = (0.2, 0.3)
    limit = heldout.limit_ps(table, point)

    def fails_to_run(offset_ps):
        raise heldout.SearchError("history: no boundary")

    prober = Searches(library, [(limit, True, False)] + [(limit - 20.0, True, True)] * 3,
                      [fails_to_run] if broken else [])
    ticks = []
    row = heldout.check_point(prober, table, point, lambda: ticks.append(1))
    assert len(ticks) == 8 == heldout.search_count(library, [(table, point)])
    assert row.passed is not broken
    if broken:
        assert row.reason == "history: no boundary" and row.direct_ps is None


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

    # 24 static states and 32 histories
    assert len(ticks) == 56


def test_deck_sets_supplies_sources_and_load(library):
    text = heldout.build_deck(replace(library, netlist=CASES / "ports.spice"))
    assert text.startswith("* rawcorner held-out constraint deck: sky130_fd_sc_hd__sdfxtp_1 at tt_025C_1v80\n")
    for line in ("vsupply_VGND VGND 0 0", "vsupply_VNB VNB 0 0", "vsupply_VPB VPB 0 1.8",
                 "vsupply_VPWR VPWR 0 1.8", "cload Q 0 5e-16", ".lib \"", "sky130.lib.spice\" tt", ".temp 25",
                 "xcell CLK D SCD SCE VGND VNB VPB VPWR Q sky130_fd_sc_hd__sdfxtp_1"):
        assert line in text
    for source in ("vclk CLK 0 pwl(", "vd D 0 pwl(", "vscd SCD 0 pwl(", "vsce SCE 0 pwl("):
        assert source in text


@pytest.mark.parametrize("boundary, value, probes", [(60.0, None, 1 + 2), (97.0, 97.0, 1 + 1 + 1 + 8 + 2)])
def test_prober_takes_a_history_state_from_its_own_reference(library, tmp_path, boundary, value, probes):
    prober = heldout.Prober(replace(library, netlist=CASES / "ports.spice"), tmp_path)
    table = sce_table(library)
    state = heldout.side_states("SCE", True, NEXT_STATE)[2]
    seen = []

    def reference(state, point, where, kind=heldout.SETUP):
        prober.count += 1
        seen.append((heldout.REFERENCE, state))
        return 250e-12

    def probe(state, kind, point, offset_ps, reference_delay=None, where=""):
        prober.count += 1
        seen.append((kind, state, reference_delay))
        return offset_ps >= boundary, None

    prober.reference, prober.probe = reference, probe
    found, safe, other, count = prober.search_history(table, state, (0.2, 0.3), 100.0, 90.0, "where")
    assert found == (None if value is None else pytest.approx(value, abs=heldout.RESOLUTION_PS))
    assert (safe, other) == (True, None if value is None else False)
    assert count == probes == len(seen)
    assert seen[0] == (heldout.REFERENCE, state)
    assert all(entry == (heldout.SETUP, state, 250e-12) for entry in seen[1:])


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
    assert progress[-1] == "searches 168 of 168" and len(progress) == 168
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


def test_report_marks_probes_not_run_and_names_the_histories():
    row = heldout.Row(CORNER, "SCE", heldout.SETUP, "rise_constraint", (0.15771, 0.32604), 282.84, 284.93,
                      (True, True, True, True), (False, True, None, True), verdict="pass")
    assert heldout.row_lines([row])[2].endswith("| pass / pass / pass / pass | fail / pass / - / pass | pass |")
    text = heldout.report_text(heldout.Result(rows=[row]), "rawcorner heldout")
    assert "history states" in text and "loading edge" in text and "shown as -" in text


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
    state, *_ = heldout.side_states("D", True, library.next_state)
    assert not state.history
    prober = heldout.Prober(replace(library, netlist=netlist), tmp_path / "heldout")
    try:
        value, safe, other, probes = prober.search_state(table, state, point, heldout.limit_ps(table, point),
                                                         "D setup_rising rise_constraint at 0.01, 0.01 ns")
    finally:
        prober.close()
    assert abs(value - D_SETUP_RISE_PS) <= 20.0
    assert probes == 1 + 2 + 8 + 2
    assert prober.starts == 1


# Measured once by these two searches on the tt netlist of the shared
# extraction with ngspice 45: 242.9 ps with SCD static and 248.0 ps with SCD
# low through the loading edge. The test asks for half the gap.
HISTORY_GAP_PS = 2.5


@pytest.mark.slow
def test_real_scd_history_raises_sce_setup_rise_with_d_low(extraction, library, tmp_path):
    _, netlist = corner_netlist(extraction, tmp_path, CORNER, heldout.CELL)
    table = sce_table(library)
    point = (0.2122, 0.5806)
    limit = heldout.limit_ps(table, point)
    static, _, history, _ = heldout.side_states("SCE", True, library.next_state)
    where = "SCE setup_rising rise_constraint at 0.2122, 0.5806 ns"
    prober = heldout.Prober(replace(library, netlist=netlist), tmp_path / "heldout")
    try:
        value, _, _, _ = prober.search_state(table, static, point, limit, where)
        raised, safe, _, _ = prober.search_history(table, history, point, limit, value, where)
    finally:
        prober.close()
    assert raised is not None and raised - value >= HISTORY_GAP_PS
    assert safe


# ---- hold from both loaded levels ------------------------------------------

def test_hold_is_searched_keeping_and_moving_q():
    keep, moving = static_states("D", True, heldout.HOLD)
    assert (keep.old, keep.new, keep.opposite) == (False, False, False)
    assert (moving.old, moving.new, moving.opposite) == (True, False, True)
    (setup,) = static_states("D", True, heldout.SETUP)
    assert (setup.old, setup.new) == (False, True)
    assert len(static_states("SCE", False, heldout.HOLD)) == 4


def test_q_loaded_opposite_takes_the_pin_at_its_new_level_through_the_loading_edge():
    _, moving = static_states("D", True, heldout.HOLD)
    probe = heldout.plan_probe(thresholds(), moving, 0.01, 0.01, 50e-12, 1e-9)
    levels = [float(value) for value in heldout.source_shapes(VDD, moving, probe)["D"].split()[1::2]]
    assert levels == [VDD, VDD, 0.0, 0.0, VDD]
    keep, _ = static_states("D", True, heldout.HOLD)
    levels = [float(value) for value in heldout.source_shapes(VDD, keep, probe)["D"].split()[1::2]]
    assert levels == [0.0, 0.0, 0.0, 0.0, VDD]


# ---- histories through the loading edge --------------------------------

def points(shape):
    values = [float(value) for value in shape.split()]
    return values[::2], values[1::2]


def test_history_pin_starts_at_its_other_level_and_moves_while_clk_is_high():
    static, _, history, _ = heldout.side_states("SCE", True, NEXT_STATE)
    assert history.history == ("SCD",) and static.held == history.held
    probe = heldout.plan_probe(thresholds(), history, 0.01, 0.5, 80e-12, 1e-9)
    shapes = heldout.source_shapes(VDD, history, probe)
    move = heldout.LOAD_START + heldout.LOAD_RAMP + heldout.LOAD_HIGH / 2
    times, levels = points(shapes["SCD"])
    assert levels == [0.0, 0.0, 0.0, VDD, VDD]
    assert times[2:4] == pytest.approx([move, move + heldout.LOAD_RAMP], abs=1e-21)
    assert points(shapes["D"])[1] == [0.0] * 5

    # the static twin keeps SCD at its held level, with as many points in every source
    twin = heldout.source_shapes(VDD, static, probe)
    assert points(twin["SCD"])[1] == [VDD] * 5
    assert {pin: len(shapes[pin].split()) for pin in shapes} == {pin: len(twin[pin].split()) for pin in twin}


def test_history_pin_moves_with_the_pin_of_a_q_opposite_probe():
    history = heldout.side_states("SCE", False, NEXT_STATE, heldout.HOLD)[5]
    assert history.opposite and history.history == ("SCD",)
    probe = heldout.plan_probe(thresholds(), history, 0.01, 0.01, 50e-12, 1e-9, 2.0)
    shapes = heldout.source_shapes(VDD, history, probe, 2.0)
    pin_times, pin_levels = points(shapes["SCE"])
    held_times, held_levels = points(shapes["SCD"])
    assert pin_levels[:3] == [0.0, 0.0, VDD] and held_levels == [0.0, 0.0, 0.0, VDD, VDD]
    assert held_times[2:4] == pin_times[1:3]
    assert held_times[2] == pytest.approx(heldout.LOAD_START + heldout.LOAD_RAMP + heldout.LOAD_HIGH)
