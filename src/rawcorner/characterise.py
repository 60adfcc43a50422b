# ----------------------------------------------------------------------
# characterise.py  Delay, transition and pin capacitance by ngspice
# ----------------------------------------------------------------------

import os
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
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

# Time step bound: a tenth of the faster edge. A step three times finer moved
# buf_8's delays and transitions at 16 points of its tt grid by 0.23 ps at most.
STEPS_PER_EDGE = 10
TMAX_FLOOR = 0.5e-12
TMAX_CEILING = 20e-12
TSTOP_OFFSET = 0.37

SETTLE_TOLERANCE = 0.02
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CharacteriseError(RuntimeError):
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
    fall_start: float


@dataclass
class Job:
    arc: arcs.Arc
    corner: kit.LibraryCorner
    netlist: str
    ports: list
    points: list
    run_root: str
    cache_dir: str


def drive_strength(cell):
    suffix = cell.rsplit("_", 1)[-1]
    if not suffix.isdigit():
        raise CharacteriseError(f"cell {cell} has no drive strength suffix")
    return int(suffix)


# ---- stimulus timing ---------------------------------------------------

def waveform(slew, load, strength, process):
    if process not in SETTLE_PER_FARAD:
        raise CharacteriseError(f"no settling figure for process {process}")
    ramp = slew / (measure.SLEW_UPPER - measure.SLEW_LOWER)
    settle = SETTLE_FLOOR + SETTLE_PER_FARAD[process] * load / strength
    window = ramp + settle
    expected_slew = SLEW_FLOOR + SLEW_PER_FARAD * load / strength
    tmax = min(TMAX_CEILING, max(TMAX_FLOOR, min(ramp, expected_slew) / STEPS_PER_EDGE))

    # every figure as the deck prints it, so checks see the simulated times
    ramp, window, tmax = (float(spice.number(value)) for value in (ramp, window, tmax))
    fall_start = EDGE_DELAY + ramp + window

    # ngspice stopped with "timestep too small" at a round tstop reached in
    # steps of tmax (87.9 ns in 20 ps steps), so tstop is moved off that grid
    tstop = float(spice.number(fall_start + ramp + window + TSTOP_OFFSET * tmax))
    return Waveform(EDGE_DELAY, ramp, window, 2 * tstop, tstop, tmax, fall_start)


# ---- decks -------------------------------------------------------------

def arc_deck(job):
    arc, corner = job.arc, job.corner
    strength = drive_strength(arc.cell)
    side = "\n".join(
        f"vside{index} {pin} 0 {spice.number(corner.vdd if level else 0.0)}"
        for index, (pin, level) in enumerate(arc.side)
    )
    blocks, tstops = [], []
    for slew, load in job.points:
        shape = waveform(slew, load, strength, corner.process)
        pulse = " ".join(spice.number(value) for value in (
            0.0, corner.vdd, shape.edge_delay, shape.ramp, shape.ramp, shape.width, shape.period))
        blocks.append(
            f"echo {spice.POINT_MARK} {len(blocks)}\n"
            f"alter cload {spice.number(load)}\n"
            f"alter @vin[pulse] [ {pulse} ]\n"
            f"tran {spice.number(shape.tmax)} {spice.number(shape.tstop)} 0 {spice.number(shape.tmax)}\n"
            f"write out.raw v({arc.related}) v({arc.output}) i(vin)"
        )
        tstops.append(shape.tstop)

    first = waveform(*job.points[0], strength, corner.process)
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
    name = f"{corner.name}__{kit.short_name(arc.cell)}__{arc.label}"
    return spice.Deck(name=name, text=text, points=list(job.points), tstops=tstops,
                      includes=spice.model_includes(job.netlist))


# ---- measurement -------------------------------------------------------

def measure_point(arc, corner, point, plot, strength):
    slew, load = point
    shape = waveform(slew, load, strength, corner.process)
    time = plot["time"]
    stimulus = plot[f"v({arc.related.lower()})"]
    response = plot[f"v({arc.output.lower()})"]
    vdd = corner.vdd
    positive = arc.sense == "positive_unate"
    tolerance = SETTLE_TOLERANCE * vdd
    where = f"{arc.cell} {arc.label} at slew {slew:.4g} s, load {load:.4g} F"

    # output rails before, between and after the edges
    start_level = 0.0 if positive else vdd
    checks = (
        (shape.edge_delay, start_level),
        (shape.fall_start, vdd - start_level),
        (shape.tstop, start_level),
    )
    # the plot may end a rounding step short of tstop
    stop = min(shape.tstop, float(time[-1]))
    results = {}
    try:
        for at, level in checks:
            if not measure.settled(time, response, level, tolerance, min(at, stop)):
                raise CharacteriseError(f"{where}: output not settled at {at:.4g} s")
        for input_rising, begin, end in ((True, 0.0, shape.fall_start), (False, shape.fall_start, stop)):
            output_rising = input_rising == positive
            edge = "rise" if output_rising else "fall"
            results[f"cell_{edge}"] = measure.delay(
                time, stimulus, response, vdd, input_rising, output_rising, begin, end)
            results[f"{edge}_transition"] = measure.transition(
                time, response, vdd, output_rising, begin, end)
        rise_charge = measure.charge(time, plot["i(vin)"], shape.edge_delay, shape.fall_start)
        fall_charge = -measure.charge(time, plot["i(vin)"], shape.fall_start, stop)
    except measure.MeasureError as error:
        raise CharacteriseError(f"{where}: {error}") from None
    return results, rise_charge, fall_charge


def run_job(job):
    deck = arc_deck(job)
    try:
        plots = spice.run_deck(deck, job.run_root, job.cache_dir)
    except spice.DeckError as error:
        raise CharacteriseError(str(error)) from None
    strength = drive_strength(job.arc.cell)
    values = {name: [] for name in TABLES}
    charges = []
    for point, plot in zip(job.points, plots):
        results, rise_charge, fall_charge = measure_point(job.arc, job.corner, point, plot, strength)
        for name, value in results.items():
            values[name].append(value)
        charges.append((rise_charge, fall_charge))
    return job, {name: np.array(series) for name, series in values.items()}, charges


def progress(done, total):
    print(f"decks {done} of {total}", file=sys.stderr, flush=True)


def run_jobs(jobs, workers=None):
    workers = workers or os.cpu_count() or 1
    if workers == 1 or len(jobs) == 1:
        finished = []
        for job in jobs:
            finished.append(run_job(job))
            progress(len(finished), len(jobs))
        return finished
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job) for job in jobs]
        for done, _ in enumerate(as_completed(futures), start=1):
            progress(done, len(jobs))
        return [future.result() for future in futures]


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
    for job, values, charges in run_jobs(jobs, workers):
        index_1, index_2 = grid[(job.arc.cell, job.arc.related, job.arc.output)]
        shape = (len(index_1), len(index_2))
        tables = {name: series.reshape(shape) * 1e9 for name, series in values.items()}
        rise_charge, fall_charge = charges[0]
        results.append(ArcResult(job.arc, list(index_1), list(index_2), tables, rise_charge, fall_charge))
    return results
