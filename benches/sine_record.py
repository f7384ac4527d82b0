#!/usr/bin/env python3
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from budra import harmonics, loop, model, ngspice, spectrum, trim  # noqa: E402
import front_end  # noqa: E402
import model as model_bench  # noqa: E402
import whole  # noqa: E402

LEVEL_DBFS = -3.0
NOISE_BAND = (100.0, 250e3)
# Cycles after reset left out of the record. The startup bench holds the sinc3
# mean within 1.5 % FS 5.94 us (190 cycles) after reset at every corner.
SETTLE = 256
# ngspice time-out of a segment, a simulated cycle several times what one costs
SECONDS_A_CYCLE = 6.0
# at most 0.25 ns a step, a little more than two points a clock edge
MAX_STEP = 0.25e-9


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def record(cycles, frequency, seed):
    header = ngspice.mismatch_header(seed) if seed else None
    chosen = trim.pick(front_end.gain_readings(name="record_trim", header=header))
    (noise, _), = front_end.noise(chosen.code, [NOISE_BAND], name="record_noise", header=header)

    # the record's bin nearest the frequency, even or odd
    tone = loop.nearest_bin(frequency, cycles)
    amplitude = loop.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
    # Without mismatch the model runs the same record from the settings that the
    # model bench measures beside the transient, silent as the transistors are.
    with ThreadPoolExecutor(max_workers=1) as pool:
        measured = None if seed else pool.submit(model_bench.measure, 0, 1, chosen.code)
        before = children_cpu()
        codes, _ = whole.record("record", chosen.code, SETTLE + cycles, amplitude, tone,
                                timeout=SECONDS_A_CYCLE * whole.SEGMENT_CYCLES, probes=whole.STATES, header=header,
                                max_step=MAX_STEP)
        seconds = children_cpu() - before
        settings = measured.result()[1] if measured else None
    kept = codes[SETTLE:]
    np.savetxt(ngspice.workdir() / "record_codes.txt", kept, fmt="%d",
               header=f"code after {SETTLE} cycles of settling, {tone:.9g} Hz at {LEVEL_DBFS} dBFS, "
                      f"trim code {chosen.code}, seed {seed or 'none'}")
    states = np.loadtxt(ngspice.workdir() / "record_probes.txt")[SETTLE:]
    v1 = states[:, 1] - states[:, 2]
    v2 = states[:, 3] - states[:, 4]

    rate = 1 / whole.PERIOD
    sndr = spectrum.sndr(kept, rate, loop.BANDWIDTH, tone, half_width=1)
    signal_rms = amplitude / np.sqrt(2)
    print(f"code = {chosen.code}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_noise_db = {spectrum.with_noise(sndr, signal_rms, noise):.2f}")
    print(f"noise_uvrms = {1e6 * noise:.2f}")
    for order in (2, 3):
        print(f"hd{order}_dbc = {harmonics.harmonic_dbc(kept, rate, loop.BANDWIDTH, tone, order):.2f}")
    print(f"floor_dbc = {harmonics.floor_dbc(kept, rate, loop.BANDWIDTH, tone):.2f}")
    print(f"peak_v1_mv = {1e3 * np.abs(v1).max():.1f}")
    print(f"peak_v2_mv = {1e3 * np.abs(v2).max():.1f}")
    print(f"cpu_seconds = {seconds:.0f}")

    if settings is not None:
        settings["noise_vrms"] = 0.0
        model.write_settings(ngspice.workdir() / "model.settings", settings,
                             f"{ngspice.param('temp'):g} C, {ngspice.param('vdd'):g} V, no mismatch, no noise, "
                             f"trim code {chosen.code}, by benches/sine_record.py")
        modelled, _, model_v2 = model.run(settings, ngspice.workdir(), LEVEL_DBFS, tone, cycles, settle=SETTLE,
                                          name="record_model")
        print(f"model_sndr_db = {spectrum.sndr(modelled, rate, loop.BANDWIDTH, tone, half_width=1):.2f}")
        for order in (2, 3):
            print(f"model_hd{order}_dbc = {harmonics.harmonic_dbc(modelled, rate, loop.BANDWIDTH, tone, order):.2f}")
        print(f"model_peak_v2_mv = {1e3 * model_v2:.1f}")


def main():
    parser = argparse.ArgumentParser(description="A long transistor sine record at the corner, with its SNDR.")
    parser.add_argument("--cycles", type=int, default=4096)
    parser.add_argument("--frequency", type=float, default=31e3)
    parser.add_argument("--seed", type=int, default=0, help="a mismatch draw of every device; 0 for none")
    args = parser.parse_args()
    ngspice.guard(lambda: record(args.cycles, args.frequency, args.seed), "sine_record")


if __name__ == "__main__":
    main()
