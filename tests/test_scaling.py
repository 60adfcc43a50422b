# ----------------------------------------------------------------------
# test_scaling.py  Corner ratios, geometry and the ext2spice format
# ----------------------------------------------------------------------

import dataclasses
from pathlib import Path

import pytest

from rawcorner import efd, scaling, tech
from rawcorner.classes import CLASS_NAMES, CLASSES, Parts
from rawcorner.ext import ExtFile, Node
from rawcorner.scaling import NetWiring, ScalingError

CASES = Path(__file__).parent / "cases" / "corners"
CLASS = {cap_class.name: cap_class for cap_class in CLASSES}

LI1_EPSILON = 36.99 * 0.9361               # aF/um
MET1_EPSILON = 25.78 * 1.3761
PERMITTIVITIES = {"li1": LI1_EPSILON, "met1": MET1_EPSILON}

NO_WIRING = NetWiring(0.0, 0.0)


@pytest.fixture(scope="module")
def kit_tech():
    return tech.read_tech()


@pytest.fixture(scope="module")
def corners():
    return scaling.read_corners()


@pytest.fixture(scope="module")
def geometry(kit_tech, corners):
    return {name: scaling.corner_geometry(kit_tech, factors) for name, factors in corners.items()}


def wiring_of(li1=NO_WIRING, met1=NO_WIRING):
    return {"li1": li1, "met1": met1}


def rectangle(width, length):
    return NetWiring(width * length, 2.0 * (width + length))


# ---- corner file ---------------------------------------------------------

def test_project_corners():
    assert scaling.read_corners() == {
        "nominal": {"li1": (1.0, 1.0), "met1": (1.0, 1.0)},
        "cmax":    {"li1": (1.1, 0.9), "met1": (1.1, 0.9)},
        "cmin":    {"li1": (0.9, 1.1), "met1": (0.9, 1.1)},
    }


def test_small_positive_factors_accepted():
    corners = scaling.read_corners(CASES / "small_factor.toml")
    assert corners["nominal"] == {"li1": (1.0, 1.0), "met1": (1.0, 1.0)}
    assert corners["thin"] == {"li1": (0.001, 1.0), "met1": (1.0, 0.001)}


def test_missing_corner_file_fails():
    with pytest.raises(ScalingError, match="absent.toml"):
        scaling.read_corners(CASES / "absent.toml")


@pytest.mark.parametrize("case, named", [
    ("garbled",          "garbled.toml"),
    ("missing_layer",    "cmax"),
    ("extra_layer",      "cmax"),
    ("corner_not_table", "cmax"),
    ("no_thickness",     "cmax.li1"),
    ("no_height",        "cmax.met1"),
    ("zero_factor",      "cmax.li1"),
    ("negative_factor",  "cmin.met1"),
    ("string_factor",    "cmax.li1"),
    ("boolean_factor",   "cmax.li1"),
    ("nan_factor",       "cmax.met1"),
    ("inf_factor",       "cmax.met1"),
    ("nominal_off",      "nominal"),
    ("no_nominal",       "nominal"),
])
def test_bad_corner_file_fails(case, named):
    with pytest.raises(ScalingError, match=named):
        scaling.read_corners(CASES / f"{case}.toml")


# ---- geometry ------------------------------------------------------------

def test_cmax_geometry(geometry):
    cmax = geometry["cmax"]
    assert cmax.thickness == pytest.approx({"li1": 0.11, "met1": 0.396}, rel=1e-12)
    assert cmax.height == pytest.approx({"li1": 0.84249, "met1": 1.23849}, rel=1e-12)
    assert cmax.lower_top == pytest.approx(
        {"substrate": 0.0, "diffusion": 0.3262, "poly": 0.5062, "li1": 0.95249}, rel=1e-12)
    assert cmax.lower_top["substrate"] == 0.0


def test_cmin_geometry(geometry):
    cmin = geometry["cmin"]
    assert cmin.thickness == pytest.approx({"li1": 0.09, "met1": 0.324}, rel=1e-12)
    assert cmin.height == pytest.approx({"li1": 1.02971, "met1": 1.51371}, rel=1e-12)
    assert cmin.lower_top["li1"] == pytest.approx(1.11971, rel=1e-12)


def test_nominal_geometry_is_tech_file(kit_tech, geometry):
    nominal = geometry["nominal"]
    for layer in scaling.LAYERS:
        wire = kit_tech.wire(layer)
        assert nominal.thickness[layer] == wire.thickness
        assert nominal.height[layer] == wire.height
    assert nominal.thickness == {"li1": 0.10, "met1": 0.36}
    assert nominal.height == {"li1": 0.9361, "met1": 1.3761}

    diffusion = kit_tech.heights["alldiff"]
    poly = kit_tech.heights["allpoly"]
    assert nominal.lower_top == {
        "substrate": 0.0,
        "diffusion": diffusion[0] + diffusion[1],
        "poly": poly[0] + poly[1],
        "li1": 0.9361 + 0.10,
    }


def test_fixed_lower_conductors_keep_position(geometry):
    for name in ("cmax", "cmin"):
        for lower in ("substrate", "diffusion", "poly"):
            assert geometry[name].lower_top[lower] == geometry["nominal"].lower_top[lower]


@pytest.mark.parametrize("name, gap", [
    ("li1-sub",   0.84249),
    ("li1-diff",  0.51629),
    ("li1-poly",  0.33629),
    ("met1-sub",  1.23849),
    ("met1-diff", 0.91229),
    ("met1-poly", 0.73229),
    ("met1-li1",  0.286),
])
def test_cmax_gap(geometry, name, gap):
    assert geometry["cmax"].gap(CLASS[name]) == pytest.approx(gap, rel=1e-12)


def test_missing_lower_height_fails(kit_tech, corners):
    heights = {types: value for types, value in kit_tech.heights.items() if types != "allpoly"}
    stripped = dataclasses.replace(kit_tech, heights=heights)
    with pytest.raises(ScalingError, match="allpoly"):
        scaling.corner_geometry(stripped, corners["cmax"])


# ---- hand calculation ----------------------------------------------------

# li1 over substrate, W = 2.0 um, L = 5.0 um, eps = 36.99 * 0.9361 = 34.626339 aF/um
# perimeter 2 (2.0 + 5.0) = 14 um
#
# nominal, H = 0.9361 um, T = 0.10 um
#   r2D   = 0.13 * 2^0.25 * H^0.6 * T^0.15
#         = 0.13 * 1.18920712 * 0.961154818 * 0.707945784           = 0.105194782 um
#   r3D   = 0.15 * 5^0.15 * 2^0.15 * H^0.4 * T^0.3
#         = 0.15 * 1.27305012 * 1.10956947 * 0.973932589 * 0.501187234 = 0.103423721 um
#   delta = r3D / (H + T/2) = 0.103423721 / 0.9861                    = 0.104881574 rad
#   per side and unit length, aF/um
#     fringe = (2 eps / pi) ln(1 + T/H),       ln = 0.101496635  -> 2.23737274
#     lower  = 0.55 pi eps / ln(2H / r2D),      ln = 2.87905579   -> 20.7811252
#     upper  = 0.45 pi eps / ln(2(H+T) / r2D),  ln = 2.98055242   -> 16.4237452
#   per corner, aF
#     3-D lower = 5.93606437, 3-D upper = 5.90607186
#     terminal fringe, ln(1 / tan(delta/2)) = 2.94715334         -> 1.8455411
#   summed over the wire, aF
#     plate           = 36.99 * 10                                = 369.9
#     fringe          = 2.23737274 * 14                           = 31.3232184
#     terminal        = (20.7811252 + 16.4237452) * 14            = 520.868185
#     terminal fringe = 4 * 1.8455411                             = 7.38216439
#     3-D terminal    = 4 * (5.93606437 + 5.90607186)             = 47.3685449
#     total                                                       = 976.842112
#
# cmax, H = 0.9361 * 0.9 = 0.84249 um, T = 0.10 * 1.1 = 0.11 um
#   r2D   = 0.13 * 1.18920712 * 0.902274852 * 0.718139645           = 0.100172522 um
#   r3D   = 0.15 * 1.27305012 * 1.10956947 * 0.933739867 * 0.51572455 = 0.102031663 um
#   delta = 0.102031663 / 0.89749                                    = 0.113685571 rad
#   per side and unit length, aF/um
#     fringe, ln = 0.122717816                                    -> 2.70516846
#     lower,  ln = 2.82261506                                     -> 21.1966625
#     upper,  ln = 2.94533287                                     -> 16.6201362
#   per corner, aF
#     3-D lower = 5.88564491, 3-D upper = 5.84683578
#     terminal fringe, ln = 2.86638812                            -> 2.08729649
#   summed over the wire, aF
#     plate           = 34.626339 * 10 / 0.84249                  = 411.0
#     fringe          = 2.70516846 * 14                           = 37.8723585
#     terminal        = (21.1966625 + 16.6201362) * 14            = 529.435182
#     terminal fringe = 4 * 2.08729649                            = 8.34918597
#     3-D terminal    = 4 * (5.88564491 + 5.84683578)             = 46.9299227
#     total                                                       = 1033.58665
#
# ratio 1033.58665 / 976.842112                                   = 1.05808977

HAND = {
    "nominal": dict(r2d=0.105194782, r3d=0.103423721, delta=0.104881574,
                    plate=369.9, fringe=31.3232184, terminal=520.868185,
                    terminal_fringe=7.38216439, terminal_3d=47.3685449, total=976.842112),
    "cmax":    dict(r2d=0.100172522, r3d=0.102031663, delta=0.113685571,
                    plate=411.0, fringe=37.8723585, terminal=529.435182,
                    terminal_fringe=8.34918597, terminal_3d=46.9299227, total=1033.58665),
}


@pytest.mark.parametrize("corner", ["nominal", "cmax"])
def test_li1_sub_wire_by_hand(geometry, corner):
    hand = HAND[corner]
    place = geometry[corner]
    gap = place.gap(CLASS["li1-sub"])
    thickness = place.thickness["li1"]

    assert efd.r2d(2.0, gap, thickness) == pytest.approx(hand["r2d"], rel=1e-6)
    assert efd.r3d(5.0, 2.0, gap, thickness) == pytest.approx(hand["r3d"], rel=1e-6)
    assert efd.delta(5.0, 2.0, gap, thickness) == pytest.approx(hand["delta"], rel=1e-6)

    parts = efd.components(LI1_EPSILON, 2.0, 5.0, gap, thickness)
    for name in ("plate", "fringe", "terminal", "terminal_fringe", "terminal_3d"):
        assert getattr(parts, name) == pytest.approx(hand[name], rel=1e-6), name
    assert parts.total == pytest.approx(hand["total"], rel=1e-6)


def test_li1_sub_cmax_ratio_by_hand(geometry):
    ratio = scaling.wire_ratio(CLASS["li1-sub"], 2.0, 5.0, LI1_EPSILON, geometry["nominal"], geometry["cmax"])
    assert ratio == pytest.approx(1.05808977, rel=1e-6)


# li1 over diffusion at cmin, W = 2.0 um, L = 5.0 um, diffusion top 0.3262 um
#   nominal gap 0.9361 - 0.3262 = 0.6099 um, T = 0.10 um
#     r2D 0.0813497142, r3D 0.0871354167, delta 0.132043365
#     plate 567.737973 + fringe 46.8564918 + terminal 549.01433
#     + terminal fringe 8.00950897 + 3-D 40.4326745               = 1212.05098 aF
#   cmin gap 0.9361 * 1.1 - 0.3262 = 0.70351 um, T = 0.09 um
#     r2D 0.0872367329, r3D 0.089386539, delta 0.119419298
#     plate 492.193984 + fringe 37.1521276 + terminal 537.475554
#     + terminal fringe 6.95073883 + 3-D 41.2253364               = 1114.99774 aF
#   ratio 1114.99774 / 1212.05098                                 = 0.919926439

def test_li1_diff_cmin_ratio_by_hand(geometry):
    nominal, cmin = geometry["nominal"], geometry["cmin"]
    cap_class = CLASS["li1-diff"]
    assert nominal.gap(cap_class) == pytest.approx(0.6099, rel=1e-12)
    assert cmin.gap(cap_class) == pytest.approx(0.70351, rel=1e-12)

    before = efd.capacitance(LI1_EPSILON, 2.0, 5.0, nominal.gap(cap_class), nominal.thickness["li1"])
    after = efd.capacitance(LI1_EPSILON, 2.0, 5.0, cmin.gap(cap_class), cmin.thickness["li1"])
    assert before == pytest.approx(1212.05098, rel=1e-6)
    assert after == pytest.approx(1114.99774, rel=1e-6)

    ratio = scaling.wire_ratio(cap_class, 2.0, 5.0, LI1_EPSILON, nominal, cmin)
    assert ratio == pytest.approx(0.919926439, rel=1e-6)


# ---- nominal ratios ------------------------------------------------------

SHAPES = [(0.17, 2.0), (2.0, 5.0), (0.5, 0.5), (0.14, 40.0)]


@pytest.mark.parametrize("width, length", SHAPES)
def test_nominal_wire_ratio_is_one(geometry, width, length):
    nominal = geometry["nominal"]
    for cap_class in CLASSES:
        if cap_class.upper is None:
            continue
        epsilon = PERMITTIVITIES[cap_class.upper]
        assert scaling.wire_ratio(cap_class, width, length, epsilon, nominal, nominal) == 1.0, cap_class.name


@pytest.mark.parametrize("width, length", SHAPES)
def test_nominal_part_ratio_is_one(geometry, width, length):
    nominal = geometry["nominal"]
    wiring = {"A": wiring_of(rectangle(width, length), rectangle(length, width)),
              "B": wiring_of(rectangle(0.17, 3.0), rectangle(0.14, 7.0))}
    for cap_class in CLASSES:
        epsilon = PERMITTIVITIES.get(cap_class.upper)
        assert scaling.part_ratio(cap_class, ("A", "B"), wiring, epsilon, nominal, nominal) == 1.0, cap_class.name


@pytest.mark.parametrize("corner", ["cmax", "cmin"])
@pytest.mark.parametrize("name, layer", [("li1-li1", "li1"), ("met1-met1", "met1")])
def test_sidewall_ratio_is_thickness_ratio(geometry, corner, name, layer):
    nominal, place = geometry["nominal"], geometry[corner]
    expected = place.thickness[layer] / nominal.thickness[layer]
    assert expected == pytest.approx(1.1 if corner == "cmax" else 0.9, rel=1e-12)

    for width, length in SHAPES:
        assert scaling.wire_ratio(CLASS[name], width, length, PERMITTIVITIES[layer], nominal, place) == expected
    wiring = {"A": wiring_of(rectangle(2.0, 5.0), rectangle(2.0, 5.0))}
    assert scaling.part_ratio(CLASS[name], ("A", "B"), wiring, PERMITTIVITIES[layer], nominal, place) == expected


# ---- part ratio ----------------------------------------------------------

def test_part_ratio_area_weighted(geometry):
    nominal, cmax = geometry["nominal"], geometry["cmax"]
    cap_class = CLASS["li1-sub"]
    narrow = rectangle(0.17, 20.0)         # 3.4 um2, 40.34 um
    wide = rectangle(2.0, 5.0)             # 10 um2, 14 um
    ratio_narrow = scaling.wire_ratio(cap_class, 0.17, 20.0, LI1_EPSILON, nominal, cmax)
    ratio_wide = scaling.wire_ratio(cap_class, 2.0, 5.0, LI1_EPSILON, nominal, cmax)
    assert abs(ratio_narrow - ratio_wide) > 0.02

    expected = (3.4 * ratio_narrow + 10.0 * ratio_wide) / 13.4
    found = []
    for first, second in ((narrow, wide), (wide, narrow)):
        wiring = {"A": wiring_of(li1=first), "B": wiring_of(li1=second)}
        for pair in (("A", "B"), ("B", "A"), frozenset(("A", "B"))):
            found.append(scaling.part_ratio(cap_class, pair, wiring, LI1_EPSILON, nominal, cmax))
    assert found == pytest.approx([expected] * len(found), rel=1e-9)
    assert len(set(found)) == 1

    # plain mean, perimeter weights and the wide net alone
    assert abs(found[0] - (ratio_narrow + ratio_wide) / 2.0) > 0.005
    assert abs(found[0] - (40.34 * ratio_narrow + 14.0 * ratio_wide) / 54.34) > 0.005
    assert abs(found[0] - ratio_wide) > 0.005


def test_part_ratio_ignores_net_without_layer(geometry):
    nominal, cmax = geometry["nominal"], geometry["cmax"]
    cap_class = CLASS["li1-sub"]
    wiring = {"A": wiring_of(li1=rectangle(2.0, 5.0)),
              "B": wiring_of(met1=rectangle(0.14, 7.0))}
    alone = scaling.wire_ratio(cap_class, 2.0, 5.0, LI1_EPSILON, nominal, cmax)
    for pair in (("A", "B"), ("B", "A"), ("A", "VGND")):
        assert scaling.part_ratio(cap_class, pair, wiring, LI1_EPSILON, nominal, cmax) == pytest.approx(
            alone, rel=1e-12)


def test_part_ratio_neither_net_carries_layer_fails(geometry):
    nominal, cmax = geometry["nominal"], geometry["cmax"]
    wiring = {"A": wiring_of(met1=rectangle(2.0, 5.0)), "B": wiring_of()}
    with pytest.raises(ScalingError, match=r"A and B"):
        scaling.part_ratio(CLASS["li1-sub"], ("B", "A"), wiring, LI1_EPSILON, nominal, cmax)
    with pytest.raises(ScalingError, match=r"A and VGND"):
        scaling.part_ratio(CLASS["met1-li1"], ("A", "VGND"), {"A": wiring_of()}, MET1_EPSILON, nominal, cmax)


def test_part_ratio_other_is_one(geometry):
    ratio = scaling.part_ratio(CLASS["other"], ("A", "B"), {}, None, geometry["nominal"], geometry["cmax"])
    assert ratio == 1.0


# ---- net wiring ----------------------------------------------------------

def test_net_wiring_reads_li1_and_met1(kit_tech):
    count = len(kit_tech.resist_classes)
    li1 = kit_tech.resist_index("allli")
    met1 = kit_tech.resist_index("allm1")
    areas = [0.5] * count
    perimeters = [3.0] * count
    areas[li1], perimeters[li1] = 10.0, 14.0
    areas[met1], perimeters[met1] = 0.98, 14.28
    extracted = ExtFile(path=Path("cell.ext"), resist_classes=[value for _, value in kit_tech.resist_classes],
                        nodes={"Y": Node("Y", 120.0, areas, perimeters)})

    wiring = scaling.net_wiring(extracted, kit_tech)
    assert wiring == {"Y": {"li1": NetWiring(10.0, 14.0), "met1": NetWiring(0.98, 14.28)}}


# ---- ratios of a cell ----------------------------------------------------

def pair_parts(**values):
    parts = dict.fromkeys(CLASS_NAMES, 0.0)
    parts.update({name.replace("_", "-"): value for name, value in values.items()})
    return parts


A_VGND = frozenset(("A", "VGND"))
VPWR_VGND = frozenset(("VPWR", "VGND"))

CELL_PARTS = Parts(
    nominal={A_VGND: 175.0, VPWR_VGND: 30.0},
    parts={A_VGND: pair_parts(li1_sub=100.0, li1_li1=5.0, met1_sub=50.0, other=20.0),
           VPWR_VGND: pair_parts(met1_sub=30.0)},
    interaction={A_VGND: 0.0, VPWR_VGND: 0.0},
)
CELL_WIRING = {
    "A":    wiring_of(li1=rectangle(2.0, 5.0)),
    "VGND": wiring_of(met1=rectangle(0.5, 8.0)),
    "VPWR": wiring_of(),
}


@pytest.mark.parametrize("corner", ["cmax", "cmin"])
def test_ratios_for_li1_claimed(geometry, corner):
    ratios = scaling.ratios_for(CELL_PARTS, CELL_WIRING, PERMITTIVITIES, geometry["nominal"], geometry[corner],
                                ["li1"])
    assert set(ratios) == {A_VGND, VPWR_VGND}
    assert set(ratios[A_VGND]) == set(CLASS_NAMES)

    k = ratios[A_VGND]["li1-sub"]
    if corner == "cmax":
        assert k > 1.0
        assert k == pytest.approx(1.05808977, rel=1e-6)
        assert ratios[A_VGND]["li1-li1"] == pytest.approx(1.1, rel=1e-12)
    else:
        assert k < 1.0
        assert ratios[A_VGND]["li1-li1"] == pytest.approx(0.9, rel=1e-12)

    # met1 not claimed, zero parts and other
    for name in CLASS_NAMES:
        if name not in ("li1-sub", "li1-li1"):
            assert ratios[A_VGND][name] == 1.0, name
    assert ratios[VPWR_VGND] == dict.fromkeys(CLASS_NAMES, 1.0)


def test_ratios_for_met1_claimed(geometry):
    ratios = scaling.ratios_for(CELL_PARTS, CELL_WIRING, PERMITTIVITIES, geometry["nominal"], geometry["cmax"],
                                ["li1", "met1"])
    assert ratios[VPWR_VGND]["met1-sub"] > 1.0
    assert ratios[A_VGND]["met1-sub"] == pytest.approx(ratios[VPWR_VGND]["met1-sub"], rel=1e-12)


def test_ratios_for_nothing_claimed(geometry):
    ratios = scaling.ratios_for(CELL_PARTS, CELL_WIRING, PERMITTIVITIES, geometry["nominal"], geometry["cmax"], [])
    assert ratios == {pair: dict.fromkeys(CLASS_NAMES, 1.0) for pair in CELL_PARTS.parts}


def test_ratios_for_claimed_part_without_wiring_fails(geometry):
    parts = Parts(nominal={VPWR_VGND: 8.0}, parts={VPWR_VGND: pair_parts(li1_sub=8.0)},
                  interaction={VPWR_VGND: 0.0})
    with pytest.raises(ScalingError, match="VGND and VPWR"):
        scaling.ratios_for(parts, CELL_WIRING, PERMITTIVITIES, geometry["nominal"], geometry["cmax"], ["li1"])


# ---- ext2spice number format ---------------------------------------------

# just past each limit, f below 0.9999e-13 F and p below 1.0001e-10 F
FORMATTED = [
    (0.0,        "0"),
    (0.9,        "0"),
    (0.99999,    "0"),
    (1.0,        "0.001f"),
    (78.03,      "0.07803f"),
    (454.0,      "0.454f"),
    (12345.678,  "12.34568f"),
    (83896.093,  "83.8961f"),          # double precision gives 83.89609f
    (99989.99,   "99.98999f"),
    (99990.0,    "0.09999p"),
    (99990.01,   "0.09999p"),
    (1.0e8,      "100p"),
    (1.00009e8,  "100.009p"),
]


@pytest.mark.parametrize("value, token", FORMATTED)
def test_format_capacitance(value, token):
    assert scaling.format_capacitance(value) == token


@pytest.mark.parametrize("value", [1.0001e8, 1.00011e8, 1.0e9])
def test_format_beyond_p_range_fails(value):
    with pytest.raises(ScalingError):
        scaling.format_capacitance(value)


@pytest.mark.parametrize("value, token", FORMATTED)
def test_parse_capacitance_round_trip(value, token):
    parsed = scaling.parse_capacitance(token)
    assert scaling.format_capacitance(parsed) == token
    if token == "0":
        assert parsed == 0.0
    else:
        assert parsed == pytest.approx(value, rel=1e-6)


def test_parse_capacitance_units():
    assert scaling.parse_capacitance("0") == 0.0
    assert scaling.parse_capacitance("0.454f") == pytest.approx(454.0, rel=1e-12)
    assert scaling.parse_capacitance("0.454p") == pytest.approx(454000.0, rel=1e-12)


@pytest.mark.parametrize("token", ["0.1", "abc", "1.2x", "", "f", "1.2.3f", "0.454 f"])
def test_parse_garbled_capacitance_fails(token):
    with pytest.raises(ScalingError):
        scaling.parse_capacitance(token)


@pytest.mark.slow
def test_extracted_tokens_round_trip(extraction):
    count = 0
    for cell, path in extraction["netlists"].items():
        for _, pair, words in scaling.capacitor_lines(Path(path).read_text()):
            token = words[3]
            assert scaling.format_capacitance(scaling.parse_capacitance(token)) == token, (cell, sorted(pair))
            count += 1
    assert len(extraction["netlists"]) == 6
    assert count > 0


# ---- netlist -------------------------------------------------------------

NETLIST = """\
* cell file created from cell.ext - technology: sky130A

.subckt cell A Y VGND VPWR
R0 A Y 12.8
C0 A Y 0.454f
C1 A VGND 0.07803f
C2 Y VGND 12.34568f
C3 VPWR VGND 0.001f $ **FLOATING
.ends
"""

A_Y = frozenset(("A", "Y"))
Y_VGND = frozenset(("Y", "VGND"))

NETLIST_PARTS = Parts(
    nominal={A_Y: 454.0, A_VGND: 78.03, Y_VGND: 12345.678, VPWR_VGND: 1.0},
    parts={A_Y: pair_parts(li1_li1=10.0, li1_sub=400.0, other=44.0),
           A_VGND: pair_parts(li1_sub=70.0, other=8.03),
           Y_VGND: pair_parts(li1_sub=12000.0, met1_sub=345.678),
           VPWR_VGND: pair_parts(other=1.0)},
    interaction={},
)


def unit_ratios(parts):
    return {pair: dict.fromkeys(CLASS_NAMES, 1.0) for pair in parts.parts}


def test_capacitor_lines():
    assert scaling.capacitor_lines(NETLIST) == [
        (4, A_Y, ["C0", "A", "Y", "0.454f"]),
        (5, A_VGND, ["C1", "A", "VGND", "0.07803f"]),
        (6, Y_VGND, ["C2", "Y", "VGND", "12.34568f"]),
        (7, VPWR_VGND, ["C3", "VPWR", "VGND", "0.001f", "$", "**FLOATING"]),
    ]


def test_unit_ratios_keep_text():
    assert scaling.scale_text(NETLIST, NETLIST_PARTS, unit_ratios(NETLIST_PARTS)) == NETLIST


def test_one_ratio_moves_one_capacitor():
    ratios = unit_ratios(NETLIST_PARTS)
    ratios[A_Y]["li1-li1"] = 1.5
    scaled = scaling.scale_text(NETLIST, NETLIST_PARTS, ratios).split("\n")
    before = NETLIST.split("\n")

    # 454 aF + (1.5 - 1) * 10 aF
    assert scaled[4] == "C0 A Y 0.459f"
    assert [line for number, line in enumerate(scaled) if number != 4] == \
           [line for number, line in enumerate(before) if number != 4]


# a double space and a tab before the value, which a split on single spaces miscounts
def test_uneven_spacing_moves_the_value():
    text = NETLIST.replace("C0 A Y 0.454f", "C0  A Y\t0.454f").replace("C1 A VGND", "C1 A\tVGND")
    ratios = unit_ratios(NETLIST_PARTS)
    ratios[A_Y]["li1-li1"] = 1.5
    ratios[A_VGND]["li1-sub"] = 2.0
    scaled = scaling.scale_text(text, NETLIST_PARTS, ratios).split("\n")

    # 454 aF + (1.5 - 1) * 10 aF, and 78.03 aF + (2 - 1) * 70 aF
    assert scaled[4] == "C0 A Y 0.459f"
    assert scaled[5] == "C1 A VGND 0.14803f"
    assert scaled[6:] == NETLIST.split("\n")[6:]


def test_capacitor_without_parts_fails():
    parts = dataclasses.replace(NETLIST_PARTS, parts={pair: value for pair, value in NETLIST_PARTS.parts.items()
                                                      if pair != Y_VGND})
    with pytest.raises(ScalingError, match="VGND Y"):
        scaling.scale_text(NETLIST, parts, unit_ratios(NETLIST_PARTS))


# ---- header --------------------------------------------------------------

@pytest.mark.parametrize("claimed, kept", [
    (["li1"],         ["met1"]),
    (["li1", "met1"], []),
    ([],              ["li1", "met1"]),
])
def test_header_round_trip(geometry, claimed, kept):
    lines = scaling.header_lines("tt_025C_1v80", "cmax", geometry["cmax"], claimed)
    found = scaling.read_header("\n".join(lines) + "\n" + NETLIST)
    assert found["library"] == "tt_025C_1v80"
    assert found["interconnect"] == "cmax"
    assert found["layers"].keys() == {"li1", "met1"}
    assert found["layers"]["li1"] == pytest.approx((0.11, 0.84249), rel=1e-12)
    assert found["layers"]["met1"] == pytest.approx((0.396, 1.23849), rel=1e-12)
    assert found["scaled"] == claimed
    assert found["kept"] == kept


@pytest.mark.parametrize("missing", [
    "* rawcorner corner netlist",
    "* interconnect corner",
    "* li1 thickness",
    "* met1 thickness",
    "* scaled by the wire model",
])
def test_incomplete_header_fails(geometry, missing):
    lines = scaling.header_lines("tt_025C_1v80", "cmin", geometry["cmin"], ["li1"])
    kept = [line for line in lines if not line.startswith(missing)]
    assert len(kept) == len(lines) - 1
    with pytest.raises(ScalingError):
        scaling.read_header("\n".join(kept) + "\n" + NETLIST)
