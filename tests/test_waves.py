"""Tests of the wrdata reader."""

from pathlib import Path

import numpy
import pytest

from lahar import MeasurementError
from lahar.waves import read_wrdata

CASES = Path(__file__).parent / "cases"

# tran.wrdata and ac.wrdata were written by ngspice 45 with wr_singlescale and
# wr_vecnames. tran.wrdata is a 1 V/us ramp on a 1k/1k divider driven by v1.
# ac.wrdata is a 1k resistor and 1 nF capacitor low-pass driven by v1 with ac 1.


def test_transient_vectors_are_real_and_named_as_written():
    waves = read_wrdata(CASES / "tran.wrdata")
    assert list(waves) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(waves["time"]) == 17
    assert waves["v(in)"].dtype == float
    numpy.testing.assert_allclose(waves["v(in)"], waves["time"] * 1e6, rtol=1e-7, atol=1e-12)
    numpy.testing.assert_allclose(waves["v(out)"], waves["v(in)"] / 2, rtol=1e-7)

    # The source current is negative while v1 delivers current
    numpy.testing.assert_allclose(waves["i(v1)"], -waves["v(in)"] / 2000, rtol=1e-7, atol=1e-15)


def test_complex_vectors_join_their_two_columns():
    waves = read_wrdata(CASES / "ac.wrdata")
    assert list(waves) == ["frequency", "v(out)", "i(v1)"]
    assert numpy.iscomplexobj(waves["v(out)"])
    assert not numpy.iscomplexobj(waves["frequency"])

    omega = 2 * numpy.pi * waves["frequency"]
    expected = 1 / (1 + 1j * omega * 1e3 * 1e-9)
    numpy.testing.assert_allclose(waves["v(out)"], expected, rtol=1e-6)
    numpy.testing.assert_allclose(waves["i(v1)"], -(1 - expected) / 1e3, rtol=1e-6)


def test_names_are_lower_case(tmp_path):
    path = tmp_path / "upper.wrdata"
    path.write_text(" time V(OUT)\n 0 1\n 1e-9 2\n")
    assert list(read_wrdata(path)) == ["time", "v(out)"]


def _garbled(tmp_path, text):
    path = tmp_path / "garbled.wrdata"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(out)\n", "no rows"),
    (" time v(out)\n 0 1\n 1e-9\n", "fields"),
    (" time v(out)\n 0 1\n 1e-9 2.5e-0x\n", "not a number"),
    (" time v(out)\n 0 nan\n", "non-finite"),
    (" time v(out)\n 0 inf\n", "non-finite"),
    (" 0 1\n 1e-9 2\n", "no header"),
    (" time v(a) time v(b)\n 0 1 0 2\n", "more than once"),
])
def test_garbled_file_is_refused(tmp_path, text, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(_garbled(tmp_path, text))


def test_cut_off_last_line_is_refused(tmp_path):
    text = (CASES / "ac.wrdata").read_text()
    with pytest.raises(MeasurementError, match="line 4 has 3 fields"):
        read_wrdata(_garbled(tmp_path, text[:text.rindex("e-04") - 30]))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "nothing.wrdata")
