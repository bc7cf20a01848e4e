"""Tests of the network efficiency and impedance measurement."""

import math
import subprocess

import numpy
import pytest

from lahar import MeasurementError, networks, waves

# A 6 dB T attenuator for 50 ohm
SERIES_OHMS = 50 * (2 - 1) / (2 + 1)
SHUNT_OHMS = 2 * 50 * 2 / (2**2 - 1)
HENRY = 1e-9


def test_power_follows_the_current_direction():
    assert networks.power(2.0, 0.5) == pytest.approx(0.5)
    assert networks.power(2.0, -0.5) == pytest.approx(-0.5)
    assert networks.power(2.0, 0.5j) == pytest.approx(0.0, abs=1e-15)


def test_lossless_network_is_one():
    # A series inductor passes the same current into a 50 ohm load
    current = 1 / (50 + 1j * 2 * math.pi * 2.45e9 * HENRY)
    result = networks.port(current * (50 + 1j * 2 * math.pi * 2.45e9 * HENRY), current, current * 50, current)
    assert result.efficiency == pytest.approx(1.0, abs=1e-12)
    assert result.load_ohms == pytest.approx(50.0)


def test_series_resistor_takes_its_share():
    # 25 ohm in series with 50 ohm delivers two thirds, and presents 75 ohm
    result = networks.port(0.75, 0.01, 0.5, 0.01)
    assert result.efficiency == pytest.approx(2 / 3)
    assert result.input_ohms == pytest.approx(75.0)
    assert result.load_ohms == pytest.approx(50.0)


def test_a_network_that_takes_nothing_fails():
    with pytest.raises(MeasurementError):
        networks.port(1.0, 1j, 1.0, 0.01)
    with pytest.raises(MeasurementError):
        networks.port(1.0, -0.01, 1.0, 0.01)


def test_impedance_needs_a_current():
    with pytest.raises(MeasurementError):
        networks.impedance(1.0, 0.0)
    with pytest.raises(MeasurementError):
        networks.impedance(float("nan"), 1.0)
    with pytest.raises(MeasurementError):
        networks.power(1.0, complex("inf"))


def test_metered_top_puts_meters_at_each_port():
    text = networks.metered_top("xinput a b c gnd one\nxinterstage b d gnd two\nxoutput d e gnd three\nxother a e gnd four")
    lines = text.splitlines()
    assert "vmeter_input_in a input_in_port 0" in lines
    assert "xinput input_in_port input_out_port c gnd one" in lines
    assert "vmeter_input_out input_out_port b 0" in lines
    assert "vmeter_output_out output_out_port e 0" in lines
    assert "xother a e gnd four" in lines


def test_metered_top_refuses_a_missing_or_garbled_instance():
    with pytest.raises(MeasurementError, match="interstage"):
        networks.metered_top("xinput a b gnd one\nxoutput d e gnd three")
    with pytest.raises(MeasurementError, match="too few"):
        networks.metered_top("xinput a b gnd one\nxinterstage b\nxoutput d e gnd three")


def test_corner_header_reads_the_locked_corners(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    header, vdd, vbias = networks.corner_header("slow_hot")
    assert (vdd, vbias) == (1.9, 2.7)
    assert "cornerHBT.lib hbt_wcs" in header and "cornerMOShv.lib mos_ss" in header and ".temp 70" in header
    header, vdd, vbias = networks.corner_header("typical")
    assert (vdd, vbias) == (2.0, 3.0)
    assert "cornerRES.lib res_typ" in header
    with pytest.raises(MeasurementError, match="no corner"):
        networks.corner_header("lukewarm")


def _record(**vectors):
    return {"frequency": numpy.array([2.45e9, 5.4e9])} | {name: numpy.asarray(value) for name, value in vectors.items()}


def test_measure_refuses_a_missing_vector_or_frequency():
    record = _record(**{"v(xdut.input_in_port)": [1, 1], "i(v.xdut.vmeter_input_in)": [0.01, 0.01],
                        "v(xdut.input_out_port)": [0.5, 0.5]})
    with pytest.raises(MeasurementError, match="vmeter_input_out"):
        networks.measure(record, "input", 2.45e9)
    record["i(v.xdut.vmeter_input_out)"] = numpy.array([0.01, 0.01])
    assert networks.measure(record, "input", 5.4e9).efficiency == pytest.approx(0.5)
    with pytest.raises(MeasurementError, match="no point"):
        networks.measure(record, "input", 3.0e9)
    with pytest.raises(MeasurementError, match="frequency"):
        networks.measure({key: value for key, value in record.items() if key != "frequency"}, "input", 2.45e9)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "networks.dat"
    path.write_text(" frequency v(xdut.input_in_port) v(xdut.input_in_port)\n 2.45e9 1.0 oops\n")
    with pytest.raises(MeasurementError):
        waves.read_wrdata(path)


def test_three_known_networks_in_ngspice(tmp_path):
    # A series resistor, a series inductor and a 6 dB T attenuator in a chain into 50 ohm
    top = "\n".join([".subckt chain rfin rfout gnd",
                     "xinput rfin a gnd resistor", "xinterstage a b gnd inductor", "xoutput b rfout gnd attenuator",
                     ".ends chain"])
    cells = "\n".join([".subckt resistor p n gnd", "r1 p n 25", ".ends resistor",
                       ".subckt inductor p n gnd", f"l1 p n {HENRY}", ".ends inductor",
                       ".subckt attenuator p n gnd", f"r1 p m {SERIES_OHMS}", f"r2 m n {SERIES_OHMS}",
                       f"r3 m gnd {SHUNT_OHMS}", ".ends attenuator"])
    vectors = []
    for network in networks.NETWORKS:
        vectors += [f"v(xdut.{network}_in_port)", f"i(v.xdut.vmeter_{network}_in)",
                    f"v(xdut.{network}_out_port)", f"i(v.xdut.vmeter_{network}_out)"]
    deck = "\n".join(["* known networks", cells, networks.metered_top(top), "vsource source 0 dc 0 ac 1",
                      "rsource source rfin 50", "rload rfout 0 50", "xdut rfin rfout 0 chain", ".control",
                      "set wr_singlescale", "set wr_vecnames",
                      f"ac lin {networks.SWEEP[0]} {networks.SWEEP[1]:.4e} {networks.SWEEP[2]:.4e}",
                      f"wrdata chain.dat {' '.join(vectors)}", ".endc", ".end", ""])
    (tmp_path / "chain.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    record = waves.read_wrdata(tmp_path / "chain.dat")
    for frequency in networks.FREQUENCIES:
        reactance = 2 * math.pi * frequency * HENRY
        print(f"checking the chain at {frequency / 1e9:g} GHz", flush=True)
        attenuator = networks.measure(record, "output", frequency)
        assert attenuator.efficiency == pytest.approx(0.25, rel=1e-3)
        assert attenuator.input_ohms == pytest.approx(50.0, rel=1e-3)
        inductor = networks.measure(record, "interstage", frequency)
        assert inductor.efficiency == pytest.approx(1.0, rel=1e-6)
        assert inductor.input_ohms == pytest.approx(50 + 1j * reactance, rel=1e-3)
        resistor = networks.measure(record, "input", frequency)
        assert resistor.efficiency == pytest.approx(2 / 3, rel=1e-3)
        assert resistor.input_ohms == pytest.approx(75 + 1j * reactance, rel=1e-3)
        assert resistor.load_ohms == pytest.approx(50 + 1j * reactance, rel=1e-3)
