# ----------------------------------------------------------------------
# liberty.py  Liberty writer on the shipped header
# ----------------------------------------------------------------------

import copy
from dataclasses import dataclass, field

import numpy as np
from liberty.types import Attribute, Define, EscapedString, Group

NS = 1e-9
PF = 1e-12
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "min_pulse_width")


class WriterError(ValueError):
    pass


@dataclass
class TimingModel:
    related: str
    sense: str
    when: str
    index_1: list          # ns
    index_2: list          # pF
    tables: dict           # name -> 2-D array in ns; a three-state group may hold some only
    timing_type: str = "combinational"


@dataclass
class ConstraintModel:
    pin: str               # the constrained pin, which carries the group
    related: str
    timing_type: str       # setup_rising, hold_rising or min_pulse_width
    index_1: list          # ns, the related pin's slew
    index_2: list          # ns, the constrained pin's slew; None for a pulse width
    tables: dict           # rise_constraint, fall_constraint in ns
    indices: dict = field(default_factory=dict)   # a table's own index_1 where it has points of its own

    def index_of(self, name):
        return self.indices.get(name, self.index_1)


@dataclass
class FlipFlopModel:
    variables: tuple
    clocked_on: str
    next_state: str


@dataclass
class PinModel:
    name: str
    direction: str
    function: str = ""
    rise_capacitance: float = 0.0    # pF
    fall_capacitance: float = 0.0
    max_capacitance: float = 0.0
    timing: list = field(default_factory=list)
    three_state: str = ""
    capacitance: float = 0.0         # pF, a three-state output's own
    clock: bool = False
    constraints: list = field(default_factory=list)


@dataclass
class CellModel:
    name: str
    area: float
    pg_pins: list
    pins: list
    flip_flop: FlipFlopModel = None


# ---- formatting --------------------------------------------------------

def _number(value):
    return f"{value:.7f}"


def as_written(values):
    """Values as the writer prints them, so a figure derived from them follows from the file."""
    return [float(_number(value)) for value in values]


def _quoted(text):
    return EscapedString(text)


def _index(values):
    return [_quoted(", ".join(_number(value) for value in values))]


def _values(table):
    table = np.atleast_2d(np.asarray(table, dtype=float))
    if not np.all(np.isfinite(table)):
        raise WriterError("a table holds NaN or infinity")
    return [_quoted(", ".join(_number(value) for value in row)) for row in table]


def template_name(index_1, index_2):
    return f"del_1_{len(index_1)}_{len(index_2)}"


def constraint_template_name(index_1, index_2):
    """The kit's names: vio_N_M_1 over both slews, constraint_N_0_1 over the clock's alone."""
    if index_2 is None:
        return f"constraint_{len(index_1)}_0_1"
    return f"vio_{len(index_1)}_{len(index_2)}_1"


# ---- max_capacitance ---------------------------------------------------

def max_capacitance(index_2, transitions, limit):
    """Largest load whose transition stays within limit, on the smallest-slew row.

    transitions holds one row of output transitions (ns) over index_2 (pF).
    """
    loads = np.asarray(index_2, dtype=float)
    values = np.asarray(transitions, dtype=float)
    if loads.shape != values.shape or len(loads) < 2:
        raise WriterError("transition row and load index differ in length")
    if not np.all(np.isfinite(values)):
        raise WriterError("transition row holds NaN")
    if values[0] > limit:
        raise WriterError(f"transition {values[0]:.4g} ns at the smallest load exceeds {limit} ns")
    for position in range(1, len(loads)):
        if values[position] > limit:
            lower, upper = values[position - 1], values[position]
            share = (limit - lower) / (upper - lower)
            return float(loads[position - 1] + share * (loads[position] - loads[position - 1]))
    return float(loads[-1])


# ---- header ------------------------------------------------------------

EXTRAPOLATED = "extrapolated"


def header(shipped, corner, comment, templates, constraint_templates=()):
    library = copy.deepcopy(shipped)
    library.args = [_quoted(f"rawcorner_sky130_fd_sc_hd__{corner.name}")]
    library.groups = [group for group in library.groups if group.group_name != "cell"]

    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise WriterError("the shipped header must hold one operating_conditions group")
    conditions[0].args = [_quoted(corner.name)]
    conditions[0]["voltage"] = corner.vdd
    conditions[0]["temperature"] = corner.temp
    library["default_operating_conditions"] = _quoted(corner.name)
    library["nom_voltage"] = corner.vdd
    library["nom_temperature"] = corner.temp
    library.attributes = [
        _voltage_map(attribute, corner.vdd) if attribute.name == "voltage_map" else attribute
        for attribute in library.attributes
    ]
    library.attributes.insert(0, Attribute("comment", _quoted(comment)))

    # a corner beyond the kit's conditions carries a boolean that tools can read
    if corner.extrapolated:
        library.defines.append(Define(EXTRAPOLATED, "library", "boolean"))
        library.attributes.insert(1, Attribute(EXTRAPOLATED, "true"))

    existing = {str(group.args[0]).strip('"') for group in library.get_groups("lu_table_template")}
    position = max(
        (number for number, group in enumerate(library.groups) if group.group_name == "lu_table_template"),
        default=len(library.groups) - 1,
    )
    for (size_1, size_2) in sorted(templates):
        name = template_name(range(size_1), range(size_2))
        if name in existing:
            continue
        group = Group("lu_table_template", [_quoted(name)], [
            Attribute("variable_1", _quoted("input_net_transition")),
            Attribute("variable_2", _quoted("total_output_net_capacitance")),
            Attribute("index_1", _index(range(1, size_1 + 1))),
            Attribute("index_2", _index(range(1, size_2 + 1))),
        ], [])
        position += 1
        library.groups.insert(position, group)
        existing.add(name)
    for (size_1, size_2) in sorted(constraint_templates, key=lambda sizes: (sizes[0], sizes[1] or 0)):
        name = constraint_template_name(range(size_1), None if size_2 is None else range(size_2))
        if name in existing:
            continue
        attributes = [Attribute("variable_1", _quoted("related_pin_transition"))]
        if size_2 is not None:
            attributes.append(Attribute("variable_2", _quoted("constrained_pin_transition")))
        attributes.append(Attribute("index_1", _index(range(1, size_1 + 1))))
        if size_2 is not None:
            attributes.append(Attribute("index_2", _index(range(1, size_2 + 1))))
        position += 1
        library.groups.insert(position, Group("lu_table_template", [_quoted(name)], attributes, []))
        existing.add(name)
    return library


def _voltage_map(attribute, vdd):
    # voltage_map holds (name, value); supplies at the shipped supply move to the corner's
    name, value = attribute.value
    if float(value) > 0:
        value = vdd
    return Attribute("voltage_map", [name, value])


# ---- cells -------------------------------------------------------------

def _table_group(name, index_1, index_2, table):
    group = Group(name, [template_name(index_1, index_2)], [
        Attribute("index_1", _index(index_1)),
        Attribute("index_2", _index(index_2)),
        Attribute("values", _values(table)),
    ], [])
    return group


def _scalar_group(name, value):
    return Group(name, ["scalar"], [Attribute("values", [_quoted(_number(value))])], [])


def _timing_group(model):
    attributes = [Attribute("related_pin", _quoted(model.related))]
    attributes.append(Attribute("timing_sense", _quoted(model.sense)))
    attributes.append(Attribute("timing_type", _quoted(model.timing_type)))
    if model.when:
        attributes.append(Attribute("when", _quoted(model.when)))
    present = [name for name in DELAY_TABLES if name in model.tables]
    if not present:
        raise WriterError(f"timing group from {model.related} holds no table")
    if model.timing_type == "combinational" and len(present) != 4:
        raise WriterError(f"combinational group from {model.related} lacks {set(DELAY_TABLES) - set(present)}")
    groups = [_table_group(name, model.index_1, model.index_2, model.tables[name]) for name in present]

    # the kit writes a disable group's transitions as scalar zeros: the
    # output goes to Z and has no slew
    if model.timing_type == "three_state_disable":
        if any(name.endswith("transition") for name in present):
            raise WriterError(f"disable group from {model.related} holds a transition table")
        groups += [_scalar_group(name.replace("cell_", "") + "_transition", 0.0) for name in present]
    return Group("timing", [], attributes, groups)


def _constraint_group(model):
    if model.timing_type not in CONSTRAINT_TYPES:
        raise WriterError(f"constraint from {model.related} has timing type {model.timing_type}")
    missing = set(CONSTRAINT_TABLES) - set(model.tables)
    if missing:
        raise WriterError(f"{model.timing_type} from {model.related} lacks {sorted(missing)}")
    if model.indices and model.index_2 is not None:
        raise WriterError(f"{model.timing_type} from {model.related}: only a one-axis table has an index of its own")
    groups = []
    for name in CONSTRAINT_TABLES:
        index_1 = model.index_of(name)
        attributes = [Attribute("index_1", _index(index_1))]
        values = np.asarray(model.tables[name], dtype=float)
        if model.index_2 is None:
            if values.shape != (len(index_1),):
                raise WriterError(f"{model.timing_type} {name} does not fit its index")
            values = [_quoted(", ".join(_number(value) for value in values))]
            if not np.all(np.isfinite(model.tables[name])):
                raise WriterError("a table holds NaN or infinity")
        else:
            if values.shape != (len(index_1), len(model.index_2)):
                raise WriterError(f"{model.timing_type} {name} does not fit its indices")
            attributes.append(Attribute("index_2", _index(model.index_2)))
            values = _values(values)
        attributes.append(Attribute("values", values))
        groups.append(Group(name, [constraint_template_name(index_1, model.index_2)], attributes, []))
    attributes = [Attribute("related_pin", _quoted(model.related)),
                  Attribute("timing_type", _quoted(model.timing_type))]
    return Group("timing", [], attributes, groups)


def _pin_group(pin):
    attributes = [Attribute("direction", _quoted(pin.direction))]
    if pin.clock:
        attributes.append(Attribute("clock", _quoted("true")))
    if pin.direction == "input":
        capacitance = max(pin.rise_capacitance, pin.fall_capacitance)
        if capacitance <= 0:
            raise WriterError(f"pin {pin.name} has no capacitance")
        attributes += [
            Attribute("capacitance", _number(capacitance)),
            Attribute("rise_capacitance", _number(pin.rise_capacitance)),
            Attribute("fall_capacitance", _number(pin.fall_capacitance)),
        ]
    else:
        # OpenSTA adds a driver pin's capacitance to the load that it looks up
        # in the pin's tables; one value keeps rise and fall lookups alike
        if pin.three_state:
            if pin.capacitance <= 0:
                raise WriterError(f"three-state pin {pin.name} has no capacitance")
            attributes.append(Attribute("capacitance", _number(pin.capacitance)))
        attributes.append(Attribute("function", _quoted(pin.function)))
        if pin.three_state:
            attributes.append(Attribute("three_state", _quoted(pin.three_state)))
        attributes.append(Attribute("max_capacitance", _number(pin.max_capacitance)))
    attributes += [
        Attribute("related_ground_pin", _quoted("VGND")),
        Attribute("related_power_pin", _quoted("VPWR")),
    ]
    groups = [_timing_group(model) for model in pin.timing]
    groups += [_constraint_group(model) for model in pin.constraints]
    return Group("pin", [_quoted(pin.name)], attributes, groups)


def _flip_flop_group(flop):
    return Group("ff", [_quoted(name) for name in flop.variables], [
        Attribute("clocked_on", _quoted(flop.clocked_on)),
        Attribute("next_state", _quoted(flop.next_state)),
    ], [])


def cell_group(cell):
    groups = [copy.deepcopy(group) for group in cell.pg_pins]
    if cell.flip_flop is not None:
        groups.append(_flip_flop_group(cell.flip_flop))
    groups += [_pin_group(pin) for pin in cell.pins]
    return Group("cell", [_quoted(cell.name)], [Attribute("area", cell.area)], groups)


def write(path, shipped, corner, comment, cells):
    templates = {
        (len(model.index_1), len(model.index_2))
        for cell in cells for pin in cell.pins for model in pin.timing
    }
    constraint_templates = {
        (len(model.index_of(name)), None if model.index_2 is None else len(model.index_2))
        for cell in cells for pin in cell.pins for model in pin.constraints for name in CONSTRAINT_TABLES
    }
    library = header(shipped, corner, comment, templates, constraint_templates)
    library.groups += [cell_group(cell) for cell in cells]
    text = str(library)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + ("\n" if not text.endswith("\n") else ""))
    return path
