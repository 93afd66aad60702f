"""Segments of one transient (the command benches' runs, benches/oscbench.py).

A run may change its conditions part-way (the supply's steps, the supply wave
switched on): a control signal from 0 to 1 rises once at the end of each
segment (the run's counter of oscillator edges raises it), the next segment's
conditions follow it, and each segment is measured after its own settling.
"""

import numpy as np

from .edges import crossings
from .errors import MeasurementError

LEVEL = 0.5  # a control signal swings from 0 to 1
BAND = 0.1


def switch_time(t, ctl, name="control"):
    """The time at which a 0-to-1 control signal rises through one half; it
    must rise exactly once and never fall back."""
    up = crossings(t, ctl, LEVEL, BAND, rising=True)
    down = crossings(t, ctl, LEVEL, BAND, rising=False)
    if len(up) != 1 or len(down):
        raise MeasurementError(f"{name} must rise once from 0 to 1 and stay there; it rises "
                               f"{len(up)} and falls {len(down)} times")
    return float(up[0])


def windows(t, controls):
    """(start, end) of each segment. The controls are given in the order in
    which they must rise: the first segment runs from the run's start to the
    first control's switch, each next one to the next control's switch (the
    last control ends the run's last segment)."""
    t = np.asarray(t, dtype=float)
    if not controls:
        raise MeasurementError("a run needs at least one control to end its segment")
    times = [float(t[0])]
    for name, ctl in controls:
        s = switch_time(t, ctl, name)
        if s <= times[-1]:
            raise MeasurementError(f"{name} switches at {s:g} s, not after the segment before "
                                   f"it ({times[-1]:g} s)")
        times.append(s)
    return list(zip(times[:-1], times[1:]))
