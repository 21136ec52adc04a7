# ---------------------------------------------------------------------------
# settling.py   Settling and turn-off times of a bias transient
# ---------------------------------------------------------------------------

"""Settling time after a wake edge and turn-off time after a sleep edge."""

import math

import numpy as np


# ---------------------------------------------------------------------------
# Defaults
# ---------------------------------------------------------------------------

OUTPUT_BAND = (0.525e-6, 1.9e-6)
MIN_SAMPLES = 3


class SettlingError(ValueError):
    """Trace that cannot be judged, or that never reaches its target."""


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def settle_time(t, y, t_wake, t_end, tolerance=0.01, band=OUTPUT_BAND):
    """Seconds after t_wake at which y last enters tolerance of y(t_end)."""
    t, y = _checked_trace(t, y)
    if not tolerance > 0:
        raise SettlingError(f"tolerance must be positive, got {tolerance}")
    times, values = _window(t, y, t_wake, t_end)

    # A dead output settles perfectly, so the final value is judged first
    final = values[-1]
    low, high = band
    if not low <= final <= high:
        raise SettlingError(
            f"output not in band: final value {final:.6g} at t={t_end:.6g} s "
            f"outside [{low:.6g}, {high:.6g}]"
        )

    limit   = tolerance * abs(final)
    outside = np.abs(values - final) > limit
    if not outside.any():
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    edge = final + math.copysign(limit, values[last] - final)
    return _crossing(times, values, last, edge) - t_wake


def turn_off_time(t, y, t_fall, t_limit, reference, fraction=0.01):
    """Seconds after t_fall from which |y| stays below fraction*|reference|."""
    t, y = _checked_trace(t, y)
    if not (math.isfinite(reference) and reference != 0):
        raise SettlingError(f"reference must be finite and non-zero, got {reference}")
    if not 0 < fraction < 1:
        raise SettlingError(f"fraction must lie in (0, 1), got {fraction}")
    times, values = _window(t, y, t_fall, t_limit)

    threshold = fraction * abs(reference)
    above     = np.abs(values) >= threshold
    if above[-1]:
        raise SettlingError(
            f"output does not turn off: |y| = {abs(values[-1]):.6g} at "
            f"t={t_limit:.6g} s, threshold {threshold:.6g}"
        )
    if not above.any():
        return 0.0

    last = int(np.flatnonzero(above)[-1])
    edge = math.copysign(threshold, values[last])
    return _crossing(times, values, last, edge) - t_fall


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def _checked_trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise SettlingError(f"time and value shapes differ: {t.shape} and {y.shape}")
    if t.size < 2:
        raise SettlingError(f"trace has {t.size} points")
    if not (np.isfinite(t).all() and np.isfinite(y).all()):
        raise SettlingError("trace holds non-finite values")
    if (np.diff(t) < 0).any():
        raise SettlingError("time is not monotonic")
    return t, y


def _window(t, y, start, stop):
    """Samples in (start, stop], with both ends interpolated onto the trace."""
    if not stop > start:
        raise SettlingError(f"empty window ({start:.6g}, {stop:.6g}]")
    if start < t[0] or stop > t[-1]:
        raise SettlingError(
            f"window ({start:.6g}, {stop:.6g}] outside data "
            f"[{t[0]:.6g}, {t[-1]:.6g}]"
        )

    inside = (t > start) & (t < stop)
    count  = int(inside.sum()) + int((t == stop).any())
    if count < MIN_SAMPLES:
        raise SettlingError(
            f"{count} samples in window ({start:.6g}, {stop:.6g}], "
            f"need {MIN_SAMPLES}"
        )

    times  = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside],
                             [np.interp(stop, t, y)]))
    return times, values


def _crossing(times, values, last, edge):
    """Time at which the segment after sample `last` reaches `edge`."""
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return times[last] + fraction * (times[last + 1] - times[last])
