ib_ota gain
* ---------------------------------------------------------------------------
* ota_gain.sp   Open-loop gain of the OTA on the core's pg load
* ---------------------------------------------------------------------------
* Both inputs sit at the core's na level. inn is trimmed by a dc sweep so
* that out rests at pg's level, then the ac run drives inp alone. The load
* is what pg carries in the core: four PMOS gates of 3 by 6 um, Cc to an
* ac ground and the damper.

Vdd    vdd   0     {vdd}
Vpdb   pdb   0     {vdd}

* tail bias, the sink's 4 by 2 um diode at 0.25 uA
Ibias  vdd   nbias 0.25u
XMB    nbias nbias 0   0    sg13_lv_nmos w=4u l=2u ng=1

* inputs
Vinp   inp   0     dc 0.36 ac 1
Vinn   inn   0     dc 0.36

Xdut   vdd 0 inp inn out nbias pdb  ib_ota

* pg load: core PMOS gates, Cc and damper
XL1    vdd   out   vdd vdd  sg13_lv_pmos w=3u l=6u ng=1
XL2    vdd   out   vdd vdd  sg13_lv_pmos w=3u l=6u ng=1
XL3    vdd   out   vdd vdd  sg13_lv_pmos w=3u l=6u ng=1
XL4    vdd   out   vdd vdd  sg13_lv_pmos w=3u l=6u ng=1
XLC    out   0          cap_cmim w=16u l=16u
XLR    out   ld    0    rppd w=0.5u l=655u b=0
XLD    ld    0          cap_cmim w=16u l=16u

.control
set num_threads=1

* out at pg's level, one Vsg of a core PMOS below vdd
op
let level = v(vdd) - 0.55
set target = "$&level"
dc Vinn 0.30 0.42 0.1m
meas dc inn_trim when v(out)=$target
alter Vinn dc = $&inn_trim
op
let out_level = v(out)
echo "out_v = $&out_level"

ac dec 20 1 100meg
let gain = db(v(out))
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
let ugf_khz = ugf_hz/1e3
echo "ugf_khz = $&ugf_khz"
.endc
.end
