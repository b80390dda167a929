#!/usr/bin/env python3
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from wrdata import MeasureError, read_table, report

LOWER_TONE_HZ = 920e6
UPPER_TONE_HZ = 922e6
LOWER_IM3_HZ = 2 * LOWER_TONE_HZ - UPPER_TONE_HZ  # 918 MHz
UPPER_IM3_HZ = 2 * UPPER_TONE_HZ - LOWER_TONE_HZ  # 924 MHz
WINDOW = 1 / (UPPER_TONE_HZ - LOWER_TONE_HZ)  # 500 ns holds whole periods of every tone and product
SAMPLES = 32768
LONGEST_STEP = 1 / UPPER_IM3_HZ / 25
SOURCE_OHMS = 50

# Uneven steps, as the truncation-error control leaves them under a reltol of 1e-5, lift the
# IM3 floor to about -80 dBc, so most steps in a window must sit at the longest one
UNIFORM_SHARE = 0.9
UNIFORM_TOLERANCE = 0.01

# The earlier window ends 250 ns before the data do; IM3 that moves between the windows
# means the start-up has not died away
SETTLE_SHIFT = 250e-9
SETTLE_DB = 0.5

LEAST_LEVEL_STEP_DB = 5
TONE_BALANCE_DB = 0.1
SLOPE_RANGE = (2.7, 3.3)
P1DB_UNDER_IIP3_DB = 9.6
LEAST_MARGIN_DB = 10

DATA_FILE = "iip3.txt"
COPIES = {
    "lower": {"source": "v(src_l)", "output": "v(rfl_out)"},
    "upper": {"source": "v(src_h)", "output": "v(rfh_out)"},
}

# Stage outputs of the lower copy in signal order. rf_out is the whole amplifier's output, so its
# intercept is the total.
NODES = {
    "out1": "v(xlow.out1)",
    "out2": "v(xlow.out2)",
    "rf_out": COPIES["lower"]["output"],
}
SIDES = {
    "lower": {"im3": LOWER_IM3_HZ, "tone": LOWER_TONE_HZ},
    "upper": {"im3": UPPER_IM3_HZ, "tone": UPPER_TONE_HZ},
}

FIGURES = ["iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm", *(f"iip3_{node}_dbm" for node in NODES),
           "im3_slope", "fund_slope", "gain_db", "p1db_margin_db"]


def read_waves(path):
    names = [name for copy in COPIES.values() for name in copy.values()]
    names += [name for name in NODES.values() if name not in names]
    table = read_table(path, ["time", *names])
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    # Keep the last of any repeated time point, as ngspice can write one at a breakpoint
    keep = np.append(np.diff(time) > 0, True)
    return {name: values[keep] for name, values in table.items()}


def amplitudes(time, wave, start, frequencies):
    """Fourier amplitudes over the window that begins at start, on a uniform grid."""
    stop = start + WINDOW
    if time[0] > start or time[-1] < stop - 1e-15:
        raise MeasureError(f"the data ({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us) do not hold "
                           f"the window from {start * 1e6:.4g} us")
    inside = np.flatnonzero((time >= start) & (time <= stop))
    if inside.size < 2:
        raise MeasureError(f"the window from {start * 1e6:.4g} us holds no time steps")
    first, last = max(inside[0] - 2, 0), min(inside[-1] + 2, time.size - 1)
    steps = np.diff(time[inside[0]:inside[-1] + 1])
    if steps.max() > LONGEST_STEP:
        raise MeasureError(f"a time step of {steps.max() * 1e12:.1f} ps is longer than a 25th of the "
                           f"{UPPER_IM3_HZ / 1e6:.0f} MHz period")
    uniform = np.mean(steps >= steps.max() * (1 - UNIFORM_TOLERANCE))
    if uniform < UNIFORM_SHARE:
        raise MeasureError(f"only {uniform:.0%} of the time steps from {start * 1e6:.4g} us sit at the "
                           f"longest, {steps.max() * 1e12:.1f} ps")

    spline = CubicSpline(time[first:last + 1], wave[first:last + 1])
    grid = start + np.arange(SAMPLES) * (WINDOW / SAMPLES)
    samples = spline(grid)
    return {frequency: 2 * abs(np.dot(samples, np.exp(-2j * np.pi * frequency * (grid - start)))) / SAMPLES
            for frequency in frequencies}


def db(amplitude):
    if amplitude <= 0:
        raise MeasureError("a tone or product has zero amplitude")
    return 20 * np.log10(amplitude)


def spectrum(waves, copy, start, probe=None):
    """Available power per tone, and the tones and products at the output or at the probe given, for one copy."""
    time = waves["time"]
    tones = [LOWER_TONE_HZ, UPPER_TONE_HZ]
    source = amplitudes(time, waves[COPIES[copy]["source"]], start, tones)
    output = amplitudes(time, waves[probe or COPIES[copy]["output"]], start, [LOWER_IM3_HZ, *tones, UPPER_IM3_HZ])
    power = {tone: db(source[tone]) - 10 * np.log10(8 * SOURCE_OHMS * 1e-3) for tone in tones}
    imbalance = abs(power[LOWER_TONE_HZ] - power[UPPER_TONE_HZ])
    if imbalance > TONE_BALANCE_DB:
        raise MeasureError(f"the tones on {COPIES[copy]['source']} differ by {imbalance:.3g} dB")
    return {
        "level_dbm": (power[LOWER_TONE_HZ] + power[UPPER_TONE_HZ]) / 2,
        "source": (source[LOWER_TONE_HZ] + source[UPPER_TONE_HZ]) / 2,
        "output": output,
        "db": {frequency: db(amplitude) for frequency, amplitude in output.items()},
    }


def intercepts(measured):
    """Input intercept from each IM3 side, P_in + (P_fund - P_im3) / 2 at the node measured."""
    return {side: measured["level_dbm"] + (measured["db"][bins["tone"]] - measured["db"][bins["im3"]]) / 2
            for side, bins in SIDES.items()}


def figures(waves):
    final = waves["time"][-1] - WINDOW
    lower = spectrum(waves, "lower", final)
    upper = spectrum(waves, "upper", final)
    step = upper["level_dbm"] - lower["level_dbm"]
    if step < LEAST_LEVEL_STEP_DB:
        raise MeasureError(f"the upper copy ({upper['level_dbm']:.2f} dBm) is not {LEAST_LEVEL_STEP_DB} dB "
                           f"above the lower ({lower['level_dbm']:.2f} dBm)")

    stages = {node: spectrum(waves, "lower", final, probe) for node, probe in NODES.items()}

    # SETTLING
    checks = [("the lower copy", "lower", None, lower), ("the upper copy", "upper", None, upper)]
    checks += [(node, "lower", probe, stages[node]) for node, probe in NODES.items() if probe != COPIES["lower"]["output"]]
    for name, copy, probe, settled in checks:
        early = spectrum(waves, copy, final - SETTLE_SHIFT, probe)
        for frequency in (LOWER_IM3_HZ, UPPER_IM3_HZ):
            moved = abs(early["db"][frequency] - settled["db"][frequency])
            if moved > SETTLE_DB:
                raise MeasureError(f"IM3 at {frequency / 1e6:.0f} MHz of {name} moves {moved:.2f} dB "
                                   f"in the last {SETTLE_SHIFT * 1e9:.0f} ns")

    # INTERCEPT FROM THE LOWER LEVEL
    intercept = intercepts(lower)
    worse = min(intercept, key=intercept.get)
    bins = SIDES[worse]
    by_stage = {node: min(intercepts(stage).values()) for node, stage in stages.items()}

    # SLOPES AND GAIN
    im3_slope = (upper["db"][bins["im3"]] - lower["db"][bins["im3"]]) / step
    fund_slope = (upper["db"][bins["tone"]] - lower["db"][bins["tone"]]) / step
    fundamental = (lower["output"][LOWER_TONE_HZ] + lower["output"][UPPER_TONE_HZ]) / 2
    gain = 20 * np.log10(fundamental / (lower["source"] / 2))

    return {
        "iip3_dbm": intercept[worse],
        "iip3_lower_dbm": intercept["lower"],
        "iip3_upper_dbm": intercept["upper"],
        **{f"iip3_{node}_dbm": value for node, value in by_stage.items()},
        "im3_slope": im3_slope,
        "fund_slope": fund_slope,
        "gain_db": gain,
        "p1db_margin_db": intercept[worse] - P1DB_UNDER_IIP3_DB - upper["level_dbm"],
        "levels_dbm": (lower["level_dbm"], upper["level_dbm"]),
    }


def judged(results):
    """The figures to print, once the slope and compression margin show that neither level is compressed."""
    faults = []
    if not SLOPE_RANGE[0] <= results["im3_slope"] <= SLOPE_RANGE[1]:
        faults.append(f"IM3 slope {results['im3_slope']:.3f} dB/dB lies outside {SLOPE_RANGE[0]} to {SLOPE_RANGE[1]}")
    if results["p1db_margin_db"] < LEAST_MARGIN_DB:
        faults.append(f"the upper level sits {results['p1db_margin_db']:.2f} dB under P1dB, not {LEAST_MARGIN_DB}")

    # An earlier stage that compresses, or a probe on a dead net, shows as an intercept too low at its node
    lower, upper = results["levels_dbm"]
    for node, probe in NODES.items():
        margin = results[f"iip3_{node}_dbm"] - P1DB_UNDER_IIP3_DB - upper
        if margin < LEAST_MARGIN_DB and probe != COPIES["lower"]["output"]:
            faults.append(f"the upper level sits {margin:.2f} dB under P1dB at {node}, not {LEAST_MARGIN_DB}")

    if faults:
        print(f"iip3_post: levels {lower:.2f} and {upper:.2f} dBm per tone", file=sys.stderr)
        for name in FIGURES:
            print(f"iip3_post: {name} {results[name]:.6g}", file=sys.stderr)
        raise MeasureError("; ".join(faults))
    return {name: results[name] for name in FIGURES}


def main(arguments):
    return report("iip3_post", arguments, lambda folder: judged(figures(read_waves(folder / DATA_FILE))))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
