ingotbias mode
* ---------------------------------------------------------------------------
* mode.sp   Output move when the after-ready mode switches in
* ---------------------------------------------------------------------------
* pd, fc and ready come from sources through kit buffers, as ib_rail times
* pd and fc. The circuit wakes from sleep, settles for 10 us, and ready
* then halves the OTA's tail. mode_post.py compares each output's time
* average over two windows, before the switch and 18 us after it, finds
* the largest move of any output in between, and the time after ready
* from which every output stays within 0.05 % of its level at 30 us.

Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

* ---------------------------------------------------------------------------
* Control drivers, 2 ns edges through 1 kohm
* ---------------------------------------------------------------------------
Vpdin  pds   0     pwl(0 {dvdd}  0.1u {dvdd}  0.102u 0)
Vfcin  fcs   0     pwl(0 0  0.1u 0  0.102u {dvdd}  0.7u {dvdd}  0.702u 0)
Vrdin  rds   0     pwl(0 0  10u 0  10.002u {dvdd})
Rpdin  pds   pdr   1k
Rfcin  fcs   fcr   1k
Rrdin  rds   rdr   1k
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1
XBrd   ready rdr   dvdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
.include $ROOT/spice/ingotbias.sp
Xdut   vdd 0 pd fc ready s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

.include $ROOT/benches/loads.sp

.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3) v(ready)
tran 5n 30u
write mode.raw
.endc
.end
