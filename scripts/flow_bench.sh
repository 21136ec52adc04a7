#!/bin/sh
# ---------------------------------------------------------------------------
# flow_bench.sh   Place and route of the sequencer, with its checks
# ---------------------------------------------------------------------------

set -eu

work=build/flow
flow_log=$work/flow.log
report_log=$work/report.log

for variable in FLOW_HOME PDK_ROOT; do
    eval "value=\${$variable:-}"
    if [ -z "$value" ]; then
        echo "flow_bench: $variable is not set" >&2
        exit 1
    fi
done

for tool in make yosys openroad klayout; do
    if ! command -v "$tool" > /dev/null; then
        echo "flow_bench: $tool not found" >&2
        exit 1
    fi
done

# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

# A run starts empty, so no stage of an earlier design is reused.
rm -rf "$work"
mkdir -p "$work"

# Settings of an outer make would override config.mk in the flow's own.
unset MAKEFLAGS MAKEOVERRIDES MFLAGS MAKELEVEL

# abc stalls when TMPDIR is long, hence the short one.
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk \
        > "$flow_log" 2>&1; then
    tail -n 40 "$flow_log" >&2
    echo "flow_bench: flow failed, see $flow_log" >&2
    exit 1
fi

# ---------------------------------------------------------------------------
# Checks on the final database
# ---------------------------------------------------------------------------

if ! openroad -no_init -exit flow/report.tcl > "$report_log" 2>&1; then
    tail -n 20 "$report_log" >&2
    echo "flow_bench: report failed, see $report_log" >&2
    exit 1
fi

# Each figure must appear once, as a number; anything else stops the bench.
figure() {
    lines=$(grep -E "^$1 = " "$report_log" || true)
    count=$(printf '%s' "$lines" | grep -c . || true)
    if [ "$count" -ne 1 ]; then
        echo "flow_bench: $count lines of $1 in $report_log" >&2
        exit 1
    fi
    value=${lines#"$1 = "}
    if ! printf '%s\n' "$value" | grep -Eqx -e "$2"; then
        echo "flow_bench: $1 is '$value' in $report_log" >&2
        exit 1
    fi
    printf '%s\n' "$value"
}

integer='[0-9]+'
decimal='-?[0-9]+\.[0-9]+'

drc=$(figure drc_violations "$integer")
antenna=$(figure antenna_violations "$integer")
setup=$(figure setup_slack_ns "$decimal")
hold=$(figure hold_slack_ns "$decimal")

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

echo "drc $drc, antenna $antenna" >&2
echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
