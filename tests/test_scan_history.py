# ----------------------------------------------------------------------
# test_scan_history.py  Scan-enable setup after a scan-data history
# ----------------------------------------------------------------------

import string
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import corner_netlist
from rawcorner import kit
from rawcorner.checks.kernel import Pipe, first_crossing
from rawcorner.checks.table import lookup, read_table, text_of

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "constraints" / "scan_history.sp"
LIBRARY = ROOT / "lib" / "rawcorner_sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__sdfxtp_1"
CORNER = "tt_025C_1v80"
VDD = 1.8

# ---- probe timeline (s) --------------------------------------------------
FAST = 0.01e-9 / 0.6           # full swing of a 10 ps slew
LOAD_START = 0.1e-9
LOAD_HIGH = 0.6e-9
LOAD_LOW = 1.0e-9
SCD_AFTER = 0.2e-9             # SCD rises this long after the loading edge
FAR_EARLY = 2e-9
TAIL = 1.5e-9
STEP = 2e-12

# ---- search -------------------------------------------------------------
LIMIT_PS = 5.0
HALF_WINDOW_PS = 50.0
DOUBLINGS = 4
RESOLUTION_PS = 0.5
PUSH_OUT = 1.1
LEVEL_SHARE = 0.1


def pwl(pairs):
    return " ".join(f"{time:.12g} {level:g}" for time, level in pairs)


def sources(slew, lead):
    """CLK, SCD and SCE with SCE's 50% point lead (s) ahead of the measured clock edge's."""
    ramp = slew / 0.6
    fall = LOAD_START + FAST + LOAD_HIGH
    settled = fall + FAST + LOAD_LOW
    clock_middle = settled + ramp / 2 + max(0.0, lead)
    sce_start = clock_middle - lead - ramp / 2
    scd_start = LOAD_START + FAST + SCD_AFTER
    return {
        "clock": [(0.0, 0.0), (LOAD_START, 0.0), (LOAD_START + FAST, VDD), (fall, VDD), (fall + FAST, 0.0),
                  (clock_middle - ramp / 2, 0.0), (clock_middle + ramp / 2, VDD)],
        "scd": [(0.0, 0.0), (scd_start, 0.0), (scd_start + FAST, VDD)],
        "sce": [(0.0, 0.0), (sce_start, 0.0), (sce_start + ramp, VDD)],
        "middle": clock_middle,
        "start": clock_middle - ramp / 2,
        "tstop": max(clock_middle, clock_middle - lead) + ramp / 2 + TAIL,
    }


def deck_text(netlist, slew):
    first = sources(slew, 0.0)
    return string.Template(DECK.read_text()).substitute(
        models=kit.combined_models(), netlist=netlist.resolve(), clock=pwl(first["clock"]), scd=pwl(first["scd"]),
        sce=pwl(first["sce"]))


def clock_to_q(pipe, slew, lead, label):
    """CLK to Q of one probe, or None where Q does not reach its new rail."""
    shape = sources(slew, lead)
    commands = [f"alter @v{name}[pwl] = [ {pwl(shape[key])} ]"
                for name, key in (("clock", "clock"), ("scd", "scd"), ("sce", "sce"))]
    commands.append(f"tran {STEP:g} {shape['tstop']:.12g} 0 {STEP:g}")
    plot = pipe.step(label, commands, ["v(clk)", "v(q)"], shape["tstop"])
    time, q = np.asarray(plot["time"]), np.asarray(plot["v(q)"])
    before = float(np.interp(shape["start"], time, q))
    assert before <= LEVEL_SHARE * VDD, f"{label}: Q at {before:.3g} V before the clock edge, not low"
    if float(q[-1]) < (1 - LEVEL_SHARE) * VDD:
        return None
    return first_crossing(time, q, VDD / 2, True, shape["start"]) - shape["middle"]


def direct_setup_ps(pipe, slew, start_ps):
    """Least passing SCE lead by bisection to RESOLUTION_PS, from a window about start_ps."""
    reference = clock_to_q(pipe, slew, FAR_EARLY + 2 * slew / 0.6, "far")
    assert reference is not None

    def passes(lead_ps):
        delay = clock_to_q(pipe, slew, lead_ps * 1e-12, f"{lead_ps:.2f} ps")
        return delay is not None and delay <= PUSH_OUT * reference

    half = HALF_WINDOW_PS
    low, high = start_ps - half, start_ps + half
    low_passes, high_passes = passes(low), passes(high)
    for _ in range(DOUBLINGS):
        if high_passes and not low_passes:
            break
        half *= 2
        if low_passes:
            high, low = low, start_ps - half
            low_passes = passes(low)
        else:
            low, high = high, start_ps + half
            high_passes = passes(high)
    assert high_passes and not low_passes, f"no pass and fail between {low:.1f} and {high:.1f} ps"
    while high - low > RESOLUTION_PS:
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def written_ps(path, point):
    """SCE's setup rise_constraint of the written flop at a (CLK, SCE) slew point, in ps."""
    library = parse_liberty(Path(path).read_text())
    (cell,) = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == CELL]
    (pin,) = [group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == "SCE"]
    (timing,) = [group for group in pin.get_groups("timing")
                 if text_of(group, "timing_type") == "setup_rising" and text_of(group, "related_pin") == "CLK"]
    index_1, index_2, values = read_table(timing.get_groups("rise_constraint")[0])
    return lookup(index_1, index_2, values, *point) * 1e3


# SCD low through the loading edge charges the node between SCD's pull-up
# and the select device, which SCE's rise then dumps into the mux node
@pytest.mark.slow
def test_sce_setup_rise_after_scd_was_low_at_the_loading_edge(extraction, tmp_path):
    _, netlist = corner_netlist(extraction, tmp_path, CORNER, CELL)
    slew = 1.5e-9
    table = written_ps(LIBRARY, (1.5, 1.5))
    with Pipe("scan-history", deck_text(netlist, slew), tmp_path / "runs") as pipe:
        direct = direct_setup_ps(pipe, slew, table)
    assert abs(direct - table) <= LIMIT_PS, f"direct {direct:.1f} ps, table {table:.1f} ps"


@pytest.mark.slow
def test_characteriser_search_takes_the_scan_data_history(extraction, tmp_path):
    from rawcorner import constraints
    from rawcorner.extract import subckt_ports

    _, netlist = corner_netlist(extraction, tmp_path, CORNER, CELL)
    slew = 1.5e-9
    searches = constraints.data_searches(CELL, "SCE", constraints.SETUP, True)
    job = constraints.TableJob(searches, kit.library_corner(CORNER), str(netlist.resolve()),
                               subckt_ports(netlist, CELL), 0.5e-15, [(slew, slew)], str(tmp_path / "runs"),
                               str(tmp_path / "cache"), slew)
    found = constraints.run_table(job)
    written = found.values[(slew, slew)] * 1e12

    with Pipe("scan-history", deck_text(netlist, slew), tmp_path / "own") as pipe:
        direct = direct_setup_ps(pipe, slew, written)
    assert abs(direct - written) <= 2 * RESOLUTION_PS + 1.0, f"direct {direct:.1f} ps, search {written:.1f} ps"

    # the state with SCD low at the loading edge sets the value
    greatest = max(found.states, key=lambda label: found.states[label].get((slew, slew), -1.0))
    assert greatest.endswith("-after-SCD0")
