import csv
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import esd_budget  # noqa: E402
from esd_budget import BudgetError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def lg_table(name, swap=()):
    """{corner: {tenths: s11_db}} from a case file, with the curves of two corners exchanged if asked."""
    tables = {}
    with open(CASES / name) as handle:
        for row in csv.DictReader(handle):
            tables.setdefault(row["corner"], {})[round(float(row["lg_nh"]) * 10)] = float(row["s11_db"])
    if swap:
        first, second = swap
        tables[first], tables[second] = tables[second], tables[first]
    return tables


# LG CHOICE

def test_choice_is_the_minimax_over_the_corners():
    # tt alone would pick 24.0 nH and ss_cold alone 24.4 nH; the mean also picks 24.0 nH
    assert esd_budget.choose_lg(lg_table("esd_lg_minimax.csv")) == 243


@pytest.mark.parametrize("swap", [(), ("tt", "ss_cold")])
def test_choice_does_not_depend_on_which_corner_holds_which_curve(swap):
    assert esd_budget.choose_lg(lg_table("esd_lg_minimax.csv", swap)) == 243


def test_choice_does_not_depend_on_the_order_of_the_table():
    tables = lg_table("esd_lg_minimax.csv")
    backwards = {corner: dict(reversed(list(tables[corner].items()))) for corner in reversed(list(tables))}
    assert esd_budget.choose_lg(backwards) == 243


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_goes_to_the_smaller_lg(reverse):
    # 21.1 and 21.3 nH both have -10 dB at worst, at tt and at ss_cold
    tables = lg_table("esd_lg_tie.csv")
    if reverse:
        tables = {corner: dict(reversed(list(table.items()))) for corner, table in tables.items()}
    assert esd_budget.choose_lg(tables) == 211


def shared_tables(full_db, lp_db):
    """V-shaped S11 against Lg: full mode at its best at 24.0 nH at tt, lp at 23.0 nH at ss_cold."""
    grid = list(range(220, 251))
    s11 = {}
    for mode, corner, best, floor in (("full", "tt", 240, full_db), ("lp", "ss_cold", 230, lp_db)):
        for other in esd_budget.CORNERS:
            for tenths in grid:
                value = 0.5 * abs(tenths - best) + floor if other == corner else -30.0
                s11[(mode, "board", 0, other, tenths)] = value
    return s11, {(mode, "board", 0): grid for mode in esd_budget.MODES}


@pytest.mark.parametrize("floors, expected", [((-20, -18), 233), ((-18, -20), 237)])
def test_one_lg_serves_both_modes(floors, expected):
    # Full mode alone would pick 24.0 nH and lp alone 23.0 nH
    s11, grids = shared_tables(*floors)
    assert esd_budget.shared_lg(s11, grids, "board", 0) == expected


def test_a_mode_without_its_sweep_fails():
    s11, grids = shared_tables(-20, -18)
    del s11[("lp", "board", 0, "ff_hot", 231)]
    with pytest.raises(BudgetError, match="ff_hot in lp mode"):
        esd_budget.shared_lg(s11, grids, "board", 0)


def test_a_missing_corner_fails():
    tables = lg_table("esd_lg_minimax.csv")
    del tables["ff_cold"]
    with pytest.raises(BudgetError, match="no sweep at ff_cold"):
        esd_budget.choose_lg(tables)


def test_a_corner_swept_on_other_values_fails():
    tables = lg_table("esd_lg_minimax.csv")
    del tables["ss_hot"][244]
    with pytest.raises(BudgetError, match="other Lg values"):
        esd_budget.choose_lg(tables)


def test_a_best_point_at_the_end_of_the_range_fails():
    tables = lg_table("esd_lg_minimax.csv")
    tables = {corner: {tenths: value for tenths, value in table.items() if tenths <= 242}
              for corner, table in tables.items()}
    with pytest.raises(BudgetError, match="end of the swept range"):
        esd_budget.choose_lg(tables)


# SWEEP FILES

def sweep_folder(folder, files):
    for tenths, name in files.items():
        shutil.copy(CASES / name, folder / f"c150_lg{tenths}_band.txt")
    return folder


@pytest.mark.parametrize("order", [("esd_band_quarter.txt", "esd_band_half.txt"),
                                   ("esd_band_half.txt", "esd_band_quarter.txt")])
def test_each_sweep_file_gives_its_own_lg(tmp_path, order):
    sweep_folder(tmp_path, dict(zip((250, 251), order)))
    table = esd_budget.read_s11(tmp_path, 150, [250, 251])
    expected = {"esd_band_quarter.txt": 20 * np.log10(0.25), "esd_band_half.txt": 20 * np.log10(0.5)}
    assert table[250] == pytest.approx(expected[order[0]], abs=1e-9)
    assert table[251] == pytest.approx(expected[order[1]], abs=1e-9)


def test_a_missing_sweep_file_fails(tmp_path):
    sweep_folder(tmp_path, {250: "esd_band_quarter.txt"})
    with pytest.raises(BudgetError, match="no such file"):
        esd_budget.read_s11(tmp_path, 150, [250, 251])


def test_a_sweep_file_of_another_capacitance_is_not_read(tmp_path):
    sweep_folder(tmp_path, {250: "esd_band_quarter.txt"})
    with pytest.raises(BudgetError):
        esd_budget.read_s11(tmp_path, 300, [250])


def test_a_garbled_sweep_file_fails(tmp_path):
    sweep_folder(tmp_path, {250: "esd_band_quarter.txt", 251: "esd_band_garbled.txt"})
    with pytest.raises(BudgetError):
        esd_budget.read_s11(tmp_path, 150, [250, 251])


# NOISE FIGURE

def test_nf_is_the_worst_point_of_the_band(tmp_path):
    # Source-referred noise of 1, 3 and 0.5 times that of 50 ohm at 290 K: 3.01, 6.02 and 1.76 dB
    assert esd_budget.nf_max_db(CASES / "esd_noise_band.txt") == pytest.approx(10 * np.log10(4), abs=1e-6)


def test_nf_in_either_order(tmp_path):
    lines = (CASES / "esd_noise_band.txt").read_text().splitlines()
    values = [line.split() for line in lines[1:]]
    densities = [row[1] for row in values][::-1]
    (tmp_path / "n.txt").write_text("\n".join([lines[0]] + [f"{row[0]} {density}" for row, density
                                                             in zip(values, densities)]) + "\n")
    assert esd_budget.nf_max_db(tmp_path / "n.txt") == pytest.approx(10 * np.log10(4), abs=1e-6)


def test_nf_that_misses_the_band_fails():
    with pytest.raises(BudgetError, match="does not cover the band"):
        esd_budget.nf_max_db(CASES / "esd_noise_short.txt")


def test_nf_missing_or_garbled_fails(tmp_path):
    with pytest.raises(BudgetError):
        esd_budget.nf_max_db(tmp_path / "absent.txt")
    (tmp_path / "g.txt").write_text((CASES / "esd_noise_band.txt").read_text().replace("1.5499449216e-09", "1.5e-0x"))
    with pytest.raises(BudgetError, match="not numeric"):
        esd_budget.nf_max_db(tmp_path / "g.txt")


# WORST CORNER

@pytest.mark.parametrize("values", [{"tt": -9.0, "ss_cold": -8.2}, {"ss_cold": -8.2, "tt": -9.0}])
def test_worst_takes_the_highest_in_either_order(values):
    assert esd_budget.worst(values, highest=True) == ("ss_cold", -8.2)


@pytest.mark.parametrize("values", [{"tt": 2.0, "ss_cold": 1.7}, {"ss_cold": 1.7, "tt": 2.0}])
def test_worst_takes_the_lowest_in_either_order(values):
    assert esd_budget.worst(values, highest=False) == ("ss_cold", 1.7)


def test_worst_of_nothing_fails():
    with pytest.raises(BudgetError):
        esd_budget.worst({}, highest=True)


# DECK

def package_deck(name="esd_package_deck.sp"):
    return (CASES / name).read_text(), (CASES / "esd_cells.spice").read_text()


def added_lines(head):
    lines = head.splitlines()
    start = lines.index(".param cesd=0")
    return lines[start:start + 3]


def test_capacitance_goes_from_each_copy_rf_in_to_its_own_vss():
    deck = esd_budget.prepare(*package_deck(), "sp_package")
    assert added_lines(deck["head"]) == [".param cesd=0", "cesd_xdut rf_in vss {cesd}", "cesd_xdut_n rf_in_n vss_n {cesd}"]
    assert deck["boards"] == ["xboard", "xboard_n"]
    assert deck["noise"] == "noise v(rf_out_n, vss_n) vs lin 52 915meg 927.75meg 1"
    assert ".control" not in deck["head"]


def test_capacitance_follows_the_port_order_of_the_core():
    text, cells = package_deck()
    cells = cells.replace("fogwake_core vdd vss rf_in", "fogwake_core vss vdd rf_in")
    added = added_lines(esd_budget.prepare(text, cells, "sp_package")["head"])[1:]
    assert added == ["cesd_xdut rf_in vdd {cesd}", "cesd_xdut_n rf_in_n vdd_n {cesd}"]


def test_a_deck_with_a_copy_missing_fails():
    text, cells = package_deck()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("xdut_n"))
    with pytest.raises(BudgetError, match="1 copies"):
        esd_budget.prepare(text, cells, "sp_package")


def test_a_deck_without_control_block_fails():
    text, cells = package_deck()
    with pytest.raises(BudgetError, match="no control block"):
        esd_budget.prepare(text.replace(".control", "* control"), cells, "sp_package")


def low_power_lines(text):
    return [line.replace(" ", "") for line in text.splitlines() if line.replace(" ", "").startswith(".paramlow_power=")]


@pytest.mark.parametrize("name, last", [("esd_package_deck.sp", ".paramlow_power=0"),
                                        ("esd_package_deck_lp.sp", ".paramlow_power=1.0")])
def test_parameters_after_the_control_block_stay_in_the_deck(name, last):
    deck = esd_budget.prepare(*package_deck(name), "sp_package")
    text = esd_budget.sweep_deck(deck, [(0, 255)])
    assert low_power_lines(text)[-1] == last
    assert text.rindex(".param vdd_dig=1.8") > text.index("vlp lp_pad")
    assert text.count("\n.end\n") == 1 and text.endswith(".endc\n.end\n")


def test_a_deck_without_the_lp_source_fails():
    text, cells = package_deck()
    with pytest.raises(BudgetError, match="no vlp"):
        esd_budget.prepare(text.replace("vlp lp_pad", "vlow lp_pad"), cells, "sp_package")


def test_sweep_deck_sets_each_case_before_its_sweep():
    deck = esd_budget.prepare(*package_deck(), "sp_package")
    lines = esd_budget.sweep_deck(deck, [(150, 243), (300, 212)]).splitlines()
    first = lines.index("alterparam cesd=150f")
    assert lines[first + 1:first + 3] == ["alterparam lg=24.3n", "reset"]
    assert lines[first + 3:first + 5] == ["let lpsource = @vlp[dc]", 'echo "lp c150_lg243 v=$&lpsource"']
    second = lines.index("alterparam cesd=300f")
    assert lines[second + 1] == "alterparam lg=21.2n"
    assert lines.index("wrdata c150_lg243_band.txt s11r s11i s12r s12i s21r s21i s22r s22i") < second
    assert "sp lin 52 915meg 927.75meg" in lines[first:second]


# BOARD PARTS

def test_board_parts_are_read_from_the_echo():
    output = "board c150_lg243 xboard l=2.33E-08 r=3.37059\nboard c150_lg243 xboard_n l=2.33E-08 r=3.37059\n"
    assert esd_budget.board_parts(output) == {"c150_lg243": (2.33e-08, 3.37059)}


def test_boards_that_disagree_fail():
    output = "board c150_lg243 xboard l=2.33E-08 r=3.37059\nboard c150_lg243 xboard_n l=2.43E-08 r=3.51\n"
    with pytest.raises(BudgetError, match="different Lg parts"):
        esd_budget.board_parts(output)


def summary_results(bond_nh, q_slip=1.0, modes=tuple(esd_budget.MODES)):
    """Cases of every mode. S11 rises by 0.5 dB with each listed capacitance, and lp takes an Lg 1 nH
    larger and S11 2 dB worse, with its worst S11 at ff_cold rather than ff_hot."""
    results = {}
    choices = {}
    for mode in modes:
        shift = 1 if mode == "lp" else 0
        for setup in esd_budget.SETUPS:
            for number, cesd_ff in enumerate(esd_budget.ESD_FF):
                tenths = 255 - 20 * number + 10 * shift
                choices[(mode, setup, cesd_ff)] = tenths
                board = tenths / 10 - (bond_nh if setup == "package" else 0)
                ratio = 0.1447 * (q_slip if cesd_ff == 300 else 1.0)
                for rank, corner in enumerate(esd_budget.CORNERS):
                    rank = (rank + shift) % len(esd_budget.CORNERS)
                    results[(mode, setup, cesd_ff, corner)] = {
                        "lg_board_nh": board, "rlg_ohm": ratio * board, "s11_max_db": -13.0 + rank + 0.5 * number + 2 * shift,
                        "nf_max_db": 3.0 - 0.1 * rank, "mu_min": 2.0 - 0.1 * rank, "mu_min_at_ghz": 0.6}
    return choices, results


def test_summary_gives_each_worst_with_its_corner():
    rows = esd_budget.summarise(*summary_results(1.0))
    package = next(row for row in rows if row["mode"] == "full" and row["setup"] == "package" and row["cesd_ff"] == 150)
    loop = (255 - 20 * esd_budget.ESD_FF.index(150)) / 10
    assert package["lg_loop_nh"] == pytest.approx(loop)
    assert package["lg_board_nh"] == pytest.approx(loop - 1.0)
    assert package["s11"] == ("ff_hot", -7.5)
    assert package["nf"] == ("tt", 3.0)
    assert package["mu"] == ("ff_hot", pytest.approx(1.6))


def test_summary_keeps_each_mode_with_its_own_lg_and_worst():
    rows = esd_budget.summarise(*summary_results(1.0))
    assert sorted({row["mode"] for row in rows}) == ["full", "lp"]
    lp = next(row for row in rows if row["mode"] == "lp" and row["setup"] == "board" and row["cesd_ff"] == 150)
    full = next(row for row in rows if row["mode"] == "full" and row["setup"] == "board" and row["cesd_ff"] == 150)
    assert lp["lg_loop_nh"] == pytest.approx(full["lg_loop_nh"] + 1.0)
    assert lp["s11"] == ("ff_cold", -5.5) and full["s11"] == ("ff_hot", -7.5)


def test_summary_with_a_mode_missing_fails():
    with pytest.raises(BudgetError, match="lp mode"):
        esd_budget.summarise(*summary_results(1.0, modes=("full",)))


def test_summary_with_an_unknown_mode_fails():
    choices, results = summary_results(1.0)
    choices[("standby", "board", 0)] = 255
    with pytest.raises(BudgetError, match="standby"):
        esd_budget.summarise(choices, results)


def test_summary_fails_when_rlg_does_not_follow_lg():
    with pytest.raises(BudgetError, match="does not follow lg"):
        esd_budget.summarise(*summary_results(1.0, q_slip=2.0))


def test_tables_carry_the_mode(tmp_path):
    choices, results = summary_results(1.0)
    rows = esd_budget.summarise(choices, results)
    s11 = {(mode, setup, cesd_ff, "tt", tenths): -10.0 for (mode, setup, cesd_ff), tenths in choices.items()}
    esd_budget.write_tables(tmp_path, choices, results, s11, rows)
    for name in ("summary.csv", "budget.csv", "esd.csv", "sweep.csv"):
        table = list(csv.DictReader((tmp_path / name).open()))
        assert list(table[0])[0] == "mode"
        assert sorted({row["mode"] for row in table}) == ["full", "lp"]
    budget = {(row["mode"], row["setup"]): row["budget_ff"] for row in csv.DictReader((tmp_path / "budget.csv").open())}
    # full mode's worst S11 is -8 dB at 100 fF and -7.5 dB at 150 fF, and lp's -7 dB already at 0 fF
    assert budget == {("full", "board"): "100", ("full", "package"): "100", ("lp", "board"): "none",
                      ("lp", "package"): "none"}


# LP LEVEL

@pytest.mark.parametrize("mode, volts", [("full", "0"), ("lp", "1.8"), ("lp", "1.62")])
def test_lp_level_that_fits_the_mode_is_read(mode, volts):
    assert esd_budget.lp_levels(f"lp c0_lg255 v={volts}\n", mode) == {"c0_lg255": float(volts)}


@pytest.mark.parametrize("mode, volts", [("full", "1.8"), ("lp", "0"), ("lp", "0.9")])
def test_lp_level_of_the_other_mode_fails(mode, volts):
    with pytest.raises(BudgetError, match="not .* mode"):
        esd_budget.lp_levels(f"lp c0_lg255 v={volts}\n", mode)


def test_lp_level_garbled_fails():
    with pytest.raises(BudgetError, match="not numeric"):
        esd_budget.lp_levels("lp c0_lg255 v=1.8x\n", "lp")


# BUDGET

def budget_row(setup, cesd_ff, s11=-10.0, nf=3.5, mu=1.5, mode="full"):
    return {"mode": mode, "setup": setup, "cesd_ff": cesd_ff, "s11": ("tt", s11), "nf": ("tt", nf), "mu": ("tt", mu)}


@pytest.mark.parametrize("reverse", [False, True])
def test_budget_is_the_last_capacitance_before_the_first_miss(reverse):
    rows = [budget_row("package", 0, s11=-9.0), budget_row("package", 50, s11=-8.1),
            budget_row("package", 100, s11=-7.9), budget_row("package", 150, s11=-8.5),
            budget_row("board", 0, s11=-7.0)]
    rows += [budget_row("package", 0, mode="lp"), budget_row("package", 50, s11=-7.5, mode="lp")]
    rows = rows[::-1] if reverse else rows
    assert esd_budget.largest_budget(rows, "full", "package") == 50
    assert esd_budget.largest_budget(rows, "full", "board") is None
    assert esd_budget.largest_budget(rows, "lp", "package") == 0


@pytest.mark.parametrize("miss", [{"nf": 4.6}, {"mu": 1.0}, {"s11": -7.99}])
def test_budget_stops_at_each_limit(miss):
    rows = [budget_row("board", 0), budget_row("board", 150, **miss), budget_row("board", 300)]
    assert esd_budget.largest_budget(rows, "full", "board") == 0


def test_budget_of_a_setup_with_no_case_fails():
    with pytest.raises(BudgetError, match="no case"):
        esd_budget.largest_budget([budget_row("board", 0)], "full", "package")


def test_budget_of_a_mode_with_no_case_fails():
    with pytest.raises(BudgetError, match="lp mode"):
        esd_budget.largest_budget([budget_row("board", 0)], "lp", "board")
