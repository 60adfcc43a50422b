# ----------------------------------------------------------------------
# test_wires.py  Wire study: pieces, layout, Magic and the gate
# ----------------------------------------------------------------------

import csv
import itertools
import math
import re
import tomllib
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from rawcorner import efd, ext, kit, tech, wires
from rawcorner.wires import Piece, WireStudyError

UNIT = 0.001        # um per database unit
A2BB2O = "sky130_fd_sc_hd__a2bb2o_1"

L_SHAPE = [(0, 0), (10, 0), (10, 2), (2, 2), (2, 8), (0, 8)]
U_SHAPE = [(0, 0), (12, 0), (12, 9), (9, 9), (9, 3), (3, 3), (3, 9), (0, 9)]


def polygon(points, left=0.0, bottom=0.0):
    return db.Polygon([db.Point(round((x + left) / UNIT), round((y + bottom) / UNIT)) for x, y in points])


def rectangle(width, height, left=0.0, bottom=0.0):
    return polygon([(0, 0), (width, 0), (width, height), (0, height)], left, bottom)


def hand_piece(layer, index, shape):
    return Piece(cell="hand", layer=layer, index=index, polygon=shape,
                 area=shape.area() * UNIT ** 2, perimeter=shape.perimeter() * UNIT)


def strictly_inside(point, shape):
    return shape.inside(point) and not any(edge.contains(point) for edge in shape.each_edge())


# ---- summary and gate ----------------------------------------------------

LI1_ERRORS = {"li1_hand_0": 0.05, "li1_hand_1": -0.20, "li1_hand_2": 0.12, "li1_hand_3": 0.15, "li1_hand_4": -0.02}
MET1_ERRORS = {"met1_hand_0": 0.30, "met1_hand_1": -0.10, "met1_hand_2": 0.20, "met1_hand_3": 0.04,
               "met1_hand_4": -0.06}


def error_rows(errors):
    return [{"layer": name.split("_")[0], "piece": name, "error": error} for name, error in errors.items()]


# five values each, so the quartiles fall on the second and fourth
# (linear interpolation, numpy's default)
@pytest.mark.parametrize("order", ["given", "reversed"])
def test_summary_figures(order):
    rows = error_rows(LI1_ERRORS) + error_rows(MET1_ERRORS)
    if order == "reversed":
        rows.reverse()

    summaries = wires.summarise(rows)
    assert set(summaries) == {"li1", "met1"}

    # li1 sorted -0.20 -0.02 0.05 0.12 0.15; its negative error is the larger
    li1 = summaries["li1"]
    assert (li1.layer, li1.count) == ("li1", 5)
    assert (li1.median, li1.median_abs) == pytest.approx((0.05, 0.12))
    assert (li1.lower_quartile, li1.upper_quartile) == pytest.approx((-0.02, 0.12))
    assert (li1.worst_piece, li1.worst) == ("li1_hand_1", pytest.approx(-0.20))

    # met1 sorted -0.10 -0.06 0.04 0.20 0.30; its positive error is the larger
    met1 = summaries["met1"]
    assert (met1.layer, met1.count) == ("met1", 5)
    assert (met1.median, met1.median_abs) == pytest.approx((0.04, 0.10))
    assert (met1.lower_quartile, met1.upper_quartile) == pytest.approx((-0.06, 0.20))
    assert (met1.worst_piece, met1.worst) == ("met1_hand_0", pytest.approx(0.30))


def test_summary_nan_fails():
    rows = error_rows(LI1_ERRORS) + [{"layer": "li1", "piece": "li1_hand_5", "error": math.nan}]
    with pytest.raises(WireStudyError, match="li1"):
        wires.summarise(rows)


@pytest.mark.parametrize("error, passes", [
    (0.10,    True),
    (-0.10,   True),
    (0.1001,  False),
    (-0.1001, False),
])
def test_gate_limit(error, passes):
    summary = wires.summarise([{"layer": "li1", "piece": "li1_hand_0", "error": error}])["li1"]
    assert summary.median_abs == abs(error)
    assert summary.passes is passes


# ---- claims against the pending list -------------------------------------

def layer_summary(layer, median_abs):
    return wires.LayerSummary(layer=layer, count=3, median=median_abs, median_abs=median_abs,
                              lower_quartile=0.0, upper_quartile=median_abs,
                              worst_piece=f"{layer}_hand_0", worst=median_abs)


MEASURED = {"li1": layer_summary("li1", 0.087), "met1": layer_summary("met1", 0.12)}
MET1_ROW = ("own:layer:met1", "left out of the corner scaling: median |EFD/Magic - 1| 12.0% over 19 pieces")
OTHER_ROW = ("own:missing:timed_paths", "check not built yet")


def test_claims_agree():
    assert wires.claims(MEASURED, [OTHER_ROW, MET1_ROW]) == (["li1"], [])
    assert wires.claimed_layers(MEASURED, [OTHER_ROW, MET1_ROW]) == ["li1"]


def test_layer_at_gate_claimed():
    measured = {"li1": layer_summary("li1", 0.10)}
    assert wires.claims(measured, []) == (["li1"], [])


# a passing layer that stands on the list is neither claimed nor left quiet
@pytest.mark.parametrize("rows, named, claimed", [
    ([OTHER_ROW],                                                  "met1", ["li1"]),
    ([MET1_ROW, ("own:layer:li1", "median 8.7% over 75 pieces")],  "li1",  []),
    ([("own:layer:met1", "median 11.9% over 19 pieces")],          "met1", ["li1"]),
    ([("own:layer:met1", "median 12.1% over 19 pieces")],          "met1", ["li1"]),
    ([("own:layer:met1", "median 112.0% over 19 pieces")],         "met1", ["li1"]),
    ([MET1_ROW, ("own:layer:met2", "median 15.0% over 4 pieces")], "met2", ["li1"]),
])
def test_claims_mismatch(rows, named, claimed):
    found, problems = wires.claims(MEASURED, rows)
    assert found == claimed
    assert len(problems) == 1
    assert named in problems[0]

    with pytest.raises(WireStudyError, match=named):
        wires.claimed_layers(MEASURED, rows)


def test_missing_layer_problem_quotes_median():
    _, problems = wires.claims(MEASURED, [])
    assert "12.0%" in problems[0]


# ---- result file ---------------------------------------------------------

def test_result_round_trip(tmp_path):
    command = 'rawcorner --jobs 2 wires --cells a2bb2o_1 "buf_8"'
    path = wires.write_result(MEASURED, tmp_path, command, kit.CELLS)
    assert path == tmp_path / wires.RESULT_NAME

    written = tomllib.loads(path.read_text())
    assert written["command"] == command
    assert written["cells"] == list(kit.CELLS)
    assert written["li1"] == {"pieces": 3, "median_abs": 0.087, "gate": 0.10, "passes": True}
    assert written["met1"] == {"pieces": 3, "median_abs": 0.12, "gate": 0.10, "passes": False}

    study = wires.read_result(path)
    assert study.command == command and study.cells == kit.CELLS
    assert wires.uncovered_cells(study) == []
    read = study.layers
    assert list(read) == ["li1", "met1"]
    assert [(result.count, result.median_abs, result.passes) for result in read.values()] == \
           [(3, 0.087, True), (3, 0.12, False)]
    assert wires.claims(read, [OTHER_ROW, MET1_ROW]) == (["li1"], [])


@pytest.mark.parametrize("median_abs, passes", [(0.10, True), (0.1001, False)])
def test_result_at_the_gate(tmp_path, median_abs, passes):
    measured = {"li1": layer_summary("li1", 0.087), "met1": layer_summary("met1", median_abs)}
    path = wires.write_result(measured, tmp_path, "test", kit.CELLS)
    assert wires.read_result(path).layers["met1"].passes is passes

    # met1's verdict written the other way is refused
    head, tail = path.read_text().split("[met1]")
    wrong = "false" if passes else "true"
    path.write_text(head + "[met1]" + re.sub(r"passes     = \w+", f"passes     = {wrong}", tail))
    with pytest.raises(WireStudyError, match=f"met1.passes is {not passes}"):
        wires.read_result(path)


def test_missing_result_fails(tmp_path):
    path = tmp_path / wires.RESULT_NAME
    with pytest.raises(WireStudyError, match=re.escape(str(path))):
        wires.read_result(path)


@pytest.mark.parametrize("cells", ["[]", '"sky130_fd_sc_hd__buf_8"', '["sky130_fd_sc_hd__buf_8", 3]', '[" "]', None],
                         ids=["empty", "not a list", "not names", "blank name", "missing"])
def test_result_without_its_cells_fails(tmp_path, cells):
    path = wires.write_result(MEASURED, tmp_path, "test", kit.CELLS)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("cells")]
    if cells is not None:
        lines.insert(2, f"cells = {cells}")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WireStudyError, match="cells must be a non-empty list"):
        wires.read_result(path)


def test_one_cell_study_leaves_the_others_uncovered():
    study = wires.read_result(Path(__file__).parent / "cases" / "wires" / "one_cell.toml")
    assert study.cells == ("sky130_fd_sc_hd__sdfxtp_1",)
    assert study.command == "rawcorner wires --cells sdfxtp_1"
    assert study.layers["met1"].passes and wires.percent(study.layers["met1"].median_abs) == "7.0%"
    assert wires.uncovered_cells(study) == [cell for cell in kit.CELLS if cell != "sky130_fd_sc_hd__sdfxtp_1"]


# ---- layout of isolated pieces -------------------------------------------

def hand_pieces():
    # 400 um rows: the sixth piece starts a second row, the last a third
    return [
        hand_piece("li1",  0, rectangle(10, 0.5, -3, 5)),
        hand_piece("met1", 0, rectangle(120, 3, 50, -20)),
        hand_piece("li1",  1, polygon(L_SHAPE, 7, 7)),
        hand_piece("met1", 1, polygon(U_SHAPE, -40, 0)),
        hand_piece("li1",  2, rectangle(150, 1)),
        hand_piece("met1", 2, rectangle(200, 5, 1000, 1000)),
        hand_piece("li1",  3, rectangle(40, 50)),
        hand_piece("met1", 3, rectangle(300, 2)),
    ]


def drawn_shapes(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    return [] if index is None else list(top.shapes(index).each())


def at_origin(shape):
    box = shape.bbox()
    return shape.moved(-box.left, -box.bottom)


def test_layout_spacing_labels_and_areas(tmp_path):
    pieces = hand_pieces()
    path = tmp_path / "pieces.gds"
    wires.write_layout(pieces, path, unit=UNIT)

    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == wires.TOP
    assert layout.dbu == pytest.approx(UNIT)

    found = {}
    for piece in pieces:
        number, datatype = wires.DRAWING[piece.layer]
        shapes = [shape.polygon for shape in drawn_shapes(layout, top, number, datatype)]
        labels = [shape.text for shape in drawn_shapes(layout, top, number, wires.LABEL_DATATYPE)
                  if shape.is_text() and shape.text.string == piece.name]
        assert len(labels) == 1, piece.name

        point = db.Point(labels[0].x, labels[0].y)
        holding = [shape for shape in shapes if strictly_inside(point, shape)]
        assert len(holding) == 1, piece.name
        shape = holding[0]
        assert shape.area() * UNIT ** 2 == pytest.approx(piece.area, rel=1e-12)
        assert at_origin(shape) == at_origin(piece.polygon)
        found[piece.name] = shape

    # nothing drawn beyond the pieces
    for layer, (number, datatype) in wires.DRAWING.items():
        assert len(drawn_shapes(layout, top, number, datatype)) == sum(piece.layer == layer for piece in pieces)

    spacing = round(wires.SPACING_UM / UNIT)
    for (first, one), (second, other) in itertools.combinations(found.items(), 2):
        a, b = one.bbox(), other.bbox()
        gap = max(b.left - a.right, a.left - b.right, b.bottom - a.top, a.bottom - b.top)
        assert gap >= spacing, f"{first} and {second} are {gap * UNIT} um apart"

    rows = {shape.bbox().bottom for shape in found.values()}
    assert len(rows) == 3


@pytest.mark.parametrize("points", [L_SHAPE, U_SHAPE], ids=["L", "U"])
@pytest.mark.parametrize("rotation", [0, 1, 2, 3])
@pytest.mark.parametrize("mirror", [False, True])
def test_inside_point(points, rotation, mirror):
    shape = polygon(points).transformed(db.Trans(rotation, mirror, 0, 0))
    assert strictly_inside(wires.inside_point(shape), shape)


# ---- comparison ----------------------------------------------------------

LI1_RECTANGLE = Piece(cell="hand", layer="li1", index=0, polygon=rectangle(10, 0.5), area=5.0, perimeter=21.0)
MET1_RAIL = Piece(cell="hand", layer="met1", index=0, polygon=rectangle(3.68, 0.48), area=1.7664, perimeter=8.32)


def hand_node(layer_tech, piece, capacitance, area=None, perimeter=None, types=None):
    count = len(layer_tech.resist_classes)
    areas, perimeters = [0.0] * count, [0.0] * count
    index = layer_tech.resist_index(types or tech.WIRE_TYPES[piece.layer])
    areas[index] = piece.area if area is None else area
    perimeters[index] = piece.perimeter if perimeter is None else perimeter
    return ext.Node(name=piece.name, capacitance=capacitance, areas=areas, perimeters=perimeters)


def hand_ext(layer_tech, nodes, couplings=()):
    return ext.ExtFile(path=Path("hand.ext"), resist_classes=[value for _, value in layer_tech.resist_classes],
                       nodes={node.name: node for node in nodes}, couplings=list(couplings))


@pytest.fixture(scope="module")
def layer_tech():
    return tech.read_tech()


def test_magic_values_read(layer_tech):
    extracted = hand_ext(layer_tech, [hand_node(layer_tech, LI1_RECTANGLE, 1039.65),
                                      hand_node(layer_tech, MET1_RAIL, 383.08)])
    values = wires.magic_values([LI1_RECTANGLE, MET1_RAIL], extracted, layer_tech)
    assert values == {"li1_hand_0": 1039.65, "met1_hand_0": 383.08}


def test_magic_values_missing_node_fails(layer_tech):
    extracted = hand_ext(layer_tech, [hand_node(layer_tech, LI1_RECTANGLE, 1039.65)])
    with pytest.raises(WireStudyError, match="met1_hand_0"):
        wires.magic_values([LI1_RECTANGLE, MET1_RAIL], extracted, layer_tech)


@pytest.mark.parametrize("quantity, factor, passes", [
    ("area",      1 + 0.9e-6, True),
    ("area",      1 + 1.1e-6, False),
    ("area",      1 - 1.1e-6, False),
    ("perimeter", 1 + 0.9e-6, True),
    ("perimeter", 1 + 1.1e-6, False),
    ("perimeter", 1 - 1.1e-6, False),
])
def test_magic_values_geometry_limit(layer_tech, quantity, factor, passes):
    changed = {quantity: getattr(MET1_RAIL, quantity) * factor}
    extracted = hand_ext(layer_tech, [hand_node(layer_tech, MET1_RAIL, 383.08, **changed)])
    if passes:
        assert wires.magic_values([MET1_RAIL], extracted, layer_tech) == {"met1_hand_0": 383.08}
    else:
        with pytest.raises(WireStudyError, match="met1_hand_0"):
            wires.magic_values([MET1_RAIL], extracted, layer_tech)


def test_magic_values_other_class_fails(layer_tech):
    extracted = hand_ext(layer_tech, [hand_node(layer_tech, LI1_RECTANGLE, 1039.65, types="allm1")])
    with pytest.raises(WireStudyError, match="li1_hand_0"):
        wires.magic_values([LI1_RECTANGLE], extracted, layer_tech)


def test_magic_values_coupling_fails(layer_tech):
    nodes = [hand_node(layer_tech, LI1_RECTANGLE, 1039.65), hand_node(layer_tech, MET1_RAIL, 383.08)]
    extracted = hand_ext(layer_tech, nodes, [("li1_hand_0", "met1_hand_0", 0.01)])
    with pytest.raises(WireStudyError, match="coupling"):
        wires.magic_values([LI1_RECTANGLE, MET1_RAIL], extracted, layer_tech)


@pytest.mark.parametrize("factor, passes", [
    (1 + 0.9e-5, True),
    (1 + 1.1e-5, False),
    (1 - 1.1e-5, False),
])
def test_rectangle_check_limit(factor, passes):
    layer_wires = tech.wires()
    values = {"li1_hand_0": 1039.65 * factor}
    if passes:
        wires.check_rectangles([LI1_RECTANGLE], values, layer_wires)
    else:
        with pytest.raises(WireStudyError, match="li1_hand_0"):
            wires.check_rectangles([LI1_RECTANGLE], values, layer_wires)


# ---- Table I of the reference paper --------------------------------------

EPSILON_0_NM = 8.8541878128e-3          # aF/nm

# the paper's Table I as printed: W, T, H, L in nm, field solution and its
# model in fF, its error to two decimals
PAPER_ROWS = [
    ((36, 65, 50, 300),   "0.0141", "0.0139", "-1.17%"),
    ((36, 100, 100, 300), "0.0130", "0.0132", "+1.68%"),
    ((36, 65, 100, 300),  "0.0116", "0.0116", "+0.14%"),
    ((36, 100, 50, 300),  "0.0157", "0.0157", "-0.15%"),
    ((36, 65, 50, 10000), "0.3454", "0.3489", "+1.02%"),
]


def terms_by_hand(width, thickness, height, length):
    """The five terms of equation (9) in aF, in vacuum, each summed over the wire."""
    epsilon = EPSILON_0_NM
    perimeter = 2.0 * (length + width)
    radius_2d = 0.13 * width ** 0.25 * height ** 0.6 * thickness ** 0.15
    radius_3d = 0.15 * length ** 0.15 * width ** 0.15 * height ** 0.4 * thickness ** 0.3
    angle = radius_3d / (height + 0.5 * thickness)

    fringe = 2.0 * epsilon / math.pi * math.log(1.0 + thickness / height)
    lower = 2.0 * 0.275 * math.pi * epsilon / math.log(2.0 * height / radius_2d)
    upper = (1.0 - 2.0 * 0.275) * math.pi * epsilon / math.log(2.0 * (height + thickness) / radius_2d)
    lower_3d = 4.0 / 8.0 * math.pi * epsilon * radius_3d * (1.0 + radius_3d / (2.0 * height))
    upper_3d = (1.0 - 4.0 / 8.0) * math.pi * epsilon * radius_3d * (1.0 + radius_3d / (2.0 * (height + thickness)))
    terminal_fringe = math.pi * epsilon * thickness / (2.0 * math.log(1.0 / math.tan(angle / 2.0)))
    return {"plate": epsilon * width * length / height, "fringe": fringe * perimeter,
            "terminal": (lower + upper) * perimeter, "terminal fringe": 4.0 * terminal_fringe,
            "terminal 3d": 4.0 * (lower_3d + upper_3d)}


def table_rows(text, first):
    """Cells of each table row after the header that begins with first."""
    lines = text.split("\n")
    start = next(number for number, line in enumerate(lines) if line.startswith(f"| {first} |"))
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return rows


# W, T, H, L = 36, 100, 50, 300 nm, eps0 = 8.8541878128e-3 aF/nm
#   r2D   = 0.13 x 2.449490 x 10.45640 x 1.995262                 = 6.643562 nm
#   r3D   = 0.15 x 2.352709 x 1.711770 x 4.781762 x 3.981072      = 11.49987 nm
#   delta = 11.49987 / (50 + 50)                                  = 0.1149987 rad
# per side and nm, aF/nm
#   fringe = (2 eps0 / pi) ln(1 + 100/50),   ln = 1.098612        = 0.006192604
#   lower  = 0.55 pi eps0 / ln(100 / r2D),   ln = 2.711522        = 0.005642196
#   upper  = 0.45 pi eps0 / ln(300 / r2D),   ln = 3.810134        = 0.003285268
# per corner and vertical edge, aF
#   3-D lower = 0.5 pi eps0 r3D (1 + r3D / 100)                   = 0.1783347
#   3-D upper = 0.5 pi eps0 r3D (1 + r3D / 300)                   = 0.1660726
#   terminal fringe = pi eps0 100 / (2 ln(1 / tan(delta/2))),
#                     ln = 2.854879                               = 0.4871704
# over the wire, perimeter 672 nm, aF
#   plate 1.912505, fringe 4.161430, terminal 5.999256,
#   terminal fringe 1.948682, 3-D terminal 1.377629, total 15.39950
#   project's model 0.01540 fF, against 0.0157 fF -1.91%
def test_table1_row_by_hand():
    terms = terms_by_hand(36, 100, 50, 300)
    assert [terms[name] for name in ("plate", "fringe", "terminal", "terminal fringe", "terminal 3d")] == \
           pytest.approx([1.912505, 4.161430, 5.999256, 1.948682, 1.377629], rel=1e-6)
    total = sum(terms.values()) * 1e-3
    assert total == pytest.approx(0.01539950, rel=1e-6)

    row = next(row for row in table_rows(wires.table1("test"), "W, T, H, L (nm)") if row[0] == "36, 100, 50, 300")
    assert row == ["36, 100, 50, 300", "0.0157", "0.0157", "-0.15%", f"{total:.5f}",
                   f"{100 * (total / 0.0157 - 1):+.2f}%", f"{100 * (total / 0.0157 - 1):+.2f}%"]
    assert row[4:6] == ["0.01540", "-1.91%"]


def test_table1_rows_follow_the_paper():
    rows = table_rows(wires.table1("test"), "W, T, H, L (nm)")
    assert len(rows) == len(PAPER_ROWS)
    for row, (geometry, solution, model, error) in zip(rows, PAPER_ROWS):
        total = sum(terms_by_hand(*geometry).values()) * 1e-3
        assert row == [", ".join(str(size) for size in geometry), solution, model, error, f"{total:.5f}",
                       f"{100 * (total / float(solution) - 1):+.2f}%", f"{100 * (total / float(model) - 1):+.2f}%"]


# 36/65/50/300 nm: terminal fringe 1.295358 aF and 3-D terminal 1.205929 aF
# of 13.602776 aF, so (1.295358 + 1.205929) / 13.602776 = 18.39%
def test_table1_term_shares_by_hand():
    text = wires.table1("test")
    terms = terms_by_hand(36, 65, 50, 300)
    total = sum(terms.values())
    assert total == pytest.approx(13.602776, rel=1e-6)

    expected = [[name, f"{value:.4f}", f"{100 * value / total:.1f}%"] for name, value in terms.items()]
    assert table_rows(text, "term") == expected + [["total", f"{total:.4f}", "100.0%"]]

    share = (terms["terminal fringe"] + terms["terminal 3d"]) / total
    assert share == pytest.approx(0.183881, rel=1e-5)
    assert f"The terminal fringe and the 3-D terminal together take {100 * share:.1f}% of the total." in text
    assert "together take 18.4% of the total." in text


# ---- kit pieces and Magic ------------------------------------------------
# a missing Magic or kit makes these tests fail, never skip

@pytest.mark.slow
def test_kit_pieces():
    pieces = wires.read_pieces(kit.CELLS)
    assert Counter(piece.layer for piece in pieces) == {"li1": 75, "met1": 19}

    rails = [piece for piece in pieces if piece.cell == A2BB2O and piece.layer == "met1"]
    assert [rail.name for rail in rails] == ["met1_a2bb2o_1_0", "met1_a2bb2o_1_1"]
    for rail in rails:
        assert rail.polygon.is_box()
        assert (rail.area, rail.perimeter) == pytest.approx((1.7664, 8.32), rel=1e-12)
        assert efd.equivalent_rectangle(rail.area, rail.perimeter) == pytest.approx((0.48, 3.68))


@pytest.mark.slow
def test_isolated_rectangles(tmp_path, layer_tech):
    pieces = [Piece(cell="hand", layer=layer, index=0, polygon=rectangle(10, 0.5), area=5.0, perimeter=21.0)
              for layer in ("li1", "met1")]
    layout = tmp_path / "rectangles.gds"
    wires.write_layout(pieces, layout)
    extracted = wires.extract_layout(layout, tmp_path / "run")
    values = wires.magic_values(pieces, extracted, layer_tech)

    # areacap x area + perimeter x perimeter, from the kit's tech file
    assert values["li1_hand_0"] == pytest.approx(36.99 * 5.0 + 40.70 * 21.0, rel=1e-5)     # 1039.65 aF
    assert values["met1_hand_0"] == pytest.approx(25.78 * 5.0 + 40.57 * 21.0, rel=1e-5)    # 980.87 aF


MET1_PENDING = ("own:layer:met1", "left out of the corner scaling: median |EFD/Magic - 1| 20.0% "
                                  "over the two a2bb2o_1 rails")


@pytest.fixture(scope="module")
def a2bb2o_study(tmp_path_factory):
    build = tmp_path_factory.mktemp("study")
    study = wires.run_study([A2BB2O], build, [OTHER_ROW, MET1_PENDING], "test", "rawcorner wires --cells a2bb2o_1")
    return study, build


@pytest.mark.slow
def test_study_outputs(a2bb2o_study):
    study, build = a2bb2o_study
    expected = [build / "wires" / "li1.csv", build / "wires" / "met1.csv", build / "wires" / wires.RESULT_NAME,
                build / "reports" / "wires_li1.png", build / "reports" / "wires_met1.png",
                build / "reports" / "wires.md", build / "reports" / "table1.md"]
    assert sorted(study.outputs) == sorted(expected)
    for path in expected:
        assert path.stat().st_size > 0, path
    for layer in ("li1", "met1"):
        assert (build / "reports" / f"wires_{layer}.png").read_bytes()[:4] == b"\x89PNG"

    assert study.claimed == ["li1"]
    assert study.summaries["met1"].count == 2
    assert wires.percent(study.summaries["met1"].median_abs) == "20.0%"
    text = (build / "reports" / "wires.md").read_text()
    assert "Layers claimed for the corner scaling: li1." in text
    assert "Generated by `test`. The study covers the cells a2bb2o_1." in text
    assert "--cells" not in text

    # the result file keeps the whole command line and the cells; the report only the command
    written = wires.read_result(build / "wires" / wires.RESULT_NAME)
    assert written.command == "rawcorner wires --cells a2bb2o_1"
    assert written.cells == (A2BB2O,)
    result = written.layers
    assert [(layer, entry.count, entry.passes) for layer, entry in result.items()] == \
           [("li1", study.summaries["li1"].count, True), ("met1", 2, False)]
    assert result["met1"].median_abs == study.summaries["met1"].median_abs


@pytest.mark.slow
def test_study_rail_figures(a2bb2o_study, layer_tech):
    _, build = a2bb2o_study
    with (build / "wires" / "met1.csv").open() as stream:
        rows = list(csv.DictReader(stream))
    assert [row["piece"] for row in rows] == ["met1_a2bb2o_1_0", "met1_a2bb2o_1_1"]

    wire = layer_tech.wire("met1")
    magic = 25.78 * 1.7664 + 40.57 * 8.32                 # 383.08 aF
    model = efd.capacitance(wire.permittivity, 0.48, 3.68, wire.height, wire.thickness)
    assert model == pytest.approx(459.6, abs=0.1)
    for row in rows:
        assert float(row["magic_aF"]) == pytest.approx(magic, rel=1e-5)
        assert float(row["efd_aF"]) == pytest.approx(model, rel=1e-5)
        assert float(row["error"]) == pytest.approx(model / magic - 1, abs=1e-5)


@pytest.mark.slow
def test_study_unlisted_miss_fails(tmp_path):
    with pytest.raises(WireStudyError, match=re.escape("layer met1 is claimed but misses the gate")):
        wires.run_study([A2BB2O], tmp_path, [OTHER_ROW], "test")

    for name in ("wires.md", "table1.md"):
        assert (tmp_path / "reports" / name).stat().st_size > 0


# ---- failures ------------------------------------------------------------

@pytest.mark.slow
def test_stopped_study_leaves_no_result(tmp_path, monkeypatch):
    stale = tmp_path / "wires" / wires.RESULT_NAME
    stale.parent.mkdir()
    stale.write_text((Path(__file__).parent / "cases" / "wires" / "study.toml").read_text())
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))

    with pytest.raises(WireStudyError, match="magic is not on PATH"):
        wires.run_study([A2BB2O], tmp_path, [OTHER_ROW, MET1_PENDING], "test")
    assert not stale.exists()


@pytest.mark.slow
def test_magic_missing_fails(tmp_path, monkeypatch):
    layout = tmp_path / "rectangle.gds"
    wires.write_layout([LI1_RECTANGLE], layout)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))

    with pytest.raises(WireStudyError, match="magic is not on PATH"):
        wires.extract_layout(layout, tmp_path / "run")


@pytest.mark.slow
def test_missing_gds_fails(tmp_path):
    path = tmp_path / "absent.gds"
    with pytest.raises(WireStudyError, match=re.escape(str(path))):
        wires.read_pieces(kit.CELLS, path)


@pytest.mark.slow
def test_unknown_cell_fails():
    with pytest.raises(WireStudyError, match="nokit_cell"):
        wires.read_pieces(["nokit_cell"])
