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

The pins of the top level are given in the following table. ib_seq joins
the analog top subcircuit ``ingotbias`` through kit buffers on dvdd.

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
     - supply of ib_seq and its buffers, same range, need not track vdd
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
nb, ngate, ncas and nbias to vss, and charges the start-up kick's arm node.
A rising wake releases pd at once. The kick pulls pg down until the core's
current, sensed at na, empties the arm node. ib_seq opens its clock gate,
leaves its two-flop reset synchroniser after two clock edges, and raises fc
for FC_CYCLES cycles (4). While fc is high, four legs on ngate and four on
psrc charge the lines at the reference density. ready rises READY_CYCLES
cycles (12) after fc falls, and the clock gate closes. A falling wake or
rst_n clears fc and ready and raises pd without waiting for a clock edge.

4. Electrical characteristics
=============================

The figures below come from the sign-off run of section 6 on the schematic
with estimated wire loads. Every output is loaded by a diode of its next
stage and 0.2 pF of wire. Each figure is the worst over the corners that
its row names.

RESULTS_TABLE

The wake transient of the first cycle is shown below for three corners
(wake bench, same run). The dashed line marks the 5 us limit.

.. image:: wake.png

The output current over the supply range is shown below (supply bench,
same run).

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
in ``.ci/run``, at the five corners tt_27, ss_m20, ff_85, ff_m20 and ss_85,
with 30 fixed-seed mismatch samples at tt_27. The layout, the Verilog-A
model and the sequencer's place and route are not built yet, so no figure
comes from an extracted netlist or from the model.
