import klayout.db as db

from devices import MIM_PLATE, MIM_SPACE, MIM_TAB, RES_SPACE, draw, joined, mim_unit, res_high_po, via_stack
from spice_sizes import array_sizes, schematic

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
