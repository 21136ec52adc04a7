# ---------------------------------------------------------------------------
# supply_post.py   Supply dependence from the supply bench
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import check_band, load_outputs, window_mean
from ibmeasure.worst import pick_worst

# plateau ends and the corner's own plateau
CORNER_END = 14e-6
PLATEAU    = 1e-6
ENDS       = [22e-6, 30e-6, 38e-6, 46e-6, 54e-6]


def main():
    t, currents = load_outputs(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "supply.raw"))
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
