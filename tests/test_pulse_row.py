import tomllib
from pathlib import Path

import numpy as np
import pytest

from budra import model, pulse

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pulse"


def row_limit():
    rows = tomllib.loads((ROOT / "signoff" / "budra.toml").read_text())["spec"]
    matches = [row["max"] for row in rows if row["name"] == "pulse_response"]
    assert len(matches) == 1
    return matches[0]


def recorded():
    data = np.loadtxt(CASES / "pulse_pair_tt.txt")
    assert data.shape == (13, 4)
    return data[:, :2], data[:, 2:], model.read_settings(CASES / "model_tt.settings")


def test_model_gives_its_recorded_response(tmp_path):
    _, modelled, settings = recorded()
    again = model.pulse_response(settings, tmp_path, 1, 12, then=-1)
    assert again == pytest.approx(modelled, abs=1e-6)


@pytest.mark.parametrize("name", ["int2_gbw"])
def test_row_catches_a_third_of_the_gain_bandwidth(tmp_path, name):
    transistors, _, settings = recorded()
    slow = model.pulse_response({**settings, name: settings[name] / 3}, tmp_path, 1, 12, then=-1)
    assert pulse.error_pct(transistors, slow) > row_limit()
