# ---------------------------------------------------------------------------
# wake_analog_post.py   Settling of the analog wake deck
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import load_outputs
from ibmeasure.rawfile import read_raw
from ibmeasure.settling import SettlingError, settle_time
from ibmeasure.worst import pick_worst

# ---------------------------------------------------------------------------
# Deck timing
# ---------------------------------------------------------------------------

# wake, fc release and sleep of the two judged cycles
CYCLES = [(0.1e-6, 1.79e-6, 8.0e-6), (10.25e-6, 11.94e-6, 17.25e-6)]
LINES  = ["pg", "ngate", "psrc"]
WINDOW = 0.3e-6


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake_analog.raw")
    t, currents = load_outputs(path)
    plot = read_raw(path)

    settles = []
    for number, (wake, release, sleep) in enumerate(CYCLES, 1):
        cycle = {}
        for name, current in currents.items():
            try:
                cycle[name] = settle_time(t, current, wake, sleep)
            except SettlingError as error:
                raise SystemExit(f"wake_analog: cycle {number} output {name}: {error}")
        _, worst = pick_worst(cycle, "max")
        settles.append(worst)
        print(f"settle_us_{number} = {1e6 * worst:.4f}")

        # line levels at fc release against their settled values
        final = (t > sleep - WINDOW) & (t <= sleep)
        for line in LINES:
            # pg is the top level's own net, the other lines ingotbias_open's
            level = "xdut" if line == "pg" else "xdut.xopen"
            trace = plot.data(f"v({level}.{line})")
            error = np.interp(release, t, trace) - np.mean(trace[final])
            print(f"{line}_at_fc_release_mv_{number} = {1e3 * error:.3f}")

    print(f"settle_us = {1e6 * pick_worst(settles, 'max')[1]:.4f}")


if __name__ == "__main__":
    main()
