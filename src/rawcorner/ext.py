# ----------------------------------------------------------------------
# ext.py  Reader of Magic's .ext extraction files
# ----------------------------------------------------------------------

import shlex
from dataclasses import dataclass, field
from pathlib import Path

# Magic's ngspice style (lambda 1E6) writes lscale in units of 1e-8 um,
# so 500000 is a 0.005 um grid; the isolated rectangle test pins this.
LENGTH_UNIT_UM = 1e-8


class ExtFileError(RuntimeError):
    pass


@dataclass
class Node:
    name: str
    capacitance: float      # aF to substrate
    areas: list             # um2 per resistance class
    perimeters: list        # um per resistance class


@dataclass
class ExtFile:
    path: Path
    resist_classes: list
    nodes: dict = field(default_factory=dict)
    couplings: list = field(default_factory=list)   # (node, node, aF)
    substrate: str = None


def _float(word, path, number):
    try:
        return float(word)
    except ValueError:
        raise ExtFileError(f"{path}:{number}: cannot read {word!r}") from None


def read_ext(path):
    """Nodes with their substrate capacitance and class geometry, and coupling capacitors."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ExtFileError(f"cannot read {path}: {error.strerror}") from None

    scale = None
    classes = None
    nodes = {}
    couplings = []
    substrate = None

    for number, line in enumerate(lines, start=1):
        try:
            words = shlex.split(line)
        except ValueError:
            raise ExtFileError(f"{path}:{number}: unbalanced quotes") from None
        if not words:
            continue
        keyword = words[0]

        if keyword == "scale":
            if len(words) != 4:
                raise ExtFileError(f"{path}:{number}: scale needs three values")
            scale = [_float(word, path, number) for word in words[1:]]
        elif keyword == "resistclasses":
            classes = [_float(word, path, number) for word in words[1:]]
        elif keyword == "node":
            if scale is None or classes is None:
                raise ExtFileError(f"{path}:{number}: node before the scale and resistclasses lines")
            expected = 7 + 2 * len(classes)
            if len(words) != expected:
                raise ExtFileError(f"{path}:{number}: node has {len(words)} fields, expected {expected}")
            for word in (words[2], words[4], words[5]):
                _float(word, path, number)
            length = scale[2] * LENGTH_UNIT_UM
            values = [_float(word, path, number) for word in words[7:]]
            nodes[words[1]] = Node(
                name=words[1],
                capacitance=_float(words[3], path, number) * scale[1],
                areas=[value * length * length for value in values[0::2]],
                perimeters=[value * length for value in values[1::2]],
            )
        elif keyword == "substrate":
            if len(words) < 2:
                raise ExtFileError(f"{path}:{number}: substrate line without a node")
            substrate = words[1]
        elif keyword == "cap":
            if scale is None:
                raise ExtFileError(f"{path}:{number}: cap before the scale line")
            if len(words) != 4:
                raise ExtFileError(f"{path}:{number}: cap needs two nodes and a value")
            couplings.append((words[1], words[2], _float(words[3], path, number) * scale[1]))

    if classes is None:
        raise ExtFileError(f"{path}: no resistclasses line")
    return ExtFile(path=path, resist_classes=classes, nodes=nodes, couplings=couplings, substrate=substrate)
