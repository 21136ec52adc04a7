ingotbias powerup
* ---------------------------------------------------------------------------
* powerup.sp   First wake after the supplies ramp from 0 V
* ---------------------------------------------------------------------------
* Every node starts at 0 V. wake is high throughout and rst_n is held low
* for the datasheet's hold after both supplies are in range, so the wake
* starts from a sleep that began at 0 V rather than from an awake state.

.param hold = 1u
.param ramp = 10n

* ---------------------------------------------------------------------------
* Supplies, 0 V to the corner's value in 10 ns
* ---------------------------------------------------------------------------
Vdd    vdd   0     pwl(0 0 {ramp} {vdd})
Vdvdd  dvdd  0     pwl(0 0 {ramp} {dvdd})
Vld    vld   0     pwl(0 0 {ramp} {vdd})

* ---------------------------------------------------------------------------
* Pin drivers, 2 ns edges through 1 kohm
* ---------------------------------------------------------------------------
* rst_n rises 10 ns after a clock edge for any hold of whole periods.
Vclk   clks  0     pulse(0 {dvdd} 0 2n 2n 123n 250n)
Vrst   rsts  0     pwl(0 0 {ramp+hold} 0 {ramp+hold+2n} {dvdd})
Vwake  wakes 0     pwl(0 0 {ramp} {dvdd})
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
* ready pin's wire and the tail cut's inverter, as in the wake bench
XWRD   ready 0 cparasitic c=50f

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

* DC path for nodes between stacked off switches, as in the wake bench
.options rshunt=1e12

* Judged over the 10 us after rst_n's rise, which a hold of up to 1.4 us
* leaves inside the run
.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3)
+ v(rstp) v(wakep) v(fc) v(ready) v(pd) v(vsw) v(xdut.pg)
+ v(xdut.xopen.ngate) v(xdut.xopen.psrc)
tran 5n 11.5u uic
write powerup.raw
.endc
.end
