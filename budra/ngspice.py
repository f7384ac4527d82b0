"""Runs ngspice decks for the command benches and reads what they echo."""

import os
import re
import sys
import subprocess
from pathlib import Path


# a bench's printed figure, such as 'errors = 0', which is no error message
FIGURE = re.compile(r"^\s*\w+ = [-+0-9.eE]+\s*$")


class SimulationError(RuntimeError):
    pass


def header_lines(header=None):
    """Model, corner and parameter lines that signoff gives a command bench, or
    another header in their place."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    return [f".include {header}", f".include {netlist}"]


def mismatch_header(seed):
    """The corner's header with the kit's mismatch sections in place of its corner
    sections, and a fixed seed, for one draw of a block's mismatch."""
    source = os.environ.get("SIGNOFF_HEADER")
    if not source:
        raise SimulationError("SIGNOFF_HEADER must be set (run under signoff)")
    lines = []
    swapped = 0
    for line in Path(source).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and any(
                name in fields[1] for name in ("cornerMOSlv", "cornerRES", "cornerCAP")):
            line = f"{fields[0]} {fields[1]} {fields[2]}_mismatch"
            swapped += 1
        elif fields[:1] == [".option"] and any(field.startswith("seed=") for field in fields):
            continue
        lines.append(line)
    if swapped != 3:
        raise SimulationError(f"{source}: {swapped} of the three MOS, resistor and capacitor sections found")
    lines.append(f".option seed={seed}")
    path = workdir() / f"mismatch_{seed}.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", "."))
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(name, body, timeout=1800, header=None, klu=False):
    """Run a deck and return the 'tag value value ...' rows that it echoes,
    keyed by tag. A deck marks the rows that the caller wants with '@'."""
    if ".control" not in body:
        raise SimulationError(f"{name}: deck has no .control block")
    # One thread a run, because signoff runs many benches side by side. KLU cut
    # a whole-circuit transient by 14 % and a trim sweep by 28 % with the same
    # codes and readings. It is asked for by those decks alone, because it
    # can't place a .nodeset on a branch and gives wrong .noise results.
    body = body.replace(".control", (".option klu\n" if klu else "") + ".control\nset num_threads=1", 1)
    folder = workdir()
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n" + "\n".join(header_lines(header)) + "\n" + body + "\n.end\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {done.returncode}; see {log}")
    for line in (done.stdout + done.stderr).splitlines():
        if FIGURE.match(line):
            continue
        if "error" in line.lower() and "no error" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}; see {log}")
    rows = {}
    for line in done.stdout.splitlines():
        if line.startswith("@"):
            parts = line[1:].split()
            rows.setdefault(parts[0], []).append([float(x) for x in parts[1:]])
    return rows


def run_deck(name, path, header=None, timeout=1800):
    """Run one of the project's plain bench decks and return the figures that it
    prints as 'name = number'."""
    lines = Path(path).read_text().splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    run(name, body, timeout, header)
    figures = {}
    for line in (workdir() / f"{name}.log").read_text().splitlines():
        key, separator, value = line.partition(" = ")
        if separator and key.strip() and " " not in key.strip():
            try:
                figures[key.strip()] = float(value)
            except ValueError:
                continue
    if not figures:
        raise SimulationError(f"{name}: the deck printed no figures")
    return figures


def param(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value in (None, ""):
        if default is None:
            raise SimulationError(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(value)


def guard(main, name):
    """Run a command bench's main, turning a failed simulation or measurement
    into a message and a non-zero exit, as signoff expects."""
    try:
        main()
    except (SimulationError, ValueError, RuntimeError) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
