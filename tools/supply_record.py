#!/usr/bin/env python3
"""Supply and reference record at tt, outside CI: the sine bench's tone on the whole
circuit twice, with ideal sources and with 10 Ohm and 1.5 nH in series with each
of VDD, VREFP and VREFN, then a note with each pin's currents and the effect of
the impedance on the code (`make supply`)."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from budra import ngspice, trim  # noqa: E402
from long_record import commit, simulate  # noqa: E402

CONFIG = "signoff/long/budra_long.toml"
FOLDER = ROOT / "build" / "supply"
BENCHES = {"ideal": "supply_ideal", "impedance": "supply_impedance"}
SERIES_OHMS = 10.0
SERIES_HENRY = 1.5e-9
# The node between each resistor and inductor carries 10 fF, or ngspice's step
# collapsed there (doc/failures.md); it is 3 kOhm at 5 GHz, so the 10 Ohm holds
# over the clock's harmonics.
SERIES_NODE_FARAD = 10e-15
# ngspice names, the pin each source drives, and the source's series nodes
PINS = (("vdd", "vdd", "VDD"), ("vrp", "vrefp", "VREFP"), ("vrn", "vrefn", "VREFN"))

IMPEDANCE = "\n".join(
    f"{source} {node}_source 0 {{{node}}}\nr{source} {node}_source {node}_series {SERIES_OHMS:g}\n"
    f"l{source} {node}_series {node} {SERIES_HENRY:g}\nc{source} {node}_series 0 {SERIES_NODE_FARAD:g}"
    for source, node, _ in PINS
) + "\niiref vdd iref {iref}"


def per_cycle_charge(time, current, edges):
    """Charge that the current carries from each edge to the next, by the trapezoid
    rule on ngspice's own time points."""
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    at = np.interp(edges, time, cumulative)
    return np.diff(at)


def pin_figures(time, current, voltage, edges, steps):
    """Figures of one pin: current delivered by its source (negative: sunk), average
    and extremes over the record, and the charge after each rising edge against the
    size of the code step that the edge makes, by a straight-line fit."""
    delivered = -current
    keep = (time >= edges[0]) & (time <= edges[-1])
    charge = per_cycle_charge(time, delivered, edges)
    slope, intercept = np.polyfit(steps, charge, 1)
    span = edges[-1] - edges[0]
    return {"average_ua": 1e6 * (charge.sum() / span),
            "highest_ua": 1e6 * delivered[keep].max(), "lowest_ua": 1e6 * delivered[keep].min(),
            "charge_per_step_fc": 1e15 * slope, "charge_at_no_step_fc": 1e15 * intercept,
            "pin_lowest_v": float(voltage[keep].min()), "pin_highest_v": float(voltage[keep].max())}


# BENCH, RUN BY SIGNOFF AT TT
def bench(kind, folder=FOLDER):
    import front_end
    import sine
    import whole

    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner != "tt":
        raise ngspice.SimulationError(f"the supply record runs at tt, not at {corner or 'no corner'}")
    folder.mkdir(parents=True, exist_ok=True)
    # the tree as the run starts, not as it ends
    tree = commit()
    chosen = trim.pick(front_end.gain_readings())
    amplitude = whole.FULL_SCALE * 10 ** (sine.LEVEL_DBFS / 20)
    positive, negative, start = sine.sources(amplitude)
    supplies = IMPEDANCE if kind == "impedance" else None
    raw = [f"i({source})" for source, _, _ in PINS] + [f"v({node})" for _, node, _ in PINS]
    name = f"supply_{kind}"
    code, power, instants = whole.run(name, chosen.code, sine.CYCLES, positive, negative, supplies=supplies, raw=raw)
    path = ngspice.workdir() / f"{name}_raw.txt"
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(raw):
        raise ngspice.SimulationError(f"{path}: expected {len(raw)} vectors")
    time = data[:, 0]
    # the DAC takes code k at the rising edge half a period before its sampling instant
    edges = np.append(instants - whole.PERIOD / 2, instants[-1] + whole.PERIOD / 2)
    steps = np.abs(np.diff(np.concatenate([[0], code])))
    pins = {}
    for index, (_, _, label) in enumerate(PINS):
        pins[label] = pin_figures(time, data[:, 2 * index + 1], data[:, 2 * (len(PINS) + index) + 1],
                                  edges, steps)
    filtered, _, measured, wanted = sine.fit(code, instants, start, amplitude)
    record = {"kind": kind, "commit": tree, "trim_code": chosen.code, "cycles": sine.CYCLES,
              "tone_hz": sine.FREQUENCY, "level_dbfs": sine.LEVEL_DBFS, "power_mw": power,
              "amplitude_error_pct_fs": 100 * abs(measured - wanted), "pins": pins,
              "code": [int(value) for value in code], "sinc3": [float(value) for value in filtered]}
    (folder / f"{kind}.json").write_text(json.dumps(record, indent=1))
    print(f"code = {chosen.code}")
    print(f"amplitude_error_pct_fs = {record['amplitude_error_pct_fs']:.3f}")
    print(f"supply_mw = {power:.4f}")


# NOTE
def note(folder, path):
    runs = {}
    for kind in BENCHES:
        source = folder / f"{kind}.json"
        if not source.is_file():
            raise SystemExit(f"{source}: missing; run `make supply`")
        runs[kind] = json.loads(source.read_text())
    ideal, series = runs["ideal"], runs["impedance"]
    if ideal["commit"] != series["commit"]:
        raise SystemExit(f"the two runs are of different commits ({ideal['commit']}, {series['commit']})")
    difference = 100 * np.sqrt(np.mean((np.array(ideal["sinc3"]) - np.array(series["sinc3"])) ** 2))
    changed = sum(a != b for a, b in zip(ideal["code"], series["code"]))
    lines = ["# Supply and reference record", "",
             f"Generated by `make supply` (tools/supply_record.py) from two whole-circuit runs at tt on "
             f"{ideal['commit']} (`signoff sim {CONFIG} supply_ideal supply_impedance --corner tt`): the sine "
             f"bench's input, {ideal['level_dbfs']:g} dBFS at {ideal['tone_hz'] / 1e3:g} kHz for "
             f"{ideal['cycles']} cycles after reset, trim code {ideal['trim_code']}, once with ideal VDD, VREFP "
             f"and VREFN sources and once with {SERIES_OHMS:g} Ohm and {SERIES_HENRY * 1e9:g} nH in series "
             f"with each ({SERIES_NODE_FARAD * 1e15:g} fF at the node between them). No cell decouples these pins. Currents are those that each source delivers "
             "(negative: the source sinks), averaged over the record after reset and at their extremes on "
             "ngspice's own time points. The charge per code step is the slope of a straight-line fit of the "
             "charge that a pin carries in each clock period, from the rising edge that changes the DAC, "
             "against the size of that code step (0, 1 or 2).", "",
             "| pin | run | average, uA | highest, uA | lowest, uA | charge per code step, fC | "
             "charge without a step, fC | pin voltage, V |", "|---|---|---|---|---|---|---|---|"]
    for label in (label for _, _, label in PINS):
        for kind, run in runs.items():
            pin = run["pins"][label]
            lines.append(f"| {label} | {kind} | {pin['average_ua']:.1f} | {pin['highest_ua']:.0f} | "
                         f"{pin['lowest_ua']:.0f} | {pin['charge_per_step_fc']:.1f} | "
                         f"{pin['charge_at_no_step_fc']:.0f} | {pin['pin_lowest_v']:.4f} to "
                         f"{pin['pin_highest_v']:.4f} |")
    lines += ["", "| figure | ideal | with the series impedance |", "|---|---|---|",
              f"| sinc3 amplitude error | {ideal['amplitude_error_pct_fs']:.3f} % FS | "
              f"{series['amplitude_error_pct_fs']:.3f} % FS |",
              f"| supply power, VREFP counted at VDD | {ideal['power_mw']:.4f} mW | {series['power_mw']:.4f} mW |",
              "", f"The impedance changed {changed} of the {len(ideal['code'])} codes, and the sinc3 outputs "
              f"of the two runs differ by {difference:.3f} % FS rms after the filter's fill and the loop's "
              "start-up. A code change alone says little, because the loop is chaotic and any small "
              "difference moves later codes; the sinc3 difference and the amplitude error are the figures "
              "that the impedance could spoil.", ""]
    path.write_text("\n".join(lines))


def run():
    simulate(["signoff", "sim", CONFIG, *BENCHES.values(), "--corner", "tt", "-j", "2"], FOLDER)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for kind in BENCHES:
        commands.add_parser(kind, help=f"the {BENCHES[kind]} bench, under signoff")
    for name in ("run", "note"):
        command = commands.add_parser(name, help="both runs, then the note" if name == "run" else "the note alone")
        command.add_argument("--note", default="doc/supply_record.md")
    args = parser.parse_args()
    if args.command in BENCHES:
        ngspice.guard(lambda: bench(args.command), BENCHES[args.command])
        return
    if args.command == "run":
        run()
    note(FOLDER, ROOT / args.note)
    print(f"wrote {args.note}")


if __name__ == "__main__":
    main()
