import numpy as np
import pytest

from budra import harmonics

RATE = 32e6
BAND = 250e3
SAMPLES = 5161
TONE_BIN = 5
FREQUENCY = TONE_BIN * RATE / SAMPLES


def record(amplitudes, samples=SAMPLES, tone=TONE_BIN, noise=1e-6, seed=3):
    """Tone and harmonics, each amplitude given in order 1, 2, 3, ..., over a small
    seeded noise floor."""
    n = np.arange(samples)
    signal = sum(amplitude * np.sin(2 * np.pi * order * tone * n / samples + 0.3 * order)
                 for order, amplitude in enumerate(amplitudes, 1))
    return signal + noise * np.random.default_rng(seed).standard_normal(samples)


# KNOWN ANSWERS
def test_harmonics_known_answer():
    code = record([0.7, 0.7e-3, 0.7e-4])
    assert harmonics.harmonic_dbc(code, RATE, BAND, FREQUENCY, 2) == pytest.approx(-60.0, abs=0.05)
    assert harmonics.harmonic_dbc(code, RATE, BAND, FREQUENCY, 3) == pytest.approx(-80.0, abs=0.05)


def test_harmonics_twice_as_large_read_6_db_higher():
    small = record([0.7, 1e-3, 2e-4])
    large = record([0.7, 2e-3, 1e-4])
    step2 = harmonics.harmonic_dbc(large, RATE, BAND, FREQUENCY, 2) - harmonics.harmonic_dbc(small, RATE, BAND, FREQUENCY, 2)
    step3 = harmonics.harmonic_dbc(large, RATE, BAND, FREQUENCY, 3) - harmonics.harmonic_dbc(small, RATE, BAND, FREQUENCY, 3)
    assert step2 == pytest.approx(6.02, abs=0.05)
    assert step3 == pytest.approx(-6.02, abs=0.05)


def test_tone_level_does_not_matter():
    code = record([0.35, 0.35e-3, 0.35e-4])
    assert harmonics.harmonic_dbc(code, RATE, BAND, FREQUENCY, 2) == pytest.approx(-60.0, abs=0.05)


def test_floor_known_answer():
    # A Hann-windowed coherent tone puts 3 A^2 N^2 / 32 in its three bins, and white noise
    # of sigma s puts 3 s^2 N / 8 in each bin. The floor is taken from the median bin,
    # which for noise is ln 2 of the mean. A wide band gives the median enough bins.
    amplitude, sigma, band = 0.7, 1e-4, 2e6
    code = record([amplitude], noise=sigma)
    expected = 10 * np.log10(12 * sigma ** 2 / (amplitude ** 2 * SAMPLES) * np.log(2))
    assert harmonics.floor_dbc(code, RATE, band, FREQUENCY) == pytest.approx(expected, abs=1.0)
    louder = record([amplitude], noise=2 * sigma)
    assert harmonics.floor_dbc(louder, RATE, band, FREQUENCY) == pytest.approx(expected + 6.02, abs=1.0)


# FAILURES
def test_missing_tone_fails():
    with pytest.raises(ValueError, match="no tone"):
        harmonics.harmonic_dbc(record([0.0, 1e-3, 1e-4]), RATE, BAND, FREQUENCY, 2)
    with pytest.raises(ValueError, match="no tone"):
        harmonics.floor_dbc(record([0.7]), RATE, BAND, 9 * RATE / SAMPLES)


def test_tone_off_the_bins_fails():
    with pytest.raises(ValueError, match="not coherent"):
        harmonics.harmonic_dbc(record([0.7, 1e-3]), RATE, BAND, FREQUENCY * 1.01, 2)


@pytest.mark.parametrize("code", [np.zeros(100), np.full(SAMPLES, np.nan), np.zeros((2, SAMPLES))])
def test_short_or_garbled_record_fails(code):
    with pytest.raises(ValueError):
        harmonics.harmonic_dbc(code, RATE, BAND, FREQUENCY, 2)


def test_bad_order_or_harmonic_past_half_the_rate_fails():
    code = record([0.7, 1e-3])
    with pytest.raises(ValueError, match="order"):
        harmonics.harmonic_dbc(code, RATE, BAND, FREQUENCY, 1)
    with pytest.raises(ValueError, match="half the rate"):
        harmonics.harmonic_dbc(code, RATE, BAND, FREQUENCY, SAMPLES)


def test_tone_outside_the_band_fails():
    with pytest.raises(ValueError, match="band"):
        harmonics.harmonic_dbc(record([0.7], tone=101), RATE, BAND, 101 * RATE / SAMPLES, 2)


# ZERO-INPUT REGIME
def test_all_zero_is_a_dead_zone():
    assert harmonics.regime(np.zeros(1024)) == ("dead zone", None)


@pytest.mark.parametrize("pattern, period", [([1, -1], 2), ([0, 0, 1, 0, 0, -1, 0], 7), ([1, 0, -1], 3),
                                             ([1, 1, -1, 0, 1, -1, -1, 0], 8)])
def test_limit_cycle_and_its_period(pattern, period):
    code = np.resize(pattern, 1024)
    assert harmonics.regime(code) == ("limit cycle", period)
    assert harmonics.regime(code[5:]) == ("limit cycle", period)


def test_period_of_eight_not_read_as_four():
    first, second = [1, 0, -1, 0], [1, 0, -1, -1]
    assert harmonics.regime(np.resize(first + second, 1024)) == ("limit cycle", 8)
    assert harmonics.regime(np.resize(second + first, 1024)) == ("limit cycle", 8)


def test_irregular_toggling_has_no_period():
    code = np.random.default_rng(5).integers(-1, 2, 1024)
    assert harmonics.regime(code) == ("no period", None)


def test_stuck_code():
    assert harmonics.regime(np.ones(1024)) == ("stuck", None)
    assert harmonics.regime(-np.ones(1024)) == ("stuck", None)


@pytest.mark.parametrize("code", [np.zeros(8), np.resize([1, 2, 0], 1024), np.resize([0.5, 0], 1024),
                                  np.full(1024, np.nan)])
def test_garbled_codes_fail(code):
    with pytest.raises(ValueError):
        harmonics.regime(code)
