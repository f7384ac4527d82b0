#!/usr/bin/env python3
import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from budra import harmonics, loop, model, ngspice, spectrum, trim  # noqa: E402

CONFIG = "signoff/long/budra_long.toml"
FOLDER = ROOT / "build" / "long"
LEVEL_DBFS = -3.0
# Cycles after reset that are left out of every record. The startup bench holds the
# sinc3 mean within 1.5 % FS 5.94 us (190 cycles) after reset at every corner.
SETTLE = 256
# ngspice time-out a simulated cycle, ten times what a sine run costs at tt
SECONDS_A_CYCLE = 10.0
PROBES = ("xdut.xanalog.v1p", "xdut.xanalog.v1n", "xdut.xanalog.v2p", "xdut.xanalog.v2n")
RATE = 1 / loop.PERIOD
BENCHES = {"sine": "long_sine", "zero": "long_zero"}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "cells", "benches", "signoff", "tools", "budra"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return (done.stdout.strip() or "unknown") + (" with uncommitted changes" if dirty else "")


# CODE FILES
def write_codes(path, codes, facts):
    lines = [f"# {key} = {value}" for key, value in facts.items()]
    Path(path).write_text("\n".join(lines + [str(int(code)) for code in codes]) + "\n")


def read_codes(path):
    facts, codes = {}, []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            key, separator, value = line[1:].partition("=")
            if not separator:
                raise ValueError(f"{path}:{number}: no '=' in the header line")
            facts[key.strip()] = value.strip()
            continue
        try:
            code = int(line)
        except ValueError:
            raise ValueError(f"{path}:{number}: {line!r} is not a code") from None
        if code not in (-1, 0, 1):
            raise ValueError(f"{path}:{number}: {code} is not a tri-level code")
        codes.append(code)
    for key in ("source", "cycles", "settle"):
        if key not in facts:
            raise ValueError(f"{path}: header has no {key}")
    expected = int(facts["settle"]) + int(facts["cycles"])
    if len(codes) != expected:
        raise ValueError(f"{path}: {len(codes)} codes where the header promises {expected}")
    return facts, np.array(codes[int(facts["settle"]):])


def swings(path, instants):
    """Peak differential v1 and v2 at the instants (the falling clock edges, where
    the model reads them too), and the lowest and highest single-ended voltages
    from the first instant on."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(PROBES):
        raise ValueError(f"{path}: expected {len(PROBES)} probes")
    time = data[:, 0]
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError(f"{path}: the probes do not cover the record")
    v1p, v1n, v2p, v2n = (data[:, 2 * index + 1] for index in range(len(PROBES)))
    keep = time >= instants[0]
    return {"peak_v1": np.abs(np.interp(instants, time, v1p - v1n)).max(),
            "peak_v2": np.abs(np.interp(instants, time, v2p - v2n)).max(),
            "v1_range": (min(v1p[keep].min(), v1n[keep].min()), max(v1p[keep].max(), v1n[keep].max())),
            "v2_range": (min(v2p[keep].min(), v2n[keep].min()), max(v2p[keep].max(), v2n[keep].max()))}


# BENCHES, RUN BY SIGNOFF AT TT
def transistors(name, code, cycles, positive, negative):
    import whole
    before = children_cpu()
    codes, _, instants = whole.run(name, code, SETTLE + cycles, positive, negative,
                                   timeout=SECONDS_A_CYCLE * (whole.RESET_CYCLES + SETTLE + cycles), probes=PROBES)
    seconds = children_cpu() - before
    return codes, seconds, swings(ngspice.workdir() / f"{name}_probes.txt", instants[SETTLE:])


def bench(kind, cycles, frequency, folder=FOLDER):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner != "tt":
        raise ngspice.SimulationError(f"the long records run at tt, not at {corner or 'no corner'}")
    import front_end
    import model as model_bench

    folder.mkdir(parents=True, exist_ok=True)
    prefix = folder / kind
    for old in folder.glob(f"{kind}_*"):
        old.unlink()
    chosen = trim.pick(front_end.gain_readings())
    vcm = ngspice.param("vcm")
    facts = {"corner": corner, "commit": commit(), "trim_code": chosen.code, "cycles": cycles, "settle": SETTLE}

    if kind == "sine":
        tone = loop.coherent(frequency, cycles)
        amplitude = loop.FULL_SCALE * 10 ** (LEVEL_DBFS / 20)
        facts.update(tone_hz=f"{tone:.9g}", level_dbfs=LEVEL_DBFS)
        # The tone runs from time zero, so a record of whole periods starts anywhere.
        positive = f"dc {vcm} sin({vcm} {amplitude / 2} {tone})"
        negative = f"dc {vcm} sin({vcm} {-amplitude / 2} {tone})"
        _, settings, _ = model_bench.measure(0, 1, chosen.code)
        settings["noise_vrms"] = 0.0
        model.write_settings(f"{prefix}_model.settings", settings,
                             f"tt, no mismatch, no noise, trim code {chosen.code}, by tools/long_record.py")
    else:
        positive = negative = f"dc {vcm}"

    codes, seconds, swing = transistors(f"long_{kind}", chosen.code, cycles, positive, negative)
    facts.update(source="transistors", cpu_seconds=f"{seconds:.0f}",
                 peak_v1=f"{swing['peak_v1']:.4g}", peak_v2=f"{swing['peak_v2']:.4g}",
                 v1_range="{:.4f} {:.4f}".format(*swing["v1_range"]),
                 v2_range="{:.4f} {:.4f}".format(*swing["v2_range"]))
    write_codes(f"{prefix}_codes.txt", codes, facts)
    print(f"code = {chosen.code}")
    print(f"cpu_seconds = {seconds:.0f}")

    if kind == "sine":
        modelled, peak_v1, peak_v2 = model.run(settings, folder, LEVEL_DBFS, tone, cycles, settle=SETTLE,
                                               name="sine_model")
        model_facts = {**facts, "source": "model", "settle": 0, "peak_v1": f"{peak_v1:.4g}",
                       "peak_v2": f"{peak_v2:.4g}"}
        for key in ("cpu_seconds", "v1_range", "v2_range"):
            model_facts.pop(key)
        write_codes(f"{prefix}_model_codes.txt", modelled, model_facts)
        for source, record in (("transistors", codes[SETTLE:]), ("model", modelled)):
            figures = sine_figures(record, tone)
            print(f"{source}_sndr_db = {figures['sndr']:.2f}")
            print(f"{source}_hd2_dbc = {figures['hd2']:.2f}")
            print(f"{source}_hd3_dbc = {figures['hd3']:.2f}")
    else:
        name, period = harmonics.regime(codes[SETTLE:])
        print(f"period_cycles = {period or 0}")
        print(f"nonzero_codes = {int(np.count_nonzero(codes[SETTLE:]))}", file=sys.stderr)
        print(f"zero input: {name}", file=sys.stderr)


# FIGURES AND NOTE
def sine_figures(record, tone):
    return {"sndr": spectrum.sndr(record, RATE, loop.BANDWIDTH, tone),
            "hd2": harmonics.harmonic_dbc(record, RATE, loop.BANDWIDTH, tone, 2),
            "hd3": harmonics.harmonic_dbc(record, RATE, loop.BANDWIDTH, tone, 3),
            "floor": harmonics.floor_dbc(record, RATE, loop.BANDWIDTH, tone)}


def note(folder, path, command):
    sine_facts, sine = read_codes(folder / "sine_codes.txt")
    model_facts, modelled = read_codes(folder / "sine_model_codes.txt")
    zero_facts, zero = read_codes(folder / "zero_codes.txt")
    for key in ("tone_hz", "cycles", "trim_code", "commit"):
        if sine_facts.get(key) != model_facts.get(key):
            raise ValueError(f"the transistor and model records differ in {key}")
    if sine_facts["source"] != "transistors" or model_facts["source"] != "model" or zero_facts["source"] != "transistors":
        raise ValueError("the code files are not a transistor sine, a model sine and a transistor zero-input record")
    tone = float(sine_facts["tone_hz"])
    cycles = int(sine_facts["cycles"])
    rows = {"transistors": sine_figures(sine, tone), "model": sine_figures(modelled, tone)}
    name, period = harmonics.regime(zero)

    lines = [
        "# Long records at typical", "",
        "We ran the whole modulator on transistors at tt for a long record, budra_int1 from its extraction "
        "with the fingers merged and the other blocks as schematics with their wire loads, each run one ngspice "
        "job through the whole-circuit fixture after the production trim. The real-number model ran on the same "
        "input with the settings that the model bench measures at the same trim code, with no mismatch and "
        "no noise, because a transient of the transistors has no noise either.", "",
        f"The note was written by {command} from the codes in build/long. The transistor sine ran on "
        f"{sine_facts['commit']} and the zero-input run on {zero_facts['commit']}, with `signoff sim {CONFIG} "
        f"long_sine long_zero --corner tt`.", "",
        "## Sine", "",
        f"The input is a {float(sine_facts['level_dbfs']):g} dBFS tone at {tone / 1e3:.3f} kHz, coherent with the "
        f"record of {cycles} cycles, which follows {int(sine_facts['settle'])} cycles of settling after reset. "
        f"The trim picked code {sine_facts['trim_code']}. The transistor run took {sine_facts['cpu_seconds']} s "
        "of CPU. SNDR is taken over the band with a Hann window, and each harmonic is the power of its bin and "
        "the two beside it over that of the tone.", "",
        "| record | SNDR | HD2 | HD3 | in-band floor over 3 bins | peak v1 | peak v2 |",
        "|---|---|---|---|---|---|---|",
    ]
    for source, facts in (("transistors", sine_facts), ("model", model_facts)):
        figures = rows[source]
        lines.append(f"| {source} | {figures['sndr']:.2f} dB | {figures['hd2']:.1f} dBc | {figures['hd3']:.1f} dBc "
                     f"| {figures['floor']:.1f} dBc | {1e3 * float(facts['peak_v1']):.3g} mV "
                     f"| {1e3 * float(facts['peak_v2']):.3g} mV |")
    lines += ["", "A harmonic within a few dB of the floor is not resolved by this record. The peaks are "
              "differential, read at the falling clock edges after settling, where the model reads them. "
              "On transistors v1 stayed within "
              f"{sine_facts['v1_range'].replace(' ', ' to ')} V and v2 within {sine_facts['v2_range'].replace(' ', ' to ')} V "
              "single-ended.", ""]

    lines += ["## Zero input", ""]
    zero_cycles = int(zero_facts["cycles"])
    nonzero = int(np.count_nonzero(zero))
    if name == "dead zone":
        finding = f"the code stayed at 0 through all {zero_cycles} cycles, so the transistors sit in a dead zone."
    elif name == "limit cycle":
        finding = (f"the code kept toggling with a period of {period} cycles ({RATE / period / 1e3:.1f} kHz), "
                   f"a limit cycle, with {nonzero} codes of the {zero_cycles} away from 0.")
    elif name == "stuck":
        finding = f"the code stayed at {int(zero[0]):+d}, so the loop did not regulate."
    else:
        finding = (f"the code kept toggling without a period of {zero_cycles // 4} cycles or less, with {nonzero} "
                   f"codes of the {zero_cycles} away from 0 and a mean of {zero.mean():+.4f}.")
    lines += [f"With both inputs at the common mode, {zero_cycles} cycles after {int(zero_facts['settle'])} of "
              f"settling at trim code {zero_facts['trim_code']}, {finding} The run took "
              f"{zero_facts['cpu_seconds']} s of CPU. At the falling clock edges the differential v1 peaked at "
              f"{1e3 * float(zero_facts['peak_v1']):.3g} mV and v2 at {1e3 * float(zero_facts['peak_v2']):.3g} mV, "
              f"and single-ended v1 stayed within {zero_facts['v1_range'].replace(' ', ' to ')} V and v2 within "
              f"{zero_facts['v2_range'].replace(' ', ' to ')} V.", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))
    return rows, (name, period)


# DRIVER
def simulate(command, folder):
    """One `signoff sim` of records outside CI, its output kept in folder/signoff.log."""
    print(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    print(done.stdout.strip())
    if done.returncode != 0:
        print(done.stderr.strip()[-2000:], file=sys.stderr)
        raise SystemExit(f"signoff sim exited {done.returncode}; see {folder / 'signoff.log'}")


def run(args):
    simulate(["signoff", "sim", CONFIG, BENCHES["sine"], BENCHES["zero"], "--corner", "tt", "-j", "2",
              "-D", f"cycles={args.cycles}", "-D", f"zero_cycles={args.zero_cycles}", "-D",
              f"frequency={args.frequency}"], FOLDER)


def main():
    parser = argparse.ArgumentParser(description="Long transistor records at tt, the model beside them, and their note.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in BENCHES:
        one = commands.add_parser(name, help=f"the {BENCHES[name]} bench, under signoff")
        one.add_argument("--cycles", type=int, required=True)
        one.add_argument("--frequency", type=float, default=31e3)
    whole = commands.add_parser("run", help="both benches side by side, then the note")
    whole.add_argument("--cycles", type=int, default=5161)
    whole.add_argument("--zero-cycles", type=int, default=1024)
    whole.add_argument("--frequency", type=float, default=31e3)
    whole.add_argument("--note", default="doc/long_record.md")
    written = commands.add_parser("note", help="the note from the saved codes")
    written.add_argument("--note", default="doc/long_record.md")
    args = parser.parse_args()

    if args.command in BENCHES:
        ngspice.guard(lambda: bench(args.command, args.cycles, args.frequency), BENCHES[args.command])
        return
    if args.command == "run":
        run(args)
    rows, (name, period) = note(FOLDER, ROOT / args.note, "tools/long_record.py")
    for source, figures in rows.items():
        print(f"{source}: SNDR {figures['sndr']:.2f} dB, HD2 {figures['hd2']:.1f} dBc, HD3 {figures['hd3']:.1f} dBc")
    print(f"zero input: {name}" + (f", period {period} cycles" if period else ""))
    print(f"wrote {args.note}")


if __name__ == "__main__":
    main()
