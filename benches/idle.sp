ingotbias idle
* ---------------------------------------------------------------------------
* idle.sp   Supply current awake and in power-down
* ---------------------------------------------------------------------------
* ib_seq is its synthesised netlist of kit cells on the switched rail here,
* so its dvdd current is real, and clk keeps running through the sleep.
* The pin drivers sit on their own supply dvddin and are not counted.
* Wake rises at 0.31 us and ready about 4.7 us later. The half tail's
* cut then ramps over a few microseconds, so the quiescent window is two
* clock periods from 7 us after ready. The power-down window is four
* periods from 1.25 us after wake falls. The supply current still falls
* slowly there, and the window reads about 3 % above the level 3 us later
* at ff_85.

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vdvdd  dvdd   0     {dvdd}
Vdin   dvddin 0     {dvdd}
Vld    vld    0     {vdd}

* ---------------------------------------------------------------------------
* Pin drivers
* ---------------------------------------------------------------------------
* A sine clock, squared by its buffer. Square edges from an ideal pulse
* source stopped the transient at the buffer's input at every corner.
Vclk   clks  0     sin({0.5*dvdd} {0.5*dvdd} 4meg)
Vrst   rsts  0     pwl(0 0 0.1u 0 0.102u {dvdd})
Vwake  wakes 0     pwl(0 0 0.31u 0 0.312u {dvdd} 13.06u {dvdd} 13.062u 0)
Rclk   clks  clkr  1k
Rrst   rsts  rstr  1k
Rwake  wakes waker 1k
XBclk  clkp  clkr  dvddin 0  sg13g2_buf_1
XBrst  rstp  rstr  dvddin 0  sg13g2_buf_1
XBwake wakep waker dvddin 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Always-on gates, sequencer in kit cells on the switched rail
* ---------------------------------------------------------------------------
.include $ROOT/build/seq/ib_seq.spice
Xrail  dvdd 0 wakep rstp clkp vsw sclk srst sready pd fc ready  ib_rail
Xseq   vsw 0 sclk srst sready  ib_seq
* ready pin load
XWRD   ready 0 cparasitic c=50f

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc ready s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

* The transistor flops stall the step control at clock edges unless the
* step is limited. 0.4 ns runs in about half the time of the 0.2 ns that
* earlier netlists needed. 0.5 ns stopped at ff_85 at the clock edge that
* raises ready, once the half tail's ramp had joined ib_start. reltol
* 1e-3, a 1 Tohm shunt and 10 fF on every node help as well; without the
* 10 fF the run stopped at a clock edge. The shunts and gmin add well
* under 1 nA.
.options reltol=1e-3 rshunt=1e12 gmin=1e-12 cshunt=1e-14

.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3) i(vdd) i(vdvdd) v(ready) v(pd) v(vsw)
tran 0.4n 15.31u
write idle.raw
.endc
.end
