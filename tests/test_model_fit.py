# ---------------------------------------------------------------------------
# test_model_fit.py   Fits and comparisons of the model bench
# ---------------------------------------------------------------------------

import math
import os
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

def test_supply_wave_plateaus():
    wave = model_bench.supply_wave().replace("{vdd}", "1.3")
    pairs = re.fullmatch(r"pwl\((.*)\)", wave).group(1).split()
    times, values = np.array(pairs[0::2], float), np.array(pairs[1::2], float)
    assert np.all(np.diff(times) > 0)

    ends = model_bench.plateau_ends()
    assert ends[-1] == pytest.approx(times[-1])
    for end, level in zip(ends, model_bench.LEVELS):
        inside = np.linspace(end - model_bench.WINDOW, end, 11)
        assert np.interp(inside, times, values) == pytest.approx(level, abs=1e-12)
    assert np.interp(model_bench.CORNER_END, times, values) == pytest.approx(1.3)


def test_truncated_raw_refused():
    with pytest.raises(RawFileError):
        model_bench.read_sweep(CASES / "truncated_raw.txt")


def test_raw_without_supply_refused():
    with pytest.raises(RawFileError):
        model_bench.read_sweep(CASES / "no_supply_raw.txt")


def test_missing_raw_refused(tmp_path):
    with pytest.raises(RawFileError):
        model_bench.read_sweep(tmp_path / "absent.raw")


def test_library_missing_refused(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.model_library(REPO / model_bench.MODEL_SOURCE,
                                  tmp_path / "ib_model.osdi")


def test_library_stale_refused(tmp_path):
    source  = tmp_path / "ib_model.va"
    library = tmp_path / "ib_model.osdi"
    library.write_text("")
    source.write_text("")
    os.utime(library, (1e9, 1e9))
    with pytest.raises(model_bench.BenchError):
        model_bench.model_library(source, library)


# ---------------------------------------------------------------------------
# Model round trip through OpenVAF and ngspice
# ---------------------------------------------------------------------------

KNOWN = model_bench.Parameters(i0=1.3e-6, s=0.05, tau=0.7e-6, step=-0.01)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        pytest.fail("openvaf is not on PATH")
    library = tmp_path_factory.mktemp("osdi") / "ib_model.osdi"
    subprocess.run([openvaf, str(REPO / model_bench.MODEL_SOURCE), "-o", str(library)],
                   check=True, capture_output=True)
    return library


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
