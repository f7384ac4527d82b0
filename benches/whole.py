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
* 1 pF each. Open, they would float in conversion on their couplings (11.6 fF
* to vinp, 25 fF to each other and to the gate line of C1's short).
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
# same codes. reltol = 1e-3 keeps the whole circuit's PSP devices within the sine
# bench's time. cshunt puts 0.1 fF on every node, far below the wire loads, and
# stops the step collapse that the StrongARMs' regeneration caused.
FAST = ".option method=gear reltol=1e-3 vntol=1e-5 cshunt=1e-16"
# Some runs still stop on 'timestep too small' at a clock edge, each at the same
# instant every time it runs (doc/failures.md). A stopped run is repeated with
# abstol = 0.1 nA, which costs no more and takes another path through the edge,
# and then once more at reltol = 1e-4, which costs about twice as much.
RETRIES = (("retry", FAST + " abstol=1e-10"), ("safe", ".option method=gear reltol=1e-4 cshunt=1e-16"))


def trim_sources(code, ramp=0.0):
    high = f"pwl(0 0 {ramp} {{vdd}})" if ramp else "{vdd}"
    return "\n".join(f"vt{bit} trim{bit} 0 {high if code >> bit & 1 else 0}" for bit in range(5))


def run(name, code, cycles, positive, negative, ramp=0.0, timeout=1800, probes=(), supplies=None, raw=(),
        header=None):
    """Reset for RESET_CYCLES, then convert for cycles. With a ramp (seconds, a
    whole number of periods), the supplies, references and high pins rise from zero
    and the clock starts once they are up. Returns the code at every clock after
    reset, the supply power in mW (each reference current counted at VDD) and the
    sampling instants. A record longer than the benches' needs a longer timeout
    (seconds of ngspice). Probes (nodes such as xdut.xanalog.v1p) are written at the print
    step to NAME_probes.txt in the run's folder. Supplies, a deck like STEADY, takes
    its place, and raw vectors (such as i(vrn)) are written at every time point
    that ngspice took, before the print step, to NAME_raw.txt. A repeated run
    writes its files under NAME too. A header (ngspice.mismatch_header) replaces the
    corner's."""
    extra = (probes, supplies, raw, name, header)
    return repeated(name, lambda deck, options: _run(deck, code, cycles, positive, negative, ramp, options,
                                                      timeout, extra))


def repeated(name, attempt):
    """attempt(deck, options) with FAST, and again with each of RETRIES while it
    stops on 'timestep too small'."""
    attempts = [(name, FAST)] + [(f"{name}_{suffix}", options) for suffix, options in RETRIES]
    for number, (deck, options) in enumerate(attempts):
        try:
            return attempt(deck, options)
        except ngspice.SimulationError:
            log = ngspice.workdir() / f"{deck}.log"
            if number == len(attempts) - 1 or not log.exists() or "Timestep too small" not in log.read_text():
                raise
            print(f"{deck}: timestep too small, repeated with {attempts[number + 1][1]}", file=sys.stderr)


def _run(name, code, cycles, positive, negative, ramp, options, timeout, extra):
    probes, supplies, raw, files, header = extra
    release = ramp + RESET_CYCLES * PERIOD
    stop = ramp + (RESET_CYCLES + cycles + 0.75) * PERIOD
    if supplies is None:
        supplies = RAMPED.format(ramp=ramp) if ramp else STEADY
    fixture = FIXTURE.format(root=ROOT, supplies=supplies, pins=TEST_PINS, positive=positive, negative=negative,
                             clock_delay=ramp + PERIOD / 2, high=PERIOD / 2 - 100e-12, period=PERIOD,
                             release=release, release_end=release + 1e-9, trim=trim_sources(code, ramp),
                             options=options)
    probed = "".join(f" v({node})" for node in probes)
    written = f"\nwrdata {files}_probes.txt{probed}" if probes else ""
    unsampled = "".join(f" {vector}" for vector in raw if vector not in ("i(vdd)", "i(vrp)", "i(vrn)"))
    kept = f"\nwrdata {files}_raw.txt" + "".join(f" {vector}" for vector in raw) if raw else ""
    control = f"""
.control
save v(code_p) v(code_n) i(vdd) i(vrp) i(vrn){probed}{unsampled}
tran 2n {stop}
meas tran idd avg i(vdd) from={release} to={stop}
meas tran iref avg i(vrp) from={release} to={stop}
meas tran irefn avg i(vrn) from={release} to={stop}
echo "@power $&idd $&iref"
echo "@refn $&irefn"{kept}
linearize v(code_p) v(code_n){probed}
wrdata {name}_codes.txt v(code_p) v(code_n){written}
.endc
"""
    rows = ngspice.run(name, fixture + control, timeout=timeout, klu=True, header=header)
    if "power" not in rows:
        raise ngspice.SimulationError(f"{name}: supply current not measured")
    idd, ivrefp = rows["power"][0]
    # both sources deliver current, so ngspice reads both negative
    if idd >= 0 or ivrefp >= 0:
        raise ngspice.SimulationError(f"{name}: supply currents read {idd:.4g} A and {ivrefp:.4g} A, "
                                      "a source that sinks current")
    if "refn" not in rows:
        raise ngspice.SimulationError(f"{name}: VREFN current not measured")
    vdd = ngspice.param("vdd")
    power_mw = -1e3 * vdd * (idd + ivrefp)
    # average current that each pin's source delivers (negative: it sinks)
    currents = {"vdd_ua": -1e6 * idd, "vrefp_ua": -1e6 * ivrefp, "vrefn_ua": -1e6 * rows["refn"][0][0],
                "iref_ua": 1e6 * ngspice.param("iref")}
    (ngspice.workdir() / f"{files}_pins.txt").write_text(
        "".join(f"{key} = {value:.3f}\n" for key, value in currents.items()))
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


# STATE RECOVERY
# The loop's states probed at every falling clock edge, where the comparators
# decide and the model reads them too.
STATES = ("xdut.xanalog.v1p", "xdut.xanalog.v1n", "xdut.xanalog.v2p", "xdut.xanalog.v2n")
# the settled band: the end of the record, widened by a tenth of its width a side
BAND_CYCLES = 96
BAND_MARGIN = 0.1


def pin_currents(name):
    """Average current of each supply and reference pin in run NAME, in uA, as the
    pin's source delivers it (negative: the source sinks)."""
    path = ngspice.workdir() / f"{name}_pins.txt"
    return {key.strip(): float(value) for key, _, value in
            (line.partition("=") for line in path.read_text().splitlines())}


def states_settled(name, instants):
    """Index of the first cycle from which differential v1 and v2 stay within the
    band that each occupies over the last BAND_CYCLES cycles of the record, widened
    by BAND_MARGIN of its width on each side, from the probes of run NAME (whole.run
    with probes=STATES). The sinc3 window does not bound it from below, so it shows
    how fast the loop itself reaches its working trajectory."""
    path = ngspice.workdir() / f"{name}_probes.txt"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(STATES):
        raise ngspice.SimulationError(f"{path}: expected {len(STATES)} probes")
    if instants.size < 2 * BAND_CYCLES:
        raise ngspice.SimulationError(f"{name}: {instants.size} cycles, fewer than twice the band's {BAND_CYCLES}")
    time = data[:, 0]
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ngspice.SimulationError(f"{path}: the probes do not cover the record")
    v1p, v1n, v2p, v2n = (data[:, 2 * index + 1] for index in range(len(STATES)))
    outside = np.zeros(instants.size, dtype=bool)
    for positive, negative in ((v1p, v1n), (v2p, v2n)):
        state = np.interp(instants, time, positive - negative)
        low, high = state[-BAND_CYCLES:].min(), state[-BAND_CYCLES:].max()
        margin = BAND_MARGIN * (high - low)
        outside |= (state < low - margin) | (state > high + margin)
    found = np.flatnonzero(outside)
    return 0 if found.size == 0 else int(found[-1]) + 1
