"""Self-checking bench of budra_logic in the loop of the real-number model, under Verilator."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from budra import model  # noqa: E402

PACKAGE = ROOT / "models/budra_model_pkg.sv"
# the model's own top and testbench stay out, the logic comes from the RTL
LEFT_OUT = {"budra_model_pkg.sv", "budra_model.sv", "budra_model_tb.sv"}
TESTBENCH = ROOT / "benches/logic_bench_tb.sv"
FIELDS = ("checks", "errors", "cycles_conversion", "cycles_test", "cycles_reset",
          "codes_plus", "codes_zero", "codes_minus", "zeros_unswapped", "zeros_swapped",
          "swaps_cleared_by_test", "swaps_cleared_by_reset")
# every count but checks and errors must be above 0 in a clean run
EXERCISED = FIELDS[2:]
SUMMARY = re.compile(r"^summary: " + " ".join(rf"{field} = (\d+)" for field in FIELDS) + "$")
BUILD_SECONDS = 900
RUN_SECONDS = 300


def fail(message):
    sys.exit(f"logic_bench: {message}")


def sources():
    if not PACKAGE.is_file():
        fail(f"no {PACKAGE.relative_to(ROOT)}")
    modules = sorted(path for path in (ROOT / "models").glob("*.sv") if path.name not in LEFT_OUT)
    if not any(path.name == "budra_analog.sv" for path in modules):
        fail("no models/budra_analog.sv")
    return [PACKAGE] + modules + [ROOT / "rtl/budra_logic.sv", TESTBENCH]


def build(work):
    if shutil.which("verilator") is None:
        fail("verilator is not on the PATH")

    objects = work / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    command = ["verilator", "--binary", "--timing", "--timescale", "1ns/1fs",
               "--no-sched-zero-delay", "-Wno-fatal", "--top-module", "logic_bench_tb",
               "-o", "logic_bench", "--Mdir", str(objects)] + [str(source) for source in sources()]
    try:
        built = subprocess.run(command, capture_output=True, text=True, timeout=BUILD_SECONDS)
    except subprocess.TimeoutExpired:
        fail(f"the Verilator build ran past {BUILD_SECONDS} s")
    (work / "build.log").write_text(built.stdout + built.stderr)
    binary = objects / "logic_bench"
    if built.returncode != 0 or not binary.is_file():
        fail("the Verilator build failed\n" + "\n".join((built.stdout + built.stderr).splitlines()[-30:]))
    return binary


class BenchError(Exception):
    pass


def summary_of(output):
    """The counts of the simulation's summary line, and the mismatch lines before it."""
    summaries = [SUMMARY.match(line.strip()) for line in output.splitlines() if line.startswith("summary:")]
    if len(summaries) != 1 or summaries[0] is None:
        raise BenchError(f"{len(summaries)} summary lines in the simulation output, or one unparsed")
    mismatches = [line for line in output.splitlines() if line.startswith("mismatch ")]
    return dict(zip(FIELDS, (int(group) for group in summaries[0].groups()))), mismatches


def figures(summary):
    """checks and errors of a run. A clean run that left a mode, a code, a code-0
    state or a clearing of swap out has not exercised the logic and gives none."""
    unexercised = [field for field in EXERCISED if summary[field] == 0]
    if summary["checks"] == 0:
        raise BenchError("no output was checked")
    if unexercised and summary["errors"] == 0:
        raise BenchError(f"no mismatch, but nothing counted in {', '.join(unexercised)}")
    return {"checks": summary["checks"], "errors": summary["errors"]}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_bench"))
    work.mkdir(parents=True, exist_ok=True)
    binary = build(work)

    try:
        arguments = [f"+{name}={value:.9g}" for name, value in {**model.nominal(), "seed": 1}.items()]
        result = subprocess.run([str(binary)] + arguments, capture_output=True, text=True,
                                timeout=RUN_SECONDS, cwd=work)
    except subprocess.TimeoutExpired:
        fail(f"the simulation ran past {RUN_SECONDS} s")
    (work / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"the simulation exited with {result.returncode}\n{(result.stdout + result.stderr)[-2000:]}")

    try:
        summary, mismatches = summary_of(result.stdout)
        for line in mismatches:
            print(line, file=sys.stderr)
        for field in EXERCISED:
            print(f"{field} = {summary[field]}")
        # A run with mismatches fails on its count.
        values = figures(summary)
    except BenchError as error:
        fail(str(error))
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
