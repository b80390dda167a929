#!/usr/bin/env python3
import csv
import os
import re
import sys

import decks
import netlist
import stress
from netlist import ROOT, BenchError
from wrdata import MeasureError

DECK = ROOT / "tb" / "overload.sp"
STATES = {"active": ("{vdd_dig}", "0"), "active_lp": ("{vdd_dig}", "{vdd_dig}"), "pd": ("0", "0")}  # en and lp
SUMMARY = "overload_ratings.csv"
NEAR_LIMIT = 0.9  # share of the limit above which a pair that is still moving could cross it
SUMMARY_COLUMNS = ["state", "corner", "vdd", "temp_c", "rating_dbm", "bound", "pair", "at_supply",
                   "cascode_dbm", "cascode_bound", "cascode_peak_v"]


# PLAN

def plan(netlist_text, schematic=netlist.SCHEMATIC):
    """Devices with a terminal on an RF node, and the deck's name of every net they touch."""
    simulated, drawn = netlist.core_devices(netlist_text, schematic)
    devices, missing = netlist.devices_on(stress.RF_NODES, simulated, drawn)
    # rf_in carries only Cdc's bottom plates
    missing = [node for node in missing if node != "rf_in"]
    if missing:
        raise BenchError(f"no transistor of the core has a terminal on {', '.join(missing)}")
    nets = {net for _, _, terminals in simulated for net in terminals}
    probes = {"vdd": netlist.node_probe("vdd", nets)}
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.body):
            probes[net] = netlist.node_probe(net, nets)
    return devices, probes


def deck_text(state, probes):
    saves = " ".join(sorted({f"v({probe})" for probe in probes.values() if probe != "0"}))
    points = " ".join(f"{time:.9g} {volts:.9g}" for time, volts in stress.envelope())
    enable, low_power = STATES[state]
    values = {"ROOT": str(ROOT), "EN": enable, "LP": low_power, "ENVELOPE": points, "STOP": f"{stress.stop_time():.9g}",
              "SAVES": saves, "TABLE": f"overload_{state}.txt"}
    return re.sub(r"\$([A-Z]+)", lambda match: values[match.group(1)], DECK.read_text())


# FIGURES

def counted_pairs(state, pairs):
    """Pairs that set the rating: every held pair when active in either mode, and in power-down those
    on a node that the input drives while stage 1 is off, less the cascode's drain-source, which rests
    at the supply by the specification's power-down."""
    if state not in STATES:
        raise MeasureError(f"no state {state}")
    held = [pair for pair in pairs if pair.held]
    if state != "pd":
        return held
    return [pair for pair in held if stress.input_pair(pair) and not stress.by_power_down(pair)]


def summarize(state, pairs, results, supply, levels=stress.LEVELS_DBM):
    counted = counted_pairs(state, pairs)
    dbm, bound, pair = stress.rating(results, counted, levels)
    beside, cascode = [], None
    if state == "pd":
        others = [other for other in pairs if other.held and other not in counted]
        resting = stress.at_supply(results, others, supply)
        resting += [other for other in others if stress.by_power_down(other) and other not in resting]
        beside = [(other, results[other]["rest"], stress.peak_at(levels, results[other]["peaks"], dbm))
                  for other in resting]
        # The cascode's own crossing and its largest peak over the whole staircase
        found = [other for other in others if stress.by_power_down(other)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} cascode drain-source pairs in power-down, one expected")
        peaks = results[found[0]]["peaks"]
        cascode = (*stress.crossing(levels, peaks), max(peaks))
    # A level that has not settled voids the rating where it could move it: the setting pair at the
    # levels that straddle it, or any counted pair near the limit at or below them
    top = stress.upper_level(levels, dbm, bound)
    voiding, noted = [], []
    for entry in stress.unsettled(results, counted, levels):
        level, late, _, last = entry
        at_or_below = levels.index(level) <= top
        near = last >= NEAR_LIMIT * stress.LIMIT_V
        straddling = late == pair and levels.index(level) >= top - 1
        (voiding if at_or_below and (near or straddling) else noted).append(entry)
    return {"dbm": dbm, "bound": bound, "pair": pair, "beside": beside, "cascode": cascode,
            "unsettled": voiding, "noted": noted}


def figure_lines(state, summary):
    name = {"": "rating_dbm", "above": "rating_above_dbm", "at_or_below": "rating_at_or_below_dbm"}
    lines = [f"{state}_{name[summary['bound']]} = {summary['dbm']:.4g}"]
    if summary["bound"] == "above":
        lines.append(f"{state}: no counted pair reaches {stress.LIMIT_V} V by the top level, {summary['dbm']} dBm")
    else:
        where = "at or below the lowest level" if summary["bound"] == "at_or_below" else "at"
        lines.append(f"{state}: {stress.label(summary['pair'])} reaches {stress.LIMIT_V} V {where} "
                     f"{summary['dbm']:.4g} dBm")
    if summary.get("cascode"):
        dbm, bound, peak = summary["cascode"]
        shown = {"": "at", "above": "above", "at_or_below": "at or below"}[bound]
        lines.append(f"{state}_cascode_dbm = {dbm:.4g}")
        lines.append(f"{state}_cascode_peak_v = {peak:.4g}")
        lines.append(f"{state}: the cascode's drain-source reaches {stress.LIMIT_V} V {shown} {dbm:.4g} dBm "
                     f"and peaks at {peak:.4g} V up to the top level")
    for pair, rest, peak in summary["beside"]:
        lines.append(f"{state}: at the supply by power-down, {stress.label(pair)} rests at {rest:.4g} V "
                     f"and reaches {peak:.4g} V in magnitude")
    for dbm, pair, earlier, last in summary["unsettled"] + summary["noted"]:
        lines.append(f"{state}: not settled at {dbm} dBm, {stress.label(pair)} peaks at {earlier:.4g} V "
                     f"then {last:.4g} V")
    return lines


def write_table(path, pairs, results, levels=stress.LEVELS_DBM, counted=()):
    """Each pair's rest and its peak at every level, and the forward bias of the junctions on g1 and g2."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "pair", "first", "second", "counted", "rest_v", *levels])
        for pair in pairs:
            result = results[pair]
            writer.writerow([pair.device, pair.kind, pair.first, pair.second, int(pair in counted),
                             f"{result['rest']:.5g}", *(f"{peak:.5g}" for peak in result["peaks"])])
            if pair.forward:
                writer.writerow([pair.device, f"{pair.kind} forward", pair.first, pair.second, 0,
                                 f"{pair.forward * result['rest']:.5g}",
                                 *(f"{volts:.5g}" for volts in result["forward"])])


def summary_row(state, summary, corner, vdd, temp):
    beside = "; ".join(f"{stress.label(pair)} rest {rest:.4g} V peak {peak:.4g} V"
                       for pair, rest, peak in summary["beside"])
    cascode = summary.get("cascode")
    return {"state": state, "corner": corner, "vdd": vdd, "temp_c": temp, "rating_dbm": f"{summary['dbm']:.4g}",
            "bound": summary["bound"], "pair": stress.label(summary["pair"]) if summary["pair"] else "",
            "at_supply": beside, "cascode_dbm": f"{cascode[0]:.4g}" if cascode else "",
            "cascode_bound": cascode[1] if cascode else "", "cascode_peak_v": f"{cascode[2]:.4g}" if cascode else ""}


# RUN

def run_state(folder, state, devices, probes):
    name = f"overload_{state}"
    (folder / f"{name}.sp").write_text(deck_text(state, probes))
    decks.run_deck(folder, name)
    waves = stress.read_waves(folder / f"{name}.txt", probes)
    pairs = stress.device_pairs(devices)
    results = stress.measure(pairs, waves, (stress.REST_S / 2, stress.REST_S), stress.level_windows())
    supply = stress.net_rest(waves, "vdd", (stress.REST_S / 2, stress.REST_S))
    summary = summarize(state, pairs, results, supply)
    write_table(folder / f"{name}.csv", pairs, results, counted=counted_pairs(state, pairs))
    return summary


def main():
    try:
        corner = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("corner", "vdd", "temp")}
        if None in corner.values():
            raise BenchError("SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP must be set; run it as a signoff command bench")
        folder = decks.signoff_folder()
        # Each state sets its own lp level, so a run asked for in one mode would measure both
        if decks.low_power():
            raise BenchError("the bench sets lp in each state itself; run it without low_power")
        devices, probes = plan((folder / "cells.spice").read_text())
        print(f"devices: {' '.join(device.name for device in devices)}")
        rows, late = [], []
        for state in STATES:
            summary = run_state(folder, state, devices, probes)
            for line in figure_lines(state, summary):
                print(line)
            if summary["unsettled"]:
                late.append(state)
            rows.append(summary_row(state, summary, corner["corner"], corner["vdd"], corner["temp"]))
        if late:
            raise MeasureError(f"a level that the rating rests on has not settled ({', '.join(late)})")
        with open(folder / SUMMARY, "w", newline="") as handle:
            writer = csv.DictWriter(handle, SUMMARY_COLUMNS)
            writer.writeheader()
            writer.writerows(rows)
    except (BenchError, MeasureError, decks.DeckError, OSError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
