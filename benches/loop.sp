ingotbias loop gain
* ---------------------------------------------------------------------------
* loop.sp   OTA loop gain at pg by Tian's method, three modes
* ---------------------------------------------------------------------------
* The top level's own blocks and wire loads, broken between the OTA output
* and pg. For each mode, normal, fast charge held on and after ready, a
* transient wakes the circuit from sleep and settles it, and its last point
* seeds the mode's operating point as .nodeset, which then converges
* directly. loop_seed.sh writes the three seeded decks from this one.

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
* The controls start asleep, so that the transient's first point has one
* solution. They carry no dc value, which the seeded decks set with alter.
Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}
Vpd    pd    0     pwl(0 {dvdd} 0.1u {dvdd} 0.102u 0)
Vfc    fc    0     pwl(0 0 0.1u 0 0.102u {dvdd} 0.7u {dvdd} 0.702u 0)
Vready ready 0     pwl(0 0 4u 0 4.002u 0)

* ---------------------------------------------------------------------------
* Circuit, broken between the OTA output and pg
* ---------------------------------------------------------------------------
* Vbrk and Ibrk form the probe. Every load of pg, the core's gates, Cc, the
* start-up block and the wire load, sits on the far side, so both the nb
* and na paths stay closed through it.
.include $ROOT/spice/ingotbias.sp
Xdut   vdd 0 pd fc ready pgo pg s0 s1 s2 s3 o0 o1 o2 o3  ingotbias_open
Vbrk   pg    pgo   dc 0 ac 0
Ibrk   0     pg    dc 0 ac 0

* ---------------------------------------------------------------------------
* Output loads
* ---------------------------------------------------------------------------
XL0    s0    s0    vld   vld  sg13_lv_pmos w=2u l=2u
XL1    s1    s1    vld   vld  sg13_lv_pmos w=2u l=2u
XL2    s2    s2    vld   vld  sg13_lv_pmos w=2u l=2u
XL3    s3    s3    vld   vld  sg13_lv_pmos w=2u l=2u
XN0    o0    o0    0     0    sg13_lv_nmos w=2u l=2u
XN1    o1    o1    0     0    sg13_lv_nmos w=2u l=2u
XN2    o2    o2    0     0    sg13_lv_nmos w=2u l=2u
XN3    o3    o3    0     0    sg13_lv_nmos w=2u l=2u
XW0    s0    0     cparasitic c=200f
XW1    s1    0     cparasitic c=200f
XW2    s2    0     cparasitic c=200f
XW3    s3    0     cparasitic c=200f
XW4    o0    0     cparasitic c=200f
XW5    o1    0     cparasitic c=200f
XW6    o2    0     cparasitic c=200f
XW7    o3    0     cparasitic c=200f

.options method=gear
.control
set num_threads=1
* wake at 0.1 us, fast charge to 0.7 us, settled by 8 us
save v(pg)
tran 5n 8u
wrnodev loop_seed_normal.ic

* the same wake with the fast charge held on
let dvdd_now = @vdvdd[dc]
set dvdd_value = "$&dvdd_now"
alter @vfc[pwl] = [ 0 0 0.1u 0 0.102u $dvdd_value 0.7u $dvdd_value 0.702u $dvdd_value ]
tran 5n 8u
wrnodev loop_seed_fc.ic

* the normal wake with ready from 4 us. The ramp's gate node keeps
* falling long after the half has gone, and seeds 12 and 36 us after
* ready left the after-ready op without a solution at some corners.
alter @vfc[pwl] = [ 0 0 0.1u 0 0.102u $dvdd_value 0.7u $dvdd_value 0.702u 0 ]
alter @vready[pwl] = [ 0 0 4u 0 4.002u $dvdd_value ]
tran 5n 80u
wrnodev loop_seed_after.ic

* the three seeded decks; each sets pm_MODE and ugf_MODE
shell sh $ROOT/benches/loop_seed.sh
source loop_normal.sp
source loop_fc.sp
source loop_after.sp

* a mode whose margin was not found stops the bench
if $?pm_normal
else
  echo "loop: no margin in the normal mode"
  quit 1
end
if $?pm_fc
else
  echo "loop: no margin in the fast-charge mode"
  quit 1
end
if $?pm_after
else
  echo "loop: no margin in the after-ready mode"
  quit 1
end

let pm_worst = $pm_normal
if $pm_fc lt $pm_normal
  let pm_worst = $pm_fc
end
echo "pm_normal_deg = $pm_normal"
echo "pm_fc_deg = $pm_fc"
echo "pm_after_deg = $pm_after"
echo "ugf_normal_khz = $ugf_normal"
echo "ugf_fc_khz = $ugf_fc"
echo "ugf_after_khz = $ugf_after"
echo "pm_deg = $&pm_worst"
.endc
.end
