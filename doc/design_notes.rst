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
   both modes (loop bench, signoff sim at each corner). Cc was then cut to
   0.49 pF for the wake, which left 47.9 to 51.1 degrees in the sign-off
   run of that netlist. Section 2.2 gives the compensation that followed,
   Cc of 0.38 pF with a load on na and a damper on pg.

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

1.9 Sink reference and units near triode (ff_85, ff_m20)
   The first bank's ncas diode, 0.2 um wide, did not track the units, and
   left the sink units 7 mV above saturation at ff_m20 and the sink
   reference unit in triode. The reference unit's drain can stand no
   higher than its own gate, and with units of W/L 0.375 that gate sat only
   44 mV above the unit's saturation voltage at ff_85. The sink unit is now
   three 6 by 8 um devices (W/L 0.25), the sink reference is a plain diode,
   and ncas comes from a copy of the output cascode standing on 0.94 Mohm
   of rppd at 0.25 uA.

1.10 Copy of another shape (tt_27)
   A copy into psrc of twice a unit's area, four 8.5 by 8.5 um devices of
   the unit's W/L, carried 11 % more than a unit, and the between-bank
   sigma read 11 %. Copies are now unit stacks.

1.11 Quarter copies of narrow devices (tt_27)
   The 0.25 uA copy feeding the pcas replica, two 1.25 by 10 um devices,
   carries 24 % less than a quarter unit, and a 1.25 um wide PMOS replica
   fed by it left the source units 2 mV above saturation at ss_m20. The
   source bank's replica is now a 10 by 6 um unit and a 5 by 0.5 um
   cascode at a quarter of the outputs' density, which also keeps the
   NMOS copy 61 mV out of saturation at ss_85.

1.12 Source reference without its cascode (tt_27)
   With a plain diode as the source reference, the reference unit sat
   136 mV further from saturation than the outputs, and the source bank
   ran 0.58 % below the sink bank at tt_27. The mean square pair
   difference over six samples rose from 0.62 to 0.89 %2. The cascode is
   back on the source reference.

2. Wake
=======

2.1 Wake settling above 5 us (fixed)
   The first start-up settled in 4.5 to 7.0 us, 6.11 us at ff_m20 after
   the 250 ns sleep. Cc held about vdd in sleep (pg at vdd, nb at vss)
   against 0.24 to 0.43 V awake, so at wake the drop of pg was coupled into
   nb, the OTA saw nb far below na and drove pg lower, and the core
   overshot until Cc had recharged through Rz. The kick's pull-up carried
   29 % of MN1's current at ff_m20, so every undershoot re-armed it, and
   the OTA's tail, fed from pg, collapsed whenever the core was starved.

   The start-up now in the netlists settles in 2.20 to 3.52 us on the
   wake bench over the five corners (section 4 of the datasheet names the
   run). A latch set by pd arms the kick in sleep. While armed, a PMOS
   diode pins pg near its final level, 390 um of rppd draws the kick from
   pg into na, nb is tied to na and Cc's lower plate follows na, so that
   Cc takes close to its awake charge with the loop open. A timer and the
   current in na clear the latch, Cc's plate joins Rz, and nothing
   re-arms the kick while awake. Cc is shorted in sleep.

   Every attempt is listed below with its cause. Attempts a to e belong to
   the first landing and were run on the wake bench. Attempts f to ad
   were run on the analog wake deck (the timing and loads of
   benches/wake_analog.sp, pd and fc from sources), at ss_m20 and ff_m20
   and at all five corners once promising. Attempts f to s followed a
   Cc precharge, attempts t to ad a Cc charge held through sleep, and the
   two were tried side by side.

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
      4.6 to 5.4 us over the five corners. The replica node floated once
      the kick ended, which lifted the rtn bench's null floor to 0.009 %.
   f. Cc on na from sleep, kick into nbias, na sensed. The drop of pg
      pulled na to -0.35 V through Cc, the kick-biased OTA saw nb above na
      and held pg up, and at ss_m20 the output was 0.004 uA at 7.9 us.
   g. Cc shorted in sleep and joined to na at wake. Charge sharing lifted
      na to 0.48 V at once and tripped the sense within 70 ns. The core
      overshot and then sat starved at 0.05 uA (ff_m20) while Cc held nb
      above na.
   h. A half-size copy of MP1 over MN1 as the level for Cc's plate. The
      0.3 by 0.13 um NMOS switches barely conducted at ss_m20, Cc's charge
      lifted the copy's node to 0.45 to 0.5 V, and Cc was 0.1 to 0.17 V
      short at the hand-off.
   i. Trip on the OTA's own decision, a mirror copy against a share of the
      tail. It fired when nb crossed na, with pg 0.15 V below its final
      level, and the core was several times over its current.
   j. pg diode and na sense without a timer. At ss_m20 the latch never
      cleared and the output stuck at 0.44 uA. At ff_m20 the charge step
      on na cleared it at once.
   k. Timer-only clear with the OTA strongly biased during the kick. The
      OTA sank pg hard while na was pumped, and pg overshot.
   l. A tail floor, rppd from vdd into nbias while awake. ff_m20 died at
      0.006 uA, because a stronger OTA holds a wrong decision harder.
   m. A second precharge phase with nb tied to na through 200 to 300 kohm.
      The core's imbalance is about 0.06 uA, so pg moved only 40 mV in
      0.3 us, and with a tail boost the OTA slammed pg.
   n. The kick from a 0.15 by 10 um NMOS. Its current spread 0.43 to 1.74
      times the final current over the corners. rppd, now used, spreads
      about two times.
   o. Rz bypassed to damp the ringing. The loop went unstable (-68 degrees
      at ff_m20).
   p. The sleep replica stack of the plan. At a few nA it needs devices
      about 250 times smaller than MP1 and MN1 and a bounded current that
      sleep does not have. Analysed, not simulated.
   q. Single short off-switches. The sleep current reached 91.3 nA at
      ff_85, 11.8 nA of it in one 1 by 0.5 um NMOS. The switches are now
      stacked 1 um devices.
   r. The kick into vss, with na's cmim. na charged too slowly and the
      clear came at 1.14 us at ss_m20.
   s. The wider OTA pair before the damper on pg was enlarged. pm_deg fell
      to 54.34 at ff_85.
   t. The hold with a strong kick, switches closed at the trip. The kick
      drove pg 0.2 to 0.3 V past its final level, and Cc's charge then
      starved the core: 6.5 to 7.9 us.
   u. Cc onto na during fc. ff_m20 took 4.56 and 5.89 us, and the
      fast-charge margin fell to 45 degrees.
   v. nb tied to na while armed, with a weaker kick. 4.1 to 5.7 us, because
      na charges slowly through its gate capacitance.
   w. The hold alone, with a trip at two thirds of MP1's current. Held
      wakes took 2.9 to 3.7 us, but from the leaked state, Cc at zero,
      3.7 to 7.9 us. The held charge at ff_85 drifted 2.0 mV in 1 ms and
      29.6 mV in 20 ms, so it stands for sleeps of a few tens of
      milliseconds at most.
   x. A resistor and diode clamp on pg with Cc equalised while clamped. The
      clamp's level was -13 to +59 mV off over the corners: up to 5.2 us.
   y. An equalising window onto na with the OTA tail boosted. The loop
      rang during the window: up to 4.66 us.
   z. A window onto nb without Rz: unstable, 5.7 to 8 us. A window onto
      ngate: 4.0 to 6.4 us.
   aa. Rz partly bypassed after the trip. At ff_85 the core stayed at
       0.03 uA.
   ab. The core run as a plain beta-multiplier during the kick. It settled
       with a time constant near 1.5 us and 17 % high.
   ac. Windows of other lengths. Each of 4 by 2, 8 by 4 and 8 by 8 um ramp
       capacitors failed one cold corner.
   ad. The hold with a valid flag that picks an equalising window after a
       lost hold. Every corner settled within 3.81 us on the wake bench,
       but from Cc at zero ss_m20 took 4.15 us, the circuit was the more
       complex of the two, and the OTA tail kept 26 to 51 mV of headroom
       only. It was not kept.
   ae. The kept start-up with the first landing's sink units, diode 3 by
       3 um and leg diodes 2.2 by 4 um, settled in up to 3.88 us at
       ss_m20, where ngate stood 29 mV high at fc release. The pg diode is
       now 2 by 3 um and the leg diodes 1.6 by 4 um, which gave 2.11 to
       3.52 us on the analog wake deck.
   af. Leg diodes of 2 by 8 um, near the unit's shape, carried less than a
       unit, and ngate stood 10 to 33 mV high at fc release: up to 4.13 us.
   ag. PMOS leg copies of 3 by 6 um, MP3's own shape. Their gates loaded
       pg, which then missed its level at fc release by up to 96 mV: up
       to 4.73 us.

2.2 Loop margin with a pessimistic nb load
   With 25 fF on nb the first landing's loop kept 42 to 48 degrees. A
   larger Cc raised it slowly (52 to 55 degrees at 1.0 pF) and Rz of 0.8
   or 1.6 Mohm lowered it. The loop now keeps 59 to 69 degrees with Cc of
   0.38 pF, 0.29 pF of cmim on na, which slows the core's positive path
   through MN2, and a damper of 0.36 Mohm and 0.38 pF on pg. Part of the
   margin comes from the kick's rppd hanging on pg, whose removal cost
   about 6 degrees in a trial.

2.3 Power-down current at the fast corner (fixed)
   One idle run of the first landing at ff_85 gave 538 nA in sleep with
   clk running, 465 nA of it on dvdd: leakage of the sequencer's 41 kit
   cells between clock edges, the clock itself, and 22 nA of gate current
   into the thin-oxide switches that pd holds on in ib_start. The analog
   blocks drew 72.5 nA on vdd, 35 nA of it through the OTA's tail.

   The sequencer now sits on a rail, vsw, that a thick-oxide header
   switches off in sleep and a pull-down holds at vss. ib_rail, a block of
   sg13_hv gates on dvdd, makes pd from wake and rst_n, holds the
   sequencer's reset until the rail is valid, gives it a clock only
   between pd's fall and ready, and clamps fc and ready low whenever the
   sequencer is held in reset. sg13_hv devices draw no gate current in the
   kit's models and leak about 0.01 nA per um at ff_85, against 2 to 13 nA
   for sg13_lv. The first idle run of the switched rail at tt_27 read
   5.0 nA in sleep, 2.7 nA of it on dvdd (signoff sim, idle bench, tt_27,
   commit 98a4901), and 68.8 nA at ff_85, 21.5 nA of it on dvdd, most of
   that gate current into ib_start's switches.

   In ib_start the switches that pd holds on in sleep (na, nb, ngate,
   ncas, nbias, the pdb inverter's pull-down and the timer's reset) are
   now sg13_hv, sized for the same on resistance at ss_m20. The ngate
   switch, 8 by 0.45 um, takes ngate from 0.37 V to 3 mV in about 50 ns
   at ss_m20. The fcb inverter's pull-down, the OTA's tail cut and the
   latch's hold switch are thick-oxide too, and a thick-oxide switch on
   pdb cuts the latch's clear path in sleep. The sleep bench at ff_85 then
   read 23.2 nA on vdd against 49.4 nA, and 26.9 nA in the split-supply
   case against 53.1 nA (signoff sim, sleep bench, commit f8eb2d3). The
   loop, headroom, start-up and wake figures moved by less than 0.5
   degree, 0.4 mV, nothing and 0.04 us.

   Three changes were tried and not kept. Thick-oxide pull-ups on pg, psrc
   and pcas let go at a lower pdb, the lines left reset early, and the
   wake after the 250 ns sleep took 3.6 us at ff_m20 against 2.5 us. A
   thick-oxide PMOS in the pdb inverter lifted pdb twice as fast, and the
   same wake took 3.4 us. Minimum-length devices in the Cc switch stacks
   and the kick saved 7.7 nA but added gate area on na and Rz, and the
   loop's unity-gain frequency fell by 7 % at ff_m20.

   The table below gives each block's share of the sleep current at ff_85
   from the sleep bench (commit f8eb2d3), in nA. Each supply's current is
   traced to the device with the largest voltage drop on its path. dvdd
   there holds only the bench's pd and fc buffers. The idle bench's dvdd
   figure in the datasheet holds ib_rail and the sequencer's rail.

   .. list-table::
      :header-rows: 1

      * - Block
        - vdd
        - vdd, dvdd at 1.08 V
        - vld
      * - ib_core
        - 0.54
        - 0.54
        - 0
      * - ib_ota
        - 0.50
        - 0.50
        - 0
      * - ib_start, inverters
        - 0.45
        - 3.38
        - 0
      * - ib_start, power-down switches (gates)
        - 0.98
        - 0.98
        - 0
      * - ib_start, latch and keeper
        - 0.27
        - 0.27
        - 0
      * - ib_start, timer
        - 0.00
        - 0.79
        - 0
      * - ib_start, kick
        - 2.48
        - 2.49
        - 0
      * - ib_start, fast-charge legs
        - 2.78
        - 2.78
        - 0
      * - ib_start, Cc switches
        - 6.96
        - 6.96
        - 0
      * - ib_start, bias feeds
        - 0.14
        - 0.14
        - 0
      * - ib_sink, copies into psrc and pcas
        - 6.85
        - 6.85
        - 0
      * - ib_source, outputs into their loads
        - 1.22
        - 1.22
        - 0
      * - sink outputs, from the load supply
        - 0
        - 0
        - 22.13
      * - total
        - 23.17
        - 26.89
        - 22.13

   In the CI run of commit 14adf1e the idle bench read 24.8 nA at ff_85
   with clk running, 1.1 nA of it on dvdd, against the 100 nA limit and the
   60 nA aim, and the split-supply case 26.7 nA on vdd.

2.4 Sequencer in d_cosim without a reset (tt_27)
   With the sequencer's reset taken straight from its rst_n port, the
   wake bench's d_cosim sequencer never raised fc. Icarus made the
   internal reset an alias of the port, and a port that starts low gives
   no edge, so the flops kept their unknown start. The reset is now the
   inverse of rst_n, a gate whose output changes at time zero, as the
   former wake and rst_n gate did.

2.5 Rail left high by a short sleep (ss_m20)
   A 0.3 by 1 um pull-down left the rail at 0.80 V after the 250 ns
   sleep, above the detector's trip, so run rose 12 ns after wake with the
   rail at 77 % of dvdd, and a 20 ns wake released the sequencer. A 1 by
   0.45 um pull-down takes the rail below the trip within about 60 ns,
   and every wake of the rail bench then waits for a fresh ramp.

2.6 Rail droop at clock edges (ff_85)
   With 2 pF of decoupling the rail dipped to 87 % of dvdd at a clock edge
   at ff_85 in the rail bench, and to 89 % with 3 pF. The dip lasts about
   a nanosecond. The bench's 10 fF on every node (section 2.7) adds about
   2.5 pF of switched capacitance to the sequencer's cells, so a real
   dip is smaller. The rail keeps 3 pF, and the row rail_droop holds it at
   85 % of dvdd or more.

2.7 Idle transient stops at a clock edge (fixed)
   With ib_seq in kit cells, the idle transient stopped with "timestep too
   small" at a clock edge, at the node between the clock source's 1 kohm
   and its buffer, at every corner. Gear and trapezoidal integration,
   reltol 1e-3, maxord 2, gmin, 100 fF or 5 fF of input capacitance and a
   driver without its resistor all stopped within the first 6 us. A step
   bound of 0.2 ns, 1 Tohm shunts and a sine clock squared by its buffer
   let the runs at tt_27, ss_m20, ff_85 and ss_85 of the first landing
   through, and the run at ff_m20 stopped at 4.9 us.

   With the start-up of this change, the CI run of commit 2559a6f gave a
   figure at ff_m20 and stopped at ff_85 at 3.6 us. The stop moves with
   the step sequence: the same deck at ff_85 ran through to 5 us when only
   its end time was changed. Runs made outside CI with a step bound of
   1 ns (with the sine clock, with a 2 ns pulse clock, and with reltol
   1e-4), with maxord 1, with itl4 100, abstol 1e-10 or gmin 1e-10, each
   stopped at one or more corners, and a deck holding only the sequencer,
   its buffers and the pin drivers stopped as well. The fault lies with the
   kit cells' transients, not with the analog blocks.

   ngspice's cshunt option, a capacitor from every node to ground, let the
   runs through. With 1 fF the old idle deck ran to its end at ff_85 and
   ff_m20, but a deck of ib_rail and the sequencer alone stopped at 1.9 us.
   With 10 fF that deck, the idle deck and the rail deck ran to their ends.
   The idle and rail benches carry 10 fF on every node. It adds switched
   capacitance to the clock's nodes, so the dvdd current awake reads high.
   A step bound of 1 ns in place of 0.2 ns, which would have cut the idle
   run from about 16 to 5 minutes, ran through at tt_27 and ff_m20 but
   stopped at a clock edge at ss_85, so the bound stays 0.2 ns.


2.8 Idle bench past its time-out (tt_27)
   In the first full sign-off run of this change the idle run at tt_27 had
   not finished after 25 minutes. It ran beside the 16 new mismatch runs of
   the wake bench, and the start-up block's extra nodes made a 3 us stretch
   of the deck 20 % slower (4.1 against 3.4 minutes, run alone). The idle
   windows were shortened (quiescent 6.0 to 6.5 us, power-down 8.5 to
   10 us, 10 us in all) and the idle and wake benches are listed first, so
   that their runs start first. The CI run of commit 2559a6f then took
   20 min 36 s.

2.9 Outputs set by leakage-defined nodes (ss_85)
   The first sign-off run with the thick-oxide switches stopped the trap
   enumeration at ss_85: its null states, which solve the same circuit
   from starts 0.5 to 2 mV apart, spread by 0.0035 % against the 0.001 %
   floor. Five of 32 settled on a second solution. The nodes between the
   fast-charge legs' switches and their copies were set by the off
   switches' leakage alone, 6 mV apart on psrc's legs and 0.26 mV on
   ngate's, and the leakage that the copies then passed into the lines
   moved the outputs. A thick-oxide switch below psrc's copies made it
   worse (78 mV, 0.0054 %), because its leakage was smaller still. Every
   leg's switch now sits next to its line, with its copy between it and
   the rail, so that the copy holds the node at the rail while fc is low,
   and the floor at ss_85 fell to 3e-6 % (signoff sim, rtn bench). The
   ngate legs' PMOS copies now stand in inversion with no current while fc
   is low, so their gates load pg more: the loop's unity-gain frequency at
   ff_m20 fell from 942 to 714 kHz, with 66 degrees kept, and the wake took
   3.56 us at ff_m20 and 3.79 us at ss_m20 against 2.48 and 3.56 us
   (signoff sim, wake bench). Switches of 0.3 um in place of 1 um, for less
   charge into the lines at fc release, changed these by 0.04 us.

   With this change every operating point of the unit test that puts 1 mV
   on MP3 in the whole circuit at tt_27 (tests/test_trap.py) failed direct
   convergence, gmin and source stepping, and came from ngspice's transient
   fallback. The output then moved by 3.3 % against the 0.58 % that MP3's
   gm/ID gives, and the vdd current by 3.5 uA between the two points. The
   cause was not found. The test stood as an expected failure, listed in
   signoff/pending, until the layout change of section 6.6, after which
   it passes.

2.10 Rail bench's fc window (ss_m20)
   In the first CI run with the rail bench, rail_wakes read 4 of 5 at
   ss_m20. The post script took fc's rise as late when it came more than
   three clock periods and 150 ns after wake, but run itself rose 178 ns
   after wake there, and the sequencer took its third gated edge 248 ns
   after run, as designed. The script now finds fc's rise on the third
   clock edge after run, or the fourth when run lands within the clock
   gate's set-up time of an edge, within 20 ns. In that run every wake at
   both corners took the third edge.

2.11 Unit tests without the thick-oxide models
   The first CI run after the thick-oxide switches stopped at make test:
   the corner headers of tests/test_trap.py and tests/test_model_fit.py
   named only the thin-oxide model library. They now name both, as the
   sign-off headers do.

2.12 First wake after power-up past 5 us (ff, -20 C, 1.32 V)
   The datasheet asked for rst_n held low for 250 ns after the supplies
   are in range, the shortest sleep. The powerup bench ramps vdd and dvdd
   from 0 V in 10 ns and releases rst_n after that hold. With fast
   transistors at -20 C, vdd and dvdd at 1.32 V and res and cap at wcs,
   the sourcing outputs settled 5.140 us after rst_n, against the 5 us
   wake limit, and the sinking ones 4.871 us.

   After an awake period 250 ns of sleep is enough, since the nodes start
   near their levels. From 0 V the circuit has not reached its sleep
   state by then. At rst_n's rise the OTA's diode node stood at 1.040 V
   against 1.087 V after a 1 us hold, nz 17 mV above vss, and the sinking
   outputs still carried 5.3 % of their final current while their loads
   charged. The wake so started deeper in the starved phase after fc. A
   sourcing output reached 40.7 % of final 2 us after rst_n, against
   50.8 % after the 1 us hold.

   The datasheet now asks for a hold of at least 1 us, and the bench and
   its row powerup_wake run at that hold. The row read 4.678 us in the CI
   run of commit 523b126. The figures below are from
   signoff sim runs of the bench as committed in 46e584f, each hold set
   with --at. At the 1 us hold the same bench read 2.70 to 3.08 us at the
   five corners with their own supplies, at most 4.16 us at the other
   corners with vdd and dvdd at 1.32 V, and at most 4.68 us with split
   supplies at ss_m20, ff_m20 and ss_85.

   ======================  ====================  ==========================
   Hold after the ramp     Settling at ff_m20,   Output error when ready
                           1.32 V                rises
   ======================  ====================  ==========================
   250 ns                  5.140 us              3.02 %
   500 ns                  4.771 us              1.09 %
   750 ns                  4.694 us              0.84 %
   1 us                    4.678 us              0.79 %
   1.4 us                  4.674 us              1.29 %
   ======================  ====================  ==========================

   ready rose 4.745 us after rst_n at every hold but the longest, whose
   rst_n rises 160 ns after a clock edge rather than 10 ns, and there it
   rose 4.595 us after. ready's count is not retimed (section 3.4).

3. Open failures
================

3.1 Quiescent current at the hot corners (ff_85, ss_85, met since 7.3)
   The after-ready mode of section 7.3 brought the row under its limit.
   Before it, the circuit read 6.54 uA at ff_85 and 6.23 uA at ss_85 on
   the idle bench (CI runs of commit 14adf1e and, with the extracted core
   and OTA, of commit 43d6986), against the 6 uA that the project row
   quiescent_corners holds at every corner. The outputs carry about
   1.4 uA each there, and the analog blocks draw about 4.4 times the
   output current, as at tt_27. The attempts below came before that mode.

   Three attempts were made on the netlists before the switched rail, where
   the idle bench read 6.70 uA at ff_85 and 6.28 uA at ss_85. The core
   branches and the two references were left alone, so the cut had to
   come from the OTA tail and the three bias feeds. The quick figure below
   is the vdd current less the four sourcing outputs, from a deck of the
   awake circuit without the sequencer (pd and fc low, 15 us, mean of the
   last 2 us). It read 6.21 uA at ff_85 and
   6.23 uA at ss_85 before the change.

   a. OTA tail at 0.25 uA: the nbias feed a 0.75 by 6 um copy of MP3,
      0.125 uA, with the tail units and their diode unchanged. Quick figure
      5.70 uA at ff_85 and at ss_85. The loop kept 59.8 degrees or more
      (loop bench, five corners), but the wake took 4.21 us at ss_m20 and
      3.82 us at ff_m20 (wake bench, against 3.52 and 2.47 us before).
      With a feed of two 1.5 by 6 um devices in series instead, the loop
      bench's fast-charge operating point failed at tt_27. Dropped.
   b. The nbias, ncas and pcas feeds at half their current, each line held
      by a replica of half the width (tail diode 2 by 2 um, ncas replica
      1.25 um wide on twice the rppd, pcas replica 5 by 6 um and 2.5 by
      0.5 um on a copy of four 1.25 by 10 um devices in series). Quick
      figure 5.79 uA at ff_85 and 5.90 uA at ss_85, and the analog wake
      deck settled in 4.12 us at ss_m20. Singly on that deck at ss_m20 the
      nbias half cost 0.49 us, the ncas half 0.11 us and the pcas half
      0.05 us. The narrow replicas moved ncas by +12 mV at ss_85 and pcas
      by +8 mV towards vdd at ff_85. A variant with the ncas replica at
      full width left 41.7 mV on the upper device of the pcas copy at
      ss_85 and 44.9 mV on the source reference unit at ff_85 (headroom
      bench). Dropped.
   c. Not taken into the netlists. The tail units are 2 by 1 um, a quarter of the first tail's
      gate area, on a 4 by 0.25 um diode. The diode's short length has the
      higher threshold, so the tail's current rises less with temperature:
      0.43 uA at ss_m20 and 0.29 uA at ff_m20, where the wake is slowest,
      against 0.53 uA at ss_85 and 0.40 uA at ff_85 (the first tail drew
      0.34, 0.37, 0.78 and 0.83 uA there). The small tail lets nbias rise
      at wake on half the feed. The nbias and ncas feeds carry 0.125 uA,
      each two 1.5 by 6 um devices in series. The ncas replica keeps its
      width and stands on 13 rppd segments in place of 6, whose extra
      20 mV make up its lower Vgs at half density. The pcas feed is
      unchanged. Quick figure 5.40 uA at ff_85 and 5.60 uA at ss_85. The
      idle bench, with cshunt=1e-14 added to its options so that its
      transient passes the clock edges, read 6.0028 uA at ff_85 (5.397 uA
      on vdd, 0.606 uA on dvdd) and 5.743 uA at ss_85. With the same
      options it read 6.8214 uA at ff_85 before the change, so cshunt adds
      about 0.12 uA there against the 6.70 uA run. Wake bench 3.71 us
      at ss_m20 and 3.70 us at ff_m20. Loop bench 56.7 degrees at worst
      (ff_85, fast-charge mode). Headroom bench 52.3, 51.3 and 58.5 mV at
      ss_85, ff_85 and ff_m20. Supply bench 0.197 % at worst (ss_85), rtn
      bench 0.00335 % at ss_m20, mismatch bench 0.563 %2 at tt_27 over 30
      samples, and 4.26 us at worst over the 8 wake samples at ss_m20 and
      ff_m20 (ff_m20 sample 6). The row quiescent_corners is still missed
      at ff_85 by 3 nA in that run. With the switched rail, whose clock
      stops at ready, dvdd carries 0.36 uA at ff_85 awake, so this attempt
      would come to about 5.76 uA there. It was not merged, because its
      worst mismatch wake, 4.26 us, leaves less than the 1 us that the plan
      keeps for the extracted core, against 3.66 us without it. It was not
      retried after the fast-charge switches moved (section 2.9).

   Further trials on the quick and analog wake decks: a 4.4 um diode took
   0.04 uA more off at ff_85 but 3.91 us at ff_m20; the nbias or the ncas
   feed at a quarter took 4.58 and 4.51 us at ss_m20; diodes of 0.18 and
   0.13 um shaped the tail less than 0.25 um. Sharing one feed between two
   lines would remove XBNC, XBNT or XMPa, which the headroom bench judges
   by name.

3.2 Worst mismatch wake above the 4 us aim (ff_m20)
   The plan keeps every wake within 4 us on the schematic, so that the
   extracted core has 1 us in hand. With the fast-charge switches next to
   their lines (section 2.9) the CI run of commit 14adf1e read 4.21 us at
   ff_m20 sample 7 and 4.10 us at sample 1, against 3.47 us before that
   change; the nominal wake is 3.79 us at ss_m20. The row wake_mismatch,
   5 us, is met. Lowering the copies' gate load on pg while fc is low,
   for example with their gates switched, is the next step and is not
   built. With the extracted core and OTA the worst sample reads 4.30 us
   (ff_m20 sample 7, CI run of commit 43d6986), inside the 1 us that the
   plan leaves for extraction.

3.3 Ready latch set at power-up
   pd = NAND(wake, rst_n), and only pd clears ib_rail's ready latch. With
   wake and rst_n both high while vdd and dvdd rise from 0 V, pd never
   rises, so the latch keeps whatever state it powers up in. A power-up
   run outside CI, whose deck is not kept, found the latch set at tt_27
   and ss_m20. ready was high with every output still at zero, the
   sequencer's rail stayed off, fc ended at once, and the outputs settled
   only after the core started on its own, later than a wake. With rst_n
   held low for a while after the ramp, the first wake behaved as any
   wake. The datasheet, section 3, now asks for rst_n or wake low while
   the supplies rise and for at least 1 us after, so that the circuit
   reaches its sleep state from 0 V (section 2.12). A latch that clears
   itself at power-up is not built.

3.4 Ready before the outputs settle (ff, -20 C, 1.32 V)
   With fast transistors at -20 C, vdd and dvdd at 1.32 V and res and cap
   at wcs, a run outside CI, whose deck and figures are not kept, found a
   sourcing output still more than 1 % from final when ready rose. In
   that run the core sat starved after fc, with pg above its final level,
   and the outputs then overshot before they settled. This crossing is
   not among the corners of make crossings. ready's count is not
   retimed, and the datasheet states the case in ready's pin row.

4. Crossing runs
================

The corners in CI hold slow and cold (ss_m20), fast and hot (ff_85) and
the passives against the transistors (ff_m20, ss_85). ``make crossings``
runs the loop, start-up, headroom and sleep benches and the wake bench at
eight more corners, from crossings/ingotbias_crossings.toml, with the
limits of the sign-off rows. CI does not run it. The table below holds the
figures of one such run on the netlists of commit 0cc6ae8, with the core
and the OTA extracted. ss_m20_hv is ss at 1.32 V and -20 C, ff_85_lv is ff
at 1.08 V and 85 C, the skewed corners are at 1.08 V with typical
passives, ss_m20_bcs is ss at 1.08 V and -20 C with res and cap bcs, and
ff_85_wcs is ff at 1.32 V and 85 C with res and cap wcs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop (deg)
     - Start-up (uA)
     - Headroom (mV)
     - Sleep (nA)
     - Wake (us)
     - Cycles
   * - ss_m20_hv
     - 63.2
     - 0.702
     - 59.5
     - 0.39
     - 4.35
     - 3
   * - ff_85_lv
     - 61.0
     - 1.410
     - 49.5
     - 20.9
     - 3.42
     - 3
   * - sf_m20
     - 59.3
     - 0.798
     - 59.2
     - 0.32
     - 3.41
     - 3
   * - sf_85
     - 64.1
     - 1.236
     - 67.6
     - 5.1
     - 2.96
     - 3
   * - fs_m20
     - 59.4
     - 0.789
     - 54.6
     - 0.24
     - 3.31
     - 3
   * - fs_85
     - 63.9
     - 1.219
     - 65.9
     - 10.7
     - 3.03
     - 3
   * - ss_m20_bcs
     - 55.6
     - 0.930
     - 43.4
     - 0.07
     - 3.32
     - 3
   * - ff_85_wcs
     - 62.2
     - 1.057
     - 44.2
     - 22.8
     - 3.59
     - 3

Every block works at every crossing, and every row of the specification
that these benches hold is met. The wake at ss_m20_hv takes 4.35 us, which
is within the specification's 5 us but over the 4.0 us that the schematic
aims at. The headroom of 50 mV, a row of this project, is missed at three
crossings and stands in signoff/pending: the quarter copy that feeds the
pcas replica (43.4 mV at ss_m20_bcs), the sink reference diode (44.2 mV at
ff_85_wcs) and the source reference unit (49.5 mV at ff_85_lv). Mending
the first two moves margin away from the sink cascode at ss_85, which holds
57.2 mV in the CI run. On the schematic before the layout this configuration read
43.4, 43.4 and 49.4 mV there. The first run of this configuration on the
drawn blocks ran beside a CI run, and its wake runs passed signoff's
time-out of 10 minutes unfinished; the table holds the run made alone
after it. The changes of section 6.9 came after this run and were not
run at the crossings. In the first run of this configuration on the
schematic, the
wake bench's operating point failed at fs_85; the wake bench now has
1 Tohm shunts on its nodes (section 5.2).

5. Tools
========

5.1 Comparisons in ngspice's control language
   A ``<`` or ``>`` in an ``if`` of a .control block is taken as a
   redirection and writes a file. The benches use ``lt`` and ``gt``.

5.2 Operating points with stacked off switches
   The start-up block's stacked off switches leave nodes whose only DC
   path is leakage, and its latch is bistable. The wake bench solves its
   operating point awake, because the sequencer's outputs are low there,
   and at fs_85 neither ngspice's gmin and source stepping nor its
   transient fallback converged. 1 Tohm from every node to ground
   (rshunt) let the fallback converge there, and the loop bench starts
   its operating point with the latch cleared (.nodeset). Elsewhere the
   loop, wake and headroom benches still reach some operating points
   only through the transient fallback, which signoff notes. The loop
   bench at tt_27 gave 66.44 degrees both from the fallback and from the
   directly converged point.

5.3 Vectors across plots in ngspice's control language
   A vector made with let after an op is gone once a dc sweep opens a new
   plot, so a meas that names it fails. The OTA gain bench keeps its
   target level in a string variable (set), which outlives the plot.

5.4 A block configuration needs a bench row
   signoff refuses a configuration of kind analog whose only row is the
   block's area ("no binding row is measured by a bench"). signoff/ib_core.toml
   therefore holds the core's reference current as well.

6. Layout and extraction
========================

ib_core and ib_ota are drawn by layout/ib_core.py and layout/ib_ota.py
(``make layout``), which place the kit's PCells from SG13_dev one at a
time and draw their own straps, ties and labels with layout/common.py.
signoff's drc and lvs judge them in signoff/ib_core.toml and
signoff/ib_ota.toml, and every locked row simulates their extraction.

6.1 Area of the nulling resistor
   Rz is 1.23 Mohm of rppd at its least width, 0.5 um. Drawn as 36
   segments of the core resistor's length it fills 36 of the array's 56
   columns, about 2,440 um2 of the core's 10,468 um2, the largest single
   item. Three ways out were weighed before the layout. rhigh, at about
   five times the sheet resistance, would cut it to about 500 um2, but its
   temperature coefficient of -2300 ppm/K against rppd's +170 ppm/K and its
   own process corners would move the zero against the core's gm by tens
   of percent, whereas an rppd Rz keeps a fixed ratio to the core's own R
   and so to 1/gm. A larger Cc with a smaller Rz was tried in section 2.2
   and gave less margin and a slower wake. The capacitors could sit above
   the array on Metal5 and TopMetal1, which would save about 1,000 um2,
   at the price of the plates' coupling into the resistors, and is not
   done. Rz therefore stays rppd, drawn beside the core resistor at the
   same segment length. The sink's ncas replica stands on 0.94 Mohm of
   rppd as well, about 1,800 um of segments, and will weigh the same way
   when ib_sink is drawn, which this change does not do.

6.2 Segments redrawn to one length
   The schematic held Rz as 8 segments of 300 um and the damper as one of
   700 um. Both are now segments of 65.5 um, the core resistor's, so that
   the array has one height and the chains' ends all lie at its top. Rz
   has 36 segments (2,358 um, 1.7 % less) and the damper 10 (655 um,
   6.4 % less). The OTA's input devices and mirror were split into two
   units a side for the common centroid, 12 by 2.5 um (14 um since
   section 6.7) and 1 by 4 um. The estimated wire loads of both blocks
   left the schematics, since their extraction now gives them. The routes
   between the blocks carry estimates in the top level (section 6.9).

6.3 First drawings (drc and lvs)
   The first core failed V3.b1 and V4.b1, because the capacitors' via
   stacks were arrays of more than three by three at the plain spacing.
   Such arrays now take the wider spacing. Its nc label was larger than
   the Metal3 under it (Pin.f_M3). The first OTA placed the thick-oxide
   tail cut in a row of its own, whose tracks came within 0.21 um of the
   main row's (M2.b, V2.b), and left a one-point track for pdb (M2.d). The
   cut now sits in the main row, its thick-oxide edge 2.0 um from the
   nearest thin active. lvs matched
   both blocks at the first run.

6.4 Benches that named drawn devices
   Extraction renumbers the devices of the drawn blocks. The headroom
   bench judged the OTA's tail devices by name, and printed MP1 to MP3 and
   the OTA's pair, so it stopped on the extracted netlist. The tail is now
   judged from its nodes, its drain-source voltage less the Vdsat of the
   sink's bias diode, which has the tail unit's size, Vgs and current. The
   trap enumeration grouped the core's transistors by their connections
   and now skips devices whose terminals are all on one net, the drawn
   dummies.

6.5 Fault on a view that is no longer simulated
   The planted long core segment patched spice/ib_core.sp. Once the rows
   simulate the layout, that patch no longer moves any figure, so it now
   patches the drawing. The review of section 6.9 found that signoff's lvs
   of ib_core sees the slip as well, since it compares the length of a
   merged series chain (262 um against 282 um), and so does the area row
   (12,124 um2). An earlier text here said that lvs compares no resistor
   body, which was wrong.

6.6 Unit tests after the wire loads left the schematic
   test_wake_start_product, which wakes the schematic in a deck of its
   own, stopped with timestep too small at na once the 5 fF estimate left
   that node. The tests' header lacked the sign-off's ``method=gear
   reltol=1e-4``, which every bench has. With it the test passes.
   test_one_millivolt_product, which section 2.9 recorded as an expected
   failure (3.3 % against 0.58 %), passed on these schematics both before
   and after the header change, and is no longer marked so. The cause of
   the earlier miss was not isolated.

6.7 OTA tail headroom after the pair was split (ss_m20)
   The first CI run with the drawn blocks (commit ae8f08a) missed
   output_headroom at ss_m20 with 48.5 mV on the OTA's tail, against
   64.3 mV on the schematic before (headroom bench, signoff sim). The
   extraction was not the cause. The same bench on the new schematic gave
   48.5 mV too, and the old OTA with the new core gave 64.3 mV. The kit's
   model gives two 12 um units 188.7 mV of Vgs at 0.25 uA and ss_m20
   against 171.2 mV for one 24 um device (a diode deck of each), and a
   finger count of 2 gives the same as two units. The pair's units are
   now 14 um wide (180.7 mV), which leaves 55.6 mV on the tail at ss_m20
   and 57.2 mV at ff_m20 (headroom bench on the extracted blocks). With
   the wider pair the loop keeps 59.9 degrees at worst (ff_85, fast-charge
   mode) against 61.4 degrees before, and the worst mismatch wake is
   4.32 us (ff_m20 sample 2, wake bench), both from signoff sim runs on
   the extracted blocks.

6.8 Loop, wake and headroom before and after extraction
   The table below sets the schematic with estimated wire loads (CI run of
   commit 14adf1e) beside the extracted core and OTA (CI run of commit
   43d6986, with the 14 um pair units of section 6.7 and the changes of
   section 6.9). Each figure is the worst over the five corners. The plan
   keeps 55 degrees and 4 us on the schematic so that the extracted core
   holds 45 degrees and 5 us.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Schematic
        - Extracted
      * - loop phase margin
        - 63.1 deg at ff_85
        - 59.9 deg at ff_85
      * - wake, nominal
        - 3.79 us at ss_m20
        - 3.86 us at ss_m20
      * - wake, 8 mismatch samples
        - 4.21 us at ff_m20 sample 7
        - 4.30 us at ff_m20 sample 7
      * - least headroom of the judged devices
        - 51.4 mV at ff_85
        - 51.4 mV at ff_85
      * - OTA tail headroom at ss_m20
        - 64.3 mV
        - 55.5 mV

   The schematic's OTA tail figure comes from the headroom bench run with
   signoff sim on the netlists of commit 4f135d6, since that CI run judged
   the tail devices by name and kept no separate figure. The drop is the
   pair's width (section 6.7), not the extraction. The judged minimum, the
   source reference unit (xsource.xmr) at ff_85, lies outside the drawn
   blocks and did not move.

6.9 Changes after the review of the drawn blocks
   One fresh reviewer read the layout scripts, the extracted netlists and
   the pictures (design review, section 6). Its findings changed the
   drawing as follows, and none moved a drc or lvs result.

   a. The Metal3 lines of na and rd ran over MN2b, MN2c and MP3b alone,
      0.6 to 0.9 um2 of gate each, which broke the symmetry of the metal
      over the matched units. They now come down a lane right of the
      rows, reached by Metal4 jogs under the capacitors. pg's line crosses
      the left dummies only.
   b. A vss dummy segment now stands between the resistor chains, so that
      no chain's end lies beside another chain (1.6 fF body to body in the
      extraction). The array has 56 segments, and the core's width is
      unchanged.
   c. The vdd track now runs between nb and iref under the PMOS row.
      iref is ngate, which swings during fast charge, and lay 1.39 fF
      from nb.
   d. drc and lvs both passed with MN1 moved to the end of its row. make
      layout now stops when matched units lose their common centroid,
      lack a dummy beside the outermost unit, or lie under Metal3, and a
      planted fault (core_unit_moved) shows it.
   e. The routes between the core, the OTA and ib_start were modelled
      nowhere once the blocks' own estimates left. The top level now
      carries 10 fF on pg and nb and 5 fF on na, nc and nz. The loop
      bench of that commit built its own top level without them, so its
      59.9 degrees at ff_85 did not include them. A rerun with them read
      59.06 degrees at ff_85 and 60.89 at ff_m20 (design review, T6).
      Section 7 raises the estimates and takes the loop bench through
      the top level.
   f. The kit's PCell library writes its preprocessed modules into the
      temporary folder under fixed names and deletes them. Two fault runs
      of make layout at once collided there (FileNotFoundError on
      /tmp/via_stack_code_pre.py), so each run of a layout script now
      takes a temporary folder of its own.

   Extraction gives each rppd body a floating net of its own, with its
   capacitance to vss and to its neighbours, and the kit's rppd model
   carries its own capacitance to the substrate. The side coupling between
   bodies therefore does not reach the simulated chains. With the dummies
   of b between the chains this is left as it is.

6.10 Rows of the drawn blocks against broken circuits
   Each new row of signoff/ib_core.toml and signoff/ib_ota.toml was run
   once on a broken copy at tt_27 (signoff sim, outside CI). With the
   mirror's PMOS at 0.15 by 0.13 um the OTA's gain fell from 31.7 to
   25.5 dB and ota_gain failed. With the mirror's output side wired as a
   diode the bench found no trim point and the row failed with no value.
   With the long-segment fault in the layout the core's reference current
   fell from 0.983 to 0.886 uA, inside core_current's band, and that
   slip fails the same configuration's lvs and area row instead.

7. Fast-charge timer and after-ready mode
=========================================

The fast charge now starts at pd's fall and ends on a timer in ib_rail's
always-on gates, so that its end no longer moves with the sequencer's
clock. The sequencer only counts READY_CYCLES gated edges from run to
ready. ib_rail latches ready, switches the sequencer's rail off and holds
ready high and fc low until pd clears the latch. The latched ready also
cuts one half of the nbias feed, so that the OTA's tail and its feed run
at half current until the next wake.

7.1 Fast-charge timer
   A node precharged to dvdd in sleep discharges through 600 um of rppd
   into pd once pd falls, onto 1.86 pF of cmim, and fc = NOR(pd, done)
   ends when a detector trips. rppd and cmim sit at their wcs corner at
   both cold corners and at bcs at both hot ones, so RC alone spreads by
   1.49 times over the five corners, more than the 0.5 to 0.7 us window
   allows (1.4 times). The detector must therefore offset part of that
   spread, and it does so through its temperature coefficient: it trips
   in the thick NMOS's subthreshold region against a thin PMOS, where the
   trip falls by about 50 mV from -20 to 85 C.

   The attempts below were run on decks of the timer alone or of ib_rail
   alone with the rail bench's loads on pd, fc and ready, at the five
   corners (not kept in the tree). Each figure is the end of fc after
   pd's fall or after wake, shortest and longest over the corners.

   a. Node charged from pdb, balanced thick-oxide inverter as detector
      (2 by 0.45 um each). 0.26 to 0.57 us: the thick PMOS is weakest at
      ss_m20, which raises the trip there as RC rises, so the spread grew
      to 2.2 times.
   b. Node discharged from dvdd, balanced thick-oxide inverter. 0.32 to
      0.58 us, 1.9 times, for the same reason.
   c. Node discharged from dvdd, thick NMOS against a weak thin PMOS.
      With 1 by 0.45 um against 0.3 by 2 um, 0.28 to 0.39 us (1.40
      times); with 4 by 0.45 um against 0.15 by 10 um, 0.46 to 0.58 us
      (1.27 times); with 8 by 0.45 um against 0.15 by 20 um, the trip fell
      to 0.24 V at ss_85 and ss_m20 became the outlier (1.26 times).
   d. The 4 by 0.45 um and 0.15 by 10 um detector in ib_rail, with 1.76 pF.
      The rail bench read 0.77 us at ss_m20, where the deck of ib_rail
      alone read 0.66 us. The bench's 10 fF on every node loaded done,
      which the 0.15 um PMOS charges with a few tens of nA. Dropped.
   e. The same detector ten times wider, 40 by 0.45 um against 1.5 by
      10 um, kept. With 1.86 pF the deck of ib_rail alone read 0.52 to
      0.66 us without the 10 fF and 0.54 to 0.68 us with it.

   The kept timer gave the figures below, end of fc after wake, from the
   timer bench (ib_rail alone, a long and a 250 ns sleep before its two
   wakes, signoff sim on commit 88b7082) and the rail bench (the sequencer
   in kit cells, 10 fF on every node, four clock phases, signoff sim on
   commit 5b1bcc4, before the 5 fF estimate on done).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Timer bench (us)
        - Rail bench (us)
      * - tt_27
        - 0.594
        - not run
      * - ss_m20
        - 0.652 to 0.658
        - 0.665 to 0.676
      * - ff_85
        - 0.639
        - 0.651
      * - ff_m20
        - 0.665
        - not run
      * - ss_85
        - 0.524
        - not run

   fc rose 12 to 13 ns after wake at ss_m20 and 3.6 ns at ff_85 (rail
   bench). With dvdd at 1.08 V at ff_85, as in the split-supply row, the
   timer bench's deck read 0.588 us (run with ngspice outside signoff,
   commit 88b7082). A planted fault that drops one of the two 300 um
   segments ends fc at 0.38 us at ss_m20, the slowest corner, and fails
   the row fast_charge_early (signoff sim, timer bench). The end leaves 5 % to the window at ss_85 and ff_m20. The
   spread comes from the passives' corners, which the trip's temperature
   coefficient offsets only at these corners: at a crossing corner that
   pairs the passives against the temperature the end of fc leaves the
   window: scaled by RC from the figures above, about 0.95 us at
   ff_85_wcs and 0.44 us at ss_m20_bcs of make crossings. This was
   estimated, not simulated.

7.2 Ready latch and switched rail
   ready = latched, where latched = NAND(setn, readyn), readyn =
   NAND(pdb, latched) and setn = NAND(seq_ready, run). run holds setn high
   once the rail falls, so only pd clears the latch. readyn stops the
   sequencer's clock and, with pdb, switches the rail's header off and its
   pull-down on. With READY_CYCLES = 7 the rail bench read ready 2.17 to
   2.30 us after wake at ff_85 and 2.23 to 2.44 us at ss_m20, the rail below
   a tenth of dvdd within 0.5 us of ready, ready held and fc low until
   wake fell, and both aborted wakes (20 ns, during the rail's rise, and
   0.3 us, during fc) left ready low and took fc down within 20 ns of
   wake's fall (6 of 6 at both corners, signoff sim, commit 5b1bcc4). The
   sequencer in kit cells has 20 cells in place of 41.

7.3 Half tail after ready
   The nbias feed is two 0.75 by 6 um copies of MP3, XBNT and XBNH. A
   thick NMOS switch at XBNH's drain, driven by a thick inverter of ready
   on vdd, cuts XBNH once ready is latched (section 7.6 replaces the
   inverter with a ramp). At the drain the cut leaves XBNH's gate load on
   pg the same in both modes. The tail units copy the
   nbias diode, so the tail follows at half. The loop bench (schematic,
   signoff sim, commit 88b7082) read the margins below.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Normal (deg)
        - Fast charge (deg)
        - After ready (deg)
        - Unity gain after ready (kHz)
      * - tt_27
        - 64.5
        - 64.8
        - 55.4
        - 457
      * - ss_m20
        - 65.1
        - 66.4
        - 54.8
        - 368
      * - ff_85
        - 61.3
        - 60.2
        - 58.9
        - 605
      * - ff_m20
        - 63.9
        - 64.1
        - 56.6
        - 411
      * - ss_85
        - 65.2
        - 65.2
        - 56.3
        - 533

   With the extracted core and OTA (signoff sim, commit 88b7082) the
   margin after ready was 51.4, 51.0, 54.4, 52.6 and 52.3 degrees at
   tt_27, ss_m20, ff_85, ff_m20 and ss_85, and the worst of the normal
   and fast-charge modes 56.0 degrees at ff_85, where the first landing's
   own loop bench, without the wire loads, read 59.9 degrees.

   The mode bench wakes the circuit, lets it settle for 10 us and raises
   ready. The largest move of an output's 2 us time average was 0.040 %
   at tt_27, 0.067 % at ss_m20, 0.062 % at ff_85, 0.051 % at ff_m20 and
   0.067 % at ss_85 (schematic, signoff sim, commit 88b7082). Every output
   falls, since the OTA's systematic offset changes with its tail. The
   drift between the halves of the first window, printed beside it, was
   at most 0.0009 %. With the extracted core and OTA the moves were
   0.039, 0.076, 0.061, 0.055 and 0.066 % at tt_27, ss_m20, ff_85, ff_m20
   and ss_85 (signoff sim, commit 88b7082). With the whole nbias feed
   cut by ready (XBNT's drain moved onto the switch, schematic, outside
   the tree) the figure read 2.67 % at tt_27 and the row failed.

   The idle bench with the extracted core and OTA read 5.656 uA at ff_85
   and 5.696 uA at ss_85 (signoff sim, commit 8fe15cc), against 6.54 and
   6.23 uA before, and the row quiescent_corners is met. The other three
   corners read 3.827 uA at tt_27, 2.726 uA at ss_m20 and 2.758 uA at
   ff_m20 (signoff sim, commit cf11555, whose netlists differ from
   8fe15cc's by the 5 fF on the timer's done node). Power-down read
   24.97 nA at ff_85 in the same run. The sleep bench at ff_85 read
   23.12 nA on vdd and 26.84 nA with dvdd at 1.08 V (schematic, commit
   88b7082).

7.4 Loop bench through the top level
   The top level is now two subcircuits. ingotbias_open holds every block
   and wire load, with the OTA's output and pg as two ports, and
   ingotbias joins them. The loop bench places its probe between the two.
   Its operating points come from settled transients: each mode's
   transient wakes the circuit from sleep, whose first point has one
   solution, and ngspice's wrnodev writes its last point as .ic lines.
   benches/loop_seed.sh turns these into .nodeset lines in a copy of the
   deck for each mode, and the loop bench sources the three copies. Each
   operating point then converged directly at all five corners, and
   signoff noted no transient fallback. Three traps were met on the way.

   a. The fast-charge operating point seeded from the normal mode's
      transient failed direct convergence, and the fallback found the
      core at zero current. Each mode now has its own transient.
   b. alter of a PWL source with a vector longer than its first one
      altered the waveform wrongly (ready ended at 4 uV). Every PWL in
      the deck is altered to one of its own length.
   c. ngspice numbers the ac plots across the sourced decks, so a fixed
      plot name (ac1) read the wrong run. The deck keeps the first run's
      name from curplot.

7.5 Open after this change
   ready now rises 2.17 to 2.44 us after wake, timed for the 1.8 us
   settle that plan section 9.1 sets. The start-up in this tree still
   settles in 3.30 us at tt_27 (wake bench, schematic, signoff sim, commit
   88b7082), so no wake cycle passes there, and main_corners and
   wake_mismatch_cycles stand in signoff/pending until ready is retimed
   from the new start-up's runs. The analog wake deck still drives fc
   from 0.79 to 1.79 us, as the sequencer did before.

   With the nbias feed split, the mismatch bench's sample 16 at tt_27
   stopped with timestep too small at its pd driver's input 0.24 us after
   wake (schematic, signoff sim, commit 88b7082). Added devices shift
   every later device's mismatch draw, so this sample is a new one, and
   the same sample on the netlists before the change ran through. With
   1 Tohm from every node to ground (rshunt, as the wake bench has) added
   to the bench for one run, that sample and the other 29 ran, 0.530 %2
   at tt_27 (schematic, signoff sim). The bench is left as it was.

7.6 Ramp of the half tail's cut
   The abrupt cut of section 7.3 moved every output by 2.08 to 2.44 % for
   1 to 2 us (mode bench, move_pct, schematic ib_start, signoff sim,
   commit e005ed4), and in the wake bench that move set the settle time
   (6.04 us at ss_m20, 6.02 us at ff_m20, no cycle passing). The cut is
   now spread over a few us. XBNS is twenty 0.3 by 0.45 um fingers, and
   until ready a feed of four 0.3 by 10 um copies of MP3 in series holds
   its gate, full, on a replica of two such units in series, whose source
   is nbias. XBNS can then pass about 1.1 to 1.6 times the half's
   current, as estimated from its drain voltage before ready. Once ready
   is latched, the feed is steered into a sink mirror, and one mirror
   unit discharges 0.31 pF of cmim on full with about 2.3 to 6.9 nA, so
   that XBNS's current decays with a time constant of about 1.7 to
   3.4 us. In sleep a thick PMOS returns full to vdd, and
   thick switches cut the replica and the sink. The charge that full
   brings from vdd into the wake flows through the replica into nbias.

   The mode bench now also prints mode_settle_us, the time after ready
   from which every output stays within 0.05 % of its level at the end
   of the run. The table below gives the figures of the kept circuit
   (schematic ib_start, signoff sim, commit d2930ed) beside those of
   the abrupt cut (commit e005ed4, mode_settle_us from the same post
   script on that run).

   .. list-table::
      :header-rows: 1

      * - Corner
        - move_pct (%)
        - step_pct (%)
        - mode_settle_us (us)
        - move_pct, abrupt (%)
        - mode_settle_us, abrupt (us)
      * - tt_27
        - 0.211
        - 0.044
        - 6.43
        - 2.293
        - 4.09
      * - ss_m20
        - 0.165
        - 0.040
        - 6.94
        - 2.375
        - 4.84
      * - ff_85
        - 0.265
        - 0.066
        - 4.96
        - 2.077
        - 3.30
      * - ff_m20
        - 0.223
        - 0.036
        - 7.25
        - 2.443
        - 4.54
      * - ss_85
        - 0.237
        - 0.075
        - 5.71
        - 2.168
        - 3.61

   The wake bench (nominal, schematic ib_start, signoff sim, commit
   d2930ed) read 2.861 us at ss_m20 and 3.084 us at ff_m20, all three
   cycles passing, against 2.82 and 3.13 us for a switch that does not
   disturb before ready. The loop bench read pm_after_deg 49.60 at
   ss_m20 and 52.93 at ff_85 (commit d2930ed), against 50.98 and
   54.42 degrees at commit e005ed4. The new copies add 18 um2 of gate
   to pg, the loop's slow node; that this load alone takes the 1.4 to
   1.5 degrees was not checked. The sleep bench at ff_85 read 22.97 nA
   against 22.94 nA at commit e005ed4. The idle bench was not run. On
   the mode bench's deck with commit bce950a's ib_start, the supply
   current 18 to 20 us after ready was 28.5 nA (tt_27), 45.7 nA (ff_85)
   and 37.7 nA (ss_85) above that of commit e005ed4, because the two
   feeds of the sink mirror, about 0.2 of the half, flow on after the
   ramp. Added to the idle bench's 5.656 and 5.696 uA of section 7.3,
   this estimates 5.70 uA at ff_85 and 5.73 uA at ss_85.

   The attempts below were run on the mode bench's deck from signoff sim
   with ib_start replaced, in ngspice at the five corners (decks not kept
   in the tree), unless a commit is named.

   a. Replica clamp with the MIM from full to nbias. The pull-up's stop at
      ready and the sink's end near vss reached nbias through the MIM,
      and the outputs moved by up to 0.09 % 10 to 17 us after ready
      (settle 14.95 us at tt_27). Dropped for a MIM to vss.
   b. Sink of three 0.15 by 30 um copies of ngate. Once full fell below
      0.25 V the sink entered triode, and its 13.5 um2 of gate drew charge
      from ngate; the outputs moved by 0.11 % late in the ramp at ff_85.
      Dropped for a sink with its own gate node.
   c. Sink copying nbias (0.3 by 2 um). The moves were 0.37 to 0.68 %,
      and a 0.15 by 10 um copy of nbias spread by six times against
      XBNH's current over the corners. Dropped.
   d. full at vdd until ready, then a fast pull-down through a PMOS gated
      by bnh until XBNS stops passing the half, then the slow sink. bnh
      must rise by 0.3 V to stop the fast path, and the overshoot cut 28 %
      of the half within 0.2 us at ss_m20 (move 0.63 %). Dropped.
   e. A 0.3 by 1.6 um replica against the single 4 by 0.45 um XBNS. XBNS's
      margin over the half ranged from below one at ss_85, where it cut
      the half before ready, to a 3.4 us wait for the cut at ff_m20.
      Dropped for a
      replica and XBNS of the same 0.3 by 0.45 um unit.
   f. The feed cut at ready in place of steered. The feed copies' drain
      swung from full to vdd and drew charge from pg, which moved the
      outputs by 0.39 % at tt_27 0.5 us after ready. Dropped.
   g. A sink that grows as the cut proceeds (a unit of XBNS taking the
      feed from a second, stacked sink mirror while it can). The
      transition ended sooner (settle 2.8 to 6.9 us), but its end was
      steep and the moves rose to 0.17 to 0.73 %, and at ff_85 it cut
      part of the half before ready. Dropped.
   h. cmim of 13 by 13 um. Moves 0.25 to 0.31 %, above the 0.3 % aim at
      ff_85 and ss_85, settle 4.6 to 6.4 us. 14 by 14 um kept.
   i. Sink mirror fed by a 0.15 by 10 um copy. Moves 0.18 to 0.28 %,
      settle 4.8 to 6.9 us, no better. Dropped.
   j. The kept circuit without XBMS (commit bce950a). The thin sink unit
      held vdd on its drain in sleep and drew 3.2 nA at ff_85 (sleep
      bench 26.19 against 22.94 nA). XBMS, thick and gated by pdb, cuts it.

   Open after this change:

   * mode_settle_us is above the 6 us aim at tt_27, ss_m20 and ff_m20.
     XBNS's current decays exponentially, and the dip follows the decay's
     rate, so a slower ramp trades a smaller move for a longer tail. The
     sink follows the core's current, which is 1.9 to 2.0 times larger at
     85 C than at -20 C (XBNH's current at ff and ss), while the thick
     device's slope grows by about 1.4 times, so the hot corners ramp
     fastest and the cold ones settle last.
   * The margin of 1.1 to 1.6 is small beside the replica's mismatch
     (two 0.3 by 0.45 um units). A sample in which XBNS does not pass the
     whole half before ready runs its wake on a lower tail. The mismatch
     wake rows were not run.
   * The mirror's feeds could be cut once full is low, which would return
     the 28 to 46 nA after the ramp.

8. Wake from pd's fall
======================

The fast charge is being moved so that fc rises with pd's fall and ends
0.5 to 0.7 us after it. This section holds the analog side of that move:
the analog wake deck, a feed for the OTA's tail while the kick is armed,
and the fast-charge circuits tried for that window. Every figure below
comes from ``signoff sim`` of benches/wake_analog.sp on the schematics,
one corner a run.

8.1 Analog wake deck
   pd and fc come from sources through kit buffers. fc rises with pd's
   fall and falls 0.5 us after it in the first wake and 0.7 us after it
   in the third and fourth. The second wake falls during fc and is
   followed by a 250 ns sleep, and the fourth follows a sleep of 200 us.
   The post script prints, for each full wake, the settling time of the
   worst output to 1 % counted from pd's fall, the errors of ngate, psrc
   and pg 0.2 us after fc falls against their levels over the last 0.3 us
   of the wake, and the time from pd's fall after which pg stays within
   10 mV of that level (the loop's closing time). The settled window ends
   0.1 us before pd's rise, because the power-down switches start to act
   before pd crosses half its swing. Without that margin the first wake
   at ff_85 read 7.9 us from outputs that had settled at 2.6 us. The deck
   carries the wake bench's 1 Tohm shunts, without which the deck with
   the tail feed of 8.2 stopped at 0.5 us at ss_m20 (timestep too small).

   The table below gives the netlists of commit 9a2dd64 on this deck,
   with the worst of the three full wakes in each column.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Settling (us)
        - Loop closed (us)
        - ngate (mV)
        - psrc (mV)
        - pg (mV)
      * - tt_27
        - 3.09
        - 0.99
        - -27.6
        - 61.6
        - -32.7
      * - ss_m20
        - 3.61
        - 2.08
        - -106.3
        - 479.4
        - 50.6
      * - ss_85
        - 3.20
        - 1.79
        - -157.8
        - 393.0
        - 60.5
      * - ff_m20
        - 3.36
        - 1.00
        - -20.8
        - 55.7
        - -18.7
      * - ff_85
        - 2.64
        - 0.90
        - -10.8
        - -13.2
        - 9.8

   The runs at ss_m20 and tt_27 to ff_85 were made without the shunts.
   The fast-charge legs cannot charge ngate within 0.5 us of pd's fall,
   because they are copies from pg and pg is still 50 to 90 mV above its
   level for the first 0.3 us at ss_m20. psrc's legs are copies from
   ngate, so psrc waits for ngate, and at ss_m20 psrc had not left vdd
   0.2 us after a fast charge of 0.5 us.

8.2 Tail feed while armed (kept)
   A 0.15 by 10 um PMOS gated by armb feeds nbias while the kick is
   armed, behind a thick-oxide switch that pd turns off in sleep. Before
   it, nbias stood 270 to 290 mV below its level at ss_m20 for the first
   0.1 us after pd's fall. With it nbias stands 10 to 33 mV above its
   level while armed at ss_m20 and 34 to 44 mV above at ff_m20. A first
   feed of 0.3 um width put it 44 to 61 mV above and gave 3.40 us at
   ss_m20 and 3.84 us at ff_m20. The table below gives the kept feed on
   the deck at commit 940b0f8.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Settling (us)
        - Loop closed (us)
        - ngate (mV)
        - psrc (mV)
        - pg (mV)
      * - tt_27
        - 2.92
        - 0.96
        - 2.0
        - -9.7
        - 11.7
      * - ss_m20
        - 3.47
        - 1.21
        - -42.7
        - 360.7
        - -18.7
      * - ss_85
        - 3.23
        - 1.58
        - -110.5
        - 266.1
        - -49.7
      * - ff_m20
        - 3.45
        - 1.66
        - -4.0
        - -15.2
        - 17.2
      * - ff_85
        - 2.74
        - 1.32
        - -20.0
        - -12.5
        - 18.3

   The worst wake moved from 3.61 to 3.47 us. The loop closes 0.96 to
   1.66 us after pd's fall against the 0.3 us of the budget, so the first
   item of the budget is not met. At ss_m20 the latch clears about
   0.37 us after pd's fall with pg still 17 to 25 mV above its level. nb
   then falls to 72 mV below its level, and the OTA takes pg to 21 mV
   below its level before the loop recovers. At ff_m20 na stands 53 to
   61 mV above its level during the kick, and pg swings from -15 to
   +11 mV over the next 1.5 us. The feed
   is off once the latch clears. The PMOS then passes 7 pA at ff_85 (an
   operating point of the device alone at 1.32 V with its gate at vdd).

8.3 Fast charge for the new window
   Each attempt below was run on the deck with the tail feed of 8.2, at
   ss_m20 and ff_m20, and at the five corners where noted. Trials a to e
   were netlists made for the run and are not in the tree.

   a. Legs of exact unit copies, each leg two 3 by 6 um PMOS copies of
      MP3 into a stack of three 6 by 8 um NMOS units on ngate, and on psrc
      a cascoded 3-stack NMOS copy into a cascoded 10 by 6 um PMOS unit,
      four legs a line. 7.43 us at ss_m20 and 7.28 us at ff_m20, with
      ngate 232 and 102 mV low 0.2 us after fc. The copies' 144 um2 of
      gate slowed pg, and the units' gates doubled ngate's capacitance
      while the legs add only 1 uA each. Dropped.
   b. A replica of the reference, a copy of MP3 of its own size into a
      sink unit whose gate is ngate, whose drain drives an NMOS follower
      onto ngate, with the short leg diodes as the follower's load. psrc
      had the same with a cascoded copy of the source-bank copy and a
      cascoded source unit driving a PMOS follower. ngate then stood
      within 14 mV of its level 0.3 us after pd's fall, but psrc was
      still 306 mV above its level at 0.7 us, because the replica's
      cascodes wait for ncas and pcas. 4.04 and 3.52 us.
   c. As b, with the psrc replica's cascodes left out, so that psrc no
      longer waits for ncas and pcas. psrc came within 9 mV of its level
      0.3 us after pd's fall at ss_m20. With a 4 by 0.5 um NMOS and an
      8 by 0.5 um PMOS follower, 4.21 and 3.60 us. With 1 and 2 um, 2.71
      and 4.19 us. With 0.5 and 1 um, 3.45 and 3.30 us, and 3.21, 3.66
      and 3.21 us at tt_27, ff_85 and ss_85, worst 3.66 us against the
      kept circuit's 3.47 us. The follower overshoots, by 62 mV at ff_m20
      with the 4 um follower, because the replica's drain moves on the
      replica's 1 uA while the line moves on the follower's tens of uA.
      Between pd's fall and fc's end the line follows the level that pg
      asks for at the time, so its error after fc follows pg's error at
      fc's end. ngate stood 18 to 33 mV off 0.2 us after fc at the five
      corners. The loop margin stayed at 60.3 and 64.2
      degrees at ff_85 and 69.5 and 69.4 degrees at ff_m20 (normal and
      fast-charge mode, loop bench). Not kept while the loop closes late,
      and the first to retake once it closes within 0.3 us.
   d. As c, with the replica's gates joined to pg by a transmission gate
      during fc and pulled to vdd otherwise, so that pg carries no copy
      gate when fc is low. The pull-up and the gate's PMOS overlapped at
      fc's fall, pg jumped 76 mV, and the wakes took 4.20 and 4.56 us.
      Dropped.
   e. As d, with an NMOS pass device and a weak pull-up. The lines
      charged slowly, ngate stood 180 mV low 0.2 us after fc at ss_m20,
      and the wakes took 4.88 and 4.07 us. The cause was not found.
      Dropped.
   f. The short legs of section 2.1 (kept). On this deck at commit 940b0f8
      the fast charge of 0.7 us leaves ngate within 7 mV of its level at
      ss_m20, but the one of 0.5 us leaves it 43 mV low at ss_m20 and
      111 mV low at ss_85, with psrc 266 to 361 mV high.

   The hand estimate of 3 sigma in the line level from the charging
   devices, with A_VT 3.9 mV um for NMOS and 2.2 mV um for PMOS, is given
   below. A leg's level moves by its diode's threshold and by its copy's
   current over gm/ID (15 for the NMOS units, 14 for the PMOS units),
   and the line stands at the mean of its legs and its reference.

   .. list-table::
      :header-rows: 1

      * - Circuit
        - ngate, 3 sigma (mV)
        - psrc, 3 sigma (mV)
      * - short legs (f), diodes 6.4 um2, copies 9 um2 a leg
        - 2.2
        - 2.4
      * - exact unit legs (a), four a line
        - 1.2
        - 1.2
      * - replica and follower (b, c), replica of one unit
        - 1.9
        - 1.9

   The short legs' systematic error, 20 to 22 mV at fc release (design
   review, T1), comes on top of their figure. The replica's figure holds
   only once pg is at its level, since the replica copies pg.

   The kept circuit was run with 8 fixed-seed mismatch samples (scratch
   configuration adding rows on this deck, ``--samples 8``). At ss_m20 the
   wakes took 3.38 to 3.68 us. After the fast charge of 0.7 us ngate stood
   -0.6 to 10.8 mV off (sigma 3.9 mV), psrc -2.4 to 21.1 mV and pg -18.9
   to -14.6 mV. At ff_m20 the wakes took 3.11 to 4.30 us, with ngate -6.6
   to 0.6 mV, psrc -4.8 to 1.6 mV and pg 12.1 to 21.0 mV off. The spread
   of ngate is about twice the legs' own 3 sigma, because pg's own error,
   which every sample shares, sets the copies' current.

8.4 Hand-off attempts
   The kick of 8.2 pins pg with a PMOS diode carrying the kick current,
   and that current returns into na. At ff_m20 na then stands 53 to
   61 mV above its level, Cc's plate follows it, and Cc leaves the kick
   about 60 mV short of its awake charge. At ss_m20 pg comes down on a
   time constant near 0.15 us and is still 17 to 25 mV high when the latch
   clears. Two ideas were run side by side, a diode on na that takes the
   kick's return (a to d) and a kick into vss that leaves na alone (e).
   Each is a netlist made for the run on commit e5d19f5 and is not in the
   tree. The table below gives the worst of the three full wakes on the
   analog wake deck (schematic), settling and loop closing in us, against
   the kept circuit of 8.2 on the same commit.

   .. list-table::
      :header-rows: 1

      * - Circuit
        - ss_m20 settling
        - ss_m20 loop closed
        - ff_m20 settling
        - ff_m20 loop closed
      * - kept (8.2)
        - 3.47
        - 1.21
        - 3.45
        - 1.66
      * - a. na diode 2 by 6 um
        - 3.01
        - 1.35
        - 3.10
        - 0.98
      * - b. a at twice the kick
        - 2.74
        - 1.07
        - 3.53
        - 1.63
      * - c. b with an 8 by 6 um na diode
        - 3.21
        - 1.44
        - 2.90
        - 1.26
      * - d. a with the diode above its switch
        - 3.31
        - 1.64
        - 2.89
        - 0.96
      * - e. kick into vss
        - 3.45
        - 1.07
        - 3.39
        - 1.32

   a. An NMOS diode of 2 by 6 um, 1.33 times MN1's W/L as the pg diode is
      MP1's, with a 1 by 0.13 um switch gated by arm between it and na. na
      then stood 27 to 31 mV above its level at ff_m20 in place of 50 to
      61 mV, and the first wake at ff_m20 closed its loop 0.24 us after
      pd's fall. At ss_m20 pg was still 32 mV high 0.3 us after pd's fall.
      The other corners read 2.81 and 0.82 us at tt_27, 3.16 and 1.62 us
      at ss_85 and 2.63 and 0.89 us at ff_85, so the worst settling fell
      from 3.47 to 3.16 us while the worst loop closing stayed at 1.62 us.
      The loop bench kept 65.7 and 64.6 degrees at ff_85 (normal and fast
      charge), but its operating point at ff_m20 did not converge (dynamic
      gmin stepping, then timestep too small). The likely cause, not
      confirmed, is the diode's node, which floats behind the open switch
      once the latch is cleared. Dropped for that.
   b. As a with the kick doubled, 195 um of rppd, a 4 by 3 um pg diode, a
      2 um wide diode switch and a 4 by 6 um na diode. pg came within
      6 mV of its level 0.3 us after pd's fall at ss_m20, but at ff_m20 it
      stood 34 mV low and na 40 mV high during the kick, and Cc's plate
      stood 60 mV off for a microsecond after the clear. At ss_m20 pg
      also jumped 16 mV at the clear, most likely because the kick's
      switch opens one inverter delay before the pg diode's. Dropped.
   c. As b with an 8 by 6 um na diode. na stood 10 mV high at ff_m20 but
      21 mV low at ss_m20 before the clear, and pg left its level by 30 mV
      after it. Dropped.
   d. As a, with the diode's gate on na and the switch below it, so that
      no node floats once the latch is cleared. The loop bench kept 69.2
      and 69.8 degrees at ff_m20. The wake deck read 3.13 and 1.72 us at
      ss_85 and 2.65 and 0.88 us at ff_85, and its transient at tt_27
      stopped at 0.35 us (timestep too small at the pd driver's input).
      Dropped.
   e. The kick's resistor, 390 um of rppd, into vss in place of na, with
      a 4 by 3 um pg diode and no na diode. pg's level during the kick
      then tracked across the corners, 37 mV low at ss_m20 and 47 mV low
      at ff_m20, since the kick now spreads with pg alone and not with
      pg less na. na charged from MP1 and MP2 only and stood 44 mV low at
      ss_m20 0.35 us after pd's fall. Dropped as run. With a smaller pg
      diode it is the candidate for pg's level, but na then needs a
      charge of its own that leaves no current in it at the clear.

   The kept circuit remains that of 8.2. No attempt brings the loop's
   closing within 0.3 us of pd's fall at ss_m20 or ff_m20. Three causes
   remain. The kick's resistor sees pg less na, 0.40 V at ff_m20 and
   0.23 V at ss_m20 at their final levels, so the kick spreads 1.7 times
   against the core's current between the two cold corners. Cc's charge
   error equals pg's error less na's at the clear. The kick and the pg
   diode let go one inverter delay apart.

8.5 Other rows with the tail feed
   The loop bench kept 65.6 and 64.5 degrees at ff_85 and 68.6 and 69.5
   degrees at ff_m20 in the normal and fast-charge modes. The headroom
   bench read 51.4 mV at ff_85 (OTA tail 96.4 mV), the sleep bench at
   ff_85 23.1 nA on vdd, 28.7 nA with dvdd at 1.08 V, 5.53 nA on the
   off outputs and 22.1 nA on the load supply, the supply bench 0.195 %
   at ss_85, and the rtn bench 0.00335 % at ss_m20 with a floor of
   1.0e-5 %. The wake bench, with the sequencer's present fc timing,
   read 3.75 us at ss_m20 with 3 of 3 cycles (samples left out). All are
   schematic runs at commit 940b0f8. The split-supply
   sleep figure rose by about 2 nA, through the thick-oxide switch, whose
   gate then sits 0.24 V below its source.

8.6 Open
   No wake meets 1.8 us. The worst is 3.47 us at ss_m20 and the loop
   closes 0.96 to 1.66 us after pd's fall. The line errors 0.2 us after
   fc are 4 to 111 mV on ngate and 10 to 361 mV on psrc against 2 and
   3 mV. Until pg is within a few millivolts of its level by fc's end, no
   charging circuit that copies pg can leave the lines at their levels,
   so the kick's level and the hand-off come first. The replica and
   follower of 8.3 c, with a damped follower and ncas and pcas charged
   within the window, is the candidate for the lines after that. The
   hand-off attempts of 8.4 moved the worst settling to 3.16 us at best,
   none closed the loop within 0.3 us, and a kick into vss with a charge
   of na of its own is the next to try.

9. Benches
==========

The runs below were made with ``signoff sim`` at one corner a run, on the
netlists of commit e89629f (ib_core and ib_ota extracted, the other blocks
from their schematics), unless a subsection says otherwise. None of them
is a CI run.

9.1 Start-up from power-down
   The start-up bench used to ramp the supply from zero in 10 us with pd
   low. The rising supply starts the core without the kick, so the row
   read the same figure with the kick, the pg diode and the nb tie all
   disabled. The bench now holds the supply at the corner's value from the
   start, with pd high, so its operating point is the power-down state
   with no current in the core (the largest output before the release is
   5.5 nA at ff_85, and the post script refuses more than 10 nA). pd falls
   at 2 us and fc stays low. The figure iout_min_ua is the lower of two
   time-weighted means of the lowest output: over the 0.5 us that end
   5 us after pd's fall, the wake limit, and over 20 to 22 us.

   The figures on the present circuit are listed below, with the time at
   which the lowest output first reached 0.525 uA.

   .. list-table::
      :header-rows: 1

      * - Corner
        - at the wake limit (uA)
        - late (uA)
        - 0.525 uA reached after pd's fall (us)
      * - tt_27
        - 0.974
        - 0.975
        - 1.84
      * - ss_m20
        - 0.698
        - 0.701
        - 2.55
      * - ff_85
        - 1.411
        - 1.413
        - 1.39
      * - ff_m20
        - 0.688
        - 0.690
        - 2.35
      * - ss_85
        - 1.453
        - 1.453
        - 1.71

   Two broken copies were run at the five corners. In the first, the
   planted fault kick_wrong_phase gives the kick's first enable device
   armb in place of arm. In the second, made for this run only, the kick's
   enable gate, the pg diode's switch and the nb tie were tied off (XKP1
   and XNS gates to vss, XPDS gate to vdd). Their figures are listed below.

   .. list-table::
      :header-rows: 1

      * - Corner
        - kick_wrong_phase
        - kick, pg diode and nb tie off
      * - tt_27
        - 2.17 uA late, above the band: post script fails
        - 0.000 uA at the limit, starts 5.40 us after pd's fall
      * - ss_m20
        - no start: post script fails
        - no start: post script fails
      * - ff_85
        - 3.34 uA late, above the band: post script fails
        - 1.412 uA, met: starts 2.08 us after pd's fall
      * - ff_m20
        - 1.667 uA, met
        - 0.000 uA at the limit, starts 5.46 us after pd's fall
      * - ss_85
        - no start: post script fails
        - 0.000 uA at the limit, starts 8.52 us after pd's fall

   The row fails with either copy, at four corners of five. At ff_85 the
   core starts from leakage within 2.1 us of pd's fall with every start-up
   device off, so no start-up bench at that corner can tell the kick from
   its absence within the wake limit. At ff_m20 the wrong-phase kick is off
   while armed, the core still starts within 1.2 us, and the kick then
   conducts from pg into na while the core runs, which moves the outputs
   to 1.67 uA, inside the band. With the copy of every start-up device
   off, the 20 ns step limit carried the run at ff_85 past a step that
   stalled at the release, so the bench keeps that limit.

9.2 Headroom from a settled transient
   The headroom bench solved its operating point awake, where the core
   and the start-up latch are bistable, and ngspice reached it only
   through its transient fallback. It now starts in power-down, releases
   pd at 1 us and reads the devices at the end of a 16 us transient. The
   power-down operating point converged with dynamic gmin stepping. The
   judged minimum is 51.4 mV at ff_85 (the source reference unit), as
   before, and the OTA tail reads 55.6 mV at ss_m20. Five devices are
   printed only, and the row's text names them: the bias diodes of the OTA
   tail, ncas and pcas, the pcas bias cascode and the source reference
   cascode.

9.3 Idle bench shortened
   The idle bench ran 10 us at a 0.2 ns step limit, about 50,900 steps
   and 11 min 42 s at ff_85 on this machine. Two changes were tried side
   by side at ff_85. The first moved reset and wake earlier (wake at
   0.31 us) and shortened the sleep, with the quiescent window at two
   clock periods from 0.25 us after ready and the power-down window at
   four clock periods from 1.25 us after wake fell, 8.06 us in all. The
   second added a 0.5 ns step limit. Both windows are time integrals over
   whole clock periods. The figures are listed below.

   .. list-table::
      :header-rows: 1

      * - Run at ff_85
        - iq_ua
        - ipd_na
        - ipd_dvdd_na
        - steps
        - time
      * - 10 us, 0.2 ns (before)
        - 6.53992
        - 24.8142
        - 1.0712
        - 50,856
        - 11 min 42 s
      * - 8.06 us, 0.2 ns
        - 6.53992
        - 25.2983
        - 1.8609
        - 41,154
        - 11 min 2 s
      * - 8.06 us, 0.5 ns (kept)
        - 6.53964
        - 25.0260
        - 1.5890
        - 17,368
        - 5 min 56 s

   The power-down figure reads 1 to 2 % higher than before, because the
   supply current still falls slowly 1.25 to 2.25 us after wake falls
   (from 25.8 nA to 24.6 nA over the following 2 us in the 10 us run).
   The 0.5 ns limit reads it 1.1 % below the 0.2 ns limit on the same
   timeline. The second row ran beside other simulations, so its time is
   high. The kept bench then ran at the other four corners, about 6 min
   each, and read iq_ua 4.19108 at tt_27, 2.97782 at ss_m20, 2.98678 at
   ff_m20 and 6.23176 at ss_85, with ipd_na 1.7 to 4.0 nA. The step limit
   of 0.2 ns had been needed on earlier netlists, where the flops stalled
   the step control at clock edges. None stalled at 0.5 ns on these.
   After ready the sequencer's clock is gated off, so the quiescent
   window holds no flop activity.

9.4 Wake measurements
   The wake bench's post script now prints, for each cycle, the time from
   the wake edge to fc's fall (fc_end_us_N, with fc_end_us_max and
   fc_end_us_min over the cycles) and the error of pg, ngate and psrc
   0.2 us after fc falls against their settled levels (LINE_after_fc_mv_N,
   and LINE_after_fc_mv, the error of largest magnitude with its sign).
   The figures at fc's fall itself, printed before, are no longer
   printed, since the release kicks the lines for about 0.2 us. Each
   output's final current and each line's settled level is now the time
   integral over the last 0.3 us of the cycle, not the mean of the
   samples there. The wake bench at tt_27 read the figures below.

   .. list-table::
      :header-rows: 1

      * - Cycle
        - settle (us)
        - fc's end (us)
        - pg (mV)
        - ngate (mV)
        - psrc (mV)
      * - 1
        - 2.9452
        - 1.6940
        - +6.36
        - -6.88
        - +5.76
      * - 2
        - 2.9665
        - 1.6940
        - +6.76
        - -7.61
        - +6.51
      * - 3
        - 2.9970
        - 1.6940
        - +7.76
        - -9.45
        - +8.34

   The old script read the same settling times on the same waveforms,
   and iout_ua 0.97540 uA against 0.97538 uA from the time integral. At
   ss_m20 the wake bench read settle_us 3.9409 us, fc's end 1.6951 us
   after every wake, and worst line errors of -8.17 mV on pg, +14.85 mV
   on ngate and -12.43 mV on psrc 0.2 us after fc fell.

9.5 Wakes after long sleeps
   The bench wake_sleeps (benches/wake_sleeps.sp) holds the whole circuit
   as the wake bench does, with ib_seq in Icarus through d_cosim. Its
   first wake starts from the operating point. The second follows a
   200 us sleep with the 4 MHz clock running, and the third a 200 us
   sleep with the clock stopped from 0.3 us after wake falls to 0.8 us
   before it rises. The post script checks that the first sleep holds 800
   clock edges and the stopped span none. settle_us is the worse of the
   two long-sleep wakes, judged by the binding project row wake_long_sleep
   (at most 5 us) and the stretch row wake_long_sleep_stretch (at most
   2 us) at every corner. The figures of four corners are listed below. The
   run at ff_m20 was stopped before it ended, so it has no figure. Each
   run had another simulation beside it on the machine.

   .. list-table::
      :header-rows: 1

      * - Corner
        - first wake (us)
        - after 200 us, clock running (us)
        - after 200 us, clock stopped (us)
        - cycles passed
        - run time
      * - tt_27
        - 2.943
        - 2.958
        - 2.958
        - 3
        - 13 min 21 s
      * - ss_m20
        - 3.944
        - 3.889
        - 3.890
        - 3
        - 12 min 1 s
      * - ff_85
        - 3.274
        - 3.274
        - 3.274
        - 3
        - 15 min 53 s
      * - ss_85
        - 2.960
        - 2.930
        - 2.930
        - 3
        - 13 min 48 s

   A first version gated a running pulse source with a kit AND gate to
   stop the clock. The gated source's edges still cut the step in the
   stopped span (197 steps per us, where the 20 ns limit allows 50), and
   the run took 19 min 7 s at tt_27. Trials of 20 us sleeps at tt_27 set
   the kept form.
   A clock of two pulse sources in series, one that ends after a count of
   periods and one that starts late, took 172 s against 198 s for the
   gated clock, with the same settling times and line errors to 0.002 mV.
   reltol 1e-3 took 99 s but moved the settling time by 9 ns and the line
   errors by up to 0.2 mV, so the bench keeps the configuration's reltol
   of 1e-4. A time step of 20 ns in place of 5 ns in the tran line changed
   nothing, since the step limit is set apart. With the clock running the
   run takes about 460 steps per us of sleep, so the running sleep sets
   most of the run's time.

9.6 Set-up in a fresh clone
   `make setup` makes build/venv with the system python3 when it is
   missing and installs requirements.txt into it. typ, test, build and ci
   depend on it, and the Makefile puts the venv first on PATH, so that
   signoff starts the post scripts with its numpy. .ci/run calls the same
   rule. In a fresh clone of commit 96e912d, with HOME an empty folder and
   PATH /usr/local/bin:/usr/bin:/bin, `make typ` took 3 min 13 s and ran
   one simulation, and `make test` then passed 323 tests in 2 min 34 s.
   .ci/run itself was not run.

9.7 Sleep currents by device
   The sleep bench now prints the drain current of each of ib_start's 14
   thick-oxide devices, and the drain and gate currents of its ten
   thin-oxide devices held on through sleep, as magnitudes in nA at the
   end of the run. The ten were found from the gate-source voltage of
   every ib_start device at the end of the same deck, run once with
   ngspice outside signoff on the schematics at ff_85. They read the full
   1.32 V, and no other device read more than 0.21 V (XCA, whose source
   rises toward vdd behind the off switch below it).

   A first version of the deck named its figures drain_na_xstart.xspg and
   the like, and signoff recorded none of them without a message. It reads
   a printed name only up to a character other than a letter, a digit or
   an underscore, and a line whose name stops at a dot is not taken as a
   figure. The figures are now named xstart_xspg_drain_na and so on. The
   headroom bench's device lines (headroom_xsink.xmc0 and the like) were
   dropped the same way, so only headroom_ota_tail and output_margin_mv
   reached signoff from it. Its judged minimum is taken inside the deck, so
   the row was not affected. The bench now keeps one list a block and names
   its lines headroom_xsink_xmc0 and so on, and signoff sim at ff_85 on
   commit f9b8c27 recorded all 31 of them.

   The kept deck (signoff sim, sleep bench, ff_85, commit 901a9ea, ib_core
   and ib_ota extracted) read 22.94 nA on vdd, 28.54 nA with dvdd at
   1.08 V, 5.53 nA on the off outputs and 22.13 nA on the load supply, and
   the device figures of the datasheet's section 5. The idle bench at
   ff_85 on the same netlists read ipd_dvdd_na 1.79 nA, ipd_na 25.21 nA
   and iq_ua 5.657 uA. The netlist gave no reason for the oxide of XCS,
   XNS, XLS, XLIN, XLK0, XPDS and XLRC. Their comments now give the gate
   currents above, and XLRC's its lower off-state leakage.

9.8 Rail bench past its time-out (ss_m20, likely)
   The CI run of commit 7bf3a1e ended SIGNOFF FAIL after 2619 s, with the
   spec check failed. No circuit, bench or row had changed since commit
   ff8076b, whose CI run passed in 1799 s. The part of the failed run's
   output on record names no failing row, so the item is inferred. In the
   run of commit 8062c2d on this machine (39 min 8 s, eight runs at a
   time) the rail bench at ss_m20 took 16 min 24 s of its 20 minutes, the
   closest of any run to its time-out. wake_sleeps at ff_85 took 15 min
   46 s of 30 and idle at ff_85 10 min 1 s of 25. A rail run 22 % slower
   reaches the time-out, and the failed CI run took 1.46 times as long as
   that of ff8076b.

   In that run the two rail runs started 15 and 17 minutes into the spec
   check, behind the short benches, and were its last to end. The rows of
   the rail and idle benches now follow wake_long_sleep in the
   configuration, so that their runs are queued before the short ones.

   With 30 minutes for the rail bench, .ci/run passed on commit c92856b in
   a fresh clone beside the locked rows, with an empty HOME (42 min 33 s).
   The rail run at ss_m20 took 21 min 58 s there, past the old time-out,
   and at ff_85 17 min 46 s. wake_sleeps took up to 18 min 16 s (ff_85) of
   its 30. The rail and wake_sleeps benches now have 45 minutes each, about
   twice their longest runs, since the time-out exists to stop a run that
   hangs and not to judge the machine's speed. Every figure of the run
   of c92856b equals that of the run of 8062c2d.

   A collapsed time step on the CI machine is not ruled out. The rail deck
   stops or runs through with small changes of its step sequence, as the
   runs below show.

   Larger step bounds were tried to shorten the run. Each run below is the
   rail deck of commit 8062c2d run by ngspice outside signoff, one thread,
   up to eight at a time. "Direct" drives the pin buffers' inputs from the
   sources, without the 1 kohm resistors. Every stop was a collapsed time
   step 1 to 10 ns after a rising clock edge, at the input or inner node of
   a pin buffer. The deck keeps its 0.2 ns bound, which read 95.58 % at run
   and 85.70 % lowest at ff_85 in the run of commit 8062c2d.

   .. list-table::
      :header-rows: 1

      * - Bound and drive
        - Corner
        - Result
      * - 0.5 ns, as committed
        - ff_85
        - stopped at 6.51 us (clkr)
      * - 0.5 ns, clock direct
        - ff_85
        - stopped at 5.26 us (rstr)
      * - 0.5 ns, clock a 2 ns edge pulse, direct
        - ff_85
        - stopped at 11.26 us (rstr)
      * - 0.5 ns, 100 fF more on clkr
        - ff_85
        - stopped at 24.01 us (clkr)
      * - 0.5 ns, all three pins direct
        - ff_85
        - stopped at 5.26 us (xbclk.net1)
      * - 0.3 ns, as committed
        - ff_85
        - ran in 13 min 38 s, 95.45 % at run, 85.65 % lowest, 6 wakes
      * - 1 ns, clock direct
        - ff_85
        - stopped at 5.26 us (rstr)
      * - 0.8 ns, all direct
        - ff_85
        - stopped at 5.26 us (xbclk.net1)
      * - 1 ns, all direct
        - ff_85
        - ran in 6 min 3 s, 94.99 % at run, 85.48 % lowest, 6 wakes
      * - 1.25 ns, all direct
        - ff_85
        - stopped at 1.50 us (xbclk.net1)
      * - 0.8 ns, all direct
        - ss_m20
        - ran in 6 min 30 s, 99.14 % at run, 88.75 % lowest, 6 wakes
      * - 1 ns, all direct
        - ss_m20
        - stopped at 21.13 us (xbclk.net1)
      * - 1.25 ns, all direct
        - ss_m20
        - stopped at 20.13 us (xbclk.net1)

10. Ready and the switch into the after-ready mode
==================================================

The runs below are ``signoff sim`` runs of one bench at one corner, with
ib_core and ib_ota extracted and the other blocks from their schematics.
None of them is a CI run.

10.1 Early ready and an abrupt mode switch
   With sections 7, 8 and 9 merged (commit 81006b3), the wake bench read
   0 of 3 cycles at ss_m20 and ff_m20. ready rose 2.20 us after wake,
   before the outputs had settled, and its switch into the half tail
   moved them again. The nominal runs settled at 3.55, 3.53 and 4.84 us
   at ss_m20 and 4.63 us at ff_m20, and the first two mismatch samples of
   each corner read 3.43 to 4.77 us and 4.42 to 4.59 us. In the third
   cycle at ss_m20, pg rose 4 mV within 0.1 us of ready, and the sinks fell
   from 0.712 uA to 0.680 uA and came back within 1 % only 2.1 us later.
   At ff_m20 the sinks stood at 0.80 uA when fc ended, 0.635 uA 1.3 us
   later and near their final 0.688 uA about 3 us after wake, from 16 %
   above to 8 % below that level before ready.

10.2 Attempts with ready after 17 edges
   Each attempt below changed commit 0b94997 and set READY_CYCLES to 17,
   which puts ready 4.70 us after the bench's wakes. The wake bench ran
   without its mismatch samples, and the mode bench raised ready at 10 us.
   The moves of the mode bench's outputs were read from its waveforms at
   0.5 us steps, against the mean of the last microsecond, before the
   bench printed a figure of its own.

   a. Ready at 4.70 us with the abrupt switch. The switch moved the
      outputs after ready, so the settling time grew to 6.04 us at ss_m20
      and 6.02 us at ff_m20, with 0 of 3 cycles.
   b. A 0.2 pF MIM capacitor on full, discharged after ready by a
      1 by 2 um NMOS whose gate is nbias. The wake bench read 2.82 us at
      ss_m20 and 3.13 us at ff_m20 with 3 of 3 cycles, but its window ended
      before the cut. full fell at 0.09 V/us at ss_m20 and 0.46 V/us at
      ff_85, the cut came 1.5 to 2 us after ready, and the mode bench's
      outputs still moved by 0.99 % at ss_m20 and 1.14 % at ff_85. The
      static step read 0.097 % at ss_m20, 0.071 % at ff_85 and 0.089 % at
      ss_85.
   c. Attempt b with XBNH shrunk to 0.15 by 1.2 um, to take the gate's
      charge out of pg. The outputs moved 0.65 % at ss_m20 and 1.35 % at
      ff_85, so the gate's charge is not the cause.
   d. The abrupt switch with the small XBNH moved them 1.40 % at ss_m20
      and 1.73 % at ff_85.
   e. The half tail from the end of the fast charge, full = OR(pd, fc),
      so that the switch falls inside the wake. The wake then settled at
      4.52 us at ss_m20 and 4.49 us at ff_m20, against 2.82 and 3.13 us
      with the switch after ready. The loop bench at ss_m20 gives the
      reason, with 601 kHz of loop bandwidth at full tail and 355 kHz at
      half tail (commit 0b94997).

   The node readings of attempt d at ff_85 show the cause. nbias falls
   63 mV within 10 ns, the OTA's tail node rises 37 mV, and the pair's
   gate capacitance lifts nb by 6 mV and na by 1.6 mV, since the two nodes
   carry different capacitance. pg follows 7 mV high within 0.1 us, and
   the outputs dip 1.9 %. A slower cut spreads the same charge over more
   time, and the dip fell roughly as the inverse of the cut's duration.
   The mode bench now prints move_pct, the largest move of any output from
   its later level between the switch and 18 us after it, and takes its
   later average 18 to 20 us after the switch.

   Section 7.6 holds the ramp that was kept. Two other ways were tried
   side by side on the same benches and corners, and are kept below with
   their figures. Their commits are in the history, but their circuits
   are not in this tree.

10.3 Steered half feed (not kept)
   The half feed is no longer cut at ready. A PMOS pair at its drain
   (XBSA to nbias, XBSB to vss) steers it from nbias to vss as a ramp on
   XBSA's gate rises from vss at about 0.1 V/us (tt_27). XBSB is narrow
   and in strong inversion, so its share grows over about 0.4 V of the
   ramp. A sense device beside XBSA and a current comparator then cut the
   half through slow switches once less than about 4 % of it is left in
   XBSA. The figures below are from the mode bench on the schematic
   (signoff sim, commit 9926f15), with
   mode_settle_us the last time after ready at which any output lies
   more than 0.05 % from its later level.

   ======  ========  =========  ==============
   corner  move_pct  step_pct   mode_settle_us
   ======  ========  =========  ==============
   tt_27   0.343     0.044      14.1
   ss_m20  0.284     0.051      18.0
   ff_85   0.391     0.071       8.4
   ff_m20  0.388     0.035      16.0
   ss_85   0.372     0.074       8.9
   ======  ========  =========  ==============

   The cut abrupt at ready moved the outputs by 2.29 % at tt_27 on the
   same bench (commit e005ed4). The wake bench settled in 2.907 us at
   ss_m20 and 3.081 us at ff_m20 (nominal, schematic). The loop bench at
   ss_m20 failed: its after-ready operating point, seeded 4 us after
   ready, fell to the core at zero current, since the transition is not
   over by then. The idle and sleep benches were not run.

   The attempts, each on the mode bench at tt_27 and ss_m20 unless said:

   a. Pair of weak-inversion devices (XBSB 0.5 by 1 um), no cut. The
      share follows a logistic over 0.15 V of the ramp, too narrow. move
      0.53 % at tt_27 and 0.36 % at ss_m20. Dropped.
   b. XBSB narrow and long (0.3 by 7.5 um), no cut. move 0.31 % and
      0.21 %, transition 5 us at tt_27 and 8 us at ss_m20, where the
      ramp is 0.05 V/us. Kept as the pair.
   c. Sense and comparator cut, with the comparator's 0.3 by 25 um
      pull-up and XBNH 0.8 by 6 um on pg. move 0.45 % and 0.54 %. The
      cut lifted bnh to vdd within 0.3 us, and XBNH's channel charge
      returned to pg and moved the outputs 0.3 to 0.5 %. Dropped.
   d. cut's fall slowed by a long ngate copy into 0.1 pF. move 0.40 %
      and 0.45 %. The comparator's pull-up, on pg, still moved the
      outputs 0.26 % as kq rose. Dropped.
   e. XBNH 0.3 by 2.2 um and the pull-up 0.15 by 5 um, to cut the
      channel charge returned to pg. Figures in the table. Kept as the
      first cut.

   Still open. Every device on pg whose drain swings to vdd as it turns
   off returns its channel charge to pg; this sets the remaining moves
   after the steering, and the ramp's own copy does the same as steer
   nears vdd. The ramp's slope also varies by a factor of two between
   tt_27 and ss_m20. The comparator's pull-up and the ramp's copy should
   take their current from ngate instead of pg, and the ramp should stop
   short of vdd.

10.4 Tail gate filter after ready (not kept)
   The cut of XBNH drops nbias by 17 to 29 mV within tens of ns. Fed
   straight to the OTA's tail units, that step moved the outputs by 2.3 %
   at tt_27 on the mode bench (schematic, signoff sim, commit e005ed4).
   The tail units now take their gate from ntail, a net of ib_start that
   the top level routes to the OTA's nbias port. The drawn OTA is not
   changed. Its nbias pin joins the ntail route, and the nbias line keeps
   the sink's diode and ib_start's feeds.

   Before ready, a thick switch (XFB, gate full) joins ntail to nbias, so
   the wake sees the tail as before. Once ready is latched, ntail follows
   nbias only through XFR, two thick 1 by 4 um NMOS in series, in weak
   inversion. Their gate vr comes from a thick diode twenty times their
   W/L, fed with about 10 nA copied from psrc. XFR then passes at most a
   twentieth of that current, and its conductance near balance is that
   current over the thermal voltage. The tail units' own gate capacitance
   is the filter's capacitor. The cut itself now has its own inverter
   (fullc), whose pull-down is starved by a copy of the nbias diode.
   fullc passes half of vdd 18 to 73 ns after ready at ff_85, tt_27 and
   ss_m20, against under 2 ns for full, so XFB opens before the cut and
   the cut's gate charge no longer pulls nbias down. A half-width dummy driven by fullb takes back the
   charge that XFB leaves on ntail. XBNH is 0.28 by 2.4 um, because its
   channel charge, given up by pg when the cut swings its drain to vdd,
   moved the outputs by 0.3 % through the filter at 0.75 by 6 um.

   The mode bench now also prints mode_settle_us, the time after ready
   from which every output stays within 0.05 % of its level at 30 us. The
   table below gives the mode bench figures (schematic, signoff sim,
   commit 62db3d8) and the time that ntail minus nbias takes to fall to
   1/e and to 5 % of its value 50 ns after ready. The last two columns
   come from reruns of the same mode decks with ntail, nbias and vr saved.

   .. list-table::
      :header-rows: 1

      * - Corner
        - move_pct (%)
        - step_pct (%)
        - mode_settle_us (us)
        - ntail 1/e (us)
        - ntail 5 % (us)
      * - tt_27
        - 0.166
        - 0.040
        - 5.02
        - 3.75
        - 9.5
      * - ss_m20
        - 0.169
        - 0.028
        - 4.98
        - 4.67
        - 11.7
      * - ff_85
        - 0.150
        - 0.065
        - 4.84
        - 3.12
        - 7.9
      * - ff_m20
        - 0.192
        - 0.037
        - 5.91
        - 4.18
        - 10.4
      * - ss_85
        - 0.165
        - 0.066
        - 4.81
        - 3.13
        - 8.1

   The vdd current of the mode bench, which includes the delivered
   outputs, changes by at most 0.005 uA between its 20 to 22 us and 28 to
   30 us averages at every corner, so the tail reaches its half level
   within about 10 us of ready. The idle bench was not run on this
   change. The wake bench (signoff sim, --samples 0, commit 62db3d8) read
   settle 2.840 us at ss_m20 and 3.098 us at ff_m20, against 2.82 and
   3.13 us with a mode switch that does not disturb before ready. On
   commit e005ed4, whose abrupt switch falls inside the settling window,
   the same bench read 6.04 us at ss_m20. The loop bench (commit 62db3d8)
   read pm_after_deg 54.3 degrees at ss_m20 (unity gain 371 kHz) and 59.0
   degrees at ff_85 (617 kHz), with the normal and fast-charge margins
   60.2 and 61.3 degrees at ss_m20 and 55.5 and 54.3 degrees at ff_85.
   The sleep bench at ff_85 read 22.97 nA on vdd and 28.56 nA with dvdd
   at 1.08 V (schematic, commit 9c70215, whose netlists differ from
   62db3d8's in comments only), against 22.94 and 28.54 nA on commit
   e005ed4.

   The attempts are listed below, with the mode bench at the five corners
   unless said otherwise. Runs on a netlist that was never committed are
   marked as outside the tree.

   a. rhigh and a MIM capacitor, 2 Mohm and 0.6 pF, bypassed before
      ready (outside the tree, tt_27): move_pct 0.63 %. The remaining dip
      came from XBNH's channel charge on pg and from XFB's charge on
      ntail, which led to the smaller XBNH, the dummy and fullc.
   b. Two rhigh and MIM sections of 1.5 Mohm and 0.6 pF each (outside the
      tree): move_pct 0.12 to 0.29 %. A single 3 Mohm and 1.5 pF section
      with a fast-charge leg on ntail read 0.11 to 0.22 %, but the wake
      bench read 6.24 us at ss_m20. Every capacitor on ntail takes its
      charge from nbias's feed during the wake, 0.4 pC here, so both were
      dropped and the filter has no capacitor of its own.
   c. Weak-inversion NMOS with a thin 0.3 um resistor and a 0.15 um copy
      (outside the tree): move_pct 0.05 to 0.49 %, time constant 1 to
      7 us over the corners. Dropped for the spread.
   d. Thin 1 um units, replica copied from pg (commit 9bcd940): move_pct
      0.054 to 0.25 %, mode settle at most 5.5 us. On two variants of it
      outside the tree the wake bench read 2.93 and 2.94 us at ss_m20.
      With the copy cut it read 2.81 us, and a six-device copy on pg read
      3.10 us, so the copy moved to psrc.
   e. Copy from psrc (commit 402d43d): move_pct 0.054 to 0.20 %, wake
      2.80 us at ss_m20 and 3.12 us at ff_m20. The loop bench's after-ready
      operating point at ss_m20 did not converge and fell to the zero-
      current state, because vr, on a 10 by 10 um diode charged by 10 nA,
      was still 75 mV below its level at the seed.
   f. Thin replica shortened to 4 um (commit 56ceb1e): the loop bench
      converged, but the thin replica stood at 16 mV at ff_85, out of
      saturation, and ntail's 1/e time ran from 2.1 us at ff_85 to over
      20 us at ss_m20 (move_pct 0.04 to 0.25 %). Thick oxide for the
      resistor and replica (commit 62db3d8) kept the replica above 0.3 V
      and gave the table above.

   vr is still charged by 10 nA alone, and at ss_m20 it stands 240 mV
   below its level 4.8 us after the wake, so with ready at that time the
   transition starts slower than in the table. The moves then only
   shrink, but the tail reaches its half level later.

10.5 Figures of the kept circuit
   With the ramp of section 7.6 and ready after 17 edges, the benches
   below ran on commit 54d5d75 (signoff sim, ib_core and ib_ota
   extracted, the other blocks from their schematics).

   The wake bench with its eight mismatch samples passed 3 of 3 cycles in
   every run at ss_m20 and ff_m20. The nominal runs settled at 2.861 us
   (ss_m20) and 3.084 us (ff_m20), and the samples at 2.832 to 3.126 us
   and 3.012 to 3.514 us. ready rose 4.696 to 4.699 us after wake, 1.18 us
   after the slowest output of any sample. The line errors 0.2 us after
   fc stay far from the 2, 3 and 3 mV that the 2 us budget needs. psrc
   reads +95 to +174 mV at ss_m20, since the source legs copy ngate,
   which is itself still rising when fc ends, and pg reads -16 to -24 mV
   there and +14 to +19 mV at ff_m20.

   The idle bench, with its quiescent window 7 us after ready, read
   5.736 uA at ff_85 and 5.765 uA at ss_85, with ipd_dvdd_na 1.77 and
   1.24 nA. The loop bench at ss_m20 read 59.25 degrees in the normal mode
   and 49.60 degrees after ready (seeded 12 us
   after ready). The sleep bench at ff_85 read 22.97 nA on vdd.

   The rail bench's wakes were 3.2 us long and ended before the retimed
   ready, so its post script found no wake that reached ready. They are
   now 5.7 us long at the same four clock phases, and the run is 25.2 us.
   At a 0.2 ns step limit it took 12 min 22 s at ss_m20, and at 0.5 ns
   5 min 52 s, with the lowest rail at 88.87 % against 88.47 %, the rail
   at run 99.27 % against 98.84 %, and the same ready times, 4.732 to
   4.937 us. 0.5 ns was kept at first, but section 10.8 brought the bench
   back to 0.2 ns.

10.6 Crossing corners
   ``make crossings`` now also runs the timer bench, for ib_rail, and the
   mode bench, for ib_start, with rows for the end of fc, the step at
   ready and the loop's margin after ready. The run on commit 802f862
   (ib_core and ib_ota extracted, the other blocks from their schematics)
   found the misses below, which signoff/pending lists.

   * fc ended 0.480 us after wake at ss_m20_bcs and 0.921 us at
     ff_85_wcs. The timer's trip follows temperature, but rppd and the
     MIM move against the transistors at these two crossings. The wake
     bench still passed 3 of 3 cycles at both, settling in 2.83 and
     3.44 us.
   * The loop's margin after ready read 43.08 degrees at ss_m20_bcs,
     and at ss_m20_hv and sf_m20 the after-ready operating point was not
     found. Gmin and source stepping failed there, and ngspice's
     transient fallback landed on the core's state without current. A
     seed 36 us past ready, a 1 Tohm shunt on every node and a seed
     without the ramp's nodes did not find the point at ss_m20_hv.
     The abrupt cut of commit 0b94997 converged there, with 51.2 degrees.
   * crossing_headroom read 43.4 mV at ss_m20_bcs, as before.

   The wake settled within 2.22 to 4.27 us at every crossing, with 3 of
   3 cycles, and the step at ready read at most 0.078 %.

   A first run of the mode bench at the crossings stopped at ready's edge
   at fs_85 and ff_85_wcs with a collapsed time step. The feed of the
   ramp's replica hangs between two switches for a moment when ready
   rises, on a node with no capacitance. The ramp's nodes now carry 1 to
   2 fF wire loads, as the other nodes of ib_start do, and both corners
   then ran, with 0.070 and 0.071 %.

10.7 Second operating point of the ramp before ready
   The CI run of commit 487a733 stopped the trap enumeration at ss_85
   with a null floor of 0.0635 %. The 32 operating points of the untrapped
   circuit fell into two groups 0.0635 % apart. In one, full stood at
   0.82 V and XBNS passed the half. In the other, full stood at 0.35 V
   with XBNS off, which is the after-ready state with ready low. There
   the sink, then switched by pdb, drew the feed off full, and XBUQ, a
   thick PMOS with its gate at vss, passed the feed only at a source of
   0.68 V, so the replica never conducted. The sink is now switched by
   ready, so that before ready the feed has no way out of full but the
   replica, and the second point is gone.

10.8 Time step at the clock edges
   The same CI run stopped the idle bench at ff_85 at 5.007 us and the
   rail bench at ff_85 at 6.509 us, each with a collapsed time step at
   the clock buffer's input, clkr. The idle bench had passed at ff_85 on
   commit 54d5d75, and the ramp's wire loads of commit 802f862 were
   enough to move its steps onto the failure. At a 0.4 ns step limit the
   idle bench ran at ff_85 and read 5.737 uA and 24.95 nA, against 5.736
   uA and 24.90 nA at 0.5 ns on commit 54d5d75, and it keeps 0.4 ns. With
   20 fF in place of 10 fF on every node it also ran, but read 23.17 nA
   in power-down, so cshunt stays at 10 fF. The rail bench failed at ff_85 at 0.4
   ns as well, and with itl4 at 100, vntol at 10 uV, trtol at 20 or the
   trapezoidal method at 0.5 ns. At 0.2 ns it ran at ff_85 and read the
   rail at 95.58 % at run and 85.70 % at its lowest, 0.7 points above
   the droop row's limit, with ready 4.675 to 4.795 us after wake
   (signoff sim, on the rail bench and ib_rail of commit 5fa449d). The bench
   keeps 0.2 ns.

10.9 Trap states with ready high
   With the sink switched by ready, the trap enumeration at ss_85 still
   read a null floor of 0.0634 %. Every state op there fell back to
   ngspice's transient op after gmin and source stepping failed, and the
   fallback left full, which sits on a few nA before ready, at 0.47 to
   0.50 V in some ops and 0.84 V in others. The enumeration now holds
   ready high, the state in which the outputs are in use. Then no op fell
   back, and the floor read 2.8e-6 % at ss_85 and 3.2e-6 % at tt_27, with
   worst steps of 0.00211 % and 0.00262 % (signoff sim, rtn bench, on a
   copy of commit 8f653a7 with the change). The same bench on the abrupt
   cut of commit 0b94997 read 0.00261 % at tt_27, with ready low, in 24 s.

10.10 Loop seed, start-up figure and model after the ramp
   With the sink switched by ready, the loop bench's after-ready op had
   no solution at ss_m20 from a seed 36 us past ready (CI run of commit
   5b4724c), and at tt_27, ff_m20 and ss_85 from a seed 12 us past ready,
   while ss_m20 then converged. The ramp's gate node keeps falling long
   after the half has gone, and the op from a point on that slope failed.
   From a seed 76 us past ready all five corners converged, with 49.60 to
   52.93 degrees after ready (signoff sim, commit 1f2e263's bench), and
   the bench keeps that.

   The planted kick on the wrong phase left the core without current at
   four corners, and the start-up post script's band check then stopped
   the bench, so signoff saw no figure and did not count the fault as
   caught. A core that never starts is a measured failure, so the script
   now prints its figures without a band check, and the dead core reads
   near 0 uA against the row's 0.525 uA.

   model_agreement read 3.485 % at ff_m20 in the CI run of commit
   5b4724c, against 1.217 % in that of commit 43d6986, all of it at the
   point 3.5 us after the wake at 1.2 V. With fc held low, as the model
   bench wakes the blocks, the slowest output of its fit runs at ff_m20
   took 4.46 us to settle within 1 %, and 3.5 us after the wake the
   transistors stood 3.5 % from the model's first-order wake. The wake
   bench at ff_m20 showed the outputs swinging from 16 % above to 8 %
   below their level after fc (section 10.1), a shape that a first-order
   wake cannot follow. The row and the model's planted
   fault, which it can no longer judge, stand in signoff/pending. A
   second-order wake in the model, or a start-up without the swing, is
   not built.

