#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from sp_post import read_sparams  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CONFIG = "signoff/fogwake.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
OUT = ROOT / "build" / "touchstone"
VARIANTS = {"sp": "", "sp_package": "_package"}
PORTS = {
    "sp": "port 1 at the source side of Lg, port 2 at rf_out through a 1 uF block, 50 ohm",
    "sp_package": "port 1 at the source side of Lg, port 2 at rf_out through a 1 uF block to the die's ground, "
                  "50 ohm, behind 2 nH bond wires on vdd and vss and 1 nH with the pad on rf_in",
}


# SIMULATION RUNS

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def sim_command(bench, corner, out):
    return ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", shown(out)]


def simulate(bench, corner, runs):
    """Run one bench at one corner into its own folder under runs and return the run folder."""
    out = runs / f"{bench}_{corner}"
    command = sim_command(bench, corner, out)
    print(" ".join(command), flush=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise MeasureError(f"{command[0]} does not start: {error}") from error
    log = runs / f"{bench}_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}, see {shown(log)}")
    return run_folder(out, bench, corner)


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing")
    return folder


def cell_netlists(folder):
    """{cell: netlist} from the headers in a run's cells.spice."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells} is missing")
    netlists = {}
    lines = cells.read_text().splitlines()
    for header, following in zip(lines, lines[1:]):
        match = re.fullmatch(r"\* (\w+)(?:, extracted by (\w+))?", header.strip())
        if match and following.lower().startswith(f".subckt {match.group(1).lower()} "):
            netlists[match.group(1)] = f"extracted by {match.group(2)}" if match.group(2) else "schematic"
    if not netlists:
        raise MeasureError(f"{cells} names no cell")
    return netlists


def provenance(folder):
    """The corner line of the run's deck, and {cell: netlist} from the headers in its cells.spice."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck} is missing")
    conditions = deck.read_text().splitlines()[0]
    if not conditions.startswith("* run at "):
        raise MeasureError(f"{deck} does not begin with the corner line")
    return conditions[len("* run at "):], cell_netlists(folder)


def describe_cells(folder):
    return ", ".join(f"{cell} {netlist}" for cell, netlist in cell_netlists(folder).items())


def describe(folder):
    conditions, _ = provenance(folder)
    return conditions, describe_cells(folder)


def source_revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return f"commit {commit}" + (" with uncommitted changes" if changes else "")


# NETWORKS

def sweep_network(folder):
    """The wide and band sweeps of a run merged into one network, the band points taking precedence."""
    wide = read_sparams(folder / "sparams_wide.txt")
    band = read_sparams(folder / "sparams_band.txt")
    outside = (wide.f < band.f[0] * (1 - 1e-9)) | (wide.f > band.f[-1] * (1 + 1e-9))
    frequency = np.concatenate((wide.f[outside], band.f))
    s = np.concatenate((wide.s[outside], band.s))
    order = np.argsort(frequency)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency[order], unit="Hz"), s=s[order], z0=50)
    network.frequency.unit = "GHz"
    return network


def write(network, path, bench, corner, folder):
    conditions, cells = describe(folder)
    network.comments = "\n".join([
        f" fogwake S-parameters, corner {corner} ({conditions})",
        f" bench {bench}, made by {' '.join(sim_command(bench, corner, folder.parents[2]))}",
        f" netlists: {cells}",
        f" {PORTS[bench]}",
        f" sweeps: {network.f[0] / 1e6:.3g} MHz to {network.f[-1] / 1e9:.3g} GHz at 100 points a decade, "
        f"and 915 to 927.75 MHz at 52 points",
        f" source: {source_revision()}",
    ])
    path.parent.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(path.stem, dir=path.parent, skrf_comment=True)
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    return path


# MAIN

def main(arguments):
    parser = argparse.ArgumentParser(description="Touchstone files of the sp and sp_package benches")
    parser.add_argument("--corner", default=",".join(CORNERS), help="corners, with commas between them")
    options = parser.parse_args(arguments[1:])
    runs = OUT / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    try:
        for corner in options.corner.split(","):
            for bench, suffix in VARIANTS.items():
                folder = simulate(bench, corner, runs)
                path = write(sweep_network(folder), OUT / f"fogwake_{corner}{suffix}.s2p", bench, corner, folder)
                print(f"wrote {shown(path)}", flush=True)
    except MeasureError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
