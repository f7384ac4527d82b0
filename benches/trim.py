#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import ngspice, trim  # noqa: E402
import front_end  # noqa: E402


def main():
    readings = front_end.gain_readings()
    for reading in readings:
        print(f"code {reading.code:2d}: gain {reading.gain}, Gm*R1 {reading.gmr1}, above 1: {reading.above_one}",
              file=sys.stderr)
    chosen = trim.pick(readings)

    # figures from separate DC solutions, not from the trim's own readings
    sweep = front_end.admittance_sweep()
    steps = [abs(sweep[code + 1] - sweep[code]) for code in range(31)]
    (ngspice.workdir() / "gmr1_codes.txt").write_text(
        "# code, Gm*R1 from the node conductance\n" + "".join(f"{code} {sweep[code]:.6f}\n" for code in range(32)))
    margin = front_end.margins(chosen.code)

    print(f"code = {chosen.code}")
    print(f"gmr1 = {sweep[chosen.code]:.5f}")
    print(f"gmr1_trim_reading = {chosen.gmr1:.5f}")
    if chosen.code < 31:
        # the code where the walk stopped, which may lie above 1
        print(f"gmr1_next = {sweep[chosen.code + 1]:.5f}")
    print(f"max_step = {max(steps):.5f}")
    print(f"gmr1_code0 = {sweep[0]:.5f}")
    print(f"gmr1_code31 = {sweep[31]:.5f}")
    print(f"ptail_vds_mv = {1e3 * margin['ptail']:.1f}")
    print(f"ntail_vds_mv = {1e3 * margin['ntail']:.1f}")
    print(f"v1_cm = {margin['v1cm']:.4f}")


if __name__ == "__main__":
    ngspice.guard(main, "trim")
