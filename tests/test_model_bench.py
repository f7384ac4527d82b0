import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench  # noqa: E402
from budra import ngspice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "r1"


# R1 AS NETLISTED
def test_r1_of_the_schematic_is_one_strip():
    assert model_bench.r1_pieces(CASES / "schematic.spice") == ["w=1u l=73.7u b=0"]


def test_r1_of_the_layout_is_two_halves():
    assert model_bench.r1_pieces(CASES / "extracted.spice") == ["l=36.85u w=1u", "l=36.85u w=1u"]


@pytest.mark.parametrize("case", ["tapped.spice", "broken.spice"])
def test_r1_that_is_no_plain_chain_fails(case):
    with pytest.raises(ngspice.SimulationError, match="R1"):
        model_bench.r1_pieces(CASES / case)


def test_r1_without_a_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        model_bench.r1_pieces(tmp_path / "missing.spice")
