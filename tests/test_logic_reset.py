import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic_reset  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
CHECKS = 9576       # 108 copies, 10 outputs, 9 points, less the code and elements left open


def patched_rtl(tmp_path, patch):
    (tmp_path / "rtl").mkdir()
    shutil.copy(logic_reset.RTL, tmp_path / "rtl")
    applied = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "-i", str(CASES / patch)],
                             cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return tmp_path / "rtl" / logic_reset.RTL.name


def test_rtl_has_no_unknown_or_wrong_output(tmp_path):
    logic_reset.check_icarus()
    assert logic_reset.run_view("rtl", [logic_reset.RTL], tmp_path) == (CHECKS, 0, 0)


# Each fault must show, as a wrong value or an unknown, on the outputs it touches.
@pytest.mark.parametrize("patch, unknowns, wrong", [
    ("turn_kept_in_reset.patch", True, False),
    ("no_rotation.patch", False, True),
    ("element_reset_swapped.patch", False, True),
])
def test_fault_is_seen(tmp_path, patch, unknowns, wrong):
    checks, unknown_count, wrong_count = logic_reset.run_view("rtl", [patched_rtl(tmp_path, patch)], tmp_path)
    assert checks == CHECKS
    assert (unknown_count > 0) == unknowns
    assert (wrong_count > 0) == wrong


def test_missing_source_fails(tmp_path):
    with pytest.raises(SystemExit):
        logic_reset.run_view("rtl", [tmp_path / "missing.sv"], tmp_path)
