# ---------------------------------------------------------------------------
# test_mode_post.py   Mode post script on synthetic output currents
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from synthetic import run_post, write_raw

END     = 30e-6
SWITCH  = 10e-6
OUTPUTS = ["vs0", "vs1", "vs2", "vs3", "vo0", "vo1", "vo2", "vo3"]


def trace(t, before, after, dip, dip_at, settle_at):
    """before until the switch, a dip of `dip` below after at dip_at, then
    a straight return that reaches after exactly at settle_at."""
    y = np.full_like(t, before)
    low = after * (1 - dip)
    rising = (t >= SWITCH) & (t < dip_at)
    y[rising] = before + (low - before) * (t[rising] - SWITCH) / (dip_at - SWITCH)
    falling = (t >= dip_at) & (t < settle_at)
    y[falling] = low + (after - low) * (t[falling] - dip_at) / (settle_at - dip_at)
    y[t >= settle_at] = after
    return y


def build(worst="vo2", step=0.0008, dip=0.004, settle_at=16e-6):
    """Every output 1 uA before the switch and 0.9995 uA after it; the worst
    one steps by `step`, dips by `dip` and settles at `settle_at`."""
    t = np.unique(np.concatenate((np.linspace(0, END, 3001), [12e-6, settle_at])))
    vectors = {}
    for name in OUTPUTS:
        if name == worst:
            y = trace(t, 1e-6, 1e-6 * (1 - step), dip, 12e-6, settle_at)
        else:
            y = trace(t, 1e-6, 0.9995e-6, 0.001, 12e-6, 13e-6)
        vectors[f"i({name})"] = -y
    vectors["v(ready)"] = np.where(t >= SWITCH, 1.2, 0.0)
    return t, vectors


def run(tmp_path, t, vectors):
    write_raw(tmp_path / "mode.raw", t, vectors)
    return run_post("mode_post.py", tmp_path)


@pytest.mark.parametrize("worst", ["vs0", "vo3"])
def test_worst_output_in_either_bank(tmp_path, worst):
    result, figures = run(tmp_path, *build(worst=worst))
    assert result.returncode == 0, result.stderr
    assert figures["step_pct"] == pytest.approx(0.08, abs=1e-4)
    assert figures["move_pct"] == pytest.approx(0.4, abs=1e-3)
    # the return from 0.4 % crosses 0.05 % at seven eighths of its 4 us
    assert figures["mode_settle_us"] == pytest.approx(2 + 4 * 0.875, abs=0.01)


def test_step_up_counts_as_its_size(tmp_path):
    result, figures = run(tmp_path, *build(step=-0.0012))
    assert result.returncode == 0, result.stderr
    assert figures["step_pct"] == pytest.approx(0.12, abs=1e-4)


def test_larger_dip_and_later_end(tmp_path):
    result, figures = run(tmp_path, *build(dip=0.02, settle_at=20e-6))
    assert result.returncode == 0, result.stderr
    assert figures["move_pct"] == pytest.approx(2.0, abs=1e-3)
    # the return crosses 0.05 % of the level 0.025 of its length before its end
    assert figures["mode_settle_us"] == pytest.approx(10 - 8 * 0.025, abs=0.01)


def test_ready_twice_refused(tmp_path):
    t, vectors = build()
    vectors["v(ready)"] = np.where((t >= SWITCH) & ((t < 20e-6) | (t > 21e-6)), 1.2, 0.0)
    result, _ = run(tmp_path, t, vectors)
    assert result.returncode != 0
    assert "ready" in result.stderr


def test_dead_output_refused(tmp_path):
    t, vectors = build()
    vectors["i(vs1)"] = np.zeros_like(t)
    result, _ = run(tmp_path, t, vectors)
    assert result.returncode != 0


def test_missing_output_refused(tmp_path):
    t, vectors = build()
    del vectors["i(vo1)"]
    result, _ = run(tmp_path, t, vectors)
    assert result.returncode != 0
