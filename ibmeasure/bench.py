# ---------------------------------------------------------------------------
# bench.py   Shared reading of the benches' output probes
# ---------------------------------------------------------------------------

import numpy as np

from .rawfile import read_raw

# ---------------------------------------------------------------------------
# Probes and band
# ---------------------------------------------------------------------------

PROBES = ["vs0", "vs1", "vs2", "vs3", "vo0", "vo1", "vo2", "vo3"]
BAND   = (0.525e-6, 1.9e-6)


class BandError(SystemExit):
    """An output's settled current lies outside the band."""


def load_outputs(path, probes=PROBES):
    plot = read_raw(path)
    # Both probes see the output's current leave their positive node.
    return plot.time, {name: -plot.data(f"i({name})") for name in probes}


def window_mean(t, y, start, stop):
    inside = (t > start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise SystemExit(f"window ({start:.4g}, {stop:.4g}] holds fewer than 3 points")
    return float(np.mean(y[inside]))


def check_band(values, bench, band=BAND):
    low, high = band
    for name, value in values.items():
        if not low <= value <= high:
            raise BandError(f"{bench}: output {name} at {value:.4g} A is outside {low:.4g} to {high:.4g} A")
