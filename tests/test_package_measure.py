import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import package_post
from test_sp_measure import band_frequency, wide_frequency, write_table

POST = Path(__file__).resolve().parents[1] / "tb" / "package_post.py"


def write_run(folder, gain_short=4.0, gain_package=5.0, vss_through=0.5, both_through=0.5):
    write_table(folder / "sparams_wide.txt", wide_frequency(), 0, 0.5, 0.5, 0)
    write_table(folder / "sparams_band.txt", band_frequency(), 0.1, 0, gain_package, 0.1)
    write_table(folder / "sparams_band_short.txt", band_frequency(), 0.1, 0, gain_short, 0.1)
    write_table(folder / "sparams_wide_vss.txt", wide_frequency(), 0, vss_through, vss_through, 0)
    write_table(folder / "sparams_wide_3nh.txt", wide_frequency(), 0, both_through, both_through, 0)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines()) if result.returncode == 0 else {}
    return result, {name: float(value) for name, value in figures.items()}


def test_peaking_is_the_gain_ratio_in_db(tmp_path):
    # |S21| 5 against 4 is 1.938 dB, not its square or its inverse
    write_run(tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["peaking_db"] == pytest.approx(20 * np.log10(5 / 4), abs=1e-4)
    assert figures["s21_short_db"] == pytest.approx(20 * np.log10(4), abs=1e-4)


def test_peaking_is_a_magnitude_when_the_bonds_lower_the_gain(tmp_path):
    write_run(tmp_path, gain_short=5.0, gain_package=4.0)
    _, figures = run_post(tmp_path)
    assert figures["peaking_db"] == pytest.approx(20 * np.log10(5 / 4), abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_peaking_takes_the_worst_point_in_either_order(tmp_path, order):
    frequency = band_frequency()
    package = np.where(np.arange(11) == 2, 8.0, 4.4)[::order]
    write_table(tmp_path / "p.txt", frequency, 0.1, 0, package, 0.1)
    write_table(tmp_path / "s.txt", frequency, 0.1, 0, 4.0, 0.1)
    read = package_post.read_sparams
    assert package_post.peaking_db(read(tmp_path / "p.txt"), read(tmp_path / "s.txt")) == pytest.approx(
        20 * np.log10(2.0), abs=1e-6)


def test_each_bond_case_gives_its_own_mu(tmp_path):
    # A matched attenuator of through gain t has mu = 1 / t^2, so the cases cannot be swapped
    write_run(tmp_path, vss_through=0.25, both_through=0.8)
    _, figures = run_post(tmp_path)
    assert figures["mu_min"] == pytest.approx(4.0, rel=1e-4)
    assert figures["mu_vss_min"] == pytest.approx(16.0, rel=1e-4)
    assert figures["mu_3nh_min"] == pytest.approx(1 / 0.64, rel=1e-4)


@pytest.mark.parametrize("name", ["sparams_band_short.txt", "sparams_wide_vss.txt", "sparams_wide_3nh.txt"])
def test_a_missing_bond_case_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_band_sweeps_on_different_frequencies_fail(tmp_path):
    write_run(tmp_path)
    write_table(tmp_path / "sparams_band_short.txt", np.linspace(915e6, 927.75e6, 12), 0.1, 0, 4.0, 0.1)
    result, _ = run_post(tmp_path)
    assert result.returncode != 0


def test_short_wide_sweep_of_a_bond_case_fails(tmp_path):
    write_run(tmp_path)
    write_table(tmp_path / "sparams_wide_3nh.txt", np.geomspace(10e6, 4.9e9, 50), 0, 0.5, 0.5, 0)
    result, _ = run_post(tmp_path)
    assert result.returncode != 0
