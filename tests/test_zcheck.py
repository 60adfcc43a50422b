# ----------------------------------------------------------------------
# test_zcheck.py  Z check: items, points, pass rule, own load
# ----------------------------------------------------------------------

import json
import re

import numpy as np
import pytest

from conftest import corner_netlist
from rawcorner import arcs, characterise, kit, shipped, zcheck

CELL = "sky130_fd_sc_hd__ebufn_4"
CORNER = "tt_025C_1v80"

LIBRARY = """library (zcheck_test) {
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 10.0;
    pin ("Z") {
      direction : "output";
      capacitance : 0.0097569;
      function : "(A)";
      three_state : "(TE_B)";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (del_1_2_2) {
          index_1 ("0.05, 0.15");
          index_2 ("0.011, 0.015");
          values ("0.10, 0.12", "0.13, 0.15");
        }
      }
    }
  }
}
"""


def item(name, text, table_ps=1003.0):
    return {"name": name, "status": "pass", "text": text, "table_ps": table_ps, "ngspice_ps": [table_ps]}


def write_report(folder, items):
    path = folder / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


def write_config(folder, library_text=LIBRARY):
    library = folder / "zcheck_test.lib"
    library.write_text(library_text)
    config = folder / "rawcorner.toml"
    config.write_text(f'[[corner]]\nname = "{CORNER}"\nlib = ["{library}"]\n')
    return config


# ---- item names and texts ----------------------------------------------

TEXT = "the table gives 1003 ps at slew 4597 ps (a straight ramp), load 6.546 fF; ngspice 1003 ps"


@pytest.mark.parametrize("name, text, expected", [
    ("sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/A-X/fall", TEXT,
     ("cell_fall", "A", "X", "", "", 4.597, 0.006546)),
    ("sky130_fd_sc_hd__buf_8/tt_025C_1v80/slew/A-X/rise/between", TEXT,
     ("rise_transition", "A", "X", "", "", 4.597, 0.006546)),
    ("sky130_fd_sc_hd__a2bb2o_1/tt_025C_1v80_cmax/delay/A1_N-X@!A2_N&!B1&!B2/fall", TEXT,
     ("cell_fall", "A1_N", "X", "!A2_N&!B1&!B2", "", 4.597, 0.006546)),
    ("sky130_fd_sc_hd__fa_1/tt_025C_1v80/slew/A-SUM~neg/fall",
     "the table gives 438.3 ps at slew 282.3 ps (a straight ramp), load 0.5 fF; ngspice 403.6 to 438.1 ps",
     ("fall_transition", "A", "SUM", "", "negative_unate", 0.2823, 0.0005)),
    (f"{CELL}/{CORNER}/slew/TE_B-Z@!A/fall/between",
     "the table gives 52.25 ps at slew 1288 ps (a straight ramp), load 15.23 fF, Z starting at 1.8 V; "
     "ngspice 71.19 ps (-26.6%, allowed 3.56 ps) from A=0 TE_B=1; if the entries around it are right, "
     "the index needs more points",
     ("fall_transition", "TE_B", "Z", "!A", "", 1.288, 0.01523)),
    (f"{CELL}/{CORNER}/delay/TE_B-Z~neg/rise",
     "the table gives 232.1 ps at slew 282.3 ps (a straight ramp), load 29.45 fF, Z starting at 0 V; "
     "ngspice 267.1 ps (-13.1%, allowed 13.4 ps) from A=1 TE_B=1",
     ("cell_rise", "TE_B", "Z", "", "negative_unate", 0.2823, 0.02945)),
])
def test_good_items_parse(name, text, expected):
    found = zcheck.parse_item(item(name, text))
    assert (found.table, found.related, found.output, found.when, found.sense) == expected[:5]
    assert found.slew == pytest.approx(expected[5])
    assert found.load == pytest.approx(expected[6])


@pytest.mark.parametrize("name, text", [
    (f"{CELL}/{CORNER}/delay/TE_B-Z/enable/rise", TEXT),
    (f"{CELL}/{CORNER}/delay/TE_B-Z@A~dis/rise", TEXT),
    (f"{CELL}/{CORNER}/delay/A-Z/rise", TEXT.replace("a straight ramp", "the kit's waveform")),
    (f"{CELL}/{CORNER}/slew/A-Z/fall", TEXT.replace("6.546 fF", "6.546 pF")),
    (f"{CELL}/{CORNER}/delay/TE_B-Z@A/rise", TEXT.replace("fF;", "fF, Z starting at 1.8 V;")),
    (f"{CELL}/{CORNER}/delay/TE_B-Z@!A/fall", TEXT.replace("fF;", "fF, Z starting at 0 V;")),
    (f"{CELL}/{CORNER}/delay/TE_B-Z@!A/fall", TEXT.replace("fF;", "fF, A starting at 1.8 V;")),
    (f"{CELL}/{CORNER}/delay/A-Z/fall", TEXT + " (-7.6%, allowed 10.1 ps)"),
])
def test_garbled_item_fails_by_name(name, text):
    with pytest.raises(zcheck.ZCheckError, match=re.escape(name)):
        zcheck.parse_item(item(name, text))


def test_missing_report_fails(tmp_path):
    with pytest.raises(zcheck.ZCheckError, match="no signoff report"):
        zcheck.read_items(tmp_path / "report.json")


def test_missing_section_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"liberty": {"items": []}}}))
    with pytest.raises(zcheck.ZCheckError, match="checks.arcs.items"):
        zcheck.read_items(path)


# ---- the command without ngspice ---------------------------------------

def test_garbled_item_of_a_three_state_cell_fails_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(zcheck, "check_outputs", lambda *arguments, **keywords: [])
    name = f"{CELL}/{CORNER}/delay/TE_B-Z/enable/rise"
    report = write_report(tmp_path, [item(name, TEXT)])
    result = zcheck.run(report, write_config(tmp_path), tmp_path / "build")
    assert not result.passed
    assert any(name in row.point and "not understood" in row.reason for row in result.failed)
    assert (tmp_path / "build" / "reports" / "zcheck.md").read_text().startswith("# ")


def test_cell_without_signoff_item_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(zcheck, "check_outputs", lambda *arguments, **keywords: [])
    report = write_report(tmp_path, [item("sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/A-X/fall", TEXT)])
    result = zcheck.run(report, write_config(tmp_path), tmp_path / "build")
    assert not result.passed
    assert any("no signoff delay or slew item" in row.reason for row in result.failed)


def test_library_without_three_state_cell_fails(tmp_path):
    report = write_report(tmp_path, [item("sky130_fd_sc_hd__buf_8/tt_025C_1v80/delay/A-X/fall", TEXT)])
    config = write_config(tmp_path, LIBRARY.replace('three_state : "(TE_B)";', ""))
    result = zcheck.run(report, config, tmp_path / "build")
    assert not result.passed and not result.checked
    assert "no three-state cell" in result.failed[0].reason


# ---- point choice ------------------------------------------------------

@pytest.mark.parametrize("index_1, index_2, expected", [
    ([0.01, 0.1, 0.5, 1.5], [0.01, 0.02, 0.05], (0.3, 0.015)),
    ([0.05, 0.15], [0.011, 0.015], (0.1, 0.013)),
    ([0.01, 0.1, 0.5, 1.5, 3.0], [0.01, 0.02, 0.05, 0.1, 0.2, 0.4], (0.3, 0.075)),
])
def test_centre_lies_off_the_grid_and_is_fixed(index_1, index_2, expected):
    first = zcheck.centre_point(index_1, index_2)
    assert first == pytest.approx(expected)
    assert first == zcheck.centre_point(index_1, index_2)
    assert first[0] not in index_1 and first[1] not in index_2
    assert index_1[0] < first[0] < index_1[-1] and index_2[0] < first[1] < index_2[-1]


def test_axis_of_one_point_has_no_centre():
    with pytest.raises(zcheck.ZCheckError):
        zcheck.centre_point([0.1], [0.01, 0.02])


def test_every_table_gets_a_centre(tmp_path):
    (output,) = zcheck.read_outputs(CORNER, write_config(tmp_path).parent / "zcheck_test.lib")
    points, problems = zcheck.plan_points(output, [])
    assert not problems
    assert [(point.table, point.source) for point in points] == [("cell_rise", "centre")]
    assert (points[0].slew, points[0].load) == pytest.approx((0.1, 0.013))


# ---- pass and miss -----------------------------------------------------

@pytest.mark.parametrize("table_ps, ngspice_ps, passes", [
    (105.01, 100.0, False),     # just past 5%
    (94.99, 100.0, False),
    (104.99, 100.0, True),      # just inside 5%
    (22.01, 20.0, False),       # just past 2 ps, where 5% is 1 ps
    (17.99, 20.0, False),
    (21.99, 20.0, True),        # just inside 2 ps
])
def test_pass_rule(table_ps, ngspice_ps, passes):
    assert zcheck.within_limit(table_ps, ngspice_ps) is passes


def point_on(table_ns, signoff_ps=None):
    group = zcheck.Group("TE_B", "negative_unate", arcs.ENABLE, "",
                         {"cell_rise": ([0.05, 0.15], [0.011, 0.015], np.full((2, 2), table_ns))})
    output = zcheck.Output(CORNER, CELL, "Z", "TE_B", 0.0097569, [group])
    source = "centre" if signoff_ps is None else f"{CELL}/{CORNER}/delay/TE_B-Z/rise"
    return zcheck.Point(output, group, "cell_rise", 0.1, 0.013, source, signoff_ps)


@pytest.mark.parametrize("table_ns, passes", [(0.150, True), (0.100, False)])
def test_group_takes_the_worst_arc_in_either_order(table_ns, passes):
    # the A=0 state gives no cell_rise and takes no part
    states = [{"cell_rise": 100.0}, {"cell_rise": 150.0}, {"cell_fall": 400.0}]
    for order in (states, states[::-1]):
        row = zcheck.evaluate(point_on(table_ns), order)
        assert row.ngspice_ps == pytest.approx(150.0)
        assert row.passed is passes


def test_lookup_off_signoff_figure_fails_the_item():
    assert zcheck.evaluate(point_on(0.150, signoff_ps=150.5), [{"cell_rise": 150.0}]).passed
    row = zcheck.evaluate(point_on(0.150, signoff_ps=160.0), [{"cell_rise": 150.0}])
    assert not row.passed and "signoff" in row.reason


def test_group_without_the_table_fails():
    row = zcheck.evaluate(point_on(0.150), [{"cell_fall": 150.0}])
    assert not row.passed and row.ngspice_ps is None


# ---- the load index holds Z's own capacitance --------------------------

@pytest.mark.slow
def test_table_at_whole_index_load_misses(extraction, tmp_path):
    build, netlist = corner_netlist(extraction, tmp_path, CORNER, CELL)
    corner = kit.library_corner(CORNER)
    _, cells = shipped.read(corner.device, [CELL])
    plan = characterise.plan_cell(cells[CELL], netlist)
    own, _ = characterise.output_capacitance(plan, "Z", corner, build)
    own_pf = own * 1e12

    # 2 x 2 grid around 100 ps and 3 fF of external load
    index_1 = [0.05, 0.15]
    index_2 = [own_pf + 0.001, own_pf + 0.005]
    (arc,) = [arc for arc in plan.arcs if arc.related == "A"]
    verdicts = {}
    for meaning, self_load in (("own load taken off", own), ("whole index as load", 0.0)):
        job = characterise.plan_job(plan, arc, corner, characterise.grid_points(index_1, index_2), build,
                                    self_load=self_load)
        _, values, _, _ = characterise.run_job(job)
        tables = {name: (index_1, index_2, series.reshape(2, 2) * 1e9) for name, series in values.items()}
        group = zcheck.Group("A", arc.sense, arcs.COMBINATIONAL, "", tables)
        output = zcheck.Output(CORNER, CELL, "Z", "TE_B", own_pf, [group])
        rows = zcheck.check_outputs([output], [], build, workers=2)
        assert sorted(row.table for row in rows) == sorted(zcheck.TABLES)
        assert all(row.point.startswith("centre") for row in rows)
        verdicts[meaning] = [row.passed for row in rows]

    assert all(verdicts["own load taken off"])
    assert not all(verdicts["whole index as load"])
