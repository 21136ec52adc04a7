# ---------------------------------------------------------------------------
# test_wake_post.py   Wake post script on synthetic waveforms
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from synthetic import run_post, write_raw

# ---------------------------------------------------------------------------
# Synthetic bench
# ---------------------------------------------------------------------------

DVDD   = 1.2
EDGE   = 2e-9
STEP   = 10e-9
END    = 38.3e-6
ABORT  = (25.0e-6, 26.0e-6)
LEVELS = {"pg": 0.62, "ngate": 0.35, "psrc": 0.71}

# each output's final current and time constant; vo2 is the slowest
FINALS = {"vs0": 1.00e-6, "vs1": 0.99e-6, "vs2": 1.01e-6, "vs3": 1.00e-6,
          "vo0": 0.98e-6, "vo1": 1.02e-6, "vo2": 0.97e-6, "vo3": 1.00e-6}
TAUS   = {name: 0.3e-6 for name in FINALS}
TAUS["vo2"] = 0.5e-6
OFF_TAU = 0.1e-6
OFF_DELAY = 50e-9


def cycle(wake, sleep, fc_end, ready, errors, slow=1.0):
    return {"wake": wake, "sleep": sleep, "fc_end": fc_end, "ready": ready,
            "errors": errors, "slow": slow}


def standard_cycles():
    return [
        cycle(1.0e-6, 7.5e-6, 0.62e-6, 4.0e-6, {"pg": 2e-3, "ngate": 3e-3, "psrc": -1e-3}),
        cycle(13.0e-6, 19.5e-6, 0.55e-6, 4.1e-6, {"pg": -1e-3, "ngate": 1e-3, "psrc": 4e-3}),
        cycle(26.3e-6, 32.8e-6, 0.68e-6, 4.2e-6, {"pg": 1e-3, "ngate": -5e-3, "psrc": 2e-3}),
    ]


def pulse_points(pulses, high):
    """Breakpoints of pulses with EDGE ramps; the half crossing is at start + EDGE/2."""
    times, values = [0.0], [0.0]
    for rise, fall in pulses:
        times += [rise, rise + EDGE, fall, fall + EDGE]
        values += [0.0, high, high, 0.0]
    return times, values


def build(cycles, aborted=True):
    pulses = [(c["wake"], c["sleep"], c["slow"]) for c in cycles]
    if aborted:
        pulses.append(ABORT + (1.0,))
    pulses.sort()
    wake_t, wake_v = pulse_points([p[:2] for p in pulses], DVDD)
    fc_t, fc_v = pulse_points([(w + 0.1e-6, w + c) for w, c in
                               [(c["wake"], c["fc_end"]) for c in cycles]], DVDD)
    ready_t, ready_v = pulse_points([(c["wake"] + c["ready"], c["sleep"]) for c in cycles], DVDD)

    marks = wake_t + fc_t + ready_t + [c["wake"] + c["fc_end"] + 0.2e-6 for c in cycles]
    t = np.unique(np.concatenate((np.arange(0.0, END, STEP), marks, [END])))
    t = t[t <= END]

    vectors = {}
    for name, final in FINALS.items():
        y = np.zeros_like(t)
        for start, stop, slow in pulses:
            # the outputs answer the wake pin 50 ns late in both directions
            stop += OFF_DELAY
            tau = TAUS[name] * slow
            awake = (t >= start) & (t <= stop)
            y[awake] = final * (1 - np.exp(-(t[awake] - start) / tau))
            top = final * (1 - math.exp(-(stop - start) / tau))
            after = t > stop
            y[after] = np.where(t[after] - stop < 5e-6,
                                top * np.exp(-(t[after] - stop) / OFF_TAU), y[after])
        vectors[f"i({name})"] = -y

    vectors["v(wakep)"] = np.interp(t, wake_t, wake_v)
    vectors["v(fc)"] = np.interp(t, fc_t, fc_v)
    vectors["v(ready)"] = np.interp(t, ready_t, ready_v)
    for line, level in LEVELS.items():
        y = np.full_like(t, level)
        for c in cycles:
            release = c["wake"] + c["fc_end"] + EDGE / 2
            held = (t >= c["wake"]) & (t <= release + 0.5e-6)
            y[held] = level + c["errors"][line]
        vectors[f"v({'xdut' if line == 'pg' else 'xdut.xopen'}.{line})"] = y
    return t, vectors


def expected_settle(name, cycle_):
    """Time after wake at which the rise last leaves 1 % of its value at sleep."""
    tau = TAUS[name] * cycle_["slow"]
    top = 1 - math.exp(-(cycle_["sleep"] + EDGE / 2 - cycle_["wake"]) / tau)
    return -tau * math.log(1 - 0.99 * top) - EDGE / 2


def run(tmp_path, cycles, **kwargs):
    t, vectors = build(cycles, **kwargs)
    write_raw(tmp_path / "wake.raw", t, vectors)
    return run_post("wake_post.py", tmp_path, SIGNOFF_DVDD=DVDD)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_figures(tmp_path):
    cycles = standard_cycles()
    result, figures = run(tmp_path, cycles)
    assert result.returncode == 0, result.stderr

    settle = max(expected_settle(name, cycles[0]) for name in FINALS)
    assert figures["settle_us"] == pytest.approx(1e6 * settle, abs=0.01)
    assert figures["cycles_ok"] == 3
    assert figures["iout_min_ua"] == pytest.approx(0.97, abs=0.002)
    assert figures["iout_max_ua"] == pytest.approx(1.02, abs=0.002)
    assert figures["iout_ua"] == pytest.approx(1e6 * np.mean(list(FINALS.values())), abs=0.002)
    for number, c in enumerate(cycles, 1):
        assert figures[f"fc_end_us_{number}"] == pytest.approx(1e6 * c["fc_end"], abs=1e-3)
        assert figures[f"ready_us_{number}"] == pytest.approx(1e6 * (c["ready"] + EDGE / 2), abs=1e-3)
        for line, error in c["errors"].items():
            assert figures[f"{line}_after_fc_mv_{number}"] == pytest.approx(1e3 * error, abs=0.01)
    assert figures["fc_end_us_max"] == pytest.approx(0.68, abs=1e-3)
    assert figures["fc_end_us_min"] == pytest.approx(0.55, abs=1e-3)


def test_worst_line_error_keeps_its_sign(tmp_path):
    result, figures = run(tmp_path, standard_cycles())
    assert result.returncode == 0, result.stderr
    assert figures["ngate_after_fc_mv"] == pytest.approx(-5.0, abs=0.01)
    assert figures["psrc_after_fc_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["pg_after_fc_mv"] == pytest.approx(2.0, abs=0.01)


def test_worst_in_both_orders(tmp_path):
    # the cycles' errors, fast-charge ends and a slower wake in both orders
    forward = standard_cycles()
    forward[0]["slow"] = 1.5
    reverse = standard_cycles()
    for c, d in zip(reverse, reversed(forward)):
        c["fc_end"], c["errors"], c["slow"] = d["fc_end"], d["errors"], d["slow"]
    settle = 1e6 * expected_settle("vo2", forward[0])
    for cycles in (forward, reverse):
        (tmp_path / "run").mkdir(exist_ok=True)
        result, figures = run(tmp_path / "run", cycles)
        assert result.returncode == 0, result.stderr
        assert figures["settle_us"] == pytest.approx(settle, abs=0.01)
        assert figures["ngate_after_fc_mv"] == pytest.approx(-5.0, abs=0.01)
        assert figures["fc_end_us_max"] == pytest.approx(0.68, abs=1e-3)
        assert figures["fc_end_us_min"] == pytest.approx(0.55, abs=1e-3)


def test_ready_before_settle_fails_its_cycle(tmp_path):
    cycles = standard_cycles()
    cycles[1]["ready"] = 1.0e-6
    result, figures = run(tmp_path, cycles)
    assert result.returncode == 0, result.stderr
    assert figures["cycles_ok"] == 2


def test_ready_after_limit_fails_its_cycle(tmp_path):
    cycles = standard_cycles()
    cycles[2]["ready"] = 5.2e-6
    result, figures = run(tmp_path, cycles)
    assert result.returncode == 0, result.stderr
    assert figures["cycles_ok"] == 2


def test_aborted_wake_is_not_a_cycle(tmp_path):
    result, figures = run(tmp_path, standard_cycles(), aborted=True)
    assert result.returncode == 0, result.stderr
    assert "settle_us_4" not in figures


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_two_cycles_refused(tmp_path):
    result, _ = run(tmp_path, standard_cycles()[:2])
    assert result.returncode != 0
    assert "expected 3 full wake cycles" in result.stderr


def test_dead_output_refused(tmp_path):
    t, vectors = build(standard_cycles())
    vectors["i(vo1)"] = np.zeros_like(t)
    write_raw(tmp_path / "wake.raw", t, vectors)
    result, _ = run_post("wake_post.py", tmp_path, SIGNOFF_DVDD=DVDD)
    assert result.returncode != 0
    assert "not in band" in result.stderr


def test_missing_vector_refused(tmp_path):
    t, vectors = build(standard_cycles())
    del vectors["v(xdut.xopen.psrc)"]
    write_raw(tmp_path / "wake.raw", t, vectors)
    result, _ = run_post("wake_post.py", tmp_path, SIGNOFF_DVDD=DVDD)
    assert result.returncode != 0
    assert "psrc" in result.stderr


def test_garbled_file_refused(tmp_path):
    t, vectors = build(standard_cycles())
    write_raw(tmp_path / "wake.raw", t, vectors)
    text = (tmp_path / "wake.raw").read_text().replace("\t1.", "\t1x", 1)
    (tmp_path / "wake.raw").write_text(text)
    result, _ = run_post("wake_post.py", tmp_path, SIGNOFF_DVDD=DVDD)
    assert result.returncode != 0


def test_missing_file_refused(tmp_path):
    result, _ = run_post("wake_post.py", tmp_path, SIGNOFF_DVDD=DVDD)
    assert result.returncode != 0
