# ----------------------------------------------------------------------
# test_library.py  Library assembly: groups, limits, reports, grid
# ----------------------------------------------------------------------

import itertools
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import NoLibrary, committed, committed_libraries, read_library
from rawcorner import arcs, characterise, grids, kit, liberty, library, reference, shipped
from rawcorner.characterise import ArcResult

ROOT = Path(__file__).resolve().parents[1]
INDEX_1 = [0.01, 0.1]
INDEX_2 = [0.001, 0.01, 0.1]


def result(related, side, offset, sense="positive_unate"):
    arc = arcs.Arc("cell_1", "X", related, sense, side)
    base = np.array([[0.1, 0.2, 1.0], [0.2, 0.3, 2.0]])
    tables = {name: base + offset for name in liberty.DELAY_TABLES}
    return ArcResult(arc, INDEX_1, INDEX_2, tables, 1e-15 + offset * 1e-15, 2e-15)


# ---- groups ------------------------------------------------------------

def test_worst_group_takes_slower_state_in_either_order():
    slow = result("A", (("B", True),), 0.5)
    fast = result("A", (("B", False),), 0.0)
    for order in ([slow, fast], [fast, slow]):
        models = library.timing_models(order)
        default = [model for model in models if not model.when][0]
        assert default.tables["cell_rise"][0][0] == pytest.approx(0.6)
        assert sorted(model.when for model in models if model.when) == ["!B", "B"]


def test_worst_group_takes_greater_entry_in_either_order():
    # each state is the slower one at some entries, by a different margin per table
    first = result("A", (("B", True),), 0.0)
    second = result("A", (("B", False),), 0.0)
    for number, name in enumerate(liberty.DELAY_TABLES):
        first.tables[name] = np.array([[1.0, 5.0, 2.0], [3.0, 2.0, 6.0]]) + number
        second.tables[name] = np.array([[2.0, 4.0, 2.5], [3.5, 1.0, 5.0]]) + 2 * number
    for order in ([first, second], [second, first]):
        models = library.timing_models(order)
        (default,) = [model for model in models if not model.when]
        assert (default.related, default.sense) == ("A", "positive_unate")
        for name in liberty.DELAY_TABLES:
            expected = np.maximum(first.tables[name], second.tables[name])
            assert np.array_equal(default.tables[name], expected)
        for model in models:
            if model.when:
                state = first if model.when == "B" else second
                assert np.array_equal(model.tables["cell_rise"], state.tables["cell_rise"])


def test_two_senses_give_two_groups_without_when():
    positive = result("S", (("A0", True), ("A1", False)), 0.2, "positive_unate")
    negative = result("S", (("A0", False), ("A1", True)), 0.0, "negative_unate")
    for order in ([positive, negative], [negative, positive]):
        models = library.timing_models(order)
        defaults = {model.sense: model for model in models if not model.when}
        assert sorted(defaults) == ["negative_unate", "positive_unate"]
        assert defaults["positive_unate"].tables["cell_rise"][0][0] == pytest.approx(0.3)
        assert defaults["negative_unate"].tables["cell_rise"][0][0] == pytest.approx(0.1)
        assert len([model for model in models if model.when]) == 2


def test_default_tables_keep_each_sense():
    positive = result("S", (("A0", True), ("A1", False)), 0.2, "positive_unate")
    negative = result("S", (("A0", False), ("A1", True)), 0.0, "negative_unate")
    tables = library.default_tables([positive, negative])
    assert sorted(tables) == [("X", "S", "negative_unate"), ("X", "S", "positive_unate")]
    assert tables[("X", "S", "negative_unate")][2]["cell_fall"][0][0] == pytest.approx(0.1)


def full_adder_results(sum_charge, carry_charge):
    """Every arc of fa_1, each input's SUM arcs and COUT arcs with their own rise charge."""
    _, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__fa_1"])
    cell = cells["sky130_fd_sc_hd__fa_1"]
    found = []
    for output, charge in (("SUM", sum_charge), ("COUT", carry_charge)):
        for arc in arcs.combinational_arcs(cell.name, output, cell.pins[output].function, cell.inputs):
            tables = {name: np.array([[0.1, 0.2, 1.0], [0.2, 0.3, 2.0]]) for name in liberty.DELAY_TABLES}
            found.append(ArcResult(arc, INDEX_1, INDEX_2, tables, charge, 1e-15))
    return cell, found


@pytest.mark.parametrize("sum_charge, carry_charge", [(3.6e-15, 1.8e-15), (1.8e-15, 3.6e-15)])
def test_pin_with_two_outputs_takes_greatest_charge(sum_charge, carry_charge):
    cell, results = full_adder_results(sum_charge, carry_charge)
    plan = characterise.CellPlan(cell, "fa_1.spice", [], [result.arc for result in results])
    model = library.cell_model(plan, results, 1.8, 1.5)
    for pin in (pin for pin in model.pins if pin.direction == "input"):
        assert pin.rise_capacitance == pytest.approx(0.002)
        assert pin.fall_capacitance == pytest.approx(1e-15 / 1.8 / 1e-12)
    outputs = {pin.name: pin for pin in model.pins if pin.direction == "output"}
    assert sorted(outputs) == ["COUT", "SUM"]
    assert len([group for group in outputs["SUM"].timing if not group.when]) == 6
    assert len([group for group in outputs["COUT"].timing if not group.when]) == 3


def test_states_on_different_grids_fail():
    first = result("A", (("B", True),), 0.0)
    second = result("A", (("B", False),), 0.0)
    second.index_2 = [0.001, 0.02, 0.1]
    with pytest.raises(library.LibraryError):
        library.timing_models([first, second])


# ---- pin capacitance and max_capacitance -------------------------------

def test_pin_capacitance_takes_greatest_charge_in_either_order():
    assert library.pin_capacitance([1.8e-15, 3.6e-15], 1.8) == pytest.approx(0.002)
    assert library.pin_capacitance([3.6e-15, 1.8e-15], 1.8) == pytest.approx(0.002)
    with pytest.raises(library.LibraryError):
        library.pin_capacitance([], 1.8)


def test_max_capacitance_takes_least_limit_in_either_order():
    weak = liberty.TimingModel("A", "positive_unate", "", INDEX_1, INDEX_2, {
        "rise_transition": np.array([[0.1, 1.0, 2.0], [0.1, 1.0, 2.0]]),
        "fall_transition": np.array([[0.1, 0.2, 1.0], [0.1, 0.2, 1.0]]),
    })
    strong = liberty.TimingModel("B", "positive_unate", "", INDEX_1, INDEX_2, {
        "rise_transition": np.array([[0.1, 0.2, 1.0], [0.1, 0.2, 1.0]]),
        "fall_transition": np.array([[0.1, 0.2, 1.0], [0.1, 0.2, 1.0]]),
    })
    # the weak rise reaches 1.5 ns halfway between 0.01 and 0.1 pF
    assert library.output_max_capacitance([weak, strong], 1.5) == pytest.approx(0.055)
    assert library.output_max_capacitance([strong, weak], 1.5) == pytest.approx(0.055)


SQUARE_1 = [0.01, 0.1, 1.0]


def transition_model(related, when, rise, fall):
    # rows past the first are slower, and limit nothing
    tables = {name: np.array([row, [value + 1.0 for value in row], [value + 2.0 for value in row]])
              for name, row in (("rise_transition", rise), ("fall_transition", fall))}
    return liberty.TimingModel(related, "positive_unate", when, SQUARE_1, INDEX_2, tables)


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
def test_max_capacitance_reads_first_row_of_worst_groups(table):
    # the least limit, 0.055 pF, lies in the given table of A's worst group
    least, other = [0.1, 1.0, 2.0], [0.1, 0.2, 1.2]
    rows = {"rise_transition": least, "fall_transition": other}
    if table == "fall_transition":
        rows = {"rise_transition": other, "fall_transition": least}
    weak = transition_model("A", "", rows["rise_transition"], rows["fall_transition"])
    strong = transition_model("B", "", [0.1, 0.2, 1.0], [0.1, 0.9, 1.8])
    state = transition_model("A", "B", [0.1, 1.6, 2.0], [0.1, 1.6, 2.0])
    for order in ([weak, strong, state], [state, strong, weak]):
        assert library.output_max_capacitance(order, 1.5) == pytest.approx(0.055)


@pytest.fixture(scope="module")
def kit_buffer():
    return shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__buf_8"])


@pytest.mark.parametrize("table", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("last, expected", [
    (1.5001, 0.01 + 0.09 * 1.1 / 1.1001),
    (1.4999, 0.1),
], ids=["just inside the last interval", "never reached"])
def test_max_capacitance_in_the_last_interval_or_at_the_last_load(tmp_path, kit_buffer, table, last, expected):
    # rows past the first reach far beyond the limit and must not count
    limited, other = [0.1, 0.4, last], [0.1, 0.3, 1.2]
    rows = {"rise_transition": limited, "fall_transition": other}
    if table == "fall_transition":
        rows = {"rise_transition": other, "fall_transition": limited}
    model = transition_model("A", "", rows["rise_transition"], rows["fall_transition"])
    for name in liberty.DELAY_TABLES[:2]:
        model.tables[name] = model.tables[table] + 0.05
    found = library.output_max_capacitance([model], 1.5)
    assert found == pytest.approx(expected, rel=1e-12)
    assert (found < 0.1) == (last > 1.5)

    # the value as the library writes it
    header, cells = kit_buffer
    cell = cells["sky130_fd_sc_hd__buf_8"]
    pins = [liberty.PinModel("A", "input", rise_capacitance=0.002, fall_capacitance=0.0021),
            liberty.PinModel("X", "output", function="(A)", max_capacitance=found, timing=[model])]
    path = liberty.write(tmp_path / "limit.lib", header, kit.library_corner("tt_025C_1v80"), "limit",
                         [liberty.CellModel(cell.name, cell.area, cell.group.get_groups("pg_pin"), pins)])
    written = parse_liberty(path.read_text()).get_groups("cell")[0].get_groups("pin")[1]["max_capacitance"]
    assert float(written) == pytest.approx(expected, abs=5e-8)


# ---- `when` groups read back ---------------------------------------------

# one cell of each kind: side states, two outputs with both senses, three-state groups
WHEN_CELLS = ("sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__fa_1",
              "sky130_fd_sc_hd__ebufn_4")
COMMITTED_CMAX = ROOT / "lib" / "rawcorner_sky130_fd_sc_hd__tt_025C_1v80_cmax.lib"


def sense_of(rises):
    return "positive_unate" if rises else "negative_unate"


def expected_groups(cell):
    """(output, related, sense, timing_type, side, delay tables) of every group the function strings give."""
    found = set()
    for output in cell.outputs:
        pin = cell.pins[output]
        function = arcs.Function(pin.function)
        data, held = list(cell.inputs), {}
        if pin.three_state:
            three_state = arcs.Function(pin.three_state)
            (enable,) = three_state.pins
            disabled_high = three_state({enable: True})
            held = {enable: not disabled_high}
            data.remove(enable)
            for levels in itertools.product((False, True), repeat=len(data)):
                side = frozenset(zip(data, levels))
                value = function(dict(side))
                found.add((output, enable, sense_of(not disabled_high), arcs.ENABLE, side,
                           frozenset({"cell_rise" if value else "cell_fall"})))
                found.add((output, enable, sense_of(disabled_high), arcs.DISABLE, side,
                           frozenset({"cell_fall" if value else "cell_rise"})))
        for related in data:
            others = [name for name in data if name != related]
            for levels in itertools.product((False, True), repeat=len(others)):
                state = {**dict(zip(others, levels)), **held}
                low, high = function({**state, related: False}), function({**state, related: True})
                if low != high:
                    found.add((output, related, sense_of(high), arcs.COMBINATIONAL, frozenset(zip(others, levels)),
                               frozenset({"cell_rise", "cell_fall"})))
    return found


def side_of(when):
    return frozenset((literal.lstrip("!"), not literal.startswith("!")) for literal in when.split("&"))


def read_groups(text, cell_name):
    """(output, related, sense, timing_type, when, delay tables) of every timing group of one cell."""
    header, spans = shipped.split_library(text)
    start, end = spans[cell_name]
    cell = parse_liberty(header + text[start:end] + "\n}\n").get_groups("cell")[0]
    found = []
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing["when"]
            delays = frozenset(name for name in ("cell_rise", "cell_fall") if timing.get_groups(name))
            found.append((str(pin.args[0]).strip('"'), str(timing["related_pin"]).strip('"'),
                          str(timing["timing_sense"]).strip('"'), str(timing["timing_type"]).strip('"'),
                          None if when is None else str(when).strip('"'), delays))
    return found


def synthetic_results(plan):
    """Every arc of a plan with distinct tables of the edges it runs."""
    found = []
    for number, arc in enumerate(plan.arcs):
        base = np.array([[0.1, 0.2, 1.0], [0.2, 0.3, 1.2]]) + 0.01 * number
        if arc.timing_type == arcs.COMBINATIONAL:
            tables = {name: base for name in liberty.DELAY_TABLES}
        else:
            edge = "rise" if arc.output_rising else "fall"
            tables = {f"cell_{edge}": base}
            if arc.timing_type == arcs.ENABLE:
                tables[f"{edge}_transition"] = base
        edges = characterise.input_edges(arc)
        charges = [1.8e-15 if edge in edges else None for edge in characterise.EDGES]
        found.append(ArcResult(arc, INDEX_1, INDEX_2, tables, *charges))
    return found


@pytest.fixture(scope="module")
def written_library(tmp_path_factory):
    """The four cells written from synthetic results through the library's own models."""
    corner = kit.library_corner("tt_025C_1v80_cmax")
    header, cells = shipped.read(corner.device, list(WHEN_CELLS))
    models = []
    for name in WHEN_CELLS:
        plan = characterise.CellPlan(cells[name], Path(f"{name}.spice"), [], [])
        for output in cells[name].outputs:
            pin = cells[name].pins[output]
            if pin.three_state:
                plan.arcs += arcs.three_state_arcs(name, output, pin.function, pin.three_state, cells[name].inputs)
            else:
                plan.arcs += arcs.combinational_arcs(name, output, pin.function, cells[name].inputs)
        models.append(library.cell_model(plan, synthetic_results(plan), corner.vdd, 1.5,
                                         {("sky130_fd_sc_hd__ebufn_4", "Z"): 9.7569e-15}))
    path = liberty.write(tmp_path_factory.mktemp("when") / "when.lib", header, corner, "when groups", models)
    return path.read_text(), cells


@pytest.mark.parametrize("source", ["written", "committed"])
@pytest.mark.parametrize("cell_name", WHEN_CELLS)
def test_when_groups_follow_the_function_strings(written_library, source, cell_name):
    written, cells = written_library
    text = written if source == "written" else COMMITTED_CMAX.read_text()
    groups = read_groups(text, cell_name)
    expected = expected_groups(cells[cell_name])

    # related_pin, timing_sense and the output edge of every `when` group
    conditional = {(output, related, sense, timing_type, side_of(when), delays)
                   for output, related, sense, timing_type, when, delays in groups if when is not None}
    assert conditional == {group for group in expected if group[4]}
    assert len(conditional) == len([group for group in groups if group[4] is not None])

    # one group without `when` for each output, pin, sense and timing type
    worst = [group[:4] for group in groups if group[4] is None]
    assert sorted(worst) == sorted({group[:4] for group in expected})


# ---- kit report --------------------------------------------------------

def test_kit_report_rows(tmp_path):
    corner = kit.library_corner("tt_025C_1v80")
    errors = [
        reference.CellError("sky130_fd_sc_hd__a2bb2o_1", 392, 0.0987, 0.412, np.zeros(392)),
        reference.CellError("sky130_fd_sc_hd__buf_8", 196, 0.1203, 0.305, np.zeros(196)),
    ]
    path = tmp_path / "kit.md"
    library.kit_report(path, corner, "rawcorner characterise --corner tt_025C_1v80", errors,
                       ["sky130_fd_sc_hd__a2bb2o_1"])
    text = path.read_text()
    assert text.startswith("# Kit median at tt_025C_1v80\n")
    assert "`rawcorner characterise --corner tt_025C_1v80`" in text
    rows = [[field.strip() for field in line.strip("|").split("|")]
            for line in text.splitlines() if line.startswith("| ") and not line.startswith("| cell")]
    assert rows == [
        ["a2bb2o_1", "392", "9.87", "41.2", "yes"],
        ["buf_8", "196", "12.03", "30.5", "no"],
        ["all cells", "588", "0.00", "0.0", "-"],
    ]


# ---- missing crossing --------------------------------------------------

# ---- frozen grid -------------------------------------------------------

def test_missing_frozen_grid_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(library.LibraryError, match="no frozen grid"):
        library.load_grid("tt")


def test_frozen_tt_grid_starts_from_shipped_indices():
    frozen = grids.read_grid_toml(library.grid_file("tt"))
    cells = sorted({key[0] for key in frozen})
    _, shipped_cells = shipped.read("tt_025C_1v80", cells)
    for (cell, related, output, *kind), grid in frozen.items():
        index_1, index_2 = grid["index_1"], grid["index_2"]
        pin = shipped_cells[cell].pins[output]

        # a flop's constraint tables start from the kit's constraint indices
        if kind and kind[0] in liberty.CONSTRAINT_TYPES:
            for kit_1, kit_2, _ in shipped.constraint_tables(shipped_cells[cell], output, kind[0], related).values():
                for value in kit_1:
                    assert min(abs(value - point) for point in index_1) <= 1e-6 * value
                if kit_2 is None:
                    assert index_2 is None
                    continue
                for value in kit_2:
                    assert min(abs(value - point) for point in index_2) <= 1e-6 * value
            continue

        # every sense of a pin shares one grid
        for tables in shipped.timing_groups(shipped_cells[cell], output, related).values():
            kit_1, kit_2, _ = tables["cell_rise"]

            # a three-state output's loads are the kit's external loads plus its own capacitance
            if pin.three_state:
                kit_2 = [value - float(pin.attributes["capacitance"]) + grid["self_capacitance"]
                         for value in kit_2]
            else:
                assert "self_capacitance" not in grid
            for value in kit_1:
                assert min(abs(value - point) for point in index_1) <= 1e-6 * value
            for value in kit_2:
                assert min(abs(value - point) for point in index_2) <= 2e-6 + 1e-6 * value


def test_own_load_axis_adds_own_capacitance_to_external_loads():
    _, shipped_cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__ebufn_4"])
    cell = shipped_cells["sky130_fd_sc_hd__ebufn_4"]
    kit_2 = [0.0057039, 0.0065825600, 0.2249400]
    axis = library.own_load_axis(cell, "Z", kit_2, 0.0097569)
    assert axis == pytest.approx([0.0102569, 0.01113556, 0.229493], abs=1e-9)

    # an axis that does not start at the first load plus the pin's capacitance is refused
    with pytest.raises(library.LibraryError, match="is not"):
        library.own_load_axis(cell, "Z", [0.0060, 0.0065825600], 0.0097569)


@pytest.fixture(scope="module")
def kit_ebufn():
    _, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__ebufn_4"])
    return cells["sky130_fd_sc_hd__ebufn_4"]


@pytest.mark.parametrize("shift, passes", [
    (0.99e-6, True), (-0.99e-6, True), (1.01e-6, False), (-1.01e-6, False),
])
def test_own_load_axis_at_the_edge_of_the_slack(kit_ebufn, shift, passes):
    assert library.KIT_OFFSET_SLACK == 1e-6
    listed = float(kit_ebufn.pins["Z"].attributes["capacitance"])
    kit_2 = [library.KIT_FIRST_LOAD + listed + shift, 0.0065825600, 0.2249400]
    if passes:
        axis = library.own_load_axis(kit_ebufn, "Z", kit_2, 0.0097569)
        expected = [float(f"{0.0097569 + load - listed - shift:.7g}") for load in kit_2]
        assert axis == pytest.approx(expected, abs=1e-15)
        assert axis[0] == pytest.approx(0.0102569, abs=1e-12)
    else:
        with pytest.raises(library.LibraryError, match="is not"):
            library.own_load_axis(kit_ebufn, "Z", kit_2, 0.0097569)


@pytest.mark.parametrize("capacitance", [None, "nokit"], ids=["missing", "garbled"])
def test_own_load_axis_without_the_kit_capacitance_fails(kit_ebufn, capacitance):
    attributes = {name: value for name, value in kit_ebufn.pins["Z"].attributes.items() if name != "capacitance"}
    if capacitance is not None:
        attributes["capacitance"] = capacitance
    pins = {**kit_ebufn.pins, "Z": replace(kit_ebufn.pins["Z"], attributes=attributes)}
    with pytest.raises(library.LibraryError, match="no capacitance"):
        library.own_load_axis(replace(kit_ebufn, pins=pins), "Z", [0.0057039, 0.0065825600], 0.0097569)


def test_frozen_grid_covers_every_built_arc():
    frozen = library.load_grid("tt")
    for corner, cells in library.CORNER_CELLS.items():
        _, shipped_cells = shipped.read(kit.library_corner(corner).device, list(cells))
        for cell in cells:
            found = shipped_cells[cell]
            flop = found.flip_flop
            for output in found.outputs:
                pin = found.pins[output]
                if flop is not None and pin.function == flop.variables[0]:
                    built = arcs.clock_arcs(cell, output, flop.clocked_on, flop.next_state, found.inputs)
                elif pin.three_state:
                    built = arcs.three_state_arcs(cell, output, pin.function, pin.three_state, found.inputs)
                else:
                    built = arcs.combinational_arcs(cell, output, pin.function, found.inputs)
                for arc in built:
                    assert arc.grid_key in frozen

            # a flop's constraint tables have grids of their own
            if flop is not None:
                class Plan:
                    cell = found

                for key in library.constraint_keys(Plan()):
                    assert key in frozen


# ---- three-state groups ------------------------------------------------

def three_state_results(offset_high, offset_low, cell="cell_1"):
    """ebufn_4's arcs with tables that each arc's edges give, enable A high offset by offset_high."""
    found = []
    for arc in arcs.three_state_arcs(cell, "Z", "(A)", "(TE_B)", ["A", "TE_B"]):
        base = np.array([[0.1, 0.2, 1.0], [0.2, 0.3, 2.0]])
        if arc.timing_type == "combinational":
            tables = {name: base for name in liberty.DELAY_TABLES}
            charges = (1.8e-15, 1.8e-15)
        else:
            edge = "rise" if arc.output_rising else "fall"
            offset = offset_high if arc.when == "A" else offset_low
            tables = {f"cell_{edge}": base + offset}
            if arc.timing_type == "three_state_enable":
                tables[f"{edge}_transition"] = base + 2 * offset
                charges = (None, 3.6e-15 + offset * 1e-15)
            else:
                charges = (5.4e-15 + offset * 1e-15, None)
        found.append(ArcResult(arc, INDEX_1, INDEX_2, tables, *charges))
    return found


@pytest.mark.parametrize("offset_high, offset_low", [(0.5, 0.1), (0.1, 0.5)])
def test_three_state_groups_take_each_table_from_its_state(offset_high, offset_low):
    models = library.timing_models(three_state_results(offset_high, offset_low))
    groups = {(model.timing_type, model.when): model for model in models}
    assert sorted(groups) == [("combinational", ""), ("three_state_disable", ""), ("three_state_disable", "!A"),
                              ("three_state_disable", "A"), ("three_state_enable", ""),
                              ("three_state_enable", "!A"), ("three_state_enable", "A")]
    enable = groups[("three_state_enable", "")]
    assert enable.sense == "negative_unate" and sorted(enable.tables) == sorted(liberty.DELAY_TABLES)
    assert enable.tables["cell_rise"][0][0] == pytest.approx(0.1 + offset_high)
    assert enable.tables["cell_fall"][0][0] == pytest.approx(0.1 + offset_low)
    assert sorted(groups[("three_state_enable", "A")].tables) == ["cell_rise", "rise_transition"]

    # 1 to Z is the fall table, from A high
    disable = groups[("three_state_disable", "")]
    assert disable.sense == "positive_unate" and sorted(disable.tables) == ["cell_fall", "cell_rise"]
    assert disable.tables["cell_fall"][0][0] == pytest.approx(0.1 + offset_high)
    assert disable.tables["cell_rise"][0][0] == pytest.approx(0.1 + offset_low)


def test_kit_comparison_leaves_disable_groups_out():
    tables = library.default_tables(three_state_results(0.5, 0.1))
    assert sorted(tables) == [("Z", "A", "positive_unate"), ("Z", "TE_B", "negative_unate")]


@pytest.mark.parametrize("offset_high, offset_low", [(0.5, 0.1), (0.1, 0.5)])
def test_three_state_cell_model(offset_high, offset_low):
    _, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__ebufn_4"])
    cell = cells["sky130_fd_sc_hd__ebufn_4"]
    results = three_state_results(offset_high, offset_low, cell.name)
    plan = characterise.CellPlan(cell, "ebufn_4.spice", [], [result.arc for result in results])
    model = library.cell_model(plan, results, 1.8, 1.5, {(cell.name, "Z"): 9.5e-15})
    pins = {pin.name: pin for pin in model.pins}

    # TE_B rises only to disable and falls only to enable
    assert pins["TE_B"].rise_capacitance == pytest.approx((5.4 + max(offset_high, offset_low)) / 1.8 / 1e3)
    assert pins["TE_B"].fall_capacitance == pytest.approx((3.6 + max(offset_high, offset_low)) / 1.8 / 1e3)
    assert pins["Z"].three_state == "(TE_B)" and pins["Z"].capacitance == pytest.approx(0.0095)

    with pytest.raises(library.LibraryError, match="own capacitance"):
        library.cell_model(plan, results, 1.8, 1.5, {})


def test_max_capacitance_skips_disable_groups():
    enable = transition_model("TE_B", "", [0.1, 1.0, 2.0], [0.1, 0.2, 1.0])
    disable = liberty.TimingModel("TE_B", "positive_unate", "", SQUARE_1, INDEX_2,
                                  {"cell_rise": np.ones((3, 3)), "cell_fall": np.ones((3, 3))},
                                  "three_state_disable")
    assert library.output_max_capacitance([disable, enable], 1.5) == pytest.approx(0.055)


# ---- library comment ------------------------------------------------------

DISABLE_SENTENCE = ("A released output has no transition, so the three_state_disable groups carry scalar zero "
                    "transitions as the kit writes them, and no run makes these zeros.")
LAST_LOAD_SENTENCE = ("The max_capacitance of {pins} is the last load of the tables, the edge of the characterised "
                      "range, because the output transition at the smallest input slew stays within "
                      "default_max_transition up to that load, and no run makes this limit either.")
SCALED_NOTE = "interconnect cmax: li1 capacitors scaled by the EFD wire model"


def test_comment_names_the_disable_zeros_of_a_library_with_ebufn_4(tmp_path, kit_ebufn, kit_buffer):
    results = three_state_results(0.5, 0.1, kit_ebufn.name)
    plan = characterise.CellPlan(kit_ebufn, "ebufn_4.spice", [], [result.arc for result in results])
    ebufn = library.cell_model(plan, results, 1.8, 1.5, {(kit_ebufn.name, "Z"): 9.5e-15})
    command = "rawcorner characterise --corner tt_025C_1v80_cmax"
    comment = library.library_comment(command, [ebufn], SCALED_NOTE)
    assert comment.startswith(f"Generated by {command} from Magic extraction")
    assert comment.endswith(f"{SCALED_NOTE}. {DISABLE_SENTENCE}")
    assert comment.count(DISABLE_SENTENCE) == 1

    # a Liberty comment string that reads back whole
    header, _ = kit_buffer
    path = liberty.write(tmp_path / "comment.lib", header, kit.library_corner("tt_025C_1v80_cmax"), comment, [ebufn])
    assert str(parse_liberty(path.read_text())["comment"]).strip('"') == comment


def test_comment_of_a_library_without_disable_groups_leaves_the_zeros_out():
    buffer = liberty.CellModel("cell_1", 1.0, [], [liberty.PinModel(
        "X", "output", function="A", timing=[transition_model("A", "", [0.1, 0.2, 1.0], [0.1, 0.2, 1.0])])])
    comment = library.library_comment("rawcorner characterise --corner tt_025C_1v80", [buffer])
    assert comment == ("Generated by rawcorner characterise --corner tt_025C_1v80 from Magic extraction and ngspice "
                       "runs of the rawcorner project")



def output_cell(name, pin, rise, fall):
    model = transition_model("A", "", rise, fall)
    limit = library.output_max_capacitance([model], 1.5)
    return liberty.CellModel(name, 1.0, [], [liberty.PinModel(pin, "output", function="A", max_capacitance=limit,
                                                               timing=[model])])


@pytest.mark.parametrize("last, named", [(1.49, True), (1.51, False)])
def test_comment_names_outputs_limited_by_their_last_load(last, named):
    # the transition at the last load just inside and just past 1.5 ns
    within = output_cell("sky130_fd_sc_hd__mux2i_2", "Y", [0.1, 0.2, last], [0.1, 0.2, 1.2])
    comment = library.library_comment("rawcorner characterise --corner tt_025C_1v80", [within])
    sentence = LAST_LOAD_SENTENCE.format(pins="mux2i_2 Y")
    assert (sentence in comment) is named
    assert comment.endswith(sentence if named else "project")


def test_comment_names_every_last_load_output_in_library_order():
    first = output_cell("sky130_fd_sc_hd__mux2i_2", "Y", [0.1, 0.2, 1.0], [0.1, 0.2, 1.2])
    limited = output_cell("sky130_fd_sc_hd__buf_8", "X", [0.1, 1.0, 2.0], [0.1, 0.2, 1.2])
    second = output_cell("sky130_fd_sc_hd__ebufn_4", "Z", [0.1, 0.2, 1.0], [0.1, 0.3, 1.4])
    comment = library.library_comment("rawcorner characterise", [first, limited, second], SCALED_NOTE)
    assert comment.endswith(f"{SCALED_NOTE}. " + LAST_LOAD_SENTENCE.format(pins="mux2i_2 Y and ebufn_4 Z"))
    assert library.last_load_pins([second, limited, first]) == [("sky130_fd_sc_hd__ebufn_4", "Z"),
                                                                ("sky130_fd_sc_hd__mux2i_2", "Y")]

@pytest.mark.parametrize("path", committed_libraries())
def test_committed_comment_names_the_disable_zeros_where_ebufn_4_is(path):
    text = committed(path).read_text()
    header, spans = shipped.split_library(text)
    comment = str(parse_liberty(header + "}\n")["comment"]).strip('"')
    assert (DISABLE_SENTENCE in comment) == ("sky130_fd_sc_hd__ebufn_4" in spans)



@pytest.mark.parametrize("path", committed_libraries())
def test_committed_comment_names_exactly_the_last_load_outputs(path):
    # every output whose max_capacitance is its tables' last load, read from the file itself
    library_group = read_library(committed(path))
    comment = str(library_group["comment"]).strip('"')
    limited = []
    for cell in library_group.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin["max_capacitance"] is None:
                continue
            loads = [shipped.table(group)[1][-1] for timing in pin.get_groups("timing") if timing["when"] is None
                     and str(timing["timing_type"] or "").strip('"') != arcs.DISABLE
                     for name in ("rise_transition", "fall_transition") for group in timing.get_groups(name)]
            if float(pin["max_capacitance"]) >= max(loads):
                limited.append((str(cell.args[0]).strip('"'), str(pin.args[0]).strip('"')))
    if limited:
        assert library.last_load_note(limited) in comment
    else:
        assert "is the last load of the tables" not in comment

def test_empty_lib_folder_gives_one_case_that_fails(tmp_path):
    (case,) = committed_libraries(tmp_path)
    assert case.values == (NoLibrary(tmp_path),)
    with pytest.raises(pytest.fail.Exception, match="no library under") as failure:
        committed(*case.values)
    assert str(tmp_path) in str(failure.value)

    # one library gives its own case and no stand-in
    (tmp_path / "one.lib").write_text("library (one) {\n}\n")
    (case,) = committed_libraries(tmp_path)
    assert committed(*case.values) == tmp_path / "one.lib" and case.id == "one.lib"


# ---- interconnect shift --------------------------------------------------

def shift_entry(table, value, timing_type="combinational", sense="positive_unate"):
    return {("cell_1", "Z", "TE_B", "A", sense, timing_type, table, 0.01, 0.02): value}


def test_shift_is_relative_on_data_arcs_and_absolute_on_disable_arcs():
    nominal = {**shift_entry("cell_rise", 0.100), **shift_entry("cell_fall", -0.010, "three_state_disable")}
    scaled = {**shift_entry("cell_rise", 0.105), **shift_entry("cell_fall", -0.004, "three_state_disable")}
    found = library.shifts(nominal, scaled)
    data = found[("cell_1", "Z", "TE_B", "A", "positive_unate", "combinational", "delay")]
    disable = found[("cell_1", "Z", "TE_B", "A", "positive_unate", "three_state_disable", "delay")]
    assert data == pytest.approx((0.05, 0.05))
    assert disable == pytest.approx((0.006, 0.006))


def test_shift_worst_is_the_largest_magnitude_in_either_order():
    for first, second in ((0.110, 0.080), (0.080, 0.110)):
        nominal = {**shift_entry("cell_rise", 0.1), **shift_entry("cell_fall", 0.1)}
        scaled = {**shift_entry("cell_rise", first), **shift_entry("cell_fall", second)}
        (median, worst), = library.shifts(nominal, scaled).values()
        assert worst == pytest.approx(-0.2) and median == pytest.approx(-0.05)


@pytest.mark.parametrize("below", [0.0, -0.485])
def test_shift_of_a_group_with_an_entry_at_or_below_zero_is_absolute(below):
    nominal = {**shift_entry("cell_rise", 0.100), **shift_entry("cell_fall", below)}
    scaled = {**shift_entry("cell_rise", 0.104), **shift_entry("cell_fall", below + 0.001)}
    (median, worst), = library.shifts(nominal, scaled).values()
    assert (median, worst) == pytest.approx((0.0025, 0.004))
    assert library.absolute_groups(nominal) == {("cell_1", "Z", "TE_B", "A", "positive_unate", "combinational",
                                                 "delay")}


def test_shift_of_unequal_tables_fails():
    with pytest.raises(library.LibraryError, match="differ"):
        library.shifts(shift_entry("cell_rise", 0.1), shift_entry("cell_fall", 0.1))
