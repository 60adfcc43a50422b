# ----------------------------------------------------------------------
# test_netlists.py  Corner netlists, headers and RC tables
# ----------------------------------------------------------------------

import csv
import math
import os
import shutil
import tomllib
from pathlib import Path

import pytest

from rawcorner import efd, kit, netlists, scaling, tech, wires
from rawcorner.classes import CLASSES, CLASS_NAMES, read_parts
from rawcorner.ext import read_ext
from rawcorner.netlists import NetlistError, rc_rows, scaled_layers, write_corner, write_rc
from rawcorner.pending import rows as pending_rows

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rawcorner.limits.toml"
CORNER_FILE = ROOT / "corners" / "interconnect.toml"
CASES = Path(__file__).parent / "cases" / "wires"
FIXTURES = Path(__file__).parent / "fixtures" / "extract"

# the pending list and the result file of the run rawcorner wires, which leave met1 out at 12.0%
PENDING = pending_rows((ROOT / "signoff" / "pending").read_text())
STUDY = CASES / "study.toml"
MET1_ROW = "own:layer:met1"
RENAMED = [("own:layer:m1" if key == MET1_ROW else key, reason) for key, reason in PENDING]
WITHOUT_MET1 = [(key, reason) for key, reason in PENDING if key != MET1_ROW]

CELL = "sky130_fd_sc_hd__buf_8"
FIXTURE_CELL = "sky130_fd_sc_hd__a2bb2o_1"

# every folder under tests/fixtures/extract; ebufn_4 serves the Z check's tests
FIXTURE_CELLS = [FIXTURE_CELL, "sky130_fd_sc_hd__ebufn_4"]

# tops of the lower conductors that never move, um
FIXED_TOPS = {"substrate": 0.0, "diffusion": 0.3262, "poly": 0.5062}


def locked_corners():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def interconnect_of(name):
    for suffix in kit.INTERCONNECT_SUFFIXES:
        if name.endswith(f"_{suffix}"):
            return suffix
    return "nominal"


def place_result(build, source=STUDY):
    (build / "wires").mkdir(parents=True, exist_ok=True)
    target = build / "wires" / wires.RESULT_NAME
    shutil.copyfile(source, target)
    return target


def write_study(build, medians):
    """A result file of given piece counts and medians |EFD/Magic - 1|, by the study's own writer."""
    (build / "wires").mkdir(parents=True, exist_ok=True)
    summaries = {layer: wires.LayerResult(layer=layer, count=count, median_abs=median)
                 for layer, (count, median) in medians.items()}
    return wires.write_result(summaries, build / "wires", "test", kit.CELLS)


# li1 as the run measured it and met1 exactly at the gate, so that both are scaled
BOTH_PASS = {"li1": (75, 0.08733522140463013), "met1": (19, wires.GATE)}


def make_build(folder, extraction):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract").symlink_to(extraction["folder"], target_is_directory=True)
    place_result(folder)
    return folder


def module_ratios(build, cell, result):
    """k of every part as write_corner computes it for one cell."""
    layer_tech = tech.read_tech()
    nominal = scaling.corner_geometry(layer_tech, scaling.read_corners()["nominal"])
    permittivities = {layer: layer_tech.wire(layer).permittivity for layer in scaling.LAYERS}
    folder = build / "extract" / cell
    parts = read_parts(folder / "parts.csv")
    wiring = scaling.net_wiring(read_ext(folder / f"{cell}.ext"), layer_tech)
    return parts, scaling.ratios_for(parts, wiring, permittivities, nominal, result.geometry, result.claimed)


def split_netlist(written, nominal):
    """Header lines and body of a corner netlist, by the nominal netlist's length."""
    lines = written.split("\n")
    count = len(lines) - len(nominal.split("\n"))
    return lines[:count], lines[count:]


@pytest.fixture(scope="module")
def corners(extraction, tmp_path_factory):
    build = make_build(tmp_path_factory.mktemp("corners") / "build", extraction)
    results = {name: write_corner(name, kit.CELLS, build, PENDING) for name in locked_corners()}
    return {"build": build, "results": results}


# ---- nominal -----------------------------------------------------------

@pytest.mark.slow
def test_nominal_is_magic_text(extraction, tmp_path):
    build = make_build(tmp_path / "build", extraction)
    write_study(build, BOTH_PASS)
    result = write_corner("tt_025C_1v80", kit.CELLS, build, WITHOUT_MET1)
    assert result.claimed == list(scaling.LAYERS)

    header = scaling.header_lines("tt_025C_1v80", "nominal", result.geometry, result.claimed)
    prefix = ("\n".join(header) + "\n").encode()
    for cell, path in zip(kit.CELLS, result.paths):
        assert path == build / "netlists" / "tt_025C_1v80" / f"{cell}.spice"
        written = path.read_bytes()
        assert written.startswith(prefix)
        assert written[len(prefix):] == extraction["netlists"][cell].read_bytes()

    for cell in kit.CELLS:
        parts, ratios = module_ratios(build, cell, result)
        assert parts.parts
        assert all(k == 1.0 for values in ratios.values() for k in values.values())


# ---- locked corners ----------------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("name", locked_corners())
def test_locked_corner_header(corners, name):
    interconnect = interconnect_of(name)
    factors = tomllib.loads(CORNER_FILE.read_text())[interconnect]
    wires = tech.wires()
    folder = corners["build"] / "netlists" / name

    assert sorted(path.name for path in folder.iterdir()) == sorted(f"{cell}.spice" for cell in kit.CELLS)
    for cell in kit.CELLS:
        header = scaling.read_header((folder / f"{cell}.spice").read_text())
        assert header["library"] == name
        assert header["interconnect"] == interconnect
        assert header["scaled"] == ["li1"]
        assert header["kept"] == ["met1"]
        for layer in scaling.LAYERS:
            expected = (wires[layer].thickness * factors[layer]["thickness"],
                        wires[layer].height * factors[layer]["height"])
            assert header["layers"][layer] == pytest.approx(expected, rel=1e-5)


# ---- direction of the ratios -------------------------------------------

@pytest.mark.slow
@pytest.mark.parametrize("interconnect", ["cmax", "cmin"])
def test_li1_parts_follow_the_corner(corners, interconnect):
    result = corners["results"][f"tt_025C_1v80_{interconnect}"]
    assert result.claimed == ["li1"]

    wrong = []
    moved = 0
    for cell in kit.CELLS:
        parts, ratios = module_ratios(corners["build"], cell, result)
        for pair, values in parts.parts.items():
            for name, part in values.items():
                k = ratios[pair][name]
                if name.startswith("met1-") and k != 1.0:
                    wrong.append((cell, sorted(pair), name, k))
                if name.startswith("li1-") and part:
                    moved += 1
                    if (k <= 1.0) if interconnect == "cmax" else (k >= 1.0):
                        wrong.append((cell, sorted(pair), name, k))
    assert moved > 0
    assert not wrong, wrong[:5]


@pytest.mark.slow
def test_met1_scaled_when_the_study_passes_it(extraction, tmp_path):
    build = make_build(tmp_path / "build", extraction)
    write_study(build, BOTH_PASS)
    result = write_corner("tt_025C_1v80_cmax", kit.CELLS, build, WITHOUT_MET1)
    assert result.claimed == ["li1", "met1"]

    wrong = []
    moved = 0
    for cell, path in zip(kit.CELLS, result.paths):
        assert scaling.read_header(path.read_text())["scaled"] == ["li1", "met1"]
        parts, ratios = module_ratios(build, cell, result)
        for pair, values in parts.parts.items():
            for name, part in values.items():
                if name.startswith("met1-") and part:
                    moved += 1
                    if ratios[pair][name] <= 1.0:
                        wrong.append((cell, sorted(pair), name, ratios[pair][name]))
    assert moved > 0
    assert not wrong, wrong[:5]


# ---- values against an own ratio --------------------------------------

def wire_geometry(interconnect):
    """Thickness and height of li1 and met1 at one corner of the corner file, um."""
    factors = tomllib.loads(CORNER_FILE.read_text())[interconnect]
    wires = tech.wires()
    return {layer: (wires[layer].thickness * factors[layer]["thickness"],
                    wires[layer].height * factors[layer]["height"])
            for layer in scaling.LAYERS}


def lower_top(lower, geometry):
    if lower == "li1":
        thickness, height = geometry["li1"]
        return height + thickness
    return FIXED_TOPS[lower]


def own_ratio(cap_class, pair, nets, nominal, corner, permittivity):
    """Area-weighted EFD ratio of one part, corner over nominal."""
    layer = cap_class.upper
    if cap_class.lower == "sidewall":
        return corner[layer][0] / nominal[layer][0]

    weighted = 0.0
    total = 0.0
    for name in sorted(pair):
        if name not in nets or nets[name][layer][0] <= 0:
            continue
        area, perimeter = nets[name][layer]
        width, length = efd.equivalent_rectangle(area, perimeter)
        values = []
        for geometry in (nominal, corner):
            thickness, height = geometry[layer]
            gap = height - lower_top(cap_class.lower, geometry)
            values.append(efd.capacitance(permittivity[layer], width, length, gap, thickness))
        weighted += area * (values[1] / values[0])
        total += area
    return weighted / total


def ext_nets(path, layer_tech):
    """Area and perimeter of every node on li1 and met1."""
    indexes = {layer: layer_tech.resist_index(layer_tech.wire(layer).types) for layer in scaling.LAYERS}
    return {name: {layer: (node.areas[index], node.perimeters[index]) for layer, index in indexes.items()}
            for name, node in read_ext(path).nodes.items()}


def scaled_corners():
    named = [name for name in locked_corners() if interconnect_of(name) != "nominal"]
    assert len(named) == 7
    return named


def check_values_follow_the_header_corner(extract, netlists, cells):
    """Every capacitor of each scaled corner's netlist against an own ratio at the corner its header names."""
    layer_tech = tech.read_tech()
    permittivity = {layer: layer_tech.wire(layer).permittivity for layer in scaling.LAYERS}
    nominal = wire_geometry("nominal")

    wrong = []
    checked = 0
    for cell in cells:
        folder = extract / cell
        parts = read_parts(folder / "parts.csv").parts
        nets = ext_nets(folder / f"{cell}.ext", layer_tech)
        source = (folder / f"{cell}.spice").read_text()

        for library in scaled_corners():
            written = (netlists / library / f"{cell}.spice").read_text()
            header_text, body = split_netlist(written, source)
            header = scaling.read_header("\n".join(header_text))
            assert header["interconnect"] == interconnect_of(library)
            corner = wire_geometry(header["interconnect"])

            for original, line in zip(source.split("\n"), body):
                words = original.split()
                if not (len(words) >= 4 and words[0][:1] in ("C", "c")):
                    assert line == original
                    continue
                pair = frozenset(words[1:3])
                ratios = {}
                for cap_class in CLASSES:
                    scaled = cap_class.upper in header["scaled"] and parts[pair][cap_class.name]
                    ratios[cap_class.name] = (own_ratio(cap_class, pair, nets, nominal, corner, permittivity)
                                              if scaled else 1.0)
                value = scaling.parse_capacitance(words[3])
                value += sum((ratios[name] - 1.0) * parts[pair][name] for name in CLASS_NAMES)
                expected = " ".join(words[:3] + [scaling.format_capacitance(value)] + words[4:])
                checked += 1
                if line != expected:
                    wrong.append((library, line, expected))
    assert checked > 0
    assert not wrong, f"{len(wrong)} of {checked} capacitors differ, first {wrong[:3]}"


@pytest.mark.slow
def test_values_follow_the_header_corner(corners, extraction):
    check_values_follow_the_header_corner(extraction["folder"], corners["build"] / "netlists", kit.CELLS)


def test_a2bb2o_1_values_follow_the_header_corner(tmp_path):
    build = make_build(tmp_path / "build", {"folder": FIXTURES})
    for name in scaled_corners():
        write_corner(name, [FIXTURE_CELL], build, PENDING)
    check_values_follow_the_header_corner(FIXTURES, build / "netlists", [FIXTURE_CELL])


# ---- committed extractions -----------------------------------------------

def ext_lines(path):
    """Lines of an .ext file, its cap lines sorted, because Magic writes them in hash-table order."""
    lines = path.read_text().split("\n")
    return ([line for line in lines if not line.startswith("cap ")],
            sorted(line for line in lines if line.startswith("cap ")))


def test_fixture_folders_hold_what_stage_3_reads():
    assert sorted(path.name for path in FIXTURES.iterdir() if path.is_dir()) == FIXTURE_CELLS
    for cell in FIXTURE_CELLS:
        names = sorted(path.name for path in (FIXTURES / cell).iterdir())
        assert names == sorted([f"{cell}.spice", f"{cell}.ext", "parts.csv"])


@pytest.mark.slow
@pytest.mark.parametrize("cell", FIXTURE_CELLS)
def test_committed_extraction_matches_a_fresh_one(extraction, cell):
    committed, fresh = FIXTURES / cell, extraction["folder"] / cell
    for name in (f"{cell}.spice", "parts.csv"):
        assert (committed / name).read_bytes() == (fresh / name).read_bytes(), f"{cell} {name}"
    assert ext_lines(committed / f"{cell}.ext") == ext_lines(fresh / f"{cell}.ext")


# ---- failures ----------------------------------------------------------

@pytest.fixture
def one_cell(extraction, tmp_path):
    folder = tmp_path / "build" / "extract" / CELL
    folder.mkdir(parents=True)
    for name in (f"{CELL}.spice", f"{CELL}.ext", "parts.csv"):
        shutil.copyfile(extraction["folder"] / CELL / name, folder / name)
    place_result(tmp_path / "build")
    return tmp_path / "build"


@pytest.mark.slow
def test_garbled_ext_names_the_cell(one_cell):
    path = one_cell / "extract" / CELL / f"{CELL}.ext"
    lines = path.read_text().split("\n")
    index = next(number for number, line in enumerate(lines) if line.startswith("node "))
    lines[index] = " ".join(lines[index].split()[:9])
    path.write_text("\n".join(lines))

    with pytest.raises(NetlistError, match=CELL):
        write_corner("tt_025C_1v80_cmax", [CELL], one_cell, PENDING)
    assert not (one_cell / "netlists" / "tt_025C_1v80_cmax" / f"{CELL}.spice").exists()


@pytest.mark.slow
def test_missing_parts_fails(one_cell):
    (one_cell / "extract" / CELL / "parts.csv").unlink()

    with pytest.raises(NetlistError, match=f"{CELL}.*parts.csv"):
        write_corner("tt_025C_1v80_cmin", [CELL], one_cell, PENDING)


@pytest.mark.slow
def test_corner_file_without_the_corner_fails(one_cell, tmp_path):
    corner_file = tmp_path / "interconnect.toml"
    corner_file.write_text(
        "[nominal]\n"
        "li1  = { thickness = 1.00, height = 1.00 }\n"
        "met1 = { thickness = 1.00, height = 1.00 }\n"
        "\n"
        "[cmin]\n"
        "li1  = { thickness = 0.90, height = 1.10 }\n"
        "met1 = { thickness = 0.90, height = 1.10 }\n"
    )

    with pytest.raises(NetlistError, match="cmax"):
        write_corner("tt_025C_1v80_cmax", [CELL], one_cell, PENDING, corner_file)
    with pytest.raises(NetlistError, match="cmax"):
        write_rc("cmax", one_cell, PENDING, corner_file)
    assert not (one_cell / "netlists").exists()
    assert not (one_cell / "rc").exists()


# ---- scaled layers from the wire study -----------------------------------

def tech_path():
    return tech.read_tech().path


def test_study_result_scales_li1(tmp_path):
    place_result(tmp_path)
    assert scaled_layers(tmp_path, PENDING, tech_path()) == ["li1"]


def test_met1_at_the_gate_scaled(tmp_path):
    write_study(tmp_path, BOTH_PASS)
    assert scaled_layers(tmp_path, WITHOUT_MET1, tech_path()) == ["li1", "met1"]


def test_met1_just_past_the_gate_left_out(tmp_path):
    write_study(tmp_path, {"li1": BOTH_PASS["li1"], "met1": (19, 0.1001)})
    with pytest.raises(NetlistError, match="met1 is claimed but misses the gate"):
        scaled_layers(tmp_path, WITHOUT_MET1, tech_path())

    listed = WITHOUT_MET1 + [(MET1_ROW, "left out: median |EFD/Magic - 1| 10.0% over 19 pieces")]
    assert scaled_layers(tmp_path, listed, tech_path()) == ["li1"]


@pytest.mark.parametrize("medians, pending, named", [
    (None,      RENAMED,                                                  "own:layer:m1 names a layer"),
    (None,      WITHOUT_MET1,                                             "met1 is claimed but misses"),
    (None,      WITHOUT_MET1 + [(MET1_ROW, "left out of the scaling")],  "does not quote the measured median 12.0%"),
    (BOTH_PASS, PENDING,                                                  "met1 meets the gate"),
], ids=["renamed row", "missing row", "row without the median", "row of a passing layer"])
def test_pending_disagreeing_with_the_study_fails(tmp_path, medians, pending, named):
    if medians:
        write_study(tmp_path, medians)
    else:
        place_result(tmp_path)
    with pytest.raises(NetlistError, match=named):
        scaled_layers(tmp_path, pending, tech_path())


@pytest.mark.parametrize("offset_ns, passes", [(-1, False), (0, True), (1, True)])
def test_result_older_than_the_tech_file_fails(tmp_path, offset_ns, passes):
    path = place_result(tmp_path)
    stamp = tech_path().stat().st_mtime_ns + offset_ns
    os.utime(path, ns=(stamp, stamp))
    if passes:
        assert scaled_layers(tmp_path, PENDING, tech_path()) == ["li1"]
    else:
        with pytest.raises(NetlistError, match="older than the tech file"):
            scaled_layers(tmp_path, PENDING, tech_path())


@pytest.mark.parametrize("case, named", [
    ("not_toml",         "at line 5"),
    ("no_command",       "no command"),
    ("no_met1",          "exactly the layers li1, met1, gives li1;"),
    ("extra_layer",      "gives li1, met1, met2"),
    ("no_passes",        "met1 must give exactly"),
    ("pieces_zero",      "li1.pieces"),
    ("median_text",      "li1.median_abs"),
    ("gate_eased",       "met1.gate 0.15"),
    ("passes_disagrees", "met1.passes is True"),
])
def test_garbled_result_fails(tmp_path, case, named):
    place_result(tmp_path, CASES / f"{case}.toml")
    with pytest.raises(NetlistError, match=f"layers.toml: .*{named}"):
        scaled_layers(tmp_path, PENDING, tech_path())


@pytest.mark.parametrize("pending", [PENDING, WITHOUT_MET1], ids=["met1 listed", "met1 row removed"])
def test_one_cell_study_is_refused(tmp_path, pending):
    place_result(tmp_path, CASES / "one_cell.toml")
    with pytest.raises(NetlistError, match="rawcorner wires --cells sdfxtp_1` and does not cover a2bb2o_1, "
                                           "mux2i_2, fa_1, ebufn_4, buf_8;"):
        scaled_layers(tmp_path, pending, tech_path())


def test_study_of_all_six_cells_is_taken(tmp_path):
    write_study(tmp_path, BOTH_PASS)
    assert wires.read_result(tmp_path / "wires" / wires.RESULT_NAME).cells == kit.CELLS
    assert scaled_layers(tmp_path, WITHOUT_MET1, tech_path()) == ["li1", "met1"]


def test_missing_result_fails(tmp_path):
    for pending in (PENDING, WITHOUT_MET1):
        with pytest.raises(NetlistError, match="layers.toml.*run rawcorner wires first"):
            scaled_layers(tmp_path, pending, tech_path())


def make_older(build):
    stamp = tech_path().stat().st_mtime_ns - 1
    os.utime(build / "wires" / wires.RESULT_NAME, ns=(stamp, stamp))


def make_garbled(build):
    place_result(build, CASES / "not_toml.toml")


def make_one_cell(build):
    place_result(build, CASES / "one_cell.toml")


# stage 3 writes nothing, so met1 is scaled by neither a renamed row nor a missing file
@pytest.mark.slow
@pytest.mark.parametrize("pending, change, named", [
    (RENAMED,      None,         "own:layer:m1"),
    (WITHOUT_MET1, None,         "met1 is claimed but misses"),
    (PENDING,      "missing",    "layers.toml"),
    (WITHOUT_MET1, "missing",    "layers.toml"),
    (PENDING,      make_older,   "older than the tech file"),
    (PENDING,      make_garbled, "at line 5"),
    (WITHOUT_MET1, make_one_cell, "does not cover a2bb2o_1"),
], ids=["renamed row", "missing row", "missing file", "missing file and row", "older file", "garbled file",
        "one-cell study"])
def test_stage_3_refuses(one_cell, pending, change, named):
    if change == "missing":
        (one_cell / "wires" / wires.RESULT_NAME).unlink()
    elif change:
        change(one_cell)

    with pytest.raises(NetlistError, match=named):
        write_corner("tt_025C_1v80_cmax", [CELL], one_cell, pending)
    with pytest.raises(NetlistError, match=named):
        write_rc("cmax", one_cell, pending)
    assert not (one_cell / "netlists").exists()
    assert not (one_cell / "rc").exists()

    # the same build with the study's file and the pending list as they stand
    place_result(one_cell)
    path = write_corner("tt_025C_1v80_cmax", [CELL], one_cell, PENDING).paths[0]
    header = scaling.read_header(path.read_text())
    assert (header["scaled"], header["kept"]) == (["li1"], ["met1"])


# ---- RC tables ---------------------------------------------------------

def read_table(path):
    with path.open(newline="") as stream:
        return list(csv.DictReader(stream))


@pytest.mark.slow
def test_rc_tables(tmp_path):
    place_result(tmp_path)
    layer_wires = tech.wires()

    tables = {}
    for interconnect in ("nominal", "cmax"):
        path, rows = write_rc(interconnect, tmp_path, PENDING)
        assert path == tmp_path / "rc" / f"{interconnect}.csv"
        assert [row["layer"] for row in read_table(path)] == [row["layer"] for row in rows]
        tables[interconnect] = rows

    # li1 at minimum width
    narrow = {interconnect: next(row for row in rows if row["layer"] == "li1")
              for interconnect, rows in tables.items()}
    assert narrow["cmax"]["width_um"] == pytest.approx(0.17)
    # 12.8 ohm/sq x 0.10 um / 0.11 um / 0.17 um = 68.4492 ohm/um
    assert narrow["cmax"]["resistance_ohm_per_um"] == pytest.approx(68.4492, rel=1e-6)
    # 12.8 ohm/sq / 0.17 um = 75.2941 ohm/um
    assert narrow["nominal"]["resistance_ohm_per_um"] == pytest.approx(75.2941, rel=1e-6)
    written = next(row for row in read_table(tmp_path / "rc" / "cmax.csv") if row["layer"] == "li1")
    assert written["resistance_ohm_per_um"] == "68.4492"

    # 2-D capacitance at nominal
    for row in tables["nominal"]:
        wire = layer_wires[row["layer"]]
        expected = efd.per_length(wire.permittivity, row["width_um"], wire.height, wire.thickness)
        assert row["capacitance_aF_per_um"] == pytest.approx(expected, rel=1e-12)

    # met1 left out
    for nominal_row, row in zip(tables["nominal"], tables["cmax"]):
        if row["layer"] == "li1":
            assert row["model"] == "efd"
            assert row["capacitance_aF_per_um"] > nominal_row["capacitance_aF_per_um"]
        else:
            assert "nominal" in row["model"] and "left out" in row["model"]
            assert row["capacitance_aF_per_um"] == nominal_row["capacitance_aF_per_um"]
            assert row["end_aF"] == nominal_row["end_aF"]


# li1 at 0.17 um and cmax, worked from the tech file and the corner file
#
# tech file: H = 0.9361 um, T = 0.10 um, areacap 36.99 aF/um2, 12.8 ohm/sq
#   eps = 36.99 x 0.9361                                     = 34.626339 aF/um
# corner file, cmax: T x 1.10, H x 0.90
#   T' = 0.11 um, H' = 0.84249 um
#
# per um, W = 0.17 um
#   plate  = eps W / H'                                      = 6.987000
#   fringe = (2 eps / pi) ln(1 + T'/H')                      = 2.705168
#   r2D    = 0.13 W^0.25 H'^0.6 T'^0.15                      = 0.05408830 um
#   lower  = 0.55 pi eps / ln(2 H' / r2D)                    = 17.398056
#   upper  = 0.45 pi eps / ln(2 (H' + T') / r2D)             = 13.744304
#   C      = plate + 2 (fringe + lower + upper)              = 74.682056 aF/um
#
# one end, L = 10 um
#   r3D    = 0.15 L^0.15 W^0.15 H'^0.4 T'^0.3                = 0.07821721 um
#   delta  = r3D / (H' + 0.5 T')                             = 0.08715106 rad
#   3-D lower = 0.5 pi eps r3D (1 + r3D / 2H')               = 4.451792
#   3-D upper = 0.5 pi eps r3D (1 + r3D / 2(H' + T'))        = 4.428985
#   terminal fringe = pi eps T' / (2 ln(1 / tan(delta/2)))   = 1.909900
#   end    = 2 (3-D lower + 3-D upper) + 2 terminal fringe   = 21.581355 aF
#
# R = 12.8 x T/T' / W                                        = 68.449198 ohm/um
HAND_TOLERANCE = 1e-9


def li1_cmax_by_hand():
    wire = tech.read_tech().wire("li1")
    factors = tomllib.loads(CORNER_FILE.read_text())["cmax"]["li1"]
    epsilon = wire.areacap * wire.height
    width, length = 0.17, 10.0
    thickness = wire.thickness * factors["thickness"]

    def capacitance(height):
        plate = epsilon * width / height
        fringe = 2.0 * epsilon / math.pi * math.log(1.0 + thickness / height)
        radius_2d = 0.13 * width ** 0.25 * height ** 0.6 * thickness ** 0.15
        lower = 2.0 * 0.275 * math.pi * epsilon / math.log(2.0 * height / radius_2d)
        upper = (1.0 - 2.0 * 0.275) * math.pi * epsilon / math.log(2.0 * (height + thickness) / radius_2d)
        per_um = plate + 2.0 * (fringe + lower + upper)

        radius_3d = 0.15 * length ** 0.15 * width ** 0.15 * height ** 0.4 * thickness ** 0.3
        angle = radius_3d / (height + 0.5 * thickness)
        lower_3d = 4.0 / 8.0 * math.pi * epsilon * radius_3d * (1.0 + radius_3d / (2.0 * height))
        upper_3d = (1.0 - 4.0 / 8.0) * math.pi * epsilon * radius_3d * (1.0 + radius_3d / (2.0 * (height + thickness)))
        terminal_fringe = math.pi * epsilon * thickness / (2.0 * math.log(1.0 / math.tan(angle / 2.0)))
        end = 2.0 * (lower_3d + upper_3d) + 2.0 * terminal_fringe
        return per_um, end, terminal_fringe

    per_um, end, terminal_fringe = capacitance(wire.height * factors["height"])
    nominal_height = capacitance(wire.height)
    resistance = wire.sheet * (wire.thickness / thickness) / width
    return {"per_um": per_um, "end": end, "end_short": end - terminal_fringe,
            "per_um_nominal_height": nominal_height[0], "end_nominal_height": nominal_height[1],
            "resistance": resistance, "resistance_nominal": wire.sheet / width}


def test_li1_cmax_row_by_hand():
    hand = li1_cmax_by_hand()
    assert hand["per_um"] == pytest.approx(74.682056, rel=1e-7)
    assert hand["end"] == pytest.approx(21.581355, rel=1e-7)
    assert hand["resistance"] == pytest.approx(68.449198, rel=1e-7)

    row = next(row for row in rc_rows("cmax", ["li1"]) if row["layer"] == "li1")
    assert row["width_um"] == pytest.approx(0.17, rel=1e-12)
    assert row["capacitance_aF_per_um"] == pytest.approx(hand["per_um"], rel=HAND_TOLERANCE)
    assert row["end_aF"] == pytest.approx(hand["end"], rel=HAND_TOLERANCE)
    assert row["resistance_ohm_per_um"] == pytest.approx(hand["resistance"], rel=HAND_TOLERANCE)

    # the wrong values this test must tell apart: 8.8%, 2.5%, 3.0% and 10% off
    assert hand["end_short"] != pytest.approx(hand["end"], rel=HAND_TOLERANCE)
    assert hand["per_um_nominal_height"] != pytest.approx(hand["per_um"], rel=HAND_TOLERANCE)
    assert hand["end_nominal_height"] != pytest.approx(hand["end"], rel=HAND_TOLERANCE)
    assert hand["resistance_nominal"] != pytest.approx(hand["resistance"], rel=HAND_TOLERANCE)


# ---- report ------------------------------------------------------------

REPORT_TABLES = {
    "nominal": [
        {"layer": "li1", "width_um": 0.17, "resistance_ohm_per_um": 75.29412, "capacitance_aF_per_um": 72.2168,
         "end_aF": 21.3349, "model": "efd"},
        {"layer": "met1", "width_um": 0.56, "resistance_ohm_per_um": 0.2232143, "capacitance_aF_per_um": 93.3104,
         "end_aF": 51.7061, "model": "efd at nominal geometry (layer left out)"},
    ],
    "cmax": [
        {"layer": "li1", "width_um": 0.34, "resistance_ohm_per_um": 34.22460, "capacitance_aF_per_um": 84.9215,
         "end_aF": 23.7466, "model": "efd"},
    ],
}
REPORT_SHARES = {
    "sky130_fd_sc_hd__buf_8": {"li1": 0.5461, "met1": 0.1349, "total_aF": 12345.6},
    "sky130_fd_sc_hd__fa_1": {"li1": 0.3994, "met1": 0.2417, "total_aF": 987.6},
}


def report_sections(text):
    """Table rows under each second-level heading, header and rule left out."""
    sections = {}
    rows = None
    for line in text.split("\n"):
        if line.startswith("## "):
            rows = sections.setdefault(line[3:], [])
        elif rows is not None and line.startswith("| ") and not line.startswith("|---"):
            rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return {name: found[1:] for name, found in sections.items()}


def test_report_reads_back():
    text = netlists.report(REPORT_TABLES, REPORT_SHARES, "rawcorner netlists --corner nokit")
    assert "Generated by `rawcorner netlists --corner nokit`." in text

    sections = report_sections(text)
    assert list(sections) == ["nominal", "cmax", "Capacitance share"]
    assert sections["nominal"] == [
        ["li1", "0.17", "75.29", "72.22", "21.33", "efd"],
        ["met1", "0.56", "0.2232", "93.31", "51.71", "efd at nominal geometry (layer left out)"],
    ]
    assert sections["cmax"] == [["li1", "0.34", "34.22", "84.92", "23.75", "efd"]]
    assert sections["Capacitance share"] == [
        ["buf_8", "12.346", "54.6%", "13.5%"],
        ["fa_1", "0.988", "39.9%", "24.2%"],
    ]
