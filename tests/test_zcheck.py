# ----------------------------------------------------------------------
# test_zcheck.py  Z check: items, points, pass rule, own load
# ----------------------------------------------------------------------

import ast
import json
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import JOBS, corner_netlist, worker_cpus
from rawcorner import arcs, characterise, kit, raw, shipped
from rawcorner.checks import kernel, table, zcheck
from rawcorner.extract import extract_cells

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "zcheck"
CMAX = "tt_025C_1v80_cmax"
CMAX_LIBRARY = ROOT / "lib" / f"rawcorner_sky130_fd_sc_hd__{CMAX}.lib"
CMAX_ITEMS = ROOT / "tests" / "fixtures" / "signoff_ebufn_4_cmax_items.json"

CELL = "sky130_fd_sc_hd__ebufn_4"
CORNER = "tt_025C_1v80"

LIBRARY = """library (zcheck_test) {
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_derate_from_library : 1.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  cell ("sky130_fd_sc_hd__ebufn_4") {
    area : 10.0;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
    }
    pin ("A") {
      direction : "input";
    }
    pin ("TE_B") {
      direction : "input";
    }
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


def header_thresholds(text=LIBRARY):
    return table.read_thresholds(parse_liberty(text), "test library")


def ebufn_output(groups, capacitance=0.0097569, netlist=None, thresholds=None):
    return zcheck.Output(CORNER, CELL, "Z", "TE_B", capacitance, groups, "(A)", "(TE_B)", ("A", "TE_B"),
                         ("VPB", "VPWR"), thresholds or header_thresholds(), netlist)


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
    config.write_text(f'[[corner]]\nname = "{CORNER}"\nlib = ["{library}"]\n\n'
                      f'[library]\nnetlist = "{folder}/{{corner}}/{{cell}}.spice"\n')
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

@pytest.fixture(scope="module")
def ebufn_extraction(tmp_path_factory):
    # ebufn_4 alone: a planted fault's run of one test need not extract all six cells
    folder = tmp_path_factory.mktemp("extract_ebufn_4")
    extract_cells([CELL], folder, jobs=JOBS)
    return {"folder": folder}


def nominal_plan(extraction, folder):
    """ebufn_4's nominal netlist, its characteriser plan and Z's own capacitance in farads."""
    build, netlist = corner_netlist(extraction, folder, CORNER, CELL)
    corner = kit.library_corner(CORNER)
    _, cells = shipped.read(corner.device, [CELL])
    plan = characterise.plan_cell(cells[CELL], netlist)
    own, _ = characterise.output_capacitance(plan, "Z", corner, build)
    return build, netlist, corner, plan, own


@pytest.mark.slow
def test_table_at_whole_index_load_misses(ebufn_extraction, tmp_path):
    build, netlist, corner, plan, own = nominal_plan(ebufn_extraction, tmp_path)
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
        output = ebufn_output([group], own_pf, netlist)
        rows = zcheck.check_outputs([output], [], build, workers=worker_cpus())
        assert sorted(row.table for row in rows) == sorted(zcheck.TABLES)
        assert all(row.point.startswith("centre") for row in rows)
        verdicts[meaning] = [row.passed for row in rows]

    assert all(verdicts["own load taken off"])
    assert not all(verdicts["whole index as load"])


# ---- independence from the characteriser ---------------------------------

CHECKS = ROOT / "src" / "rawcorner" / "checks"

# whole modules, or single names where only those may be used
SHARED = {
    "rawcorner.raw", "rawcorner.kit",
    "rawcorner.arcs.Function", "rawcorner.arcs.COMBINATIONAL", "rawcorner.arcs.ENABLE", "rawcorner.arcs.DISABLE",
    "rawcorner.liberty.DELAY_TABLES",
}
WHOLE = {"rawcorner.raw", "rawcorner.kit"}


def project_imports(source, module):
    """Every project module or name outside checks/ that the source imports, relative imports resolved."""
    package = module.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
            names = [f"{base}.{alias.name}" for alias in node.names]
        else:
            continue
        for name in names:
            if not (name == "rawcorner" or name.startswith("rawcorner.")) or name.startswith("rawcorner.checks"):
                continue
            whole = next((shared for shared in WHOLE if name == shared or name.startswith(shared + ".")), None)
            found.add(whole or name)
    return found


def test_imports_no_deck_builder_or_measurement_of_the_characteriser():
    modules = sorted(CHECKS.rglob("*.py"))
    assert {path.name for path in modules} >= {"__init__.py", "kernel.py", "table.py", "zcheck.py"}
    found = set()
    for path in modules:
        name = ".".join(("rawcorner", *path.relative_to(CHECKS.parent).with_suffix("").parts))
        found |= project_imports(path.read_text(), name)
    assert found == SHARED


@pytest.mark.parametrize("source", [
    "from ..spice import run_deck",
    "from .. import measure",
    "from rawcorner import characterise",
    "import rawcorner.grids",
    "from ..arcs import three_state_arcs",
    "from .. import arcs",
    "from ..liberty import write",
    "from ..library import write_library as write",
    "import rawcorner",
])
def test_import_outside_the_shared_readers_is_found(source):
    found = project_imports(source, "rawcorner.checks.zcheck")
    assert found and not found <= SHARED


def test_disable_definition_matches_the_characteriser():
    # the definition of the arc is shared, the code that builds and measures it is not
    assert zcheck.PULL_OHMS == characterise.PULL_OHMS
    assert zcheck.DISABLE_SHARE == characterise.DISABLE_SHARE
    assert zcheck.DRIVEN_SHARE == characterise.DRIVEN_SHARE


# ---- signoff's own items -----------------------------------------------

def cmax_items():
    entries = zcheck.read_items(CMAX_ITEMS)
    return [zcheck.parse_item(entry) for entry in entries if zcheck.is_timing_item(entry)]


def test_real_signoff_items_land_on_their_groups_and_tables():
    items = cmax_items()
    (output,) = zcheck.read_outputs(CMAX, CMAX_LIBRARY)
    points, problems = zcheck.plan_points(output, items)
    assert not problems
    from_items = [point for point in points if point.source != "centre"]
    assert len(from_items) == len(items) == 24
    for point, found in zip(from_items, items):
        index_1, index_2, values = point.group.tables[point.table]
        lookup_ps = table.lookup(index_1, index_2, values, point.slew, point.load) * 1e3
        assert zcheck.agrees_with_signoff(lookup_ps, found.table_ps), found.name
        if not found.name.endswith("/between"):
            assert point.slew in index_1 and point.load in index_2, found.name
        assert point.group.when == found.when and point.table == found.table


def test_item_of_a_state_without_its_table_is_a_problem_row():
    (output,) = zcheck.read_outputs(CMAX, CMAX_LIBRARY)
    name = f"{CELL}/{CMAX}/delay/TE_B-Z@A/fall"
    wrong = zcheck.parse_item(item(name, TEXT))
    _, problems = zcheck.plan_points(output, [wrong])
    assert [row.point for row in problems] == [name]
    assert "no three_state_enable groups" in problems[0].reason


def test_item_at_a_load_within_the_own_capacitance_is_a_problem_row():
    (output,) = zcheck.read_outputs(CMAX, CMAX_LIBRARY)
    found = next(entry for entry in cmax_items() if entry.name.endswith("/delay/A-Z/fall"))
    inside = zcheck.Item(**{**found.__dict__, "load": output.capacitance})
    points, problems = zcheck.plan_points(output, [inside])
    assert len(problems) == 1 and "not above Z's own" in problems[0].reason
    assert all(point.source == "centre" for point in points)


def test_missing_netlist_fails_every_point_and_keeps_the_report(tmp_path):
    config = tmp_path / "rawcorner.toml"
    config.write_text(f'[[corner]]\nname = "{CMAX}"\nlib = ["{CMAX_LIBRARY}"]\n\n'
                      f'[library]\nnetlist = "{tmp_path}/none/{{corner}}/{{cell}}.spice"\n')
    result = zcheck.run(CMAX_ITEMS, config, tmp_path / "build")
    assert not result.passed and not result.checked
    assert len(result.failed) == 24 + 16
    assert all("none" in row.reason for row in result.failed)
    assert "FAIL" in result.path.read_text()


def test_configuration_without_netlist_pattern_fails(tmp_path):
    config = tmp_path / "rawcorner.toml"
    config.write_text(f'[[corner]]\nname = "{CMAX}"\nlib = ["{CMAX_LIBRARY}"]\n')
    with pytest.raises(zcheck.ZCheckError, match="netlist pattern"):
        zcheck.read_config(config)


# ---- limits just past --------------------------------------------------

@pytest.mark.parametrize("lookup_ps, signoff_ps, agrees", [
    (201.99, 200.0, True),      # 1% of 200 ps is 2 ps
    (202.01, 200.0, False),
    (198.01, 200.0, True),
    (197.99, 200.0, False),
    (50.99, 50.0, True),        # 1 ps, where 1% is 0.5 ps
    (51.01, 50.0, False),
    (49.01, 50.0, True),
    (48.99, 50.0, False),
])
def test_signoff_lookup_limit(lookup_ps, signoff_ps, agrees):
    assert zcheck.agrees_with_signoff(lookup_ps, signoff_ps) is agrees


@pytest.mark.parametrize("printed, snapped", [
    (0.2295, 0.229493),         # 4 significant digits of the last load
    (0.2296, 0.229493),         # 1.07e-4 off, within 5e-4 of the index
    (0.22962, 0.22962),         # 1.27e-4 off, just past it
    (0.01, 0.01),
    (0.5586, 0.5586),           # between grid points
])
def test_item_point_snaps_back_to_its_index(printed, snapped):
    axis = [0.0057039, 0.05, 0.229493]
    if printed == 0.01:
        axis = [0.01, 0.5]
    assert zcheck.snap(printed, axis) == pytest.approx(snapped, rel=1e-12)


# ---- side states and edges ---------------------------------------------

def runs_of(group):
    return sorted((run.state, run.input_rising, run.output_rising, run.tables)
                  for run in zcheck.group_runs(ebufn_output([group]), group))


def test_data_group_runs_both_edges_with_the_driver_on():
    group = zcheck.Group("A", "positive_unate", arcs.COMBINATIONAL, "", {})
    assert runs_of(group) == [
        ((("TE_B", False),), False, False, ("cell_fall", "fall_transition")),
        ((("TE_B", False),), True, True, ("cell_rise", "rise_transition")),
    ]


def test_enable_groups_run_the_enabling_edge_per_state():
    with_a = zcheck.Group("TE_B", "negative_unate", arcs.ENABLE, "A", {})
    without_a = zcheck.Group("TE_B", "negative_unate", arcs.ENABLE, "!A", {})
    either = zcheck.Group("TE_B", "negative_unate", arcs.ENABLE, "", {})
    assert runs_of(with_a) == [((("A", True),), False, True, ("cell_rise", "rise_transition"))]
    assert runs_of(without_a) == [((("A", False),), False, False, ("cell_fall", "fall_transition"))]
    assert runs_of(either) == sorted(runs_of(with_a) + runs_of(without_a))


def test_disable_groups_run_the_releasing_edge_toward_the_other_rail():
    # 0 to Z is cell_rise: Z driven low, pulled up after release
    assert runs_of(zcheck.Group("TE_B", "positive_unate", arcs.DISABLE, "!A", {})) == [
        ((("A", False),), True, True, ("cell_rise",))]
    assert runs_of(zcheck.Group("TE_B", "positive_unate", arcs.DISABLE, "A", {})) == [
        ((("A", True),), True, False, ("cell_fall",))]


def test_data_group_of_the_wrong_sense_has_no_run():
    with pytest.raises(zcheck.ZCheckError, match="no side state"):
        zcheck.group_runs(ebufn_output([]), zcheck.Group("A", "negative_unate", arcs.COMBINATIONAL, "", {}))


# ---- decks -------------------------------------------------------------

def write_subckt(folder):
    netlist = folder / "cell.spice"
    netlist.write_text(f".subckt {CELL} A TE_B VGND VNB VPB VPWR Z\n.ends\n")
    return netlist


def test_deck_presets_an_enabled_output_and_takes_the_own_capacitance_off(tmp_path):
    output = ebufn_output([], netlist=write_subckt(tmp_path))
    run = zcheck.Run(CORNER, CELL, "Z", "TE_B", arcs.ENABLE, (("A", True),), False, True)
    deck = zcheck.build_deck(output, run, [(0.3, 0.0197569), (1.5, 0.1097569)])
    assert "set num_threads=1" in deck.text
    assert ".ic v(Z)=0" in deck.text and "rpull" not in deck.text
    assert "vheld_A A 0 1.8" in deck.text
    assert "vsupply_VPWR VPWR 0 1.8" in deck.text and "vsupply_VGND VGND 0 0" in deck.text
    loads = [float(value) for value in re.findall(r"alter cext = (\S+)", deck.text)]
    assert loads == pytest.approx([10e-15, 100e-15], rel=1e-5, abs=0)

    # a 0.3 ns slew between 20% and 80% is a 0.5 ns ramp from 1.8 V down
    ramps = re.findall(r"alter @vedge\[pwl\] = \[ 0 1.8 1e-10 1.8 (\S+) 0 \]", deck.text)
    assert [float(value) for value in ramps] == pytest.approx([0.6e-9, 2.6e-9])


def test_input_ramp_takes_trip_points_and_derate_from_the_header(tmp_path):
    header = (LIBRARY.replace("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.5")
              .replace("slew_upper_threshold_pct_rise : 80.0", "slew_upper_threshold_pct_rise : 90.0"))
    output = ebufn_output([], netlist=write_subckt(tmp_path), thresholds=header_thresholds(header))
    run = zcheck.Run(CORNER, CELL, "Z", "A", arcs.COMBINATIONAL, (("TE_B", False),), True, True)
    deck = zcheck.build_deck(output, run, [(0.3, 0.0197569)])

    # 0.3 ns x 0.5 / (0.9 - 0.2) is a full swing of 0.214286 ns from 0.1 ns on
    assert "vedge A 0 pwl(0 0 1e-10 0 3.14286e-10 1.8)" in deck.text
    assert "alter @vedge[pwl] = [ 0 0 1e-10 0 3.14286e-10 1.8 ]" in deck.text


def test_time_step_of_the_fastest_slew():
    run = zcheck.Run(CORNER, CELL, "Z", "A", arcs.COMBINATIONAL, (("TE_B", False),), True, True)
    shape = zcheck.window(ebufn_output([]), run, (0.01, 0.0197569))

    # 0.01 ns over 0.6 is a 16.6667 ps ramp, a twentieth of it 0.833333 ps
    assert shape.ramp == 1.66667e-11
    assert shape.step == 8.33333e-13


def test_deck_pulls_a_released_output_to_the_other_rail(tmp_path):
    output = ebufn_output([], netlist=write_subckt(tmp_path))
    run = zcheck.Run(CORNER, CELL, "Z", "TE_B", arcs.DISABLE, (("A", False),), True, True)
    deck = zcheck.build_deck(output, run, [(0.3, 0.0197569)])
    assert "rpull Z pull 25000" in deck.text and "vpull pull 0 1.8" in deck.text
    assert ".ic" not in deck.text


def test_deck_of_an_output_without_netlist_fails():
    (output,) = zcheck.read_outputs(CMAX, CMAX_LIBRARY)
    run = zcheck.Run(CMAX, CELL, "Z", "A", arcs.COMBINATIONAL, (("TE_B", False),), True, True)
    with pytest.raises(zcheck.ZCheckError, match="no netlist"):
        zcheck.build_deck(output, run, [(0.3, 0.05)])


def test_deck_at_a_load_within_the_own_capacitance_fails(tmp_path):
    output = ebufn_output([], netlist=write_subckt(tmp_path))
    run = zcheck.Run(CORNER, CELL, "Z", "A", arcs.COMBINATIONAL, (("TE_B", False),), True, True)
    with pytest.raises(zcheck.ZCheckError, match="not above"):
        zcheck.build_deck(output, run, [(0.3, 0.0097569)])


@pytest.mark.slow
def test_deck_whose_alter_fails_names_the_run(tmp_path):
    deck = zcheck.Deck("failed_alter", (CASES / "failed_alter.sp").read_text(), [(0.1, 0.01), (0.1, 0.02)],
                       [zcheck.Window(0.1e-9, 10e-12, 3e-9)] * 2)
    with pytest.raises(kernel.CheckError, match="failed_alter, run 1: ngspice reports"):
        zcheck.simulate(deck, tmp_path)


@pytest.mark.slow
def test_deck_with_a_plot_missing_fails(tmp_path):
    deck = zcheck.Deck("one_plot", (CASES / "one_plot.sp").read_text(), [(0.1, 0.01), (0.1, 0.02)],
                       [zcheck.Window(0.1e-9, 10e-12, 3e-9)] * 2)
    with pytest.raises(kernel.CheckError, match="1 plots for 2 runs"):
        zcheck.simulate(deck, tmp_path)


@pytest.mark.slow
def test_plot_short_of_its_stop_time_fails(tmp_path):
    deck = zcheck.Deck("one_plot", (CASES / "one_plot.sp").read_text(), [(0.1, 0.01)],
                       [zcheck.Window(0.1e-9, 10e-12, 4e-9)])
    with pytest.raises(kernel.CheckError, match="ends before"):
        zcheck.simulate(deck, tmp_path)


# ---- measurement -------------------------------------------------------

def plot_of(time, edge, response, related="te_b"):
    data = {"time": np.asarray(time), f"v({related})": np.asarray(edge), "v(z)": np.asarray(response)}
    return raw.Plot("test", "Transient Analysis", "real", list(data), ["s", "V", "V"], data)


TIME = np.linspace(0.0, 1e-9, 2001)
# TE_B falls from 0.1 to 0.2 ns, 50% at 0.15 ns
FALLING = np.interp(TIME, [0.0, 0.1e-9, 0.2e-9, 1e-9], [1.8, 1.8, 0.0, 0.0])
# Z rises from 0.3 to 0.5 ns: 50% at 0.4 ns, 20% at 0.34 ns, 80% at 0.46 ns
RISING_Z = np.interp(TIME, [0.0, 0.3e-9, 0.5e-9, 1e-9], [0.0, 0.0, 1.8, 1.8])
ENABLE_RUN = zcheck.Run(CORNER, CELL, "Z", "TE_B", arcs.ENABLE, (("A", True),), False, True)


def test_enable_edge_delay_and_transition_by_hand():
    found = zcheck.measure_run(ebufn_output([]), ENABLE_RUN, plot_of(TIME, FALLING, RISING_Z))
    assert found["cell_rise"] == pytest.approx(0.25e-9, abs=1e-15)
    assert found["rise_transition"] == pytest.approx(0.12e-9, abs=1e-15)


def test_trip_points_and_derate_come_from_the_header():
    header = (LIBRARY.replace("output_threshold_pct_rise : 50.0", "output_threshold_pct_rise : 40.0")
              .replace("slew_derate_from_library : 1.0", "slew_derate_from_library : 0.5")
              .replace("slew_upper_threshold_pct_rise : 80.0", "slew_upper_threshold_pct_rise : 90.0"))
    output = ebufn_output([], thresholds=header_thresholds(header))
    found = zcheck.measure_run(output, ENABLE_RUN, plot_of(TIME, FALLING, RISING_Z))
    # 40% at 0.38 ns; 20% to 90% takes 0.14 ns, over the derate of 0.5
    assert found["cell_rise"] == pytest.approx(0.23e-9, abs=1e-15)
    assert found["rise_transition"] == pytest.approx(0.28e-9, abs=1e-15)


def test_enabled_output_not_at_its_old_level_fails():
    response = np.interp(TIME, [0.0, 0.3e-9, 0.5e-9, 1e-9], [0.9, 0.9, 1.8, 1.8])
    with pytest.raises(zcheck.ZCheckError, match="not at its old level"):
        zcheck.measure_run(ebufn_output([]), ENABLE_RUN, plot_of(TIME, FALLING, response))


@pytest.mark.parametrize("share, passes", [(0.019, True), (0.021, False)])
def test_settled_share_at_the_edge_start_and_at_the_end(share, passes):
    off = share * 1.8
    late = np.interp(TIME, [0.0, 0.3e-9, 0.5e-9, 1e-9], [0.0, 0.0, 1.8 - off, 1.8 - off])
    early = np.interp(TIME, [0.0, 0.3e-9, 0.5e-9, 1e-9], [off, off, 1.8, 1.8])
    for response, message in ((late, "not settled at 1.8 V by the end"), (early, "not at its old level 0 V")):
        plot = plot_of(TIME, FALLING, response)
        if passes:
            assert set(zcheck.measure_run(ebufn_output([]), ENABLE_RUN, plot)) == {"cell_rise", "rise_transition"}
        else:
            with pytest.raises(zcheck.ZCheckError, match=message):
                zcheck.measure_run(ebufn_output([]), ENABLE_RUN, plot)


def test_output_not_settled_by_the_end_fails():
    response = np.interp(TIME, [0.0, 0.3e-9, 1e-9], [0.0, 0.0, 1.7])
    with pytest.raises(zcheck.ZCheckError, match="not settled"):
        zcheck.measure_run(ebufn_output([]), ENABLE_RUN, plot_of(TIME, FALLING, response))


def test_disable_delay_runs_to_a_tenth_of_the_swing_from_the_driven_level():
    rising = np.interp(TIME, [0.0, 0.1e-9, 0.2e-9, 1e-9], [0.0, 0.0, 1.8, 1.8])
    # driven at 1.75 V, released at 0.3 ns and pulled down at 1.8 V/ns: 1.57 V at 0.4 ns
    response = np.interp(TIME, [0.0, 0.3e-9, 1e-9], [1.75, 1.75, 0.49])
    run = zcheck.Run(CORNER, CELL, "Z", "TE_B", arcs.DISABLE, (("A", True),), True, False)
    found = zcheck.measure_run(ebufn_output([]), run, plot_of(TIME, rising, response))
    assert found == {"cell_fall": pytest.approx(0.25e-9, abs=1e-15)}

    far = np.interp(TIME, [0.0, 0.3e-9, 1e-9], [1.6, 1.6, 0.4])
    with pytest.raises(zcheck.ZCheckError, match="driven level"):
        zcheck.measure_run(ebufn_output([]), run, plot_of(TIME, rising, far))


def test_missing_vector_fails_the_point_by_name():
    plot = plot_of(TIME, FALLING, RISING_Z, related="a")
    with pytest.raises(KeyError, match="TE_B"):
        zcheck.measure_run(ebufn_output([]), ENABLE_RUN, plot)


@pytest.mark.parametrize("attribute, value, message", [
    ("nom_voltage : 1.8;", "", "nom_voltage"),
    ("slew_lower_threshold_pct_fall : 20.0;", "slew_lower_threshold_pct_fall : 85.0;", "not below"),
    ("input_threshold_pct_rise : 50.0;", "input_threshold_pct_rise : 150.0;", "outside"),
    ("slew_lower_threshold_pct_rise : 20.0;", "slew_lower_threshold_pct_rise : 0.0;", "outside"),
    ("output_threshold_pct_fall : 50.0;", "output_threshold_pct_fall : 0.0;", "outside"),
    ("slew_derate_from_library : 1.0;", 'slew_derate_from_library : "one";', "slew_derate"),
])
def test_garbled_header_fails(attribute, value, message):
    with pytest.raises(kernel.CheckError, match=message):
        header_thresholds(LIBRARY.replace(attribute, value))


# ---- the own decks against the characteriser's tables --------------------

@pytest.mark.slow
def test_own_decks_agree_with_the_characteriser_on_three_state_edges(ebufn_extraction, tmp_path):
    build, netlist, corner, plan, own = nominal_plan(ebufn_extraction, tmp_path)
    own_pf = own * 1e12

    # the fastest and the slowest tt slew, 5 and 50 fF of external load
    index_1 = [0.01, 1.5]
    index_2 = [own_pf + 0.005, own_pf + 0.05]
    states = [arc for arc in plan.arcs if arc.timing_type != arcs.COMBINATIONAL]
    jobs = [characterise.plan_job(plan, arc, corner, characterise.grid_points(index_1, index_2), build,
                                  self_load=own) for arc in states]
    groups = []
    for job, values, _, _ in characterise.run_jobs(jobs, workers=worker_cpus()):
        tables = {name: (index_1, index_2, series.reshape(2, 2) * 1e9) for name, series in values.items()}
        groups.append(zcheck.Group(job.arc.related, job.arc.sense, job.arc.timing_type, job.arc.when, tables))
    output = ebufn_output(groups, own_pf, netlist)

    points = [zcheck.Point(output, group, table, slew, load, "grid point")
              for group in groups for table in group.tables for slew in index_1 for load in index_2]
    rows = zcheck.check_points(points, [output], build, workers=worker_cpus())
    assert len(rows) == 4 * 4 * 2 - 2 * 4          # disable groups give no transition table
    misses = [f"{row.group} {row.table} {row.point}: {row.table_ps} against {row.ngspice_ps} ps"
              for row in rows if not row.passed]
    assert not misses


# ---- the same on the committed extraction, slowest slew only ------------

FIXTURES = ROOT / "tests" / "fixtures" / "extract"


# Z's own capacitance is read from the committed cmax library, so no output
# charge deck runs. One enable and one disable arc keep the test to four
# ngspice runs, and only the slowest slew is checked because an input ramp of
# the wrong length moves the tables most there.
@pytest.mark.slow
def test_own_decks_agree_on_one_enable_and_one_disable_at_the_slowest_slew(tmp_path):
    (written,) = zcheck.read_outputs(CMAX, CMAX_LIBRARY)
    own_pf = written.capacitance
    build, netlist = corner_netlist({"folder": FIXTURES}, tmp_path, CMAX, CELL)
    corner = kit.library_corner(CMAX)
    _, cells = shipped.read(corner.device, [CELL])
    plan = characterise.plan_cell(cells[CELL], netlist)

    index_1 = [0.01, 1.5]
    index_2 = [own_pf + 0.005, own_pf + 0.05]
    chosen = [arc for arc in plan.arcs if arc.timing_type in (arcs.ENABLE, arcs.DISABLE) and arc.when == "A"]
    assert sorted(arc.timing_type for arc in chosen) == [arcs.DISABLE, arcs.ENABLE]
    jobs = [characterise.plan_job(plan, arc, corner, characterise.grid_points(index_1, index_2), build,
                                  self_load=own_pf * 1e-12) for arc in chosen]
    groups = []
    for job, values, _, _ in characterise.run_jobs(jobs, workers=1):
        tables = {name: (index_1, index_2, series.reshape(2, 2) * 1e9) for name, series in values.items()}
        groups.append(zcheck.Group(job.arc.related, job.arc.sense, job.arc.timing_type, job.arc.when, tables))
    output = replace(written, groups=groups, netlist=netlist)

    points = [zcheck.Point(output, group, table, index_1[-1], index_2[0], "grid point")
              for group in groups for table in group.tables]
    rows = zcheck.check_points(points, [output], build, workers=1)
    assert len(rows) == 2 + 1                       # the disable group gives no transition table
    misses = [f"{row.group} {row.table} {row.point}: {row.table_ps} against {row.ngspice_ps} ps"
              for row in rows if not row.passed]
    assert not misses
