# ---------------------------------------------------------------------------
# test_startup_post.py   Start-up post script on synthetic waveforms
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from synthetic import run_post, write_raw

OUTPUTS = ["vs0", "vs1", "vs2", "vs3", "vo0", "vo1", "vo2", "vo3"]
RELEASE = 2.0e-6
END     = 22e-6


def build(start=None, tau=None, final=None, asleep=0.0, pd_falls=(RELEASE,)):
    """Outputs that start `start` after the release and rise with `tau`."""
    t = np.linspace(0, END, 22001)
    pd_times, pd_levels = [0.0], [1.2]
    for fall in pd_falls:
        pd_times += [fall - 1e-9, fall + 1e-9]
        pd_levels += [1.2, 0.0]
    if len(pd_falls) > 1:
        pd_times += [pd_falls[0] + 1e-6, pd_falls[0] + 1.002e-6]
        pd_levels += [0.0, 1.2]
        order = np.argsort(pd_times)
        pd_times, pd_levels = list(np.array(pd_times)[order]), list(np.array(pd_levels)[order])
    vectors = {}
    for name in OUTPUTS:
        begin = RELEASE + (start or {}).get(name, 0.3e-6)
        rise = (tau or {}).get(name, 0.3e-6)
        level = (final or {}).get(name, 1.0e-6)
        y = np.where(t > begin, level * (1 - np.exp(-np.clip(t - begin, 0, None) / rise)), asleep)
        vectors[f"i({name})"] = -y
    vectors["v(pd)"] = np.interp(t, pd_times, pd_levels)
    return t, vectors


def run(tmp_path, t, vectors):
    write_raw(tmp_path / "startup.raw", t, vectors)
    return run_post("startup_post.py", tmp_path)


def window_of_rise(begin, tau, level, start, stop):
    """Time mean of level (1 - exp(-(t - begin)/tau)) over (start, stop]."""
    def integral(x):
        return level * (x - begin + tau * math.exp(-(x - begin) / tau))
    return (integral(stop) - integral(start)) / (stop - start)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slow", ["vs0", "vo3"])
def test_slow_output_sets_the_figure(tmp_path, slow):
    # the slow output starts 3 us after the release with a 0.5 us rise
    result, figures = run(tmp_path, *build(start={slow: 3e-6}, tau={slow: 0.5e-6}))
    assert result.returncode == 0, result.stderr
    expected = window_of_rise(RELEASE + 3e-6, 0.5e-6, 1e-6, RELEASE + 4.5e-6, RELEASE + 5e-6)
    assert figures["iout_at_limit_min_ua"] == pytest.approx(1e6 * expected, rel=1e-3)
    assert figures["iout_min_ua"] == pytest.approx(1e6 * expected, rel=1e-3)
    assert figures["iout_late_min_ua"] == pytest.approx(1.0, rel=1e-4)


def test_late_start_fails_the_figure(tmp_path):
    # a core that starts 6 us after the release reads zero at the wake limit
    result, figures = run(tmp_path, *build(start={name: 6e-6 for name in OUTPUTS}))
    assert result.returncode == 0, result.stderr
    assert abs(figures["iout_min_ua"]) < 1e-6
    assert figures["iout_late_min_ua"] == pytest.approx(1.0, rel=1e-4)


def test_lowest_and_highest(tmp_path):
    final = {"vs1": 0.7e-6, "vo2": 1.5e-6}
    result, figures = run(tmp_path, *build(final=final))
    assert result.returncode == 0, result.stderr
    assert figures["iout_min_ua"] == pytest.approx(0.7, rel=1e-4)
    assert figures["iout_max_ua"] == pytest.approx(1.5, rel=1e-4)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_current_before_release_refused(tmp_path):
    result, _ = run(tmp_path, *build(asleep=20e-9))
    assert result.returncode != 0
    assert "before the release" in result.stderr


def test_never_started_reads_low(tmp_path):
    # a core that never starts fails the row through its figure
    result, figures = run(tmp_path, *build(start={"vo1": 30e-6}))
    assert result.returncode == 0, result.stderr
    assert figures["iout_min_ua"] == pytest.approx(0.0, abs=1e-3)


def test_two_releases_refused(tmp_path):
    result, _ = run(tmp_path, *build(pd_falls=(RELEASE, RELEASE + 2e-6)))
    assert result.returncode != 0
    assert "one fall of pd" in result.stderr


def test_missing_pd_refused(tmp_path):
    t, vectors = build()
    del vectors["v(pd)"]
    result, _ = run(tmp_path, t, vectors)
    assert result.returncode != 0
