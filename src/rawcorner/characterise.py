# ----------------------------------------------------------------------
# characterise.py  Delay, transition and pin capacitance by ngspice
# ----------------------------------------------------------------------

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
SETTLE_FLOOR = 0.5e-9

# Settling time per farad of load for a drive-1 cell, divided by the drive
# strength. At tt it leaves every edge of the frozen grid settled to 2%; the
# settle check fails a point whose window was still too short. The ss and
# ff figures come with their corners.
SETTLE_PER_FARAD = {"tt": 6.0e4}

# expected output slew per farad, used only to bound the time step
SLEW_PER_FARAD = 7.5e3
SLEW_FLOOR = 15e-12

# time step bound: a tenth of the faster edge
STEPS_PER_EDGE = 10
TMAX_FLOOR = 0.5e-12
TMAX_CEILING = 20e-12
TSTOP_OFFSET = 0.37

SETTLE_TOLERANCE = 0.02

# A point whose output has not settled by tstop runs again with its settling
# window doubled, at most this many times, and then fails by name. fa_1's SUM
# needs more than the floor at the smallest loads.
SETTLE_DOUBLINGS = 3
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CharacteriseError(RuntimeError):
    pass


class Unsettled(CharacteriseError):
    pass


@dataclass
class ArcResult:
    arc: arcs.Arc
    index_1: list
    index_2: list
    tables: dict
    rise_charge: float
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


def drive_strength(cell):
    suffix = cell.rsplit("_", 1)[-1]
    if not suffix.isdigit():
        raise CharacteriseError(f"cell {cell} has no drive strength suffix")
    return int(suffix)


# ---- stimulus timing ---------------------------------------------------

def waveform(slew, load, strength, process, stretch=1):
    """One input edge from the DC state, and the window in which the output settles."""
    if process not in SETTLE_PER_FARAD:
        raise CharacteriseError(f"no settling figure for process {process}")
    ramp = slew / (measure.SLEW_UPPER - measure.SLEW_LOWER)
    settle = stretch * (SETTLE_FLOOR + SETTLE_PER_FARAD[process] * load / strength)
    window = ramp + settle
    expected_slew = SLEW_FLOOR + SLEW_PER_FARAD * load / strength
    tmax = min(TMAX_CEILING, max(TMAX_FLOOR, min(ramp, expected_slew) / STEPS_PER_EDGE))

    # every figure as the deck prints it, so checks see the simulated times
    ramp, window, tmax = (float(spice.number(value)) for value in (ramp, window, tmax))

    # ngspice stopped with "timestep too small" at a tstop on the grid of tmax
    # (1.77 ns and 5 pF: 87.9 ns in 20 ps steps), so tstop lies a fixed part
    # of a step past that grid
    steps = math.ceil((EDGE_DELAY + ramp + window) / tmax)
    tstop = float(spice.number((steps + TSTOP_OFFSET) * tmax))

    # the input holds its new level beyond tstop
    return Waveform(EDGE_DELAY, ramp, 2 * tstop, 4 * tstop, tstop, tmax)


# ---- decks -------------------------------------------------------------

EDGES = ("rising", "falling")


def plot_label(point, edge):
    slew, load = point
    return f"({slew * 1e9:.4g} ns, {load * 1e12:.4g} pF) {edge} input"


def arc_deck(job):
    """One transient per grid point and input edge, each from the DC state."""
    arc, corner = job.arc, job.corner
    strength = drive_strength(arc.cell)
    side = "\n".join(
        f"vside{index} {pin} 0 {spice.number(corner.vdd if level else 0.0)}"
        for index, (pin, level) in enumerate(arc.side)
    )
    blocks, labels, tstops = [], [], []
    for point in job.points:
        slew, load = point
        shape = waveform(slew, load, strength, corner.process, job.stretch)
        for edge in EDGES:
            start, end = (0.0, corner.vdd) if edge == "rising" else (corner.vdd, 0.0)
            pulse = " ".join(spice.number(value) for value in (
                start, end, shape.edge_delay, shape.ramp, shape.ramp, shape.width, shape.period))
            blocks.append(
                f"echo {spice.POINT_MARK} {len(blocks)}\n"
                f"alter cload {spice.number(load)}\n"
                f"alter @vin[pulse] [ {pulse} ]\n"
                f"tran {spice.number(shape.tmax)} {spice.number(shape.tstop)} 0 {spice.number(shape.tmax)}\n"
                f"write out.raw v({arc.related}) v({arc.output}) i(vin)"
            )
            labels.append(plot_label(point, edge))
            tstops.append(shape.tstop)

    first = waveform(*job.points[0], strength, corner.process, job.stretch)
    text = spice.render(
        "arc.sp",
        cell=arc.cell, related=arc.related, output=arc.output,
        state=arc.when or "no side inputs",
        models=str(kit.combined_models()), process=corner.process,
        netlist=job.netlist, temp=spice.number(corner.temp), vdd=spice.number(corner.vdd),
        side_sources=side or "* none",
        edge_delay=spice.number(first.edge_delay), ramp=spice.number(first.ramp),
        width=spice.number(first.width), period=spice.number(first.period),
        load=spice.number(job.points[0][1]),
        ports=" ".join(job.ports),
        points="\n".join(blocks),
    )
    name = f"{corner.name}__{kit.short_name(arc.cell)}__{arc.label}__{job.first}"
    if job.stretch > 1:
        name += f"__x{job.stretch}"
    return spice.Deck(name=name, text=text, points=labels, tstops=tstops,
                      includes=spice.model_includes(job.netlist))


# ---- measurement -------------------------------------------------------

def measure_edge(arc, corner, point, plot, strength, input_rising, stretch=1):
    """Delay, transition and input charge of one edge from the DC state."""
    slew, load = point
    shape = waveform(slew, load, strength, corner.process, stretch)
    time = plot["time"]
    stimulus = plot[f"v({arc.related.lower()})"]
    response = plot[f"v({arc.output.lower()})"]
    vdd = corner.vdd
    output_rising = input_rising == (arc.sense == "positive_unate")
    tolerance = SETTLE_TOLERANCE * vdd
    where = f"{arc.cell} {arc.label} {plot_label(point, EDGES[0] if input_rising else EDGES[1])}"

    # the plot may end a rounding step short of tstop
    stop = min(shape.tstop, float(time[-1]))
    edge = "rise" if output_rising else "fall"
    before, after = (0.0, vdd) if output_rising else (vdd, 0.0)
    try:
        if not measure.settled(time, response, before, tolerance, shape.edge_delay):
            raise CharacteriseError(f"{where}: output not at its old level at {shape.edge_delay:.4g} s")
        if not measure.settled(time, response, after, tolerance, stop):
            raise Unsettled(f"{where}: output not settled at {stop:.4g} s")
        results = {
            f"cell_{edge}": measure.delay(time, stimulus, response, vdd, input_rising, output_rising, 0.0, stop),
            f"{edge}_transition": measure.transition(time, response, vdd, output_rising, 0.0, stop),
        }
        charge = measure.charge(time, plot["i(vin)"], shape.edge_delay, stop)
    except measure.MeasureError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return results, charge if input_rising else -charge


def run_job(job):
    deck = arc_deck(job)
    usage = {}
    try:
        plots = spice.run_deck(deck, job.run_root, job.cache_dir, usage)
    except spice.DeckError as error:
        raise CharacteriseError(str(error)) from None
    strength = drive_strength(job.arc.cell)
    measured = {}
    unsettled = []
    for number, point in enumerate(job.points):
        try:
            rising, rise_charge = measure_edge(job.arc, job.corner, point, plots[2 * number], strength, True,
                                               job.stretch)
            falling, fall_charge = measure_edge(job.arc, job.corner, point, plots[2 * number + 1], strength,
                                                False, job.stretch)
        except Unsettled as error:
            if job.stretch >= 2 ** SETTLE_DOUBLINGS:
                raise CharacteriseError(f"{error} after {SETTLE_DOUBLINGS} doublings of the window") from None
            unsettled.append(point)
            continue
        measured[point] = ({**rising, **falling}, (rise_charge, fall_charge))

    # points whose output was still moving run again with a longer window
    if unsettled:
        again = replace(job, points=unsettled, stretch=2 * job.stretch)
        _, values, charges, extra = run_job(again)
        for number, point in enumerate(unsettled):
            measured[point] = ({name: values[name][number] for name in TABLES}, charges[number])
        usage["cpu_seconds"] += extra["cpu_seconds"]
        usage["cached"] = usage["cached"] and extra["cached"]

    values = {name: np.array([measured[point][0][name] for point in job.points]) for name in TABLES}
    charges = [measured[point][1] for point in job.points]
    return job, values, charges, usage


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
        values = {name: np.concatenate([result[1][name] for result in ordered]) for name in TABLES}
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
    for output in shipped_cell.outputs:
        pin = shipped_cell.pins[output]
        if pin.three_state or not pin.function:
            raise CharacteriseError(f"{shipped_cell.name} {output}: only combinational outputs are built")
        found += arcs.combinational_arcs(shipped_cell.name, output, pin.function, shipped_cell.inputs)
    if not found:
        raise CharacteriseError(f"{shipped_cell.name} has no combinational arc")
    return CellPlan(shipped_cell, Path(netlist), ports, found)


def plan_job(plan, arc, corner, points, build):
    """A deck's job over points given in Liberty units (ns, pF)."""
    return Job(
        arc=arc, corner=corner, netlist=str(plan.netlist.resolve()), ports=list(plan.ports),
        points=[(slew * 1e-9, load * 1e-12) for slew, load in points],
        run_root=str(Path(build, "runs").resolve()),
        cache_dir=str(Path(build, "cache").resolve()),
    )


def characterise_cells(plans, corner, grid, build, workers=None):
    """ArcResult for every arc of every cell, each arc on its frozen grid (ns, pF)."""
    jobs = []
    for plan in plans:
        for arc in plan.arcs:
            key = (arc.cell, arc.related, arc.output)
            if key not in grid:
                raise CharacteriseError(f"no frozen grid for {' '.join(key)}")
            jobs.append(plan_job(plan, arc, corner, grid_points(*grid[key]), build))

    results = []
    usage = {}
    for job, values, charges, job_usage in run_jobs(jobs, workers):
        index_1, index_2 = grid[(job.arc.cell, job.arc.related, job.arc.output)]
        shape = (len(index_1), len(index_2))
        tables = {name: series.reshape(shape) * 1e9 for name, series in values.items()}
        rise_charge, fall_charge = charges[0]
        results.append(ArcResult(job.arc, list(index_1), list(index_2), tables, rise_charge, fall_charge))
        cell = usage.setdefault(job.arc.cell, {"points": 0, "cpu_seconds": 0.0, "decks": 0, "cached": 0})
        cell["points"] += len(job.points)
        for name in ("cpu_seconds", "decks", "cached"):
            cell[name] += job_usage[name]
    return results, usage
