"""Tests of the compression bench's sweep."""

import math
import random
from pathlib import Path

import numpy
import pytest

from lahar import rf
from lahar.benches import common, compression


def corner(band):
    return common.Corner("typical", 2.0, 3.0, Path("header.spice"), Path("cells.spice"), Path("."),
                         band=common.BANDS[band])


def chain(gain_db, op1db_dbm):
    """A Rapp limiter (p = 2) with this small-signal gain and output 1 dB point, in dBm."""
    # The Rapp curve with p = 2 is 1 dB down where the drive x has (1 + x^4)^(1/4) = 10^(1/20)
    drive = (10 ** 0.2 - 1) ** 0.25
    saturation = op1db_dbm - 20 * math.log10(drive * 10 ** (-1 / 20))

    def output(power):
        linear = 10 ** ((power + gain_db - saturation) / 20)
        return saturation + 20 * math.log10(linear / (1 + linear ** 4) ** 0.25)
    return output


def run_sweep(monkeypatch, band, output):
    decks = []

    def sweep_deck(at, name, label, body, saved, points, stop):
        decks.append((label, [power for _, power in points], stop))

    monkeypatch.setattr(common, "sweep_deck", sweep_deck)
    powers, outputs, order = compression.sweep(corner(band), "", [], lambda index, power: output(power))
    return powers, outputs, decks


def test_table_band_keeps_its_points(monkeypatch):
    powers, outputs, decks = run_sweep(monkeypatch, "2g45", chain(18.75, 8.9))
    assert decks[0][0] == "point" and decks[0][1] == [-30.0, -12, -11, -10, -9, -8]
    assert decks[0][2] == pytest.approx(9e-9)
    assert len(decks) == 1
    assert list(powers) == [-30.0, -12, -11, -10, -9, -8]
    assert rf.op1db(powers, outputs).op1db_dbm == pytest.approx(8.9, abs=0.1)

    # A later 1 dB point runs the table's next points one at a time
    powers, outputs, decks = run_sweep(monkeypatch, "2g45", chain(18.75, 10.0))
    assert [(label, points) for label, points, _ in decks[1:]] == [("point6", [-7.0])]
    assert rf.op1db(powers, outputs).op1db_dbm == pytest.approx(10.0, abs=0.1)


def test_band_without_table_starts_from_its_gain(monkeypatch):
    # At 2 dB of gain the 1 dB point lies near +7 dBm in, far past the 2.45 GHz table
    powers, outputs, decks = run_sweep(monkeypatch, "5g4", chain(2.0, 8.0))
    assert decks[0][1] == [-30.0]
    assert decks[1] == ("point_batch", [4.0, 5.0, 6.0, 7.0, 8.0, 9.0], pytest.approx(22.05 / 5.4e9))
    assert len(decks) == 2
    found = rf.op1db(powers, outputs)
    assert found.op1db_dbm == pytest.approx(8.0, abs=0.1)
    assert found.ip1db_dbm == pytest.approx(7.0, abs=0.1)
    assert numpy.any(powers >= found.ip1db_dbm)
    assert numpy.any((powers < found.ip1db_dbm) & (powers >= found.ip1db_dbm - 1))

    # A high gain moves the start down by as much
    powers, outputs, decks = run_sweep(monkeypatch, "5g4", chain(21.0, 9.5))
    assert decks[1][1] == [-15.0, -14.0, -13.0, -12.0, -11.0, -10.0]
    assert rf.op1db(powers, outputs).ip1db_dbm == pytest.approx(-10.5, abs=0.1)


def test_early_compression_is_filled_in_below(monkeypatch):
    # A chain that compresses 5 dB under the batch's start gets points added downward
    powers, outputs, decks = run_sweep(monkeypatch, "5g4", chain(10.0, 0.3))
    assert decks[1][1][0] == -4.0
    assert [points for label, points, _ in decks[2:]] == [[-5.0], [-6.0], [-7.0], [-8.0], [-9.0]]
    found = rf.op1db(powers, outputs)
    assert found.op1db_dbm == pytest.approx(0.3, abs=0.1)


def test_next_power_in_any_order():
    powers = [-30.0, -12, -11, -10, -9]
    outputs = [-11.25, 6.27, 7.14, 7.98, 8.78]
    assert compression.next_power(powers, outputs, [-8.0, -7.0]) == -8.0
    assert compression.next_power(powers, outputs) == -8.0
    mixed = list(zip(powers, outputs))
    random.Random(3).shuffle(mixed)
    assert compression.next_power([p for p, _ in mixed], [o for _, o in mixed]) == -8.0

    # Stop once the first compressed point has a point 1 dB under it
    assert compression.next_power(powers + [-8.0], outputs + [8.5]) is None
    assert compression.next_power([-8.0] + powers, [8.5] + outputs) is None

    # Add a point under a compressed point that stands alone
    assert compression.next_power([-30.0, -5.0], [-11.25, 6.0]) == -6.0


def test_sweep_that_never_compresses_fails_loudly():
    powers = [-30.0] + list(numpy.arange(0.0, 10.5, 1.0))
    outputs = [power + 18.0 for power in powers]
    with pytest.raises(common.BenchError, match="without compressing by 1 dB.*ceiling"):
        compression.next_power(powers, outputs)
    with pytest.raises(common.BenchError, match="without bracketing"):
        compression.next_power(list(range(-30, -30 + compression.MOST_POINTS)),
                               [power + 18.0 for power in range(compression.MOST_POINTS)])


def test_never_compressing_chain_stops_at_the_ceiling(monkeypatch):
    with pytest.raises(common.BenchError, match="ceiling"):
        run_sweep(monkeypatch, "5g4", lambda power: power + 5.0)


@pytest.mark.parametrize("powers, outputs, message", [
    ([-30.0, -12.0], [-11.0], "cannot be judged"),
    ([], [], "cannot be judged"),
    ([-30.0, float("nan")], [-11.0, 6.0], "finite"),
    ([-30.0, -12.0, -12.0], [-11.0, 6.0, 6.1], "twice"),
])
def test_garbled_sweep_is_refused(powers, outputs, message):
    with pytest.raises(common.BenchError, match=message):
        compression.next_power(powers, outputs)
