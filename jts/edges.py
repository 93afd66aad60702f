"""Edge times of a waveform at a threshold.

An edge is where the waveform crosses the threshold (half the supply), found by
linear interpolation between the two samples around the crossing. A small
hysteresis band around the threshold keeps noise from making double edges: a
rising edge counts only once the waveform has been below the band and then
reaches above it, and its time is the last upward crossing of the threshold
before it left the band. A waveform that starts inside the band has no edge
until it has first been outside it.
"""

import numpy as np

from .errors import InputError, MeasurementError

HYSTERESIS = 0.05  # band half-width, as a fraction of the supply: 90 mV at 1.8 V


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise InputError(f"time and waveform differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise InputError("a waveform needs at least two samples")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise InputError("time or waveform holds a value that is not a finite number")
    if (np.diff(t) <= 0).any():
        raise InputError("time does not increase strictly")
    return t, v


def _band_state(v, low, high):
    """+1 above the band, -1 below it, carried through the band; 0 until the
    waveform has first left it."""
    mark = np.where(v > high, 1, np.where(v < low, -1, 0))
    last_marked = np.where(mark != 0, np.arange(len(v)), 0)
    np.maximum.accumulate(last_marked, out=last_marked)
    return mark[last_marked]


def crossings(t, v, level, hysteresis, rising=True):
    """Times where v crosses `level` upward (rising) or downward, with a band
    of +-hysteresis around it; linear interpolation between samples."""
    t, v = _check_waveform(t, v)
    if hysteresis <= 0:
        raise MeasurementError(f"hysteresis must be positive, got {hysteresis}")
    sign = 1.0 if rising else -1.0
    x, lev = sign * v, sign * level  # a falling edge of v is a rising edge of -v
    state = _band_state(x, lev - hysteresis, lev + hysteresis)
    triggers = np.flatnonzero((state[1:] == 1) & (state[:-1] == -1)) + 1
    up = np.flatnonzero((x[:-1] < lev) & (x[1:] >= lev))
    k = up[np.searchsorted(up, triggers, side="left") - 1]
    return t[k] + (lev - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k])


def rising_edges(t, v, vdd, hysteresis=HYSTERESIS):
    """Rising crossings of half the supply `vdd`."""
    return crossings(t, v, vdd / 2.0, hysteresis * vdd, rising=True)


def falling_edges(t, v, vdd, hysteresis=HYSTERESIS):
    """Falling crossings of half the supply `vdd`."""
    return crossings(t, v, vdd / 2.0, hysteresis * vdd, rising=False)
