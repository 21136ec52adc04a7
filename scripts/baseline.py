# ---------------------------------------------------------------------------
# baseline.py   Trap step of the minimum-size beta-multiplier
# ---------------------------------------------------------------------------

"""Command bench: the baseline's worst trap step over this design's."""

import re
import sys
from pathlib import Path

import trapstates
from ibmeasure import trap

BASELINE_FILE = Path("spice") / "ib_baseline.sp"

# The baseline sets its own untrimmed current from minimum devices and one
# resistor, not the product's 1 uA, and it spreads far wider over the corners.
# Its band only proves that it runs, well away from the zero-current state.
BASELINE_BAND = (0.1e-6, 10e-6)

# Operating point at tt_27; it has no start-up, so this places it
BASELINE_NODESET = {"xbase.na": 0.48, "xbase.nb": 0.69, "xbase.nr": 0.065}


def baseline_netlist(corner):
    """The signoff netlist if it defines ib_baseline, else the schematic."""
    text = corner.netlist.read_text()
    if re.search(r"^\s*\.subckt\s+ib_baseline\b", text, re.IGNORECASE | re.MULTILINE):
        return text
    if not BASELINE_FILE.is_file():
        raise trapstates.BenchError(
            f"ib_baseline is neither in {corner.netlist} nor in {BASELINE_FILE.resolve()}"
        )
    print(f"note: ib_baseline from {BASELINE_FILE}", file=sys.stderr)
    return BASELINE_FILE.read_text()


def baseline_fixture(corner):
    vdd   = trap.format_number(corner.vdd)
    lines = [
        f"Vvdd   vdd   0 dc {vdd}",
        "Vvss   vss   0 dc 0",
        "Xbase  vdd vss iout ib_baseline",
        "Viout  iout niout dc 0",
        "XLiout niout niout vss vss sg13_lv_nmos w=2u l=2u ng=1",
    ]
    return trapstates.Fixture("baseline", "ib_baseline", [], lines,
                              {"iout": "viout"}, BASELINE_BAND,
                              nodeset=dict(BASELINE_NODESET))


def bench():
    corner = trapstates.corner_from_environment()

    baseline = trapstates.enumerate_traps(corner, baseline_fixture(corner),
                                          baseline_netlist(corner))
    design   = trapstates.enumerate_traps(corner, trapstates.design_fixture(corner))
    for row in trapstates.describe(baseline) + trapstates.describe(design):
        print(row, file=sys.stderr)

    base_figures   = trapstates.figures(baseline)
    design_figures = trapstates.figures(design)
    if design_figures["step_pct"] <= 0:
        raise trapstates.BenchError("design step is zero; no ratio")

    trapstates.print_figures({
        "step_pct":        base_figures["step_pct"],
        "design_step_pct": design_figures["step_pct"],
        "ratio":           base_figures["step_pct"] / design_figures["step_pct"],
        "floor_pct":       base_figures["floor_pct"],
    })


if __name__ == "__main__":
    trapstates.main(bench)
