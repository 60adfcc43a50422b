# ----------------------------------------------------------------------
# test_corners.py  The ten library corners: headers, grids, flag, rule
# ----------------------------------------------------------------------

import functools
import tomllib

import numpy as np
import pytest

from conftest import ROOT, read_library
from rawcorner import characterise, constraints, grids, kit, liberty, library, reference, shipped
from rawcorner.pending import rows

LIMITS = ROOT / "signoff" / "rawcorner.limits.toml"
PENDING = ROOT / "signoff" / "pending"
GRID_CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
EXTRAPOLATED_CORNER = "ss_150C_1v60_cmax"


def spec_corners():
    """The corner table of the specification, by name."""
    return {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}


@functools.lru_cache(maxsize=None)
def shipped_header(device):
    return shipped.read(device, [])[0]


@functools.lru_cache(maxsize=None)
def shipped_cells(device):
    return shipped.read(device, list(kit.CELLS))[1]


def condition_values(written):
    conditions = written.get_groups("operating_conditions")
    assert len(conditions) == 1
    group = conditions[0]
    return (str(group.args[0]).strip('"'), float(group["voltage"]), float(group["temperature"]),
            float(written["nom_voltage"]), float(written["nom_temperature"]))


def supplies(written):
    """The voltage_map values above ground, rounded to the microvolt."""
    values = {round(float(attribute.value[1]), 6)
              for attribute in written.attributes if attribute.name == "voltage_map"}
    return values - {0.0}


# ---- corner table ----------------------------------------------------------

def test_library_corners_are_those_of_the_specification():
    assert sorted(kit.LIBRARY_CORNERS) == sorted(spec_corners())


@pytest.mark.parametrize("name", kit.LIBRARY_CORNERS)
def test_header_values_follow_the_corner_table(name):
    spec = spec_corners()[name]
    corner = kit.library_corner(name)
    written = liberty.header(shipped_header(corner.device), corner, "test", set())
    conditions, voltage, temperature, nom_voltage, nom_temperature = condition_values(written)
    assert conditions == name and conditions.startswith(spec["process"] + "_")
    assert voltage == nom_voltage == pytest.approx(spec["vdd"], abs=1e-9)
    assert temperature == nom_temperature == pytest.approx(spec["temp"], abs=1e-9)
    assert supplies(written) == {round(spec["vdd"], 6)}
    # the rest of the header is the device corner's own
    assert written["default_max_transition"] == shipped_header(corner.device)["default_max_transition"]
    assert (written.get_groups("operating_conditions")[0]["process"]
            == shipped_header(corner.device).get_groups("operating_conditions")[0]["process"])


def test_150c_library_takes_the_ss_header_with_its_own_temperature():
    corner = kit.library_corner(EXTRAPOLATED_CORNER)
    assert (corner.device, corner.process, corner.interconnect, corner.temp) == ("ss_100C_1v60", "ss", "cmax", 150.0)
    assert corner.extrapolated
    assert not any(kit.library_corner(name).extrapolated for name in kit.LIBRARY_CORNERS if name != EXTRAPOLATED_CORNER)


# ---- committed libraries ---------------------------------------------------

def committed_library(name):
    """The parsed committed library of a corner, or None where a pending row drops it by the kit-median rule."""
    path = library.library_path(ROOT / "lib", name)
    if path.exists():
        return read_library(path)
    reason = dict(rows(PENDING.read_text())).get(f"rawcorner:liberty:{name}/present", "")
    assert "kit-median rule" in reason, f"{path.name} is not committed, and no pending row drops it by the rule"
    return None


@pytest.mark.parametrize("name", kit.LIBRARY_CORNERS)
def test_committed_library_header_follows_the_corner_table(name):
    written = committed_library(name)
    if written is None:
        return
    spec = spec_corners()[name]
    conditions, voltage, temperature, nom_voltage, nom_temperature = condition_values(written)
    assert str(written.args[0]).strip('"') == f"rawcorner_sky130_fd_sc_hd__{name}"
    assert conditions == name and conditions.startswith(spec["process"] + "_")
    assert voltage == nom_voltage == pytest.approx(spec["vdd"], abs=1e-9)
    assert temperature == nom_temperature == pytest.approx(spec["temp"], abs=1e-9)
    assert supplies(written) == {round(spec["vdd"], 6)}


@pytest.mark.parametrize("name", kit.LIBRARY_CORNERS)
def test_extrapolated_flag_only_on_the_150c_library(name):
    written = committed_library(name)
    if written is None:
        return
    defined = [define for define in written.defines if define.attribute_name == liberty.EXTRAPOLATED]
    comment = str(written["comment"])
    if name == EXTRAPOLATED_CORNER:
        assert str(written[liberty.EXTRAPOLATED]) == "true"
        assert [(define.group_name, define.attribute_type) for define in defined] == [("library", "boolean")]
        assert "extrapolated" in comment
    else:
        assert written[liberty.EXTRAPOLATED] is None and not defined
        assert "extrapolated" not in comment


def test_flag_written_once_by_the_header():
    corner = kit.library_corner(EXTRAPOLATED_CORNER)
    text = str(liberty.header(shipped_header(corner.device), corner, "test", set()))
    assert text.count('define ("extrapolated", "library", "boolean");') == 1
    assert text.count("extrapolated : true;") == 1
    plain = str(liberty.header(shipped_header("ss_100C_1v60"), kit.library_corner("ss_100C_1v60_cmax"), "test", set()))
    assert "extrapolated" not in plain


# ---- left-out rule -----------------------------------------------------------

PAST = reference.CellError("sky130_fd_sc_hd__a2bb2o_1", 3, 0.1001, 0.2, np.array([0.05, 0.1001, 0.2]))
WITHIN = reference.CellError("sky130_fd_sc_hd__buf_8", 3, 0.1000, 0.2, np.array([0.05, 0.1000, 0.2]))


@pytest.mark.parametrize("errors", [[PAST, WITHIN], [WITHIN, PAST]], ids=["past-first", "within-first"])
def test_left_out_rule_at_a_shipped_corner(errors):
    assert library.judged_by_kit(kit.library_corner("ss_100C_1v60"))
    assert library.kept_cells(errors) == ["sky130_fd_sc_hd__buf_8"]


@pytest.mark.parametrize("name, judged", [
    ("ss_100C_1v60", True), ("ff_n40C_1v95", True), ("tt_025C_1v80", True),
    ("ss_100C_1v60_cmax", False), ("ff_n40C_1v95_cmin", False), (EXTRAPOLATED_CORNER, False),
])
def test_only_the_shipped_corners_leave_cells_out(name, judged):
    assert library.judged_by_kit(kit.library_corner(name)) is judged


# ---- grids ---------------------------------------------------------------

@pytest.mark.parametrize("process", ["ss", "ff"])
def test_grid_file_starts_from_its_own_corner_indices(process):
    device = GRID_CORNERS[process]
    frozen = grids.read_grid_toml(ROOT / "grids" / f"{process}.toml")
    library.check_grid_corner(frozen, shipped_cells(device), device)
    assert {key[0] for key in frozen} == set(kit.CELLS)
    # a2bb2o_1's slews reach the corner's last kit slew: 5 ns at ss, 1.5 ns at ff
    last = {"ss": 5.0, "ff": 1.5}[process]
    assert frozen[("sky130_fd_sc_hd__a2bb2o_1", "A1_N", "X")]["index_1"][-1] == pytest.approx(last)


@pytest.mark.parametrize("process, device", [
    ("tt", "ss_100C_1v60"), ("tt", "ff_n40C_1v95"), ("ss", "ff_n40C_1v95"), ("ss", "tt_025C_1v80"),
    ("ff", "ss_100C_1v60"), ("ff", "tt_025C_1v80"),
])
def test_grid_of_another_corner_is_refused(process, device):
    frozen = grids.read_grid_toml(ROOT / "grids" / f"{process}.toml")
    with pytest.raises(library.LibraryError, match=f"does not start from the {device} kit's"):
        library.check_grid_corner(frozen, shipped_cells(device), device)


def test_grid_missing_one_kit_index_is_refused():
    device = "tt_025C_1v80"
    frozen = grids.read_grid_toml(ROOT / "grids" / "tt.toml")
    key = ("sky130_fd_sc_hd__buf_8", "A", "X")
    library.check_grid_corner({key: frozen[key]}, shipped_cells(device), device)
    trimmed = dict(frozen[key], index_1=frozen[key]["index_1"][:-1])
    with pytest.raises(library.LibraryError, match="index_1: 5 missing"):
        library.check_grid_corner({key: trimmed}, shipped_cells(device), device)


# ---- settling and phases per device corner ------------------------------

@pytest.mark.parametrize("device, process", [("ss_100C_1v60", "ss"), ("ff_n40C_1v95", "ff")])
def test_transition_ratio_is_the_kit_figure(device, process):
    ratio, entries = library.kit_transition_ratio(device, list(kit.CELLS))
    assert entries > 2000
    assert characterise.TRANSITION_RATIO[process] == pytest.approx(ratio, abs=5e-4)


def test_slow_corner_windows_are_no_shorter_than_its_edges():
    ratio = characterise.TRANSITION_RATIO["ss"]
    assert characterise.SETTLE_PER_FARAD["ss"] >= characterise.SETTLE_PER_FARAD["tt"] * ratio * 0.999
    assert constraints.PHASE_SCALE["ss"] >= ratio
    assert min(constraints.PHASE_SCALE.values()) == constraints.PHASE_SCALE["tt"] == 1.0


def test_probe_phases_lengthen_at_ss_only():
    search = constraints.data_searches("sky130_fd_sc_hd__sdfxtp_1", "D", constraints.HOLD, True)[0]
    tt = constraints.data_probe(search, 0.1e-9, 0.1e-9, 0.0, 1.8)
    ss = constraints.data_probe(search, 0.1e-9, 0.1e-9, 0.0, 1.6, constraints.phase_scale("ss"))
    ff = constraints.data_probe(search, 0.1e-9, 0.1e-9, 0.0, 1.95, constraints.phase_scale("ff"))
    phases = constraints.LOAD_HIGH + constraints.LOAD_LOW + constraints.CLASSIFY_AFTER
    assert ss.tstop - tt.tstop == pytest.approx(0.75 * phases, rel=1e-6)
    assert ff.tstop == tt.tstop
    with pytest.raises(constraints.SearchError, match="no probe phases for process nokit"):
        constraints.phase_scale("nokit")


# ---- kit offset of a scaled library ------------------------------------------

def written_report(tmp_path):
    errors = [
        reference.CellError("sky130_fd_sc_hd__buf_8", 3, 0.12, 0.3, np.array([0.12, 0.10, 0.30])),
        reference.CellError("sky130_fd_sc_hd__fa_1", 2, 0.03, 0.04, np.array([0.02, 0.04])),
    ]
    path = tmp_path / "kit_median_ss_100C_1v60.md"
    library.kit_report(path, kit.library_corner("ss_100C_1v60"), "rawcorner characterise --corner ss_100C_1v60",
                       errors, ["sky130_fd_sc_hd__fa_1"])
    return path


def test_kit_offset_is_read_from_the_report(tmp_path):
    medians, every = library.read_kit_offset(written_report(tmp_path))
    assert medians == {"sky130_fd_sc_hd__buf_8": 12.0, "sky130_fd_sc_hd__fa_1": 3.0}
    # the median over all five entries, not the median of the two cell medians
    assert every == pytest.approx(10.0)
    note = library.kit_offset_note("ss_100C_1v60", written_report(tmp_path))
    assert "10.00% over every entry" in note and "buf_8 12.00%" in note


def test_kit_offset_fails_without_its_report(tmp_path):
    with pytest.raises(library.LibraryError, match="no kit report"):
        library.read_kit_offset(tmp_path / "kit_median_ss_100C_1v60.md")


def test_kit_offset_fails_on_a_garbled_row(tmp_path):
    path = written_report(tmp_path)
    path.write_text(path.read_text().replace("| 12.00 |", "| twelve |"))
    with pytest.raises(library.LibraryError, match="garbled row"):
        library.read_kit_offset(path)


def test_kit_offset_fails_without_the_all_cells_row(tmp_path):
    path = written_report(tmp_path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "all cells" not in line))
    with pytest.raises(library.LibraryError, match="all cells row"):
        library.read_kit_offset(path)


# ---- cells left out by another gate --------------------------------------------

def test_cell_to_leave_out_must_be_one_characterised():
    with pytest.raises(library.LibraryError, match="not characterised: sky130_fd_sc_hd__nokit_1"):
        library.build_corner("ss_100C_1v60", ["sky130_fd_sc_hd__buf_8"], "build",
                             leave_out=["sky130_fd_sc_hd__nokit_1"])


def test_kit_report_names_a_cell_left_out_by_another_gate(tmp_path):
    errors = [reference.CellError("sky130_fd_sc_hd__sdfxtp_1", 2, 0.05, 0.06, np.array([0.04, 0.06]))]
    path = tmp_path / "kit.md"
    library.kit_report(path, kit.library_corner("ss_100C_1v60"), "rawcorner characterise --corner ss_100C_1v60",
                       errors, [], leave_out=["sky130_fd_sc_hd__sdfxtp_1"])
    text = path.read_text()
    assert "| sdfxtp_1 | 2 | 5.00 | 6.0 | no |" in text
    assert "sdfxtp_1 is compared here but left out of the library whatever the median" in text
