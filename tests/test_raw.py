# ----------------------------------------------------------------------
# test_raw.py  ngspice binary raw files against spicelib
# ----------------------------------------------------------------------

import os
import string
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rawcorner.raw import RawFileError, read_raw

RESISTANCE = 1e3
CAPACITANCES = (1e-12, 2e-12)
DELAY = 1e-9
TSTOP = 12e-9
VECTORS = ["time", "v(in)", "v(out)", "i(vsrc)"]
UNITS = ["time", "voltage", "voltage", "current"]

# a missing ngspice makes these tests fail, never skip
needs_ngspice = pytest.mark.slow

CASES = Path(__file__).parent / "cases"
DECK_FIELDS = {
    "resistance": RESISTANCE, "capacitance_1": CAPACITANCES[0], "capacitance_2": CAPACITANCES[1],
    "delay": DELAY, "tstop": TSTOP,
}


def case_deck(name):
    return string.Template((CASES / "spice" / name).read_text()).substitute(DECK_FIELDS)


def title(name):
    return (CASES / "spice" / name).read_text().split("\n", 1)[0]


def header(name):
    # the first line says what the case is for and is no part of the header
    return (CASES / "raw" / name).read_text().split("\n", 1)[1]


def run_ngspice(folder, deck, *options):
    (folder / "deck.sp").write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    result = subprocess.run(
        ["ngspice", "-b", *options, "deck.sp"],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result


def spicelib_waves(path):
    from spicelib import RawRead

    raw = RawRead(str(path), dialect="ngspice", verbose=False)
    return [
        {name: plot.get_trace(name).get_wave(0) for name in plot.get_trace_names()}
        for plot in raw.plots
    ]


# ---- ngspice runs ----------------------------------------------------

@pytest.fixture(scope="module")
def control_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("control")
    run_ngspice(folder, case_deck("control.sp"))

    paths = {"tran": folder / "tran.raw", "ac": folder / "ac.raw"}
    for path in paths.values():
        assert path.is_file(), f"ngspice wrote no {path.name}"
    return paths


@pytest.fixture(scope="module")
def batch_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("batch")
    result = run_ngspice(folder, case_deck("batch.sp"), "-r", "batch.raw")
    return folder / "batch.raw", result.stdout


@pytest.mark.slow
@needs_ngspice
def test_plots_in_file_order(control_run):
    transients = read_raw(control_run["tran"])
    (ac,) = read_raw(control_run["ac"])

    assert len(transients) == 2
    for plot in transients:
        assert plot.title == title("control.sp")
        assert plot.name == "Transient Analysis"
        assert plot.flags == "real"
        assert plot.variables == VECTORS
        assert plot.units == UNITS
        assert all(plot[name].dtype == np.float64 for name in VECTORS)
        assert all(len(plot[name]) == len(plot) for name in VECTORS)

    assert ac.name == "AC Analysis"
    assert ac.flags == "complex"
    assert ac.variables == ["frequency", "v(in)", "v(out)", "i(vsrc)"]
    assert all(ac[name].dtype == np.complex128 for name in ac.variables)
    assert len(ac) == 51


@pytest.mark.slow
@needs_ngspice
@pytest.mark.parametrize("kind", ["tran", "ac"])
def test_every_vector_matches_spicelib(control_run, kind):
    plots = read_raw(control_run[kind])
    references = spicelib_waves(control_run[kind])

    assert len(references) == len(plots)
    for plot, reference in zip(plots, references):
        assert set(reference) == set(plot.variables)
        for name in plot.variables:
            assert len(plot[name]) == len(reference[name])
            np.testing.assert_allclose(plot[name], reference[name], rtol=1e-12, atol=0, err_msg=name)


@pytest.mark.slow
@needs_ngspice
def test_first_time_axis(control_run):
    time = read_raw(control_run["tran"])[0]["time"]

    assert time[0] == 0.0
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(TSTOP, rel=1e-9)


@pytest.mark.slow
@needs_ngspice
def test_rc_time_constant_of_each_plot(control_run):
    plots = read_raw(control_run["tran"])

    for plot, capacitance in zip(plots, CAPACITANCES):
        tau = RESISTANCE * capacitance
        for multiple in (0.5, 1.0, 2.0, 3.0):
            voltage = np.interp(DELAY + multiple * tau, plot["time"], plot["v(out)"])
            assert voltage == pytest.approx(1 - np.exp(-multiple), abs=2e-3)

        # resistor current
        current = (plot["v(in)"] - plot["v(out)"]) / RESISTANCE
        np.testing.assert_allclose(-plot["i(vsrc)"], current, rtol=0, atol=1e-12)


@pytest.mark.slow
@needs_ngspice
def test_ac_transfer(control_run):
    (ac,) = read_raw(control_run["ac"])

    frequency = ac["frequency"]
    assert np.all(frequency.imag == 0)

    expected = 1 / (1 + 2j * np.pi * frequency.real * RESISTANCE * CAPACITANCES[1])
    np.testing.assert_allclose(ac["v(out)"] / ac["v(in)"], expected, rtol=1e-9)


@pytest.mark.slow
@needs_ngspice
def test_batch_rawfile_point_count(batch_run):
    path, log = batch_run

    (plot,) = read_raw(path)
    (reference,) = spicelib_waves(path)

    rows = int(log.split("No. of Data Rows :")[1].split()[0])
    assert len(plot) == rows
    for name in VECTORS:
        np.testing.assert_allclose(plot[name], reference[name], rtol=1e-12, atol=0, err_msg=name)


@pytest.mark.slow
@needs_ngspice
@pytest.mark.parametrize("cut", ["1 byte", "8 bytes", "one row", "into second header"])
def test_truncated_copy_raises(control_run, tmp_path, cut):
    content = control_run["tran"].read_bytes()
    second = content.index(b"Title:", 1)
    ends = {
        "1 byte": len(content) - 1,
        "8 bytes": len(content) - 8,
        "one row": len(content) - 4 * 8,
        "into second header": second + 40,
    }
    path = tmp_path / "cut.raw"
    path.write_bytes(content[: ends[cut]])

    with pytest.raises(RawFileError, match="plot 2: .*truncated") as error:
        read_raw(path)
    assert "cut.raw" in str(error.value)


# ---- hand-built files ------------------------------------------------

HEADER = header("transient_header.txt")
COMPLEX_HEADER = header("ac_header.txt")

TABLE = np.arange(15, dtype=np.float64).reshape(5, 3) * 0.25 - 1.0
COMPLEX_TABLE = np.array(
    [[1e3 + 0j, 1 - 0.5j], [1e4 + 0j, 0.5 - 0.25j], [1e5 + 0j, -1e-300 + 3e300j]],
    dtype=np.complex128,
)


def hand_built(header=HEADER, table=TABLE):
    dtype = "<c16" if np.iscomplexobj(table) else "<f8"
    return header.encode() + table.astype(dtype).tobytes()


def test_hand_built_plots_read_exactly(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(hand_built() + hand_built(COMPLEX_HEADER, COMPLEX_TABLE))

    real, ac = read_raw(path)

    assert real.title == "hand built"
    assert real.variables == ["time", "v(a)", "i(vin)"]
    assert real.units == ["time", "voltage", "current"]
    assert len(real) == 5
    for column, name in enumerate(real.variables):
        assert np.array_equal(real[name], TABLE[:, column])

    assert ac.flags == "complex"
    assert ac.units == ["frequency", "voltage"]
    assert np.array_equal(ac["frequency"], COMPLEX_TABLE[:, 0])
    assert np.array_equal(ac["V(A)"], COMPLEX_TABLE[:, 1])


def test_lookup_ignores_case(tmp_path):
    path = tmp_path / "one.raw"
    path.write_bytes(hand_built())

    (plot,) = read_raw(path)

    assert plot["I(VIN)"] is plot["i(vin)"]
    assert set(plot.data) == {"time", "v(a)", "i(vin)"}
    with pytest.raises(KeyError, match="v\\(b\\)"):
        plot["v(b)"]


def test_point_count_padded_with_spaces(tmp_path):
    path = tmp_path / "padded.raw"
    path.write_bytes(hand_built(HEADER.replace("No. Points: 5", "No. Points: 5       ")))

    (plot,) = read_raw(path)

    assert len(plot) == 5


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("No. Points: 5", "No. Points: abc", "No. Points is not a count: 'abc'"),
        ("No. Points: 5", "No. Points: -5", "No. Points is not a count"),
        ("No. Points: 5", "No. Points: 5.0", "No. Points is not a count"),
        ("No. Points: 5\n", "", "no No. Points: line"),
        ("No. Variables: 3", "No. Variables: x", "No. Variables is not a count"),
        ("Title: hand built\n", "", "no Title: line"),
        ("Plotname: Transient Analysis\n", "", "no Plotname: line"),
        ("Flags: real\n", "", "no Flags: line"),
        ("Flags: real", "Flags: rael", "unknown flag 'rael'"),
        ("Flags: real", "Flags: real complex", "one of real or complex"),
        ("Variables:\n", "", "unknown header line '\\\\t0"),
        ("Date:", "Datum:", "unknown header line 'Datum:"),
        ("Plotname:", "Plotname\n", "unknown header line"),
        ("\t1\tv(a)\tvoltage", "\tone\tv(a)\tvoltage", "variable line 1 does not parse"),
        ("\t2\ti(vin)\tcurrent", "\t2\ti(vin)", "variable line 2 does not parse"),
        ("\t2\ti(vin)\tcurrent", "\t2\ti(vin)\tcurrent grid", "variable line 2 does not parse"),
        ("\t2\ti(vin)\tcurrent", "\t2\tV(A)\tvoltage", "vector names repeat"),
        ("No. Variables: 3", "No. Variables: 2", "expected Binary: after 2 variable lines"),
        ("No. Variables: 3", "No. Variables: 4", "variable line 3 does not parse"),
        ("No. Variables: 3", "No. Variables: 0", "No. Variables is 0"),
        ("Binary:", "Values:", "ASCII plot"),
        ("Title: hand built", "Title: hand built\nTitle: again", "second 'Title' line"),
        ("No. Points: 5", "No. Points: 6", "binary block is truncated: 120 bytes of 144"),
        ("No. Points: 5", "No. Points: 4", "24 bytes after plot 1 .* do not start a plot header"),
    ],
)
def test_garbled_header_raises(tmp_path, old, new, message):
    assert old in HEADER
    path = tmp_path / "garbled.raw"
    path.write_bytes(hand_built(HEADER.replace(old, new)))

    with pytest.raises(RawFileError, match=message) as error:
        read_raw(path)
    assert str(path) in str(error.value)


def test_garbled_second_plot_raises(tmp_path):
    path = tmp_path / "second.raw"
    garbled = HEADER.replace("No. Points: 5", "No. Points: five")
    path.write_bytes(hand_built() + hand_built(garbled))

    with pytest.raises(RawFileError, match="plot 2: No. Points is not a count"):
        read_raw(path)


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")

    with pytest.raises(RawFileError, match="empty.raw: file is empty"):
        read_raw(path)


def test_file_without_plot_raises(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("\n\nnot a raw file\n")

    with pytest.raises(RawFileError, match="text.raw: no plot"):
        read_raw(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="absent.raw: no such file"):
        read_raw(tmp_path / "absent.raw")
