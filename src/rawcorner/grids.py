# ----------------------------------------------------------------------
# grids.py  Index grids: interpolation and refinement
# ----------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

DELAY_REL = 0.0125
DELAY_ABS = 0.5e-12
CONSTRAINT_ABS = 2.5e-12
SIGNIFICANT_DIGITS = 7

# A limit written in decimal is rarely exact in binary; without this slack
# an error of exactly the limit could count as a miss.
LIMIT_SLACK = 1e-9


class GridFileError(ValueError):
    pass


# ---- checks -------------------------------------------------------------

def _axis(index, name):
    axis = np.asarray(index, dtype=float)
    if axis.ndim != 1 or axis.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(axis)):
        raise ValueError(f"{name} holds NaN or infinity: {axis.tolist()}")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {axis.tolist()}")
    return axis


def _table(values, shape):
    table = np.asarray(values, dtype=float)
    if table.shape != shape:
        raise ValueError(f"values have shape {table.shape}, the indices need {shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("values hold NaN or infinity")
    return table


def _coordinate(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise ValueError(f"{name} is {value}")
    return value


# ---- interpolation ------------------------------------------------------

def _bracket(axis, value):
    # as OpenSTA findAxisIndex
    last = len(axis) - 1
    if last == 0:
        return 0, 0.0
    i = int(np.searchsorted(axis, value, side="right")) - 1
    i = min(max(i, 0), last - 1)
    lower, upper = axis[i], axis[i + 1]
    return i, (value - lower) / (upper - lower)


def _bilinear(axis_1, axis_2, table, x, y):
    i, s = _bracket(axis_1, x)
    j, t = _bracket(axis_2, y)
    i_next = min(i + 1, len(axis_1) - 1)
    j_next = min(j + 1, len(axis_2) - 1)
    return float(
        (1 - s) * (1 - t) * table[i, j]
        + s * (1 - t) * table[i_next, j]
        + s * t * table[i_next, j_next]
        + (1 - s) * t * table[i, j_next]
    )


def interpolate(index_1, index_2, values, x, y):
    """Bilinear lookup in values[index_1][index_2], as OpenSTA's table_lookup.

    Outside the grid the last interval of each axis extrapolates linearly;
    an axis of one point is constant along that axis.
    """
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    table = _table(values, (len(axis_1), len(axis_2)))
    return _bilinear(axis_1, axis_2, table, _coordinate(x, "x"), _coordinate(y, "y"))


def interpolate_1d(index, values, x):
    axis = _axis(index, "index")
    table = _table(values, (len(axis),))
    i, s = _bracket(axis, _coordinate(x, "x"))
    i_next = min(i + 1, len(axis) - 1)
    return float((1 - s) * table[i] + s * table[i_next])


# ---- test points --------------------------------------------------------

def _middles(axis):
    return [float(lower + upper) / 2 for lower, upper in zip(axis[:-1], axis[1:])]


def _points(axis_1, axis_2, middles_1, middles_2):
    points = [("edge1", x, y) for x in middles_1 for y in axis_2]
    points += [("edge2", x, y) for x in axis_1 for y in middles_2]
    points += [("centre", x, y) for x in middles_1 for y in middles_2]
    return points


def test_points(index_1, index_2):
    """Interval midpoints on every grid line of the other axis, and cell centres.

    Each point is (kind, x, y) with kind "edge1", "edge2" or "centre".
    """
    axis_1 = _axis(index_1, "index_1").tolist()
    axis_2 = _axis(index_2, "index_2").tolist()
    return _points(axis_1, axis_2, _middles(axis_1), _middles(axis_2))


# ---- miss rule ----------------------------------------------------------

def misses(interpolated, simulated, rel=DELAY_REL, abs_=DELAY_ABS):
    """True where |interpolated - simulated| exceeds max(rel * |simulated|, abs_).

    Takes scalars or arrays; an error of exactly the limit is not a miss.
    """
    interpolated = np.asarray(interpolated, dtype=float)
    simulated = np.asarray(simulated, dtype=float)
    if not (np.all(np.isfinite(interpolated)) and np.all(np.isfinite(simulated))):
        raise ValueError("NaN or infinity in a value to compare")
    if not (rel >= 0 and abs_ >= 0):
        raise ValueError(f"limits must be non-negative: rel={rel}, abs_={abs_}")

    limit = np.maximum(rel * np.abs(simulated), abs_)
    missed = np.abs(interpolated - simulated) > limit * (1 + LIMIT_SLACK)
    return bool(missed) if missed.ndim == 0 else missed


# ---- refinement ---------------------------------------------------------

class Worst(NamedTuple):
    fraction: float
    seconds: float


@dataclass
class RefineResult:
    index_1: list
    index_2: list
    rounds_run: int
    misses: dict
    worst: dict
    self_capacitance: float = None   # pF, of a three-state output, in index_2
    bends: dict = None               # table -> slews (ns) each table adds to index_1 for itself


def round_significant(value):
    return float(f"{value:.{SIGNIFICANT_DIGITS}g}")


def _rounded_middles(axis):
    # Rounded midpoints are what gets inserted, so a refined grid point
    # is always a point already simulated.
    middles = []
    for lower, upper in zip(axis[:-1], axis[1:]):
        middle = round_significant((lower + upper) / 2)
        if lower < middle < upper:
            middles.append(middle)
    return middles


class _Cache:
    def __init__(self, simulate):
        self.simulate = simulate
        self.values = {}
        self.names = None

    def fill(self, points):
        wanted = list(dict.fromkeys(point for point in points if point not in self.values))
        if not wanted:
            return

        result = self.simulate(wanted)
        if not isinstance(result, dict) or not result:
            raise ValueError(f"simulate returned {type(result).__name__}, not a dict of tables")
        names = sorted(result)
        if self.names is None:
            self.names = names
        elif names != self.names:
            raise ValueError(f"simulate returned tables {names}, earlier {self.names}")

        columns = {}
        for name, values in result.items():
            column = np.asarray(values, dtype=float)
            if column.shape != (len(wanted),):
                raise ValueError(
                    f"simulate gave {name} shape {column.shape} for {len(wanted)} points"
                )
            if not np.all(np.isfinite(column)):
                raise ValueError(f"simulate gave NaN or infinity in {name}")
            columns[name] = column
        for k, point in enumerate(wanted):
            self.values[point] = {name: float(column[k]) for name, column in columns.items()}

    def value(self, name, point):
        return self.values[point][name]


def _check(grid_1, grid_2, cache, rel, abs_):
    axis_1 = np.asarray(grid_1)
    axis_2 = np.asarray(grid_2)
    points = _points(grid_1, grid_2, _rounded_middles(grid_1), _rounded_middles(grid_2))
    cache.fill([(x, y) for x in grid_1 for y in grid_2] + [(x, y) for _, x, y in points])

    found = {}
    worst = {}
    for name in cache.names:
        table = np.array([[cache.value(name, (x, y)) for y in grid_2] for x in grid_1])
        interpolated = np.array([_bilinear(axis_1, axis_2, table, x, y) for _, x, y in points])
        simulated = np.array([cache.value(name, (x, y)) for _, x, y in points])
        missed = misses(interpolated, simulated, rel, abs_)

        found[name] = [
            (kind, x, y, float(i), float(s))
            for (kind, x, y), i, s, m in zip(points, interpolated, simulated, missed)
            if m
        ]

        error = np.abs(interpolated - simulated)
        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = np.where(error == 0, 0.0, error / np.abs(simulated))
        worst[name] = Worst(
            float(fraction.max(initial=0.0)), float(error.max(initial=0.0))
        )
    return found, worst


def refine(index_1, index_2, simulate, rounds=3, rel=DELAY_REL, abs_=DELAY_ABS):
    """Insert index points where bilinear interpolation misses the simulation.

    simulate(points) takes a list of (x, y) and returns {table: values},
    one value per point. No point is passed to it twice.
    """
    grid_1 = _axis(index_1, "index_1").tolist()
    grid_2 = _axis(index_2, "index_2").tolist()
    if rounds < 0:
        raise ValueError(f"rounds is {rounds}")
    if not (rel >= 0 and abs_ >= 0):
        raise ValueError(f"limits must be non-negative: rel={rel}, abs_={abs_}")
    cache = _Cache(simulate)

    rounds_run = 0
    while rounds_run < rounds:
        found, _ = _check(grid_1, grid_2, cache, rel, abs_)
        rounds_run += 1
        missed = [miss for table in found.values() for miss in table]
        if not missed:
            break

        # A centre miss that an edge miss of the same column or row already
        # explains adds nothing; curvature along one axis also moves the
        # centres, and inserting on both axes would grow the other for nothing.
        new_1 = {x for kind, x, _, _, _ in missed if kind == "edge1"}
        new_2 = {y for kind, _, y, _, _ in missed if kind == "edge2"}
        for kind, x, y, _, _ in missed:
            if kind == "centre" and x not in new_1 and y not in new_2:
                new_1.add(x)
                new_2.add(y)
        grid_1 = sorted(set(grid_1) | new_1)
        grid_2 = sorted(set(grid_2) | new_2)

    # final grid
    found, worst = _check(grid_1, grid_2, cache, rel, abs_)
    leftover = {
        name: [(x, y, i, s) for _, x, y, i, s in table]
        for name, table in found.items()
        if table
    }
    return RefineResult(grid_1, grid_2, rounds_run, leftover, worst)


# ---- grid file ----------------------------------------------------------

BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")

# the one kind of table over a single axis, the clock's pulse width
ONE_AXIS_KEY = "min_pulse_width"
GRID_FIELDS = ("index_1", "index_2", "misses", "self_capacitance")


def _toml_string(text):
    characters = []
    for character in text:
        if character in '"\\':
            characters.append("\\" + character)
        elif ord(character) < 0x20 or ord(character) == 0x7F:
            characters.append(f"\\u{ord(character):04x}")
        else:
            characters.append(character)
    return '"' + "".join(characters) + '"'


def _toml_key(key):
    # cell name quoted, pins bare where TOML allows
    parts = [_toml_string(key[0])]
    parts += [part if BARE_KEY.fullmatch(part) else _toml_string(part) for part in key[1:]]
    return ".".join(parts)


def _toml_numbers(values):
    return "[" + ", ".join(repr(value) for value in values) + "]"


def _grid_key(key):
    key = (key,) if isinstance(key, str) else tuple(key)
    if not key or not all(isinstance(part, str) and part for part in key):
        raise ValueError(f"grid key {key!r} must be non-empty names")
    return key


def write_grid_toml(path, grids, comment):
    """Write {(cell, related_pin, pin): {"index_1", "index_2", "misses"}} as TOML.

    "misses" is optional and written only when it names a table.
    "self_capacitance" (pF), for a three-state output, is the own
    capacitance that index_2 includes.
    """
    if not comment.strip():
        raise ValueError("the comment must name the command that writes the file")
    tables = {}
    for key, grid in grids.items():
        key = _grid_key(key)
        if key in tables:
            raise ValueError(f"grid key {key} given twice")
        unknown = set(grid) - set(GRID_FIELDS)
        if unknown:
            raise ValueError(f"grid {key} has unknown fields {sorted(unknown)}")
        tables[key] = grid
    for key in tables:
        for length in range(1, len(key)):
            if key[:length] in tables:
                raise ValueError(f"grid key {key[:length]} is a prefix of {key}")

    lines = ["# Generated file; do not edit. Written by:"]
    lines += [f"#   {line}".rstrip() for line in comment.strip().splitlines()]
    for key in sorted(tables):
        grid = tables[key]
        lines.append("")
        lines.append(f"[{_toml_key(key)}]")
        lines.append(f"index_1 = {_toml_numbers(_axis(grid['index_1'], 'index_1').tolist())}")
        # a table over one slew, as a pulse width's, has no index_2
        if grid.get("index_2") is None and key[-1] != ONE_AXIS_KEY:
            raise ValueError(f"grid {key} has no index_2")
        if grid.get("index_2") is not None:
            lines.append(f"index_2 = {_toml_numbers(_axis(grid['index_2'], 'index_2').tolist())}")
        missed = list(grid.get("misses") or [])
        if missed:
            if not all(isinstance(name, str) for name in missed):
                raise ValueError(f"grid {key} misses must be table names: {missed}")
            lines.append("misses = [" + ", ".join(_toml_string(name) for name in missed) + "]")
        if grid.get("self_capacitance") is not None:
            lines.append(f"self_capacitance = {_coordinate(grid['self_capacitance'], 'self_capacitance')!r}")
    text = "\n".join(lines) + "\n"

    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text, encoding="utf-8")
    partial.replace(path)


def _read_numbers(table, field, key, path):
    if field not in table:
        raise GridFileError(f"{path}: grid {'.'.join(key)} has no {field}")
    values = table[field]
    if not isinstance(values, list) or not all(
        isinstance(value, (int, float)) and not isinstance(value, bool) for value in values
    ):
        raise GridFileError(f"{path}: grid {'.'.join(key)} {field} is not a list of numbers")
    try:
        return _axis(values, field).tolist()
    except ValueError as error:
        raise GridFileError(f"{path}: grid {'.'.join(key)}: {error}") from error


def _read_grid(table, key, path):
    unknown = set(table) - set(GRID_FIELDS)
    if unknown:
        raise GridFileError(f"{path}: grid {'.'.join(key)} has unknown keys {sorted(unknown)}")
    missed = table.get("misses", [])
    if not isinstance(missed, list) or not all(isinstance(name, str) for name in missed):
        raise GridFileError(f"{path}: grid {'.'.join(key)} misses is not a list of names")
    grid = {
        "index_1": _read_numbers(table, "index_1", key, path),
        "index_2": _read_numbers(table, "index_2", key, path) if "index_2" in table or key[-1] != ONE_AXIS_KEY
        else None,
        "misses": missed,
    }
    if "self_capacitance" in table:
        value = table["self_capacitance"]
        if not isinstance(value, float) or not 0 < value < grid["index_2"][0]:
            raise GridFileError(f"{path}: grid {'.'.join(key)} self_capacitance {value!r} is not a "
                                f"capacitance below the first load")
        grid["self_capacitance"] = value
    return grid


def _collect(table, key, grids, path):
    if table and all(isinstance(value, dict) for value in table.values()):
        for name, inner in table.items():
            _collect(inner, key + (name,), grids, path)
    elif key:
        grids[key] = _read_grid(table, key, path)
    elif table:
        raise GridFileError(f"{path}: values outside any grid table")


def read_grid_toml(path):
    """Read a grid file into {(cell, related_pin, pin): grid}.

    Every grid has "index_1", "index_2" and "misses" (empty when the file
    has none).
    """
    path = Path(path)
    with path.open("rb") as stream:
        try:
            document = tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise GridFileError(f"{path}: {error}") from error

    grids = {}
    _collect(document, (), grids, path)
    return grids
