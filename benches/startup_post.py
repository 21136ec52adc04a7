# ---------------------------------------------------------------------------
# startup_post.py   Lowest output after release from power-down
# ---------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import crossings, load_outputs, window_mean
from ibmeasure.rawfile import read_raw
from ibmeasure.worst import pick_worst

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------

ASLEEP     = (1.0e-6, 2.0e-6)
WAKE_LIMIT = 5e-6
WINDOW     = 0.5e-6
LATE       = (20e-6, 22e-6)

# An output above the power-down limit of the off outputs, 1 % of the
# awake output, means the bench did not start from a zero-current state.
ASLEEP_LIMIT = 10e-9


def release_time(t, pd):
    falls = crossings(t, pd, 0.5 * max(pd), False)
    if len(falls) != 1:
        raise SystemExit(f"startup: expected one fall of pd, found {len(falls)}")
    return falls[0]


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup.raw")
    t, currents = load_outputs(path)
    release = release_time(t, read_raw(path).data("v(pd)"))

    asleep = {name: window_mean(t, y, *ASLEEP) for name, y in currents.items()}
    _, asleep_max = pick_worst({n: abs(v) for n, v in asleep.items()}, "max")
    print(f"iout_asleep_na = {1e9 * asleep_max:.4f}")
    if asleep_max > ASLEEP_LIMIT:
        raise SystemExit("startup: an output carries current before the release")

    # at the wake limit after the release, and late
    early_stop = release + WAKE_LIMIT
    early = {name: window_mean(t, y, early_stop - WINDOW, early_stop) for name, y in currents.items()}
    late = {name: window_mean(t, y, *LATE) for name, y in currents.items()}
    _, early_min = pick_worst(early, "min")
    _, late_min = pick_worst(late, "min")
    _, late_max = pick_worst(late, "max")

    print(f"iout_at_limit_min_ua = {1e6 * early_min:.5f}")
    print(f"iout_late_min_ua = {1e6 * late_min:.5f}")
    print(f"iout_min_ua = {1e6 * min(early_min, late_min):.5f}")
    print(f"iout_max_ua = {1e6 * late_max:.5f}")

    # A core that never starts is a measured failure, not a bench fault, so
    # its outputs print as figures below the row's limit with no band check.


if __name__ == "__main__":
    main()
