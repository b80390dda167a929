import math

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


def box(x0, y0, x1, y1):
    return db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))


def rect(cell, layer, x0, y0, x1, y1):
    return draw(cell, layer, box(x0, y0, x1, y1))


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


# BLOCK WIRING
EDGE = 1.5  # met3-free margin along the block's edges


def joined(cell, heads):
    """met1 bar over a row of resistor heads."""
    return rect(cell, "met1", heads[0].left, heads[0].bottom, heads[-1].right, heads[-1].top)


def tap_contact(cell, strip, left, right, grow, top):
    """Via stack on a tap strip between left and right.

    The 0.29 um strip holds no via, so its met1 is widened by grow (up when positive) first."""
    low, high = strip.bottom + min(grow, 0), strip.top + max(grow, 0)
    return via_stack(cell, rect(cell, "met1", left, low, right, high), "met1", top)
