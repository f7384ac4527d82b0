import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGES = ("logs", "objects", "reports", "results")
PLATFORM = "ihp-sg13g2"
DESIGN = "budra_logic"
CORES = 2
CORNERS = {"slow", "fast"}
DERATE = {"early": 0.95, "late": 1.05}
NO_PATH_NS = 1e3            # OpenSTA gives about 1e30 when nothing is constrained


class FlowError(Exception):
    pass


def metric(metrics, key):
    if key not in metrics:
        raise FlowError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    return value


def slack(metrics, key):
    value = metric(metrics, key)
    if not abs(value) < NO_PATH_NS:
        raise FlowError(f"metric {key} = {value}: no constrained path")
    return value


def count(metrics, key):
    value = metric(metrics, key)
    if value != int(value) or value < 0:
        raise FlowError(f"metric {key} = {value} is no count")
    return int(value)


def drc_markers(report):
    """Violations listed in detailed routing's DRC report."""
    markers = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            markers += 1
        elif line and not line.startswith((" ", "\t")):
            raise FlowError(f"unexpected line in the DRC report: {line!r}")
    return markers


def figures(final, route, drc_report):
    """The three figures from the finish and detailed-route metrics and the DRC report.

    The slacks are the worst over every corner of the session. route_violations counts
    detailed-route DRC markers and nets that still break the antenna rule after repair.
    """
    drc = count(route, "detailedroute__route__drc_errors")
    markers = drc_markers(drc_report)
    if markers != drc:
        raise FlowError(f"the DRC report lists {markers} violations, the metrics {drc}")
    antenna = count(route, "detailedroute__antenna__violating__nets")
    return {
        "setup_slack_ns": slack(final, "finish__timing__setup__ws"),
        "hold_slack_ns": slack(final, "finish__timing__hold__ws"),
        "route_violations": drc + antenna,
    }


def check_derate(sdc):
    for side, factor in DERATE.items():
        found = re.findall(rf"^set_timing_derate\s+-{side}\s+([0-9.]+)\s*$", sdc, re.M)
        if [float(value) for value in found] != [factor]:
            raise FlowError(f"the final SDC has no single {side} derate of {factor}")


def check_corners(log):
    found = set(re.findall(r"^read_liberty -corner (\S+) ", log, re.M))
    if found != CORNERS:
        raise FlowError(f"the final report read corners {sorted(found)}, not {sorted(CORNERS)}")


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")

    # Start clean, so that no report of an earlier run is read.
    for stage in STAGES:
        shutil.rmtree(WORK / stage, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    # A calling make must not pass its own flags and variables on.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", "finish"]
    with open(WORK / "make.log", "w") as log:
        result = subprocess.run(command, cwd=WORK, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (WORK / "make.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow stopped (build/flow/make.log):\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def read_json(path):
    try:
        return json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path.relative_to(ROOT)} is not JSON: {error}")


def main():
    start = time.monotonic()
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    try:
        run_flow()
        check_derate(read(results / "6_final.sdc"))
        check_corners(read(logs / "6_report.log"))
        values = figures(read_json(logs / "6_report.json"), read_json(logs / "5_2_route.json"),
                         read(reports / "5_route_drc.rpt"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow: {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
