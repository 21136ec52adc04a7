# ---------------------------------------------------------------------------
# test_wake_sleeps_post.py   Long-sleep wake post script on synthetic waves
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from synthetic import run_post, write_raw
from test_wake_post import DVDD, EDGE, FINALS, LEVELS, OFF_DELAY, OFF_TAU, TAUS, pulse_points

END    = 426.06e-6
PERIOD = 250e-9
WAKES  = [(1.06e-6, 7.56e-6), (207.56e-6, 214.06e-6), (414.06e-6, 420.56e-6)]
STOP   = (214.377e-6, 413.25e-6)


def clock_points(stop=STOP):
    """A 4 MHz clock that stands low over the stop span, as the deck's."""
    times, values = [0.0], [0.0]
    for k in range(int(END / PERIOD)):
        start = k * PERIOD
        if stop[0] < start < stop[1]:
            continue
        times += [start, start + EDGE, start + PERIOD / 2, start + PERIOD / 2 + EDGE]
        values += [0.0, DVDD, DVDD, 0.0]
    return times, values


def build(slow=(1.0, 1.0, 1.0), stop=STOP):
    wake_t, wake_v = pulse_points(WAKES, DVDD)
    fc_t, fc_v = pulse_points([(w + 0.1e-6, w + 0.6e-6) for w, _ in WAKES], DVDD)
    ready_t, ready_v = pulse_points([(w + 4.0e-6, s) for w, s in WAKES], DVDD)
    clock_t, clock_v = clock_points(stop)

    fine = [np.arange(w, s + 5.5e-6, 10e-9) for w, s in WAKES]
    t = np.unique(np.concatenate(fine + [np.arange(0, END, 100e-9), wake_t, fc_t,
                                         ready_t, clock_t, [END]]))
    t = t[t <= END]

    vectors = {}
    for name, final in FINALS.items():
        y = np.zeros_like(t)
        for (start, stop_), scale in zip(WAKES, slow):
            stop_ += OFF_DELAY
            tau = TAUS[name] * scale
            awake = (t >= start) & (t <= stop_)
            y[awake] = final * (1 - np.exp(-(t[awake] - start) / tau))
            top = final * (1 - math.exp(-(stop_ - start) / tau))
            after = (t > stop_) & (t - stop_ < 5e-6)
            y[after] = top * np.exp(-(t[after] - stop_) / OFF_TAU)
        vectors[f"i({name})"] = -y
    vectors["v(wakep)"] = np.interp(t, wake_t, wake_v)
    vectors["v(clkp)"] = np.interp(t, clock_t, clock_v)
    vectors["v(fc)"] = np.interp(t, fc_t, fc_v)
    vectors["v(ready)"] = np.interp(t, ready_t, ready_v)
    for line, level in LEVELS.items():
        vectors[f"v({'xdut' if line == 'pg' else 'xdut.xopen'}.{line})"] = np.full_like(t, level)
    return t, vectors


def run(tmp_path, t, vectors):
    write_raw(tmp_path / "wake_sleeps.raw", t, vectors)
    return run_post("wake_sleeps_post.py", tmp_path, SIGNOFF_DVDD=DVDD)


def expected_settle(scale, wake, sleep):
    tau = TAUS["vo2"] * scale
    top = 1 - math.exp(-(sleep + EDGE / 2 - wake) / tau)
    return -tau * math.log(1 - 0.99 * top) - EDGE / 2


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slower", [1, 2])
def test_settle_of_the_long_sleeps(tmp_path, slower):
    # the slower of the two long-sleep wakes sets the figure, either one
    slow = [1.0, 1.0, 1.0]
    slow[slower] = 1.6
    result, figures = run(tmp_path, *build(tuple(slow)))
    assert result.returncode == 0, result.stderr
    expected = 1e6 * expected_settle(1.6, *WAKES[slower])
    assert figures["settle_us"] == pytest.approx(expected, abs=0.01)
    names = {1: "settle_running_us", 2: "settle_stopped_us"}
    assert figures[names[slower]] == pytest.approx(expected, abs=0.01)
    assert figures[names[3 - slower]] < expected - 0.5
    assert figures["clock_edges_running"] == 800
    assert figures["clock_edges_stopped"] == 0
    assert figures["cycles_ok"] == 3


def test_first_wake_left_out_of_the_figure(tmp_path):
    result, figures = run(tmp_path, *build((2.0, 1.0, 1.0)))
    assert result.returncode == 0, result.stderr
    assert figures["settle_us_1"] > figures["settle_us"] + 1.0


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_clock_that_never_stops_refused(tmp_path):
    result, _ = run(tmp_path, *build(stop=(0.0, 0.0)))
    assert result.returncode != 0
    assert "did not run and stop" in result.stderr


def test_missing_clock_refused(tmp_path):
    t, vectors = build()
    del vectors["v(clkp)"]
    result, _ = run(tmp_path, t, vectors)
    assert result.returncode != 0
