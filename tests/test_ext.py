# ----------------------------------------------------------------------
# test_ext.py  Reader of Magic's .ext files
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from rawcorner import ext

CASES = Path(__file__).parent / "cases" / "ext"


# ---- reading -------------------------------------------------------------

def test_two_nodes_read():
    read = ext.read_ext(CASES / "two_nodes.ext")

    assert read.resist_classes == [12800, 125, 47]
    assert list(read.nodes) == ["left", "right"]

    # cscale 2; lscale 500000 is a 0.005 um grid
    left, right = read.nodes["left"], read.nodes["right"]
    assert left.name == "left"
    assert left.capacitance == pytest.approx(201.0)
    assert left.areas == pytest.approx([1.7, 0.0, 0.0003])
    assert left.perimeters == pytest.approx([20.34, 0.0, 0.04])
    assert right.capacitance == pytest.approx(80.5)
    assert right.areas == pytest.approx([0.0, 1.7664, 0.0])
    assert right.perimeters == pytest.approx([0.0, 8.32, 0.0])

    assert len(read.couplings) == 1
    first, second, value = read.couplings[0]
    assert (first, second) == ("left", "right")
    assert value == pytest.approx(15.0)


def test_length_scale_applied(tmp_path):
    text = (CASES / "two_nodes.ext").read_text().replace("scale 1000 2 500000", "scale 1000 2 1000000")
    path = tmp_path / "coarse.ext"
    path.write_text(text)

    left = ext.read_ext(path).nodes["left"]
    assert left.areas == pytest.approx([6.8, 0.0, 0.0012])
    assert left.perimeters == pytest.approx([40.68, 0.0, 0.08])


# ---- failures ------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    path = tmp_path / "absent.ext"
    with pytest.raises(ext.ExtFileError, match=re.escape(str(path))):
        ext.read_ext(path)


@pytest.mark.parametrize("case, line", [
    ("short_node",        4),
    ("long_node",         4),
    ("garbled_node",      4),
    ("node_before_scale", 3),
    ("unbalanced_quote",  4),
    ("cap_before_scale",  3),
    ("short_cap",         6),
])
def test_bad_line_fails(case, line):
    path = CASES / f"{case}.ext"
    with pytest.raises(ext.ExtFileError, match=re.escape(f"{path}:{line}:")):
        ext.read_ext(path)


def test_no_resistclasses_fails():
    path = CASES / "no_resistclasses.ext"
    with pytest.raises(ext.ExtFileError, match=re.escape(f"{path}: no resistclasses line")):
        ext.read_ext(path)


# every number of a node line, garbled one at a time
@pytest.mark.parametrize("field, position", [
    ("resistance",     2),
    ("capacitance",    3),
    ("x",              4),
    ("y",              5),
    ("first area",     7),
    ("last perimeter", 12),
])
def test_garbled_node_field_fails(tmp_path, field, position):
    lines = (CASES / "two_nodes.ext").read_text().splitlines()
    words = lines[7].split()
    assert words[:2] == ["node", '"left"']
    words[position] = "nokit"
    lines[7] = " ".join(words)
    path = tmp_path / "garbled.ext"
    path.write_text("\n".join(lines) + "\n")

    with pytest.raises(ext.ExtFileError, match=re.escape(f"{path}:8:")):
        ext.read_ext(path)
