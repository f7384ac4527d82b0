"""Runs the Verilator build of the real-number model and reads its code."""

import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from budra import loop, spectrum
from budra.loop import BANDWIDTH, PERIOD, coherent

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "budra_model"

# linear outputs of the second integrator's amplifier, V differential, at which
# its compression is read; budra_integrator2.sv holds the same list
INT2_SWINGS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 1.0, 1.2)

# every setting that the model's modules read
SETTINGS = ("rin", "c1", "cz", "r2", "rg", "rg_load", "r_damp", "c_damp", "c_v1_parasitic", "req",
            "gmr1", "gmr1_50mv", "gmr1_100mv", "gmr1_200mv", "gmr1_300mv", "c2", "c_sum", "int2_gain_db", "int2_gbw",
            "int2_pole2", "int2_zero_inverse", "int2_coupling_zero", "int2_coupling_pole",
            "int2_zout", "int2_zout_zero", "int2_zout_pole1", "int2_zout_pole2", "int2_zout_low_zero",
            "int2_zout_low_pole", *(f"int2_out_{int(round(1e3 * swing))}mv" for swing in INT2_SWINGS), "adder_v2_leg", "adder_v2_weight", "adder_direct_weight", "adder_threshold", "adder_clock_to_code",
            "adder_direct_settled", "adder_tau", "adder_kick_area", "adder_kick_time", "adder_fall_kick_area", "adder_fall_kick_time", "dac_swing", "dac_minus", "dac_zero", "dac_zero_swapped", "dac_plus",
            "clock_to_dac", "offset_hi", "offset_lo", "pfa_even", "noise_vrms", "noise_band", "rail")


# settings that a mismatch draw of the comparators, the DAC and the first integrator replaces
DRAWN = ("offset_hi", "offset_lo", "dac_minus", "dac_zero", "dac_zero_swapped", "dac_plus", "pfa_even")
NOISE_SEEDS = (1, 2, 3)
# input levels of the dynamic-range sweep, and the DC inputs read for idle tones, in FS
LEVELS_DBFS = tuple(np.arange(-100.0, -35.0, 5.0))
IDLE_INPUTS = (1e-4, 2e-4, 3e-4, 5e-4, 7e-4, 1e-3)

# decision after reset release at which pulse_response applies its pulse
PULSE_AT = 8

# columns of a trace, one row a substep: the edge that starts it, then the clock and the code
# over it, the nodes at its start, and the input, DAC current and direct-path level over it
TRACE_COLUMNS = ("edge", "clk", "code", "v1", "v2", "node_hi", "node_lo", "vin", "dac_current", "direct_level")


class ModelError(RuntimeError):
    pass


def sndr_band(samples=2 ** 15):
    """Edges in Hz of the noise bins that budra/spectrum.py counts in a record of
    this length, bin 2 to the band edge, each with half a bin on either side."""
    rate = 1 / PERIOD
    edge = int(BANDWIDTH * samples / rate)
    return 1.5 * rate / samples, (edge + 0.5) * rate / samples


def _read(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, separator, value = line.partition("=")
        if not separator:
            raise ModelError(f"{path}:{number}: no '=' in '{line}'")
        values[name.strip()] = float(value)
    return values


def read_settings(path):
    """Settings file: one 'name = value' a line, '#' starts a comment. Lines of
    mismatch draws (drawN.name) are left to read_draws."""
    settings = {name: value for name, value in _read(path).items() if not name.startswith("draw")}
    check(settings)
    return settings


def read_draws(path):
    """The mismatch draws of a settings file, in order, each a dict of DRAWN."""
    draws = {}
    for name, value in _read(path).items():
        if not name.startswith("draw"):
            continue
        label, separator, setting = name.partition(".")
        if not separator or not label[4:].isdigit() or setting not in DRAWN:
            raise ModelError(f"{path}: '{name}' is not a draw's setting")
        draws.setdefault(int(label[4:]), {})[setting] = value
    if sorted(draws) != list(range(1, len(draws) + 1)):
        raise ModelError(f"{path}: draws are not numbered 1 to {len(draws)}")
    for number, draw in draws.items():
        missing = [name for name in DRAWN if name not in draw]
        if missing:
            raise ModelError(f"{path}: draw {number} misses {', '.join(missing)}")
        if not all(np.isfinite(value) for value in draw.values()):
            raise ModelError(f"{path}: draw {number} holds a value that is not finite")
    return [draws[number] for number in sorted(draws)]


def write_settings(path, settings, header, draws=()):
    check(settings)
    lines = [f"# {line}" for line in header.splitlines()]
    lines += [f"{name} = {settings[name]:.9g}" for name in SETTINGS]
    for number, draw in enumerate(draws, 1):
        lines += [f"draw{number}.{name} = {draw[name]:.9g}" for name in DRAWN]
    Path(path).write_text("\n".join(lines) + "\n")


def check(settings):
    missing = [name for name in SETTINGS if name not in settings]
    if missing:
        raise ModelError(f"settings missing: {', '.join(missing)}")
    unknown = [name for name in settings if name not in SETTINGS]
    if unknown:
        raise ModelError(f"unknown settings: {', '.join(unknown)}")
    bad = [name for name in SETTINGS if not np.isfinite(settings[name])]
    if bad:
        raise ModelError(f"settings not finite: {', '.join(bad)}")


def nominal():
    """The loop study's drawn values at nominal RC and 1.2 V, with a linear PFA at
    0.99 and no offset, mismatch or noise."""
    design = loop.CHOSEN
    rin = loop.SOURCE + loop.R1
    settings = dict(rin=rin, c1=loop.C1, cz=design.cz, r2=design.r2, rg=design.rg, rg_load=design.rg_load,
                    r_damp=1e12, c_damp=1e-18, c_v1_parasitic=design.v1_wire, req=1 / (1 / rin + 1 / loop.RDAC),
                    c2=design.c2, c_sum=design.sum_cap, int2_gain_db=60.0, int2_gbw=150e6,
                    int2_pole2=1e12, int2_zero_inverse=0.0, int2_coupling_zero=1e5, int2_coupling_pole=1e5,
                    int2_zout=0.0, int2_zout_zero=1e9, int2_zout_pole1=1e9, int2_zout_pole2=1e9,
                    int2_zout_low_zero=1e3, int2_zout_low_pole=1e3,
                    adder_v2_leg=design.legs()["v2"][0], adder_v2_weight=design.v2_weight,
                    adder_direct_weight=design.direct_weight * design.direct_swing / loop.DAC_SWING,
                    adder_threshold=design.threshold, adder_clock_to_code=1e-9, adder_direct_settled=0.99,
                    adder_tau=1.5e-9, adder_kick_area=0.0, adder_kick_time=1e-9,
                    adder_fall_kick_area=0.0, adder_fall_kick_time=1e-9, dac_swing=loop.DAC_SWING, dac_minus=loop.DAC_SWING / loop.RDAC,
                    dac_zero=0.0, dac_zero_swapped=0.0, dac_plus=-loop.DAC_SWING / loop.RDAC, clock_to_dac=1e-9,
                    offset_hi=0.0, offset_lo=0.0, pfa_even=0.0, noise_vrms=0.0, noise_band=loop.BANDWIDTH, rail=1.2)
    for name in ("gmr1", "gmr1_50mv", "gmr1_100mv", "gmr1_200mv", "gmr1_300mv"):
        settings[name] = 0.99
    for swing in INT2_SWINGS:
        settings[f"int2_out_{int(round(1e3 * swing))}mv"] = swing
    return settings


# |v1| over which the first integrator's static transfer is fitted, about its peaks in conversion
EVEN_SPAN = 0.1


def _dc_sweep(inputs, outputs, what, least=1):
    """The inputs and outputs of a DC sweep as float arrays, one value each a point,
    least points or more, every one finite."""
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 1 or inputs.shape != outputs.shape or inputs.size < least:
        raise ModelError(f"a {what} needs matching inputs and outputs, {least} points or more")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise ModelError(f"{what} holds a value that is not finite")
    return inputs, outputs


def even_term(inputs, v1, span=EVEN_SPAN):
    """a2 of input = a0 + a1 v1 + a2 v1^2 + a3 v1^3, fitted to the first integrator's
    static transfer (a DC sweep of the differential input against v1) where |v1| is
    within span: the term in v1 squared that a mismatch draw of the PFA leaves, in 1/V."""
    inputs, v1 = _dc_sweep(inputs, v1, "static transfer")
    if np.any(np.diff(v1) <= 0):
        raise ModelError("v1 does not rise with the input over the static transfer (latched)")
    kept = np.abs(v1) <= span
    if np.count_nonzero(v1[kept] > span / 2) < 3 or np.count_nonzero(v1[kept] < -span / 2) < 3:
        raise ModelError(f"the static transfer does not reach {span / 2} V of v1 on both sides")
    return float(np.polynomial.polynomial.polyfit(v1[kept], inputs[kept], 3)[2])


def compression_table(inputs, outputs):
    """An amplifier's output at each of INT2_SWINGS of the output that its gain at
    balance would give, from a DC sweep of its differential input through zero,
    as the mean of both signs. A swing beyond the sweep's reach fails."""
    inputs, outputs = _dc_sweep(inputs, outputs, "compression sweep", least=5)
    if np.any(np.diff(inputs) <= 0) or not inputs[0] < 0 < inputs[-1]:
        raise ModelError("compression sweep inputs must rise through zero")
    if np.any(np.diff(outputs) <= 0):
        raise ModelError("the amplifier's output does not rise with its input over the sweep")
    centre = int(np.argmin(np.abs(inputs)))
    if centre == 0 or centre == inputs.size - 1:
        raise ModelError("compression sweep has no points on both sides of zero")
    gain = (outputs[centre + 1] - outputs[centre - 1]) / (inputs[centre + 1] - inputs[centre - 1])
    offset = np.interp(0.0, inputs, outputs)
    table = {}
    for swing in INT2_SWINGS:
        reach = swing / gain
        if reach > min(-inputs[0], inputs[-1]):
            raise ModelError(f"the sweep ends before a linear output of {swing} V")
        rise = np.interp(reach, inputs, outputs) - offset
        fall = offset - np.interp(-reach, inputs, outputs)
        table[f"int2_out_{int(round(1e3 * swing))}mv"] = (rise + fall) / 2
    return table


# V1 NODE ADMITTANCE
def amplifier(settings, s):
    """The second integrator's amplifier as budra_integrator2.sv has it, at s:
    the DC gain, the first stage's coupling step, two poles and a zero."""
    gain = 10 ** (settings["int2_gain_db"] / 20)
    first = 2 * np.pi * settings["int2_gbw"] / gain
    second = 2 * np.pi * settings["int2_pole2"]
    zero_term = 1 + s * settings["int2_zero_inverse"] / (2 * np.pi)
    coupling = (1 + s / (2 * np.pi * settings["int2_coupling_zero"])) / (1 + s / (2 * np.pi * settings["int2_coupling_pole"]))
    return -gain * coupling * zero_term / ((1 + s / first) * (1 + s / second))


def int2_transfer(settings, frequency):
    """v2 and the summing node per volt of v1, with v1 driven, from the node
    equations of budra_integrator2.sv."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    cz, c2, r2 = (settings[name] for name in ("cz", "c2", "r2"))
    gain = amplifier(settings, s)
    summing = (1 / r2 + s * cz) / (s * (cz + c2 + settings["c_sum"]) + 1 / r2 - s * c2 * gain)
    return -gain * summing, summing


def v1_admittance(settings, frequency):
    """Small-signal admittance of the v1 node in conversion, in the model's units
    (one side's current over one side's voltage), from the node equations of
    budra_pfa_integrator.sv and budra_integrator2.sv."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    c1, cz, r2, rg = (settings[name] for name in ("c1", "cz", "r2", "rg"))
    v2, summing = int2_transfer(settings, frequency)

    # current out of v1, per volt
    return (s * (2 * c1 + cz + settings["c_v1_parasitic"]) - s * cz * summing
            + (1 - settings["gmr1"]) / settings["req"]
            + 2 / (settings["r_damp"] + 1 / (s * settings["c_damp"]))
            + (1 - summing) / r2 + v2 / rg + 1 / settings["rg_load"])


# band over which the second integrator is fitted to its measured response
INT2_FIT_BAND = (1e3, 100e6)


INT2_FITTED = ("int2_gbw", "int2_pole2", "int2_zero_inverse", "int2_coupling_zero", "int2_coupling_pole", "c_sum",
               "c2")


def fit_int2(settings, frequency, v2, summing):
    """The second integrator's gain-bandwidth, second pole, zero, coupling step
    and summing-node capacitance (INT2_FITTED) that bring the model's response
    (int2_transfer) to the measured one over INT2_FIT_BAND, the DC gain held at
    its setting. v2 and summing are the measured complex transfers from v1.
    Returns the settings and the largest relative error left in either transfer."""
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    v2 = np.asarray(v2, dtype=complex)
    summing = np.asarray(summing, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != v2.shape or frequency.shape != summing.shape:
        raise ModelError("need matching frequency and transfer arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(v2)) and np.all(np.isfinite(summing))):
        raise ModelError("transfer reading holds a value that is not finite")
    band = (frequency >= INT2_FIT_BAND[0]) & (frequency <= INT2_FIT_BAND[1])
    if band.sum() < 10 or np.any(v2[band] == 0) or np.any(summing[band] == 0):
        raise ModelError("transfer reading does not cover the fitted band")
    frequency, v2, summing = frequency[band], v2[band], summing[band]

    def model_settings(p):
        return {**settings, "int2_gbw": np.exp(p[0]), "int2_pole2": np.exp(p[1]), "int2_zero_inverse": p[2] * 1e-9,
                "int2_coupling_zero": np.exp(p[3]), "int2_coupling_pole": np.exp(p[4]), "c_sum": np.exp(p[5]),
                "c2": settings["c2"] * p[6]}

    def residual(p):
        fitted_v2, fitted_summing = int2_transfer(model_settings(p), frequency)
        return np.concatenate([np.log(fitted_v2 / v2).view(float), np.log(fitted_summing / summing).view(float)])

    # bounds that keep each element physical: poles and zeros within the
    # simulated range, and C2 within 30 % of the drawn capacitor
    low = [np.log(10e6), np.log(10e6), -20.0, np.log(100.0), np.log(100.0), np.log(10e-15), 0.7]
    high = [np.log(2e9), np.log(10e9), 20.0, np.log(10e6), np.log(10e6), np.log(3e-12), 1.3]
    start = [np.log(settings["int2_gbw"]), np.log(3 * settings["int2_gbw"]), 0.0, np.log(50e3), np.log(100e3),
             np.log(300e-15), 1.0]
    result = least_squares(residual, start, bounds=(low, high), x_scale=0.1)
    fitted = model_settings(result.x)
    fitted_v2, fitted_summing = int2_transfer(fitted, frequency)
    error = max(np.max(np.abs(fitted_v2 / v2 - 1)), np.max(np.abs(fitted_summing / summing - 1)))
    return {name: fitted[name] for name in INT2_FITTED}, error


def output_impedance(settings, frequency):
    """The second integrator's differential output impedance as
    budra_integrator2.sv has it: R0 (1 + s/zl)/(1 + s/pl) (1 + s/z) / ((1 + s/p1)(1 + s/p2)),
    the first term for the integrator's loop gain, which falls at low frequency."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)

    def term(name):
        return 1 + s / (2 * np.pi * settings[name])

    return (settings["int2_zout"] * term("int2_zout_low_zero") / term("int2_zout_low_pole")
            * term("int2_zout_zero") / (term("int2_zout_pole1") * term("int2_zout_pole2")))


# band over which the output impedance is fitted: from below the band to well past the clock
ZOUT_FIT_BAND = (10e3, 100e6)
ZOUT_FITTED = ("int2_zout", "int2_zout_zero", "int2_zout_pole1", "int2_zout_pole2", "int2_zout_low_zero",
               "int2_zout_low_pole")


def fit_output_impedance(settings, frequency, impedance):
    """R0, the zero and the two poles of output_impedance that bring it to the
    measured differential output impedance over ZOUT_FIT_BAND. Returns the
    settings and the largest relative error left."""
    from scipy.optimize import least_squares

    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise ModelError("need matching frequency and impedance arrays")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ModelError("impedance reading holds a value that is not finite")
    band = (frequency >= ZOUT_FIT_BAND[0]) & (frequency <= ZOUT_FIT_BAND[1])
    if band.sum() < 10 or np.any(impedance[band] == 0):
        raise ModelError("impedance reading does not cover the fitted band")
    frequency, impedance = frequency[band], impedance[band]

    def model_settings(p):
        return {**settings, **dict(zip(ZOUT_FITTED, np.exp(p)))}

    def residual(p):
        return np.log(output_impedance(model_settings(p), frequency) / impedance).view(float)

    start = np.log([abs(impedance[0]), 2e6, 20e6, 100e6, 200e3, 20e3])
    result = least_squares(residual, start, bounds=(np.log([1.0] + [1e3] * 5), np.log([1e7] + [1e10] * 5)),
                           x_scale=0.1)
    fitted = model_settings(result.x)
    error = np.max(np.abs(output_impedance(fitted, frequency) / impedance - 1))
    return {name: fitted[name] for name in ZOUT_FITTED}, error


def fit_v1_parasitic(settings, frequency, susceptance):
    """Capacitance on each v1 node beyond C1, Cz and the damping network that
    brings the model's susceptance to the measured one, least squares of the
    relative error. susceptance is the .ac reading across v1p and v1n (amperes
    per volt of v1p - v1n), half of it in the model's units. Returns the
    capacitance and the relative susceptance error left at each frequency."""
    frequency = np.asarray(frequency, dtype=float)
    susceptance = np.asarray(susceptance, dtype=float)
    if frequency.ndim != 1 or frequency.shape != susceptance.shape or frequency.size < 3:
        raise ModelError("need matching frequency and susceptance arrays of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(susceptance))):
        raise ModelError("admittance reading holds a value that is not finite")
    measured = 2 * susceptance
    if np.any(frequency <= 0) or np.any(measured <= 0):
        raise ModelError("v1 is not capacitive over the fitted band")
    omega = 2 * np.pi * frequency
    without = v1_admittance({**settings, "c_v1_parasitic": 0.0}, frequency).imag
    slope = omega / measured
    capacitance = np.sum(slope * (measured - without) / measured) / np.sum(slope ** 2)
    return capacitance, (without + omega * capacitance - measured) / measured


def execute(arguments, files, folder, name, trace=False, binary=BINARY):
    """Runs the model binary with every setting and the run's own arguments as
    plusargs, files as +key=path, and returns what it printed."""
    if not Path(binary).exists():
        raise ModelError(f"{binary} is not built (make model)")
    command = [str(binary)] + [f"+{key}={value:.9g}" for key, value in arguments.items()]
    command += [f"+{key}={path}" for key, path in files.items()]
    if trace:
        command.append(f"+trace={folder / f'{name}.trace'}")
    done = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"{name}: model exited {done.returncode}: {done.stderr.strip()[-400:]}")
    return done.stdout


def run(settings, folder, amplitude_dbfs=-3.0, frequency=31e3, samples=2 ** 15, settle=512, dc=0.0, seed=1,
        name="model", trace=False, binary=BINARY):
    """Code of the model for a sine (frequency > 0, made coherent) or a DC input.
    Returns the code and the peak |v1| and |v2| in V differential. With trace,
    the model also writes NAME.trace in the folder (TRACE_COLUMNS)."""
    check(settings)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = folder / f"{name}.codes"
    amplitude = 10 ** (amplitude_dbfs / 20) if frequency else 0.0
    arguments = {**settings, "amplitude": amplitude, "frequency": frequency, "dc": dc,
                 "settle": settle, "samples": samples, "seed": seed}
    printed = execute(arguments, {"codes": codes}, folder, name, trace, binary)
    peaks = {}
    for line in printed.splitlines():
        key, separator, value = line.partition("=")
        if separator and key.strip() in ("peak_v1", "peak_v2"):
            peaks[key.strip()] = float(value)
    if len(peaks) != 2:
        raise ModelError(f"{name}: peaks not printed")
    code = np.loadtxt(codes)
    if code.shape != (samples,) or not set(np.unique(code)) <= {-1.0, 0.0, 1.0}:
        raise ModelError(f"{name}: code record is not {samples} tri-level values")
    return code, peaks["peak_v1"], peaks["peak_v2"]


def pulse_response(settings, folder, level=1, after=12, name="pulse", trace=False, binary=BINARY, then=0):
    """Adder nodes of the open loop after a single code pulse. The comparators'
    decisions are replaced by code 0 at every falling edge after reset, except at
    decision PULSE_AT, which is the pulse's level (+1 or -1), and the decision
    after it, which is `then` (0, or -level for a pulse and its opposite); input
    and noise are zero. Returns an array of after + 1 rows, decision PULSE_AT (the last one
    before the pulse reaches the DAC) and the `after` decisions that follow, and
    two columns, the upper and lower node in V with their thresholds."""
    check(settings)
    if level not in (-1, 1) or then not in (-1, 0, 1):
        raise ModelError(f"{name}: pulse levels {level} and {then} are not codes")
    if after < 1:
        raise ModelError(f"{name}: no decision asked for after the pulse")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nodes = folder / f"{name}.nodes"
    decisions = PULSE_AT + after + 1
    arguments = {**settings, "noise_vrms": 0.0, "amplitude": 0.0, "frequency": 0.0, "dc": 0.0, "settle": 0,
                 "samples": decisions, "seed": 1, "pulse_at": PULSE_AT, "pulse": level, "pulse_after": then}
    execute(arguments, {"nodes": nodes}, folder, name, trace, binary)
    record = np.loadtxt(nodes, ndmin=2)
    if record.shape != (decisions, 3) or not np.array_equal(record[:, 0], np.arange(decisions)):
        raise ModelError(f"{name}: node record is not decisions 0 to {decisions - 1}")
    return record[PULSE_AT:, 1:]


def sndr(settings, folder, amplitude_dbfs=-3.0, frequency=31e3, samples=2 ** 15, seed=1, name="model"):
    tone = coherent(frequency, samples)
    code, peak_v1, peak_v2 = run(settings, folder, amplitude_dbfs, tone, samples, seed=seed, name=name)
    return spectrum.sndr(code, 1 / PERIOD, BANDWIDTH, tone), peak_v1, peak_v2


# OVER MISMATCH DRAWS
def _each(function, jobs, workers):
    """function(*job) for every job, on a pool of threads (each run is a process)."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def sndr_over_draws(settings, draws, folder, seeds=NOISE_SEEDS, amplitude_dbfs=-3.0, frequency=31e3, workers=1):
    """SNDR of each draw, its noise power averaged over the noise seeds, which
    steadies the figure against one record's spread."""
    def reading(number, draw, seed):
        return sndr({**settings, **draw}, folder, amplitude_dbfs, frequency, seed=seed,
                    name=f"draw{number}_seed{seed}")[0]

    jobs = [(number, draw, seed) for number, draw in enumerate(draws, 1) for seed in seeds]
    readings = np.reshape(_each(reading, jobs, workers), (len(draws), len(seeds)))
    return [spectrum.power_mean(row) for row in readings]


def dr_over_draws(settings, draws, folder, levels=LEVELS_DBFS, seed=NOISE_SEEDS[0], frequency=31e3, workers=1):
    """Dynamic range of each draw from an amplitude sweep, and the sweeps."""
    def reading(number, draw, level):
        return sndr({**settings, **draw}, folder, level, frequency, seed=seed,
                    name=f"draw{number}_level{-level:.0f}")[0]

    jobs = [(number, draw, level) for number, draw in enumerate(draws, 1) for level in levels]
    sweeps = np.reshape(_each(reading, jobs, workers), (len(draws), len(levels)))
    return [spectrum.dynamic_range(levels, sweep) for sweep in sweeps], sweeps


def idle_tones_over_draws(settings, draws, folder, inputs=IDLE_INPUTS, seed=NOISE_SEEDS[0], workers=1):
    """Largest in-band line (dBFS) and its frequency for each draw and DC input."""
    def reading(number, draw, dc):
        code, _, _ = run({**settings, **draw}, folder, frequency=0.0, dc=dc, seed=seed, name=f"draw{number}_dc{dc:g}")
        return spectrum.idle_tone(code, 1 / PERIOD, BANDWIDTH)

    jobs = [(number, draw, dc) for number, draw in enumerate(draws, 1) for dc in inputs]
    return np.reshape(_each(reading, jobs, workers), (len(draws), len(inputs), 2))
