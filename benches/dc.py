#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import ngspice, sinc3, trim  # noqa: E402
import front_end  # noqa: E402
import whole  # noqa: E402

# the sinc3 window (190 cycles) after 10 cycles of the loop's start-up from reset; the
# startup bench shows the loop settled within the first sinc3 output, and the
# window weighs its first cycles least
CYCLES = 200


def main():
    level = ngspice.param("dcin")
    chosen = trim.pick(front_end.gain_readings())
    vcm = ngspice.param("vcm")
    offset = level * whole.FULL_SCALE / 2
    code, _, _ = whole.run("dc", chosen.code, CYCLES, f"dc {vcm + offset}", f"dc {vcm - offset}")
    mean = sinc3.settled_mean(code)
    print(f"code = {chosen.code}")
    print(f"mean_fs = {mean:.5f}")
    print(f"error_pct_fs = {100 * abs(mean - level):.3f}")


if __name__ == "__main__":
    ngspice.guard(main, "dc")
