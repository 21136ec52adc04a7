ingotbias startup
* ---------------------------------------------------------------------------
* startup.sp   Start-up on a supply ramp with power-down released
* ---------------------------------------------------------------------------
* pd and fc stay low from the start, so only the kick can start the core
* while vdd ramps from zero in 10 us.

Vdd    vdd   0     pwl(0 0 10u {vdd})
Vdvdd  dvdd  0     pwl(0 0 10u {dvdd})
Vld    vld   0     pwl(0 0 10u {vdd})

Vpdin  pdr   0     0
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
Vfcin  fcr   0     0
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc 0 s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3)
tran 10n 40u
write startup.raw
.endc
.end
