.. ---------------------------------------------------------------------------
.. datasheet.rst   ingotbias datasheet
.. ---------------------------------------------------------------------------

===================
ingotbias datasheet
===================

1. Description
==============

ingotbias is a duty-cycled 1 uA bias current generator for IHP SG13G2,
for supplies of 1.08 V to 1.32 V and temperatures of -20 C to 85 C. It is
built on sg13_lv devices, with thick-oxide sg13_hv devices in the
always-on gates on dvdd and in the switches that hold their gates at a
rail through sleep (section 5). A constant-gm beta-multiplier with K = 4 and an rppd
resistor sets the current, and a five-transistor OTA holds its two branch
voltages equal. Four cascoded NMOS outputs sink and four cascoded PMOS
outputs source the current. The core transistors are sized from gm/ID so
that a single trapped charge moves the output by a bounded step, which the
trap enumeration of section 7 shows. The core and the OTA are drawn, and
every figure of the product is taken with their extracted netlists.

2. Pins
=======

The pins of the top level are given in the following table. The pins
wake, rst_n, clk and ready belong to ib_rail, a block of thick-oxide gates
on dvdd that stays powered. It drives pd and fc of the analog top
subcircuit ``ingotbias`` and joins ib_seq, whose kit cells sit on the
switched rail vsw.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - analog supply, 1.08 V to 1.32 V
   * - dvdd
     - supply
     - supply of ib_rail and, through its header, of ib_seq, same range,
       need not track vdd
   * - clk
     - input
     - sequencer clock, 4 MHz, may run in sleep
   * - rst_n
     - input
     - asynchronous reset, active low, held low at power-up (section 3)
   * - wake
     - input
     - wake request, asynchronous, active high
   * - ready
     - output
     - rises 4.70 to 4.95 us after wake and is held until the next sleep.
       The outputs are then within 1 % of final at the sign-off corners.
       With fast transistors at -20 C and a 1.32 V supply an output can
       still be more than 1 % from final when ready rises.
   * - isnk0 to isnk3
     - output
     - 1 uA sinking outputs
   * - isrc0 to isrc3
     - output
     - 1 uA sourcing outputs

The drawn blocks carry the ports below, labelled on metal in their top
cells. The level above joins them as the top subcircuit does.

.. list-table::
   :header-rows: 1

   * - Block
     - Port
     - Layer
     - Net of the top subcircuit
   * - ib_core
     - vdd, vss
     - Metal2, Metal1 (tie ring)
     - vdd, vss
   * - ib_core
     - pg, na, nb, nz
     - Metal2
     - pg, na, nb, nz
   * - ib_core
     - iref
     - Metal2
     - ngate, the sink reference
   * - ib_core
     - nc
     - Metal3
     - nc, Cc's lower plate
   * - ib_ota
     - vdd, vss
     - Metal2, Metal1 (tie ring)
     - vdd, vss
   * - ib_ota
     - inp, inn, out
     - Metal2
     - nb, na, pg
   * - ib_ota
     - nbias, pdb
     - Metal2
     - nbias, pdb

3. Operating conditions
=======================

The circuit is operated under the conditions below. Each figure of
section 6 is the worst over the sign-off corners that its row names
(section 10), not over every combination of these ranges.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Note
   * - vdd
     - 1.08 V to 1.32 V
     - 1.2 V typical
   * - dvdd
     - 1.08 V to 1.32 V
     - independent of vdd (sleep_split_supply holds 1.32 V against 1.08 V)
   * - temperature
     - -20 C to 85 C
     - 27 C typical
   * - process
     - tt, ss, ff
     - with rppd and MIM at their worst or best case as each corner names
   * - clk
     - 4 MHz
     - from a kit buffer, may run in sleep
   * - load of each output
     - a diode of the next stage and 0.2 pF of wire
     - sinks into PMOS diodes on a load supply equal to vdd, sources into
       NMOS diodes
   * - sleep
     - 250 ns or longer
     - an aborted wake is allowed at any time
   * - power-up
     - rst_n or wake held low while vdd and dvdd rise, and for at least
       1 us after both are in range
     - with both high as the supplies rise, the ready latch can come up
       set, so ready is high while the outputs are still off, and the
       first settling takes longer than a wake. Row powerup_wake holds
       the first wake after this hold (section 6)

4. Operation
============

In sleep, pd is high. ib_start then pulls pg, psrc and pcas to vdd and na,
nb, ngate, ncas and nbias to vss, cuts the OTA's tail, shorts the Miller
capacitor Cc and sets the start-up latch. A rising wake releases pd at
once. While the latch is set, a PMOS diode holds pg near its final level,
an rppd resistor draws a bounded kick current from pg into na, nb is tied
to na and Cc's lower plate follows na, so that Cc takes close to its awake
charge with the loop open. The latch clears once a timer of about 0.2 to
0.4 us has run and na carries current. Cc's plate then joins its nulling
resistor and the OTA closes the loop. Nothing sets the latch again before
the next sleep.

While the latch is set, a long PMOS also feeds the OTA's tail bias nbias,
so that the tail does not wait for pg, which sits above its final level
until the loop closes. The feed ends when the latch clears.

ib_rail starts the fast charge at wake. fc = NOR(pd, done) rises within a
gate delay of pd's fall, and done rises when a timer node, precharged to
dvdd in sleep, has discharged through 600 um of rppd into pd to its
detector's trip. fc so ends 0.5 to 0.7 us after wake at every corner,
whatever the clock's phase. While fc is high, four legs on ngate and four
on psrc charge the lines at the reference density. A wake that falls
during fc raises pd, which ends fc at once and precharges the timer
again within the shortest sleep of 250 ns.

ib_rail also switches the sequencer's rail on with pd and gives ib_seq its
clock. It holds ib_seq in reset until the rail has been valid for some
tens of nanoseconds, 48 to 184 ns after wake on the rail bench of the run
of section 10. ib_seq then leaves its two-flop reset synchroniser and
raises its ready READY_CYCLES gated clock edges (17) later. ready rises
4.70 us after a wake that arrives 60 ns after a clock edge, and by the
count 4.95 us after any wake at most. ib_rail latches it and then
switches the sequencer's rail off and stops its clock, since the
sequencer has nothing left to do. ready stays high and fc low through
ib_rail's own gates until the next sleep.

Once ready is high, ib_start halves the OTA's tail. The nbias feed is two
halves, and a thick switch cuts the second. Until ready, a replica of
that switch holds its gate just above the level at which it passes the
half. After ready, a small sink that follows the core's current
discharges 0.31 pF on the gate, so the half fades with a time constant
of about 2 to 3 us at the hot corners and more at the cold ones. An
abrupt cut moved every output by about 2 % for a microsecond or two,
since the tail node's step couples into the OTA's inputs. The ramp keeps
the move near 0.2 %. This and the switched rail keep the quiescent
current under 6 uA at every corner. A falling wake or rst_n
raises pd, which clears the latch, ready and the half tail at once, so
that the next wake starts with the full tail. The rail then sits at vss,
so that the sequencer's cells draw nothing in sleep.

The cascodes of both banks take their gate voltages from replicas. ncas
comes from a copy of the sink cascode standing on rppd, so that the sink
units' drains sit at about 3.4 times the core's I R. pcas comes from a
source unit and a source cascode, both diode connected, at a quarter of
the outputs' density. The sink reference is a plain diode, and the source
reference carries the outputs' cascode.

5. Devices
==========

The specification puts the circuit on sg13_lv devices. The circuit
departs from that in 66 thick-oxide sg13_hv devices, 46 in ib_rail, 19 in
ib_start and one in ib_ota. ib_rail's gates sit on dvdd and stay powered
through sleep, and the others are switches and inverters whose gates pd,
pdb, fc, full or ready hold at a rail through sleep. A thin-oxide gate
held on draws a tunnelling current from its driver, 0.006 to 0.50 nA a
device in the run below, while the kit's sg13_hv model has no gate
current. Most of the switches that are off in sleep are thick for their
lower leakage. Every other device is sg13_lv, and ten of them,
all in ib_start, are held on through sleep.

The device figures of this section come from one run of the sleep bench
at ff_85, the leakiest corner, with vdd and dvdd at 1.32 V (``signoff sim``
on commit 54d5d75, ib_core and ib_ota extracted, the other blocks from
their schematics). Each is a magnitude in nA at the end of 10 us in
power-down, in which vdd draws 23.0 nA in all. The drain current of a
device that is on is the current that its node leaks through it. That of
a device that is off is its own leakage.

The thick-oxide devices are listed below by block and role. Sizes are W
by L in um.

.. list-table::
   :header-rows: 1

   * - Block
     - Role
     - Count
     - Size
     - Reason
     - Sleep current at ff_85 (nA)
   * - ib_rail
     - gates for pd, pdb, railoff, run and fc
     - 18
     - 0.5 to 3 by 0.45
     - always on, on dvdd
     - 1.79 on dvdd for the whole block, given below
   * - ib_rail
     - sequencer clock gate, NAND3 and inverter
     - 8
     - 1 to 2 by 0.45
     - always on, on dvdd
     - in the block's figure
   * - ib_rail
     - ready latch, its set gate and the ready driver
     - 14
     - 1 to 4 by 0.45
     - always on, on dvdd, ready held low through sleep
     - in the block's figure
   * - ib_rail
     - rail header and pull-down
     - 2
     - 20 by 0.45, 1 by 0.45
     - on dvdd, header off and pull-down on through sleep
     - in the block's figure
   * - ib_rail
     - rail valid detector
     - 2
     - 20 by 0.45, 0.3 by 10
     - on dvdd, its PMOS on through sleep with the rail at vss
     - in the block's figure
   * - ib_rail
     - timer precharge and detector NMOS
     - 2
     - 2 by 0.45, 40 by 0.45
     - both on through sleep, and the detector's thick NMOS against a
       thin PMOS offsets the timer's RC spread with temperature
     - in the block's figure
   * - ib_start
     - pdb inverter's pull-down (XIPN)
     - 1
     - 1 by 0.45
     - pd holds it on through sleep
     - 1.04
   * - ib_start
     - fcb inverter's pull-down (XIFN)
     - 1
     - 1 by 0.45
     - off through sleep with fcb high, where a thin device leaked more
     - 0.012
   * - ib_start
     - power-down switches on na, nb, ngate, ncas and nbias (XSNA, XSNB,
       XSNG, XSNC, XSNT)
     - 5
     - 2 by 0.45, ngate's 8 by 0.45
     - pd holds them on through sleep
     - 5.30, 4.62, 0.99, 0.43 and 0.095
   * - ib_start
     - cut of the nbias feed's second half (XBNS)
     - 1
     - 6 by 0.45, 20 fingers
     - full sits at vdd through sleep
     - 0.039
   * - ib_start
     - the cut's replica and its sleep switch (XBR1, XBR2, XBRS)
     - 3
     - 0.3 by 0.45, XBRS 1 by 0.45
     - full and pdb sit at a rail through sleep, and a replica of XBNS's
       unit sets full before ready
     - 0.0099 each
   * - ib_start
     - steering of the replica's feed at ready (XBUQ, XBUT)
     - 2
     - 0.5 by 0.45
     - ready comes from dvdd, up to 0.24 V below vdd, and its low level
       holds the PMOS on through sleep
     - 0.0074 each
   * - ib_start
     - ramp's sink cut and full's precharge (XBMS, XBPH)
     - 2
     - 0.5 by 0.45
     - pdb holds XBPH on through sleep, and XBMS keeps the thin sink unit
       off full, which drew 3.2 nA there when thin
     - 0.0073 and 0.025
   * - ib_start
     - switch of the tail feed while armed (XTS)
     - 1
     - 1 by 0.45
     - off through sleep even with pd 0.24 V below vdd
     - 0.014
   * - ib_start
     - start-up latch's hold switch (XLFS)
     - 1
     - 0.3 by 0.45
     - its stack leaks little while arm is held high
     - 0.0043
   * - ib_start
     - cut of the latch's clear path (XLRC)
     - 1
     - 8 by 0.45
     - off through sleep, where a thin cut leaked 3 nA
     - 0.035
   * - ib_start
     - wake timer's reset (XWN)
     - 1
     - 0.3 by 0.45
     - pd holds it on through sleep
     - 0.0071
   * - ib_ota
     - tail cut
     - 1
     - 8 by 0.45
     - off through sleep, where a thin cut leaked more
     - not printed

ib_rail's devices are not printed one by one. Its figure is the dvdd
current in power-down of the idle bench at ff_85, 1.79 nA (ipd_dvdd_na,
``signoff sim`` on commit 901a9ea, ib_core and ib_ota extracted, ib_rail
and the sequencer's kit cells from their netlists). It holds ib_rail, the
sequencer's cells behind the off header, and the gates in ib_start that
pd, fc and ready drive. The timer detector's PMOS is ib_rail's one
thin-oxide device. Its gate sits at the timer node, which is precharged
to dvdd in sleep, so it is off. ib_ota's tail cut has no figure of its
own, because extraction renumbers the drawn block's devices and the bench
cannot name it. Its leakage is part of the 23.0 nA on vdd.

The thin-oxide devices held on through sleep are listed below, with their
drain and gate currents in nA. A device counts as held on when its
gate-source voltage is the full supply in power-down.

.. list-table::
   :header-rows: 1

   * - Device
     - Block
     - Role in sleep
     - Why thin
     - Drain
     - Gate
   * - XSPG
     - ib_start
     - holds pg at vdd
     - thick pull-ups on pg, psrc and pcas let go at a lower pdb and
       slowed the wake after a 250 ns sleep at ff_m20 (design notes,
       section 2.3)
     - 9.51
     - 0.240
   * - XSPS
     - ib_start
     - holds psrc at vdd
     - as XSPG
     - 7.50
     - 0.496
   * - XSPC
     - ib_start
     - holds pcas at vdd
     - as XSPG
     - 1.39
     - 0.240
   * - XIFP
     - ib_start
     - holds fcb at vdd while fc is low
     - thick, with the pdb inverter's PMOS also thick, it slowed the same
       wake (design notes, section 2.3)
     - 0.018
     - 0.433
   * - XCS
     - ib_start
     - shorts Cc, nc to pg
     - none recorded
     - 6.94
     - 0.022
   * - XNS
     - ib_start
     - ties nb to na, both at vss
     - none recorded
     - 0.893
     - 0.120
   * - XLS
     - ib_start
     - sets the start-up latch, arm at vdd
     - none recorded
     - 0.224
     - 0.022
   * - XLIN
     - ib_start
     - latch inverter's pull-down, armb at vss
     - none recorded
     - 0.265
     - 0.052
   * - XLK0
     - ib_start
     - keeper's top device, its stack cut by pd
     - none recorded
     - below 0.001
     - 0.0061
   * - XPDS
     - ib_start
     - pg diode's switch, holds its source at vdd
     - none recorded
     - 0.0002
     - 0.095

Their gate currents add up to 1.73 nA. XSPG's drain current holds the
6.94 nA that XCS passes from pg to Cc's lower plate, where the off stacks
of Cc's switches leak it into na and nz. The netlist records no reason
for the thin oxide of XCS, XNS, XLS, XLIN, XLK0 and XPDS. The kick's
enable device XKP1 and Cc's plate switch XCA also have their gates at vdd
through sleep, but their sources rise toward vdd behind the off switches
below them, so they are not counted as held on. The thin devices of
ib_core, ib_ota, ib_sink and ib_source all have their gates at the rail
that turns them off in sleep.

6. Electrical characteristics
=============================

The figures below come from ``signoff run signoff/ingotbias.toml`` in the
CI run of commit 523b126 (section 10). The core and the OTA are their
extracted netlists, with the wire capacitance that extraction gives, and
ib_start, ib_sink, ib_source and ib_rail are their schematics. Every
output is loaded by a diode of its next stage and 0.2 pF of wire. Each
figure is the worst over the corners that its row names, and its corner
is given beside it. The column Netlist names what the row's bench
simulates.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
     - Netlist
     - Status
   * - main_typical
     - mean output current, tt_27
     - 0.95 to 1.05 uA
     - 0.97498 uA at tt_27
     - extracted core and OTA
     - met
   * - main_corners
     - wake cycles that pass, of 3
     - at least 3
     - 3 at tt_27
     - extracted core and OTA
     - met
   * - iout_low
     - lowest output current
     - at least 0.525 uA
     - 0.6893 uA at ff_m20
     - extracted core and OTA
     - met
   * - iout_high
     - highest output current
     - at most 1.9 uA
     - 1.45111 uA at ss_85
     - extracted core and OTA
     - met
   * - supply_change
     - output change over 1.08 to 1.32 V, ready low
     - at most 2 %
     - 0.1927 % at ss_85
     - extracted core and OTA
     - met
   * - wake_time
     - wake to within 1 %, after 5.5 us and 250 ns sleeps
     - at most 5 us
     - 3.081 us at ff_m20
     - extracted core and OTA
     - met
   * - wake_time_stretch
     - wake to within 1 %, stretch
     - at most 2 us
     - 3.081
     - extracted core and OTA
     - stretch, printed only
   * - trap_step
     - worst step over 32 trap states
     - at most 0.05 %
     - 0.00333863 % at ss_m20
     - extracted core and OTA
     - met
   * - baseline_ratio
     - baseline step over this design's, stretch
     - at least 5
     - 549.016
     - extracted core and OTA, schematic baseline
     - stretch, printed only
   * - mismatch
     - mean square pair difference, 30 samples, tt_27 only
     - at most 1 %2
     - 0.5475142 %2 at tt_27
     - extracted core and OTA
     - met
   * - quiescent
     - quiescent current, tt_27
     - at most 6 uA
     - 3.9155 uA at tt_27
     - extracted core and OTA
     - met
   * - quiescent_corners
     - quiescent current, every corner
     - at most 6 uA
     - 5.7634 uA at ss_85
     - extracted core and OTA
     - met
   * - power_down
     - power-down current, ff_85
     - at most 100 nA
     - 24.952 nA at ff_85
     - extracted core and OTA
     - met
   * - loop_phase_margin
     - OTA loop phase margin
     - at least 45 deg
     - 57.9536 deg at ff_85
     - extracted core and OTA
     - met
   * - startup
     - lowest output after release from power-down
     - at least 0.525 uA
     - 0.68796 uA at ff_m20
     - extracted core and OTA
     - met
   * - model_agreement
     - Verilog-A model against transistors
     - at most 2 %
     - 3.48524 % at ff_m20
     - model, against the extracted core and OTA
     - unmet
   * - sequencer_bench
     - sequencer bench failures
     - 0
     - 0 at tt_27
     - RTL in Icarus
     - met
   * - flow_violations
     - sequencer layout violations
     - 0
     - 0 at tt_27
     - routed sequencer
     - met
   * - flow_setup_slack
     - sequencer setup slack
     - at least 0 ns
     - 199.042 ns at tt_27
     - routed sequencer
     - met
   * - flow_hold_slack
     - sequencer hold slack
     - at least 0 ns
     - 0.122 ns at tt_27
     - routed sequencer
     - met
   * - sleep_analog
     - analog vdd current in power-down
     - at most 100 nA
     - 22.969 nA at ff_85
     - extracted core and OTA
     - met
   * - sleep_split_supply
     - the same, dvdd 1.08 V, vdd 1.32 V, ff_85
     - at most 100 nA
     - 28.5616 nA at ff_85 dvdd=1.08
     - extracted core and OTA
     - met
   * - sleep_output
     - largest off output current in power-down
     - at most 10 nA
     - 5.53174 nA at ff_85
     - extracted core and OTA
     - met
   * - sleep_load_supply
     - load supply current of the off sinks
     - at most 40 nA
     - 22.127 nA at ff_85
     - extracted core and OTA
     - met
   * - rail_valid
     - sequencer rail when its reset releases
     - at least 90 %
     - 95.578 % at ff_85
     - schematic of ib_rail, sequencer cells
     - met
   * - rail_droop
     - lowest sequencer rail while it runs
     - at least 85 %
     - 85.704 % at ff_85
     - schematic of ib_rail, sequencer cells
     - met
   * - rail_wakes
     - rail bench wakes that pass, of 6
     - at least 6
     - 6 at ss_m20
     - schematic of ib_rail, sequencer cells
     - met
   * - fast_charge_early
     - earliest end of fc after wake
     - at least 0.5 us
     - 0.52403 us at ss_85
     - schematic of ib_rail
     - met
   * - fast_charge_late
     - latest end of fc after wake
     - at most 0.7 us
     - 0.66456 us at ff_m20
     - schematic of ib_rail
     - met
   * - loop_after_ready
     - OTA loop phase margin after ready
     - at least 45 deg
     - 49.5956 deg at ss_m20
     - extracted core and OTA
     - met
   * - ready_step
     - change of the settled output across the mode switch
     - at most 0.1 %
     - 0.07613 % at ss_85
     - extracted core and OTA
     - met
   * - output_headroom
     - least Vds minus Vdsat, bank and bias devices
     - at least 50 mV
     - 51.419 mV at ff_85
     - extracted core and OTA
     - met
   * - wake_mismatch
     - wake to within 1 %, 8 mismatch samples
     - at most 5 us
     - 3.5244 us at ff_m20 sample 2
     - extracted core and OTA
     - met
   * - wake_mismatch_cycles
     - wake cycles that pass, 8 mismatch samples
     - at least 3
     - 3 at ss_m20 sample 1
     - extracted core and OTA
     - met
   * - wake_long_sleep
     - wake after 200 us sleeps, clock on and off
     - at most 5 us
     - 3.0719 us at ff_m20
     - extracted core and OTA
     - met
   * - wake_long_sleep_stretch
     - the same, stretch
     - at most 2 us
     - 3.0719
     - extracted core and OTA
     - stretch, printed only
   * - powerup_wake
     - first wake after the supply ramp, ff, -20 C, 1.32 V
     - at most 5 us
     - 4.6781 us at ff_m20 dvdd=1.32 vdd=1.32
     - extracted core and OTA
     - met

Three rows hold under narrower conditions than section 3 gives.
wake_time is the worst of the wake bench's three wakes, which follow the
bench's opening reset, a 5.5 us sleep and a 250 ns sleep after a 1 us
wake that ended before ready. A 250 ns sleep after a completed wake, and
fast, cold transistors at a 1.32 V supply, give slower wakes that this
figure does not hold. supply_change is taken with ready held low, so the
OTA's tail is at full. With ready high, the state in which the outputs
are used, the change at the cold corners is larger than this figure.
mismatch is sampled at tt_27 alone, and its figure is larger at the cold
corners.

The same run gives the figures below, which no locked row holds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Corner
     - Source
   * - within-bank pair sigma, mean of 30 samples
     - 0.50 %
     - tt_27
     - mismatch bench, extracted core and OTA
   * - between-bank pair sigma, mean of 30 samples
     - 0.79 %
     - tt_27
     - mismatch bench, extracted core and OTA
   * - power-down current on dvdd
     - 1.77 nA of the 24.95 nA
     - ff_85
     - idle bench, extracted core and OTA
   * - quiescent current at the other corners
     - 2.82 uA at ss_m20 and ff_m20, 5.74 uA at ff_85, 5.76 uA at ss_85
     - each
     - idle bench, extracted core and OTA
   * - ready after wake, wake 60 ns after a clock edge
     - 4.70 us
     - ss_m20
     - wake bench, extracted core and OTA, sequencer in d_cosim
   * - sequencer reset release after wake
     - 48 to 184 ns
     - ff_85, ss_m20
     - rail bench, schematic of ib_rail, sequencer cells
   * - loop unity-gain frequency, normal mode
     - 1.00 MHz
     - ff_85
     - loop bench, extracted core and OTA
   * - largest output move while the tail halves after ready
     - 0.16 to 0.26 %
     - every corner
     - mode bench, extracted core and OTA
   * - end of that move, within 0.05 %
     - 5.3 to 7.5 us after ready
     - every corner
     - mode bench, extracted core and OTA
   * - end of fc after wake
     - 0.518 to 0.661 us
     - every corner
     - wake bench, extracted core and OTA

output_headroom judges every bank unit, reference, copy, cascode and bias
feed and the OTA's tail. It prints five devices without judging them: the
bias diodes XMNB and XMNC of ib_sink and XMPU of ib_source, the pcas bias
cascode XMPC and the source reference cascode XMRC. Near threshold the
model's Vdsat of a diode can exceed its own Vgs, so a diode's margin says
nothing of its function, and the two cascodes' drains sit one Vsg below
vdd. At ff_85 in the same run they read -11.8 mV (XMNB), 38.5 mV (XMNC),
153.9 mV (XMPU), 151.4 mV (XMPC) and 24.4 mV (XMRC).

The drawn blocks are held by rows of their own in signoff/ib_core.toml and
signoff/ib_ota.toml, from the same CI run, on their extracted netlists.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
     - Status
   * - core_current
     - reference current of the core with its OTA
     - 0.525 to 1.9 uA
     - 0.698 uA at ff_m20, 1.460 uA at most
     - met
   * - area
     - drawn area of ib_core
     - at most 11,000 um2
     - 10,468 um2
     - met
   * - ota_gain
     - open-loop gain on the core's pg load, out at pg's level
     - at least 26 dB
     - 28.8 dB at ss_85
     - met

7. Curves
=========

The wake of the first cycle at ss_m20, the corner of the slowest nominal
wake, is shown below with fc and ready (wake bench of the CI run of
commit ff8076b, extracted core and OTA). The dashed line marks the 5 us
limit.

.. image:: wake.png

The output current over the supply range is shown below at tt_27, ss_m20
and ss_85 (supply bench of the same run, extracted core and OTA).

.. image:: supply.png

The output current against temperature at the typical process and 1.2 V
is shown below. It comes from the supply bench at tt_27 with the
temperature set to -20, 0, 27, 50 and 85 C, each averaged over the
corner's own plateau (``make datasheet`` on commit 43d6986, extracted core
and OTA). The output rises from 0.794 uA at -20 C through
0.975 uA at 27 C to 1.230 uA at 85 C, about 4.1 nA per degree.

.. image:: temperature.png

The worst output's step in each of the 32 trap states of the five core
transistors is shown below beside the baseline's, at ss_m20 (rtn and
baseline benches from ``make datasheet`` on commit 43d6986, extracted core
and OTA, schematic baseline). State 0, with every trap empty, is the
reference. The dashed line is the numerical floor of the null
enumeration. The worst step is 0.0033 % for this design and
2.97 % for the baseline, both in state 18 (MN1 and MP2 trapped). State 15
lies near the floor of 1.4e-5 % and is not resolved.

.. image:: traps.png

8. Single-trap step
===================

Each of the 32 states of the five core transistors is solved as an
operating point at reltol 1e-7, with a gate-series source of q/(Cox W L)
in the trapped devices. The rtn bench finds the five transistors in the
extracted core by their connections and groups the units that share drain,
gate and source. The drawn dummies, whose terminals are all on one net,
carry no current and are left out. The numerical floor is the largest
spread of the same circuit with every source at zero, each state started
from a different point. The baseline is the usual minimum-size
subthreshold beta-multiplier, enumerated the same way.

9. Layout
=========

ib_core and ib_ota are drawn by layout/ib_core.py and layout/ib_ota.py
with the kit's PCells, and ``make layout`` writes their GDS into
build/gds/. Both pass signoff's drc with no marker and match their
schematics in its lvs, and every row of section 6 simulates their
extracted netlists. The other blocks are simulated from their schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Arrangement
   * - ib_core
     - 82.8 by 126.4 um, 10,468 um2
     - MN1 and the four MN2 units in one common-centroid row with a dummy
       at each end. MP3a, MP1, MP2 and MP3b interdigitated with a dummy at
       each end, in one well with its own tie row. 56 rppd segments of
       65.5 um side by side, core resistor, damper and Rz, with two dummies
       at each end and one between chains. Cc, the na capacitor and the damper's capacitor as
       cap_cmim in a row above. A substrate tie ring, and an inner tie row
       under the core pair, whose middle units lie more than 20 um from
       the ring.
   * - ib_ota
     - 39.4 by 41.2 um, 1,621 um2
     - the input pair in common centroid (A B B A) with a dummy at each
       end, the two tail units and the thick-oxide tail cut in the same
       row, and the mirror in common centroid in one well with its tie
       row. A substrate tie ring.

The pictures below are drawn from the GDS by layout/render.py
(``make layout-png``).

.. image:: ib_core.png

.. image:: ib_ota.png

Rz fills 36 of the array's 56 columns, the largest single item of the
core. Its choice is recorded in the design notes, section 6.1. No Metal3
line crosses the gate of a matched unit, and the lines of na and rd come
down a lane right of the rows. ``make layout`` stops when a matched group
loses its common centroid, the dummy beside its outermost unit, or that
clearance, which neither drc nor lvs would see.

10. Verification
================

The figures of section 6 were made by ``.ci/run`` in a fresh clone of
commit 523b126 with an empty HOME, which ran ``signoff run`` on
signoff/ib_core.toml, signoff/ib_ota.toml and signoff/ingotbias.toml at
the five corners tt_27, ss_m20, ff_85, ff_m20 and ss_85, with 30
fixed-seed mismatch samples at tt_27 and 8 fixed-seed samples of the wake
bench at ss_m20 and ff_m20, in 38 min 31 s on 8 cores. The two drawn
blocks were signed off (SIGNOFF PASS). The product's configuration ended
SIGNOFF OPEN, with model_agreement missed at ff_m20 (3.485 %) and listed
in signoff/pending with the model's planted fault. The wake and supply
curves of section 7 come from the CI run of commit ff8076b, and the
temperature and trap curves from ``make datasheet`` in the clone of commit
43d6986. None of these curves was made again. model_agreement compares the
Verilog-A model with the transistors at each corner. The three flow rows
come from the sequencer's routed layout, and its bench and reset test run
in Icarus. The rail bench holds ib_rail and the sequencer's kit cells at
ss_m20 and ff_85. The power-up bench ramps the supplies from 0 V, holds
rst_n low for 1 us and judges the first wake at ff_m20 with vdd and dvdd
at 1.32 V.
