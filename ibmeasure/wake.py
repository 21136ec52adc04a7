# ---------------------------------------------------------------------------
# wake.py   Wake cycles of the whole-circuit benches
# ---------------------------------------------------------------------------

"""Settling, ready, fast-charge and line figures of each wake cycle."""

from dataclasses import dataclass, field

import numpy as np

from .bench import PROBES, crossings, window_mean
from .settling import SettlingError, settle_time, turn_off_time
from .worst import pick_worst


# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------

WAKE_LIMIT   = 5e-6
OFF_LIMIT    = 5e-6
FINAL_WINDOW = 0.3e-6
MIN_AWAKE    = 6e-6
AFTER_FC     = 0.2e-6
LINES        = ("pg", "ngate", "psrc")


class WakeError(SystemExit):
    """A wake trace that cannot be judged."""


@dataclass
class Cycle:
    """Figures of one wake cycle, times from the wake edge."""

    wake:        float
    sleep:       float
    finals:      dict
    settle:      float
    settle_name: str
    ready:       float | None
    fc_end:      float
    fc_peak:     float
    turned_off:  bool
    line_errors: dict = field(default_factory=dict)

    @property
    def ok(self):
        """Every output settled, ready after it and in time, all off in sleep."""
        return (self.ready is not None and self.settle < self.ready < WAKE_LIMIT
                and self.settle < WAKE_LIMIT and self.turned_off)


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def awake_windows(t, wake, half, min_awake=MIN_AWAKE):
    """(rise, fall) of every wake pulse longer than min_awake.

    A shorter pulse is an aborted wake, which no cycle figure judges.
    """
    rises = crossings(t, wake, half, True)
    falls = crossings(t, wake, half, False)
    if falls and rises and falls[0] < rises[0]:
        raise WakeError("wake: the run opens awake, so its first cycle has no wake edge")
    return [(r, f) for r, f in zip(rises, falls) if f - r > min_awake]


def _first_inside(times, start, stop):
    inside = [x for x in times if start < x < stop]
    return inside[0] if inside else None


# ---------------------------------------------------------------------------
# One cycle
# ---------------------------------------------------------------------------

def measure_cycle(number, t, currents, start, stop, ready, fc, half, lines=None):
    """Figures of the cycle awake over (start, stop]; lines maps name to trace."""
    finals, settles, turned_off = {}, {}, True
    for name, current in currents.items():
        finals[name] = window_mean(t, current, stop - FINAL_WINDOW, stop)
        try:
            settles[name] = settle_time(t, current, start, stop)
        except SettlingError as error:
            raise WakeError(f"wake: cycle {number} output {name}: {error}")
        try:
            turn_off_time(t, current, stop, stop + OFF_LIMIT, finals[name])
        except SettlingError:
            turned_off = False
    settle_name, settle = pick_worst(settles, "max")

    ready_rise = _first_inside(crossings(t, ready, half, True), start, stop)
    fc_rise = _first_inside(crossings(t, fc, half, True), start, stop)
    fc_fall = _first_inside(crossings(t, fc, half, False), start, stop)
    if fc_rise is None or fc_fall is None or fc_fall < fc_rise:
        raise WakeError(f"wake: cycle {number} has no fast-charge phase")
    if fc_fall + AFTER_FC > stop - FINAL_WINDOW:
        raise WakeError(f"wake: cycle {number} ends fast charge too late to judge the lines")

    during = (t >= fc_rise) & (t <= fc_fall)
    fc_peak = max(float(np.max(c[during])) for c in currents.values())

    # line levels 0.2 us after fc falls, against their settled levels
    line_errors = {}
    for line, trace in (lines or {}).items():
        settled = window_mean(t, trace, stop - FINAL_WINDOW, stop)
        line_errors[line] = float(np.interp(fc_fall + AFTER_FC, t, trace)) - settled

    return Cycle(start, stop, finals, settle, settle_name,
                 None if ready_rise is None else ready_rise - start,
                 fc_fall - start, fc_peak, turned_off, line_errors)


def measure_plot(plot, expected, dvdd=None, lines=LINES, probes=PROBES):
    """Every full cycle of a wake bench's plot; exactly `expected` of them."""
    t = plot.time
    wake = plot.data("v(wakep)")
    if dvdd is None:
        dvdd = float(np.max(wake))
    half = 0.5 * dvdd

    windows = awake_windows(t, wake, half)
    if len(windows) != expected:
        raise WakeError(f"wake: expected {expected} full wake cycles, found {len(windows)}")

    currents = {name: -plot.data(f"i({name})") for name in probes}
    # pg is the top level's own net, the other lines ingotbias_open's
    traces = {line: plot.data(f"v({'xdut' if line == 'pg' else 'xdut.xopen'}.{line})")
              for line in lines}
    ready = plot.data("v(ready)")
    fc = plot.data("v(fc)")
    return [measure_cycle(n, t, currents, start, stop, ready, fc, half, traces)
            for n, (start, stop) in enumerate(windows, 1)]


def worst_line_errors(cycles):
    """Each line's error of largest magnitude over the cycles, with its sign."""
    worst = {}
    for cycle in cycles:
        for line, error in cycle.line_errors.items():
            if line not in worst or abs(error) > abs(worst[line]):
                worst[line] = error
    return worst
