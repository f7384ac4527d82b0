#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from budra import model, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
LEVELS_DBFS = np.arange(-100.0, 1.0, 5.0)
SAMPLES = 2 ** 15


def sweep(settings, folder):
    return [model.sndr(settings, folder, level, 31e3, name="plot")[0] for level in LEVELS_DBFS]


def sndr_against_level(settings, folder, target):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, values in settings.items():
        readings = sweep(values, folder)
        dynamic_range = spectrum.dynamic_range(LEVELS_DBFS, readings)
        axis.plot(LEVELS_DBFS, readings, marker="o", markersize=3, label=f"{corner}, DR {dynamic_range:.1f} dB")
    axis.axhline(72, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input level (dBFS), 31 kHz")
    axis.set_ylabel("SNDR in 250 kHz (dB)")
    axis.set_ylim(-10, 85)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def output_spectrum(values, folder, target):
    tone = model.coherent(31e3, SAMPLES)
    code, _, _ = model.run(values, folder, -3.0, tone, SAMPLES, name="spectrum")
    window = spectrum.hann(SAMPLES)
    power = np.abs(np.fft.rfft((code - code.mean()) * window)) ** 2
    # full scale is a tone of amplitude 1 in code units
    power /= (window.sum() / 2) ** 2
    frequency = np.fft.rfftfreq(SAMPLES, model.PERIOD)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axis.axvline(model.BANDWIDTH, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS, Hann window")
    axis.set_ylim(-160, 5)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def gmr1_against_code(run, target):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        path = Path(run) / "spec" / "trim" / corner / "gmr1_codes.txt"
        data = np.loadtxt(path)
        if data.shape != (32, 2):
            sys.exit(f"{path}: expected 32 codes")
        axis.plot(data[:, 0], data[:, 1], marker="o", markersize=3, label=corner)
    axis.axhline(0.99, color="0.5", linewidth=0.8, linestyle="--")
    axis.axhline(1.0, color="0.3", linewidth=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("Gm*R1")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from the model and a sign-off run")
    parser.add_argument("--run", default="build/signoff/budra", help="sign-off output folder with trim runs")
    parser.add_argument("--settings", default="models/settings")
    parser.add_argument("--doc", default="doc")
    arguments = parser.parse_args()

    settings = {corner: model.read_settings(Path(arguments.settings) / f"{corner}.settings") for corner in CORNERS}
    folder = Path("build/model/plots")
    at_level = {corner: model.sndr(values, folder, -3.0, 31e3, name="plot")[0] for corner, values in settings.items()}
    worst = min(at_level, key=at_level.get)
    shown = {"tt": settings["tt"]} if worst == "tt" else {"tt": settings["tt"], worst: settings[worst]}
    sndr_against_level(shown, folder, Path(arguments.doc) / "sndr_amplitude.png")
    output_spectrum(settings["tt"], folder, Path(arguments.doc) / "model_spectrum.png")
    gmr1_against_code(arguments.run, Path(arguments.doc) / "gmr1_codes.png")
    for corner, value in at_level.items():
        print(f"{corner}: SNDR {value:.2f} dB at -3 dBFS")
    print(f"worst corner: {worst}")


if __name__ == "__main__":
    main()
