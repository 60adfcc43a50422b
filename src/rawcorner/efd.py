# ----------------------------------------------------------------------
# efd.py  Finite-wire capacitance by field decomposition
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

# Any consistent length unit serves; the project uses um and aF/um for
# permittivity, so capacitances come out in aF.
EPSILON_0 = 8.8541878128          # aF/um

P1 = 0.275                         # lower share of the 2-D terminal circle
P2 = 1.0 / 8.0                     # lower share of the 3-D terminal sphere


class GeometryError(ValueError):
    pass


def _check(**dimensions):
    for name, value in dimensions.items():
        if not (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0):
            raise GeometryError(f"{name} = {value!r} is outside the wire model (must be positive and finite)")


# ---- radii ---------------------------------------------------------------

def r2d(width, height, thickness):
    _check(width=width, height=height, thickness=thickness)
    return 0.13 * width ** 0.25 * height ** 0.6 * thickness ** 0.15


def r3d(length, width, height, thickness):
    _check(length=length, width=width, height=height, thickness=thickness)
    return 0.15 * length ** 0.15 * width ** 0.15 * height ** 0.4 * thickness ** 0.3


def delta(length, width, height, thickness):
    """Start angle of the terminal fringe, with the thick-wire compensation."""
    return r3d(length, width, height, thickness) / (height + 0.5 * thickness)


# ---- 2-D terms, per unit length and side ---------------------------------

def plate(epsilon, width, length, height):
    _check(epsilon=epsilon, width=width, length=length, height=height)
    return epsilon * width * length / height


def fringe(epsilon, height, thickness):
    """Quarter-circle field lines from the sidewall to the plate."""
    _check(epsilon=epsilon, height=height, thickness=thickness)
    return 2.0 * epsilon / math.pi * math.log(1.0 + thickness / height)


def _log_ratio(distance, radius):
    ratio = distance / radius
    if ratio <= 1.0:
        raise GeometryError(f"terminal radius {radius:.4g} reaches the plate image at {distance:.4g}")
    return math.log(ratio)


def terminal_lower(epsilon, width, height, thickness):
    radius = r2d(width, height, thickness)
    return 2.0 * P1 * math.pi * epsilon / _log_ratio(2.0 * height, radius)


def terminal_upper(epsilon, width, height, thickness):
    radius = r2d(width, height, thickness)
    return (1.0 - 2.0 * P1) * math.pi * epsilon / _log_ratio(2.0 * (height + thickness), radius)


# ---- 3-D terms, per corner and per vertical edge -------------------------

def terminal_3d_lower(epsilon, length, width, height, thickness):
    radius = r3d(length, width, height, thickness)
    return 4.0 * P2 * math.pi * epsilon * radius * (1.0 + radius / (2.0 * height))


def terminal_3d_upper(epsilon, length, width, height, thickness):
    radius = r3d(length, width, height, thickness)
    return (1.0 - 4.0 * P2) * math.pi * epsilon * radius * (1.0 + radius / (2.0 * (height + thickness)))


def terminal_fringe_at(epsilon, thickness, angle):
    """Closed form of the flux integral from angle to pi/2."""
    _check(epsilon=epsilon, thickness=thickness, angle=angle)
    if angle >= math.pi / 2:
        raise GeometryError(f"terminal fringe angle {angle:.4g} rad is pi/2 or more")
    return math.pi * epsilon * thickness / (2.0 * math.log(1.0 / math.tan(0.5 * angle)))


def terminal_fringe(epsilon, length, width, height, thickness):
    return terminal_fringe_at(epsilon, thickness, delta(length, width, height, thickness))


# ---- total ---------------------------------------------------------------

@dataclass(frozen=True)
class Components:
    plate: float
    fringe: float
    terminal: float
    terminal_fringe: float
    terminal_3d: float

    @property
    def total(self):
        return self.plate + self.fringe + self.terminal + self.terminal_fringe + self.terminal_3d


def components(epsilon, width, length, height, thickness):
    """Terms of the total, each already summed over the wire."""
    _check(epsilon=epsilon, width=width, length=length, height=height, thickness=thickness)
    perimeter = 2.0 * (length + width)
    side_terminal = (terminal_lower(epsilon, width, height, thickness)
                     + terminal_upper(epsilon, width, height, thickness))
    corner_terminal = (terminal_3d_lower(epsilon, length, width, height, thickness)
                       + terminal_3d_upper(epsilon, length, width, height, thickness))
    return Components(
        plate=plate(epsilon, width, length, height),
        fringe=fringe(epsilon, height, thickness) * perimeter,
        terminal=side_terminal * perimeter,
        terminal_fringe=4.0 * terminal_fringe(epsilon, length, width, height, thickness),
        terminal_3d=4.0 * corner_terminal,
    )


def capacitance(epsilon, width, length, height, thickness):
    return components(epsilon, width, length, height, thickness).total


def per_length(epsilon, width, height, thickness):
    """2-D capacitance per unit length of an infinitely long wire."""
    _check(epsilon=epsilon, width=width, height=height, thickness=thickness)
    side = (fringe(epsilon, height, thickness) + terminal_lower(epsilon, width, height, thickness)
            + terminal_upper(epsilon, width, height, thickness))
    return epsilon * width / height + 2.0 * side


# ---- equivalent rectangle ------------------------------------------------

def equivalent_rectangle(area, perimeter):
    """Width and length of the rectangle with this area and perimeter."""
    _check(area=area, perimeter=perimeter)
    half = perimeter / 2.0
    discriminant = half * half - 4.0 * area
    # a square gives zero; rounding of a near-square may dip just below
    if discriminant < -1e-9 * half * half:
        raise GeometryError(f"no rectangle has area {area:.6g} and perimeter {perimeter:.6g}")
    root = math.sqrt(max(discriminant, 0.0))
    return (half - root) / 2.0, (half + root) / 2.0
