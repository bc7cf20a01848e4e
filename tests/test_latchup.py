"""Substrate tie reach check"""

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = json.loads((ROOT / "tests" / "cases" / "latchup" / "cases.json").read_text())

# Draw one case as a GDS in the klayout Python
DRAW = """
import json, sys
import klayout.db as db
layers, shapes = json.loads(sys.argv[1]), json.loads(sys.argv[2])
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("case")
for name, boxes in shapes.items():
    index = layout.layer(*layers[name])
    for box in boxes:
        cell.shapes(index).insert(db.DBox(*box))
layout.write(sys.argv[3])
"""


def python_exe():
    # Fail rather than skip, since a missing klayout Python means the check cannot run
    path = os.environ.get("PYTHON_EXE")
    assert path, "PYTHON_EXE must name a Python with the klayout module"
    return path


@pytest.mark.parametrize("case", CASES["cases"], ids=[case["name"] for case in CASES["cases"]])
def test_reach(case, tmp_path):
    gds = tmp_path / f"{case['name']}.gds"
    subprocess.run([python_exe(), "-c", DRAW, json.dumps(CASES["layers"]), json.dumps(case["shapes"]), str(gds)],
                   check=True)
    result = subprocess.run([python_exe(), str(ROOT / "layout" / "latchup.py"), str(gds)],
                            capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    assert "Traceback" not in result.stderr, result.stderr
    if "fails" in case:
        assert result.returncode == 1
        assert case["fails"] in result.stdout
        return
    far = [line for line in result.stdout.splitlines() if ": N+ Activ beyond" in line]
    assert len(far) == case["far"], result.stdout
    assert result.returncode == (1 if case["far"] else 0), result.stdout
