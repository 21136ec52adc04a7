#!/bin/sh
# ---------------------------------------------------------------------------
# loop_seed.sh   Seeded decks of the loop bench, one a mode
# ---------------------------------------------------------------------------
# Run by benches/loop.sp in its own folder. Each deck is run.sp without its
# control block, the settled transient's last point as .nodeset, and a
# control block that solves the mode's operating point and measures the
# loop gain.

set -eu

deck=run.sp
if [ ! -s "$deck" ]; then
    echo "loop_seed: $deck is missing or empty" >&2
    exit 1
fi

# write_mode NAME FC READY
write_mode() {
    out=loop_$1.sp
    seed=loop_seed_$1.ic
    if [ ! -s "$seed" ]; then
        echo "loop_seed: $seed is missing or empty" >&2
        exit 1
    fi
    nodesets=$(sed -n 's/^\.ic /.nodeset /p' "$seed")
    if [ -z "$nodesets" ]; then
        echo "loop_seed: no node voltages in $seed" >&2
        exit 1
    fi
    sed -e '/^\.control/,/^\.endc/d' -e '/^\.end$/d' "$deck" > "$out"
    printf '%s\n' "$nodesets" >> "$out"
    cat >> "$out" <<END
.control
set num_threads=1
let dvdd_now = @vdvdd[dc]
alter vpd dc = 0
alter vfc dc = \$&dvdd_now * $2
alter vready dc = \$&dvdd_now * $3
op
let i_out = @n.xdut.xsink.xmo0b.nsg13_lv_nmos[ids]
if i_out lt 0.525e-6 or i_out gt 1.9e-6
  echo "loop: output not in band in mode $1, \$&i_out A"
  quit 1
end
alter vbrk ac=1
alter ibrk ac=0
ac dec 40 1k 100meg
set tian_first = \$curplot
alter vbrk ac=0
alter ibrk ac=1
ac dec 40 1k 100meg
let loopgain = -1/(1-1/(2*({\$tian_first}.i(vbrk)*v(pg) - {\$tian_first}.v(pg)*i(vbrk)) + {\$tian_first}.v(pg) + i(vbrk)))
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac ugf_$1 when gain_db=0 fall=1
meas ac phase_$1 find phase_deg when gain_db=0 fall=1
let pm_now = 180 + phase_$1
let ugf_now = ugf_$1/1e3
set pm_$1 = "\$&pm_now"
set ugf_$1 = "\$&ugf_now"
.endc
.end
END
}

write_mode normal 0 0
write_mode fc     1 0
write_mode after  0 1
