#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_reg.py   trim register through the stock OpenROAD flow
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN   = "trim_reg"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")
LOG_TAIL = 40

# A slack beyond this many ns means that no path was timed.
SLACK_BOUND = 1e3


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    return ROOT / "build" / "flow"


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")

    # Every run starts empty, because make does not rerun a stage when only
    # config.mk has changed.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Variables from an outer make's command line would reach the flow.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "finish"]
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=work, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        lines = log.read_text(errors="replace").splitlines()[-LOG_TAIL:]
        sys.stderr.write("\n".join(lines) + "\n")
        raise FlowError(f"make finish stopped with status {status}, log in {log}")


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def read_slack(path):
    """Worst slack of each corner and check, from the final report's table."""
    if not path.is_file():
        raise FlowError(f"{path}: missing, the final report did not write it")
    slack = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FlowError(f"{path}:{number}: unexpected line '{line.strip()}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value) or abs(value) > SLACK_BOUND:
            raise FlowError(f"{path}:{number}: {fields[2]} ns, no path was timed")
        if (fields[0], fields[1]) in slack:
            raise FlowError(f"{path}:{number}: second {fields[1]} line for the {fields[0]} corner")
        slack[(fields[0], fields[1])] = value
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise FlowError(f"{path}: no {check} slack at the {corner} corner")
    return slack


def worst_slack(slack, corner):
    """The worse of setup and hold at one corner."""
    return min(slack[(corner, check)] for check in CHECKS)


def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing, the stage did not finish")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None


def read_count(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: no count under {key}")
    return value


def read_die(path):
    """Die width and height in um from the final DEF."""
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    text = path.read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.MULTILINE)
    area = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, re.MULTILINE)
    if not units or not area:
        raise FlowError(f"{path}: no UNITS or DIEAREA line")
    scale = int(units.group(1))
    x1, y1, x2, y2 = (int(value) for value in area.groups())
    return (x2 - x1) / scale, (y2 - y1) / scale


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    work = work_folder()
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    try:
        run_flow(work)
        slack = read_slack(reports / "6_corner_slack.rpt")
        route = read_metrics(logs / "5_2_route.json")
        violations = read_count(route, "detailedroute__route__drc_errors", logs / "5_2_route.json")
        final = read_metrics(logs / "6_report.json")
        cells = read_count(final, "finish__design__instance__count__stdcell", logs / "6_report.json")
        width, height = read_die(results / "6_final.def")
    except FlowError as error:
        sys.stderr.write(f"flow failed: {error}\n")
        return 1

    for corner in CORNERS:
        setup, hold = slack[(corner, "setup")], slack[(corner, "hold")]
        sys.stderr.write(f"{corner:5s} corner: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns\n")
    sys.stderr.write(f"{cells} cells without fill, die {width:.2f} by {height:.2f} um, results in {results}\n")

    print(f"slack_slow_ns = {worst_slack(slack, 'slow'):.3f}")
    print(f"slack_fast_ns = {worst_slack(slack, 'fast'):.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
