#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

RUN_FILE = "startup_op.txt"
WAVE_FILE = "startup.txt"
REFERENCE = "v(xdut.xbias.nrb)"
ENABLE = "v(en)"

SPAN = 8e-6            # the final value is taken this long after en
BAND = 0.02            # settled within 2 percent
RUNNING_FLOOR = 0.02   # 20 mV across R_B is about a fifth of the running current at any corner


class MeasureError(Exception):
    pass


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    header = [name.lower() for name in lines[0].split()]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: data[:, header.index(name)] for name in header}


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


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup_post: give the run folder, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        operating = read_table(Path(folder) / RUN_FILE, [REFERENCE])
        waves = read_table(Path(folder) / WAVE_FILE, ["time", ENABLE, REFERENCE])
        results = figures(operating, waves)
    except MeasureError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
