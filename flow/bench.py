#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
RUN = HERE / "run.sh"
SDC = HERE / "constraint.sdc"
SLACK_SCRIPT = HERE / "slack.tcl"
PIN_SCRIPT = HERE / "pin_metal.py"

DESIGN = "fogwake_seq"
DRC_DECK = Path("sky130A", "libs.tech", "klayout", "drc", "sky130A_mr.drc")
DRC_GROUPS = ("feol", "beol", "offgrid")

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "drc")
PRINTED = ("CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR") + tuple(f"{corner.upper()}_LIB_FILES"
                                                                      for corner in CORNERS)

SLACK = re.compile(r"slack (\S+) (\S+) (\S+)")
NUMBER = re.compile(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?")
VARIABLE = re.compile(r"([A-Z_]+): (.*)")
VIOLATION = re.compile(r"violation type: \S.*")
VIOLATION_DETAIL = re.compile(r"\s+[a-z][a-z ]*[:=].*")  # srcs:, bbox =, comment: and the like
DRC_METRIC = "detailedroute__route__drc_errors"

# One rule of each group the deck is asked for, the last offgrid one included, so that a
# group that was skipped or a deck that stopped early leaves a report that fails
DRC_RULES = ("nwell.1", "poly.1a", "licon.1", "m1.1", "via.1a", "m5.1", "m1_OFFGRID", "areaid_re_OFFGRID")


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


def rule_name(category):
    """Category of a marker: KLayout quotes a name that holds a dot, such as 'm1.1'."""
    if len(category) >= 2 and category[0] == category[-1] == "'":
        return category[1:-1].replace("\\'", "'")
    return category


def drc_markers(report, top=DESIGN):
    """Markers by rule in the report database that the kit's KLayout deck writes."""
    try:
        root = ElementTree.fromstring(report)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC report ({error})")
    if root.tag != "report-database":
        raise FlowError(f"the DRC report is a {root.tag!r}, not a report database")
    if root.findtext("top-cell") != top:
        raise FlowError(f"the DRC report checked {root.findtext('top-cell')!r}, not {top!r}")

    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowError("the DRC report has no rule list or no marker list")
    rules = {category.findtext("name") for category in categories.findall("category")}
    missing = [rule for rule in DRC_RULES if rule not in rules]
    if missing:
        raise FlowError("the DRC did not run " + ", ".join(missing))

    markers = {}
    for item in items:
        rule = rule_name(item.findtext("category") or "")
        multiplicity = item.findtext("multiplicity") or ""
        if item.tag != "item" or rule not in rules:
            raise FlowError(f"DRC marker of no listed rule: {item.tag} {rule!r}")
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise FlowError(f"DRC marker of {rule} has a multiplicity of {multiplicity!r}")
        markers[rule] = markers.get(rule, 0) + int(multiplicity)
    return markers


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


def klayout_drc(gds, folder):
    """Run the kit's KLayout deck on the routed GDS, on one thread, and return its markers by rule."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise FlowError("klayout is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    deck = Path(os.environ["PDK_ROOT"]) / DRC_DECK
    if not deck.is_file():
        raise FlowError(f"missing {deck}")
    folder.mkdir(parents=True, exist_ok=True)

    # The flow writes the top-level pins on datatype 16 alone, and the deck reads metal from
    # datatype 20, so the pin metal out to the die edge is copied onto drawing first
    layout = folder / f"{DESIGN}.gds"
    run([klayout, "-b", "-r", str(PIN_SCRIPT), "-rd", f"source={gds}", "-rd", f"target={layout}"],
        folder / "pin_metal.log")
    if not layout.is_file():
        raise FlowError(f"the pin copy left no {layout}")

    report = folder / f"{DESIGN}.lyrdb"
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={layout}", "-rd", f"top_cell={DESIGN}",
               "-rd", f"report={report}", "-rd", "thr=1"]
    for group in DRC_GROUPS:
        command += ["-rd", f"{group}=true"]
    run(command, folder / "drc.log")
    return drc_markers(read(report))


def measure(work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    times = {}

    start = time.monotonic()
    variables = parse_variables(run([str(RUN), str(work)] + [f"print-{name}" for name in PRINTED],
                                    work / "variables.log"))
    run([str(RUN), str(work)], work / "flow.log")
    times["flow"] = time.monotonic() - start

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

    start = time.monotonic()
    markers = klayout_drc(results / "6_final.gds", work / "drc")
    times["drc"] = time.monotonic() - start
    return {
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "route_violations": violations,
        "drc_markers": markers,
        "times": times,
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
    for rule, count in sorted(figures["drc_markers"].items()):
        print(f"drc rule {rule}: {count} markers")
    print(f"drc_violations = {sum(figures['drc_markers'].values())}")
    print("took " + ", ".join(f"{step} {seconds:.0f} s" for step, seconds in figures["times"].items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
