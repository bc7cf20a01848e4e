"""Tests of the sleep and power-down testbenches' own parts."""

import re
from pathlib import Path

import numpy
import pytest

from lahar.benches import common, powerdown, sleep


def corner():
    return common.Corner("typical", 2.0, 3.0, Path("header.spice"), Path("cells.spice"), Path("."))


def levels(wave):
    """The (time, share of VBIAS) pairs of an EN wave."""
    pairs = re.findall(r"([-+.0-9e]+) \{([0-9.]+)\*vbias\}", wave)
    return [(float(time), float(level)) for time, level in pairs]


def test_every_pin_driver_has_a_meter():
    text = common.fixture(corner(), code=15, waves={"en": "dc 0"})
    drivers = {line.split()[0] for line in text.splitlines() if line.startswith(("vmeter_", "vdrive_"))}
    assert {vector[2:-1] for vector, _ in sleep.METERS.values()} == drivers
    assert {pin: sign for pin, (_, sign) in sleep.METERS.items()} == {
        "vcc": 1, "vccpa": 1, "vbias": 1, "trim0": -1, "trim1": -1, "trim2": -1, "trim3": -1, "en": -1, "band": -1}


def test_short_sleep_falls_then_rises():
    rise = powerdown.RUNNING + powerdown.SLEEP
    wave = powerdown.enable_wave([(0, 0), (common.RAMP, 1), (powerdown.RUNNING, 1),
                                  (powerdown.RUNNING + powerdown.EDGE, 0), (rise, 0), (rise + powerdown.EDGE, 1)])
    assert wave.startswith("pwl(") and wave.endswith(")")
    times, shares = zip(*levels(wave))
    assert times == pytest.approx([0, 200e-9, 1.1e-6, 1.11e-6, 1.6e-6, 1.61e-6])
    assert shares == (0, 1, 1, 0, 0, 1)


@pytest.mark.parametrize("name", ["sleep", "powerdown"])
def test_bench_needs_signoff(name, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit) as stop:
        common.main({"sleep": sleep, "powerdown": powerdown}[name].run)
    assert stop.value.code == 1


def test_window_must_end_where_the_output_stage_settles():
    time = numpy.linspace(0, 30e-9, 3001)
    off = {"time": time, "i(vmeter_vccpa)": 24e-3 * numpy.exp(-time / 2e-9)}
    powerdown.ended(corner(), "window_fall", off, 0.0, 0.24e-3)
    still_on = {"time": time, "i(vmeter_vccpa)": 24e-3 * numpy.exp(-time / 20e-9)}
    with pytest.raises(common.BenchError, match="window_fall is too short"):
        powerdown.ended(corner(), "window_fall", still_on, 0.0, 0.24e-3)
    with pytest.raises(common.BenchError, match="too short"):
        powerdown.ended(corner(), "window_rise", off, 31e-3, 4.65e-3)


def test_fall_window_must_hold_every_device_off():
    time = numpy.linspace(0, 60e-9, 6001)
    en = numpy.where(time < 20e-9, 3.0, 0.0)
    off = {"time": time, "v(en)": en, "i(vmeter_vccpa)": numpy.where(time < 25e-9, 24e-3, 0.0),
           "ica": numpy.where(time < 30e-9, 1e-3, 0.0), "icb": numpy.where(time < 40e-9, 1e-3, 0.0)}
    carrying = {"xa": "ica", "xb": "icb"}
    powerdown.ended(corner(), "window_fall", off, 0.0, 0.24e-3, carrying)

    # Refuse a window whose driver still carries at its end, though the output stage is off
    late = off | {"icb": numpy.full_like(time, 1e-3)}
    with pytest.raises(common.BenchError, match="window_fall is too short"):
        powerdown.ended(corner(), "window_fall", late, 0.0, 0.24e-3, carrying)
    with pytest.raises(common.BenchError, match="no vector icb"):
        powerdown.ended(corner(), "window_fall", {key: off[key] for key in off if key != "icb"}, 0.0, 0.24e-3, carrying)


def test_unsettled_window_runs_again_longer(monkeypatch):
    stops = []

    # Leave the output stage on in any window shorter than 30 ns
    def window(at, result, name, levels, stop):
        stops.append(stop)
        time = numpy.linspace(0, stop, 3001)
        current = 24e-3 * numpy.exp(-time / 2e-9) + (24e-3 if stop < 30e-9 else 0.0)
        return 1.5, {"time": time, "i(vmeter_vccpa)": current}, {}

    monkeypatch.setattr(powerdown, "window", window)
    vce, record = powerdown.settled_window(corner(), None, "window_fall", (1, 0), 20e-9, 0.0, 0.24e-3)
    assert vce == 1.5
    assert stops == pytest.approx([20e-9, 20e-9 + powerdown.EXTENSION])

    # Give up after the last extension
    stops.clear()
    monkeypatch.setattr(powerdown, "EXTENSION", 1e-9)
    with pytest.raises(common.BenchError, match="window_fall is too short"):
        powerdown.settled_window(corner(), None, "window_fall", (1, 0), 20e-9, 0.0, 0.24e-3)
    assert len(stops) == powerdown.EXTENSIONS + 1


def test_asleep_deck_tries_each_solver_until_the_operating_point_converges(tmp_path, monkeypatch):
    at = common.Corner("typical", 2.0, 3.0, Path("header.spice"), Path("cells.spice"), tmp_path)
    tried = []

    def simulate(at, name, text, fails=2, message="doAnalyses: TRAN:  Timestep too small; initial timepoint"):
        tried.append(text)
        (at.folder / f"{name}.log").write_text(message if len(tried) <= fails else "done")
        if len(tried) <= fails:
            raise common.BenchError(f"ngspice failed in {name}")
        return "done"

    monkeypatch.setattr(common, "simulate", simulate)
    assert powerdown.simulate_asleep(at, "window_rise", "title", "* body", "tran 1n 2n") == "done"
    assert len(tried) == 3
    assert ".option sparse\n" in tried[0] and ".option sparse gmin=1e-11" in tried[1] and ".option" not in tried[2]

    # Give up after the last setting, and retry nothing but an operating point
    tried.clear()
    monkeypatch.setattr(common, "simulate", lambda *args: simulate(*args, fails=9))
    with pytest.raises(common.BenchError):
        powerdown.simulate_asleep(at, "window_rise", "title", "* body", "tran 1n 2n")
    assert len(tried) == len(powerdown.ASLEEP_SOLVERS)
    tried.clear()
    monkeypatch.setattr(common, "simulate", lambda *args: simulate(*args, message="Error: no such vector v(en)"))
    with pytest.raises(common.BenchError):
        powerdown.simulate_asleep(at, "window_rise", "title", "* body", "tran 1n 2n")
    assert len(tried) == 1


def test_sleep_cases_hold_code_15_with_band_at_either_level(monkeypatch):
    decks = {}
    printed = {}

    # Let each case draw a known current: 3 nA from VCC, IREF's own 120 uA from VBIAS when it
    # runs, and 2 nA from the BAND driver at level 1
    def record(at, name):
        time = numpy.arange(0, sleep.STOP + sleep.STEP / 2, sleep.STEP)
        flat = numpy.ones_like(time)
        band = 1 if "vdrive_band drive_band 0 pwl(0 0 2e-07 {1*vbias})" in decks[name.removesuffix(".dat")] else 0
        reference = 0 if "iref iref 0 dc 0" in decks[name.removesuffix(".dat")] else sleep.IREF_A
        values = {vector: 0 * flat for vector, _ in sleep.METERS.values()}
        values |= {"i(vmeter_vcc)": 3e-9 * flat, "i(vmeter_vbias)": reference * flat, "i(vdrive_band)": -2e-9 * band * flat}
        return {"time": time, "v(c)": 1.5 * flat} | values

    monkeypatch.setattr(common, "flat_text", lambda at, body: "")
    monkeypatch.setattr(sleep.netlist, "npn_terminals", lambda text, instance: [("xdut.xq", "v(c)", None)])
    monkeypatch.setattr(common, "simulate", lambda at, name, text: decks.__setitem__(name, text))
    monkeypatch.setattr(common, "read_record", record)
    monkeypatch.setattr(common, "show", lambda name, value: printed.__setitem__(name, value))
    sleep.run(corner())

    assert sorted(decks) == ["sleep_iref_band0", "sleep_iref_band1", "sleep_no_iref_band0", "sleep_no_iref_band1"]
    for name, text in decks.items():
        assert all(re.search(rf"^vdrive_trim{bit} drive_trim{bit} 0 pwl\(0 0 2e-07 {{1\*vbias}}\)$", text, re.M)
                   for bit in range(4)), name
        assert "vdrive_en drive_en 0 dc 0" in text
        assert (f"{{{name[-1]}*vbias}})" in re.search(r"^vdrive_band .*$", text, re.M).group(0))
    assert printed["iref_band1_ua"] == pytest.approx(0.005)
    assert printed["no_iref_band0_ua"] == pytest.approx(0.003)
    assert printed["current_ua"] == pytest.approx(0.005)
    assert printed["vce_max_v"] == pytest.approx(1.5)


def test_sleep_record_without_the_band_driver_fails(monkeypatch):
    time = numpy.arange(0, sleep.STOP + sleep.STEP / 2, sleep.STEP)
    values = {vector: numpy.zeros_like(time) for vector, _ in sleep.METERS.values() if vector != "i(vdrive_band)"}
    monkeypatch.setattr(common, "flat_text", lambda at, body: "")
    monkeypatch.setattr(sleep.netlist, "npn_terminals", lambda text, instance: [("xdut.xq", "v(c)", None)])
    monkeypatch.setattr(common, "simulate", lambda at, name, text: "")
    monkeypatch.setattr(common, "read_record", lambda at, name: {"time": time, "v(c)": time * 0} | values)
    with pytest.raises(common.BenchError, match="no vector i\\(vdrive_band\\)"):
        sleep.case(corner(), "sleep_iref_band1", 1, True)
