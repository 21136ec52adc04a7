# ---------------------------------------------------------------------------
# startup_post.py   Lowest output after the supply ramp
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import check_band, load_outputs, window_mean
from ibmeasure.worst import pick_worst

END    = 40e-6
WINDOW = 2e-6


def main():
    t, currents = load_outputs(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.raw"))
    settled = {name: window_mean(t, y, END - WINDOW, END) for name, y in currents.items()}
    check_band(settled, "startup")
    _, lowest = pick_worst(settled, "min")
    _, highest = pick_worst(settled, "max")
    print(f"iout_min_ua = {1e6 * lowest:.5f}")
    print(f"iout_max_ua = {1e6 * highest:.5f}")


if __name__ == "__main__":
    main()
