"""tools/results.py: the per-corner table from a run's values.csv."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import results  # noqa: E402

CASE = ROOT / "tests" / "cases" / "results" / "budra"


def test_cases_and_corners():
    table = results.corner_table(CASE)
    assert table["dc_accuracy"]["tt"] == ["0.021 (-0.5 FS)", "0.023 (0.5 FS)"]
    assert table["dc_accuracy"]["ss_cold"] == ["0.29 (0.5 FS)"]
    assert table["comparator_offset"]["tt"] == ["3.475 (sigma of 30 samples)"]


def test_limits_and_absent_corners():
    text = results.markdown([CASE], ["signoff/budra.toml"])
    assert "| dc_accuracy | at most 1.5 % FS | 0.021 (-0.5 FS), 0.023 (0.5 FS) | 0.29 (0.5 FS) | - |" in text
    assert "| comparator_offset | at most 8 mV | 3.475 (sigma of 30 samples) | - | - |" in text


def test_row_without_limit_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnorow,tt,1,,schematic\n")
    with pytest.raises(SystemExit):
        results.markdown([tmp_path], ["signoff/budra.toml"])


def test_missing_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        results.corner_table(tmp_path)
