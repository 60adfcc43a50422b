# ----------------------------------------------------------------------
# tech.py  Magic tech file reader for wire geometry and coefficients
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

# project layer name, Magic type list of its drawn wire
WIRE_TYPES = {"li1": "allli", "met1": "allm1"}

# type list of each layer's width rule in the drc section
WIDTH_RULE_TYPES = {"li1": "*li", "met1": "*m1,rm1"}

STYLE = "ngspice"
VARIANT = ""

KEYWORDS = ("height", "defaultareacap", "defaultperimeter", "resist")


class TechError(RuntimeError):
    pass


@dataclass(frozen=True)
class Wire:
    layer: str
    types: str
    height: float          # bottom above substrate, um
    thickness: float       # um
    areacap: float         # aF/um2 to substrate
    perimeter: float       # aF/um to substrate
    sheet: float           # ohm/square

    @property
    def permittivity(self):
        """aF/um, chosen so that the plate term equals Magic's area term."""
        return self.areacap * self.height


@dataclass
class Tech:
    path: Path
    style: str
    variant: str
    heights: dict = field(default_factory=dict)       # types -> (height, thickness)
    areacaps: dict = field(default_factory=dict)      # types -> aF/um2
    perimeters: dict = field(default_factory=dict)    # types -> aF/um
    resist_classes: list = field(default_factory=list)  # (types, mohm/sq) in file order

    def wire(self, layer):
        if layer not in WIRE_TYPES:
            raise TechError(f"no Magic type for layer {layer}")
        types = WIRE_TYPES[layer]
        missing = [name for name, table in (("height", self.heights), ("defaultareacap", self.areacaps),
                                            ("defaultperimeter", self.perimeters))
                   if types not in table]
        if missing:
            raise TechError(f"{self.path}: no {', '.join(missing)} line for {types}")
        height, thickness = self.heights[types]
        return Wire(
            layer=layer, types=types, height=height, thickness=thickness,
            areacap=self.areacaps[types], perimeter=self.perimeters[types],
            sheet=self.sheet(types) / 1000.0,
        )

    def sheet(self, types):
        """Sheet resistance in milliohm per square."""
        for name, value in self.resist_classes:
            if name == types:
                return value
        raise TechError(f"{self.path}: no resist line for {types}")

    def resist_index(self, types):
        """Position of a type list among the .ext's resistance classes."""
        for index, (name, _) in enumerate(self.resist_classes):
            if name == types:
                return index
        raise TechError(f"{self.path}: no resist line for {types}")


def min_width(path, layer):
    """Width rule of a layer in um, from the drc section and the lambda of cifoutput."""
    path = Path(path) if path else default_path()
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TechError(f"cannot read tech file {path}: {error.strerror}") from None
    if layer not in WIDTH_RULE_TYPES:
        raise TechError(f"no width rule types for layer {layer}")

    section = None
    lambda_nm = drc_scale = width = None
    for number, raw in enumerate(lines, start=1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) == 1 and words[0] in ("cifoutput", "drc"):
            section = words[0]
        elif words == ["end"]:
            section = None
        elif section == "cifoutput" and words[0] == "scalefactor" and lambda_nm is None:
            if len(words) < 3 or words[2] != "nanometers":
                raise TechError(f"{path}:{number}: cifoutput scalefactor is not in nanometers")
            lambda_nm = _number(words[1], path, number, raw)
        elif section == "drc" and words[0] == "scalefactor" and drc_scale is None:
            drc_scale = _number(words[1], path, number, raw)
        elif section == "drc" and words[0] == "width" and len(words) >= 3 and words[1] == WIDTH_RULE_TYPES[layer]:
            width = _number(words[2], path, number, raw)
    if None in (lambda_nm, drc_scale, width):
        raise TechError(f"{path}: no width rule for {layer} with its cifoutput and drc scale factors")
    return width / drc_scale * lambda_nm / 1000.0


def default_path():
    return kit.pdk_root() / "libs.tech" / "magic" / "sky130A.tech"


# ---- parsing -----------------------------------------------------------

def _number(text, path, number, line):
    try:
        return float(text)
    except ValueError:
        raise TechError(f"{path}:{number}: cannot read {text!r} in {line.strip()!r}") from None


def _sections(lines, path):
    """(line number, text) of the extract section, comments removed."""
    inside = False
    for number, raw in enumerate(lines, start=1):
        text = raw.split("#", 1)[0].rstrip()
        word = text.split()[0] if text.split() else ""
        if not inside:
            inside = word == "extract" and len(text.split()) == 1
            continue
        if word == "end" and len(text.split()) == 1:
            return
        if text.strip():
            yield number, text
    if inside:
        raise TechError(f"{path}: extract section has no end line")


def _variants(text):
    listed = text.split(None, 1)[1] if len(text.split()) > 1 else ""
    if listed.strip() == "*":
        return None
    return {name.strip().strip("()") for name in listed.split(",")}


def read_tech(path=None, style=STYLE, variant=VARIANT):
    """Heights, thicknesses, substrate coefficients and sheet resistances of one extract style."""
    path = Path(path) if path else default_path()
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TechError(f"cannot read tech file {path}: {error.strerror}") from None

    tech = Tech(path=path, style=style, variant=variant)
    in_style = False
    found_style = False
    active = True

    for number, text in _sections(lines, path):
        words = text.split()
        keyword = words[0]

        if keyword == "style":
            # style NAME variants (),(si)...
            name = words[1] if len(words) > 1 else ""
            listed = re.findall(r"\(([^)]*)\)", text)
            in_style = name == style and (variant in listed or (not listed and variant == ""))
            found_style = found_style or in_style
            active = True
            continue
        if not in_style:
            continue
        if keyword == "variants":
            chosen = _variants(text)
            active = chosen is None or variant in chosen
            continue
        if not active or keyword not in KEYWORDS:
            continue

        if keyword == "height":
            if len(words) != 4:
                raise TechError(f"{path}:{number}: height needs types, height and thickness: {text.strip()!r}")
            values = (_number(words[2], path, number, text), _number(words[3], path, number, text))
            for types in words[1].split(","):
                tech.heights[types] = values
        elif keyword in ("defaultareacap", "defaultperimeter"):
            # defaultareacap TYPES PLANE [SUBTYPES SUBPLANE] VALUE; only the substrate form is read
            if len(words) == 4:
                table = tech.areacaps if keyword == "defaultareacap" else tech.perimeters
                table[words[1]] = _number(words[3], path, number, text)
            elif len(words) != 6:
                raise TechError(f"{path}:{number}: {keyword} has {len(words) - 1} fields: {text.strip()!r}")
        elif keyword == "resist":
            if len(words) not in (3, 4):
                raise TechError(f"{path}:{number}: resist needs types and a value: {text.strip()!r}")
            # types marked None are not electrical nodes and take no class
            if words[2] == "None":
                continue
            types = words[1].split("/")[0].strip("()")
            tech.resist_classes.append((types, _number(words[2], path, number, text)))

    if not found_style:
        raise TechError(f"{path}: no extract style {style}({variant})")
    return tech


def wires(path=None):
    """Wire of each project layer, as the kit's tech file gives it."""
    tech = read_tech(path)
    return {layer: tech.wire(layer) for layer in WIRE_TYPES}
