# ---------------------------------------------------------------------------
# plot_datasheet.py   Datasheet curves from sign-off runs' waveforms
# ---------------------------------------------------------------------------

"""Datasheet curves: wake and supply from the CI run, temperature and trap
states from the runs of `make datasheet`."""

import argparse
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import load_outputs, window_mean
from ibmeasure.rawfile import read_raw

# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

SPEC      = "build/signoff/ingotbias/spec"
DATASHEET = "build/datasheet"

# supply bench: the corner's own plateau ends at 14 us
CORNER_END = 14e-6
PLATEAU    = 1e-6

# one corner each, as the Makefile's datasheet target runs them
TEMPERATURE_CORNER = "tt_27"
WAKE_CORNER        = "ss_m20"
WAKE_EDGE          = 1.06e-6
TRAP_CORNER        = "ss_m20"

# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------


def finish(figure, axes, xlabel, title, output):
    axes.set_xlabel(xlabel)
    axes.set_ylabel("output current (uA)")
    axes.set_title(title)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def wake_plot(spec, corner, output):
    """First wake cycle at one corner, outputs with fc and ready."""
    path = os.path.join(spec, "wake", corner, "wake.raw")
    t, currents = load_outputs(path)
    plot = read_raw(path)
    window = (t > 0.5e-6) & (t < 7.5e-6)
    after = 1e6 * (t[window] - WAKE_EDGE)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name in ("vs0", "vo0"):
        bank = "sink" if name.startswith("vs") else "source"
        axes.plot(after, 1e6 * currents[name][window], label=f"{corner} {bank} 0")
    axes.axvline(5.0, color="grey", linestyle="--", linewidth=0.8)

    # logic levels on their own axis
    levels = axes.twinx()
    for name, style in (("fc", ":"), ("ready", "-.")):
        levels.plot(after, np.asarray(plot.data(f"v({name})"))[window], color="black",
                    linestyle=style, linewidth=0.9, label=name)
    levels.set_ylabel("fc, ready (V)")
    levels.set_ylim(-0.1, 1.6)
    levels.legend(fontsize=7, loc="lower right")
    finish(figure, axes, "time after wake (us)", f"First wake cycle at {corner}", output)


def supply_plot(spec, corners, output):
    ends = [22e-6, 30e-6, 38e-6, 46e-6, 54e-6]
    supplies = [1.08, 1.14, 1.2, 1.26, 1.32]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in corners:
        t, currents = load_outputs(os.path.join(spec, "supply", corner, "supply.raw"))
        for name in ("vs0", "vo0"):
            levels = [window_mean(t, currents[name], end - PLATEAU, end) for end in ends]
            bank = "sink" if name.startswith("vs") else "source"
            axes.plot(supplies, 1e6 * np.array(levels), marker="o", label=f"{corner} {bank} 0")
    finish(figure, axes, "vdd (V)", "Output current against supply", output)


def temperature_runs(folder, corner):
    """Supply bench runs of one corner at each temperature, coldest first."""
    runs = []
    for path in glob.glob(os.path.join(folder, "supply", f"{corner}_temp_*")):
        match = re.fullmatch(rf"{corner}_temp_(-?[0-9.]+)", os.path.basename(path))
        if match:
            runs.append((float(match.group(1)), os.path.join(path, "supply.raw")))
    if not runs:
        raise SystemExit(f"no supply runs of {corner} at set temperatures in {folder}")
    return sorted(runs)


def temperature_plot(folder, corner, output):
    runs   = temperature_runs(folder, corner)
    levels = {"vs0": [], "vo0": []}
    for _, raw in runs:
        t, currents = load_outputs(raw)
        for name in levels:
            levels[name].append(window_mean(t, currents[name], CORNER_END - PLATEAU, CORNER_END))

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    temperatures = [temperature for temperature, _ in runs]
    for name, values in levels.items():
        bank = "sink" if name.startswith("vs") else "source"
        axes.plot(temperatures, 1e6 * np.array(values), marker="o", label=f"{corner} {bank} 0")
        for temperature, value in zip(temperatures, values):
            print(f"temperature {corner} {bank} 0 at {temperature:g} C: {1e6 * value:.5f} uA")
    finish(figure, axes, "temperature (C)", "Output current against temperature", output)


def trap_steps(path):
    """Worst output's step of each trap state against state 0, in percent."""
    states = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            states.setdefault(int(row["state"]), {})[row["output"]] = float(row["current_a"])
    if sorted(states) != list(range(len(states))) or len(states) < 2:
        raise SystemExit(f"{path}: states {sorted(states)} are not 0 to N")

    # state 0 holds every trap empty: the untrapped circuit
    reference = states[0]
    return [max(abs(currents[pin] - reference[pin]) / reference[pin] * 100
                for pin in reference)
            for _, currents in sorted(states.items())]


def printed_figure(log, name):
    """A figure that a command bench printed as "name = number"."""
    with open(log) as handle:
        found = re.findall(rf"^{name} = (\S+)$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"{log}: {len(found)} lines of {name}, expected one")
    return float(found[0])


def trap_plot(folder, corner, output):
    curves = [
        ("ingotbias", os.path.join(folder, "rtn", corner, "design_trap_states.csv")),
        ("ib_baseline", os.path.join(folder, "baseline", corner, "baseline_trap_states.csv")),
    ]
    floor = printed_figure(os.path.join(folder, "rtn", corner, "command.log"), "floor_pct")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, path in curves:
        steps = trap_steps(path)

        # state 0 is the reference, zero by definition, so off the log axis
        axes.semilogy(range(1, len(steps)), steps[1:], marker="o", linestyle="none",
                      markersize=4, label=f"{label} {corner}")
        print(f"traps {label} {corner}: worst step {max(steps):.5g} % "
              f"in state {int(np.argmax(steps))}")

    # steps near the null floor are the solver's, not the trap's
    axes.axhline(floor, color="grey", linestyle="--", linewidth=0.8,
                 label=f"ingotbias null floor {corner}")
    axes.set_xlim(-0.5, len(steps) - 0.5)
    axes.set_xlabel("trap state (0: all traps empty, the reference)")
    axes.set_ylabel("worst output step (%)")
    axes.set_title("Single-trap steps of the five core transistors")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt_27", "ss_m20", "ss_85"])
    parser.add_argument("--folder", default="doc")
    parser.add_argument("--spec", default=SPEC, help="CI run's spec folder")
    parser.add_argument("--datasheet", default=DATASHEET, help="folder of make datasheet")
    parser.add_argument("--plots", nargs="+", default=["wake", "supply", "temperature", "traps"],
                        choices=["wake", "supply", "temperature", "traps"])
    arguments = parser.parse_args()

    def output(name):
        return os.path.join(arguments.folder, f"{name}.png")

    if "wake" in arguments.plots:
        wake_plot(arguments.spec, WAKE_CORNER, output("wake"))
    if "supply" in arguments.plots:
        supply_plot(arguments.spec, arguments.corners, output("supply"))
    if "temperature" in arguments.plots:
        temperature_plot(os.path.join(arguments.datasheet, "temperature", "spec"),
                         TEMPERATURE_CORNER, output("temperature"))
    if "traps" in arguments.plots:
        trap_plot(os.path.join(arguments.datasheet, "traps", "spec"), TRAP_CORNER,
                  output("traps"))


if __name__ == "__main__":
    main()
