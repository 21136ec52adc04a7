ingotbias timer
* ---------------------------------------------------------------------------
* timer.sp   End of the fast charge after wake, ib_rail alone
* ---------------------------------------------------------------------------
* The sequencer's inputs are held low, since fc does not depend on it, so
* the deck runs in seconds at every corner. pd, fc and ready carry the
* rail bench's load estimates. The second wake follows a 250 ns sleep, the
* shortest, after which the timer must have reset.

Vdvdd  dvdd  0     {dvdd}
Vdin   dvddin 0    {dvdd}

* ---------------------------------------------------------------------------
* Pin drivers
* ---------------------------------------------------------------------------
Vwake  wakes 0     pwl(0 0  0.5u 0  0.502u {dvdd}  2.5u {dvdd}  2.502u 0
+                  2.75u 0  2.752u {dvdd})
Rwake  wakes waker 1k
XBwake wakep waker dvddin 0  sg13g2_buf_1
Vrst   rstp  0     {dvdd}
Vclk   clkp  0     0
Vseq   sready 0    0

* ---------------------------------------------------------------------------
* Always-on gates
* ---------------------------------------------------------------------------
Xrail  dvdd 0 wakep rstp clkp vsw sclk srst sready pd fc ready  ib_rail
XWPD   pd    0  cparasitic c=200f
XWFC   fc    0  cparasitic c=30f
XWRD   ready 0  cparasitic c=55f

.control
set num_threads=1
tran 1n 4u
meas tran wake_1 when v(wakep)={0.5*dvdd} rise=1
meas tran wake_2 when v(wakep)={0.5*dvdd} rise=2
meas tran start_1 when v(fc)={0.5*dvdd} rise=1
meas tran start_2 when v(fc)={0.5*dvdd} rise=2
meas tran end_1 when v(fc)={0.5*dvdd} fall=1
meas tran end_2 when v(fc)={0.5*dvdd} fall=2
let fc_start_1 = 1e9*(start_1 - wake_1)
let fc_start_2 = 1e9*(start_2 - wake_2)
let fc_end_1 = 1e6*(end_1 - wake_1)
let fc_end_2 = 1e6*(end_2 - wake_2)
let fc_start_ns = fc_start_1
if fc_start_2 gt fc_start_1
  let fc_start_ns = fc_start_2
end
let fc_end_min_us = fc_end_1
let fc_end_max_us = fc_end_2
if fc_end_2 lt fc_end_1
  let fc_end_min_us = fc_end_2
  let fc_end_max_us = fc_end_1
end
echo "fc_start_ns = $&fc_start_ns"
echo "fc_end_min_us = $&fc_end_min_us"
echo "fc_end_max_us = $&fc_end_max_us"
.endc
.end
