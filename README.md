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
that a SystemVerilog sequencer times. Cascoded mirror banks copy the core
current to the outputs.

The block diagram shows the signal flow.

```
                 +----------+  pd, fc   +-----------+
 wake, clk, ---->|  ib_seq  |---------->| ib_start  |  power-down switches, start-up kick on pg,
 rst_n           |  (RTL)   |--> ready  +-----------+  fast-charge legs on ngate and psrc
                 +----------+
                 +----------+    pg     +-----------+  ngate  +-----------+  psrc, pcas  +-----------+
                 |  ib_ota  |---------->|  ib_core  |-------->|  ib_sink  |------------->| ib_source |
                 |          |<----------| K:1, rppd |         |           |<-------------|           |
                 +----------+   na, nb  | Cc, Rz    |         +-----------+    (pcas)    +-----------+
                       ^ nbias          +-----------+            | isnk0..3                  | isrc0..3
                       +---------------------------------------- nbias
```

## 1. Results

The table below holds the figures of the last `signoff run
signoff/ingotbias.toml`, made by `.ci/run` on the schematic (no layout is
drawn yet). Each figure is the worst over the corners that its row names.
An unmet row stands in signoff/pending.

RESULTS_TABLE

## 2. Set-up

Two commands prepare a fresh clone: the first installs the Python packages,
the second builds the sequencer for Icarus and as a netlist of kit cells.

```
python3 -m pip install -r requirements.txt
make build
```

## 3. Make targets

The targets are listed below.

| Target | Action |
|---|---|
| `make typ` | wake bench at tt_27, three wake cycles |
| `make corners` | wake bench at every corner |
| `make rtn CORNER=ss_m20` | 32 trap states, worst step and numerical floor |
| `make baseline CORNER=ss_m20` | same enumeration on a minimum-size subthreshold beta-multiplier |
| `make test` | Python tests of the measurement package and the netlists |
| `make ci` | the test command: `make test`, `signoff run` on every configuration in signoff/, then signoff/pending |
| `make model CORNER=ss_m20` | fit the Verilog-A model from transistor runs and compare it |
| `make layout` | not built yet, listed in signoff/pending |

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
| Python 3.11 with numpy and pytest | measurement package and tests |
| matplotlib | datasheet plots only (`python3 scripts/plot_datasheet.py`) |

The specification names numpy and scipy for the measurement code. numpy
serves every measurement here, so scipy is not installed.

## 5. Repository

Circuits are in spice/, one block a file, with ingotbias.sp as the top level.
The sequencer is rtl/ib_seq.sv, with its build in mk/seq.mk and flow/. Benches
are in benches/, the measurement package in ibmeasure/, the trap enumeration
in scripts/, tests in tests/, and the sign-off configuration with the locked
rows and the pending list in signoff/. The datasheet, the design review table
and the design notes are in doc/.
