import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLACKBOX = ROOT / "rtl" / "fogwake_core.sv"
SCHEMATIC = ROOT / "spice" / "fogwake_core.spice"
PORTS = ROOT / "tests" / "cases" / "blackbox_core.spice"  # the core's ports with lp, for the planted slips
CELL = "fogwake_core"
sys.path.insert(0, str(ROOT / "scripts"))

from lef_pins import LefError, schematic_ports  # noqa: E402

# *.PININFO letters as Verilog directions; the supply and ground pins are inout ports
DIRECTIONS = {"I": "input", "O": "output", "B": "inout", "P": "inout", "G": "inout"}


class PortError(Exception):
    pass


def blackbox_ports(path, cell=CELL):
    """(direction, name) of each port of an empty module marked as a blackbox, in order."""
    text = Path(path).read_text()
    if re.search(r"`(ifdef|ifndef|elsif|else|endif)\b", text):
        raise PortError(f"{path}: conditional compilation, so some ports may not be there")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    match = re.search(rf"\(\*\s*blackbox\s*\*\)\s*module\s+{cell}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise PortError(f"{path}: no module {cell} marked (* blackbox *) with a port list")
    if match[2].strip():
        raise PortError(f"{path}: module {cell} is not empty")
    ports = []
    for entry in match[1].split(","):
        port = re.fullmatch(r"\s*(input|output|inout)\s+(?:wire\s+)?([A-Za-z_]\w*)\s*", entry)
        if not port:
            raise PortError(f"{path}: port declaration {entry.strip()!r} is not read")
        ports.append((port[1], port[2]))
    return ports


def differences(blackbox, schematic=SCHEMATIC, cell=CELL):
    drawn = schematic_ports(schematic, cell)
    if any(letter is None for _, letter in drawn):
        raise PortError(f"{schematic}: no *.PININFO line after .subckt {cell}")
    wanted = [(DIRECTIONS[letter], name) for name, letter in drawn]
    found = blackbox_ports(blackbox, cell)
    found_names = [name for _, name in found]
    problems = [f"{name} is missing" for _, name in wanted if name not in found_names]
    problems += [f"{name} is not on the .subckt line" for name in found_names if name not in dict(drawn)]
    if not problems and found != wanted:
        problems.append(f"ports {found} where the .subckt line and *.PININFO give {wanted}")
    return problems


def planted(tmp_path, old, new, source=BLACKBOX):
    text = source.read_text()
    assert text.count(old) == 1
    copy = tmp_path / source.name
    copy.write_text(text.replace(old, new))
    return copy


# REAL FILES

def test_blackbox_matches_the_subckt_line():
    assert differences(BLACKBOX) == []


def test_supply_pins_are_inout_ports():
    types = dict(schematic_ports(SCHEMATIC, CELL))
    assert types["vdd"] == "P" and types["vss"] == "G"
    ports = blackbox_ports(BLACKBOX)
    assert ("inout", "vdd") in ports and ("inout", "vss") in ports


# PLANTED SLIPS IN A COPY
# Each slip is planted in a copy of the blackbox or of the ports case, which match before it

def test_blackbox_matches_the_ports_case():
    assert differences(BLACKBOX, PORTS) == []


@pytest.mark.parametrize("old, new", [
    ("    input  fc,\n    input  lp\n", "    input  fc\n"),
    ("    input  en,\n", ""),
    ("    inout  vss,\n", ""),
    ("    output rf_out,\n", "    inout  rf_out,\n"),
    ("    input  lp\n", "    output lp\n"),
    ("    inout  vdd,\n", "    input  vdd,\n"),
    ("    input  fc,\n", "    input  fast_charge,\n"),
    ("    input  rf_in,\n    inout  rf_src,\n", "    inout  rf_src,\n    input  rf_in,\n"),
    ("    input  fc,\n    input  lp\n", "    input  lp,\n    input  fc\n"),
    ("    input  lp\n", "    input  lp,\n    input  mode\n"),
], ids=["lp_left_out", "port_left_out", "ground_left_out", "wrong_direction", "lp_as_output", "supply_as_input",
        "renamed", "order", "lp_before_fc", "extra_port"])
def test_slip_is_found(tmp_path, old, new):
    assert differences(planted(tmp_path, old, new), PORTS) != []


@pytest.mark.parametrize("edits", [
    [(" fc lp\n", " fc\n"), (" lp:I\n", "\n")],
    [(" lp:I\n", " lp:O\n")],
], ids=["lp_not_on_subckt", "lp_as_output"])
def test_schematic_slip_is_found(tmp_path, edits):
    text = PORTS.read_text()
    for old, new in edits:
        assert text.count(old) == 1
        text = text.replace(old, new)
    schematic = tmp_path / PORTS.name
    schematic.write_text(text)
    assert differences(BLACKBOX, schematic) != []


def test_supply_pins_under_ifdef_fail(tmp_path):
    copy = planted(tmp_path, "    inout  vdd,\n    inout  vss,\n",
                   "`ifdef USE_POWER_PINS\n    inout  vdd,\n    inout  vss,\n`endif\n")
    with pytest.raises(PortError, match="conditional"):
        differences(copy)


@pytest.mark.parametrize("old, new", [
    ("(* blackbox *)\n", ""),
    (");\nendmodule", ");\n  assign rf_out = rf_in;\nendmodule"),
    ("    output rf_out,\n", "    output [1:0] rf_out,\n"),
], ids=["unmarked", "not_empty", "unread_declaration"])
def test_unread_blackbox_fails(tmp_path, old, new):
    with pytest.raises(PortError):
        differences(planted(tmp_path, old, new))


def test_schematic_without_pininfo_fails(tmp_path):
    schematic = tmp_path / "fogwake_core.spice"
    schematic.write_text("\n".join(line for line in SCHEMATIC.read_text().splitlines()
                                   if not line.startswith("*.PININFO")) + "\n")
    with pytest.raises(PortError, match="PININFO"):
        differences(BLACKBOX, schematic)


def test_garbled_pininfo_fails(tmp_path):
    schematic = tmp_path / "fogwake_core.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("rf_out:O", "rf_out:X"))
    with pytest.raises(LefError):
        differences(BLACKBOX, schematic)
