ingotbias idle
* ---------------------------------------------------------------------------
* idle.sp   Supply current awake and in power-down
* ---------------------------------------------------------------------------
* ib_seq is its synthesised netlist of kit cells here, so its dvdd current
* is real, and clk keeps running through the sleep. The pin drivers sit on
* their own supply dvddin and are not counted.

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
Vrst   rsts  0     pwl(0 0 0.5u 0 0.502u {dvdd})
Vwake  wakes 0     pwl(0 0 1.06u 0 1.062u {dvdd} 6.56u {dvdd} 6.562u 0)
Rclk   clks  clkr  1k
Rrst   rsts  rstr  1k
Rwake  wakes waker 1k
XBclk  clkp  clkr  dvddin 0  sg13g2_buf_1
XBrst  rstp  rstr  dvddin 0  sg13g2_buf_1
XBwake wakep waker dvddin 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Sequencer in kit cells, its output buffers and the circuit
* ---------------------------------------------------------------------------
.include $ROOT/build/seq/ib_seq.spice
Xseq   dvdd 0 clkp rstp wakep pdv fcv readyv  ib_seq
XBpd   pd    pdv    dvdd 0  sg13g2_buf_1
XBfc   fc    fcv    dvdd 0  sg13g2_buf_1
XBrdy  ready readyv dvdd 0  sg13g2_buf_1

.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

* The transistor flops stall the step control at clock edges unless the
* step stays at 0.2 ns or less. reltol 1e-3 and a 1 Tohm shunt on every
* node help as well, and the shunts and gmin add well under 1 nA.
.options reltol=1e-3 rshunt=1e12 gmin=1e-12

.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3) i(vdd) i(vdvdd) v(ready) v(pd)
tran 0.2n 10u
write idle.raw
.endc
.end
