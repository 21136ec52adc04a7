# ---------------------------------------------------------------------------
# supply_post.py   Supply dependence from the supply bench
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import check_band, load_outputs, window_mean
from ibmeasure.rawfile import read_raw
from ibmeasure.worst import pick_worst

# plateau ends and levels, and the corner's own plateau
CORNER_END = 14e-6
PLATEAU    = 1e-6
ENDS       = [22e-6, 30e-6, 38e-6, 46e-6, 54e-6]
LEVELS     = [1.08, 1.14, 1.20, 1.26, 1.32]

# a plateau's mean supply further than this from its level is not the plateau
LEVEL_TOLERANCE = 2e-3


def check_plateaus(t, vdd, corner_vdd):
    """Each window's mean supply against its plateau's level."""
    expected = [(CORNER_END, corner_vdd)] + list(zip(ENDS, LEVELS))
    for end, level in expected:
        mean = window_mean(t, vdd, end - PLATEAU, end)
        print(f"vdd_{1e6 * end:.0f}us_v = {mean:.4f}")
        if abs(mean - level) > LEVEL_TOLERANCE:
            raise SystemExit(f"supply: vdd {mean:.4f} V in the window ending at "
                             f"{1e6 * end:.0f} us, expected {level:.3f} V")


def main():
    if "SIGNOFF_VDD" not in os.environ:
        raise SystemExit("supply: SIGNOFF_VDD is not set, so the corner's plateau is unknown")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "supply.raw")
    t, currents = load_outputs(path)
    check_plateaus(t, read_raw(path).data("v(vdd)"), float(os.environ["SIGNOFF_VDD"]))

    at_corner = {name: window_mean(t, y, CORNER_END - PLATEAU, CORNER_END) for name, y in currents.items()}
    check_band(at_corner, "supply")

    change = {}
    for name, y in currents.items():
        levels = [window_mean(t, y, end - PLATEAU, end) for end in ENDS]
        change[name] = 100 * (max(levels) - min(levels)) / at_corner[name]
    _, worst = pick_worst(change, "max")
    print(f"change_pct = {worst:.4f}")


if __name__ == "__main__":
    main()
