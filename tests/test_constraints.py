# ----------------------------------------------------------------------
# test_constraints.py  Setup, hold and pulse-width searches
# ----------------------------------------------------------------------

import os
import shutil
from dataclasses import dataclass, field, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import corner_netlist
from rawcorner import constraints, grids, kit, measure, spice
from rawcorner.constraints import (
    EDGE_SLACK, GLITCH_SHARE, HOLD, LEVEL_SHARE, PULSE, PUSH_OUT, SETUP, STEP_CEILING, STEP_FLOOR,
    STEPS_PER_RAMP, ProbeError, Search, SearchError, TableResult, bracket, classify, data_probe, data_searches,
    pulse_probe, pulse_searches,
)
from rawcorner.extract import subckt_ports
from rawcorner.spice import DeckError

CASES = Path(__file__).parent / "cases" / "constraints"
CELL = "sky130_fd_sc_hd__sdfxtp_1"
CORNER = "tt_025C_1v80"
VDD = 1.8
POINT = (0.1e-9, 0.2e-9)       # clock slew, data slew
OFFSET = 100e-12
CLOCK_TO_Q = 150e-12
Q_RAMP = 40e-12
LOAD = 0.5e-15
VECTORS = ["v(clk)", "v(q)"]


def rail(level):
    return VDD if level else 0.0


def search_of(pin, timing_type, rising=True, captures=None):
    searches = data_searches(CELL, pin, timing_type, rising)
    if captures is None:
        return searches[0]
    return next(search for search in searches if search.captures == captures)


# ---- synthetic plots -------------------------------------------------

def waveform(pairs, time):
    times, levels = zip(*pairs)
    return np.interp(time, times, levels)


def plot_of(shape, q_pairs, clock=None, end=None, samples=()):
    """CLK and Q sampled at 2.5 ps or finer, with every corner of both among the samples."""
    clock = shape.clock if clock is None else clock
    end = shape.tstop if end is None else end
    corners = [time for time in [*samples, *(time for time, _ in clock + q_pairs)] if time <= end]
    time = np.union1d(np.linspace(0.0, end, 2001), corners)
    return {"time": time, "v(clk)": waveform(clock, time), "v(q)": waveform(q_pairs, time)}


def q_move(edge, old, new, delay, share=1.0):
    """Q leaves old for new; a whole move crosses 50% delay after the edge."""
    start = edge + delay - Q_RAMP / 2
    return [(0.0, old), (start, old), (start + Q_RAMP, old + share * (new - old))]


def q_bump(edge, old, share):
    """Q leaves old by share of the swing and comes back."""
    toward = share * VDD if old == 0.0 else -share * VDD
    peak = edge + CLOCK_TO_Q
    return [(0.0, old), (peak - Q_RAMP, old), (peak, old + toward), (peak + Q_RAMP, old)]


def q_flat(level):
    return [(0.0, level), (1.0, level)]


def capture_case(kind):
    """A search whose Q must move at the measured edge, and its probe."""
    if kind == "setup":
        search = search_of("D", SETUP, rising=False)
        return search, data_probe(search, *POINT, OFFSET, VDD)
    if kind == "hold-capture":
        search = search_of("D", HOLD, rising=False, captures=True)
        return search, data_probe(search, *POINT, OFFSET, VDD)
    search = pulse_searches(CELL, kind == "pulse-high")[1 if kind == "pulse-high" else 0]
    return search, pulse_probe(search, POINT[0], 0.5e-9, VDD)


CAPTURES = ["setup", "hold-capture", "pulse-high", "pulse-low"]


def keep_case():
    search = search_of("D", HOLD, captures=False)
    return search, data_probe(search, *POINT, OFFSET, VDD)


# ---- classifier ------------------------------------------------------

@pytest.mark.parametrize("kind", CAPTURES)
@pytest.mark.parametrize("factor, passes", [(PUSH_OUT * 0.998, True), (PUSH_OUT * 1.002, False)])
def test_capture_passes_within_push_out_only(kind, factor, passes):
    search, shape = capture_case(kind)
    assert search.captures
    plot = plot_of(shape, q_move(shape.clock_edge, rail(search.old), rail(search.new), factor * CLOCK_TO_Q))
    outcome = classify(search, shape, plot, VDD, CLOCK_TO_Q)
    assert outcome.delay == pytest.approx(factor * CLOCK_TO_Q, rel=1e-6)
    assert outcome.passed is passes


@pytest.mark.parametrize("kind", CAPTURES)
@pytest.mark.parametrize("share, passes", [(1 - LEVEL_SHARE * 0.9, True), (1 - LEVEL_SHARE * 1.1, False)])
def test_capture_must_end_at_the_new_rail(kind, share, passes):
    search, shape = capture_case(kind)
    plot = plot_of(shape, q_move(shape.clock_edge, rail(search.old), rail(search.new), CLOCK_TO_Q, share))
    assert classify(search, shape, plot, VDD, CLOCK_TO_Q).passed is passes


@pytest.mark.parametrize("kind", CAPTURES)
def test_capture_where_q_stays_fails(kind):
    search, shape = capture_case(kind)
    assert not classify(search, shape, plot_of(shape, q_flat(rail(search.old))), VDD, CLOCK_TO_Q).passed


def test_reference_probe_passes_without_push_out():
    search, shape = capture_case("setup")
    plot = plot_of(shape, q_move(shape.clock_edge, rail(search.old), rail(search.new), 3 * CLOCK_TO_Q))
    outcome = classify(search, shape, plot, VDD)
    assert outcome.passed
    assert outcome.delay == pytest.approx(3 * CLOCK_TO_Q, rel=1e-6)


@pytest.mark.parametrize("share, passes", [(0.0, True), (GLITCH_SHARE * 0.99, True), (GLITCH_SHARE * 1.01, False)])
@pytest.mark.parametrize("rising", [True, False])
def test_keeping_hold_passes_on_a_glitch_within_its_share_only(share, passes, rising):
    search = search_of("D", HOLD, rising=rising, captures=False)
    shape = data_probe(search, *POINT, OFFSET, VDD)
    outcome = classify(search, shape, plot_of(shape, q_bump(shape.clock_edge, rail(search.old), share)), VDD)
    assert outcome.glitch == pytest.approx(share, abs=1e-9)
    assert outcome.passed is passes


def test_keeping_hold_where_q_takes_the_new_value_fails():
    search, shape = keep_case()
    plot = plot_of(shape, q_move(shape.clock_edge, rail(search.old), rail(not search.old), CLOCK_TO_Q))
    assert not classify(search, shape, plot, VDD).passed


# ---- plots that cannot be classified ---------------------------------

def test_missing_clock_edge_is_a_probe_error():
    search, shape = keep_case()
    plot = plot_of(shape, q_flat(rail(search.old)), clock=shape.clock[:-2])
    with pytest.raises(ProbeError, match="clock edge"):
        classify(search, shape, plot, VDD)


@pytest.mark.parametrize("slack, error", [(0.9, False), (2.0, True)])
def test_clock_edge_outside_its_ramp_is_a_probe_error(slack, error):
    search, shape = keep_case()
    late = shape.clock_ramp / 2 + slack * EDGE_SLACK
    clock = [*shape.clock[:-2], *[(time + late, level) for time, level in shape.clock[-2:]]]

    # crossings are read between samples, so the edge is sampled finely near its 50% point
    middle = shape.clock_edge + late
    samples = np.linspace(middle - EDGE_SLACK, middle + EDGE_SLACK, 41)
    plot = plot_of(shape, q_flat(rail(search.old)), clock=clock, samples=samples)
    if error:
        with pytest.raises(ProbeError, match="clock edge"):
            classify(search, shape, plot, VDD)
    else:
        assert classify(search, shape, plot, VDD).passed


@pytest.mark.parametrize("share, error", [(0.0, False), (1e-6, True)])
def test_plot_ending_before_tstop_is_a_probe_error(share, error):
    search, shape = keep_case()
    plot = plot_of(shape, q_flat(rail(search.old)), end=shape.tstop * (1 - share))
    if error:
        with pytest.raises(ProbeError, match="tstop"):
            classify(search, shape, plot, VDD)
    else:
        assert classify(search, shape, plot, VDD).passed


@pytest.mark.parametrize("kind", ["keep", "setup"])
@pytest.mark.parametrize("share, error", [(LEVEL_SHARE * 0.9, False), (LEVEL_SHARE * 1.1, True)])
def test_q_away_from_its_old_level_is_a_probe_error(kind, share, error):
    search, shape = keep_case() if kind == "keep" else capture_case("setup")
    old = rail(search.old)
    start = old + (share * VDD if old == 0.0 else -share * VDD)
    q = [(0.0, start)] + (q_move(shape.clock_edge, start, rail(search.new), CLOCK_TO_Q)[1:] if search.captures
                          else [(1.0, start)])
    plot = plot_of(shape, q)
    if error:
        with pytest.raises(ProbeError, match="old level"):
            classify(search, shape, plot, VDD, CLOCK_TO_Q)
    else:
        assert classify(search, shape, plot, VDD, CLOCK_TO_Q).passed


def test_plot_without_q_is_a_probe_error():
    search, shape = keep_case()
    plot = plot_of(shape, q_flat(0.0))
    del plot["v(q)"]
    with pytest.raises(ProbeError, match=search.label):
        classify(search, shape, plot, VDD)


# ---- pulse shorter than its ramp -------------------------------------

def test_pulse_shorter_than_its_ramp_fails_unsimulated():
    search = pulse_searches(CELL, True)[1]
    point = (POINT[0], None)
    ramp = constraints.ramp_of(point[0])
    labels = []

    def simulate(label, shape):
        labels.append(label)
        return plot_of(shape, q_move(shape.clock_edge, rail(search.old), rail(search.new), CLOCK_TO_Q))

    assert constraints.probe_passes(search, point, ramp * 0.99, VDD, simulate, CLOCK_TO_Q, "pulse") == (False, None)
    assert labels == []

    # at its ramp time the pulse is simulated
    passed, score = constraints.probe_passes(search, point, ramp, VDD, simulate, CLOCK_TO_Q, "pulse")
    assert passed and score < 0
    assert len(labels) == 1


# ---- bracket ---------------------------------------------------------

RESOLUTION = 1 / 64


def threshold_probe(threshold, values):
    def probe(value):
        values.append(value)
        return value >= threshold
    return probe


# probes: both ends, one per doubling, then bisection to 1/64 of the last
# window, whose other end is the end that the doubling left
@pytest.mark.parametrize("threshold, probes", [
    (0.3, 2 + 0 + 6),      # within [0, 1]
    (1.3, 2 + 1 + 5),      # [1, 1.5] after one doubling
    (7.3, 2 + 4 + 8),      # [4.5, 8.5] after four
    (-3.3, 2 + 3 + 7),     # [-3.5, -1.5] after three
])
def test_bracket_ends_within_resolution_on_the_passing_side(threshold, probes):
    values = []
    found = bracket(threshold_probe(threshold, values), 0.0, 1.0, resolution=RESOLUTION, where="D setup")
    assert values[:2] == [0.0, 1.0]
    assert threshold <= found.value < threshold + RESOLUTION
    assert found.probes == len(values) == probes
    assert not found.at_floor


@pytest.mark.parametrize("threshold, doublings", [(9.0, 4), (7.3, 3), (-7.7, 4)])
def test_bracket_that_never_brackets_names_its_search(threshold, doublings):
    values = []
    with pytest.raises(SearchError, match=r"D-setup at CLK 0\.1 ns: no pass and fail"):
        bracket(threshold_probe(threshold, values), 0.0, 1.0, doublings=doublings, resolution=RESOLUTION,
                where="D-setup at CLK 0.1 ns")
    assert len(values) == 2 + doublings


@pytest.mark.parametrize("low, probes", [(0.2, 2), (0.5, 3)])
def test_bracket_that_passes_at_its_floor_returns_the_floor(low, probes):
    values = []
    found = bracket(threshold_probe(0.1, values), low, 1.0, floor=0.25, resolution=RESOLUTION)
    assert found.value == 0.25
    assert found.at_floor
    assert found.probes == len(values) == probes
    assert min(values) == 0.25


def test_bracket_above_its_floor_is_not_at_the_floor():
    found = bracket(threshold_probe(0.5, []), 0.0, 1.0, floor=0.25, resolution=RESOLUTION)
    assert 0.5 <= found.value < 0.5 + RESOLUTION
    assert not found.at_floor


def test_empty_window_names_its_search():
    with pytest.raises(SearchError, match="SCD hold: empty window"):
        bracket(threshold_probe(0.5, []), 1.0, 1.0, where="SCD hold")


# ---- behavioural flop ------------------------------------------------

def selected(levels):
    return levels["SCD"] if levels["SCE"] else levels["D"]


def rising_middles(pairs):
    return [(t0 + t1) / 2 for (t0, v0), (t1, v1) in zip(pairs, pairs[1:]) if v1 > v0]


@dataclass
class Flop:
    """sdfxtp_1 as a scan mux ahead of a rising-edge flop with a sharp window.

    The window runs from setup before to hold after the measured edge, between
    the 50% points of the data and CLK. Inside it Q moves twice as late, the
    whole way on its setup side and 40% of the way on its hold side.
    """
    setup: float
    hold: float
    simulated: int = 0

    def simulator(self, search):
        def simulate(label, shape):
            self.simulated += 1
            return self.plot(search, shape)
        return simulate

    def plot(self, search, shape):
        held = dict(search.held)

        def q_for(level):
            return selected({**held, search.pin: level > VDD / 2})

        # Q loads at the first edge and samples at the last
        loaded, edge = rising_middles(shape.clock)[0], rising_middles(shape.clock)[-1]
        (start, before), (end, after) = shape.data[-2:]
        lag = (start + end) / 2 - edge
        initial = q_for(waveform(shape.data, loaded))
        early, late = q_for(after), q_for(before)
        delay, share = CLOCK_TO_Q, 1.0
        if lag <= -self.setup:
            captured = early
        elif lag >= self.hold:
            captured = late
        elif early == late:
            captured = early
        else:
            captured = not initial
            delay = 2 * CLOCK_TO_Q
            share = 1.0 if lag < (self.hold - self.setup) / 2 else 0.4
        if captured == initial:
            return plot_of(shape, q_flat(rail(initial)))
        return plot_of(shape, q_move(edge, rail(initial), rail(captured), delay, share))


def searched(search, flop, points):
    """One state's values by search_point, each point from the one before, the model standing in for ngspice."""
    values, result = {}, TableResult(search.label, {})
    simulate = flop.simulator(search)
    for point in points:
        values[point], at_floor = constraints.search_point(
            search, point, dict(values), 1.5e-9, VDD, simulate, result, f"{search.label} at {point}")
        assert not at_floor
    assert result.probes == flop.simulated
    return values


def test_point_far_from_its_neighbour_starts_again_from_the_wide_window():
    # the true setup lies 1.2 ns above the neighbour's value, past four doublings of 50 ps
    search = data_searches(CELL, "D", SETUP, False)[0]
    point, true_value = (0.01e-9, 2.5e-9), 1.55e-9
    tried = []

    def probe_passes(search, point, value, vdd, simulate, reference, where, scale=1.0):
        tried.append(value)
        return value >= true_value, None

    result = TableResult(search.label, {})
    known = {(0.01e-9, 1.25e-9): 0.35e-9}
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(constraints, "probe_passes", probe_passes)
        patch.setattr(constraints, "shared_reference", lambda *arguments, **keywords: 0.46e-9)
        value, at_floor = constraints.search_point(search, point, known, 5e-9, VDD, None, result, "far")
    assert true_value <= value <= true_value + constraints.RESOLUTION and not at_floor
    assert result.probes == len(tried)
    # the neighbour's window and its four doublings came first, then the wide window of +-10 ns
    assert max(tried[:6]) == pytest.approx(0.35e-9 + 16 * constraints.NEIGHBOUR_WINDOW)
    assert tried[6:8] == pytest.approx([-10e-9, 10e-9])


def test_first_point_that_brackets_nothing_fails_by_name():
    search = data_searches(CELL, "D", SETUP, False)[0]
    result = TableResult(search.label, {})
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(constraints, "probe_passes", lambda *arguments, **keywords: (False, None))
        patch.setattr(constraints, "shared_reference", lambda *arguments, **keywords: 0.46e-9)
        with pytest.raises(constraints.Unbracketed, match="first: no pass and fail") as raised:
            constraints.search_point(search, (0.01e-9, 2.5e-9), {}, 5e-9, VDD, None, result, "first")
    assert raised.value.probes == 2 + constraints.DOUBLINGS


# the second point starts from the first one's value
POINTS = [POINT, (0.4e-9, 0.05e-9)]
ORDERS = [pytest.param(83.0e-12, -41.0e-12, id="setup-greater"),
          pytest.param(41.0e-12, 83.0e-12, id="hold-greater")]
TOLERANCE = 0.5e-12


@pytest.mark.parametrize("setup, hold", ORDERS)
@pytest.mark.parametrize("pin", ["D", "SCD", "SCE"])
def test_behavioural_flop_setup_is_its_own_not_the_hold(setup, hold, pin):
    for rising in (True, False):
        for search in data_searches(CELL, pin, SETUP, rising):
            values = searched(search, Flop(setup, hold), POINTS)
            for point, value in values.items():
                assert setup - 1e-15 <= value <= setup + TOLERANCE, (search.label, point)


@pytest.mark.parametrize("setup, hold", ORDERS)
@pytest.mark.parametrize("pin", ["D", "SCD", "SCE"])
def test_behavioural_flop_hold_is_its_own_not_the_setup(setup, hold, pin):
    for rising in (True, False):
        searches = data_searches(CELL, pin, HOLD, rising)
        assert {search.captures for search in searches} == {False, True}
        for search in searches:
            values = searched(search, Flop(setup, hold), POINTS)
            for point, value in values.items():
                assert hold - 1e-15 <= value <= hold + TOLERANCE, (search.label, point)


# ---- one point of a table -------------------------------------------

def probe_value(search, shape):
    """The searched value of a probe: the data's lead on CLK (setup), its lag (hold), or the pulse width."""
    if search.timing_type == PULSE:
        (start, _), (end, _), (rise, _), (fall, _) = shape.clock[-4:]
        return (rise + fall) / 2 - (start + end) / 2
    middle = (shape.data[-2][0] + shape.data[-1][0]) / 2
    return shape.clock_edge - middle if search.timing_type == SETUP else middle - shape.clock_edge


@dataclass
class Threshold:
    """One state that passes from its value on: Q moves in time, or keeps its level.

    A failing capture leaves Q at its old level; a failing keeping probe
    moves it to the other rail.
    """
    search: Search
    value: float
    probed: list = field(default_factory=list)
    references: int = 0

    def simulate(self, label, shape):
        value = probe_value(self.search, shape)
        if label.endswith(" reference"):
            self.references += 1
        else:
            self.probed.append(value)
        old = rail(self.search.old)
        passes = value >= self.value
        if self.search.captures:
            q = q_move(shape.clock_edge, old, rail(self.search.new), CLOCK_TO_Q) if passes else q_flat(old)
        else:
            q = q_flat(old) if passes else q_move(shape.clock_edge, old, rail(not self.search.old), CLOCK_TO_Q)
        return plot_of(shape, q)


def simulated(models):
    return sum(len(model.probed) + model.references for model in models)


def state_table(kind):
    """Two states of one table and two points of it, the second from the first."""
    if kind == "sce-setup":
        return data_searches(CELL, "SCE", SETUP, True), [POINT, (0.4e-9, 0.05e-9)]
    if kind == "hold":
        return data_searches(CELL, "D", HOLD, False), [POINT, (0.4e-9, 0.05e-9)]
    return pulse_searches(CELL, True), [(POINT[0], None), (0.4e-9, None)]


def origin(search, point):
    """Where the models' values count from: a pulse's ramp time, else zero."""
    return constraints.floor_of(search, point) or 0.0


def point_of_table(models, point, leader, result):
    job = SimpleNamespace(searches=[model.search for model in models], known={}, largest_slew=1.5e-9)
    simulators = {model.search.label: model.simulate for model in models}
    return constraints.table_point(job, point, leader, lambda search: simulators[search.label], VDD, result,
                                   f"table at {point}")


KINDS = ["sce-setup", "hold", "pulse-width"]
LESSER, GREATER = 41.0e-12, 83.0e-12
SEARCHED = constraints.RESOLUTION


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("first", [0, 1], ids=["first-leads", "second-leads"])
@pytest.mark.parametrize("greater", [0, 1], ids=["first-greater", "second-greater"])
def test_table_point_writes_the_greater_state(kind, first, greater):
    searches, (point, _) = state_table(kind)
    base = origin(searches[0], point)
    models = [Threshold(search, base + (GREATER if number == greater else LESSER))
              for number, search in enumerate(searches)]
    result = TableResult("table", {})
    written, at_floor, leader = point_of_table(models, point, searches[first], result)

    assert leader is searches[greater]
    assert base + GREATER <= written < base + GREATER + SEARCHED and not at_floor
    assert result.probes == simulated(models)

    # the other state is first probed at the leader's value
    led, other = models[first], models[1 - first]
    found = result.states[led.search.label][point]
    assert led.value <= found < led.value + SEARCHED
    assert other.probed[0] == pytest.approx(found, abs=1e-18)
    assert other.references == int(other.search.captures)
    if first == greater:
        assert other.probed == [pytest.approx(found, abs=1e-18)]
        assert point not in result.states.get(other.search.label, {})
    else:
        assert min(other.probed) == pytest.approx(found, abs=1e-18)
        assert result.states[other.search.label] == {point: written}


@pytest.mark.parametrize("kind", KINDS)
def test_leader_follows_the_greater_state_from_point_to_point(kind):
    searches, (near, far) = state_table(kind)
    shares = {near: (GREATER, LESSER), far: (LESSER, 90e-12)}
    models = [Threshold(search, 0.0) for search in searches]
    result = TableResult("table", {})
    values, leaders, leader = {}, [], searches[0]
    for point in (near, far):
        for model, share in zip(models, shares[point]):
            model.value = origin(model.search, point) + share
        values[point], _, leader = point_of_table(models, point, leader, result)
        leaders.append(leader)

    # every point is written, though the second state is searched at the far one only
    for point, expected in ((near, GREATER), (far, 90e-12)):
        assert 0.0 <= values[point] - origin(searches[0], point) - expected < SEARCHED
    assert leaders == [searches[0], searches[1]]
    assert set(result.states[searches[0].label]) == {near, far}
    assert set(result.states[searches[1].label]) == {far}


@pytest.mark.parametrize("other, at_floor", [(-10e-12, True), (LESSER, False)])
def test_pulse_is_at_its_ramp_time_only_where_no_other_state_is_greater(other, at_floor):
    searches, (point, _) = state_table("pulse-width")
    ramp = constraints.ramp_of(point[0])
    models = [Threshold(searches[0], ramp - 20e-12), Threshold(searches[1], ramp + other)]
    written, floor, leader = point_of_table(models, point, searches[0], TableResult("table", {}))
    assert floor is at_floor
    if at_floor:
        assert (written, leader) == (ramp, searches[0])
    else:
        assert ramp + other <= written < ramp + other + SEARCHED and leader is searches[1]


def test_reference_probe_serves_every_point_of_its_clock_slew():
    searches, _ = state_table("sce-setup")
    models = [Threshold(searches[0], GREATER), Threshold(searches[1], LESSER)]
    result, leader = TableResult("table", {}), searches[0]
    for point in [POINT, (POINT[0], 0.05e-9), (0.4e-9, 0.05e-9)]:
        _, _, leader = point_of_table(models, point, leader, result)
    assert [model.references for model in models] == [2, 2]
    assert result.probes == simulated(models)


def test_states_of_one_table_hold_the_same_pins():
    assert constraints.held_pins(data_searches(CELL, "SCE", HOLD, True)) == ["D", "SCD"]
    with pytest.raises(SearchError, match="different pins"):
        constraints.held_pins(data_searches(CELL, "D", SETUP, True) + data_searches(CELL, "SCD", SETUP, True))


# ---- searches of each pin --------------------------------------------

def summary(searches):
    """(held levels, history, old, new, Q loaded opposite) of each search, as 0 and 1."""
    return [("".join(str(int(level)) for _, level in search.held), search.history, int(search.old), int(search.new),
             search.timing_type == HOLD and search.captures) for search in searches]


def test_d_setup_rise_adds_both_held_inputs_at_their_other_level():
    # SCD=0, SCE=0 held; SCD=1 or SCE=1 during the loading edge still stores D=0
    assert summary(data_searches(CELL, "D", SETUP, True)) == [
        ("00", (), 0, 1, False), ("00", ("SCD",), 0, 1, False), ("00", ("SCE",), 0, 1, False)]


def test_d_hold_rise_drops_the_history_that_would_store_the_other_level():
    # loaded opposite, D sits at 1 through the loading edge: SCE=1 there would store SCD=0
    assert summary(data_searches(CELL, "D", HOLD, True)) == [
        ("00", (), 1, 0, True), ("00", (), 0, 0, False),
        ("00", ("SCD",), 1, 0, True), ("00", ("SCD",), 0, 0, False), ("00", ("SCE",), 0, 0, False)]


def test_sce_setup_rise_takes_scd_history_and_never_d():
    # the case: SCE rises with D=0 and SCD=1, SCD low at the loading edge
    assert summary(data_searches(CELL, "SCE", SETUP, True)) == [
        ("01", (), 0, 1, False), ("10", (), 1, 0, False), ("01", ("SCD",), 0, 1, False), ("10", ("SCD",), 1, 0, False)]


def test_sce_hold_fall_takes_the_input_not_selected_at_the_loading_edge():
    # SCE falls, Q must end at SCD; loaded opposite, SCE=0 selects D at the loading edge
    assert summary(data_searches(CELL, "SCE", HOLD, False)) == [
        ("01", (), 0, 1, True), ("01", (), 1, 1, False), ("10", (), 1, 0, True), ("10", (), 0, 0, False),
        ("01", ("SCD",), 0, 1, True), ("01", ("D",), 1, 1, False), ("10", ("SCD",), 1, 0, True),
        ("10", ("D",), 0, 0, False)]


@pytest.mark.parametrize("pin", ["D", "SCD", "SCE"])
@pytest.mark.parametrize("timing_type", [SETUP, HOLD])
@pytest.mark.parametrize("rising", [True, False])
def test_every_search_stores_its_old_level_at_the_loading_edge(pin, timing_type, rising):
    searches = data_searches(CELL, pin, timing_type, rising)
    assert all(constraints.stored(search.loading_levels()) == search.old for search in searches)
    assert len({search.label for search in searches}) == len(searches)

    # one flipped input a history, and no history whose flip would change Q
    for search in (search for search in searches if not search.history):
        for held_pin, _ in search.held:
            moved = replace(search, history=(held_pin,))
            assert (moved in searches) == (constraints.stored(moved.loading_levels()) == search.old)


@pytest.mark.parametrize("pin", ["D", "SCD"])
@pytest.mark.parametrize("rising", [True, False])
def test_data_pin_has_one_setup_and_two_hold_states(pin, rising):
    setup = [search for search in data_searches(CELL, pin, SETUP, rising) if not search.history]
    hold = [search for search in data_searches(CELL, pin, HOLD, rising) if not search.history]
    assert len(setup) == 1
    assert (setup[0].old, setup[0].new) == (not rising, rising)

    # Q loaded at the other rail first, then kept
    assert [search.captures for search in hold] == [True, False]

    # hold ends at the value selected before the edge
    assert all(search.new == (not rising) for search in hold)
    assert len({search.label for search in setup + hold}) == 3


@pytest.mark.parametrize("rising", [True, False])
def test_scan_enable_has_two_setup_and_four_hold_states(rising):
    setup = [search for search in data_searches(CELL, "SCE", SETUP, rising) if not search.history]
    hold = [search for search in data_searches(CELL, "SCE", HOLD, rising) if not search.history]
    assert len(setup) == 2
    assert len(hold) == 4
    assert len({search.label for search in setup + hold}) == 6
    assert [search.captures for search in hold] == [True, False, True, False]
    assert {tuple(sorted(dict(search.held).items())) for search in setup} == {
        (("D", False), ("SCD", True)), (("D", True), ("SCD", False))}


def test_scan_enable_rise_moves_q_from_d_to_scd():
    for search in data_searches(CELL, "SCE", SETUP, True) + data_searches(CELL, "SCE", HOLD, True):
        levels = dict(search.held)
        assert levels["D"] != levels["SCD"]
        if search.timing_type == SETUP:
            assert (search.old, search.new) == (levels["D"], levels["SCD"])
        elif search.captures:
            assert (search.old, search.new) == (levels["SCD"], levels["D"])
        else:
            assert (search.old, search.new) == (levels["D"], levels["D"])


@pytest.mark.parametrize("timing_type", [SETUP, HOLD, PULSE])
def test_states_of_one_table_share_one_deck(timing_type):
    """Every state's probe has the same PWL points; a keeping hold probe holds its level through the loading ones."""
    for pin in ("D", "SCD", "SCE") if timing_type != PULSE else ("CLK",):
        for rising in (True, False):
            if timing_type == PULSE:
                shapes = [(search, pulse_probe(search, POINT[0], 0.5e-9, VDD))
                          for search in pulse_searches(CELL, rising)]
            else:
                shapes = [(search, data_probe(search, *POINT, OFFSET, VDD))
                          for search in data_searches(CELL, pin, timing_type, rising)]
            assert len({len(shape.data) for _, shape in shapes}) == 1
            assert len({len(shape.clock) for _, shape in shapes}) == 1
            for search, shape in shapes:
                levels = [level for _, level in shape.data]
                if timing_type != HOLD:
                    assert len(levels) == 3
                elif search.captures:
                    assert len(levels) == 5 and levels[0] == levels[4] != levels[2]
                else:
                    assert len(levels) == 5 and levels[0] == levels[1] == levels[2] == levels[3] != levels[4]


@pytest.mark.parametrize("pin", ["CLK", "Q", "d"])
def test_unknown_pin_has_no_search(pin):
    with pytest.raises(SearchError, match=f"no constraint search for pin {pin}"):
        data_searches(CELL, pin, SETUP, True)


# ---- pipe session with a fake ngspice --------------------------------

FAULTS = [
    pytest.param("missing", "no such file", id="raw-missing"),
    pytest.param("garbled", "Binary", id="raw-garbled"),
    pytest.param("short", "fewer than two samples", id="raw-short"),
    pytest.param("empty", "fewer than two samples", id="raw-empty"),
    pytest.param("error", "Error: on purpose", id="log-error"),
    pytest.param("warning", "non-increasing PWL", id="pwl-warning"),
]


@pytest.fixture
def fake_ngspice(monkeypatch, tmp_path_factory):
    script = CASES / "fake_ngspice"
    assert os.access(script, os.X_OK), f"{script} must be executable"

    # the session runs "ngspice", so a link of that name stands first on PATH
    folder = tmp_path_factory.mktemp("fake")
    (folder / "ngspice").symlink_to(script)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    assert Path(shutil.which("ngspice")).resolve() == script.resolve()

    def fault(name):
        monkeypatch.setenv("FAKE_NGSPICE_FAULT", name)
    return fault


@pytest.fixture
def sessions(monkeypatch):
    """Every spice.Session that the test opens."""
    opened = []

    class Recorded(spice.Session):
        def __init__(self, *arguments, **keywords):
            super().__init__(*arguments, **keywords)
            opened.append(self)
    monkeypatch.setattr(spice, "Session", Recorded)
    return opened


def step_commands(shape):
    return [f"alter @vclk[pwl] = [ {spice.pwl(shape.clock)} ]",
            f"alter @vdata[pwl] = [ {spice.pwl(shape.data)} ]",
            f"tran {spice.number(shape.tmax)} {spice.number(shape.tstop)} 0 {spice.number(shape.tmax)}"]


@pytest.mark.parametrize("fault, says", FAULTS)
def test_failed_step_names_session_and_step_and_closes(fake_ngspice, tmp_path, fault, says):
    fake_ngspice(fault)
    search, shape = capture_case("setup")
    session = spice.Session("fake-search", "* fake deck\n.end\n", tmp_path)
    try:
        with pytest.raises(DeckError, match=rf"session fake-search, step probe 7: .*{says}"):
            session.run("probe 7", step_commands(shape), VECTORS, shape.tstop)
        assert session.process.poll() is not None
        assert session.log.closed
    finally:
        session.close()


def fake_netlist(folder):
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} CLK D SCD SCE VGND VNB VPB VPWR Q\n.ends\n")
    return netlist


def table_job(netlist, folder, searches=None):
    return constraints.TableJob(
        searches=searches or data_searches(CELL, "D", SETUP, True), corner=kit.library_corner(CORNER),
        netlist=str(netlist), ports=subckt_ports(netlist, CELL), load=LOAD, points=[POINT],
        run_root=str(folder / "runs"), cache_dir=str(folder / "cache"), largest_slew=1.5e-9)


@pytest.mark.parametrize("fault, says", FAULTS)
def test_failed_step_fails_its_table_by_name(fake_ngspice, sessions, tmp_path, fault, says):
    fake_ngspice(fault)
    job = table_job(fake_netlist(tmp_path), tmp_path, data_searches(CELL, "SCE", HOLD, True))
    assert len(job.searches) == 8

    # the first step is the reference probe of the leading state, Q loaded at the other rail
    table = rf"session {CORNER}__sdfxtp_1__{job.label}-\w+, step .*Q loaded opposite\) reference: .*{says}"
    with pytest.raises(SearchError, match=table):
        constraints.run_table(job)
    (session,) = sessions
    assert session.process.poll() is not None
    assert session.log.closed
    assert not any((tmp_path / "cache").glob("*.search.json"))


# ---- a table run on the models ---------------------------------------

def pwl_pairs(command):
    numbers = [float(word) for word in command.split("= [")[1].rstrip(" ]").split()]
    return list(zip(numbers[::2], numbers[1::2]))


class ModelSession:
    """Stands in for spice.Session: a step's plot comes from the model of the state its held levels select."""
    cpu_seconds = 0.0

    def __init__(self, models):
        self.models = models

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        pass

    def run(self, label, commands, vectors, tstop):
        levels = [pwl_pairs(command)[-1][1] > VDD / 2 for command in commands if command.startswith("alter @vheld")]
        (clock,) = [pwl_pairs(command) for command in commands if command.startswith("alter @vclk")]
        (data,) = [pwl_pairs(command) for command in commands if command.startswith("alter @vdata")]
        (model,) = [model for model in self.models if [level for _, level in model.search.held] == levels]
        shape = SimpleNamespace(clock=clock, data=data, clock_edge=rising_middles(clock)[-1], tstop=tstop)
        return model.simulate(label, shape)


@pytest.fixture
def model_table(monkeypatch, tmp_path):
    """SCE's setup table at two points, its second state the greater at both."""
    searches = data_searches(CELL, "SCE", SETUP, True)
    models = [Threshold(searches[0], LESSER), Threshold(searches[1], GREATER)]
    monkeypatch.setattr(spice, "Session", lambda name, text, run_root: ModelSession(models))
    job = replace(table_job(fake_netlist(tmp_path), tmp_path, searches), points=[POINT, (0.4e-9, 0.05e-9)])
    return job, models


def test_run_table_carries_the_leader_from_point_to_point(model_table):
    job, models = model_table
    near, far = job.points
    found = constraints.run_table(job)
    assert all(GREATER <= found.values[point] < GREATER + SEARCHED for point in job.points)

    # the second state overtakes at the first point and leads at the second
    assert set(found.states[job.searches[0].label]) == {near}
    assert set(found.states[job.searches[1].label]) == {near, far}
    assert found.probes == simulated(models) and not found.cached


def test_cached_table_gives_back_what_its_run_found(model_table):
    job, models = model_table
    found = constraints.run_table(job)
    count = simulated(models)
    again = constraints.run_table(job)
    assert simulated(models) == count
    assert again.cached
    assert (again.values, again.states, again.at_floor, again.probes) == (
        found.values, found.states, found.at_floor, found.probes)


# ---- a pulse width's bend ----------------------------------------------

@dataclass
class Need(Threshold):
    """A pulse state whose need is a straight line over the CLK slew, in seconds."""
    intercept: float = 0.0
    slope: float = 0.0

    def simulate(self, label, shape):
        (start, _), (end, _) = shape.clock[-4:-2]
        self.value = self.need((end - start) * (measure.SLEW_UPPER - measure.SLEW_LOWER))
        return super().simulate(label, shape)

    def need(self, slew):
        return self.intercept + self.slope * slew


PULSE_GRID = [0.01e-9, 0.07125e-9, 0.1325e-9, 0.19375e-9]

# The steeper need lies above the flatter one at every slew and meets the ramp
# time at 0.150 / (1 / 0.6 - 0.2) = 0.102273 ns, the flatter one at
# 0.140 / (1 / 0.6 - 0.05) = 0.086598 ns.
STEEP, FLAT = (0.150e-9, 0.2), (0.140e-9, 0.05)
BEND = 0.150e-9 / (1 / 0.6 - 0.2)


def written_width(models, slew):
    return max(constraints.ramp_of(slew), *(model.need(slew) for model in models))


@pytest.fixture(params=[(STEEP, FLAT), (FLAT, STEEP)], ids=["steep-first", "flat-first"])
def pulse_table(request, monkeypatch, tmp_path):
    """A high pulse table whose two states bend apart, the steeper one greater at its bend."""
    searches = pulse_searches(CELL, True)
    models = [Need(search, 0.0, intercept=line[0], slope=line[1]) for search, line in zip(searches, request.param)]
    monkeypatch.setattr(spice, "Session", lambda name, text, run_root: ModelSession(models))
    job = replace(table_job(fake_netlist(tmp_path), tmp_path, searches), points=[(slew, None) for slew in PULSE_GRID],
                  bend=True)
    return job, models


def test_bend_lies_within_the_resolution_of_the_greater_need(pulse_table):
    job, models = pulse_table
    found = constraints.run_table(job)
    ((slew, _),) = found.bends
    assert BEND <= slew and constraints.ramp_of(slew - BEND) <= constraints.RESOLUTION
    assert found.values[(slew, None)] == pytest.approx(constraints.ramp_of(slew))
    assert (slew, None) in found.at_floor
    assert found.probes == simulated(models)


def test_bend_makes_the_table_meet_the_bound_between_its_points(pulse_table):
    job, models = pulse_table
    found = constraints.run_table(job)
    slews = sorted(point[0] for point in found.values)
    assert len(slews) == len(PULSE_GRID) + 1
    values = [found.values[(slew, None)] for slew in slews]

    # within a resolution step at every midpoint, the two halves of the bend's interval included
    for lower, upper in zip(slews, slews[1:]):
        middle = (lower + upper) / 2
        error = grids.interpolate_1d(slews, values, middle) - written_width(models, middle)
        assert abs(error) <= constraints.RESOLUTION * (1 + 1e-9), (middle, error)

    # the frozen grid alone misses by far more than the bound at the same interval's centre
    frozen = [found.values[(slew, None)] for slew in PULSE_GRID]
    middle = (PULSE_GRID[1] + PULSE_GRID[2]) / 2
    assert grids.interpolate_1d(PULSE_GRID, frozen, middle) - written_width(models, middle) > 10e-12


def test_cached_table_gives_back_its_bend(pulse_table):
    job, models = pulse_table
    found = constraints.run_table(job)
    count = simulated(models)
    again = constraints.run_table(job)
    assert simulated(models) == count and again.cached
    assert (again.bends, again.values, again.at_floor) == (found.bends, found.values, found.at_floor)


def test_pulse_table_without_bend_adds_no_point(pulse_table):
    job, _ = pulse_table
    found = constraints.run_table(replace(job, bend=False))
    assert found.bends == [] and len(found.values) == len(PULSE_GRID)


@pytest.mark.parametrize("floors, intervals", [
    ([1, 2, 3], [(0, 1)]),
    ([2, 3], [(1, 2)]),
    ([3], [(2, 3)]),
    ([1, 3], [(0, 1), (2, 3)]),
    ([0, 1, 2, 3], []),
    ([0, 1], []),
    ([], []),
])
def test_bend_interval_runs_from_above_the_ramp_time_onto_it(floors, intervals):
    points = [(slew, None) for slew in PULSE_GRID]
    at_floor = [points[number] for number in floors]
    expected = [(PULSE_GRID[lower], PULSE_GRID[upper]) for lower, upper in intervals]
    assert constraints.bend_intervals(points, at_floor) == expected

    # the order of the points does not matter
    assert constraints.bend_intervals(points[::-1], at_floor[::-1]) == expected


# ---- real ngspice ----------------------------------------------------

@pytest.fixture(scope="module")
def flop_job(extraction, tmp_path_factory):
    folder = tmp_path_factory.mktemp("constraints")
    build, netlist = corner_netlist(extraction, folder, CORNER, CELL)
    return table_job(netlist.resolve(), build)


def backwards(pairs):
    """The last edge's end put before its start."""
    (start, _), (_, level) = pairs[-2:]
    return [*pairs[:-1], (start - 1e-12, level)]


@pytest.mark.slow
def test_ngspice_step_whose_pwl_goes_back_fails_by_name(flop_job, tmp_path):
    shape = data_probe(flop_job.searches[0], *POINT, OFFSET, VDD)
    commands = step_commands(shape)
    commands[1] = f"alter @vdata[pwl] = [ {spice.pwl(backwards(shape.data))} ]"
    session = spice.Session("pwl-back", constraints.probe_deck(flop_job), tmp_path)
    try:
        with pytest.raises(DeckError, match=r"session pwl-back, step data back: .*non-increasing PWL"):
            session.run("data back", commands, VECTORS, shape.tstop)
        assert session.process.poll() is not None
        assert session.log.closed
    finally:
        session.close()


@pytest.mark.slow
def test_ngspice_deck_whose_pwl_goes_back_fails_by_name(flop_job, tmp_path):
    text = constraints.probe_deck(flop_job)
    data = data_probe(flop_job.searches[0], *POINT, 0.0, VDD).data
    assert f"pwl({spice.pwl(data)})" in text
    text = text.replace(f"pwl({spice.pwl(data)})", f"pwl({spice.pwl(backwards(data))})")
    with pytest.raises(DeckError, match=r"session pwl-back-deck, step load: .*non-increasing PWL"):
        spice.Session("pwl-back-deck", text, tmp_path).close()


@pytest.mark.slow
def test_ngspice_hold_table_writes_the_greatest_of_its_states(flop_job, sessions, tmp_path):
    """SCE's hold table: two held states, each with Q moving and kept, on one deck.

    A value known at a neighbouring point narrows the leader's first window.
    """
    searches = data_searches(CELL, "SCE", HOLD, True)
    job = replace(flop_job, searches=searches, known={searches[0].label: {(POINT[0], 0.5e-9): -100e-12}},
                  run_root=str(tmp_path / "runs"), cache_dir=str(tmp_path / "cache"))
    found = constraints.run_table(job)
    written = found.values[POINT]
    assert POINT in found.states[job.searches[0].label]
    assert max(values[POINT] for values in found.states.values() if POINT in values) == written
    assert -0.3e-9 < written < 0.3e-9
    assert found.probes > 2 + len(job.searches)

    # one process served every state and left no folder
    assert len(sessions) == 1 and sessions[0].log.closed
    assert not any((tmp_path / "runs").iterdir())
    assert list((tmp_path / "cache").glob("*.search.json"))


# ---- time step and tstop ---------------------------------------------

@pytest.mark.parametrize("share, step", [
    (0.99, STEP_FLOOR),
    (1.01, STEP_FLOOR * 1.01),
])
def test_time_step_stops_at_its_floor(share, step):
    assert constraints.step_bound(STEP_FLOOR * STEPS_PER_RAMP * share, 1e-9) == pytest.approx(step, rel=1e-12)


@pytest.mark.parametrize("share, step", [
    (0.99, STEP_CEILING * 0.99),
    (1.01, STEP_CEILING),
])
def test_time_step_stops_at_its_ceiling(share, step):
    assert constraints.step_bound(1e-6, STEP_CEILING * STEPS_PER_RAMP * share) == pytest.approx(step, rel=1e-12)


def every_probe():
    slews = [0.01e-9, 0.0372e-9, 0.1e-9, 0.3317e-9, 1.5e-9]
    for pin in ("D", "SCD", "SCE"):
        for timing_type in (SETUP, HOLD):
            for rising in (True, False):
                for search in data_searches(CELL, pin, timing_type, rising):
                    for clock_slew in slews:
                        for data_slew in slews:
                            for offset in (-3e-9, -41.123456789e-12, 0.0, 83.0123456e-12, 2.7e-9):
                                yield data_probe(search, clock_slew, data_slew, offset, VDD)
    for rising in (True, False):
        for search in pulse_searches(CELL, rising):
            for clock_slew in slews:
                ramp = constraints.ramp_of(clock_slew)
                for width in (ramp, ramp + 0.0123456789e-9, ramp + 4e-9):
                    yield pulse_probe(search, clock_slew, width, VDD)


def test_every_probe_stops_at_its_printed_tstop_within_the_step_bounds():
    count = 0
    for shape in every_probe():
        count += 1
        assert shape.tstop == constraints.printed(shape.tstop)
        assert shape.tstop == float(spice.number(shape.tstop))
        assert STEP_FLOOR <= shape.tmax <= STEP_CEILING
        assert shape.tstop > max(time for time, _ in shape.clock + shape.data)
    assert count > 1000


# ---- secant steps ----------------------------------------------------------

def scored_probe(threshold, slope, values):
    """Passes at and above the threshold, with a score linear in the distance from it."""
    def probe(value):
        values.append(value)
        return value >= threshold, (threshold - value) * slope
    return probe


@pytest.mark.parametrize("threshold", [0.137, 0.5, 0.861])
def test_secant_steps_close_the_bracket_in_fewer_probes(threshold):
    bisected, secant = [], []
    plain = bracket(threshold_probe(threshold, bisected), 0.0, 1.0, resolution=RESOLUTION)
    found = bracket(scored_probe(threshold, 1.5, secant), 0.0, 1.0, resolution=RESOLUTION)
    assert threshold <= found.value < threshold + RESOLUTION
    assert threshold <= plain.value < threshold + RESOLUTION
    assert found.probes < plain.probes and found.probes <= 5


def test_scores_beyond_their_range_leave_the_search_to_halving():
    bisected, far = [], []
    plain = bracket(threshold_probe(0.3, bisected), 0.0, 1.0, resolution=RESOLUTION)
    found = bracket(scored_probe(0.3, 500.0, far), 0.0, 1.0, resolution=RESOLUTION)
    assert far == bisected and found.value == plain.value


def test_a_step_shaped_score_still_ends_on_the_passing_side():
    values = []

    def probe(value):
        values.append(value)
        return value >= 0.4213, (-0.9 if value >= 0.4213 else 0.9)
    found = bracket(probe, 0.0, 1.0, resolution=RESOLUTION)
    assert 0.4213 <= found.value < 0.4213 + RESOLUTION and found.probes <= 2 + 12


# ---- pulse width at its ramp time ---------------------------------------------

class Counted:
    values: dict = {}
    probes = 0
    references = {}
    states = {}


@pytest.mark.parametrize("share, at_floor", [(1.0, True), (1.3, False)])
def test_pulse_width_tries_its_ramp_time_first(monkeypatch, share, at_floor):
    search = pulse_searches(CELL, True)[1]
    point = (1.0e-9, None)
    ramp = constraints.ramp_of(point[0])
    tried = []

    def passes(search, point, value, vdd, simulate, reference, where, scale=1.0):
        tried.append(value)
        return value >= ramp * share, None

    monkeypatch.setattr(constraints, "probe_passes", passes)
    monkeypatch.setattr(constraints, "shared_reference", lambda *arguments, **keywords: 0.46e-9)

    # the nearest value found lies 0.8 ns above this point's ramp time, beyond four doublings of 50 ps
    known = {(1.5e-9, None): 2.5e-9}
    result = Counted()
    value, floor = constraints.search_point(search, point, known, 1.5e-9, VDD, None, result, "pulse")
    assert tried[0] == pytest.approx(ramp) and floor is at_floor
    if at_floor:
        assert value == pytest.approx(ramp) and result.probes == 1
    else:
        assert ramp * share <= value < ramp * share + constraints.RESOLUTION


def test_a_low_end_known_to_fail_is_not_run_again():
    values = []
    found = bracket(threshold_probe(0.3, values), 0.0, 1.0, resolution=RESOLUTION, low_fails=True)
    assert values[0] == 1.0 and 0.0 not in values
    assert 0.3 <= found.value < 0.3 + RESOLUTION and found.probes == len(values)
