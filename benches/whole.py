"""Transient fixture of the whole modulator, shared by the dc, sine, startup and
overload benches."""

import sys
from pathlib import Path

import numpy as np

from budra import ngspice

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 32e6
PERIOD = 1 / CLOCK
FULL_SCALE = 0.5    # differential volts at code +1
RESET_CYCLES = 16

FIXTURE = """
.include {root}/cells/budra.spice

* SUPPLIES AND REFERENCES
{supplies}

* MIXER OUTPUT MODEL, 1 KOHM AND 50 FF A SIDE
vip ip 0 {positive}
vin in 0 {negative}
rsp ip vinp 1k
rsn in vinn 1k
* The mixer's output and the pin carry capacitance. Without it ngspice's step
* collapsed at vinp in two of three runs after the DAC drives changed at every
* code 0, and its 0.1 ns pole is far above the band.
csp vinp 0 50f
csn vinn 0 50f

* CLOCK, RESET AND PINS
vclk clock 0 pulse(0 {{vdd}} {clock_delay} 100p 100p {high} {period})
rclk clock clk 50
vrst rst_n 0 pwl(0 0 {release} 0 {release_end} {{vdd}})
vtest test 0 0
{trim}
xdut vinp vinn vrefp vrefn iref clk rst_n test trim0 trim1 trim2 trim3 trim4 code_p code_n atp atn vdd 0 budra

{pins}{options}
"""

TEST_PINS = """* TEST PINS
* atp and atn, the test-mode outputs, see a pad with its ESD or a test bus,
* 1 pF each. Left open in conversion they floated on their couplings (11.6 fF
* to vinp, 25 fF to each other and to the gate line of C1's short) and
* ngspice's step collapsed at vinp at clock edges (doc/failures.md).
catp atp 0 1p
catn atn 0 1p
"""

STEADY = """vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
iiref vdd iref {iref}"""

# VREFP rises with VDD and stops at its working value, so no DAC switch sees a
# reference above its well.
RAMPED = """vdd vdd 0 pwl(0 0 {ramp} {{vdd}})
vrp vrefp 0 pwl(0 0 {{{ramp} * vrefp / vdd}} {{vrefp}})
vrn vrefn 0 pwl(0 0 {{{ramp} * vrefn / vdd}} {{vrefn}})
iiref vdd iref pwl(0 0 {ramp} {{iref}})"""

# A 2 ns print step cut a 76-cycle run by a quarter against 0.5 ns and gave the
# same codes. reltol = 1e-3 keeps the whole circuit's PSP devices (about 560 with
# the extracted budra_int1) within the sine bench's time. cshunt puts 0.1 fF on every node, far below the wire loads, and stops the step collapse that
# the StrongARMs' regeneration caused. A run that still stops on 'timestep too
# small' is repeated once at reltol = 1e-4.
FAST = ".option method=gear reltol=1e-3 vntol=1e-5 cshunt=1e-16"
SAFE = ".option method=gear reltol=1e-4 cshunt=1e-16"


def trim_sources(code, ramp=0.0):
    high = f"pwl(0 0 {ramp} {{vdd}})" if ramp else "{vdd}"
    return "\n".join(f"vt{bit} trim{bit} 0 {high if code >> bit & 1 else 0}" for bit in range(5))


def run(name, code, cycles, positive, negative, ramp=0.0, timeout=1800, probes=(), supplies=None, raw=()):
    """Reset for RESET_CYCLES, then convert for cycles. With a ramp (seconds, a
    whole number of periods), the supplies, references and high pins rise from zero
    and the clock starts once they are up. Returns the code at every clock after
    reset, the supply power in mW (each reference current counted at VDD) and the
    sampling instants. A record longer than the benches' needs a longer timeout
    (seconds of ngspice). Probes (nodes such as xdut.xanalog.v1p) are written at the print
    step to NAME_probes.txt in the run's folder. Supplies, a deck like STEADY, takes
    its place, and raw vectors (such as i(vrn)) are written at every time point
    that ngspice took, before the print step, to NAME_raw.txt."""
    extra = (probes, supplies, raw)
    try:
        return _run(name, code, cycles, positive, negative, ramp, FAST, timeout, extra)
    except ngspice.SimulationError:
        log = ngspice.workdir() / f"{name}.log"
        if not log.exists() or "Timestep too small" not in log.read_text():
            raise
        print(f"{name}: timestep too small, repeated with {SAFE}", file=sys.stderr)
        return _run(name + "_safe", code, cycles, positive, negative, ramp, SAFE, timeout, extra)


def _run(name, code, cycles, positive, negative, ramp, options, timeout, extra):
    probes, supplies, raw = extra
    release = ramp + RESET_CYCLES * PERIOD
    stop = ramp + (RESET_CYCLES + cycles + 0.75) * PERIOD
    if supplies is None:
        supplies = RAMPED.format(ramp=ramp) if ramp else STEADY
    fixture = FIXTURE.format(root=ROOT, supplies=supplies, pins=TEST_PINS, positive=positive, negative=negative,
                             clock_delay=ramp + PERIOD / 2, high=PERIOD / 2 - 100e-12, period=PERIOD,
                             release=release, release_end=release + 1e-9, trim=trim_sources(code, ramp),
                             options=options)
    probed = "".join(f" v({node})" for node in probes)
    written = f"\nwrdata {name}_probes.txt{probed}" if probes else ""
    unsampled = "".join(f" {vector}" for vector in raw if vector not in ("i(vdd)", "i(vrp)"))
    kept = f"\nwrdata {name}_raw.txt" + "".join(f" {vector}" for vector in raw) if raw else ""
    control = f"""
.control
save v(code_p) v(code_n) i(vdd) i(vrp){probed}{unsampled}
tran 2n {stop}
meas tran idd avg i(vdd) from={release} to={stop}
meas tran iref avg i(vrp) from={release} to={stop}
echo "@power $&idd $&iref"{kept}
linearize v(code_p) v(code_n){probed}
wrdata {name}_codes.txt v(code_p) v(code_n){written}
.endc
"""
    rows = ngspice.run(name, fixture + control, timeout=timeout, klu=True)
    if "power" not in rows:
        raise ngspice.SimulationError(f"{name}: supply current not measured")
    idd, ivrefp = rows["power"][0]
    # both sources deliver current, so ngspice reads both negative
    if idd >= 0 or ivrefp >= 0:
        raise ngspice.SimulationError(f"{name}: supply currents read {idd:.4g} A and {ivrefp:.4g} A, "
                                      "a source that sinks current")
    vdd = ngspice.param("vdd")
    power_mw = -1e3 * vdd * (idd + ivrefp)
    data = np.loadtxt(ngspice.workdir() / f"{name}_codes.txt")
    time, code_p, code_n = data[:, 0], data[:, 1], data[:, 3]
    # rising edges at (n + 1/2) T after the ramp; sample half a period later
    instants = ramp + (np.arange(RESET_CYCLES, RESET_CYCLES + cycles) + 1.0) * PERIOD
    if instants[-1] > time[-1]:
        raise ngspice.SimulationError(f"{name}: transient ended early")
    half = vdd / 2
    high = np.interp(instants, time, code_p) > half
    low = np.interp(instants, time, code_n) > half
    if np.any(high & low):
        raise ngspice.SimulationError(f"{name}: code_p and code_n both high")
    return high.astype(int) - low.astype(int), power_mw, instants
