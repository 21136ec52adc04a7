ingotbias loop gain
* ---------------------------------------------------------------------------
* loop.sp   OTA loop gain at pg by Tian's method
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vld    vld   0     {vdd}
Vpd    pd    0     0
Vfc    fc    0     0

* ---------------------------------------------------------------------------
* Circuit, broken between the OTA output and pg
* ---------------------------------------------------------------------------
* Vbrk and Ibrk form the probe. Every load of pg, the core's gates, Cc and
* the start-up block, sits on the far side, so both the nb and na paths
* stay closed through it.
Xcore   vdd 0 pg na nb ngate nc nz                       ib_core
Xota    vdd 0 nb na pgo nbias pdb                        ib_ota
Xstart  vdd 0 pd fc pg na nb ngate ncas nbias psrc pcas nc nz pdb  ib_start
Xsink   vdd 0 ngate psrc pcas ncas nbias ngate ncas nbias s0 s1 s2 s3  ib_sink
Xsource vdd 0 psrc pcas psrc pcas o0 o1 o2 o3              ib_source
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

* The start-up latch is bistable at DC. It starts cleared, as after every
* wake, so that the first operating point converges without ngspice's
* transient fallback.
.nodeset v(xstart.arm)=0 v(xstart.armb)=1

.options method=gear
.control
set num_threads=1
let vdd_now = @vdd[dc]
set vdd_value = "$&vdd_now"

* Band check, then the probe's two runs in each mode. The plots are
* named in order, ac1 and ac2 normal, ac3 and ac4 fast charge.
op
let i_normal = @n.xsink.xmo0b.nsg13_lv_nmos[ids]
if i_normal lt 0.525e-6 or i_normal gt 1.9e-6
  echo "loop: output not in band, $&i_normal A"
  quit 1
end
  alter vbrk ac=1
  alter ibrk ac=0
  ac dec 40 1k 100meg
  alter vbrk ac=0
  alter ibrk ac=1
  ac dec 40 1k 100meg
  let loopgain = -1/(1-1/(2*(ac1.i(vbrk)*v(pg) - ac1.v(pg)*i(vbrk)) + ac1.v(pg) + i(vbrk)))
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  meas ac ugf_normal when gain_db=0 fall=1
  meas ac phase_normal find phase_deg when gain_db=0 fall=1
  let pm_now = 180 + phase_normal
  let ugf_now = ugf_normal/1e3
  set pm_normal = "$&pm_now"
  set ugf_normal = "$&ugf_now"

* fast-charge mode
alter vfc dc = $vdd_value
op
  alter vbrk ac=1
  alter ibrk ac=0
  ac dec 40 1k 100meg
  alter vbrk ac=0
  alter ibrk ac=1
  ac dec 40 1k 100meg
  let loopgain = -1/(1-1/(2*(ac3.i(vbrk)*v(pg) - ac3.v(pg)*i(vbrk)) + ac3.v(pg) + i(vbrk)))
  let gain_db = db(loopgain)
  let phase_deg = 180/pi*cph(loopgain)
  meas ac ugf_fc when gain_db=0 fall=1
  meas ac phase_fc find phase_deg when gain_db=0 fall=1
  let pm_now = 180 + phase_fc
  let ugf_now = ugf_fc/1e3
  set pm_fc = "$&pm_now"
  set ugf_fc = "$&ugf_now"

let pm_worst = $pm_normal
if $pm_fc lt $pm_normal
  let pm_worst = $pm_fc
end
echo "pm_normal_deg = $pm_normal"
echo "pm_fc_deg = $pm_fc"
echo "ugf_normal_khz = $ugf_normal"
echo "ugf_fc_khz = $ugf_fc"
echo "pm_deg = $&pm_worst"
.endc
.end
