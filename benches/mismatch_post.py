# ---------------------------------------------------------------------------
# mismatch_post.py   Output-to-output sigma of one sample
# ---------------------------------------------------------------------------

import itertools
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import check_band, load_outputs, window_mean

# c4(8), the bias of the sample standard deviation of eight values
C4_EIGHT = 0.9650
END      = 20e-6
WINDOW   = 2e-6
SINKS    = ["vs0", "vs1", "vs2", "vs3"]
SOURCES  = ["vo0", "vo1", "vo2", "vo3"]


def pair_rms(values, pairs):
    return float(np.sqrt(np.mean([(values[a] - values[b]) ** 2 for a, b in pairs])))


def main():
    t, currents = load_outputs(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mismatch.raw"))
    settled = {name: window_mean(t, y, END - WINDOW, END) for name, y in currents.items()}
    check_band(settled, "mismatch")

    values = np.array(list(settled.values()))
    mean = float(np.mean(values))
    pair = np.sqrt(2) * np.std(values, ddof=1) / (C4_EIGHT * mean)

    within = list(itertools.combinations(SINKS, 2)) + list(itertools.combinations(SOURCES, 2))
    between = list(itertools.product(SINKS, SOURCES))
    print(f"pair_sigma_pct = {100 * pair:.5f}")
    print(f"within_sigma_pct = {100 * pair_rms(settled, within) / mean:.5f}")
    print(f"between_sigma_pct = {100 * pair_rms(settled, between) / mean:.5f}")
    print(f"iout_mean_ua = {1e6 * mean:.5f}")


if __name__ == "__main__":
    main()
