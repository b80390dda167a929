import math

from devices import (EDGE, MIM_PLATE, MIM_SPACE, box, draw, isolated_pwell, label, mim_cap, mos, res_high_po, snap,
                     tap_ring, via_stack, wire)
from spice_sizes import schematic, sizes

BIAS = "lna_bias"
BIAS_WIDTH, BIAS_HEIGHT = 300.0, 98.0
LANDING = 0.4  # via landing on a bus, bar or track
RISER = 0.4  # met3 from a device to its track
TRACK = 0.5
TRACK_PITCH = 1.0
FIRST_TRACK = 12.5
TRACKS = ["en_b", "fc_r", "local0", "local1", "local2", "local3", "local4",
          "vb2", "vbf", "vbn", "fc_b", "en_r", "lp_r", "vss", "vdd"]
LOCAL_TRACKS = {  # nets that share a track index, each within its own stretch of the block
    "en": 0, "fc": 2, "lp": 4, "lp_b": 0,
    "xc": 0, "g1": 1, "vbc": 2, "x1r": 3, "vb1": 4, "vb1_hi": 3,
    "vp": 0, "vn": 1, "nrb": 2, "st": 3,
    "vb2_hi": 0, "g2": 0, "s3r": 1, "vbf_hi": 3, "vbn_hi": 2,
    "vtc": 0, "gf": 1, "rf_out": 2,
}
ROW_N = 4.0  # diffusion of the NMOS row
ROW_P = 28.6  # diffusion of the small PMOS row above the channel
RESISTORS = 27.5  # poly of the resistors
SEGMENT = 34.0  # longest resistor segment; longer ones are cut into an even number
RING = 0.6  # inner edge of the substrate ring from the box
JOG = 0.8  # from a resistor head to the landing beside it
TOP_TAP = 1.195  # diffusion top to the top of a PMOS's upper tap, with 0.5 um gate bars
MIRROR_N = 80.0
MIRROR_P = 40.0
CAPACITORS = 33.4  # capm of both MIM units
DROPS = {  # drain drops moved off their default place near the right end
    "xpb1": 47.0, "xpbc": 74.13, "xmp1": 88.3, "xmp2": 101.0, "xpb2": 108.0, "xpb2_hi": 131.0,
}
SWITCHES = {"xsw_vb1": 55.0, "xsw_vb2": 128.0, "xsw_vbf": 144.5, "xsw_vbn": 188.0}
VDD_DROPS = (38.5, 140.1, 255.0)
RING_VIAS = (8.0, 30.0, 77.0, 128.0, 200.0, 290.0)
PINS = {"g1": 57.0, "vbc": 72.0, "g2": 146.0, "gf": 243.0, "vbn": 256.0, "rf_out": 266.0}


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


def draw_bias(cell, x, y, lp_r):
    """lp_r lists the signal-row pins of lp_r; each gets a bias pin straight above it."""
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
                                              ("xifb_n", "xifb_p"), ("xifr_n", "xifr_p"),
                                              ("xilb_n", "xilb_p"), ("xilr_n", "xilr_p"))):
        nmos(n_name, 5.0 + 4.0 * index)
        pmos(p_name, 5.0 + 4.0 * index)

    # en, fc and lp enter on their tracks at the left edge
    pins = {}
    for net, low in (("en", -1.2), ("fc", -0.8), ("lp", -0.4)):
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
    for name, px in (("xpd_vb1", 36.5), ("xm1r", 41.0), ("xm2r", 45.0), ("xm2c", 64.0), ("xpd_vbc", 68.0)):
        nmos(name, px)
    isolated("xtg1n", 52.0)

    # VB2 AND G2
    for name, px in (("xpd_vb2", 137.0), ("xpd_g2", 141.0), ("xm3r", 165.0)):
        nmos(name, px)

    # VBF, VTC, GF, VBN AND RF_OUT
    isolated("xm4r", 210.0)
    for name, px in (("xmtr", 218.0), ("xtgfn", 226.0), ("xpd_vbf", 231.0), ("xpd_vtc", 235.0),
                     ("xpd_gf", 239.0), ("xm5r", 248.0), ("xpd_vbn", 252.0), ("xpd_out", 261.0)):
        nmos(name, px)
    pmos("xtgfp", 226.0)

    # LOW-POWER SWITCHES
    for name, px in SWITCHES.items():
        pmos(name, px)

    # MIRROR PMOS
    # Every unit has the same fingers and orientation; sources rise to vdd, drains drop to the channel.
    # The part of a unit that lp cuts off (_hi) sits right beside it.
    unit = sizes(BIAS, "xmp1")
    finger = unit["w"] / unit["nf"]
    py = y + BIAS_HEIGHT - RING - 1.2 - (finger + TOP_TAP)
    px = x + MIRROR_P
    row, bars = [], []
    for name in ["dummy", "xpb1", "xpb1_hi", "xpbc", "xmp1", "xmp2", "xpb2", "xpb2_hi", "xpbf", "xpbf_hi",
                 "xpbn", "xpbn_hi", "dummy"]:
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
    pins["lp_r"] = []
    for below in lp_r:
        draw(cell, "met2", box(below.left, y, below.right, y + 2.8))
        channel.riser("lp_r", below.center().x, y + 2.5, "met2")
        pins["lp_r"].append(box(below.left, y, below.right, y + 1.0))

    spans = channel.finish()
    for net in ("nrb", "vb1", "vbf"):
        left, right = spans[net]
        level = channel.level(net)
        label(cell, net, box(left, level - TRACK / 2, right, level + TRACK / 2), "met2", pin=False)
    return {"box": outline, "vdd": rail, "vss": vss, **pins}
