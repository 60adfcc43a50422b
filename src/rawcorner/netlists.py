# ----------------------------------------------------------------------
# netlists.py  Corner netlists under build/netlists
# ----------------------------------------------------------------------

from pathlib import Path

from . import kit


class NetlistError(RuntimeError):
    pass


def header_lines(corner):
    return [
        f"* rawcorner corner netlist: library corner {corner.name}",
        f"* interconnect corner {corner.interconnect}",
    ]


def write_nominal(corner_name, cells, build):
    """Magic's netlist as extracted, headed by its corner names."""
    corner = kit.library_corner(corner_name)
    if corner.interconnect != "nominal":
        raise NetlistError(f"{corner_name}: scaled interconnect corners are not built yet")
    build = Path(build)
    written = []
    for cell in cells:
        source = build / "extract" / cell / f"{cell}.spice"
        if not source.exists():
            raise NetlistError(f"no extracted netlist {source}; run rawcorner extract first")
        target = build / "netlists" / corner.name / f"{cell}.spice"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text("\n".join(header_lines(corner)) + "\n" + source.read_text())
        written.append(target)
    return written
