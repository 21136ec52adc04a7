<!-- ----------------------------------------------------------------------
     README.md   ingotbias, a duty-cycled 1 uA bias generator
     ---------------------------------------------------------------------- -->

# ingotbias

ingotbias is a duty-cycled 1 uA bias current generator for IHP SG13G2. It
delivers four sinking and four sourcing outputs and is meant to wake within
5 us. Its core is a constant-gm beta-multiplier with an rppd resistor whose
two branch voltages are held equal by a five-transistor OTA. The core
transistors are sized from gm/ID so that a single trapped charge in any of
them moves the output by a bounded step, and the bound is shown by solving
all 32 trapped and emitted states of the five core transistors. A start-up
and power-down block releases the core on wake and runs a fast-charge phase
that an always-on timer ends 0.5 to 0.7 us after wake. A SystemVerilog
sequencer counts to ready, and once ready is latched the sequencer's rail
goes off and the OTA's tail ramps down to half. Cascoded mirror banks copy
the core current to the outputs.

The block diagram shows the signal flow.

```
                 +----------+  pd, fc   +-----------+
 wake, clk, ---->|  ib_rail |---------->| ib_start  |  power-down switches, start-up kick on pg,
 rst_n           | always on|--> ready  +-----------+  fast-charge legs on ngate and psrc
                 +----------+
     vsw, clock, reset |  ^ ready
                       v  |
                 +----------+
                 |  ib_seq  |  kit cells on the switched rail vsw, off in sleep
                 +----------+
                 +----------+    pg     +-----------+  ngate  +-----------+  psrc, pcas  +-----------+
                 |  ib_ota  |---------->|  ib_core  |-------->|  ib_sink  |------------->| ib_source |
                 |          |<----------| K:1, rppd |         |           |<-------------|           |
                 +----------+   na, nb  | Cc, Rz    |         +-----------+    (pcas)    +-----------+
                       ^ nbias          +-----------+            | isnk0..3                  | isrc0..3
                       +---------------------------------------- nbias
```

The sequencer's kit cells sit on a rail that ib_rail switches off in sleep
and once ready is latched. ib_rail is a block of thick-oxide gates on dvdd
that stays powered. It makes pd from wake and rst_n, times fc from pd's
fall, holds the sequencer in reset until its rail is valid, and latches
ready until the next sleep.

## 1. Results

The table below holds the figures of `signoff run signoff/ingotbias.toml`
as `.ci/run` made it in a fresh clone of commit 523b126 with an empty
HOME, whose netlists, layout scripts, benches and configuration this tree
keeps. The whole run took 38 min 31 s on 8 cores, with the README's two
set-up commands running beside it for its first 5 1/2 minutes. ib_core and
ib_ota are simulated from their extracted layouts, the other blocks from
their schematics, and the column Netlist says which each row's bench
simulates. Each figure is the worst over the corners that its row names,
and every unmet row stands in signoff/pending.

<!-- table typed out by scripts/results_table.py from the run's report -->
| Row | Figure | Limit | Result | Netlist | Status |
|---|---|---|---|---|---|
| main_typical | mean output current, tt_27 | 0.95 to 1.05 uA | 0.97498 uA at tt_27 | extracted core and OTA | met |
| main_corners | wake cycles that pass, of 3 | at least 3 | 3 at tt_27 | extracted core and OTA | met |
| iout_low | lowest output current | at least 0.525 uA | 0.6893 uA at ff_m20 | extracted core and OTA | met |
| iout_high | highest output current | at most 1.9 uA | 1.45111 uA at ss_85 | extracted core and OTA | met |
| supply_change | output change over 1.08 to 1.32 V, ready low | at most 2 % | 0.1927 % at ss_85 | extracted core and OTA | met |
| wake_time | wake to within 1 %, after 5.5 us and 250 ns sleeps | at most 5 us | 3.081 us at ff_m20 | extracted core and OTA | met |
| wake_time_stretch | wake to within 1 %, stretch | at most 2 us | 3.081 | extracted core and OTA | stretch, printed only |
| trap_step | worst step over 32 trap states | at most 0.05 % | 0.00333863 % at ss_m20 | extracted core and OTA | met |
| baseline_ratio | baseline step over this design's, stretch | at least 5 | 549.016 | extracted core and OTA, schematic baseline | stretch, printed only |
| mismatch | mean square pair difference, 30 samples, tt_27 only | at most 1 %2 | 0.5475142 %2 at tt_27 | extracted core and OTA | met |
| quiescent | quiescent current, tt_27 | at most 6 uA | 3.9155 uA at tt_27 | extracted core and OTA | met |
| quiescent_corners | quiescent current, every corner | at most 6 uA | 5.7634 uA at ss_85 | extracted core and OTA | met |
| power_down | power-down current, ff_85 | at most 100 nA | 24.952 nA at ff_85 | extracted core and OTA | met |
| loop_phase_margin | OTA loop phase margin | at least 45 deg | 57.9536 deg at ff_85 | extracted core and OTA | met |
| startup | lowest output after release from power-down | at least 0.525 uA | 0.68796 uA at ff_m20 | extracted core and OTA | met |
| model_agreement | Verilog-A model against transistors | at most 2 % | 3.48524 % at ff_m20 | model, against the extracted core and OTA | unmet |
| sequencer_bench | sequencer bench failures | 0 | 0 at tt_27 | RTL in Icarus | met |
| flow_violations | sequencer layout violations | 0 | 0 at tt_27 | routed sequencer | met |
| flow_setup_slack | sequencer setup slack | at least 0 ns | 199.042 ns at tt_27 | routed sequencer | met |
| flow_hold_slack | sequencer hold slack | at least 0 ns | 0.122 ns at tt_27 | routed sequencer | met |
| sleep_analog | analog vdd current in power-down | at most 100 nA | 22.969 nA at ff_85 | extracted core and OTA | met |
| sleep_split_supply | the same, dvdd 1.08 V, vdd 1.32 V, ff_85 | at most 100 nA | 28.5616 nA at ff_85 dvdd=1.08 | extracted core and OTA | met |
| sleep_output | largest off output current in power-down | at most 10 nA | 5.53174 nA at ff_85 | extracted core and OTA | met |
| sleep_load_supply | load supply current of the off sinks | at most 40 nA | 22.127 nA at ff_85 | extracted core and OTA | met |
| rail_valid | sequencer rail when its reset releases | at least 90 % | 95.578 % at ff_85 | schematic of ib_rail, sequencer cells | met |
| rail_droop | lowest sequencer rail while it runs | at least 85 % | 85.704 % at ff_85 | schematic of ib_rail, sequencer cells | met |
| rail_wakes | rail bench wakes that pass, of 6 | at least 6 | 6 at ss_m20 | schematic of ib_rail, sequencer cells | met |
| fast_charge_early | earliest end of fc after wake | at least 0.5 us | 0.52403 us at ss_85 | schematic of ib_rail | met |
| fast_charge_late | latest end of fc after wake | at most 0.7 us | 0.66456 us at ff_m20 | schematic of ib_rail | met |
| loop_after_ready | OTA loop phase margin after ready | at least 45 deg | 49.5956 deg at ss_m20 | extracted core and OTA | met |
| ready_step | change of the settled output across the mode switch | at most 0.1 % | 0.07613 % at ss_85 | extracted core and OTA | met |
| output_headroom | least Vds minus Vdsat, bank and bias devices | at least 50 mV | 51.419 mV at ff_85 | extracted core and OTA | met |
| wake_mismatch | wake to within 1 %, 8 mismatch samples | at most 5 us | 3.5244 us at ff_m20 sample 2 | extracted core and OTA | met |
| wake_mismatch_cycles | wake cycles that pass, 8 mismatch samples | at least 3 | 3 at ss_m20 sample 1 | extracted core and OTA | met |
| wake_long_sleep | wake after 200 us sleeps, clock on and off | at most 5 us | 3.0719 us at ff_m20 | extracted core and OTA | met |
| wake_long_sleep_stretch | the same, stretch | at most 2 us | 3.0719 | extracted core and OTA | stretch, printed only |
| powerup_wake | first wake after the supply ramp, ff, -20 C, 1.32 V | at most 5 us | 4.6781 us at ff_m20 dvdd=1.32 vdd=1.32 | extracted core and OTA | met |

wake_time, supply_change and mismatch hold under narrower conditions than
the product's supply and temperature ranges, as their labels say. The
ingotbias datasheet, section 6, gives the cases that they do not hold.

At power-up, rst_n or wake is held low while vdd and dvdd rise and for at
least 1 us after both are in range (the ingotbias datasheet, section 3).

The product's configuration ended SIGNOFF OPEN. model_agreement misses
at ff_m20, where the transistors' wake with fc held low is no longer
first order, and it stands in signoff/pending with the model's planted
fault, which cannot be judged while the row misses. The 2 us wake of the
specification's stretch row is not reached, and signoff/pending carries
it with its best figures. The five other planted faults were caught:
kick_not_cleared, core_segment_long, kick_wrong_phase, ready_not_cleared
and timer_segment_dropped.

The drawn blocks have configurations of their own, which the same run
signed off (SIGNOFF PASS for both): signoff/ib_core.toml holds the core's
reference current with its OTA and its area, and signoff/ib_ota.toml the
OTA's open-loop gain on the core's pg load. drc found no marker and lvs
matched in both. In signoff/ib_core.toml the dropped tie row (by drc) and
a core unit moved out of its common centroid (by the layout script's own
placement check) were caught.

## 2. Set-up

The machine needs the tools of section 4 and the IHP SG13G2 kit. The kit
is read from $PDK_ROOT/ihp-sg13g2, and on the machine image that `.ci/run`
uses PDK_ROOT is /opt/pdk, FLOW_HOME is /opt/orfs/flow and PYTHON_EXE is
/opt/eda/bin/python3. The machine's python3 refuses `pip install`, so the
Python packages go into a venv inside the clone, build/venv. Every make
target that needs them makes the venv first when it is missing, with
`python3 -m venv build/venv` and then `pip install -r requirements.txt` in
it, and puts it first on PATH for the benches' scripts.

Two commands set up a fresh clone and check it.

```
make typ
make test
```

`make typ` makes the venv, builds the sequencer for Icarus and as a
netlist of kit cells, compiles the model, draws the two laid-out blocks
and runs the wake bench at tt_27. That is one simulation, three wake
cycles with ib_core and ib_ota extracted, and it prints the rows that the
wake bench holds. `make test` runs the tests in the same venv.

The two commands were timed once in a fresh clone of commit 523b126 on
this machine, with the environment emptied as below and the CI run of
section 1 running beside them. `make typ` took 4 min 1 s, nearly all of
it the wake bench, and `make test` then passed 338 tests in 86 s.

```
env -i HOME=$(mktemp -d) PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=/opt/pdk make typ
```

The image keeps every tool in /usr/local/bin, and PYTHON_EXE keeps the
Makefile's default. `make typ` and `make test` do not use FLOW_HOME.

## 3. Make targets

The targets are listed below.

| Target | Action |
|---|---|
| `make setup` | the venv build/venv with the packages of requirements.txt, when it is missing or older than that file |
| `make typ` | wake bench at tt_27, three wake cycles, one simulation |
| `make corners` | wake bench at every corner |
| `make crossings` | each changed block's shortest bench and the wake bench at the crossing corners, outside CI |
| `make rtn CORNER=ss_m20` | 32 trap states, worst step and numerical floor |
| `make baseline CORNER=ss_m20` | same enumeration on a minimum-size subthreshold beta-multiplier |
| `make test` | Python tests of the measurement package and the netlists |
| `make ci` | the test command: `make test`, `signoff run` on every configuration in signoff/, then signoff/pending |
| `make model CORNER=ss_m20` | fit the Verilog-A model from block runs and compare it with the whole circuit |
| `make layout` | draw ib_core and ib_ota into build/gds/ with KLayout's Python ($PYTHON_EXE), as part of `make build` |
| `make layout-png` | pictures of the two layouts, doc/ib_core.png and doc/ib_ota.png |
| `make datasheet` | the datasheet's curves: temperature and trap runs of their own, wake and supply from the CI run's folder (needs matplotlib) |

## 4. Tools

The project needs the tools below, all of them present on the machine image
that `.ci/run` uses.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with the IHP SG13G2 kit | every bench, d_cosim with Icarus in the wake bench |
| Icarus Verilog | ib_seq for d_cosim and its self-checking bench |
| Yosys | synthesis of ib_seq to kit cells for the idle bench |
| OpenROAD-flow-scripts ($FLOW_HOME) | place and route of ib_seq with the kit's stock flow |
| OpenVAF | compiles the Verilog-A model for ngspice |
| KLayout's Python ($PYTHON_EXE) with the kit's PCells | layout/ib_core.py and layout/ib_ota.py |
| Magic, Netgen, KLayout | signoff's extraction, LVS and DRC of the drawn blocks |
| Python 3.11 or later with venv and pip | build/venv, which holds numpy and pytest from requirements.txt for the measurement package, the benches' scripts and the tests |
| matplotlib | datasheet plots only (`make datasheet`) |

The specification names numpy and scipy for the measurement code. numpy
serves every measurement here, so scipy is not installed.

The specification also asks for a project script that measures LU.b and
the wide-metal spacings. signoff's drc runs the kit's main deck and its
maximal deck with the recommended rules on. These code M1.e, M1.f, Mn.e,
Mn.f and TM2.bR at the specification's values, so the project writes no
second check of them. The kit's deck codes LU.b per N+ shape: a shape
passes when any part of it lies within 20 um of a substrate tie, whereas
the rule holds every part. This tree has no part-by-part check of LU.b
yet, and signoff/pending lists it. The core's layout draws an inner tie row where its ring is more than
20 um away, and the planted fault tie_row_dropped shows the kit's deck
catching a dropped row.

## 5. Repository

Circuits are in spice/, one block a file, with ingotbias.sp as the top level.
The layout scripts of ib_core and ib_ota are in layout/, and each drawn
block has its own configuration of kind analog in signoff/.
The Verilog-A model is model/ib_model.va.
The sequencer is rtl/ib_seq.sv, with its build in mk/seq.mk and flow/. Benches
are in benches/, the measurement package in ibmeasure/, the trap enumeration
in scripts/, tests in tests/, and the sign-off configuration with the locked
rows and the pending list in signoff/. The crossing corners have a
configuration of their own in crossings/, which CI does not run. The
datasheet, the design review table and the design notes are in doc/.
