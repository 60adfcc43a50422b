# ----------------------------------------------------------------------
# test_grids.py  Interpolation, miss rule, refinement and grid files
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from rawcorner import arcs, characterise, grids, kit, library, shipped

INDEX_1 = [1.0, 2.0, 4.0, 8.0]
INDEX_2 = [10.0, 20.0, 40.0]


def bilinear_function(x, y):
    return 1 + 2 * x + 3 * y + 4 * x * y


def curved_function(x, y):
    return x**2 + y**2 + x * y


def table_of(function, index_1=INDEX_1, index_2=INDEX_2):
    return [[function(x, y) for y in index_2] for x in index_1]


# ---- interpolation ------------------------------------------------------

@pytest.mark.parametrize("function", [bilinear_function, curved_function])
def test_every_entry_differs(function):
    values = np.array(table_of(function))
    assert len(np.unique(values)) == values.size


@pytest.mark.parametrize(
    "x, y, expected",
    [
        (3.0, 15.0, 1 + 6 + 45 + 180),  # interior cell
        (6.0, 30.0, 1 + 12 + 90 + 720),  # last interval of both axes
        (4.0, 20.0, 1 + 8 + 60 + 320),  # grid point
        (1.0, 10.0, 1 + 2 + 30 + 40),  # first corner
        (8.0, 40.0, 1 + 16 + 120 + 1280),  # last corner
        (10.0, 50.0, 1 + 20 + 150 + 2000),  # beyond the last point
        (0.5, 5.0, 1 + 1 + 15 + 10),  # before the first point
    ],
)
def test_bilinear_function_is_exact(x, y, expected):
    values = table_of(bilinear_function)
    assert grids.interpolate(INDEX_1, INDEX_2, values, x, y) == pytest.approx(expected, rel=1e-12)


def test_curvature_interior_cell():
    values = table_of(curved_function)

    # cell [2, 4] x [10, 20] at s = 0.5, t = 0.25
    # corners 124, 156, 444, 496:
    # 0.375 * 124 + 0.375 * 156 + 0.125 * 444 + 0.125 * 496 = 222.5
    result = grids.interpolate(INDEX_1, INDEX_2, values, 3.0, 12.5)
    assert result == pytest.approx(222.5, rel=1e-12)
    assert curved_function(3.0, 12.5) == 202.75


def test_curvature_last_interval():
    values = table_of(curved_function)

    # cell [4, 8] x [20, 40] at s = 0.5, t = 0.5
    # corners 496, 624, 1776, 1984: (496 + 624 + 1776 + 1984) / 4 = 1220
    assert grids.interpolate(INDEX_1, INDEX_2, values, 6.0, 30.0) == pytest.approx(1220.0)
    assert curved_function(6.0, 30.0) == 1116.0


def test_curvature_on_grid_points():
    values = table_of(curved_function)
    for i, x in enumerate(INDEX_1):
        for j, y in enumerate(INDEX_2):
            assert grids.interpolate(INDEX_1, INDEX_2, values, x, y) == values[i][j]


def test_curvature_extrapolation_uses_last_interval():
    values = table_of(curved_function)

    # on the y = 40 line, from 1776 at x = 4 and 1984 at x = 8: 1984 + 2 * 52
    assert grids.interpolate(INDEX_1, INDEX_2, values, 10.0, 40.0) == pytest.approx(2088.0)

    # on the x = 1 line, from 111 at y = 10 and 421 at y = 20: 111 - 0.5 * 310
    assert grids.interpolate(INDEX_1, INDEX_2, values, 1.0, 5.0) == pytest.approx(-44.0)


def test_single_point_axis_is_constant():
    assert grids.interpolate([1.0], [10.0, 20.0], [[1.0, 3.0]], 5.0, 15.0) == 2.0


def test_interpolate_1d():
    index = [1.0, 2.0, 4.0]
    values = [10.0, 30.0, 20.0]
    assert grids.interpolate_1d(index, values, 3.0) == 25.0
    assert grids.interpolate_1d(index, values, 2.0) == 30.0
    assert grids.interpolate_1d(index, values, 6.0) == 10.0
    assert grids.interpolate_1d(index, values, 0.0) == -10.0


@pytest.mark.parametrize("index_1", [[1.0, 4.0, 2.0, 8.0], [1.0, 2.0, 2.0, 8.0], [8.0, 4.0, 2.0, 1.0]])
def test_non_increasing_index_raises(index_1):
    values = table_of(bilinear_function)
    with pytest.raises(ValueError, match="increasing"):
        grids.interpolate(index_1, INDEX_2, values, 3.0, 15.0)
    with pytest.raises(ValueError, match="increasing"):
        grids.interpolate_1d(index_1, [1.0, 2.0, 3.0, 4.0], 3.0)


def test_nan_raises():
    values = table_of(bilinear_function)
    values[1][1] = math.nan
    with pytest.raises(ValueError):
        grids.interpolate(INDEX_1, INDEX_2, values, 3.0, 15.0)
    with pytest.raises(ValueError):
        grids.interpolate(INDEX_1, INDEX_2, table_of(bilinear_function), math.nan, 15.0)
    with pytest.raises(ValueError):
        grids.interpolate([1.0, math.nan, 4.0, 8.0], INDEX_2, table_of(bilinear_function), 3.0, 15.0)
    with pytest.raises(ValueError):
        grids.interpolate_1d([1.0, 2.0], [1.0, math.nan], 1.5)


def test_wrong_shape_raises():
    values = np.array(table_of(bilinear_function))
    with pytest.raises(ValueError, match="shape"):
        grids.interpolate(INDEX_1, INDEX_2, values.T, 3.0, 15.0)
    with pytest.raises(ValueError, match="shape"):
        grids.interpolate_1d([1.0, 2.0, 3.0], [1.0, 2.0], 1.5)


# ---- test points --------------------------------------------------------

def test_point_counts():
    points = grids.test_points([1.0, 2.0, 4.0], [0.5, 1.0, 2.0, 8.0])
    kinds = [kind for kind, _, _ in points]
    assert kinds.count("edge1") == 2 * 4
    assert kinds.count("edge2") == 3 * 3
    assert kinds.count("centre") == 2 * 3
    assert len(points) == len(set(points))


def test_last_interval_midpoints_present():
    points = set(grids.test_points([1.0, 2.0, 4.0], [0.5, 1.0, 2.0, 8.0]))
    for y in [0.5, 1.0, 2.0, 8.0]:
        assert ("edge1", 3.0, y) in points
    for x in [1.0, 2.0, 4.0]:
        assert ("edge2", x, 5.0) in points
    assert ("centre", 3.0, 5.0) in points
    assert ("centre", 1.5, 0.75) in points


# ---- miss rule ----------------------------------------------------------

# simulated value, limit that applies, rel, abs_
LIMIT_CASES = [
    pytest.param(100e-12, 1.25e-12, 0.0125, 0.5e-12, id="relative"),
    pytest.param(10e-12, 0.5e-12, 0.0125, 0.5e-12, id="absolute"),
    pytest.param(-100e-12, 1.25e-12, 0.0125, 0.5e-12, id="negative"),
    pytest.param(50e-12, 2.5e-12, 0.0125, 2.5e-12, id="constraint"),
]


@pytest.mark.parametrize("simulated, limit, rel, abs_", LIMIT_CASES)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_miss_limits(simulated, limit, rel, abs_, sign):
    def check(factor):
        return grids.misses(simulated + sign * factor * limit, simulated, rel=rel, abs_=abs_)

    assert check(1 + 1e-6) is True
    assert check(1.0) is False
    assert check(1 - 1e-6) is False
    assert check(0.0) is False


def test_default_limits_are_for_delay():
    assert grids.misses(100e-12 + 1.26e-12, 100e-12) is True
    assert grids.misses(10e-12 + 0.51e-12, 10e-12) is True
    assert grids.misses(10e-12 + 0.49e-12, 10e-12) is False


def test_misses_on_arrays():
    simulated = np.array([100e-12, 100e-12, 10e-12])
    interpolated = np.array([101e-12, 102e-12, 9e-12])
    assert grids.misses(interpolated, simulated).tolist() == [False, True, True]


def test_misses_nan_raises():
    with pytest.raises(ValueError):
        grids.misses(math.nan, 1e-10)


# ---- refinement ---------------------------------------------------------

SLEWS = [0.01, 0.1, 0.5, 1.5]
LOADS = [0.0005, 0.005, 0.05, 0.2]


def spec_delay(x, y):
    return 1e-10 + 1e-9 * x**2 + 2e-9 * y + 5e-10 * np.sqrt(x * y)


def upper_delay(x, y):
    return 1e-10 + 2e-10 * x + 3e-9 * y + 1e-9 * x * y + 2e-9 * np.maximum(x - 0.5, 0) ** 2


def kink_delay(x, y):
    return 1e-10 + 2e-9 * np.abs(x - 1 / 3) + 1e-9 * y


def flat_transition(x, y):
    return 2e-11 + 1e-10 * x + 3e-9 * y + 4e-10 * x * y


class Simulator:
    def __init__(self, delay, transition=flat_transition):
        self.delay = delay
        self.transition = transition
        self.calls = []

    def __call__(self, points):
        self.calls.append(list(points))
        x = np.array([point[0] for point in points])
        y = np.array([point[1] for point in points])
        return {"cell_rise": self.delay(x, y), "rise_transition": self.transition(x, y)}

    def simulated(self):
        return [point for call in self.calls for point in call]


def assert_no_point_twice(simulator):
    points = simulator.simulated()
    assert len(points) == len(set(points))


def assert_grid_meets_limit(result, function):
    table = table_of(function, result.index_1, result.index_2)
    for _, x, y in grids.test_points(result.index_1, result.index_2):
        interpolated = grids.interpolate(result.index_1, result.index_2, table, x, y)
        assert not grids.misses(interpolated, function(x, y))


def test_refine_meets_limit():
    simulator = Simulator(spec_delay)
    result = grids.refine(SLEWS, LOADS, simulator)

    assert result.misses == {}
    assert result.rounds_run == 3
    assert set(SLEWS) <= set(result.index_1)
    assert set(LOADS) <= set(result.index_2)
    assert len(result.index_1) > len(SLEWS)
    assert len(result.index_2) > len(LOADS)
    assert_grid_meets_limit(result, spec_delay)
    assert_no_point_twice(simulator)

    assert result.worst["cell_rise"].fraction <= 0.0125
    assert result.worst["rise_transition"].seconds < 1e-20


def test_refine_inserts_where_curvature_is():
    simulator = Simulator(upper_delay)
    result = grids.refine(SLEWS, LOADS, simulator, rounds=5)

    inserted = sorted(set(result.index_1) - set(SLEWS))
    assert inserted
    assert all(0.5 < x < 1.5 for x in inserted)
    assert result.misses == {}
    assert_grid_meets_limit(result, upper_delay)
    assert_no_point_twice(simulator)


def test_refine_only_axis_2_curvature():
    def delay(x, y):
        return 1e-10 + 5e-10 * x + 1e-9 * x * y + 1e-8 * y**2

    result = grids.refine(SLEWS, LOADS, Simulator(delay))
    assert set(result.index_2) > set(LOADS)
    assert_grid_meets_limit(result, delay)


def test_refine_curvature_along_one_axis_leaves_the_other():
    # the centres miss too, but the edge misses along index_1 explain them
    result = grids.refine(SLEWS, LOADS, Simulator(kink_delay), rounds=3)
    assert result.index_2 == LOADS
    assert len(result.index_1) > len(SLEWS)

    def swapped(x, y):
        return kink_delay(y * 7.5, x / 7.5)

    result = grids.refine(SLEWS, LOADS, Simulator(swapped, flat_transition), rounds=3)
    assert result.index_1 == SLEWS
    assert len(result.index_2) > len(LOADS)


def test_refine_centre_miss_alone_inserts_both_axes():
    # a bump that vanishes on every grid line shows only at the centre
    def bump(x, y):
        return 1e-10 + 1e-9 * np.sin(np.pi * x / 0.3) * np.sin(np.pi * y / 0.1)

    simulator = Simulator(bump, flat_transition)
    result = grids.refine([0.0, 0.3], [0.0, 0.1], simulator, rounds=1)
    edges = [(x, y) for kind, x, y in grids.test_points([0.0, 0.3], [0.0, 0.1]) if kind != "centre"]
    assert all(bump(x, y) == pytest.approx(1e-10, abs=1e-20) for x, y in edges)
    assert result.index_1 == [0.0, 0.15, 0.3] and result.index_2 == [0.0, 0.05, 0.1]


def test_refine_stops_at_round_limit_and_reports_misses():
    simulator = Simulator(kink_delay)
    result = grids.refine(SLEWS, LOADS, simulator, rounds=3)

    assert result.rounds_run == 3
    assert set(result.misses) == {"cell_rise"}
    for x, y, interpolated, simulated in result.misses["cell_rise"]:
        assert 0.1 < x < 0.5
        assert simulated == pytest.approx(kink_delay(x, y), rel=1e-9, abs=0)
        assert grids.misses(interpolated, simulated)
    assert result.worst["cell_rise"].fraction > 0.0125
    assert_no_point_twice(simulator)


def test_refine_rounds_argument():
    once = grids.refine(SLEWS, LOADS, Simulator(kink_delay), rounds=1)
    assert once.rounds_run == 1
    assert once.misses

    unchanged = grids.refine(SLEWS, LOADS, Simulator(kink_delay), rounds=0)
    assert unchanged.rounds_run == 0
    assert unchanged.index_1 == SLEWS
    assert unchanged.index_2 == LOADS
    assert unchanged.misses


def test_refine_stops_after_a_clean_round():
    simulator = Simulator(flat_transition)
    result = grids.refine(SLEWS, LOADS, simulator)

    assert result.rounds_run == 1
    assert result.index_1 == SLEWS
    assert result.index_2 == LOADS
    assert result.misses == {}
    assert len(simulator.calls) == 1


def test_refine_constraint_limit_is_looser():
    # 1.25 ps off at x = 1.0, the middle of the last slew interval
    def small(x, y):
        return 5e-12 * x**2

    delay = grids.refine(SLEWS, LOADS, Simulator(small))
    constraint = grids.refine(SLEWS, LOADS, Simulator(small), abs_=grids.CONSTRAINT_ABS)

    assert 1.0 in delay.index_1
    assert constraint.rounds_run == 1
    assert constraint.index_1 == SLEWS
    assert constraint.worst["cell_rise"].seconds == pytest.approx(1.25e-12, rel=1e-6, abs=0)


def test_refine_rounds_inserted_values():
    simulator = Simulator(kink_delay)
    result = grids.refine([0.0123456, 0.0987654, 0.7777777], [0.0012345, 0.0876543], simulator)

    for value in result.index_1 + result.index_2:
        assert float(f"{value:.7g}") == value
    assert all(a < b for a, b in zip(result.index_1, result.index_1[1:]))
    assert all(a < b for a, b in zip(result.index_2, result.index_2[1:]))

    # an inserted point is one already simulated
    simulated = set(simulator.simulated())
    assert {(x, y) for x in result.index_1 for y in result.index_2} <= simulated
    assert_no_point_twice(simulator)


def test_refine_wrong_length_raises():
    def simulate(points):
        return {"cell_rise": np.ones(len(points) - 1) * 1e-10}

    with pytest.raises(ValueError, match="shape"):
        grids.refine(SLEWS, LOADS, simulate)


def test_refine_nan_raises():
    def simulate(points):
        values = np.full(len(points), 1e-10)
        values[3] = math.nan
        return {"cell_rise": values}

    with pytest.raises(ValueError, match="NaN"):
        grids.refine(SLEWS, LOADS, simulate)


def test_refine_changing_tables_raises():
    calls = []

    def simulate(points):
        calls.append(points)
        x = np.array([point[0] for point in points])
        name = "cell_rise" if len(calls) == 1 else "cell_fall"
        return {name: 1e-10 + 1e-9 * x**2}

    with pytest.raises(ValueError, match="tables"):
        grids.refine(SLEWS, LOADS, simulate)


def test_refine_bad_index_raises():
    with pytest.raises(ValueError, match="increasing"):
        grids.refine([0.1, 0.01], LOADS, Simulator(spec_delay))


# ---- refinement of one arc over its side states -------------------------

MUX = "sky130_fd_sc_hd__mux2i_2"
EBUFN = "sky130_fd_sc_hd__ebufn_4"


def slow_state(slew, load):
    # ns from ns and pF; curved little in slew and much in load
    return 0.08 + 0.12 * slew + 0.004 * slew**2 + 2.0 * load + 0.6 * slew * load + 60.0 * load**2


def fast_state(slew, load):
    return 0.05 + 0.10 * slew + 1.5 * load + 0.3 * slew * load


def synthetic_run(jobs, seen=None):
    """run_job results from a Python function of slew and load in place of ngspice; A1 high is slow."""
    finished = []
    for job in jobs:
        if seen is not None:
            seen.append(job)
        slews = np.array([point[0] for point in job.points]) * 1e9
        loads = np.array([point[1] for point in job.points]) * 1e12
        function = slow_state if dict(job.arc.side).get("A1", True) else fast_state
        values = {name: (function(slews, loads) + 0.01 * number) * 1e-9
                  for number, name in enumerate(characterise.TABLES)}
        finished.append((job, values, [(1e-15, 1e-15)] * len(job.points), {"cpu_seconds": 0.0}))
    return finished


def cell_plan(name):
    _, cells = shipped.read("tt_025C_1v80", [name])
    cell = cells[name]
    output = cell.outputs[0]
    pin = cell.pins[output]
    if pin.three_state:
        found = arcs.three_state_arcs(name, output, pin.function, pin.three_state, cell.inputs)
    else:
        found = arcs.combinational_arcs(name, output, pin.function, cell.inputs)
    return characterise.CellPlan(cell, Path(f"{name}.spice"), [], found)


def kit_indices(plan, related, output):
    (tables,) = shipped.timing_groups(plan.cell, output, related).values()
    index_1, index_2, _ = tables["cell_rise"]
    return [float(value) for value in index_1], [float(value) for value in index_2]


def test_state_tables_take_the_slower_state_in_either_order():
    plan = cell_plan(MUX)
    states = [arc for arc in plan.arcs if arc.grid_key == (MUX, "A0", "Y")]
    assert sorted(arc.when for arc in states) == ["!A1&!S", "A1&!S"]
    jobs = [characterise.plan_job(plan, arc, kit.library_corner("tt_025C_1v80"), [(0.01, 0.0005), (1.5, 0.108042)],
                                  "build") for arc in states]
    slow = [arc for arc in states if dict(arc.side)["A1"]][0]
    for order in (jobs, jobs[::-1]):
        tables = library.state_tables(states, synthetic_run(order))
        for number, name in enumerate(characterise.TABLES):
            expected = [slow_state(0.01, 0.0005) + 0.01 * number, slow_state(1.5, 0.108042) + 0.01 * number]
            assert tables[f"worst/{name}"] == pytest.approx(expected, rel=1e-12)
            assert tables[f"{slow.label}/{name}"] == pytest.approx(expected, rel=1e-12)


def test_refined_arc_grows_the_load_axis_and_refines_the_worst_state():
    plan = cell_plan(MUX)
    kit_1, kit_2 = kit_indices(plan, "A0", "Y")
    seen = []
    result = library.refine_arc(plan, (MUX, "A0", "Y"), kit.library_corner("tt_025C_1v80"), "build", None,
                                lambda jobs: synthetic_run(jobs, seen))

    # the load's curvature needs points, the slew's does not
    assert result.index_1 == kit_1
    assert set(kit_2) < set(result.index_2) and result.index_2 == sorted(result.index_2)
    assert result.misses == {} and result.self_capacitance is None

    # the worst table is the slow state's, not the fast one's
    slow, fast = "A0-Y-10", "A0-Y-00"
    for name in characterise.TABLES:
        assert result.worst[f"worst/{name}"] == result.worst[f"{slow}/{name}"]
        assert result.worst[f"worst/{name}"].seconds > 1e3 * result.worst[f"{fast}/{name}"].seconds
    assert {job.arc.label for job in seen} == {slow, fast}
    assert all(len(job.points) <= library.REFINE_CHUNK and job.self_load == 0.0 for job in seen)

    # every final grid point was simulated as (slew, load) in s and F
    simulated = {(round(slew * 1e9, 12), round(load * 1e12, 12)) for job in seen for slew, load in job.points}
    for x in result.index_1:
        for y in result.index_2:
            assert (round(x, 12), round(y, 12)) in simulated


class Stop(Exception):
    pass


def test_refinement_floor_is_half_a_picosecond_in_table_units(monkeypatch):
    taken = {}

    def record(index_1, index_2, simulate, **limits):
        taken.update(limits)
        raise Stop

    monkeypatch.setattr(library.grids, "refine", record)
    with pytest.raises(Stop):
        library.refine_arc(cell_plan(MUX), (MUX, "A0", "Y"), kit.library_corner("tt_025C_1v80"), "build", None,
                           synthetic_run)

    # the tables are in ns, so half a picosecond is 5e-4
    assert taken.get("abs_", grids.DELAY_ABS) == pytest.approx(0.5e-3, abs=0)
    assert library.TABLE_FLOORS == {"delay": pytest.approx(0.5e-3, abs=1e-15),
                                    "constraint": pytest.approx(2.5e-3, abs=1e-15)}


@pytest.mark.parametrize("error_ps, missed", [(0.49, False), (0.51, True)])
def test_refined_arc_floor_just_inside_and_past(error_ps, missed):
    # a 10 ps value whose load midpoints sit off the chord by error_ps, far under 1.25%
    def run(jobs):
        finished = []
        for job in jobs:
            loads = np.array([point[1] for point in job.points]) * 1e12
            bump = np.where(np.isclose(loads, 0.05025, rtol=0, atol=1e-9), error_ps * 1e-3, 0.0)
            values = {name: (0.01 + bump) * 1e-9 * np.ones(len(job.points)) for name in characterise.TABLES}
            finished.append((job, values, [(1e-15, 1e-15)] * len(job.points), {"cpu_seconds": 0.0}))
        return finished

    plan = cell_plan(MUX)
    result = library.refine_arc(plan, (MUX, "A0", "Y"), kit.library_corner("tt_025C_1v80"), "build", None, run,
                                axes=([0.01, 1.5], [0.0005, 0.1]), rounds=0)
    assert result.rounds_run == 0 and result.index_2 == [0.0005, 0.1]
    assert ("worst/cell_rise" in result.misses) is missed


def test_refined_three_state_arc_starts_from_its_own_load_axis():
    plan = cell_plan(EBUFN)
    kit_1, kit_2 = kit_indices(plan, "A", "Z")
    seen = []
    result = library.refine_arc(plan, (EBUFN, "A", "Z"), kit.library_corner("tt_025C_1v80"), "build", 9.7569e-15,
                                lambda jobs: synthetic_run(jobs, seen))
    assert result.self_capacitance == pytest.approx(0.0097569)
    assert result.index_1 == kit_1
    expected = library.own_load_axis(plan.cell, "Z", kit_2, 0.0097569)
    assert set(expected) <= set(result.index_2) and result.index_2[0] == expected[0]
    assert {job.self_load for job in seen} == {9.7569e-15}


# ---- grid file ----------------------------------------------------------

GRIDS = {
    ("sky130_fd_sc_hd__buf_8", "A", "X"): {
        "index_1": [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5],
        "index_2": [0.0005, 0.00122, 1e-05, 0.0018],
        "misses": [],
    },
    ("sky130_fd_sc_hd__sdfxtp_1", "CLK", "D"): {
        "index_1": [0.01, 0.5, 1.5],
        "index_2": [0.01, 0.5, 1.5],
        "misses": ["rise_constraint", "fall_constraint"],
    },
    ("sky130_fd_sc_hd__mux2i_2", "A.0", "Y"): {
        "index_1": [0.01, 1.5],
        "index_2": [0.0005, 0.2],
        "misses": [],
    },
}


def sorted_grids():
    result = {}
    for key, grid in GRIDS.items():
        result[key] = dict(grid, index_2=sorted(grid["index_2"]))
    return result


def test_toml_round_trip(tmp_path):
    path = tmp_path / "tt.toml"
    grids.write_grid_toml(path, sorted_grids(), "rawcorner grids --corner tt_025C_1v80")

    assert grids.read_grid_toml(path) == sorted_grids()

    lines = path.read_text().splitlines()
    assert lines[0].startswith("#") and "Generated" in lines[0]
    assert lines[1] == "#   rawcorner grids --corner tt_025C_1v80"
    assert '["sky130_fd_sc_hd__buf_8".A.X]' in lines
    assert 'misses = ["rise_constraint", "fall_constraint"]' in lines
    assert sum(line.startswith("misses") for line in lines) == 1


def test_toml_missing_misses_reads_empty(tmp_path):
    path = tmp_path / "tt.toml"
    path.write_text('["sky130_fd_sc_hd__buf_8".A.X]\nindex_1 = [0.01, 1]\nindex_2 = [0.5, 2.0]\n')
    assert grids.read_grid_toml(path) == {
        ("sky130_fd_sc_hd__buf_8", "A", "X"): {
            "index_1": [0.01, 1.0],
            "index_2": [0.5, 2.0],
            "misses": [],
        }
    }


def test_toml_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        grids.read_grid_toml(tmp_path / "absent.toml")


def test_toml_garbled_raises(tmp_path):
    path = tmp_path / "tt.toml"
    path.write_text('["sky130_fd_sc_hd__buf_8".A.X\nindex_1 = [0.01, 1.5\n')
    with pytest.raises(grids.GridFileError):
        grids.read_grid_toml(path)


@pytest.mark.parametrize(
    "body",
    [
        "index_1 = [0.01, 1.5]\n",
        'index_2 = [0.01, 1.5]\nmisses = ["cell_rise"]\n',
        'misses = ["cell_rise"]\n',
        "index_1 = [0.01, 1.5]\nindex_2 = [1.5, 0.01]\n",
        "index_1 = [0.01, true]\nindex_2 = [0.01, 1.5]\n",
        "index_1 = [0.01, 1.5]\nindex_2 = [0.01, 1.5]\nvalues = [1.0]\n",
    ],
    ids=["no index_2", "no index_1", "misses only", "decreasing", "boolean", "unknown key"],
)
def test_toml_bad_grid_raises(tmp_path, body):
    path = tmp_path / "tt.toml"
    path.write_text('["sky130_fd_sc_hd__buf_8".A.X]\n' + body)
    with pytest.raises(grids.GridFileError):
        grids.read_grid_toml(path)


def test_toml_write_rejects_bad_grids(tmp_path):
    path = tmp_path / "tt.toml"
    with pytest.raises(ValueError):
        grids.write_grid_toml(path, {("c", "A", "X"): {"index_1": [1.0, 0.5], "index_2": [1.0]}}, "cmd")
    with pytest.raises(ValueError):
        grids.write_grid_toml(
            path,
            {
                ("c", "A"): {"index_1": [1.0], "index_2": [1.0]},
                ("c", "A", "X"): {"index_1": [1.0], "index_2": [1.0]},
            },
            "cmd",
        )
    with pytest.raises(ValueError):
        grids.write_grid_toml(path, {}, " ")
    assert not path.exists()
