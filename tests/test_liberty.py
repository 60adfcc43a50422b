# ----------------------------------------------------------------------
# test_liberty.py  Liberty writer and max_capacitance
# ----------------------------------------------------------------------

import re

import numpy as np
import pytest
from liberty.parser import parse_liberty

from rawcorner import kit, liberty, shipped
from rawcorner.liberty import WriterError

LOADS = [0.001, 0.01, 0.1, 0.2]


# ---- max_capacitance ---------------------------------------------------

def test_max_capacitance_interpolates_the_limit():
    # 1.5 ns lies halfway between 1.0 ns at 0.1 pF and 2.0 ns at 0.2 pF
    assert liberty.max_capacitance(LOADS, [0.02, 0.2, 1.0, 2.0], 1.5) == pytest.approx(0.15)


def test_max_capacitance_just_past_the_limit():
    limit = liberty.max_capacitance(LOADS, [0.02, 0.2, 1.0, 1.5001], 1.5)
    assert limit < 0.2
    assert liberty.max_capacitance(LOADS, [0.02, 0.2, 1.0, 1.5], 1.5) == pytest.approx(0.2)


def test_max_capacitance_takes_first_crossing_whatever_follows():
    # a later row dipping back under the limit must not extend it
    assert liberty.max_capacitance(LOADS, [0.02, 2.0, 1.0, 1.2], 1.5) == pytest.approx(
        0.001 + (1.5 - 0.02) / (2.0 - 0.02) * 0.009)
    assert liberty.max_capacitance(LOADS, [0.02, 0.2, 1.0, 1.2], 1.5) == pytest.approx(0.2)


def test_max_capacitance_of_garbled_row_fails():
    with pytest.raises(WriterError):
        liberty.max_capacitance(LOADS, [0.02, 0.2, 1.0], 1.5)
    with pytest.raises(WriterError):
        liberty.max_capacitance(LOADS, [0.02, float("nan"), 1.0, 2.0], 1.5)
    with pytest.raises(WriterError):
        liberty.max_capacitance(LOADS, [1.6, 1.7, 1.8, 1.9], 1.5)


# ---- writer ------------------------------------------------------------

def small_cell(shipped_cell):
    index_1, index_2 = [0.01, 0.1], [0.001, 0.01, 0.1]
    table = np.array([[0.1, 0.2, 0.3], [0.15, 0.25, 0.35]])
    tables = {name: table + number for number, name in enumerate(liberty.DELAY_TABLES)}
    timing = [liberty.TimingModel("A", "positive_unate", "", index_1, index_2, tables)]
    pins = [
        liberty.PinModel("A", "input", rise_capacitance=0.0061, fall_capacitance=0.0062),
        liberty.PinModel("X", "output", function="A", max_capacitance=0.5, timing=timing),
    ]
    return liberty.CellModel(shipped_cell.name, shipped_cell.area, shipped_cell.group.get_groups("pg_pin"), pins)


def test_written_library_reads_back(tmp_path):
    corner = kit.library_corner("tt_025C_1v80")
    library, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__buf_8"])
    path = liberty.write(tmp_path / "out.lib", library, corner, "made by a test",
                         [small_cell(cells["sky130_fd_sc_hd__buf_8"])])
    text = path.read_text()
    parsed = parse_liberty(text)
    assert str(parsed.args[0]).strip('"') == "rawcorner_sky130_fd_sc_hd__tt_025C_1v80"
    assert 'comment : "made by a test"' in text
    assert "del_1_2_3" in text

    cell = parsed.get_groups("cell")[0]
    pin = [group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == "X"][0]
    timing = pin.get_groups("timing")[0]
    index_1, index_2, values = shipped.table(timing.get_groups("fall_transition")[0])
    assert list(index_2) == [0.001, 0.01, 0.1]
    # fall_transition is the fourth table, offset by 3 in small_cell
    assert values[1][2] == pytest.approx(3.35)


def test_written_library_takes_corner_conditions(tmp_path):
    corner = kit.library_corner("ss_150C_1v60_cmax")
    library, cells = shipped.read("ss_100C_1v60", ["sky130_fd_sc_hd__buf_8"])
    path = liberty.write(tmp_path / "out.lib", library, corner, "c",
                         [small_cell(cells["sky130_fd_sc_hd__buf_8"])])
    conditions = parse_liberty(path.read_text()).get_groups("operating_conditions")[0]
    assert float(conditions["temperature"]) == 150.0
    assert float(conditions["voltage"]) == pytest.approx(1.6)


def two_input_cell(shipped_cell):
    # two grid shapes, so a template named with its sizes exchanged exists too
    wide, tall = ([0.01, 0.1], [0.001, 0.01, 0.1]), ([0.01, 0.1, 1.0], [0.001, 0.1])
    timing = []
    for related, sense, when, (index_1, index_2) in (
        ("A", "positive_unate", "!B", wide),
        ("A", "positive_unate", "", wide),
        ("B", "negative_unate", "", tall),
    ):
        base = np.arange(len(index_1) * len(index_2), dtype=float).reshape(len(index_1), len(index_2))
        tables = {name: base + number for number, name in enumerate(liberty.DELAY_TABLES)}
        timing.append(liberty.TimingModel(related, sense, when, index_1, index_2, tables))
    pins = [
        liberty.PinModel("A", "input", rise_capacitance=0.002, fall_capacitance=0.003),
        liberty.PinModel("B", "input", rise_capacitance=0.004, fall_capacitance=0.001),
        liberty.PinModel("X", "output", function="A&!B", max_capacitance=0.5, timing=timing),
    ]
    return liberty.CellModel(shipped_cell.name, shipped_cell.area, shipped_cell.group.get_groups("pg_pin"), pins)


def text_of(value):
    return None if value is None else str(value).strip('"')


def test_written_groups_match_models_and_templates(tmp_path):
    corner = kit.library_corner("tt_025C_1v80")
    library, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__buf_8"])
    cell = two_input_cell(cells["sky130_fd_sc_hd__buf_8"])
    path = liberty.write(tmp_path / "out.lib", library, corner, "c", [cell])
    parsed = parse_liberty(path.read_text())

    # template sizes by name
    sizes = {}
    for template in parsed.get_groups("lu_table_template"):
        counts = [len(re.findall(r"[0-9.]+", str(template[axis]))) if template[axis] is not None else 0
                  for axis in ("index_1", "index_2")]
        sizes[text_of(template.args[0])] = tuple(counts)

    pin = [group for group in parsed.get_groups("cell")[0].get_groups("pin") if text_of(group.args[0]) == "X"][0]
    groups = pin.get_groups("timing")
    models = cell.pins[2].timing
    assert len(groups) == len(models)
    for group, model in zip(groups, models):
        assert text_of(group["related_pin"]) == model.related
        assert text_of(group["timing_sense"]) == model.sense
        assert text_of(group["timing_type"]) == "combinational"
        assert text_of(group["when"]) == (model.when or None)
        for name in liberty.DELAY_TABLES:
            (table,) = group.get_groups(name)
            shape = (len(model.index_1), len(model.index_2))
            assert sizes[text_of(table.args[0])] == shape
            index_1, index_2, values = shipped.table(table)
            assert np.allclose(index_1, model.index_1) and np.allclose(index_2, model.index_2)
            assert values.shape == shape
            assert np.allclose(values, model.tables[name])


# ---- input capacitance -------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(0.002, 0.003), (0.003, 0.002), (0.0025, 0.0025)])
def test_input_capacitance_is_greater_of_rise_and_fall(tmp_path, rise, fall):
    corner = kit.library_corner("tt_025C_1v80")
    library, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__buf_8"])
    cell = small_cell(cells["sky130_fd_sc_hd__buf_8"])
    cell.pins[0].rise_capacitance, cell.pins[0].fall_capacitance = rise, fall
    path = liberty.write(tmp_path / "out.lib", library, corner, "c", [cell])
    pin = parse_liberty(path.read_text()).get_groups("cell")[0].get_groups("pin")[0]
    assert float(pin["capacitance"]) == pytest.approx(max(rise, fall))
    assert float(pin["rise_capacitance"]) == pytest.approx(rise)
    assert float(pin["fall_capacitance"]) == pytest.approx(fall)


def test_nan_table_fails(tmp_path):
    corner = kit.library_corner("tt_025C_1v80")
    library, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__buf_8"])
    cell = small_cell(cells["sky130_fd_sc_hd__buf_8"])
    cell.pins[1].timing[0].tables["cell_rise"][0][0] = float("nan")
    with pytest.raises(WriterError):
        liberty.write(tmp_path / "out.lib", library, corner, "c", [cell])


# ---- three-state output ------------------------------------------------

def three_state_cell(shipped_cell, capacitance=0.0095):
    index_1, index_2 = [0.01, 0.1], [0.0105, 0.02, 0.1]
    base = np.array([[0.1, 0.2, 0.3], [0.15, 0.25, 0.45]])
    data = {name: base + number for number, name in enumerate(DELAY_TABLES)}
    timing = [
        liberty.TimingModel("A", "positive_unate", "", index_1, index_2, data),
        liberty.TimingModel("TE_B", "negative_unate", "A", index_1, index_2,
                            {"cell_rise": base + 0.01, "rise_transition": base + 0.02}, "three_state_enable"),
        liberty.TimingModel("TE_B", "positive_unate", "A", index_1, index_2,
                            {"cell_fall": base + 0.03}, "three_state_disable"),
        liberty.TimingModel("TE_B", "positive_unate", "", index_1, index_2,
                            {"cell_rise": base + 0.04, "cell_fall": base + 0.03}, "three_state_disable"),
    ]
    pins = [
        liberty.PinModel("A", "input", rise_capacitance=0.0025, fall_capacitance=0.0024),
        liberty.PinModel("TE_B", "input", rise_capacitance=0.007, fall_capacitance=0.006),
        liberty.PinModel("Z", "output", function="(A)", max_capacitance=0.2, timing=timing,
                         three_state="(TE_B)", capacitance=capacitance),
    ]
    return liberty.CellModel(shipped_cell.name, shipped_cell.area, shipped_cell.group.get_groups("pg_pin"), pins)


DELAY_TABLES = liberty.DELAY_TABLES


def test_three_state_pin_is_written_with_its_groups(tmp_path):
    corner = kit.library_corner("tt_025C_1v80")
    library, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__ebufn_4"])
    path = liberty.write(tmp_path / "out.lib", library, corner, "c",
                         [three_state_cell(cells["sky130_fd_sc_hd__ebufn_4"])])
    cell = parse_liberty(path.read_text()).get_groups("cell")[0]
    pin = [group for group in cell.get_groups("pin") if text_of(group.args[0]) == "Z"][0]
    assert float(pin["capacitance"]) == pytest.approx(0.0095)
    assert text_of(pin["three_state"]) == "(TE_B)" and text_of(pin["function"]) == "(A)"
    assert pin["rise_capacitance"] is None

    groups = pin.get_groups("timing")
    kinds = [(text_of(group["timing_type"]), text_of(group["when"])) for group in groups]
    assert kinds == [("combinational", None), ("three_state_enable", "A"),
                     ("three_state_disable", "A"), ("three_state_disable", None)]
    enable = groups[1]
    assert [table.group_name for table in enable.groups] == ["cell_rise", "rise_transition"]

    # a disable group's transitions are scalar zeros beside each delay table, as the kit writes them
    disable = groups[3]
    names = [(table.group_name, text_of(table.args[0])) for table in disable.groups]
    assert names == [("cell_rise", "del_1_2_3"), ("cell_fall", "del_1_2_3"),
                     ("rise_transition", "scalar"), ("fall_transition", "scalar")]
    assert disable.get_groups("rise_transition")[0].get_array("values").tolist() == [[0.0]]
    _, _, values = shipped.table(disable.get_groups("cell_rise")[0])
    assert values[1][2] == pytest.approx(0.49)


def test_three_state_pin_without_capacitance_fails(tmp_path):
    corner = kit.library_corner("tt_025C_1v80")
    library, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__ebufn_4"])
    with pytest.raises(WriterError, match="no capacitance"):
        liberty.write(tmp_path / "out.lib", library, corner, "c",
                      [three_state_cell(cells["sky130_fd_sc_hd__ebufn_4"], capacitance=0.0)])


def test_group_with_missing_or_wrong_tables_fails(tmp_path):
    corner = kit.library_corner("tt_025C_1v80")
    library, cells = shipped.read("tt_025C_1v80", ["sky130_fd_sc_hd__ebufn_4"])
    cell = three_state_cell(cells["sky130_fd_sc_hd__ebufn_4"])
    del cell.pins[2].timing[0].tables["fall_transition"]
    with pytest.raises(WriterError, match="lacks"):
        liberty.write(tmp_path / "out.lib", library, corner, "c", [cell])

    cell = three_state_cell(cells["sky130_fd_sc_hd__ebufn_4"])
    cell.pins[2].timing[2].tables["fall_transition"] = np.ones((2, 3))
    with pytest.raises(WriterError, match="transition"):
        liberty.write(tmp_path / "out.lib", library, corner, "c", [cell])
