import numpy as np
import pytest

from budra import loop, pulse
from tools import pulse_limit

# a response that rises to -0.5 V, both nodes alike, from -0.05 and +0.05 V at the pulse
STEPS = np.array([0, -0.15, -0.2, -0.28, -0.35, -0.43, -0.5, -0.49, -0.47, -0.44, -0.4, -0.36, -0.32])
RESPONSE = np.column_stack([STEPS - 0.05, STEPS + 0.05])


def test_equal_responses_agree():
    assert pulse.error_pct(RESPONSE, RESPONSE) == 0.0


def test_known_answer():
    other = RESPONSE.copy()
    other[3, 1] += 0.01
    assert pulse.error_pct(RESPONSE, other) == pytest.approx(2.0)


def test_offset_at_the_pulse_is_taken_out():
    assert pulse.error_pct(RESPONSE, RESPONSE + 0.3) == pytest.approx(0.0, abs=1e-12)


def test_factor_of_two_is_caught():
    doubled = RESPONSE.copy()
    doubled[:, 0] = RESPONSE[0, 0] + 2 * (RESPONSE[:, 0] - RESPONSE[0, 0])
    assert pulse.error_pct(RESPONSE, doubled) == pytest.approx(100.0)
    assert pulse.error_pct(doubled, RESPONSE) == pytest.approx(50.0)


def test_sign_is_caught():
    assert pulse.error_pct(RESPONSE, RESPONSE[0] - (RESPONSE - RESPONSE[0])) == pytest.approx(200.0)


def test_worst_of_both_nodes_in_both_orders():
    first = RESPONSE.copy()
    first[2, 0] += 0.02
    first[9, 1] -= 0.04
    second = RESPONSE.copy()
    second[2, 1] += 0.04
    second[9, 0] -= 0.02
    assert pulse.error_pct(RESPONSE, first) == pytest.approx(8.0)
    assert pulse.error_pct(RESPONSE, second) == pytest.approx(8.0)
    assert pulse.error_pct(first, RESPONSE) == pytest.approx(100 * 0.04 / 0.5)


def test_peak():
    assert pulse.peak(RESPONSE) == pytest.approx(0.5)


@pytest.mark.parametrize("garbled", [
    RESPONSE[:, :1],
    RESPONSE[:12],
    RESPONSE.T,
    RESPONSE.ravel(),
    np.where(np.arange(26).reshape(13, 2) == 7, np.nan, RESPONSE),
    np.where(np.arange(26).reshape(13, 2) == 20, np.inf, RESPONSE),
    [["a", "b"]] * 13,
])
def test_garbled_input_fails_in_either_place(garbled):
    with pytest.raises(ValueError):
        pulse.error_pct(RESPONSE, garbled)
    with pytest.raises(ValueError):
        pulse.error_pct(garbled, RESPONSE)


def test_zero_response_fails():
    flat = np.full((13, 2), 0.05)
    with pytest.raises(ValueError):
        pulse.error_pct(flat, RESPONSE)


# SAMPLING AT THE FALLING CLOCK EDGE
PERIOD = 31.25e-9


def sampled_case():
    time = np.arange(1, 64000) * 5e-12
    # 100 ps edges, falling through 0.6 V at n T + 50 ps
    phase = time % PERIOD
    clock = np.interp(phase, [0, 100e-12, PERIOD / 2, PERIOD / 2 + 100e-12, PERIOD], [1.2, 0, 0, 1.2, 1.2])
    ramp = time / PERIOD            # one volt a period, so a sample shows its instant
    return time, clock, ramp


def test_samples_at_the_falling_crossing():
    time, clock, ramp = sampled_case()
    values = pulse.at_edges(time, clock, [ramp, -ramp], 0.6, [3 * PERIOD, 4 * PERIOD], PERIOD / 4)
    expected = np.array([3, 4]) + 50e-12 / PERIOD
    assert values[:, 0] == pytest.approx(expected, abs=1e-6)
    assert values[:, 1] == pytest.approx(-expected, abs=1e-6)


def test_rising_edge_is_not_taken():
    time, clock, ramp = sampled_case()
    with pytest.raises(ValueError):
        pulse.at_edges(time, clock, [ramp], 0.6, [3.5 * PERIOD], PERIOD / 4)
    # an inverted clock puts the falling crossings half a period away
    values = pulse.at_edges(time, 1.2 - clock, [ramp], 0.6, [3.5 * PERIOD], PERIOD / 4)
    assert values[0, 0] == pytest.approx(3.5 + 50e-12 / PERIOD, abs=1e-6)


def test_missing_edge_fails():
    time, clock, ramp = sampled_case()
    with pytest.raises(ValueError):
        pulse.at_edges(time, clock, [ramp], 0.6, [12 * PERIOD], PERIOD / 4)
    with pytest.raises(ValueError):
        pulse.at_edges(time, np.zeros_like(time), [ramp], 0.6, [3 * PERIOD], PERIOD / 4)


def test_garbled_waveform_fails():
    time, clock, ramp = sampled_case()
    with pytest.raises(ValueError):
        pulse.at_edges(time[::-1], clock, [ramp], 0.6, [3 * PERIOD], PERIOD / 4)
    with pytest.raises(ValueError):
        pulse.at_edges(time, clock, [ramp[:-1]], 0.6, [3 * PERIOD], PERIOD / 4)
    broken = ramp.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        pulse.at_edges(time, clock, [broken], 0.6, [3 * PERIOD], PERIOD / 4)


# LIMIT SEARCH

def test_one_db_size_of_a_factor():
    found = pulse_limit.one_db_size(lambda x: 3 * np.log2(x), pulse_limit.FACTORS, "factor")
    assert found[0] == pytest.approx(2 ** (1 / 3), rel=0.005)
    assert found[1] >= 1.0
    down = pulse_limit.one_db_size(lambda x: 3 * np.log2(1 / x), [1 / f for f in pulse_limit.FACTORS], "factor")
    assert down[0] == pytest.approx(2 ** (-1 / 3), rel=0.005)


def test_one_db_size_of_an_added_value():
    found = pulse_limit.one_db_size(lambda x: 80 * abs(x), (0.005, 0.01, 0.02, 0.04), "added")
    assert found[0] == pytest.approx(0.0125, rel=0.02)
    found = pulse_limit.one_db_size(lambda x: 80 * abs(x), (-0.005, -0.01, -0.02, -0.04), "added")
    assert found[0] == pytest.approx(-0.0125, rel=0.02)


def test_first_crossing_is_taken_where_the_cost_falls_again():
    def cost(x):
        return 1.5 if 1.4 < x < 1.6 else 0.2
    found = pulse_limit.one_db_size(cost, pulse_limit.FACTORS, "factor")
    assert 1.4 < found[0] <= 1.5


def test_no_crossing_gives_none():
    assert pulse_limit.one_db_size(lambda x: 0.5, pulse_limit.FACTORS, "factor") is None


def test_unstable_counts_as_a_crossing():
    found = pulse_limit.one_db_size(lambda x: np.inf if x > 2.5 else 0.0, pulse_limit.FACTORS, "factor")
    assert 2.5 < found[0] <= 3.0


def test_garbled_cost_fails():
    with pytest.raises(ValueError):
        pulse_limit.one_db_size(lambda x: np.nan, pulse_limit.FACTORS, "factor")
    with pytest.raises(ValueError):
        pulse_limit.one_db_size(lambda x: 0.0, pulse_limit.FACTORS, "ratio")


def test_mean_sqnr_is_the_mean_noise_power():
    assert pulse_limit.mean_sqnr([80.0, 80.0]) == pytest.approx(80.0)
    assert pulse_limit.mean_sqnr([80.0, 70.0]) == pytest.approx(72.596, abs=1e-3)
    assert pulse_limit.mean_sqnr([70.0, 80.0]) == pytest.approx(72.596, abs=1e-3)
    assert pulse_limit.mean_sqnr([80.0, -np.inf]) == -np.inf
    with pytest.raises(ValueError):
        pulse_limit.mean_sqnr([])
    with pytest.raises(ValueError):
        pulse_limit.mean_sqnr([80.0, np.nan])


def test_section_is_added_then_replaced():
    first = pulse_limit.BEGIN + "\nold\n" + pulse_limit.END
    text = pulse_limit.replace_section("# Loop\n\ntext\n", first)
    assert text.endswith(first + "\n") and text.startswith("# Loop\n\ntext\n\n")
    second = pulse_limit.BEGIN + "\nnew\n" + pulse_limit.END
    again = pulse_limit.replace_section(text, second)
    assert "old" not in again and again.count(pulse_limit.BEGIN) == 1 and "new" in again
    with pytest.raises(ValueError):
        pulse_limit.replace_section(text.replace(pulse_limit.END, ""), second)
    with pytest.raises(ValueError):
        pulse_limit.replace_section(pulse_limit.END + "\n" + pulse_limit.BEGIN, second)


def test_study_changes_move_the_pulse_response():
    reference = loop.pulse_pair(loop.CHOSEN, loop.Condition())
    for name, _, kind in loop.CHANGES:
        size = 2.0 if kind == "factor" else (2e-9 if name == "clock_to_dac" else 0.05)
        moved = loop.pulse_pair(*loop.changed(loop.CHOSEN, loop.Condition(), name, size))
        assert moved.shape == (13, 2)
        assert pulse.error_pct(reference, moved) > 0.1, name
    with pytest.raises(ValueError):
        loop.changed(loop.CHOSEN, loop.Condition(), "r2", 2.0)


def test_mean_spread_shrinks_with_more_records():
    random = np.random.default_rng(5)
    few = pulse_limit.mean_spread(80 + random.standard_normal(8))
    many = pulse_limit.mean_spread(80 + random.standard_normal(128))
    assert 0.2 < few < 0.6
    assert many < few / 2
    assert pulse_limit.mean_spread([80.0] * 10) == 0.0


# FORCED DECISIONS OF THE BENCH
def bench():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "pulse.py"
    spec = importlib.util.spec_from_file_location("pulse_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pwl_points(text):
    fields = text[text.index("(") + 1:text.index(")")].split()
    return [(float(t), v) for t, v in zip(fields[::2], fields[1::2])]


def test_forced_pulse_of_each_level():
    module = bench()
    start = (module.whole.RESET_CYCLES + module.PULSE_AT) * module.whole.PERIOD + module.FORCED_DELAY
    assert module.forced(1, "lo") == "dc {vdd}"
    points = pwl_points(module.forced(1, "hi"))
    assert [v for _, v in points] == ["0", "0", "{vdd}", "{vdd}", "0"]
    assert points[1][0] == pytest.approx(start)
    assert points[3][0] - points[1][0] == pytest.approx(module.whole.PERIOD)
    assert module.forced(-1, "hi") == "dc 0"
    points = pwl_points(module.forced(-1, "lo"))
    assert [v for _, v in points] == ["{vdd}", "{vdd}", "0", "0", "{vdd}"]
    assert points[1][0] == pytest.approx(start)
    with pytest.raises(ValueError):
        module.transistor_response(6, level=0)
