"""DC current checks."""

from lahar import MeasurementError, real_number


def drift_pct(reference, others):
    """Return the largest |I - I_ref| / I_ref over others, in percent."""
    reference = _current(reference, "reference current")
    if reference <= 0:
        raise MeasurementError(f"reference current must be positive, got {reference!r}")
    others = [_current(value, "current") for value in _sequence(others, "currents")]
    if not others:
        raise MeasurementError("no currents to compare with the reference")
    return max(abs(value - reference) for value in others) / reference * 100.0


def largest_step_pct(currents, nominal):
    """Return the largest step between neighbouring codes as a percent of nominal."""
    currents = [_current(value, "current") for value in _sequence(currents, "currents")]
    if len(currents) < 2:
        raise MeasurementError(f"need the currents of at least 2 codes, got {len(currents)}")
    nominal = _current(nominal, "nominal step")
    if nominal <= 0:
        raise MeasurementError(f"nominal step must be positive, got {nominal!r}")
    steps = [abs(high - low) for low, high in zip(currents, currents[1:])]
    return max(steps) / nominal * 100.0


def _sequence(values, what):
    if isinstance(values, (str, bytes)):
        raise MeasurementError(f"{what} must be a sequence of numbers, got {values!r}")
    try:
        return list(values)
    except TypeError:
        raise MeasurementError(f"{what} must be a sequence of numbers, got {values!r}") from None


def _current(value, what):
    value = real_number(value, what)
    if value < 0:
        raise MeasurementError(f"{what} is negative: {value!r}")
    return value
