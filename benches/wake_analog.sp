ingotbias analog wake
* ---------------------------------------------------------------------------
* wake_analog.sp   Analog blocks over four wakes, no sequencer
* ---------------------------------------------------------------------------
* pd and fc come from sources through kit buffers. fc rises with pd's fall
* and falls 0.5 or 0.7 us after it, the two ends of the fast-charge window
* that ib_rail times. The first wake follows the operating point's sleep.
* The second falls during fc and is followed by a 250 ns sleep, the third
* wake follows it, and the fourth follows a sleep of 200 us. The wake
* bench with the sequencer is the one that judges the wake time.

Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

* ---------------------------------------------------------------------------
* Control drivers, 2 ns edges through 1 kohm
* ---------------------------------------------------------------------------
* wakes at 0.1, 9.0 (aborted), 9.65 and 217 us
Vpdin  pds   0     pwl(0 {dvdd}  0.1u {dvdd}  0.102u 0  8u 0  8.002u {dvdd}
+                  9u {dvdd}  9.002u 0  9.4u 0  9.402u {dvdd}
+                  9.65u {dvdd}  9.652u 0  17u 0  17.002u {dvdd}
+                  217u {dvdd}  217.002u 0)
Vfcin  fcs   0     pwl(0 0  0.1u 0  0.102u {dvdd}  0.6u {dvdd}  0.602u 0
+                  9u 0  9.002u {dvdd}  9.4u {dvdd}  9.402u 0
+                  9.65u 0  9.652u {dvdd}  10.35u {dvdd}  10.352u 0
+                  217u 0  217.002u {dvdd}  217.7u {dvdd}  217.702u 0)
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

* 1 Tohm from every node to ground, as in the wake bench; without it a
* start-up with the tail feed stopped at 0.5 us at ss_m20 (timestep too
* small at pd)
.options rshunt=1e12

* ---------------------------------------------------------------------------
* Transient
* ---------------------------------------------------------------------------
* A 20 ns step bound keeps the 200 us sleep to a few thousand points; the
* step control still crowds the points at every edge.
.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3)
+ v(pd) v(fc) v(xdut.pg) v(xdut.xopen.na) v(xdut.xopen.nb) v(xdut.xopen.ngate)
+ v(xdut.xopen.psrc) v(xdut.xopen.nbias) v(xdut.xopen.nc) v(xdut.xopen.xstart.arm)
+ v(xdut.xopen.xstart.tw)
tran 5n 224u 0 20n
write wake_analog.raw
.endc
.end
