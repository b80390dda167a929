#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
OUT = ROOT / "build" / "crossing"

# name: process, vdd, temp, passives
CROSSINGS = {
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ss_cold_low_passives": ("ss", 1.62, -40, "low"),
    "ff_hot_low_supply": ("ff", 1.62, 85, "low"),
    "ff_hot_low_supply_high_passives": ("ff", 1.62, 85, "high"),
}
BENCHES = {"bias_op": None, "ac": None, "startup": "tb/startup_post.py"}
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def header(process, vdd, temp, passives):
    rescap = {"high": "res_high__cap_high", "low": "res_low__cap_low"}[passives]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives}.spice",
             f"continuous/parameters_cap_{passives}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {KIT / name}" for name in files]
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param vdd_dig={vdd}"]
    return "\n".join(lines) + "\n"


def run(name, corner, bench, post):
    folder = OUT / name / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = (ROOT / "tb" / f"{bench}.sp").read_text().splitlines(keepends=True)
    body = "".join(deck[1:]).replace(".include spice/", f".include {ROOT}/spice/")
    body = body.replace(".include tb/", f".include {ROOT}/tb/")
    (folder / "run.sp").write_text(deck[0] + header(*corner) + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode or "Error" in result.stdout + result.stderr:
        print(f"crossing: {name} {bench}: ngspice failed, see {folder}/run.sp", file=sys.stderr)
        return None
    text = result.stdout
    if post:
        posted = subprocess.run([sys.executable, str(ROOT / post), str(folder)], capture_output=True, text=True)
        if posted.returncode:
            print(f"crossing: {name} {bench}: {posted.stderr.strip()}", file=sys.stderr)
            return None
        text += posted.stdout
    return {match.group(1): float(match.group(2)) for match in map(FIGURE.match, text.splitlines()) if match}


def main():
    failed = False
    for name, corner in CROSSINGS.items():
        print(f"{name}: {corner[0]}, {corner[1]} V, {corner[2]} C, passives {corner[3]}")
        for bench, post in BENCHES.items():
            figures = run(name, corner, bench, post)
            if figures is None:
                failed = True
                continue
            print(f"  {bench}: " + ", ".join(f"{key} {value:.4g}" for key, value in figures.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
