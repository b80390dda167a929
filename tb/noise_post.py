#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

from wrdata import MeasureError

F0_HZ = 921e6
SOURCE = "rs"
SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0


def read_ascii_raw(path):
    """Return {name: values} from an ngspice ASCII raw file of real vectors."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ASCII raw file ({error})") from error
    numbers = " ".join(lines[values_at:]).split()
    if len(numbers) != points * (count + 1):
        raise MeasureError(f"{path}: {len(numbers)} numbers for {points} points of {count} vectors")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    return {name: table[:, k] for k, name in enumerate(names)}


def device_shares(vectors, f0=F0_HZ):
    """F - 1 for each noisy device at the point nearest f0: its output noise power over that of the
    source resistor at 290 K. The bench's source is noiseless, so the source's share is its thermal
    noise 4 k T0 Rs carried by the gain, the ratio of the output and input-referred spectra."""
    needed = ("frequency", "onoise_spectrum", "inoise_spectrum")
    if any(name not in vectors for name in needed):
        raise MeasureError("the spectra lack frequency, onoise_spectrum or inoise_spectrum")
    frequency = vectors["frequency"]
    index = int(np.argmin(np.abs(frequency - f0)))
    if abs(frequency[index] - f0) > 0.01 * f0:
        raise MeasureError(f"no point within 1% of {f0 / 1e6:.0f} MHz")
    output, referred = vectors["onoise_spectrum"][index], vectors["inoise_spectrum"][index]
    if not (output > 0 and referred > 0):
        raise MeasureError("the spectra hold no noise at the source")
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS * (output / referred) ** 2
    shares = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"onoise[._](.+)", name)
        if not match or name.endswith("_spectrum"):
            continue
        device = match.group(1)
        if device == SOURCE or device.startswith(SOURCE + "_"):
            if values[index] > 0:
                raise MeasureError("the source resistor makes noise; it must be noiseless here")
            continue
        if re.search(r"(\.(1overf|id|ig[bds]|rb\w\w|rd|rg|rs)|_thermal|_flicker)$", device):
            continue
        instance = instance_of(device)
        shares[instance] = shares.get(instance, 0.0) + values[index] ** 2 / source
    return shares


def instance_of(device):
    """The instance path that a noise vector belongs to: kit subcircuits' inner elements are folded in."""
    path = re.sub(r"^[a-z]\.", "", device)
    path = re.sub(r"\.(msky130_fd_pr__\w+|rbody|rhead)$", "", path)
    return path


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        shares = device_shares(read_ascii_raw(os.path.join(folder, "noise_spectra.raw")))
    except MeasureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    total = sum(shares.values())
    print(f"noise shares at {F0_HZ / 1e6:.0f} MHz, as F - 1 (a device list, not figures)")
    for device, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share >= 1e-3:
            print(f"  {device:60s} {share:.4f}")
    print(f"  {'all devices':60s} {total:.4f}")
    print(f"nf_921_db = {10 * np.log10(1 + total):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
