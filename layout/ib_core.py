# ---------------------------------------------------------------------------
# ib_core.py   Layout of the beta-multiplier core
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/ib_core.py build/gds/ib_core.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import (TRACK_PITCH, Block, Row, Tracks, check_centroid, check_metal3,  # noqa: E402
                    join, pmos_well, to_metal1)

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# sizes of spice/ib_core.sp, whose comments give their reasons
NMOS     = {"w": "2u", "l": "8u", "ng": 1}
PMOS     = {"w": "3u", "l": "6u", "ng": 1}
SEGMENT  = 65.5
PITCH    = 1.0
RING     = 0.78
MARGIN   = 1.6
RISERS   = 6.0
ROW_LENGTH = 66.0

# resistor chains, left to right: (first net, last net, segment lengths)
CHAINS = [
    ("nr", "vss", (SEGMENT, SEGMENT, SEGMENT, SEGMENT)),
    ("pg", "rd",  (SEGMENT,) * 10),
    ("nz", "nb",  (SEGMENT,) * 36),
]
# two dummies at each end, one between chains
DUMMIES = 2

# capacitors left to right, Cc (pg over nc), na's and the damper's (over vss)
CAPS = ["16u", "14u", "16u"]


# ---------------------------------------------------------------------------
# Resistor array
# ---------------------------------------------------------------------------

def resistor_array(block, x, y):
    """Segments side by side, joined at alternate ends; returns the top
    head of each chain end and of each dummy, and the array's top."""
    nets = [("vss", SEGMENT)] * (DUMMIES - 1)
    for first, last, lengths in CHAINS:
        nets += [("vss", SEGMENT)]
        nets += [((first, last, index, len(lengths)), length) for index, length in enumerate(lengths)]
    nets += [("vss", SEGMENT)] * DUMMIES

    heads = []
    for column, (_, length) in enumerate(nets):
        left = x + column * PITCH
        placed = block.device("rppd", {"w": "0.5u", "l": f"{length}u", "b": 0}, left, y)
        bottom, top = placed.boxes("Metal1")
        heads.append((bottom, top))

        # implant, salicide block and resistor block, joined across the pitch
        body_bottom = bottom.top + 0.13
        body_top = top.bottom - 0.13
        reach = PITCH if column < len(nets) - 1 else 0.9
        block.box("pSD", left - 0.02, body_bottom - 0.61, left + reach + 0.02, body_top + 0.61)
        block.box("SalBlock", left, body_bottom, left + reach, body_top)
        block.box("EXTBlock", left, body_bottom - 0.61, left + reach, body_top + 0.61)
    nets = [net for net, _ in nets]

    ends = []
    for column, net in enumerate(nets):
        bottom, top = heads[column]
        if net == "vss":
            ends.append(("vss", top))
            ends.append(("ring", bottom))
            continue
        first_net, last_net, index, count = net
        if index == 0:
            ends.append((first_net, top))
        if index == count - 1:
            ends.append((last_net, top))
        if index < count - 1:
            other_bottom, other_top = heads[column + 1]
            head, other = (bottom, other_bottom) if index % 2 == 0 else (top, other_top)
            block.box("Metal1", head.left, head.bottom, other.right, head.top)
    return ends, max(top.top for _, top in heads)


def top_plate(block, cap, offset, low=-3.2, lane=None):
    """Bring a MIM's top plate down below the capacitor, through a pad
    from `low` to `low` + 1.4 um under its edge. With a lane, a Metal4 jog
    carries it sideways to that x. Returns the x of the Metal3 line."""
    box = cap.bbox()
    x = box.left + offset
    bottom, top = box.bottom + low, box.bottom + low + 1.4
    block.box("TopMetal1", x - 1.0, bottom, x + 1.0, box.bottom + 3.0)
    block.box("Metal5", x - 0.6, bottom, x + 0.6, top)
    block.cuts("TopVia1", x - 1.0, bottom, x + 1.0, top)
    if lane is None:
        block.via("Metal3", "Metal5", x - 0.6, bottom, x + 0.6, top)
        return x
    block.via("Metal4", "Metal5", x - 0.6, bottom, x + 0.6, top)
    middle = (bottom + top) / 2
    block.box("Metal4", x - 0.3, middle - 0.3, lane + 0.3, middle + 0.3)
    block.via("Metal3", "Metal4", lane - 0.3, middle - 0.3, lane + 0.3, middle + 0.3)
    return lane


# ---------------------------------------------------------------------------
# Block
# ---------------------------------------------------------------------------

def draw():
    block = Block("ib_core")
    x0 = RING + MARGIN + RISERS

    # resistor array and the channel above it
    ends, array_top = resistor_array(block, x0, RING + MARGIN)
    nets = ["vss", "nr", "pg", "rd", "nz", "nb"]
    channel = Tracks(block, {("below", net): array_top + 0.8 + order * TRACK_PITCH
                             for order, net in enumerate(nets)})
    for net, head in ends:
        mid = head.center().x
        if net == "ring":
            block.box("Metal1", head.left, RING - 0.2, head.right, head.top)
            continue
        y = channel.y("below", net)
        block.box("Metal1", head.left, head.bottom, head.right, y + 0.145)
        block.cuts("Via1", mid - 0.145, y - 0.145, mid + 0.145, y + 0.145)
        channel.reach(("below", net), mid)
    channel.draw()
    channel_top = channel.y("below", nets[-1]) + 0.8

    # Inner tie row under the core pair. The pair's middle units lie more
    # than 20 um from the ring (LU.b).
    tie_bottom = channel_top + 0.4
    block.ptap(x0, tie_bottom, x0 + ROW_LENGTH, tie_bottom + RING)
    block.box("Metal1", x0, tie_bottom, x0 + ROW_LENGTH, tie_bottom + RING)

    # core pair, 1 : 4 in common centroid with dummies
    nmos = [
        ("nmos", NMOS, "vss", "vss", "vss"),
        ("nmos", NMOS, "nb",  "na",  "nr"),
        ("nmos", NMOS, "nb",  "na",  "nr"),
        ("nmos", NMOS, "na",  "na",  "vss"),
        ("nmos", NMOS, "nb",  "na",  "nr"),
        ("nmos", NMOS, "nb",  "na",  "nr"),
        ("nmos", NMOS, "vss", "vss", "vss"),
    ]
    lower = Row(block, nmos, x0, tie_bottom + RING + 0.6,
                below=["vss", "nr", "nb", "na"], above=["na", "vss"])

    # branch sources and output pair, interdigitated with dummies
    pmos = [
        ("pmos", PMOS, "vdd",  "vdd", "vdd"),
        ("pmos", PMOS, "iref", "pg",  "vdd"),
        ("pmos", PMOS, "na",   "pg",  "vdd"),
        ("pmos", PMOS, "nb",   "pg",  "vdd"),
        ("pmos", PMOS, "iref", "pg",  "vdd"),
        ("pmos", PMOS, "vdd",  "vdd", "vdd"),
    ]
    upper = Row(block, pmos, x0 + 10.0, lower.high + 2.8,
                below=["na", "nb", "vdd", "iref"], above=["pg", "vdd"])
    well_top = pmos_well(block, upper, below=3.6, side=1.2)

    # capacitors in one row above
    caps_bottom = well_top + 1.6
    placed_caps = []
    cursor = x0
    for side in CAPS:
        cap = block.device("cmim", {"w": side, "l": side}, cursor, caps_bottom)
        placed_caps.append(cap)
        cursor = cap.bbox().right + 4.0
    caps_top = max(cap.bbox().top for cap in placed_caps)

    width = x0 + ROW_LENGTH + RISERS + MARGIN + RING
    height = caps_top + 4.0 + MARGIN + RING
    block.ring(0, 0, width, height, RING)

    # vss tracks onto the ring
    slots = [RING + MARGIN + 0.6 + 0.8 * index for index in range(6)]
    for tracks, side in ((channel, "below"), (lower, "below"), (lower, "above")):
        to_metal1(block, tracks, side, "vss", RING / 2)

    # joins on the left
    join(block, slots[1], [(channel, "below", "nr"), (lower, "below", "nr")])
    join(block, slots[2], [(channel, "below", "nb"), (lower, "below", "nb"), (upper, "below", "nb")])
    join(block, upper.left - 0.6, [(upper, "below", "vdd"), (upper, "above", "vdd")])

    # capacitor plates
    cc, cna, cd = placed_caps
    x = top_plate(block, cc, 4.0)
    join(block, x, [(upper, "above", "pg"), (channel, "below", "pg")], top=cc.bbox().bottom - 2.0)

    # na and rd come down the right lane, so that no Metal3 crosses a
    # matched gate; pg's line crosses the left dummies only
    lane = x0 + ROW_LENGTH + 1.0
    x = top_plate(block, cna, 4.0, low=-4.1, lane=lane)
    join(block, x, [(upper, "below", "na"), (lower, "above", "na"), (lower, "below", "na")],
         top=cna.bbox().bottom - 3.4)
    x = top_plate(block, cd, 4.0, low=-2.3, lane=lane + 1.0)
    join(block, x, [(channel, "below", "rd")], top=cd.bbox().bottom - 1.6)
    for cap in (cna, cd):
        box = cap.bbox()
        block.box("Metal5", box.right - 3.0, box.top - 0.5, box.right - 1.0, height - 0.1)
        block.via("Metal1", "Metal5", box.right - 3.0, height - RING, box.right - 1.0, height)
    box = cc.bbox()
    block.box("Metal5", box.left + 1.0, box.top - 0.5, box.left + 3.0, box.top + 2.0)
    block.via("Metal3", "Metal5", box.left + 1.0, box.top + 0.4, box.left + 3.0, box.top + 2.0)
    block.label("Metal3", "nc", box.left + 1.8, box.top + 1.0, box.left + 2.2, box.top + 1.4)

    # ports
    edge = width - RING - 0.8
    for tracks, net in ((channel, "nz"), (channel, "nb"), (channel, "pg"), (upper, "iref"), (lower, "na")):
        tracks.edge_port("below", net, edge)
    upper.port("below", "vdd", end="left")
    block.label("Metal1", "vss", 0, 0, width, RING)

    # placement checks
    check_centroid("ib_core MN1 and MN2", lower, [[("na", "na", "vss")], [("nb", "na", "nr")]])
    check_centroid("ib_core MP1 to MP3", upper,
                   [[("iref", "pg", "vdd")], [("na", "pg", "vdd"), ("nb", "pg", "vdd")]])
    check_metal3("ib_core", block, [lower, upper])
    return block


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ib_core.gds")
