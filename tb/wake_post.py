#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from wrdata import MeasureError, read_table, report

TONE_HZ = 921e6
PERIOD = 1 / TONE_HZ
WINDOW = 100e-9
PERIODS = int(WINDOW * TONE_HZ)  # 92 whole periods in each window
SAMPLES_PER_PERIOD = 64
LONGEST_STEP = PERIOD / 25  # 43.4 ps, and the deck holds 43 ps

# RUNS
# The waking copy and the running copy that gives the steady gain are two runs, each with its file
WAKING_RUN = "wake"
STEADY_RUN = "wake_steady"
WAKING_COLUMNS = {
    "en": "v(en)",
    "fc": "v(fc)",
    "ready": "v(ready)",
    "tone_wake": "v(tone_w)",
    "out_wake": "v(rfw_out)",
    "g1": "v(xwake.g1)",
    "vb1": "v(xwake.xbias.vb1)",
    "gf": "v(xwake.gf)",
    "vbf": "v(xwake.xbias.vbf)",
}
STEADY_COLUMNS = {
    "tone_steady": "v(tone_s)",
    "out_steady": "v(rfs_out)",
}
PROBES = {**WAKING_COLUMNS, **STEADY_COLUMNS}

# WINDOWS
# The waking copy's window starts 1.9 us after enable. The running copy starts from its
# operating point, and its input network has rung out within 10 ns of the tone's start.
GAIN_WINDOW = 1.9e-6
STEADY_WINDOWS = (0.1e-6, 0.2e-6)  # start of the drift window and of the steady-gain window
RESIDUE_PERIODS = 8  # g1 and gf carry the tone, so their offsets are means over whole periods

# WAKE-UP ENVELOPE
# wake_1db_us is the end of a window, so it is known to one window length, 16 periods (17.4 ns)
ENVELOPE_PERIODS = 16
ENVELOPE_STEP_PERIODS = 4
SETTLED_DB = 1.0


def read_waves(path, columns):
    table = read_table(path, ["time", *columns.values()])
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    # Keep the last of any repeated time point, as ngspice can write one at a breakpoint
    keep = np.append(np.diff(time) > 0, True)
    waves = {"time": time[keep]}
    for key, name in columns.items():
        waves[key] = table[name][keep]
    return waves


def read_pair(folder, waking=WAKING_RUN, steady=STEADY_RUN, columns=WAKING_COLUMNS):
    """Waves of a waking run and of its steady run, from NAME.txt in the run folder."""
    folder = Path(folder)
    return (read_waves(folder / f"{waking}.txt", columns),
            read_waves(folder / f"{steady}.txt", STEADY_COLUMNS))


def crossing(time, wave, threshold, after, rising):
    """Time of the first crossing of threshold after the given time, linearly interpolated."""
    above = wave >= threshold
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} edge through {threshold:.3g} V after {after * 1e6:.4g} us")
    first = edges[0]
    t0, t1 = time[first], time[first + 1]
    v0, v1 = wave[first], wave[first + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def tone_amplitude(time, wave, start):
    """Amplitude at 921 MHz over the whole periods that begin at start, on a uniform grid."""
    stop = start + PERIODS * PERIOD
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the data ({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us) do not hold "
                           f"{PERIODS} periods from {start * 1e6:.4g} us")
    inside = np.flatnonzero((time >= start) & (time <= stop))
    first, last = max(inside[0] - 2, 0), min(inside[-1] + 2, time.size - 1)
    steps = np.diff(time[first:last + 1])
    if steps.max() > LONGEST_STEP:
        raise MeasureError(f"a time step of {steps.max() * 1e12:.0f} ps near {start * 1e6:.4g} us "
                           f"is too coarse for a {TONE_HZ / 1e6:.0f} MHz tone")

    spline = CubicSpline(time[first:last + 1], wave[first:last + 1])
    count = PERIODS * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) * (PERIOD / SAMPLES_PER_PERIOD)
    phase = np.exp(-2j * np.pi * TONE_HZ * (grid - start))
    return 2 * abs(np.dot(spline(grid), phase)) / count


def residue_mv(time, wave, when):
    """Mean of wave over the whole tone periods that end at when, in mV."""
    start = when - RESIDUE_PERIODS * PERIOD
    if start < time[0] or when > time[-1]:
        raise MeasureError(f"the data do not hold {RESIDUE_PERIODS} periods before {when * 1e6:.4g} us")
    count = RESIDUE_PERIODS * SAMPLES_PER_PERIOD
    grid = start + (np.arange(count) + 0.5) * (PERIOD / SAMPLES_PER_PERIOD)
    return 1e3 * float(np.mean(np.interp(grid, time, wave)))


def gain_db(waves, output, tone, start):
    source = tone_amplitude(waves["time"], waves[tone], start)
    if source <= 0:
        raise MeasureError(f"no tone on {PROBES.get(tone, tone)} from {start * 1e6:.4g} us")
    return 20 * np.log10(tone_amplitude(waves["time"], waves[output], start) / (source / 2))


def period_phasors(time, wave, start):
    """921 MHz phasor of each whole period from start to the end of the data, unscaled."""
    count = int((time[-1] - start) / PERIOD)
    if time[0] > start or count < ENVELOPE_PERIODS:
        raise MeasureError(f"the data ({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us) do not hold "
                           f"{ENVELOPE_PERIODS} periods from {start * 1e6:.4g} us")
    first = max(int(np.searchsorted(time, start)) - 2, 0)
    steps = np.diff(time[first:])
    if steps.max() > LONGEST_STEP:
        raise MeasureError(f"a time step of {steps.max() * 1e12:.0f} ps after {start * 1e6:.4g} us "
                           f"is too coarse for a {TONE_HZ / 1e6:.0f} MHz tone")

    spline = CubicSpline(time[first:], wave[first:])
    grid = start + np.arange(count * SAMPLES_PER_PERIOD) * (PERIOD / SAMPLES_PER_PERIOD)
    phase = np.exp(-2j * np.pi * TONE_HZ * (grid - start))
    return (spline(grid) * phase).reshape(count, SAMPLES_PER_PERIOD).sum(axis=1)


def wake_envelope(waves, enable, output="out_wake", tone="tone_wake"):
    """End times and gains in dB of the sliding windows on the waking copy, from enable on."""
    outputs = period_phasors(waves["time"], waves[output], enable)
    sources = period_phasors(waves["time"], waves[tone], enable)
    starts = np.arange(0, outputs.size - ENVELOPE_PERIODS + 1, ENVELOPE_STEP_PERIODS)

    def window_sums(phasors):
        running = np.concatenate(([0], np.cumsum(phasors)))
        return np.abs(running[starts + ENVELOPE_PERIODS] - running[starts])

    output_sums, source_sums = window_sums(outputs), window_sums(sources)
    if np.any(source_sums <= 0):
        raise MeasureError(f"no tone on {PROBES.get(tone, tone)} in a window after {enable * 1e6:.4g} us")
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(output_sums / (source_sums / 2))
    return enable + (starts + ENVELOPE_PERIODS) * PERIOD, gain


def settle_time(ends, gain, steady, enable):
    """End of the last window whose gain lies more than SETTLED_DB from steady, after enable; 0 if none does."""
    outside = np.flatnonzero(~(np.abs(gain - steady) <= SETTLED_DB))
    return 0.0 if outside.size == 0 else float(ends[outside[-1]] - enable)


def figures(waves, steady_waves):
    time = waves["time"]
    high = waves["en"].max()
    if high <= 0:
        raise MeasureError("en never rises")
    threshold = high / 2

    # ENABLE AND SEQUENCER EDGES
    enable = crossing(time, waves["en"], threshold, time[0], rising=True)
    fc_rise = crossing(time, waves["fc"], threshold, enable, rising=True)
    fc_fall = crossing(time, waves["fc"], threshold, fc_rise, rising=False)
    ready = crossing(time, waves["ready"], threshold, enable, rising=True)

    # GAIN
    steady_early = gain_db(steady_waves, "out_steady", "tone_steady", STEADY_WINDOWS[0])
    steady = gain_db(steady_waves, "out_steady", "tone_steady", STEADY_WINDOWS[1])
    window = gain_db(waves, "out_wake", "tone_wake", enable + GAIN_WINDOW)
    ends, envelope = wake_envelope(waves, enable)

    # BIAS RESIDUES
    # vb1 has no capacitor, so the edge of en_b can kick it below ground for a few ns
    g1_short = waves["g1"] - waves["vb1"]
    gf_short = waves["gf"] - waves["vbf"]

    return {
        "gain_steady_db": steady,
        "gain_window_db": window,
        "gain_error_db": abs(window - steady),
        "steady_drift_db": abs(steady_early - steady),
        "fc_rise_us": (fc_rise - enable) * 1e6,
        "fc_fall_us": (fc_fall - enable) * 1e6,
        "ready_us": (ready - enable) * 1e6,
        "wake_1db_us": settle_time(ends, envelope, steady, enable) * 1e6,
        "g1_vb1_fc_fall_mv": residue_mv(time, g1_short, fc_fall),
        "g1_vb1_1p9us_mv": residue_mv(time, g1_short, enable + GAIN_WINDOW),
        "gf_vbf_fc_fall_mv": residue_mv(time, gf_short, fc_fall),
        "gf_vbf_ready_mv": residue_mv(time, gf_short, ready),
        "vb1_min_v": float(waves["vb1"][time >= enable].min()),
    }


def main(arguments):
    return report("wake_post", arguments, lambda folder: figures(*read_pair(folder)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
