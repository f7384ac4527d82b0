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

    path = Path(arguments.settings)
    if not path.is_file():
        corners = ", ".join(sorted(found.stem for found in path.parent.glob("*.settings"))) or "none"
        sys.exit(f"{path}: no such settings file (corners in {path.parent}: {corners})")
    if not arguments.frequency > 0:
        sys.exit(f"--frequency {arguments.frequency:g}: the tone needs a frequency above 0 Hz")
    if not -200 < arguments.level <= 0:
        sys.exit(f"--level {arguments.level:g}: the level is in dBFS, at most 0")
    try:
        settings = model.read_settings(path)
        draws = model.read_draws(path)
    except (model.ModelError, ValueError) as error:
        sys.exit(f"{path}: {error}")
    if not draws:
        sys.exit(f"{path} holds no mismatch draws")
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
