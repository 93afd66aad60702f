"""Errors of the measurement package.

A measurement that cannot be made raises; it never returns a zero or a default.
"""


class MeasurementError(Exception):
    """A figure cannot be measured from the data given (too few periods, a
    curve that is not monotonic, a window outside the record, ...)."""


class InputError(MeasurementError):
    """The input itself is missing or garbled; the message names the file and,
    where there is one, the line."""
