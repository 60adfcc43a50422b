# ----------------------------------------------------------------------
# library.py  One corner's library from characterised arcs
# ----------------------------------------------------------------------

import csv
import sys
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import arcs, characterise, constraints, grids, kit, liberty, reference, scaling, shipped

ALL_CELLS = ("sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__a2bb2o_1", "sky130_fd_sc_hd__mux2i_2",
             "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__ebufn_4", "sky130_fd_sc_hd__sdfxtp_1")
CORNER_CELLS = {corner: ALL_CELLS for corner in kit.LIBRARY_CORNERS}


class LibraryError(RuntimeError):
    pass


def library_path(folder, corner_name):
    return Path(folder) / f"rawcorner_sky130_fd_sc_hd__{corner_name}.lib"


def grid_file(process):
    return Path("grids") / f"{process}.toml"


def load_grid(process, shipped_cells=None, device=None):
    """The frozen grid of a process; given the device corner's kit cells, a grid of another corner is refused."""
    path = grid_file(process)
    if not path.exists():
        raise LibraryError(f"no frozen grid {path}; run rawcorner grids --process {process}")
    frozen = grids.read_grid_toml(path)
    if shipped_cells is not None:
        try:
            check_grid_corner(frozen, shipped_cells, device)
        except LibraryError as error:
            raise LibraryError(f"{path}: {error}") from None
    return {key: (entry["index_1"], entry["index_2"]) for key, entry in frozen.items()}


def kit_transition_ratio(device, cells):
    """Median over every transition entry of the cells' kit tables at a device corner, over tt's.

    Each of the corner's tables is interpolated at the tt table's index
    points that lie within its own range; returns (ratio, entries).
    """
    _, tt_cells = shipped.read("tt_025C_1v80", list(cells))
    _, corner_cells = shipped.read(device, list(cells))
    ratios = []
    for cell in cells:
        tt_cell, corner_cell = tt_cells[cell], corner_cells[cell]
        for output in tt_cell.outputs:
            for related in tt_cell.inputs:
                try:
                    tt_groups = shipped.timing_groups(tt_cell, output, related)
                    corner_groups = shipped.timing_groups(corner_cell, output, related)
                except shipped.LibertyError:
                    continue
                for when in set(tt_groups) & set(corner_groups):
                    for name in ("rise_transition", "fall_transition"):
                        if name not in tt_groups[when] or name not in corner_groups[when]:
                            continue
                        index_1, index_2, values = tt_groups[when][name]
                        axis_1, axis_2, table = corner_groups[when][name]
                        axis_1, axis_2 = [float(value) for value in axis_1], [float(value) for value in axis_2]
                        values, table = np.asarray(values, dtype=float), np.asarray(table, dtype=float)
                        if values.ndim != 2:
                            continue
                        ratios += [
                            grids.interpolate(axis_1, axis_2, table, float(slew), float(load)) / values[row][column]
                            for row, slew in enumerate(index_1) for column, load in enumerate(index_2)
                            if float(slew) <= axis_1[-1] and axis_2[0] <= float(load) <= axis_2[-1]]
    if not ratios:
        raise LibraryError(f"no transition entry of the kit at {device} to compare with tt")
    return float(np.median(ratios)), len(ratios)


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

        # a clock arc is written as its worst group only, as the kit writes it
        if timing_type != arcs.RISING_EDGE and any(result.arc.side for result in group):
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


def cell_model(plan, results, vdd, max_transition, self_loads=None, sequential=None):
    """self_loads gives each three-state output's own capacitance in farads.

    sequential, for a flop, holds its constraint models and the charges of
    its inputs, which no delay arc drives.
    """
    cell = plan.cell
    self_loads = self_loads or {}
    pg_pins = cell.group.get_groups("pg_pin")
    pins = []
    flop = cell.flip_flop
    if (flop is None) != (sequential is None):
        raise LibraryError(f"{cell.name}: constraint tables and an ff group come together")
    for name in cell.inputs:
        if sequential is not None:
            if name not in sequential.charges:
                raise LibraryError(f"{cell.name} input {name} has no charge")
            rises, falls = sequential.charges[name]
            rise, fall = pin_capacitance(rises, vdd), pin_capacitance(falls, vdd)
            pins.append(liberty.PinModel(
                name, "input", rise_capacitance=rise, fall_capacitance=fall, clock=name == flop.clocked_on,
                constraints=[model for model in sequential.models if model.pin == name]))
            continue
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
    flop_model = None if flop is None else liberty.FlipFlopModel(flop.variables, flop.clocked_on, flop.next_state)
    return liberty.CellModel(cell.name, cell.area, pg_pins, pins, flop_model)


# ---- flops -------------------------------------------------------------

@dataclass
class Sequential:
    models: list               # liberty.ConstraintModel, each with its pin
    charges: dict              # pin -> ([rise], [fall]) in coulombs
    usage: dict
    at_floor: list             # (table name, clock slew in ns) where a pulse passed at its ramp time


def constraint_keys(plan):
    """Grid keys of a flop's constraint tables: setup and hold of each data input, and CLK's pulse width."""
    cell, flop = plan.cell, plan.cell.flip_flop
    data = [pin for pin in cell.inputs if pin != flop.clocked_on and pin in arcs.Function(flop.next_state).pins]
    keys = [(cell.name, flop.clocked_on, pin, timing_type)
            for pin in data for timing_type in (constraints.SETUP, constraints.HOLD)]
    return keys + [(cell.name, flop.clocked_on, flop.clocked_on, constraints.PULSE)]


def key_searches(key):
    """Each table of a constraint key with its searches, whose greatest value is written."""
    cell, _, pin, timing_type = key
    tables = {}
    for rising in (True, False):
        table = constraints.RISE if rising else constraints.FALL
        tables[table] = (constraints.pulse_searches(cell, rising) if timing_type == constraints.PULSE
                         else constraints.data_searches(cell, pin, timing_type, rising))
    return tables


def search_points(index_1, index_2):
    """Points in seconds, row by row; a pulse width has no second slew."""
    if index_2 is None:
        return [(slew * 1e-9, None) for slew in index_1]
    return [(clock * 1e-9, data * 1e-9) for clock in index_1 for data in index_2]


def search_load(grid, plan):
    """Q's load for every search: the first load of its clock arcs' grid, in farads."""
    keys = {arc.grid_key for arc in plan.arcs if arc.timing_type == arcs.RISING_EDGE}
    if len(keys) != 1 or next(iter(keys)) not in grid:
        raise LibraryError(f"{plan.cell.name}: no clock-arc grid to take the search load from")
    return grid[next(iter(keys))][1][0] * 1e-12


def constraint_jobs(plan, key, index_1, index_2, corner, build, load, known=None, bend=False):
    """(table, job) of each table of one key over its grid; known maps a state's label to values found.

    With bend, a pulse width's table also gets the slew where it meets its
    ramp time as a point of its own.
    """
    points = search_points(index_1, index_2)
    largest = max(index_1 + ([] if index_2 is None else index_2)) * 1e-9
    return [(table, constraints.TableJob(
        searches=searches, corner=corner, netlist=str(plan.netlist.resolve()), ports=list(plan.ports),
        load=load, points=points, run_root=str(Path(build, "runs").resolve()),
        cache_dir=str(Path(build, "cache").resolve()), largest_slew=largest,
        known={search.label: dict((known or {}).get(search.label, {})) for search in searches},
        bend=bend and key[3] == constraints.PULSE))
        for table, searches in key_searches(key).items()]


def constraint_tables(jobs, results, points):
    """Each table's values in ns, point by point, the own index_1 (ns) of each table with a bend, and
    (table, clock slew in ns) where a pulse's ramp time is written."""
    tables, indices, at_floor = {}, {}, []
    for (table, _), result in zip(jobs, results):
        own = sorted(set(points) | set(result.bends), key=lambda point: point[0]) if result.bends else points
        tables[table] = np.array([result.values[point] for point in own]) * 1e9
        if result.bends:
            indices[table] = [round(point[0] * 1e9, constraints.BEND_DIGITS + 2) for point in own]
        at_floor += [(table, point[0] * 1e9) for point in result.at_floor]
    return tables, indices, sorted(at_floor)


def build_sequential(plan, corner, grid, build, workers):
    """Constraint models and input charges of a flop on the frozen grid."""
    load = search_load(grid, plan)
    entries, usage, floors = [], {"searches": 0, "probes": 0, "cpu_seconds": 0.0, "cached": 0}, []
    for key in constraint_keys(plan):
        if key not in grid:
            raise LibraryError(f"no frozen grid for {' '.join(key)}")
        index_1, index_2 = grid[key]
        entries.append((key, index_1, index_2, constraint_jobs(plan, key, index_1, index_2, corner, build, load,
                                                               bend=True)))
    flat = [job for *_, jobs in entries for _, job in jobs]
    results = iter(constraints.run_tables(flat, workers or characterise.workers_available()))

    models = []
    for key, index_1, index_2, jobs in entries:
        found = [next(results) for _ in jobs]
        for result in found:
            usage["searches"] += 1
            usage["probes"] += result.probes
            usage["cpu_seconds"] += result.cpu_seconds
            usage["cached"] += result.cached
        tables, indices, at_floor = constraint_tables(jobs, found, search_points(index_1, index_2))
        if index_2 is not None:
            tables = {name: values.reshape(len(index_1), len(index_2)) for name, values in tables.items()}
        models.append(liberty.ConstraintModel(key[2], key[1], key[3], list(index_1),
                                              None if index_2 is None else list(index_2), tables, indices))
        floors += [(f"{key[2]} {key[3]} {table}", slew) for table, slew in at_floor]
    charges = characterise.input_charges(plan, plan.cell.inputs, corner, build, load)
    return Sequential(models, charges, usage, floors)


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


def write_constraints(path, models):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pin", "related", "timing_type", "table", "related_slew_ns", "pin_slew_ns", "value_ns"])
        for model in models:
            for name, table in model.tables.items():
                values = np.atleast_1d(np.asarray(table, dtype=float))
                for row, related_slew in enumerate(model.index_of(name)):
                    if model.index_2 is None:
                        writer.writerow([model.pin, model.related, model.timing_type, name, related_slew, "",
                                         f"{values[row]:.7f}"])
                        continue
                    for column, pin_slew in enumerate(model.index_2):
                        writer.writerow([model.pin, model.related, model.timing_type, name, related_slew, pin_slew,
                                         f"{values[row][column]:.7f}"])


def constraint_comparison(shipped_cell, models):
    """(pin, timing type, table, entries, median and largest difference in ps) against the kit's tables.

    Each of the project's tables is interpolated at the kit's index points.
    """
    rows = []
    for model in models:
        kit_tables = shipped.constraint_tables(shipped_cell, model.pin, model.timing_type, model.related)
        for name in liberty.CONSTRAINT_TABLES:
            kit_index_1, kit_index_2, kit_values = kit_tables[name]
            differences = []
            for row, related_slew in enumerate(kit_index_1):
                if model.index_2 is None:
                    ours = grids.interpolate_1d(model.index_of(name), model.tables[name], related_slew)
                    differences.append(ours - kit_values[row])
                    continue
                for column, pin_slew in enumerate(kit_index_2):
                    ours = grids.interpolate(model.index_1, model.index_2, model.tables[name], related_slew, pin_slew)
                    differences.append(ours - kit_values[row][column])
            differences = 1e3 * np.array(differences)
            rows.append((model.pin, model.timing_type, name, len(differences), float(np.median(differences)),
                         float(differences[np.argmax(np.abs(differences))])))
    return rows


ALL_ROW = "all cells"


def judged_by_kit(corner):
    """Whether a corner is one that the kit ships a table of, whose cells the kit-median rule judges."""
    return corner.interconnect == "nominal" and not corner.extrapolated


def kept_cells(errors):
    """Cells whose own kit median is within the limit, in the order given; the rule is fixed before any run."""
    return [error.cell for error in errors if error.passes]


def read_kit_offset(path):
    """(cell medians in %, the median over every entry in %) from a kit report's table."""
    path = Path(path)
    if not path.exists():
        raise LibraryError(f"no kit report {path}; run rawcorner characterise --corner at the device corner "
                           "with --install first")
    medians, every = {}, None
    for line in path.read_text().splitlines():
        fields = [field.strip() for field in line.strip().strip("|").split("|")]
        if not line.startswith("| ") or len(fields) != 5 or fields[0] in ("cell", "pin"):
            continue
        try:
            median = float(fields[2])
        except ValueError:
            raise LibraryError(f"{path}: garbled row {line!r}") from None
        if fields[0] == ALL_ROW:
            every = median
        else:
            medians[kit.full_name(fields[0])] = median
    if every is None or not medians:
        raise LibraryError(f"{path}: no kit median table with its {ALL_ROW} row")
    return medians, every


def kit_offset_note(device, report):
    """What a scaled library's comment says of its device corner's offset from the kit."""
    medians, every = read_kit_offset(report)
    cells = ", ".join(f"{kit.short_name(cell)} {median:.2f}%" for cell, median in medians.items())
    return (f"kit offset of the device corner {device}, measured on its nominal netlists: median "
            f"|table / kit - 1| {every:.2f}% over every entry of the six cells ({cells}; {report})")


def extrapolated_note(corner):
    hottest = kit.DEVICE_CORNERS[corner.device]["temp"]
    return (f"extrapolated: devices at {corner.temp:g} C, beyond the {hottest:g} C of the hottest table that the "
            f"kit ships, on the header of {corner.device} with its own temperature; no kit table exists at these "
            "conditions to compare with")


def kit_report(path, corner, command, errors, kept, constraint_rows=None, leave_out=()):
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
    every = np.concatenate([error.errors for error in errors])
    lines.append(f"| {ALL_ROW} | {len(every)} | {100 * float(np.median(every)):.2f} | "
                 f"{100 * float(every.max()):.1f} | - |")
    if leave_out:
        names = " and ".join(kit.short_name(cell) for cell in leave_out)
        lines += ["", f"{names} {'is' if len(leave_out) == 1 else 'are'} compared here but left out of the "
                  "library whatever the median, because another gate is not met at this corner (signoff/pending)."]
    skipped = [f"{kit.short_name(error.cell)} {error.skipped}" for error in errors if error.skipped]
    if skipped:
        lines += ["", "Kit entries at or below zero have no relative error and are counted here, not compared "
                  f"(entries left out: {', '.join(skipped)})."]
    for cell, rows in (constraint_rows or {}).items():
        lines += [
            "",
            f"The constraint tables of {kit.short_name(cell)} are compared with the kit's as differences, ours less "
            "the kit's, in ps at the kit's index points. They do not enter the median, which takes the CLK to Q "
            "tables only.",
            "",
            "| pin | timing type | table | entries | median difference (ps) | largest difference (ps) |",
            "|---|---|---|---|---|---|",
        ]
        lines += [f"| {pin} | {timing_type} | {name} | {entries} | {median:+.1f} | {largest:+.1f} |"
                  for pin, timing_type, name, entries, median, largest in rows]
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


def build_corner(corner_name, cells, build, workers=None, command=None, reports="reports", leave_out=()):
    """One corner's library in build/lib; reports holds the committed kit report that a scaled corner quotes.

    Cells in leave_out are characterised and compared with the kit, but
    neither searched nor written, because a gate of theirs is not met at
    this corner (the pending list gives the reason).
    """
    corner = kit.library_corner(corner_name)
    unknown = sorted(set(leave_out) - set(cells))
    if unknown:
        raise LibraryError(f"cells to leave out are not characterised: {', '.join(unknown)}")
    build = Path(build)
    command = command or f"rawcorner characterise --corner {corner_name}"
    shipped_library, shipped_cells = shipped.read(corner.device, list(cells))
    max_transition = float(shipped_library["default_max_transition"])
    grid = load_grid(corner.grid_name, shipped_cells, corner.device)
    offset = None
    if corner.interconnect != "nominal":
        offset = kit_offset_note(corner.device, Path(reports) / f"kit_median_{corner.device}.md")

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
    if judged_by_kit(corner):
        errors = [
            reference.cell_error(shipped_cells[cell], default_tables(by_cell[cell]),
                                 {output: load / 1e-12 for (owner, output), load in self_loads.items() if owner == cell})
            for cell in cells
        ]
        kept = kept_cells(errors)
    kept = [cell for cell in kept if cell not in leave_out]

    sequential = {}
    for plan in plans:
        if plan.cell.name in kept and plan.cell.flip_flop is not None:
            sequential[plan.cell.name] = build_sequential(plan, corner, grid, build, workers)
            usage[plan.cell.name]["searches"] = {**sequential[plan.cell.name].usage,
                                                 "at_floor": sequential[plan.cell.name].at_floor}
    if errors:
        compared = {cell: constraint_comparison(shipped_cells[cell], found.models)
                    for cell, found in sequential.items()}
        kit_report(build / "reports" / f"kit_median_{corner.name}.md", corner, command, errors, kept, compared,
                   leave_out)

    models = [cell_model(plan, by_cell[plan.cell.name], corner.vdd, max_transition, self_loads,
                         sequential.get(plan.cell.name))
              for plan in plans if plan.cell.name in kept]
    for cell in cells:
        write_tables(build / "char" / corner.name / f"{cell}.csv", by_cell[cell])
    for cell, found in sequential.items():
        write_constraints(build / "char" / corner.name / f"{cell}.constraints.csv", found.models)

    # a corner whose every cell misses the kit median has no library
    path = library_path(build / "lib", corner.name)
    if not models:
        path.unlink(missing_ok=True)
        return None, errors, kept, usage, self_loads
    notes = []
    if corner.extrapolated:
        notes.append(extrapolated_note(corner))
    if corner.interconnect != "nominal":
        notes += [interconnect_note(plans[0].netlist), offset]
    liberty.write(path, shipped_library, corner, library_comment(command, models, "; ".join(notes)), models)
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


def kit_axes(shipped_cell, key, self_capacitance=None):
    """The kit's indices that a grid key's refinement starts from, in ns and pF; None for a pulse's second axis.

    Both senses of a pin share them. A three-state output's load axis is
    the kit's external loads plus the project's own capacitance (pF).
    """
    if timing_type_of(key) in liberty.CONSTRAINT_TYPES:
        _, related, pin, timing_type = key
        index_1, index_2, _ = shipped.constraint_tables(shipped_cell, pin, timing_type, related)["rise_constraint"]
        index_1 = [float(value) for value in index_1]
        return index_1, None if timing_type == constraints.PULSE else [float(value) for value in index_2]
    _, related, output = key[:3]
    kit_tables = next(iter(shipped.timing_groups(shipped_cell, output, related).values()))
    index_1, index_2, _ = kit_tables["cell_rise"]
    index_1, index_2 = [float(value) for value in index_1], [float(value) for value in index_2]
    if self_capacitance is not None:
        index_2 = own_load_axis(shipped_cell, output, index_2, self_capacitance)
    return index_1, index_2


GRID_SLACK = 1e-6   # relative; the grid file prints seven significant digits


def check_grid_corner(frozen, shipped_cells, device):
    """Refuse a frozen grid that does not hold its device corner's shipped indices on every axis.

    frozen is read_grid_toml's mapping; shipped_cells are the device
    corner's kit cells by name. Refinement only inserts points, so every
    kit index of the corner lies on the grid that was refined from it.
    """
    for key, entry in frozen.items():
        if key[0] not in shipped_cells:
            continue
        start = kit_axes(shipped_cells[key[0]], key, entry.get("self_capacitance"))
        for name, kit_axis, axis in (("index_1", start[0], entry["index_1"]), ("index_2", start[1], entry["index_2"])):
            if kit_axis is None:
                continue
            missing = [value for value in kit_axis
                       if not any(abs(value - point) <= GRID_SLACK * max(abs(value), 1e-12) for point in axis)]
            if missing:
                raise LibraryError(f"the grid of {' '.join(key)} does not start from the {device} kit's {name}: "
                                   f"{', '.join(f'{value:g}' for value in missing)} missing")


def refine_arc(plan, key, corner, build, self_load, run, axes=None, rounds=3):
    """Refined grid of one pin pair from the kit's indices, every side state at each point.

    self_load is a three-state output's own capacitance in farads, or None;
    run takes a list of jobs and returns their run_job results in order.
    axes, given as (index_1, index_2) in ns and pF, replaces the kit's
    indices; with rounds=0 the grid is only checked.
    """
    states = [arc for arc in plan.arcs if arc.grid_key == key]

    if axes is None:
        index_1, index_2 = kit_axes(plan.cell, key, None if self_load is None else self_load / 1e-12)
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


def kit_search_load(plan):
    """Q's load for searches while grids are refined: the kit's first load, which refinement keeps (farads)."""
    arc = next(arc for arc in plan.arcs if arc.timing_type == arcs.RISING_EDGE)
    tables = next(iter(shipped.timing_groups(plan.cell, arc.output, arc.related).values()))
    return float(tables["cell_rise"][1][0]) * 1e-12


def refine_constraint(plan, key, corner, build, load, run, axes=None, rounds=3):
    """Refined grid of one constraint key from the kit's indices, by the 2.5 ps rule.

    run takes a list of constraints.TableJob and returns their results in
    order. A pulse width's single axis is refined with a one-point second
    axis, which the result drops.
    """
    one_axis = key[3] == constraints.PULSE
    if axes is None:
        index_1, index_2 = kit_axes(plan.cell, key)
    else:
        index_1 = [float(value) for value in axes[0]]
        index_2 = None if axes[1] is None else [float(value) for value in axes[1]]
    known = defaultdict(dict)
    largest = max(max(index_1), max(index_2 or [0.0])) * 1e-9

    def simulator(names):
        def simulate(points):
            slews_1 = sorted({x for x, _ in points})
            wanted = [(x * 1e-9, None if one_axis else y * 1e-9) for x, y in points]
            jobs = [(table, job) for table, job in constraint_jobs(
                plan, key, slews_1, None if one_axis else sorted({y for _, y in points}), corner, build, load, known)
                if table in names]
            for _, job in jobs:
                job.points = wanted
                job.largest_slew = largest
            results = run([job for _, job in jobs])
            print(f"grid {' '.join(key[1:])}: {len(points)} points searched in {len(jobs)} tables", file=sys.stderr,
                  flush=True)
            for result in results:
                for label, values in result.states.items():
                    known[label].update(values)
            tables, _, _ = constraint_tables(jobs, results, wanted)
            return tables
        return simulate

    if one_axis:
        return refine_pulse(plan, key, corner, build, load, run, index_1, rounds, simulator)
    return grids.refine(index_1, index_2, simulator(liberty.CONSTRAINT_TABLES), rounds=rounds, rel=0.0,
                        abs_=TABLE_FLOORS["constraint"])


def refine_pulse(plan, key, corner, build, load, run, index_1, rounds, simulator):
    """A pulse width's grid, each table refined with its own bend and the bends left out of the shared grid.

    The bend moves from library to library, so each library finds its own;
    here it is found on the nominal netlist so that the rule judges the
    tables as the libraries write them.
    """
    jobs = constraint_jobs(plan, key, index_1, None, corner, build, load, bend=True)
    bends = {}
    for (table, _), result in zip(jobs, run([job for _, job in jobs])):
        bends[table] = [round(point[0] * 1e9, constraints.BEND_DIGITS) for point in result.bends]

    parts = []
    for table, _ in jobs:
        axis = sorted(set(index_1) | set(bends[table]))
        parts.append(grids.refine(axis, [0.0], simulator([table]), rounds=rounds, rel=0.0,
                                  abs_=TABLE_FLOORS["constraint"]))
    added = {slew for slews in bends.values() for slew in slews}
    shared = sorted({slew for part in parts for slew in part.index_1} - added)
    return grids.RefineResult(
        shared, None, max(part.rounds_run for part in parts),
        {name: points for part in parts for name, points in part.misses.items()},
        {name: worst for part in parts for name, worst in part.worst.items()}, bends=bends)


def timing_type_of(key):
    return key[3] if len(key) > 3 else arcs.COMBINATIONAL


def _refine_all(process, cells, build, workers, frozen=None, timing_types=None, constraint_rounds=3):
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
    searched = {key: plan for plan in plans if plan.cell.flip_flop is not None for key in constraint_keys(plan)}
    keys.update(searched)
    if timing_types:
        keys = {key: plan for key, plan in keys.items() if timing_type_of(key) in timing_types}
        if not keys:
            raise LibraryError(f"no arc of {', '.join(cells)} has timing type {', '.join(timing_types)}")
    if frozen is not None:
        missing = sorted(set(keys) - set(frozen))
        if missing:
            raise LibraryError(f"no frozen grid for {', '.join(' '.join(key) for key in missing)}")

    self_loads = characterise.output_capacitances(plans, corner, build)
    pool = ProcessPoolExecutor(max_workers=workers)
    sessions = ThreadPoolExecutor(max_workers=workers or characterise.workers_available())

    def run(jobs):
        return list(pool.map(characterise.run_job, jobs))

    def search(jobs):
        return list(sessions.map(constraints.run_table, jobs))

    def refine_pin(plan, key):
        if key in searched:
            load = kit_search_load(plan)
            if frozen is None:
                return key, refine_constraint(plan, key, corner, build, load, search, rounds=constraint_rounds)
            axes = (frozen[key]["index_1"], frozen[key]["index_2"])
            return key, refine_constraint(plan, key, corner, build, load, search, axes=axes, rounds=0)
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
        sessions.shutdown()


def refine_grids(process, cells, build, workers=None, command=None, timing_types=None, constraint_rounds=3):
    """Refine every arc's grid, or those of some timing types, on the nominal netlist of the device corner."""
    command = command or f"rawcorner grids --process {process}"
    refined = _refine_all(process, cells, build, workers, timing_types=timing_types,
                          constraint_rounds=constraint_rounds)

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


def grid_report(process, checked, command, refined=False, constraint_rounds=3):
    """Each frozen grid's size, its largest interpolation error and the tables that miss.

    refined says that the grids were refined by the same run, whose last
    check on the final grids the figures are.
    """
    limit = f"{100 * grids.DELAY_REL:g}% or {TABLE_FLOORS['delay'] * 1e3:g} ps"
    how = (f"Every arc's grid was refined from the kit's indices of its device corner, at most three rounds "
           f"({constraint_rounds} for the constraint and pulse-width grids), and frozen in grids/{process}.toml; "
           "its final grid" if refined else f"Every arc's frozen grid in grids/{process}.toml")
    lines = [
        f"# Frozen grids of {process} against the miss rule",
        "",
        f"Generated by `{command}`. {how} was simulated on the "
        "nominal netlist of its device corner at each grid point, at every interval midpoint of each axis on "
        "every grid line of the other, and at every cell centre, each side state apart. A test point misses "
        f"where bilinear interpolation between grid points is off the simulated value by more than {limit}, "
        f"whichever is larger, or by more than {TABLE_FLOORS['constraint'] * 1e3:g} ps in a constraint or "
        "pulse-width table." + ("" if refined else " The grids were not changed."),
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
        size = (f"{len(result.index_1)} points" if result.index_2 is None
                else f"{len(result.index_1)} x {len(result.index_2)}")
        if result.bends:
            size += " and its bend in " + ", ".join(
                f"{name} ({', '.join(f'{slew:.6g}' for slew in slews)} ns)" if slews else f"{name} (none)"
                for name, slews in sorted(result.bends.items()))
        if timing_type in liberty.CONSTRAINT_TYPES:
            where = where.replace(" pF", " ns")
            relative_text = "-"
        else:
            relative_text = f"{100 * relative:.2f}%"
        lines.append(f"| {kit.short_name(cell)} | {related} to {output} | {timing_type} "
                     f"| {size} | {1e3 * largest:.2f} ps | {relative_text} | {tables} | {count} | {where} |")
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


def shift_kind(key):
    return next(name for name, tables in SHIFT_KINDS.items() if key[6] in tables)


def absolute_groups(nominal):
    """(arc, kind) groups whose changes are taken in ns: disable arcs, and any group with a nominal entry at or
    below zero, as buf_8's delay at ff and a 5 ns input."""
    return {key[:6] + (shift_kind(key),) for key, before in nominal.items()
            if key[5] == arcs.DISABLE or before <= 0}


def shifts(nominal, scaled):
    """Median and largest change per arc and kind, from two tables on one grid.

    Changes are relative, value / nominal - 1, except in the absolute groups,
    whose delays pass through zero: there they are scaled - nominal in ns.
    """
    if set(nominal) != set(scaled):
        raise LibraryError("the two corners' tables differ in their entries")
    absolute = absolute_groups(nominal)
    changes = defaultdict(list)
    for key, before in nominal.items():
        group = key[:6] + (shift_kind(key),)
        if group in absolute:
            changes[group].append(scaled[key] - before)
        else:
            changes[group].append(scaled[key] / before - 1.0)
    return {key: (float(np.median(values)), max(values, key=abs)) for key, values in changes.items()}


def shift_report(nominal_corner, scaled_corners, cells, build, command):
    lines = [
        f"# Interconnect shift at {nominal_corner}",
        "",
        f"Generated by `{command}`. Each figure is the change of a table entry from the nominal "
        "interconnect library to the scaled one, value / nominal - 1, over every entry of the arc's "
        "delay tables (cell_rise, cell_fall) or transition tables, on the same grid. The worst is the "
        "largest magnitude. A three_state_disable arc's delays pass through zero, so its figures are "
        "scaled - nominal in ps, and it has no transition table; so are those of an arc whose nominal table "
        "holds an entry at or below zero.",
    ]
    for corner in scaled_corners:
        lines += ["", f"## {corner}", "",
                  "| cell | arc | when | delay median | delay worst | transition median | transition worst |",
                  "|---|---|---|---|---|---|---|"]
        for cell in cells:
            before = read_tables(Path(build) / "char" / nominal_corner / f"{cell}.csv")
            after = read_tables(Path(build) / "char" / corner / f"{cell}.csv")
            found = shifts(before, after)
            absolute = absolute_groups(before)
            arcs_seen = sorted({key[:6] for key in found})
            for arc in arcs_seen:
                name = f"{arc[2]} to {arc[1]}"
                if arc[5] != arcs.COMBINATIONAL:
                    name += f" ({arc[5].replace('three_state_', '')})"
                figures = ""
                for kind in SHIFT_KINDS:
                    group = arc + (kind,)
                    if group not in found:
                        figures += " - | - |"
                    elif group in absolute:
                        figures += f" {1e3 * found[group][0]:+.2f} ps | {1e3 * found[group][1]:+.2f} ps |"
                    else:
                        figures += f" {100 * found[group][0]:+.2f}% | {100 * found[group][1]:+.2f}% |"
                lines.append(f"| {kit.short_name(cell)} | {name} | {arc[3] or '-'} |{figures}")
    return "\n".join(lines) + "\n"
