"""Runs ngspice decks for the command benches and reads what they echo."""

import os
import sys
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


def header_lines():
    """Model, corner and parameter lines that signoff gives a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    return [f".include {header}", f".include {netlist}"]


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR", "."))
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(name, body, timeout=1800):
    """Run a deck and return the 'tag value value ...' rows that it echoes,
    keyed by tag. A deck marks the rows that the caller wants with '@'."""
    if ".control" not in body:
        raise SimulationError(f"{name}: deck has no .control block")
    # one thread a run, because signoff runs many benches side by side
    body = body.replace(".control", ".control\nset num_threads=1", 1)
    folder = workdir()
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n" + "\n".join(header_lines()) + "\n" + body + "\n.end\n")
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
        if "error" in line.lower() and "no error" not in line.lower():
            raise SimulationError(f"{name}: {line.strip()}; see {log}")
    rows = {}
    for line in done.stdout.splitlines():
        if line.startswith("@"):
            parts = line[1:].split()
            rows.setdefault(parts[0], []).append([float(x) for x in parts[1:]])
    return rows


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
