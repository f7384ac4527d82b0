"""The loop's pulse response at the adder nodes: its sampling and the measure that
compares two responses."""

import numpy as np


def _response(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] != 2:
        raise ValueError(f"{name}: need rows of the upper and lower node, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: holds a value that is not finite")
    return values - values[0]


def error_pct(transistor, model):
    """Worst difference of two pulse responses over the decisions after the
    pulse and both nodes, each taken from its own value at the pulse's decision,
    in % of the transistor response's largest value."""
    reference = _response(transistor, "transistor")
    other = _response(model, "model")
    if reference.shape != other.shape:
        raise ValueError(f"responses differ in shape: {reference.shape} and {other.shape}")
    peak = np.max(np.abs(reference))
    if peak == 0:
        raise ValueError("the transistor response is zero")
    return 100 * float(np.max(np.abs(other - reference)) / peak)


def peak(response):
    """Largest value of a response taken from its value at the pulse's decision."""
    return float(np.max(np.abs(_response(response, "response"))))


# SAMPLING
def falling_crossings(time, wave, level):
    """Times at which a waveform falls through a level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and waveform must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    above = wave > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    span = wave[index + 1] - wave[index]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / span


def at_edges(time, clock, nodes, level, expected, window):
    """Each node's value at the clock's falling crossing nearest each expected
    instant. Every expected instant must have exactly one crossing within
    window of it. Returns an array of one row an instant, one column a node."""
    edges = falling_crossings(time, clock, level)
    found = []
    for instant in expected:
        near = edges[np.abs(edges - instant) <= window]
        if near.size != 1:
            raise ValueError(f"{near.size} falling clock edges within {window:.3g} s of {instant:.6g} s")
        found.append(near[0])
    columns = []
    for wave in nodes:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != np.shape(time) or not np.all(np.isfinite(wave)):
            raise ValueError("a node's waveform does not match the time axis or is not finite")
        columns.append(np.interp(found, time, wave))
    return np.column_stack(columns)
