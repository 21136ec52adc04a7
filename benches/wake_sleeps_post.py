# ---------------------------------------------------------------------------
# wake_sleeps_post.py   Wake figures after the long sleeps
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import crossings
from ibmeasure.rawfile import read_raw
from ibmeasure.wake import measure_plot, worst_line_errors
from ibmeasure.worst import pick_worst

CYCLES = 3

# clock edges that each sleep must hold: 200 us of a 4 MHz clock, less
# the stopped span of the second sleep
RUNNING_EDGES = 790


def sleep_edges(t, clock, half, start, stop):
    return sum(1 for x in crossings(t, clock, half, True) if start < x < stop)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    dvdd = float(os.environ["SIGNOFF_DVDD"]) if "SIGNOFF_DVDD" in os.environ else None
    plot = read_raw(os.path.join(folder, "wake_sleeps.raw"))
    cycles = measure_plot(plot, CYCLES, dvdd)

    # the clock must run through the first sleep and stand in the second
    clock = plot.data("v(clkp)")
    half = 0.5 * (dvdd if dvdd is not None else float(np.max(clock)))
    running = sleep_edges(plot.time, clock, half, cycles[0].sleep, cycles[1].wake)
    stopped = sleep_edges(plot.time, clock, half, cycles[1].sleep + 0.5e-6, cycles[2].wake - 1e-6)
    print(f"clock_edges_running = {running}")
    print(f"clock_edges_stopped = {stopped}")
    if running < RUNNING_EDGES or stopped != 0:
        raise SystemExit("wake_sleeps: the clock did not run and stop in sleep as planned")

    for number, cycle in enumerate(cycles, 1):
        if cycle.ready is not None:
            print(f"ready_us_{number} = {1e6 * cycle.ready:.4f}")
        print(f"settle_us_{number} = {1e6 * cycle.settle:.4f}")
        print(f"fc_end_us_{number} = {1e6 * cycle.fc_end:.4f}")

    # ---------------------------------------------------------------------
    # Figures of the two wakes after 200 us
    # ---------------------------------------------------------------------
    long_sleeps = cycles[1:]
    finals = [value for cycle in cycles for value in cycle.finals.values()]
    print(f"settle_running_us = {1e6 * cycles[1].settle:.4f}")
    print(f"settle_stopped_us = {1e6 * cycles[2].settle:.4f}")
    print(f"settle_us = {1e6 * pick_worst([c.settle for c in long_sleeps], 'max')[1]:.4f}")
    print(f"cycles_ok = {sum(cycle.ok for cycle in cycles)}")
    print(f"iout_min_ua = {1e6 * pick_worst(finals, 'min')[1]:.5f}")
    print(f"iout_max_ua = {1e6 * pick_worst(finals, 'max')[1]:.5f}")
    for line, error in worst_line_errors(long_sleeps).items():
        print(f"{line}_after_fc_mv = {1e3 * error:.3f}")


if __name__ == "__main__":
    main()
