#!/usr/bin/env python3
import sys

import numpy as np

from wake_post import (GAIN_WINDOW, STEADY_RUN, STEADY_WINDOWS, crossing, gain_db, read_pair, residue_mv,
                       settle_time, wake_envelope)
from wrdata import MeasureError, report

# RUNS
# The switching copy with its sequencer, and the running copy in the new mode from tb/wake_steady.sp
SWITCHING_RUN = "mode_change"
SWITCHING_COLUMNS = {
    "en": "v(en)",
    "lp": "v(lp)",
    "lp_core": "v(lpc)",
    "fc": "v(fc)",
    "ready": "v(ready)",
    "tone_change": "v(tone_c)",
    "out_change": "v(rfc_out)",
    "g1": "v(xchange.g1)",
    "vb1": "v(xchange.xbias.vb1)",
    "gf": "v(xchange.gf)",
    "vbf": "v(xchange.xbias.vbf)",
}

# The core's lp pin is one buffer behind lp
CORE_LP_DELAY = 5e-9

# The sequencer's counts after a change, on tb/mode_change.sp's 16 MHz clock: fc high for 12 cycles
# and ready 28 cycles after fc rises. Had the change not restarted the enable's count, ready would
# come about 12 cycles after the new fc rises, only a few ns before that fc falls.
CLOCK_PERIOD = 62.5e-9
FC_CYCLES = 12
READY_CYCLES = 28


def read_runs(folder):
    return read_pair(folder, SWITCHING_RUN, STEADY_RUN, SWITCHING_COLUMNS)


def level(time, wave, when):
    return float(np.interp(when, time, wave))


def figures(waves, steady_waves, before):
    """Figures of a change from mode before (low_power 0 or 1) to the other one."""
    if before not in (0, 1):
        raise MeasureError(f"the mode before the change is {before!r}, not 0 or 1")
    time = waves["time"]
    high = waves["en"].max()
    if high <= 0:
        raise MeasureError("en is never high")
    threshold = high / 2
    if waves["en"].min() < threshold:
        raise MeasureError("en falls during the run, so the change is not made while enabled")

    # MODE CHANGE
    rising = before == 0
    for key in ("lp", "lp_core"):
        if (waves[key][0] >= threshold) != bool(before):
            raise MeasureError(f"{SWITCHING_COLUMNS[key]} starts in the other mode than low_power = {before}")
    change = crossing(time, waves["lp"], threshold, time[0], rising)
    core_change = crossing(time, waves["lp_core"], threshold, time[0], rising)
    if not 0 <= core_change - change <= CORE_LP_DELAY:
        raise MeasureError(f"the core's lp moves {(core_change - change) * 1e9:.3g} ns after lp")

    # SEQUENCER EDGES
    # lp moves while the enable's count waits for ready, so the restart shows as ready rising
    # after the new fc pulse, not on the enable's count
    if level(time, waves["ready"], change) >= threshold:
        raise MeasureError("ready is high at the lp edge, but the bench moves lp before the enable's ready")
    if level(time, waves["fc"], change) >= threshold:
        raise MeasureError("fc is high at the lp edge, so the enable pulse has not ended")
    fc_rise = crossing(time, waves["fc"], threshold, change, rising=True)
    fc_fall = crossing(time, waves["fc"], threshold, fc_rise, rising=False)
    ready = crossing(time, waves["ready"], threshold, change, rising=True)
    for name, length, cycles in (("fc", fc_fall - fc_rise, FC_CYCLES), ("ready", ready - fc_rise, READY_CYCLES)):
        if abs(length - cycles * CLOCK_PERIOD) > CLOCK_PERIOD / 4:
            raise MeasureError(f"{name} comes {length / CLOCK_PERIOD:.3g} clock cycles after fc rises, not "
                               f"{cycles}, so the change did not restart the sequencer's count")

    # GAIN
    steady_early = gain_db(steady_waves, "out_steady", "tone_steady", STEADY_WINDOWS[0])
    steady = gain_db(steady_waves, "out_steady", "tone_steady", STEADY_WINDOWS[1])
    window = gain_db(waves, "out_change", "tone_change", change + GAIN_WINDOW)
    ends, envelope = wake_envelope(waves, change, output="out_change", tone="tone_change")

    # BIAS RESIDUES
    g1_short = waves["g1"] - waves["vb1"]
    gf_short = waves["gf"] - waves["vbf"]

    return {
        "gain_steady_db": steady,
        "gain_window_db": window,
        "gain_error_db": abs(window - steady),
        "steady_drift_db": abs(steady_early - steady),
        "fc_rise_us": (fc_rise - change) * 1e6,
        "fc_fall_us": (fc_fall - change) * 1e6,
        "ready_us": (ready - change) * 1e6,
        "settle_1db_us": settle_time(ends, envelope, steady, change) * 1e6,
        "g1_vb1_fc_fall_mv": residue_mv(time, g1_short, fc_fall),
        "gf_vbf_fc_fall_mv": residue_mv(time, gf_short, fc_fall),
    }


def main(arguments):
    """The run folder, then the mode before the change."""
    if len(arguments) != 3 or arguments[2] not in ("0", "1"):
        print("mode_change_post: give the run folder and the mode before the change, 0 or 1", file=sys.stderr)
        return 2
    before = int(arguments[2])
    return report("mode_change_post", arguments[:2], lambda folder: figures(*read_runs(folder), before))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
