import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import mode_change_post
import wake_post
from test_wake_measure import GAIN, OUTPUT, TONE, VDD, grid, step_after, steady_columns, tone, write_table

POST = Path(__file__).resolve().parents[1] / "tb" / "mode_change_post.py"

# PLANTED EDGES
# The enable pulse runs from the start, and lp moves after its fc falls, while ready is still low. Each edge after the
# change has its own delay, so a swapped edge reads another figure.
LP = 0.975e-6
STOP = 2.975e-6
CORE_DELAY = 0.2e-9
ENABLE_FC = (0.16e-6, 0.911e-6)
ENABLE_READY = 1.913e-6  # where ready would rise without the restart
FC_RISE = 0.19e-6
FC_FALL = 0.94e-6
READY = 1.94e-6
BEFORE_DB = 4.0  # gain of the old mode above the new one

NAMES = ["gain_steady_db", "gain_window_db", "gain_error_db", "steady_drift_db", "fc_rise_us",
         "fc_fall_us", "ready_us", "settle_1db_us", "g1_vb1_fc_fall_mv", "gf_vbf_fc_fall_mv"]
WINDOW_US = wake_post.ENVELOPE_PERIODS / wake_post.TONE_HZ * 1e6


def levels(time, start, *edges):
    """A logic wave from level start (0 or 1), toggling at each edge with 2 ns ramps."""
    points, values, level = [], [], start * VDD
    for edge in edges:
        points += [edge - 1e-9, edge + 1e-9]
        values += [level, VDD - level]
        level = VDD - level
    return np.interp(time, points, values) if edges else np.full_like(time, level)


def switching_columns(before, step=40e-12, stop=STOP):
    time = grid(step, stop)
    return {
        "time": time,
        "v(en)": np.full_like(time, VDD),
        "v(lp)": levels(time, before, LP),
        "v(lpc)": levels(time, before, LP + CORE_DELAY),
        "v(fc)": levels(time, 0, *ENABLE_FC, LP + FC_RISE, LP + FC_FALL),
        "v(ready)": levels(time, 0, LP + READY),
        "v(tone_c)": tone(time, TONE),
        "v(rfc_out)": tone(time, OUTPUT, 2.0) * step_after(time, LP, -BEFORE_DB) * 10 ** (BEFORE_DB / 20),
        "v(xchange.g1)": 0.612 - 8e3 * time + tone(time, 5e-3, 0.4),  # g1 - vb1 = 12 mV - 8 mV/us
        "v(xchange.xbias.vb1)": np.full_like(time, 0.6),
        "v(xchange.gf)": 0.444 + 3e3 * time + tone(time, 20e-3, 1.0),  # gf - vbf = -6 mV + 3 mV/us
        "v(xchange.xbias.vbf)": np.full_like(time, 0.45),
    }


def write_runs(folder, columns, steady=None):
    write_table(folder / "mode_change.txt", columns)
    write_table(folder / "wake_steady.txt", steady_columns() if steady is None else steady)
    return folder


def measure(folder, before):
    return mode_change_post.figures(*mode_change_post.read_runs(folder), before)


@pytest.fixture(scope="module", params=[0, 1])
def plain_run(request, tmp_path_factory):
    before = request.param
    return write_runs(tmp_path_factory.mktemp(f"from{before}"), switching_columns(before)), before


# GAIN

def test_gain_is_taken_after_the_change_against_the_new_mode(plain_run):
    results = measure(*plain_run)
    assert results["gain_steady_db"] == pytest.approx(GAIN, abs=0.01)
    assert results["gain_window_db"] == pytest.approx(GAIN, abs=0.01)
    assert results["gain_error_db"] < 0.01
    assert results["steady_drift_db"] < 0.01


@pytest.mark.parametrize("before", [0, 1])
@pytest.mark.parametrize("step_db", [0.5, -0.5])
def test_window_off_by_half_a_db_gives_gain_error(tmp_path, before, step_db):
    # The step falls 10 ns before the window that ends 2 us after the lp edge, so a window taken
    # from the start of the run or from the enable pulse reads the old mode's gain
    columns = switching_columns(before)
    columns["v(rfc_out)"] *= step_after(columns["time"], LP + 1.89e-6, step_db)
    results = measure(write_runs(tmp_path, columns), before)
    assert results["gain_window_db"] == pytest.approx(GAIN + step_db, abs=0.01)
    assert results["gain_error_db"] == pytest.approx(0.5, abs=0.01)
    assert results["gain_steady_db"] == pytest.approx(GAIN, abs=0.01)


@pytest.mark.parametrize("step_db", [1.0, -1.0])
def test_steady_run_change_between_windows_gives_drift(tmp_path, step_db):
    steady = steady_columns()
    early, late = wake_post.STEADY_WINDOWS
    steady["v(rfs_out)"] *= step_after(steady["time"], early - 10e-9, 3.0) * step_after(steady["time"], late - 0.05e-9,
                                                                                       step_db)
    results = measure(write_runs(tmp_path, switching_columns(0), steady), 0)
    assert results["steady_drift_db"] == pytest.approx(1.0, abs=0.01)
    assert results["gain_steady_db"] == pytest.approx(GAIN + 3.0 + step_db, abs=0.01)
    assert results["gain_error_db"] == pytest.approx(3.0 + step_db, abs=0.01)


@pytest.mark.parametrize("before", [0, 1])
def test_settling_is_counted_from_the_lp_edge(tmp_path, before):
    columns = switching_columns(before)
    time = columns["time"]
    columns["v(rfc_out)"] *= np.where((time >= LP) & (time < LP + 0.5e-6), 0.1, 1.0)
    figure = measure(write_runs(tmp_path, columns), before)["settle_1db_us"]
    assert 0.5 <= figure <= 0.5 + WINDOW_US


def test_settled_at_the_change_gives_zero(tmp_path):
    columns = switching_columns(0)
    columns["v(rfc_out)"] = tone(columns["time"], OUTPUT, 2.0)
    assert measure(write_runs(tmp_path, columns), 0)["settle_1db_us"] == 0.0


# EDGES AND BIAS RESIDUES

def test_edge_times_are_taken_from_the_lp_edge(plain_run):
    results = measure(*plain_run)
    assert results["fc_rise_us"] == pytest.approx(FC_RISE * 1e6, abs=1e-6)
    assert results["fc_fall_us"] == pytest.approx(FC_FALL * 1e6, abs=1e-6)
    assert results["ready_us"] == pytest.approx(READY * 1e6, abs=1e-6)


def test_residues_are_read_at_the_fc_fall_after_the_change(plain_run):
    half = 4 / wake_post.TONE_HZ * 1e6
    fall = (LP + FC_FALL) * 1e6
    results = measure(*plain_run)
    assert results["g1_vb1_fc_fall_mv"] == pytest.approx(12 - 8 * (fall - half), abs=1e-3)
    assert results["gf_vbf_fc_fall_mv"] == pytest.approx(-6 + 3 * (fall - half), abs=1e-3)


# FAILING INPUTS

def ready_on_the_enable_count(columns, before):
    columns["v(ready)"] = levels(columns["time"], 0, ENABLE_READY)


def ready_high_at_the_change(columns, before):
    columns["v(ready)"] = levels(columns["time"], 0, LP - 0.1e-6, LP + 0.185e-6, LP + READY)


def ready_one_cycle_early(columns, before):
    columns["v(ready)"] = levels(columns["time"], 0, LP + READY - mode_change_post.CLOCK_PERIOD)


def ready_one_cycle_late(columns, before):
    columns["v(ready)"] = levels(columns["time"], 0, LP + READY + mode_change_post.CLOCK_PERIOD)


def fc_one_cycle_long(columns, before):
    columns["v(fc)"] = levels(columns["time"], 0, *ENABLE_FC, LP + FC_RISE, LP + FC_FALL + mode_change_post.CLOCK_PERIOD)


def ready_never_rises(columns, before):
    columns["v(ready)"] = levels(columns["time"], 0)


def fc_does_not_pulse(columns, before):
    columns["v(fc)"] = levels(columns["time"], 0, *ENABLE_FC)


def fc_never_falls(columns, before):
    columns["v(fc)"] = levels(columns["time"], 0, *ENABLE_FC, LP + FC_RISE)


def fc_high_at_the_change(columns, before):
    columns["v(fc)"] = levels(columns["time"], 0, ENABLE_FC[0], LP + FC_FALL)


def lp_never_moves(columns, before):
    columns["v(lp)"] = levels(columns["time"], before)


def core_lp_never_moves(columns, before):
    columns["v(lpc)"] = levels(columns["time"], before)


def core_lp_late(columns, before):
    columns["v(lpc)"] = levels(columns["time"], before, LP + 20e-9)


def lp_starts_in_the_other_mode(columns, before):
    columns["v(lp)"] = levels(columns["time"], 1 - before, LP, LP + 10e-9)


def en_falls(columns, before):
    columns["v(en)"] = levels(columns["time"], 1, LP + 1e-6)


def en_never_high(columns, before):
    columns["v(en)"][:] = 0.0


def no_tone(columns, before):
    columns["v(tone_c)"][:] = 0.0


@pytest.mark.parametrize("before", [0, 1])
@pytest.mark.parametrize("spoil", [ready_on_the_enable_count, ready_high_at_the_change, ready_one_cycle_early,
                                   ready_one_cycle_late, fc_one_cycle_long, ready_never_rises, fc_does_not_pulse,
                                   fc_never_falls, fc_high_at_the_change, lp_never_moves, core_lp_never_moves,
                                   core_lp_late, lp_starts_in_the_other_mode, en_falls, en_never_high, no_tone])
def test_missing_or_misplaced_edge_fails(tmp_path, spoil, before):
    columns = switching_columns(before)
    spoil(columns, before)
    with pytest.raises(mode_change_post.MeasureError):
        measure(write_runs(tmp_path, columns), before)


def test_run_in_the_other_direction_fails(plain_run):
    folder, before = plain_run
    with pytest.raises(mode_change_post.MeasureError, match="other mode"):
        measure(folder, 1 - before)


@pytest.mark.parametrize("before", [2, None, "1"])
def test_mode_other_than_zero_or_one_fails(plain_run, before):
    with pytest.raises(mode_change_post.MeasureError):
        measure(plain_run[0], before)


@pytest.mark.parametrize("column", ["v(lpc)", "v(ready)", "v(xchange.xbias.vbf)"])
def test_missing_column_fails(tmp_path, column):
    columns = switching_columns(0, stop=0.05e-6)
    del columns[column]
    write_runs(tmp_path, columns)
    with pytest.raises(mode_change_post.MeasureError, match="lacks"):
        mode_change_post.read_runs(tmp_path)


@pytest.mark.parametrize("run", ["mode_change.txt", "wake_steady.txt"])
def test_either_run_missing_fails(tmp_path, run):
    write_runs(tmp_path, switching_columns(0, stop=0.05e-6))
    (tmp_path / run).unlink()
    with pytest.raises(mode_change_post.MeasureError, match=run):
        mode_change_post.read_runs(tmp_path)


@pytest.mark.parametrize("step, stop", [(40e-12, STOP - 25e-9), (50e-12, STOP)])
def test_data_short_or_coarse_fail(tmp_path, step, stop):
    with pytest.raises(mode_change_post.MeasureError):
        measure(write_runs(tmp_path, switching_columns(0, step, stop)), 0)


# WHOLE SCRIPT

def test_main_prints_every_figure(plain_run, capsys):
    folder, before = plain_run
    assert mode_change_post.main(["mode_change_post.py", str(folder), str(before)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == NAMES
    assert float(figures["ready_us"]) == pytest.approx(READY * 1e6, abs=1e-5)


@pytest.mark.parametrize("arguments", [[], ["FOLDER"], ["FOLDER", "2"], ["FOLDER", "0", "1"]])
def test_main_without_folder_and_mode_fails(plain_run, arguments, capsys):
    arguments = [str(plain_run[0]) if argument == "FOLDER" else argument for argument in arguments]
    assert mode_change_post.main(["mode_change_post.py", *arguments]) != 0
    assert capsys.readouterr().out == ""


def test_script_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(POST), str(tmp_path), "0"], env=dict(os.environ),
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "mode_change.txt" in result.stderr
