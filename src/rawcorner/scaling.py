# ----------------------------------------------------------------------
# scaling.py  Corner netlists by wire-model ratios of class parts
# ----------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import efd
from .classes import CLASSES, CLASS_NAMES

LAYERS = ("li1", "met1")
CORNER_FILE = Path(__file__).resolve().parents[2] / "corners" / "interconnect.toml"

# lower conductors that keep their nominal position, by Magic type
FIXED_LOWER = {"diffusion": "alldiff", "poly": "allpoly"}

# reference length of the end capacitance in the RC tables, um
END_LENGTH_UM = 10.0
WIDTH_MULTIPLES = (1, 2, 4)


class ScalingError(RuntimeError):
    pass


# ---- corner file ---------------------------------------------------------

def read_corners(path=None):
    """Thickness and height factor of each layer at each interconnect corner."""
    path = Path(path) if path else CORNER_FILE
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ScalingError(f"cannot read corner file {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ScalingError(f"{path}: {error}") from None

    corners = {}
    for name, layers in data.items():
        if not isinstance(layers, dict) or set(layers) != set(LAYERS):
            raise ScalingError(f"{path}: corner {name} must give exactly the layers {', '.join(LAYERS)}")
        corners[name] = {}
        for layer, factors in layers.items():
            if not isinstance(factors, dict) or set(factors) != {"thickness", "height"}:
                raise ScalingError(f"{path}: {name}.{layer} must give thickness and height")
            values = (factors["thickness"], factors["height"])
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                       and math.isfinite(value) and value > 0 for value in values):
                raise ScalingError(f"{path}: {name}.{layer} factors must be positive numbers")
            corners[name][layer] = tuple(float(value) for value in values)
    if "nominal" not in corners or any(factors != (1.0, 1.0) for factors in corners["nominal"].values()):
        raise ScalingError(f"{path}: corner nominal must have factors of exactly 1.0")
    return corners


# ---- geometry ------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    thickness: dict     # layer -> um
    height: dict        # layer -> um, bottom above the substrate
    lower_top: dict     # lower conductor -> um

    def gap(self, cap_class):
        """Distance from the top of the lower conductor to the bottom of the wire."""
        return self.height[cap_class.upper] - self.lower_top[cap_class.lower]


def corner_geometry(layer_tech, factors):
    wires = {layer: layer_tech.wire(layer) for layer in LAYERS}
    thickness = {layer: wires[layer].thickness * factors[layer][0] for layer in LAYERS}
    height = {layer: wires[layer].height * factors[layer][1] for layer in LAYERS}
    lower_top = {"substrate": 0.0, "li1": height["li1"] + thickness["li1"]}
    for lower, types in FIXED_LOWER.items():
        if types not in layer_tech.heights:
            raise ScalingError(f"{layer_tech.path}: no height line for {types}")
        bottom, size = layer_tech.heights[types]
        lower_top[lower] = bottom + size
    return Geometry(thickness=thickness, height=height, lower_top=lower_top)


# ---- ratios --------------------------------------------------------------

def wire_ratio(cap_class, width, length, permittivity, nominal, corner):
    """Corner to nominal capacitance of one net's wiring for one class."""
    layer = cap_class.upper
    if cap_class.lower == "sidewall":
        return corner.thickness[layer] / nominal.thickness[layer]
    before = efd.capacitance(permittivity, width, length, nominal.gap(cap_class), nominal.thickness[layer])
    after = efd.capacitance(permittivity, width, length, corner.gap(cap_class), corner.thickness[layer])
    return after / before


@dataclass
class NetWiring:
    area: float          # um2 on the layer
    perimeter: float     # um on the layer


def net_wiring(extracted, layer_tech):
    """Area and perimeter of every node's li1 and met1."""
    indexes = {layer: layer_tech.resist_index(layer_tech.wire(layer).types) for layer in LAYERS}
    return {name: {layer: NetWiring(node.areas[index], node.perimeters[index]) for layer, index in indexes.items()}
            for name, node in extracted.nodes.items()}


def part_ratio(cap_class, pair, wiring, permittivity, nominal, corner):
    """Area-weighted ratio over the nets of the pair that carry the class's wire layer."""
    if cap_class.upper is None:
        return 1.0
    if cap_class.lower == "sidewall":
        return corner.thickness[cap_class.upper] / nominal.thickness[cap_class.upper]
    carriers = [wiring[name][cap_class.upper] for name in sorted(pair)
                if name in wiring and wiring[name][cap_class.upper].area > 0]
    if not carriers:
        raise ScalingError(f"class {cap_class.name} part between {' and '.join(sorted(pair))}: "
                           f"neither net carries {cap_class.upper}")
    weighted = 0.0
    total = 0.0
    for net in carriers:
        width, length = efd.equivalent_rectangle(net.area, net.perimeter)
        weighted += net.area * wire_ratio(cap_class, width, length, permittivity, nominal, corner)
        total += net.area
    return weighted / total


# ---- ext2spice number format ---------------------------------------------

def format_capacitance(value_af):
    """A capacitance as ext2spice prints it: single precision, 5 decimals, SI suffix."""
    value = np.float32(value_af * 1e-18)
    magnitude = abs(value)
    suffix = ""
    if magnitude < np.float32(1.0e-18):
        pass
    elif magnitude < np.float32(0.9999e-13):
        suffix, value = "f", np.float32(float(value) * 1.0e15)
    elif magnitude < np.float32(1.0001e-10):
        suffix, value = "p", np.float32(float(value) * 1.0e12)
    else:
        raise ScalingError(f"capacitance {value_af} aF is beyond the formatter's range")
    text = f"{float(value):.5f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text + suffix


TOKEN = re.compile(r"^(-?\d+(?:\.\d+)?)([fp]?)$")


def parse_capacitance(token):
    """A capacitance token of a netlist, in aF."""
    match = TOKEN.match(token)
    if not match:
        raise ScalingError(f"cannot read capacitance {token!r}")
    number, suffix = match.groups()
    if not suffix and float(number) != 0.0:
        raise ScalingError(f"capacitance {token!r} has no unit")
    return float(number) * {"f": 1e3, "p": 1e6, "": 0.0}[suffix]


# ---- netlist -------------------------------------------------------------

def capacitor_lines(text):
    """(line index, node pair, words) of every capacitor line, the value being words[3]."""
    found = []
    for index, line in enumerate(text.split("\n")):
        words = line.split()
        if len(words) >= 4 and words[0][:1] in ("C", "c"):
            found.append((index, frozenset(words[1:3]), words))
    return found


def scale_text(text, parts, ratios):
    """The netlist with each capacitor moved by its parts: C' = C + sum (k - 1) part."""
    lines = text.split("\n")
    for index, pair, words in capacitor_lines(text):
        if pair not in parts.parts:
            raise ScalingError(f"capacitor {' '.join(sorted(pair))} has no class parts")
        value = parse_capacitance(words[3])
        value += sum((ratios[pair][name] - 1.0) * parts.parts[pair][name] for name in CLASS_NAMES)

        # the line is rebuilt from the words that found it, single-spaced as ext2spice writes it
        lines[index] = " ".join(words[:3] + [format_capacitance(value)] + words[4:])
    return "\n".join(lines)


def ratios_for(parts, wiring, permittivities, nominal, corner, claimed):
    """k of every class part of every capacitor; layers not claimed keep 1."""
    ratios = {}
    for pair in parts.parts:
        ratios[pair] = {}
        for cap_class in CLASSES:
            if cap_class.upper is None or cap_class.upper not in claimed or not parts.parts[pair][cap_class.name]:
                ratios[pair][cap_class.name] = 1.0
                continue
            ratios[pair][cap_class.name] = part_ratio(cap_class, pair, wiring, permittivities[cap_class.upper],
                                                      nominal, corner)
    return ratios


def header_lines(library_corner, interconnect, geometry, claimed):
    lines = [
        f"* rawcorner corner netlist: library corner {library_corner}",
        f"* interconnect corner {interconnect}",
    ]
    for layer in LAYERS:
        lines.append(f"* {layer} thickness {geometry.thickness[layer]:.6g} um height {geometry.height[layer]:.6g} um")
    kept = [layer for layer in LAYERS if layer not in claimed]
    lines.append(f"* scaled by the wire model: {', '.join(claimed) or 'none'}; "
                 f"kept at k = 1: {', '.join(kept) or 'none'}")
    return lines


def read_header(text):
    """Library corner, interconnect corner and per-layer (thickness, height) of a netlist."""
    found = {"layers": {}}
    for line in text.split("\n"):
        if not line.startswith("*"):
            break
        if match := re.match(r"\* rawcorner corner netlist: library corner (\S+)$", line):
            found["library"] = match.group(1)
        elif match := re.match(r"\* interconnect corner (\S+)$", line):
            found["interconnect"] = match.group(1)
        elif match := re.match(r"\* (\S+) thickness (\S+) um height (\S+) um$", line):
            found["layers"][match.group(1)] = (float(match.group(2)), float(match.group(3)))
        elif match := re.match(r"\* scaled by the wire model: (.*); kept at k = 1: (.*)$", line):
            scaled, kept = (group.split(", ") for group in match.groups())
            found["scaled"] = [name for name in scaled if name != "none"]
            found["kept"] = [name for name in kept if name != "none"]
    if ("library" not in found or "interconnect" not in found or "scaled" not in found
            or set(found["layers"]) != set(LAYERS)):
        raise ScalingError("netlist has no complete rawcorner header")
    return found
