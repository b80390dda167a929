import numpy as np
import pytest

import stress
from stress import Pair
from wrdata import MeasureError

TONE_HZ = 921e6
LEVELS = (-4, -2, 0)
REST = 20e-9
HOLD = 40e-9
WINDOW = 10e-9
SPANS = stress.level_windows(LEVELS, REST, HOLD, WINDOW)
REST_SPAN = (REST / 2, REST)

GATE_SOURCE = Pair("xinput.xm1", "gate-source", "g1", "rf_src", True, 0)
SOURCE_GATE = Pair("xinput.xm1", "gate-source", "rf_src", "g1", True, 0)
NMOS_JUNCTION = Pair("xbias.xpd_g1", "drain-body", "g1", "vss", False, -1)
PMOS_JUNCTION = Pair("xbias.xtg1p", "source-body", "g1", "vdd", False, 1)


def staircase(offset, amplitudes, step=1 / TONE_HZ / 400):
    """offset plus a 921 MHz sine of the given amplitude in each level, none during the rest."""
    time = np.arange(round((REST + len(amplitudes) * HOLD) / step) + 1) * step
    amplitude = np.zeros_like(time)
    for index, value in enumerate(amplitudes):
        amplitude[time > REST + index * HOLD] = value
    return time, offset + amplitude * np.sin(2 * np.pi * TONE_HZ * time)


def waves(offset=0.5, amplitudes=(1.2, 1.4, 1.6), supply=1.8):
    time, g1 = staircase(offset, amplitudes)
    return {"time": time, "g1": g1, "rf_src": np.zeros_like(time), "vss": np.zeros_like(time),
            "vdd": np.full_like(time, supply)}


def results_for(pairs, data):
    return stress.measure(pairs, data, REST_SPAN, SPANS)


# SOURCE

def test_available_power_of_the_50_ohm_source():
    assert stress.open_amplitude(0) == pytest.approx(0.6325, rel=1e-3)
    assert stress.open_amplitude(-30) == pytest.approx(0.02, rel=1e-6)
    assert stress.open_amplitude(10) == pytest.approx(2.0, rel=1e-6)


def test_envelope_holds_each_level_for_its_step():
    points = stress.envelope((-30, 0), rest=20e-9, hold=100e-9, ramp=2e-9)
    assert points[:2] == [(0.0, 0.0), (20e-9, 0.0)]
    assert points[2] == (pytest.approx(22e-9), pytest.approx(0.02))
    assert points[-1] == (pytest.approx(220e-9), pytest.approx(0.6325, rel=1e-3))
    assert stress.stop_time((-30, 0), rest=20e-9, hold=100e-9) == pytest.approx(220e-9)


def test_windows_are_the_last_two_of_each_level():
    assert SPANS[0] == (pytest.approx((40e-9, 50e-9)), pytest.approx((50e-9, 60e-9)))
    assert SPANS[2][1] == pytest.approx((130e-9, 140e-9))


# MEASUREMENT

def test_rest_and_peaks_of_a_known_sine():
    result = results_for([GATE_SOURCE], waves())[GATE_SOURCE]
    assert result["rest"] == pytest.approx(0.5, abs=1e-9)
    assert result["peaks"] == pytest.approx([1.7, 1.9, 2.1], abs=1e-4)


def test_pair_turned_round_rests_negative_with_the_same_peaks():
    result = results_for([SOURCE_GATE], waves())[SOURCE_GATE]
    assert result["rest"] == pytest.approx(-0.5, abs=1e-9)
    assert result["peaks"] == pytest.approx([1.7, 1.9, 2.1], abs=1e-4)


def test_peak_is_the_largest_magnitude_on_either_side():
    result = results_for([GATE_SOURCE], waves(offset=-0.3))[GATE_SOURCE]
    assert result["peaks"] == pytest.approx([1.5, 1.7, 1.9], abs=1e-4)


def test_forward_bias_of_each_junction_type():
    data = waves(offset=0.5, amplitudes=(0.4, 0.8, 2.6), supply=1.8)
    results = results_for([NMOS_JUNCTION, PMOS_JUNCTION, GATE_SOURCE], data)
    # NMOS: body above g1, which dips to 0.1, -0.3 and -2.1 V
    assert results[NMOS_JUNCTION]["forward"] == pytest.approx([-0.1, 0.3, 2.1], abs=1e-4)
    # PMOS: g1 above its well on vdd, g1 reaching 0.9, 1.3 and 3.1 V
    assert results[PMOS_JUNCTION]["forward"] == pytest.approx([-0.9, -0.5, 1.3], abs=1e-4)
    assert results[GATE_SOURCE]["forward"] is None


def test_settled_and_unsettled_levels():
    data = waves()
    grow = (data["time"] > SPANS[1][1][0]) & (data["time"] <= SPANS[1][1][1])
    data["g1"] = np.where(grow, 0.5 + (data["g1"] - 0.5) * 1.05, data["g1"])
    results = results_for([GATE_SOURCE], data)
    found = stress.unsettled(results, [GATE_SOURCE], LEVELS)
    assert [(level, pair) for level, pair, _, _ in found] == [(-2, GATE_SOURCE)]
    assert found[0][2] == pytest.approx(1.9, abs=1e-4) and found[0][3] == pytest.approx(1.97, abs=1e-4)
    assert stress.unsettled(results_for([GATE_SOURCE], waves()), [GATE_SOURCE], LEVELS) == []


def test_missing_net_fails():
    data = waves()
    del data["rf_src"]
    with pytest.raises(MeasureError, match="rf_src"):
        results_for([GATE_SOURCE], data)


def test_run_too_short_for_a_window_fails():
    data = waves()
    keep = data["time"] < 100e-9
    with pytest.raises(MeasureError, match="three points"):
        results_for([GATE_SOURCE], {net: values[keep] for net, values in data.items()})


# RATING

def test_rating_is_interpolated_between_the_straddling_levels():
    assert stress.crossing(LEVELS, [1.7, 1.9, 2.1]) == (pytest.approx(-1.2), "")
    assert stress.crossing(LEVELS, [1.0, 1.98, 2.1]) == (pytest.approx(-2.0), "")
    assert stress.crossing([-30, -28], [1.5, 2.5]) == (pytest.approx(-29.04), "")


def test_rating_at_the_lowest_level_and_above_the_top():
    assert stress.crossing(LEVELS, [1.98, 2.0, 2.1]) == (-4, "at_or_below")
    assert stress.crossing(LEVELS, [1.0, 1.2, 1.97]) == (0, "above")


def test_crossing_needs_a_peak_for_every_level():
    with pytest.raises(MeasureError):
        stress.crossing(LEVELS, [1.0, 2.0])


def test_known_waveform_rates_at_the_interpolated_level():
    results = results_for([GATE_SOURCE], waves())
    assert stress.rating(results, [GATE_SOURCE], LEVELS) == (pytest.approx(-1.2, abs=2e-3), "", GATE_SOURCE)


EARLY = Pair("xbias.xtg1p", "gate-source", "fc_b", "g1", True, 0)
LATE = Pair("xinput.xm1", "gate-source", "g1", "rf_src", True, 0)
PEAKS = {EARLY: {"peaks": [1.5, 2.0, 2.2]}, LATE: {"peaks": [1.5, 1.8, 2.2]}}


@pytest.mark.parametrize("order", [(EARLY, LATE), (LATE, EARLY)])
def test_earlier_crossing_wins_in_either_order(order):
    dbm, bound, pair = stress.rating(PEAKS, list(order), LEVELS)
    assert pair == EARLY and bound == "" and dbm == pytest.approx(-2 - 2 * 0.02 / 0.5)


@pytest.mark.parametrize("order", [(EARLY, LATE), (LATE, EARLY)])
def test_tie_at_the_lowest_level_goes_to_the_first_listed(order):
    peaks = {EARLY: {"peaks": [2.0, 2.1, 2.2]}, LATE: {"peaks": [1.99, 2.1, 2.2]}}
    assert stress.rating(peaks, list(order), LEVELS) == (-4, "at_or_below", order[0])


def test_no_crossing_reads_above_the_top_level():
    peaks = {EARLY: {"peaks": [1.0, 1.1, 1.2]}}
    assert stress.rating(peaks, [EARLY], LEVELS) == (0, "above", None)


def test_nothing_counted_fails():
    with pytest.raises(MeasureError):
        stress.rating(PEAKS, [], LEVELS)


def test_peak_at_a_rating_between_levels():
    assert stress.peak_at(LEVELS, [1.5, 2.0, 2.2], -3) == pytest.approx(1.75)
    assert stress.peak_at(LEVELS, [1.5, 2.0, 2.2], -4) == pytest.approx(1.5)


def test_upper_level_of_each_bound():
    assert stress.upper_level(LEVELS, -2.5, "") == 1
    assert stress.upper_level(LEVELS, -2, "") == 1
    assert stress.upper_level(LEVELS, -4, "at_or_below") == 0
    assert stress.upper_level(LEVELS, 0, "above") == 2


# PAIRS

def test_pairs_on_the_input_nodes():
    assert stress.input_pair(Pair("xinput.xm2", "gate-source", "vbc", "xinput_x1", True, 0))
    assert stress.input_pair(Pair("xinput.xm2", "gate-source", "vbc", "xinput.x1", True, 0))
    assert not stress.input_pair(Pair("xinput.xm2", "gate-drain", "vbc", "out1", True, 0))


def test_at_supply_takes_the_magnitude_within_a_tenth_of_a_volt():
    pairs = [Pair(name, "gate-drain", "a", "b", True, 0) for name in ("x1", "x2", "x3")]
    pairs.append(Pair("x4", "drain-body", "a", "b", False, 0))
    results = {pairs[0]: {"rest": -1.75}, pairs[1]: {"rest": 1.65}, pairs[2]: {"rest": 1.8},
               pairs[3]: {"rest": 1.8}}
    assert stress.at_supply(results, pairs, 1.8) == [pairs[0], pairs[2]]


# TABLES

def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


PROBES = {"g1": "xdut.g1", "rf_src": "rf_src", "vss": "0"}


def test_table_is_read_by_net(tmp_path):
    write_table(tmp_path / "run.txt", ["time", "v(xdut.g1)", "v(rf_src)"], [[0, 0.5, 0.0], [1e-9, 0.7, 0.1]])
    data = stress.read_waves(tmp_path / "run.txt", PROBES)
    assert list(data["g1"]) == [0.5, 0.7] and list(data["rf_src"]) == [0.0, 0.1] and list(data["vss"]) == [0, 0]


def test_table_without_a_column_fails(tmp_path):
    write_table(tmp_path / "run.txt", ["time", "v(xdut.g1)"], [[0, 0.5], [1e-9, 0.7]])
    with pytest.raises(MeasureError, match="rf_src"):
        stress.read_waves(tmp_path / "run.txt", PROBES)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "run.txt").write_text("time v(xdut.g1) v(rf_src)\n0 0.5 0\n1e-9 0.7\n")
    with pytest.raises(MeasureError, match="line 3"):
        stress.read_waves(tmp_path / "run.txt", PROBES)
    (tmp_path / "run.txt").write_text("time v(xdut.g1) v(rf_src)\n0 0.5 0\n1e-9 0.7 oops\n")
    with pytest.raises(MeasureError, match="not numeric"):
        stress.read_waves(tmp_path / "run.txt", PROBES)


def test_missing_table_and_time_running_back_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        stress.read_waves(tmp_path / "run.txt", PROBES)
    write_table(tmp_path / "run.txt", ["time", "v(xdut.g1)", "v(rf_src)"], [[1e-9, 0.5, 0.0], [0, 0.7, 0.1]])
    with pytest.raises(MeasureError, match="time"):
        stress.read_waves(tmp_path / "run.txt", PROBES)
