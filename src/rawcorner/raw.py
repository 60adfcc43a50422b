# ----------------------------------------------------------------------
# raw.py  Binary raw file reader for ngspice
# ----------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


# Equality is left to object identity: a generated __eq__ would compare
# dicts of arrays and raise instead of answering.
@dataclass(eq=False)
class Plot:
    title: str
    name: str
    flags: str
    variables: list[str]
    units: list[str]
    data: dict[str, np.ndarray]

    def __getitem__(self, name):
        try:
            return self.data[name.lower()]
        except KeyError:
            known = ", ".join(self.variables)
            raise KeyError(f"no vector {name!r} in plot {self.name!r} (has {known})") from None

    def __len__(self):
        return len(self.data[self.variables[0].lower()])


# ---- header ----------------------------------------------------------

# matched keyword, written label
REQUIRED = {
    "title": "Title",
    "plotname": "Plotname",
    "flags": "Flags",
    "no. variables": "No. Variables",
    "no. points": "No. Points",
}
SINGLE = set(REQUIRED) | {"date", "dimensions"}
REPEATED = {"command", "option"}
KEYWORDS = SINGLE | REPEATED | {"variables", "binary", "values"}

COUNT = re.compile(r"[0-9]+")
DIMENSIONS = re.compile(r"[0-9]+(,[0-9]+)*")
KEYWORD_SPAN = 64


def _next_line(where, buffer, position):
    end = buffer.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{where}: header is truncated at byte {position} (no end of line)")

    text = buffer[position:end].decode("utf-8", errors="replace")
    return text.rstrip("\r"), end + 1


def _keyword_of(line):
    keyword, colon, value = line.partition(":")
    if not colon:
        return None, None
    return keyword.strip().lower(), value.strip()


def _starts_plot(buffer, position):
    start = buffer[position:position + KEYWORD_SPAN]
    line = start.split(b"\n", 1)[0].decode("utf-8", errors="replace")

    keyword, _ = _keyword_of(line)
    return keyword in KEYWORDS


def _count_of(where, fields, keyword):
    value = fields[keyword]
    if not COUNT.fullmatch(value):
        raise RawFileError(f"{where}: {REQUIRED[keyword]} is not a count: {value!r}")
    return int(value)


def _parse_flags(where, text):
    words = text.lower().split()
    unknown = [word for word in words if word not in ("real", "complex", "padded", "unpadded")]
    if unknown:
        raise RawFileError(f"{where}: unknown flag {unknown[0]!r} in Flags: {text!r}")

    kinds = [word for word in words if word in ("real", "complex")]
    if len(kinds) != 1:
        raise RawFileError(f"{where}: Flags must name one of real or complex: {text!r}")

    return kinds[0] == "complex", "unpadded" in words


def _read_header(where, buffer, position):
    fields = {}

    while True:
        line, position = _next_line(where, buffer, position)
        keyword, value = _keyword_of(line)

        if keyword == "variables":
            if value:
                raise RawFileError(f"{where}: text after Variables: {value!r}")
            break
        if keyword in ("binary", "values"):
            raise RawFileError(f"{where}: {line.strip()!r} comes before any Variables: line")
        if keyword in REPEATED:
            continue
        if keyword not in SINGLE:
            raise RawFileError(f"{where}: unknown header line {line!r}")
        if keyword in fields:
            raise RawFileError(f"{where}: second {line.partition(':')[0]!r} line")
        fields[keyword] = value

    for keyword, label in REQUIRED.items():
        if keyword not in fields:
            raise RawFileError(f"{where}: no {label}: line before Variables:")
    if not fields["plotname"]:
        raise RawFileError(f"{where}: Plotname: is empty")

    # counts
    count = _count_of(where, fields, "no. variables")
    points = _count_of(where, fields, "no. points")
    if count == 0:
        raise RawFileError(f"{where}: No. Variables is 0")

    # optional dimensions
    if "dimensions" in fields:
        text = fields["dimensions"].replace(" ", "")
        if not DIMENSIONS.fullmatch(text):
            raise RawFileError(f"{where}: Dimensions does not parse: {fields['dimensions']!r}")
        if math.prod(int(size) for size in text.split(",")) != points:
            raise RawFileError(f"{where}: Dimensions {text} do not multiply to No. Points {points}")

    return fields, count, points, position


def _read_variables(where, buffer, position, count):
    variables = []
    units = []
    sized = False

    # one line per vector
    for index in range(count):
        line, position = _next_line(where, buffer, position)
        words = line.split()
        attributes = words[3:]

        if len(words) < 3 or words[0] != str(index) or any("=" not in word for word in attributes):
            raise RawFileError(f"{where}: variable line {index} does not parse: {line!r}")

        variables.append(words[1])
        units.append(words[2])
        sized = sized or any(word.lower().startswith("dims=") for word in attributes)

    # binary marker
    line, position = _next_line(where, buffer, position)
    marker = line.strip().lower()
    if marker == "values:":
        raise RawFileError(f"{where}: ASCII plot (Values:), only binary plots are read")
    if marker != "binary:":
        raise RawFileError(f"{where}: expected Binary: after {count} variable lines, found {line!r}")

    names = [name.lower() for name in variables]
    if len(set(names)) != len(names):
        raise RawFileError(f"{where}: vector names repeat: {variables}")

    return variables, units, sized, position


# ---- binary block ----------------------------------------------------

def _read_plot(path, buffer, position, number):
    where = f"{path}: plot {number}"

    fields, count, points, position = _read_header(where, buffer, position)
    variables, units, sized, position = _read_variables(where, buffer, position, count)
    complex_plot, unpadded = _parse_flags(where, fields["flags"])

    # Without padding ngspice skips the missing tail of shorter vectors,
    # so rows no longer have one fixed width.
    if unpadded and sized:
        raise RawFileError(f"{where}: unpadded plot with vectors of other dims cannot be read")

    # block size
    width = 2 if complex_plot else 1
    values = points * count * width
    size = values * 8
    available = len(buffer) - position
    if available < size:
        raise RawFileError(
            f"{where}: binary block is truncated: {available} bytes of {size} "
            f"({points} points x {count} variables x {8 * width} bytes)"
        )

    # ngspice writes native byte order; x86 and ARM hosts are little-endian.
    table = np.frombuffer(buffer, dtype="<f8", count=values, offset=position)
    if complex_plot:
        table = table.view("<c16")

    # one row per point
    table = table.reshape(points, count)

    data = {name.lower(): table[:, column].copy() for column, name in enumerate(variables)}
    plot = Plot(
        title=fields["title"],
        name=fields["plotname"],
        flags=fields["flags"],
        variables=variables,
        units=units,
        data=data,
    )
    return plot, position + size


# ---- file ------------------------------------------------------------

def read_raw(path):
    path = Path(path)

    try:
        buffer = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read: {error.strerror or error}") from error

    if not buffer:
        raise RawFileError(f"{path}: file is empty")

    # plots back to back
    plots = []
    position = 0
    while position < len(buffer):
        if not _starts_plot(buffer, position):
            if not plots:
                raise RawFileError(f"{path}: no plot, the file does not start with a raw file header")
            raise RawFileError(
                f"{path}: {len(buffer) - position} bytes after plot {len(plots)} "
                f"(byte {position}) do not start a plot header"
            )

        plot, position = _read_plot(path, buffer, position, len(plots) + 1)
        plots.append(plot)

    return plots
