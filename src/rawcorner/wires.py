# ----------------------------------------------------------------------
# wires.py  Wire study: EFD against Magic on every piece
# ----------------------------------------------------------------------

import csv
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import efd, kit, tech
from .ext import read_ext
from .extract import ExtractError, fresh_folder, run_magic

TEMPLATE = Path(__file__).resolve().parents[2] / "tcl" / "wires.tcl"

# GDS layer and datatype of each layer's drawing and its labels
DRAWING = {"li1": (67, 20), "met1": (68, 20)}
LABEL_DATATYPE = 5

# Magic's sidehalo and fringeshieldhalo are 8 um, so 20 um leaves every piece alone.
SPACING_UM = 20.0
ROW_UM = 400.0
TOP = "rawcorner_wires"

GATE = 0.10
PENDING_PREFIX = "own:layer:"

# the study's verdict per layer, the only source of the layers that stage 3 scales
RESULT_NAME = "layers.toml"
RESULT_FIELDS = ("pieces", "median_abs", "gate", "passes")

# isolated rectangle per layer, width and length in um
CHECK_RECTANGLE = (0.5, 10.0)
CHECK_TOLERANCE = 1e-5


class WireStudyError(RuntimeError):
    pass


@dataclass
class Piece:
    cell: str
    layer: str
    index: int
    polygon: object         # klayout.db.Polygon in database units
    area: float             # um2
    perimeter: float        # um

    @property
    def name(self):
        return f"{self.layer}_{kit.short_name(self.cell)}_{self.index}"


# ---- pieces from the kit's GDS -------------------------------------------

def kit_gds():
    return kit.cell_library() / "gds" / "sky130_fd_sc_hd.gds"


def read_pieces(cells, gds=None):
    """Every connected piece of li1 and met1 in each cell."""
    import klayout.db as db

    gds = Path(gds) if gds else kit_gds()
    if not gds.is_file():
        raise WireStudyError(f"no GDS at {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    unit = layout.dbu

    pieces = []
    for cell in cells:
        source = layout.cell(cell)
        if source is None:
            raise WireStudyError(f"{gds} holds no cell {cell}")
        for layer, (number, datatype) in DRAWING.items():
            index = layout.find_layer(number, datatype)
            if index is None:
                raise WireStudyError(f"{gds} has no layer {number}/{datatype} ({layer})")
            merged = db.Region(source.begin_shapes_rec(index)).merged()
            for count, polygon in enumerate(merged.each()):
                pieces.append(Piece(cell=cell, layer=layer, index=count, polygon=polygon,
                                    area=polygon.area() * unit * unit, perimeter=polygon.perimeter() * unit))
    return pieces


def check_pieces(layer_unit):
    """One isolated rectangle per layer, placed with the pieces."""
    import klayout.db as db

    width, length = (round(value / layer_unit) for value in CHECK_RECTANGLE)
    rectangle = db.Polygon(db.Box(0, 0, length, width))
    return [Piece(cell="check", layer=layer, index=0, polygon=rectangle,
                  area=width * length * layer_unit ** 2, perimeter=2 * (width + length) * layer_unit)
            for layer in DRAWING]


# ---- layout of isolated pieces -------------------------------------------

def inside_point(polygon):
    """A point inside the polygon, for its label."""
    import klayout.db as db

    trapezoid = polygon.decompose_trapezoids()[0]
    points = list(trapezoid.each_point())
    return db.Point(sum(point.x for point in points) // len(points),
                    sum(point.y for point in points) // len(points))


def write_layout(pieces, path, unit=0.001):
    """Shelf placement with SPACING_UM between bounding boxes, one label each."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = unit
    top = layout.create_cell(TOP)
    spacing = round(SPACING_UM / unit)
    row_limit = round(ROW_UM / unit)

    x = y = row_height = 0
    placed = {}
    for piece in pieces:
        box = piece.polygon.bbox()
        if x > 0 and x + box.width() > row_limit:
            x, y, row_height = 0, y + row_height + spacing, 0
        shifted = piece.polygon.transformed(db.Trans(x - box.left, y - box.bottom))
        number, datatype = DRAWING[piece.layer]
        top.shapes(layout.layer(number, datatype)).insert(shifted)
        top.shapes(layout.layer(number, LABEL_DATATYPE)).insert(
            db.Text(piece.name, db.Trans(inside_point(shifted))))
        placed[piece.name] = shifted
        x += box.width() + spacing
        row_height = max(row_height, box.height())

    layout.write(str(path))
    return placed


def extract_layout(layout_path, run_dir):
    fresh_folder(run_dir)
    if not TEMPLATE.is_file():
        raise WireStudyError(f"no Magic script at {TEMPLATE}")
    try:
        run_magic("wire study", run_dir, TEMPLATE, {
            "RAWCORNER_LAYOUT": str(Path(layout_path).resolve()),
            "RAWCORNER_TOP": TOP,
            "RAWCORNER_RUNDIR": str(run_dir),
        })
    except ExtractError as error:
        raise WireStudyError(str(error)) from None
    path = run_dir / f"{TOP}.ext"
    if not path.is_file():
        raise WireStudyError(f"Magic wrote no {path.name} in {run_dir}")
    return read_ext(path)


# ---- comparison ----------------------------------------------------------

def magic_values(pieces, extracted, layer_tech):
    """Magic's capacitance of each piece, after checking its geometry and isolation."""
    if extracted.couplings:
        first = extracted.couplings[0]
        raise WireStudyError(f"pieces are not isolated: {len(extracted.couplings)} coupling capacitors, "
                             f"first {first[0]} to {first[1]}")
    values = {}
    for piece in pieces:
        node = extracted.nodes.get(piece.name)
        if node is None:
            raise WireStudyError(f"Magic extracted no node {piece.name}")
        index = layer_tech.resist_index(tech.WIRE_TYPES[piece.layer])
        area, perimeter = node.areas[index], node.perimeters[index]
        if not (math.isclose(area, piece.area, rel_tol=1e-6) and math.isclose(perimeter, piece.perimeter, rel_tol=1e-6)):
            raise WireStudyError(f"{piece.name}: Magic's area {area:.6g} um2 and perimeter {perimeter:.6g} um "
                                 f"differ from the drawn {piece.area:.6g} and {piece.perimeter:.6g}")
        values[piece.name] = node.capacitance
    return values


def check_rectangles(pieces, values, layer_wires):
    """Magic's value of each isolated rectangle against the tech file's coefficients."""
    for piece in pieces:
        wire = layer_wires[piece.layer]
        expected = wire.areacap * piece.area + wire.perimeter * piece.perimeter
        if not math.isclose(values[piece.name], expected, rel_tol=CHECK_TOLERANCE):
            raise WireStudyError(f"{piece.name}: Magic gives {values[piece.name]:.6g} aF, the tech file's "
                                 f"coefficients {expected:.6g} aF")
    return {piece.layer: (values[piece.name], layer_wires[piece.layer].areacap * piece.area
                          + layer_wires[piece.layer].perimeter * piece.perimeter) for piece in pieces}


def compare(pieces, values, layer_wires):
    rows = []
    for piece in pieces:
        wire = layer_wires[piece.layer]
        width, length = efd.equivalent_rectangle(piece.area, piece.perimeter)
        parts = efd.components(wire.permittivity, width, length, wire.height, wire.thickness)
        magic = values[piece.name]
        rows.append({
            "cell": kit.short_name(piece.cell), "piece": piece.name, "layer": piece.layer,
            "area_um2": piece.area, "perimeter_um": piece.perimeter,
            "width_um": width, "length_um": length,
            "magic_aF": magic, "efd_aF": parts.total, "error": parts.total / magic - 1.0,
            "plate_aF": parts.plate, "fringe_aF": parts.fringe, "terminal_aF": parts.terminal,
            "terminal_fringe_aF": parts.terminal_fringe, "terminal_3d_aF": parts.terminal_3d,
        })
    return rows


@dataclass
class LayerSummary:
    layer: str
    count: int
    median: float           # signed EFD/Magic - 1
    median_abs: float       # the gate figure
    lower_quartile: float
    upper_quartile: float
    worst_piece: str
    worst: float

    @property
    def passes(self):
        return self.median_abs <= GATE


def summarise(rows):
    layers = {}
    for row in rows:
        layers.setdefault(row["layer"], []).append(row)
    summaries = {}
    for layer, members in layers.items():
        errors = np.array([row["error"] for row in members], dtype=float)
        if not np.all(np.isfinite(errors)):
            raise WireStudyError(f"{layer}: an error is not finite")
        worst = max(members, key=lambda row: abs(row["error"]))
        summaries[layer] = LayerSummary(
            layer=layer, count=len(members),
            median=float(np.median(errors)), median_abs=float(np.median(np.abs(errors))),
            lower_quartile=float(np.percentile(errors, 25)), upper_quartile=float(np.percentile(errors, 75)),
            worst_piece=worst["piece"], worst=worst["error"],
        )
    return summaries


# ---- claims against the pending list -------------------------------------

def percent(value):
    return f"{100 * value:.1f}%"


def claims(summaries, pending_rows):
    """Layers the corner scaling may use, and each mismatch with the pending list."""
    listed = {key[len(PENDING_PREFIX):]: reason for key, reason in pending_rows if key.startswith(PENDING_PREFIX)}
    problems = []
    for layer in listed:
        if layer not in summaries:
            problems.append(f"{PENDING_PREFIX}{layer} names a layer the study does not measure")

    claimed = []
    for layer, summary in summaries.items():
        figure = percent(summary.median_abs)
        if summary.passes and layer in listed:
            problems.append(f"layer {layer} meets the gate ({figure}) but {PENDING_PREFIX}{layer} stands; remove the row")
        elif summary.passes:
            claimed.append(layer)
        elif layer not in listed:
            problems.append(f"layer {layer} is claimed but misses the gate: median |EFD/Magic - 1| "
                            f"{figure} over {summary.count} pieces, bound {percent(GATE)}")
        elif not re.search(r"(?<![\d.])" + re.escape(figure), listed[layer]):
            problems.append(f"{PENDING_PREFIX}{layer} does not quote the measured median {figure}")
    return claimed, problems


def claimed_layers(summaries, pending_rows):
    claimed, problems = claims(summaries, pending_rows)
    if problems:
        raise WireStudyError("; ".join(problems))
    return claimed


# ---- result file ---------------------------------------------------------

@dataclass(frozen=True)
class StudyResult:
    layers: dict               # layer: LayerResult
    cells: tuple               # every cell whose pieces the study measured
    command: str               # the whole command line that wrote it


@dataclass(frozen=True)
class LayerResult:
    layer: str
    count: int
    median_abs: float

    @property
    def passes(self):
        return self.median_abs <= GATE


def write_result(summaries, folder, command, cells):
    # JSON strings are TOML basic strings, quotes and backslashes escaped
    lines = ["# Wire study result per layer, read by rawcorner netlists", f"command = {json.dumps(command)}",
             f"cells   = [{', '.join(json.dumps(cell) for cell in cells)}]"]
    for layer in DRAWING:
        summary = summaries[layer]
        lines += ["", f"[{layer}]",
                  f"pieces     = {summary.count}",
                  f"median_abs = {float(summary.median_abs)!r}",
                  f"gate       = {GATE!r}",
                  f"passes     = {'true' if summary.passes else 'false'}"]
    path = Path(folder) / RESULT_NAME
    path.write_text("\n".join(lines) + "\n")
    return path


def read_result(path):
    """Each layer's piece count and gate figure, the cells and the command, after checking the file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise WireStudyError(f"cannot read the wire study result {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise WireStudyError(f"{path}: {error}") from None

    command = data.pop("command", None)
    if not isinstance(command, str) or not command.strip():
        raise WireStudyError(f"{path}: no command that wrote it")
    cells = data.pop("cells", None)
    if (not isinstance(cells, list) or not cells
            or not all(isinstance(cell, str) and cell.strip() for cell in cells)):
        raise WireStudyError(f"{path}: cells must be a non-empty list of the cells the study covered, "
                             f"not {cells!r}")
    if set(data) != set(DRAWING):
        raise WireStudyError(f"{path}: must give exactly the layers {', '.join(DRAWING)}, "
                             f"gives {', '.join(sorted(data)) or 'none'}")

    results = {}
    for layer in DRAWING:
        entry = data[layer]
        if not isinstance(entry, dict) or set(entry) != set(RESULT_FIELDS):
            raise WireStudyError(f"{path}: {layer} must give exactly {', '.join(RESULT_FIELDS)}")
        count, median_abs, gate, passes = (entry[name] for name in RESULT_FIELDS)
        if not isinstance(count, int) or isinstance(count, bool) or count <= 0:
            raise WireStudyError(f"{path}: {layer}.pieces must be a positive whole number, not {count!r}")
        if not isinstance(median_abs, float) or not math.isfinite(median_abs) or median_abs < 0:
            raise WireStudyError(f"{path}: {layer}.median_abs must be a finite number of at least 0, "
                                 f"not {median_abs!r}")
        if gate != GATE:
            raise WireStudyError(f"{path}: {layer}.gate {gate!r} is not the study's gate {GATE!r}")
        result = LayerResult(layer=layer, count=count, median_abs=median_abs)
        if passes is not result.passes:
            raise WireStudyError(f"{path}: {layer}.passes is {passes!r}, but its median {percent(median_abs)} "
                                 f"against the gate {percent(GATE)} gives {result.passes}")
        results[layer] = result
    return StudyResult(layers=results, cells=tuple(cells), command=command)


def uncovered_cells(result):
    """Cells of the mission that a study result did not cover, in the kit's order."""
    return [cell for cell in kit.CELLS if cell not in result.cells]


# ---- outputs -------------------------------------------------------------

def write_csv(rows, folder):
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for layer in DRAWING:
        members = [row for row in rows if row["layer"] == layer]
        path = folder / f"{layer}.csv"
        with path.open("w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=list(members[0]))
            writer.writeheader()
            for row in members:
                writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value
                                 for key, value in row.items()})
        written.append(path)
    return written


def write_histograms(rows, summaries, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for layer, summary in summaries.items():
        errors = [100 * row["error"] for row in rows if row["layer"] == layer]
        figure, axes = plt.subplots(figsize=(6, 3.5))
        # 5% bins that reach every piece, so none falls outside the plot
        low, high = 5 * math.floor(min(errors) / 5), 5 * math.ceil(max(errors) / 5) + 5
        axes.hist(errors, bins=np.arange(low, high + 1, 5), color="0.6", edgecolor="black")
        axes.axvline(100 * summary.median, color="black", linestyle="--", label=f"median {100 * summary.median:+.1f}%")
        axes.set_xlabel("EFD / Magic - 1 (%)")
        axes.set_ylabel("pieces")
        cells = len({row["cell"] for row in rows})
        axes.set_title(f"{layer}: {summary.count} isolated pieces of {cells} cells")
        axes.legend()
        figure.tight_layout()
        path = folder / f"wires_{layer}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written


def report(summaries, rectangles, claimed, command, cells):
    covered = ", ".join(kit.short_name(cell) for cell in cells)
    lines = [
        "# Wire study",
        "",
        f"Generated by `{command}`. The study covers the cells {covered}. Every connected li1 and met1 piece "
        f"of these cells was taken from the kit's GDS, placed alone {SPACING_UM:.0f} um from the next over "
        "bare substrate and extracted by Magic in one run. The EFD model was evaluated on each piece's equivalent rectangle, with "
        "the height, thickness and permittivity that the kit's Magic tech file gives.",
        "",
        "The error of each piece is EFD/Magic - 1. The gate is the median of its magnitude per layer, "
        f"at most {percent(GATE)}. The figures per layer are given in the following table.",
        "",
        "| layer | pieces | median | median of magnitude | lower quartile | upper quartile | worst piece | worst | gate |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for layer, summary in summaries.items():
        verdict = "met" if summary.passes else "missed, left out of the corner scaling"
        lines.append(
            f"| {layer} | {summary.count} | {100 * summary.median:+.1f}% | {percent(summary.median_abs)} "
            f"| {100 * summary.lower_quartile:+.1f}% | {100 * summary.upper_quartile:+.1f}% "
            f"| {summary.worst_piece} | {100 * summary.worst:+.1f}% | {verdict} |")
    lines += [
        "",
        "An isolated rectangle of each layer, 0.5 um by 10 um, was extracted in the same run and compared "
        "with areacap times area plus the perimeter coefficient times perimeter from the tech file, as the "
        "following table shows.",
        "",
        "| layer | Magic (aF) | tech file coefficients (aF) |",
        "|---|---|---|",
    ]
    for layer, (magic, expected) in rectangles.items():
        lines.append(f"| {layer} | {magic:.3f} | {expected:.3f} |")
    lines += ["", "Layers claimed for the corner scaling: " + (", ".join(claimed) if claimed else "none") + "."]
    return "\n".join(lines) + "\n"


# ---- Table I of the reference paper --------------------------------------

# W, T, H, L in nm; field solution and the paper's model in fF, and the
# paper's error in percent; vacuum
PAPER_TABLE_I = (
    ((36, 65, 50, 300), 0.0141, 0.0139, -1.1667),
    ((36, 100, 100, 300), 0.0130, 0.0132, 1.6820),
    ((36, 65, 100, 300), 0.0116, 0.0116, 0.1396),
    ((36, 100, 50, 300), 0.0157, 0.0157, -0.1515),
    ((36, 65, 50, 10000), 0.3454, 0.3489, 1.0225),
)


def table1(command):
    epsilon = efd.EPSILON_0 * 1e-3          # aF/nm
    lines = [
        "# EFD model against Table I of the reference paper",
        "",
        f"Generated by `{command}`. The wires of Table I of \"Improved Electric Field Decomposition "
        "Capacitance Model with 3-D Terminal and Fringe Components in Sub-28nm Interconnect\" were "
        "evaluated with the project's EFD model in vacuum. The paper's field solutions and model values are "
        "given beside the project's, as a comparison only. The figures are given in the following table.",
        "",
        "| W, T, H, L (nm) | field solution (fF) | paper's model (fF) | paper's error | project's model (fF) "
        "| project's error | project against paper's model |",
        "|---|---|---|---|---|---|---|",
    ]
    worst = 0.0
    for (width, thickness, height, length), solution, paper, paper_error in PAPER_TABLE_I:
        value = efd.capacitance(epsilon, width, length, height, thickness) * 1e-3
        error = value / solution - 1.0
        worst = max(worst, abs(error))
        lines.append(f"| {width}, {thickness}, {height}, {length} | {solution:.4f} | {paper:.4f} "
                     f"| {paper_error:+.2f}% | {value:.5f} | {100 * error:+.2f}% | {100 * (value / paper - 1):+.2f}% |")

    parts = efd.components(epsilon, 36, 300, 50, 65)
    lines += [
        "",
        f"The largest magnitude of the project's error is {100 * worst:.2f}%. The paper's errors are "
        "those printed in its table, which were taken before its values were rounded.",
        "",
        "The share of each term of the 36/65/50/300 nm wire is given in the following table.",
        "",
        "| term | aF | share |",
        "|---|---|---|",
    ]
    for name in ("plate", "fringe", "terminal", "terminal_fringe", "terminal_3d"):
        value = getattr(parts, name)
        lines.append(f"| {name.replace('_', ' ')} | {value:.4f} | {100 * value / parts.total:.1f}% |")
    lines.append(f"| total | {parts.total:.4f} | 100.0% |")
    share = (parts.terminal_fringe + parts.terminal_3d) / parts.total
    lines += ["", f"The terminal fringe and the 3-D terminal together take {100 * share:.1f}% of the total."]
    return "\n".join(lines) + "\n"


# ---- study ---------------------------------------------------------------

@dataclass
class Study:
    rows: list
    summaries: dict
    rectangles: dict
    claimed: list
    outputs: list


def run_study(cells, build, pending_rows, command, command_line=None):
    """The study of the cells' pieces; command names the report's maker, command_line goes to the result file."""
    build = Path(build)
    folder = build / "wires"

    # a run that stops early must not leave an earlier verdict for stage 3
    (folder / RESULT_NAME).unlink(missing_ok=True)

    layer_tech = tech.read_tech()
    layer_wires = {layer: layer_tech.wire(layer) for layer in DRAWING}

    pieces = read_pieces(cells)
    checks = check_pieces(0.001)
    folder.mkdir(parents=True, exist_ok=True)
    layout = folder / f"{TOP}.gds"
    write_layout(pieces + checks, layout)
    extracted = extract_layout(layout, folder / "run")

    values = magic_values(pieces + checks, extracted, layer_tech)
    rectangles = check_rectangles(checks, values, layer_wires)
    rows = compare(pieces, values, layer_wires)
    summaries = summarise(rows)

    outputs = write_csv(rows, folder)
    outputs.append(write_result(summaries, folder, command_line or command, cells))
    outputs += write_histograms(rows, summaries, build / "reports")
    claimed, problems = claims(summaries, pending_rows)
    for name, text in (("wires.md", report(summaries, rectangles, claimed, command, cells)),
                       ("table1.md", table1(command))):
        path = build / "reports" / name
        path.write_text(text)
        outputs.append(path)
    if problems:
        raise WireStudyError("; ".join(problems))
    return Study(rows=rows, summaries=summaries, rectangles=rectangles, claimed=claimed, outputs=outputs)
