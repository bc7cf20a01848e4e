"""Sleep and wake-up measurements."""

import math
from dataclasses import dataclass

import numpy

from lahar import MeasurementError, real_number

CARRYING_A = 10e-6


def own_current(currents, reference=0.0, rail="vbias"):
    """Return the macro's own current, the sum of the magnitudes of its pin currents.

    currents maps each pin to the current that its source delivers into the macro. The
    reference pin sinks the reference current from rail through the reference diode, so
    that current is taken off the rail's current before its magnitude is taken.
    """
    if not isinstance(currents, dict) or not currents:
        raise MeasurementError(f"pin currents must be a non-empty mapping of pin to current, got {currents!r}")
    values = {pin: real_number(value, f"current of pin {pin}") for pin, value in currents.items()}
    reference = real_number(reference, "reference current")
    if reference < 0:
        raise MeasurementError(f"reference current must not be negative, got {reference!r}")
    if reference and rail not in values:
        raise MeasurementError(f"the reference current flows from {rail}, which has no current among the pins")
    if reference:
        values[rail] -= reference
    return sum(abs(value) for value in values.values())


def settled(early, late, tolerance):
    """Return the later of two readings of one quantity, once they agree within tolerance."""
    early = real_number(early, "earlier reading")
    late = real_number(late, "later reading")
    tolerance = real_number(tolerance, "tolerance")
    if tolerance <= 0:
        raise MeasurementError(f"tolerance must be positive, got {tolerance!r}")
    if abs(late - early) > tolerance:
        raise MeasurementError(f"the reading moved from {early:.6g} to {late:.6g}, more than {tolerance:.3g}; "
                               "it has not settled")
    return late


def worst(cases):
    """Return (label, value) of the highest value of a mapping of cases."""
    if not isinstance(cases, dict) or not cases:
        raise MeasurementError(f"cases must be a non-empty mapping of label to value, got {cases!r}")
    values = {label: real_number(value, f"case {label}") for label, value in cases.items()}
    label = max(values, key=values.get)
    return label, values[label]


@dataclass(frozen=True)
class Wake:
    edge: float
    time: float
    final: float
    peak: float
    overshoot_pct: float


def wake_up(time, enable, current, final_window, tolerance=0.01):
    """Measure a wake-up from the last rising edge of EN in a record.

    The edge is where EN last rises through half its swing. The final value is the
    current's average over the last final_window of the record, which must agree with the
    window before it within a quarter of the tolerance. The wake time runs from the edge
    to where the current last enters the band of tolerance about its final value, and the
    overshoot is the current's peak after the edge above its final value.
    """
    time, enable, current = _record(time, enable, current)
    final_window = real_number(final_window, "final window")
    tolerance = real_number(tolerance, "tolerance")
    if final_window <= 0 or not 0 < tolerance < 1:
        raise MeasurementError(f"final window {final_window!r} s and tolerance {tolerance!r} must be positive, "
                               "the tolerance under 1")

    # Find the last rising edge of EN
    low, high = float(numpy.min(enable)), float(numpy.max(enable))
    if high - low <= 0:
        raise MeasurementError("EN never changes in the record")
    level = (low + high) / 2
    rising = numpy.nonzero((enable[:-1] < level) & (enable[1:] >= level))[0]
    if len(rising) == 0:
        raise MeasurementError("EN never rises in the record")
    if enable[-1] < level:
        raise MeasurementError("EN ends low, so the record ends asleep")
    index = rising[-1]
    edge = float(numpy.interp(level, enable[index:index + 2], time[index:index + 2]))

    # Read the final value and check that it no longer moves
    stop = time[-1]
    start = stop - final_window
    if start - final_window <= edge:
        raise MeasurementError(f"the record ends {(stop - edge) * 1e9:.1f} ns after the edge, "
                               f"under two final windows of {final_window * 1e9:.1f} ns")
    final = _average(time, current, start, stop)
    before = _average(time, current, start - final_window, start)
    if final <= 0:
        raise MeasurementError(f"the final current {final:.6g} A is not positive")
    if abs(final - before) > tolerance / 4 * final:
        raise MeasurementError(f"the current still moves from {before:.6g} to {final:.6g} A over the last "
                               "two windows; the record is too short to give its final value")

    # Find where the current last enters the band
    band = tolerance * final
    if abs(float(numpy.interp(edge, time, current)) - final) <= band:
        raise MeasurementError("the current is already within its band at the edge, so the part was not asleep")
    after = numpy.nonzero(time > edge)[0]
    outside = after[numpy.abs(current[after] - final) > band]
    last = int(outside[-1]) if len(outside) else int(after[0]) - 1
    if last + 1 >= len(time) or time[last + 1] >= start:
        raise MeasurementError("the current does not settle within its band before the final window")
    target = final + math.copysign(band, current[last] - final)
    fraction = (target - current[last]) / (current[last + 1] - current[last])
    entered = float(time[last] + fraction * (time[last + 1] - time[last]))

    peak = float(numpy.max(current[after]))
    return Wake(edge, max(entered, edge) - edge, final, peak, (peak - final) / final * 100)


def turn_off(time, enable, current, threshold):
    """Time from the first falling edge of EN in a record to where the current stays under threshold.

    The edge is where EN first falls through half its swing. The current must be above the
    threshold at the edge, and must stay under it from some point on until EN rises again
    or the record ends.
    """
    time, enable, current = _record(time, enable, current)
    threshold = real_number(threshold, "threshold")
    if threshold <= 0:
        raise MeasurementError(f"threshold {threshold!r} A must be positive")

    # Find the first falling edge of EN
    low, high = float(numpy.min(enable)), float(numpy.max(enable))
    if high - low <= 0:
        raise MeasurementError("EN never changes in the record")
    level = (low + high) / 2
    falling = numpy.nonzero((enable[:-1] >= level) & (enable[1:] < level))[0]
    if len(falling) == 0:
        raise MeasurementError("EN never falls in the record")
    index = falling[0]
    share = (enable[index] - level) / (enable[index] - enable[index + 1])
    edge = float(time[index] + share * (time[index + 1] - time[index]))

    # Find where the current last leaves the band above the threshold
    if float(numpy.interp(edge, time, current)) <= threshold:
        raise MeasurementError("the current is already under the threshold at the edge, so the part was not awake")
    rising = numpy.nonzero((enable[index + 1:-1] < level) & (enable[index + 2:] >= level))[0]
    end = index + 2 + int(rising[0]) if len(rising) else len(time)
    after = numpy.arange(index + 1, end)
    above = after[current[after] > threshold]
    if not len(above) or above[-1] + 1 >= end:
        raise MeasurementError("the current does not fall under the threshold before EN rises or the record ends")
    last = int(above[-1])
    fraction = (current[last] - threshold) / (current[last] - current[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last])) - edge


def devices_off(time, enable, currents, threshold=CARRYING_A):
    """Time from the first falling edge of EN to where every device stays under threshold.

    currents maps each device to its collector current. The largest current at each instant
    counts, so the last device to turn off sets the time. The rules of turn_off apply.
    """
    if not isinstance(currents, dict) or not currents:
        raise MeasurementError(f"currents must be a non-empty mapping of device to current, got {currents!r}")
    time = _vector(time, "time")
    largest = numpy.max([_vector(values, f"collector current of {device}", len(time))
                         for device, values in currents.items()], axis=0)
    return turn_off(time, enable, largest, threshold)


def highest_vce(waves, terminals, start=None, carrying=None, threshold=CARRYING_A):
    """Return (vce, path, time) of the highest collector-emitter voltage from start on.

    terminals is the list that lahar.netlist.npn_terminals returns, where a terminal of
    None is ground. With carrying, which maps each device's path to the vector of its
    collector current, a device counts only at the instants where it carries at least
    threshold.
    """
    if not isinstance(waves, dict) or "time" not in waves:
        raise MeasurementError("the record has no time vector")
    if not terminals:
        raise MeasurementError("no transistors given for the Vce check")
    time = _vector(waves["time"], "time")
    inside = time >= (time[0] if start is None else real_number(start, "start"))
    if not numpy.any(inside):
        raise MeasurementError(f"the record ends before {start!r} s")
    if carrying is not None:
        threshold = real_number(threshold, "current threshold")

    found = None
    for path, collector, emitter in terminals:
        vce = _node(waves, collector, len(time)) - _node(waves, emitter, len(time))
        counted = inside.copy()
        if carrying is not None:
            if path not in carrying:
                raise MeasurementError(f"no collector current is given for {path}")
            counted &= _vector(_get(waves, carrying[path]), carrying[path], len(time)) >= threshold
        if not numpy.any(counted):
            continue
        index = numpy.nonzero(counted)[0][numpy.argmax(vce[counted])]
        if found is None or vce[index] > found[0]:
            found = (float(vce[index]), path, float(time[index]))
    if found is None:
        raise MeasurementError(f"no npn13G2 carries {threshold * 1e6:.3g} uA of collector current in the record")
    return found


def _record(time, enable, current):
    """Check a record of EN and a current against its time axis."""
    time = _vector(time, "time")
    enable = _vector(enable, "EN", len(time))
    current = _vector(current, "current", len(time))
    if len(time) < 2 or numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time must hold at least 2 points and be strictly increasing")
    return time, enable, current


def _average(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = numpy.interp([start, stop], time, values)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.concatenate(([edges[0]], values[inside], [edges[1]]))
    return float(numpy.trapezoid(samples, grid) / (stop - start))


def _node(waves, name, length):
    if name is None:
        return numpy.zeros(length)
    return _vector(_get(waves, name), name, length)


def _get(waves, name):
    if name not in waves:
        raise MeasurementError(f"vector {name} is missing from the record")
    return waves[name]


def _vector(values, what, length=None):
    values = numpy.asarray(values)
    if values.ndim != 1 or len(values) == 0:
        raise MeasurementError(f"{what} is not a non-empty 1-D array")
    if numpy.iscomplexobj(values) or values.dtype.kind not in "iuf":
        raise MeasurementError(f"{what} is not real")
    if length is not None and len(values) != length:
        raise MeasurementError(f"{what} has {len(values)} points where time has {length}")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"{what} holds non-finite values")
    return values.astype(float)
