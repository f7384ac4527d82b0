#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import model, ngspice, pulse, trim  # noqa: E402
import adder  # noqa: E402
import front_end  # noqa: E402
import pulse as pulse_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWINGS = {"gmr1": 0.0, "gmr1_50mv": 0.05, "gmr1_100mv": 0.1, "gmr1_200mv": 0.2, "gmr1_300mv": 0.3}
DRAWS = 5
# The trip-point search of a draw stops at 0.3 mV, a tenth of the offset's sigma.
DRAW_SEARCH_STEPS = 10
# band over which the v1 capacitance is fitted to the node's susceptance
FIT_BAND = (0.25e6, 5e6)

PASSIVES = """
* R1 as netlisted, then the damping, resonator, R2, an adder's v2 leg and the MIM units, each driven alone
vr1 r1_0 0 1
{r1}
vdamp damp 0 1
xdamp damp 0 0 rppd w=1u l=77.86u b=0
vsource source 0 1
xsource source 0 0 rppd w=0.5u l=195.82u b=0
vshunt shunt 0 1
xshunt shunt 0 0 rppd w=0.5u l=117.1u b=0
vseries series 0 1
xseries series 0 0 budra_int2_line l=244.78u
vr2 r2 0 1
xr2 r2 0 0 budra_int2_line l=61.19u
vleg leg 0 1
xleg leg 0 0 rppd w=1u l=97.85u b=0
vc1 c1 0 0 ac 1
xc1 c1 0 cap_cmim w=32.6u l=32.6u
vc2 c2 0 0 ac 1
xc2 c2 0 cap_cmim w=8.031u l=8.031u
vcz cz 0 0 ac 1
xcz cz 0 cap_cmim w=12.381u l=12.381u
vcdamp cdamp 0 0 ac 1
xcdamp cdamp 0 cap_cmim w=32.6u l=32.6u
.control
op
echo "@ohms $&i(vr1) $&i(vdamp) $&i(vsource) $&i(vshunt) $&i(vseries) $&i(vr2) $&i(vleg)"
ac lin 1 1meg 1meg
let c1 = imag(i(vc1)) / (2 * pi * 1e6)
let c2 = imag(i(vc2)) / (2 * pi * 1e6)
let cz = imag(i(vcz)) / (2 * pi * 1e6)
let cdamp = imag(i(vcdamp)) / (2 * pi * 1e6)
echo "@farads $&c1 $&c2 $&cz $&cdamp"
.endc
"""

DAC = """
vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vp v1p 0 0.48
vn v1n 0 0.48
vep1 element_p1 0 0
vep2 element_p2 0 0
ven1 element_n1 0 0
ven2 element_n2 0 0
xdac v1p v1n element_p1 element_p2 element_n1 element_n2 ddp1 ddp2 ddn1 ddn2 vrefp vrefn vdd 0 budra_dac
cdd1 ddp1 0 10f
cdd2 ddp2 0 10f
cdd3 ddn1 0 10f
cdd4 ddn2 0 10f
.control
op
set vddv = $&v(vdd)
{states}
.endc
"""

# element drives p1, p2, n1, n2 of each DAC state, high taking the element to VREFN
DAC_STATES = {"dac_minus": (0, 0, 1, 1), "dac_zero": (0, 1, 0, 1), "dac_zero_swapped": (1, 0, 1, 0),
              "dac_plus": (1, 1, 0, 0)}


def r1_pieces(netlist=None):
    """Instance parameters of the rppd pieces that make R1 in budra_int1, from vinp
    to v1p, as the netlist that signoff gives holds them. The schematic has one
    strip and the layout two halves in series, each with its own heads."""
    text = Path(netlist or os.environ.get("SIGNOFF_NETLIST", "")).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, pieces, mentions = False, [], {}
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1:2] == ["budra_int1"]
            continue
        if keyword == ".ends":
            inside = False
        if not inside or keyword.startswith("*"):
            continue
        # devices count, the wiring capacitance that an extraction adds does not
        if keyword.startswith("x"):
            for net in [field for field in fields[1:] if "=" not in field][:-1]:
                mentions[net] = mentions.get(net, 0) + 1
        if keyword.startswith("x") and len(fields) > 4 and fields[4] == "rppd":
            pieces.append((fields[1], fields[2], " ".join(fields[5:])))

    # walk from vinp through nets that join exactly two pieces and no other device
    chain, net, used = [], "vinp", set()
    while net != "v1p":
        steps = [index for index, (a, b, _) in enumerate(pieces) if net in (a, b) and index not in used]
        if len(steps) != 1 or (net != "vinp" and mentions.get(net) != 2):
            raise ngspice.SimulationError(f"budra_int1: R1 is not a plain rppd chain from vinp to v1p at {net}")
        used.add(steps[0])
        first, second, parameters = pieces[steps[0]]
        chain.append(parameters)
        net = second if first == net else first
    return chain


def passives():
    chain = r1_pieces()
    r1 = "\n".join(f"xr1_{index} r1_{index} {f'r1_{index + 1}' if index + 1 < len(chain) else 0} 0 rppd {parameters}"
                   for index, parameters in enumerate(chain))
    rows = ngspice.run("passives", PASSIVES.replace("{r1}", r1))
    try:
        (r1, damp, source, shunt, series, r2, leg), = [[-1 / current for current in row] for row in rows["ohms"]]
        (c1, c2, cz, cdamp), = [[abs(value) for value in row] for row in rows["farads"]]
    except (KeyError, ValueError) as error:
        raise ngspice.SimulationError("passive readings missing") from error
    # T network: 100 kOhm from v2, half the shunt to the virtual middle, 1 MOhm to v1
    half = shunt / 2
    return {"rin": front_end.SOURCE_OHMS + r1, "r_damp": damp, "r2": r2,
            "rg": source + series + source * series / half,
            "rg_load": series + source * half / (source + half),
            "c1": 4 * c1, "c2": c2, "cz": cz, "c_damp": cdamp, "adder_v2_leg": leg}


def dac_levels(header=None, name="dac"):
    """Differential current into v1 of each element state, v1p and v1n held at
    0.48 V."""
    lines = []
    for state, drives in DAC_STATES.items():
        lines += [f"alter v{pin} dc = {'$vddv' if high else 0}" for pin, high in zip(("ep1", "ep2", "en1", "en2"), drives)]
        lines += ["op", f"echo \"@{state} $&i(vp) $&i(vn)\""]
    rows = ngspice.run(name, DAC.replace("{states}", "\n".join(lines)), header=header)
    try:
        levels = {state: rows[state][0][0] - rows[state][0][1] for state in DAC_STATES}
    except (KeyError, IndexError) as error:
        raise ngspice.SimulationError(f"{name}: DAC state currents missing") from error
    if not levels["dac_plus"] < 0 < levels["dac_minus"]:
        raise ngspice.SimulationError(f"{name}: DAC levels have the wrong sign")
    return levels


def swing_reading(code, swing):
    return front_end.admittance_sweep([code], name=f"swing_{int(1e3 * swing)}", around=swing)[code]


def noise_reading(code):
    (input_referred, _), = front_end.noise(code, [model.sndr_band()])
    return input_referred


def v1_susceptance(code):
    frequency, _, susceptance = front_end.node_admittance(code, name="v1_admittance", start=FIT_BAND[0],
                                                          stop=FIT_BAND[1])
    return frequency, susceptance


def draw_seeds(number):
    """Fixed mismatch seeds of draw number (1, 2, ...): upper and lower comparator,
    DAC, first integrator."""
    base = 91 + 10 * number
    return {"offset_hi": base, "offset_lo": base + 1, "dac": base + 2, "int1": base + 3}


def offset(seed, name):
    """Trip point of one mismatch sample of budra_cmp, from the offset bench's deck
    with DRAW_SEARCH_STEPS steps of search and without its timing readings."""
    deck = (ROOT / "benches" / "offset.sp").read_text()
    for line, short in (("let steps = 10", f"let steps = {DRAW_SEARCH_STEPS}"), ("let timing = 1", "let timing = 0")):
        if deck.count(line) != 1:
            raise ngspice.SimulationError(f"benches/offset.sp no longer holds '{line}' once")
        deck = deck.replace(line, short)
    path = ngspice.workdir() / f"{name}_deck.sp"
    path.write_text(deck)
    figures = ngspice.run_deck(name, path, header=ngspice.mismatch_header(seed))
    if "offset_mv" not in figures:
        raise ngspice.SimulationError(f"{name}: offset not printed")
    return figures["offset_mv"] * 1e-3


def draw(number):
    """One mismatch draw of both comparators and the DAC at this corner."""
    seeds = draw_seeds(number)
    values = dac_levels(ngspice.mismatch_header(seeds["dac"]), name=f"dac_draw{number}")
    values["offset_hi"] = offset(seeds["offset_hi"], f"offset_hi_draw{number}")
    values["offset_lo"] = offset(seeds["offset_lo"], f"offset_lo_draw{number}")
    return values


# The static transfer is read this many codes below the trimmed one, where Gm*R1
# stays below 1 on every draw (a draw moves it by about one code), because above
# 1 the first integrator latches and the sweep jumps across v1 = 0. The term in v1
# squared moved 3 % over codes 5 to 7 on draws at ff_hot_lv.
EVEN_CODES_BELOW = 2


def pfa_even(code, header=None, name="int1_static"):
    """The term in v1 squared of the first integrator's static transfer
    (model.even_term), which the PFA's mismatch sets, EVEN_CODES_BELOW under the code."""
    return model.even_term(*front_end.static_transfer(max(code - EVEN_CODES_BELOW, 0), name, header))


def pfa_even_draw(number, code):
    """pfa_even of draw number's first integrator, from the code trimmed without mismatch."""
    return pfa_even(code, ngspice.mismatch_header(draw_seeds(number)["int1"]), f"int1_static_draw{number}")


# The second integrator's fit may leave this much of its measured response.
INT2_FIT_ERROR = 0.1

# The open-loop amplifier with the adders' legs as load and its inputs at 0.48 V,
# swept differentially through its linear range and beyond.
INT2_OPEN = """
.subckt adder_load out vadder vss
xleg_a out vadder vss rppd w=1u l=97.85u b=0
xleg_b out vadder vss rppd w=1u l=97.85u b=0
cwire out vss 50f
.ends adder_load
vdd vdd 0 {vdd}
vadder vadder 0 0.55
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vv1 v1 0 0.48
von on 0 {vdd}
voff off 0 0
vd open_d 0 0
vcm open_cm 0 0.48
eopen_p open_inp open_cm open_d 0 0.5
eopen_n open_inn open_cm open_d 0 -0.5
ibias 0 ibias {iref}
xnetwork v1 v1 sum_p sum_n open_p open_n reference hold hold_b on off vrefp vrefn vdd 0 budra_int2_network
xopen open_inp open_inn open_p open_n open_p open_n reference hold hold_b ibias vdd 0 budra_int2_ota
xload_p open_p vadder 0 adder_load
xload_n open_n vadder 0 adder_load
.control
op
dc vd -3m 3m 5u
wrdata int2_open_dc.txt v(open_p)-v(open_n)
.endc
"""


def int2_compression():
    """The amplifier's output against the output that its gain at balance would
    give, at model.INT2_SWINGS, as the mean of both signs."""
    ngspice.run("int2_open", INT2_OPEN)
    path = ngspice.workdir() / "int2_open_dc.txt"
    if not path.exists():
        raise ngspice.SimulationError("int2_open: transfer not written")
    data = np.loadtxt(path)
    return model.compression_table(data[:, 0], data[:, 1])


def second_integrator():
    """The amplifier's DC gain and open-loop gain-bandwidth, and the integrator's
    measured response from v1 to v2 and to its summing nodes, which the model's
    second integrator is fitted to."""
    figures = ngspice.run_deck("int2", ROOT / "benches" / "int2.sp")
    if any(figures.get(name, -1) <= 0 for name in ("dc_gain_db", "gbw_mhz")):
        raise ngspice.SimulationError("second integrator's gain or bandwidth not measured")
    path = ngspice.workdir() / "int2_transfer.txt"
    if not path.exists():
        raise ngspice.SimulationError("second integrator's response not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 12:
        raise ngspice.SimulationError(f"unexpected columns in {path}")
    return {"int2_gain_db": figures["dc_gain_db"], "int2_gbw": 1e6 * figures["gbw_mhz"],
            "int2_response": (data[:, 0], data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]),
            "int2_impedance": (data[:, 0], data[:, 9] + 1j * data[:, 11])}


def clock_to_dac():
    figures = ngspice.run_deck("logic_tran", ROOT / "benches" / "logic_tran.sp")
    if figures.get("errors", 1) != 0 or "clock_to_dac_ns" not in figures:
        raise ngspice.SimulationError("logic netlist failed or clock-to-DAC delay not measured")
    return {"clock_to_dac": 1e-9 * figures["clock_to_dac_ns"]}


def adder_settings():
    measured = adder.measure()
    return {"adder_v2_weight": measured["v2_weight"], "adder_direct_weight": measured["direct_weight"],
            "adder_threshold": 1e-3 * measured["threshold_mv"], "adder_tau": 1e-9 * measured["tau_ns"],
            "adder_direct_settled": 1e-2 * measured["direct_settled_pct"],
            "adder_clock_to_code": 1e-9 * measured["clock_to_code_ns"],
            "adder_kick_area": 1e-9 * measured["kick_area_ns"], "adder_kick_time": 1e-9 * measured["kick_time_ns"],
            "adder_fall_kick_area": 1e-9 * measured["fall_kick_area_ns"],
            "adder_fall_kick_time": 1e-9 * measured["fall_kick_time_ns"]}


def measure(draws=0, workers=3, code=None, readings=None, pulse_pair=False):
    """Every model setting at this corner, from the block benches, at the trimmed
    code (searched here unless given), with the comparators offset-free and the
    DAC as drawn, and the given number of mismatch draws of the comparators, the
    DAC and the first integrator's even term (model.DRAWN). A dict given as readings receives the errors that the
    fits leave, and with pulse_pair the transistors' response to a DAC pulse and
    its opposite with the loop open (benches/pulse.py)."""
    # The trim runs here while the pool measures the other blocks, and the
    # readings at the trimmed code join the pool's queue once it is known.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(passives), pool.submit(second_integrator), pool.submit(adder_settings),
                pool.submit(clock_to_dac), pool.submit(dac_levels), pool.submit(int2_compression)]
        drawn = [pool.submit(draw, number) for number in range(1, draws + 1)]
        if code is None:
            code = trim.pick(front_end.gain_readings()).code
        if pulse_pair:
            response = pool.submit(pulse_bench.transistor_response, code, 1, "pulse_pair", -1)
        swings = {name: pool.submit(swing_reading, code, swing) for name, swing in SWINGS.items()}
        even = pool.submit(pfa_even, code)
        evens = [pool.submit(pfa_even_draw, number, code) for number in range(1, draws + 1)]
        noise = pool.submit(noise_reading, code)
        admittance = pool.submit(v1_susceptance, code)

        settings = {"req": front_end.REQ, "dac_swing": ngspice.param("vrefp") - ngspice.param("vrefn"),
                    "noise_band": np.diff(model.sndr_band())[0], "rail": ngspice.param("vdd"),
                    "offset_hi": 0.0, "offset_lo": 0.0}
        for job in jobs:
            settings.update(job.result())
        fitted, int2_error = model.fit_int2(settings, *settings.pop("int2_response"))
        impedance, zout_error = model.fit_output_impedance(settings, *settings.pop("int2_impedance"))
        if max(int2_error, zout_error) > INT2_FIT_ERROR:
            raise ngspice.SimulationError(f"the second integrator's fit leaves {100 * int2_error:.1f} % of its "
                                          f"response and {100 * zout_error:.1f} % of its output impedance")
        settings.update(fitted)
        settings.update(impedance)
        settings.update({name: job.result() for name, job in swings.items()})
        settings["noise_vrms"] = noise.result()
        settings["pfa_even"] = even.result()
        settings["c_v1_parasitic"], error = model.fit_v1_parasitic(settings, *admittance.result())
        draws = [{**job.result(), "pfa_even": term.result()} for job, term in zip(drawn, evens)]
    if readings is not None:
        readings["v1_susceptance_error"] = error
        readings["int2_fit_error"] = int2_error
        readings["zout_fit_error"] = zout_error
        if pulse_pair:
            readings["pulse_pair"] = response.result()
    return code, settings, draws


def per_draw(name, values, unit, digits=2):
    for number, value in enumerate(values, 1):
        print(f"{name}_draw{number}_{unit} = {value:.{digits}f}")


def main():
    readings = {}
    code, settings, draws = measure(DRAWS, readings=readings, pulse_pair=True)
    folder = ngspice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    model.write_settings(folder / "model.settings", settings,
                         f"Generated by benches/model.py at {corner}, commit {commit.stdout.strip() or 'unknown'}.",
                         draws)

    sndrs = model.sndr_over_draws(settings, draws, folder, workers=3)
    ranges, sweeps = model.dr_over_draws(settings, draws, folder, workers=3)
    tones = model.idle_tones_over_draws(settings, draws, folder, workers=3)
    for number, sweep in enumerate(sweeps, 1):
        points = ", ".join(f"{level:.0f}: {value:.1f}" for level, value in zip(model.LEVELS_DBFS, sweep))
        print(f"draw {number}, SNDR in dB against dBFS: {points}", file=sys.stderr)
    levels = tones[:, :, 0]
    loudest = np.unravel_index(np.argmax(levels), levels.shape)

    # the transistors ran without mismatch, so the model takes its offset-free
    # comparators and the drawn DAC
    transistors = readings["pulse_pair"]
    modelled = model.pulse_response(settings, folder, 1, pulse_bench.AFTER, name="pulse_pair", then=-1)
    np.savetxt(folder / "pulse_pair.txt", np.column_stack([transistors, modelled]),
               header="upper and lower adder node, V differential, transistors then model, decisions "
                      f"{pulse_bench.PULSE_AT} to {pulse_bench.PULSE_AT + pulse_bench.AFTER}, generated by "
                      f"benches/model.py at {corner}, commit {commit.stdout.strip() or 'unknown'}")

    print(f"code = {code}")
    for name in ("gmr1", "gmr1_300mv", "int2_gain_db", "noise_vrms", "pfa_even"):
        print(f"{name} = {settings[name]:.5g}")
    print(f"int2_gbw_mhz = {1e-6 * settings['int2_gbw']:.2f}")
    print(f"clock_to_dac_ns = {1e9 * settings['clock_to_dac']:.3f}")
    print(f"c_v1_parasitic_pf = {1e12 * settings['c_v1_parasitic']:.4f}")
    print(f"v1_susceptance_error_pct = {100 * np.max(np.abs(readings['v1_susceptance_error'])):.3f}")
    print(f"int2_fit_error_pct = {100 * readings['int2_fit_error']:.2f}")
    print(f"int2_zout_fit_error_pct = {100 * readings['zout_fit_error']:.2f}")
    print(f"c_sum_ff = {1e15 * settings['c_sum']:.1f}")
    print(f"c2_effective_ff = {1e15 * settings['c2']:.2f}")
    print(f"dac_plus_ua = {1e6 * settings['dac_plus']:.4f}")
    print(f"dac_minus_ua = {1e6 * settings['dac_minus']:.4f}")
    for number, values in enumerate(draws, 1):
        print(f"offset_hi_draw{number}_mv = {1e3 * values['offset_hi']:.3f}")
        print(f"offset_lo_draw{number}_mv = {1e3 * values['offset_lo']:.3f}")
        print(f"dac_zero_draw{number}_na = {1e9 * values['dac_zero']:.2f}")
        print(f"dac_zero_swapped_draw{number}_na = {1e9 * values['dac_zero_swapped']:.2f}")
        print(f"pfa_even_draw{number}_per_v = {values['pfa_even']:.4f}")
    per_draw("sndr", sndrs, "db")
    per_draw("dr", ranges, "db")
    print(f"sndr_db = {min(sndrs):.2f}")
    print(f"sndr_spread_db = {max(sndrs) - min(sndrs):.2f}")
    print(f"dr_db = {min(ranges):.2f}")
    print(f"dr_spread_db = {max(ranges) - min(ranges):.2f}")
    print(f"idle_tone_dbfs = {levels[loudest]:.1f}")
    print(f"idle_tone_khz = {1e-3 * tones[loudest][1]:.2f}")
    print(f"idle_tone_dc_fs = {model.IDLE_INPUTS[loudest[1]]:g}")
    print(f"pulse_peak_mv = {1e3 * pulse.peak(transistors):.2f}")
    print(f"pulse_error_pct = {pulse.error_pct(transistors, modelled):.3f}")


if __name__ == "__main__":
    ngspice.guard(main, "model")
