# ----------------------------------------------------------------------
# test_checks_kernel.py  Own-check kernel: runs, crossings, lookup, rule
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from rawcorner.checks import kernel, table

ROOT = Path(__file__).resolve().parents[1]
RC_DECK = (ROOT / "tests" / "cases" / "checks" / "rc.sp").read_text()

# 1 kOhm and 1 pF behind a 1 V ramp from 0.1 ns to 0.101 ns: 50% at the
# ramp's middle plus RC ln 2
RAMP_MIDDLE = 0.1005e-9


def rc_half_time(capacitance):
    return RAMP_MIDDLE + 1e3 * capacitance * math.log(2)


def half_time(plot):
    return kernel.first_crossing(plot["time"], plot["v(out)"], 0.5, True)


def batch_deck(blocks):
    control = "\n".join(["set num_threads=1", "set filetype=binary", "set appendwrite", *blocks, "quit"])
    return RC_DECK.replace("set num_threads=1\n", f"{control}\n")


def block(number, *commands):
    return "\n".join([f"echo rc-run {number}", *commands, "write out.raw v(in) v(out)"])


# ---- batch runs --------------------------------------------------------

@pytest.mark.slow
def test_batch_deck_gives_one_plot_per_block_at_the_rc_time(tmp_path):
    text = batch_deck([block(0, "tran 1p 3n"), block(1, "alter c1 = 2p", "tran 1p 4n")])
    plots = kernel.run_deck("rc", text, tmp_path, [3e-9, 4e-9], "rc-run")
    assert len(plots) == 2
    assert half_time(plots[0]) == pytest.approx(rc_half_time(1e-12), abs=1e-12)
    assert half_time(plots[1]) == pytest.approx(rc_half_time(2e-12), abs=1e-12)


@pytest.mark.slow
def test_batch_block_whose_alter_fails_is_named(tmp_path):
    text = batch_deck([block(0, "tran 1p 3n"), block(1, "alter cmissing = 2p", "tran 1p 3n")])
    with pytest.raises(kernel.CheckError, match="deck rc, run 1: ngspice reports: .*cmissing"):
        kernel.run_deck("rc", text, tmp_path, [3e-9, 3e-9], "rc-run")


@pytest.mark.slow
def test_batch_deck_short_of_a_plot_or_of_its_stop_time_fails(tmp_path):
    text = batch_deck([block(0, "tran 1p 3n")])
    with pytest.raises(kernel.CheckError, match="1 plots for 2 runs"):
        kernel.run_deck("rc", text, tmp_path, [3e-9, 3e-9], "rc-run")
    with pytest.raises(kernel.CheckError, match="run 0: the plot ends before 4e-09 s"):
        kernel.run_deck("rc", text, tmp_path, [4e-9], "rc-run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(kernel.CheckError, match="not on PATH"):
        kernel.run_deck("rc", batch_deck([block(0, "tran 1p 3n")]), tmp_path, [3e-9], "rc-run")
    with pytest.raises(kernel.CheckError, match="not on PATH"):
        kernel.Pipe("rc", RC_DECK, tmp_path)


# ---- pipe runs ---------------------------------------------------------

def rc_step(pipe, label, *commands, tstop=3e-9):
    return pipe.step(label, [*commands, f"tran 1p {tstop:g}"], ["v(in)", "v(out)"], tstop)


@pytest.mark.slow
def test_pipe_steps_write_a_raw_file_each_from_one_process(tmp_path):
    with kernel.Pipe("rc", RC_DECK, tmp_path) as pipe:
        first = rc_step(pipe, "1 pF", "alter c1 = 1p")
        second = rc_step(pipe, "2 pF", "alter c1 = 2p", tstop=4e-9)
        assert pipe.process.poll() is None
    assert pipe.process.returncode == 0
    assert half_time(first) == pytest.approx(rc_half_time(1e-12), abs=1e-12)
    assert half_time(second) == pytest.approx(rc_half_time(2e-12), abs=1e-12)
    assert sorted(path.name for path in (tmp_path / "rc").glob("step_*.raw")) == ["step_1.raw", "step_2.raw"]


@pytest.mark.slow
@pytest.mark.parametrize("commands, message", [
    (["alter cmissing = 2p"], "step bad: ngspice reports: .*no such device.*cmissing"),
    (["alter @vin[pwl] = [ 0 0 0.2n 0 0.1n 1 ]"], "step bad: ngspice reports: .*non-increasing PWL"),
])
def test_failed_pipe_step_is_named_and_closes_ngspice(tmp_path, commands, message):
    pipe = kernel.Pipe("rc", RC_DECK, tmp_path)
    rc_step(pipe, "good")
    with pytest.raises(kernel.CheckError, match=message):
        rc_step(pipe, "bad", *commands)
    assert pipe.process.poll() is not None
    with pytest.raises(kernel.CheckError, match="step after: ngspice is closed"):
        rc_step(pipe, "after")


@pytest.mark.slow
def test_only_the_model_check_warning_passes_a_step(tmp_path):
    # ngspice prints an echo's text without a prompt, as it prints a warning
    with kernel.Pipe("rc", RC_DECK, tmp_path) as pipe:
        plot = rc_step(pipe, "eta0", "echo Warning: Eta0 = -0.0286127 is negative.")
        assert half_time(plot) == pytest.approx(rc_half_time(1e-12), abs=1e-12)
        with pytest.raises(kernel.CheckError, match="step vth0: ngspice reports: Warning: Vth0"):
            rc_step(pipe, "vth0", "echo Warning: Vth0 = -0.1 is negative.")


@pytest.mark.parametrize("line, allowed", [
    ("Warning: Eta0 = -0.0286127 is negative.", True),
    ("warning: eta0 = -3.28129e-02 is negative.", True),
    ("Warning: Eta0 = -0.0286127 is negative. Then a step failed", False),
    ("Warning: Vth0 = -0.1 is negative.", False),
    ("Warning: non-increasing PWL time points", False),
])
def test_model_warning_is_the_eta0_check_alone(line, allowed):
    assert bool(kernel.MODEL_WARNING.match(line)) is allowed


@pytest.mark.slow
def test_pipe_step_short_of_its_stop_time_fails(tmp_path):
    with kernel.Pipe("rc", RC_DECK, tmp_path) as pipe:
        with pytest.raises(kernel.CheckError, match="step short: the plot ends before 3e-09 s"):
            pipe.step("short", ["tran 1p 2n"], ["v(out)"], 3e-9)


@pytest.mark.slow
def test_deck_that_does_not_load_fails_the_load_step(tmp_path):
    text = RC_DECK.replace("c1 out 0 1p", '.include "missing.sp"')
    with pytest.raises(kernel.CheckError, match="step load: ngspice reports: .*missing.sp"):
        kernel.Pipe("rc", text, tmp_path)


# ---- crossings ---------------------------------------------------------

TIME = np.linspace(0.0, 1e-9, 2001)
# rises from 0.3 to 0.5 ns and falls from 0.7 to 0.8 ns
WAVE = np.interp(TIME, [0.0, 0.3e-9, 0.5e-9, 0.7e-9, 0.8e-9, 1e-9], [0.0, 0.0, 1.8, 1.8, 0.0, 0.0])


@pytest.mark.parametrize("level, rising, after, expected", [
    (0.9, True, 0.0, 0.4e-9),
    (0.36, True, 0.0, 0.34e-9),
    (0.9, False, 0.0, 0.75e-9),
    (0.9, False, 0.76e-9, None),
    (0.9, True, 0.41e-9, None),
])
def test_first_crossing_by_hand(level, rising, after, expected):
    if expected is None:
        with pytest.raises(kernel.CheckError, match=f"no {'rising' if rising else 'falling'} crossing"):
            kernel.first_crossing(TIME, WAVE, level, rising, after)
    else:
        assert kernel.first_crossing(TIME, WAVE, level, rising, after) == pytest.approx(expected, abs=1e-16)


def test_crossing_between_samples_is_interpolated():
    assert kernel.first_crossing([0.0, 1.0, 2.0], [0.0, 0.4, 2.0], 1.2, True) == pytest.approx(1.5, abs=1e-15)


@pytest.mark.parametrize("time, wave", [
    (TIME, WAVE[:-1]),
    (TIME[:1], WAVE[:1]),
    (TIME, np.where(TIME > 0.6e-9, np.nan, WAVE)),
])
def test_uneven_or_unfinished_wave_fails(time, wave):
    with pytest.raises(kernel.CheckError, match="empty, uneven or not finite"):
        kernel.first_crossing(time, wave, 0.9, True)


def test_transition_between_trip_points_over_the_derate():
    # 20% to 80% of the rise takes 0.12 ns, 90% to 10% of the fall 0.08 ns
    assert kernel.transition(TIME, WAVE, 0.36, 1.44, True, 1.0) == pytest.approx(0.12e-9, abs=1e-16)
    assert kernel.transition(TIME, WAVE, 0.36, 1.44, True, 0.5) == pytest.approx(0.24e-9, abs=1e-16)
    assert kernel.transition(TIME, WAVE, 0.18, 1.62, False, 1.0) == pytest.approx(0.08e-9, abs=1e-16)


# ---- table lookup ------------------------------------------------------

LOOKUP_1 = [0.1, 0.3, 0.7]
LOOKUP_2 = [0.01, 0.02, 0.05]
LOOKUP_VALUES = np.array([[1.0, 2.0, 4.0],
                          [3.0, 5.0, 11.0],
                          [6.0, 13.0, 29.0]])


def by_hand(i, j, u, v):
    corners = LOOKUP_VALUES
    return ((1 - u) * (1 - v) * corners[i, j] + u * (1 - v) * corners[i + 1, j]
            + (1 - u) * v * corners[i, j + 1] + u * v * corners[i + 1, j + 1])


@pytest.mark.parametrize("slew, load, expected", [
    (0.2, 0.015, by_hand(0, 0, 0.5, 0.5)),
    (0.6, 0.012, by_hand(1, 0, 0.75, 0.2)),        # last slew interval
    (0.15, 0.044, by_hand(0, 1, 0.25, 0.8)),       # last load interval
    (0.5, 0.035, by_hand(1, 1, 0.5, 0.5)),         # last interval of both
    (0.7, 0.05, 29.0),
    (0.1, 0.01, 1.0),
    (0.3, 0.02, 5.0),
])
def test_lookup_off_the_grid(slew, load, expected):
    assert table.lookup(LOOKUP_1, LOOKUP_2, LOOKUP_VALUES, slew, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(0.71, 0.02), (0.09, 0.02), (0.3, 0.051), (0.3, 0.0099)])
def test_lookup_outside_the_table_fails(slew, load):
    with pytest.raises(kernel.CheckError, match="outside"):
        table.lookup(LOOKUP_1, LOOKUP_2, LOOKUP_VALUES, slew, load)


# ---- pass rule ---------------------------------------------------------

@pytest.mark.parametrize("value, reference, passes", [
    (105.01, 100.0, False),     # just past 5%
    (94.99, 100.0, False),
    (104.99, 100.0, True),      # just inside 5%
    (95.01, 100.0, True),
    (22.01, 20.0, False),       # just past 2 ps, where 5% is 1 ps
    (17.99, 20.0, False),
    (21.99, 20.0, True),        # just inside 2 ps
    (18.01, 20.0, True),
])
def test_pass_rule_takes_the_larger_limit(value, reference, passes):
    assert table.within(value, reference, 0.05, 2.0) is passes


# ---- report rows -------------------------------------------------------

def test_row_table_gives_the_error_and_the_reason():
    rows = [table.Row("tt_025C_1v80_cmax", "sky130_fd_sc_hd__ebufn_4", "A combinational ~pos", "cell_rise",
                      "centre at 300 ps, 15 fF", 105.0, 100.0, "pass"),
            table.Row("-", "-", "-", "-", "-", reason="no signoff report")]
    lines = table.row_table(rows)
    assert lines[2] == ("| tt_025C_1v80_cmax | ebufn_4 | A combinational ~pos | cell_rise | centre at 300 ps, 15 fF "
                        "| 105.0 | 100.0 | +5.0 ps (+5.0%) | pass |")
    assert lines[3] == "| - | - | - | - | - | - | - | - | fail: no signoff report |"
    result = table.Result(rows)
    assert result.checked == rows[:1] and result.failed == rows[1:] and not result.passed
    assert not table.Result([]).passed
