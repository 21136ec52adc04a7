# ---------------------------------------------------------------------------
# ib_ota.py   Layout of the five-transistor OTA
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/ib_ota.py build/gds/ib_ota.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Block, Row, check_centroid, check_metal3, join, pmos_well, to_metal1  # noqa: E402

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# sizes of spice/ib_ota.sp, whose comments give their reasons
PAIR   = {"w": "14u", "l": "2.5u", "ng": 1}
LOAD   = {"w": "1u",  "l": "4u",   "ng": 1}
TAIL   = {"w": "4u",  "l": "2u",   "ng": 1}
CUT    = {"w": "8u",  "l": "0.45u", "ng": 1}
RING   = 0.78
MARGIN = 1.6


def draw():
    block = Block("ib_ota")

    # input pair in common centroid, tail beside it
    nmos = [
        ("nmos", PAIR, "vss",  "vss",   "vss"),
        ("nmos", PAIR, "da",   "inp",   "tail"),
        ("nmos", PAIR, "out",  "inn",   "tail"),
        ("nmos", PAIR, "out",  "inn",   "tail"),
        ("nmos", PAIR, "da",   "inp",   "tail"),
        ("nmos", PAIR, "vss",  "vss",   "vss"),
        ("nmos", TAIL, "tail", "nbias", "ts"),
        ("nmos", TAIL, "tail", "nbias", "ts"),
        ("nmosHV", CUT, "ts", "pdb", "vss", 1.4),
    ]
    x0 = RING + MARGIN
    lower = Row(block, nmos, x0, RING + MARGIN,
                below=["tail", "da", "out", "ts", "vss"], above=["inp", "inn", "nbias", "vss", "pdb"])

    # mirror load in common centroid, in one well
    pmos = [
        ("pmos", LOAD, "vdd", "vdd", "vdd"),
        ("pmos", LOAD, "da",  "da",  "vdd"),
        ("pmos", LOAD, "out", "da",  "vdd"),
        ("pmos", LOAD, "out", "da",  "vdd"),
        ("pmos", LOAD, "da",  "da",  "vdd"),
        ("pmos", LOAD, "vdd", "vdd", "vdd"),
    ]
    upper = Row(block, pmos, x0, lower.high + 2.5, below=["vdd", "da", "out"], above=["da", "vdd"])
    well_top = pmos_well(block, upper, below=2.5, side=1.0)

    width = max(lower.right, upper.right) + MARGIN + 2.4
    height = well_top + 1.0 + RING

    # ties
    block.ring(0, 0, width, height, RING)

    # joins
    right = max(lower.right, upper.right) + 1.0
    join(block, right, [(lower, "below", "da"), (upper, "below", "da"), (upper, "above", "da")])
    join(block, right + 0.8, [(lower, "below", "out"), (upper, "below", "out")])
    join(block, x0 - 0.4, [(lower, "below", "vss"), (lower, "above", "vss")])
    to_metal1(block, lower, "below", "vss", RING / 2)
    join(block, upper.left - 0.4, [(upper, "below", "vdd"), (upper, "above", "vdd")])

    # ports
    edge = width - RING - 0.8
    for side, net in (("above", "inp"), ("above", "inn"), ("above", "nbias"), ("above", "pdb"), ("below", "out")):
        lower.edge_port(side, net, edge)
    upper.port("below", "vdd", end="left")
    block.label("Metal1", "vss", 0, 0, width, RING)

    # placement checks
    check_centroid("ib_ota pair", lower, [[("da", "inp", "tail")], [("out", "inn", "tail")]])
    check_centroid("ib_ota mirror", upper, [[("da", "da", "vdd")], [("out", "da", "vdd")]])
    check_metal3("ib_ota", block, [lower, upper])
    return block


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ib_ota.gds")
