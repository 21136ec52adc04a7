# ---------------------------------------------------------------------------
# test_supply_post.py   Supply post script on synthetic plateaus
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from synthetic import run_post, write_raw

OUTPUTS = ["vs0", "vs1", "vs2", "vs3", "vo0", "vo1", "vo2", "vo3"]
CORNER_VDD = 1.08

# the deck's supply: the corner's level, then 60 mV plateaus of 8 us
STEPS = [(0, None), (14e-6, None), (14.2e-6, 1.08), (22e-6, 1.08), (22.2e-6, 1.14),
         (30e-6, 1.14), (30.2e-6, 1.2), (38e-6, 1.2), (38.2e-6, 1.26), (46e-6, 1.26),
         (46.2e-6, 1.32), (54e-6, 1.32)]


def supply(t, corner_vdd=CORNER_VDD):
    times = [s[0] for s in STEPS]
    levels = [corner_vdd if s[1] is None else s[1] for s in STEPS]
    return np.interp(t, times, levels)


def build(slopes, vdd=None, corner_vdd=CORNER_VDD):
    """Outputs of 1 uA at 1.2 V, each changing by its slope in percent per volt."""
    t = np.linspace(0, 54e-6, 5401)
    v = supply(t, corner_vdd) if vdd is None else vdd
    vectors = {f"i({name})": -1e-6 * (1 + slopes.get(name, 0.0) / 100 * (v - 1.2))
               for name in OUTPUTS}
    vectors["v(vdd)"] = v
    return t, vectors


def run(tmp_path, t, vectors, **environment):
    write_raw(tmp_path / "supply.raw", t, vectors)
    environment.setdefault("SIGNOFF_VDD", CORNER_VDD)
    return run_post("supply_post.py", tmp_path, **environment)


def expected_pct(slope, corner_vdd=CORNER_VDD):
    # 0.24 V of range over the current at the corner's supply
    return slope * 0.24 / (1 + slope / 100 * (corner_vdd - 1.2))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("worst", ["vs0", "vo3"])
def test_worst_output_in_either_place(tmp_path, worst):
    slopes = {name: 1.0 for name in OUTPUTS}
    slopes[worst] = 4.0
    result, figures = run(tmp_path, *build(slopes))
    assert result.returncode == 0, result.stderr
    assert figures["change_pct"] == pytest.approx(expected_pct(4.0), rel=1e-3)


def test_falling_output_counts_as_change(tmp_path):
    result, figures = run(tmp_path, *build({"vs2": -3.0}))
    assert result.returncode == 0, result.stderr
    assert figures["change_pct"] == pytest.approx(abs(expected_pct(-3.0)), rel=1e-3)


def test_plateau_levels_printed(tmp_path):
    result, figures = run(tmp_path, *build({}))
    assert result.returncode == 0, result.stderr
    assert figures["vdd_14us_v"] == pytest.approx(CORNER_VDD, abs=1e-4)
    assert figures["vdd_54us_v"] == pytest.approx(1.32, abs=1e-4)


def test_corner_plateau_at_high_supply(tmp_path):
    result, figures = run(tmp_path, *build({"vo1": 2.0}, corner_vdd=1.32), SIGNOFF_VDD=1.32)
    assert result.returncode == 0, result.stderr
    assert figures["change_pct"] == pytest.approx(expected_pct(2.0, 1.32), rel=1e-3)


# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

def test_flat_supply_refused(tmp_path):
    t = np.linspace(0, 54e-6, 5401)
    t, vectors = build({"vs0": 2.0}, vdd=np.full_like(t, CORNER_VDD))
    result, figures = run(tmp_path, t, vectors)
    assert result.returncode != 0
    assert "change_pct" not in figures


def test_wrong_corner_plateau_refused(tmp_path):
    result, _ = run(tmp_path, *build({}), SIGNOFF_VDD=1.2)
    assert result.returncode != 0


def test_missing_supply_vector_refused(tmp_path):
    t, vectors = build({})
    del vectors["v(vdd)"]
    result, _ = run(tmp_path, t, vectors)
    assert result.returncode != 0


def test_missing_corner_supply_refused(tmp_path):
    t, vectors = build({})
    write_raw(tmp_path / "supply.raw", t, vectors)
    result, _ = run_post("supply_post.py", tmp_path, SIGNOFF_VDD=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD is not set" in result.stderr


def test_dead_output_refused(tmp_path):
    t, vectors = build({})
    vectors["i(vo0)"] = np.zeros_like(t)
    result, _ = run(tmp_path, t, vectors)
    assert result.returncode != 0


def test_truncated_file_refused(tmp_path):
    t, vectors = build({})
    write_raw(tmp_path / "supply.raw", t, vectors)
    text = (tmp_path / "supply.raw").read_text()
    (tmp_path / "supply.raw").write_text(text[: len(text) // 2])
    result, _ = run_post("supply_post.py", tmp_path, SIGNOFF_VDD=CORNER_VDD)
    assert result.returncode != 0
