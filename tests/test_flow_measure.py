import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "flow" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

BANNER = "OpenROAD 26Q2\n[INFO ORD-0030] Using 2 thread(s).\n"

THREE_VIOLATIONS = """\
violation type: Metal Spacing
\tsrcs: net:count\\[0\\]
\tbbox = (27.6850, 26.1250) - (27.9750, 26.2200) on Layer met1
violation type: Metal Spacing
\tsrcs: net:clknet_0_clk
\tbbox = (28.2100, 20.2100) - (28.5850, 20.5750) on Layer met3
violation type: Short
\tsrcs: net:count\\[0\\] net:count\\[1\\]
\tbbox = (29.6000, 26.2800) - (29.7400, 26.4200) on Layer met1
"""


def slack_text(slow_setup, slow_hold, fast_setup, fast_hold):
    return (BANNER + f"slack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 5, "detailedroute__route__drc_errors": count})


# SLACK

def test_worst_corner_is_picked_slow_first():
    slacks = bench.parse_slacks(slack_text("48.2721", "0.7634", "49.4184", "0.2373"))
    assert slacks == {"setup": 48.2721, "hold": 0.2373}


def test_worst_corner_is_picked_fast_first():
    slacks = bench.parse_slacks(slack_text("49.4184", "0.2373", "48.2721", "0.7634"))
    assert slacks == {"setup": 48.2721, "hold": 0.2373}


def test_negative_slack_stays_negative():
    slacks = bench.parse_slacks(slack_text("-1.2500", "0.1000", "3.0000", "-0.0420"))
    assert slacks == {"setup": -1.25, "hold": -0.042}


@pytest.mark.parametrize("text", [
    BANNER,
    slack_text("48.2721", "0.7634", "49.4184", "0.2373").replace("slack fast hold 0.2373\n", ""),
    slack_text("48.2721", "0.7634", "INF", "0.2373"),
    slack_text("48.2721", "0.7634", "49.4184", "0.23ns"),
    slack_text("48.2721", "0.7634", "49.4184", "0.2373").replace("fast hold", "typical hold"),
    slack_text("48.2721", "0.7634", "49.4184", "0.2373") + "slack fast hold 0.5000\n",
    slack_text("48.2721", "0.7634", "49.4184", "0.2373") + "slack fast\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(bench.FlowError):
        bench.parse_slacks(text)


# ROUTE VIOLATIONS

def test_clean_route_has_no_violation():
    assert bench.route_violations("", metrics(0)) == 0


def test_three_violations_are_counted():
    assert bench.route_violations(THREE_VIOLATIONS, metrics(3)) == 3


@pytest.mark.parametrize("report, counted", [
    (THREE_VIOLATIONS, metrics(0)),
    ("", metrics(3)),
    ("\tsrcs: net:count\\[0\\]\n", metrics(0)),
    (THREE_VIOLATIONS.replace("violation type: Short", "Short"), metrics(3)),
    (THREE_VIOLATIONS, "{}"),
    (THREE_VIOLATIONS, '{"detailedroute__route__drc_errors": "3"}'),
    (THREE_VIOLATIONS, '{"detailedroute__route__drc_errors": 3'),
])
def test_garbled_or_disagreeing_route_report_fails(report, counted):
    with pytest.raises(bench.FlowError):
        bench.route_violations(report, counted)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.read(tmp_path / "5_route_drc.rpt")


# KLAYOUT DRC

def drc_case(name):
    return (CASES / name).read_text()


def test_drc_markers_are_counted_by_rule():
    markers = bench.drc_markers(drc_case("drc_markers.lyrdb"))
    assert markers == {"m1.1": 2, "m1.2": 1, "m1.6": 3, "m1_OFFGRID": 1}
    assert sum(markers.values()) == 7


def test_clean_drc_has_no_marker():
    assert bench.drc_markers(drc_case("drc_clean.lyrdb")) == {}


@pytest.mark.parametrize("edit", [
    lambda text: "",
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("<report-database>", "<report>").replace("</report-database>", "</report>"),
    lambda text: text.replace("<top-cell>fogwake_seq</top-cell>", "<top-cell>sky130_fd_sc_hd__dfrtp_1</top-cell>"),
    lambda text: text.replace("<name>areaid_re_OFFGRID</name>", "<name>areaid_re_angle</name>"),
    lambda text: text.replace("<name>poly.1a</name>", "<name>poly.1b</name>"),
    lambda text: text.replace("<category>'m1.2'</category>", "<category>'m1.3'</category>"),
    lambda text: text.replace("<multiplicity>3</multiplicity>", "<multiplicity>three</multiplicity>"),
    lambda text: text.replace("<multiplicity>3</multiplicity>", "<multiplicity>0</multiplicity>"),
    lambda text: text.replace("<multiplicity>3</multiplicity>", ""),
    lambda text: text.replace(" <items>\n", "").replace(" </items>\n", ""),
], ids=["empty", "cut", "not_a_report", "wrong_top", "last_rule_missing", "feol_rule_missing", "unlisted_rule",
        "garbled_multiplicity", "zero_multiplicity", "no_multiplicity", "no_items"])
def test_garbled_drc_report_fails(edit):
    text = edit(drc_case("drc_markers.lyrdb"))
    with pytest.raises(bench.FlowError):
        bench.drc_markers(text)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(bench.FlowError):
        bench.read(tmp_path / "fogwake_seq.lyrdb")


def fake_klayout(folder, body):
    tools = folder / "bin"
    tools.mkdir()
    tool = tools / "klayout"
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    return str(tools)


def fake_kit(folder):
    deck = folder / "pdk" / bench.DRC_DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("")
    return str(folder / "pdk")


# The fake tool writes the file named after target= and nothing else, as the pin copy does
WRITE_TARGET = 'for word in "$@"; do case $word in target=*) : > "${word#target=}";; esac; done'


@pytest.mark.parametrize("body, kit", [
    ("exit 0", True),
    ("exit 1", True),
    ("kill -SEGV $$", True),
    (WRITE_TARGET, True),
    (WRITE_TARGET + '\ncase "$*" in *report=*) exit 1;; esac', True),
    (WRITE_TARGET + '\ncase "$*" in *report=*) kill -SEGV $$;; esac', True),
    (WRITE_TARGET, False),
], ids=["writes_nothing", "error", "crash", "no_report", "deck_error", "deck_crash", "no_deck"])
def test_drc_that_did_not_run_fails(tmp_path, monkeypatch, body, kit):
    monkeypatch.setenv("PATH", fake_klayout(tmp_path, body) + os.pathsep + os.environ["PATH"])
    monkeypatch.setenv("PDK_ROOT", fake_kit(tmp_path) if kit else str(tmp_path / "nokit"))
    with pytest.raises(bench.FlowError):
        bench.klayout_drc(tmp_path / "6_final.gds", tmp_path / "drc")


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", fake_kit(tmp_path))
    with pytest.raises(bench.FlowError):
        bench.klayout_drc(tmp_path / "6_final.gds", tmp_path / "drc")


def test_kit_deck_finds_planted_faults(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(bench.DESIGN)
    metal1 = layout.layer(68, 20)
    top.shapes(metal1).insert(db.Box(0, 0, 100, 100))  # 0.1 um square, narrow and small
    top.shapes(metal1).insert(db.Box(1000, 0, 1500, 500))
    top.shapes(metal1).insert(db.Box(1560, 0, 2060, 500))  # 0.06 um gap
    # met3 on the pin datatype alone, 0.2 um wide, seen only through the pin copy
    top.shapes(layout.layer(70, 16)).insert(db.Box(3000, 0, 3200, 1000))
    layout.write(str(tmp_path / "6_final.gds"))

    markers = bench.klayout_drc(tmp_path / "6_final.gds", tmp_path / "drc")
    assert markers == {"m1.1": 2, "m1.2": 1, "m1.6": 1, "m3.1": 1, "m3.6": 1}


def test_failed_bench_prints_no_figure(monkeypatch, capsys):
    def failed(work):
        raise bench.FlowError("the DRC did not run m1.1")

    monkeypatch.setattr(bench, "measure", failed)
    assert bench.main() != 0
    assert "=" not in capsys.readouterr().out


# FLOW VARIABLES

def variables_text(corners="slow fast"):
    return (f"CORNERS: {corners}\nRESULTS_DIR: /w/results\nREPORTS_DIR: /w/reports\nLOG_DIR: /w/logs\n"
            "SLOW_LIB_FILES: /pdk/ss.lib\nFAST_LIB_FILES: /pdk/ff.lib\n")


def test_flow_variables_are_read():
    found = bench.parse_variables(variables_text())
    assert found["CORNERS"] == "slow fast"
    assert found["SLOW_LIB_FILES"] == "/pdk/ss.lib"


@pytest.mark.parametrize("text", [
    variables_text("slow"),
    variables_text("slow fast typical"),
    variables_text().replace("FAST_LIB_FILES: /pdk/ff.lib\n", "FAST_LIB_FILES: \n"),
])
def test_wrong_flow_corners_fail(text):
    with pytest.raises(bench.FlowError):
        bench.parse_variables(text)
