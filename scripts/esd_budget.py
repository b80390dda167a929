#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from decks import DeckError, run_deck  # noqa: E402
from noise_post import BOLTZMANN, SOURCE_OHMS, T0  # noqa: E402
from package_post import wide_mu  # noqa: E402
from sp_post import BAND_HZ, read_sparams, s11_max_db  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

CONFIG = "signoff/fogwake.toml"
CORE = "fogwake_core"
BOARD = "lna_board"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MODES = {"full": 0, "lp": 1}  # low_power of each mode
LP_SOURCE = "vlp"  # the decks' source of lp, read back in each case
LP_HIGH_V = 1.62  # the lowest vdd_dig of the corners
ESD_FF = [0, 50, 100, 150, 300]
S11_LIMIT_DB = -8.0
NF_LIMIT_DB = 4.5

# Each setup is a sweep deck and a noise deck, with the number of core copies in each
SETUPS = {"board": ("sp", "noise"), "package": ("sp_package", "sp_package")}
COPIES = {"sp": 1, "noise": 1, "sp_package": 2}

# Lg in tenths of a nH: a 1 nH grid first, then every 0.1 nH within 1 nH of its best point
COARSE = list(range(140, 341, 10))
FINE_REACH = 9
WIDE = "dec 100 10meg 5.1g"
BAND = "lin 52 915meg 927.75meg"
COLUMNS = "s11r s11i s12r s12i s21r s21i s22r s22i"


class BudgetError(Exception):
    pass


def nh(tenths):
    return tenths / 10


# DECKS
# Each bench's own deck from signoff at each corner in each mode, with the added capacitance at
# every copy's rf_in and the control block replaced

def signoff_deck(mode, corner, bench, folder, schematic=False):
    out = folder / "signoff"
    log = folder / "signoff.log"
    # low_power is given in both modes, because without it the bench's rows in lp would add a second deck
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out),
               "--at", f"low_power={MODES[mode]}"]
    if schematic:
        command.append("--schematic")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    # Only the deck is taken from this run. It exits 1 also when a row misses at the bench's own Lg,
    # which lp's S11 rows can do before Lg is re-chosen, and every deck made from it is run here again.
    if result.returncode not in (0, 1):
        raise BudgetError(f"signoff sim of {bench} at {corner} in {mode} mode failed; see {log}")
    runs = list((out / "spec" / bench).glob(f"{corner}*/run.sp"))
    if len(runs) != 1:
        raise BudgetError(f"{corner} {mode}: expected one {bench} deck, found {len(runs)}; see {log}")
    if result.returncode:
        print(f"esd_budget: signoff sim of {bench} at {corner} in {mode} mode exited 1, and its deck is used; "
              f"see {log}", file=sys.stderr)
    shutil.copy(runs[0].parent / "cells.spice", folder / "cells.spice")
    spiceinit = out / "spice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BudgetError(f"{spiceinit} is missing, so the runs would not be held to one thread")
    shutil.copy(spiceinit, folder / ".spiceinit")
    return runs[0].read_text()


def instances(lines, cell):
    """(name, nodes) of every instance of cell in the deck."""
    found = []
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        if line[:1].lower() == "x" and len(fields) > 2 and fields[-1].lower() == cell:
            found.append((fields[0].lower(), fields[1:-1]))
    return found


def core_ports(cells):
    match = re.search(rf"^\.subckt\s+{CORE}\s+(.*)$", cells, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BudgetError(f"the netlist does not define {CORE}")
    return [field.lower() for field in match.group(1).split() if "=" not in field]


def prepare(text, cells, bench):
    """The deck without its control block, with cesd from each core copy's rf_in to that copy's
    vss (beside the pad's capacitance where there is a package), its board instances and its
    noise line."""
    start = text.find("\n.control")
    end = text.find("\n.endc", start)
    if start < 0 or end < 0:
        raise BudgetError(f"the {bench} deck has no control block")
    head, control = text[:start + 1], text[start:end]
    lines = head.splitlines()
    if not any(line.split()[:1] == [LP_SOURCE] for line in lines):
        raise BudgetError(f"the {bench} deck has no {LP_SOURCE}, so its mode cannot be read back")

    # signoff appends the run's parameters after the control block, where they override the deck's
    # own default of low_power, so they must stay
    tail = [line for line in text[end + len("\n.endc"):].splitlines()[1:] if line.strip().lower() != ".end"]

    ports = core_ports(cells)
    if "rf_in" not in ports or "vss" not in ports:
        raise BudgetError(f"{CORE} has no rf_in or vss port")
    copies = instances(lines, CORE)
    if len(copies) != COPIES[bench]:
        raise BudgetError(f"the {bench} deck has {len(copies)} copies of {CORE}, not {COPIES[bench]}")
    added = [".param cesd=0"]
    for name, nodes in copies:
        if len(nodes) != len(ports):
            raise BudgetError(f"{name} has {len(nodes)} nodes for the {len(ports)} ports of {CORE}")
        added.append(f"cesd_{name} {nodes[ports.index('rf_in')]} {nodes[ports.index('vss')]} {{cesd}}")

    boards = [name for name, _ in instances(lines, BOARD)]
    if not boards:
        raise BudgetError(f"the {bench} deck has no {BOARD}")
    noise = [line.strip() for line in control.splitlines() if line.strip().startswith("noise ")]
    return {"head": head + "\n".join(added + tail) + "\n", "boards": boards, "noise": noise[0] if noise else None}


def case_lines(deck, cesd_ff, tenths):
    """Set one case, then echo lp's source and each board's Lg part and series resistance as ngspice
    holds them."""
    tag = f"c{cesd_ff}_lg{tenths}"
    lines = [f"alterparam cesd={cesd_ff}f", f"alterparam lg={nh(tenths):g}n", "reset",
             f"let lpsource = @{LP_SOURCE}[dc]", f'echo "lp {tag} v=$&lpsource"']
    for board in deck["boards"]:
        lines += [f"let lboard = @l.{board}.llg[inductance]", f"let rboard = @r.{board}.rlg[resistance]",
                  f'echo "board {tag} {board} l=$&lboard r=$&rboard"']
    return tag, lines


def sp_lines(sweep, name):
    lines = [f"sp {sweep}"]
    for port in ("11", "12", "21", "22"):
        lines += [f"let s{port}r = real(s_{port[0]}_{port[1]})", f"let s{port}i = imag(s_{port[0]}_{port[1]})"]
    return lines + [f"wrdata {name} {COLUMNS}", "destroy all"]


def control(body):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
                     + body + [".endc", ".end"]) + "\n"


def sweep_deck(deck, points):
    """The band sweep at each (cesd_ff, tenths) point."""
    body = []
    for cesd_ff, tenths in points:
        tag, lines = case_lines(deck, cesd_ff, tenths)
        body += lines + sp_lines(BAND, f"{tag}_band.txt")
    return deck["head"] + control(body)


def final_deck(deck, choices, analyses):
    """Each case at its chosen Lg: noise from the deck's own noise line, then the wide and band sweeps."""
    body = []
    for cesd_ff, tenths in choices:
        tag, lines = case_lines(deck, cesd_ff, tenths)
        body += lines
        if "noise" in analyses:
            if not deck["noise"]:
                raise BudgetError("the noise deck has no noise line")
            # ngspice names the first spectrum plot noise1 again once every plot is destroyed
            body += [deck["noise"], "setplot noise1", f"wrdata {tag}_noise.txt inoise_spectrum", "destroy all"]
        if "sp" in analyses:
            body += sp_lines(WIDE, f"{tag}_wide.txt") + sp_lines(BAND, f"{tag}_band.txt")
    return deck["head"] + control(body)


def board_parts(output):
    """{tag: (inductance, resistance)} from the echoed board lines; every board of a deck must agree."""
    parts = {}
    for tag, board, inductance, resistance in re.findall(
            r"^board (\S+) (\S+) l=(\S+) r=(\S+)\s*$", output, re.MULTILINE):
        try:
            value = (float(inductance), float(resistance))
        except ValueError:
            raise BudgetError(f"board line of {tag} at {board} is not numeric") from None
        if tag in parts and not np.allclose(parts[tag], value, rtol=1e-6):
            raise BudgetError(f"the boards of the deck hold different Lg parts at {tag}")
        parts[tag] = value
    return parts


def lp_levels(output, mode):
    """{tag: lp source in V} from the echoed lp lines, each checked against the mode: 0 V in full
    mode and at least the lowest vdd_dig of the corners in lp."""
    levels = {}
    for tag, text in re.findall(r"^lp (\S+) v=(\S+)\s*$", output, re.MULTILINE):
        try:
            volts = float(text)
        except ValueError:
            raise BudgetError(f"lp line of {tag} is not numeric") from None
        held = abs(volts) < 1e-6 if not MODES[mode] else volts >= LP_HIGH_V
        if not held:
            raise BudgetError(f"{tag} ran with lp's source at {volts:g} V, which is not {mode} mode")
        levels[tag] = volts
    return levels


def run(folder, name, text, mode):
    """Board parts by case tag, once every case has echoed them and an lp level that fits the mode."""
    (folder / f"{name}.sp").write_text(text)
    try:
        output = run_deck(folder, name)
    except DeckError as error:
        raise BudgetError(str(error)) from None
    parts, levels = board_parts(output), lp_levels(output, mode)
    cases = re.findall(r'^echo "lp (\S+) v=', text, re.MULTILINE)
    missing = sorted({tag for tag in cases if tag not in levels or tag not in parts})
    if not cases or missing:
        raise BudgetError(f"{folder / name}.sp: ngspice echoed no lp level or board part for "
                          f"{', '.join(missing) or 'any case'}")
    return parts


# MEASUREMENT

def read_s11(folder, cesd_ff, lgs):
    """{tenths: worst band S11 in dB} of one added capacitance from a sweep's band tables."""
    table = {}
    for tenths in lgs:
        try:
            table[tenths] = s11_max_db(read_sparams(Path(folder) / f"c{cesd_ff}_lg{tenths}_band.txt"))
        except MeasureError as error:
            raise BudgetError(str(error)) from None
    return table


def nf_max_db(path):
    """Largest NF in the band from the source-referred noise density, F = 1 + v_n^2 / (4 k T0 Rs)."""
    try:
        table = read_table(path, ["frequency", "inoise_spectrum"])
    except MeasureError as error:
        raise BudgetError(str(error)) from None
    frequency, density = table["frequency"], table["inoise_spectrum"]
    if frequency.size < 2 or frequency[0] > BAND_HZ[0] * (1 + 1e-9) or frequency[-1] < BAND_HZ[1] * (1 - 1e-9):
        raise BudgetError(f"{path} does not cover the band")
    if np.any(density <= 0):
        raise BudgetError(f"{path} holds a density that is not positive")
    inside = (frequency >= BAND_HZ[0] * (1 - 1e-9)) & (frequency <= BAND_HZ[1] * (1 + 1e-9))
    return float(np.max(10 * np.log10(1 + density[inside] ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHMS))))


def choose_lg(tables, corners=CORNERS):
    """The Lg (in tenths of a nH) whose worst S11 over the corners is lowest, from
    {corner: {tenths: s11_db}}. A tie goes to the smaller Lg, which has the smaller series
    resistance. A best point at either end of the grid means the sweep did not bracket it."""
    missing = [corner for corner in corners if corner not in tables]
    if missing:
        raise BudgetError(f"no sweep at {', '.join(missing)}")
    grid = sorted(tables[corners[0]])
    for corner in corners:
        if sorted(tables[corner]) != grid:
            raise BudgetError(f"{corner} was swept on other Lg values than {corners[0]}")
    if len(grid) < 3:
        raise BudgetError("fewer than three Lg values were swept")
    worst = [max(tables[corner][tenths] for corner in corners) for tenths in grid]
    best = grid[int(np.argmin(worst))]
    if best in (grid[0], grid[-1]):
        raise BudgetError(f"the best Lg, {nh(best):g} nH, is at the end of the swept range")
    return best


def shared_lg(s11, grids, setup, cesd_ff, modes=MODES, corners=CORNERS):
    """One Lg for both modes: the least worst S11 over the corners of every mode, from
    {(mode, setup, cesd_ff, corner, tenths): s11_db} on each mode's grid."""
    tables = {}
    for mode in modes:
        for corner in corners:
            try:
                tables[(mode, corner)] = {tenths: s11[(mode, setup, cesd_ff, corner, tenths)]
                                          for tenths in grids[(mode, setup, cesd_ff)]}
            except KeyError:
                raise BudgetError(f"no sweep of {setup} {cesd_ff} fF at {corner} in {mode} mode") from None
    return choose_lg(tables, corners=list(tables))


def worst(values, highest):
    """(corner, value) of the highest or lowest value in {corner: value}; a tie goes to the first corner."""
    if not values:
        raise BudgetError("no corner to take the worst of")
    corner = (max if highest else min)(values, key=values.get)
    return corner, values[corner]


# RUNS

def pool_map(function, items, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(function, items))


def make_deck(top, mode, corner, bench, schematic=False):
    folder = top / mode / corner / bench
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = signoff_deck(mode, corner, bench, folder, schematic)
    return prepare(text, (folder / "cells.spice").read_text(), bench)


def sweep_setup(top, decks, grids, done, stage, mode, corner, setup):
    """S11 of every case of a setup at one corner in one mode, on each case's grid less the points
    already run."""
    bench = SETUPS[setup][0]
    folder = top / mode / corner / bench
    points = [(cesd_ff, tenths) for cesd_ff in ESD_FF for tenths in grids[(mode, setup, cesd_ff)]
              if (mode, setup, cesd_ff, corner, tenths) not in done]
    run(folder, f"sweep_{stage}", sweep_deck(decks[(mode, corner, bench)], points), mode)
    return {(mode, setup, cesd_ff, corner, tenths): value for cesd_ff in ESD_FF
            for tenths, value in read_s11(folder, cesd_ff, [t for c, t in points if c == cesd_ff]).items()}


def final_bench(top, decks, choices, mode, corner, bench):
    """Every case that uses this bench at its chosen Lg in one mode: S11 and mu from a sweep deck,
    NF from a noise deck."""
    folder = top / mode / corner / bench
    roles = {(setup, role) for setup, pair in SETUPS.items() for role, name in zip(("sp", "noise"), pair)
             if name == bench}
    setups = sorted({setup for setup, _ in roles})
    picks = [(cesd_ff, choices[(mode, setup, cesd_ff)]) for setup in setups for cesd_ff in ESD_FF]
    parts = run(folder, "final", final_deck(decks[(mode, corner, bench)], picks, {role for _, role in roles}), mode)

    figures = {}
    for setup, role in roles:
        for cesd_ff in ESD_FF:
            tag = f"c{cesd_ff}_lg{choices[(mode, setup, cesd_ff)]}"
            if tag not in parts:
                raise BudgetError(f"{mode} {corner} {bench}: ngspice echoed no board part for {tag}")
            entry = figures.setdefault((mode, setup, cesd_ff, corner), {})
            entry.update(lg_board_nh=parts[tag][0] * 1e9, rlg_ohm=parts[tag][1])
            if role == "noise":
                entry["nf_max_db"] = nf_max_db(folder / f"{tag}_noise.txt")
                continue
            try:
                mu, mu_at = wide_mu(read_sparams(folder / f"{tag}_wide.txt"))
                entry["s11_max_db"] = s11_max_db(read_sparams(folder / f"{tag}_band.txt"))
            except MeasureError as error:
                raise BudgetError(str(error)) from None
            entry.update(mu_min=mu, mu_min_at_ghz=mu_at / 1e9)
    return figures


def budget(top, jobs):
    """({case: tenths}, {(mode, setup, cesd_ff, corner): figures},
    {(mode, setup, cesd_ff, corner, tenths): s11_db}), a case being (mode, setup, cesd_ff)."""
    benches = sorted({bench for pair in SETUPS.values() for bench in pair})
    items = [(mode, corner, bench) for mode in MODES for corner in CORNERS for bench in benches]
    decks = dict(zip(items, pool_map(lambda item: make_deck(top, *item), items, jobs)))

    # Coarse, then fine Lg sweeps. One board serves both modes, so each setup and capacitance gets
    # one Lg for the worst S11 over the corners of both modes. S11 at each corner and frequency is
    # quasi-convex in Lg, because the board part adds an affine R + jX, so the worst over the
    # corners is too and the best 0.1 nH point lies within 1 nH of the best 1 nH point.
    cases = [(mode, setup, cesd_ff) for mode in MODES for setup in SETUPS for cesd_ff in ESD_FF]
    grids = {case: list(COARSE) for case in cases}
    s11 = {}
    for stage in ("coarse", "fine"):
        runs = [(mode, corner, setup) for mode in MODES for corner in CORNERS for setup in SETUPS]
        for result in pool_map(lambda run: sweep_setup(top, decks, grids, dict(s11), stage, *run), runs, jobs):
            s11.update(result)
        choices = {}
        for _, setup, cesd_ff in cases:
            best = shared_lg(s11, grids, setup, cesd_ff)
            for mode in MODES:
                choices[(mode, setup, cesd_ff)] = best
        if stage == "coarse":
            grids = {case: sorted(set(grids[case]) | set(range(best - FINE_REACH, best + FINE_REACH + 1)))
                     for case, best in choices.items()}

    results = {}
    for figures in pool_map(lambda item: final_bench(top, decks, choices, *item), items, jobs):
        for key, entry in figures.items():
            merged = results.setdefault(key, {})
            if "lg_board_nh" in merged and abs(merged["lg_board_nh"] - entry["lg_board_nh"]) > 1e-4:
                raise BudgetError(f"{key}: the sweep and noise decks hold different Lg parts")
            merged.update(entry)
    return choices, results, s11


def summarise(choices, results):
    """One row a case. Every mode and setup must have its cases. The board part must sit the same
    distance below the loop total in every case of a setup and carry the same Q, or alterparam did
    not reach the board."""
    rows = []
    for (mode, setup, cesd_ff), tenths in choices.items():
        if mode not in MODES:
            raise BudgetError(f"a case in the mode {mode!r}, which is neither {' nor '.join(MODES)}")
        missing = [corner for corner in CORNERS if (mode, setup, cesd_ff, corner) not in results]
        if missing:
            raise BudgetError(f"{mode} {setup} {cesd_ff} fF has no figures at {', '.join(missing)}")
        figures = {corner: results[(mode, setup, cesd_ff, corner)] for corner in CORNERS}
        board = figures[CORNERS[0]]["lg_board_nh"]
        if any(abs(entry["lg_board_nh"] - board) > 1e-4 for entry in figures.values()):
            raise BudgetError(f"{mode} {setup} {cesd_ff} fF holds different Lg parts at different corners")
        rows.append({
            "mode": mode, "setup": setup, "cesd_ff": cesd_ff, "lg_loop_nh": nh(tenths), "lg_board_nh": board,
            "rlg_ohm": figures[CORNERS[0]]["rlg_ohm"],
            "s11": worst({corner: entry["s11_max_db"] for corner, entry in figures.items()}, highest=True),
            "nf": worst({corner: entry["nf_max_db"] for corner, entry in figures.items()}, highest=True),
            "mu": worst({corner: entry["mu_min"] for corner, entry in figures.items()}, highest=False),
        })
    for mode in MODES:
        for setup in SETUPS:
            own = [row for row in rows if row["mode"] == mode and row["setup"] == setup]
            if sorted(row["cesd_ff"] for row in own) != sorted(ESD_FF):
                raise BudgetError(f"the {setup} setup in {mode} mode has the cases "
                                  f"{sorted(row['cesd_ff'] for row in own)} fF, not {ESD_FF} fF")
            bonds = [row["lg_loop_nh"] - row["lg_board_nh"] for row in own]
            ratios = [row["rlg_ohm"] / row["lg_board_nh"] for row in own]
            if max(bonds) - min(bonds) > 1e-3 or max(ratios) - min(ratios) > 1e-4 * max(ratios):
                raise BudgetError(f"the {setup} board in {mode} mode does not follow lg: bond {bonds} nH, "
                                  f"rlg/llg {ratios}")
    return rows


def largest_budget(rows, mode, setup):
    """Largest added capacitance up to which every listed case of the setup in the mode, each at its
    own Lg, keeps S11, NF and mu within the specification's limits at every corner; None when even
    0 fF misses."""
    own = [row for row in rows if row["mode"] == mode and row["setup"] == setup]
    if not own:
        raise BudgetError(f"no case of the {setup} setup in {mode} mode")
    best = None
    for row in sorted(own, key=lambda row: row["cesd_ff"]):
        if row["s11"][1] > S11_LIMIT_DB or row["nf"][1] > NF_LIMIT_DB or row["mu"][1] <= 1:
            break
        best = row["cesd_ff"]
    return best


def write_tables(top, choices, results, s11, rows):
    sweep = ["mode,setup,cesd_ff,corner,lg_loop_nh,s11_max_db"]
    sweep += [f"{mode},{setup},{cesd_ff},{corner},{nh(tenths):g},{value:.3f}"
              for (mode, setup, cesd_ff, corner, tenths), value in sorted(s11.items())]
    (top / "sweep.csv").write_text("\n".join(sweep) + "\n")

    esd = ["mode,setup,cesd_ff,corner,lg_loop_nh,lg_board_nh,rlg_ohm,s11_max_db,nf_max_db,mu_min,mu_min_at_ghz"]
    for (mode, setup, cesd_ff), tenths in choices.items():
        for corner in CORNERS:
            entry = results[(mode, setup, cesd_ff, corner)]
            esd.append(f"{mode},{setup},{cesd_ff},{corner},{nh(tenths):g},{entry['lg_board_nh']:.3f},"
                       f"{entry['rlg_ohm']:.4f},{entry['s11_max_db']:.3f},{entry['nf_max_db']:.3f},"
                       f"{entry['mu_min']:.4f},{entry['mu_min_at_ghz']:.4f}")
    (top / "esd.csv").write_text("\n".join(esd) + "\n")

    summary = ["mode,setup,cesd_ff,lg_board_nh,lg_loop_nh,s11_worst_db,s11_corner,nf_worst_db,nf_corner,"
               "mu_least,mu_corner"]
    for row in rows:
        summary.append(f"{row['mode']},{row['setup']},{row['cesd_ff']},{row['lg_board_nh']:.1f},"
                       f"{row['lg_loop_nh']:.1f},{row['s11'][1]:.3f},{row['s11'][0]},{row['nf'][1]:.3f},"
                       f"{row['nf'][0]},{row['mu'][1]:.4f},{row['mu'][0]}")
    (top / "summary.csv").write_text("\n".join(summary) + "\n")

    lines = ["mode,setup,budget_ff"]
    for mode in MODES:
        for setup in SETUPS:
            best = largest_budget(rows, mode, setup)
            lines.append(f"{mode},{setup},{'none' if best is None else best}")
    (top / "budget.csv").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "esd-budget"))
    parser.add_argument("--jobs", type=int, default=3, help="simulations at once")
    arguments = parser.parse_args()
    top = Path(arguments.out).resolve()
    started = time.monotonic()
    try:
        choices, results, s11 = budget(top, max(1, arguments.jobs))
        rows = summarise(choices, results)
        write_tables(top, choices, results, s11, rows)
    except BudgetError as error:
        print(f"esd_budget: {error}", file=sys.stderr)
        return 1

    print("Lg board is the part that is placed (lg - lbond); Lg loop runs from the source to the die's rf_in "
          "and equals it on the bare board")
    print(f"{'mode':5s} {'setup':8s} {'ESD':>7s} {'Lg board':>9s} {'Lg loop':>8s}   {'worst S11':17s} "
          f"{'worst NF':16s} {'least mu'}")
    for row in rows:
        print(f"{row['mode']:5s} {row['setup']:8s} {row['cesd_ff']:4d} fF {row['lg_board_nh']:6.1f} nH "
              f"{row['lg_loop_nh']:5.1f} nH   {row['s11'][1]:6.2f} dB {row['s11'][0]:7s} {row['nf'][1]:5.2f} dB "
              f"{row['nf'][0]:7s} {row['mu'][1]:6.3f} {row['mu'][0]}")
    for mode in MODES:
        for setup in SETUPS:
            best = largest_budget(rows, mode, setup)
            text = "none, not even 0 fF" if best is None else f"{best} fF"
            print(f"{mode} {setup}: largest listed ESD capacitance with S11, NF and mu met at every corner: {text}")
    print(f"wrote {top / 'summary.csv'}, budget.csv, esd.csv and sweep.csv in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
