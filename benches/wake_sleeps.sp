ingotbias wake after long sleeps
* ---------------------------------------------------------------------------
* wake_sleeps.sp   Wakes after 200 us sleeps, clock running and stopped
* ---------------------------------------------------------------------------
* The first wake starts the circuit from its operating point. The second
* follows a 200 us sleep with the clock running, the third a 200 us sleep
* with the clock stopped from 0.3 us after wake falls to 0.8 us before it
* rises. ib_seq runs in Icarus through d_cosim, as in the wake bench.

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

* ---------------------------------------------------------------------------
* Pin drivers, 2 ns edges through 1 kohm, wake 60 ns off the clock edges
* ---------------------------------------------------------------------------
* The clock is two sources in series: 858 periods that end 0.3 us after
* the second sleep begins, and a restart 0.8 us before the third wake. A
* source that stops leaves the step control free in the stopped span,
* where a gated clock's edges still cut the steps.
Vclk   clka  0     pulse(0 {dvdd} 0 2n 2n 123n 250n 858)
Vclk2  clks  clka  pulse(0 {dvdd} 413.25u 2n 2n 123n 250n)
Vrst   rsts  0     pwl(0 0 0.5u 0 0.502u {dvdd})
Vwake  wakes 0     pwl(0 0  1.06u 0  1.062u {dvdd}  7.56u {dvdd}  7.562u 0
+                  207.56u 0  207.562u {dvdd}  214.06u {dvdd}  214.062u 0
+                  414.06u 0  414.062u {dvdd}  420.56u {dvdd}  420.562u 0)
Rclk   clks  clkr  1k
Rrst   rsts  rstr  1k
Rwake  wakes waker 1k
XBclk  clkp  clkr  dvdd 0  sg13g2_buf_1
XBrst  rstp  rstr  dvdd 0  sg13g2_buf_1
XBwake wakep waker dvdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Always-on gates in transistors, sequencer in d_cosim
* ---------------------------------------------------------------------------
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

* Solved awake, as in the wake bench; the 1 Tohm shunt gives the nodes
* between stacked off switches a DC path.
.options rshunt=1e12

* A 20 ns step limit, four times the wake bench's, keeps the stopped span
* short. The first wake settled within 3 ns of the wake bench's at tt_27.
.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3)
+ v(wakep) v(clkp) v(fc) v(ready) v(pd) v(xdut.pg) v(xdut.xopen.ngate) v(xdut.xopen.psrc)
tran 5n 426.06u 0 20n
write wake_sleeps.raw
.endc
.end
