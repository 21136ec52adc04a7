# ---------------------------------------------------------------------------
# seq.mk   Build rules of the wake sequencer
# ---------------------------------------------------------------------------

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
PYTHON   ?= python3

SEQ_BUILD   := build/seq
SEQ_KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_UDP     := $(SEQ_KIT)/verilog/sg13g2_udp.v
SEQ_CELLS_V := $(SEQ_KIT)/verilog/sg13g2_stdcell.v
SEQ_LIBERTY := $(SEQ_KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SEQ_CELLS   := $(SEQ_KIT)/spice/sg13g2_stdcell.spice

SEQ_RTL   := rtl/ib_seq.sv
SEQ_GATE  := $(SEQ_BUILD)/sg13g2_lgcp_1.v
SEQ_VVP   := $(SEQ_BUILD)/ib_seq.vvp
SEQ_JSON  := $(SEQ_BUILD)/ib_seq.json
SEQ_SPICE := $(SEQ_BUILD)/ib_seq.spice
SEQ_TB    := tests/seq/ib_seq_tb.sv
SEQ_TBVVP := $(SEQ_BUILD)/ib_seq_tb.vvp

.PHONY: seq-cosim seq-netlist seq-bench seq-bench-build

seq-cosim:   $(SEQ_VVP)
seq-netlist: $(SEQ_SPICE)

# A missing kit file, or an unset PDK_ROOT, stops the build by name.
$(SEQ_KIT)/%:
	@echo "seq.mk: kit file $@ not found (PDK_ROOT is '$(PDK_ROOT)')" >&2; exit 1

# ---------------------------------------------------------------------------
# Clock gate model
# ---------------------------------------------------------------------------

# Only the one kit model is compiled: Icarus reports every ifnone path of
# the other cells in the kit file as unsupported.
$(SEQ_GATE): $(SEQ_CELLS_V) mk/seq.mk
	@mkdir -p $(@D)
	{ echo '`timescale 1ns/10ps'; \
	  sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $(SEQ_CELLS_V); } > $@.tmp
	grep -q '^endmodule' $@.tmp || { echo "seq.mk: sg13g2_lgcp_1 not found in $(SEQ_CELLS_V)" >&2; rm -f $@.tmp; exit 1; }
	mv $@.tmp $@

# ---------------------------------------------------------------------------
# Icarus build for d_cosim
# ---------------------------------------------------------------------------

# ivlng maps the ports of the top module in declaration order, inputs
# first, then outputs, so a deck reads
#   .model seqmodel d_cosim simulation="ivlng" sim_args=["build/seq/ib_seq.vvp"]
#   aseq [clk rst_n] [ready] seqmodel
# ngspice lowercases sim_args, so the path must hold no capitals, and a
# missing file is only a warning, after which every output stays low.
# An adc_bridge with in_low below in_high hands the flops an unknown state
# while an input lies between the two levels; one threshold avoids it.
$(SEQ_VVP): $(SEQ_RTL) $(SEQ_GATE) $(SEQ_UDP)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ib_seq -o $@ $(SEQ_RTL) $(SEQ_GATE) -l $(SEQ_UDP)

# ---------------------------------------------------------------------------
# Synthesis to kit cells
# ---------------------------------------------------------------------------

# abc stalls when TMPDIR is long, hence the short one.
$(SEQ_JSON): $(SEQ_RTL) flow/synth.tcl $(SEQ_LIBERTY)
	@mkdir -p $(@D)
	TMPDIR=/tmp $(YOSYS) -q -l $(SEQ_BUILD)/synth.log -c flow/synth.tcl

$(SEQ_SPICE): $(SEQ_JSON) scripts/netlist_seq.py $(SEQ_CELLS)
	$(PYTHON) scripts/netlist_seq.py --json $(SEQ_JSON) --cells $(SEQ_CELLS) --output $@

# ---------------------------------------------------------------------------
# Self-checking bench
# ---------------------------------------------------------------------------

$(SEQ_TBVVP): $(SEQ_TB) $(SEQ_RTL) $(SEQ_GATE) $(SEQ_UDP)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s ib_seq_tb -o $@ $(SEQ_TB) $(SEQ_RTL) $(SEQ_GATE) -l $(SEQ_UDP)

seq-bench-build: $(SEQ_TBVVP)

seq-bench: $(SEQ_TBVVP)
	$(VVP) -n $(SEQ_TBVVP) > $(SEQ_BUILD)/ib_seq_tb.log || { cat $(SEQ_BUILD)/ib_seq_tb.log; exit 1; }
	cat $(SEQ_BUILD)/ib_seq_tb.log
	tail -n 1 $(SEQ_BUILD)/ib_seq_tb.log | grep -qx 'failures = 0'
