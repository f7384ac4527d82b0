"""tools/record_spread.py: the model's realizations of one record differ, and the
noise estimate joins each as power."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from budra import loop, model, spectrum  # noqa: E402
import record_spread  # noqa: E402


def test_realizations_differ_and_take_the_noise_as_power(tmp_path):
    settings = {**model.nominal(), "noise_vrms": 40e-6}
    tone, plain, noisy = record_spread.spread(settings, {}, tmp_path, 4096, 256, 31.25e3, range(1, 5))
    assert tone == pytest.approx(31.25e3)
    # a dither 40 dB below the estimate moves the quantization noise of each record
    assert np.ptp(plain) > 0.1
    signal_rms = loop.FULL_SCALE * 10 ** (-3 / 20) / np.sqrt(2)
    expected = [spectrum.with_noise(value, signal_rms, 40e-6) for value in plain]
    assert noisy == pytest.approx(expected)


def test_a_draw_replaces_its_settings(tmp_path):
    settings = {**model.nominal(), "noise_vrms": 40e-6}
    # unequal +1 and -1 levels fold the tone into its second harmonic
    broken = {"dac_minus": 1.008 * settings["dac_minus"]}
    _, clean, _ = record_spread.spread(settings, {}, tmp_path, 4096, 256, 31.25e3, (1, 2))
    _, drawn, _ = record_spread.spread(settings, broken, tmp_path, 4096, 256, 31.25e3, (1, 2))
    assert drawn.max() < clean.min() - 3
