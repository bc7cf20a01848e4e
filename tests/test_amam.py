"""AM-AM model tests"""

import math
import shutil
import subprocess

import numpy
import pytest

from lahar import MeasurementError, amam, rf, waves
from lahar.benches import common

FREQUENCY = 2.45e9
STEP = 1 / FREQUENCY / 64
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
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("amam")
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    library = folder / "lahar_amam.osdi"
    subprocess.run(["openvaf", str(common.ROOT / "model" / "lahar_amam.va"), "-o", str(library)],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {library}\n")
    return folder


def sweep(folder, parameters, supply, name):
    """Run the compiled model over POWERS and return its OP1dB."""
    lines = [f"* model {name}", f".model amam lahar_amam {parameters.instance()}", f"vsupply supply 0 {supply}",
             "vsource source 0 sin(0 {amplitude} 2.45e9)", ".param amplitude=1m", "rsource source in 50",
             "nmodel in out supply amam", "rload out 0 50", ".control", "set wr_singlescale", "set wr_vecnames"]
    for index, power in enumerate(POWERS):
        lines += [f"alterparam amplitude = {rf.source_peak(power):.6e}", "reset",
                  f"tran {STEP:.4e} 5e-9 0 {STEP:.4e}", f"wrdata {name}{index}.dat v(out)", "destroy all"]
    lines += [".endc", ".end", ""]
    (folder / f"{name}.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    outputs = []
    for index in range(len(POWERS)):
        record = waves.read_wrdata(folder / f"{name}{index}.dat")
        outputs.append(rf.dbm(abs(rf.phasor(record["time"], record["v(out)"], FREQUENCY, 4))))
    print(f"{name}: small-signal gain {outputs[0] - POWERS[0]:.3f} dB", flush=True)
    return outputs, rf.op1db(POWERS, numpy.array(outputs))


@pytest.mark.parametrize("name, parameters", [("symmetric", SYMMETRIC), ("knee_bound", KNEE_BOUND)])
def test_model_meets_closed_form(compiled, name, parameters):
    outputs, point = sweep(compiled, parameters, 2.0, name)
    assert outputs[0] - POWERS[0] == pytest.approx(parameters.gain_db, abs=0.05)
    assert point.op1db_dbm == pytest.approx(amam.op1db_dbm(parameters, 2.0), abs=0.1)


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
