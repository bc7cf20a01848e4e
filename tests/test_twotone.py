"""Tests of the two-tone bench's grid and record."""

import math
import re
from pathlib import Path

import numpy
import pytest

from lahar import MeasurementError
from lahar.benches import common, twotone


def corner(band, folder=Path(".")):
    return common.Corner("typical", 2.0, 3.0, Path("header.spice"), Path("cells.spice"), folder,
                         band=common.BANDS[band])


def test_grid_of_each_band():
    base, harmonics = twotone.grid(common.BANDS["2g45"])
    assert base == 12.25e6
    assert harmonics["low"] * base == pytest.approx(2.43775e9)
    assert harmonics["high"] * base == pytest.approx(2.46225e9)
    assert harmonics["im3_low"] * base == pytest.approx(2.41325e9)
    assert harmonics["im3_high"] * base == pytest.approx(2.48675e9)

    # At 5.4 GHz the tones sit 24.5 MHz apart about 5.40225 GHz
    base, harmonics = twotone.grid(common.BANDS["5g4"])
    assert (harmonics["high"] - harmonics["low"]) * base == pytest.approx(24.5e6)
    assert (harmonics["low"] + harmonics["high"]) / 2 * base == pytest.approx(5.40225e9)
    assert harmonics["im3_low"] == 2 * harmonics["low"] - harmonics["high"]
    assert harmonics["im3_high"] == 2 * harmonics["high"] - harmonics["low"]


def test_grid_refuses_an_unknown_band_or_a_far_centre(monkeypatch):
    with pytest.raises(common.BenchError, match="no grid point"):
        twotone.grid(common.Band("6g", 1, 6e9, 5.9e9, 6.1e9))
    monkeypatch.setitem(twotone.CENTRES, "5g4", 440 + 2)
    with pytest.raises(common.BenchError, match="not the nearest"):
        twotone.grid(common.BANDS["5g4"])


def run_on_record(monkeypatch, band, output):
    """Run the bench on a made-up record of v(rfout), and return its deck and printed figures."""
    decks = []

    class Trimmed:
        code, current = 8, 24e-3

    def record(text):
        step, stop = (float(value) for value in re.search(r"^tran (\S+) (\S+) 0", text, re.M).groups())
        time = numpy.arange(0, stop + step / 2, step)
        return {"time": time, "v(rfout)": output(time)}

    monkeypatch.setattr(common, "trimmed", lambda at: (Trimmed, {}))
    monkeypatch.setattr(common, "simulate", lambda at, name, text: decks.append(text) or "")
    monkeypatch.setattr(common, "read_record", lambda at, name: record(decks[-1]))
    printed = {}
    monkeypatch.setattr(common, "show", lambda name, value: printed.__setitem__(name, value))
    twotone.run(corner(band))
    return decks[0], printed


@pytest.mark.parametrize("band", ["2g45", "5g4"])
def test_products_are_read_at_their_own_frequencies(monkeypatch, band):
    # Tones of 0.5 V peak (+3.98 dBm) and products of 5 mV (-36.02 dBm) give +23.98 dBm
    base, harmonics = twotone.grid(common.BANDS[band])

    def output(amplitudes):
        return lambda time: sum(amplitude * numpy.cos(2 * math.pi * harmonics[name] * base * time + 0.3 * index)
                                for index, (name, amplitude) in enumerate(amplitudes.items()))

    even = {"low": 0.5, "high": 0.5, "im3_low": 0.005, "im3_high": 0.005}
    _, printed = run_on_record(monkeypatch, band, output(even))
    assert printed["oip3_dbm"] == pytest.approx(23.98, abs=0.02)
    assert printed["tone_out_dbm"] == pytest.approx(3.98, abs=0.02)

    # A product twice as large on either side lowers the intercept by 3 dB
    for side in ("im3_low", "im3_high"):
        _, printed = run_on_record(monkeypatch, band, output(even | {side: 0.01}))
        assert printed["oip3_dbm"] == pytest.approx(23.98 - 3.01, abs=0.02)


def test_record_of_2g45_is_unchanged_and_5g4_is_set_by_cycles(monkeypatch):
    deck, _ = run_on_record(monkeypatch, "2g45", lambda time: 0.5 * numpy.cos(2 * math.pi * 2.43775e9 * time)
                            + 0.5 * numpy.cos(2 * math.pi * 2.46225e9 * time) + 1e-3 * numpy.cos(2 * math.pi * 2.41325e9 * time)
                            + 1e-3 * numpy.cos(2 * math.pi * 2.48675e9 * time))
    assert re.search(r"^tran 8\.4611e-12 9\.1633e-08 0 8\.4611e-12$", deck, re.M)
    assert "sin(0 3.556559e-02 2.437750e+09)" in deck and "sin(0 3.556559e-02 2.462250e+09)" in deck

    base, harmonics = twotone.grid(common.BANDS["5g4"])
    deck, _ = run_on_record(monkeypatch, "5g4", lambda time: sum(
        (0.5 if name in ("low", "high") else 1e-3) * numpy.cos(2 * math.pi * index * base * time)
        for name, index in harmonics.items()))
    step, stop = (float(value) for value in re.search(r"^tran (\S+) (\S+) 0", deck, re.M).groups())
    assert step == pytest.approx(1 / (harmonics["high"] * base * 48), rel=1e-3)
    assert stop == pytest.approx(24.5 / 5.4e9 + 1 / base, rel=1e-3)


def test_garbled_record_fails(monkeypatch):
    with pytest.raises(MeasurementError, match="non-finite"):
        run_on_record(monkeypatch, "5g4", lambda time: numpy.full_like(time, numpy.nan))
