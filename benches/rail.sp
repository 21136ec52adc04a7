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
Vwake  wakes 0     pwl(0 0  0.51u 0  0.512u {dvdd}  3.71u {dvdd}  3.712u 0
+                  3.96u 0  3.962u {dvdd}  7.16u {dvdd}  7.162u 0
+                  7.31u 0  7.312u {dvdd}  7.33u {dvdd}  7.332u 0
+                  7.58u 0  7.582u {dvdd}  10.78u {dvdd}  10.782u 0
+                  11.235u 0 11.237u {dvdd}  11.535u {dvdd} 11.537u 0
+                  11.785u 0 11.787u {dvdd}  14.985u {dvdd} 14.987u 0)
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

.control
set num_threads=1
save v(wakep) v(pd) v(vsw) v(srst) v(fc) v(ready) v(sclk) i(vdvdd)
tran 0.2n 15.2u
write rail.raw
.endc
.end
