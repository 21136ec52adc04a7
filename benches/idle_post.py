# ---------------------------------------------------------------------------
# idle_post.py   Quiescent and power-down current from the idle bench
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import check_band, crossings, load_outputs, window_mean
from ibmeasure.rawfile import read_raw

# Two and four whole clock periods: awake from 7 us after ready, once the
# half tail's cut has ramped, and asleep from 1.25 us after wake falls
AWAKE  = (12.25e-6, 12.75e-6)
ASLEEP = (14.31e-6, 15.31e-6)
RAMP   = 7.0e-6
SETTLE = 1.0e-6
SOURCES = ["vo0", "vo1", "vo2", "vo3"]


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "idle.raw")
    t, currents = load_outputs(path)
    plot = read_raw(path)
    awake = {name: window_mean(t, y, *AWAKE) for name, y in currents.items()}
    check_band(awake, "idle")

    ready = plot.data("v(ready)")
    ready_rises = crossings(t, ready, 0.5 * np.max(ready), True)
    if len(ready_rises) != 1 or ready_rises[0] > AWAKE[0] - RAMP:
        raise SystemExit(f"idle: ready does not rise once, {1e6 * RAMP:g} us "
                         "before the quiescent window")
    pd = plot.data("v(pd)")
    rises = crossings(t, pd, 0.5 * np.max(pd), True)
    if not rises or rises[-1] < AWAKE[1] or rises[-1] > ASLEEP[0] - SETTLE:
        raise SystemExit("idle: pd does not rise between the two windows, "
                         f"{1e6 * SETTLE:g} us before the power-down window")

    # supplies deliver current out of their positive node
    supply = -(plot.data("i(vdd)") + plot.data("i(vdvdd)"))
    delivered = sum(awake[name] for name in SOURCES)
    quiescent = window_mean(t, supply, *AWAKE) - delivered
    power_down = window_mean(t, supply, *ASLEEP)
    dvdd_down = window_mean(t, -plot.data("i(vdvdd)"), *ASLEEP)

    print(f"iq_ua = {1e6 * quiescent:.5f}")
    print(f"ipd_na = {1e9 * power_down:.4f}")
    print(f"ipd_dvdd_na = {1e9 * dvdd_down:.4f}")


if __name__ == "__main__":
    main()
