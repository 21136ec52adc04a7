.. ---------------------------------------------------------------------------
.. design_review.rst   Findings of the design reviews and their cover
.. ---------------------------------------------------------------------------

================================
ingotbias design review findings
================================

1. Review of the plan
=====================

The plan was reviewed before any circuit existed. Each finding below keeps
its failing case, its severity, the fix that the design carries and the
bench, row or test of this project that covers it. A cover that does not
pass yet is named as such, and its row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Two high-impedance nodes, pg and nb, in the OTA loop. A capacitor
       from pg to a rail gives 2 to 20 degrees at tt_27.
     - serious
     - Miller capacitor Cc with Rz of 1.2 Mohm from pg to nb in ib_core,
       0.49 pF at first and 0.38 pF with a load on na and a damper on pg
       since (case R5). The sourcing bank takes its own reference psrc, so pg
       carries the core's gates, the fast-charge copies and the two bias
       feeds only.
     - loop bench, Tian's method at pg with both paths closed, normal and
       fast-charge mode, row loop_phase_margin at every corner
   * - 2
     - Fast charge through na moves the core current and leaves pg off its
       level when fc ends.
     - serious
     - Four legs on ngate and four on psrc, each extra diode fed by its own
       copy at the reference density. Nothing enters na or nb.
     - wake bench prints fc_peak_ua and the pg, ngate and psrc levels at fc
       release against their settled values
   * - 3
     - Power-down current counted on vdd alone, and d_cosim draws no supply
       current.
     - serious
     - ipd is vdd plus dvdd from the idle bench, with ib_seq as its
       synthesised netlist of kit cells and clk running. ib_seq gates its
       own clock with sg13g2_lgcp_1.
     - idle bench, rows quiescent (tt_27, met at 4.19 uA) and power_down
       (ff_85, met at 24.8 nA), and the project's row quiescent_corners,
       which runs the bench at every corner (6.54 uA at ff_85, pending),
       in the CI run of commit 43d6986
   * - 4
     - A core that never starts passes relative figures.
     - serious
     - Every bench checks each settled output against 0.525 to 1.9 uA and
       fails otherwise. cycles_ok judges every cycle. The baseline has a
       .nodeset and its own band.
     - tests/test_settling.py (flat trace near zero must fail), the band
       checks of ibmeasure.bench and scripts/trapstates.py, and the planted
       fault tests/faults/kick_not_cleared.patch caught by row sleep_analog
   * - 5
     - A trap step of 0.005 % is below ngspice's default tolerance.
     - serious
     - Each of the 32 states is an operating point at reltol 1e-7 from the
       started core. floor_pct comes from a null enumeration whose states
       each start from a different offset of the started solution, and the
       bench fails if the floor reaches 0.001 %.
     - rtn bench (step_pct, floor_pct), tests/test_trap.py with the 1 mV
       test on MP3
   * - 6
     - Output stacks leave saturation at ss_85.
     - serious
     - Mirror units at gm/ID near 15 at tt_27, cascodes in weak inversion,
       NMOS units of 144 um2, cascode gates from replicas of the units
       (finding R4).
     - headroom bench (Vds minus Vdsat of every output and bias device at
       every corner), supply and wake benches at ss_85 and ss_m20
   * - 7
     - The OTA tail shared MN1's gate and left saturation at ss_m20.
     - minor
     - The tail has its own diode nbias, fed by a copy from pg. The input
       pair runs in weak inversion at W/L 9.6, so that the tail keeps
       50 mV.
     - headroom bench, row output_headroom, which judges the tail at every
       corner
   * - 8
     - The trap budget left out MP1 and MP2.
     - minor
     - All five core devices are in the enumeration and sized at ss_m20.
     - make rtn CORNER=ss_m20, row trap_step
   * - 9
     - The matching budget left out the width sigma and the bank offset.
     - minor
     - Row on the sigma of the difference of two outputs. The reference,
       the copy into the source bank and the source diode carry the
       outputs' cascode, so the banks see equal drain voltages.
     - mismatch bench (pair_sigma_pct, within_sigma_pct,
       between_sigma_pct), row mismatch
   * - 10
     - NMOS outputs near 40 um2 at gm/ID 8 need L of 15 to 25 um.
     - minor
     - Every MOS device has L of at most 10 um. Longer devices are series
       stacks.
     - tests/test_netlist_rules.py reads every committed netlist
   * - 11
     - ready could rise before the last output settles or after 5 us. A
       falling wake cannot act on the next clock edge.
     - minor
     - A falling wake clears fc and ready and raises pd asynchronously.
       cycles_ok requires ready after the worst settle and before 5 us.
     - wake bench (cycles_ok), seq bench with wake edges swept across a
       clock period, row sequencer_bench, planted fault
       tests/faults/ready_not_cleared.patch, row main_corners

2. Second review of the plan
============================

A second reading of the plan found four more cases. Each was run on the
shortest bench that shows it, and each that held is kept below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A short sleep leaves the kick disarmed while nb floats above na, so
       ready rises with dead outputs.
     - serious
     - Every sleep sets the start-up latch within a few ns of pd rising,
       and the latch clears only when its timer has run and na carries
       current (finding R1). nb has its own pull-down, and ngate's switch
       takes the line to vss within the 250 ns sleep.
     - wake bench, third cycle after a wake that falls during fc and a
       250 ns sleep
   * - S2
     - LU.b and the wide-metal spacings rest on the kit's deck alone.
     - serious
     - Right about the tie rows, wrong about the deck. The core's middle
       pair units lie more than 20 um from its ring, so layout/ib_core.py
       draws an inner tie row under them, and wide lines are spaced by
       construction. signoff's drc runs the kit's main deck and its
       maximal deck with the recommended rules on, and these code LU.b,
       M1.e, M1.f, Mn.e, Mn.f and TM2.bR at the specification's values, so
       the project writes no second check of them.
     - drc of signoff/ib_core.toml and signoff/ib_ota.toml, and the planted
       fault tie_row_dropped, a dropped inner tie row, which drc catches
       by LU.b at three of the pair's units
   * - S3
     - dvdd at 1.08 V with vdd at 1.32 V leaves the local inverter's PMOS
       partly on in sleep at ff_85.
     - serious
     - Held at 101.4 nA on vdd alone (sleep bench, ff_85, dvdd 1.08 V). The
       inverter's PMOS is now 0.15 um by 8 um, which gave 95.0 nA on the
       same bench then. With the thick-oxide switches the row reads
       26.6 nA (CI run of commit 43d6986).
     - sleep bench, row sleep_split_supply at ff_85 with dvdd 1.08 V
   * - S4
     - Mismatch in the short fast-charge legs sets the line levels at fc
       release and can delay settling past ready.
     - serious
     - Closed by the changed start-up. The wake bench runs with 8
       fixed-seed mismatch samples at ss_m20 and ff_m20 in CI, and every
       sample must settle within 5 us with ready after its own last
       output. READY_CYCLES stays 12, the largest count that keeps ready
       below 5 us at any phase of wake against the clock.
     - rows wake_mismatch and wake_mismatch_cycles

3. Review of the first landing
==============================

The first landing was reviewed from a clean clone, with its wake, sleep and
loop decks rerun with more nodes saved, and its measurement code, trap
enumeration, model bench, tests and documents read. The findings on the
start-up, the bank headroom, the loop and the mismatch figure are closed by
the changed start-up, compensation and cascode bias, the model bench's by
the rebuilt model bench, and the others by the power-down work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Third wake at ff_m20 after the 250 ns sleep took 6.11 us. The kick
       fired seven times, because its pull-up was 29 % of MN1's current.
       Cc slept at vdd against 0.23 to 0.40 V awake, and the OTA's tail
       collapsed with pg.
     - serious
     - A latch set by pd arms the kick once per wake, and it clears only
       when a timer has run and na carries current. While armed, a PMOS
       diode pins pg near its final level, the kick's rppd draws a bounded
       current from pg into na, nb is tied to na and Cc's lower plate
       follows na, so Cc takes its awake charge with the loop open. Cc is
       shorted in sleep. Nothing re-arms the kick while awake.
     - wake bench at every corner (long, aborted and 250 ns sleeps), rows
       wake_time and main_corners; rows wake_mismatch and
       wake_mismatch_cycles with 8 samples at ss_m20 and ff_m20
   * - R2
     - Power-down current of 538 nA at ff_85, mostly the sequencer's
       cells on dvdd.
     - serious
     - The sequencer's kit cells sit on a rail vsw that a thick-oxide
       header switches off in sleep and a pull-down holds at vss. pd, the
       sequencer's reset and clock, and the clamps of fc and ready come
       from always-on sg13_hv gates in ib_rail. The OTA tail is cut in
       sleep, and the switches that pd holds on are thick-oxide (section 5
       and the design notes, section 2.3).
     - idle bench, row power_down at ff_85; sleep bench, rows sleep_analog
       and sleep_split_supply; rail bench, rows rail_valid, rail_droop and
       rail_wakes
   * - R3
     - Bench figures that flatter: window means over samples, and the sink
       outputs' leakage from the load supply not reported.
     - serious
     - Window means are time integrals by the trapezoid rule, with a test
       on uneven steps where the plain mean of the samples reads five times
       too high. The sleep bench prints the largest off output current of
       the eight and the load supply's total. The headroom row judges every
       bank device (finding R4).
     - tests/test_window_mean.py, sleep bench, row sleep_output
   * - R4
     - Sink units 7 mV above saturation at ff_m20, the sink reference unit
       in triode. ncas came from a 0.2 um wide diode that did not track.
     - serious
     - ncas comes from a copy of the output cascode at the outputs' density
       standing on rppd, so the units' drains sit at 3.4 times the core's
       I R. pcas comes from a unit and a cascode, both diode connected, at
       a quarter of the outputs' density. The sink unit has W/L 0.25, so
       its reference diode keeps 50 mV at ff_85, and the sink reference has
       no cascode. The source reference keeps its cascode, so that the
       source bank copies its input exactly. That cascode is saturated by
       15 to 39 mV only and is printed, not judged, because its drain is
       the diode line psrc.
     - headroom bench at every corner, row output_headroom at 50 mV over
       every bank unit, reference, copy, output cascode, bias feed and the
       OTA tail
   * - R5
     - Loop margin at ff_m20 fell to 43.5 degrees with 20 fF more on nb.
     - serious
     - The loop was designed with 25 fF of estimated wire on nb. Cc is
       0.38 pF, na carries 0.29 pF of cmim, and pg a damper of 0.34 Mohm
       and 0.38 pF. On the extracted core and OTA the loop keeps 59.9
       degrees at worst (ff_85, CI run of commit 43d6986).
     - loop bench, both modes, row loop_phase_margin, on the extracted
       core and OTA
   * - V1
     - model_agreement compares a fit with its own data.
     - serious
     - i0 and s come from wakes of the blocks held at 1.08 and 1.32 V,
       tau from their slowest 1 % settling and the step from the trap
       enumeration. The model is judged at 1.14, 1.2 and 1.26 V and
       3.5 us after a wake at 1.2 V, where the outputs still lie 0.8 to
       2.8 % below their final values. The model bench read 0.56, 0.76 and
       0.54 % at tt_27, ss_m20 and ff_85. A flipped sign of s moves the
       model by under 0.1 % there, since the circuit's own slope is 0.002
       to 0.0065 /V in those runs, so no 2 % row can see it; the planted
       fault reverses the model's supply branch instead.
     - row model_agreement at every corner, fault model_supply_sign,
       tests/test_model_fit.py
   * - V2
     - The mismatch figure assumed eight independent outputs and read low.
     - serious
     - The bench prints pair_ms_pct2, the mean over the 28 pairs of the
       squared difference over the mean, with within-bank and between-bank
       sigmas beside it.
     - mismatch bench, row mismatch (30 samples), tests/test_pairs.py
   * - V3
     - Documents with stale figures.
     - minor
     - Every figure in the README, the datasheet and the design notes
       names the run that made it, and signoff/pending is written from the
       same run.
     - README results table, datasheet section 4

4. Review of the changed start-up, compensation and cascode bias
================================================================

The changed plan was handed, with the specification, to a reviewer who had
no part in it and did not read the netlists. The reviewer worked the cases
below with small ngspice models of its own, in which the switches, latch
and kick were behavioural, and reported nine faults. The plan's circuits
were then tried side by side on the same quick wake bench and corners, and
the one in the netlists answers each finding as shown.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - A one-shot kick that clears on a fixed current leaves the core dead
       when the OTA, fed from pg, has not taken over: 9 to 15 of 18 model
       cases stayed below 5 % of final 8 us after wake.
     - serious
     - The kick is cleared only after a timer has run and na carries
       current, and while armed the PMOS diode pins pg near its final level
       and nb is tied to na, so the core runs near its final current when
       the loop closes. If na never carries current, the kick stays on.
     - wake bench at every corner and under 8 mismatch samples at ss_m20
       and ff_m20, startup bench at every corner
   * - P2
     - A Cc precharged in sleep and joined to Rz at wake while pg is still
       at vdd lifts nb, and the kick-biased OTA holds pg up: the latch
       never cleared in 2 to 4 of 18 model cases.
     - serious
     - Cc is shorted in sleep and takes its charge while armed, with its
       lower plate on na. It joins Rz only when the latch clears.
     - wake bench, rows wake_time and main_corners
   * - P3
     - A charge held through sleep leaks toward Cc at vdd within 0.14 to
       9 ms at ff_85, the state that the first landing failed from.
     - serious
     - The hold was tried (design notes, attempt H2) and not kept.
     - design notes
   * - P4
     - A trip at a fixed fraction of the final current has no reference
       that tracks the core: a weak PMOS stack spread 5.1 times over the
       corners.
     - serious
     - The clear waits on a timer and on na, which the pinned pg sets near
       its final level at every corner, and the keeper it must beat spans
       0.08 to 0.34 of the final branch current.
     - wake bench at every corner, crossing runs
   * - P5
     - The sink reference diode of the first landing's unit cannot hold
       50 mV at ff_85, and the lower device of a stacked unit is in triode
       by construction.
     - serious
     - The sink unit is three 6 by 8 um devices (W/L 0.25), which leaves
       its reference diode 57 to 188 mV out of saturation. A stacked unit
       is judged by its upper device.
     - headroom bench, row output_headroom at 50 mV
   * - P6
     - Replicas at the outputs' W and L would each carry 1 uA and take the
       quiescent current to 5.5 to 5.75 uA.
     - minor
     - Both replicas carry 0.25 uA at a quarter of the width.
     - idle bench, row quiescent
   * - P7
     - A sleep replica stack for Cc's precharge has no bounded current in
       sleep, and its switches tunnel.
     - minor
     - No replica stack is used. The kick and its switches are cut by pdb
       in sleep, and the off switches are stacked 1 um devices.
     - sleep bench, rows sleep_analog and sleep_split_supply
   * - P8
     - Eight mismatch samples find a 1 % failure with a probability of
       only 7.7 %.
     - minor
     - Not fixed. The rows hold 8 samples at each cold corner, and the
       nominal settling at those corners stays 1.4 us or more below the
       specification's 5 us. A deterministic 3 sigma case on the kick's
       sense device and the fast-charge legs is not built.
     - rows wake_mismatch and wake_mismatch_cycles
   * - P9
     - The wake's phase against the 4 MHz clock moves fc and ready by up
       to one clock period.
     - minor
     - READY_CYCLES stays 12, the largest count that keeps ready below
       5 us when wake arrives just after a clock edge (4.94 us). The wake
       bench places wake 60 ns after a clock edge, and the sequencer's
       bench sweeps wake across a clock period.
     - wake bench (ready_us), seq bench, row sequencer_bench

5. Review of the sequencer's switched rail
==========================================

The plan for the power-down current, a sequencer on a switched rail behind
always-on thick-oxide gates, was handed with the specification to one
reviewer who had no part in it and did not read the netlists. The reviewer
worked the rail's power-up, a wake that falls while the rail rises, rst_n
in sleep, split supplies, a clock running into the unpowered rail and the
sleep budget, with small ngspice decks of its own sketch of ib_rail, and
reported four faults. It found the rail's power-up, the 250 ns sleep, the
clock clamp and the sleep current of the gates sound in its sketch.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Split supply in sleep at ff_85: pd reaches ib_start's pdb inverter
       at 1.08 V against vdd at 1.32 V, and a thin-oxide PMOS of 0.42 by
       0.13 um there draws 250 nA, 60 nA at 0.5 um. The plan's budget had
       no line for the split case.
     - serious
     - The pdb inverter's PMOS was already 0.15 by 8 um, after the second
       review's case S3, and draws 2.9 nA at a Vsg of 0.24 V. A thick-oxide
       PMOS there was tried: it lifted pdb sooner at wake, the lines left
       reset early, and the wake after the 250 ns sleep took 3.4 us at
       ff_m20 against 2.5 us, so it was not kept. The switches that pd
       holds on are thick-oxide, so pd itself draws no gate current.
     - sleep bench, row sleep_split_supply at ff_85 with dvdd at 1.08 V
   * - F2
     - The planned Icarus power-up test fails a correct design: the reset
       falls before the flops are forced unknown, so a flop reset on the
       falling edge of rst_n never sees another reset edge and stays
       unknown.
     - serious (bench)
     - The bench drives the sequencer's inputs unknown while the rail is
       off, so rst_n passes from unknown to low when the rail returns and
       the reset fires, as it does in the cells.
     - seq bench (reset at power-up, wake swept across a clock period, a
       wake falling while the rail rises), row sequencer_bench, fault
       ready_not_cleared
   * - F3
     - A thick-oxide inverter cannot trip at 0.75 dvdd: 0.59 dvdd at best
       at ss_m20, so on a slow ramp the sequencer could leave reset with
       the rail at 0.63 V. The header's ramp is set by its saturation
       current, not by its on resistance.
     - minor
     - The detector is a delay as well as a level: its 0.3 by 10 um
       pull-down lets run rise 50 to 185 ns after wake, when the rail
       stands near dvdd. The header is sized from its saturated ramp.
     - rail bench, row rail_valid at ss_m20 and ff_85 (rail at 90 % of
       dvdd or more when the sequencer leaves reset)
   * - F4
     - No planned bench runs the kit cells through the rail's ramp, and a
       clock that is high as the sequencer leaves reset gave a first gated
       clock about 1 ns long in the reviewer's sketch.
     - minor
     - The sequencer's clock runs from pd's fall, before run rises, so run
       reaches the kit's clock gate as an asynchronous enable and the first
       gated edge is a whole one. A transistor bench holds ib_rail and the
       synthesised sequencer through four wakes at different clock phases,
       a wake that falls while the rail rises and 250 ns sleeps.
     - rail bench, rows rail_valid, rail_droop and rail_wakes at ss_m20
       and ff_85


6. Review of the drawn core and OTA
===================================

The layout of ib_core and ib_ota went to one reviewer who had no part in
it. The reviewer read the layout scripts, the pictures and the extracted
netlists, ran drc and lvs on the blocks and on variants of its own, read
the geometry of the GDS, and ran the loop bench at ff_85. It reported six
minor findings and no serious one. It found the common-centroid rows, the
plates of the capacitors, the inner tie row, the rppd array and the
extracted device sizes as the documents describe them, and MP1 and MP2
symmetric about the row's centre but, as single units, not a common
centroid with each other.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The design notes and the long-segment fault said that lvs compares
       no resistor body. lvs failed on the patched core (262 um against
       282 um of merged chain), as did the area row.
     - minor
     - Both texts corrected (design notes 6.5).
     - fault core_segment_long, row main_typical
   * - L2
     - The Metal3 lines of na and rd crossed MN2b, MN2c and MP3b, one side
       of each matched group only.
     - minor
     - Both lines come down a lane right of the rows (design notes 6.9 a).
     - make layout stops on Metal3 over any matched gate
   * - L3
     - Nothing checked the placement: MN1 at the end of its row, or both
       NMOS dummies removed, passed lvs.
     - minor
     - make layout checks each matched group's centroid, a dummy beside
       its outermost unit and no Metal3 over its gates.
     - fault core_unit_moved in signoff/ib_core.toml
   * - L4
     - The routes between the blocks were modelled nowhere after the
       blocks' estimates left. The old estimates on top of the extraction
       gave 57.8 degrees at ff_85.
     - minor
     - Estimated wire loads for pg, na, nb, nc and nz in the top level.
     - loop bench, row loop_phase_margin
   * - L5
     - Texts wrong on the tail cut's spacing and the pair's width, and
       the capacitor table's net names unused by the script.
     - minor
     - Texts corrected, names dropped from the table.
     - design notes 6.2 and 6.3
   * - L6
     - Extraction drops the coupling between rppd chains, and iref ran
       beside nb (1.39 fF).
     - minor
     - A vss dummy between chains, vdd between nb and iref. The floating
       body nets of the extraction are left as they are.
     - design notes 6.9 b and c

The reviewer also recalled that the specification asks for a project
script that measures LU.b and the wide-metal spacings. That request stays
answered by case S2: the kit's decks that signoff's drc runs code both at
the specification's values.

7. Review of the third landing
==============================

The wake, power-down and layout work went to three reviewers side by
side. One read the netlists and ran single-threaded decks on the CI run's
extracted netlists, one read the rows, benches, tests, faults and
documents against the CI log and tried the README as a new user, and one
read the layout scripts and ran the kit's main deck on test layouts. The
findings and the cover of each in this tree are listed below. T4 and T9
belong to the drawing of the remaining blocks and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - Wake 3.86 us at ss_m20 against the 2 us stretch row. ngate and psrc
       were 20 mV off at the fast charge's end, and its end moved with the
       clock.
     - serious
     - The fast charge runs from pd's fall on ib_rail's own timer and ends
       0.5 to 0.7 us after wake at every clock phase (design notes 7.1).
       Level-exact charging was tried in five ways (design notes 8.3), and
       none met 2, 3 and 3 mV on the three lines. The CI run of commit
       ff8076b woke in 2.69 to 3.08 us nominal and 3.52 us in the slowest
       mismatch sample, so the 2 us stretch row is not met and stands in
       signoff/pending with those figures.
     - rows fast_charge_early and fast_charge_late (timer bench), wake,
       wake_mismatch and wake_long_sleep at every corner, the line errors
       0.2 us after fc printed by the wake bench, wake_time_stretch
       printed in signoff/pending
   * - T2
     - The OTA's tail was fed from pg alone, and nbias sat 270 mV low at
       0.1 us at ss_m20.
     - serious
     - A long PMOS feeds nbias while the kick is armed, cut by a thick
       switch in sleep (design notes 8.2).
     - wake bench at every corner, wake_analog bench's loop close time
   * - T3
     - quiescent_corners 6.54 uA at ff_85.
     - serious
     - The sequencer's rail is switched off once ready is latched, and the
       OTA's tail and its feed run at half after ready (design notes 7.2,
       7.3 and 10). The half tail's cut ramps over a few microseconds, since
       an abrupt cut moved the outputs by about 2 %. quiescent_corners read
       5.76 uA at worst (ss_85) in the CI run of commit ff8076b.
     - idle bench, rows quiescent and quiescent_corners at every corner,
       loop_after_ready, ready_step
   * - T4
     - Sink output resistance 0.10 to 0.29 Gohm.
     - moderate
     - Not built yet. It is part of the drawing of the remaining blocks.
     - none yet
   * - T5
     - The startup row could not fail, since the supply ramp started the
       core without the kick.
     - serious
     - The startup bench starts in power-down at full supply, and pd falls
       once the supply is steady (design notes 9.1).
     - fault kick_wrong_phase, which fails spec:startup
   * - T6
     - The loop bench built its own top level without the wire loads, and
       the loop and headroom operating points needed the transient
       fallback.
     - moderate
     - The loop bench breaks ingotbias_open at pg, with every block and
       wire load in place, and seeds each mode's operating point from a
       settled transient. The wire loads are 15 to 25 fF a route. The
       headroom bench reads the end of a settled transient (design notes
       7.4 and 9.2).
     - rows loop_phase_margin and loop_after_ready, output_headroom
   * - T7
     - The README's set-up failed on this machine's python3.
     - serious
     - make setup makes build/venv, which typ, test and CI use (design
       notes 9.6).
     - the README's two commands in a fresh clone with an empty HOME, and
       .ci/run
   * - T8
     - The datasheet claimed sg13_lv devices only.
     - moderate
     - The datasheet's section 5 lists the thick-oxide devices and the
       thin-oxide devices held on through sleep, with their reasons and
       sleep currents, and states the departure.
     - sleep bench's device figures at ff_85
   * - T9
     - The kit codes LU.b per shape, not per part.
     - serious
     - Not built yet. The project's own deck comes with the drawing of the
       remaining blocks.
     - listed in signoff/pending
   * - T10
     - Stale or unnamed figures in the documents.
     - moderate
     - Figures corrected from their named runs, and the headroom row's
       exclusions stated in its text and in the datasheet.
     - row output_headroom's text, datasheet section 6
   * - T11
     - Measurement code without tests, and a supply bench that read 0 %
       on a flat supply.
     - moderate
     - Known-answer tests of the edge picker, the band check, the trap
       step with its worst state first and last, the baseline ratio's
       orientation, the wake, start-up, idle and long-sleep post scripts'
       cycle counts and signs, the loop margin on a two-pole loop, and
       the supply bench's plateau checks.
     - make test (tests/test_measures.py, test_loop_margin.py,
       test_wake_post.py, test_startup_post.py, test_idle_post.py,
       test_wake_sleeps_post.py, test_supply_post.py)

8. Review of plan section 9
===========================

The plan's section 9 went to one reviewer who had no part in it and ran
no simulation. Its findings on the wake budget and the quiescent current
are covered below. P11, P12 and P13 belong to the trimmed, flat mode,
which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P10
     - The 2 us budget counted the tail on ngate, but a source settles
       last, the release itself kicks the lines, and a sequencer-timed
       fast charge moved by a clock period.
     - serious
     - The wake figures take the slowest of all eight outputs, the line
       errors are printed 0.2 us after fc with pg included, and fc ends on
       ib_rail's timer, independent of the clock.
     - wake bench at every corner with its mismatch samples, timer bench
   * - P11
     - flat and trim held in ib_seq would be lost with its rail.
     - serious
     - Not built yet. ready and fc are already held by ib_rail's gates
       once the rail is off.
     - none yet, the flat mode is not built
   * - P12
     - 5 trim bits cannot meet 1 % over the spread.
     - serious
     - Not built yet.
     - none yet, the flat mode is not built
   * - P13
     - The sink units lose headroom in the flat mode.
     - serious
     - Not built yet.
     - none yet, the flat mode is not built
   * - P14
     - The 5.6 uA estimate was never simulated.
     - moderate
     - The idle bench measures the quiescent current after ready at every
       corner, with the rail off and the tail at half, 5.74 uA at ff_85 and
       5.76 uA at ss_85 in the CI run of commit ff8076b, the ramp's
       feeds included.
     - idle bench, row quiescent_corners

9. Finding after the reviews
============================

One case was found after the reviews, by a power-up run at a supply and
temperature crossing outside the sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - First wake 5.14 us at ff, -20 C and 1.32 V, with rst_n released
       250 ns after the supply ramp.
     - serious
     - The datasheet's power-up hold is now 1 us, which gives 4.68 us
       there.
     - powerup bench, row powerup_wake
