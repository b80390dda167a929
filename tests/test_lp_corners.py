import csv
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import lp_corners  # noqa: E402

# FIGURES
# Every run prints other values, so a figure taken from the wrong run or column shows
FIGURES = {
    ("wake", 1, "tt"): {"gain_error_db": "0.0167", "gain_steady_db": "27.06", "g1_vb1_fc_fall_mv": "0.00197",
                        "ready_us": "1.9385"},
    ("mode_change", 0, "tt"): {"gain_error_db": "0.0169", "gain_steady_db": "27.07", "g1_vb1_fc_fall_mv": "0.00196",
                               "ready_us": "1.9386"},
    ("mode_change", 1, "tt"): {"gain_error_db": "0.0094", "gain_steady_db": "23.06", "g1_vb1_fc_fall_mv": "-0.0021",
                               "ready_us": "1.9387"},
    ("wake", 1, "ss_cold"): {"gain_error_db": "0.031", "gain_steady_db": "26.5", "g1_vb1_fc_fall_mv": "0.012",
                             "ready_us": "1.9384"},
    ("mode_change", 0, "ss_cold"): {"gain_error_db": "0.033", "gain_steady_db": "26.6", "g1_vb1_fc_fall_mv": "0.013",
                                    "ready_us": "1.9383"},
    ("mode_change", 1, "ss_cold"): {"gain_error_db": "0.021", "gain_steady_db": "22.4", "g1_vb1_fc_fall_mv": "0.014",
                                    "ready_us": "1.9382"},
}


def write_run(folder, bench, low_power, corner, figures=None, mode=None):
    run = folder / f"{bench}.{low_power}.{corner}" / "spec" / bench / f"{corner}_low_power_{low_power}.0"
    run.mkdir(parents=True)
    (run / "mode.spice").write_text(f".param low_power = {low_power if mode is None else mode}\n")
    figures = FIGURES[bench, low_power, corner] if figures is None else figures
    printed = {"gain_window_db": "1.5", **figures, "fc_fall_us": "0.94"}
    (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))
    return run


def write_all(folder, corners=("tt", "ss_cold")):
    for corner in corners:
        for bench, low_power in lp_corners.RUNS:
            write_run(folder, bench, low_power, corner)
    return folder


def summary(folder):
    with open(folder / "summary.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def test_every_run_of_every_corner_is_collected(tmp_path):
    assert lp_corners.main([str(write_all(tmp_path)), "tt", "ss_cold"]) == 0
    rows = summary(tmp_path)
    assert list(rows[0]) == lp_corners.COLUMNS
    assert [(row["corner"], row["bench"], row["low_power"]) for row in rows] == [
        ("tt", "wake", "1"), ("tt", "mode_change", "0"), ("tt", "mode_change", "1"),
        ("ss_cold", "wake", "1"), ("ss_cold", "mode_change", "0"), ("ss_cold", "mode_change", "1")]
    for row in rows:
        expected = FIGURES[row["bench"], int(row["low_power"]), row["corner"]]
        assert {name: row[name] for name in expected} == expected


def test_corners_not_asked_for_are_left_out(tmp_path):
    assert lp_corners.main([str(write_all(tmp_path)), "ss_cold"]) == 0
    assert {row["corner"] for row in summary(tmp_path)} == {"ss_cold"}


def test_missing_run_fails_and_names_it(tmp_path, capsys):
    write_all(tmp_path, corners=("tt",))
    assert lp_corners.main([str(tmp_path), "tt", "ss_cold"]) == 1
    error = capsys.readouterr().err
    assert "wake.1.ss_cold" in error and "mode_change.0.ss_cold" in error and "mode_change.1.ss_cold" in error
    assert not (tmp_path / "summary.csv").exists()


@pytest.mark.parametrize("figure", ["gain_error_db", "ready_us", "g1_vb1_fc_fall_mv"])
def test_missing_figure_fails(tmp_path, capsys, figure):
    figures = dict(FIGURES["mode_change", 1, "tt"])
    del figures[figure]
    write_run(tmp_path, "wake", 1, "tt")
    write_run(tmp_path, "mode_change", 0, "tt")
    write_run(tmp_path, "mode_change", 1, "tt", figures)
    assert lp_corners.main([str(tmp_path), "tt"]) == 1
    assert f"mode_change.1.tt: the bench printed no {figure}" in capsys.readouterr().err


@pytest.mark.parametrize("value", ["nan", "abc", "inf"])
def test_garbled_figure_fails(tmp_path, value):
    write_all(tmp_path, corners=("tt",))
    log = tmp_path / "wake.1.tt" / "spec" / "wake" / "tt_low_power_1.0" / "command.log"
    log.write_text(log.read_text().replace("gain_steady_db = 27.06", f"gain_steady_db = {value}"))
    assert lp_corners.main([str(tmp_path), "tt"]) == 1


def test_run_in_the_wrong_mode_fails(tmp_path, capsys):
    write_run(tmp_path, "wake", 1, "tt", mode=0)
    write_run(tmp_path, "mode_change", 0, "tt")
    write_run(tmp_path, "mode_change", 1, "tt")
    assert lp_corners.main([str(tmp_path), "tt"]) == 1
    assert "low_power = 0" in capsys.readouterr().err


def test_missing_mode_file_fails(tmp_path):
    write_all(tmp_path, corners=("tt",))
    (tmp_path / "mode_change.0.tt" / "spec" / "mode_change" / "tt_low_power_0.0" / "mode.spice").unlink()
    assert lp_corners.main([str(tmp_path), "tt"]) == 1


def test_missing_log_fails(tmp_path):
    write_all(tmp_path, corners=("tt",))
    (tmp_path / "wake.1.tt" / "spec" / "wake" / "tt_low_power_1.0" / "command.log").unlink()
    assert lp_corners.main([str(tmp_path), "tt"]) == 1


def test_two_runs_of_one_corner_fail(tmp_path):
    write_all(tmp_path, corners=("tt",))
    (tmp_path / "wake.1.tt" / "spec" / "wake" / "tt_low_power_0.0").mkdir()
    assert lp_corners.main([str(tmp_path), "tt"]) == 1
