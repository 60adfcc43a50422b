# ----------------------------------------------------------------------
# test_characterise.py  Stimulus timing and one hard grid point
# ----------------------------------------------------------------------

import pytest

from rawcorner import arcs, characterise, kit
from rawcorner.extract import extract_cell, subckt_ports

CELL = "sky130_fd_sc_hd__buf_8"


def test_stimulus_ramp_is_slew_over_the_thresholds():
    shape = characterise.waveform(0.6e-9, 1e-15, 8, "tt")
    assert shape.ramp == pytest.approx(1e-9)
    assert shape.fall_start == pytest.approx(shape.edge_delay + shape.ramp + shape.width)
    assert shape.tstop > shape.fall_start + shape.ramp + shape.width


@pytest.mark.parametrize("slew, load", [(1.77e-9, 5e-12), (1e-11, 5e-12), (5e-9, 5e-16)])
def test_tstop_lies_off_the_step_grid(slew, load):
    shape = characterise.waveform(slew, load, 8, "tt")
    steps = (shape.tstop - shape.fall_start - shape.ramp) / shape.tmax
    assert abs(steps - round(steps)) > 0.1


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
    _, values, _ = characterise.run_job(job)
    assert 1e-9 < values["rise_transition"][0] < 20e-9


def test_process_without_settling_figure_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.waveform(0.1e-9, 1e-15, 1, "nokit")
