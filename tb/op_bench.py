#!/usr/bin/env python3
import math
import sys

import decks
from netlist import NMOS, ROOT, BenchError, flatten, node_probe, read_subckts, same_net

DECK = ROOT / "tb" / "op.sp"

# BRANCHES
# Each is the set of fingers with this gate between these two nets, the first being the drain
BRANCHES = {
    "m1": ("g1", "xinput.x1", "rf_src"),
    "m2": ("vbc", "out1", "xinput.x1"),
    "m3": ("g2", "out2", "xgain.s3"),
    "m4": ("gf", "vdd_rf", "rf_out"),
    "m5": ("vbn", "rf_out", "vss"),
}
NODES = ["xbias.vb1", "vbc", "xbias.vb2", "xbias.vbf", "vbn", "out1", "out2", "rf_out", "vdd_rf"]
PARAMETERS = ("id", "vds", "vdsat")


# BRANCHES OF THE NETLIST

def branch_fingers(devices, gate, drain, source):
    """(path, sign) of each finger; sign is -1 where the netlist names the source end first."""
    fingers = []
    for path, cell, nets in devices:
        if cell != NMOS or len(nets) != 4 or not same_net(nets[1], gate):
            continue
        if same_net(nets[0], drain) and same_net(nets[2], source):
            fingers.append((path, 1))
        elif same_net(nets[0], source) and same_net(nets[2], drain):
            fingers.append((path, -1))
    if not fingers:
        raise BenchError(f"no transistor with its gate on {gate} between {drain} and {source}")
    return fingers


def plan(netlist_text):
    devices = flatten(read_subckts(netlist_text))
    branches = {name: branch_fingers(devices, *nets) for name, nets in BRANCHES.items()}
    nets = {net for _, _, terminals in devices for net in terminals}
    probes = {node: node_probe(node, nets) for node in NODES}
    return branches, probes


# RESULTS

def parse_log(text):
    supply, nodes, devices = None, {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("supply", "node", "device"):
            continue
        expected = {"supply": 3, "node": 3, "device": 4}[words[0]]
        if len(words) != expected:
            raise BenchError(f"garbled line: {line}")
        try:
            value = float(words[-1])
        except ValueError:
            raise BenchError(f"garbled line: {line}") from None
        if not math.isfinite(value):
            raise BenchError(f"value not finite: {line}")
        if words[0] == "supply":
            supply = value
        elif words[0] == "node":
            nodes[words[1]] = value
        else:
            devices[words[1], words[2]] = value
    if supply is None:
        raise BenchError("the run printed no supply current")
    return supply, nodes, devices


def figures(branches, probes, supply, nodes, devices):
    def value(path, parameter):
        key = (f"xdut.{path}", parameter)
        if key not in devices:
            raise BenchError(f"the run printed no {parameter} of xdut.{path}")
        return devices[key]

    results = {}
    currents = {}
    for name, fingers in branches.items():
        # BSIM4 gives id in the direction it conducts, so a finger written source first reads positive too
        currents[name] = sum(abs(value(path, "id")) for path, _ in fingers)
        headroom = min(sign * value(path, "vds") - value(path, "vdsat") for path, sign in fingers)
        results[f"i_{name}_ma"] = currents[name] * 1e3
        results[f"{name}_headroom_mv"] = headroom * 1e3
    # Every load on vdd_rf carries one of M2, M3 or M4, so the rest of the supply is the bias's
    results["i_bias_ma"] = (supply - currents["m2"] - currents["m3"] - currents["m4"]) * 1e3
    results["idd_ma"] = supply * 1e3
    results["stack_headroom_mv"] = min(results["m1_headroom_mv"], results["m2_headroom_mv"])
    for node, probe in probes.items():
        if probe.lower() not in nodes:
            raise BenchError(f"the run printed no v({probe})")
        results[f"v_{node.rsplit('.', 1)[-1]}"] = nodes[probe.lower()]
    return results


def run(folder, netlist_text):
    branches, probes = plan(netlist_text)
    paths = sorted({path for fingers in branches.values() for path, _ in fingers})
    deck = DECK.read_text().replace("$ROOT", str(ROOT))
    deck = deck.replace("$NODES", " ".join(probes.values()))
    deck = deck.replace("$DEVICES", " ".join(f"xdut.{path}" for path in paths))
    (folder / "op.sp").write_text(deck)
    return figures(branches, probes, *parse_log(decks.run_deck(folder, "op")))


def main():
    try:
        folder = decks.signoff_folder()
        results = run(folder, (folder / "cells.spice").read_text())
    except (BenchError, decks.DeckError, OSError) as error:
        print(f"op: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
