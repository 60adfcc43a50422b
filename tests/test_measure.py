# ----------------------------------------------------------------------
# test_measure.py  Crossings, delay, transition and charge
# ----------------------------------------------------------------------

import numpy as np
import pytest

from rawcorner import measure
from rawcorner.measure import MeasureError

VDD = 1.8


def ramp(time, start, duration, rising):
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return VDD * (share if rising else 1.0 - share)


# ---- crossings ---------------------------------------------------------

def test_rising_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.4, 1.2, 1.8])
    # 0.9 lies 5/8 of the way from 0.4 to 1.2
    assert measure.crossing(time, values, 0.9, True) == pytest.approx(1.625)


def test_falling_crossing_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([1.8, 1.0, 0.0])
    assert measure.crossing(time, values, 0.9, False) == pytest.approx(1.1)


def test_crossing_on_last_sample():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 0.5, 0.9])
    assert measure.crossing(time, values, 0.9, True) == pytest.approx(2.0)


def test_missing_crossing_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossing(time, np.full(11, 0.3), 0.9, True)


def test_wrong_direction_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.crossing(time, ramp(time, 0.1, 0.5, False), 0.9, True)


def test_window_excludes_earlier_crossing():
    time = np.linspace(0, 10, 1001)
    values = ramp(time, 1, 1, True) - ramp(time, 4, 1, True) + ramp(time, 7, 1, True)
    assert measure.crossing(time, values, 0.9, True, after=5.0) == pytest.approx(7.5)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.crossing([0.0, 1.0], [0.0, float("nan")], 0.9, True)
    with pytest.raises(MeasureError):
        measure.crossing([0.0, 1.0, 2.0], [0.0, 1.0], 0.9, True)


# ---- delay and transition ----------------------------------------------

def test_delay_rising_input_falling_output():
    time = np.linspace(0, 10e-9, 10001)
    stimulus = ramp(time, 1e-9, 1e-9, True)
    response = ramp(time, 1.7e-9, 0.5e-9, False)
    # input at 50% at 1.5 ns, output at 50% at 1.95 ns
    assert measure.delay(time, stimulus, response, VDD, True, False) == pytest.approx(0.45e-9, abs=1e-14)


def test_delay_below_zero_where_the_output_crosses_first():
    # a slow input: output at 50% at 3.0 ns, input at 50% at 5.0 ns
    time = np.linspace(0, 10e-9, 10001)
    stimulus = ramp(time, 1e-9, 8e-9, True)
    response = ramp(time, 2.9e-9, 0.2e-9, True)
    assert measure.delay(time, stimulus, response, VDD, True, True, 0.5e-9) == pytest.approx(-2.0e-9, abs=1e-14)
    # an output crossing before the window counts for nothing
    with pytest.raises(MeasureError):
        measure.delay(time, stimulus, response, VDD, True, True, 3.5e-9)


def test_transition_both_edges():
    time = np.linspace(0, 10e-9, 100001)
    rising = ramp(time, 1e-9, 1e-9, True)
    falling = ramp(time, 2e-9, 3e-9, False)
    assert measure.transition(time, rising, VDD, True) == pytest.approx(0.6e-9, abs=1e-14)
    assert measure.transition(time, falling, VDD, False) == pytest.approx(1.8e-9, abs=1e-14)


def test_transition_of_swapped_edge_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        measure.transition(time, ramp(time, 1e-9, 1e-9, True), VDD, False)


# ---- charge and settling -----------------------------------------------

def test_charge_of_constant_current():
    time = np.linspace(0, 10e-9, 101)
    # ngspice gives a sourcing supply a negative current
    current = np.full(101, -2e-6)
    assert measure.charge(time, current, 1e-9, 6e-9) == pytest.approx(1e-14, rel=1e-12, abs=0)


def test_charge_window_outside_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.charge(time, np.zeros(101), 5e-9, 11e-9)


def test_settled_just_inside_and_past():
    time = np.array([0.0, 1.0])
    assert measure.settled(time, np.array([1.8, 1.8 - 0.0359]), 1.8, 0.036, 1.0)
    assert not measure.settled(time, np.array([1.8, 1.8 - 0.0361]), 1.8, 0.036, 1.0)
