"""Datasheet splice tests"""

import pytest

from lahar.datasheet import splice

SHEET = "Intro\n\n.. begin generated trim_table\nold\n.. end generated trim_table\n\nAfter\n"


def test_block_is_replaced(tmp_path):
    (tmp_path / "trim_table.rst").write_text("new table\n")
    text, names = splice(SHEET, tmp_path)
    assert names == ["trim_table"]
    assert "new table" in text and "old" not in text
    assert text.startswith("Intro") and text.endswith("After\n")


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="trim_table"):
        splice(SHEET, tmp_path)


def test_sheet_without_blocks_fails(tmp_path):
    with pytest.raises(ValueError, match="no generated block"):
        splice("Intro only\n", tmp_path)
