#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import model, ngspice, trim  # noqa: E402
import front_end  # noqa: E402

# the row's band, then the SNDR's noise bins, which the model's noise setting covers
ROW_BAND = (100.0, 250e3)


def main():
    chosen = trim.pick(front_end.gain_readings())
    model_band = model.sndr_band()
    (row, row_output), (sndr_bins, _) = front_end.noise(chosen.code, [ROW_BAND, model_band])
    print(f"code = {chosen.code}")
    print(f"irn_uvrms = {1e6 * row:.2f}")
    print(f"v2_noise_mvrms = {1e3 * row_output:.2f}")
    print(f"model_band_low_hz = {model_band[0]:.1f}")
    print(f"model_band_high_hz = {model_band[1]:.1f}")
    print(f"irn_model_band_uvrms = {1e6 * sndr_bins:.2f}")


if __name__ == "__main__":
    ngspice.guard(main, "noise")
