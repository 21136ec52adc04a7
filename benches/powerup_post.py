# ---------------------------------------------------------------------------
# powerup_post.py   First wake after the supply ramp
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import PROBES, crossings
from ibmeasure.rawfile import read_raw
from ibmeasure.settling import SettlingError, settle_time
from ibmeasure.worst import pick_worst

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------

JUDGED = 10e-6


def release_time(t, rst, half):
    rises = crossings(t, rst, half, True)
    if len(rises) != 1:
        raise SystemExit(f"powerup: expected one rise of rst_n, found {len(rises)}")
    return rises[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = read_raw(os.path.join(folder, "powerup.raw"))
    t = plot.time
    rst = plot.data("v(rstp)")
    dvdd = float(os.environ["SIGNOFF_DVDD"]) if "SIGNOFF_DVDD" in os.environ else float(np.max(rst))
    half = 0.5 * dvdd

    release = release_time(t, rst, half)
    stop = release + JUDGED
    if stop > t[-1]:
        raise SystemExit(f"powerup: the run ends {1e6 * (stop - t[-1]):.3f} us before the judged window")

    # ---------------------------------------------------------------------
    # Settling of each output from rst_n's rise
    # ---------------------------------------------------------------------
    currents = {name: -plot.data(f"i({name})") for name in PROBES}
    finals, settles = {}, {}
    for name, current in currents.items():
        finals[name] = float(np.interp(stop, t, current))
        try:
            settles[name] = settle_time(t, current, release, stop)
        except SettlingError as error:
            raise SystemExit(f"powerup: output {name}: {error}")
        print(f"settle_us_{name} = {1e6 * settles[name]:.4f}")

    # ---------------------------------------------------------------------
    # Ready and fast charge
    # ---------------------------------------------------------------------
    ready_rises = [x for x in crossings(t, plot.data("v(ready)"), half, True) if x > release]
    fc = plot.data("v(fc)")
    fc_falls = [x for x in crossings(t, fc, half, False) if x > release]
    print(f"ready_rises = {len(ready_rises)}")
    if ready_rises:
        at_ready = {name: 100 * abs(float(np.interp(ready_rises[0], t, y)) / finals[name] - 1)
                    for name, y in currents.items()}
        print(f"ready_us = {1e6 * (ready_rises[0] - release):.4f}")
        print(f"error_at_ready_pct = {pick_worst(at_ready, 'max')[1]:.3f}")
    if fc_falls:
        print(f"fc_end_us = {1e6 * (fc_falls[0] - release):.4f}")

    # ---------------------------------------------------------------------
    # Figures
    # ---------------------------------------------------------------------
    print(f"iout_min_ua = {1e6 * pick_worst(finals, 'min')[1]:.5f}")
    print(f"iout_max_ua = {1e6 * pick_worst(finals, 'max')[1]:.5f}")
    print(f"settle_us = {1e6 * pick_worst(settles, 'max')[1]:.4f}")


if __name__ == "__main__":
    main()
