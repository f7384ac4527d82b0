import numpy as np
import pytest

from budra import sinc3

RATE = 32e6


def test_dc_gain_is_one_and_weighted_mean_is_exact():
    code = np.full(400, 0.25)
    assert sinc3.sinc3(code) == pytest.approx(0.25)
    assert sinc3.settled_mean(code) == pytest.approx(0.25)
    assert sinc3.settled_mean(-code) == pytest.approx(-0.25)


def test_weighted_mean_of_tri_level_pattern():
    # +1, 0, -1, 0 repeated averages to zero; +1, 0 repeated to one half
    assert sinc3.settled_mean(np.tile([1, 0, -1, 0], 100)) == pytest.approx(0.0, abs=1e-12)
    assert sinc3.settled_mean(np.tile([1, 0], 200)) == pytest.approx(0.5, abs=1e-12)


def test_weighted_mean_weights_the_middle_of_the_window():
    code = np.zeros(3 * 64)
    code[:10] = 1.0
    assert sinc3.settled_mean(code) < 0.001
    code = np.zeros(3 * 64)
    code[90:100] = 1.0
    assert sinc3.settled_mean(code) > 0.04


def test_droop_at_31khz_and_delay():
    n = 4000
    t = np.arange(n) / RATE
    signal = np.sin(2 * np.pi * 31e3 * t)
    out = sinc3.sinc3(signal)
    amplitude, _, _ = sinc3.sine_fit(out[500:], 31e3, RATE)
    assert amplitude == pytest.approx(0.981, abs=0.002)
    assert sinc3.delay() == pytest.approx(94.5)


def test_sine_fit_known_answer_and_sign():
    n = 2000
    t = np.arange(n) / RATE
    amplitude, phase, offset = sinc3.sine_fit(0.3 * np.sin(2 * np.pi * 125e3 * t) + 0.1, 125e3, RATE)
    assert amplitude == pytest.approx(0.3)
    assert offset == pytest.approx(0.1)
    _, flipped, _ = sinc3.sine_fit(-0.3 * np.sin(2 * np.pi * 125e3 * t), 125e3, RATE)
    assert abs(abs(flipped - phase) - np.pi) < 1e-6


@pytest.mark.parametrize("bad", [[], [0.0] * 100, [0.0] * 300 + [np.nan]])
def test_short_or_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        sinc3.sinc3(bad)


def test_settling_index_known_answer():
    # 100 zeros, then a step or 0, +1 repeated (mean 0.5, nulled exactly by sinc3):
    # the output is exact once the 190-tap window holds only the new input, at code 289
    step = np.concatenate([np.zeros(100), np.ones(300)])
    assert sinc3.settling_index(step, 1.0, 1e-9, hold=100) == 289
    code = np.concatenate([np.zeros(100), np.tile([0.0, 1.0], 250)])
    assert sinc3.settling_index(code, 0.5, 1e-9, hold=100) == 289
    assert sinc3.settling_index(-code, -0.5, 1e-9, hold=100) == 289
    # a record that starts settled returns the first filter output
    assert sinc3.settling_index(np.tile([1.0, 0.0], 300), 0.5, 1e-9, hold=100) == 189


def test_settling_index_wider_tolerance_settles_earlier():
    code = np.concatenate([np.zeros(100), np.tile([0.0, 1.0], 250)])
    assert 189 < sinc3.settling_index(code, 0.5, 0.015, hold=100) < 289


def test_settling_index_fails_when_not_settled():
    code = np.concatenate([np.zeros(100), np.tile([0.0, 1.0], 250)])
    with pytest.raises(ValueError):
        sinc3.settling_index(code, 0.25, 0.015, hold=100)
    with pytest.raises(ValueError):
        sinc3.settling_index(code, 0.5, 1e-9, hold=400)
    garbled = code.copy()
    garbled[300] = np.nan
    with pytest.raises(ValueError):
        sinc3.settling_index(garbled, 0.5, 0.015, hold=100)
    with pytest.raises(ValueError):
        sinc3.settling_index(code[:100], 0.5, 0.015, hold=10)
