import csv
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import ratings  # noqa: E402

CORNERS = {"tt": ("1.8", "27"), "ff_hot": ("1.98", "85")}
LOG = "active_rating_dbm = -2.686\nactive_lp_rating_dbm = -3.105\npd_rating_dbm = -17.49\n"


def write_run(folder, corner, active=("-2.686", ""), pd=("-17.49", ""), log=None, columns=ratings.COLUMNS,
              cascode=("-10.82", "", "2.25"), active_lp=("-3.105", ""), states=ratings.STATES):
    run = folder / corner / "spec" / "overload" / corner
    run.mkdir(parents=True)
    vdd, temp = CORNERS[corner]
    figures = {"active": active, "active_lp": active_lp, "pd": pd}
    rows = []
    for state, (value, bound) in ((state, figures[state]) for state in states):
        rows.append({"state": state, "corner": corner, "vdd": vdd, "temp_c": temp, "rating_dbm": value,
                     "bound": bound, "pair": "" if bound == "above" else "xinput.xm1 gate-source (g1 to rf_src)",
                     "at_supply": "xinput.xm2 gate-drain (vbc to out1) rest -1.8 V peak 1.801 V" if state == "pd" else "",
                     "cascode_dbm": cascode[0] if state == "pd" else "",
                     "cascode_bound": cascode[1] if state == "pd" else "",
                     "cascode_peak_v": cascode[2] if state == "pd" else ""})
    with open(run / "overload_ratings.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, columns, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    if log is None:
        log = "".join(f"{state}_{ratings.BOUNDS[figures[state][1]]} = {figures[state][0]}\n" for state in states)
        log += f"pd_cascode_dbm = {cascode[0]}\n"
    (run / "command.log").write_text("devices: xinput.xm1\n" + log)


def test_every_corner_and_state_is_collected(tmp_path):
    write_run(tmp_path, "tt")
    write_run(tmp_path, "ff_hot", active=("-4.39", ""), pd=("-30", "at_or_below"), active_lp=("-5.01", ""))
    assert ratings.main([str(tmp_path), "tt", "ff_hot"]) == 0
    rows = list(csv.DictReader((tmp_path / "ratings.csv").open()))
    assert [(row["state"], row["corner"], row["rating_dbm"], row["bound"]) for row in rows] == [
        ("active", "tt", "-2.686", ""), ("active", "ff_hot", "-4.39", ""),
        ("active_lp", "tt", "-3.105", ""), ("active_lp", "ff_hot", "-5.01", ""),
        ("pd", "tt", "-17.49", ""), ("pd", "ff_hot", "-30", "at_or_below")]
    assert rows[5]["vdd"] == "1.98" and rows[5]["temp_c"] == "85"
    assert rows[4]["at_supply"].startswith("xinput.xm2 gate-drain")
    assert rows[2]["at_supply"] == "" and rows[2]["cascode_dbm"] == ""


def test_rating_above_the_top_level_needs_no_pair(tmp_path):
    write_run(tmp_path, "tt", active=("10", "above"))
    assert ratings.main([str(tmp_path), "tt"]) == 0


def test_missing_corner_fails(tmp_path, capsys):
    write_run(tmp_path, "tt")
    assert ratings.main([str(tmp_path), "tt", "ff_hot"]) == 1
    assert "ff_hot" in capsys.readouterr().err
    assert not (tmp_path / "ratings.csv").exists()


def test_missing_figure_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", log=LOG.replace("pd_rating_dbm = -17.49\n", ""))
    assert ratings.main([str(tmp_path), "tt"]) == 1
    assert "pd_rating_dbm" in capsys.readouterr().err


def test_figure_that_disagrees_with_the_table_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", log=LOG.replace("-2.686", "-5.372"))
    assert ratings.main([str(tmp_path), "tt"]) == 1
    assert "-5.372" in capsys.readouterr().err


@pytest.mark.parametrize("active", [("nan", ""), ("-2.6x", ""), ("-2.686", "below")])
def test_garbled_rating_fails(tmp_path, active):
    write_run(tmp_path, "tt", active=active, log=LOG)
    assert ratings.main([str(tmp_path), "tt"]) == 1


def test_missing_column_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", columns=[name for name in ratings.COLUMNS if name != "pair"])
    assert ratings.main([str(tmp_path), "tt"]) == 1
    assert "columns" in capsys.readouterr().err


@pytest.mark.parametrize("cascode", [("", "", ""), ("-10.82", "below", "2.25"), ("-10.82", "", "high")])
def test_power_down_without_a_sound_cascode_figure_fails(tmp_path, cascode):
    write_run(tmp_path, "tt", cascode=cascode, log=LOG + "pd_cascode_dbm = -10.82\n")
    assert ratings.main([str(tmp_path), "tt"]) == 1


def test_cascode_figure_that_disagrees_with_the_log_fails(tmp_path):
    write_run(tmp_path, "tt", log=LOG + "pd_cascode_dbm = -5\n")
    assert ratings.main([str(tmp_path), "tt"]) == 1


def test_run_without_the_low_power_state_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", states=("active", "pd"))
    assert ratings.main([str(tmp_path), "tt"]) == 1
    assert "0 rows for active_lp" in capsys.readouterr().err


def test_low_power_figure_missing_from_the_log_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", log=LOG.replace("active_lp_rating_dbm = -3.105\n", "") + "pd_cascode_dbm = -10.82\n")
    assert ratings.main([str(tmp_path), "tt"]) == 1
    assert "active_lp_rating_dbm" in capsys.readouterr().err


def test_low_power_figure_that_disagrees_with_the_table_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", log=LOG.replace("-3.105", "-6.21") + "pd_cascode_dbm = -10.82\n")
    assert ratings.main([str(tmp_path), "tt"]) == 1
    assert "-6.21" in capsys.readouterr().err
