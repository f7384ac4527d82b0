import subprocess

import numpy as np
import pytest

from budra import loop, model


def nominal():
    """The loop study's drawn values at nominal RC, a linear PFA and no mismatch."""
    design = loop.CHOSEN
    rdac = loop.RDAC
    settings = dict(rin=loop.SOURCE + loop.R1, c1=loop.C1, cz=design.cz, r2=design.r2, rg=design.rg,
                    rg_load=design.rg_load, r_damp=1e12, c_damp=1e-18, v1_wire=design.v1_wire,
                    req=1 / (1 / (loop.SOURCE + loop.R1) + 1 / rdac), c2=design.c2, c_sum=design.sum_cap,
                    int2_gain_db=60.0, int2_gbw=150e6, adder_v2_weight=design.v2_weight,
                    adder_direct_weight=design.direct_weight, adder_threshold=design.threshold,
                    adder_clock_to_code=1e-9, adder_direct_settled=0.99, adder_tau=1.5e-9,
                    dac_swing=loop.DAC_SWING, dac_minus=loop.DAC_SWING / rdac, dac_zero=0.0,
                    dac_plus=-loop.DAC_SWING / rdac, clock_to_dac=1e-9, offset_hi=0.0, offset_lo=0.0,
                    noise_vrms=0.0, noise_band=250e3)
    for name in ("gmr1", "gmr1_50mv", "gmr1_100mv", "gmr1_200mv", "gmr1_300mv"):
        settings[name] = 0.99
    return settings


# SETTINGS FILES
def test_settings_round_trip(tmp_path):
    path = tmp_path / "typical.settings"
    model.write_settings(path, nominal(), "test case")
    assert model.read_settings(path) == pytest.approx(nominal(), rel=1e-5)


@pytest.mark.parametrize("text", [
    "rin 20000\n",                      # no '='
    "rin = twenty\n",                   # not a number
    "rin = nan\n",
])
def test_garbled_settings_fail(tmp_path, text):
    path = tmp_path / "bad.settings"
    lines = [f"{name} = {value}" for name, value in nominal().items() if name != "rin"]
    path.write_text(text + "\n".join(lines) + "\n")
    with pytest.raises((model.ModelError, ValueError)):
        model.read_settings(path)


def test_missing_and_unknown_settings_fail():
    settings = nominal()
    del settings["int2_gbw"]
    with pytest.raises(model.ModelError, match="int2_gbw"):
        model.check(settings)
    with pytest.raises(model.ModelError, match="gain"):
        model.check({**nominal(), "gain": 1.0})


# KNOWN ANSWERS FROM THE MODEL
def test_dc_input_gives_its_mean_code(tmp_path):
    code, _, _ = model.run(nominal(), tmp_path, frequency=0.0, dc=0.25, samples=4096)
    assert np.mean(code) == pytest.approx(0.25, abs=0.01)
    code, _, _ = model.run(nominal(), tmp_path, frequency=0.0, dc=-0.25, samples=4096)
    assert np.mean(code) == pytest.approx(-0.25, abs=0.01)


def test_model_matches_the_loop_study(tmp_path):
    condition = loop.Condition(gmr1=0.99, gain_db=60.0, gbw=150e6)
    study, _, _ = loop.sqnr(loop.CHOSEN, condition)
    sndr, _, _ = model.sndr(nominal(), tmp_path)
    assert sndr == pytest.approx(study, abs=1.5)


def test_missing_setting_stops_the_model(tmp_path):
    settings = nominal()
    command = [str(model.BINARY)] + [f"+{key}={value}" for key, value in settings.items() if key != "c2"]
    done = subprocess.run(command + ["+amplitude=0", "+frequency=0", "+dc=0", "+settle=0", "+samples=10",
                                     "+seed=1", f"+codes={tmp_path / 'x.codes'}"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "c2" in done.stdout + done.stderr
