"""Edge times of a waveform at a threshold.

An edge is where the waveform crosses the threshold (half the supply), found by
linear interpolation between the two samples around the crossing. A small
hysteresis band around the threshold keeps noise from making double edges: a
rising edge counts only once the waveform has been below the band and then
reaches above it, and its time is the last upward crossing of the threshold
before it left the band. A waveform that starts inside the band has no edge
until it has first been outside it.
"""

from dataclasses import dataclass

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


TRANSITION_LOW = 0.1   # the 10-90 % transition
TRANSITION_HIGH = 0.9
TRANSITION_BAND = 0.02  # hysteresis around each level, of the supply


@dataclass(frozen=True)
class Transitions:
    rise_s: np.ndarray  # each full rising swing's time from the low to the high level
    fall_s: np.ndarray  # each full falling swing's time from the high to the low level

    @property
    def worst_s(self):
        """The longest transition, rising or falling."""
        return float(max(self.rise_s.max(), self.fall_s.max()))


def transitions(t, v, vdd, after=None, low=TRANSITION_LOW, high=TRANSITION_HIGH,
                band=TRANSITION_BAND):
    """10-90 % transition times of a logic waveform that swings from 0 to `vdd`.

    A rising transition runs from the last upward crossing of low x vdd to the
    upward crossing of high x vdd that completes the swing (each level with a
    band of +-band x vdd against noise); a falling one from high down to low.
    Only swings that start after `after` count. A swing that never reaches the
    far level is not a transition. No complete swing of either kind raises."""
    t, v = _check_waveform(t, v)
    if not 0 < low < high < 1:
        raise MeasurementError(f"transition levels must satisfy 0 < low < high < 1, got "
                               f"{low} and {high}")
    if not vdd > 0:
        raise MeasurementError(f"the supply must be positive, got {vdd}")
    h = band * vdd
    out = {}
    for rising in (True, False):
        start_level, end_level = (low, high) if rising else (high, low)
        starts = crossings(t, v, start_level * vdd, h, rising)
        ends = crossings(t, v, end_level * vdd, h, rising)
        if after is not None:
            starts = starts[starts > after]
        # each end pairs with the last start before it, if no other end lies between them
        k = np.searchsorted(starts, ends, side="right") - 1
        ok = k >= 0
        ends, k = ends[ok], k[ok]
        first = np.ones(len(k), dtype=bool)
        first[1:] = k[1:] != k[:-1]
        out[rising] = ends[first] - starts[k[first]]
    for rising, name in ((True, "rising"), (False, "falling")):
        if len(out[rising]) == 0:
            raise MeasurementError(f"no complete {name} swing between {low:g} and {high:g} of "
                                   f"{vdd:g} V" + (f" after {after:g} s" if after is not None else ""))
    return Transitions(out[True], out[False])
