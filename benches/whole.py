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
{clock}
rclk clock clk 50
{reset}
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

def clock_source(delay, high=True):
    """The clock with 100 ps edges, rising first at delay, or with high=False
    falling first there."""
    levels = "0 {vdd}" if high else "{vdd} 0"
    return f"vclk clock 0 pulse({levels} {delay} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})"


def reset_source(release):
    return f"vrst rst_n 0 pwl(0 0 {release} 0 {release + 1e-9} {{vdd}})"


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
        header=None, max_step=None):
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
    corner's. max_step (seconds) bounds ngspice's time step."""
    extra = (probes, supplies, raw, name, header, max_step)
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
    probes, supplies, raw, files, header, max_step = extra
    release = ramp + RESET_CYCLES * PERIOD
    stop = ramp + (RESET_CYCLES + cycles + 0.75) * PERIOD
    if supplies is None:
        supplies = RAMPED.format(ramp=ramp) if ramp else STEADY
    fixture = FIXTURE.format(root=ROOT, supplies=supplies, pins=TEST_PINS, positive=positive, negative=negative,
                             clock=clock_source(ramp + PERIOD / 2), reset=reset_source(release),
                             trim=trim_sources(code, ramp), options=options)
    probed = "".join(f" v({node})" for node in probes)
    written = f"\nwrdata {files}_probes.txt{probed}" if probes else ""
    unsampled = "".join(f" {vector}" for vector in raw if vector not in ("i(vdd)", "i(vrp)", "i(vrn)"))
    kept = f"\nwrdata {files}_raw.txt" + "".join(f" {vector}" for vector in raw) if raw else ""
    control = f"""
.control
save v(code_p) v(code_n) i(vdd) i(vrp) i(vrn){probed}{unsampled}
tran 2n {stop}{f" 0 {max_step}" if max_step else ""}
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


# SEGMENTED RECORDS
# A record of thousands of cycles meets a time-step collapse about once in 1,000
# cycles (doc/failures.md), and a stopped run loses all of its record. A long
# record therefore runs in segments. Each segment starts from every node voltage
# of the last one's end, and a segment that stops is repeated alone.
SEGMENT_CYCLES = 128
# Segments end this long after a rising clock edge, when the DAC has settled,
# the comparators are in precharge and the latches hold.
SNAPSHOT = 11e-9


def read_state(path):
    """Node voltages at the last point of an ngspice binary raw file, by node
    name; branch currents and device-internal nodes are left out."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ngspice.SimulationError(f"{path}: not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    count = points = None
    names, listing = [], False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing and line.strip():
            fields = line.split()
            names.append((fields[1], fields[2]))
    if count is None or points is None or len(names) != count:
        raise ngspice.SimulationError(f"{path}: raw header not read ({len(names)} of {count} variables)")
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != count * points:
        raise ngspice.SimulationError(f"{path}: {values.size} values where the header promises {count * points}")
    last = values.reshape(points, count)[-1]
    state = {}
    for (name, kind), value in zip(names, last):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        state[node] = float(value)
    if not state:
        raise ngspice.SimulationError(f"{path}: no node voltages")
    return state


def record(name, code, cycles, amplitude, frequency, timeout, probes=(), header=None, max_step=None,
           segment=SEGMENT_CYCLES):
    """Reset for RESET_CYCLES, then convert a differential tone of amplitude
    (volts, peak) at frequency about the input common mode for cycles, in segments
    of `segment` cycles. The tone runs from time zero. Returns the code at every
    clock after reset and the sampling instants, and writes the probes' values at
    those instants to NAME_probes.txt. timeout bounds each segment's ngspice run."""
    vcm = ngspice.param("vcm")
    codes, instants, sampled = [], [], []
    state, start, done = None, 0.0, 0
    index = 0
    while done < cycles:
        length = min(segment, cycles - done)
        first = RESET_CYCLES + done
        end = (first + length + 0.5) * PERIOD + SNAPSHOT
        wanted = (np.arange(first, first + length) + 1.0) * PERIOD
        deck = f"{name}_{index:03d}"
        result = repeated(deck, lambda run_name, options: _segment(
            run_name, code, start, end, wanted, vcm, amplitude, frequency, state, options, timeout, probes,
            header, max_step))
        segment_codes, segment_probes, state = result
        codes.append(segment_codes)
        instants.append(wanted)
        sampled.append(segment_probes)
        start, done, index = end, done + length, index + 1
    instants = np.concatenate(instants)
    if probes:
        np.savetxt(ngspice.workdir() / f"{name}_probes.txt", np.column_stack([instants, np.vstack(sampled)]),
                   header="instant " + " ".join(probes))
    return np.concatenate(codes), instants


def _segment(name, code, start, end, wanted, vcm, amplitude, frequency, state, options, timeout, probes,
             header, max_step):
    phase = (360.0 * frequency * start) % 360.0
    tone = (f"dc {vcm} sin({vcm} {amplitude / 2} {frequency} 0 0 {phase})",
            f"dc {vcm} sin({vcm} {-amplitude / 2} {frequency} 0 0 {phase})")
    if state is None:
        clock, reset = clock_source(PERIOD / 2), reset_source(RESET_CYCLES * PERIOD)
    else:
        # the clock is high at the start, so the segment's clock falls first
        clock, reset = clock_source(PERIOD / 2 - SNAPSHOT, high=False), "vrst rst_n 0 {vdd}"
    fixture = FIXTURE.format(root=ROOT, supplies=STEADY, pins=TEST_PINS, positive=tone[0], negative=tone[1],
                             clock=clock, reset=reset, trim=trim_sources(code), options=options)
    if state is not None:
        fixture += "".join(f".ic v({node})={value:.9g}\n" for node, value in state.items())
    stop = end - start
    probed = "".join(f" v({node})" for node in probes)
    control = f"""
.control
save all
tran 2n {stop}{f" 0 {max_step}" if max_step else ""}
set filetype=binary
write {name}_state.raw
linearize v(code_p) v(code_n){probed}
wrdata {name}_codes.txt v(code_p) v(code_n){probed}
.endc
"""
    ngspice.run(name, fixture + control, timeout=timeout, klu=True, header=header)
    folder = ngspice.workdir()
    final = read_state(folder / f"{name}_state.raw")
    (folder / f"{name}_state.raw").unlink()
    data = np.loadtxt(folder / f"{name}_codes.txt")
    local = wanted - start
    time = data[:, 0]
    if local[-1] > time[-1]:
        raise ngspice.SimulationError(f"{name}: transient ended early")
    half = ngspice.param("vdd") / 2
    high = np.interp(local, time, data[:, 1]) > half
    low = np.interp(local, time, data[:, 3]) > half
    if np.any(high & low):
        raise ngspice.SimulationError(f"{name}: code_p and code_n both high")
    values = np.column_stack([np.interp(local, time, data[:, 5 + 2 * column]) for column in range(len(probes))]) \
        if probes else np.zeros((local.size, 0))
    return high.astype(int) - low.astype(int), values, final
