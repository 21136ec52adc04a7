ingotbias startup
* ---------------------------------------------------------------------------
* startup.sp   Start-up from power-down at full supply
* ---------------------------------------------------------------------------
* The supplies stand at the corner's value from the start and pd is high,
* so the operating point is the power-down state with no current in the
* core. pd falls at 2 us and fc stays low, so only the start-up kick can
* move the core out of that state. A supply ramp is no test of the kick:
* the rising supply starts the core without it.

* ---------------------------------------------------------------------------
* Supplies, steady
* ---------------------------------------------------------------------------
Vdd    vdd   0     {vdd}
Vdvdd  dvdd  0     {dvdd}
Vld    vld   0     {vdd}

* ---------------------------------------------------------------------------
* Pin drivers, 2 ns edge through 1 kohm
* ---------------------------------------------------------------------------
Vpdin  pds   0     pwl(0 {dvdd} 2u {dvdd} 2.002u 0)
Rpdin  pds   pdr   1k
XBpd   pd    pdr   dvdd 0  sg13g2_buf_1
Vfcin  fcr   0     0
XBfc   fc    fcr   dvdd 0  sg13g2_buf_1

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
.include $ROOT/spice/ingotbias.sp
.include $ROOT/benches/loads.sp
Xdut   vdd 0 pd fc 0 s0 s1 s2 s3 o0 o1 o2 o3  ingotbias

* 1 Tohm from every node to ground gives the nodes between stacked off
* switches a DC path at the power-down operating point.
.options rshunt=1e12

* Judged 5 us after the release, the wake limit, and again at 22 us. The
* 20 ns step limit carried the run past a stalled step at the release at
* ff_85 with the start-up devices disabled.
.control
set num_threads=1
save i(vs0) i(vs1) i(vs2) i(vs3) i(vo0) i(vo1) i(vo2) i(vo3) v(pd)
tran 10n 22u 0 20n
write startup.raw
.endc
.end
