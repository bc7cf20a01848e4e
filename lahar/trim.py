"""Bias trim of the output quiescent current."""

import math
import numbers
import re
import sys
from dataclasses import dataclass

from lahar import MeasurementError

TARGET_A = 24e-3
NOMINAL_STEP_A = 0.96e-3
TOLERANCE = 0.05
CODES = range(16)
FIRST_CODES = (4, 11)
UNTRIMMED_CODE = 8

# Distances within this fraction of the target count as equal, so that rounding
# error cannot decide a tie
_ROUNDING = 1e-9


class TrimError(MeasurementError):
    """Raised when the trim cannot read or use a current."""


@dataclass
class TrimResult:
    code: int
    current: float
    readings: dict[int, float]
    slope: float
    in_range: bool


def parse_reading(text, name="iccpa", least=0.0):
    """Return the value of one ngspice measure line, in amps, refusing a value under least.

    The bench measures the supply current with its sign turned, so the
    reading is positive when the supply sources current, for example
    .meas tran iccpa avg par('-i(vccpa)') from=1u to=2u
    ngspice prints that as
    iccpa               =  2.400000e-02 from=  1.000000e-06 to=  2.000280e-06
    """
    if not isinstance(name, str) or not name.strip():
        raise TrimError(f"measure name {name!r} is not a name")
    if not isinstance(text, str):
        raise TrimError(f"reading {name}: simulator log is not text")
    key = re.escape(name.strip().lower())

    # Refuse a failed measure
    failed = re.compile(rf"^\s*\.?meas(ure)?\s+\S+\s+{key}\s.*failed", re.IGNORECASE)
    if any(failed.match(line) for line in text.splitlines()):
        raise TrimError(f"reading {name}: the measure failed in the simulator log")

    # Find the one result line
    result = re.compile(rf"^\s*{key}\s*=(.*)$", re.IGNORECASE)
    lines = [match.group(1) for match in map(result.match, text.splitlines()) if match]
    if not lines:
        raise TrimError(f"reading {name}: missing from the simulator log")
    if len(lines) > 1:
        raise TrimError(f"reading {name}: appears {len(lines)} times in the simulator log")
    fields = lines[0].split()
    if not fields:
        raise TrimError(f"reading {name}: line is cut off before its value")

    # Check the value
    try:
        value = float(fields[0])
    except ValueError:
        raise TrimError(f"reading {name}: value '{fields[0]}' is not a number") from None
    if math.isnan(value):
        raise TrimError(f"reading {name}: value '{fields[0]}' is not a number")
    if math.isinf(value):
        raise TrimError(f"reading {name}: value '{fields[0]}' is not finite")
    if value < least:
        raise TrimError(
            f"reading {name}: value {value:.6g} A is negative, expected the supply current "
            "as a positive number" + (f" or at least {least:.3g} A" if least else ""))

    # Check the window
    window = re.fullmatch(r"\s*\S+\s+from=\s*(\S+)\s+to=\s*(\S+)\s*", lines[0])
    if window is None:
        raise TrimError(f"reading {name}: line is cut off before its window 'to=' value")
    try:
        start, stop = float(window.group(1)), float(window.group(2))
    except ValueError:
        raise TrimError(f"reading {name}: window '{lines[0].strip()}' is garbled") from None
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        # ngspice clips the window to the simulated time and still prints a value
        raise TrimError(f"reading {name}: window from {start:.6g} to {stop:.6g} s is empty")
    return value


def trim(read, target=TARGET_A, nominal_step=NOMINAL_STEP_A, first_codes=FIRST_CODES,
         tolerance=TOLERANCE):
    """Find the trim code whose quiescent current lies nearest the target.

    read(code) returns the simulator log of one run at that code.
    """
    if not callable(read):
        raise TrimError("read must be a function of the trim code")
    if not (_number(target) and target > 0 and _number(nominal_step) and nominal_step > 0):
        raise TrimError(f"target {target!r} A and nominal step {nominal_step!r} A must be positive")
    if not (_number(tolerance) and 0 < tolerance < 1):
        raise TrimError(f"tolerance {tolerance!r} must lie between 0 and 1")
    codes = tuple(first_codes) if isinstance(first_codes, (tuple, list)) else ()
    if len(codes) != 2 or codes[0] == codes[1] or not all(_code(code) for code in codes):
        raise TrimError(f"first codes {first_codes!r} must be two different codes from 0 to 15")
    first, second = int(codes[0]), int(codes[1])

    readings = {}

    def measure(code):
        if code not in readings:
            readings[code] = parse_reading(read(code))
            print(f"trim: code {code:2d} reads {readings[code] * 1e3:8.4f} mA", file=sys.stderr)
        return readings[code]

    # Fit a line through the first two codes
    low = measure(first)
    slope = (measure(second) - low) / (second - first)
    # Round the ratio so that exactly 0.5 or 2 times the step is refused whatever
    # the rounding error of the fit
    ratio = round(slope / nominal_step, 6)
    if not 0.5 < ratio < 2.0:
        raise TrimError(
            f"dead reference: slope {slope * 1e3:.4f} mA per code is {ratio:.3f} times the "
            f"nominal step, outside 0.5 to 2")

    # Read the nearest code on the line, rounding half up
    fitted = first + (target - low) / slope
    code = _clamp(math.floor(fitted + 0.5 + _ROUNDING))
    current = measure(code)

    # Step once toward the target when the reading misses by more than half a step
    error = abs(current - target)
    if error > slope / 2 + _ROUNDING * target:
        neighbour = _clamp(code + (1 if current < target else -1))
        if neighbour != code:
            other = measure(neighbour)
            # Keep the first code on a tie
            if abs(other - target) < error - _ROUNDING * target:
                code, current = neighbour, other

    in_range = abs(current - target) <= tolerance * target
    return TrimResult(code, current, dict(readings), slope, in_range)


def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def _code(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool) and value in CODES


def _clamp(code):
    return min(max(code, CODES[0]), CODES[-1])
