import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import sp_post

POST = Path(__file__).resolve().parents[1] / "tb" / "sp_post.py"


def write_table(path, frequency, s11, s12, s21, s22):
    columns = [frequency]
    for s in (s11, s12, s21, s22):
        values = np.broadcast_to(np.asarray(s, dtype=complex), np.shape(frequency))
        columns += [values.real, values.imag]
    with open(path, "w") as handle:
        handle.write(" ".join(sp_post.COLUMNS) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")


def wide_frequency():
    return np.geomspace(10e6, 5.012e9, 50)


def band_frequency():
    return np.linspace(915e6, 927.75e6, 11)


def test_mu_of_matched_attenuator_is_inverse_square_of_its_gain(tmp_path):
    write_table(tmp_path / "t.txt", wide_frequency(), 0, 0.5, 0.5, 0)
    mu = sp_post.mu_factor(sp_post.read_sparams(tmp_path / "t.txt"))
    assert mu == pytest.approx(np.full(50, 4.0), rel=1e-9)


def test_mu_of_unilateral_amplifier_does_not_swap_the_ports(tmp_path):
    write_table(tmp_path / "t.txt", wide_frequency(), 0.8, 0, 3.0, 0.2)
    mu = sp_post.mu_factor(sp_post.read_sparams(tmp_path / "t.txt"))
    assert mu == pytest.approx(np.full(50, 5.0), rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_s11_max_takes_the_worst_point_in_either_order(tmp_path, order):
    frequency = band_frequency()
    magnitude = np.where(np.arange(11) == 3, 0.3, 0.1)[::order]
    write_table(tmp_path / "t.txt", frequency, magnitude * np.exp(1j * 0.7), 0, 2, 0.1)
    worst = sp_post.s11_max_db(sp_post.read_sparams(tmp_path / "t.txt"))
    assert worst == pytest.approx(20 * np.log10(0.3), abs=1e-6)


def test_s11_outside_the_band_is_ignored(tmp_path):
    frequency = np.linspace(900e6, 940e6, 41)
    magnitude = np.where((frequency < 915e6) | (frequency > 927.75e6), 0.9, 0.2)
    write_table(tmp_path / "t.txt", frequency, magnitude, 0, 2, 0.1)
    assert sp_post.s11_max_db(sp_post.read_sparams(tmp_path / "t.txt")) == pytest.approx(20 * np.log10(0.2))


def test_band_sweep_that_misses_the_band_fails(tmp_path):
    write_table(tmp_path / "t.txt", np.linspace(915e6, 920e6, 11), 0.1, 0, 2, 0.1)
    with pytest.raises(sp_post.MeasureError):
        sp_post.s11_max_db(sp_post.read_sparams(tmp_path / "t.txt"))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def test_whole_script_prints_the_figures(tmp_path):
    write_table(tmp_path / "sparams_wide.txt", wide_frequency(), 0, 0.5, 0.5, 0)
    write_table(tmp_path / "sparams_band.txt", band_frequency(), 0.1, 0, 2, 0.1)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["mu_min"]) == pytest.approx(4.0, rel=1e-4)
    assert float(figures["s11_max_db"]) == pytest.approx(-20.0, abs=1e-3)


def test_missing_file_fails(tmp_path):
    write_table(tmp_path / "sparams_wide.txt", wide_frequency(), 0, 0.5, 0.5, 0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


@pytest.mark.parametrize("text", ["", "frequency s11r\n1 2\n", " ".join(sp_post.COLUMNS) + "\n1 2 3 x 5 6 7 8 9\n2 2 3 4 5 6 7 8 9\n"])
def test_garbled_file_fails(tmp_path, text):
    (tmp_path / "t.txt").write_text(text)
    with pytest.raises(sp_post.MeasureError):
        sp_post.read_sparams(tmp_path / "t.txt")


def test_short_wide_sweep_fails(tmp_path):
    write_table(tmp_path / "sparams_wide.txt", np.geomspace(10e6, 4.9e9, 50), 0, 0.5, 0.5, 0)
    write_table(tmp_path / "sparams_band.txt", band_frequency(), 0.1, 0, 2, 0.1)
    assert run_post(tmp_path).returncode != 0
