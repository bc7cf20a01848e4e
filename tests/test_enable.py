"""Tests of the sleep and wake-up measurements."""

import math
from pathlib import Path

import numpy
import pytest

from lahar import MeasurementError, enable, waves

CASES = Path(__file__).parent / "cases"
FINAL = 24e-3
TAU = 40e-9
EDGE = 405e-9


def wake_record(name="wake.wrdata"):
    """A part that runs at 24 mA, sleeps from 105 ns, and wakes at 405 ns with 50 % overshoot decaying in 40 ns."""
    record = waves.read_wrdata(CASES / name)
    return record["time"], record["v(en)"], record["i(vmeter_vccpa)"]


def test_wake_time_runs_from_the_rising_edge():
    wake = enable.wake_up(*wake_record(), final_window=200e-9)
    assert wake.edge == pytest.approx(EDGE, abs=0.1e-9)
    assert wake.time == pytest.approx(TAU * math.log(50), abs=0.5e-9)
    assert wake.final == pytest.approx(FINAL, rel=1e-6)
    assert wake.overshoot_pct == pytest.approx(50 * math.exp(-1e-9 / TAU), rel=1e-6)


def test_wake_without_overshoot_settles_from_below():
    time = numpy.linspace(0, 2e-6, 2001)
    en = numpy.interp(time, [0, 1e-6, 1.01e-6], [0, 0, 3])
    current = numpy.where(time > 1.005e-6, FINAL * (1 - numpy.exp(-(time - 1.005e-6) / 20e-9)), 0.0)
    wake = enable.wake_up(time, en, current, final_window=200e-9)
    assert wake.time == pytest.approx(20e-9 * math.log(100), abs=0.5e-9)
    assert wake.overshoot_pct == pytest.approx(0, abs=1e-6)
    assert enable.wake_up(time, en, current, final_window=200e-9, tolerance=0.02).time == pytest.approx(
        20e-9 * math.log(50), abs=0.5e-9)


def test_wake_needs_a_part_that_slept():
    time, en, current = wake_record()
    with pytest.raises(MeasurementError, match="not asleep"):
        enable.wake_up(time, en, numpy.full_like(current, FINAL), final_window=200e-9)


@pytest.mark.parametrize("change, message", [
    (lambda time, en, current: (time, 3 - en, current), "ends low"),
    (lambda time, en, current: (time, numpy.zeros_like(en), current), "never changes"),
    (lambda time, en, current: (time, en * (time < 300e-9), current), "never rises"),
    (lambda time, en, current: (time, en, current * (1 + (time > 1.2e-6) * 0.01)), "still moves"),
    (lambda time, en, current: (time, en, current[:-1]), "points where time has"),
    (lambda time, en, current: (time, en, numpy.where(time > 1e-6, numpy.nan, current)), "non-finite"),
    (lambda time, en, current: (time[::-1], en, current), "strictly increasing"),
])
def test_garbled_wake_record_is_refused(change, message):
    with pytest.raises(MeasurementError, match=message):
        enable.wake_up(*change(*wake_record()), final_window=200e-9)


def test_wake_record_cut_short_is_refused():
    with pytest.raises(MeasurementError, match="under two final windows"):
        enable.wake_up(*wake_record("wake_cut.wrdata"), final_window=200e-9)
    with pytest.raises(MeasurementError, match="still moves"):
        enable.wake_up(*wake_record("wake_cut.wrdata"), final_window=20e-9)


def test_wake_that_keeps_ringing_never_settles():
    time, en, current = wake_record()
    ringing = numpy.where(time > EDGE, FINAL * (1 + 0.05 * numpy.sin(2 * math.pi * time / 20e-9)), 0.0)
    with pytest.raises(MeasurementError, match="does not settle"):
        enable.wake_up(time, en, ringing, final_window=200e-9)


def test_own_current_takes_the_reference_off_its_rail():
    currents = {"vcc": -4e-9, "vccpa": 8e-9, "vbias": 120.5e-6, "trim3": 2e-11, "en": -1e-12}
    assert enable.own_current(currents, reference=120e-6) == pytest.approx(0.5e-6 + 12e-9 + 21e-12, rel=1e-9)
    assert enable.own_current(currents | {"vbias": 0.5e-6}) == pytest.approx(0.5e-6 + 12e-9 + 21e-12, rel=1e-9)
    # Refuse to let pins cancel, or a turned sign to double the reference
    assert enable.own_current({"vcc": -4e-9, "vccpa": 4e-9}) == pytest.approx(8e-9)
    assert enable.own_current(currents | {"vbias": -120.5e-6}, reference=120e-6) > 240e-6


@pytest.mark.parametrize("currents, reference, message", [
    ({}, 0.0, "non-empty"),
    ({"vcc": float("nan")}, 0.0, "not finite"),
    ({"vcc": "1u"}, 0.0, "not a real number"),
    ({"vcc": 1e-9}, 120e-6, "no current among the pins"),
    ({"vbias": 1e-9}, -120e-6, "must not be negative"),
])
def test_bad_pin_currents_are_refused(currents, reference, message):
    with pytest.raises(MeasurementError, match=message):
        enable.own_current(currents, reference)


def test_settled_reading_must_agree_with_the_one_before():
    assert enable.settled(1.05e-8, 1.0e-8, 1e-9) == 1.0e-8
    with pytest.raises(MeasurementError, match="not settled"):
        enable.settled(1.0e-8, 3.0e-8, 1e-9)
    with pytest.raises(MeasurementError, match="not settled"):
        enable.settled(3.0e-8, 1.0e-8, 1e-9)
    with pytest.raises(MeasurementError, match="must be positive"):
        enable.settled(1.0e-8, 1.0e-8, 0)


def test_worst_case_in_either_order():
    assert enable.worst({"short": 138e-9, "long": 142e-9}) == ("long", 142e-9)
    assert enable.worst({"long": 142e-9, "short": 138e-9}) == ("long", 142e-9)
    assert enable.worst({"fall": -0.2, "rise": -0.1}) == ("rise", -0.1)
    with pytest.raises(MeasurementError):
        enable.worst({})
    with pytest.raises(MeasurementError, match="not finite"):
        enable.worst({"short": float("nan"), "long": 1e-7})


def vce_record():
    """Device a reaches 2.0 V only while nearly off and 1.5 V at 1 mA; b reaches 1.7 V at 20 uA."""
    time = numpy.arange(6) * 1e-9
    return {"time": time,
            "v(ca)": numpy.array([1.0, 2.4, 2.0, 1.5, 1.0, 1.0]),
            "v(ea)": numpy.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0]),
            "v(cb)": numpy.array([1.9, 1.0, 1.0, 1.0, 2.1, 1.0]),
            "v(eb)": numpy.array([0.0, 0.2, 0.2, 0.2, 0.4, 0.2]),
            "ica": numpy.array([1e-3, 1e-7, 5e-6, 1e-3, 1e-3, 1e-3]),
            "icb": numpy.array([1e-3, 1e-3, 1e-3, 1e-3, 20e-6, 1e-3])}


TERMINALS = [("xa", "v(ca)", None), ("xb", "v(cb)", "v(eb)")]
CARRYING = {"xa": "ica", "xb": "icb"}


def test_vce_counts_only_carrying_devices_in_either_order():
    record = vce_record()
    for terminals in (TERMINALS, TERMINALS[::-1]):
        assert enable.highest_vce(record, terminals, start=1e-9, carrying=CARRYING) == pytest.approx((1.7, "xb", 4e-9))
        assert enable.highest_vce(record, terminals, start=1e-9) == pytest.approx((2.4, "xa", 1e-9))
        assert enable.highest_vce(record, terminals, carrying=CARRYING) == pytest.approx((1.9, "xb", 0.0))


def test_vce_threshold_is_ten_microamps():
    record = vce_record()
    assert enable.highest_vce(record, TERMINALS, start=1e-9, carrying=CARRYING, threshold=4e-6)[:2] == (
        pytest.approx(2.0), "xa")
    assert enable.highest_vce(record, TERMINALS, start=1e-9, carrying=CARRYING, threshold=30e-6)[:2] == (
        pytest.approx(1.5), "xa")


@pytest.mark.parametrize("change, carrying, message", [
    (lambda record: record.pop("v(eb)"), CARRYING, "v\\(eb\\) is missing"),
    (lambda record: record.pop("icb"), CARRYING, "icb is missing"),
    (lambda record: record.update(icb=record["icb"][:-1]), CARRYING, "points where time has"),
    (lambda record: record.update(icb=record["icb"] * numpy.nan), CARRYING, "non-finite"),
    (lambda record: record.update(ica=record["ica"] * 0, icb=record["icb"] * 0), CARRYING, "no npn13G2 carries"),
    (lambda record: None, {"xa": "ica"}, "no collector current is given for xb"),
    (lambda record: record.pop("time"), CARRYING, "no time vector"),
])
def test_garbled_vce_record_is_refused(change, carrying, message):
    record = vce_record()
    change(record)
    with pytest.raises(MeasurementError, match=message):
        enable.highest_vce(record, TERMINALS, carrying=carrying)


def switched_off(delay=100e-9, ramp=20e-9):
    """EN falls at 1 us and the current ramps from 24 mA to 0 after a delay, sampled every ns."""
    time = numpy.arange(0, 3e-6, 1e-9)
    enable_wave = numpy.where(time < 1e-6, 3.0, 0.0)
    current = 24e-3 * numpy.clip(1 - (time - 1e-6 - delay) / ramp, 0, 1)
    return time, enable_wave, current


def test_turn_off_runs_from_the_falling_edge():
    time, enable_wave, current = switched_off()
    # The current passes 0.24 mA at 99 % of its 20 ns ramp after 100 ns
    assert enable.turn_off(time, enable_wave, current, 0.24e-3) == pytest.approx(119.8e-9, abs=1e-9)
    assert enable.turn_off(time, enable_wave, current, 0.24e-3) != pytest.approx(2 * 119.8e-9, abs=1e-9)


def test_turn_off_ends_where_en_rises_again():
    time, enable_wave, current = switched_off()
    enable_wave = numpy.where(time > 2e-6, 3.0, enable_wave)
    current = numpy.where(time > 2.05e-6, 24e-3, current)
    assert enable.turn_off(time, enable_wave, current, 0.24e-3) == pytest.approx(119.8e-9, abs=1e-9)
    late = numpy.where(time > 1.9e-6, 24e-3, current)
    with pytest.raises(MeasurementError, match="before EN rises"):
        enable.turn_off(time, enable_wave, late, 0.24e-3)


def test_turn_off_counts_the_last_exit_from_above():
    time, enable_wave, current = switched_off()
    current = current + numpy.where((time > 1.5e-6) & (time < 1.6e-6), 1e-3, 0.0)
    assert enable.turn_off(time, enable_wave, current, 0.24e-3) == pytest.approx(600e-9, abs=2e-9)


@pytest.mark.parametrize("change, message", [
    (lambda time, wave, current: (time, wave[::-1], current), "was not awake|never falls"),
    (lambda time, wave, current: (time, wave * 0, current), "never changes"),
    (lambda time, wave, current: (time, wave, current + 1e-3), "does not fall under"),
    (lambda time, wave, current: (time, wave, current[:-1]), "points where time has"),
    (lambda time, wave, current: (time, wave, numpy.where(time > 2e-6, numpy.nan, current)), "non-finite"),
])
def test_garbled_turn_off_record_is_refused(change, message):
    with pytest.raises(MeasurementError, match=message):
        enable.turn_off(*change(*switched_off()), 0.24e-3)


def test_devices_off_waits_for_the_last_device_in_either_order():
    time, enable_wave, current = switched_off()
    _, _, late = switched_off(delay=300e-9)
    # EN crosses half its swing at 999.5 ns, and the later ramp passes 10 uA 319.99 ns after 1 us
    for currents in ({"array": current, "driver": late}, {"driver": late, "array": current}):
        assert enable.devices_off(time, enable_wave, currents) == pytest.approx(320.49e-9, abs=0.05e-9)
    assert enable.devices_off(time, enable_wave, {"array": current}, 0.24e-3) == pytest.approx(120.3e-9, abs=0.05e-9)


@pytest.mark.parametrize("change, message", [
    (lambda currents: {}, "non-empty"),
    (lambda currents: currents | {"driver": currents["array"][:-1]}, "driver has .* points"),
    (lambda currents: currents | {"driver": currents["array"] * numpy.nan}, "non-finite"),
    (lambda currents: currents | {"driver": currents["array"] + 1e-3}, "does not fall under"),
])
def test_garbled_device_currents_are_refused(change, message):
    time, enable_wave, current = switched_off()
    with pytest.raises(MeasurementError, match=message):
        enable.devices_off(time, enable_wave, change({"array": current}))
