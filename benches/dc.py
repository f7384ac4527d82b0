#!/usr/bin/env python3
import os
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
# At zero input the circuit without mismatch sits exactly on code 0, so the 0 FS
# case at tt also runs one draw of the whole circuit's mismatch, trim included.
MISMATCH_SEED = 7
MISMATCH_CORNER = "tt"


def convert(level, name, header=None):
    chosen = trim.pick(front_end.gain_readings(name=f"{name}_trim", header=header))
    vcm = ngspice.param("vcm")
    offset = level * whole.FULL_SCALE / 2
    code, _, _ = whole.run(name, chosen.code, CYCLES, f"dc {vcm + offset}", f"dc {vcm - offset}", header=header)
    return chosen.code, sinc3.settled_mean(code)


def main():
    level = ngspice.param("dcin")
    code, mean = convert(level, "dc")
    error = 100 * abs(mean - level)
    print(f"code = {code}")
    print(f"mean_fs = {mean:.5f}")
    for pin, current in whole.pin_currents("dc").items():
        print(f"{pin} = {current:.2f}")

    if level == 0 and os.environ.get("SIGNOFF_CORNER") == MISMATCH_CORNER:
        header = ngspice.mismatch_header(MISMATCH_SEED)
        drawn_code, drawn_mean = convert(level, "dc_mismatch", header)
        print(f"mismatch_code = {drawn_code}")
        print(f"mismatch_mean_fs = {drawn_mean:.5f}")
        print(f"nominal_error_pct_fs = {error:.3f}")
        error = max(error, 100 * abs(drawn_mean - level))
    print(f"error_pct_fs = {error:.3f}")


if __name__ == "__main__":
    ngspice.guard(main, "dc")
