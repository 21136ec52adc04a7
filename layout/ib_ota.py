# ---------------------------------------------------------------------------
# ib_ota.py   Layout of the five-transistor OTA
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/ib_ota.py build/gds/ib_ota.gds

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from common import Block, Row, join, to_metal1  # noqa: E402

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

PAIR   = {"w": "12u", "l": "2.5u", "ng": 1}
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
    well_bottom = upper.active_bottom - 0.31 - 2.5
    well_top = upper.high + 2.2
    block.box("NWell", upper.left - 1.0, well_bottom, upper.right + 1.0, well_top)
    block.box("pSD", upper.left - 0.18, upper.active_bottom - 0.3, upper.right + 0.18, upper.active_top + 0.3)
    ntap = block.device("ntap1", {"w": "1u", "l": f"{upper.right - upper.left:.3f}u"}, upper.left,
                        upper.high + 0.6, rotation=90)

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
    tap = ntap.bbox("Metal1")
    x = upper.left + 0.4
    upper.extend("above", "vdd", x)
    block.box("Metal2", x - 0.15, upper.y("above", "vdd"), x + 0.15, tap.center().y + 0.15)
    block.cuts("Via1", x - 0.145, tap.center().y - 0.145, x + 0.145, tap.center().y + 0.145)

    # ports
    for net in ("inp", "inn", "nbias", "pdb"):
        lower.extend("above", net, width - RING - 0.8)
        lower.port("above", net, end="right")
    lower.extend("below", "out", width - RING - 0.8)
    lower.port("below", "out", end="right")
    upper.port("below", "vdd", end="left")
    block.label("Metal1", "vss", 0, 0, width, RING)
    return block


if __name__ == "__main__":
    draw().write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ib_ota.gds")
