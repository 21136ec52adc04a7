# ---------------------------------------------------------------------------
# test_window_mean.py   Time-weighted window means of bench traces
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from ibmeasure.bench import window_mean


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_constant_trace():
    t = np.linspace(0, 10e-6, 101)
    assert window_mean(t, np.full_like(t, 3e-9), 2e-6, 8e-6) == pytest.approx(3e-9)


def test_ramp_on_even_steps():
    t = np.linspace(0, 10e-6, 1001)
    assert window_mean(t, t * 1e3, 2e-6, 4e-6) == pytest.approx(3e-3, rel=1e-9)


def test_crowded_edge_on_uneven_steps():
    # 100 nA for 1 ns at a clock edge in a 1 us window of 10 nA, with the
    # points crowded at the edge as an adaptive step puts them
    quiet = np.linspace(0, 1e-6, 11)
    edge  = 0.5e-6 + np.linspace(0, 1e-9, 201)
    steps = np.array([edge[0] - 1e-12, edge[-1] + 1e-12])
    t     = np.unique(np.concatenate((quiet, edge, steps)))
    y     = np.where((t >= 0.5e-6) & (t <= 0.5e-6 + 1e-9), 100e-9, 10e-9)

    expected = 10e-9 + 90e-9 * 1e-9 / 1e-6
    assert window_mean(t, y, 0.0, 1e-6) == pytest.approx(expected, rel=2e-3)

    # the plain mean of the samples reads the edge as most of the window
    assert np.mean(y) > 5 * expected


def test_window_ends_between_points():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert window_mean(t, y, 0.5, 3.5) == pytest.approx(2.0)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_window_outside_run_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(SystemExit):
        window_mean(t, t, 0.5e-6, 2e-6)


def test_sparse_window_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(SystemExit):
        window_mean(t, t, 0.41e-6, 0.59e-6)


def test_empty_window_fails():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(SystemExit):
        window_mean(t, t, 0.5e-6, 0.5e-6)


def test_stop_a_rounding_past_the_last_point():
    t = np.linspace(0, 10e-6, 101)
    t[-1] = 10e-6 * (1 - 1e-12)
    assert window_mean(t, np.ones_like(t), 8.5e-6, 10e-6) == pytest.approx(1.0)
