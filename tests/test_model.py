import subprocess

import numpy as np
import pytest

from budra import loop, model


# SETTINGS FILES
def test_settings_round_trip(tmp_path):
    path = tmp_path / "typical.settings"
    model.write_settings(path, model.nominal(), "test case")
    assert model.read_settings(path) == pytest.approx(model.nominal(), rel=1e-5)


@pytest.mark.parametrize("text", [
    "rin 20000\n",                      # no '='
    "rin = twenty\n",                   # not a number
    "rin = nan\n",
])
def test_garbled_settings_fail(tmp_path, text):
    path = tmp_path / "bad.settings"
    lines = [f"{name} = {value}" for name, value in model.nominal().items() if name != "rin"]
    path.write_text(text + "\n".join(lines) + "\n")
    with pytest.raises((model.ModelError, ValueError)):
        model.read_settings(path)


def test_missing_and_unknown_settings_fail():
    settings = model.nominal()
    del settings["int2_gbw"]
    with pytest.raises(model.ModelError, match="int2_gbw"):
        model.check(settings)
    with pytest.raises(model.ModelError, match="gain"):
        model.check({**model.nominal(), "gain": 1.0})


# KNOWN ANSWERS FROM THE MODEL
def test_dc_input_gives_its_mean_code(tmp_path):
    code, _, _ = model.run(model.nominal(), tmp_path, frequency=0.0, dc=0.25, samples=4096)
    assert np.mean(code) == pytest.approx(0.25, abs=0.01)
    code, _, _ = model.run(model.nominal(), tmp_path, frequency=0.0, dc=-0.25, samples=4096)
    assert np.mean(code) == pytest.approx(-0.25, abs=0.01)


def test_model_matches_the_loop_study(tmp_path):
    condition = loop.Condition(gmr1=0.99, gain_db=60.0, gbw=150e6)
    study, _, _ = loop.sqnr(loop.CHOSEN, condition)
    sndr, _, _ = model.sndr(model.nominal(), tmp_path)
    assert sndr == pytest.approx(study, abs=1.5)


def test_missing_setting_stops_the_model(tmp_path):
    settings = model.nominal()
    command = [str(model.BINARY)] + [f"+{key}={value}" for key, value in settings.items() if key != "c2"]
    done = subprocess.run(command + ["+amplitude=0", "+frequency=0", "+dc=0", "+settle=0", "+samples=10",
                                     "+seed=1", f"+codes={tmp_path / 'x.codes'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "c2" in done.stdout + done.stderr


# COMPARATOR OFFSET
def trip_point(settings, folder, high=0.005, steps=14):
    """Lowest DC input, in FS, at which a +1 appears in the code, by bisection."""
    low = 0.0
    for _ in range(steps):
        middle = (low + high) / 2
        code, _, _ = model.run(settings, folder, frequency=0.0, dc=middle, samples=500, settle=0)
        if (code > 0).any():
            high = middle
        else:
            low = middle
    return (low + high) / 2


def test_offset_is_the_trip_point(tmp_path):
    # Below the trip point the loop settles with code 0 and the upper node at
    # a fixed fraction of the threshold, so the offset moves the trip point in
    # proportion to threshold + offset.
    settings = model.nominal()
    threshold = settings["adder_threshold"]
    centre = trip_point(settings, tmp_path)
    raised = trip_point({**settings, "offset_hi": 0.01}, tmp_path)
    lowered = trip_point({**settings, "offset_hi": -0.01}, tmp_path)
    assert raised / centre == pytest.approx((threshold + 0.01) / threshold, rel=0.02)
    assert lowered / centre == pytest.approx((threshold - 0.01) / threshold, rel=0.02)
