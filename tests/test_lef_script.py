import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "lef.tcl"
sys.path.insert(0, str(ROOT / "scripts"))

from lef_pins import Row, pin_rows, read_lef  # noqa: E402

LAYERS = {"met2": 69, "met4": 71}  # drawing 20, pin 16, label 5

# A 20 by 10 um cell with its lower left corner at (-2, 0)
PINS = [
    ("vdd", "met4", (6, 8, 8, 10)),
    ("vss", "met4", (10, 8, 12, 10)),
    ("a", "met2", (-2, 4, 0, 5)),
    ("y", "met2", (16, 6, 18, 7)),
    ("b", "met2", (2, 0, 3, 1)),
]
SCHEMATIC = "* demo\n.subckt demo vdd vss a y b\n*.PININFO vdd:P vss:G a:I y:O b:B\n.ends demo\n"


def draw(path, pins=PINS):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("demo")
    cell.shapes(layout.layer(LAYERS["met2"], 20)).insert(db.DBox(-2, 2, 18, 3))
    for name, layer, (left, bottom, right, top) in pins:
        box = db.DBox(left, bottom, right, top)
        for datatype in (20, 16):
            cell.shapes(layout.layer(LAYERS[layer], datatype)).insert(box)
        for datatype in (16, 5):
            cell.shapes(layout.layer(LAYERS[layer], datatype)).insert(db.DText(name, db.DTrans(box.center() - db.DPoint())))
    layout.write(str(path))


def write_lef(folder, schematic=SCHEMATIC, pins=PINS, gds=True):
    paths = {"GDS": folder / "demo.gds", "SCHEMATIC": folder / "demo.spice", "LEF": folder / "lef" / "demo.lef"}
    if gds:
        draw(paths["GDS"], pins)
    paths["SCHEMATIC"].write_text(schematic)
    env = dict(os.environ, CELL="demo", **{key: str(value) for key, value in paths.items()})
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env, cwd=folder)
    return result, paths


def test_directions_uses_and_places(tmp_path):
    result, paths = write_lef(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    macro = read_lef(paths["LEF"].read_text())
    assert macro["size"] == (20.0, 10.0)
    assert list(macro["pins"]) == ["vdd", "vss", "a", "y", "b"]
    assert pin_rows(paths["LEF"], paths["SCHEMATIC"]) == [
        Row("vdd", "INOUT", "POWER", "top", 9.0, "met4"),
        Row("vss", "INOUT", "GROUND", "top", 13.0, "met4"),
        Row("a", "INPUT", "SIGNAL", "left", 4.5, "met2"),
        Row("y", "OUTPUT", "SIGNAL", "right", 6.5, "met2"),
        Row("b", "INOUT", "SIGNAL", "bottom", 4.5, "met2"),
    ]


@pytest.mark.parametrize("schematic, message", [
    (SCHEMATIC.replace("*.PININFO vdd:P vss:G a:I y:O b:B\n", ""), "no *.PININFO line"),
    (SCHEMATIC.replace("y:O", "y:X"), "unreadable"),
    (SCHEMATIC.replace(" b:B", ""), "does not list the ports"),
    (SCHEMATIC.replace("a y b\n*.PININFO", "a y b c\n*.PININFO").replace("b:B", "b:B c:I"), "pins drawn"),
    (SCHEMATIC.replace("demo", "other"), "no .subckt demo"),
], ids=["no_pininfo", "garbled_letter", "pin_not_listed", "pin_not_drawn", "other_cell"])
def test_bad_schematic_fails(tmp_path, schematic, message):
    result, paths = write_lef(tmp_path, schematic)
    assert result.returncode != 0
    assert not paths["LEF"].exists()
    assert message in result.stderr, result.stderr


def test_extra_drawn_pin_fails(tmp_path):
    result, paths = write_lef(tmp_path, pins=PINS + [("c", "met2", (8, 0, 9, 1))])
    assert result.returncode != 0
    assert "pins drawn" in result.stderr
    assert not paths["LEF"].exists()


def test_missing_layout_fails(tmp_path):
    result, paths = write_lef(tmp_path, gds=False)
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert not paths["LEF"].exists()
