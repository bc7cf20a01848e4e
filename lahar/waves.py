"""Reader for ngspice wrdata files."""

import math
from pathlib import Path

import numpy

from lahar import MeasurementError


def read_wrdata(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict of arrays keyed by the lower-case vector names, the
    scale first. ngspice writes a complex vector as two adjacent columns
    under the same name, real part then imaginary part. Those come back as
    one complex array under that name.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read wrdata file {path}: {error}") from error

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasurementError(f"wrdata file {path} is empty")

    # Read the header
    names = lines[0][1]
    if all(_is_number(name) for name in names):
        raise MeasurementError(f"wrdata file {path} has no header line (set wr_vecnames)")
    columns = _group_columns(names, path)
    if len(lines) == 1:
        raise MeasurementError(f"wrdata file {path} has a header but no rows")

    # Read the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasurementError(
                f"wrdata file {path} line {number} has {len(fields)} fields, "
                f"expected {len(names)} (cut-off or garbled line)")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(
                    f"wrdata file {path} line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(
                    f"wrdata file {path} line {number}: non-finite value '{field}'")
            row.append(value)
        rows.append(row)
    table = numpy.array(rows)

    # Assemble the vectors
    waves = {}
    for name, first, is_complex in columns:
        if is_complex:
            waves[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            waves[name] = table[:, first].copy()
    return waves


def _group_columns(names, path):
    """Return (lower-case name, first column, is complex) for each vector."""
    columns = []
    index = 0
    while index < len(names):
        name = names[index]
        if index > 0 and index + 1 < len(names) and names[index + 1] == name:
            columns.append((name.lower(), index, True))
            index += 2
        else:
            columns.append((name.lower(), index, False))
            index += 1

    seen = set()
    for name, _, _ in columns:
        if name in seen:
            raise MeasurementError(
                f"wrdata file {path} names '{name}' more than once "
                "(set wr_singlescale and write each vector once)")
        seen.add(name)
    return columns


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
