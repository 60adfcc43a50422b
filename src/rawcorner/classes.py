# ----------------------------------------------------------------------
# classes.py  Capacitance classes, tech variants and part sums
# ----------------------------------------------------------------------

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from .ext import read_ext


@dataclass(frozen=True)
class CapClass:
    name: str
    upper: str        # wire layer whose geometry moves the part, or None
    lower: str        # substrate, diffusion, poly, li1, sidewall, or None


CLASSES = (
    CapClass("li1-sub",   "li1",  "substrate"),
    CapClass("li1-diff",  "li1",  "diffusion"),
    CapClass("li1-poly",  "li1",  "poly"),
    CapClass("li1-li1",   "li1",  "sidewall"),
    CapClass("met1-sub",  "met1", "substrate"),
    CapClass("met1-diff", "met1", "diffusion"),
    CapClass("met1-poly", "met1", "poly"),
    CapClass("met1-li1",  "met1", "li1"),
    CapClass("met1-met1", "met1", "sidewall"),
    CapClass("other",     None,   None),
)
CLASS_NAMES = tuple(cap_class.name for cap_class in CLASSES)

COEFFICIENTS = ("defaultareacap", "defaultperimeter", "defaultoverlap", "defaultsideoverlap", "defaultsidewall")
# the explicit forms would need their own rules; the kit uses none of them
UNHANDLED = ("areacap", "perimc", "overlap", "sideoverlap", "sidewall", "perimeter")

LAYER_TYPES = {"li1": "allli", "met1": "allm1"}
LOWER_TYPES = {"nwell,pwell": "sub", "allactivenonfet": "diff", "allpolynonres": "poly"}

# 0.5 aF plus 1e-5 of each part covers the six digits the .ext prints
SUM_ABSOLUTE_AF = 0.5
SUM_RELATIVE = 1e-5


class ClassError(RuntimeError):
    pass


# ---- classification ------------------------------------------------------

def classify(words):
    """Class of one coefficient line, split into words without its comment."""
    keyword = words[0]
    first = words[1]
    second = words[3] if len(words) >= 6 and keyword != "defaultsidewall" else None

    for layer, types in LAYER_TYPES.items():
        if first != types:
            continue
        if keyword == "defaultsidewall":
            return f"{layer}-{layer}"
        if second is None or second in LOWER_TYPES:
            return f"{layer}-{LOWER_TYPES.get(second, 'sub')}"
        if layer == "met1" and second == LAYER_TYPES["li1"]:
            return "met1-li1"

    # fringe from a lower conductor's sidewall up to the wire
    if keyword == "defaultsideoverlap":
        for layer, types in LAYER_TYPES.items():
            if second != types:
                continue
            if first == "*poly":
                return f"{layer}-poly"
            if layer == "met1" and first == LAYER_TYPES["li1"]:
                return "met1-li1"
    return "other"


def _extract_lines(lines):
    inside = False
    for number, raw in enumerate(lines):
        words = raw.split("#", 1)[0].split()
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            return
        yield number, words
    raise ClassError("tech file: extract section has no end line")


def variant_text(tech_text, keep):
    """The tech file with every capacitance coefficient outside the classes keep set to zero."""
    keep = set(keep)
    unknown = keep - set(CLASS_NAMES)
    if unknown:
        raise ClassError(f"unknown capacitance class {', '.join(sorted(unknown))}")
    lines = tech_text.split("\n")
    seen = set()
    for number, words in list(_extract_lines(lines)):
        if not words:
            continue
        if words[0] in UNHANDLED:
            raise ClassError(f"tech line {number + 1}: {words[0]} has no class rule: {lines[number].strip()!r}")
        if words[0] not in COEFFICIENTS:
            continue
        if len(words) < 4:
            raise ClassError(f"tech line {number + 1}: {words[0]} has too few fields: {lines[number].strip()!r}")
        found = classify(words)
        seen.add(found)
        if found in keep:
            continue
        position = 3 if words[0] == "defaultsidewall" else len(words) - 1
        words[position] = "0"
        indent = lines[number][:len(lines[number]) - len(lines[number].lstrip())]
        lines[number] = indent + " ".join(words)
    missing = [name for name in CLASS_NAMES if name not in seen]
    if missing:
        raise ClassError(f"no coefficient line of class {', '.join(missing)} in the tech file")
    return "\n".join(lines)


def variant_sets():
    """Each class alone, and the classes taken cumulatively in table order."""
    sets = {f"single-{name}": {name} for name in CLASS_NAMES}
    for count, name in enumerate(CLASS_NAMES, start=1):
        sets[f"upto-{name}"] = set(CLASS_NAMES[:count])
    return sets


def write_variants(tech_path, folder):
    """One tech file per variant set under folder."""
    text = Path(tech_path).read_text()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name, keep in variant_sets().items():
        path = folder / f"{name}.tech"
        path.write_text(variant_text(text, keep))
        written[name] = path
    return written


# ---- parts ---------------------------------------------------------------

def capacitances(extracted):
    """Every capacitance of an .ext by node pair: node to substrate, and couplings."""
    if extracted.substrate is None:
        raise ClassError(f"{extracted.path}: no substrate line")
    values = {}
    for node in extracted.nodes.values():
        if node.capacitance:
            values[frozenset((node.name, extracted.substrate))] = node.capacitance
    for first, second, value in extracted.couplings:
        key = frozenset((first, second))
        if key in values:
            raise ClassError(f"{extracted.path}: two capacitors between {first} and {second}")
        values[key] = value
    return values


@dataclass
class Parts:
    nominal: dict      # pair -> aF
    parts: dict        # pair -> {class: aF}
    interaction: dict  # pair -> sum of the single-class values less the nominal value, aF
    singles: dict = None   # pair -> {class: aF} of each class extracted alone


def _allowed(values):
    return max(SUM_ABSOLUTE_AF, sum(SUM_ABSOLUTE_AF + SUM_RELATIVE * abs(value) for value in values if value))


def split(nominal_ext, variant_exts):
    """Parts of each capacitor by class, as steps of the cumulative extractions.

    Magic's substrate capacitance is not linear in the coefficients where li1
    or poly lies under met1: a class alone can give a node a capacitance below
    zero, which Magic writes as zero. The cumulative steps add up to the
    nominal value by construction; the sum of the single-class values is kept
    as each capacitor's interaction.
    """
    nominal = capacitances(read_ext(nominal_ext))
    missing = [name for name in variant_sets() if name not in variant_exts]
    if missing:
        raise ClassError(f"{nominal_ext}: no extraction of variant {', '.join(missing)}")
    values = {name: capacitances(read_ext(path)) for name, path in variant_exts.items()}
    for name, found in values.items():
        for pair in found:
            if pair not in nominal:
                raise ClassError(f"{nominal_ext}: variant {name} has a capacitor {' '.join(sorted(pair))} "
                                 f"that the nominal extraction lacks")

    parts, interaction, singles = {}, {}, {}
    for pair, value in nominal.items():
        previous = 0.0
        steps = {}
        for name in CLASS_NAMES:
            current = values[f"upto-{name}"].get(pair, 0.0)
            steps[name] = current - previous
            previous = current
        parts[pair] = steps
        total = sum(steps.values())
        allowed = _allowed(steps.values())
        if abs(total - value) > allowed:
            raise ClassError(f"{nominal_ext}: capacitor {' '.join(sorted(pair))} is {value:.6g} aF but its "
                             f"class parts add up to {total:.6g} aF (allowed {allowed:.3g} aF)")
        singles[pair] = {name: values[f"single-{name}"].get(pair, 0.0) for name in CLASS_NAMES}
        interaction[pair] = sum(singles[pair].values()) - value
    return Parts(nominal=nominal, parts=parts, interaction=interaction, singles=singles)


def linearity_misses(parts):
    """Capacitors whose single-class values miss the part-sum bound, largest first."""
    misses = []
    for pair, excess in parts.interaction.items():
        allowed = _allowed(parts.singles[pair].values())
        if abs(excess) > allowed:
            misses.append((pair, parts.nominal[pair], excess))
    return sorted(misses, key=lambda miss: -abs(miss[2]))


HEADER = ["node_1", "node_2", "nominal_aF", *CLASS_NAMES, "interaction_aF", *(f"single_{name}" for name in CLASS_NAMES)]


def write_parts(path, parts):
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(HEADER)
        for pair in sorted(parts.nominal, key=sorted):
            first, second = sorted(pair)
            writer.writerow([first, second, f"{parts.nominal[pair]:.6g}",
                             *(f"{parts.parts[pair][name]:.6g}" for name in CLASS_NAMES),
                             f"{parts.interaction[pair]:.6g}",
                             *(f"{parts.singles[pair][name]:.6g}" for name in CLASS_NAMES)])


def read_parts(path):
    path = Path(path)
    try:
        with path.open(newline="") as stream:
            rows = list(csv.reader(stream))
    except OSError as error:
        raise ClassError(f"cannot read {path}: {error.strerror}") from None
    if not rows or rows[0] != HEADER:
        raise ClassError(f"{path}: not a parts table")
    nominal, parts, interaction, singles = {}, {}, {}, {}
    count = len(CLASS_NAMES)
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise ClassError(f"{path}:{number}: {len(row)} fields")
        pair = frozenset(row[:2])
        try:
            nominal[pair] = float(row[2])
            parts[pair] = {name: float(value) for name, value in zip(CLASS_NAMES, row[3:3 + count])}
            interaction[pair] = float(row[3 + count])
            singles[pair] = {name: float(value) for name, value in zip(CLASS_NAMES, row[4 + count:])}
        except ValueError:
            raise ClassError(f"{path}:{number}: a value is not a number") from None
    return Parts(nominal=nominal, parts=parts, interaction=interaction, singles=singles)


LINEARITY_ROW = "own:check:class_parts_single"


def check_linearity_row(misses, pending_rows):
    """The single-class misses must stand on the pending list, counted, and only while they exist."""
    count = sum(len(found) for found in misses.values())
    reasons = [reason for key, reason in pending_rows if key == LINEARITY_ROW]
    if count and not reasons:
        raise ClassError(f"{count} capacitors miss the part-sum bound with each class extracted alone; "
                         f"they are not listed as {LINEARITY_ROW}")
    if reasons and not count:
        raise ClassError(f"{LINEARITY_ROW} stands but every capacitor meets the part-sum bound; remove the row")
    if reasons and not re.search(rf"(?<!\d){count} capacitors", reasons[0]):
        raise ClassError(f"{LINEARITY_ROW} does not give the measured count of {count} capacitors")
