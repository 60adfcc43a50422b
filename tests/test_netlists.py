# ----------------------------------------------------------------------
# test_netlists.py  Corner netlists, headers and RC tables
# ----------------------------------------------------------------------

import csv
import shutil
import tomllib
from pathlib import Path

import pytest

from rawcorner import efd, kit, scaling, tech
from rawcorner.classes import CLASSES, CLASS_NAMES, read_parts
from rawcorner.ext import read_ext
from rawcorner.netlists import NetlistError, claimed_layers, write_corner, write_rc

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rawcorner.limits.toml"
CORNER_FILE = ROOT / "corners" / "interconnect.toml"

PENDING_MET1 = [("own:layer:met1", "left out of the corner scaling")]
CELL = "sky130_fd_sc_hd__buf_8"

# tops of the lower conductors that never move, um
FIXED_TOPS = {"substrate": 0.0, "diffusion": 0.3262, "poly": 0.5062}


def locked_corners():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def interconnect_of(name):
    for suffix in kit.INTERCONNECT_SUFFIXES:
        if name.endswith(f"_{suffix}"):
            return suffix
    return "nominal"


def make_build(folder, extraction):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract").symlink_to(extraction["folder"], target_is_directory=True)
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
    results = {name: write_corner(name, kit.CELLS, build, PENDING_MET1) for name in locked_corners()}
    return {"build": build, "results": results}


# ---- nominal -----------------------------------------------------------

@pytest.mark.slow
def test_nominal_is_magic_text(extraction, tmp_path):
    build = make_build(tmp_path / "build", extraction)
    result = write_corner("tt_025C_1v80", kit.CELLS, build, [])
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
def test_met1_scaled_without_its_row(extraction, tmp_path):
    build = make_build(tmp_path / "build", extraction)
    result = write_corner("tt_025C_1v80_cmax", kit.CELLS, build, [])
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


@pytest.mark.slow
def test_values_follow_the_header_corner(corners, extraction):
    layer_tech = tech.read_tech()
    permittivity = {layer: layer_tech.wire(layer).permittivity for layer in scaling.LAYERS}
    nominal = wire_geometry("nominal")
    named = [name for name in locked_corners() if interconnect_of(name) != "nominal"]
    assert len(named) == 7

    wrong = []
    checked = 0
    for cell in kit.CELLS:
        folder = extraction["folder"] / cell
        parts = read_parts(folder / "parts.csv").parts
        nets = ext_nets(folder / f"{cell}.ext", layer_tech)
        source = extraction["netlists"][cell].read_text()

        for library in named:
            written = (corners["build"] / "netlists" / library / f"{cell}.spice").read_text()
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


# ---- failures ----------------------------------------------------------

@pytest.fixture
def one_cell(extraction, tmp_path):
    folder = tmp_path / "build" / "extract" / CELL
    folder.mkdir(parents=True)
    for name in (f"{CELL}.spice", f"{CELL}.ext", "parts.csv"):
        shutil.copyfile(extraction["folder"] / CELL / name, folder / name)
    return tmp_path / "build"


@pytest.mark.slow
def test_garbled_ext_names_the_cell(one_cell):
    path = one_cell / "extract" / CELL / f"{CELL}.ext"
    lines = path.read_text().split("\n")
    index = next(number for number, line in enumerate(lines) if line.startswith("node "))
    lines[index] = " ".join(lines[index].split()[:9])
    path.write_text("\n".join(lines))

    with pytest.raises(NetlistError, match=CELL):
        write_corner("tt_025C_1v80_cmax", [CELL], one_cell, PENDING_MET1)
    assert not (one_cell / "netlists" / "tt_025C_1v80_cmax" / f"{CELL}.spice").exists()


@pytest.mark.slow
def test_missing_parts_fails(one_cell):
    (one_cell / "extract" / CELL / "parts.csv").unlink()

    with pytest.raises(NetlistError, match=f"{CELL}.*parts.csv"):
        write_corner("tt_025C_1v80_cmin", [CELL], one_cell, PENDING_MET1)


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
        write_corner("tt_025C_1v80_cmax", [CELL], one_cell, PENDING_MET1, corner_file)
    with pytest.raises(NetlistError, match="cmax"):
        write_rc("cmax", ["li1"], one_cell, corner_file)
    assert not (one_cell / "netlists").exists()
    assert not (one_cell / "rc").exists()


# ---- RC tables ---------------------------------------------------------

def read_table(path):
    with path.open(newline="") as stream:
        return list(csv.DictReader(stream))


@pytest.mark.slow
def test_rc_tables(tmp_path):
    claimed = claimed_layers(PENDING_MET1)
    assert claimed == ["li1"]
    wires = tech.wires()

    tables = {}
    for interconnect in ("nominal", "cmax"):
        path, rows = write_rc(interconnect, claimed, tmp_path)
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
        wire = wires[row["layer"]]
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
