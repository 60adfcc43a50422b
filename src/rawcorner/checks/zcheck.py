# ----------------------------------------------------------------------
# zcheck.py  Three-state output tables against direct ngspice runs
# ----------------------------------------------------------------------

import itertools
import json
import math
import os
import re
import string
import sys
import tomllib
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from importlib import resources
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .. import kit
from ..arcs import COMBINATIONAL, DISABLE, ENABLE, Function
from ..liberty import DELAY_TABLES as TABLES
from .kernel import CheckError, first_crossing, run_deck, transition
from .table import Result, Row, Thresholds, lookup, read_table, read_thresholds, row_table, text_of, within

KINDS = {"delay": "cell", "slew": "transition"}
SENSES = {"pos": "positive_unate", "neg": "negative_unate"}

# pass rule, table against ngspice
RELATIVE_LIMIT = 0.05
ABSOLUTE_LIMIT_PS = 2.0

# the lookup must land on signoff's own table figure, which shows that the
# item was matched to the right group and table
SIGNOFF_RELATIVE = 0.01
SIGNOFF_ABSOLUTE_PS = 1.0

# signoff prints an item's slew and load to 4 significant digits
ITEM_ROUNDING = 5e-4

# ---- the disable arc's definition --------------------------------------
# A released output keeps its level on the load, so Z is pulled toward the
# other rail through PULL_OHMS and the delay runs to a move of DISABLE_SHARE
# of the swing from the driven level, which must lie within DRIVEN_SHARE of
# its rail (Three-state outputs, section 5). The pull is that of the device
# corner's process: ss takes 50 kOhm, where 25 kOhm holds Z high more than
# a tenth of the swing from its rail.
PULL_OHMS = {"tt": 25e3, "ss": 50e3, "ff": 25e3}
DISABLE_SHARE = 0.1
DRIVEN_SHARE = 0.1

# ---- run windows -------------------------------------------------------
EDGE_START = 0.1e-9
SETTLE_BASE = 1e-9
SETTLE_PER_FARAD = 4e4     # s/F of the whole load, ample for a drive-4 output
PULL_SETTLE_SHARE = 0.5    # of the pull's RC; the 10% move comes near 0.1 RC
SETTLED_SHARE = 0.02
STEPS_PER_RAMP = 20
STEP_FLOOR = 0.2e-12
STEP_CEILING = 10e-12

RUN_MARK = "zcheck-run"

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


class ZCheckError(CheckError):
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
    function: str = ""
    three_state: str = ""
    inputs: tuple = ()
    power: tuple = ()          # pg pins at the supply
    thresholds: Thresholds = None
    netlist: Path = None


@dataclass
class Point:
    output: Output
    group: Group
    table: str
    slew: float                # ns
    load: float                # pF
    source: str                # signoff item name, or "centre"
    signoff_ps: float = None


# ---- rules -------------------------------------------------------------

def within_limit(table_ps, ngspice_ps):
    return within(table_ps, ngspice_ps, RELATIVE_LIMIT, ABSOLUTE_LIMIT_PS)


def agrees_with_signoff(lookup_ps, signoff_ps):
    return within(lookup_ps, signoff_ps, SIGNOFF_RELATIVE, SIGNOFF_ABSOLUTE_PS)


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
    """(corner name, library path) of every written library, and the netlist pattern."""
    path = Path(path)
    if not path.exists():
        raise ZCheckError(f"no signoff configuration {path}")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ZCheckError(f"{path}: {error}") from None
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
    pattern = config.get("library", {}).get("netlist") if isinstance(config.get("library"), dict) else None
    if not isinstance(pattern, str) or "{cell}" not in pattern or "{corner}" not in pattern:
        raise ZCheckError(f"{path} has no [library] netlist pattern with {{corner}} and {{cell}}")
    return found, pattern


def read_outputs(corner, path, netlist_pattern=None):
    """Every three-state output pin of the library, with its timing groups and, given a pattern, its netlist."""
    path = Path(path)
    if not path.exists():
        raise ZCheckError(f"no written library {path} for corner {corner}")
    library = parse_liberty(path.read_text())
    thresholds = None
    outputs = []
    for cell_group in library.get_groups("cell"):
        cell = str(cell_group.args[0]).strip('"')
        inputs = tuple(str(pin.args[0]).strip('"') for pin in cell_group.get_groups("pin")
                       if text_of(pin, "direction") == "input")
        power = tuple(str(pin.args[0]).strip('"') for pin in cell_group.get_groups("pg_pin")
                      if text_of(pin, "pg_type") in ("primary_power", "nwell"))
        for pin_group in cell_group.get_groups("pin"):
            three_state = text_of(pin_group, "three_state")
            if not three_state:
                continue
            thresholds = thresholds or read_thresholds(library, path.name)
            pin = str(pin_group.args[0]).strip('"')
            where = f"{path.name} {cell} {pin}"
            enable = Function(three_state).pins
            if len(enable) != 1:
                raise ZCheckError(f"{where}: three_state {three_state!r} does not name one pin")
            capacitance = pin_group["capacitance"]
            if not isinstance(capacitance, (int, float)) or capacitance <= 0:
                raise ZCheckError(f"{where}: three-state pin without a positive capacitance")
            function = text_of(pin_group, "function")
            if not function:
                raise ZCheckError(f"{where}: three-state pin without a function")
            groups = []
            for timing in pin_group.get_groups("timing"):
                tables = {}
                for name in TABLES:
                    found = timing.get_groups(name)
                    # the disable groups' scalar transitions hold no table
                    if found and found[0]["index_1"] is not None:
                        tables[name] = read_table(found[0])
                group = Group(text_of(timing, "related_pin"), text_of(timing, "timing_sense"),
                              text_of(timing, "timing_type") or COMBINATIONAL, text_of(timing, "when") or "",
                              tables)
                if None in (group.related, group.sense):
                    raise ZCheckError(f"{where}: a timing group lacks related_pin or timing_sense")
                groups.append(group)
            netlist = None
            if netlist_pattern is not None:
                netlist = Path(netlist_pattern.replace("{corner}", corner).replace("{cell}", cell))
            outputs.append(Output(corner, cell, pin, next(iter(enable)), float(capacitance), groups,
                                  function, three_state, inputs, power, thresholds, netlist))
    return outputs


# ---- points ------------------------------------------------------------

def find_group(output, item):
    """The group an item was taken from: enable pin to three_state_enable, else combinational."""
    timing_type = ENABLE if item.related == output.enable else COMBINATIONAL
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
        except CheckError as error:
            problems.append(_problem(output, item.name, str(error)))
            continue
        index_1, index_2, _ = group.tables[item.table]
        points.append(Point(output, group, item.table, snap(item.slew, index_1), snap(item.load, index_2),
                            item.name, item.table_ps))
    for group in output.groups:
        for table, (index_1, index_2, _) in group.tables.items():
            try:
                slew, load = centre_point(index_1, index_2)
            except CheckError as error:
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


def snap(value, axis):
    """An item's slew or load, printed to 4 significant digits, back on the index it was taken from."""
    nearest = min(axis, key=lambda index: abs(index - value))
    return float(nearest) if abs(nearest - value) <= ITEM_ROUNDING * abs(nearest) else value


# ---- runs --------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    """One input edge in one side state; a deck runs it at every point that needs it."""
    corner: str
    cell: str
    output: str
    related: str
    timing_type: str
    state: tuple               # (pin, level) of every other input
    input_rising: bool
    output_rising: bool

    @property
    def tables(self):
        edge = "rise" if self.output_rising else "fall"
        if self.timing_type == DISABLE:
            return (f"cell_{edge}",)
        return (f"cell_{edge}", f"{edge}_transition")

    @property
    def label(self):
        state = " ".join(f"{pin}={int(level)}" for pin, level in self.state) or "no side inputs"
        edge = "rising" if self.input_rising else "falling"
        return f"{self.timing_type}, {state}, {edge} {self.related}"


def group_runs(output, group):
    """Every side state and input edge whose run gives a table of the group."""
    function = Function(output.function)
    three_state = Function(output.three_state)
    disabling = three_state({output.enable: True})
    if group.timing_type == COMBINATIONAL:
        if group.related == output.enable:
            raise ZCheckError(f"{output.cell} {output.pin}: a data group related to the enable pin")
        free = [pin for pin in output.inputs if pin not in (group.related, output.enable)]
        fixed = {output.enable: not disabling}
    elif group.timing_type in (ENABLE, DISABLE):
        if group.related != output.enable:
            raise ZCheckError(f"{output.cell} {output.pin}: group {group.label} is not related to {output.enable}")
        free = [pin for pin in output.inputs if pin != output.enable]
        fixed = {}
    else:
        raise ZCheckError(f"{output.cell} {output.pin}: timing type {group.timing_type} is not checked")
    when = Function(group.when) if group.when else None

    runs = []
    for levels in itertools.product((False, True), repeat=len(free)):
        state = dict(zip(free, levels))
        if when and not when(state):
            continue
        key = tuple(sorted({**state, **fixed}.items()))
        if group.timing_type == COMBINATIONAL:
            high = function({**state, **fixed, group.related: True})
            low = function({**state, **fixed, group.related: False})
            if high == low or (group.sense == "positive_unate") != high:
                continue
            runs += [Run(output.corner, output.cell, output.pin, group.related, group.timing_type, key,
                         rising, rising == high) for rising in (True, False)]
        else:
            driven = function(state)
            enabling = group.timing_type == ENABLE
            runs.append(Run(output.corner, output.cell, output.pin, group.related, group.timing_type, key,
                            disabling != enabling, driven if enabling else not driven))
    if not runs:
        raise ZCheckError(f"{output.cell} {output.pin}: no side state gives group {group.label}")
    return runs


# ---- decks -------------------------------------------------------------

@dataclass
class Window:
    ramp: float
    step: float
    tstop: float


def pull_of(corner):
    """The disable pull at a library corner, by its device corner's process."""
    process = kit.library_corner(corner).process
    if process not in PULL_OHMS:
        raise ZCheckError(f"no disable pull for process {process}")
    return PULL_OHMS[process]


def window(output, run, point):
    """Input ramp, time step and stop time of one run at one point, in seconds."""
    slew, load = point
    lower, upper = output.thresholds.slew_points(run.input_rising)
    ramp = slew * 1e-9 * output.thresholds.derate / (upper - lower)
    if run.timing_type == DISABLE:
        settle = SETTLE_BASE + PULL_SETTLE_SHARE * pull_of(output.corner) * load * 1e-12
    else:
        settle = SETTLE_BASE + SETTLE_PER_FARAD * load * 1e-12
    step = min(STEP_CEILING, max(STEP_FLOOR, ramp / STEPS_PER_RAMP))

    # ngspice can stop short with a stop time on its step grid
    tstop = (math.ceil((EDGE_START + ramp + settle) / step) + 0.5) * step
    return Window(float(f"{ramp:.6g}"), float(f"{step:.6g}"), float(f"{tstop:.6g}"))


def _pwl(run, output, shape):
    vdd = output.thresholds.vdd
    start, end = (0.0, vdd) if run.input_rising else (vdd, 0.0)
    return f"0 {start:g} {EDGE_START:.6g} {start:g} {EDGE_START + shape.ramp:.6g} {end:g}"


def subckt_ports(netlist, cell):
    pattern = re.compile(rf"^\s*\.subckt\s+{re.escape(cell)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    match = pattern.search(Path(netlist).read_text())
    if not match:
        raise ZCheckError(f"{netlist} holds no subcircuit {cell}")
    return match.group(1).split()


@dataclass
class Deck:
    name: str
    text: str
    points: list
    windows: list


def build_deck(output, run, points):
    """One deck of the run over its points, from the Z check's own template."""
    if output.netlist is None:
        raise ZCheckError(f"{output.corner} {output.cell}: no netlist to simulate")
    vdd = output.thresholds.vdd
    ports = subckt_ports(output.netlist, output.cell)
    pins = set(output.inputs) | {output.pin}
    supplies = [f"vsupply_{port} {port} 0 {vdd if port in output.power else 0.0:g}"
                for port in ports if port not in pins]
    held = [f"vheld_{pin} {pin} 0 {vdd if level else 0.0:g}" for pin, level in run.state]

    external = []
    for slew, load in points:
        if load <= output.capacitance:
            raise ZCheckError(f"{output.cell} {output.pin}: load {load:.6g} pF is not above its own "
                              f"{output.capacitance:.6g} pF")
        external.append((load - output.capacitance) * 1e-12)

    # the enabled output starts at the other rail; the released one is pulled there
    if run.timing_type == ENABLE:
        output_lines = f".ic v({output.pin})={0.0 if run.output_rising else vdd:g}"
    elif run.timing_type == DISABLE:
        output_lines = (f"rpull {output.pin} pull {pull_of(output.corner):g}\n"
                        f"vpull pull 0 {vdd if run.output_rising else 0.0:g}")
    else:
        output_lines = "* none"

    windows = [window(output, run, point) for point in points]
    blocks = []
    for number, (shape, capacitance) in enumerate(zip(windows, external)):
        blocks.append(
            f"echo {RUN_MARK} {number}\n"
            f"alter cext = {capacitance:.6g}\n"
            f"alter @vedge[pwl] = [ {_pwl(run, output, shape)} ]\n"
            f"tran {shape.step:.6g} {shape.tstop:.6g} 0 {shape.step:.6g}\n"
            f"write out.raw v({run.related}) v({output.pin})")
    template = string.Template(resources.files("rawcorner.checks").joinpath("decks", "zcheck.sp").read_text())
    text = template.substitute(
        cell=output.cell, related=run.related, output=output.pin, label=run.label,
        models=kit.combined_models(), process=kit.library_corner(output.corner).process,
        netlist=Path(output.netlist).resolve(), temp=f"{output.thresholds.temperature:g}",
        supplies="\n".join(supplies), held="\n".join(held) or "* none",
        first_edge=_pwl(run, output, windows[0]), first_load=f"{external[0]:.6g}",
        output_lines=output_lines, ports=" ".join(ports), runs="\n".join(blocks))
    state = "".join(str(int(level)) for _, level in run.state)
    edge = "r" if run.input_rising else "f"
    name = f"{run.corner}__{kit.short_name(run.cell)}__{run.related}-{run.output}-{run.timing_type}-{state}{edge}"
    return Deck(name, text, list(points), windows)


def simulate(deck, root):
    """Plots of one deck run by ngspice in batch in a folder of its own."""
    return run_deck(deck.name, deck.text, root, [shape.tstop for shape in deck.windows], RUN_MARK)


# ---- measurement -------------------------------------------------------

def measure_run(output, run, plot):
    """The tables that one run gives, in seconds."""
    thresholds = output.thresholds
    vdd = thresholds.vdd
    time = plot["time"]
    edge = plot[f"v({run.related})"]
    response = plot[f"v({output.pin})"]
    before = float(np.interp(EDGE_START, time, response))
    level = (thresholds.input_rise if run.input_rising else thresholds.input_fall) * vdd
    start = first_crossing(time, edge, level, run.input_rising)
    name = "rise" if run.output_rising else "fall"

    if run.timing_type == DISABLE:
        rail = 0.0 if run.output_rising else vdd
        if abs(before - rail) > DRIVEN_SHARE * vdd:
            raise ZCheckError(f"driven level {before:.4g} V lies more than {DRIVEN_SHARE:.0%} of the swing "
                              f"from {rail:g} V")
        moved = before + (DISABLE_SHARE if run.output_rising else -DISABLE_SHARE) * vdd
        return {f"cell_{name}": first_crossing(time, response, moved, run.output_rising, EDGE_START) - start}

    old, new = (0.0, vdd) if run.output_rising else (vdd, 0.0)
    if abs(before - old) > SETTLED_SHARE * vdd:
        raise ZCheckError(f"{output.pin} at {before:.4g} V, not at its old level {old:g} V, when the edge starts")
    if abs(float(response[-1]) - new) > SETTLED_SHARE * vdd:
        raise ZCheckError(f"{output.pin} at {float(response[-1]):.4g} V, not settled at {new:g} V by the end")
    middle = (thresholds.output_rise if run.output_rising else thresholds.output_fall) * vdd
    lower, upper = (share * vdd for share in thresholds.slew_points(run.output_rising))
    return {
        f"cell_{name}": first_crossing(time, response, middle, run.output_rising, EDGE_START) - start,
        f"{name}_transition": transition(time, response, lower, upper, run.output_rising, thresholds.derate,
                                         EDGE_START),
    }


def simulate_runs(wanted, outputs, build, workers=None):
    """{(run, point): tables in ps, or the reason it has none} for every run's points."""
    by_place = {(output.corner, output.cell, output.pin): output for output in outputs}
    root = Path(build) / "zcheck"
    decks, found = [], {}
    for run, points in wanted.items():
        output = by_place[(run.corner, run.cell, run.output)]
        try:
            decks.append((run, output, build_deck(output, run, sorted(points))))
        except (OSError, CheckError) as error:
            found.update({(run, point): str(error) for point in points})

    def one(entry):
        run, output, deck = entry
        results = {}
        try:
            plots = simulate(deck, root)
        except CheckError as error:
            return {(run, point): str(error) for point in deck.points}
        for point, plot in zip(deck.points, plots):
            try:
                tables = measure_run(output, run, plot)
                results[(run, point)] = {name: value * 1e12 for name, value in tables.items()}
            except (KeyError, CheckError) as error:
                results[(run, point)] = f"{run.label} at {point[0]:.4g} ns, {point[1]:.4g} pF: {error}"
        return results

    workers = workers or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, entry) for entry in decks]
        for done, future in enumerate(as_completed(futures), start=1):
            found.update(future.result())
            print(f"zcheck decks {done} of {len(decks)}", file=sys.stderr, flush=True)
    return found


def check_outputs(outputs, items, build, workers=None):
    """Rows for every point of every output, from the check's own decks."""
    rows, points = [], []
    for output in outputs:
        own = [item for item in items
               if (item.cell, item.corner, item.output) == (output.cell, output.corner, output.pin)]
        planned, problems = plan_points(output, own)
        rows += problems
        points += planned
    return rows + check_points(points, outputs, build, workers)


def check_points(points, outputs, build, workers=None):
    """A row for each point, each group's value the worst over its runs."""
    rows, checks = [], []
    wanted = defaultdict(set)
    for point in points:
        try:
            runs = [run for run in group_runs(point.output, point.group) if point.table in run.tables]
        except CheckError as error:
            rows.append(_row(point, reason=str(error)))
            continue
        if not runs:
            rows.append(_row(point, reason=f"no side state of the group gives {point.table}"))
            continue
        for run in runs:
            wanted[run].add((point.slew, point.load))
        checks.append((point, runs))

    simulated = simulate_runs(wanted, outputs, build, workers) if wanted else {}
    for point, runs in checks:
        results = [simulated[(run, (point.slew, point.load))] for run in runs]
        problems = [result for result in results if isinstance(result, str)]
        if problems:
            rows.append(_row(point, reason=problems[0]))
            continue
        rows.append(evaluate(point, results))
    return rows


def evaluate(point, per_run):
    """The row of one point, from each run's tables in ps."""
    measured = [values[point.table] for values in per_run if point.table in values]
    if not measured:
        return _row(point, reason=f"no run of the group gives {point.table}")
    ngspice_ps = worst(measured)
    index_1, index_2, values = point.group.tables[point.table]
    try:
        table_ps = lookup(index_1, index_2, values, point.slew, point.load) * 1e3
    except CheckError as error:
        return _row(point, ngspice_ps=ngspice_ps, reason=str(error))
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
    result.path = Path(build) / "reports" / "zcheck.md"
    result.path.parent.mkdir(parents=True, exist_ok=True)
    try:
        entries = read_items(report)
        libraries, pattern = read_config(config)
        outputs = []
        for corner, path in libraries:
            outputs += read_outputs(corner, path, pattern)
    except CheckError as error:
        result.rows.append(Row("-", "-", "-", "-", "-", reason=str(error)))
        result.path.write_text(report_text(result, command))
        raise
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
        except CheckError as error:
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
    result.path.write_text(report_text(result, command))
    return result


def report_text(result, command):
    lines = [
        f"# Three-state output tables against ngspice: `{command}`",
        "",
        "Each point of a three-state output's tables was simulated from the Z check's own deck template, "
        "with an external load equal to the load index less the pin's own capacitance, and measured by the "
        "check's own code at the trip points and derate of the library's header. The input is a straight "
        "ramp from the DC state. An enabled output starts at the other rail by an initial condition, and a "
        "released one is pulled toward the other rail through "
        + ", ".join(f"{ohms / 1e3:g} kOhm at {process}" for process, ohms in PULL_OHMS.items())
        + f" and timed to a move "
        f"of {DISABLE_SHARE:.0%} of the swing. A group's value is the worst over the side states that it "
        "allows, and it is compared with the table's bilinear lookup. "
        f"A point passes within {RELATIVE_LIMIT:.0%} of ngspice or {ABSOLUTE_LIMIT_PS:g} ps, whichever is "
        "larger. The points are every signoff delay and slew item on the output, whose lookup must also "
        f"agree with signoff's own table figure within {SIGNOFF_RELATIVE:.0%} or {SIGNOFF_ABSOLUTE_PS:g} ps, "
        "and the centre of the middle grid cell of every table.",
        "",
        f"{len(result.checked)} points simulated, {len(result.failed)} rows failed: "
        f"{'pass' if result.passed else 'FAIL'}.",
        "",
        *row_table(result.rows),
    ]
    return "\n".join(lines) + "\n"
