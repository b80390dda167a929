import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "tb" / "logic" / "run.py"
RTL = ROOT / "rtl" / "fogwake_seq.sv"
BLACKBOX = ROOT / "rtl" / "fogwake_core.sv"
TOP = ROOT / "rtl" / "fogwake_top.sv"
FAULT = ROOT / "tests" / "faults" / "seq_count_off_by_one.patch"

SPEC = importlib.util.spec_from_file_location("logic_run", RUN)
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

FIGURE = re.compile(r"(\w+) = (\S+)")


def bench_log(times=(), cycles=run.BENCH_CYCLES, events=run.BENCH_EVENTS, count=None):
    lines = [f"mismatch at {time:.3f} ns (cycle): fc 1 expected 0, ready 0 expected 0" for time in times]
    count = len(times) if count is None else count
    lines.append(f"logic bench done: {cycles} cycles, {events} event checks, {count} mismatches")
    return "\n".join(lines) + "\n"


def reset_log(listed=0, count=0, samples=run.RESET_SAMPLES):
    lines = [f"unknown at {3 + 10 * index:.3f} ns: case 2, fc 0, ready x" for index in range(listed)]
    lines.append(f"reset test done: {samples} samples, {count} unknown outputs")
    return "\n".join(lines) + "\n"


def simulate(folder, rtl=RTL, path=None, blackbox=BLACKBOX, top=TOP):
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = path
    result = subprocess.run([sys.executable, str(RUN), "--rtl", str(rtl), "--blackbox", str(blackbox),
                             "--top", str(top), "--out", str(folder / "out")],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            figures[match[1]] = int(match[2])
    return result, figures


def mutant(folder, old, new, source=RTL):
    text = source.read_text()
    assert text.count(old) == 1
    path = folder / source.name
    path.write_text(text.replace(old, new))
    return path


def fake_tool(folder, name, body):
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


# PARSING

def test_good_logs_give_zero():
    assert run.parse_bench(bench_log()) == 0
    assert run.parse_reset(reset_log()) == 0


def test_three_mismatches_give_three():
    assert run.parse_bench(bench_log([812.5, 1937.5, 2000.0])) == 3


def test_unknowns_are_counted_beyond_the_listed_ones():
    assert run.parse_reset(reset_log(listed=2, count=7)) == 7


@pytest.mark.parametrize("text", [
    "",
    bench_log([812.5]).splitlines()[0] + "\n",
    bench_log()[:30],
    bench_log([812.5], count=2),
    bench_log([812.5], count=0),
    bench_log(cycles=0),
    bench_log(cycles=run.BENCH_CYCLES - 1),
    bench_log(events=0),
    bench_log() + bench_log(),
    bench_log().replace(f" {run.BENCH_CYCLES} cycles", " 74x2 cycles"),
    "Segmentation fault\n" + bench_log(),
    bench_log() + "logic bench timed out at 5000000.000 ns\n",
    bench_log([812.5]).replace("fc 1", "fc 1 = 1"),
], ids=["empty", "no_count", "cut", "count_high", "count_low", "no_cycles", "short_run", "no_events",
        "twice", "garbled_number", "stray_line", "line_after_count", "garbled_mismatch"])
def test_bad_bench_logs_fail(text):
    with pytest.raises(run.BenchError):
        run.parse_bench(text)


@pytest.mark.parametrize("text", [
    "",
    reset_log(listed=1, count=1).splitlines()[0] + "\n",
    reset_log(listed=3, count=2),
    reset_log(listed=0, count=0, samples=run.RESET_SAMPLES - 1),
    reset_log().replace(f"{run.RESET_SAMPLES} samples", f"{run.RESET_SAMPLES:,} samples"),
], ids=["empty", "no_count", "count_low", "short_run", "garbled_number"])
def test_bad_reset_logs_fail(text):
    with pytest.raises(run.BenchError):
        run.parse_reset(text)


# WHOLE COMMAND

def test_sequencer_passes(tmp_path):
    result, figures = simulate(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0}


def test_fault_patch_is_caught(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-s", "-F0", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True)
    result, figures = simulate(tmp_path, tmp_path / "rtl" / "fogwake_seq.sv")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_synchronous_clear_is_caught(tmp_path):
    rtl = mutant(tmp_path, "always_ff @(posedge clk or negedge clear_n)\n    if (!clear_n) begin\n      count",
                 "always_ff @(posedge clk)\n    if (!clear_n) begin\n      count")
    result, figures = simulate(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_output_flop_without_reset_gives_unknowns(tmp_path):
    rtl = mutant(tmp_path, "      ready_q <= 1'b0;\n", "")
    result, figures = simulate(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0


def test_output_going_unknown_late_is_counted(tmp_path):
    rtl = mutant(tmp_path, "assign ready = ready_q;", "assign ready = count == 5'(READY_CYCLES) ? 1'bx : ready_q;")
    result, figures = simulate(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0


@pytest.mark.parametrize("mode", ["lp_sync", "!lp_sync"], ids=["low_power", "full_power"])
def test_output_unknown_in_one_mode_is_counted(tmp_path, mode):
    rtl = mutant(tmp_path, "assign ready = ready_q;",
                 f"assign ready = {mode} && count == 5'(READY_CYCLES) ? 1'bx : ready_q;")
    result, figures = simulate(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    assert figures["unknown_outputs"] > 0


# MODE CHANGE

@pytest.mark.parametrize("old, new", [
    ("assign restart = lp_sync != lp_last;", "assign restart = 1'b0;"),
    ("assign restart = lp_sync != lp_last;", "assign restart = lp_sync && !lp_last;"),
    ("assign restart = lp_sync != lp_last;", "assign restart = lp_meta != lp_sync;"),
    ("else if (restart) count_next = 5'd1;", "else if (restart) count_next = 5'd0;"),
    ("    if (!en_sync) count_next = '0;\n    else if (restart) count_next = 5'd1;",
     "    if (restart) count_next = 5'd1;\n    else if (!en_sync) count_next = '0;"),
    ("ready_q <= en_sync && !restart && ", "ready_q <= en_sync && "),
    ("(restart || count < 5'(FC_CYCLES))", "(count < 5'(FC_CYCLES))"),
], ids=["ignored", "rise_only", "one_flop", "count_from_zero", "restart_before_enable", "ready_kept",
        "fc_not_raised"])
def test_mode_change_slip_is_caught(tmp_path, old, new):
    rtl = mutant(tmp_path, old, new)
    result, figures = simulate(tmp_path, rtl)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


@pytest.mark.parametrize("body", ["exit 0", "kill -SEGV $$", "exit 1"], ids=["silent", "crash", "error"])
def test_broken_vvp_fails(tmp_path, body):
    result, figures = simulate(tmp_path, path=fake_tool(tmp_path / "bin", "vvp", body))
    assert result.returncode != 0
    assert figures == {}


def test_compile_error_fails(tmp_path):
    rtl = mutant(tmp_path, "endmodule", "")
    result, figures = simulate(tmp_path, rtl)
    assert result.returncode != 0
    assert figures == {}


def test_missing_iverilog_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    result, figures = simulate(tmp_path, path=str(tmp_path / "empty"))
    assert result.returncode != 0
    assert figures == {}


# TOP MODULE

@pytest.mark.parametrize("source, old, new", [
    (BLACKBOX, "    input  fc,\n", "    input  fast_charge,\n"),
    (BLACKBOX, "    input  lp\n", "    input  lp,\n    input  mode\n"),
    (BLACKBOX, "    input  fc,\n    input  lp\n", "    input  fc\n"),
    (BLACKBOX, "    inout  vss,\n", "    inout  vss,\n    inout  vdd_rf,\n"),
    (TOP, "      .fc    (fc),\n", "      .fc    (fast_charge),\n"),
    (TOP, "      .fc    (fc),\n      .lp    (lp)\n", "      .fc    (fc)\n"),
    (TOP, "      .lp   (lp),\n", ""),
    (TOP, "      .vss   (vss),\n", ""),
    (TOP, "      .rf_out(rf_out),\n", ""),
    (TOP, "  wire fc;", "  wire [1:0] fc;"),
], ids=["renamed_port", "added_input", "lp_missing", "added_inout", "implicit_wire", "input_left_open",
        "sequencer_input_left_open", "supply_left_open", "output_left_open", "width"])
def test_port_slip_between_top_and_blackbox_fails(tmp_path, source, old, new):
    path = mutant(tmp_path, old, new, source)
    files = {"blackbox": path} if source == BLACKBOX else {"top": path}
    result, figures = simulate(tmp_path, **files)
    assert result.returncode != 0
    assert figures == {}
    assert "fogwake_top" in result.stderr


def test_missing_verilator_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("iverilog", "vvp"):
        (tools / name).symlink_to(shutil.which(name))
    result, figures = simulate(tmp_path, path=str(tools))
    assert result.returncode != 0
    assert figures == {}
