from devices import (EDGE, MIM_PLATE, MIM_SPACE, RES_HEAD, STRIP, box, draw, label, mim_cap, mim_unit, mos,
                     res_high_po, snap, tap_contact, tap_ring, via_stack)
from spice_sizes import array_sizes, sizes

RAIL = 1.5  # vss and vdd bars
GATE_WIDTH = 0.5
GATE_DEPTH = 0.16 + GATE_WIDTH  # diffusion edge to the outer edge of a gate bar
P_GATE_DEPTH = 0.205 + GATE_WIDTH  # the same on a PMOS
RING_SPACE = 0.4
CAPM_SPACE = 1.34  # unrelated met3 to capm


def draw_input_stage(cell, x, y):
    block = "lna_input_stage"
    cdc = array_sizes(block, ["xcdc1", "xcdc2", "xcdc3", "xcdc4"])
    cex = sizes(block, "xcex")
    m1, m2 = sizes(block, "xm1"), sizes(block, "xm2")
    r1 = array_sizes(block, ["xr1a", "xr1b", "xr1c", "xr1d"])
    sw1 = sizes(block, "xsw1")

    # CEX
    cex_top, cex_tab = mim_unit(cell, x + EDGE + MIM_PLATE, y + RAIL + MIM_SPACE + MIM_PLATE, cex["w"], cex["l"])
    cex_plate = box(x + EDGE, y + RAIL + MIM_SPACE, cex_tab.right, cex_tab.top)

    # M1 AND M2
    # M2 sits on the right end of M1, so g1 reaches both gate bars of M1 left of M2
    m1_x = x + 2.0
    m1_length = m1["nf"] * m1["l"] + (m1["nf"] + 1) * STRIP
    m2_length = m2["nf"] * m2["l"] + (m2["nf"] + 1) * STRIP
    m2_x = m1_x + m1_length - m2_length
    spine_left = min(m2_x - GATE_WIDTH - 0.125 - 0.5 - 2.0, cex_top.right - 2.0)
    g1_floor = cex_plate.top + max(MIM_SPACE, CAPM_SPACE - MIM_PLATE)
    g1_drop = via_stack(cell, box(spine_left, g1_floor, spine_left + 2.0, g1_floor + 1.0), "met2", "met4")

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
    draw(cell, "met2", box(g1_drop.left, g1_drop.bottom, g1_drop.right, g1_low.top))
    via_stack(cell, box(spine_left, g1_high.bottom, spine_left + 2.0, g1_high.top), "met2", "met4")
    vbc_rail = via_stack(cell, bars(cascode)[1], "met1", "met2")

    # x1 is strapped in met3, because met2 carries the upper g1 rail between M1 and M2
    lower, upper = input_device["drain"], cascode["source"]
    straps = max(2, int(m2_length / 3.0))
    step = (m2_length - 1.0) / (straps - 1)
    for index in range(straps):
        left = m2_x + index * step
        via_stack(cell, box(left, lower.bottom, left + 1.0, lower.top), "met2", "met3")
        via_stack(cell, box(left, upper.bottom, left + 1.0, upper.top), "met2", "met3")
        draw(cell, "met3", box(left, lower.top - 0.5, left + 1.0, upper.bottom + 0.5))

    # rf_src along M1's sources, out to the left edge and down to Cex
    source = via_stack(cell, input_device["source"], "met2", "met3")
    rf_src = draw(cell, "met3", box(x, source.top - 2.0, source.left + 1.0, source.top))
    draw(cell, "met3", box(cex_plate.left, cex_plate.top - 1.0, cex_plate.left + 2.5, source.top))

    # R1
    drain = via_stack(cell, cascode["drain"], "met2", "met3")
    segments = res_high_po(cell, ring[3].right + 2.0, drain.top - r1["l"] - 2 * RES_HEAD, r1["w"], r1["l"], 4)
    (first_low, first_high), (last_low, last_high) = segments[0], segments[-1]
    r1_out = via_stack(cell, box(first_high.left, first_high.bottom, last_high.right, first_high.top),
                       "met1", "met3")
    r1_vdd = via_stack(cell, box(first_low.left, first_low.bottom, segments[1][0].right, first_low.top),
                       "met1", "met4")
    r1s = via_stack(cell, box(segments[2][0].left, first_low.bottom, last_low.right, first_low.top),
                    "met1", "met2")

    # LOW-POWER SWITCH
    # Right under the vdd ends of R1c and R1d, so r1s is no longer than the switch's own drain bus
    length = sw1["nf"] * sw1["l"] + (sw1["nf"] + 1) * STRIP
    switch_y = snap(r1s.bottom - 1.0 - P_GATE_DEPTH - sw1["w"] / sw1["nf"])
    switch = mos(cell, "p", sw1["w"], sw1["l"], sw1["nf"], snap(r1s.center().x - length / 2), switch_y,
                 gate="top", gate_width=GATE_WIDTH)
    drain_bus = switch["drain"]
    draw(cell, "met2", box(drain_bus.left, drain_bus.bottom, drain_bus.right, r1s.top))

    # CDC
    cdc_x, cdc_y = x + EDGE + MIM_PLATE, ring[1].top + 0.3 + MIM_SPACE + MIM_PLATE + 1.0
    cdc_top, _ = mim_cap(cell, cdc_x, cdc_y, cdc["w"], cdc["l"], 2, 2)
    ceiling = cdc_top.bottom
    top = ceiling + MIM_SPACE + 1.0 + EDGE
    rf_in = draw(cell, "met3", box(x, cdc_y + cdc["l"] / 2 - 1.5, cdc_x, cdc_y + cdc["l"] / 2 + 1.5))
    spine = draw(cell, "met4", box(spine_left, cex_top.top - 1.0, spine_left + 2.0,
                                        cdc_y + MIM_PLATE + 1.0))

    # RIGHT COLUMN
    riser_left = max(last_low.right - 2.0, cdc_top.right + 0.5)
    vbc_x = max(r1_out.right, riser_left + 2.0) + 1.5
    right = vbc_x + 3.0
    out1 = draw(cell, "met3", box(drain.right - 1.0, drain.bottom, right, drain.top))
    out1_pin = draw(cell, "met3", box(right - 2.0, drain.top - 2.0, right, drain.top))

    # g1 and vbc to the top edge
    g1_floor = ceiling + MIM_SPACE
    g1_top = via_stack(cell, box(x + EDGE + 1.0, g1_floor, x + EDGE + 3.0, g1_floor + 1.0), "met2", "met4")
    draw(cell, "met4", box(g1_top.left, ceiling, g1_top.right, g1_top.top))
    draw(cell, "met2", box(g1_top.left, g1_top.bottom, g1_top.right, top))
    draw(cell, "met2", box(vbc_rail.left, vbc_rail.bottom, vbc_x + 2.0, vbc_rail.top))
    draw(cell, "met2", box(vbc_x, vbc_rail.bottom, vbc_x + 2.0, top))

    # lp_r comes down on met1 between the vdd riser and vbc, crossing out1 only once
    lp_r = draw(cell, "met2", box(vbc_x - 0.75, top - 1.0, vbc_x - 0.25, top))
    via_stack(cell, lp_r, "met1", "met2")
    bar = switch["gate"][0]
    draw(cell, "met1", box(lp_r.left + 0.05, bar.bottom, lp_r.right - 0.05, top))
    draw(cell, "met1", box(bar.right - 0.1, bar.bottom, lp_r.right - 0.05, bar.top))

    # SUPPLIES
    # The vdd riser also takes the switch's source and body
    vdd = draw(cell, "met3", box(g1_top.right + 1.0, top - RAIL, vbc_x - 1.0, top))
    tap = switch["body"][0]
    body = tap_contact(cell, tap, riser_left, tap.right, -0.3, "met4")
    riser = draw(cell, "met4", box(riser_left, body.bottom, riser_left + 2.0, top))
    source_bus = switch["source"]
    via_stack(cell, box(riser.left, source_bus.bottom, source_bus.right, source_bus.top), "met2", "met4")
    draw(cell, "met4", box(r1_vdd.left, r1_vdd.bottom, riser.right, r1_vdd.top))
    via_stack(cell, box(riser.left, vdd.bottom, riser.right, vdd.top), "met3", "met4")
    vss = draw(cell, "met3", box(x, y, right, y + RAIL))
    tie = draw(cell, "met1", box(ring[0].right - 4.0, y + 0.25, ring[0].right - 2.0, ring[0].top))
    via_stack(cell, box(tie.left, y + 0.25, tie.right, y + RAIL - 0.25), "met1", "met3")

    label(cell, "g1", spine, "met4", pin=False)
    label(cell, "out1", out1, "met3", pin=False)
    return {
        "box": box(x, y, right, top),
        "vdd": vdd,
        "vss": vss,
        "rf_in": rf_in,
        "rf_src": box(x, rf_src.bottom, x + 2.0, rf_src.top),
        "g1": box(g1_top.left, top - 1.0, g1_top.right, top),
        "vbc": box(vbc_x, top - 1.0, vbc_x + 2.0, top),
        "out1": out1_pin,
        "lp_r": lp_r,
    }
