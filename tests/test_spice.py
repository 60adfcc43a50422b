# ----------------------------------------------------------------------
# test_spice.py  Batch runs, failure detection and the deck cache
# ----------------------------------------------------------------------

import os
import string
from pathlib import Path

import numpy as np
import pytest

from rawcorner import kit, spice
from rawcorner.spice import Deck, DeckError

CASES = Path(__file__).parent / "cases"


def case(name):
    return string.Template((CASES / "spice" / name).read_text())


def rc_deck(tmp_path, points, alter_target="c1", tmax=None, name="rc"):
    include = tmp_path / "extra.sp"
    if not include.exists():
        include.write_text("* nothing\n")
    blocks = []
    for capacitance, tstop in points:
        step = tmax or "10p"
        blocks.append(f"echo {spice.POINT_MARK} {len(blocks)}\n"
                      f"alter c1 {capacitance}\ntran {step} {tstop} 0 {step}\nwrite out.raw v(in) v(out)")
    text = case("rc.sp").substitute(include=include, alter_target=alter_target, points="\n".join(blocks))
    return Deck(name=name, text=text, points=[point[0] for point in points],
                tstops=[float(point[1].rstrip("n")) * 1e-9 for point in points], includes=[include])


# ---- runs --------------------------------------------------------------

@pytest.mark.slow
def test_two_points_give_two_plots(tmp_path):
    plots = spice.run_deck(rc_deck(tmp_path, [("1p", "4n"), ("2p", "6n")]), tmp_path / "runs")
    assert len(plots) == 2
    assert plots[1]["time"][-1] == pytest.approx(6e-9)


@pytest.mark.slow
def test_failed_alter_fails_naming_the_point(tmp_path):
    # ngspice exits 0 here and writes the plot with the old capacitor
    deck = rc_deck(tmp_path, [("1p", "4n"), ("2p", "4n")], alter_target="cother")
    with pytest.raises(DeckError, match=r"grid point 1p.*no such device"):
        spice.run_deck(deck, tmp_path / "runs")


@pytest.mark.slow
def test_aborted_transient_fails(tmp_path):
    # ngspice stops this transient with "Timestep too small" and exits 0
    cells = kit.cell_library() / "spice" / "sky130_fd_sc_hd.spice"
    text = case("tiny_step.sp").substitute(models=kit.combined_models(), cells=cells, mark=spice.POINT_MARK)
    deck = Deck(name="abort", text=text, points=["1f"], tstops=[10e-9])
    with pytest.raises(DeckError, match=r"grid point 1f.*(?i:timestep too small|abort)"):
        spice.run_deck(deck, tmp_path / "runs")


def test_short_plot_fails():
    deck = Deck(name="d", text="", points=["a", "b"], tstops=[1e-9, 1e-9])

    class Plot(dict):
        pass

    complete = Plot(time=[0.0, 1e-9])
    short = Plot(time=[0.0, 0.5e-9])
    with pytest.raises(DeckError, match="before its tstop"):
        spice.check_plots(deck, [complete, short])
    with pytest.raises(DeckError, match="1 plots for 2 grid points"):
        spice.check_plots(deck, [complete])


def fake_ngspice(tmp_path, monkeypatch, raw):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(case("ngspice_without_log.sh").substitute(raw=raw))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_run_without_log_fails(tmp_path, monkeypatch):
    # a complete plot, so only the missing log can fail the run
    header = (CASES / "raw" / "transient_header.txt").read_text().split("\n", 1)[1]
    table = np.zeros((5, 3))
    table[:, 0] = np.linspace(0.0, 1e-9, 5)
    raw = tmp_path / "complete.raw"
    raw.write_bytes(header.encode() + table.astype("<f8").tobytes())
    fake_ngspice(tmp_path, monkeypatch, raw)

    with pytest.raises(DeckError, match="log"):
        spice.run_deck(rc_deck(tmp_path, [("1p", "1n")]), tmp_path / "runs")


@pytest.mark.parametrize("end, complete", [
    (1 - 2e-9, False),
    (1 - 0.5e-9, True),
    (1.0, True),
    (1 + 1e-6, True),
])
def test_plot_end_within_tstop_slack(end, complete):
    # the slack is 1e-9 of tstop
    deck = Deck(name="d", text="", points=["p0"], tstops=[10e-9])
    plots = [{"time": np.array([0.0, 10e-9 * end])}]
    if complete:
        spice.check_plots(deck, plots)
    else:
        with pytest.raises(DeckError, match="before its tstop"):
            spice.check_plots(deck, plots)


def test_log_with_error_names_the_point():
    deck = Deck(name="d", text="", points=["p0", "p1"], tstops=[1.0, 1.0])
    log = (f"{spice.POINT_MARK} 0\nNo. of Data Rows : 10\n"
           f"{spice.POINT_MARK} 1\nError: no such device or model name cx\n")
    with pytest.raises(DeckError, match="grid point p1"):
        spice.check_log(deck, log)


def test_abort_after_row_count_names_its_own_point():
    # ngspice prints the row count of an aborted transient before the abort
    deck = Deck(name="d", text="", points=["p0", "p1"], tstops=[1.0, 1.0])
    log = (f"{spice.POINT_MARK} 0\nNo. of Data Rows : 4413\n"
           "doAnalyses: TRAN:  Timestep too small; time = 8.79e-08\n"
           f"{spice.POINT_MARK} 1\nNo. of Data Rows : 22285\n")
    with pytest.raises(DeckError, match="grid point p0"):
        spice.check_log(deck, log)


@pytest.mark.parametrize("mark", ["", " x", " 2", " 1 extra"])
def test_garbled_point_mark_fails(mark):
    deck = Deck(name="d", text="", points=["p0", "p1"], tstops=[1.0, 1.0])
    with pytest.raises(DeckError, match="garbled point mark"):
        spice.check_log(deck, f"{spice.POINT_MARK}{mark}\nNo. of Data Rows : 10\n")


# ---- cache -------------------------------------------------------------

def test_cache_key_follows_included_file(tmp_path):
    deck = rc_deck(tmp_path, [("1p", "4n")])
    first = spice.deck_key(deck)
    (tmp_path / "extra.sp").write_text("* a changed netlist\n")
    assert spice.deck_key(deck) != first


@pytest.mark.slow
def test_cache_reuses_unchanged_deck_only(tmp_path):
    cache = tmp_path / "cache"
    deck = rc_deck(tmp_path, [("1p", "4n")])
    spice.run_deck(deck, tmp_path / "runs", cache)
    assert len(list(cache.glob("*.raw"))) == 1 == len(list(cache.glob("*.log")))
    usage = {}
    spice.run_deck(deck, tmp_path / "runs", cache, usage)
    assert usage["cached"] and len(list(cache.glob("*.raw"))) == 1
    (tmp_path / "extra.sp").write_text("* a changed netlist\n")
    spice.run_deck(deck, tmp_path / "runs", cache)
    assert len(list(cache.glob("*.raw"))) == 2

    # a passed deck leaves no run folder, its raw file being in the cache
    assert list((tmp_path / "runs").iterdir()) == []


def stopped_rc_deck(tmp_path, level="0.999"):
    """Two RC steps, the second stopped once the ramp has ended and out has settled to level."""
    deck = rc_deck(tmp_path, [("1p", "4n"), ("1p", "4n")], name="stopped")
    stop = f"stop when v(in) > 0.9999 when v(out) > {level}\n"
    marker = f"echo {spice.POINT_MARK} 1\n"
    deck.text = deck.text.replace(marker, marker + "delete all\n" + stop)
    deck.stops = [False, True]
    deck.ramp_ends = [0.11e-9, 0.11e-9]
    return deck


@pytest.mark.slow
def test_plot_ended_by_its_stop_passes_and_is_cached_with_its_log(tmp_path):
    cache = tmp_path / "cache"
    plots = spice.run_deck(stopped_rc_deck(tmp_path), tmp_path / "runs", cache)

    # 1 - exp(-t / 1 ns) reaches 0.999 at 6.9 ns, after the 4 ns tstop of the first plot
    assert plots[0]["time"][-1] == pytest.approx(4e-9)
    assert 0.11e-9 < plots[1]["time"][-1] < 4e-9 or plots[1]["time"][-1] == pytest.approx(4e-9)

    # the cached raw file is checked against the cached log
    usage = {}
    again = spice.run_deck(stopped_rc_deck(tmp_path), tmp_path / "runs", cache, usage)
    assert usage["cached"] and again[1]["time"][-1] == plots[1]["time"][-1]
    (log,) = cache.glob("*.log")
    log.unlink()
    spice.run_deck(stopped_rc_deck(tmp_path), tmp_path / "runs", cache, usage)
    assert not usage["cached"]


@pytest.mark.slow
def test_stop_that_fires_is_read_from_the_log(tmp_path):
    # out reaches 0.5 near 0.8 ns, well inside the 4 ns tstop
    plots = spice.run_deck(stopped_rc_deck(tmp_path, "0.5"), tmp_path / "runs")
    assert 0.7e-9 < plots[1]["time"][-1] < 0.9e-9


def test_stopped_plot_needs_its_stop_in_the_log_and_past_its_ramp():
    deck = Deck(name="d", text="", points=["p0", "p1"], tstops=[4e-9, 4e-9], stops=[False, True],
                ramp_ends=[0.11e-9, 0.11e-9])
    complete = {"time": np.array([0.0, 4e-9])}
    stopped = {"time": np.array([0.0, 0.8e-9])}
    spice.check_plots(deck, [complete, stopped], {1})
    with pytest.raises(DeckError, match="log reports no stop"):
        spice.check_plots(deck, [complete, stopped], set())
    with pytest.raises(DeckError, match="holds no stop"):
        spice.check_plots(deck, [stopped, complete], {0})
    with pytest.raises(DeckError, match="before its input ramp ends"):
        spice.check_plots(deck, [complete, {"time": np.array([0.0, 0.1e-9])}], {1})


def test_log_names_the_points_that_their_stop_ended():
    deck = Deck(name="d", text="", points=["p0", "p1", "p2"], tstops=[1.0] * 3)
    log = (f"{spice.POINT_MARK} 0\nNo. of Data Rows : 10\n"
           f"{spice.POINT_MARK} 1\n4 : condition met: stop  when v(a) > 1.79982 when v(x) > 1.7982\n"
           "doAnalyses: pause requested\ntran simulation interrupted\n"
           f"{spice.POINT_MARK} 2\nNo. of Data Rows : 10\n")
    assert spice.check_log(deck, log) == {1}
    with pytest.raises(DeckError, match="stop condition met before any point"):
        spice.check_log(deck, "3 : condition met: stop  when v(a) > 1\n")


def test_model_files_follow_includes_outside_the_folder():
    # corners/tt/specialized_cells.spice and others include sky130_fd_pr files
    files = spice.model_includes("cell.spice")
    folder = kit.combined_models().parent
    outside = [path for path in files[1:-1] if folder not in path.parents]
    assert files[0] == folder and files[-1].name == "cell.spice"
    assert any(path.name == "sky130_fd_pr__esd_nfet_01v8__tt.corner.spice" for path in outside)
    assert all(path.is_file() for path in outside)


# ---- the one warning a pipe step may print ---------------------------------

@pytest.mark.parametrize("line, allowed", [
    ("Warning: Eta0 = -0.0286127 is negative.", True),
    ("Warning: Eta0 = -0.0344511 is negative.", True),
    ("Warning: Eta0 = -0.0286127 is negative. Then a step failed", False),
    ("Warning: Vth0 = -0.1 is negative.", False),
    ("Warning: non-increasing PWL time points", False),
])
def test_model_check_is_the_eta0_warning_alone(line, allowed):
    assert bool(spice.MODEL_CHECK.match(line)) is allowed
    assert spice.PIPE_FAILURES.search(line)


def test_session_step_passes_the_model_check_and_fails_another_warning(tmp_path):
    deck = "* rc\nvin in 0 pwl(0 0 0.1n 0 0.101n 1)\nr1 in out 1k\nc1 out 0 1p\n.end\n"
    with spice.Session("eta0", deck, tmp_path) as session:
        plot = session.run("eta0", ["echo Warning: Eta0 = -0.0286127 is negative.", "tran 1p 3n"], ["v(out)"], 3e-9)
        assert float(plot["v(out)"][-1]) > 0.9
        with pytest.raises(spice.DeckError, match="step vth0: ngspice reports: Warning: Vth0"):
            session.run("vth0", ["echo Warning: Vth0 = -0.1 is negative.", "tran 1p 3n"], ["v(out)"], 3e-9)
