#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import ngspice, sinc3, trim  # noqa: E402
import front_end  # noqa: E402
import whole  # noqa: E402

LEVEL = 0.5             # of full scale, before and after the overload
OVERLOAD = 1.5          # of full scale
BEFORE_CYCLES = 16
OVERLOAD_CYCLES = 160   # 5 us
# The sinc3 window alone is 190 cycles, so 240 cycles after the overload leave 51
# outputs, of which the last 16 must hold: recovery up to about 7.0 us shows.
AFTER_CYCLES = 240
TOLERANCE = 0.015
HOLD = 16


def main():
    chosen = trim.pick(front_end.gain_readings())
    vcm = ngspice.param("vcm")
    release = whole.RESET_CYCLES * whole.PERIOD
    start = release + BEFORE_CYCLES * whole.PERIOD
    end = start + OVERLOAD_CYCLES * whole.PERIOD
    edge = 10e-9
    sides = []
    for sign in (1, -1):
        low = vcm + sign * LEVEL * whole.FULL_SCALE / 2
        high = vcm + sign * OVERLOAD * whole.FULL_SCALE / 2
        sides.append(f"pwl(0 {low} {start} {low} {start + edge} {high} {end} {high} {end + edge} {low})")
    cycles = BEFORE_CYCLES + OVERLOAD_CYCLES + AFTER_CYCLES
    code, _, instants = whole.run("overload", chosen.code, cycles, *sides, probes=whole.STATES)

    during = code[BEFORE_CYCLES:BEFORE_CYCLES + OVERLOAD_CYCLES]
    after = code[BEFORE_CYCLES + OVERLOAD_CYCLES:]
    settled = sinc3.settling_index(after, LEVEL, TOLERANCE, HOLD)
    # v1 and v2 back in their settled band, which the sinc3 window does not bound
    states = whole.states_settled("overload", instants[BEFORE_CYCLES + OVERLOAD_CYCLES:])
    print(f"code = {chosen.code}")
    print(f"overload_mean_fs = {during.mean():.4f}")
    print(f"recovery_us = {1e6 * (settled + 1) * whole.PERIOD:.3f}")
    print(f"states_recovery_us = {1e6 * (states + 1) * whole.PERIOD:.3f}")
    print(f"mean_fs = {sinc3.settled_mean(after):.5f}")


if __name__ == "__main__":
    ngspice.guard(main, "overload")
