# ----------------------------------------------------------------------
# heldout.py  Setup and hold at off-grid points by direct search
# ----------------------------------------------------------------------

import math
import os
import resource
import string
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from importlib import resources
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .. import kit
from ..arcs import Function
from .kernel import CheckError, Pipe, first_crossing
from .table import lookup, read_table, read_thresholds, text_of
from .zcheck import read_config, subckt_ports

CELL = "sky130_fd_sc_hd__sdfxtp_1"
CLOCK = "CLK"
OUTPUT = "Q"
PINS = ("D", "SCD", "SCE")
SETUP = "setup_rising"
HOLD = "hold_rising"
TIMING_TYPES = (SETUP, HOLD)
CONSTRAINTS = ("rise_constraint", "fall_constraint")
CLOCK_TO_Q = "rising_edge"
SUPPLY_TYPES = ("primary_power", "nwell")

# ---- point draw --------------------------------------------------------
SEED = 130
POINTS_PER_TABLE = 1
EDGE_MARGIN = 0.1          # of the interval's width, at either end

# ---- pass rule ---------------------------------------------------------
LIMIT_PS = 5.0
SIDE_PS = 5.0

# ---- search window -----------------------------------------------------
HALF_WINDOW_PS = 50.0
DOUBLINGS = 4
RESOLUTION_PS = 0.5

# ---- probe definition --------------------------------------------------
PUSH_OUT = 1.1             # of the far-early CLK-to-Q delay
LEVEL_SHARE = 0.1          # of the swing, for old and new levels of Q

# ---- probe timeline ----------------------------------------------------
# The loading edge is fast and short: it only presets Q, and nothing is
# measured on it. The measured edges start 1.1 ns after it falls, because
# the master settles slowly after taking back the old level: with 0.56 ns,
# D's hold with Q loaded opposite came out 2 ps short at (0.525, 0.342) ns.
LOAD_START = 0.1e-9
LOAD_RAMP = 20e-12
LOAD_HIGH = 0.5e-9
QUIET = 1.74e-9            # earliest start of the measured edges
FAR_EARLY = 2e-9           # beyond both ramps
TAIL = 1e-9
TAIL_DELAYS = 2            # far-early CLK-to-Q delays after the later edge
REFERENCE_TAIL = 3e-9

# The timeline above was set at tt, where Q's first CLK-to-Q entry (first
# slew, first load) lies below this in each of the three tt libraries. A slower library
# stretches the loading high phase and the settling before the measured
# edges by its own first entry over this figure.
TIMELINE_CLOCK_TO_Q = 0.30     # ns
CLOCK_TOLERANCE = 1e-12
STEPS_PER_RAMP = 5
STEP_FLOOR = 0.2e-12
STEP_CEILING = 2e-12
STOP_SHARE = 0.3

REFERENCE = "reference"


class HeldoutError(CheckError):
    pass


class ProbeError(HeldoutError):
    pass


class SearchError(HeldoutError):
    pass


@dataclass
class Table:
    pin: str
    timing_type: str
    name: str                  # rise_constraint or fall_constraint
    index_1: np.ndarray        # CLK slew, ns
    index_2: np.ndarray        # constrained pin's slew, ns
    values: np.ndarray         # ns

    @property
    def rising(self):
        return self.name == "rise_constraint"

    @property
    def label(self):
        return f"{self.pin} {self.timing_type} {self.name}"


@dataclass
class Library:
    corner: str
    path: Path
    thresholds: object
    next_state: str
    load: float                # pF on Q
    supplies: dict             # pg pin: at the supply
    tables: dict               # (pin, timing type, name): Table, or the reason it is missing
    netlist: Path = None
    stretch: float = 1.0       # of the loading high phase and the settling (TIMELINE_CLOCK_TO_Q)


@dataclass(frozen=True)
class State:
    """Levels of one probe: the constrained pin's edge, the held pins and Q before and after."""
    pin: str
    rising: bool
    held: tuple                # (pin, level) of the other data pins
    old: bool
    new: bool
    opposite: bool = False     # Q loaded at the other rail from the value it must end at
    history: tuple = ()        # held pins at their other level through the loading edge

    @property
    def label(self):
        text = " ".join(f"{pin}={int(level)}" for pin, level in self.held)
        text += " Q opposite" if self.opposite else ""
        flipped = [f"{pin}={int(not level)}" for pin, level in self.held if pin in self.history]
        return text + (f", {' '.join(flipped)} at the loading edge" if flipped else "")


@dataclass(frozen=True)
class Probe:
    clock_start: float         # s
    clock_ramp: float
    data_start: float
    data_ramp: float
    clock_middle: float        # planned CLK 50% time
    step: float
    tstop: float


@dataclass
class Row:
    corner: str
    pin: str
    timing_type: str
    table: str
    point: tuple = None        # (CLK slew, pin slew) in ns
    interpolated_ps: float = None
    direct_ps: float = None
    safe: tuple = ()           # outcome of the +5 ps probe in each state
    other: tuple = ()          # outcome of the -5 ps probe in each state
    verdict: str = "fail"
    reason: str = ""
    searches: int = 0
    probes: int = 0

    @property
    def passed(self):
        return self.verdict == "pass"

    @property
    def difference_ps(self):
        if self.direct_ps is None or self.interpolated_ps is None:
            return None
        return self.direct_ps - self.interpolated_ps

    @property
    def label(self):
        text = f"{self.corner} {self.pin} {self.timing_type} {self.table}"
        if self.point is not None:
            text += f" at {self.point[0]:.4f}, {self.point[1]:.4f} ns"
        return text


@dataclass
class Result:
    rows: list = field(default_factory=list)
    unchecked: list = field(default_factory=list)    # (corner, library path) without the cell
    path: Path = None
    cpu: float = 0.0
    wall: float = 0.0

    @property
    def checked(self):
        return [row for row in self.rows if row.direct_ps is not None]

    @property
    def failed(self):
        return [row for row in self.rows if not row.passed]

    @property
    def passed(self):
        return bool(self.checked) and not self.failed

    @property
    def probes(self):
        return sum(row.probes for row in self.rows)

    @property
    def searches(self):
        return sum(row.searches for row in self.rows)


# ---- rules -------------------------------------------------------------

def within_limit(interpolated_ps, direct_ps):
    return abs(direct_ps - interpolated_ps) <= LIMIT_PS


def side_rule(safe, other, greater=0):
    """Reasons the side probes break the rule: the safe side must pass in every state, and the other
    side fail in the state of the greater value. None stands for a probe that was not run, which only
    the other side allows."""
    reasons = []
    if any(outcome is None for outcome in safe):
        reasons.append(f"the probe {SIDE_PS:g} ps on the safe side was not run in every state")
    if not all(outcome for outcome in safe if outcome is not None):
        reasons.append(f"the probe {SIDE_PS:g} ps on the safe side fails")
    if all(outcome for outcome in other if outcome is not None):
        reasons.append(f"the probe {SIDE_PS:g} ps on the other side passes")
    elif other[greater] is None:
        reasons.append(f"the probe {SIDE_PS:g} ps on the other side was not run in the state of the greater value")
    elif other[greater]:
        reasons.append(f"the probe {SIDE_PS:g} ps on the other side passes in the state of the greater value")
    return reasons


def greater_state(values):
    """The greater of the states' values and the number of the state that gives it; None is passed over."""
    found = [(number, float(value)) for number, value in enumerate(values) if value is not None]
    if not found or not all(math.isfinite(value) for _, value in found):
        raise HeldoutError(f"no finite state values to take the greater of: {list(values)}")
    number, value = max(found, key=lambda pair: pair[1])
    return value, number


def limit_ps(table, point):
    """The table's bilinear value at the point, in ps."""
    return lookup(table.index_1, table.index_2, table.values, *point) * 1e3


# ---- points ------------------------------------------------------------

def draw_coordinate(generator, axis):
    """A coordinate inside one interval of the axis, away from its ends by the margin."""
    count = len(axis) - 1
    interval, position = generator.random(2)
    k = min(int(interval * count), count - 1)
    share = EDGE_MARGIN + (1 - 2 * EDGE_MARGIN) * position
    return float(axis[k] + share * (axis[k + 1] - axis[k]))


def draw_points(generator, table):
    """POINTS_PER_TABLE points off the table's grid in both axes; four draws a point."""
    for axis in (table.index_1, table.index_2):
        if len(axis) < 2 or not np.all(np.diff(axis) > 0):
            generator.random(4 * POINTS_PER_TABLE)
            raise HeldoutError(f"{table.label}: an index of {len(axis)} points that does not rise")
    return [(draw_coordinate(generator, table.index_1), draw_coordinate(generator, table.index_2))
            for _ in range(POINTS_PER_TABLE)]


def table_keys():
    return [(pin, timing_type, name) for pin in PINS for timing_type in TIMING_TYPES for name in CONSTRAINTS]


# ---- written library ---------------------------------------------------

def read_library(corner, path, netlist_pattern=None):
    """The flop's constraint tables and what its probes need, or None when the library lacks the cell."""
    path = Path(path)
    if not path.exists():
        raise HeldoutError(f"no library {path} for corner {corner}")
    library = parse_liberty(path.read_text())
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == CELL]
    if not cells:
        return None
    cell = cells[0]
    where = f"{path.name} {kit.short_name(CELL)}"
    thresholds = read_thresholds(library, path.name)
    conditions = kit.library_corner(corner)
    if abs(thresholds.vdd - conditions.vdd) > 1e-6 or abs(thresholds.temperature - conditions.temp) > 1e-6:
        raise HeldoutError(f"{path.name}: header at {thresholds.vdd:g} V, {thresholds.temperature:g} C, "
                           f"corner {corner} at {conditions.vdd:g} V, {conditions.temp:g} C")

    flops = cell.get_groups("ff")
    next_state = text_of(flops[0], "next_state") if flops else None
    if not next_state or text_of(flops[0], "clocked_on") != CLOCK:
        raise HeldoutError(f"{where}: no ff group clocked on {CLOCK} with a next_state")
    supplies = {str(pin.args[0]).strip('"'): text_of(pin, "pg_type") in SUPPLY_TYPES
                for pin in cell.get_groups("pg_pin")}

    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    if OUTPUT not in pins:
        raise HeldoutError(f"{where}: no pin {OUTPUT}")
    loads, firsts = [], []
    for timing in pins[OUTPUT].get_groups("timing"):
        if text_of(timing, "related_pin") == CLOCK and text_of(timing, "timing_type") == CLOCK_TO_Q:
            for name in ("cell_rise", "cell_fall"):
                found = timing.get_groups(name)
                if found:
                    _, index_2, values = read_table(found[0])
                    loads.append(index_2[0])
                    firsts.append(float(values[0][0]))
    if not loads:
        raise HeldoutError(f"{where}: no {CLOCK}-to-{OUTPUT} {CLOCK_TO_Q} table to take the load from")

    tables = {}
    for pin, timing_type, name in table_keys():
        groups = [timing for timing in (pins[pin].get_groups("timing") if pin in pins else [])
                  if text_of(timing, "related_pin") == CLOCK and text_of(timing, "timing_type") == timing_type]
        found = groups[0].get_groups(name) if len(groups) == 1 else []
        if len(groups) > 1:
            tables[(pin, timing_type, name)] = f"{len(groups)} {timing_type} groups on {pin}"
        elif not found:
            tables[(pin, timing_type, name)] = f"no {name} in a {timing_type} group on {pin}"
        else:
            try:
                index_1, index_2, values = read_table(found[0])
            except (CheckError, ValueError) as error:
                tables[(pin, timing_type, name)] = f"{name} of {pin} {timing_type}: {error}"
                continue
            tables[(pin, timing_type, name)] = Table(pin, timing_type, name, index_1, index_2, values)

    netlist = None
    if netlist_pattern is not None:
        netlist = Path(netlist_pattern.replace("{corner}", corner).replace("{cell}", CELL))
    stretch = max(1.0, max(firsts) / TIMELINE_CLOCK_TO_Q)
    return Library(corner, path, thresholds, next_state, float(min(loads)), supplies, tables, netlist, stretch)


# ---- states ------------------------------------------------------------

def side_states(pin, rising, next_state, kind=None):
    """The side inputs of a constrained pin's edge, each with the old and new level of Q.

    A hold probe must end at the value selected before the edge, and is
    searched twice in each side state: with Q keeping that level, and with Q
    loaded at the other rail so that it moves to it at the clock.

    The static states come first. Then, for each static state in turn, one
    history state per held pin that can sit at its other level through the
    loading edge without changing the level Q is loaded at.
    """
    old = not rising
    if pin == "D":
        sides = [{"SCE": False, "SCD": old}]
    elif pin == "SCD":
        sides = [{"SCE": True, "D": old}]
    elif pin == "SCE":
        sides = [{"D": False, "SCD": True}, {"D": True, "SCD": False}]
    else:
        raise HeldoutError(f"no side inputs are defined for pin {pin}")
    try:
        function = Function(next_state)
    except ValueError as error:
        raise HeldoutError(f"next_state {next_state!r}: {error}") from None
    states = []
    for side in sides:
        before, after = function({**side, pin: old}), function({**side, pin: rising})
        if before == after:
            raise HeldoutError(f"{pin} {'rising' if rising else 'falling'} with {side} leaves "
                               f"next_state {next_state!r} at {int(before)}")
        held = tuple(sorted(side.items()))
        if kind == HOLD:
            states += [State(pin, rising, held, before, before), State(pin, rising, held, not before, before, True)]
        else:
            states.append(State(pin, rising, held, before, after))

    # A node of an unselected mux input floats and keeps charge from that
    # input's level at the loading edge. A flip that would change the loaded Q
    # is left out, as the selected input is driven through the open select.
    histories = []
    for state in states:
        loading = {**dict(state.held), pin: rising if state.opposite else not rising}
        for name, level in state.held:
            if function({**loading, name: not level}) == state.old:
                histories.append(replace(state, history=(name,)))
    return states + histories


# ---- probes ------------------------------------------------------------

def ramp(thresholds, slew, rising):
    """Full-swing time of a straight ramp whose trip points are a slew index (ns) apart."""
    lower, upper = thresholds.slew_points(rising)
    return slew * 1e-9 * thresholds.derate / (upper - lower)


def quiet(stretch):
    """Earliest start of the measured edges, with the high phase and the settling stretched."""
    return LOAD_START + 2 * LOAD_RAMP + (QUIET - LOAD_START - 2 * LOAD_RAMP) * stretch


def plan_probe(thresholds, state, clock_slew, data_slew, offset, tail, stretch=1.0):
    """Edges of one probe whose data 50% point lies offset (s) after the clock's."""
    clock_ramp = ramp(thresholds, clock_slew, True)
    data_ramp = ramp(thresholds, data_slew, state.rising)
    clock_share = thresholds.input_rise
    data_share = thresholds.input_rise if state.rising else thresholds.input_fall
    clock_middle = quiet(stretch) + max(clock_share * clock_ramp, data_share * data_ramp - offset)
    clock_start = clock_middle - clock_share * clock_ramp
    data_start = clock_middle + offset - data_share * data_ramp
    step = min(STEP_CEILING, max(STEP_FLOOR, min(clock_ramp, data_ramp) / STEPS_PER_RAMP))
    last = max(clock_start + clock_ramp, data_start + data_ramp)

    # ngspice gave up with "timestep too small" at a tstop half way between
    # points of the tmax grid, so tstop lies a fixed share of a step past it
    tstop = (math.ceil((last + tail) / step) + STOP_SHARE) * step
    return Probe(clock_start, clock_ramp, data_start, data_ramp, clock_middle, step, tstop)


def _pwl(points):
    return " ".join(f"{value:.12g}" for pair in points for value in pair)


def source_shapes(vdd, state, probe, stretch=1.0):
    """PWL text of every source; each keeps its point count from probe to probe."""
    high = LOAD_HIGH * stretch
    load_fall = LOAD_START + LOAD_RAMP + high
    shapes = {CLOCK: _pwl([(0, 0), (LOAD_START, 0), (LOAD_START + LOAD_RAMP, vdd), (load_fall, vdd),
                           (load_fall + LOAD_RAMP, 0), (probe.clock_start, 0),
                           (probe.clock_start + probe.clock_ramp, vdd)])}
    old, new = (0.0, vdd) if state.rising else (vdd, 0.0)

    # Q loaded opposite: the pin holds its new level through the loading
    # edge and moves back while CLK is high
    start = new if state.opposite else old
    move = LOAD_START + LOAD_RAMP + high / 2
    shapes[state.pin] = _pwl([(0, start), (move, start), (move + LOAD_RAMP, old), (probe.data_start, old),
                              (probe.data_start + probe.data_ramp, new)])

    # held pins, those in the history from their other level
    for pin, level in state.held:
        held = vdd if level else 0.0
        start = vdd - held if pin in state.history else held
        shapes[pin] = _pwl([(0, start), (LOAD_START, start), (move, start), (move + LOAD_RAMP, held),
                            (quiet(stretch), held)])
    return shapes


def source_name(pin):
    return f"v{pin.lower()}"


def vectors(state):
    return [f"v({CLOCK.lower()})", f"v({OUTPUT.lower()})", f"v({state.pin.lower()})"]


def probe_commands(vdd, state, probe, stretch=1.0):
    shapes = source_shapes(vdd, state, probe, stretch)
    return ["destroy all",
            *(f"alter @{source_name(pin)}[pwl] = [ {shapes[pin]} ]" for pin in (CLOCK, *PINS)),
            f"tran {probe.step:.6g} {probe.tstop:.12g} 0 {probe.step:.6g}"]


def classify(plot, probe, state, kind, thresholds, reference_delay=None):
    """Whether a probe passes, and Q's CLK-to-Q delay when it takes the new value.

    A probe that cannot be judged raises ProbeError: its clock edge is missing or
    off its plan, its plot is short, or Q is not at its old level before the edge.
    """
    vdd = thresholds.vdd
    try:
        stamps = np.asarray(plot["time"], dtype=float)
        clock = np.asarray(plot[f"v({CLOCK.lower()})"], dtype=float)
        response = np.asarray(plot[f"v({OUTPUT.lower()})"], dtype=float)
    except KeyError as error:
        raise ProbeError(str(error)) from None
    if not len(stamps) or stamps[-1] < probe.tstop * (1 - 1e-9):
        end = stamps[-1] if len(stamps) else 0.0
        raise ProbeError(f"the plot ends at {end:.6g} s, before its stop at {probe.tstop:.6g} s")

    # the measured clock edge
    try:
        clocked = first_crossing(stamps, clock, thresholds.input_rise * vdd, True, probe.clock_start)
    except CheckError:
        raise ProbeError(f"{CLOCK} does not rise through {thresholds.input_rise:.0%} after "
                         f"{probe.clock_start:.6g} s") from None
    if abs(clocked - probe.clock_middle) > CLOCK_TOLERANCE:
        raise ProbeError(f"{CLOCK} crosses {thresholds.input_rise:.0%} at {clocked:.6g} s, planned at "
                         f"{probe.clock_middle:.6g} s")

    old, new = (vdd if state.old else 0.0), (vdd if state.new else 0.0)
    band = LEVEL_SHARE * vdd
    before = float(np.interp(probe.clock_start, stamps, response))
    if abs(before - old) > band:
        raise ProbeError(f"{OUTPUT} at {before:.4g} V, not at its old level {old:g} V, before the clock edge")

    if kind == HOLD and not state.opposite:
        after = response[stamps >= clocked]
        excursion = max(abs(float(np.interp(clocked, stamps, response)) - old),
                        float(np.max(np.abs(after - old))) if len(after) else 0.0)
        return excursion <= band, None

    middle = (thresholds.output_rise if state.new else thresholds.output_fall) * vdd
    try:
        delay = first_crossing(stamps, response, middle, state.new, clocked) - clocked
    except CheckError:
        delay = None
    settled = abs(float(response[-1]) - new) <= band
    if kind == REFERENCE:
        if delay is None or not settled:
            raise ProbeError(f"the far data edge does not bring {OUTPUT} to {new:g} V")
        return True, delay
    if reference_delay is None:
        raise ProbeError("a probe that moves Q needs the far CLK-to-Q delay")
    return delay is not None and settled and delay <= PUSH_OUT * reference_delay, delay


# ---- search ------------------------------------------------------------

def search(passes, start_ps, where):
    """The least passing offset near start_ps, to RESOLUTION_PS, from a bisection.

    passes(offset_ps) runs one probe. A larger offset is the safe side. A
    window that does not bracket the boundary grows about start_ps, with only
    its new far end simulated, at most DOUBLINGS times.
    """
    half = HALF_WINDOW_PS
    low, high = start_ps - half, start_ps + half
    low_passes, high_passes = passes(low), passes(high)
    doublings = 0
    while not (high_passes and not low_passes):
        if low_passes and not high_passes:
            raise SearchError(f"{where}: passes at {low:+.1f} ps but fails at {high:+.1f} ps")
        if doublings == DOUBLINGS:
            side = "passes" if low_passes else "fails"
            raise SearchError(f"{where}: every probe {side} from {start_ps - half:+.1f} to {start_ps + half:+.1f} "
                              f"ps, no boundary after {DOUBLINGS} doublings")
        doublings += 1
        half *= 2
        if low_passes:
            high, low = low, start_ps - half
            low_passes = passes(low)
        else:
            low, high = high, start_ps + half
            high_passes = passes(high)

    while high - low > RESOLUTION_PS:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def history_outcomes(passes, greatest_ps, start_ps, where):
    """Value and side probes' outcomes of a history state, searched only where it fails at greatest_ps.

    A state that passes at the greatest value so far is taken not to raise
    it, so its value and its probe on the other side are None. One that fails
    there is searched in a window whose low end is greatest_ps. The safe side
    is always probed, start_ps being the table's value.
    """
    if passes(greatest_ps):
        return None, passes(start_ps + SIDE_PS), None

    # The window's low end is greatest_ps, which already failed, so it is not
    # run again. It is matched to 1e-6 ps, as adding and taking off the half
    # window need not give it back exactly.
    def above(offset_ps):
        return False if math.isclose(offset_ps, greatest_ps, rel_tol=0, abs_tol=1e-6) else passes(offset_ps)

    value = search(above, greatest_ps + HALF_WINDOW_PS, where)
    return value, passes(start_ps + SIDE_PS), passes(start_ps - SIDE_PS)


class Prober:
    """Probes of one library, run step by step by one ngspice process in pipe mode."""

    def __init__(self, library, root):
        self.library = library
        self.root = Path(root)
        self.text = build_deck(library)
        self.pipe = None
        self.starts = 0
        self.count = 0

    def probe(self, state, kind, point, offset_ps, reference_delay=None, where=""):
        """Outcome and CLK-to-Q delay of one probe at offset_ps; setup and reference offsets are setup values."""
        thresholds = self.library.thresholds
        offset = offset_ps * 1e-12
        if kind == REFERENCE:
            shift = -offset
            tail = REFERENCE_TAIL
        else:
            shift = -offset if kind == SETUP else offset
            tail = TAIL + TAIL_DELAYS * reference_delay
        stretch = self.library.stretch
        probe = plan_probe(thresholds, state, *point, shift, tail, stretch)
        label = f"{where}, {state.label}, {kind} at {offset_ps:+.2f} ps"
        plot = self.step(label, probe_commands(thresholds.vdd, state, probe, stretch), vectors(state), probe.tstop)
        try:
            return classify(plot, probe, state, kind, thresholds, reference_delay)
        except ProbeError as error:
            raise ProbeError(f"{label}: {error}") from None

    def step(self, label, commands, names, tstop):
        if self.pipe is None:
            name = self.library.corner + (f"-{self.starts}" if self.starts else "")
            self.starts += 1
            self.pipe = Pipe(name, self.text, self.root)
        self.count += 1
        try:
            return self.pipe.step(label, commands, names, tstop)
        except CheckError:
            # a failed step closes ngspice; the next search starts a fresh one
            self.pipe = None
            raise

    def close(self):
        if self.pipe is not None:
            self.pipe.close()
            self.pipe = None

    def reference(self, state, point, where, kind=SETUP):
        """CLK-to-Q delay with the data edge far early, or far late for a hold probe that moves Q.

        A hold probe that keeps Q takes the delay of the far-early edge from
        the same loaded level, for the length of its tail only.
        """
        clock_ramp = ramp(self.library.thresholds, point[0], True)
        data_ramp = ramp(self.library.thresholds, point[1], state.rising)
        far = (FAR_EARLY + clock_ramp + data_ramp) * 1e12
        if kind == HOLD and state.opposite:
            far = -far
        elif kind == HOLD:
            state = replace(state, new=not state.old)
        _, delay = self.probe(state, REFERENCE, point, far, where=where)
        return delay

    def search_state(self, table, state, point, start_ps, where):
        """Direct value, the side probes' outcomes and the probe count of one state."""
        first = self.count
        delay = self.reference(state, point, where, table.timing_type)

        def passes(offset_ps):
            return self.probe(state, table.timing_type, point, offset_ps, delay, where)[0]

        value = search(passes, start_ps, f"{where}, {state.label}")
        safe, other = passes(start_ps + SIDE_PS), passes(start_ps - SIDE_PS)
        return value, safe, other, self.count - first

    def search_history(self, table, state, point, start_ps, greatest_ps, where):
        """Value or None, the side probes' outcomes or None and the probe count of one history state."""
        first = self.count
        delay = self.reference(state, point, where, table.timing_type)

        def passes(offset_ps):
            return self.probe(state, table.timing_type, point, offset_ps, delay, where)[0]

        value, safe, other = history_outcomes(passes, greatest_ps, start_ps, f"{where}, {state.label}")
        return value, safe, other, self.count - first


def build_deck(library):
    """The library's pipe deck from the check's own template, its sources at rest."""
    if library.netlist is None:
        raise HeldoutError(f"{library.corner}: no netlist to simulate")
    if not Path(library.netlist).exists():
        raise HeldoutError(f"{library.corner}: no netlist {library.netlist}")
    ports = subckt_ports(library.netlist, CELL)
    signals = {CLOCK, OUTPUT, *PINS}
    missing = sorted(signals - set(ports))
    if missing:
        raise HeldoutError(f"{library.netlist}: {CELL} has no port {', '.join(missing)}")
    vdd = library.thresholds.vdd
    supplies = []
    for port in ports:
        if port in signals:
            continue
        if port not in library.supplies:
            raise HeldoutError(f"{library.netlist}: port {port} is no pg_pin of {CELL} in {library.path.name}")
        supplies.append(f"vsupply_{port} {port} 0 {vdd if library.supplies[port] else 0.0:g}")

    rest = State("D", True, (("SCD", False), ("SCE", False)), False, True)
    resting = plan_probe(library.thresholds, rest, 0.01, 0.01, 0.0, TAIL, library.stretch)
    shapes = source_shapes(vdd, rest, resting, library.stretch)
    sources = [f"{source_name(pin)} {pin} 0 pwl({shapes[pin]})" for pin in (CLOCK, *PINS)]
    conditions = kit.library_corner(library.corner)
    template = string.Template(resources.files("rawcorner.checks").joinpath("decks", "heldout.sp").read_text())
    return template.substitute(
        cell=CELL, corner=library.corner, models=kit.combined_models(), process=conditions.process,
        netlist=Path(library.netlist).resolve(), temp=f"{conditions.temp:g}", supplies="\n".join(supplies),
        sources="\n".join(sources), output=OUTPUT, load=f"{library.load * 1e-12:.6g}", ports=" ".join(ports))


# ---- rows --------------------------------------------------------------

def check_point(prober, table, point, progress=None):
    """The row of one table at one point, from a direct search in each side state.

    Static states come first in the list and are searched in full. A history
    state is searched only where it fails at the greatest value so far.
    """
    library = prober.library
    row = Row(library.corner, table.pin, table.timing_type, table.name, point)
    states, values, safe, other = [], [], [], []
    try:
        row.interpolated_ps = limit_ps(table, point)
        states = side_states(table.pin, table.rising, library.next_state, table.timing_type)
        for state in states:
            if state.history:
                greatest, _ = greater_state(values)
                value, state_safe, state_other, count = prober.search_history(
                    table, state, point, row.interpolated_ps, greatest, row.label)
            else:
                value, state_safe, state_other, count = prober.search_state(
                    table, state, point, row.interpolated_ps, row.label)
            values.append(value)
            safe.append(state_safe)
            other.append(state_other)
            if value is not None:
                row.searches += 1
            row.probes += count
            if progress:
                progress()
        row.direct_ps, greater = greater_state(values)
    except CheckError as error:
        row.reason = str(error)
        return row
    finally:
        # states that did not run still count toward the total
        for _ in range(max(len(states), 1) - len(values)):
            if progress:
                progress()

    row.safe, row.other = tuple(safe), tuple(other)
    reasons = []
    if not within_limit(row.interpolated_ps, row.direct_ps):
        reasons.append(f"direct value off by more than {LIMIT_PS:g} ps")
    reasons += side_rule(row.safe, row.other, greater)
    row.reason = "; ".join(reasons)
    row.verdict = "fail" if reasons else "pass"
    return row


def plan_library(library, generator=None):
    """(table, point) of every search of the library and the rows of its missing tables."""
    generator = generator or np.random.default_rng(SEED)
    plans, problems = [], []
    for key in table_keys():
        found = library.tables[key]
        if isinstance(found, str):
            generator.random(4 * POINTS_PER_TABLE)
            problems.append(Row(library.corner, *key, reason=found))
            continue
        try:
            points = draw_points(generator, found)
        except CheckError as error:
            problems.append(Row(library.corner, *key, reason=str(error)))
            continue
        plans += [(found, point) for point in points]
    return plans, problems


def search_count(library, plans):
    """States of the planned points, histories included; a point whose states cannot be had counts as one."""
    count = 0
    for table, _ in plans:
        try:
            count += len(side_states(table.pin, table.rising, library.next_state, table.timing_type))
        except CheckError:
            count += 1
    return count


def check_library(library, plans, root, progress=None):
    """Rows of every planned search on one library, all run by one ngspice process."""
    try:
        prober = Prober(library, root)
    except (OSError, CheckError) as error:
        for _ in range(search_count(library, plans)):
            if progress:
                progress()
        return [Row(library.corner, table.pin, table.timing_type, table.name, point,
                    interpolated_ps=limit_ps(table, point), reason=str(error)) for table, point in plans]
    try:
        return [check_point(prober, table, point, progress) for table, point in plans]
    finally:
        prober.close()


# ---- command -----------------------------------------------------------

def chosen_libraries(config, library=None, corner=None):
    """(corner, library path) pairs to check, and the netlist pattern."""
    entries, pattern = read_config(config)
    if (library is None) != (corner is None):
        raise HeldoutError("--library and --corner go together")
    if library is not None:
        kit.library_corner(corner)
        entries = [(corner, Path(library))]
    return entries, pattern


def run(config, build, jobs=None, command="rawcorner heldout", library=None, corner=None):
    started, used = time.perf_counter(), _cpu_seconds()
    result = Result()
    result.path = Path(build) / "reports" / "heldout.md"
    result.path.parent.mkdir(parents=True, exist_ok=True)
    try:
        entries, pattern = chosen_libraries(config, library, corner)
        libraries = []
        for name, path in entries:
            found = read_library(name, path, pattern)
            if found is None:
                result.unchecked.append((name, Path(path)))
            else:
                libraries.append(found)
    except (CheckError, kit.KitError) as error:
        result.rows.append(Row("-", "-", "-", "-", reason=str(error)))
        result.path.write_text(report_text(result, command))
        raise CheckError(str(error)) from None

    planned = []
    for found in libraries:
        plans, problems = plan_library(found)
        result.rows += problems
        planned.append((found, plans))
    total = sum(search_count(found, plans) for found, plans in planned)
    lock = threading.Lock()
    done = [0]

    def progress():
        with lock:
            done[0] += 1
            print(f"searches {done[0]} of {total}", file=sys.stderr, flush=True)

    root = Path(build) / "heldout"
    workers = max(1, min(jobs or len(os.sched_getaffinity(0)), len(planned) or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(check_library, found, plans, root, progress) for found, plans in planned]
        for future in futures:
            result.rows += future.result()

    order = {key: number for number, key in enumerate(table_keys())}
    corners = [name for name, _ in entries]
    result.rows.sort(key=lambda row: (corners.index(row.corner) if row.corner in corners else -1,
                                      order.get((row.pin, row.timing_type, row.table), -1)))
    result.path.write_text(report_text(result, command))
    result.wall = time.perf_counter() - started
    result.cpu = _cpu_seconds() - used
    return result


def _cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# ---- report ------------------------------------------------------------

def _figure(value, format_spec, unit=""):
    return "-" if value is None else format(value, format_spec) + unit


def _outcomes(outcomes):
    words = ["-" if outcome is None else "pass" if outcome else "fail" for outcome in outcomes]
    return " / ".join(words) or "-"


def row_lines(rows):
    lines = [
        "| library corner | pin | timing type | table | CLK, pin slew (ns) | table ps | direct ps | difference "
        f"| +{SIDE_PS:g} ps probe | -{SIDE_PS:g} ps probe | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        point = "-" if row.point is None else f"{row.point[0]:.4f}, {row.point[1]:.4f}"
        verdict = row.verdict + (f": {row.reason}" if row.reason else "")
        lines.append(f"| {row.corner} | {row.pin} | {row.timing_type} | {row.table} | {point} "
                     f"| {_figure(row.interpolated_ps, '.1f')} | {_figure(row.direct_ps, '.1f')} "
                     f"| {_figure(row.difference_ps, '+.1f', ' ps')} | {_outcomes(row.safe)} "
                     f"| {_outcomes(row.other)} | {verdict} |")
    return lines


def report_text(result, command):
    lines = [
        f"# Setup and hold at held-out points: `{command}`",
        "",
        f"Each rise_constraint and fall_constraint table of the {SETUP} and {HOLD} groups on "
        f"{', '.join(PINS[:-1])} and {PINS[-1]} of {kit.short_name(CELL)} got {POINTS_PER_TABLE} "
        f"point{'s' if POINTS_PER_TABLE > 1 else ''}, drawn by numpy's default_rng({SEED}) inside an interval "
        f"of each index and at least {EDGE_MARGIN:.0%} of its width from either end. At each point the check's "
        "own deck and probes bisected the offset between the 50% points of the clock and data ramps to "
        f"{RESOLUTION_PS:g} ps, starting {HALF_WINDOW_PS:g} ps either side of the table's bilinear value: a "
        f"setup probe passes when {OUTPUT} takes the new level within {PUSH_OUT:g} times the CLK-to-Q delay of "
        f"a far-early data edge. A hold probe must leave {OUTPUT} at the level selected before the edge: "
        f"loaded at that level, it passes when {OUTPUT} stays within {LEVEL_SHARE:.0%} of the swing of it, "
        f"and loaded at the other rail, when {OUTPUT} moves to it within {PUSH_OUT:g} times the CLK-to-Q delay "
        "of a far-late data edge. Each table takes the greater over its states, SCE's two with D unequal to SCD "
        "and hold's two loaded levels, in which every held pin stays at its level from the start. Each of these "
        "static states also has history states, one for every held pin that can sit at its other level through "
        "the loading edge without changing the level Q is loaded at. Such a pin moves to its held level while "
        f"{CLOCK} is still high, which leaves charge from its earlier level on a floating node of the mux input "
        "that is not selected. A history state gets its own far reference and one probe at the greatest value "
        "found so far. Where that probe passes the state is taken to give no greater value and is not searched. "
        "Where it fails the state is searched upwards from there. "
        f"A row passes when the direct value lies within {LIMIT_PS:g} ps of the table's, the probe "
        f"{SIDE_PS:g} ps on the safe side passes in every state, history states included, and the one "
        f"{SIDE_PS:g} ps on the other side fails in the state of the greater value. The other side is not probed "
        "in a history state that was not searched, shown as -. The probe columns give the static states first, "
        "D=0, SCD=1 before D=1, SCD=0, and for hold the loaded level kept before the other rail, then the "
        "history states in the order of the static states they come from.",
        "",
        f"{len(result.checked)} tables searched, {len(result.failed)} rows failed: "
        f"{'pass' if result.passed else 'FAIL'}.",
    ]
    if result.rows:
        lines += ["", *row_lines(result.rows)]
    if result.unchecked:
        names = ", ".join(f"{corner} ({path})" for corner, path in result.unchecked)
        lines += ["", f"Not checked, as they hold no {kit.short_name(CELL)}: {names}."]
    if not result.checked:
        lines += ["", "No table was searched, so nothing passed."]
    return "\n".join(lines) + "\n"
