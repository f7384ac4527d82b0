#!/usr/bin/env python3
"""Plot of the sine bench's sinc3 output against its reference and the model."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CLOCK = 32e6


def main(source, target):
    data = np.loadtxt(source)
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        sys.exit(f"{source}: expected three columns of sinc3 output")
    time = np.arange(len(data)) / CLOCK * 1e6
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(time, data[:, 1], label="input through sinc3", color="0.6", linewidth=2.5)
    axis.plot(time, data[:, 0], label="code through sinc3", color="C0", linewidth=1)
    axis.plot(time, data[:, 2], label="model's code through sinc3", color="C1", linewidth=1, linestyle="--")
    axis.set_xlabel("time after filter fill and loop start-up (us)")
    axis.set_ylabel("full scale")
    axis.set_title("-3 dBFS, 125 kHz, transistor level at tt")
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print(f"sinc3 output: {len(data)} samples, peak {np.max(np.abs(data[:, 0])):.4f} FS; plot in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sine.py DECIMATED.txt PLOT.png")
    main(sys.argv[1], sys.argv[2])
