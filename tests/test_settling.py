# ---------------------------------------------------------------------------
# test_settling.py   Settling and turn-off times on synthetic traces
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ibmeasure.settling import SettlingError, settle_time, turn_off_time


# ---------------------------------------------------------------------------
# Traces
# ---------------------------------------------------------------------------

I0     = 1e-6
TAU    = 0.5e-6
T_WAKE = 1e-6
T_END  = 10e-6
T_JUMP = 5e-6

# Time to enter a 1 % band from a full-scale step
ONE_PERCENT = TAU * math.log(100)

TIME = np.linspace(0, 12e-6, 12001)


def rising(t=TIME):
    return np.where(t < T_WAKE, 0.0, I0 * (1 - np.exp(-(t - T_WAKE) / TAU)))


def falling(t=TIME):
    return np.where(t < T_WAKE, 2 * I0, I0 + I0 * np.exp(-(t - T_WAKE) / TAU))


def rising_then_jump(step, t=TIME):
    """Rising trace knocked by `step` at T_JUMP, then settling again."""
    after = I0 + step * np.exp(-(t - T_JUMP) / TAU)
    return np.where(t < T_JUMP, rising(t), after)


# ---------------------------------------------------------------------------
# settle_time
# ---------------------------------------------------------------------------

def test_rising_exponential():
    measured = settle_time(TIME, rising(), T_WAKE, T_END)
    assert measured == pytest.approx(ONE_PERCENT, rel=0.02)


def test_falling_exponential():
    measured = settle_time(TIME, falling(), T_WAKE, T_END)
    assert measured == pytest.approx(ONE_PERCENT, rel=0.02)


def test_tolerance_scales_time():
    measured = settle_time(TIME, rising(), T_WAKE, T_END, tolerance=0.001)
    assert measured == pytest.approx(TAU * math.log(1000), rel=0.02)


@pytest.mark.parametrize("step", [0.5 * I0, -0.5 * I0])
def test_later_excursion_wins(step):
    """The last excursion sets the time, whichever way the trace jumps."""
    trace = rising_then_jump(step)
    before = settle_time(TIME, trace, T_WAKE, T_JUMP - 1e-9)
    assert before == pytest.approx(ONE_PERCENT, rel=0.02)

    measured = settle_time(TIME, trace, T_WAKE, T_END)
    expected = (T_JUMP - T_WAKE) + TAU * math.log(abs(step) / (0.01 * I0))
    assert measured == pytest.approx(expected, rel=0.02)
    assert measured > T_JUMP - T_WAKE


def test_crossing_is_interpolated():
    """A linear ramp sampled only at its ends still gives the exact crossing."""
    t = np.array([0.0, 1e-6, 2e-6, 5e-6, 6e-6])
    y = np.array([0.0, 0.0, I0, I0, I0])
    measured = settle_time(t, y, 1e-6, 6e-6)
    assert measured == pytest.approx(0.99e-6, rel=1e-9)


def test_end_between_samples():
    """The final value is interpolated at t_end, between two samples."""
    t = np.array([0.0, 1e-6, 1.5e-6, 2e-6, 3e-6, 4e-6])
    y = np.array([0.0, 0.0, 0.5 * I0, I0, I0, 2 * I0])
    measured = settle_time(t, y, 1e-6, 3.5e-6)
    assert measured == pytest.approx(3.485e-6 - 1e-6, rel=1e-9)


def test_never_outside_is_zero():
    flat = np.full_like(TIME, I0)
    assert settle_time(TIME, flat, T_WAKE, T_END) == 0.0


def test_dead_output_raises():
    dead = np.full_like(TIME, 1e-12)
    with pytest.raises(SettlingError, match="output not in band"):
        settle_time(TIME, dead, T_WAKE, T_END)


@pytest.mark.parametrize("final, accepted", [
    (0.525e-6, True),
    (0.524e-6, False),
    (1.9e-6,   True),
    (1.901e-6, False),
])
def test_band_edges(final, accepted):
    trace = np.full_like(TIME, final)
    if accepted:
        assert settle_time(TIME, trace, T_WAKE, T_END) == 0.0
    else:
        with pytest.raises(SettlingError, match="output not in band"):
            settle_time(TIME, trace, T_WAKE, T_END)


@pytest.mark.parametrize("t_wake, t_end, problem", [
    (5e-6,  5e-6,      "empty window"),
    (5e-6,  4e-6,      "empty window"),
    (1e-6,  13e-6,     "outside data"),
    (-1e-6, 5e-6,      "outside data"),
    (1e-6,  1.0015e-6, "samples in window"),
])
def test_bad_window_raises(t_wake, t_end, problem):
    with pytest.raises(SettlingError, match=problem):
        settle_time(TIME, rising(), t_wake, t_end)


def test_bad_trace_raises():
    with pytest.raises(SettlingError, match="shapes differ"):
        settle_time(TIME, rising()[:-1], T_WAKE, T_END)
    with pytest.raises(SettlingError, match="non-finite"):
        settle_time(TIME, np.where(TIME > 5e-6, np.nan, rising()), T_WAKE, T_END)
    with pytest.raises(SettlingError, match="not monotonic"):
        settle_time(TIME[::-1], rising(), T_WAKE, T_END)


# ---------------------------------------------------------------------------
# turn_off_time
# ---------------------------------------------------------------------------

T_FALL  = 2e-6
T_LIMIT = 10e-6
TAU_OFF = 0.3e-6


def decay(t=TIME, sign=1.0):
    return sign * np.where(t < T_FALL, I0, I0 * np.exp(-(t - T_FALL) / TAU_OFF))


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_turn_off_exponential(sign):
    measured = turn_off_time(TIME, decay(sign=sign), T_FALL, T_LIMIT, I0)
    assert measured == pytest.approx(TAU_OFF * math.log(100), rel=0.02)


def test_turn_off_fraction():
    measured = turn_off_time(TIME, decay(), T_FALL, T_LIMIT, I0, fraction=0.1)
    assert measured == pytest.approx(TAU_OFF * math.log(10), rel=0.02)


def test_turn_off_later_rebound_wins():
    """A rebound above the threshold restarts the count."""
    rebound = decay() + np.where((TIME > 4e-6) & (TIME < 4.5e-6), 0.5 * I0, 0.0)
    measured = turn_off_time(TIME, rebound, T_FALL, T_LIMIT, I0)
    assert measured == pytest.approx(4.5e-6 - T_FALL, abs=2e-9)


def test_turn_off_never_raises():
    with pytest.raises(SettlingError, match="does not turn off"):
        turn_off_time(TIME, np.full_like(TIME, I0), T_FALL, T_LIMIT, I0)


def test_turn_off_too_slow_raises():
    slow = np.where(TIME < T_FALL, I0, I0 * np.exp(-(TIME - T_FALL) / 5e-6))
    with pytest.raises(SettlingError, match="does not turn off"):
        turn_off_time(TIME, slow, T_FALL, T_LIMIT, I0)


def test_already_off_is_zero():
    assert turn_off_time(TIME, np.zeros_like(TIME), T_FALL, T_LIMIT, I0) == 0.0


@pytest.mark.parametrize("reference, fraction, problem", [
    (0.0,      0.01, "reference"),
    (math.nan, 0.01, "reference"),
    (I0,       0.0,  "fraction"),
    (I0,       1.0,  "fraction"),
])
def test_turn_off_bad_arguments_raise(reference, fraction, problem):
    with pytest.raises(SettlingError, match=problem):
        turn_off_time(TIME, decay(), T_FALL, T_LIMIT, reference, fraction=fraction)
