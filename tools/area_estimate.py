#!/usr/bin/env python3
"""Area estimate of Budra's blocks from the devices in cells/*.spice."""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# RULES, UM
CONTACT = 0.38          # source/drain contact strip added to L per finger, and once more at the row end
END_CAPS = 0.36         # two gate end caps added to W/nf
RPPD_HEAD = 0.6         # contact head at each end of a strip
RPPD_SIDES = 0.36       # pSD enclosure across a strip
SPACING = 2.0           # MOS and rppd: spacing, wells, dummies and wiring
MIM_MARGIN = 1.0        # around a MIM plate: bottom-plate enclosure and half the spacing
PLACE_DENSITY = 0.5     # standard cells, as in the logic flow's floorplan

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
LEF_SIZE = re.compile(r"^MACRO\s+(\S+)\s*$.*?^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", re.MULTILINE | re.DOTALL)
KINDS = ("mos", "rppd", "mim", "cells")


class NetlistError(ValueError):
    pass


def value(text, parameters):
    """A SPICE number in metres or farads; {name} takes a parameter of the instance."""
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if name not in parameters:
            raise NetlistError(f"parameter {text} is not set")
        return value(parameters[name], {})
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def split(line):
    """Positional tokens and name=value parameters of an instance line."""
    positional, parameters = [], {}
    for token in line.split():
        match = PARAMETER.match(token)
        if match:
            parameters[match.group(1).lower()] = match.group(2)
        else:
            positional.append(token)
    return positional, parameters


def read_subcircuits(texts):
    """Subcircuit name to (default parameters, instance lines)."""
    subcircuits = {}
    current = None
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for line in lines:
            match = SUBCKT.match(line)
            if match:
                defaults = split(match.group(2))[1]
                current = match.group(1).lower()
                subcircuits[current] = (defaults, [])
            elif line.lower().startswith(".ends"):
                current = None
            elif current is None:
                raise NetlistError(f"line outside a subcircuit: {line}")
            else:
                subcircuits[current][1].append(line)
    return subcircuits


def device_area(model, parameters):
    """(kind, um2) of one kit device."""
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{model} without w and l")
    width = value(parameters["w"], {}) * 1e6
    length = value(parameters["l"], {}) * 1e6
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = int(value(parameters.get("ng", "1"), {}))
        return "mos", SPACING * (fingers * (length + CONTACT) + CONTACT) * (width / fingers + END_CAPS)
    if model == "rppd":
        if value(parameters.get("b", "0"), {}) != 0:
            raise NetlistError("rppd with bends is not covered by the rule")
        return "rppd", SPACING * (width + RPPD_SIDES) * (length + 2 * RPPD_HEAD)
    if model == "cap_cmim":
        return "mim", (width + 2 * MIM_MARGIN) * (length + 2 * MIM_MARGIN)
    raise NetlistError(f"no area rule for {model}")


def instance_area(model, parameters, subcircuits, cell_sizes):
    """Area by kind, um2, of one instance: a subcircuit, a standard cell or a device."""
    if model in subcircuits:
        return block_area(model, subcircuits, cell_sizes, parameters)
    if model in cell_sizes:
        return {"cells": cell_sizes[model] / PLACE_DENSITY}
    kind, area = device_area(model, parameters)
    return {kind: area}


def block_area(name, subcircuits, cell_sizes, parameters=None):
    """Area by kind, um2, of one instance of a subcircuit, through its hierarchy."""
    defaults, lines = subcircuits[name]
    scope = {**defaults, **(parameters or {})}
    totals = defaultdict(float)
    for line in lines:
        kind = line[0].lower()
        # plain capacitors are the top level's wire estimates and take no area
        if kind == "c":
            continue
        if kind != "x":
            raise NetlistError(f"{name}: unparsed line: {line}")
        positional, given = split(line)
        given = {key: (str(value(val, scope)) if val.startswith("{") else val) for key, val in given.items()}
        count = int(value(given.pop("m", "1"), {}))
        for area_kind, area in instance_area(positional[-1].lower(), given, subcircuits, cell_sizes).items():
            totals[area_kind] += count * area
    return totals


def standard_cell_sizes(lef):
    """Standard-cell name to its LEF area, um2."""
    sizes = {match.group(1).lower(): float(match.group(2)) * float(match.group(3))
             for match in LEF_SIZE.finditer(lef)}
    if not sizes:
        raise NetlistError("no cell sizes in the LEF")
    return sizes


def estimate(subcircuits, cell_sizes, top="budra"):
    """One row a block of the top cell: (block, instances, total areas by kind)."""
    if top not in subcircuits:
        raise NetlistError(f"top cell {top} is not defined")
    counts = defaultdict(int)
    areas = defaultdict(lambda: defaultdict(float))
    for line in subcircuits[top][1]:
        if line[0].lower() == "c":
            continue
        if line[0].lower() != "x":
            raise NetlistError(f"{top}: unparsed line: {line}")
        positional, given = split(line)
        block = positional[-1].lower()
        count = int(value(given.pop("m", "1"), {}))
        counts[block] += count
        for kind, area in instance_area(block, given, subcircuits, cell_sizes).items():
            areas[block][kind] += count * area
    if not counts:
        raise NetlistError(f"{top} holds no blocks")
    return [(block, counts[block], dict(areas[block])) for block in counts]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drawn", action="append", default=[], metavar="BLOCK=UM2",
                        help="count a drawn block at its layout area in the total")
    args = parser.parse_args()
    drawn = {}
    for item in args.drawn:
        block, _, area = item.partition("=")
        try:
            drawn[block.lower()] = float(area.replace(",", ""))
        except ValueError:
            sys.exit(f"area estimate: --drawn {item} is not BLOCK=UM2")

    lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
    if not lef.is_file():
        sys.exit(f"{lef}: no standard-cell LEF; set PDK_ROOT")
    texts = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))]
    try:
        subcircuits = read_subcircuits(texts)
        sizes = standard_cell_sizes(lef.read_text())
        # the analog blocks sit one level down, in budra_analog
        rows = estimate(subcircuits, sizes, top="budra_analog")
        rows += [row for row in estimate(subcircuits, sizes) if row[0] != "budra_analog"]
    except NetlistError as error:
        sys.exit(f"area estimate: {error}")
    missing = set(drawn) - {block for block, _, _ in rows}
    if missing:
        sys.exit(f"area estimate: no block named {', '.join(sorted(missing))}")

    print("| block | count | MOS | rppd | cap_cmim | standard cells | estimate | counted |")
    print("|---|---|---|---|---|---|---|---|")
    total = 0.0
    for block, count, areas in rows:
        estimated = sum(areas.values())
        counted = drawn.get(block, estimated)
        total += counted
        kinds = " | ".join(f"{areas.get(kind, 0.0):,.0f}" for kind in KINDS)
        source = "drawn" if block in drawn else "estimate"
        print(f"| {block} | {count} | {kinds} | {estimated:,.0f} | {counted:,.0f} ({source}) |")
    print(f"\ntotal of the blocks: {total:,.0f} um2")


if __name__ == "__main__":
    main()
