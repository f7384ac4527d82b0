#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import ngspice, trim  # noqa: E402
import front_end  # noqa: E402

START = 10.0
STOP = 2e9
POINTS = 20  # a decade

# Front end at code 0 with the PFA's common-mode loop brought out on two nets,
# and the second integrator opened between its amplifier and its network.
BLOCKS = (front_end.FIXTURE
          .replace("cmfb cmfb vdd 0 budra_int1", "pfa_cm_out pfa_cm_in vdd 0 budra_int1")
          + """
* SECOND INTEGRATOR
xnetwork v1p v1n sum_p sum_n v2p v2n reference hold hold_b legs_on c2_short vrefp vrefn vdd 0 budra_int2_network
xamplifier sum_p sum_n amp_p amp_n v2p v2n reference hold hold_b iint2 vdd 0 budra_int2_ota
xadd v2p v2n ddp1 ddp2 ddn1 ddn2 vrefp vrefn hip hin lop lon 0 budra_adder

* WIRE LOADS OF THE TOP LEVEL
cw_v1p v1p 0 30f
cw_v1n v1n 0 30f
cw_v2p v2p 0 20f
cw_v2n v2n 0 20f
cw_hip hip 0 5f
cw_hin hin 0 5f
cw_lop lop 0 5f
cw_lon lon 0 5f

* TIAN PROBES
vprobe_p amp_p v2p dc 0 ac 0
vprobe_n amp_n v2n dc 0 ac 0
iinject_p 0 v2p dc 0 ac 0
iinject_n 0 v2n dc 0 ac 0
vprobe_pfa pfa_cm_out pfa_cm_in dc 0 ac 0
iinject_pfa 0 pfa_cm_in dc 0 ac 0
""")

# legs_on, c2_short, c1_short, tp_on
MODES = {
    "conversion": (1, 0, 0, 0),
    "test": (0, 1, 0, 1),
    "reset": (1, 1, 1, 0),
}
SOURCES = ("vtest", "vc2", "vc1", "vtp")
# vdiff is the fixture's input source, silent here
PROBES = ("vprobe_p", "vprobe_n", "iinject_p", "iinject_n", "vprobe_pfa", "iinject_pfa", "vdiff")


def excite(active):
    """ac settings that leave only the named sources driving, each as (magnitude, phase)."""
    lines = []
    for name in PROBES:
        magnitude, phase = active.get(name, (0, 0))
        lines += [f"alter @{name}[acmag] = {magnitude}", f"alter @{name}[acphase] = {phase}"]
    return lines


def analysis(name, active, vectors):
    lines = excite(active) + [f"ac dec {POINTS} {START} {STOP}"]
    columns = []
    for expression in vectors:
        columns += [f"real({expression})", f"imag({expression})"]
    return lines + [f"wrdata {name}.txt " + " ".join(columns)]


def mode_lines(mode, code):
    lines = [front_end.set_code(code)]
    for source, level in zip(SOURCES, MODES[mode]):
        lines.append(f"alter {source} dc = {'$vddv' if level else 0}")
    # common mode: both outputs driven in phase; difference: in antiphase
    lines += analysis(f"{mode}_cm_v", {"vprobe_p": (1, 0), "vprobe_n": (1, 0)},
                      ["v(amp_p) + v(amp_n)", "v(v2p) + v(v2n)"])
    lines += analysis(f"{mode}_cm_i", {"iinject_p": (1, 0), "iinject_n": (1, 0)},
                      ["i(vprobe_p) + i(vprobe_n)"])
    if mode == "conversion":
        lines += analysis("conversion_dm_v", {"vprobe_p": (1, 0), "vprobe_n": (1, 180)},
                          ["v(amp_p) - v(amp_n)", "v(v2p) - v(v2n)"])
        lines += analysis("conversion_dm_i", {"iinject_p": (1, 0), "iinject_n": (1, 180)},
                          ["i(vprobe_p) - i(vprobe_n)"])
        lines += analysis("conversion_pfa_v", {"vprobe_pfa": (1, 0)}, ["v(pfa_cm_out)", "v(pfa_cm_in)"])
        lines += analysis("conversion_pfa_i", {"iinject_pfa": (1, 0)}, ["i(vprobe_pfa)"])
    return lines


def read(name):
    path = ngspice.workdir() / f"{name}.txt"
    if not path.exists():
        raise ngspice.SimulationError(f"stability: {name} not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < POINTS * 6:
        raise ngspice.SimulationError(f"stability: {name} is short")
    frequency = data[:, 0]
    values = [data[:, 4 * k + 1] + 1j * data[:, 4 * k + 3] for k in range(data.shape[1] // 4)]
    return frequency, values


def loop_gain(name, injected):
    """Tian's loop gain from a voltage run and a current run. injected is the
    total test current (1 a side, so 2 for a pair)."""
    frequency, (va, vb) = read(name + "_v")
    frequency_i, (ia,) = read(name + "_i")
    if len(frequency) != len(frequency_i):
        raise ngspice.SimulationError(f"stability: {name} runs disagree")
    tv = -va / vb
    ti = -ia / (ia + injected)
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def margin(frequency, gain, name):
    """Phase margin at the highest unity-gain crossing, and that frequency."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    falling = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0 or not np.all(np.isfinite(gain)):
        raise ngspice.SimulationError(f"stability: {name} loop gain never falls through 1")
    k = falling[-1]
    weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    crossing = np.exp(np.log(frequency[k]) + weight * (np.log(frequency[k + 1]) - np.log(frequency[k])))
    phase_at = phase[k] + weight * (phase[k + 1] - phase[k])
    return 180 + phase_at, crossing, magnitude[0]


def main():
    chosen = trim.pick(front_end.gain_readings())
    body = BLOCKS + front_end.tester()
    lines = []
    for mode in MODES:
        lines += mode_lines(mode, chosen.code)
    ngspice.run("stability", ".option method=gear reltol=1e-4\n" + body + front_end.control(lines))

    figures = {"int2_dm": margin(*loop_gain("conversion_dm", 2), "differential")}
    for mode in MODES:
        figures[f"int2_cm_{mode}"] = margin(*loop_gain(f"{mode}_cm", 2), f"{mode} common-mode")
    figures["pfa_cm"] = margin(*loop_gain("conversion_pfa", 1), "PFA common-mode")

    print(f"code = {chosen.code}")
    for key, (pm, ugf, low) in figures.items():
        if key.startswith("int2_cm_"):
            print(f"int2_cm_pm_{key[len('int2_cm_'):]}_deg = {pm:.2f}")
        else:
            print(f"{key}_pm_deg = {pm:.2f}")
        print(f"{key}_ugf_mhz = {ugf / 1e6:.3f}")
        print(f"{key}_low_gain_db = {20 * np.log10(low):.1f}")
    print(f"int2_cm_pm_deg = {min(figures[f'int2_cm_{mode}'][0] for mode in MODES):.2f}")

if __name__ == "__main__":
    ngspice.guard(main, "stability")
