# ---------------------------------------------------------------------------
# test_measures.py   Known answers of the edge picker, band, trap step, ratio
# ---------------------------------------------------------------------------

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO / "scripts"))

import baseline                                  # noqa: E402
import trapstates                                # noqa: E402
from ibmeasure.bench import BandError, check_band, crossings   # noqa: E402


# ---------------------------------------------------------------------------
# Edge picker
# ---------------------------------------------------------------------------

def square(t, edges, high=1.2):
    """A trace that rises at the first edge, falls at the second, and so on."""
    level = np.zeros_like(t)
    for k, edge in enumerate(edges):
        level = np.where(t >= edge, high if k % 2 == 0 else 0.0, level)
    return level


def test_crossings_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    y = np.array([0.0, 0.0, 1.0, 1.0, 0.25, 0.0])
    assert crossings(t, y, 0.5, True) == pytest.approx([1.5])
    assert crossings(t, y, 0.5, False) == pytest.approx([3 + 2 / 3])
    # a level that halves moves the rising edge by a quarter step
    assert crossings(t, y, 0.25, True) == pytest.approx([1.25])


def test_crossings_direction_and_count():
    t = np.linspace(0, 10, 1001)
    y = square(t, [1.0, 3.0, 5.0, 9.0])
    rises = crossings(t, y, 0.6, True)
    falls = crossings(t, y, 0.6, False)
    assert len(rises) == 2 and len(falls) == 2
    assert rises == pytest.approx([1.0 - 0.005, 5.0 - 0.005], abs=1e-9)
    assert falls == pytest.approx([3.0 - 0.005, 9.0 - 0.005], abs=1e-9)


def test_crossings_none_on_flat_trace():
    t = np.linspace(0, 1, 11)
    assert crossings(t, np.full_like(t, 0.3), 0.5, True) == []
    assert crossings(t, np.full_like(t, 0.7), 0.5, False) == []


def test_crossings_falling_first():
    t = np.linspace(0, 4, 5)
    y = np.array([1.0, 0.0, 0.0, 1.0, 1.0])
    assert crossings(t, y, 0.5, False) == pytest.approx([0.5])
    assert crossings(t, y, 0.5, True) == pytest.approx([2.5])


# ---------------------------------------------------------------------------
# Band
# ---------------------------------------------------------------------------

def test_band_holds_inside():
    check_band({"vs0": 0.525e-6, "vo0": 1.9e-6, "vo1": 1.0e-6}, "test")


@pytest.mark.parametrize("value", [0.5e-6, 0.2625e-6, 1.95e-6, 3.8e-6, -1e-6, 0.0, float("nan")])
def test_band_refuses_outside(value):
    for order in (["vs0", "bad"], ["bad", "vs0"]):
        values = {name: (value if name == "bad" else 1e-6) for name in order}
        with pytest.raises(BandError, match="bad"):
            check_band(values, "test")


def test_band_refuses_no_outputs():
    with pytest.raises(BandError, match="no outputs"):
        check_band({}, "test")


# ---------------------------------------------------------------------------
# Trap step
# ---------------------------------------------------------------------------

OUTPUTS = ["isnk0", "isrc0"]


def enumeration(steps, null_spread=1e-6):
    """32 states of 1 uA outputs, state k moved by steps.get(k), in fractions."""
    states = list(itertools.product((0, 1), repeat=5))
    currents = []
    for k in range(len(states)):
        shift = steps.get(k, {})
        currents.append({pin: 1e-6 * (1 + shift.get(pin, 0.0)) for pin in OUTPUTS})
    null = [{pin: 1e-6 * (1 + null_spread * (k % 3)) for pin in OUTPUTS}
            for k in range(len(states))]
    fixture = trapstates.Fixture("test", "ib_core", [], [], {p: p for p in OUTPUTS},
                                 (0.525e-6, 1.9e-6))
    return trapstates.Enumeration(fixture, None, [None] * 5,
                                  ["mn1", "mn2", "mp1", "mp2", "mp3"], [0.0] * 5,
                                  states, currents, null)


@pytest.mark.parametrize("worst", [1, 31])
def test_trap_step_worst_first_or_last(worst):
    # a 0.04 % step in the worst state and 0.01 % in another, either way round
    other = 31 if worst == 1 else 1
    steps = {worst: {"isrc0": -4e-4}, other: {"isnk0": 1e-4}}
    values = trapstates.figures(enumeration(steps))
    assert values["step_pct"] == pytest.approx(0.04, rel=1e-6)
    assert values["step_isnk0_pct"] == pytest.approx(0.01, rel=1e-6)


def test_trap_step_single_device_states():
    # state 16 is the first device alone (10000), state 1 the last (00001)
    steps = {16: {"isnk0": 2e-4}, 1: {"isnk0": -3e-4}}
    values = trapstates.figures(enumeration(steps))
    assert values["step_mn1_pct"] == pytest.approx(0.02, rel=1e-6)
    assert values["step_mp3_pct"] == pytest.approx(0.03, rel=1e-6)
    assert values["step_mn2_pct"] == 0.0


def test_trap_step_is_relative_to_empty_state():
    # every trapped state 1 % above an empty state that is itself 1.5 uA
    base = enumeration({k: {"isnk0": 0.01, "isrc0": 0.01} for k in range(1, 32)})
    for pin in OUTPUTS:
        base.currents[0][pin] = 1.5e-6
        for state in base.currents[1:]:
            state[pin] = 1.515e-6
    assert trapstates.figures(base)["step_pct"] == pytest.approx(1.0, rel=1e-6)


def test_trap_step_refuses_dead_core():
    dead = enumeration({})
    dead.currents[0] = {pin: 1e-12 for pin in OUTPUTS}
    with pytest.raises(trapstates.BenchError, match="outside"):
        trapstates.figures(dead)


def test_trap_step_refuses_missing_output():
    broken = enumeration({5: {"isnk0": 1e-4}})
    del broken.currents[5]["isrc0"]
    with pytest.raises(KeyError):
        trapstates.figures(broken)


# ---------------------------------------------------------------------------
# Baseline ratio
# ---------------------------------------------------------------------------

def run_baseline(monkeypatch, capsys, base_step, design_step):
    """baseline.bench with the two enumerations replaced by known steps."""
    runs = iter([("baseline", base_step), ("design", design_step)])

    def fake_enumerate(corner, fixture, netlist_text=None):
        return next(runs)

    def fake_figures(result):
        return {"step_pct": result[1], "floor_pct": 1e-5}

    monkeypatch.setattr(trapstates, "corner_from_environment", lambda: None)
    monkeypatch.setattr(trapstates, "enumerate_traps", fake_enumerate)
    monkeypatch.setattr(trapstates, "design_fixture", lambda corner: None)
    monkeypatch.setattr(trapstates, "describe", lambda result: [])
    monkeypatch.setattr(trapstates, "figures", fake_figures)
    monkeypatch.setattr(baseline, "baseline_fixture", lambda corner: None)
    monkeypatch.setattr(baseline, "baseline_netlist", lambda corner: "")
    baseline.bench()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        printed[name] = float(value)
    return printed


def test_baseline_ratio_orientation(monkeypatch, capsys):
    # a baseline 1.5 % step over this design's 0.003 % is 500, not 1/500
    printed = run_baseline(monkeypatch, capsys, 1.5, 0.003)
    assert printed["ratio"] == pytest.approx(500, rel=1e-5)
    assert printed["step_pct"] == pytest.approx(1.5)
    assert printed["design_step_pct"] == pytest.approx(0.003)


def test_baseline_ratio_other_way(monkeypatch, capsys):
    printed = run_baseline(monkeypatch, capsys, 0.003, 1.5)
    assert printed["ratio"] == pytest.approx(0.002, rel=1e-5)


def test_baseline_ratio_refuses_zero_design_step(monkeypatch, capsys):
    with pytest.raises(trapstates.BenchError):
        run_baseline(monkeypatch, capsys, 1.5, 0.0)
