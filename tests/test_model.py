import subprocess
from pathlib import Path

import numpy as np
import pytest

from budra import harmonics, loop, model, spectrum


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


# one record's SQNR moves by about a dB from tone to tone, so the comparisons
# take the mean over three tones
TONES = (25e3, 31e3, 37e3)


def mean_sndr(settings, folder, name):
    return np.mean([model.sndr(settings, folder, frequency=tone, name=f"{name}_{int(tone)}")[0] for tone in TONES])


def test_model_matches_the_loop_study(tmp_path):
    condition = loop.Condition(gmr1=0.99, gain_db=60.0, gbw=150e6)
    study = np.mean([loop.sqnr(loop.CHOSEN, condition, frequency=tone)[0] for tone in TONES])
    assert mean_sndr(model.nominal(), tmp_path, "nominal") == pytest.approx(study, abs=1.5)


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


# CLOCK TO DAC
def switch_instants(settings, folder, after=10):
    """Delay from each rising clock edge that changes the DAC current to the
    instant at which a step from the old to the new level would carry the same
    charge over the next `after` substeps."""
    model.run(settings, folder, amplitude_dbfs=-6.0, frequency=100e3, samples=100, settle=0, name="switch",
              trace=True)
    trace = np.loadtxt(folder / "switch.trace")
    clock = trace[:, model.TRACE_COLUMNS.index("clk")]
    current = trace[:, model.TRACE_COLUMNS.index("dac_current")]
    rises = np.flatnonzero((clock[1:] == 1) & (clock[:-1] == 0)) + 1
    step = loop.PERIOD / (rises[2] - rises[1])
    instants = []
    for start in rises[20:-1]:
        old, new = current[start - 1], current[start + after]
        if abs(new - old) < 1e-6:
            continue
        charge = current[start:start + after].sum() * step
        instants.append((new * after * step - charge) / (new - old))
    return np.array(instants)


@pytest.mark.parametrize("delay", [0.0, 0.2e-9, 0.5e-9, 0.8e-9, 1.1e-9])
def test_dac_switches_at_its_delay(tmp_path, delay):
    instants = switch_instants({**model.nominal(), "clock_to_dac": delay}, tmp_path)
    assert instants.size > 20
    assert instants == pytest.approx(delay, abs=1e-12)


def test_clock_to_dac_reaches_the_loop(tmp_path):
    tone = loop.coherent(31e3, 2 ** 15)
    early, _, _ = model.run({**model.nominal(), "clock_to_dac": 0.2e-9}, tmp_path, frequency=tone)
    late, _, _ = model.run({**model.nominal(), "clock_to_dac": 0.5e-9}, tmp_path, frequency=tone)
    assert np.mean(early != late) > 0.01
    assert spectrum.sndr(early, 1 / loop.PERIOD, loop.BANDWIDTH, tone) != pytest.approx(
        spectrum.sndr(late, 1 / loop.PERIOD, loop.BANDWIDTH, tone), abs=0.01)


# V1 CAPACITANCE
BAND = np.geomspace(0.25e6, 5e6, 27)


def lone_capacitors(c1):
    """Settings that leave C1 and the fitted capacitance alone on v1."""
    return {**model.nominal(), "c1": c1, "cz": 0.0, "r2": 1e18, "rg": 1e18, "rg_load": 1e18, "r_damp": 1e12,
            "c_damp": 1e-30, "gmr1": 1.0, "c_v1_parasitic": 0.0}


def test_v1_capacitance_from_a_known_reading():
    # 6.5 pF read across v1p and v1n against 6 pF of C1: 0.5 pF across is 1 pF on each side
    reading = 2 * np.pi * BAND * 6.5e-12
    capacitance, error = model.fit_v1_parasitic(lone_capacitors(6e-12), BAND, reading)
    assert capacitance == pytest.approx(1e-12, rel=1e-6)
    assert np.max(np.abs(error)) < 1e-6


def test_v1_capacitance_with_the_whole_node():
    settings = {**model.nominal(), "c_v1_parasitic": 0.7e-12}
    reading = model.v1_admittance(settings, BAND).imag / 2
    capacitance, error = model.fit_v1_parasitic(settings, BAND, reading)
    assert capacitance == pytest.approx(0.7e-12, rel=1e-6)
    assert np.max(np.abs(error)) < 1e-9


def test_v1_admittance_of_its_elements():
    # C1 and the damping network alone, then R2 into an ideal virtual ground
    settings = lone_capacitors(6e-12)
    assert model.v1_admittance(settings, 1e6) == pytest.approx(2j * np.pi * 1e6 * 12e-12, rel=1e-9)
    settings.update(r_damp=20e3, c_damp=1.6e-12)
    damping = 2 / (20e3 + 1 / (2j * np.pi * 1e6 * 1.6e-12))
    assert model.v1_admittance(settings, 1e6) == pytest.approx(2j * np.pi * 1e6 * 12e-12 + damping, rel=1e-9)
    settings = {**lone_capacitors(6e-12), "r2": 250e3, "int2_gain_db": 200.0, "int2_gbw": 1e15}
    assert model.v1_admittance(settings, 1e6) == pytest.approx(2j * np.pi * 1e6 * 12e-12 + 1 / 250e3, rel=1e-6)


@pytest.mark.parametrize("frequency, reading", [
    (BAND, np.full(BAND.size, np.nan)),                 # unread
    (BAND, 2 * np.pi * BAND[:-1] * 6.5e-12),            # short
    (BAND, -2 * np.pi * BAND * 6.5e-12),                # inductive
    (BAND[:2], 2 * np.pi * BAND[:2] * 6.5e-12),         # too few points
])
def test_garbled_admittance_fails(frequency, reading):
    with pytest.raises(model.ModelError):
        model.fit_v1_parasitic(lone_capacitors(6e-12), frequency, reading)


# INPUT NOISE
def in_band_noise(code):
    """Noise power of a code record over the SNDR's bins, in V^2 differential at the input."""
    samples = code.size
    window = spectrum.hann(samples)
    power = np.abs(np.fft.rfft((code - code.mean()) * window)) ** 2
    edge = int(loop.BANDWIDTH * samples / (1 / loop.PERIOD))
    return 2 * power[2:edge + 1].sum() / (samples * np.sum(window ** 2)) * loop.FULL_SCALE ** 2


def test_sndr_band_is_the_bins_of_the_sndr():
    low, high = model.sndr_band()
    assert low == pytest.approx(1.5 * 32e6 / 2 ** 15)
    assert high == pytest.approx(256.5 * 32e6 / 2 ** 15)


def test_noise_in_band_is_its_setting(tmp_path):
    # 2 mVrms in band buries the idle loop's quantization noise. Sixteen
    # records of 255 bins leave a spread of about 0.05 dB on the mean.
    low, high = model.sndr_band()
    settings = {**model.nominal(), "noise_vrms": 2e-3, "noise_band": high - low}
    powers = [in_band_noise(model.run(settings, tmp_path, frequency=0.0, seed=seed)[0]) for seed in range(1, 17)]
    assert 10 * np.log10(np.mean(powers) / 2e-3 ** 2) == pytest.approx(0.0, abs=0.3)


def test_v1_admittance_is_that_of_the_model(tmp_path):
    # The open loop at code 0 with a sine at the input: the current vin/Rin into
    # v1 over v1 is the node's admittance, since G holds Rin's conductance.
    settings = {**model.nominal(), "c_v1_parasitic": 0.5e-12, "r_damp": 20e3, "c_damp": 1.6e-12}
    step = loop.PERIOD / 100
    for frequency in (0.25e6, 1e6, 4e6):
        arguments = {**settings, "amplitude": 0.01, "frequency": frequency, "dc": 0.0, "settle": 0, "samples": 3000,
                     "seed": 1, "pulse_at": 10 ** 6, "pulse": 0}
        model.execute(arguments, {"nodes": tmp_path / "open.nodes"}, tmp_path, "open", trace=True)
        trace = np.loadtxt(tmp_path / "open.trace")
        period = int(round(1 / (frequency * step)))
        last = trace[-(trace.shape[0] // period - 1) * period:]
        phasor = np.exp(-2j * np.pi * frequency * step * last[:, 0])
        vin, v1 = (np.mean(last[:, model.TRACE_COLUMNS.index(name)] * phasor) for name in ("vin", "v1"))
        measured = vin / settings["rin"] / v1
        assert abs(measured / model.v1_admittance(settings, frequency) - 1) < 0.01


# OPEN-LOOP PULSE
@pytest.fixture(scope="session")
def twice_the_substeps():
    root = Path(__file__).resolve().parent.parent
    folder = root / "build" / "model" / "substeps_200"
    done = subprocess.run(["make", "-s", "model", f"MODEL_DIR={folder.relative_to(root)}", "MODEL_SUBSTEPS=200"],
                          cwd=root, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "budra_model"


def test_pulse_reaches_the_node_at_the_next_decision(tmp_path):
    # The direct path alone: its step starts when the adder bench's code edge
    # does, three whole substeps after the clock, and so has exactly the settled
    # share of the adder bench at the next decision.
    settings = {**model.nominal(), "adder_v2_weight": 0.0, "clock_to_dac": 3 * loop.PERIOD / 100,
                "adder_clock_to_code": 3 * loop.PERIOD / 100}
    step = 2 * settings["dac_swing"] * settings["adder_direct_weight"] * settings["adder_direct_settled"]
    threshold = settings["adder_threshold"]
    for level in (1, -1):
        nodes = model.pulse_response(settings, tmp_path, level=level, after=3)
        assert nodes.shape == (4, 2)
        assert nodes[0] == pytest.approx([-threshold, threshold], abs=1e-12)
        assert nodes[1] == pytest.approx([-threshold - level * step, threshold - level * step], rel=1e-9)
        assert np.all(np.abs(nodes[2:] - nodes[0]) < 0.1 * step)


def test_pulse_response_is_mirrored(tmp_path):
    up = model.pulse_response(model.nominal(), tmp_path, level=1)
    down = model.pulse_response(model.nominal(), tmp_path, level=-1)
    assert up.shape == (13, 2)
    assert up == pytest.approx(-down[:, ::-1], abs=1e-9)
    assert np.all(up[1:] < up[0])


def test_pulse_response_resolves_the_second_integrator(tmp_path, twice_the_substeps):
    settings = model.nominal()
    response = model.pulse_response(settings, tmp_path)
    finer = model.pulse_response(settings, tmp_path, binary=twice_the_substeps)
    slower = model.pulse_response({**settings, "int2_gbw": settings["int2_gbw"] / 3}, tmp_path)
    assert np.sqrt(np.mean((slower - response) ** 2)) > 20 * np.sqrt(np.mean((finer - response) ** 2))


@pytest.mark.parametrize("level", [0, 2, 0.5])
def test_pulse_level_must_be_one_code(tmp_path, level):
    with pytest.raises(model.ModelError):
        model.pulse_response(model.nominal(), tmp_path, level=level)


def test_pulse_without_the_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not built"):
        model.pulse_response(model.nominal(), tmp_path, binary=tmp_path / "budra_model")


# MISMATCH DRAWS
DRAW = {"offset_hi": 2e-3, "offset_lo": -1e-3, "dac_minus": 25.1e-6, "dac_zero": -5e-9, "dac_zero_swapped": 7e-9,
        "dac_plus": -24.9e-6, "pfa_even": 0.05}


def test_draws_round_trip(tmp_path):
    path = tmp_path / "drawn.settings"
    second = {**DRAW, "offset_hi": -3e-3}
    model.write_settings(path, model.nominal(), "test case", [DRAW, second])
    assert model.read_settings(path) == pytest.approx(model.nominal(), rel=1e-5)
    draws = model.read_draws(path)
    assert len(draws) == 2
    assert draws[0] == pytest.approx(DRAW) and draws[1] == pytest.approx(second)


@pytest.mark.parametrize("lines", [
    ["draw1.offset_hi = 1e-3"],                                              # the rest of the draw missing
    [f"draw2.{name} = {value}" for name, value in DRAW.items()],             # numbering starts at 2
    [f"draw1.{name} = {value}" for name, value in DRAW.items()] + ["draw1.gain = 1"],
    [f"draw1.{name} = {value}" for name, value in DRAW.items()] + ["drawx.offset_hi = 1"],
    [f"draw1.{name} = nan" for name in DRAW],
])
def test_garbled_draws_fail(tmp_path, lines):
    path = tmp_path / "bad.settings"
    model.write_settings(path, model.nominal(), "test case")
    path.write_text(path.read_text() + "\n".join(lines) + "\n")
    with pytest.raises((model.ModelError, ValueError)):
        model.read_draws(path)


def test_worst_draw_in_either_order(tmp_path):
    clean = {name: model.nominal()[name] for name in model.DRAWN}
    # unequal +1 and -1 levels fold the signal into its second harmonic
    broken = {**clean, "dac_minus": 1.008 * clean["dac_minus"]}
    forward = model.sndr_over_draws(model.nominal(), [clean, broken], tmp_path, seeds=(1,))
    backward = model.sndr_over_draws(model.nominal(), [broken, clean], tmp_path, seeds=(1,))
    assert forward == pytest.approx(backward[::-1])
    assert forward[1] < forward[0] - 3


def test_seeds_are_averaged_in_noise_power(tmp_path):
    noisy = {**model.nominal(), "noise_vrms": 60e-6, "noise_band": 249e3}
    single = [model.sndr_over_draws(noisy, [DRAW], tmp_path, seeds=(seed,))[0] for seed in (1, 2)]
    both = model.sndr_over_draws(noisy, [DRAW], tmp_path, seeds=(1, 2))[0]
    expected = -10 * np.log10(np.mean(10 ** (-np.array(single) / 10)))
    assert both == pytest.approx(expected, abs=1e-9)


def test_code_zero_states_alternate(tmp_path):
    # 40 nA at code 0 folds the tone into its second harmonic unless the logic
    # alternates the two states, whose errors then cancel in pairs
    base = mean_sndr(model.nominal(), tmp_path, "base")
    fixed = mean_sndr({**model.nominal(), "dac_zero": 40e-9, "dac_zero_swapped": 40e-9}, tmp_path, "fixed")
    rotated = mean_sndr({**model.nominal(), "dac_zero": 40e-9, "dac_zero_swapped": -40e-9}, tmp_path, "rotated")
    assert fixed < base - 6
    assert rotated == pytest.approx(base, abs=1.5)


def test_pfa_even_term_adds_a_second_harmonic(tmp_path):
    # an even term far beyond a draw's (about 0.05/V at ff_hot_lv) folds v1's
    # swing into the tone's second harmonic, and the model carries it
    rate = 1 / loop.PERIOD
    tone = 31 * rate / 2 ** 15
    code = {}
    for even in (0.0, 20.0):
        code[even], _, _ = model.run({**model.nominal(), "pfa_even": even}, tmp_path, frequency=tone,
                                     name=f"even_{even:g}")
    clean = harmonics.harmonic_dbc(code[0.0], rate, loop.BANDWIDTH, tone, 2)
    even = harmonics.harmonic_dbc(code[20.0], rate, loop.BANDWIDTH, tone, 2)
    assert even > clean + 10


# STATIC TRANSFER OF THE FIRST INTEGRATOR
def test_even_term_known_answer():
    v1 = np.linspace(-0.13, 0.13, 61)
    inputs = 1e-3 + 0.02 * v1 + 0.05 * v1 ** 2 + 9.5 * v1 ** 3
    assert model.even_term(inputs, v1) == pytest.approx(0.05, rel=1e-6)


def test_even_term_of_an_odd_transfer_is_zero():
    v1 = np.linspace(-0.13, 0.13, 61)
    assert model.even_term(0.02 * v1 + 9.5 * v1 ** 3, v1) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("garble", ["latched", "short", "nan", "shape"])
def test_garbled_static_transfer_fails(garble):
    v1 = np.linspace(-0.13, 0.13, 61)
    inputs = 0.02 * v1 + 9.5 * v1 ** 3
    if garble == "latched":
        v1 = np.where(v1 < 0, v1 - 0.05, v1 + 0.05)[::-1]
    elif garble == "short":
        v1 = v1 * 0.3
    elif garble == "nan":
        v1 = v1.copy()
        v1[5] = np.nan
    elif garble == "shape":
        v1 = v1[:-1]
    with pytest.raises(model.ModelError):
        model.even_term(inputs, v1)


# SECOND INTEGRATOR FIT
FIT_FREQUENCY = np.logspace(0, 10, 201)
DRAWN_INT2 = {**model.nominal(), "int2_gain_db": 66.0, "int2_gbw": 70e6, "int2_pole2": 110e6,
              "int2_zero_inverse": -6e-9, "int2_coupling_zero": 30e3, "int2_coupling_pole": 90e3, "c_sum": 560e-15,
              "c2": 59e-15}


def test_int2_fit_known_answer():
    v2, summing = model.int2_transfer(DRAWN_INT2, FIT_FREQUENCY)
    fitted, error = model.fit_int2({**DRAWN_INT2, "c2": 57e-15, "int2_gbw": 111e6}, FIT_FREQUENCY, v2, summing)
    assert error < 1e-3
    assert fitted["c2"] == pytest.approx(59e-15, rel=0.01)
    assert fitted["c_sum"] == pytest.approx(560e-15, rel=0.05)


def test_int2_fit_cannot_hide_a_doubled_c2():
    v2, summing = model.int2_transfer({**DRAWN_INT2, "c2": 118e-15}, FIT_FREQUENCY)
    _, error = model.fit_int2(DRAWN_INT2, FIT_FREQUENCY, v2, summing)
    assert error > 0.1


@pytest.mark.parametrize("garble", ["short", "nan", "zero", "shape"])
def test_int2_fit_rejects_garbled_readings(garble):
    v2, summing = model.int2_transfer(DRAWN_INT2, FIT_FREQUENCY)
    frequency = FIT_FREQUENCY
    if garble == "short":
        frequency, v2, summing = frequency[:5], v2[:5], summing[:5]
    elif garble == "nan":
        v2 = v2.copy()
        v2[50] = np.nan
    elif garble == "zero":
        summing = np.zeros_like(summing)
    else:
        v2 = v2[:-1]
    with pytest.raises(model.ModelError):
        model.fit_int2(DRAWN_INT2, frequency, v2, summing)


# OUTPUT IMPEDANCE FIT
DRAWN_ZOUT = {**model.nominal(), "int2_zout": 8800.0, "int2_zout_zero": 1.7e6, "int2_zout_pole1": 17e6,
              "int2_zout_pole2": 120e6, "int2_zout_low_zero": 110e3, "int2_zout_low_pole": 4.3e3}


def test_output_impedance_fit_known_answer():
    impedance = model.output_impedance(DRAWN_ZOUT, FIT_FREQUENCY)
    fitted, error = model.fit_output_impedance(model.nominal(), FIT_FREQUENCY, impedance)
    assert error < 1e-3
    again = model.output_impedance({**model.nominal(), **fitted}, [1e6, 10e6])
    assert again == pytest.approx(model.output_impedance(DRAWN_ZOUT, [1e6, 10e6]), rel=1e-3)
    doubled, _ = model.fit_output_impedance(model.nominal(), FIT_FREQUENCY, 2 * impedance)
    assert model.output_impedance({**model.nominal(), **doubled}, [1e6])[0] == pytest.approx(2 * again[0], rel=1e-3)


@pytest.mark.parametrize("garble", ["short", "nan", "zero"])
def test_output_impedance_fit_rejects_garbled_readings(garble):
    impedance = model.output_impedance(DRAWN_ZOUT, FIT_FREQUENCY)
    frequency = FIT_FREQUENCY
    if garble == "short":
        frequency, impedance = frequency[:5], impedance[:5]
    elif garble == "nan":
        impedance = impedance.copy()
        impedance[100] = np.nan
    else:
        impedance = np.zeros_like(impedance)
    with pytest.raises(model.ModelError):
        model.fit_output_impedance(model.nominal(), frequency, impedance)


def test_adders_pull_v2_through_the_output_impedance(tmp_path):
    # with an output impedance the direct path's step at the nodes reaches v2
    # and the node at the next decision moves by its share
    plain = model.pulse_response(model.nominal(), tmp_path, name="plain")
    pulled = model.pulse_response({**model.nominal(), **{k: v for k, v in DRAWN_ZOUT.items() if "zout" in k}},
                                  tmp_path, name="pulled")
    step = (pulled - pulled[0])[1, 0] - (plain - plain[0])[1, 0]
    assert step < -1e-3


# SECOND INTEGRATOR'S COMPRESSION
def tanh_sweep(gain, limit, offset=0.0, skew=0.0, span=3e-3, points=1201):
    inputs = np.linspace(-span, span, points)
    outputs = limit * np.tanh(gain * inputs / limit) * (1 + skew * np.sign(inputs)) + offset
    return inputs, outputs


def test_compression_known_answer():
    table = model.compression_table(*tanh_sweep(1000.0, 0.4))
    for swing in model.INT2_SWINGS:
        assert table[f"int2_out_{int(round(1e3 * swing))}mv"] == pytest.approx(0.4 * np.tanh(swing / 0.4), rel=2e-3)


def test_compression_does_not_depend_on_gain_or_offset():
    first = model.compression_table(*tanh_sweep(1000.0, 0.4))
    other = model.compression_table(*tanh_sweep(2000.0, 0.4, offset=0.01))
    assert other == pytest.approx(first, rel=3e-3)
    # a larger limit compresses less
    wider = model.compression_table(*tanh_sweep(1000.0, 0.8))
    assert wider["int2_out_400mv"] > first["int2_out_400mv"]


def test_compression_takes_the_mean_of_both_signs():
    skewed = model.compression_table(*tanh_sweep(1000.0, 0.4, skew=0.1))
    mirrored = model.compression_table(*tanh_sweep(1000.0, 0.4, skew=-0.1))
    plain = model.compression_table(*tanh_sweep(1000.0, 0.4))
    assert skewed == pytest.approx(plain, rel=1e-9)
    assert mirrored == pytest.approx(plain, rel=1e-9)


def test_nominal_amplifier_does_not_compress():
    settings = model.nominal()
    assert all(settings[f"int2_out_{int(round(1e3 * swing))}mv"] == swing for swing in model.INT2_SWINGS)


@pytest.mark.parametrize("garble", ["short", "falling", "reach", "nan", "one_side"])
def test_garbled_compression_sweep_fails(garble):
    inputs, outputs = tanh_sweep(1000.0, 0.4)
    if garble == "short":
        inputs, outputs = inputs[:3], outputs[:3]
    elif garble == "falling":
        outputs = outputs.copy()
        outputs[700] = outputs[690]
    elif garble == "reach":
        inputs, outputs = tanh_sweep(100.0, 0.4, span=3e-3)
    elif garble == "nan":
        outputs = outputs.copy()
        outputs[5] = np.nan
    else:
        inputs, outputs = inputs[600:], outputs[600:]
    with pytest.raises(model.ModelError):
        model.compression_table(inputs, outputs)


def test_compressed_amplifier_holds_v2_within_its_output(tmp_path):
    # an amplifier that saturates at 0.1 V keeps the model's v2 within it, a linear one does not
    limited = {**model.nominal(), **{f"int2_out_{int(round(1e3 * swing))}mv": 0.1 * np.tanh(swing / 0.1)
                                     for swing in model.INT2_SWINGS}}
    _, _, free = model.run(model.nominal(), tmp_path, samples=4096, name="free")
    _, _, held = model.run(limited, tmp_path, samples=4096, name="held")
    assert free > 0.12
    assert held < 0.105
