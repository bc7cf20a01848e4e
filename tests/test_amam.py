"""AM-AM model tests"""

import math
import shutil
import subprocess

import numpy
import pytest

from lahar import MeasurementError, amam, rf
from lahar.benches import common

POWERS = numpy.concatenate(([-30.0], numpy.arange(-16.0, -2.0, 0.25)))
SYMMETRIC = amam.Parameters(gain_db=18.0, iq=24e-3, knee=1.1, load=20.0)
KNEE_BOUND = amam.Parameters(gain_db=16.0, iq=24e-3, knee=1.65, load=20.0)


def test_closed_form_symmetric():
    # A sine clipped at its own peak over 1.1215 loses 1 dB of fundamental
    expected = 10 * math.log10(0.5 * (1.1215 * 24e-3) ** 2 * 20.0 / 1e-3)
    assert amam.op1db_dbm(SYMMETRIC, 2.0) == pytest.approx(expected, abs=0.01)


def test_closed_form_knee_lowers_the_point():
    assert amam.upper_limit(KNEE_BOUND, 2.0) == pytest.approx(0.35 / 20.0)
    assert amam.op1db_dbm(KNEE_BOUND, 2.0) < amam.op1db_dbm(SYMMETRIC, 2.0) - 0.5


def test_clipped_share_ends():
    assert amam.clipped_share(1.0) == 1.0
    assert amam.clipped_share(0.0) == 0.0
    assert amam.clipped_share(0.5) == pytest.approx(0.609, abs=1e-3)


@pytest.mark.parametrize("name", ["gain_db", "iq", "knee", "load"])
@pytest.mark.parametrize("value", [None, float("nan"), -1.0, 0.0, "twenty", float("inf")])
def test_bad_parameter_fails(name, value):
    given = {"gain_db": 18.0, "iq": 24e-3, "knee": 1.1, "load": 20.0} | {name: value}
    with pytest.raises(MeasurementError, match=name):
        amam.Parameters(**given)


def test_knee_over_supply_fails():
    with pytest.raises(MeasurementError, match="knee"):
        amam.upper_limit(amam.Parameters(gain_db=18.0, iq=24e-3, knee=2.2, load=20.0), 2.0)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    path = tmp_path_factory.mktemp("amam") / "lahar_amam.osdi"
    subprocess.run(["openvaf", str(common.ROOT / "model" / "lahar_amam.va"), "-o", str(path)],
                   check=True, capture_output=True)
    return path


@pytest.mark.parametrize("name, parameters", [("symmetric", SYMMETRIC), ("knee_bound", KNEE_BOUND)])
def test_model_meets_closed_form(library, tmp_path, name, parameters):
    outputs = amam.sweep(parameters, 2.0, POWERS, tmp_path / name, library)
    print(f"{name}: small-signal gain {outputs[0] - POWERS[0]:.3f} dB", flush=True)
    assert outputs[0] - POWERS[0] == pytest.approx(parameters.gain_db, abs=0.05)
    assert rf.op1db(POWERS, outputs).op1db_dbm == pytest.approx(amam.op1db_dbm(parameters, 2.0), abs=0.1)


def test_knee_of_a_known_sweep():
    # Flat at 3 mA down to 1.2 V, then falling linearly to 0 at 1.0 V: 90 % lies at 1.18 V
    voltage = numpy.linspace(2.0, 0.8, 121)
    current = numpy.clip((voltage - 1.0) / 0.2, 0, 1) * 3e-3
    assert amam.knee_voltage(voltage, current, 0.9) == pytest.approx(1.18, abs=1e-9)
    assert amam.knee_voltage(voltage, current, 0.5) == pytest.approx(1.10, abs=1e-9)


@pytest.mark.parametrize("voltage, current, message", [
    (numpy.linspace(0.8, 2.0, 13), numpy.full(13, 3e-3), "run down"),
    (numpy.linspace(2.0, 0.8, 13), numpy.full(13, 3e-3), "never falls"),
    (numpy.linspace(2.0, 0.8, 13), numpy.full(13, float("nan")), "not finite"),
    (numpy.linspace(2.0, 0.8, 13), -numpy.ones(13), "not a positive current"),
    (numpy.array([2.0]), numpy.array([3e-3]), "two points"),
])
def test_bad_knee_sweep_fails(voltage, current, message):
    with pytest.raises(MeasurementError, match=message):
        amam.knee_voltage(voltage, current, 0.9)


def test_load_figure_of_a_known_network():
    # 1 A into 50 ohm in series with the 50 ohm load: 100 ohm, half the power in the load
    load, share = amam.load_figure(100.0, 50.0, 50.0)
    assert load == pytest.approx(100.0)
    assert share == pytest.approx(0.5)

    # 20 ohm in parallel with 1 nF at 1 GHz reads 20 ohm parallel, all of its power in the load
    admittance = 1 / 20.0 + 2j * math.pi * 1e9 * 1e-9
    load, share = amam.load_figure(1 / admittance, math.sqrt(50.0 * (1 / admittance).real), 50.0)
    assert load == pytest.approx(20.0)
    assert share == pytest.approx(1.0)


@pytest.mark.parametrize("collectors, output, message", [
    (-100.0, 50.0, "takes no power"),
    (0.0, 1.0, "no voltage"),
    (100.0, 80.0, "not a share"),
    (complex("nan"), 50.0, "not finite"),
    (100.0, float("inf"), "not finite"),
])
def test_bad_load_figure_fails(collectors, output, message):
    with pytest.raises(MeasurementError, match=message):
        amam.load_figure(collectors, output, 50.0)
