"""SNDR of a bitstream, Hann window, in-band bins."""

import numpy as np

SIGNAL_HALF_WIDTH = 3  # bins either side of the tone that a Hann window spreads it over


def hann(n):
    """Periodic Hann window of n points, the one whose DFT is three bins wide: a tone
    coherent with the record lands in its own bin and the two beside it and in no
    other. numpy's hanning is the symmetric window, whose period is a point short, and
    leaks such a tone into every bin, 78 dB below it two bins away in a record of
    2048 codes, which caps the SNDR of a pure tone at 77.1 dB there (bin 3) and at
    80.5 dB in 4096 codes (bin 4)."""
    if n != int(n) or n < 2:
        raise ValueError("a window has a whole number of points, 2 or more")
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(int(n)) / int(n))


def sndr(code, rate, bandwidth, frequency, half_width=SIGNAL_HALF_WIDTH):
    """SNDR in dB over the band. half_width is the count of bins either side of the
    tone that count as signal; a tone coherent with the record needs only 1."""
    if half_width != int(half_width) or half_width < 1:
        raise ValueError("the tone's half width is a whole number of bins, 1 or more")
    half_width = int(half_width)
    code = np.asarray(code, dtype=float)
    if code.ndim != 1 or code.size < 256:
        raise ValueError("need a record of at least 256 samples")
    if not np.all(np.isfinite(code)):
        raise ValueError("record holds a value that is not finite")
    n = code.size
    window = hann(n)
    power = np.abs(np.fft.rfft((code - code.mean()) * window)) ** 2
    tone = int(round(frequency * n / rate))
    edge = int(bandwidth * n / rate)
    if tone - half_width <= 1 or tone + half_width >= edge:
        raise ValueError("tone too close to DC or the band edge for this record")
    signal = power[tone - half_width:tone + half_width + 1].sum()
    # the bins outside the tone summed, not the band less the tone, which rounding
    # would swamp when the error is 150 dB below the tone
    noise = power[2:tone - half_width].sum() + power[tone + half_width + 1:edge + 1].sum()
    # A modulator whose input stays inside its dead zone holds one code, and
    # such a record carries no tone at all.
    if signal <= 0:
        return -np.inf
    if noise <= 0:
        raise ValueError("no noise in band; the record is not a modulator output")
    return 10 * np.log10(signal / noise)


def power_mean(values_db):
    """The SNDR (or SQNR) of the mean error power of several records, which a longer
    record would read; a record at minus infinity makes the whole so."""
    values = np.asarray(values_db, dtype=float)
    if values.ndim != 1 or values.size == 0 or np.any(np.isnan(values)):
        raise ValueError("need one or more figures in dB")
    if np.any(np.isneginf(values)):
        return -np.inf
    return float(-10 * np.log10(np.mean(10 ** (-values / 10))))


def with_noise(sndr_db, signal_rms, noise_rms):
    """SNDR with a noise estimate added as power: a transient of the transistors is
    silent, so the .noise estimate, referred to the input, joins its SNDR so."""
    values = (sndr_db, signal_rms, noise_rms)
    if not all(np.isfinite(value) for value in values) or signal_rms <= 0 or noise_rms < 0:
        raise ValueError("SNDR must be finite, the signal above zero and the noise zero or more")
    return -10 * np.log10(10 ** (-sndr_db / 10) + (noise_rms / signal_rms) ** 2)


def idle_tone(code, rate, bandwidth):
    """Largest in-band line of a record and its frequency, Hann window, in dBFS
    (a sine of code amplitude 1 is 0 dBFS). Bins 0 to 3 hold the mean's leakage
    and are left out. A record of one code has no line and reads minus infinity."""
    code = np.asarray(code, dtype=float)
    if code.ndim != 1 or code.size < 256:
        raise ValueError("need a record of at least 256 samples")
    if not np.all(np.isfinite(code)):
        raise ValueError("record holds a value that is not finite")
    n = code.size
    window = hann(n)
    amplitude = np.abs(np.fft.rfft((code - code.mean()) * window)) / (window.sum() / 2)
    edge = int(bandwidth * n / rate)
    if edge < 5:
        raise ValueError("record too short for a line in band")
    band = amplitude[4:edge + 1]
    strongest = int(np.argmax(band))
    if band[strongest] <= 0:
        return -np.inf, 0.0
    return 20 * np.log10(band[strongest]), (strongest + 4) * rate / n


def dynamic_range(levels_dbfs, sndr_db):
    """Full scale over the input level at which SNDR falls to 0 dB, in dB, from an
    amplitude sweep. The crossing is interpolated between the two levels about the
    highest point at or below 0 dB. Where that point is minus infinity (no tone in
    the code), SNDR is taken to fall 1 dB for each dB of level below the next
    point, and the crossing stays within the two levels."""
    levels = np.asarray(levels_dbfs, dtype=float)
    sndrs = np.asarray(sndr_db, dtype=float)
    if levels.ndim != 1 or levels.shape != sndrs.shape or levels.size < 2:
        raise ValueError("need matching level and SNDR lists of two points or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndrs) | (sndrs == -np.inf))):
        raise ValueError("sweep holds a value that is not finite")
    order = np.argsort(levels)
    levels, sndrs = levels[order], sndrs[order]
    if np.any(np.diff(levels) == 0):
        raise ValueError("sweep repeats a level")
    below = np.flatnonzero(sndrs <= 0)
    if below.size == 0:
        raise ValueError("no level of the sweep is low enough to bring SNDR to 0 dB")
    last = below[-1]
    if last == levels.size - 1:
        raise ValueError("SNDR is at or below 0 dB at the top of the sweep")
    low, high = levels[last], levels[last + 1]
    at_low, at_high = sndrs[last], sndrs[last + 1]
    if at_low == -np.inf:
        return -max(low, high - at_high)
    crossing = low + (0 - at_low) * (high - low) / (at_high - at_low)
    return -crossing
