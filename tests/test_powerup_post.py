# ---------------------------------------------------------------------------
# test_powerup_post.py   Power-up post script on synthetic waveforms
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from synthetic import run_post, write_raw

# ---------------------------------------------------------------------------
# Synthetic bench
# ---------------------------------------------------------------------------

DVDD    = 1.32
RELEASE = 0.261e-6
END     = 11.5e-6
OUTPUTS = ["vs0", "vs1", "vs2", "vs3", "vo0", "vo1", "vo2", "vo3"]


def step(t, at, high=DVDD):
    return np.where(t > at, high, 0.0)


def build(tau=None, final=None, releases=(RELEASE,), ready=4.0e-6, end=END):
    """Outputs that rise from rst_n's rise with their own time constant."""
    t = np.unique(np.concatenate((np.linspace(0, end, 23001), [RELEASE])))
    vectors = {}
    for name in OUTPUTS:
        rise = (tau or {}).get(name, 0.3e-6)
        level = (final or {}).get(name, 1.0e-6)
        y = np.where(t > RELEASE, level * (1 - np.exp(-np.clip(t - RELEASE, 0, None) / rise)), 0.0)
        vectors[f"i({name})"] = -y
    rst = np.zeros_like(t)
    for number, rise in enumerate(releases):
        rst = np.where(t > rise, DVDD if number % 2 == 0 else 0.0, rst)
    vectors["v(rstp)"] = rst
    vectors["v(ready)"] = step(t, RELEASE + ready)
    vectors["v(fc)"] = np.where((t > RELEASE) & (t < RELEASE + 0.6e-6), DVDD, 0.0)
    return t, vectors


def run(tmp_path, t, vectors):
    write_raw(tmp_path / "powerup.raw", t, vectors)
    return run_post("powerup_post.py", tmp_path, SIGNOFF_DVDD=DVDD)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slow", ["vs2", "vo1"])
def test_slowest_output_sets_the_figure(tmp_path, slow):
    tau = 1.2e-6
    result, figures = run(tmp_path, *build(tau={slow: tau}))
    assert result.returncode == 0, result.stderr

    # within 1 % of the value at the window's end
    final = 1 - math.exp(-10e-6 / tau)
    expected = -tau * math.log(1 - 0.99 * final)
    assert figures["settle_us"] == pytest.approx(1e6 * expected, rel=2e-3)
    assert figures[f"settle_us_{slow}"] == figures["settle_us"]


def test_slow_wake_misses_the_limit(tmp_path):
    # a time constant of 1.2 us settles after 5.5 us, past the 5 us row
    result, figures = run(tmp_path, *build(tau={"vo3": 1.2e-6}))
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] > 5


def test_ready_and_its_error(tmp_path):
    result, figures = run(tmp_path, *build(ready=1.0e-6))
    assert result.returncode == 0, result.stderr
    assert figures["ready_rises"] == 1
    assert figures["ready_us"] == pytest.approx(1.0, abs=1e-3)
    assert figures["error_at_ready_pct"] == pytest.approx(100 * math.exp(-1e-6 / 0.3e-6), rel=1e-2)
    assert figures["fc_end_us"] == pytest.approx(0.6, abs=1e-3)


def test_lowest_and_highest(tmp_path):
    result, figures = run(tmp_path, *build(final={"vs1": 0.7e-6, "vo2": 1.5e-6}))
    assert result.returncode == 0, result.stderr
    assert figures["iout_min_ua"] == pytest.approx(0.7, rel=1e-4)
    assert figures["iout_max_ua"] == pytest.approx(1.5, rel=1e-4)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_dead_output_refused(tmp_path):
    result, _ = run(tmp_path, *build(final={"vs3": 0.0}))
    assert result.returncode != 0
    assert "not in band" in result.stderr


def test_second_reset_refused(tmp_path):
    result, _ = run(tmp_path, *build(releases=(RELEASE, 3e-6, 4e-6)))
    assert result.returncode != 0
    assert "one rise of rst_n" in result.stderr


def test_short_run_refused(tmp_path):
    result, _ = run(tmp_path, *build(end=9e-6))
    assert result.returncode != 0
    assert "before the judged window" in result.stderr
