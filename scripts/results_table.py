# ---------------------------------------------------------------------------
# results_table.py   Results table of a sign-off report, as Markdown
# ---------------------------------------------------------------------------

import json
import re
import sys

REPORT = "build/signoff/ingotbias/report.json"

# What each row's bench simulates, from the benches' cells in
# signoff/ingotbias.toml. signoff's values.csv says "schematic" for any
# run in which one block is still a schematic, so it cannot tell these apart.
CORE  = "extracted core and OTA"
MODEL = "model, against the extracted core and OTA"
RTL   = "RTL in Icarus"
FLOW  = "routed sequencer"
RAIL  = "schematic of ib_rail, sequencer cells"
TIMER = "schematic of ib_rail"
BASE  = "extracted core and OTA, schematic baseline"

# row, what it bounds, limit as the specification gives it, netlist
ROWS = [
    ("main_typical",           "mean output current, tt_27",                          "0.95 to 1.05 uA",   CORE),
    ("main_corners",           "wake cycles that pass, of 3",                         "at least 3",        CORE),
    ("iout_low",               "lowest output current",                               "at least 0.525 uA", CORE),
    ("iout_high",              "highest output current",                              "at most 1.9 uA",    CORE),
    ("supply_change",          "output change over 1.08 to 1.32 V, ready low",        "at most 2 %",       CORE),
    ("wake_time",              "wake to within 1 %, after 5.5 us and 250 ns sleeps",  "at most 5 us",      CORE),
    ("wake_time_stretch",      "wake to within 1 %, stretch",                         "at most 2 us",      CORE),
    ("trap_step",              "worst step over 32 trap states",                      "at most 0.05 %",    CORE),
    ("baseline_ratio",         "baseline step over this design's, stretch",           "at least 5",        BASE),
    ("mismatch",               "mean square pair difference, 30 samples, tt_27 only", "at most 1 %2",      CORE),
    ("quiescent",              "quiescent current, tt_27",                            "at most 6 uA",      CORE),
    ("quiescent_corners",      "quiescent current, every corner",                     "at most 6 uA",      CORE),
    ("power_down",             "power-down current, ff_85",                           "at most 100 nA",    CORE),
    ("loop_phase_margin",      "OTA loop phase margin",                               "at least 45 deg",   CORE),
    ("startup",                "lowest output after release from power-down",         "at least 0.525 uA", CORE),
    ("model_agreement",        "Verilog-A model against transistors",                 "at most 2 %",       MODEL),
    ("sequencer_bench",        "sequencer bench failures",                            "0",                 RTL),
    ("flow_violations",        "sequencer layout violations",                         "0",                 FLOW),
    ("flow_setup_slack",       "sequencer setup slack",                               "at least 0 ns",     FLOW),
    ("flow_hold_slack",        "sequencer hold slack",                                "at least 0 ns",     FLOW),
    ("sleep_analog",           "analog vdd current in power-down",                    "at most 100 nA",    CORE),
    ("sleep_split_supply",     "the same, dvdd 1.08 V, vdd 1.32 V, ff_85",            "at most 100 nA",    CORE),
    ("sleep_output",           "largest off output current in power-down",            "at most 10 nA",     CORE),
    ("sleep_load_supply",      "load supply current of the off sinks",                "at most 40 nA",     CORE),
    ("rail_valid",             "sequencer rail when its reset releases",              "at least 90 %",     RAIL),
    ("rail_droop",             "lowest sequencer rail while it runs",                 "at least 85 %",     RAIL),
    ("rail_wakes",             "rail bench wakes that pass, of 6",                    "at least 6",        RAIL),
    ("fast_charge_early",      "earliest end of fc after wake",                       "at least 0.5 us",   TIMER),
    ("fast_charge_late",       "latest end of fc after wake",                         "at most 0.7 us",    TIMER),
    ("loop_after_ready",       "OTA loop phase margin after ready",                   "at least 45 deg",   CORE),
    ("ready_step",             "change of the settled output across the mode switch", "at most 0.1 %",     CORE),
    ("output_headroom",        "least Vds minus Vdsat, bank and bias devices",        "at least 50 mV",    CORE),
    ("wake_mismatch",          "wake to within 1 %, 8 mismatch samples",              "at most 5 us",      CORE),
    ("wake_mismatch_cycles",   "wake cycles that pass, 8 mismatch samples",           "at least 3",        CORE),
    ("wake_long_sleep",        "wake after 200 us sleeps, clock on and off",          "at most 5 us",      CORE),
    ("wake_long_sleep_stretch","the same, stretch",                                   "at most 2 us",      CORE),
    ("powerup_wake",           "first wake after the supply ramp, ff, -20 C, 1.32 V", "at most 5 us",      CORE),
]


def rows(report):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    for name, about, limit, netlist in ROWS:
        item = items.get(name)
        if item is None:
            # stretch rows gate nothing and appear among the figures only
            value = report["figures"].get(f"spec.{name}")
            result = "not run" if value is None else f"{value:g}"
            yield name, about, limit, result, netlist, "stretch, printed only"
            continue
        text = item["text"]
        match = re.match(r"([-0-9.e]+ ?(?:%2|[a-zA-Z%]*)) \(.*?\) at ([a-z0-9_]+(?:(?: [a-z]+=[0-9.]+)+| sample [0-9]+)?)", text)
        if match:
            result = f"{match.group(1)} at {match.group(2)}"
        elif item["status"] == "error":
            corner = re.search(r"at ([a-z0-9_]+),", text)
            result = "none, the bench stopped" + (f" at {corner.group(1)}" if corner else "")
        else:
            result = "none, " + text.split(";")[0]
        status = {"pass": "met", "fail": "unmet", "error": "no figure"}.get(item["status"], item["status"])
        yield name, about, limit, result, netlist, status


def main():
    arguments = [a for a in sys.argv[1:] if a != "--rst"]
    report = json.load(open(arguments[0] if arguments else REPORT))

    # Markdown for the README, or the datasheet's list-table with --rst
    if "--rst" in sys.argv[1:]:
        print(".. list-table::\n   :header-rows: 1\n")
        for cells in [("Row", "Figure", "Limit", "Result", "Netlist", "Status"), *rows(report)]:
            print("\n".join(f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(cells)))
        return
    print("| Row | Figure | Limit | Result | Netlist | Status |")
    print("|---|---|---|---|---|---|")
    for cells in rows(report):
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
