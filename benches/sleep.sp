ingotbias sleep
* ---------------------------------------------------------------------------
* sleep.sp   Analog supply current and outputs in power-down
* ---------------------------------------------------------------------------
* pd comes from a buffer on dvdd, which may sit below vdd. Only vdd is
* counted, so the figure holds the analog blocks alone. The outputs must be
* off here, so this bench has no band check.

Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

Vpdin  pds   0     {dvdd}
Rpdin  pds   pdr   1k
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
Vfcin  fcr   0     0
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

.control
set num_threads=1
tran 10n 10u
meas tran ivdd avg i(vdd) from=5u to=10u
meas tran isnk avg i(vs0) from=5u to=10u
meas tran isrc avg i(vo0) from=5u to=10u
let ivdd_na = -1e9*ivdd
let iout_na = 1e9*max(abs(isnk), abs(isrc))
echo "ivdd_na = $&ivdd_na"
echo "iout_na = $&iout_na"
.endc
.end
