#!/usr/bin/env python3
import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# kit passives by their number of terminals
PASSIVE_MODELS = {"rppd": 3, "rsil": 3, "rhigh": 3, "cap_cmim": 2}
JUNCTIONS = ("as", "ad", "ps", "pd")
SUMMED = {"m", *JUNCTIONS}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")
NODE = re.compile(r"^[\w.\[\]<>:#/$-]+$")


class MergeError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


@dataclass
class Device:
    name: str
    nodes: list
    model: str                  # "" for a plain R or C
    parameters: dict            # name to the text as written
    line: str
    number: int
    block: int                  # which .subckt holds it

    @property
    def kind(self):
        if self.model in MOS_MODELS:
            return "mos"
        return "capacitor" if self.name[0].upper() == "C" or self.model.startswith("cap_") else "other"


# READING
def logical_lines(text):
    """Numbered lines with continuations joined."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines or not lines[-1][1] or lines[-1][1].startswith("*"):
                raise MergeError(f"line {line_number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
        else:
            lines.append((line_number, stripped))
    return lines


def parse_device(line, line_number, block):
    where = f"line {line_number}"
    positional, parameters = [], {}
    for word in line.split():
        if "=" not in word:
            if parameters:
                raise MergeError(f"{where}: parameters must follow the nodes in '{line}'")
            positional.append(word)
            continue
        match = PARAMETER.match(word)
        if not match:
            raise MergeError(f"{where}: cannot parse {word!r} in '{line}'")
        key = match.group(1).lower()
        if key in parameters:
            raise MergeError(f"{where}: {key} given twice in '{line}'")
        if key in SUMMED or key in ("w", "l", "ng"):
            number(match.group(2), where)
        parameters[key] = match.group(2)
    if not positional:
        raise MergeError(f"{where}: no element name in '{line}'")
    name = positional[0]
    letter = name[0].upper()
    if letter in "RC":
        if len(positional) != 4 or parameters:
            raise MergeError(f"{where}: expected '{letter}name a b value' in '{line}'")
        number(positional[3], where)
        nodes, model = positional[1:3], ""
    elif letter == "X":
        if len(positional) < 3:
            raise MergeError(f"{where}: subcircuit line too short: '{line}'")
        nodes, model = positional[1:-1], positional[-1].lower()
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise MergeError(f"{where}: a MOS needs drain, gate, source and bulk in '{line}'")
            missing = [key for key in ("w", "l") if key not in parameters]
            if missing:
                raise MergeError(f"{where}: {' and '.join(missing)} missing in '{line}'")
        elif model in PASSIVE_MODELS:
            if len(nodes) != PASSIVE_MODELS[model]:
                raise MergeError(f"{where}: {model} takes {PASSIVE_MODELS[model]} nodes in '{line}'")
        else:
            raise MergeError(f"{where}: unknown device {model!r} in '{line}'")
    else:
        raise MergeError(f"{where}: unknown element {name!r} in '{line}'")
    bad = [node for node in nodes if not NODE.match(node)]
    if bad:
        raise MergeError(f"{where}: cannot read the node {bad[0]!r}")
    return Device(name, nodes, model, parameters, line, line_number, block)


def read(text):
    """Lines of the netlist, each a comment, a card or a Device."""
    items = []
    depth = 0
    blocks = 0
    for line_number, line in logical_lines(text):
        lowered = line.lower()
        if not line or line.startswith("*"):
            items.append(line)
        elif lowered.startswith(".subckt"):
            if depth:
                raise MergeError(f"line {line_number}: .subckt inside a .subckt")
            depth = 1
            blocks += 1
            items.append(line)
        elif lowered.startswith(".ends"):
            if not depth:
                raise MergeError(f"line {line_number}: .ends without .subckt")
            depth = 0
            items.append(line)
        elif lowered.startswith(".global") or lowered == ".end":
            items.append(line)
        elif line.startswith("."):
            raise MergeError(f"line {line_number}: unexpected card '{line}'")
        elif not depth:
            raise MergeError(f"line {line_number}: device outside a .subckt: '{line}'")
        else:
            items.append(parse_device(line, line_number, blocks))
    if depth:
        raise MergeError("the netlist ends inside a .subckt")
    return items


# MERGING
def merge_key(device):
    """Devices with equal keys are fingers of one transistor."""
    drain, gate, source, bulk = device.nodes
    where = f"line {device.number}"
    sizes = tuple(round(number(device.parameters.get(key, "1"), where) * scale)
                  for key, scale in (("l", 1e12), ("w", 1e12), ("ng", 1)))
    others = tuple(sorted((key, value.lower()) for key, value in device.parameters.items()
                          if key not in SUMMED and key not in ("l", "w", "ng")))
    return (device.block, device.model, gate, bulk, frozenset((drain, source)), sizes, others)


def one_net(device):
    return len(set(device.nodes)) == 1


def format_number(value):
    return f"{value:.9g}"


def merged_line(units):
    """One instance with m copies of the finger. The kit divides a device's outer
    fringe capacitance by ng, so fingers joined into ng would lose it, while m
    keeps each finger's own model card. as, ad, ps and pd are given for one copy."""
    first = units[0]
    drain, gate, source, bulk = first.nodes
    totals = dict.fromkeys(SUMMED, 0.0)
    for unit in units:
        where = f"line {unit.number}"
        for key in JUNCTIONS:
            if key not in unit.parameters:
                raise MergeError(f"{where}: {unit.name} has no {key}; the model would size its junctions itself")
        # The kit's model computes its own junctions when as is zero, so a unit
        # without areas can't be averaged with one that has them.
        if number(unit.parameters["as"], where) <= 1e-50 or number(unit.parameters["ad"], where) <= 1e-50:
            raise MergeError(f"{where}: {unit.name} has zero junction area and can't be merged")
        copies = number(unit.parameters.get("m", "1"), where)
        swapped = unit.nodes[0] != drain
        for key in JUNCTIONS:
            target = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[key] if swapped else key
            totals[target] += copies * number(unit.parameters[key], where)
        totals["m"] += copies
    copies = totals["m"]
    if copies != round(copies) or copies < 1:
        raise MergeError(f"line {first.number}: {first.name} and its fingers add up to m = {copies:g}")
    values = {"m": str(int(copies)), **{key: format_number(totals[key] / copies) for key in JUNCTIONS}}
    words = [f"{key}={values.pop(key, value)}" for key, value in first.parameters.items()]
    words += [f"{key}={value}" for key, value in values.items()]
    return " ".join([first.name, drain, gate, source, bulk, first.model, *words])


def merge(text, source="the netlist"):
    """The merged netlist and its counts."""
    items = read(text)
    devices = [item for item in items if isinstance(item, Device)]
    groups = {}
    for device in devices:
        if device.kind == "mos" and not one_net(device):
            groups.setdefault(merge_key(device), []).append(device)
    leader = {units[0].number: units for units in groups.values()}
    members = {unit.number for units in groups.values() for unit in units}

    body = []
    dropped = []
    for item in items:
        if not isinstance(item, Device):
            body.append(item)
        elif one_net(item):
            dropped.append(item)
            reason = ("drain, gate, source and bulk" if item.kind == "mos" else "every terminal") + f" on {item.nodes[0]}"
            body.append(f"* dropped {item.name} ({item.model or item.name[0].upper()}): {reason}, so it carries no current")
        elif item.number in leader:
            units = leader[item.number]
            if len(units) == 1:
                body.append(item.line)
            else:
                body.append(f"* {item.name}: {len(units)} fingers, {' '.join(unit.name for unit in units)}")
                body.append(merged_line(units))
        elif item.number in members:
            continue
        else:
            body.append(item.line)

    counts = {
        "mos": sum(device.kind == "mos" for device in devices),
        "mos_units": len(members),
        "mos_merged": len(groups),
        "mos_dropped": sum(device.kind == "mos" for device in dropped),
        "dropped": len(dropped),
        "capacitors": sum(device.kind == "capacitor" and not device.model for device in devices),
        "kit_capacitors": sum(device.kind == "capacitor" and bool(device.model) for device in devices),
        "devices": len(devices),
    }
    check(text, "\n".join(body), counts, source)
    header = (f"* Generated by tools/merge_fingers.py from {source}: {counts['mos_units']} MOS fingers written as "
              f"{counts['mos_merged']} devices, {counts['dropped']} devices that carry no current dropped")
    return "\n".join([header, *body]) + "\n", counts


def totals(devices):
    """Width and fingers of the MOS by model, gate, bulk, channel ends and L, and
    their junctions by the net that each side is on."""
    sums = {}
    for device in devices:
        if device.kind != "mos" or one_net(device):
            continue
        drain, gate, source, bulk = device.nodes
        where = f"line {device.number}"
        key = (device.block, device.model, gate, bulk, frozenset((drain, source)),
               round(number(device.parameters["l"], where) * 1e12))
        copies = number(device.parameters.get("m", "1"), where)
        for name, amount in (("w", number(device.parameters["w"], where)),
                             ("ng", number(device.parameters.get("ng", "1"), where)),
                             (("area", drain), number(device.parameters.get("ad", "0"), where)),
                             (("area", source), number(device.parameters.get("as", "0"), where)),
                             (("perimeter", drain), number(device.parameters.get("pd", "0"), where)),
                             (("perimeter", source), number(device.parameters.get("ps", "0"), where))):
            entry = sums.setdefault(key, {})
            entry[name] = entry.get(name, 0.0) + copies * amount
    return sums


def check(before_text, after_text, counts, source):
    """Read the result back and compare it with what went in."""
    if counts["mos"] != counts["mos_units"] + counts["mos_dropped"]:
        raise MergeError(f"{source}: {counts['mos']} MOS read, but {counts['mos_units']} merged and "
                         f"{counts['mos_dropped']} dropped")
    before = [item for item in read(before_text) if isinstance(item, Device)]
    after = [item for item in read(after_text) if isinstance(item, Device)]
    kept_before = [device for device in before if not one_net(device)]
    if len(after) != len(kept_before) - counts["mos_units"] + counts["mos_merged"]:
        raise MergeError(f"{source}: {len(after)} devices written where {len(kept_before)} were kept and "
                         f"{counts['mos_units']} fingers became {counts['mos_merged']}")
    plain = sorted(device.line for device in kept_before if device.kind != "mos")
    if plain != sorted(device.line for device in after if device.kind != "mos"):
        raise MergeError(f"{source}: a device other than a MOS changed")
    old, new = totals(before), totals(after)
    if old.keys() != new.keys() or any(old[key].keys() != new[key].keys() for key in old) or any(
            abs(old[key][name] - new[key][name]) > 1e-6 * abs(old[key][name]) for key in old for name in old[key]):
        raise MergeError(f"{source}: MOS width, fingers or junctions do not add up after the merge")


def main():
    parser = argparse.ArgumentParser(description="Merge the fingers of an extracted netlist's transistors.")
    parser.add_argument("extracted")
    parser.add_argument("out")
    args = parser.parse_args()
    try:
        text, counts = merge(Path(args.extracted).read_text(), args.extracted)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        sys.exit(1)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"{args.out}: {counts['mos']} MOS became {counts['mos_merged']} ({counts['mos_units']} fingers merged, "
          f"{counts['mos_dropped']} shorted dropped), {counts['dropped'] - counts['mos_dropped']} other devices "
          f"dropped, {counts['capacitors']} wiring and {counts['kit_capacitors']} kit capacitors kept")


if __name__ == "__main__":
    main()
