# ---------------------------------------------------------------------------
# rail_post.py   Rail, reset release, fc and ready timing per wake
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

# wakes shorter than this are aborts, the rest run to ready
ABORT       = 0.5e-6
SETTLE_RUN  = 20e-9
CLAMP_DELAY = 20e-9
EXPECTED    = 6

# fc rises within a gate delay of wake and ends 0.5 to 0.7 us after it
FC_START    = 20e-9
FC_END      = (0.5e-6, 0.7e-6)

# ready rises after fc has ended and within 5 us of wake, and the rail is
# below a tenth of dvdd within RAIL_OFF of it
READY_LATEST = 5e-6
RAIL_OFF     = 0.5e-6
RAIL_LOW     = 0.1


def level_at(t, y, when):
    return float(np.interp(when, t, y))


def between(times, start, stop):
    return [x for x in times if start < x < stop]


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
    if len(rises) != EXPECTED or len(falls) != EXPECTED:
        raise SystemExit(f"rail_post: expected {EXPECTED} wakes, found "
                         f"{len(rises)} rises and {len(falls)} falls")

    run_rises = crossings(t, run, half, True)
    fc_rises = crossings(t, fc, half, True)
    fc_falls = crossings(t, fc, half, False)
    ready_rises = crossings(t, ready, half, True)
    ready_falls = crossings(t, ready, half, False)

    ok = 0
    at_run, delays, lows, fc_ends, readies = [], [], [], [], []
    for number, (start, stop) in enumerate(zip(rises, falls), 1):
        runs = between(run_rises, start, stop)
        fc_up = between(fc_rises, start, stop + CLAMP_DELAY)
        fc_down = between(fc_falls, start, stop + CLAMP_DELAY)
        ready_up = between(ready_rises, start, stop)

        # an abort raises fc at once and drops it with wake, and never ready
        if stop - start < ABORT:
            good = (not ready_up and len(fc_up) == 1 and len(fc_down) == 1
                    and fc_up[0] - start < FC_START
                    and 0 < fc_down[0] - stop < CLAMP_DELAY)
            print(f"abort_{number}_ok = {int(good)}")
            ok += good
            continue

        if len(runs) != 1 or len(fc_up) != 1 or len(fc_down) != 1 or len(ready_up) != 1:
            print(f"wake_{number}: {len(runs)} run rises, {len(fc_up)} fc rises, "
                  f"{len(fc_down)} fc falls, {len(ready_up)} ready rises", file=sys.stderr)
            continue
        vsw_run = 100 * level_at(t, vsw, runs[0]) / dvdd
        delay = runs[0] - start
        fc_start = fc_up[0] - start
        fc_end = fc_down[0] - start
        ready_at = ready_up[0] - start

        # the rail runs the sequencer from run until ready, then goes off
        running = (t > runs[0] + SETTLE_RUN) & (t < ready_up[0])
        low = 100 * float(np.min(vsw[running])) / dvdd
        off = (t > ready_up[0] + RAIL_OFF) & (t < stop)
        rail_off = float(np.max(vsw[off])) < RAIL_LOW * dvdd

        # after ready, ready stays high and fc low until wake falls
        after = (t > ready_up[0] + CLAMP_DELAY) & (t < stop)
        held = (float(np.min(ready[after])) > 0.9 * dvdd
                and float(np.max(fc[after])) < 0.1 * dvdd
                and not between(ready_falls, ready_up[0], stop))

        at_run.append(vsw_run)
        delays.append(delay)
        lows.append(low)
        fc_ends.append(fc_end)
        readies.append(ready_at)
        print(f"wake_{number}: vsw {vsw_run:.2f} % at run, run {1e9 * delay:.1f} ns, "
              f"fc {1e9 * fc_start:.1f} to {1e9 * fc_end:.1f} ns, ready {1e6 * ready_at:.3f} us, "
              f"lowest vsw {low:.2f} %, rail off {rail_off}, held {held}", file=sys.stderr)
        good = (fc_start < FC_START and FC_END[0] <= fc_end <= FC_END[1]
                and fc_end < ready_at < READY_LATEST and rail_off and held)
        ok += good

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
    print(f"fc_end_min_us = {1e6 * min(fc_ends):.4f}")
    print(f"fc_end_max_us = {1e6 * max(fc_ends):.4f}")
    print(f"ready_min_us = {1e6 * min(readies):.4f}")
    print(f"ready_max_us = {1e6 * max(readies):.4f}")
    print(f"wakes_ok = {ok}")


if __name__ == "__main__":
    main()
