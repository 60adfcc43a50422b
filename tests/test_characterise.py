# ----------------------------------------------------------------------
# test_characterise.py  Stimulus timing and one hard grid point
# ----------------------------------------------------------------------

import re
import string
import subprocess
from pathlib import Path

from dataclasses import replace

import numpy as np
import pytest

from conftest import ac_plots, corner_netlist, read_library, run_case_deck
from rawcorner import arcs, characterise, kit, measure, shipped, spice
from rawcorner.extract import extract_cell, subckt_ports

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

# a2bb2o_1 misses the kit median at nominal interconnect, so the cmax library holds the entry
CORNER = "tt_025C_1v80_cmax"
LIBRARY = ROOT / "lib" / f"rawcorner_sky130_fd_sc_hd__{CORNER}.lib"

CELL = "sky130_fd_sc_hd__buf_8"


def test_stimulus_ramp_is_slew_over_the_thresholds():
    shape = characterise.waveform(0.6e-9, 1e-15, 8, "tt")
    assert shape.ramp == pytest.approx(1e-9, abs=0)
    assert shape.tstop > shape.edge_delay + 2 * shape.ramp
    assert shape.width > shape.tstop


@pytest.mark.parametrize("slew, load", [(1.77e-9, 5e-12), (1e-11, 5e-12), (5e-9, 5e-16), (0.6e-9, 1e-15)])
def test_tstop_lies_off_the_step_grid(slew, load):
    shape = characterise.waveform(slew, load, 8, "tt")
    steps = shape.tstop / shape.tmax
    assert abs(steps - round(steps)) > 0.1


def test_tstop_on_the_grid_without_its_offset(monkeypatch):
    # the case that stopped ngspice lands on the grid when the offset is removed
    monkeypatch.setattr(characterise, "TSTOP_OFFSET", 0.0)
    shape = characterise.waveform(1.77e-9, 5e-12, 8, "tt")
    steps = shape.tstop / shape.tmax
    assert abs(steps - round(steps)) < 0.01


@pytest.mark.parametrize("slew, load, strength, expected", [
    (1e-12, 1e-16, 1, characterise.TMAX_FLOOR),          # below the floor
    (5e-9, 1e-10, 1, characterise.TMAX_CEILING),         # above the ceiling
    (0.03e-9, 1e-12, 1, 0.05e-9 / 5),                    # a fifth of the ramp
    (1e-9, 1e-15, 1, (45e-12 + 7.5e-12) / 30),           # a thirtieth of the expected edge
    (1e-9, 8e-15, 8, (45e-12 + 7.5e-12) / 30),           # the load over the drive strength
    (0.03e-9, 33e-15, 1, (45e-12 + 247.5e-12) / 30),     # the edge's 9.75 ps just under the ramp's 10 ps
    (0.03e-9, 35e-15, 1, 0.05e-9 / 5),                   # the ramp's 10 ps just under the edge's 10.25 ps
])
def test_time_step_bound(slew, load, strength, expected):
    assert characterise.waveform(slew, load, strength, "tt").tmax == pytest.approx(expected, rel=1e-5, abs=0)


@pytest.mark.parametrize("slew, load", [(0.06e-9, 1e-12), (1e-9, 1e-15), (5e-9, 1e-10)])
def test_reference_takes_a_tenth_of_the_step(slew, load):
    policy = characterise.waveform(slew, load, 1, "tt")
    reference = characterise.waveform(slew, load, 1, "tt", reference=True)
    assert reference.tmax == pytest.approx(policy.tmax / 10, rel=1e-5, abs=0)
    assert reference.tstop == pytest.approx(policy.tstop, rel=0.05)


def test_process_without_transition_ratio_fails(monkeypatch):
    monkeypatch.delitem(characterise.TRANSITION_RATIO, "ss")
    with pytest.raises(characterise.CharacteriseError, match="transition ratio for process ss"):
        characterise.waveform(0.1e-9, 1e-15, 1, "ss")


# ---- stop ----------------------------------------------------------------

@pytest.mark.parametrize("sense, input_rising, expected", [
    ("positive_unate", True, "stop when v(A) > 1.79982 when v(X) > 1.7982"),
    ("positive_unate", False, "stop when v(A) < 0.00018 when v(X) < 0.0018"),
    ("negative_unate", True, "stop when v(A) > 1.79982 when v(X) < 0.0018"),
    ("negative_unate", False, "stop when v(A) < 0.00018 when v(X) > 1.7982"),
])
def test_stop_waits_for_the_ramp_and_a_tenth_of_a_percent(sense, input_rising, expected):
    arc = arcs.Arc(CELL, "X", "A", sense, ())
    assert characterise.stop_condition(arc, 1.8, input_rising) == expected


def test_disable_stop_waits_for_a_fifth_of_the_swing_past_the_driven_level():
    found = {arc.output_rising: arc for arc in arcs.three_state_arcs(EBUFN, "Z", "!A", "TE_B", ["A", "TE_B"])
             if arc.timing_type == arcs.DISABLE}
    # the driven level lies within 10% of its rail, so Z stops 30% from the rail
    assert characterise.stop_condition(found[True], 1.8, True) == "stop when v(TE_B) > 1.79982 when v(Z) > 0.54"
    assert characterise.stop_condition(found[False], 1.8, True) == "stop when v(TE_B) > 1.79982 when v(Z) < 1.26"


def test_deck_stops_every_point_but_the_table_s_first(monkeypatch):
    monkeypatch.setattr(spice, "model_includes", lambda netlist: [])
    job = fake_job([(1e-11, 5e-16), (1e-10, 1e-14)])
    deck = characterise.arc_deck(job)
    blocks = deck.text.split(f"echo {spice.POINT_MARK} ")[1:]
    assert all(block.startswith(f"{number}\ndelete all\n") for number, block in enumerate(blocks))
    assert ["stop when" in block for block in blocks] == [False, False, True, True] == deck.stops

    # a stopped point's block takes up a pause left pending before the next point
    assert [block.rstrip().endswith(f"delete all\n{characterise.FLUSH}") for block in blocks[:-1]] == \
           [False, False, True]
    assert deck.ramp_ends == [pytest.approx(1e-10 + 0.9999e-11 / 0.6)] * 2 + [pytest.approx(1e-10 + 0.9999e-10 / 0.6)] * 2
    assert ".save v(A) v(X) i(vin)" in deck.text.splitlines()

    # a later piece of the table stops from its first point on; a reference run never stops
    assert characterise.arc_deck(replace(job, first=40)).stops == [True] * 4
    reference = characterise.arc_deck(replace(job, reference=True))
    assert reference.stops == [False] * 4 and "stop when" not in reference.text
    assert reference.name.endswith("__reference")


def test_armed_stop_that_never_fires_reruns_the_point():
    arc = arcs.Arc(CELL, "X", "A", "positive_unate", ())
    corner = kit.library_corner("tt_025C_1v80")
    point = (0.1e-9, 1e-14)
    shape = characterise.waveform(*point, 8, "tt")
    time = np.linspace(0.0, shape.tstop, 400)
    edge = np.clip((time - shape.edge_delay) / shape.ramp, 0.0, 1.0) * 1.8
    output = 1.8 * (1 - np.exp(-np.clip(time - shape.edge_delay - shape.ramp, 0.0, None) / 50e-12))
    plot = {"time": time, "v(a)": edge, "v(x)": output, "i(vin)": np.zeros_like(time)}
    characterise.measure_edge(arc, corner, point, plot, 8, True)
    with pytest.raises(characterise.Unsettled, match="not within 0.1% of its rail"):
        characterise.measure_edge(arc, corner, point, plot, 8, True, armed=True)

    # the same plot ended by its stop is measured
    ended = {name: values[:300] for name, values in plot.items()}
    characterise.measure_edge(arc, corner, point, ended, 8, True, armed=True)


# ---- decks and edges ---------------------------------------------------

def fake_job(points, cell="sky130_fd_sc_hd__buf_8"):
    arc = arcs.combinational_arcs(cell, "X", "A", ["A"])[0]
    return characterise.Job(arc=arc, corner=kit.library_corner("tt_025C_1v80"), netlist="cell.spice",
                            ports=["A", "VGND", "VNB", "VPB", "VPWR", "X"], points=points,
                            run_root="runs", cache_dir="")


def test_every_edge_starts_from_the_dc_state(monkeypatch):
    monkeypatch.setattr(spice, "model_includes", lambda netlist: [])
    deck = characterise.arc_deck(fake_job([(1e-11, 5e-16), (1e-10, 1e-14)]))
    pulses = [line for line in deck.text.splitlines() if line.startswith("alter @vin[pulse]")]
    assert len(pulses) == 4 == len(deck.points) == len(deck.tstops)
    assert [pulse.split()[3:5] for pulse in pulses] == [["0", "1.8"], ["1.8", "0"]] * 2
    assert deck.points[1] == "(0.01 ns, 0.0005 pF) falling input"
    assert deck.text.count("\ntran ") - deck.text.count(f"\n{characterise.FLUSH}\n") == 4


def test_missing_edge_plot_names_point_and_edge(monkeypatch):
    monkeypatch.setattr(spice, "model_includes", lambda netlist: [])
    deck = characterise.arc_deck(fake_job([(1e-11, 5e-16), (1e-10, 1e-14)]))
    plot = {"time": np.linspace(0, max(deck.tstops), 10)}
    with pytest.raises(spice.DeckError, match=r"\(0.1 ns, 0.01 pF\) falling input"):
        spice.check_plots(deck, [plot] * 3)


# ---- pool --------------------------------------------------------------

def test_workers_follow_the_usable_cpus(monkeypatch):
    monkeypatch.setattr(characterise.os, "sched_getaffinity", lambda pid: {0, 1})
    monkeypatch.setattr(characterise.os, "cpu_count", lambda: 8)
    assert characterise.workers_available() == 2


@pytest.mark.parametrize("workers, expected", [(1, None), (2, None), (3, 167), (8, 63), (64, 16)])
def test_deck_size_follows_workers(workers, expected):
    assert characterise.deck_size(1000, workers) == expected


def test_split_keeps_every_point_once_in_order():
    job = fake_job([(float(number), 1e-15) for number in range(255)])
    pieces = characterise.split_job(job, 63)
    assert [point for piece in pieces for point in piece.points] == job.points
    # 255 points in decks of at most 63: five equal decks of 51
    assert [piece.first for piece in pieces] == [0, 51, 102, 153, 204]
    assert max(len(piece.points) for piece in pieces) <= 63
    assert characterise.split_job(job, None) == [job]


def test_longest_deck_runs_first_and_results_keep_job_order(monkeypatch):
    order = []

    def fake_run(job):
        order.append((job.arc.related, len(job.points), job.first))
        values = {name: np.array([slew for slew, _ in job.points]) for name in characterise.TABLES}
        return job, values, [(1.0, 1.0)] * len(job.points), {"cpu_seconds": 1.0}

    monkeypatch.setattr(characterise, "run_job", fake_run)
    short = fake_job([(float(number), 0.0) for number in range(20)])
    long = fake_job([(float(number), 0.0) for number in range(100, 300)])
    merged = characterise.run_jobs([short, long], workers=1)

    assert [length for _, length, _ in order] == sorted((length for _, length, _ in order), reverse=True)
    assert list(merged[0][1]["cell_rise"]) == [float(number) for number in range(20)]
    assert list(merged[1][1]["cell_rise"]) == [float(number) for number in range(100, 300)]
    assert merged[1][3]["decks"] == 1 and merged[1][3]["cpu_seconds"] == 1.0


@pytest.mark.slow
def test_point_that_stopped_ngspice_runs(tmp_path):
    # 1.77 ns and 5 pF once ended in "timestep too small" at tstop
    netlist = extract_cell(CELL, tmp_path / "extract")
    arc = arcs.combinational_arcs(CELL, "X", "A", ["A"])[0]
    job = characterise.Job(
        arc=arc, corner=kit.library_corner("tt_025C_1v80"), netlist=str(netlist),
        ports=subckt_ports(netlist), points=[(1.77e-9, 5e-12)],
        run_root=str(tmp_path / "runs"), cache_dir="",
    )
    _, values, _, _ = characterise.run_job(job)
    assert 1e-9 < values["rise_transition"][0] < 20e-9


def test_process_without_settling_figure_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.waveform(0.1e-9, 1e-15, 1, "nokit")


# ---- second simulation from the DC state -------------------------------

def library_entry(cell, related, when, table):
    """First entry and first indices of one timing table of the committed library."""
    library = read_library(LIBRARY)
    found = library.get_groups("cell", cell)[0]
    for timing in found.get_groups("pin", "X")[0].get_groups("timing"):
        if timing["related_pin"] == related and timing["when"] == when:
            group = timing.get_groups(table)[0]
            values = group.get_array("values")
            index_1, index_2 = group.get_array("index_1")[0], group.get_array("index_2")[0]
            return float(values[0][0]), float(index_1[0]), float(index_2[0])
    raise AssertionError(f"no {table} of {related} with when {when} in {LIBRARY}")


@pytest.mark.slow
def test_falling_b1_matches_a_run_from_the_dc_state(extraction, tmp_path):
    # the history effect of a falling edge after its own rising edge was 7 ps here
    cell = "sky130_fd_sc_hd__a2bb2o_1"
    entry, slew, load = library_entry(cell, "B1", "A1_N&A2_N&B2", "cell_fall")
    _, netlist = corner_netlist(extraction, tmp_path, CORNER, cell)

    edge_end = 100e-12 + slew * 1e-9 / (measure.SLEW_UPPER - measure.SLEW_LOWER)
    deck = string.Template((CASES / "a2bb2o_1_b1_fall.sp").read_text()).substitute(
        models=kit.combined_models(), netlist=netlist,
        edge_end=f"{edge_end:.6g}", load=f"{load * 1e-12:.6g}", tstop="2n")
    plot = run_case_deck(tmp_path, deck, "b1 falling", 2e-9)
    delay = measure.delay(plot["time"], plot["v(b1)"], plot["v(x)"], 1.8, False, False)

    assert delay * 1e9 == pytest.approx(entry, abs=0.5e-3)


# ---- test decks and their runners ----------------------------------------

CASE_DECKS = sorted(CASES.rglob("*.sp"))
TIME_LIMIT = re.compile(r"\btimeout\s*=")


def control_lines(text):
    """Stripped lines inside a deck's .control blocks."""
    lines, inside = [], False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif inside:
            lines.append(line.strip())
    return lines


def test_thread_check_reads_only_control_blocks():
    outside = "* deck\nset num_threads=1\n.control\n* set num_threads=1\nrun\n.endc\nset num_threads=1\n.end\n"
    assert "set num_threads=1" not in control_lines(outside)
    assert "set num_threads=1" in control_lines("* deck\n.CONTROL\n  set num_threads=1\n.ENDC\n.end\n")


def test_case_decks_are_found():
    names = {path.relative_to(CASES).as_posix() for path in CASE_DECKS}
    assert {"pin_ac.sp", "z_ac.sp", "spice/batch.sp", "spice/rc.sp"} <= names


@pytest.mark.parametrize("path", CASE_DECKS, ids=lambda path: path.relative_to(CASES).as_posix())
def test_every_case_deck_runs_one_thread(path):
    assert "set num_threads=1" in control_lines(path.read_text())


class Started(Exception):
    pass


@pytest.mark.parametrize("runner", ["run_case_deck", "ac_plots"])
def test_case_runners_start_ngspice_with_one_thread(tmp_path, monkeypatch, runner):
    seen = {}

    def fake_run(command, **options):
        seen.update(command=command, options=options)
        raise Started

    monkeypatch.setattr(subprocess, "run", fake_run)
    with pytest.raises(Started):
        if runner == "run_case_deck":
            run_case_deck(tmp_path, "* deck\n.end\n", "point", 1e-9)
        else:
            fields = dict(models="models.lib", process="tt", netlist="cell.spice", temp=25, vdd=1.8, pin="A",
                          output="X", load="0.5f", ports="A VGND VNB VPB VPWR X", cell=CELL)
            ac_plots(tmp_path, CASES / "pin_ac.sp", fields, [0.0, 0.9], "vin", "vin", 1e6)
    assert seen["command"][0] == "ngspice"
    assert seen["options"]["env"]["OMP_NUM_THREADS"] == "1"
    assert "timeout" not in seen["options"]


def test_no_test_or_run_has_a_time_limit():
    sources = sorted(Path(__file__).parent.glob("*.py")) + sorted((ROOT / "src" / "rawcorner").rglob("*.py"))
    assert len(sources) > 20
    limited = [f"{path.relative_to(ROOT)}:{number}"
               for path in sources
               for number, line in enumerate(path.read_text().splitlines(), start=1)
               if TIME_LIMIT.search(line)]
    assert limited == []


# ---- missing crossings ------------------------------------------------

def buffer_plot(case):
    """A buffer's edge whose output is stuck low, or switches before the input's mid-point."""
    cell = "sky130_fd_sc_hd__buf_8"
    corner = kit.library_corner("tt_025C_1v80")
    arc = arcs.Arc(cell, "X", "A", "positive_unate", ())
    point = (0.1e-9, 1e-15)
    strength = characterise.drive_strength(cell)
    shape = characterise.waveform(*point, strength, corner.process)
    time = np.linspace(0.0, shape.tstop, 20001)
    stimulus = corner.vdd * np.clip((time - shape.edge_delay) / shape.ramp, 0.0, 1.0)
    if case == "stuck":
        response = np.zeros_like(time)
    else:
        response = corner.vdd * np.clip((time - shape.edge_delay) / (0.2 * shape.ramp), 0.0, 1.0)
    plot = {"time": time, "v(a)": stimulus, "v(x)": response, "i(vin)": np.zeros_like(time)}
    return arc, corner, point, plot, strength, shape


def test_output_without_crossing_fails_the_point():
    arc, corner, point, plot, strength, _ = buffer_plot("stuck")
    with pytest.raises(characterise.CharacteriseError, match="output not settled"):
        characterise.measure_edge(arc, corner, point, plot, strength, True)


def test_output_crossing_before_the_input_edge_is_not_the_delay():
    # a preset that lifts the output past 50% and takes it back before the edge starts
    arc, corner, point, plot, strength, shape = buffer_plot("early")
    time = plot["time"]
    bump = (time > 0.2 * shape.edge_delay) & (time < 0.6 * shape.edge_delay)
    plot["v(x)"] = np.where(bump, corner.vdd, plot["v(x)"])
    results, _ = characterise.measure_edge(arc, corner, point, plot, strength, True)
    assert results["cell_rise"] == pytest.approx(-0.4 * shape.ramp, rel=1e-3)


def test_output_ahead_of_the_input_gives_a_delay_below_zero():
    # output at 50% a tenth of the ramp in, input at half of it
    arc, corner, point, plot, strength, shape = buffer_plot("early")
    results, _ = characterise.measure_edge(arc, corner, point, plot, strength, True)
    assert results["cell_rise"] == pytest.approx(-0.4 * shape.ramp, rel=1e-3)


# ---- settling window -----------------------------------------------------

def slow_cell_plots(deck, settle_at):
    """Plots of a buffer whose output moves at settle_at, each to its deck's tstop."""
    plots = []
    for label, tstop in zip(deck.points, deck.tstops):
        time = np.linspace(0.0, tstop, 4001)
        rising = "rising" in label
        ramp = np.clip((time - characterise.EDGE_DELAY) / 20e-12, 0.0, 1.0)
        step = np.clip((time - settle_at) / 20e-12, 0.0, 1.0)
        stimulus = 1.8 * (ramp if rising else 1.0 - ramp)
        response = 1.8 * (step if rising else 1.0 - step)
        plots.append({"time": time, "v(a)": stimulus, "v(x)": response, "i(vin)": np.zeros_like(time)})
    return plots


@pytest.mark.parametrize("settle_at, expected_stretch", [(0.4e-9, 1), (1.6e-9, 2), (4.5e-9, 8)])
def test_unsettled_point_runs_again_with_a_longer_window(monkeypatch, settle_at, expected_stretch):
    stretches = []

    def fake_run(deck, run_root, cache_dir=None, usage=None):
        stretches.append(deck.name)
        usage.update(cpu_seconds=1.0, cached=False)
        return slow_cell_plots(deck, settle_at)

    monkeypatch.setattr(spice, "model_includes", lambda netlist: [])
    monkeypatch.setattr(spice, "run_deck", fake_run)
    _, values, _, usage = characterise.run_job(fake_job([(1e-11, 5e-16)]))
    assert values["cell_rise"][0] == pytest.approx(settle_at + 10e-12 - (characterise.EDGE_DELAY + 10e-12), abs=1e-12)
    assert len(stretches) == expected_stretch.bit_length()
    assert usage["cpu_seconds"] == len(stretches)


def test_point_that_never_settles_fails_by_name(monkeypatch):
    monkeypatch.setattr(spice, "model_includes", lambda netlist: [])
    monkeypatch.setattr(spice, "run_deck",
                        lambda deck, run_root, cache_dir=None, usage=None: slow_cell_plots(deck, 50e-9))
    with pytest.raises(characterise.CharacteriseError, match=r"\(0.01 ns, 0.0005 pF\).*3 doublings"):
        characterise.run_job(fake_job([(1e-11, 5e-16)]))


# ---- three-state edges ---------------------------------------------------

EBUFN = "sky130_fd_sc_hd__ebufn_4"


def ebufn_arc(timing_type, high):
    found = arcs.three_state_arcs(EBUFN, "Z", "(A)", "(TE_B)", ["A", "TE_B"])
    return next(arc for arc in found if arc.timing_type == timing_type and arc.when == ("A" if high else "!A"))


def ebufn_job(arc, points, self_load=9.5e-15):
    return characterise.Job(arc=arc, corner=kit.library_corner("tt_025C_1v80"), netlist="cell.spice",
                            ports=["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], points=points,
                            run_root="runs", cache_dir="", self_load=self_load)


def test_enable_deck_presets_z_and_runs_one_edge(monkeypatch):
    monkeypatch.setattr(spice, "model_includes", lambda netlist: [])
    deck = characterise.arc_deck(ebufn_job(ebufn_arc("three_state_enable", True), [(1e-11, 1.0e-14), (1e-10, 2e-14)]))
    pulses = [line for line in deck.text.splitlines() if line.startswith("alter @vin[pulse]")]
    assert [pulse.split()[3:5] for pulse in pulses] == [["1.8", "0"]] * 2
    assert deck.points == ["(0.01 ns, 0.01 pF) falling input", "(0.1 ns, 0.02 pF) falling input"]

    # Z held low (A high enables a rise) and let go before the edge
    preset = next(line for line in deck.text.splitlines() if line.startswith("bpreset"))
    assert preset.startswith("bpreset Z 0 i = (v(Z) - 0) / 1000")
    assert characterise.PRESET_RELEASE < characterise.EDGE_DELAY
    assert "vside0 A 0 1.8" in deck.text and "rpull" not in deck.text

    # each load less Z's own capacitance
    loads = [line.split()[2] for line in deck.text.splitlines() if line.startswith("alter cload")]
    assert loads == ["5e-16", "1.05e-14"]


def test_disable_deck_pulls_toward_the_other_rail(monkeypatch):
    monkeypatch.setattr(spice, "model_includes", lambda netlist: [])
    deck = characterise.arc_deck(ebufn_job(ebufn_arc("three_state_disable", True), [(1e-11, 1.0e-14)]))
    pulses = [line for line in deck.text.splitlines() if line.startswith("alter @vin[pulse]")]
    assert [pulse.split()[3:5] for pulse in pulses] == [["0", "1.8"]]
    assert "rpull Z zpull 25000" in deck.text and "vpull zpull 0 0\n" in deck.text
    deck = characterise.arc_deck(ebufn_job(ebufn_arc("three_state_disable", False), [(1e-11, 1.0e-14)]))
    assert "vpull zpull 0 1.8" in deck.text and "vside0 A 0 0" in deck.text


def test_data_arc_holds_the_enable_low(monkeypatch):
    monkeypatch.setattr(spice, "model_includes", lambda netlist: [])
    arc = next(arc for arc in arcs.three_state_arcs(EBUFN, "Z", "(A)", "(TE_B)", ["A", "TE_B"])
               if arc.timing_type == "combinational")
    deck = characterise.arc_deck(ebufn_job(arc, [(1e-11, 1.0e-14)]))
    assert "vside0 TE_B 0 0" in deck.text and "bpreset" not in deck.text and "rpull" not in deck.text
    assert deck.text.count("\ntran ") == 2


@pytest.mark.parametrize("load", [9.5e-15, 9.0e-15])
def test_load_not_above_own_capacitance_fails(monkeypatch, load):
    monkeypatch.setattr(spice, "model_includes", lambda netlist: [])
    with pytest.raises(characterise.CharacteriseError, match="not above"):
        characterise.arc_deck(ebufn_job(ebufn_arc("three_state_enable", True), [(1e-11, load)]))


def enable_plot(start_level, corner, shape, rising=True):
    """TE_B falls at the edge; Z leaves start_level 50 ps after TE_B's mid-point."""
    time = np.linspace(0.0, shape.tstop, 20001)
    stimulus = corner.vdd * (1.0 - np.clip((time - shape.edge_delay) / shape.ramp, 0.0, 1.0))
    middle = shape.edge_delay + shape.ramp / 2
    step = np.clip((time - (middle + 50e-12 - 10e-12)) / 20e-12, 0.0, 1.0)
    target = corner.vdd if rising else 0.0
    response = start_level + (target - start_level) * step
    return {"time": time, "v(te_b)": stimulus, "v(z)": response, "i(vin)": np.zeros_like(time)}


@pytest.mark.parametrize("high", [True, False])
def test_enable_edge_from_the_other_rail_is_measured(high):
    corner = kit.library_corner("tt_025C_1v80")
    arc = ebufn_arc("three_state_enable", high)
    point = (0.1e-9, 1e-14)
    shape = characterise.waveform(*point, 4, corner.process)
    plot = enable_plot(0.0 if high else corner.vdd, corner, shape, rising=high)
    results, _ = characterise.measure_edge(arc, corner, point, plot, 4, False)
    name = "cell_rise" if high else "cell_fall"
    assert list(results) == [name, name.replace("cell_", "") + "_transition"]
    assert results[name] == pytest.approx(50e-12, abs=0.1e-12)


@pytest.mark.parametrize("start", [1.345, 0.448, 0.037])
def test_enable_edge_with_z_between_the_rails_fails(start):
    # the DC point with the driver off left Z at 1.345 V (A high) or 0.448 V (A low)
    corner = kit.library_corner("tt_025C_1v80")
    arc = ebufn_arc("three_state_enable", True)
    point = (0.1e-9, 1e-14)
    shape = characterise.waveform(*point, 4, corner.process)
    plot = enable_plot(start, corner, shape)
    with pytest.raises(characterise.CharacteriseError, match="not at its old level"):
        characterise.measure_edge(arc, corner, point, plot, 4, False)


def disable_plot(driven, corner, shape, leave_after, falling=True, rate=1e10):
    """TE_B rises at the edge; Z holds driven, then moves at rate V/s leave_after past TE_B's mid-point."""
    time = np.linspace(0.0, shape.tstop, 40001)
    stimulus = corner.vdd * np.clip((time - shape.edge_delay) / shape.ramp, 0.0, 1.0)
    start = shape.edge_delay + shape.ramp / 2 + leave_after
    move = rate * np.clip(time - start, 0.0, None)
    response = driven - move if falling else driven + move
    return {"time": time, "v(te_b)": stimulus, "v(z)": np.clip(response, 0.0, corner.vdd),
            "i(vin)": np.zeros_like(time)}


def test_disable_delay_runs_to_a_tenth_of_the_swing_from_the_driven_level():
    corner = kit.library_corner("tt_025C_1v80")
    point = (0.1e-9, 1e-14)
    shape = characterise.waveform(*point, 4, corner.process, pull_ohms=characterise.PULL_OHMS["tt"])

    # 1 to Z: 0.18 V at 1e10 V/s takes 18 ps after a 30 ps wait
    arc = ebufn_arc("three_state_disable", True)
    plot = disable_plot(1.7, corner, shape, 30e-12)
    results, _ = characterise.measure_disable(arc, corner, point, plot, 4, True)
    assert list(results) == ["cell_fall"]
    assert results["cell_fall"] == pytest.approx(48e-12, abs=0.1e-12)

    # 0 to Z, leaving before the input's mid-point
    arc = ebufn_arc("three_state_disable", False)
    plot = disable_plot(0.05, corner, shape, -30e-12, falling=False)
    results, _ = characterise.measure_disable(arc, corner, point, plot, 4, True)
    assert results["cell_rise"] == pytest.approx(-12e-12, abs=0.1e-12)


@pytest.mark.parametrize("driven, fails", [(1.8 - 0.1801, True), (1.8 - 0.1799, False)])
def test_driven_level_just_past_its_limit_fails(driven, fails):
    corner = kit.library_corner("tt_025C_1v80")
    point = (0.1e-9, 1e-14)
    shape = characterise.waveform(*point, 4, corner.process, pull_ohms=characterise.PULL_OHMS["tt"])
    arc = ebufn_arc("three_state_disable", True)
    plot = disable_plot(driven, corner, shape, 30e-12)
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="driven level"):
            characterise.measure_disable(arc, corner, point, plot, 4, True)
    else:
        characterise.measure_disable(arc, corner, point, plot, 4, True)


def test_disabled_output_that_never_moves_is_unsettled():
    corner = kit.library_corner("tt_025C_1v80")
    point = (0.1e-9, 1e-14)
    shape = characterise.waveform(*point, 4, corner.process, pull_ohms=characterise.PULL_OHMS["tt"])
    plot = disable_plot(1.78, corner, shape, 30e-12, rate=0.0)
    with pytest.raises(characterise.Unsettled, match="driven level"):
        characterise.measure_disable(ebufn_arc("three_state_disable", True), corner, point, plot, 4, True)


def test_every_z_table_is_simulated_with_own_capacitance_taken_off(monkeypatch):
    _, cells = shipped.read("tt_025C_1v80", [EBUFN, CELL])
    plans = [characterise.CellPlan(cells[name], Path(f"{name}.spice"), [], [])
             for name in (EBUFN, CELL)]
    plans[0].arcs = arcs.three_state_arcs(EBUFN, "Z", "(A)", "(TE_B)", ["A", "TE_B"])
    plans[1].arcs = arcs.combinational_arcs(CELL, "X", "A", ["A"])
    grid = {arc.grid_key: ([0.01, 0.1], [0.0105, 0.02]) for plan in plans for arc in plan.arcs}
    seen = []

    def fake_run(jobs, workers=None):
        seen.extend(jobs)
        return [(job, {name: np.ones(4) for name in characterise.TABLES}, [(1e-15, 1e-15)] * 4,
                 {"cpu_seconds": 0.0, "decks": 1, "cached": 0}) for job in jobs]

    monkeypatch.setattr(characterise, "output_capacitances", lambda plans, corner, build: {(EBUFN, "Z"): 9.5e-15})
    monkeypatch.setattr(characterise, "run_jobs", fake_run)
    _, _, self_loads = characterise.characterise_cells(plans, kit.library_corner("tt_025C_1v80"), grid, "build")
    assert self_loads == {(EBUFN, "Z"): 9.5e-15}
    assert {(job.arc.cell, job.self_load) for job in seen} == {(EBUFN, 9.5e-15), (CELL, 0.0)}
    assert len(seen) == 6


@pytest.mark.parametrize("process, ohms", [("tt", 25e3), ("ss", 50e3), ("ff", 25e3)])
def test_disable_pull_follows_the_device_corner(process, ohms):
    arc = ebufn_arc("three_state_disable", True)
    assert characterise.pull_ohms(arc, process) == ohms
    assert f"rpull Z zpull {spice.number(ohms)}\n" in characterise.output_fixture(arc, 1.6, process)
    assert characterise.pull_ohms(ebufn_arc("three_state_enable", True), process) == 0.0


def test_disable_pull_of_an_unknown_process_fails():
    with pytest.raises(characterise.CharacteriseError, match="no disable pull for process nokit"):
        characterise.pull_ohms(ebufn_arc("three_state_disable", False), "nokit")
