#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import lef_pins

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = Path(__file__).with_name("datasheet_template.md")
LIMITS = ROOT / "signoff" / "fogwake.limits.toml"
CONFIG = ROOT / "signoff" / "fogwake.toml"
CORE_CONFIG = ROOT / "signoff" / "fogwake_core.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
OP_CURRENT = re.compile(r"^op: idd ([-+0-9.eE]+) mA")


class DatasheetError(Exception):
    pass


# READING THE RUNS

def read_rows(values_csv):
    """{row: {where: value}} from signoff's values.csv."""
    if not values_csv.is_file():
        raise DatasheetError(f"{values_csv} is missing; run make signoff first")
    rows = {}
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{values_csv} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{values_csv}: {record['row']} at {record['where']} is {record['value']!r}")
            rows.setdefault(record["row"], {})[record["where"]] = value
    return rows


def split_where(where):
    """(corner, low_power, the rest) of a place in values.csv, such as "tt", "tt low_power=1" (a row's
    own at) or "tt low_power=1.0 sample 3" (from signoff sim --at)."""
    words = where.split()
    if not words or words[0] not in CORNERS:
        raise DatasheetError(f"the place {where!r} names no corner")
    low_power, rest = 0, []
    for word in words[1:]:
        if word.startswith("low_power="):
            try:
                low_power = float(word.split("=", 1)[1])
            except ValueError:
                raise DatasheetError(f"the place {where!r} has a garbled low_power") from None
            if low_power not in (0, 1):
                raise DatasheetError(f"the place {where!r} has low_power {low_power:g}, not 0 or 1")
        else:
            rest.append(word)
    return words[0], int(low_power), " ".join(rest)


def by_corner(row, found):
    """{corner: value} of a row's values. A row run at both lp levels at one corner, as mode_change is
    in both directions, gives the worse of them there; any other second value at a corner fails."""
    values, levels = {}, set()
    for where, value in found.items():
        corner, low_power, rest = split_where(where)
        if rest or (corner, low_power) in levels:
            raise DatasheetError(f"more than one value of a row at {corner} ({where})")
        levels.add((corner, low_power))
        if corner not in values or margin(row, value) < margin(row, values[corner]):
            values[corner] = value
    return values


def run_folder(spec_folder, bench, corner, low_power=False):
    """A bench's folder at one corner, in full mode or with low_power = 1, whichever way signoff spelt it."""
    if not low_power:
        return spec_folder / bench / corner
    found = []
    for folder in (spec_folder / bench).glob(f"{corner}_low_power_*"):
        try:
            if float(folder.name[len(f"{corner}_low_power_"):]) == 1:
                found.append(folder)
        except ValueError:
            continue
    if len(found) != 1:
        raise DatasheetError(f"{spec_folder / bench} holds {len(found)} runs at {corner} with low_power 1, not one")
    return found[0]


def bench_figures(spec_folder, bench, corner, low_power=False):
    """Every 'name = number' line that a bench printed at one corner, from its logs."""
    folder = run_folder(spec_folder, bench, corner, low_power)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"{folder} holds no run of {bench} at {corner}")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
            current = OP_CURRENT.match(line)
            if current:
                figures["op_idd_ma"] = float(current.group(1))
    return figures


def needed(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{where} lacks {', '.join(missing)}")
    return [figures[name] for name in names]


def specification_rows():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    rows += tomllib.loads(CONFIG.read_text()).get("spec", [])
    return rows


# TABLES

def number(value, digits=4):
    return f"{value:.{digits}g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def rows_table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Worst | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for row in rows:
        name = row["name"]
        found = values.get(name)
        if not found:
            raise DatasheetError(f"the run holds no value of the row {name}")
        if row.get("samples"):
            cells = [""] * len(CORNERS)
            worst_where = min(found, key=lambda where: margin(row, found[where]))
            cells[0] = f"{len(found)} samples, {number(min(found.values()))} to {number(max(found.values()))}"
        else:
            placed = by_corner(row, found)
            cells = [number(placed[corner]) if corner in placed else "" for corner in CORNERS]
            worst_where = min(found, key=lambda where: margin(row, found[where]))
        worst = found[worst_where]
        kind = " (stretch)" if row.get("stretch") else ""
        status = ("met" if all(holds(row, value) for value in found.values()) else "missed") + kind
        label = f"{name}{' (own)' if row.get('own') else ''}"
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {number(worst)} ({worst_where}) | {status} |")
    return "\n".join(lines)


def margin(row, value):
    """Distance inside the limit; the least is the worst."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def corner_table(spec_folder, bench, columns, low_power=False):
    """One line per corner of chosen figures of a bench: columns is [(figure, heading, digits)]."""
    lines = ["| Corner | " + " | ".join(heading for _, heading, _ in columns) + " |",
             "|---|" + "---|" * len(columns)]
    mode = " in lp" if low_power else ""
    for corner in CORNERS:
        figures = bench_figures(spec_folder, bench, corner, low_power)
        values = needed(figures, [name for name, _, _ in columns], f"{bench} at {corner}{mode}")
        lines.append(f"| {corner} | " + " | ".join(number(value, digits) for value, (_, _, digits)
                                                   in zip(values, columns)) + " |")
    return "\n".join(lines)


def schematic_table(spec_folder, schematic_folder):
    entries = [("ac", "gain_min_db", "Gain, least in band (dB)"), ("ac", "stage1_db", "Stage 1 at 921 MHz (dB)"),
               ("ac", "cc2_divider_db", "Cc2 divider (dB)"), ("ac", "stage2_db", "Stage 2 (dB)"),
               ("ac", "follower_db", "Ccf and follower (dB)"), ("noise", "nf_max_db", "NF, worst in band (dB)"),
               ("sp", "s11_max_db", "S11, worst in band (dB)"), ("sp", "mu_min", "mu, least"),
               ("sp_package", "mu_min", "mu behind the package, least")]
    lines = ["| Figure | Schematic | Extracted |", "|---|---|---|"]
    for bench, name, heading in entries:
        schematic = bench_figures(schematic_folder / bench / "spec", bench, "tt")
        extracted = bench_figures(spec_folder, bench, "tt")
        lines.append(f"| {heading} | {number(needed(schematic, [name], f'{bench} schematic')[0])} | "
                     f"{number(needed(extracted, [name], f'{bench} extracted')[0])} |")
    return "\n".join(lines)


def current_table(spec_folder, values):
    lines = ["| Corner | Operating point (mA) | Transient average, idd bench (mA) |", "|---|---|---|"]
    for corner in CORNERS:
        op = needed(bench_figures(spec_folder, "ac", corner), ["op_idd_ma"], f"ac at {corner}")[0]
        average = values.get("idd_active", {}).get(corner)
        lines.append(f"| {corner} | {number(op)} | {number(average) if average is not None else 'not run'} |")
    return "\n".join(lines)


PACKAGE_COLUMNS = [
    ("s11_max_db", "S11, worst in band (dB)", 3), ("nf_max_db", "NF (dB)", 3),
    ("s21_band_db", "S21, 2 nH bonds (dB)", 3), ("s21_short_db", "S21, 0.01 nH bonds (dB)", 3),
    ("peaking_db", "Largest S21 change (dB)", 3), ("mu_min", "mu, 2 nH", 3),
    ("mu_vss_min", "mu, 3 nH on vss", 3), ("mu_3nh_min", "mu, 3 nH on both", 3)]

OP_ROWS = [("i_m1_ma", "M1 and M2 (mA)", 4), ("i_m3_ma", "M3 (mA)", 4), ("i_m4_ma", "M4 (mA)", 4),
           ("i_m5_ma", "M5 (mA)", 4), ("i_bias_ma", "Bias core, rest of vdd (mA)", 3), ("idd_ma", "vdd total (mA)", 4),
           ("v_vb1", "vb1 (V)", 4), ("v_vbc", "vbc (V)", 4), ("v_vb2", "vb2 (V)", 4), ("v_vbf", "vbf (V)", 4),
           ("v_vbn", "vbn (V)", 4), ("v_out1", "out1 (V)", 4), ("v_out2", "out2 (V)", 4), ("v_rf_out", "rf_out (V)", 4),
           ("v_vdd_rf", "vdd_rf (V)", 4), ("m1_headroom_mv", "M1, V_DS - V_dsat (mV)", 4),
           ("m2_headroom_mv", "M2, V_DS - V_dsat (mV)", 4)]


def op_table(spec_folder):
    """Operating point by corner, one column a run of the op bench."""
    columns = {corner: bench_figures(spec_folder, "op", corner) for corner in CORNERS}
    lines = ["| Quantity | " + " | ".join(f"{corner}, op bench" for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for name, heading, digits in OP_ROWS:
        values = [needed(columns[corner], [name], f"op at {corner}")[0] for corner in CORNERS]
        lines.append(f"| {heading} | " + " | ".join(number(value, digits) for value in values) + " |")
    return "\n".join(lines)


SIM_LINE = re.compile(r"^(\w+) (\w+): (\w+=\S+(?:, \w+=\S+)*)$")


def sim_figures(log, bench, corner):
    """Figures of the summary line that signoff sim prints for one bench at one corner."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    for line in log.read_text(errors="replace").splitlines():
        match = SIM_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            try:
                return {key: float(value) for key, value in
                        (pair.split("=", 1) for pair in match.group(3).split(", "))}
            except ValueError:
                raise DatasheetError(f"{log}: garbled figures in {line!r}") from None
    raise DatasheetError(f"{log} holds no {bench} figures at {corner}")


def iip3_corners_table(folder):
    """IIP3 at every corner, from make iip3-corners' logs."""
    names = [("iip3_dbm", "IIP3, worse side (dBm)"), ("iip3_out1_dbm", "at out1 (dBm)"),
             ("iip3_out2_dbm", "at out2 (dBm)"), ("im3_slope", "IM3 slope"), ("gain_db", "Gain (dB)")]
    lines = ["| Corner | " + " | ".join(heading for _, heading in names) + " |", "|---|" + "---|" * len(names)]
    for corner in CORNERS:
        figures = sim_figures(folder / f"{corner}.log", "iip3", corner)
        values = needed(figures, [name for name, _ in names], f"iip3 at {corner}")
        lines.append(f"| {corner} | " + " | ".join(number(value) for value in values) + " |")
    return "\n".join(lines)


def iip3_table(figures):
    names = [("iip3_dbm", "IIP3, worse side (dBm)"), ("iip3_lower_dbm", "IIP3 from 918 MHz (dBm)"),
             ("iip3_upper_dbm", "IIP3 from 924 MHz (dBm)"), ("im3_slope", "IM3 slope"),
             ("gain_db", "Gain at the lower level (dB)"), ("p1db_margin_db", "Upper level below P1dB, taken as IIP3 - 9.6 dB (dB)")]
    values = needed(figures, [name for name, _ in names], "iip3 at tt")
    return "\n".join(["| Figure | tt |", "|---|---|"] + [f"| {heading} | {number(value)} |"
                                                          for (_, heading), value in zip(names, values)])


def envelope_table(folder):
    """Largest bond by mode, case and corner, from make package-envelope's envelope.csv."""
    path = folder / "envelope.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make package-envelope first")
    modes = {"full": "full mode", "lp": "lp"}
    cases = {"vdd": "vdd alone (vss 0.01 nH)", "vss": "vss alone (vdd 0.01 nH)", "both": "vdd and vss together"}
    largest = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["mode", "corner", "case", "largest_bond_nh"]:
            raise DatasheetError(f"{path} has columns {reader.fieldnames}")
        for record in reader:
            if record["mode"] not in modes or record["corner"] not in CORNERS or record["case"] not in cases:
                raise DatasheetError(f"{path}: unknown mode, corner or case in {record}")
            largest[record["mode"], record["corner"], record["case"]] = record["largest_bond_nh"]
    lines = ["| Mode | Bonds | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for mode, mode_heading in modes.items():
        for case, heading in cases.items():
            missing = [corner for corner in CORNERS if (mode, corner, case) not in largest]
            if missing:
                raise DatasheetError(f"{path} has no {case} case in {mode} mode at {', '.join(missing)}")
            lines.append(f"| {mode_heading} | {heading} | "
                         + " | ".join(f"{largest[mode, corner, case]} nH" for corner in CORNERS) + " |")
    return "\n".join(lines)


def ratings_tables(folder):
    """The worst corner of each state and every corner's rating, from make ratings' ratings.csv, and the
    pairs that rest at the supply in power-down at the worst corner."""
    path = folder / "ratings.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make ratings first")
    columns = ["state", "corner", "vdd", "temp_c", "rating_dbm", "bound", "pair", "at_supply",
               "cascode_dbm", "cascode_bound", "cascode_peak_v"]
    states = {"active": "active (en high, lp low)", "active_lp": "active in lp (en and lp high)",
              "pd": "powered down (en low, lp low)"}
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise DatasheetError(f"{path} has columns {reader.fieldnames}")
        for record in reader:
            if record["state"] not in states or record["corner"] not in CORNERS:
                raise DatasheetError(f"{path}: unknown state or corner in {record}")
            try:
                record["value"] = float(record["rating_dbm"])
            except ValueError:
                raise DatasheetError(f"{path}: garbled rating in {record}") from None
            if record["bound"] not in ("", "above", "at_or_below"):
                raise DatasheetError(f"{path}: garbled bound in {record}")
            if record["state"] == "pd":
                try:
                    record["cascode"] = float(record["cascode_dbm"])
                    record["cascode_peak"] = float(record["cascode_peak_v"])
                except ValueError:
                    raise DatasheetError(f"{path}: garbled cascode figures in {record}") from None
                if record["cascode_bound"] not in ("", "above", "at_or_below"):
                    raise DatasheetError(f"{path}: garbled cascode bound in {record}")
            found[record["state"], record["corner"]] = record
    missing = [f"{state} {corner}" for state in states for corner in CORNERS if (state, corner) not in found]
    if missing:
        raise DatasheetError(f"{path} has no rating for {', '.join(missing)}")

    def text(record, value="value", bound="bound"):
        shown = {"": "", "above": "above ", "at_or_below": "at or below "}[record[bound]]
        return f"{shown}{record[value]:+.1f} dBm"

    def order(record):
        # A rating only known to lie at or below the lowest level is the worst; one above the top the best
        return (record["bound"] != "at_or_below", record["value"], record["bound"] == "above")

    # One column a state, so the two modes stand side by side
    every = ["| State | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    least = {}
    for state, heading in states.items():
        records = [found[state, corner] for corner in CORNERS]
        least[state] = min(records, key=order)
        every.append(f"| {heading} | " + " | ".join(text(entry) for entry in records) + " |")
    worst = ["| | " + " | ".join(heading.capitalize() for heading in states.values()) + " |",
             "|---|" + "---|" * len(states),
             "| Input power at rf_in | " + " | ".join(text(least[state]) for state in states) + " |",
             "| Worst corner | " + " | ".join(f"{least[state]['corner']} ({float(least[state]['vdd']):g} V, "
                                               f"{float(least[state]['temp_c']):g} C)" for state in states) + " |",
             "| Pair that reaches 1.98 V first | " + " | ".join(least[state]["pair"] or "none" for state in states) + " |"]
    pd = [found["pd", corner] for corner in CORNERS]
    every.append("| cascode drain-source, powered down, reaches 1.98 V | "
                 + " | ".join(text(entry, "cascode", "cascode_bound") for entry in pd) + " |")
    every.append("| its largest peak up to +10 dBm | "
                 + " | ".join(f"{entry['cascode_peak']:.2f} V" for entry in pd) + " |")
    record = min((found["pd", corner] for corner in CORNERS), key=order)
    resting = [f"- {entry.strip()}" for entry in record["at_supply"].split(";") if entry.strip()]
    if not resting:
        raise DatasheetError(f"{path} lists no pair at the supply in power-down at {record['corner']}")
    return {"ratings": "\n".join(worst), "ratings_corners": "\n".join(every),
            "ratings_resting": f"At {record['corner']}, at the power-down rating:\n\n" + "\n".join(resting)}


def esd_table(folder):
    """Each case of make esd-budget in each mode with its Lg and worst figures, and the budget of each
    mode and setup."""
    summary, budget = folder / "summary.csv", folder / "budget.csv"
    for path in (summary, budget):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing; run make esd-budget first")
    modes = {"full": "full", "lp": "lp"}
    setups = {"board": "bare board", "package": "behind the assumed package"}
    columns = ["mode", "setup", "cesd_ff", "lg_board_nh", "lg_loop_nh", "s11_worst_db", "s11_corner", "nf_worst_db",
               "nf_corner", "mu_least", "mu_corner"]
    lines = ["| Mode | Setup | Added at rf_in | Lg to fit | Worst S11 | Worst NF | Least mu |",
             "|---|---|---|---|---|---|---|"]
    with open(summary, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != columns:
            raise DatasheetError(f"{summary} has columns {reader.fieldnames}")
        records = list(reader)
    unknown = sorted({record["mode"] for record in records} - set(modes))
    if unknown:
        raise DatasheetError(f"{summary} has the unknown modes {', '.join(unknown)}")
    for mode in modes:
        for setup, heading in setups.items():
            own = [record for record in records if record["mode"] == mode and record["setup"] == setup]
            if not own:
                raise DatasheetError(f"{summary} has no {setup} case in {mode} mode")
            for record in sorted(own, key=lambda record: float(record["cesd_ff"])):
                try:
                    s11, nf, mu = (float(record[name]) for name in ("s11_worst_db", "nf_worst_db", "mu_least"))
                except ValueError:
                    raise DatasheetError(f"{summary}: garbled line {record}") from None
                lines.append(f"| {mode} | {heading} | {record['cesd_ff']} fF | {record['lg_board_nh']} nH | "
                             f"{s11:.2f} dB ({record['s11_corner']}) | {nf:.2f} dB ({record['nf_corner']}) | "
                             f"{mu:.2f} ({record['mu_corner']}) |")
    with open(budget, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["mode", "setup", "budget_ff"]:
            raise DatasheetError(f"{budget} has columns {reader.fieldnames}")
        budgets = {(record["mode"], record["setup"]): record["budget_ff"] for record in reader}
    lines.append("")
    for mode in modes:
        for setup, heading in setups.items():
            if (mode, setup) not in budgets:
                raise DatasheetError(f"{budget} has no {setup} budget in {mode} mode")
            value = budgets[mode, setup]
            where = f"{heading.capitalize()} in {mode} mode"
            if value == "none":
                lines.append(f"- {where}: no listed case holds S11, NF and mu at every corner.")
            elif not value.isdigit():
                raise DatasheetError(f"{budget}: garbled budget {value}")
            elif int(value) == 0:
                lines.append(f"- {where}: only the case with no added capacitance holds S11, NF and mu "
                             "at every corner.")
            else:
                lines.append(f"- {where}: every listed case up to {value} fF holds S11, NF and mu "
                             "at every corner with its Lg.")
    return "\n".join(lines)


# LOW-POWER MODE
# A row in lp is beside the full-mode row of the same figure, named as the lp row less _lp where
# no other name is given here

LP_PARTNERS = {"idd_lp": "idd_active", "idd_lp_mismatch": "idd_active_mismatch"}
LP_ONLY = ("mode_change",)  # rows of the lp work that have no full-mode row


def in_lp(row):
    return row.get("at", {}).get("low_power") == 1 or row["name"] in LP_ONLY


def lp_pairs(rows):
    """[(full row or None, lp row)] in the order of the lp rows."""
    named = {row["name"]: row for row in rows}
    pairs = []
    for row in rows:
        if not in_lp(row):
            continue
        if row["name"] in LP_ONLY:
            pairs.append((None, row))
            continue
        partner = LP_PARTNERS.get(row["name"], row["name"].replace("_lp", "", 1))
        if partner == row["name"] or partner not in named or in_lp(named[partner]):
            raise DatasheetError(f"the lp row {row['name']} has no full-mode row {partner}")
        pairs.append((named[partner], row))
    if not pairs:
        raise DatasheetError("the configuration has no row in lp")
    return pairs


def mode_cells(row, found):
    """(cells by corner, worst text, margin text) of one row."""
    unit = f" {row['unit']}" if row.get("unit") else ""
    where = min(found, key=lambda place: margin(row, found[place]))
    worst = found[where]
    if row.get("samples"):
        cells = {"tt": f"{number(worst)} (worst of {len(found)})"}
        shown = f"{number(worst)} (worst of {len(found)})"
    else:
        cells = {corner: number(value) for corner, value in by_corner(row, found).items()}
        shown = f"{number(worst)} ({split_where(where)[0]})"
    least = margin(row, worst)
    room = f"{number(least, 3)}{unit}" if least >= 0 else f"missed by {number(-least, 3)}{unit}"
    return cells, shown, room


def lp_table(rows, values):
    """Each row in lp beside its full-mode row at every corner, full mode first in each cell."""
    lines = ["| Rows, full / lp | Limit | " + " | ".join(CORNERS) + " | Worst, full / lp | Margin, full / lp |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for full, low in lp_pairs(rows):
        sides = []
        for row in (full, low):
            if row is None:
                continue
            found = values.get(row["name"])
            if not found:
                raise DatasheetError(f"the run holds no value of the row {row['name']}")
            sides.append((row, mode_cells(row, found)))
        if full is None:
            row, (cells, shown, room) = sides[0]
            lines.append(f"| {row['name']} (lp only) | {limit_text(row)} | "
                         + " | ".join(cells.get(corner, "") for corner in CORNERS) + f" | {shown} | {room} |")
            continue
        (_, (full_cells, full_worst, full_room)), (_, (low_cells, low_worst, low_room)) = sides
        limits = [limit_text(full), limit_text(low)]
        limit = limits[0] if limits[0] == limits[1] else " / ".join(limits)
        corners = []
        for corner in CORNERS:
            if corner in full_cells or corner in low_cells:
                corners.append(f"{full_cells.get(corner, 'not run')} / {low_cells.get(corner, 'not run')}")
            else:
                corners.append("")
        lines.append(f"| {full['name']} / {low['name']} | {limit} | " + " | ".join(corners)
                     + f" | {full_worst} / {low_worst} | {full_room} / {low_room} |")
    return "\n".join(lines)


S11_ROWS = {"full": ("s11", "s11_package"), "lp": ("s11_lp", "s11_package_lp")}


def s11_modes_table(rows, values):
    """S11 in each mode at its worst corner with its margin, on the bare board and behind the package."""
    named = {row["name"]: row for row in rows}
    lines = ["| Mode | Bare board, worst S11 | Margin | Behind the assumed package, worst S11 | Margin |",
             "|---|---|---|---|---|"]
    for mode, names in S11_ROWS.items():
        cells = []
        for name in names:
            if name not in named or not values.get(name):
                raise DatasheetError(f"the run holds no value of the row {name}")
            row, found = named[name], values[name]
            where = min(found, key=lambda place: margin(row, found[place]))
            least = margin(row, found[where])
            room = f"{least:.2f} dB" if least >= 0 else f"missed by {-least:.2f} dB"
            cells += [f"{found[where]:.2f} dB ({split_where(where)[0]})", room]
        lines.append(f"| {mode} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


LP_CORNER_COLUMNS = ["corner", "bench", "low_power", "gain_error_db", "gain_steady_db", "g1_vb1_fc_fall_mv", "ready_us"]


def lp_corners_table(folder):
    """Every corner of each wake-type bench and mode from make lp-corners' summary.csv."""
    path = folder / "summary.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make lp-corners first")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != LP_CORNER_COLUMNS:
            raise DatasheetError(f"{path} has columns {reader.fieldnames}")
        for record in reader:
            if record["corner"] not in CORNERS or not re.fullmatch(r"\w+", record["bench"] or ""):
                raise DatasheetError(f"{path}: unknown corner or bench in {record}")
            try:
                figures = [float(record[name]) for name in LP_CORNER_COLUMNS[2:]]
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: garbled line {record}") from None
            if figures[0] not in (0, 1) or not all(math.isfinite(value) for value in figures):
                raise DatasheetError(f"{path}: garbled line {record}")
            key = (record["bench"], int(figures[0]), record["corner"])
            if key in found:
                raise DatasheetError(f"{path} has {record['bench']} at {record['corner']} twice with low_power "
                                     f"{key[1]}")
            found[key] = figures[1:]
    if not found:
        raise DatasheetError(f"{path} holds no run")
    lines = ["| Bench | low_power | Corner | Gain error at 2 us (dB) | Steady gain (dB) | "
             "g1 - vb1 when fc falls (mV) | ready rises (us) |", "|---|---|---|---|---|---|---|"]
    for bench, low_power in sorted({key[:2] for key in found}):
        missing = [corner for corner in CORNERS if (bench, low_power, corner) not in found]
        if missing:
            raise DatasheetError(f"{path} has no {bench} with low_power {low_power} at {', '.join(missing)}")
        for corner in CORNERS:
            error, steady, offset, ready = found[bench, low_power, corner]
            lines.append(f"| {bench} | {low_power} | {corner} | {number(error, 3)} | {number(steady)} | "
                         f"{number(offset, 3)} | {number(ready, 3)} |")
    return "\n".join(lines)


# README TABLES

def summary_table(rows, values):
    """Each row at tt and at its worst corner, with the margin there."""
    lines = ["| Row | Limit | tt | Worst corner | Margin |", "|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"])
        if not found:
            raise DatasheetError(f"the run holds no value of the row {row['name']}")
        unit = f" {row['unit']}" if row.get("unit") else ""
        where = min(found, key=lambda place: margin(row, found[place]))
        worst = found[where]
        if row.get("samples"):
            typical, corner = f"{number(worst)}{unit} (worst of {len(found)})", ""
        else:
            placed = by_corner(row, found)
            typical = f"{number(placed['tt'])}{unit}" if "tt" in placed else ""
            corner = f"{number(worst)}{unit} ({where})" if set(placed) != {"tt"} else ""
        least = margin(row, worst)
        room = f"{number(least, 3)}{unit}" if least >= 0 else f"missed by {number(-least, 3)}{unit}"
        label = row["name"] + (" (own)" if row.get("own") else "")
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {limit} | {typical} | {corner} | {room} |")
    return "\n".join(lines)


def stage_table(spec_folder, schematic_folder):
    """Gain of each stage at tt, schematic against extracted, from the ac bench."""
    stages = [("out1", "stage 1", "stage1_db"), ("g2", "Cc2 divider", "cc2_divider_db"),
              ("out2", "stage 2", "stage2_db"), ("rf_out", "Ccf and follower", "follower_db")]
    schematic = bench_figures(schematic_folder / "ac" / "spec", "ac", "tt")
    extracted = bench_figures(spec_folder, "ac", "tt")
    lines = ["| Net | Stage | Schematic (dB) | Extracted (dB) | Loss (dB) |", "|---|---|---|---|---|"]
    for net, stage, name in stages:
        before = needed(schematic, [name], "ac schematic")[0]
        after = needed(extracted, [name], "ac extracted")[0]
        lines.append(f"| {net} | {stage} | {before:.2f} | {after:.2f} | {before - after:.2f} |")
    return "\n".join(lines)


CAUGHT = re.compile(r"^caught by (\S+?): (.*)$", re.DOTALL)
SENTENCE = re.compile(r"^deliberate test bug: (.+?\.)(?:\s|$)", re.IGNORECASE | re.DOTALL)


def patch_summary(path):
    """The first sentence of a planted fault's description, after its opening words."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    head = path.read_text().split("\n---", 1)[0]
    match = SENTENCE.match(" ".join(head.split()))
    if not match:
        raise DatasheetError(f"{path} does not open with the sentence of a deliberate test bug")
    text = match.group(1)
    return text[0].upper() + text[1:]


def faults_table(runs):
    """Each planted fault of the runs [(report.json, configuration)], with what caught it."""
    lines = ["| Fault | What it does | Caught by |", "|---|---|---|"]
    for report_path, config in runs:
        if not report_path.is_file():
            raise DatasheetError(f"{report_path} is missing; run make signoff first")
        try:
            items = json.loads(report_path.read_text())["checks"]["faults"]["items"]
        except (json.JSONDecodeError, KeyError, TypeError):
            raise DatasheetError(f"{report_path} has no faults check") from None
        patches = {fault["name"]: ROOT / fault["patch"] for fault in tomllib.loads(config.read_text()).get("fault", [])}
        if sorted(item.get("name", "") for item in items) != sorted(patches):
            raise DatasheetError(f"{report_path} and {config.name} name different faults")
        for item in items:
            match = CAUGHT.match(item.get("text", ""))
            if item.get("status") != "pass" or not match:
                caught = f"not caught ({item.get('status')}): {item.get('text', '')}"
            else:
                caught = f"{match.group(1)}, {match.group(2).split(';')[0].strip()}"
            lines.append(f"| {item['name']} | {patch_summary(patches[item['name']])} | {caught} |")
    return "\n".join(lines)


BLOCK = re.compile(r"(<!-- begin (\w+) [^\n]*-->\n)(.*?)(<!-- end \2 -->)", re.DOTALL)


def fill_blocks(text, tables):
    """Text with each marked block replaced by its table; every table must have a block."""
    filled = set()

    def replace(match):
        name = match.group(2)
        if name not in tables:
            raise DatasheetError(f"a block names the table {name}, which nothing fills")
        filled.add(name)
        return match.group(1) + tables[name] + "\n" + match.group(4)

    text = BLOCK.sub(replace, text)
    unused = sorted(set(tables) - filled)
    if unused:
        raise DatasheetError(f"no block for the tables {', '.join(unused)}")
    return text


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "fogwake")
    parser.add_argument("--core-run", type=Path, default=ROOT / "build" / "signoff" / "fogwake_core")
    parser.add_argument("--schematic", type=Path, default=ROOT / "build" / "datasheet" / "schematic")
    parser.add_argument("--envelope", type=Path, default=ROOT / "build" / "package-envelope")
    parser.add_argument("--lef", type=Path, default=lef_pins.LEF)
    parser.add_argument("--ratings", type=Path, default=ROOT / "build" / "ratings")
    parser.add_argument("--esd", type=Path, default=ROOT / "build" / "esd-budget")
    parser.add_argument("--iip3-corners", type=Path, default=ROOT / "build" / "iip3-corners")
    parser.add_argument("--lp-corners", type=Path, default=ROOT / "build" / "lp-corners")
    parser.add_argument("--run-name", default="the last `make signoff` of this checkout",
                        help="how the documents name the run, such as `bash .ci/run` on a fresh clone")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--readme", type=Path, default=ROOT / "README.md")
    options = parser.parse_args(arguments)
    spec_folder = options.run / "spec"
    try:
        values = read_rows(spec_folder / "values.csv")
        rows = specification_rows()
        own = {row["name"] for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
        for row in rows:
            row["own"] = row["name"] in own
        iip3 = bench_figures(spec_folder, "iip3", "tt")
        run = (f"Every figure here comes from {options.run_name}, on the extracted core with the schematic "
               "replica load, unless a table names another run.")
        model = corner_table(spec_folder, "model", [
            ("gain_model_db", "Gain, model (dB)", 4), ("gain_transistors_db", "Gain, transistors (dB)", 4),
            ("gain_error_db", "Largest difference in band (dB)", 3), ("nf_db", "NF, model (dB)", 3),
            ("nf_no_gate_noise_db", "NF, model without induced gate noise (dB)", 3),
            ("nf_transistors_db", "NF, transistors (dB)", 3)])
        tables = {
            "run": run,
            "rows": rows_table(rows, values),
            "schematic": schematic_table(spec_folder, options.schematic),
            "model": model,
            "wake_model": corner_table(spec_folder, "model", [
                ("wake_error_model_db", "Predicted (dB)", 3), ("wake_error_schematic_db", "Simulated, leaf schematics (dB)", 3)]),
            "package": corner_table(spec_folder, "sp_package", PACKAGE_COLUMNS),
            "package_lp": corner_table(spec_folder, "sp_package", PACKAGE_COLUMNS, low_power=True),
            "envelope": envelope_table(options.envelope),
            "esd": esd_table(options.esd),
            "s11_modes": s11_modes_table(rows, values),
            "lp_rows": lp_table(rows, values),
            "lp_corners": lp_corners_table(options.lp_corners),
            **ratings_tables(options.ratings),
            "wake": corner_table(spec_folder, "wake", [
                ("fc_rise_us", "fc rises (us)", 3), ("fc_fall_us", "fc falls (us)", 3), ("ready_us", "ready rises (us)", 3),
                ("wake_1db_us", "Within 1 dB from (us)", 3), ("gain_error_db", "Gain error at 2 us (dB)", 2)]),
            "current": current_table(spec_folder, values),
            "op": op_table(spec_folder),
            "iip3": iip3_table(iip3),
            "iip3_corners": iip3_corners_table(options.iip3_corners),
            "pins": lef_pins.markdown(lef_pins.pin_rows(options.lef)),
        }
        text = TEMPLATE.read_text()
        for key, table in tables.items():
            text = text.replace("{{" + key + "}}", table)
        leftover = re.findall(r"\{\{\w+\}\}", text)
        if leftover:
            raise DatasheetError(f"the template names {', '.join(leftover)}, which nothing fills")
        readme = fill_blocks(options.readme.read_text(), {
            "run": run,
            "results": summary_table(rows, values),
            "model": model,
            "stages": stage_table(spec_folder, options.schematic),
            "faults": faults_table([(options.run / "report.json", CONFIG),
                                    (options.core_run / "report.json", CORE_CONFIG)]),
        })
    except (DatasheetError, lef_pins.LefError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    header = ("<!-- Generated by scripts/datasheet.py from scripts/datasheet_template.md and the runs of "
              "make signoff and make datasheet; edit the template, not this file. -->\n\n")
    options.output.write_text(header + text)
    options.readme.write_text(readme)
    for path in (options.output, options.readme):
        print(f"datasheet: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
