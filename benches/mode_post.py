# ---------------------------------------------------------------------------
# mode_post.py   Output step at the switch to the after-ready mode
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import check_band, crossings, load_outputs, window_mean
from ibmeasure.rawfile import read_raw

# ---------------------------------------------------------------------------
# Deck timing
# ---------------------------------------------------------------------------

# ready rises at 10 us; each window is a time average of 2 us
SWITCH = 10e-6
BEFORE = (8e-6, 10e-6)
AFTER  = (28e-6, 30e-6)

# settle band around each output's later level
SETTLE = 0.05e-2


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mode.raw")
    t, currents = load_outputs(path)
    plot = read_raw(path)

    ready = plot.data("v(ready)")
    rises = crossings(t, ready, 0.5 * float(np.max(ready)), True)
    if len(rises) != 1 or abs(rises[0] - SWITCH) > 20e-9:
        raise SystemExit(f"mode: ready rises at {rises}, not once at {SWITCH:.3g} s")

    before = {name: window_mean(t, y, *BEFORE) for name, y in currents.items()}
    after = {name: window_mean(t, y, *AFTER) for name, y in currents.items()}
    check_band(before, "mode")
    check_band(after, "mode")

    # drift between the halves of the first window, the figure's own floor
    first = {name: window_mean(t, y, BEFORE[0], 0.5 * sum(BEFORE)) for name, y in currents.items()}
    second = {name: window_mean(t, y, 0.5 * sum(BEFORE), BEFORE[1]) for name, y in currents.items()}

    steps = {name: 100 * (after[name] - before[name]) / before[name] for name in currents}
    drifts = {name: 100 * (second[name] - first[name]) / first[name] for name in currents}
    for name in currents:
        print(f"step_pct_{name} = {steps[name]:.5f}")
    worst = max(currents, key=lambda name: abs(steps[name]))
    print(f"step_pct = {abs(steps[worst]):.5f}")
    print(f"drift_pct = {max(abs(value) for value in drifts.values()):.5f}")

    # largest move from the later level while the mode switches
    between = (t >= SWITCH) & (t <= AFTER[0])
    moves = {name: 100 * float(np.max(np.abs(y[between] / after[name] - 1)))
             for name, y in currents.items()}
    print(f"move_pct = {max(moves.values()):.5f}")

    # end of the transition, last time any output lies outside the settle band
    outside = np.zeros_like(t, dtype=bool)
    for name, y in currents.items():
        outside |= between & (np.abs(y / after[name] - 1) > SETTLE)
    last = t[outside][-1] if np.any(outside) else SWITCH
    print(f"mode_settle_us = {1e6 * (last - SWITCH):.3f}")


if __name__ == "__main__":
    main()
