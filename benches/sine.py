#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from concurrent.futures import ThreadPoolExecutor  # noqa: E402

from budra import model, ngspice, sinc3, trim  # noqa: E402
import front_end  # noqa: E402
import model as model_bench  # noqa: E402
import whole  # noqa: E402

FREQUENCY = 125e3
LEVEL_DBFS = -3.0
# the filter's fill (189), the loop's start-up after reset (40) and one period of the tone (256)
CYCLES = 490
SETTLE = 40


def sources(amplitude):
    """Input sources of both sides: the tone starts at reset release."""
    vcm = ngspice.param("vcm")
    start = whole.RESET_CYCLES * whole.PERIOD
    return (f"dc {vcm} sin({vcm} {amplitude / 2} {FREQUENCY} {start})",
            f"dc {vcm} sin({vcm} {-amplitude / 2} {FREQUENCY} {start})", start)


def fit(code, instants, start, amplitude):
    """sinc3 outputs of the code and of the input after SETTLE, and the amplitude
    of each from a sine fit, in FS units."""
    phase = 2 * np.pi * FREQUENCY * (instants - start)
    reference = np.where(instants > start, amplitude * np.sin(phase), 0) / whole.FULL_SCALE
    filtered = sinc3.sinc3(code)[SETTLE:]
    expected = sinc3.sinc3(reference)[SETTLE:]
    measured, _, _ = sinc3.sine_fit(filtered, FREQUENCY, whole.CLOCK)
    wanted, _, _ = sinc3.sine_fit(expected, FREQUENCY, whole.CLOCK)
    return filtered, expected, measured, wanted


def main():
    chosen = trim.pick(front_end.gain_readings())
    amplitude = whole.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
    positive, negative, start = sources(amplitude)

    # The model's settings are measured beside the long transistor run. The
    # transistors are run without mismatch and are silent in a transient, so the
    # model is too.
    with ThreadPoolExecutor(max_workers=1) as pool:
        measured = pool.submit(model_bench.measure, 0, 1, chosen.code)
        code, power, instants = whole.run("sine", chosen.code, CYCLES, positive, negative)
        _, settings, _ = measured.result()
    settings["noise_vrms"] = 0.0
    model.write_settings(ngspice.workdir() / "model.settings", settings, "tt, no mismatch, by benches/sine.py")
    model_code, _, _ = model.run(settings, ngspice.workdir(), LEVEL_DBFS, FREQUENCY, CYCLES, settle=0, name="sine_model")

    filtered, expected, measured_amplitude, reference_amplitude = fit(code, instants, start, amplitude)
    modelled = sinc3.sinc3(model_code)[SETTLE:]
    np.savetxt(ngspice.workdir() / "sine_decimated.txt", np.column_stack([filtered, expected, modelled]),
               header="sinc3 of code, sinc3 of input, sinc3 of the model's code (FS units)")

    print(f"code = {chosen.code}")
    print(f"amplitude_fs = {measured_amplitude:.5f}")
    print(f"reference_fs = {reference_amplitude:.5f}")
    print(f"amplitude_error_pct_fs = {100 * abs(measured_amplitude - reference_amplitude):.3f}")
    print(f"supply_mw = {power:.4f}")
    print(f"model_agree_pct_fs = {100 * np.sqrt(np.mean((modelled - filtered) ** 2)):.3f}")


if __name__ == "__main__":
    ngspice.guard(main, "sine")
