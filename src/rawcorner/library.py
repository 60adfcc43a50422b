# ----------------------------------------------------------------------
# library.py  One corner's library from characterised arcs
# ----------------------------------------------------------------------

import csv
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import arcs, characterise, grids, kit, liberty, reference, scaling, shipped

TT_CELLS = ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a2bb2o_1",
            "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__ebufn_4")
CORNER_CELLS = {
    "tt_025C_1v80": TT_CELLS,
    "tt_025C_1v80_cmax": TT_CELLS,
    "tt_025C_1v80_cmin": TT_CELLS,
}


class LibraryError(RuntimeError):
    pass


def library_path(folder, corner_name):
    return Path(folder) / f"rawcorner_sky130_fd_sc_hd__{corner_name}.lib"


def grid_file(process):
    return Path("grids") / f"{process}.toml"


def load_grid(process):
    path = grid_file(process)
    if not path.exists():
        raise LibraryError(f"no frozen grid {path}; run rawcorner grids --process {process}")
    frozen = grids.read_grid_toml(path)
    return {key: (entry["index_1"], entry["index_2"]) for key, entry in frozen.items()}


# ---- models ------------------------------------------------------------

def worst_of(group):
    """Entry by entry the greatest of each table over the results that hold it."""
    return {
        name: arcs.worst_tables([result.tables[name] for result in group if name in result.tables])
        for name in liberty.DELAY_TABLES
        if any(name in result.tables for result in group)
    }


def timing_models(results):
    """A `when` group for each side state, and one worst group per pin, sense and timing type."""
    by_pin = defaultdict(list)
    for result in results:
        by_pin[(result.arc.related, result.arc.sense, result.arc.timing_type)].append(result)

    models = []
    for (related, sense, timing_type), group in sorted(by_pin.items()):
        first = group[0]
        for result in group:
            if (result.index_1, result.index_2) != (first.index_1, first.index_2):
                raise LibraryError(f"{result.arc.cell} {related}: side states differ in grid")
        if any(result.arc.side for result in group):
            models += [
                liberty.TimingModel(related, sense, result.arc.when, result.index_1, result.index_2, result.tables,
                                    timing_type)
                for result in group
            ]
        models.append(liberty.TimingModel(related, sense, "", first.index_1, first.index_2, worst_of(group),
                                          timing_type))
    return models


def pin_capacitance(charges, vdd):
    """Greatest charge over the side states, over the swing, in pF."""
    if not charges:
        raise LibraryError("no charge to take a capacitance from")
    return max(charges) / vdd / 1e-12


def output_max_capacitance(models, max_transition):
    """The least of the limits that the worst groups' rise and fall transitions give."""
    limits = [
        liberty.max_capacitance(liberty.as_written(model.index_2), liberty.as_written(model.tables[table][0]),
                                max_transition)
        for model in models if not model.when
        for table in ("rise_transition", "fall_transition") if table in model.tables
    ]
    if not limits:
        raise LibraryError("no timing group to take max_capacitance from")
    return min(limits)


def cell_model(plan, results, vdd, max_transition, self_loads=None):
    """self_loads gives each three-state output's own capacitance in farads."""
    cell = plan.cell
    self_loads = self_loads or {}
    pg_pins = cell.group.get_groups("pg_pin")
    pins = []
    for name in cell.inputs:
        related = [result for result in results if result.arc.related == name]
        if not related:
            raise LibraryError(f"{cell.name} input {name} has no arc")
        rise = pin_capacitance([result.rise_charge for result in related if result.rise_charge is not None], vdd)
        fall = pin_capacitance([result.fall_charge for result in related if result.fall_charge is not None], vdd)
        pins.append(liberty.PinModel(name, "input", rise_capacitance=rise, fall_capacitance=fall))

    for name in cell.outputs:
        models = timing_models([result for result in results if result.arc.output == name])
        three_state = cell.pins[name].three_state
        if three_state and (cell.name, name) not in self_loads:
            raise LibraryError(f"{cell.name} {name}: three-state output without its own capacitance")
        pins.append(liberty.PinModel(
            name, "output", function=cell.pins[name].function,
            max_capacitance=output_max_capacitance(models, max_transition), timing=models,
            three_state=three_state,
            capacitance=self_loads[(cell.name, name)] / 1e-12 if three_state else 0.0,
        ))
    return liberty.CellModel(cell.name, cell.area, pg_pins, pins)


def default_tables(results):
    """Worst tables by (output, related, sense), the groups without `when`.

    Disable groups are left out: the kit's hold scalar zero transitions and
    delays that fall below zero, so they are no reference for a delay to a
    share of the swing through a pull.
    """
    grouped = defaultdict(list)
    for result in results:
        if result.arc.timing_type == arcs.DISABLE:
            continue
        grouped[(result.arc.output, result.arc.related, result.arc.sense)].append(result)
    return {key: (group[0].index_1, group[0].index_2, worst_of(group)) for key, group in grouped.items()}


# ---- outputs -----------------------------------------------------------

def write_tables(path, results):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "output", "related", "when", "sense", "timing_type", "table", "slew_ns", "load_pf",
                         "value_ns"])
        for result in results:
            arc = result.arc
            for name in (name for name in liberty.DELAY_TABLES if name in result.tables):
                for row, slew in enumerate(result.index_1):
                    for column, load in enumerate(result.index_2):
                        writer.writerow([arc.cell, arc.output, arc.related, arc.when, arc.sense, arc.timing_type,
                                         name, slew, load, f"{result.tables[name][row][column]:.7f}"])


def kit_report(path, corner, command, errors, kept):
    lines = [
        f"# Kit median at {corner.name}",
        "",
        f"Made by `{command}`. Each figure is the median of |table / kit - 1| over every entry of the "
        "cell's delay and transition tables (the groups without `when`), interpolated at the kit's "
        "index points. A cell whose median exceeds 10% is left out of the library.",
        "",
        "A three-state output's tables are indexed by the whole load with the pin's own capacitance in it, "
        "here and in the kit, so they are compared at the kit's external loads (its index less its pin "
        "capacitance), each looked up at that load plus the project's own capacitance. The "
        "three_state_disable groups are not compared: the kit's hold scalar zero transitions and delays "
        "that fall below zero at slow input slews, while the project measures the delay to a move of a "
        "tenth of the swing through a pull resistor.",
        "",
        "| cell | entries | median (%) | worst (%) | in the library |",
        "|---|---|---|---|---|",
    ]
    for error in errors:
        lines.append(
            f"| {kit.short_name(error.cell)} | {error.entries} | {100 * error.median:.2f} | "
            f"{100 * error.worst:.1f} | {'yes' if error.cell in kept else 'no'} |"
        )
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# ---- corner ------------------------------------------------------------

def interconnect_note(netlist):
    """What the netlists of a scaled corner say of their layers."""
    try:
        header = scaling.read_header(Path(netlist).read_text())
    except scaling.ScalingError as error:
        raise LibraryError(f"{netlist}: {error}") from None
    scaled = ", ".join(header["scaled"]) or "no layer"
    kept = ", ".join(header["kept"])
    note = f"interconnect {header['interconnect']}: {scaled} capacitors scaled by the EFD wire model"
    if kept:
        note += f"; {kept} left out of the scaling by the wire study (k = 1)"
    return note


DISABLE_NOTE = ("A released output has no transition, so the three_state_disable groups carry scalar zero "
                "transitions as the kit writes them, and no run makes these zeros.")


def last_load_pins(models):
    """(cell, pin) of every output whose max_capacitance is the last load of its tables."""
    found = []
    for model in models:
        for pin in model.pins:
            loads = [liberty.as_written(timing.index_2)[-1] for timing in pin.timing
                     if not timing.when and timing.timing_type != arcs.DISABLE]
            if loads and pin.max_capacitance >= max(loads):
                found.append((model.name, pin.name))
    return found


def last_load_note(pins):
    names = " and ".join(f"{kit.short_name(cell)} {pin}" for cell, pin in pins)
    return (f"The max_capacitance of {names} is the last load of the tables, the edge of the characterised "
            "range, because the output transition at the smallest input slew stays within "
            "default_max_transition up to that load, and no run makes this limit either.")


def library_comment(command, models, note=""):
    """The command that wrote the library, the scaled layers, and the written values that no run makes."""
    comment = f"Generated by {command} from Magic extraction and ngspice runs of the rawcorner project"
    if note:
        comment += "; " + note
    if any(timing.timing_type == arcs.DISABLE for model in models for pin in model.pins for timing in pin.timing):
        comment += ". " + DISABLE_NOTE
    pins = last_load_pins(models)
    if pins:
        comment += (" " if comment.endswith(".") else ". ") + last_load_note(pins)
    return comment


def build_corner(corner_name, cells, build, workers=None, command=None):
    corner = kit.library_corner(corner_name)
    build = Path(build)
    command = command or f"rawcorner characterise --corner {corner_name}"
    shipped_library, shipped_cells = shipped.read(corner.device, list(cells))
    max_transition = float(shipped_library["default_max_transition"])
    grid = load_grid(corner.grid_name)

    plans = []
    for cell in cells:
        netlist = build / "netlists" / corner.name / f"{cell}.spice"
        if not netlist.exists():
            raise LibraryError(f"no netlist {netlist}; run rawcorner netlists first")
        plans.append(characterise.plan_cell(shipped_cells[cell], netlist))

    results, usage, self_loads = characterise.characterise_cells(plans, corner, grid, build, workers)
    by_cell = defaultdict(list)
    for result in results:
        by_cell[result.arc.cell].append(result)

    # cells that miss the kit median stay out of a shipped corner's library
    kept = list(cells)
    errors = []
    if corner.interconnect == "nominal" and corner.temp == kit.DEVICE_CORNERS[corner.device]["temp"]:
        errors = [
            reference.cell_error(shipped_cells[cell], default_tables(by_cell[cell]),
                                 {output: load / 1e-12 for (owner, output), load in self_loads.items() if owner == cell})
            for cell in cells
        ]
        kept = [error.cell for error in errors if error.passes]
        kit_report(build / "reports" / f"kit_median_{corner.name}.md", corner, command, errors, kept)

    models = [cell_model(plan, by_cell[plan.cell.name], corner.vdd, max_transition, self_loads)
              for plan in plans if plan.cell.name in kept]
    for cell in cells:
        write_tables(build / "char" / corner.name / f"{cell}.csv", by_cell[cell])
    path = library_path(build / "lib", corner.name)
    note = interconnect_note(plans[0].netlist) if corner.interconnect != "nominal" else ""
    liberty.write(path, shipped_library, corner, library_comment(command, models, note), models)
    return path, errors, kept, usage, self_loads


# ---- grid refinement ---------------------------------------------------

REFINE_CHUNK = 40

# the miss rule's floors in the tables' unit (ns): 0.5 ps for delay and
# slew, 2.5 ps for constraint and pulse-width tables
TABLE_FLOORS = {"delay": grids.DELAY_ABS * 1e9, "constraint": grids.CONSTRAINT_ABS * 1e9}

# every load axis of the kit starts here; a three-state output's index adds
# the pin's own capacitance to it
KIT_FIRST_LOAD = 0.0005
KIT_OFFSET_SLACK = 1e-6


def own_load_axis(shipped_cell, output, kit_index_2, self_capacitance):
    """The kit's external loads of a three-state output, each plus the project's own capacitance (pF)."""
    offset = kit_index_2[0] - KIT_FIRST_LOAD
    try:
        listed = float(shipped_cell.pins[output].attributes["capacitance"])
    except (KeyError, ValueError):
        raise LibraryError(f"{shipped_cell.name} {output}: the kit gives the pin no capacitance") from None
    if not abs(offset - listed) <= KIT_OFFSET_SLACK:
        raise LibraryError(f"{shipped_cell.name} {output}: the kit's first load {kit_index_2[0]} pF is not "
                           f"{KIT_FIRST_LOAD} pF plus the pin's capacitance {listed} pF")
    return [grids.round_significant(self_capacitance + load - offset) for load in kit_index_2]


def state_tables(states, finished):
    """Each side state's tables by label and name, in ns, and the worst over the states.

    finished holds run_job results in the order of their points.
    """
    tables = defaultdict(list)
    for job, values, *_ in finished:
        for name, series in values.items():
            tables[f"{job.arc.label}/{name}"].extend(series * 1e9)
    merged = {name: np.array(series) for name, series in tables.items()}
    for name in liberty.DELAY_TABLES:
        held = [merged[f"{arc.label}/{name}"] for arc in states if f"{arc.label}/{name}" in merged]
        if held:
            merged[f"worst/{name}"] = np.max(held, axis=0)
    return merged


def refine_arc(plan, key, corner, build, self_load, run, axes=None, rounds=3):
    """Refined grid of one pin pair from the kit's indices, every side state at each point.

    self_load is a three-state output's own capacitance in farads, or None;
    run takes a list of jobs and returns their run_job results in order.
    axes, given as (index_1, index_2) in ns and pF, replaces the kit's
    indices; with rounds=0 the grid is only checked.
    """
    states = [arc for arc in plan.arcs if arc.grid_key == key]

    if axes is None:
        # both senses of a pin share the kit's indices
        _, related, output = key[:3]
        kit_tables = next(iter(shipped.timing_groups(plan.cell, output, related).values()))
        index_1, index_2, _ = kit_tables["cell_rise"]
        index_2 = [float(value) for value in index_2]
        if self_load is not None:
            index_2 = own_load_axis(plan.cell, output, index_2, self_load / 1e-12)
    else:
        index_1, index_2 = ([float(value) for value in axis] for axis in axes)

    def simulate(points):
        jobs = []
        for arc in states:
            for start in range(0, len(points), REFINE_CHUNK):
                chunk = points[start:start + REFINE_CHUNK]
                job = characterise.plan_job(plan, arc, corner, chunk, build, self_load or 0.0)
                jobs.append(replace(job, first=start))
        return state_tables(states, run(jobs))

    result = grids.refine([float(value) for value in index_1], index_2, simulate, rounds=rounds,
                          abs_=TABLE_FLOORS["delay"])
    if self_load is not None:
        result.self_capacitance = grids.round_significant(self_load / 1e-12)
    return result


def _refine_all(process, cells, build, workers, frozen=None):
    """(key, RefineResult) of every arc, refined from the kit's indices or, given frozen grids, checked on them."""
    device = next(name for name, conditions in kit.DEVICE_CORNERS.items() if conditions["process"] == process)
    corner = kit.library_corner(device)
    build = Path(build)
    _, shipped_cells = shipped.read(device, list(cells))

    plans = []
    for cell in cells:
        netlist = build / "netlists" / device / f"{cell}.spice"
        if not netlist.exists():
            raise LibraryError(f"no netlist {netlist}; run rawcorner netlists first")
        plans.append(characterise.plan_cell(shipped_cells[cell], netlist))

    keys = {arc.grid_key: plan for plan in plans for arc in plan.arcs}
    if frozen is not None:
        missing = sorted(set(keys) - set(frozen))
        if missing:
            raise LibraryError(f"no frozen grid for {', '.join(' '.join(key) for key in missing)}")

    self_loads = characterise.output_capacitances(plans, corner, build)
    pool = ProcessPoolExecutor(max_workers=workers)

    def run(jobs):
        return list(pool.map(characterise.run_job, jobs))

    def refine_pin(plan, key):
        self_load = self_loads.get((plan.cell.name, key[2]))
        if frozen is None:
            return key, refine_arc(plan, key, corner, build, self_load, run)
        axes = (frozen[key]["index_1"], frozen[key]["index_2"])
        return key, refine_arc(plan, key, corner, build, self_load, run, axes=axes, rounds=0)

    try:
        with ThreadPoolExecutor(max_workers=len(keys)) as threads:
            return list(threads.map(lambda key: refine_pin(keys[key], key), sorted(keys)))
    finally:
        pool.shutdown()


def refine_grids(process, cells, build, workers=None, command=None):
    """Refine every arc's grid on the nominal netlist of the device corner."""
    command = command or f"rawcorner grids --process {process}"
    refined = _refine_all(process, cells, build, workers)

    path = grid_file(process)
    existing = grids.read_grid_toml(path) if path.exists() else {}
    kept = set(existing) - {key for key, _ in refined}
    if kept:
        command += f"\n{len(kept)} grids of other arcs kept as the file held them"
    for key, result in refined:
        existing[key] = {
            "index_1": result.index_1,
            "index_2": result.index_2,
            "misses": sorted(result.misses),
            "self_capacitance": result.self_capacitance,
        }
    grids.write_grid_toml(path, existing, command)
    return refined


def check_grids(process, cells, build, workers=None):
    """The frozen grids checked by the miss rule at every midpoint and centre, unchanged."""
    path = grid_file(process)
    if not path.exists():
        raise LibraryError(f"no frozen grid {path}; run rawcorner grids --process {process}")
    return _refine_all(process, cells, build, workers, frozen=grids.read_grid_toml(path))


def grid_report(process, checked, command):
    """Each frozen grid's size, its largest interpolation error and the tables that miss."""
    limit = f"{100 * grids.DELAY_REL:g}% or {TABLE_FLOORS['delay'] * 1e3:g} ps"
    lines = [
        f"# Frozen grids of {process} against the miss rule",
        "",
        f"Generated by `{command}`. Every arc's frozen grid in grids/{process}.toml was simulated on the "
        "nominal netlist of its device corner at each grid point, at every interval midpoint of each axis on "
        "every grid line of the other, and at every cell centre, each side state apart. A test point misses "
        f"where bilinear interpolation between grid points is off the simulated value by more than {limit}, "
        "whichever is larger. The grids were not changed.",
        "",
        "| cell | pin | timing type | grid | largest error | largest relative error | tables that miss "
        "| test points that miss | largest miss |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for key, result in checked:
        cell, related, output = key[:3]
        timing_type = key[3] if len(key) > 3 else arcs.COMBINATIONAL
        names = [name for name in result.worst if name.startswith("worst/")] or list(result.worst)
        largest = max(result.worst[name].seconds for name in names)
        relative = max(result.worst[name].fraction for name in names)
        missed = result.misses
        if missed:
            count = len({(point[0], point[1]) for points in missed.values() for point in points})
            x, y, interpolated, simulated = max((point for points in missed.values() for point in points),
                                                key=lambda point: abs(point[2] - point[3]))
            where = (f"{1e3 * (interpolated - simulated):+.2f} ps ({1e3 * simulated:.1f} ps simulated) "
                     f"at {x:.6g} ns, {y:.6g} pF")
            tables = ", ".join(sorted(missed))
        else:
            count, where, tables = 0, "-", "none"
        lines.append(f"| {kit.short_name(cell)} | {related} to {output} | {timing_type} "
                     f"| {len(result.index_1)} x {len(result.index_2)} | {1e3 * largest:.2f} ps "
                     f"| {100 * relative:.2f}% | {tables} | {count} | {where} |")
    lines += ["", "The largest errors are those of the worst group of each arc (worst/), the greatest over its "
              "side states, which the library writes without `when`. The tables that miss are named by side "
              "state (related pin, output, state) or worst/, a test point that misses in several of them is "
              "counted once, and the largest miss is taken over all of them. A disable delay passes through zero "
              "at slow input slews, where only the 0.5 ps bound applies, so its relative error is large there."]
    return "\n".join(lines) + "\n"


# ---- interconnect shift --------------------------------------------------

SHIFT_KINDS = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition")}


def read_tables(path):
    """Entries of a characterised CSV by (cell, output, related, when, sense, timing_type, table, slew, load)."""
    path = Path(path)
    if not path.exists():
        raise LibraryError(f"no characterised tables {path}; run rawcorner characterise first")
    entries = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                key = (row["cell"], row["output"], row["related"], row["when"], row["sense"], row["timing_type"],
                       row["table"], float(row["slew_ns"]), float(row["load_pf"]))
                entries[key] = float(row["value_ns"])
            except (KeyError, ValueError):
                raise LibraryError(f"{path}: garbled row {row}") from None
    if not entries:
        raise LibraryError(f"{path}: no entries")
    return entries


def shifts(nominal, scaled):
    """Median and largest change per arc and kind, from two tables on one grid.

    Changes are relative, value / nominal - 1, except on disable arcs, whose
    delays pass through zero: there they are scaled - nominal in ns.
    """
    if set(nominal) != set(scaled):
        raise LibraryError("the two corners' tables differ in their entries")
    changes = defaultdict(list)
    for key, before in nominal.items():
        kind = next(name for name, tables in SHIFT_KINDS.items() if key[6] in tables)
        if key[5] == arcs.DISABLE:
            changes[key[:6] + (kind,)].append(scaled[key] - before)
            continue
        if before <= 0:
            raise LibraryError(f"non-positive nominal entry {key}: {before}")
        changes[key[:6] + (kind,)].append(scaled[key] / before - 1.0)
    return {key: (float(np.median(values)), max(values, key=abs)) for key, values in changes.items()}


def shift_report(nominal_corner, scaled_corners, cells, build, command):
    lines = [
        f"# Interconnect shift at {nominal_corner}",
        "",
        f"Generated by `{command}`. Each figure is the change of a table entry from the nominal "
        "interconnect library to the scaled one, value / nominal - 1, over every entry of the arc's "
        "delay tables (cell_rise, cell_fall) or transition tables, on the same grid. The worst is the "
        "largest magnitude. A three_state_disable arc's delays pass through zero, so its figures are "
        "scaled - nominal in ps, and it has no transition table.",
    ]
    for corner in scaled_corners:
        lines += ["", f"## {corner}", "",
                  "| cell | arc | when | delay median | delay worst | transition median | transition worst |",
                  "|---|---|---|---|---|---|---|"]
        for cell in cells:
            before = read_tables(Path(build) / "char" / nominal_corner / f"{cell}.csv")
            after = read_tables(Path(build) / "char" / corner / f"{cell}.csv")
            found = shifts(before, after)
            arcs_seen = sorted({key[:6] for key in found})
            for arc in arcs_seen:
                name = f"{arc[2]} to {arc[1]}"
                if arc[5] != arcs.COMBINATIONAL:
                    name += f" ({arc[5].replace('three_state_', '')})"
                delay, transition = found[arc + ("delay",)], found.get(arc + ("transition",))
                if arc[5] == arcs.DISABLE:
                    figures = f"| {1e3 * delay[0]:+.2f} ps | {1e3 * delay[1]:+.2f} ps | - | - |"
                else:
                    figures = (f"| {100 * delay[0]:+.2f}% | {100 * delay[1]:+.2f}% "
                               f"| {100 * transition[0]:+.2f}% | {100 * transition[1]:+.2f}% |")
                lines.append(f"| {kit.short_name(cell)} | {name} | {arc[3] or '-'} {figures}")
    return "\n".join(lines) + "\n"
