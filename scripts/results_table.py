#!/usr/bin/env python3
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "fogwake.limits.toml"


def sim_values(bench):
    """{row: (value, unit, netlist)} at tt, nominal sample, from the bench's last `signoff sim` run."""
    path = ROOT / "build" / "signoff" / f"fogwake.sim.{bench}" / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"results_table: {path.relative_to(ROOT)} is missing; run `make {bench}` first")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["where"] == "tt":
                found[record["row"]] = (float(record["value"]), record["unit"], record["netlist"])
    return found


def limit_text(row):
    bounds = []
    if "min" in row:
        bounds.append(f">= {row['min']:g}")
    if "max" in row:
        bounds.append(f"<= {row['max']:g}")
    return " and ".join(bounds)


def main(benches):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    values = {bench: sim_values(bench) for bench in benches}
    print("| Row | Figure | Limit | Value at tt | Unit | From | Run |")
    print("|---|---|---|---|---|---|---|")
    missing = 0
    for row in rows:
        bench = row["figure"].split(".")[0]
        if row.get("samples"):
            continue
        if bench not in values:
            print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | not run | | | no bench yet |")
            continue
        if row["name"] not in values[bench]:
            missing += 1
            print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | missing | | | signoff sim {bench} --corner tt |")
            continue
        value, unit, netlist = values[bench][row["name"]]
        print(f"| {row['name']} | {row['figure']} | {limit_text(row)} | {value:.4g} | {unit} | {netlist} | signoff sim {bench} --corner tt |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
