"""Frequency from rising edges (the specification, section Figures, "Frequency").

The oscillator's frequency is the count of whole periods over their total time:
with the rising edges e_0 < ... < e_n in the window after settling,
f = n / (e_n - e_0).
"""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError

MIN_PERIODS = 16


@dataclass(frozen=True)
class Frequency:
    freq_hz: float
    periods: int
    first_edge_s: float
    last_edge_s: float


def edges_in_window(edges, after, before=None):
    """The edges at times after `after` and not after `before`."""
    e = np.asarray(edges, dtype=float)
    keep = e > after
    if before is not None:
        if before <= after:
            raise MeasurementError(f"window ends ({before:g} s) before it starts ({after:g} s)")
        keep &= e <= before
    return e[keep]


def frequency(edges, after, before=None, min_periods=MIN_PERIODS, periods=None):
    """Whole periods over their total time, from the rising edges after
    `after` (and up to `before`). With `periods`, exactly the first that many
    periods are used. Fewer than `min_periods` whole periods raise."""
    e = edges_in_window(edges, after, before)
    need = max(min_periods, periods or 0)
    if len(e) - 1 < need:
        raise MeasurementError(
            f"{max(len(e) - 1, 0)} whole periods after {after:g} s"
            + (f" and before {before:g} s" if before is not None else "")
            + f", at least {need} needed"
        )
    if periods is not None:
        e = e[: periods + 1]
    n = len(e) - 1
    return Frequency(n / (e[-1] - e[0]), n, float(e[0]), float(e[-1]))


def window_mean(t, y, start, end):
    """Time average of y over [start, end] (trapezoids, the ends interpolated)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < end <= t[-1]:
        raise MeasurementError(
            f"averaging window {start:g} to {end:g} s is not inside the record "
            f"{t[0]:g} to {t[-1]:g} s"
        )
    inside = (t > start) & (t < end)
    tw = np.concatenate(([start], t[inside], [end]))
    yw = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / 2.0 / (end - start))


def settled_frequency(edges, start, end, settle_edges, periods=None, min_periods=MIN_PERIODS):
    """The frequency of one segment of a run: of the rising edges after `start`
    and not after `end`, the first `settle_edges` are left out (settling), and
    the rest give whole periods over their total time (with `periods`, exactly
    the first that many). Fewer than `min_periods` periods left raise."""
    if settle_edges < 0 or int(settle_edges) != settle_edges:
        raise MeasurementError(f"settle_edges must be a whole number >= 0, got {settle_edges}")
    e = edges_in_window(edges, start, end)
    need = max(min_periods, periods or 0)
    if len(e) - int(settle_edges) - 1 < need:
        raise MeasurementError(
            f"{len(e)} edges between {start:g} and {end:g} s: after {settle_edges} settling "
            f"edges, {max(len(e) - int(settle_edges) - 1, 0)} whole periods, at least {need} needed"
        )
    e = e[int(settle_edges):]
    return frequency(e, after=-np.inf, min_periods=min_periods, periods=periods)


def charge_per_period(t, i, f):
    """The charge that a current i(t) carries in one period, averaged over the
    whole periods of the Frequency f: mean current over them divided by f."""
    return window_mean(t, i, f.first_edge_s, f.last_edge_s) / f.freq_hz
