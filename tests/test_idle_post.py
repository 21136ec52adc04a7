# ---------------------------------------------------------------------------
# test_idle_post.py   Idle post script on synthetic supply currents
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from synthetic import run_post, write_raw

END     = 15.31e-6
PERIOD  = 250e-9
SPIKE   = 100e-9
OUTPUTS = ["vs0", "vs1", "vs2", "vs3", "vo0", "vo1", "vo2", "vo3"]


def build(vdd_awake=5.0e-6, dvdd_awake=0.3e-6, vdd_asleep=20e-9, dvdd_asleep=2e-9,
          ready_rise=5.0e-6, pd_rise=13.06e-6, source=1.0e-6):
    """Supply currents with a 1 ns spike of 100 nA at every clock period."""
    base = np.arange(0, END, 10e-9)
    spikes = np.concatenate([k * PERIOD + np.linspace(0, 1e-9, 21)
                             for k in range(int(END / PERIOD) + 1)])
    t = np.unique(np.concatenate((base, spikes, spikes - 1e-12, spikes + 1.001e-9, [END])))
    t = t[(t >= 0) & (t <= END)]
    awake = (t > 0.31e-6) & (t < pd_rise)
    phase = t - np.floor(t / PERIOD + 1e-9) * PERIOD
    spike = (phase >= -1e-15) & (phase <= 1e-9 + 1e-15)

    ivdd = np.where(awake, vdd_awake, vdd_asleep)
    idvdd = np.where(awake, dvdd_awake, dvdd_asleep) + np.where(spike, SPIKE, 0.0)
    vectors = {f"i({name})": np.where(awake, -source, 0.0) for name in OUTPUTS}
    vectors["i(vdd)"] = -ivdd
    vectors["i(vdvdd)"] = -idvdd
    vectors["v(ready)"] = np.where((t > ready_rise) & (t < pd_rise), 1.32, 0.0)
    vectors["v(pd)"] = np.where(awake, 0.0, 1.32)
    vectors["v(vsw)"] = np.where(awake, 1.32, 0.0)
    return t, vectors


def run(tmp_path, t, vectors):
    write_raw(tmp_path / "idle.raw", t, vectors)
    return run_post("idle_post.py", tmp_path)


def test_quiescent_less_the_sourced_current(tmp_path):
    result, figures = run(tmp_path, *build())
    assert result.returncode == 0, result.stderr
    # 5.0 + 0.3 uA drawn, 4 x 1 uA delivered by the sources, spikes 0.4 nA
    assert figures["iq_ua"] == pytest.approx(1.3004, abs=2e-4)


def test_power_down_is_a_time_integral(tmp_path):
    result, figures = run(tmp_path, *build())
    assert result.returncode == 0, result.stderr
    assert figures["ipd_na"] == pytest.approx(22.4, abs=0.05)
    assert figures["ipd_dvdd_na"] == pytest.approx(2.4, abs=0.05)


def test_supplies_counted_apart(tmp_path):
    result, figures = run(tmp_path, *build(vdd_asleep=40e-9, dvdd_asleep=1e-9))
    assert result.returncode == 0, result.stderr
    assert figures["ipd_na"] == pytest.approx(41.4, abs=0.05)
    assert figures["ipd_dvdd_na"] == pytest.approx(1.4, abs=0.05)


def test_late_ready_refused(tmp_path):
    result, _ = run(tmp_path, *build(ready_rise=5.4e-6))
    assert result.returncode != 0
    assert "ready" in result.stderr


def test_late_sleep_refused(tmp_path):
    result, _ = run(tmp_path, *build(pd_rise=14.0e-6))
    assert result.returncode != 0
    assert "pd does not rise" in result.stderr


def test_dead_output_refused(tmp_path):
    result, _ = run(tmp_path, *build(source=1e-9))
    assert result.returncode != 0


def test_missing_supply_refused(tmp_path):
    t, vectors = build()
    del vectors["i(vdvdd)"]
    result, _ = run(tmp_path, t, vectors)
    assert result.returncode != 0
