# ----------------------------------------------------------------------
# constraints.py  Setup, hold and pulse width by bracketed search
# ----------------------------------------------------------------------

import hashlib
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import kit, measure, spice

SETUP = "setup_rising"
HOLD = "hold_rising"
PULSE = "min_pulse_width"
RISE, FALL = "rise_constraint", "fall_constraint"

# ---- search rules --------------------------------------------------------
PUSH_OUT = 1.1             # a probe that moves Q: CLK to Q within this times its far value
GLITCH_SHARE = 0.1         # hold: Q stays within this share of the swing of its old rail
LEVEL_SHARE = 0.1          # Q at a rail: within this share of the swing
RESOLUTION = 0.5e-12       # the bracket's width at which a search ends
NEIGHBOUR_WINDOW = 50e-12  # half-width around a neighbour's value
DOUBLINGS = 4
PULSE_WINDOW = 0.4e-9      # first pulse-width window above the ramp time

# a pulse at its ramp time has no plateau; a sliver keeps PWL times increasing
PLATEAU_FLOOR = 0.05e-12

# ---- probe timing ---------------------------------------------------------
# A first clock edge with a fast ramp loads the old level, which Q then
# holds until the measured edge, because from the DC point Q settles
# opposite D. The loading ramp is that of the smallest slew index. The low
# phase after it must outlast the master's settling: with 0.4 ns the hold
# of D with Q loaded opposite came out 28 ps short at the smallest slews,
# and 1 ns and 2 ns gave values within 0.2 ps of each other.
LOAD_START = 0.1e-9
LOAD_RAMP = 0.01e-9 / (measure.SLEW_UPPER - measure.SLEW_LOWER)
LOAD_HIGH = 0.6e-9
LOAD_LOW = 1.0e-9
FAR_EARLY = 2.0e-9         # data lead of the reference probe, beyond both ramps
CLASSIFY_AFTER = 0.6e-9    # tstop past the later edge's end

# The high and low phases and the classifying tail are those of tt times
# this factor of the device corner: at ss the kit's transition ratio to tt
# (1.734, characterise.TRANSITION_RATIO) rounded up; ff keeps the tt phases,
# which outlast its faster edges.
PHASE_SCALE = {"tt": 1.0, "ss": 1.75, "ff": 1.0}
STEP_FLOOR = 0.2e-12
STEP_CEILING = 5.0e-12
STEPS_PER_RAMP = 5

# the measured clock edge's 50% point must lie within its own ramp, give or take this
EDGE_SLACK = 1e-12


class SearchError(RuntimeError):
    pass


class Unbracketed(SearchError):
    """A window whose every probe gave one verdict, after its doublings."""

    def __init__(self, message, probes):
        super().__init__(message)
        self.probes = probes


# ---- searches ----------------------------------------------------------

@dataclass(frozen=True)
class Search:
    """One table's search: a constrained pin, its edge, and the inputs held around it.

    For setup and hold, pin is the data input whose edge is timed against
    CLK; for pulse width it is CLK and rising names a high pulse. old and
    new are Q's levels before and after a capture. The pins in history sit
    at their other level through the loading edge and move to their held
    level while CLK is high.
    """
    cell: str
    pin: str
    timing_type: str
    rising: bool
    held: tuple            # (pin, level) of every other input but CLK
    old: bool
    new: bool
    history: tuple = ()    # held pins at their other level during the loading edge

    @property
    def captures(self):
        """Whether Q must move at the measured edge; a hold probe that keeps Q's level does not."""
        return self.old != self.new

    @property
    def table(self):
        return RISE if self.rising else FALL

    @property
    def state(self):
        text = " ".join(f"{pin}={int(level)}" for pin, level in self.held)
        levels = dict(self.held)
        moved = ", ".join(f"{pin}={int(not levels[pin])}" for pin in self.history)
        return f"{text}, {moved} at the loading edge" if moved else text

    @property
    def label(self):
        states = "".join(str(int(level)) for _, level in self.held)
        if self.timing_type == HOLD:
            states += "-capture" if self.captures else "-keep"
        levels = dict(self.held)
        states += "".join(f"-after-{pin}{int(not levels[pin])}" for pin in self.history)
        return f"{self.pin}-{self.timing_type}-{self.table}-{states}"

    def loading_levels(self):
        """Every data input's level during the loading edge."""
        levels = {pin: level != (pin in self.history) for pin, level in self.held}
        if self.timing_type == PULSE:
            return levels
        before = not self.rising
        levels[self.pin] = not before if opposite(self) else before
        return levels


def data_searches(cell, pin, timing_type, rising):
    """Searches of one constraint table, whose greatest value is written.

    D is timed with SCE low and SCD at D's old level, SCD with SCE high and
    D at SCD's old level, and SCE with D unequal to SCD in both states. A
    setup probe's Q moves from the value selected before the edge to the one
    after it. A hold probe's Q must end at the value selected before the
    edge, and is searched both keeping that level and moving to it from the
    other rail.
    """
    if pin == "D":
        states = [(("SCD", not rising), ("SCE", False))]
    elif pin == "SCD":
        states = [(("D", not rising), ("SCE", True))]
    elif pin == "SCE":
        states = [(("D", level), ("SCD", not level)) for level in (False, True)]
    else:
        raise SearchError(f"{cell}: no constraint search for pin {pin}")

    found = []
    for held in states:
        levels = dict(held)
        if pin == "SCE":
            # SCE rising moves the selection from D to SCD
            before, after = (levels["D"], levels["SCD"]) if rising else (levels["SCD"], levels["D"])
        else:
            before, after = not rising, rising
        if timing_type == SETUP:
            found.append(Search(cell, pin, timing_type, rising, held, before, after))
        else:
            # Q moving from the other rail gives the greater value at most points, so it goes first
            found.append(Search(cell, pin, timing_type, rising, held, not before, before))
            found.append(Search(cell, pin, timing_type, rising, held, before, before))
    return found + [moved for search in found for moved in load_histories(search)]


def stored(levels):
    """Q after a clock edge with these data inputs: the scan mux's selection."""
    return levels["SCD"] if levels["SCE"] else levels["D"]


def load_histories(search):
    """The search again with each held input at its other level through the loading edge.

    A mux input that is not selected keeps charge on the node between its
    own device and the select device (at least 10 ns), which the measured
    edge can dump into the mux node, so each such history is searched. A
    flip that changes the stored Q is no history of this probe: that input
    is selected, and its nodes are driven through the open select.
    """
    histories = []
    for pin, _ in search.held:
        moved = replace(search, history=(pin,))
        if stored(moved.loading_levels()) == search.old:
            histories.append(moved)
    return histories


def pulse_searches(cell, rising):
    """A high (rising) or low pulse on CLK, for both captured values."""
    return [Search(cell, "CLK", PULSE, rising, (("SCD", not new), ("SCE", False)), not new, new)
            for new in (False, True)]


# ---- probe waveforms -------------------------------------------------------

@dataclass
class Probe:
    """One step's stimulus and the times that classify it (seconds)."""
    clock: list            # PWL (time, level) pairs of CLK
    data: list             # PWL pairs of the constrained pin, or of D for a pulse
    clock_edge: float      # 50% of the measured (capturing) CLK rising edge
    clock_ramp: float
    check_before: float    # Q must be at its old level here
    tstop: float
    tmax: float
    held: list = field(default_factory=list)   # PWL pairs of each held input, in the search's order


def printed(value):
    """A time as the deck prints it, so checks see the simulated figure."""
    return float(spice.number(value))


def ramp_of(slew):
    return slew / (measure.SLEW_UPPER - measure.SLEW_LOWER)


def step_bound(*ramps):
    return min(STEP_CEILING, max(STEP_FLOOR, min(ramps) / STEPS_PER_RAMP))


def _edge(start, ramp, low, high):
    return [(start, low), (start + ramp, high)]


def held_shapes(search, vdd, scale=1.0):
    """Each held input's PWL: its level throughout, or from the other level, moved while CLK is high."""
    move = LOAD_START + LOAD_RAMP + LOAD_HIGH * scale / 2
    shapes = []
    for pin, level in search.held:
        start = (not level) if pin in search.history else level
        shapes.append([(0.0, vdd * start), *_edge(move, LOAD_RAMP, vdd * start, vdd * level)])
    return shapes


def phase_scale(process):
    if process not in PHASE_SCALE:
        raise SearchError(f"no probe phases for process {process}")
    return PHASE_SCALE[process]


def data_probe(search, clock_slew, data_slew, offset, vdd, scale=1.0):
    """CLK and data waveforms at one offset: setup is data ahead of CLK, hold data after it.

    scale lengthens the loading phases and the classifying tail (PHASE_SCALE).
    """
    clock_ramp, data_ramp = ramp_of(clock_slew), ramp_of(data_slew)
    high, low = LOAD_HIGH * scale, LOAD_LOW * scale
    settled = LOAD_START + LOAD_RAMP + high + LOAD_RAMP + low
    lead = offset if search.timing_type == SETUP else -offset

    # the earlier of the two edges starts once the loading phase is over
    clock_edge = max(settled + clock_ramp / 2, settled + data_ramp / 2 + lead)
    data_mid = clock_edge - lead
    old, new = (0.0, vdd) if search.rising else (vdd, 0.0)
    clock = [(0.0, 0.0), *_edge(LOAD_START, LOAD_RAMP, 0.0, vdd),
             *_edge(LOAD_START + LOAD_RAMP + high, LOAD_RAMP, vdd, 0.0),
             *_edge(clock_edge - clock_ramp / 2, clock_ramp, 0.0, vdd)]
    data = [(0.0, old), *_edge(data_mid - data_ramp / 2, data_ramp, old, new)]

    # A capturing hold probe loads Q through the pin at its new level, which
    # moves back while CLK is high. Both hold probes share one deck, so a
    # keeping probe holds the pin through the same PWL points.
    if search.timing_type == HOLD:
        move = LOAD_START + LOAD_RAMP + high / 2
        loaded = new if search.captures else old
        data = [(0.0, loaded), *_edge(move, LOAD_RAMP, loaded, old),
                *_edge(data_mid - data_ramp / 2, data_ramp, old, new)]
    later = max(clock_edge + clock_ramp / 2, data_mid + data_ramp / 2)
    return Probe(clock, data, clock_edge, clock_ramp, clock_edge - clock_ramp / 2,
                 printed(later + CLASSIFY_AFTER * scale), step_bound(clock_ramp, data_ramp, LOAD_RAMP),
                 held_shapes(search, vdd, scale))


def pulse_probe(search, clock_slew, width, vdd, scale=1.0):
    """A CLK pulse of the width between its 50% points; the capture is at its rising edge or its end.

    A high pulse captures at its own rising edge and must hold the value
    once CLK falls; a low pulse follows a high phase and captures at the
    rising edge that ends it. The data moves to its new level while CLK is
    low (high pulse) or high (low pulse), far from either edge.
    """
    ramp = ramp_of(clock_slew)
    if width < ramp:
        raise SearchError(f"{search.label}: a pulse of {width:.4g} s is shorter than its ramp {ramp:.4g} s")
    high, low = LOAD_HIGH * scale, LOAD_LOW * scale
    settled = LOAD_START + LOAD_RAMP + high + LOAD_RAMP + low
    plateau = max(width - ramp, PLATEAU_FLOOR)
    load_fall = LOAD_START + LOAD_RAMP + high
    loading = [(0.0, 0.0), *_edge(LOAD_START, LOAD_RAMP, 0.0, vdd)]
    if search.rising:
        start = settled
        clock = [*loading, *_edge(load_fall, LOAD_RAMP, vdd, 0.0),
                 *_edge(start, ramp, 0.0, vdd), *_edge(start + ramp + plateau, ramp, vdd, 0.0)]
        clock_edge = start + ramp / 2
        data_move = load_fall + LOAD_RAMP + low / 2
        end = start + 2 * ramp + plateau
    else:
        # the loading edge's high phase runs on into the pulse
        start = settled
        clock = [*loading, *_edge(start, ramp, vdd, 0.0), *_edge(start + ramp + plateau, ramp, 0.0, vdd)]
        clock_edge = start + ramp + plateau + ramp / 2
        data_move = LOAD_START + LOAD_RAMP + high / 2
        end = clock_edge + ramp / 2
    old, new = (vdd, 0.0) if not search.new else (0.0, vdd)
    data = [(0.0, old), *_edge(data_move, LOAD_RAMP, old, new)]
    return Probe(clock, data, clock_edge, ramp, start, printed(end + CLASSIFY_AFTER * scale),
                 step_bound(ramp, LOAD_RAMP), held_shapes(search, vdd, scale))


def check_pwl(pairs, where):
    times = [time for time, _ in pairs]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise SearchError(f"{where}: PWL times do not increase: {times}")


# ---- classification -------------------------------------------------------

@dataclass
class Outcome:
    passed: bool
    delay: float = None    # CLK to Q, where Q took the new value
    glitch: float = None   # largest move of Q from its old rail, share of the swing


class ProbeError(SearchError):
    pass


def classify(search, probe, plot, vdd, reference=None):
    """Pass or fail of one probe; a plot that cannot be classified raises ProbeError.

    reference is the CLK to Q delay of the probe far on the safe side, which
    a probe that moves Q must stay within PUSH_OUT of.
    """
    try:
        time, clock, q = plot["time"], plot["v(clk)"], plot["v(q)"]
    except KeyError as error:
        raise ProbeError(f"{search.label}: {error}") from None
    time, q = np.asarray(time, dtype=float), np.asarray(q, dtype=float)
    if len(time) < 2 or time[-1] < probe.tstop * (1 - 1e-9):
        raise ProbeError(f"{search.label}: the plot ends before its tstop {probe.tstop:.4g} s")
    old_rail, new_rail = (vdd if search.old else 0.0), (vdd if search.new else 0.0)
    try:
        edge = measure.crossing(time, clock, measure.DELAY_THRESHOLD * vdd, True,
                                probe.clock_edge - probe.clock_ramp / 2 - EDGE_SLACK,
                                probe.clock_edge + probe.clock_ramp / 2 + EDGE_SLACK)
    except measure.MeasureError:
        raise ProbeError(f"{search.label}: the clock edge at {probe.clock_edge:.4g} s did not happen") from None
    if abs(float(np.interp(probe.check_before, time, q)) - old_rail) > LEVEL_SHARE * vdd:
        raise ProbeError(f"{search.label}: Q is not at its old level before the clock edge at "
                         f"{probe.check_before:.4g} s")

    after = time >= probe.check_before
    glitch = float(np.max(np.abs(q[after] - old_rail))) / vdd
    if not search.captures:
        return Outcome(glitch <= GLITCH_SHARE, glitch=glitch)

    at_end = abs(float(q[-1]) - new_rail) <= LEVEL_SHARE * vdd
    try:
        crossed = measure.crossing(time, q, measure.DELAY_THRESHOLD * vdd, search.new, probe.check_before)
    except measure.MeasureError:
        return Outcome(False, glitch=glitch)
    delay = crossed - edge
    if reference is None:
        return Outcome(at_end, delay=delay, glitch=glitch)
    return Outcome(at_end and delay <= PUSH_OUT * reference * (1 + 1e-9), delay=delay, glitch=glitch)


# ---- bracketed search ------------------------------------------------------

@dataclass
class Found:
    value: float
    probes: int
    at_floor: bool = False   # the pulse passed at its ramp time


def bracket(probe, low, high, floor=None, doublings=DOUBLINGS, resolution=RESOLUTION, where="search",
            low_fails=False):
    """Least passing value between low and high; larger values pass.

    Both ends are simulated first. A window whose two ends agree is widened
    on the side that needs it, its half-width doubled each time, at most
    `doublings` times, and the end it leaves bounds the other side. A floor
    bounds the low end: passing there ends the search at the floor. With
    low_fails the low end is one already simulated, which failed, and it is
    not run again.

    probe returns a verdict, or a verdict and a score that is continuous in
    the value and below zero where it passes (the push-out or the glitch
    over its limit). Once both ends of the bracket carry a moderate score,
    the next probe sits at their secant zero, nudged toward the middle by a
    quarter of the resolution so that the bracket closes from both sides; an
    end kept twice has its score halved (Illinois). Otherwise it halves.
    """
    count = 0

    def run(value):
        nonlocal count
        count += 1
        verdict = probe(value)
        return verdict if isinstance(verdict, tuple) else (verdict, None)

    if floor is not None:
        low = max(low, floor)
    if not high > low:
        raise SearchError(f"{where}: empty window {low:.4g} to {high:.4g} s")
    centre, half = (low + high) / 2, (high - low) / 2
    (low_passes, low_score) = (False, None) if low_fails else run(low)
    (high_passes, high_score) = run(high)
    widened = 0
    while low_passes or not high_passes:
        if low_passes and floor is not None and low <= floor:
            return Found(floor, count, at_floor=True)
        if widened == doublings:
            raise Unbracketed(f"{where}: no pass and fail between {low:.4g} and {high:.4g} s after "
                              f"{doublings} doublings of the window", count)
        widened += 1
        half *= 2
        if low_passes:
            high, high_passes, high_score = low, low_passes, low_score
            low = centre - half if floor is None else max(centre - half, floor)
            low_passes, low_score = run(low)
        else:
            low, low_passes, low_score = high, high_passes, high_score
            high = centre + half
            high_passes, high_score = run(high)

    kept = None
    while high - low > resolution:
        value = (low + high) / 2
        if moderate(low_score) and moderate(high_score) and low_score > 0 >= high_score:
            estimate = low + (high - low) * low_score / (low_score - high_score)
            nudged = estimate + (resolution / 4 if estimate < (low + high) / 2 else -resolution / 4)
            if low < nudged < high:
                value = nudged
        passes, score = run(value)
        if passes:
            high, high_score = value, score
            if kept == "low" and low_score is not None:
                low_score /= 2
            kept = "low"
        else:
            low, low_score = value, score
            if kept == "high" and high_score is not None:
                high_score /= 2
            kept = "high"
    return Found(high, count)


# a score this far from zero comes from a probe too far from the limit for a secant step
SCORE_RANGE = 1.0


def moderate(score):
    return score is not None and math.isfinite(score) and abs(score) <= SCORE_RANGE


# ---- one table's search by pipe ---------------------------------------------

@dataclass
class TableJob:
    """One table's searches, each a state of the inputs around it, by one ngspice process."""
    searches: list         # Search of each state; the table takes their greatest value
    corner: kit.LibraryCorner
    netlist: str
    ports: list
    load: float            # farads on Q
    points: list           # (clock slew, data slew) in seconds; data slew None for a pulse
    run_root: str
    cache_dir: str
    largest_slew: float    # of the table's axes, for the first window
    known: dict = field(default_factory=dict)   # label -> {point: value} found before, as neighbours only
    bend: bool = False     # a pulse width: also search the slew where the width meets the ramp time

    @property
    def label(self):
        first = self.searches[0]
        return f"{first.pin}-{first.timing_type}-{first.table}"


@dataclass
class TableResult:
    job_label: str
    values: dict           # point -> the greatest over the states, seconds
    states: dict = field(default_factory=dict)   # label -> {point: value} where that state was searched
    references: dict = field(default_factory=dict)  # (label, clock slew) -> far CLK to Q delay
    at_floor: list = field(default_factory=list)
    probes: int = 0
    cpu_seconds: float = 0.0
    cached: bool = False
    bends: list = field(default_factory=list)    # points added where a pulse width meets its ramp time


def held_pins(searches):
    pins = [pin for pin, _ in searches[0].held]
    if any([pin for pin, _ in search.held] != pins for search in searches):
        raise SearchError(f"{searches[0].label}: the states of one table hold different pins")
    return pins


def probe_deck(job):
    search, corner = job.searches[0], job.corner
    vdd = corner.vdd
    first = job.points[0]
    if search.timing_type == PULSE:
        shape = pulse_probe(search, first[0], ramp_of(first[0]) + PULSE_WINDOW, vdd, phase_scale(corner.process))
    else:
        shape = data_probe(search, first[0], first[1], 0.0, vdd, phase_scale(corner.process))
    data_pin = "D" if search.timing_type == PULSE else search.pin
    sources = [f"vdata {data_pin} 0 pwl({spice.pwl(shape.data)})"]
    sources += [f"vheld{number} {pin} 0 pwl({spice.pwl(pairs)})"
                for number, ((pin, _), pairs) in enumerate(zip(search.held, shape.held))]
    held_pins(job.searches)
    return spice.render(
        "probe.sp", cell=search.cell, label=f"{job.label}, {len(job.searches)} states",
        models=str(kit.combined_models()), process=corner.process, netlist=job.netlist,
        temp=spice.number(corner.temp), vdd=spice.number(vdd), clock=spice.pwl(shape.clock),
        sources="\n".join(sources), load=spice.number(job.load), ports=" ".join(job.ports),
    )


def neighbour(found, point):
    """The found point nearest in log slew, ties to the first found."""
    def distance(other):
        return sum(abs(math.log(a / b)) for a, b in zip(point, other) if a is not None)
    return min(found, key=distance) if found else None


def search_key(job, text):
    """Cache key of a table's search: its deck, its points, and the code that runs and judges its probes."""
    digest = hashlib.sha256(text.encode())
    digest.update(json.dumps([[search.label for search in job.searches], job.load, job.points, job.largest_slew,
                              sorted((label, sorted(values.items())) for label, values in job.known.items()),
                              job.bend]).encode())
    for module in (__file__, measure.__file__):
        digest.update(Path(module).read_bytes())
    settings = {name: value for name, value in sorted(globals().items()) if name.isupper()}
    digest.update(repr(settings).encode())
    for include in spice.model_includes(job.netlist):
        digest.update(spice.file_digest(include).encode())
    return digest.hexdigest()[:32]


def run_table(job):
    """Every point of one table by one ngspice process, points in order, each from its neighbour.

    At each point the state that gave the greatest value at the point before
    is searched in full; every other state is probed at that value, and
    searched in full upward from it only where it fails there, so the
    greatest value is found without searching each state.
    """
    vdd = job.corner.vdd
    text = probe_deck(job)
    name = f"{job.corner.name}__{kit.short_name(job.searches[0].cell)}__{job.label}"
    key = search_key(job, text)
    cached = Path(job.cache_dir) / f"{key}.search.json"
    if cached.exists():
        stored = json.loads(cached.read_text())
        return TableResult(job.label, {tuple(point): value for point, value in stored["values"]},
                           states={label: {tuple(point): value for point, value in found}
                                   for label, found in stored["states"].items()},
                           at_floor=[tuple(point) for point in stored["at_floor"]], probes=stored["probes"],
                           cached=True, bends=[tuple(point) for point in stored["bends"]])

    result = TableResult(job.label, {}, {search.label: {} for search in job.searches})
    vectors = ["v(clk)", "v(q)"]
    with spice.Session(f"{name}-{key[:10]}", text, job.run_root) as session:
        def simulator(search):
            def simulate(label, shape):
                for pairs in (shape.clock, shape.data, *shape.held):
                    check_pwl(pairs, label)
                commands = [*(f"alter @vheld{number}[pwl] = [ {spice.pwl(pairs)} ]"
                              for number, pairs in enumerate(shape.held)),
                            f"alter @vclk[pwl] = [ {spice.pwl(shape.clock)} ]",
                            f"alter @vdata[pwl] = [ {spice.pwl(shape.data)} ]",
                            f"tran {spice.number(shape.tmax)} {spice.number(shape.tstop)} 0 "
                            f"{spice.number(shape.tmax)}"]
                try:
                    return session.run(label, commands, vectors, shape.tstop)
                except spice.DeckError as error:
                    raise SearchError(str(error)) from None
            return simulate

        leader = job.searches[0]
        for point in job.points:
            where = f"{name} at {point_text(point)}"
            written, floor, leader = table_point(job, point, leader, simulator, vdd, result, where,
                                                 phase_scale(job.corner.process))
            result.values[point] = written
            if floor:
                result.at_floor.append(point)
        if job.bend:
            for lower, upper in bend_intervals(job.points, result.at_floor):
                add_bend(job, lower, upper, simulator, vdd, result, name, phase_scale(job.corner.process))

    result.cpu_seconds = session.cpu_seconds
    cached.parent.mkdir(parents=True, exist_ok=True)
    cached.write_text(json.dumps({
        "values": [[list(point), value] for point, value in result.values.items()],
        "states": {label: [[list(point), value] for point, value in found.items()]
                   for label, found in result.states.items()},
        "at_floor": [list(point) for point in result.at_floor],
        "bends": [list(point) for point in result.bends],
        "probes": result.probes}))
    return result


# ---- pulse width's bend --------------------------------------------------

# The written width is the greater of the flop's own need and the ramp time,
# which meet between two grid slews in a corner that no linear interpolation
# follows. The slew where they meet is searched until its ramp time is known
# to RESOLUTION, and becomes a point of the table's own index.
BEND_DIGITS = 7            # the slew in ns as the Liberty writer prints it


def bend_intervals(points, at_floor):
    """(lower, upper) slews where a pulse width leaves its ramp time: above it at lower, on it at upper."""
    slews = sorted(point[0] for point in points)
    floors = {point[0] for point in at_floor}
    return [(lower, upper) for lower, upper in zip(slews, slews[1:]) if lower not in floors and upper in floors]


def passes_at_ramp(slew, order, simulator, vdd, result, where, scale=1.0):
    """Whether every state captures with a pulse of the ramp time at this slew, and the state that failed."""
    point = (slew, None)
    for search in order:
        simulate = simulator(search)
        reference = shared_reference(search, point, vdd, simulate, result, where, scale=scale)
        passes, _ = probe_passes(search, point, ramp_of(slew), vdd, simulate, reference, where, scale=scale)
        result.probes += 1
        if not passes:
            return False, search
    return True, None


def add_bend(job, lower, upper, simulator, vdd, result, name, scale=1.0):
    """Bisect the slew between lower and upper where the table meets its ramp time, and add it as a point.

    The upper end passes at its ramp time and stays the written point, so
    the table is exactly the ramp time from the bend upward.
    """
    order = list(job.searches)
    while ramp_of(upper - lower) > RESOLUTION:
        middle = round((lower + upper) / 2 * 1e9, BEND_DIGITS) * 1e-9
        if not lower < middle < upper:
            break
        where = f"{name} bend at {point_text((middle, None))}"
        passes, failed = passes_at_ramp(middle, order, simulator, vdd, result, where, scale)
        if passes:
            upper = middle
        else:
            lower = middle
            order = [failed] + [search for search in order if search is not failed]

    point = (upper, None)
    if point not in result.values:
        result.values[point] = ramp_of(upper)
        result.at_floor.append(point)
        for search in job.searches:
            result.states[search.label][point] = ramp_of(upper)
        result.bends.append(point)


def table_point(job, point, leader, simulator, vdd, result, where, scale=1.0):
    """The greatest value over the table's states at one point, whether it is a pulse's ramp time, and its state.

    simulator(search) gives the simulate function of one state's probes.
    The leader is searched in full first; every other state is probed at
    the value found so far and searched upward from it where it fails.
    """
    order = [leader] + [search for search in job.searches if search is not leader]
    written, floor = None, False
    for search in order:
        state_where = f"{where} ({search.state}{', Q loaded opposite' if opposite(search) else ''})"
        simulate = simulator(search)
        known = {**job.known.get(search.label, {}), **result.states.setdefault(search.label, {})}
        if written is None:
            value, at_floor = search_point(search, point, known, job.largest_slew, vdd, simulate, result,
                                           state_where, scale=scale)
        else:
            # a state that passes at the value found so far is no greater
            reference = None
            if search.captures:
                reference = shared_reference(search, point, vdd, simulate, result, state_where, scale=scale)
            passes, _ = probe_passes(search, point, written, vdd, simulate, reference, state_where, scale=scale)
            result.probes += 1
            if passes:
                continue
            value, at_floor = search_point(search, point, known, job.largest_slew, vdd, simulate, result,
                                           state_where, reference=reference, above=written, scale=scale)
        result.states[search.label][point] = value
        if written is None or value > written:
            written, floor, leader = value, at_floor, search
    return written, floor, leader


def opposite(search):
    return search.timing_type == HOLD and search.captures


def point_text(point):
    clock_slew, data_slew = point
    text = f"CLK {clock_slew * 1e9:.4g} ns"
    return text if data_slew is None else f"{text}, data {data_slew * 1e9:.4g} ns"


def probe_shape(search, point, value, vdd, scale=1.0):
    """The probe at one search value: a data offset, or a clock pulse width."""
    clock_slew, data_slew = point
    if search.timing_type == PULSE:
        return pulse_probe(search, clock_slew, value, vdd, scale)
    return data_probe(search, clock_slew, data_slew, value, vdd, scale)


def far_value(search, point):
    """A value far on the safe side: data far early for setup, far late for hold, a long pulse."""
    clock_slew, data_slew = point
    if search.timing_type == PULSE:
        return ramp_of(clock_slew) + 2 * FAR_EARLY
    return FAR_EARLY + ramp_of(clock_slew) + ramp_of(data_slew)


def floor_of(search, point):
    return ramp_of(point[0]) if search.timing_type == PULSE else None


def shared_reference(search, point, vdd, simulate, result, where, scale=1.0):
    """The far probe's CLK to Q delay, simulated once per state and clock slew.

    The far probe's data edge lies 2 ns beyond both ramps, so its delay
    follows the clock's slew alone and serves every point of that slew.
    """
    key = (search.label, point[0])
    if key not in result.references:
        result.references[key] = reference_delay(search, point, vdd, simulate, where, scale)
        result.probes += 1
    return result.references[key]


def reference_delay(search, point, vdd, simulate, where, scale=1.0):
    """CLK to Q of the far probe, which must pass."""
    shape = probe_shape(search, point, far_value(search, point), vdd, scale)
    plot = simulate(f"{where} reference", shape)
    try:
        outcome = classify(search, shape, plot, vdd)
    except ProbeError as error:
        raise SearchError(f"{where}, reference: {error}") from None
    if not outcome.passed or (search.captures and outcome.delay is None):
        raise SearchError(f"{where}: the probe far on the safe side fails")
    return outcome.delay


def probe_passes(search, point, value, vdd, simulate, reference, where, scale=1.0):
    """One probe's verdict and score; a pulse shorter than its ramp never reaches the rail, so it fails unsimulated."""
    floor = floor_of(search, point)
    if floor is not None and value < floor:
        return False, None
    shape = probe_shape(search, point, value, vdd, scale)
    plot = simulate(f"{where} at {value * 1e12:.2f} ps", shape)
    try:
        outcome = classify(search, shape, plot, vdd, reference)
    except ProbeError as error:
        raise SearchError(f"{where} at {value * 1e12:.2f} ps: {error}") from None
    return outcome.passed, score(search, outcome, reference)


def score(search, outcome, reference):
    """The probe's distance from its limit, below zero where it passes; None where Q did not move."""
    if not search.captures:
        return outcome.glitch / GLITCH_SHARE - 1
    if outcome.delay is None:
        return None
    value = outcome.delay / (PUSH_OUT * reference) - 1
    # a probe that failed on Q's final level carries no score of its delay
    return value if (value <= 0) == outcome.passed else None


def first_window(search, point, found_before, largest_slew):
    """The wide window of a table's first point, else plus and minus 50 ps around the nearest value found."""
    floor = floor_of(search, point)
    nearest = neighbour(list(found_before), point)
    if nearest is None:
        if floor is not None:
            return floor, floor + PULSE_WINDOW
        return -2 * largest_slew, 2 * largest_slew
    centre = found_before[nearest]
    low, high = centre - NEIGHBOUR_WINDOW, centre + NEIGHBOUR_WINDOW
    if floor is not None and high <= floor:
        high = floor + NEIGHBOUR_WINDOW
    return low, high


def search_point(search, point, known, largest_slew, vdd, simulate, result, where, reference=None, above=None,
                 scale=1.0):
    """One state's value at one point and whether it lies at a pulse's ramp time.

    above, where given, is a value at which the state is known to fail, so
    the window starts there and reaches 50 ps past it.
    """
    if reference is None and search.captures:
        reference = shared_reference(search, point, vdd, simulate, result, where, scale=scale)

    def probe(value):
        return probe_passes(search, point, value, vdd, simulate, reference, where, scale=scale)

    # a pulse width is searched from its ramp time up, so the ramp time goes first
    floor = floor_of(search, point)
    if floor is not None and above is None:
        result.probes += 1
        if probe(floor)[0]:
            return floor, True
    if above is None:
        low, high = first_window(search, point, known, largest_slew)
    else:
        low, high = above, above + NEIGHBOUR_WINDOW
    try:
        found = bracket(probe, low, high, floor=floor, where=where, low_fails=above is not None)
    except Unbracketed as error:
        # At ss a neighbour one slew step away lay more than 0.8 ns off (D's
        # setup at a 2.5 ns data slew), so such a point starts again from the
        # first point's wide window.
        result.probes += error.probes
        if above is not None or not known:
            raise
        low, high = first_window(search, point, {}, largest_slew)
        found = bracket(probe, low, high, floor=floor, where=where)
    result.probes += found.probes
    return found.value, found.at_floor


# ---- tables ------------------------------------------------------------

def progress(done, total):
    print(f"searches {done} of {total}", file=sys.stderr, flush=True)


def run_tables(jobs, workers):
    """TableResult of every job, one ngspice process each, in job order."""
    if not jobs:
        return []
    results = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(run_table, job): number for number, job in enumerate(jobs)}
        for done, future in enumerate(as_completed(futures), start=1):
            results[futures[future]] = future.result()
            progress(done, len(jobs))
    return results
