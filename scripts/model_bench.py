# ---------------------------------------------------------------------------
# model_bench.py   Verilog-A model fitted and checked at one corner
# ---------------------------------------------------------------------------

"""Command bench: ib_model against the transistors of the whole circuit."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import trapstates                                       # noqa: E402
from ibmeasure.bench import PROBES, check_band          # noqa: E402
from ibmeasure.bench import load_outputs, window_mean   # noqa: E402
from ibmeasure.rawfile import read_raw                  # noqa: E402
from ibmeasure.settling import SettlingError            # noqa: E402
from ibmeasure.settling import settle_time              # noqa: E402


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

MODEL_SOURCE = Path("model") / "ib_model.va"
MODEL_OSDI   = Path("build") / "model" / "ib_model.osdi"
LOADS_FILE   = Path("benches") / "loads.sp"
MODEL_NAME   = "ib_model"

# Supply sweep of the supply bench: the corner's vdd, then 60 mV plateaus
CORNER_END = 14e-6
PLATEAU    = 8e-6
RAMP       = 0.2e-6
LEVELS     = (1.08, 1.14, 1.20, 1.26, 1.32)
WINDOW     = 1e-6
VNOM       = 1.2

# Wake from power-down, fc held low
PD_FALL  = 1e-6
PD_EDGE  = 2e-9
PD_DRIVE = "1k"
WAKE     = PD_FALL + PD_EDGE / 2

TRAN_STEP = 10e-9
SETTLE    = 0.01

# The trapped state of the model must repeat the fitted step this closely
STEP_MATCH = 1e-9

NAMES = dict(zip(PROBES, trapstates.SINKS + trapstates.SOURCES))

BenchError = trapstates.BenchError


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def plateau_ends():
    return [CORNER_END + (k + 1) * PLATEAU for k in range(len(LEVELS))]


def supply_wave():
    """PWL of vdd and of the load supply, as the supply bench's."""
    points = [("0", "{vdd}"), (f"{CORNER_END:g}", "{vdd}")]
    for k, level in enumerate(LEVELS):
        start = CORNER_END + k * PLATEAU
        points += [(f"{start + RAMP:g}", f"{level:g}"),
                   (f"{start + PLATEAU:g}", f"{level:g}")]
    return "pwl(" + " ".join(f"{t} {v}" for t, v in points) + ")"


def wake_wave():
    return f"pwl(0 {{dvdd}} {PD_FALL:g} {{dvdd}} {PD_FALL + PD_EDGE:g} 0)"


def stimulus_lines(pd_wave=None):
    wave = supply_wave()
    return [
        f"Vdd    vdd   0     {wave}",
        f"Vld    vld   0     {wave}",
        f"Vpdin  pds   0     {pd_wave or wake_wave()}",
        f"Rpdin  pds   pd    {PD_DRIVE}",
    ]


def transistor_lines(top_file=trapstates.TOP_FILE):
    return stimulus_lines() + [
        "Vfc    fc    0     0",
        f".include {Path(top_file).resolve()}",
        "Xdut   vdd 0 pd fc s0 s1 s2 s3 o0 o1 o2 o3  ingotbias",
    ]


def model_card(params):
    return (f".model ibmodel {MODEL_NAME} i0={params.i0:.9e} s={params.s:.9e} "
            f"vnom={VNOM:g} tau={params.tau:.9e} trap=0 step={params.step:.9e}")


def model_lines(params, pd_wave=None):
    return stimulus_lines(pd_wave) + [
        "Ndut   vdd 0 pd s0 s1 s2 s3 o0 o1 o2 o3  ibmodel",
        model_card(params),
    ]


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def write_deck(path, title, corner, includes, lines, control, osdi=None):
    body = [f"* {title}, corner {corner.name}", f".include {corner.header}"]
    body += [f".include {Path(name).resolve()}" for name in includes]
    body += lines
    body += [".control"]
    if osdi is not None:
        body.append(f"pre_osdi {Path(osdi).resolve()}")
    body += ["set num_threads=1"] + control + [".endc", ".end"]
    path.write_text("\n".join(body) + "\n")
    return path


def sweep_control(raw):
    vectors = " ".join(f"i({probe})" for probe in PROBES)
    stop    = plateau_ends()[-1]
    return [f"save {vectors} v(vdd)",
            f"tran {TRAN_STEP:g} {stop:g}",
            f"write {raw}"]


def model_library(source=MODEL_SOURCE, library=MODEL_OSDI):
    """The compiled model, refused when missing or older than its source."""
    source, library = Path(source), Path(library)
    if not source.is_file():
        raise BenchError(f"no model source {source}")
    if not library.is_file():
        raise BenchError(f"no compiled model {library}; make model-osdi builds it")
    if library.stat().st_mtime < source.stat().st_mtime:
        raise BenchError(f"{library} is older than {source}; run make model-osdi")
    return library.resolve()


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

@dataclass
class Sweep:
    time:     np.ndarray
    currents: dict
    supply:   np.ndarray


@dataclass
class Parameters:
    i0:   float
    s:    float
    tau:  float
    step: float


def read_sweep(raw):
    time, currents = load_outputs(raw)
    supply = read_raw(raw).data("v(vdd)")
    return Sweep(time, currents, supply)


def plateau_levels(sweep, ends, window=WINDOW):
    """Window means at the end of each plateau: supplies, currents by probe."""
    volts  = np.array([window_mean(sweep.time, sweep.supply, end - window, end)
                       for end in ends])
    levels = {name: np.array([window_mean(sweep.time, y, end - window, end)
                              for end in ends])
              for name, y in sweep.currents.items()}
    return volts, levels


def fit_supply(volts, levels, vnom=VNOM):
    """I0 and s of I0 (1 + s (v - vnom)), least squares over every output."""
    volts = np.asarray(volts, dtype=float)
    if len(np.unique(volts)) < 2:
        raise BenchError(f"supply fit needs two supplies, got {volts.tolist()}")
    rows    = np.concatenate([volts - vnom for _ in levels])
    values  = np.concatenate([np.asarray(y, dtype=float) for y in levels.values()])
    if values.shape != rows.shape:
        raise BenchError(f"{values.size} currents for {rows.size} supply points")
    design  = np.column_stack([np.ones_like(rows), rows])
    (offset, slope), *_ = np.linalg.lstsq(design, values, rcond=None)
    if not (math.isfinite(offset) and math.isfinite(slope)) or offset <= 0:
        raise BenchError(f"supply fit gave I0 = {offset:.6g} A, slope {slope:.6g} A/V")
    return float(offset), float(slope / offset)


def worst_error(model, transistor):
    """Largest |model - transistor| / transistor in percent, with its place."""
    if set(model) != set(transistor):
        raise BenchError(f"model outputs {sorted(model)} against "
                         f"transistor outputs {sorted(transistor)}")
    worst = None
    for name in transistor:
        reference = np.asarray(transistor[name], dtype=float)
        other     = np.asarray(model[name], dtype=float)
        if other.shape != reference.shape:
            raise BenchError(f"{name}: {other.size} model levels against "
                             f"{reference.size} transistor levels")
        if not np.all(reference > 0):
            raise BenchError(f"{name}: transistor level not positive")
        errors = np.abs(other - reference) / reference * 100
        index  = int(np.argmax(errors))
        if not math.isfinite(errors[index]):
            raise BenchError(f"{name}: error not finite")
        if worst is None or errors[index] > worst[0]:
            worst = (float(errors[index]), name, index)
    if worst is None:
        raise BenchError("no outputs to compare")
    return worst


def worst_settle(sweep, wake=WAKE, end=CORNER_END, tolerance=SETTLE):
    """Latest 1 % settling time after the wake over the outputs, and its output."""
    times = {}
    for name, y in sweep.currents.items():
        try:
            times[name] = settle_time(sweep.time, y, wake, end, tolerance)
        except SettlingError as error:
            raise BenchError(f"{NAMES.get(name, name)}: {error}") from error
    name = max(times, key=times.get)
    return times[name], name


def tau_from_settle(settle, tolerance=SETTLE):
    """First-order time constant that settles to the tolerance in `settle`."""
    if not settle > 0:
        raise BenchError(f"settling time {settle:.6g} s, not positive")
    return settle / math.log(1 / tolerance)


def signed_step(enumeration):
    """Relative change of largest size over trap states and outputs."""
    reference = enumeration.currents[0]
    changes   = [currents[pin] / reference[pin] - 1
                 for currents in enumeration.currents for pin in reference]
    return max(changes, key=abs)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_transistors(corner, top_file=trapstates.TOP_FILE):
    deck = write_deck(corner.work / "model_transistors.sp",
                      "ingotbias supply sweep for the model", corner,
                      [corner.netlist, LOADS_FILE], transistor_lines(top_file),
                      sweep_control("model_transistors.raw"))
    trapstates.run_ngspice(deck, corner.work)
    return read_sweep(corner.work / "model_transistors.raw")


def run_model(corner, params, osdi):
    deck = write_deck(corner.work / "model_behaviour.sp",
                      "ib_model supply sweep", corner, [LOADS_FILE],
                      model_lines(params), sweep_control("model_behaviour.raw"),
                      osdi)
    trapstates.run_ngspice(deck, corner.work)
    return read_sweep(corner.work / "model_behaviour.raw")


def model_trap_ratio(corner, params, osdi):
    """Output current ratio of the model's trapped and empty states, awake."""
    control = ["op", "write model_empty.raw",
               "altermod ibmodel trap=1",
               "op", "write model_trapped.raw"]
    deck = write_deck(corner.work / "model_trap.sp", "ib_model trap states",
                      corner, [LOADS_FILE], model_lines(params, pd_wave="0"),
                      control, osdi)
    trapstates.run_ngspice(deck, corner.work)

    empty   = read_raw(corner.work / "model_empty.raw")
    trapped = read_raw(corner.work / "model_trapped.raw")
    return {name: float(trapped.data(f"i({name})")[-1] / empty.data(f"i({name})")[-1])
            for name in PROBES}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def bench():
    corner = trapstates.corner_from_environment()
    osdi   = model_library()
    ends   = plateau_ends()

    # Transistors, in band first
    transistors = run_transistors(corner)
    volts, levels = plateau_levels(transistors, [CORNER_END] + ends)
    for k, end in enumerate([CORNER_END] + ends):
        check_band({name: y[k] for name, y in levels.items()},
                   f"model, plateau ending {end * 1e6:g} us")
    volts  = volts[1:]
    levels = {name: y[1:] for name, y in levels.items()}

    i0, s = fit_supply(volts, levels)

    # tau is matched on the 1 % settling time, not on the 63 % rise: the
    # start-up kick makes the wake overshoot, so the rise says nothing
    # about when the outputs can be used.
    settle, slowest = worst_settle(transistors)
    tau = tau_from_settle(settle)

    # Trap step, with the rtn bench's band and null floor checks
    enumeration = trapstates.enumerate_traps(corner, trapstates.design_fixture(corner))
    trapstates.figures(enumeration)
    params = Parameters(i0, s, tau, signed_step(enumeration))

    # Model with the fitted parameters, traps empty
    model = run_model(corner, params, osdi)
    _, model_levels = plateau_levels(model, ends)
    model_settle, _ = worst_settle(model)

    ratios = model_trap_ratio(corner, params, osdi)
    for name, ratio in ratios.items():
        if abs(ratio - 1 - params.step) > STEP_MATCH:
            raise BenchError(f"model {NAMES[name]}: trapped over empty {ratio:.12g}, "
                             f"fitted step {params.step:.6g}")

    # err_pct compares each output's mean current over the last 1 us of each
    # 1.08 V to 1.32 V plateau, as |model - transistors| / transistors
    error, name, index = worst_error(model_levels, levels)
    print(f"worst {NAMES[name]} at {volts[index]:.3g} V, slowest wake "
          f"{NAMES[slowest]} {settle * 1e6:.4g} us, model {model_settle * 1e6:.4g} us",
          file=sys.stderr)

    trapstates.print_figures({
        "err_pct":        error,
        "model_i0_ua":    params.i0 * 1e6,
        "model_s_per_v":  params.s,
        "model_tau_us":   params.tau * 1e6,
        "model_step_pct": params.step * 100,
        "wake_err_pct":   abs(model_settle - settle) / settle * 100,
    })


if __name__ == "__main__":
    trapstates.main(bench)
