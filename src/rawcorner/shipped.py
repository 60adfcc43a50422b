# ----------------------------------------------------------------------
# shipped.py  Header, cells and tables of the kit's Liberty
# ----------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import numpy as np
from liberty.parser import parse_liberty

from . import kit

CELL_START = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)\s*\{', re.MULTILINE)


class LibertyError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    function: str = ""
    three_state: str = ""
    attributes: dict = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    area: float
    pins: dict
    group: object

    @property
    def inputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin.name for pin in self.pins.values() if pin.direction == "output"]

    @property
    def flip_flop(self):
        """The cell's own ff group (not its test_cell's), or None."""
        groups = self.group.get_groups("ff")
        if not groups:
            return None
        if len(groups) > 1:
            raise LibertyError(f"cell {self.name} has {len(groups)} ff groups")
        group = groups[0]
        clocked_on, next_state = _value(group, "clocked_on"), _value(group, "next_state")
        if not clocked_on or not next_state:
            raise LibertyError(f"cell {self.name}: its ff group lacks clocked_on or next_state")
        return FlipFlop(tuple(str(name).strip('"') for name in group.args), str(clocked_on), str(next_state))


@dataclass
class FlipFlop:
    variables: tuple           # state and its complement, as (IQ, IQ_N)
    clocked_on: str
    next_state: str


# ---- text slicing ------------------------------------------------------

def _block_end(text, start):
    depth = 0
    position = text.index("{", start)
    while position < len(text):
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        elif character == '"':
            position = text.index('"', position + 1)
        position += 1
    raise LibertyError("unbalanced braces")


def split_library(text):
    """Header text and the text of each cell, without parsing the tables."""
    starts = list(CELL_START.finditer(text))
    if not starts:
        raise LibertyError("no cell in the library")
    header = text[: starts[0].start()]
    cells = {}
    for match in starts:
        cells[match.group(1)] = (match.start(), _block_end(text, match.start()))
    return header, cells


# ---- reading -----------------------------------------------------------

def _value(group, name):
    for attribute in group.attributes:
        if attribute.name == name:
            value = attribute.value
            return str(value).strip('"') if not isinstance(value, (int, float)) else value
    return None


def _cell(group):
    pins = {}
    for pin_group in group.get_groups("pin"):
        name = str(pin_group.args[0]).strip('"')
        pins[name] = Pin(
            name=name,
            direction=str(_value(pin_group, "direction")),
            function=str(_value(pin_group, "function") or ""),
            three_state=str(_value(pin_group, "three_state") or ""),
            attributes={attribute.name: attribute.value for attribute in pin_group.attributes},
        )
    area = _value(group, "area")
    if area is None:
        raise LibertyError(f"cell {group.args[0]} has no area")
    return Cell(str(group.args[0]).strip('"'), float(area), pins, group)


def read(device_corner, cells):
    path = kit.shipped_liberty(device_corner)
    if not path.exists():
        raise LibertyError(f"shipped Liberty {path.name} is missing")
    text = path.read_text()
    header, spans = split_library(text)
    missing = [cell for cell in cells if cell not in spans]
    if missing:
        raise LibertyError(f"{path.name} has no cell {', '.join(missing)}")

    body = header + "".join(text[spans[cell][0]: spans[cell][1]] + "\n" for cell in cells) + "}\n"
    library = parse_liberty(body)
    parsed = {str(group.args[0]).strip('"'): _cell(group) for group in library.get_groups("cell")}
    library.groups = [group for group in library.groups if group.group_name != "cell"]
    return library, parsed


# ---- tables ------------------------------------------------------------

def _numbers(value):
    text = ",".join(str(part) for part in (value if isinstance(value, list) else [value]))
    return [float(token) for token in re.findall(r"[-+0-9.eE]+", text.replace("\\", ""))]


def table(group):
    if group["index_1"] is None:
        raise LibertyError(f"table {group.group_name} ({', '.join(map(str, group.args))}) has no index_1")
    index_1 = _numbers(group["index_1"])
    index_2 = _numbers(group["index_2"]) if group["index_2"] is not None else None
    values = np.array(_numbers(group["values"]))
    if index_2 is not None:
        values = values.reshape(len(index_1), len(index_2))
    return np.array(index_1), (np.array(index_2) if index_2 is not None else None), values


def timing_groups(cell, output, related):
    """The shipped delay and slew tables of the groups without `when` of one pin, by sense."""
    pin = cell.group.get_groups("pin", output)
    if not pin:
        pin = [group for group in cell.group.get_groups("pin") if str(group.args[0]).strip('"') == output]
    found = {}
    for timing in pin[0].get_groups("timing"):
        if str(_value(timing, "related_pin")) != related:
            continue
        if _value(timing, "when") is not None:
            continue
        sense = str(_value(timing, "timing_sense"))
        if sense in found:
            raise LibertyError(f"{cell.name} has two {sense} groups from {related} to {output}")
        found[sense] = {}
        # a disable group's transitions are scalars, which hold no table
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            groups = timing.get_groups(name)
            if groups and groups[0]["index_1"] is not None:
                found[sense][name] = table(groups[0])
    if not found:
        raise LibertyError(f"{cell.name} has no timing from {related} to {output}")
    return found


def timing_tables(cell, output, related, sense=None):
    """The shipped tables of one arc; a pin with groups of both senses needs the sense named."""
    groups = timing_groups(cell, output, related)
    if sense is None:
        if len(groups) > 1:
            raise LibertyError(f"{cell.name} {related} to {output} has groups of {len(groups)} senses; "
                               f"name one")
        return next(iter(groups.values()))
    if sense not in groups:
        raise LibertyError(f"{cell.name} has no {sense} timing from {related} to {output}")
    return groups[sense]

def constraint_tables(cell, pin, timing_type, related=None):
    """The shipped rise and fall constraint tables of one pin and timing type; index_2 None over one slew."""
    groups = cell.group.get_groups("pin", pin) or [
        group for group in cell.group.get_groups("pin") if str(group.args[0]).strip('"') == pin]
    if not groups:
        raise LibertyError(f"{cell.name} has no pin {pin}")
    found = None
    for timing in groups[0].get_groups("timing"):
        if str(_value(timing, "timing_type")) != timing_type:
            continue
        if related is not None and str(_value(timing, "related_pin")) != related:
            continue
        if found is not None:
            raise LibertyError(f"{cell.name} {pin} has two {timing_type} groups")
        found = {}
        for name in ("rise_constraint", "fall_constraint"):
            tables = timing.get_groups(name)
            if not tables:
                raise LibertyError(f"{cell.name} {pin} {timing_type} has no {name}")
            found[name] = table(tables[0])
    if found is None:
        raise LibertyError(f"{cell.name} {pin} has no {timing_type} group")
    return found
