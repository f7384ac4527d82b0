"""Icarus reset test of budra_logic, on the mapped netlist and on the RTL."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches/logic_reset_tb.sv"
RTL = ROOT / "rtl/budra_logic.sv"
NETLIST = ROOT / "build/logic/budra_logic.v"
SUMMARY = re.compile(r"^summary: checks = (\d+) unknowns = (\d+) wrong = (\d+)$")
RUN_SECONDS = 300


def fail(message):
    sys.exit(f"logic_reset: {message}")


def kit_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            fail(f"no standard-cell model {model}")
    return models


def check_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")
    banner = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    version = re.search(r"version (\d+)\.", banner)
    # Icarus 12 leaves the delayed signals of the kit's timing checks undriven,
    # so its flops never leave X.
    if not version or int(version.group(1)) < 13:
        fail(f"Icarus Verilog 13 or later is needed, {shutil.which('iverilog')} is: {banner.splitlines()[:1]}")


def check_netlist():
    if not NETLIST.is_file():
        fail(f"no {NETLIST.relative_to(ROOT)}; run make logic")
    for source in (RTL, ROOT / "rtl/synth.tcl"):
        if source.stat().st_mtime > NETLIST.stat().st_mtime:
            fail(f"{NETLIST.relative_to(ROOT)} is older than {source.relative_to(ROOT)}; run make logic")


def run_view(view, sources, work):
    image = work / f"{view}.vvp"
    image.unlink(missing_ok=True)
    compile_log = work / f"{view}_compile.log"
    command = ["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image), str(TESTBENCH)]
    command += [str(source) for source in sources]
    compiled = subprocess.run(command, capture_output=True, text=True)
    compile_log.write_text(compiled.stdout + compiled.stderr)
    # The kit's models draw one 'sorry' a cell for ifnone edge paths, which carry
    # no delay here, so only other messages are shown.
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines()
                if "sorry: ifnone with an edge-sensitive path" not in line]
    if compiled.returncode != 0 or not image.is_file():
        fail(f"{view}: iverilog failed\n" + "\n".join(messages[-20:]))

    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                timeout=RUN_SECONDS, cwd=work)
    except subprocess.TimeoutExpired:
        fail(f"{view}: vvp ran past {RUN_SECONDS} s")
    (work / f"{view}_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{view}: vvp exited with {result.returncode}\n{result.stderr[-2000:]}")

    summary = None
    for line in result.stdout.splitlines():
        if line.startswith(("unknown ", "wrong ")):
            print(f"{view}: {line}", file=sys.stderr)
        match = SUMMARY.match(line.strip())
        if match:
            summary = tuple(int(group) for group in match.groups())
    if summary is None:
        fail(f"{view}: no summary line in the simulation output")
    return summary


def main():
    check_icarus()
    check_netlist()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_reset"))
    work.mkdir(parents=True, exist_ok=True)

    results = {
        "gate": run_view("gate", [NETLIST] + kit_models(), work),
        "rtl": run_view("rtl", [RTL], work),
    }
    checks = {view: result[0] for view, result in results.items()}
    if min(checks.values()) == 0 or len(set(checks.values())) != 1:
        fail(f"the views made different or no checks: {checks}")

    for view, (count, unknowns, wrong) in results.items():
        print(f"{view}: {count} output checks, {unknowns} unknown, {wrong} wrong")
    print(f"reset_checks = {sum(result[0] for result in results.values())}")
    print(f"reset_wrong = {sum(result[2] for result in results.values())}")
    print(f"reset_unknowns = {sum(result[1] for result in results.values())}")


if __name__ == "__main__":
    main()
