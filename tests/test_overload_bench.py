import csv
import re

import pytest

import netlist
import overload_bench
import stress
from conftest import ROOT
from netlist import BenchError
from stress import Pair
from wrdata import MeasureError

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "overload_core_schematic.spice"
LEVELS = (-4, -2, 0)


def plan(name="overload_core_flat.spice", text=None):
    return overload_bench.plan(text if text is not None else (CASES / name).read_text(), SCHEMATIC)


# PLAN AND DECK

def test_plan_probes_every_terminal_net_in_its_spelling():
    devices, probes = plan()
    assert "xinput.xm1" in [device.name for device in devices]
    assert probes["g1"] == "xdut.g1" and probes["xinput_x1"] == "xdut.xinput_x1"
    assert probes["rf_src"] == "rf_src" and probes["vss"] == "0" and probes["vdd"] == "vdd"
    assert probes["xbias_en_b"] == "xdut.xbias_en_b"


def test_plan_fails_when_an_rf_node_has_no_transistor():
    text = "\n".join(line for line in (CASES / "overload_core_flat.spice").read_text().splitlines()
                     if not line.startswith("X5 "))
    text = text.replace("X4 rf_out gf vdd_rf rf_out", "X4 out2 gf vdd_rf out2")
    with pytest.raises(BenchError):
        plan(text=text)


@pytest.mark.parametrize("state, enable, low_power", [("active", "{vdd_dig}", "0"),
                                                      ("active_lp", "{vdd_dig}", "{vdd_dig}"),
                                                      ("pd", "0", "0")])
def test_deck_has_every_placeholder_filled(state, enable, low_power):
    _, probes = plan()
    deck = overload_bench.deck_text(state, probes)
    assert "$" not in deck
    assert f"ven en_pad 0 {enable}\n" in deck
    assert f"vlp lp_pad 0 {low_power}\n" in deck
    assert "low_power" not in deck
    assert f"wrdata overload_{state}.txt " in deck
    assert "v(xdut.xinput_x1)" in deck and "v(0)" not in deck
    envelope = re.search(r"pwl\(([^)]*)\)", deck).group(1).split()
    assert len(envelope) == 2 * (2 + 2 * len(stress.LEVELS_DBM))
    assert float(envelope[-1]) == pytest.approx(stress.open_amplitude(stress.LEVELS_DBM[-1]), rel=1e-6)
    assert f".tran 43p {stress.stop_time():.9g} 0 43p" in deck


def test_lp_switches_sit_on_no_rf_node_so_the_plan_leaves_them_out():
    schematic = netlist.with_includes(netlist.SCHEMATIC)
    every = {path for path, _, _ in netlist.flatten(netlist.read_subckts(schematic))}
    switches = {"xinput.xsw1", "xgain.xsw3", "xbias.xsw_vb1", "xbias.xsw_vb2", "xbias.xsw_vbf", "xbias.xsw_vbn"}
    assert switches <= every
    devices, _ = overload_bench.plan(schematic)
    listed = {name for device in devices for name in device.name.split("+")}
    assert {"xinput.xm1", "xinput.xm2", "xgain.xm3", "xfollow.xm4", "xfollow.xm5"} <= listed
    assert not listed & switches


# FIGURES

INPUT = Pair("xbias.xtg1p", "gate-source", "fc_b", "g1", True, 0)
LATER = Pair("xgain.xm3", "gate-drain", "g2", "out2", True, 0)
RESTING = Pair("xinput.xm2", "gate-drain", "vbc", "out1", True, 0)
JUNCTION = Pair("xbias.xpd_g1", "drain-body", "g1", "vss", False, -1)
CASCODE = Pair("xinput.xm2", "drain-source", "out1", "xinput_x1", True, 0)
PAIRS = [LATER, RESTING, INPUT, JUNCTION, CASCODE]


def result(rest, peaks, earlier=None):
    return {"rest": rest, "peaks": list(peaks), "earlier": list(earlier or peaks), "forward": None}


def results(changes=None):
    found = {
        INPUT: result(0.9, [1.5, 1.9, 2.1]),
        LATER: result(0.7, [1.9, 2.3, 2.5]),
        RESTING: result(-1.8, [1.8, 1.81, 1.83]),
        JUNCTION: result(-0.5, [3.0, 3.0, 3.0]),
        CASCODE: result(1.6, [1.95, 2.0, 2.05]),
    }
    found.update(changes or {})
    return found


def test_counted_pairs_of_each_state():
    assert overload_bench.counted_pairs("active", PAIRS) == [LATER, RESTING, INPUT, CASCODE]
    assert overload_bench.counted_pairs("active_lp", PAIRS) == [LATER, RESTING, INPUT, CASCODE]
    assert overload_bench.counted_pairs("pd", PAIRS) == [INPUT]
    with pytest.raises(MeasureError):
        overload_bench.counted_pairs("standby", PAIRS)


def test_low_power_rating_is_named_for_its_state():
    summary = overload_bench.summarize("active_lp", PAIRS, results(), 1.8, LEVELS)
    assert summary["pair"] == LATER and summary["cascode"] is None and summary["beside"] == []
    lines = overload_bench.figure_lines("active_lp", summary)
    assert lines[0] == f"active_lp_rating_dbm = {-4 + 2 * 0.08 / 0.4:.4g}"
    row = overload_bench.summary_row("active_lp", summary, "tt", "1.8", "27")
    assert row["state"] == "active_lp" and row["cascode_dbm"] == "" and row["at_supply"] == ""


def test_active_rating_takes_every_held_pair():
    summary = overload_bench.summarize("active", PAIRS, results(), 1.8, LEVELS)
    assert summary["pair"] == LATER and summary["dbm"] == pytest.approx(-4 + 2 * 0.08 / 0.4)
    assert summary["beside"] == []


def test_pair_off_the_input_nodes_never_sets_the_power_down_rating():
    summary = overload_bench.summarize("pd", PAIRS, results(), 1.8, LEVELS)
    assert summary["pair"] == INPUT and summary["dbm"] == pytest.approx(-2 + 2 * 0.08 / 0.2)
    beside = summary["beside"]
    assert [entry[0] for entry in beside] == [RESTING, CASCODE]
    assert beside[0][1] == pytest.approx(-1.8)
    assert beside[0][2] == pytest.approx(1.81 + 0.4 * 0.02)


def test_cascode_is_printed_beside_with_its_own_crossing_and_never_sets_the_power_down_rating():
    summary = overload_bench.summarize("pd", PAIRS, results(), 1.8, LEVELS)
    assert summary["pair"] == INPUT
    dbm, bound, peak = summary["cascode"]
    assert (dbm, bound, peak) == (pytest.approx(-4 + 2 * 0.03 / 0.05), "", 2.05)
    lines = overload_bench.figure_lines("pd", summary)
    assert "pd_cascode_dbm = -2.8" in lines and "pd_cascode_peak_v = 2.05" in lines
    reversed_pair = CASCODE._replace(first="xinput.x1", second="out1")
    pairs = [LATER, RESTING, INPUT, JUNCTION, reversed_pair]
    found = results()
    found[reversed_pair] = found.pop(CASCODE)
    assert overload_bench.summarize("pd", pairs, found, 1.8, LEVELS)["pair"] == INPUT
    assert overload_bench.summarize("active", PAIRS, results(), 1.8, LEVELS)["cascode"] is None


def test_power_down_without_the_cascode_pair_fails():
    with pytest.raises(MeasureError, match="cascode"):
        overload_bench.summarize("pd", PAIRS[:-1], results(), 1.8, LEVELS)


def test_power_down_rating_at_the_lowest_level_is_marked():
    summary = overload_bench.summarize("pd", PAIRS, results({INPUT: result(1.98, [2.0, 2.1, 2.2])}), 1.98, LEVELS)
    assert (summary["dbm"], summary["bound"], summary["pair"]) == (-4, "at_or_below", INPUT)
    lines = overload_bench.figure_lines("pd", summary)
    assert lines[0] == "pd_rating_at_or_below_dbm = -4"
    assert "at or below the lowest level" in lines[1]


def test_no_crossing_is_printed_above_the_top_level():
    quiet = result(0.5, [1.0, 1.1, 1.2])
    summary = overload_bench.summarize("active", PAIRS, results({INPUT: quiet, LATER: quiet, RESTING: quiet, CASCODE: quiet}),
                                       1.8, LEVELS)
    lines = overload_bench.figure_lines("active", summary)
    assert lines[0] == "active_rating_above_dbm = 0"
    assert "no counted pair" in lines[1]
    assert not any(line.startswith("active_rating_dbm") for line in lines)


def test_setting_pair_moving_at_a_straddling_level_voids_the_rating():
    moving = result(0.9, [1.5, 1.9, 2.1], earlier=[1.5, 1.8, 2.1])
    summary = overload_bench.summarize("pd", PAIRS, results({INPUT: moving}), 1.8, LEVELS)
    assert [entry[:2] for entry in summary["unsettled"]] == [(-2, INPUT)]


def test_far_pair_moving_is_only_noted():
    moving = result(0.7, [0.5, 0.6, 0.7], earlier=[0.5, 0.5, 0.7])
    summary = overload_bench.summarize("active", PAIRS, results({LATER: moving}), 1.8, LEVELS)
    assert summary["unsettled"] == []
    assert [entry[:2] for entry in summary["noted"]] == [(-2, LATER)]


def test_pair_near_the_limit_moving_below_the_rating_voids_it():
    moving = result(1.8, [1.8, 1.81, 1.83], earlier=[1.8, 1.6, 1.83])
    summary = overload_bench.summarize("active", PAIRS, results({RESTING: moving}), 1.8, LEVELS)
    assert [entry[:2] for entry in summary["unsettled"]] == [(-2, RESTING)]


def test_summary_and_table_files(tmp_path):
    summary = overload_bench.summarize("pd", PAIRS, results(), 1.8, LEVELS)
    row = overload_bench.summary_row("pd", summary, "tt", "1.8", "27")
    assert row["rating_dbm"] == "-1.2" and row["bound"] == "" and row["pair"].startswith("xbias.xtg1p gate-source")
    assert row["at_supply"].startswith("xinput.xm2 gate-drain (vbc to out1) rest -1.8 V peak 1.818 V")
    assert (row["cascode_dbm"], row["cascode_bound"], row["cascode_peak_v"]) == ("-2.8", "", "2.05")

    found = results()
    found[JUNCTION]["forward"] = [0.1, 0.2, 0.3]
    overload_bench.write_table(tmp_path / "table.csv", PAIRS, found, LEVELS, counted=[INPUT])
    rows = list(csv.reader((tmp_path / "table.csv").open()))
    assert rows[0] == ["device", "pair", "first", "second", "counted", "rest_v", "-4", "-2", "0"]
    assert rows[3] == ["xbias.xtg1p", "gate-source", "fc_b", "g1", "1", "0.9", "1.5", "1.9", "2.1"]
    assert rows[5] == ["xbias.xpd_g1", "drain-body forward", "g1", "vss", "0", "0.5", "0.1", "0.2", "0.3"]


def test_a_run_in_one_mode_is_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text((CASES / "overload_core_flat.spice").read_text())
    for name, value in (("CORNER", "tt"), ("VDD", "1.8"), ("TEMP", "27"), ("DIR", tmp_path),
                        ("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice"),
                        ("LOW_POWER", "1.0")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert overload_bench.main() == 1
    assert "sets lp in each state" in capsys.readouterr().err
    assert not list(tmp_path.glob("overload_*.sp"))
