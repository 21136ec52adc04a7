# ---------------------------------------------------------------------------
# results_table.py   Results table of a sign-off report, as Markdown
# ---------------------------------------------------------------------------

import csv
import json
import os
import re
import sys

REPORT = "build/signoff/ingotbias/report.json"

# netlist column of spec/values.csv, in the words of the tables
SOURCES = {"layout": "extracted", "schematic": "schematic", "model": "model"}

# row, what it bounds, limit as the specification gives it
ROWS = [
    ("main_typical",        "mean output current, tt_27",               "0.95 to 1.05 uA"),
    ("main_corners",        "wake cycles that pass, of 3",              "at least 3"),
    ("iout_low",            "lowest output current",                    "at least 0.525 uA"),
    ("iout_high",           "highest output current",                   "at most 1.9 uA"),
    ("supply_change",       "output change over 1.08 to 1.32 V",        "at most 2 %"),
    ("wake_time",           "wake to within 1 %",                       "at most 5 us"),
    ("wake_time_stretch",   "wake to within 1 %, stretch",              "at most 2 us"),
    ("trap_step",           "worst step over 32 trap states",           "at most 0.05 %"),
    ("baseline_ratio",      "baseline step over this design's, stretch", "at least 5"),
    ("mismatch",            "mean square pair difference, 30 samples",  "at most 1 %2"),
    ("quiescent",           "quiescent current, tt_27",                 "at most 6 uA"),
    ("quiescent_corners",   "quiescent current, every corner",          "at most 6 uA"),
    ("power_down",          "power-down current, ff_85",                "at most 100 nA"),
    ("loop_phase_margin",   "OTA loop phase margin",                    "at least 45 deg"),
    ("startup",             "lowest output after a supply ramp",        "at least 0.525 uA"),
    ("model_agreement",     "Verilog-A model against transistors",      "at most 2 %"),
    ("sequencer_bench",     "sequencer bench failures",                 "0"),
    ("flow_violations",     "sequencer layout violations",              "0"),
    ("flow_setup_slack",    "sequencer setup slack",                    "at least 0 ns"),
    ("flow_hold_slack",     "sequencer hold slack",                     "at least 0 ns"),
    ("sleep_analog",        "analog vdd current in power-down",         "at most 100 nA"),
    ("sleep_split_supply",  "the same, dvdd 1.08 V, vdd 1.32 V, ff_85", "at most 100 nA"),
    ("sleep_output",        "largest off output current in power-down", "at most 10 nA"),
    ("sleep_load_supply",   "load supply current of the off sinks",     "at most 40 nA"),
    ("rail_valid",          "sequencer rail when its reset releases",   "at least 90 %"),
    ("rail_droop",          "lowest sequencer rail while it runs",      "at least 85 %"),
    ("rail_wakes",          "rail bench wakes that pass, of 5",         "at least 5"),
    ("output_headroom",     "least Vds minus Vdsat, bank and bias devices", "at least 50 mV"),
    ("wake_mismatch",       "wake to within 1 %, 8 mismatch samples",   "at most 5 us"),
    ("wake_mismatch_cycles", "wake cycles that pass, 8 mismatch samples", "at least 3"),
]


def sources(values_csv):
    """Netlists that each row's figures came from, from spec/values.csv."""
    found = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            netlist = record["netlist"]
            if netlist not in SOURCES:
                raise SystemExit(f"{values_csv}: unknown netlist {netlist!r} for {record['row']}")
            found.setdefault(record["row"], set()).add(SOURCES[netlist])
    return {row: " and ".join(sorted(kinds)) for row, kinds in found.items()}


def rows(report, source):
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    for name, about, limit in ROWS:
        item = items.get(name)
        if name not in source:
            raise SystemExit(f"no netlist recorded for row {name}")
        if item is None:
            # stretch rows gate nothing and appear among the figures only
            value = report["figures"].get(f"spec.{name}")
            result = "not run" if value is None else f"{value:g}"
            yield name, about, limit, result, source[name], "stretch, printed only"
            continue
        text = item["text"]
        match = re.match(r"([-0-9.e]+ ?(?:%2|[a-zA-Z%]*)) \(.*?\) at ([a-z0-9_]+(?: dvdd=[0-9.]+| sample [0-9]+)?)", text)
        if match:
            result = f"{match.group(1)} at {match.group(2)}"
        elif item["status"] == "error":
            corner = re.search(r"at ([a-z0-9_]+),", text)
            result = "none, the bench stopped" + (f" at {corner.group(1)}" if corner else "")
        else:
            result = "none, " + text.split(";")[0]
        status = {"pass": "met", "fail": "unmet", "error": "no figure"}.get(item["status"], item["status"])
        yield name, about, limit, result, source[name], status


def main():
    arguments = [a for a in sys.argv[1:] if a != "--rst"]
    path = arguments[0] if arguments else REPORT
    report = json.load(open(path))
    source = sources(os.path.join(os.path.dirname(path), "spec", "values.csv"))

    # Markdown for the README, or the datasheet's list-table with --rst
    if "--rst" in sys.argv[1:]:
        print(".. list-table::\n   :header-rows: 1\n")
        for cells in [("Row", "Figure", "Limit", "Result", "Netlist", "Status"), *rows(report, source)]:
            print("\n".join(f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(cells)))
        return
    print("| Row | Figure | Limit | Result | Netlist | Status |")
    print("|---|---|---|---|---|---|")
    for cells in rows(report, source):
        print("| " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
