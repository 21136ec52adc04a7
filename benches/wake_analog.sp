ingotbias analog wake
* ---------------------------------------------------------------------------
* wake_analog.sp   Analog blocks over three wakes, no sequencer
* ---------------------------------------------------------------------------
* pd and fc come from sources through kit buffers, timed as ib_seq times
* them for a wake 60 ns after a clock edge, so the deck runs in seconds and
* serves while designing. The second wake falls during fc and is followed
* by a 250 ns sleep. The wake bench with the sequencer is the one that
* judges the wake time.

Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

* ---------------------------------------------------------------------------
* Control drivers, 2 ns edges through 1 kohm
* ---------------------------------------------------------------------------
Vpdin  pds   0     pwl(0 {dvdd}  0.1u {dvdd}  0.102u 0  8u 0  8.002u {dvdd}
+                  9u {dvdd}  9.002u 0  10u 0  10.002u {dvdd}
+                  10.25u {dvdd}  10.252u 0)
Vfcin  fcs   0     pwl(0 0  0.79u 0  0.792u {dvdd}  1.79u {dvdd}  1.792u 0
+                  9.69u 0  9.692u {dvdd}  10u {dvdd}  10.002u 0
+                  10.94u 0  10.942u {dvdd}  11.94u {dvdd}  11.942u 0)
Rpdin  pds   pdr   1k
Rfcin  fcs   fcr   1k
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
.include $ROOT/spice/ingotbias.sp
Xdut   vdd 0 pd fc 0 s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

.include $ROOT/benches/loads.sp

.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3)
+ v(pd) v(fc) v(xdut.pg) v(xdut.xopen.na) v(xdut.xopen.nb) v(xdut.xopen.ngate) v(xdut.xopen.psrc)
tran 5n 17.25u
write wake_analog.raw
.endc
.end
