#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from budra import model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="SNDR of the real-number model from a settings file")
    parser.add_argument("settings", nargs="?", default="models/settings/tt.settings")
    parser.add_argument("--level", type=float, default=-3.0, help="dBFS")
    parser.add_argument("--frequency", type=float, default=31e3)
    parser.add_argument("--out", default="build/model/run")
    arguments = parser.parse_args()

    settings = model.read_settings(arguments.settings)
    sndr, peak_v1, peak_v2 = model.sndr(settings, arguments.out, arguments.level, arguments.frequency)
    print(f"settings: {arguments.settings}")
    print(f"input: {arguments.level} dBFS at {model.coherent(arguments.frequency, 2 ** 15) / 1e3:.2f} kHz")
    print(f"peak |v1| = {peak_v1:.4f} V, peak |v2| = {peak_v2:.4f} V")
    print(f"SNDR = {sndr:.2f} dB")


if __name__ == "__main__":
    main()
