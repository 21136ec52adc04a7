# ---------------------------------------------------------------------------
# synth.tcl   Synthesis of the wake sequencer to kit cells
# ---------------------------------------------------------------------------

yosys -import

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)]} {
    error "synth.tcl: PDK_ROOT is not set"
}

set liberty  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set rtl      rtl/ib_seq.sv
set json     build/seq/ib_seq.json
set verilog  build/seq/ib_seq.v

foreach input [list $liberty $rtl] {
    if {![file readable $input]} {
        error "synth.tcl: cannot read $input"
    }
}

# ---------------------------------------------------------------------------
# Read
# ---------------------------------------------------------------------------

# Every Liberty cell becomes a blackbox, so the clock gate instance stays
# the kit cell sg13g2_lgcp_1 instead of an unresolved module.
read_liberty -lib $liberty
read_verilog -sv $rtl
hierarchy -check -top ib_seq

# ---------------------------------------------------------------------------
# Map
# ---------------------------------------------------------------------------

synth -top ib_seq -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ---------------------------------------------------------------------------
# Check and write
# ---------------------------------------------------------------------------

check -assert -mapped
select -assert-count 1 t:sg13g2_lgcp_1
stat -liberty $liberty

write_json $json
write_verilog -noattr $verilog
