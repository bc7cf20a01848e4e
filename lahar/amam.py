"""AM-AM model parameters and closed form."""

import math
import subprocess
from dataclasses import dataclass, fields

import numpy

from lahar import MeasurementError, real_number, rf, waves

ONE_DB = 10 ** (-1 / 20)
FREQUENCY = 2.45e9
STEP = 1 / FREQUENCY / 64
CYCLES = 4


@dataclass(frozen=True)
class Parameters:
    """The four block figures of the model, in dB, A, V and ohm."""

    gain_db: float
    iq: float
    knee: float
    load: float

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise MeasurementError(f"model parameter {field.name} is missing")
            value = real_number(value, f"model parameter {field.name}")
            if value <= 0:
                raise MeasurementError(f"model parameter {field.name} must be positive, got {value!r}")
            object.__setattr__(self, field.name, value)

    def instance(self):
        """The parameters as they go on the model card."""
        return f"gain_db={self.gain_db:.6g} iq={self.iq:.6g} knee={self.knee:.6g} load={self.load:.6g}"


def load_figure(collectors, output, load_ohms):
    """The load-line figure from an AC run with 1 A driven into the collectors' node.

    collectors and output are the complex voltages at the collectors and at the load.
    Returns the parallel resistance at the collectors, 1 / Re(1 / V(collectors)), and
    the share of the power entering the node that reaches the load.
    """
    collectors, output = complex(collectors), complex(output)
    for name, value in (("collector", collectors), ("output", output)):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasurementError(f"the load-line run's {name} voltage {value} is not finite")
    if collectors == 0:
        raise MeasurementError("the load-line run gives no voltage at the collectors")
    conductance = (1 / collectors).real
    if conductance <= 0:
        raise MeasurementError(f"the collectors' node takes no power ({conductance:.4g} S)")
    share = abs(output) ** 2 / load_ohms / collectors.real
    if not 0 < share <= 1:
        raise MeasurementError(f"the output match passes {share:.4g} of the collectors' power, not a share of it")
    return 1 / conductance, share


def knee_voltage(voltage, current, share):
    """The first voltage of a sweep, run down from the supply, at which the current falls to share of its first value.

    The crossing is interpolated between the two points around it.
    """
    voltage = numpy.asarray(voltage, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or len(voltage) < 2:
        raise MeasurementError("the knee sweep needs two equal 1-D records of at least two points")
    if not (numpy.all(numpy.isfinite(voltage)) and numpy.all(numpy.isfinite(current))):
        raise MeasurementError("the knee sweep holds values that are not finite")
    if numpy.any(numpy.diff(voltage) >= 0):
        raise MeasurementError("the knee sweep does not run down from the supply")
    level = share * current[0]
    if current[0] <= 0:
        raise MeasurementError(f"the knee sweep starts at {current[0]:.3g} A, not a positive current")
    below = numpy.nonzero(current < level)[0]
    if len(below) == 0:
        raise MeasurementError(f"the knee sweep never falls to {share:.0%} of its current")
    pair = [below[0], below[0] - 1]
    return float(numpy.interp(level, current[pair], voltage[pair]))


def upper_limit(parameters, supply):
    """The rise of collector current that the knee allows, and never more than iq."""
    supply = real_number(supply, "supply")
    headroom = supply - parameters.knee
    if headroom <= 0:
        raise MeasurementError(f"the knee of {parameters.knee:.3f} V is not under the supply of {supply:.3f} V")
    return min(parameters.iq, headroom / parameters.load)


def clipped_share(ratio):
    """The fundamental of a sine clipped on one side at ratio times its peak, as a share of the peak."""
    if ratio >= 1:
        return 1.0
    return (2 / math.pi) * (math.asin(ratio) + ratio * math.sqrt(1 - ratio * ratio))


def fundamental(peak, upper, lower):
    """The fundamental of a sine of this peak clipped at +upper and -lower."""
    return peak / 2 * (clipped_share(upper / peak) + clipped_share(lower / peak))


def op1db_dbm(parameters, supply):
    """The output 1 dB compression point of the model with hard clipping.

    The current swing stays linear up to the lower of the two limits. Past it the
    fundamental of the clipped sine falls, and the 1 dB point is where it is
    1 dB under the linear swing. The power is that of the fundamental in the
    load line.
    """
    upper = upper_limit(parameters, supply)
    lower = parameters.iq

    # Bisect on the linear peak swing
    low, high = min(upper, lower), 100 * max(upper, lower)
    for _ in range(200):
        middle = (low + high) / 2
        if fundamental(middle, upper, lower) / middle > ONE_DB:
            low = middle
        else:
            high = middle
    current = fundamental(low, upper, lower)
    return 10 * math.log10(0.5 * current * current * parameters.load / 1e-3)


def sweep(parameters, supply, powers, folder, library):
    """Run the compiled model alone from a 50 ohm source into 50 ohm, and return the output power at each input power."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {library}\n")
    lines = ["* model AM-AM curve", f".model amam lahar_amam {parameters.instance()}", f"vsupply supply 0 {supply}",
             f"vsource source 0 sin(0 {{amplitude}} {FREQUENCY})", ".param amplitude=1m", "rsource source in 50",
             "nmodel in out supply amam", "rload out 0 50", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, power in enumerate(powers):
        lines += [f"alterparam amplitude = {rf.source_peak(power):.6e}", "reset",
                  f"tran {STEP:.4e} {6 / FREQUENCY:.4e} 0 {STEP:.4e}", f"wrdata point{index}.dat v(out)",
                  "destroy all"]
    lines += [".endc", ".end", ""]
    (folder / "curve.sp").write_text("\n".join(lines))
    with open(folder / "curve.log", "w") as stream:
        done = subprocess.run(["ngspice", "-b", "curve.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasurementError(f"ngspice failed on the model curve; see {folder / 'curve.log'}")
    outputs = []
    for index in range(len(powers)):
        record = waves.read_wrdata(folder / f"point{index}.dat")
        outputs.append(rf.dbm(abs(rf.phasor(record["time"], record["v(out)"], FREQUENCY, CYCLES))))
    return numpy.array(outputs)
