#!/usr/bin/env python3
"""Spread of the SNDR that one record of a given length reads, from the real-number
model: the same tone and record as a transistor sine record, run over many
realizations of the quantization noise. A transient of the transistors is silent,
so its record is one realization of that noise, and the corner's noise estimate is
added to it as power. The model runs here the same way: each realization carries
a dither of DITHER of the estimate, which changes its quantization noise and not
its SNDR, and the estimate is then added as power. `make record-spread`."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from budra import loop, model, spectrum  # noqa: E402

# the dither's share of the noise estimate, in rms: -40 dB below it
DITHER = 0.01
LEVEL_DBFS = -3.0


def spread(settings, draw, folder, cycles, settle, frequency, seeds):
    """SNDR without and with the noise estimate, one reading a seed."""
    # the record's bin nearest the frequency, as benches/sine_record.py takes it
    tone = loop.nearest_bin(frequency, cycles)
    dithered = {**settings, **draw, "noise_vrms": DITHER * settings["noise_vrms"]}
    signal_rms = loop.FULL_SCALE * 10 ** (LEVEL_DBFS / 20) / np.sqrt(2)
    plain, noisy = [], []
    for seed in seeds:
        code, _, _ = model.run(dithered, folder, LEVEL_DBFS, tone, cycles, settle=settle, seed=seed,
                               name=f"spread_{seed}")
        value = spectrum.sndr(code, 1 / loop.PERIOD, loop.BANDWIDTH, tone, half_width=1)
        plain.append(value)
        noisy.append(spectrum.with_noise(value, signal_rms, settings["noise_vrms"]))
    return tone, np.array(plain), np.array(noisy)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("settings")
    parser.add_argument("--draw", type=int, default=0, help="a mismatch draw of the settings file; 0 for none")
    parser.add_argument("--cycles", type=int, default=4096, help="codes in the record")
    parser.add_argument("--settle", type=int, default=256, help="cycles left out before the record")
    parser.add_argument("--frequency", type=float, default=31e3)
    parser.add_argument("--seeds", type=int, default=32, help="realizations, seeds 1 to this")
    parser.add_argument("--limit", type=float, default=72.0, help="dB, with the noise estimate")
    parser.add_argument("--out", default="build/model/spread")
    arguments = parser.parse_args()
    if arguments.seeds < 2 or arguments.cycles < 256:
        sys.exit("a spread needs 2 seeds or more and 256 codes or more")
    try:
        settings = model.read_settings(arguments.settings)
        draws = model.read_draws(arguments.settings)
    except (model.ModelError, ValueError, OSError) as error:
        sys.exit(f"{arguments.settings}: {error}")
    if not 0 <= arguments.draw <= len(draws):
        sys.exit(f"--draw {arguments.draw}: the settings hold draws 1 to {len(draws)}")
    draw = draws[arguments.draw - 1] if arguments.draw else {}
    try:
        tone, plain, noisy = spread(settings, draw, Path(arguments.out), arguments.cycles, arguments.settle,
                                    arguments.frequency, range(1, arguments.seeds + 1))
    except (model.ModelError, ValueError) as error:
        sys.exit(f"{arguments.settings}: {error}")
    print(f"settings: {arguments.settings}, {'draw ' + str(arguments.draw) if arguments.draw else 'no mismatch'}")
    print(f"record: {arguments.cycles} codes after {arguments.settle} cycles, {LEVEL_DBFS} dBFS at "
          f"{tone / 1e3:.4g} kHz, {arguments.seeds} realizations (seeds 1 to {arguments.seeds})")
    print(f"noise estimate added as power: {1e6 * settings['noise_vrms']:.2f} uVrms")
    for label, values in (("without noise", plain), ("with the noise estimate", noisy)):
        mean = spectrum.power_mean(values)
        print(f"SNDR {label}: power mean {mean:.2f} dB, standard deviation {np.std(values):.2f} dB, "
              f"lowest {values.min():.2f} dB, highest {values.max():.2f} dB")
    below = int(np.count_nonzero(noisy < arguments.limit))
    print(f"records below {arguments.limit:g} dB with the noise estimate: {below} of {arguments.seeds}")


if __name__ == "__main__":
    main()
