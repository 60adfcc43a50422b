# ----------------------------------------------------------------------
# table.py  Written tables, pass rule and report rows of the own checks
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from .kernel import CheckError

THRESHOLD_ATTRIBUTES = {
    "input_rise": "input_threshold_pct_rise", "input_fall": "input_threshold_pct_fall",
    "output_rise": "output_threshold_pct_rise", "output_fall": "output_threshold_pct_fall",
    "lower_rise": "slew_lower_threshold_pct_rise", "upper_rise": "slew_upper_threshold_pct_rise",
    "lower_fall": "slew_lower_threshold_pct_fall", "upper_fall": "slew_upper_threshold_pct_fall",
}


@dataclass(frozen=True)
class Thresholds:
    """The library's trip points as shares of the swing, its derate and its supply."""
    vdd: float
    temperature: float
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    def slew_points(self, rising):
        return (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)


# ---- written library ---------------------------------------------------

def read_thresholds(library, where):
    """Trip points, derate, supply and temperature from a library's header."""
    values = {}
    for name in ("nom_voltage", "nom_temperature", "slew_derate_from_library", *THRESHOLD_ATTRIBUTES.values()):
        value = library[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"{where}: header attribute {name} is {value!r}")
        values[name] = float(value)
    shares = {field: values[name] / 100 for field, name in THRESHOLD_ATTRIBUTES.items()}
    if not all(0 < share < 1 for share in shares.values()):
        raise CheckError(f"{where}: a trip point lies outside 0 to 100%")
    if not (shares["lower_rise"] < shares["upper_rise"] and shares["lower_fall"] < shares["upper_fall"]):
        raise CheckError(f"{where}: a lower slew trip point is not below its upper one")
    if values["nom_voltage"] <= 0 or values["slew_derate_from_library"] <= 0:
        raise CheckError(f"{where}: nom_voltage and slew_derate_from_library must be positive")
    return Thresholds(vdd=values["nom_voltage"], temperature=values["nom_temperature"],
                      derate=values["slew_derate_from_library"], **shares)


def text_of(group, name):
    value = group[name]
    return None if value is None else str(value).strip().strip('"')


def read_table(group):
    """index_1, index_2 and values of a Liberty table group."""
    index_1 = np.asarray(group.get_array("index_1"), dtype=float).ravel()
    index_2 = np.asarray(group.get_array("index_2"), dtype=float).ravel()
    values = np.asarray(group.get_array("values"), dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise CheckError(f"table {group.group_name} has values of shape {values.shape} "
                         f"for indices of {len(index_1)} x {len(index_2)}")
    return index_1, index_2, values


def lookup(index_1, index_2, values, slew, load):
    """Bilinear lookup inside the table, as a timer reads it between grid points."""
    index_1, index_2 = np.asarray(index_1, dtype=float), np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
        raise CheckError(f"point {slew:.6g} ns, {load:.6g} pF lies outside the table")
    i = min(int(np.searchsorted(index_1, slew, side="right")) - 1, len(index_1) - 2)
    j = min(int(np.searchsorted(index_2, load, side="right")) - 1, len(index_2) - 2)
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def within(value, reference, relative, absolute):
    """The pass rule: within a share of the reference or an absolute amount, whichever is larger."""
    return abs(value - reference) <= max(relative * abs(reference), absolute)


# ---- report rows -------------------------------------------------------

@dataclass
class Row:
    corner: str
    cell: str
    group: str
    table: str
    point: str
    table_ps: float = None
    ngspice_ps: float = None
    verdict: str = "fail"
    reason: str = ""

    @property
    def passed(self):
        return self.verdict == "pass"

    @property
    def error_ps(self):
        if self.table_ps is None or self.ngspice_ps is None:
            return None
        return self.table_ps - self.ngspice_ps


@dataclass
class Result:
    rows: list = field(default_factory=list)
    path: Path = None

    @property
    def checked(self):
        return [row for row in self.rows if row.ngspice_ps is not None]

    @property
    def failed(self):
        return [row for row in self.rows if not row.passed]

    @property
    def passed(self):
        return bool(self.checked) and not self.failed


def _figure(value, format_spec):
    return "-" if value is None else format(value, format_spec)


def row_table(rows):
    """Markdown lines of the rows: heading, rule and one line per row."""
    lines = [
        "| library corner | cell | group | table | point | table ps | ngspice ps | error | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        error = "-"
        if row.error_ps is not None:
            error = f"{row.error_ps:+.1f} ps"
            if row.ngspice_ps:
                error += f" ({row.error_ps / abs(row.ngspice_ps):+.1%})"
        cell = kit.short_name(row.cell) if row.cell != "-" else "-"
        verdict = row.verdict + (f": {row.reason}" if row.reason else "")
        lines.append(f"| {row.corner} | {cell} | {row.group} | {row.table} | {row.point} "
                     f"| {_figure(row.table_ps, '.1f')} | {_figure(row.ngspice_ps, '.1f')} | {error} | {verdict} |")
    return lines
