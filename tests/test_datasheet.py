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
    (folder / "envelope.csv").write_text("corner,case,largest_bond_nh\n" + "\n".join(lines) + "\n")


def test_envelope_puts_each_case_under_its_corner(tmp_path):
    lines = [f"{corner},{case},{index}.{number}" for index, corner in enumerate(datasheet.CORNERS)
             for number, case in enumerate(("vdd", "vss", "both"))]
    write_envelope(tmp_path, lines)
    table = datasheet.envelope_table(tmp_path).splitlines()
    vss = [cell.strip() for cell in table[3].split("|")[1:-1]]
    assert vss[0].startswith("vss alone")
    assert vss[1:] == [f"{index}.1 nH" for index in range(5)]


def test_envelope_missing_or_short_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.envelope_table(tmp_path)
    write_envelope(tmp_path, ["tt,vdd,10", "tt,vss,3", "tt,both,3"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.envelope_table(tmp_path)
    write_envelope(tmp_path, ["unknown,vdd,10"])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.envelope_table(tmp_path)
