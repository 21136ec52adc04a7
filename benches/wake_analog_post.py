# ---------------------------------------------------------------------------
# wake_analog_post.py   Settling and line levels of the analog wake deck
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import crossings, load_outputs, window_mean
from ibmeasure.rawfile import read_raw
from ibmeasure.settling import SettlingError, settle_time
from ibmeasure.worst import pick_worst

# ---------------------------------------------------------------------------
# Deck timing and judgement
# ---------------------------------------------------------------------------

WAKES        = 3
MIN_AWAKE    = 5e-6
FINAL_WINDOW = 0.3e-6
GUARD        = 0.1e-6
AFTER_FC     = 0.2e-6
LOOP_BAND    = 10e-3
LINES        = ["ngate", "psrc", "pg"]


def last_outside(t, y, start, stop, final, band):
    """Seconds after start from which |y - final| stays within band."""
    inside = (t > start) & (t <= stop)
    times, values = t[inside], y[inside]
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last + 1 >= times.size:
        raise SystemExit("wake_analog: pg never settles within its band")
    edge = final + np.copysign(band, values[last] - final)
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - start


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake_analog.raw")
    t, currents = load_outputs(path)
    plot = read_raw(path)
    pd = plot.data("v(pd)")
    fc = plot.data("v(fc)")
    half = 0.5 * float(np.max(pd))

    # awake windows from pd, the aborted wake dropped
    falls = crossings(t, pd, half, False)
    rises = [r for r in crossings(t, pd, half, True)] + [t[-1]]
    windows = []
    for wake in falls:
        sleep = min(r for r in rises if r > wake)
        if sleep - wake > MIN_AWAKE:
            windows.append((wake, sleep))
    if len(windows) != WAKES:
        raise SystemExit(f"wake_analog: expected {WAKES} full wakes, found {len(windows)}")
    fc_falls = crossings(t, fc, half, False)

    worst = {"settle": [], "loop": [], **{line: [] for line in LINES}}
    for number, (wake, sleep) in enumerate(windows, 1):
        # The switches start to act before pd crosses half its swing, so
        # the settled window ends a little before the sleep edge.
        end = sleep - GUARD

        # outputs to 1 % of their value at the window's end
        cycle = {}
        for name, current in currents.items():
            try:
                cycle[name] = settle_time(t, current, wake, end)
            except SettlingError as error:
                raise SystemExit(f"wake_analog: wake {number} output {name}: {error}")
        _, settle = pick_worst(cycle, "max")
        worst["settle"].append(settle)
        print(f"settle_us_{number} = {1e6 * settle:.4f}")

        # fast charge's length
        release = [f for f in fc_falls if wake < f < sleep]
        if not release:
            raise SystemExit(f"wake_analog: wake {number} has no fc fall")
        print(f"fc_us_{number} = {1e6 * (release[0] - wake):.4f}")

        # line errors after the fast charge against the settled levels
        finals = {}
        for line in LINES:
            # pg is the top level's own net, the other lines ingotbias_open's
            level = "xdut" if line == "pg" else "xdut.xopen"
            trace = plot.data(f"v({level}.{line})")
            finals[line] = window_mean(t, trace, end - FINAL_WINDOW, end)
            error = np.interp(release[0] + AFTER_FC, t, trace) - finals[line]
            worst[line].append(error)
            print(f"{line}_err_mv_{number} = {1e3 * error:.3f}")

        # loop closed once pg stays within its band for good
        closed = last_outside(t, plot.data("v(xdut.pg)"), wake, end,
                              finals["pg"], LOOP_BAND)
        worst["loop"].append(closed)
        print(f"loop_close_us_{number} = {1e6 * closed:.4f}")

    print(f"settle_us = {1e6 * pick_worst(worst['settle'], 'max')[1]:.4f}")
    print(f"loop_close_us = {1e6 * pick_worst(worst['loop'], 'max')[1]:.4f}")
    for line in LINES:
        magnitude = [abs(error) for error in worst[line]]
        index, _ = pick_worst(magnitude, "max")
        print(f"{line}_err_mv = {1e3 * worst[line][index]:.3f}")


if __name__ == "__main__":
    main()
