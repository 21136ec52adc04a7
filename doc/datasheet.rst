.. ---------------------------------------------------------------------------
.. datasheet.rst   ingotbias datasheet
.. ---------------------------------------------------------------------------

===================
ingotbias datasheet
===================

1. Description
==============

ingotbias is a duty-cycled 1 uA bias current generator for IHP SG13G2 on
sg13_lv devices, for supplies of 1.08 V to 1.32 V and temperatures of
-20 C to 85 C. A constant-gm beta-multiplier with K = 4 and an rppd
resistor sets the current, and a five-transistor OTA holds its two branch
voltages equal. Four cascoded NMOS outputs sink and four cascoded PMOS
outputs source the current. The core transistors are sized from gm/ID so
that a single trapped charge moves the output by a bounded step, which the
trap enumeration of section 5 shows.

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
     - asynchronous reset, active low
   * - wake
     - input
     - wake request, asynchronous, active high
   * - ready
     - output
     - raised READY_CYCLES clock cycles after fast charge ends
   * - isnk0 to isnk3
     - output
     - 1 uA sinking outputs
   * - isrc0 to isrc3
     - output
     - 1 uA sourcing outputs

3. Operation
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

ib_rail switches the sequencer's rail on with pd and gives ib_seq its
clock. It holds ib_seq in reset until the rail has been valid for some
tens of nanoseconds, 50 to 185 ns after wake on the rail bench of the
run of section 6. ib_seq then opens its clock gate, leaves its two-flop
reset synchroniser after two clock edges, and raises fc for FC_CYCLES
cycles (4). While fc is high, four legs on ngate and four on psrc charge
the lines at the reference density. ready rises READY_CYCLES cycles (12)
after fc falls, 4.69 us after a wake that arrives 60 ns after a clock edge
(wake bench of the run of section 6). By the count, with run at most
185 ns after wake, it rises 4.94 us after wake at most, and the clock
gate closes. ib_rail stops the sequencer's clock once ready
is high. A falling wake or rst_n raises pd and holds ib_seq in reset, which
clears fc and ready without waiting for a clock edge, and ib_rail's clamps
hold both low until the next wake. The rail then falls to vss, so that the
sequencer's cells draw nothing in sleep.

The cascodes of both banks take their gate voltages from replicas. ncas
comes from a copy of the sink cascode standing on rppd, so that the sink
units' drains sit at about 3.4 times the core's I R. pcas comes from a
source unit and a source cascode, both diode connected, at a quarter of
the outputs' density. The sink reference is a plain diode, and the source
reference carries the outputs' cascode.

4. Electrical characteristics
=============================

The figures below come from the sign-off run of section 6, on the
schematic with estimated wire loads and 25 fF on nb. Every output is
loaded by a diode of its next stage and 0.2 pF of wire. Each figure is the
worst over the corners that its row names. In the same run the mean
within-bank pair sigma over the 30 mismatch samples was 0.46 % and the
mean between-bank pair sigma 0.70 %. The power-down current at ff_85 is
24.8 nA, 23.0 nA of it on vdd from the analog blocks, and the four off
sinking outputs draw 22.1 nA from their load supply.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Result
     - Status
   * - main_typical
     - mean output current, tt_27
     - 0.95 to 1.05 uA
     - 0.97533 uA at tt_27
     - met
   * - main_corners
     - wake cycles that pass, of 3
     - at least 3
     - 3 at tt_27
     - met
   * - iout_low
     - lowest output current
     - at least 0.525 uA
     - 0.68966 uA at ff_m20
     - met
   * - iout_high
     - highest output current
     - at most 1.9 uA
     - 1.45314 uA at ss_85
     - met
   * - supply_change
     - output change over 1.08 to 1.32 V
     - at most 2 %
     - 0.1923 % at ss_85
     - met
   * - wake_time
     - wake to within 1 %
     - at most 5 us
     - 3.7862 us at ss_m20
     - met
   * - wake_time_stretch
     - wake to within 1 %, stretch
     - at most 2 us
     - 3.7862
     - stretch, printed only
   * - trap_step
     - worst step over 32 trap states
     - at most 0.05 %
     - 0.00333681 % at ss_m20
     - met
   * - baseline_ratio
     - baseline step over this design's, stretch
     - at least 5
     - 550.125
     - stretch, printed only
   * - mismatch
     - mean square pair difference, 30 samples
     - at most 1 %2
     - 0.4418693 %2 at tt_27
     - met
   * - quiescent
     - quiescent current, tt_27
     - at most 6 uA
     - 4.20242 uA at tt_27
     - met
   * - quiescent_corners
     - quiescent current, every corner
     - at most 6 uA
     - 6.5447 uA at ff_85
     - unmet
   * - power_down
     - power-down current, ff_85
     - at most 100 nA
     - 24.8245 nA at ff_85
     - met
   * - loop_phase_margin
     - OTA loop phase margin
     - at least 45 deg
     - 63.0884 deg at ff_85
     - met
   * - startup
     - lowest output after a supply ramp
     - at least 0.525 uA
     - 0.68963 uA at ff_m20
     - met
   * - model_agreement
     - Verilog-A model against transistors
     - at most 2 %
     - 1.45693 % at ff_m20
     - met
   * - sequencer_bench
     - sequencer bench failures
     - 0
     - 0 at tt_27
     - met
   * - flow_violations
     - sequencer layout violations
     - 0
     - 0 at tt_27
     - met
   * - flow_setup_slack
     - sequencer setup slack
     - at least 0 ns
     - 198.941 ns at tt_27
     - met
   * - flow_hold_slack
     - sequencer hold slack
     - at least 0 ns
     - 0.124 ns at tt_27
     - met
   * - sleep_analog
     - analog vdd current in power-down
     - at most 100 nA
     - 23.0275 nA at ff_85
     - met
   * - sleep_split_supply
     - the same, dvdd 1.08 V, vdd 1.32 V, ff_85
     - at most 100 nA
     - 26.7458 nA at ff_85 dvdd=1.08
     - met
   * - sleep_output
     - largest off output current in power-down
     - at most 10 nA
     - 5.53174 nA at ff_85
     - met
   * - sleep_load_supply
     - load supply current of the off sinks
     - at most 40 nA
     - 22.127 nA at ff_85
     - met
   * - rail_valid
     - sequencer rail when its reset releases
     - at least 90 %
     - 95.475 % at ff_85
     - met
   * - rail_droop
     - lowest sequencer rail while it runs
     - at least 85 %
     - 89.123 % at ff_85
     - met
   * - rail_wakes
     - rail bench wakes that pass, of 5
     - at least 5
     - 5 at ss_m20
     - met
   * - output_headroom
     - least Vds minus Vdsat, bank and bias devices
     - at least 50 mV
     - 51.4178 mV at ff_85
     - met
   * - wake_mismatch
     - wake to within 1 %, 8 mismatch samples
     - at most 5 us
     - 4.21 us at ff_m20 sample 7
     - met
   * - wake_mismatch_cycles
     - wake cycles that pass, 8 mismatch samples
     - at least 3
     - 3 at ss_m20 sample 1
     - met

The wake transient of the first cycle is shown below for three corners
(wake bench of the CI run of section 6, plotted by
scripts/plot_datasheet.py). The dashed line marks the 5 us limit.

.. image:: wake.png

The output current over the supply range is shown below (supply bench of
the same run).

.. image:: supply.png

5. Single-trap step
===================

Each of the 32 states of the five core transistors is solved as an
operating point at reltol 1e-7, with a gate-series source of q/(Cox W L)
in the trapped devices. The numerical floor is the largest spread of the
same circuit with every source at zero, each state started from a
different point. The baseline is the usual minimum-size subthreshold
beta-multiplier, enumerated the same way.

6. Verification
===============

The figures of section 4 were made by ``signoff run signoff/ingotbias.toml``
in ``.ci/run``, run in a fresh clone of commit 14adf1e, at the five
corners tt_27, ss_m20, ff_85, ff_m20 and ss_85, with 30 fixed-seed
mismatch samples at tt_27 and 8 fixed-seed samples of the wake bench at
ss_m20 and ff_m20. Every figure comes from the schematic, since no block
is drawn yet, except model_agreement, which compares the Verilog-A model
with the transistors at each corner, and the three flow rows, which come
from the sequencer's routed layout. The sequencer's bench and reset test
run in Icarus. The rail bench holds ib_rail and the sequencer's kit cells
at ss_m20 and ff_85. quiescent_corners is missed at ff_85 (6.54 uA) and
ss_85 and stays in signoff/pending.
