#!/usr/bin/env python3
import os
import sys

import numpy as np

from sp_post import BAND_HZ, mu_factor, read_sparams, s11_max_db
from wrdata import MeasureError

FILES = {
    "package": ("sparams_wide.txt", "sparams_band.txt"),
    "short": (None, "sparams_band_short.txt"),
    "vss": ("sparams_wide_vss.txt", None),
    "3nh": ("sparams_wide_3nh.txt", None),
}


def wide_mu(network):
    """Lowest mu over 10 MHz to 5 GHz and where it falls."""
    if network.f[0] > 10e6 * (1 + 1e-6) or network.f[-1] < 5e9 * (1 - 1e-6):
        raise MeasureError("a wide sweep does not reach 10 MHz to 5 GHz")
    mu = mu_factor(network)
    worst = int(np.argmin(mu))
    return float(mu[worst]), float(network.f[worst])


def peaking_db(package, short):
    """Largest |S21| difference in band between the packaged sweep and the near-zero bonds."""
    if package.f.size != short.f.size or np.max(np.abs(package.f - short.f)) > 1.0:
        raise MeasureError("the two band sweeps are on different frequencies")
    inside = (package.f >= BAND_HZ[0] * (1 - 1e-9)) & (package.f <= BAND_HZ[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the band sweeps do not cover the band")
    difference = package.s_db[inside, 1, 0] - short.s_db[inside, 1, 0]
    return float(np.max(np.abs(difference)))


def measure(folder):
    def read(name):
        return read_sparams(os.path.join(folder, name))

    wide, band = (read(name) for name in FILES["package"])
    short = read(FILES["short"][1])
    mu, mu_at = wide_mu(wide)
    mu_vss, mu_vss_at = wide_mu(read(FILES["vss"][0]))
    mu_3nh, mu_3nh_at = wide_mu(read(FILES["3nh"][0]))
    return {
        "s11_max_db": s11_max_db(band),
        "mu_min": mu,
        "mu_min_at_ghz": mu_at / 1e9,
        "s21_band_db": float(np.mean(band.s_db[:, 1, 0])),
        "s21_short_db": float(np.mean(short.s_db[:, 1, 0])),
        "peaking_db": peaking_db(band, short),
        "mu_vss_min": mu_vss,
        "mu_vss_min_at_ghz": mu_vss_at / 1e9,
        "mu_3nh_min": mu_3nh,
        "mu_3nh_min_at_ghz": mu_3nh_at / 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"package_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
