#!/usr/bin/env python3
import sys

import numpy as np

from wrdata import MeasureError, read_table, report

RUN_FILE = "startup_op.txt"
WAVE_FILE = "startup.txt"
REFERENCE = "v(xdut.xbias.nrb)"
ENABLE = "v(en)"

SPAN = 8e-6            # the final value is taken this long after en
BAND = 0.02            # settled within 2 percent
RUNNING_FLOOR = 0.02   # 20 mV across R_B is a third (ss_cold) to a sixth (ff_hot) of the running drop


def running_value(table):
    """Drop across R_B in the op analysis solved from the nodeset at the running state."""
    value = float(table[REFERENCE][-1])
    if value < RUNNING_FLOOR:
        raise MeasureError(f"the op analysis did not reach the running state ({value * 1e3:.3g} mV across R_B)")
    return value


def settle_time(time, wave, enable, target):
    """Time from enable after which wave stays within BAND of target."""
    outside = np.flatnonzero(np.abs(wave / target - 1) > BAND)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return time[-1] - enable
    # Interpolate where the last excursion re-enters the band
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(wave[last] / target - 1), abs(wave[last + 1] / target - 1)
    return t0 + (e0 - BAND) * (t1 - t0) / (e0 - e1) - enable


def figures(operating, waves):
    run = running_value(operating)
    time, en, drop = waves["time"], waves[ENABLE], waves[REFERENCE]
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")

    high = en.max()
    above = en >= high / 2
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if high <= 0 or rising.size == 0:
        raise MeasureError("en never rises")
    first = rising[0]
    enable = time[first] + (high / 2 - en[first]) * (time[first + 1] - time[first]) / (en[first + 1] - en[first])

    stop = enable + SPAN
    if time[-1] < stop:
        raise MeasureError(f"the run ends {(stop - time[-1]) * 1e6:.3g} us before {SPAN * 1e6:g} us after en")
    keep = time <= stop
    time, drop = time[keep], drop[keep]
    final = float(np.interp(stop, waves["time"], waves[REFERENCE]))

    # A loop stuck in a low-current state is steady too, so settling counts only
    # toward a final value that is also the running state of the same sample
    own = settle_time(time, drop, enable, final)
    running = settle_time(time, drop, enable, run)
    return {
        "vrb_run_mv": run * 1e3,
        "vrb_final_mv": final * 1e3,
        "final_error_pct": 100 * (final / run - 1),
        "settle_own_us": own * 1e6,
        "settle_us": max(own, running) * 1e6,
    }


def measure(folder):
    operating = read_table(folder / RUN_FILE, [REFERENCE])
    waves = read_table(folder / WAVE_FILE, ["time", ENABLE, REFERENCE])
    return figures(operating, waves)


def main(arguments):
    return report("startup_post", arguments, measure)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
