# ----------------------------------------------------------------------
# measure.py  Crossings, delay, transition and charge from waveforms
# ----------------------------------------------------------------------

import numpy as np
from scipy.integrate import trapezoid

DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
SLEW_DERATE = 1.0


class MeasureError(ValueError):
    pass


def _arrays(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and values must be 1-D arrays of equal length")
    if not np.all(np.isfinite(values)) or not np.all(np.isfinite(time)):
        raise MeasureError("waveform holds NaN or infinity")
    return time, values


# ---- crossings ---------------------------------------------------------

def crossing(time, values, level, rising, after=None, before=None):
    """First time the waveform passes level in the given direction."""
    time, values = _arrays(time, values)
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    start = max(start - 1, 0)
    stop = len(time) if before is None else int(np.searchsorted(time, before, side="right"))
    t = time[start:stop]
    v = values[start:stop] - level
    if len(t) < 2:
        raise MeasureError("no samples in the window")

    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    for index in hits:
        t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
        when = t0 + (t1 - t0) * (-v0) / (v1 - v0)
        if (after is None or when >= after) and (before is None or when <= before):
            return float(when)
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:.4g}")


def delay(time, input_wave, output_wave, vdd, input_rising, output_rising, after=None, before=None):
    """The output's first 50% crossing in the window less the input's, below zero where the output crosses first.

    A slow input ramp makes that happen at ff, where a buffer switches
    below half the swing: the kit's ff table of buf_8 holds -0.485 ns at 5 ns.
    """
    level = DELAY_THRESHOLD * vdd
    start = crossing(time, input_wave, level, input_rising, after, before)
    end = crossing(time, output_wave, level, output_rising, after, before)
    return end - start


def transition(time, wave, vdd, rising, after=None, before=None):
    low, high = SLEW_LOWER * vdd, SLEW_UPPER * vdd
    if rising:
        first = crossing(time, wave, low, True, after, before)
        second = crossing(time, wave, high, True, first, before)
    else:
        first = crossing(time, wave, high, False, after, before)
        second = crossing(time, wave, low, False, first, before)
    return (second - first) / SLEW_DERATE


# ---- charge and settling -----------------------------------------------

def charge(time, current, start, end):
    """Charge that a source delivers into the circuit between two times."""
    time, current = _arrays(time, current)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("charge window lies outside the waveform")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.interp(t, time, current)

    # ngspice reports a source's current flowing into its positive node
    return float(-trapezoid(i, t))


def settled(time, wave, target, tolerance, at):
    """Whether the waveform lies within tolerance of target at a time."""
    time, wave = _arrays(time, wave)
    if not time[0] <= at <= time[-1]:
        raise MeasureError("settling time lies outside the waveform")
    return abs(float(np.interp(at, time, wave)) - target) <= tolerance
