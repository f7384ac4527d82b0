from dataclasses import replace

import numpy as np
import pytest

from budra import loop

SAMPLES = 12
TOLERANCE = 0.15    # of the largest target sample in the first SAMPLES


@pytest.fixture(scope="module")
def ntf():
    return loop.target_ntf(loop.H_INF)


def mismatch(design, ntf, rc=1.0):
    target = loop.target_response(ntf, SAMPLES, design.unit)
    response = loop.pulse_response(design, loop.fit_condition(rc=rc), SAMPLES)
    return np.max(np.abs(response - target)) / np.max(np.abs(target))


def test_target_has_its_zeros_in_band(ntf):
    zeros, poles, _ = ntf
    assert np.allclose(np.abs(zeros), 1.0)
    frequency = abs(np.angle(zeros[0])) / (2 * np.pi * loop.PERIOD)
    assert 100e3 < frequency < 200e3
    assert np.all(np.abs(poles) < 1)


def test_target_response_known_answer():
    # NTF = (1 - z^-1)^2 gives L1 = -2 z^-1 + z^-2 / (1 - z^-1)^2: -2, -3, -4, ...
    ntf = (np.array([1.0, 1.0]), np.array([0.0, 0.0]), 1)
    response = loop.target_response(ntf, 5) / (2 * loop.UNIT)
    assert response == pytest.approx([0, -2, -3, -4, -5])


def test_drawn_loop_matches_target_at_nominal_rc(ntf):
    assert mismatch(loop.CHOSEN, ntf) < TOLERANCE


def test_drawn_loop_matches_target_closely_at_the_fit_point(ntf):
    assert mismatch(loop.CHOSEN, ntf, rc=loop.CENTER_RC) < 0.05


@pytest.mark.parametrize("change", [
    dict(c2=2.0), dict(c2=0.5), dict(cz=2.0), dict(cz=-1.0), dict(direct_weight=-1.0), dict(r2=2.0),
])
def test_factor_of_two_or_sign_is_caught(ntf, change):
    values = {name: getattr(loop.CHOSEN, name) * factor for name, factor in change.items()}
    wrong = replace(loop.CHOSEN, **values)
    assert mismatch(wrong, ntf) > TOLERANCE


def test_dc_input_gives_its_mean_code():
    for dc in (0.25, -0.5):
        code = loop.simulate(loop.CHOSEN, loop.Condition(), 0.0, 0.0, 4096, dc=dc)[0]
        assert code[512:].mean() == pytest.approx(dc, abs=0.01)


def test_time_step_loop_shapes_noise():
    from budra.spectrum import sndr
    code, tone, _, _ = loop.simulate(loop.CHOSEN, loop.Condition(), -3.0, 31e3, 2 ** 13)
    assert sndr(code, 1 / loop.PERIOD, loop.BANDWIDTH, tone) > 70


def test_adder_settles_faster_at_low_rc():
    fast = loop.adder_response(loop.CHOSEN, loop.Condition(rc=0.8))
    slow = loop.adder_response(loop.CHOSEN, loop.Condition(rc=1.2))
    assert fast[0] < slow[0]
    assert fast[1] > slow[1]
    assert 0.5 < slow[1] <= 1.0
