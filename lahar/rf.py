"""RF measurements on simulated waveforms."""

import math
from dataclasses import dataclass

import numpy

from lahar import MeasurementError, real_number

MIN_POINTS_PER_PERIOD = 64


def phasor(time, values, frequency, cycles):
    """Return the complex peak amplitude of the tone at frequency.

    The window is the last `cycles` whole periods of the record. The phase
    is that of a cosine referred to time zero, so the tone is
    Re(phasor * exp(j 2 pi f t)).
    """
    time, values = _record(time, values)
    start, stop = _window(time, frequency, cycles)

    # Resample onto a uniform grid
    inside = numpy.count_nonzero((time >= start) & (time <= stop))
    per_period = max(MIN_POINTS_PER_PERIOD, math.ceil(inside / cycles))
    count = per_period * cycles
    grid = start + (stop - start) * numpy.arange(count) / count
    samples = numpy.interp(grid, time, values)

    # Take the single-bin DFT
    rotation = numpy.exp(-2j * math.pi * frequency * grid)
    return complex(2.0 * numpy.mean(samples * rotation))


def mean(time, values, frequency, cycles):
    """Return the time average over the last `cycles` whole periods."""
    time, values = _record(time, values)
    start, stop = _window(time, frequency, cycles)

    # Integrate the piecewise-linear record over the window
    inside = (time > start) & (time < stop)
    edges = numpy.interp([start, stop], time, values)
    grid = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.concatenate(([edges[0]], values[inside], [edges[1]]))
    return float(numpy.trapezoid(samples, grid) / (stop - start))


def dbm(volts_peak, resistance=50.0):
    """Return the power of a sine of this peak amplitude in dBm."""
    volts_peak = _positive(volts_peak, "peak voltage")
    resistance = _positive(resistance, "resistance")
    return _watts_to_dbm(volts_peak**2 / (2.0 * resistance))


def available_dbm(source_peak, resistance=50.0):
    """Return the available power of a source of this open-circuit peak voltage."""
    source_peak = _positive(source_peak, "source peak voltage")
    resistance = _positive(resistance, "resistance")
    return _watts_to_dbm(source_peak**2 / (8.0 * resistance))


def source_peak(available_dbm, resistance=50.0):
    """Return the open-circuit peak voltage that gives this available power."""
    available_dbm = real_number(available_dbm, "available power")
    resistance = _positive(resistance, "resistance")
    watts = 1e-3 * 10.0 ** (available_dbm / 10.0)
    return math.sqrt(8.0 * resistance * watts)


def transducer_gain_db(source_peak, output_peak, source_resistance=50.0, load_resistance=50.0):
    """Return the power in the load over the available source power, in dB."""
    return dbm(output_peak, load_resistance) - available_dbm(source_peak, source_resistance)


@dataclass(frozen=True)
class Compression:
    op1db_dbm: float
    ip1db_dbm: float
    small_signal_gain_db: float


def op1db(input_dbm, output_dbm):
    """Return the 1 dB compression point of a power sweep."""
    input_dbm = _series(input_dbm, "input power")
    output_dbm = _series(output_dbm, "output power")
    if len(input_dbm) != len(output_dbm):
        raise MeasurementError(
            f"power sweep has {len(input_dbm)} input and {len(output_dbm)} output points")
    if len(input_dbm) < 3:
        raise MeasurementError(f"power sweep needs at least 3 points, got {len(input_dbm)}")
    if numpy.any(numpy.diff(input_dbm) <= 0):
        raise MeasurementError("input power of the sweep is not strictly ascending")

    # Find the first point 1 dB under the small-signal gain
    gain = output_dbm - input_dbm
    small_signal = gain[0]
    below = numpy.nonzero(gain <= small_signal - 1.0)[0]
    if len(below) == 0:
        raise MeasurementError(
            f"power sweep never compresses by 1 dB (lowest gain {gain.min() - small_signal:+.3f} dB "
            "from the small-signal gain)")
    upper = below[0]
    lower = upper - 1

    # Interpolate input and output power there
    fraction = (small_signal - 1.0 - gain[lower]) / (gain[upper] - gain[lower])
    ip1db = input_dbm[lower] + fraction * (input_dbm[upper] - input_dbm[lower])
    op1db_value = output_dbm[lower] + fraction * (output_dbm[upper] - output_dbm[lower])
    return Compression(float(op1db_value), float(ip1db), float(small_signal))


def pae_pct(output_w, input_w, dc_w):
    """Return the power-added efficiency in percent."""
    output_w = _non_negative(output_w, "output power")
    input_w = _non_negative(input_w, "input power")
    dc_w = _positive(dc_w, "DC power")
    return 100.0 * (output_w - input_w) / dc_w


def oip3_dbm(fundamental_dbm, im3_dbm):
    """Return the output third-order intercept of the worse tone side.

    Both arguments are (lower side, upper side) pairs in dBm.
    """
    fundamental_dbm = _pair(fundamental_dbm, "fundamental power")
    im3_dbm = _pair(im3_dbm, "IM3 power")
    intercepts = []
    for side, fundamental, product in zip(("lower", "upper"), fundamental_dbm, im3_dbm):
        if product >= fundamental:
            raise MeasurementError(
                f"{side} IM3 product {product:.2f} dBm is not below its fundamental "
                f"{fundamental:.2f} dBm")
        intercepts.append(fundamental + (fundamental - product) / 2.0)
    return min(intercepts)


def steady(waves, frequency, cycles):
    """Return the record cut to its last `cycles` whole periods, the window that phasor reads."""
    if "time" not in waves:
        raise MeasurementError("the record has no time vector")
    time, _ = _record(waves["time"], waves["time"])
    start, _ = _window(time, frequency, cycles)
    inside = time >= start - 1e-9 / frequency
    cut = {}
    for name, values in waves.items():
        values = numpy.asarray(values)
        if values.shape != time.shape:
            raise MeasurementError(f"vector {name} has {values.size} points where time has {time.size}")
        cut[name] = values[inside]
    return cut


def highest_vce(waves, terminals):
    """Return the highest collector-emitter voltage over time and its instance.

    terminals is the list that lahar.netlist.npn_terminals returns. A
    terminal of None is ground.
    """
    return _vce_extreme(waves, terminals, highest=True)


def lowest_vce(waves, terminals):
    """Return the lowest collector-emitter voltage over time and its instance."""
    return _vce_extreme(waves, terminals, highest=False)


def _vce_extreme(waves, terminals, highest):
    if not terminals:
        raise MeasurementError("no transistors given for the VCE check")

    # Check every named vector first
    names = {name for _, collector, emitter in terminals for name in (collector, emitter)}
    vectors = {name: _node(waves, name) for name in names if name is not None}
    lengths = {len(values) for values in vectors.values()}
    if len(lengths) > 1:
        raise MeasurementError(f"terminal vectors differ in length: {sorted(lengths)}")

    # Find the extreme VCE
    sign = 1.0 if highest else -1.0
    found = None
    for path, collector, emitter in terminals:
        vce = vectors.get(collector, 0.0) - vectors.get(emitter, 0.0)
        peak = float(numpy.max(sign * vce))
        if found is None or peak > found[0]:
            found = (peak, path)
    return sign * found[0], found[1]


PIN_PAIRS = (("d", "g"), ("d", "s"), ("d", "b"), ("g", "s"), ("g", "b"), ("s", "b"))
JUNCTIONS = (("d", "b"), ("s", "b"))


@dataclass(frozen=True)
class SwitchStress:
    """The extremes of one switch's terminal voltages over a record.

    highest is the largest magnitude between any pair of d, g, s and b, across that
    pair. junction is the lowest of drain to body and source to body, a negative value
    being a forward-biased junction of the NMOS, across that junction.
    """

    path: str
    highest: float
    highest_pair: str
    junction: float
    junction_pair: str


def switch_stress(waves, switches):
    """Return the SwitchStress of every switch in a record.

    switches is the list that lahar.netlist.switch_terminals returns. A terminal of
    None is ground.
    """
    if not switches:
        raise MeasurementError("no switches given for the stress check")
    stresses = []
    for path, pins in switches:
        if sorted(pins) != sorted(("d", "g", "s", "b")):
            raise MeasurementError(f"switch {path} has pins {sorted(pins)}, not d, g, s and b")
        values = {pin: _node(waves, name) for pin, name in pins.items() if name is not None}
        lengths = {len(vector) for vector in values.values()}
        if len(lengths) > 1:
            raise MeasurementError(f"terminal vectors of {path} differ in length: {sorted(lengths)}")
        voltage = {pin: values.get(pin, 0.0) for pin in pins}

        # Take the largest magnitude over every pair
        spans = {f"{first}-{second}": float(numpy.max(numpy.abs(voltage[first] - voltage[second])))
                 for first, second in PIN_PAIRS}
        highest = max(spans, key=spans.get)

        # Take the lowest reverse voltage of either junction
        reverse = {f"{side}-{body}": float(numpy.min(voltage[side] - voltage[body])) for side, body in JUNCTIONS}
        lowest = min(reverse, key=reverse.get)
        stresses.append(SwitchStress(path, spans[highest], highest, reverse[lowest], lowest))
    return stresses


def combine_stress(records):
    """Return each switch's worst stress over several records, in the order of the first.

    records is a list of the lists that switch_stress returns, which must name the same switches.
    """
    if not records:
        raise MeasurementError("no records of switch stress given")
    names = [stress.path for stress in records[0]]
    worst = {stress.path: stress for stress in records[0]}
    for stresses in records[1:]:
        if [stress.path for stress in stresses] != names:
            raise MeasurementError("the records of switch stress name different switches")
        for stress in stresses:
            kept = worst[stress.path]
            high = stress if stress.highest > kept.highest else kept
            low = stress if stress.junction < kept.junction else kept
            worst[stress.path] = SwitchStress(stress.path, high.highest, high.highest_pair,
                                              low.junction, low.junction_pair)
    return [worst[name] for name in names]


def worst_switches(stresses):
    """Return the switch with the highest pair voltage and the switch with the lowest junction voltage."""
    if not stresses:
        raise MeasurementError("no switch stress given")
    highest = max(stresses, key=lambda stress: stress.highest)
    lowest = min(stresses, key=lambda stress: stress.junction)
    return highest, lowest


def _node(waves, name):
    if name not in waves:
        raise MeasurementError(f"vector {name} is missing from the waves")
    values = numpy.asarray(waves[name])
    if values.ndim != 1 or len(values) == 0:
        raise MeasurementError(f"vector {name} is not a non-empty 1-D array")
    if numpy.iscomplexobj(values):
        raise MeasurementError(f"vector {name} is complex, expected a transient")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"vector {name} holds non-finite values")
    return values


def _record(time, values):
    time = numpy.asarray(time)
    values = numpy.asarray(values)
    if time.ndim != 1 or values.ndim != 1 or len(time) != len(values):
        raise MeasurementError(
            f"time and values must be 1-D arrays of equal length, got shapes "
            f"{time.shape} and {values.shape}")
    if len(time) < 2:
        raise MeasurementError("record has fewer than 2 points")
    if numpy.iscomplexobj(time) or numpy.iscomplexobj(values):
        raise MeasurementError("time and values must be real")
    time = time.astype(float)
    values = values.astype(float)
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise MeasurementError("record holds non-finite values")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, values


def _window(time, frequency, cycles):
    frequency = _positive(frequency, "frequency")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)) or cycles < 1:
        raise MeasurementError(f"cycles must be a whole number of periods of at least 1, got {cycles!r}")
    stop = time[-1]
    start = stop - cycles / frequency

    # Allow rounding error only, so a record of exactly the window length passes
    if start < time[0] - 1e-9 / frequency:
        raise MeasurementError(
            f"record of {time[-1] - time[0]:.4g} s is shorter than {cycles} periods "
            f"at {frequency:.6g} Hz")
    return max(start, time[0]), stop


def _watts_to_dbm(watts):
    return 10.0 * math.log10(watts / 1e-3)


def _positive(value, what):
    value = real_number(value, what)
    if value <= 0:
        raise MeasurementError(f"{what} must be positive, got {value!r}")
    return value


def _non_negative(value, what):
    value = real_number(value, what)
    if value < 0:
        raise MeasurementError(f"{what} must not be negative, got {value!r}")
    return value


def _series(values, what):
    values = numpy.asarray(values)
    if values.ndim != 1 or numpy.iscomplexobj(values):
        raise MeasurementError(f"{what} must be a 1-D real sequence")
    try:
        values = values.astype(float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what} holds a value that is not a number") from None
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError(f"{what} holds non-finite values")
    return values


def _pair(values, what):
    try:
        values = tuple(values)
    except TypeError:
        raise MeasurementError(f"{what} must be a (lower, upper) pair, got {values!r}") from None
    if len(values) != 2:
        raise MeasurementError(f"{what} must be a (lower, upper) pair, got {len(values)} values")
    return tuple(real_number(value, what) for value in values)
