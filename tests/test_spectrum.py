import numpy as np
import pytest

from budra import spectrum

RATE = 32e6
N = 2 ** 14


def tone(amplitude, noise_rms, seed=1):
    rng = np.random.default_rng(seed)
    frequency = 16 * RATE / N      # bin 16, about 31 kHz
    t = np.arange(N) / RATE
    return frequency, amplitude * np.sin(2 * np.pi * frequency * t) + noise_rms * rng.standard_normal(N)


def test_known_sndr():
    frequency, signal = tone(0.5, 1e-3)
    # white noise: in-band share is 250 kHz of 16 MHz
    expected = 10 * np.log10(0.5 ** 2 / 2 / (1e-3 ** 2 * 250e3 / 16e6))
    assert spectrum.sndr(signal, RATE, 250e3, frequency) == pytest.approx(expected, abs=1.5)


def test_doubling_noise_costs_6db():
    frequency, quiet = tone(0.5, 1e-3)
    _, loud = tone(0.5, 2e-3)
    difference = spectrum.sndr(quiet, RATE, 250e3, frequency) - spectrum.sndr(loud, RATE, 250e3, frequency)
    assert difference == pytest.approx(6.0, abs=0.7)


def test_out_of_band_noise_is_ignored():
    frequency, signal = tone(0.5, 1e-4)
    t = np.arange(N) / RATE
    shaped = signal + 0.3 * np.sin(2 * np.pi * 5e6 * t)
    assert spectrum.sndr(shaped, RATE, 250e3, frequency) == pytest.approx(
        spectrum.sndr(signal, RATE, 250e3, frequency), abs=0.5)


@pytest.mark.parametrize("bad", [np.zeros(10), np.full(N, np.nan)])
def test_short_or_garbled_record_fails(bad):
    with pytest.raises(ValueError):
        spectrum.sndr(bad, RATE, 250e3, 31e3)


def test_record_of_one_code_has_no_sndr():
    frequency, _ = tone(0.5, 0)
    assert spectrum.sndr(np.zeros(N), RATE, 250e3, frequency) == -np.inf
    assert spectrum.sndr(np.ones(N), RATE, 250e3, frequency) == -np.inf


def test_coherent_tone_needs_one_bin_a_side():
    n = 4096
    frequency = 4 * RATE / n
    t = np.arange(n) / RATE
    signal = 0.5 * np.sin(2 * np.pi * frequency * t) + 1e-3 * np.random.default_rng(2).standard_normal(n)
    expected = 10 * np.log10(0.5 ** 2 / 2 / (1e-3 ** 2 * 250e3 / 16e6))
    assert spectrum.sndr(signal, RATE, 250e3, frequency, half_width=1) == pytest.approx(expected, abs=1.5)
    with pytest.raises(ValueError, match="too close"):
        spectrum.sndr(signal, RATE, 250e3, frequency)
    for bad in (0, 1.5):
        with pytest.raises(ValueError):
            spectrum.sndr(signal, RATE, 250e3, frequency, half_width=bad)


def test_noise_added_as_power():
    # equal powers cost 3 dB, noise ten times smaller in power 0.41 dB
    assert spectrum.with_noise(70.0, 0.25, 0.25 * 10 ** (-70 / 20)) == pytest.approx(70 - 10 * np.log10(2))
    assert spectrum.with_noise(70.0, 0.25, 0.25 * 10 ** (-80 / 20)) == pytest.approx(70 - 10 * np.log10(1.1))
    assert spectrum.with_noise(70.0, 0.25, 0.0) == pytest.approx(70.0)
    # a larger signal makes the same noise count less
    assert spectrum.with_noise(70.0, 0.5, 40e-6) > spectrum.with_noise(70.0, 0.25, 40e-6)


@pytest.mark.parametrize("bad", [(np.inf, 0.25, 4e-5), (70.0, 0.0, 4e-5), (70.0, 0.25, -1e-6), (70.0, 0.25, np.nan)])
def test_noise_sum_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        spectrum.with_noise(*bad)


# IDLE TONES
def test_idle_tone_known_answer():
    t = np.arange(N) / RATE
    line = 40 * RATE / N
    record = 0.25 + 1e-3 * np.sin(2 * np.pi * line * t) + 1e-4 * np.sin(2 * np.pi * 3 * line * t)
    level, frequency = spectrum.idle_tone(record, RATE, 250e3)
    assert level == pytest.approx(-60.0, abs=0.01)
    assert frequency == pytest.approx(line)
    doubled, _ = spectrum.idle_tone(record + 1e-3 * np.sin(2 * np.pi * line * t), RATE, 250e3)
    assert doubled - level == pytest.approx(6.02, abs=0.01)


def test_idle_tone_leaves_out_of_band_lines():
    t = np.arange(N) / RATE
    record = 1e-3 * np.sin(2 * np.pi * 40 * RATE / N * t) + 0.1 * np.sin(2 * np.pi * 1000 * RATE / N * t)
    assert spectrum.idle_tone(record, RATE, 250e3)[0] == pytest.approx(-60.0, abs=0.01)


def test_idle_tone_of_one_code():
    assert spectrum.idle_tone(np.zeros(N), RATE, 250e3)[0] == -np.inf


@pytest.mark.parametrize("bad", [np.zeros(10), np.full(N, np.nan), np.zeros((2, N))])
def test_idle_tone_rejects_garbled_records(bad):
    with pytest.raises(ValueError):
        spectrum.idle_tone(bad, RATE, 250e3)


# DYNAMIC RANGE
def test_dynamic_range_known_answer():
    levels = np.arange(-100.0, 1.0, 5.0)
    assert spectrum.dynamic_range(levels, levels + 80) == pytest.approx(80.0)
    assert spectrum.dynamic_range(levels, levels + 77.5) == pytest.approx(77.5)


def test_dynamic_range_is_not_halved_or_doubled():
    levels = np.arange(-100.0, 1.0, 5.0)
    reading = spectrum.dynamic_range(levels, levels + 60)
    assert 55 < reading < 65


def test_dynamic_range_either_order():
    levels = np.arange(-100.0, 1.0, 5.0)
    sndrs = levels + 70 + np.where(levels < -60, 0.0, 3.0)
    forward = spectrum.dynamic_range(levels, sndrs)
    backward = spectrum.dynamic_range(levels[::-1], sndrs[::-1])
    assert forward == pytest.approx(backward) == pytest.approx(70.0)


def test_dynamic_range_takes_the_highest_crossing():
    levels = [-90.0, -80.0, -70.0, -60.0, -50.0]
    sndrs = [-5.0, 4.0, -2.0, 8.0, 18.0]
    assert spectrum.dynamic_range(levels, sndrs) == pytest.approx(70 - 10 * 2 / 10)


def test_dynamic_range_below_a_silent_level():
    levels = [-90.0, -80.0, -70.0, -60.0]
    # no tone at -80 dBFS, 6 dB at -70: slope 1 puts the crossing at -76
    assert spectrum.dynamic_range(levels, [-np.inf, -np.inf, 6.0, 16.0]) == pytest.approx(76.0)
    # 15 dB at -70 would extrapolate to -85, so the crossing stays at -80
    assert spectrum.dynamic_range(levels, [-np.inf, -np.inf, 15.0, 25.0]) == pytest.approx(80.0)


@pytest.mark.parametrize("levels, sndrs", [
    ([-80.0, -70.0], [5.0, 15.0]),                 # never reaches 0 dB
    ([-80.0, -70.0], [-5.0, -1.0]),                # below 0 dB at the top
    ([-80.0, -70.0, -60.0], [-5.0, float("nan"), 15.0]),
    ([-80.0, -70.0, -60.0], [-5.0, float("inf"), 15.0]),
    ([-80.0, -70.0], [-5.0, -np.inf]),             # no tone at the top
    ([-80.0, -70.0], [-5.0]),
    ([-80.0, -80.0], [-5.0, 5.0]),
    ([], []),
])
def test_dynamic_range_rejects_bad_sweeps(levels, sndrs):
    with pytest.raises(ValueError):
        spectrum.dynamic_range(levels, sndrs)


@pytest.mark.parametrize("samples, tone_bin", [(2048, 3), (4096, 4)])
def test_pure_coherent_tone_leaks_into_no_band_bin(samples, tone_bin):
    # A record of one clean tone has no error at all, so its SNDR has no floor from
    # the window: the symmetric Hann window read 77.1 dB (2048, bin 3) and 80.5 dB (4096) here.
    tone = tone_bin * RATE / samples
    noise = 1e-8 * np.random.default_rng(3).standard_normal(samples)
    code = 0.7 * np.sin(2 * np.pi * tone_bin * np.arange(samples) / samples + 0.3) + noise
    assert spectrum.sndr(code, RATE, 250e3, tone, half_width=1) > 150


def test_hann_is_the_periodic_window():
    window = spectrum.hann(8)
    assert window[0] == 0 and window[4] == pytest.approx(1.0)
    assert window[1] == pytest.approx(window[7])
    with pytest.raises(ValueError):
        spectrum.hann(1)
