# ----------------------------------------------------------------------
# characterise.py  Delay, transition and pin capacitance by ngspice
# ----------------------------------------------------------------------

import itertools
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import arcs, kit, measure, spice
from .extract import subckt_ports

EDGE_DELAY = 0.1e-9
SETTLE_FLOOR = 1.0e-9

# Settling window per farad of load for a drive-1 cell, divided by the drive
# strength. A table transient ends at its stop once the output has settled,
# so the window is only the limit past which a point runs again with it
# doubled; at tt it is twice the window that settled every edge of the
# frozen grid to 2%. ss takes the tt figure times its transition ratio
# below; ff keeps the tt figure, which outlasts its faster edges.
SETTLE_PER_FARAD = {"tt": 1.2e5, "ss": 2.1e5, "ff": 1.2e5}

# ---- time step ------------------------------------------------------------
# The step bound is the smaller of a fifth of the input ramp, whose corners
# are breakpoints, and a thirtieth of the expected output edge. The expected
# edge is set at tt and scaled per device corner by the kit's transition
# ratio to tt: the median over every transition entry of the six cells of
# the corner's table, interpolated at the tt index points, over the tt
# table (ss 1.734 over 2058 entries, ff 0.730 over 2030;
# library.kit_transition_ratio).
EDGE_BASE = 45e-12
EDGE_PER_FARAD = 7.5e3
TRANSITION_RATIO = {"tt": 1.0, "ss": 1.734, "ff": 0.730}
STEPS_PER_RAMP = 5
STEPS_PER_EDGE = 30
TMAX_FLOOR = 0.5e-12
TMAX_CEILING = 20e-12
TSTOP_OFFSET = 0.37

# a reference run takes a tenth of the step and runs to its tstop
REFERENCE_STEP_SHARE = 0.1

# ---- stop ---------------------------------------------------------------
# A table transient stops once the input ramp has ended and the output lies
# within SETTLED_SHARE of the swing of its new rail. A disable edge stops
# once Z lies DISABLE_STOP_SHARE of the swing beyond the furthest driven level
# that the measurement accepts, because its pull takes ln(1000) RC to settle.
SETTLED_SHARE = 0.001
RAMP_END_SHARE = 1e-4
DISABLE_STOP_SHARE = 0.2
FLUSH = "tran 1e-12 2e-12"

SETTLE_TOLERANCE = 0.02

# A point whose output has not settled by tstop runs again with its settling
# window doubled, at most this many times, and then fails by name. fa_1's SUM
# needs more than the floor at the smallest loads.
SETTLE_DOUBLINGS = 3
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# ---- three-state outputs -------------------------------------------------
# With the driver off the DC point leaves Z between the rails, so an enable
# edge starts from a preset: Z is held at the other rail through PRESET_OHMS
# and let go over PRESET_FADE, ending at PRESET_RELEASE, before the input
# edge starts at EDGE_DELAY.
PRESET_OHMS = 1e3
PRESET_RELEASE = 0.05e-9
PRESET_FADE = 0.02e-9

# A disabled output keeps its level on a capacitor, so Z is pulled toward
# the other rail through PULL_OHMS and the delay runs to a move of
# DISABLE_SHARE of the swing from the driven level. The pull loads the
# driver too, so the driven level must lie within DRIVEN_SHARE of the swing
# from its rail; ebufn_4 holds Z high more weakly than low. At ss a 25 kOhm
# pull held Z high at 1.412 V, 11.8% of the swing from its rail (tt 8.5%,
# ff 7.3%, at the first grid point), so ss takes 50 kOhm (5.8%, and 5.8% at
# 150 C).
PULL_OHMS = {"tt": 25e3, "ss": 50e3, "ff": 25e3}
DISABLE_SHARE = 0.1
DRIVEN_SHARE = 0.1

# the crossing comes about 0.105 RC after the driver lets go
DISABLE_SETTLE_PER_RC = 0.5

# Z's capacitance with the driver off: a ramp on Z of this 20% to 80% time
OUTPUT_CHARGE_SLEW = 0.01e-9

# ---- clock arcs ----------------------------------------------------------
# From the DC point a flop's Q settles opposite D, so every measured clock
# edge follows a loading edge of fast ramps that stores the old level. The
# data input moves to the new level while CLK is high, and the low phase
# lasts until Q has settled through its load at the old level.
LOADING_START = 0.1e-9
LOADING_RAMP = 0.01e-9 / (measure.SLEW_UPPER - measure.SLEW_LOWER)
LOADING_HIGH = 1.0e-9
LOADING_LOW = 0.6e-9
LOADING_EDGES = 6          # expected output edges in the low phase

# input pins of a cell without arcs from them take their charge over this ramp
INPUT_CHARGE_SLEW = 0.01e-9


class CharacteriseError(RuntimeError):
    pass


class Unsettled(CharacteriseError):
    pass


@dataclass
class ArcResult:
    arc: arcs.Arc
    index_1: list
    index_2: list
    tables: dict               # only the tables that the arc's edges give
    rise_charge: float         # None where the arc has no such input edge
    fall_charge: float


@dataclass
class Waveform:
    edge_delay: float
    ramp: float
    width: float
    period: float
    tstop: float
    tmax: float


@dataclass
class Job:
    arc: arcs.Arc
    corner: kit.LibraryCorner
    netlist: str
    ports: list
    points: list
    run_root: str
    cache_dir: str
    first: int = 0             # index of the first point within the arc's table
    stretch: int = 1           # factor on the settling window
    self_load: float = 0.0     # output pin's own capacitance, taken off each load index
    reference: bool = False    # a tenth of the step and no stop, to hold the policy to


def drive_strength(cell):
    suffix = cell.rsplit("_", 1)[-1]
    if not suffix.isdigit():
        raise CharacteriseError(f"cell {cell} has no drive strength suffix")
    return int(suffix)


# ---- stimulus timing ---------------------------------------------------

def waveform(slew, load, strength, process, stretch=1, pull_ohms=0.0, reference=False):
    """One input edge from the DC state, and the window in which the output settles."""
    if process not in SETTLE_PER_FARAD or process not in TRANSITION_RATIO:
        raise CharacteriseError(f"no settling figure or transition ratio for process {process}")
    ramp = slew / (measure.SLEW_UPPER - measure.SLEW_LOWER)
    settle = SETTLE_FLOOR + SETTLE_PER_FARAD[process] * load / strength
    if pull_ohms:
        settle = SETTLE_FLOOR + DISABLE_SETTLE_PER_RC * pull_ohms * load
    settle *= stretch
    window = ramp + settle
    expected_edge = (EDGE_BASE + EDGE_PER_FARAD * load / strength) * TRANSITION_RATIO[process]
    tmax = min(TMAX_CEILING, max(TMAX_FLOOR, min(ramp / STEPS_PER_RAMP, expected_edge / STEPS_PER_EDGE)))
    if reference:
        tmax *= REFERENCE_STEP_SHARE

    # every figure as the deck prints it, so checks see the simulated times
    ramp, window, tmax = (float(spice.number(value)) for value in (ramp, window, tmax))

    # ngspice stopped with "timestep too small" at a tstop on the grid of tmax
    # (1.77 ns and 5 pF: 87.9 ns in 20 ps steps), so tstop lies a fixed part
    # of a step past that grid
    steps = math.ceil((EDGE_DELAY + ramp + window) / tmax)
    tstop = float(spice.number((steps + TSTOP_OFFSET) * tmax))

    # the input holds its new level beyond tstop
    return Waveform(EDGE_DELAY, ramp, 2 * tstop, 4 * tstop, tstop, tmax)


def stop_condition(arc, vdd, input_rising):
    """ngspice stop line of a table transient: the ramp has ended and the output has settled."""
    ramp_done = (f"v({arc.related}) > {spice.number(vdd * (1 - RAMP_END_SHARE))}" if input_rising
                 else f"v({arc.related}) < {spice.number(vdd * RAMP_END_SHARE)}")
    if arc.timing_type == arcs.DISABLE:
        share = DRIVEN_SHARE + DISABLE_STOP_SHARE
        settled = (f"v({arc.output}) > {spice.number(vdd * share)}" if arc.output_rising
                   else f"v({arc.output}) < {spice.number(vdd * (1 - share))}")
    else:
        rising = output_rises(arc, input_rising)
        settled = (f"v({arc.output}) > {spice.number(vdd * (1 - SETTLED_SHARE))}" if rising
                   else f"v({arc.output}) < {spice.number(vdd * SETTLED_SHARE)}")
    return f"stop when {ramp_done} when {settled}"


def output_rises(arc, input_rising):
    if arc.timing_type in (arcs.ENABLE, arcs.RISING_EDGE):
        return arc.output_rising
    return input_rising == (arc.sense == "positive_unate")


# ---- decks -------------------------------------------------------------

EDGES = ("rising", "falling")


def plot_label(point, edge):
    slew, load = point
    return f"({slew * 1e9:.4g} ns, {load * 1e12:.4g} pF) {edge} input"


def input_edges(arc):
    """Input edges a grid point runs: both for a data arc, the one that enables or disables Z.

    A clock arc's edges name the data input's move, which Q follows.
    """
    if arc.timing_type in (arcs.COMBINATIONAL, arcs.RISING_EDGE):
        return EDGES
    return ("rising",) if arc.sense == "positive_unate" else ("falling",)


def pull_ohms(arc, process):
    """The disable pull of a device corner's process; no pull on any other arc."""
    if arc.timing_type != arcs.DISABLE:
        return 0.0
    if process not in PULL_OHMS:
        raise CharacteriseError(f"no disable pull for process {process}")
    return PULL_OHMS[process]


def output_fixture(arc, vdd, process):
    """Preset of Z before an enable edge, or the pull that moves Z after a disable edge."""
    other = 0.0 if arc.output_rising else vdd
    if arc.timing_type == arcs.ENABLE:
        start = PRESET_RELEASE - PRESET_FADE
        return (f"bpreset {arc.output} 0 i = (v({arc.output}) - {spice.number(other)}) / {spice.number(PRESET_OHMS)}"
                f" * max(0, min(1, ({spice.number(PRESET_RELEASE)} - time) / {spice.number(PRESET_FADE)}))\n"
                f"* preset released from {spice.number(start)} s to {spice.number(PRESET_RELEASE)} s")
    if arc.timing_type == arcs.DISABLE:
        pulled = vdd if arc.output_rising else 0.0
        return (f"rpull {arc.output} zpull {spice.number(pull_ohms(arc, process))}\n"
                f"vpull zpull 0 {spice.number(pulled)}")
    return "* none"


def external_load(job, load):
    external = load - job.self_load
    if external <= 0:
        raise CharacteriseError(
            f"{job.arc.cell} {job.arc.label}: load index {load * 1e12:.7g} pF is not above "
            f"{job.arc.output}'s own {job.self_load * 1e12:.7g} pF")
    return external


def armed(job, number):
    """Whether the job's point of this number stops once settled.

    The table's first point gives the pin's charge, which still arrives
    after the output has settled, so it runs to its tstop, as a reference
    run does.
    """
    return not job.reference and not (job.first == 0 and number == 0)


def arc_deck(job):
    """One transient per grid point and input edge, each from the DC state or a preset."""
    arc, corner = job.arc, job.corner
    strength = drive_strength(arc.cell)
    side = "\n".join(
        f"vside{index} {pin} 0 {spice.number(corner.vdd if level else 0.0)}"
        for index, (pin, level) in enumerate(arc.levels)
    )
    blocks, labels, tstops, stops, ramp_ends = [], [], [], [], []
    for number, point in enumerate(job.points):
        slew, load = point
        shape = waveform(slew, load, strength, corner.process, job.stretch, pull_ohms(arc, corner.process),
                         job.reference)

        stopped = armed(job, number)
        for edge in input_edges(arc):
            start, end = (0.0, corner.vdd) if edge == "rising" else (corner.vdd, 0.0)
            pulse = " ".join(spice.number(value) for value in (
                start, end, shape.edge_delay, shape.ramp, shape.ramp, shape.width, shape.period))
            stop = stop_condition(arc, corner.vdd, edge == "rising") + "\n" if stopped else ""
            block = (
                f"echo {spice.POINT_MARK} {len(blocks)}\n"
                f"delete all\n"
                f"alter cload {spice.number(external_load(job, load))}\n"
                f"alter @vin[pulse] [ {pulse} ]\n"
                f"{stop}"
                f"tran {spice.number(shape.tmax)} {spice.number(shape.tstop)} 0 {spice.number(shape.tmax)}\n"
                f"write out.raw v({arc.related}) v({arc.output}) i(vin)"
            )

            # A stop met on the last time point leaves its pause pending, and
            # ngspice then ends the next transient at time 0, so a two-step
            # transient takes it up before the next point.
            if stopped:
                block += f"\ndelete all\n{FLUSH}"
            blocks.append(block)
            labels.append(plot_label(point, edge))
            tstops.append(shape.tstop)
            stops.append(stopped)
            ramp_ends.append(shape.edge_delay + shape.ramp * (1 - RAMP_END_SHARE))

    first = waveform(*job.points[0], strength, corner.process, job.stretch, pull_ohms(arc, corner.process),
                     job.reference)
    state = arc.when or "no side inputs"
    if arc.timing_type != arcs.COMBINATIONAL:
        state = f"{arc.timing_type}, {state}"
    text = spice.render(
        "arc.sp",
        cell=arc.cell, related=arc.related, output=arc.output, state=state,
        models=str(kit.combined_models()), process=corner.process,
        netlist=job.netlist, temp=spice.number(corner.temp), vdd=spice.number(corner.vdd),
        side_sources=side or "* none",
        edge_delay=spice.number(first.edge_delay), ramp=spice.number(first.ramp),
        width=spice.number(first.width), period=spice.number(first.period),
        load=spice.number(external_load(job, job.points[0][1])),
        fixture=output_fixture(arc, corner.vdd, corner.process),
        ports=" ".join(job.ports),
        points="\n".join(blocks),
    )
    name = f"{corner.name}__{kit.short_name(arc.cell)}__{arc.label}__{job.first}"
    if job.stretch > 1:
        name += f"__x{job.stretch}"
    if job.reference:
        name += "__reference"
    return spice.Deck(name=name, text=text, points=labels, tstops=tstops,
                      includes=spice.model_includes(job.netlist), stops=stops, ramp_ends=ramp_ends)


# ---- clock decks ---------------------------------------------------------

@dataclass
class ClockShape:
    clock: list                # PWL pairs of the clock
    data: list                 # PWL pairs of the selected data input
    edge_start: float          # the measured clock edge's ramp starts here
    ramp: float
    tstop: float
    tmax: float


def clock_shape(slew, load, strength, process, data_rising, vdd, stretch=1, reference=False):
    """Loading edge, settling low phase and measured edge of one clock-arc run."""
    shape = waveform(slew, load, strength, process, stretch, reference=reference)
    expected_edge = (EDGE_BASE + EDGE_PER_FARAD * load / strength) * TRANSITION_RATIO[process]
    loading_fall = LOADING_START + LOADING_RAMP + LOADING_HIGH
    edge_start = float(spice.number(loading_fall + LOADING_RAMP + LOADING_LOW
                                    + LOADING_EDGES * expected_edge * stretch))
    clock = [(0.0, 0.0), (LOADING_START, 0.0), (LOADING_START + LOADING_RAMP, vdd), (loading_fall, vdd),
             (loading_fall + LOADING_RAMP, 0.0), (edge_start, 0.0), (edge_start + shape.ramp, vdd)]
    old, new = (0.0, vdd) if data_rising else (vdd, 0.0)
    move = LOADING_START + LOADING_RAMP + LOADING_HIGH / 2
    data = [(0.0, old), (move, old), (move + LOADING_RAMP, new)]

    # as in waveform, tstop lies a fixed part of a step past the tmax grid
    steps = math.ceil((edge_start + shape.tstop - shape.edge_delay) / shape.tmax)
    tstop = float(spice.number((steps + TSTOP_OFFSET) * shape.tmax))
    return ClockShape(clock, data, edge_start, shape.ramp, tstop, shape.tmax)


def clock_stop(arc, vdd, edge_start, output_rising):
    settled = (f"v({arc.output}) > {spice.number(vdd * (1 - SETTLED_SHARE))}" if output_rising
               else f"v({arc.output}) < {spice.number(vdd * SETTLED_SHARE)}")
    return (f"stop when time > {spice.number(edge_start)} "
            f"when v({arc.related}) > {spice.number(vdd * (1 - RAMP_END_SHARE))} when {settled}")


def clock_deck(job):
    """One run per grid point and direction of Q, each after its own loading edge."""
    arc, corner = job.arc, job.corner
    vdd = corner.vdd
    strength = drive_strength(arc.cell)
    held = sorted({pin for pin, _ in arc.levels_for(True)})
    blocks, labels, tstops, stops, ramp_ends = [], [], [], [], []
    for number, point in enumerate(job.points):
        slew, load = point
        stopped = armed(job, number)
        for edge in input_edges(arc):
            rising = edge == "rising"
            shape = clock_shape(slew, load, strength, corner.process, rising, vdd, job.stretch, job.reference)
            levels = dict(arc.levels_for(rising))
            alters = "".join(f"alter vside{index} dc = {spice.number(vdd if levels[pin] else 0.0)}\n"
                             for index, pin in enumerate(held))
            stop = clock_stop(arc, vdd, shape.edge_start, rising) + "\n" if stopped else ""
            block = (
                f"echo {spice.POINT_MARK} {len(blocks)}\n"
                f"delete all\n"
                f"{alters}"
                f"alter cload {spice.number(load)}\n"
                f"alter @vin[pwl] = [ {spice.pwl(shape.clock)} ]\n"
                f"alter @vdata[pwl] = [ {spice.pwl(shape.data)} ]\n"
                f"{stop}"
                f"tran {spice.number(shape.tmax)} {spice.number(shape.tstop)} 0 {spice.number(shape.tmax)}\n"
                f"write out.raw v({arc.related}) v({arc.output}) i(vin)"
            )
            if stopped:
                block += f"\ndelete all\n{FLUSH}"
            blocks.append(block)
            labels.append(plot_label(point, edge).replace("input", f"{arc.data}"))
            tstops.append(shape.tstop)
            stops.append(stopped)
            ramp_ends.append(shape.edge_start + shape.ramp * (1 - RAMP_END_SHARE))

    first = clock_shape(*job.points[0], strength, corner.process, True, vdd, job.stretch, job.reference)
    side = "\n".join(f"vside{index} {pin} 0 0" for index, pin in enumerate(held))
    text = spice.render(
        "clock.sp",
        cell=arc.cell, related=arc.related, output=arc.output, data=arc.data,
        state=f"{arc.timing_type} through {arc.data}" + (f", {arc.when}" if arc.when else ""),
        models=str(kit.combined_models()), process=corner.process,
        netlist=job.netlist, temp=spice.number(corner.temp), vdd=spice.number(vdd),
        clock=spice.pwl(first.clock), data_wave=spice.pwl(first.data), side_sources=side or "* none",
        load=spice.number(job.points[0][1]), ports=" ".join(job.ports), points="\n".join(blocks),
    )
    name = f"{corner.name}__{kit.short_name(arc.cell)}__{arc.label}__{job.first}"
    if job.stretch > 1:
        name += f"__x{job.stretch}"
    if job.reference:
        name += "__reference"
    return spice.Deck(name=name, text=text, points=labels, tstops=tstops,
                      includes=spice.model_includes(job.netlist), stops=stops, ramp_ends=ramp_ends)


def measure_clock(arc, corner, point, plot, strength, input_rising, stretch=1, armed=False, reference=False):
    """Clock to output delay and transition of one run; Q must hold its old level up to the edge."""
    slew, load = point
    vdd = corner.vdd
    shape = clock_shape(slew, load, strength, corner.process, input_rising, vdd, stretch, reference)
    time, clock, response = _waves(arc, plot)
    where = f"{arc.cell} {arc.label} {plot_label(point, EDGES[0] if input_rising else EDGES[1])}"
    if stop_never_fired(shape, time, armed):
        raise Unsettled(f"{where}: output not within {SETTLED_SHARE:.1%} of its rail by {shape.tstop:.4g} s")
    stop = min(shape.tstop, float(time[-1]))
    before, after = (0.0, vdd) if input_rising else (vdd, 0.0)
    try:
        # the loading edge stored the old level, or the run is refused
        if not measure.settled(time, response, before, SETTLED_SHARE * vdd, shape.edge_start):
            raise Unsettled(f"{where}: {arc.output} not at its old level at {shape.edge_start:.4g} s")
        if not measure.settled(time, response, after, SETTLE_TOLERANCE * vdd, stop):
            raise Unsettled(f"{where}: output not settled at {stop:.4g} s")
        edge = "rise" if input_rising else "fall"
        results = {
            f"cell_{edge}": measure.delay(time, clock, response, vdd, True, input_rising, shape.edge_start, stop),
            f"{edge}_transition": measure.transition(time, response, vdd, input_rising, shape.edge_start, stop),
        }
    except measure.MeasureError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return results, None


# ---- measurement -------------------------------------------------------

def _waves(arc, plot):
    return plot["time"], plot[f"v({arc.related.lower()})"], plot[f"v({arc.output.lower()})"]


def stop_never_fired(shape, time, armed):
    """A stop was armed, and the plot still ran to its tstop."""
    return armed and float(time[-1]) >= shape.tstop * (1 - 1e-9)


def measure_edge(arc, corner, point, plot, strength, input_rising, stretch=1, armed=False, reference=False):
    """Delay, transition and input charge of one edge from the DC state or an enable preset."""
    slew, load = point
    shape = waveform(slew, load, strength, corner.process, stretch, reference=reference)
    time, stimulus, response = _waves(arc, plot)
    vdd = corner.vdd
    output_rising = output_rises(arc, input_rising)
    tolerance = SETTLE_TOLERANCE * vdd
    where = f"{arc.cell} {arc.label} {plot_label(point, EDGES[0] if input_rising else EDGES[1])}"
    if stop_never_fired(shape, time, armed):
        raise Unsettled(f"{where}: output not within {SETTLED_SHARE:.1%} of its rail by {shape.tstop:.4g} s")

    # the plot may end a rounding step short of tstop, or at its stop
    stop = min(shape.tstop, float(time[-1]))
    edge = "rise" if output_rising else "fall"
    before, after = (0.0, vdd) if output_rising else (vdd, 0.0)
    try:
        # an enabled output must start at the other rail, which only the preset gives
        if not measure.settled(time, response, before, tolerance, shape.edge_delay):
            raise CharacteriseError(f"{where}: output not at its old level at {shape.edge_delay:.4g} s")
        if not measure.settled(time, response, after, tolerance, stop):
            raise Unsettled(f"{where}: output not settled at {stop:.4g} s")
        # a delay may fall below zero, so its window opens where the input edge starts, not at its mid-point
        results = {
            f"cell_{edge}": measure.delay(time, stimulus, response, vdd, input_rising, output_rising,
                                          shape.edge_delay, stop),
            f"{edge}_transition": measure.transition(time, response, vdd, output_rising, shape.edge_delay, stop),
        }
        charge = measure.charge(time, plot["i(vin)"], shape.edge_delay, stop)
    except measure.MeasureError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return results, charge if input_rising else -charge


def measure_disable(arc, corner, point, plot, strength, input_rising, stretch=1, armed=False, reference=False):
    """Delay from the input's mid-point to Z leaving its driven level by a share of the swing."""
    slew, load = point
    shape = waveform(slew, load, strength, corner.process, stretch, pull_ohms(arc, corner.process), reference)
    time, stimulus, response = _waves(arc, plot)
    vdd = corner.vdd
    where = f"{arc.cell} {arc.label} {plot_label(point, EDGES[0] if input_rising else EDGES[1])}"
    if stop_never_fired(shape, time, armed):
        raise Unsettled(f"{where}: output has not moved {DISABLE_STOP_SHARE:.0%} of the swing past its driven "
                        f"level by {shape.tstop:.4g} s")
    stop = min(shape.tstop, float(time[-1]))
    rail = 0.0 if arc.output_rising else vdd
    try:
        driven = float(np.interp(shape.edge_delay, time, response))
        if abs(driven - rail) > DRIVEN_SHARE * vdd:
            raise CharacteriseError(f"{where}: driven level {driven:.4g} V lies more than "
                                    f"{DRIVEN_SHARE:.0%} of the swing from {rail:.4g} V")
        level = driven + (DISABLE_SHARE if arc.output_rising else -DISABLE_SHARE) * vdd
        start = measure.crossing(time, stimulus, measure.DELAY_THRESHOLD * vdd, input_rising, 0.0, stop)
        try:
            end = measure.crossing(time, response, level, arc.output_rising, shape.edge_delay, stop)
        except measure.MeasureError:
            raise Unsettled(f"{where}: output has not left its driven level by {stop:.4g} s") from None
        charge = measure.charge(time, plot["i(vin)"], shape.edge_delay, stop)
    except measure.MeasureError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    name = "cell_rise" if arc.output_rising else "cell_fall"
    return {name: end - start}, charge if input_rising else -charge


def run_job(job):
    clocked = job.arc.timing_type == arcs.RISING_EDGE
    deck = clock_deck(job) if clocked else arc_deck(job)
    usage = {}
    try:
        plots = spice.run_deck(deck, job.run_root, job.cache_dir, usage)
    except spice.DeckError as error:
        raise CharacteriseError(str(error)) from None
    strength = drive_strength(job.arc.cell)
    edges = input_edges(job.arc)
    measure_one = measure_disable if job.arc.timing_type == arcs.DISABLE else measure_edge
    if clocked:
        measure_one = measure_clock
    measured = {}
    unsettled = []
    for number, point in enumerate(job.points):
        values, charges = {}, {"rising": None, "falling": None}
        try:
            for offset, edge in enumerate(edges):
                found, charge = measure_one(job.arc, job.corner, point, plots[len(edges) * number + offset],
                                            strength, edge == "rising", job.stretch, armed(job, number),
                                            job.reference)
                values.update(found)
                charges[edge] = charge
        except Unsettled as error:
            if job.stretch >= 2 ** SETTLE_DOUBLINGS:
                raise CharacteriseError(f"{error} after {SETTLE_DOUBLINGS} doublings of the window") from None
            unsettled.append(point)
            continue
        measured[point] = (values, (charges["rising"], charges["falling"]))

    # points whose output was still moving run again with a longer window
    if unsettled:
        again = replace(job, points=unsettled, stretch=2 * job.stretch)
        _, values, charges, extra = run_job(again)
        for number, point in enumerate(unsettled):
            measured[point] = ({name: series[number] for name, series in values.items()}, charges[number])
        usage["cpu_seconds"] += extra["cpu_seconds"]
        usage["cached"] = usage["cached"] and extra["cached"]

    names = [name for name in TABLES if name in measured[job.points[0]][0]]
    values = {name: np.array([measured[point][0][name] for point in job.points]) for name in names}
    charges = [measured[point][1] for point in job.points]
    return job, values, charges, usage


# ---- charge decks ---------------------------------------------------------

def ramp_blocks(node, source, held_prefix, held, shape, vdd):
    """Both edges of a ramp source on one node, in every state of the held DC sources."""
    blocks, labels, tstops = [], [], []
    for levels in itertools.product((False, True), repeat=len(held)):
        state = " ".join(f"{pin}={int(level)}" for pin, level in zip(held, levels))
        for edge in EDGES:
            start, end = (0.0, vdd) if edge == "rising" else (vdd, 0.0)
            pulse = " ".join(spice.number(value) for value in (
                start, end, shape.edge_delay, shape.ramp, shape.ramp, shape.width, shape.period))
            alters = "".join(f"alter {held_prefix}{index} dc = {spice.number(vdd if level else 0.0)}\n"
                             for index, level in enumerate(levels))
            blocks.append(
                f"echo {spice.POINT_MARK} {len(blocks)}\ndelete all\n{alters}"
                f"alter @{source}[pulse] [ {pulse} ]\n"
                f"tran {spice.number(shape.tmax)} {spice.number(shape.tstop)} 0 {spice.number(shape.tmax)}\n"
                f"write out.raw v({node}) i({source})"
            )
            labels.append(f"{state} {edge} {node}")
            tstops.append(shape.tstop)
    return blocks, labels, tstops


# ---- output capacitance --------------------------------------------------

def output_charge_deck(cell, output, enable_pin, disabling_level, data, corner, netlist, ports):
    """Z driven by a ramp with the driver off, once per data state and edge."""
    shape = waveform(OUTPUT_CHARGE_SLEW, 0.0, drive_strength(cell), corner.process)
    blocks, labels, tstops = ramp_blocks(output, "vz", "vdata", data, shape, corner.vdd)
    sources = [f"vdata{index} {pin} 0 0" for index, pin in enumerate(data)]
    sources.append(f"venable {enable_pin} 0 {spice.number(corner.vdd if disabling_level else 0.0)}")
    text = spice.render(
        "output_charge.sp",
        cell=cell, output=output, models=str(kit.combined_models()), process=corner.process,
        netlist=netlist, temp=spice.number(corner.temp), vdd=spice.number(corner.vdd),
        sources="\n".join(sources), edge_delay=spice.number(shape.edge_delay),
        ramp=spice.number(shape.ramp), width=spice.number(shape.width), period=spice.number(shape.period),
        ports=" ".join(ports), points="\n".join(blocks),
    )
    name = f"{corner.name}__{kit.short_name(cell)}__{output}-off"
    return spice.Deck(name=name, text=text, points=labels, tstops=tstops,
                      includes=spice.model_includes(netlist)), shape


def output_capacitance(plan, output, corner, build):
    """Greatest charge over swing of a three-state output with its driver off, in farads."""
    cell = plan.cell
    three_state = arcs.Function(cell.pins[output].three_state)
    (enable_pin,) = three_state.pins
    disabling_level = three_state({enable_pin: True})
    data = [pin for pin in cell.inputs if pin != enable_pin]
    deck, shape = output_charge_deck(cell.name, output, enable_pin, disabling_level, data, corner,
                                     str(plan.netlist.resolve()), plan.ports)
    try:
        plots = spice.run_deck(deck, str(Path(build, "runs").resolve()), str(Path(build, "cache").resolve()))
    except spice.DeckError as error:
        raise CharacteriseError(str(error)) from None
    charges = []
    for label, plot in zip(deck.points, plots):
        rising = "rising" in label
        stop = min(shape.tstop, float(plot["time"][-1]))
        level = corner.vdd if rising else 0.0
        try:
            if not measure.settled(plot["time"], plot[f"v({output.lower()})"], level,
                                   SETTLE_TOLERANCE * corner.vdd, stop):
                raise CharacteriseError(f"{cell.name} {label}: {output} did not follow its source")
            charge = measure.charge(plot["time"], plot["i(vz)"], shape.edge_delay, stop)
        except measure.MeasureError as error:
            raise CharacteriseError(f"{cell.name} {label}: {error}") from None
        charges.append(charge if rising else -charge)
    return greatest_capacitance(dict(zip(deck.points, charges)), corner.vdd, f"{cell.name} {output}")


def greatest_capacitance(charges, vdd, where):
    """Greatest charge over the swing, in farads, and each state's own, by label."""
    values = np.array(list(charges.values()), dtype=float)
    if values.size == 0:
        raise CharacteriseError(f"{where}: no charge to take a capacitance from")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise CharacteriseError(f"{where}: a charge over the swing is not positive: {charges}")
    return float(values.max()) / vdd, {label: charge / vdd for label, charge in charges.items()}


# ---- input pins without arcs ---------------------------------------------

def input_charge_deck(cell, pin, others, load_pins, corner, netlist, ports):
    """Both edges of one input from the DC point, in every state of the other inputs."""
    shape = waveform(INPUT_CHARGE_SLEW, 0.0, drive_strength(cell), corner.process)
    blocks, labels, tstops = ramp_blocks(pin, "vin", "vheld", others, shape, corner.vdd)
    sources = [f"vheld{index} {other} 0 0" for index, other in enumerate(others)]
    text = spice.render(
        "input_charge.sp",
        cell=cell, pin=pin, models=str(kit.combined_models()), process=corner.process,
        netlist=netlist, temp=spice.number(corner.temp), vdd=spice.number(corner.vdd),
        sources="\n".join(sources) or "* none", edge_delay=spice.number(shape.edge_delay),
        ramp=spice.number(shape.ramp), width=spice.number(shape.width), period=spice.number(shape.period),
        loads="\n".join(f"cload{index} {output} 0 {spice.number(load)}"
                        for index, (output, load) in enumerate(load_pins)) or "* none",
        ports=" ".join(ports), points="\n".join(blocks),
    )
    name = f"{corner.name}__{kit.short_name(cell)}__{pin}-charge"
    return spice.Deck(name=name, text=text, points=labels, tstops=tstops,
                      includes=spice.model_includes(netlist)), shape


def input_charges(plan, pins, corner, build, load=0.0):
    """Rise and fall charges of each pin, by state, in coulombs: {pin: ([rise], [fall])}.

    Each output carries load farads.
    """
    cell = plan.cell
    found = {}
    for pin in pins:
        others = [other for other in cell.inputs if other != pin]
        deck, shape = input_charge_deck(cell.name, pin, others, [(output, load) for output in cell.outputs],
                                        corner, str(plan.netlist.resolve()), plan.ports)
        try:
            plots = spice.run_deck(deck, str(Path(build, "runs").resolve()), str(Path(build, "cache").resolve()))
        except spice.DeckError as error:
            raise CharacteriseError(str(error)) from None
        rises, falls = [], []
        for label, plot in zip(deck.points, plots):
            rising = "rising" in label
            try:
                charge = measure.charge(plot["time"], plot["i(vin)"], shape.edge_delay, shape.tstop * (1 - 1e-9))
            except measure.MeasureError as error:
                raise CharacteriseError(f"{cell.name} {label}: {error}") from None
            (rises if rising else falls).append(charge if rising else -charge)
        found[pin] = (rises, falls)
    return found


# ---- pool --------------------------------------------------------------

# A deck pays 4.3 s of model load, and a point about 0.4 s of transients.
MIN_DECK_POINTS = 16


def workers_available():
    return len(os.sched_getaffinity(0))


def deck_size(total_points, workers):
    """Points a deck may hold: whole tables at two workers or fewer, smaller as workers grow."""
    if workers <= 2:
        return None
    return max(MIN_DECK_POINTS, math.ceil(total_points / (2 * workers)))


def split_job(job, size):
    if size is None or len(job.points) <= size:
        return [job]
    count = math.ceil(len(job.points) / size)
    per = math.ceil(len(job.points) / count)
    return [replace(job, points=job.points[start:start + per], first=job.first + start)
            for start in range(0, len(job.points), per)]


def progress(done, total):
    print(f"decks {done} of {total}", file=sys.stderr, flush=True)


def run_jobs(jobs, workers=None):
    """Every job, split by the worker count, longest deck first; results in job order."""
    workers = workers or workers_available()
    size = deck_size(sum(len(job.points) for job in jobs), workers)
    pieces = [(index, piece) for index, job in enumerate(jobs) for piece in split_job(job, size)]
    pieces.sort(key=lambda item: -len(item[1].points))

    if workers == 1 or len(pieces) == 1:
        finished = []
        for _, piece in pieces:
            finished.append(run_job(piece))
            progress(len(finished), len(pieces))
    else:
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(run_job, piece) for _, piece in pieces]
            for done, _ in enumerate(as_completed(futures), start=1):
                progress(done, len(pieces))
            finished = [future.result() for future in futures]
    return merge_pieces(jobs, pieces, finished)


def merge_pieces(jobs, pieces, finished):
    """Each job's values and charges in its own point order, and its summed usage."""
    parts = {index: [] for index in range(len(jobs))}
    for (index, _), result in zip(pieces, finished):
        parts[index].append(result)
    merged = []
    for index, job in enumerate(jobs):
        ordered = sorted(parts[index], key=lambda result: result[0].first)
        values = {name: np.concatenate([result[1][name] for result in ordered]) for name in ordered[0][1]}
        charges = [charge for result in ordered for charge in result[2]]
        usage = {"cpu_seconds": sum(result[3].get("cpu_seconds", 0.0) for result in ordered),
                 "decks": len(ordered), "cached": sum(bool(result[3].get("cached")) for result in ordered)}
        if len(charges) != len(job.points):
            raise CharacteriseError(f"{job.arc.cell} {job.arc.label}: {len(charges)} results "
                                    f"for {len(job.points)} points")
        merged.append((job, values, charges, usage))
    return merged


# ---- grids -------------------------------------------------------------

def grid_points(index_1, index_2):
    return [(float(slew), float(load)) for slew in index_1 for load in index_2]


# ---- cells -------------------------------------------------------------

@dataclass
class CellPlan:
    cell: object               # shipped.Cell
    netlist: Path
    ports: list
    arcs: list


def plan_cell(shipped_cell, netlist):
    ports = subckt_ports(netlist)
    found = []
    flop = shipped_cell.flip_flop
    for output in shipped_cell.outputs:
        pin = shipped_cell.pins[output]
        if not pin.function:
            raise CharacteriseError(f"{shipped_cell.name} {output}: only outputs with a function are built")
        if flop is not None and pin.function.strip() in flop.variables:
            if pin.function.strip() != flop.variables[0]:
                raise CharacteriseError(f"{shipped_cell.name} {output}: only an output of the state itself is built")
            found += arcs.clock_arcs(shipped_cell.name, output, flop.clocked_on, flop.next_state,
                                     shipped_cell.inputs)
        elif pin.three_state:
            found += arcs.three_state_arcs(shipped_cell.name, output, pin.function, pin.three_state,
                                           shipped_cell.inputs)
        else:
            found += arcs.combinational_arcs(shipped_cell.name, output, pin.function, shipped_cell.inputs)
    if not found:
        raise CharacteriseError(f"{shipped_cell.name} has no combinational arc")
    return CellPlan(shipped_cell, Path(netlist), ports, found)


def three_state_outputs(plan):
    return [output for output in plan.cell.outputs if plan.cell.pins[output].three_state]


def plan_job(plan, arc, corner, points, build, self_load=0.0):
    """A deck's job over points given in Liberty units (ns, pF); self_load in farads."""
    return Job(
        arc=arc, corner=corner, netlist=str(plan.netlist.resolve()), ports=list(plan.ports),
        points=[(slew * 1e-9, load * 1e-12) for slew, load in points],
        run_root=str(Path(build, "runs").resolve()),
        cache_dir=str(Path(build, "cache").resolve()),
        self_load=self_load,
    )


def output_capacitances(plans, corner, build):
    """Own capacitance of every three-state output, by (cell, output), in farads."""
    found = {}
    for plan in plans:
        for output in three_state_outputs(plan):
            found[(plan.cell.name, output)], _ = output_capacitance(plan, output, corner, build)
    return found


def characterise_cells(plans, corner, grid, build, workers=None):
    """ArcResult for every arc of every cell, each arc on its frozen grid (ns, pF).

    A three-state output's tables are indexed by the whole load, its own
    capacitance included, as OpenSTA looks them up.
    """
    self_loads = output_capacitances(plans, corner, build)
    jobs = []
    for plan in plans:
        for arc in plan.arcs:
            key = arc.grid_key
            if key not in grid:
                raise CharacteriseError(f"no frozen grid for {' '.join(key)}")
            jobs.append(plan_job(plan, arc, corner, grid_points(*grid[key]), build,
                                 self_loads.get((arc.cell, arc.output), 0.0)))

    results = []
    usage = {}
    for job, values, charges, job_usage in run_jobs(jobs, workers):
        index_1, index_2 = grid[job.arc.grid_key]
        shape = (len(index_1), len(index_2))
        tables = {name: series.reshape(shape) * 1e9 for name, series in values.items()}
        rise_charge, fall_charge = charges[0]
        results.append(ArcResult(job.arc, list(index_1), list(index_2), tables, rise_charge, fall_charge))
        cell = usage.setdefault(job.arc.cell, {"points": 0, "cpu_seconds": 0.0, "decks": 0, "cached": 0})
        cell["points"] += len(job.points)
        for name in ("cpu_seconds", "decks", "cached"):
            cell[name] += job_usage[name]
    return results, usage, self_loads
