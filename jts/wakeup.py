"""Wake-up time (the specification, section Figures, "wakeup_ms").

EN rises at t0. With the rising edges after t0 and up to the end of the run
(t0 + 2 ms), the periods p_k = e_k - e_(k-1), k = 1..n:
- the final period P is the mean of the 16 periods that end at the last edge
  before the end, (e_n - e_(n-16)) / 16;
- the figure is the time from t0 to the end of the first period after which
  every period up to the end lies within 1 % of P: the end of the last period
  outside 1 %, or, if none is outside, the end of the first period, e_1.
A run whose last period is still outside 1 % has not settled and raises.
"""

from dataclasses import dataclass

import numpy as np

from .errors import MeasurementError
from .freq import edges_in_window

FINAL_PERIODS = 16
TOLERANCE = 0.01


@dataclass(frozen=True)
class Wakeup:
    wakeup_s: float        # from t0 to the end of the settling period
    final_period_s: float  # mean of the last 16 periods
    periods: int           # periods between t0 and the end


def wakeup_time(edges, t0, end, final_periods=FINAL_PERIODS, tolerance=TOLERANCE):
    """Wake-up time from the rising edges of the oscillator (see the module)."""
    e = edges_in_window(edges, t0, end)
    p = np.diff(e)
    if len(p) < final_periods + 1:
        raise MeasurementError(
            f"{len(p)} periods between t0 = {t0:g} s and the end {end:g} s, "
            f"at least {final_periods + 1} needed"
        )
    final = (e[-1] - e[-1 - final_periods]) / final_periods
    outside = np.flatnonzero(np.abs(p / final - 1) > tolerance)
    if len(outside) and outside[-1] == len(p) - 1:
        raise MeasurementError(
            f"not settled: the last period before {end:g} s is "
            f"{100 * (p[-1] / final - 1):+.2f} % off the final period"
        )
    settle = outside[-1] + 1 if len(outside) else 1  # index of the edge ending it
    return Wakeup(float(e[settle] - t0), float(final), len(p))
