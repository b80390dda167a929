import re

import pytest

import decks
import mode_change_bench
import mode_change_post
import wake_bench
import wake_post
from conftest import ROOT
from test_mode_change_measure import NAMES, READY, switching_columns
from test_wake_bench import FLAT_CORE, copy_lines, element_lines, settings
from test_wake_measure import GAIN, steady_columns, write_table

CASES = ROOT / "tests" / "cases"


# MODE FILE

@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_mode_is_read_from_signoff(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_LOW_POWER", text)
    assert decks.low_power() == value


def test_mode_defaults_to_full_power(monkeypatch):
    monkeypatch.delenv("SIGNOFF_LOW_POWER", raising=False)
    assert decks.low_power() == 0


@pytest.mark.parametrize("text", ["2", "abc", "", "0.5", "-1"])
def test_mode_other_than_zero_or_one_is_refused(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_LOW_POWER", text)
    with pytest.raises(decks.DeckError, match="SIGNOFF_LOW_POWER"):
        decks.low_power()


@pytest.mark.parametrize("value", [2, -1, 0.5])
def test_mode_file_takes_zero_or_one_only(tmp_path, value):
    with pytest.raises(decks.DeckError):
        decks.write_mode(tmp_path, value)
    assert not (tmp_path / "mode.spice").exists()


# COMMAND DECKS
# A command deck takes low_power from mode.spice, which comes after signoff's header, so a
# default of its own would come later still and win over the row's mode

COMMAND_DECKS = ["wake", "wake_steady", "mode_change", "op", "pd_rest"]


@pytest.mark.parametrize("name", COMMAND_DECKS)
def test_command_deck_takes_the_mode_from_its_file(name):
    lines = (ROOT / "tb" / f"{name}.sp").read_text().splitlines()
    assert lines[1:3] == [".include header.spice", ".include mode.spice"]
    assert not [line for line in lines if re.match(r"\.param\s+low_power\b", line)]


def test_mode_file_goes_in_place_of_mode_spice():
    text = decks.deck_text("wake_steady", flat=False, mode="mode_after.spice")
    lines = text.splitlines()
    assert lines[1:4] == [".include header.spice", ".include mode_after.spice", ".include cells.spice"]
    assert ".include mode.spice" not in lines


def test_mode_file_for_a_deck_without_one_is_refused(tmp_path, monkeypatch):
    (tmp_path / "tb").mkdir()
    (tmp_path / "tb" / "fixed.sp").write_text((CASES / "deck_without_mode.sp").read_text())
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    assert decks.deck_text("fixed", flat=False)
    with pytest.raises(decks.DeckError, match="mode.spice"):
        decks.deck_text("fixed", flat=False, mode="mode_after.spice")


# THE SWITCHING DECK

def test_switching_run_keeps_the_step_and_tolerances_of_the_wake_bench():
    assert settings("mode_change") == settings("wake")


def test_sequencer_and_its_bridges_are_those_of_the_wake_bench():
    def sequencer(name):
        return [line for line in element_lines(name) if line.startswith((".model", "abridge", "aseq", "xready", "rclk"))]
    assert sequencer("mode_change") == sequencer("wake")
    assert len(sequencer("wake")) == 8


# The switching copy is the waking copy of the wake bench under its own names
WAKING_NAMES = {"xdrv_enc": "xdrv_enw", "enc": "enw", "xdrv_fcc": "xdrv_fcw", "fcc": "fcw", "xdrv_lpc": "xdrv_lpw",
                "lpc": "lpw", "vtone_c": "vtone_w", "tone_c": "tone_w", "rsrc_c": "rsrc_w", "src_c": "src_w",
                "xboard_c": "xboard_w", "rfc_in": "rfw_in", "rfc_src": "rfw_src", "xchange": "xwake",
                "rfc_out": "rfw_out", "xload_c": "xload_w"}


def test_switching_copy_has_the_source_board_load_and_drivers_of_the_waking_copy():
    switching = [" ".join(WAKING_NAMES.get(field, field) for field in line.split())
                 for line in copy_lines("mode_change", "xchange")]
    assert switching == copy_lines("wake", "xwake")
    assert switching[-2].endswith(" enw fcw lpw fogwake_core")


def parameter(name, deck="mode_change"):
    found = re.search(rf"^\.param {name}=([0-9.]+)([nu])\b", (ROOT / "tb" / f"{deck}.sp").read_text(), re.MULTILINE)
    assert found, name
    return float(found.group(1)) * {"n": 1e-9, "u": 1e-6}[found.group(2)]


def test_switching_run_ends_with_its_window():
    end = parameter("t_lp") + wake_post.GAIN_WINDOW + wake_post.PERIODS * wake_post.PERIOD
    assert end <= parameter("t_stop") < end + 10e-9


def test_extracted_spelling_of_the_switching_copy():
    text = decks.deck_text("mode_change", flat=True)
    assert "v(xchange.xbias_vb1)" in text and "v(xchange.xbias_vbf)" in text
    assert "v(xchange.xbias.vb1)" not in text
    assert f"{ROOT}/build/rtl/fogwake_seq.vvp" in text


def test_switching_copy_goes_onto_another_core_after_the_cells():
    text = decks.deck_text("mode_change", flat=False, copies={"xchange"}, core="core_schematic",
                           includes=["core_schematic.spice"])
    lines = text.splitlines()
    assert lines[1:5] == [".include header.spice", ".include mode.spice", ".include cells.spice",
                          ".include core_schematic.spice"]
    assert "xchange vdd 0 rfc_in rfc_src rfc_out enc fcc lpc core_schematic" in lines
    assert not [line for line in lines if line.endswith(" fogwake_core")]


@pytest.mark.parametrize("copies", [{"xwake"}, {"xchange", "xsteady"}])
def test_copy_that_is_not_in_the_switching_deck_is_refused(copies):
    with pytest.raises(decks.DeckError):
        decks.deck_text("mode_change", flat=False, copies=copies, core="core_schematic")


# THE COMMAND BENCH

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* tt low_power=1.0\n.param low_power=1.0\n")
    (tmp_path / "netlist.spice").write_text(FLAT_CORE)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.delenv("SIGNOFF_LOW_POWER", raising=False)
    (tmp_path / "fogwake_seq.vvp").write_text("")
    monkeypatch.setattr(wake_bench, "SEQUENCER", tmp_path / "fogwake_seq.vvp")
    return folder


def planted_runs(before, failing=None):
    """Stands in for ngspice: writes a known pair of runs from the given mode, or fails on the named deck."""
    ran = []

    def run(folder, name):
        ran.append(name)
        if name == failing:
            raise decks.DeckError(f"ngspice failed on {name}.sp")
        columns = switching_columns(before) if name == mode_change_post.SWITCHING_RUN else steady_columns()
        write_table(folder / f"{name}.txt", columns)
        return ""
    return run, ran


@pytest.mark.parametrize("before", [0, 1])
def test_bench_runs_the_switching_deck_then_the_new_mode(signoff_run, monkeypatch, capsys, before):
    monkeypatch.setenv("SIGNOFF_LOW_POWER", f"{before}.0")
    run, ran = planted_runs(before)
    monkeypatch.setattr(decks, "run_deck", run)
    assert mode_change_bench.main() == 0
    assert ran == ["mode_change", "wake_steady"]
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == NAMES
    assert float(figures["gain_steady_db"]) == pytest.approx(GAIN, abs=0.01)
    assert float(figures["ready_us"]) == pytest.approx(READY * 1e6, abs=1e-5)

    assert (signoff_run / "mode.spice").read_text() == f".param low_power = {before}\n"
    assert (signoff_run / "mode_after.spice").read_text() == f".param low_power = {1 - before}\n"
    switching = (signoff_run / "mode_change.sp").read_text().splitlines()
    steady = (signoff_run / "wake_steady.sp").read_text().splitlines()
    assert ".include mode.spice" in switching and ".include mode_after.spice" not in switching
    assert ".include mode_after.spice" in steady and ".include mode.spice" not in steady
    assert "v(xchange.xbias_vb1)" in " ".join(switching)


def test_bench_from_the_wrong_mode_fails(signoff_run, monkeypatch, capsys):
    # The runs start in full power while the row asks for a change from lp
    monkeypatch.setenv("SIGNOFF_LOW_POWER", "1")
    run, _ = planted_runs(0)
    monkeypatch.setattr(decks, "run_deck", run)
    assert mode_change_bench.main() != 0
    assert "other mode" in capsys.readouterr().err


@pytest.mark.parametrize("failing", ["mode_change", "wake_steady"])
def test_bench_fails_when_either_run_fails(signoff_run, monkeypatch, capsys, failing):
    run, _ = planted_runs(0, failing)
    monkeypatch.setattr(decks, "run_deck", run)
    assert mode_change_bench.main() != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{failing}.sp" in output.err


@pytest.mark.parametrize("text", ["2", "abc"])
def test_bench_with_a_bad_mode_runs_nothing(signoff_run, monkeypatch, capsys, text):
    monkeypatch.setenv("SIGNOFF_LOW_POWER", text)
    run, ran = planted_runs(0)
    monkeypatch.setattr(decks, "run_deck", run)
    assert mode_change_bench.main() != 0
    assert ran == []
    assert "SIGNOFF_LOW_POWER" in capsys.readouterr().err


def test_bench_without_the_compiled_sequencer_fails(signoff_run, monkeypatch, tmp_path, capsys):
    run, ran = planted_runs(0)
    monkeypatch.setattr(decks, "run_deck", run)
    monkeypatch.setattr(wake_bench, "SEQUENCER", tmp_path / "missing.vvp")
    assert mode_change_bench.main() != 0
    assert ran == []
    assert "make rtl" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert mode_change_bench.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err
