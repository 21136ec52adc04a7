ingotbias wake
* ---------------------------------------------------------------------------
* wake.sp   Whole circuit over three wake cycles
* ---------------------------------------------------------------------------
* ib_seq runs in Icarus through d_cosim. The third wake is preceded by a
* wake that falls during fc and a 250 ns sleep, the shortest sleep case.

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

* ---------------------------------------------------------------------------
* Pin drivers, 2 ns edges through 1 kohm, wake 60 ns off the clock edges
* ---------------------------------------------------------------------------
Vclk   clks  0     pulse(0 {dvdd} 0 2n 2n 123n 250n)
Vrst   rsts  0     pwl(0 0 0.5u 0 0.502u {dvdd})
Vwake  wakes 0     pwl(0 0  1.06u 0  1.062u {dvdd}  7.56u {dvdd}  7.562u 0
+                  13.06u 0  13.062u {dvdd}  19.56u {dvdd}  19.562u 0
+                  25.06u 0  25.062u {dvdd}  26.06u {dvdd}  26.062u 0
+                  26.31u 0  26.312u {dvdd}  32.81u {dvdd}  32.812u 0)
Rclk   clks  clkr  1k
Rrst   rsts  rstr  1k
Rwake  wakes waker 1k
XBclk  clkp  clkr  dvdd 0  sg13g2_buf_1
XBrst  rstp  rstr  dvdd 0  sg13g2_buf_1
XBwake wakep waker dvdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Always-on gates in transistors, sequencer in d_cosim
* ---------------------------------------------------------------------------
* d_cosim draws no supply, so the switched rail carries only its own
* decoupling here; the idle bench holds the sequencer's cells on it.
Xrail  dvdd 0 wakep rstp clkp vsw sclk srst sready pd fc ready  ib_rail
XWRD   ready 0 cparasitic c=50f

* One threshold, so that an edge never hands the flops an unknown level
.model tobits   adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1n fall_delay=1n
.model tovolts  dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=1n t_fall=1n
.model seqmodel d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ib_seq.vvp"]
Abits  [sclk srst] [dclk drst] tobits
Aseq   [dclk drst] [dready] seqmodel
Avolts [dready] [sready] tovolts

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
.include $ROOT/spice/ingotbias.sp
Xdut   vdd 0 pd fc ready s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

.include $ROOT/benches/loads.sp

* The sequencer's outputs are low at the operating point, so it is solved
* awake, where the core and the start-up latch are bistable. 1 Tohm from
* every node to ground gives the nodes between stacked off switches a DC
* path; without it the operating point failed at fs 1.08 V 85 C.
.options rshunt=1e12

.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3)
+ v(wakep) v(fc) v(ready) v(pd) v(vsw) v(xdut.pg) v(xdut.xopen.ngate) v(xdut.xopen.psrc)
tran 5n 38.31u
write wake.raw
.endc
.end
