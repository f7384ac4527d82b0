"""The whole modulator with its loop opened at the quantizer, for the model
bench's pulse response."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import ngspice, pulse  # noqa: E402
import whole  # noqa: E402

PULSE_AT = 8                # decision of the pulse, counted from reset release
AFTER = 12
FORCED_DELAY = 1e-9         # forced decision after the falling clock edge, as a comparator's output
EDGE = 100e-12
SOURCE_OHMS = 1e3

FIXTURE = """
.include {root}/cells/budra.spice

* SUPPLIES AND REFERENCES
{supplies}

* MIXER OUTPUT MODEL AT ZERO INPUT, 1 KOHM AND 50 FF A SIDE
vip ip 0 {vcm}
vin in 0 {vcm}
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

* LOOP OPEN AT THE QUANTIZER
* The comparators run on their outputs cmp_hi and cmp_lo alone, and the logic
* takes the forced decisions in their place.
xanalog vinp vinn vrefp vrefn iref clk trim0 trim1 trim2 trim3 trim4 atp atn cmp_hi cmp_lo
+ element_p1 element_p2 element_n1 element_n2 c1_short c2_short legs_on tp_on vdd 0 budra_analog
vforce_hi forced_hi 0 {forced_hi}
vforce_lo forced_lo 0 {forced_lo}
rforce_hi forced_hi above_hi {source}
rforce_lo forced_lo above_lo {source}
xlogic clk rst_n test above_hi above_lo code_p code_n element_p1 element_p2 element_n1 element_n2
+ c1_short c2_short legs_on tp_on vdd 0 budra_logic
cw_cp code_p 0 20f
cw_cn code_n 0 20f

{pins}{options}
"""

NODES = ["clk", "xanalog.hip", "xanalog.hin", "xanalog.lop", "xanalog.lon"]


def decision_time(k):
    """Falling clock edge of decision k; reset is released at decision 0."""
    return (whole.RESET_CYCLES + k) * whole.PERIOD


def forced(level, net, then=0):
    """Forced comparator output: code 0 (above_hi low, above_lo high) at every
    decision but PULSE_AT, which takes the given level, and the one after it,
    which takes `then`."""
    def high(code):
        return code > 0 if net == "hi" else code >= 0

    codes = {PULSE_AT: level, PULSE_AT + 1: then}
    points = [(0.0, high(0))]
    for decision in (PULSE_AT, PULSE_AT + 1, PULSE_AT + 2):
        before, now = high(codes.get(decision - 1, 0)), high(codes.get(decision, 0))
        if now != before:
            start = decision_time(decision) + FORCED_DELAY
            points += [(start, before), (start + EDGE, now)]
    if len(points) == 1:
        return "dc {vdd}" if points[0][1] else "dc 0"
    return "pwl(" + " ".join(f"{t:.6e} {'{vdd}' if value else 0}" for t, value in points) + ")"


def transistor_response(code, level=1, name="pulse", then=0):
    """Differential upper (hip - hin) and lower (lop - lon) adder nodes at
    decision PULSE_AT and the AFTER decisions after it, in volts, with the loop
    open at the quantizer, one decision of the given level forced and `then`
    at the decision after it."""
    if level not in (1, -1) or then not in (-1, 0, 1):
        raise ValueError(f"levels {level} and {then} are not codes")
    return whole.repeated(name, lambda deck, options: _response(code, level, deck, options, then))


def _response(code, level, name, options, then):
    period = whole.PERIOD
    release = decision_time(0)
    last = decision_time(PULSE_AT + AFTER)
    stop = last + period / 4
    fixture = FIXTURE.format(root=whole.ROOT, supplies=whole.STEADY, pins=whole.TEST_PINS, vcm=ngspice.param("vcm"),
                             clock_delay=period / 2,
                             high=period / 2 - EDGE, period=period, release=release,
                             release_end=release + 1e-9, trim=whole.trim_sources(code),
                             forced_hi=forced(level, "hi", then), forced_lo=forced(level, "lo", then),
                             source=SOURCE_OHMS, options=options)
    saved = " ".join(f"v({node})" for node in NODES)
    control = f"""
.control
save {saved}
tran 0.5n {stop}
wrdata {name}_nodes.txt {saved}
.endc
"""
    ngspice.run(name, fixture + control, klu=True)
    path = ngspice.workdir() / f"{name}_nodes.txt"
    if not path.exists():
        raise ngspice.SimulationError(f"{name}: no waveform written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NODES):
        raise ngspice.SimulationError(f"{name}: unexpected waveform columns")
    time = data[:, 0]
    wave = dict(zip(NODES, data[:, 1::2].T))
    if time[-1] < last + period / 8:
        raise ngspice.SimulationError(f"{name}: transient ended early")

    # Each node is taken at the 50 % crossing of the falling edge at the
    # comparators' clk pin, which is the input that the comparator resolves. The
    # strobe buffer then turns the tail on, and the nodes start to move 60 ps
    # (ff_hot) to 125 ps (ss_cold) after the crossing, by up to 250 mV
    # differential with the large inputs after the pulse. A later instant would
    # read part of that kick.
    upper = wave["xanalog.hip"] - wave["xanalog.hin"]
    lower = wave["xanalog.lop"] - wave["xanalog.lon"]
    expected = [decision_time(k) for k in range(PULSE_AT, PULSE_AT + AFTER + 1)]
    vdd = ngspice.param("vdd")
    try:
        return pulse.at_edges(time, wave["clk"], [upper, lower], vdd / 2, expected, period / 4)
    except ValueError as error:
        raise ngspice.SimulationError(f"{name}: {error}") from error
