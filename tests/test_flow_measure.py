import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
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
