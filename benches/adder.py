"""Step response of the adder nodes with the comparators, the direct-path switches
and their code drivers, for the loop study and the model."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from budra import ngspice  # noqa: E402

PERIOD = 1 / 32e6
FIRST_RISE = 5e-9
CODE_DELAY = 0.9e-9         # driver input edge after the clock's rising edge
V2_COMMON = 0.55
V2_STEP = 0.2               # differential
TEST_CURRENT = 1e-6
SETTLE_CYCLES = 4
LEVELS = {0: 0, 4: 1, 9: -1, 14: 0}     # code from each rising edge on
V2_CYCLE = 19
STOP_CYCLE = 24


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def level_at(cycle):
    return LEVELS[max(k for k in LEVELS if k <= cycle)]


def code_pwl(net):
    """Driver input for an element drive, code 0 in its first state; the driver
    inverts."""
    def value(level):
        high = {"element_p1": level == 1, "element_p2": level != -1,
                "element_n1": level == -1, "element_n2": level != 1}[net]
        return "0" if high else "{vdd}"
    points = [(0.0, value(level_at(0)))]
    for cycle in sorted(LEVELS)[1:]:
        start = rise(cycle) + CODE_DELAY
        points += [(start, value(level_at(cycle - 1))), (start + 100e-12, value(level_at(cycle)))]
    return "pwl(" + " ".join(f"{t:.4e} {v}" for t, v in points) + ")"


def v2_pwl(sign):
    start = rise(V2_CYCLE) + CODE_DELAY
    low = f"{{{V2_COMMON - sign * V2_STEP / 4}}}"
    high = f"{{{V2_COMMON + sign * V2_STEP / 4}}}"
    return f"pwl(0 {low} {start:.4e} {low} {start + 100e-12:.4e} {high})"


def deck():
    stop = rise(STOP_CYCLE)
    drivers = "\n".join(
        f"vdrive_{net} drive_{net} 0 {code_pwl(net)}\n"
        f"xdrive_{net}_p {net} drive_{net} vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
        f"xdrive_{net}_n {net} drive_{net} 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"
        f"cw_{net} {net} 0 20f"
        for net in ("element_p1", "element_p2", "element_n1", "element_n2"))
    return f"""
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES
vdd vdd 0 {{vdd}}
vrp vrefp 0 {{vrefp}}
vrn vrefn 0 {{vrefn}}

* CLOCK THROUGH 50 OHM
vclk clock 0 pulse(0 {{vdd}} {FIRST_RISE} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
rclk clock clk 50
cw_clk clk 0 30f

* SECOND INTEGRATOR OUTPUT, ITS CLOSED-LOOP OUTPUT RESISTANCE
vv2p v2p_source 0 {v2_pwl(1)}
vv2n v2n_source 0 {v2_pwl(-1)}
rv2p v2p_source v2p 200
rv2n v2n_source v2n 200
cw_v2p v2p 0 20f
cw_v2n v2n 0 20f

* FIRST INTEGRATOR NODES, HELD BY C1 AND THE PFA
vv1 v1 0 0.48
rv1p v1 v1p 1k
rv1n v1 v1n 1k
cv1p v1p 0 16p
cv1n v1n 0 16p

* ELEMENT DRIVERS, LIKE THE LOGIC'S FLOPS
{drivers}

* BLOCKS
xdac v1p v1n element_p1 element_p2 element_n1 element_n2 ddp1 ddp2 ddn1 ddn2 vrefp vrefn vdd 0 budra_dac
xadd v2p v2n ddp1 ddp2 ddn1 ddn2 vrefp vrefn hip hin lop lon 0 budra_adder
xcmphi hip hin clk above_hi above_hi_b vdd 0 budra_cmp
xcmplo lop lon clk above_lo above_lo_b vdd 0 budra_cmp

* WIRE LOADS AS IN THE TOP LEVEL
cw_hip hip 0 5f
cw_hin hin 0 5f
cw_lop lop 0 5f
cw_lon lon 0 5f
cw_ahi above_hi 0 5f
cw_alo above_lo 0 5f
cw_ddp1 ddp1 0 10f
cw_ddp2 ddp2 0 10f
cw_ddn1 ddn1 0 10f
cw_ddn2 ddn2 0 10f

* NODE RESISTANCE PROBES
ihi 0 hip dc 0
ilo 0 lop dc 0

.control
op
let hip0 = v(hip)
let lop0 = v(lop)
let threshold = (v(lop) - v(lon) - v(hip) + v(hin)) / 2
let common = (v(hip) + v(hin) + v(lop) + v(lon)) / 4
echo "@rest $&hip0 $&lop0"
echo "@common $&common"
echo "@threshold $&threshold"
alter ihi dc = {TEST_CURRENT}
alter ilo dc = {TEST_CURRENT}
op
let hip1 = v(hip)
let lop1 = v(lop)
echo "@probed $&hip1 $&lop1"
alter ihi dc = 0
alter ilo dc = 0
save v(hip) v(hin) v(lop) v(lon) v(clk) v(element_p1) v(element_p2) v(v2p) v(v2n)
tran 10p {stop} 0 20p
wrdata adder_wave.txt v(hip) v(hin) v(lop) v(lon) v(clk) v(element_p1) v(element_p2) v(v2p) v(v2n)
.endc
"""


def crossings(time, wave, level, direction):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[~above[index]]
    else:
        index = index[above[index]]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def read_wave(path):
    if not path.exists():
        raise ngspice.SimulationError(f"no waveform written at {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 18:
        raise ngspice.SimulationError(f"unexpected waveform columns in {path}")
    time = data[:, 0]
    columns = data[:, 1::2]
    names = ["hip", "hin", "lop", "lon", "clk", "element_p1", "element_p2", "v2p", "v2n"]
    return time, dict(zip(names, columns.T))


def figures(time, wave, vdd):
    half = vdd / 2
    falls = crossings(time, wave["clk"], half, -1)
    rises = crossings(time, wave["clk"], half, +1)
    if len(falls) < STOP_CYCLE - 1 or len(rises) < STOP_CYCLE - 1:
        raise ngspice.SimulationError("clock edges missing in the waveform")
    high = wave["hip"] - wave["hin"]
    low = wave["lop"] - wave["lon"]

    def at(signal, t):
        return float(np.interp(t, time, signal))

    def decision(cycle):
        # the comparators decide at the falling edge after rising edge 'cycle'
        return falls[np.searchsorted(falls, rise(cycle))]

    # direct-path steps
    settled, weights, delays = [], [], []
    for cycle in sorted(LEVELS)[1:]:
        step = level_at(cycle) - level_at(cycle - 1)
        for signal in (high, low):
            before = at(signal, decision(cycle - 1))
            now = at(signal, decision(cycle))
            final = at(signal, decision(cycle + SETTLE_CYCLES))
            if abs(final - before) < 1e-3:
                raise ngspice.SimulationError(f"no direct-path step at cycle {cycle}")
            settled.append((now - before) / (final - before))
            weights.append(-(final - before) / (2 * 0.8 * step))
        edge_rise = rises[np.argmin(np.abs(rises - rise(cycle)))]
        net = "element_p1" if (level_at(cycle) == 1 or level_at(cycle - 1) == 1) else "element_p2"
        edges = np.concatenate([crossings(time, wave[net], half, +1), crossings(time, wave[net], half, -1)])
        after = edges[(edges > edge_rise) & (edges < edge_rise + PERIOD / 2)]
        if not len(after):
            raise ngspice.SimulationError(f"code net {net} did not switch at cycle {cycle}")
        delays.append(after.min() - edge_rise)

    # v2 step, node time constant
    start = rise(V2_CYCLE) + CODE_DELAY + 50e-12
    taus, v2_weights = [], []
    for signal in (high, low):
        before = at(signal, decision(V2_CYCLE - 1))
        final = at(signal, decision(V2_CYCLE + SETTLE_CYCLES))
        target = before + (1 - np.exp(-1)) * (final - before)
        window = (time > start) & (time < start + PERIOD / 2)
        hits = crossings(time[window], signal[window], target, +1)
        if not len(hits):
            raise ngspice.SimulationError("adder node did not reach 63 % of the v2 step within half a period")
        taus.append(hits[0] - start)
        v2_weights.append((final - before) / V2_STEP)
    return dict(settled=settled, weights=weights, delays=delays, taus=taus, v2_weights=v2_weights)


# cycles whose rising edges see no code or v2 step, for the precharge kick
QUIET_CYCLES = (2, 3, 6, 7, 8, 11, 12, 13, 16, 17, 18, 21, 22)
KICK_WINDOW = 5e-9


def kick(time, wave, vdd, cycles=QUIET_CYCLES, window=KICK_WINDOW, falling=False):
    """The comparators' precharge at the rising edge, and their evaluation at the
    falling edge (falling), move each node's difference in proportion to the
    difference itself, and the node's time constant brings it back. Returns the
    kick's area (the integral over the window of the move over the difference
    before the edge, in seconds) and its mean time after the edge, each the mean
    over the quiet cycles' edges and both nodes."""
    edges = crossings(time, wave["clk"], vdd / 2, -1 if falling else +1)
    areas, centres = [], []
    for cycle in cycles:
        nominal = rise(cycle) + (PERIOD / 2 if falling else 0.0)
        edge = edges[np.argmin(np.abs(edges - nominal))]
        if abs(edge - nominal) > PERIOD / 4:
            raise ngspice.SimulationError(f"no {'falling' if falling else 'rising'} clock edge near cycle {cycle}")
        after = (time >= edge) & (time <= edge + window)
        for positive, negative in (("hip", "hin"), ("lop", "lon")):
            difference = wave[positive] - wave[negative]
            before = float(np.interp(edge - 50e-12, time, difference))
            if abs(before) < 10e-3:
                continue
            share = (difference[after] - before) / before
            area = np.trapezoid(share, time[after])
            areas.append(area)
            centres.append(np.trapezoid(share * (time[after] - edge), time[after]) / area)
    if len(areas) < 4:
        raise ngspice.SimulationError("too few quiet edges with a node difference to read the comparators' kick")
    return float(np.mean(areas)), float(np.mean(centres))


def measure(name="adder"):
    rows = ngspice.run(name, deck(), timeout=1200)
    if any(key not in rows for key in ("rest", "probed", "common", "threshold")):
        raise ngspice.SimulationError("operating-point readings missing")
    resistance = max((probed - rest) / TEST_CURRENT for rest, probed in zip(rows["rest"][0], rows["probed"][0]))
    time, wave = read_wave(ngspice.workdir() / "adder_wave.txt")
    result = figures(time, wave, ngspice.param("vdd"))
    kick_area, kick_time = kick(time, wave, ngspice.param("vdd"))
    fall_area, fall_time = kick(time, wave, ngspice.param("vdd"), falling=True)
    tau = max(result["taus"])
    return {"r_node_kohm": resistance / 1e3,
            "tau_ns": tau * 1e9,
            "c_node_ff": tau / resistance * 1e15,
            "direct_settled_pct": 100 * min(result["settled"]),
            "direct_weight": float(np.mean(result["weights"])),
            "v2_weight": float(np.mean(result["v2_weights"])),
            "threshold_mv": 1e3 * rows["threshold"][0][0],
            "clock_to_code_ns": max(result["delays"]) * 1e9,
            "common_mode_v": rows["common"][0][0],
            "kick_area_ns": kick_area * 1e9,
            "kick_time_ns": kick_time * 1e9,
            "fall_kick_area_ns": fall_area * 1e9,
            "fall_kick_time_ns": fall_time * 1e9}


def main():
    measured = measure()
    for name, digits in (("r_node_kohm", 3), ("tau_ns", 3), ("c_node_ff", 1), ("direct_settled_pct", 2),
                         ("direct_weight", 4), ("v2_weight", 4), ("threshold_mv", 2), ("clock_to_code_ns", 3),
                         ("common_mode_v", 3), ("kick_area_ns", 4), ("kick_time_ns", 4),
                         ("fall_kick_area_ns", 4), ("fall_kick_time_ns", 4)):
        print(f"{name} = {measured[name]:.{digits}f}")


if __name__ == "__main__":
    ngspice.guard(main, "adder")
