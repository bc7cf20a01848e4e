"""Tests of the bias trim."""

from pathlib import Path

import pytest

from lahar import MeasurementError
from lahar.trim import (CODES, NOMINAL_STEP_A, TARGET_A, TrimError, parse_reading, trim)

CASES = Path(__file__).parent / "cases"


def _log(current, name="iccpa"):
    return f"{name:<20s}=  {current:.6e} from=  1.000000e-06 to=  2.000280e-06\n"


class Part:
    """A simulated part that answers from a table of currents in mA."""

    def __init__(self, currents_ma):
        self.currents_ma = currents_ma
        self.codes = []

    def __call__(self, code):
        assert code in CODES, f"trim asked for code {code}"
        assert code not in self.codes, f"trim read code {code} twice"
        self.codes.append(code)
        return _log(self.currents_ma(code) * 1e-3)


def _linear(scale=1.0, offset_ma=0.0):
    return Part(lambda code: scale * 16 * 1.5 * (0.70 + 0.04 * code) + offset_ma)


def _table(**currents_ma):
    nominal = _linear().currents_ma
    table = {int(key[1:]): value for key, value in currents_ma.items()}
    return Part(lambda code: table.get(code, nominal(code)))


def test_parse_reading_of_ngspice_log():
    log = (CASES / "meas.log").read_text()
    assert parse_reading(log) == pytest.approx(0.024, rel=1e-9)
    assert parse_reading(_log(0.0123, "ibias"), "IBIAS") == pytest.approx(0.0123)


def test_nominal_part_rounds_half_up_to_the_untrimmed_code(capsys):
    # The fitted line puts 24 mA at code 7.5, and code 8 misses by exactly half a step
    part = _linear()
    result = trim(part)
    assert (result.code, part.codes) == (8, [4, 11, 8])
    assert result.current == pytest.approx(24.48e-3)
    assert result.slope == pytest.approx(NOMINAL_STEP_A)
    assert result.in_range
    assert result.readings == pytest.approx({4: 20.64e-3, 11: 27.36e-3, 8: 24.48e-3})
    assert len(capsys.readouterr().err.strip().splitlines()) == 3


def test_linear_part_with_offset():
    # 17.1 + 0.96 code mA reaches 24 mA at code 7.19, and code 7 reads 23.82 mA
    part = _linear(offset_ma=0.3)
    result = trim(part)
    assert (result.code, part.codes) == (7, [4, 11, 7])
    assert result.current == pytest.approx(23.82e-3)


def test_first_reading_on_a_first_code_is_reused():
    part = _linear(offset_ma=-3.36)
    result = trim(part)
    assert (result.code, part.codes) == (11, [4, 11])


def test_weak_part_clamps_at_code_15_without_wrapping():
    # 0.75 of nominal reaches 24 mA at code 15.83, so the line asks for 16
    part = _linear(scale=0.75)
    result = trim(part)
    assert (result.code, part.codes) == (15, [4, 11, 15])
    assert result.current == pytest.approx(23.4e-3)
    assert result.in_range


def test_very_weak_part_is_reported_out_of_range():
    part = _linear(scale=0.6)
    result = trim(part)
    assert (result.code, part.codes) == (15, [4, 11, 15])
    assert not result.in_range


def test_strong_part_clamps_at_code_0_without_wrapping():
    # 1.55 of nominal reaches 24 mA at code -1.37, so the line asks for -1
    part = _linear(scale=1.55)
    result = trim(part)
    assert (result.code, part.codes) == (0, [4, 11, 0])
    assert result.current == pytest.approx(26.04e-3)
    assert not result.in_range


def test_strong_part_in_range_at_code_0():
    part = _linear(scale=1.45)
    result = trim(part)
    assert (result.code, part.codes) == (0, [4, 11, 0])
    assert result.in_range


def test_part_reading_high_steps_down():
    part = _table(c8=25.0, c7=24.1)
    result = trim(part)
    assert (result.code, part.codes) == (7, [4, 11, 8, 7])


def test_part_reading_low_steps_up():
    part = _table(c8=23.3, c9=24.2)
    result = trim(part)
    assert (result.code, part.codes) == (9, [4, 11, 8, 9])


def test_step_that_does_worse_is_not_kept():
    assert trim(_table(c8=24.6, c7=23.0)).code == 8
    assert trim(_table(c8=23.4, c9=25.0)).code == 8


def test_equal_distance_tie_keeps_the_fitted_code():
    high = _table(c8=24.6, c7=23.4)
    assert (trim(high).code, high.codes) == (8, [4, 11, 8, 7])
    low = _table(c8=23.4, c9=24.6)
    assert (trim(low).code, low.codes) == (8, [4, 11, 8, 9])


def test_dead_reference_is_refused():
    part = Part(lambda code: 1e-6 * code)
    with pytest.raises(TrimError, match="dead reference"):
        trim(part)
    assert part.codes == [4, 11]


@pytest.mark.parametrize("slope_ma", [2 * 0.96, 2.5 * 0.96, 0.5 * 0.96, -0.96])
def test_slope_outside_half_to_twice_nominal_is_refused(slope_ma):
    with pytest.raises(TrimError, match="dead reference"):
        trim(Part(lambda code: 24.0 + slope_ma * (code - 7.5)))


def test_slope_just_inside_the_limits_is_accepted():
    assert trim(Part(lambda code: 24.0 + 1.9 * 0.96 * (code - 7.5))).code == 8
    assert trim(Part(lambda code: 24.0 + 0.55 * 0.96 * (code - 7.5))).code == 8


@pytest.mark.parametrize("log, message", [
    ("Note: Simulation executed\n", "iccpa: missing"),
    (" .meas tran iccpa avg par('-i(vccpa)') from=1u to=2u failed!\n", "iccpa: the measure failed"),
    (_log(float("nan")), "iccpa: value 'nan' is not a number"),
    ("iccpa               =  2.4oo000e-02 from=  1.000000e-06 to=  2.000280e-06\n", "is not a number"),
    (_log(-0.024), "iccpa: value -0.024 A is negative"),
    (_log(0.024)[:50] + "\n", "iccpa: line is cut off before its window"),
    ("iccpa               =\n", "cut off before its value"),
    ("iccpa               =  0.000000e+00 from=  4.000000e-06 to=  3.000000e-06\n", "is empty"),
    (_log(0.024) + _log(0.025), "appears 2 times"),
])
def test_garbled_reading_is_refused(log, message):
    with pytest.raises(TrimError, match=message):
        parse_reading(log)
    with pytest.raises(TrimError, match=message):
        trim(lambda code: log)


def test_log_case_file_readings():
    log = (CASES / "meas.log").read_text()
    with pytest.raises(TrimError, match="icore: the measure failed"):
        parse_reading(log, "icore")
    with pytest.raises(TrimError, match="iccpa_raw: value -0.024 A is negative"):
        parse_reading(log, "iccpa_raw")
    with pytest.raises(TrimError, match="ibias: missing"):
        parse_reading(log, "ibias")


def test_trim_error_is_a_measurement_error():
    assert issubclass(TrimError, MeasurementError)
    with pytest.raises(TrimError, match="first codes"):
        trim(_linear(), first_codes=(4, 16))
    with pytest.raises(TrimError, match="first codes"):
        trim(_linear(), first_codes=(4, 4))
    assert TARGET_A == pytest.approx(24e-3)


def test_parse_reading_takes_a_small_negative_value_only_when_allowed():
    log = _log(-2e-8)
    with pytest.raises(TrimError, match="negative"):
        parse_reading(log)
    assert parse_reading(log, least=-1e-6) == pytest.approx(-2e-8)
    with pytest.raises(TrimError, match="at least"):
        parse_reading(_log(-3e-6), least=-1e-6)
