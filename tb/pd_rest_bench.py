#!/usr/bin/env python3
import re
import sys

import decks
import netlist
import stress
from netlist import ROOT, BenchError
from wrdata import MeasureError

DECK = ROOT / "tb" / "pd_rest.sp"
STOP_S = 200e-9
EARLIER = (100e-9, 150e-9)
LAST = (150e-9, 200e-9)
DRIFT_V = 1e-3
FAILED_OP = "Transient op started"  # ngspice's fallback when the operating point fails


# PLAN

def plan(netlist_text, schematic=netlist.SCHEMATIC):
    """Gate pairs with a terminal on a node that the input drives while stage 1 is off, and the
    deck's name of every net they touch."""
    simulated, drawn = netlist.core_devices(netlist_text, schematic)
    devices, missing = netlist.devices_on(stress.INPUT_NODES, simulated, drawn)
    missing = [node for node in missing if node != "rf_in"]
    if missing:
        raise BenchError(f"no transistor of the core has a terminal on {', '.join(missing)}")
    pairs = [pair for pair in stress.device_pairs(devices) if pair.kind in stress.GATE_KINDS and stress.input_pair(pair)]
    nets = {net for _, _, terminals in simulated for net in terminals}
    probes = {"vdd": netlist.node_probe("vdd", nets)}
    for pair in pairs:
        for net in (pair.first, pair.second):
            probes[net] = netlist.node_probe(net, nets)
    return pairs, probes


def deck_text(probes):
    saves = " ".join(sorted({f"v({probe})" for probe in probes.values() if probe != "0"}))
    values = {"ROOT": str(ROOT), "STOP": f"{STOP_S:.9g}", "SAVES": saves}
    return re.sub(r"\$([A-Z]+)", lambda match: values[match.group(1)], DECK.read_text())


# FIGURES

def rests(pairs, waves):
    """Rest of each pair over the last window; fails where it moved from the window before."""
    found = {}
    for pair in pairs:
        earlier = stress.rest_voltage(pair, waves, EARLIER)
        last = stress.rest_voltage(pair, waves, LAST)
        if abs(last - earlier) > DRIFT_V:
            raise MeasureError(f"{stress.label(pair)} is not at rest: {earlier:.4g} V then {last:.4g} V")
        found[pair] = last
    return found


def largest(rest_by_pair):
    """The pair with the largest resting magnitude, the first listed on a tie."""
    if not rest_by_pair:
        raise MeasureError("no pair to judge")
    worst = None
    for pair, volts in rest_by_pair.items():
        if worst is None or abs(volts) > abs(rest_by_pair[worst]):
            worst = pair
    return worst


def figures(rest_by_pair, supply):
    if not supply > 0:
        raise MeasureError(f"the supply reads {supply} V")
    worst = largest(rest_by_pair)
    volts = abs(rest_by_pair[worst])
    return worst, {"gate_rest_v": volts, "gate_rest_fraction": volts / supply}


def main():
    try:
        folder = decks.signoff_folder()
        pairs, probes = plan((folder / "cells.spice").read_text())
        (folder / "pd_rest.sp").write_text(deck_text(probes))
        decks.run_deck(folder, "pd_rest")
        if FAILED_OP in (folder / "pd_rest.log").read_text():
            raise BenchError("the operating point in power-down failed, and ngspice went on from a transient one")
        waves = stress.read_waves(folder / "pd_rest.txt", probes)
        supply = stress.net_rest(waves, "vdd", LAST)
        worst, results = figures(rests(pairs, waves), supply)
    except (BenchError, MeasureError, decks.DeckError, OSError) as error:
        print(f"pd_rest: {error}", file=sys.stderr)
        return 1
    print(f"largest: {stress.label(worst)}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
