import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import touchstone  # noqa: E402
from sp_post import COLUMNS  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CELLS = """* The cells of bench sp
* fogwake_core, extracted by Magic
.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc
.ends
* lna_replica
.subckt lna_replica g vss
.ends
"""


def write_sweep(path, frequency, s11):
    rows = [[f, s11.real, s11.imag, 1e-3, 0.0, 4.0, 1.0, 0.2, 0.0] for f in frequency]
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        np.savetxt(handle, rows, fmt="%.12e")


def make_run(out, bench="sp", corner="tt", cells=CELLS):
    folder = Path(out) / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param MC_MM_SWITCH=0\n")
    (folder / "cells.spice").write_text(cells)
    write_sweep(folder / "sparams_wide.txt", 10e6 * 10 ** (np.arange(271) / 100), -0.1 + 0j)
    write_sweep(folder / "sparams_band.txt", np.linspace(915e6, 927.75e6, 52), -0.2 + 0.1j)
    return folder


# NETWORK AND FILE

def test_band_points_replace_the_wide_ones_inside_the_band(tmp_path):
    network = touchstone.sweep_network(make_run(tmp_path / "sp_tt"))
    inside = (network.f >= 915e6) & (network.f <= 927.75e6)
    assert np.count_nonzero(inside) == 52
    assert np.all(np.diff(network.f) > 0)
    assert network.s[inside, 0, 0] == pytest.approx(-0.2 + 0.1j)
    assert network.s[~inside, 0, 0] == pytest.approx(-0.1 + 0j)
    assert network.s[:, 1, 0] == pytest.approx(4.0 + 1.0j)


def test_file_names_its_run_and_reads_back(tmp_path):
    folder = make_run(tmp_path / "sp_tt")
    network = touchstone.sweep_network(folder)
    path = touchstone.write(network, tmp_path / "fogwake_tt.s2p", "sp", "tt", folder)
    text = path.read_text()
    assert "! bench sp, made by signoff sim signoff/fogwake.toml sp --corner tt" in text
    assert "! netlists: fogwake_core extracted by Magic, lna_replica schematic" in text
    assert "(tt, 1.8 V, 27 C)" in text
    back = skrf.Network(str(path))
    assert back.f == pytest.approx(network.f)
    assert back.s == pytest.approx(network.s)


def test_schematic_core_is_named_as_such(tmp_path):
    folder = make_run(tmp_path / "sp_tt", cells=CELLS.replace(", extracted by Magic", ""))
    assert touchstone.describe(folder)[1] == "fogwake_core schematic, lna_replica schematic"


def test_command_bench_folder_names_its_cells_without_a_deck(tmp_path):
    folder = make_run(tmp_path / "wake_tt")
    (folder / "run.sp").unlink()
    assert touchstone.describe_cells(folder) == "fogwake_core extracted by Magic, lna_replica schematic"
    with pytest.raises(MeasureError):
        touchstone.describe(folder)


# MISSING INPUTS

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        touchstone.run_folder(tmp_path / "sp_tt", "sp", "tt")


@pytest.mark.parametrize("name", ["sparams_wide.txt", "sparams_band.txt"])
def test_missing_sweep_fails(tmp_path, name):
    folder = make_run(tmp_path / "sp_tt")
    (folder / name).unlink()
    with pytest.raises(MeasureError):
        touchstone.sweep_network(folder)


@pytest.mark.parametrize("name", ["run.sp", "cells.spice"])
def test_missing_provenance_fails(tmp_path, name):
    folder = make_run(tmp_path / "sp_tt")
    (folder / name).unlink()
    with pytest.raises(MeasureError):
        touchstone.describe(folder)


def test_failed_simulation_stops_the_script(tmp_path, monkeypatch):
    monkeypatch.setattr(touchstone, "OUT", tmp_path)
    monkeypatch.setattr(touchstone, "CONFIG", "signoff/missing.toml")
    assert touchstone.main(["touchstone.py", "--corner", "tt"]) == 1


def test_plots_fail_without_their_runs(tmp_path, capsys):
    import plots
    (tmp_path / "runs").mkdir()
    assert plots.main(["plots.py", str(tmp_path / "runs"), str(tmp_path / "out"), "--checkout", "168a958"]) == 1
    assert "ac_tt" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("*.png"))


def test_plots_fail_without_a_checkout(tmp_path, capsys):
    import plots
    (tmp_path / "runs").mkdir()
    assert plots.main(["plots.py", str(tmp_path / "runs"), str(tmp_path / "out"), "--checkout", " "]) == 1
    assert "checkout" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("*.png"))
