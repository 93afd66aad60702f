"""Temperature equivalents (the specification, section Figures, "Temperature
equivalent" and "line_sensitivity_c_per_v").

S(T) = d ln f / dT, from f at T - 2.5 C and T + 2.5 C of the same circuit at the
same corner and supply, in the same run; a frequency change is the temperature
|d ln f| / S.
"""

import numpy as np

from .errors import MeasurementError

SENS_STEP_C = 5.0   # f at T - 2.5 C and T + 2.5 C
LINE_STEP_V = 0.2   # f at 1.6, 1.8 and 2.0 V


def _lnf(name, f):
    f = float(f)
    if not (np.isfinite(f) and f > 0):
        raise MeasurementError(f"{name} must be a finite positive frequency, got {f}")
    return np.log(f)


def sensitivity(f_minus, f_plus, step_c=SENS_STEP_C):
    """S = (ln f(T + step/2) - ln f(T - step/2)) / step, in 1/C."""
    s = (_lnf("f(T+)", f_plus) - _lnf("f(T-)", f_minus)) / step_c
    if not s > 0:
        raise MeasurementError(
            f"S = {s:.4g} /C is not positive: no temperature equivalent"
        )
    return float(s)


def shift_c(f_a, f_b, sens_per_c):
    """The frequency change from f_a to f_b as a temperature, |d ln f| / S."""
    if not (np.isfinite(sens_per_c) and sens_per_c > 0):
        raise MeasurementError(f"S must be finite and positive, got {sens_per_c}")
    return float(abs(_lnf("f_b", f_b) - _lnf("f_a", f_a)) / sens_per_c)


def line_sensitivity(f_16, f_18, f_20, sens_per_c, step_v=LINE_STEP_V):
    """The larger of |ln f(1.8) - ln f(1.6)| and |ln f(2.0) - ln f(1.8)|,
    over 0.2 V S, in C/V."""
    low = shift_c(f_16, f_18, sens_per_c)
    high = shift_c(f_18, f_20, sens_per_c)
    return max(low, high) / step_v
