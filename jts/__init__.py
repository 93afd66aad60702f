"""jts: the measurement package of jalthermosc.

Reads the benches' ngspice output and makes the figures of the specification,
section Figures: edges, frequency, ring mode, wake-up time, batch curve and
two-point trim, resolution, temperature equivalents; and firmware's reading
of a conversion (jts/firmware.py). A figure that cannot be made raises
MeasurementError (InputError for missing or garbled input); none is ever
replaced by a zero or a default.
"""

from .errors import InputError, MeasurementError

__all__ = ["InputError", "MeasurementError"]
