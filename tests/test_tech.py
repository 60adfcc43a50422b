# ----------------------------------------------------------------------
# test_tech.py  Magic tech file reader
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from rawcorner import tech

CASES = Path(__file__).parent / "cases" / "tech"
EPS0 = 8.8541878128  # aF/um

# resistclasses line of a .ext written by Magic with this kit, mohm/sq
RESIST_CLASSES = [
    4400000, 2200000, 950000, 3050000, 120000, 197000, 114000, 191000,
    120000, 197000, 114000, 191000, 48200, 319800, 2000000, 48200,
    48200, 12800, 125, 125, 47, 47, 29, 5,
]


# ---- kit tech file -------------------------------------------------------

@pytest.mark.parametrize("layer, height, thickness, areacap, perimeter, sheet", [
    ("li1",  0.9361, 0.10, 36.99, 40.70, 12.8),
    ("met1", 1.3761, 0.36, 25.78, 40.57, 0.125),
])
def test_kit_wire(layer, height, thickness, areacap, perimeter, sheet):
    wire = tech.read_tech().wire(layer)
    assert (wire.height, wire.thickness, wire.areacap, wire.perimeter, wire.sheet) == pytest.approx(
        (height, thickness, areacap, perimeter, sheet), rel=1e-9)


def test_kit_resist_classes():
    kit_tech = tech.read_tech()
    assert [value for _, value in kit_tech.resist_classes] == RESIST_CLASSES
    assert (kit_tech.resist_index("allli"), kit_tech.resist_index("allm1")) == (17, 18)


@pytest.mark.parametrize("variant, li1, met1", [
    ("",     12.8, 0.125),
    ("hrhc", 17.0, 0.145),
    ("lrlc", 10.5, 0.105),
])
def test_kit_variant_sheet(variant, li1, met1):
    kit_tech = tech.read_tech(variant=variant)
    assert (kit_tech.wire("li1").sheet, kit_tech.wire("met1").sheet) == pytest.approx((li1, met1))


# ---- variants and styles -------------------------------------------------

@pytest.mark.parametrize("variant, li1_height, li1_thickness, li1_resist", [
    ("",   0.9, 0.1, 12000),
    ("hi", 1.1, 0.2, 15000),
])
def test_variant_values(variant, li1_height, li1_thickness, li1_resist):
    read = tech.read_tech(CASES / "variants.tech", variant=variant)
    assert read.heights == {"allli": (li1_height, li1_thickness), "allm1": (1.4, 0.4)}
    assert read.resist_classes == [("allli", li1_resist), ("allm1", 100)]
    assert (read.areacaps, read.perimeters) == ({"allli": 30}, {"allli": 40})


def test_other_style_read_alone():
    read = tech.read_tech(CASES / "variants.tech", style="other")
    assert read.heights == {"allli": (2.0, 0.3), "allm1": (2.5, 0.5)}
    assert read.resist_classes == [("allli", 20000)]


# ---- failures ------------------------------------------------------------

@pytest.mark.parametrize("case, line", [
    ("garbled_height", 4),
    ("short_height", 4),
    ("garbled_resist", 5),
])
def test_bad_line_fails(case, line):
    path = CASES / f"{case}.tech"
    with pytest.raises(tech.TechError, match=re.escape(f"{path}:{line}:")):
        tech.read_tech(path)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.tech"
    with pytest.raises(tech.TechError, match=re.escape(str(path))):
        tech.read_tech(path)


@pytest.mark.parametrize("style, variant", [("absent", ""), ("ngspice", "lo")])
def test_unknown_style_fails(style, variant):
    path = CASES / "variants.tech"
    with pytest.raises(tech.TechError, match=re.escape(str(path))):
        tech.read_tech(path, style=style, variant=variant)


def test_extract_without_end_fails():
    path = CASES / "no_end.tech"
    with pytest.raises(tech.TechError, match=re.escape(str(path))):
        tech.read_tech(path)


def test_layer_without_height_fails():
    path = CASES / "no_height.tech"
    read = tech.read_tech(path)
    with pytest.raises(tech.TechError, match=re.escape(f"{path}: no height line for allli")):
        read.wire("li1")


# ---- wires ---------------------------------------------------------------

def test_wires_permittivity():
    wires = tech.wires()
    assert set(wires) == {"li1", "met1"}
    for wire in wires.values():
        assert wire.permittivity == pytest.approx(wire.areacap * wire.height)
    assert round(wires["li1"].permittivity / EPS0, 2) == 3.91
    assert round(wires["met1"].permittivity / EPS0, 2) == 4.01
