#!/usr/bin/env python3
import os
import sys

import numpy as np
import skrf

from wrdata import MeasureError

BAND_HZ = (915e6, 927.75e6)
COLUMNS = ["frequency", "s11r", "s11i", "s12r", "s12i", "s21r", "s21i", "s22r", "s22i"]


def read_sparams(path):
    """Read an ngspice wrdata table of real and imaginary S-parameters into a skrf Network."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        if header != COLUMNS:
            raise MeasureError(f"{path}: header {header} is not {COLUMNS}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        raise MeasureError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: values that are not finite or frequencies that do not rise")
    s = np.empty((table.shape[0], 2, 2), dtype=complex)
    s[:, 0, 0] = table[:, 1] + 1j * table[:, 2]
    s[:, 0, 1] = table[:, 3] + 1j * table[:, 4]
    s[:, 1, 0] = table[:, 5] + 1j * table[:, 6]
    s[:, 1, 1] = table[:, 7] + 1j * table[:, 8]
    frequency = skrf.Frequency.from_f(table[:, 0], unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=50)


def mu_factor(network):
    """Edwards-Sinsky mu, the distance from the centre of the Smith chart to the nearest unstable source point."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def s11_max_db(network, band=BAND_HZ):
    f = network.f
    inside = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2 or f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise MeasureError("the band sweep does not cover the band")
    return float(np.max(network.s_db[inside, 0, 0]))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        wide = read_sparams(os.path.join(folder, "sparams_wide.txt"))
        band = read_sparams(os.path.join(folder, "sparams_band.txt"))
        if wide.f[0] > 10e6 * (1 + 1e-6) or wide.f[-1] < 5e9 * (1 - 1e-6):
            raise MeasureError("the wide sweep does not reach 10 MHz to 5 GHz")
        mu = mu_factor(wide)
        worst = int(np.argmin(mu))
        print(f"s11_max_db = {s11_max_db(band):.4f}")
        print(f"mu_min = {mu[worst]:.5f}")
        print(f"mu_min_at_ghz = {wide.f[worst] / 1e9:.4f}")
        print(f"s21_band_db = {float(np.mean(band.s_db[:, 1, 0])):.3f}")
    except MeasureError as error:
        print(f"sp_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
