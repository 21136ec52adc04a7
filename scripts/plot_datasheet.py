# ---------------------------------------------------------------------------
# plot_datasheet.py   Datasheet curves from a sign-off run's waveforms
# ---------------------------------------------------------------------------

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.getcwd())

from ibmeasure.bench import load_outputs

SPEC = "build/signoff/ingotbias/spec"


def finish(figure, axes, xlabel, title, output):
    axes.set_xlabel(xlabel)
    axes.set_ylabel("output current (uA)")
    axes.set_title(title)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def wake_plot(corners, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in corners:
        t, currents = load_outputs(os.path.join(SPEC, "wake", corner, "wake.raw"))
        window = (t > 0.5e-6) & (t < 7.5e-6)
        for name in ("vs0", "vo0"):
            bank = "sink" if name.startswith("vs") else "source"
            axes.plot(1e6 * (t[window] - 1.06e-6), 1e6 * currents[name][window], label=f"{corner} {bank} 0")
    axes.axvline(5.0, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axes, "time after wake (us)", "First wake cycle", output)


def supply_plot(corners, output):
    ends = [22e-6, 30e-6, 38e-6, 46e-6, 54e-6]
    supplies = [1.08, 1.14, 1.2, 1.26, 1.32]
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in corners:
        t, currents = load_outputs(os.path.join(SPEC, "supply", corner, "supply.raw"))
        for name in ("vs0", "vo0"):
            levels = [np.mean(currents[name][(t > end - 1e-6) & (t <= end)]) for end in ends]
            bank = "sink" if name.startswith("vs") else "source"
            axes.plot(supplies, 1e6 * np.array(levels), marker="o", label=f"{corner} {bank} 0")
    finish(figure, axes, "vdd (V)", "Output current against supply", output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt_27", "ss_m20", "ss_85"])
    parser.add_argument("--folder", default="doc")
    arguments = parser.parse_args()
    wake_plot(arguments.corners, os.path.join(arguments.folder, "wake.png"))
    supply_plot(arguments.corners, os.path.join(arguments.folder, "supply.png"))


if __name__ == "__main__":
    main()
