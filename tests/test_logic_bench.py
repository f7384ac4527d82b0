import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"

CLEAN = {"checks": 3412, "errors": 0, "cycles_conversion": 3080, "cycles_test": 275, "cycles_reset": 44,
         "codes_plus": 752, "codes_zero": 1556, "codes_minus": 772, "zeros_unswapped": 779,
         "zeros_swapped": 777, "swaps_cleared_by_test": 1, "swaps_cleared_by_reset": 1}


def summary_line(counts):
    return "summary: " + " ".join(f"{field} = {counts[field]}" for field in logic_bench.FIELDS)


# SUMMARY
def test_summary_is_read_with_its_mismatches():
    output = "\n".join(["mismatch at 7.969 ns, cycle 1, cycle: legs_on = 0, want 1",
                        "some other line", summary_line({**CLEAN, "errors": 1})])
    summary, mismatches = logic_bench.summary_of(output)
    assert summary == {**CLEAN, "errors": 1}
    assert mismatches == ["mismatch at 7.969 ns, cycle 1, cycle: legs_on = 0, want 1"]


@pytest.mark.parametrize("output", [
    "",
    "no summary here",
    summary_line(CLEAN).replace(" zeros_swapped = 777", ""),
    summary_line(CLEAN).replace("= 777", "= many"),
    summary_line(CLEAN) + "\n" + summary_line(CLEAN),
])
def test_missing_or_garbled_summary_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary_of(output)


# FIGURES
def test_clean_run_gives_its_counts():
    assert logic_bench.figures(CLEAN) == {"checks": 3412, "errors": 0}


@pytest.mark.parametrize("field", logic_bench.EXERCISED)
def test_clean_run_that_left_something_out_gives_no_figure(field):
    with pytest.raises(logic_bench.BenchError, match=field):
        logic_bench.figures({**CLEAN, field: 0})


def test_run_with_mismatches_fails_on_its_count():
    assert logic_bench.figures({**CLEAN, "errors": 12, "zeros_swapped": 0})["errors"] == 12


def test_run_without_checks_gives_no_figure():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures({**CLEAN, "checks": 0})


# FAULTS IN THE ELEMENT ROTATION
# Each case patches a copy of the logic, and the bench run on that copy must
# count mismatches. turn_kept_in_test and turn_kept_in_reset are caught only
# because test and the reset pulse wait for a set turn.
def bench_copy(tmp_path, patch):
    for folder in ("budra", "models", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder,
                        ignore=shutil.ignore_patterns("__pycache__", "settings"))
    (tmp_path / "benches").mkdir()
    for name in ("logic_bench.py", "logic_bench_tb.sv"):
        shutil.copy(ROOT / "benches" / name, tmp_path / "benches" / name)
    applied = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-i", str(CASES / patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return tmp_path


@pytest.mark.parametrize("patch", ["turn_kept_in_test.patch", "no_rotation.patch",
                                   "turn_kept_in_reset.patch"])
def test_bench_catches_a_fault(tmp_path, patch):
    copy = bench_copy(tmp_path, patch)
    result = subprocess.run([sys.executable, str(copy / "benches" / "logic_bench.py")], cwd=copy,
                            capture_output=True, text=True, timeout=900,
                            env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
    assert result.returncode == 0, result.stderr[-2000:]
    errors = re.search(r"^errors = (\d+)$", result.stdout, re.M)
    assert errors and int(errors.group(1)) > 0, result.stdout
    assert "element" in result.stderr
