ingotbias supply
* ---------------------------------------------------------------------------
* supply.sp   Output current over the 1.08 V to 1.32 V supply range
* ---------------------------------------------------------------------------
* vdd starts at the corner's value, then steps through the range in 60 mV
* plateaus of 8 us. The load supply follows vdd.

Vdd    vdd   0     pwl(0 {vdd} 14u {vdd} 14.2u 1.08 22u 1.08 22.2u 1.14
+                  30u 1.14 30.2u 1.2 38u 1.2 38.2u 1.26 46u 1.26 46.2u 1.32 54u 1.32)
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     pwl(0 {vdd} 14u {vdd} 14.2u 1.08 22u 1.08 22.2u 1.14
+                  30u 1.14 30.2u 1.2 38u 1.2 38.2u 1.26 46u 1.26 46.2u 1.32 54u 1.32)

* power-down released at 1 us, fc held low
Vpdin  pds   0     pwl(0 {dvdd} 1u {dvdd} 1.002u 0)
Rpdin  pds   pdr   1k
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
Vfcin  fcr   0     0
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc 0 s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3) v(vdd)
tran 10n 54u
write supply.raw
.endc
.end
