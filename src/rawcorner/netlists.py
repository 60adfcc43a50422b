# ----------------------------------------------------------------------
# netlists.py  Corner netlists under build/netlists and RC tables
# ----------------------------------------------------------------------

import csv
from dataclasses import dataclass
from pathlib import Path

from . import efd, kit, scaling, tech, wires
from .classes import ClassError, read_parts
from .ext import ExtFileError, read_ext


class NetlistError(RuntimeError):
    pass


# ---- scaled layers -------------------------------------------------------

def scaled_layers(build, pending_rows, tech_path):
    """Layers that the wire study's result file passes, once its cells, age and the pending rows agree."""
    path = Path(build) / "wires" / wires.RESULT_NAME
    try:
        study = wires.read_result(path)
    except wires.WireStudyError as error:
        raise NetlistError(f"{error}; run rawcorner wires first") from None

    # a study of some cells would turn a layer on for all six
    missing = wires.uncovered_cells(study)
    if missing:
        raise NetlistError(f"{path} was written by `{study.command}` and does not cover "
                           f"{', '.join(kit.short_name(cell) for cell in missing)}; every cell of the mission "
                           "must be in the study, so run rawcorner wires on all of them")
    results = study.layers

    # equal times pass, as a file system of coarse resolution may stamp both alike
    if path.stat().st_mtime_ns < Path(tech_path).stat().st_mtime_ns:
        raise NetlistError(f"{path} is older than the tech file {tech_path}; run rawcorner wires again")

    _, problems = wires.claims(results, pending_rows)
    if problems:
        raise NetlistError(f"the pending list disagrees with {path}: " + "; ".join(problems))
    return [layer for layer in scaling.LAYERS if results[layer].passes]


@dataclass
class CornerNetlists:
    corner: object
    geometry: object
    claimed: list
    paths: list


def write_corner(corner_name, cells, build, pending_rows, corner_file=None):
    """Every cell's netlist at one library corner, nominal included, by one code path."""
    corner = kit.library_corner(corner_name)
    build = Path(build)
    corners = scaling.read_corners(corner_file)
    if corner.interconnect not in corners:
        raise NetlistError(f"{corner_name}: interconnect corner {corner.interconnect} is not in the corner file")
    layer_tech = tech.read_tech()
    nominal = scaling.corner_geometry(layer_tech, corners["nominal"])
    geometry = scaling.corner_geometry(layer_tech, corners[corner.interconnect])
    permittivities = {layer: layer_tech.wire(layer).permittivity for layer in scaling.LAYERS}
    claimed = scaled_layers(build, pending_rows, layer_tech.path)

    written = []
    for cell in cells:
        folder = build / "extract" / cell
        source = folder / f"{cell}.spice"
        if not source.exists():
            raise NetlistError(f"no extracted netlist {source}; run rawcorner extract first")
        try:
            parts = read_parts(folder / "parts.csv")
            wiring = scaling.net_wiring(read_ext(folder / f"{cell}.ext"), layer_tech)
            ratios = scaling.ratios_for(parts, wiring, permittivities, nominal, geometry, claimed)
            body = scaling.scale_text(source.read_text(), parts, ratios)
        except (ClassError, ExtFileError, scaling.ScalingError, efd.GeometryError) as error:
            raise NetlistError(f"{cell} at {corner_name}: {error}") from None

        target = build / "netlists" / corner.name / f"{cell}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        header = scaling.header_lines(corner.name, corner.interconnect, geometry, claimed)
        target.write_text("\n".join(header) + "\n" + body)
        written.append(target)
    return CornerNetlists(corner=corner, geometry=geometry, claimed=claimed, paths=written)


# ---- RC tables -----------------------------------------------------------

RC_FIELDS = ["layer", "width_um", "resistance_ohm_per_um", "capacitance_aF_per_um", "end_aF", "model"]


def rc_rows(interconnect, claimed, corner_file=None):
    """Resistance and 2-D capacitance per um, and one wire end's 3-D capacitance."""
    corners = scaling.read_corners(corner_file)
    if interconnect not in corners:
        raise NetlistError(f"interconnect corner {interconnect} is not in the corner file")
    layer_tech = tech.read_tech()
    geometry = scaling.corner_geometry(layer_tech, corners[interconnect])
    nominal = scaling.corner_geometry(layer_tech, corners["nominal"])
    minimum = {layer: tech.min_width(layer_tech.path, layer) for layer in scaling.LAYERS}

    rows = []
    for layer in scaling.LAYERS:
        wire = layer_tech.wire(layer)
        # a layer left out keeps its nominal capacitance, as its netlist parts do
        shape = geometry if layer in claimed else nominal
        height, thickness = shape.height[layer], shape.thickness[layer]
        for multiple in scaling.WIDTH_MULTIPLES:
            width = multiple * minimum[layer]
            resistance = wire.sheet * (wire.thickness / geometry.thickness[layer]) / width
            per_um = efd.per_length(wire.permittivity, width, height, thickness)
            length = scaling.END_LENGTH_UM
            corner_pair = (efd.terminal_3d_lower(wire.permittivity, length, width, height, thickness)
                           + efd.terminal_3d_upper(wire.permittivity, length, width, height, thickness))
            end = 2.0 * corner_pair + 2.0 * efd.terminal_fringe(wire.permittivity, length, width, height, thickness)
            rows.append({
                "layer": layer, "width_um": width, "resistance_ohm_per_um": resistance,
                "capacitance_aF_per_um": per_um, "end_aF": end,
                "model": "efd" if layer in claimed else "efd at nominal geometry (layer left out)",
            })
    return rows


def write_rc(interconnect, build, pending_rows, corner_file=None):
    claimed = scaled_layers(build, pending_rows, tech.read_tech().path)
    rows = rc_rows(interconnect, claimed, corner_file)
    path = Path(build) / "rc" / f"{interconnect}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=RC_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})
    return path, rows


# ---- capacitance share ---------------------------------------------------

def layer_shares(cells, build):
    """Share of each cell's extracted capacitance in the li1 and met1 classes."""
    shares = {}
    for cell in cells:
        parts = read_parts(Path(build) / "extract" / cell / "parts.csv")
        total = sum(parts.nominal.values())
        if total <= 0:
            raise NetlistError(f"{cell}: no extracted capacitance")
        shares[cell] = {
            layer: sum(part for values in parts.parts.values() for name, part in values.items()
                       if name.startswith(f"{layer}-")) / total
            for layer in scaling.LAYERS
        }
        shares[cell]["total_aF"] = total
    return shares


def report(rc_tables, shares, command):
    lines = [
        "# Corner RC tables and capacitance shares",
        "",
        f"Generated by `{command}`. Resistance per um is the tech file's sheet resistance times T/T' over the "
        "width. Capacitance per um is the 2-D EFD value of a long wire over the substrate, and the end "
        f"capacitance is one end's two 3-D terminals and two terminal fringes at a length of "
        f"{scaling.END_LENGTH_UM:.0f} um. The tables per interconnect corner are given below.",
    ]
    for interconnect, rows in rc_tables.items():
        lines += ["", f"## {interconnect}", "",
                  "| layer | width (um) | R (ohm/um) | C (aF/um) | end (aF) | model |", "|---|---|---|---|---|---|"]
        for row in rows:
            lines.append(f"| {row['layer']} | {row['width_um']:.3g} | {row['resistance_ohm_per_um']:.4g} "
                         f"| {row['capacitance_aF_per_um']:.4g} | {row['end_aF']:.4g} | {row['model']} |")
    lines += ["", "## Capacitance share", "",
              "The share of each cell's extracted capacitance (ground and coupling, summed) that the li1 and met1 "
              "classes carry is given in the following table.", "",
              "| cell | extracted (fF) | li1 | met1 |", "|---|---|---|---|"]
    for cell, share in shares.items():
        lines.append(f"| {kit.short_name(cell)} | {share['total_aF'] / 1000:.3f} | {100 * share['li1']:.1f}% "
                     f"| {100 * share['met1']:.1f}% |")
    return "\n".join(lines) + "\n"
