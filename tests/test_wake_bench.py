import re

import pytest

import decks
import wake_bench
import wake_post
from conftest import ROOT
from test_wake_measure import GAIN, NAMES, steady_columns, wake_columns, write_table

FLAT_CORE = """* extracted
.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc
X0 rf_src g1 xinput_x1 vss sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X1 vdd_rf vdd vss sky130_fd_pr__res_high_po_5p73 l=2
C0 g1 xbias_vb1 1.7e-15
.ends fogwake_core
.subckt lna_replica rf_out drain vss
xmi drain rf_out vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 ad=6.96 as=7.83 pd=4.64 ps=10.7
.ends lna_replica
"""
HIERARCHICAL_CORE = """.subckt fogwake_core vdd vss rf_in rf_src rf_out en fc
xinput vdd vss rf_in rf_src g1 vbc out1 lna_input_stage
xbias vdd vss en fc g1 vbc g2 gf vbn rf_out lna_bias
.ends fogwake_core
"""


# THE TWO DECKS

def element_lines(name):
    return [line for line in (ROOT / "tb" / f"{name}.sp").read_text().splitlines()
            if line and not line.startswith("*")]


def settings(name):
    kept = (".options", ".tran", "set xtrtol", ".param f0", ".param vs", "option numdgt")
    return [line.split(";")[0].strip() for line in element_lines(name) if line.startswith(kept)]


def test_steady_run_keeps_the_step_and_tolerances_of_the_waking_run():
    assert settings("wake") == settings("wake_steady")
    assert ".tran 43p {t_stop} 0 43p" in settings("wake")
    assert "set xtrtol=7" in settings("wake")


# The running copy is the waking copy with en tied high, fc tied low and lp from its own source
STEADY_NAMES = {"xdrv_enw": "xdrv_ens", "en": "vdd_dig", "enw": "ens", "xdrv_fcw": "xdrv_fcs", "fc": "0",
                "fcw": "fcs", "xdrv_lpw": "xdrv_lps", "lp": "lp_s", "lpw": "lps", "vtone_w": "vtone_s", "tone_w": "tone_s", "rsrc_w": "rsrc_s", "src_w": "src_s",
                "xboard_w": "xboard_s", "rfw_in": "rfs_in", "rfw_src": "rfs_src", "xwake": "xsteady",
                "rfw_out": "rfs_out", "xload_w": "xload_s"}


def copy_lines(name, copy):
    lines = element_lines(name)
    core = next(number for number, line in enumerate(lines) if line.startswith(copy + " "))
    return lines[core - 6:core + 2]


def test_running_copy_has_the_source_board_load_and_drivers_of_the_waking_copy():
    waking = [" ".join(STEADY_NAMES.get(field, field) for field in line.split())
              for line in copy_lines("wake", "xwake")]
    assert waking == copy_lines("wake_steady", "xsteady")
    assert waking[-2].endswith(" fogwake_core")


def test_steady_run_holds_both_windows():
    stop = re.search(r"^\.param t_stop=([0-9.]+)u", (ROOT / "tb" / "wake_steady.sp").read_text(), re.MULTILINE)
    assert stop
    end = wake_post.STEADY_WINDOWS[1] + wake_post.PERIODS * wake_post.PERIOD
    assert end <= float(stop.group(1)) * 1e-6 < end + 10e-9
    assert wake_post.STEADY_WINDOWS[0] + wake_post.PERIODS * wake_post.PERIOD <= wake_post.STEADY_WINDOWS[1]


# WRITING A DECK

def test_extracted_spelling_flattens_inner_probes_only():
    text = decks.deck_text("wake", flat=True)
    assert "v(xwake.xbias_vb1)" in text and "v(xwake.xbias_vbf)" in text
    assert "v(xwake.xbias.vb1)" not in text
    assert "v(xwake.g1)" in text and "v(rfw_out)" in text
    assert "$ROOT" not in text
    assert f"{ROOT}/build/rtl/fogwake_seq.vvp" in text
    assert text.splitlines()[1:4] == [".include header.spice", ".include mode.spice", ".include cells.spice"]


def test_schematic_spelling_keeps_the_hierarchy():
    text = decks.deck_text("wake", flat=False)
    assert "v(xwake.xbias.vb1)" in text and "xbias_vb1" not in text


def test_copy_goes_onto_another_core_after_the_cells():
    text = decks.deck_text("wake_steady", flat=False, copies={"xsteady"}, core="core_schematic",
                           includes=["core_schematic.spice"])
    lines = text.splitlines()
    assert lines[1:5] == [".include header.spice", ".include mode.spice", ".include cells.spice",
                          ".include core_schematic.spice"]
    assert "xsteady vdd 0 rfs_in rfs_src rfs_out ens fcs lps core_schematic" in lines
    assert not [line for line in lines if line.endswith(" fogwake_core")]


@pytest.mark.parametrize("copies", [{"xsteady"}, {"xwake", "xspare"}, set()])
def test_copy_that_is_not_in_the_deck_is_refused(copies):
    with pytest.raises(decks.DeckError):
        decks.deck_text("wake", flat=False, copies=copies, core="core_schematic")


def test_deck_with_a_further_copy_is_refused(tmp_path, monkeypatch):
    (tmp_path / "tb").mkdir()
    text = (ROOT / "tb" / "wake.sp").read_text()
    extra = "xspare vdd 0 rfw_in rfw_src rfw_out enw fcw fogwake_core\n"
    (tmp_path / "tb" / "wake.sp").write_text(text.replace(".end\n", extra + ".end\n"))
    monkeypatch.setattr(decks, "ROOT", tmp_path)
    assert decks.deck_text("wake", flat=True)
    with pytest.raises(decks.DeckError, match="xwake"):
        decks.deck_text("wake", flat=False, copies={"xwake"}, core="core_schematic")


def test_missing_deck_fails():
    with pytest.raises(decks.DeckError):
        decks.deck_text("nodeck", flat=True)


@pytest.mark.parametrize("text, flat", [(FLAT_CORE, True), (HIERARCHICAL_CORE, False)])
def test_core_spelling_is_read_from_the_netlist(tmp_path, text, flat):
    (tmp_path / "cells.spice").write_text(text)
    assert decks.flat_core(tmp_path / "cells.spice") is flat


def test_netlist_without_the_core_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(FLAT_CORE.replace("fogwake_core", "other_core"))
    with pytest.raises(decks.DeckError):
        decks.flat_core(tmp_path / "cells.spice")


# RUNNING A DECK

def spice_folder(tmp_path):
    (tmp_path / ".spiceinit").write_text(decks.SPICEINIT)
    return tmp_path


def test_good_deck_runs(tmp_path):
    (tmp_path / "divider.sp").write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.op\n.end\n")
    output = decks.run_deck(spice_folder(tmp_path), "divider")
    assert re.search(r"^\s*b\s+7\.50*e-01$", output, re.MULTILINE)
    assert (tmp_path / "divider.log").is_file()


def test_garbled_deck_fails(tmp_path):
    (tmp_path / "garbled.sp").write_text("garbled\nr1 a 0\nfoo bar\n.tran 1n 10n\n.end\n")
    with pytest.raises(decks.DeckError, match="garbled.sp"):
        decks.run_deck(spice_folder(tmp_path), "garbled")


def test_deck_without_one_thread_setting_is_not_run(tmp_path):
    (tmp_path / "divider.sp").write_text("divider\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(decks.DeckError, match="spiceinit"):
        decks.run_deck(tmp_path, "divider")


# THE COMMAND BENCH

@pytest.fixture
def signoff_run(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "netlist.spice").write_text(FLAT_CORE)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    (tmp_path / "fogwake_seq.vvp").write_text("")
    monkeypatch.setattr(wake_bench, "SEQUENCER", tmp_path / "fogwake_seq.vvp")
    return folder


def planted_runs(failing=None):
    """Stands in for ngspice: writes a known pair of runs, or fails on the named deck."""
    ran = []

    def run(folder, name):
        ran.append(name)
        if name == failing:
            raise decks.DeckError(f"ngspice failed on {name}.sp")
        columns = wake_columns() if name == wake_post.WAKING_RUN else steady_columns()
        write_table(folder / f"{name}.txt", columns)
        return ""
    return run, ran


def test_bench_runs_both_decks_and_prints_every_figure(signoff_run, monkeypatch, capsys):
    run, ran = planted_runs()
    monkeypatch.setattr(decks, "run_deck", run)
    assert wake_bench.main() == 0
    assert ran == ["wake", "wake_steady"]
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == NAMES
    assert float(figures["gain_steady_db"]) == pytest.approx(GAIN, abs=0.01)
    assert (signoff_run / "header.spice").read_text().startswith("* tt")
    assert "set num_threads=1" in (signoff_run / ".spiceinit").read_text()
    assert "v(xwake.xbias_vb1)" in (signoff_run / "wake.sp").read_text()
    assert "v(rfs_out)" in (signoff_run / "wake_steady.sp").read_text()


@pytest.mark.parametrize("failing", ["wake", "wake_steady"])
def test_bench_fails_when_either_run_fails(signoff_run, monkeypatch, capsys, failing):
    run, _ = planted_runs(failing)
    monkeypatch.setattr(decks, "run_deck", run)
    assert wake_bench.main() != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert f"{failing}.sp" in output.err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert wake_bench.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_with_a_missing_netlist_fails(signoff_run, monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothing.spice"))
    assert wake_bench.main() != 0


def test_bench_without_the_compiled_sequencer_fails(signoff_run, monkeypatch, tmp_path, capsys):
    run, ran = planted_runs()
    monkeypatch.setattr(decks, "run_deck", run)
    monkeypatch.setattr(wake_bench, "SEQUENCER", tmp_path / "missing.vvp")
    assert wake_bench.main() != 0
    assert ran == []
    assert "make rtl" in capsys.readouterr().err
