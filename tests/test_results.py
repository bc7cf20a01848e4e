"""Results table tests"""

from pathlib import Path

import pytest

from lahar.results import Row, margin, model_figures, model_table, read_table, results_table
from lahar.trimtable import TableError

CASES = Path(__file__).parent / "cases" / "results"


def test_margins_in_both_directions():
    rows = {row.about.split(" at")[0]: row for row in read_table(CASES / "spec" / "table.md")}
    assert margin(rows["S21"]) == "+2.5"
    assert margin(rows["Highest collector-emitter voltage"]) == "-0.05"
    assert margin(rows["Output quiescent current after trim"]) == "+0.2"


def test_unmeasured_and_unlimited_rows_have_no_margin():
    rows = read_table(CASES / "spec" / "table.md")
    assert margin(rows[3]) == ""
    assert margin(rows[4]) == ""


def test_table_keeps_signoffs_verdicts_and_names_the_source():
    text = results_table(CASES / "spec", "test")
    assert "output_core extracted from its layout" in text
    assert "missed" in text and "not measured" in text
    assert "on the schematic" not in text.split("Verdict")[1]


@pytest.mark.parametrize("text, message", [
    ("| Row | Limit |\n|---|---|\n", "header"),
    ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
     "| gain | at least 14 | 16 | dB |\n", "cells"),
])
def test_garbled_table_fails(tmp_path, text, message):
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(TableError, match=message):
        read_table(tmp_path / "table.md")


def test_garbled_figure_or_limit_fails():
    with pytest.raises(TableError, match="not a number"):
        margin(Row("gain", "at least 14", "sixteen", "dB", "typical", "met"))
    with pytest.raises(TableError, match="not one that this table reads"):
        margin(Row("gain", "within 14", "16", "dB", "typical", "met"))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        read_table(tmp_path / "table.md")


def test_model_table_reads_each_corner():
    text = model_table(CASES / "spec", ["typical"], "test")
    assert "8.69" in text and "8.96" in text and "0.27" in text


def test_model_table_fails_on_a_missing_corner_or_figure(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        model_table(CASES / "spec", ["typical", "slow_hot"], "test")
    (tmp_path / "command.log").write_text("gain_db = 18.5\ngain_db = 18.6\n")
    with pytest.raises(TableError, match="2 lines for gain_db"):
        model_figures(tmp_path / "command.log")
