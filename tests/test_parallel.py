"""Tests of the parallel finger merge."""

import re
import subprocess

import pytest

from lahar.parallel import merge

CELL = """* cell, extracted by Magic
.subckt cell out gate vdd gnd
X0 out gate vdd vdd sg13_hv_pmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=2u pre_layout=0
X1 vdd gate out vdd sg13_hv_pmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=2u pre_layout=0
X2 out gate vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=20u l=2u pre_layout=0
X3 out other vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=20u l=2u pre_layout=0
X4 out gate vdd vdd sg13_hv_pmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X5 out gate gnd gnd npn13g2 nx=4
X6 out gnd gnd rppd l=2.2u w=1u b=0
C0 out gnd 1.5f
.ends cell
"""


def instances(lines):
    return [line for line in lines if re.match(r"^x\d", line, re.I) and "mos " in line]


def test_flipped_fingers_join_one_group():
    lines, fingers, groups = merge(CELL.splitlines())
    assert (fingers, groups) == (5, 3)
    joined = [line for line in instances(lines) if line.endswith("m=3")]
    assert len(joined) == 1
    assert joined[0].startswith("X0 out gate vdd vdd sg13_hv_pmos")


def test_junctions_follow_the_drain():
    lines, _, _ = merge(CELL.splitlines())
    joined = next(line for line in lines if line.endswith("m=3"))
    values = dict(item.split("=") for item in joined.split()[6:])
    assert float(values["ad"]) == pytest.approx((3.8e-12 + 3.8e-12 + 3.4e-12) / 3)
    assert float(values["as"]) == pytest.approx((6.8e-12 + 6.8e-12 + 3.4e-12) / 3)
    assert float(values["pd"]) == pytest.approx((20.38e-6 + 20.38e-6 + 20.68e-6) / 3)


def test_other_gates_and_widths_stay_apart():
    lines, _, _ = merge(CELL.splitlines())
    assert any(" other " in line and line.endswith("m=1") for line in instances(lines))
    assert any("w=10u" in line and line.endswith("m=1") for line in instances(lines))


def test_other_devices_pass_unchanged():
    lines, _, _ = merge(CELL.splitlines())
    for kept in ("X5 out gate gnd gnd npn13g2 nx=4", "X6 out gnd gnd rppd l=2.2u w=1u b=0", "C0 out gnd 1.5f"):
        assert kept in lines
    assert lines[-1] == ".ends cell"


def test_multiplied_instance_is_refused():
    text = CELL.replace("w=20u l=2u pre_layout=0\nX1", "w=20u l=2u pre_layout=0 m=2\nX1")
    with pytest.raises(ValueError, match="X0 already carries m"):
        merge(text.splitlines())


OPERATING_POINT = """* merge check
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include cell.spice
vdd vdd 0 3.0
vgate gate 0 1.6
vout out 0 1.0
xcell out gate vdd 0 cell
.control
op
print i(vout)
.endc
.end
"""


def test_merged_cell_draws_the_same_current(tmp_path):
    cell = "\n".join(line for line in CELL.splitlines() if "npn13g2" not in line and "rppd" not in line)
    merged, _, _ = merge(cell.splitlines())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nosdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi\n")
    currents = []
    for text in (cell, "\n".join(merged)):
        (tmp_path / "cell.spice").write_text(text + "\n")
        (tmp_path / "op.sp").write_text(OPERATING_POINT)
        done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        found = re.search(r"i\(vout\)\s*=\s*(\S+)", done.stdout)
        assert found, done.stdout + done.stderr
        currents.append(float(found.group(1)))
    assert abs(currents[0]) > 1e-4
    # Allow 1e-5, since the merged group takes its fingers' mean junction areas. With equal
    # areas the two currents agreed to every printed digit, and with X2's smaller ones by 7e-6.
    assert currents[1] == pytest.approx(currents[0], rel=1e-5)
