import numpy as np
import pytest

import pd_rest_bench
from conftest import ROOT
from netlist import BenchError
from stress import Pair
from wrdata import MeasureError

CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "overload_core_schematic.spice"

PULL_DOWN = Pair("xbias.xpd_g1", "gate-drain", "xbias_en_b", "g1", True, 0)
CASCODE = Pair("xinput.xm2", "gate-source", "vbc", "xinput_x1", True, 0)


def plan(text=None):
    return pd_rest_bench.plan(text if text is not None else (CASES / "overload_core_flat.spice").read_text(),
                              SCHEMATIC)


def flat_waves(levels, drift=None, stop=pd_rest_bench.STOP_S):
    time = np.linspace(0, stop, 201)
    waves = {"time": time, "vss": np.zeros_like(time)}
    for net, volts in levels.items():
        waves[net] = np.full_like(time, volts) + (drift.get(net, 0) * time / stop if drift else 0)
    return waves


# PLAN

def test_only_gate_pairs_with_a_terminal_on_the_input_nodes_count():
    pairs, probes = plan()
    labels = {(pair.device, pair.kind) for pair in pairs}
    assert ("xbias.xpd_g1", "gate-drain") in labels
    assert ("xbias.xtg1p", "gate-source") in labels
    assert ("xinput.xm2", "gate-source") in labels
    assert ("xinput.xm1", "gate-body") in labels
    # the cascode's gate against its drain rests at the supply by the specification's power-down
    assert ("xinput.xm2", "gate-drain") not in labels
    assert ("xbias.xpd_g1", "gate-source") not in labels
    assert ("xbias.xtg1p", "gate-body") not in labels
    assert not any(pair.kind in ("drain-source", "drain-body", "source-body") for pair in pairs)
    assert not any(pair.device in ("xgain.xm3", "xbias.xpd_g2") for pair in pairs)
    assert probes["xbias_fc_b"] == "xdut.xbias_fc_b" and probes["vdd"] == "vdd"


def test_plan_fails_without_a_transistor_on_an_input_node():
    text = "\n".join(line for line in (CASES / "overload_core_flat.spice").read_text().splitlines()
                     if not line.startswith(("X0 ", "X1 ", "X2 ")))
    with pytest.raises(BenchError, match="xinput.x1"):
        plan(text)


def test_deck_is_filled():
    _, probes = plan()
    deck = pd_rest_bench.deck_text(probes)
    assert "$" not in deck and ".tran 1n 2e-07" in deck and "v(xdut.xbias_en_b)" in deck
    assert "ven en_pad 0 0\n" in deck


# FIGURES

def test_rests_of_known_levels():
    waves = flat_waves({"xbias_en_b": 1.8, "g1": 0.02, "vbc": 0.0, "xinput_x1": 0.06})
    rests = pd_rest_bench.rests([PULL_DOWN, CASCODE], waves)
    assert rests[PULL_DOWN] == pytest.approx(1.78)
    assert rests[CASCODE] == pytest.approx(-0.06)


def test_drift_fails():
    waves = flat_waves({"xbias_en_b": 1.8, "g1": 0.0}, drift={"g1": 0.01})
    with pytest.raises(MeasureError, match="not at rest"):
        pd_rest_bench.rests([PULL_DOWN], waves)


@pytest.mark.parametrize("order", [(PULL_DOWN, CASCODE), (CASCODE, PULL_DOWN)])
def test_largest_magnitude_wins_in_either_order(order):
    rests = {PULL_DOWN: 0.9, CASCODE: -1.2}
    found = {pair: rests[pair] for pair in order}
    assert pd_rest_bench.largest(found) == CASCODE


@pytest.mark.parametrize("order", [(PULL_DOWN, CASCODE), (CASCODE, PULL_DOWN)])
def test_tie_goes_to_the_first_listed(order):
    assert pd_rest_bench.largest({pair: 1.8 for pair in order}) == order[0]


def test_fraction_of_the_supply():
    worst, figures = pd_rest_bench.figures({PULL_DOWN: 0.9, CASCODE: -0.06}, 1.8)
    assert worst == PULL_DOWN
    assert figures == {"gate_rest_v": pytest.approx(0.9), "gate_rest_fraction": pytest.approx(0.5)}
    _, figures = pd_rest_bench.figures({PULL_DOWN: -1.98}, 1.98)
    assert figures["gate_rest_fraction"] == pytest.approx(1.0)


def test_no_pair_or_no_supply_fails():
    with pytest.raises(MeasureError):
        pd_rest_bench.figures({}, 1.8)
    with pytest.raises(MeasureError):
        pd_rest_bench.figures({PULL_DOWN: 0.9}, 0.0)
