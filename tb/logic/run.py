#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl" / "fogwake_seq.sv"
BLACKBOX = ROOT / "rtl" / "fogwake_core.sv"
TOP_RTL = ROOT / "rtl" / "fogwake_top.sv"

BENCH = "fogwake_seq_tb"
RESET = "fogwake_seq_reset_tb"
TOP = "fogwake_top"

# COMPLETE RUN
# A run that stops early checks fewer; these are the counts of the whole sequences
BENCH_CYCLES = 13553
BENCH_EVENTS = 2628
RESET_SAMPLES = 1300

BENCH_DONE = re.compile(r"logic bench done: (\d+) cycles, (\d+) event checks, (\d+) mismatches")
MISMATCH = re.compile(r"mismatch at \d+\.\d{3} ns \((cycle|clear|stopped)\): "
                      r"fc [01xz] expected [01], ready [01xz] expected [01]")
RESET_DONE = re.compile(r"reset test done: (\d+) samples, (\d+) unknown outputs")
UNKNOWN = re.compile(r"unknown at \d+\.\d{3} ns: case \d, fc [01xz], ready [01xz]")


class BenchError(Exception):
    pass


def done_line(lines, pattern, name):
    found = [match for match in map(pattern.fullmatch, lines) if match]
    if len(found) != 1:
        raise BenchError(f"{name}: {len(found)} final count lines, expected exactly one")
    if pattern.fullmatch(lines[-1]) is None:
        raise BenchError(f"{name}: the final count is not the last line")
    return [int(value) for value in found[0].groups()]


def check_lines(lines, patterns, name):
    if not lines:
        raise BenchError(f"{name}: no output")
    for line in lines:
        if not any(pattern.fullmatch(line) for pattern in patterns):
            raise BenchError(f"{name}: unparsed line: {line!r}")


def parse_bench(text):
    lines = text.splitlines()
    check_lines(lines, [MISMATCH, BENCH_DONE], BENCH)
    cycles, events, mismatches = done_line(lines, BENCH_DONE, BENCH)
    if cycles < BENCH_CYCLES or events < BENCH_EVENTS:
        raise BenchError(f"{BENCH}: {cycles} cycles and {events} event checks, "
                         f"expected at least {BENCH_CYCLES} and {BENCH_EVENTS}")
    listed = sum(1 for line in lines if MISMATCH.fullmatch(line))
    if listed != mismatches:
        raise BenchError(f"{BENCH}: {listed} mismatch lines against a count of {mismatches}")
    return mismatches


def parse_reset(text):
    lines = text.splitlines()
    check_lines(lines, [UNKNOWN, RESET_DONE], RESET)
    samples, unknowns = done_line(lines, RESET_DONE, RESET)
    if samples < RESET_SAMPLES:
        raise BenchError(f"{RESET}: {samples} samples, expected at least {RESET_SAMPLES}")
    listed = sum(1 for line in lines if UNKNOWN.fullmatch(line))
    if listed > unknowns or (listed == 0) != (unknowns == 0):
        raise BenchError(f"{RESET}: {listed} unknown lines against a count of {unknowns}")
    return unknowns


def elaborate(sources, out):
    sources = [str(path) for path in sources]
    image = out / f"{TOP}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image), *sources],
                              capture_output=True, text=True)
    messages = compiled.stdout + compiled.stderr
    sys.stderr.write(messages)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{TOP}: iverilog exited with {compiled.returncode}")
    warnings = [line for line in messages.splitlines() if "warning" in line.lower()]
    if warnings:
        raise BenchError(f"{TOP}: {len(warnings)} iverilog warnings, the first: {warnings[0]}")

    # iverilog is silent on an output or inout port left unconnected, so Verilator's lint
    # runs as well, with its missing-pin warning on
    linted = subprocess.run(["verilator", "--lint-only", "-Wwarn-PINMISSING", "--top-module", TOP, *sources],
                            capture_output=True, text=True, cwd=out)
    messages = linted.stdout + linted.stderr
    if linted.returncode != 0 or "%Warning" in messages or "%Error" in messages:
        sys.stderr.write(messages)
        raise BenchError(f"{TOP}: Verilator's lint exited with {linted.returncode}")


def simulate(top, rtl, out):
    image = out / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(rtl),
                               str(HERE / f"{top}.sv")], capture_output=True, text=True)
    sys.stderr.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError(f"{top}: iverilog exited with {compiled.returncode}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=out)
    (out / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {run.returncode}: {run.stderr.strip()}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--blackbox", type=Path, default=BLACKBOX)
    parser.add_argument("--top", type=Path, default=TOP_RTL)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if args.out is None:
        print("logic: no output folder (--out or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    args.out.mkdir(parents=True, exist_ok=True)

    try:
        elaborate([args.rtl.resolve(), args.blackbox.resolve(), args.top.resolve()], args.out.resolve())
        bench_log = simulate(BENCH, args.rtl.resolve(), args.out.resolve())
        reset_log = simulate(RESET, args.rtl.resolve(), args.out.resolve())
        failures = parse_bench(bench_log)
        unknowns = parse_reset(reset_log)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # The parsed lines hold no "=", so none of them reads as a figure
    print(bench_log + reset_log, end="")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
