"""Tests of the testbench fixtures."""

import importlib
import subprocess
import re
from pathlib import Path

import numpy
import pytest

from lahar.benches import common, sparam

BENCHES = ["function", "sparam", "compression", "quiescent", "drift", "twotone", "powerup", "core_trim"]


def corner():
    return common.Corner("typical", 2.0, 3.0, Path("header.spice"), Path("cells.spice"), Path("."))


def level(points, time):
    """The value of a PWL wave of (time, value) pairs at one instant."""
    before = [value for when, value in points if when <= time]
    return before[-1]


def pwl_points(line):
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    pairs = zip(words[0::2], words[1::2])
    return [(float(when), 1 if value.startswith("{1*") else 0 if value in ("0", "{0*vbias}") else None)
            for when, value in pairs]


@pytest.mark.parametrize("name", BENCHES)
def test_bench_imports(name):
    module = importlib.import_module(f"lahar.benches.{name}")
    assert callable(module.run)


def test_staircase_holds_each_code_in_its_window():
    text = common.fixture(corner(), staircase=True)
    waves = {bit: pwl_points(next(line for line in text.splitlines() if line.startswith(f"vdrive_trim{bit} ")))
             for bit in range(4)}
    for code in range(16):
        start, end = common.code_window(code)
        assert end - start == pytest.approx(common.CODE_WINDOW)
        read = sum(level(waves[bit], (start + end) / 2) << bit for bit in range(4))
        assert read == code


def test_static_code_drives_its_bits():
    text = common.fixture(corner(), code=10, ramp=False)
    driven = [re.search(rf"^vdrive_trim{bit} .*", text, re.M).group(0) for bit in range(4)]
    assert ["{1*vbias}" in line for line in driven] == [False, True, False, True]


def test_ground_return_separates_board_and_macro():
    def source(text, name):
        return re.search(rf"^{name} \S+ (\S+)", text, re.M).group(1)

    plain = common.fixture(corner(), code=8, ramp=False, ports=True)
    returned = common.fixture(corner(), code=8, ramp=False, ports=True, return_henry=0.2e-9)
    assert "lreturn" not in plain
    assert re.search(r"^lreturn 0 board 2\.0+e-10$", returned, re.M)
    for name in ("vsupply_vcc", "vsupply_vccpa", "vsupply_vbias", "iref", "vdrive_trim0", "vport2"):
        assert (source(plain, name), source(returned, name)) == ("0", "board")
    assert (source(plain, "vport1"), source(returned, "vport1")) == ("0", "0")
    assert re.search(r"^rload rfout board ", common.fixture(corner(), code=8, return_henry=1e-10), re.M)


def test_neighbours_are_included_from_circuits():
    text = common.top_cell(("driver", "output_match"))
    includes = re.findall(r'^\.include "(.*)"$', text, re.M)
    assert [Path(path).name for path in includes] == ["driver.spice", "output_match.spice"]
    assert all(Path(path).is_file() for path in includes)
    assert ".subckt lahar_drive" in text
    assert not re.search(r"^\.include \S*output_core", text, re.M)


def test_code_outside_range_fails():
    with pytest.raises(common.BenchError):
        common.fixture(corner(), code=16)


def test_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(common.BenchError, match="SIGNOFF_HEADER"):
        common.corner()


def test_readings_are_cut_at_their_labels():
    log = "title\nreading 0\niccpa = 1.7e-02 from= 4.5e-07 to= 5.0e-07\nreading 27\niccpa = 2.4e-02\n"
    readings = common.split_readings(log)
    assert list(readings) == ["0", "27"]
    assert "1.7e-02" in readings["0"] and "2.4e-02" not in readings["0"]
    assert common.split_readings("no markers here\n") == {}


def test_printed_value_must_be_single():
    assert common.printed("i(vmeter_vccpa) = 2.4e-02\n", "i(vmeter_vccpa)") == pytest.approx(0.024)
    with pytest.raises(common.BenchError):
        common.printed("i(vmeter_vccpa) = 2.4e-02\ni(vmeter_vccpa) = 2.5e-02\n", "i(vmeter_vccpa)")
    with pytest.raises(common.BenchError):
        common.printed("nothing here\n", "i(vmeter_vccpa)")


def test_sweep_counts_as_compressed_only_past_one_decibel():
    powers = [-30.0, -12, -11, -10]
    assert not common.compressed(powers, [-12.0, 6.0, 6.5, 7.05])
    assert common.compressed(powers, [-12.0, 6.0, 6.5, 7.0])
    assert common.compressed(powers, [-12.0, 4.0, 5.0, 6.0])
    assert not common.compressed(powers, [-12.0, 6.0, 7.2, 8.3])


def test_sweep_judges_gain_not_output_power():
    # Count a dip that recovers, and never a gain that rises
    assert common.compressed([-30.0, -10, -9], [-12.0, 7.0, 9.5])
    assert not common.compressed([-30.0, -10, -9], [-14.0, 6.5, 7.6])


def test_fixture_drives_enable_through_one_kilohm():
    lines = common.fixture(corner(), code=8).splitlines()
    assert "ren drive_en en 1k" in lines
    assert any(line.startswith("vdrive_en drive_en 0 pwl(") and "{vbias}" in line for line in lines)
    assert lines[-1].split()[-3:] == ["band", "0", "lahar_drive"]
    opened = common.fixture(corner(), code=8, enable_open=True).splitlines()
    assert not any(line.startswith(("vdrive_en", "ren ")) for line in opened)
    asleep = common.fixture(corner(), code=8, waves={"en": "dc 0"}).splitlines()
    assert "vdrive_en drive_en 0 dc 0" in asleep


def test_dc_record_that_stops_on_a_time_step_runs_once_more(tmp_path, monkeypatch):
    at = common.Corner("typical", 2.0, 3.0, Path("header.spice"), Path("cells.spice"), tmp_path)
    decks = []

    def ngspice(command, cwd, stdout, stderr):
        text = (cwd / command[-1]).read_text()
        decks.append(text)
        stops = common.DC_OPTIONS in text or "reltol=1e-4" in text
        stdout.write("doAnalyses: TRAN:  Timestep too small\n" if stops else "done\n")
        return subprocess.CompletedProcess(command, 1 if stops else 0)

    monkeypatch.setattr(common.subprocess, "run", ngspice)
    assert common.simulate(at, "staircase", f"* deck\n{common.DC_OPTIONS}\n") == "done\n"
    assert [common.DC_OPTIONS in deck for deck in decks] == [True, False]
    assert common.DC_RETRY_OPTIONS in decks[1]

    # A deck without the loose options, or with another error, is not run again
    decks.clear()
    with pytest.raises(common.BenchError, match="exit code 1"):
        common.simulate(at, "rf", "* deck\n.option reltol=1e-4\n")
    assert len(decks) == 1


def test_source_can_return_to_the_board():
    def port(text):
        return re.search(r"^vport1 rfin (\S+) ", text, re.M).group(1)

    assert port(common.fixture(corner(), code=8, ramp=False, ports=True, return_henry=0.2e-9)) == "0"
    assert port(common.fixture(corner(), code=8, ramp=False, ports=True, return_henry=0.2e-9,
                               source_return="board")) == "board"
    # Without a return inductance the board is the macro's ground
    assert port(common.fixture(corner(), code=8, ramp=False, ports=True, source_return="board")) == "0"
    with pytest.raises(common.BenchError, match="macro or the board"):
        common.fixture(corner(), code=8, ports=True, return_henry=0.2e-9, source_return="package")
    with pytest.raises(common.BenchError, match="only as port 1"):
        common.fixture(corner(), code=8, return_henry=0.2e-9, source_return="board")


def test_wide_rollett_figures_take_the_worst_frequency_in_either_order():

    # K is 1.28 with delta 0.14 and 0.127 with delta 0.41 (see the stability tests)
    stable = {"s_1_1": 0.6, "s_1_2": 0.04, "s_2_1": 4.0, "s_2_2": 0.5}
    marginal = {"s_1_1": 0.8, "s_1_2": 0.05, "s_2_1": 3.0, "s_2_2": 0.7}
    for order in ((stable, marginal), (marginal, stable)):
        record = {name: numpy.array([point[name] for point in order], dtype=complex) for name in stable}
        record["frequency"] = numpy.array([1e9, 2e10])
        k, k_ghz, delta = sparam.rollett_wide(record)
        assert k == pytest.approx(0.127)
        assert k_ghz == (1.0 if order[0] is marginal else 20.0)
        assert delta == pytest.approx(0.41)


def test_nodeset_keeps_node_voltages_and_drops_branches(tmp_path):
    path = tmp_path / "operating_point.txt"
    path.write_text("band = 0.0000000000e+00\nxdut.vbd = 8.9000000000e-01\n"
                    "vmeter_vcc#branch = 6.7e-03\nn.xdut.x0.nsg13_hv_pmos#bi = 2.99e+00\n\n")
    lines = sparam.nodeset(path).splitlines()
    assert lines == [".nodeset v(band)=0.000000000e+00", ".nodeset v(xdut.vbd)=8.900000000e-01"]


@pytest.mark.parametrize("text", ["xdut.vbd = high\n", "xdut.vbd 0.89\n", "vmeter_vcc#branch = 1e-3\n", ""])
def test_nodeset_refuses_a_garbled_or_empty_operating_point(tmp_path, text):
    path = tmp_path / "operating_point.txt"
    path.write_text(text)
    with pytest.raises(common.BenchError):
        sparam.nodeset(path)


def test_nodeset_refuses_a_missing_operating_point(tmp_path):
    with pytest.raises(common.BenchError):
        sparam.nodeset(tmp_path / "operating_point.txt")
