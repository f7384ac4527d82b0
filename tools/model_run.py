#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from budra import model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="SNDR of the real-number model over the mismatch draws of a "
                                                 "settings file, each averaged over the noise seeds")
    parser.add_argument("settings", nargs="?", default="models/settings/tt.settings")
    parser.add_argument("--level", type=float, default=-3.0, help="dBFS")
    parser.add_argument("--frequency", type=float, default=31e3)
    parser.add_argument("--out", default="build/model/run")
    arguments = parser.parse_args()

    settings = model.read_settings(arguments.settings)
    draws = model.read_draws(arguments.settings)
    if not draws:
        sys.exit(f"{arguments.settings} holds no mismatch draws")
    sndrs = model.sndr_over_draws(settings, draws, Path(arguments.out), amplitude_dbfs=arguments.level,
                                  frequency=arguments.frequency, workers=3)
    print(f"settings: {arguments.settings}")
    print(f"input: {arguments.level} dBFS at {model.coherent(arguments.frequency, 2 ** 15) / 1e3:.2f} kHz")
    print(f"noise seeds {', '.join(str(seed) for seed in model.NOISE_SEEDS)}, averaged in each draw")
    for number, value in enumerate(sndrs, 1):
        print(f"draw {number}: SNDR = {value:.2f} dB")
    print(f"SNDR = {min(sndrs):.2f} dB, worst of {len(sndrs)} draws (spread {max(sndrs) - min(sndrs):.2f} dB)")


if __name__ == "__main__":
    main()
