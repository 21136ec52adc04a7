#!/bin/sh
# ---------------------------------------------------------------------------
# seq_bench.sh   Sequencer bench and reset test in Icarus
# ---------------------------------------------------------------------------

set -eu

make -s seq-bench-build
log=build/seq/ib_seq_tb.log

# A crash or a cut log has no final count, so it fails here.
vvp -n build/seq/ib_seq_tb.vvp > "$log"
last=$(tail -n 1 "$log")
case "$last" in
    "failures = "[0-9]*) echo "$last" ;;
    *) echo "seq_bench: no failure count in $log" >&2; exit 1 ;;
esac
