"""Tests of the datasheet plots."""

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lahar.trimtable import ROOT

CASES = Path(__file__).parent / "cases"

# sweep.csv has a gain of 18 dB that falls by 0.25 dB per dB above -12 dBm in for the
# transistors and above -14 dBm for the model, so OP1dB is +9 and +7 dBm
SWEEP_RUN = CASES / "model_run" / "spec"


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_plots()


def test_model_plot_marks_both_compression_points(tmp_path):
    points = plots.model_curve(SWEEP_RUN, tmp_path, "test sweep")
    assert points["transistors"].op1db_dbm == pytest.approx(9.0)
    assert points["transistors"].ip1db_dbm == pytest.approx(-8.0)
    assert points["model"].op1db_dbm == pytest.approx(7.0)
    assert points["model"].ip1db_dbm == pytest.approx(-10.0)
    assert (tmp_path / "model.png").stat().st_size > 0


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read the model sweep .*model/typical/sweep.csv"):
        plots.model_curve(tmp_path, tmp_path, "test sweep")


@pytest.mark.parametrize("change, message", [
    (("input_dbm,transistors_dbm,model_dbm", "input_dbm,model_dbm,transistors_dbm"), "the header is not"),
    (("-10.0,7.50,7.00", "-10.0,7.50,"), "line 12, model_dbm '' is not a number"),
    (("-10.0,7.50,7.00", "-10.0,7.50"), "line 12: 2 fields, expected 3"),
    (("-10.0,7.50,7.00", "-10.0,nan,7.00"), "line 12, transistors_dbm is not finite"),
])
def test_garbled_sweep_fails(tmp_path, change, message):
    folder = tmp_path / "model" / "typical"
    folder.mkdir(parents=True)
    text = (SWEEP_RUN / "model" / "typical" / "sweep.csv").read_text()
    assert change[0] in text
    (folder / "sweep.csv").write_text(text.replace(*change))
    with pytest.raises(plots.MeasurementError, match=message):
        plots.model_curve(tmp_path, tmp_path, "test sweep")


def test_corner_levels_come_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text("* typical\n.temp 27\n.param vdd=2.0\n.param vbias=3.0\n")
    assert plots.corner_levels(tmp_path) == {"vdd": 2.0, "vbias": 3.0}
    (tmp_path / "header.spice").write_text("* typical\n.param vdd=2.0\n")
    with pytest.raises(plots.PlotError, match="gives vbias 0 times"):
        plots.corner_levels(tmp_path)


def test_command_fails_clearly_without_the_model_sweep(tmp_path):
    run = tmp_path / "lahar_drive" / "spec"
    shutil.copytree(SWEEP_RUN, run)
    (run.parent / "netlists").mkdir()
    (run.parent / "netlists" / "output_core.spice").write_text("* output_core\n")
    done = subprocess.run([sys.executable, "doc/plots.py", str(run), str(tmp_path / "figures"), "model"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "figures" / "model.png").exists()

    shutil.rmtree(run / "model")
    done = subprocess.run([sys.executable, "doc/plots.py", str(run), str(tmp_path / "figures"), "model"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "plots failed: cannot read the model sweep" in done.stderr


def write_values(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text("\n".join(["row,where,value,unit,netlist"] + lines) + "\n")
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_wake_is_the_longest_wake_time_in_either_order(tmp_path, order):
    lines = ["wake_time,typical,0.17,us,schematic", "wake_time,slow_hot,0.31,us,schematic",
             "sleep_current,fast_hot,0.9,uA,schematic"]
    assert plots.slowest_wake(write_values(tmp_path, lines[::order])) == "slow_hot"


def test_slowest_wake_refuses_a_run_without_wake_time(tmp_path):
    with pytest.raises(plots.PlotError, match="no wake_time row"):
        plots.slowest_wake(write_values(tmp_path, ["sleep_current,typical,0.1,uA,schematic"]))
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.slowest_wake(tmp_path / "missing")


def test_slowest_wake_refuses_a_garbled_figure(tmp_path):
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.slowest_wake(write_values(tmp_path, ["wake_time,typical,fast,us,schematic"]))


def test_swept_powers_read_each_point_from_its_deck(tmp_path):
    # 0.632456 V peak from 50 ohm is 0 dBm available, and 0.02 V is -30 dBm
    (tmp_path / "point.sp").write_text("alterparam amplitude = 2.000000e-02\nreset\nwrdata point0.dat v(rfout)\n"
                                       "alterparam amplitude = 6.324555e-01\nreset\nwrdata point1.dat v(rfout)\n")
    (tmp_path / "point2.sp").write_text("alterparam amplitude = 2.000000e-01\nwrdata point2.dat v(rfout)\n")
    assert plots.swept_powers(tmp_path) == pytest.approx([-30.0, 0.0, -10.0], abs=1e-4)


@pytest.mark.parametrize("text, message", [
    ("wrdata point0.dat v(rfout)\n", "no amplitude"),
    ("alterparam amplitude = 2e-2\nwrdata point1.dat v(rfout)\n", "not 0 onward"),
    ("", "not 0 onward"),
])
def test_swept_powers_refuse_a_garbled_sweep(tmp_path, text, message):
    (tmp_path / "point.sp").write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.swept_powers(tmp_path)
