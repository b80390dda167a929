import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import wake_post

POST = Path(__file__).resolve().parents[1] / "tb" / "wake_post.py"

VDD = 1.8
TONE = 2e-3
OUTPUT = 8e-3
GAIN = 20 * np.log10(OUTPUT / (TONE / 2))  # 18.06 dB

# PLANTED EDGES
EN = 0.1e-6
FC_RISE = 0.23e-6
FC_FALL = 0.87e-6
READY = 1.93e-6
STEADY_STOP = 0.3e-6  # length of the steady run, as in tb/wake_steady.sp

NAMES = ["gain_steady_db", "gain_window_db", "gain_error_db", "steady_drift_db", "fc_rise_us", "fc_fall_us",
         "ready_us", "wake_1db_us", "g1_vb1_fc_fall_mv", "g1_vb1_1p9us_mv", "gf_vbf_fc_fall_mv",
         "gf_vbf_ready_mv", "vb1_min_v"]


def logic(time, *edges):
    points, levels, level = [], [], 0.0
    for edge in edges:
        points += [edge - 1e-9, edge + 1e-9]
        levels += [level, VDD - level]
        level = VDD - level
    return np.interp(time, points, levels)


def tone(time, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * wake_post.TONE_HZ * time + phase)


def step_after(time, when, step_db):
    return np.where(time >= when, 10 ** (step_db / 20), 1.0)


def grid(step, stop):
    return np.arange(round(stop / step) + 1) * step


def wake_columns(step=40e-12, stop=2.1e-6):
    time = grid(step, stop)
    return {
        "time": time,
        "v(en)": logic(time, EN),
        "v(fc)": logic(time, FC_RISE, FC_FALL),
        "v(ready)": logic(time, READY),
        "v(tone_w)": tone(time, TONE),
        "v(rfw_out)": tone(time, OUTPUT, 2.0),
        "v(xwake.g1)": 0.612 - 8e3 * time + tone(time, 5e-3, 0.4),  # g1 - vb1 = 12 mV - 8 mV/us
        "v(xwake.xbias.vb1)": np.full_like(time, 0.6),
        "v(xwake.gf)": 0.444 + 3e3 * time + tone(time, 20e-3, 1.0),  # gf - vbf = -6 mV + 3 mV/us
        "v(xwake.xbias.vbf)": np.full_like(time, 0.45),
    }


def steady_columns(step=40e-12, stop=STEADY_STOP):
    time = grid(step, stop)
    return {"time": time, "v(tone_s)": tone(time, TONE, 0.3), "v(rfs_out)": tone(time, OUTPUT, 2.3)}


def write_table(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")


def write_wake(folder, columns, steady=None):
    write_table(folder / "wake.txt", columns)
    write_table(folder / "wake_steady.txt", steady_columns() if steady is None else steady)
    return folder


def measure(folder):
    return wake_post.figures(*wake_post.read_pair(folder))


def read_waking(path):
    return wake_post.read_waves(path, wake_post.WAKING_COLUMNS)


@pytest.fixture(scope="module")
def plain_run(tmp_path_factory):
    return write_wake(tmp_path_factory.mktemp("plain"), wake_columns())


# GAIN

def test_steady_gain_uses_half_the_source_tone(plain_run):
    results = measure(plain_run)
    assert results["gain_steady_db"] == pytest.approx(GAIN, abs=0.01)
    assert results["gain_window_db"] == pytest.approx(GAIN, abs=0.01)
    assert results["gain_error_db"] < 0.01
    assert results["steady_drift_db"] < 0.01


@pytest.mark.parametrize("step_db", [0.5, -0.5])
def test_waking_copy_off_by_half_a_db_gives_gain_error(tmp_path, step_db):
    columns = wake_columns()
    time = columns["time"]
    columns["v(rfw_out)"] *= step_after(time, EN + 1.89e-6, step_db)
    results = measure(write_wake(tmp_path, columns))
    assert results["gain_error_db"] == pytest.approx(0.5, abs=0.01)
    assert results["gain_window_db"] == pytest.approx(GAIN + step_db, abs=0.01)
    assert results["gain_steady_db"] == pytest.approx(GAIN, abs=0.01)


@pytest.mark.parametrize("step_db", [1.0, -1.0])
def test_steady_gain_change_between_windows_gives_drift(tmp_path, step_db):
    steady = steady_columns()
    time = steady["time"]
    # The first step falls 10 ns before the drift window and the second in the 0.1 ns between the
    # two windows, so a window placed elsewhere reads another gain
    early, late = wake_post.STEADY_WINDOWS
    steady["v(rfs_out)"] *= step_after(time, early - 10e-9, 3.0) * step_after(time, late - 0.05e-9, step_db)
    results = measure(write_wake(tmp_path, wake_columns(), steady))
    assert results["steady_drift_db"] == pytest.approx(1.0, abs=0.01)
    assert results["gain_steady_db"] == pytest.approx(GAIN + 3.0 + step_db, abs=0.01)


@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_gain_does_not_depend_on_phase_or_offset(tmp_path, phase):
    columns, steady = wake_columns(), steady_columns()
    columns["v(rfw_out)"] = 0.3 + tone(columns["time"], OUTPUT, phase)
    steady["v(rfs_out)"] = 0.3 + tone(steady["time"], OUTPUT, phase + 0.7)
    results = measure(write_wake(tmp_path, columns, steady))
    assert results["gain_steady_db"] == pytest.approx(GAIN, abs=1e-3)
    assert results["gain_window_db"] == pytest.approx(GAIN, abs=1e-3)


# SETTLING TO WITHIN 1 DB

WINDOW_US = wake_post.ENVELOPE_PERIODS / wake_post.TONE_HZ * 1e6  # 0.0174 us


def excursion(time, start, stop, step_db):
    return np.where((time >= start) & (time < stop), 10 ** (step_db / 20), 1.0)


def test_settled_from_enable_gives_zero(plain_run):
    assert measure(plain_run)["wake_1db_us"] == 0.0


@pytest.mark.parametrize("step_at", [0.4e-6, 0.9e-6])
def test_step_from_a_tenth_is_found_from_enable(tmp_path, step_at):
    columns = wake_columns()
    time = columns["time"]
    columns["v(rfw_out)"] *= np.where(time >= step_at, 1.0, 0.1)
    figure = measure(write_wake(tmp_path, columns))["wake_1db_us"]
    assert (step_at - EN) * 1e6 <= figure <= (step_at - EN) * 1e6 + WINDOW_US


@pytest.mark.parametrize("step_db", [-1.5, 1.5])
def test_late_excursion_below_or_above_is_found(tmp_path, step_db):
    columns = wake_columns()
    time = columns["time"]
    columns["v(rfw_out)"] *= excursion(time, 1.4e-6, 1.45e-6, step_db)
    figure = measure(write_wake(tmp_path, columns))["wake_1db_us"]
    assert 1.35 <= figure <= 1.35 + WINDOW_US


@pytest.mark.parametrize("step_db", [-0.8, 0.8])
def test_excursion_inside_the_band_is_ignored(tmp_path, step_db):
    columns = wake_columns()
    time = columns["time"]
    columns["v(rfw_out)"] *= excursion(time, 1.4e-6, 1.45e-6, step_db)
    assert measure(write_wake(tmp_path, columns))["wake_1db_us"] == 0.0


@pytest.mark.parametrize("early_db, late_db", [(-6.0, 1.5), (1.5, -6.0)])
def test_later_of_two_unequal_excursions_sets_the_figure(tmp_path, early_db, late_db):
    columns = wake_columns()
    time = columns["time"]
    columns["v(rfw_out)"] *= excursion(time, 0.5e-6, 0.55e-6, early_db) * excursion(time, 1.2e-6, 1.25e-6, late_db)
    figure = measure(write_wake(tmp_path, columns))["wake_1db_us"]
    assert 1.15 <= figure <= 1.15 + WINDOW_US


def test_never_settling_runs_to_the_end_of_the_data(tmp_path):
    columns = wake_columns()
    columns["v(rfw_out)"] *= 10 ** (-3 / 20)
    figure = measure(write_wake(tmp_path, columns))["wake_1db_us"]
    assert 2.0 - wake_post.ENVELOPE_STEP_PERIODS / wake_post.TONE_HZ * 1e6 <= figure <= 2.0


def test_envelope_reads_the_gain_of_each_window():
    columns = wake_columns(stop=0.3e-6)
    time = columns["time"]
    waves = {"time": time, "out_wake": columns["v(rfw_out)"] * excursion(time, 0.2e-6, 1.0, 6.0),
             "tone_wake": columns["v(tone_w)"]}
    ends, gain = wake_post.wake_envelope(waves, EN)
    assert ends[0] == pytest.approx(EN + WINDOW_US * 1e-6, rel=1e-9)
    assert np.diff(ends) == pytest.approx(wake_post.ENVELOPE_STEP_PERIODS / wake_post.TONE_HZ, rel=1e-9)
    assert gain[ends <= 0.2e-6] == pytest.approx(GAIN, abs=0.01)
    assert gain[ends - WINDOW_US * 1e-6 >= 0.2e-6] == pytest.approx(GAIN + 6.0, abs=0.01)


@pytest.mark.parametrize("garble", ["no waking output", "no running source", "short record", "short steady record"])
def test_garbled_wake_record_fails(tmp_path, garble):
    columns = wake_columns(stop=1.5e-6 if garble == "short record" else 2.1e-6)
    steady = steady_columns(stop=0.25e-6 if garble == "short steady record" else STEADY_STOP)
    if garble == "no waking output":
        del columns["v(rfw_out)"]
    if garble == "no running source":
        del steady["v(tone_s)"]
    with pytest.raises(wake_post.MeasureError):
        measure(write_wake(tmp_path, columns, steady))


def test_envelope_on_too_short_a_record_fails():
    columns = wake_columns(stop=EN + 10e-9)
    waves = {"time": columns["time"], "out_wake": columns["v(rfw_out)"], "tone_wake": columns["v(tone_w)"]}
    with pytest.raises(wake_post.MeasureError):
        wake_post.wake_envelope(waves, EN)


# EDGES AND BIAS RESIDUES

def test_edge_times_are_taken_from_enable(plain_run):
    results = measure(plain_run)
    assert results["fc_rise_us"] == pytest.approx(0.13, abs=1e-6)
    assert results["fc_fall_us"] == pytest.approx(0.77, abs=1e-6)
    assert results["ready_us"] == pytest.approx(1.83, abs=1e-6)


def test_bias_residues_keep_their_sign(plain_run):
    # Each residue is the mean over the eight tone periods that end at its instant,
    # so the tone on g1 and gf drops out and the ramp is read half a window early
    half = 4 / wake_post.TONE_HZ * 1e6
    results = measure(plain_run)
    assert results["g1_vb1_fc_fall_mv"] == pytest.approx(12 - 8 * (0.87 - half), abs=1e-3)
    assert results["g1_vb1_1p9us_mv"] == pytest.approx(12 - 8 * (2.0 - half), abs=1e-3)
    assert results["gf_vbf_fc_fall_mv"] == pytest.approx(-6 + 3 * (0.87 - half), abs=1e-3)
    assert results["gf_vbf_ready_mv"] == pytest.approx(-6 + 3 * (1.93 - half), abs=1e-3)


def dip(time, at, depth, width=2e-9):
    return np.where(np.abs(time - at) < width / 2, -depth, 0.0)


@pytest.mark.parametrize("before, after", [(0.3, 0.2), (0.2, 0.3)])
def test_vb1_minimum_counts_only_after_enable(tmp_path, before, after):
    # A deeper dip before en must not count; the least value after en is kept with its sign
    columns = wake_columns()
    time = columns["time"]
    columns["v(xwake.xbias.vb1)"] = 0.6 * (time > EN) + dip(time, EN - 50e-9, before) + dip(time, EN + 5e-9, 0.6 + after)
    results = measure(write_wake(tmp_path, columns))
    assert results["vb1_min_v"] == pytest.approx(-after, abs=1e-9)


# FAILING INPUTS

def edit_line(folder, number, edit):
    path = folder / "wake.txt"
    lines = path.read_text().splitlines()
    lines[number] = edit(lines[number])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("edit", [
    lambda line: line.replace("e", "x", 1),
    lambda line: line.rsplit(" ", 1)[0],
    lambda line: "nan" + line[line.index(" "):],
])
def test_bad_line_fails(tmp_path, edit):
    write_wake(tmp_path, wake_columns(stop=0.05e-6))
    edit_line(tmp_path, 100, edit)
    with pytest.raises(wake_post.MeasureError):
        read_waking(tmp_path / "wake.txt")


def test_time_running_backwards_fails(tmp_path):
    columns = wake_columns(stop=0.05e-6)
    columns["time"][[100, 101]] = columns["time"][[101, 100]]
    with pytest.raises(wake_post.MeasureError):
        read_waking(write_wake(tmp_path, columns) / "wake.txt")


def test_missing_column_fails(tmp_path):
    columns = wake_columns(stop=0.05e-6)
    del columns["v(xwake.gf)"]
    with pytest.raises(wake_post.MeasureError):
        read_waking(write_wake(tmp_path, columns) / "wake.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(wake_post.MeasureError):
        read_waking(tmp_path / "wake.txt")


@pytest.mark.parametrize("run", ["wake.txt", "wake_steady.txt"])
def test_either_run_missing_fails(tmp_path, run):
    write_wake(tmp_path, wake_columns())
    (tmp_path / run).unlink()
    with pytest.raises(wake_post.MeasureError, match=run):
        measure(tmp_path)


def never_rises(columns, steady):
    columns["v(en)"][:] = 0.0


def always_enabled(columns, steady):
    columns["v(en)"][:] = VDD


def fc_never_falls(columns, steady):
    columns["v(fc)"] = logic(columns["time"], FC_RISE)


def no_tone(columns, steady):
    steady["v(tone_s)"][:] = 0.0


def no_waking_tone(columns, steady):
    columns["v(tone_w)"][:] = 0.0


@pytest.mark.parametrize("spoil", [never_rises, always_enabled, fc_never_falls, no_tone, no_waking_tone])
def test_missing_edge_or_tone_fails(tmp_path, spoil):
    columns, steady = wake_columns(), steady_columns()
    spoil(columns, steady)
    with pytest.raises(wake_post.MeasureError):
        measure(write_wake(tmp_path, columns, steady))


@pytest.mark.parametrize("step, stop", [(40e-12, 2.05e-6), (200e-12, 2.1e-6), (50e-12, 2.1e-6)])
def test_data_short_or_coarse_fail(tmp_path, step, stop):
    # 50 ps is a 22nd of a period
    with pytest.raises(wake_post.MeasureError):
        measure(write_wake(tmp_path, wake_columns(step, stop)))


@pytest.mark.parametrize("step, stop", [(40e-12, 0.29e-6), (200e-12, STEADY_STOP), (50e-12, STEADY_STOP)])
def test_steady_data_short_or_coarse_fail(tmp_path, step, stop):
    with pytest.raises(wake_post.MeasureError):
        measure(write_wake(tmp_path, wake_columns(), steady_columns(step, stop)))


def test_deck_step_is_fine_enough(tmp_path):
    results = measure(write_wake(tmp_path, wake_columns(step=43e-12), steady_columns(step=43e-12)))
    assert results["gain_steady_db"] == pytest.approx(GAIN, abs=0.01)


# WHOLE SCRIPT

def test_main_prints_every_figure(plain_run, capsys):
    assert wake_post.main(["wake_post.py", str(plain_run)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == NAMES
    assert float(figures["gain_steady_db"]) == pytest.approx(GAIN, abs=0.01)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wake_post.main(["wake_post.py"]) != 0


def test_script_reads_signoff_dir_and_fails_on_missing_file(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "wake.txt" in result.stderr
