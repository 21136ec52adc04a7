ingotbias sleep
* ---------------------------------------------------------------------------
* sleep.sp   Analog supply current and outputs in power-down
* ---------------------------------------------------------------------------
* pd comes from a buffer on dvdd, which may sit below vdd. ivdd_na counts
* vdd alone, so it holds the analog blocks. idvdd_na is dvdd's whole
* current, the bench's two buffers included; ipd_na is the part that flows
* into the pin pd. iout_na is the largest current of the eight off outputs
* and ivld_na the load supply's total. The outputs must be off here, so
* this bench has no band check.

Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

Vpdin  pds   0     {dvdd}
Rpdin  pds   pdr   1k
XBpd   pdbuf pdr   dvdd 0  sg13g2_buf_1
Vfcin  fcr   0     0
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

* 0 V probe into the pin pd
Vpd    pdbuf pd    0

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc 0 s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

.control
set num_threads=1
tran 10n 10u

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
meas tran ivdd  avg i(vdd)   from=5u to=10u
meas tran idvdd avg i(vdvdd) from=5u to=10u
meas tran ipd   avg i(vpd)   from=5u to=10u
meas tran ivld  avg i(vld)   from=5u to=10u

* ---------------------------------------------------------------------------
* Outputs
* ---------------------------------------------------------------------------
meas tran isnk0 avg i(vs0) from=5u to=10u
meas tran isnk1 avg i(vs1) from=5u to=10u
meas tran isnk2 avg i(vs2) from=5u to=10u
meas tran isnk3 avg i(vs3) from=5u to=10u
meas tran isrc0 avg i(vo0) from=5u to=10u
meas tran isrc1 avg i(vo1) from=5u to=10u
meas tran isrc2 avg i(vo2) from=5u to=10u
meas tran isrc3 avg i(vo3) from=5u to=10u
let iout = max(abs(isnk0), abs(isnk1))
let iout = max(iout, abs(isnk2))
let iout = max(iout, abs(isnk3))
let iout = max(iout, abs(isrc0))
let iout = max(iout, abs(isrc1))
let iout = max(iout, abs(isrc2))
let iout = max(iout, abs(isrc3))

let ivdd_na  = -1e9*ivdd
let idvdd_na = -1e9*idvdd
let ipd_na   =  1e9*ipd
let iout_na  =  1e9*iout
let ivld_na  = -1e9*ivld
echo "ivdd_na = $&ivdd_na"
echo "idvdd_na = $&idvdd_na"
echo "ipd_na = $&ipd_na"
echo "iout_na = $&iout_na"
echo "ivld_na = $&ivld_na"

* ---------------------------------------------------------------------------
* Devices of ib_start
* ---------------------------------------------------------------------------
* Magnitudes in nA at the last time point. Thin-oxide devices held on
* print their drain and gate currents, thick-oxide ones their drain
* current alone, since the kit's sg13_hv model has no gate current.
* ib_ota's tail cut is left out, because extraction renumbers its devices.
set thin_pmos  = ( xifp xspg xsps xspc xls xlk0 xpds xcs )
set thin_nmos  = ( xlin xns )
set thick_nmos = ( xipn xifn xsna xsnb xsng xsnc xsnt xbns xbr1 xbr2 xbrs xbut xbms xlfs xlrc xwn )
set thick_pmos = ( xbuq xbph xts )

foreach device $thin_pmos
  let drain = 1e9*abs(@n.xdut.xopen.xstart.{$device}.nsg13_lv_pmos[ide])
  let gate  = 1e9*abs(@n.xdut.xopen.xstart.{$device}.nsg13_lv_pmos[ige])
  echo "xstart_{$device}_drain_na = $&drain"
  echo "xstart_{$device}_gate_na = $&gate"
end
foreach device $thin_nmos
  let drain = 1e9*abs(@n.xdut.xopen.xstart.{$device}.nsg13_lv_nmos[ide])
  let gate  = 1e9*abs(@n.xdut.xopen.xstart.{$device}.nsg13_lv_nmos[ige])
  echo "xstart_{$device}_drain_na = $&drain"
  echo "xstart_{$device}_gate_na = $&gate"
end
foreach device $thick_nmos
  let drain = 1e9*abs(@n.xdut.xopen.xstart.{$device}.nsg13_hv_nmos[ide])
  echo "xstart_{$device}_drain_na = $&drain"
end
foreach device $thick_pmos
  let drain = 1e9*abs(@n.xdut.xopen.xstart.{$device}.nsg13_hv_pmos[ide])
  echo "xstart_{$device}_drain_na = $&drain"
end
.endc
.end
