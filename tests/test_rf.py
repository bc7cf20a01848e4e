"""Tests of the RF measurements."""

import math

import numpy
import pytest
from scipy.optimize import brentq

from lahar import MeasurementError
from lahar import rf

FREQUENCY = 2.45e9
PERIOD = 1 / FREQUENCY


def _uneven_time(periods, seed=7):
    steps = numpy.random.default_rng(seed).uniform(0.2, 1.8, size=80 * periods)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time * periods * PERIOD / time[-1]


def _tone(time, offset, amplitude, phase):
    return offset + amplitude * numpy.cos(2 * math.pi * FREQUENCY * time + phase)


def test_phasor_of_cosine_with_offset_on_uneven_grid():
    time = _uneven_time(6)
    values = _tone(time, 0.3, 0.7, 0.4) + 0.05 * numpy.cos(4 * math.pi * FREQUENCY * time)
    assert abs(rf.phasor(time, values, FREQUENCY, 4) - 0.7 * numpy.exp(0.4j)) < 1e-3


def test_phasor_of_sine_lags_by_a_quarter_period():
    time = _uneven_time(3)
    values = 0.5 * numpy.sin(2 * math.pi * FREQUENCY * time)
    assert abs(rf.phasor(time, values, FREQUENCY, 2) - (-0.5j)) < 1e-3


def test_phasor_and_mean_use_only_the_last_periods():
    time = _uneven_time(6)
    late = time >= 1.5 * PERIOD
    values = numpy.where(late, _tone(time, 0.3, 0.7, 0.0), _tone(time, 1.0, 2.0, 0.0))
    assert abs(rf.phasor(time, values, FREQUENCY, 4) - 0.7) < 2e-3
    assert rf.mean(time, values, FREQUENCY, 4) == pytest.approx(0.3, abs=1e-3)


def test_mean_of_square_wave_current():
    time = numpy.array([0, 0.5, 0.5 + 1e-6, 1.0, 1.0 + 1e-6, 1.5, 1.5 + 1e-6, 2.0]) * PERIOD
    values = numpy.array([3, 3, 1, 1, 3, 3, 1, 1]) * 1e-3
    assert rf.mean(time, values, FREQUENCY, 2) == pytest.approx(2e-3, rel=1e-4)


@pytest.mark.parametrize("time, values, cycles, message", [
    (_uneven_time(3), numpy.zeros(241), 4, "shorter than 4 periods"),
    (numpy.array([0, 2, 1, 3]) * PERIOD, numpy.zeros(4), 1, "strictly increasing"),
    (_uneven_time(3), numpy.full(241, numpy.nan), 2, "non-finite"),
    (_uneven_time(3), numpy.zeros(240), 2, "equal length"),
    (_uneven_time(3), numpy.zeros(241), 1.5, "whole number"),
])
def test_bad_record_is_refused(time, values, cycles, message):
    with pytest.raises(MeasurementError, match=message):
        rf.phasor(time, values, FREQUENCY, cycles)
    with pytest.raises(MeasurementError, match=message):
        rf.mean(time, values, FREQUENCY, cycles)


def test_power_conversions():
    assert rf.dbm(0.316) == pytest.approx(0.0, abs=0.01)
    assert rf.dbm(1.0) == pytest.approx(10.0, abs=1e-9)
    assert rf.dbm(1.0, 25.0) == pytest.approx(10 * math.log10(20), abs=1e-9)
    assert rf.available_dbm(0.632) == pytest.approx(0.0, abs=0.01)
    assert rf.source_peak(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert rf.available_dbm(rf.source_peak(-7.5, 25.0), 25.0) == pytest.approx(-7.5, abs=1e-9)


def test_transducer_gain():
    assert rf.transducer_gain_db(rf.source_peak(0.0), 1.0) == pytest.approx(10.0, abs=1e-9)
    assert rf.transducer_gain_db(rf.source_peak(0.0), 1.0, load_resistance=25.0) == pytest.approx(
        10 * math.log10(20), abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda: rf.dbm(0.0),
    lambda: rf.dbm(-0.1),
    lambda: rf.dbm(float("nan")),
    lambda: rf.dbm(0.1j),
    lambda: rf.dbm(1.0, 0.0),
    lambda: rf.available_dbm(0.0),
    lambda: rf.source_peak(float("inf")),
    lambda: rf.transducer_gain_db(0.0, 1.0),
])
def test_bad_power_input_is_refused(call):
    with pytest.raises(MeasurementError):
        call()


def test_op1db_of_hand_worked_points():
    # Gain 10, 10, 9.5, 8 dB falls to 9 dB a third of the way into the last step
    result = rf.op1db([-20, -10, 0, 10], [-10, 0, 9.5, 18])
    assert result.small_signal_gain_db == pytest.approx(10.0)
    assert result.ip1db_dbm == pytest.approx(10 / 3)
    assert result.op1db_dbm == pytest.approx(9 + 10 / 3)


def test_op1db_of_tanh_compression():
    # Output voltage 10^(15/20) tanh(v), v the input peak in volts. The gain is
    # 1 dB down where tanh(x)/x = 10^(-1/20), so the input there is dbm(x).
    x = brentq(lambda v: math.tanh(v) / v - 10 ** (-1 / 20), 0.1, 2.0)
    input_dbm = numpy.arange(-30.0, 15.0, 0.1)
    volts = numpy.array([math.sqrt(0.1 * 10 ** (p / 10)) for p in input_dbm])
    output_dbm = [rf.dbm(10 ** 0.75 * math.tanh(v)) for v in volts]
    result = rf.op1db(input_dbm, output_dbm)
    assert result.small_signal_gain_db == pytest.approx(15.0, abs=0.01)
    assert result.ip1db_dbm == pytest.approx(rf.dbm(x), abs=0.02)
    assert result.op1db_dbm == pytest.approx(rf.dbm(x) + 14.0, abs=0.02)


@pytest.mark.parametrize("input_dbm, output_dbm, message", [
    ([0, 1], [10, 10], "at least 3"),
    ([0, 2, 1], [10, 11, 9], "ascending"),
    ([0, 1, 2], [10, 11], "input and"),
    ([0, 1, 2], [10, float("nan"), 11], "non-finite"),
    ([0, 1, 2], [10, 10.8, 11.5], "never compresses"),
])
def test_bad_sweep_is_refused(input_dbm, output_dbm, message):
    with pytest.raises(MeasurementError, match=message):
        rf.op1db(input_dbm, output_dbm)


def test_pae_sign_and_value():
    assert rf.pae_pct(0.1, 0.01, 0.3) == pytest.approx(30.0)
    assert rf.pae_pct(0.01, 0.02, 0.5) == pytest.approx(-2.0)
    with pytest.raises(MeasurementError, match="DC power"):
        rf.pae_pct(0.1, 0.01, 0.0)


def test_oip3_returns_the_worse_side_in_either_order():
    assert rf.oip3_dbm((-10, -11), (-50, -45)) == pytest.approx(6.0)
    assert rf.oip3_dbm((-11, -10), (-45, -50)) == pytest.approx(6.0)


@pytest.mark.parametrize("fundamental, im3, message", [
    ((-10, -11), (-50, -10), "not below"),
    ((-10, -11), (-50,), "pair"),
    ((-10, float("nan")), (-50, -45), "not finite"),
])
def test_bad_oip3_input_is_refused(fundamental, im3, message):
    with pytest.raises(MeasurementError, match=message):
        rf.oip3_dbm(fundamental, im3)


def test_highest_vce_picks_the_highest_in_either_order():
    waves = {
        "time": numpy.array([0.0, 1.0, 2.0]),
        "v(out)": numpy.array([1.0, 2.6, 1.2]),
        "v(x.mid)": numpy.array([0.5, 0.4, 0.9]),
        "v(x.emitter)": numpy.array([0.1, 0.1, 0.1]),
    }
    upper = ("x.xupper", "v(out)", "v(x.mid)")
    lower = ("x.xlower", "v(x.mid)", "v(x.emitter)")
    grounded = ("x.xcommon", "v(out)", None)
    assert rf.highest_vce(waves, [upper, lower]) == (pytest.approx(2.2), "x.xupper")
    assert rf.highest_vce(waves, [lower, upper]) == (pytest.approx(2.2), "x.xupper")
    assert rf.highest_vce(waves, [lower, upper, grounded]) == (pytest.approx(2.6), "x.xcommon")
    assert rf.highest_vce(waves, [lower]) == (pytest.approx(0.8), "x.xlower")


def test_lowest_vce_picks_the_lowest_in_either_order():
    waves = {
        "v(out)": numpy.array([1.0, 2.6, 0.7]),
        "v(x.mid)": numpy.array([0.5, 0.4, 0.5]),
        "v(x.emitter)": numpy.array([0.1, 0.1, 0.1]),
    }
    upper = ("x.xupper", "v(out)", "v(x.mid)")
    lower = ("x.xlower", "v(x.mid)", "v(x.emitter)")
    assert rf.lowest_vce(waves, [upper, lower]) == (pytest.approx(0.2), "x.xupper")
    assert rf.lowest_vce(waves, [lower, upper]) == (pytest.approx(0.2), "x.xupper")
    assert rf.lowest_vce(waves, [lower]) == (pytest.approx(0.3), "x.xlower")
    with pytest.raises(MeasurementError, match="no transistors"):
        rf.lowest_vce(waves, [])


def test_highest_vce_refuses_missing_vectors():
    waves = {"v(out)": numpy.array([1.0, 2.0])}
    with pytest.raises(MeasurementError, match="v\\(x.mid\\) is missing"):
        rf.highest_vce(waves, [("x.xupper", "v(out)", "v(x.mid)")])
    with pytest.raises(MeasurementError, match="no transistors"):
        rf.highest_vce(waves, [])
    with pytest.raises(MeasurementError, match="differ in length"):
        rf.highest_vce({"v(a)": numpy.ones(2), "v(b)": numpy.ones(3)}, [("x", "v(a)", "v(b)")])


def test_steady_keeps_only_the_last_periods():
    time = numpy.linspace(0.0, 4.0, 41)
    waves = {"time": time, "v(out)": numpy.where(time < 2.0, 3.0, 1.0)}
    cut = rf.steady(waves, 1.0, 2)
    assert cut["time"][0] == pytest.approx(2.0)
    assert cut["time"][-1] == pytest.approx(4.0)
    assert rf.highest_vce(cut, [("x.xupper", "v(out)", None)]) == (pytest.approx(1.0), "x.xupper")
    assert rf.highest_vce(waves, [("x.xupper", "v(out)", None)]) == (pytest.approx(3.0), "x.xupper")


def test_steady_refuses_a_bad_record():
    time = numpy.linspace(0.0, 4.0, 41)
    with pytest.raises(MeasurementError, match="no time vector"):
        rf.steady({"v(out)": time}, 1.0, 2)
    with pytest.raises(MeasurementError, match="shorter than 8 periods"):
        rf.steady({"time": time, "v(out)": time}, 1.0, 8)
    with pytest.raises(MeasurementError, match="has 3 points"):
        rf.steady({"time": time, "v(out)": numpy.ones(3)}, 1.0, 2)


def _switch_record():
    # A shunt switch's drain swings from -0.3 to 1.7 V under a 2.7 V gate, with source and
    # body at ground; a series switch sits at 1.2 V with its body at 0.4 V
    time = numpy.linspace(0, 2 * PERIOD, 257)
    return {
        "time": time,
        "v(x.tap)": 0.7 + 1.0 * numpy.cos(2 * math.pi * FREQUENCY * time),
        "v(band)": numpy.full_like(time, 2.7),
        "v(x.mid)": 1.2 + 0.1 * numpy.sin(2 * math.pi * FREQUENCY * time),
        "v(x.out)": numpy.full_like(time, 1.2),
        "v(x.body)": numpy.full_like(time, 0.4),
    }


SHUNT = ("x.xswitch_shunt", {"d": "v(x.tap)", "g": "v(band)", "s": None, "b": None})
SERIES = ("x.xswitch_series", {"d": "v(x.mid)", "g": None, "s": "v(x.out)", "b": "v(x.body)"})


def test_switch_stress_of_known_swing():
    shunt, series = rf.switch_stress(_switch_record(), [SHUNT, SERIES])

    # The gate to drain pair peaks where the drain is lowest, 2.7 + 0.3 V
    assert shunt.highest == pytest.approx(3.0, abs=1e-3)
    assert shunt.highest_pair == "d-g"
    assert shunt.junction == pytest.approx(-0.3, abs=1e-3)
    assert shunt.junction_pair == "d-b"
    assert series.highest == pytest.approx(1.3, abs=1e-3)
    assert series.highest_pair == "d-g"
    assert series.junction == pytest.approx(0.7, abs=1e-3)
    assert series.junction_pair == "d-b"


def test_worst_switches_in_either_order():
    record = _switch_record()
    for order in ([SHUNT, SERIES], [SERIES, SHUNT]):
        highest, lowest = rf.worst_switches(rf.switch_stress(record, order))
        assert (highest.path, lowest.path) == ("x.xswitch_shunt", "x.xswitch_shunt")

    # A body above the source forward-biases that junction, and the series switch then sets the lowest
    raised = record | {"v(x.body)": numpy.full_like(record["time"], 1.5)}
    for order in ([SHUNT, SERIES], [SERIES, SHUNT]):
        highest, lowest = rf.worst_switches(rf.switch_stress(raised, order))
        assert highest.path == "x.xswitch_shunt"
        assert (lowest.path, lowest.junction_pair) == ("x.xswitch_series", "d-b")
        assert lowest.junction == pytest.approx(-0.4, abs=1e-3)


def test_switch_stress_combines_records_in_either_order():
    calm = _switch_record()
    swung = calm | {"v(x.tap)": 0.7 + 1.4 * numpy.cos(2 * math.pi * FREQUENCY * calm["time"])}
    for records in ([calm, swung], [swung, calm]):
        shunt, series = rf.combine_stress([rf.switch_stress(record, [SHUNT, SERIES]) for record in records])
        assert shunt.highest == pytest.approx(3.4, abs=1e-3)
        assert shunt.junction == pytest.approx(-0.7, abs=1e-3)
        assert series.highest == pytest.approx(1.3, abs=1e-3)
    with pytest.raises(MeasurementError, match="different switches"):
        rf.combine_stress([rf.switch_stress(calm, [SHUNT, SERIES]), rf.switch_stress(calm, [SERIES, SHUNT])])


@pytest.mark.parametrize("change, switches, message", [
    (lambda record: {key: value for key, value in record.items() if key != "v(x.tap)"}, [SHUNT], "v\\(x.tap\\) is missing"),
    (lambda record: record | {"v(band)": numpy.ones(3)}, [SHUNT], "differ in length"),
    (lambda record: record | {"v(x.tap)": numpy.full(257, numpy.nan)}, [SHUNT], "non-finite"),
    (lambda record: record, [("x.xswitch", {"d": "v(x.tap)", "g": None, "s": None})], "not d, g, s and b"),
    (lambda record: record, [], "no switches"),
])
def test_garbled_switch_record_is_refused(change, switches, message):
    with pytest.raises(MeasurementError, match=message):
        rf.switch_stress(change(_switch_record()), switches)
    with pytest.raises(MeasurementError):
        rf.worst_switches([])
