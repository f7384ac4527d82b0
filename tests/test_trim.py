import csv
from pathlib import Path

import numpy as np
import pytest

from budra import trim

CASES = Path(__file__).parent / "cases"
RATIO = 20.0 / 52.0 * 32.0 / 20.0   # Req/Rin for Rin = 20 kOhm, RDAC = 32 kOhm


def readings(values):
    return [trim.Reading(code, None, value, False) for code, value in enumerate(values)]


def test_gmr1_from_gain_known_answer():
    assert trim.gmr1_from_gain(RATIO / 0.01, RATIO) == pytest.approx(0.99)
    assert trim.gmr1_from_gain(RATIO / 0.02, RATIO) == pytest.approx(0.98)
    assert trim.gmr1_from_gain(RATIO, RATIO) == pytest.approx(0.0)


def test_gmr1_from_admittance_known_answer():
    assert trim.gmr1_from_admittance(0.01 / 12.3e3, 12.3e3) == pytest.approx(0.99)
    assert trim.gmr1_from_admittance(-0.02 / 12.3e3, 12.3e3) == pytest.approx(1.02)


@pytest.mark.parametrize("gain", [-40.0, 0.0, None, float("inf"), float("nan")])
def test_negative_railed_or_missing_gain_counts_above_one(gain):
    reading = trim.read(3, gain, RATIO)
    assert reading.above_one
    assert reading.gmr1 is None


def test_picks_highest_code_at_or_below_target():
    values = [0.85 + 0.01 * code for code in range(32)]
    assert trim.pick(readings(values)).code == 14
    values[14] = 0.9901
    assert trim.pick(readings(values)).code == 13


def test_walk_stops_at_first_code_above_one():
    # past 1 a DC solution can land on a railed branch and read low; those codes must not win
    values = [0.90, 0.93, 0.96, 0.985, 0.995, 0.80, 0.85, 0.97]
    assert trim.pick(readings(values)).code == 3
    marked = readings([0.90, 0.93, 0.96, 0.985, 0.0, 0.85, 0.97])
    marked[4] = trim.Reading(4, -50.0, None, True)
    assert trim.pick(marked).code == 3


def test_order_of_readings_does_not_matter():
    values = [0.90, 0.93, 0.96, 0.985, 0.995]
    assert trim.pick(list(reversed(readings(values)))).code == 3


def test_fails_when_no_code_qualifies():
    with pytest.raises(trim.TrimError, match="no code"):
        trim.pick(readings([0.995, 1.01, 1.02]))
    above = [trim.Reading(code, -3.0, None, True) for code in range(32)]
    with pytest.raises(trim.TrimError):
        trim.pick(above)


def test_fails_on_implausibly_low_reading():
    # a step that hardly moves v1 (C1 still shorted, or no step) reads far below the trim range
    with pytest.raises(trim.TrimError, match="too low"):
        trim.pick(readings([-30.0 + code for code in range(32)]))


def test_fails_when_readings_do_not_rise():
    with pytest.raises(trim.TrimError, match="does not rise"):
        trim.pick(readings([0.90, 0.95, 0.94, 0.96]))


def test_fails_on_missing_code_or_empty_input():
    with pytest.raises(trim.TrimError):
        trim.pick([])
    values = readings([0.90, 0.92, 0.94])
    del values[1]
    with pytest.raises(trim.TrimError, match="skip"):
        trim.pick(values)


def test_gain_that_is_not_a_number_fails():
    with pytest.raises(ValueError):
        trim.gmr1_from_gain(float("nan"), RATIO)
    with pytest.raises(ValueError):
        trim.gmr1_from_admittance(float("nan"), 12.3e3)


def test_readings_taken_from_a_typical_corner_run():
    # gains read by the trim bench at tt; past code 13 the DC solution leaves the
    # unstable equilibrium and reads positive, falling gains
    with open(CASES / "trim_readings_tt.csv") as handle:
        rows = list(csv.DictReader(handle))
    taken = [trim.read(int(row["code"]), float(row["gain"]), 32.0 / 52.0) for row in rows]
    assert trim.pick(taken).code == 11


def staircases():
    with open(CASES / "trim_staircases_ff_room.csv") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    points = {}
    for row in rows:
        points.setdefault(int(row["code"]), []).append((float(row["input"]), float(row["v1"])))
    return points


def cubic_staircase(excess, compression, null, start, branch, steps=28, step=40e-6):
    """v1 of a PFA node whose Gm*R1 is 1 + excess at balance and falls as
    compression * v1**2, along a rising staircase of inputs. Each point takes the
    settled value nearest the one below, as a DC sweep does; the first takes the
    lowest, middle or highest of its values (branch 0, 1 or 2)."""
    points, previous = [], None
    for index in range(steps):
        x = start + index * step
        # RATIO * (x - null) = (1 - Gm*R1(v1)) * v1
        roots = np.roots([compression, 0.0, -excess, -RATIO * (x - null)])
        real = sorted(root.real for root in roots if abs(root.imag) < 1e-12 * max(1.0, abs(root.real)))
        if previous is None:
            value = real[min(branch, len(real) - 1)]
        else:
            value = min(real, key=lambda root: abs(root - previous))
        points.append((x, value))
        previous = value
    return points


def test_null_bracket_known_answer():
    points = [(x / 1000, 50 * (x / 1000 - 0.0012)) for x in range(-5, 6)]
    assert trim.null_bracket(points) == pytest.approx((0.001, 0.002))
    # a falling output has no rising null
    assert trim.null_bracket([(x, -y) for x, y in points]) is None


def test_null_bracket_railed_sweep_gives_none():
    assert trim.null_bracket([(x, 0.4) for x in range(10)]) is None


@pytest.mark.parametrize("bad", [[], [(0.0, 1.0)], [(0.0, 1.0), (0.0, -1.0)], [(0.0, float("nan")), (1.0, 1.0)],
                                 [(1.0, -1.0), (0.0, 1.0)]])
def test_sweeps_reject_garbled_input(bad):
    with pytest.raises(ValueError):
        trim.null_bracket(bad)
    with pytest.raises(ValueError):
        trim.gain_across_null(bad)


def test_gain_across_null_known_answer():
    for gain in (8.0, 61.5, 16.0):
        points = [(-4e-5 + index * 4e-5, gain * (-4e-5 + index * 4e-5 - 1.3e-5)) for index in range(5)]
        assert trim.gain_across_null(points) == pytest.approx(gain)


def test_gain_across_null_falling_or_flat_output_gives_none():
    points = [(index * 4e-5, 30.0 * (2e-5 - index * 4e-5)) for index in range(5)]
    assert trim.gain_across_null(points) is None
    assert trim.gain_across_null([(index * 4e-5, 0.02) for index in range(5)]) is None
    # one step down anywhere, even beside a good crossing
    rising = [(index * 4e-5, 30.0 * (index * 4e-5 - 6e-5)) for index in range(5)]
    rising[4] = (rising[4][0], rising[2][1])
    assert trim.gain_across_null(rising) is None


@pytest.mark.parametrize("gmr1", [0.90, 0.95, 0.98, 0.99, 0.995])
def test_staircase_below_one_reads_its_gmr1(gmr1):
    points = cubic_staircase(gmr1 - 1.0, 10.0, null=3.7e-6, start=-5e-4, branch=0)
    reading = trim.read(5, trim.gain_across_null(points), RATIO)
    assert not reading.above_one
    assert reading.gmr1 == pytest.approx(gmr1, abs=3e-4)


@pytest.mark.parametrize("compression", [5.0, 20.0, 80.0])
@pytest.mark.parametrize("branch", [0, 1, 2])
def test_latched_code_never_reads_at_or_below_target(compression, branch):
    # every excess from a hair above 1 to a whole trim step, wherever the null falls
    for excess in np.geomspace(1e-7, 0.03, 25):
        for null in np.linspace(-3e-4, 3e-4, 13):
            points = cubic_staircase(excess, compression, null, start=-5.6e-4, branch=branch)
            reading = trim.read(6, trim.gain_across_null(points), RATIO)
            assert reading.above_one or reading.gmr1 > trim.TARGET, (excess, null)


def test_latched_code_taken_from_a_fast_corner_run():
    # code 5 lies below 1 and codes 6 and 7 above it, in the trim bench at ff, 27 C and 1.2 V
    points = staircases()
    taken = [trim.read(code, trim.gain_across_null(points[code]), RATIO) for code in (5, 6, 7)]
    assert taken[0].gmr1 == pytest.approx(0.9899, abs=2e-4)
    assert taken[1].gmr1 > 0.999
    assert taken[2].above_one
    earlier = readings([0.9219, 0.9370, 0.9513, 0.9649, 0.9776])
    assert trim.pick(earlier + taken).code == 5

