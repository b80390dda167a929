import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "lef_pins_demo.spice"
sys.path.insert(0, str(ROOT / "scripts"))

import lef_pins  # noqa: E402
from lef_pins import LefError, Row  # noqa: E402

# The demo macro is 40 by 20 um with ORIGIN 5 2. vdd and b have a second rectangle inside the
# macro, after the edge one for b and before it for vdd. y touches no side and c sits in a corner.
EDGES = [
    Row("vdd", "INOUT", "POWER", "top", 12.0, "met4"),
    Row("vss", "INOUT", "GROUND", "bottom", 32.0, "met4"),
    Row("a", "INPUT", "SIGNAL", "left", 7.0, "met2"),
    Row("b", "INOUT", "SIGNAL", "right", 14.0, "met3"),
    Row("y", "OUTPUT", "SIGNAL", "top", 31.0, "met1"),
    Row("c", "INPUT", "SIGNAL", "bottom", 1.0, "met2"),
]

# The same macro with x and y exchanged everywhere, so 20 by 40 um
SWAPPED = [
    Row("vdd", "INOUT", "POWER", "right", 12.0, "met4"),
    Row("vss", "INOUT", "GROUND", "left", 32.0, "met4"),
    Row("a", "INPUT", "SIGNAL", "bottom", 7.0, "met2"),
    Row("b", "INOUT", "SIGNAL", "top", 14.0, "met3"),
    Row("y", "OUTPUT", "SIGNAL", "right", 31.0, "met1"),
    Row("c", "INPUT", "SIGNAL", "bottom", 1.0, "met2"),
]


def rows(name, schematic=SCHEMATIC):
    return lef_pins.pin_rows(CASES / f"lef_pins_{name}.lef", schematic)


# KNOWN ANSWERS

def test_pin_on_each_edge():
    assert rows("edges") == EDGES


def test_swapped_axes_give_other_edges():
    swapped = rows("swapped")
    assert swapped == SWAPPED
    assert [row.edge for row in swapped[:5]] != [row.edge for row in EDGES[:5]]


def test_rows_follow_the_subckt_order(tmp_path):
    schematic = tmp_path / "demo.spice"
    schematic.write_text("* demo\n.subckt demo c y b a vss vdd\n.ends demo\n")
    assert [row.pin for row in rows("edges", schematic)] == ["c", "y", "b", "a", "vss", "vdd"]


def test_markdown_table():
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "lef_pins.py"),
                             str(CASES / "lef_pins_edges.lef"), str(SCHEMATIC)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "| Pin | Direction | Use | Edge | Position (um) | Layer |"
    assert lines[2] == "| vdd | inout | power | top | 12.000 | met4 |"
    assert lines[7] == "| c | input | signal | bottom | 1.000 | met2 |"
    assert len(lines) == 8


# BAD INPUT

@pytest.mark.parametrize("name, message", [
    ("missing_pin", "pins vdd vss a b y,"),
    ("garbled", "line 46"),
    ("no_size", "no SIZE"),
    ("no_port", "pin c has no PORT"),
])
def test_bad_lef_fails(name, message):
    with pytest.raises(LefError, match=message):
        rows(name)


def test_extra_pin_fails(tmp_path):
    schematic = tmp_path / "demo.spice"
    schematic.write_text("* demo\n.subckt demo vdd vss a b y\n.ends demo\n")
    with pytest.raises(LefError, match="pins vdd vss a b y c,"):
        rows("edges", schematic)


def test_pin_outside_the_macro_fails(tmp_path):
    text = (CASES / "lef_pins_edges.lef").read_text()
    lef = tmp_path / "outside.lef"
    lef.write_text(text.replace("RECT 32.000 11.000 35.000 13.000", "RECT 32.000 11.000 36.000 13.000"))
    with pytest.raises(LefError, match="outside the macro"):
        lef_pins.pin_rows(lef, SCHEMATIC)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "lef_pins.py"),
                             str(tmp_path / "none.lef"), str(SCHEMATIC)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
