# ---------------------------------------------------------------------------
# wake_post.py   Wake figures from the wake bench's waveforms
# ---------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.rawfile import read_raw
from ibmeasure.wake import measure_plot, worst_line_errors
from ibmeasure.worst import pick_worst

CYCLES = 3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    dvdd = float(os.environ["SIGNOFF_DVDD"]) if "SIGNOFF_DVDD" in os.environ else None
    cycles = measure_plot(read_raw(os.path.join(folder, "wake.raw")), CYCLES, dvdd)

    for number, cycle in enumerate(cycles, 1):
        if cycle.ready is not None:
            print(f"ready_us_{number} = {1e6 * cycle.ready:.4f}")
        print(f"settle_us_{number} = {1e6 * cycle.settle:.4f}")
        print(f"fc_end_us_{number} = {1e6 * cycle.fc_end:.4f}")
        for line, error in cycle.line_errors.items():
            print(f"{line}_after_fc_mv_{number} = {1e3 * error:.3f}")

    # ---------------------------------------------------------------------
    # Figures
    # ---------------------------------------------------------------------
    finals = [value for cycle in cycles for value in cycle.finals.values()]
    fc_ends = [cycle.fc_end for cycle in cycles]
    print(f"iout_ua = {1e6 * np.mean(list(cycles[-1].finals.values())):.5f}")
    print(f"iout_min_ua = {1e6 * pick_worst(finals, 'min')[1]:.5f}")
    print(f"iout_max_ua = {1e6 * pick_worst(finals, 'max')[1]:.5f}")
    print(f"settle_us = {1e6 * pick_worst([c.settle for c in cycles], 'max')[1]:.4f}")
    print(f"cycles_ok = {sum(cycle.ok for cycle in cycles)}")
    print(f"fc_peak_ua = {1e6 * max(cycle.fc_peak for cycle in cycles):.4f}")
    print(f"fc_end_us_max = {1e6 * pick_worst(fc_ends, 'max')[1]:.4f}")
    print(f"fc_end_us_min = {1e6 * pick_worst(fc_ends, 'min')[1]:.4f}")
    for line, error in worst_line_errors(cycles).items():
        print(f"{line}_after_fc_mv = {1e3 * error:.3f}")


if __name__ == "__main__":
    main()
