import sys
from pathlib import Path

import klayout.db as db

from devices import label, rect, via_stack
from lna_bias import draw_bias
from lna_follower import draw_follower
from lna_gain_stage import draw_gain_stage
from lna_input_stage import draw_input_stage
from signal_rail import draw_rail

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
    bias = draw_bias(cell, 0, BIAS_Y, [first["lp_r"], gain["lp_r"]])
    rail = draw_rail(cell, 0, bias["box"].top + 4)

    # CHANNEL
    pairs = [(first["g1"], bias["g1"]), (first["vbc"], bias["vbc"]), (gain["g2"], bias["g2"]),
             (follower["gf"], bias["gf"]), (follower["vbn"], bias["vbn"]), (follower["rf_out_top"], bias["rf_out"])]
    order = tracks(pairs)
    for index, (lower, upper) in enumerate(pairs):
        channel(cell, lower, upper, order[index])

    # lp_r rises straight from each stage to the bias pin above it, off the channel's tracks
    for lower, upper in zip((first["lp_r"], gain["lp_r"]), bias["lp_r"]):
        rect(cell, "met2", lower.left, lower.bottom, lower.right, upper.top)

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
    for net in ("en", "fc", "lp"):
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
