"""Tests of the inductor scaling that the crossings use."""

import math
import subprocess
from pathlib import Path

import pytest

from lahar import netlist, waves
from lahar.benches import common

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2.45e9


def impedance(tmp_path, text, element):
    """The impedance of one element at 2.45 GHz and at DC, from ngspice."""
    (tmp_path / "cells.spice").write_text(text)
    deck = "\n".join(["* scaled inductor", '.include "cells.spice"', "iprobe 0 p dc 1 ac 1", f"xunder p 0 {element}",
                      ".control", "set wr_singlescale", "set wr_vecnames",
                      f"ac lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}", "wrdata z.dat v(p)", "op", "print v(p)",
                      ".endc", ".end", ""])
    (tmp_path / "scaled.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "scaled.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    value = complex(waves.read_wrdata(tmp_path / "z.dat")["v(p)"][0])
    dc = [line for line in done.stdout.splitlines() if line.strip().startswith("v(p)")]
    return value, abs(float(dc[-1].split("=")[1]))


# The lumped inductor's series loss follows l, and the choke keeps its rdc
@pytest.mark.parametrize("element, dc_follows", [("lumped_inductor l=2.6n", True), ("lumped_choke l=10n rdc=0.5", False)])
@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_scaled_inductor_keeps_its_q(tmp_path, element, dc_follows, scale):
    text = (ROOT / "circuits" / "inductor.spice").read_text()
    nominal, nominal_dc = impedance(tmp_path, text, element)
    scaled, scaled_dc = impedance(tmp_path, common.scale_inductors(text, scale), element)
    assert scaled.imag / nominal.imag == pytest.approx(scale, rel=0.01)
    assert scaled.imag / scaled.real == pytest.approx(nominal.imag / nominal.real, rel=0.01)
    assert scaled_dc == pytest.approx(nominal_dc * (scale if dc_follows else 1.0), rel=0.01)
    print(f"{element} at {scale}: {scaled.imag / (2 * math.pi * FREQUENCY) * 1e9:.3f} nH")


def test_scaled_netlist_still_walks():
    text = (ROOT / "circuits" / "inductor.spice").read_text() + "\n".join([
        ".subckt match in out gnd", "xl in gnd lumped_inductor l=5.8n", "xq out in gnd gnd npn13g2", ".ends match",
        "xdut a b 0 match", ""])
    assert netlist.npn_terminals(common.scale_inductors(text, 1.1), "xdut") == [("xdut.xq", "v(b)", None)]


def test_netlist_without_inductors_cannot_be_scaled():
    text = (ROOT / "circuits" / "inductor.spice").read_text()
    with pytest.raises(common.BenchError, match="no lumped_choke"):
        common.scale_inductors(text.replace("lumped_choke", "other_choke"), 1.1)
    with pytest.raises(common.BenchError, match="no parameter l"):
        common.scale_inductors(text.replace(".subckt lumped_inductor p n l=1n", ".subckt lumped_inductor p n h=1n"), 1.1)


@pytest.mark.parametrize("text, expected", [(None, 1.0), ("1.1", 1.1), ("0.9", 0.9)])
def test_inductor_scale_is_read(text, expected):
    assert common.inductor_scale(text) == expected


@pytest.mark.parametrize("text, message", [("1.1x", "not a number"), ("", "not a number"), ("11", "outside"),
                                           ("-0.9", "outside")])
def test_garbled_inductor_scale_is_refused(text, message):
    with pytest.raises(common.BenchError, match=message):
        common.inductor_scale(text)


def test_corner_with_a_scale_simulates_a_scaled_copy(tmp_path, monkeypatch):
    (tmp_path / "cells.spice").write_text((ROOT / "circuits" / "inductor.spice").read_text())
    for name, value in {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.0", "SIGNOFF_VBIAS": "3.0"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_INDUCTOR_SCALE", raising=False)
    assert common.corner().netlist == tmp_path / "cells.spice"
    monkeypatch.setenv("SIGNOFF_INDUCTOR_SCALE", "0.9")
    at = common.corner("5g4")
    assert at.netlist == tmp_path / "cells_inductors_scaled.spice"
    assert "lumped_inductor_nominal l={l*0.9}" in at.netlist.read_text()
    assert at.band.name == "5g4"
