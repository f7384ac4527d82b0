"""The segmented whole-circuit record: the state that one segment hands the next."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import whole  # noqa: E402
from budra import ngspice  # noqa: E402

RC_DECK = """rc charging
v1 in 0 dc 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n
.control
save all
tran 10n 2u
set filetype=binary
write rc.raw
.endc
.end
"""


@pytest.fixture
def charged(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, check=True)
    return tmp_path / "rc.raw"


def test_last_point_of_a_known_charge(charged):
    state = whole.read_state(charged)
    # two time constants after the step, and no branch current among the nodes
    assert state["in"] == pytest.approx(1.0)
    assert state["out"] == pytest.approx(1 - math.exp(-2), abs=2e-3)
    assert set(state) == {"in", "out"}


def test_cut_or_plain_text_raw_fails(charged, tmp_path):
    data = charged.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[:-8])
    with pytest.raises(ngspice.SimulationError, match="values"):
        whole.read_state(cut)
    text = tmp_path / "text.raw"
    text.write_text(data[:data.find(b"Binary:")].decode())
    with pytest.raises(ngspice.SimulationError, match="binary"):
        whole.read_state(text)


def test_segment_clock_falls_first():
    rising = whole.clock_source(1e-9)
    falling = whole.clock_source(1e-9, high=False)
    assert "pulse(0 {vdd} 1e-09" in rising
    assert "pulse({vdd} 0 1e-09" in falling
    # the same high time and period either way
    assert rising.split()[-2:] == falling.split()[-2:]
