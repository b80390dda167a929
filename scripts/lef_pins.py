#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "lef" / "fogwake_core.lef"
SCHEMATIC = ROOT / "spice" / "fogwake_core.spice"

NUMBER = r"-?\d+(?:\.\d+)?"
PIN_TYPES = "IOBPG"

# A corner pin touches two sides at once; it is given to the first of them in this order
EDGES = ("top", "bottom", "left", "right")
TIE_UM = 1e-6


class LefError(Exception):
    pass


class Row(NamedTuple):
    pin: str
    direction: str
    use: str
    edge: str
    position_um: float
    layer: str


# SCHEMATIC PORTS

def schematic_ports(path, cell):
    """(name, type) for each port of .subckt cell in order; type is the *.PININFO letter or None."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            break
    else:
        raise LefError(f"{path}: no .subckt {cell}")

    ports = words[2:]
    index += 1
    while index < len(lines) and lines[index].lstrip().startswith("+"):
        ports += lines[index].lstrip()[1:].split()
        index += 1
    if any("=" in port for port in ports):
        raise LefError(f"{path}: .subckt {cell} has parameters, which this reader does not take")
    if len(set(ports)) != len(ports):
        raise LefError(f"{path}: a port repeats on .subckt {cell}")

    words = lines[index].split() if index < len(lines) else []
    if not words or words[0].upper() != "*.PININFO":
        return [(port, None) for port in ports]
    types = {}
    for word in words[1:]:
        match = re.fullmatch(rf"([^:\s]+):([{PIN_TYPES}])", word)
        if not match or match[1] in types:
            raise LefError(f"{path}: *.PININFO entry {word!r} is unreadable or repeated")
        types[match[1]] = match[2]
    if sorted(types) != sorted(ports):
        raise LefError(f"{path}: *.PININFO lists {' '.join(types)}, .subckt {cell} has {' '.join(ports)}")
    return [(port, types[port]) for port in ports]


# LEF MACRO
# Magic writes one statement a line, and every other line is refused

HEADER = re.compile(r"(VERSION|NOWIREEXTENSIONATPIN|DIVIDERCHAR|BUSBITCHARS|NAMESCASESENSITIVE)\s.*;")
MACRO_SKIPPED = re.compile(r"(CLASS|FOREIGN|SYMMETRY|SITE|PROPERTY)\s.*;")
PIN_SKIPPED = re.compile(rf"(SHAPE\s+\w+|ANTENNA\w+\s+{NUMBER}(\s+LAYER\s+\S+)?)\s*;")
DIRECTION = re.compile(r"DIRECTION\s+(INPUT|OUTPUT(?:\s+TRISTATE)?|INOUT|FEEDTHRU)\s*;")
USE = re.compile(r"USE\s+(SIGNAL|POWER|GROUND|ANALOG|CLOCK)\s*;")
ORIGIN = re.compile(rf"ORIGIN\s+({NUMBER})\s+({NUMBER})\s*;")
SIZE = re.compile(rf"SIZE\s+({NUMBER})\s+BY\s+({NUMBER})\s*;")
LAYER = re.compile(r"LAYER\s+(\S+)\s*;")
RECT = re.compile(rf"RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;")


def garbled(number, raw):
    return LefError(f"line {number}: {raw.strip()!r} is not read")


def read_lef(text):
    """The one macro of a LEF text: name, origin, size and each pin's direction, use and rectangles."""
    macro = None
    pin = None
    block = None  # "port" or "obs" while inside one
    layer = None

    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue

        if macro is None:
            match = re.fullmatch(r"MACRO\s+(\S+)", line)
            if match:
                macro = {"name": match[1], "origin": (0.0, 0.0), "size": None, "pins": {}, "ended": False}
            elif not (HEADER.fullmatch(line) or line == "END LIBRARY"):
                raise garbled(number, raw)
            continue
        if macro["ended"]:
            if line == "END LIBRARY":
                continue
            if line.startswith("MACRO"):
                raise LefError(f"line {number}: a second macro, where one was expected")
            raise garbled(number, raw)

        if block is not None:
            if line == "END":
                block = None
                layer = None
            elif match := LAYER.fullmatch(line):
                layer = match[1]
            elif match := RECT.fullmatch(line):
                if layer is None:
                    raise LefError(f"line {number}: RECT before any LAYER")
                if block == "port":
                    x1, y1, x2, y2 = (float(value) for value in match.groups())
                    pin["rects"].append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            else:
                raise garbled(number, raw)
        elif pin is not None:
            if line == f"END {pin['name']}":
                pin = None
            elif match := DIRECTION.fullmatch(line):
                pin["direction"] = " ".join(match[1].split())
            elif match := USE.fullmatch(line):
                pin["use"] = match[1]
            elif line == "PORT":
                block = "port"
                pin["ports"] += 1
            elif not PIN_SKIPPED.fullmatch(line):
                raise garbled(number, raw)
        else:
            if match := re.fullmatch(r"PIN\s+(\S+)", line):
                if match[1] in macro["pins"]:
                    raise LefError(f"line {number}: pin {match[1]} twice")
                pin = {"name": match[1], "direction": None, "use": "SIGNAL", "ports": 0, "rects": []}
                macro["pins"][match[1]] = pin
            elif line == "OBS":
                block = "obs"
            elif match := ORIGIN.fullmatch(line):
                macro["origin"] = (float(match[1]), float(match[2]))
            elif match := SIZE.fullmatch(line):
                macro["size"] = (float(match[1]), float(match[2]))
            elif line == f"END {macro['name']}":
                macro["ended"] = True
            elif not MACRO_SKIPPED.fullmatch(line):
                raise garbled(number, raw)

    if macro is None:
        raise LefError("no MACRO")
    if not macro["ended"]:
        raise LefError(f"macro {macro['name']} has no END")
    if macro["size"] is None:
        raise LefError(f"macro {macro['name']} has no SIZE")
    for name, pin in macro["pins"].items():
        if pin["ports"] == 0 or not pin["rects"]:
            raise LefError(f"pin {name} has no PORT with a RECT")
        if pin["direction"] is None:
            raise LefError(f"pin {name} has no DIRECTION")
    return macro


# PIN PLACES

def place(rect, width, height):
    """Edge and position along it of one rectangle, in the macro's frame."""
    layer, x1, y1, x2, y2 = rect
    if x1 < -TIE_UM or y1 < -TIE_UM or x2 > width + TIE_UM or y2 > height + TIE_UM:
        raise LefError(f"a {layer} rectangle ({x1:g} {y1:g} {x2:g} {y2:g}) lies outside the macro")
    distance = {"top": height - y2, "bottom": y1, "left": x1, "right": width - x2}
    nearest = min(distance.values())
    edge = next(edge for edge in EDGES if distance[edge] <= nearest + TIE_UM)
    position = (x1 + x2) / 2 if edge in ("top", "bottom") else (y1 + y2) / 2
    return nearest, edge, position


def pin_rows(lef=LEF, schematic=SCHEMATIC):
    """One Row for each pin of the LEF's macro, in the order of its .subckt line."""
    macro = read_lef(Path(lef).read_text())
    ports = [name for name, _ in schematic_ports(schematic, macro["name"])]
    if sorted(ports) != sorted(macro["pins"]):
        raise LefError(f"the LEF has pins {' '.join(macro['pins'])}, .subckt {macro['name']} has {' '.join(ports)}")

    width, height = macro["size"]
    shift_x, shift_y = macro["origin"]
    rows = []
    for name in ports:
        pin = macro["pins"][name]
        places = []
        for layer, x1, y1, x2, y2 in pin["rects"]:
            rect = (layer, x1 + shift_x, y1 + shift_y, x2 + shift_x, y2 + shift_y)
            places.append((*place(rect, width, height), layer))
        nearest = min(distance for distance, *_ in places)
        closest = [candidate for candidate in places if candidate[0] <= nearest + TIE_UM]
        _, edge, position, layer = min(closest, key=lambda candidate: EDGES.index(candidate[1]))
        rows.append(Row(name, pin["direction"], pin["use"], edge, round(position, 3), layer))
    return rows


def markdown(rows):
    lines = ["| Pin | Direction | Use | Edge | Position (um) | Layer |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.pin} | {row.direction.lower()} | {row.use.lower()} | {row.edge} "
                     f"| {row.position_um:.3f} | {row.layer} |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="Edge, position and layer of each pin of a LEF macro")
    parser.add_argument("lef", nargs="?", type=Path, default=LEF)
    parser.add_argument("schematic", nargs="?", type=Path, default=SCHEMATIC)
    options = parser.parse_args(arguments[1:])
    try:
        rows = pin_rows(options.lef, options.schematic)
    except (LefError, OSError) as error:
        print(f"lef_pins: {error}", file=sys.stderr)
        return 1
    print(markdown(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
