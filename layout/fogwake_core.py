import math
import re
import sys
from functools import lru_cache
from pathlib import Path

import klayout.db as db

# LAYERS
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),  # poly resistor body
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "li.label": (67, 5),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
    "met3.label": (70, 5),
    "met4.label": (71, 5),
    "li.pin": (67, 16),
    "met1.pin": (68, 16),
    "met2.pin": (69, 16),
    "met3.pin": (70, 16),
    "met4.pin": (71, 16),
}

# RULES (um)
GRID = 0.005
CUT = 0.17              # licon and mcon
CUT_SPACE = 0.17        # licon
MCON_SPACE = 0.19
VIA = 0.15
VIA_SPACE = 0.17
STRIP = 0.29            # source or drain strip between gates
STRIP_METAL = 0.26      # met1 over a strip, wide enough for via1
STRAP_MIN = 0.72        # met1 strip height that holds both buses
GATE_CUT = {"n": 0.19, "p": 0.235}  # diffusion to poly licon; psdm keeps 0.11 from it on a pfet
ENDCAP = 0.13
IMPLANT = 0.125
WELL = 0.18
TAP = 0.29


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    return draw(cell, layer, db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def draw(cell, layer, box):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(box)
    return box


def on_grid(value, up=False):
    steps = value / GRID
    return (math.ceil(steps - 1e-6) if up else math.floor(steps + 1e-6)) * GRID


def cuts(cell, layer, area, size, space, enclosure=0.0):
    """Centred array of square cuts inside area, kept enclosure from its edges."""
    pitch = size + space
    columns = int((area.width() - 2 * enclosure + space) / pitch + 1e-6)
    rows = int((area.height() - 2 * enclosure + space) / pitch + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no {layer} fits in {area}")
    left = area.left + on_grid((area.width() - columns * pitch + space) / 2)
    bottom = area.bottom + on_grid((area.height() - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            draw(cell, layer, db.DBox(x, y, x + size, y + size))


def bounds(boxes):
    total = db.DBox()
    for box in boxes:
        total += box
    return total


# TAPS
def tap_strip(cell, kind, box):
    """One tap rectangle, contacted up to met1; kind "p" taps the substrate or a p-well, "n" an n-well."""
    rect(cell, "tap", box.left, box.bottom, box.right, box.top)
    implant = box.enlarged(IMPLANT, IMPLANT)
    rect(cell, "psdm" if kind == "p" else "nsdm", implant.left, implant.bottom, implant.right, implant.top)
    inset = (0.13, 0.06) if box.width() >= box.height() else (0.06, 0.13)
    area = box.enlarged(-inset[0], -inset[1])
    cuts(cell, "licon", area, CUT, CUT_SPACE)
    cuts(cell, "mcon", area, CUT, MCON_SPACE)
    rect(cell, "li", box.left, box.bottom, box.right, box.top)
    return rect(cell, "met1", box.left, box.bottom, box.right, box.top)


def tap_ring(cell, kind, inner, width=TAP):
    """Tap ring whose inner edge is inner; returns its met1 sides (bottom, top, left, right)."""
    x0, y0, x1, y1 = inner.left, inner.bottom, inner.right, inner.top
    return [
        tap_strip(cell, kind, db.DBox(x0 - width, y0 - width, x1 + width, y0)),
        tap_strip(cell, kind, db.DBox(x0 - width, y1, x1 + width, y1 + width)),
        tap_strip(cell, kind, db.DBox(x0 - width, y0, x0, y1)),
        tap_strip(cell, kind, db.DBox(x1, y0, x1 + width, y1)),
    ]


def nwell_ring(cell, inner, width=TAP):
    """n-tap ring on an n-well that fills it, for pfets placed inside."""
    sides = tap_ring(cell, "n", inner, width)
    well = inner.enlarged(width + WELL, width + WELL)
    rect(cell, "nwell", well.left, well.bottom, well.right, well.top)
    return sides


def isolated_pwell(cell, inner):
    """p-well in deep n-well around inner: p-tap ring on the body net, n-well ring with n-tap on vdd.

    Keep other n-wells 4.5 um from the returned deep n-well box (nwell.7)."""
    body = tap_ring(cell, "p", inner.enlarged(0.3, 0.3))
    hole = bounds(body).enlarged(0.3, 0.3)
    deep = hole.enlarged(1.03, 1.03)
    outer = deep.enlarged(0.4, 0.4)
    region = db.Region(outer.to_itype(cell.layout().dbu)) - db.Region(hole.to_itype(cell.layout().dbu))
    cell.shapes(cell.layout().layer(*LAYERS["nwell"])).insert(region)
    rect(cell, "dnwell", deep.left, deep.bottom, deep.right, deep.top)
    well = tap_ring(cell, "n", hole.enlarged(0.55, 0.55))
    return {"body": body, "well": well, "deep": deep, "box": outer}


# TRANSISTORS
def mos(cell, kind, w, l, nf, x=0.0, y=0.0, gate="both", body=True, gate_width=0.3):
    """nfet_01v8 (kind "n") or pfet_01v8 ("p") of total width w in nf fingers, diffusion corner at (x, y).

    Strips alternate source, drain, source, so an even nf has sources at both ends. gate is "both",
    "top" or "bottom", the ends where the poly is contacted. Returns met2 buses "source" and "drain",
    the met1 "gate" bars, the met1 "body" tap strips (none when body is False) and the "box"."""
    finger = snap(w / nf)
    pitch = l + STRIP
    length = nf * l + (nf + 1) * STRIP
    shapes = [db.DBox(x, y, x + length, y + finger)]

    # DIFFUSION
    rect(cell, "diff", x, y, x + length, y + finger)
    rect(cell, "nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + finger + IMPLANT)

    # STRIP HEIGHT
    low, high = y, y + finger
    if finger < STRAP_MIN:
        if gate == "both":
            raise ValueError(f"a {finger} um finger is too narrow for buses between two gate bars")
        if gate == "top":
            low = high - STRAP_MIN
        else:
            high = low + STRAP_MIN
    space = 0.14 if high - low < 2 else 0.3
    bus = math.floor((high - low - 0.06 - space) / 2 / GRID + 1e-6) * GRID
    buses = {
        "source": db.DBox(x - 0.015, low + 0.03, x + length + 0.015, low + 0.03 + bus),
        "drain": db.DBox(x - 0.015, high - 0.03 - bus, x + length + 0.015, high - 0.03),
    }

    # SOURCE AND DRAIN STRIPS
    for strip in range(nf + 1):
        centre = x + strip * pitch + STRIP / 2
        column = db.DBox(centre - CUT / 2, y + 0.06, centre + CUT / 2, y + finger - 0.06)
        cuts(cell, "licon", column, CUT, CUT_SPACE)
        cuts(cell, "mcon", column, CUT, MCON_SPACE)
        rect(cell, "li", column.left, y - 0.02, column.right, y + finger + 0.02)
        shapes.append(rect(cell, "met1", centre - STRIP_METAL / 2, low, centre + STRIP_METAL / 2, high))
        net = buses["source" if strip % 2 == 0 else "drain"]
        cuts(cell, "via", db.DBox(centre - VIA / 2, net.bottom + 0.055, centre + VIA / 2, net.top - 0.055), VIA, VIA_SPACE)
    for box in buses.values():
        rect(cell, "met2", box.left, box.bottom, box.right, box.top)

    # GATES
    ends = {"both": ("top", "bottom"), "top": ("top",), "bottom": ("bottom",)}[gate]
    bars = {}
    for end in ends:
        offset = GATE_CUT[kind]
        cut_low = y + finger + offset if end == "top" else y - offset - CUT
        left, right = x + STRIP, x + length - STRIP
        if right - left < 0.35:
            left, right = (left + right) / 2 - 0.175, (left + right) / 2 + 0.175
        row = db.DBox(left + 0.08, cut_low, right - 0.08, cut_low + CUT)
        rect(cell, "poly", left, cut_low - 0.05, right, cut_low + CUT + 0.05)
        rect(cell, "npc", row.left - 0.1, cut_low - 0.1, row.right + 0.1, cut_low + CUT + 0.1)
        cuts(cell, "licon", row, CUT, CUT_SPACE)
        rect(cell, "li", left, cut_low, right, cut_low + CUT)
        cuts(cell, "mcon", db.DBox(left, cut_low, right, cut_low + CUT), CUT, MCON_SPACE)
        if end == "top":
            bars[end] = db.DBox(left - 0.06, cut_low - 0.03, right + 0.06, cut_low - 0.03 + gate_width)
        else:
            bars[end] = db.DBox(left - 0.06, cut_low + CUT + 0.03 - gate_width, right + 0.06, cut_low + CUT + 0.03)
    poly_low = bars["bottom"].top - 0.03 - CUT - 0.05 if "bottom" in bars else y - ENDCAP
    poly_high = bars["top"].bottom + 0.03 + CUT + 0.05 if "top" in bars else y + finger + ENDCAP
    for finger_index in range(nf):
        gate_left = x + STRIP + finger_index * pitch
        shapes.append(rect(cell, "poly", gate_left, poly_low, gate_left + l, poly_high))

    # Both bars are tied by met1 straps outside the outer strips, under the met2 buses.
    if gate == "both":
        low_bar, high_bar = bars["bottom"].bottom, bars["top"].top
        bars["left"] = db.DBox(x - 0.125 - gate_width, low_bar, x - 0.125, high_bar)
        bars["right"] = db.DBox(x + length + 0.125, low_bar, x + length + 0.125 + gate_width, high_bar)
        for end in ("top", "bottom"):
            bars[end] = db.DBox(bars["left"].left, bars[end].bottom, bars["right"].right, bars[end].top)
    gates = [rect(cell, "met1", box.left, box.bottom, box.right, box.top) for box in bars.values()]
    shapes += gates

    # BODY
    # A second strip above keeps every diffusion within the latch-up distance of a tap (LU.2, LU.3).
    outline = bounds(shapes)
    taps = []
    if body:
        tap_kind = "p" if kind == "n" else "n"
        top = min(outline.bottom - 0.2, y - 0.3)
        taps.append(tap_strip(cell, tap_kind, db.DBox(outline.left, top - TAP, outline.right, top)))
        if y + finger - top > 10:
            bottom = max(outline.top + 0.2, y + finger + 0.3)
            taps.append(tap_strip(cell, tap_kind, db.DBox(outline.left, bottom, outline.right, bottom + TAP)))
        outline = bounds([outline] + taps)
    if kind == "p":
        well = bounds([db.DBox(x, y, x + length, y + finger)] + taps).enlarged(WELL, WELL)
        grow = max(0.0, snap((0.84 - well.height()) / 2 + GRID))
        well = well.enlarged(0, grow)
        rect(cell, "nwell", well.left, well.bottom, well.right, well.top)
        outline += well
    return {"source": buses["source"], "drain": buses["drain"], "gate": gates, "body": taps, "box": outline}


# LABELS
def label(cell, text, box, layer="met1", pin=True):
    """Text at the centre of box on layer; a pin also gets its pin-purpose shape."""
    layout = cell.layout()
    place = db.DTrans(db.DVector(snap(box.center().x), snap(box.center().y)))
    if pin:
        cell.shapes(layout.layer(*LAYERS[layer + ".pin"])).insert(box)
        cell.shapes(layout.layer(*LAYERS[layer + ".pin"])).insert(db.DText(text, place))
    cell.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(db.DText(text, place))


# WIRING
# Each cut is enclosed on every side by the larger of its two metals' end enclosures
METALS = ["li", "met1", "met2", "met3", "met4"]
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09),
}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
MIN_AREA = {"li": 0.0561, "met1": 0.083, "met2": 0.0676, "met3": 0.24, "met4": 0.24}


def via_stack(cell, box, bottom, top):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        width = max(box.width(), MIN_WIDTH[metal])
        height = max(box.height(), MIN_WIDTH[metal], MIN_AREA[metal] / width)
        draw(cell, metal, box.enlarged(on_grid((width - box.width()) / 2, up=True),
                                       on_grid((height - box.height()) / 2, up=True)))
    for metal in levels[:-1]:
        cuts(cell, CUTS[metal][0], box, *CUTS[metal][1:])
    return box


def wire(cell, layer, start, end, width):
    (x1, y1), (x2, y2) = start, end
    if x1 != x2 and y1 != y2:
        raise ValueError(f"{layer} wire from {start} to {end} is not straight")
    half = width / 2
    return draw(cell, layer, db.DBox(min(x1, x2) - half, min(y1, y2) - half,
                                     max(x1, x2) + half, max(y1, y2) + half))


# MIM CAPACITOR
MIM_PLATE = 0.2  # met3 around capm, and capm around the met4 top plate
MIM_TAB = 1.0  # bottom plate strip beside capm
MIM_SPACE = 1.2  # between the met3 of neighbouring units
MIM_BAR = 1.0


def mim_unit(cell, x, y, w, l):
    capm = draw(cell, "capm", db.DBox(x, y, x + w, y + l))
    top = draw(cell, "met4", capm.enlarged(-MIM_PLATE, -MIM_PLATE))
    cuts(cell, "via3", top, 0.20, 0.20, 0.065)
    right = x + w + 2 * MIM_PLATE + MIM_TAB
    draw(cell, "met3", db.DBox(x - MIM_PLATE, y - MIM_PLATE, right, y + l + MIM_PLATE))
    bottom = db.DBox(right - MIM_TAB, y - MIM_PLATE, right, y + l + MIM_PLATE)
    return top, bottom


def mim_cap(cell, x, y, w, l, columns=1, rows=1):
    """columns x rows units of w x l um, the first unit's capm with its lower left corner at (x, y).

    Top plates are joined by a met4 bar above the array and bottom plates by a met3 bar below
    it. Returns the bars (top, bottom), whose union is the array's extent. Other met3 keeps
    MIM_SPACE from that extent.
    """
    pitch_x = w + 3 * MIM_PLATE + MIM_TAB + MIM_SPACE
    pitch_y = l + 2 * MIM_PLATE + MIM_SPACE
    ceiling = y + (rows - 1) * pitch_y + l + MIM_PLATE
    floor = y - MIM_PLATE - MIM_SPACE
    for column in range(columns):
        for row in range(rows):
            top, bottom = mim_unit(cell, x + column * pitch_x, y + row * pitch_y, w, l)
        draw(cell, "met4", db.DBox(top.left, y + MIM_PLATE, top.right, ceiling))
        draw(cell, "met3", db.DBox(bottom.left, floor, bottom.right, ceiling))
    right = x + (columns - 1) * pitch_x + w + 2 * MIM_PLATE + MIM_TAB
    top_bar = draw(cell, "met4", db.DBox(x + MIM_PLATE, ceiling, right, ceiling + MIM_BAR))
    bottom_bar = draw(cell, "met3", db.DBox(x - MIM_PLATE, floor - MIM_BAR, right, floor))
    return top_bar, bottom_bar


# POLY RESISTOR
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RES_HEAD = 2.08  # poly beyond the body at each end
RES_SPACE = 0.48  # poly to poly between segments
SLOT = (0.19, 2.0, 0.52, 0.08)  # licon width, length, space, poly enclosure


def res_high_po(cell, x, y, w, l, count=1):
    """count straight segments side by side, the first with its poly at (x, y).

    Returns a (bottom, top) pair of met1 terminal boxes for each segment.
    """
    if not any(abs(w - width) < 1e-6 for width in RES_WIDTHS):
        raise ValueError(f"res_high_po comes in widths {RES_WIDTHS}, not {w}")
    length = l + 2 * RES_HEAD
    pitch = w + RES_SPACE
    group = db.DBox(x, y, x + (count - 1) * pitch + w, y + length)

    # One rpm and psdm over the group, because apart they would break their spacing rules
    draw(cell, "rpm", group.enlarged(max(0.2, on_grid((1.27 - w) / 2, up=True)), 0.2))
    draw(cell, "psdm", group.enlarged(0.11, 0.11))

    width, slot_length, space, enclosure = SLOT
    slots = int((w - 2 * enclosure + space) / (width + space) + 1e-6)
    offset = on_grid((w - slots * (width + space) + space) / 2)
    terminals = []
    for index in range(count):
        left = x + index * pitch
        poly = draw(cell, "poly", db.DBox(left, y, left + w, y + length))
        draw(cell, "polyres", db.DBox(left, y + RES_HEAD, left + w, y + RES_HEAD + l))
        draw(cell, "npc", poly.enlarged(0.095, 0.095))
        heads = []
        for end in (y, y + length - RES_HEAD - enclosure):
            for slot in range(slots):
                slot_left = left + offset + slot * (width + space)
                draw(cell, "licon", db.DBox(slot_left, end + enclosure,
                                            slot_left + width, end + enclosure + slot_length))
            head = draw(cell, "li", db.DBox(left, end, left + w, end + RES_HEAD + enclosure))
            heads.append(via_stack(cell, head, "li", "met1"))
        terminals.append(tuple(heads))
    return terminals


# SCHEMATIC SIZES
@lru_cache
def schematic(folder="spice"):
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = re.split(r";|\s\$", raw)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        cell = None
        for line in lines:
            words = re.sub(r"\s*=\s*", "=", line).split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                cell = cells.setdefault(words[1].lower(), {})
            elif keyword == ".ends":
                cell = None
            elif cell is not None and not keyword.startswith("."):
                cell[keyword] = words[1:]
    return cells


def sizes(cell, instance, folder="spice"):
    """Parameters of one instance, such as sizes("lna_input_stage", "xm1")["w"]."""
    try:
        words = schematic(folder)[cell.lower()][instance.lower()]
    except KeyError:
        raise KeyError(f"no {instance} in {cell} under {folder}") from None
    values = {}
    for word in words:
        if "=" not in word:
            continue
        key, text = word.split("=", 1)
        try:
            values[key.lower()] = float(text)
        except ValueError:
            raise ValueError(f"{cell} {instance}: {word} is not a plain number") from None
    if "nf" in values:
        if values["nf"] != int(values["nf"]):
            raise ValueError(f"{cell} {instance}: nf={values['nf']:g} is not whole")
        values["nf"] = int(values["nf"])
    return values


# INPUT STAGE
EDGE = 1.5  # met3-free margin along the block's edges
RAIL = 1.5  # vss and vdd bars
GATE_WIDTH = 0.5
GATE_DEPTH = 0.16 + GATE_WIDTH  # diffusion edge to the outer edge of a gate bar
RING_SPACE = 0.4
CAPM_SPACE = 1.34  # unrelated met3 to capm


def array_sizes(block, names):
    values = [sizes(block, name) for name in names]
    if any(value != values[0] for value in values):
        raise ValueError(f"{block}: {', '.join(names)} must share one size to be drawn as one array")
    return values[0]


def grid_box(x0, y0, x1, y1):
    return db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))


def draw_input_stage(cell, x, y):
    block = "lna_input_stage"
    cdc = array_sizes(block, ["xcdc1", "xcdc2", "xcdc3", "xcdc4"])
    cex = sizes(block, "xcex")
    m1, m2 = sizes(block, "xm1"), sizes(block, "xm2")
    r1 = array_sizes(block, ["xr1a", "xr1b", "xr1c", "xr1d"])

    # CEX
    cex_top, cex_tab = mim_unit(cell, x + EDGE + MIM_PLATE, y + RAIL + MIM_SPACE + MIM_PLATE, cex["w"], cex["l"])
    cex_plate = grid_box(x + EDGE, y + RAIL + MIM_SPACE, cex_tab.right, cex_tab.top)

    # M1 AND M2
    # M2 sits on the right end of M1, so g1 reaches both gate bars of M1 left of M2
    m1_x = x + 2.0
    m1_length = m1["nf"] * m1["l"] + (m1["nf"] + 1) * STRIP
    m2_length = m2["nf"] * m2["l"] + (m2["nf"] + 1) * STRIP
    m2_x = m1_x + m1_length - m2_length
    spine_left = min(m2_x - GATE_WIDTH - 0.125 - 0.5 - 2.0, cex_top.right - 2.0)
    g1_floor = cex_plate.top + max(MIM_SPACE, CAPM_SPACE - MIM_PLATE)
    g1_drop = via_stack(cell, grid_box(spine_left, g1_floor, spine_left + 2.0, g1_floor + 1.0), "met2", "met4")

    m1_y = g1_drop.top + 0.3 + 0.29 + RING_SPACE + GATE_DEPTH
    input_device = mos(cell, "n", m1["w"], m1["l"], m1["nf"], m1_x, m1_y, gate="both", body=False,
                       gate_width=GATE_WIDTH)
    m2_y = input_device["box"].top + 0.5 + GATE_DEPTH
    cascode = mos(cell, "n", m2["w"], m2["l"], m2["nf"], m2_x, m2_y, gate="both", body=False,
                  gate_width=GATE_WIDTH)
    ring = tap_ring(cell, "p", (input_device["box"] + cascode["box"]).enlarged(RING_SPACE, RING_SPACE))

    # gate rails
    def bars(device):
        return sorted((bar for bar in device["gate"] if bar.width() > bar.height()), key=lambda bar: bar.bottom)

    g1_low, g1_high = (via_stack(cell, bar, "met1", "met2") for bar in bars(input_device))
    draw(cell, "met2", grid_box(g1_drop.left, g1_drop.bottom, g1_drop.right, g1_low.top))
    via_stack(cell, grid_box(spine_left, g1_high.bottom, spine_left + 2.0, g1_high.top), "met2", "met4")
    vbc_rail = via_stack(cell, bars(cascode)[1], "met1", "met2")

    # x1 is strapped in met3, because met2 carries the upper g1 rail between M1 and M2
    lower, upper = input_device["drain"], cascode["source"]
    straps = max(2, int(m2_length / 3.0))
    step = (m2_length - 1.0) / (straps - 1)
    for index in range(straps):
        left = m2_x + index * step
        via_stack(cell, grid_box(left, lower.bottom, left + 1.0, lower.top), "met2", "met3")
        via_stack(cell, grid_box(left, upper.bottom, left + 1.0, upper.top), "met2", "met3")
        draw(cell, "met3", grid_box(left, lower.top - 0.5, left + 1.0, upper.bottom + 0.5))

    # rf_src along M1's sources, out to the left edge and down to Cex
    source = via_stack(cell, input_device["source"], "met2", "met3")
    rf_src = draw(cell, "met3", grid_box(x, source.top - 2.0, source.left + 1.0, source.top))
    draw(cell, "met3", grid_box(cex_plate.left, cex_plate.top - 1.0, cex_plate.left + 2.5, source.top))

    # R1
    drain = via_stack(cell, cascode["drain"], "met2", "met3")
    segments = res_high_po(cell, ring[3].right + 2.0, drain.top - r1["l"] - 2 * RES_HEAD, r1["w"], r1["l"], 4)
    (first_low, first_high), (last_low, last_high) = segments[0], segments[-1]
    r1_out = via_stack(cell, grid_box(first_high.left, first_high.bottom, last_high.right, first_high.top),
                       "met1", "met3")
    r1_vdd = via_stack(cell, grid_box(first_low.left, first_low.bottom, last_low.right, first_low.top),
                       "met1", "met4")

    # CDC
    cdc_x, cdc_y = x + EDGE + MIM_PLATE, ring[1].top + 0.3 + MIM_SPACE + MIM_PLATE + 1.0
    cdc_top, _ = mim_cap(cell, cdc_x, cdc_y, cdc["w"], cdc["l"], 2, 2)
    ceiling = cdc_top.bottom
    top = ceiling + MIM_SPACE + 1.0 + EDGE
    rf_in = draw(cell, "met3", grid_box(x, cdc_y + cdc["l"] / 2 - 1.5, cdc_x, cdc_y + cdc["l"] / 2 + 1.5))
    spine = draw(cell, "met4", grid_box(spine_left, cex_top.top - 1.0, spine_left + 2.0,
                                        cdc_y + MIM_PLATE + 1.0))

    # RIGHT COLUMN
    riser_left = max(r1_vdd.right - 2.0, cdc_top.right + 0.5)
    vbc_x = max(r1_out.right, riser_left + 2.0) + 1.5
    right = vbc_x + 3.0
    out1 = draw(cell, "met3", grid_box(drain.right - 1.0, drain.bottom, right, drain.top))
    out1_pin = draw(cell, "met3", grid_box(right - 2.0, drain.top - 2.0, right, drain.top))

    # g1 and vbc to the top edge
    g1_floor = ceiling + MIM_SPACE
    g1_top = via_stack(cell, grid_box(x + EDGE + 1.0, g1_floor, x + EDGE + 3.0, g1_floor + 1.0), "met2", "met4")
    draw(cell, "met4", grid_box(g1_top.left, ceiling, g1_top.right, g1_top.top))
    draw(cell, "met2", grid_box(g1_top.left, g1_top.bottom, g1_top.right, top))
    draw(cell, "met2", grid_box(vbc_rail.left, vbc_rail.bottom, vbc_x + 2.0, vbc_rail.top))
    draw(cell, "met2", grid_box(vbc_x, vbc_rail.bottom, vbc_x + 2.0, top))

    # SUPPLIES
    vdd = draw(cell, "met3", grid_box(g1_top.right + 1.0, top - RAIL, vbc_x - 1.0, top))
    riser = draw(cell, "met4", grid_box(riser_left, r1_vdd.bottom, riser_left + 2.0, top))
    draw(cell, "met4", grid_box(r1_vdd.left, r1_vdd.bottom, riser.right, r1_vdd.top))
    via_stack(cell, grid_box(riser.left, vdd.bottom, riser.right, vdd.top), "met3", "met4")
    vss = draw(cell, "met3", grid_box(x, y, right, y + RAIL))
    tie = draw(cell, "met1", grid_box(ring[0].right - 4.0, y + 0.25, ring[0].right - 2.0, ring[0].top))
    via_stack(cell, grid_box(tie.left, y + 0.25, tie.right, y + RAIL - 0.25), "met1", "met3")

    label(cell, "g1", spine, "met4", pin=False)
    label(cell, "out1", out1, "met3", pin=False)
    return {
        "box": grid_box(x, y, right, top),
        "vdd": vdd,
        "vss": vss,
        "rf_in": rf_in,
        "rf_src": grid_box(x, rf_src.bottom, x + 2.0, rf_src.top),
        "g1": grid_box(g1_top.left, top - 1.0, g1_top.right, top),
        "vbc": grid_box(vbc_x, top - 1.0, vbc_x + 2.0, top),
        "out1": out1_pin,
    }


# GAIN STAGE AND FOLLOWER
OUT2_PIN = (74.5, 77.5)  # out2 pin height in both blocks, so one straight met3 wire joins them


# BLOCK WIRING
def joined(cell, heads):
    """met1 bar over a row of resistor heads."""
    return rect(cell, "met1", heads[0].left, heads[0].bottom, heads[-1].right, heads[-1].top)


def tap_contact(cell, strip, left, right, grow, top):
    """Via stack on a tap strip between left and right.

    The 0.29 um strip holds no via, so its met1 is widened by grow (up when positive) first."""
    low, high = strip.bottom + min(grow, 0), strip.top + max(grow, 0)
    return via_stack(cell, rect(cell, "met1", left, low, right, high), "met1", top)


# GAIN STAGE
def draw_gain_stage(cell, x, y):
    """lna_gain_stage in an 80 x 110 um box with its lower left corner at (x, y)."""
    name = "lna_gain_stage"
    coupling, gain = sizes(name, "xcc2a"), sizes(name, "xm3")
    degeneration, load = sizes(name, "xrs3a"), sizes(name, "xr3a")

    # RAILS
    vss = rect(cell, "met3", x, y, x + 80, y + 3)
    vdd = rect(cell, "met3", x, y + 107, x + 80, y + 110)

    # CC2
    cap_y = y + 8
    top_bar, bottom_bar = mim_cap(cell, x + 1.6 + MIM_PLATE, cap_y, coupling["w"], coupling["l"], 1, 2)
    out1 = rect(cell, "met3", x, bottom_bar.bottom, bottom_bar.left + 1, cap_y + 1)
    g2_via = via_stack(cell, db.DBox(top_bar.right + 1.5, top_bar.bottom, top_bar.right + 3.5, top_bar.top),
                       "met1", "met4")
    rect(cell, "met4", top_bar.right - 0.5, top_bar.bottom, g2_via.right, top_bar.top)
    g2 = rect(cell, "met2", g2_via.left, g2_via.top, g2_via.right, y + 110)
    label(cell, "g2", g2, "met2", pin=False)

    # M3
    finger = gain["w"] / gain["nf"]
    m3 = mos(cell, "n", gain["w"], gain["l"], gain["nf"], g2_via.right + 2.5,
             snap(top_bar.center().y - finger / 2))
    strap = m3["gate"][2]  # left end of the gate bars
    rect(cell, "met1", g2_via.right - 0.1, g2_via.bottom, strap.right, g2_via.top)

    # DEGENERATION
    tap = m3["body"][0]
    column = tap.left + 1.5
    length = degeneration["l"] + 2 * RES_HEAD
    units = res_high_po(cell, column, tap.bottom - 1.5 - length, degeneration["w"], degeneration["l"], 4)
    s3 = via_stack(cell, joined(cell, [head for _, head in units]), "met1", "met2")
    rect(cell, "met2", m3["source"].left, s3.bottom, m3["source"].right, m3["source"].top)
    ground = joined(cell, [head for head, _ in units])
    rect(cell, "met1", tap.left, ground.bottom, ground.left, ground.top)
    rect(cell, "met1", tap.left, ground.bottom, tap.left + 0.5, tap.top)
    via_stack(cell, ground, "met1", "met3")
    rect(cell, "met3", ground.left, y, ground.left + 4, ground.top)

    # R3
    segments = res_high_po(cell, column, m3["box"].top + 1.5, load["w"], load["l"], 4)
    drain = via_stack(cell, joined(cell, [head for head, _ in segments]), "met1", "met2")
    rect(cell, "met2", m3["drain"].left, m3["drain"].bottom, m3["drain"].right, drain.top)
    label(cell, "out2", drain, "met2", pin=False)
    supply = via_stack(cell, joined(cell, [head for _, head in segments]), "met1", "met3")
    rect(cell, "met3", supply.left, supply.bottom, supply.left + 4, y + 110)

    # OUT2 PIN
    rect(cell, "met2", drain.right - 0.5, drain.bottom, x + 80, drain.top)
    rect(cell, "met2", x + 78, drain.bottom, x + 80, y + OUT2_PIN[1])
    out2 = via_stack(cell, db.DBox(x + 78, y + OUT2_PIN[0], x + 80, y + OUT2_PIN[1]), "met2", "met3")

    return {"box": db.DBox(x, y, x + 80, y + 110), "vdd": vdd, "vss": vss, "out1": out1,
            "g2": db.DBox(g2.left, g2.top - 2, g2.right, g2.top), "out2": out2}


# FOLLOWER
def draw_follower(cell, x, y):
    """lna_follower in a 90 x 110 um box with its lower left corner at (x, y)."""
    name = "lna_follower"
    coupling, follower, sink = sizes(name, "xccf"), sizes(name, "xm4"), sizes(name, "xm5")

    # RAILS
    vss = rect(cell, "met3", x, y, x + 90, y + 3)
    vdd = rect(cell, "met3", x, y + 107, x + 90, y + 110)

    # CCF
    top_bar, bottom_bar = mim_cap(cell, x + 1.6 + MIM_PLATE, y + 104 - coupling["l"] - MIM_PLATE,
                                  coupling["w"], coupling["l"])
    out2 = rect(cell, "met3", x, y + OUT2_PIN[0], bottom_bar.left + 1, y + OUT2_PIN[1])
    label(cell, "out2", bottom_bar, "met3", pin=False)
    gf_via = via_stack(cell, db.DBox(top_bar.right + 1.5, top_bar.bottom, top_bar.right + 3.5, top_bar.top),
                       "met2", "met4")
    rect(cell, "met4", top_bar.right - 0.5, top_bar.bottom, gf_via.right, top_bar.top)
    gf = rect(cell, "met2", gf_via.left, gf_via.top, gf_via.right, y + 110)
    label(cell, "gf", gf, "met2", pin=False)

    # M4 IN ISOLATED P-WELL
    # The gate is reached on met2 across the well's rings, through a via on the top gate bar.
    x4 = gf_via.right + 1.5
    m4 = mos(cell, "n", follower["w"], follower["l"], follower["nf"], x4, y + 97, gate_width=0.5, body=False)
    well = isolated_pwell(cell, m4["box"])
    bar = m4["gate"][0]
    landing = via_stack(cell, db.DBox(x4 - 0.6, bar.bottom + 0.09, x4 + 0.4, bar.top - 0.09), "met1", "met2")
    rect(cell, "met2", landing.left, landing.bottom, landing.right, gf_via.top)
    rect(cell, "met2", gf_via.right - 0.5, gf_via.bottom, landing.right, gf_via.top)

    # VDD
    via_stack(cell, m4["drain"], "met2", "met3")
    rect(cell, "met3", x4 + 1, m4["drain"].bottom, x4 + 5, y + 110)
    ring_top = well["well"][1]
    tap_contact(cell, ring_top, x4 + 1, x4 + 5, 0.3, "met3")

    # M5
    length = sink["nf"] * sink["l"] + (sink["nf"] + 1) * STRIP
    x5 = snap(m4["source"].right - 0.015 - length)
    y5 = snap(well["box"].bottom - 1.5 - sink["w"] / sink["nf"])
    m5 = mos(cell, "n", sink["w"], sink["l"], sink["nf"], x5, y5, gate="bottom")

    # RF_OUT
    plate = rect(cell, "met2", m5["drain"].left, m5["drain"].bottom, m5["drain"].right, m4["source"].top)
    body_bottom = well["body"][0]
    tap_contact(cell, body_bottom, plate.left + 0.5, plate.right - 0.5, -0.3, "met2")
    riser = well["box"].right + 1
    bend = rect(cell, "met2", plate.right - 0.5, well["box"].bottom - 1.15, riser + 2, well["box"].bottom - 0.35)
    rf_out_top = rect(cell, "met2", riser, bend.bottom, riser + 2, y + 110)
    via_stack(cell, db.DBox(riser, bend.bottom, riser + 2, bend.bottom + 2), "met2", "met3")
    rf_out = rect(cell, "met3", riser, bend.bottom, x + 90, bend.bottom + 2)

    # VBN
    gate = m5["gate"][0]
    column = riser + 3.5
    rect(cell, "met1", gate.right - 0.1, gate.bottom, column + 2, gate.top)
    pad = via_stack(cell, db.DBox(column, gate.center().y - 0.5, column + 2, gate.center().y + 0.5), "met1", "met2")
    vbn = rect(cell, "met2", column, pad.bottom, column + 2, y + 110)

    # VSS
    via_stack(cell, m5["source"], "met2", "met3")
    tap = m5["body"][0]
    tap_contact(cell, tap, tap.left, tap.right, -0.3, "met3")
    rect(cell, "met3", m5["source"].left, y, m5["source"].left + 4, m5["source"].top)

    def top_edge(box):
        return db.DBox(box.left, y + 108, box.right, y + 110)

    return {"box": db.DBox(x, y, x + 90, y + 110), "vdd": vdd, "vss": vss, "out2": out2,
            "gf": top_edge(gf), "vbn": top_edge(vbn), "rf_out": rf_out, "rf_out_top": top_edge(rf_out_top),
            "deep": well["deep"]}


# BIAS
BIAS = "lna_bias"
BIAS_WIDTH, BIAS_HEIGHT = 300.0, 98.0
LANDING = 0.4  # via landing on a bus, bar or track
RISER = 0.4  # met3 from a device to its track
TRACK = 0.5
TRACK_PITCH = 1.0
FIRST_TRACK = 12.5
TRACKS = ["en_b", "fc_r", "local0", "local1", "local2", "local3", "local4",
          "vb2", "vbf", "vbn", "fc_b", "en_r", "vss", "vdd"]
LOCAL_TRACKS = {  # nets that share a track index, each within its own stretch of the block
    "en": 0, "fc": 2,
    "xc": 0, "g1": 1, "vbc": 2, "x1r": 3, "vb1": 4,
    "vp": 0, "vn": 1, "nrb": 2, "st": 3,
    "g2": 0, "s3r": 1,
    "vtc": 0, "gf": 1, "rf_out": 2,
}
ROW_N = 4.0  # diffusion of the NMOS row
ROW_P = 27.6  # diffusion of the small PMOS row above the channel
RESISTORS = 26.5  # poly of the resistors
SEGMENT = 34.0  # longest resistor segment; longer ones are cut into an even number
RING = 0.6  # inner edge of the substrate ring from the box
JOG = 0.8  # from a resistor head to the landing beside it
TOP_TAP = 1.195  # diffusion top to the top of a PMOS's upper tap, with 0.5 um gate bars
MIRROR_N = 80.0
MIRROR_P = 40.0
CAPACITORS = 32.4  # capm of both MIM units
DROPS = {"xpb1": 51.66, "xmp2": 101.0}  # drain drops moved off their default place near the right end
VDD_DROPS = (38.5, 141.0, 255.0)
RING_VIAS = (8.0, 30.0, 77.0, 128.0, 200.0, 290.0)
PINS = {"g1": 57.0, "vbc": 72.0, "g2": 146.0, "gf": 243.0, "vbn": 256.0, "rf_out": 266.0}


def box(x0, y0, x1, y1):
    return db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))


def landing(cell, cx, cy, bottom, top):
    return via_stack(cell, box(cx - LANDING / 2, cy - LANDING / 2, cx + LANDING / 2, cy + LANDING / 2), bottom, top)


class Channel:
    """met2 tracks across the block, reached from devices above and below by met3 risers."""

    def __init__(self, cell, y):
        self.cell, self.y = cell, y
        self.reach = {}
        self.landings = {}
        self.taken = []  # met3 already drawn, (box, net)
        self.clashes = []

    def level(self, net):
        name = net if net in TRACKS else f"local{LOCAL_TRACKS[net]}"
        return self.y + FIRST_TRACK + TRACKS.index(name) * TRACK_PITCH

    def claim(self, area, net, space=0.3):
        for other, owner in self.taken:
            if owner != net and other.enlarged(space, space).overlaps(area):
                self.clashes.append(f"met3 of {net} at {area} runs into {owner} at {other}")
        self.taken.append((area, net))

    def riser(self, net, cx, cy, layer):
        """met3 from a landing on layer at (cx, cy) to the net's track."""
        cx, cy = snap(cx), snap(cy)
        level = self.level(net)
        self.claim(box(cx - RISER / 2, min(cy, level) - 0.3, cx + RISER / 2, max(cy, level) + 0.3), net)
        if layer != "met3":
            landing(self.cell, cx, cy, layer, "met3")
        # Two landings of one net a little apart would merge their via2 into one oversized cut
        if all(abs(cx - other) > 0.6 for other in self.landings.get(net, [])):
            landing(self.cell, cx, level, "met2", "met3")
            self.landings.setdefault(net, []).append(cx)
        wire(self.cell, "met3", (cx, cy), (cx, level), RISER)
        self.reach.setdefault(net, []).append(cx)

    def supply(self, net, cx, cy):
        """met2 straight down from (cx, cy) to a supply track, for the PMOS row above the channel."""
        level = self.level(net)
        draw(self.cell, "met2", box(cx - 0.2, level, cx + 0.2, cy))
        self.reach.setdefault(net, []).append(cx)

    def finish(self):
        if self.clashes:
            raise ValueError("\n".join(self.clashes))
        spans = {}
        for net, places in self.reach.items():
            left, right = min(places) - 0.2, max(places) + 0.2
            level = self.level(net)
            for other, (other_left, other_right) in spans.items():
                if self.level(other) == level and left < other_right + 0.5 and other_left < right + 0.5:
                    raise ValueError(f"tracks of {net} and {other} overlap")
            spans[net] = (left, right)
            draw(self.cell, "met2", box(left, level - TRACK / 2, right, level + TRACK / 2))
        return spans


def nets_of(name):
    return schematic()[BIAS][name][:4]


def draw_bias(cell, x, y):
    outline = box(x, y, x + BIAS_WIDTH, y + BIAS_HEIGHT)
    channel = Channel(cell, y)
    ring = tap_ring(cell, "p", outline.enlarged(-RING, -RING))
    ring_top = ring[0].top

    # SUPPLY BARS
    vss = draw(cell, "met3", box(x, y, x + BIAS_WIDTH, y + EDGE))
    channel.claim(vss, "vss")
    for place in RING_VIAS:
        via_stack(cell, box(x + place, ring[0].bottom, x + place + 1.0, ring[0].top + 0.2), "met1", "met3")

    # NMOS ROW
    def gate_riser(net, parts):
        bar = parts["gate"][0]
        cx = bar.left + 0.3 if bar.width() > 1.5 else bar.center().x
        channel.riser(net, cx, bar.center().y, "met1")

    def bus_riser(net, bus, cx):
        draw(cell, "met2", box(bus.right - 0.1, bus.bottom, cx + LANDING / 2, bus.top))
        cy = bus.center().y if bus.height() >= LANDING else bus.top - LANDING / 2
        channel.riser(net, cx, cy, "met2")

    def ground(parts, tx):
        """Source to the body tap and the tap down to the ring."""
        tap, source = parts["body"][0], parts["source"]
        via_stack(cell, box(tx - 0.2, tap.bottom - 0.2, tx + 0.2, tap.top), "met1", "met2")
        draw(cell, "met2", box(tx - 0.2, tap.bottom - 0.2, tx + 0.2, source.bottom + 0.1))
        draw(cell, "met1", box(tx - 0.2, ring_top, tx + 0.2, tap.top))

    def nmos(name, px, body=True, py=ROW_N):
        drain, gate, source, _ = nets_of(name)
        size = sizes(BIAS, name)
        parts = mos(cell, "n", size["w"], size["l"], size["nf"], x + px, y + py, gate="top", body=body,
                    gate_width=0.5)
        right = parts["drain"].right
        gate_riser(gate, parts)
        bus_riser(drain, parts["drain"], right + 0.5)
        if source == "vss":
            ground(parts, x + px + 0.2)
        else:
            bus_riser(source, parts["source"], right + 1.3)
            if body:
                tap = parts["body"][0]
                draw(cell, "met1", box(x + px, ring_top, x + px + 0.4, tap.top))
        return parts

    def isolated(name, px):
        parts = nmos(name, px, body=False, py=ROW_N + 1.0)
        well = isolated_pwell(cell, parts["box"])
        body_top, well_side = well["body"][1], well["well"][2]
        channel.riser(nets_of(name)[3], body_top.left + 0.25, body_top.center().y, "met1")
        channel.riser("vdd", well_side.center().x, well_side.center().y, "met1")
        return well

    def pmos(name, px):
        """Small PMOS above the channel, gate below, risers down."""
        drain, gate, source, _ = nets_of(name)
        size = sizes(BIAS, name)
        parts = mos(cell, "p", size["w"], size["l"], size["nf"], x + px, y + ROW_P, gate="bottom",
                    gate_width=0.5)
        right = parts["drain"].right
        length = right - 0.015 - (x + px)
        gate_riser(gate, parts)
        bus_riser(drain, parts["drain"], right + 0.5)
        tap = parts["body"][0]
        vdd_level = channel.level("vdd")
        tx = tap.center().x if length < 3 else tap.left + 1.2
        draw(cell, "met1", box(tx - 0.2, vdd_level - 0.2, tx + 0.2, tap.top))
        landing(cell, tx, vdd_level, "met1", "met2")
        channel.reach.setdefault("vdd", []).append(tx)
        bus = parts["source"]
        if source == "vdd":
            if length < 3:
                sx = right + 1.3
                draw(cell, "met2", box(bus.right - 0.1, bus.bottom, sx + 0.2, bus.top))
            else:
                sx = x + px + length / 2
            channel.supply("vdd", sx, bus.top)
        else:
            bus_riser(source, bus, right + 1.3)
        return parts

    # LEVEL RESTORE
    for index, (n_name, p_name) in enumerate((("xien_n", "xien_p"), ("xier_n", "xier_p"),
                                              ("xifb_n", "xifb_p"), ("xifr_n", "xifr_p"))):
        nmos(n_name, 5.0 + 4.0 * index)
        pmos(p_name, 5.0 + 4.0 * index)

    # en and fc enter on their tracks at the left edge
    pins = {}
    for net, low in (("en", -1.2), ("fc", -0.8)):
        level = channel.level(net)
        pins[net] = draw(cell, "met2", box(x, level + low, x + 1.0, level + low + 2.0))
        channel.reach[net].append(x + 0.2)

    # MIRROR NMOS
    # mn1 sits between the mn2 pairs, with a shorted dummy at each end
    unit = sizes(BIAS, "xmn1")
    order = ["dummy", "xmn2a", "xmn2b", "xmn1", "xmn2c", "xmn2d", "dummy"]
    mirror = {}
    for index, name in enumerate(order):
        px = x + MIRROR_N + index * 4.2
        nf = 1 if name == "dummy" else unit["nf"]
        w = unit["w"] / unit["nf"] * nf
        parts = mos(cell, "n", w, unit["l"], nf, px, y + ROW_N, gate="top", gate_width=0.5)
        bar, drain, source = parts["gate"][0], parts["drain"], parts["source"]
        if name in ("dummy", "xmn1"):
            ground(parts, px + 0.2)
        else:
            draw(cell, "met1", box(px, ring_top, px + 0.4, parts["body"][0].top))
        if name == "dummy":
            draw(cell, "met2", box(drain.left, source.bottom, drain.right, bar.center().y))
            landing(cell, bar.center().x, bar.center().y, "met1", "met2")
        elif name == "xmn1":
            channel.riser("vn", px + 1.6, drain.center().y, "met2")
            draw(cell, "met2", box(px + 0.4, drain.top - 0.1, px + 0.8, bar.center().y))
            landing(cell, px + 0.6, bar.center().y, "met1", "met2")
        else:
            channel.riser("vp", px + 0.8, drain.center().y, "met2")
            channel.riser("nrb", px + 2.1, source.center().y, "met2")
        mirror[name] = parts
    bars = [mirror[name]["gate"][0] for name in order[1:-1]]
    draw(cell, "met1", box(bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top))

    # START-UP AND CORE SWITCHES
    for name, px in (("xsu_sense", 110.0), ("xsu_kick", 114.0), ("xpd_vn", 118.0), ("xpd_st", 122.0)):
        nmos(name, px)
    pmos("xsu_pu", 80.5)
    pmos("xpd_vp", 104.0)

    # VB1, G1 AND VBC
    for name, px in (("xpd_vb1", 36.5), ("xm1r", 41.0), ("xm2r", 45.0), ("xpd_g1", 60.0), ("xm2c", 64.0),
                     ("xpd_vbc", 68.0)):
        nmos(name, px)
    isolated("xtg1n", 52.0)
    pmos("xtg1p", 52.44)

    # VB2 AND G2
    for name, px in (("xtg2n", 132.0), ("xpd_vb2", 137.0), ("xpd_g2", 141.0), ("xm3r", 165.0)):
        nmos(name, px)
    pmos("xtg2p", 132.44)

    # VBF, VTC, GF, VBN AND RF_OUT
    isolated("xm4r", 210.0)
    for name, px in (("xmtr", 218.0), ("xtgfn", 226.0), ("xpd_vbf", 231.0), ("xpd_vtc", 235.0),
                     ("xpd_gf", 239.0), ("xm5r", 248.0), ("xpd_vbn", 252.0), ("xpd_out", 261.0)):
        nmos(name, px)
    pmos("xtgfp", 226.0)

    # MIRROR PMOS
    # Every unit has the same fingers and orientation; sources rise to vdd, drains drop to the channel
    unit = sizes(BIAS, "xmp1")
    finger = unit["w"] / unit["nf"]
    py = y + BIAS_HEIGHT - RING - 1.2 - (finger + TOP_TAP)
    px = x + MIRROR_P
    row, bars = [], []
    for name in ["dummy", "xpb1", "xpbc", "xmp1", "xmp2", "xpb2", "xpbf", "xpbn", "dummy"]:
        size = unit if name == "dummy" else sizes(BIAS, name)
        nf = 1 if name == "dummy" else size["nf"]
        if name != "dummy" and (size["l"] != unit["l"] or size["w"] / nf != finger):
            raise ValueError(f"{BIAS} {name} is not made of {finger:g}/{unit['l']:g} um fingers")
        parts = mos(cell, "p", finger * nf, size["l"], nf, px, py, gate="top", gate_width=0.5)
        bar, drain, source, top_tap = parts["gate"][0], parts["drain"], parts["source"], parts["body"][1]
        if not row:
            rail = draw(cell, "met3", box(x, top_tap.bottom, x + BIAS_WIDTH, y + BIAS_HEIGHT))
            channel.claim(rail, "vdd")
        for tx in [top_tap.left + 0.4 + 3.0 * step for step in range(int((top_tap.width() - 0.8) / 3.0) + 1)]:
            via_stack(cell, box(tx - 0.3, top_tap.bottom, tx + 0.3, top_tap.top + 0.1), "met1", "met3")
        sx = snap(px + (0.8 if name != "dummy" else (drain.right - px) / 2))
        landing(cell, sx, source.center().y, "met2", "met3")
        channel.claim(box(sx - 0.2, source.center().y - 0.3, sx + 0.2, rail.bottom), "vdd")
        wire(cell, "met3", (sx, source.center().y), (sx, rail.bottom + 0.2), RISER)
        if name == "dummy":
            draw(cell, "met2", box(drain.left, source.bottom, drain.right, bar.center().y))
            landing(cell, bar.center().x, bar.center().y, "met1", "met2")
            draw(cell, "met1", box(bar.left, bar.bottom, bar.right, top_tap.top))
        else:
            drop = x + DROPS[name] if name in DROPS else drain.right - 1.0
            channel.riser(nets_of(name)[0], drop, drain.center().y, "met2")
            bars.append(bar)
        if name == "xmp1":
            draw(cell, "met2", box(px + 2.8, drain.top - 0.1, px + 3.2, bar.center().y))
            landing(cell, px + 3.0, bar.center().y, "met1", "met2")
        row.append(parts)
        px = drain.right - 0.015 + 1.0
    draw(cell, "met1", box(bars[0].left, bars[0].bottom, bars[-1].right, bars[0].top))
    wells = [part["box"] for part in row]
    draw(cell, "nwell", box(wells[0].left, wells[0].bottom, wells[-1].right, wells[0].top))
    for place in VDD_DROPS:
        channel.claim(box(x + place - 0.2, channel.level("vdd") - 0.3, x + place + 0.2, rail.bottom), "vdd")
        landing(cell, x + place, channel.level("vdd"), "met2", "met3")
        wire(cell, "met3", (x + place, channel.level("vdd")), (x + place, rail.bottom + 0.2), RISER)
        channel.reach["vdd"].append(x + place)

    # RESISTORS
    def resistor(names, px):
        """One long resistor cut into an even number of segments, or a chain of equal units."""
        size = sizes(BIAS, names[0])
        if any(sizes(BIAS, name) != size for name in names):
            raise ValueError(f"{BIAS} {', '.join(names)} must share one size to be drawn as a chain")
        count = len(names)
        if count == 1 and size["l"] > SEGMENT:
            count = 2 * math.ceil(size["l"] / (2 * SEGMENT))
        length = snap(size["l"] * len(names) / count)
        heads = res_high_po(cell, x + px, y + RESISTORS, size["w"], length, count)
        for index in range(count - 1):
            end = 1 - index % 2
            first, second = heads[index][end], heads[index + 1][end]
            draw(cell, "met1", box(first.left, first.bottom, second.right, first.top))
        first, last = nets_of(names[0])[0], nets_of(names[-1])[1]
        start = heads[0][0]
        channel.riser(first, start.center().x, start.bottom + 0.5, "met1")
        if count % 2 == 0:
            end = heads[-1][0]
            channel.riser(last, end.center().x, end.bottom + 0.5, "met1")
        else:
            end = heads[-1][1]
            cy = end.center().y
            draw(cell, "met1", box(end.right - 0.1, cy - 0.2, end.right + JOG + 0.2, cy + 0.2))
            channel.riser(last, end.right + JOG, cy, "met1")
        return heads

    resistor(["xrb1"], 46.0)
    resistor(["xrc"], 66.5)
    resistor(["xrb"], 108.5)
    resistor(["xrb2"], 150.0)
    resistor(["xrs3ra", "xrs3rb", "xrs3rc", "xrs3rd", "xrs3re"], 154.0)
    resistor(["xrbf"], 215.0)

    # DECOUPLING
    def capacitor(name, px, side):
        size = sizes(BIAS, name)
        top, bottom = mim_cap(cell, x + px, y + CAPACITORS, size["w"], size["l"])
        channel.claim((top + bottom).enlarged(MIM_SPACE - 0.3, MIM_SPACE - 0.3), "vss")
        plate = nets_of(name)[0]
        tx = top.right - 0.3 if side == "right" else top.left + 0.3
        level = channel.level(plate)
        landing(cell, tx, level, "met2", "met4")
        channel.claim(box(tx - 0.2, level - 0.3, tx + 0.2, level + 0.3), plate)
        wire(cell, "met4", (tx, level), (tx, top.center().y), 0.6)
        channel.reach[plate].append(tx)
        bx = bottom.left + 0.3 if side == "right" else bottom.right - 0.3
        draw(cell, "met3", box(bx - 0.3, y + EDGE - 0.1, bx + 0.3, bottom.top))
        landing(cell, bx, channel.level("vss"), "met2", "met3")
        channel.claim(box(bx - 0.3, y, bx + 0.3, bottom.top), "vss")
        channel.reach["vss"].append(bx)

    capacitor("xcbc", EDGE + 1.0, "right")
    cbn = sizes(BIAS, "xcbn")
    capacitor("xcbn", BIAS_WIDTH - EDGE - 0.5 - (cbn["w"] + 2 * MIM_PLATE + 1.0), "left")

    # PINS
    for net, px in PINS.items():
        draw(cell, "met2", box(x + px, y, x + px + 2.0, y + 2.8))
        channel.riser(net, x + px + 1.0, y + 2.5, "met2")
        pins[net] = box(x + px, y, x + px + 2.0, y + 1.0)

    spans = channel.finish()
    for net in ("nrb", "vb1", "vbf"):
        left, right = spans[net]
        level = channel.level(net)
        label(cell, net, box(left, level - TRACK / 2, right, level + TRACK / 2), "met2", pin=False)
    return {"box": outline, "vdd": rail, "vss": vss, **pins}


# SIGNAL RAIL
RAIL_BAR = 2.0


def draw_rail(cell, x, y, columns=8):
    """vdd_rf's MIM units in rows of columns, with the feed resistors at the start of the last row.

    Returns "box", "vdd_rf" (met4 bars above each row), "vss" (met3 bars below each row) and
    "vdd" (the met4 landing of the resistors' supply end)."""
    core = schematic()["fogwake_core"]
    units = sorted((name for name in core if name.startswith("xcrf")), key=lambda name: int(name[4:]))
    feeds = sorted((name for name in core if name.startswith("xrrf")), key=lambda name: int(name[4:]))
    cap = array_sizes("fogwake_core", units)
    feed = array_sizes("fogwake_core", feeds)
    pitch_x = cap["w"] + 3 * MIM_PLATE + MIM_TAB + MIM_SPACE + 0.5
    pitch_y = cap["l"] + 2 * MIM_PLATE + 2 * RAIL_BAR + 6.0
    feed_width = len(feeds) * (feed["w"] + RES_SPACE) + 4.0
    last = int((columns * pitch_x - feed_width) // pitch_x)
    rows = 1 + max(0, -(-(len(units) - last) // columns))
    width = columns * pitch_x
    bars, rails, placed = [], [], 0
    for row in range(rows):
        base = y + RAIL_BAR + 2.0 + row * pitch_y
        rails.append(draw(cell, "met3", db.DBox(x, base - MIM_PLATE - RAIL_BAR, x + width, base - MIM_PLATE)))
        bar_bottom = base + cap["l"] + MIM_PLATE + 1.5
        bars.append(draw(cell, "met4", db.DBox(x, bar_bottom, x + width, bar_bottom + RAIL_BAR)))
        start = x
        if row == rows - 1:
            # FEED RESISTORS
            segments = res_high_po(cell, x + 2.0, base + 1.0, feed["w"], feed["l"], len(feeds))
            low = via_stack(cell, joined(cell, [head for head, _ in segments]), "met1", "met4")
            high = via_stack(cell, joined(cell, [head for _, head in segments]), "met1", "met4")
            draw(cell, "met4", db.DBox(high.left, high.bottom, high.right, bar_bottom))
            supply = draw(cell, "met4", db.DBox(x - 1.0, low.bottom, low.right, low.top))
            start = x + feed_width
        for column in range(int((x + width - start) // pitch_x)):
            if placed == len(units):
                break
            top, _ = mim_unit(cell, start + column * pitch_x + MIM_PLATE, base, cap["w"], cap["l"])
            draw(cell, "met4", db.DBox(top.left, top.bottom, top.right, bar_bottom))
            placed += 1
    if placed != len(units):
        raise ValueError(f"vdd_rf: {placed} of {len(units)} MIM units placed in {rows} rows")
    box = db.DBox(x, y, x + width, bars[-1].top)
    return {"box": box, "vdd_rf": bars, "vss": rails, "vdd": supply}


# FLOORPLAN
BIAS_Y = 132.0
CHANNEL_Y = 113.0
CHANNEL_PITCH = 3.0
CHANNEL_TRACK = 1.0
GAP = 5.0
STRAP = 4.0
LEFT_VSS, LEFT_VDD = -10.0, -5.0      # left edges of the supply straps at each side
RIGHT_VDD, RIGHT_VSS = 301.0, 306.0


def drop(cell, pin, track_y, upward):
    """met2 from a block pin to a channel track, with its via to met3 there."""
    if upward:
        rect(cell, "met2", pin.left, pin.bottom, pin.right, track_y + CHANNEL_TRACK / 2)
    else:
        rect(cell, "met2", pin.left, track_y - CHANNEL_TRACK / 2, pin.right, pin.top)
    return via_stack(cell, db.DBox(pin.left, track_y - CHANNEL_TRACK / 2, pin.right, track_y + CHANNEL_TRACK / 2), "met2", "met3")


def channel(cell, lower, upper, track):
    """Joins a signal-row pin (met2, top edge) to a bias pin (met2, bottom edge) on its own met3 track."""
    track_y = CHANNEL_Y + track * CHANNEL_PITCH
    left = drop(cell, lower, track_y, True)
    right = drop(cell, upper, track_y, False)
    rect(cell, "met3", min(left.left, right.left), track_y - CHANNEL_TRACK / 2, max(left.right, right.right), track_y + CHANNEL_TRACK / 2)


def tracks(pairs):
    """Track order for the channel: where a rising drop of one net passes under the falling drop
    of another at the same x, the first must take the lower track, or the two would short."""
    def overlap(first, second):
        return first.left < second.right + 0.5 and second.left < first.right + 0.5
    below = {index: {other for other, (_, upper) in enumerate(pairs)
                     if other != index and overlap(lower, upper)}
             for index, (lower, _) in enumerate(pairs)}
    order = []
    while len(order) < len(pairs):
        free = [index for index in range(len(pairs)) if index not in order
                and not any(index in below[other] for other in range(len(pairs)) if other not in order)]
        if not free:
            raise ValueError("the channel drops cross in a loop")
        order.append(free[0])
    return {index: track for track, index in enumerate(order)}


def join(cell, layer, first, second):
    """Joins a pin on the right edge of one block to a pin on the left edge of the next, across the gap."""
    middle = (first.right + second.left) / 2
    rect(cell, layer, first.right - 0.5, first.bottom, middle + 1, first.top)
    rect(cell, layer, middle - 1, min(first.bottom, second.bottom), middle + 1, max(first.top, second.top))
    rect(cell, layer, middle - 1, second.bottom, second.left + 0.5, second.top)


def strap(cell, left, bottom, top):
    return rect(cell, "met4", left, bottom, left + STRAP, top)


def to_strap(cell, layer, pin, strap_left):
    """Extends a supply bar sideways onto a met4 strap and vias up to it."""
    if strap_left < pin.left:
        piece = rect(cell, layer, strap_left, pin.bottom, pin.left, pin.top)
    else:
        piece = rect(cell, layer, pin.right, pin.bottom, strap_left + STRAP, pin.top)
    via_stack(cell, db.DBox(strap_left, pin.bottom, strap_left + STRAP, pin.top), layer, "met4")
    return piece


def draw_core(cell):
    first = draw_input_stage(cell, 0, 0)
    gain = draw_gain_stage(cell, first["box"].right + GAP, 0)
    follower = draw_follower(cell, gain["box"].right + GAP, 0)
    rows = [first, gain, follower]
    join(cell, "met3", first["out1"], gain["out1"])
    join(cell, "met3", gain["out2"], follower["out2"])
    for this, after in zip(rows, rows[1:]):
        join(cell, "met3", this["vdd"], after["vdd"])
        join(cell, "met3", this["vss"], after["vss"])
    bias = draw_bias(cell, 0, BIAS_Y)
    rail = draw_rail(cell, 0, bias["box"].top + 4)

    # CHANNEL
    pairs = [(first["g1"], bias["g1"]), (first["vbc"], bias["vbc"]), (gain["g2"], bias["g2"]),
             (follower["gf"], bias["gf"]), (follower["vbn"], bias["vbn"]), (follower["rf_out_top"], bias["rf_out"])]
    order = tracks(pairs)
    for index, (lower, upper) in enumerate(pairs):
        channel(cell, lower, upper, order[index])

    # SUPPLY STRAPS
    # The left vdd strap feeds the bias and the rail's resistors. The right one is vdd_rf, which
    # joins the signal row's supply bars to the rail's MIM; the input stage's g1 pin sits at its
    # top left corner, so the row reaches it through the follower.
    height = rail["box"].top
    for left in (LEFT_VDD, RIGHT_VDD, LEFT_VSS, RIGHT_VSS):
        strap(cell, left, rows[0]["vss"].bottom, height)
    to_strap(cell, "met3", rows[-1]["vdd"], RIGHT_VDD)
    to_strap(cell, "met3", rows[0]["vss"], LEFT_VSS)
    to_strap(cell, "met3", rows[-1]["vss"], RIGHT_VSS)
    to_strap(cell, "met3", bias["vdd"], LEFT_VDD)
    for left in (LEFT_VSS, RIGHT_VSS):
        to_strap(cell, "met3", bias["vss"], left)
    for bar in rail["vdd_rf"]:
        rect(cell, "met4", bar.right, bar.bottom, RIGHT_VDD, bar.top)
    for bar in rail["vss"]:
        to_strap(cell, "met3", bar, LEFT_VSS)
    supply = rail["vdd"]
    rect(cell, "met4", LEFT_VDD, supply.bottom, supply.left, supply.top)
    label(cell, "vdd_rf", rows[-1]["vdd"], "met3", pin=False)

    # PORTS
    label(cell, "vdd", rect(cell, "met4", LEFT_VDD, height - 4, LEFT_VDD + STRAP, height), "met4")
    label(cell, "vss", rect(cell, "met4", LEFT_VSS, height - 4, LEFT_VSS + STRAP, height), "met4")
    edge = follower["rf_out"]
    label(cell, "rf_out", rect(cell, "met3", edge.right, edge.bottom, RIGHT_VSS + STRAP, edge.top), "met3")
    for net in ("rf_in", "rf_src"):
        pin = first[net]
        label(cell, net, rect(cell, "met3", LEFT_VSS, pin.bottom, pin.left + 1, pin.top), "met3")
    for net in ("en", "fc"):
        pin = bias[net]
        label(cell, net, rect(cell, "met2", LEFT_VSS, pin.bottom, pin.left + 1, pin.top), "met2")


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout.create_cell("fogwake_core"))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
