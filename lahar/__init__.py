"""LAHAR-DRIVE measurement library."""

import math

import numpy


class MeasurementError(ValueError):
    """Raised when a measurement input is missing, garbled or unusable."""


def real_number(value, what):
    """Return value as a finite float, or raise MeasurementError naming what it is."""
    if isinstance(value, (str, bytes, complex)) or numpy.iscomplexobj(value):
        raise MeasurementError(f"{what} is not a real number: {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is not finite: {value!r}")
    return value
