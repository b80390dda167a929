import klayout.db as db

from devices import MIM_PLATE, RES_HEAD, joined, label, mim_cap, mos, rect, res_high_po, snap, tap_contact, via_stack
from spice_sizes import sizes

OUT2_PIN = (74.5, 77.5)  # out2 pin height in both blocks, so one straight met3 wire joins them


def draw_gain_stage(cell, x, y):
    """lna_gain_stage in an 80 x 110 um box with its lower left corner at (x, y)."""
    name = "lna_gain_stage"
    coupling, gain = sizes(name, "xcc2a"), sizes(name, "xm3")
    degeneration, load = sizes(name, "xrs3a"), sizes(name, "xr3a")
    sw3 = sizes(name, "xsw3")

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
    supply = via_stack(cell, joined(cell, [head for _, head in segments[:2]]), "met1", "met3")
    rect(cell, "met3", supply.left, supply.bottom, supply.left + 4, y + 110)
    r3s = via_stack(cell, joined(cell, [head for _, head in segments[2:]]), "met1", "met2")

    # LOW-POWER SWITCH
    # Beside the vdd ends of R3c and R3d, drain bus level with them, so r3s is a short met2 stub.
    # Short segments would bring it down onto out2's wire to the pin, so it stays clear of that.
    switch_y = snap(max(r3s.top + 0.03 - sw3["w"] / sw3["nf"], drain.top + 2.5))
    switch = mos(cell, "p", sw3["w"], sw3["l"], sw3["nf"], r3s.right + 2.0, switch_y, gate="top", gate_width=0.5)
    drain_bus, source_bus = switch["drain"], switch["source"]
    low = max(r3s.bottom, drain_bus.bottom)
    if r3s.top - low >= 0.4:
        rect(cell, "met2", r3s.right - 0.5, low, drain_bus.left + 0.5, r3s.top)
    else:
        rect(cell, "met2", r3s.right - 0.5, r3s.bottom, r3s.right + 0.5, drain_bus.top)
        rect(cell, "met2", r3s.right - 0.5, drain_bus.bottom, drain_bus.left + 0.5, drain_bus.top)
    riser = snap(drain_bus.right + 1.0)
    rect(cell, "met2", source_bus.right - 0.1, source_bus.bottom, riser + 2, source_bus.top)
    via_stack(cell, db.DBox(riser, source_bus.bottom, riser + 2, source_bus.top), "met2", "met3")
    body = switch["body"][0]
    rect(cell, "met1", body.right - 0.1, body.bottom, riser, body.top)
    contact = tap_contact(cell, body, riser, riser + 2, -0.3, "met3")
    rect(cell, "met3", riser, contact.bottom, riser + 2, y + 110)

    # lp_r drops from the top edge onto the right end of the gate bar
    bar = switch["gate"][0]
    lp_r = via_stack(cell, db.DBox(bar.right - 0.6, bar.bottom, bar.right - 0.1, bar.top), "met1", "met2")
    rect(cell, "met2", lp_r.left, lp_r.bottom, lp_r.right, y + 110)

    # OUT2 PIN
    rect(cell, "met2", drain.right - 0.5, drain.bottom, x + 80, drain.top)
    rect(cell, "met2", x + 78, drain.bottom, x + 80, y + OUT2_PIN[1])
    out2 = via_stack(cell, db.DBox(x + 78, y + OUT2_PIN[0], x + 80, y + OUT2_PIN[1]), "met2", "met3")

    return {"box": db.DBox(x, y, x + 80, y + 110), "vdd": vdd, "vss": vss, "out1": out1,
            "g2": db.DBox(g2.left, g2.top - 2, g2.right, g2.top), "out2": out2,
            "lp_r": db.DBox(lp_r.left, y + 108, lp_r.right, y + 110)}
