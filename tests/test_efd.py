# ----------------------------------------------------------------------
# test_efd.py  EFD wire model against hand values and quadrature
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy.integrate import quad

from rawcorner import efd, tech

# paper wire, nm, in vacuum
EPSILON_NM = efd.EPSILON_0 * 1e-3          # aF/nm
PAPER = dict(width=36.0, length=300.0, height=50.0, thickness=65.0)

# li1 wire, um
LI1_AREACAP = 36.99                        # aF/um2
LI1_HEIGHT = 0.9361
LI1_THICKNESS = 0.10
LI1_EPSILON = LI1_AREACAP * LI1_HEIGHT     # aF/um


def paper_components():
    return efd.components(EPSILON_NM, **PAPER)


# ---- hand calculation ------------------------------------------------

# eps = 8.8541878128e-3 aF/nm; W, T, H, L = 36, 65, 50, 300 nm
#
# radii and angle
#   r2D   = 0.13 * 36^0.25 * 50^0.6 * 65^0.15
#         = 0.13 * 2.449490 * 10.456396 * 1.870411           = 6.227848 nm
#   r3D   = 0.15 * 300^0.15 * 36^0.15 * 50^0.4 * 65^0.3
#         = 0.15 * 2.352709 * 1.711770 * 4.781762 * 3.498437 = 10.105710 nm
#   delta = r3D / (H + 0.5 T) = 10.105710 / 82.5             = 0.1224935 rad
#
# per side and unit length, aF/nm
#   fringe = (2 eps / pi) ln(1 + 65/50),       ln = 0.8329091  -> 0.004694901
#   lower  = 0.55 pi eps / ln(100 / r2D),      ln = 2.776139   -> 0.005510868
#   upper  = 0.45 pi eps / ln(230 / r2D),      ln = 3.609049   -> 0.003468314
#
# per corner and per vertical edge, aF
#   3-D lower = 0.5 pi eps r3D (1 + r3D / 100)                 -> 0.1547552
#   3-D upper = 0.5 pi eps r3D (1 + r3D / 230)                 -> 0.1467270
#   terminal fringe = pi eps 65 / (2 ln(1 / tan(delta / 2))),
#                     ln = 2.791593                            -> 0.3238395
#
# summed over the wire, perimeter 2 (300 + 36) = 672 nm, aF
#   plate           = eps 36 * 300 / 50 = 216 eps              = 1.912505
#   fringe          = 0.004694901 * 672                        = 3.154974
#   terminal        = (0.005510868 + 0.003468314) * 672        = 6.034010
#   terminal fringe = 4 * 0.3238395                            = 1.295358
#   3-D terminal    = 4 * (0.1547552 + 0.1467270)              = 1.205929
#   total                                                      = 13.602776

def test_paper_wire_radii_by_hand():
    assert efd.r2d(36.0, 50.0, 65.0) == pytest.approx(6.227848, rel=1e-4)
    assert efd.r3d(**PAPER) == pytest.approx(10.105710, rel=1e-4)
    assert efd.delta(**PAPER) == pytest.approx(0.1224935, rel=1e-4)


def test_paper_wire_side_and_corner_terms_by_hand():
    assert efd.fringe(EPSILON_NM, 50.0, 65.0) == pytest.approx(0.004694901, rel=1e-4)
    assert efd.terminal_lower(EPSILON_NM, 36.0, 50.0, 65.0) == pytest.approx(0.005510868, rel=1e-4)
    assert efd.terminal_upper(EPSILON_NM, 36.0, 50.0, 65.0) == pytest.approx(0.003468314, rel=1e-4)
    assert efd.terminal_3d_lower(EPSILON_NM, **PAPER) == pytest.approx(0.1547552, rel=1e-4)
    assert efd.terminal_3d_upper(EPSILON_NM, **PAPER) == pytest.approx(0.1467270, rel=1e-4)
    assert efd.terminal_fringe(EPSILON_NM, **PAPER) == pytest.approx(0.3238395, rel=1e-4)


def test_paper_wire_components_by_hand():
    parts = paper_components()
    assert parts.plate == pytest.approx(1.912505, rel=1e-4)
    assert parts.fringe == pytest.approx(3.154974, rel=1e-4)
    assert parts.terminal == pytest.approx(6.034010, rel=1e-4)
    assert parts.terminal_fringe == pytest.approx(1.295358, rel=1e-4)
    assert parts.terminal_3d == pytest.approx(1.205929, rel=1e-4)


def test_paper_wire_total_by_hand():
    parts = paper_components()
    assert parts.total == pytest.approx(13.602776, rel=1e-4)
    assert efd.capacitance(EPSILON_NM, **PAPER) == pytest.approx(13.602776, rel=1e-4)

    # shares of the total: 1.295358 / 13.602776 and 2.501287 / 13.602776
    assert parts.terminal_fringe / parts.total == pytest.approx(0.09523, rel=1e-3)
    assert (parts.terminal_fringe + parts.terminal_3d) / parts.total == pytest.approx(0.18388, rel=1e-3)

    # Table I simulation 14.1 aF, model error under 5% in the paper
    assert abs(parts.total / 14.1 - 1.0) < 0.05


# ---- 3-D terminal radius ---------------------------------------------

# li1 wire W, L, H, T = 0.17, 2.0, 0.9361, 0.10 um
#   r3D = 0.15 * 2.0^0.15 * 0.17^0.15 * 0.9361^0.4 * 0.10^0.3
#       = 0.15 * 1.1095695 * 0.7665974 * 0.9739326 * 0.5011872 = 0.062279052 um
# H and T exchanged, H^0.3 T^0.4 = 0.9803850 * 0.3981072     -> 0.049797756 um
R3D_LI1 = 0.062279052


def test_r3d_li1_by_hand():
    width, length, height, thickness = 0.17, 2.0, LI1_HEIGHT, LI1_THICKNESS
    assert efd.r3d(length, width, height, thickness) == pytest.approx(R3D_LI1, rel=1e-6)

    exchanged = 0.15 * length ** 0.15 * width ** 0.15 * height ** 0.3 * thickness ** 0.4
    assert abs(exchanged / R3D_LI1 - 1.0) > 0.10


# ---- terminal fringe against quadrature ------------------------------

@pytest.mark.parametrize("angle", np.geomspace(1e-4, 1.5, 12))
def test_terminal_fringe_closed_form_matches_quadrature(angle):
    integral, _ = quad(lambda theta: 1.0 / math.sin(theta), angle, math.pi / 2,
                       epsabs=0.0, epsrel=1e-12)
    expected = math.pi * EPSILON_NM * 65.0 / (2.0 * integral)
    assert efd.terminal_fringe_at(EPSILON_NM, 65.0, angle) == pytest.approx(expected, rel=1e-9)


# ---- long wire -------------------------------------------------------

@pytest.mark.parametrize("epsilon, width, height, thickness", [
    (EPSILON_NM, 36.0, 50.0, 65.0),
    (LI1_EPSILON, 0.17, LI1_HEIGHT, LI1_THICKNESS),
], ids=["paper", "li1"])
def test_long_wire_tends_to_per_length(epsilon, width, height, thickness):
    per_length = efd.per_length(epsilon, width, height, thickness)
    errors = []
    for multiple in (1e4, 1e5, 1e6):
        length = multiple * width
        total = efd.capacitance(epsilon, width, length, height, thickness)
        errors.append(abs(total / length / per_length - 1.0))

    assert errors[0] < 1e-3
    assert errors[0] > errors[1] > errors[2]


# ---- geometry outside the model --------------------------------------

@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf], ids=["zero", "negative", "nan", "inf"])
@pytest.mark.parametrize("name", ["width", "thickness", "height", "length"])
def test_bad_dimension_fails(name, value):
    geometry = dict(PAPER, **{name: value})
    with pytest.raises(efd.GeometryError):
        efd.capacitance(EPSILON_NM, **geometry)


def test_terminal_fringe_angle_limit():
    for angle in (math.nextafter(math.pi / 2, 2.0), math.pi / 2):
        with pytest.raises(efd.GeometryError):
            efd.terminal_fringe_at(EPSILON_NM, 65.0, angle)

    below = efd.terminal_fringe_at(EPSILON_NM, 65.0, math.nextafter(math.pi / 2, 0.0))
    assert math.isfinite(below) and below > 0.0


def test_terminal_radius_past_plate_image_fails():
    # W = T = 1 um over H = 0.1 nm: r2D = 0.13 * 1e-4^0.6 = 5.18e-4 um, past 2H = 2e-4 um
    width, height, thickness = 1.0, 1e-4, 1.0
    assert efd.r2d(width, height, thickness) > 2.0 * height

    with pytest.raises(efd.GeometryError):
        efd.capacitance(EPSILON_NM, width, 1.0, height, thickness)
    with pytest.raises(efd.GeometryError):
        efd.per_length(EPSILON_NM, width, height, thickness)


# ---- equivalent rectangle --------------------------------------------

def test_equivalent_rectangle_round_trip():
    width, length = efd.equivalent_rectangle(0.17 * 10.0, 2.0 * (0.17 + 10.0))
    assert width == pytest.approx(0.17, rel=1e-12)
    assert length == pytest.approx(10.0, rel=1e-12)


def test_equivalent_rectangle_square():
    width, length = efd.equivalent_rectangle(4.0, 8.0)
    assert width == length == pytest.approx(2.0, rel=1e-12)


def test_equivalent_rectangle_perimeter_too_small_fails():
    with pytest.raises(efd.GeometryError):
        efd.equivalent_rectangle(4.0, 8.0 * (1.0 - 1e-6))


@pytest.mark.parametrize("area, perimeter", [(0.0, 8.0), (4.0, 0.0), (-4.0, 8.0), (4.0, -8.0)])
def test_equivalent_rectangle_bad_input_fails(area, perimeter):
    with pytest.raises(efd.GeometryError):
        efd.equivalent_rectangle(area, perimeter)


# ---- layer permittivity ----------------------------------------------

# eps = areacap x H of what the reader returns, against 3.91 eps0 and 4.01 eps0
@pytest.mark.parametrize("layer, relative", [("li1", 3.91), ("met1", 4.01)])
def test_layer_permittivity(layer, relative):
    kit_tech = tech.read_tech()
    types = tech.WIRE_TYPES[layer]
    height, _ = kit_tech.heights[types]
    epsilon = kit_tech.areacaps[types] * height
    assert round(epsilon / efd.EPSILON_0, 2) == relative
    assert kit_tech.wire(layer).permittivity == pytest.approx(epsilon, rel=1e-12)


def test_li1_plate_is_area_term():
    parts = efd.components(LI1_EPSILON, 0.17, 2.0, LI1_HEIGHT, LI1_THICKNESS)
    # 36.99 aF/um2 * 0.17 um * 2.0 um
    assert parts.plate == pytest.approx(12.5766, rel=1e-12)
