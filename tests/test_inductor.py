"""Tests of the lumped inductor models in circuits/inductor.spice."""

import subprocess
from pathlib import Path

import numpy
import pytest

from lahar import waves

ROOT = Path(__file__).resolve().parents[1]
FREQUENCIES = (2.45e9, 5.4e9)


def impedance(tmp_path, element):
    """The impedance of one inductor model at both band centres, from an AC run of ngspice."""
    deck = "\n".join(["* inductor impedance", f'.include "{ROOT / "circuits" / "inductor.spice"}"',
                      "iprobe 0 p dc 1 ac 1", f"xunder p 0 {element}", ".control", "set wr_singlescale",
                      "set wr_vecnames", *[f"ac lin 1 {frequency:.6e} {frequency:.6e}\nwrdata z{index}.dat v(p)"
                                           for index, frequency in enumerate(FREQUENCIES)],
                      "op", "print v(p)", ".endc", ".end", ""])
    (tmp_path / "inductor.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "inductor.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = []
    for index in range(len(FREQUENCIES)):
        record = waves.read_wrdata(tmp_path / f"z{index}.dat")
        values.append(complex(record["v(p)"][0]))
    return values, done.stdout


@pytest.mark.parametrize("element", ["lumped_inductor l=2.6n", "lumped_inductor l=9n",
                                     "lumped_choke l=10n rdc=0.5"])
def test_q_is_ten_at_both_band_centres(tmp_path, element):
    values, _ = impedance(tmp_path, element)
    for frequency, value in zip(FREQUENCIES, values):
        assert value.imag / value.real == pytest.approx(10, rel=0.01), frequency


@pytest.mark.parametrize("element, henry", [("lumped_inductor l=2.6n", 2.6e-9), ("lumped_choke l=10n rdc=0.5", 10e-9)])
def test_inductance_holds_at_2g45(tmp_path, element, henry):
    values, _ = impedance(tmp_path, element)
    assert values[0].imag / (2 * numpy.pi * FREQUENCIES[0]) == pytest.approx(henry, rel=0.01)


def test_choke_keeps_its_dc_resistance(tmp_path):
    # Feed 1 A into the choke and read its DC resistance from the operating point
    _, log = impedance(tmp_path, "lumped_choke l=10n rdc=0.5")
    found = [line for line in log.splitlines() if line.strip().startswith("v(p)")]
    assert found, log
    resistance = abs(float(found[-1].split("=")[1]))
    assert resistance <= 1.0
    assert resistance == pytest.approx(0.5, rel=0.02)
