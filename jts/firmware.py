"""Firmware's reading: the arithmetic that the microcontroller's firmware runs on one conversion's
counts (the architecture, section "Macro pins", calibration; the specification, section Figures,
inaccuracy_c, for the batch curve and the two-point formula).

    f = P N_OSC / N_REF x 32768 Hz
    T = 10 + 50 (G(ln f) - G(ln f10)) / (G(ln f60) - G(ln f10))

f10 and f60 are the die's own calibration readings at 10 and 60 C (Hz); G is the batch curve of
the die's class (the class that the trim rule picks from those readings), a cubic in
x = ln(f / 1 Hz) with G in C, whose four coefficients, highest power first, rtl/gen_lut.py
writes into rtl/jts_fdc_trim.json (key batch_curve). G must be monotonic over the span of the
three points that the formula uses, else there is no reading. Anything else that makes no
reading (a zero, negative or garbled count, swapped or equal calibration readings, an unknown
class) raises MeasurementError; a reading is never a default.
"""

import json
import math
import numbers
import os

import numpy as np

from .errors import InputError, MeasurementError
from .trim import BatchCurve

F_REF_HZ = 32768.0
PRESCALERS = (1, 2, 4, 8)      # P = 2^TRIM_P
COUNT_MAX = 0xFFFF             # N_OSC and N_REF are 16 bits; the converter saturates there
ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
TRIM_JSON = os.path.join(ROOT, "rtl", "jts_fdc_trim.json")


def load_batch_curves(path=TRIM_JSON):
    """{class: [c3, c2, c1, c0]} from the generated trim file (rtl/jts_fdc_trim.json)."""
    try:
        with open(path) as fh:
            data = json.load(fh)
    except (OSError, ValueError) as e:
        raise InputError(f"{path}: the batch curves can't be read ({e})") from None
    curves = data.get("batch_curve") if isinstance(data, dict) else None
    if not isinstance(curves, dict) or not curves:
        raise InputError(f"{path}: no batch_curve (run make lut)")
    for name, coef in curves.items():
        if not (isinstance(coef, list) and len(coef) == 4 and
                all(isinstance(c, numbers.Real) and not isinstance(c, bool) and math.isfinite(c)
                    for c in coef)):
            raise InputError(f"{path}: batch_curve {name!r} is not four finite numbers: {coef!r}")
    return curves


def _count(name, n):
    if isinstance(n, bool) or not isinstance(n, numbers.Integral):
        raise MeasurementError(f"{name} = {n!r} is not a whole count")
    if not 0 < n <= COUNT_MAX:
        raise MeasurementError(f"{name} = {n}: a count of a conversion lies in 1 .. {COUNT_MAX}")
    return int(n)


def _freq(name, f):
    if isinstance(f, bool) or not isinstance(f, numbers.Real) or not math.isfinite(f) or f <= 0:
        raise MeasurementError(f"{name} = {f!r} Hz is not a positive frequency")
    return float(f)


def reading_c(n_osc, n_ref, prescaler, f10_hz, f60_hz, cls, curves):
    """The temperature (C) that firmware reads from one conversion's counts N_OSC and N_REF at
    prescaler P, with the die's calibration readings f10_hz, f60_hz and its class `cls`, whose
    batch curve curves[cls] is [c3, c2, c1, c0] in ln(f / 1 Hz) (load_batch_curves)."""
    n_osc, n_ref = _count("N_OSC", n_osc), _count("N_REF", n_ref)
    if prescaler not in PRESCALERS or isinstance(prescaler, bool):
        raise MeasurementError(f"P = {prescaler!r} is not one of {PRESCALERS}")
    f10, f60 = _freq("f10", f10_hz), _freq("f60", f60_hz)
    if not f10 < f60:
        raise MeasurementError(f"calibration readings f10 = {f10:g} Hz, f60 = {f60:g} Hz: f10 must "
                               f"lie below f60 (swapped or wrong readings)")
    if not isinstance(curves, dict) or cls not in curves:
        known = ", ".join(map(str, curves)) if isinstance(curves, dict) else "none"
        raise MeasurementError(f"class {cls!r} has no batch curve (known: {known})")
    coef = np.asarray(curves[cls], dtype=float)
    if coef.shape != (4,) or not np.isfinite(coef).all():
        raise MeasurementError(f"class {cls!r}'s batch curve is not four finite coefficients")
    f = prescaler * n_osc / n_ref * F_REF_HZ
    x, x10, x60 = math.log(f), math.log(f10), math.log(f60)
    g = BatchCurve(coef, 0.0, x10, x60)
    g.check_monotonic(min(x, x10), max(x, x60))        # raises: no reading
    return float(g.two_point(x, x10, x60))
