"""sinc3 decimation filter and the figures taken from its output."""

import numpy as np

RATIO = 64


def sinc3(code, ratio=RATIO):
    """sinc3 output at every input sample (not yet decimated), unity DC gain.
    The first 3*(ratio - 1) samples are the filter's fill and are dropped."""
    code = np.asarray(code, dtype=float)
    if code.ndim != 1 or code.size < 3 * ratio:
        raise ValueError(f"need at least {3 * ratio} samples")
    if not np.all(np.isfinite(code)):
        raise ValueError("input holds a value that is not finite")
    box = np.ones(ratio) / ratio
    out = np.convolve(np.convolve(np.convolve(code, box), box), box)
    fill = 3 * (ratio - 1)
    return out[fill:code.size]


def delay(ratio=RATIO):
    """Group delay of sinc3 in input samples."""
    return 1.5 * (ratio - 1)


def settled_mean(code, ratio=RATIO):
    """sinc3-weighted mean of the last 3*ratio codes."""
    code = np.asarray(code, dtype=float)
    if code.size < 3 * ratio:
        raise ValueError(f"need at least {3 * ratio} samples")
    box = np.ones(ratio)
    weights = np.convolve(np.convolve(box, box), box)
    weights /= weights.sum()
    return float(np.dot(code[-weights.size:], weights))


def settling_index(code, target, tolerance, hold, ratio=RATIO):
    """First code index from which the sinc3 output stays within tolerance of
    target to the end of the record, with at least hold outputs after it. Raises
    if the output never settles that way within the record."""
    if hold < 1:
        raise ValueError("hold must be at least one output")
    filtered = sinc3(code, ratio)
    if filtered.size < hold:
        raise ValueError(f"the record gives {filtered.size} sinc3 outputs, fewer than the {hold} that must hold")
    outside = np.flatnonzero(np.abs(filtered - target) > tolerance)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if filtered.size - first < hold:
        raise ValueError(f"sinc3 output not settled within {tolerance} of {target} "
                         f"for the last {hold} outputs of the record")
    return first + 3 * (ratio - 1)


def sine_fit(signal, frequency, rate):
    """Least-squares amplitude, phase and offset of a sine of known frequency."""
    signal = np.asarray(signal, dtype=float)
    if signal.size < 4:
        raise ValueError("too few samples for a sine fit")
    t = np.arange(signal.size) / rate
    basis = np.column_stack([np.sin(2 * np.pi * frequency * t),
                             np.cos(2 * np.pi * frequency * t),
                             np.ones_like(t)])
    (a, b, c), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return float(np.hypot(a, b)), float(np.arctan2(b, a)), float(c)
