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
     - Miller capacitor Cc of 0.49 pF with Rz of 1.2 Mohm from pg to nb in
       ib_core. The sourcing bank takes its own reference psrc, so pg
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
     - idle bench, rows quiescent (tt_27, met at 4.34 uA) and power_down
       (ff_85, 538 nA, pending), and the project's row quiescent_corners,
       which runs the bench at every corner (sign-off run in .ci/run)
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
     - Mirror units at gm/ID near 13 at tt_27, cascodes in weak inversion,
       NMOS units of 150 um2, cascode bias diodes sized from the headroom
       run.
     - headroom bench (Vds minus Vdsat of every output and bias device at
       every corner), supply and wake benches at ss_85 and ss_m20
   * - 7
     - The OTA tail shared MN1's gate and left saturation at ss_m20.
     - minor
     - The tail has its own diode nbias, fed by a copy from pg. The input
       pair runs in weak inversion.
     - headroom bench, headroom_ota_tail_mv at ss_m20 and tt_27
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
       tests/faults/ready_not_cleared.patch; cycles_ok is pending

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
     - Every sleep charges the kick's arm node, the kick is cleared by the
       core's own current sensed at na, and a weak stack re-arms it. nb has
       its own pull-down, and ngate's switch takes its 9 pF to vss within
       the 250 ns sleep (wake bench at tt_27, ss_m20 and ff_m20).
     - wake bench, third cycle after a wake that falls during fc and a
       250 ns sleep
   * - S2
     - LU.b and the wide-metal spacings rest on the kit's deck alone.
     - serious
     - Not built yet. The layout script must measure both rules itself and
       place tie rows inside blocks where a ring is too far.
     - pending (layout of ib_core and ib_ota)
   * - S3
     - dvdd at 1.08 V with vdd at 1.32 V leaves the local inverter's PMOS
       partly on in sleep at ff_85.
     - serious
     - Held at 101.4 nA on vdd alone (sleep bench, ff_85, dvdd 1.08 V). The
       inverter's PMOS is now 0.15 um by 8 um, which gave 95.0 nA on the
       same bench.
     - sleep bench, row sleep_split_supply at ff_85 with dvdd 1.08 V
   * - S4
     - Mismatch in the short fast-charge legs sets the line level at fc
       release and can delay settling past ready.
     - serious
     - Open. Four fixed-seed samples of the wake bench at ss_m20 settled in
       5.01 to 5.13 us against 5.08 us without mismatch, and the line
       levels at fc release spread with a sigma near 20 mV (signoff sim
       with four samples). The wake time misses at ss_m20 without mismatch
       as well, so READY_CYCLES is not yet set from this run.
     - pending (wake bench with fixed-seed mismatch at ss_m20)
