#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import ngspice, trim  # noqa: E402
import front_end  # noqa: E402

# rppd lengths at w = 1u for 1 kOhm and 32 kOhm, scaled from the netlist's R1 (19 kOhm at 73.7u)
# and DAC element (64 kOhm at 248.9u): 258 Ohm/um and 70 Ohm of heads. SET_L gives 5.07 uA at tt.
SOURCE_L = "3.62u"
DAC_L = "124.3u"
SET_L = "60u"

FIXTURE = f"""
* SUPPLIES AND REFERENCES
vdd vdd 0 {{vdd}}
vrp vrefp 0 {{vrefp}}
vrn vrefn 0 {{vrefn}}
vmid mid 0 {{(vrefp + vrefn) / 2}}

* 5 UA INTO IBIAS
* constant-gm source on an rppd, 1:4 NMOS pair under a PMOS mirror, so that the current
* follows 1/R^2 over the corners as the macro's own bias does; the nodesets start it
xnone nb nb 0 0 sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfour pb nb src 0 sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfour2 pb nb src 0 sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfour3 pb nb src 0 sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xnfour4 pb nb src 0 sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrset src 0 0 rppd w=1u l={SET_L} b=0
xpdio pb pb vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpcore nb pb vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpout ibias_in pb vdd vdd sg13_lv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vsense ibias_in ibias 0
.nodeset v(pb)=0.65 v(nb)=0.5

* 1 KOHM SOURCE A SIDE AT THE INPUT COMMON MODE
vcm cm 0 {{vcm}}
xrsp cm vinp 0 rppd w=1u l={SOURCE_L} b=0
xrsn cm vinn 0 rppd w=1u l={SOURCE_L} b=0

* DAC AT CODE 0: 32 KOHM A NODE TO THE MIDPOINT OF THE REFERENCES
xrdp v1p mid 0 rppd w=1u l={DAC_L} b=0
xrdn v1n mid 0 rppd w=1u l={DAC_L} b=0

* MODE AND CODE PINS
vc1 c1_short 0 0
vtp tp_on 0 {{vdd}}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0

* V1 FORCED THROUGH THE TEST PINS
vforce atp atn 0

xint1 vinp vinn v1p v1n atp atn trim0 trim1 trim2 trim3 trim4 c1_short tp_on ibias vrefp vrefn cmfb cmfb vdd 0 budra_int1
"""


def sweep(codes=range(32), name="int1_sweep"):
    """Gm*R1 at every code from the differential conductance of the v1 nodes."""
    lines = []
    for code in codes:
        lines += [front_end.set_code(code)]
        for tag, sign in (("ihi", 1), ("ilo", -1)):
            lines += [f"alter vforce dc = {sign * front_end.FORCE}", "op", f"echo \"@{tag} {code} $&i(vforce)\""]
        lines += ["alter vforce dc = 0", "op", f"echo \"@cm {code} $&v(v1p) $&v(v1n) $&i(vsense)\""]
    rows = ngspice.run(name, FIXTURE + front_end.control(lines))
    high = {int(r[0]): r[1] for r in rows.get("ihi", [])}
    low = {int(r[0]): r[1] for r in rows.get("ilo", [])}
    common = {int(r[0]): r[1:] for r in rows.get("cm", [])}
    result = {}
    for code in codes:
        if code not in high or code not in low or code not in common:
            raise ngspice.SimulationError(f"{name}: readings missing at code {code}")
        conductance = (low[code] - high[code]) / (2 * front_end.FORCE)
        result[code] = trim.gmr1_from_admittance(2 * conductance, front_end.REQ)
    return result, common


def main():
    gmr1, common = sweep()
    for code in range(32):
        v1p, v1n, ibias = common[code]
        print(f"code {code:2d}: Gm*R1 {gmr1[code]:.5f}, v1p {v1p:.4f} V, v1n {v1n:.4f} V", file=sys.stderr)
    steps = [abs(gmr1[code + 1] - gmr1[code]) for code in range(31)]
    v1p, v1n, ibias = common[0]
    if ibias < 1e-6:
        raise ngspice.SimulationError(f"bias source did not start ({1e6 * ibias:.3f} uA)")
    below = [code for code in range(32) if gmr1[code] <= trim.TARGET]
    print(f"max_step = {max(steps):.5f}")
    print(f"gmr1_code0 = {gmr1[0]:.5f}")
    print(f"gmr1_code31 = {gmr1[31]:.5f}")
    print(f"highest_code_below_target = {max(below) if below else -1}")
    print(f"v1_cm = {(v1p + v1n) / 2:.4f}")
    print(f"ibias_ua = {1e6 * ibias:.3f}")


if __name__ == "__main__":
    ngspice.guard(main, "int1_sweep")
