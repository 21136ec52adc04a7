# ---------------------------------------------------------------------------
# test_model_fit.py   Fits and comparisons of the model bench
# ---------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO  = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "model"
sys.path.insert(0, str(REPO / "scripts"))

import model_bench                               # noqa: E402
import trapstates                                # noqa: E402
from ibmeasure.rawfile import RawFileError       # noqa: E402

HEADER = """\
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param dvdd=1.2
"""

# Known answer of supply_levels.csv
I0    = 1e-6
SLOPE = 0.02
WORST = 0.1 / 0.999

TIME = np.linspace(0, 14e-6, 14001)


def supply_levels():
    table = np.loadtxt(CASES / "supply_levels.csv")
    names = model_bench.PROBES
    return table[:, 0], {name: table[:, k + 1] * 1e-6 for k, name in enumerate(names)}


def wake_trace(tau, final=I0):
    return np.where(TIME < model_bench.WAKE, 0.0,
                    final * (1 - np.exp(-(TIME - model_bench.WAKE) / tau)))


def sweep(currents):
    return model_bench.Sweep(TIME, currents, np.full_like(TIME, 1.2))


# ---------------------------------------------------------------------------
# Supply fit
# ---------------------------------------------------------------------------

def test_fit_known_line():
    volts, levels = supply_levels()
    i0, s = model_bench.fit_supply(volts, levels)
    assert i0 == pytest.approx(I0, rel=1e-6)
    assert s == pytest.approx(SLOPE, rel=1e-5)


def test_fit_row_order():
    volts, levels = supply_levels()
    order = np.arange(len(volts))[::-1]
    i0, s = model_bench.fit_supply(volts[order],
                                   {name: y[order] for name, y in levels.items()})
    assert (i0, s) == pytest.approx(model_bench.fit_supply(volts, levels), rel=1e-9)


def test_fit_falling_line():
    volts, levels = supply_levels()
    i0, s = model_bench.fit_supply(volts[::-1], levels)
    assert i0 == pytest.approx(I0, rel=1e-6)
    assert s == pytest.approx(-SLOPE, rel=1e-5)


def test_fit_away_from_nominal():
    """I0 is the value at 1.2 V even when no plateau sits there."""
    volts, levels = supply_levels()
    keep = volts != 1.2
    i0, s = model_bench.fit_supply(volts[keep],
                                   {name: y[keep] for name, y in levels.items()})
    assert i0 == pytest.approx(I0, rel=1e-6)
    assert s == pytest.approx(SLOPE, rel=1e-5)


def test_fit_one_supply_refused():
    volts, levels = supply_levels()
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_supply(volts[:1], {name: y[:1] for name, y in levels.items()})


def test_fit_short_output_refused():
    volts, levels = supply_levels()
    levels["vo3"] = levels["vo3"][:-1]
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_supply(volts, levels)


# ---------------------------------------------------------------------------
# Worst error
# ---------------------------------------------------------------------------

def model_levels(volts):
    return {name: I0 * (1 + SLOPE * (volts - 1.2)) for name in model_bench.PROBES}


def test_worst_error_known():
    volts, levels = supply_levels()
    error, name, _ = model_bench.worst_error(model_levels(volts), levels)
    assert error == pytest.approx(WORST, rel=1e-5)
    assert name.startswith("vo")


@pytest.mark.parametrize("index", [0, 4])
def test_worst_error_place(index):
    volts, levels = supply_levels()
    model = model_levels(volts)
    levels["vs2"] = levels["vs2"].copy()
    levels["vs2"][index] *= 1.01
    error, name, found = model_bench.worst_error(model, levels)
    assert (name, found) == ("vs2", index)
    assert error > 0.9


def test_worst_error_output_order():
    volts, levels = supply_levels()
    model    = model_levels(volts)
    backward = dict(reversed(list(levels.items())))
    assert (model_bench.worst_error(model, levels)[0]
            == model_bench.worst_error(model, backward)[0])


def test_worst_error_missing_output_refused():
    volts, levels = supply_levels()
    model = model_levels(volts)
    del model["vs0"]
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_error(model, levels)


# ---------------------------------------------------------------------------
# Wake time constant
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.4e-6, 0.9e-6])
def test_tau_from_exponential(tau):
    settle, _ = model_bench.worst_settle(sweep({"vs0": wake_trace(tau)}))
    assert model_bench.tau_from_settle(settle) == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("order", [("vs0", "vo0"), ("vo0", "vs0")])
def test_slowest_output(order):
    traces = {order[0]: wake_trace(0.5e-6), order[1]: wake_trace(0.8e-6)}
    settle, name = model_bench.worst_settle(sweep(traces))
    assert name == order[1]
    assert settle == pytest.approx(0.8e-6 * math.log(100), rel=0.01)


def test_dead_output_refused():
    traces = {"vs0": wake_trace(0.5e-6), "vs1": wake_trace(0.5e-6, final=0.1e-6)}
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_settle(sweep(traces))


# ---------------------------------------------------------------------------
# Trap step
# ---------------------------------------------------------------------------

class Enumeration:
    def __init__(self, currents):
        self.currents = currents


@pytest.mark.parametrize("flip", [False, True])
def test_signed_step(flip):
    states = [{"vs0": 1.0, "vo0": 2.0},
              {"vs0": 1.0002, "vo0": 2.0},
              {"vs0": 1.0, "vo0": 1.9990}]
    if flip:
        states = [states[0]] + states[:0:-1]
    assert model_bench.signed_step(Enumeration(states)) == pytest.approx(-5e-4)


# ---------------------------------------------------------------------------
# Stimulus and inputs
# ---------------------------------------------------------------------------

def wave_points(wave):
    pairs = re.fullmatch(r"pwl\((.*)\)", wave).group(1).split()
    return np.array(pairs[0::2], float), np.array(pairs[1::2], float)


def test_supply_wave_plateaus():
    times, values = wave_points(model_bench.supply_wave())
    assert np.all(np.diff(times) > 0)

    ends = model_bench.plateau_ends()
    assert ends[-1] == pytest.approx(times[-1])
    for end, level in zip(ends, model_bench.LEVELS):
        inside = np.linspace(end - model_bench.WINDOW, end, 11)
        assert np.interp(inside, times, values) == pytest.approx(level, abs=1e-12)
    held = np.linspace(0, model_bench.RUN_END, 11)
    assert np.interp(held, times, values) == pytest.approx(model_bench.WAKE_LEVEL)


@pytest.mark.parametrize("level", model_bench.FIT_LEVELS)
def test_fit_wave_held(level):
    times, values = wave_points(model_bench.supply_wave(level, ()))
    assert times[-1] == pytest.approx(model_bench.RUN_END)
    assert values == pytest.approx(level, abs=1e-12)


def test_wake_wave_from_own_supply():
    times, values = wave_points(model_bench.wake_wave(1.32))
    assert values[0] == pytest.approx(1.32)
    assert values[-1] == 0
    assert np.interp(model_bench.WAKE, times, values) == pytest.approx(0.66)


def test_wake_point_before_plateaus():
    assert model_bench.WAKE + model_bench.WAKE_POINT < model_bench.RUN_END - 1e-6


def test_truncated_raw_refused():
    with pytest.raises(RawFileError):
        model_bench.read_sweep(CASES / "truncated_raw.txt")


def test_raw_without_supply_refused():
    with pytest.raises(RawFileError):
        model_bench.read_sweep(CASES / "no_supply_raw.txt")


def test_missing_raw_refused(tmp_path):
    with pytest.raises(RawFileError):
        model_bench.read_sweep(tmp_path / "absent.raw")


def test_instant_outside_run_refused():
    result = sweep({"vs0": wake_trace(0.5e-6)})
    with pytest.raises(model_bench.BenchError):
        model_bench.instant_levels(result, 20e-6)


# ---------------------------------------------------------------------------
# Fit and comparison points
# ---------------------------------------------------------------------------

def test_bench_points_disjoint():
    compared = (model_bench.WAKE_LEVEL,) + model_bench.LEVELS
    assert model_bench.comparison_supplies(model_bench.FIT_LEVELS,
                                           compared) == compared


def test_bench_points_inside_fit():
    low, high = min(model_bench.FIT_LEVELS), max(model_bench.FIT_LEVELS)
    for level in (model_bench.WAKE_LEVEL,) + model_bench.LEVELS:
        assert low < level < high


@pytest.mark.parametrize("compared", [(1.14, 1.08), (1.2, 1.3205), (1.0795,)])
def test_overlap_refused(compared):
    with pytest.raises(model_bench.BenchError):
        model_bench.comparison_supplies((1.08, 1.32), compared)


@pytest.mark.parametrize("fitted, compared", [((), (1.2,)), ((1.08, 1.32), ())])
def test_empty_points_refused(fitted, compared):
    with pytest.raises(model_bench.BenchError):
        model_bench.comparison_supplies(fitted, compared)


# ---------------------------------------------------------------------------
# Comparison against synthetic transistors
# ---------------------------------------------------------------------------

# The circuit's own slope, 0.002 to 0.0065 /V at tt_27, ss_m20 and ff_85,
# moves the model by under 0.1 % at 1.14 to 1.26 V when its sign flips; a
# steep synthetic slope makes the flip show.
STEEP = 0.3


def synthetic(slope, tau=0.8e-6):
    """Comparison run of a linear supply law with a first-order wake."""
    times, values = wave_points(model_bench.supply_wave())
    time   = np.arange(0, times[-1] + 5e-9, 10e-9)
    supply = np.interp(time, times, values)
    rise   = np.where(time < model_bench.WAKE, 0.0,
                      1 - np.exp(-(time - model_bench.WAKE) / tau))
    level  = I0 * (1 + slope * (supply - model_bench.VNOM)) * rise
    return model_bench.Sweep(time, {name: level for name in model_bench.PROBES},
                             supply)


def test_compare_same_law():
    errors, _, _ = model_bench.compare(synthetic(STEEP), synthetic(STEEP))
    assert errors["err_pct"] == pytest.approx(0, abs=1e-9)


def test_wrong_supply_sign_large_error():
    errors, _, place = model_bench.compare(synthetic(-STEEP), synthetic(STEEP))
    assert errors["plateau_err_pct"] > 2
    assert errors["err_pct"] == errors["plateau_err_pct"]
    assert place == "the 1.14 V plateau"


def test_slow_wake_caught_at_wake_point():
    errors, _, place = model_bench.compare(synthetic(0, tau=1.2e-6), synthetic(0))
    assert errors["wake_err_pct"] > 2
    assert errors["plateau_err_pct"] < 1e-3
    assert place.startswith("3.5 us after the wake")


def test_fit_from_ends_predicts_inside():
    """A line fitted at the two ends alone gives the compared levels."""
    fitted   = np.array(model_bench.FIT_LEVELS)
    compared = np.array(model_bench.LEVELS)
    levels = {name: I0 * (1 + STEEP * (fitted - model_bench.VNOM))
              for name in model_bench.PROBES}
    i0, s = model_bench.fit_supply(fitted, levels)
    truth = {name: I0 * (1 + STEEP * (compared - model_bench.VNOM))
             for name in model_bench.PROBES}
    right = {name: i0 * (1 + s * (compared - model_bench.VNOM))
             for name in model_bench.PROBES}
    wrong = {name: i0 * (1 - s * (compared - model_bench.VNOM))
             for name in model_bench.PROBES}
    assert model_bench.worst_error(right, truth)[0] < 1e-6
    assert model_bench.worst_error(wrong, truth)[0] > 2


# ---------------------------------------------------------------------------
# Model library
# ---------------------------------------------------------------------------

def test_compile_missing_source_refused(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.compile_model(tmp_path, tmp_path / "absent.va")


def test_compile_broken_source_refused(tmp_path):
    source  = tmp_path / "broken.va"
    library = tmp_path / model_bench.MODEL_OSDI
    source.write_text("module broken(a); inout a; analog begin I(a) <+ ; end\n")
    library.write_text("an earlier library")
    with pytest.raises(model_bench.BenchError):
        model_bench.compile_model(tmp_path, source)
    assert not library.exists()


# ---------------------------------------------------------------------------
# Model round trip through OpenVAF and ngspice
# ---------------------------------------------------------------------------

KNOWN = model_bench.Parameters(i0=1.3e-6, s=0.05, tau=0.7e-6, step=-0.01)


def compile_into(folder, source=None):
    if shutil.which(model_bench.OPENVAF) is None:
        pytest.fail(f"{model_bench.OPENVAF} is not on PATH")
    return model_bench.compile_model(folder, source or REPO / model_bench.MODEL_SOURCE)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return compile_into(tmp_path_factory.mktemp("osdi"))


def make_corner(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(HEADER)
    return trapstates.Corner(header, header, tmp_path, 1.2, "tt_27")


def test_model_levels(compiled, tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    result = model_bench.run_model(make_corner(tmp_path), KNOWN, compiled)
    volts, levels = model_bench.plateau_levels(result, model_bench.plateau_ends())
    assert volts == pytest.approx(model_bench.LEVELS, abs=1e-9)

    expected = KNOWN.i0 * (1 + KNOWN.s * (volts - model_bench.VNOM))
    for name, y in levels.items():
        assert y == pytest.approx(expected, rel=1e-5), name
    assert model_bench.fit_supply(volts, levels) == pytest.approx((KNOWN.i0, KNOWN.s),
                                                                  rel=1e-4)


def test_model_wake(compiled, tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    result = model_bench.run_model(make_corner(tmp_path), KNOWN, compiled)
    settle, _ = model_bench.worst_settle(result)
    assert model_bench.tau_from_settle(settle) == pytest.approx(KNOWN.tau, rel=0.02)


def test_model_asleep(compiled, tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    result = model_bench.run_model(make_corner(tmp_path), KNOWN, compiled)
    before = result.time < model_bench.PD_FALL
    for name, y in result.currents.items():
        assert np.max(np.abs(y[before])) < 1e-3 * KNOWN.i0, name


def test_model_trap(compiled, tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    ratios = model_bench.model_trap_ratio(make_corner(tmp_path), KNOWN, compiled)
    assert sorted(ratios) == sorted(model_bench.PROBES)
    for name, ratio in ratios.items():
        assert ratio == pytest.approx(1 + KNOWN.step, abs=1e-9), name


def test_model_without_library_refused(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(make_corner(tmp_path), KNOWN, tmp_path / "absent.osdi")


# ---------------------------------------------------------------------------
# Faulted models against the synthetic law
# ---------------------------------------------------------------------------

STEEP_MODEL = model_bench.Parameters(i0=I0, s=STEEP, tau=0.8e-6, step=0.0)


def model_errors(library, tmp_path):
    result = model_bench.run_model(make_corner(tmp_path), STEEP_MODEL, library)
    return model_bench.compare(result, synthetic(STEEP, STEEP_MODEL.tau))[0]


def patched_source(tmp_path, edit):
    source = tmp_path / "model" / "ib_model.va"
    source.parent.mkdir()
    shutil.copy(REPO / model_bench.MODEL_SOURCE, source)
    edit(tmp_path)
    return source


def test_true_model_meets_law(compiled, tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    assert model_errors(compiled, tmp_path)["err_pct"] < 0.5


def test_flipped_slope_model_large_error(tmp_path, monkeypatch):
    def flip(root):
        source = root / "model" / "ib_model.va"
        text   = source.read_text()
        assert text.count("s * (supply - vnom)") == 1
        source.write_text(text.replace("s * (supply - vnom)", "s * (vnom - supply)"))

    library = compile_into(tmp_path, patched_source(tmp_path, flip))
    monkeypatch.chdir(REPO)
    assert model_errors(library, tmp_path)["plateau_err_pct"] > 2


def test_planted_supply_fault_large_error(tmp_path, monkeypatch):
    def plant(root):
        patch = REPO / "tests" / "faults" / "model_supply_sign.patch"
        if shutil.which("patch") is None:
            pytest.fail("patch is not on PATH")
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=root, check=True,
                       capture_output=True)

    library = compile_into(tmp_path, patched_source(tmp_path, plant))
    monkeypatch.chdir(REPO)
    assert model_errors(library, tmp_path)["err_pct"] > 2
