import math
from collections import namedtuple

import numpy as np

from wrdata import MeasureError, read_table

LIMIT_V = 1.98  # the specification's top supply, the most it puts across a 1.8 V device
RF_NODES = ("rf_in", "g1", "rf_src", "xinput.x1", "out1", "g2", "out2", "gf", "rf_out")
INPUT_NODES = ("rf_in", "g1", "rf_src", "xinput.x1")  # what the input drives while stage 1 is off
FORWARD_NODES = ("g1", "g2")
# The specification's power-down grounds the cascode gate while R1 holds out1 at vdd_rf, so the
# cascode's drain-source rests at the supply less x1's leakage level although x1 is an input node
BY_POWER_DOWN = (("out1", "xinput.x1"),)
AT_SUPPLY_V = 0.1  # a pair resting this close to the supply rests at it

# PAIRS
# The first four are held to the limit; the junctions are printed with the diffusion first
KINDS = (
    ("gate-drain", "gate", "drain", True),
    ("gate-source", "gate", "source", True),
    ("gate-body", "gate", "body", True),
    ("drain-source", "drain", "source", True),
    ("drain-body", "drain", "body", False),
    ("source-body", "source", "body", False),
)
GATE_KINDS = ("gate-drain", "gate-source", "gate-body")

# forward is the sign that turns first - second into the junction's forward voltage, 0 where not asked
Pair = namedtuple("Pair", "device kind first second held forward")


def same(net, node):
    return net.replace(".", "_") == node.replace(".", "_")


def on(net, nodes):
    return any(same(net, node) for node in nodes)


def device_pairs(devices, pmos="sky130_fd_pr__pfet_01v8"):
    pairs = []
    for device in devices:
        terminals = device._asdict()
        for kind, first, second, held in KINDS:
            forward = 0
            if not held and on(terminals[first], FORWARD_NODES):
                forward = 1 if device.cell == pmos else -1
            pairs.append(Pair(device.name, kind, terminals[first], terminals[second], held, forward))
    return pairs


def input_pair(pair):
    return on(pair.first, INPUT_NODES) or on(pair.second, INPUT_NODES)


def by_power_down(pair):
    return any((same(pair.first, first) and same(pair.second, second)) or
               (same(pair.first, second) and same(pair.second, first)) for first, second in BY_POWER_DOWN)


def label(pair):
    return f"{pair.device} {pair.kind} ({pair.first} to {pair.second})"


# STAIRCASE
# Each level is held long enough for g1's and gf's offsets to settle after the junctions on them
# start to conduct; the last two windows of a level must agree
LEVELS_DBM = tuple(range(-30, 12, 2))
REST_S = 20e-9
RAMP_S = 2e-9
HOLD_S = 150e-9
WINDOW_S = 20e-9
SOURCE_OHM = 50
SETTLED_FRACTION = 0.01
SETTLED_FLOOR_V = 5e-3


def open_amplitude(dbm):
    """Open-circuit peak voltage of a 50 ohm source with this available power."""
    return math.sqrt(8 * SOURCE_OHM * 10 ** ((dbm - 30) / 10))


def envelope(levels=LEVELS_DBM, rest=REST_S, hold=HOLD_S, ramp=RAMP_S):
    points = [(0.0, 0.0), (rest, 0.0)]
    for index, dbm in enumerate(levels):
        start = rest + index * hold
        points += [(start + ramp, open_amplitude(dbm)), (start + hold, open_amplitude(dbm))]
    return points


def stop_time(levels=LEVELS_DBM, rest=REST_S, hold=HOLD_S):
    return rest + len(levels) * hold


def level_windows(levels=LEVELS_DBM, rest=REST_S, hold=HOLD_S, window=WINDOW_S):
    """(earlier, last) window of each level, each as (start, end)."""
    spans = []
    for index in range(len(levels)):
        end = rest + (index + 1) * hold
        spans.append(((end - 2 * window, end - window), (end - window, end)))
    return spans


# MEASUREMENT

def read_waves(path, probes):
    """Voltages by net from a wrdata table; probes maps each net to its name in the deck, 0 for ground."""
    columns = sorted({f"v({probe})".lower() for probe in probes.values() if probe != "0"})
    table = read_table(path, ["time", *columns])
    time = table["time"]
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has no time running forward")
    waves = {"time": time}
    for net, probe in probes.items():
        waves[net] = np.zeros_like(time) if probe == "0" else table[f"v({probe})".lower()]
    return waves


def select(time, span):
    inside = (time > span[0]) & (time <= span[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"the run holds under three points from {span[0] * 1e9:.4g} to {span[1] * 1e9:.4g} ns")
    return inside


def pair_voltage(pair, waves):
    for net in (pair.first, pair.second):
        if net not in waves:
            raise MeasureError(f"the run has no voltage of {net}")
    return waves[pair.first] - waves[pair.second]


def net_rest(waves, net, span):
    if net not in waves:
        raise MeasureError(f"the run has no voltage of {net}")
    return float(np.mean(waves[net][select(waves["time"], span)]))


def rest_voltage(pair, waves, span):
    return float(np.mean(pair_voltage(pair, waves)[select(waves["time"], span)]))


def measure(pairs, waves, rest_span, spans):
    """Per pair: rest (signed, V), peaks and earlier peaks (largest magnitude, V) and the largest
    forward voltage of each level, the last only where the pair asks for it."""
    time = waves["time"]
    rest_mask = select(time, rest_span)
    masks = [(select(time, earlier), select(time, last)) for earlier, last in spans]
    results = {}
    for pair in pairs:
        voltage = pair_voltage(pair, waves)
        results[pair] = {
            "rest": float(np.mean(voltage[rest_mask])),
            "peaks": [float(np.max(np.abs(voltage[last]))) for _, last in masks],
            "earlier": [float(np.max(np.abs(voltage[earlier]))) for earlier, _ in masks],
            "forward": [float(np.max(pair.forward * voltage[last])) for _, last in masks] if pair.forward else None,
        }
    return results


def unsettled(results, pairs, levels=LEVELS_DBM):
    """(level, pair, earlier peak, last peak) wherever the last two windows of a level disagree."""
    found = []
    for pair in pairs:
        result = results[pair]
        for dbm, earlier, last in zip(levels, result["earlier"], result["peaks"]):
            if abs(last - earlier) > max(SETTLED_FRACTION * last, SETTLED_FLOOR_V):
                found.append((dbm, pair, earlier, last))
    return found


# RATING

def crossing(levels, peaks, limit=LIMIT_V):
    """(dbm, bound) at which the peaks first reach the limit. bound is "" for a level interpolated
    between the two that straddle it, "at_or_below" when the lowest level already reaches it, and
    "above" when no level does (dbm is then the top level)."""
    if len(levels) != len(peaks) or not levels:
        raise MeasureError(f"{len(peaks)} peaks for {len(levels)} levels")
    for index, peak in enumerate(peaks):
        if peak >= limit:
            if index == 0:
                return levels[0], "at_or_below"
            below, above = peaks[index - 1], peak
            share = (limit - below) / (above - below)
            return levels[index - 1] + share * (levels[index] - levels[index - 1]), ""
    return levels[-1], "above"


def rating(results, counted, levels=LEVELS_DBM, limit=LIMIT_V):
    """(dbm, bound, pair) of the counted pair whose peak reaches the limit at the lowest input,
    the first listed on a tie; pair is None when none does."""
    if not counted:
        raise MeasureError("no pair is counted")
    best = None
    for pair in counted:
        dbm, bound = crossing(levels, results[pair]["peaks"], limit)
        if bound == "above":
            continue
        if best is None or dbm < best[0]:
            best = (dbm, bound, pair)
    return best if best else (levels[-1], "above", None)


def peak_at(levels, peaks, dbm):
    return float(np.interp(dbm, levels, peaks))


def at_supply(results, pairs, supply):
    """Held pairs that rest within AT_SUPPLY_V of the supply."""
    return [pair for pair in pairs if pair.held and abs(results[pair]["rest"]) >= supply - AT_SUPPLY_V]


def upper_level(levels, dbm, bound):
    """Index of the highest level that a rating at dbm rests on."""
    if bound == "above":
        return len(levels) - 1
    return min(index for index, level in enumerate(levels) if level >= dbm)
