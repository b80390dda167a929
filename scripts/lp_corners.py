#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
from pathlib import Path

# RUNS
# Each run folder is named BENCH.LOW_POWER.CORNER by make lp-corners
RUNS = (("wake", 1), ("mode_change", 0), ("mode_change", 1))
COLUMNS = ["corner", "bench", "low_power", "gain_error_db", "gain_steady_db", "g1_vb1_fc_fall_mv", "ready_us"]
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
MODE = re.compile(r"^\.param\s+low_power\s*=\s*(\S+)\s*$", re.MULTILINE)


class SummaryError(Exception):
    pass


def run_folder(folder, bench, low_power, corner):
    """The one corner folder of a run, where the bench wrote its mode file and its figures."""
    name = f"{bench}.{low_power}.{corner}"
    found = sorted((folder / name / "spec" / bench).glob(f"{corner}_*"))
    if len(found) != 1:
        raise SummaryError(f"{name}: {len(found)} run folders under {folder / name / 'spec' / bench}, not 1")
    return found[0]


def read_run(folder, bench, low_power, corner):
    run = run_folder(folder, bench, low_power, corner)
    name = f"{bench}.{low_power}.{corner}"

    mode = run / "mode.spice"
    match = MODE.search(mode.read_text()) if mode.is_file() else None
    if not match:
        raise SummaryError(f"{name}: {mode} sets no low_power")
    if match.group(1) != str(low_power):
        raise SummaryError(f"{name}: the run was made at low_power = {match.group(1)}")

    log = run / "command.log"
    if not log.is_file():
        raise SummaryError(f"{name}: {log} is missing")
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found:
            printed[found.group(1)] = found.group(2)

    row = {"corner": corner, "bench": bench, "low_power": low_power}
    for column in COLUMNS[3:]:
        if column not in printed:
            raise SummaryError(f"{name}: the bench printed no {column}")
        try:
            value = float(printed[column])
        except ValueError:
            raise SummaryError(f"{name}: {column} is {printed[column]!r}, not a number") from None
        if not math.isfinite(value):
            raise SummaryError(f"{name}: {column} is {printed[column]}")
        row[column] = printed[column]
    return row


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Collect the low-power wake and mode-change runs of every corner")
    parser.add_argument("folder", type=Path)
    parser.add_argument("corners", nargs="+")
    options = parser.parse_args(arguments)

    rows, errors = [], []
    for corner in options.corners:
        for bench, low_power in RUNS:
            try:
                rows.append(read_run(options.folder, bench, low_power, corner))
            except (SummaryError, OSError) as error:
                errors.append(str(error))
    if errors:
        for error in errors:
            print(f"lp_corners: {error}", file=sys.stderr)
        return 1

    summary = options.folder / "summary.csv"
    with open(summary, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"{row['bench']} {row['corner']} low_power={row['low_power']}: gain error {row['gain_error_db']} dB, "
              f"steady {row['gain_steady_db']} dB, ready {row['ready_us']} us")
    print(f"wrote {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
