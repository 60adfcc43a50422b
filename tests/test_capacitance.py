# ----------------------------------------------------------------------
# test_capacitance.py  Pin capacitance against an AC measurement
# ----------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from conftest import ac_plots, mean_ac_capacitance
from rawcorner import arcs, characterise, kit, spice
from rawcorner.extract import subckt_ports

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__buf_8"
FREQUENCY = 1e6
BIAS_STEPS = 37


def kit_netlist():
    return kit.cell_library() / "spice" / "sky130_fd_sc_hd.spice"


def ac_run(tmp_path, corner, ports, biases, source="vin"):
    """One AC plot of pin A's current at each bias, after the log is checked."""
    fields = dict(models=kit.combined_models(), process=corner.process, netlist=kit_netlist(),
                  temp=corner.temp, vdd=corner.vdd, pin="A", output="X", load="0.5f",
                  ports=" ".join(ports), cell=CELL)
    return ac_plots(tmp_path, CASES / "pin_ac.sp", fields, biases, source, "vin", FREQUENCY)


def ac_capacitance(tmp_path, corner, ports):
    """C(V) of pin A from Im(I)/(2 pi f V) at each bias, averaged over the swing."""
    biases = np.linspace(0.0, corner.vdd, BIAS_STEPS)
    return mean_ac_capacitance(ac_run(tmp_path, corner, ports, biases), "vin", biases, FREQUENCY)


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
    assert rise == pytest.approx(small_signal, rel=0.15, abs=0)
    assert fall == pytest.approx(small_signal, rel=0.15, abs=0)
