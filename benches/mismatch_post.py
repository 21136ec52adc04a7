# ---------------------------------------------------------------------------
# mismatch_post.py   Output-to-output mismatch of one sample
# ---------------------------------------------------------------------------

import itertools
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import check_band, load_outputs, window_mean
from ibmeasure.pairs import pair_mean_square_pct2, pair_rms_pct

END      = 20e-6
WINDOW   = 2e-6
SINKS    = ["vs0", "vs1", "vs2", "vs3"]
SOURCES  = ["vo0", "vo1", "vo2", "vo3"]


def main():
    t, currents = load_outputs(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "mismatch.raw"))
    settled = {name: window_mean(t, y, END - WINDOW, END) for name, y in currents.items()}
    check_band(settled, "mismatch")

    within = list(itertools.combinations(SINKS, 2)) + list(itertools.combinations(SOURCES, 2))
    between = list(itertools.product(SINKS, SOURCES))
    print(f"pair_ms_pct2 = {pair_mean_square_pct2(settled):.6f}")
    print(f"within_sigma_pct = {pair_rms_pct(settled, within):.5f}")
    print(f"between_sigma_pct = {pair_rms_pct(settled, between):.5f}")
    print(f"iout_mean_ua = {1e6 * np.mean(list(settled.values())):.5f}")


if __name__ == "__main__":
    main()
