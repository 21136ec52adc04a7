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
    """Time average of y over (start, stop], by the trapezoid rule.

    The adaptive time points crowd at edges, so a plain mean of the samples
    would weigh the edges far above their share of the window.
    """
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not stop > start:
        raise SystemExit(f"window ({start:.4g}, {stop:.4g}] is empty")
    # the last time point may fall a rounding short of the stop time
    slack = 1e-9 * (t[-1] - t[0])
    if start < t[0] - slack or stop > t[-1] + slack:
        raise SystemExit(f"window ({start:.4g}, {stop:.4g}] leaves the run "
                         f"({t[0]:.4g}, {t[-1]:.4g})")
    inside = (t > start) & (t < stop)
    if np.count_nonzero(inside) < 3:
        raise SystemExit(f"window ({start:.4g}, {stop:.4g}] holds fewer than 3 points")

    # window ends interpolated, so each point weighs its own time span
    times  = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    area   = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def crossings(t, y, level, rising):
    """Times at which y passes level, rising or falling, interpolated."""
    above = y > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    found = []
    for i in edges:
        if bool(above[i + 1]) != rising:
            continue
        fraction = (level - y[i]) / (y[i + 1] - y[i])
        found.append(t[i] + fraction * (t[i + 1] - t[i]))
    return found


def check_band(values, bench, band=BAND):
    low, high = band
    if not values:
        raise BandError(f"{bench}: no outputs to check")
    for name, value in values.items():
        if not low <= value <= high:
            raise BandError(f"{bench}: output {name} at {value:.4g} A is outside {low:.4g} to {high:.4g} A")
