# ----------------------------------------------------------------------
# test_time_step.py  Step and stop policy against a finer reference
# ----------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import worker_cpus
from rawcorner import arcs, characterise, kit, library, shipped
from rawcorner.netlists import write_corner
from rawcorner.pending import rows

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# a value of the policy must lie within this share or this time of the reference
RELATIVE = 0.002
ABSOLUTE = 0.2e-12

# One arc of every cell and arc kind at each device corner, each at the
# smallest slew with the largest load and at the largest slew with the
# smallest load of its frozen grid, both edges where the arc has both.
ARCS = {
    "tt_025C_1v80": [
        ("sky130_fd_sc_hd__buf_8", "A", arcs.COMBINATIONAL),
        ("sky130_fd_sc_hd__a2bb2o_1", "B1", arcs.COMBINATIONAL),
        ("sky130_fd_sc_hd__mux2i_2", "A0", arcs.COMBINATIONAL),
        ("sky130_fd_sc_hd__fa_1", "CIN", arcs.COMBINATIONAL),
        ("sky130_fd_sc_hd__ebufn_4", "A", arcs.COMBINATIONAL),
        ("sky130_fd_sc_hd__ebufn_4", "TE_B", arcs.ENABLE),
        ("sky130_fd_sc_hd__ebufn_4", "TE_B", arcs.DISABLE),
        ("sky130_fd_sc_hd__sdfxtp_1", "CLK", arcs.RISING_EDGE),
    ],
}

# points that miss, by (corner, cell, arc, point, table), each listed on signoff/pending
LISTED_MISSES = {}


def corner_points(index_1, index_2):
    return [(index_1[0], index_2[-1]), (index_1[-1], index_2[0])]


def first_arc(plan, related, timing_type):
    return next(arc for arc in plan.arcs if arc.related == related and arc.timing_type == timing_type)


def policy_jobs(corner_name, build):
    """(label, policy job, reference job) of every fixed point's arc, on the corner's nominal netlists."""
    corner = kit.library_corner(corner_name)
    cells = sorted({cell for cell, _, _ in ARCS[corner_name]})
    pending = rows((ROOT / "signoff" / "pending").read_text())
    write_corner(corner_name, cells, build, pending)
    _, shipped_cells = shipped.read(corner.device, cells)
    grid = library.load_grid(corner.grid_name)

    plans = {cell: characterise.plan_cell(shipped_cells[cell], build / "netlists" / corner_name / f"{cell}.spice")
             for cell in cells}
    self_loads = characterise.output_capacitances(list(plans.values()), corner, build)
    jobs = []
    for cell, related, timing_type in ARCS[corner_name]:
        arc = first_arc(plans[cell], related, timing_type)
        points = corner_points(*grid[arc.grid_key])

        # a later point of its table, so the policy's stop is armed on every one
        job = characterise.plan_job(plans[cell], arc, corner, points, build,
                                    self_loads.get((cell, arc.output), 0.0))
        job = replace(job, first=1, cache_dir="")
        jobs.append((f"{kit.short_name(cell)} {arc.label}", job, replace(job, reference=True)))
    return jobs


def run_pairs(jobs):
    """Each job's values by the policy and by the reference, two ngspice processes an arc.

    One circuit holding every cell would pay the model load once a corner,
    but its idle cells raised one reference run of four buf_8 blocks from
    5.1 s to 11.4 s of CPU, model load included, which outweighs the 4 s of
    a model load per arc.
    """
    with ThreadPoolExecutor(max_workers=worker_cpus()) as pool:
        policy = list(pool.map(characterise.run_job, [job for _, job, _ in jobs]))
        reference = list(pool.map(characterise.run_job, [job for _, _, job in jobs]))
    return policy, reference


@pytest.fixture(scope="module")
def compared(extraction, tmp_path_factory):
    found = {}
    for corner_name in ARCS:
        build = tmp_path_factory.mktemp(f"policy_{corner_name}")
        (build / "extract").symlink_to(extraction["folder"], target_is_directory=True)
        (build / "wires").mkdir()
        (build / "wires" / "layers.toml").write_text((CASES / "wires" / "study.toml").read_text())
        jobs = policy_jobs(corner_name, build)
        policy, reference = run_pairs(jobs)
        for (label, job, _), (_, values, _, _), (_, expected, _, _) in zip(jobs, policy, reference):
            for number, (slew, load) in enumerate(job.points):
                point = f"{slew * 1e9:.4g} ns, {load * 1e12:.4g} pF"
                for name in expected:
                    found[(corner_name, label, point, name)] = (values[name][number], expected[name][number])
    return found


def test_every_cell_and_arc_kind_is_held_to_the_reference(compared):
    for corner_name, chosen in ARCS.items():
        labels = {label for corner, label, _, _ in compared if corner == corner_name}
        assert {label.split()[0] for label in labels} == {kit.short_name(cell) for cell, _, _ in chosen}
        assert {timing_type for _, _, timing_type in chosen} == {arcs.COMBINATIONAL, arcs.ENABLE, arcs.DISABLE,
                                                                 arcs.RISING_EDGE}

        # the disable table's largest load is among the points
        grid = library.load_grid(kit.library_corner(corner_name).grid_name)
        (largest,) = {grid[key][1][-1] for key in grid if key[0].endswith("ebufn_4") and arcs.DISABLE in key}
        assert any("disable" in label and point.endswith(f"{largest:.4g} pF")
                   for corner, label, point, _ in compared if corner == corner_name)


def within(value, expected):
    return abs(value - expected) <= max(RELATIVE * abs(expected), ABSOLUTE)


@pytest.mark.parametrize("relative, passes", [(0.00199, True), (0.00201, False)])
def test_limit_just_inside_and_past_its_share(relative, passes):
    assert within(1e-9 * (1 + relative), 1e-9) is passes
    assert within(1e-9 * (1 - relative), 1e-9) is passes


@pytest.mark.parametrize("offset, passes", [(0.19e-12, True), (0.21e-12, False)])
def test_limit_just_inside_and_past_its_time(offset, passes):
    assert within(20e-12 + offset, 20e-12) is passes
    assert within(20e-12 - offset, 20e-12) is passes


def test_policy_values_lie_within_the_limit_of_the_reference(compared):
    misses = {}
    for key, (value, expected) in compared.items():
        if not within(value, expected):
            misses[key] = f"{(value - expected) * 1e12:+.3f} ps ({100 * (value / expected - 1):+.3f}%)"
    unlisted = {key: error for key, error in misses.items() if key not in LISTED_MISSES}
    assert not unlisted, f"{len(unlisted)} of {len(compared)} values miss: {unlisted}"

    # a listed miss that now passes is taken off the list
    assert set(LISTED_MISSES) <= set(misses)
