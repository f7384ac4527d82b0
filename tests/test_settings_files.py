"""The committed settings files (models/settings, from the final CI run's model
bench via `make settings`) pass the model's own checks with their draws, so that a
model change cannot leave `make run` broken."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from budra import model  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


@pytest.mark.parametrize("corner", CORNERS)
def test_settings_file_reads_with_its_draws(corner):
    path = ROOT / "models" / "settings" / f"{corner}.settings"
    settings = model.read_settings(path)
    draws = model.read_draws(path)
    assert len(draws) >= 5
    for draw in draws:
        model.check({**settings, **draw})
