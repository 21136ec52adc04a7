# ---------------------------------------------------------------------------
# model_bench.py   Verilog-A model fitted and checked at one corner
# ---------------------------------------------------------------------------

"""Command bench: ib_model against the transistors of the whole circuit.

The model's parameters come from block runs at the corner, and the model is
then judged against the whole circuit at supplies and times that no fit used:

- fit runs: the analog blocks (core, OTA, start-up, both banks) with the
  next stages' loads, woken once at each end of the supply range, 1.08 V
  and 1.32 V, with fc held low. The settled outputs give i0 and s, and the
  slowest 1 % settling time gives tau.
- trap enumeration: the step, from the operating points of the 32 trap
  states of the core (scripts/trapstates.py).
- comparison run: the same blocks woken at 1.2 V, then held at 1.14, 1.2
  and 1.26 V; the model runs the same stimulus.

The core alone does not serve as the fit run. Its current into the sink
reference stood 0.9 % above the outputs at tt_27 and 1.8 to 2.2 % at ss_m20
and ff_85 (operating points at 1.2 V, ammeter in iref), a copy error of the
banks that a model fitted on the core would carry, and only the core can
feed the banks without an ideal source.
"""

import math
import os
import shutil
import subprocess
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
MODEL_OSDI   = "ib_model.osdi"
LOADS_FILE   = Path("benches") / "loads.sp"
MODEL_NAME   = "ib_model"
OPENVAF      = os.environ.get("OPENVAF", "openvaf")

# Wake from power-down, fc held low
PD_FALL  = 1e-6
PD_EDGE  = 2e-9
PD_DRIVE = "1k"
WAKE     = PD_FALL + PD_EDGE / 2
RUN_END  = 14e-6

# Fit runs, supply range ends
FIT_LEVELS = (1.08, 1.32)

# Comparison run, 8 us plateaus
WAKE_LEVEL = 1.2
LEVELS     = (1.14, 1.20, 1.26)
PLATEAU    = 8e-6
RAMP       = 0.2e-6
WINDOW     = 1e-6
VNOM       = 1.2

# The outputs rise about 1 us after the pd edge, and the model's first-order
# wake, which starts at the edge, leads them by 5.4 % at ss_m20 3 us after
# it. At 3.5 us the outputs still lie 0.8 to 2.8 % below their final values
# at tt_27, ss_m20 and ff_85, so the point judges the approach that tau
# sets, not a settled level.
WAKE_POINT = 3.5e-6

# Least separation of supplies
SEPARATION = 10e-3

TRAN_STEP = 10e-9
SETTLE    = 0.01

# The trapped state of the model must repeat the fitted step this closely
STEP_MATCH = 1e-9

NAMES = dict(zip(PROBES, trapstates.SINKS + trapstates.SOURCES))

BenchError = trapstates.BenchError


# ---------------------------------------------------------------------------
# Points
# ---------------------------------------------------------------------------

def comparison_supplies(fitted, compared, separation=SEPARATION):
    """The compared supplies, refused where one is a fitted supply."""
    fitted, compared = tuple(fitted), tuple(compared)
    if not fitted or not compared:
        raise BenchError(f"fitted supplies {fitted}, compared supplies {compared}")
    for level in compared:
        near = [other for other in fitted if abs(level - other) < separation]
        if near:
            raise BenchError(f"compared supply {level:g} V is a fitted one "
                             f"({near[0]:g} V, separation under {separation:g} V)")
    return compared


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------

def plateau_ends(levels=LEVELS):
    return [RUN_END + (k + 1) * PLATEAU for k in range(len(levels))]


def supply_wave(start=WAKE_LEVEL, levels=LEVELS):
    """PWL of vdd and of the load supply: a hold through the wake, then plateaus."""
    points = [(0.0, start), (RUN_END, start)]
    for k, level in enumerate(levels):
        begin = RUN_END + k * PLATEAU
        points += [(begin + RAMP, level), (begin + PLATEAU, level)]
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def wake_wave(high):
    """pd from the run's own supply level to 0 at PD_FALL."""
    return f"pwl(0 {high:g} {PD_FALL:g} {high:g} {PD_FALL + PD_EDGE:g} 0)"


def stimulus_lines(supply, pd_wave):
    return [
        f"Vdd    vdd   0     {supply}",
        f"Vld    vld   0     {supply}",
        f"Vpdin  pds   0     {pd_wave}",
        f"Rpdin  pds   pd    {PD_DRIVE}",
    ]


def transistor_lines(supply, pd_wave, top_file=trapstates.TOP_FILE):
    return stimulus_lines(supply, pd_wave) + [
        "Vfc    fc    0     0",
        f".include {Path(top_file).resolve()}",
        "Xdut   vdd 0 pd fc 0 s0 s1 s2 s3 o0 o1 o2 o3  ingotbias",
    ]


def model_card(params):
    return (f".model ibmodel {MODEL_NAME} i0={params.i0:.9e} s={params.s:.9e} "
            f"vnom={VNOM:g} tau={params.tau:.9e} trap=0 step={params.step:.9e}")


def model_lines(params, supply, pd_wave):
    return stimulus_lines(supply, pd_wave) + [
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


def sweep_control(raw, stop):
    vectors = " ".join(f"i({probe})" for probe in PROBES)
    return [f"save {vectors} v(vdd)",
            f"tran {TRAN_STEP:g} {stop:g}",
            f"write {raw}"]


def compile_model(work, source=MODEL_SOURCE):
    """The model compiled by OpenVAF into the run folder, from its source now.

    A planted fault patches the source in a copy of the project, and the
    copy's build folder may hold a library of the unpatched source, so the
    bench never loads a library that it did not compile itself.
    """
    source, work = Path(source), Path(work)
    if not source.is_file():
        raise BenchError(f"no model source {source}")
    if shutil.which(OPENVAF) is None:
        raise BenchError(f"no {OPENVAF} on PATH")

    library = work / MODEL_OSDI
    library.unlink(missing_ok=True)
    result = subprocess.run([OPENVAF, str(source.resolve()), "-o", str(library)],
                            capture_output=True, text=True)
    log = work / "ib_model_openvaf.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not library.is_file():
        raise BenchError(f"openvaf {source}: exit {result.returncode}, see {log}")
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


def instant_levels(sweep, time):
    """Each output's current at one time, interpolated between samples."""
    if not sweep.time[0] <= time <= sweep.time[-1]:
        raise BenchError(f"{time * 1e6:.4g} us lies outside the run, "
                         f"{sweep.time[0] * 1e6:.4g} to {sweep.time[-1] * 1e6:.4g} us")
    return {name: np.array([np.interp(time, sweep.time, y)])
            for name, y in sweep.currents.items()}


def joined(*parts):
    """Per-output arrays of several point sets, end to end."""
    names = set(parts[0])
    for part in parts[1:]:
        if set(part) != names:
            raise BenchError(f"outputs {sorted(part)} against {sorted(names)}")
    return {name: np.concatenate([np.asarray(part[name], dtype=float)
                                  for part in parts])
            for name in parts[0]}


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


def compare(model, transistors):
    """Errors of the model's comparison run, worst output and its place.

    err_pct is the worst |model - transistors| / transistors over the
    outputs' currents 3.5 us after the wake edge at 1.2 V and their means
    over the last 1 us of the 1.14, 1.2 and 1.26 V plateaus.
    """
    when  = WAKE + WAKE_POINT
    ends  = plateau_ends()
    wakes = [instant_levels(sweep, when) for sweep in (model, transistors)]
    flats = [plateau_levels(sweep, ends)[1] for sweep in (model, transistors)]

    error, name, index = worst_error(joined(wakes[0], flats[0]),
                                     joined(wakes[1], flats[1]))
    places = [f"{WAKE_POINT * 1e6:g} us after the wake at {WAKE_LEVEL:g} V"]
    places += [f"the {level:g} V plateau" for level in LEVELS]
    errors = {
        "err_pct":         error,
        "wake_err_pct":    worst_error(*wakes)[0],
        "plateau_err_pct": worst_error(*flats)[0],
    }
    return errors, name, places[index]


def worst_settle(sweep, wake=WAKE, end=RUN_END, tolerance=SETTLE):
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

def run_transistors(corner, name, supply, pd_wave, stop,
                    top_file=trapstates.TOP_FILE):
    deck = write_deck(corner.work / f"{name}.sp", f"ingotbias {name}", corner,
                      [corner.netlist, LOADS_FILE],
                      transistor_lines(supply, pd_wave, top_file),
                      sweep_control(f"{name}.raw", stop))
    trapstates.run_ngspice(deck, corner.work)
    return read_sweep(corner.work / f"{name}.raw")


def run_fit(corner, level, top_file=trapstates.TOP_FILE):
    """Wake of the blocks at one fixed supply, settled for 10 us."""
    name = f"model_fit_{round(level * 1000)}mv"
    return run_transistors(corner, name, supply_wave(level, ()), wake_wave(level),
                           RUN_END, top_file)


def run_comparison(corner, top_file=trapstates.TOP_FILE):
    """Wake at 1.2 V and the plateaus that the model is judged on."""
    return run_transistors(corner, "model_transistors", supply_wave(),
                           wake_wave(WAKE_LEVEL), plateau_ends()[-1], top_file)


def run_model(corner, params, osdi):
    """The model under the comparison run's stimulus."""
    deck = write_deck(corner.work / "model_behaviour.sp", "ib_model comparison",
                      corner, [LOADS_FILE],
                      model_lines(params, supply_wave(), wake_wave(WAKE_LEVEL)),
                      sweep_control("model_behaviour.raw", plateau_ends()[-1]),
                      osdi)
    trapstates.run_ngspice(deck, corner.work)
    return read_sweep(corner.work / "model_behaviour.raw")


def model_trap_ratio(corner, params, osdi):
    """Output current ratio of the model's trapped and empty states, awake."""
    control = ["op", "write model_empty.raw",
               "altermod ibmodel trap=1",
               "op", "write model_trapped.raw"]
    deck = write_deck(corner.work / "model_trap.sp", "ib_model trap states",
                      corner, [LOADS_FILE],
                      model_lines(params, f"{VNOM:g}", "0"), control, osdi)
    trapstates.run_ngspice(deck, corner.work)

    empty   = read_raw(corner.work / "model_empty.raw")
    trapped = read_raw(corner.work / "model_trapped.raw")
    return {name: float(trapped.data(f"i({name})")[-1] / empty.data(f"i({name})")[-1])
            for name in PROBES}


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def banded(sweep, ends, label):
    """Window means at `ends`, refused unless every output is in band."""
    volts, levels = plateau_levels(sweep, ends)
    for k, end in enumerate(ends):
        check_band({name: y[k] for name, y in levels.items()},
                   f"model, {label} ending {end * 1e6:g} us")
    return volts, levels


def bench():
    corner = trapstates.corner_from_environment()

    # Compared supplies, none fitted
    comparison_supplies(FIT_LEVELS, (WAKE_LEVEL,) + LEVELS)
    osdi = compile_model(corner.work)

    # Fit runs, in band first
    fits = [run_fit(corner, level) for level in FIT_LEVELS]
    ends = [banded(fit, [RUN_END], f"fit run at {level:g} V")
            for fit, level in zip(fits, FIT_LEVELS)]
    volts  = np.concatenate([v for v, _ in ends])
    levels = joined(*[y for _, y in ends])
    i0, s  = fit_supply(volts, levels)

    # tau is matched on the 1 % settling time, not on the 63 % rise: the
    # outputs start about 1 us after the pd edge, so the rise says nothing
    # about when they can be used. The slower end of the range sets it.
    settles = [worst_settle(fit) for fit in fits]
    settle, slowest = max(settles)
    tau = tau_from_settle(settle)

    # Trap step, with the rtn bench's band and null floor checks
    enumeration = trapstates.enumerate_traps(corner, trapstates.design_fixture(corner))
    trapstates.figures(enumeration)
    params = Parameters(i0, s, tau, signed_step(enumeration))

    # Comparison run, in band
    transistors = run_comparison(corner)
    banded(transistors, [RUN_END], f"wake at {WAKE_LEVEL:g} V")
    banded(transistors, plateau_ends(), "plateau")

    # Fitted model, traps empty
    model = run_model(corner, params, osdi)

    ratios = model_trap_ratio(corner, params, osdi)
    for name, ratio in ratios.items():
        if abs(ratio - 1 - params.step) > STEP_MATCH:
            raise BenchError(f"model {NAMES[name]}: trapped over empty {ratio:.12g}, "
                             f"fitted step {params.step:.6g}")

    # Errors at unfitted points
    errors, name, place = compare(model, transistors)
    print(f"worst {NAMES[name]} at {place}; fit at "
          f"{', '.join(f'{v:.4g}' for v in volts)} V, slowest wake "
          f"{NAMES[slowest]} {settle * 1e6:.4g} us", file=sys.stderr)

    trapstates.print_figures(errors | {
        "model_i0_ua":    params.i0 * 1e6,
        "model_s_per_v":  params.s,
        "model_tau_us":   params.tau * 1e6,
        "model_step_pct": params.step * 100,
    })


if __name__ == "__main__":
    trapstates.main(bench)
