# ----------------------------------------------------------------------
# test_capacitance.py  Pin capacitance against an AC measurement
# ----------------------------------------------------------------------

import string
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import trapezoid

from rawcorner import arcs, characterise, kit, raw, spice
from rawcorner.extract import subckt_ports

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__buf_8"
FREQUENCY = 1e6
BIAS_STEPS = 37


def kit_netlist():
    return kit.cell_library() / "spice" / "sky130_fd_sc_hd.spice"


def ac_run(tmp_path, corner, ports, biases, source="vin"):
    """One AC plot of pin A's current at each bias, after the log is checked."""
    points = "\n".join(
        f"echo {spice.POINT_MARK} {number}\n"
        f"alter {source} dc = {bias:.6g}\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}\nwrite out.raw i(vin)"
        for number, bias in enumerate(biases)
    )
    text = string.Template((CASES / "pin_ac.sp").read_text()).substitute(
        models=kit.combined_models(), process=corner.process, netlist=kit_netlist(),
        temp=corner.temp, vdd=corner.vdd, pin="A", output="X", load="0.5f",
        ports=" ".join(ports), cell=CELL, points=points,
    )
    (tmp_path / "ac.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "-o", "ac.log", "ac.sp"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=600)

    # a failed alter leaves the bias at 0 V, and ngspice still exits 0
    deck = spice.Deck(name="pin_ac", text=text, points=[f"{bias:.4g} V" for bias in biases], tstops=[])
    spice.check_log(deck, (tmp_path / "ac.log").read_text())
    plots = raw.read_raw(tmp_path / "out.raw")
    assert len(plots) == len(biases)
    for plot in plots:
        assert plot["frequency"][0].real == pytest.approx(FREQUENCY)
    return plots


def ac_capacitance(tmp_path, corner, ports):
    """C(V) of pin A from Im(I)/(2 pi f V) at each bias, averaged over the swing."""
    biases = np.linspace(0.0, corner.vdd, BIAS_STEPS)
    plots = ac_run(tmp_path, corner, ports, biases)
    capacitance = np.array([abs(plot["i(vin)"][0].imag) / (2 * np.pi * FREQUENCY) for plot in plots])
    return trapezoid(capacitance, biases) / corner.vdd


@pytest.mark.slow
def test_ac_run_with_failed_alter_fails(tmp_path):
    corner = kit.library_corner("tt_025C_1v80")
    ports = subckt_ports(kit_netlist(), CELL)
    with pytest.raises(spice.DeckError, match=r"grid point 0 V.*no such device"):
        ac_run(tmp_path, corner, ports, [0.0, 0.9], source="vnone")


@pytest.mark.slow
def test_charge_over_swing_matches_ac(tmp_path):
    corner = kit.library_corner("tt_025C_1v80")
    ports = subckt_ports(kit_netlist(), CELL)
    arc = arcs.combinational_arcs(CELL, "X", "A", ["A"])[0]
    job = characterise.Job(
        arc=arc, corner=corner, netlist=str(kit_netlist()), ports=ports,
        points=[(10e-12, 0.5e-15)], run_root=str(tmp_path / "runs"), cache_dir="",
    )
    charges = characterise.run_job(job)[2]
    rise, fall = (charge / corner.vdd for charge in charges[0])
    small_signal = ac_capacitance(tmp_path, corner, ports)

    # the large-signal charge and the mean small-signal capacitance agree
    # closely enough to catch a factor of 2 or a lost edge
    assert rise == pytest.approx(small_signal, rel=0.15)
    assert fall == pytest.approx(small_signal, rel=0.15)
