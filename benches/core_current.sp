ib_core reference current
* ---------------------------------------------------------------------------
* core_current.sp   Reference current of the core with its OTA
* ---------------------------------------------------------------------------
* The core drives iref into a copy of the sink's reference diode. The OTA
* is the product's own, biased from the sink's 4 by 2 um tail diode. Cc's
* lower plate sits on Rz, as ib_start leaves it once awake. With no start-
* up block, a nodeset near the running point picks the running state.

Vdd    vdd   0     {vdd}

* OTA tail bias, 0.25 uA into the sink's diode
Ibias  vdd   nbias 0.25u
XMB    nbias nbias 0   0    sg13_lv_nmos w=4u l=2u ng=1

.include $ROOT/spice/ib_ota.sp
Xcore  vdd 0 pg na nb iref nc nz  ib_core
Xota   vdd 0 nb na pg nbias vdd   ib_ota
Vnc    nc    nz    0

* sink reference diode, a stack of three 6 by 8 um units
Viref  iref  id    0
XMR1   id    id    m1  0    sg13_lv_nmos w=6u l=8u ng=1
XMR2   m1    id    m2  0    sg13_lv_nmos w=6u l=8u ng=1
XMR3   m2    id    0   0    sg13_lv_nmos w=6u l=8u ng=1

.nodeset v(pg)=0.62 v(na)=0.33 v(nb)=0.33 v(id)=0.55

.control
set num_threads=1
op
let iref_ua = 1e6*i(Viref)
let na_v = v(na)
let offset_mv = 1e3*(v(nb) - v(na))
echo "iref_ua = $&iref_ua"
echo "na_v = $&na_v"
echo "offset_mv = $&offset_mv"
.endc
.end
