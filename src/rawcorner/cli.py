# ----------------------------------------------------------------------
# cli.py  The rawcorner command
# ----------------------------------------------------------------------

import argparse
import os
import shlex
import shutil
import sys
import time
from pathlib import Path

from . import kit

NETLIST_CORNERS = kit.LIBRARY_CORNERS


def _cells(names):
    return [kit.full_name(name) for name in names] if names else None


def command_extract(arguments):
    from .classes import check_linearity_row, linearity_misses, read_parts
    from .extract import extract_cells
    from .pending import rows

    cells = _cells(arguments.cells) or list(kit.CELLS)
    pending = rows(Path(arguments.pending).read_text())
    done = extract_cells(cells, Path(arguments.build) / "extract", arguments.jobs)
    misses = {}
    for cell, path in done.items():
        print(f"extract {kit.short_name(cell)}: {path}")
        misses[cell] = linearity_misses(read_parts(path.parent / "parts.csv"))
        for pair, nominal, excess in misses[cell]:
            print(f"  single-class parts of {' '.join(sorted(pair))} differ from its {nominal:.6g} aF "
                  f"by {excess:+.3f} aF")
    check_linearity_row(misses, pending)


def command_wires(arguments):
    from .pending import rows
    from .wires import run_study

    cells = _cells(arguments.cells) or list(kit.CELLS)
    pending = rows(Path(arguments.pending).read_text())
    study = run_study(cells, arguments.build, pending, "rawcorner wires", arguments.command_line)
    for layer, summary in study.summaries.items():
        verdict = "claimed" if layer in study.claimed else "left out (listed)"
        print(f"wires {layer}: {summary.count} pieces, median {100 * summary.median:+.1f}%, "
              f"median |EFD/Magic - 1| {100 * summary.median_abs:.1f}%, {verdict}")
    for path in study.outputs:
        print(f"wrote {path}")
    if arguments.install:
        for name in ("wires.md", "table1.md"):
            target = Path("reports") / name
            target.parent.mkdir(exist_ok=True)
            shutil.copyfile(Path(arguments.build) / "reports" / name, target)
            print(f"installed {target}")


def command_netlists(arguments):
    from .netlists import layer_shares, report, write_corner, write_rc
    from .pending import rows

    cells = _cells(arguments.cells) or list(kit.CELLS)
    pending = rows(Path(arguments.pending).read_text())
    build = Path(arguments.build)
    rc_tables = {}
    for corner in arguments.corner:
        result = write_corner(corner, cells, build, pending)
        for path in result.paths:
            print(f"netlist {corner}: {path}")
        interconnect = result.corner.interconnect
        if interconnect not in rc_tables:
            path, rc_tables[interconnect] = write_rc(interconnect, build, pending)
            print(f"rc {interconnect}: {path}")

    command = "rawcorner netlists --corner " + " ".join(arguments.corner)
    target = build / "reports" / "corners.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(report(rc_tables, layer_shares(cells, build), command))
    print(f"wrote {target}")
    if arguments.install:
        installed = Path("reports") / target.name
        shutil.copyfile(target, installed)
        print(f"installed {installed}")


def grid_size(result):
    if result.index_2 is None:
        bends = "; ".join(f"{name} bends at {', '.join(f'{slew:.6g}' for slew in slews) or 'no slew'} ns"
                          for name, slews in sorted((result.bends or {}).items()))
        return f"{len(result.index_1)} points" + (f" ({bends})" if bends else "")
    return f"{len(result.index_1)} x {len(result.index_2)}"


def command_grids(arguments):
    from .library import CORNER_CELLS, check_grids, grid_report, refine_grids

    device = next(name for name, conditions in kit.DEVICE_CORNERS.items()
                  if conditions["process"] == arguments.process)
    cells = _cells(arguments.cells) or list(CORNER_CELLS[device])
    command = "rawcorner grids --process " + arguments.process
    if arguments.cells:
        command += " --cells " + " ".join(arguments.cells)
    if arguments.timing_types:
        command += " --timing-types " + " ".join(arguments.timing_types)
    if arguments.constraint_rounds != 3:
        command += f" --constraint-rounds {arguments.constraint_rounds}"
    # a check of some cells reports beside the whole process's report, not over it
    report = f"grids_{arguments.process}" + "".join(f"_{kit.short_name(cell)}" for cell in arguments.cells or [])
    if arguments.check:
        command += " --check"
        checked = check_grids(arguments.process, cells, arguments.build, arguments.jobs)
        target = Path(arguments.build) / "reports" / f"{report}.md"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(grid_report(arguments.process, checked, command))
        for key, result in checked:
            status = "misses " + ", ".join(sorted(result.misses)) if result.misses else "meets the limit"
            print(f"grid {' '.join(key)}: {grid_size(result)}, {status}")
        print(f"wrote {target}")
        if arguments.install:
            installed = Path("reports") / target.name
            shutil.copyfile(target, installed)
            print(f"installed {installed}")
        return
    refined = refine_grids(arguments.process, cells, arguments.build, arguments.jobs, command, arguments.timing_types,
                           arguments.constraint_rounds)
    target = Path(arguments.build) / "reports" / f"{report}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(grid_report(arguments.process, refined, command, refined=True,
                                  constraint_rounds=arguments.constraint_rounds))
    print(f"wrote {target}")
    if arguments.install:
        installed = Path("reports") / target.name
        shutil.copyfile(target, installed)
        print(f"installed {installed}")
    for key, result in refined:
        status = "misses " + ", ".join(sorted(result.misses)) if result.misses else "meets the limit"
        print(f"grid {' '.join(key)}: {grid_size(result)} after {result.rounds_run} rounds, {status}")
        for name, points in sorted(result.misses.items()):
            largest = max(points, key=lambda point: abs(point[2] - point[3]))
            print(f"  {name}: {len(points)} test points miss, the largest by "
                  f"{1e3 * (largest[2] - largest[3]):+.2f} ps ({1e3 * largest[3]:.1f} ps simulated) "
                  f"at {largest[0]:.6g} ns, {largest[1]:.6g} pF")


def command_characterise(arguments):
    from .library import CORNER_CELLS, build_corner

    for corner in arguments.corner:
        cells = _cells(arguments.cells) or list(CORNER_CELLS.get(corner, ()))
        if not cells:
            raise SystemExit(f"rawcorner: no cells are built at corner {corner}")
        started = time.monotonic()
        leave_out = _cells(arguments.leave_out) or []
        command = f"rawcorner characterise --corner {corner}"
        if leave_out:
            command += " --leave-out " + " ".join(kit.short_name(cell) for cell in leave_out)
        path, errors, kept, usage, self_loads = build_corner(corner, cells, arguments.build, arguments.jobs,
                                                             command, leave_out=leave_out)
        for (cell, output), load in sorted(self_loads.items()):
            print(f"capacitance of {kit.short_name(cell)} {output} at {corner}, driver off: {load * 1e15:.4f} fF")
        for error in errors:
            verdict = "kept" if error.cell in kept else "left out"
            print(f"kit median {kit.short_name(error.cell)} at {corner}: {100 * error.median:.2f}% ({verdict})")
        for cell, figures in usage.items():
            simulated = figures["points"] if not figures["cached"] else None
            per_point = f", {figures['cpu_seconds'] / simulated:.2f} s a point" if simulated else ""
            print(f"ngspice {kit.short_name(cell)} at {corner}: {figures['points']} points in {figures['decks']} "
                  f"decks ({figures['cached']} from the cache), {figures['cpu_seconds']:.0f} s CPU{per_point}")
            searches = figures.get("searches")
            if searches:
                print(f"ngspice {kit.short_name(cell)} at {corner}: {searches['searches']} searches, "
                      f"{searches['probes']} probes ({searches['cached']} searches from the cache), "
                      f"{searches['cpu_seconds']:.0f} s CPU")
                for table, slew in searches.get("at_floor", []):
                    print(f"{kit.short_name(cell)} {table} at a CLK slew of {slew:.4g} ns: the flop captures at the "
                          f"ramp time, which is written")
        total = sum(figures["cpu_seconds"] + figures.get("searches", {}).get("cpu_seconds", 0.0)
                    for figures in usage.values())
        written = path if path is not None else "no cell kept by the kit-median rule, no library written"
        print(f"library {corner}: {written} in {time.monotonic() - started:.0f} s wall, {total:.0f} s ngspice CPU")
        if arguments.install:
            if path is not None:
                target = Path("lib") / path.name
                target.parent.mkdir(exist_ok=True)
                shutil.copyfile(path, target)
                print(f"installed {target}")
            else:
                stale = Path("lib") / f"rawcorner_sky130_fd_sc_hd__{corner}.lib"
                if stale.exists():
                    stale.unlink()
                    print(f"removed {stale}")
            report = Path(arguments.build) / "reports" / f"kit_median_{corner}.md"
            if report.exists():
                installed = Path("reports") / report.name
                shutil.copyfile(report, installed)
                print(f"installed {installed}")


def command_shifts(arguments):
    from .library import CORNER_CELLS, shift_report

    cells = _cells(arguments.cells) or list(CORNER_CELLS[arguments.nominal])
    command = f"rawcorner shifts --nominal {arguments.nominal} --corner {' '.join(arguments.corner)}"
    text = shift_report(arguments.nominal, arguments.corner, cells, arguments.build, command)
    target = Path(arguments.build) / "reports" / f"shifts_{arguments.nominal}.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    if arguments.install:
        installed = Path("reports") / target.name
        shutil.copyfile(target, installed)
        print(f"installed {installed}")


def command_pending(arguments):
    from .pending import gate_rows, rows

    text = Path(arguments.file).read_text()
    listed = rows(text)
    print(f"pending: {len(listed)} rows in {arguments.file}")
    for key, reason in listed:
        print(f"  {key}  {reason}")
    offending = gate_rows(text)
    if offending:
        raise ValueError("an accuracy gate stands on the pending list: " + ", ".join(offending))


def command_zcheck(arguments):
    from .checks.zcheck import run

    command = "rawcorner " + (f"--build {arguments.build} " if arguments.build != "build" else "")
    command += f"zcheck --report {arguments.report} --config {arguments.config}"
    result = run(arguments.report, arguments.config, arguments.build, arguments.jobs, command)
    for row in result.failed:
        print(f"zcheck {row.corner} {row.cell} {row.group} {row.table} {row.point}: {row.reason}")
    print(f"zcheck: {len(result.checked)} points simulated, {len(result.failed)} rows failed")
    print(f"wrote {result.path}")
    if not result.passed:
        raise RuntimeError(f"the Z check fails; see {result.path}")
    if arguments.install:
        installed = Path("reports") / result.path.name
        shutil.copyfile(result.path, installed)
        print(f"installed {installed}")


def command_heldout(arguments):
    from .checks.heldout import run

    command = "rawcorner " + (f"--build {arguments.build} " if arguments.build != "build" else "")
    command += f"heldout --config {arguments.config}"
    if arguments.library or arguments.corner:
        command += f" --library {arguments.library} --corner {arguments.corner}"
    result = run(arguments.config, arguments.build, arguments.jobs, command, arguments.library, arguments.corner)
    for row in result.failed:
        print(f"heldout {row.label}: {row.reason}")
    print(f"heldout: {len(result.checked)} tables searched, {result.searches} searches of {result.probes} probes, "
          f"{len(result.failed)} rows failed")
    print(f"heldout: CPU {result.cpu:.1f} s, wall {result.wall:.1f} s")
    print(f"wrote {result.path}")
    if not result.passed:
        raise RuntimeError(f"the held-out check fails; see {result.path}")
    if arguments.install:
        installed = Path("reports") / result.path.name
        shutil.copyfile(result.path, installed)
        print(f"installed {installed}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rawcorner", description=__doc__)
    parser.add_argument("--build", default="build", help="build folder (default: build)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="worker processes (default: the cores this process may run on)")
    commands = parser.add_subparsers(dest="command", required=True)

    extract = commands.add_parser("extract", help="stage 1: Magic extraction and class split")
    extract.add_argument("--cells", nargs="+")
    extract.add_argument("--pending", default="signoff/pending", help="pending list naming listed misses")
    extract.set_defaults(run=command_extract)

    study = commands.add_parser("wires", help="stage 2: EFD against Magic on every wire piece")
    study.add_argument("--cells", nargs="+")
    study.add_argument("--pending", default="signoff/pending", help="pending list naming left-out layers")
    study.add_argument("--install", action="store_true", help="copy the reports into reports/")
    study.set_defaults(run=command_wires)

    netlists = commands.add_parser("netlists", help="stage 3: corner netlists")
    netlists.add_argument("--corner", nargs="+", default=list(NETLIST_CORNERS))
    netlists.add_argument("--cells", nargs="+")
    netlists.add_argument("--pending", default="signoff/pending", help="pending list naming left-out layers")
    netlists.add_argument("--install", action="store_true", help="copy the RC and share report into reports/")
    netlists.set_defaults(run=command_netlists)

    refine = commands.add_parser("grids", help="refine and freeze index grids")
    refine.add_argument("--process", default="tt", choices=["tt", "ss", "ff"])
    refine.add_argument("--cells", nargs="+")
    refine.add_argument("--timing-types", nargs="+", help="refine only the arcs of these timing types")
    refine.add_argument("--constraint-rounds", type=int, default=3,
                        help="rounds of point insertion of the constraint and pulse-width grids (default 3)")
    refine.add_argument("--check", action="store_true",
                        help="check the frozen grids by the miss rule and write a report; change nothing")
    refine.add_argument("--install", action="store_true", help="copy the grid report into reports/")
    refine.set_defaults(run=command_grids)

    characterise = commands.add_parser("characterise", help="stage 4: Liberty by ngspice")
    characterise.add_argument("--corner", nargs="+", default=["tt_025C_1v80"])
    characterise.add_argument("--cells", nargs="+")
    characterise.add_argument("--leave-out", nargs="+",
                              help="cells characterised and compared with the kit, but not written")
    characterise.add_argument("--install", action="store_true", help="copy the library into lib/")
    characterise.set_defaults(run=command_characterise)

    shift = commands.add_parser("shifts", help="table change from nominal to scaled interconnect")
    shift.add_argument("--nominal", default="tt_025C_1v80")
    shift.add_argument("--corner", nargs="+", default=["tt_025C_1v80_cmax", "tt_025C_1v80_cmin"])
    shift.add_argument("--cells", nargs="+")
    shift.add_argument("--install", action="store_true", help="copy the report into reports/")
    shift.set_defaults(run=command_shifts)

    pending = commands.add_parser("pending", help="print the pending list; fail on a gate row")
    pending.add_argument("--file", default="signoff/pending")
    pending.set_defaults(run=command_pending)

    zcheck = commands.add_parser("zcheck", help="three-state output tables against ngspice at their loads")
    zcheck.add_argument("--report", default="build/signoff/rawcorner/report.json", help="signoff's report")
    zcheck.add_argument("--config", default="signoff/rawcorner.toml", help="signoff configuration")
    zcheck.add_argument("--install", action="store_true", help="copy the report into reports/")
    zcheck.set_defaults(run=command_zcheck)

    heldout = commands.add_parser("heldout", help="setup and hold at off-grid points against direct searches")
    heldout.add_argument("--config", default="signoff/rawcorner.toml", help="signoff configuration")
    heldout.add_argument("--library", help="check this library alone, at --corner")
    heldout.add_argument("--corner", help="library corner of --library")
    heldout.add_argument("--install", action="store_true", help="copy the report into reports/")
    heldout.set_defaults(run=command_heldout)

    arguments = parser.parse_args(argv)
    arguments.command_line = shlex.join(["rawcorner", *(sys.argv[1:] if argv is None else argv)])
    try:
        arguments.run(arguments)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"rawcorner: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
