#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from sp_post import mu_factor, read_sparams, s11_max_db  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CONFIG = "signoff/fogwake.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
BONDS_NH = [0.01, 0.5, 1, 1.5, 2, 3, 4, 5, 6, 8, 10]
SHORT_NH = 0.01
CASES = {"vdd": ("{value}n", f"{SHORT_NH}n"), "vss": (f"{SHORT_NH}n", "{value}n"), "both": ("{value}n", "{value}n")}
S11_LIMIT_DB = -8.0
COLUMNS = "s11r s11i s12r s12i s21r s21i s22r s22i"
# signoff runs the bench in each mode, since an lp row uses it; the lp run has its own folder
MODES = {"full": "{corner}", "lp": "{corner}_low_power_1"}


class EnvelopeError(Exception):
    pass


# DECK
# The sp_package bench's own deck at each corner, with its control block replaced by the sweep

def sweep_control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for case, (vdd, vss) in CASES.items():
        for value in BONDS_NH:
            tag = f"{case}_{value:g}"
            lines += [f"alterparam lbond_vdd={vdd.format(value=value)}",
                      f"alterparam lbond_vss={vss.format(value=value)}", "reset"]
            for sweep, name in (("dec 100 10meg 5.1g", "wide"), ("lin 11 915meg 927.75meg", "band")):
                lines.append(f"sp {sweep}")
                for port in ("1_1", "1_2", "2_1", "2_2"):
                    lines += [f"let s{port.replace('_', '')}r = real(s_{port})",
                              f"let s{port.replace('_', '')}i = imag(s_{port})"]
                lines.append(f"wrdata {tag}_{name}.txt {COLUMNS}")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def corner_decks(corner, folder):
    """Run the sp_package bench once through signoff at a corner, which writes a deck for each mode,
    then copy each deck with its control block replaced by the sweep. {mode: deck}"""
    log = folder / "signoff.log"
    with open(log, "w") as handle:
        result = subprocess.run(["signoff", "sim", CONFIG, "sp_package", "--corner", corner, "--samples", "0",
                                 "-j", "1", "--out", str(folder / "signoff")], cwd=ROOT, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise EnvelopeError(f"signoff sim of sp_package at {corner} failed; see {log}")
    spiceinit = folder / "signoff" / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise EnvelopeError(f"{spiceinit} is missing, so the sweep would not run on one thread")
    decks = {}
    for mode, run_folder in MODES.items():
        run = folder / "signoff" / "spec" / "sp_package" / run_folder.format(corner=corner) / "run.sp"
        if not run.is_file():
            raise EnvelopeError(f"{corner}: the sp_package deck in {mode} mode ({run}) is missing")
        text = run.read_text()
        start, end = text.find("\n.control"), text.find("\n.endc")
        if start < 0 or end < start:
            raise EnvelopeError(f"{run} has no control block")
        sweep = folder / mode
        sweep.mkdir(exist_ok=True)
        deck = sweep / "sweep.sp"
        deck.write_text(text[:start + 1] + re.sub(r"(?m)^\.end\s*$", "", text[end + len("\n.endc"):])
                        + sweep_control())
        (sweep / "cells.spice").write_text((run.parent / "cells.spice").read_text())
        (sweep / ".spiceinit").write_text(spiceinit.read_text())
        decks[mode] = deck
    return decks


def run_corner(corner, top):
    """{mode: {case: [(bond_nh, mu_min, s11_max_db)]}} at one corner, the modes one after the other."""
    folder = top / corner
    folder.mkdir(parents=True, exist_ok=True)
    tables = {}
    for mode, deck in corner_decks(corner, folder).items():
        with open(deck.parent / "sweep.log", "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise EnvelopeError(f"ngspice failed at {corner} in {mode} mode; see {deck.parent / 'sweep.log'}")
        tables[mode] = read_corner(deck.parent)
    return corner, tables


# ENVELOPE

def read_corner(folder):
    """{case: [(bond_nh, mu_min, s11_max_db)]} from the sweep's tables."""
    table = {}
    for case in CASES:
        for value in BONDS_NH:
            tag = f"{case}_{value:g}"
            try:
                wide = read_sparams(folder / f"{tag}_wide.txt")
                band = read_sparams(folder / f"{tag}_band.txt")
            except MeasureError as error:
                raise EnvelopeError(str(error)) from None
            table.setdefault(case, []).append((value, float(np.min(mu_factor(wide))), s11_max_db(band)))
    return table


def largest_good_bond(points):
    """Largest bond below which every swept bond keeps mu above 1 and S11 at most the limit."""
    best = None
    for value, mu, s11 in sorted(points):
        if mu <= 1 or s11 > S11_LIMIT_DB:
            break
        best = value
    return best


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "package-envelope"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args()
    top = Path(arguments.out)
    corners = arguments.corners.split(",")
    try:
        with ThreadPoolExecutor(len(corners)) as pool:
            results = dict(pool.map(lambda corner: run_corner(corner, top), corners))
    except EnvelopeError as error:
        print(f"package_envelope: {error}", file=sys.stderr)
        return 1

    lines = ["mode,corner,case,bond_nh,mu_min,s11_max_db"]
    summary = ["mode,corner,case,largest_bond_nh"]
    for mode in MODES:
        for corner in corners:
            for case, points in results[corner][mode].items():
                lines += [f"{mode},{corner},{case},{value:g},{mu:.4f},{s11:.3f}" for value, mu, s11 in points]
                best = largest_good_bond(points)
                text = "none" if best is None else f"{best:g}"
                summary.append(f"{mode},{corner},{case},{text}")
                print(f"{mode} {corner} {case}: largest bond {text} nH "
                      f"(mu above 1 and S11 at most {S11_LIMIT_DB:g} dB up to it, swept to {BONDS_NH[-1]:g} nH)")
    (top / "sweep.csv").write_text("\n".join(lines) + "\n")
    (top / "envelope.csv").write_text("\n".join(summary) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
