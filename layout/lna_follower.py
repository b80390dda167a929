import klayout.db as db

from devices import MIM_PLATE, STRIP, isolated_pwell, label, mim_cap, mos, rect, snap, tap_contact, via_stack
from lna_gain_stage import OUT2_PIN
from spice_sizes import sizes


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
