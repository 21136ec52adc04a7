# ---------------------------------------------------------------------------
# wake_post.py   Wake figures from the wake bench's waveforms
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import crossings
from ibmeasure.rawfile import read_raw
from ibmeasure.settling import SettlingError, settle_time, turn_off_time
from ibmeasure.worst import pick_worst

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------

WAKE_LIMIT   = 5e-6
OFF_LIMIT    = 5e-6
FINAL_WINDOW = 0.3e-6
MIN_AWAKE    = 6e-6
OUTPUTS      = ["vs0", "vs1", "vs2", "vs3", "vo0", "vo1", "vo2", "vo3"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    dvdd = float(os.environ["SIGNOFF_DVDD"]) if "SIGNOFF_DVDD" in os.environ else None
    plot = read_raw(os.path.join(folder, "wake.raw"))
    t = plot.time
    wake = plot.data("v(wakep)")
    if dvdd is None:
        dvdd = float(np.max(wake))
    half = 0.5 * dvdd

    # awake windows, the aborted wake dropped
    rises = crossings(t, wake, half, True)
    falls = crossings(t, wake, half, False)
    windows = [(r, f) for r, f in zip(rises, falls) if f - r > MIN_AWAKE]
    if len(windows) != 3:
        raise SystemExit(f"wake_post: expected 3 full wake cycles, found {len(windows)}")

    ready = plot.data("v(ready)")
    fc = plot.data("v(fc)")
    currents = {name: -plot.data(f"i({name})") for name in OUTPUTS}

    # per cycle
    finals, settles, ok_cycles = [], [], 0
    fc_peak, level_error = 0.0, {"pg": 0.0, "ngate": 0.0, "psrc": 0.0}
    for number, (start, stop) in enumerate(windows, 1):
        window = (t > stop - FINAL_WINDOW) & (t <= stop)
        cycle_final, cycle_settle, turned_off = {}, {}, True
        for name, current in currents.items():
            final = float(np.mean(current[window]))
            try:
                cycle_settle[name] = settle_time(t, current, start, stop)
            except SettlingError as error:
                raise SystemExit(f"wake_post: cycle {number} output {name}: {error}")
            cycle_final[name] = final
            try:
                turn_off_time(t, current, stop, stop + OFF_LIMIT, final)
            except SettlingError:
                turned_off = False
        finals.extend(cycle_final.values())
        worst_name, worst_settle = pick_worst(cycle_settle, "max")
        settles.append(worst_settle)

        ready_rise = [r for r in crossings(t, ready, half, True) if start < r < stop]
        ready_ok = bool(ready_rise) and worst_settle < ready_rise[0] - start < WAKE_LIMIT
        if ready_rise:
            print(f"ready_us_{number} = {1e6 * (ready_rise[0] - start):.4f}")
        print(f"settle_us_{number} = {1e6 * worst_settle:.4f}")
        if ready_ok and turned_off and worst_settle < WAKE_LIMIT:
            ok_cycles += 1

        # fast-charge phase
        fc_up = [r for r in crossings(t, fc, half, True) if start < r < stop]
        fc_down = [f for f in crossings(t, fc, half, False) if start < f < stop]
        if not fc_up or not fc_down:
            raise SystemExit(f"wake_post: cycle {number} has no fast-charge phase")
        during = (t >= fc_up[0]) & (t <= fc_down[0])
        fc_peak = max(fc_peak, max(float(np.max(c[during])) for c in currents.values()))
        for line in level_error:
            # pg is the top level's own net, the other lines ingotbias_open's
            level = "xdut" if line == "pg" else "xdut.xopen"
            trace = plot.data(f"v({level}.{line})")
            at_release = float(np.interp(fc_down[0], t, trace))
            settled = float(np.mean(trace[window]))
            if abs(at_release - settled) > abs(level_error[line]):
                level_error[line] = at_release - settled

    # ---------------------------------------------------------------------
    # Figures
    # ---------------------------------------------------------------------
    third = finals[-len(OUTPUTS):]
    print(f"iout_ua = {1e6 * np.mean(third):.5f}")
    print(f"iout_min_ua = {1e6 * pick_worst(finals, 'min')[1]:.5f}")
    print(f"iout_max_ua = {1e6 * pick_worst(finals, 'max')[1]:.5f}")
    print(f"settle_us = {1e6 * pick_worst(settles, 'max')[1]:.4f}")
    print(f"cycles_ok = {ok_cycles}")
    print(f"fc_peak_ua = {1e6 * fc_peak:.4f}")
    for line, error in level_error.items():
        print(f"{line}_at_fc_release_mv = {1e3 * error:.3f}")


if __name__ == "__main__":
    main()
