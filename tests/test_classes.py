# ----------------------------------------------------------------------
# test_classes.py  Class split of extracted capacitors
# ----------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from rawcorner import classes, tech
from rawcorner.classes import CLASS_NAMES, ClassError, Parts
from rawcorner.ext import read_ext

CASES = Path(__file__).parent / "cases" / "classes"
KEYWORDS = ("defaultareacap", "defaultperimeter", "defaultoverlap", "defaultsideoverlap", "defaultsidewall")

# coefficient forms of the kit, without their values; any form not listed is other
FORMS = {
    "defaultareacap allli locali":                                "li1-sub",
    "defaultperimeter allli locali":                              "li1-sub",
    "defaultoverlap allli locali nwell,pwell well":               "li1-sub",
    "defaultsideoverlap allli locali nwell,pwell well":           "li1-sub",
    "defaultoverlap allli locali allactivenonfet active":         "li1-diff",
    "defaultsideoverlap allli locali allactivenonfet active":     "li1-diff",
    "defaultoverlap allli locali allpolynonres active":           "li1-poly",
    "defaultsideoverlap allli locali allpolynonres active":       "li1-poly",
    "defaultsideoverlap *poly active allli locali":               "li1-poly",
    "defaultsidewall allli locali":                               "li1-li1",
    "defaultareacap allm1 metal1":                                "met1-sub",
    "defaultperimeter allm1 metal1":                              "met1-sub",
    "defaultoverlap allm1 metal1 nwell,pwell well":               "met1-sub",
    "defaultsideoverlap allm1 metal1 nwell,pwell well":           "met1-sub",
    "defaultoverlap allm1 metal1 allactivenonfet active":         "met1-diff",
    "defaultsideoverlap allm1 metal1 allactivenonfet active":     "met1-diff",
    "defaultoverlap allm1 metal1 allpolynonres active":           "met1-poly",
    "defaultsideoverlap allm1 metal1 allpolynonres active":       "met1-poly",
    "defaultsideoverlap *poly active allm1 metal1":               "met1-poly",
    "defaultoverlap allm1 metal1 allli locali":                   "met1-li1",
    "defaultsideoverlap allm1 metal1 allli locali":               "met1-li1",
    "defaultsideoverlap allli locali allm1 metal1":               "met1-li1",
    "defaultsidewall allm1 metal1":                               "met1-met1",
    # poly
    "defaultsidewall *poly active":                               "other",
    "defaultareacap *poly active":                                "other",
    "defaultperimeter *poly active":                              "other",
    "defaultoverlap *poly active nwell,pwell well":               "other",
    "defaultsideoverlap *poly active nwell,pwell well":           "other",
    # met2 and met3 over the lower conductors
    "defaultoverlap allm2 metal2 allli locali":                   "other",
    "defaultsideoverlap allm2 metal2 allli locali":               "other",
    "defaultsideoverlap allli locali allm2 metal2":               "other",
    "defaultoverlap allm2 metal2 allm1 metal1":                   "other",
    "defaultsideoverlap allm1 metal1 allm2 metal2":               "other",
    "defaultoverlap allm3 metal3 allactive active":               "other",
    # wells
    "defaultareacap dnwell dwell":                                "other",
    "defaultoverlap pwell well dnwell dwell":                     "other",
    "defaultareacap nwell well dnwell dwell":                     "other",
}


def form(words):
    values = 3 if words[0] == "defaultsidewall" else len(words) - 1
    return " ".join(words[:values])


def kit_text():
    return tech.default_path().read_text()


def extract_lines(text):
    """(variants, words) of each line of the extract section, comments removed."""
    inside = False
    variants = "*"
    for raw in text.split("\n"):
        words = raw.split("#", 1)[0].split()
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            return
        if words and words[0] == "variants":
            variants = words[1]
        yield variants, words


def kit_coefficients(variant=None):
    """Coefficient lines of the kit, of one variant of the ngspice style or of all."""
    lines = []
    for variants, words in extract_lines(kit_text()):
        if not words or words[0] not in KEYWORDS:
            continue
        if variant is None or variants == "*" or f"({variant})" in variants.split(","):
            lines.append(words)
    return lines


# ---- classification ------------------------------------------------------

def test_kit_lines_classified():
    lines = kit_coefficients(variant="")
    found = {form(words) for words in lines}
    assert set(FORMS) <= found

    for words in lines:
        assert classes.classify(words) == FORMS.get(form(words), "other"), " ".join(words)


# diffusion and poly lines the kit comments out
@pytest.mark.parametrize("line", [
    "defaultareacap allnactivenonfet active 790",
    "defaultperimeter allpactivenonfet active 300",
    "defaultsidewall allpolynonfet active 17",
    "defaultsidewall allm2 metal2 50 0.3",
    "defaultsideoverlap allli locali allm3 metal3 15.08",
])
def test_other_lines(line):
    assert classes.classify(line.split()) == "other"


def test_every_class_in_kit():
    assert {classes.classify(words) for words in kit_coefficients()} == set(CLASS_NAMES)


def test_variant_sets():
    sets = classes.variant_sets()
    assert len(sets) == 2 * len(CLASS_NAMES)
    for count, name in enumerate(CLASS_NAMES, start=1):
        assert sets[f"single-{name}"] == {name}
        assert sets[f"upto-{name}"] == set(CLASS_NAMES[:count])
    assert sets["upto-met1-li1"] == set(CLASS_NAMES[:8])
    assert sets["upto-other"] == set(CLASS_NAMES)


# ---- tech variants -------------------------------------------------------

def check_variant(original, variant, keep):
    """Lines outside keep carry a zero coefficient, every other line is unchanged."""
    before, after = original.split("\n"), variant.split("\n")
    assert len(after) == len(before)
    kept = zeroed = 0
    inside = False
    for old, new in zip(before, after):
        words = old.split("#", 1)[0].split()
        if not inside:
            inside = words == ["extract"]
        elif words == ["end"]:
            inside = False
        elif words and words[0] in KEYWORDS:
            if FORMS.get(form(words), "other") in keep:
                kept += 1
            else:
                position = 3 if words[0] == "defaultsidewall" else len(words) - 1
                written = new.split()
                assert float(written[position]) == 0.0, old
                assert written[:position] + written[position + 1:] == words[:position] + words[position + 1:]
                zeroed += 1
                continue
        assert new == old
    return kept, zeroed


@pytest.mark.parametrize("name", CLASS_NAMES)
def test_kit_variant_keeps_one(name):
    text = kit_text()
    kept, zeroed = check_variant(text, classes.variant_text(text, {name}), {name})
    assert kept and zeroed


def test_kit_variant_keeps_two():
    text = kit_text()
    keep = {"li1-poly", "met1-li1"}
    kept, zeroed = check_variant(text, classes.variant_text(text, keep), keep)
    single = [check_variant(text, classes.variant_text(text, {name}), {name})[0] for name in keep]
    assert kept == sum(single)
    assert zeroed


def test_kit_variant_keeps_all():
    text = kit_text()
    assert classes.variant_text(text, CLASS_NAMES) == text


def test_kit_variant_spot_lines():
    lines = classes.variant_text(kit_text(), {"met1-poly"}).split("\n")
    assert " defaultsideoverlap *poly active allm1 metal1 16.69" in lines
    assert " defaultsideoverlap *poly active allli locali 0" in lines
    assert " defaultsidewall allli locali 0 0.14" in lines
    assert "# defaultareacap     allnactivenonfet active 790" in lines


def test_case_variant_zeroes():
    text = (CASES / "all_classes.tech").read_text()
    assert classes.variant_text(text, CLASS_NAMES) == text

    lines = classes.variant_text(text, {"li1-sub"}).split("\n")
    assert lines[4] == " defaultareacap     allli locali 36.99"
    assert lines[7] == " defaultsidewall allli locali 0"
    assert lines[12] == " defaultsidewall allm1 metal1 0"
    assert lines[3] == " height allli 0.9361 0.10"


# ---- tech variant failures -----------------------------------------------

@pytest.mark.parametrize("keep", [{"met2-met2"}, {"li1-sub", "met2-met2"}])
def test_unknown_class_fails(keep):
    text = (CASES / "all_classes.tech").read_text()
    with pytest.raises(ClassError, match="unknown capacitance class met2-met2"):
        classes.variant_text(text, keep)


@pytest.mark.parametrize("case, message", [
    ("explicit_areacap",  "tech line 15: areacap has no class rule"),
    ("short_coefficient", "tech line 9: defaultperimeter has too few fields"),
    ("no_end",            "extract section has no end line"),
    ("no_met1_li1",       "no coefficient line of class met1-li1 in the tech file"),
])
def test_bad_tech_fails(case, message):
    text = (CASES / f"{case}.tech").read_text()
    with pytest.raises(ClassError, match=re.escape(message)):
        classes.variant_text(text, CLASS_NAMES)


@pytest.mark.parametrize("line", [
    "areacap allli 36.99",
    "perimc allli space 40.7",
    "overlap allm1 allli 114.2",
    "sideoverlap allm1 space allli 59.5",
    "sidewall allli space space allli 25.5",
    "perimeter allli 40.7",
])
def test_explicit_form_fails(line):
    text = (CASES / "all_classes.tech").read_text().replace("\nend", f"\n {line}\nend")
    keyword = line.split()[0]
    with pytest.raises(ClassError, match=re.escape(f"tech line 15: {keyword} has no class rule")):
        classes.variant_text(text, {"li1-sub"})


# ---- capacitances --------------------------------------------------------

def test_capacitances_read():
    values = classes.capacitances(read_ext(CASES / "two_nodes.ext"))
    assert values == {frozenset(("A", "VNB")): pytest.approx(21.0), frozenset(("A", "Y")): pytest.approx(2.5)}


@pytest.mark.parametrize("case, first, second", [
    ("duplicate_cap", "A", "Y"),
    ("reversed_cap",  "Y", "A"),
    ("substrate_cap", "A", "VNB"),
])
def test_duplicate_pair_fails(case, first, second):
    path = CASES / f"{case}.ext"
    with pytest.raises(ClassError, match=re.escape(f"{path}: two capacitors between {first} and {second}")):
        classes.capacitances(read_ext(path))


def test_no_substrate_fails():
    path = CASES / "no_substrate.ext"
    with pytest.raises(ClassError, match=re.escape(f"{path}: no substrate line")):
        classes.capacitances(read_ext(path))


# ---- class parts ---------------------------------------------------------

SUBSTRATE = "VNB"

# Y to the substrate has a negative li1-poly step, which Magic writes as zero alone
STEPS = {
    "Y":        {"li1-sub": 10.0, "li1-diff": 5.0, "li1-poly": -6.0, "met1-sub": 4.0, "other": 1.5},
    ("A", "Y"): {"li1-li1": 2.0, "met1-met1": 3.0},
    ("A", "B"): {"met1-li1": 0.25},
}
SINGLES = {
    "Y":        {"li1-sub": 10.0, "li1-diff": 5.0, "met1-sub": 4.0, "other": 1.5},
    ("A", "Y"): {"li1-li1": 2.0, "met1-met1": 3.0},
    ("A", "B"): {"met1-li1": 0.25},
}


def pair(key):
    return frozenset((key, SUBSTRATE) if isinstance(key, str) else key)


def write_ext(path, capacitors):
    """Nodes to the substrate under a string key, couplings under a pair of names."""
    nodes = {}
    couplings = []
    for key, value in capacitors.items():
        if isinstance(key, str):
            nodes[key] = value
        elif value:
            couplings.append((key, value))
            for name in key:
                nodes.setdefault(name, 0.0)
    lines = ["scale 1000 1 500000", "resistclasses 12800 125"]
    lines += [f'node "{name}" 0 {value!r} 0 0 li 0 0 0 0' for name, value in nodes.items()]
    lines.append(f'substrate "{SUBSTRATE}" 0 0 0 0 pw 0 0 0 0')
    lines += [f'cap "{first}" "{second}" {value!r}' for (first, second), value in couplings]
    path.write_text("\n".join(lines) + "\n")
    return path


def extractions(folder, steps=STEPS, singles=SINGLES, nominal=None, extra=None):
    """The nominal .ext and the twenty variants built from class steps and single values."""
    if nominal is None:
        nominal = {key: sum(values.values()) for key, values in steps.items()}
    variants = {}
    for count, name in enumerate(CLASS_NAMES, start=1):
        variants[f"upto-{name}"] = {
            key: sum(values.get(step, 0.0) for step in CLASS_NAMES[:count]) for key, values in steps.items()
        }
        variants[f"single-{name}"] = {key: values.get(name, 0.0) for key, values in singles.items()}
    for name, capacitors in (extra or {}).items():
        variants[name].update(capacitors)
    paths = {name: write_ext(folder / f"{name}.ext", capacitors) for name, capacitors in variants.items()}
    return write_ext(folder / "nominal.ext", nominal), paths


def full(values):
    return {name: values.get(name, 0.0) for name in CLASS_NAMES}


def test_split_parts(tmp_path):
    parts = classes.split(*extractions(tmp_path))

    assert parts.nominal == {pair("Y"): 14.5, pair(("A", "Y")): 5.0, pair(("A", "B")): 0.25}
    for key, steps in STEPS.items():
        assert parts.parts[pair(key)] == full(steps)
        assert parts.singles[pair(key)] == full(SINGLES[key])
    assert parts.parts[pair("Y")]["li1-poly"] == -6.0
    assert parts.interaction == {pair("Y"): 6.0, pair(("A", "Y")): 0.0, pair(("A", "B")): 0.0}


# one part of 3000 aF and one of -1000 aF allow 0.53 + 0.51 aF
@pytest.mark.parametrize("offset, passes", [
    (1.03,  True),
    (-1.03, True),
    (1.05,  False),
    (-1.05, False),
])
def test_part_sum_bound(tmp_path, offset, passes):
    steps = {**STEPS, ("A", "Z"): {"li1-sub": 3000.0, "li1-poly": -1000.0}}
    singles = {**SINGLES, ("A", "Z"): {"li1-sub": 3000.0}}
    nominal = {key: sum(values.values()) for key, values in steps.items()}
    nominal[("A", "Z")] = 2000.0 + offset
    nominal_path, variant_paths = extractions(tmp_path, steps, singles, nominal)

    if passes:
        parts = classes.split(nominal_path, variant_paths)
        assert parts.parts[pair(("A", "Z"))] == full(steps[("A", "Z")])
        return
    with pytest.raises(ClassError, match=re.escape(f"{nominal_path}: capacitor A Z is ")):
        classes.split(nominal_path, variant_paths)


# a capacitor no variant holds is allowed 0.5 aF
@pytest.mark.parametrize("value, passes", [(0.45, True), (0.55, False)])
def test_part_sum_floor(tmp_path, value, passes):
    nominal = {key: sum(values.values()) for key, values in STEPS.items()}
    nominal["Z"] = value
    nominal_path, variant_paths = extractions(tmp_path, nominal=nominal)

    if passes:
        assert classes.split(nominal_path, variant_paths).parts[pair("Z")] == full({})
        return
    with pytest.raises(ClassError, match=re.escape(f"{nominal_path}: capacitor VNB Z is ")):
        classes.split(nominal_path, variant_paths)


@pytest.mark.parametrize("variant", ["single-met1-poly", "upto-other"])
def test_variant_extra_pair_fails(tmp_path, variant):
    nominal_path, variant_paths = extractions(tmp_path, extra={variant: {("B", "Y"): 1.0}})
    message = f"{nominal_path}: variant {variant} has a capacitor B Y that the nominal extraction lacks"
    with pytest.raises(ClassError, match=re.escape(message)):
        classes.split(nominal_path, variant_paths)


@pytest.mark.parametrize("variant", ["upto-li1-sub", "single-other"])
def test_missing_variant_fails(tmp_path, variant):
    nominal_path, variant_paths = extractions(tmp_path)
    del variant_paths[variant]
    with pytest.raises(ClassError, match=re.escape(f"{nominal_path}: no extraction of variant {variant}")):
        classes.split(nominal_path, variant_paths)


# ---- linearity -----------------------------------------------------------

def test_split_linearity_miss(tmp_path):
    parts = classes.split(*extractions(tmp_path))
    assert classes.linearity_misses(parts) == [(pair("Y"), 14.5, 6.0)]


# singles of 3000 aF and -1000 aF allow 0.53 + 0.51 aF
EXCESSES = {
    pair("W"):        1.03,
    pair("X"):        -1.03,
    pair("Y"):        1.5,
    pair(("A", "Y")): -3.0,
    pair("Z"):        -1.05,
}


@pytest.mark.parametrize("order", [1, -1])
def test_misses_largest_first(order):
    keys = list(EXCESSES)[::order]
    singles = full({"li1-sub": 3000.0, "li1-poly": -1000.0})
    parts = Parts(
        nominal={key: 100.0 + list(EXCESSES).index(key) for key in keys},
        parts={key: full({"li1-sub": 2000.0}) for key in keys},
        interaction={key: EXCESSES[key] for key in keys},
        singles={key: dict(singles) for key in keys},
    )
    assert classes.linearity_misses(parts) == [
        (pair(("A", "Y")), 103.0, -3.0),
        (pair("Y"),        102.0, 1.5),
        (pair("Z"),        104.0, -1.05),
    ]


# ---- parts table ---------------------------------------------------------

def test_parts_round_trip(tmp_path):
    parts = classes.split(*extractions(tmp_path))
    path = tmp_path / "parts.csv"
    classes.write_parts(path, parts)

    read = classes.read_parts(path)
    assert read == parts
    assert path.read_text().splitlines()[0].split(",")[:3] == ["node_1", "node_2", "nominal_aF"]


def garble(path, change):
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_field(position, value):
    def change(lines):
        fields = lines[1].split(",")
        fields[position] = value
        lines[1] = ",".join(fields)
    return change


@pytest.mark.parametrize("case, change, message", [
    ("header",      lambda lines: lines.__setitem__(0, lines[0].replace("li1-sub", "li1-substrate")),
                    "{path}: not a parts table"),
    ("empty",       lambda lines: lines.clear(), "{path}: not a parts table"),
    ("short row",   lambda lines: lines.__setitem__(1, lines[1].rsplit(",", 1)[0]), "{path}:2: 23 fields"),
    ("long row",    lambda lines: lines.__setitem__(1, lines[1] + ",0"), "{path}:2: 25 fields"),
    ("nominal",     replace_field(2, "nokit"), "{path}:2: a value is not a number"),
    ("part",        replace_field(3, "nokit"), "{path}:2: a value is not a number"),
    ("interaction", replace_field(13, "nokit"), "{path}:2: a value is not a number"),
    ("last single", replace_field(23, ""), "{path}:2: a value is not a number"),
])
def test_garbled_parts_fail(tmp_path, case, change, message):
    path = tmp_path / "parts.csv"
    classes.write_parts(path, classes.split(*extractions(tmp_path)))
    garble(path, change)
    with pytest.raises(ClassError, match=re.escape(message.format(path=path))):
        classes.read_parts(path)


def test_missing_parts_fail(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(ClassError, match=re.escape(f"cannot read {path}")):
        classes.read_parts(path)


# ---- pending row ---------------------------------------------------------

ROW = "own:check:class_parts_single"
MISSES = {
    "sky130_fd_sc_hd__fa_1":    ["B", "CIN", "A", "COUT"],
    "sky130_fd_sc_hd__mux2i_2": ["VPWR", "S", "Y"],
    "sky130_fd_sc_hd__buf_8":   [],
}
OTHER_ROW = ("own:missing:timed_paths", "7 capacitors of nothing")


def reason(count):
    return f"{count} capacitors of the six cells miss the part-sum bound when each class is extracted alone"


def test_row_with_misses_passes():
    classes.check_linearity_row(MISSES, [OTHER_ROW, (ROW, reason(7))])


def test_no_row_no_misses_passes():
    classes.check_linearity_row({"sky130_fd_sc_hd__buf_8": []}, [OTHER_ROW])


def test_misses_without_row_fail():
    with pytest.raises(ClassError, match=f"7 capacitors .* not listed as {ROW}"):
        classes.check_linearity_row(MISSES, [OTHER_ROW])


@pytest.mark.parametrize("misses", [{}, {"sky130_fd_sc_hd__buf_8": [], "sky130_fd_sc_hd__fa_1": []}])
def test_row_without_misses_fails(misses):
    with pytest.raises(ClassError, match="remove the row"):
        classes.check_linearity_row(misses, [(ROW, reason(7))])


@pytest.mark.parametrize("count", [17, 6, 8, 70])
def test_row_other_count_fails(count):
    with pytest.raises(ClassError, match="measured count of 7 capacitors"):
        classes.check_linearity_row(MISSES, [OTHER_ROW, (ROW, reason(count))])
