ingotbias mismatch
* ---------------------------------------------------------------------------
* mismatch.sp   Settled outputs of one mismatch sample
* ---------------------------------------------------------------------------

Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

Vpdin  pds   0     pwl(0 {dvdd} 1u {dvdd} 1.002u 0)
Rpdin  pds   pdr   1k
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
Vfcin  fcr   0     0
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc 0 s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

* 1 Tohm from every node to ground gives the nodes between stacked off
* switches a DC path at the power-down operating point; without it the
* operating point of sample 16 at tt_27 failed.
.options rshunt=1e12

.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3)
tran 10n 20u
write mismatch.raw
.endc
.end
