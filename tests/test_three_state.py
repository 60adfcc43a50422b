# ----------------------------------------------------------------------
# test_three_state.py  ebufn_4 edges, preset, pull and Z capacitance
# ----------------------------------------------------------------------

import string
from pathlib import Path

import numpy as np
import pytest

from conftest import ac_plots, corner_netlist, mean_ac_capacitance, read_library, run_case_deck
from rawcorner import characterise, kit, measure, shipped, spice

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
CELL = "sky130_fd_sc_hd__ebufn_4"

# the cmax library keeps ebufn_4 whatever its kit median at nominal
CORNER = "tt_025C_1v80_cmax"
LIBRARY = ROOT / "lib" / f"rawcorner_sky130_fd_sc_hd__{CORNER}.lib"
FREQUENCY = 1e6
BIAS_STEPS = 37


@pytest.fixture(scope="module")
def nominal(extraction, tmp_path_factory):
    """ebufn_4's plan at tt_025C_1v80 and Z's own capacitance there."""
    return cell_setup("tt_025C_1v80", extraction, tmp_path_factory.mktemp("nominal"))


def cell_setup(corner_name, extraction, folder):
    build, netlist = corner_netlist(extraction, folder, corner_name, CELL)
    corner = kit.library_corner(corner_name)
    _, cells = shipped.read(corner.device, [CELL])
    plan = characterise.plan_cell(cells[CELL], netlist)
    capacitance, states = characterise.output_capacitance(plan, "Z", corner, build)
    return {"plan": plan, "corner": corner, "build": build, "capacitance": capacitance, "states": states,
            "netlist": netlist}


def arc_of(plan, timing_type, when):
    return next(arc for arc in plan.arcs if arc.timing_type == timing_type and arc.when == when)


def smallest_point(setup):
    return (0.01, setup["capacitance"] / 1e-12 + 0.0005)


# ---- enable edges from the other rail ------------------------------------

def enable_plots(setup, arc, points, text_change=None):
    job = characterise.plan_job(setup["plan"], arc, setup["corner"], points, setup["build"], setup["capacitance"])
    deck = characterise.arc_deck(job)
    if text_change:
        deck.text = text_change(deck.text)
    return spice.run_deck(deck, str(setup["build"] / "runs"), None), job


@pytest.mark.slow
@pytest.mark.parametrize("when", ["A", "!A"])
def test_z_at_the_other_rail_before_every_enable_edge(nominal, when):
    arc = arc_of(nominal["plan"], "three_state_enable", when)
    other = 0.0 if arc.output_rising else nominal["corner"].vdd
    points = [smallest_point(nominal), (1.5, nominal["capacitance"] / 1e-12 + 0.2197361)]
    plots, job = enable_plots(nominal, arc, points)
    assert len(plots) == len(points)
    for plot in plots:
        before = plot["time"] <= characterise.EDGE_DELAY
        level = plot["v(z)"][before][-1]
        assert abs(level - other) <= characterise.SETTLE_TOLERANCE * nominal["corner"].vdd

    # without the preset the DC point leaves Z between the rails, and the edge is refused
    plots, _ = enable_plots(nominal, arc, points[:1],
                            lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("bpreset")))
    level = float(np.interp(characterise.EDGE_DELAY, plots[0]["time"], plots[0]["v(z)"]))
    assert abs(level - other) > 0.1 * nominal["corner"].vdd
    with pytest.raises(characterise.CharacteriseError, match="not at its old level"):
        characterise.measure_edge(arc, nominal["corner"], job.points[0], plots[0], 4, False)


@pytest.mark.slow
@pytest.mark.parametrize("when", ["A", "!A"])
def test_preset_moves_the_enable_delay_by_less_than_half_a_percent(nominal, when):
    # an initial condition holds Z only while the operating point is found,
    # so it stands for an edge with no preset element at all
    arc = arc_of(nominal["plan"], "three_state_enable", when)
    level = 0.0 if arc.output_rising else nominal["corner"].vdd
    point = smallest_point(nominal)
    delays = []
    for change in (None, lambda text: "\n".join(
            f".ic v(Z)={level}" if line.startswith("bpreset") else line for line in text.splitlines())):
        plots, job = enable_plots(nominal, arc, [point], change)
        results, _ = characterise.measure_edge(arc, nominal["corner"], job.points[0], plots[0], 4, False)
        delays.append(results["cell_rise" if arc.output_rising else "cell_fall"])
    assert abs(delays[0] / delays[1] - 1) < 0.005


# ---- disable delay by a second simulation ------------------------------

def library_group(timing_type, when):
    library = read_library(LIBRARY)
    cell = library.get_groups("cell", CELL)[0]
    pin = cell.get_groups("pin", "Z")[0]
    for timing in pin.get_groups("timing"):
        if str(timing["timing_type"]).strip('"') == timing_type and \
                str(timing["when"]).strip('"') == when:
            return timing, float(pin["capacitance"])
    raise AssertionError(f"no {timing_type} group with when {when} on {CELL} Z in {LIBRARY}")


@pytest.mark.slow
@pytest.mark.parametrize("when, table", [("A", "cell_fall"), ("!A", "cell_rise")])
def test_disable_delay_matches_a_second_simulation(extraction, tmp_path, when, table):
    timing, capacitance = library_group("three_state_disable", when)
    index_1, index_2, values = shipped.table(timing.get_groups(table)[0])
    entry, slew, load = values[0][0], index_1[0], index_2[0]

    setup = cell_setup(CORNER, extraction, tmp_path)
    high = when == "A"
    edge_end = 100e-12 + slew * 1e-9 / (measure.SLEW_UPPER - measure.SLEW_LOWER)
    deck = string.Template((CASES / "ebufn_4_disable.sp").read_text()).substitute(
        models=kit.combined_models(), netlist=setup["netlist"], data="1.8" if high else "0",
        rail="VGND" if high else "VPWR", pull=f"{characterise.PULL_OHMS['tt']:g}",
        edge_end=f"{edge_end:.6g}", load=f"{(load - capacitance) * 1e-12:.6g}", tstop="3n")
    plot = run_case_deck(tmp_path, deck, "disable", 3e-9)

    # Z's level just before the edge, then a tenth of the swing toward the pull
    time, enable, output = plot["time"], plot["v(te_b)"], plot["v(z)"]
    driven = float(np.interp(100e-12, time, output))
    target = driven - 0.18 if high else driven + 0.18
    start = time[np.argmax(enable >= 0.9)]
    leaves = np.argmax(output <= target) if high else np.argmax(output >= target)
    t0, t1, v0, v1 = time[leaves - 1], time[leaves], output[leaves - 1], output[leaves]
    delay = t0 + (target - v0) / (v1 - v0) * (t1 - t0) - start

    assert delay * 1e9 == pytest.approx(entry, rel=0.02, abs=1e-3)


# ---- Z's capacitance from its four charges -----------------------------

STATES = ("A=0 rising Z", "A=0 falling Z", "A=1 rising Z", "A=1 falling Z")


@pytest.mark.parametrize("charges", [
    (17.6e-15, 16.2e-15, 15.1e-15, 14.3e-15),
    (14.3e-15, 15.1e-15, 16.2e-15, 17.6e-15),
    (15.1e-15, 17.6e-15, 14.3e-15, 16.2e-15),
], ids=["greatest first", "greatest last", "greatest second"])
def test_z_capacitance_is_the_greatest_charge_over_the_swing(charges):
    capacitance, states = characterise.greatest_capacitance(dict(zip(STATES, charges)), 1.8, "ebufn_4 Z")
    assert capacitance == pytest.approx(17.6e-15 / 1.8, rel=1e-12, abs=0)
    assert states == pytest.approx({label: charge / 1.8 for label, charge in zip(STATES, charges)}, rel=1e-12, abs=0)


@pytest.mark.parametrize("position", [0, 3])
@pytest.mark.parametrize("bad", [0.0, -0.4e-15, float("nan")], ids=["zero", "negative", "nan"])
def test_z_charge_that_is_not_positive_fails(position, bad):
    charges = dict(zip(STATES, (17.6e-15, 16.2e-15, 15.1e-15, 14.3e-15)))
    charges[STATES[position]] = bad
    with pytest.raises(characterise.CharacteriseError, match="not positive"):
        characterise.greatest_capacitance(charges, 1.8, "ebufn_4 Z")


def test_z_capacitance_without_charges_fails():
    with pytest.raises(characterise.CharacteriseError, match="no charge"):
        characterise.greatest_capacitance({}, 1.8, "ebufn_4 Z")


# ---- Z's capacitance against an AC measurement -------------------------

@pytest.mark.slow
def test_z_charge_over_swing_matches_ac(nominal, tmp_path):
    corner = nominal["corner"]
    biases = np.linspace(0.0, corner.vdd, BIAS_STEPS)
    fields = dict(models=kit.combined_models(), process=corner.process, netlist=nominal["netlist"],
                  temp=corner.temp, vdd=corner.vdd, ports=" ".join(nominal["plan"].ports), cell=CELL)
    plots = ac_plots(tmp_path, CASES / "z_ac.sp", fields, biases, "vz", "vz", FREQUENCY)
    small_signal = mean_ac_capacitance(plots, "vz", biases, FREQUENCY)

    # A high, Z rising: the state that gives the written capacitance
    rising = nominal["states"]["A=1 rising Z"]
    assert nominal["capacitance"] == pytest.approx(rising, rel=1e-12, abs=0)
    assert rising == pytest.approx(small_signal, rel=0.1, abs=0)
