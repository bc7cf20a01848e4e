"""Tests of the DC current checks."""

import pytest

from lahar import MeasurementError
from lahar.dc import drift_pct, largest_step_pct


def test_drift_is_the_largest_unsigned_drift_in_either_order():
    assert drift_pct(24e-3, [24.6e-3, 23.1e-3]) == pytest.approx(3.75)
    assert drift_pct(24e-3, [23.1e-3, 24.6e-3]) == pytest.approx(3.75)
    assert drift_pct(24e-3, [25.2e-3, 23.7e-3]) == pytest.approx(5.0)


@pytest.mark.parametrize("reference, others, message", [
    (0.0, [1e-3], "must be positive"),
    (-24e-3, [1e-3], "negative"),
    (24e-3, [], "no currents"),
    (24e-3, [float("nan")], "not finite"),
    (24e-3, [-1e-3], "negative"),
    (24e-3, ["24m"], "not a real number"),
    (float("inf"), [1e-3], "not finite"),
])
def test_bad_drift_input_is_refused(reference, others, message):
    with pytest.raises(MeasurementError, match=message):
        drift_pct(reference, others)


def test_largest_step_in_either_order():
    currents = [16.8e-3, 17.76e-3, 19.2e-3, 20.0e-3]
    assert largest_step_pct(currents, 0.96e-3) == pytest.approx(150.0)
    assert largest_step_pct(currents[::-1], 0.96e-3) == pytest.approx(150.0)
    assert largest_step_pct([1e-3, 2.92e-3], 0.96e-3) == pytest.approx(200.0)


@pytest.mark.parametrize("currents, nominal, message", [
    ([1e-3], 0.96e-3, "at least 2"),
    ([1e-3, float("nan")], 0.96e-3, "not finite"),
    ([1e-3, -2e-3], 0.96e-3, "negative"),
    ([1e-3, 2e-3], 0.0, "must be positive"),
])
def test_bad_step_input_is_refused(currents, nominal, message):
    with pytest.raises(MeasurementError, match=message):
        largest_step_pct(currents, nominal)
