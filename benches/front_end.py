"""Test-mode fixture of the first integrator with its loads, shared by the benches
that trim it."""

import fcntl
import hashlib
import json
import os
from pathlib import Path

import numpy as np

from budra import ngspice, trim

ROOT = Path(__file__).resolve().parent.parent
# Readings are kept by a hash of everything that they depend on, so benches at the
# same corner on the same netlists share one trim.
CACHE = ROOT / "build" / "trim_cache"

SOURCE_OHMS = 1e3
R1_OHMS = 19e3
RDAC_OHMS = 32e3
RIN = SOURCE_OHMS + R1_OHMS
REQ = RIN * RDAC_OHMS / (RIN + RDAC_OHMS)
RATIO = REQ / RIN
NULL_SPAN = 0.03    # null search range, differential volts
NULL_POINTS = 61
STEP = 40e-6        # differential input step of the staircase through the null
FORCE = 1e-3        # differential v1 forced through the test pins

FIXTURE = """
* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
iref vdd iref {iref}

* MIXER OUTPUT MODEL, 1 KOHM A SIDE
vcm cm 0 {vcm}
vdiff dd 0 0 ac 1
eip ip cm dd 0 0.5
ein in cm dd 0 -0.5
rsp ip vinp 1k
rsn in vinn 1k

* MODE AND CODE PINS
vtest legs_on 0 0
vc2 c2_short 0 {vdd}
vc1 c1_short 0 0
vtp tp_on 0 {vdd}
vep1 element_p1 0 0
vep2 element_p2 0 {vdd}
ven1 element_n1 0 0
ven2 element_n2 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0

* BLOCKS
xbias iref ipfa iint2 vdd 0 budra_bias
xint1 vinp vinn v1p v1n atp atn trim0 trim1 trim2 trim3 trim4 c1_short tp_on ipfa vrefp vrefn cmfb cmfb vdd 0 budra_int1
xdac v1p v1n element_p1 element_p2 element_n1 element_n2 ddp1 ddp2 ddn1 ddn2 vrefp vrefn vdd 0 budra_dac
"""

# In test mode R2 is open and Cz carries no DC, so the DC readings leave the
# second integrator and the adders out. Their operating point needs source
# stepping at every solution, which made the trim ten times slower.
LOADS = """
xint2 v1p v1n v2p v2n legs_on c2_short iint2 vrefp vrefn vdd 0 budra_int2
xadd v2p v2n ddp1 ddp2 ddn1 ddn2 vrefp vrefn hip hin lop lon 0 budra_adder
"""

def set_code(code):
    return "\n".join(f"alter vt{bit} dc = {'$vddv' if code >> bit & 1 else 0}" for bit in range(5))


PROLOGUE = ["op", "set vddv = $&v(vdd)"]


def control(lines):
    return ".control\n" + "\n".join(PROLOGUE + lines) + "\n.endc\n"


def tester(load="10meg"):
    return f"ratp atp 0 {load}\nratn atn 0 {load}\n"


def _sweeps(sweeps, name, header):
    """Rising DC sweeps of the input, one for each code: {code: (start, stop, step)}.
    Returns each code's (input, v1) points."""
    lines = []
    for code, (start, stop, step) in sweeps.items():
        lines += [set_code(code), f"dc vdiff {start} {stop} {step}", f"wrdata {name}_{code}.txt v(atp)-v(atn)"]
    ngspice.run(name, FIXTURE + tester() + control(lines), klu=True, header=header)
    points = {}
    for code, (start, stop, step) in sweeps.items():
        path = ngspice.workdir() / f"{name}_{code}.txt"
        if not path.exists():
            raise ngspice.SimulationError(f"{name}: no sweep written for code {code}")
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
        points[code] = [(float(r[0]), float(r[1])) for r in rows]
        expected = round((stop - start) / step) + 1
        if len(points[code]) != expected:
            raise ngspice.SimulationError(f"{name}: sweep for code {code} has {len(points[code])} "
                                          f"points, not {expected}")
    return points


def _null_sweeps(codes, name, header):
    """Each code's (input, v1) points of a rising DC sweep over the null search range."""
    step = 2 * NULL_SPAN / (NULL_POINTS - 1)
    return _sweeps({code: (-NULL_SPAN, NULL_SPAN, step) for code in codes}, name, header)


def static_transfer(code, name, header=None):
    """The first integrator's static transfer in test mode at a code: the (input, v1)
    points of a rising DC sweep over the null search range."""
    points = np.array(_null_sweeps([code], name, header)[code])
    return points[:, 0], points[:, 1]


def null_brackets(codes, name, header=None):
    """The two inputs between which v1 first rises through zero at each code, from
    a DC sweep over the null search range; None where it never does."""
    points = _null_sweeps(codes, name, header)
    return {code: trim.null_bracket(points[code]) for code in codes}


def gain_readings(codes=range(32), name="trim", chunk=4, header=None):
    """Settled gain at each code, as a tester reads it on the test pins: a coarse
    sweep brackets the null, then a staircase of small steps crosses it. Like a tester, it walks up the
    codes and stops after the first chunk that holds a code above the target,
    because DC solutions past Gm*R1 = 1 are slow and no code there can be picked.
    A run with the same corner, netlists, codes and sources reuses the readings
    of the first (CACHE); runs that start together wait for it."""
    codes = list(codes)
    header_path = header or os.environ.get("SIGNOFF_HEADER")
    netlist_path = os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist_path:
        raise ngspice.SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    digest = hashlib.sha256()
    for path in (header_path, netlist_path, __file__, ngspice.__file__):
        digest.update(Path(path).read_bytes())
    digest.update(json.dumps([codes, chunk]).encode())
    CACHE.mkdir(parents=True, exist_ok=True)
    stored = CACHE / f"{digest.hexdigest()[:24]}.json"
    with open(stored.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            return [trim.read(code, gain, RATIO) for code, gain in json.loads(stored.read_text())]
        readings = _measured_readings(codes, name, chunk, header)
        stored.write_text(json.dumps([[reading.code, reading.gain] for reading in readings]))
    return readings


def _measured_readings(codes, name, chunk, header):
    readings = []
    for first in range(0, len(codes), chunk):
        group = codes[first:first + chunk]
        readings += _gain_chunk(group, f"{name}_{group[0]}", header)
        if any(r.above_one or r.gmr1 > trim.TARGET for r in readings):
            break
    return readings


def _gain_chunk(codes, name, header=None):
    # The input moves up across the bracket in small steps, as a tester's source does,
    # each DC point solved from the one below. Separate solutions near the null of a
    # latched code can both land on one branch and read a gain below 1.
    brackets = null_brackets(codes, name + "_null", header)
    found = {code: bracket for code, bracket in brackets.items() if bracket is not None}
    staircases = {}
    if found:
        # one step more each side, for a null that falls on a point of the coarse sweep
        staircases = _sweeps({code: (low - STEP, high + STEP, STEP) for code, (low, high) in found.items()},
                             name + "_step", header)
    readings = []
    for code in codes:
        gain = trim.gain_across_null(staircases[code]) if code in staircases else None
        readings.append(trim.read(code, gain, RATIO))
    return readings


def admittance_sweep(codes=range(32), name="sweep", fixture=None, around=0.0):
    """Gm*R1 at every code from the node conductance, with v1 forced differentially
    through the test pins. Well conditioned on both sides of 1. fixture replaces
    FIXTURE, for a run at another supply or temperature. With around, the
    conductance is read about that differential v1, as the mean of the two signs."""
    lines = []
    for code in codes:
        lines += [set_code(code)]
        for tag, sign in (("ihi", 1), ("ilo", -1)):
            for side in ((1, -1) if around else (1,)):
                lines += [f"alter vforce dc = {side * around + sign * FORCE}", "op",
                          f"echo \"@{tag} {code} $&i(vforce)\""]
    rows = ngspice.run(name, (fixture or FIXTURE) + "vforce atp atn 0\n" + control(lines), klu=True)
    high, low = {}, {}
    for tag, table in (("ihi", high), ("ilo", low)):
        for row in rows.get(tag, []):
            table.setdefault(int(row[0]), []).append(row[1])
    readings = 2 if around else 1
    result = {}
    for code in codes:
        if len(high.get(code, [])) != readings or len(low.get(code, [])) != readings:
            raise ngspice.SimulationError(f"{name}: conductance missing at code {code}")
        # the source's current enters at atp, so a positive reading means v1p sinks current
        conductance = (sum(low[code]) - sum(high[code])) / (2 * FORCE * readings)
        result[code] = trim.gmr1_from_admittance(2 * conductance, REQ)
    return result


def margins(code, name="margins"):
    """Voltage across the PFA's current sources at a code: the PMOS tails from vdd
    to the PMOS sources, the NMOS tails with their code switches from the NMOS
    sources to ground. Node voltages only, so that an extracted core reads the same."""
    lines = [set_code(code), "op",
             "let ptail = v(vdd) - v(xint1.spp)",
             "let ntail = v(xint1.snp)",
             "echo \"@tails $&ptail $&ntail\"",
             "echo \"@cm $&v(v1p) $&v(v1n)\""]
    rows = ngspice.run(name, FIXTURE + tester() + control(lines))
    try:
        (ptail, ntail), = rows["tails"]
        (v1p, v1n), = rows["cm"]
    except (KeyError, ValueError) as error:
        raise ngspice.SimulationError(f"{name}: operating point not read") from error
    return {"ptail": ptail, "ntail": ntail, "v1cm": (v1p + v1n) / 2}


def operating_point(body, code, name, header=None):
    """Node voltages of an operating point, as .nodeset lines for a later analysis
    that must solve the same point without source stepping."""
    lines = [set_code(code), "op", "print all"]
    ngspice.run(name, body + control(lines), header=header)
    text = (ngspice.workdir() / f"{name}.log").read_text()
    nodesets = []
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2 or "#branch" in parts[0] or "@" in parts[0]:
            continue
        node = parts[0].strip()
        if node.startswith("v(") and node.endswith(")"):
            node = node[2:-1]
        try:
            value = float(parts[1])
        except ValueError:
            continue
        if node and " " not in node and node != "vddv":
            nodesets.append(f".nodeset v({node})={value}")
    if not nodesets:
        raise ngspice.SimulationError(f"{name}: no node voltages read")
    return "\n".join(nodesets) + "\n"


def noise(code, bands, name="noise", header=None):
    """Input-referred noise of the front end in conversion at a code, from .noise,
    over each (start, stop) band in Hz. The second integrator runs as in
    node_admittance, with 10 GOhm across each C2 for its DC point, and the output
    is taken at v2, so that its amplifier and R2 count through the loop filter.
    Returns the input-referred and the output rms of each band. A header
    (ngspice.mismatch_header) replaces the corner's."""
    body = (FIXTURE.replace("vtest legs_on 0 0", "vtest legs_on 0 {vdd}")
                   .replace("vc2 c2_short 0 {vdd}", "vc2 c2_short 0 0")
                   .replace("vtp tp_on 0 {vdd}", "vtp tp_on 0 0")
            + LOADS + "rdcp xint2.sum_p v2n 10g\nrdcn xint2.sum_n v2p 10g\n")
    # the noise analysis solves its own operating point without source stepping
    body += operating_point(body, code, name + "_op", header)
    lines = [set_code(code)]
    for index, (start, stop) in enumerate(bands):
        if not 0 < start < stop:
            raise ValueError(f"noise band {start} to {stop} Hz is empty")
        # each analysis leaves its integrated plot as the current one
        lines += [f"noise v(v2p,v2n) vdiff dec 50 {start} {stop}",
                  f"echo \"@noise {index} $&inoise_total $&onoise_total\""]
    rows = ngspice.run(name, body + control(lines), header=header)
    totals = {int(row[0]): (row[1], row[2]) for row in rows.get("noise", [])}
    if sorted(totals) != list(range(len(bands))):
        raise ngspice.SimulationError(f"{name}: integrated noise not read for every band")
    return [totals[index] for index in range(len(bands))]


def node_admittance(code, name="admittance", start=1.0, stop=100e6):
    """Differential admittance of the v1 nodes in conversion mode at a code, from .ac.
    Returns (frequency, conductance, susceptance) arrays. The second integrator's
    C2 is free as in conversion; 10 GOhm across each C2 gives its amplifier a DC
    point, as the loop does in operation, and moves nothing above 1 Hz."""
    body = (FIXTURE.replace("vtest legs_on 0 0", "vtest legs_on 0 {vdd}")
                   .replace("vc2 c2_short 0 {vdd}", "vc2 c2_short 0 0")
                   .replace("vtp tp_on 0 {vdd}", "vtp tp_on 0 0")
            + LOADS + "rdcp xint2.sum_p v2n 10g\nrdcn xint2.sum_n v2p 10g\n"
            + "iprobe v1n v1p dc 0 ac 1\n")
    body += operating_point(body, code, name + "_op")
    lines = [set_code(code), f"ac dec 20 {start} {stop}",
             "let z = v(v1p) - v(v1n)", "let y = 1 / z",
             f"wrdata {name}.txt real(y) imag(y)"]
    ngspice.run(name, body + control(lines))
    path = ngspice.workdir() / f"{name}.txt"
    if not path.exists():
        raise ngspice.SimulationError(f"{name}: admittance not written")
    data = np.loadtxt(path)
    return data[:, 0], data[:, 1], data[:, 3]
