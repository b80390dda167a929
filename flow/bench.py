#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RUN = HERE / "run.sh"
SDC = HERE / "constraint.sdc"
SLACK_SCRIPT = HERE / "slack.tcl"

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
PRINTED = ("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR") + tuple(f"{corner.upper()}_LIB_FILES"
                                                                      for corner in CORNERS)

SLACK = re.compile(r"slack (\S+) (\S+) (\S+)")
NUMBER = re.compile(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?")
VARIABLE = re.compile(r"([A-Z_]+): (.*)")
VIOLATION = re.compile(r"violation type: \S.*")
VIOLATION_DETAIL = re.compile(r"\s+[a-z][a-z ]*[:=].*")  # srcs:, bbox =, comment: and the like
DRC_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# PARSING

def parse_slacks(text):
    """Worst setup and hold slack in ns over CORNERS, from the slack lines of slack.tcl."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK.fullmatch(line.strip())
        if match is None:
            raise FlowError(f"unparsed slack line: {line!r}")
        corner, check, value = match.groups()
        if corner not in CORNERS or check not in CHECKS:
            raise FlowError(f"slack line for an unknown corner or check: {line!r}")
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack at {corner} given twice")
        if NUMBER.fullmatch(value) is None or not math.isfinite(float(value)):
            raise FlowError(f"{check} slack at {corner} is not a number: {value!r}")
        slacks[corner, check] = float(value)

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}


def count_violations(report):
    """Number of violations listed in the detailed router's DRC report."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if VIOLATION.fullmatch(line):
            count += 1
        elif count == 0 or VIOLATION_DETAIL.fullmatch(line) is None:
            raise FlowError(f"unparsed line in the DRC report: {line!r}")
    return count


def route_violations(report, metrics):
    """Final DRC count of the detailed router. The report and the metrics json must agree."""
    listed = count_violations(report)
    try:
        counted = json.loads(metrics)[DRC_METRIC]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no {DRC_METRIC} in the route metrics ({error})")
    if not isinstance(counted, int) or isinstance(counted, bool) or counted < 0:
        raise FlowError(f"{DRC_METRIC} is not a count: {counted!r}")
    if counted != listed:
        raise FlowError(f"the DRC report lists {listed} violations, the route metrics count {counted}")
    return counted


def parse_variables(text):
    """Values of the print-VARIABLE targets of the ORFS Makefile."""
    found = {}
    for line in text.splitlines():
        match = VARIABLE.fullmatch(line)
        if match and match.group(1) in PRINTED:
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in PRINTED if not found.get(name)]
    if missing:
        raise FlowError("the flow does not set " + ", ".join(missing))
    if sorted(found["CORNERS"].split()) != sorted(CORNERS):
        raise FlowError(f"the flow's CORNERS are {found['CORNERS']!r}, expected {' '.join(CORNERS)!r}")
    return found


# RUNNING

def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def run(command, log, env=None):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, text=True, env=env, cwd=ROOT)
    text = log.read_text()
    if done.returncode != 0:
        sys.stderr.write("".join(text.splitlines(keepends=True)[-40:]))
        raise FlowError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    return text


def measure(work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    variables = parse_variables(run([str(RUN), str(work)] + [f"print-{name}" for name in PRINTED],
                                    work / "variables.log"))
    run([str(RUN), str(work)], work / "flow.log")

    results = Path(variables["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} in {results}")

    env = dict(os.environ, FLOW_SDC=str(SDC), **variables)
    openroad = shutil.which("openroad")
    if openroad is None:
        raise FlowError("openroad is not on PATH")
    slacks = parse_slacks(run([openroad, "-no_init", "-threads", "2", "-exit", str(SLACK_SCRIPT)],
                              work / "slack.log", env))

    violations = route_violations(read(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"),
                                  read(Path(variables["LOG_DIR"]) / "5_2_route.json"))
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "route_violations": violations,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    work = Path(folder) / "flow" if folder else ROOT / "build" / "flow"
    try:
        figures = measure(work.resolve())
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
