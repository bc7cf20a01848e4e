"""Two-port stability figures."""

import math
from dataclasses import dataclass

import numpy
import skrf

from lahar import MeasurementError, real_number


def rollett(frequency_hz, s):
    """Return the Rollett factor K and |delta| at each frequency.

    K comes from scikit-rf's Network.stability, which is the textbook
    K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12| |S21|). It is
    infinite for a unilateral two-port.
    """
    frequency_hz, s = _two_port(frequency_hz, s)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency_hz, unit="Hz"), s=s, z0=50)
    return numpy.asarray(network.stability), numpy.abs(_delta(s))


def mu(frequency_hz, s):
    """Return Edwards and Sinsky's mu factor at each frequency.

    mu = (1 - |S11|^2) / (|S22 - conj(S11) delta| + |S12 S21|). A two-port is
    unconditionally stable where mu exceeds 1, with no second condition.
    """
    _, s = _two_port(frequency_hz, s)
    delta = _delta(s)
    with numpy.errstate(divide="ignore"):
        return (1 - numpy.abs(s[:, 0, 0]) ** 2) / (numpy.abs(s[:, 1, 1] - numpy.conj(s[:, 0, 0]) * delta)
                                                   + numpy.abs(s[:, 0, 1] * s[:, 1, 0]))


def _two_port(frequency_hz, s):
    """Check a sweep of 2 x 2 S-parameters and return both as arrays."""
    frequency_hz = numpy.asarray(frequency_hz)
    s = numpy.asarray(s)
    if frequency_hz.ndim != 1 or len(frequency_hz) == 0 or numpy.iscomplexobj(frequency_hz):
        raise MeasurementError("frequency must be a non-empty 1-D real array")
    if s.shape != (len(frequency_hz), 2, 2):
        raise MeasurementError(
            f"S-parameters must have shape ({len(frequency_hz)}, 2, 2), got {s.shape}")
    if not numpy.all(numpy.isfinite(frequency_hz)) or not numpy.all(numpy.isfinite(s)):
        raise MeasurementError("frequency or S-parameters hold non-finite values")
    if numpy.any(frequency_hz < 0):
        raise MeasurementError("frequency must not be negative")
    return frequency_hz, s


def _delta(s):
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def in_band(frequency_hz, values, low_hz, high_hz):
    """Return the values whose frequency lies in the closed band."""
    frequency_hz = numpy.asarray(frequency_hz)
    values = numpy.asarray(values)
    if frequency_hz.ndim != 1 or values.ndim == 0 or len(values) != len(frequency_hz):
        raise MeasurementError(
            f"frequency and values differ in length: {frequency_hz.shape} and {values.shape}")
    if not numpy.all(numpy.isfinite(frequency_hz)):
        raise MeasurementError("frequency holds non-finite values")
    try:
        low_hz, high_hz = float(low_hz), float(high_hz)
    except (TypeError, ValueError):
        raise MeasurementError(f"band {low_hz!r} to {high_hz!r} is not a pair of numbers") from None
    if not (numpy.isfinite(low_hz) and numpy.isfinite(high_hz)) or low_hz > high_hz:
        raise MeasurementError(f"band {low_hz} to {high_hz} Hz is not a valid band")
    inside = (frequency_hz >= low_hz) & (frequency_hz <= high_hz)
    if not numpy.any(inside):
        raise MeasurementError(f"no frequency point lies between {low_hz:.6g} and {high_hz:.6g} Hz")
    return values[inside]


def s_db(s_parameter):
    """Return 20 log10 |s|."""
    s_parameter = numpy.asarray(s_parameter)
    if not numpy.all(numpy.isfinite(s_parameter)):
        raise MeasurementError("S-parameter holds non-finite values")
    with numpy.errstate(divide="ignore"):
        return 20.0 * numpy.log10(numpy.abs(s_parameter))


@dataclass(frozen=True)
class Largest:
    """The result of a search for the largest value that passes.

    value is the largest value found to pass, 0 where the low end of the range already
    fails, and the high end where that passes too. Otherwise the true limit lies between
    value and value times ratio.
    """

    value: float
    low_passes: bool
    high_passes: bool
    ratio: float


def largest_passing(passes, low, high, steps):
    """Find the largest value in [low, high] for which passes(value) holds, by geometric bisection.

    The ends are tried first. Where the low end passes and the high end fails, steps
    bisections of the ratio high / low follow, so the limit is bracketed within a ratio of
    (high / low) ** (1 / 2 ** steps). passes must return a bool.
    """
    low = real_number(low, "low end")
    high = real_number(high, "high end")
    if not 0 < low < high:
        raise MeasurementError(f"range {low!r} to {high!r} must be positive and ascending")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise MeasurementError(f"steps must be a whole number of at least 1, got {steps!r}")

    def judged(value):
        verdict = passes(value)
        if not isinstance(verdict, (bool, numpy.bool_)):
            raise MeasurementError(f"the test at {value:.6g} gave {verdict!r}, not a pass or a fail")
        return bool(verdict)

    # Try both ends
    if not judged(low):
        return Largest(0.0, False, False, high / low)
    if judged(high):
        return Largest(high, True, True, 1.0)

    # Halve the ratio at each step
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if judged(middle):
            low = middle
        else:
            high = middle
    return Largest(low, True, False, high / low)
