# ----------------------------------------------------------------------
# zcheck.py  Three-state output tables against direct ngspice runs
# ----------------------------------------------------------------------

import json
import math
import re
import tomllib
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from . import arcs, characterise, grids, kit, shipped
from .liberty import DELAY_TABLES as TABLES

KINDS = {"delay": "cell", "slew": "transition"}
SENSES = {"pos": "positive_unate", "neg": "negative_unate"}

# pass rule, table against ngspice
RELATIVE_LIMIT = 0.05
ABSOLUTE_LIMIT_PS = 2.0

# the lookup must land on signoff's own table figure, which shows that the
# item was matched to the right group and table
SIGNOFF_RELATIVE = 0.01
SIGNOFF_ABSOLUTE_PS = 1.0

# ---- signoff item grammar ----------------------------------------------
PIN = r"[A-Za-z][A-Za-z0-9_]*"
ITEM_NAME = re.compile(
    rf"^(?P<cell>[A-Za-z0-9_]+)/(?P<corner>[A-Za-z0-9_]+)/(?P<kind>delay|slew)/"
    rf"(?P<related>{PIN})-(?P<output>{PIN})(?:@(?P<when>[A-Za-z0-9_!&]+))?(?:~(?P<sense>pos|neg))?"
    rf"/(?P<edge>rise|fall)(?P<between>/between)?$")
NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?"
ITEM_TEXT = re.compile(
    rf"^the table gives (?P<table>{NUMBER}) ps at slew (?P<slew>{NUMBER}) ps \(a straight ramp\), "
    rf"load (?P<load>{NUMBER}) fF(?:, (?P<preset_pin>{PIN}) starting at (?P<preset>{NUMBER}) V)?; "
    rf"ngspice {NUMBER}(?: to {NUMBER})? ps"
    rf"(?: \([-+]?{NUMBER}%, allowed {NUMBER} ps\) from {PIN}=[01](?: {PIN}=[01])*)?"
    rf"(?:; if the entries around it are right, the index needs more points)?$")


class ZCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Item:
    name: str
    cell: str
    corner: str
    table: str
    related: str
    output: str
    when: str
    sense: str                 # "" when the name carries none
    slew: float                # ns
    load: float                # pF, the whole index
    table_ps: float


@dataclass
class Group:
    related: str
    sense: str
    timing_type: str
    when: str
    tables: dict               # name: (index_1 ns, index_2 pF, values ns)

    @property
    def label(self):
        short = {"positive_unate": "pos", "negative_unate": "neg"}.get(self.sense, self.sense)
        text = f"{self.related} {self.timing_type} ~{short}"
        return text + (f" @{self.when}" if self.when else "")


@dataclass
class Output:
    corner: str                # library corner name
    cell: str
    pin: str
    enable: str                # the pin that three_state names
    capacitance: float         # pF, the pin's own, inside every load index
    groups: list


@dataclass
class Point:
    output: Output
    group: Group
    table: str
    slew: float                # ns
    load: float                # pF
    source: str                # signoff item name, or "centre"
    signoff_ps: float = None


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


# ---- rules -------------------------------------------------------------

def within_limit(table_ps, ngspice_ps):
    return abs(table_ps - ngspice_ps) <= max(RELATIVE_LIMIT * abs(ngspice_ps), ABSOLUTE_LIMIT_PS)


def agrees_with_signoff(lookup_ps, signoff_ps):
    return abs(lookup_ps - signoff_ps) <= max(SIGNOFF_RELATIVE * abs(signoff_ps), SIGNOFF_ABSOLUTE_PS)


def worst(values):
    """The greatest of the values that the group's arcs give for one table entry."""
    values = [float(value) for value in values]
    if not values:
        raise ZCheckError("no arc gives a value to take the worst of")
    if not all(math.isfinite(value) for value in values):
        raise ZCheckError(f"a simulated value is not finite: {values}")
    return max(values)


def centre_point(index_1, index_2):
    """Centre of the grid cell at the middle interval of each axis."""
    if len(index_1) < 2 or len(index_2) < 2:
        raise ZCheckError(f"a table of {len(index_1)} x {len(index_2)} has no grid cell to place a point in")
    i = (len(index_1) - 2) // 2
    j = (len(index_2) - 2) // 2
    return (float(index_1[i] + index_1[i + 1]) / 2, float(index_2[j] + index_2[j + 1]) / 2)


# ---- signoff report ----------------------------------------------------

def read_items(path):
    """Every item of signoff's arcs check."""
    path = Path(path)
    if not path.exists():
        raise ZCheckError(f"no signoff report {path}; run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ZCheckError(f"{path} is not JSON: {error}") from None
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ZCheckError(f"{path} has no checks.arcs.items section") from None
    if not isinstance(items, list) or not all(isinstance(item, dict) and "name" in item for item in items):
        raise ZCheckError(f"{path}: checks.arcs.items is not a list of named items")
    return items


def is_timing_item(item):
    """A delay or slew item by its kind, its figures or its text, so a garbled one is still caught."""
    text = item.get("text")
    return (str(item["name"]).split("/")[2:3] in (["delay"], ["slew"])
            or "table_ps" in item or "ngspice_ps" in item
            or (isinstance(text, str) and text.startswith("the table gives")))


def parse_item(item):
    """An Item from a delay or slew item, or ZCheckError naming it."""
    name = str(item.get("name"))
    match = ITEM_NAME.match(name)
    if not match:
        raise ZCheckError(f"signoff item {name}: name not understood")
    text = item.get("text")
    found = ITEM_TEXT.match(text) if isinstance(text, str) else None
    if not found:
        raise ZCheckError(f"signoff item {name}: text not understood: {text!r}")
    table_ps = item.get("table_ps")
    if isinstance(table_ps, bool) or not isinstance(table_ps, (int, float)) or not math.isfinite(table_ps):
        raise ZCheckError(f"signoff item {name}: table_ps is {table_ps!r}")
    # an enabled output must start at the other rail
    if found["preset"] is not None:
        if found["preset_pin"] != match["output"]:
            raise ZCheckError(f"signoff item {name}: preset on {found['preset_pin']}, not {match['output']}")
        if (float(found["preset"]) == 0.0) != (match["edge"] == "rise"):
            raise ZCheckError(f"signoff item {name}: a {match['edge']} edge starting at {found['preset']} V")
    slew, load = float(found["slew"]) * 1e-3, float(found["load"]) * 1e-3
    if slew <= 0 or load <= 0:
        raise ZCheckError(f"signoff item {name}: slew {found['slew']} ps or load {found['load']} fF "
                          f"is not positive")
    return Item(
        name=name, cell=match["cell"], corner=match["corner"],
        table=f"{KINDS[match['kind']]}_{match['edge']}" if match["kind"] == "delay"
        else f"{match['edge']}_{KINDS[match['kind']]}",
        related=match["related"], output=match["output"], when=match["when"] or "",
        sense=SENSES[match["sense"]] if match["sense"] else "",
        slew=slew, load=load, table_ps=float(table_ps),
    )


# ---- written libraries -------------------------------------------------

def read_config(path):
    """(corner name, library path) of every written library."""
    path = Path(path)
    if not path.exists():
        raise ZCheckError(f"no signoff configuration {path}")
    config = tomllib.loads(path.read_text())
    corners = config.get("corner")
    if not isinstance(corners, list) or not corners:
        raise ZCheckError(f"{path} has no [[corner]] entries")
    found = []
    for entry in corners:
        libraries = entry.get("lib")
        if isinstance(libraries, str):
            libraries = [libraries]
        if not isinstance(entry.get("name"), str) or not isinstance(libraries, list) or not libraries:
            raise ZCheckError(f"{path}: a [[corner]] entry lacks its name or lib: {entry}")
        found += [(entry["name"], Path(library)) for library in libraries]
    return found


def _text(group, name):
    value = group[name]
    return None if value is None else str(value).strip().strip('"')


def _table(group):
    index_1 = np.asarray(group.get_array("index_1"), dtype=float).ravel()
    index_2 = np.asarray(group.get_array("index_2"), dtype=float).ravel()
    values = np.asarray(group.get_array("values"), dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ZCheckError(f"table {group.group_name} has values of shape {values.shape} "
                          f"for indices of {len(index_1)} x {len(index_2)}")
    return index_1, index_2, values


def read_outputs(corner, path):
    """Every three-state output pin of the library, with its timing groups."""
    path = Path(path)
    if not path.exists():
        raise ZCheckError(f"no written library {path} for corner {corner}")
    library = parse_liberty(path.read_text())
    outputs = []
    for cell_group in library.get_groups("cell"):
        cell = str(cell_group.args[0]).strip('"')
        for pin_group in cell_group.get_groups("pin"):
            three_state = _text(pin_group, "three_state")
            if not three_state:
                continue
            pin = str(pin_group.args[0]).strip('"')
            where = f"{path.name} {cell} {pin}"
            enable = arcs.Function(three_state).pins
            if len(enable) != 1:
                raise ZCheckError(f"{where}: three_state {three_state!r} does not name one pin")
            capacitance = pin_group["capacitance"]
            if not isinstance(capacitance, (int, float)) or capacitance <= 0:
                raise ZCheckError(f"{where}: three-state pin without a positive capacitance")
            groups = []
            for timing in pin_group.get_groups("timing"):
                tables = {}
                for name in TABLES:
                    found = timing.get_groups(name)
                    # the disable groups' scalar transitions hold no table
                    if found and found[0]["index_1"] is not None:
                        tables[name] = _table(found[0])
                group = Group(_text(timing, "related_pin"), _text(timing, "timing_sense"),
                              _text(timing, "timing_type") or arcs.COMBINATIONAL, _text(timing, "when") or "",
                              tables)
                if None in (group.related, group.sense):
                    raise ZCheckError(f"{where}: a timing group lacks related_pin or timing_sense")
                groups.append(group)
            outputs.append(Output(corner, cell, pin, next(iter(enable)), float(capacitance), groups))
    return outputs


# ---- points ------------------------------------------------------------

def find_group(output, item):
    """The group an item was taken from: enable pin to three_state_enable, else combinational."""
    timing_type = arcs.ENABLE if item.related == output.enable else arcs.COMBINATIONAL
    matches = [
        group for group in output.groups
        if group.related == item.related and group.timing_type == timing_type and group.when == item.when
        and (not item.sense or group.sense == item.sense) and item.table in group.tables
    ]
    if len(matches) != 1:
        count = "no" if not matches else f"{len(matches)}"
        raise ZCheckError(f"signoff item {item.name}: {count} {timing_type} groups with its {item.table} table")
    return matches[0]


def _row(point, **values):
    if point.source == "centre":
        place = "centre"
    else:
        place = point.source.split("/", 2)[-1]
    return Row(point.output.corner, point.output.cell, point.group.label, point.table,
               f"{place} at {point.slew * 1e3:.4g} ps, {point.load * 1e3:.4g} fF", **values)


def _problem(output, source, reason, group="-", table="-"):
    return Row(output.corner, output.cell, group, table, source, reason=reason)


def plan_points(output, items):
    """Signoff's items on the output and one centre per 2-D table; problems as failed rows."""
    points, problems = [], []
    for item in items:
        try:
            group = find_group(output, item)
        except ZCheckError as error:
            problems.append(_problem(output, item.name, str(error)))
            continue
        points.append(Point(output, group, item.table, item.slew, item.load, item.name, item.table_ps))
    for group in output.groups:
        for table, (index_1, index_2, _) in group.tables.items():
            try:
                slew, load = centre_point(index_1, index_2)
            except ZCheckError as error:
                problems.append(_problem(output, "centre", str(error), group.label, table))
                continue
            points.append(Point(output, group, table, slew, load, "centre"))

    # a load at or below the pin's own capacitance leaves no external load
    kept = []
    for point in points:
        if point.load <= output.capacitance:
            problems.append(_row(point, reason=f"load is not above {output.pin}'s own "
                                               f"{output.capacitance * 1e3:.4g} fF"))
        else:
            kept.append(point)
    return kept, problems


def group_arcs(plan, output, group):
    """Arcs of the group: its own state for a `when` group, else every state of pin, sense and type."""
    found = [
        arc for arc in plan.arcs
        if arc.output == output.pin and arc.related == group.related and arc.sense == group.sense
        and arc.timing_type == group.timing_type and (not group.when or arc.when == group.when)
    ]
    if not found:
        raise ZCheckError(f"{output.cell} {output.pin}: no arc of the kit's cell for group {group.label}")
    return found


# ---- simulation --------------------------------------------------------

def plan_output(output, build):
    corner = kit.library_corner(output.corner)
    _, cells = shipped.read(corner.device, [output.cell])
    netlist = Path(build) / "netlists" / output.corner / f"{output.cell}.spice"
    if not netlist.exists():
        raise ZCheckError(f"no netlist {netlist}; run rawcorner netlists first")
    return characterise.plan_cell(cells[output.cell], netlist), corner


def check_outputs(outputs, items, build, workers=None):
    """Rows for every point of every output; one ngspice deck per arc."""
    rows, checks, jobs, places = [], [], [], []
    for output in outputs:
        own = [item for item in items
               if (item.cell, item.corner, item.output) == (output.cell, output.corner, output.pin)]
        points, problems = plan_points(output, own)
        rows += problems
        if not points:
            continue
        plan, corner = plan_output(output, build)

        # one job per arc, holding every point that needs the arc
        wanted = defaultdict(dict)
        for point in points:
            try:
                states = group_arcs(plan, output, point.group)
            except ZCheckError as error:
                rows.append(_row(point, reason=str(error)))
                continue
            for arc in states:
                wanted[arc][(point.slew, point.load)] = None
            checks.append((point, states))
        for arc, chosen in wanted.items():
            jobs.append(characterise.plan_job(plan, arc, corner, list(chosen), build,
                                              self_load=output.capacitance * 1e-12))
            places.append((output.corner, arc, list(chosen)))

    simulated = {}
    finished = characterise.run_jobs(jobs, workers) if jobs else []
    for (corner, arc, chosen), (_, values, _, _) in zip(places, finished):
        for number, place in enumerate(chosen):
            simulated[(corner, arc, place)] = {name: series[number] * 1e12 for name, series in values.items()}

    for point, states in checks:
        rows.append(evaluate(point, [simulated[(point.output.corner, arc, (point.slew, point.load))]
                                     for arc in states]))
    return rows


def evaluate(point, per_arc):
    """The row of one point, from each arc's simulated tables in ps."""
    measured = [values[point.table] for values in per_arc if point.table in values]
    if not measured:
        return _row(point, reason=f"no arc of the group gives {point.table}")
    ngspice_ps = worst(measured)
    index_1, index_2, values = point.group.tables[point.table]
    table_ps = grids.interpolate(index_1, index_2, values, point.slew, point.load) * 1e3
    row = _row(point, table_ps=table_ps, ngspice_ps=ngspice_ps)
    if point.signoff_ps is not None and not agrees_with_signoff(table_ps, point.signoff_ps):
        row.reason = f"lookup differs from signoff's {point.signoff_ps:.4g} ps"
    elif not within_limit(table_ps, ngspice_ps):
        row.reason = f"off by more than {RELATIVE_LIMIT:.0%} or {ABSOLUTE_LIMIT_PS:g} ps"
    else:
        row.verdict = "pass"
    return row


# ---- command -----------------------------------------------------------

def run(report, config, build, workers=None, command="rawcorner zcheck"):
    result = Result()
    entries = read_items(report)
    outputs = []
    for corner, path in read_config(config):
        outputs += read_outputs(corner, path)
    if not outputs:
        result.rows.append(Row("-", "-", "-", "-", "-", reason="no three-state cell in any written library"))

    # timing items of three-state cells must all be understood
    cells = {output.cell for output in outputs}
    places = {(output.corner, output.cell, output.pin) for output in outputs}
    items = []
    for entry in entries:
        name = str(entry["name"])
        owner = name.split("/")[0]
        if owner not in cells:
            if is_timing_item(entry) and any(re.search(rf"(?<![A-Za-z0-9_]){cell}(?![A-Za-z0-9_])", name)
                                             for cell in cells):
                result.rows.append(Row("-", "-", "-", "-", name, reason="name not understood"))
            continue
        if not is_timing_item(entry):
            continue
        try:
            item = parse_item(entry)
        except ZCheckError as error:
            result.rows.append(Row("-", owner, "-", "-", name, reason=str(error)))
            continue
        if (item.corner, item.cell, item.output) not in places:
            result.rows.append(Row(item.corner, item.cell, "-", "-", name,
                                   reason=f"no written library at {item.corner} holds "
                                          f"three-state pin {item.output} of the cell"))
            continue
        items.append(item)

    seen = {(item.corner, item.cell) for item in items}
    for output in outputs:
        if (output.corner, output.cell) not in seen:
            result.rows.append(_problem(output, "-", "no signoff delay or slew item on the cell"))

    result.rows += check_outputs(outputs, items, build, workers)
    result.path = Path(build) / "reports" / "zcheck.md"
    result.path.parent.mkdir(parents=True, exist_ok=True)
    result.path.write_text(report_text(result, command))
    return result


def _figure(value, format_spec):
    return "-" if value is None else format(value, format_spec)


def report_text(result, command):
    lines = [
        f"# Three-state output tables against ngspice: `{command}`",
        "",
        "Each point of a three-state output's tables was simulated directly, with an external load equal "
        "to the load index less the pin's own capacitance, and compared with the table's bilinear lookup. "
        f"A point passes within {RELATIVE_LIMIT:.0%} of ngspice or {ABSOLUTE_LIMIT_PS:g} ps, whichever is "
        "larger. The points are every signoff delay and slew item on the output, whose lookup must also "
        f"agree with signoff's own table figure within {SIGNOFF_RELATIVE:.0%} or {SIGNOFF_ABSOLUTE_PS:g} ps, "
        "and the centre of the middle grid cell of every table.",
        "",
        f"{len(result.checked)} points simulated, {len(result.failed)} rows failed: "
        f"{'pass' if result.passed else 'FAIL'}.",
        "",
        "| library corner | cell | group | table | point | table ps | ngspice ps | error | verdict |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in result.rows:
        error = "-"
        if row.error_ps is not None:
            error = f"{row.error_ps:+.1f} ps"
            if row.ngspice_ps:
                error += f" ({row.error_ps / abs(row.ngspice_ps):+.1%})"
        cell = kit.short_name(row.cell) if row.cell != "-" else "-"
        verdict = row.verdict + (f": {row.reason}" if row.reason else "")
        lines.append(f"| {row.corner} | {cell} | {row.group} | {row.table} | {row.point} "
                     f"| {_figure(row.table_ps, '.1f')} | {_figure(row.ngspice_ps, '.1f')} | {error} | {verdict} |")
    return "\n".join(lines) + "\n"
