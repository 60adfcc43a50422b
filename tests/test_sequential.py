# ----------------------------------------------------------------------
# test_sequential.py  Flop arcs, constraint tables and their Liberty
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from rawcorner import arcs, constraints, grids, kit, liberty, library, shipped
from rawcorner.constraints import Search, TableResult

CELL = "sky130_fd_sc_hd__sdfxtp_1"
NEXT_STATE = "(D&!SCE) | (SCD&SCE)"


@pytest.fixture(scope="module")
def kit_flop():
    _, cells = shipped.read("tt_025C_1v80", [CELL])
    return cells[CELL]


# ---- clock arcs ----------------------------------------------------------

def test_scan_flop_has_one_clock_arc_per_data_input():
    found = arcs.clock_arcs(CELL, "Q", "CLK", NEXT_STATE, ["CLK", "D", "SCD", "SCE"])
    assert [(arc.data, arc.side, arc.others) for arc in found] == [
        ("D", (("SCE", False),), ("SCD",)),
        ("SCD", (("SCE", True),), ("D",)),
    ]
    through_d = found[0]
    assert through_d.levels_for(True) == (("SCE", False), ("SCD", False))
    assert through_d.levels_for(False) == (("SCE", False), ("SCD", True))
    assert through_d.grid_key == (CELL, "CLK", "Q", "rising_edge")
    assert through_d.when == "!SCE" and through_d.sense == "non_unate"


def test_plain_flop_has_one_clock_arc():
    (arc,) = arcs.clock_arcs("flop", "Q", "CLK", "D", ["CLK", "D"])
    assert (arc.data, arc.side, arc.others) == ("D", (), ())


def test_next_state_of_an_unknown_pin_or_no_data_input_fails():
    with pytest.raises(arcs.FunctionError, match="not data inputs"):
        arcs.clock_arcs("flop", "Q", "CLK", "D & E", ["CLK", "D"])
    with pytest.raises(arcs.FunctionError, match="follows no data input"):
        arcs.clock_arcs("flop", "Q", "CLK", "!D", ["CLK", "D"])


def test_kit_flop_reads_its_own_ff_group_and_constraints(kit_flop):
    flop = kit_flop.flip_flop
    assert flop.variables == ("IQ", "IQ_N") and flop.clocked_on == "CLK" and flop.next_state == NEXT_STATE
    index_1, index_2, values = shipped.constraint_tables(kit_flop, "D", "setup_rising")["rise_constraint"]
    assert list(index_1) == [0.01, 0.5, 1.5] and list(index_2) == [0.01, 0.5, 1.5]
    assert values[0][0] == pytest.approx(0.0984355)
    index_1, index_2, values = shipped.constraint_tables(kit_flop, "CLK", "min_pulse_width")["fall_constraint"]
    assert index_2 is None and values.shape == (3,)
    with pytest.raises(shipped.LibertyError, match="no recovery_rising group"):
        shipped.constraint_tables(kit_flop, "D", "recovery_rising")


def test_kit_flop_plans_its_clock_arcs(kit_flop, tmp_path):
    from rawcorner.characterise import plan_cell

    netlist = tmp_path / "flop.spice"
    netlist.write_text(f".subckt {CELL} CLK D SCD SCE VGND VNB VPB VPWR Q\n.ends\n")
    plan = plan_cell(kit_flop, netlist)
    assert [arc.label for arc in plan.arcs] == ["CLK-Q-D", "CLK-Q-SCD"]
    assert library.constraint_keys(plan) == [
        (CELL, "CLK", "D", "setup_rising"), (CELL, "CLK", "D", "hold_rising"),
        (CELL, "CLK", "SCD", "setup_rising"), (CELL, "CLK", "SCD", "hold_rising"),
        (CELL, "CLK", "SCE", "setup_rising"), (CELL, "CLK", "SCE", "hold_rising"),
        (CELL, "CLK", "CLK", "min_pulse_width"),
    ]
    assert library.kit_search_load(plan) == pytest.approx(0.0005e-12)


# ---- constraint tables ---------------------------------------------------

class PlanStub:
    netlist = Path("flop.spice")
    ports = ["CLK", "D", "SCD", "SCE", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_each_table_of_a_key_is_one_job_over_its_states():
    corner = kit.library_corner("tt_025C_1v80")
    jobs = library.constraint_jobs(PlanStub(), (CELL, "CLK", "SCE", "hold_rising"), [0.01, 0.5], [0.01, 1.5], corner,
                                   "build", 0.5e-15, {"SCE-hold_rising-rise_constraint-01-keep": {(1, 2): 3e-12}})
    assert [table for table, _ in jobs] == ["rise_constraint", "fall_constraint"]
    rise = jobs[0][1]
    assert len(rise.searches) == 8 and rise.label == "SCE-hold_rising-rise_constraint"
    assert len([search for search in rise.searches if search.history]) == 4 and not rise.bend
    assert np.allclose(rise.points, [(1e-11, 1e-11), (1e-11, 1.5e-9), (5e-10, 1e-11), (5e-10, 1.5e-9)], rtol=1e-12)
    assert rise.largest_slew == pytest.approx(1.5e-9)
    assert rise.known["SCE-hold_rising-rise_constraint-01-keep"] == {(1, 2): 3e-12}
    jobs = library.constraint_jobs(PlanStub(), (CELL, "CLK", "CLK", "min_pulse_width"), [0.01, 0.5], None, corner,
                                   "build", 0.5e-15)
    pulse = jobs[0][1]
    assert [point[1] for point in pulse.points] == [None, None] and len(pulse.searches) == 2
    assert np.allclose([point[0] for point in pulse.points], [1e-11, 5e-10], rtol=1e-12)

    # a library's pulse tables search their bends, a setup or hold table never
    jobs = library.constraint_jobs(PlanStub(), (CELL, "CLK", "CLK", "min_pulse_width"), [0.01, 0.5], None, corner,
                                   "build", 0.5e-15, bend=True)
    assert [job.bend for _, job in jobs] == [True, True] and not pulse.bend
    jobs = library.constraint_jobs(PlanStub(), (CELL, "CLK", "D", "setup_rising"), [0.01, 0.5], [0.01, 1.5], corner,
                                   "build", 0.5e-15, bend=True)
    assert [job.bend for _, job in jobs] == [False, False]


def test_tables_are_written_in_ns_in_point_order_with_their_ramp_times():
    points = [(1e-11, None), (5e-10, None)]
    jobs = [("rise_constraint", None), ("fall_constraint", None)]
    results = [TableResult("CLK-min_pulse_width-rise_constraint", {points[1]: 833.3e-12, points[0]: 160e-12},
                           at_floor=[points[1]]),
               TableResult("CLK-min_pulse_width-fall_constraint", {points[0]: 262e-12, points[1]: 833.3e-12})]
    tables, indices, at_floor = library.constraint_tables(jobs, results, points)
    assert tables["rise_constraint"] == pytest.approx([0.160, 0.8333])
    assert tables["fall_constraint"] == pytest.approx([0.262, 0.8333])
    assert at_floor == [("rise_constraint", 0.5)]
    assert indices == {}


def test_a_bend_is_a_point_of_its_own_table_only():
    points = [(1e-11, None), (5e-10, None)]
    bend = (0.1051234e-9, None)
    jobs = [("rise_constraint", None), ("fall_constraint", None)]
    results = [TableResult("CLK-min_pulse_width-rise_constraint",
                           {points[1]: 833.3e-12, points[0]: 260e-12, bend: 175.2057e-12},
                           at_floor=[points[1], bend], bends=[bend]),
               TableResult("CLK-min_pulse_width-fall_constraint", {points[0]: 262e-12, points[1]: 833.3e-12})]
    tables, indices, at_floor = library.constraint_tables(jobs, results, points)
    assert indices == {"rise_constraint": [0.01, 0.1051234, 0.5]}
    assert tables["rise_constraint"] == pytest.approx([0.260, 0.1752057, 0.8333])
    assert tables["fall_constraint"] == pytest.approx([0.262, 0.8333])
    assert at_floor == [("rise_constraint", 0.1051234), ("rise_constraint", 0.5)]


# ---- interpolation of a constraint table -----------------------------------

# every corner differs; rows over the clock slew, columns over the data slew (ns)
CLOCK_SLEWS = [0.01, 0.5, 1.5]
DATA_SLEWS = [0.01, 0.5, 1.5]
SETUP = [[0.135, 0.271, 0.388],
         [0.055, 0.183, 0.286],
         [0.053, 0.176, 0.272]]


def test_constraint_lookup_off_the_grid_in_both_axes():
    # (0.25, 1.0): inside the first clock interval, halfway along the last data interval
    share_1 = (0.25 - 0.01) / 0.49
    top = 0.271 + 0.5 * (0.388 - 0.271)
    bottom = 0.183 + 0.5 * (0.286 - 0.183)
    expected = top + share_1 * (bottom - top)
    assert grids.interpolate(CLOCK_SLEWS, DATA_SLEWS, SETUP, 0.25, 1.0) == pytest.approx(expected, abs=1e-12)


def test_constraint_lookup_in_the_last_interval_of_both_axes():
    x, y = 1.2, 1.3
    share_1, share_2 = (x - 0.5) / 1.0, (y - 0.5) / 1.0
    expected = ((1 - share_1) * (1 - share_2) * 0.183 + share_1 * (1 - share_2) * 0.176
                + share_1 * share_2 * 0.272 + (1 - share_1) * share_2 * 0.286)
    assert grids.interpolate(CLOCK_SLEWS, DATA_SLEWS, SETUP, x, y) == pytest.approx(expected, abs=1e-12)


def test_pulse_width_lookup_over_one_slew():
    assert grids.interpolate_1d([0.01, 0.5, 1.5], [0.160, 0.8333, 2.5], 1.0) == pytest.approx(
        0.8333 + 0.5 * (2.5 - 0.8333))


@pytest.mark.parametrize("error_ps, missed", [(2.49, False), (2.51, True)])
def test_constraint_refinement_floor_just_inside_and_past(error_ps, missed):
    floor = library.TABLE_FLOORS["constraint"]
    assert floor == pytest.approx(2.5e-3)
    assert grids.misses(0.300 + error_ps * 1e-3, 0.300, rel=0.0, abs_=floor) is missed


# ---- pulse width's bend in the grid rule ------------------------------------

PULSE_KEY = (CELL, "CLK", "CLK", "min_pulse_width")
PULSE_GRID = [0.01, 0.07125, 0.1325, 0.19375, 0.255]

# each table's need in ns over the CLK slew in ns, and where it meets slew / 0.6
NEEDS = {"rise_constraint": (0.150, 0.2), "fall_constraint": (0.250, 0.3)}
BENDS = {name: intercept / (1 / 0.6 - slope) for name, (intercept, slope) in NEEDS.items()}


def width(name, slew):
    intercept, slope = NEEDS[name]
    return max(slew / 0.6, intercept + slope * slew)


def stub_run(with_bends):
    """Stands in for the searches: each table's width at its points, and its bend where asked."""
    def run(jobs):
        results = []
        for job in jobs:
            name = job.searches[0].table
            values = {point: width(name, point[0] * 1e9) * 1e-9 for point in job.points}
            at_floor = [point for point in job.points if abs(values[point] - point[0] / 0.6) < 1e-18]
            bends = [(round(BENDS[name], 7) * 1e-9, None)] if job.bend and with_bends else []
            for point in bends:
                values[point] = point[0] / 0.6
            results.append(TableResult(job.label, values, {search.label: dict(values) for search in job.searches},
                                       at_floor=at_floor + bends, bends=bends))
        return results
    return run


def test_pulse_grid_is_judged_with_each_tables_own_bend():
    corner = kit.library_corner("tt_025C_1v80")
    result = library.refine_constraint(PlanStub(), PULSE_KEY, corner, "build", 0.5e-15, stub_run(True),
                                       axes=(PULSE_GRID, None), rounds=0)
    assert result.bends == {name: [round(slew, 7)] for name, slew in BENDS.items()}
    assert result.index_1 == PULSE_GRID and result.index_2 is None
    assert result.misses == {}
    assert set(result.worst) == set(NEEDS)


def test_pulse_grid_without_its_bend_misses_where_the_table_bends():
    corner = kit.library_corner("tt_025C_1v80")
    result = library.refine_constraint(PlanStub(), PULSE_KEY, corner, "build", 0.5e-15, stub_run(False),
                                       axes=(PULSE_GRID, None), rounds=0)
    assert result.bends == {"rise_constraint": [], "fall_constraint": []}
    assert set(result.misses) == {"rise_constraint", "fall_constraint"}
    assert all(lower < BENDS[name] < upper for name, points in result.misses.items() for x, _, _, _ in points
               for lower, upper in zip(PULSE_GRID, PULSE_GRID[1:]) if lower < x < upper)


def test_pulse_tables_are_written_with_their_own_index(tmp_path):
    model = flop_model()
    width = model.pins[0].constraints[0]
    width.indices = {"rise_constraint": [0.01, 0.105, 0.5, 1.5]}
    width.tables["rise_constraint"] = np.array([0.160, 0.175, 0.8333, 2.5])
    parsed = parse_liberty(write_flop(tmp_path, model).read_text())
    templates = {str(group.args[0]).strip('"') for group in parsed.get_groups("lu_table_template")}
    assert {"constraint_3_0_1", "constraint_4_0_1"} <= templates
    clock = [pin for pin in parsed.get_groups("cell")[0].get_groups("pin") if str(pin.args[0]).strip('"') == "CLK"][0]
    (timing,) = clock.get_groups("timing")
    rise, fall = timing.get_groups("rise_constraint")[0], timing.get_groups("fall_constraint")[0]
    assert str(rise.args[0]) == "constraint_4_0_1" and str(fall.args[0]) == "constraint_3_0_1"
    index_1, _, values = shipped.table(rise)
    assert list(index_1) == pytest.approx([0.01, 0.105, 0.5, 1.5]) and values.ravel()[1] == pytest.approx(0.175)

    # a table over two slews has one index for both of its tables
    model = flop_model()
    model.pins[1].constraints[0].indices = {"rise_constraint": [0.01, 0.2, 0.5, 1.5]}
    with pytest.raises(liberty.WriterError, match="only a one-axis table"):
        write_flop(tmp_path, model)


def test_kit_comparison_reads_a_pulse_table_on_its_own_index(kit_flop):
    index_1, _, values = shipped.constraint_tables(kit_flop, "CLK", "min_pulse_width")["rise_constraint"]
    _, _, falls = shipped.constraint_tables(kit_flop, "CLK", "min_pulse_width")["fall_constraint"]

    # the kit's own entries on an index with one more point between its first two
    extra = (index_1[0] + index_1[1]) / 2
    own = [index_1[0], extra, *index_1[1:]]
    rise = [values[0], (values[0] + values[1]) / 2 + 0.040, *values[1:]]
    model = liberty.ConstraintModel("CLK", "CLK", "min_pulse_width", list(index_1), None,
                                    {"rise_constraint": np.array(rise), "fall_constraint": np.array(falls)},
                                    {"rise_constraint": own})
    (rise_row, fall_row) = library.constraint_comparison(kit_flop, [model])
    assert rise_row[3] == len(index_1) and rise_row[4] == pytest.approx(0.0, abs=1e-9)
    assert fall_row[5] == pytest.approx(0.0, abs=1e-9)


# ---- grid file -------------------------------------------------------------

def test_pulse_width_grid_has_one_axis(tmp_path):
    path = tmp_path / "grid.toml"
    grid = {(CELL, "CLK", "CLK", "min_pulse_width"): {"index_1": [0.01, 0.255, 0.5, 1.5], "index_2": None},
            (CELL, "CLK", "D", "setup_rising"): {"index_1": [0.01, 1.5], "index_2": [0.01, 1.5]}}
    grids.write_grid_toml(path, grid, "rawcorner grids --process tt")
    assert "index_2" not in path.read_text().split("min_pulse_width]")[1].split("[")[0]
    read = grids.read_grid_toml(path)
    assert read[(CELL, "CLK", "CLK", "min_pulse_width")]["index_2"] is None
    assert read[(CELL, "CLK", "D", "setup_rising")]["index_2"] == [0.01, 1.5]


def test_grid_of_two_slews_without_index_2_fails(tmp_path):
    with pytest.raises(ValueError, match="has no index_2"):
        grids.write_grid_toml(tmp_path / "grid.toml", {(CELL, "CLK", "D", "setup_rising"): {"index_1": [0.01]}},
                              "rawcorner grids --process tt")
    path = tmp_path / "read.toml"
    path.write_text(f'["{CELL}".CLK.D.setup_rising]\nindex_1 = [0.01, 1.5]\n')
    with pytest.raises(grids.GridFileError, match="has no index_2"):
        grids.read_grid_toml(path)


# ---- Liberty ---------------------------------------------------------------

def flop_model(setup=SETUP, pulse=(0.160, 0.8333, 2.5)):
    constraint = liberty.ConstraintModel("D", "CLK", "setup_rising", CLOCK_SLEWS, DATA_SLEWS,
                                         {"rise_constraint": np.array(setup), "fall_constraint": np.array(setup) + 0.1})
    width = liberty.ConstraintModel("CLK", "CLK", "min_pulse_width", CLOCK_SLEWS, None,
                                    {"rise_constraint": np.array(pulse), "fall_constraint": np.array(pulse) + 0.1})
    delay = np.full((2, 2), 0.3)
    clock_arc = liberty.TimingModel("CLK", "non_unate", "", [0.01, 1.5], [0.0005, 0.16],
                                    {name: delay for name in liberty.DELAY_TABLES}, "rising_edge")
    pins = [
        liberty.PinModel("CLK", "input", rise_capacitance=0.00204, fall_capacitance=0.00203, clock=True,
                         constraints=[width]),
        liberty.PinModel("D", "input", rise_capacitance=0.0018, fall_capacitance=0.0018, constraints=[constraint]),
        liberty.PinModel("Q", "output", function="IQ", max_capacitance=0.14, timing=[clock_arc]),
    ]
    return liberty.CellModel(CELL, 26.2752, [], pins, liberty.FlipFlopModel(("IQ", "IQ_N"), "CLK", NEXT_STATE))


def write_flop(tmp_path, model):
    shipped_library, _ = shipped.read("tt_025C_1v80", [CELL])
    path = tmp_path / "flop.lib"
    liberty.write(path, shipped_library, kit.library_corner("tt_025C_1v80"), "test", [model])
    return path


def test_flop_is_written_with_its_ff_group_clock_and_constraints(tmp_path):
    text = write_flop(tmp_path, flop_model()).read_text()
    parsed = parse_liberty(text)
    cell = parsed.get_groups("cell")[0]
    (flop,) = cell.get_groups("ff")
    assert [str(name).strip('"') for name in flop.args] == ["IQ", "IQ_N"]
    assert str(flop["next_state"]).strip('"') == NEXT_STATE
    clock = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "CLK"][0]
    assert str(clock["clock"]).strip('"') == "true"
    (width,) = clock.get_groups("timing")
    assert str(width["timing_type"]).strip('"') == "min_pulse_width"
    rise = width.get_groups("rise_constraint")[0]
    assert str(rise.args[0]) == "constraint_3_0_1" and rise["index_2"] is None

    data = [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == "D"][0]
    (setup,) = data.get_groups("timing")
    assert str(setup["related_pin"]).strip('"') == "CLK"
    _, _, values = shipped.table(setup.get_groups("rise_constraint")[0])
    assert values[1][2] == pytest.approx(0.286) and values[2][0] == pytest.approx(0.053)
    _, _, values = shipped.table(setup.get_groups("fall_constraint")[0])
    assert values[0][0] == pytest.approx(0.235)


def test_constraint_templates_are_declared_in_the_header(tmp_path):
    model = flop_model(setup=np.arange(12).reshape(3, 4) / 1e3, pulse=(0.1, 0.2, 0.3))
    model.pins[1].constraints[0].index_2 = [0.01, 0.2, 0.5, 1.5]
    model.pins[0].constraints[0].index_1 = [0.01, 0.5, 1.5]
    parsed = parse_liberty(write_flop(tmp_path, model).read_text())
    templates = {str(group.args[0]).strip('"'): group for group in parsed.get_groups("lu_table_template")}
    assert str(templates["vio_3_4_1"]["variable_1"]).strip('"') == "related_pin_transition"
    assert str(templates["vio_3_4_1"]["variable_2"]).strip('"') == "constrained_pin_transition"
    assert templates["constraint_3_0_1"]["variable_2"] is None


def test_constraint_table_of_the_wrong_shape_or_without_a_table_fails(tmp_path):
    model = flop_model()
    model.pins[1].constraints[0].tables["rise_constraint"] = np.zeros((2, 3))
    with pytest.raises(liberty.WriterError, match="does not fit"):
        write_flop(tmp_path, model)
    model = flop_model()
    del model.pins[0].constraints[0].tables["fall_constraint"]
    with pytest.raises(liberty.WriterError, match="lacks"):
        write_flop(tmp_path, model)


def test_clock_arcs_are_written_as_their_worst_group_only():
    tables = {name: np.full((1, 1), 0.3) for name in liberty.DELAY_TABLES}
    slower = {name: np.full((1, 1), 0.4) for name in liberty.DELAY_TABLES}
    found = [
        library.characterise.ArcResult(arc, [0.01], [0.0005], table, None, None)
        for arc, table in zip(arcs.clock_arcs(CELL, "Q", "CLK", NEXT_STATE, ["CLK", "D", "SCD", "SCE"]),
                              (tables, slower))
    ]
    (model,) = library.timing_models(found)
    assert model.when == "" and model.timing_type == "rising_edge"
    assert model.tables["cell_rise"][0][0] == pytest.approx(0.4)


def test_flop_model_needs_its_constraints_and_charges(kit_flop):
    class Plan:
        cell = kit_flop

    with pytest.raises(library.LibraryError, match="come together"):
        library.cell_model(Plan(), [], 1.8, 1.5)
    sequential = library.Sequential([], {"CLK": ([3.6e-15], [3.4e-15])}, {}, [])
    with pytest.raises(library.LibraryError, match="input D has no charge"):
        library.cell_model(Plan(), [], 1.8, 1.5, sequential=sequential)


# ---- against ngspice ---------------------------------------------------------

CASES = Path(__file__).parent / "cases" / "constraints"
VDD = 1.8
FAST = 0.01e-9 / 0.6       # full-swing ramp of a 10 ps slew


@pytest.fixture(scope="module")
def flop_netlist(extraction, tmp_path_factory):
    from conftest import corner_netlist

    _, netlist = corner_netlist(extraction, tmp_path_factory.mktemp("flop"), "tt_025C_1v80", CELL)
    return netlist


def searched(netlist, folder, searches, point):
    """The table's value at one point (s) and the state that gives it, from the characteriser's own search."""
    from rawcorner.extract import subckt_ports

    job = constraints.TableJob(searches, kit.library_corner("tt_025C_1v80"), str(netlist), subckt_ports(netlist),
                               0.5e-15, [point], str(folder / "runs"), str(folder / "cache"), 1.5e-9)
    result = constraints.run_table(job)
    leader = max((search for search in searches if point in result.states[search.label]),
                 key=lambda search: result.states[search.label][point])
    return result.values[point], leader


def ramp(start, low, high, length=FAST):
    return [(start, low), (start + length, high)]


def pwl(pairs):
    return " ".join(f"{time:.9g} {level:g}" for time, level in pairs)


def run_three(folder, fields):
    """Plots of the far, safe and short runs of the case deck."""
    import string
    import subprocess

    from rawcorner import raw, spice

    text = string.Template((CASES / "second_probe.sp").read_text()).substitute(
        models=kit.combined_models(), **fields)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env={**__import__("os").environ, "OMP_NUM_THREADS": "1"})
    spice.check_log(spice.Deck("second", text, ["far", "safe", "short"], [fields["tstop"]] * 3),
                    (folder / "ngspice.log").read_text() + result.stderr)
    plots = raw.read_raw(folder / "out.raw")
    assert len(plots) == 3
    return plots


def clock_to_q(plot, edge, rising):
    from rawcorner import measure

    time, q = plot["time"], plot["v(q)"]
    try:
        return measure.crossing(time, q, VDD / 2, rising, edge) - edge
    except measure.MeasureError:
        return None


def moves_in_time(plot, edge, rising, far):
    delay = clock_to_q(plot, edge, rising)
    ends = abs(float(plot["v(q)"][-1]) - (VDD if rising else 0.0)) <= 0.1 * VDD
    return delay is not None and ends and delay <= 1.1 * far


MARGIN = 3e-12
EDGE = 3.0e-9              # 50% of the measured clock edge
LOADING = ramp(0.2e-9, 0.0, VDD) + ramp(1.0e-9, VDD, 0.0)


def measured_clock(edge=EDGE):
    return pwl([(0.0, 0.0)] + LOADING + ramp(edge - FAST / 2, 0.0, VDD))


def test_setup_of_d_against_a_second_simulation(flop_netlist, tmp_path):
    searches = constraints.data_searches(CELL, "D", "setup_rising", True)
    value, _ = searched(flop_netlist, tmp_path, searches, (0.01e-9, 0.01e-9))

    def data(lead):
        return pwl([(0.0, 0.0)] + ramp(EDGE - lead - FAST / 2, 0.0, VDD))

    far, safe, short = run_three(tmp_path / "deck", {
        "netlist": flop_netlist, "scd": 0, "tstop": 4.5e-9,
        "clock_far": measured_clock(), "data_far": data(2e-9),
        "clock_safe": measured_clock(), "data_safe": data(value + MARGIN),
        "clock_short": measured_clock(), "data_short": data(value - MARGIN)})
    reference = clock_to_q(far, EDGE, True)
    assert moves_in_time(safe, EDGE, True, reference)
    assert not moves_in_time(short, EDGE, True, reference)


def test_hold_of_d_against_a_second_simulation(flop_netlist, tmp_path):
    value, _ = searched(flop_netlist, tmp_path, constraints.data_searches(CELL, "D", "hold_rising", False),
                        (0.01e-9, 0.01e-9))

    # D falls after the clock; Q must end high, from high (keep) or from low (moving)
    def data(lag, opposite):
        start = 0.0 if opposite else VDD
        return pwl([(0.0, start)] + ramp(0.5e-9, start, VDD) + ramp(EDGE + lag - FAST / 2, VDD, 0.0))

    outcomes = {}
    for name, opposite in (("keep", False), ("moving", True)):
        far, safe, short = run_three(tmp_path / name, {
            "netlist": flop_netlist, "scd": VDD, "tstop": 4.5e-9,
            "clock_far": measured_clock(), "data_far": data(1.2e-9, opposite),
            "clock_safe": measured_clock(), "data_safe": data(value + MARGIN, opposite),
            "clock_short": measured_clock(), "data_short": data(value - MARGIN, opposite)})
        if opposite:
            reference = clock_to_q(far, EDGE, True)
            outcomes[name] = [moves_in_time(plot, EDGE, True, reference) for plot in (safe, short)]
        else:
            after = [plot["v(q)"][plot["time"] >= EDGE - FAST / 2] for plot in (far, safe, short)]
            assert float(np.min(after[0])) >= 0.9 * VDD
            outcomes[name] = [float(np.min(wave)) >= 0.9 * VDD for wave in after[1:]]
    assert outcomes["keep"][0] and outcomes["moving"][0]
    assert not (outcomes["keep"][1] and outcomes["moving"][1])


def test_high_pulse_width_against_a_second_simulation(flop_netlist, tmp_path):
    value, search = searched(flop_netlist, tmp_path, constraints.pulse_searches(CELL, True), (0.01e-9, None))
    new = VDD if search.new else 0.0

    # D moves to the new level while CLK is low, then one high pulse of the width
    def clock(width):
        return pwl([(0.0, 0.0)] + LOADING + ramp(EDGE - FAST / 2, 0.0, VDD) + ramp(EDGE + width - FAST / 2, VDD, 0.0))

    data = pwl([(0.0, VDD - new)] + ramp(1.6e-9, VDD - new, new))
    far, safe, short = run_three(tmp_path / "deck", {
        "netlist": flop_netlist, "scd": VDD - new, "tstop": 6.5e-9,
        "clock_far": clock(2e-9), "data_far": data,
        "clock_safe": clock(value + MARGIN), "data_safe": data,
        "clock_short": clock(value - MARGIN), "data_short": data})
    reference = clock_to_q(far, EDGE, search.new)
    assert moves_in_time(safe, EDGE, search.new, reference)
    assert not moves_in_time(short, EDGE, search.new, reference)


@pytest.mark.parametrize("point", [(0.01, 0.0005), (1.5, 0.162974)], ids=["smallest", "largest"])
def test_q_holds_its_old_level_before_every_measured_clock_edge(flop_netlist, tmp_path, point):
    from rawcorner import characterise, spice

    _, cells = shipped.read("tt_025C_1v80", [CELL])
    plan = characterise.plan_cell(cells[CELL], flop_netlist)
    corner = kit.library_corner("tt_025C_1v80")
    for arc in plan.arcs:
        job = characterise.plan_job(plan, arc, corner, [point], tmp_path)
        deck = characterise.clock_deck(job)
        plots = spice.run_deck(deck, str(tmp_path / "runs"))
        assert len(plots) == 2
        for plot, rising in zip(plots, (True, False)):
            shape = characterise.clock_shape(point[0] * 1e-9, point[1] * 1e-12, 1, "tt", rising, VDD)
            before = float(np.interp(shape.edge_start, plot["time"], plot["v(q)"]))
            assert abs(before - (0.0 if rising else VDD)) <= characterise.SETTLED_SHARE * VDD
            crossed = clock_to_q(plot, shape.edge_start, rising)
            assert crossed is not None and crossed > 0


# ---- kit comparison ----------------------------------------------------------

def test_constraints_are_compared_with_the_kit_in_ps(kit_flop):
    index_1, index_2, values = shipped.constraint_tables(kit_flop, "D", "setup_rising")["rise_constraint"]
    _, _, falls = shipped.constraint_tables(kit_flop, "D", "setup_rising")["fall_constraint"]
    raised = values + 0.010
    raised[2][2] += 0.030
    model = liberty.ConstraintModel("D", "CLK", "setup_rising", list(index_1), list(index_2),
                                    {"rise_constraint": raised, "fall_constraint": falls - 0.002})
    rise, fall = library.constraint_comparison(kit_flop, [model])
    assert rise[:4] == ("D", "setup_rising", "rise_constraint", 9)
    assert rise[4] == pytest.approx(10.0) and rise[5] == pytest.approx(40.0)
    assert fall[4] == pytest.approx(-2.0) and fall[5] == pytest.approx(-2.0)

    # a grid of its own is looked up at the kit's points: the kit's middle row, halfway along ours
    coarse = liberty.ConstraintModel("D", "CLK", "setup_rising", [0.01, 1.5], list(index_2),
                                     {"rise_constraint": np.array([values[0], values[2]]),
                                      "fall_constraint": np.array([falls[0], falls[2]])})
    rise, _ = library.constraint_comparison(kit_flop, [coarse])
    share = (0.5 - 0.01) / 1.49
    row = [1e3 * (values[0][k] + share * (values[2][k] - values[0][k]) - values[1][k]) for k in range(3)]
    assert rise[4] == pytest.approx(0.0, abs=1e-9)
    assert rise[5] == pytest.approx(max(row, key=abs))


def test_hold_does_not_move_with_a_longer_low_phase(flop_netlist, tmp_path, monkeypatch):
    """Q loaded opposite: the master must have settled before the measured edges begin."""
    searches = [constraints.data_searches(CELL, "D", "hold_rising", True)[0]]
    assert searches[0].captures
    value, _ = searched(flop_netlist, tmp_path / "short", searches, (0.01e-9, 0.01e-9))
    monkeypatch.setattr(constraints, "LOAD_LOW", 2 * constraints.LOAD_LOW)
    longer, _ = searched(flop_netlist, tmp_path / "long", searches, (0.01e-9, 0.01e-9))
    assert abs(longer - value) <= constraints.RESOLUTION
