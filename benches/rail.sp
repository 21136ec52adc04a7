ingotbias rail
* ---------------------------------------------------------------------------
* rail.sp   Sequencer rail through wakes, short sleeps and an abort
* ---------------------------------------------------------------------------
* ib_rail with the synthesised sequencer in kit cells on vsw. Full wakes
* fall at four phases of the clock, two of them after a 250 ns sleep that
* follows a wake falling while the rail rises or during the fast charge.
* pd, fc and ready carry the analog blocks' gate loads as estimates, not
* the blocks themselves.

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
Vdvdd  dvdd   0     {dvdd}
Vdin   dvddin 0     {dvdd}

* ---------------------------------------------------------------------------
* Pin drivers
* ---------------------------------------------------------------------------
* A sine clock squared by its buffer, rising through half dvdd at every
* multiple of 250 ns
Vclk   clks  0     sin({0.5*dvdd} {0.5*dvdd} 4meg)
Vrst   rsts  0     pwl(0 0 0.3u 0 0.302u {dvdd})
Vwake  wakes 0     pwl(0 0  0.51u 0  0.512u {dvdd}  6.21u {dvdd}  6.212u 0
+                  6.46u 0  6.462u {dvdd}  12.16u {dvdd}  12.162u 0
+                  12.31u 0  12.312u {dvdd}  12.33u {dvdd}  12.332u 0
+                  12.58u 0  12.582u {dvdd}  18.28u {dvdd}  18.282u 0
+                  18.735u 0 18.737u {dvdd}  19.035u {dvdd} 19.037u 0
+                  19.285u 0 19.287u {dvdd}  24.985u {dvdd} 24.987u 0)
Rclk   clks  clkr  1k
Rrst   rsts  rstr  1k
Rwake  wakes waker 1k
XBclk  clkp  clkr  dvddin 0  sg13g2_buf_1
XBrst  rstp  rstr  dvddin 0  sg13g2_buf_1
XBwake wakep waker dvddin 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Always-on gates and sequencer
* ---------------------------------------------------------------------------
.include $ROOT/build/seq/ib_seq.spice
Xrail  dvdd 0 wakep rstp clkp vsw sclk srst sready pd fc ready  ib_rail
Xseq   vsw 0 sclk srst sready  ib_seq

* gate loads of ib_start on pd and fc, and the ready pin with the tail
* cut's inverter
XWPD   pd    0  cparasitic c=200f
XWFC   fc    0  cparasitic c=30f
XWRD   ready 0  cparasitic c=55f

* As in the idle bench: without 10 fF on every node the transient stopped
* at a clock edge.
.options reltol=1e-3 rshunt=1e12 gmin=1e-12 cshunt=1e-14

* 0.2 ns step limit: at 0.4 and 0.5 ns the step collapsed at a clock
* edge at ff_85.

.control
set num_threads=1
save v(wakep) v(pd) v(vsw) v(srst) v(fc) v(ready) v(sclk) i(vdvdd)
tran 0.2n 25.2u
write rail.raw
.endc
.end
