# ---------------------------------------------------------------------------
# rail_post.py   Rail, reset release and fc timing per wake
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import crossings
from ibmeasure.rawfile import read_raw

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------

ABORT       = 100e-9
SETTLE_RUN  = 20e-9
CLAMP_DELAY = 20e-9

# fc rises on the third gated edge after run, within a clock-to-output
# delay of it. A run that rises within the clock gate's set-up time of a
# clock edge takes the next edge as its first, so the fourth is accepted.
FC_DELAY    = 20e-9
FC_EDGES    = (2, 3)


def level_at(t, y, when):
    return float(np.interp(when, t, y))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = read_raw(os.path.join(folder, "rail.raw"))
    t = plot.time
    wake = plot.data("v(wakep)")
    vsw = plot.data("v(vsw)")
    run = plot.data("v(srst)")
    fc = plot.data("v(fc)")
    ready = plot.data("v(ready)")
    pd = plot.data("v(pd)")
    dvdd = float(np.max(wake))
    half = 0.5 * dvdd

    rises = crossings(t, wake, half, True)
    falls = crossings(t, wake, half, False)
    if len(rises) != 5 or len(falls) != 5:
        raise SystemExit(f"rail_post: expected 5 wakes, found {len(rises)} rises and {len(falls)} falls")

    run_rises = crossings(t, run, half, True)
    fc_rises = crossings(t, fc, half, True)
    clock_rises = crossings(t, plot.data("v(sclk)"), half, True)

    ok = 0
    at_run, delays, fc_delays, lows = [], [], [], []
    for number, (start, stop) in enumerate(zip(rises, falls), 1):
        runs = [r for r in run_rises if start < r < stop]
        fcs = [r for r in fc_rises if start < r < stop]

        # a wake that falls while the rail rises must not release the sequencer
        if stop - start < ABORT:
            good = not runs and not fcs
            print(f"abort_{number}_ok = {int(good)}")
            ok += good
            continue

        if len(runs) != 1 or len(fcs) != 1:
            print(f"wake_{number}: {len(runs)} run rises, {len(fcs)} fc rises", file=sys.stderr)
            continue
        vsw_run = 100 * level_at(t, vsw, runs[0]) / dvdd
        delay = runs[0] - start
        fc_delay = fcs[0] - start
        awake = (t > runs[0] + SETTLE_RUN) & (t < stop)
        low = 100 * float(np.min(vsw[awake])) / dvdd
        at_run.append(vsw_run)
        delays.append(delay)
        fc_delays.append(fc_delay)
        lows.append(low)
        print(f"wake_{number}: vsw {vsw_run:.2f} % at run, run {1e9 * delay:.1f} ns, "
              f"fc {1e9 * fc_delay:.1f} ns, lowest vsw {low:.2f} %", file=sys.stderr)
        edges = [e for e in clock_rises if e > runs[0]]
        on_time = any(0 < fcs[0] - edges[k] < FC_DELAY
                      for k in FC_EDGES if k < len(edges))
        ok += on_time

    # fc and ready low whenever pd is high, once their two gate delays
    # after pd's rise have passed
    asleep = pd > half
    for rise in crossings(t, pd, half, True):
        asleep &= ~((t >= rise) & (t < rise + CLAMP_DELAY))
    leaked = max(float(np.max(fc[asleep])), float(np.max(ready[asleep])))
    if leaked > 0.1 * dvdd:
        print(f"rail_post: fc or ready at {leaked:.3f} V while pd is high", file=sys.stderr)
        ok = 0

    if not at_run:
        raise SystemExit("rail_post: no wake released the sequencer")
    print(f"vsw_at_run_pct = {min(at_run):.3f}")
    print(f"vsw_min_pct = {min(lows):.3f}")
    print(f"run_delay_ns = {1e9 * max(delays):.2f}")
    print(f"fc_delay_us = {1e6 * max(fc_delays):.4f}")
    print(f"wakes_ok = {ok}")


if __name__ == "__main__":
    main()
