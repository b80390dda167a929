import numpy as np
import pytest

import iip3_post

STEP = 40e-12
STOP = 1e-6
LOWER_DBM = -50.0
UPPER_DBM = -40.0
COLUMNS = ["time", "v(src_l)", "v(src_h)", "v(rfl_out)", "v(rfh_out)", "v(xlow.out1)", "v(xlow.out2)"]
NODE_COLUMNS = {"out1": "v(xlow.out1)", "out2": "v(xlow.out2)", "rf_out": "v(rfl_out)"}

# CUBIC
# y = 12 x - 900 x^3 at the port, which sees half the open-circuit voltage of a matched source.
# A_IIP3 = sqrt(4/3 * 12 / 900) = 0.1333 V at the port, 0.2667 V open-circuit, so
# P = 0.2667^2 / (8 * 50) = 0.178 mW per tone, -7.50 dBm.
A1 = 12.0
A3 = -900.0
CUBIC_IIP3_DBM = -7.50
CUBIC_GAIN_DB = 21.58  # 20 log10(12)


def open_circuit(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def tone(time, hertz, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * hertz * time + phase)


def source(time, dbm, balance_db=0.0):
    amplitude = open_circuit(dbm)
    return tone(time, 920e6, amplitude) + tone(time, 922e6, amplitude * 10 ** (balance_db / 20), 0.7)


def polynomial(*coefficients):
    """Memoryless response to the port voltage, coefficients of x, x^2, x^3 and so on."""
    def respond(time, open_voltage, dbm):
        port = open_voltage / 2
        return 0.6 + sum(c * port ** (n + 1) for n, c in enumerate(coefficients))
    return respond


def spectra(lower_side, upper_side, gain=10.0):
    """Output tones of a given gain and IM3 products set by each side's (IIP3, slope) at the lower level."""
    def respond(time, open_voltage, dbm):
        fundamental = gain * open_circuit(dbm) / 2
        wave = tone(time, 920e6, fundamental, 0.2) + tone(time, 922e6, fundamental, 0.9)
        for hertz, (iip3_dbm, slope), phase in ((918e6, lower_side, 1.3), (924e6, upper_side, 2.1)):
            im3_db = 20 * np.log10(gain * open_circuit(LOWER_DBM) / 2) - 2 * (iip3_dbm - LOWER_DBM)
            im3_db += slope * (dbm - LOWER_DBM)
            wave += tone(time, hertz, 10 ** (im3_db / 20), phase)
        return wave
    return respond


def run_columns(respond, step=STEP, stop=STOP, time=None):
    """Columns of a run; a response given as one wave stands for every node, as a dict for each node."""
    if time is None:
        time = np.arange(round(stop / step) + 1) * step
    columns = {"time": time}
    for suffix, dbm in zip("lh", (LOWER_DBM, UPPER_DBM)):
        columns[f"v(src_{suffix})"] = source(time, dbm)
        waves = respond(time, columns[f"v(src_{suffix})"], dbm)
        if not isinstance(waves, dict):
            waves = dict.fromkeys(NODE_COLUMNS, waves)
        if suffix == "l":
            columns.update({column: waves[node] for node, column in NODE_COLUMNS.items()})
        else:
            columns["v(rfh_out)"] = waves["rf_out"]
    return {name: columns[name] for name in COLUMNS}


def write_run(folder, columns):
    with open(folder / "iip3.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.12e")
    return folder


def measure(folder):
    return iip3_post.judged(iip3_post.figures(iip3_post.read_waves(folder / "iip3.txt")))


@pytest.fixture(scope="module")
def cubic_run(tmp_path_factory):
    return write_run(tmp_path_factory.mktemp("cubic"), run_columns(polynomial(A1, 0.0, A3)))


# KNOWN INTERCEPT

def test_cubic_gives_its_intercept_and_gain(cubic_run):
    results = measure(cubic_run)
    assert results["iip3_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=0.1)
    assert results["iip3_lower_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=0.1)
    assert results["iip3_upper_dbm"] == pytest.approx(CUBIC_IIP3_DBM, abs=0.1)
    assert results["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert results["fund_slope"] == pytest.approx(1.0, abs=0.01)
    assert results["gain_db"] == pytest.approx(CUBIC_GAIN_DB, abs=0.01)
    assert results["p1db_margin_db"] == pytest.approx(CUBIC_IIP3_DBM - 9.6 - UPPER_DBM, abs=0.1)


# BY STAGE
# Three cascaded cubics, each on the AC part of the node before. To third order the cascade's
# cubic term at stage n is c3 = b1 * c3_before + b3 * c1_before^3, and the intercept at the port is
# sqrt(4/3 * c1 / |c3|), 2 V open-circuit for each port volt.
STAGES = {"out1": (8.0, -100.0), "out2": (2.0, -0.5), "rf_out": (0.9, -0.02)}
STAGE_DC = {"out1": 1.5, "out2": 1.55, "rf_out": 0.65}


def cascade_intercepts():
    intercepts, c1, c3 = {}, 1.0, 0.0
    for node, (b1, b3) in STAGES.items():
        c1, c3 = b1 * c1, b1 * c3 + b3 * c1 ** 3
        amplitude = 2 * np.sqrt(4 / 3 * c1 / abs(c3))
        intercepts[node] = 10 * np.log10(amplitude ** 2 / (8 * 50 * 1e-3))
    return intercepts


# out1 +0.28 dBm, out2 -3.30 dBm and rf_out -4.09 dBm, so the last node sets the total
CASCADE_DBM = {"out1": 0.28, "out2": -3.30, "rf_out": -4.09}


def cascade(time, open_voltage, dbm):
    waves, wave = {}, open_voltage / 2
    for node, (b1, b3) in STAGES.items():
        wave = b1 * wave + b3 * wave ** 3
        waves[node] = STAGE_DC[node] + wave
    return waves


def test_cascade_constants():
    assert cascade_intercepts() == pytest.approx(CASCADE_DBM, abs=0.01)


def test_cascade_gives_intercept_at_each_stage(tmp_path):
    results = measure(write_run(tmp_path, run_columns(cascade)))
    for node, dbm in CASCADE_DBM.items():
        assert results[f"iip3_{node}_dbm"] == pytest.approx(dbm, abs=0.05), node
    assert results["iip3_dbm"] == results["iip3_rf_out_dbm"]
    assert results["gain_db"] == pytest.approx(20 * np.log10(8 * 2 * 0.9), abs=0.01)


def stage_spectra(intercepts, gains={"out1": 8.0, "out2": 12.0, "rf_out": 10.0}):
    """Each node's tones and its IM3 products, set by that node's (lower, upper) intercepts at slope 3."""
    def respond(time, open_voltage, dbm):
        return {node: spectra((lower, 3.0), (upper, 3.0), gains[node])(time, open_voltage, dbm)
                for node, (lower, upper) in intercepts.items()}
    return respond


@pytest.mark.parametrize("intercepts, expected", [
    ({"out1": (-4.0, -6.0), "out2": (-11.0, -8.0), "rf_out": (-12.5, -13.0)},
     {"out1": -6.0, "out2": -11.0, "rf_out": -13.0}),
    ({"out1": (-6.0, -4.0), "out2": (-8.0, -11.0), "rf_out": (-13.0, -12.5)},
     {"out1": -6.0, "out2": -11.0, "rf_out": -13.0}),
    ({"out1": (-13.0, -12.0), "out2": (-9.0, -9.5), "rf_out": (-7.0, -7.5)},
     {"out1": -13.0, "out2": -9.5, "rf_out": -7.5}),
], ids=["sides_one_way", "sides_other_way", "first_stage_worst"])
def test_each_stage_gives_its_worse_side(tmp_path, intercepts, expected):
    results = measure(write_run(tmp_path, run_columns(stage_spectra(intercepts))))
    for node, dbm in expected.items():
        assert results[f"iip3_{node}_dbm"] == pytest.approx(dbm, abs=0.01), node
    assert results["iip3_dbm"] == pytest.approx(expected["rf_out"], abs=0.01)


@pytest.mark.parametrize("column", ["v(xlow.out1)", "v(xlow.out2)"])
def test_missing_stage_column_fails(tmp_path, column):
    columns = run_columns(cascade, stop=0.05e-6)
    del columns[column]
    with pytest.raises(iip3_post.MeasureError, match=rf"lacks v\(xlow\.out[12]\)"):
        iip3_post.read_waves(write_run(tmp_path, columns) / "iip3.txt")


def test_dead_stage_fails(tmp_path):
    columns = run_columns(cascade)
    columns["v(xlow.out2)"][:] = 1.55
    with pytest.raises(iip3_post.MeasureError, match="of out2 moves|under P1dB at out2"):
        measure(write_run(tmp_path, columns))


@pytest.mark.parametrize("node", ["out1", "out2"])
def test_compressed_stage_fails(tmp_path, node):
    intercepts = {"out1": (-6.0, -6.0), "out2": (-9.0, -9.0), "rf_out": (-12.0, -12.0)}
    intercepts[node] = (-22.0, -21.0)
    with pytest.raises(iip3_post.MeasureError, match=rf"sits 8\.40 dB under P1dB at {node}, not 10"):
        measure(write_run(tmp_path, run_columns(stage_spectra(intercepts))))


def test_unsettled_stage_fails(tmp_path):
    columns = run_columns(cascade)
    time = columns["time"]
    port = columns["v(src_l)"] / 2
    columns["v(xlow.out1)"] += -400 * np.exp(-time / 200e-9) * (8 * port) ** 3
    with pytest.raises(iip3_post.MeasureError, match="of out1 moves"):
        measure(write_run(tmp_path, columns))


def test_garbled_stage_value_fails(tmp_path):
    write_run(tmp_path, run_columns(cascade, stop=0.05e-6))
    path = tmp_path / "iip3.txt"
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[COLUMNS.index("v(xlow.out2)")] = "nan"
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(iip3_post.MeasureError, match="not finite"):
        iip3_post.read_waves(path)


# WORSE SIDE

@pytest.mark.parametrize("lower_side, upper_side", [
    ((-12.0, 3.1), (-9.0, 2.9)),
    ((-9.0, 2.9), (-12.0, 3.1)),
], ids=["lower_worse", "upper_worse"])
def test_worse_side_gives_intercept_and_slope(tmp_path, lower_side, upper_side):
    results = measure(write_run(tmp_path, run_columns(spectra(lower_side, upper_side))))
    assert results["iip3_lower_dbm"] == pytest.approx(lower_side[0], abs=0.01)
    assert results["iip3_upper_dbm"] == pytest.approx(upper_side[0], abs=0.01)
    assert results["iip3_dbm"] == pytest.approx(-12.0, abs=0.01)
    assert results["im3_slope"] == pytest.approx(3.1, abs=0.01)
    assert results["gain_db"] == pytest.approx(20.0, abs=0.01)


# COMPRESSION

# The fifth-order term opposes the cubic and halves IM3 at the upper level, so the slope reads 2.4
FIFTH = -0.5 * 0.75 * A3 / (3.125 * (open_circuit(UPPER_DBM) / 2) ** 2)


@pytest.mark.parametrize("respond, fault", [
    (spectra((-12.0, 2.0), (-12.0, 2.0)), "slope 2.000"),
    (polynomial(A1, 0.0, A3, 0.0, FIFTH), "slope 2.4"),
    (polynomial(A1, 0.0, -50600.0), r"sits 5\.\d+ dB under P1dB"),  # IIP3 -25 dBm
], ids=["slope_2", "fifth_order", "near_p1db"])
def test_compressed_level_fails(tmp_path, respond, fault):
    with pytest.raises(iip3_post.MeasureError, match=fault):
        measure(write_run(tmp_path, run_columns(respond)))


def test_main_prints_nothing_for_a_compressed_level(tmp_path, capsys):
    write_run(tmp_path, run_columns(spectra((-12.0, 2.0), (-12.0, 2.0))))
    assert iip3_post.main(["iip3_post.py", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "im3_slope" in output.err
    assert "outside 2.7 to 3.3" in output.err


# FAILING RUNS

def unsettled(time, open_voltage, dbm):
    # IM3 four times larger at the start, decaying over 200 ns
    return polynomial(A1, 0.0, A3 * (1 + 4 * np.exp(-time / 200e-9)))(time, open_voltage, dbm)


def swapped(columns):
    columns["v(src_l)"], columns["v(src_h)"] = columns["v(src_h)"], columns["v(src_l)"]
    columns["v(rfl_out)"], columns["v(rfh_out)"] = columns["v(rfh_out)"], columns["v(rfl_out)"]


def unbalanced(columns):
    columns["v(src_h)"] = source(columns["time"], UPPER_DBM, balance_db=0.3)


def no_source(columns):
    columns["v(src_l)"][:] = 0.0


@pytest.mark.parametrize("spoil, fault", [
    (swapped, "is not 5 dB above"),
    (unbalanced, "differ by 0.3"),
    (no_source, "zero amplitude"),
], ids=["swapped", "unbalanced", "no_source"])
def test_spoiled_run_fails(tmp_path, spoil, fault):
    columns = run_columns(polynomial(A1, 0.0, A3))
    spoil(columns)
    with pytest.raises(iip3_post.MeasureError, match=fault):
        measure(write_run(tmp_path, columns))


@pytest.mark.parametrize("respond, step, stop, fault", [
    (unsettled, STEP, STOP, "moves"),
    (polynomial(A1, 0.0, A3), 50e-12, STOP, "longer than a 25th"),
    (polynomial(A1, 0.0, A3), STEP, 0.7e-6, "do not hold"),
], ids=["unsettled", "coarse", "short"])
def test_unsettled_coarse_or_short_run_fails(tmp_path, respond, step, stop, fault):
    with pytest.raises(iip3_post.MeasureError, match=fault):
        measure(write_run(tmp_path, run_columns(respond, step, stop)))


def test_uneven_steps_fail(tmp_path):
    # Steps of 40, 20 and 20 ps in turn, as a step control that has taken over would leave them
    time = np.concatenate([[0.0], np.cumsum(np.tile([STEP, STEP / 2, STEP / 2], 12501))])
    with pytest.raises(iip3_post.MeasureError, match="longest"):
        measure(write_run(tmp_path, run_columns(polynomial(A1, 0.0, A3), time=time[time <= STOP])))


# FAILING INPUTS

def test_missing_file_fails(tmp_path):
    with pytest.raises(iip3_post.MeasureError, match="missing"):
        iip3_post.read_waves(tmp_path / "iip3.txt")


def test_missing_column_fails(tmp_path):
    columns = run_columns(polynomial(A1, 0.0, A3), stop=0.05e-6)
    del columns["v(rfh_out)"]
    with pytest.raises(iip3_post.MeasureError, match="lacks"):
        iip3_post.read_waves(write_run(tmp_path, columns) / "iip3.txt")


@pytest.mark.parametrize("edit", [
    lambda line: line.replace("e", "x", 1),
    lambda line: line.rsplit(" ", 1)[0],
], ids=["not_numeric", "short_line"])
def test_garbled_line_fails(tmp_path, edit):
    write_run(tmp_path, run_columns(polynomial(A1, 0.0, A3), stop=0.05e-6))
    path = tmp_path / "iip3.txt"
    lines = path.read_text().splitlines()
    lines[100] = edit(lines[100])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(iip3_post.MeasureError, match="line 101"):
        iip3_post.read_waves(path)


# WHOLE SCRIPT

def test_main_prints_every_figure(cubic_run, capsys):
    assert iip3_post.main(["iip3_post.py", str(cubic_run)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == iip3_post.FIGURES
    assert float(figures["iip3_dbm"]) == pytest.approx(CUBIC_IIP3_DBM, abs=0.1)
    assert float(figures["iip3_out1_dbm"]) == pytest.approx(CUBIC_IIP3_DBM, abs=0.1)
