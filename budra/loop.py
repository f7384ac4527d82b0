"""Target NTF, continuous-time coefficient fit and time-step simulation of the Budra loop."""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy import optimize, signal
from scipy.linalg import expm

PERIOD = 1 / 32e6
OSR = 64
BANDWIDTH = 250e3
FULL_SCALE = 0.5            # V differential amplitude of a 0 dBFS input
DAC_SWING = 0.8             # VREFP - VREFN
UNIT = 0.05                 # V at the comparator for one pydsm unit, half a level
SOURCE = 1e3                # mixer output model, not on chip
R1 = 19e3
RDAC = 32e3
# C1 (6.4 pF) and the v1 damping network's 1.6 pF, which acts across v1 in the band
C1 = 8e-12

# rppd, from the kit's model card
SHEET = 258.4               # Ohm/square at nominal
AREA_CAP = 90e-18           # F/um^2, half at each end of a piece
EDGE_CAP = 25e-18           # F/um, at each end of a piece
HEAD = 0.86                 # um


def rppd_length(ohms, width):
    """Drawn length in um of an rppd piece of the given width in um."""
    return ohms / SHEET * (width + 0.006)


def rppd_cap(ohms, width):
    """Total capacitance of an rppd strip, both ends together."""
    length = rppd_length(ohms, width)
    return 2 * (AREA_CAP * 0.5 * (length + HEAD) * width + EDGE_CAP * (length + HEAD + width))


# TARGET
def target_ntf(h_inf=2.5):
    from pydsm.delsig import synthesizeNTF
    return synthesizeNTF(2, OSR, 1, h_inf)


def loop_filter_response(ntf, samples=64):
    """Impulse response of L1 = 1 - 1/NTF, the discrete-time loop filter from the
    quantizer output to its input (pydsm units, levels -2, 0, +2)."""
    zeros, poles, gain = ntf
    numerator = np.real(np.poly(zeros)) * gain
    denominator = np.real(np.poly(poles))
    impulse = np.zeros(samples)
    impulse[0] = 1
    return signal.lfilter(numerator - denominator, numerator, impulse)


def ideal_sqnr(ntf, amplitude_dbfs=-3.0, frequency=31e3, samples=2 ** 15):
    from pydsm.delsig import simulateDSM
    from budra.spectrum import sndr
    frequency = coherent(frequency, samples)
    n = np.arange(samples)
    u = 2 * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * frequency * PERIOD * n)
    v = simulateDSM(u, ntf, nlev=3)[0]
    return sndr(v / 2, 1 / PERIOD, BANDWIDTH, frequency)


def nearest_bin(frequency, samples):
    """Nearest tone on any bin of the record, even or odd."""
    return round(frequency * samples * PERIOD) / (samples * PERIOD)


def coherent(frequency, samples):
    """Nearest tone on an odd bin of the record."""
    cycles = int(round(frequency * samples * PERIOD))
    cycles += 1 - cycles % 2
    return cycles / (samples * PERIOD)


# DESIGN AND CONDITIONS
@dataclass
class Design:
    r2: float = 200e3
    c2: float = 160e-15
    cz: float = 640e-15
    rg: float = 0.0                 # resonator transresistance a side, 0 for none
    rg_source: float = 100e3        # T network: v2 side arm
    rg_series: float = 1e6          # T network: v1 side arm
    adder_node: float = 20e3        # parallel resistance of an adder node
    direct_weight: float = 0.04     # each of the two direct legs a side
    comparator_cap: float = 30e-15  # comparator input and wire a node
    sum_cap: float = 50e-15         # second integrator's summing node, inverter inputs
    v1_wire: float = 30e-15
    pieces: int = 8                 # series pieces of every long rppd leg
    threshold: float = 0.05         # V differential at the comparator
    direct_swing: float = DAC_SWING     # V between the two levels of a direct leg
    threshold_swing: float = DAC_SWING  # V between the references of the threshold legs
    unit: float = UNIT              # V at the comparator for one pydsm unit

    @property
    def threshold_weight(self):
        return self.threshold / self.threshold_swing

    @property
    def rg_shunt(self):
        """Middle arm of the resonator's T network, to the other side's middle
        node, so 2 x this between them."""
        return self.rg_source * self.rg_series / (self.rg - self.rg_source - self.rg_series)

    @property
    def rg_load(self):
        """Resistance that v1 sees into the resonator leg."""
        shunt = self.rg_shunt
        return self.rg_series + self.rg_source * shunt / (self.rg_source + shunt)

    @property
    def v2_weight(self):
        return 1 - self.threshold_weight - 2 * self.direct_weight

    def legs(self):
        """Adder legs a side: (ohms, width in um, pieces)."""
        return {"v2": (self.adder_node / self.v2_weight, 1.0, 1),
                "direct": (self.adder_node / self.direct_weight, 0.5, self.pieces),
                "threshold": (self.adder_node / self.threshold_weight, 0.5, self.pieces)}


@dataclass
class Condition:
    rc: float = 1.0                 # every RC product against nominal
    gmr1: float = 0.99              # trimmed Gm*R1, test mode
    gain_db: float = 60.0           # second integrator's amplifier
    gbw: float = 150e6
    clock_to_dac: float = 1e-9
    lossless: bool = False          # first integrator without leak

    @property
    def scale(self):
        # rppd and cap_cmim move together at the kit's corners
        return np.sqrt(self.rc)


@dataclass
class Loop:
    a1: np.ndarray
    b1: np.ndarray
    a2: np.ndarray
    b2: np.ndarray
    index: dict = field(default_factory=dict)
    g1: np.ndarray = None           # input noise, held for one period
    g2: np.ndarray = None


def matrices(design, condition, frequency=0.0, adder_only=False):
    """Continuous-time loop as M x' = K x + D y, with the input a built-in
    oscillator so that the discretization is exact. Every voltage is
    differential, every element is one side's."""
    r = condition.scale
    c = condition.scale
    rin = SOURCE + R1 * r
    rdac = RDAC * r
    r2 = design.r2 * r
    rg = design.rg * r
    rg_load = design.rg_load * r if rg else 0
    c1 = C1 * c
    c2 = design.c2 * c
    cz = design.cz * c

    legs = design.legs()
    names = ["sin", "cos", "v1", "sum", "out", "adder"]
    lines = {}
    for leg in ("direct", "threshold"):
        ohms, width, pieces = legs[leg]
        lines[leg] = (ohms * r, rppd_cap(ohms, width) * c, pieces)
        names += [f"{leg}{k}" for k in range(1, pieces)]
    index = {name: k for k, name in enumerate(names)}
    size = len(names)
    m = np.zeros((size, size))
    k = np.zeros((size, size))
    d = np.zeros(size)

    def conductance(a, b, g):
        k[index[a], index[a]] -= g
        k[index[a], index[b]] += g

    # input tone
    omega = 2 * np.pi * frequency
    m[0, 0] = m[1, 1] = 1
    k[0, 1] = omega
    k[1, 0] = -omega

    # first integrator
    leak = 1 / rin + 1 / rdac
    gm = condition.gmr1 * leak
    load = (1 / r2) + (1 / rg_load if rg else 0)
    if condition.lossless:
        gm = leak + load
    v1 = index["v1"]
    m[v1, v1] = 2 * c1 + cz + design.v1_wire * c
    m[v1, index["sum"]] = -cz
    k[v1, v1] = gm - leak
    k[v1, 0] = FULL_SCALE / rin
    d[v1] = 0 if adder_only else -DAC_SWING / rdac
    conductance("v1", "sum", 1 / r2)
    if rg:
        # cross-coupled: v2n to v1p, v2p to v1n, so the leg sees -v2 = out
        k[v1, v1] -= 1 / rg_load
        k[v1, index["out"]] += 1 / rg

    # second integrator, out = -v2
    s = index["sum"]
    m[s, s] = cz + c2 + design.sum_cap * c
    m[s, v1] = -cz
    m[s, index["out"]] = -c2
    conductance("sum", "v1", 1 / r2)
    o = index["out"]
    gain, gbw = 10 ** (condition.gain_db / 20), condition.gbw
    m[o, o] = gain / (2 * np.pi * gbw)
    if not adder_only:
        k[o, s] = -gain
        k[o, o] = -1

    # adder node
    a = index["adder"]
    v2_ohms, v2_width, _ = legs["v2"]
    m[a, a] = design.comparator_cap * c + 0.5 * rppd_cap(v2_ohms, v2_width) * c
    k[a, a] -= 1 / (v2_ohms * r)
    k[a, o] -= 1 / (v2_ohms * r)     # v2 = -out
    for leg, (ohms, cap, pieces) in lines.items():
        # two direct legs a side switch together, so they act as one line
        if leg == "direct":
            ohms, cap = ohms / 2, cap * 2
        g = pieces / ohms
        piece = cap / pieces
        m[a, a] += piece / 2
        nodes = [f"{leg}{j}" for j in range(1, pieces)]
        if not nodes:
            k[a, a] -= g
            if leg == "direct":
                d[a] -= design.direct_swing * g
            continue
        first = index[nodes[0]]
        m[first, first] = piece
        k[first, first] -= g
        if leg == "direct":
            d[first] -= design.direct_swing * g
        for left, right in zip(nodes[:-1], nodes[1:]):
            m[index[right], index[right]] = piece
            conductance(left, right, g)
            conductance(right, left, g)
        conductance(nodes[-1], "adder", g)
        conductance("adder", nodes[-1], g)
    return m, k, d, index


def discretize(design, condition, frequency=0.0):
    m, k, d, index = matrices(design, condition, frequency)
    a = np.linalg.solve(m, k)
    b = np.linalg.solve(m, d)
    noise = np.zeros(len(d))
    noise[index["v1"]] = k[index["v1"], index["sin"]]
    g = np.linalg.solve(m, noise)
    switch = PERIOD / 2 + condition.clock_to_dac
    size = len(b)

    def step(length):
        block = np.zeros((size + 2, size + 2))
        block[:size, :size] = a * length
        block[:size, size] = b * length
        block[:size, size + 1] = g * length
        exact = expm(block)
        return exact[:size, :size], exact[:size, size], exact[:size, size + 1]

    a1, b1, g1 = step(switch)
    a2, b2, g2 = step(PERIOD - switch)
    return Loop(a1, b1, a2, b2, index, g1, g2)


# SAMPLED RESPONSE AND FIT
def pulse_response(design, condition, samples=64):
    """Adder voltage at each decision after one DAC level decided at sample 0."""
    loop = discretize(design, condition)
    adder = loop.index["adder"]
    state = np.zeros(len(loop.b1))
    response = np.zeros(samples)
    for n in range(samples):
        response[n] = state[adder]
        state = loop.a1 @ state + loop.b1 * (1 if n == 1 else 0)
        state = loop.a2 @ state + loop.b2 * (1 if n == 0 else 0)
    return response


def target_response(ntf, samples=64, unit=UNIT):
    """Adder voltage that the target asks for: one pydsm unit is half a level."""
    return 2 * unit * loop_filter_response(ntf, samples)


FIT_SAMPLES = 48

# The slow side of the RC window loses more SQNR than the fast side gains, so
# the fit is made with every RC product at 1.03 of nominal. The first
# integrator is fitted at Gm*R1 = 1 in test mode, which keeps the leak of R2
# and Rg in conversion, because no trim code removes it. The amplifier enters
# with its stated bandwidth, the DAC with the worst clock-to-DAC delay.
H_INF = 2.5
CENTER_RC = 1.03
FIT_GBW = 150e6


def fit_condition(rc=CENTER_RC, gbw=FIT_GBW):
    return Condition(rc=rc, gmr1=1.0, gain_db=120, gbw=gbw, clock_to_dac=1e-9)


def fit(ntf, design, condition, samples=FIT_SAMPLES):
    """C2, Cz, the direct weight and Rg that match the loop's sampled pulse
    response to the target loop filter, for a fixed R2."""
    target = target_response(ntf, samples, design.unit)

    def build(p):
        return replace(design, c2=np.exp(p[0]), cz=np.exp(p[1]), direct_weight=p[2], rg=np.exp(p[3]))

    def residual(p):
        return pulse_response(build(p), condition, samples) - target

    start = np.array([np.log(design.c2), np.log(design.cz), design.direct_weight,
                      np.log(design.rg or 3e6)])
    result = optimize.least_squares(residual, start, x_scale=[0.1, 0.1, 0.01, 0.1],
                                    bounds=([-40, -40, 0.005, 15], [-25, -25, 0.2, 18]))
    fitted = build(result.x)
    error = np.max(np.abs(result.fun)) / np.max(np.abs(target))
    return fitted, error


# DRAWN VALUES
# The fit rounded to drawable parts, with v2 and the comparators' unit at 0.6 of
# the first cut's, so that the second integrator stays within its linear range
# at ff_hot_lv. The direct and threshold legs see 0.48 V between their levels.
# The resonator is a T network a side: 100 kOhm from v2, 29.9 kOhm to the other
# side's middle node (59.8 kOhm between them), 1 MOhm to v1, which is
# 100k + 1M + 100k * 1M / 29.9k.
CHOSEN = Design(r2=250e3, c2=98.04e-15, cz=231.93e-15, rg=100e3 + 1e6 + 100e3 * 1e6 / 29.9e3,
                rg_source=100e3, rg_series=1e6, adder_node=20.18e3, direct_weight=0.06833,
                threshold=0.03, direct_swing=0.48, threshold_swing=0.48, unit=0.03)


# TIME-STEP SIMULATION
def simulate(design, condition, amplitude_dbfs, frequency, samples, seed=1, dc=0.0, noise=0.0):
    """Tri-level code of the loop for a sine input (or a DC input in full-scale
    units, with frequency 0). Returns the code, the tone frequency and the peak
    |v1| and |v2| in V differential. The seed sets a small random start of v1
    and the input noise, white, in V/sqrt(Hz) differential at the input."""
    frequency = coherent(frequency, samples) if frequency else 0.0
    loop = discretize(design, condition, frequency)
    index = loop.index
    state = np.zeros(len(loop.b1))
    if frequency:
        state[index["cos"]] = 10 ** (amplitude_dbfs / 20)
    else:
        state[index["sin"]] = dc
    random = np.random.default_rng(seed)
    state[index["v1"]] = 1e-4 * random.standard_normal()
    # held for a period, so its density up to fs/2 is 2 sigma^2 / fs
    sigma = noise * np.sqrt(0.5 / PERIOD) / FULL_SCALE
    held = sigma * random.standard_normal(samples) if noise else np.zeros(samples)
    adder = index["adder"]
    v1 = index["v1"]
    out = index["out"]
    threshold = design.threshold
    code = np.zeros(samples)
    peak_v1 = peak_v2 = 0.0
    a1, b1, a2, b2, g1, g2 = loop.a1, loop.b1, loop.a2, loop.b2, loop.g1, loop.g2
    last = 0
    for n in range(samples):
        level = state[adder]
        decided = 1 if level > threshold else (-1 if level < -threshold else 0)
        state = a1 @ state + b1 * last + g1 * held[n]
        peak_v1 = max(peak_v1, abs(state[v1]))
        peak_v2 = max(peak_v2, abs(state[out]))
        state = a2 @ state + b2 * decided + g2 * held[n]
        last = decided
        code[n] = decided
        if abs(state[v1]) > 10:
            raise OverflowError("loop unstable")
    return code, frequency, peak_v1, peak_v2


def sqnr(design, condition, amplitude_dbfs=-3.0, frequency=31e3, samples=2 ** 15, seed=1):
    from budra.spectrum import sndr
    code, tone, peak_v1, peak_v2 = simulate(design, condition, amplitude_dbfs, frequency, samples, seed)
    return sndr(code, 1 / PERIOD, BANDWIDTH, tone), peak_v1, peak_v2


# ADDER ALONE
def adder_response(design, condition, samples=2000):
    """Adder node time constant for a v2 step and the fraction of a direct-path
    step that has arrived at the next decision."""
    m, k, d, index = matrices(design, condition, adder_only=True)
    a = np.linalg.solve(m, k)
    b = np.linalg.solve(m, d)
    adder = index["adder"]
    times = np.linspace(0, PERIOD, samples + 1)
    step = times[1]
    exact = expm(np.block([[a, b[:, None]], [np.zeros((1, len(b) + 1))]]) * step)
    transition, drive = exact[:-1, :-1], exact[:-1, -1]

    # v2 step: the amplifier output is held, the node starts at rest
    state = np.zeros(len(b))
    state[index["out"]] = -1.0
    trace = []
    for _ in times:
        trace.append(state[adder])
        state = transition @ state
    final = design.v2_weight
    trace = np.array(trace) / final
    tau = np.interp(1 - np.exp(-1), trace, times)

    # direct step, one level
    state = np.zeros(len(b))
    available = PERIOD / 2 - condition.clock_to_dac
    for _ in range(int(round(available / step))):
        state = transition @ state + drive
    settled = state[adder] / (-2 * design.direct_swing * design.direct_weight)
    return tau, settled


# SINGLE CHANGES
# Each change is (name, words, kind): a factor on the element, or a value added
# to it. They are the changes that a wrong model setting would make.
CHANGES = (
    ("gbw", "second integrator's gain-bandwidth", "factor"),
    ("dc_gain", "second integrator's DC gain", "factor"),
    ("v1_cap", "v1 capacitance (2 C1 and wire)", "factor"),
    ("c2", "C2", "factor"),
    ("cz", "Cz", "factor"),
    ("direct_weight", "direct-path weight", "factor"),
    ("clock_to_dac", "clock-to-DAC delay", "added"),
    ("gmr1", "Gm*R1", "added"),
    ("adder_cap", "adder node capacitance (time constant)", "factor"),
)


def changed(design, condition, name, size):
    """Design and condition with one change of the given size: a factor, or
    seconds added to the clock-to-DAC delay, or a value added to Gm*R1."""
    if name == "gbw":
        return design, replace(condition, gbw=condition.gbw * size)
    if name == "dc_gain":
        return design, replace(condition, gain_db=condition.gain_db + 20 * np.log10(size))
    if name == "v1_cap":
        # C1 is a module constant, so the wire term carries the change
        return replace(design, v1_wire=size * (2 * C1 + design.v1_wire) - 2 * C1), condition
    if name in ("c2", "cz"):
        return replace(design, **{name: getattr(design, name) * size}), condition
    if name == "direct_weight":
        # the v2 leg takes up the difference, so the node stays at adder_node
        return replace(design, direct_weight=design.direct_weight * size), condition
    if name == "clock_to_dac":
        return design, replace(condition, clock_to_dac=condition.clock_to_dac + size)
    if name == "gmr1":
        return design, replace(condition, gmr1=condition.gmr1 + size)
    if name == "adder_cap":
        # the node's lumped capacitance moves through the comparator's share
        m, _, _, index = matrices(design, Condition(rc=1.0), adder_only=True)
        lumped = m[index["adder"], index["adder"]]
        return replace(design, comparator_cap=design.comparator_cap + (size - 1) * lumped), condition
    raise ValueError(f"no change named {name}")


def pulse_pair(design, condition, after=12, then=-1):
    """Response to one DAC pulse and `then` times it at the next decision (a
    pulse and its opposite by default), as the transistor bench gives it: the
    adder at the pulse's decision and the decisions after, as the upper and
    lower node."""
    single = pulse_response(design, condition, after + 1)
    response = single + then * np.concatenate([[0.0], single[:-1]])
    return np.column_stack([response, response])
