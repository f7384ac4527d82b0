"""Production trim of the PFA integrator's Gm*R1."""

import math
from dataclasses import dataclass

TARGET = 0.99
CODES = range(32)
# A reading below this is no Gm*R1 that the trim range can give, so the setup is wrong.
PLAUSIBLE_FLOOR = 0.5


class TrimError(RuntimeError):
    pass


@dataclass
class Reading:
    code: int
    gain: float | None  # settled differential gain, v1 over vin; None if railed, latched or not converged
    gmr1: float | None = None
    above_one: bool = False


def gmr1_from_gain(gain, ratio):
    """Gm*R1 from the settled gain (Req/Rin)/(1 - Gm*R1); ratio is Req/Rin."""
    if gain is None or not math.isfinite(gain) or gain <= 0:
        raise ValueError("a gain that is not positive and finite gives no Gm*R1 below 1")
    return 1.0 - ratio / gain


def gmr1_from_admittance(conductance, req):
    """Gm*R1 from the node's differential conductance with v1 forced: G = (1 - Gm*R1)/Req."""
    if not math.isfinite(conductance):
        raise ValueError("conductance is not finite")
    return 1.0 - conductance * req


def _checked(points):
    points = [(float(x), float(y)) for x, y in points]
    if len(points) < 2:
        raise ValueError("a sweep needs at least two points")
    if any(not (math.isfinite(x) and math.isfinite(y)) for x, y in points):
        raise ValueError("sweep holds a value that is not finite")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("sweep inputs must rise")
    return points


def null_bracket(points):
    """The two inputs of a rising DC sweep between which the output first rises
    through zero; None if it never does (railed or latched)."""
    points = _checked(points)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 < 0 <= y1:
            return x0, x1
    return None


def gain_across_null(points):
    """Settled gain from a rising staircase of small input steps through the null:
    the output's step across zero over the input's step. None where the output
    falls at any step or never rises through zero.

    Below Gm*R1 = 1 the output has one settled value at each input and rises with
    it. Above 1 the first integrator latches: v1 sits on one of two branches, each
    with a low incremental gain, and jumps between them at the null. A step across
    the jump reads a gain far above that of any code below 1, and an output that
    falls shows the unstable middle branch, so neither reads as a usable code."""
    points = _checked(points)
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y1 < y0:
            return None
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 < 0 <= y1:
            return (y1 - y0) / (x1 - x0)
    return None


def read(code, gain, ratio):
    """Turn one settled-gain measurement into a reading, counting a railed,
    latched, negative or missing gain as above 1."""
    if gain is None or not math.isfinite(gain) or gain <= 0:
        return Reading(code, gain, None, True)
    return Reading(code, gain, gmr1_from_gain(gain, ratio), False)


def pick(readings, target=TARGET):
    """Highest code at or below target, walking up from code 0.

    Readings must rise with the code up to the choice. The walk stops at the
    first code above target (or above 1), because Gm*R1 rises with the code and
    a lower reading past that point is a misread, not a usable code."""
    ordered = sorted(readings, key=lambda r: r.code)
    if not ordered:
        raise TrimError("no readings")
    if [r.code for r in ordered] != list(range(ordered[0].code, ordered[0].code + len(ordered))):
        raise TrimError("readings skip a code")
    chosen = None
    previous = None
    for reading in ordered:
        if reading.above_one or reading.gmr1 > target:
            break
        if reading.gmr1 < PLAUSIBLE_FLOOR:
            raise TrimError(f"code {reading.code} reads Gm*R1 = {reading.gmr1:.3f}, "
                            "too low to be real; check test mode, reset and the input step")
        if previous is not None and reading.gmr1 <= previous.gmr1:
            raise TrimError(f"Gm*R1 does not rise from code {previous.code} to {reading.code}")
        chosen = reading
        previous = reading
    if chosen is None:
        raise TrimError(f"no code reads Gm*R1 at or below {target}")
    return chosen
