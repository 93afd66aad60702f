"""Resolution of a conversion (the specification, section Figures,
"res_spread_pct").

The resolution is the temperature step of one count of the faster counter,
r(T) = 1 / (N_fast S(T)), with S = d ln f / dT in 1/C;
res_spread_pct = 100 max over T of |r(T) / 0.1 C - 1|.
"""

import numpy as np

from .errors import MeasurementError

TARGET_C = 0.1


def _positive(name, x):
    x = np.asarray(x, dtype=float)
    if x.size == 0 or not np.isfinite(x).all() or (x <= 0).any():
        raise MeasurementError(f"{name} must be finite and positive, got {x}")
    return x


def resolution_c(n_fast, sens_per_c):
    """r = 1 / (N_fast S), in C, element by element."""
    n = _positive("N_fast", n_fast)
    s = _positive("S", sens_per_c)
    if n.shape != s.shape:
        raise MeasurementError(f"N_fast and S differ in shape: {n.shape} and {s.shape}")
    return 1.0 / (n * s)


def res_spread_pct(r_c, target_c=TARGET_C):
    """100 max |r / target - 1|."""
    r = _positive("r", r_c)
    return float(100.0 * np.max(np.abs(r / target_c - 1.0)))
