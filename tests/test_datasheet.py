import json
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

GAIN = {"name": "gain", "min": 14, "unit": "dB"}
NF = {"name": "nf", "max": 4.5, "unit": "dB"}


def worst_cell(table):
    return table.splitlines()[-1].split("|")[-3].strip()


@pytest.mark.parametrize("values, expected", [
    ({"tt": 20.9, "ss_cold": 19.6}, "19.6 (ss_cold)"),
    ({"tt": 19.6, "ss_cold": 20.9}, "19.6 (tt)"),
])
def test_worst_of_a_lower_bound_is_the_least(values, expected):
    assert worst_cell(datasheet.rows_table([GAIN], {"gain": values})) == expected


@pytest.mark.parametrize("values, expected", [
    ({"tt": 2.5, "ss_hot": 3.5}, "3.5 (ss_hot)"),
    ({"tt": 3.5, "ss_hot": 2.5}, "3.5 (tt)"),
])
def test_worst_of_an_upper_bound_is_the_greatest(values, expected):
    assert worst_cell(datasheet.rows_table([NF], {"nf": values})) == expected


def test_a_missed_row_says_so():
    line = datasheet.rows_table([NF], {"nf": {"tt": 2.5, "ss_hot": 4.6}}).splitlines()[-1]
    assert line.rstrip(" |").endswith("missed")


def test_a_row_without_values_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows_table([GAIN], {})


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_rows(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nnf,tt,oops,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_rows(tmp_path / "values.csv")


def test_figures_come_from_the_logs_and_a_missing_run_fails(tmp_path):
    folder = tmp_path / "sp" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("s11_max_db = -16.97\nmu_min = 2.04\nnote = text\n")
    (folder / "run.log").write_text("op: idd 4.76477 mA, out1 1.56 V\n")
    figures = datasheet.bench_figures(tmp_path, "sp", "tt")
    assert figures == {"s11_max_db": -16.97, "mu_min": 2.04, "op_idd_ma": 4.76477}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_figures(tmp_path, "sp", "ss_cold")


def write_envelope(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "envelope.csv").write_text("mode,corner,case,largest_bond_nh\n" + "\n".join(lines) + "\n")


def test_envelope_puts_each_case_under_its_mode_and_corner(tmp_path):
    lines = [f"{mode},{corner},{case},{offset + index}.{number}"
             for mode, offset in (("lp", 10), ("full", 0)) for index, corner in enumerate(datasheet.CORNERS)
             for number, case in enumerate(("vdd", "vss", "both"))]
    write_envelope(tmp_path, lines)
    table = datasheet.envelope_table(tmp_path).splitlines()
    full_vss = [cell.strip() for cell in table[3].split("|")[1:-1]]
    assert full_vss[:2] == ["full mode", "vss alone (vdd 0.01 nH)"]
    assert full_vss[2:] == [f"{index}.1 nH" for index in range(5)]
    lp_both = [cell.strip() for cell in table[7].split("|")[1:-1]]
    assert lp_both[:2] == ["lp", "vdd and vss together"]
    assert lp_both[2:] == [f"{10 + index}.2 nH" for index in range(5)]


def test_envelope_missing_or_short_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.envelope_table(tmp_path)
    full = [f"full,{corner},{case},3" for corner in datasheet.CORNERS for case in ("vdd", "vss", "both")]
    write_envelope(tmp_path, full)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.envelope_table(tmp_path)
    write_envelope(tmp_path, full + [f"nomode,{corner},{case},3" for corner in datasheet.CORNERS
                                     for case in ("vdd", "vss", "both")])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.envelope_table(tmp_path)
    (tmp_path / "envelope.csv").write_text("corner,case,largest_bond_nh\ntt,vdd,10\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.envelope_table(tmp_path)


RATING_LINES = [
    "{state},{corner},1.8,27,{value},,{pair},",
    "pd,{corner},1.8,27,{value},{bound},xinput.xm1 gate-drain (g1 to xinput_x1),"
    "xgain.xm3 gate-drain (g2 to out2) rest -1.8 V peak 1.801 V; xfollow.xm4 gate-drain (gf to vdd_rf) rest -1.8 V peak 1.8 V,"
    "{cascode},{cascode_bound},2.3",
]


LP_RATINGS = [-16.2, -17.5, -15.0, -14.0, -16.0]


def write_ratings(folder, active, pd, pd_bounds=None, cascode=-10.8, active_lp=LP_RATINGS):
    lines = ["state,corner,vdd,temp_c,rating_dbm,bound,pair,at_supply,cascode_dbm,cascode_bound,cascode_peak_v"]
    for corner, value in zip(datasheet.CORNERS, active):
        lines.append(RATING_LINES[0].format(state="active", corner=corner, value=value,
                                            pair="xinput.xm1 gate-source (g1 to rf_src)") + ",,,")
    for corner, value in zip(datasheet.CORNERS, active_lp):
        lines.append(RATING_LINES[0].format(state="active_lp", corner=corner, value=value,
                                            pair="xbias.xtg2p gate-source (xbias.fc_b to g2)") + ",,,")
    for index, (corner, value) in enumerate(zip(datasheet.CORNERS, pd)):
        bound = pd_bounds[index] if pd_bounds else ""
        lines.append(RATING_LINES[1].format(corner=corner, value=value, bound=bound, cascode=cascode,
                                            cascode_bound="at_or_below" if cascode == -30 else ""))
    (folder / "ratings.csv").write_text("\n".join(lines) + "\n")


def cells(line):
    return [cell.strip() for cell in line.split("|")[1:-1]]


@pytest.mark.parametrize("reverse", [False, True])
def test_ratings_take_the_lowest_corner_in_either_order(tmp_path, reverse):
    active = [-2.7, -2.2, -2.6, -5.8, -4.4]
    pd = [5.0, 3.0, 4.0, 2.0, 6.0]
    active_lp = LP_RATINGS
    if reverse:
        active, pd, active_lp = active[::-1], pd[::-1], active_lp[::-1]
    write_ratings(tmp_path, active, pd, active_lp=active_lp)
    tables = datasheet.ratings_tables(tmp_path)
    worst = tables["ratings"].splitlines()
    expected, expected_lp = ("ff_cold", "ss_cold") if not reverse else ("ss_cold", "ff_cold")
    assert cells(worst[0])[1:] == ["Active (en high, lp low)", "Active in lp (en and lp high)",
                                   "Powered down (en low, lp low)"]
    assert cells(worst[2])[1:] == ["-5.8 dBm", "-17.5 dBm", "+2.0 dBm"]
    assert cells(worst[3])[1:] == [f"{expected} (1.8 V, 27 C)", f"{expected_lp} (1.8 V, 27 C)",
                                   f"{expected} (1.8 V, 27 C)"]
    assert cells(worst[4])[2].startswith("xbias.xtg2p gate-source")
    assert cells(worst[4])[3].startswith("xinput.xm1 gate-drain")
    corners = tables["ratings_corners"].splitlines()
    assert corners[2].count("dBm") == 5
    assert cells(corners[3])[0] == "active in lp (en and lp high)"
    assert cells(corners[3])[1:] == [f"{value:+.1f} dBm" for value in active_lp]
    assert corners[5].startswith("| cascode drain-source") and corners[5].count("-10.8 dBm") == 5
    assert corners[6].count("2.30 V") == 5
    assert "- xgain.xm3 gate-drain (g2 to out2) rest -1.8 V peak 1.801 V" in tables["ratings_resting"]


def test_ratings_bound_below_the_lowest_level_is_the_worst(tmp_path):
    write_ratings(tmp_path, [-2.0] * 5, [-28.0, -30.0, -20.0, -25.0, -22.0],
                  pd_bounds=["", "at_or_below", "", "", ""])
    worst = datasheet.ratings_tables(tmp_path)["ratings"].splitlines()
    assert cells(worst[2])[3] == "at or below -30.0 dBm" and cells(worst[3])[3].startswith("ss_cold")
    write_ratings(tmp_path, [-2.0] * 5, [10.0, 10.0, 4.0, 10.0, 10.0], pd_bounds=["above", "above", "", "above", "above"])
    worst = datasheet.ratings_tables(tmp_path)["ratings"].splitlines()
    assert cells(worst[2])[3] == "+4.0 dBm" and cells(worst[3])[3].startswith("ss_hot")


def test_ratings_missing_garbled_or_short_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make ratings"):
        datasheet.ratings_tables(tmp_path)
    write_ratings(tmp_path, [-2.0] * 4, [-10.0] * 5)
    with pytest.raises(datasheet.DatasheetError, match="no rating for active ff_hot"):
        datasheet.ratings_tables(tmp_path)
    write_ratings(tmp_path, [-2.0] * 5, ["low"] + [-10.0] * 4)
    with pytest.raises(datasheet.DatasheetError, match="garbled rating"):
        datasheet.ratings_tables(tmp_path)
    write_ratings(tmp_path, [-2.0] * 5, [-10.0] * 5, pd_bounds=["below"] * 5)
    with pytest.raises(datasheet.DatasheetError, match="garbled bound"):
        datasheet.ratings_tables(tmp_path)
    write_ratings(tmp_path, [-2.0] * 5, [-10.0] * 5, cascode="")
    with pytest.raises(datasheet.DatasheetError, match="garbled cascode"):
        datasheet.ratings_tables(tmp_path)
    write_ratings(tmp_path, [-2.0] * 5, [-10.0] * 5, active_lp=[])
    with pytest.raises(datasheet.DatasheetError, match="no rating for active_lp tt"):
        datasheet.ratings_tables(tmp_path)


ESD_COLUMNS = "mode,setup,cesd_ff,lg_board_nh,lg_loop_nh,s11_worst_db,s11_corner,nf_worst_db,nf_corner,mu_least,mu_corner"
ESD_BUDGET = ("full,board,300", "full,package,none", "lp,board,150", "lp,package,none")


def write_esd(folder, lines, budget=ESD_BUDGET):
    (folder / "summary.csv").write_text(ESD_COLUMNS + "\n" + "\n".join(lines) + "\n")
    (folder / "budget.csv").write_text("mode,setup,budget_ff\n" + "\n".join(budget) + "\n")


ESD_LINES = ["full,package,150,20.2,21.2,-5.800,ss_cold,3.490,ss_hot,1.7090,ss_cold",
             "full,board,150,22.1,22.1,-10.450,ss_cold,3.530,ss_hot,1.7100,ss_cold",
             "full,board,0,25.6,25.6,-13.390,ff_cold,3.380,ss_hot,1.7100,ss_cold",
             "full,package,0,23.3,24.3,-8.770,ss_cold,3.300,ss_hot,1.7090,ss_cold",
             "lp,package,0,24.1,25.1,-7.420,ss_cold,3.610,ss_hot,1.4500,ss_cold",
             "lp,board,0,26.4,26.4,-10.120,ss_cold,3.700,ss_hot,1.4600,ss_cold"]


def test_esd_puts_each_case_in_order_with_its_board_part(tmp_path):
    write_esd(tmp_path, ESD_LINES)
    table = datasheet.esd_table(tmp_path).splitlines()
    assert table[2] == "| full | bare board | 0 fF | 25.6 nH | -13.39 dB (ff_cold) | 3.38 dB (ss_hot) | 1.71 (ss_cold) |"
    assert table[3].startswith("| full | bare board | 150 fF | 22.1 nH | -10.45 dB (ss_cold)")
    assert table[4].startswith("| full | behind the assumed package | 0 fF | 23.3 nH | -8.77 dB")
    assert table[5].startswith("| full | behind the assumed package | 150 fF | 20.2 nH | -5.80 dB")
    assert table[6].startswith("| lp | bare board | 0 fF | 26.4 nH | -10.12 dB (ss_cold)")
    assert table[7].startswith("| lp | behind the assumed package | 0 fF | 24.1 nH | -7.42 dB")
    assert "in full mode" in table[9] and "up to 300 fF" in table[9]
    assert "no listed case" in table[10]
    assert "in lp mode" in table[11] and "up to 150 fF" in table[11]
    write_esd(tmp_path, ESD_LINES, budget=("full,board,0", "full,package,50", "lp,board,none", "lp,package,0"))
    table = datasheet.esd_table(tmp_path).splitlines()
    assert "only the case with no added capacitance" in table[9]
    assert "up to 50 fF" in table[10]
    assert table[11].startswith("- Bare board in lp mode: no listed case")
    assert table[12].startswith("- Behind the assumed package in lp mode: only the case")


def test_esd_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make esd-budget"):
        datasheet.esd_table(tmp_path)
    write_esd(tmp_path, ESD_LINES[1:3] + ESD_LINES[4:])
    with pytest.raises(datasheet.DatasheetError, match="no package case in full mode"):
        datasheet.esd_table(tmp_path)
    write_esd(tmp_path, [ESD_LINES[0].replace("-5.800", "low")] + ESD_LINES[1:])
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.esd_table(tmp_path)
    write_esd(tmp_path, ESD_LINES, budget=ESD_BUDGET[:1] + ESD_BUDGET[2:])
    with pytest.raises(datasheet.DatasheetError, match="no package budget in full mode"):
        datasheet.esd_table(tmp_path)
    write_esd(tmp_path, ESD_LINES, budget=ESD_BUDGET[:3] + ("lp,package,many",))
    with pytest.raises(datasheet.DatasheetError, match="garbled budget"):
        datasheet.esd_table(tmp_path)


def test_esd_without_a_mode_fails(tmp_path):
    write_esd(tmp_path, ESD_LINES[:4])
    with pytest.raises(datasheet.DatasheetError, match="no board case in lp mode"):
        datasheet.esd_table(tmp_path)
    write_esd(tmp_path, ESD_LINES, budget=ESD_BUDGET[:2])
    with pytest.raises(datasheet.DatasheetError, match="no board budget in lp mode"):
        datasheet.esd_table(tmp_path)
    (tmp_path / "summary.csv").write_text(ESD_COLUMNS.split(",", 1)[1] + "\n"
                                          + "\n".join(line.split(",", 1)[1] for line in ESD_LINES) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.esd_table(tmp_path)
    write_esd(tmp_path, ESD_LINES + ["standby,board,0,26.4,26.4,-10.120,ss_cold,3.700,ss_hot,1.4600,ss_cold"])
    with pytest.raises(datasheet.DatasheetError, match="unknown modes standby"):
        datasheet.esd_table(tmp_path)


# README TABLES

def summary_cells(rows, values):
    return [[cell.strip() for cell in line.split("|")[1:-1]]
            for line in datasheet.summary_table(rows, values).splitlines()[2:]]


@pytest.mark.parametrize("values, worst", [
    ({"tt": 20.9, "ss_cold": 19.6, "ff_hot": 21.3}, "19.6 dB (ss_cold)"),
    ({"tt": 21.3, "ss_cold": 20.9, "ff_hot": 19.6}, "19.6 dB (ff_hot)"),
])
def test_summary_gives_tt_and_the_worst_corner_with_its_margin(values, worst):
    cells = summary_cells([GAIN], {"gain": values})[0]
    assert cells[2] == f"{values['tt']} dB"
    assert cells[3] == worst
    assert cells[4] == "5.6 dB"


def test_summary_of_samples_gives_the_worst_sample():
    row = dict(GAIN, name="gain_mismatch", samples=30)
    values = {f"tt sample {index}": 20.0 + index / 100 for index in range(1, 31)}
    cells = summary_cells([row], {"gain_mismatch": values})[0]
    assert cells[2] == "20.01 dB (worst of 30)" and cells[3] == ""


def test_summary_says_by_how_much_a_row_is_missed():
    cells = summary_cells([dict(NF, stretch=True)], {"nf": {"tt": 4.75}})[0]
    assert cells[1] == "at most 4.5 dB (stretch)"
    assert cells[3] == "" and cells[4] == "missed by 0.25 dB"


def write_log(folder, text, name="post.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_stage_loss_is_schematic_less_extracted(tmp_path):
    write_log(tmp_path / "schematic" / "ac" / "spec" / "ac" / "tt",
              "stage1_db = 18.5\ncc2_divider_db = -0.48\nstage2_db = 4.49\nfollower_db = -0.88\n", "run.log")
    write_log(tmp_path / "run" / "ac" / "tt",
              "stage1_db = 18.4\ncc2_divider_db = -0.63\nstage2_db = 4.39\nfollower_db = -1.19\n", "run.log")
    lines = datasheet.stage_table(tmp_path / "run", tmp_path / "schematic").splitlines()
    assert lines[2] == "| out1 | stage 1 | 18.50 | 18.40 | 0.10 |"
    assert lines[5] == "| rf_out | Ccf and follower | -0.88 | -1.19 | 0.31 |"


def write_fault(tmp_path, name, text):
    patch = tmp_path / f"{name}.patch"
    patch.write_text(text + "\n\n--- a/x\n+++ b/x\n")
    return patch


def test_patch_summary_is_its_first_sentence(tmp_path):
    patch = write_fault(tmp_path, "slip", "Deliberate test bug: the cap is 2.724 um\nfor 27.24 um. It costs gain.")
    assert datasheet.patch_summary(patch) == "The cap is 2.724 um for 27.24 um."
    with pytest.raises(datasheet.DatasheetError):
        datasheet.patch_summary(write_fault(tmp_path, "plain", "A change to x."))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.patch_summary(tmp_path / "missing.patch")


def fault_run(tmp_path, items, names):
    config = tmp_path / "config.toml"
    config.write_text("".join(f'[[fault]]\nname = "{name}"\npatch = "{write_fault(tmp_path, name, "Deliberate test bug: a slip in " + name + ".")}"\n'
                              for name in names))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"faults": {"items": items}}}))
    return [(report, config)]


def test_faults_name_what_caught_each(tmp_path):
    runs = fault_run(tmp_path, [
        {"name": "cc2", "status": "pass", "text": "caught by spec:gain: 2.76 dB (at least 14) at ff_cold; 5 values"},
        {"name": "via", "status": "pass", "text": "caught by lvs:fogwake_core: 33 nets in the layout; unmatched"},
    ], ["cc2", "via"])
    lines = datasheet.faults_table(runs).splitlines()
    assert lines[2] == "| cc2 | A slip in cc2. | spec:gain, 2.76 dB (at least 14) at ff_cold |"
    assert lines[3].endswith("| lvs:fogwake_core, 33 nets in the layout |")


def test_a_fault_not_caught_says_so(tmp_path):
    runs = fault_run(tmp_path, [{"name": "cc2", "status": "fail", "text": "nothing failed"}], ["cc2"])
    assert "not caught (fail)" in datasheet.faults_table(runs)


def test_faults_of_a_report_and_its_configuration_must_agree(tmp_path):
    runs = fault_run(tmp_path, [{"name": "cc2", "status": "pass", "text": "caught by spec:gain: 1 dB"}], ["cc2", "via"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.faults_table(runs)
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.faults_table(runs)


def test_blocks_are_filled_and_every_table_needs_one():
    text = "a\n<!-- begin results (generated) -->\nold\n<!-- end results -->\nb\n"
    assert datasheet.fill_blocks(text, {"results": "new"}) == \
        "a\n<!-- begin results (generated) -->\nnew\n<!-- end results -->\nb\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill_blocks(text, {"results": "new", "faults": "x"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.fill_blocks(text, {})


# OPERATING POINT AND INTERCEPT OVER THE CORNERS

def test_op_table_takes_a_column_from_each_corner(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        write_log(tmp_path / "op" / corner,
                  "".join(f"{name} = {index + 1}\n" for name, _, _ in datasheet.OP_ROWS), "command.log")
    lines = datasheet.op_table(tmp_path).splitlines()
    assert lines[0].startswith("| Quantity | tt, op bench | ss_cold, op bench |")
    assert lines[2] == "| M1 and M2 (mA) | 1 | 2 | 3 | 4 | 5 |"
    (tmp_path / "op" / "ff_hot" / "command.log").write_text("i_m1_ma = 1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.op_table(tmp_path)


def test_iip3_corners_come_from_the_summary_lines(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        (tmp_path / f"{corner}.log").write_text(
            f"signoff sim ...\niip3 {corner}: iip3_dbm=-{8 + index}, iip3_out1_dbm=-2.3, iip3_out2_dbm=-7.6, "
            f"im3_slope=3.01, gain_db=21.4\nrow iip3, met\n")
    lines = datasheet.iip3_corners_table(tmp_path).splitlines()
    assert lines[2].startswith("| tt | -8 |") and lines[3].startswith("| ss_cold | -9 |")
    (tmp_path / "ff_hot.log").write_text("iip3 ff_hot: iip3_dbm=oops, gain_db=1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.iip3_corners_table(tmp_path)
    (tmp_path / "ff_hot.log").write_text("iip3 ss_hot: iip3_dbm=-8, iip3_out1_dbm=1, iip3_out2_dbm=1, im3_slope=3, gain_db=1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.iip3_corners_table(tmp_path)


# LOW-POWER MODE

LP_CORNERS = ROOT / "tests" / "cases" / "lp_corners_summary.csv"


@pytest.mark.parametrize("where, place", [("tt", ("tt", 0, "")), ("tt low_power=1", ("tt", 1, "")),
                                          ("ss_cold low_power=1.0", ("ss_cold", 1, "")),
                                          ("ff_hot low_power=1.0 sample 3", ("ff_hot", 1, "sample 3")),
                                          ("tt sample 12", ("tt", 0, "sample 12"))])
def test_place_gives_corner_and_mode(where, place):
    assert datasheet.split_where(where) == place


@pytest.mark.parametrize("where", ["", "hot_tt", "tt low_power=x", "tt low_power=2"])
def test_garbled_place_fails(where):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.split_where(where)


def test_rows_table_puts_an_lp_row_under_its_corners():
    row = dict(GAIN, name="gain_lp", at={"low_power": 1})
    line = datasheet.rows_table([row], {"gain_lp": {"tt low_power=1": 17.2, "ss_cold low_power=1": 16.1}})
    assert cells(line.splitlines()[-1])[2:4] == ["17.2", "16.1"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows_table([row], {"gain_lp": {"tt low_power=1": 17.2, "tt low_power=1.0": 17.3}})


def lp_rows():
    return [GAIN, dict(GAIN, name="gain_lp", at={"low_power": 1}),
            {"name": "idd_active", "max": 7.5, "unit": "mA", "corners": ["tt"]},
            {"name": "idd_lp", "max": 3.0, "unit": "mA", "corners": ["tt"], "at": {"low_power": 1}},
            dict(GAIN, name="gain_mismatch", samples=30),
            dict(GAIN, name="gain_lp_mismatch", samples=30, at={"low_power": 1}),
            {"name": "mode_change", "max": 1, "unit": "dB", "corners": ["tt", "ss_cold"]}]


def lp_values(swap=False):
    gain_lp = {"tt low_power=1": 17.0, "ss_cold low_power=1": 15.5, "ff_hot low_power=1": 16.5}
    if swap:
        gain_lp["ss_cold low_power=1"], gain_lp["ff_hot low_power=1"] = 16.5, 15.5
    return {"gain": {"tt": 21.4, "ss_cold": 20.8, "ff_hot": 21.0}, "gain_lp": gain_lp,
            "idd_active": {"tt": 6.1}, "idd_lp": {"tt low_power=1": 2.7},
            "gain_mismatch": {f"tt sample {index}": 21.0 - index / 100 for index in range(1, 31)},
            "gain_lp_mismatch": {f"tt low_power=1 sample {index}": 16.0 + index / 100 for index in range(1, 31)},
            # each direction at its own lp level; the worse is first at tt and second at ss_cold
            "mode_change": {"tt low_power=0": 0.12, "tt low_power=1": 0.05,
                            "ss_cold low_power=0": 0.1, "ss_cold low_power=1": 0.3}}


def test_by_corner_keeps_the_worse_lp_level_and_fails_on_a_repeat():
    upper = {"name": "mode_change", "max": 1}
    lower = {"name": "gain", "min": 14}
    found = {"tt low_power=0": 0.2, "tt low_power=1": 0.4, "ss_cold low_power=1": 0.1, "ss_cold low_power=0": 0.3}
    assert datasheet.by_corner(upper, found) == {"tt": 0.4, "ss_cold": 0.3}
    assert datasheet.by_corner(lower, found) == {"tt": 0.2, "ss_cold": 0.1}
    with pytest.raises(datasheet.DatasheetError):
        datasheet.by_corner(upper, {"tt low_power=1": 0.2, "tt low_power=1.0": 0.3})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.by_corner(upper, {"tt": 0.2, "tt sample 1": 0.3})


@pytest.mark.parametrize("swap", [False, True])
def test_lp_rows_stand_beside_their_full_mode_rows(swap):
    lines = datasheet.lp_table(lp_rows(), lp_values(swap)).splitlines()
    assert cells(lines[0])[:3] == ["Rows, full / lp", "Limit", "tt"]
    gain = cells(lines[2])
    assert gain[:3] == ["gain / gain_lp", "at least 14 dB", "21.4 / 17"]
    low, high = ("15.5", "16.5") if not swap else ("16.5", "15.5")
    assert gain[3] == f"20.8 / {low}" and gain[6] == f"21 / {high}"
    assert gain[4] == "" and gain[5] == ""
    assert gain[7] == ("20.8 (ss_cold) / 15.5 (ss_cold)" if not swap else "20.8 (ss_cold) / 15.5 (ff_hot)")
    assert gain[8] == "6.8 dB / 1.5 dB"
    idd = cells(lines[3])
    assert idd[:3] == ["idd_active / idd_lp", "at most 7.5 mA / at most 3 mA", "6.1 / 2.7"]
    assert idd[8] == "1.4 mA / 0.3 mA"
    samples = cells(lines[4])
    assert samples[0] == "gain_mismatch / gain_lp_mismatch"
    assert samples[2] == "20.7 (worst of 30) / 16.01 (worst of 30)"
    assert cells(lines[5])[:4] == ["mode_change (lp only)", "at most 1 dB", "0.12", "0.3"]


def test_lp_cell_of_a_corner_that_one_mode_leaves_out_says_so():
    values = lp_values()
    del values["gain_lp"]["ff_hot low_power=1"]
    gain = cells(datasheet.lp_table(lp_rows(), values).splitlines()[2])
    assert gain[6] == "21 / not run"


def test_lp_row_missed_says_by_how_much():
    values = lp_values()
    values["idd_lp"] = {"tt low_power=1": 3.2}
    assert cells(datasheet.lp_table(lp_rows(), values).splitlines()[3])[8] == "1.4 mA / missed by 0.2 mA"


def test_lp_row_without_its_full_mode_row_or_values_fails():
    rows = [row for row in lp_rows() if row["name"] != "idd_active"]
    with pytest.raises(datasheet.DatasheetError, match="idd_lp has no full-mode row idd_active"):
        datasheet.lp_table(rows, lp_values())
    values = lp_values()
    del values["gain_lp"]
    with pytest.raises(datasheet.DatasheetError, match="gain_lp"):
        datasheet.lp_table(lp_rows(), values)
    with pytest.raises(datasheet.DatasheetError, match="no row in lp"):
        datasheet.lp_table([GAIN], lp_values())


S11_ROW_LIST = [dict(name=name, max=-8, unit="dB", **({"at": {"low_power": 1}} if "lp" in name else {}))
                for name in ("s11", "s11_package", "s11_lp", "s11_package_lp")]


@pytest.mark.parametrize("reverse", [False, True])
def test_s11_of_each_mode_gives_its_worst_corner_and_margin(reverse):
    values = {"s11": {"tt": -16.9, "ff_cold": -12.9}, "s11_package": {"tt": -10.6, "ss_cold": -8.5},
              "s11_lp": {"tt low_power=1": -12.0, "ss_cold low_power=1": -8.6},
              "s11_package_lp": {"tt low_power=1": -9.0, "ss_cold low_power=1": -7.4}}
    if reverse:
        values = {name: dict(reversed(list(found.items()))) for name, found in values.items()}
    lines = datasheet.s11_modes_table(S11_ROW_LIST, values).splitlines()
    assert cells(lines[2]) == ["full", "-12.90 dB (ff_cold)", "4.90 dB", "-8.50 dB (ss_cold)", "0.50 dB"]
    assert cells(lines[3]) == ["lp", "-8.60 dB (ss_cold)", "0.60 dB", "-7.40 dB (ss_cold)", "missed by 0.60 dB"]


def test_s11_of_a_mode_without_values_fails():
    with pytest.raises(datasheet.DatasheetError, match="s11_package_lp"):
        datasheet.s11_modes_table(S11_ROW_LIST, {"s11": {"tt": -16.9}, "s11_package": {"tt": -10.6},
                                                 "s11_lp": {"tt low_power=1": -12.0}})


def test_package_table_in_lp_reads_the_lp_runs(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        write_log(tmp_path / "sp_package" / corner, "".join(f"{name} = 1\n" for name, _, _ in datasheet.PACKAGE_COLUMNS))
        write_log(tmp_path / "sp_package" / f"{corner}_low_power_1",
                  "".join(f"{name} = {index + 2}\n" for name, _, _ in datasheet.PACKAGE_COLUMNS))
    lines = datasheet.corner_table(tmp_path, "sp_package", datasheet.PACKAGE_COLUMNS, low_power=True).splitlines()
    assert cells(lines[2]) == ["tt"] + ["2"] * len(datasheet.PACKAGE_COLUMNS)
    assert cells(lines[6]) == ["ff_hot"] + ["6"] * len(datasheet.PACKAGE_COLUMNS)
    assert cells(datasheet.corner_table(tmp_path, "sp_package", datasheet.PACKAGE_COLUMNS).splitlines()[2])[1] == "1"
    write_log(tmp_path / "sp_package" / "ss_hot_low_power_1.0", "s11_max_db = 3\n")
    with pytest.raises(datasheet.DatasheetError, match="2 runs at ss_hot"):
        datasheet.corner_table(tmp_path, "sp_package", datasheet.PACKAGE_COLUMNS, low_power=True)
    for folder in (tmp_path / "sp_package").glob("ss_hot_low_power_*"):
        for log in folder.iterdir():
            log.unlink()
        folder.rmdir()
    with pytest.raises(datasheet.DatasheetError, match="0 runs at ss_hot"):
        datasheet.corner_table(tmp_path, "sp_package", datasheet.PACKAGE_COLUMNS, low_power=True)


def copy_lp_corners(folder, change=None):
    text = LP_CORNERS.read_text()
    (folder / "summary.csv").write_text(change(text) if change else text)


def test_lp_corners_go_by_bench_mode_and_corner(tmp_path):
    copy_lp_corners(tmp_path)
    lines = datasheet.lp_corners_table(tmp_path).splitlines()
    assert len(lines) == 2 + 3 * len(datasheet.CORNERS)
    assert cells(lines[2]) == ["mode_change", "0", "tt", "0.11", "21", "-3.5", "1.88"]
    assert cells(lines[3])[:3] == ["mode_change", "0", "ss_cold"]
    assert cells(lines[7]) == ["mode_change", "1", "tt", "0.111", "17", "6.5", "1.88"]
    assert cells(lines[16]) == ["wake", "1", "ff_hot", "0.051", "16.2", "2.5", "1.92"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("ss_hot,wake,1,0.031,16.6,4.5,1.9\n", ""), "no wake with low_power 1 at ss_hot"),
    (lambda text: text.replace("0.031", "0.03x"), "garbled"),
    (lambda text: text.replace("ss_hot,wake,1", "ss_hot,wake,2"), "garbled"),
    (lambda text: text.replace("ss_hot,wake,1", "tt,wake,1"), "twice"),
    (lambda text: text.replace("ss_hot,wake,1", "hot,wake,1"), "unknown corner"),
    (lambda text: text.replace("ready_us", "ready"), "columns"),
    (lambda text: text.splitlines()[0] + "\n", "no run"),
])
def test_lp_corners_short_or_garbled_fail(tmp_path, change, message):
    copy_lp_corners(tmp_path, change)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.lp_corners_table(tmp_path)


def test_lp_corners_missing_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make lp-corners"):
        datasheet.lp_corners_table(tmp_path)
