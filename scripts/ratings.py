#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

STATES = ("active", "active_lp", "pd")
BOUNDS = {"": "rating_dbm", "above": "rating_above_dbm", "at_or_below": "rating_at_or_below_dbm"}
COLUMNS = ["state", "corner", "vdd", "temp_c", "rating_dbm", "bound", "pair", "at_supply",
           "cascode_dbm", "cascode_bound", "cascode_peak_v"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class RatingsError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RatingsError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise RatingsError(f"{what} is {text}")
    return value


def figures(log):
    """'name = number' lines that the bench printed."""
    if not log.is_file():
        raise RatingsError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def corner_rows(folder, corner):
    """The overload bench's row of each state at one corner, checked against the figures it printed."""
    run = folder / corner / "spec" / "overload" / corner
    summary = run / "overload_ratings.csv"
    if not summary.is_file():
        raise RatingsError(f"{corner}: {summary} is missing, so the overload run did not finish")
    with open(summary, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise RatingsError(f"{summary} has the columns {reader.fieldnames}, not {COLUMNS}")
        records = list(reader)
    printed = figures(run / "command.log")

    rows = []
    for state in STATES:
        found = [record for record in records if record["state"] == state]
        if len(found) != 1:
            raise RatingsError(f"{summary} has {len(found)} rows for {state}")
        record = found[0]
        if record["corner"] != corner:
            raise RatingsError(f"{summary} is a run at {record['corner']}, not {corner}")
        if record["bound"] not in BOUNDS:
            raise RatingsError(f"{summary}: {state} has the bound {record['bound']!r}")
        rating = number(record["rating_dbm"], f"{corner} {state} rating")
        number(record["vdd"], f"{corner} supply")
        number(record["temp_c"], f"{corner} temperature")
        name = f"{state}_{BOUNDS[record['bound']]}"
        if name not in printed:
            raise RatingsError(f"{corner}: the bench printed no {name}")
        if abs(number(printed[name], f"{corner} {name}") - rating) > 0.01:
            raise RatingsError(f"{corner}: {name} is {printed[name]} in the log and {rating} in {summary}")
        if not record["pair"] and record["bound"] != "above":
            raise RatingsError(f"{corner}: {state} names no pair that sets its rating")
        if state == "pd":
            # The cascode's drain-source, printed beside the power-down rating with its own crossing
            if record["cascode_bound"] not in BOUNDS:
                raise RatingsError(f"{summary}: the cascode has the bound {record['cascode_bound']!r}")
            cascode = number(record["cascode_dbm"], f"{corner} cascode crossing")
            number(record["cascode_peak_v"], f"{corner} cascode peak")
            if "pd_cascode_dbm" not in printed:
                raise RatingsError(f"{corner}: the bench printed no pd_cascode_dbm")
            if abs(number(printed["pd_cascode_dbm"], f"{corner} pd_cascode_dbm") - cascode) > 0.01:
                raise RatingsError(f"{corner}: pd_cascode_dbm is {printed['pd_cascode_dbm']} in the log and "
                                   f"{cascode} in {summary}")
        rows.append(record)
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Collect the overload bench's ratings of every corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    options = parser.parse_args(arguments)
    rows, errors = [], []
    for corner in options.corners:
        try:
            rows += corner_rows(options.folder, corner)
        except RatingsError as error:
            errors.append(str(error))
    if errors:
        for error in errors:
            print(f"ratings: {error}", file=sys.stderr)
        return 1
    rows.sort(key=lambda row: STATES.index(row["state"]))
    with open(options.folder / "ratings.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        shown = {"": "", "above": "above ", "at_or_below": "at or below "}[row["bound"]]
        print(f"{row['state']} {row['corner']}: {shown}{row['rating_dbm']} dBm, {row['pair'] or 'no pair'}")
    print(f"wrote {options.folder / 'ratings.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
