#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import ngspice, sinc3, trim  # noqa: E402
import front_end  # noqa: E402
import whole  # noqa: E402

LEVEL = 0.5                 # of full scale, held from power-up through reset
RAMP_CYCLES = 32            # 1 us supply ramp
TOLERANCE = 0.015           # of full scale
# The sinc3 window alone is 190 cycles. A record of 240 cycles with the last 16
# outputs settled can show settling up to about 7.0 us; a later one fails the bench.
CYCLES = 240
HOLD = 16


def main():
    chosen = trim.pick(front_end.gain_readings())
    vcm = ngspice.param("vcm")
    ramp = RAMP_CYCLES * whole.PERIOD
    offset = LEVEL * whole.FULL_SCALE / 2
    positive = f"pwl(0 0 {ramp} {vcm + offset})"
    negative = f"pwl(0 0 {ramp} {vcm - offset})"
    code, power, instants = whole.run("startup", chosen.code, CYCLES, positive, negative, ramp=ramp,
                                      probes=whole.STATES)
    settled = sinc3.settling_index(code, LEVEL, TOLERANCE, HOLD)
    # v1 and v2 back in their settled band, which the sinc3 window does not bound
    states = whole.states_settled("startup", instants)
    # code k is taken k + 1 periods after reset is released
    print(f"code = {chosen.code}")
    print(f"settle_us = {1e6 * (settled + 1) * whole.PERIOD:.3f}")
    print(f"states_settle_us = {1e6 * (states + 1) * whole.PERIOD:.3f}")
    print(f"mean_fs = {sinc3.settled_mean(code):.5f}")
    print(f"supply_mw = {power:.4f}")


if __name__ == "__main__":
    ngspice.guard(main, "startup")
