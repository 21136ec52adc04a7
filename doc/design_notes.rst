.. ---------------------------------------------------------------------------
.. design_notes.rst   Design failures met while building, with their fixes
.. ---------------------------------------------------------------------------

======================
ingotbias design notes
======================

1. Circuit
==========

Each failure below was seen in a simulation of the first-cut circuit at the
corner named, with its cause and the fix now in the netlists.

1.1 Unfed bias diodes
   The first top level passed iref, isref, ipcas, incas and intail as nets
   of their own, so each diode's drain sat on a net that nothing fed. The
   feeds and their lines are now joined in the top subcircuit (iref is
   ngate, isref is psrc, ipcas is pcas, incas is ncas, intail is nbias).

1.2 Collapse after a one-shot kick (tt_27)
   A kick that sensed ngate overshot the core to 3 uA, because ngate lags
   by 9 pF. The OTA then drove pg to vdd, Cc held nb above na, and the
   whole chain, the OTA's own tail included, settled at zero current. The
   kick now senses na, is armed by every sleep, and is re-armed by a weak
   pull-up whenever the core's current falls away.

1.3 Kick that never released (tt_27)
   A single 0.15 um by 10 um pull-up on the kick's arm node carried about
   0.3 uA, so the kick stayed partly on near 2 uA and the loop relaxed
   between the kick and the OTA. A stack of six such devices and a sense
   device at MN1's density fixed it.

1.4 Loop without margin (tt_27)
   With Cc of 0.1 pF and Rz of 10 kohm the phase margin was minus 80
   degrees. A larger Cc made it worse, because Cc feeds pg forward into
   the OTA's non-inverting input. Rz near 1.2 Mohm, about eight times 1/gm
   of MP2, with Cc of 0.73 pF gave 56 to 65 degrees at the five corners in
   both modes (loop bench, signoff sim at each corner). Cc is now 0.49 pF
   for the wake, which leaves 47.9 to 51.1 degrees (sign-off run in
   .ci/run).

1.5 Bank offset of 7 % (tt_27)
   The uncascoded copy into psrc saw 0.75 V of drain voltage against the
   reference's 0.29 V, and the source bank ran 7 % above the sink bank.
   The reference, that copy and the source diode now carry the outputs'
   cascode. ncas and nbias are fed straight from pg, so that the cascoded
   references cannot hold each other off at start-up.

1.6 Fast-charge legs off density (tt_27)
   The short leg diodes carried 30 % less current than the long reference
   unit at the same gate voltage, and ngate stood 27 mV high at fc release.
   The leg diodes and the psrc legs' NMOS copies are 1.46 times wider than
   the unit's W/L.

1.7 Sink units in triode (ss_m20)
   With the ncas diode at W/L 0.1 the upper device of each sink stack sat
   12 mV inside triode. The diode is now W/L 0.02.

1.8 Leakage with a low dvdd (ff_85)
   With dvdd at 1.08 V and vdd at 1.32 V the pd inverter's PMOS leaked
   9 nA, which took the analog sleep current to 101.4 nA. Its PMOS is now
   0.15 um by 8 um, which gave 95.0 nA.

2. Open failures
================

2.1 Wake settling above 5 us (every corner but ff_85)
   Cc holds about vdd in sleep (pg at vdd, nb at vss) and 0.24 to 0.43 V
   awake. Its charge returns through Rz with a time constant near 0.9 us
   and pulls nb down by more than the branch current, so the OTA drives pg
   low and the core overshoots to 3 to 4 times its current during fc. The
   outputs then settle in 4.5 to 7.0 us. Four attempts were simulated on
   the wake bench at tt_27, and at ss_m20 where named, and none is in the
   netlists.

   a. nb sleeping one PMOS threshold below vdd. nb stayed above na after
      the wake, and the kick and the OTA fought for several microseconds.
   b. Rz shorted while the kick is armed. The same fight followed.
   c. Cc parted from Rz in sleep and its plate held two PMOS thresholds
      below vdd, with nb pulled low while the kick is armed. The start
      relaxed between the kick and the OTA for about 4 us at ss_m20, and
      settling took 7.0 us.
   d. pg joined to nb while fc is high, so that the core runs as a plain
      self-biased beta-multiplier during fast charge. Settling took 8.8 us
      at tt_27.

   e. The kick pulling pg onto a replica diode of two MP units fed by a
      long NMOS, with the precharge of attempt c and a weaker sense device.
      This was the best start: 4.6 to 5.4 us over the five corners, all
      three cycles passing at tt_27 and ss_85. It was not kept, because the
      replica node floats once the kick ends, which lifted the rtn bench's
      null floor to 0.009 %, and the wake and loop benches' operating
      points then converged only through ngspice's transient fallback.

   Two changes that did help are in the netlists. Cc went from 0.73 pF to
   0.49 pF, which shortened Rz Cc to 0.6 us at a cost of about 8 degrees of
   phase margin, and the fast-charge switches went to minimum length, so
   that they inject less charge into ngate and psrc at fc release. Together
   they took the worst settling from 7.0 us to 6.1 us. READY_CYCLES went
   from 9 to 12, so that ready follows the settling where the settling
   is under 4.7 us.

   The start itself relaxes between the kick and the OTA, because a kick
   strong enough to start the core within 0.2 us overshoots it, and the
   overshoot lifts nb far above na. Attempt e shows the direction: a
   bounded kick, a Cc precharge that leaves nb below na at the wake, and a
   replica node that is held rather than left floating.

2.2 Idle transient stops at a clock edge (ff_m20)
   With ib_seq in kit cells, the idle transient stopped with "timestep too
   small" at a clock edge, at the node between the clock source's 1 kohm
   and its buffer, at every corner. Gear and trapezoidal integration,
   reltol 1e-3, maxord 2, gmin, 100 fF or 5 fF of input capacitance and a
   driver without its resistor all stopped within the first 6 us. A step
   bound of 0.2 ns, 1 Tohm shunts and a sine clock squared by its buffer
   let the runs at tt_27, ss_m20, ff_85 and ss_85 through in 7 to 10
   minutes each. The run at ff_m20 still stops at 4.9 us and gives no
   figure. A bound of 0.1 ns did not finish within 10 minutes at ff_85.

2.3 Power-down current at the fast corner (ff_85)
   One idle run at ff_85 gave 1.08 uA on dvdd in sleep with clk running,
   about 50 nA of it from the clock gate's own clock input and the rest
   leakage of the synthesised cells, against 72 nA on vdd from the analog
   blocks (sleep bench). The 100 nA limit cannot be met while the
   sequencer's cells see full dvdd in sleep. Switching the sequencer's
   supply off in sleep, with pd and the isolation of fc and ready in a few
   cells that stay powered, would leave those cells and the analog
   leakage, which still come to more than 100 nA at ff_85.

3. Crossing runs
================

The corners in CI hold slow and cold (ss_m20) and the passives against the
transistors (ff_m20, ss_85). The remaining crossing, fast and hot at low
supply, was run once outside CI with signoff sim at ff_85 and vdd 1.08 V.
Every row that those benches hold was met there: loop phase margin 50.3
degrees, start-up 1.41 uA, output headroom 44 mV, trap step 0.0020 %,
analog sleep current 68 nA, and three of three wake cycles settling within
3.88 us. main_typical does not apply at that corner.

4. Tools
========

4.1 Comparisons in ngspice's control language
   A ``<`` or ``>`` in an ``if`` of a .control block is taken as a
   redirection and writes a file. The benches use ``lt`` and ``gt``.
