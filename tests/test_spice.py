# ----------------------------------------------------------------------
# test_spice.py  Batch runs, failure detection and the deck cache
# ----------------------------------------------------------------------

import pytest

from rawcorner import kit, spice
from rawcorner.spice import Deck, DeckError

RC_DECK = """* rc deck
.include "{include}"
vin in 0 pulse(0 1 0.1n 10p 10p 5n 20n)
r1 in out 1k
{alter_target} out 0 1p
.control
set filetype=binary
set appendwrite
{points}
quit
.endc
.end
"""


def rc_deck(tmp_path, points, alter_target="c1", tmax=None, name="rc"):
    include = tmp_path / "extra.sp"
    if not include.exists():
        include.write_text("* nothing\n")
    blocks = []
    for capacitance, tstop in points:
        step = tmax or "10p"
        blocks.append(f"echo {spice.POINT_MARK} {len(blocks)}\n"
                      f"alter c1 {capacitance}\ntran {step} {tstop} 0 {step}\nwrite out.raw v(in) v(out)")
    text = RC_DECK.format(include=include, alter_target=alter_target, points="\n".join(blocks))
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


ABORT_DECK = """* buffer with a time step far below the device models' resolution
.lib "{models}" tt
.include "{cells}"
vvpwr VPWR 0 1.8
vvpb VPB 0 1.8
vvgnd VGND 0 0
vvnb VNB 0 0
xdut A VGND VNB VPB VPWR X sky130_fd_sc_hd__buf_8
vin A 0 pulse(0 1.8 0.1n 16.67p 16.67p 5n 20n)
cload X 0 1f
.control
set filetype=binary
echo {mark} 0
tran 1p 10n 0 1e-18
write out.raw v(a) v(x)
quit
.endc
.end
"""


@pytest.mark.slow
def test_aborted_transient_fails(tmp_path):
    # ngspice stops this transient with "Timestep too small" and exits 0
    cells = kit.cell_library() / "spice" / "sky130_fd_sc_hd.spice"
    text = ABORT_DECK.format(models=kit.combined_models(), cells=cells, mark=spice.POINT_MARK)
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
    assert len(list(cache.iterdir())) == 1
    spice.run_deck(deck, tmp_path / "runs", cache)
    assert len(list(cache.iterdir())) == 1
    (tmp_path / "extra.sp").write_text("* a changed netlist\n")
    spice.run_deck(deck, tmp_path / "runs", cache)
    assert len(list(cache.iterdir())) == 2
